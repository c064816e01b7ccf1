# ============================================================================
# mc_trim.py                 figures of one mismatch trim sample
# ============================================================================
"""Parses what benches/mc_trim's ngspice session prints and writes, predicts the sample's codes and
gives its figures.

Currents are in A, read at the ammeters between far_trimsw and far_cmp (positive into the
comparator), into the core's IO_A and IO_B, and out of far_null into XO and YO. The offsets at three
codes are I(X) where V(X) = V(Y); the offsets before and after trim are the intercepts of the
+-200 mV line fits that give R. A sample passes when |R/200 kOhm - 1| <= 4% and the linearity is
under 2% of full scale.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from meas.fit import MeasureError, line_fit, read_columns
from meas.satmargin import extracted_exclusions, worst
from meas.search import BITS, CODE_MAX, SearchResult, null_rescaled, null_search, trim

# ---- limits and settings -----------------------------------------------------
R_TARGET = 200e3       # ohm
ERR_MAX_PCT = 4.0      # |err| <= 4 %
NONLIN_MAX_PCT = 2.0   # nonlin < 2 % of full scale
SPAN = 0.2             # V, the fit's span
OFFSET_CODES = (8, 32, 56)
CORE_PREFIX = "m.xcore."   # the core's devices in ngspice's show table
# the rig at the predicted codes agrees with the prediction within 0.1 nA; a new draw moves it by nA
REPEAT_ATOL = 1e-10


# ---- numbers and rows --------------------------------------------------------

def _num(s: str, what: str) -> float:
    try:
        v = float(s)
    except ValueError:
        raise MeasureError(f"{what}: not a number: {s!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{what}: not finite: {s!r}")
    return v


def _int(s: str, what: str) -> int:
    try:
        return int(s)
    except ValueError:
        raise MeasureError(f"{what}: not an integer: {s!r}") from None


def parse_figure(text: str, name: str) -> float:
    """The one line "NAME = number" in text; none, two, or a non-number fails."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise MeasureError(f"{name}: found {len(hits)} times, expected once")
    return _num(hits[0], name)


def parse_null_rows(text: str, tag: str) -> dict[int, tuple[float, float]]:
    """Lines "TAG N I_INA I_INB" -> {n: (i_ina, i_inb)}; a repeated or garbled row fails."""
    rows: dict[int, tuple[float, float]] = {}
    for k, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0] != tag:
            continue
        if len(f) != 4:
            raise MeasureError(f"line {k}: expected '{tag} N I_INA I_INB', got {line!r}")
        n = _int(f[1], f"line {k}")
        if not 0 <= n <= CODE_MAX:
            raise MeasureError(f"line {k}: null code {n} out of range")
        if n in rows:
            raise MeasureError(f"line {k}: null code {n} given twice")
        rows[n] = (_num(f[2], f"line {k}"), _num(f[3], f"line {k}"))
    return rows


def parse_rows(text: str, tag: str) -> dict[tuple[int, int], tuple[float, float]]:
    """Lines "TAG PH CODE I_INA I_INB" -> {(ph, code): (i_ina, i_inb)}; a repeated or garbled row
    fails."""
    rows: dict[tuple[int, int], tuple[float, float]] = {}
    for k, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0] != tag:
            continue
        if len(f) != 5:
            raise MeasureError(f"line {k}: expected '{tag} PH CODE I_INA I_INB', got {line!r}")
        ph, code = _int(f[1], f"line {k}"), _int(f[2], f"line {k}")
        if ph not in (0, 1) or not 0 <= code <= CODE_MAX:
            raise MeasureError(f"line {k}: phase {ph} or code {code} out of range")
        if (ph, code) in rows:
            raise MeasureError(f"line {k}: phase {ph} code {code} given twice")
        rows[(ph, code)] = (_num(f[3], f"line {k}"), _num(f[4], f"line {k}"))
    return rows


# ---- the null state and the null's parameters --------------------------------

NULL_CODES = (0, 1, 2, 4, 8, 16, 32)   # null code 0 and each bit alone
DAC_CODES = (0, 1, 2, 4, 8, 16, 32)    # resistor code 0 and each bit alone
HOLD = 32                              # resistor code of the core's sweeps


