"""The read timing: the macro's control chain simulated once per macro and corner, and the
waveforms the column deck replays.

One read of address 0 (A_MEN = A_REN = 1, A_WEN = 0, A_DLY = 1 as the datasheet recommends,
BIST off; a 2P macro's port B idle: B_MEN = 0, B_DLY = 1 as its datasheet requires) through the
reduced chain (sram/chain.py), recorded every 10 ps. From it:
the wordline that rises (the read row's), the select line that rises (the read column's),
the precharge PRE_N and the sense clock SAE of the read column control, each cut to the read
window and thinned to the corners a 1 mV straight-line fit needs; and, for the replay check,
the read bitlines' difference when SAE rises and the data output's crossing.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..sim.decks import render
from ..sim.engine import Engine
from ..sim import tally
from ..sim.ngspice import Result, Sim, SimError
from .cdl import CdlSubckt, net_name
from .chain import chain_netlist, device_count, plan
from .macro import MacroFacts

T_CLK_S = 1.0e-9  # the clock edge: the operating point has settled long before
CLK_EDGE_S = 50e-12
READ_SPAN_S = 7.0e-9  # after the edge: the slow corner's clock-to-DOUT is 5.2 ns (datasheet)
CHAIN_STEP_S = 10e-12
LEAD_S = 0.2e-9  # the column deck starts this long before the earlier of the precharge's release and the wordline
PRE_ON_FRAC = 0.1  # PRE_N at the deck's start at most this x VDD: the bitlines' operating point is the precharge's
FIT_TOL_V = 1e-3  # replayed waveforms: straight pieces within this of the chain's samples
AFTER_SAE_S = 0.4e-9  # the column deck reads the data output this long after SAE rises
REPLAY_AFTER_S = 3.0e-9  # the replay runs on this long after that (the widest glitches end late)


@dataclass(frozen=True)
class ReadTiming:
    """Replay waveforms in column-deck time (t=0 is LEAD_S before the earlier of PRE_N's and the wordline's
    rise: PRE_N rises 92-322 ps before the wordline, and a deck started after it takes its operating point
    with the precharge off, its bitlines discharged by the held rows' leakage: 1024x32 slow, BLC 0.047 V)."""
    wl: tuple[tuple[float, float], ...]
    pre_n: tuple[tuple[float, float], ...]
    sel_p: tuple[tuple[float, float], ...]
    sae: tuple[tuple[float, float], ...]
    t_wl_s: float  # the wordline crosses VDD/2 rising
    t_sae_s: float  # SAE crosses VDD/2 rising: the sense amplifier decides
    t_end_s: float  # the column deck's last instant
    clk_to_wl_s: float
    clk_to_sae_s: float
    clk_to_dout_s: float  # the chain's data output crossing VDD/2
    dv_bl_sae_v: float  # the chain's read bitlines, BLT - BLC, when SAE rises
    t_dout_s: float  # the chain's data output crossing, column-deck time
    dout_high: bool  # where the chain's data output ended
    idle_pre_n_max_v: float | None = None  # 2P: the idle port's PRE_N, its highest in the read (the deck holds it at 0)


def _thin(t: np.ndarray, v: np.ndarray, tol: float) -> list[tuple[float, float]]:
    """Corners of a piecewise-linear fit within tol of every sample (greedy)."""
    keep = [0]
    i = 0
    n = len(t)
    while i < n - 1:
        j = i + 2
        while j < n:
            seg_t, seg_v = t[i:j + 1], v[i:j + 1]
            line = v[i] + (v[j] - v[i]) * (seg_t - t[i]) / (t[j] - t[i])
            if np.max(np.abs(line - seg_v)) > tol:
                break
            j += 1
        i = j - 1
        keep.append(i)
    return [(float(t[k]), float(v[k])) for k in keep]


def _cross(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float:
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(t[k - 1] + (t[k] - t[k - 1]) * (level - a) / (b - a))
    raise ValueError("no crossing")


@dataclass(frozen=True)
class ChainDeck:
    sim: Sim
    names: list[str]  # the probes, in the order of the deck's table
    whole_sel: str  # the probe of the select whose column the chain keeps whole: the read must raise it
    devices: int  # device instances in the netlist (its cost)
    whole_cells: int


def chain_sim(subs: dict[str, CdlSubckt], facts: MacroFacts, mos_lib: str, temp: float, vdd: float,
              c_bl_f: tuple[float, ...], c_wl_cell_f: float, data: int = 1) -> ChainDeck:
    p = plan(subs, facts)
    subckts, instances, nodes = chain_netlist(subs, facts, p, c_bl_f, c_wl_cell_f, data)
    top = subs[facts.macro]
    src = []
    for pin in top.pins:
        n = net_name(pin)
        if pin.endswith("!") or "DOUT" in pin:
            continue
        if pin == "A_CLK":
            src.append(f"V{n} {n} 0 PWL(0 0 {T_CLK_S:.4e} 0 {T_CLK_S + CLK_EDGE_S:.4e} {vdd:g})")
        else:
            on = pin in ("A_MEN", "A_REN") or pin.endswith("_DLY")  # every port's DLY tied to 1
            src.append(f"V{n} {n} 0 {vdd if on else 0:g}")
    side = {net_name(facts.bitcell.storage[0]): data, net_name(facts.bitcell.storage[1]): 1 - data}
    ic = " ".join(f"v({n})={vdd * side[n.rsplit('__', 1)[-1]]:g}" for n in nodes)
    kinds = (("wl", p.wl_nets), ("sel", p.sel_nets), ("blt", p.blt_nets), ("blc", p.blc_nets),
             ("dout", (p.dout_net,)))
    probes = [(f"{kind}:{n}", net_name(n)) for kind, nets in kinds for n in nets]
    colctrl = f"x{net_name(p.colctrl_inst)}"
    probes += [("PRE_N", f"{colctrl}.{net_name(facts.colctrl.pre_n_net)}"),
               ("SAE", f"{colctrl}.{net_name(facts.colctrl.sae_net)}")]
    probes += [(f"idle_pre_n:{n}", f"{colctrl}.{net_name(n)}") for n in facts.colctrl.other_pre_n_nets]
    vectors = [f"v({node})" for _, node in probes]
    deck = render("sram_chain", title=f"{facts.macro} read of {data}", mos_lib=mos_lib, temp=f"{temp:g}",
                  vdd=f"{vdd:g}", data=data, t_clk=f"{T_CLK_S:g}", subckts=subckts, instances=instances,
                  sources="\n".join(src), ic=ic, tstep=f"{CHAIN_STEP_S:.3e}",
                  tstop=f"{T_CLK_S + READ_SPAN_S:.4e}", vectors=" ".join(vectors))
    return ChainDeck(Sim(f"{facts.macro}-chain", deck, (), tables=("chain.txt",)), [name for name, _ in probes],
                     f"sel:{p.sel_nets[p.selected]}", device_count(subckts, instances), len(nodes) // 2)


def run_chain(engine: Engine, sim: Sim) -> Result:
    """The chain through the engine's cache; one `ngspice -b`, bounded by its count of time
    points as every run is (sim/counts.py): the chain's few points are slow, not many."""
    cached = engine.cached(sim)
    if cached is not None:
        tally.current().add(0, 1, 0.0)  # the command's totals; the engine's own stats leave the chain out
        return cached
    result = engine.batch(sim)
    engine.store(sim, result)
    tally.current().add(1, 0, result.analysis_s)
    return result


def read_timing(chain: ChainDeck, result: Result, vdd: float) -> ReadTiming:
    sim, names = chain.sim, chain.names
    data = np.array(result.tables["chain.txt"])
    t = data[:, 0]
    v = {n: data[:, 2 * k + 1] for k, n in enumerate(names)}
    half = vdd / 2

    def rising(n: str) -> bool:
        """Low at the clock edge, high at some time after it (nets settle from `uic` before)."""
        return bool(np.interp(T_CLK_S, t, v[n]) < half and np.max(v[n][t > T_CLK_S]) > half)

    p_wl = [n for n in names if n in _kind(names, "wl") and rising(n)]
    p_sel = [n for n in names if n in _kind(names, "sel") and rising(n)]
    if len(p_wl) != 1 or len(p_sel) != 1:
        raise SimError(sim.name, None, f"one wordline and one select line must rise in the read: {p_wl}, {p_sel}")
    wl, sel = p_wl[0], p_sel[0]
    if sel != chain.whole_sel:
        raise SimError(sim.name, None, f"the read raised {sel}, but the chain keeps the cells of "
                                       f"{chain.whole_sel}'s column whole: the selected column is not the one modelled")
    k = _kind(names, "sel").index(sel)
    blt, blc = _kind(names, "blt")[k], _kind(names, "blc")[k]
    t_wl = _cross(t, v[wl], half, T_CLK_S, True)
    t_sae = _cross(t, v["SAE"], half, t_wl, True)
    dout = _kind(names, "dout")[0]
    t_dout = _cross(t, v[dout], half, t_sae - 0.2e-9, rising=v[dout][-1] > half)
    t_pre = _cross(t, v["PRE_N"], half, T_CLK_S, True)  # the precharge's release
    t0 = min(t_wl, t_pre) - LEAD_S
    if np.interp(t0, t, v["PRE_N"]) > PRE_ON_FRAC * vdd:
        raise SimError(sim.name, None, f"PRE_N is {np.interp(t0, t, v['PRE_N']):.3f} V at the column deck's start "
                                       f"({LEAD_S * 1e9:g} ns before its release): the precharge is not on there")
    t1 = t_sae + AFTER_SAE_S
    win = (t >= t0) & (t <= t1 + REPLAY_AFTER_S)
    idle = [float(np.max(v[n][win])) for n in _kind(names, "idle_pre_n")]
    if idle and max(idle) > PRE_ON_FRAC * vdd:
        raise SimError(sim.name, None, f"the idle port's PRE_N reaches {max(idle):.3f} V in the read: its "
                                       f"precharge is not on throughout, as the column deck holds it")

    def replay(n: str) -> tuple[tuple[float, float], ...]:
        pts = _thin(t[win] - t0, v[n][win], FIT_TOL_V)
        return tuple((0.0 if i == 0 else tt, vv) for i, (tt, vv) in enumerate(pts))

    dv = float(np.interp(t_sae, t, v[blt]) - np.interp(t_sae, t, v[blc]))
    return ReadTiming(replay(wl), replay("PRE_N"), replay(sel), replay("SAE"), t_wl - t0, t_sae - t0,
                      t1 - t0, t_wl - T_CLK_S, t_sae - T_CLK_S, t_dout - T_CLK_S, dv, t_dout - t0,
                      bool(v[dout][-1] > half), max(idle) if idle else None)


def _kind(names: list[str], kind: str) -> list[str]:
    """The probes of one kind, in the order chain_sim wrote them."""
    return [n for n in names if n.startswith(f"{kind}:")]
