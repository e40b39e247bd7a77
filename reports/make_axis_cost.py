"""What each step of the noise tables' width axes costs, from a study folder: curves.csv (the runs
of every bisected point, by its grid: base, extension, static, midpoint), width_checks.csv (the
runs of every midpoint check) and the cache's entries (each glitch deck's name, with its cell
and width, and its ngspice analysis time).

A deck's name does not say which bisection ran it (a width of the axis is also run by playback
and by the evaluation shapes), so each run is priced at the mean analysis time of the cache's
glitch decks of its cell and width: an estimate, stated as such in the report.

    python reports/make_axis_cost.py OUT [OUT ...]   # each a typ study's folder (out/)
"""
from __future__ import annotations

import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import pandas as pd

_DECK = re.compile(r"^(sg13g2_\w+)-\w+-\w+-held-w([0-9.]+)ps-")


def mean_cost(cache: Path) -> dict[tuple[str, float], float]:
    """(cell, width_ns) -> mean analysis seconds of the cache's held glitch decks there."""
    acc: dict[tuple[str, float], list[float]] = defaultdict(lambda: [0.0, 0.0])
    for f in cache.glob("*/*.json"):
        entry = json.loads(f.read_text())
        m = _DECK.match(entry.get("name", ""))
        if m and entry.get("analysis_s") is not None:
            k = (m.group(1), round(float(m.group(2)) * 1e-3, 4))
            acc[k][0] += 1
            acc[k][1] += float(entry["analysis_s"])
    return {k: s / n for k, (n, s) in acc.items()}


def _step(width_ns: float, grid_max_ns: float, between: bool = False) -> str:
    """A width beyond the log grid as its multiple of the grid's widest, to the nearest power of 4
    (the extension widths, 4-digit widths within 5 %: 4x, 16x, ...); between: the extension
    interval it lies in (a midpoint: '4-16x'); inside the grid, 'grid'."""
    ratio = width_ns / grid_max_ns
    if ratio < 1.01:
        return "grid"
    k = math.log(ratio, 4)
    if not between:
        return f"{4 ** round(k):g}x"
    lo = math.floor(k + 0.03)
    return f"{4 ** lo:g}-{4 ** (lo + 1):g}x"


def axis_cost(out: Path) -> pd.DataFrame:
    cost = mean_cost(out / "cache")
    curves = pd.read_csv(out / "curves.csv")
    checks = pd.read_csv(out / "width_checks.csv")
    widths = pd.read_csv(out / "widths.csv")
    grid_max = {r.cell: max(float(w) for w in str(r.widths_ns).split()) for r in widths.itertuples()}

    def price(cell: str, w: float, runs: int) -> float:
        return cost.get((cell, round(w, 4)), math.nan) * runs if runs else 0.0

    # an added midpoint's runs are its check's (width_checks.csv): counted there only
    rows = [{"what": f"{r.grid} point", "step": _step(r.width_ns, grid_max[r.cell]), "runs": int(r.sims),
             "analysis_s": price(r.cell, r.width_ns, int(r.sims))} for r in curves.itertuples() if r.grid != "midpoint"]
    rows += [{"what": "midpoint check", "step": _step(r.mid_ns, grid_max[r.cell], between=True), "runs": int(r.sims),
              "analysis_s": price(r.cell, r.mid_ns, int(r.sims))} for r in checks.itertuples()]
    df = pd.DataFrame(rows)
    return df.groupby(["what", "step"], sort=False).agg(points=("runs", "size"), runs=("runs", "sum"),
                                                       analysis_s=("analysis_s", "sum")).reset_index()


def main(outs: list[str]) -> None:
    for out in outs:
        df = axis_cost(Path(out))
        mult = df.step.map(lambda s: 0.0 if s == "grid" else float(s[:-1].split("-")[0]))
        df = df.assign(o=mult).sort_values(["what", "o"]).drop(columns="o")
        print(f"\n{out}: runs and estimated ngspice analysis per axis step\n")
        print("| what | step | points | runs | analysis_s |\n|---|---|---|---|---|")
        for r in df.itertuples():
            print(f"| {r.what} | {r.step} | {r.points} | {r.runs} | {r.analysis_s:.0f} |")
        print(f"| all | | {df.points.sum()} | {df.runs.sum()} | {df.analysis_s.sum():.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
