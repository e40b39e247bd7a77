"""Liberty for an sg13g2_sram macro's own pins: wunoise's noise_immunity groups and the arcs that host them.

From the kit's shipped macro Liberty are read (no table copied): the units, thresholds,
nominal PVT and operating conditions, the bus types, and every pin and bus with its direction
and clock flag. The cell written holds those pins and only wunoise's numbers:
- on the A_DOUT bus, the A_CLK rising_edge arc with scalar cell_rise/cell_fall and
  rise/fall_transition from wunoise's read chain runs (sram/pin_truth.py), hosting A_CLK's noise
  tables (a clock pin's noise acts through its clock-to-output arc, as in the cells);
- on each sampled enable (A_MEN, A_REN, A_WEN), a setup_rising arc to A_CLK with scalar
  rise/fall_constraint, the control deck's setup times, hosting the pin's noise tables
  (OpenSTA warns 1311 on a timing group with noise tables alone, measured).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from ..files import write_text
from ..kit.shipped import HEADER_ATTRIBUTES, LibertyHeader
from ..noise.bisection import TOL_V
from .checks import parse_library, unquote
from .writer import (NOISE_TEMPLATE, LibertyError, LibraryContext, NoiseTable, Writer, lib_number, noise_group,
                     write_conditions)


# A pin's or bus's design rules, read from the shipped group and written as they are: they bound
# the macro's use whatever wunoise's numbers are (its arcs are single points, with no range of their own).
LIMITS = ("max_transition", "min_capacitance", "max_capacitance")


@dataclass(frozen=True)
class MacroPin:
    name: str
    bus: bool
    direction: str
    bus_type: str
    clock: bool
    limits: tuple[tuple[str, str], ...] = ()  # the shipped pin's design rules (LIMITS), as written there


@dataclass(frozen=True)
class MacroLiberty:
    """What wunoise's macro Liberty reads from the shipped one."""
    cell: str
    header: LibertyHeader
    types: tuple[tuple[str, tuple[tuple[str, str], ...]], ...]  # bus type name, its attributes
    pins: tuple[MacroPin, ...]

    def pin(self, name: str) -> MacroPin:
        for p in self.pins:
            if p.name == name:
                return p
        raise LibertyError(f"{self.cell} has no pin or bus {name!r}")


def read_macro_liberty(path: Path) -> MacroLiberty:
    lib = parse_library(path)
    cells = lib.get_groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cells, expected the macro alone")
    cell = cells[0]
    try:
        attrs = {k: unquote(lib[k]) for k in HEADER_ATTRIBUTES if lib.get(k) is not None}
        cap = lib["capacitive_load_unit"]
        oc = lib.get_groups("operating_conditions")[0]
        header = LibertyHeader(str(unquote(lib.args[0])), attrs, (float(cap[0]), str(cap[1])),
                               {"name": unquote(oc.args[0]), **{k: float(unquote(oc[k])) for k in
                                                                ("process", "voltage", "temperature")},
                                **({"tree_type": unquote(oc["tree_type"])} if oc.get("tree_type") else {})}, {}, {})
    except (KeyError, IndexError, TypeError, ValueError) as exc:
        raise LibertyError(f"{path}: the header lacks an item wunoise needs: {exc!r}") from None
    types = tuple((unquote(t.args[0]), tuple((a.name, unquote(a.value)) for a in t.attributes))
                  for t in lib.get_groups("type"))
    pins = []
    for g in cell.groups:
        if g.group_name not in ("pin", "bus"):
            continue
        pins.append(MacroPin(unquote(g.args[0]), g.group_name == "bus", unquote(g.get("direction")),
                             unquote(g.get("bus_type")), unquote(g.get("clock")) == "true",
                             tuple((k, unquote(g.get(k))) for k in LIMITS if g.get(k) is not None)))
    return MacroLiberty(unquote(cell.args[0]), header, types, tuple(pins))


@dataclass(frozen=True)
class MacroArcs:
    """wunoise's scalar numbers for the host arcs, in seconds; the transitions as measured between
    the header's slew thresholds (written divided by its slew_derate_from_library)."""
    clk_to_dout_rise_s: float
    clk_to_dout_fall_s: float
    dout_rise_transition_s: float
    dout_fall_transition_s: float
    setup_s: Mapping[str, Mapping[str, float]]  # enable pin -> {"rise": s, "fall": s}


def _scalar(w: Writer, kind: str, value: float) -> None:
    w.open(kind, "scalar")
    w.line(f'values ("{lib_number(value)}");')
    w.close()


