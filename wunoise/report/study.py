"""out/report.md: per cell and pin the immunity curve and the violating shapes, with pictures."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from ..files import write_text
from ..noise.glitch import UNDECIDED_RERUN
from ..noise.rules import RULES, RULE_TITLES, TABLE_RULE, cell_summary
from ..sim.decks import HELD_WINDOW_S, WINDOW_S
from .markdown import md_table, save_figure


def truth_section(curves: pd.DataFrame, shapes: pd.DataFrame, widths: pd.DataFrame) -> str:
    out = ["## Immunity curves (true violations from ngspice)", "",
           "Height (V) of the smallest triangular glitch that makes the output cross VDD/2, per base "
           "width (ns), on the cell's log grid (each table's full axis: the next section and curves.csv); "
           "`immune` = no height up to the rail flips it (for the beyond-rail states `_over`/`_under`, "
           "above_high/below_low: up to the clamp limit). `viol` = shapes of the evaluation "
           "set that switched the output (of `n`), `flip` = of those, how many left the stored state flipped.", ""]
    for cell, cdf in curves.groupby("cell", sort=False):
        w = widths[widths.cell == cell].iloc[0]
        out += [f"### {cell}", "",
                f"Width grid {w.w_min_ns:.3g}-{w.w_max_ns:.3g} ns: the slowest internal edge is "
                f"{w.node} at {w.slowest_transition_ns * 1e3:.0f} ps (20-80 %).", ""]
        base = cdf[cdf.grid == "base"] if "grid" in cdf else cdf  # the table axes: axes_section
        wide = base.pivot(index=["pin", "state", "polarity"], columns="width_ns", values="height_v")
        wide = wide.map(lambda v: "immune" if pd.isna(v) else f"{v:.3f}")
        wide.columns = [f"{c:.3g}" for c in wide.columns]
        s = shapes[shapes.cell == cell].groupby(["pin", "state", "polarity"]).agg(
            n=("true_flip", "size"), viol=("true_flip", "sum"), flip=("state_flip", "sum"))
        table = wide.join(s).reset_index()
        out += [md_table(table), ""]
    out += _monotone(curves) + _settling(curves)
    return "\n".join(out)


def axes_section(curves: pd.DataFrame, fits: pd.DataFrame, checks: pd.DataFrame) -> str:
    """Per noise table: its width axis (log grid, extension, added midpoints), where its curves
    end against their static thresholds, and the midpoint checks. `static` counts the widths
    (the most of any state) where a flat state took its static bound without a run."""
    n = curves.groupby(["cell", "pin", "polarity", "grid"]).width_ns.nunique().unstack(fill_value=0)
    n = n.reindex(columns=["base", "extension", "static", "midpoint"], fill_value=0)
    n["widths"] = curves.groupby(["cell", "pin", "polarity"]).width_ns.nunique()  # a width may be both
    n["widest_ns"] = curves.groupby(["cell", "pin", "polarity"]).width_ns.max()
    f = fits.groupby(["cell", "pin", "polarity"]).agg(
        flat=("flat", "all"), static_v=("static_v", lambda v: " ".join("-" if pd.isna(x) else f"{x:.3f}" for x in v)),
        worst_gap_mv=("gap_mv", lambda v: v.abs().max()))
    table = n.join(f).reset_index()
    c = checks.groupby(["cell", "pin", "polarity"]).agg(
        checked=("mid_ns", "nunique"), worst_miss_pct=("err_pct", lambda e: e.abs().max()),
        check_sims=("sims", "sum")).round(3) if len(checks) else None
    if c is not None:  # the reading's overshoot at the midpoints kept out of the axis (its final intervals)
        kept = checks[~checks.added].groupby(["cell", "pin", "polarity"]).table_over_mv.max().rename("final_over_mv")
        c = c.join(kept)
        table = table.merge(c.reset_index(), on=["cell", "pin", "polarity"], how="left")
    flat_at = fits[fits.flat & fits.static_v.notna()].groupby("cell").widest_ns.max()
    lines = ["## Noise-table width axes", "",
             "Each table's held states share one axis: the cell's 10-point log grid, then wider by 4x (every "
             "table to at least 64x, by direct runs) until every state's widest height is within 1 mV of its "
             "static threshold (a DC sweep of the pin from the held branch, its crossing confirmed in 0.1 mV "
             "points; where glitches flip but the sweep holds, the lowest round trip out and back that "
             "crosses; noise/static.py; `-` where it holds to the ceiling, and then the curve must be "
             "immune there too; at most 16 384x the grid's widest; beyond 64x a state already flat is not run "
             "again: it takes the lower of its widest height and its static threshold, counted in `static`), "
             "then the geometric midpoint of each interval bisected (an interval where every state's two "
             "heights lie within 1 mV is decided by them: a curve does not rise with width) and added "
             "where log-linear interpolation missed a state's direct height by more than 1 % (and 1 mV), "
             "or where the table's log-linear reading (the lowest height over the states at each end) "
             "stood more than 1 mV above the lowest direct height there; an added midpoint's halves are "
             "checked in turn. `checked` = midpoints bisected, `worst_miss_pct` = the largest "
             "interpolation miss found at one (before it was added), `check_sims` = their ngspice runs, "
             "`final_over_mv` = the largest overshoot of the written table's reading at the midpoints of "
             "its final intervals (negative: under the truth). "
             "`worst_gap_mv` = the widest height minus the static threshold.", "",
             md_table(table), "",
             "Where the curves are flat (the widest width any state of the cell needed to come within "
             "1 mV of its static threshold): " + (", ".join(f"{cell} {w:g} ns" for cell, w in flat_at.items())
                                                   or "no finite static threshold") + ".", ""]
    return "\n".join(lines)


def _monotone(curves: pd.DataFrame) -> list[str]:
    """Where a curve rises with width by more than the bisection tolerance."""
    bad = []
    for (cell, pin, state), d in curves.groupby(["cell", "pin", "state"], sort=False):
        h = d.sort_values("width_ns").height_v.fillna(float("inf")).to_numpy()
        w = d.sort_values("width_ns").width_ns.to_numpy()
        bad += [f"- {cell} {pin} {state}: {h[k]:.3f} V at {w[k]:.3g} ns, {h[k + 1]:.3f} V at {w[k + 1]:.3g} ns"
                for k in range(len(h) - 1) if h[k + 1] > h[k] + 1e-3]
    head = ["### Monotonicity", "", "Every curve should be non-increasing in width (a wider glitch "
            "needs no more height)."]
    return head + ([""] + bad if bad else ["All curves are monotone within 1 mV."]) + [""]


def _settling(curves: pd.DataFrame) -> list[str]:
    """Settle-window evidence: how long the output took to settle at 1 mV above threshold."""
    rec = curves.recovery_ns.dropna()
    if rec.empty:
        return []
    worst = curves.loc[curves.recovery_ns.idxmax()]
    q = rec.quantile([0.5, 0.9]).to_numpy()
    return ["### Settle window", "",
            f"At each bisected threshold (1 mV above it) the output's last VDD/2 crossing came "
            f"{q[0]:.2f} ns (median), {q[1]:.2f} ns (90 %) and at most {rec.max():.2f} ns after the "
            f"glitch ended ({worst.cell} {worst.pin} {worst.state} at {worst.width_ns:.3g} ns), over "
            f"{len(rec)} thresholds. A run from the held state ends at a breakpoint once decided, else "
            f"{HELD_WINDOW_S * 1e9:.1f} ns after the glitch, and an undecided one is rerun with "
            f"{UNDECIDED_RERUN * HELD_WINDOW_S * 1e9:.1f} ns (the reference path's window: {WINDOW_S * 1e9:.1f} ns).", ""]


def write_report(out: Path, sections: list[str]) -> Path:
    path = out / "report.md"
    write_text(path, "# wunoise study report\n\n" + "\n\n".join(sections) + "\n")
    return path


# --- screening rules -------------------------------------------------------------------------

PAPER_TABLE1 = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "domino_table1.txt"


def paper_table1(path: Path = PAPER_TABLE1) -> pd.DataFrame:
    """The paper's Table 1 as printed (fixture copied by tests/fixtures/fetch.sh), one row per
    model and quantity; the text holds the table twice, identical rows collapse."""
    rows: dict[str, list[str]] = {}
    header: list[str] = []
    model = ""
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.split("\t") if c.strip()]
        if not cells:
            continue
        if cells[0] == "keeper size":
            header = cells[1:]
        elif cells[0].startswith("No. of true violation"):
            rows["true violations"] = cells[1:]
        elif len(cells) >= 2 and cells[1] in ("#viol", "%con"):
            model = cells[0]
            rows[f"{model} {cells[1]}"] = cells[2:]
        elif cells[0] in ("#viol", "%con") and model:
            rows[f"{model} {cells[0]}"] = cells[1:]
    if not header or "true violations" not in rows:
        raise ValueError(f"{path} does not hold the paper's Table 1")
    return pd.DataFrame([[k, *v] for k, v in rows.items()], columns=["keeper size", *header])


def rule_error_figure(errors: pd.DataFrame, cell: str, path: Path) -> Path:
    """One panel per rule: histogram of predicted critical height minus the bisected height
    at every width of every pin/state curve of the cell, stacked by pin."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt


    e = errors[errors.cell == cell]
    names = [r for r in (*RULES, TABLE_RULE) if r in set(errors.rule)]
    fig, axes = plt.subplots(1, len(names), figsize=(5 * len(names), 3.6), sharey=True)
    finite = e.error_v[e.error_v.abs() < float("inf")].dropna()
    lo, hi = (finite.min(), finite.max()) if len(finite) else (-1.0, 1.0)
    bins = list(pd.interval_range(lo - 1e-6, hi + 1e-6, periods=30).left) + [hi + 1e-6]
    for ax, rule in zip(axes, names):
        r = e[e.rule == rule]
        pins = sorted(r.pin.unique())
        data = [r[(r.pin == p)].error_v.replace([float("inf")], float("nan")).dropna() for p in pins]
        ax.hist(data, bins=bins, stacked=True, label=pins)
        immune = int(r.true_height_v.isna().sum())
        never = int((r.predicted_v == float("inf")).sum())
        ax.axvline(0.0, color="k", lw=0.8)
        ax.set_title(f"{RULE_TITLES[rule]}\n({immune} widths immune in truth, {never} never flagged: not shown)",
                     fontsize=9)
        ax.set_xlabel("predicted - true critical height (V)")
    axes[0].set_ylabel("widths (all pins and states)")
    axes[-1].legend(title="pin", fontsize=8)
    return save_figure(fig, path, f"{cell}: rule error, < 0 = conservative at that width", 110)


