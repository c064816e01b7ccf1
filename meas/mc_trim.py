# ============================================================================
# mc_trim.py                 figures of one mismatch trim sample
# ============================================================================
"""Parses what benches/mc_trim's three ngspice runs print and write, and gives a sample's figures.

Table currents are in A, read at the ammeters between far_trimsw and far_cmp, positive into the
comparator. The offsets at three codes are I(X) where V(X) = V(Y); the offsets before and after trim
are the intercepts of the +-200 mV line fits that give R. A sample passes when |R/200 kOhm - 1| <= 4%
and the linearity is under 2% of full scale.
"""
from __future__ import annotations

import math
import re

from meas.fit import MeasureError, line_fit
from meas.satmargin import extracted_exclusions, worst
from meas.search import CODE_MAX, NCODES, SearchResult, null_search, search_diff

# ---- limits and settings -----------------------------------------------------
R_TARGET = 200e3       # ohm
ERR_MAX_PCT = 4.0      # |err| <= 4 %
NONLIN_MAX_PCT = 2.0   # nonlin < 2 % of full scale
SPAN = 0.2             # V, the fit's span
OFFSET_CODES = (8, 32, 56)
CORE_PREFIX = "m.xcore."   # the core's devices in ngspice's show table
# two runs of one sample agree within 0.1 nA; a new draw moves them by nA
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


# ---- run 1: the null table ---------------------------------------------------

def parse_null(text: str):
    """The null table: (d_null, rows), d = I(INA) - I(INB) at each null code (A), and the raw rows."""
    rows = parse_null_rows(text, "ntab")
    missing = [n for n in range(NCODES) if n not in rows]
    if missing:
        raise MeasureError(f"null table: {len(missing)} codes missing, first {missing[0]}")
    d_null = [rows[n][0] - rows[n][1] for n in range(NCODES)]
    if not d_null[0] > d_null[-1]:
        raise MeasureError(f"null table: d does not fall from code 0 ({d_null[0]:.4g} A) "
                           f"to 63 ({d_null[-1]:.4g} A)")
    return d_null, rows


def null_code(null_table, th_minus: float) -> int:
    """The null search on the table, at the comparator's threshold with both inputs on their
    pedestals only."""
    return null_search(null_table[0], _num(th_minus, "cmp_offset_minus"))


def check_null_repeat(text2: str, null_table, n: int) -> None:
    """Run 2's null row at code n must equal run 1's (same seed, same draws)."""
    rows = parse_null_rows(text2, "nchk")
    if set(rows) != {n}:
        raise MeasureError(f"null repeat: codes {sorted(rows)} read, [{n}] expected")
    _same("null repeat", f"code {n}", rows[n], null_table[1][n])


# ---- run 2: the search tables ------------------------------------------------

def parse_tables(text: str):
    """The search tables: (d_plus, d_minus, rows), d = I(INA) - I(INB) at each code (A) in search +
    and search -, and the raw rows {(ph, code): (i_ina, i_inb)}."""
    rows = parse_rows(text, "tab")
    missing = [(p, c) for p in (0, 1) for c in range(NCODES) if (p, c) not in rows]
    if missing:
        raise MeasureError(f"tables: {len(missing)} entries missing, first {missing[0]}")
    d_plus = [rows[(0, c)][0] - rows[(0, c)][1] for c in range(NCODES)]
    d_minus = [rows[(1, c)][0] - rows[(1, c)][1] for c in range(NCODES)]
    if max(rows[(0, c)][0] for c in range(NCODES)) <= 0:
        raise MeasureError("tables: no current from YO in search +")
    if max(rows[(0, c)][1] for c in range(NCODES)) <= 0:
        raise MeasureError("tables: no reference current in search +")
    return d_plus, d_minus, rows


def trim_result(tables, th_plus: float, th_minus: float, null: int) -> SearchResult:
    """The two searches and the mean as far_sar reaches them, after the null at code null."""
    return search_diff(tables[0], tables[1], _num(th_plus, "cmp_offset_plus"),
                       _num(th_minus, "cmp_offset_minus"), null_code=null)


# ---- run 3: repeat, sweeps, margins ------------------------------------------

def _same(what: str, where: str, got, want) -> None:
    (ra, rb), (a, b) = got, want
    if abs(ra - a) > REPEAT_ATOL or abs(rb - b) > REPEAT_ATOL:
        raise MeasureError(f"{what}: {where}: ({ra:.6e}, {rb:.6e}) A now against ({a:.6e}, {b:.6e}) A "
                           f"before")


def check_repeat(text3: str, tables, code: int) -> None:
    """Run 3's table rows at the trimmed code must equal run 2's."""
    rows = parse_rows(text3, "chk")
    want = {(0, code): tables[2][(0, code)], (1, code): tables[2][(1, code)]}
    if set(rows) != set(want):
        raise MeasureError(f"repeat: rows {sorted(rows)} read, {sorted(want)} expected")
    for key, w in want.items():
        _same("repeat", f"phase {key[0]} code {code}", rows[key], w)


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

    sweep, untrimmed: (v, i) over +-200 mV at the trimmed codes and in the reset state;
    offsets: {(code, "reset" | "null"): (v, i)} about v = 0 at each of OFFSET_CODES, null code 32 and
    the null's result; sat_min: least saturation margin at the trimmed code (V).
    """
    if result.null_code is None:
        raise MeasureError("the searches ran without a null code")
    r, i0, nl = line_fit(*sweep, span=SPAN)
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
        "sat_min_mv": _num(sat_min, "sat_min") * 1e3,
        "pass": 1 if abs(err) <= ERR_MAX_PCT and nl_pct < NONLIN_MAX_PCT else 0,
    })
    return fig
