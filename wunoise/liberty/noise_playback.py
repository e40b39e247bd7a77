"""Noise-table playback: ngspice bisects heights at widths off the table grid and
compares them with the tables (the only check of their values), read as every check reads
them (noise/table.NoiseCurve.at: linear in log width, the end values held outside).
"""
from __future__ import annotations

import math
from functools import cache, partial
from pathlib import Path
from typing import Callable, Mapping, Sequence

import numpy as np
import pandas as pd

from ..kit.stimulus import HeldState
from ..noise.bisection import TOL_V, bisect_height
from ..noise.clamp import ceiling
from ..noise.glitch import step_for
from ..noise.table import NoiseCurve
from ..sim.decks import Setup
from ..sim.engine import Engine, Simulator
from .checks import CheckResult, read_tables, table_units
from .noise_limits import noise_problems
from .writer import NOISE_KINDS, LibertyError, NoiseTable

PLAYBACK_TOL_PCT = 2.0  # the specification's; each table's axis adds midpoints until interpolation is within 1 %


def read_noise(lib_path: Path, vdd_v: float) -> dict[tuple[str, str, str], NoiseCurve]:
    """(cell, pin, polarity) -> its noise table, read back from the Liberty file in the file's
    own time_unit and voltage_unit, its nom_voltage the corner's vdd_v (checks.table_units: a
    file without them is refused); a table outside noise_limits (NaN, above the rail, rising
    with width) is an error naming it."""
    time_unit_s, voltage_unit_v, _ = table_units(lib_path, vdd_v)
    polarity = {v: k for k, v in NOISE_KINDS.items()}
    out = {}
    for (cell, pin, related, ttype, when, kind), tab in read_tables(lib_path).items():
        if kind not in polarity:
            continue
        victim = pin if ttype.startswith("setup") else related
        curve = NoiseCurve(np.array(tab["index_1"]) * time_unit_s,
                           np.array([r[0] for r in tab["values"]]) * voltage_unit_v)
        problems = noise_problems(list(curve.widths_s), list(curve.heights_v), vdd_v)
        if problems:
            raise LibertyError(f"{lib_path}: {cell}/{pin} {kind} ({related} {ttype}): {'; '.join(problems)}")
        out[(cell, victim, polarity[kind])] = curve
    return out


def table_curves(tables: Sequence[NoiseTable]) -> dict[tuple[str, str, str], NoiseCurve]:
    """(cell, pin, polarity) -> the tables the writer writes (noise_tables), as read back."""
    return {(t.cell, t.pin, t.polarity): NoiseCurve(np.array(t.widths_ns) * 1e-9, np.array(t.heights_v))
            for t in tables}


def playback_widths(grid_s: Sequence[float], n_random: int, seed: int) -> list[float]:
    """Geometric midpoints of the grid and n_random log-uniform widths inside it, none on the grid."""
    g = sorted(grid_s)
    mids = [math.sqrt(a * b) for a, b in zip(g, g[1:])]
    rng = np.random.default_rng(seed)
    rand = []
    while len(rand) < n_random:
        w = float(f"{math.exp(rng.uniform(math.log(g[0]), math.log(g[-1]))):.4g}")
        if all(abs(w / x - 1) > 0.02 for x in g):
            rand.append(w)
    return sorted({float(f"{w:.4g}") for w in mids + rand})


Edges = tuple[float, float]
_Item = tuple[HeldState, float, float | None, float | None, Edges | None]


def _bisect(setup: Setup, check_step: bool, item: _Item, sim: Simulator) -> tuple[float | None, float]:
    st, w, guess, floor, edges = item
    h, _, _ = bisect_height(sim, setup, st, w, guess, floor, check_step, edges, decide_state=False)
    return h, ceiling(setup, st, sim)


