"""The extracted view against the plain one and the kit: `wunoise extract` (extraction and LVS
per cell, out/extracted/extraction.csv) and what `wunoise views` compares (report/views.py writes
reports/views.md from it): both views' timing points and immunity curves side by side, their
checks, the ring bound and the keeper sweep's scaling and effects; its checks, both views'
checks.json verdicts and the ring bound, are listed in flows/verdicts.py.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..files import InputError, copy_file, read_csv
from ..kit.extract import extraction, view_cells
from ..kit.netlist import Subckt, parse_subckts, read_cells
from ..kit.pdk import find_kit
from ..kit.topology import Topology
from ..kit.variants import KeeperPoint, keeper_devices
from ..liberty.checks import CheckResult
from ..timing.conventions import DELAY_TABLES
from .curves import height_at, read_curves
from .study import StudyConfig, write_csv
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


# --- checks, rings ----------------------------------------------------------------------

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
