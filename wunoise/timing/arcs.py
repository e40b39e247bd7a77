"""Delay arcs (NLDM cell_rise/fall, rise/fall_transition): stimulus per arc type and measurement."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from ..kit.stimulus import CellSpec, input_pins, spec
from ..sim.decks import Setup, render
from ..sim.engine import Simulator
from ..sim.ngspice import STOP_MARK, Sim, SimError
from ..sim.tally import RETRIED
from .conventions import (ABORTS, DELAY_TABLES, FAST_EDGE_S, INVERTED_OUTPUTS, PREP_S, RAIL_FRAC, STEP_RETRY_SCALE,
                          STOP_FRAC, T0_S, ArcPlan, Conventions, TimingError, Wave, out_edge_s, pwl_sources, settle_s,
                          step_s)


@dataclass(frozen=True)
class Edge:
    """One measured input edge and the output move it causes."""
    in_pin: str
    in_rising: bool
    out_rising: bool
    t_from: float
    t_to: float


@dataclass
class Scenario:
    waves: dict[str, Wave]
    edges: list[Edge] = field(default_factory=list)

    @property
    def tstop(self) -> float:
        return max([e.t_to for e in self.edges] + [w.end_s for w in self.waves.values()]) + 10e-12


def data_levels(cs: CellSpec, data_value: int, sce: int) -> dict[str, int]:
    """Static input levels with the selected data pin at data_value (scan: the other opposite)."""
    lv = {a: 1 for a in cs.asyncs}
    if cs.scan:
        sel, other = ("SCD", cs.data) if sce else (cs.data, "SCD")
        lv |= {"SCE": sce, sel: data_value, other: 1 - data_value}
    else:
        lv[cs.data] = data_value
    return lv


def _set_levels(waves: dict[str, Wave], levels: dict[str, int], t: float) -> None:
    for p, v in levels.items():
        if waves[p].level != v:
            waves[p].ramp_at(t, v, FAST_EDGE_S)


def _sce_of(when: str | None) -> int:
    if when in (None, "!SCE"):
        return 0  # the functional path; the kit's arc without `when` has the !SCE numbers
    if when == "SCE":
        return 1
    raise TimingError(f"no stimulus for when = {when!r}")


def capture_pulse(cs: CellSpec, waves: dict[str, Wave], t: float, settle: float, stay_on: bool = False) -> float:
    """Open and close a latch (or clock a flop) with fast edges; returns when the output has
    settled (it moves while the pulse is on, into whatever load it drives). stay_on leaves
    the clock at its active level."""
    clk = waves[cs.clock]
    clk.ramp_at(t, cs.clock_on, FAST_EDGE_S)
    if not stay_on:
        clk.ramp_at(t + settle, 1 - cs.clock_on, FAST_EDGE_S)
    return t + settle + PREP_S


def _initial_waves(cs: CellSpec, conv: Conventions, levels: dict[str, int], clock_level: int) -> dict[str, Wave]:
    waves = {p: Wave(levels.get(p, 0), conv) for p in input_pins(cs.name)}
    waves[cs.clock] = Wave(clock_level, conv)
    return waves


def arc_conditions(plan: ArcPlan) -> tuple[str, ...]:
    """States an arc is measured in; its tables hold the worst (largest) value over them.

    An assertion of RESET_B/SET_B has no `when`, and the clock level changes it: dfrbp_2
    RESET_B->Q_N rise_transition at 1 fF is 35 ps with CLK low and 23 ps with CLK high, and
    RESET_B->Q cell_fall at 2.5 ns slew 0.66 ns low and 0.77 ns high (D made no difference)."""
    if plan.timing_type in ("clear", "preset") and plan.timing_sense is not None:
        in_rising = ("cell_rise" in plan.tables) == (plan.timing_sense == "positive_unate")
        if not in_rising:
            return ("clock_idle", "clock_active")
    return ("",)


def arc_scenario(cs: CellSpec, conv: Conventions, plan: ArcPlan, slew_lib: float, load_f: float,
                 condition: str = "") -> Scenario:
    """The stimulus of one delay arc at one (slew, load) point, in one of arc_conditions."""
    inverted = plan.pin in INVERTED_OUTPUTS
    settle = settle_s(load_f)
    rel = plan.related_pin
    if plan.timing_type in ("rising_edge", "falling_edge"):
        # Clock-to-Q: capture 0 (set-up pulse), then capture 1 and 0 on measured active edges.
        if rel != cs.clock or (plan.timing_type == "rising_edge") != (cs.clock_on == 1):
            raise TimingError(f"{cs.name}: {plan.label} does not match the cell's clock {cs.clock}")
        sce = _sce_of(plan.when)
        waves = _initial_waves(cs, conv, data_levels(cs, 0, sce), 1 - cs.clock_on)
        t = capture_pulse(cs, waves, T0_S, settle)
        sc = Scenario(waves)
        ramp = conv.ramp_s(slew_lib, cs.clock_on == 1)
        for value in (1, 0):
            _set_levels(waves, data_levels(cs, value, sce), t)
            t += PREP_S
            waves[rel].ramp_at(t, cs.clock_on, ramp)
            sc.edges.append(Edge(rel, cs.clock_on == 1, (value == 1) != inverted, t, t + ramp + settle))
            t += ramp + settle
            waves[rel].ramp_at(t, 1 - cs.clock_on, FAST_EDGE_S)
            t += PREP_S
        return sc
    if plan.timing_type == "combinational" and cs.kind == "icg" and rel == cs.clock:
        # Clock gate enabled: GCLK follows CLK, both edges measured.
        waves = _initial_waves(cs, conv, {cs.data: 1}, 0)
        sc = Scenario(waves)
        t = T0_S + PREP_S
        for rising in (True, False):
            ramp = conv.ramp_s(slew_lib, rising)
            waves[rel].ramp_at(t, int(rising), ramp)
            sc.edges.append(Edge(rel, rising, rising, t, t + ramp + settle))
            t += ramp + settle
        return sc
    if plan.timing_type == "combinational" and cs.kind == "latch" and rel == cs.data:
        # Latch held open: Q follows D, both edges measured.
        waves = _initial_waves(cs, conv, data_levels(cs, 0, 0), cs.clock_on)
        sc = Scenario(waves)
        t = T0_S + PREP_S
        for rising in (True, False):
            ramp = conv.ramp_s(slew_lib, rising)
            waves[rel].ramp_at(t, int(rising), ramp)
            sc.edges.append(Edge(rel, rising, rising != inverted, t, t + ramp + settle))
            t += ramp + settle
        return sc
    if plan.timing_type in ("clear", "preset") and rel in cs.asyncs:
        return _async_scenario(cs, conv, plan, slew_lib, settle, condition == "clock_active")
    raise TimingError(f"{cs.name}: no stimulus for arc {plan.label}")


def _async_scenario(cs: CellSpec, conv: Conventions, plan: ArcPlan, slew_lib: float, settle: float,
                    clock_active: bool) -> Scenario:
    inverted = plan.pin in INVERTED_OUTPUTS
    out_rising = "cell_rise" in plan.tables
    if ("cell_rise" in plan.tables) == ("cell_fall" in plan.tables):
        raise TimingError(f"{cs.name}: {plan.label} should carry one output direction")
    # positive_unate: the output moves with the input; negative_unate: against it.
    in_rising = out_rising if plan.timing_sense == "positive_unate" else not out_rising
    rel = plan.related_pin
    ramp = conv.ramp_s(slew_lib, in_rising)
    if not in_rising:
        # Assertion (active low): the stored value opposite to what the pin forces, then assert.
        forced_q = 0 if rel == "RESET_B" else 1
        if out_rising != ((forced_q == 1) != inverted):
            raise TimingError(f"{cs.name}: {plan.label} {plan.timing_sense} contradicts {rel} forcing Q={forced_q}")
        waves = _initial_waves(cs, conv, data_levels(cs, 1 - forced_q, 0), 1 - cs.clock_on)
        t = capture_pulse(cs, waves, T0_S, settle, stay_on=clock_active)
        sc = Scenario(waves)
        waves[rel].ramp_at(t, 0, ramp)
        sc.edges.append(Edge(rel, False, out_rising, t, t + ramp + settle))
        return sc
    # Release with the latch open and D=1: the output follows D again (dllrq's arc).
    if cs.kind != "latch" or rel != "RESET_B" or not out_rising or inverted:
        raise TimingError(f"{cs.name}: no stimulus for release arc {plan.label}")
    waves = _initial_waves(cs, conv, data_levels(cs, 1, 0) | {rel: 0}, cs.clock_on)
    sc = Scenario(waves)
    t = T0_S + PREP_S
    waves[rel].ramp_at(t, 1, ramp)
    sc.edges.append(Edge(rel, True, True, t, t + ramp + settle))
    return sc


def arc_sim(setup: Setup, plan: ArcPlan, slew_lib: float, load_lib: float, cell: str, condition: str = "",
            step_scale: float = 1.0) -> tuple[Sim, Scenario]:
    cs, conv = spec(cell), Conventions.from_header(setup.header)
    load_f = load_lib * conv.cap_f
    sc = arc_scenario(cs, conv, plan, slew_lib, load_f, condition)
    out = plan.pin.lower()
    blocks, measures = [], []
    for k, e in enumerate(sc.edges):
        first, second = conv.slew_levels(e.out_rising)
        blocks.append(render("timing_edge", k=k, in_node=e.in_pin.lower(), in_dir="RISE" if e.in_rising else "FALL",
                             out=out, out_dir="RISE" if e.out_rising else "FALL", t_from=f"{e.t_from:.6e}",
                             t_to=f"{e.t_to:.6e}", v_in=f"{conv.v_input(e.in_rising):.6g}",
                             v_out=f"{conv.v_output(e.out_rising):.6g}", v_slew_first=f"{first:.6g}",
                             v_slew_second=f"{second:.6g}"))
        measures += [f"out_start_{k}", f"delay_{k}", f"slew_{k}"] + ([f"out_end_{k}"] if k < len(sc.edges) - 1 else [])
    # The run ends once the last edge's output is within STOP_FRAC of its rail (a breakpoint;
    # every delay and slew crossing comes before it, so their values are those of the full run).
    last, k_last = sc.edges[-1], len(sc.edges) - 1
    band = stop_band(conv, last.out_rising)
    stop_when = f"time gt {last.t_from:.6e} when v({out}) {'gt' if last.out_rising else 'lt'} {band:.6g}"
    blocks.append(f".meas tran band_{k_last} WHEN v({out})={band:.6g} {'RISE' if last.out_rising else 'FALL'}=1 "
                  f"TD={last.t_from:.6e}")
    tmax = step_scale * step_s(min(conv.ramp_s(slew_lib, True), conv.ramp_s(slew_lib, False), out_edge_s(load_f)))
    # The title names only the physical condition, so arcs that share one (sdfrbpq's !SCE and
    # default arcs) share decks and cache entries.
    cond = f"sce{_sce_of(plan.when)}" if plan.timing_type.endswith("_edge") else plan.timing_type + condition
    title = f"{cell} {plan.related_pin}->{plan.pin} {cond} slew={slew_lib:g} load={load_lib:g}"
    deck = render("timing_arc", **setup.common(cell), title=title, out=out, c_load=f"{load_f:.6e}",
                  sources=pwl_sources(sc.waves), tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}", tstop=f"{sc.tstop:.6e}",
                  edges="\n".join(blocks), stop=f"{STOP_MARK} {stop_when}")
    name = f"{cell}-{plan.related_pin}-{plan.pin}-{cond}-s{slew_lib:g}-c{load_lib:g}"
    return Sim(name, deck, tuple(measures), optional=(f"out_end_{k_last}", f"band_{k_last}"),
               stops=(stop_when,)), sc


def stop_band(conv: Conventions, rising: bool) -> float:
    return conv.vdd * (1 - STOP_FRAC) if rising else conv.vdd * STOP_FRAC


def edge_end(m: dict[str, float], k: int, e: Edge, conv: Conventions, name: str) -> float:
    """The output at the end of edge k's window; for the last edge of a run that stopped at
    the rail band, the band (its crossing was measured)."""
    if f"out_end_{k}" in m:
        return m[f"out_end_{k}"]
    if f"band_{k}" in m:
        return stop_band(conv, e.out_rising)
    raise SimError(name, None, f"edge {k}: neither the output at the window's end nor its rail band crossing")


def measure_arc(sim_runner: Simulator, setup: Setup, cell: str, plan: ArcPlan, slew_lib: float,
                load_lib: float) -> dict[str, float]:
    """Library-unit values of the plan's tables at one (slew, load) point: the worst over
    the arc's conditions."""
    worst: dict[str, float] = {}
    for condition in arc_conditions(plan):
        for t, v in measure_arc_once(sim_runner, setup, cell, plan, slew_lib, load_lib, condition).items():
            worst[t] = max(worst.get(t, -math.inf), v)
    return worst