def _bits(code: int) -> list[int]:
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise MeasureError(f"code {code!r} out of range")
    return [(code >> k) & 1 for k in range(BITS)]


def _binary(base, weights, code: int):
    """base + the weights of the set bits, for each column of base."""
    bits = _bits(code)
    return tuple(base[s] + sum(b * w[s] for b, w in zip(bits, weights)) for s in range(len(base)))


@dataclass(frozen=True)
class NullState:
    """The null state at resistor code 32 (A): (I(INA), I(INB)) and the null's currents into XO and YO,
    each as its value at null code 0 plus a weight a bit. The rows at INA carry what the null's current
    does there, through the core's and the null's output conductance."""
    rows0: tuple[float, float]
    row_weights: tuple[tuple[float, float], ...]
    base: tuple[float, float]
    weights: tuple[tuple[float, float], ...]

    def current(self, n: int) -> tuple[float, float]:
        """The null's currents into XO and YO at null code n."""
        return _binary(self.base, self.weights, n)

    def rows(self, n: int) -> tuple[float, float]:
        """(I(INA), I(INB)) in the null state at null code n."""
        return _binary(self.rows0, self.row_weights, n)

    def d(self, n: int) -> float:
        ina, inb = self.rows(n)
        return ina - inb


def parse_null_state(text: str) -> NullState:
    """Lines "nullstate N I_INA I_INB I_NX I_NY" at NULL_CODES; a missing, repeated or garbled row
    fails."""
    rows: dict[int, tuple[float, ...]] = {}
    for k, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0] != "nullstate":
            continue
        if len(f) != 6:
            raise MeasureError(f"line {k}: expected 'nullstate N I_INA I_INB I_NX I_NY', got {line!r}")
        n = _int(f[1], f"line {k}")
        if n not in NULL_CODES or n in rows:
            raise MeasureError(f"line {k}: null code {n} unexpected or given twice")
        rows[n] = tuple(_num(x, f"line {k}") for x in f[2:])
    missing = [n for n in NULL_CODES if n not in rows]
    if missing:
        raise MeasureError(f"null state: codes {missing} missing")

    def split(cols):
        base = tuple(rows[0][c] for c in cols)
        return base, tuple(tuple(rows[1 << k][c] - rows[0][c] for c in cols) for k in range(BITS))

    state = NullState(*split((0, 1)), *split((2, 3)))
    if not state.d(0) > state.d(CODE_MAX):
        raise MeasureError(f"null state: d does not fall from code 0 ({state.d(0):.4g} A) to 63 "
                           f"({state.d(CODE_MAX):.4g} A)")
    return state


# ---- the DAC's parameters ----------------------------------------------------

@dataclass(frozen=True)
class Dac:
    """far_dac's outputs into IO_A and IO_B (A): the fixed part, a weight a bit, the half step."""
    fixed: tuple[float, float]
    weights: tuple[tuple[float, float], ...]
    half: tuple[float, float]

    def current(self, code: int, dh: int = 0) -> tuple[float, float]:
        if dh not in (0, 1):
            raise MeasureError(f"half step {dh!r} out of range")
        io_a, io_b = _binary(self.fixed, self.weights, code)
        return io_a + dh * self.half[0], io_b + dh * self.half[1]


def parse_dac(text: str):
    """Lines "dac DH CODE I_IOA I_IOB I_INA I_INB": DH 0 at DAC_CODES, DH 1 at code 0. Returns (Dac,
    {code: (i_ioa, i_iob, i_ina, i_inb)} at DH 0); a missing, repeated or garbled row fails."""
    rows: dict[tuple[int, int], tuple[float, ...]] = {}
    for k, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0] != "dac":
            continue
        if len(f) != 7:
            raise MeasureError(f"line {k}: expected 'dac DH CODE I_IOA I_IOB I_INA I_INB', got {line!r}")
        key = (_int(f[1], f"line {k}"), _int(f[2], f"line {k}"))
        if key in rows or not (key[0] == 0 and key[1] in DAC_CODES or key == (1, 0)):
            raise MeasureError(f"line {k}: half step {key[0]} code {key[1]} unexpected or given twice")
        rows[key] = tuple(_num(x, f"line {k}") for x in f[3:])
    missing = [(0, c) for c in DAC_CODES if (0, c) not in rows] + ([] if (1, 0) in rows else [(1, 0)])
    if missing:
        raise MeasureError(f"DAC: rows {missing} missing")
    fixed = rows[(0, 0)][:2]
    weights = tuple(tuple(rows[(0, 1 << k)][s] - fixed[s] for s in (0, 1)) for k in range(BITS))
    half = tuple(rows[(1, 0)][s] - fixed[s] for s in (0, 1))
    for s, name in ((0, "IO_A"), (1, "IO_B")):
        if not min(fixed[s], half[s], *(w[s] for w in weights)) > 0:
            raise MeasureError(f"DAC: {name} has a part that is not a positive current")
    return Dac(fixed, weights, half), {c: rows[(0, c)] for c in DAC_CODES}


