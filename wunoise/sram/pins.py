"""Glitches on the macro's own control pins: held states, the two decks, and their verdicts.

The control block (the instance on A_CLK, `*_CTRL`) takes A_CLK, A_MEN, A_REN and A_WEN. From
its netlist: the clock passes a mux and a delay cell (ck_dly) into a latch clock gate whose
enable is (A_REN | A_WEN) & A_MEN (`CGATEPX4`, transparent while the clock is low) and gives
ACLK_N; A_MEN, A_REN and A_WEN are also captured by flops clocked by the inverted ck_dly, and
A_WEN & A_MEN gates the data clock DCLK through a second clock gate. So the three enables are
used only through clock-gate latches and flops: sampled at the rising clock edge, never
combinationally during the access. ACLK_N clocks a toggle flop (PULSE_O) whose output runs
through the delay loop (DLYH, the A_DLY mux, DLYL) back to an XOR: the access pulse ECLK, and
RCLK/WCLK = the pulse gated by the captured read/write enables. Any ACLK_N edge that toggles
PULSE_O starts a full access, whatever the width of the glitch that made it.

Two decks, both `uic` from the supplies on, as the read chain (sram/chain.py):
- `chain`: the read chain's netlist (the selected column's 16..256 cells whole, every read-
  column cell storing `data`, bit 0's column control whole); truth: the data output A_DOUT[0]
  or a whole cell differs from the glitch-free run (its VDD/2 crossings or where it ends);
  separately, the wordlines' rising crossings (a spurious or a missed access);
- `control`: the control block and its delay loop whole, every other top-level instance its
  input load (chain.input_load): the access clocks ECLK, RCLK, WCLK differ from the glitch-free
  run's (crossings or end level). The flow checks it against the chain on a few points.
"""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from ..sim.decks import render
from ..sim.ngspice import Sim, SimError
from .cdl import CdlError, CdlSubckt, net_name, ngspice_text
from .chain import Flat, chain_netlist, device_count, flatten, plan
from .column import Column
from .macro import MacroFacts
from .truth import glitch_pwl

DECKS = ("chain", "control")
# the widest glitch: A_CLK's clock path (a mux, the delay cell, the clock gate) passes no full-rail
# triangle up to 376 ps wide (64x64 typ, measured)
W_MAX_S = 4.0e-9
CLK_EDGE_S = 50e-12
STEP_S = 10e-12  # the read chain's fixed step; the glitch's PWL corners refine it (truth.glitch_pwl)


@dataclass(frozen=True)
class DeckTiming:
    """A corner's instants. From `uic` the toggle flop and the delay loop run one pulse (ECLK low,
    RCLK and WCLK high) before they settle, and the widest glitch must start after it."""
    t_edge_s: float  # the clock edge (and the A_CLK-low glitches' peak)
    settled_s: float  # no probe may cross VDD/2 from here to the glitch or the edge (check_reference)
    after_s: dict[str, float]  # per deck, run on after the glitch and the edge: the access and its pulse


# Measured on the control deck, 64x64, A_CLK held low: the `uic` pulse's ECLK rises at 1.696 ns typ,
# 2.669 ns slow, 1.129 ns fast (every one of its 890 nodes within 100 mV of its settled value from
# 1.706 / 2.689 / 1.129 ns); in a read ECLK falls 1.20 / 1.89 / 0.80 ns after the edge and rises 0.84 /
# 1.34 / 0.56 ns later; clock to A_DOUT 2.50 / 3.96 / 1.68 ns (the read chain, reports/sram.md).
# typ: the widest glitch starts at 2.0 ns (1.93 ns at the sampled pins' earliest alignment), the
# runs go on 2.5 ns (control: the pulse's end + 0.46 ns) and 3.5 ns (chain: A_DOUT + 1 ns) past it.
# fast keeps typ's instants (each is later than fast's). slow: the edge 1 ns later (the widest glitch
# from 3.0 ns), checked settled from 2.8 ns, and the runs on past the pulse (+0.5 ns) and A_DOUT (+1 ns).
TYP_TIMING = DeckTiming(4.0e-9, 1.9e-9, {"chain": 3.5e-9, "control": 2.5e-9})
TIMING = {"typ": TYP_TIMING, "fast": TYP_TIMING,
          "slow": DeckTiming(5.0e-9, 2.8e-9, {"chain": 5.0e-9, "control": 3.75e-9})}
