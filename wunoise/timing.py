"""NLDM and constraint characterisation of the cells in ngspice, and its comparison with the kit.

Conventions (all read from the shipped Liberty header, none hard-coded):
- Delay: from the input crossing input_threshold_pct_rise/fall of VDD to the output crossing
  output_threshold_pct_rise/fall.
- Slew: Liberty transition values times slew_derate_from_library are the times between
  slew_lower_threshold_pct and slew_upper_threshold_pct. An input of table slew s is an ideal
  linear full-swing ramp of s * derate / (upper - lower) (20-80 % of it then measures s * derate);
  an output transition is the measured lower-upper time divided by derate.
- Load: index_2 values in capacitive_load_unit, one capacitor on the measured output only.
- Constraints: the separation between the constrained and the related pin's threshold
  crossings, bisected to BISECT_TOL_S. A check passes when the output makes its expected move
  no later than (1 + PUSHOUT) times the reference delay (constrained pin far from the edge)
  and ends at the right rail, or, where the output must not move, when it stays within
  STAY_FRAC * VDD of its rail. The reference delay is from the related edge for flip-flops and
  the clock gate, and from the constrained edge for latches (their D->Q delay). Output load
  the cell's smallest table load, index_2[0].
- Input capacitance: charge from the pin's ideal source over one full ramp of slew
  index_1[CAP_SLEW_INDEX], rise and fall, divided by VDD; capacitance is their mean.

min_pulse_width and non_seq_setup/hold arcs of the shipped cells are not characterised.
"""
from __future__ import annotations

import json
import math
import os
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path
from typing import Callable

import numpy as np
import pandas as pd

from .decks import Setup, pwl, render
from .kit import LibertyHeader
from .runner import ALTER_MARK, Engine, Sim, SimError, Simulator
from .stimulus import CellSpec, input_pins, spec

FAST_EDGE_S = 30e-12  # edges that only set a state up: fast against every delay of the cells
T0_S = 0.2e-9  # first edge of a run
PREP_S = 0.5e-9  # after a set-up edge: the cell has settled (delays at 1 fF are ~0.15 ns)
SETTLE_S = 0.8e-9  # after a measured edge, plus SETTLE_S_PER_F * load: the output reaches its rail
SETTLE_S_PER_F = 12e3  # 12 ns/pF: an X1 output into 0.3 pF settles 10 % in < 4 ns
RAIL_FRAC = 0.1  # an output within 10 % of VDD of a rail is at that rail
PUSHOUT = 0.10  # constraint criterion: clock-to-Q (latch: D-to-Q) push-out of 10 %
STAY_FRAC = 0.10  # constraint criterion where the output must hold: no excursion of 10 % VDD
BISECT_TOL_S = 1e-12
BRACKET_STEP_S = 8e-12  # first widening step around a bisection's starting guess
X_QUANTUM_S = 0.25e-9  # constraint runs share a timeline over this much separation
X_MARGIN_S = 0.5e-9  # the far (reference) separation: both full ramps plus this apart
CAP_SLEW_INDEX = 3  # input capacitance at index_1[3] (0.33 ns typ): mid-grid
STEP_MAX_S = 10e-12
# Constraint runs time one output crossing only: with a 10 ps cap it moved 0.5 ps against a
# 2.6 ps one (dfrbp_2 setup, 18.6 ps slews), at half the cost; a 20 ps cap moved it 2 ps.
CONSTRAINT_STEP_S = 10e-12
STEP_MIN_S = 0.5e-12
# Max step = fastest edge of the run / 8. Measured at 1 fF (dfrbp_2 CLK->Q, dlhq_1 GATE->Q,
# slews 18.6 ps and 2.5 ns): 20-80 % transitions within 1 % and delays within 0.05 % of a
# 0.25 ps step. Loads from 23 fF up run at the 10 ps cap: delays within 0.07 % and
# transitions within 0.3 % of a 1 ps step (same cells, slews 18.6 ps to 2.5 ns, up to 0.6 pF).
STEPS_PER_EDGE = 8
STEP_RETRY_SCALE = 0.93  # see run_retrying
ABORTS = ("Timestep too small", "simulation(s) aborted")
OUT_EDGE_EST_S = 15e-12  # an output edge at load C takes at least ~15 ps + 4 ns/pF * C
OUT_EDGE_S_PER_F = 4e3

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SETUP_LIKE = ("setup_rising", "setup_falling", "recovery_rising", "recovery_falling")
HOLD_LIKE = ("hold_rising", "hold_falling", "removal_rising", "removal_falling")
INVERTED_OUTPUTS = ("Q_N",)


class TimingError(RuntimeError):
    """A characterisation that cannot be set up or whose answer is not bracketed."""


# --- conventions -------------------------------------------------------------------------

