"""Evaluation shapes: (width, height) points around and away from a curve, each simulated."""
from __future__ import annotations

import numpy as np

from ..kit.stimulus import HeldState
from ..sim.decks import Setup
from ..sim.engine import Simulator
from .bisection import CurvePoint
from .glitch import Outcome, run_glitch
from .held import held_bias


def shape_set(st: HeldState, points: list[CurvePoint], vdd: float, n: int, seed: int) -> list[tuple[float, float]]:
    """n (width, height) shapes over the plane: half hugging the curve, half uniform.

    Widths are log-uniform over the curve's span; near-curve heights scatter +-20 % around
    the interpolated curve, so both sides of it are well sampled.
    """
    rng = np.random.default_rng(seed)
    ws = np.array([p.width_s for p in points])
    hs = np.array([p.height_v if p.height_v is not None else np.nan for p in points])
    widths = np.exp(rng.uniform(np.log(ws.min()), np.log(ws.max()), n))
    heights = rng.uniform(0.02 * vdd, vdd, n)
    finite = ~np.isnan(hs)
    if finite.sum() >= 2:
        near = np.arange(n) % 2 == 0
        wlo = ws[finite].min()
        widths[near] = np.exp(rng.uniform(np.log(wlo), np.log(ws.max()), near.sum()))
        curve_h = np.interp(np.log(widths[near]), np.log(ws[finite]), hs[finite])
        heights[near] = np.clip(curve_h * rng.uniform(0.8, 1.2, near.sum()), 0.01 * vdd, vdd)
    shapes = [(float(f"{w:.4g}"), float(f"{h:.4f}")) for w, h in zip(widths, heights)]
    return sorted(shapes)  # by width: consecutive shapes share a circuit in the engine


def shape_outcomes(st: HeldState, setup: Setup, shapes: list[tuple[float, float]],
                   sim_runner: Simulator) -> list[Outcome]:
    bias = held_bias(setup, st, sim_runner) if setup.glitch_start == "held" else None
    return [run_glitch(sim_runner, setup, st, w, h, "state", bias) for w, h in shapes]


def task_shapes(setup: Setup, item: tuple[HeldState, list[tuple[float, float]]], sim: Simulator) -> list[Outcome]:
    """The engine's task (top-level, so a Dask executor can ship it): one state's shapes."""
    st, shapes = item
    return shape_outcomes(st, setup, shapes, sim)
