"""Playback of a written Liberty's delay arcs in ngspice: values off the table grid, and sense.

OpenSTA reads cell_rise and friends but cannot tell whether they are right. This check reads
our Liberty back (liberty-parser), re-simulates every delay arc at (slew, load) points
between the grid points, and compares with the table's bilinear interpolation (what an STA
tool does). It also measures the arc's unateness from the simulated input and output edges
and compares it with the file's timing_sense. The netlist comes from the Setup, so a
netlist variant (a planted fault) is played back against the unchanged file.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
import pandas as pd

from ..kit.stimulus import spec
from ..sim.decks import Setup
from ..sim.engine import Engine, Simulator
from . import arcs, conventions

# Measured on the typ libraries of dlhq_1 and dfrbp_2 (tests/test_ci.py prints every point):
# bilinear interpolation between grid points against a direct run is within 2.5 % on every
# delay and transition at the playback points; 5 % leaves room without hiding a swapped or
# shifted table, which moves the values by 10-20 % on these arcs.
ARC_TOL_PCT = 5.0
# (i, j): playback between index_1[i], index_1[i+1] and index_2[j], index_2[j+1]
PLAYBACK_CELLS = ((1, 1), (3, 3), (5, 5))
# A unate arc's output must move rail to rail the way its sense says: the measure_arc runs
# already require start and end within 10 % of VDD of the rails, so a right sense leaves a
# gap under 0.2 VDD and a wrong one a gap near 2 VDD.
SENSE_TOL_FRAC = 0.2


@dataclass(frozen=True)
class LibArc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: dict  # kind -> {"index_1", "index_2", "values"}

    @property
    def label(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_type}"

    def plan(self, sense: str | None = None) -> conventions.ArcPlan:
        return conventions.ArcPlan(self.pin, self.related_pin, self.timing_type,
                              sense if sense is not None else self.timing_sense, self.when,
                              tuple(k for k in conventions.DELAY_TABLES if k in self.tables))


def _s(x: object) -> str:
    return str(x).strip().strip('"') if x is not None else ""


def _floats(value: object) -> list[float]:
    items = value if isinstance(value, list) else [value]
    return [float(v) for item in items for v in _s(getattr(item, "value", item)).split(",")]


def read_arcs(lib_path: Path, cells: tuple[str, ...] | None = None) -> list[LibArc]:
    """Delay arcs (timing groups with cell_rise/cell_fall) of a Liberty file."""
    from liberty.parser import parse_liberty

    lib = parse_liberty(Path(lib_path).read_text())
    arcs = []
    for cell in lib.get_groups("cell"):
        name = _s(cell.args[0])
        if cells and name not in cells:
            continue
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                tables = {}
                for kind in conventions.DELAY_TABLES:
                    for g in t.get_groups(kind):
                        rows = g.get("values")
                        tables[kind] = {"index_1": _floats(g.get("index_1")), "index_2": _floats(g.get("index_2")),
                                        "values": [_floats(r) for r in (rows if isinstance(rows, list) else [rows])]}
                if tables:
                    arcs.append(LibArc(name, _s(pin.args[0]), _s(t.get("related_pin")),
                                       _s(t.get("timing_type")) or "combinational",
                                       _s(t.get("timing_sense")) or None, _s(t.get("when")) or None, tables))
    return arcs


def bilinear(table: dict, x: float, y: float) -> float:
    """Bilinear interpolation in (index_1, index_2), as STA tools read an NLDM table."""
    xs, ys, v = np.array(table["index_1"]), np.array(table["index_2"]), np.array(table["values"])
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    tx, ty = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                 + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


def stimulus_sense(arc: LibArc, setup: Setup) -> str | None:
    """The sense the stimulus is built with: the cell's own behaviour, never the file's.

    Clock-to-output arcs need none. A clear or preset of a flip-flop is measured on the
    assertion of its active-low pin (a falling input), which the output follows for a clear
    of Q and opposes for a preset; for the other arcs (a latch open on D, an enabled clock
    gate, a latch's release) the stimulus does not depend on the sense.
    """
    cs = spec(arc.cell)
    if arc.timing_type in ("clear", "preset") and arc.related_pin in cs.asyncs and cs.kind != "latch":
        return "negative_unate" if "cell_rise" in arc.tables else "positive_unate"
    return None if arc.timing_type.endswith("_edge") else "positive_unate"


def expected_swing(sense: str | None, in_rising: bool, vdd: float) -> float | None:
    """Output move (V) a unate arc's sense promises for an input edge; None for non_unate."""
    if sense not in ("positive_unate", "negative_unate"):
        return None
    up = in_rising == (sense == "positive_unate")
    return vdd if up else -vdd


def _points(arc: LibArc) -> list[tuple[float, float]]:
    t = next(iter(arc.tables.values()))
    xs, ys = t["index_1"], t["index_2"]
    return [((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2) for i, j in PLAYBACK_CELLS
            if i + 1 < len(xs) and j + 1 < len(ys)]


def _task(setup: Setup, item: tuple[LibArc, float, float], sim: Simulator) -> dict[str, object]:
    arc, slew, load = item
    plan = arc.plan(stimulus_sense(arc, setup) or arc.timing_sense)
    values = arcs.measure_arc(sim, setup, arc.cell, plan, slew, load)
    # The same deck again (a cache hit): the output's start and end at every input edge.
    deck, scenario = arcs.arc_sim(setup, plan, slew, load, arc.cell)
    m = sim.run(deck)
    conv = conventions.Conventions.from_header(setup.header)
    swings = [(e.in_rising, arcs.edge_end(m, k, e, conv, deck.name) - m[f"out_start_{k}"])
              for k, e in enumerate(scenario.edges)]
    return {"values": values, "swings": swings}


def arc_playback(lib_path: Path, setup: Setup, cells: tuple[str, ...], engine: Engine) -> pd.DataFrame:
    """One row per arc, table and playback point: lib (interpolated), spice, err_pct; and one
    'timing_sense' row per arc and point: the worst gap (V) between the output move the file's
    sense promises for each input edge and the simulated move."""
    arcs = read_arcs(lib_path, cells)
    items = [(a, s, c) for a in arcs for s, c in _points(a)]
    results = engine.map(partial(_task, setup), items, "arc playback")
    rows = []
    for (arc, slew, load), r in zip(items, results):
        base = {"cell": arc.cell, "arc": arc.label, "slew": slew, "load": load}
        for kind, table in arc.tables.items():
            lib_v, spice_v = bilinear(table, slew, load), r["values"][kind]
            rows.append(base | {"table": kind, "lib": lib_v, "spice": spice_v,
                                "err_pct": 100.0 * (lib_v - spice_v) / spice_v})
        gaps = [abs(swing - want) for in_rising, swing in r["swings"]
                if (want := expected_swing(arc.timing_sense, in_rising, setup.vdd)) is not None]
        if gaps:
            rows.append(base | {"table": "timing_sense", "lib_sense": arc.timing_sense,
                                "sense_gap_v": max(gaps), "sense_tol_v": SENSE_TOL_FRAC * setup.vdd})
    return pd.DataFrame(rows)


def failures(df: pd.DataFrame, tol_pct: float = ARC_TOL_PCT) -> pd.DataFrame:
    """Table values beyond tol_pct, and sense rows whose output moved against the file's sense."""
    values = df[df.table != "timing_sense"]
    senses = df[df.table == "timing_sense"]
    return pd.concat([values[values.err_pct.abs() > tol_pct], senses[senses.sense_gap_v > senses.sense_tol_v]])
