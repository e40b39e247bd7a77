"""One reader per noise table, tested off its grid, and every worst/least/first of the noise side
in both orders (synthetic inputs; one held run in ngspice for the device-sweep reductions).

The reader: noise/table.NoiseCurve.at, linear in log(width), the end values held outside.
Every check reads noise tables through it: the axis's midpoint checks (noise/grid._interp
builds a NoiseCurve of the two neighbours), playback (read_noise, state_curve, curve_guess),
the table rule (rules.table_heights on table_curves or read_noise) and the crosstalk verdict.
noise/static.py does not interpolate: a threshold is the first sweep point past the fold
(tests/test_noise_gates.py test_static_sweep_starts_on_the_held_branch). noise/clamp.py's
log-linear reading of the junction sweep is tested there too (first, middle, last interval).

| interpolation | test |
|---|---|
| NoiseCurve.at: first and last interval, unequal fractions, on the grid, outside it | test_noise_curve_by_hand |
| immune neighbours at the ceiling (VDD; the clamp limit beyond the rail) | test_immune_neighbours_read_as_their_ceiling |
| grid._interp is the reader | test_grid_midpoints_read_through_the_reader |
| the table rule reads the written tables the same way, flags strictly above | test_table_rule_reads_the_table_as_playback_does |
| Liberty round trip: read_noise reads what the writer wrote, by hand off the grid | test_read_noise_off_the_grid_by_hand |
| fit_iv: vth log-linear in current between sweep points | test_fit_iv_by_hand_in_either_sweep_order |
| clamp.excursion_limit | tests/test_noise_gates.py test_clamp_* |

| reduction | file | test (both orders) |
|---|---|---|
| lowest height over held states per width, and its state | liberty/writer.noise_tables | test_noise_table_lowest_state_in_either_order |
| widest end gap over states | liberty/writer._end_gap | test_end_gap_is_the_widest_in_either_order |
| governing state of a table point (lowest direct) | liberty/noise_playback.compare_tables | test_governing_state_in_either_order |
| worst abs error of the verdict | liberty/noise_playback.playback_verdict | test_verdict_worst_in_either_order |
| critical height over attacked nodes (least) | noise/rules.critical_height | test_critical_height_is_the_least_node_in_any_order |
| V_IL (first unity gain) / V_IH (last) | noise/devices.unity_gain_points | test_unity_gain_points_in_either_sweep_order |
| the DC rule's stage: lowest V_IL rising, highest V_IH falling | noise/devices.most_sensitive, sweep_state | test_most_sensitive_stage_in_either_order, test_sweep_state_reductions_in_either_order |
| nm_inv: least over a node's readers | noise/devices.sweep_state | test_sweep_state_reductions_in_either_order |
| vth least, gm summed, bound ratio greatest over a node's input devices | noise/devices.parallel_inputs | test_parallel_inputs_in_either_order, test_sweep_state_reductions_in_either_order |
| I-V bounds (current crosses i_cc inside the sweep), the bound ratio (greatest) | noise/devices.fit_iv | test_fit_iv_by_hand_in_either_sweep_order |
| slowest internal edge over nodes | noise/grid.slowest_transition | test_slowest_transition_in_either_order |
| highest height that did not flip, rerun at half the step | noise/bisection.bisect_height | test_half_step_reruns_the_flip_and_the_highest_hold |
| node that moved most; first DC crossing; first clamp point past the on-current | noise/held, glitch, static, clamp | tests/test_noise_gates.py |
"""
from __future__ import annotations

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from wunoise.kit.stimulus import held_states
from wunoise.liberty import noise_playback
from wunoise.liberty.writer import (LibertyError, LibraryContext, _end_gap, library_name, noise_tables,
                                    write_libraries)
from wunoise.noise import bisection, devices, grid, rules
from wunoise.noise.bisection import TOL_V, point
from wunoise.noise.devices import DeviceIV, VtcPoints
from wunoise.noise.glitch import Outcome
from wunoise.noise.rules import NodeParams, PinRule
from wunoise.noise.table import NoiseCurve

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_inputs as synthetic  # noqa: E402

PS = 1e-12
# widths 10, 40, 100, 1000 ps (log spacings ln 4, ln 2.5, ln 10), every height different
TABLE = NoiseCurve(np.array([10, 40, 100, 1000]) * PS, np.array([1.2, 0.9, 0.7, 0.6]))
GATE_Q0 = next(s for s in held_states("sg13g2_dlhq_1") if (s.pin, s.state) == ("GATE", "q0"))


