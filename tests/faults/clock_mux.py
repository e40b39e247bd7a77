"""DELIBERATE TEST FAULT: the SRAM control deck's clock-input mux with its NMOS narrower.

The product writes the control block's netlist (sram.pin_netlist.control_netlist); this edits that
generated text, every NMOS width of the gate A_CLK reaches inside the control block times a
factor, and the test hands the edited Netlist to the product's own runner. A_CLK's bisected
threshold must then move beyond its tolerance.
"""
from __future__ import annotations

import re
from dataclasses import replace

from faults.liberty_text import FaultError

from wunoise.sram.cdl import CdlSubckt, net_name
from wunoise.sram.pin_netlist import Netlist, control_instance


def clock_gate_ref(subs: dict[str, CdlSubckt], macro: str) -> str:
    """The subckt of the control block's gate on its clock pin (the net A_CLK reaches)."""
    ctrl, conn = control_instance(subs, macro)
    ref = next(i.ref for i in subs[macro].instances if i.name == ctrl)
    pin = next(p for p, n in conn.items() if n == "A_CLK")
    found = [i.ref for i in subs[ref].instances if pin in i.nets]
    if len(found) != 1:
        raise FaultError(f"{macro}: the control block's {pin} reaches {len(found)} gates")
    return found[0]


def scaled_clock_mux(net: Netlist, subs: dict[str, CdlSubckt], macro: str, factor: float) -> Netlist:
    """net with the NMOS widths of the clock-input gate's subckt times factor."""
    name = net_name(clock_gate_ref(subs, macro))
    out, inside, changed = [], False, 0
    for line in net.subckts.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1] == name
        if inside and "sg13_lv_nmos" in line:
            line, n = re.subn(r"\bw=([0-9.]+)(\w*)", lambda m: f"w={float(m.group(1)) * factor:g}{m.group(2)}", line)
            changed += n
        out.append(line)
    if not changed:
        raise FaultError(f"no NMOS width in subckt {name} of the control deck")
    return replace(net, subckts="\n".join(out))
