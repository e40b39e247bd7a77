"""Keeper strength against noise immunity and clock-to-Q: netlist variants and the sweep.

The keeper of each storage pair is what kit/topology.py finds in the kit netlist: the weak
feedback drive, with its clocked (and reset-gated) series devices. A keeper point scales the
width and/or the length of exactly those devices (kit.scale_devices: w, l, and ad/as with w,
pd/ps by 2*(w_new - w), the kit's own single-finger geometry); every other character of the
subckt stays. The variant carries two comment lines: what was scaled, and the kit netlist's
storage nodes, so the graph analysis keeps naming the same keeper when a 3x keeper outgrows
its forward stage (dfrbp_2's net5 keeper is 3.2 squares against a 4.9-square forward drive).

`wunoise keeper-sweep` runs, for every cell and keeper point, on one fixed set of shapes:
the immunity curves (bisection), the shapes' truth, the device sweeps and the three rules
(a Table-1 analogue per cell), the noise margins, the full NLDM/constraint characterisation
(Liberty per point under out/liberty/keeper/<point>/) and clock-to-Q at mid slew and load.
"""
from __future__ import annotations

import os
import time
from functools import partial
from pathlib import Path
from typing import Callable, Mapping, Sequence, TypeVar

import numpy as np
import pandas as pd

from ..files import write_json, write_text
from ..kit.shipped import shipped_cell
from ..kit.stimulus import spec
from ..kit.variants import DEFAULT_POINTS, KeeperError, KeeperPoint, keeper_variant
from ..liberty.checks import check_liberty
from ..liberty.writer import library_context, noise_tables, write_libraries
from ..noise import rules, sampling
from ..noise.bisection import task_curve
from ..noise.devices import task_sweep
from ..noise.sampling import task_shapes
from ..report.markdown import md_table, save_figure
from ..sim.decks import Setup
from ..sim.engine import Simulator
from ..timing import characterise
from .curves import height_at
from .study import (StudyConfig, all_states, curves_frame, grid_of, make_engine, make_setup, merged_name, points_of,
                    run_widths, seed_of, write_csv)

T = TypeVar("T")
R = TypeVar("R")

SHAPES_PER_STATE = 100  # a quarter of the study's 400: six points of every cell stay within ~1 h on 8 cores
SWEEP_COLUMNS = ["cell", "keeper_scale_w", "keeper_scale_l", "keeper_strength", "rule", "viol", "true_viol",
                 "con_pct", "missed", "clk_to_q_rise_ns", "clk_to_q_fall_ns", "n_shapes", "viol_where_y0",
                 "states", "clk_slew_ns", "load_pf"]


def point_setup(base: Setup, point: KeeperPoint, cells: Sequence[str]) -> Setup:
    setup = base
    for cell in cells:
        setup = setup.with_netlist(keeper_variant(base.netlists[cell], point))
    return setup


def at_point(task: Callable[[Setup, T, Simulator], R], setups: Mapping[str, Setup], item: tuple[str, T],
             sim: Simulator) -> R:
    """A study task run on a keeper point's setup: item is (the point's label, the task's item)."""
    label, rest = item
    return task(setups[label], rest, sim)


