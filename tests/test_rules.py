"""The three rules on synthetic triangles against hand-derived integrals, and the scoring."""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from wunoise.noise import rules
from wunoise.noise.rules import NodeParams, PinRule


def _numeric(w: float, h: float, vth: float, n: int = 200001) -> tuple[float, float]:
    """Time above vth and integral of (v - vth) over it, by brute force on a fine grid."""
    t = np.linspace(0.0, w, n)
    v = h * (1 - np.abs(2 * t / w - 1))
    above = np.clip(v - vth, 0.0, None)
    return float(np.sum(v > vth) * (t[1] - t[0])), float(np.trapezoid(above, t))


def test_triangle_integral_by_hand():
    # w = 1 ns, h = 1.0 V, vth = 0.4 V: T = w (1 - 0.4) = 0.6 ns,
    # integral = 0.5 * 0.6 ns * 0.6 V = 0.18 V ns.
    assert rules.time_above(1e-9, 1.0, 0.4) == pytest.approx(0.6e-9)
    assert rules.integral_above(1e-9, 1.0, 0.4) == pytest.approx(0.18e-9)
    # below the threshold there is no time above it and no charge
    assert rules.time_above(1e-9, 0.3, 0.4) == 0.0
    assert rules.integral_above(1e-9, 0.4, 0.4) == 0.0
    for w, h, vth in [(50e-12, 0.9, 0.38), (2e-9, 0.45, 0.39), (0.3e-9, 1.2, 0.1)]:
        t_num, i_num = _numeric(w, h, vth)
        assert rules.time_above(w, h, vth) == pytest.approx(t_num, rel=1e-4)
        assert rules.integral_above(w, h, vth) == pytest.approx(i_num, rel=1e-6)


P = NodeParams(vth=0.4, gm=5e-4, c_d=5e-15, nm_inv=0.5, i_k_max=1e-4)


def test_rules_flag_by_hand():
    pr = PinRule(dc_height=0.53, nodes=(P,))
    # dynamic margin: 0.5 V * 5 fF / 0.5 mS = 5 ps V = 5e-12 V s
    assert rules.dynamic_margin(P) == pytest.approx(5e-12)
    # w = 100 ps, h = 0.8 V: T = 50 ps, integral = 0.5 * 50 ps * 0.4 V = 10e-12 V s > 5e-12
    # keeper margin: (2.5e-15 C + 0.5 * 50 ps * 0.1 mA) / 0.5 mS = (2.5e-15 + 2.5e-15) / 5e-4 = 10e-12
    # -> exactly at the margin: not flagged (strictly greater flags)
    w, h = np.array([100e-12]), np.array([0.8])
    assert rules.keeper_margin(P, rules.time_above(w, h, P.vth))[0] == pytest.approx(10e-12)
    assert rules.flags("dc_nm", pr, w, h).tolist() == [True]
    assert rules.flags("dynamic_nm", pr, w, h).tolist() == [True]
    assert rules.flags("keeper_nm", pr, w, h * 0.999).tolist() == [False]
    assert rules.flags("keeper_nm", pr, w, h * 1.001).tolist() == [True]
    # a low glitch: DC flags at 0.54 V > 0.53, the dynamic ones see only 5 ps * 0.14 V / 2
    w2, h2 = np.array([10e-12]), np.array([0.54])
    assert rules.flags("dc_nm", pr, w2, h2).tolist() == [True]
    assert rules.flags("dynamic_nm", pr, w2, h2).tolist() == [False]
    # no node attacked: the dynamic rules never flag, the DC rule still does
    empty = PinRule(0.53, ())
    assert not rules.flags("dynamic_nm", empty, w, h).any() and not rules.flags("keeper_nm", empty, w, h).any()
    assert rules.critical_height("keeper_nm", empty, w)[0] == np.inf


def test_critical_heights_solve_their_rule():
    pr = PinRule(0.53, (P,))
    w = np.geomspace(10e-12, 3e-9, 25)
    for rule, margin in (("dynamic_nm", lambda t: rules.dynamic_margin(P)),
                         ("keeper_nm", lambda t: rules.keeper_margin(P, t))):
        h = rules.critical_height(rule, pr, w)
        lhs = rules.integral_above(w, h, P.vth)
        rhs = np.array([margin(t) for t in rules.time_above(w, h, P.vth)]).ravel()
        np.testing.assert_allclose(lhs, rhs, rtol=1e-9)
        assert np.all(np.diff(h) < 0)  # wider glitches need less height
        assert rules.flags(rule, pr, w, h * 1.001).all() and not rules.flags(rule, pr, w, h * 0.999).any()
    # the keeper rule's wide-glitch limit: h -> vth + I_k_max / gm (charge balance per unit time)
    wide = rules.critical_height("keeper_nm", pr, np.array([1e-3]))[0]
    assert wide == pytest.approx(P.vth + P.i_k_max / P.gm, rel=1e-4)
    assert (rules.critical_height("dc_nm", pr, w) == 0.53).all()