def rules_section(out: Path, figures: dict[str, Path]) -> str:
    """Table-1-shaped summary per cell beside the paper's, per-pin tables, histograms, misses;
    from rules.csv, devices.csv and missed.csv in out/."""

    scored, devices = pd.read_csv(out / "rules.csv"), pd.read_csv(out / "devices.csv")
    missed = pd.read_csv(out / "missed.csv")
    summary = cell_summary(scored)
    lines = ["## Screening rules against the true violations", "",
             "Three rules of the DOMINO noise model paper, and wunoise's own noise tables as a fourth "
             f"(`{TABLE_RULE}`: a shape is flagged when its height exceeds the table at its width, read linearly "
             "in log width as playback reads it), on the same evaluation shapes "
             "(docs/screening-rules.md). #viol = shapes a rule flags (x), true viol = shapes whose output "
             "switched (y), %con = 100(x-y)/y, missed = true violations the rule did not flag (for the tables: "
             "a place where the table is above the truth, i.e. unsafe). Where y = 0 "
             "%con is undefined (empty) and every flag is a false alarm.", "",
             "### Per cell (Table 1 shape)", "", md_table(summary), "",
             "The paper's Table 1 (DOMINO inverter, 180 nm, 4500 shapes per keeper size), for orientation only:",
             "", md_table(paper_table1()), ""]
    for cell in summary.cell:
        s = scored[scored.cell == cell].copy()
        s["con_pct"] = s.con_pct.map(lambda v: "" if pd.isna(v) else f"{v:.1f}")
        wide = s.pivot_table(index=["pin", "state"], columns="rule", values=["viol", "con_pct", "missed"],
                             aggfunc="first")
        wide.columns = [f"{r} {q}" for q, r in wide.columns]
        t = s.groupby(["pin", "state"]).true_viol.first()
        table = wide.join(t).reset_index()
        d = devices[devices.cell == cell][["pin", "state", "attack_path", "rule_node", "reader", "keeper",
                                            "vth_v", "gm_s", "c_d_f", "nm_inv_v", "i_k_max_a", "v_il_v", "v_ih_v"]]
        lines += [f"### {cell}", "", f"![rule errors]({figures[cell].relative_to(out)})", "",
                  md_table(table), "", "Device sweeps (devices.csv):", "",
                  md_table(d.round({"vth_v": 3, "nm_inv_v": 3, "v_il_v": 3, "v_ih_v": 3}).map(
                      lambda v: f"{v:.3g}" if isinstance(v, float) and abs(v) < 1e-3 and v != 0 else v)), ""]
        m = missed[missed.cell == cell]
        mt = m[m.rule == TABLE_RULE]
        if len(mt) and "critical_v" in mt:
            over = 100 * (mt.critical_v - mt.height_v) / mt.height_v
            lines += [f"wunoise's tables missed {len(mt)} flipping shapes: there the table was above the shape by at most "
                      f"{over.max():.2f} % ({1e3 * (mt.critical_v - mt.height_v).max():.1f} mV), within the "
                      f"axis's 1 % interpolation bound and the 1 mV bisection step where it is <= 1 %.", ""]
        if len(m):
            lines += [f"Missed true violations ({len(m)}, all listed in missed.csv):", "",
                      md_table(m.groupby(["pin", "state", "rule"]).agg(
                          n=("width_ns", "size"), width_ns_min=("width_ns", "min"), width_ns_max=("width_ns", "max"),
                          height_v_min=("height_v", "min"), height_v_max=("height_v", "max")).reset_index()), ""]
        else:
            lines += ["No rule missed a true violation of this cell.", ""]
    return "\n".join(lines)


