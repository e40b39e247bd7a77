"""One triangular glitch on a held cell, and its verdict.

A true violation is an output switch: the observed output (Q, or GCLK) crosses VDD/2 at any
time from the glitch to the end of the settle window. Whether the stored state also ended
up flipped is recorded beside it (an output that dips and recovers is an edge glitch only).

Two decks give the same verdicts (`wunoise compare-paths` shows it on every held state):
- from the held state (Setup.glitch_start "held", glitch_held.sp): every net starts at the
  voltages the state's one held run saved (noise/held.py), the glitch comes LEAD_S later, and
  the run ends when decided, at an ngspice breakpoint (decided_stops): the output and every
  logic node back at their held levels; deciding a crossing (bisection), the output at VDD/2;
  deciding the state, the output and storage nodes at the other rail. A run no breakpoint
  ended stops HELD_WINDOW_S after the glitch and is decided when the output and the logic
  nodes sat within SETTLE_TOL_FRAC * VDD of their held level (after a crossing: of a rail) for
  the last HOLD_S; otherwise it is rerun with UNDECIDED_RERUN times the window, and that
  times again, then an error.
- writing the state in every deck (Setup.glitch_start "write", glitch.sp): the reference.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

from ..kit.stimulus import EDGE_S, HeldState, input_pins, pin_waveform, spec
from ..sim.decks import Setup, pwl, render
from ..sim.engine import Simulator
from ..sim.ngspice import ALTER_MARK, STOP_MARK, Sim, SimError
from ..sim.tally import RETRIED
from .held import SETTLED_V, HeldBias, held_bias, logic_nodes, probe

GLITCH_SEGMENTS = 20  # PWL pieces per glitch edge; see glitch_corners
SPAN_QUANTUM_S = 0.25e-9  # stop times are rounded up to this, so nearby widths share a circuit
UNDECIDED_RERUN = 4  # an undecided output is rerun with this many times the window
SETTLE_CHECK_S = 0.3e-9  # the output must agree at the end and this long before it
GLITCH_MEASURES = ("out_pre", "out_max", "out_min", "out_end", "out_late", "vin_max", "vin_min")
LEAD_S = EDGE_S  # a held-start deck's glitch begins this long after its t=0 (held.t_save)
SETTLE_TOL_FRAC = 0.1  # a node within 10 % VDD of a rail (or its held level) is back; as the reference's end check
HOLD_S = 0.1e-9  # ... for the last 0.1 ns of the window
STOP_TOL_FRAC = 0.05  # a breakpoint ends a run once every watched node is this close to its decided level
PEAK_TOL_V = 2e-3  # the pin's voltage against the glitch drawn (ngspice misreads some PWL lists silently)
DECIDES = ("crossing", "state")
# The step of a held-start deck is the setup's (10 ps) up to a glitch 200 times that, then
# width/200, at most MAX_STEP_S: measured on dlhq_1 GATE q1, the threshold at 32 ns is 0.6045 V
# with steps of 10, 40, 80 and 320 ps (w/3200 to w/100), at 128 ns 0.5955 V with 80 and 320 ps;
# sdfrbpq_1 D q0_clk1 at 512 ns, 0.6 V: no flip with 256 ps and 50 ps, a false flip with 2 ns
# (and dfrbp_2 RESET_B q0_clk0 at 4096 ns with 20 ns): larger steps are not used. Every glitch
# of the log grid (<= 1.4 ns) keeps the 10 ps step. Even 0.32 ns is not always enough (dfrbp_2 CLK
# q1_clk1 at 64 ns: a flip missed), so the full table axis checks each wide bisection's bracket
# at half the step (bisection.bisect_height, check_step).
STEPS_PER_WIDTH = 200
MAX_STEP_S = 0.32e-9


# The settle window and the end check span at least this many steps: with the step of a wide
# glitch (step_for) the 0.4 ns window would be one or two steps. Every glitch of the log grid
# keeps HELD_WINDOW_S and HOLD_S (20 and 10 steps of 10 ps).
WINDOW_STEPS = 20
HOLD_STEPS = 10


# A wide glitch's deck that ngspice stops with "Timestep too small" (seen once: sdfrbpq_1 RESET_B
# q1_clk0 at 256 ns, 1.28 ns step, node db while Q switched) is run again with its step this many
# times smaller (the 10 ps step at most); a second failure is an error naming that deck.
STEP_RETRY_DIV = 10


def step_for(setup: Setup, width_s: float) -> float:
    return max(setup.step_s, min(width_s / STEPS_PER_WIDTH, MAX_STEP_S))


def held_window(setup: Setup, step_s: float) -> float:
    return max(setup.held_window_s, WINDOW_STEPS * step_s)


def glitch_corners(level_v: float, peak_v: float, width_s: float, t0_s: float) -> list[tuple[float, float]]:
    """The triangle as 2*GLITCH_SEGMENTS collinear PWL pieces.

    Every corner is a breakpoint where ngspice lands a step, so inside the glitch the step
    is at most width/40 (a twentieth of the edge: the note "ngspice with the IHP SG13G2 kit:
    measured facts", section "Step size and accuracy") while the rest of the run
    keeps the fixed Setup.step_s. Measured with this on 7 pins of 5 cells (dlhq_1 GATE q0/q1,
    lgcp_1 CLK, dfrbp_2 CLK and RESET_B, sdfbbp_1 SET_B, dllrq_1 GATE_N) at 0.22, 0.36 and
    1 ns: 5 ps gives the 1 ps thresholds exactly, 10 ps within 0.59 mV (one bisection step),
    20 ps 1.17 mV; a uniform w/40 step instead cost 4-8x. tests/test_step.py checks 1 mV.
    """
    n = GLITCH_SEGMENTS
    up = [(t0_s + width_s * k / (2 * n), level_v + (peak_v - level_v) * k / n) for k in range(n + 1)]
    down = [(t0_s + width_s / 2 + width_s * k / (2 * n), peak_v + (level_v - peak_v) * k / n)
            for k in range(1, n + 1)]
    return up + down


def span_for(width_s: float) -> float:
    return math.ceil(width_s / SPAN_QUANTUM_S - 1e-9) * SPAN_QUANTUM_S


def triangle_v(level_v: float, peak_v: float, width_s: float, t0_s: float, t_s: float) -> float:
    """The glitch's voltage at t_s."""
    frac = 1.0 - abs(t_s - (t0_s + width_s / 2)) / (width_s / 2)
    return level_v + (peak_v - level_v) * max(frac, 0.0)


@dataclass(frozen=True)
class Outcome:
    crossed: bool  # true violation: the output crossed VDD/2
    state_flip: bool | None  # the output ended on the other side (None: the run stopped at the crossing)
    recovery_s: float | None  # last VDD/2 crossing after the glitch ended, where it crossed


def glitch_levels(st: HeldState, vdd: float, height_v: float) -> tuple[float, float]:
    """The victim's held level and the glitch's peak, height_v toward the other rail (beyond
    the rail for a beyond-rail state)."""
    level = st.victim_level * vdd
    return level, level + height_v if st.rises else level - height_v


def source_lines(st: HeldState, victim_pwl: str, other: Callable[[str], str]) -> tuple[str, str]:
    """The input sources: the victim's PWL (in the loaded circuit, the runner's mark), and
    other(pin) for every other input."""
    lines, base_lines = [], []
    for pin in input_pins(st.cell):
        if pin == st.pin:
            lines.append(f"V{pin} {pin.lower()} 0 PWL({victim_pwl})")
            base_lines.append(f"V{pin} {pin.lower()} 0 PWL({ALTER_MARK})")
        else:
            lines.append(f"V{pin} {pin.lower()} 0 {other(pin)}")
            base_lines.append(lines[-1])
    return "\n".join(lines), "\n".join(base_lines)


def glitch_sim(setup: Setup, st: HeldState, width_s: float, height_v: float, window_s: float | None = None) -> Sim:
    cell, vdd = st.cell, setup.vdd
    window = window_s or setup.window_s
    level, peak = glitch_levels(st, vdd, height_v)
    glitch = glitch_corners(level, peak, width_s, setup.t_glitch_s)
    tstop = setup.t_glitch_s + span_for(width_s) + window
    tmax = setup.step_s
    lines, base_lines = source_lines(st, pwl(pin_waveform(st, st.pin, vdd) + glitch),
                                     lambda pin: f"PWL({pwl(pin_waveform(st, pin, vdd))})")
    out = spec(cell).output.lower()
    settle, settle_names = _settle_measures(setup, cell)
    values = dict(setup.common(cell), settle_measures=settle, title=f"{st.key} w={width_s:.4e} h={height_v:.4f}",
                  victim=st.pin, victim_node=st.pin.lower(), out=out, c_load=f"{setup.c_load_f:.4e}",
                  tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}", tstop=f"{tstop:.4e}",
                  t_check=f"{setup.t_glitch_s - EDGE_S:.4e}", t_glitch=f"{setup.t_glitch_s:.4e}",
                  t_late=f"{tstop - SETTLE_CHECK_S:.4e}", t_end=f"{tstop - 2e-12:.4e}", vhalf=f"{vdd / 2:g}")
    deck = render("glitch", **values, sources=lines)
    base = render("glitch", **values | {"title": st.key}, sources=base_lines)
    name = f"{cell}-{st.pin}-{st.state}-w{width_s * 1e12:.1f}ps-h{height_v * 1e3:.1f}mV"
    return Sim(name, deck, GLITCH_MEASURES + settle_names, optional=("t_cross",), base=base,
               alter_source=f"v{st.pin.lower()}", alter_pwl=pwl(pin_waveform(st, st.pin, vdd) + glitch))


