"""The paper's Table 1 %con rows, recomputed from its #viol rows (fixture copied by fetch.sh)."""
from __future__ import annotations

import math

from conftest import FIXTURES

from wunoise.noise.rules import con_pct


def _table() -> tuple[dict[str, list[str]], list[str]]:
    rows: dict[str, list[str]] = {}
    current = ""
    true_row: list[str] = []
    for line in (FIXTURES / "domino_table1.txt").read_text().splitlines():
        cells = [c for c in line.split("\t") if c]
        if not cells:
            continue
        if cells[0].startswith("No. of true violation"):
            true_row = cells[1:]
        elif len(cells) >= 2 and cells[1] in ("#viol", "%con"):
            current = cells[0]
            rows[f"{current}|{cells[1]}"] = cells[2:]
        elif cells[0] == "%con":
            rows[f"{current}|%con"] = cells[1:]
    return rows, true_row


def _matches(printed: str, value: float) -> bool:
    """Printed values are rounded or truncated at their own precision: accept either, no other."""
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    scale = 10 ** decimals
    rounded = round(value * scale) / scale
    truncated = math.floor(value * scale) / scale
    return float(printed) in (rounded, truncated)


def test_table1_con_rows_recomputed():
    rows, true_row = _table()
    y = [int(v) for v in true_row]
    assert y == [2606, 2387, 2174, 1957, 1730, 1519]
    models = ["DC NM", "Dynamic NM", "DOMINO NM"]
    checked = 0
    for model in models:
        xs = [int(v) for v in rows[f"{model}|#viol"]]
        printed = rows[f"{model}|%con"]
        assert len(xs) == len(printed) == len(y) == 6
        for x, yy, p in zip(xs, y, printed):
            assert _matches(p, con_pct(x, yy)), (model, x, yy, p, con_pct(x, yy))
            checked += 1
    assert checked == 18
    assert round(con_pct(4500, 2606), 2) == 72.68  # rounded; the paper prints 72.67 (truncated)


def test_matches_rejects_other_values():
    assert _matches("72.67", 72.6784)
    assert _matches("72.68", 72.6784)
    assert not _matches("72.66", 72.6784)
    assert not _matches("72.69", 72.6784)


def test_con_pct_undefined_without_true_violations():
    assert con_pct(5, 0) is None
    assert con_pct(10, 10) == 0.0
