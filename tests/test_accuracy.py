"""The kit-table accuracy gate (timing/accuracy.py) on hand-made tables: no ngspice.

Each case is just inside or just past the bound, on both sides (ours above and below the
kit), for delay tables (relative bound) and constraint tables (relative bound or the floor,
whichever is larger); one table missing among several passing ones; what the library keeps;
and inputs removed or garbled.
"""
from __future__ import annotations

import json

import numpy as np
import pandas as pd
import pytest

from wunoise.flows.study import StudyConfig, read_accuracy
from wunoise.timing import accuracy

EPS = 1e-6


def rows(cell: str, arc: str, table: str, ours: list[float], kit: list[float]) -> pd.DataFrame:
    return pd.DataFrame([{"cell": cell, "arc": arc, "table": table, "i": 0, "j": k, "ours": o, "shipped": s}
                         for k, (o, s) in enumerate(zip(ours, kit))])


KIT = [0.10, 0.20, 0.40]  # all three points at the same relative error: the median is that error


@pytest.mark.parametrize("view", ["plain", "extracted"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_delay_table_just_inside_and_just_past_the_bound_on_both_sides(view, sign):
    b = accuracy.BOUND[view]
    for rel, ok in ((b - EPS, True), (b + EPS, False)):
        ours = [k * (1 + sign * rel) for k in KIT]
        acc = accuracy.table_accuracy(rows("c", "CLK->Q rising_edge", "cell_rise", ours, KIT), {"c": 0.1}, b)
        assert bool(acc.ok.iloc[0]) is ok, (view, sign, rel)
        assert acc.median_abs_rel_err.iloc[0] == pytest.approx(rel)
    # exactly at the bound passes (values whose errors are exact in binary: 10 x b is)
    kit = [10.0, 20.0, 40.0]
    acc = accuracy.table_accuracy(rows("c", "a", "cell_rise", [k + sign * 10 * b * k / 10 for k in kit], kit),
                                  {"c": 0.1}, b)
    assert acc.median_ratio.iloc[0] == 1.0 and bool(acc.ok.iloc[0])


def test_delay_median_is_the_middle_point_not_the_worst_or_the_best():
    # relative errors 5 %, 30 %, 20 %: median 20 % (inside 25 %); the worst (30 %) alone would fail
    for order in ([0, 1, 2], [2, 1, 0]):
        kit = [KIT[k] for k in order]
        ours = [kit[n] * (1 + e) for n, e in enumerate([[0.05, 0.30, 0.20][k] for k in order])]
        acc = accuracy.table_accuracy(rows("c", "a", "cell_fall", ours, kit), {"c": 0.1}, 0.25)
        assert acc.median_abs_rel_err.iloc[0] == pytest.approx(0.20) and bool(acc.ok.iloc[0])


@pytest.mark.parametrize("sign", [+1, -1])
def test_constraint_floor_and_relative_bound_each_decide_where_they_are_larger(sign):
    cq = 0.2  # the cell's smallest clock-to-output: floor 0.25 x 0.2 ns = 50 ps
    near_zero = [0.0, 0.01, -0.01]  # relative bound 0-2.5 ps: the floor decides
    for err, ok in ((0.05 - EPS, True), (0.05 + EPS, False)):
        acc = accuracy.table_accuracy(rows("c", "CLK->D setup_rising", "rise_constraint",
                                           [k + sign * err for k in near_zero], near_zero), {"c": cq}, 0.25)
        assert bool(acc.ok.iloc[0]) is ok and acc.floor_ps.iloc[0] == pytest.approx(50.0)
    large = [1.0, -1.0, 2.0]  # 25 % of the kit's value (250-500 ps) is above the floor
    for rel, ok in ((0.25 - EPS, True), (0.25 + EPS, False)):
        acc = accuracy.table_accuracy(rows("c", "CLK->D hold_rising", "fall_constraint",
                                           [k + sign * rel * abs(k) for k in large], large), {"c": cq}, 0.25)
        assert bool(acc.ok.iloc[0]) is ok


def test_one_table_missing_among_many_is_named_alone():
    parts = [rows(c, a, t, [k * 1.05 for k in KIT], KIT) for c in ("c1", "c2")
             for a in ("CLK->Q rising_edge", "D->Q combinational") for t in ("cell_rise", "fall_transition")]
    bad = rows("c2", "D->Q combinational", "rise_transition", [k * 1.26 for k in KIT], KIT)
    for frames in (parts + [bad], [bad] + parts):
        acc = accuracy.table_accuracy(pd.concat(frames), {"c1": 0.1, "c2": 0.1}, 0.25)
        (miss,) = accuracy.misses(acc)
        assert miss.startswith("c2 D->Q combinational rise_transition: median |error| 26.0 % (bound 25 %)")
    # the same table just past on the other side (too fast)
    fast = rows("c1", "CLK->Q rising_edge", "cell_rise", [k * 0.74 for k in KIT], KIT)
    acc = accuracy.table_accuracy(pd.concat(parts[1:] + [fast]), {"c1": 0.1, "c2": 0.1}, 0.25)
    assert [m.split(":")[0] for m in accuracy.misses(acc)] == ["c1 CLK->Q rising_edge cell_rise"]


def shipped(values: dict[str, float]) -> dict:
    """A shipped cell with clock-to-output tables whose (0, 0) values are given (pin -> value)."""
    pins = {p: {"timing": [{"related_pin": "CLK", "timing_type": "rising_edge",
                            "cell_rise": {"values": [[v, v + 1]]}, "cell_fall": {"values": [[v + 0.5, v + 2]]}},
                           {"related_pin": "CLK", "timing_type": "setup_rising",
                            "rise_constraint": {"values": [[0.001]]}}]}
            for p, v in values.items()}
    return {"cell": "c", "pins": pins}


def test_floor_takes_the_smallest_clock_to_output_in_either_order():
    assert accuracy.smallest_clock_to_output_ns(shipped({"Q": 0.3, "Q_N": 0.2})) == 0.2
    assert accuracy.smallest_clock_to_output_ns(shipped({"Q": 0.2, "Q_N": 0.3})) == 0.2
    with pytest.raises(KeyError, match="no clock-to-output arc"):
        accuracy.smallest_clock_to_output_ns({"cell": "c", "pins": {"D": {"timing": []}}})


def timing(cell: str) -> dict:
    return {"cell": cell, "arcs": [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "cell_rise": [[1.0]], "cell_fall": [[1.0]]},
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "rise_constraint": [[0.1]],
         "fall_constraint": [[0.1]]},
        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "rise_constraint": [[0.0]],
         "fall_constraint": [[0.0]]}]}