@dataclass(frozen=True)
class Conventions:
    """Thresholds and units of the shipped header, as fractions of VDD and SI factors."""
    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float
    time_s: float  # one library time unit in seconds
    cap_f: float  # one library capacitance unit in farads

    @classmethod
    def from_header(cls, header: LibertyHeader) -> "Conventions":
        a = header.attributes

        def pct(key: str) -> float:
            return float(a[key]) / 100.0  # type: ignore[arg-type]

        return cls(header.vdd, pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                   pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                   pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                   pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                   float(a.get("slew_derate_from_library", 1.0)),  # type: ignore[arg-type]
                   header.unit("time_unit"), header.unit("capacitive_load_unit"))

    def ramp_s(self, slew_lib: float, rising: bool) -> float:
        """Full-swing linear ramp whose lower-upper threshold time is slew_lib * derate."""
        lo, hi = (self.slew_lower_rise, self.slew_upper_rise) if rising else (self.slew_lower_fall, self.slew_upper_fall)
        return slew_lib * self.time_s * self.derate / (hi - lo)

    def lib_transition(self, between_thresholds_s: float) -> float:
        return between_thresholds_s / self.derate / self.time_s

    def v_input(self, rising: bool) -> float:
        return self.vdd * (self.input_rise if rising else self.input_fall)

    def v_output(self, rising: bool) -> float:
        return self.vdd * (self.output_rise if rising else self.output_fall)

    def slew_levels(self, rising: bool) -> tuple[float, float]:
        """The output's first and second slew threshold in the direction of travel (volts)."""
        if rising:
            return self.vdd * self.slew_lower_rise, self.vdd * self.slew_upper_rise
        return self.vdd * self.slew_upper_fall, self.vdd * self.slew_lower_fall

    def input_fraction(self, rising: bool) -> float:
        """Fraction of a ramp's duration before it crosses the input threshold."""
        return self.input_rise if rising else 1.0 - self.input_fall


class Wave:
    """A digital input as PWL corners; each move is placed by its threshold crossing."""

    def __init__(self, level: int, conv: Conventions):
        self.level, self.conv = level, conv
        self.points: list[tuple[float, float]] = [(0.0, level * conv.vdd)]

    def ramp_at(self, start_s: float, level: int, ramp_s: float) -> float:
        """Ramp to `level` starting at start_s; returns the threshold crossing time."""
        if level == self.level:
            raise TimingError(f"wave already at {level}")
        if start_s <= self.points[-1][0]:
            raise TimingError(f"edge at {start_s:.4e} s overlaps the previous one at {self.points[-1][0]:.4e} s")
        vdd = self.conv.vdd
        self.points += [(start_s, self.level * vdd), (start_s + ramp_s, level * vdd)]
        self.level = level
        return start_s + self.conv.input_fraction(level == 1) * ramp_s

    def cross_at(self, t50_s: float, level: int, ramp_s: float) -> float:
        """Ramp to `level` crossing the input threshold at t50_s; returns the ramp start."""
        start = t50_s - self.conv.input_fraction(level == 1) * ramp_s
        self.ramp_at(start, level, ramp_s)
        return start

    @property
    def end_s(self) -> float:
        return self.points[-1][0]


def settle_s(load_f: float) -> float:
    return SETTLE_S + SETTLE_S_PER_F * load_f


def step_s(fastest_edge_s: float) -> float:
    """Max transient step: a twelfth of the fastest measured edge (set-up edges are breakpoints)."""
    return min(STEP_MAX_S, max(STEP_MIN_S, fastest_edge_s / STEPS_PER_EDGE))


def out_edge_s(load_f: float) -> float:
    """A lower bound of an output's full edge at this load, for the step of a run that times it."""
    return OUT_EDGE_EST_S + OUT_EDGE_S_PER_F * load_f


def _sources(waves: dict[str, Wave], altered: str = "") -> str:
    """One PWL source per input; the altered one's corners left as the runner's mark."""
    return "\n".join(f"V{p} {p.lower()} 0 PWL({ALTER_MARK if p == altered else pwl(w.points)})"
                     for p, w in sorted(waves.items()))


# --- arc plans, from the shipped cell's arc set ---------------------------------------------

@dataclass(frozen=True)
class ArcPlan:
    """One timing group to characterise; which exist and their types follow the shipped cell."""
    pin: str  # the timing group's pin: an output for delay arcs, the constrained pin otherwise
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: tuple[str, ...]

    @property
    def is_constraint(self) -> bool:
        return self.timing_type in SETUP_LIKE + HOLD_LIKE

    @property
    def label(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type}{w}"


SKIPPED_TYPES = ("min_pulse_width", "non_seq_setup_rising", "non_seq_hold_rising",
                 "non_seq_setup_falling", "non_seq_hold_falling")


def plan_arcs(shipped: dict) -> list[ArcPlan]:
    plans = []
    for pin, info in shipped["pins"].items():
        for arc in info.get("timing", []):
            ttype = arc.get("timing_type", "combinational")
            if ttype in SKIPPED_TYPES:
                continue
            tables = tuple(t for t in DELAY_TABLES + CONSTRAINT_TABLES if t in arc)
            plans.append(ArcPlan(pin, arc["related_pin"], ttype, arc.get("timing_sense"), arc.get("when"), tables))
    return plans


# --- delay arcs -------------------------------------------------------------------------------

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


def _levels(cs: CellSpec, data_value: int, sce: int) -> dict[str, int]:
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