SPAN_QUANTUM_S = 0.25e-9
ACCESS_ALIGNMENTS = (0.25, 0.5, 0.75)  # A_CLK held high: glitch peak at the edge + a x clock-to-A_DOUT
# sampled pins: glitch peak - the sampling instant, which the setup bisection finds (pin_truth.setup_time)
SAMPLE_OFFSETS_S = (-0.05e-9, 0.0, 0.05e-9)
CTRL_CLOCKS = ("ECLK", "RCLK", "WCLK")  # the control block's access clocks (its pin names)
CTRL_WATCHED = ("ACLK_N", "PULSE_O", "DCLK")  # recorded, not judged: the gated clock, the toggle, the data clock


@dataclass(frozen=True)
class PinState:
    """One held state of one control pin. polarity: low (held low, the glitch rises:
    noise_immunity_low) or high (the mirror). edge: a clock edge at t_edge_s (else the clock
    stays low). expect: what the glitch-free run does (idle, read, write)."""
    pin: str
    state: str
    polarity: str
    men: int
    ren: int
    wen: int
    edge: bool
    expect: str
    what: str  # what a glitch can do
    sample_s: float = 0.0  # sampled pins: when the control captures the pin, after the clock edge's 50 %
    # the chain's write data and mask registers hold A_DIN and the mask on, as an earlier write left them
    # (else they hold what `uic` settled to: a glitch that clocks a write without DCLK writes that)
    loaded: bool = False

    @property
    def sampled(self) -> bool:
        """The glitch sits around the capturing edge (its offset to it is swept)."""
        return self.pin != "A_CLK"

    @property
    def alignments(self) -> tuple[float, ...]:
        if self.sampled:
            return SAMPLE_OFFSETS_S
        return ACCESS_ALIGNMENTS if self.edge else (0.0,)

    def level(self, pin: str) -> int:
        return {"A_MEN": self.men, "A_REN": self.ren, "A_WEN": self.wen}[pin]


STATES: tuple[PinState, ...] = (
    PinState("A_CLK", "idle_read", "low", 1, 1, 0, False, "idle", "a rising glitch clocks a spurious read"),
    PinState("A_CLK", "idle_write", "low", 1, 0, 1, False, "idle", "a rising glitch clocks a spurious write"),
    PinState("A_CLK", "read", "high", 1, 1, 0, True, "read", "a falling glitch in the access toggles the pulse again"),
    PinState("A_MEN", "idle", "low", 0, 1, 0, True, "idle", "a rising glitch at the edge: a spurious read"),
    PinState("A_MEN", "read", "high", 1, 1, 0, True, "read", "a falling glitch at the edge: the read is missed"),
    PinState("A_REN", "idle", "low", 1, 0, 0, True, "idle", "a rising glitch at the edge: a spurious read"),
    PinState("A_REN", "read", "high", 1, 1, 0, True, "read", "a falling glitch at the edge: the read is missed"),
    PinState("A_WEN", "read", "low", 1, 1, 0, True, "read", "a rising glitch at the edge: the read writes",
             loaded=True),
    PinState("A_WEN", "write", "high", 1, 0, 1, True, "write", "a falling glitch at the edge: the write is missed"),
)


def find_state(pin: str, state: str) -> PinState:
    for s in STATES:
        if (s.pin, s.state) == (pin, state):
            return s
    raise KeyError(f"no held state {state!r} of {pin}; states: "
                   f"{', '.join(f'{s.pin}/{s.state}' for s in STATES)}")


