"""The extracted view against the plain one and the kit: `wunoise extract` (extraction and LVS
per cell, out/extracted/extraction.csv) and `wunoise views` (reports/views.md from the two
views' study outputs: timing tables, immunity curves, rule conservatism, checks, ring periods;
its checks, both views' checks.json verdicts and the ring bound, are listed in flows/verdicts.py).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..files import InputError, copy_file, read_csv, write_text
from ..kit.extract import extraction, view_cells
from ..kit.netlist import Subckt, parse_subckts, read_cells
from ..kit.pdk import find_kit
from ..kit.topology import Topology
from ..kit.variants import KeeperPoint, keeper_devices
from ..liberty.checks import CheckResult
from ..report import md_table, save_figure
from ..timing.conventions import DELAY_TABLES
from ..timing.accuracy import BOUND
from .curves import height_at, read_curves
from .study import StudyConfig, read_accuracy, write_csv
from .verdicts import read_checks

RING_BOUND_PCT = 10.0  # OpenSTA ring period against ngspice in each view
TIMING_BINS_PCT = (-np.inf, -25, -10, -5, -2, 2, 5, 10, 25, np.inf)


def run_extract(cfg: StudyConfig) -> pd.DataFrame:
    """Every cell extracted and LVS-checked (or read from the cache); the netlists copied to
    out/extracted/netlists/, one row per cell in out/extracted/extraction.csv."""
    kit = find_kit()
    rows = []
    folder = StudyConfig(out=cfg.out, view="extracted").view_dir
    for cell, ref in read_cells(kit, cfg.cells).items():
        ex = extraction(kit, ref, cfg.cache_dir)
        copy_file(ex.folder / f"{cell}.spice", folder / "netlists" / f"{cell}.spice")
        rows.append({"cell": cell, "lvs": ex.lvs, "extract_s": ex.extract_s, "kit_devices": len(ref.devices),
                     "extracted_devices": len(ex.subckt.devices), "merged_devices": len(Topology(ex.subckt).devices),
                     "capacitors": len(ex.subckt.caps), "total_c_ff": round(ex.total_c_f * 1e15, 3)})
    df = pd.DataFrame(rows)
    write_csv(df, folder / "extraction.csv")
    return df


# --- timing: plain, extracted and the kit's tables --------------------------------------------

def timing_frame(plain: Path, extracted: Path) -> pd.DataFrame:
    """Delay and transition points of both views' timing_vs_shipped.csv side by side, in %."""
    keys = ["cell", "arc", "table", "i", "j"]
    p, e = (read_csv(d / "timing_vs_shipped.csv", numbers=("i", "j", "ours", "shipped", "rel_err"),
                     texts=("cell", "arc", "table")) for d in (plain, extracted))
    df = p.merge(e, on=keys, suffixes=("_plain", "_ext"))
    df = df[df.table.isin(DELAY_TABLES)].copy()
    if df.empty:
        raise KeyError(f"no common delay table in {plain} and {extracted}: run both views' timing")
    df["shipped"] = df.shipped_plain
    df["plain_vs_kit_pct"] = 100 * df.rel_err_plain
    df["ext_vs_kit_pct"] = 100 * df.rel_err_ext
    df["ext_vs_plain_pct"] = 100 * (df.ours_ext - df.ours_plain) / df.ours_plain
    return df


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

def curve_frame(plain: Path, extracted: Path) -> pd.DataFrame:
    """Each plain curve point against the extracted curve of the same pin/state at that width
    (linear in log(width) between the extracted curve's points; an immune height is inf).
    A plain width outside the extracted curve's span (narrower than its narrowest or wider
    than its widest: the two views' grids and axes end at different widths) has no extracted
    height to compare with: its row has compared False and no extracted_v. Every input is
    checked by read_curves, so a gap inside a curve is an error, never a skipped point."""
    p, e = read_curves(plain), read_curves(extracted)
    rows = []
    for (cell, pin, state), g in p.groupby(["cell", "pin", "state"], sort=False):
        ge = e[(e.cell == cell) & (e.pin == pin) & (e.state == state)]
        if ge.empty:
            raise KeyError(f"{extracted / 'curves.csv'} has no curve for {cell} {pin} {state}")
        lo, hi = ge.width_ns.min(), ge.width_ns.max()
        for r in g.itertuples():
            h_plain = np.inf if r.immune_within_rail else float(r.height_v)
            inside = lo * (1 - 1e-9) <= r.width_ns <= hi * (1 + 1e-9)
            h_ext = height_at(ge, min(max(r.width_ns, lo), hi)) if inside else np.nan
            change = 100 * (h_ext - h_plain) / h_plain if np.isfinite(h_ext) and np.isfinite(h_plain) else np.nan
            rows.append({"cell": cell, "pin": pin, "state": state, "polarity": r.polarity, "width_ns": r.width_ns,
                         "compared": bool(inside), "plain_v": h_plain, "extracted_v": h_ext, "change_pct": change})
    return pd.DataFrame(rows)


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


