"""The routed design as the check sees it: the gate-level netlist, its SPEF and the cells'
Liberty pins, joined into victim nets (a net that drives an input pin of a sequential cell)
with their driver, their load pins and the nets coupled to them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..kit.stimulus import CELLS
from ..timing.paths import Netlist, read_verilog
from .cells import CellError, LibPin
from .spef import Spef, SpefError, SpefNet

# An input port has no cell: the check drives its net with this kit cell (the SDC's
# set_input_transition gives OpenSTA's slew, not a holding strength).
PORT_DRIVER = ("sg13g2_buf_1", "A", "X")


@dataclass(frozen=True)
class PinRef:
    inst: str
    cell: str
    pin: str

    @property
    def label(self) -> str:
        return f"{self.inst}/{self.pin}"


@dataclass(frozen=True)
class Net:
    name: str
    driver: PinRef | None  # None: an input port drives it
    port: str | None
    loads: tuple[PinRef, ...]  # every input pin on the net
    aggressors: tuple[tuple[str, float], ...]  # (net, coupling in F), largest first
    in_spef: bool = True  # a net the SPEF lacks has no parasitics, so no coupling (reported as such)

    @property
    def coupling_f(self) -> float:
        return sum(c for _, c in self.aggressors)


@dataclass
class Design:
    netlist: Netlist
    spef: Spef
    pins: dict[str, dict[str, LibPin]]  # cell -> pin -> Liberty pin

    @classmethod
    def read(cls, verilog: Path, spef: Spef, pins: dict[str, dict[str, LibPin]]) -> "Design":
        netlist = read_verilog(verilog)
        unknown = sorted({i.cell for i in netlist.instances} - set(pins))
        if unknown:
            raise CellError(f"{verilog}: cells in no Liberty file given: {', '.join(unknown)}")
        return cls(netlist, spef, pins)

    def is_sequential(self, cell: str) -> bool:
        """A storing cell: one the study knows, or an output whose function is a state (IQ, IQN)."""
        return cell in CELLS or any(p.function and re.search(r"\bIQN?\b", p.function)
                                    for p in self.pins[cell].values())

    def node(self, ref: PinRef) -> str:
        return f"{ref.inst}{self.spef.delimiter}{ref.pin}"

    def victims(self) -> list[Net]:
        """Every net with an input pin of a sequential cell on it, in netlist order of nets."""
        drivers: dict[str, PinRef] = {}
        loads: dict[str, list[PinRef]] = {}
        for inst in self.netlist.instances:
            for pin, net in inst.pins.items():
                if pin not in self.pins[inst.cell]:
                    raise CellError(f"{inst.name}: {inst.cell} has no pin {pin} in the Liberty files")
                ref = PinRef(inst.name, inst.cell, pin)
                if self.pins[inst.cell][pin].direction == "output":
                    drivers[net] = ref
                else:
                    loads.setdefault(net, []).append(ref)
        out = []
        for net, refs in loads.items():
            if not any(self.is_sequential(r.cell) for r in refs) or net in ("1'b0", "1'b1", "1'h0", "1'h1"):
                continue
            driver = drivers.get(net)
            port = net if driver is None and net in self.netlist.inputs else None
            if driver is None and port is None:
                raise CellError(f"net {net} has no driver in the netlist")
            in_spef = net in self.spef.nets
            out.append(Net(net, driver, port, tuple(refs), self.aggressors(net) if in_spef else (), in_spef))
        return out

    def spef_net(self, net: str) -> SpefNet:
        if net not in self.spef.nets:
            raise SpefError(f"{self.spef.path}: no *D_NET for net {net}")
        return self.spef.nets[net]

    def aggressors(self, net: str) -> tuple[tuple[str, float], ...]:
        total: dict[str, float] = {}
        for a, b, c in self.spef_net(net).coupling:
            other = b if self.spef.net_of(a) == net else a
            name = self.spef.net_of(other)
            total[name] = total.get(name, 0.0) + c
        return tuple(sorted(((n, c) for n, c in total.items() if c > 0), key=lambda x: -x[1]))