def _capture_pulse(cs: CellSpec, waves: dict[str, Wave], t: float, settle: float, stay_on: bool = False) -> float:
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
        waves = _initial_waves(cs, conv, _levels(cs, 0, sce), 1 - cs.clock_on)
        t = _capture_pulse(cs, waves, T0_S, settle)
        sc = Scenario(waves)
        ramp = conv.ramp_s(slew_lib, cs.clock_on == 1)
        for value in (1, 0):
            _set_levels(waves, _levels(cs, value, sce), t)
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
        waves = _initial_waves(cs, conv, _levels(cs, 0, 0), cs.clock_on)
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
        waves = _initial_waves(cs, conv, _levels(cs, 1 - forced_q, 0), 1 - cs.clock_on)
        t = _capture_pulse(cs, waves, T0_S, settle, stay_on=clock_active)
        sc = Scenario(waves)
        waves[rel].ramp_at(t, 0, ramp)
        sc.edges.append(Edge(rel, False, out_rising, t, t + ramp + settle))
        return sc
    # Release with the latch open and D=1: the output follows D again (dllrq's arc).
    if cs.kind != "latch" or rel != "RESET_B" or not out_rising or inverted:
        raise TimingError(f"{cs.name}: no stimulus for release arc {plan.label}")
    waves = _initial_waves(cs, conv, _levels(cs, 1, 0) | {rel: 0}, cs.clock_on)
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
        measures += [f"out_start_{k}", f"delay_{k}", f"slew_{k}", f"out_end_{k}"]
    tmax = step_scale * step_s(min(conv.ramp_s(slew_lib, True), conv.ramp_s(slew_lib, False), out_edge_s(load_f)))
    # The title names only the physical condition, so arcs that share one (sdfrbpq's !SCE and
    # default arcs) share decks and cache entries.
    cond = f"sce{_sce_of(plan.when)}" if plan.timing_type.endswith("_edge") else plan.timing_type + condition
    title = f"{cell} {plan.related_pin}->{plan.pin} {cond} slew={slew_lib:g} load={load_lib:g}"
    deck = render("timing_arc", **setup.common(cell), title=title, out=out, c_load=f"{load_f:.6e}",
                  sources=_sources(sc.waves), tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}", tstop=f"{sc.tstop:.6e}",
                  edges="\n".join(blocks))
    name = f"{cell}-{plan.related_pin}-{plan.pin}-{cond}-s{slew_lib:g}-c{load_lib:g}"
    return Sim(name, deck, tuple(measures)), sc


def measure_arc(sim_runner: Simulator, setup: Setup, cell: str, plan: ArcPlan, slew_lib: float,
                load_lib: float) -> dict[str, float]:
    """Library-unit values of the plan's tables at one (slew, load) point: the worst over
    the arc's conditions."""
    worst: dict[str, float] = {}
    for condition in arc_conditions(plan):
        for t, v in _measure_arc_once(sim_runner, setup, cell, plan, slew_lib, load_lib, condition).items():
            worst[t] = max(worst.get(t, -math.inf), v)
    return worst


def _measure_arc_once(sim_runner: Simulator, setup: Setup, cell: str, plan: ArcPlan, slew_lib: float,
                      load_lib: float, condition: str) -> dict[str, float]:
    conv = Conventions.from_header(setup.header)
    sc = arc_scenario(spec(cell), conv, plan, slew_lib, load_lib * conv.cap_f, condition)
    sim, m = run_retrying(sim_runner, lambda scale: arc_sim(setup, plan, slew_lib, load_lib, cell, condition, scale)[0])
    out: dict[str, float] = {}
    for k, e in enumerate(sc.edges):
        start, end = m[f"out_start_{k}"], m[f"out_end_{k}"]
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
    return sim, sim_runner.run(sim)


# --- constraints -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    """How one constraint run is judged."""
    q_prev: int
    q_expect: int
    ref_related: bool  # delay measured from the related edge (flops, clock gate) or the constrained


@dataclass
class ConstraintRun:
    sim: Sim
    check: Check
    t_related: float
    t_constrained: float


def constraint_variants(cs: CellSpec, plan: ArcPlan) -> list[dict[str, int]]:
    """Static levels of the other inputs; a constraint is the worst over its variants."""
    p = plan.pin
    if cs.kind == "flop" and p == "SCE":
        return [{cs.data: 0, "SCD": 1}, {cs.data: 1, "SCD": 0}]  # SCE switches between opposite values
    return [{}]


def _next_state(cs: CellSpec, lv: dict[str, int]) -> int:
    if cs.kind == "flop":
        return lv["SCD"] if cs.scan and lv["SCE"] else lv[cs.data]
    if cs.kind == "latch":
        return lv[cs.data] if lv.get("RESET_B", 1) else 0
    return lv[cs.data]  # icg: the enable captured by the closing latch


