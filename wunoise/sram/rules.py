"""The three screening rules for the bitline, from device sweeps, scored against the truth.

The bitline during a read is the DOMINO paper's dynamic node: precharged high, discharged
through a pull-down network; the sense amplifier reads the difference of the two bitlines.
Per source, the rules see (noise/rules.py's NodeParams and PinRule, its flags and scores):
- the attacked device (the device the glitch turns on that moves a bitline): vth, the
  constant-current threshold at |Vds| = VDD, and gm at |Vgs| = |Vds| = VDD, from the
  project's device sweep (noise/devices.py, mos_iv.sp) with the device's CDL geometry;
- C_d: the bitline node's capacitance in evaluation, AC in the column deck (sram_node_ac.sp):
  the layout wire C_BL and every junction and gate on it;
- NM: the read's own bitline difference when SAE rises (a glitch-free run of the column
  deck): a bitline moved by more than that reverses what the sense amplifier sees;
- I_k_max: the keeper current. The netlist has no keeper (sram/keepers.py), so the rule as
  the netlist is uses 0 (keeper_nm equals dynamic_nm); `keeper_nm_precharge` applies the
  precharge PMOS as the restoring device (|Vgs| = VDD, |Vds| = NM, the paper's keeper
  bias), as it would act outside the read window;
- DC: the static level of the source that fails the read or flips a cell, bisected to 1 mV
  in the column deck with the level held over the whole read.
The sense clock (e) moves no bitline: its dynamic rules have no node and flag nothing.
The other port's wordline (f, 2P) turns on that port's access device on the read cell's low
node: it moves that node and the idle port's precharged bitline, not the read bitline; the
rules apply that device to the read bitline's C_d and NM (what a bitline rule knows).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..kit.netlist import Device
from ..noise import rules as R
from ..noise.devices import AC_FREQ_HZ, device_iv
from ..sim.decks import Setup, render
from ..sim.engine import Simulator
from ..sim.ngspice import Sim, SimError
from .cdl import Element
from .truth import ColumnSetup

RULES = (*R.RULES, "keeper_nm_precharge")


@dataclass(frozen=True)
class SourceRule:
    source: str
    device: str  # the attacked device (subckt/instance name)
    vth_v: float
    gm_s: float
    c_d_f: float
    nm_v: float
    i_k_max_a: float  # the netlist's keeper current in evaluation: 0 (no keeper)
    i_pre_a: float  # the precharge device as the restoring device
    dc_v: float | None  # the static failing level; None: none within the rail

    def pin_rule(self, with_precharge: bool = False) -> R.PinRule:
        dc = self.dc_v if self.dc_v is not None else math.inf
        if not self.device:
            return R.PinRule(dc, ())
        ik = self.i_pre_a if with_precharge else self.i_k_max_a
        return R.PinRule(dc, (R.NodeParams(self.vth_v, self.gm_s, self.c_d_f, self.nm_v, ik),))


def attacked_device(cs: ColumnSetup, source: str) -> tuple[str, Element] | None:
    """(where, device) the source's glitch turns on to move a bitline."""
    f = cs.column.facts
    subs = cs.subs
    if source == "wl":
        cell = subs[f.bitcell.name]  # the access device on the bitline the read keeps high
        return f.bitcell.name, next(e for e in cell.mos if e.nets[1] in f.bitcell.wl_pins
                                    and set((e.nets[0], e.nets[2])) & set(f.bitcell.blt_pins))
    if source == "wl_other":  # the other port's access device on the read cell's low node
        cell = subs[f.bitcell.name]
        name = f.bitcell.ports[1].access[1 if cs.column.data else 0]
        return f.bitcell.name, next(e for e in cell.mos if e.name == name)
    drv = subs[f.bldrv.name]
    mos = [e for e in drv.mos]
    if source == "pre_n":
        return f.bldrv.name, next(e for e in mos if e.nets[1] == f.bldrv.pre_n)
    if source == "sel":
        return f.bldrv.name, next(e for e in mos if "pmos" in e.ref and f.bldrv.blt in (e.nets[0], e.nets[2])
                                  and f.bldrv.blt_sel in (e.nets[0], e.nets[2]))
    if source == "wr":  # the write pull-down on the bitline the read keeps high
        return f.bldrv.name, next(e for e in mos if "nmos" in e.ref and f.bldrv.blt in (e.nets[0], e.nets[2])
                                  and "VSS" in (e.nets[0], e.nets[2]))
    return None


def kit_device(e: Element) -> Device:
    params = tuple((k, v) for k, v in e.params if k not in ("nrd", "nrs"))
    return Device(f"X{e.name}", e.nets[0], e.nets[1], e.nets[2], e.nets[3], e.ref, params)