# --- the reader ------------------------------------------------------------------------------------

def test_noise_curve_by_hand():
    # first interval at 13 ps: f = ln(13/10) / ln(40/10) = 0.262364 / 1.386294 = 0.189256,
    # 1.2 + f (0.9 - 1.2) = 1.143223
    assert TABLE.at(13 * PS) == pytest.approx(1.143223, abs=1e-6)
    # an inner interval at 60 ps: f = ln(1.5) / ln(2.5) = 0.405465 / 0.916291 = 0.442507, 0.9 - 0.2 f = 0.811499
    assert TABLE.at(60 * PS) == pytest.approx(0.811499, abs=1e-6)
    # last interval at 300 ps: f = ln 3 / ln 10 = 0.477121, 0.7 - 0.1 f = 0.652288
    assert TABLE.at(300 * PS) == pytest.approx(0.652288, abs=1e-6)
    # the grid itself, and the end values held outside it
    assert [TABLE.at(w) for w in TABLE.widths_s] == [1.2, 0.9, 0.7, 0.6]
    assert TABLE.at(1 * PS) == 1.2 and TABLE.at(1e-6) == 0.6


def test_immune_neighbours_read_as_their_ceiling():
    """A state's curve from curves.csv: immune points at its ceiling (VDD within the rails, the
    clamp limit beyond them), read by the same NoiseCurve."""
    rows = [(10, None, True), (40, None, True), (100, 0.8, False), (1000, 0.7, False)]

    def frame(ceiling):
        return pd.DataFrame([{"cell": "c", "pin": "p", "state": "s", "width_ns": w * 1e-3, "height_v": h,
                              "immune_within_rail": i} | ({"ceiling_v": ceiling} if ceiling else {})
                             for w, h, i in rows])
    # beyond the rail, ceiling 0.94 V: at 70 ps f = ln 1.75 / ln 2.5 = 0.610740, 0.94 - 0.14 f = 0.854496
    beyond = noise_playback.state_curve(frame(0.94), "c", "p", "s", 1.2)
    assert beyond.at(70 * PS) == pytest.approx(0.854496, abs=1e-6) and beyond.at(20 * PS) == 0.94
    # within the rail (no ceiling column): VDD, 1.2 - 0.4 f = 0.955704
    within = noise_playback.state_curve(frame(None), "c", "p", "s", 1.2)
    assert within.at(70 * PS) == pytest.approx(0.955704, abs=1e-6)
    # the bisection's guess from it: none where the curve is at its ceiling
    guess = noise_playback.curve_guess(frame(0.94), 1.2)
    st = SimpleNamespace(cell="c", pin="p", state="s")
    assert guess(st, 20 * PS) is None and guess(st, 70 * PS) == pytest.approx(0.854496, abs=1e-6)


def test_grid_midpoints_read_through_the_reader():
    """noise/grid's midpoint check interpolates as the table is read: an immune neighbour at its
    ceiling, log-linear; the same number as NoiseCurve.at, by hand."""
    a, b = point(GATE_Q0, 40 * PS, None, None, 1, 0.94), point(GATE_Q0, 100 * PS, 0.8, None, 1, 0.94)
    assert grid._interp(a, b, 70 * PS) == pytest.approx(0.854496, abs=1e-6)
    for w in (41 * PS, 63.2 * PS, 99 * PS):
        assert grid._interp(a, b, w) == NoiseCurve(np.array([40 * PS, 100 * PS]), np.array([0.94, 0.8])).at(w)
    c = point(GATE_Q0, 1000 * PS, 0.7, None, 1, 0.94)
    assert grid._interp(b, c, 300 * PS) == pytest.approx(0.8 - 0.1 * 0.477121, abs=1e-6)


@pytest.fixture(scope="module")
def written(setup, tmp_path_factory):
    """dlhq_1's tables from synthetic curves, written and read back."""
    h = setup.header
    curves = synthetic.curves(["sg13g2_dlhq_1"], h.vdd)
    tables = noise_tables(curves, h.vdd)
    path = write_libraries(tmp_path_factory.mktemp("readers"), LibraryContext(h, setup.c_load_f, library_name(h, "typ")),
                           ["sg13g2_dlhq_1"], {"sg13g2_dlhq_1": synthetic.timing("sg13g2_dlhq_1", h)}, tables,
                           "merged.lib")[-1]
    return curves, tables, path


