# ============================================================================
# loops.py                   loop gain and margins from probe runs
# ============================================================================
"""Loop gain, phase and gain margin of the loops benches/loops.sp breaks with a probe.

A probe at a loop's break is a 0 V source from the driven node f to the break port r and a current source
into f. For each loop and bias the deck writes <loop>_<bias>_tv.txt, Tv = -V(f)/V(r) with 1 V injected in
series, and <loop>_<bias>_ti.txt, Ti = Iinj/I(probe) - 1 with 1 A injected into f (rows f, re, im from
ngspice's wrdata). Middlebrook's double injection gives the loop gain
    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti),  i.e.  T = (Tv Ti - 1)/(Tv + Ti + 2),
positive at low frequency for negative feedback. Phase margin: 180 deg + the phase of T (unwrapped from the
lowest frequency) where |T| crosses 1, the least over every crossing. Gain margin: -20 log10 |T| where the
phase first crosses -180 deg above the first unity crossing; if the phase stays above -180 deg to the
sweep's end, -20 log10 |T| where the phase lags most above that crossing (gm_<loop>_bound = 1 says so).
With --ref NAME the deck also wrote NAME_<bias>_t.txt, a loop gain measured another way; each loop's
phase margin must lie within --tol deg of it (the probe's known-answer case, tests/cases/loop_probe.sp).
"""
import argparse
import math
import os
import sys

import numpy as np

from meas.core_ac import read_complex
from meas.fit import MeasureError

LOOPS = ("sa", "sb", "aa", "ab")
BIASES = ("0", "p150", "m150")


def loop_gain(tv, ti):
    """Middlebrook's double-injection loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("Tv + Ti + 2 is zero: the probe data are not a loop")
    return (tv * ti - 1) / den


def _cross(x, k, level):
    """Fraction t in [0, 1] between samples k and k+1 where x meets level."""
    return (x[k] - level) / (x[k] - x[k + 1])


def margins(f, t):
    """(phase margin deg, gain margin dB, gm_bound, unity-gain frequency Hz) of a loop gain T(f)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.size < 10 or f.size != t.size:
        raise MeasureError(f"{f.size} frequencies against {t.size} loop gains")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("a loop gain is not finite")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the frequencies do not rise")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("a loop gain is zero")
    if mag[0] <= 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} at the lowest frequency: no loop gain to cross")
    if t[0].real <= 0:
        raise MeasureError(f"T = {t[0]:.3g} at the lowest frequency: not negative feedback")
    db = 20 * np.log10(mag)
    ph = np.degrees(np.unwrap(np.angle(t)))
    ks = np.nonzero(np.sign(db[:-1]) != np.sign(db[1:]))[0]
    if ks.size == 0:
        raise MeasureError("|T| never crosses 1 in the sweep")
    pms, fcs = [], []
    for k in ks:
        u = _cross(db, k, 0.0)
        pms.append(180.0 + ph[k] + u * (ph[k + 1] - ph[k]))
        fcs.append(math.exp(math.log(f[k]) + u * (math.log(f[k + 1]) - math.log(f[k]))))
    j = int(np.argmin(pms))
    k0 = ks[0]
    above = np.nonzero((ph[k0:-1] > -180) & (ph[k0 + 1:] <= -180))[0]
    if above.size:
        k = k0 + above[0]
        u = _cross(ph, k, -180.0)
        gm, bound = -(db[k] + u * (db[k + 1] - db[k])), False
    else:
        k = k0 + int(np.argmin(ph[k0:]))
        gm, bound = float(-db[k]), True
    return float(pms[j]), float(gm), bound, float(fcs[j])


def read_loop(run_dir, loop, bias):
    fv, tv = read_complex(os.path.join(run_dir, f"{loop}_{bias}_tv.txt"))
    fi, ti = read_complex(os.path.join(run_dir, f"{loop}_{bias}_ti.txt"))
    if fv.size != fi.size or np.any(np.abs(fv - fi) > 1e-6 * fv):
        raise MeasureError(f"{loop} at {bias}: the two injections' sweeps differ")
    return fv, loop_gain(tv, ti)


def figures(run_dir, loops=LOOPS, biases=BIASES):
    out, worst = {}, {}
    for lp in loops:
        res = []
        for b in biases:
            f, t = read_loop(run_dir, lp, b)
            pm, gm, bound, fc = margins(f, t)
            out[f"pm_{lp}_{b}_deg"] = pm
            res.append((pm, gm, bound, fc))
        pm, _, _, fc = min(res, key=lambda r: r[0])
        gm_r = min(res, key=lambda r: r[1])
        out[f"pm_{lp}_deg"] = pm
        out[f"gm_{lp}_db"] = gm_r[1]
        out[f"gm_{lp}_bound"] = 1.0 if gm_r[2] else 0.0
        out[f"fc_{lp}_mhz"] = fc / 1e6
        worst[lp] = (pm, gm_r[1])
    out["loop_pm_deg"] = min(v[0] for v in worst.values())
    out["loop_gm_db"] = min(v[1] for v in worst.values())
    return out


def ref_figures(run_dir, ref, biases):
    out = {}
    for b in biases:
        f, t = read_complex(os.path.join(run_dir, f"{ref}_{b}_t.txt"))
        out[f"pm_{ref}_{b}_deg"] = margins(f, t)[0]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m meas.loops")
    ap.add_argument("--loops", default=",".join(LOOPS))
    ap.add_argument("--biases", default=",".join(BIASES))
    ap.add_argument("--ref", default=None)
    ap.add_argument("--tol", type=float, default=1.0)
    a = ap.parse_args(argv)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("loops post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    loops = [s for s in a.loops.split(",") if s]
    biases = [s for s in a.biases.split(",") if s]
    try:
        figs = figures(run_dir, loops, biases)
        if a.ref:
            figs.update(ref_figures(run_dir, a.ref, biases))
    except MeasureError as e:
        print(f"loops post: {e}", file=sys.stderr)
        return 1
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")
    if a.ref:
        dev = max(abs(figs[f"pm_{lp}_{b}_deg"] - figs[f"pm_{a.ref}_{b}_deg"]) for lp in loops for b in biases)
        print(f"pm_dev_deg = {dev:.6g}")
        if dev > a.tol:
            print(f"loops post: a probe's phase margin is {dev:.3g} deg from the reference's", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
