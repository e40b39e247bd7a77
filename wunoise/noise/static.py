"""The static threshold of a pin in a held state: the height an infinitely wide glitch needs.

A bistable cell has no single DC transfer curve, so the sweep starts on the held branch: a DC
operating point with every net set (.nodeset) to the held run's voltages, then the victim pin
moved from its held level toward (or, for a beyond-rail state, beyond) the rail in 1 mV points,
each solved from the previous one. The held branch ends at a fold, where the output jumps
across VDD/2: that pin voltage is the threshold. Immunity curves approach it from above as the
glitch widens; the width grid (noise/grid.py) extends until they are within 1 mV of it.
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


def static_sim(setup: Setup, st: HeldState, levels: dict[str, float], top_v: float) -> Sim:
    sub = setup.netlists[st.cell]
    level = st.victim_level * setup.vdd
    stop = level + top_v if st.rises else level - top_v
    sources = "\n".join(f"V{p} {p.lower()} 0 DC {levels[p]:g}" for p in input_pins(st.cell))
    nodeset = " ".join(f"v({probe(sub, n)})={v:.6e}" for n, v in levels.items() if n not in st.hold)
    deck = render("static", **setup.common(st.cell), title=st.key, held=st.base.key,
                  out=spec(st.cell).output.lower(), c_load=f"{setup.c_load_f:.4e}", sources=sources,
                  nodeset=nodeset, victim=st.pin, start=f"{level:g}", stop=f"{stop:.6g}",
                  step=f"{STEP_V if st.rises else -STEP_V:g}")
    return Sim(f"{st.cell}-{st.pin}-{st.state}-static", deck, (), tables=("sweep.txt",))


def static_threshold(setup: Setup, st: HeldState, sim: Simulator) -> float | None:
    """The height (V from the held level) at which the swept pin flips the output; None when
    it holds up to the search's ceiling (VDD, or the clamp limit beyond the rail)."""
    bias = held_bias(setup, st, sim)
    top = ceiling(setup, st, sim)
    s = static_sim(setup, st, bias.levels, top)
    data = np.array(sim.result(s).tables["sweep.txt"])
    vin, out = data[:, 0], data[:, 1]
    vdd, held_out = setup.vdd, st.out_level * setup.vdd
    if abs(out[0] - held_out) > HELD_TOL_FRAC * vdd:
        raise SimError(s.name, None, f"the DC sweep did not start on the held branch: output "
                       f"{out[0]:.3f} V, held {held_out:.2f} V")
    crossed = np.nonzero((out > vdd / 2) != (held_out > vdd / 2))[0]
    if len(crossed) == 0:
        return None
    k = int(crossed[0])
    return float(abs(vin[k] - vin[0]))