def macro_text(ml: MacroLiberty, name: str, arcs: MacroArcs, noise: Sequence[NoiseTable], c_load_f: float,
               notes: Mapping[str, str]) -> str:
    """notes: a comment per victim pin (what the tables hold: states, alignment, deck)."""
    ctx = LibraryContext(ml.header, c_load_f, name)
    if not ml.pin("A_CLK").clock:
        raise LibertyError(f"{ml.cell}: A_CLK is no clock pin in the shipped Liberty")
    for t in noise:
        ml.pin(t.pin)
        if t.pin != "A_CLK" and t.pin not in arcs.setup_s:
            raise LibertyError(f"{ml.cell}: no setup time for {t.pin}, whose arc hosts its noise tables")
    w = Writer()
    w.open("library", name)
    h = ml.header
    w.comment(f"Written by wunoise from its own ngspice runs. Units, thresholds, operating "
              f"conditions, bus types and the pins' directions read from {h.library}; no table of it copied.")
    write_conditions(w, h)
    w.comment(f"Noise immunity: height of a triangular glitch (voltage_unit) on the pin simulated not to make "
              f"A_DOUT[0] differ from the glitch-free run nor a stored bit flip, {TOL_V * 1e3:g} mV under the lowest "
              f"that did (the bisection's resolution), against its BASE width (time_unit); "
              f"one load point, the {c_load_f * 1e15:g} fF on A_DOUT[0] of the runs.")
    w.open("noise_lut_template", NOISE_TEMPLATE)
    w.attr("variable_1", "input_noise_width")
    w.attr("variable_2", "total_output_net_capacitance")
    w.close()
    for tname, tattrs in ml.types:
        w.open("type", tname)
        for k, v in tattrs:
            w.attr(k, v)
        w.close()
    w.open("cell", ml.cell)
    by_pin: dict[str, list[NoiseTable]] = {}
    for t in noise:
        by_pin.setdefault(t.pin, []).append(t)
    for p in ml.pins:
        w.open("bus" if p.bus else "pin", p.name)
        if p.bus:
            w.attr("bus_type", p.bus_type)
        w.attr("direction", p.direction)
        if p.clock:
            w.attr("clock", "true")
        for k, v in p.limits:
            w.attr(k, lib_number(float(v)))
        if p.name in arcs.setup_s:
            _setup_arc(w, ctx, p.name, arcs.setup_s[p.name], by_pin.get(p.name, []), notes.get(p.name, ""))
        if p.name == "A_DOUT":
            _dout_arc(w, ctx, arcs, by_pin.get("A_CLK", []), notes.get("A_CLK", ""))
        w.close()
    w.close()
    w.close()
    return w.text()


def _dout_arc(w: Writer, ctx: LibraryContext, arcs: MacroArcs, noise: list[NoiseTable], note: str) -> None:
    derate = float(ctx.header.attributes.get("slew_derate_from_library", 1.0))  # type: ignore[arg-type]
    w.comment(f"clock to A_DOUT: the read chain's A_DOUT[0] (50 % to 50 %; transitions: the time between the "
              f"header's slew thresholds divided by its slew_derate_from_library {derate:g}) with its 5 fF load, "
              f"a read of 1 and a read of 0; one point, no slew axis")
    w.open("timing")
    w.attr("related_pin", '"A_CLK"')
    w.attr("timing_type", "rising_edge")
    w.attr("timing_sense", "non_unate")
    t = ctx.to_time
    _scalar(w, "cell_rise", t(arcs.clk_to_dout_rise_s * 1e9))
    _scalar(w, "cell_fall", t(arcs.clk_to_dout_fall_s * 1e9))
    _scalar(w, "rise_transition", t(arcs.dout_rise_transition_s * 1e9 / derate))
    _scalar(w, "fall_transition", t(arcs.dout_fall_transition_s * 1e9 / derate))
    if note:
        w.comment(note)
    for n in sorted(noise, key=lambda n: n.kind):
        noise_group(w, ctx, n)
    w.close()


def _setup_arc(w: Writer, ctx: LibraryContext, pin: str, setup: Mapping[str, float], noise: list[NoiseTable],
               note: str) -> None:
    w.comment(f"setup of {pin} to A_CLK rising: the control deck's, the least time before the edge (50 % to "
              f"50 %, 50 ps ramps) at which the control still issues the new value's access; one point. It "
              f"hosts the noise tables: a capture criterion of the control block, not a sign-off setup time")
    w.open("timing")
    w.attr("related_pin", '"A_CLK"')
    w.attr("timing_type", "setup_rising")
    _scalar(w, "rise_constraint", ctx.to_time(setup["rise"] * 1e9))
    _scalar(w, "fall_constraint", ctx.to_time(setup["fall"] * 1e9))
    if note:
        w.comment(note)
    for n in sorted(noise, key=lambda n: n.kind):
        noise_group(w, ctx, n)
    w.close()


def write_macro_liberty(path: Path, text: str) -> Path:
    write_text(path, text)
    return path
