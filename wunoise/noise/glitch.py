"""The truth engine: triangular glitches on a held cell, bisected to the height that flips it.

A true violation is an output switch: the observed output (Q, or GCLK) crosses VDD/2 at any
time from the glitch to the end of the settle window. Whether the stored state also ended
up flipped is recorded beside it (an output that dips and recovers is an edge glitch only).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..kit.stimulus import EDGE_S, T_GLITCH, HeldState, input_pins, pin_waveform, spec
from ..sim.decks import Setup, pwl, render
from ..sim.engine import Simulator
from ..sim.ngspice import ALTER_MARK, Sim, SimError

GLITCH_SEGMENTS = 20  # PWL pieces per glitch edge; see glitch_corners
SPAN_QUANTUM_S = 0.25e-9  # stop times are rounded up to this, so nearby widths share a circuit
UNDECIDED_RERUN = 4  # an undecided output is rerun with this many times the window
SETTLE_CHECK_S = 0.3e-9  # the output must agree at the end and this long before it
GLITCH_MEASURES = ("out_pre", "out_max", "out_min", "out_end", "out_late", "vin_max", "vin_min")
SETTLED_V = 10e-3  # a logic node that moves more than this in the 0.1 ns before the glitch is still settling


def glitch_corners(level_v: float, peak_v: float, width_s: float) -> list[tuple[float, float]]:
    """The triangle as 2*GLITCH_SEGMENTS collinear PWL pieces.

    Every corner is a breakpoint where ngspice lands a step, so inside the glitch the step
    is at most width/40 (a twentieth of the edge, NGSPICE_NOTES.md) while the rest of the run
    keeps the fixed Setup.step_s. Measured with this on 7 pins of 5 cells (dlhq_1 GATE q0/q1,
    lgcp_1 CLK, dfrbp_2 CLK and RESET_B, sdfbbp_1 SET_B, dllrq_1 GATE_N) at 0.22, 0.36 and
    1 ns: 5 ps gives the 1 ps thresholds exactly, 10 ps within 0.59 mV (one bisection step),
    20 ps 1.17 mV; a uniform w/40 step instead cost 4-8x. tests/test_step.py checks 1 mV.
    """
    n = GLITCH_SEGMENTS
    up = [(T_GLITCH + width_s * k / (2 * n), level_v + (peak_v - level_v) * k / n) for k in range(n + 1)]
    down = [(T_GLITCH + width_s / 2 + width_s * k / (2 * n), peak_v + (level_v - peak_v) * k / n)
            for k in range(1, n + 1)]
    return up + down


def span_for(width_s: float) -> float:
    return math.ceil(width_s / SPAN_QUANTUM_S - 1e-9) * SPAN_QUANTUM_S


@dataclass(frozen=True)
class Outcome:
    crossed: bool  # true violation: the output crossed VDD/2
    state_flip: bool  # the output ended on the other side: the stored state flipped
    recovery_s: float | None  # last VDD/2 crossing after the glitch ended, where it crossed


def glitch_sim(setup: Setup, st: HeldState, width_s: float, height_v: float, window_s: float | None = None) -> Sim:
    cell, vdd = st.cell, setup.vdd
    window = window_s or setup.window_s
    level = st.victim_level * vdd
    peak = level - height_v if st.victim_level else level + height_v
    glitch = glitch_corners(level, peak, width_s)
    tstop = T_GLITCH + span_for(width_s) + window
    tmax = setup.step_s
    lines, base_lines = [], []
    for pin in input_pins(cell):
        pts = pin_waveform(st, pin, vdd)
        name = f"V{pin}"
        if pin == st.pin:
            lines.append(f"{name} {pin.lower()} 0 PWL({pwl(pts + glitch)})")
            base_lines.append(f"{name} {pin.lower()} 0 PWL({ALTER_MARK})")
        else:
            lines.append(f"{name} {pin.lower()} 0 PWL({pwl(pts)})")
            base_lines.append(lines[-1])
    out = spec(cell).output.lower()
    settle, settle_names = _settle_measures(setup, cell)
    values = dict(setup.common(cell), settle_measures=settle, title=f"{st.key} w={width_s:.4e} h={height_v:.4f}",
                  victim=st.pin, victim_node=st.pin.lower(), out=out, c_load=f"{setup.c_load_f:.4e}",
                  tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}", tstop=f"{tstop:.4e}",
                  t_check=f"{T_GLITCH - EDGE_S:.4e}", t_glitch=f"{T_GLITCH:.4e}",
                  t_late=f"{tstop - SETTLE_CHECK_S:.4e}", t_end=f"{tstop - 2e-12:.4e}", vhalf=f"{vdd / 2:g}")
    deck = render("glitch", **values, sources="\n".join(lines))
    base = render("glitch", **values | {"title": st.key}, sources="\n".join(base_lines))
    name = f"{cell}-{st.pin}-{st.state}-w{width_s * 1e12:.1f}ps-h{height_v * 1e3:.1f}mV"
    return Sim(name, deck, GLITCH_MEASURES + settle_names, optional=("t_cross",), base=base,
               alter_source=f"v{st.pin.lower()}", alter_pwl=pwl(pin_waveform(st, st.pin, vdd) + glitch))


def _settle_measures(setup: Setup, cell: str) -> tuple[str, tuple[str, ...]]:
    """Each logic node's voltage at the pre-glitch check and 0.1 ns before it."""
    pins = setup.netlists[cell].pins
    lines, names = [], []
    for node in logic_nodes(setup, cell):
        n = node.lower()
        ref = f"v({n})" if node in pins else f"v(xdut.{n})"
        lines.append(f".meas tran sa_{n} FIND {ref} AT={T_GLITCH - EDGE_S - 0.1e-9:.4e}")
        lines.append(f".meas tran sb_{n} FIND {ref} AT={T_GLITCH - EDGE_S:.4e}")
        names += [f"sa_{n}", f"sb_{n}"]
    return "\n".join(lines), tuple(names)


