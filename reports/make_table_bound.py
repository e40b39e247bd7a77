"""reports/table_bound.md: the noise tables read as bounds, per cell and corner, from a study's
out/<corner>/ files (curves.csv, width_checks.csv, shapes.csv, devices.csv, rules.csv).

The axis rule of noise/grid.py adds a midpoint where the table's log-linear reading stands more
than TABLE_OVER_V above the lowest direct height there, beside the older MID_TOL_PCT rule (a
state's interpolation missed by more than 1 % and TOL_V). Every midpoint the older rule checked is
checked by the newer one too (it adds a superset), so width_checks.csv holds the older axis as
well: it is replayed here from the log grid and its extensions. "before" is the older axis's
table, "after" the written one, both judged on the same evaluation shapes.

Overshoot: the table's reading at a final interval's geometric midpoint less the lowest direct
height there (mV; negative: under the truth), read log-linearly in width (as wunoise's checks and
the Liberty comment read it) and linearly in width (as a plain Liberty reader may).

    python reports/make_table_bound.py typ=OUT slow=OUT fast=OUT > reports/table_bound.md
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from wunoise.flows.study import StudyConfig, make_setup
from wunoise.liberty.noise_playback import table_curves
from wunoise.liberty.writer import noise_tables
from wunoise.noise import grid, rules
from wunoise.noise.bisection import TOL_V
from wunoise.noise.table import NoiseCurve
from wunoise.flows.curves import read_curves

TABLE = ["cell", "pin", "polarity"]


def _key(x: float) -> float:
    return float(f"{x:.6g}")


def _ends(g: pd.DataFrame, w_ns: float) -> float:
    """The table's value at one of its widths: the lowest height over the states, immune at the ceiling."""
    at = g[np.isclose(g.width_ns, w_ns, rtol=1e-6)]
    h = at.height_v.where(~at.immune_within_rail.astype(bool), at.ceiling_v)
    return float(h.min())


def _overshoot(g: pd.DataFrame, rows: pd.DataFrame, ceil: dict[str, float]) -> tuple[float, float]:
    """(log-linear, linear) reading minus the lowest direct height at one midpoint, mV."""
    r = rows.iloc[0]
    lo, hi, m = r.lo_ns, r.hi_ns, r.mid_ns
    e = (_ends(g, lo), _ends(g, hi))
    direct = min(ceil[s] if pd.isna(d) else d for s, d in zip(rows.state, rows.direct_v))
    log_read = NoiseCurve(np.array([lo, hi]), np.array(e)).at(m)
    lin_read = e[0] + (e[1] - e[0]) * (m - lo) / (hi - lo)
    return 1e3 * (log_read - direct), 1e3 * (lin_read - direct)


def replay(g: pd.DataFrame, checks: pd.DataFrame) -> dict:
    """One table's axis under the older rule and the written one: their final midpoints' overshoot,
    the widths the newer rule added and the runs of the checks only it made."""
    ceil = g.groupby("state").ceiling_v.first().to_dict()
    by_iv = {(_key(lo), _key(hi)): rows for (lo, hi), rows in checks.groupby(["lo_ns", "hi_ns"])}
    one = g[g.state == g.state.iloc[0]]
    axis = sorted(one[one.grid.isin(["base", "extension"])].width_ns)
    todo, old_final, old_added, old_seen = list(zip(axis, axis[1:])), [], set(), set()
    while todo:
        lo, hi = todo.pop()
        rows = by_iv.get((_key(lo), _key(hi)))
        if rows is None:
            if hi / lo < grid.MIN_RATIO:
                continue
            raise ValueError(f"{'/'.join(g.iloc[0][TABLE])}: no check of {lo:g}-{hi:g} ns in width_checks.csv")
        old_seen.add((_key(lo), _key(hi)))
        direct = [ceil[s] if pd.isna(d) else d for s, d in zip(rows.state, rows.direct_v)]
        if any(abs(e) > grid.MID_TOL_PCT and abs(w - d) > TOL_V for e, w, d in zip(rows.err_pct, rows.interp_v, direct)):
            m = float(rows.mid_ns.iloc[0])
            old_added.add(_key(m))
            todo += [(lo, m), (m, hi)]
        else:
            old_final.append(rows)
    new_final = [rows for _, rows in checks[~checks.added].groupby(["lo_ns", "hi_ns"])]
    new_mids = {_key(w) for w in one[one.grid == "midpoint"].width_ns}
    before = [_overshoot(g, r, ceil) for r in old_final]
    after = [_overshoot(g, r, ceil) for r in new_final]
    only_new = checks[[(_key(a), _key(b)) not in old_seen for a, b in zip(checks.lo_ns, checks.hi_ns)]]
    return {"widths_before": len(axis) + len(old_added), "widths_after": len(one),
            "added": len(new_mids - old_added), "added_sims": int(only_new.sims.sum()),
            "over_log_before": max((b[0] for b in before), default=np.nan),
            "over_lin_before": max((b[1] for b in before), default=np.nan),
            "over_log_after": max((a[0] for a in after), default=np.nan),
            "over_lin_after": max((a[1] for a in after), default=np.nan),
            "old_widths": sorted(set(axis) | {w for w in one.width_ns if _key(w) in old_added})}


