"""Device sweeps: unity-gain extraction on a synthetic VTC, and real ngspice sweeps."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from wunoise.kit.netlist import Subckt
from wunoise.kit.stimulus import held_states
from wunoise.kit.topology import Topology
from wunoise.noise import devices


def _tanh_vtc(vdd: float, k: float, vm: float, step: float = 1e-3) -> tuple[np.ndarray, np.ndarray]:
    vin = np.arange(0.0, vdd + step / 2, step)
    return vin, vdd / 2 * (1 - np.tanh(k * (vin - vm)))


def test_unity_gain_points_of_a_synthetic_vtc():
    # vout = VDD/2 (1 - tanh(k (vin - vm))): gain = -(VDD/2) k sech^2(k (vin - vm)) = -1 at
    # vin = vm -+ acosh(sqrt(VDD k / 2)) / k; vout there = VDD/2 (1 +- tanh(acosh(...))).
    vdd, k, vm = 1.2, 20.0, 0.61
    x = math.acosh(math.sqrt(vdd * k / 2))
    vin, vout = _tanh_vtc(vdd, k, vm)
    p = devices.unity_gain_points(vin, vout)
    assert p.v_il == pytest.approx(vm - x / k, abs=2e-4)  # 1 mV grid, central differences
    assert p.v_ih == pytest.approx(vm + x / k, abs=2e-4)
    assert p.v_oh == pytest.approx(vdd / 2 * (1 + math.tanh(x)), abs=1e-3)
    assert p.v_ol == pytest.approx(vdd / 2 * (1 - math.tanh(x)), abs=1e-3)
    assert p.gain_min == pytest.approx(-vdd * k / 2, rel=1e-3)
    # an asymmetric curve: the two points move apart by the shift of vm
    p2 = devices.unity_gain_points(*_tanh_vtc(vdd, k, 0.45))
    assert p2.v_il == pytest.approx(0.45 - x / k, abs=2e-4)


def test_unity_gain_points_reject_a_curve_without_gain():
    vin = np.linspace(0, 1.2, 1201)
    with pytest.raises(ValueError, match="no inverting region"):
        devices.unity_gain_points(vin, 1.2 - 0.5 * vin)  # gain -0.5 everywhere


def _once(engine, fn):
    (out,) = engine.map(lambda _, sim: fn(sim), [0], "test")
    return out


@pytest.mark.ngspice
def test_receiving_stage_vtc_matches_the_inverter_of_the_notes(engine, setup):
    """dfrbp_2's CLK stage is XP2 1.12u / XN2 0.74u, the sizes of sg13g2_inv_1, whose unity-gain
    points NGSPICE_NOTES.md gives as 0.529 / 0.678 V (printed to 1 mV, measured with
    ngspice's deriv and meas: 1 mV covers the rounding and the other difference scheme)."""
    topo = Topology(setup.netlists["sg13g2_dfrbp_2"])
    (reader,) = topo.readers("CLK")
    p = _once(engine, lambda sim: devices.reader_vtc(setup, "sg13g2_dfrbp_2", reader, sim))
    assert p.v_il == pytest.approx(0.529, abs=1e-3)
    assert p.v_ih == pytest.approx(0.678, abs=1e-3)
    assert p.gain_min < -10


@pytest.mark.ngspice
def test_input_device_threshold_and_gm(engine, setup):
    """vth is where |Id| = 100 nA W/L at Vds = VDD: an independent operating point at Vgs = vth
    must carry that current; gm at Vgs = VDD must equal the sweep's own slope there."""
    sub = setup.netlists["sg13g2_dfrbp_2"]
    for name in ("XN2", "XP2"):
        d = next(x for x in sub.devices if x.name == name)
        iv = _once(engine, lambda sim: devices.device_iv(setup, "sg13g2_dfrbp_2", d, sim))
        assert 0.3 < iv.vth < 0.5
        assert iv.iv_bound_ratio <= 1.0  # eq. 1 bounds the current from above
        vdd = setup.vdd
        base = devices.mos_iv_sim(setup, "sg13g2_dfrbp_2", d)
        on = f"alter vg dc = {vdd if d.is_nmos else 0.0:g}"
        vg = iv.vth if d.is_nmos else vdd - iv.vth
        deck = base.deck.replace(on, f"alter vg dc = {vg:.6f}")
        assert deck != base.deck
        res = _once(engine, lambda sim: sim.result(replace(base, name=base.name + "-at-vth", deck=deck)))
        i_at_vth = abs(res.tables["op.txt"][0][3])
        i_cc = 100e-9 * d.param("w") / d.param("l")
        assert i_at_vth == pytest.approx(i_cc, rel=0.01)  # log interpolation on a 5 mV grid
        data = np.array(_once(engine, lambda sim: sim.result(base)).tables["iv.txt"])
        vgs = data[:, 0] if d.is_nmos else vdd - data[:, 0]
        i = np.abs(data[:, 1])
        order = np.argsort(vgs)
        slope = np.gradient(i[order], vgs[order])[-1]
        assert iv.gm == pytest.approx(slope, rel=0.01)  # measured: 0.08 % for XN2


@pytest.mark.ngspice
def test_node_capacitance_sees_a_planted_capacitor(engine, setup):
    """C_d of dlhq_1's GATE_B (GATE held low) rises by exactly a 10 fF capacitor planted on it."""
    cell = "sg13g2_dlhq_1"
    st = next(s for s in held_states(cell, ("GATE",)) if s.state == "q1")
    sub = setup.netlists[cell]
    text = sub.text.replace("\n.ends", "\nCPLANT GATE_B VSS 10f\n.ends")
    planted = setup.with_netlist(Subckt(sub.name, sub.pins, sub.devices, text))

    def both(sim):
        levels = devices.held_levels(setup, st, sim)
        assert levels["GATE_B"] > 0.9 * setup.vdd and levels["qint"] > 0.9 * setup.vdd
        return (devices.node_capacitance(setup, st, "GATE_B", levels, sim),
                devices.node_capacitance(planted, st, "GATE_B", levels, sim))

    (c0, g0), (c1, g1) = _once(engine, both)
    assert 1e-15 < c0 < 20e-15
    assert c1 - c0 == pytest.approx(10e-15, rel=1e-3)
    assert g1 == pytest.approx(g0, rel=1e-6)  # a capacitor adds no conductance


@pytest.mark.ngspice
def test_held_state_sweep_of_dlhq_gate(engine, setup):
    st = next(s for s in held_states("sg13g2_dlhq_1", ("GATE",)) if s.state == "q0")
    sw = _once(engine, lambda sim: devices.sweep_state(setup, st, sim))
    assert sw.attack_path == "GATE>GATE_B>qint" and sw.storage_node == "qint"
    (t,) = sw.targets
    assert t.node == "GATE_B" and t.inputs == "XN0" and t.keeper == "" and t.i_k_max == 0.0
    assert 0.3 < t.nm_inv < 0.7 and t.c_d > 1e-15 and t.gm > 1e-4
    assert sw.v_il < sw.v_ih


@pytest.mark.ngspice
def test_keeper_current_of_the_master_latch(engine, setup):
    """dfrbp_2 D glitch with CLK high: net6 is held by the master keeper XN5+XN6+XN7; its
    current at the paper's bias grows with the drain bias and is far below the input device's."""
    st = next(s for s in held_states("sg13g2_dfrbp_2", ("D",)) if s.state == "q1_clk1")
    sw = _once(engine, lambda sim: devices.sweep_state(setup, st, sim))
    (t,) = sw.targets
    assert (t.node, t.keeper, t.inputs) == ("net6", "XN5+XN6+XN7", "XP1")
    assert 1e-6 < t.i_k_max < t.gm * setup.vdd
    topo = Topology(setup.netlists["sg13g2_dfrbp_2"])

    def at(v, sim):
        levels = devices.held_levels(setup, st, sim)
        target = topo.targets("D", False, levels, setup.vdd)[0]
        return devices.keeper_current(setup, st, target, setup.vdd - v, levels, sim)

    lo, hi = engine.map(at, [0.2, 0.6], "keeper")
    assert 0 < lo < hi
