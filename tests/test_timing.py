"""Timing characterisation: slew convention, one real NLDM point and one constraint against
the kit's shipped tables, and the per-cell JSON schema."""
from __future__ import annotations

import copy
import json
from dataclasses import replace

import numpy as np
import pytest

from wunoise.kit.shipped import shipped_cell
from wunoise.timing import arcs, characterise, constraints, conventions

CELL = "sg13g2_dlhq_1"


def _crossing(points: list[tuple[float, float]], v: float) -> float:
    """Time a monotone PWL segment list crosses v (linear interpolation, as ngspice's .meas)."""
    t, y = np.array(points).T
    if y[-1] < y[0]:
        t, y = t[::-1], y[::-1]
    return float(np.interp(v, y, t))


def test_slew_convention_on_a_synthetic_ramp(setup):
    conv = conventions.Conventions.from_header(setup.header)
    # The typ header: 50 % delay thresholds, 20/80 slew thresholds, derate 1, ns.
    assert (conv.input_rise, conv.slew_lower_rise, conv.slew_upper_rise, conv.derate) == (0.5, 0.2, 0.8, 1.0)
    slew = 0.3294  # ns, a table index
    for rising in (True, False):
        w = conventions.Wave(int(not rising), conv)
        start = w.cross_at(2e-9, int(rising), conv.ramp_s(slew, rising))
        ramp = w.points[1:]
        lo, hi = conv.slew_levels(rising)
        measured = _crossing(ramp, hi) - _crossing(ramp, lo)
        assert measured == pytest.approx(slew * 1e-9, rel=1e-9)  # 20-80 of the ramp is the index
        assert ramp[1][0] - ramp[0][0] == pytest.approx(slew * 1e-9 / 0.6, rel=1e-9)  # full swing
        assert _crossing(ramp, conv.v_input(rising)) == pytest.approx(2e-9, abs=1e-18)
        assert start == pytest.approx(2e-9 - slew * 1e-9 / 0.6 / 2)
    # A library with 30/70 thresholds and derate 0.5: the time between the thresholds is
    # slew * derate, the full ramp that over 0.4, and a measured 30-70 time maps back by 1/derate.
    other = replace(conv, slew_lower_rise=0.3, slew_upper_rise=0.7, derate=0.5)
    assert other.ramp_s(0.1, True) == pytest.approx(0.1e-9 * 0.5 / 0.4)
    assert other.lib_transition(0.05e-9) == pytest.approx(0.1)


@pytest.mark.ngspice
def test_dlhq_gate_to_q_point_against_the_shipped_table(setup, engine, kit, tmp_path):
    """One real ngspice point of GATE->Q (slew index 2, load index 2) against the kit.

    Tolerance 10 % (the issue's ambition): over the whole 7x7 GATE->Q tables our values are
    within -6.6 %..+1.4 % of the shipped ones (reports/timing.md), ours the faster at the smallest
    loads. At this point we measured -2.4 % (cell_rise), -4.1 % (cell_fall), -0.7 %, -0.3 %."""
    shipped = shipped_cell(kit, setup.corner, CELL, tmp_path)
    plan = next(p for p in conventions.plan_arcs(shipped) if p.related_pin == "GATE" and p.timing_type == "rising_edge")
    grid = conventions.cell_grid(setup.header, shipped, CELL)
    i, j = 2, 2
    ours = engine.map(lambda _, sim: arcs.measure_arc(sim, setup, CELL, plan, grid.index_1[i], grid.index_2[j]),
                      [0], "test")[0]
    ref = next(a for a in shipped["pins"]["Q"]["timing"] if a["related_pin"] == "GATE")
    assert set(ours) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for table, value in ours.items():
        want = ref[table]["values"][i][j]
        assert value == pytest.approx(want, rel=0.10), (table, value, want)
    # a 39 fF load: the output's 20-80 % time is several times the 18.6 ps of the smallest load
    assert ours["rise_transition"] > 0.1 and ours["fall_transition"] > 0.08


@pytest.mark.ngspice
def test_dlhq_setup_point_against_the_shipped_table(setup, engine, kit, tmp_path):
    """setup_falling fall_constraint of D at the fastest slews, bisected to 1 ps.

    Tolerance 10 ps: at this point the criteria differ (ours 10 % D->Q push-out, the kit's
    unstated) and we measured 45.0 ps against the kit's 46.5 ps."""
    shipped = shipped_cell(kit, setup.corner, CELL, tmp_path)
    plan = next(p for p in conventions.plan_arcs(shipped) if p.timing_type == "setup_falling")
    grid = conventions.cell_grid(setup.header, shipped, CELL)
    x, runs = engine.map(lambda _, sim: constraints.bisect_constraint(
        sim, setup, CELL, plan, {}, "fall_constraint", grid.constraint_index_1[0], grid.constraint_index_2[0],
        None, grid.index_2[0]), [0], "test")[0]
    want = next(a for a in shipped["pins"]["D"]["timing"] if a["timing_type"] == "setup_falling")
    assert x * 1e9 == pytest.approx(want["fall_constraint"]["values"][0][0], abs=0.010)
    assert runs >= 5  # a bisection, not a single run


