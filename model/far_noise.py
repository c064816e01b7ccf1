# ============================================================================
# far_noise.py               the resistor's output current noise, by device
# ============================================================================
"""Output current noise of far_core at v = 0, summed from each device group's share.

The short-circuit noise current at X (Y at AC ground) with the code static. X sinks P and sources Q:

    I_X = I_TA + I_NXB - I_MPX,      I_MPX = I_QA + I_QB - i_MPQ + i_MPX     (P sink, Q mirror)

Each copy follows its gate: I_TA = gm_TA V_MA, I_NXB = gm_NXB V_GOB, I_QA = gm_QA V_GOA,
I_QB = gm_QB V_MB. Each pair p of half A's averager (G_p against M_p, tail C_p) passes
G_p (V_Gp - V_M) with G_p = gm_Gp gm_Mp/(gm_Gp + gm_Mp); the pairs are not balanced (their inputs
are V_GOA and V_IOA, not equal), so V_MA = w1 V_GOA + w2 V_IOA + e_A with w_p = G_p/(G_1 + G_2) and

    e_A (G_1 + G_2) = sum_p [gm_Mp i_Gp - gm_Gp i_Mp]/(gm_Gp + gm_Mp)
                    + sum_p [gm_Gp/(gm_Gp + gm_Mp) - 1/2] i_Cp + (i_PM - i_PD)/2

(a tail's noise cancels only in a balanced pair). So the gates weigh, in A per V:

    k_GOA = w1 gm_TA - gm_QA      k_IOA = w2 gm_TA      k_MA = gm_TA
    k_GOB = gm_NXB - w1 gm_QB     k_IOB = -w2 gm_QB     k_MB = -gm_QB

and a current into a diode weighs k/gm of that diode: into T_OUT (the squarer's drain current as
the follower-driven mirror copies it, the mirror's own pair and the diode itself) k_GO/gm_TOUT, into
T_O (the DAC's output and the diode itself) k_IO/gm_TO. The follower's devices are inside the
mirror's loop, which holds the mirror's input at the squarer's current, so they are left out, as are
the cascodes (their noise is divided by the gain of the device below) and far_bias's (common to both
halves). Correlated pairs:

    squarer pair   a noise current of one side splits half and half, with opposite signs, between
                   DA and DB:  k = (k_DA - k_DB)/2;  the squarer's tail: k = (k_DA + k_DB)/2
    DAC            i_A = c + a, i_B = c + b:  (k_A + k_B)^2 S_c + (k_A^2 + k_B^2) S_(A-B)/2

Every group's noise spectral density S (A^2/Hz) comes from its own device at its operating point,
a unit bench per group; the weights from the operating point's gm. All currents in A, SI units.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping


class NoiseModelError(ValueError):
    """An operating point or a spectral density the model can't use."""


@dataclass(frozen=True)
class Group:
    """A device group: its total gm (A/V) and its drain current noise density (A^2/Hz)."""
    gm: float
    psd: float


# device groups of far_core the model needs, per half (suffix A or B)
HALF_GROUPS = ("S", "PI", "PO", "TOUT", "TO", "G1", "G2", "M1", "M2", "C1", "C2", "PD", "PM")
DIRECT_GROUPS = ("TA", "NXB", "QA", "QB", "MPQ", "MPX")      # their drain currents reach X as they are
OTHER_GROUPS = ("ST",)
DAC_TERMS = ("DACA", "DACB", "DACD")        # each output, and their difference


def _finite_pos(x: float, what: str) -> float:
    if not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise NoiseModelError(f"{what}: must be finite and positive, got {x!r}")
    return float(x)


def required() -> list[str]:
    """Every group name the model reads."""
    names = [g + h for h in "AB" for g in HALF_GROUPS]
    return names + list(DIRECT_GROUPS) + list(OTHER_GROUPS)