def corner_figures(corner: str, out: Path) -> pd.DataFrame:
    cfg = StudyConfig(out=out, corner=corner)
    d, vdd = cfg.corner_dir, make_setup(cfg).vdd
    curves = read_curves(d)
    checks = pd.read_csv(d / "width_checks.csv")
    per_table, keep = [], []
    for key, g in curves.groupby(TABLE, sort=True):
        r = replay(g, checks[(checks.cell == key[0]) & (checks.pin == key[1]) & (checks.polarity == key[2])])
        keep.append(g[[any(np.isclose(w, x, rtol=1e-6) for x in r.pop("old_widths")) for w in g.width_ns]])
        per_table.append(dict(zip(TABLE, key)) | r)
    older = pd.concat(keep)
    shapes, devices = pd.read_csv(d / "shapes.csv"), pd.read_csv(d / "devices.csv")
    within = curves[curves.polarity.isin(("low", "high"))]
    misses = {}
    for name, c in (("before", older), ("after", curves)):
        scored, _, _ = rules.evaluate(rules.pin_rules(devices, vdd), shapes, within,
                                      table_curves(noise_tables(c, vdd, source=str(d / "curves.csv"))))
        summary = rules.cell_summary(scored).set_index("cell")
        misses[name] = summary[[f"{rules.TABLE_RULE} missed", f"{rules.TABLE_RULE} %con"]]
    t = pd.DataFrame(per_table).groupby("cell").agg(
        tables=("pin", "size"), widths_before=("widths_before", "sum"), widths_after=("widths_after", "sum"),
        added=("added", "sum"), added_sims=("added_sims", "sum"),
        over_log_before=("over_log_before", "max"), over_log_after=("over_log_after", "max"),
        over_lin_before=("over_lin_before", "max"), over_lin_after=("over_lin_after", "max"))
    t["misses_before"] = misses["before"].iloc[:, 0]
    t["misses_after"] = misses["after"].iloc[:, 0]
    t["con_before"] = misses["before"].iloc[:, 1]
    t["con_after"] = misses["after"].iloc[:, 1]
    return t.round(2).reset_index().assign(corner=corner)


def main(dirs: list[str]) -> None:
    frames = [corner_figures(*x.split('=', 1)[:1], Path(x.split('=', 1)[1])) for x in dirs]
    df = pd.concat(frames)
    cols = ["corner", "cell", "tables", "widths_before", "widths_after", "added", "added_sims",
            "over_log_before", "over_log_after", "over_lin_before", "over_lin_after",
            "misses_before", "misses_after", "con_before", "con_after"]
    print("| " + " | ".join(cols) + " |")
    print("|" + "---|" * len(cols))
    for r in df[cols].itertuples(index=False):
        print("| " + " | ".join("-" if isinstance(v, float) and np.isnan(v) else str(v) for v in r) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