def _sample() -> dict:
    t7 = [[0.1 + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]
    t4 = [[-0.05 + 0.01 * i - 0.002 * j for j in range(4)] for i in range(4)]
    return {"cell": CELL, "index_1": [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
            "index_2": [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
            "constraint_index_1": [0.0186, 0.51636, 1.263, 2.5074], "constraint_index_2": [0.0186, 0.51636, 1.263, 2.5074],
            "pins": {"D": {"capacitance": 0.0021, "rise_capacitance": 0.0022, "fall_capacitance": 0.002}},
            "arcs": [{"pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge", "timing_sense": "non_unate",
                      "cell_rise": t7, "cell_fall": t7, "rise_transition": t7, "fall_transition": t7},
                     {"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling",
                      "rise_constraint": t4, "fall_constraint": t4}]}


def test_timing_json_round_trip(tmp_path):
    data = _sample()
    path = tmp_path / "timing" / f"{CELL}.json"
    characterise.write_timing(data, path)
    assert characterise.load_timing(path) == data
    assert not [p for p in path.parent.iterdir() if p.name != path.name]  # no temporary left


@pytest.mark.parametrize("fault", ["short_row", "nan", "no_table", "zero_cap", "missing_key"])
def test_timing_json_rejects_malformed(tmp_path, fault):
    data = copy.deepcopy(_sample())
    if fault == "short_row":
        data["arcs"][0]["cell_rise"][3] = data["arcs"][0]["cell_rise"][3][:6]
    elif fault == "nan":
        data["arcs"][1]["fall_constraint"][0][0] = float("nan")
    elif fault == "no_table":
        data["arcs"][1] = {"pin": "D", "related_pin": "GATE", "timing_type": "hold_falling"}
    elif fault == "zero_cap":
        data["pins"]["D"]["capacitance"] = 0.0
    else:
        del data["constraint_index_2"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    why = {"short_row": "cell_rise is not a 7x7 table of numbers", "nan": r"constraint has shape \(4, 4\), expected \(4, 4\) finite",
           "no_table": "has no table", "zero_cap": "pin D capacitance = 0.0",
           "missing_key": "missing constraint_index_2"}[fault]
    with pytest.raises(ValueError, match=rf"bad\.json: .*{why}"):
        characterise.load_timing(path)
    with pytest.raises(ValueError, match=why):
        characterise.write_timing(data, tmp_path / "never.json")
    assert not (tmp_path / "never.json").exists()


@pytest.mark.slow
def test_shipped_grid_override_is_followed(setup, kit, tmp_path):
    """dfrbp_2's shipped tables carry their own index_2 (up to 0.6 pF): we characterise on it."""
    grid = conventions.cell_grid(setup.header, shipped_cell(kit, setup.corner, "sg13g2_dfrbp_2", tmp_path), "sg13g2_dfrbp_2")
    assert grid.index_2[-1] == pytest.approx(2 * setup.header.delay_template["index_2"][-1])
    assert grid.index_1 == tuple(setup.header.delay_template["index_1"])
    # the kit's axis, with the template's first interval inside its first interval: 0.0234 pF added
    kit_axis = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)
    assert grid.index_2 == (0.001, 0.0234, *kit_axis[1:])


def test_template_start_is_added_only_inside_the_first_interval():
    tpl = (0.001, 0.0234, 0.039)
    assert conventions.with_template_start((0.001, 0.0468, 0.078), tpl) == (0.001, 0.0234, 0.0468, 0.078)
    assert conventions.with_template_start(tpl, tpl) == tpl  # already on it
    assert conventions.with_template_start((0.001, 0.02, 0.05), tpl) == (0.001, 0.02, 0.05)  # first interval shorter
    assert conventions.with_template_start((0.03, 0.06), tpl) == (0.03, 0.06)  # starts past it


def test_compare_rows_read_our_table_at_the_kits_points():
    """Our axis holds an extra load; the comparison takes ours at the kit's points only, and a kit
    point missing from our axis is an error naming the table."""
    from wunoise.timing import compare

    ours = {"cell": "c", "index_1": [0.1, 0.2], "index_2": [0.001, 0.0234, 0.0468], "constraint_index_1": [],
            "constraint_index_2": [], "arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                                                "cell_rise": [[1.0, 1.5, 2.0], [3.0, 3.5, 4.0]]}]}
    kit = {"pins": {"Q": {"timing": [{"related_pin": "CLK", "timing_type": "rising_edge", "cell_rise": {
        "index_1": [0.1, 0.2], "index_2": [0.001, 0.0468], "values": [[1.1, 2.2], [2.7, 4.4]]}}]}}}
    rows = compare.compare_rows(ours, kit)
    assert [(r["i"], r["j"], r["ours"], r["shipped"]) for r in rows] == [
        (0, 0, 1.0, 1.1), (0, 1, 2.0, 2.2), (1, 0, 3.0, 2.7), (1, 1, 4.0, 4.4)]
    kit["pins"]["Q"]["timing"][0]["cell_rise"]["index_2"] = [0.001, 0.05]
    with pytest.raises(conventions.TimingError, match="c CLK->Q rising_edge cell_rise: the kit's axis point 0.05"):
        compare.compare_rows(ours, kit)