def _settle_measures(setup: Setup, cell: str) -> tuple[str, tuple[str, ...]]:
    """Each logic node's voltage at the pre-glitch check and 0.1 ns before it."""
    pins = setup.netlists[cell].pins
    lines, names = [], []
    for node in logic_nodes(setup.netlists[cell]):
        n = node.lower()
        ref = f"v({n})" if node in pins else f"v(xdut.{n})"
        lines.append(f".meas tran sa_{n} FIND {ref} AT={setup.t_glitch_s - EDGE_S - 0.1e-9:.4e}")
        lines.append(f".meas tran sb_{n} FIND {ref} AT={setup.t_glitch_s - EDGE_S:.4e}")
        names += [f"sa_{n}", f"sb_{n}"]
    return "\n".join(lines), tuple(names)


def classify(sim: Sim, st: HeldState, width_s: float, height_v: float, vdd: float,
             m: dict[str, float], t_glitch_s: float) -> tuple[Outcome, bool]:
    """Outcome of one run and whether its output settled; a bad write or glitch is an error."""
    want = st.out_level * vdd
    if abs(m["out_pre"] - want) > SETTLE_TOL_FRAC * vdd:
        raise SimError(sim.name, None, f"state not written before the glitch: {m['out_pre']:.3f} V, "
                       f"expected {want:.2f} V")
    moved = {k[3:]: abs(m[k] - m["sa_" + k[3:]]) for k in m if k.startswith("sb_")}
    worst = max(moved, key=moved.__getitem__, default=None)
    if worst is not None and moved[worst] > SETTLED_V:
        raise SimError(sim.name, None, f"not settled before the glitch: {worst} moved "
                       f"{moved[worst] * 1e3:.0f} mV in the last 0.1 ns")
    peak = m["vin_max"] if st.rises else m["vin_min"]
    expect = glitch_levels(st, vdd, height_v)[1]
    if abs(peak - expect) > PEAK_TOL_V:
        raise SimError(sim.name, None, f"glitch peak {peak:.4f} V, expected {expect:.4f} V")
    half = vdd / 2
    crossed = m["out_max"] > half if st.out_level == 0 else m["out_min"] < half
    end_high, late_high = m["out_end"] > half, m["out_late"] > half
    near_rail = min(m["out_end"], vdd - m["out_end"]) < SETTLE_TOL_FRAC * vdd
    settled = end_high == late_high and near_rail
    recovery = None
    if crossed and "t_cross" in m:
        recovery = max(0.0, m["t_cross"] - (t_glitch_s + width_s))
    return Outcome(crossed, end_high != bool(st.out_level), recovery), settled


