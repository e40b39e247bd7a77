"""The kit-table accuracy gate: every table wunoise characterises against the kit's table at the same
corner, and what the written library may hold.

A table's error is the median over its points of |ours - kit| / allowed, where allowed is the
specification's bound times the kit's value (BOUND: 25 % for the plain view, 10 % for the
extracted view). A table passes when that median is at most 1 (a median exactly at the bound
passes); a table whose median exceeds it is a miss.

Constraint values cross zero, where a relative error is undefined, so a constraint point is
allowed max(bound x |kit value|, floor), the floor being the bound times the cell's smallest
clock-to-output delay in the kit's tables (first slew, first load). Why that floor: a
constraint that is x ps off moves the slack of every path through the pin by x ps, as a
clock-to-output delay x ps off does, and the delay bound already lets the clock-to-output
tables be off by the bound times their value; the smallest clock-to-output delay is the
strictest such budget. Read from the kit's typ tables: dlhq_1 0.151 ns, dllrq_1 0.158,
dfrbp_2 0.139, sdfrbpq_1 0.172, sdfbbp_1 0.205, lgcp_1 0.061 ns (floors of 15-51 ps in the plain
view, 6-20 ps in the extracted view).

What a miss leaves out (apply): a delay or transition table that misses takes its whole cell
out of the library (a cell without one of its delays would time as if that arc were free); a
constraint table that misses is left out of its timing group, and the cell goes too when that
leaves a timing group without a table.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass
from typing import Mapping

import numpy as np
import pandas as pd

from .compare import arc_kind, arc_label
from .conventions import CONSTRAINT_TABLES, DELAY_TABLES

# The specification's bounds: a table's median error against the kit's table at the same corner.
BOUND = {"plain": 0.25, "extracted": 0.10}
ACCURACY_COLUMNS = ["cell", "arc", "table", "points", "median_ratio", "median_abs_rel_err", "median_abs_err_ps",
                    "floor_ps", "bound", "ok"]


def bound_of(view: str) -> float:
    if view not in BOUND:
        raise KeyError(f"no kit-table bound for view {view!r}; known: {', '.join(BOUND)}")
    return BOUND[view]


def smallest_clock_to_output_ns(shipped: Mapping) -> float:
    """The kit's smallest clock-to-output delay of a cell: cell_rise/cell_fall at the first slew
    and load of every clock-to-output arc."""
    values = [float(arc[t]["values"][0][0]) for pin, info in shipped["pins"].items() for arc in info.get("timing", [])
              if arc_kind({"timing_type": arc.get("timing_type", "combinational"), "pin": pin}) == "clock-to-Q"
              for t in ("cell_rise", "cell_fall") if t in arc]
    if not values:
        raise KeyError(f"{shipped.get('cell', 'a shipped cell')}: no clock-to-output arc in the kit's tables")
    return min(values)


def table_accuracy(rows: pd.DataFrame, floors_ns: Mapping[str, float], bound: float) -> pd.DataFrame:
    """One row per cell, arc and table of compare.compare_rows' points (ours, shipped in library
    units, ns): the median of |ours - kit| / allowed and whether it is within the bound."""
    out = []
    for (cell, arc, table), g in rows.groupby(["cell", "arc", "table"], sort=False):
        ours, kit = g.ours.to_numpy(float), g.shipped.to_numpy(float)
        if not (np.all(np.isfinite(ours)) and np.all(np.isfinite(kit))):
            raise ValueError(f"{cell} {arc} {table}: a table point is not a number")
        constraint = table in CONSTRAINT_TABLES
        if not constraint and table not in DELAY_TABLES:
            raise ValueError(f"{cell} {arc}: no bound for table {table!r}")
        floor = bound * floors_ns[cell] if constraint else 0.0
        allowed = np.maximum(bound * np.abs(kit), floor)
        if np.any(allowed <= 0):
            raise ValueError(f"{cell} {arc} {table}: a kit value of 0 leaves no bound")
        ratio = float(np.median(np.abs(ours - kit) / allowed))
        rel = np.abs(ours - kit) / np.abs(kit) if np.all(kit != 0) else np.full(len(kit), np.nan)
        out.append({"cell": cell, "arc": arc, "table": table, "points": len(g), "median_ratio": ratio,
                    "median_abs_rel_err": float(np.median(rel)),
                    "median_abs_err_ps": float(np.median(np.abs(ours - kit))) * 1e3,
                    "floor_ps": floor * 1e3, "bound": bound, "ok": ratio <= 1.0})
    return pd.DataFrame(out, columns=ACCURACY_COLUMNS)


def describe(row) -> str:
    """One line naming the cell, arc, table and its median against the bound."""
    if row.table in CONSTRAINT_TABLES:
        err = (f"median |error| {row.median_abs_err_ps:.1f} ps, {row.median_ratio:.2f} of its bound "
               f"(max({100 * row.bound:g} % of the kit's value, {row.floor_ps:.1f} ps))")
    else:
        err = f"median |error| {100 * row.median_abs_rel_err:.1f} % (bound {100 * row.bound:g} %)"
    return f"{row.cell} {row.arc} {row.table}: {err} against the kit's table"


def misses(acc: pd.DataFrame) -> list[str]:
    return [describe(r) for r in acc.itertuples() if not r.ok]


@dataclass(frozen=True)
class Kept:
    """What the library may hold: each kept cell's timing data without its missed constraint
    tables, and every item left out with the reason."""
    timing: dict[str, dict]
    left_out: pd.DataFrame  # cell, arc, table, what ("cell" or "table"), reason


def apply(timing: Mapping[str, Mapping], acc: pd.DataFrame) -> Kept:
    """timing (cell -> timing/characterise.py data) less what the gate leaves out."""
    rows, kept = [], {}
    for cell, data in timing.items():
        mine = acc[acc.cell == cell]
        if mine.empty:
            raise KeyError(f"{cell}: no kit-table comparison (run its timing again)")
        bad = mine[~mine.ok.astype(bool)]
        delay_bad = bad[bad.table.isin(DELAY_TABLES)]
        if len(delay_bad):
            rows += [{"cell": cell, "arc": r.arc, "table": r.table, "what": "cell", "reason": describe(r)}
                     for r in delay_bad.itertuples()]
            continue
        d = copy.deepcopy(dict(data))
        emptied = []
        for r in bad.itertuples():
            arc = next((a for a in d["arcs"] if arc_label(a) == r.arc), None)
            if arc is None or r.table not in arc:
                raise KeyError(f"{cell}: the comparison names {r.arc} {r.table}, which its timing data lacks")
            del arc[r.table]
            arc.setdefault("left_out", []).append(describe(r))  # the writer notes it in the timing group
            rows.append({"cell": cell, "arc": r.arc, "table": r.table, "what": "table", "reason": describe(r)})
            if not any(t in arc for t in DELAY_TABLES + CONSTRAINT_TABLES):
                emptied.append(r.arc)
        if emptied:
            for row in rows:
                if row["cell"] == cell:
                    row["what"] = "cell"
                    row["reason"] += f"; it leaves {', '.join(emptied)} without a table"
            continue
        kept[cell] = d
    return Kept(kept, pd.DataFrame(rows, columns=["cell", "arc", "table", "what", "reason"]))
