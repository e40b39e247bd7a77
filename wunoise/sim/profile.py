"""Where a run's time goes: per stage (each Engine.map label) its runs, cache hits, ngspice
analysis time, wall time and the ratio wall / (analysis / jobs) (1.0: every worker ran ngspice
all the stage long; above it, start-up, Python and idle workers at the stage's tail), and per
cell and glitch-width decade the runs and analysis time under it."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pandas as pd

from ..files import write_text
from .engine import Engine

PROFILE_COLUMNS = ["stage", "cell", "width_decade", "runs", "hits", "analysis_s", "wall_s", "jobs", "ratio"]
_WIDTH = re.compile(r"-w([0-9.]+)ps-")


def width_decade(name: str) -> str:
    """The decade of a glitch deck's width (its name's -w<ps>ps-), e.g. '1-10 ns'; '-' for others."""
    m = _WIDTH.search(name)
    if not m:
        return "-"
    k = math.floor(math.log10(float(m.group(1)) * 1e-3) + 1e-9)
    lo, hi = 10.0 ** k, 10.0 ** (k + 1)
    return f"{lo:g}-{hi:g} ns"


def profile_frame(engine: Engine) -> pd.DataFrame:
    """One row per stage (cell and width_decade 'all': its wall time and ratio) and, under it,
    one per cell and width decade (decks named after a cell: '<cell>-...'; others '-')."""
    st = engine.stats
    rows = []
    for stage, (runs, hits, analysis) in st.totals.items():
        wall, _ = st.walls.get(stage, [math.nan, 0])
        ratio = wall / (analysis / engine.jobs) if analysis > 0 else math.nan
        rows.append({"stage": stage, "cell": "all", "width_decade": "all", "runs": int(runs), "hits": int(hits),
                     "analysis_s": round(analysis, 1), "wall_s": round(wall, 1), "jobs": engine.jobs,
                     "ratio": round(ratio, 2)})
    if st.runs:
        df = pd.DataFrame(st.runs, columns=["stage", "name", "analysis_s", "hit"])
        df["cell"] = [n.split("-")[0] if n.startswith("sg13g2_") else "-" for n in df.name]
        df["width_decade"] = [width_decade(n) for n in df.name]
        g = df.groupby(["stage", "cell", "width_decade"], sort=False).agg(
            runs=("hit", lambda h: int((~h).sum())), hits=("hit", "sum"), analysis_s=("analysis_s", "sum"))
        g = g.reset_index().assign(analysis_s=lambda d: d.analysis_s.round(1), wall_s=math.nan,
                                   jobs=engine.jobs, ratio=math.nan)
        rows += g.to_dict("records")
    return pd.DataFrame(rows, columns=PROFILE_COLUMNS)


def write_profile(engine: Engine, path: Path) -> pd.DataFrame:
    df = profile_frame(engine)
    write_text(path, df.to_csv(index=False))
    return df
