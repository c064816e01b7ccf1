# ============================================================================
# dac_step.py                model_dac: the DAC block into the model
# ============================================================================
"""far_bias + far_dac into copies of the T_O diodes (benches/model/dac.cir), read as the model's
IO(code) = I_0 + sum_k D_k w_k + DH w_h; a weight that slips shows in the model's steps."""
from __future__ import annotations

import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import run as bench  # noqa: E402
from meas.fit import MeasureError  # noqa: E402
from meas.ngrun import SPICEINIT, BenchError, env, kit_cells, subckts  # noqa: E402
from model import far_model as fm  # noqa: E402

BLOCKS = ["far_bias", "far_dac"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1"]


def includes_for(run_dir: Path, header: str, netlist: str) -> list[str]:
    """The header, the netlist (far_dac), far_bias from cells/ where the netlist lacks it, kit cells."""
    have = subckts(Path(netlist).read_text())
    if "far_dac" not in have:
        raise BenchError(f"{netlist} holds no far_dac")
    out = [header, netlist] + [str(ROOT / "cells" / f"{b}.spice") for b in BLOCKS if b not in have]
    missing = [c for c in KIT_CELLS if c not in have]
    if missing:
        (run_dir / "kit_cells.spice").write_text(kit_cells(missing))
        out.append("kit_cells.spice")
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return out


def step_figures(dac: fm.Dac) -> dict[str, float]:
    """The model's smallest and largest IO step over the 63 codes (either output, DH on), the R step
    from code 31 to 32 and the IO range."""
    steps = dac.steps()
    r31 = 1.0 / (dac.io_mean(31) ** 0.5)
    r32 = 1.0 / (dac.io_mean(32) ** 0.5)
    return {
        "step_min_na": float(steps.min()) * 1e9,
        "step_max_na": float(steps.max()) * 1e9,
        "r31_32_pct": 100.0 * (r32 / r31 - 1.0),
        "io_min_ua": min(dac.io(0, dh=0)) * 1e6,
        "io_max_ua": max(dac.io(fm.CODE_MAX, dh=1)) * 1e6,
    }


def main() -> int:
    t0 = time.time()
    run_dir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    includes = includes_for(run_dir, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"))
    deck = bench.write_deck(run_dir, "dac.sp", f"model_dac {env('SIGNOFF_CORNER')}: DAC block", includes,
                            (HERE / "dac.cir").read_text(), (HERE / "dac.ctl").read_text(),
                            {"VDD": f"{vdd:g}", "ROOT": str(ROOT)})
    dac = fm.fit_dac(bench.dac_rows(bench.ngspice(run_dir, deck)))
    for k, val in step_figures(dac).items():
        print(f"{k} = {val:.6g}")
    print(f"model_dac: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, fm.ModelError, ValueError, OSError) as e:
        print(f"model_dac: {e}", file=sys.stderr)
        sys.exit(1)
