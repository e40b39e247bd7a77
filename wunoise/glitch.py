"""The truth engine: triangular glitches on a held cell, bisected to the height that flips it.

A true violation is an output switch: the observed output (Q, or GCLK) crosses VDD/2 at any
time from the glitch to the end of the settle window. Whether the stored state also ended
up flipped is recorded beside it (an output that dips and recovers is an edge glitch only).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable

import numpy as np

from .decks import Setup, pwl, render
from .runner import ALTER_MARK, Sim, SimError, Simulator
from .stimulus import EDGE_S, T_GLITCH, HeldState, input_pins, pin_waveform, spec

TOL_V = 1e-3  # bisection stops when the bracket is 1 mV wide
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
    for node in _logic_nodes(setup, cell):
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


# --- immunity curves --------------------------------------------------------------------

@dataclass(frozen=True)
class CurvePoint:
    cell: str
    pin: str
    state: str
    polarity: str
    width_s: float
    height_v: float | None  # smallest height that flips (within TOL_V); None: immune within rail
    state_flip: bool | None  # at that height, did the stored state flip (not only the output)?
    recovery_s: float | None  # settle time of the output at that height
    sims: int

    @property
    def immune(self) -> bool:
        return self.height_v is None


def bisect_height(sim_runner: Simulator, setup: Setup, st: HeldState, width_s: float,
                  guess_v: float | None) -> tuple[float | None, Outcome | None, int]:
    """Smallest flipping height at one width, bracketed from a neighbour's answer."""
    vdd = setup.vdd
    n = 0
    cache: dict[float, Outcome] = {}

    def flips(h: float) -> bool:
        nonlocal n
        h = round(h, 6)
        if h not in cache:
            cache[h] = run_glitch(sim_runner, setup, st, width_s, h)
            n += 1
        return cache[h].crossed

    if guess_v is None or guess_v >= vdd:
        # No neighbour answer, or the neighbour was immune: the rail decides first.
        if not flips(vdd):
            return None, None, n
        lo, hi = 0.0, vdd
    else:
        g = min(max(guess_v, TOL_V), vdd)
        step = 16e-3
        if flips(g):
            hi, lo = g, max(g - step, 0.0)
            while lo > 0 and flips(lo):
                hi, step = lo, step * 2
                lo = max(g - step, 0.0)
        else:
            if not flips(vdd):
                return None, None, n
            lo, hi = g, min(g + step, vdd)
            while not flips(hi):
                lo, step = hi, step * 2
                hi = min(g + step, vdd)
    while hi - lo > TOL_V:
        mid = (lo + hi) / 2
        if flips(mid):
            hi = mid
        else:
            lo = mid
    return hi, cache[round(hi, 6)], n


def curve(st: HeldState, setup: Setup, widths_s: Iterable[float], sim_runner: Simulator) -> list[CurvePoint]:
    """Bisect every width, widest first: narrower glitches need at least the same height."""
    points: list[CurvePoint] = []
    guess: float | None = None
    for w in sorted(widths_s, reverse=True):
        h, outcome, n = bisect_height(sim_runner, setup, st, w, guess)
        points.append(CurvePoint(st.cell, st.pin, st.state, st.polarity, w, h,
                                 outcome.state_flip if outcome else None,
                                 outcome.recovery_s if outcome else None, n))
        guess = h if h is not None else setup.vdd
    return sorted(points, key=lambda p: p.width_s)


def monotone_violations(points: list[CurvePoint]) -> list[tuple[float, float]]:
    """Widths where the curve rises with width by more than the bisection tolerance."""
    bad = []
    heights = [(p.width_s, p.height_v if p.height_v is not None else math.inf) for p in points]
    for (w0, h0), (w1, h1) in zip(heights, heights[1:]):
        if h1 > h0 + TOL_V:
            bad.append((w0, w1))
    return bad


# --- width grid -------------------------------------------------------------------------

def _logic_nodes(setup: Setup, cell: str) -> list[str]:
    # Nodes that drive a gate, and the outputs: stack nodes between series devices only
    # drift by leakage when both are off, which is not a transition.
    sub = setup.netlists[cell]
    return sorted(({d.g for d in sub.devices} | set(sub.outputs)) - {"VDD", "VSS"} - set(input_pins(cell)))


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
    vectors = [f"v({n.lower()})" if n in pins else f"v(xdut.{n.lower()})" for n in _logic_nodes(setup, cell)]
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
    for k, node in enumerate(_logic_nodes(setup, cell)):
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


# --- evaluation shapes ------------------------------------------------------------------

def shape_set(st: HeldState, points: list[CurvePoint], vdd: float, n: int, seed: int) -> list[tuple[float, float]]:
    """n (width, height) shapes over the plane: half hugging the curve, half uniform.

    Widths are log-uniform over the curve's span; near-curve heights scatter +-20 % around
    the interpolated curve, so both sides of it are well sampled.
    """
    rng = np.random.default_rng(seed)
    ws = np.array([p.width_s for p in points])
    hs = np.array([p.height_v if p.height_v is not None else np.nan for p in points])
    widths = np.exp(rng.uniform(np.log(ws.min()), np.log(ws.max()), n))
    heights = rng.uniform(0.02 * vdd, vdd, n)
    finite = ~np.isnan(hs)
    if finite.sum() >= 2:
        near = np.arange(n) % 2 == 0
        wlo = ws[finite].min()
        widths[near] = np.exp(rng.uniform(np.log(wlo), np.log(ws.max()), near.sum()))
        curve_h = np.interp(np.log(widths[near]), np.log(ws[finite]), hs[finite])
        heights[near] = np.clip(curve_h * rng.uniform(0.8, 1.2, near.sum()), 0.01 * vdd, vdd)
    shapes = [(float(f"{w:.4g}"), float(f"{h:.4f}")) for w, h in zip(widths, heights)]
    return sorted(shapes)  # by width: consecutive shapes share a circuit in the engine


def shape_outcomes(st: HeldState, setup: Setup, shapes: list[tuple[float, float]],
                   sim_runner: Simulator) -> list[Outcome]:
    return [run_glitch(sim_runner, setup, st, w, h) for w, h in shapes]
