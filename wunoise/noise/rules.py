"""Screening rules scored against the truth: degree of conservatism and misses.

Three rules of the DOMINO noise model paper (Choi and Roy, eq. 1-5), on the triangular
glitches of the study. A glitch of base width w and height h leaves the pin's held level
toward the other rail; h is its distance from the held level, so a falling glitch on a
high pin (PMOS input, |Vgs| = h at the peak) is the mirror of a rising one on a low pin and
every formula below is written once in terms of h and the device's threshold magnitude vth.

Triangle above vth (h > vth), v(t) - vth over the time it is positive:
    T = w (1 - vth/h)                        time above vth (similar triangles)
    I = integral_T (v - vth) dt = 0.5 T (h - vth) = 0.5 w (h - vth)^2 / h
and 0 for h <= vth.

Rules (each flags the shape when its left side exceeds its right side):
    dc_nm:       h > V_IL                    rising (V_IL of the pin's receiving stage)
                 h > VDD - V_IH              falling
    dynamic_nm:  I > NM_inv C_d / g_m                                (eq. 2, DNM)
    keeper_nm:   I > (NM_inv C_d + |0.5 T I_k_max|) / g_m            (eq. 5, DNM_DOMINO)

A fourth rule, wunoise's: table_nm flags a shape when its height exceeds its noise table (the lowest
bisected height over the held states that share the table) at its width, read as every reader
of the tables reads them (noise/table.NoiseCurve.at: linear in log width). Near-zero
conservatism is expected; a miss means the table is above the truth there (unsafe).

A pin whose glitch attacks several nodes is flagged when any of them is. Predicted critical
heights (the h at which a rule starts to flag at width w), the larger roots of:
    dynamic:  0.5 w (h - vth)^2 = D h, D = NM_inv C_d / g_m
              h = vth + D/w + sqrt((D/w) (2 vth + D/w))
    keeper:   with u = h - vth, a = 0.5 w g_m, b = NM_inv C_d + 0.5 w I_k_max:
              a u^2 - b u - NM_inv C_d vth = 0,  u = (b + sqrt(b^2 + 4 a NM_inv C_d vth)) / (2a)
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping, Protocol

import numpy as np
import pandas as pd

RULES = ("dc_nm", "dynamic_nm", "keeper_nm")  # the paper's three
TABLE_RULE = "table_nm"  # the fourth: wunoise's own noise tables
RULE_TITLES = {"dc_nm": "DC NM", "dynamic_nm": "Dynamic NM", "keeper_nm": "Keeper-aware (DOMINO) NM",
               TABLE_RULE: "wunoise's noise tables"}


class TableCurve(Protocol):
    """A noise table as read back: its height (V) at a base width (s)."""
    def at(self, width_s: float) -> float: ...


Tables = Mapping[tuple[str, str, str], TableCurve]  # (cell, pin, polarity) -> its table


def con_pct(x: int, y: int) -> float | None:
    """The paper's degree of conservatism, 100(x-y)/y; undefined (None) without true violations."""
    if y == 0:
        return None
    return 100.0 * (x - y) / y


@dataclass(frozen=True)
class NodeParams:
    """What the dynamic rules know of one attacked node (SI units, vth a |Vgs| magnitude)."""
    vth: float
    gm: float
    c_d: float
    nm_inv: float
    i_k_max: float


@dataclass(frozen=True)
class PinRule:
    dc_height: float  # V_IL (rising) or VDD - V_IH (falling): the DC rule's critical height
    nodes: tuple[NodeParams, ...]  # empty: the glitch pushes no node toward the other rail


def time_above(w: np.ndarray, h: np.ndarray, vth: float) -> np.ndarray:
    w, h = np.asarray(w, float), np.asarray(h, float)
    return np.where(h > vth, w * (1.0 - vth / np.maximum(h, vth)), 0.0)


def integral_above(w: np.ndarray, h: np.ndarray, vth: float) -> np.ndarray:
    w, h = np.asarray(w, float), np.asarray(h, float)
    hh = np.maximum(h, vth)
    return np.where(h > vth, 0.5 * w * (hh - vth) ** 2 / np.where(hh > 0, hh, 1.0), 0.0)


