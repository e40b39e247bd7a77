"""Keeper variants: only the keeper devices' geometry changes; the graph analysis keeps the
kit's keeper; a stronger keeper needs a higher glitch; the sweep's helpers."""
from __future__ import annotations

import math

import pandas as pd
import pytest

from wunoise.flows.curves import height_at
from wunoise.flows.keeper import clock_to_q, table1
from wunoise.kit.netlist import parse_subckts, read_cells
from wunoise.kit.stimulus import held_states
from wunoise.kit.topology import Topology
from wunoise.kit.variants import DEFAULT_POINTS, KeeperError, KeeperPoint, keeper_devices, keeper_variant, parse_point
from wunoise.noise import bisection

CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_lgcp_1", "sg13g2_dllrq_1", "sg13g2_sdfrbpq_1",
         "sg13g2_sdfbbp_1")


def test_keeper_devices_are_the_feedback_paths(kit):
    subs = read_cells(kit, CELLS)
    assert keeper_devices(subs["sg13g2_dlhq_1"]) == {"qint": ("XN5", "XN6", "XP5", "XP6")}
    # both latches of the flop; the master keeper's reset-gated series NMOS XN7 included
    assert keeper_devices(subs["sg13g2_dfrbp_2"]) == {"net5": ("XN10", "XN11", "XP10", "XP11"),
                                                      "net6": ("XN5", "XN6", "XN7", "XP5", "XP6")}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("point", [KeeperPoint(0.5, 1.0), KeeperPoint(3.0, 1.0), KeeperPoint(1.0, 2.0),
                                   KeeperPoint(2.0, 1.5)])
def test_variant_changes_only_keeper_geometry(kit, cell, point):
    sub = read_cells(kit, [cell])[cell]
    var = keeper_variant(sub, point)
    keepers = {n for ns in keeper_devices(sub).values() for n in ns}
    # parse the written text again and diff device by device
    again = parse_subckts(var.text)[cell]
    assert again.pins == sub.pins
    assert [d.name for d in again.devices] == [d.name for d in sub.devices]
    changed = set()
    for a, b in zip(sub.devices, again.devices):
        assert (a.d, a.g, a.s, a.b, a.model) == (b.d, b.g, b.s, b.b, b.model)
        pa, pb = dict(a.params), dict(b.params)
        assert list(pa) == list(pb)
        if a.name not in keepers:
            assert pa == pb, a.name
            continue
        changed.add(a.name)
        for k in pa:
            if k not in ("w", "l", "ad", "as", "pd", "ps"):
                assert pa[k] == pb[k], (a.name, k)
        assert b.param("w") == pytest.approx(point.w * a.param("w"), rel=1e-6)
        assert b.param("l") == pytest.approx(point.l * a.param("l"), rel=1e-6)
        # diffusion: area with w (fixed extension), perimeter 2*(w + extension)
        for k in ("ad", "as"):
            assert b.param(k) / b.param("w") == pytest.approx(a.param(k) / a.param("w"), rel=1e-5)
        for k in ("pd", "ps"):
            assert b.param(k) - 2 * b.param("w") == pytest.approx(a.param(k) - 2 * a.param("w"), abs=1e-12)
    assert changed == keepers
    # apart from device lines of the keeper, the only new lines are the two comments
    old_lines = sub.text.splitlines()
    new_lines = [ln for ln in var.text.splitlines() if ln.split()[0] not in keepers]
    assert [ln for ln in new_lines if ln.startswith("*")] == [ln for ln in new_lines if ln not in old_lines]
    assert len([ln for ln in new_lines if ln not in old_lines]) == 2
    assert [ln for ln in new_lines if ln in old_lines] == [ln for ln in old_lines if ln.split()[0] not in keepers]


def test_kit_point_is_the_kit_text(kit):
    sub = read_cells(kit, ["sg13g2_dlhq_1"])["sg13g2_dlhq_1"]
    assert keeper_variant(sub, KeeperPoint(1.0, 1.0)) is sub
    assert sum(p.is_kit for p in DEFAULT_POINTS) == 1 and len(DEFAULT_POINTS) >= 6


