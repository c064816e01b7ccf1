# ============================================================================
# noise.py                   noise post: each device's share at 1 kHz
# ============================================================================
"""Post script of benches/noise.sp: each device's share of the output current noise at 1 kHz.

noise_dens.raw is ngspice's ASCII raw file of the noise spectral densities (V/rtHz of the 1 V/A output,
so A/rtHz), written with a summary at every point: onoise_spectrum is the total, onoise.<device> a
transistor's total with its generators as onoise.<device>.<gen> (.id thermal, .1overf flicker, ...),
onoise_<r> a resistor's total with _thermal and _1overf. Prints, as comment lines, the total and the
largest contributors at 1 kHz (pA/rtHz, share of the noise power, thermal and flicker parts) and the
shares by block. Fails if the file is missing or garbled, if the devices' powers do not add up to the
total (within 2%), or if a resistor inside a cell (a kit poly resistor: its name has the cell's path)
makes no noise at the output; the bench's own resistors are exempt (one in series with a current
source rightly gives none).
"""
import os
import sys

import numpy as np

from meas.fit import MeasureError

F_REPORT = 1e3
N_TOP = 10
RAW = "noise_dens.raw"


def read_raw(path):
    """ASCII raw file of one real plot: (names, values[points, variables])."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: {e}") from e
    nvar = npts = None
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, val = lines[k].partition(":")
        if key == "No. Variables":
            nvar = int(val)
        elif key == "No. Points":
            npts = int(val)
        elif key == "Flags" and "complex" in val:
            raise MeasureError(f"{path}: a complex plot, expected noise densities")
        k += 1
    if nvar is None or npts is None or k == len(lines):
        raise MeasureError(f"{path}: no raw header")
    names = []
    for ln in lines[k + 1:k + 1 + nvar]:
        parts = ln.split()
        if len(parts) < 2:
            raise MeasureError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[1])
    k += 1 + nvar
    if k >= len(lines) or not lines[k].startswith("Values:"):
        raise MeasureError(f"{path}: no values")
    tokens = " ".join(lines[k + 1:]).split()
    if len(tokens) < npts * (nvar + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers for {npts} points of {nvar} variables")
    try:
        a = np.array([float(t) for t in tokens[:npts * (nvar + 1)]]).reshape(npts, nvar + 1)
    except ValueError as e:
        raise MeasureError(f"{path}: {e}") from e
    if np.any(a[:, 0] != np.arange(npts)):
        raise MeasureError(f"{path}: points out of order")
    return names, a[:, 1:]


def device_parts(names):
    """{device: {'total': i, 'thermal': i, 'flicker': i}} from the raw file's noise names."""
    devs = {}
    for i, n in enumerate(names):
        if n.startswith("onoise."):
            body = n[len("onoise."):]
            head, _, last = body.rpartition(".")
            if last in ("id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb",
                        "rbsb", "rbdb", "corl"):
                part = {"id": "thermal", "1overf": "flicker"}.get(last)
                if part:
                    devs.setdefault(head, {})[part] = i
            else:
                devs.setdefault(body, {})["total"] = i
        elif n.startswith("onoise_") and n != "onoise_spectrum":
            body = n[len("onoise_"):]
            for suffix, part in (("_thermal", "thermal"), ("_1overf", "flicker")):
                if body.endswith(suffix):
                    devs.setdefault("r:" + body[:-len(suffix)], {})[part] = i
                    break
            else:
                devs.setdefault("r:" + body, {})["total"] = i
    for d, p in devs.items():
        if "total" not in p:
            raise MeasureError(f"{d}: generators without a total")
    return devs


def short_name(dev):
    """m.xdut.xsq.xmsa1.msky130_fd_pr__nfet_01v8_lvt -> xdut.xsq.xmsa1"""
    if dev.startswith("r:"):
        return dev[2:]
    parts = dev.split(".")
    if parts[0] == "m":
        parts = parts[1:]
    if parts and parts[-1].startswith("msky130"):
        parts = parts[:-1]
    return ".".join(parts)


def block_of(name):
    """The block a device belongs to: the first two levels of its path inside the rig."""
    parts = name.split(".")
    return ".".join(parts[:2]) if len(parts) > 2 else parts[0]


def report(names, vals, f_report=F_REPORT):
    """Total (A/rtHz) and contributors at f_report: [(name, density, share, thermal, flicker)], blocks."""
    try:
        fi = names.index("frequency")
        ti = names.index("onoise_spectrum")
    except ValueError as e:
        raise MeasureError(f"missing vector: {e}") from e
    f = vals[:, fi]
    k = int(np.argmin(np.abs(np.log(f / f_report))))
    if abs(f[k] / f_report - 1) > 1e-3:
        raise MeasureError(f"no point at {f_report} Hz")
    row = vals[k]
    total = row[ti]
    if not total > 0:
        raise MeasureError("no output noise")
    devs = device_parts(names)
    if not devs:
        raise MeasureError("no per-device noise (summary not written)")
    rows = []
    for d, p in devs.items():
        dens = row[p["total"]]
        th = row[p["thermal"]] if "thermal" in p else 0.0
        fl = row[p["flicker"]] if "flicker" in p else 0.0
        if d.startswith("r:") and "." in d and not dens > 0:
            raise MeasureError(f"resistor {d[2:]} inside a cell makes no noise")
        rows.append((short_name(d), dens, dens ** 2 / total ** 2, th, fl))
    psum = sum(r[1] ** 2 for r in rows)
    if abs(psum / total ** 2 - 1) > 0.02:
        raise MeasureError(f"device powers add to {psum ** 0.5:.4g}, total {total:.4g}")
    rows.sort(key=lambda r: -r[1])
    blocks = {}
    for r in rows:
        b = block_of(r[0])
        blocks[b] = blocks.get(b, 0.0) + r[2]
    npoly = sum(1 for d in devs if d.startswith("r:") and "." in d)
    return total, rows, sorted(blocks.items(), key=lambda kv: -kv[1]), npoly


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("noise post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        names, vals = read_raw(os.path.join(run_dir, RAW))
        total, rows, blocks, npoly = report(names, vals)
    except MeasureError as e:
        print(f"noise post: {e}", file=sys.stderr)
        return 1
    print(f"# output current noise at {F_REPORT:g} Hz: {total * 1e12:.4g} pA/rtHz, {len(rows)} devices")
    print("# largest contributors: device, pA/rtHz, share of power, thermal, flicker (pA/rtHz)")
    for name, dens, share, th, fl in rows[:N_TOP]:
        print(f"#   {name}  {dens * 1e12:.4g}  {share * 100:.1f}%  {th * 1e12:.4g}  {fl * 1e12:.4g}")
    print(f"# resistors inside the cells: {npoly}, each making noise")
    print("# by block: " + ", ".join(f"{b} {s * 100:.1f}%" for b, s in blocks if s >= 1e-3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