def node_c_sim(cs: ColumnSetup, node: str) -> Sim:
    col = cs.column
    vdd = cs.vdd
    t = cs.timing
    levels = {"wl_sel": 0.0, "pre_n": vdd, "sel_p0": t.sel_p[-1][1], "sae": 0.0}
    lines = [f"Vr_{n} {n} 0 {v:g}" for n, v in levels.items()]
    zero = ("wl_victim", "sel_p1", "wr", "wl_off", "wr_off")
    zero += tuple(n for n in col.signals + col.held_low if n not in zero and n not in levels)  # 2P: the idle port
    lines += [f"Vz_{n} {n} 0 0" for n in zero]
    lines += [f"Vsel_p{c} sel_p{c} 0 0" for c in range(2, col.mux)]
    deck = render("sram_node_ac", title=f"{col.facts.macro} {node}", mos_lib=cs.mos_lib, temp=f"{cs.temp:g}",
                  vdd=f"{vdd:g}", subckts=col.subckts(cs.subs), circuit=col.circuit(cs.subs),
                  sources="\n".join(lines), node=node, nodeset=col.ic(vdd), freq=f"{AC_FREQ_HZ:g}")
    return Sim(f"{col.facts.macro}-cap-{node}", deck, (), tables=("op.txt", "ac.txt"))


def node_capacitance(cs: ColumnSetup, node: str, sim: Simulator) -> float:
    s = node_c_sim(cs, node)
    res = sim.result(s)
    v_op = res.tables["op.txt"][0][1]
    if v_op < 0.9 * cs.vdd:
        raise SimError(s.name, None, f"the precharged bitline sits at {v_op:.3f} V in evaluation")
    re_v, im_v = res.tables["ac.txt"][0][1], res.tables["ac.txt"][0][3]
    c = (1.0 / complex(re_v, im_v)).imag / (2 * math.pi * AC_FREQ_HZ)
    if not c > 0:
        raise SimError(s.name, None, f"non-positive capacitance {c:.3e} F on {node}")
    return c


def drain_current(cs: ColumnSetup, e: Element, v_ds: float, sim: Simulator) -> float:
    """|Id| of one device at |Vgs| = VDD and |Vds| = v_ds."""
    vdd = cs.vdd
    nmos = "nmos" in e.ref
    params = " ".join(f"{k}={v}" for k, v in e.params if k not in ("nrd", "nrs"))
    deck = render("sram_mos_id", title=f"{cs.column.facts.macro} {e.name} |Vds|={v_ds:.4f}", mos_lib=cs.mos_lib,
                  temp=f"{cs.temp:g}", v_gs_on=f"{vdd:g}", v_ds=f"{v_ds:.4f}",
                  v_source=f"{0 if nmos else vdd:g}", v_drain=f"{v_ds if nmos else vdd - v_ds:.4f}",
                  v_gate=f"{vdd if nmos else 0:g}", device=f"XM1 d g s s {e.ref} {params}")
    s = Sim(f"{cs.column.facts.macro}-id-{e.name}", deck, (), tables=("id.txt",))
    return abs(sim.result(s).tables["id.txt"][0][1])


def source_rule(cs: ColumnSetup, setup: Setup, source: str, nm_v: float, c_d_f: float,
                dc_v: float | None, sim: Simulator) -> SourceRule:
    found = attacked_device(cs, source)
    f = cs.column.facts
    pre = next(e for e in cs.subs[f.bldrv.name].mos if e.nets[1] == f.bldrv.pre_n)
    i_pre = drain_current(cs, pre, nm_v, sim)
    if found is None:
        return SourceRule(source, "", 0.0, 0.0, c_d_f, nm_v, 0.0, i_pre, dc_v)
    where, e = found
    iv = device_iv(setup, where, kit_device(e), sim)
    return SourceRule(source, f"{where}/{e.name}", iv.vth, iv.gm, c_d_f, nm_v, 0.0, i_pre, dc_v)


def rule_flags(rule: SourceRule, name: str, width_s: np.ndarray, height_v: np.ndarray) -> np.ndarray:
    """The shapes one rule flags; keeper_nm_precharge is keeper_nm with the precharge current."""
    pr = rule.pin_rule(with_precharge=name == "keeper_nm_precharge")
    return R.flags("keeper_nm" if name == "keeper_nm_precharge" else name, pr, width_s, height_v)


def score_rows(rule: SourceRule, width_s: np.ndarray, height_v: np.ndarray,
               truth: np.ndarray) -> tuple[list[dict], list[dict]]:
    """rules.csv rows (one per rule) and missed.csv rows (every true violation not flagged)."""
    rows, missed = [], []
    for name in RULES:
        f = rule_flags(rule, name, width_s, height_v)
        s = R.score(f, truth)
        rows.append(dict(source=rule.source, rule=name, n_shapes=s.n_shapes, viol=s.viol, true_viol=s.true_viol,
                         con_pct=s.con_pct, missed=s.missed))
        missed += [dict(source=rule.source, rule=name, width_ns=w * 1e9, height_v=h)
                   for w, h in zip(width_s[truth & ~f], height_v[truth & ~f])]
    return rows, missed


def predicted(rule: SourceRule, width_s: np.ndarray) -> dict[str, np.ndarray]:
    """Each rule's critical height per width (inf: it never flags)."""
    out = {}
    for name in RULES:
        pr = rule.pin_rule(with_precharge=name == "keeper_nm_precharge")
        out[name] = R.critical_height("keeper_nm" if name == "keeper_nm_precharge" else name, pr, width_s)
    return out