def dynamic_margin(p: NodeParams) -> float:
    return p.nm_inv * p.c_d / p.gm


def keeper_margin(p: NodeParams, t: np.ndarray) -> np.ndarray:
    return (p.nm_inv * p.c_d + np.abs(0.5 * np.asarray(t) * p.i_k_max)) / p.gm


def flags(rule: str, pr: PinRule, w: np.ndarray, h: np.ndarray) -> np.ndarray:
    """Which shapes (base width w in s, height h in V) the rule calls violations."""
    w, h = np.asarray(w, float), np.asarray(h, float)
    if rule == "dc_nm":
        return h > pr.dc_height
    out = np.zeros(h.shape, bool)
    for p in pr.nodes:
        integral = integral_above(w, h, p.vth)
        if rule == "dynamic_nm":
            out |= integral > dynamic_margin(p)
        elif rule == "keeper_nm":
            out |= integral > keeper_margin(p, time_above(w, h, p.vth))
        else:
            raise KeyError(f"unknown rule {rule!r}; rules: {', '.join(RULES)}")
    return out


def critical_height(rule: str, pr: PinRule, w: np.ndarray) -> np.ndarray:
    """The height at which the rule starts to flag, per width (V; inf: it never flags)."""
    w = np.asarray(w, float)
    if rule == "dc_nm":
        return np.full(w.shape, pr.dc_height)
    best = np.full(w.shape, np.inf)
    for p in pr.nodes:
        q = p.nm_inv * p.c_d
        if rule == "dynamic_nm":
            r = dynamic_margin(p) / w
            h = p.vth + r + np.sqrt(r * (2 * p.vth + r))
        elif rule == "keeper_nm":
            a = 0.5 * w * p.gm
            b = q + 0.5 * w * p.i_k_max
            h = p.vth + (b + np.sqrt(b * b + 4 * a * q * p.vth)) / (2 * a)
        else:
            raise KeyError(f"unknown rule {rule!r}; rules: {', '.join(RULES)}")
        best = np.minimum(best, h)
    return best


@dataclass(frozen=True)
class Score:
    n_shapes: int
    viol: int  # x: shapes the rule flags
    true_viol: int  # y: shapes whose output switched
    con_pct: float | None  # 100(x-y)/y; None when y = 0 (x are then all false alarms)
    missed: int  # true violations the rule did not flag


def score(flagged: np.ndarray, truth: np.ndarray) -> Score:
    flagged, truth = np.asarray(flagged, bool), np.asarray(truth, bool)
    if flagged.shape != truth.shape:
        raise ValueError(f"{flagged.shape} flags for {truth.shape} shapes")
    x, y = int(flagged.sum()), int(truth.sum())
    return Score(int(truth.size), x, y, con_pct(x, y), int((truth & ~flagged).sum()))


# --- the study's tables --------------------------------------------------------------------

STATE_KEYS = ["cell", "pin", "state"]


def pin_rules(devices: pd.DataFrame, vdd: float) -> dict[tuple[str, str, str], PinRule]:
    """One PinRule per cell/pin/state from devices.csv (one row per attacked node; a state
    whose glitch pushes no node has one row without a rule_node)."""
    out = {}
    for key, g in devices.groupby(STATE_KEYS, sort=False):
        first = g.iloc[0]
        dc = first.v_il_v if first.polarity == "low" else vdd - first.v_ih_v
        nodes = tuple(NodeParams(r.vth_v, r.gm_s, r.c_d_f, r.nm_inv_v, r.i_k_max_a)
                      for r in g.itertuples() if isinstance(r.rule_node, str) and r.rule_node)
        out[key] = PinRule(float(dc), nodes)  # type: ignore[index]
    return out


def table_heights(tables: Tables, cell: str, pin: str, polarity: str, w: np.ndarray) -> np.ndarray:
    """The table's height at each base width w (s)."""
    if (cell, pin, polarity) not in tables:
        raise KeyError(f"no noise table for {cell}/{pin} ({polarity})")
    t = tables[(cell, pin, polarity)]
    return np.array([t.at(float(x)) for x in np.asarray(w, float)])


