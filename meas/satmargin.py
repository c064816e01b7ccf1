# ============================================================================
# satmargin.py               saturation margins from ngspice show tables
# ============================================================================
"""Saturation margins of the core's devices from ngspice's `show m : vds vdsat` tables.

ngspice prints the table in blocks of columns: a `device` row (names cut to about 20 characters), a
`model` row, then one row a parameter. The margin of a device is |VDS| - VDSAT. Devices in triode by
design are left out: the bottom unit of each squarer side's series pair (its top unit holds the pair
in saturation), by name on the schematic; on an extracted far_core, whose devices are renumbered,
the netlist names them instead (extracted_exclusions): those bottom units, which join the squarer's
series node to its common source, and the layout's dummies, whose drain and source are one net.
"""
import re

from meas.fit import MeasureError

TRIODE_BY_DESIGN = ("xmsa2", "xmsb2")


def parse_show(text):
    """Return {device: {param: value}} from a `show` table; fails when a block is garbled."""
    out = {}
    names = None
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        key = parts[0]
        if key == "device":
            names = parts[1:]
            for n in names:
                out.setdefault(n, {})
        elif key in ("vds", "vdsat", "id", "vgs", "vth") and names is not None:
            vals = parts[1:]
            if len(vals) != len(names):
                raise MeasureError(f"show table: {len(vals)} values of {key} for {len(names)} devices")
            for n, v in zip(names, vals):
                try:
                    out[n][key] = float(v)
                except ValueError as e:
                    raise MeasureError(f"show table: {key} of {n}: {v!r}") from e
    if not out:
        raise MeasureError("show table: no devices")
    return out


SERIES_NODES = ("xsq_sa1", "xsq_sb1")   # the squarer's series nodes, as extraction names them
COMMON_SOURCE = "xsq_s"


def extracted_exclusions(netlist_text, subckt="far_core"):
    """Instance names (lower case) of an extracted subckt's devices that are in triode by design or
    dummies. Empty for a schematic, whose far_core holds subcircuit instances, not devices."""
    m = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not m:
        raise MeasureError(f"netlist: no subckt {subckt}")
    out = set()
    for line in m.group(0).splitlines():
        f = line.split()
        if len(f) < 6 or not f[0].upper().startswith("X") or "fet_01v8" not in line:
            continue
        d, s = f[1].lower(), f[3].lower()
        if d == s or ({d, s} & set(SERIES_NODES) and COMMON_SOURCE in (d, s)):
            out.add(f[0].lower())
    return out


def margins(table, prefix="m.xdut.", exclude=()):
    """(device, margin in V) for each device under prefix, worst first; `exclude` holds instance names
    directly under prefix (extracted_exclusions)."""
    rows = []
    for name, p in table.items():
        if not name.startswith(prefix):
            continue
        if any(t in name for t in TRIODE_BY_DESIGN):
            continue
        if name[len(prefix):].split(".")[0] in exclude:
            continue
        if "vds" not in p or "vdsat" not in p:
            raise MeasureError(f"show table: {name} lacks vds or vdsat")
        rows.append((name, abs(p["vds"]) - abs(p["vdsat"])))
    if not rows:
        raise MeasureError(f"show table: no device under {prefix}")
    return sorted(rows, key=lambda r: r[1])


def worst(paths, prefix="m.xdut.", exclude=()):
    """Worst margin over several tables (one an operating point): (margin V, device, file)."""
    best = None
    for p in paths:
        try:
            text = open(p).read()
        except OSError as e:
            raise MeasureError(f"{p}: {e}") from e
        name, m = margins(parse_show(text), prefix, exclude)[0]
        if best is None or m < best[0]:
            best = (m, name, p)
    if best is None:
        raise MeasureError("no table")
    return best