# ---- the core's sweeps -------------------------------------------------------

def interpolate(x, y, xq: float) -> float:
    """y at xq, by the cubic through the four points of x (strictly rising) nearest xq; xq outside
    x fails."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 4 or len(x) != len(y):
        raise MeasureError(f"interpolation: {len(x)} abscissae against {len(y)} values, 4 or more needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("interpolation: a value is not finite")
    if not np.all(np.diff(x) > 0):
        raise MeasureError("interpolation: abscissae do not rise")
    if not x[0] <= xq <= x[-1]:
        raise MeasureError(f"interpolation: {xq:.6g} outside {x[0]:.6g} .. {x[-1]:.6g}")
    k = int(np.clip(np.searchsorted(x, xq) - 2, 0, len(x) - 4))
    xs, ys = x[k:k + 4], y[k:k + 4]
    out = 0.0
    for j in range(4):
        w = 1.0
        for m in range(4):
            if m != j:
                w *= (xq - xs[m]) / (xs[j] - xs[m])
        out += w * ys[j]
    return float(out)


@dataclass(frozen=True)
class Sweep:
    """One sweep of the test current beside the DAC: the test current and I(IO_A), I(IO_B), I(INA),
    I(INB) at each point (A)."""
    test: np.ndarray
    io_a: np.ndarray
    io_b: np.ndarray
    ina: np.ndarray
    inb: np.ndarray

    @property
    def mean(self) -> np.ndarray:
        return 0.5 * (self.io_a + self.io_b)

    @property
    def half_difference(self) -> np.ndarray:
        return 0.5 * (self.io_a - self.io_b)


# the split sweeps hold IO_A - IO_B within 0.1 nA over their points, and the prediction meets the rig
# there within 0.1 nA
HELD_SPREAD = 1e-10


def load_sweep(path, points: int) -> Sweep:
    """A sweep file with its number of points. The test current and both inputs must rise together,
    their difference stay within HELD_SPREAD."""
    cols = read_columns(path, 5)
    for c in cols:
        if len(c) != points:
            raise MeasureError(f"{path}: {len(c)} points, expected {points}")
        if not np.all(np.isfinite(c)):
            raise MeasureError(f"{path}: a value is not finite")
    s = Sweep(*cols)
    for name, col in (("test current", s.test), ("IO_A", s.io_a), ("IO_B", s.io_b)):
        if not np.all(np.diff(col) > 0):
            raise MeasureError(f"{path}: {name} does not rise")
    if np.ptp(s.half_difference) > HELD_SPREAD:
        raise MeasureError(f"{path}: IO_A - IO_B moves by {2 * np.ptp(s.half_difference):.3g} A")
    return s


class Prediction:
    """I(INA) and I(INB) in each search, from the DAC's parameters and the core's sweeps at resistor
    code HOLD and the null's code, and the null's parameters for another null code.

    With m = (IO_A + IO_B)/2 and d = (IO_A - IO_B)/2, split p holds d above the DAC's own and split n
    below it, each over m; at a code's (m, d), I is interpolated in m along each split, then taken
    linearly in d from them (between or beside them: the splits are kept narrow, because the
    curvature in d left about 0.1 nA at +-20 nA):
      I(m, d) = I_n(m) + (d - d_n) (I_p(m) - I_n(m)) / (d_p - d_n)
    A null code n other than the sweeps' adds I_null,YO(n) - I_null,YO(null) on INA.
    """

    def __init__(self, null: NullState, dac: Dac, sweeps: dict, null_code: int, held_rows=None):
        self.null = null
        self.dac = dac
        self.sweeps = sweeps
        self.null_code = null_code
        for ph in (0, 1):
            p, n = sweeps[(ph, "p")], sweeps[(ph, "n")]
            if not p.half_difference[0] > n.half_difference[0]:
                raise MeasureError(f"phase {ph}: split p does not hold IO_A - IO_B above split n")
        if held_rows is not None:
            want = self.rows(0, HOLD, null_code)
            for got, w in zip(held_rows, want):
                if abs(got - w) > HELD_SPREAD:
                    raise MeasureError(f"code {HOLD}: the DAC's row {got:.6e} A against {w:.6e} A "
                                       f"from the sweeps")

    def _at(self, ph: int, column: str, m: float, d: float) -> float:
        p, n = self.sweeps[(ph, "p")], self.sweeps[(ph, "n")]
        i_p, i_n = (interpolate(s.mean, getattr(s, column), m) for s in (p, n))
        d_p, d_n = float(np.mean(p.half_difference)), float(np.mean(n.half_difference))
        return i_n + (d - d_n) * (i_p - i_n) / (d_p - d_n)

    def rows(self, ph: int, code: int, n: int) -> tuple[float, float]:
        """(I(INA), I(INB)) in search + (ph 0) or search - (ph 1)."""
        if ph not in (0, 1):
            raise MeasureError(f"phase {ph} out of range")
        a, b = self.dac.current(code)
        m, d = 0.5 * (a + b), 0.5 * (a - b)
        ina = self._at(ph, "ina", m, d) + self.null.current(n)[1] - self.null.current(self.null_code)[1]
        return ina, self._at(ph, "inb", m, d)

    def d(self, ph: int, code: int, n: int) -> float:
        ina, inb = self.rows(ph, code, n)
        return ina - inb

    def d_null(self, n: int) -> float:
        return self.null.d(n)


def null_code(null: NullState, th_minus: float) -> int:
    """The null's code (meas/search.py), which the core's sweeps then hold."""
    return null_search(null.d, _num(th_minus, "cmp_offset_minus"))


def predict_trim(pred, th_plus: float, th_minus: float) -> SearchResult:
    """far_sar's trim (meas/search.py) on the predicted currents."""
    return trim(pred.d_null, pred.d, _num(th_plus, "cmp_offset_plus"), _num(th_minus, "cmp_offset_minus"))


