"""`wunoise bench`: the engine against one `ngspice -b` process per deck, on one fixed glitch set.

Both paths run the same dlhq_1 GATE shapes (glitch.shape_set over the cell's own bisected
curve, fixed seed) with the cache disabled, one ngspice thread per process and `jobs`
processes at a time. Printed and written to out/bench.json: sims/s of each, their ratio, and
the engine's share of the limit, (sum of ngspice's own analysis times / jobs) / wall time.
Then both must agree: the same flips on every shape, and bisected heights within 1 mV.
"""
from __future__ import annotations

import json
import os
import platform
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

from ..kit.stimulus import HeldState, held_states
from ..noise import bisection, glitch, grid, sampling
from ..sim.decks import Setup
from ..sim.engine import Engine, Simulator, usable_cores
from ..sim.ngspice import SimError
from .study import StudyConfig, make_setup, seed_of, task_shapes, task_widths

CELL, PIN = "sg13g2_dlhq_1", "GATE"
BISECT_WIDTHS = (2, 5, 8)  # indices into the width grid: a narrow, a middle and a wide glitch
# The set is small against the study, so tasks are short: with 50-shape chunks (the study's)
# 8 workers get one task each and the widest chunk alone set the wall (measured wall/limit
# 1.19-1.27 at 50 against 1.11-1.13 at 10, 3 jobs).
BENCH_CHUNK = 10


@dataclass
class Timed:
    sims: int
    wall_s: float
    analysis_s: float
    loads: int  # circuits sourced by the engine's workers (0 in batch: every deck is a process)

    @property
    def rate(self) -> float:
        return self.sims / self.wall_s


def task_bisect(setup: Setup, item: tuple[HeldState, float], sim: Simulator) -> float | None:
    st, width = item
    return bisection.bisect_height(sim, setup, st, width, None)[0]


def _timed(engine: Engine, fn, items: list, label: str) -> tuple[list, Timed]:
    t0 = time.monotonic()
    out = engine.map(fn, items, label)
    wall = time.monotonic() - t0
    return out, Timed(engine.stats.sims, wall, engine.stats.analysis_s, engine.loads)