def held_glitch_sim(setup: Setup, st: HeldState, bias: HeldBias, width_s: float, height_v: float,
                    window_s: float, decide: str, step_s: float | None = None) -> Sim:
    """The glitch from the held state: .ic on every net, the inputs at their held levels; the
    step is step_for(width) unless given."""
    step = step_s or step_for(setup, width_s)
    cell, vdd = st.cell, setup.vdd
    sub = setup.netlists[cell]
    level, peak = glitch_levels(st, vdd, height_v)
    victim = [(0.0, level)] + glitch_corners(level, peak, width_s, LEAD_S)
    tstop = LEAD_S + span_for(width_s) + window_s
    t_end = tstop - 2e-12
    hold = max(HOLD_S, HOLD_STEPS * step)
    lines, base_lines = source_lines(st, pwl(victim), lambda pin: f"{bias.levels[pin]:g}")
    out = spec(cell).output.lower()
    ends = []
    for n in bias.watched:
        ends += [f".meas tran hi_{n.lower()} MAX v({probe(sub, n)}) FROM={tstop - hold:.4e} TO={t_end:.4e}",
                 f".meas tran lo_{n.lower()} MIN v({probe(sub, n)}) FROM={tstop - hold:.4e} TO={t_end:.4e}"]
    stops = decided_stops(setup, st, bias, LEAD_S + width_s, decide)
    ic = " ".join(f"v({probe(sub, n)})={v:.6e}" for n, v in bias.levels.items() if n not in st.hold)
    values = dict(setup.common(cell), title=f"{st.key} w={width_s:.4e} h={height_v:.4f}", held=st.key,
                  victim=st.pin, victim_node=st.pin.lower(), out=out, c_load=f"{setup.c_load_f:.4e}",
                  stop="\n".join(f"{STOP_MARK} {c}" for c in stops), ic=ic, tstep=f"{step:.3e}",
                  tmax=f"{step:.3e}", tstop=f"{tstop:.4e}", tstop_ns=f"{tstop * 1e9:.4g}",
                  t_glitch=f"{LEAD_S:.4e}", t_end=f"{t_end:.4e}",
                  extreme="MAX" if st.rises else "MIN", vhalf=f"{vdd / 2:g}", hold_ns=f"{hold * 1e9:g}",
                  end_measures="\n".join(ends))
    deck = render("glitch_held", **values, sources=lines)
    # The loaded circuit leaves out the width's breakpoints: the worker gives them with each run.
    base = render("glitch_held", **values | {"title": st.key, "stop": "* breakpoints: see each run"},
                  sources=base_lines)
    name = f"{cell}-{st.pin}-{st.state}-held-w{width_s * 1e12:.1f}ps-h{height_v * 1e3:.1f}mV-{decide}"
    optional = ("vin_ext", "vin_cross", "t_cross", "t_fall_last", "t_rise_last", "reached",
                *(f"{side}_{n.lower()}" for n in bias.watched for side in ("hi", "lo")))
    return Sim(name, deck, ("out_pre",), optional=optional, base=base, alter_source=f"v{st.pin.lower()}",
               alter_pwl=pwl(victim), stops=stops)


