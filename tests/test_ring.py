"""Ring oscillators: loop extraction, the OpenSTA period on hand-made tables, the .measure
period extraction on a synthetic waveform, and a real ring in ngspice."""
from __future__ import annotations

import pytest

from wunoise.sim.decks import pwl, render
from wunoise.sim.ngspice import Sim, SimError
from wunoise.timing.paths import netlist_subckts, read_verilog
from wunoise.timing.ring import (CROSSINGS, START_PERIODS, crossing_measures, crossings, loop_stages, ring_sim,
                                 spice_period, sta_period, steady_period)

from conftest import CASES


def test_loop_stages_follow_the_ring(setup):
    nl = read_verilog(CASES / "ring_dlhq.v")
    stages = loop_stages(nl, netlist_subckts(setup, nl))
    assert [(s.inst, s.in_pin, s.out_pin, s.in_net, s.out_net) for s in stages] == [
        ("u_l1", "D", "Q", "n0", "n1"), ("u_l2", "D", "Q", "n1", "n2"), ("u_l3", "D", "Q", "n2", "n3"),
        ("u_inv", "A", "Y", "n3", "n0")]
    nl = read_verilog(CASES / "ring_lgcp.v")
    assert [s.in_pin for s in loop_stages(nl, netlist_subckts(setup, nl))] == ["CLK", "A", "A", "A"]


def test_open_chain_is_not_a_ring(setup, tmp_path):
    v = tmp_path / "chain.v"
    v.write_text("module chain (a, y);\n input a;\n output y;\n wire n1;\n"
                 " sg13g2_inv_1 u1 (.A(a), .Y(n1));\n sg13g2_inv_1 u2 (.A(n1), .Y(y));\nendmodule\n")
    nl = read_verilog(v)
    with pytest.raises(ValueError, match="does not close a loop"):
        loop_stages(nl, netlist_subckts(setup, nl))


@pytest.mark.slow
def test_sta_period_on_hand_made_tables(setup, tmp_path):
    """ring_tables.lib: latch D->Q 0.2/0.18 ns + 0.5 x input slew (rise/fall), Q slews 0.03/0.02;
    inverter fall/rise 0.02/0.03 ns + 0.1 x slew, Y slews 0.04/0.05. Loop-consistent slews at
    u_l1: 0.05 rise (the inverter's Y rise), 0.04 fall. Period by hand:
    (0.2+0.025)+(0.18+0.02) + 2*((0.2+0.015)+(0.18+0.01)) + (0.02+0.003)+(0.03+0.002) = 1.29 ns."""
    ring = CASES / "ring_dlhq.v"
    nl = read_verilog(ring)
    sta = sta_period(ring, loop_stages(nl, netlist_subckts(setup, nl)), [CASES / "ring_tables.lib"],
                     tmp_path / "sta.log")
    assert sta.period_ns == pytest.approx(1.29, abs=1e-6)
    first = sta.stages[sta.stages.inst == "u_l1"].set_index("in_dir")
    assert first.at["rise", "in_slew_ns"] == pytest.approx(0.05) and first.at["fall", "in_slew_ns"] == pytest.approx(0.04)
    assert first.at["rise", "delay_ns"] == pytest.approx(0.225)
    inv = sta.stages[sta.stages.inst == "u_inv"].set_index("in_dir")
    assert inv.at["rise", "out_dir"] == "fall" and inv.at["rise", "delay_ns"] == pytest.approx(0.023)
    # the first guess (0.05 ns everywhere) is wrong for the later latches: one correction needed
    assert sta.iterations == 2


def _synthetic(engine, tmp_path, points, name):
    """The ring deck template with a PWL source in place of the cells, measured as a ring is."""
    meas = crossing_measures(["n0"], 0.6, CROSSINGS)
    deck = render("ring", mos_lib="mos_tt", temp="25", vdd="1.2", title=name, subckts="",
                  instances=f"VSYN n0 0 PWL({pwl(points)})", ic="v(n0)=0", tstep="1e-12", tmax="1e-12",
                  tstop=f"{points[-1][0]:.4e}", measures="\n".join(f".meas tran {k} {v}" for k, v in meas.items()))
    return engine.map(lambda s, sim: sim.run(s), [Sim(name, deck, (), optional=tuple(meas))], name)[0]


def _square(t0, periods, ramp=30e-12):
    """Trapezoid square wave: low, ramp up at t, high until t + p/2, ramp down."""
    pts, t = [(0.0, 0.0), (t0, 0.0)], t0
    for p in periods:
        pts += [(t + ramp, 1.2), (t + p / 2, 1.2), (t + p / 2 + ramp, 0.0), (t + p, 0.0)]
        t += p
    return pts


@pytest.mark.ngspice
def test_period_extraction_on_a_synthetic_waveform(engine, tmp_path):
    # start-up: three irregular periods, then 1.2345 ns exactly; the start-up must be skipped
    periods = [0.7e-9, 1.6e-9, 1.1e-9] + [1.2345e-9] * 11
    m = _synthetic(engine, tmp_path, _square(0.2e-9, periods), "synthetic")
    rises = crossings(m, "n0", "r")
    assert len(rises) == CROSSINGS
    assert rises[0] == pytest.approx(0.2e-9 + 15e-12, abs=0.1e-12)  # mid-ramp of the first edge
    period, steady = steady_period(rises, "synthetic")
    assert START_PERIODS == 3
    assert period == pytest.approx(1.2345e-9, abs=0.05e-12)
    assert len(steady) == CROSSINGS - 1 - START_PERIODS


@pytest.mark.ngspice
def test_period_extraction_rejects_drift_and_too_few_cycles(engine, tmp_path):
    drifting = [0.7e-9, 1.6e-9, 1.1e-9] + [1.2e-9 * (1 + 0.002 * k) for k in range(11)]
    m = _synthetic(engine, tmp_path, _square(0.2e-9, drifting), "drifting")
    with pytest.raises(SimError, match="disagree"):
        steady_period(crossings(m, "n0", "r"), "drifting")
    m = _synthetic(engine, tmp_path, _square(0.2e-9, [1e-9] * 6), "short")
    with pytest.raises(SimError, match="did not oscillate"):
        steady_period(crossings(m, "n0", "r"), "short")


@pytest.mark.ngspice
def test_ring_in_ngspice_period_is_the_sum_of_its_stage_delays(setup, engine):
    """ring_lgcp at transistor level: the steady-state period equals the sum of the measured
    rise and fall stage delays (each input edge is answered by the stage's next output edge)."""
    nl = read_verilog(CASES / "ring_lgcp.v")
    stages = loop_stages(nl, netlist_subckts(setup, nl))
    sim = ring_sim(setup, nl, stages, 0.5e-9, "ring_lgcp-test")
    sp = engine.map(lambda s, r: spice_period(r.run(s), stages, s.name), [sim], "ring")[0]
    assert 0.2 < sp.period_ns < 2.0
    assert sp.stages.delay_ns.sum() == pytest.approx(sp.period_ns, rel=2e-3)
    assert (sp.stages.delay_ns > 0.005).all()
