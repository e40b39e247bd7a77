"""The sg13g2_sram macro CDL, read and converted to ngspice by code (never by hand).

CDL as the kit ships it: `M` device lines (`MN0 d g s b sg13_lv_nmos m=1 w= l= ng= nrd= nrs=`),
`R ... lvsres` shorts (pass-through metal the LVS deck marks; no resistance), `X` instances
with a `/` before the subckt name, bus names `A_BLC<3>` and global nets `VDD!`. ngspice gets:
- every M line as an instance of the kit's model subckt (`XMN0 d g s b sg13_lv_nmos w= l= ng= m=`;
  nrd/nrs dropped: the model wrapper has none and computes junction areas itself);
- every lvsres as a 0 V source, an exact short that keeps both pins of a subckt (the bitcell's
  BLT_BOT/BLT_TOP are both pins, so the nets cannot be merged inside it);
- `<n>` as `_n_` and `!` as `_g` in net names, so no name reaches ngspice's parser with `<`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..kit.netlist import spice_number
from ..kit.pdk import Kit, KitError

SRAM_DIR = "libs.ref/sg13g2_sram"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHORT_MODEL = "lvsres"
_DROPPED_PARAMS = ("nrd", "nrs")


class CdlError(KitError):
    """A macro CDL the converter cannot read."""


@dataclass(frozen=True)
class Element:
    name: str  # as in the CDL: MN0, R1, XCELL<3>
    kind: str  # "M", "R" or "X"
    nets: tuple[str, ...]  # M: d g s b; R: a b; X: the instance's connections
    ref: str  # M: model, R: lvsres, X: subckt name
    params: tuple[tuple[str, str], ...] = ()

    def param(self, key: str) -> float:
        return spice_number(dict(self.params)[key])


@dataclass(frozen=True)
class CdlSubckt:
    name: str
    pins: tuple[str, ...]
    elements: tuple[Element, ...]

    @property
    def mos(self) -> tuple[Element, ...]:
        return tuple(e for e in self.elements if e.kind == "M")

    @property
    def instances(self) -> tuple[Element, ...]:
        return tuple(e for e in self.elements if e.kind == "X")


class Nets:
    """Nets joined by shorts (union-find); a name in `keep` stays the name of its net."""

    def __init__(self, keep: set[str] | frozenset[str] = frozenset()):
        self.parent: dict[str, str] = {}
        self.keep = keep

    def find(self, x: str) -> str:
        parent = self.parent
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def union(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return
        if ra in self.keep and rb not in self.keep:
            ra, rb = rb, ra
        self.parent[ra] = rb


def macro_cdl(kit: Kit, macro: str) -> Path:
    path = kit.root / SRAM_DIR / "cdl" / f"{macro}.cdl"
    if not path.is_file():
        known = sorted(p.stem for p in (kit.root / SRAM_DIR / "cdl").glob("*.cdl"))
        raise CdlError(f"unknown SRAM macro {macro!r} (no {path}); known: {', '.join(known)}")
    return path


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise CdlError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _element(line: str, where: str) -> Element:
    tokens = line.split()
    name, kind = tokens[0], tokens[0][0].upper()
    params = tuple(tuple(t.split("=", 1)) for t in tokens[1:] if "=" in t)
    plain = [t for t in tokens[1:] if "=" not in t and t != "/"]
    if kind == "M":
        if len(plain) != 5:
            raise CdlError(f"{where}: device line needs d g s b model: {line!r}")
        return Element(name, kind, tuple(plain[:4]), plain[4], params)  # type: ignore[arg-type]
    if kind == "R":
        if len(plain) != 3 or plain[2] != SHORT_MODEL:
            raise CdlError(f"{where}: only {SHORT_MODEL} shorts are known resistors: {line!r}")
        return Element(name, kind, tuple(plain[:2]), plain[2], params)  # type: ignore[arg-type]
    if kind == "X":
        if len(plain) < 2:
            raise CdlError(f"{where}: instance without a subckt: {line!r}")
        return Element(name, kind, tuple(plain[:-1]), plain[-1], params)  # type: ignore[arg-type]
    raise CdlError(f"{where}: element kind {kind!r} not known to the converter: {line!r}")


def parse(text: str, source: str = "cdl") -> dict[str, CdlSubckt]:
    subckts: dict[str, CdlSubckt] = {}
    current: tuple[str, tuple[str, ...]] | None = None
    elements: list[Element] = []
    for line in _logical_lines(text):
        head = line.split()[0].upper()
        if head == ".SUBCKT":
            if current:
                raise CdlError(f"{source}: .SUBCKT {line.split()[1]} inside {current[0]}")
            tokens = line.split()
            current, elements = (tokens[1], tuple(tokens[2:])), []
        elif head == ".ENDS":
            if not current:
                raise CdlError(f"{source}: .ENDS without .SUBCKT")
            subckts[current[0]] = CdlSubckt(current[0], current[1], tuple(elements))
            current = None
        elif current:
            elements.append(_element(line, f"{source} {current[0]}"))
    if current:
        raise CdlError(f"{source}: .SUBCKT {current[0]} has no .ENDS")
    return subckts


@lru_cache(maxsize=8)
def read_macro(kit: Kit, macro: str) -> dict[str, CdlSubckt]:
    path = macro_cdl(kit, macro)
    subs = parse(path.read_text(), path.name)
    if macro not in subs:
        raise CdlError(f"{path.name} defines no .SUBCKT {macro}")
    return subs


def net_name(net: str) -> str:
    """An ngspice-safe lower-case net name: A_BLC<3> -> a_blc_3_, VDD! -> vdd_g."""
    return re.sub(r"<(\d+)>", r"_\1_", net).replace("!", "_g").lower()


def closure(subs: dict[str, CdlSubckt], names: list[str]) -> list[str]:
    """The subckts names use, leaves first (ngspice reads them in any order; a stable one
    keeps the deck text, and so its cache key, stable)."""
    order: list[str] = []

    def visit(name: str, path: tuple[str, ...]) -> None:
        if name in order:
            return
        if name not in subs:
            raise CdlError(f"subckt {name} used by {' > '.join(path) or 'the deck'} is not in the CDL")
        for inst in subs[name].instances:
            visit(inst.ref, path + (name,))
        order.append(name)

    for n in names:
        visit(n, ())
    return order


def element_line(e: Element) -> str:
    nets = " ".join(net_name(n) for n in e.nets)
    name = net_name(e.name)
    if e.kind == "M":
        if e.ref not in MOS_MODELS:
            raise CdlError(f"device {e.name}: model {e.ref} is not one of {', '.join(MOS_MODELS)}")
        params = " ".join(f"{k}={v}" for k, v in e.params if k not in _DROPPED_PARAMS)
        return f"X{name} {nets} {e.ref} {params}"
    if e.kind == "R":
        return f"V{name} {nets} 0"
    return f"X{name} {nets} {net_name(e.ref)}"


def subckt_text(sub: CdlSubckt) -> str:
    lines = [f".subckt {net_name(sub.name)} {' '.join(net_name(p) for p in sub.pins)}"]
    lines += [element_line(e) for e in sub.elements]
    lines.append(f".ends {net_name(sub.name)}")
    return "\n".join(lines)


def ngspice_text(subs: dict[str, CdlSubckt], names: list[str]) -> str:
    """The subckts names need (their closure), as ngspice text."""
    return "\n".join(subckt_text(subs[n]) for n in closure(subs, names))
