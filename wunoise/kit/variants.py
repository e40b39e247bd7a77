"""Keeper points: netlist variants with the graph-found keeper devices scaled in W and L."""
from __future__ import annotations

import re
from dataclasses import dataclass

from .netlist import Subckt, parse_subckts, scale_devices
from .topology import STORAGE_MARK, Topology, declared_storage

SCALED_PARAMS = ("w", "l", "ad", "as", "pd", "ps")


class KeeperError(RuntimeError):
    """A cell whose keeper cannot be found or scaled as asked."""


@dataclass(frozen=True)
class KeeperPoint:
    w: float  # keeper width factor
    l: float  # keeper length factor

    @property
    def label(self) -> str:
        """Directory-safe and a Liberty identifier: w1p5_l1."""
        return f"w{self.w:g}_l{self.l:g}".replace(".", "p")

    @classmethod
    def from_label(cls, label: str) -> "KeeperPoint":
        m = re.fullmatch(r"w([0-9p]+)_l([0-9p]+)", label)
        if not m:
            raise KeeperError(f"{label!r} is not a keeper point label such as w1p5_l1")
        return cls(float(m.group(1).replace("p", ".")), float(m.group(2).replace("p", ".")))

    @property
    def strength(self) -> float:
        """W/L factor: the drive of the keeper relative to the kit's."""
        return self.w / self.l

    @property
    def is_kit(self) -> bool:
        return self.w == 1.0 and self.l == 1.0


# Widths 0.5x-3x at the kit's length, then lengths 1.5x and 2x at the kit's width.
DEFAULT_POINTS = (KeeperPoint(0.5, 1.0), KeeperPoint(1.0, 1.0), KeeperPoint(2.0, 1.0), KeeperPoint(3.0, 1.0),
                  KeeperPoint(1.0, 1.5), KeeperPoint(1.0, 2.0))


def parse_point(text: str) -> KeeperPoint:
    """'W:L' factors, e.g. '2:1'."""
    try:
        w, l = (float(x) for x in text.split(":"))
    except ValueError:
        raise KeeperError(f"keeper point {text!r} is not W:L (e.g. 2:1)") from None
    if not (w > 0 and l > 0):
        raise KeeperError(f"keeper point {text!r}: factors must be positive")
    return KeeperPoint(w, l)


def keeper_devices(sub: Subckt) -> dict[str, tuple[str, ...]]:
    """Storage node -> names of the devices on its keeper paths, from the graph analysis."""
    topo = Topology(sub)
    pairs = topo.pairs()
    if not pairs:
        raise KeeperError(f"{sub.name}: no cross-coupled pair, so no keeper")
    keepers = {p.storage: tuple(sorted({d.name for path in p.keeper for d in path.devices})) for p in pairs}
    mine = {n for names in keepers.values() for n in names}
    keeper_paths = {path for p in pairs for path in p.keeper}
    for node in topo.logic:
        for path in topo.paths(node):
            shared = mine & {d.name for d in path.devices}
            if shared and path not in keeper_paths:
                # scaling it would change a forward stage too: not a keeper-only variant
                raise KeeperError(f"{sub.name}: keeper device(s) {', '.join(sorted(shared))} also on "
                                  f"{path.names()} of {node}")
    for d in sub.devices:
        if d.name in mine and dict(d.params).get("ng", "1") != "1":
            raise KeeperError(f"{sub.name}: keeper device {d.name} has ng={dict(d.params)['ng']}; "
                              "the perimeter rule of kit.scale_devices is for one finger")
    # every finger of a keeper device (an extracted view's parallel devices) scales with it
    return {node: tuple(sorted(f for n in names for f in topo.fingers[n])) for node, names in keepers.items()}


def keeper_variant(sub: Subckt, point: KeeperPoint) -> Subckt:
    """The cell with its keeper devices scaled; the kit subckt itself at 1x/1x (same cache keys)."""
    if point.is_kit:
        return sub
    keepers = keeper_devices(sub)
    names = sorted({n for ns in keepers.values() for n in ns})
    scaled = scale_devices(sub, set(names), w=point.w, l=point.l)
    head, rest = scaled.text.split("\n", 1)
    text = (f"{head}\n* wunoise keeper variant: w x{point.w:g}, l x{point.l:g} on {' '.join(names)}\n"
            f"{STORAGE_MARK} {' '.join(sorted(keepers))}\n{rest}")
    var = parse_subckts(text)[sub.name]
    found = {p.storage for p in Topology(var).pairs()}
    if found != set(keepers) or declared_storage(var) != set(keepers):
        raise KeeperError(f"{sub.name} {point.label}: the variant's storage nodes {sorted(found)} are not "
                          f"the kit's {sorted(keepers)}")
    return var
