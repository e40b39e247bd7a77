"""The kit's SPICE netlists: subckts, their devices, and variants with devices scaled."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Mapping

from ..files import read_text
from .pdk import Kit, KitError


@dataclass(frozen=True)
class Device:
    name: str  # XN3
    d: str
    g: str
    s: str
    b: str
    model: str  # sg13_lv_nmos / sg13_lv_pmos
    params: tuple[tuple[str, str], ...]

    @property
    def is_nmos(self) -> bool:
        return "nmos" in self.model

    def param(self, key: str) -> float:
        return spice_number(dict(self.params)[key])


@dataclass(frozen=True)
class Capacitor:
    """A parasitic capacitor of an extracted view (kit/extract.py): no channel, no gate."""
    name: str  # C12
    a: str
    b: str
    farads: float


@dataclass(frozen=True)
class Subckt:
    name: str
    pins: tuple[str, ...]
    devices: tuple[Device, ...]
    text: str  # the .subckt ... .ends block as it stands in the netlist
    caps: tuple[Capacitor, ...] = ()  # the extracted view's parasitics; none in the kit's netlist

    @property
    def inputs(self) -> tuple[str, ...]:
        """Pins that drive only gates: the cell's inputs (supplies excluded)."""
        gates = {d.g for d in self.devices}
        chan = {n for d in self.devices for n in (d.d, d.s)}
        return tuple(p for p in self.pins if p in gates and p not in chan and p not in ("VDD", "VSS"))

    @property
    def outputs(self) -> tuple[str, ...]:
        chan = {n for d in self.devices for n in (d.d, d.s)}
        return tuple(p for p in self.pins if p in chan and p not in ("VDD", "VSS"))


SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SI_PREFIX.get(m.group(2) or "", 1.0)


def parse_subckts(text: str) -> dict[str, Subckt]:
    """All flat transistor-level subckts of a netlist (the stdcell netlist has no hierarchy)."""
    out: dict[str, Subckt] = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends[^\n]*", text, re.M | re.S | re.I):
        name, pins, body = m.group(1), m.group(2).split(), m.group(3)
        devices, caps = [], []
        for line in body.splitlines():
            f = line.split()
            if not f or f[0].startswith("*"):
                continue
            if f[0].upper().startswith("C") and len(f) == 4:
                caps.append(Capacitor(f[0], f[1], f[2], spice_number(f[3])))
                continue
            if not f[0].upper().startswith("X") or len(f) < 6:
                raise KitError(f"unexpected line in subckt {name}: {line!r}")
            params = tuple(tuple(p.split("=", 1)) for p in f[6:])
            devices.append(Device(f[0], f[1], f[2], f[3], f[4], f[5], params))  # type: ignore[arg-type]
        out[name] = Subckt(name, tuple(pins), tuple(devices), m.group(0) + "\n", tuple(caps))
    return out


@lru_cache(maxsize=4)
def _stdcell_subckts(path: Path) -> dict[str, Subckt]:
    return parse_subckts(path.read_text())


def read_cells(kit: Kit, names: tuple[str, ...] | list[str]) -> dict[str, Subckt]:
    """The named cells from the kit netlist; every missing name is reported at once."""
    subckts = _stdcell_subckts(kit.stdcell_spice)
    missing = [n for n in names if n not in subckts]
    if missing:
        raise KitError(f"cells not in {kit.stdcell_spice}: {', '.join(missing)}")
    return {n: subckts[n] for n in names}


def scale_devices(sub: Subckt, names: set[str] | frozenset[str], w: float = 1.0, l: float = 1.0,
                  suffix: str = "") -> Subckt:
    """A netlist variant: the named devices' w (with ad/as/pd/ps, which the kit derives from w)
    and l scaled, every other character of the subckt unchanged; `suffix` renames the subckt.

    Written by wunoise's code for keeper sweeps; never edited by hand.
    """
    unknown = set(names) - {d.name for d in sub.devices}
    if unknown:
        raise KitError(f"{sub.name} has no device {', '.join(sorted(unknown))}")
    lines = []
    for line in sub.text.splitlines():
        f = line.split()
        if f and f[0] in names:
            d = next(x for x in sub.devices if x.name == f[0])
            params = dict(d.params)
            for key, factor in (("w", w), ("l", l), ("ad", w), ("as", w)):
                params[key] = f"{spice_number(params[key]) * factor:.6g}"
            for key in ("pd", "ps"):
                # perimeter 2*(w + extension): the extension stays, the width part scales
                p0, w0 = spice_number(params[key]), d.param("w")
                params[key] = f"{p0 + 2 * w0 * (w - 1):.6g}"
            line = " ".join(f[:6] + [f"{k}={v}" for k, v in params.items()])
        lines.append(line)
    text = "\n".join(lines) + "\n"
    name = sub.name + suffix
    if suffix:
        text = re.sub(rf"^(\.subckt\s+){re.escape(sub.name)}\b", rf"\g<1>{name}", text, flags=re.M | re.I)
    return parse_subckts(text)[name]


def read_variant(path: Path, kit_cells: Mapping[str, Subckt] | None = None) -> dict[str, Subckt]:
    """The subckts of a netlist-variant file (`--netlist`), each replacing the kit's cell of its
    name. A file that defines none, has a .subckt without .ends, or (given kit_cells) defines a
    subckt that is not one of them or has other pins, is an error naming the file: a variant
    silently dropped would play back the kit's netlist instead. A byte that is not text is an
    InputError naming the file and line."""
    text = read_text(path, "netlist")
    try:
        subs = parse_subckts(text)
    except KitError as exc:
        raise KitError(f"{path}: {exc}") from None
    opened = [m.group(1) for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)]
    if not opened:
        raise KitError(f"{path}: no .subckt in the file")
    unclosed = [n for n in opened if n not in subs]
    if unclosed:
        line = next(k for k, t in enumerate(text.splitlines(), 1)
                    if re.match(rf"\.subckt\s+{re.escape(unclosed[0])}\b", t, re.I))
        raise KitError(f"{path}:{line}: .subckt {unclosed[0]} has no matching .ends")
    if kit_cells is not None:
        other = [n for n in subs if n not in kit_cells]
        if other:
            raise KitError(f"{path}: subckt {', '.join(other)} is not one of the cells played back "
                           f"({', '.join(kit_cells)})")
        for name, sub in subs.items():
            if sub.pins != kit_cells[name].pins:
                raise KitError(f"{path}: {name} has pins {' '.join(sub.pins)}, the kit's has "
                               f"{' '.join(kit_cells[name].pins)}")
    return subs
