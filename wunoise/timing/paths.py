"""Whole timed paths: OpenSTA's arrival from wunoise's Liberty against ngspice on the same netlist.

The netlist is a flat gate-level Verilog of sg13g2 cells (as Yosys writes it, or a ring in
tests/cases). For ngspice every instance becomes the kit's transistor-level subckt, with no
parasitics on either side, so the comparison checks the Liberty models alone.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..files import write_text
from ..kit.netlist import Subckt
from ..sim.decks import Setup, pwl, render
from ..sim.ngspice import Sim
from ..tools.opensta import problem_lines, run_sta

SUPPLY_PINS = ("VDD", "VSS")


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict[str, str] = field(hash=False)  # cell pin -> net


@dataclass(frozen=True)
class Netlist:
    top: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    instances: tuple[Instance, ...]
    assigns: tuple[tuple[str, str], ...]  # (lhs net, rhs net or constant)


def _net(text: str) -> str:
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].split()[0]
    return text


def read_verilog(path: Path) -> Netlist:
    """A flat structural module: ports, cell instances with named connections, plain assigns."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", Path(path).read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)", text)
    if not m:
        raise ValueError(f"{path}: no module")
    body = text[m.end():text.index("endmodule")]
    inputs, outputs = [], []
    for kind, names in re.findall(r"\b(input|output)\s+(?:wire\s+)?([^;]+);", body):
        (inputs if kind == "input" else outputs).extend(n.strip() for n in names.split(","))
    assigns = tuple((_net(a), _net(b)) for a, b in re.findall(r"\bassign\s+([^=]+)=\s*([^;]+);", body))
    instances = []
    for cell, name, conns in re.findall(r"\b(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", body, re.S):
        pins = {p: _net(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        instances.append(Instance(cell, _net(name), pins))
    if not instances:
        raise ValueError(f"{path}: no sg13g2 instance")
    return Netlist(m.group(1), tuple(inputs), tuple(outputs), tuple(instances), assigns)


def spice_node(net: str, vdd: str = "vdd", vss: str = "vss") -> str:
    if net in ("1'b1", "1'h1"):
        return vdd
    if net in ("1'b0", "1'h0"):
        return vss
    if net == "":
        raise ValueError("unconnected net")
    return re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def spice_body(netlist: Netlist, subckts: dict[str, Subckt]) -> str:
    """X lines for every instance (pins in subckt order) and 0 V sources for plain assigns."""
    lines = []
    for inst in netlist.instances:
        sub = subckts[inst.cell]
        nodes = []
        for pin in sub.pins:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in inst.pins:
                nodes.append(spice_node(inst.pins[pin]))
            else:
                nodes.append(f"nc_{spice_node(inst.name)}_{pin.lower()}")  # an unused output
        lines.append(f"X{spice_node(inst.name)} {' '.join(nodes)} {inst.cell}")
    for k, (lhs, rhs) in enumerate(netlist.assigns):
        lines.append(f"VASSIGN{k} {spice_node(lhs)} {spice_node(rhs)} 0")
    return "\n".join(lines)


def netlist_subckts(setup: Setup, netlist: Netlist) -> dict[str, Subckt]:
    """The subckts of every cell used: wunoise's (possibly variant) netlists first, then the kit's in
    the setup's view."""
    cells = sorted({i.cell for i in netlist.instances})
    kit = setup.cells([c for c in cells if c not in setup.netlists])
    return {c: setup.netlists.get(c) or kit[c] for c in cells}


@dataclass(frozen=True)
class Stimulus:
    """Input waveforms of a path run: levels per input, and one clock-like input with edges."""
    levels: dict[str, object] = field(hash=False)  # input -> 0/1 or a list of (time_s, 0/1)
    slew_s: float = 0.0966e-9  # 20-80 % input slew (a delay-template index of the kit)


def _ramp(points: list[tuple[float, int]], vdd: float, slew_s: float) -> list[tuple[float, float]]:
    """Level changes as ramps whose 20-80 % time is slew_s, centred on each change time."""
    full = slew_s / 0.6
    out = [(0.0, points[0][1] * vdd)]
    for t, level in points[1:]:
        prev = out[-1][1]
        out += [(t - full / 2, prev), (t + full / 2, level * vdd)]
    return out


def path_sim(setup: Setup, netlist: Netlist, stim: Stimulus, tstop_s: float,
             measures: dict[str, str], name: str) -> Sim:
    """A transient of the whole netlist with .measure lines given as name -> measure text."""
    subckts = netlist_subckts(setup, netlist)
    sources = []
    for port in netlist.inputs:
        spec = stim.levels.get(port)
        if spec is None:
            raise KeyError(f"{name}: no level or waveform for input {port}")
        pts = spec if isinstance(spec, list) else [(0.0, int(spec))]
        sources.append(f"V{spice_node(port)} {spice_node(port)} 0 PWL({pwl(_ramp(pts, setup.vdd, stim.slew_s))})")
    meas = "\n".join(f".meas tran {k} {v}" for k, v in measures.items())
    deck = render("path", mos_lib=setup.corner.mos_lib, temp=f"{setup.temp:g}", vdd=f"{setup.vdd:g}",
                  title=name, subckts="\n".join(s.text.strip() for s in subckts.values()),
                  instances=spice_body(netlist, subckts), sources="\n".join(sources),
                  tstep=f"{setup.step_s:.3e}", tstop=f"{tstop_s:.4e}", measures=meas)
    return Sim(name, deck, (), optional=tuple(measures))


@dataclass(frozen=True)
class StaArrivals:
    """What OpenSTA reported on one path: arrivals (ns, library time units) per endpoint edge
    it timed, the through pin's arrival per edge, and its log's warning and error lines."""
    arrival_ns: dict[str, float] = field(hash=False)  # rise / fall -> arrival at the endpoint
    launch_ns: dict[str, float] = field(hash=False)  # rise / fall -> arrival at the through pin
    problems: tuple[str, ...]
    log_path: Path


def sta_arrivals(netlist_path: Path, top: str, libs: list[Path], clock: str, through: str, to: str,
                 slew_ns: float, period_ns: float, workdir: Path) -> StaArrivals:
    """Data arrival at `to` for a rising and a falling endpoint, on the path through `through`,
    with the clock propagated from `clock`. An edge OpenSTA did not time is absent."""
    log = run_sta("path_arrival.tcl", {
        "WUNOISE_LIBS": "\n".join(str(Path(p).resolve()) for p in libs),
        "WUNOISE_NETLIST": str(Path(netlist_path).resolve()), "WUNOISE_TOP": top,
        "WUNOISE_CLOCK": clock, "WUNOISE_THROUGH": through, "WUNOISE_TO": to,
        "WUNOISE_SLEW": f"{slew_ns:g}", "WUNOISE_PERIOD": f"{period_ns:g}"})
    log_path = workdir / f"{top}.path.log"
    write_text(log_path, log)
    found = {k: dict(re.findall(rf"wunoise: {k} (rise|fall) ([-0-9.eE+]+)", log)) for k in ("arrival", "launch")}
    return StaArrivals({e: float(v) for e, v in found["arrival"].items()},
                       {e: float(v) for e, v in found["launch"].items()}, problem_lines(log), log_path)


@dataclass(frozen=True)
class PathCheck:
    edge: str  # endpoint edge: rise or fall
    sta_ns: float | None  # None: OpenSTA gave no arrival for this edge
    spice_ns: float | None  # None: the endpoint never switched this way in ngspice
    cycles: int  # clock cycles in which the endpoint switched this way
    launch_ns: float | None = None  # OpenSTA's arrival at the through pin

    @property
    def err_pct(self) -> float | None:
        if self.sta_ns is None or self.spice_ns is None:
            return None
        return 100.0 * (self.sta_ns - self.spice_ns) / self.spice_ns


T0_S = 2e-9  # the first rising clock edge of a path run


def toggling(period_ns: float, cycles: int) -> list[tuple[float, int]]:
    """A data input that starts low and changes in the middle of every low clock phase, so a
    launching latch or flop takes a new value, alternately 1 and 0, at each rising edge."""
    period = period_ns * 1e-9
    return [(0.0, 0)] + [(T0_S + (k + 0.75) * period, (k + 1) % 2) for k in range(cycles - 1)]


def clocked_path(setup: Setup, netlist_path: Path, libs: list[Path], clock: str, through: str, to: str,
                 levels: dict[str, object], workdir: Path, sim_runner, slew_ns: float = 0.0966,
                 period_ns: float = 4.0, cycles: int = 8) -> tuple[StaArrivals, list[PathCheck]]:
    """OpenSTA's arrival at `to` (through `through`) against ngspice on the whole netlist.

    The clock runs `cycles` periods from T0_S; in every cycle where the endpoint switches
    within half a period of the rising edge, the clock-50 % to endpoint-50 % delay is measured
    and compared with OpenSTA's arrival for that endpoint edge (launch at the same edge). Both
    edges are returned, with None where OpenSTA gave no arrival or the endpoint never switched.
    """
    netlist = read_verilog(netlist_path)
    top = netlist.top
    sta = sta_arrivals(netlist_path, top, libs, clock, through, to, slew_ns, period_ns, workdir)
    period, t0 = period_ns * 1e-9, T0_S
    wave = [(0.0, 0)] + [x for k in range(cycles) for x in ((t0 + k * period, 1), (t0 + (k + 0.5) * period, 0))]
    stim = Stimulus({**levels, clock: wave}, slew_ns * 1e-9)
    node = spice_node(to_net(netlist, to))
    half = setup.vdd / 2
    meas = {}
    for k in range(cycles):
        t = t0 + k * period
        meas[f"d{k}"] = (f"TRIG v({spice_node(clock)}) VAL={half:g} TD={t - period / 4:.4e} RISE=1 "
                         f"TARG v({node}) VAL={half:g} TD={t - period / 4:.4e} CROSS=1")
        meas[f"pre{k}"] = f"FIND v({node}) AT={t - period / 8:.4e}"
        meas[f"post{k}"] = f"FIND v({node}) AT={t + 0.45 * period:.4e}"
    m = sim_runner.run(path_sim(setup, netlist, stim, t0 + cycles * period, meas, f"{top}-path"))
    lost = [k for k in meas if not k.startswith("d") and k not in m]
    if lost:  # a level read inside the run: missing only when the run itself failed
        raise RuntimeError(f"{top}-path: ngspice gave no {', '.join(lost)} on {node}")
    found: dict[str, list[float]] = {"rise": [], "fall": []}
    for k in range(cycles):
        pre, post = m[f"pre{k}"] > half, m[f"post{k}"] > half
        if pre != post and f"d{k}" in m:
            found["rise" if post else "fall"].append(m[f"d{k}"] * 1e9)
    return sta, [PathCheck(e, sta.arrival_ns.get(e), sum(v) / len(v) if v else None, len(v), sta.launch_ns.get(e))
                 for e, v in found.items()]


def to_net(netlist: Netlist, pin_path: str) -> str:
    """The net on an instance pin given as inst/PIN."""
    inst, pin = pin_path.rsplit("/", 1)
    for i in netlist.instances:
        if i.name == inst:
            if pin not in i.pins:
                raise KeyError(f"{inst} has no pin {pin}")
            return i.pins[pin]
    raise KeyError(f"no instance {inst} in {netlist.top}")
