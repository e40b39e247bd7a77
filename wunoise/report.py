"""out/report.md: per cell and pin the immunity curve and the violating shapes, with pictures."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from .decks import WINDOW_S
from .glitch import UNDECIDED_RERUN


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
        wide = cdf.pivot(index=["pin", "state", "polarity"], columns="width_ns", values="height_v")
        wide = wide.map(lambda v: "immune" if pd.isna(v) else f"{v:.3f}")
        wide.columns = [f"{c:.3g}" for c in wide.columns]
        s = shapes[shapes.cell == cell].groupby(["pin", "state", "polarity"]).agg(
            n=("true_flip", "size"), viol=("true_flip", "sum"), flip=("state_flip", "sum"))
        table = wide.join(s).reset_index()
        out += [_md_table(table), ""]
    out += _monotone(curves) + _settling(curves)
    return "\n".join(out)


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
            f"{len(rec)} thresholds; the window is {WINDOW_S * 1e9:.1f} ns and undecided runs are rerun "
            f"with {UNDECIDED_RERUN * WINDOW_S * 1e9:.0f} ns.", ""]


def write_report(out: Path, sections: list[str]) -> Path:
    path = out / "report.md"
    path.write_text("# wunoise study report\n\n" + "\n\n".join(sections) + "\n")
    return path
