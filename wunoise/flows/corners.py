"""Across corners: the corner libraries of a cell agree on their arcs, OpenSTA reads
them together with define_corners, clock-to-Q orders slow > typ > fast, how the immunity
heights order across corners, and out/corners.md with a cross-corner plot per cell.

Each corner's own study (curves, shapes, rules, timing, Liberty) is flows/study.py run with that
corner; this module only reads what those runs wrote.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np
import pandas as pd

from ..files import InputError, read_csv, read_json, write_text
from ..kit.pdk import CORNER_SETS, CORNERS
from ..liberty.checks import CheckResult, parse_library, unquote
from ..noise.bisection import TOL_V
from ..noise.rules import cell_summary
from ..timing.characterise import load_timing
from ..timing.compare import arc_kind, arc_label
from ..timing.conventions import DELAY_TABLES
from ..report import save_figure
from ..tools.opensta import problem_lines, run_sta
from .curves import height_at
from .study import StudyConfig, liberty_dir, make_setup, merged_liberty
from .verdicts import read_checks

# Slowest first: the order clock-to-Q must keep at every table point (CLOCK_ORDER below).
SPEED_ORDER = ("slow", "typ", "fast")
CLOCK_TABLES = ("cell_rise", "cell_fall")
# The clock order's limit: strict, slow > typ > fast at every point, no tolerance, a tie fails.
# The corners differ in supply, temperature and process together (1.08 V 125 C ss, 1.2 V 25 C tt,
# 1.32 V -40 C ff). Measured on the kit's own tables of the six cells' 1 176 clock-to-Q points
# (tests/test_exits_corners.py): the least gap between neighbours is +35.7 % (lgcp_1 CLK->GCLK
# cell_fall, slow over typ), +28.1 % in the higher-supply set (dllrq_1 GATE_N->Q cell_fall,
# typ_1p50 over fast_1p65); ours track those tables within a few % (reports/corners.md), and the
# report prints wunoise's own least gap. No tie or inversion is within any tolerance of that: one is a
# corner's tables standing in for another's.
CLOCK_ORDER = "slow > typ > fast, strictly, at every clock-to-Q cell_rise/cell_fall point"

ArcKey = tuple[str, ...]


# --- arc sets ---------------------------------------------------------------------------

def arc_sets(lib_path: Path) -> dict[str, frozenset[ArcKey]]:
    """Per cell of a Liberty file: its pins (name, direction) and its timing groups (pin,
    related_pin, timing_type, timing_sense, when, and the tables they hold), read by
    liberty-parser. OpenSTA matches corner cells by from/to/role; the tables are compared too
    so a corner missing, say, the transition of an arc is caught as well."""
    out: dict[str, frozenset[ArcKey]] = {}
    for cell in parse_library(lib_path).get_groups("cell"):
        items: set[ArcKey] = set()
        for pin in cell.get_groups("pin"):
            name = unquote(pin.args[0])
            items.add(("pin", name, unquote(pin.get("direction"))))
            for t in pin.get_groups("timing"):
                items.add(("timing", name, *(unquote(t.get(k)) for k in
                                             ("related_pin", "timing_type", "timing_sense", "when")),
                           " ".join(sorted(g.group_name for g in t.groups))))
        out[unquote(cell.args[0])] = frozenset(items)
    return out


def _describe(item: ArcKey) -> str:
    if item[0] == "pin":
        return f"pin {item[1]} ({item[2]})"
    _, pin, rel, ttype, sense, when, tables = item
    return f"{rel}->{pin} {ttype}" + (f" {sense}" if sense else "") + (f" when {when}" if when else "") + f" [{tables}]"


def check_arc_sets(libs: Mapping[str, Sequence[Path]]) -> CheckResult:
    """The libraries of each corner (corner -> files) define the same cells with identical arc
    sets; every difference is a problem line naming cell, corner and arc."""
    sets: dict[str, dict[str, frozenset[ArcKey]]] = {}
    for corner, paths in libs.items():
        sets[corner] = {}
        for p in paths:
            sets[corner].update(arc_sets(Path(p)))
    corners = list(sets)
    problems: list[str] = []
    for cell in sorted({c for s in sets.values() for c in s}):
        lacking = [k for k in corners if cell not in sets[k]]
        if lacking:
            problems.append(f"{cell}: not in the {', '.join(lacking)} libraries")
            continue
        union = frozenset().union(*(sets[k][cell] for k in corners))
        for k in corners:
            problems += [f"{cell}: {k} lacks {_describe(item)}" for item in sorted(union - sets[k][cell])]
    n = sum(len(s) for s in sets.values())
    return CheckResult("corner arc sets", not problems, tuple(problems),
                       f"{n} cell libraries over corners {', '.join(corners)}")


def check_define_corners(libs: Mapping[str, Sequence[Path]]) -> CheckResult:
    """OpenSTA defines one corner per key and reads each corner's files with -corner
    (tcl/read_corners.tcl): a cell whose arcs differ between corners makes it warn (1111);
    any Warning or Error line fails the check."""
    missing = [str(p) for ps in libs.values() for p in ps if not Path(p).is_file()]
    if missing:
        raise FileNotFoundError(f"no such Liberty file: {', '.join(missing)}")
    env = {"WUNOISE_CORNERS": " ".join(libs)}
    env.update({f"WUNOISE_LIBS_{k}": "\n".join(str(Path(p).resolve()) for p in ps) for k, ps in libs.items()})
    log = run_sta("read_corners.tcl", env)
    problems = list(problem_lines(log))
    want = sum(len(ps) for ps in libs.values())
    read = log.count("wunoise: read ")
    if read != want:
        problems.append(f"OpenSTA read {read} of {want} files")
    return CheckResult("define_corners", not problems, tuple(problems), log)


# --- clock-to-Q ordering ------------------------------------------------------------------

def clock_order_violations(timing: Mapping[str, Mapping[str, dict]], order: Sequence[str] = SPEED_ORDER,
                           tables: Sequence[str] = CLOCK_TABLES) -> pd.DataFrame:
    """Every table point of every clock-to-Q arc where the corners (timing/characterise.py's per-cell data,
    corner -> cell -> data) do not strictly order as `order` (slowest first): one row per
    point with each corner's value. Empty = the ordering holds everywhere. Raises if an arc or
    the table grid of one corner is missing in another (nothing would be compared there)."""
    first = order[0]
    rows = []
    for cell, ref in timing[first].items():
        data = {k: timing[k][cell] for k in order}
        for k, d in data.items():
            if (d["index_1"], d["index_2"]) != (ref["index_1"], ref["index_2"]):
                raise InputError(f"{cell}: the {k} table grid differs from the {first} one")
        arcs = {k: {arc_label(a): a for a in d["arcs"] if arc_kind(a) == "clock-to-Q"} for k, d in data.items()}
        for label in dict.fromkeys(lb for a in arcs.values() for lb in a):
            for t in tables:
                if not any(t in a.get(label, {}) for a in arcs.values()):
                    continue
                try:
                    vals = np.array([np.asarray(arcs[k][label][t], float) for k in order])
                except KeyError as exc:
                    raise InputError(f"{cell} {label} {t}: missing at a corner ({exc})") from None
                ok = np.all(vals[:-1] > vals[1:], axis=0)
                for i, j in zip(*np.nonzero(~ok)):
                    rows.append({"cell": cell, "arc": label, "table": t, "i": int(i), "j": int(j),
                                 **{f"{k}_ns": float(vals[n, i, j]) for n, k in enumerate(order)}})
    return pd.DataFrame(rows, columns=["cell", "arc", "table", "i", "j", *(f"{k}_ns" for k in order)])


def least_gap(timing: Mapping[str, Mapping[str, dict]], order: Sequence[str],
              tables: Sequence[str] = CLOCK_TABLES) -> dict[str, object]:
    """The smallest relative gap between neighbours in `order` over every clock-to-Q point,
    (slower - faster) / faster, with where it is (negative: the order is broken there)."""
    best: dict[str, object] = {"gap_pct": math.inf}
    for cell, ref in timing[order[0]].items():
        arcs = {k: {arc_label(a): a for a in timing[k][cell]["arcs"] if arc_kind(a) == "clock-to-Q"} for k in order}
        for label, arc in arcs[order[0]].items():
            for t in tables:
                if t not in arc or any(t not in arcs[k].get(label, {}) for k in order):
                    continue
                vals = np.array([np.asarray(arcs[k][label][t], float) for k in order])
                for n in range(len(order) - 1):
                    gap = 100 * (vals[n] - vals[n + 1]) / vals[n + 1]
                    i, j = np.unravel_index(int(np.nanargmin(gap)), gap.shape)
                    if gap[i, j] < best["gap_pct"]:  # type: ignore[operator]
                        best = {"gap_pct": float(gap[i, j]), "cell": cell, "arc": label, "table": t, "i": int(i),
                                "j": int(j), "pair": f"{order[n]}/{order[n + 1]}"}
    return best


def speed_orders(names: Sequence[str]) -> list[list[str]]:
    """The corners given, by supply set (kit/pdk.CORNER_SETS), slowest first, where a set has
    two or more of them: each is one clock order to check (slow_1p35 is no slower than typ)."""
    orders = []
    for members in CORNER_SETS.values():
        present = [k for f in SPEED_ORDER for k in members if k in names and CORNERS[k].family == f]
        if len(present) >= 2:
            orders.append(present)
    return orders


def check_clock_order(timing: Mapping[str, Mapping[str, dict]], names: Sequence[str]) -> CheckResult:
    """CLOCK_ORDER over each supply set given: one problem line per point out of order."""
    problems, points = [], 0
    for order in speed_orders(names):
        bad = clock_order_violations(timing, order)
        points += clock_points(timing[order[0]])
        problems += [f"{r.cell} {r.arc} {r.table} [{r.i},{r.j}]: " + " ".join(
            f"{k} {getattr(r, f'{k}_ns'):.6g}" for k in order) + f" ns (want {' > '.join(order)})"
            for r in bad.itertuples()]
    return CheckResult("clock-to-Q order", not problems, tuple(problems), f"{points} points, {CLOCK_ORDER}")


def clock_points(timing: Mapping[str, dict], tables: Sequence[str] = CLOCK_TABLES) -> int:
    """How many clock-to-Q table points one corner's cells hold (the ordering's denominator)."""
    return sum(np.asarray(a[t]).size for d in timing.values() for a in d["arcs"]
               if arc_kind(a) == "clock-to-Q" for t in tables if t in a)


# --- immunity heights across corners -------------------------------------------------------

def _curve_at(d: pd.DataFrame, widths: np.ndarray) -> np.ndarray:
    """curves.height_at at each width inside the curve's span, NaN outside it."""
    lo, hi = d.width_ns.min(), d.width_ns.max()
    return np.array([height_at(d, w) if lo * (1 - 1e-9) <= w <= hi * (1 + 1e-9) else np.nan for w in widths])