def bench_set(setup: Setup, out: Path, jobs: int, n: int, bisect_widths: tuple[int, ...],
              progress: bool) -> tuple[list, list]:
    """The fixed set: shape chunks and bisection items, from the curve of each held state.

    The curve is bisected with the study's cache (out/cache), so the timed runs below start
    from the same shapes on every invocation; the timed runs themselves use no cache.
    """
    states = held_states(CELL, (PIN,))
    with Engine(setup.kit, out / "work", out / "cache", jobs=jobs, progress=progress) as eng:
        (row,) = eng.map(partial(task_widths, setup), [CELL], "bench widths")
        widths = grid.width_grid(row["slowest_transition_ns"] * 1e-9)
        curves = eng.map(lambda st, sim: bisection.curve(st, setup, widths, sim), states, "bench curves")
    shape_items = []
    for st, points in zip(states, curves):
        shapes = sampling.shape_set(st, points, setup.vdd, n // len(states), seed_of(st.key))
        shape_items += [(st, shapes[k:k + BENCH_CHUNK]) for k in range(0, len(shapes), BENCH_CHUNK)]
    bisect_items = [(st, widths[i]) for st in states for i in bisect_widths]
    return shape_items, bisect_items


def compare(shapes: list[tuple[HeldState, float, float]], batch: list[glitch.Outcome],
            engine: list[glitch.Outcome], bisect_items: list[tuple[HeldState, float]],
            heights_batch: list[float | None], heights_engine: list[float | None]) -> tuple[list[str], float]:
    """Where the two paths disagree (flips, or heights beyond the bisection's 1 mV), and the
    largest height difference."""
    differ = [f"{st.key} w={w:.4g} h={h:.4f}: batch {ob}, engine {oe}"
              for (st, w, h), ob, oe in zip(shapes, batch, engine, strict=True)
              if (ob.crossed, ob.state_flip) != (oe.crossed, oe.state_flip)]
    diffs = []
    for (st, w), hb, he in zip(bisect_items, heights_batch, heights_engine, strict=True):
        if (hb is None) != (he is None):
            differ.append(f"bisection {st.key} w={w:.4g}: batch {hb}, engine {he}")
        elif hb is not None:
            diffs.append(abs(hb - he))
    max_dh = max(diffs, default=0.0)
    if max_dh > bisection.TOL_V:
        differ.append(f"bisected heights differ by {max_dh * 1e3:.2f} mV")
    return differ, max_dh


def run_bench(out: Path, jobs: int | None = None, n: int = 400,
              bisect_widths: tuple[int, ...] = BISECT_WIDTHS, progress: bool = True) -> dict:
    jobs = jobs or usable_cores()
    setup = make_setup(StudyConfig(out=out, cells=(CELL,)))
    shape_items, bisect_items = bench_set(setup, out, jobs, n, bisect_widths, progress)
    load_before = os.getloadavg()
    results: dict[str, dict] = {}
    for mode in ("batch", "engine"):
        with Engine(setup.kit, out / "work" / f"bench-{mode}", None, jobs=jobs, mode=mode,
                    progress=progress) as eng:
            outcomes, t = _timed(eng, partial(task_shapes, setup), shape_items, f"bench {mode}")
            heights = eng.map(partial(task_bisect, setup), bisect_items, f"bisect {mode}")
        results[mode] = {"outcomes": outcomes, "timed": t, "heights": heights}
    load_after = os.getloadavg()

    b, e = results["batch"], results["engine"]
    shapes = [(st, w, h) for st, chunk in shape_items for w, h in chunk]
    flat_e = [o for chunk in e["outcomes"] for o in chunk]
    differ, max_dh = compare(shapes, [o for chunk in b["outcomes"] for o in chunk], flat_e,
                             bisect_items, b["heights"], e["heights"])

    tb, te = b["timed"], e["timed"]
    limit_s = te.analysis_s / jobs  # the wall time if every core did nothing but ngspice's analysis
    figures = {
        "date": datetime.now(timezone.utc).isoformat(timespec="seconds"),
        "machine": f"{platform.node()} {platform.processor() or platform.machine()}, {usable_cores()} cores",
        "load_avg_before": [round(x, 2) for x in load_before],
        "load_avg_after": [round(x, 2) for x in load_after],
        "jobs": jobs, "shapes": len(shapes), "bisections": len(bisect_items),
        "batch": {"sims": tb.sims, "wall_s": round(tb.wall_s, 2), "sims_per_s": round(tb.rate, 2),
                  "analysis_s": round(tb.analysis_s, 2)},
        "engine": {"sims": te.sims, "wall_s": round(te.wall_s, 2), "sims_per_s": round(te.rate, 2),
                   "analysis_s": round(te.analysis_s, 2), "circuit_loads": te.loads},
        "ratio": round(te.rate / tb.rate, 2),
        # batch wall over its own analysis limit: what an engine with no overhead at all
        # could gain while still running every transient in full
        "ratio_ceiling": round(tb.wall_s / (tb.analysis_s / jobs), 2),
        "engine_limit_s": round(limit_s, 2),
        "engine_share_of_limit": round(limit_s / te.wall_s, 3),
        "engine_wall_over_limit": round(te.wall_s / limit_s, 3),
        "flips": sum(o.crossed for o in flat_e),
        "max_height_diff_mV": round(max_dh * 1e3, 3),
        "agree": not differ, "disagreements": differ,
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "bench.json").write_text(json.dumps(figures, indent=1))
    if differ:
        raise SimError("bench", None, "engine and one-process-per-deck disagree: " + "; ".join(differ[:10]))
    return figures


def summary(f: dict) -> str:
    return "\n".join([
        f"{f['shapes']} {CELL} {PIN} glitches, cache off, {f['jobs']} ngspice processes "
        f"({f['machine']}; load average {f['load_avg_before'][0]} before, {f['load_avg_after'][0]} after)",
        f"  one ngspice -b per deck: {f['batch']['sims']} sims in {f['batch']['wall_s']} s = "
        f"{f['batch']['sims_per_s']} sims/s",
        f"  engine:                  {f['engine']['sims']} sims in {f['engine']['wall_s']} s = "
        f"{f['engine']['sims_per_s']} sims/s ({f['engine']['circuit_loads']} circuit loads)",
        f"  ratio engine/batch:      {f['ratio']}x (target >= 3; ceiling for any engine that runs every "
        f"transient: {f['ratio_ceiling']}x = batch wall / its own analysis time per core)",
        f"  engine analysis time {f['engine']['analysis_s']} s / {f['jobs']} cores = {f['engine_limit_s']} s; "
        f"wall/limit {f['engine_wall_over_limit']} (target <= 1.25), share of limit {f['engine_share_of_limit']}",
        f"  same flips on all {f['shapes']} shapes ({f['flips']} flip); {f['bisections']} bisections, "
        f"heights within {f['max_height_diff_mV']} mV",
    ])
