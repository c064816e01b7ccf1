# ============================================================================
# far_model.py               the resistor's model: equations, errors, trim
# ============================================================================
"""far: model of the floating active resistor, its errors and its noise.

The resistor (architecture section 3; Popa 2006, sections II.B-II.E):

    squarer      IOUT_A,B = (beta_s/2) (Vb +- v/2)^2            so  sqrt(IOUT_A) - sqrt(IOUT_B) = g_s v,
                                                                     g_s = sqrt(beta_s/2)
    square root  I_T = IOUT + IO + 2 sqrt(IOUT IO)              (each half)
    current pass IXY = P - Q = 2 sqrt(IO) (sqrt(IOUT_A) - sqrt(IOUT_B)) = sqrt(2 beta_s IO) v
    so           R = 1/sqrt(K IO),  K = 2 beta_s

    DAC          IO(code) = IO_nom (38 + code + DH/2)/63         (far_dac, DH on after trim)

What the transistors add, each a parameter taken from a block bench at the same corner:
  - g_s is the slope of sqrt(IOUT_A) - sqrt(IOUT_B) against v fitted over the same +-200 mV as the
    resistor itself (the squarer bench), so the pair's weak-inversion tails and its drains' real
    voltages are in it: beta_s = 2 g_s^2 is an effective beta, not the pair's small-signal one;
  - IO(code) is the DAC's own: a fixed part, six bit weights and the half step, each read from the
    DAC bench (into copies of the T_O diodes), IO = I_0 + sum_k D_k w_k + DH w_h for each output, so
    a weight that slips moves the model;
  - the halves carry IO_A and IO_B: IXY = g_s (sqrt(IO_A) + sqrt(IO_B)) v with the squarer's
    slope split evenly, so sqrt(IO) above is the mean of the two outputs' square roots.
  - a_sc, the square-root cells' and current pass's gain on the linear term (1 in the equations):
    the slope of IXY measured on far_core with its squarer cut out, fed the squarer bench's currents
    and the DAC's IO at the code, against ixy_ideal. It was needed: without it the model was 1.4-1.6%
    off at tt and ss and 4.3% at ff_1v98_0C (a_sc 0.988-1.044, and it moves with IO: 1.017 at IO(25)
    against 0.988 at IO(45) at ss_1v62_70C, so it is taken at the code's IO, not at 1 uA).
So R(code) = 1/(a_sc g_s (sqrt(IO_A) + sqrt(IO_B))).

Units: SI throughout (A, V, ohm, A/V^2), unless a name says otherwise.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

from meas.fit import MeasureError, line_fit
from meas.search import null_rescaled, null_search, search_diff, trim

BITS = 6
CODE_MAX = (1 << BITS) - 1
N_FIXED = 38              # far_dac's fixed part, in units
N_FULL = 63               # units of the DAC's input diode: IO_nom = 63 units
R_TARGET = 200e3          # ohm, at K IO = 2.5e-11 A^2/V^2
SPAN = 0.2                # V, the +-200 mV over which R is fitted
K_BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """A parameter or input the model can't use: it never makes a number up."""


