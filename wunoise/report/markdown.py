"""What every page is made of: a Markdown table, a figure written whole."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from ..files import write_figure


def md_table(df: pd.DataFrame) -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for row in df.itertuples(index=False):
        lines.append("| " + " | ".join("" if pd.isna(v) else str(v) for v in row) + " |")
    return "\n".join(lines)


def save_figure(fig, path: Path, title: str, dpi: int) -> Path:  # fig: matplotlib.figure.Figure
    """Title, lay out, write (its folder made) and close a figure."""
    import matplotlib.pyplot as plt

    fig.suptitle(title)
    fig.tight_layout()
    write_figure(path, fig, dpi=dpi)
    plt.close(fig)
    return path
