# ============================================================================
# run.py                     mc_trim: one mismatch sample of the trim
# ============================================================================
"""One ngspice session of benches/mc_trim/rig.cir, so one draw: the deck reads what the prediction
needs, meas/search.py trims on the prediction, and the same session repeats the rig at the
predicted codes and sweeps it at the trimmed code."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from meas.ngrun import BAD, BenchError, env, prepare, subckts  # noqa: E402,F401
from meas.fit import MeasureError, read_columns  # noqa: E402
from meas.mc_trim import (HOLD, OFFSET_CODES, Prediction, check_repeat, load_sweep,  # noqa: E402
                          null_code, parse_dac, parse_figure, parse_null_state, predict_trim,
                          repeat_codes, sample_figures, sat_margin)
from meas.search import null_rescaled  # noqa: E402

# ---- blocks and kit cells, each taken where the netlist does not hold it -----
BLOCKS = ["far_bias", "far_dac", "far_tg", "far_trimsw", "far_cmp", "far_null"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
             "sky130_fd_sc_hd__nor2_1"]
SOURCE_STEP = 100e-9         # A, the test current's step over -0.6 .. +0.6 uA
SOURCE_POINTS = 13
HALF_SPLIT = 5e-9            # A, IO_A above and IO_B below the DAC's in split p, the reverse in n
SWEEP_POINTS = 21
UNTRIMMED_POINTS = 11
OFFSET_POINTS = 2
# a failed .op falls back to a transient one, which leaves the comparator's latch and the rows wrong
BAD_RUN = re.compile(BAD.pattern + r"|transient op|no such command", re.I)
# printed after each step; the session's echo of the command itself carries the prompt
MARK = "mc_trim: step done"


def freeze(run_dir: Path, includes: list[str]) -> list[str]:
    """Copies of the cells and the rig in the run's folder, as the deck read them."""
    out = []
    for p in includes + [str(HERE / "rig.cir")]:
        src = Path(p)
        if src.is_absolute() and src.parent in (ROOT / "cells", HERE):
            shutil.copyfile(src, run_dir / src.name)
            p = src.name
        out.append(p)
    return out


def fill(name: str, ctl: str, subs: dict) -> str:
    for k, v in subs.items():
        ctl = ctl.replace(f"@{k}@", v)
    if "@" in ctl:
        raise BenchError(f"{name}: a placeholder is left: {ctl[ctl.index('@'):][:20]!r}")
    return ctl.rstrip() + f"\necho {MARK}\n"


def write_deck(run_dir: Path, name: str, title: str, includes: list[str], ctl: str) -> Path:
    deck = [f"* {title}"] + [f".include {p}" for p in includes]
    deck += [".control", ctl.rstrip(), ".endc", ".end", ""]
    path = run_dir / name
    path.write_text("\n".join(deck))
    return path