def decided_stops(setup: Setup, st: HeldState, bias: HeldBias, t_glitch_end: float, decide: str) -> tuple[str, ...]:
    """The breakpoints that end a run once it is decided, after the glitch: the output and every
    logic node back within STOP_TOL_FRAC * VDD of its held level (no flip, and no pulse still on
    its way through the cell's clock or data buffers); deciding a crossing, the output at VDD/2;
    deciding the state, the output and every storage node held at a rail that close to the
    other rail (flipped)."""
    vdd, tol = setup.vdd, STOP_TOL_FRAC * setup.vdd
    sub = setup.netlists[st.cell]
    after = f"v(wunoise_t) gt {t_glitch_end * 1e9:.6g}"  # the deck's clock node (time in ns)
    back = [after] + [f"v({probe(sub, n)}) gt {bias.levels[n] - tol:.6g} when v({probe(sub, n)}) lt "
                      f"{bias.levels[n] + tol:.6g}" for n in bias.watched]
    out = probe(sub, bias.watched[0])
    if decide == "crossing":
        # guarded by the clock too: measured, a fresh circuit's first check can see a 0 V output
        crossing = f"v({out}) {'lt' if st.out_level else 'gt'} {vdd / 2:g}"
        return " when ".join(back), f"v(wunoise_t) gt {LEAD_S * 1e9:.6g} when {crossing}"
    flipped = [after]
    for n in (bias.watched[0], *bias.storage):
        level = bias.levels[n]
        if min(level, vdd - level) <= tol:  # held at a rail: flipped is the other one
            other = f"lt {tol:.6g}" if level > vdd / 2 else f"gt {vdd - tol:.6g}"
            flipped.append(f"v({probe(sub, n)}) {other}")
    return " when ".join(back), " when ".join(flipped)