def direct_heights(setup: Setup, states: Sequence[HeldState],
                   widths_s: Mapping[str, Sequence[float]] | Mapping[tuple[str, str, str], Sequence[float]],
                   engine: Engine, guess: Callable[[HeldState, float], float | None] | None = None,
                   floor: Callable[[HeldState, float], float | None] | None = None,
                   check_step: bool = False,
                   edges: Callable[[HeldState, float], Edges | None] | None = None) -> pd.DataFrame:
    """Every state bisected in ngspice at the given widths, per table ((cell, pin, polarity)
    keys) or per cell; direct_v None = immune up to ceiling_v (VDD, or the clamp limit).

    `guess` only brackets the bisection (the answer is the same within 1 mV); taking it from
    the truth curves, not from a Liberty file, lets several files be judged on the same runs.
    `floor`, where given, is a height the bisection need not search below; it is run all the
    same, and where it flips the search goes on down; check_step: a wide glitch's bracket is
    run again at half its step (both bisection.bisect_height). `edges`, where given, is the
    bracket the bisection starts from instead of the guess (bisection.search_bracketed).
    """
    def widths(st: HeldState) -> Sequence[float]:
        per_table = widths_s.get((st.cell, st.pin, st.polarity))  # type: ignore[call-overload]
        return per_table if per_table is not None else widths_s[st.cell]  # type: ignore[index]

    items: list[_Item] = [(st, w, guess(st, w) if guess else None, floor(st, w) if floor else None,
                           edges(st, w) if edges else None) for st in states for w in widths(st)]
    direct = engine.map(partial(_bisect, setup, check_step), items, "playback")
    return pd.DataFrame([{"cell": st.cell, "pin": st.pin, "polarity": st.polarity, "state": st.state,
                          "width_ns": round(w * 1e9, 6), "direct_v": None if d is None else round(d, 6),
                          "ceiling_v": round(top, 6)}
                         for (st, w, *_), (d, top) in zip(items, direct)])


def _judge(df: pd.DataFrame, vdd: float) -> pd.DataFrame:
    """status and err_pct of rows holding table_v (the model) and direct_v (ngspice)."""
    top = df.ceiling_v if "ceiling_v" in df else pd.Series(vdd, index=df.index)
    rail = (df.table_v >= top - TOL_V)
    immune = df.direct_v.isna()
    df["status"] = np.select([rail & immune, rail & ~immune, ~rail & immune],
                             ["both immune", "table rail, flips", "table finite, immune"], "flips")
    # An immune direct result is taken as "at least the ceiling" (VDD, or the clamp limit
    # beyond the rail): against a finite table value the error is then a bound,
    # 100 (table - ceiling) / ceiling; a ceiling table value counts as the ceiling.
    direct = df.direct_v.fillna(top)
    df["err_pct"] = (100 * (df.table_v - direct) / direct).where(~(rail & immune), 0.0).round(3)
    # how far the table's reading stands above the truth (mV): a table is a bound, so above the
    # bisection's resolution the table says safe where a glitch flips the cell
    df["over_mv"] = (1e3 * (df.table_v - direct)).where(~(rail & immune), 0.0).round(3)
    return df


def compare_tables(lib_path: Path, direct: pd.DataFrame, setup: Setup) -> pd.DataFrame:
    """Direct heights against the noise tables read back from lib_path.

    The table of a pin/polarity holds the lowest height over its held states, so it is judged
    against the lowest direct height over those states at each width (`governs` marks that
    state's row); the other states' rows are listed too, their table value being below theirs.
    err_pct = 100 (table - direct) / direct; positive means the table is optimistic.
    status: `flips` (both finite), `both immune` (rail in the table, immune directly: agreement),
    `table rail, flips` (the table says immune but a glitch within rail flips) and
    `table finite, immune` (the table is pessimistic); the mixed ones are judged by the error
    bound below, so one far from the rail fails the verdict.
    """
    tables = read_noise(lib_path, setup.vdd)
    df = direct.reset_index(drop=True)  # `governs` marks rows by label: frames joined keep theirs
    missing = {k for k in zip(df.cell, df.pin, df.polarity)} - set(tables)
    if missing:
        raise KeyError(f"{lib_path} has no noise table for {sorted(missing)}")
    df["table_v"] = [round(tables[(c, p, pol)].at(w * 1e-9), 6)
                     for c, p, pol, w in zip(df.cell, df.pin, df.polarity, df.width_ns)]
    # The governing state: lowest direct height (immune counts as above the rail; one row per
    # table point, the first state where several tie).
    key = df.direct_v.fillna(math.inf)
    df["governs"] = df.index.isin(key.groupby([df.cell, df.pin, df.polarity, df.width_ns]).idxmin())
    df = _judge(df, setup.vdd)
    return df[["cell", "pin", "polarity", "state", "width_ns", "table_v", "direct_v", "err_pct", "over_mv",
               "status", "governs"] + (["ceiling_v"] if "ceiling_v" in df else [])]


def curve_guess(curves: pd.DataFrame, vdd: float) -> Callable[[HeldState, float], float | None]:
    """A bisection bracket from each state's own truth curve (curves.csv)."""
    def guess(st: HeldState, w: float) -> float | None:
        c, top = state_curve(curves, st.cell, st.pin, st.state, vdd), _ceiling_of(curves, st.cell, st.pin, st.state, vdd)
        h = c.at(w)
        return h if h < top - TOL_V else None
    return guess


