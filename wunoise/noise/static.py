"""The static threshold of a pin in a held state: the height an infinitely wide glitch needs.

A bistable cell has no single DC transfer curve, so the sweep starts on the held branch: a DC
operating point with every net set (.nodeset) to the held run's voltages, then the victim pin
moved from its held level toward (or, for a beyond-rail state, beyond) the rail in 1 mV points,
each solved from the previous one. The held branch ends at a fold, where the output jumps
across VDD/2: that pin voltage is the threshold. Immunity curves approach it from above as the
glitch widens; the width grid (noise/grid.py) extends until they are within 1 mV of it.

Two things the one-way sweep gets wrong, measured at typ, so the full axis
checks them:
- a 1 mV point whose Newton iteration fails (the pin crossing a steep inverter chain's own
  threshold) is solved afresh and may land on the other state: sdfrbpq_1 D q0_clk1 "flipped" at
  0.595 V (its D path's third inverter switching while the master's pass gates are off); swept
  in 0.1 mV points it holds to VDD. A crossing counts when the 0.1 mV sweep finds it within
  1 mV of the 1 mV one (static_threshold, confirmed);
- a glitch goes out and comes back: the clock gate held with CLK high (lgcp_1 en0_clk1) captures
  the enable while CLK is low, but GCLK only rises when CLK returns, so the one-way sweep holds
  to the rail while every wide enough glitch flips. The round trip (static_trip.sp: out to a
  height and back, the second sweep continuing from the first) shows it: 0.607 V
  (trip_threshold, for a state whose glitches flip where the one-way sweep holds).
"""
from __future__ import annotations

import numpy as np

from ..kit.stimulus import HeldState, input_pins, spec
from ..sim.decks import Setup, render
from ..sim.engine import Simulator
from ..sim.ngspice import Sim, SimError
from .clamp import ceiling
from .held import HELD_TOL_FRAC, held_bias, probe

STEP_V = 1e-3  # the sweep's point spacing: the threshold's resolution, as the bisection's TOL_V
FINE_STEP_V = 1e-4  # the confirming sweep's: a fold stays where it is, a solver jump moves


def _deck_values(setup: Setup, st: HeldState, levels: dict[str, float]) -> dict[str, object]:
    sub = setup.netlists[st.cell]
    sources = "\n".join(f"V{p} {p.lower()} 0 DC {levels[p]:g}" for p in input_pins(st.cell))
    nodeset = " ".join(f"v({probe(sub, n)})={v:.6e}" for n, v in levels.items() if n not in st.hold)
    return dict(setup.common(st.cell), title=st.key, held=st.base.key, out=spec(st.cell).output.lower(),
                c_load=f"{setup.c_load_f:.4e}", sources=sources, nodeset=nodeset, victim=st.pin)


def _signed(st: HeldState, height_v: float) -> float:
    return height_v if st.rises else -height_v


def static_sim(setup: Setup, st: HeldState, levels: dict[str, float], top_v: float,
               step_v: float = STEP_V) -> Sim:
    level = st.victim_level * setup.vdd
    step = f"{_signed(st, step_v):g}"
    deck = render("static", **_deck_values(setup, st, levels), start=f"{level:g}",
                  stop=f"{level + _signed(st, top_v):.6g}", step=step)
    fine = "" if step_v == STEP_V else f"-step{step_v * 1e3:g}mV"
    return Sim(f"{st.cell}-{st.pin}-{st.state}-static{fine}", deck, (), tables=("sweep.txt",))


def trip_sim(setup: Setup, st: HeldState, levels: dict[str, float], height_v: float, step_v: float) -> Sim:
    """Out to height_v beyond the held level and back, in step_v points."""
    level = st.victim_level * setup.vdd
    deck = render("static_trip", **_deck_values(setup, st, levels), start=f"{level:g}",
                  peak=f"{level + _signed(st, height_v):.6g}", step=f"{_signed(st, step_v):g}",
                  back=f"{-_signed(st, step_v):g}")
    return Sim(f"{st.cell}-{st.pin}-{st.state}-trip-h{height_v * 1e3:.1f}mV-step{step_v * 1e3:g}mV", deck, (),
               tables=("out.txt", "back.txt"))


