"""out/corners.md: a section per corner, the checks across them (flows/corners.py), the clock-to-Q
ordering, the immunity ordering and a cross-corner plot per cell; `wunoise corners` runs the checks
and writes it (report_corners)."""
from __future__ import annotations

from pathlib import Path
from typing import Mapping, Sequence

import numpy as np
import pandas as pd

from ..files import InputError, read_csv, read_json, write_text
from ..flows.corners import (check_arc_sets, check_clock_order, check_define_corners, clock_order_violations,
                             clock_points, immunity_order, immunity_order_counts, least_gap, speed_orders)
from ..flows.study import StudyConfig, liberty_dir, make_setup, merged_liberty
from ..flows.verdicts import read_checks
from ..kit.pdk import CORNER_SETS
from ..liberty.checks import CheckResult
from ..noise.rules import cell_summary
from ..timing.characterise import load_timing
from ..timing.compare import arc_kind
from ..timing.conventions import DELAY_TABLES
from .markdown import save_figure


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