def _state_rows(curves: pd.DataFrame, cell: str, pin: str, state: str) -> pd.DataFrame:
    sel = curves[(curves.cell == cell) & (curves.pin == pin) & (curves.state == state)].sort_values("width_ns")
    if sel.empty:
        raise KeyError(f"no curve for {cell}/{pin}/{state}")
    return sel


def _ceiling_of(curves: pd.DataFrame, cell: str, pin: str, state: str, vdd: float) -> float:
    sel = _state_rows(curves, cell, pin, state)
    return float(sel.ceiling_v.iloc[0]) if "ceiling_v" in sel and sel.ceiling_v.notna().all() else vdd


def state_curve(curves: pd.DataFrame, cell: str, pin: str, state: str, vdd: float) -> NoiseCurve:
    """One held state's immunity curve from curves.csv; immune points count as its ceiling
    (VDD, or the clamp limit beyond the rail)."""
    sel = _state_rows(curves, cell, pin, state)
    return NoiseCurve(sel.width_ns.to_numpy() * 1e-9,
                      sel.height_v.fillna(_ceiling_of(curves, cell, pin, state, vdd)).to_numpy())


def compare_curves(curves: pd.DataFrame, direct: pd.DataFrame, vdd: float) -> pd.DataFrame:
    """Direct heights against each state's own immunity curve (not the table's minimum over
    states): a change that moves one state is seen even where another state sets the table."""
    df = direct.copy()
    df["table_v"] = [round(state_curve(curves, c, p, s, vdd).at(w * 1e-9), 6)
                     for c, p, s, w in zip(df.cell, df.pin, df.state, df.width_ns)]
    df["governs"] = True
    return _judge(df, vdd)


def playback(lib_path: Path, setup: Setup, states: Sequence[HeldState],
             widths_s: Mapping[str, Sequence[float]] | Mapping[tuple[str, str, str], Sequence[float]],
             engine: Engine, check_step: bool = False, curves: pd.DataFrame | None = None) -> pd.DataFrame:
    """Bisect every state at the given widths (per table or per cell) and compare with lib_path's tables
    (compare_tables; check_step: as direct_heights). Each bisection starts from a TOL_V bracket
    at the state's likeliest answer (bisection.search_bracketed), two runs where it lies there:
    its own truth curve's reading at the width where `curves` (curves.csv) is given, else the
    table's value plus TOL_V (the table is written TOL_V under the flipping heights). A state
    whose reading is at its ceiling, or a table at the rail, searches from the top."""
    tables = read_noise(lib_path, setup.vdd)
    for st in states:
        if (st.cell, st.pin, st.polarity) not in tables:
            raise KeyError(f"{lib_path} has no {NOISE_KINDS[st.polarity]} table for {st.cell}/{st.pin}")

    @cache
    def own(cell: str, pin: str, state: str) -> tuple[NoiseCurve, float]:
        """A state's truth curve and ceiling, read from curves once for all its widths."""
        assert curves is not None
        return state_curve(curves, cell, pin, state, setup.vdd), _ceiling_of(curves, cell, pin, state, setup.vdd)

    def likely(st: HeldState, w: float) -> tuple[float, float]:
        """(the likeliest answer, the ceiling it is judged against)"""
        if curves is not None:
            curve, top = own(st.cell, st.pin, st.state)
            return curve.at(w), top
        return tables[(st.cell, st.pin, st.polarity)].at(w) + TOL_V, setup.vdd

    def guess(st: HeldState, w: float) -> float | None:
        """Where edges() gives none: the top first where the state's own reading is there."""
        h, top = likely(st, w)
        t = tables[(st.cell, st.pin, st.polarity)].at(w)
        return t if t < setup.vdd - TOL_V and h < top - TOL_V else None

    def floor(st: HeldState, w: float) -> float | None:
        """A glitch wider than the log grid's 10 ps step reaches (its runs are up to 50 000 steps
        on a us axis), searched from the top: the table at the next wider width of its axis, less
        the tolerance (the curves do not rise with width), so the bracket starts 8 mV wide
        instead of a quarter of the height; the floor is run and, where it flips, the search
        goes on down."""
        t = tables[(st.cell, st.pin, st.polarity)]
        wider = t.widths_s[t.widths_s > w * (1 + 1e-9)]
        if step_for(setup, w) <= setup.step_s or not len(wider):
            return None
        return round(float(t.at(wider[0])) * (1 - PLAYBACK_TOL_PCT / 100) - TOL_V, 6)

    def edges(st: HeldState, w: float) -> Edges | None:
        h, top = likely(st, w)
        h = round(h, 6)
        return (round(h - TOL_V, 6), h) if 2 * TOL_V < h < top - TOL_V else None

    return compare_tables(lib_path, direct_heights(setup, states, widths_s, engine, guess, floor, check_step,
                                                   edges), setup)