def _crossing(setup: Setup, st: HeldState, s: Sim, vin: np.ndarray, out: np.ndarray) -> float | None:
    """The height of the first point whose output is across VDD/2 from the held level."""
    vdd, held_out = setup.vdd, st.out_level * setup.vdd
    if abs(out[0] - held_out) > HELD_TOL_FRAC * vdd:
        raise SimError(s.name, None, f"the DC sweep did not start on the held branch: output "
                       f"{out[0]:.3f} V, held {held_out:.2f} V")
    crossed = np.nonzero((out > vdd / 2) != (held_out > vdd / 2))[0]
    return None if len(crossed) == 0 else float(abs(vin[int(crossed[0])] - vin[0]))


def one_way(setup: Setup, st: HeldState, sim: Simulator, step_v: float = STEP_V) -> float | None:
    """The first output crossing of the one-way sweep (None: holds up to the ceiling)."""
    bias = held_bias(setup, st, sim)
    s = static_sim(setup, st, bias.levels, ceiling(setup, st, sim), step_v)
    data = np.array(sim.result(s).tables["sweep.txt"])
    return _crossing(setup, st, s, data[:, 0], data[:, 1])


def trip_flips(setup: Setup, st: HeldState, sim: Simulator, height_v: float, step_v: float = STEP_V) -> bool:
    """Whether the output crosses VDD/2 anywhere on the round trip out to height_v."""
    bias = held_bias(setup, st, sim)
    s = trip_sim(setup, st, bias.levels, round(height_v, 6), step_v)
    res = sim.result(s)
    out, back = np.array(res.tables["out.txt"]), np.array(res.tables["back.txt"])
    vin = np.concatenate([out[:, 0], back[:, 0]])
    return _crossing(setup, st, s, vin, np.concatenate([out[:, 1], back[:, 1]])) is not None


def static_threshold(setup: Setup, st: HeldState, sim: Simulator, confirmed: bool = False) -> float | None:
    """The height (V from the held level) at which the held branch ends and the output flips;
    None when it holds up to the search's ceiling (VDD, or the clamp limit beyond the rail).
    confirmed: a crossing of the 1 mV sweep counts where the 0.1 mV sweep finds it within 1 mV."""
    coarse = one_way(setup, st, sim)
    if not confirmed or coarse is None:
        return coarse
    fine = one_way(setup, st, sim, FINE_STEP_V)
    return fine if fine is None or fine > coarse + STEP_V + 1e-9 else coarse


def trip_threshold(setup: Setup, st: HeldState, sim: Simulator) -> float | None:
    """The lowest height whose round trip crosses, bisected to 1 mV in 1 mV points, both ends
    confirmed in 0.1 mV points; None where the round trip to the ceiling holds. Only for a state
    whose glitches flip where its one-way sweep holds: the round trip's second sweep starts with
    a fresh Newton solve, which can land on the other state (measured: dlhq_1 D q0, its latch
    closed, "flipped" from 1.162 V out and back, held at 1.17 V, immune in every glitch to 16 us)."""
    top = ceiling(setup, st, sim)
    if not (trip_flips(setup, st, sim, top) and trip_flips(setup, st, sim, top, FINE_STEP_V)):
        return None
    lo, hi = 0.0, round(top, 6)
    while hi - lo > STEP_V + 1e-9:
        mid = round(STEP_V * round((lo + hi) / 2 / STEP_V), 6)
        if mid in (lo, hi):
            break
        lo, hi = (lo, mid) if trip_flips(setup, st, sim, mid) else (mid, hi)
    if (lo > 0 and trip_flips(setup, st, sim, lo, FINE_STEP_V)) or not trip_flips(setup, st, sim, hi, FINE_STEP_V):
        raise SimError(f"{st.cell}-{st.pin}-{st.state}-trip", None,
                       f"the round trip's threshold {hi:.3f} V (1 mV points) does not hold in 0.1 mV points")
    return hi