class Session:
    """ngspice in pipe mode on one deck: its .control runs first, then each step's commands. Every
    step's output goes to the log and is read up to MARK; an exit or a line that voids a run fails."""

    def __init__(self, run_dir: Path, deck: Path):
        self.log = open(run_dir / (deck.stem + ".log"), "w")
        self.name = deck.name
        self.proc = subprocess.Popen(["ngspice", "-p", deck.name], cwd=run_dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def step(self, what: str, commands: str = "") -> str:
        t = time.time()
        if commands:
            self.proc.stdin.write(commands)
            self.proc.stdin.flush()
        lines, done = [], False
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                done = True
                break
            lines.append(line)
        self.log.flush()
        hits = [ln for ln in lines if BAD_RUN.search(ln)]
        if not done:
            why = f": {hits[0].strip()}" if hits else ""
            raise BenchError(f"{self.name}: ngspice ended in step {what}, exit {self.proc.wait()}{why} "
                             f"(see {Path(self.log.name).name})")
        if hits:
            raise BenchError(f"{self.name}, step {what}: {hits[0].strip()} (see {Path(self.log.name).name})")
        print(f"mc_trim: {what} {time.time() - t:.1f} s", file=sys.stderr)
        return "".join(lines)

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.communicate("quit\n", timeout=60)
            except subprocess.TimeoutExpired:
                self.proc.kill()
                self.proc.communicate()
        self.log.close()


def bits(source: str, value: int) -> list[str]:
    """alter lines that put a code on the six sources SOURCE0..SOURCE5 (LSB first)."""
    return [f"alter {source}{k} dc = {{vs}}" if value >> k & 1 else f"alter {source}{k} dc = 0"
            for k in range(6)]


def repeat_rows(vdd: float, null: int, plus: list[int], minus: list[int]) -> str:
    """The repeat's search rows: for each phase and code, PH, the code and the null DAC's code."""
    lines = []
    for ph, codes in ((0, plus), (1, minus)):
        lines.append(f"alter vph dc = {ph * vdd:g}")
        for c in codes:
            lines += [ln.replace("{vs}", f"{vdd:g}") for ln in bits("vp", c) + bits("vn", null_rescaled(null, c))]
            lines += ["op", "let ia[0] = i(vma)", "let ib[0] = i(vmb)", f'echo "chk {ph} {c} $&ia $&ib"',
                      "destroy all"]
    return "\n".join(lines)


def sweep(run_dir: Path, name: str, points: int, columns: int = 2):
    cols = read_columns(run_dir / name, columns)
    if len(cols[0]) != points:
        raise MeasureError(f"{name}: {len(cols[0])} points, expected {points}")
    return cols


def main() -> int:
    t0 = time.time()
    run_dir, vdd, includes = prepare(BLOCKS, KIT_CELLS, ROOT / "cells")
    includes = freeze(run_dir, includes)
    controls = {name: (HERE / f"{name}.ctl").read_text()
                for name in ("measure", "predict", "check", "sweep")}
    subs = {"VDD": f"{vdd:g}"}
    title = f"mc_trim {env('SIGNOFF_CORNER')} seed {env('SIGNOFF_SEED')}: one sample, one session"
    deck = write_deck(run_dir, "mc_trim.sp", title, includes, fill("measure", controls["measure"], subs))
    session = Session(run_dir, deck)
    try:
        # 1. the null state and the comparator's thresholds
        out1 = session.step("measure")
        null = parse_null_state(out1)
        th_plus = parse_figure(out1, "cmp_offset_plus")
        th_minus = parse_figure(out1, "cmp_offset_minus")
        n = null_code(null, th_minus)

        # 2. the DAC and the core's sweeps at the null's code, then the trim on the prediction
        out2 = session.step("predict", fill("predict", controls["predict"], dict(
            subs, NULL=str(n), STEP=f"{SOURCE_STEP:g}", HALF_SPLIT=f"{HALF_SPLIT:g}")))
        dac, dac_rows = parse_dac(out2)
        sweeps = {(ph, split): load_sweep(run_dir / f"sweep_{ph}_{split}.txt", SOURCE_POINTS)
                  for ph in (0, 1) for split in ("p", "n")}
        pred = Prediction(null, dac, sweeps, n, held_rows=dac_rows[HOLD][2:])
        result = predict_trim(pred, th_plus, th_minus)
        if result.null_code != n:
            raise MeasureError(f"the trim's null code {result.null_code} is not the sweeps' {n}")

        # 3. the rig at the predicted codes
        plus, minus = repeat_codes(result)
        out3 = session.step("check", fill("check", controls["check"], dict(
            subs, NULL=str(n), ROWS=repeat_rows(vdd, n, plus, minus))))
        largest = check_repeat(out3, pred, result)

        # 4. normal use at the trimmed code, the null DAC at the null's code rescaled for it
        session.step("sweep", fill("sweep", controls["sweep"], dict(
            subs, NULL=str(n), NULL_DAC=str(null_rescaled(n, result.code)), CODE=str(result.code))))
    finally:
        session.close()

    offsets = {(c, state): sweep(run_dir, f"{state}_c{c}.txt", OFFSET_POINTS)
               for c in OFFSET_CODES for state in ("reset", "null")}
    margin, device = sat_margin([run_dir / "sat_p200.txt", run_dir / "sat_m200.txt"],
                                Path(env("SIGNOFF_NETLIST")).read_text())
    print(f"mc_trim: least saturation margin {margin * 1e3:.1f} mV, {device}", file=sys.stderr)
    fig = sample_figures(result, th_plus, th_minus, sweep(run_dir, "sweep.txt", SWEEP_POINTS, 3),
                         sweep(run_dir, "untrimmed.txt", UNTRIMMED_POINTS), offsets, margin)
    fig["repeat_max_na"] = largest * 1e9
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