VERDICT_COLUMNS = ("cell", "pin", "state", "width_ns", "table_v", "direct_v", "err_pct", "over_mv", "status",
                   "governs")


def playback_verdict(df: pd.DataFrame, tol_pct: float = PLAYBACK_TOL_PCT, over_v: float = TOL_V) -> CheckResult:
    """Worst |error| of the governing rows within tol_pct, and the table no more than over_v (the
    bisection's resolution) above the direct height anywhere: a table is read as a bound. A row
    without an error (no table value, no playback rows at all) cannot be judged and fails, as
    rows without the columns it judges."""
    missing = [c for c in VERDICT_COLUMNS if c not in df.columns]
    if missing:
        return CheckResult("playback", False, (f"playback rows without {', '.join(missing)}: cannot be judged",), "")
    g = df[df.governs]
    problems = []
    for r in g.itertuples():
        too_high = not r.over_mv <= 1e3 * over_v  # NaN fails too
        if abs(r.err_pct) <= tol_pct and not too_high:
            continue
        why = f"{r.status}, {r.err_pct} %" + (f", {r.over_mv:+.3f} mV above the truth" if too_high else "")
        problems.append(f"{r.cell}/{r.pin}/{r.state} at {r.width_ns} ns: table {r.table_v:.4f} V, direct "
                        f"{'immune' if pd.isna(r.direct_v) else f'{r.direct_v:.4f} V'} ({why})")
    if g.empty:
        problems.append("no governing row to judge")
    worst = g.err_pct.abs().max()
    return CheckResult("playback", not problems, tuple(problems),
                       f"worst |error| {worst:.3f} % over {len(g)} governing points, the table at most "
                       f"{g.over_mv.max():+.3f} mV above the truth")


ERR_BINS_PCT = (-np.inf, -5, -3, -2, -1, -0.5, 0.5, 1, 2, 3, 5, np.inf)


def playback_summary(df: pd.DataFrame, lib_path: Path, tol_pct: float = PLAYBACK_TOL_PCT) -> str:
    """Markdown: per cell the error histogram of the governing points, the worst error, and
    every point whose table and direct result disagree on immunity."""
    g = df[df.governs]
    labels = [f"{a:g}..{b:g}" for a, b in zip(ERR_BINS_PCT, ERR_BINS_PCT[1:])]
    hist = pd.crosstab(g.cell, pd.cut(g.err_pct, ERR_BINS_PCT, labels=labels), dropna=False)
    lines = [f"## Playback of {Path(lib_path).name} in ngspice",
             "",
             "Each held state bisected directly (1 mV) at widths off the table grid (geometric midpoints "
             "and seeded random widths); the table read back with liberty-parser and interpolated linearly "
             "in log(width). err = 100 (table - direct) / direct against the lowest direct height over "
             "the states that share the table (an immune direct result counts as the ceiling: the rail, VDD, "
             "or for above_high/below_low the clamp limit). "
             f"Tolerance {tol_pct:g} %.",
             "",
             "| cell | points (governing) | both immune | flips | table rail, flips | table finite, immune "
             "| worst abs err % | median abs err % (flips) |",
             "|---|---|---|---|---|---|---|---|"]
    for cell, c in df.groupby("cell"):
        gc = c[c.governs]
        n = gc.status.value_counts()
        flips = gc[gc.status == "flips"].err_pct.abs()
        lines.append(f"| {cell} | {len(c)} ({len(gc)}) | {n.get('both immune', 0)} | {n.get('flips', 0)} | "
                     f"{n.get('table rail, flips', 0)} | {n.get('table finite, immune', 0)} | "
                     f"{gc.err_pct.abs().max():.2f} | {flips.median() if len(flips) else float('nan'):.2f} |")
    lines += ["", "Histogram of err % over the governing points (counts):", "",
              "| cell | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    for cell, row in hist.iterrows():
        lines.append(f"| {cell} | " + " | ".join(str(int(v)) for v in row) + " |")
    mixed = g[g.status.isin(["table rail, flips", "table finite, immune"])]
    if len(mixed):
        lines += ["", "Points where the table and the direct result disagree on immunity:", "",
                  "| cell | pin | state | width_ns | table_v | direct_v | err % |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {r.cell} | {r.pin} | {r.state} | {r.width_ns:g} | {r.table_v:.4f} | "
                  f"{'immune' if pd.isna(r.direct_v) else f'{r.direct_v:.4f}'} | {r.err_pct:.2f} |"
                  for r in mixed.itertuples()]
    return "\n".join(lines) + "\n"