def constraint_run(setup: Setup, cell: str, plan: ArcPlan, variant: dict[str, int], table: str,
                   slew_con: float, slew_rel: float, x_s: float, load_lib: float,
                   step_scale: float = 1.0) -> ConstraintRun:
    """One run with the constrained edge x_s before (setup-like) or after (hold-like) the related one."""
    cs, conv = spec(cell), Conventions.from_header(setup.header)
    setup_like = plan.timing_type in SETUP_LIKE
    con_rising = table == "rise_constraint"
    rel_rising = plan.timing_type.endswith("_rising")
    p, rel = plan.pin, plan.related_pin
    if rel != cs.clock:
        raise TimingError(f"{cell}: {plan.label} is not related to the clock {cs.clock}")
    old, new = int(not con_rising), int(con_rising)
    load_f = load_lib * conv.cap_f
    t_c_ramp, t_d_ramp = conv.ramp_s(slew_rel, rel_rising), conv.ramp_s(slew_con, con_rising)
    f_c, f_d = conv.input_fraction(rel_rising), conv.input_fraction(con_rising)
    # Static levels: asyncs inactive, scan in the mode that makes p matter, then the variant.
    lv: dict[str, int] = {a: 1 for a in cs.asyncs}
    if cs.kind == "flop" and p in cs.asyncs:
        if con_rising is False:
            raise TimingError(f"{cell}: {plan.label} fall_constraint (assertion) has no stimulus")
        forced = 0 if p == "RESET_B" else 1
        lv |= _levels(cs, 1 - forced, 0)  # D captures the opposite of the forced value
        lv[p] = old
        q_prev = forced
        q_expect = 1 - forced if setup_like else forced
        init_capture = False
    elif cs.kind == "flop":
        if cs.scan:
            lv |= {"SCE": int(p == "SCD"), cs.data: 1 - new, "SCD": 1 - new} | variant
        lv[p] = new
        q_new = _next_state(cs, lv)
        q_old = _next_state(cs, lv | {p: old})
        if q_new == q_old:
            raise TimingError(f"{cell}: {plan.label} variant {variant}: {p} does not change the next state")
        q_expect = q_new if setup_like else q_old
        q_prev = 1 - q_expect
        init_capture = True
    elif cs.kind == "latch":
        if p == "RESET_B":
            lv[cs.data] = 1
        lv[p] = old
        q_prev = _next_state(cs, lv)
        q_expect = _next_state(cs, lv | {p: new}) if setup_like else q_prev
        init_capture = False
    else:  # icg
        lv[p] = old
        q_prev = 0
        q_expect = new if setup_like else old
        init_capture = False
    # Latches are tested against their closing edge (held open before it); flops and the
    # clock gate against the rising clock edge.
    if rel_rising != (cs.clock_on == 0 if cs.kind == "latch" else True):
        raise TimingError(f"{cell}: {plan.label} does not refer to the edge that captures")
    clock_start = cs.clock_on if cs.kind == "latch" else 0
    waves = {q: Wave(lv.get(q, 0), conv) for q in input_pins(cell)}
    waves[cs.clock] = Wave(clock_start, conv)
    t0 = T0_S + PREP_S
    if init_capture:
        # p sits at its pre-test value from t0 on; the set-up capture uses the value that stores q_prev.
        init_p = old if setup_like else new
        waves[p] = Wave(init_p, conv)
        t0 = _capture_pulse(cs, waves, T0_S, settle_s(load_f))
        if init_p != old:
            waves[p].ramp_at(t0, old, FAST_EDGE_S)
            t0 += PREP_S
    # Test edges: related crossing at t_c, constrained at t_c -/+ x. The timeline (t_c, stop
    # time, measure windows) is fixed over a bucket of X_QUANTUM_S of x, so the runs of one
    # bisection alter only the constrained pin's PWL on one loaded circuit (a fresh load costs
    # more than these runs, and slows a long-lived ngspice as it accumulates).
    sign = -1.0 if setup_like else 1.0
    bucket = math.floor(x_s / X_QUANTUM_S)
    x_lo, x_hi = bucket * X_QUANTUM_S, (bucket + 1) * X_QUANTUM_S
    t_c = t0 + max(f_c * t_c_ramp, f_d * t_d_ramp + (x_hi if setup_like else -x_lo))  # ramps start after t0
    t_p = t_c + sign * x_s
    t_p_last = t_c - x_lo if setup_like else t_c + x_hi
    waves[rel].cross_at(t_c, int(rel_rising), t_c_ramp)
    waves[p].cross_at(t_p, new, t_d_ramp)
    t_end = max(t_c + (1 - f_c) * t_c_ramp, t_p_last + (1 - f_d) * t_d_ramp) + settle_s(load_f)
    t_win = t0 - 10e-12
    check = Check(q_prev, q_expect, ref_related=cs.kind != "latch")
    out = cs.output.lower()
    tmax = CONSTRAINT_STEP_S * step_scale
    values = dict(setup.common(cell), out=out, c_load=f"{load_f:.6e}", tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}",
                  tstop=f"{t_end + 10e-12:.6e}", t_win=f"{t_win:.6e}", t_end=f"{t_end:.6e}",
                  v_out=f"{conv.v_output(q_expect == 1):.6g}", out_dir="RISE" if q_expect == 1 else "FALL",
                  title=(f"{cell} {plan.timing_type} {p} vs {rel} {table} {variant} slew_con={slew_con:g} "
                         f"slew_rel={slew_rel:g} bucket={bucket}"))
    deck = render("timing_constraint", **values, sources=_sources(waves))
    base = render("timing_constraint", **values, sources=_sources(waves, altered=p))
    name = (f"{cell}-{plan.timing_type}-{p}-{table}-" + "".join(f"{k}{v}" for k, v in sorted(variant.items()))
            + f"-s{slew_con:g}-r{slew_rel:g}-x{x_s * 1e12:.1f}ps")
    sim = Sim(name, deck, ("out_pre", "out_max", "out_min", "out_end"), optional=("t_cross",), base=base,
              alter_source=f"v{p.lower()}", alter_pwl=pwl(waves[p].points))
    return ConstraintRun(sim, check, t_c, t_p)