@dataclass(frozen=True)
class PinSetup:
    facts: MacroFacts
    subs: dict[str, CdlSubckt]
    mos_lib: str
    temp: float
    vdd: float
    c_bl_f: tuple[float, ...]  # C_BL of every port (capacitance.WireCaps.c_bl_port_f), the read port first
    c_wl_cell_f: float
    data: int  # every read-column cell stores it; A_DIN carries the opposite
    clk_to_dout_s: float  # the read chain's (sram/timing.py): the A_CLK-high glitches' alignment span
    c_dout_f: float  # on the chain's A_DOUT[0]
    timing: DeckTiming  # the corner's (TIMING)


@dataclass(frozen=True)
class Netlist:
    subckts: str
    instances: str
    probes: tuple[tuple[str, str], ...]  # (kind:name, ngspice vector)
    devices: int


def control_instance(subs: dict[str, CdlSubckt], macro: str) -> tuple[str, dict[str, str]]:
    """The control block: the one top-level instance on A_CLK; its pins' top-level nets."""
    top = subs[macro]
    found = [i for i in top.instances if "A_CLK" in i.nets]
    if len(found) != 1:
        raise CdlError(f"{macro}: {len(found)} instances on A_CLK, expected the control block alone")
    inst = found[0]
    return inst.name, dict(zip(subs[inst.ref].pins, inst.nets))


def delay_loop(subs: dict[str, CdlSubckt], macro: str) -> set[str]:
    """The instances from the control block's PULSE_O back to it (the delay chain and the
    A_DLY mux): walked over nets that are neither top-level pins nor supplies."""
    top = subs[macro]
    ctrl, conn = control_instance(subs, macro)
    pins = set(top.pins)
    seen: set[str] = set()
    todo = [conn["PULSE_O"]]
    nets_done: set[str] = set()
    while todo:
        net = todo.pop()
        nets_done.add(net)
        for i in top.instances:
            if i.name == ctrl or i.name in seen or net not in i.nets:
                continue
            seen.add(i.name)
            todo += [n for n in i.nets if n not in pins and not n.endswith("!") and n not in nets_done]
    if not seen or len(seen) > 8:
        raise CdlError(f"{macro}: the delay loop from PULSE_O reaches {len(seen)} instances")
    return seen


def control_netlist(subs: dict[str, CdlSubckt], facts: MacroFacts) -> Netlist:
    """The control block and its delay loop whole; every other instance the gate load it puts
    on the top-level nets (merged_loads)."""
    top = subs[facts.macro]
    ctrl, conn = control_instance(subs, facts.macro)
    whole = {ctrl} | delay_loop(subs, facts.macro)
    kept = [i for i in top.instances if i.name in whole]
    rest = [i for i in top.instances if i.name not in whole and not all(n.endswith("!") for n in i.nets)]
    lines = [f"X{net_name(i.name)} {' '.join(net_name(n) for n in i.nets)} {net_name(i.ref)}" for i in kept]
    # only the nets the kept instances drive: a pin's load is on an ideal source, and a net
    # no kept instance reaches is driven by nothing here
    driven = {n for i in kept for n in i.nets} - set(top.pins)
    lines += merged_loads(subs, facts, rest, driven)
    subckts, instances = ngspice_text(subs, sorted({i.ref for i in kept})), "\n".join(lines)
    probes = tuple((f"clk:{c}", f"v({net_name(conn[c])})") for c in CTRL_CLOCKS)
    probes += tuple((f"ctl:{c}", f"v({net_name(conn[c])})") for c in CTRL_WATCHED)
    return Netlist(subckts, instances, probes, device_count(subckts, instances))


