"""Bitline and wordline wire capacitance of a macro, extracted from its GDS with magic.

Method: magic (the kit's magicrc and tech) extracts the macro's bitcell column cell (the GDS
cell `*_COLUMN_<n>`, n rows of bitcells on the column's bitlines) hierarchically, every
capacitance kept (`cthresh 0`); the lvsres marks come out as sub-ohm resistors and join the
bitline's segments into one net. C_BL per row is the sum of every capacitance on the
column's bitline nets (to the supplies, the substrate and the coupling to the cells' nodes
and neighbours, all taken as to ground: they sit still during a read) over the access
devices on them; C_BL is that times the macro's rows per bitline, per port (the kit's port
letter: A_BLT..., B_BLT... in a 2P column; 1P has port A only). Per row, because magic
does not always join an arrayed cell's bitline across array elements (the 256-row column of
1024x32 came out as one 208-row net and three 16-row nets per bitline). The devices'
junctions are not in it: the column deck's devices carry them (the model computes them).
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
from collections import defaultdict
from dataclasses import asdict, dataclass
from pathlib import Path

from ..files import move_aside, write_json, write_text
from ..kit.netlist import spice_number
from ..kit.pdk import Kit, KitError
from ..messages import warn
from ..sim.counts import HANG_GUARD_S
from .cdl import SRAM_DIR, Nets

TCL_DIR = Path(__file__).resolve().parent.parent / "tools" / "tcl"
_COLUMN = re.compile(r"_COLUMN_(\d+)$")


class ExtractionError(KitError):
    """magic failed or its netlist lacks the nets the method needs."""


@dataclass(frozen=True)
class WireCaps:
    macro: str
    column_cell: str  # the GDS cell extracted
    cell_rows: int  # bitcell rows in it
    rows: int  # rows per bitline of the macro
    c_bl_f: float  # per bitline at the macro's rows (mean of the read port's BLT and BLC nets)
    c_bl_row_f: float  # per row
    c_bl_spread_pct: float  # (max - min) / mean of the per-row capacitance over the read port's bitline nets
    bitline_nets: int
    c_wl_cell_f: float  # wordline wire capacitance per bitcell it crosses
    method: str
    c_bl_port_f: tuple[float, ...]  # C_BL of every port (its BLT and BLC mean), the read port first
    c_bl_side_f: dict[str, float]  # per port and side (A_BLT, A_BLC, ...): the layout's asymmetry


def macro_gds(kit: Kit, macro: str) -> Path:
    path = kit.root / SRAM_DIR / "gds" / f"{macro}.gds"
    if not path.is_file():
        raise KitError(f"no GDS for {macro}: {path}")
    return path


def _magic(kit: Kit, script: str, folder: Path, env: dict[str, str]) -> None:
    rc = kit.root / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise KitError(f"kit file missing: {rc}")
    folder.mkdir(parents=True, exist_ok=True)
    try:  # magic takes no limit by count: the hang guard only, against a wedged process
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL_DIR / script)],
                              cwd=folder, env={**os.environ, **env}, capture_output=True, text=True,
                              timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired as exc:
        raise ExtractionError(f"magic {script} in {folder}: hung, no end in {HANG_GUARD_S:g} s, the hang guard "
                              "(not a verdict)") from exc
    write_text(folder / f"{script}.log", proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ExtractionError(f"magic {script} failed (rc {proc.returncode}); log {folder / (script + '.log')}")


def column_cell(kit: Kit, macro: str, folder: Path) -> tuple[str, int]:
    out = folder.resolve() / "cells.txt"  # magic runs in folder
    _magic(kit, "sram_cells.tcl", folder, {"WUNOISE_GDS": str(macro_gds(kit, macro)), "WUNOISE_OUT": str(out)})
    found = [(name, int(m.group(1))) for name in out.read_text().split() if (m := _COLUMN.search(name))]
    if len(found) != 1:
        raise ExtractionError(f"{macro}: expected one *_COLUMN_<rows> cell in the GDS, found {found}")
    return found[0]


def net_caps(spice: str) -> tuple[dict[str, float], dict[str, set[str]], dict[str, int], dict[str, int]]:
    """Total capacitance per net (lvsres-resistor shorts joined), the names of each joined
    net, the devices each net gates and the device channels on it."""
    nets = Nets()
    find = nets.find
    caps, gates, chans = [], [], []
    for line in spice.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0][0] == "R":
            nets.union(t[1], t[2])
        elif t[0][0] == "C":
            caps.append((t[1], t[2], spice_number(t[3])))
        elif t[0][0] == "X" and len(t) > 5:
            gates.append(t[2])
            chans += [t[1], t[3]]
    total: dict[str, float] = defaultdict(float)
    for a, b, c in caps:
        if find(a) != find(b):
            total[find(a)] += c
            total[find(b)] += c
    names: dict[str, set[str]] = defaultdict(set)
    for n in list(nets.parent):
        names[find(n)].add(n)
    gated: dict[str, int] = defaultdict(int)
    for g in gates:
        gated[find(g)] += 1
    taps: dict[str, int] = defaultdict(int)
    for c in chans:
        taps[find(c)] += 1
    return dict(total), dict(names), dict(gated), dict(taps)


def _leaf(name: str) -> str:
    return name.rsplit("/", 1)[-1]


def extract(kit: Kit, macro: str, rows: int, folder: Path) -> WireCaps:
    cell, cell_rows = column_cell(kit, macro, folder)
    out = folder.resolve() / f"{cell}.spice"
    _magic(kit, "sram_column_cap.tcl", folder, {"WUNOISE_GDS": str(macro_gds(kit, macro)),
                                                "WUNOISE_CELL": cell, "WUNOISE_OUT": str(out)})
    if not out.is_file():
        raise ExtractionError(f"magic wrote no {out}")
    total, names, gated, taps = net_caps(out.read_text())
    side_of: dict[str, str] = {}  # bitline net root -> its port and side (A_BLT, ...)
    for root, ns in names.items():
        for n in ns:
            if m := re.match(r"([A-Z])_(BL[TC])_(TOP|BOT)<\d+>$", _leaf(n)):
                side_of[root] = f"{m.group(1)}_{m.group(2)}"
    wl = [root for root, ns in names.items() if any(re.match(r"[A-Z]_[LR]WL<\d+>$", _leaf(n)) for n in ns)
          and gated.get(root, 0)]
    if not side_of or not wl:
        raise ExtractionError(f"{out}: no bitline (A_BLT/A_BLC) or wordline (A_LWL/A_RWL) nets")
    if any(total.get(r, 0.0) <= 0 or not taps.get(r) for r in side_of):
        raise ExtractionError(f"{out}: a bitline net without capacitance or access devices")

    def per_row(nets: list[str]) -> float:
        return sum(total[r] for r in nets) / sum(taps[r] for r in nets)

    ports = sorted({s[0] for s in side_of.values()})
    by_port = {p: [r for r, s in side_of.items() if s[0] == p] for p in ports}
    bl = by_port[ports[0]]  # the read port: A
    each = [total[r] / taps[r] for r in bl]
    wl_cell = sum(total.get(r, 0.0) / (gated[r] / 2) for r in wl) / len(wl)  # two access gates per bitcell
    sides = {s: per_row([r for r, x in side_of.items() if x == s]) * rows for s in sorted(set(side_of.values()))}
    method = (f"magic hierarchical extraction of {cell} ({cell_rows} rows) from {macro}.gds, "
              f"cthresh 0, every capacitance on the {len(bl)} bitline nets summed as to ground, "
              f"per access device x {rows} rows")
    return WireCaps(macro, cell, cell_rows, rows, per_row(bl) * rows, per_row(bl),
                    100 * (max(each) - min(each)) / per_row(bl), len(bl), wl_cell, method,
                    tuple(per_row(by_port[p]) * rows for p in ports), sides)


def wire_caps(kit: Kit, macro: str, rows: int, out_dir: Path) -> WireCaps:
    """The extraction, kept in out_dir/wire_caps.json under a key of the GDS and the scripts
    (a rerun reads it; a changed GDS or script extracts again)."""
    h = hashlib.sha256(macro_gds(kit, macro).read_bytes())
    for script in ("sram_cells.tcl", "sram_column_cap.tcl"):
        h.update((TCL_DIR / script).read_bytes())
    h.update(Path(__file__).read_bytes())  # what the method takes from magic's netlist
    key = f"{h.hexdigest()[:16]}-{rows}"
    path = out_dir / "wire_caps.json"
    if os.path.lexists(path):
        try:
            kept = json.loads(path.read_text())
            if kept["key"] == key:
                return WireCaps(**{**kept["caps"], "c_bl_port_f": tuple(kept["caps"]["c_bl_port_f"])})
        except (OSError, ValueError, KeyError, TypeError) as exc:  # cut, garbage, a folder, a field lost
            warn(f"unreadable {path} ({type(exc).__name__}: {exc}): moved aside to {move_aside(path).name}, "
                 "extracted again")
    caps = extract(kit, macro, rows, out_dir / "magic")
    write_json(path, {"key": key, "caps": asdict(caps)})
    return caps