def liberty_section(out: Path) -> str:
    """The Liberty checks: tools, noise playback, arc playback, clock-to-output vs the kit."""
    import json

    verdicts = json.loads((out / "checks.json").read_text())
    lines = ["## Liberty and its checks", "",
             f"Libraries in `{out / 'liberty'}`. Each check below ran on them in this study.", "",
             "| check | verdict | problems |", "|---|---|---|"]
    for name, v in verdicts.items():
        lines.append(f"| {name} | {'ok' if v['ok'] else 'FAILED'} | {'; '.join(v['problems'][:5])} |")
    for name, v in verdicts.items():  # a check's own figures (the timed paths')
        if v.get("detail"):
            lines += ["", f"{name}:", "", *(f"- {line}" for line in v["detail"])]
    lines += ["", kit_accuracy_section(out)]
    left = pd.read_csv(out / "liberty" / "left_out.csv")
    if len(left) and (left.what == "cell").any() and not (out / "arc_playback.csv").is_file():
        return "\n".join(lines + ["No cell is in the library: nothing was played back.", ""])
    arcs = pd.read_csv(out / "arc_playback.csv")
    values = arcs[arcs.table != "timing_sense"].copy()
    # a delay's error is relative (%), a constraint's absolute (ps): each row has one of them
    for col in ("err_pct", "err_ps"):
        values[col] = values[col].abs() if col in values else float("nan")
    worst = values.groupby(["cell", "arc"]).agg(points=("point", "nunique"), err_pct=("err_pct", "max"),
                                                err_ps=("err_ps", "max")).round(2).reset_index()
    worst.columns = ["cell", "arc", "points", "worst |err| %", "worst |err| ps"]
    lines += ["", "### Timing tables played back off the grid", "",
              "Each delay arc re-simulated and each constraint table bisected at points off the grid in "
              "both axes (first, last and middle intervals, fractions 0.3 and 0.7) and compared with "
              "the table's bilinear interpolation; the timing_sense checked against the simulated "
              "output move.", "", md_table(worst), ""]
    for extra in (out / "playback.md", out / "liberty" / "clock_to_q.md"):
        if extra.is_file():
            lines += [extra.read_text().replace("\n## ", "\n### ").replace("## ", "### ", 1), ""]
    return "\n".join(lines)