def merged_loads(subs: dict[str, CdlSubckt], facts: MacroFacts, insts: list, nets: set[str]) -> list[str]:
    """The gate load of many instances on the top-level `nets`: every device gated by one of
    their pins on them, its channel shorted to its bulk, equal devices on one net merged into one (m
    summed), and the pins each instance shorts inside (pass-through lines) joined by 0 V
    sources. Per instance (chain.input_load) the 64 column controls alone were 2 432 of 2 951
    devices at 64x64, 20 s per run; merged over the macro it is one device per net and kind."""
    merged: dict[tuple, float] = defaultdict(float)
    joined: dict[str, str] = {}

    def root(n: str) -> str:
        while joined.get(n, n) != n:
            n = joined[n]
        return n

    shorts = []
    flats: dict[str, Flat] = {}
    for inst in insts:
        sub = subs[inst.ref]
        flat = flats.setdefault(inst.ref, flatten(subs, inst.ref, facts.bitcell.name))
        inner: dict[str, str] = {}
        for p, n in zip(sub.pins, inst.nets):
            first = inner.setdefault(flat.net(p), n)
            if root(first) != root(n):
                joined[root(n)] = root(first)
                shorts.append((first, n))
        for e, _ in flat.devices:
            if e.nets[1] not in inner or root(inner[e.nets[1]]) not in {root(n) for n in nets}:
                continue
            bulk = inner.get(e.nets[3], e.nets[3])
            if not bulk.endswith("!"):
                raise CdlError(f"{inst.name}/{e.name}: bulk {e.nets[3]} is no supply")
            params = tuple((k, v) for k, v in e.params if k not in ("nrd", "nrs", "m"))
            merged[(inner[e.nets[1]], bulk, e.ref, params)] += e.param("m") if "m" in dict(e.params) else 1.0
    lines = [f"Vs{k} {net_name(a)} {net_name(b)} 0" for k, (a, b) in enumerate(shorts)]
    for k, ((g, b, ref, params), m) in enumerate(sorted(merged.items())):
        text = " ".join(f"{a}={v}" for a, v in params)
        b = net_name(b)
        lines.append(f"XL{k} {b} {net_name(g)} {b} {b} {ref} {text} m={m:g}")
    return lines


def full_netlist(ps: PinSetup, loaded: bool = False) -> tuple[Netlist, str]:
    """The read chain's netlist (sram/chain.py) with c_dout_f on A_DOUT[0], and its .ic: the
    whole cells storing `data`, and the sense amplifier's output latch (with SAE low it holds)
    and A_DOUT[0] at the value a read of the other data returned, so that a read shows; loaded:
    the read column control's write data and mask registers (PinState.loaded, _loaded_registers)."""
    f = ps.facts
    p = plan(ps.subs, f)
    subckts, instances, nodes = chain_netlist(ps.subs, f, p, ps.c_bl_f, ps.c_wl_cell_f, ps.data)
    instances += f"\nCdout {net_name(p.dout_net)} 0 {ps.c_dout_f:.4e}"
    side = {net_name(f.bitcell.storage[0]): ps.data, net_name(f.bitcell.storage[1]): 1 - ps.data}
    ic = [f"v({n})={ps.vdd * side[n.rsplit('__', 1)[-1]]:g}" for n in nodes]
    read_high = dout_read_high(f, ps.data)
    sense = next(i for i in ps.subs[f.colctrl.name].instances if i.name == f.colctrl.sense_inst)
    conn = dict(zip(ps.subs[f.sense.name].pins, sense.nets))
    buffered = f.colctrl.sense_out_pin  # the latch output the A_DOUT buffer inverts
    other = f.sense.out_c if buffered == f.sense.out_t else f.sense.out_t
    ctrl = f"x{net_name(p.colctrl_inst)}"
    ic += [f"v({ctrl}.{net_name(conn[buffered])})={ps.vdd * read_high:g}",
           f"v({ctrl}.{net_name(conn[other])})={ps.vdd * (not read_high):g}",
           f"v({net_name(p.dout_net)})={ps.vdd * (not read_high):g}"]
    if loaded:
        ic += _loaded_registers(ps, p.colctrl_inst, ctrl)
    probes = [(f"wl:{n}", f"v({net_name(n)})") for n in p.wl_nets]
    probes.append(("dout", f"v({net_name(p.dout_net)})"))
    t_side = [n for n in nodes if n.rsplit("__", 1)[-1] == net_name(f.bitcell.storage[0])]
    probes += [(f"cell:{n}", f"v({n})") for n in t_side]  # the BLT-side node: high when storing 1
    return Netlist(subckts, instances, tuple(probes), device_count(subckts, instances)), " ".join(ic)


