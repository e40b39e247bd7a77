"""Ring-oscillator periods: OpenSTA on wunoise's Liberty against ngspice on the closed ring.

A ring is a flat Verilog netlist of sg13g2 cells (tests/cases/ring_*.v) whose every instance
has one switching input (others tied to constants) and one output, closed into one loop with
an odd number of inversions. Its period is the sum over the stages of the delay for a rising
and for a falling input, each at the stage's own load and at the slew the previous stage
produces.

- Prediction (wunoise/tcl/ring_period.tcl): OpenSTA reads wunoise's Liberty (the keeper point's
  merged library, and its own sg13g2_inv_1 characterised here the same way, so no number
  comes from a shipped table), and sums report_dcalc arc delays around the loop with each
  stage's input slew annotated and iterated until the loop's slews agree with themselves.
  A path report cannot do it: OpenSTA propagates neither delay nor slew through the D->Q arc
  of a latch whose enable is tied high (see the Tcl script).
- Truth: ngspice on the whole ring at transistor level (kit subckts, or the keeper point's
  variants), started by .ic on one node; every net's VDD/2 crossings are measured, the
  period is the mean spacing of the first net's rising crossings after START_PERIODS, and
  the per-stage delays are the mean input-to-output crossing distances.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from typing import Mapping, Sequence

import pandas as pd

from ..files import write_text
from ..kit.netlist import Subckt
from ..sim.decks import Setup, pwl, render
from ..sim.engine import Engine, Simulator
from ..sim.ngspice import Sim, SimError
from ..tools.opensta import CheckError, run_sta
from .arcs import run_retrying
from .conventions import PREP_S, RAIL_FRAC, T0_S, Conventions, Wave, out_edge_s, settle_s, step_s
from .paths import Netlist, netlist_subckts, read_verilog, spice_body, spice_node

INVERTER = "sg13g2_inv_1"
RING_CASES = tuple(Path(__file__).resolve().parents[2] / "tests" / "cases" / f
                   for f in ("ring_dlhq.v", "ring_dllrq.v", "ring_lgcp.v", "ring_mixed.v"))
START_SLEW_NS = 0.05  # first guess of the loop's slews; the iteration forgets it
SLEW_TOL_NS = 1e-5  # loop slews agree to 0.01 ps
MAX_ITER = 30
RING_STEP_S = 2e-12  # fixed step; see RING_STEP_NOTE
RING_STEP_NOTE = ("a 2 ps step gives ring periods within 0.05 % of a 0.5 ps step (ring_dlhq, ring_lgcp, "
                  "measured)")
CROSSINGS = 14  # rising crossings measured per net
START_PERIODS = 3  # periods skipped as start-up
MIN_PERIODS = 6  # steady-state periods needed after the start-up
PERIOD_SPREAD = 0.005  # steady-state periods must agree within 0.5 % of their mean
RUN_MARGIN = 2.0  # run length: (CROSSINGS + 1) predicted periods, times this


@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str
    in_pin: str
    out_pin: str
    in_net: str
    out_net: str


CONSTANTS = ("1'b0", "1'b1", "1'h0", "1'h1")


def loop_stages(netlist: Netlist, subckts: Mapping[str, Subckt]) -> list[Stage]:
    """The instances in loop order, each with its one switching input and its one output."""
    by_in: dict[str, Stage] = {}
    for inst in netlist.instances:
        sub = subckts[inst.cell]
        ins = [p for p in sub.inputs if inst.pins.get(p) not in CONSTANTS]
        outs = [p for p in sub.outputs if inst.pins.get(p)]
        if len(ins) != 1 or len(outs) != 1:
            raise ValueError(f"{netlist.top}: {inst.name} needs one switching input and one connected output "
                             f"(has inputs {ins}, outputs {outs})")
        st = Stage(inst.name, inst.cell, ins[0], outs[0], inst.pins[ins[0]], inst.pins[outs[0]])
        if st.in_net in by_in:
            raise ValueError(f"{netlist.top}: net {st.in_net} feeds two stages; not a single loop")
        by_in[st.in_net] = st
    first = netlist.instances[0].name
    stages = [next(s for s in by_in.values() if s.inst == first)]
    while stages[-1].out_net != stages[0].in_net:
        nxt = by_in.get(stages[-1].out_net)
        if nxt is None or nxt in stages:
            raise ValueError(f"{netlist.top}: {stages[-1].inst} output {stages[-1].out_net} does not close a loop")
        stages.append(nxt)
    if len(stages) != len(netlist.instances):
        raise ValueError(f"{netlist.top}: {len(netlist.instances) - len(stages)} instances are off the loop")
    return stages


def inverter_arc_sim(setup: Setup, slew_lib: float, load_lib: float, step_scale: float = 1.0) -> Sim:
    """A rising then a falling input ramp of Liberty slew slew_lib into load_lib on Y."""
    conv = Conventions.from_header(setup.header)
    load_f = load_lib * conv.cap_f
    a = Wave(0, conv)
    t = T0_S + PREP_S
    blocks = []
    for k, rising in enumerate((True, False)):
        ramp = conv.ramp_s(slew_lib, rising)
        a.ramp_at(t, int(rising), ramp)
        first, second = conv.slew_levels(not rising)
        blocks.append(render("timing_edge", k=k, in_node="a", in_dir="RISE" if rising else "FALL", out="y",
                             out_dir="FALL" if rising else "RISE", t_from=f"{t:.6e}",
                             t_to=f"{t + ramp + settle_s(load_f):.6e}", v_in=f"{conv.v_input(rising):.6g}",
                             v_out=f"{conv.v_output(not rising):.6g}", v_slew_first=f"{first:.6g}",
                             v_slew_second=f"{second:.6g}"))
        t += ramp + settle_s(load_f)
    tmax = step_scale * step_s(min(conv.ramp_s(slew_lib, True), conv.ramp_s(slew_lib, False), out_edge_s(load_f)))
    deck = render("timing_arc", **setup.common(INVERTER), title=f"{INVERTER} A->Y slew={slew_lib:g} load={load_lib:g}",
                  out="y", c_load=f"{load_f:.6e}", sources=f"VA a 0 PWL({pwl(a.points)})", tstep=f"{tmax:.3e}",
                  tmax=f"{tmax:.3e}", tstop=f"{t + 10e-12:.6e}", edges="\n".join(blocks),
                  stop="* runs to its stop time")
    measures = tuple(f"{q}_{k}" for k in range(2) for q in ("out_start", "delay", "slew", "out_end"))
    return Sim(f"{INVERTER}-A-Y-s{slew_lib:g}-c{load_lib:g}", deck, measures)


def inverter_point(setup: Setup, slew_lib: float, load_lib: float, sim_runner: Simulator) -> dict[str, float]:
    """cell_fall/fall_transition (input rising) and cell_rise/rise_transition, library units."""
    conv = Conventions.from_header(setup.header)
    sim, m = run_retrying(sim_runner, lambda scale: inverter_arc_sim(setup, slew_lib, load_lib, scale))
    out = {}
    for k, (delay, trans, want) in enumerate((("cell_fall", "fall_transition", (conv.vdd, 0.0)),
                                              ("cell_rise", "rise_transition", (0.0, conv.vdd)))):
        if abs(m[f"out_start_{k}"] - want[0]) > RAIL_FRAC * conv.vdd or abs(m[f"out_end_{k}"] - want[1]) > RAIL_FRAC * conv.vdd:
            raise SimError(sim.name, None, f"edge {k}: Y {m[f'out_start_{k}']:.3f} V -> {m[f'out_end_{k}']:.3f} V, "
                           f"expected {want[0]:.2f} V -> {want[1]:.2f} V")
        out[delay] = m[f"delay_{k}"] / conv.time_s
        out[trans] = conv.lib_transition(m[f"slew_{k}"])
    return out


def inverter_capacitance_sim(setup: Setup, step_scale: float = 1.0) -> Sim:
    conv = Conventions.from_header(setup.header)
    slew = setup.header.delay_template["index_1"][3]  # type: ignore[index]  # mid-grid, as timing/capacitance.py
    a = Wave(0, conv)
    t = T0_S + PREP_S
    windows = []
    for rising in (True, False):
        ramp = conv.ramp_s(slew, rising)
        a.ramp_at(t, int(rising), ramp)
        windows.append((t, t + ramp))
        t += ramp + 2 * PREP_S
    tmax = step_scale * step_s(min(conv.ramp_s(slew, True), conv.ramp_s(slew, False)))
    deck = render("timing_cap", **setup.common(INVERTER), title=f"{INVERTER} A capacitance slew={slew:g}",
                  sources=f"VA a 0 PWL({pwl(a.points)})", tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}",
                  tstop=f"{t:.6e}", source="va", pin="a", t_rise0=f"{windows[0][0]:.6e}",
                  t_rise1=f"{windows[0][1]:.6e}", t_fall0=f"{windows[1][0]:.6e}", t_fall1=f"{windows[1][1]:.6e}")
    return Sim(f"{INVERTER}-A-capacitance", deck, ("q_rise", "q_fall", "v_rise_end", "v_fall_end"))


def inverter_capacitance(setup: Setup, sim_runner: Simulator) -> dict[str, float]:
    conv = Conventions.from_header(setup.header)
    sim, m = run_retrying(sim_runner, lambda scale: inverter_capacitance_sim(setup, scale))
    if abs(m["v_rise_end"] - conv.vdd) > 1e-3 or abs(m["v_fall_end"]) > 1e-3:
        raise SimError(sim.name, None, "the pin did not reach its rails")
    rise, fall = (abs(m[q]) / conv.vdd / conv.cap_f for q in ("q_rise", "q_fall"))
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


def _inverter_task(setup: Setup, item: tuple[str, float], sim: Simulator) -> object:
    kind, slew = item
    if kind == "capacitance":
        return inverter_capacitance(setup, sim)
    loads = setup.header.delay_template["index_2"]  # type: ignore[index]
    return [inverter_point(setup, slew, load, sim) for load in loads]  # type: ignore[union-attr]


def inverter_timing(engine: Engine, setup: Setup) -> dict:
    """sg13g2_inv_1 A->Y on the header's delay template grid, in the per-cell timing schema."""
    setup = setup.with_netlist(setup.cells([INVERTER])[INVERTER])
    idx1 = list(setup.header.delay_template["index_1"])  # type: ignore[call-overload]
    idx2 = list(setup.header.delay_template["index_2"])  # type: ignore[call-overload]
    cidx1 = list(setup.header.constraint_template["index_1"])  # type: ignore[call-overload]
    cidx2 = list(setup.header.constraint_template["index_2"])  # type: ignore[call-overload]
    items = [("capacitance", 0.0)] + [("row", s) for s in idx1]
    res = engine.map(partial(_inverter_task, setup), items, f"{INVERTER} timing")
    rows: list[list[dict[str, float]]] = res[1:]  # type: ignore[assignment]
    arc = {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate"}
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        arc[t] = [[round(p[t], 6) for p in row] for row in rows]  # type: ignore[assignment]
    return {"cell": INVERTER, "index_1": idx1, "index_2": idx2, "constraint_index_1": cidx1,
            "constraint_index_2": cidx2, "pins": {"A": {k: round(v, 7) for k, v in res[0].items()}},  # type: ignore[union-attr]
            "arcs": [arc]}


@dataclass(frozen=True)
class StaRing:
    period_ns: float
    iterations: int
    stages: pd.DataFrame  # inst, in_dir, out_dir, in_slew_ns, delay_ns, out_slew_ns


def sta_period(netlist_path: Path, stages: Sequence[Stage], libs: Sequence[Path], log_path: Path) -> StaRing:
    netlist = read_verilog(netlist_path)
    log = run_sta("ring_period.tcl", {
        "WUNOISE_LIBS": "\n".join(str(Path(p).resolve()) for p in libs),
        "WUNOISE_NETLIST": str(Path(netlist_path).resolve()), "WUNOISE_TOP": netlist.top,
        "WUNOISE_STAGES": "\n".join(f"{s.inst} {s.in_pin} {s.out_pin}" for s in stages),
        "WUNOISE_SLEW": f"{START_SLEW_NS:g}", "WUNOISE_TOL": f"{SLEW_TOL_NS:g}", "WUNOISE_MAX_ITER": str(MAX_ITER)},
        log_path=log_path)
    write_text(log_path, log)
    period = re.findall(r"^wunoise: period (\S+)$", log, re.M)
    if len(period) != 1 or "Error" in log:
        raise CheckError(f"OpenSTA gave no ring period for {netlist.top} (log {log_path})")
    rows = [dict(zip(("inst", "in_pin", "in_dir", "out_pin", "out_dir", "in_slew_ns", "delay_ns", "out_slew_ns"),
                     m.split())) for m in re.findall(r"^wunoise: stage (.+)$", log, re.M)]
    df = pd.DataFrame(rows).astype({"in_slew_ns": float, "delay_ns": float, "out_slew_ns": float})
    df["in_dir"] = df.in_dir.map({"^": "rise", "v": "fall"})
    df["out_dir"] = df.out_dir.map({"^": "rise", "v": "fall"})
    iterations = len(re.findall(r"^wunoise: iteration ", log, re.M))
    return StaRing(float(period[0]), iterations, df)


def crossing_measures(nets: Sequence[str], vhalf: float, n: int) -> dict[str, str]:
    """The first n rising and falling VDD/2 crossing times of every net."""
    out = {}
    for net in nets:
        node = spice_node(net)
        for k in range(1, n + 1):
            out[f"{node}_r{k}"] = f"WHEN v({node})={vhalf:g} RISE={k}"
            out[f"{node}_f{k}"] = f"WHEN v({node})={vhalf:g} FALL={k}"
    return out


def crossings(m: Mapping[str, float], net: str, direction: str) -> list[float]:
    """Crossing times of one net in one direction ('r' or 'f'), in order, as measured."""
    node = spice_node(net)
    out, k = [], 1
    while f"{node}_{direction}{k}" in m:
        out.append(m[f"{node}_{direction}{k}"])
        k += 1
    return out


def steady_period(times: Sequence[float], name: str) -> tuple[float, list[float]]:
    """Mean spacing of rising crossings after START_PERIODS start-up periods; an error when
    there are too few or they do not agree within PERIOD_SPREAD."""
    periods = [b - a for a, b in zip(times, times[1:])][START_PERIODS:]
    if len(periods) < MIN_PERIODS:
        raise SimError(name, None, f"{len(times)} rising crossings: the ring did not oscillate for "
                       f"{START_PERIODS + MIN_PERIODS} periods")
    mean = sum(periods) / len(periods)
    if (max(periods) - min(periods)) > PERIOD_SPREAD * mean:
        raise SimError(name, None, f"periods {min(periods) * 1e9:.4f}-{max(periods) * 1e9:.4f} ns after start-up "
                       f"disagree by more than {100 * PERIOD_SPREAD:g} %")
    return mean, periods


def ring_sim(setup: Setup, netlist: Netlist, stages: Sequence[Stage], period_guess_s: float, name: str) -> Sim:
    subckts = netlist_subckts(setup, netlist)
    vdd = setup.vdd
    measures = crossing_measures([s.in_net for s in stages], vdd / 2, CROSSINGS)
    tstop = RUN_MARGIN * (CROSSINGS + 1) * period_guess_s
    deck = render("ring", mos_lib=setup.corner.mos_lib, temp=f"{setup.temp:g}", vdd=f"{vdd:g}", title=name,
                  subckts="\n".join(s.text.strip() for s in subckts.values()),
                  instances=spice_body(netlist, subckts), ic=f"v({spice_node(stages[0].in_net)})=0",
                  tstep=f"{RING_STEP_S:.3e}", tmax=f"{RING_STEP_S:.3e}", tstop=f"{tstop:.4e}",
                  measures="\n".join(f".meas tran {k} {v}" for k, v in measures.items()))
    return Sim(name, deck, (), optional=tuple(measures))


@dataclass(frozen=True)
class SpiceRing:
    period_ns: float
    periods_ns: tuple[float, ...]
    stages: pd.DataFrame  # inst, in_dir, delay_ns (mean over the steady-state crossings)


def spice_period(m: Mapping[str, float], stages: Sequence[Stage], name: str) -> SpiceRing:
    period, periods = steady_period(crossings(m, stages[0].in_net, "r"), name)
    t_start = crossings(m, stages[0].in_net, "r")[START_PERIODS]
    rows = []
    for s in stages:
        for d_in in ("r", "f"):
            ins = [t for t in crossings(m, s.in_net, d_in) if t >= t_start]
            outs = crossings(m, s.out_net, "r") + crossings(m, s.out_net, "f")
            delays = []
            for t in ins[:-1]:
                after = [u - t for u in outs if u > t]
                if after:
                    delays.append(min(after))  # the output's next crossing answers this input edge
            if not delays:
                raise SimError(name, None, f"no steady-state {s.inst} {s.in_pin} crossings to time")
            rows.append({"inst": s.inst, "in_dir": {"r": "rise", "f": "fall"}[d_in],
                         "delay_ns": 1e9 * sum(delays) / len(delays)})
    return SpiceRing(period * 1e9, tuple(p * 1e9 for p in periods), pd.DataFrame(rows))


def _ring_task(item: tuple[Setup, Path, float, str], sim: Simulator) -> SpiceRing:
    setup, path, guess_s, name = item
    netlist = read_verilog(path)
    stages = loop_stages(netlist, netlist_subckts(setup, netlist))
    return spice_period(sim.run(ring_sim(setup, netlist, stages, guess_s, name)), stages, name)


@dataclass(frozen=True)
class RoPoint:
    """One Liberty and the netlists it was characterised from (kit or a keeper variant)."""
    label: str
    keeper_scale_w: float
    keeper_scale_l: float
    lib: Path
    netlists: Mapping[str, Subckt]


def run_ro(engine: Engine, setup: Setup, rings: Sequence[Path], points: Sequence[RoPoint], inverter_lib: Path,
           workdir: Path) -> tuple[pd.DataFrame, pd.DataFrame]:
    """Per ring and point: OpenSTA's and ngspice's periods and the error; per stage the same."""
    plans = []
    for p in points:
        psetup = setup
        for sub in p.netlists.values():
            psetup = psetup.with_netlist(sub)
        for ring in rings:
            netlist = read_verilog(ring)
            stages = loop_stages(netlist, netlist_subckts(psetup, netlist))
            sta = sta_period(ring, stages, [p.lib, inverter_lib], workdir / p.label / f"{netlist.top}.sta.log")
            plans.append((p, ring, netlist, sta, (psetup, ring, sta.period_ns * 1e-9, f"{netlist.top}-{p.label}")))
    spice = engine.map(_ring_task, [pl[-1] for pl in plans], "ring oscillators")
    rows, stage_rows = [], []
    for (p, ring, netlist, sta, _), sp in zip(plans, spice):
        rows.append({"ring": netlist.top, "keeper": p.label, "keeper_scale_w": p.keeper_scale_w,
                     "keeper_scale_l": p.keeper_scale_l, "stages": len(sta.stages) // 2,
                     "sta_period_ns": round(sta.period_ns, 5), "spice_period_ns": round(sp.period_ns, 5),
                     "err_pct": round(100 * (sta.period_ns - sp.period_ns) / sp.period_ns, 3),
                     "spice_period_spread_pct": round(100 * (max(sp.periods_ns) - min(sp.periods_ns)) / sp.period_ns, 4),
                     "sta_iterations": sta.iterations, "netlist": ring.name})
        st = sta.stages.merge(sp.stages, on=["inst", "in_dir"], suffixes=("_sta", "_spice"))
        st["err_pct"] = 100 * (st.delay_ns_sta - st.delay_ns_spice) / st.delay_ns_spice
        stage_rows += [r | {"ring": netlist.top, "keeper": p.label} for r in st.to_dict("records")]
    return pd.DataFrame(rows), pd.DataFrame(stage_rows)