def _order_label(values: Mapping[str, float], tol: float) -> str:
    """e.g. 'fast>typ>slow' (highest first); '=' joins corners within tol, 'immune' is highest."""
    ranked = sorted(values.items(), key=lambda kv: -kv[1])
    label = ranked[0][0]
    for (_, prev), (k, v) in zip(ranked, ranked[1:]):
        same = (np.isinf(prev) and np.isinf(v)) or abs(prev - v) <= tol
        label += ("=" if same else ">") + k
    return label


def immunity_order(curves: Mapping[str, pd.DataFrame], vdd: Mapping[str, float]) -> pd.DataFrame:
    """Per cell/pin/state and width: each corner's critical height (V, and as a fraction of
    that corner's VDD) at the widths of the first corner's grid that every corner's grid
    spans, and the ordering of both across corners (ties within the 1 mV bisection step)."""
    corners = list(curves)
    ref = curves[corners[0]]
    rows = []
    for (cell, pin, state), d in ref.groupby(["cell", "pin", "state"], sort=False):
        widths = d.sort_values("width_ns").width_ns.to_numpy(float)
        h = {}
        for k in corners:
            dk = curves[k][(curves[k].cell == cell) & (curves[k].pin == pin) & (curves[k].state == state)]
            if dk.empty:
                raise KeyError(f"{k} curves.csv has no {cell}/{pin}/{state}")
            h[k] = _curve_at(dk, widths)
        for n, w in enumerate(widths):
            v = {k: h[k][n] for k in corners}
            if any(np.isnan(x) for x in v.values()):
                continue
            row = {"cell": cell, "pin": pin, "state": state, "width_ns": w,
                   **{f"{k}_v": v[k] for k in corners}}
            row["order_v"] = _order_label(v, TOL_V)
            row["order_frac_vdd"] = _order_label({k: v[k] / vdd[k] for k in corners}, TOL_V / max(vdd.values()))
            rows.append(row)
    return pd.DataFrame(rows)