def weights(gm: Mapping[str, float]) -> dict[str, float]:
    """Each weight on I_X: GO, IO (A/V at a gate); D, I (a current into T_OUT, T_O) and each averager
    device group (A/A)."""
    g = {k: _finite_pos(gm[k], f"gm of {k}") for k in gm}
    out = {}
    for h in "AB":
        pair = {}
        for p in "12":
            gg, gmm = g[f"G{p}{h}"], g[f"M{p}{h}"]
            pair[p] = gg * gmm / (gg + gmm)
            out[f"G{p}{h}"] = gmm / (gg + gmm)        # on e, times 1/(G_1 + G_2) below
            out[f"M{p}{h}"] = gg / (gg + gmm)
            out[f"C{p}{h}"] = gg / (gg + gmm) - 0.5
        out["PD" + h] = out["PM" + h] = 0.5
        w1 = pair["1"] / (pair["1"] + pair["2"])
        w2 = 1.0 - w1
        if h == "A":
            k_go = w1 * g["TA"] - g["QA"]
            k_io = w2 * g["TA"]
            k_m = g["TA"]
        else:
            k_go = g["NXB"] - w1 * g["QB"]
            k_io = -w2 * g["QB"]
            k_m = -g["QB"]
        for n in ("G1", "G2", "M1", "M2", "C1", "C2", "PD", "PM"):
            out[n + h] *= k_m / (pair["1"] + pair["2"])
        out["GO" + h] = k_go
        out["IO" + h] = k_io
        out["D" + h] = k_go / g["TOUT" + h]           # a current into T_OUT's diode
        out["I" + h] = k_io / g["TO" + h]             # a current into T_O's diode
    return out


def shares(groups: Mapping[str, Group], dac: Mapping[str, float]) -> dict[str, float]:
    """Each group's share of the output noise density (A^2/Hz). dac holds DACA, DACB, DACD: the
    DAC's output noise densities of IO_A, IO_B and IO_A - IO_B."""
    missing = [k for k in required() if k not in groups]
    if missing:
        raise NoiseModelError(f"groups missing: {', '.join(missing)}")
    for k in DAC_TERMS:
        if k not in dac:
            raise NoiseModelError(f"DAC density {k} missing")
        _finite_pos(dac[k], f"DAC density {k}")
    for k, grp in groups.items():
        _finite_pos(grp.psd, f"density of {k}")
    k = weights({n: grp.gm for n, grp in groups.items()})
    s = {n: grp.psd for n, grp in groups.items()}
    out: dict[str, float] = {}

    # ---- each half: squarer drain, mirror, diodes, averager ----
    for h in "AB":
        for n in ("PI", "PO", "TOUT"):
            out[n + h] = k["D" + h] ** 2 * s[n + h]
        out["TO" + h] = k["I" + h] ** 2 * s["TO" + h]
        for n in ("G1", "G2", "M1", "M2", "C1", "C2", "PD", "PM"):
            out[n + h] = k[n + h] ** 2 * s[n + h]

    # ---- squarer: each side splits between DA and DB, the tail is common ----
    for h in "AB":
        out["S" + h] = ((k["DA"] - k["DB"]) / 2) ** 2 * s["S" + h]
    out["ST"] = ((k["DA"] + k["DB"]) / 2) ** 2 * s["ST"]

    # ---- at X directly: T_A, the copies, the Q mirror ----
    for n in DIRECT_GROUPS:
        out[n] = s[n]

    # ---- the DAC: common part and the outputs' own ----
    s_own = dac["DACD"] / 2
    s_common = max(0.5 * (dac["DACA"] + dac["DACB"]) - s_own, 0.0)
    out["DAC"] = (k["IA"] + k["IB"]) ** 2 * s_common + (k["IA"] ** 2 + k["IB"] ** 2) * s_own
    return out


def total(share: Mapping[str, float]) -> float:
    """The output noise current density (A/rtHz) from the shares."""
    if not share:
        raise NoiseModelError("no shares")
    return math.sqrt(sum(share.values()))