def acc_of(bad: dict[tuple[str, str, str], bool]) -> pd.DataFrame:
    out = []
    for cell in ("c1", "c2"):
        for arc in timing(cell)["arcs"]:
            label = f"{arc['related_pin']}->{arc['pin']} {arc['timing_type']}"
            for t in [k for k in arc if k.endswith(("rise", "fall", "constraint"))]:
                miss = bad.get((cell, label, t), False)
                out.append({"cell": cell, "arc": label, "table": t, "points": 1, "median_ratio": 1.5 if miss else 0.5,
                            "median_abs_rel_err": 0.375 if miss else 0.125, "median_abs_err_ps": 30.0,
                            "floor_ps": 20.0 if t.endswith("constraint") else 0.0, "bound": 0.25, "ok": not miss})
    return pd.DataFrame(out, columns=accuracy.ACCURACY_COLUMNS)


def test_apply_keeps_what_passes_and_leaves_out_what_misses():
    t = {c: timing(c) for c in ("c1", "c2")}
    kept = accuracy.apply(t, acc_of({}))
    assert set(kept.timing) == {"c1", "c2"} and kept.left_out.empty
    # a delay table: the whole cell goes; the other cell stays whole
    kept = accuracy.apply(t, acc_of({("c2", "CLK->Q rising_edge", "cell_fall"): True}))
    assert set(kept.timing) == {"c1"} and kept.timing["c1"] == t["c1"]
    assert kept.left_out[["cell", "what"]].values.tolist() == [["c2", "cell"]]
    # a constraint table: that table goes, its timing group and the cell stay
    kept = accuracy.apply(t, acc_of({("c1", "CLK->D hold_rising", "rise_constraint"): True}))
    hold = next(a for a in kept.timing["c1"]["arcs"] if a["timing_type"] == "hold_rising")
    assert "rise_constraint" not in hold and "fall_constraint" in hold
    assert hold["left_out"] == [accuracy.describe(next(acc_of({("c1", "CLK->D hold_rising", "rise_constraint"): True})
                                                      .query("~ok").itertuples()))]
    assert "rise_constraint" in next(a for a in t["c1"]["arcs"] if a["timing_type"] == "hold_rising")  # a copy
    assert kept.left_out[["cell", "what", "table"]].values.tolist() == [["c1", "table", "rise_constraint"]]
    # both tables of a group: the group would have no table, so the cell goes
    kept = accuracy.apply(t, acc_of({("c1", "CLK->D hold_rising", "rise_constraint"): True,
                                     ("c1", "CLK->D hold_rising", "fall_constraint"): True}))
    assert set(kept.timing) == {"c2"} and set(kept.left_out.what) == {"cell"}
    assert "without a table" in kept.left_out.reason.iloc[0]