def margin_rows(devices: pd.DataFrame, curves: pd.DataFrame, w_ref_ns: float, vdd: float) -> list[dict]:
    """Per attacked node: the dynamic margin NM_inv C_d / g_m and the keeper-aware (DOMINO)
    margin at w_ref, each in V ps, with T taken at the keeper rule's own critical glitch of
    width w_ref (the shape at which the margin decides); critical heights of each rule and of
    the truth at w_ref, per state."""
    out = []
    w = np.array([w_ref_ns * 1e-9])
    pin_rules = rules.pin_rules(devices, vdd)
    for key, g in devices.groupby(rules.STATE_KEYS, sort=False):
        pr = pin_rules[key]  # type: ignore[index]
        cur = curves[(curves.cell == key[0]) & (curves.pin == key[1]) & (curves.state == key[2])]
        base = dict(zip(rules.STATE_KEYS, key), true_height_v=height_at(cur, w_ref_ns),
                    **{f"{r}_height_v": float(rules.critical_height(r, pr, w)[0]) for r in rules.RULES})
        attacked = [r for r in g.itertuples() if isinstance(r.rule_node, str) and r.rule_node]
        if not attacked:
            out.append(base | {"rule_node": ""})
        for r in attacked:
            p = rules.NodeParams(r.vth_v, r.gm_s, r.c_d_f, r.nm_inv_v, r.i_k_max_a)
            h_k = rules.critical_height("keeper_nm", rules.PinRule(pr.dc_height, (p,)), w)
            t = rules.time_above(w, h_k, p.vth)
            out.append(base | {"rule_node": r.rule_node, "keeper": r.keeper if isinstance(r.keeper, str) else "",
                               "c_d_f": p.c_d, "gm_s": p.gm, "nm_inv_v": p.nm_inv, "i_k_max_a": p.i_k_max,
                               "dnm_v_ps": rules.dynamic_margin(p) * 1e12,
                               "keeper_nm_v_ps": float(rules.keeper_margin(p, t)[0]) * 1e12})
    return out


def clock_arc(cell: str, data: dict) -> dict:
    """The clock-to-output arc of wunoise's timing data (the functional one where `when` splits it)."""
    s = spec(cell)
    types = ("combinational",) if s.kind == "icg" else ("rising_edge", "falling_edge")
    found = [a for a in data["arcs"] if a["pin"] == s.output and a["related_pin"] == s.clock
             and a["timing_type"] in types and a.get("when") in (None, "!SCE")]
    if not found:
        raise KeyError(f"{cell}: timing data has no {s.clock}->{s.output} clock arc")
    return sorted(found, key=lambda a: "when" in a)[0]


def clock_to_q(cell: str, data: dict) -> dict[str, float]:
    """cell_rise/cell_fall of the clock arc at the grid's middle slew and load (library units)."""
    arc = clock_arc(cell, data)
    i, j = len(data["index_1"]) // 2, len(data["index_2"]) // 2
    return {"clk_to_q_rise_ns": arc["cell_rise"][i][j], "clk_to_q_fall_ns": arc["cell_fall"][i][j],
            "clk_slew_ns": data["index_1"][i], "load_pf": data["index_2"][j]}


def keeper_dir(cfg: StudyConfig) -> Path:
    return cfg.corner_dir / "keeper"


def liberty_keeper_dir(cfg: StudyConfig, point: KeeperPoint) -> Path:
    return cfg.corner_dir / "liberty" / "keeper" / point.label


def _with_point(df: pd.DataFrame, point: KeeperPoint) -> pd.DataFrame:
    return df.assign(keeper_scale_w=point.w, keeper_scale_l=point.l, keeper=point.label)