def test_stronger_keeper_keeps_its_name(kit):
    # dfrbp_2's net5 keeper is 3.23 squares against a 4.85-square forward drive: at 3x it is the
    # stronger drive, and only the declared storage node keeps the analysis on the kit's keeper.
    sub = read_cells(kit, ["sg13g2_dfrbp_2"])["sg13g2_dfrbp_2"]
    var = keeper_variant(sub, KeeperPoint(3.0, 1.0))
    pair = next(p for p in Topology(var).pairs() if p.storage == "net5")
    assert pair.keeper_strength == pytest.approx(3 * 3.2308, rel=1e-3)
    assert pair.keeper_strength > pair.forward_strength
    undeclared = parse_subckts("\n".join(ln for ln in var.text.splitlines() if not ln.startswith("*")) + "\n")
    assert "net2" in {p.storage for p in Topology(undeclared["sg13g2_dfrbp_2"]).pairs()}


def test_parse_point():
    assert parse_point("1.5:2") == KeeperPoint(1.5, 2.0)
    assert KeeperPoint(1.5, 1.0).label == "w1p5_l1"
    assert KeeperPoint(1.0, 2.0).strength == 0.5
    with pytest.raises(KeeperError, match="'2x' is not W:L"):
        parse_point("2x")
    with pytest.raises(KeeperError, match="'0:1': factors must be positive"):
        parse_point("0:1")


def test_true_height_interpolates_in_log_width():
    curve = pd.DataFrame({"width_ns": [0.1, 0.4, 1.6], "height_v": [None, 1.0, 0.6],
                          "immune_within_rail": [True, False, False]})
    assert height_at(curve, 0.8) == pytest.approx(0.8)  # halfway in log(width)
    assert height_at(curve, 0.4) == pytest.approx(1.0)
    assert math.isnan(height_at(curve, 0.2))  # between an immune and a finite width: not known
    with pytest.raises(ValueError, match="width 2.0 ns outside the curve's 0.1-1.6 ns"):
        height_at(curve, 2.0)


def test_clock_to_q_reads_the_middle_of_the_clock_arc():
    grid = [[10 * i + j for j in range(7)] for i in range(7)]
    data = {"index_1": [0.1 * k for k in range(7)], "index_2": [0.01 * k for k in range(7)],
            "arcs": [{"pin": "Q", "related_pin": "D", "timing_type": "combinational", "cell_rise": grid,
                      "cell_fall": grid},
                     {"pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge", "cell_rise": grid,
                      "cell_fall": [[-v for v in r] for r in grid]}]}
    got = clock_to_q("sg13g2_dlhq_1", data)
    assert got == {"clk_to_q_rise_ns": 33, "clk_to_q_fall_ns": -33, "clk_slew_ns": pytest.approx(0.3),
                   "load_pf": pytest.approx(0.03)}


def test_table1_layout():
    rows = []
    for w, l, y in ((1.0, 1.0, 10), (2.0, 1.0, 6)):
        for rule, x in (("dc_nm", 30), ("dynamic_nm", 20), ("keeper_nm", 12)):
            rows.append({"cell": "c", "keeper_scale_w": w, "keeper_scale_l": l, "rule": rule, "viol": x,
                         "true_viol": y, "con_pct": 100 * (x - y) / y, "missed": 0,
                         "clk_to_q_rise_ns": 0.2, "clk_to_q_fall_ns": 0.25})
    t = table1(pd.DataFrame(rows), "c")
    assert list(t.columns) == ["keeper (W/L factors)", "W1/L1", "W2/L1"]
    row = t.set_index("keeper (W/L factors)")
    assert row.loc["Keeper-aware (DOMINO) NM %con"].tolist() == ["20.0", "100.0"]
    assert row.loc["true violations"].tolist() == ["10", "6"]


@pytest.mark.ngspice
def test_stronger_keeper_raises_the_gate_threshold(setup, engine):
    """dlhq_1 GATE glitch (the latch opens briefly and D, held opposite, fights the keeper):
    at 0.36 ns q1 flips at 0.861 / 0.873 / 0.918 V with a 0.5x / 1x / 3x keeper width
    (measured); 5 mV is five bisection steps."""
    st = next(s for s in held_states("sg13g2_dlhq_1", ("GATE",)) if s.state == "q1")
    heights = {}
    for p in (KeeperPoint(0.5, 1.0), KeeperPoint(1.0, 1.0), KeeperPoint(3.0, 1.0)):
        var = setup.with_netlist(keeper_variant(setup.netlists[st.cell], p))
        pts = engine.map(lambda w, sim: bisection.curve(st, var, [w], sim), [0.3594e-9], "curve")[0]
        heights[p.w] = pts[0].height_v
    assert heights[0.5] + 5e-3 < heights[1.0] < heights[3.0] - 5e-3