def immunity_order_counts(order: pd.DataFrame, column: str = "order_v") -> pd.DataFrame:
    """Per cell and pin: how many widths (over the held states) show each ordering."""
    return (order.groupby(["cell", "pin", column]).size().unstack(fill_value=0).reset_index())


def immunity_figure(curves: Mapping[str, pd.DataFrame], vdd: Mapping[str, float], cell: str, path: Path) -> Path:
    """One panel per input pin: the immunity curve of every held state at every corner
    (height against base width); an immune width is drawn at that corner's VDD as an open mark."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pins = list(dict.fromkeys(curves[next(iter(curves))].query("cell == @cell").pin))
    fig, axes = plt.subplots(1, len(pins), figsize=(4.2 * len(pins), 3.6), squeeze=False)
    colours = dict(zip(curves, ("tab:green", "tab:red", "tab:blue", "tab:purple", "tab:orange", "tab:brown")))
    styles = ("-", "--", ":", "-.")
    for ax, pin in zip(axes[0], pins):
        for k, c in curves.items():
            d = c[(c.cell == cell) & (c.pin == pin)]
            for n, (state, s) in enumerate(d.groupby("state", sort=False)):
                s = s.sort_values("width_ns")
                imm = s.immune_within_rail.astype(bool)
                ax.plot(s.width_ns[~imm], s.height_v[~imm], styles[n % len(styles)], color=colours[k],
                        marker=".", label=f"{k} {state}")
                ax.plot(s.width_ns[imm], np.full(int(imm.sum()), vdd[k]), "o", mfc="none", color=colours[k])
        ax.set_xscale("log")
        ax.set_title(f"{pin}", fontsize=10)
        ax.set_xlabel("glitch base width (ns)")
        ax.legend(fontsize=6)
    axes[0][0].set_ylabel("critical height (V); open mark: immune at VDD")
    return save_figure(fig, path, f"{cell}: immunity curves across corners", 110)


# --- the report --------------------------------------------------------------------------

def _md(df: pd.DataFrame, floatfmt: str = "{:.3g}") -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(map(str, cols)) + " |", "|" + "---|" * len(cols)]
    for row in df.itertuples(index=False):
        lines.append("| " + " | ".join("" if pd.isna(v) else floatfmt.format(v) if isinstance(v, float) else str(v)
                                       for v in row) + " |")
    return "\n".join(lines)


def corner_section(name: str, corner_dir: Path, out: Path, library: str) -> list[str]:
    """Table-1-shaped summary, histograms, clock-to-Q errors and playback worst of one corner."""

    lines = [f"## {name} ({library})", ""]
    scored = read_csv(corner_dir / "rules.csv", numbers=("viol", "true_viol", "missed", "n_shapes"),
                      texts=("cell", "rule"))
    lines += ["Screening rules (Table 1 shape):", "", _md(cell_summary(scored)), ""]
    lines += [f"![{cell}]({(corner_dir / 'figures' / f'rule_errors_{cell}.png').relative_to(out)})"
              for cell in dict.fromkeys(scored.cell)] + [""]
    summary = read_csv(corner_dir / "timing_summary.csv", numbers=("median_abs_rel_err", "worst_rel_err"),
                       texts=("cell", "kind", "arc", "table"))
    clk = summary[(summary.kind == "clock-to-Q") & summary.table.isin(DELAY_TABLES)].copy()
    clk["median_abs_err_%"] = 100 * clk.median_abs_rel_err
    clk["worst_err_%"] = 100 * clk.worst_rel_err
    vs_kit = read_csv(corner_dir / "timing_vs_shipped.csv", numbers=("rel_err",), texts=("arc", "table"))
    lines += [f"Clock-to-Q against {library}'s shipped tables (7x7 points per table):", "",
              _md(clk[["cell", "arc", "table", "median_abs_err_%", "worst_err_%", "beyond_25pct"]], "{:+.1f}"), "",
              f"Median |error| over all clock-to-Q delay and transition points: "
              f"{100 * vs_kit.pipe(_clock_rows).rel_err.abs().median():.1f} %.",
              ""]
    g = read_csv(corner_dir / "playback.csv", numbers=("err_pct",), flags=("governs",), texts=("cell",))
    worst = g[g.governs].groupby("cell").err_pct.apply(lambda e: e.abs().max()).reset_index(name="worst_|err|_%")
    lines += ["Playback of the noise tables in ngspice (governing points):", "", _md(worst, "{:.2f}"), ""]
    verdicts = read_checks(corner_dir / "checks.json")
    lines += ["The study's checks: " + ", ".join(f"{r.name} {'ok' if r.ok else 'FAILED'}" for r in verdicts) + ".", ""]
    runs = [_run_figures(corner_dir / f) for f in ("run_truth.json", "run_timing.json")]
    lines += ["ngspice runs of its last `wunoise study` (truth; timing): " + "; ".join(
        f"{r['sims_run']} run, {r['cache_hits']} from the cache, {r['analysis_s']:.0f} s of analysis, "
        f"{r['wall_s'] / 60:.1f} min wall at {r['jobs']} jobs" for r in runs) + ".", ""]
    return lines


def _run_figures(path: Path) -> dict:
    """A stage's run.json: every figure the report prints, as a number."""
    r = read_json(path)
    try:
        return {k: float(r[k]) for k in ("sims_run", "cache_hits", "analysis_s", "wall_s", "jobs")}  # type: ignore[index]
    except (KeyError, TypeError, ValueError) as exc:
        raise InputError(f"{path}: not a run's figures ({exc!r})") from None


