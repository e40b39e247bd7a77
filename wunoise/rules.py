"""Screening rules scored against the truth: degree of conservatism and misses."""
from __future__ import annotations


def con_pct(x: int, y: int) -> float | None:
    """The paper's degree of conservatism, 100(x-y)/y; undefined (None) without true violations."""
    if y == 0:
        return None
    return 100.0 * (x - y) / y