def _loaded_registers(ps: PinSetup, colctrl_inst: str, ctrl: str) -> list[str]:
    """.ic on the slave latch (QI, QIN: it holds while the data clock is low) of the column
    control's flops whose D comes from A_DIN[0] (to A_DIN's level) and A_BM[0] (on)."""
    f = ps.facts
    cc = ps.subs[f.colctrl.name]
    top = dict(zip(cc.pins, next(i.nets for i in ps.subs[f.macro].instances if i.name == colctrl_inst)))
    level = {"A_DIN<0>": 1 - ps.data, "A_BM<0>": 1}
    out = []
    for inst in cc.instances:
        pins = ps.subs[inst.ref].pins
        if not {"D", "QI", "QIN"} <= set(pins):
            continue
        conn = dict(zip(pins, inst.nets))
        if top.get(conn["D"]) in level:
            v = level[top[conn["D"]]]
            out += [f"v({ctrl}.{net_name(conn['QI'])})={ps.vdd * v:g}",
                    f"v({ctrl}.{net_name(conn['QIN'])})={ps.vdd * (1 - v):g}"]
    if len(out) != 4:
        raise CdlError(f"{f.colctrl.name}: no data and mask flops on A_DIN[0] and A_BM[0] found ({len(out) // 2})")
    return out


def _sources(ps: PinSetup, st: PinState, pins: tuple[str, ...], glitch: str) -> str:
    """Every input pin of the macro: A_CLK low (an edge at t_edge_s where the state has one),
    the enables as the state holds them, A_DLY = 1 (the datasheet's), every bit mask on,
    A_DIN the opposite of the stored data, the address 0, BIST off. The victim pin's level is
    in series with the glitch source vg_<pin>."""
    out = []
    for pin in pins:
        n = net_name(pin)
        if pin.endswith("!") or "DOUT" in pin:
            continue
        if pin == "A_CLK":
            t = ps.timing.t_edge_s
            level = f"PWL(0 0 {t:.4e} 0 {t + CLK_EDGE_S:.4e} {ps.vdd:g})" if st.edge else "0"
        elif pin in ("A_MEN", "A_REN", "A_WEN"):
            level = f"{ps.vdd * st.level(pin):g}"
        elif pin == "A_DLY" or pin.startswith("A_BM"):
            level = f"{ps.vdd:g}"
        elif pin.startswith("A_DIN"):
            level = f"{ps.vdd * (1 - ps.data):g}"
        else:
            level = "0"
        if pin == st.pin:
            out.append(f"Vr_{n} {n}_r 0 {level}")
            out.append(f"Vg_{n} {n} {n}_r PWL({glitch})")
        else:
            out.append(f"V{n} {n} 0 {level}")
    return "\n".join(out)


def peak_time(ps: PinSetup, st: PinState, align: float) -> float:
    """The glitch's peak: the sampling instant plus the offset (sampled pins), the edge plus
    align x clock-to-A_DOUT (A_CLK held high in the access), or the edge's instant (A_CLK held low)."""
    if st.sampled:
        return ps.timing.t_edge_s + CLK_EDGE_S / 2 + st.sample_s + align
    if st.edge:
        return ps.timing.t_edge_s + CLK_EDGE_S / 2 + align * ps.clk_to_dout_s
    return ps.timing.t_edge_s


def within_phase(ps: PinSetup, st: PinState, align: float, width_s: float) -> bool:
    """A_CLK held high: the glitch starts after the clock edge (a wider one, its peak where the
    alignment puts it, would begin while the clock is still low)."""
    if st.sampled or not st.edge:
        return True
    return glitch_start(ps, st, align, width_s) >= ps.timing.t_edge_s + CLK_EDGE_S


def stop_time(ps: PinSetup, st: PinState, deck: str, align: float, width_s: float) -> float:
    end = max(ps.timing.t_edge_s, peak_time(ps, st, align) + width_s / 2) + ps.timing.after_s[deck]
    return math.ceil(end / SPAN_QUANTUM_S - 1e-9) * SPAN_QUANTUM_S