def _clock_rows(df: pd.DataFrame) -> pd.DataFrame:
    kinds = [arc_kind({"timing_type": a.split()[1], "pin": a.split()[0].split("->")[1]}) for a in df.arc]
    return df[(pd.Series(kinds, index=df.index) == "clock-to-Q") & df.table.isin(DELAY_TABLES)]


def write_corners_report(out: Path, corner_dirs: Mapping[str, Path], libraries: Mapping[str, str],
                         vdd: Mapping[str, float], checks: Sequence[CheckResult],
                         timing: Mapping[str, Mapping[str, dict]]) -> Path:
    """out/corners.md: a section per corner, the checks across them, the clock-to-Q ordering,
    the immunity ordering and one cross-corner figure per cell."""
    lines = ["# wunoise across corners", ""]
    for name, d in corner_dirs.items():
        lines += corner_section(name, d, out, libraries[name])
    lines += ["## Checks across corners", ""] + [f"- {r.summary()}" for r in checks] + [""]
    orders = speed_orders(list(timing))
    if not orders:
        lines += ["## Clock-to-Q ordering", "", "Not checked: no two corners of one supply set "
                  f"({'; '.join(' '.join(v) for v in CORNER_SETS.values())}) among {', '.join(timing)}.", ""]
    for order in orders:
        bad = clock_order_violations(timing, order)
        n = clock_points(timing[order[0]])
        gap = least_gap(timing, order)
        lines += [f"## Clock-to-Q ordering {' > '.join(order)}", "",
                  f"{len(bad)} of {n} clock-to-Q cell_rise/cell_fall points break the ordering (limit: strict, "
                  f"a tie fails). Least gap between neighbours: {gap['gap_pct']:+.2f} % ({gap.get('pair')} at "
                  f"{gap.get('cell')} {gap.get('arc')} {gap.get('table')} [{gap.get('i')},{gap.get('j')}]).", ""]
        if len(bad):
            lines += [_md(bad, "{:.4g}"), ""]
    # glitches within the rails (above_high/below_low rows: each corner's clamp limit, not its VDD)
    curves = {k: read_csv(d / "curves.csv", numbers=("width_ns", "height_v"), flags=("immune_within_rail",),
                          texts=("cell", "pin", "state", "polarity")).query("polarity in ('low', 'high')")
              for k, d in corner_dirs.items()}
    heights = immunity_order(curves, vdd)
    lines += ["## Immunity heights across corners", "",
              f"Heights of every curve interpolated (log width) at the {next(iter(curves))} grid widths that every "
              "corner's grid spans; highest first, '=' within 1 mV, 'immune' counts as highest; widths where a "
              "corner changes from finite to immune between its grid points are left out. Counts of widths:", "",
              "In volts:", "", _md(immunity_order_counts(heights, "order_v")), "",
              "As a fraction of each corner's VDD:", "", _md(immunity_order_counts(heights, "order_frac_vdd")), ""]
    for cell in dict.fromkeys(heights.cell):
        fig = immunity_figure(curves, vdd, cell, out / "figures" / f"corners_{cell}.png")
        lines += [f"![{cell} across corners]({fig.relative_to(out)})", ""]
    path = out / "corners.md"
    write_text(path, "\n".join(lines) + "\n")
    return path


