"""The parametric lines: one victim line beside one aggressor line at minimum spacing on
Metal3, 50 um to 2 mm long, driven by kit cells, for every input pin of the cells studied.

Per-length values are read from the ORFS platform of ihp-sg13g2 (not retyped):
- resistance and total capacitance: `set_layer_rc -layer Metal3` in setRC.tcl (kohm/um, pF/um:
  the values the flow's placement and global routing estimate with);
- coupling: rcx_patterns.rules, `Metal 3 OVER 0`, the first `DIST` row (minimum spacing, the
  OpenRCX pattern of a line over the substrate), its coupling column (pF/um);
- ground: the total less the coupling, so a line's total stays setRC's.
Each line is split into segments of at most SEGMENT_UM, a pi section each; the written SPEF
is what OpenRCX writes (names mapped, *CONN, two-node coupling lines) and OpenSTA reads it.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..files import write_text
from ..kit.stimulus import input_pins

LENGTHS_UM = (50, 100, 200, 300, 500, 700, 1000, 1400, 2000)
SEGMENT_UM = 25.0
VICTIM_DRIVER = ("sg13g2_inv_1", "A", "Y")  # the weakest inverter of the kit: the largest glitch
AGGRESSOR_DRIVER = ("sg13g2_buf_4", "A", "X")
AGGRESSOR_LOAD = ("sg13g2_buf_1", "A", "X")
LAYER = "Metal3"


@dataclass(frozen=True)
class LineRC:
    r_ohm_per_um: float
    c_ground_f_per_um: float
    c_couple_f_per_um: float
    source: str


def platform_dir() -> Path:
    return Path(os.environ.get("ORFS_FLOW", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"


def line_rc(platform: Path | None = None) -> LineRC:
    d = platform or platform_dir()
    set_rc, rules = d / "setRC.tcl", d / "rcx_patterns.rules"
    for f in (set_rc, rules):
        if not f.is_file():
            raise FileNotFoundError(f"platform RC data missing: {f} (set ORFS_FLOW to the flow/ folder)")
    m = re.search(rf"set_layer_rc\s+-layer\s+{LAYER}\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)", set_rc.read_text())
    if not m:
        raise ValueError(f"{set_rc}: no set_layer_rc line for {LAYER}")
    r_kohm, c_pf = float(m.group(1)), float(m.group(2))
    text = rules.read_text()
    block = re.search(rf"^Metal {LAYER[-1]} OVER 0\s*\nDIST count \d+ width \S+\s*\n(\S+) (\S+)", text, re.M)
    if not block:
        raise ValueError(f"{rules}: no 'Metal {LAYER[-1]} OVER 0' DIST table")
    cc_pf = float(block.group(2))
    if not 0 < cc_pf < c_pf:
        raise ValueError(f"{rules}: coupling {cc_pf} pF/um is not below setRC's total {c_pf} pF/um")
    return LineRC(r_kohm * 1e3, (c_pf - cc_pf) * 1e-12, cc_pf * 1e-12,
                  f"{set_rc.name} {LAYER} R {r_kohm * 1e3:.4g} ohm/um, C {c_pf * 1e3:.4g} fF/um; "
                  f"{rules.name} Metal {LAYER[-1]} OVER 0 at {block.group(1)} um: Cc {cc_pf * 1e3:.4g} fF/um")


@dataclass(frozen=True)
class Line:
    cell: str
    pin: str
    length_um: int

    @property
    def tag(self) -> str:
        return f"{self.cell.removeprefix('sg13g2_')}_{self.pin}_L{self.length_um}"


def lines(cells: Sequence[str], lengths: Sequence[int] = LENGTHS_UM) -> list[Line]:
    return [Line(c, p, length) for c in cells for p in input_pins(c) for length in lengths]


def length_of(net: str) -> int:
    m = re.search(r"_L(\d+)$", net)
    if not m:
        raise ValueError(f"{net} is not a parametric line")
    return int(m.group(1))


def write_parametric(folder: Path, cells: Sequence[str], lengths: Sequence[int] = LENGTHS_UM,
                     rc: LineRC | None = None) -> tuple[Path, Path, Path]:
    """parametric.v, parametric.spef and parametric.sdc in folder; the receiving cell's other
    inputs come from ports (the SPICE verdict holds them at the held state's levels)."""
    rc = rc or line_rc()
    ls = lines(cells, lengths)
    ports_in, ports_out, body, nets = ["scd", "sce", "set_n", "rst_n", "d", "clk"], [], [], []
    side = {"SCD": "scd", "SCE": "sce", "SET_B": "set_n", "RESET_B": "rst_n"}
    for k, ln in enumerate(ls):
        v, a = f"v_{ln.tag}", f"a_{ln.tag}"
        ports_in += [f"{v}_in", f"{a}_in"]
        ports_out += [f"{a}_out", f"q_{ln.tag}"]
        nets += [v, a]
        body += [f"  {VICTIM_DRIVER[0]} vdrv_{ln.tag} (.{VICTIM_DRIVER[1]}({v}_in), .{VICTIM_DRIVER[2]}({v}));",
                 f"  {AGGRESSOR_DRIVER[0]} adrv_{ln.tag} (.{AGGRESSOR_DRIVER[1]}({a}_in), .{AGGRESSOR_DRIVER[2]}({a}));",
                 f"  {AGGRESSOR_LOAD[0]} aload_{ln.tag} (.{AGGRESSOR_LOAD[1]}({a}), .{AGGRESSOR_LOAD[2]}({a}_out));"]
        conns = {p: (v if p == ln.pin else side.get(p, "clk" if p in ("CLK", "GATE", "GATE_N") else "d"))
                 for p in input_pins(ln.cell)}
        out = "GCLK" if ln.cell == "sg13g2_lgcp_1" else "Q"
        conns[out] = f"q_{ln.tag}"
        body.append(f"  {ln.cell} rcv_{ln.tag} (" + ", ".join(f".{p}({n})" for p, n in conns.items()) + ");")
    verilog = "\n".join([
        "// Parametric crosstalk lines (wunoise/xtalk/parametric.py): a victim beside an aggressor,",
        "// one per input pin of each cell and length.",
        "module parametric (" + ", ".join(ports_in + ports_out) + ");",
        "  input " + ", ".join(ports_in) + ";", "  output " + ", ".join(ports_out) + ";",
        "  wire " + ", ".join(nets) + ";", *body, "endmodule", ""])
    sdc = "\n".join(["current_design parametric", "create_clock -name vclk -period 5.0",
                     "set_input_transition 0.1 [all_inputs]", "set_load 0.005 [all_outputs]", ""])
    paths = (folder / "parametric.v", folder / "parametric.spef", folder / "parametric.sdc")
    write_text(paths[0], verilog)
    write_text(paths[1], _spef(ls, rc))
    write_text(paths[2], sdc)
    return paths


def _spef(ls: list[Line], rc: LineRC) -> str:
    names: dict[str, int] = {}

    def ref(name: str) -> str:
        return f"*{names.setdefault(name, len(names) + 1)}"

    nets = []
    for ln in ls:
        n = max(1, math.ceil(ln.length_um / SEGMENT_UM))
        seg = ln.length_um / n
        v, a = f"v_{ln.tag}", f"a_{ln.tag}"
        for net, drv, load in ((v, f"vdrv_{ln.tag}:{VICTIM_DRIVER[2]}", f"rcv_{ln.tag}:{ln.pin}"),
                               (a, f"adrv_{ln.tag}:{AGGRESSOR_DRIVER[2]}", f"aload_{ln.tag}:{AGGRESSOR_LOAD[1]}")):
            other = a if net == v else v
            node = lambda i, x=net: f"{ref(x)}:{i}"  # noqa: E731
            caps = [f"{node(i)} {rc.c_ground_f_per_um * seg * (0.5 if i in (1, n + 1) else 1.0) * 1e12:.6g}"
                    for i in range(1, n + 2)]
            # each coupling line once per net, as OpenRCX writes it (the other net lists it too)
            caps += [f"{node(i)} {ref(other)}:{i} {rc.c_couple_f_per_um * seg * (0.5 if i in (1, n + 1) else 1.0) * 1e12:.6g}"
                     for i in range(1, n + 2)]
            res = [f"{_mapped(drv, ref)} {node(1)} 0.001"]
            res += [f"{node(i)} {node(i + 1)} {rc.r_ohm_per_um * seg:.6g}" for i in range(1, n + 1)]
            res += [f"{node(n + 1)} {_mapped(load, ref)} 0.001"]
            total = (rc.c_ground_f_per_um + rc.c_couple_f_per_um) * ln.length_um * 1e12
            nets.append("\n".join([f"*D_NET {ref(net)} {total:.6g}", "*CONN",
                                   f"*I {_mapped(drv, ref)} O", f"*I {_mapped(load, ref)} I", "*CAP",
                                   *(f"{k} {c}" for k, c in enumerate(caps, 1)), "*RES",
                                   *(f"{k} {r}" for k, r in enumerate(res, 1)), "*END", ""]))
    head = ['*SPEF "ieee 1481-1999"', '*DESIGN "parametric"', '*DATE "written by wunoise"',
            '*VENDOR "wunoise"', '*PROGRAM "wunoise/xtalk/parametric.py"', '*VERSION "1"',
            '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
            "*BUS_DELIMITER []", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
            "*NAME_MAP", *(f"*{k} {name}" for name, k in names.items()), ""]
    return "\n".join(head + nets)


def _mapped(pin_node: str, ref) -> str:
    inst, pin = pin_node.split(":")
    return f"{ref(inst)}:{pin}"
