"""The process kit: where it lives, the cell netlists, and the shipped Liberty headers.

Everything the study needs from ihp-sg13g2 is read here, so a missing kit, a missing cell
or a malformed Liberty file fails at one place with a message that names it.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

PDK = "ihp-sg13g2"

DEFAULT_CELLS = (
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
    "sg13g2_dfrbp_2",
    "sg13g2_sdfrbpq_1",
    "sg13g2_sdfbbp_1",
    "sg13g2_lgcp_1",
)


class KitError(RuntimeError):
    """The kit, a cell or a shipped file is missing or malformed."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos_lib: str  # section of cornerMOSlv.lib
    liberty: str  # shipped sg13g2_stdcell Liberty whose header gives V and T

    @property
    def family(self) -> str:
        """typ, slow or fast: the process part of the name (slow_1p35 -> slow)."""
        return self.name.split("_")[0]


# Supply and temperature are never set here: they are read from each Liberty's header.
CORNERS: dict[str, Corner] = {
    "typ": Corner("typ", "mos_tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": Corner("slow", "mos_ss", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": Corner("fast", "mos_ff", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    # the kit's higher-supply variants of the same process corners
    "typ_1p50": Corner("typ_1p50", "mos_tt", "sg13g2_stdcell_typ_1p50V_25C.lib"),
    "slow_1p35": Corner("slow_1p35", "mos_ss", "sg13g2_stdcell_slow_1p35V_125C.lib"),
    "fast_1p65": Corner("fast_1p65", "mos_ff", "sg13g2_stdcell_fast_1p65V_m40C.lib"),
}
# `--corner all`: the three operating points the kit's default flow signs off, typ first.
CORNER_SETS: dict[str, tuple[str, ...]] = {
    "all": ("typ", "slow", "fast"),
    "all_high": ("typ_1p50", "slow_1p35", "fast_1p65"),
}


def corner_names(arg: str) -> tuple[str, ...]:
    """A corner name or a set name (all, all_high) as the corners it runs, in order."""
    if arg in CORNER_SETS:
        return CORNER_SETS[arg]
    if arg not in CORNERS:
        raise KeyError(f"unknown corner {arg!r}; known: {', '.join([*CORNERS, *CORNER_SETS])}")
    return (arg,)


@dataclass(frozen=True)
class Kit:
    root: Path  # $PDK_ROOT/ihp-sg13g2

    @property
    def stdcell_spice(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def mos_models(self) -> Path:
        return self.root / "libs.tech/ngspice/models/cornerMOSlv.lib"

    def liberty(self, corner: Corner) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/lib" / corner.liberty

    def fingerprint(self) -> str:
        """Hash of the model files a deck pulls in by .lib, so a kit update misses the cache."""
        h = hashlib.sha256()
        models = self.root / "libs.tech/ngspice/models"
        for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
            h.update((models / name).read_bytes())
        return h.hexdigest()[:16]


def find_kit() -> Kit:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    root = Path(pdk_root) / PDK
    for need in ("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                 "libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not (root / need).is_file():
            raise KitError(f"kit file missing: {root / need} (is {PDK} installed in $PDK_ROOT?)")
    # The kit's .spiceinit resolves model paths through $PDK; the environment may name another kit.
    os.environ["PDK"] = PDK
    return Kit(root)


# --- netlists -------------------------------------------------------------------------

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
class Subckt:
    name: str
    pins: tuple[str, ...]
    devices: tuple[Device, ...]
    text: str  # the .subckt ... .ends block as it stands in the netlist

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


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def parse_subckts(text: str) -> dict[str, Subckt]:
    """All flat transistor-level subckts of a netlist (the stdcell netlist has no hierarchy)."""
    out: dict[str, Subckt] = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends[^\n]*", text, re.M | re.S | re.I):
        name, pins, body = m.group(1), m.group(2).split(), m.group(3)
        devices = []
        for line in body.splitlines():
            f = line.split()
            if not f or f[0].startswith("*"):
                continue
            if not f[0].upper().startswith("X") or len(f) < 6:
                raise KitError(f"unexpected line in subckt {name}: {line!r}")
            params = tuple(tuple(p.split("=", 1)) for p in f[6:])
            devices.append(Device(f[0], f[1], f[2], f[3], f[4], f[5], params))  # type: ignore[arg-type]
        out[name] = Subckt(name, tuple(pins), tuple(devices), m.group(0) + "\n")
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


# --- shipped Liberty ------------------------------------------------------------------

@dataclass(frozen=True)
class LibertyHeader:
    """What our Liberty copies from the shipped header, read by liberty-parser."""
    library: str
    attributes: dict[str, object]  # simple attributes: units, thresholds, nominal PVT
    capacitive_load_unit: tuple[float, str]
    operating_conditions: dict[str, object]  # name, process, voltage, temperature
    delay_template: dict[str, object]  # name, variable_1/2, index_1/2 of the shipped NLDM grid
    constraint_template: dict[str, object]

    @property
    def vdd(self) -> float:
        return float(self.operating_conditions["voltage"])  # type: ignore[arg-type]

    @property
    def temperature(self) -> float:
        return float(self.operating_conditions["temperature"])  # type: ignore[arg-type]

    def unit(self, key: str) -> float:
        """SI value of one library unit, e.g. unit('time_unit') -> 1e-9."""
        if key == "capacitive_load_unit":
            value, unit = self.capacitive_load_unit
            return value * _SUFFIX[unit[0].lower()]
        text = str(self.attributes[key]).strip('"')
        m = re.fullmatch(r"([0-9.]+)\s*([a-zA-Z]+)", text)
        if not m:
            raise KitError(f"cannot read {key} = {text!r}")
        prefix = m.group(2)[:-len(_BASE[key])] if len(m.group(2)) > len(_BASE[key]) else ""
        scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}[prefix.lower()]
        return float(m.group(1)) * scale


_BASE = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
         "pulling_resistance_unit": "ohm", "leakage_power_unit": "W"}

HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "nom_process", "nom_temperature", "nom_voltage",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
)


def _plain(value: object) -> object:
    text = str(value).strip()
    if text.startswith('"') and text.endswith('"'):
        return text[1:-1]
    try:
        return float(text) if any(c in text for c in ".e") else int(text)
    except ValueError:
        return text


def _floats(value: object) -> list[float]:
    items = value if isinstance(value, list) else [value]
    return [float(x) for item in items for x in str(item).strip('"').split(",")]


def _template(group) -> dict[str, object]:  # liberty.types.Group
    out: dict[str, object] = {"name": str(group.args[0]).strip('"')}
    for key in ("variable_1", "variable_2"):
        if group.get(key) is not None:
            out[key] = str(group[key])
    for key in ("index_1", "index_2"):
        if group.get(key) is not None:
            out[key] = _floats(group[key])
    return out


def _table(group) -> dict[str, object]:
    out: dict[str, object] = {"template": str(group.args[0]).strip('"') if group.args else ""}
    for key in ("index_1", "index_2"):
        if group.get(key) is not None:
            out[key] = _floats(group[key])
    rows = group.get("values")
    out["values"] = [_floats(r) for r in (rows if isinstance(rows, list) else [rows])]
    return out


def _cell_summary(cell) -> dict[str, object]:
    """Logic and delay tables of one shipped cell, for comparison only (never copied out)."""
    pins = {}
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        arcs = []
        for t in pin.get_groups("timing"):
            arc = {k: str(_plain(t.get(k))) for k in ("related_pin", "timing_type", "timing_sense", "when")
                   if t.get(k) is not None}
            for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                        "rise_constraint", "fall_constraint"):
                g = t.get_groups(tab)
                if g:
                    arc[tab] = _table(g[0])
            arcs.append(arc)
        pins[name] = {k: str(_plain(pin.get(k))) for k in
                      ("direction", "function", "clock", "state_function", "internal_node",
                       "clock_gate_enable_pin", "clock_gate_clock_pin", "clock_gate_out_pin",
                       "capacitance") if pin.get(k) is not None}
        pins[name]["timing"] = arcs
    seq = {}
    for kind in ("ff", "latch", "statetable"):
        for g in cell.get_groups(kind):
            seq[kind] = {"args": [str(a).strip('"') for a in g.args],
                         **{a.name: str(_plain(a.value)) for a in g.attributes}}
    cgic = cell.get("clock_gating_integrated_cell")
    return {"pins": pins, "sequential": seq,
            "clock_gating_integrated_cell": str(_plain(cgic)) if cgic is not None else None}