def test_read_noise_off_the_grid_by_hand(written, setup):
    curves, tables, path = written
    gate = noise_playback.read_noise(path, setup.vdd)[("sg13g2_dlhq_1", "GATE", "low")]
    t = next(t for t in tables if t.pin == "GATE")
    w, h = t.widths_ns, t.heights_v
    for k, frac in ((0, 0.3), (len(w) - 2, 0.8)):  # first and last interval, unequal fractions
        x = w[k] * (w[k + 1] / w[k]) ** frac  # log position frac of the interval
        assert gate.at(x * 1e-9) == pytest.approx(h[k] + frac * (h[k + 1] - h[k]), abs=2e-6)  # 6 digits written


def test_table_rule_reads_the_table_as_playback_does(written, setup):
    """The fourth rule's table heights are NoiseCurve.at of the tables (as written or read back),
    and a shape flags only strictly above the table height."""
    curves, tables, path = written
    w = np.array([13, 60, 300]) * PS
    mine = rules.table_heights(noise_playback.table_curves(tables), "sg13g2_dlhq_1", "GATE", "low", w)
    read = rules.table_heights(noise_playback.read_noise(path, setup.vdd), "sg13g2_dlhq_1", "GATE", "low", w)
    t = next(t for t in tables if t.pin == "GATE")
    by_hand = NoiseCurve(np.array(t.widths_ns) * 1e-9, np.array(t.heights_v))
    assert mine.tolist() == [by_hand.at(x) for x in w] and read == pytest.approx(mine, abs=2e-6)
    key = ("sg13g2_dlhq_1", "GATE", "q0")
    pr = {key: PinRule(0.5, ())}
    at = float(rules.table_heights(noise_playback.table_curves(tables), *key[:2], "low", np.array([0.06]) * 1e-9)[0])
    assert at == pytest.approx(float(mine[1]), abs=1e-15)
    shapes = pd.DataFrame({"cell": key[0], "pin": key[1], "state": key[2], "polarity": "low",
                           "width_ns": [0.06, 0.06], "height_v": [at, at + 1e-9], "true_flip": [True, True]})
    curve = pd.DataFrame({"cell": key[0], "pin": key[1], "state": key[2], "polarity": "low", "width_ns": [0.06],
                          "height_v": [at], "immune_within_rail": [False]})
    scored, missed, _ = rules.evaluate(pr, shapes, curve, noise_playback.table_curves(tables))
    table_row = scored[scored.rule == rules.TABLE_RULE].iloc[0]
    assert (table_row.viol, table_row.missed) == (1, 1)  # at the height: not flagged (a miss); above it: flagged
    assert missed[missed.rule == rules.TABLE_RULE].height_v.tolist() == [at]


# --- reductions over held states and table points ------------------------------------------------------

def _curve_rows(order: list[str]) -> pd.DataFrame:
    """Two states of dlhq_1 GATE; q0 lowest at 0.1 ns, q1 lowest at 0.2 ns, both immune at 0.05 ns."""
    h = {("q0", 0.05): None, ("q1", 0.05): None, ("q0", 0.1): 0.80, ("q1", 0.1): 0.85,
         ("q0", 0.2): 0.75, ("q1", 0.2): 0.70, ("q0", 0.4): 0.66, ("q1", 0.4): 0.65}
    rows = [{"cell": "sg13g2_dlhq_1", "pin": "GATE", "state": s, "polarity": "low", "width_ns": w, "height_v": v,
             "immune_within_rail": v is None} for (s, w), v in h.items()]
    df = pd.DataFrame(rows)
    return pd.concat([df[df.state == s] for s in order]).iloc[::1 if order[0] == "q0" else -1]


@pytest.mark.parametrize("order", [["q0", "q1"], ["q1", "q0"]])
def test_noise_table_lowest_state_in_either_order(order):
    t, = noise_tables(_curve_rows(order), 1.2)
    assert t.widths_ns == (0.05, 0.1, 0.2, 0.4)
    # the lowest flipping height less TOL_V (the bisection's lower bracket); the ceiling where immune
    assert t.heights_v == pytest.approx((1.2, 0.80 - TOL_V, 0.70 - TOL_V, 0.65 - TOL_V), abs=1e-12)
    assert t.states == ("", "q0", "q1", "q1")
    assert t.immune == (True, False, False, False)


