"""reports/views.md: the extracted view against the plain one and the kit, from the two views'
study outputs (flows/views.py compares them and judges the ring bound): timing tables, immunity
curves, rule conservatism, checks, ring periods and the keeper sweep."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..files import InputError, copy_file, read_csv, write_text
from ..flows.study import StudyConfig, read_accuracy
from ..flows.views import (RING_BOUND_PCT, checks_table, curve_frame, keeper_effects, keeper_scaling, ring_table,
                           timing_frame)
from ..liberty.checks import CheckResult
from ..timing.accuracy import BOUND
from .markdown import md_table, save_figure


# --- timing: plain, extracted and the kit's tables --------------------------------------------

def _med_worst(s: pd.Series) -> tuple[float, float]:
    return float(s.abs().median()), float(s.iloc[int(np.argmax(s.abs().to_numpy()))])


def timing_tables(df: pd.DataFrame) -> tuple[pd.DataFrame, pd.DataFrame]:
    """Per cell/arc/table and per cell: median |err| and the signed worst of each comparison."""
    cols = ("plain_vs_kit_pct", "ext_vs_kit_pct", "ext_vs_plain_pct")

    def summary(g: pd.DataFrame) -> pd.Series:
        out = {}
        for c in cols:
            med, worst = _med_worst(g[c])
            name = c.removesuffix("_pct")
            out[f"{name} median abs %"], out[f"{name} worst %"] = round(med, 1), round(worst, 1)
        out["points"] = len(g)
        return pd.Series(out)

    per_arc = df.groupby(["cell", "arc", "table"], sort=False).apply(summary, include_groups=False).reset_index()
    delays = df[df.table.isin(("cell_rise", "cell_fall"))]
    per_cell = delays.groupby("cell", sort=False).apply(summary, include_groups=False).reset_index()
    for t in (per_arc, per_cell):
        t["points"] = t["points"].astype(int)
    return per_arc, per_cell


def timing_figure(df: pd.DataFrame, path: Path) -> Path:
    """Per cell: histograms of the cell_rise/cell_fall error against the kit, plain and extracted."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cells = list(dict.fromkeys(df.cell))
    fig, axes = plt.subplots(2, (len(cells) + 1) // 2, figsize=(4 * ((len(cells) + 1) // 2), 6), squeeze=False)
    d = df[df.table.isin(("cell_rise", "cell_fall"))]
    bins = np.linspace(-20, 60, 41)
    for ax, cell in zip(axes.flat, cells):
        g = d[d.cell == cell]
        ax.hist(g.plain_vs_kit_pct.clip(-20, 60), bins=bins, alpha=0.6, label="plain - kit")
        ax.hist(g.ext_vs_kit_pct.clip(-20, 60), bins=bins, alpha=0.6, label="extracted - kit")
        ax.axvline(100 * BOUND["extracted"], color="k", lw=0.8, ls=":")
        ax.set_title(cell, fontsize=9)
        ax.set_xlabel("(ours - kit) / kit, %")
    for ax in list(axes.flat)[len(cells):]:
        ax.axis("off")
    axes.flat[0].legend(fontsize=8)
    return save_figure(fig, path, "cell_rise/cell_fall against the kit's tables: plain and extracted views", 90)


def gate_lines(plain: Path, ext: Path) -> list[str]:
    """Per view: the tables that miss the kit-table bound, and the cells left out of its library."""
    lines = []
    for view, d in (("plain", plain), ("extracted", ext)):
        acc = read_accuracy(d)
        left = pd.read_csv(d / "liberty" / "left_out.csv")
        cells = list(dict.fromkeys(left[left.what == "cell"].cell))
        tables = left[left.what == "table"]
        lines.append(f"- {view}: {int((~acc.ok).sum())} of {len(acc)} tables miss; cells left out: "
                     f"{', '.join(cells) or 'none'}; tables left out: "
                     f"{', '.join(f'{r.cell} {r.arc} {r.table}' for r in tables.itertuples()) or 'none'}.")
    return lines


# --- immunity curves -------------------------------------------------------------------------

def curve_table(df: pd.DataFrame) -> pd.DataFrame:
    def summary(g: pd.DataFrame) -> pd.Series:
        c = g[g.compared]
        finite = c.change_pct.dropna()
        med, worst = _med_worst(finite) if len(finite) else (np.nan, np.nan)
        return pd.Series({"points": len(c), "both finite": len(finite), "median abs change %": round(med, 2),
                          "worst change %": round(worst, 2),
                          "immune in one view only": int((np.isinf(c.plain_v) != np.isinf(c.extracted_v)).sum()),
                          "outside the extracted span": int((~g.compared).sum())})
    out = df.groupby(["cell", "pin", "polarity"], sort=False).apply(summary, include_groups=False).reset_index()
    counts = ["points", "both finite", "immune in one view only", "outside the extracted span"]
    out[counts] = out[counts].astype(int)
    return out


def curve_figure(plain: Path, extracted: Path, cell: str, path: Path) -> Path:
    """Per pin: the lowest critical height over the pin's states per polarity, both views."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    views = {"plain": pd.read_csv(plain / "curves.csv"), "extracted": pd.read_csv(extracted / "curves.csv")}
    pins = list(dict.fromkeys(views["plain"][views["plain"].cell == cell].pin))
    fig, axes = plt.subplots(1, len(pins), figsize=(3.2 * len(pins), 3.2), squeeze=False)
    for ax, pin in zip(axes.flat, pins):
        for (name, c), style in zip(views.items(), ("-", "--")):
            g = c[(c.cell == cell) & (c.pin == pin) & ~c.immune_within_rail.astype(bool)]
            for pol, gp in g.groupby("polarity"):
                low = gp.groupby("width_ns").height_v.min()
                ax.plot(low.index, low.values, style, marker=".", label=f"{name} {pol}")
        ax.set_xscale("log")
        ax.set_title(pin, fontsize=9)
        ax.set_xlabel("width (ns)")
        ax.set_ylabel("critical height (V)")
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=7)
    return save_figure(fig, path, f"{cell}: immunity curves, plain (solid) and extracted (dashed)", 90)


# --- rules ------------------------------------------------------------------------------------

def rules_table(plain: Path, extracted: Path) -> pd.DataFrame:
    """Per cell and rule, both views: violations flagged, true violations, %con, missed."""
    out = []
    for view, d in (("plain", plain), ("extracted", extracted)):
        r = read_csv(d / "rules.csv", numbers=("viol", "true_viol", "missed", "n_shapes"), texts=("cell", "rule"))
        g = r.groupby(["cell", "rule"], sort=False).agg(viol=("viol", "sum"), true_viol=("true_viol", "sum"),
                                                       missed=("missed", "sum"), shapes=("n_shapes", "max")).reset_index()
        g["con_pct"] = (100 * (g.viol - g.true_viol) / g.true_viol.where(g.true_viol > 0)).round(1)
        out.append(g.assign(view=view))
    df = pd.concat(out)
    keys = ("shapes", "true_viol", "con_pct", "missed")
    wide = df.pivot_table(index=["cell", "rule"], columns="view", values=list(keys), sort=False)
    wide.columns = [f"{v} {k}" for k, v in wide.columns]
    wide = wide[[f"{v} {k}" for v in ("plain", "extracted") for k in keys]].reset_index()
    ints = [c for c in wide.columns if c.endswith(("shapes", "true_viol", "missed"))]
    wide[ints] = wide[ints].astype(int)
    return wide


# --- keeper sweep in the extracted view ---------------------------------------------------------

def keeper_lines(out: Path, plain: Path, ext: Path, figs: Path, report: Path) -> list[str]:
    scaling = keeper_scaling(out, ext)
    if scaling is None:
        return ["## Keeper sweep in the extracted view", "", f"Not in this report: no {ext / 'keeper_sweep.csv'} "
                "(`wunoise keeper-sweep --view extracted`).", ""]
    cells, points = list(dict.fromkeys(scaling.cell)), sorted(dict.fromkeys(scaling.point))
    effects = [e for e in (keeper_effects(plain, "plain", cells, points), keeper_effects(ext, "extracted", cells, points))
               if e is not None]
    lines = ["## Keeper sweep in the extracted view (`wunoise keeper-sweep --view extracted`)", "",
             "The keepers are what the graph analysis (`kit/topology.py`, `kit.variants.keeper_devices`) finds on the "
             "extracted netlist under magic's names; a keeper point scales every finger of them. Measured from the "
             "netlist each point ran (`out/extracted/keeper/<point>/netlist.spice`) against the extracted cell: the "
             "W and L factor of every keeper finger, and how many other devices changed W or L.", "",
             md_table(scaling), "",
             "What the keeper does (each view's own sweep where it ran, same cells and points): clock-to-Q of wunoise's "
             "NLDM arc at the middle slew and load; true violations among the fixed shapes (drawn once from the "
             "w1_l1 curve, judged at every point); the lowest bisected critical height at the widest grid width "
             "w_ref over the swept states; the change of every critical height against w1_l1 where both are finite.",
             "", md_table(pd.concat(effects)), ""]
    for cell in cells:
        src = ext / "keeper" / "figures" / f"keeper_{cell}.png"
        if src.is_file():
            dst = figs / f"views_keeper_{cell}.png"
            copy_file(src, dst)
            lines += [f"![{cell} keeper sweep, extracted]({dst.relative_to(report.parent)})", ""]
    return lines


def views_report(out: Path, report: Path) -> tuple[dict, list[CheckResult]]:
    """reports/views.md and its figures from out/ (plain) and out/extracted/; returns the
    figures and the checks (flows/verdicts.py): both views' checks.json verdicts and the ring
    bound. A missing or garbled input raises, naming the file, before the report is written."""
    plain, ext = StudyConfig(out=out).corner_dir, StudyConfig(out=out, view="extracted").corner_dir
    figs = report.parent / "figures"
    # every input read and checked before anything is drawn or written
    timing = timing_frame(plain, ext)
    curves = curve_frame(plain, ext)
    finite = curves[curves.compared].change_pct.dropna()
    if finite.empty:
        raise InputError(f"no curve point finite in both {plain / 'curves.csv'} and {ext / 'curves.csv'}")
    checks, results = checks_table(plain, ext)
    rules = rules_table(plain, ext)
    rings, ring_check = ring_table(plain, ext)
    results.append(ring_check)
    gate = gate_lines(plain, ext)
    per_arc, per_cell = timing_tables(timing)
    delays = timing[timing.table.isin(("cell_rise", "cell_fall"))]
    med = {k: float(delays[k].abs().median()) for k in ("plain_vs_kit_pct", "ext_vs_kit_pct", "ext_vs_plain_pct")}
    matches = "plain" if med["plain_vs_kit_pct"] < med["ext_vs_kit_pct"] else "extracted"
    extraction_csv = ext / "extraction.csv"
    lines = ["# Extracted layout views against the plain netlists and the kit's tables", "",
             "Written by `wunoise views` from `out/` (plain view: the kit's schematic netlists) and "
             "`out/extracted/` (magic-extracted, netgen-LVS-checked layout netlists with every parasitic "
             "capacitance), both at typ (mos_tt, the shipped typ header's 1.2 V, 25 C). Every number is from "
             "wunoise's own ngspice runs; the kit's tables are read for comparison only.", ""]
    if extraction_csv.is_file():
        lines += ["## Extraction and LVS per cell (`wunoise extract`)", "",
                  "magic 8.3 (`wunoise/tools/tcl/extract_cell.tcl`, the kit's magicrc, C only), netgen LVS "
                  "against the kit's netlist with the kit's setup (W/L checked). `extract_s`: magic and netgen "
                  "wall time when the cache entry was made. Parallel fingers are merged for the graph "
                  "analysis (`merged_devices`).", "", md_table(pd.read_csv(extraction_csv)), ""]
    else:  # a report section of a run the views need not have (the study extracts through its cache)
        lines += ["## Extraction and LVS per cell", "", f"Not in this report: no {extraction_csv} (`wunoise extract`).",
                  ""]
    lines += ["## Delay tables: plain, extracted and the kit", "",
              "Every point of the 7x7 cell_rise/cell_fall and transition tables of every arc; "
              "err = (ours - kit) / kit and (extracted - plain) / plain, in %. Median of |err|, worst signed.", "",
              f"Over all cell_rise/cell_fall points of the cells characterised in both views "
              f"({', '.join(dict.fromkeys(timing.cell))}): median |plain - kit| "
              f"{med['plain_vs_kit_pct']:.1f} %, median |extracted - kit| {med['ext_vs_kit_pct']:.1f} %, median "
              f"|extracted - plain| {med['ext_vs_plain_pct']:.1f} %. **The kit's tables match the {matches} "
              f"view**: measured as the smaller median |ours - kit| of the two views over the same points, "
              f"cell by cell below.", "",
              "The kit-table gate of each view's study (timing/accuracy.py; kit_accuracy.csv): every delay, "
              "transition and constraint table's median error against the kit's, bound "
              f"{100 * BOUND['plain']:g} % (plain) and {100 * BOUND['extracted']:g} % (extracted); what misses is "
              "left out of that view's library:", "", *gate, "",
              "Per cell over its cell_rise/cell_fall points:", "",
              md_table(per_cell), "", f"![timing]({timing_figure(timing, figs / 'views_timing.png').relative_to(report.parent)})",
              "", "Per arc and table:", "", md_table(per_arc), ""]
    lines += ["## Immunity curves, plain against extracted", "",
              "Each plain curve point (bisected critical height per width) against the extracted curve of the "
              "same pin and state, interpolated linearly in log(width) between the extracted curve's widths "
              "(the grids differ: each comes from its view's slowest edge). change = (extracted - plain) / plain. "
              f"{int((~curves.compared).sum())} plain points lie outside the extracted curve's width span and are "
              "not compared (counted per pin below).",
              "", f"Over {len(finite)} points finite in both views: median |change| {finite.abs().median():.2f} %, "
              f"worst {finite.iloc[int(np.argmax(finite.abs().to_numpy()))]:+.2f} %.", "",
              md_table(curve_table(curves)), ""]
    for cell in dict.fromkeys(curves.cell):
        fig = curve_figure(plain, ext, cell, figs / f"views_curves_{cell}.png")
        lines += [f"![{cell}]({fig.relative_to(report.parent)})", ""]
    lines += ["## Screening rules in both views", "",
              "Per cell and rule over every pin, state and evaluation shape: shapes per pin-state, true "
              "violations, %con = 100 (flagged - true) / true, and true violations the rule missed.", "",
              md_table(rules), "", "## Checks in both views", "", md_table(checks), ""]
    worst = float(max(rings.err_pct_plain.abs().max(), rings.err_pct_ext.abs().max())) if len(rings) else np.nan
    lines += ["## Ring periods: OpenSTA on each view's Liberty against ngspice of the ring in that view", "",
              "`wunoise ro --lib` with each view's merged Liberty and wunoise's sg13g2_inv_1 characterised in the "
              "same view (extracted too); ngspice runs the ring with that view's subckts. "
              f"Worst |err| {worst:.2f} % (bound {RING_BOUND_PCT:g} % on every ring of each view's ro.csv: "
              f"{'met' if ring_check.ok else 'NOT met: ' + '; '.join(ring_check.problems)}).",
              "", md_table(rings), ""]
    lines += keeper_lines(out, plain, ext, figs, report)
    write_text(report, "\n".join(lines))
    figures = {"median_plain_vs_kit_pct": med["plain_vs_kit_pct"], "median_ext_vs_kit_pct": med["ext_vs_kit_pct"],
               "median_ext_vs_plain_pct": med["ext_vs_plain_pct"], "kit_matches": matches,
               "curve_median_abs_change_pct": float(finite.abs().median())}
    return figures, results