def judge(run: ConstraintRun, m: dict[str, float], vdd: float, ref_delay: float | None) -> tuple[bool, float | None]:
    """(pass, delay) of one constraint run; a wrong starting state is an error."""
    c = run.check
    if abs(m["out_pre"] - c.q_prev * vdd) > RAIL_FRAC * vdd:
        raise SimError(run.sim.name, None, f"output {m['out_pre']:.3f} V before the test, expected {c.q_prev * vdd:.2f} V")
    if c.q_expect == c.q_prev:
        excursion = m["out_max"] if c.q_prev == 0 else vdd - m["out_min"]
        return excursion < STAY_FRAC * vdd, None
    settled = abs(m["out_end"] - c.q_expect * vdd) <= RAIL_FRAC * vdd
    if "t_cross" not in m or not settled:
        return False, None
    delay = m["t_cross"] - (run.t_related if c.ref_related else run.t_constrained)
    return (ref_delay is None or delay <= (1 + PUSHOUT) * ref_delay), delay


def bisect_constraint(sim_runner: Simulator, setup: Setup, cell: str, plan: ArcPlan, variant: dict[str, int],
                      table: str, slew_con: float, slew_rel: float, guess_s: float | None,
                      load_lib: float) -> tuple[float, int]:
    """Smallest separation (s) that passes, within BISECT_TOL_S; and the number of runs."""
    conv = Conventions.from_header(setup.header)
    rel_rising = plan.timing_type.endswith("_rising")
    x_far = conv.ramp_s(slew_rel, rel_rising) + conv.ramp_s(slew_con, table == "rise_constraint") + X_MARGIN_S
    runs = 0

    def result(x: float) -> tuple[ConstraintRun, bool, float | None]:
        nonlocal runs
        made: dict[float, ConstraintRun] = {}

        def make(scale: float) -> Sim:
            made[scale] = constraint_run(setup, cell, plan, variant, table, slew_con, slew_rel, x, load_lib, scale)
            return made[scale].sim

        sim, m = run_retrying(sim_runner, make)
        run = next(r for r in made.values() if r.sim is sim)
        runs += 1
        return run, *judge(run, m, conv.vdd, ref_delay)

    ref_delay = None
    run, ok, ref_delay = result(x_far)
    if not ok:
        raise SimError(run.sim.name, None, "the far separation (reference) fails the check")
    passed: dict[float, bool] = {}

    def passes(x: float) -> bool:
        x = round(x, 15)
        if x not in passed:
            passed[x] = result(x)[1]
        return passed[x]

    # Bracket from the neighbouring point's answer, widening by doubling steps; the far
    # separations bound the search (x_far passes: it is the reference run).
    g = min(max(guess_s if guess_s is not None else 0.0, -x_far + BISECT_TOL_S), x_far - BISECT_TOL_S)
    step = BRACKET_STEP_S
    if passes(g):
        hi, lo = g, max(g - step, -x_far)
        while passes(lo):
            if lo <= -x_far:
                raise SimError(result(lo)[0].sim.name, None, "passes even at the far negative separation")
            hi, step = lo, step * 2
            lo = max(g - step, -x_far)
    else:
        lo, hi = g, min(g + step, x_far)
        while not passes(hi):
            if hi >= x_far:
                raise SimError(result(hi)[0].sim.name, None, "fails at the reference separation")
            lo, step = hi, step * 2
            hi = min(g + step, x_far)
    while hi - lo > BISECT_TOL_S:
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi, runs


def measure_constraint_table(sim_runner: Simulator, setup: Setup, cell: str, plan: ArcPlan,
                             table: str, grid: "Grid") -> tuple[list[list[float]], int]:
    """4x4 table (library units): rows constrained-pin slew, columns related-pin slew."""
    conv = Conventions.from_header(setup.header)
    idx1, idx2 = grid.constraint_index_1, grid.constraint_index_2
    cs = spec(cell)
    values = [[-math.inf] * len(idx2) for _ in idx1]
    runs = 0
    for variant in constraint_variants(cs, plan):
        xs: list[list[float]] = []
        for i, s_con in enumerate(idx1):
            xs.append([])
            for j, s_rel in enumerate(idx2):
                x, n = bisect_constraint(sim_runner, setup, cell, plan, variant, table, s_con, s_rel,
                                         _guess(xs, i, j, idx2), grid.index_2[0])
                runs += n
                xs[i].append(x)
                values[i][j] = max(values[i][j], x / conv.time_s)
    return values, runs