def test_noise_table_lowest_state_tie_keeps_one_height():
    df = _curve_rows(["q0", "q1"])
    df.loc[(df.state == "q1") & (df.width_ns == 0.1), "height_v"] = 0.80
    t, = noise_tables(df, 1.2)
    assert t.heights_v[1] == pytest.approx(0.80 - TOL_V, abs=1e-12) and t.states[1] in ("q0", "q1")
    df.loc[(df.state == "q1") & (df.width_ns == 0.1), "height_v"] = None  # a flip without a height
    with pytest.raises(LibertyError, match="curves: sg13g2_dlhq_1/GATE at 0.1 ns has a flip without a height"):
        noise_tables(df, 1.2)


@pytest.mark.parametrize("gaps", [[7.57, -10.08, 3.0], [3.0, -10.08, 7.57], [-10.08, 3.0, 7.57]])
def test_end_gap_is_the_widest_in_either_order(gaps):
    fits = pd.DataFrame([{"cell": "c", "pin": "p", "polarity": "low", "state": f"s{k}", "flat": False, "gap_mv": g}
                         for k, g in enumerate(gaps)])
    assert _end_gap(fits, "c", "p", "low") == 10.08
    assert _end_gap(fits.assign(flat=True), "c", "p", "low") == 0.0
    assert _end_gap(fits.assign(gap_mv=np.nan), "c", "p", "low") == np.inf


@pytest.mark.parametrize("low_state", ["q0", "q1"])
@pytest.mark.parametrize("reverse", [False, True])
def test_governing_state_in_either_order(written, setup, low_state, reverse):
    """At one table point one state's direct height is the table's (0 %), the other's is 3 %
    lower: the lower governs and fails, whichever state and row order; the other rows pass."""
    _, tables, path = written
    gate = noise_playback.read_noise(path, setup.vdd)[("sg13g2_dlhq_1", "GATE", "low")]
    rows = []
    for w in (0.02, 0.3):
        tv = round(gate.at(w * 1e-9), 6)
        for s in ("q0", "q1"):
            d = tv / 1.03 if (w == 0.3 and s == low_state) else tv * (1 if s == "q0" else 1.01)
            rows.append({"cell": "sg13g2_dlhq_1", "pin": "GATE", "polarity": "low", "state": s, "width_ns": w,
                         "direct_v": round(d, 6), "ceiling_v": setup.vdd})
    direct = pd.DataFrame(rows[::-1] if reverse else rows)
    df = noise_playback.compare_tables(path, direct, setup)
    gov = df[df.governs].set_index("width_ns").state
    assert gov[0.3] == low_state and gov[0.02] == "q0" and len(gov) == 2
    verdict = noise_playback.playback_verdict(df)
    assert len(verdict.problems) == 1 and verdict.problems[0].startswith(f"sg13g2_dlhq_1/GATE/{low_state} at 0.3 ns")


@pytest.mark.parametrize("errs", [[-1.5, 1.0, 0.2], [0.2, 1.0, -1.5], [1.0, -1.5, 0.2]])
def test_verdict_worst_in_either_order(errs):
    df = pd.DataFrame([{"cell": "c", "pin": "p", "state": "s", "width_ns": 0.1 * (k + 1), "table_v": 0.8,
                        "direct_v": 0.8, "err_pct": e, "over_mv": o, "status": "flips", "governs": True}
                       for k, (e, o) in enumerate(zip(errs, [0.5 * e for e in errs]))])
    v = noise_playback.playback_verdict(df)
    assert v.ok and v.log == ("worst |error| 1.500 % over 3 governing points, the table at most +0.500 mV above "
                              "the truth")


# --- reductions of the rules and the device sweeps ------------------------------------------------------

def test_critical_height_is_the_least_node_in_any_order():
    nodes = [NodeParams(0.4, 5e-4, c, 0.5, ik) for c, ik in ((50e-15, 0.0), (1e-15, 2e-5), (10e-15, 1e-4))]
    w = np.array([20e-12, 100e-12, 1e-9])
    for rule in ("dynamic_nm", "keeper_nm"):
        each = np.array([rules.critical_height(rule, PinRule(1.0, (n,)), w) for n in nodes])
        assert (each.min(axis=0) < each.max(axis=0)).all()  # unequal inputs
        for order in ([0, 1, 2], [2, 1, 0], [1, 0, 2], [0, 2, 1]):
            got = rules.critical_height(rule, PinRule(1.0, tuple(nodes[k] for k in order)), w)
            assert got.tolist() == each.min(axis=0).tolist(), (rule, order)


def _tanh(vin: np.ndarray, vdd: float = 1.2, k: float = 20.0, vm: float = 0.61) -> np.ndarray:
    return vdd / 2 * (1 - np.tanh(k * (vin - vm)))


