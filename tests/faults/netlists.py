"""DELIBERATE TEST FAULTS: a netlist-variant file with one cell made wrong.

Each function writes, to `out`, the SPICE text of one subckt with one thing changed and
returns the path; the test hands that file to the product as a user's what-if netlist is
handed to `wunoise playback --netlist` (kit.netlist.read_variant, then Setup.with_netlist),
so the product runs unchanged. The checks must then catch the cell by value.
"""
from __future__ import annotations

from pathlib import Path

from faults.liberty_text import FaultError, write_copy

from wunoise.kit.netlist import Subckt, read_variant, scale_devices
from wunoise.sim.decks import Setup


def longer_devices(sub: Subckt, names: set[str], factor: float, out: Path) -> Path:
    """The named transistors' length multiplied (a weaker keeper, a slower path)."""
    return write_copy(out, scale_devices(sub, names, l=factor).text)


def scale_net_capacitance(sub: Subckt, net: str, factor: float, out: Path) -> Path:
    """Every parasitic capacitor on one net of an extracted view multiplied (its coupling and
    ground capacitance), every other character of the subckt unchanged."""
    hit = {c.name: c for c in sub.caps if net in (c.a, c.b)}
    if not hit:
        raise FaultError(f"{sub.name} has no parasitic capacitor on {net}")
    lines = []
    for line in sub.text.splitlines():
        f = line.split()
        if f and f[0] in hit:
            line = f"{f[0]} {f[1]} {f[2]} {hit[f[0]].farads * factor:.6g}"
        lines.append(line)
    return write_copy(out, "\n".join(lines) + "\n")


def played_with(setup: Setup, netlist: Path) -> Setup:
    """setup with the subckts of a netlist-variant file in place of its cells, read as
    `wunoise playback --netlist` reads one."""
    for sub in read_variant(netlist, setup.netlists).values():
        setup = setup.with_netlist(sub)
    return setup