def classify(sim: Sim, st: HeldState, width_s: float, height_v: float, vdd: float,
             m: dict[str, float]) -> tuple[Outcome, bool]:
    """Outcome of one run and whether its output settled; a bad write or glitch is an error."""
    want = st.out_level * vdd
    if abs(m["out_pre"] - want) > 0.1 * vdd:
        raise SimError(sim.name, None, f"state not written before the glitch: {m['out_pre']:.3f} V, "
                       f"expected {want:.2f} V")
    moved = {k[3:]: abs(m[k] - m["sa_" + k[3:]]) for k in m if k.startswith("sb_")}
    worst = max(moved, key=moved.__getitem__, default=None)
    if worst is not None and moved[worst] > SETTLED_V:
        raise SimError(sim.name, None, f"not settled before the glitch: {worst} moved "
                       f"{moved[worst] * 1e3:.0f} mV in the last 0.1 ns")
    peak = m["vin_min"] if st.victim_level else m["vin_max"]
    expect = st.victim_level * vdd + (-height_v if st.victim_level else height_v)
    if abs(peak - expect) > 2e-3:
        raise SimError(sim.name, None, f"glitch peak {peak:.4f} V, expected {expect:.4f} V")
    half = vdd / 2
    crossed = m["out_max"] > half if st.out_level == 0 else m["out_min"] < half
    end_high, late_high = m["out_end"] > half, m["out_late"] > half
    near_rail = min(m["out_end"], vdd - m["out_end"]) < 0.1 * vdd
    settled = end_high == late_high and near_rail
    recovery = None
    if crossed and "t_cross" in m:
        recovery = max(0.0, m["t_cross"] - (T_GLITCH + width_s))
    return Outcome(crossed, end_high != bool(st.out_level), recovery), settled


def run_glitch(sim_runner: Simulator, setup: Setup, st: HeldState, width_s: float, height_v: float) -> Outcome:
    """One glitch; an output still undecided at the end is rerun with a 4x window, then an error."""
    for window in (setup.window_s, UNDECIDED_RERUN * setup.window_s):
        sim = glitch_sim(setup, st, width_s, height_v, window)
        outcome, settled = classify(sim, st, width_s, height_v, setup.vdd, sim_runner.run(sim))
        if settled:
            return outcome
    raise SimError(sim.name, None, f"output undecided after a {UNDECIDED_RERUN * setup.window_s * 1e9:.1f} ns window")


def logic_nodes(setup: Setup, cell: str) -> list[str]:
    # Nodes that drive a gate, and the outputs: stack nodes between series devices only
    # drift by leakage when both are off, which is not a transition.
    sub = setup.netlists[cell]
    return sorted(({d.g for d in sub.devices} | set(sub.outputs)) - {"VDD", "VSS"} - set(input_pins(cell)))