def test_unity_gain_points_in_either_sweep_order():
    vin = np.arange(0.0, 1.2005, 1e-3)
    up = devices.unity_gain_points(vin, _tanh(vin))
    down = devices.unity_gain_points(vin[::-1], _tanh(vin)[::-1])
    assert up.v_il < 0.61 < up.v_ih
    assert (down.v_il, down.v_ih, down.v_oh, down.v_ol) == pytest.approx((up.v_il, up.v_ih, up.v_oh, up.v_ol),
                                                                         abs=1e-12)


def _vtc(v_il: float, v_ih: float) -> VtcPoints:
    return VtcPoints(v_il, 1.1, v_ih, 0.1, -10.0)


def test_most_sensitive_stage_in_either_order():
    a, b = (_vtc(0.50, 0.70), "a"), (_vtc(0.45, 0.75), "b")  # b: lowest V_IL and highest V_IH
    c = (_vtc(0.55, 0.65), "c")
    for pts in ([a, b, c], [c, b, a], [b, a, c], [a, c, b]):
        assert devices.most_sensitive(pts, rising=True)[1] == "b"
        assert devices.most_sensitive(pts, rising=False)[1] == "b"
    d = (_vtc(0.40, 0.60), "d")  # lowest V_IL, lowest V_IH: the rising rule's stage only
    assert devices.most_sensitive([a, d], True)[1] == "d" and devices.most_sensitive([d, a], False)[1] == "a"


def test_parallel_inputs_in_either_order():
    ivs = [DeviceIV(0.38, 2e-4, 0.9), DeviceIV(0.42, 3e-4, 0.7), DeviceIV(0.40, 1e-4, 0.95)]
    for order in ([0, 1, 2], [2, 1, 0], [1, 2, 0]):
        one = devices.parallel_inputs([ivs[k] for k in order])
        assert (one.vth, one.iv_bound_ratio) == (0.38, 0.95) and one.gm == pytest.approx(6e-4)


def test_fit_iv_by_hand_in_either_sweep_order():
    # Id = 1e-9 * 10^(Vgs / 0.1) below 0.6 V (100 mV a decade), then linear: i_cc = 1e-7 A is
    # two decades up, vth = 0.2 V by hand, between the points at 0.15 and 0.25 V
    vgs = np.arange(0.0, 1.2001, 0.05)
    sub = 1e-9 * 10 ** (vgs / 0.1)
    i = np.where(vgs < 0.6, sub, 1e-3 + 2e-3 * (vgs - 0.6))
    gm = 2e-3
    for v, cur in ((vgs, i), (vgs[::-1], i[::-1])):  # a PMOS sweep comes from the top down
        iv = devices.fit_iv(v, cur, 1e-7, gm)
        assert iv.vth == pytest.approx(0.2, abs=1e-9)
        # the bound ratio: the greatest of Id / (gm (Vgs - vth)) above vth + 5 mV: 0.452 at
        # 0.55 V (1e-9 * 10^5.5 / (2e-3 * 0.35)); above 0.6 V (Vgs - 0.1) / (Vgs - 0.2), falling:
        # at 0.6 V 0.5 / 0.4 = 1.25, the greatest, inside the sweep (not its first or last point)
        assert iv.iv_bound_ratio == pytest.approx(1.25, abs=1e-9)
    for i_cc in (i.min(), i.max()):  # the I-V bounds: the current must cross inside the sweep (exclusive)
        with pytest.raises(ValueError, match="never crosses"):
            devices.fit_iv(vgs, i, i_cc, gm)
    assert devices.fit_iv(vgs, i, i.min() * (1 + 1e-9), gm).vth == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError, match="PSP gm 0"):
        devices.fit_iv(vgs, i, 1e-7, 0.0)


