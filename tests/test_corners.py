"""Issue 8: corner configuration and headers, the clock-to-Q ordering check, the immunity
ordering, and the arc-set and define_corners checks (each shown to fail on a planted difference)."""
from __future__ import annotations

import copy
import re
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from wunoise.flows import corners
from wunoise.flows.study import StudyConfig, make_setup
from wunoise.kit.netlist import read_cells
from wunoise.kit.pdk import CORNERS, corner_names
from wunoise.kit.shipped import read_header
from wunoise.liberty.writer import LibraryContext, library_name, noise_tables, write_libraries
from wunoise.sim.decks import Setup
from wunoise.tools.yosys import _group_end

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_inputs as synthetic  # noqa: E402

CELLS = ["sg13g2_dlhq_1", "sg13g2_dfrbp_2"]
MAIN = ("typ", "slow", "fast")


# --- corners and their headers -------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("name, mos_lib, vdd, temp, shipped", [
    ("typ", "mos_tt", 1.2, 25.0, "sg13g2_stdcell_typ_1p20V_25C"),
    ("slow", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C"),
    ("fast", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C"),
    ("typ_1p50", "mos_tt", 1.5, 25.0, "sg13g2_stdcell_typ_1p50V_25C"),
    ("slow_1p35", "mos_ss", 1.35, 125.0, "sg13g2_stdcell_slow_1p35V_125C"),
    ("fast_1p65", "mos_ff", 1.65, -40.0, "sg13g2_stdcell_fast_1p65V_m40C"),
])
def test_corner_reads_supply_and_temperature_from_its_header(kit, tmp_path, name, mos_lib, vdd, temp, shipped):
    corner = CORNERS[name]
    h = read_header(kit, corner, tmp_path)
    assert corner.mos_lib == mos_lib and h.library == shipped
    assert h.vdd == pytest.approx(vdd) and h.temperature == pytest.approx(temp)
    assert float(h.attributes["nom_voltage"]) == pytest.approx(vdd)  # type: ignore[arg-type]
    # the same index grids at every corner: the ordering check compares point by point
    assert h.delay_template["index_1"][0] == pytest.approx(0.0186)
    setup = Setup(kit, corner, h, read_cells(kit, ["sg13g2_dlhq_1"]))
    common = setup.common("sg13g2_dlhq_1")
    assert (common["mos_lib"], float(common["vdd"]), float(common["temp"])) == (mos_lib, vdd, temp)
    lib = library_name(h, corner.family)
    assert lib == f"wunoise_sg13g2_{corner.family}_{shipped.split('_', 3)[3]}"


@pytest.mark.slow
def test_study_config_of_each_corner(tmp_path):
    assert corner_names("all") == ("typ", "slow", "fast")
    assert corner_names("all_high") == ("typ_1p50", "slow_1p35", "fast_1p65")
    assert corner_names("slow") == ("slow",)
    with pytest.raises(KeyError, match="unknown corner 'ss'"):
        corner_names("ss")
    assert StudyConfig(out=tmp_path).corner_dir == tmp_path
    assert StudyConfig(out=tmp_path, corner="fast").corner_dir == tmp_path / "fast"
    setup = make_setup(StudyConfig(out=tmp_path, cells=("sg13g2_dlhq_1",), corner="slow"))
    assert (setup.corner.mos_lib, setup.vdd, setup.temp) == ("mos_ss", 1.08, 125.0)
    with pytest.raises(KeyError, match="set of corners"):
        make_setup(StudyConfig(out=tmp_path, corner="all"))


# --- clock-to-Q ordering -----------------------------------------------------------------------

def _scaled(data: dict, factor: float) -> dict:
    out = copy.deepcopy(data)
    for arc in out["arcs"]:
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if t in arc:
                arc[t] = (np.asarray(arc[t]) * factor).round(6).tolist()
    return out


@pytest.fixture(scope="module")
def headers(kit, tmp_path_factory):
    cache = tmp_path_factory.mktemp("libcache")
    return {k: read_header(kit, CORNERS[k], cache) for k in MAIN}