def pin_sim(ps: PinSetup, st: PinState, deck: str, net: Netlist, ic: str, align: float, width_s: float,
            height_v: float) -> Sim:
    direction = +1 if st.polarity == "low" else -1
    g = glitch_pwl(direction, height_v, width_s, peak_time(ps, st, align)) if height_v > 0 else "0 0 1e-6 0"
    name = (f"{ps.facts.macro}-{deck}-{st.pin}-{st.state}-a{align:g}-w{width_s * 1e12:.1f}ps"
            f"-h{height_v * 1e3:.1f}mV")
    return _sim(ps, st, deck, net, ic, name, g, stop_time(ps, st, deck, align, width_s))


def step_sim(ps: PinSetup, st: PinState, deck: str, net: Netlist, ic: str, before_s: float) -> Sim:
    """The victim pin moves to the other rail (a CLK_EDGE_S ramp) before_s ahead of the clock
    edge (50 % to 50 %) and stays: the setup time's run."""
    t0 = ps.timing.t_edge_s - before_s
    v = (1 if st.polarity == "low" else -1) * ps.vdd
    step = f"0 0 {t0:.6e} 0 {t0 + CLK_EDGE_S:.6e} {v:.6f} 1e-6 {v:.6f}"
    name = f"{ps.facts.macro}-{deck}-{st.pin}-{st.state}-setup-{before_s * 1e12:.2f}ps"
    return _sim(ps, st, deck, net, ic, name, step, step_stop_time(ps, deck))


def step_stop_time(ps: PinSetup, deck: str) -> float:
    return math.ceil((ps.timing.t_edge_s + ps.timing.after_s[deck]) / SPAN_QUANTUM_S - 1e-9) * SPAN_QUANTUM_S


def _sim(ps: PinSetup, st: PinState, deck: str, net: Netlist, ic: str, name: str, pwl: str, tstop: float) -> Sim:
    text = render("sram_pins", title=name, deck=deck, data=ps.data, state=f"{st.pin} {st.state}", pin=st.pin,
                  t_first=f"{ps.timing.t_edge_s:g}", mos_lib=ps.mos_lib, temp=f"{ps.temp:g}", vdd=f"{ps.vdd:g}",
                  subckts=net.subckts, instances=net.instances,
                  sources=_sources(ps, st, ps.subs[ps.facts.macro].pins, pwl), ic=ic or f"v(vdd_g)={ps.vdd:g}",
                  tstep=f"{STEP_S:.3e}", tstop=f"{tstop:.4e}", vectors=" ".join(v for _, v in net.probes))
    return Sim(name, text, (), tables=("pins.txt",))


# --- verdicts ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Trace:
    """Each probe's VDD/2 crossings from the glitch's start to t_end, and its level at both."""
    crossings: dict[str, int]
    rises: dict[str, int]
    high_start: dict[str, bool]
    high_end: dict[str, bool]

    def differs(self, other: "Trace", kinds: tuple[str, ...]) -> list[str]:
        return [k for k in self.crossings if k.split(":")[0] in kinds
                and (self.crossings[k], self.high_end[k]) != (other.crossings[k], other.high_end[k])]


def trace(table: list[list[float]], probes: tuple[tuple[str, str], ...], vdd: float, after_s: float,
          t_end: float = math.inf) -> Trace:
    """The glitched run and its glitch-free reference are traced over the same span (the
    reference runs as long as the widest glitch's deck), each probe read at the span's ends by
    interpolation: the two runs' time points differ (the glitch's corners refine one), and an
    edge one step inside the span was lost by the coarser one (fast, A_CLK held high: the read's
    ECLK fall 7 ps after a 91 ps glitch's start counted in the glitched run only, a "violation"
    at 0.6 mV)."""
    data = np.array(table)
    t = data[:, 0]
    t_last = min(t_end, t[-1])
    inner = (t > after_s) & (t < t_last)
    cross, rises, start, end = {}, {}, {}, {}
    for k, (name, _) in enumerate(probes):
        v = data[:, 2 * k + 1]
        hi = np.concatenate(([np.interp(after_s, t, v)], v[inner], [np.interp(t_last, t, v)])) > vdd / 2
        cross[name] = int(np.count_nonzero(hi[1:] != hi[:-1]))
        rises[name] = int(np.count_nonzero(hi[1:] & ~hi[:-1]))
        start[name], end[name] = bool(hi[0]), bool(hi[-1])
    return Trace(cross, rises, start, end)