# ---- the repeat --------------------------------------------------------------

def repeat_codes(result: SearchResult) -> tuple[list[int], list[int]]:
    """Codes of the repeat: search + at c+ and the code, search - at c- and the code."""
    return sorted({result.c_plus, result.code}), sorted({result.c_minus, result.code})


def check_repeat(text: str, pred, result: SearchResult) -> float:
    """The rig's rows at the predicted codes ("nchk N ...", "chk PH CODE ...") against the prediction.
    Returns the largest difference (A); over REPEAT_ATOL, or a row missing, fails with every row."""
    null_rows = parse_null_rows(text, "nchk")
    rows = parse_rows(text, "chk")
    plus, minus = repeat_codes(result)
    want = {(0, c) for c in plus} | {(1, c) for c in minus}
    if set(null_rows) != {result.null_code} or set(rows) != want:
        raise MeasureError(f"repeat: null rows {sorted(null_rows)} and rows {sorted(rows)} read, "
                           f"[{result.null_code}] and {sorted(want)} expected")
    table = [("null", result.null_code, null_rows[result.null_code], pred.null.rows(result.null_code))]
    table += [(f"phase {ph}", c, rows[(ph, c)], pred.rows(ph, c, null_rescaled(result.null_code, c)))
              for ph, c in sorted(want)]
    largest = max(max(abs(g - w) for g, w in zip(rig, predicted)) for _, _, rig, predicted in table)
    if largest > REPEAT_ATOL:
        lines = [f"  {what} code {c}: rig ({g[0]:.6e}, {g[1]:.6e}) A, predicted ({w[0]:.6e}, "
                 f"{w[1]:.6e}) A" for what, c, g, w in table]
        raise MeasureError(f"repeat: {largest * 1e9:.3f} nA from the prediction, over "
                           f"{REPEAT_ATOL * 1e9:.1f} nA\n" + "\n".join(lines))
    return largest


