# ============================================================================
# ngrun.py                   ngspice runs of the command benches
# ============================================================================
"""What the command benches (mc_trim, model) share: the sign-off's environment, the netlist's
subcircuits, kit cells cut from the kit's library, and an ngspice batch run that fails on any line
that voids a run (ngspice keeps going in batch mode after a failed analysis)."""
import os
import re
import subprocess
from pathlib import Path

BAD = re.compile(r"^\s*error\b|aborted|no convergence|singular matrix|timestep too small"
                 r"|unknown subckt|could not find", re.I)


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set")
    return v


def subckts(text):
    return {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def kit_cells(names):
    """The named kit cells' subcircuits, cut from the kit's sky130_fd_sc_hd.spice."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice" \
        / "sky130_fd_sc_hd.spice"
    text = path.read_text()
    out = []
    for name in names:
        m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, flags=re.M | re.S | re.I)
        if not m:
            raise BenchError(f"{name} not in {path}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def ngspice(run_dir, deck, bad=BAD):
    """Run ngspice -b on deck in run_dir; its output is kept as DECK.log and returned."""
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (run_dir / (deck.stem + ".log")).write_text(out)
    if p.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {p.returncode} (see {deck.stem}.log)")
    hits = [ln for ln in out.splitlines() if bad.search(ln)]
    if hits:
        raise BenchError(f"{deck.name}: {hits[0].strip()} (see {deck.stem}.log)")
    return out


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=12\nset num_threads=1\n"


def prepare(blocks, kit, cells_dir):
    """The run's folder and the .include list of a command bench's decks: the sign-off's header and
    netlist, then each of `blocks` (from cells_dir) and each kit cell the netlist does not hold, and a
    .spiceinit. Returns (run_dir, vdd, includes); fails when the netlist holds no far_core."""
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    have = subckts(Path(netlist).read_text())
    if "far_core" not in have:
        raise BenchError(f"{netlist} holds no far_core")
    includes = [header, netlist]
    includes += [str(Path(cells_dir) / f"{b}.spice") for b in blocks if b not in have]
    missing = [c for c in kit if c not in have]
    if missing:
        (run_dir / "kit_cells.spice").write_text(kit_cells(missing))
        includes.append("kit_cells.spice")
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return run_dir, vdd, includes