def report_corners(out: Path, names: Sequence[str], cells: Sequence[str]) -> tuple[Path, list[CheckResult]]:
    """After each corner's study under `out`: the arc-set check on the per-cell and the merged
    libraries, OpenSTA's define_corners read of the merged ones, each corner's checks.json
    verdicts, the clock-to-Q order (check_clock_order), and out/corners.md."""

    cfgs = {k: StudyConfig(out=out, cells=tuple(cells), corner=k, progress=False) for k in names}
    setups = {k: make_setup(c) for k, c in cfgs.items()}
    per_cell = {k: [liberty_dir(c) / f"{cell}.lib" for cell in cells] for k, c in cfgs.items()}
    merged = {k: [merged_liberty(c)] for k, c in cfgs.items()}
    results = [check_arc_sets(per_cell), check_arc_sets(merged), check_define_corners(merged)]
    timing = {k: {cell: load_timing(c.corner_dir / "timing" / f"{cell}.json") for cell in cells}
              for k, c in cfgs.items()}
    results.append(check_clock_order(timing, names))
    results += [r for k, c in cfgs.items() for r in read_checks(c.corner_dir / "checks.json", k)]
    path = write_corners_report(out, {k: c.corner_dir for k, c in cfgs.items()},
                                {k: s.header.library for k, s in setups.items()},
                                {k: s.vdd for k, s in setups.items()}, results, timing)
    return path, results