def test_two_nodes_flag_when_either_does():
    weak = NodeParams(vth=0.4, gm=5e-4, c_d=50e-15, nm_inv=0.5, i_k_max=0.0)
    strong = NodeParams(vth=0.4, gm=5e-4, c_d=1e-15, nm_inv=0.5, i_k_max=0.0)
    w, h = np.array([100e-12]), np.array([0.7])
    assert not rules.flags("dynamic_nm", PinRule(1.0, (weak,)), w, h).any()
    assert rules.flags("dynamic_nm", PinRule(1.0, (weak, strong)), w, h).all()
    assert rules.critical_height("dynamic_nm", PinRule(1.0, (weak, strong)), w)[0] == pytest.approx(
        rules.critical_height("dynamic_nm", PinRule(1.0, (strong,)), w)[0])


def test_score_with_known_flags():
    flagged = np.array([1, 1, 0, 1, 0, 1, 1, 0], bool)
    truth = np.array([1, 0, 1, 1, 0, 0, 0, 0], bool)
    s = rules.score(flagged, truth)
    assert (s.n_shapes, s.viol, s.true_viol, s.missed) == (8, 5, 3, 1)
    assert s.con_pct == pytest.approx(100 * (5 - 3) / 3)
    none = rules.score(flagged, np.zeros(8, bool))  # y = 0: %con undefined, x are false alarms
    assert (none.viol, none.true_viol, none.con_pct, none.missed) == (5, 0, None, 0)
    with pytest.raises(ValueError, match=r"\(8,\) flags for \(4,\) shapes"):
        rules.score(flagged, truth[:4])


def test_evaluate_tables():
    key = ("cellA", "GATE", "q0")
    pr = {key: PinRule(0.5, (P,))}
    shapes = pd.DataFrame({"cell": "cellA", "pin": "GATE", "state": "q0", "polarity": "low",
                           "width_ns": [0.1, 0.1, 1.0, 0.01], "height_v": [0.85, 0.45, 0.6, 0.9],
                           "true_flip": [True, False, True, False]})
    curves = pd.DataFrame({"cell": "cellA", "pin": "GATE", "state": "q0", "width_ns": [0.1, 1.0],
                           "height_v": [0.7, None], "immune_within_rail": [False, True]})
    immune = pd.DataFrame({"cell": "cellA", "pin": "D", "state": "q0", "polarity": "low",
                           "width_ns": [0.1, 0.2, 0.3], "height_v": [0.9, 0.4, 0.7], "true_flip": False})
    pr[("cellA", "D", "q0")] = PinRule(0.5, ())
    scored, missed, errors = rules.evaluate(pr, pd.concat([shapes, immune]), curves)
    d = scored[scored.pin == "D"].set_index("rule")
    assert d.loc["dc_nm", "viol"] == 2 and d.loc["dc_nm", "true_viol"] == 0
    assert pd.isna(d.loc["dc_nm", "con_pct"])  # y = 0: undefined, never a division
    by = scored[scored.pin == "GATE"].set_index("rule")
    # dc (0.5 V): flags 0.85, 0.6, 0.9 -> x = 3, y = 2, missed 0
    # keeper at w = 0.1 ns, h = 0.85: I = 11.9 ps V > margin 10.3 ps V -> flagged
    assert by.loc["dc_nm", ["viol", "true_viol", "missed"]].tolist() == [3, 2, 0]
    assert by.loc["dc_nm", "con_pct"] == pytest.approx(50.0)
    # keeper at w = 1 ns, h = 0.6: T = 1/3 ns, I = 0.5*(1/3 ns)*0.2 = 33.3 ps V
    # margin (2.5e-15 + 0.5*(1/3 ns)*1e-4)/5e-4 = 38.3 ps V -> not flagged: a miss
    assert by.loc["keeper_nm", ["viol", "missed"]].tolist() == [1, 1]
    assert missed[missed.rule == "keeper_nm"][["width_ns", "height_v"]].values.tolist() == [[1.0, 0.6]]
    e = errors[(errors.rule == "dc_nm")].sort_values("width_ns")
    assert e.error_v.iloc[0] == pytest.approx(0.5 - 0.7)
    assert np.isnan(e.error_v.iloc[1])  # immune in truth: no error value
    summary = rules.cell_summary(scored)
    # cell level: x = 3 + 2 over y = 2, of which the 2 on D are false alarms outright
    assert summary.loc[0, "true viol"] == 2 and summary.loc[0, "dc_nm #viol"] == 5
    assert summary.loc[0, "dc_nm %con"] == 150.0 and summary.loc[0, "dc_nm x where y=0"] == 2
    with pytest.raises(KeyError, match="no sweep"):
        rules.evaluate({}, shapes, curves)