# --- rules, checks, rings ----------------------------------------------------------------------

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


def checks_table(plain: Path, extracted: Path) -> tuple[pd.DataFrame, list[CheckResult]]:
    """Each view's checks.json verdicts (every one must be ok) beside the worst playback errors;
    a missing or garbled checks.json, playback.csv or arc_playback.csv is an error naming it."""
    rows, results = [], []
    for view, d in (("plain", plain), ("extracted", extracted)):
        verdicts = read_checks(d / "checks.json", view)
        pb = read_csv(d / "playback.csv", numbers=("err_pct",), flags=("governs",))
        arcs = read_csv(d / "arc_playback.csv", numbers=("err_pct",))
        governing = pb[pb.governs].err_pct
        if governing.isna().all() or arcs.err_pct.isna().all():
            raise InputError(f"{d / 'playback.csv'} or {d / 'arc_playback.csv'}: no error judged")
        row = {"view": view, **{r.name.removeprefix(f"{view} "): "ok" if r.ok else "FAILED" for r in verdicts}}
        # the verdict's points: those that govern a table (the lowest over the states sharing it)
        row["noise playback worst abs err % (governing)"] = round(float(governing.abs().max()), 2)
        row["arc playback worst abs err %"] = round(float(arcs.err_pct.abs().max()), 2)
        rows.append(row)
        results += verdicts
    return pd.DataFrame(rows), results


def read_ro(view_dir: Path) -> pd.DataFrame:
    return read_csv(view_dir / "ro.csv", numbers=("sta_period_ns", "spice_period_ns", "err_pct"),
                    texts=("ring", "keeper"))


def ring_table(plain: Path, extracted: Path) -> tuple[pd.DataFrame, CheckResult]:
    """Ring periods of both views' `wunoise ro` (ro.csv, both needed) side by side, and the
    ring bound: every ring of each view within RING_BOUND_PCT of its ngspice period (a
    non-number fails), and at least one ring in both views."""
    p, e = read_ro(plain), read_ro(extracted)
    df = p.merge(e, on=["ring", "keeper"], suffixes=("_plain", "_ext"))
    df["spice ext/plain"] = (df.spice_period_ns_ext / df.spice_period_ns_plain).round(4)
    problems = [f"{view} {r.ring} ({r.keeper}): err {r.err_pct:+.2f} % beyond {RING_BOUND_PCT:g} %"
                if np.isfinite(r.err_pct) else f"{view} {r.ring} ({r.keeper}): no error (not a number)"
                for view, ro in (("plain", p), ("extracted", e)) for r in ro.itertuples()
                if not abs(r.err_pct) <= RING_BOUND_PCT]
    if df.empty:
        problems.append(f"no ring in both {plain / 'ro.csv'} and {extracted / 'ro.csv'}")
    table = df[["ring", "keeper", "sta_period_ns_plain", "spice_period_ns_plain", "err_pct_plain",
                "sta_period_ns_ext", "spice_period_ns_ext", "err_pct_ext", "spice ext/plain"]]
    return table, CheckResult("ring periods", not problems, tuple(problems), f"{len(p)} plain, {len(e)} extracted")


# --- keeper sweep in the extracted view ---------------------------------------------------------