def _guess(xs: list[list[float]], i: int, j: int, idx2: tuple[float, ...]) -> float | None:
    """Starting point of a bisection from the table points already done: the row above
    shifted by this row's offset, else this row extrapolated linearly in the related slew."""
    if i and j:
        return xs[i - 1][j] + xs[i][j - 1] - xs[i - 1][j - 1]
    if i:
        return xs[i - 1][0]
    if j >= 2:
        slope = (xs[0][j - 1] - xs[0][j - 2]) / (idx2[j - 1] - idx2[j - 2])
        return xs[0][j - 1] + slope * (idx2[j] - idx2[j - 1])
    return xs[0][0] if j else None


# --- input capacitance -----------------------------------------------------------------------

def _quiet_levels(cs: CellSpec) -> dict[str, int]:
    lv = {p: 0 for p in input_pins(cs.name)} | {a: 1 for a in cs.asyncs}
    lv[cs.clock] = (1 - cs.clock_on) if cs.kind == "latch" else 0
    return lv


def capacitance_sim(setup: Setup, cell: str, pin: str, step_scale: float = 1.0) -> Sim:
    cs, conv = spec(cell), Conventions.from_header(setup.header)
    if pin not in input_pins(cell):
        raise KeyError(f"{cell} has no input pin {pin!r}")
    slew = setup.header.delay_template["index_1"][CAP_SLEW_INDEX]  # type: ignore[index]
    lv = _quiet_levels(cs)
    waves = {p: Wave(v, conv) for p, v in lv.items()}
    w = waves[pin]
    t = T0_S + PREP_S
    windows: dict[str, tuple[float, float]] = {}
    for _ in range(2):
        rising = w.level == 0
        ramp = conv.ramp_s(slew, rising)
        w.ramp_at(t, int(rising), ramp)
        windows["rise" if rising else "fall"] = (t, t + ramp)
        t += ramp + 2 * PREP_S
    tmax = step_scale * step_s(min(conv.ramp_s(slew, True), conv.ramp_s(slew, False)))
    deck = render("timing_cap", **setup.common(cell), title=f"{cell} {pin} capacitance slew={slew:g}",
                  sources=_sources(waves), tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}", tstop=f"{t:.6e}",
                  source=f"v{pin.lower()}", pin=pin.lower(),
                  t_rise0=f"{windows['rise'][0]:.6e}", t_rise1=f"{windows['rise'][1]:.6e}",
                  t_fall0=f"{windows['fall'][0]:.6e}", t_fall1=f"{windows['fall'][1]:.6e}")
    return Sim(f"{cell}-{pin}-capacitance", deck, ("q_rise", "q_fall", "v_rise_end", "v_fall_end"))


def measure_capacitance(sim_runner: Simulator, setup: Setup, cell: str, pin: str) -> dict[str, float]:
    conv = Conventions.from_header(setup.header)
    sim, m = run_retrying(sim_runner, lambda scale: capacitance_sim(setup, cell, pin, scale))
    if abs(m["v_rise_end"] - conv.vdd) > 1e-3 or abs(m["v_fall_end"]) > 1e-3:
        raise SimError(sim.name, None, "the pin did not reach its rails")
    rise = abs(m["q_rise"]) / conv.vdd / conv.cap_f
    fall = abs(m["q_fall"]) / conv.vdd / conv.cap_f
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


# --- output ------------------------------------------------------------------------------------

def arc_record(plan: ArcPlan, tables: dict[str, list[list[float]]]) -> dict:
    rec: dict[str, object] = {"pin": plan.pin, "related_pin": plan.related_pin, "timing_type": plan.timing_type}
    if plan.timing_sense:
        rec["timing_sense"] = plan.timing_sense
    if plan.when:
        rec["when"] = plan.when
    for t in plan.tables:
        rec[t] = [[round(float(v), 6) for v in row] for row in tables[t]]
    return rec


REQUIRED_KEYS = ("cell", "index_1", "index_2", "constraint_index_1", "constraint_index_2", "pins", "arcs")


def validate_timing(data: dict, source: str = "timing data") -> None:
    """Raise ValueError if data does not follow the per-cell timing schema."""
    missing = [k for k in REQUIRED_KEYS if k not in data]
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    n1, n2 = len(data["index_1"]), len(data["index_2"])
    c1, c2 = len(data["constraint_index_1"]), len(data["constraint_index_2"])
    for pin, caps in data["pins"].items():
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if not (isinstance(caps.get(k), float) and caps[k] > 0):
                raise ValueError(f"{source}: pin {pin} {k} = {caps.get(k)!r}")
    for arc in data["arcs"]:
        for k in ("pin", "related_pin", "timing_type"):
            if k not in arc:
                raise ValueError(f"{source}: arc without {k}: {arc}")
        tables = [t for t in DELAY_TABLES + CONSTRAINT_TABLES if t in arc]
        if not tables:
            raise ValueError(f"{source}: arc {arc['related_pin']}->{arc['pin']} has no table")
        for t in tables:
            shape = (c1, c2) if t in CONSTRAINT_TABLES else (n1, n2)
            a = np.asarray(arc[t], dtype=float)
            if a.shape != shape or not np.all(np.isfinite(a)):
                raise ValueError(f"{source}: {arc['related_pin']}->{arc['pin']} {t} has shape {a.shape}, "
                                 f"expected {shape} finite values")