def measure_arc_once(sim_runner: Simulator, setup: Setup, cell: str, plan: ArcPlan, slew_lib: float,
                     load_lib: float, condition: str) -> dict[str, float]:
    """The plan's tables at one point in one of arc_conditions (measure_arc takes the worst)."""
    conv = Conventions.from_header(setup.header)
    sc = arc_scenario(spec(cell), conv, plan, slew_lib, load_lib * conv.cap_f, condition)
    sim, m = run_retrying(sim_runner, lambda scale: arc_sim(setup, plan, slew_lib, load_lib, cell, condition, scale)[0])
    out: dict[str, float] = {}
    for k, e in enumerate(sc.edges):
        start, end = m[f"out_start_{k}"], edge_end(m, k, e, conv, sim.name)
        want_start, want_end = (0.0, conv.vdd) if e.out_rising else (conv.vdd, 0.0)
        tol = RAIL_FRAC * conv.vdd
        if abs(start - want_start) > tol or abs(end - want_end) > tol:
            raise SimError(sim.name, None, f"edge {k}: output {start:.3f} V -> {end:.3f} V, "
                           f"expected {want_start:.2f} V -> {want_end:.2f} V")
        delay, trans = m[f"delay_{k}"], m[f"slew_{k}"]
        if trans <= 0:
            raise SimError(sim.name, None, f"edge {k}: non-positive transition {trans:.3e} s")
        cell_key, trans_key = ("cell_rise", "rise_transition") if e.out_rising else ("cell_fall", "fall_transition")
        out[cell_key] = delay / conv.time_s
        out[trans_key] = conv.lib_transition(trans)
    missing = [t for t in plan.tables if t in DELAY_TABLES and t not in out]
    if missing:
        raise TimingError(f"{sim.name}: the stimulus gave no {', '.join(missing)}")
    return {t: out[t] for t in plan.tables if t in DELAY_TABLES}


def run_retrying(sim_runner: Simulator, make: Callable[[float], Sim]) -> tuple[Sim, dict[str, float]]:
    """Run make(1.0); if ngspice aborted it, run once more with a 7 % smaller step.

    A step that lands on a PWL corner within rounding aborts ngspice ("Timestep too small ...
    timestep = 1.25e-23", or in batch mode only "simulation(s) aborted"; reproduced on dfrbp_2
    CLK->Q at a 1.600 ps step, where 1.583 ps, or the corner moved by 0.1 ps, runs). The rerun
    is the same measurement at a finer step; a second failure raises."""
    sim = make(1.0)
    try:
        return sim, sim_runner.run(sim)
    except SimError as exc:
        if not any(msg in exc.reason for msg in ABORTS):
            raise
    sim = make(STEP_RETRY_SCALE)
    measures = sim_runner.run(sim)
    sim_runner.settle_failed(RETRIED)  # the deck kept in failed/ ran at the finer step
    return sim, measures