def evaluate(rules: dict[tuple[str, str, str], PinRule], shapes: pd.DataFrame,
             curves: pd.DataFrame, tables: Tables | None = None) -> tuple[pd.DataFrame, pd.DataFrame, pd.DataFrame]:
    """rules.csv (per cell/pin/state/rule), missed.csv (every missed shape) and the
    per-width error of each rule's critical height against the bisected curve; with `tables`
    the fourth rule (TABLE_RULE) too, on the same shapes and curve widths."""
    rows, missed, errors = [], [], []
    names = RULES + ((TABLE_RULE,) if tables is not None else ())

    def crit(rule: str, pr: PinRule, key: tuple, g: pd.DataFrame, w: np.ndarray) -> np.ndarray:
        if rule == TABLE_RULE:
            assert tables is not None
            return table_heights(tables, key[0], key[1], g.polarity.iloc[0], w)
        return critical_height(rule, pr, w)

    for key, g in shapes.groupby(STATE_KEYS, sort=False):
        if key not in rules:
            raise KeyError(f"devices.csv has no sweep for {'/'.join(key)}")
        pr = rules[key]
        w, h, truth = g.width_ns.to_numpy() * 1e-9, g.height_v.to_numpy(), g.true_flip.to_numpy(bool)
        for rule in names:
            c = crit(rule, pr, key, g, w)
            f = h > c if rule == TABLE_RULE else flags(rule, pr, w, h)
            s = score(f, truth)
            rows.append(dict(zip(STATE_KEYS, key), rule=rule, n_shapes=s.n_shapes, viol=s.viol,
                             true_viol=s.true_viol, con_pct=s.con_pct, missed=s.missed))
            miss = truth & ~f
            # critical_v: the height the rule needed there (how far above the flipping shape it was)
            for mw, mh, mc in zip(g.width_ns[miss], g.height_v[miss], c[miss]):
                missed.append(dict(zip(STATE_KEYS, key), rule=rule, width_ns=mw, height_v=mh, critical_v=round(mc, 6)))
    for key, g in curves.groupby(STATE_KEYS, sort=False):
        pr = rules[key]  # type: ignore[index]
        w = g.width_ns.to_numpy() * 1e-9
        true_h = g.height_v.to_numpy(float)
        for rule in names:
            for wn, th, ch in zip(g.width_ns, true_h, crit(rule, pr, key, g, w)):
                errors.append(dict(zip(STATE_KEYS, key), rule=rule, width_ns=wn, true_height_v=th,
                                   predicted_v=ch, error_v=ch - th))
    return (pd.DataFrame(rows),
            pd.DataFrame(missed, columns=STATE_KEYS + ["rule", "width_ns", "height_v", "critical_v"]),
            pd.DataFrame(errors))


def cell_summary(rules_df: pd.DataFrame) -> pd.DataFrame:
    """Table-1 shape per cell: #viol and %con per rule (summed over pins and states), misses,
    the flags on pin states without any true violation, and the number of true violations;
    %con is empty where a cell has no true violation."""
    out = []
    names = [r for r in (*RULES, TABLE_RULE) if r in set(rules_df.rule)]
    for cell, g in rules_df.groupby("cell", sort=False):
        y = int(g[g.rule == RULES[0]].true_viol.sum())
        row: dict[str, object] = {"cell": cell, "n_shapes": int(g[g.rule == RULES[0]].n_shapes.sum())}
        for rule in names:
            x = int(g[g.rule == rule].viol.sum())
            c = con_pct(x, y)
            row[f"{rule} #viol"] = x
            row[f"{rule} %con"] = None if c is None else round(c, 2)
            row[f"{rule} missed"] = int(g[g.rule == rule].missed.sum())
            # flags on pin states that never switched the output: false alarms outright
            row[f"{rule} x where y=0"] = int(g[(g.rule == rule) & (g.true_viol == 0)].viol.sum())
        row["true viol"] = y
        out.append(row)
    return pd.DataFrame(out)
