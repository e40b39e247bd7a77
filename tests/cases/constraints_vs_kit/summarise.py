"""The tables of reports/constraints_vs_kit.md from run_all.sh's CSV (ours - kit, ps).

    .venv/bin/python tests/cases/constraints_vs_kit/summarise.py OUT/constraints_vs_kit.csv
"""
from __future__ import annotations

import statistics
import sys
from pathlib import Path

CORNERS = [(0, 0), (0, 3), (3, 0), (3, 3)]


def read(path: Path) -> dict[tuple[str, str], dict[tuple[int, int], tuple[float, float]]]:
    """(table, variant) -> {(i, j): (ours ns, kit ns)}."""
    out: dict[tuple[str, str], dict[tuple[int, int], tuple[float, float]]] = {}
    for line in path.read_text().splitlines():
        var, table, i, j, ours, kit, _, _ = line.split(",")
        out.setdefault((table, var), {})[(int(i), int(j))] = (float(ours), float(kit))
    return out


def main(path: Path) -> None:
    data = read(path)
    tables = list(dict.fromkeys(t for t, _ in data))
    for table in tables:
        print(f"\n#### {table}: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33\n")
        print("| variant | 00 | 03 | 30 | 33 | median \\|err\\| of these 4 |")
        print("|---|---|---|---|---|---|")
        for (t, var), pts in data.items():
            if t != table or not all(c in pts for c in CORNERS):
                continue
            d = [1e3 * (pts[c][0] - pts[c][1]) for c in CORNERS]
            print(f"| {var} | " + " | ".join(f"{x:+.1f}" for x in d) + f" | {statistics.median(map(abs, d)):.1f} |")
        for (t, var), pts in data.items():
            if t != table or len(pts) != 16:
                continue
            d = {k: 1e3 * (o - k_) for k, (o, k_) in pts.items()}
            vals = list(d.values())
            print(f"\n{var}, all 16 points (rows index_1, columns index_2): median |err| "
                  f"{statistics.median(map(abs, vals)):.1f} ps, range {min(vals):+.1f} .. {max(vals):+.1f}\n")
            print("| | 0 | 1 | 2 | 3 |\n|---|---|---|---|---|")
            for i in range(4):
                print(f"| {i} | " + " | ".join(f"{d[(i, j)]:+.1f}" for j in range(4)) + " |")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