@pytest.mark.slow
def test_clock_order_holds_and_names_a_planted_inversion(headers):
    typ = {c: synthetic.timing(c, headers["typ"]) for c in CELLS}
    timing = {"typ": typ, "slow": {c: _scaled(d, 1.6) for c, d in typ.items()},
              "fast": {c: _scaled(d, 0.7) for c, d in typ.items()}}
    assert corners.clock_order_violations(timing).empty
    # clock-to-Q points: dlhq_1 GATE->Q, dfrbp_2 CLK->Q and CLK->Q_N, cell_rise and cell_fall
    assert corners.clock_points(typ) == 3 * 2 * 49
    # fast slower than typ at one point of dfrbp_2 CLK->Q_N cell_fall
    arc = next(a for a in timing["fast"]["sg13g2_dfrbp_2"]["arcs"] if a["pin"] == "Q_N" and a["related_pin"] == "CLK")
    arc["cell_fall"][2][5] = 1.01 * typ["sg13g2_dfrbp_2"]["arcs"][2]["cell_fall"][2][5]
    bad = corners.clock_order_violations(timing)
    assert len(bad) == 1
    row = bad.iloc[0]
    assert (row.cell, row.arc, row.table, row.i, row.j) == ("sg13g2_dfrbp_2", "CLK->Q_N rising_edge", "cell_fall", 2, 5)
    assert row.fast_ns > row.typ_ns
    # a D->Q (not clock-to-Q) point out of order is not counted
    dq = next(a for a in timing["slow"]["sg13g2_dlhq_1"]["arcs"] if a["timing_type"] == "combinational")
    dq["cell_rise"][0][0] = 0.0
    assert len(corners.clock_order_violations(timing)) == 1
    # equal values break a strict ordering
    timing["slow"] = typ
    assert len(corners.clock_order_violations(timing)) == 3 * 2 * 49  # slow == typ: every point, one row each


@pytest.mark.slow
def test_clock_order_refuses_a_missing_arc(headers):
    typ = {c: synthetic.timing(c, headers["typ"]) for c in CELLS}
    slow = {c: _scaled(d, 1.5) for c, d in typ.items()}
    slow["sg13g2_dlhq_1"]["arcs"] = [a for a in slow["sg13g2_dlhq_1"]["arcs"] if a["timing_type"] != "rising_edge"]
    with pytest.raises(ValueError, match="GATE->Q rising_edge cell_rise: missing"):
        corners.clock_order_violations({"slow": slow, "typ": typ, "fast": typ})


# --- immunity ordering ---------------------------------------------------------------------------

def _curve(heights: list[float | None], widths: list[float]) -> pd.DataFrame:
    return pd.DataFrame({"cell": "c", "pin": "GATE", "state": "q1", "width_ns": widths,
                         "height_v": heights, "immune_within_rail": [h is None for h in heights]})


def test_immunity_order_interpolates_on_the_first_grid():
    typ = _curve([1.0, 0.8, 0.6, None], [0.01, 0.1, 1.0, 10.0])
    slow = _curve([0.9, 0.7, 0.5], [0.02, 0.2, 2.0])  # narrower span: 0.01 and 10 ns not compared
    fast = _curve([1.2, 0.9, 0.6005, None], [0.01, 0.1, 1.0, 10.0])
    order = corners.immunity_order({"typ": typ, "slow": slow, "fast": fast}, {"typ": 1.2, "slow": 1.08, "fast": 1.32})
    assert list(order.width_ns) == [0.1, 1.0]
    # slow at 0.1 ns: halfway in log width between 0.9 V and 0.7 V
    assert order.slow_v.iloc[0] == pytest.approx(0.9 - 0.2 * np.log(5) / np.log(10))
    assert list(order.order_v) == ["fast>typ>slow", "fast=typ>slow"]
    # as a fraction of VDD at 0.1 ns: slow 0.760/1.08 = 0.704, fast 0.9/1.32 = 0.682, typ 0.8/1.2 = 0.667
    assert order.order_frac_vdd.iloc[0] == "slow>fast>typ"
    counts = corners.immunity_order_counts(order)
    assert counts[["fast>typ>slow", "fast=typ>slow"]].to_numpy().tolist() == [[1, 1]]


# --- arc sets and define_corners ---------------------------------------------------------------

@pytest.fixture(scope="module")
def corner_libs(headers, tmp_path_factory) -> dict[str, list[Path]]:
    """Per-cell and merged libraries of two cells at each corner, from the hand-written inputs."""
    root = tmp_path_factory.mktemp("corners")
    libs = {}
    for k, h in headers.items():
        ctx = LibraryContext(h, 5e-15, library_name(h, k))
        libs[k] = write_libraries(root / k, ctx, CELLS, {c: synthetic.timing(c, h) for c in CELLS},
                                  noise_tables(synthetic.curves(CELLS, h.vdd), h.vdd), f"wunoise_sg13g2_{k}.lib")
    return libs


