# ============================================================================
# search.py                  far_sar's three searches, emulated
# ============================================================================
"""The offset null, the two trim searches and their rounded mean, as far_sar reaches them.

Currents are in A, positive into the comparator's input; CMP = 1 when the current into INA exceeds
the current into INB as the comparator sees it. Every search is MSB first from 100000.

  null     : d_null(n) = I(INA) - I(INB) at v = 0, falling as n rises; CMP = d > th keeps the bit
  search + : CMP = 1 clears the bit;  search - : CMP = 1 keeps the bit
  code     = (c_plus + c_minus + 1) >> 1
  sat      = the null, either search or the code at 0 or 63
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional, Sequence, Union

BITS = 6
NCODES = 1 << BITS
MID = 1 << (BITS - 1)          # reset value and first trial of each search
CODE_MAX = NCODES - 1

Currents = Union[Callable[[int], float], Sequence[float]]


@dataclass(frozen=True)
class SearchResult:
    c_plus: int
    c_minus: int
    code: int
    sat: bool
    null_code: Optional[int] = None


# ---- inputs ------------------------------------------------------------------

def _finite(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{what}: not finite: {x!r}")
    return v


def _as_function(cur: Currents, name: str) -> Callable[[int], float]:
    """A current per code, from a function or a table of all 64 codes (index = code)."""
    if callable(cur):
        return lambda c: _finite(cur(c), f"{name}({c})")
    if isinstance(cur, (str, bytes)):
        raise ValueError(f"{name}: a table of {NCODES} currents is needed, got a string")
    try:
        table = [_finite(v, f"{name}[{i}]") for i, v in enumerate(cur)]
    except TypeError:
        raise ValueError(f"{name}: neither a function nor a table") from None
    if len(table) != NCODES:
        raise ValueError(f"{name}: table has {len(table)} entries, {NCODES} needed")
    return lambda c: table[c]


def _check_code(c, what: str = "code") -> int:
    if isinstance(c, bool) or not isinstance(c, int) or not 0 <= c <= CODE_MAX:
        raise ValueError(f"{what} out of range: {c!r}")
    return c


# ---- one search --------------------------------------------------------------

def _sar(keep: Callable[[int], bool]) -> int:
    """MSB first: each trial bit stays where keep(trial) holds."""
    code = 0
    for b in reversed(range(BITS)):
        trial = code | (1 << b)
        if keep(trial):
            code = trial
    return code


def at_rail(c: int) -> bool:
    return _check_code(c) in (0, CODE_MAX)


def saturated(c_plus: int, c_minus: int, code: int, null_code: Optional[int] = None) -> bool:
    """SAT as far_sar raises it: any search, or the code, ended at 0 or 63."""
    codes = [c_plus, c_minus, code] + ([] if null_code is None else [null_code])
    return any(at_rail(c) for c in codes)


def mean_code(c_plus: int, c_minus: int) -> int:
    """(c+ + c- + 1) >> 1 on seven bits, as the RTL's adder."""
    return (_check_code(c_plus) + _check_code(c_minus) + 1) >> 1


# ---- the null ----------------------------------------------------------------

def null_search(d_null: Currents, th_null: float = 0.0) -> int:
    """The null code from d_null(n) = I(INA) - I(INB) at v = 0 and the comparator's threshold there.

    A higher null code sinks more, so d falls as n rises; CMP = d > th_null keeps the trial bit.
    """
    fn = _as_function(d_null, "d_null")
    th = _finite(th_null, "th_null")
    return _sar(lambda t: fn(t) > th)


# ---- the two searches --------------------------------------------------------

def search(i_plus: Currents, i_minus: Currents, i_ref: float, i_offset: float = 0.0,
           null_code: Optional[int] = None) -> SearchResult:
    """Both searches and the mean from the resistor's current and IREF.

    search +: INA = i_plus(code), INB = i_ref; search -: INA = i_ref, INB = i_minus(code).
    i_offset is the comparator's offset current, positive when it sees INA larger than it is.
    null_code, when given, is the null's result, which enters SAT.
    """
    fp = _as_function(i_plus, "i_plus")
    fm = _as_function(i_minus, "i_minus")
    ref = _finite(i_ref, "i_ref")
    if ref <= 0.0:
        raise ValueError(f"i_ref must be a positive current, got {ref!r}")
    off = _finite(i_offset, "i_offset")
    if null_code is not None:
        _check_code(null_code, "null_code")
    cp = _sar(lambda t: not (fp(t) + off > ref))
    cm = _sar(lambda t: ref + off > fm(t))
    code = mean_code(cp, cm)
    return SearchResult(cp, cm, code, saturated(cp, cm, code, null_code), null_code)


