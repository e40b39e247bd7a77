"""How far beyond a rail a glitch can take a net: the drain junctions of the driving cell clamp it.

A net held high by a kit cell sits on that cell's PMOS drain (p+ in the n-well at VDD); pushed
above VDD, the junction conducts forward, and below VSS the NMOS drain's junction (n+ in the
p-substrate) does. The limit is the excursion at which that junction's forward current equals
the current the same device delivers on (|Vgs| = |Vds| = VDD): an aggressor that pushes the
net further must inject more than a cell drives, against a current that grows ~10x per
60 mV. The driver is the kit's sg13g2_inv_1, the smallest: junction and on-current both scale
with W, so the limit hardly depends on the size. Measured at typ (1.2 V, 25 C): 0.94 V above
VDD and below VSS.
"""
from __future__ import annotations

import numpy as np

from ..kit.netlist import Device, read_cells
from ..kit.stimulus import HeldState
from ..sim.decks import Setup, render
from ..sim.engine import Simulator
from ..sim.ngspice import Sim, SimError

DRIVER = "sg13g2_inv_1"
SWEEP_V = 1.5  # the forced excursion beyond the rail; the junction conducts well before it
STEP_V = 1e-3
SIDES = ("above", "below")


def _line(d: Device, name: str, drain: str, gate: str, source: str) -> str:
    params = " ".join(f"{k}={v}" for k, v in d.params)
    return f"{name} {drain} {gate} {source} {source} {d.model} {params}"


def clamp_sim(setup: Setup, side: str) -> Sim:
    """The junction of the device that holds the net at the rail `side` leaves."""
    if side not in SIDES:
        raise ValueError(f"side {side!r}: one of {', '.join(SIDES)}")
    vdd = setup.vdd
    inv = read_cells(setup.kit, (DRIVER,))[DRIVER]
    pmos = side == "above"
    dev = next(d for d in inv.devices if d.is_nmos != pmos)
    rail = "vdd" if pmos else "0"
    deck = render("clamp", mos_lib=setup.corner.mos_lib, temp=f"{setup.temp:g}", vdd=f"{vdd:g}",
                  title=f"{DRIVER} {dev.name} {side} the rail", driver=DRIVER,
                  v_rail=f"{vdd if pmos else 0.0:g}", v_far=f"{vdd + SWEEP_V if pmos else -SWEEP_V:g}",
                  step=f"{STEP_V if pmos else -STEP_V:g}", v_on_drain=f"{0.0 if pmos else vdd:g}",
                  clamped=_line(dev, "XJ", "j", "j", rail),
                  driving=_line(dev, "XON", "on", "0" if pmos else "vdd", rail))
    return Sim(f"clamp-{DRIVER}-{side}", deck, (), tables=("on.txt", "clamp.txt"), reuse=True)


def excursion_limit(setup: Setup, side: str, sim: Simulator) -> float:
    """The measured limit (V beyond the rail) of a glitch above VDD ('above') or below VSS."""
    s = clamp_sim(setup, side)
    res = sim.result(s)
    i_on = abs(res.tables["on.txt"][0][1])
    data = np.array(res.tables["clamp.txt"])
    beyond, i_j = np.abs(data[:, 0] - (setup.vdd if side == "above" else 0.0)), np.abs(data[:, 1])
    if not (i_on > 0 and i_j[0] < i_on < i_j[-1]):
        raise SimError(s.name, None, f"the junction current never reaches the on-current {i_on:.3e} A "
                       f"within {SWEEP_V:g} V beyond the rail")
    k = int(np.argmax(i_j >= i_on))
    # log-linear between the two sweep points around it: the forward current is exponential
    f = (np.log(i_on) - np.log(i_j[k - 1])) / (np.log(i_j[k]) - np.log(i_j[k - 1]))
    return float(beyond[k - 1] + f * (beyond[k] - beyond[k - 1]))


def ceiling(setup: Setup, st: HeldState, sim: Simulator) -> float:
    """The largest glitch height searched: VDD within the rails, the clamp limit beyond them."""
    if not st.beyond:
        return setup.vdd
    return excursion_limit(setup, "above" if st.victim_level else "below", sim)