@pytest.mark.ngspice
def test_sweep_state_reductions_in_either_order(engine, setup, monkeypatch):
    """sweep_state on dlhq_1 GATE q0 (GATE_B read by two stages: nm_inv the least) and dfrbp_2
    RESET_B q0_clk0 (RESET_B read by two stages: the falling glitch's highest V_IH; net6 driven
    by two devices: least vth, summed gm, greatest ratio), with made-up sweeps in both orders;
    the held runs are ngspice's."""
    d_rb = next(s for s in held_states("sg13g2_dfrbp_2") if (s.pin, s.state) == ("RESET_B", "q0_clk0"))
    for flip in (False, True):
        vtc = {"GATE_B": _vtc(0.5, 0.7), "GATE_BB": _vtc(0.50, 0.70), "qint": _vtc(0.45, 0.72),  # readers of GATE_B
               "net2": _vtc(0.50, 0.66), "net6": _vtc(0.52, 0.74), "net4": _vtc(0.5, 0.7)}
        ivs = {"XN0": DeviceIV(0.4, 1e-4, 0.8), "XP0": DeviceIV(0.37, 2e-4, 0.6), "XP7": DeviceIV(0.41, 3e-4, 0.9)}
        if flip:
            vtc["GATE_BB"], vtc["qint"] = vtc["qint"], vtc["GATE_BB"]
            vtc["net2"], vtc["net6"] = vtc["net6"], vtc["net2"]
            ivs["XP0"], ivs["XP7"] = ivs["XP7"], ivs["XP0"]
        monkeypatch.setattr(devices, "reader_vtc", lambda setup, cell, r, sim: vtc[r.out])
        monkeypatch.setattr(devices, "device_iv", lambda setup, cell, d, sim: ivs[d.name])
        monkeypatch.setattr(devices, "node_capacitance", lambda *a: (1e-15, 1e-4))
        monkeypatch.setattr(devices, "keeper_current", lambda *a: 0.0)
        gate, rb = engine.map(lambda st, sim: devices.sweep_state(setup, st, sim), [GATE_Q0, d_rb], "sweeps")
        t, = gate.targets
        levels = t.held_v  # GATE_B held high: nm = held - V_IH of each reader
        want_reader = "GATE_BB" if flip else "qint"
        assert t.reader == want_reader and t.nm_inv == pytest.approx(levels - 0.72)
        assert rb.dc_reader == ("net2" if flip else "net6") and rb.v_ih == 0.74
        net6 = next(x for x in rb.targets if x.node == "net6")
        assert (net6.vth, net6.iv_bound_ratio) == (0.37, 0.9) and net6.gm == pytest.approx(5e-4)


# --- reductions of the grid and the bisection ---------------------------------------------------------

def test_slowest_transition_in_either_order(setup):
    """The slowest complete 20-80 % edge over every logic node, wherever it is in the record."""
    from wunoise.noise.held import logic_nodes

    names = logic_nodes(setup.netlists["sg13g2_dlhq_1"])
    vdd = setup.vdd
    t = np.linspace(0, 1e-9, 1001)

    def ramp(t0: float, dur: float) -> np.ndarray:
        return np.clip((t - t0) / dur, 0, 1) * vdd  # 0-100 % in dur: 20-80 % in 0.6 dur

    for slow in (0, len(names) - 1, 2):
        cols = []
        for k in range(len(names)):
            cols += [t, ramp(0.1e-9, 0.5e-9 if k == slow else 0.1e-9)]
        result = SimpleNamespace(tables={"nodes.txt": np.column_stack(cols).tolist()})
        fake = SimpleNamespace(result=lambda s: result)
        dur, node = grid.slowest_transition("sg13g2_dlhq_1", setup, fake)
        assert node == names[slow] and dur == pytest.approx(0.3e-9, rel=1e-3)


def test_half_step_reruns_the_flip_and_the_highest_hold(monkeypatch):
    """A wide glitch's bracket is run again at half the step: the answer and the highest height
    that held (not the lowest or the first run); where the half step flips lower, the search
    goes on at that step."""
    runs = []
    thresholds = {0.32e-9: 0.62, 0.16e-9: 0.605, 0.08e-9: 0.605, 0.04e-9: 0.605, 0.02e-9: 0.605, 0.01e-9: 0.605}

    def run_glitch(sim, setup, st, w, h, decide, bias, step):
        runs.append((round(h, 6), step))
        return Outcome(h >= thresholds[round(step, 15)], True, 0.0)
    setup = SimpleNamespace(glitch_start="held", step_s=0.01e-9)
    monkeypatch.setattr(bisection, "run_glitch", run_glitch)
    monkeypatch.setattr(bisection, "held_bias", lambda *a: None)
    monkeypatch.setattr(bisection, "ceiling", lambda *a: 1.2)
    h, outcome, n = bisection.bisect_height(None, setup, GATE_Q0, 64e-9, 0.7, 0.3, check_step=True)
    assert 0.605 <= h < 0.605 + bisection.TOL_V and n == len(runs)
    first_half = [x for x in runs if x[1] == 0.16e-9][:2]
    coarse = [x[0] for x in runs if x[1] == 0.32e-9]
    held_below = max(x for x in coarse if x < 0.62)
    assert {x[0] for x in first_half} == {min(x for x in coarse if x >= 0.62), held_below}