def search_diff(d_plus: Currents, d_minus: Currents, th_plus: float = 0.0,
                th_minus: float = 0.0, null_code: Optional[int] = None) -> SearchResult:
    """Both searches from the comparator's differential input, as far_trimsw steers it.

    d_plus(code), d_minus(code): I(INA) - I(INB) in search + and search - (A), with the null's current
    at its final code. th_plus, th_minus: the difference above which the comparator decides 1 at each
    search's operating point. CMP = d > th; search + clears the trial bit on CMP = 1, search - keeps it.
    null_code, when given, is the null's result, which enters SAT.
    """
    fp = _as_function(d_plus, "d_plus")
    fm = _as_function(d_minus, "d_minus")
    tp = _finite(th_plus, "th_plus")
    tm = _finite(th_minus, "th_minus")
    if null_code is not None:
        _check_code(null_code, "null_code")
    cp = _sar(lambda t: not (fp(t) > tp))
    cm = _sar(lambda t: fm(t) > tm)
    code = mean_code(cp, cm)
    return SearchResult(cp, cm, code, saturated(cp, cm, code, null_code), null_code)


# ---- the whole trim -----------------------------------------------------------

def trim(d_null: Currents, d_search: Callable[[int, int, int], float], th_plus: float = 0.0,
         th_minus: float = 0.0, rescale: bool = True) -> SearchResult:
    """far_sar's sequence: the null at resistor code MID against th_minus, then search + and search -
    with the null DAC at the null's code rescaled for each trial code (null_rescaled), and their
    mean. rescale=False holds the null's code through the searches (far_sar before its table).

    d_null(n): I(INA) - I(INB) in the null state at null code n (A).
    d_search(phase, code, null): I(INA) - I(INB) in search + (phase 0) or search - (phase 1) at that
    resistor code and null DAC code (A).
    """
    n = null_search(d_null, th_minus)

    def at(c: int) -> int:
        return null_rescaled(n, c) if rescale else n

    return search_diff(lambda c: d_search(0, c, at(c)), lambda c: d_search(1, c, at(c)), th_plus,
                       th_minus, null_code=n)


# ---- tables from files -------------------------------------------------------

def load_table(path: Union[str, Path]) -> list[float]:
    """A current table from a text file: lines "code current" (A), '#' comments, all 64 codes once."""
    text = Path(path).read_text()           # a missing file raises here
    table: dict[int, float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].replace(",", " ").strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{n}: expected 'code current', got {line!r}")
        try:
            code = int(fields[0])
        except ValueError:
            raise ValueError(f"{path}:{n}: code not an integer: {fields[0]!r}") from None
        if not 0 <= code <= CODE_MAX:
            raise ValueError(f"{path}:{n}: code {code} out of 0..{CODE_MAX}")
        if code in table:
            raise ValueError(f"{path}:{n}: code {code} given twice")
        table[code] = _finite(fields[1], f"{path}:{n}")
    missing = [c for c in range(NCODES) if c not in table]
    if missing:
        raise ValueError(f"{path}: codes missing: {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    return [table[c] for c in range(NCODES)]


# ---- the null rescaled for the code --------------------------------------------

def null_scale_table() -> list[int]:
    """far_sar's table: round(128 f(code)), f = sqrt(IO(code)/IO(32)) = sqrt((38 + code)/70)."""
    return [math.floor(128.0 * math.sqrt((38 + c) / 70) + 0.5) for c in range(NCODES)]


NULL_SCALE = null_scale_table()


def null_rescaled(n: int, code: int) -> int:
    """The null DAC's code at a resistor code, as far_sar sets it: N' = 31.5 + (N - 31.5) f(code),
    i.e. floor((8192 + (2N - 63) round(128 f))/256), held in 0..63. N' = N at code 32."""
    _check_code(n, "null code")
    _check_code(code)
    t = (8192 + (2 * n - 63) * NULL_SCALE[code]) // 256
    return min(max(t, 0), CODE_MAX)