def kit_accuracy_section(out: Path) -> str:
    """Every table against the kit's (kit_accuracy.csv): the worst table of each cell and kind,
    and what the library leaves out (liberty/left_out.csv)."""
    acc = pd.read_csv(out / "kit_accuracy.csv")
    left = pd.read_csv(out / "liberty" / "left_out.csv")
    acc["kind"] = acc.table.map(lambda t: "constraint" if t.endswith("constraint") else "delay/transition")
    rows = []
    for (cell, kind), g in acc.groupby(["cell", "kind"], sort=False):
        w = g.loc[g.median_ratio.idxmax()]
        err = (f"{w.median_abs_err_ps:.1f} ps" if kind == "constraint" else f"{100 * w.median_abs_rel_err:.1f} %")
        rows.append({"cell": cell, "tables": kind, "n": len(g), "worst table": f"{w.arc} {w.table}",
                     "its median |err|": err, "of its bound": round(float(w.median_ratio), 2),
                     "misses": int((~g.ok.astype(bool)).sum())})
    lines = ["### Every table against the kit's tables", "",
             f"Median over each table's points of |ours - kit| / allowed; allowed = {100 * acc.bound.iloc[0]:g} % of "
             "the kit's value (constraints: or the floor, that bound times the cell's smallest clock-to-output "
             "delay in the kit's tables, whichever is larger). A table whose median exceeds 1 misses "
             "(timing/accuracy.py).", "", md_table(pd.DataFrame(rows)), ""]
    if left.empty:
        lines += ["Nothing is left out of the library.", ""]
    else:
        lines += ["Left out of the library (until it passes; listed in UNMET.md):", ""]
        lines += [f"- {r.cell} ({'the cell' if r.what == 'cell' else f'{r.arc} {r.table}'}): {r.reason}"
                  for r in left.itertuples()] + [""]
    return "\n".join(lines)