def test_apply_refuses_a_cell_without_its_comparison():
    with pytest.raises(KeyError, match="c3: no kit-table comparison"):
        accuracy.apply({"c3": timing("c3")}, acc_of({}))


def test_garbled_tables_are_errors_naming_the_table():
    bad = rows("c", "CLK->Q rising_edge", "cell_rise", [0.1, np.nan, 0.3], KIT)
    with pytest.raises(ValueError, match="c CLK->Q rising_edge cell_rise: a table point is not a number"):
        accuracy.table_accuracy(bad, {"c": 0.1}, 0.25)
    with pytest.raises(ValueError, match="a kit value of 0 leaves no bound"):
        accuracy.table_accuracy(rows("c", "a", "cell_rise", [0.1], [0.0]), {"c": 0.1}, 0.25)
    with pytest.raises(KeyError, match="no kit-table bound for view 'nokit'"):
        accuracy.bound_of("nokit")


def test_read_accuracy_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="kit_accuracy.csv is missing"):
        read_accuracy(tmp_path)
    acc_of({}).to_csv(tmp_path / "kit_accuracy.csv", index=False)
    assert len(read_accuracy(tmp_path)) == 12
    acc_of({}).drop(columns=["ok"]).to_csv(tmp_path / "kit_accuracy.csv", index=False)
    with pytest.raises(ValueError, match="not a kit-table comparison"):
        read_accuracy(tmp_path)
    (tmp_path / "kit_accuracy.csv").write_text(acc_of({}).to_csv(index=False).replace("True", "yes", 1))
    with pytest.raises(ValueError, match="not a kit-table comparison"):
        read_accuracy(tmp_path)


@pytest.mark.slow
def test_checks_record_the_gate_and_fail_the_study(tmp_path, monkeypatch):
    """run_checks with every cell left out: the gate fails naming the miss, and every other check
    fails for want of a library (none is skipped)."""
    from wunoise.flows import study

    cfg = StudyConfig(out=tmp_path, cells=("sg13g2_dlhq_1",), progress=False)
    acc = accuracy.table_accuracy(rows("sg13g2_dlhq_1", "GATE->Q rising_edge", "cell_fall", [k * 1.3 for k in KIT],
                                       KIT), {"sg13g2_dlhq_1": 0.15}, 0.25)
    acc.to_csv(tmp_path / "kit_accuracy.csv", index=False)
    verdicts = study.run_checks(cfg)
    assert verdicts["kit accuracy"] == {"ok": False, "problems": [accuracy.misses(acc)[0]]}
    assert all(not v["ok"] for v in verdicts.values()) and len(verdicts) == 6
    assert json.loads((tmp_path / "checks.json").read_text()) == verdicts


def test_a_cell_named_by_a_check_against_ngspice_is_the_one_left_out():
    """models_missed: the cells whose models missed playback, arc playback or a timed path, from the
    checks' own problem lines; a tool check or an unattributed line leaves no cell out."""
    from wunoise.flows.study import models_missed
    from wunoise.liberty.checks import CheckResult

    cells = ("sg13g2_dlhq_1", "sg13g2_dfrbp_2")
    good = [CheckResult(n, True, (), "") for n in ("check-liberty", "playback", "arc playback", "timed paths")]
    assert models_missed(good, cells) == {}
    arc = CheckResult("arc playback", False, ("sg13g2_dfrbp_2 CLK->Q_N rising_edge fall_transition at (0.3, 0.3): "
                                              "-5.07 % (limit 5 %)",), "")
    noise = CheckResult("playback", False, ("sg13g2_dlhq_1/GATE/q1 at 0.2 ns: table 1.0 V, direct 0.9 V",
                                            "no governing row to judge"), "")
    tool = CheckResult("yosys+sta", False, ("sg13g2_dlhq_1 did not link",), "")
    path = CheckResult("timed paths", False, ("sg13g2_dfrbp_2 CLK->Q, 4 sg13g2_inv_1, sg13g2_dfrbp_2 D rise: +10.2 %",), "")
    for order in ([arc, noise, tool], [tool, noise, arc]):
        got = models_missed(good[:1] + order, cells)
        assert set(got) == {"sg13g2_dfrbp_2", "sg13g2_dlhq_1"}
        assert got["sg13g2_dlhq_1"] == ["playback: sg13g2_dlhq_1/GATE/q1 at 0.2 ns: table 1.0 V, direct 0.9 V"]
    assert list(models_missed([path], cells)) == ["sg13g2_dfrbp_2"]
    assert models_missed([tool], cells) == {}
