"""The table verdict of every victim pin (its glitch against wunoise's noise table), which pins get
a SPICE verdict, and the agreement of the two.

margin_v = table height at the glitch's width - glitch height; the table fails a pin when the
margin is not positive. Read beyond its width axis a table holds its end value
(noise_playback.NoiseCurve). Narrower than the axis that is safe (a narrower glitch needs a
higher one to flip: the curves do not rise with width, noise_limits), and so is a fail wider
than the axis; but a wider glitch below the end value is not judged: the curve may still fall
there (measured: dlhq_1 GATE, 2.25 ns, 0.716 V flips against a 1 ns end value of 0.735 V). Such
a pin's table verdict is `beyond table`, and SPICE decides it.
"""
from __future__ import annotations

from typing import Mapping

import numpy as np
import pandas as pd

from ..liberty.noise_playback import NoiseCurve

NEAR_FRAC = 0.2  # a margin below 20 % of the table height gets a SPICE verdict
SAMPLE = 20  # ... and this many other pins, drawn at random (seeded)


def polarity(quiet: int) -> str:
    """Liberty sense of a pin held at `quiet`: low = held low, a rising glitch (noise_immunity_low)."""
    return "low" if quiet == 0 else "high"


def judge(rows: pd.DataFrame, tables: Mapping[tuple[str, str, str], NoiseCurve]) -> pd.DataFrame:
    """table_v, margin and verdict of every row (cell, cell_pin, polarity, height_v, width_ns)."""
    df = rows.copy()
    table_v, beyond = [], []
    for r in df.itertuples():
        curve = tables.get((r.cell, r.cell_pin, r.polarity))
        if curve is None or r.height_v == 0:
            table_v.append(np.nan if curve is None else curve.at(curve.widths_s[0]))
            beyond.append(False)
            continue
        w = r.width_ns * 1e-9
        table_v.append(curve.at(w))
        beyond.append(bool(w > curve.widths_s.max() * (1 + 1e-9)))
    df["table_v"] = np.round(table_v, 6)
    df["beyond_table"] = beyond
    df["margin_v"] = (df.table_v - df.height_v).round(6)
    df["margin_pct"] = (100 * df.margin_v / df.table_v).round(2)
    df["verdict"] = np.select([df.table_v.isna(), df.margin_v <= 0, df.beyond_table],
                              ["no table", "fail", "beyond table"], "pass")
    return df.sort_values(["margin_v", "net", "pin"], na_position="last").reset_index(drop=True)


def spice_selection(df: pd.DataFrame, sample: int = SAMPLE, seed: int = 18) -> pd.Series:
    """Rows that get a SPICE verdict: every judged row with margin < NEAR_FRAC of its table
    height or read beyond the table, and `sample` other judged rows with a glitch, at random."""
    judged = df.verdict.isin(["pass", "fail", "beyond table"]) & (df.height_v > 0)
    near = judged & ((df.margin_v < NEAR_FRAC * df.table_v) | df.beyond_table)
    rest = df.index[judged & ~near]
    rng = np.random.default_rng(seed)
    picked = rng.choice(rest, size=min(sample, len(rest)), replace=False) if len(rest) else []
    return near | df.index.isin(picked)


def agreement(df: pd.DataFrame) -> pd.DataFrame:
    """Table verdict against SPICE verdict over the rows that have both: counts."""
    both = df[df.spice.isin(["flip", "no flip"])]
    table = pd.crosstab(both.verdict, both.spice).reindex(index=["pass", "fail", "beyond table"],
                                                           columns=["no flip", "flip"], fill_value=0)
    table.index.name, table.columns.name = "table", "SPICE"
    return table


def misses(df: pd.DataFrame) -> pd.DataFrame:
    """Table pass, SPICE flip: what the check must never have."""
    return df[(df.verdict == "pass") & (df.spice == "flip")]