def _parse_liberty(path: Path, cache_dir: Path | None) -> dict[str, object]:
    """Header and the six cells' logic/tables of a shipped Liberty, cached by file hash."""
    data = path.read_bytes()
    digest = hashlib.sha256(data).hexdigest()[:20]
    cached = cache_dir / f"liberty_{path.stem}_{digest}.json" if cache_dir else None
    if cached and cached.is_file():
        return json.loads(cached.read_text())
    from liberty.parser import parse_liberty  # ~1 s for the stdcell file, hence the cache

    try:
        lib = parse_liberty(data.decode())
    except Exception as exc:  # the parser raises lark errors of many kinds
        raise KitError(f"malformed Liberty {path}: {exc}") from exc
    try:
        attrs = {k: _plain(lib[k]) for k in HEADER_ATTRIBUTES if lib.get(k) is not None}
        cap = lib["capacitive_load_unit"]
        oc = lib.get_groups("operating_conditions")[0]
        templates = {str(t.args[0]).strip('"'): _template(t) for t in lib.get_groups("lu_table_template")}
        delay = next(t for t in templates.values() if t.get("variable_1") == "input_net_transition")
        constraint = next(t for t in templates.values()
                          if t.get("variable_1") == "constrained_pin_transition" and "index_2" in t)
        out = {
            "library": str(lib.args[0]).strip('"'),
            "attributes": attrs,
            "capacitive_load_unit": [float(cap[0]), str(cap[1])],
            "operating_conditions": {"name": str(oc.args[0]).strip('"'),
                                     **{k: float(oc[k]) for k in ("process", "voltage", "temperature")}},
            "delay_template": delay,
            "constraint_template": constraint,
            "cells": {n: _cell_summary(lib.get_group("cell", n)) for n in DEFAULT_CELLS
                      if lib.get_groups("cell", n)},
        }
    except (KeyError, IndexError, StopIteration, TypeError, ValueError) as exc:
        raise KitError(f"Liberty {path} lacks a header item wunoise needs: {exc!r}") from exc
    if cached:
        cached.parent.mkdir(parents=True, exist_ok=True)
        tmp = cached.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(json.dumps(out))
        os.replace(tmp, cached)
    return out


