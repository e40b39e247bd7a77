"""Ring oscillators as a flow: the keeper points' Liberty, OpenSTA periods and ngspice periods."""
from __future__ import annotations

from pathlib import Path
from typing import Sequence

import pandas as pd

from ..files import write_json, write_text
from ..kit.netlist import parse_subckts
from ..kit.variants import KeeperPoint
from ..liberty.checks import check_liberty
from ..liberty.writer import Writer, library_context, write_header
from ..report.markdown import md_table
from ..sim.decks import Setup
from ..timing.characterise import write_timing
from ..timing.ring import INVERTER, RING_STEP_NOTE, START_PERIODS, RoPoint, inverter_timing, run_ro
from ..tools.opensta import CheckError
from .study import StudyConfig, make_engine, make_setup, merged_name, write_csv


def inverter_liberty(path: Path, setup: Setup, data: dict) -> Path:
    """wunoise's sg13g2_inv_1 as a one-cell library (header from the shipped one, as for its other cells)."""
    ctx = library_context(setup, f"_{INVERTER}")
    w = Writer()
    w.open("library", ctx.name)
    write_header(w, ctx)  # the writer's header: units, thresholds and templates of the shipped file
    w.open("cell", INVERTER)
    w.open("pin", "A")
    w.attr("direction", "input")
    for k, v in data["pins"]["A"].items():
        w.attr(k, f"{v:.6g}")
    w.close()
    w.open("pin", "Y")
    w.attr("direction", "output")
    w.attr("function", '"!A"')
    arc = data["arcs"][0]
    w.open("timing")
    w.attr("related_pin", '"A"')
    w.attr("timing_sense", arc["timing_sense"])
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        w.table(t, str(setup.header.delay_template["name"]), data["index_1"], data["index_2"], arc[t])
    w.close()
    w.close()
    w.close()
    w.close()
    write_text(path, w.text())
    return path


def ro_section(ro: pd.DataFrame, stages: pd.DataFrame, bound_pct: float) -> str:
    worst = ro.loc[ro.err_pct.abs().idxmax()]
    lines = ["## Ring-oscillator periods: OpenSTA on wunoise's Liberty against ngspice", "",
             "Prediction: `wunoise/tools/tcl/ring_period.tcl`, the sum of report_dcalc arc delays around the loop at "
             "loop-consistent slews (wunoise's Liberty of the keeper point plus its own sg13g2_inv_1). Truth: ngspice on "
             f"the closed ring at transistor level, mean period after {START_PERIODS} start-up periods "
             f"({RING_STEP_NOTE}). err = (OpenSTA - ngspice) / ngspice.", "",
             f"Worst |err| {abs(worst.err_pct):.2f} % ({worst.ring}, {worst.keeper}); bound {bound_pct:g} %: "
             + ("met." if abs(worst.err_pct) <= bound_pct else "NOT met."), ""]
    piv = ro.pivot_table(index="ring", columns="keeper", values="err_pct", aggfunc="first")
    lines += ["Error per ring and keeper point (%):", "", md_table(piv.round(2).reset_index()), "",
              md_table(ro.drop(columns=["netlist"])), "", "Per stage (delay in ns; a stage's rise and fall input):",
              "", md_table(stages[["ring", "keeper", "inst", "in_dir", "out_dir", "in_slew_ns", "delay_ns_sta",
                                    "delay_ns_spice", "err_pct"]].round(4)), ""]
    return "\n".join(lines)


def error_bound_met(ro: pd.DataFrame, bound_pct: float) -> bool:
    return not ring_problems(ro, bound_pct)


def ring_problems(ro: pd.DataFrame, bound_pct: float) -> list[str]:
    """One line per ring and keeper point whose |err| exceeds bound_pct or is not a number;
    no ring at all is a problem too."""
    out = [f"{r.ring} ({r.keeper}): OpenSTA {r.sta_period_ns:.5g} ns against ngspice {r.spice_period_ns:.5g} ns, "
           f"err {r.err_pct:+.2f} % beyond {bound_pct:g} %" for r in ro.itertuples() if not abs(r.err_pct) <= bound_pct]
    return out if len(ro) else ["no ring timed"]


RO_BOUND_PCT = 10.0  # the specification's bound on whole timed paths


def ro_points(corner_dir: Path, corner: str) -> list[RoPoint]:
    """Every keeper point the sweep wrote: its merged Liberty and the netlists it came from."""

    points = []
    for lib_dir in sorted((corner_dir / "liberty" / "keeper").glob("*/")):
        kp = KeeperPoint.from_label(lib_dir.name)
        netlist = corner_dir / "keeper" / lib_dir.name / "netlist.spice"
        lib = lib_dir / merged_name(corner)
        if not (lib.is_file() and netlist.is_file()):
            raise FileNotFoundError(f"keeper point {lib_dir.name}: {lib} or {netlist} missing; rerun keeper-sweep")
        points.append(RoPoint(kp.label, kp.w, kp.l, lib, parse_subckts(netlist.read_text())))
    if not points:
        raise FileNotFoundError(f"no keeper point under {corner_dir / 'liberty' / 'keeper'}: run `wunoise "
                                "keeper-sweep` first, or give --lib")
    return sorted(points, key=lambda p: (p.keeper_scale_l, p.keeper_scale_w))


def run_ro_study(cfg: StudyConfig, rings: Sequence[Path], points: Sequence[RoPoint]) -> dict:
    """wunoise's inverter Liberty, then every ring at every point; out/ro.csv, ro_stages.csv, ro.md."""
    import json
    import time


    t0 = time.monotonic()
    setup = make_setup(cfg)
    out = cfg.corner_dir
    with make_engine(cfg, setup) as engine:
        inv = inverter_timing(engine, setup)
        write_timing(inv, out / "ring" / f"{INVERTER}.json")
        inv_lib = inverter_liberty(out / "liberty" / "ring" / f"{INVERTER}.lib", setup, inv)
        check = check_liberty([inv_lib])
        if not check.ok:
            raise CheckError(check.summary())
        ro, stages = run_ro(engine, setup, rings, points, inv_lib, out / "ring")
        sims = engine.stats.sims
    write_csv(ro, out / "ro.csv")
    write_csv(stages, out / "ro_stages.csv")
    write_text(out / "ro.md", ro_section(ro, stages, RO_BOUND_PCT))
    stats = {"rings": [r.name for r in rings], "points": [p.label for p in points], "sims_run": sims,
             "worst_abs_err_pct": float(ro.err_pct.abs().max()), "bound_pct": RO_BOUND_PCT,
             "met": error_bound_met(ro, RO_BOUND_PCT), "wall_s": round(time.monotonic() - t0, 1)}
    problems = ring_problems(ro, RO_BOUND_PCT)
    stats["checks"] = {"ring periods": {"ok": not problems, "problems": problems}}
    write_json(out / "ring" / "run.json", stats)
    return stats
