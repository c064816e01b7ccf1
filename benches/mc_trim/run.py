# ============================================================================
# run.py                     mc_trim: one mismatch sample of the trim
# ============================================================================
"""Three ngspice runs of benches/mc_trim/rig.cir under one header and seed, so one draw; the
null and the searches between them are emulated by meas/search.py."""
from __future__ import annotations

import re
import shutil
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from meas.ngrun import BAD, BenchError, env, ngspice, prepare, subckts  # noqa: E402,F401
from meas.fit import MeasureError, read_columns  # noqa: E402
from meas.mc_trim import (OFFSET_CODES, check_null_repeat, check_repeat, null_code,  # noqa: E402
                          parse_figure, parse_null, parse_tables, sample_figures, sat_margin,
                          trim_result)

# ---- blocks and kit cells, each taken where the netlist does not hold it -----
BLOCKS = ["far_bias", "far_dac", "far_tg", "far_trimsw", "far_cmp", "far_null"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
             "sky130_fd_sc_hd__nor2_1"]
SWEEP_POINTS = 21
UNTRIMMED_POINTS = 11
OFFSET_POINTS = 2
# a failed .op falls back to a transient one, which leaves the comparator's latch and the tables wrong
BAD_RUN = re.compile(BAD.pattern + r"|transient op", re.I)


def freeze(run_dir: Path, includes: list[str]) -> list[str]:
    """Copies of the cells and the rig in the run's folder: the three runs must read one netlist."""
    out = []
    for p in includes + [str(HERE / "rig.cir")]:
        src = Path(p)
        if src.is_absolute() and src.parent in (ROOT / "cells", HERE):
            shutil.copyfile(src, run_dir / src.name)
            p = src.name
        out.append(p)
    return out


def write_deck(run_dir: Path, name: str, title: str, includes: list[str], ctl: str, subs: dict) -> Path:
    for k, v in subs.items():
        ctl = ctl.replace(f"@{k}@", v)
    if "@" in ctl:
        raise BenchError(f"{name}: a placeholder is left: {ctl[ctl.index('@'):][:20]!r}")
    deck = [f"* {title}"] + [f".include {p}" for p in includes]
    deck += [".control", ctl.rstrip(), ".endc", ".end", ""]
    path = run_dir / name
    path.write_text("\n".join(deck))
    return path


def sweep(run_dir: Path, name: str, points: int):
    v, i = read_columns(run_dir / name, 2)
    if len(v) != points:
        raise MeasureError(f"{name}: {len(v)} points, expected {points}")
    return v, i


def main() -> int:
    t0 = time.time()
    run_dir, vdd, includes = prepare(BLOCKS, KIT_CELLS, ROOT / "cells")
    includes = freeze(run_dir, includes)
    controls = {name: (HERE / f"{name}.ctl").read_text() for name in ("null", "tables", "sweep")}
    title = f"mc_trim {env('SIGNOFF_CORNER')} seed {env('SIGNOFF_SEED')}"
    subs = {"VDD": f"{vdd:g}"}

    def run(name: str, what: str, **more) -> str:
        t = time.time()
        deck = write_deck(run_dir, name + ".sp", f"{title}: {what}", includes, controls[name],
                          dict(subs, **more))
        out = ngspice(run_dir, deck, BAD_RUN)
        print(f"mc_trim: {name} {time.time() - t:.1f} s", file=sys.stderr)
        return out

    # 1. null table and comparator thresholds
    out1 = run("null", "null table and comparator thresholds")
    table0 = parse_null(out1)
    th_plus = parse_figure(out1, "cmp_offset_plus")
    th_minus = parse_figure(out1, "cmp_offset_minus")
    null = null_code(table0, th_minus)

    # 2. search tables at the null code
    out2 = run("tables", f"tables at null code {null}", NULL=str(null))
    check_null_repeat(out2, table0, null)
    tables = parse_tables(out2)
    result = trim_result(tables, th_plus, th_minus, null)

    # 3. repeat, sweeps, offsets and margins at the trimmed codes
    out3 = run("sweep", f"code {result.code}, null code {null}", NULL=str(null), CODE=str(result.code))
    check_repeat(out3, tables, result.code)
    offsets = {(c, state): sweep(run_dir, f"{state}_c{c}.txt", OFFSET_POINTS)
               for c in OFFSET_CODES for state in ("reset", "null")}
    margin, device = sat_margin([run_dir / "sat_p200.txt", run_dir / "sat_m200.txt"],
                                Path(env("SIGNOFF_NETLIST")).read_text())
    print(f"mc_trim: least saturation margin {margin * 1e3:.1f} mV, {device}", file=sys.stderr)
    fig = sample_figures(result, th_plus, th_minus, sweep(run_dir, "sweep.txt", SWEEP_POINTS),
                         sweep(run_dir, "untrimmed.txt", UNTRIMMED_POINTS), offsets, margin)
    for k, val in fig.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")
    print(f"mc_trim: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, ValueError, OSError) as e:
        print(f"mc_trim: {e}", file=sys.stderr)
        sys.exit(1)