def run_keeper_sweep(cfg: StudyConfig, points: Sequence[KeeperPoint] = DEFAULT_POINTS,
                     all_held: bool = False) -> dict:
    """Every stage for every cell and keeper point; writes out/keeper_sweep.csv, out/keeper/*,
    out/liberty/keeper/<point>/ and the Fig-7 analogues; returns run statistics, with OpenSTA's
    read of each point's Liberty under "checks" (a failed read is named there, every point kept).

    States: by default those whose attack path ends at a storage node whose keeper holds in the
    kit netlist (devices.csv's storage_node): only there can the keeper decide the outcome
    (a latch clocked transparent or a clock gate passing CLK has no keeper in the way).
    all_held takes every held state. The shapes of a state are drawn once, from its kit (1x)
    curve, and every point is judged on that same set, as in the paper's Table 1."""

    t0 = time.monotonic()
    if not any(p.is_kit for p in points):
        raise KeeperError("the keeper points must include 1:1, the kit netlist the shapes are drawn from")
    points = list(dict.fromkeys(points))
    base = make_setup(cfg)
    states = all_states(cfg)
    cells = tuple(dict.fromkeys(st.cell for st in states))
    setups = {p.label: point_setup(base, p, cells) for p in points}
    kit_label = next(p.label for p in points if p.is_kit)
    out, kdir = cfg.corner_dir, keeper_dir(cfg)
    stage_s: dict[str, float] = {}

    def lap(name: str, since: float) -> float:
        now = time.monotonic()
        stage_s[name] = round(now - since, 1)
        return now

    with make_engine(cfg, base) as engine:
        t = time.monotonic()
        widths = run_widths(engine, base, cells, cfg.n_widths)
        grids = {c: grid_of(widths, c) for c in cells}
        rows = engine.map(partial(at_point, task_sweep, setups), [(kit_label, st) for st in states],
                          "device sweeps (kit)")
        kit_devices = pd.DataFrame([r for rs in rows for r in rs])
        if not all_held:
            keep = {(r.cell, r.pin, r.state) for r in kit_devices.itertuples()
                    if isinstance(r.storage_node, str) and r.storage_node}
            states = [st for st in states if (st.cell, st.pin, st.state) in keep]
            if not states:
                raise KeeperError(f"no held state of {', '.join(cells)} reaches a holding keeper")
        t = lap("widths_and_kit_sweeps", t)

        items = [(p.label, (st, grids[st.cell])) for p in points for st in states]
        curve_lists = engine.map(partial(at_point, task_curve, setups), items, "keeper curves")
        curves = {p.label: curves_frame([c for (lab, _), cs in zip(items, curve_lists) if lab == p.label for c in cs])
                  for p in points}
        t = lap("curves", t)

        shape_items = []
        for st in states:
            shapes = sampling.shape_set(st, points_of(curves[kit_label], st), base.vdd, cfg.shapes, seed_of(st.key))
            shape_items += [(p.label, (st, shapes)) for p in points]
        outcomes = engine.map(partial(at_point, task_shapes, setups), shape_items, "keeper shapes")
        shapes_df = {p.label: [] for p in points}
        for (label, (st, shapes)), res in zip(shape_items, outcomes):
            shapes_df[label] += [{"cell": st.cell, "pin": st.pin, "state": st.state, "polarity": st.polarity,
                                  "width_ns": round(w * 1e9, 6), "height_v": h, "true_flip": o.crossed,
                                  "state_flip": o.state_flip} for (w, h), o in zip(shapes, res)]
        t = lap("shapes", t)

        sweep_items = [(p.label, st) for p in points if not p.is_kit for st in states]
        sweep_rows = engine.map(partial(at_point, task_sweep, setups), sweep_items, "keeper device sweeps")
        devices = {p.label: [] for p in points}
        for (label, _), rs in zip(sweep_items, sweep_rows):
            devices[label] += rs
        chosen = {(st.cell, st.pin, st.state) for st in states}
        devices[kit_label] = [r for r in kit_devices.to_dict("records")
                              if (r["cell"], r["pin"], r["state"]) in chosen]
        t = lap("device_sweeps", t)

        shipped = {c: shipped_cell(base.kit, base.corner, c, cfg.cache_dir) for c in cells}
        timing_data = {p.label: characterise.characterise(engine, setups[p.label], cells, shipped) for p in points}
        t = lap("timing", t)
        sims, hits, analysis = engine.stats.sims, engine.stats.hits, engine.stats.analysis_s

    sweep, margins, all_curves, all_shapes, all_missed = [], [], [], [], []
    lib_paths = []
    checks: dict[str, dict] = {}  # OpenSTA's read of each point's Liberty (checks.json's shape)
    for p in points:
        cur = curves[p.label]
        shp = pd.DataFrame(shapes_df[p.label])
        dev = pd.DataFrame(devices[p.label])
        scored, missed, _ = rules.evaluate(rules.pin_rules(dev, base.vdd), shp, cur)
        all_curves.append(_with_point(cur, p))
        all_shapes.append(_with_point(shp, p))
        all_missed.append(_with_point(missed, p))
        for cell in cells:
            # the widest glitch of the grid: at the middle width every dfrbp_2 state was immune
            # within the rail (measured), so the truth had no height to set the margins against
            w_ref = grids[cell][-1] * 1e9
            margins += [r | {"keeper_scale_w": p.w, "keeper_scale_l": p.l, "w_ref_ns": w_ref}
                        for r in margin_rows(dev[dev.cell == cell], cur[cur.cell == cell], w_ref, base.vdd)]
            ctq = clock_to_q(cell, timing_data[p.label][cell])
            sc = scored[scored.cell == cell]
            n_states = sc[["pin", "state"]].drop_duplicates().shape[0]
            for rule in rules.RULES:
                g = sc[sc.rule == rule]
                x, y = int(g.viol.sum()), int(g.true_viol.sum())
                sweep.append({"cell": cell, "keeper_scale_w": p.w, "keeper_scale_l": p.l,
                              "keeper_strength": round(p.strength, 4), "rule": rule, "viol": x, "true_viol": y,
                              "con_pct": rules.con_pct(x, y), "missed": int(g.missed.sum()),
                              **ctq, "n_shapes": int(g.n_shapes.sum()),
                              "viol_where_y0": int(g[g.true_viol == 0].viol.sum()), "states": n_states})
            characterise.write_timing(timing_data[p.label][cell], kdir / p.label / "timing" / f"{cell}.json")
        ctx = library_context(base, f"_keeper_{p.label}")
        paths = write_libraries(liberty_keeper_dir(cfg, p), ctx, cells, timing_data[p.label],
                                noise_tables(cur, base.vdd, cells), merged_name(cfg.corner))
        check = check_liberty(paths)
        checks[f"check-liberty {p.label}"] = {"ok": check.ok, "problems": list(check.problems)}
        lib_paths += paths
        write_text(kdir / p.label / "netlist.spice", "".join(setups[p.label].netlists[c].text for c in cells))

    sweep_df = pd.DataFrame(sweep, columns=SWEEP_COLUMNS)
    write_csv(sweep_df, out / "keeper_sweep.csv")
    write_csv(pd.DataFrame(margins), kdir / "margins.csv")
    write_csv(pd.concat(all_curves), kdir / "curves.csv")
    write_csv(pd.concat(all_shapes), kdir / "shapes.csv")
    write_csv(pd.concat(all_missed), kdir / "missed.csv")
    figures = {c: fig7(sweep_df, pd.DataFrame(margins), c, kdir / "figures" / f"keeper_{c}.png") for c in cells}
    stats = {"corner": cfg.corner, "cells": list(cells), "points": [p.label for p in points],
             "states": [st.key for st in states], "shapes_per_state": cfg.shapes, "sims_run": sims,
             "cache_hits": hits, "analysis_s": round(analysis, 1), "jobs": engine.jobs,
             "cores": os.cpu_count(), "stage_s": stage_s, "wall_s": round(time.monotonic() - t0, 1),
             "liberty": [str(p) for p in lib_paths], "checks": checks}
    write_json(kdir / "run.json", stats)
    write_text(out / "keeper_sweep.md", keeper_section(out, sweep_df, pd.DataFrame(margins), figures, stats))
    return stats


