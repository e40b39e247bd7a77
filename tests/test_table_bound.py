"""reports/make_table_bound.py's replay of a table's axis under the older midpoint rule (a state's
interpolation missed by more than MID_TOL_PCT and TOL_V) and the written one (or the table's
reading more than TABLE_OVER_V above the truth), on a hand-made table: the widths each keeps, the
widths and runs only the newer rule added, and the largest overshoot of each, read log-linearly
and linearly in width, with the rows in both orders."""
from __future__ import annotations

import importlib.util
import math
from pathlib import Path

import pandas as pd
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("make_table_bound", ROOT / "reports" / "make_table_bound.py")
tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tb)  # type: ignore[union-attr]

# s1 governs the table (s2 stands 50 mV above it everywhere); 1, 4, 16 ns the log grid
S1 = {1.0: 0.9, 2.0: 0.78, 4.0: 0.7, 8.0: 0.622, 16.0: 0.55}
GRID = {1.0: "base", 2.0: "midpoint", 4.0: "base", 8.0: "midpoint", 16.0: "base"}


def _curves() -> pd.DataFrame:
    return pd.DataFrame([{"cell": "c", "pin": "P", "polarity": "low", "state": s, "width_ns": w,
                          "height_v": h + d, "immune_within_rail": False, "ceiling_v": 1.2, "grid": GRID[w]}
                         for s, d in (("s1", 0.0), ("s2", 0.05)) for w, h in S1.items()])


def _log(lo: float, hi: float, m: float) -> float:
    f = math.log(m / lo) / math.log(hi / lo)
    return S1[lo] + (S1[hi] - S1[lo]) * f


# (lo, hi, s1's direct height at the midpoint, added by the written rule)
CHECKS = [(1.0, 4.0, 0.78, True),  # 2.6 % and 20 mV under the interpolation: both rules add 2 ns
          (1.0, 2.0, None, False), (2.0, 4.0, None, False),
          (4.0, 16.0, 0.622, True),  # 0.5 %, but the table 3 mV above the truth: only the newer rule adds 8 ns
          (4.0, 8.0, None, False), (8.0, 16.0, None, False)]
OVER_MV = {(1.0, 2.0): 0.5, (2.0, 4.0): 0.8, (4.0, 8.0): 0.5, (8.0, 16.0): 0.2}


def _checks() -> pd.DataFrame:
    rows = []
    for lo, hi, d1, added in CHECKS:
        m = math.sqrt(lo * hi)
        want = _log(lo, hi, m)
        d1 = want - OVER_MV[(lo, hi)] * 1e-3 if d1 is None else d1
        for s, d in (("s1", 0.0), ("s2", 0.05)):
            rows.append({"cell": "c", "pin": "P", "polarity": "low", "state": s, "lo_ns": lo, "hi_ns": hi,
                         "mid_ns": m, "interp_v": want + d, "direct_v": d1 + d,
                         "err_pct": 100 * (want - d1) / (d1 + d), "table_over_mv": 1e3 * (want - d1),
                         "added": added, "sims": 10})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("order", ["as bisected", "reversed"])
def test_replay_keeps_each_rules_axis_and_its_largest_overshoot(order):
    checks = _checks() if order == "as bisected" else _checks().iloc[::-1].reset_index(drop=True)
    r = tb.replay(_curves(), checks)
    assert r["old_widths"] == [1.0, 2.0, 4.0, 16.0]
    assert (r["widths_before"], r["widths_after"], r["added"]) == (4, 5, 1)
    assert r["added_sims"] == 2 * 2 * 10  # the checks of 4-8 and 8-16 ns, two states each
    # before: the final intervals 1-2, 2-4 and 4-16 ns (3 mV at 8 ns, the largest); after: 0.8 mV at 2-4 ns
    assert r["over_log_before"] == pytest.approx(1e3 * (_log(4, 16, 8) - 0.622), abs=1e-6)
    assert r["over_log_before"] == pytest.approx(3.0, abs=1e-6)
    assert r["over_log_after"] == pytest.approx(0.8, abs=1e-6)
    # read linearly in width the table stands higher: at 8 ns between 4 and 16 ns, 0.65 V
    assert r["over_lin_before"] == pytest.approx(1e3 * (0.7 + (0.55 - 0.7) * 4 / 12 - 0.622), abs=1e-6)
    lin_after = max(1e3 * (S1[lo] + (S1[hi] - S1[lo]) * (math.sqrt(lo * hi) - lo) / (hi - lo)
                           - (_log(lo, hi, math.sqrt(lo * hi)) - OVER_MV[(lo, hi)] * 1e-3))
                    for lo, hi in OVER_MV)
    assert r["over_lin_after"] == pytest.approx(lin_after, abs=1e-6)
    assert r["over_lin_after"] > r["over_log_after"]


def test_replay_refuses_an_unchecked_interval():
    checks = _checks()
    checks = checks[~((checks.lo_ns == 4.0) & (checks.hi_ns == 16.0))]
    with pytest.raises(ValueError, match="no check of 4-16 ns"):
        tb.replay(_curves(), checks)
