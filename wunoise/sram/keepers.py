"""Keepers on the bitlines, found by graph analysis of the column control and the bitcell.

A keeper of a dynamic node is a device that restores it and is gated by a node derived from
it (the paper's keeper PMOS, gated by the output inverter of the node). On the flattened
column control (its BLDRVs, sense amplifier and the rest) the *bitline group* is a bitline
and the sense line the mux joins it to; the *derived* nets are those the group reaches
through gates: a device gated by the group or by a derived net makes its channel's nets
derived. A device with a channel terminal on the group and its gate on a derived net is a
keeper. Every device on the group is listed with the net on its gate, so the report says
what each one is, and plainly when none is a keeper.
"""
from __future__ import annotations

from dataclasses import dataclass

from .cdl import CdlSubckt
from .chain import SUPPLIES, flatten
from .macro import MacroFacts


@dataclass(frozen=True)
class BitlineDevice:
    name: str  # flattened instance path in the column control (or the bitcell)
    model: str
    w: float
    gate: str  # the net on its gate
    other: str  # the channel's other end
    keeper: bool  # gated by a net derived from the bitline


def bitline_devices(subs: dict[str, CdlSubckt], facts: MacroFacts) -> list[BitlineDevice]:
    cc = subs[facts.colctrl.name]
    flat = flatten(subs, cc.name, facts.bitcell.name)
    drv = next(i for i in cc.instances if i.ref == facts.bldrv.name)
    conn = dict(zip(subs[facts.bldrv.name].pins, drv.nets))
    group = {flat.net(conn[facts.bldrv.blt]), flat.net(conn[facts.bldrv.blt_sel])}
    rails = set(SUPPLIES)
    derived: set[str] = set()
    todo = list(group)
    while todo:
        net = todo.pop()
        for e, _ in flat.devices:
            if e.nets[1] != net:
                continue
            for x in (e.nets[0], e.nets[2]):
                if x not in rails and x not in derived and x not in group:
                    derived.add(x)
                    todo.append(x)
    out = []
    for e, _ in flat.devices:
        ends = (e.nets[0], e.nets[2])
        on = [x for x in ends if x in group]
        if not on or e.nets[1] in group:
            continue
        other = next((x for x in ends if x != on[0]), on[0])
        out.append(BitlineDevice(f"{facts.colctrl.name}/{e.name}", e.ref, e.param("w"), e.nets[1], other,
                                 e.nets[1] in derived))
    cell = subs[facts.bitcell.name]
    for e in cell.mos:
        ends = (e.nets[0], e.nets[2])
        if e.nets[1] in facts.bitcell.wl_pins and set(ends) & set(facts.bitcell.blt_pins):
            other = next(x for x in ends if x in facts.bitcell.storage)
            out.append(BitlineDevice(f"{cell.name}/{e.name} (x{facts.rows} rows)", e.ref, e.param("w"),
                                     e.nets[1], other, False))
    return out


def keepers(devices: list[BitlineDevice]) -> list[BitlineDevice]:
    return [d for d in devices if d.keeper]
