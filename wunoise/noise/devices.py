"""Device sweeps in ngspice for the screening rules, once per cell/pin/state, cached by deck.

Per held state (decks in wunoise/decks/):
- held.sp (noise/held.py): the glitch deck's write and hold without a glitch; every net's
  voltage just before the glitch time is the held bias. Which devices conduct, which nodes a glitch can
  push, and the keeper paths all follow from these levels (kit/topology.py).
- node_ac.sp: C_d, the total capacitance on the rule node at the held bias: the whole cell
  flattened, inputs at their held levels, .nodeset to the held levels (the latch is
  bistable), a 1 A AC current into the node at 10 MHz; Y = 1/v = G + jwC, C_d = Im(Y)/w.
  10 MHz is far below every node's G/C corner (GHz), so capacitance reached through
  conducting devices counts fully; the operating point is checked against the held levels.
- vtc.sp: the VTC of a reading stage cut out of the cell (its complementary paths through
  the node, side gates on), unloaded, 1 mV steps; unity-gain points give V_IL and V_IH.
- mos_iv.sp: one input device alone with its netlist geometry (w, l, ng, ad, as, pd, ps,
  m), source and bulk on its rail and |Vds| = VDD: Id(Vgs), then the PSP operating point
  at |Vgs| = VDD. A single device, not the cell, because eq. 1 is a model of the input
  device's own current at Vds = VDD: in the cell its drain sits at the held node voltage
  and its source behind series devices, which the rule deliberately does not model.
- keeper.sp: I_k_max, the storage pair's keeper paths that conduct in the held state, cut
  out with the feedback cut (every gate tied to its held level, which is its on level;
  clocked series devices included), the node forced to
  NM_inv for a PMOS keeper (Vds = NM_inv - VDD, the paper's bias) and VDD - NM_inv for an
  NMOS keeper.

vth is the constant-current threshold at |Vds| = VDD (|Id| = 100 nA * W/L), a magnitude of
|Vgs| for both device types; gm is PSP's operating-point gm at |Vgs| = |Vds| = VDD.
Why: the rule integrates v_in above vth at the Vds = VDD bias, so the threshold belongs to
that bias (DIBL moves it by ~70 mV from the low-Vds value). At Vds = VDD gm keeps rising up
to Vgs = VDD on this process (no velocity-saturation peak inside the rail), so a max-gm
extrapolation would put its tangent at the rail and its intercept near 0.74 V, far above
where the device conducts, ignoring most of a glitch's charge. With the largest gm of the
range and a threshold where the current is 100 nA * W/L, gm * (v - vth) is at or above the
device's measured current over the glitch's range: eq. 1 bounds the discharge from above,
as a screening rule should (`iv_bound_ratio` in devices.csv shows how far).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence, TypeVar

import numpy as np

from ..kit.netlist import Device, Subckt
from ..kit.stimulus import HeldState, input_pins, spec
from ..kit.topology import ChannelPath, Reader, Target, Topology
from ..sim.decks import Setup, render
from ..sim.engine import Simulator
from ..sim.ngspice import Sim, SimError
from .held import cell_nets, held_levels

VTC_STEP_V = 1e-3
IV_STEP_V = 5e-3
AC_FREQ_HZ = 10e6
I_CC_PER_SQUARE_A = 100e-9  # constant-current threshold criterion, per W/L
R = TypeVar("R")


def _net(name: str) -> str:
    return {"VDD": "vdd", "VSS": "vss"}.get(name, name.lower())


def device_line(d: Device, name: str | None = None) -> str:
    params = " ".join(f"{k}={v}" for k, v in d.params)
    return f"{name or d.name} {_net(d.d)} {_net(d.g)} {_net(d.s)} {_net(d.b)} {d.model} {params}"


def _values(setup: Setup) -> dict[str, object]:
    return dict(mos_lib=setup.corner.mos_lib, temp=f"{setup.temp:g}", vdd=f"{setup.vdd:g}")


def _pairs(row: list[float]) -> list[float]:
    """wrdata writes (scale, value) pairs: the values."""
    return row[1::2]


# --- node capacitance ------------------------------------------------------------------------

def flat_body(sub: Subckt) -> str:
    """The subckt's own lines at top level (ngspice node names are case-insensitive, so the
    cell's nets, VDD and VSS become the deck's nets); whatever a netlist variant adds counts."""
    lines = sub.text.strip().splitlines()
    return "\n".join(lines[1:-1])


def node_ac_sim(setup: Setup, st: HeldState, node: str, levels: dict[str, float]) -> Sim:
    sub = setup.netlists[st.cell]
    inputs = "\n".join(f"VIN_{p} {p.lower()} 0 {st.hold[p] * setup.vdd:g}" for p in input_pins(st.cell))
    internal = [n for n in cell_nets(sub) if n not in sub.inputs]
    deck = render("node_ac", **_values(setup), title=f"{st.key} node {node}", inputs=inputs,
                  devices=flat_body(sub), out=spec(st.cell).output.lower(), c_load=f"{setup.c_load_f:.4e}", node=node.lower(),
                  nodeset=" ".join(f"v({n.lower()})={levels[n]:.4f}" for n in internal),
                  nets=" ".join(f"v({n.lower()})" for n in internal), freq=f"{AC_FREQ_HZ:g}")
    return Sim(f"{st.cell}-{st.pin}-{st.state}-cap-{node}", deck, (), tables=("op.txt", "ac.txt"))


def node_capacitance(setup: Setup, st: HeldState, node: str, levels: dict[str, float],
                     sim: Simulator) -> tuple[float, float]:
    """(C_d in F, G in S) of node at the held bias."""
    s = node_ac_sim(setup, st, node, levels)
    res = sim.result(s)
    sub = setup.netlists[st.cell]
    internal = [n for n in cell_nets(sub) if n not in sub.inputs]
    op = _pairs(res.tables["op.txt"][0])
    topo = Topology(sub)
    for n, v in zip(internal, op):
        # Same state, not same voltage: a transparent latch node may still be settling at the
        # glitch time (sdfrbpq_1 net6 at 1.04 V), while the operating point is settled.
        if n in topo.logic and (v > setup.vdd / 2) != (levels[n] > setup.vdd / 2):
            raise SimError(s.name, None, f"operating point has {n} at {v:.3f} V, held {levels[n]:.3f} V")
    re_v, im_v = _pairs(res.tables["ac.txt"][0])
    y = 1.0 / complex(re_v, im_v)
    c = y.imag / (2 * math.pi * AC_FREQ_HZ)
    if not c > 0:
        raise SimError(s.name, None, f"non-positive capacitance {c:.3e} F on {node}")
    return c, y.real


# --- VTC and unity-gain points ------------------------------------------------------------------

@dataclass(frozen=True)
class VtcPoints:
    v_il: float
    v_oh: float  # output at V_IL
    v_ih: float
    v_ol: float  # output at V_IH
    gain_min: float  # steepest (most negative) gain


def unity_gain_points(vin: np.ndarray, vout: np.ndarray) -> VtcPoints:
    """The two points of an inverting VTC where dVout/dVin = -1, linearly interpolated.

    V_IL is where the gain first falls through -1, V_IH where it last rises back through it,
    along rising vin (a sweep given from the top down is read the same way).
    """
    order = np.argsort(vin, kind="stable")
    vin, vout = np.asarray(vin, float)[order], np.asarray(vout, float)[order]
    gain = np.gradient(vout, vin)
    below = gain < -1.0
    if not below.any() or below[0] or below[-1]:
        raise ValueError("VTC has no inverting region with two unity-gain points inside the sweep")
    i0 = int(np.argmax(below))  # first index below -1
    i1 = int(len(below) - 1 - np.argmax(below[::-1]))  # last index below -1

    def cross(a: int, b: int) -> tuple[float, float]:
        f = (-1.0 - gain[a]) / (gain[b] - gain[a])
        return float(vin[a] + f * (vin[b] - vin[a])), float(vout[a] + f * (vout[b] - vout[a]))

    v_il, v_oh = cross(i0 - 1, i0)
    v_ih, v_ol = cross(i1, i1 + 1)
    return VtcPoints(v_il, v_oh, v_ih, v_ol, float(gain.min()))


def reader_devices(reader: Reader) -> str:
    return "\n".join(device_line(d) for d in reader.devices)


def vtc_sim(setup: Setup, cell: str, reader: Reader) -> Sim:
    sides = "\n".join(f"VSIDE_{g} {g.lower()} 0 {lvl * setup.vdd:g}" for g, lvl in sorted(reader.side_levels().items()))
    deck = render("vtc", **_values(setup), title=f"{cell} {reader.node} -> {reader.out}",
                  **{"in": reader.node.lower()}, out=reader.out.lower(),
                  sides=sides, devices=reader_devices(reader), step=f"{VTC_STEP_V:g}")
    return Sim(f"{cell}-vtc-{reader.node}-{reader.out}", deck, (), tables=("vtc.txt",))


def reader_vtc(setup: Setup, cell: str, reader: Reader, sim: Simulator) -> VtcPoints:
    s = vtc_sim(setup, cell, reader)
    data = np.array(sim.result(s).tables["vtc.txt"])
    try:
        return unity_gain_points(data[:, 0], data[:, 1])
    except ValueError as exc:
        raise SimError(s.name, None, str(exc)) from None


# --- input device: vth and gm ------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceIV:
    vth: float  # |Vgs| at |Id| = 100 nA * W/L, |Vds| = VDD (V)
    gm: float  # PSP operating-point gm at |Vgs| = |Vds| = VDD (S)
    iv_bound_ratio: float  # max over |Vgs| > vth of Id / (gm (|Vgs| - vth)); <= 1: eq. 1 bounds Id


def mos_iv_sim(setup: Setup, cell: str, d: Device) -> Sim:
    vdd = setup.vdd
    nmos = d.is_nmos
    line = device_line(d, "XM1").split(" ", 5)  # keep model and params, new terminals
    device = f"XM1 d g s s {line[5]}"
    deck = render("mos_iv", **_values(setup), title=f"{cell} {d.name}", device=device,
                  v_source=f"{0.0 if nmos else vdd:g}", v_drain=f"{vdd if nmos else 0.0:g}",
                  v_gate_on=f"{vdd if nmos else 0.0:g}", step=f"{IV_STEP_V:g}",
                  instance=f"@n.xm1.n{d.model}")
    return Sim(f"{cell}-iv-{d.name}", deck, (), tables=("iv.txt", "op.txt"))


def device_iv(setup: Setup, cell: str, d: Device, sim: Simulator) -> DeviceIV:
    s = mos_iv_sim(setup, cell, d)
    res = sim.result(s)
    data = np.array(res.tables["iv.txt"])
    vg, i = data[:, 0], np.abs(data[:, 1])
    i_cc = I_CC_PER_SQUARE_A * d.param("w") * float(dict(d.params).get("m", "1")) / d.param("l")
    try:
        return fit_iv(vg if d.is_nmos else setup.vdd - vg, i, i_cc, abs(_pairs(res.tables["op.txt"][0])[0]))
    except ValueError as exc:
        raise SimError(s.name, None, str(exc)) from None


def fit_iv(vgs: np.ndarray, i: np.ndarray, i_cc: float, gm: float) -> DeviceIV:
    """vth where |Id| (i, A, against |Vgs| in vgs, V, in any order) crosses i_cc, log-linear
    between the sweep points around it; the bound ratio over the points above vth + one step.
    A sweep whose current does not cross i_cc inside it, or a gm not above 0, is a ValueError."""
    order = np.argsort(vgs, kind="stable")
    vgs, i = np.asarray(vgs, float)[order], np.asarray(i, float)[order]
    if not (i[0] < i_cc < i[-1]):
        raise ValueError(f"current never crosses {i_cc:.3e} A inside the sweep")
    vth = float(np.interp(np.log(i_cc), np.log(np.maximum(i, 1e-30)), vgs))
    if not gm > 0:
        raise ValueError(f"PSP gm {gm} at the on bias")
    above = vgs > vth + IV_STEP_V
    ratio = float(np.max(i[above] / (gm * (vgs[above] - vth))))
    return DeviceIV(vth, gm, ratio)


def parallel_inputs(ivs: Sequence[DeviceIV]) -> DeviceIV:
    """The input devices a glitch drives into one node, as one: the lowest vth (the first to
    conduct), their gm summed, the largest bound ratio (eq. 1 must bound each)."""
    return DeviceIV(min(iv.vth for iv in ivs), sum(iv.gm for iv in ivs), max(iv.iv_bound_ratio for iv in ivs))


def most_sensitive(points: Sequence[tuple[VtcPoints, R]], rising: bool) -> tuple[VtcPoints, R]:
    """The stage whose DC rule trips first: lowest V_IL for a rising glitch, highest V_IH for a falling one."""
    return min(points, key=lambda pr: pr[0].v_il) if rising else max(points, key=lambda pr: pr[0].v_ih)


# --- keeper current ----------------------------------------------------------------------------

def keeper_sim(setup: Setup, st: HeldState, node: str, paths: tuple[ChannelPath, ...],
               levels: dict[str, float], v_drain: float) -> Sim:
    devices = {d.name: d for p in paths for d in p.devices}
    gates = sorted({d.g for d in devices.values()})
    if node in gates:
        raise SimError(f"{st.key}-keeper-{node}", None, f"a keeper device of {node} is gated by {node}")
    # Feedback cut: each gate is a source at its held rail level (the level that keeps it on).
    lines = [f"VG_{g} {g.lower()} 0 {setup.vdd if levels[g] > setup.vdd / 2 else 0.0:g}" for g in gates]
    deck = render("keeper", **_values(setup), title=f"{st.key} keeper of {node}", node=node.lower(),
                  v_drain=f"{v_drain:.6f}", gates="\n".join(lines),
                  devices="\n".join(device_line(d) for d in devices.values()))
    return Sim(f"{st.cell}-{st.pin}-{st.state}-keeper-{node}", deck, (), tables=("ik.txt",))


def keeper_current(setup: Setup, st: HeldState, target: Target, nm_inv: float,
                   levels: dict[str, float], sim: Simulator) -> float:
    """|I_k_max| (A); 0 when the node has no conducting keeper (a static stage, or a latch
    whose keeper is clocked off in this state)."""
    if not target.keeper:
        return 0.0
    v_drain = nm_inv if target.held_high else setup.vdd - nm_inv
    s = keeper_sim(setup, st, target.node, target.keeper, levels, v_drain)
    return abs(_pairs(sim.result(s).tables["ik.txt"][0])[0])


# --- everything for one held state ------------------------------------------------------------

@dataclass(frozen=True)
class TargetSweep:
    node: str
    inputs: str  # device names
    held_v: float
    reader: str
    keeper: str  # path device names, '|' between parallel paths
    vth: float
    gm: float
    c_d: float
    g_node: float  # AC conductance at the node (S): how hard it is held
    nm_inv: float
    i_k_max: float
    iv_bound_ratio: float


@dataclass(frozen=True)
class StateSweep:
    cell: str
    pin: str
    state: str
    polarity: str
    storage_node: str  # the holding storage node the glitch reaches ('' if none)
    attack_path: str  # pin > ... > storage node
    dc_reader: str  # the pin's receiving stage whose VTC sets the DC rule
    v_il: float
    v_ih: float
    targets: tuple[TargetSweep, ...]


def nm_for(points: VtcPoints, held_v: float, held_high: bool) -> float:
    """DC noise margin of a reader whose input sits at held_v: distance to its unity-gain point."""
    return held_v - points.v_ih if held_high else points.v_il - held_v


def sweep_state(setup: Setup, st: HeldState, sim: Simulator) -> StateSweep:
    sub = setup.netlists[st.cell]
    topo = Topology(sub)
    vdd = setup.vdd
    levels = held_levels(setup, st, sim)
    rising = st.polarity == "low"
    chain = topo.attack_path(st.pin, levels, vdd)

    # DC rule: the most sensitive stage the pin drives (lowest V_IL / highest V_IH).
    pin_readers = topo.readers(st.pin)
    if not pin_readers:
        raise SimError(f"{st.key}-vtc", None, f"no static stage reads {st.pin}")
    dc_pts, dc_reader = most_sensitive([(reader_vtc(setup, st.cell, r, sim), r) for r in pin_readers], rising)

    targets = []
    for t in topo.targets(st.pin, rising, levels, vdd):
        readers = topo.readers(t.node)
        if not readers:
            raise SimError(f"{st.key}-vtc-{t.node}", None, f"no static stage reads {t.node}")
        held_v = levels[t.node]
        nms = [(nm_for(reader_vtc(setup, st.cell, r, sim), held_v, t.held_high), r) for r in readers]
        nm_inv, reader = min(nms, key=lambda nr: nr[0])
        iv = parallel_inputs([device_iv(setup, st.cell, d, sim) for d in t.inputs])
        c_d, g_node = node_capacitance(setup, st, t.node, levels, sim)
        i_k = keeper_current(setup, st, t, nm_inv, levels, sim)
        targets.append(TargetSweep(
            node=t.node, inputs="+".join(d.name for d in t.inputs), held_v=held_v, reader=reader.out,
            keeper="|".join(p.names() for p in t.keeper), vth=iv.vth, gm=iv.gm, c_d=c_d, g_node=g_node,
            nm_inv=nm_inv, i_k_max=i_k, iv_bound_ratio=iv.iv_bound_ratio))
    return StateSweep(st.cell, st.pin, st.state, st.polarity, chain[-1] if chain else "",
                      ">".join(chain) if chain else "", dc_reader.out, dc_pts.v_il, dc_pts.v_ih, tuple(targets))


def sweep_rows(sw: StateSweep) -> list[dict[str, object]]:
    """devices.csv rows: one per attacked node, or one without a node when there is none."""
    base = {"cell": sw.cell, "pin": sw.pin, "state": sw.state, "polarity": sw.polarity,
            "storage_node": sw.storage_node, "attack_path": sw.attack_path, "dc_reader": sw.dc_reader,
            "v_il_v": sw.v_il, "v_ih_v": sw.v_ih}
    if not sw.targets:
        return [base | {"rule_node": ""}]
    return [base | {"rule_node": t.node, "input_devices": t.inputs, "node_held_v": t.held_v,
                    "reader": t.reader, "keeper": t.keeper, "vth_v": t.vth, "gm_s": t.gm,
                    "c_d_f": t.c_d, "g_node_s": t.g_node, "nm_inv_v": t.nm_inv,
                    "i_k_max_a": t.i_k_max, "iv_bound_ratio": t.iv_bound_ratio}
            for t in sw.targets]


def task_sweep(setup: Setup, st: HeldState, sim: Simulator) -> list[dict[str, object]]:
    """The engine's task (top-level, so a Dask executor can ship it): one state's device sweep rows."""
    return sweep_rows(sweep_state(setup, st, sim))