def write_timing(data: dict, path: Path) -> None:
    validate_timing(data, str(path))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(data, indent=1))
    os.replace(tmp, path)


def load_timing(path: Path) -> dict:
    """A per-cell timing file, checked against the schema (library units: ns, pF)."""
    data = json.loads(Path(path).read_text())
    validate_timing(data, str(path))
    return data


# --- characterisation of whole cells ------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    """A cell's table axes (library units). The kit's tables may override the template's
    index (sg13g2_dfrbp_2's index_2 runs to 0.6 pF, twice the template's), so the axes are
    read per cell from its shipped tables; the values in them are never used."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    constraint_index_1: tuple[float, ...]
    constraint_index_2: tuple[float, ...]


def cell_grid(header: LibertyHeader, shipped: dict, cell: str) -> Grid:
    axes: dict[str, set[tuple[float, ...]]] = {}
    for info in shipped["pins"].values():
        for arc in info.get("timing", []):
            if arc.get("timing_type") in SKIPPED_TYPES:
                continue
            for t in DELAY_TABLES + CONSTRAINT_TABLES:
                if t not in arc:
                    continue
                tpl = header.delay_template if t in DELAY_TABLES else header.constraint_template
                prefix = "" if t in DELAY_TABLES else "constraint_"
                for k in ("index_1", "index_2"):
                    axes.setdefault(prefix + k, set()).add(tuple(arc[t].get(k) or tpl[k]))  # type: ignore[arg-type]
    for k, tpl in (("index_1", header.delay_template), ("index_2", header.delay_template),
                   ("constraint_index_1", header.constraint_template), ("constraint_index_2", header.constraint_template)):
        axes.setdefault(k, {tuple(tpl[k.removeprefix("constraint_")])})  # type: ignore[arg-type]
    mixed = [k for k, v in axes.items() if len(v) != 1]
    if mixed:
        raise TimingError(f"{cell}: the shipped tables use more than one {', '.join(mixed)}")
    return Grid(*(next(iter(axes[k])) for k in ("index_1", "index_2", "constraint_index_1", "constraint_index_2")))


@dataclass(frozen=True)
class Task:
    """One unit of work for the engine: a delay-table row, a constraint table or a pin."""
    cell: str
    kind: str  # row | constraint | capacitance
    grid: Grid
    plan: ArcPlan | None = None
    row: int = 0
    table: str = ""
    pin: str = ""


def cell_tasks(setup: Setup, cell: str, shipped: dict) -> list[Task]:
    grid = cell_grid(setup.header, shipped, cell)
    tasks = [Task(cell, "capacitance", grid, pin=p) for p in input_pins(cell)]
    for plan in plan_arcs(shipped):
        if plan.is_constraint:
            tasks += [Task(cell, "constraint", grid, plan, table=t) for t in plan.tables]
        else:
            tasks += [Task(cell, "row", grid, plan, row=i) for i in range(len(grid.index_1))]
    return tasks


def run_task(setup: Setup, task: Task, sim_runner: Simulator) -> dict:
    if task.kind == "capacitance":
        return measure_capacitance(sim_runner, setup, task.cell, task.pin)
    assert task.plan is not None
    if task.kind == "constraint":
        values, _ = measure_constraint_table(sim_runner, setup, task.cell, task.plan, task.table, task.grid)
        return {task.table: values}
    slew = task.grid.index_1[task.row]
    row: dict[str, list[float]] = {}
    for load in task.grid.index_2:
        for t, v in measure_arc(sim_runner, setup, task.cell, task.plan, slew, load).items():
            row.setdefault(t, []).append(v)
    return row


def assemble(cell: str, tasks: list[Task], results: list[dict]) -> dict:
    pins: dict[str, dict] = {}
    tables: dict[ArcPlan, dict[str, list]] = {}
    grid: Grid | None = None
    for task, res in zip(tasks, results):
        if task.cell != cell:
            continue
        grid = task.grid
        if task.kind == "capacitance":
            pins[task.pin] = {k: round(v, 7) for k, v in res.items()}
        elif task.kind == "constraint":
            tables.setdefault(task.plan, {}).update(res)  # type: ignore[arg-type]
        else:
            t = tables.setdefault(task.plan, {})  # type: ignore[arg-type]
            for name, row in res.items():
                t.setdefault(name, {})[task.row] = row
    if grid is None:
        raise TimingError(f"no results for {cell}")
    arcs = []
    for plan, tabs in tables.items():
        full = {name: ([v[i] for i in sorted(v)] if isinstance(v, dict) else v) for name, v in tabs.items()}
        arcs.append(arc_record(plan, full))
    return {"cell": cell, "index_1": list(grid.index_1), "index_2": list(grid.index_2),
            "constraint_index_1": list(grid.constraint_index_1), "constraint_index_2": list(grid.constraint_index_2),
            "pins": pins, "arcs": arcs}


# --- comparison with the shipped tables -----------------------------------------------------------

