"""A reader for the SPEF that OpenRCX writes: *NAME_MAP, *PORTS, and per *D_NET its *CONN,
*CAP (one-node lines to ground, two-node lines coupling to another net) and *RES.

Values are returned in SI units (the header's *C_UNIT, *R_UNIT); node names with the name map
applied (`r_dfrbp:D`, `v5:8`, a port by its name). A line the reader does not understand, a
capacitance, coupling or resistance that is negative or not finite (a negative coupling
would cancel another and hide an aggressor), a unit that is not a positive number, a net
defined twice, or a byte that is not text is an error naming the file and line, never skipped.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..files import read_text

UNIT_SCALE = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
              "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6, "S": 1.0, "NS": 1e-9, "PS": 1e-12, "HENRY": 1.0}


class SpefError(ValueError):
    """A SPEF file the reader cannot take (the message names the file and line)."""


class _Unmapped(SpefError):
    """A *N name that is not in the *NAME_MAP (read_spef adds the file and line)."""


@dataclass(frozen=True)
class Conn:
    node: str  # inst:pin or a port name
    direction: str  # I, O or B
    inst: str | None  # None for a port
    pin: str
    cell: str | None  # from *D, where written


@dataclass
class SpefNet:
    name: str
    total_cap_f: float
    conns: list[Conn] = field(default_factory=list)
    ground: dict[str, float] = field(default_factory=dict)  # node -> F
    coupling: list[tuple[str, str, float]] = field(default_factory=list)  # (own node, other node, F)
    res: list[tuple[str, str, float]] = field(default_factory=list)  # (node, node, ohm)

    @property
    def coupling_f(self) -> float:
        return sum(c for _, _, c in self.coupling)


@dataclass
class Spef:
    path: Path
    design: str
    divider: str
    delimiter: str
    ports: dict[str, str]  # port -> direction
    nets: dict[str, SpefNet]

    def net_of(self, node: str) -> str:
        """The net a node belongs to: net:k by its name, inst:pin and ports by the *CONN lines."""
        owner = self._owners().get(node)
        if owner is not None:
            return owner
        base, _, _ = node.rpartition(self.delimiter)
        if base in self.nets:
            return base
        raise SpefError(f"{self.path}: node {node} belongs to no net")

    def _owners(self) -> dict[str, str]:
        if not hasattr(self, "_owner_map"):
            self._owner_map = {c.node: n.name for n in self.nets.values() for c in n.conns}
        return self._owner_map


def _unit(path: Path, line_no: int, fields: list[str]) -> float:
    try:
        value = float(fields[1]) * UNIT_SCALE[fields[2].upper()]
    except (IndexError, KeyError, ValueError):
        raise SpefError(f"{path}:{line_no}: unknown unit {' '.join(fields)}") from None
    if not (math.isfinite(value) and value > 0):
        raise SpefError(f"{path}:{line_no}: a unit must be a positive number: {' '.join(fields)}")
    return value


def _value(token: str, scale: float, what: str, bad) -> float:
    """A capacitance or resistance: a number, finite and not negative (0 is OpenRCX's "none")."""
    try:
        value = float(token)
    except ValueError:
        raise bad(f"{what} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise bad(f"{what} {token} is {'negative' if value < 0 else 'not finite'}")
    return value * scale


def read_spef(path: Path) -> Spef:
    path = Path(path)
    text = read_text(path, "SPEF file")
    names: dict[str, str] = {}
    units = {"*C_UNIT": 1e-12, "*R_UNIT": 1.0}
    header = {"*DESIGN": "", "*DIVIDER": "/", "*DELIMITER": ":"}
    ports: dict[str, str] = {}
    nets: dict[str, SpefNet] = {}
    section, net = "", None
    unmap = lambda tok: _unmap(tok, names, header["*DELIMITER"])  # noqa: E731

    first_line: dict[str, int] = {}
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        f = line.split()
        key = f[0]

        def bad(what: str) -> SpefError:
            return SpefError(f"{path}:{no}: {what}: {raw.strip()!r}")

        try:
            if key in ("*C_UNIT", "*R_UNIT"):
                units[key] = _unit(path, no, f)
            elif key in header:
                header[key] = f[1].strip('"') if len(f) > 1 else ""
            elif key in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
                if key in ("*CONN", "*CAP", "*RES") and net is None:
                    raise bad(f"{key} outside a *D_NET")
                section = key
            elif key == "*D_NET":
                if len(f) != 3:
                    raise bad("*D_NET needs a net and its total capacitance")
                name = unmap(f[1])
                if name in nets:
                    raise bad(f"net {name} again (first on line {first_line[name]})")
                first_line[name] = no
                net = nets[name] = SpefNet(name, _value(f[2], units["*C_UNIT"], "total capacitance", bad))
                section = ""
            elif key == "*END":
                net, section = None, ""
            elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", key):
                names[key] = _plain(" ".join(f[1:]))
            elif section == "*PORTS":
                ports[unmap(key)] = f[1] if len(f) > 1 else "B"
            elif section == "*CONN" and key in ("*I", "*P"):
                if len(f) < 3:
                    raise bad("a *CONN line needs a node and a direction")
                node = unmap(f[1])
                cell = f[f.index("*D") + 1] if "*D" in f[:-1] else None
                if key == "*I":
                    inst, _, pin = node.rpartition(header["*DELIMITER"])
                    if not inst:
                        raise bad("an *I connection needs inst:pin")
                    net.conns.append(Conn(node, f[2], inst, pin, cell))
                else:
                    net.conns.append(Conn(node, f[2], None, node, None))
            elif section == "*CAP" and len(f) in (3, 4):
                value = _value(f[-1], units["*C_UNIT"], "coupling capacitance" if len(f) == 4 else "capacitance", bad)
                if len(f) == 3:
                    node = unmap(f[1])
                    net.ground[node] = net.ground.get(node, 0.0) + value
                else:
                    net.coupling.append((unmap(f[1]), unmap(f[2]), value))
            elif section == "*RES" and len(f) == 4:
                net.res.append((unmap(f[1]), unmap(f[2]), _value(f[3], units["*R_UNIT"], "resistance", bad)))
            elif key.startswith("*") and not section and net is None:
                continue  # other header keywords (*SPEF, *DATE, *T_UNIT, ...) carry nothing the check uses
            else:
                raise bad(f"not understood in {section or 'the header'}")
        except _Unmapped as exc:  # a node name the *NAME_MAP lacks
            raise bad(str(exc)) from None
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return Spef(path, header["*DESIGN"], header["*DIVIDER"], header["*DELIMITER"], ports, nets)


def _plain(name: str) -> str:
    """A SPEF name without its escapes (`\\[` -> `[`), as the Verilog netlist spells it."""
    return re.sub(r"\\(.)", r"\1", name)


def _unmap(token: str, names: dict[str, str], delimiter: str) -> str:
    """*12:3 -> net12name:3, *7 -> its name; other tokens unescaped."""
    head, sep, tail = token.partition(delimiter) if token.startswith("*") else (token, "", "")
    if head.startswith("*"):
        if head not in names:
            raise _Unmapped(f"name {head} is not in the *NAME_MAP")
        head = names[head]
    return _plain(head) + (sep + tail if sep else "") if token.startswith("*") else _plain(token)