def _pos(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise ModelError(f"{what}: must be finite and positive, got {x!r}")
    return v


# ---- the plan's equations ----

def k_of_beta(beta_s: float) -> float:
    """K = 2 beta_s (A/V^2)."""
    return 2.0 * _pos(beta_s, "beta_s")


def resistance(k: float, io: float) -> float:
    """R = 1/sqrt(K IO): 200 kOhm at K IO = 2.5e-11 A^2/V^2."""
    return 1.0 / math.sqrt(_pos(k, "K") * _pos(io, "IO"))


def io_nominal(code: int, dh: int = 1, io_nom: float = 1e-6) -> float:
    """far_dac as drawn: IO = IO_nom (38 + code + DH/2)/63."""
    code = _code(code)
    if dh not in (0, 1):
        raise ModelError(f"DH must be 0 or 1, got {dh!r}")
    return _pos(io_nom, "IO_nom") * (N_FIXED + code + 0.5 * dh) / N_FULL


def _code(code) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= CODE_MAX:
        raise ModelError(f"code must be an integer 0..{CODE_MAX}, got {code!r}")
    return int(code)


# ---- parameters from block benches ----

@dataclass(frozen=True)
class Squarer:
    """The squarer's fitted slope g_s = d(sqrt(IOUT_A) - sqrt(IOUT_B))/dv (sqrt(A)/V), its tail
    current at v = 0 and the fit's largest deviation (a share of full scale)."""
    g_s: float
    i_tail: float
    nonlin: float

    @property
    def beta_s(self) -> float:
        """Effective beta_s = 2 g_s^2 (A/V^2)."""
        return 2.0 * self.g_s ** 2

    @property
    def vb(self) -> float:
        """The pair's overdrive at v = 0: Vb = sqrt(I_tail/beta_s) (V)."""
        return math.sqrt(self.i_tail / self.beta_s)


def fit_squarer(v: Sequence[float], i_a: Sequence[float], i_b: Sequence[float],
                span: float = SPAN) -> Squarer:
    """g_s from the squarer bench: a least-squares line of sqrt(IOUT_A) - sqrt(IOUT_B) against v
    over |v| <= span, the span the resistor is fitted over."""
    v = np.asarray(v, dtype=float).ravel()
    i_a = np.asarray(i_a, dtype=float).ravel()
    i_b = np.asarray(i_b, dtype=float).ravel()
    if not (v.size == i_a.size == i_b.size) or v.size < 3:
        raise ModelError(f"squarer: {v.size}, {i_a.size}, {i_b.size} points")
    if not (np.all(np.isfinite(i_a)) and np.all(np.isfinite(i_b))):
        raise ModelError("squarer: a current is not finite")
    if np.any(i_a <= 0) or np.any(i_b <= 0):
        raise ModelError("squarer: a drain current is not positive (a drain is off or reversed)")
    d = np.sqrt(i_a) - np.sqrt(i_b)
    try:
        inv_g, _, nl = line_fit(v, d, span=span)
    except MeasureError as e:
        raise ModelError(f"squarer: {e}") from e
    g_s = 1.0 / inv_g
    if g_s <= 0:
        raise ModelError(f"squarer: sqrt(IOUT_A) - sqrt(IOUT_B) falls as v rises (g_s = {g_s:.4g})")
    k0 = int(np.argmin(np.abs(v)))
    if abs(v[k0]) > 0.02 * span:
        raise ModelError("squarer: no point near v = 0")
    return Squarer(g_s=g_s, i_tail=float(i_a[k0] + i_b[k0]), nonlin=nl)


@dataclass(frozen=True)
class Dac:
    """One far_dac output pair: the fixed part at code 0 (DH off), the six bit weights (LSB first)
    and the half step, each as (IO_A, IO_B) in A."""
    fixed: tuple[float, float]
    weights: tuple[tuple[float, float], ...]
    half: tuple[float, float]

    def io(self, code: int, dh: int = 1) -> tuple[float, float]:
        """IO_A,B(code) = I_0 + sum_k D_k w_k + DH w_h."""
        code = _code(code)
        if dh not in (0, 1):
            raise ModelError(f"DH must be 0 or 1, got {dh!r}")
        out = []
        for s in (0, 1):
            i = self.fixed[s] + dh * self.half[s]
            i += sum(self.weights[k][s] for k in range(BITS) if code >> k & 1)
            out.append(i)
        return out[0], out[1]

    def io_mean(self, code: int, dh: int = 1) -> float:
        """The IO the resistor sees: the square of the mean of sqrt(IO_A) and sqrt(IO_B)."""
        a, b = self.io(code, dh)
        return (0.5 * (math.sqrt(a) + math.sqrt(b))) ** 2

    def steps(self, dh: int = 1) -> np.ndarray:
        """The 63 code steps IO(c+1) - IO(c) of both outputs, shape (63, 2)."""
        t = np.array([self.io(c, dh) for c in range(CODE_MAX + 1)])
        return np.diff(t, axis=0)


def fit_dac(rows: Mapping[int, tuple[float, float]]) -> Dac:
    """The DAC's parameters from its bench's rows: -1 = code 0 with DH off, k = bit k alone
    (k = 0..5), 6 = code 0 with DH on; each row (IO_A, IO_B). Weights are differences from code 0."""
    need = [-1, 6] + list(range(BITS))
    missing = [k for k in need if k not in rows]
    if missing:
        raise ModelError(f"dac: rows {missing} missing")
    cur = {}
    for k in need:
        r = rows[k]
        if len(r) != 2:
            raise ModelError(f"dac: row {k} has {len(r)} values, 2 needed")
        cur[k] = (_pos(r[0], f"dac row {k} IO_A"), _pos(r[1], f"dac row {k} IO_B"))
    fixed = cur[-1]
    w = tuple((cur[k][0] - fixed[0], cur[k][1] - fixed[1]) for k in range(BITS))
    half = (cur[6][0] - fixed[0], cur[6][1] - fixed[1])
    for k, (a, b) in enumerate(w):
        if a <= 0 or b <= 0:
            raise ModelError(f"dac: bit {k} adds no current ({a:.3g}, {b:.3g} A)")
    if half[0] <= 0 or half[1] <= 0:
        raise ModelError(f"dac: the half step adds no current ({half[0]:.3g}, {half[1]:.3g} A)")
    return Dac(fixed=fixed, weights=w, half=half)


# ---- the model's resistance ----

def gain_sc(a_sc: float = 1.0) -> float:
    """The square-root cell's and the current pass's gain on the linear term (1 in the equations:
    I_T - IOUT - IO = 2 sqrt(IOUT IO), copies 1:1)."""
    return _pos(a_sc, "a_sc")


def ixy_ideal(i_a, i_b, io_a: float, io_b: float) -> np.ndarray:
    """The current pass's output from the squarer's currents, as drawn:
    IXY = P - Q = (IO_A - IO_B) + 2 (sqrt(IO_A IOUT_A) - sqrt(IO_B IOUT_B))."""
    i_a = np.asarray(i_a, dtype=float)
    i_b = np.asarray(i_b, dtype=float)
    return (io_a - io_b) + 2.0 * (np.sqrt(io_a * i_a) - np.sqrt(io_b * i_b))


def fit_gain_sc(i_a, i_b, io_a: float, io_b: float, ixy) -> float:
    """a_sc from the square-root and current-pass bench: the slope of the measured IXY against
    ixy_ideal at the same squarer currents (its offset is the halves' mismatch, not gain)."""
    i_a = np.asarray(i_a, dtype=float).ravel()
    i_b = np.asarray(i_b, dtype=float).ravel()
    ixy = np.asarray(ixy, dtype=float).ravel()
    if not (i_a.size == i_b.size == ixy.size) or ixy.size < 3:
        raise ModelError(f"square-root bench: {i_a.size}, {i_b.size}, {ixy.size} points")
    if not (np.all(np.isfinite(i_a)) and np.all(np.isfinite(i_b)) and np.all(np.isfinite(ixy))):
        raise ModelError("square-root bench: a value is not finite")
    if np.any(i_a <= 0) or np.any(i_b <= 0):
        raise ModelError("square-root bench: a squarer current is not positive")
    x = ixy_ideal(i_a, i_b, _pos(io_a, "IO_A"), _pos(io_b, "IO_B"))
    if np.ptp(x) <= 0:
        raise ModelError("square-root bench: the ideal IXY does not move")
    a, _ = np.polyfit(x, ixy, 1)
    return _pos(a, "a_sc (IXY falls as the squarer's difference rises?)")


def r_model(sq: Squarer, dac: Dac, code: int, dh: int = 1, a_sc: float = 1.0) -> float:
    """R(code) = 1/(a_sc g_s (sqrt(IO_A) + sqrt(IO_B))), i.e. 1/sqrt(2 beta_s IO) with the
    parameters measured."""
    a, b = dac.io(code, dh)
    return 1.0 / (gain_sc(a_sc) * sq.g_s * (math.sqrt(a) + math.sqrt(b)))


def model_code(sq: Squarer, dac: Dac, r_target: float = R_TARGET, a_sc: float = 1.0) -> int:
    """The code whose model R is nearest r_target (R falls as the code rises)."""
    return min(range(CODE_MAX + 1), key=lambda c: abs(r_model(sq, dac, c, 1, a_sc) - r_target))


def r_err_pct(r_mod: float, r_tr: float) -> float:
    """100 |R_model/R_transistors - 1|."""
    return 100.0 * abs(_pos(r_mod, "R_model") / _pos(r_tr, "R_transistors") - 1.0)


# ---- error budget ----

def r_step_rel(io: float, d_io: float) -> float:
    """Quantisation: a code step d_io moves R = 1/sqrt(K IO) by dR/R = -d_io/(2 IO) (first order)."""
    return -_pos(d_io, "dIO") / (2.0 * _pos(io, "IO"))


def quantisation_pct(dac: Dac, code: int) -> float:
    """The trim's quantisation at a code: with DH on, IO lies within half a step of IREF's, so R
    within |dR/R|/2 of its aim: 100 d_io/(4 IO), d_io the step above the code."""
    code = _code(code)
    c = min(code, CODE_MAX - 1)
    d = dac.io_mean(c + 1) - dac.io_mean(c)
    return 100.0 * abs(r_step_rel(dac.io_mean(code), d)) / 2.0


def trim_error_pct(quant_pct: float, terms_pct: Mapping[str, float]) -> tuple[float, float]:
    """The trim's expected error at a corner without mismatch: (worst-case sum, root-sum-square) of
    quantisation and the other terms (each a +- bound in %; architecture section 5)."""
    vals = [abs(float(quant_pct))] + [abs(float(v)) for v in terms_pct.values()]
    if not all(math.isfinite(v) for v in vals):
        raise ModelError("trim error: a term is not finite")
    return sum(vals), math.sqrt(sum(v * v for v in vals))


# architecture section 5: the trim's error terms besides quantisation (+- %, no mismatch)
TRIM_TERMS_PCT = {"two_point_slope": 0.5, "settling": 0.2, "steering": 0.05, "leakage": 0.1,
                  "offset_after_mean": 0.3}


# ---- the errors under mismatch ----
#
# Each block is a small set of parameters from its own bench at the corner (nominal or one mismatch
# sample); the pin currents are built from them and the trim is emulated as far_sar runs it.
#
#   squarer      d(v) = sqrt(IOUT_A) - sqrt(IOUT_B) = d0 + d1 v + d2 v^2 + d3 v^3    (d1 = g_s,
#                s(v) = sqrt(IOUT_A) + sqrt(IOUT_B) = s0 + s1 v + s2 v^2              V_os = -d0/d1)
#   pass stage   IXY_s = I_U (c0 + c1 xi + c2 xi^2 + c3 xi^3),  xi = ixy_ideal/I_U    (c1 = a_sc, c0 the
#                side's offset, c2 its bend), s = X (current into X) or Y (current out of Y),
#                each c_k quadratic in IO through the three bench codes
#   null         I_null,s(N) = I_0,s + sum_k N_k w_k,s         (floating: +(31.5 - N) u nominally)
#   pins         I_s(v, code, N) = IXY_s(v, IO(code)) + I_null,s(N)
#   null search  d(N) = I_Y(0, 32, N) against th_minus
#   searches     d+(c) = I_Y(+V_T, c, N*) - I_REF against th_plus;  d-(c) = I_REF + I_Y(-V_T, c, N*)
#                against th_minus;  code = (c+ + c- + 1) >> 1
#   after trim   R, offset and linearity of I_X(v, code, N*) with DH on, fitted over +-200 mV

I_UNIT = 1e-6             # A, the scale of the pass stage's polynomial
I_REF = 1e-6              # A, IREF
V_TRIM = 0.2              # V, VTRIM_HI - VTRIM_LO: the searches' v
SC_CODES = (8, 32, 56)    # codes at which the pass stage is measured
NULL_AT = 32              # the resistor's code while the null searches
ERR_MAX_PCT = 4.0         # the mismatch row: |R/200 kOhm - 1| <= 4 %
NONLIN_MAX_PCT = 2.0      #   and linearity under 2 % of full scale
TRIM_POINTS = 21          # +-200 mV in 20 mV steps, as mc_trim's sweep


def _finite_array(x, what: str) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError(f"{what}: empty or not finite")
    return a


@dataclass(frozen=True)
class SquarerPoly:
    """The squarer pair under mismatch: d(v) and s(v) as polynomials (sqrt(A), v in V)."""
    d: tuple[float, float, float, float]
    s: tuple[float, float, float]

    @property
    def g_s(self) -> float:
        return self.d[1]

    @property
    def v_os(self) -> float:
        """The pair's input offset, where d(v) = 0 to first order: V_os = -d0/d1 (V)."""
        return -self.d[0] / self.d[1]

    def roots(self, v) -> tuple[np.ndarray, np.ndarray]:
        """sqrt(IOUT_A) = (s + d)/2 and sqrt(IOUT_B) = (s - d)/2 at v."""
        v = np.asarray(v, dtype=float)
        d = self.d[0] + v * (self.d[1] + v * (self.d[2] + v * self.d[3]))
        s = self.s[0] + v * (self.s[1] + v * self.s[2])
        return (s + d) / 2, (s - d) / 2


def fit_squarer_poly(v, i_a, i_b, span: float = SPAN) -> SquarerPoly:
    """d(v) (cubic) and s(v) (quadratic) by least squares over |v| <= span."""
    v = _finite_array(v, "squarer v").ravel()
    i_a = _finite_array(i_a, "squarer IOUT_A").ravel()
    i_b = _finite_array(i_b, "squarer IOUT_B").ravel()
    if not (v.size == i_a.size == i_b.size):
        raise ModelError(f"squarer: {v.size}, {i_a.size}, {i_b.size} points")
    keep = np.abs(v) <= span * (1 + 1e-6)
    if np.count_nonzero(keep) < 7 or np.max(np.abs(v[keep])) < 0.9 * span:
        raise ModelError(f"squarer: too few points over +-{span} V")
    if np.any(i_a[keep] <= 0) or np.any(i_b[keep] <= 0):
        raise ModelError("squarer: a drain current is not positive")
    ra, rb = np.sqrt(i_a[keep]), np.sqrt(i_b[keep])
    d = np.polyfit(v[keep], ra - rb, 3)[::-1]
    s = np.polyfit(v[keep], ra + rb, 2)[::-1]
    if d[1] <= 0:
        raise ModelError(f"squarer: sqrt(IOUT_A) - sqrt(IOUT_B) falls as v rises (g_s = {d[1]:.4g})")
    return SquarerPoly(d=tuple(float(x) for x in d), s=tuple(float(x) for x in s))


def fit_pass(x_ideal, ixy) -> tuple[float, float, float, float]:
    """One side of the pass stage at one IO: (c0, c1, c2, c3) of IXY/I_U against xi = ixy_ideal/I_U."""
    xi = _finite_array(x_ideal, "pass stage ideal IXY").ravel() / I_UNIT
    y = _finite_array(ixy, "pass stage IXY").ravel() / I_UNIT
    if xi.size != y.size or xi.size < 5:
        raise ModelError(f"pass stage: {xi.size} and {y.size} points, at least 5 needed")
    if np.ptp(xi) <= 0:
        raise ModelError("pass stage: the ideal IXY does not move")
    c = np.polyfit(xi, y, 3)[::-1]
    if c[1] <= 0:
        raise ModelError(f"pass stage: IXY falls as the ideal IXY rises (a_sc = {c[1]:.4g})")
    return tuple(float(x) for x in c)


@dataclass(frozen=True)
class PassTable:
    """The pass stage's coefficients for both sides at the IO of each bench code (IO rising)."""
    io: tuple[float, float, float]
    x: tuple[tuple[float, ...], ...]
    y: tuple[tuple[float, ...], ...]

    def coef(self, side: str, io) -> np.ndarray:
        """c_k(IO) by the quadratic through the three bench points: shape io.shape + (4,)."""
        table = {"x": self.x, "y": self.y}.get(side)
        if table is None:
            raise ModelError(f"side must be 'x' or 'y', got {side!r}")
        io = np.asarray(io, dtype=float)
        c = np.array(table)
        out = np.zeros(io.shape + (c.shape[1],))
        for j in range(3):
            lj = np.ones_like(io)
            for m in range(3):
                if m != j:
                    lj = lj * (io - self.io[m]) / (self.io[j] - self.io[m])
            out += lj[..., None] * c[j]
        return out


def pass_table(io, x_rows, y_rows) -> PassTable:
    io = tuple(_pos(i, "pass stage IO") for i in io)
    if len(io) != 3 or len(x_rows) != 3 or len(y_rows) != 3:
        raise ModelError("pass stage: three codes needed for each side")
    if not io[0] < io[1] < io[2]:
        raise ModelError(f"pass stage: IO does not rise over the codes: {io}")
    return PassTable(io=io, x=tuple(tuple(r) for r in x_rows), y=tuple(tuple(r) for r in y_rows))


@dataclass(frozen=True)
class NullDac:
    """far_null as seen by each side: the floating current at code 0 and each bit's weight (A),
    positive into X and out of Y."""
    base: tuple[float, float]
    weights: tuple[tuple[float, float], ...]

    def current(self, n) -> tuple[np.ndarray, np.ndarray]:
        """(I_null,X, I_null,Y) at null code n (an integer or an array of them)."""
        n = np.asarray(n)
        if np.any((n < 0) | (n > CODE_MAX)):
            raise ModelError(f"null code out of 0..{CODE_MAX}")
        ix = np.full(n.shape, self.base[0])
        iy = np.full(n.shape, self.base[1])
        for k in range(BITS):
            on = (n >> k) & 1
            ix = ix + on * self.weights[k][0]
            iy = iy + on * self.weights[k][1]
        return ix, iy

    @property
    def u(self) -> float:
        """Mean step of the mean of both sides: (I(0) - I(63))/63."""
        a, b = self.current(np.array([0, CODE_MAX]))
        return float(((a[0] + b[0]) - (a[1] + b[1])) / 2 / CODE_MAX)


def fit_null(rows: Mapping[int, tuple[float, float]]) -> NullDac:
    """The null's parameters from its bench's rows: -1 = code 0, k = bit k alone (k = 0..5);
    each row (I_null,X, I_null,Y). Weights are differences from code 0 and must be negative."""
    need = [-1] + list(range(BITS))
    missing = [k for k in need if k not in rows]
    if missing:
        raise ModelError(f"null: rows {missing} missing")
    cur = {}
    for k in need:
        r = rows[k]
        if len(r) != 2 or not all(math.isfinite(float(x)) for x in r):
            raise ModelError(f"null: row {k} is not two finite currents: {r!r}")
        cur[k] = (float(r[0]), float(r[1]))
    base = cur[-1]
    w = tuple((cur[k][0] - base[0], cur[k][1] - base[1]) for k in range(BITS))
    for k, (a, b) in enumerate(w):
        if a >= 0 or b >= 0:
            raise ModelError(f"null: bit {k} does not lower the current ({a:.3g}, {b:.3g} A)")
    return NullDac(base=base, weights=w)


@dataclass(frozen=True)
class Blocks:
    """Every block's parameters at one corner and draw."""
    sq: SquarerPoly
    dac: Dac
    cp: PassTable
    null: NullDac
    th_plus: float
    th_minus: float


def io_table(dac: Dac, dh: int) -> tuple[np.ndarray, np.ndarray]:
    """IO_A and IO_B at every code."""
    t = np.array([dac.io(c, dh) for c in range(CODE_MAX + 1)])
    return t[:, 0], t[:, 1]


def pin_current(b: Blocks, side: str, v, codes, null_code, dh: int = 0) -> np.ndarray:
    """I_s(v, code, N) = IXY_s(x) + I_null,s(N), x = ixy_ideal(IOUT_A(v), IOUT_B(v), IO_A, IO_B);
    v and codes broadcast (A; into X for side 'x', out of Y for side 'y')."""
    v = np.asarray(v, dtype=float)
    codes = np.asarray(codes)
    io_a, io_b = io_table(b.dac, dh)
    ia, ib = io_a[codes], io_b[codes]
    ra, rb = b.sq.roots(v)
    x = (ia - ib) + 2.0 * (np.sqrt(ia) * ra - np.sqrt(ib) * rb)
    io = (0.5 * (np.sqrt(ia) + np.sqrt(ib))) ** 2
    c = b.cp.coef(side, io)
    xi = x / I_UNIT
    ixy = I_UNIT * (c[..., 0] + xi * (c[..., 1] + xi * (c[..., 2] + xi * c[..., 3])))
    nx, ny = b.null.current(null_code)
    return ixy + (nx if side == "x" else ny)


@dataclass(frozen=True)
class Trim:
    """The trim of one draw and the resistor after it (X side, DH on; Y's figures beside)."""
    null_code: int
    c_plus: int
    c_minus: int
    code: int
    sat: bool
    r: float
    offset: float
    nonlin: float
    r_y: float = float("nan")
    offset_y: float = float("nan")
    nonlin_y: float = float("nan")
    null_code_x: int = -1

    @property
    def err_pct(self) -> float:
        return 100.0 * (self.r / R_TARGET - 1.0)

    @property
    def err_y_pct(self) -> float:
        return 100.0 * (self.r_y / R_TARGET - 1.0)

    @property
    def passed(self) -> bool:
        """The mismatch row's criterion."""
        return abs(self.err_pct) <= ERR_MAX_PCT and 100.0 * self.nonlin < NONLIN_MAX_PCT

    @property
    def passed_y(self) -> bool:
        """The same criterion at Y."""
        return abs(self.err_y_pct) <= ERR_MAX_PCT and 100.0 * self.nonlin_y < NONLIN_MAX_PCT


# ---- trim schemes ----
#
#   as built   one null on YO at code 32 against th_minus; search + reads YO against IREF (th_plus),
#              search - takes YO's sink from INA beside IREF (th_minus); the null DAC follows the
#              trial code: N'(c) = 31.5 + (N - 31.5) f(c), rounded, f(c) = sqrt(IO(c)/IO(32)) of
#              the DAC as drawn, from far_sar's table (rescale off: the null code held throughout)
#   balanced   each side its own null (X's on XO, Y's on YO, both at v = 0 and code 32); search + reads
#              YO against IREF, search - reads XO's source against IREF with the inputs swapped, so
#              both decide at search +'s operating point (th_plus) and the mean trims the mean gain

def rescaled_null(n, codes) -> np.ndarray:
    """The null DAC's code at each resistor code: N'(c) = 31.5 + (N - 31.5) f(c) as far_sar's table
    sets it (meas/search.py null_rescaled)."""
    n = int(n)
    if not 0 <= n <= CODE_MAX:
        raise ModelError(f"null code out of 0..{CODE_MAX}")
    return np.array([null_rescaled(n, int(c)) for c in np.asarray(codes).ravel()], dtype=int)


def _side_figures(b: Blocks, side: str, code: int, n_null: int) -> tuple[float, float, float]:
    """R, offset and linearity of one side after trim (DH on, +-200 mV)."""
    v = np.linspace(-SPAN, SPAN, TRIM_POINTS)
    i = pin_current(b, side, v, code, n_null, dh=1)
    try:
        return line_fit(v, i, span=SPAN)
    except MeasureError as e:
        raise ModelError(f"after trim: {e}") from e


def emulate_trim(b: Blocks, i_ref: float = I_REF, v_trim: float = V_TRIM, rescale: bool = True,
                 balanced: bool = False) -> Trim:
    """The null (or nulls) at code 32, both searches and their mean (meas/search.py), then the line
    fit at X and at Y. rescale and balanced select the schemes above; the defaults are far_sar as
    built."""
    ref = _pos(i_ref, "IREF")
    codes = np.arange(CODE_MAX + 1)
    d_null_y = pin_current(b, "y", 0.0, NULL_AT, codes)
    if not d_null_y[0] > d_null_y[-1]:
        raise ModelError("null: the current at INA does not fall from null code 0 to 63")
    if not balanced:
        # far_sar's own sequence (meas/search.py trim)
        def d_search(phase: int, code: int, null: int) -> float:
            if phase == 0:
                return float(pin_current(b, "y", v_trim, code, null)) - ref
            return ref + float(pin_current(b, "y", -v_trim, code, null))

        s = trim(list(d_null_y), d_search, b.th_plus, b.th_minus, rescale=rescale)
        n_y = n_x = s.null_code
        sat = s.sat
        at_x = at_y = rescaled_null(n_y, codes) if rescale else np.full(codes.shape, n_y)
    else:
        n_y = null_search(list(d_null_y), b.th_minus)
        d_null_x = pin_current(b, "x", 0.0, NULL_AT, codes)
        if not d_null_x[0] > d_null_x[-1]:
            raise ModelError("null: the current at X does not fall from null code 0 to 63")
        n_x = null_search(list(d_null_x), b.th_minus)
        at_x = rescaled_null(n_x, codes) if rescale else np.full(codes.shape, n_x)
        at_y = rescaled_null(n_y, codes) if rescale else np.full(codes.shape, n_y)
        d_plus = pin_current(b, "y", v_trim, codes, at_y) - ref
        # INA = IREF, INB = XO's source: -I_X at -v_trim
        d_minus = ref + pin_current(b, "x", -v_trim, codes, at_x)
        s = search_diff(list(d_plus), list(d_minus), b.th_plus, b.th_plus, null_code=n_y)
        sat = s.sat or n_x in (0, CODE_MAX)
    fx = int(at_x[s.code])
    fy = int(at_y[s.code])
    r, i0, nl = _side_figures(b, "x", s.code, fx)
    r_y, i0_y, nl_y = _side_figures(b, "y", s.code, fy)
    return Trim(null_code=n_y, c_plus=s.c_plus, c_minus=s.c_minus, code=s.code, sat=sat, r=r,
                offset=i0, nonlin=nl, r_y=r_y, offset_y=i0_y, nonlin_y=nl_y, null_code_x=n_x)


# ---- noise ----

def thermal_current_psd(gm: float, temp_k: float, gamma: float = 2.0 / 3.0) -> float:
    """A saturated MOSFET's drain thermal noise: S_i = 4 k T gamma gm (A^2/Hz)."""
    return 4.0 * K_BOLTZMANN * _pos(temp_k, "T") * _pos(gamma, "gamma") * _pos(gm, "gm")


def flicker_current_psd(gm: float, kf_v2: float, w_um: float, l_um: float, f: float) -> float:
    """Drain flicker noise from a gate-referred S_v = kf_v2/(W L f) (kf_v2 in V^2 um^2):
    S_i = gm^2 kf_v2/(W L f) (A^2/Hz)."""
    return _pos(gm, "gm") ** 2 * _pos(kf_v2, "Kf") / (_pos(w_um, "W") * _pos(l_um, "L") * _pos(f, "f"))


def output_noise_density(contrib: Sequence[tuple[float, float]]) -> float:
    """The resistor's current noise at its terminals: i_n = sqrt(sum a_i^2 S_i) (A/rtHz), each device's
    drain PSD S_i with its current gain a_i to the output."""
    tot = 0.0
    for s, a in contrib:
        if not (math.isfinite(s) and s >= 0 and math.isfinite(a)):
            raise ModelError(f"noise: bad contribution ({s!r}, {a!r})")
        tot += a * a * s
    return math.sqrt(tot)


def resistor_noise_density(r: float, temp_k: float) -> float:
    """A passive resistor's own current noise, sqrt(4 k T / R) (A/rtHz): 0.29 pA/rtHz at 200 kOhm, 300 K."""
    return math.sqrt(4.0 * K_BOLTZMANN * _pos(temp_k, "T") / _pos(r, "R"))


def squarer_input_noise(gm_s: float, g: float, temp_k: float, gamma: float = 2.0 / 3.0) -> float:
    """The squarer pair referred to the terminals: each device's drain noise reaches IXY with the
    current-pass gain G/gm_s (IXY = G v, IOUT = gm_s v/2 per side), two devices:
    i_n = (G/gm_s) sqrt(2 S_i) (A/rtHz)."""
    s = thermal_current_psd(gm_s, temp_k, gamma)
    return (_pos(g, "G") / _pos(gm_s, "gm_s")) * math.sqrt(2.0 * s)