def _without_hold(path: Path, out: Path) -> Path:
    """A copy of a library whose sg13g2_dlhq_1 lacks its hold_falling timing group."""
    text = path.read_text()
    cell = re.search(r"cell \(\"?sg13g2_dlhq_1\"?\)", text).start()
    hold = re.search(r"timing_type\s*:\s*\"?hold_falling", text[cell:]).start() + cell
    start = text.rfind("timing (", 0, hold)
    out.write_text(text[:start] + text[_group_end(text, start):])
    return out


@pytest.mark.slow
def test_arc_sets_equal_across_corners(corner_libs):
    result = corners.check_arc_sets(corner_libs)
    assert result.ok, result.summary()
    sets = corners.arc_sets(corner_libs["slow"][-1])
    assert set(sets) == set(CELLS)
    assert ("timing", "D", "GATE", "hold_falling", "", "", "fall_constraint rise_constraint") in sets["sg13g2_dlhq_1"]


@pytest.mark.slow
def test_arc_sets_fail_on_a_planted_difference(corner_libs, tmp_path):
    bad = {**corner_libs, "slow": [_without_hold(corner_libs["slow"][-1], tmp_path / "slow.lib")]}
    result = corners.check_arc_sets({k: [v[-1]] for k, v in bad.items()})
    assert not result.ok
    assert result.problems == ("sg13g2_dlhq_1: slow lacks GATE->D hold_falling [fall_constraint rise_constraint]",)
    # a cell missing at one corner
    result = corners.check_arc_sets({"typ": corner_libs["typ"][:2], "fast": corner_libs["fast"][:1]})
    assert result.problems == ("sg13g2_dfrbp_2: not in the fast libraries",)


@pytest.mark.slow
def test_opensta_reads_the_corners_together_clean(corner_libs):
    result = corners.check_define_corners({k: [v[-1]] for k, v in corner_libs.items()})
    assert result.ok, result.summary() + result.log
    assert result.log.count("wunoise: read ") == 3


@pytest.mark.slow
def test_define_corners_fails_on_a_planted_arc_difference(corner_libs, tmp_path):
    bad = _without_hold(corner_libs["fast"][-1], tmp_path / "fast.lib")
    result = corners.check_define_corners({"typ": [corner_libs["typ"][-1]], "slow": [corner_libs["slow"][-1]],
                                           "fast": [bad]})
    assert not result.ok
    assert any("1111" in p and "sg13g2_dlhq_1" in p and "hold" in p for p in result.problems), result.summary()


# --- the held state settles before the glitch at every corner ------------------------------------

@pytest.mark.ngspice
def test_slow_corner_glitch_instant_lets_the_scan_flop_settle(engine, tmp_path):
    """sdfrbpq_1's master (net6) is the slowest node to settle, worst at slow (1.08 V, 125 C). At the
    typ instant (1.1 ns) it still moves 73.9 mV in the last 0.1 ns there, at slow's own (1.4 ns)
    0.8 mV: held_bias refuses the first and takes the second (its check is SETTLED_V, 10 mV)."""
    from dataclasses import replace

    from wunoise.kit.settings import library
    from wunoise.kit.stimulus import held_states, t_glitch_for
    from wunoise.noise.held import SETTLED_V, held_bias, held_sim, logic_nodes
    from wunoise.sim.ngspice import SimError

    setup = make_setup(StudyConfig(out=tmp_path, cells=("sg13g2_sdfrbpq_1",), corner="slow"))
    assert setup.t_glitch_s == pytest.approx(1.4e-9) and t_glitch_for("plain", "typ") == library().t_glitch_s == 1.1e-9
    st = next(s for s in held_states("sg13g2_sdfrbpq_1", ("CLK",)) if s.state == "q1_clk0")
    sim = engine.simulator()
    nodes = logic_nodes(setup.netlists["sg13g2_sdfrbpq_1"])

    def worst_move(s: Setup) -> float:
        m = sim.run(held_sim(s, st))
        return max(abs(m[f"lv_{n.lower()}"] - m[f"sa_{n.lower()}"]) for n in nodes)

    early = replace(setup, t_glitch_s=library().t_glitch_s)
    assert worst_move(early) > 2 * SETTLED_V  # 73.9 mV measured
    with pytest.raises(SimError, match="not settled before the glitch"):
        held_bias(early, st, sim)
    assert worst_move(setup) < 2e-3  # 0.8 mV measured; the corner's instant is the first step below 2 mV
    held_bias(setup, st, sim)