# ---- sweeps at the trimmed code, margins -------------------------------------

def offset_at_zero(v, i) -> float:
    """I(X) at V(X) = V(Y), interpolated between the nearest points either side of v = 0 (A)."""
    v = [_num(str(x), "offset sweep") for x in v]
    i = [_num(str(x), "offset sweep") for x in i]
    if len(v) != len(i):
        raise MeasureError(f"offset sweep: {len(v)} voltages against {len(i)} currents")
    below = [k for k in range(len(v)) if v[k] <= 0]
    above = [k for k in range(len(v)) if v[k] > 0]
    if not below or not above:
        raise MeasureError(f"offset sweep: {len(v)} points do not straddle v = 0")
    a = max(below, key=lambda k: v[k])
    b = min(above, key=lambda k: v[k])
    return i[a] - (i[b] - i[a]) * v[a] / (v[b] - v[a])


def sat_margin(paths, netlist: str) -> tuple[float, str]:
    """Least saturation margin of the core's devices over the show tables: (V, device). On an
    extracted core the netlist names the dummies and the squarer's series units that stay out."""
    m, dev, _ = worst(paths, prefix=CORE_PREFIX, exclude=extracted_exclusions(netlist))
    return m, dev


# ---- a sample's figures ------------------------------------------------------

def sample_figures(result: SearchResult, th_plus: float, th_minus: float, sweep, untrimmed,
                   offsets: dict, sat_min: float) -> dict[str, float]:
    """Every figure of one sample.

    sweep: (v, i_x, i_y) over +-200 mV at the trimmed codes, i_x into X and i_y out of Y; untrimmed:
    (v, i_x) in the reset state; offsets: {(code, "reset" | "null"): (v, i)} about v = 0 at each of
    OFFSET_CODES, null code 32 and the null's result; sat_min: least saturation margin at the trimmed
    code (V). The pass stays with X.
    """
    if result.null_code is None:
        raise MeasureError("the searches ran without a null code")
    if len(sweep) != 3:
        raise MeasureError(f"sweep: {len(sweep)} columns, expected V, I(X), I(Y)")
    r, i0, nl = line_fit(sweep[0], sweep[1], span=SPAN)
    r_y, i0_y, nl_y = line_fit(sweep[0], sweep[2], span=SPAN)
    r_un, i0_un, _ = line_fit(*untrimmed, span=SPAN)
    err = (r / R_TARGET - 1) * 100
    nl_pct = nl * 100
    fig = {
        "null_code": result.null_code,
        "c_plus": result.c_plus,
        "c_minus": result.c_minus,
        "code": result.code,
        "sat": 1 if result.sat else 0,
        "cmp_offset_na": th_plus * 1e9,
        "cmp_offset_minus_na": th_minus * 1e9,
        "offset_untrimmed_na": i0_un * 1e9,
        "r_untrimmed_kohm": r_un / 1e3,
    }
    for state, name in (("reset", "offset_c{}_na"), ("null", "offset_null_c{}_na")):
        for c in OFFSET_CODES:
            if (c, state) not in offsets:
                raise MeasureError(f"offset at code {c}, {state}: no sweep")
            fig[name.format(c)] = offset_at_zero(*offsets[(c, state)]) * 1e9
    fig.update({
        "r_kohm": r / 1e3,
        "err_pct": err,
        "nonlin_pct": nl_pct,
        "offset_trim_na": i0 * 1e9,
        "r_y_kohm": r_y / 1e3,
        "err_y_pct": (r_y / R_TARGET - 1) * 100,
        "nonlin_y_pct": nl_y * 100,
        "offset_trim_y_na": i0_y * 1e9,
        "sat_min_mv": _num(sat_min, "sat_min") * 1e3,
        "pass": 1 if abs(err) <= ERR_MAX_PCT and nl_pct < NONLIN_MAX_PCT else 0,
    })
    return fig