def _series(df: pd.DataFrame) -> list[tuple[str, pd.DataFrame]]:
    """The width sweep (at the kit's length) and the length sweep (at the kit's width)."""
    w = df[df.keeper_scale_l == 1.0].sort_values("keeper_strength")
    l = df[df.keeper_scale_w == 1.0].sort_values("keeper_strength")
    return [("W sweep, L 1x", w), ("L sweep, W 1x", l)]


def fig7(sweep: pd.DataFrame, margins: pd.DataFrame, cell: str, path: Path) -> Path:
    """Fig-7 analogue: clock-to-Q, dynamic and keeper-aware margins, and critical heights
    at the reference width, against keeper strength (W/L factor)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s = sweep[(sweep.cell == cell) & (sweep.rule == rules.RULES[0])].copy()
    m = margins[margins.cell == cell].copy()
    m["keeper_strength"] = m.keeper_scale_w / m.keeper_scale_l
    fig, axes = plt.subplots(1, 3, figsize=(15, 4))
    for name, g in _series(s):
        style = "-o" if name.startswith("W") else "--s"
        axes[0].plot(g.keeper_strength, 1e3 * g.clk_to_q_rise_ns, style, color="tab:red", label=f"rise, {name}")
        axes[0].plot(g.keeper_strength, 1e3 * g.clk_to_q_fall_ns, style, color="tab:blue", label=f"fall, {name}")
    axes[0].set_ylabel("clock-to-Q (ps)")
    axes[0].set_title(f"slew {s.clk_slew_ns.iloc[0]:g} ns, load {s.load_pf.iloc[0]:g} pF", fontsize=9)
    nodes = m[m.rule_node.astype(str) != "nan"]
    nodes = nodes[nodes.rule_node.astype(str) != ""]
    kept = nodes.groupby(["pin", "state", "rule_node"]).i_k_max_a.max()
    kept = kept[kept > 0]
    ax = axes[1]
    if len(kept):
        for (pin, state, node) in kept.index:
            g = nodes[(nodes.pin == pin) & (nodes.state == state) & (nodes.rule_node == node)]
            for name, gs in _series(g):
                ls = "-" if name.startswith("W") else "--"
                line = ax.plot(gs.keeper_strength, gs.keeper_nm_v_ps, ls + "o", label=f"keeper NM {pin} {state} {node}"
                               if name.startswith("W") else None)[0]
                ax.plot(gs.keeper_strength, gs.dnm_v_ps, ls + "x", color=line.get_color(),
                        label=f"DNM {pin} {state} {node}" if name.startswith("W") else None)
        ax.set_title("nodes with a conducting keeper (- W sweep, -- L sweep)", fontsize=9)
    else:
        low = nodes.groupby(["keeper_scale_w", "keeper_scale_l"]).agg(
            dnm=("dnm_v_ps", "min"), knm=("keeper_nm_v_ps", "min"), keeper_strength=("keeper_strength", "first"))
        low = low.reset_index()
        for name, g in _series(low):
            ls = "-" if name.startswith("W") else "--"
            ax.plot(g.keeper_strength, g.dnm, ls + "x", color="tab:gray", label=f"DNM, {name}")
            ax.plot(g.keeper_strength, g.knm, ls + "o", mfc="none", color="tab:green", label=f"keeper NM, {name}")
        ax.set_title("no attacked node has a conducting keeper:\nkeeper-aware NM = DNM (smallest over nodes)",
                     fontsize=9)
    ax.set_ylabel(f"margin at w_ref = {m.w_ref_ns.iloc[0]:.3g} ns (V ps)")
    per = m.groupby(["keeper_scale_w", "keeper_scale_l"]).agg(
        true=("true_height_v", "min"), dc=("dc_nm_height_v", "min"), dyn=("dynamic_nm_height_v", "min"),
        kp=("keeper_nm_height_v", "min"), keeper_strength=("keeper_strength", "first")).reset_index()
    for name, g in _series(per):
        ls = "-" if name.startswith("W") else "--"
        for col, color, lab in (("true", "k", "truth"), ("dc", "tab:orange", "DC NM"),
                                ("dyn", "tab:gray", "dynamic NM"), ("kp", "tab:green", "keeper-aware NM")):
            axes[2].plot(g.keeper_strength, g[col].replace(np.inf, np.nan), ls + "o", color=color,
                         label=lab if name.startswith("W") else None)
    axes[2].set_ylabel("lowest critical height at w_ref (V)")
    axes[2].set_title("over the swept states (- W sweep, -- L sweep)", fontsize=9)
    for ax in axes:
        ax.set_xlabel("keeper strength (W/L factor)")
        ax.legend(fontsize=7)
    return save_figure(fig, path, f"{cell}: noise immunity against performance (Fig. 7 analogue)", 100)


def table1(sweep: pd.DataFrame, cell: str) -> pd.DataFrame:
    """Table-1 analogue of one cell: rows per rule and quantity, columns per keeper point."""
    s = sweep[sweep.cell == cell].copy()
    s["point"] = [f"W{w:g}/L{l:g}" for w, l in zip(s.keeper_scale_w, s.keeper_scale_l)]
    order = list(dict.fromkeys(s.sort_values(["keeper_scale_l", "keeper_scale_w"]).point))
    rows = []
    for rule in rules.RULES:
        g = s[s.rule == rule].set_index("point")
        for q, col in (("#viol", "viol"), ("%con", "con_pct"), ("missed", "missed")):
            rows.append([f"{rules.RULE_TITLES[rule]} {q}"] +
                        ["" if pd.isna(g.at[p, col]) else (f"{g.at[p, col]:.1f}" if col == "con_pct" else
                                                           str(int(g.at[p, col]))) for p in order])
    g = s[s.rule == rules.RULES[0]].set_index("point")
    rows.append(["true violations"] + [str(int(g.at[p, "true_viol"])) for p in order])
    rows.append(["clock-to-Q rise (ps)"] + [f"{1e3 * g.at[p, 'clk_to_q_rise_ns']:.1f}" for p in order])
    rows.append(["clock-to-Q fall (ps)"] + [f"{1e3 * g.at[p, 'clk_to_q_fall_ns']:.1f}" for p in order])
    return pd.DataFrame(rows, columns=["keeper (W/L factors)", *order])


def keeper_section(out: Path, sweep: pd.DataFrame, margins: pd.DataFrame, figures: Mapping[str, Path],
                   stats: dict) -> str:
    lines = ["## Keeper strength against noise immunity and clock-to-Q (Table 1 / Fig. 7 analogues)", "",
             f"Keeper points {', '.join(stats['points'])} (W and L factors of every keeper device, "
             f"`wunoise/flows/keeper.py`); {stats['shapes_per_state']} shapes per held state, drawn once from the "
             "kit netlist's curve and judged at every point. States: "
             + ", ".join(stats["states"]) + ". Clock-to-Q: wunoise's NLDM arc at the grid's middle slew and load. "
             f"Run: {stats['sims_run']} simulations ({stats['cache_hits']} from the cache) in "
             f"{stats['wall_s']:.0f} s on {stats['jobs']} ngspice workers; stages {stats['stage_s']}.", ""]
    m = margins.copy()
    for cell in dict.fromkeys(sweep.cell):
        lines += [f"### {cell}", "", f"![Fig. 7 analogue]({figures[cell].relative_to(out)})", "",
                  md_table(table1(sweep, cell)), ""]
        mc = m[(m.cell == cell) & (m.rule_node.astype(str) != "") & m.rule_node.notna()]
        if len(mc):
            piv = mc.pivot_table(index=["pin", "state", "rule_node"], columns=["keeper_scale_w", "keeper_scale_l"],
                                 values="keeper_nm_v_ps", aggfunc="first")
            piv.columns = [f"W{w:g}/L{l:g}" for w, l in piv.columns]
            dnm = mc.pivot_table(index=["pin", "state", "rule_node"], columns=["keeper_scale_w", "keeper_scale_l"],
                                 values="dnm_v_ps", aggfunc="first")
            dnm.columns = [f"W{w:g}/L{l:g}" for w, l in dnm.columns]
            lines += [f"Keeper-aware margin at w_ref = {mc.w_ref_ns.iloc[0]:.3g} ns (V ps):", "",
                      md_table(piv.round(3).reset_index()), "", "Dynamic margin (V ps):", "",
                      md_table(dnm.round(3).reset_index()), ""]
    return "\n".join(lines)