@lru_cache(maxsize=8)
def shipped_liberty(path: Path, cache_dir: Path | None = None) -> dict[str, object]:
    return _parse_liberty(path, cache_dir)


def read_header(kit: Kit, corner: Corner, cache_dir: Path | None = None) -> LibertyHeader:
    path = kit.liberty(corner)
    if not path.is_file():
        raise KitError(f"shipped Liberty missing: {path}")
    d = shipped_liberty(path, cache_dir)
    return LibertyHeader(
        library=d["library"],  # type: ignore[arg-type]
        attributes=d["attributes"],  # type: ignore[arg-type]
        capacitive_load_unit=tuple(d["capacitive_load_unit"]),  # type: ignore[arg-type]
        operating_conditions=d["operating_conditions"],  # type: ignore[arg-type]
        delay_template=d["delay_template"],  # type: ignore[arg-type]
        constraint_template=d["constraint_template"],  # type: ignore[arg-type]
    )


def shipped_cell(kit: Kit, corner: Corner, cell: str, cache_dir: Path | None = None) -> dict:
    cells = shipped_liberty(kit.liberty(corner), cache_dir)["cells"]
    if cell not in cells:  # type: ignore[operator]
        raise KitError(f"{cell} not in shipped {kit.liberty(corner).name}")
    return cells[cell]  # type: ignore[index]


def scale_devices(sub: Subckt, names: set[str] | frozenset[str], w: float = 1.0, l: float = 1.0,
                  suffix: str = "") -> Subckt:
    """A netlist variant: the named devices' w (with ad/as/pd/ps, which the kit derives from w)
    and l scaled, every other character of the subckt unchanged; `suffix` renames the subckt.

    Written by our code for keeper sweeps and planted faults; never edited by hand.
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