def unsettled(table: list[list[float]], probes: tuple[tuple[str, str], ...], vdd: float, settled_s: float,
              t_first: float) -> list[str]:
    """Probes that cross VDD/2 between settled_s and the first event: the `uic` start has not
    settled there."""
    quiet = trace(table, probes, vdd, settled_s, t_first)
    return [k for k, n in quiet.crossings.items() if n]


@dataclass(frozen=True)
class Verdict:
    violation: bool  # the truth of the deck: chain: A_DOUT or a cell; control: an access clock
    wrong_out: bool | None  # chain only
    cell_flip: bool | None
    access: int  # wordline (chain) or ECLK (control) rising crossings less the glitch-free run's


def verdict(deck: str, got: Trace, ref: Trace) -> Verdict:
    if deck == "control":
        return Verdict(bool(got.differs(ref, ("clk",))), None, None,
                       got.rises["clk:ECLK"] - ref.rises["clk:ECLK"])
    wrong = bool(got.differs(ref, ("dout",)))
    flip = any(got.high_end[k] != ref.high_end[k] for k in got.high_end if k.startswith("cell:"))
    wl = sum(v for k, v in got.rises.items() if k.startswith("wl:"))
    return Verdict(wrong or flip, wrong, flip, wl - sum(v for k, v in ref.rises.items() if k.startswith("wl:")))


def check_reference(name: str, deck: str, st: PinState, ref: Trace, dout_read_high: bool,
                    moving: list[str], settled_s: float) -> None:
    """The glitch-free run does what the state says, else an error naming its deck: an idle
    state starts no access; a read raises one wordline (ECLK and RCLK once) and ends A_DOUT
    at the read value from the other one (so a missed read shows); a write flips the cell
    the address selects (ECLK and WCLK once). moving: unsettled() from settled_s to the first event."""
    if moving:
        raise SimError(name, None, f"not settled from the uic start by {settled_s * 1e9:g} ns: {', '.join(moving)}")
    if deck == "control":
        want = {"idle": (0, 0, 0), "read": (1, 1, 0), "write": (1, 0, 1)}[st.expect]
        got = tuple(ref.rises[f"clk:{c}"] for c in CTRL_CLOCKS)
        if got != want:
            raise SimError(name, None, f"glitch-free {st.expect}: ECLK/RCLK/WCLK rose {got} times, expected {want}")
        return
    wl = sum(v for k, v in ref.rises.items() if k.startswith("wl:"))
    flips = sum(ref.high_end[k] != ref.high_start[k] for k in ref.high_end if k.startswith("cell:"))
    if wl != (0 if st.expect == "idle" else 1) or flips != (1 if st.expect == "write" else 0):
        raise SimError(name, None, f"glitch-free {st.expect}: {wl} wordline rises, {flips} cells flipped")
    if ref.high_start["dout"] == dout_read_high:
        raise SimError(name, None, "A_DOUT already holds the value a read returns: a missed or spurious "
                                   "read would not show; store the other value")
    if st.expect == "read" and ref.high_end["dout"] != dout_read_high:
        raise SimError(name, None, "the glitch-free read returns the wrong value")


def dout_read_high(facts: MacroFacts, data: int) -> bool:
    return Column(facts, 0.0, data).dout_high_when_read()


def reference_sim(ps: PinSetup, st: PinState, deck: str, net: Netlist, ic: str) -> Sim:
    """The glitch-free run of a state, as long as its longest glitched deck (the latest
    alignment, the widest glitch): every glitched run is traced against it over its own span."""
    return pin_sim(ps, st, deck, net, ic, max(st.alignments), W_MAX_S, 0.0)


def glitch_start(ps: PinSetup, st: PinState, align: float, width_s: float) -> float:
    return peak_time(ps, st, align) - width_s / 2
