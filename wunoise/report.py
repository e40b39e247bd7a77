"""out/report.md: per cell and pin the immunity curve and the violating shapes, with pictures."""
from __future__ import annotations

from pathlib import Path

import pandas as pd


def _md_table(df: pd.DataFrame) -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for row in df.itertuples(index=False):
        lines.append("| " + " | ".join("" if pd.isna(v) else str(v) for v in row) + " |")
    return "\n".join(lines)


def truth_section(curves: pd.DataFrame, shapes: pd.DataFrame, widths: pd.DataFrame) -> str:
    out = ["## Immunity curves (true violations from ngspice)", "",
           "Height (V) of the smallest triangular glitch that makes the output cross VDD/2, per base "
           "width (ns); `immune` = no height up to the rail flips it. `viol` = shapes of the evaluation "
           "set that switched the output (of `n`), `flip` = of those, how many left the stored state flipped.", ""]
    for cell, cdf in curves.groupby("cell", sort=False):
        w = widths[widths.cell == cell].iloc[0]
        out += [f"### {cell}", "",
                f"Width grid {w.w_min_ns:.3g}-{w.w_max_ns:.3g} ns: the slowest internal edge is "
                f"{w.node} at {w.slowest_transition_ns * 1e3:.0f} ps (20-80 %).", ""]
        wide = cdf.pivot_table(index=["pin", "state", "polarity"], columns="width_ns", values="height_v",
                               aggfunc="first", dropna=False)
        wide = wide.map(lambda v: "immune" if pd.isna(v) else f"{v:.3f}")
        wide.columns = [f"{c:.3g}" for c in wide.columns]
        s = shapes[shapes.cell == cell].groupby(["pin", "state", "polarity"]).agg(
            n=("true_flip", "size"), viol=("true_flip", "sum"), flip=("state_flip", "sum"))
        table = wide.join(s).reset_index()
        out += [_md_table(table), ""]
    return "\n".join(out)


def write_report(out: Path, sections: list[str]) -> Path:
    path = out / "report.md"
    path.write_text("# wunoise study report\n\n" + "\n\n".join(sections) + "\n")
    return path