def keeper_scaling(out: Path, ext: Path) -> pd.DataFrame | None:
    """Per cell, keeper point and storage node of the extracted sweep: the keeper devices the
    graph analysis finds on the extracted netlist, all their fingers, and the W and L factors
    each finger has in the netlist the sweep ran (keeper/<point>/netlist.spice) against the
    extracted cell, with the count of other devices whose W or L changed (0 for a keeper-only
    variant)."""
    if not (ext / "keeper_sweep.csv").is_file():
        return None
    cells = list(dict.fromkeys(pd.read_csv(ext / "keeper_sweep.csv").cell))
    base = view_cells(find_kit(), cells, "extracted", out / "cache")
    rows = []
    for path in sorted((ext / "keeper").glob("*/netlist.spice")):
        point = KeeperPoint.from_label(path.parent.name)
        variant = parse_subckts(path.read_text())
        for cell in cells:
            b, v = _devices(base[cell]), _devices(variant[cell])
            keepers = keeper_devices(base[cell])
            merged = Topology(base[cell]).fingers  # merged device -> its fingers
            mine = {f for fs in keepers.values() for f in fs}
            for node, fingers in keepers.items():
                wf = [v[f].param("w") / b[f].param("w") for f in fingers]
                lf = [v[f].param("l") / b[f].param("l") for f in fingers]
                rows.append({"cell": cell, "point": point.label, "storage node": node,
                             "keeper fingers": " ".join(fingers), "fingers": len(fingers),
                             "devices": sum(1 for fs in merged.values() if set(fs) <= set(fingers)),
                             "W factor": f"{min(wf):.4g}-{max(wf):.4g}", "L factor": f"{min(lf):.4g}-{max(lf):.4g}",
                             "other devices changed": sum(1 for n in b if n not in mine and
                                                          (b[n].param("w"), b[n].param("l")) !=
                                                          (v[n].param("w"), v[n].param("l")))})
    return pd.DataFrame(rows) if rows else None


def _devices(sub: Subckt) -> dict:
    return {d.name: d for d in sub.devices}


def keeper_effects(view_dir: Path, view: str, cells: list[str], points: list[str]) -> pd.DataFrame | None:
    """Per cell and keeper point of one view's sweep: clock-to-Q at the middle slew and load,
    the true violations of the fixed shapes, the lowest critical height at the widest grid
    width, and the change of every critical height against the kit keeper's (both finite)."""
    if not (view_dir / "keeper_sweep.csv").is_file():
        return None
    sweep = pd.read_csv(view_dir / "keeper_sweep.csv")
    margins = pd.read_csv(view_dir / "keeper" / "margins.csv")
    curves = pd.read_csv(view_dir / "keeper" / "curves.csv")
    keys = ["cell", "pin", "state", "width_ns"]
    kit = curves[curves.keeper == KeeperPoint(1.0, 1.0).label]
    rows = []
    for cell in cells:
        for label in points:
            kp = KeeperPoint.from_label(label)
            w, l = kp.w, kp.l
            s = sweep[(sweep.cell == cell) & (sweep.keeper_scale_w == w) & (sweep.keeper_scale_l == l)]
            if s.empty:
                continue
            first = s.iloc[0]
            m = margins[(margins.cell == cell) & (margins.keeper_scale_w == w) & (margins.keeper_scale_l == l)]
            c = curves[(curves.cell == cell) & (curves.keeper == label)].merge(
                kit[kit.cell == cell], on=keys, suffixes=("", "_kit"))
            both = c[~c.immune_within_rail.astype(bool) & ~c.immune_within_rail_kit.astype(bool)]
            change = 100 * (both.height_v - both.height_v_kit) / both.height_v_kit
            rows.append({"view": view, "cell": cell, "point": label, "strength": round(w / l, 3),
                         "clk-to-Q rise ps": round(1e3 * first.clk_to_q_rise_ns, 1),
                         "clk-to-Q fall ps": round(1e3 * first.clk_to_q_fall_ns, 1),
                         "true violations": int(first.true_viol), "shapes": int(first.n_shapes),
                         "lowest height at w_ref V": round(float(m.true_height_v.min()), 4),
                         "w_ref ns": round(float(m.w_ref_ns.iloc[0]), 3),
                         "height change vs w1_l1 median %": round(float(change.median()), 2) if len(change) else np.nan,
                         "min %": round(float(change.min()), 2) if len(change) else np.nan,
                         "max %": round(float(change.max()), 2) if len(change) else np.nan,
                         "immune points": int(c.immune_within_rail.astype(bool).sum()), "points": len(c)})
    return pd.DataFrame(rows) if rows else None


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