def classify_held(sim: Sim, st: HeldState, bias: HeldBias, width_s: float, height_v: float, vdd: float,
                  m: dict[str, float], decide: str) -> tuple[Outcome, bool]:
    """Outcome of a held-start run and whether it is decided; a glitch not drawn, or an output
    not at its held level when the glitch starts, is an error."""
    held_out = st.out_level * vdd
    if abs(m["out_pre"] - held_out) > SETTLE_TOL_FRAC * vdd:
        raise SimError(sim.name, None, f"output {m['out_pre']:.3f} V when the glitch starts, held {held_out:.2f} V")
    level, peak = glitch_levels(st, vdd, height_v)
    crossed = "t_cross" in m
    stopped = crossed and decide == "crossing"  # the run ended at the crossing, maybe before the peak
    drawn = [] if stopped else [("vin_ext", peak)]
    if crossed:
        drawn.append(("vin_cross", triangle_v(level, peak, width_s, LEAD_S, m["t_cross"])))
    for key, want in drawn:
        if key not in m:
            raise SimError(sim.name, None, f"no {key}: the glitch on the pin was not measured")
        if abs(m[key] - want) > PEAK_TOL_V:
            raise SimError(sim.name, None, f"{key} {m[key]:.4f} V, the glitch drawn has {want:.4f} V")
    if stopped:
        return Outcome(True, None, None), True
    half, tol = vdd / 2, SETTLE_TOL_FRAC * vdd
    falls, rises = m.get("t_fall_last", -1.0), m.get("t_rise_last", -1.0)
    end_high = bool(st.out_level) if not crossed else rises > falls
    recovery = max(0.0, max(falls, rises) - (LEAD_S + width_s)) if crossed else None
    outcome = Outcome(crossed, end_high != bool(st.out_level), recovery)
    if "reached" not in m:
        return outcome, True  # a breakpoint ended it: the nodes were back, or flipped, by STOP_TOL_FRAC
    settled = True
    for n in bias.watched:
        lo, hi = m.get(f"lo_{n.lower()}"), m.get(f"hi_{n.lower()}")
        if lo is None or hi is None:
            raise SimError(sim.name, None, f"no end-of-window range for {n}")
        # Without a crossing every node must be back at its held level: a storage node already
        # on the other rail may still flip the output after the window.
        targets = (bias.levels[n], 0.0, vdd) if crossed else (bias.levels[n],)
        settled &= any(abs(hi - t) <= tol and abs(lo - t) <= tol for t in targets)
    out = bias.watched[0]
    settled &= (m[f"lo_{out.lower()}"] > half) == end_high == (m[f"hi_{out.lower()}"] > half)
    return outcome, settled


def run_glitch(sim_runner: Simulator, setup: Setup, st: HeldState, width_s: float, height_v: float,
               decide: str = "state", bias: HeldBias | None = None, step_s: float | None = None) -> Outcome:
    """One glitch; decide="crossing" may stop at the output's crossing (state_flip unknown).
    An output still undecided at the end is rerun with a 4x window, then an error. step_s: the
    held start's step (default step_for(width))."""
    if decide not in DECIDES:
        raise ValueError(f"decide {decide!r}: one of {', '.join(DECIDES)}")
    if setup.glitch_start == "write":
        return _run_written(sim_runner, setup, st, width_s, height_v)
    bias = bias or held_bias(setup, st, sim_runner)
    step = step_s or step_for(setup, width_s)
    try:
        return _run_held(sim_runner, setup, st, bias, width_s, height_v, decide, step)
    except SimError as exc:
        if step <= setup.step_s or "Timestep too small" not in exc.reason:
            raise
    outcome = _run_held(sim_runner, setup, st, bias, width_s, height_v, decide, max(setup.step_s, step / STEP_RETRY_DIV))
    sim_runner.settle_failed(RETRIED)  # the deck kept in failed/ ran at the finer step
    return outcome


def _run_held(sim_runner: Simulator, setup: Setup, st: HeldState, bias: HeldBias, width_s: float, height_v: float,
              decide: str, step: float) -> Outcome:
    base = held_window(setup, step)
    # a third, 16x window: at slow (1.08 V, 125 C) dfrbp_2 CLK q0_clk0 at 459.5 ps and 1.057 V
    # was still between the rails after 1.6 ns (2026-12-17); the first two keep their decks
    windows = (base, UNDECIDED_RERUN * base, UNDECIDED_RERUN ** 2 * base)
    for window in windows:
        sim = held_glitch_sim(setup, st, bias, width_s, height_v, window, decide, step)
        outcome, settled = classify_held(sim, st, bias, width_s, height_v, setup.vdd, sim_runner.run(sim), decide)
        if settled:
            return outcome
    raise SimError(sim.name, None, f"not back at a rail after a {windows[-1] * 1e9:.1f} ns window")


def _run_written(sim_runner: Simulator, setup: Setup, st: HeldState, width_s: float, height_v: float) -> Outcome:
    """The reference: every deck writes the state; always decides the stored state."""
    for window in (setup.window_s, UNDECIDED_RERUN * setup.window_s):
        sim = glitch_sim(setup, st, width_s, height_v, window)
        outcome, settled = classify(sim, st, width_s, height_v, setup.vdd, sim_runner.run(sim), setup.t_glitch_s)
        if settled:
            return outcome
    raise SimError(sim.name, None, f"output undecided after a {UNDECIDED_RERUN * setup.window_s * 1e9:.1f} ns window")