PROFILE_FILES = ("truth", "rules", "timing", "playback", "checks")  # in the order a study runs them


def profile_section(out: Path) -> str:
    """The run's profile (sim/profile.py): per stage its runs, analysis and wall time and their
    ratio; per glitch-width decade the runs and analysis of the stages that bisect glitches."""
    frames = [pd.read_csv(out / f"profile_{k}.csv") for k in PROFILE_FILES if (out / f"profile_{k}.csv").is_file()]
    if not frames:
        raise FileNotFoundError(f"no profile_*.csv in {out}: no stage of a study ran there")
    df = pd.concat(frames, ignore_index=True)
    stages = df[df.cell == "all"].drop(columns=["cell", "width_decade"])
    decades = df[(df.cell != "all") & (df.width_decade != "-")].groupby(["stage", "width_decade"], sort=False)[
        ["runs", "hits", "analysis_s"]].sum().reset_index()
    total = stages.analysis_s.sum()
    lines = ["## Profile", "",
             "Per stage: ngspice runs (cache hits apart), their analysis time, the stage's wall time and "
             "`ratio` = wall / (analysis / jobs) (1.0: every worker in ngspice all the stage long). "
             f"Analysis in all: {total:.0f} s, {total / 60 / max(stages.jobs.max(), 1):.1f} min on "
             f"{stages.jobs.max()} fully used workers.", "", md_table(stages), ""]
    if len(decades):
        lines += ["Glitch decks per width decade (the base width of the triangle):", "", md_table(decades), ""]
    return "\n".join(lines)

