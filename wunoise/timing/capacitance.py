"""Input pin capacitance: charge from the pin's ideal source over one ramp."""
from __future__ import annotations

from ..kit.stimulus import CellSpec, input_pins, spec
from ..sim.decks import Setup, render
from ..sim.engine import Simulator
from ..sim.ngspice import Sim, SimError
from .arcs import run_retrying
from .conventions import CAP_SLEW_INDEX, PREP_S, T0_S, Conventions, Wave, pwl_sources, step_s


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
                  sources=pwl_sources(waves), tstep=f"{tmax:.3e}", tmax=f"{tmax:.3e}", tstop=f"{t:.6e}",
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
