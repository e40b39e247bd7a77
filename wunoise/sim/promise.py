"""What a deck promises: every .measure it names and every table its .control block writes,
with the rows that make that table whole, read from the deck's own analyses.

A full disk cuts ngspice's `wrdata` short without an error (measured: a static sweep kept
3 103 of its rows, a round trip none), so a table is taken, and cached, only when it holds
what the analysis before its `wrdata` computes:
- `op` one row; `ac lin N f1 f2` N rows from f1 to f2;
- `dc SRC start stop step` the rows of ngspice's own loop (DCtrCurv: start, then `+= step`
  while sign(step) * (value - stop) <= 1e3 DBL_EPSILON), with the numbers parsed as its
  INPevaluate parses them. The plain count is off by one where the accumulated sum lands past
  the stop (1.2 to 2.4 V in 0.1 mV points is 12 000 rows, not 12 001): measured exact on 1 004
  sweeps of ngspice-45, where the plain count missed 5;
- `.tran` (through `run`) up to its stop time (ngspice's step control sets the count);
and every row holds two numbers per vector written, the last line ends with its newline.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

# DCtrCurv's end test: a point is swept while sign(step) * (value - stop) <= this
_DC_SLACK = sys.float_info.epsilon * 1e3
_SCALE = {"t": 12, "g": 9, "k": 3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18, "m": -3}
_NUMBER = re.compile(r"([+-]?)(\d*)(?:\.(\d*))?(?:[eEdD]([+-]?)(\d*))?([a-zA-Z]*)")


def spice_number(token: str) -> float:
    """A number as ngspice's INPevaluate reads it (digits accumulated, then times pow(10, e)),
    so a sweep's points are the doubles ngspice adds, not Python's nearest ones."""
    m = _NUMBER.fullmatch(token)
    if not m or not (m.group(2) or m.group(3)):
        raise ValueError(f"{token!r} is not a number")
    sign, whole, frac, exp_sign, exp, suffix = m.groups()
    mantissa, expo = 0.0, 0
    for ch in whole + (frac or ""):
        mantissa = 10 * mantissa + (ord(ch) - ord("0"))
    expo -= len(frac or "")
    if frac is None and exp is None and not suffix:
        return -mantissa if sign == "-" else mantissa  # ngspice returns a bare integer as is
    expo += (-1 if exp_sign == "-" else 1) * int(exp or 0)
    suffix = suffix.lower()
    expo += 6 if suffix.startswith("meg") else _SCALE.get(suffix[:1], 0)
    return (-1.0 if sign == "-" else 1.0) * mantissa * math.pow(10.0, float(expo))


def dc_points(start: float, stop: float, step: float) -> tuple[int, float]:
    """The number of points ngspice's DC sweep computes and the last one's value."""
    if step == 0 or (stop - start) * step < 0:
        raise ValueError(f"a DC sweep from {start:g} to {stop:g} in steps of {step:g} never ends")
    sign = 1.0 if step > 0 else -1.0
    value, rows, last = start, 0, start
    while sign * (value - stop) <= _DC_SLACK:
        rows, last = rows + 1, value
        value += step
    return rows, last


@dataclass(frozen=True)
class TablePromise:
    """One `wrdata` file: its width, and its row count or its first and last x."""
    columns: int  # two per vector: wrdata writes (x, y) pairs
    rows: int | None = None  # None: set by ngspice's step control (a transient)
    first: float | None = None  # x of the first row (None: not checked, e.g. an op's)
    last: float | None = None
    step: float = 0.0  # the x resolution the ends are compared at

    def record(self) -> dict[str, object]:
        return {"columns": self.columns, "rows": self.rows, "first": self.first, "last": self.last}

    def flaw(self, rows: object) -> str | None:
        """Why rows (a table read back, or out of a cache entry) are not this whole table."""
        if not isinstance(rows, list) or not all(isinstance(r, list) for r in rows):
            return "not a list of rows"
        if self.rows is not None and len(rows) != self.rows:
            return f"{len(rows)} of the {self.rows} rows the deck promised"
        if not rows:
            return "no rows"
        for k, row in enumerate(rows):
            if len(row) != self.columns:
                return f"row {k + 1} has {len(row)} numbers, the deck writes {self.columns}"
            if not all(_number(x) for x in row):
                return f"row {k + 1} holds a value that is not a finite number"
        for label, want, got in (("first", self.first, rows[0][0]), ("last", self.last, rows[-1][0])):
            # wrdata prints 9 digits; a row short or long is a whole step off
            if want is not None and abs(got - want) > max(abs(self.step) * 1e-3, abs(want) * 1e-7):
                return f"its {label} x is {got:.9g}, the deck's sweep {label} is {want:.9g}"
        return None


def _analysis(line: str, tran: TablePromise | None, dot_dc: TablePromise | None) -> tuple[bool, TablePromise | None]:
    """For one .control line: (whether it replaces the vectors, the promise of a wrdata after
    it); `destroy all` leaves none to write."""
    words = line.split()
    cmd = words[0].lower()
    if cmd == "op":
        return True, TablePromise(0, rows=1)
    if cmd == "dc":
        return True, _dc(words[1:])
    if cmd == "ac":
        if len(words) != 5 or words[1].lower() != "lin":
            raise ValueError(f"cannot tell the rows of '{line}' (only 'ac lin N f1 f2')")
        n, f1, f2 = int(spice_number(words[2])), spice_number(words[3]), spice_number(words[4])
        return True, TablePromise(0, rows=n, first=f1, last=f2, step=(f2 - f1) / max(n - 1, 1) or f1)
    if cmd == "run":
        if (tran is None) == (dot_dc is None):
            raise ValueError("'run' needs one .dc or one .tran line to tell its rows")
        return True, tran or dot_dc
    if cmd in ("tran", "noise", "tf", "sens", "pz", "disto"):
        raise ValueError(f"cannot tell the rows of '{line}' (write its tables after 'op', 'dc', 'ac lin' or 'run')")
    return cmd == "destroy", None


def _dc(args: list[str]) -> TablePromise:
    if len(args) != 4:
        raise ValueError(f"cannot tell the rows of 'dc {' '.join(args)}' (one source swept)")
    start, stop, step = (spice_number(w) for w in args[1:])
    rows, last = dc_points(start, stop, step)
    return TablePromise(0, rows=rows, first=start, last=last, step=step)


def _tran(args: list[str]) -> TablePromise:
    # the first row is not checked: with `uic` it is ngspice's first step (0.1 ps), not 0, and a
    # table cut short loses its end
    nums = [w for w in args if w.lower() != "uic"]
    step, stop = spice_number(nums[0]), spice_number(nums[1])
    return TablePromise(0, last=stop, step=step)


def promised_tables(deck: str) -> dict[str, TablePromise]:
    """Every file the deck's .control block writes with `wrdata`, and what makes it whole."""
    tran = dot_dc = current = None
    out: dict[str, TablePromise] = {}
    control = False
    for raw in deck.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif not control:
            if low.startswith(".tran"):
                tran = _tran(line.split()[1:])
            elif low.startswith(".dc"):
                dot_dc = _dc(line.split()[1:])
        elif low.split()[0] == "wrdata":
            words = line.split()
            if current is None:
                raise ValueError(f"'{line}' before any analysis")
            if len(words) < 3:
                raise ValueError(f"'{line}' writes no vector")
            out[words[1]] = TablePromise(2 * (len(words) - 2), current.rows, current.first, current.last, current.step)
        else:
            replaces, promise = _analysis(line, tran, dot_dc)
            if replaces:
                current = promise
    return out


