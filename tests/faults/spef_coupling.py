"""DELIBERATE TEST FAULT: a copy of a SPEF with the coupling between two nets scaled.

The test hands the copy to the crosstalk check as a design's SPEF (a case
NAME=VERILOG,SPEF,SDC,TOP, as `wunoise crosstalk` takes one); the product runs unchanged and
must judge the victim by the larger coupling.
"""
from __future__ import annotations

import re
from pathlib import Path

from faults.liberty_text import FaultError

from wunoise.xtalk.spef import read_spef


def _unescaped(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def scale_coupling(path: Path, net: str, factor: float, out: Path, aggressor: str | None = None) -> int:
    """A copy of the SPEF with the coupling capacitance between `net` and `aggressor` (all of
    `net`'s if None) times `factor`, in both nets' *D_NET; returns how many lines changed."""
    spef = read_spef(path)  # the product's reader: the file is good before it is made wrong
    if net not in spef.nets:
        raise FaultError(f"{path}: no net {net} to plant a fault on")
    names: dict[str, str] = {}

    def node_net(token: str) -> str:
        head, sep, tail = token.partition(spef.delimiter)
        if head.startswith("*"):
            if head not in names:
                raise FaultError(f"{path}: {head} is not in the *NAME_MAP")
            head = names[head]
        return spef.net_of(_unescaped(head) + sep + tail)

    lines, changed, section = [], 0, ""
    for raw in Path(path).read_text().splitlines():
        f = raw.split()
        if f and f[0] == "*NAME_MAP":
            section = "map"
        elif f and f[0].startswith("*") and not re.fullmatch(r"\*\d+", f[0]):
            section = f[0]
        elif section == "map" and len(f) >= 2:
            names[f[0]] = " ".join(f[1:])
        if section == "*CAP" and len(f) == 4:
            nodes = [node_net(t) for t in f[1:3]]
            if net in nodes and (aggressor is None or aggressor in nodes):
                raw = f"{f[0]} {f[1]} {f[2]} {float(f[3]) * factor:.6g}"
                changed += 1
        lines.append(raw)
    if not changed:
        raise FaultError(f"{path}: net {net} has no coupling capacitance{' to ' + aggressor if aggressor else ''} "
                         "to scale")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return changed
