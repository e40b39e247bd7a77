"""DELIBERATE TEST FAULTS: a copy of our Liberty with one timing table made wrong.

Each function reads a Liberty file, changes the values of one table (cell_rise, ...,
rise_constraint, fall_constraint) of one timing group, and writes the copy to `out`; the
axes and every other line stay as they were. The arc playback check must catch the copy by
value on that arc and table.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Callable

from faults.liberty_text import FaultError, timing_group

from wunoise.liberty.writer import lib_number

Rows = list[list[float]]


def edit_table(lib: Path, out: Path, cell: str, pin: str, related_pin: str, timing_type: str, kind: str,
               change: Callable[[Rows], Rows]) -> Path:
    """The copy with values of table `kind` of the timing group replaced by change(values)."""
    text = Path(lib).read_text()
    g0, g1 = timing_group(text, cell, pin, related_pin, timing_type)
    table = re.compile(rf"\b{kind}\s*\([^)]*\)\s*\{{[^{{}}]*\}}").search(text, g0, g1)
    if not table:
        raise FaultError(f"no {kind} in {related_pin}->{cell}/{pin} {timing_type}")
    values = re.compile(r"values\s*\(([^)]*)\)\s*;").search(text, table.start(), table.end())
    if not values:
        raise FaultError(f"{kind} of {related_pin}->{cell}/{pin} has no values")
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', values.group(1))]
    new = change(rows)
    if new == rows:
        raise FaultError(f"the fault changed nothing in {kind} of {related_pin}->{cell}/{pin}")
    body = ", ".join('"' + ", ".join(lib_number(v) for v in r) + '"' for r in new)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:values.start()] + f"values ({body});" + text[values.end():])
    return out


def transpose_table(lib: Path, out: Path, cell: str, pin: str, related_pin: str, timing_type: str,
                    kind: str) -> Path:
    """One square table written transposed: values[i][j] <- values[j][i], axes unchanged (the
    axes swapped by a writer that ran its loops the other way round)."""
    def transpose(rows: Rows) -> Rows:
        if any(len(r) != len(rows) for r in rows):
            raise FaultError(f"{kind} is not square: transposing it would change its shape")
        return [list(col) for col in zip(*rows)]
    return edit_table(lib, out, cell, pin, related_pin, timing_type, kind, transpose)


def scale_table(lib: Path, out: Path, cell: str, pin: str, related_pin: str, timing_type: str, kind: str,
                factor: float) -> Path:
    """One table's values multiplied by factor."""
    return edit_table(lib, out, cell, pin, related_pin, timing_type, kind,
                      lambda rows: [[v * factor for v in r] for r in rows])


def replace_table(lib: Path, out: Path, cell: str, pin: str, related_pin: str, timing_type: str, kind: str,
                  values: Rows) -> Path:
    """One table's values replaced by values (of the same shape)."""
    def replace(rows: Rows) -> Rows:
        if [len(r) for r in rows] != [len(r) for r in values]:
            raise FaultError(f"{kind}: the replacement is not the table's shape")
        return [list(r) for r in values]
    return edit_table(lib, out, cell, pin, related_pin, timing_type, kind, replace)