def read_table(path: Path, promise: TablePromise) -> list[list[float]]:
    """A wrdata file, whole: ValueError saying what is missing otherwise."""
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise ValueError(f"{path.name}: its last line is cut short")
    try:
        rows = [[float(x) for x in line.split()] for line in text.splitlines() if line.strip()]
    except ValueError as exc:
        raise ValueError(f"{path.name}: {exc}") from None
    flaw = promise.flaw(rows)
    if flaw:
        raise ValueError(f"{path.name}: {flaw}")
    return rows


def _number(x: object) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def promise_record(measures: Sequence[str], tables: Mapping[str, TablePromise]) -> dict[str, object]:
    """What a cache entry records of its deck's promise."""
    return {"measures": list(measures), "tables": {n: t.record() for n, t in tables.items()}}


def entry_flaw(entry: object, measures: Sequence[str], tables: Mapping[str, TablePromise]) -> str | None:
    """Why a cache entry is not the whole answer of a deck promising these measures and
    tables (None: it is). An entry that records a promise must record this one; an entry of an
    older wunoise records none and is checked against the deck's all the same."""
    if not isinstance(entry, dict):
        return "not a JSON object"
    got = entry.get("measures")
    if not isinstance(got, dict):
        return "no measures"
    missing = [m for m in measures if m not in got]
    if missing:
        return f"no measure {', '.join(missing)}"
    bad = [m for m, v in got.items() if not _number(v)]
    if bad:
        return f"measure {bad[0]} is {got[bad[0]]!r}, not a number"
    if not _number(entry.get("analysis_s")):
        return "no analysis time"
    if "promise" in entry and entry["promise"] != promise_record(measures, tables):
        return "it records another promise than its deck's"
    held = entry.get("tables", {})
    if not isinstance(held, dict):
        return "its tables are not an object"
    for name, promise in tables.items():
        if name not in held:
            return f"no table {name}"
        flaw = promise.flaw(held[name])
        if flaw:
            return f"{name}: {flaw}"
    return None