def arc_kind(arc: dict) -> str:
    """Arc type for the per-type medians."""
    tt = arc["timing_type"]
    if tt in ("rising_edge", "falling_edge") or (tt == "combinational" and arc["pin"] == "GCLK"):
        return "clock-to-Q"
    if tt == "combinational":
        return "D-to-Q"
    if tt in ("clear", "preset"):
        return "clear/preset"
    return tt.split("_")[0]


def _shipped_arc(shipped: dict, arc: dict) -> dict | None:
    for a in shipped["pins"].get(arc["pin"], {}).get("timing", []):
        if (a["related_pin"] == arc["related_pin"] and a.get("timing_type", "combinational") == arc["timing_type"]
                and a.get("when") == arc.get("when")):
            return a
    return None


def compare_rows(ours: dict, shipped: dict) -> list[dict]:
    """One row per table point: ours against the shipped value (for comparison only)."""
    rows = []
    for arc in ours["arcs"]:
        ref = _shipped_arc(shipped, arc)
        if ref is None:
            raise TimingError(f"{ours['cell']}: no shipped arc for {arc['related_pin']}->{arc['pin']} {arc['timing_type']}")
        label = f"{arc['related_pin']}->{arc['pin']} {arc['timing_type']}" + (f" when {arc['when']}" if arc.get("when") else "")
        for t in DELAY_TABLES + CONSTRAINT_TABLES:
            if t not in arc:
                continue
            a, b = np.asarray(arc[t], float), np.asarray(ref[t]["values"], float)
            if a.shape != b.shape:
                raise TimingError(f"{ours['cell']} {label} {t}: shape {a.shape} against shipped {b.shape}")
            for (i, j), v in np.ndenumerate(a):
                s = float(b[i, j])
                rows.append({"cell": ours["cell"], "arc": label, "kind": arc_kind(arc), "table": t, "i": i, "j": j,
                             "ours": float(v), "shipped": s, "rel_err": (float(v) - s) / abs(s) if s else math.nan,
                             "abs_err": float(v) - s})
    return rows


def error_histograms(df: pd.DataFrame, path: Path, shipped_library: str) -> None:
    """Relative errors of the delay and transition tables, one panel per arc type and table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    delay = df[df.table.isin(DELAY_TABLES)]
    groups = list(delay.groupby(["kind", "table"]))
    cons = df[df.table.isin(CONSTRAINT_TABLES)]
    n = len(groups) + (1 if len(cons) else 0)
    cols = 4
    rows = max(1, math.ceil(n / cols))
    fig, axes = plt.subplots(rows, cols, figsize=(4 * cols, 3 * rows), squeeze=False)
    for ax, ((kind, table), g) in zip(axes.flat, groups):
        ax.hist(100 * g.rel_err, bins=20, color="tab:blue")
        ax.axvline(25, color="r", ls="--")
        ax.axvline(-25, color="r", ls="--")
        ax.set_title(f"{kind} {table}\nmedian |err| {100 * g.rel_err.abs().median():.1f} %", fontsize=9)
        ax.set_xlabel("(ours - shipped) / shipped, %")
    if len(cons):
        ax = axes.flat[len(groups)]
        ax.hist(1e3 * cons.abs_err, bins=20, color="tab:green")
        ax.set_title(f"constraints (all)\nmedian |err| {1e3 * cons.abs_err.abs().median():.1f} ps", fontsize=9)
        ax.set_xlabel("ours - shipped, ps")
    for ax in list(axes.flat)[n:]:
        ax.axis("off")
    fig.suptitle(f"{df.cell.iloc[0]}: our ngspice tables against {shipped_library}")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.tmp{os.getpid()}.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    os.replace(tmp, path)


def summarise(df: pd.DataFrame) -> pd.DataFrame:
    """Median and worst error per cell, arc and table; relative for delays, absolute (ns) too."""
    rows = []
    for (cell, kind, arc, table), g in df.groupby(["cell", "kind", "arc", "table"], sort=False):
        worst = g.loc[g.rel_err.abs().idxmax()]
        rows.append({"cell": cell, "kind": kind, "arc": arc, "table": table, "n": len(g),
                     "median_abs_rel_err": g.rel_err.abs().median(), "worst_rel_err": worst.rel_err,
                     "worst_i": int(worst.i), "worst_j": int(worst.j),
                     "beyond_25pct": int((g.rel_err.abs() > OUTLIER_REL).sum()),
                     "median_abs_err_ns": g.abs_err.abs().median(), "worst_abs_err_ns": g.abs_err.abs().max()})
    return pd.DataFrame(rows)


OUTLIER_REL = 0.25  # the bound on the median relative error per arc type


def characterise(engine: Engine, setup: Setup, cells: tuple[str, ...], shipped: dict[str, dict]) -> dict[str, dict]:
    """Every cell's timing data (the schema of load_timing) from our own runs."""
    tasks = [t for c in cells for t in cell_tasks(setup, c, shipped[c])]
    # Constraint tables are the longest tasks: start them first so the pool stays busy.
    tasks.sort(key=lambda t: t.kind != "constraint")
    results = engine.map(partial(run_task, setup), tasks, "timing")
    return {c: assemble(c, tasks, results) for c in cells}
