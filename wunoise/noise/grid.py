"""The width grid of a cell: its slowest internal edge, timed in a 0-1-0 write."""
from __future__ import annotations

import math

import numpy as np

from ..kit.stimulus import EDGE_S, input_pins, spec
from ..sim.decks import Setup, pwl, render
from ..sim.engine import Simulator
from ..sim.ngspice import Sim, SimError
from .held import logic_nodes


def transitions_sim(setup: Setup, cell: str) -> Sim:
    """Write 0, 1, 0 and record every logic node (wrdata), to time their edges."""
    s, vdd = spec(cell), setup.vdd
    writes = (0, 1, 0)
    period = 1e-9
    lines = []
    for pin in input_pins(cell):
        pts: list[tuple[float, float]] = []
        for k, v in enumerate(writes):
            t0 = k * period
            if pin == s.clock:
                idle = (1 - s.clock_on) * vdd if s.kind == "latch" else 0.0
                on = s.clock_on * vdd if s.kind == "latch" else vdd
                pts += [(t0, idle), (t0 + 0.1e-9, idle), (t0 + 0.1e-9 + EDGE_S, on),
                        (t0 + 0.45e-9, on), (t0 + 0.45e-9 + EDGE_S, idle)]
            elif pin in (s.data, "SCD"):
                lvl = v * vdd
                pts += [(t0 + (EDGE_S if k else 0.0), lvl), (t0 + 0.9e-9, lvl)]
            elif k == 0:
                pts.append((0.0, vdd if pin in s.asyncs else 0.0))  # asyncs inactive, SCE low
        lines.append(f"V{pin} {pin.lower()} 0 PWL({pwl(pts)})")
    pins = setup.netlists[cell].pins
    vectors = [f"v({n.lower()})" if n in pins else f"v(xdut.{n.lower()})" for n in logic_nodes(setup.netlists[cell])]
    deck = render("transitions", **setup.common(cell), title=cell, out=spec(cell).output.lower(),
                  c_load=f"{setup.c_load_f:.4e}", sources="\n".join(lines), tstep="2e-12",
                  tstop=f"{len(writes) * period:.4e}", vectors=" ".join(vectors))
    return Sim(f"{cell}-transitions", deck, (), tables=("nodes.txt",))


def full_edges(t: np.ndarray, v: np.ndarray, lo: float, hi: float) -> list[float]:
    """Durations of complete lo->hi and hi->lo passages; excursions that turn back don't count."""
    edges: list[float] = []
    start: float | None = None
    rising = True
    for k in range(1, len(t)):
        t0, t1, v0, v1 = t[k - 1], t[k], v[k - 1], v[k]

        def at(level: float) -> float:
            return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))

        if v0 < lo <= v1:
            start, rising = at(lo), True
        elif v0 > hi >= v1:
            start, rising = at(hi), False
        if start is None:
            continue
        if rising and v0 < hi <= v1:
            edges.append(at(hi) - start)
            start = None
        elif not rising and v0 > lo >= v1:
            edges.append(at(lo) - start)
            start = None
        elif (rising and v1 < lo) or (not rising and v1 > hi):
            start = None  # turned back before finishing: an excursion, not an edge
    return edges


def slowest_transition(cell: str, setup: Setup, sim_runner: Simulator) -> tuple[float, str]:
    data = np.array(sim_runner.result(transitions_sim(setup, cell)).tables["nodes.txt"])
    lo, hi = 0.2 * setup.vdd, 0.8 * setup.vdd
    best = (0.0, "")
    for k, node in enumerate(logic_nodes(setup.netlists[cell])):
        for e in full_edges(data[:, 2 * k], data[:, 2 * k + 1], lo, hi):
            best = max(best, (e, node))
    if not best[1]:
        raise SimError(f"{cell}-transitions", None, "no internal node switched during the writes")
    return best


def width_grid(slowest_s: float, n: int = 10, w_min_s: float = 10e-12) -> list[float]:
    """Log grid from 10 ps to at least 5x the slowest internal transition (and >= 1 ns)."""
    w_max = max(5 * slowest_s, 1e-9)
    w_max = math.ceil(w_max / 0.1e-9) * 0.1e-9
    return [float(f"{w:.4g}") for w in np.geomspace(w_min_s, w_max, n)]
