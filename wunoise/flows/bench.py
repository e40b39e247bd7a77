"""`wunoise bench`: the reference glitch path (every deck writes the state and runs its full
window) against the held start (decks start from the held state's voltages and end when
decided), on one engine and one fixed glitch set.

Both paths run the same dlhq_1 GATE shapes (sampling.shape_set over the cell's own bisected
curve, fixed seed) and the same bisections, with the cache disabled, one ngspice thread per
process and `jobs` processes at a time. Printed and written to out/bench.json: sims/s of
each, ngspice's analysis time per answer (a shape's verdict or a bisected height) and its
ratio, and the engine's wall over its limit (analysis time / jobs). Then both must agree:
the same flips on every shape, and bisected heights within 1 mV.
"""
from __future__ import annotations

import os
import platform
import time
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

from ..files import write_json
from ..kit.stimulus import HeldState, held_states
from ..noise import bisection, glitch, grid, sampling
from ..noise.sampling import task_shapes
from ..sim.decks import Setup
from ..sim.engine import Engine, Simulator, usable_cores
from ..sim.ngspice import SimError
from .study import StudyConfig, make_setup, seed_of, task_widths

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
    loads: int  # circuits sourced by the engine's workers

    @property
    def rate(self) -> float:
        return self.sims / self.wall_s


def task_bisect(setup: Setup, item: tuple[HeldState, float], sim: Simulator) -> float | None:
    st, width = item
    return bisection.bisect_height(sim, setup, st, width, None)[0]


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


def compare(shapes: list[tuple[HeldState, float, float]], ref: list[glitch.Outcome],
            new: list[glitch.Outcome], bisect_items: list[tuple[HeldState, float]],
            heights_ref: list[float | None], heights_new: list[float | None]) -> tuple[list[str], float]:
    """Where the two paths disagree (flips, or heights beyond the bisection's 1 mV), and the
    largest height difference."""
    differ = [f"{st.key} w={w:.4g} h={h:.4f}: reference {o_ref}, held {o_new}"
              for (st, w, h), o_ref, o_new in zip(shapes, ref, new, strict=True)
              if (o_ref.crossed, o_ref.state_flip) != (o_new.crossed, o_new.state_flip)]
    diffs = []
    for (st, w), h_ref, h_new in zip(bisect_items, heights_ref, heights_new, strict=True):
        if (h_ref is None) != (h_new is None):
            differ.append(f"bisection {st.key} w={w:.4g}: reference {h_ref}, held {h_new}")
        elif h_ref is not None:
            diffs.append(abs(h_ref - h_new))
    max_dh = max(diffs, default=0.0)
    if max_dh > bisection.TOL_V:
        differ.append(f"bisected heights differ by {max_dh * 1e3:.2f} mV")
    return differ, max_dh


PATHS = ("write", "held")  # Setup.glitch_start of the reference and of the held start


def run_bench(out: Path, jobs: int | None = None, n: int = 400,
              bisect_widths: tuple[int, ...] = BISECT_WIDTHS, progress: bool = True) -> dict:
    jobs = jobs or usable_cores()
    base = make_setup(StudyConfig(out=out, cells=(CELL,)))
    shape_items, bisect_items = bench_set(base, out, jobs, n, bisect_widths, progress)
    answers = sum(len(chunk) for _, chunk in shape_items) + len(bisect_items)
    load_before = os.getloadavg()
    results: dict[str, dict] = {}
    for start in PATHS:
        setup = replace(base, glitch_start=start)
        with Engine(setup.kit, out / "work" / f"bench-{start}", None, jobs=jobs, progress=progress) as eng:
            t0 = time.monotonic()
            outcomes = eng.map(partial(task_shapes, setup), shape_items, f"shapes {start}")
            heights = eng.map(partial(task_bisect, setup), bisect_items, f"bisections {start}")
            wall = time.monotonic() - t0
            results[start] = {"outcomes": outcomes, "heights": heights,
                              "timed": Timed(eng.stats.sims, wall, eng.stats.analysis_s, eng.loads)}
    load_after = os.getloadavg()

    r, h = results["write"], results["held"]
    shapes = [(st, w, hh) for st, chunk in shape_items for w, hh in chunk]
    flat_h = [o for chunk in h["outcomes"] for o in chunk]
    differ, max_dh = compare(shapes, [o for chunk in r["outcomes"] for o in chunk], flat_h,
                             bisect_items, r["heights"], h["heights"])

    def figures_of(t: Timed) -> dict:
        return {"sims": t.sims, "wall_s": round(t.wall_s, 2), "sims_per_s": round(t.rate, 2),
                "analysis_s": round(t.analysis_s, 2), "analysis_per_answer_s": round(t.analysis_s / answers, 4),
                "circuit_loads": t.loads, "wall_over_limit": round(t.wall_s / (t.analysis_s / jobs), 3)}

    tr, th = r["timed"], h["timed"]
    figures = {
        "date": datetime.now(timezone.utc).isoformat(timespec="seconds"),
        "machine": f"{platform.node()} {platform.processor() or platform.machine()}, {usable_cores()} cores",
        "load_avg_before": [round(x, 2) for x in load_before],
        "load_avg_after": [round(x, 2) for x in load_after],
        "jobs": jobs, "shapes": len(shapes), "bisections": len(bisect_items), "answers": answers,
        "reference": figures_of(tr), "held": figures_of(th),
        "analysis_per_answer_ratio": round(tr.analysis_s / th.analysis_s, 2),
        "wall_ratio": round(tr.wall_s / th.wall_s, 2),
        "flips": sum(o.crossed for o in flat_h),
        "max_height_diff_mV": round(max_dh * 1e3, 3),
        "agree": not differ, "disagreements": differ,
    }
    write_json(out / "bench.json", figures)
    if differ:
        raise SimError("bench", None, "the held start and the reference disagree: " + "; ".join(differ[:10]))
    return figures


def summary(f: dict) -> str:
    def line(name: str, m: dict) -> str:
        return (f"  {name}: {m['sims']} sims in {m['wall_s']} s = {m['sims_per_s']} sims/s; analysis "
                f"{m['analysis_s']} s = {m['analysis_per_answer_s'] * 1e3:.1f} ms per answer; "
                f"{m['circuit_loads']} circuit loads; wall/limit {m['wall_over_limit']}")
    return "\n".join([
        f"{f['shapes']} {CELL} {PIN} glitches and {f['bisections']} bisections ({f['answers']} answers), cache off, "
        f"{f['jobs']} ngspice processes ({f['machine']}; load average {f['load_avg_before'][0]} before, "
        f"{f['load_avg_after'][0]} after)",
        line("reference (every deck writes the state, full window)", f["reference"]),
        line("held start (saved state, ends when decided)         ", f["held"]),
        f"  analysis per answer: {f['analysis_per_answer_ratio']:.2f}x less (target >= 2); wall {f['wall_ratio']:.2f}x less",
        f"  same flips on all {f['shapes']} shapes ({f['flips']} flip); {f['bisections']} bisections, "
        f"heights within {f['max_height_diff_mV']} mV",
    ])
