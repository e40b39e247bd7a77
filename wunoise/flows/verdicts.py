"""What each command checks, and how a check reaches its exit status.

Every command below ends with status 1 when a check it runs fails, and prints one line per
failed item, `FAILED <check>: <item>` (failure_lines); a check that cannot run (a missing or
garbled input, a tool that times out or crashes, an unparsed ngspice line) is a one-line
`wunoise: error: ...` naming the file, deck, tool or script, with status 2. Nothing missing is
a skipped row, a 0.0 or a pass.

Inventory (the check, its limit, where the limit is set and why):

study / `checks.json` of a corner or view (flows/study.run_checks): every verdict there
    (check-liberty, yosys+sta, playback, arc playback, and whatever else the study writes)
    must be ok; `wunoise study` also fails on `timing`'s verdicts below.
timing (flows/study.run_timing -> timing/compare.verdicts): each verdict of the dict it
    returns (name -> ok, problems; the checks.json shape). Today "kit comparison": every
    delay and transition point of ours and the kit's has a finite relative error, every
    constraint point a finite difference (a non-number or a zero kit value is named).
views (flows/views.py): both views' checks.json present, readable and every verdict ok;
    the ring periods of both views' `wunoise ro` (ro.csv), every ring |err| <= RING_BOUND_PCT
    (10 %) in each view, the same rings in both; every input present and readable
    (timing_vs_shipped.csv, curves.csv, widths.csv, rules.csv, checks.json, playback.csv,
    arc_playback.csv, ro.csv of each view); an immunity curve lacking a width of its view's
    grid (widths.csv) or holding a non-number is an error. A plain curve point outside the
    extracted curve's width span is not compared and is counted in the report (nothing is
    known there to compare with). extraction.csv and the keeper sweep are report sections of
    runs a user may leave out; their absence is stated in the report and they are no check.
corners (flows/corners.py): the arc sets of the per-cell and merged libraries equal across
    corners; OpenSTA's define_corners read clean; each corner's checks.json verdicts ok
    (as above); clock-to-Q order (CLOCK_ORDER): slow > typ > fast strictly at every
    cell_rise/cell_fall point of every clock-to-Q arc, within each supply set given (typ slow
    fast; typ_1p50 slow_1p35 fast_1p65), no tolerance: a tie is a failure. Inputs: rules.csv,
    timing_summary.csv, timing_vs_shipped.csv, playback.csv, checks.json, run_truth.json,
    run_timing.json, curves.csv and timing/<cell>.json of every corner.
sram (flows/sram.replay_problems): per macro and corner with truth, the column deck's replay
    of the chain's read: |bitline difference at SAE - the chain's| <= REPLAY_DV_TOL_V (8 mV);
    the data output's crossing within REPLAY_DOUT_TOL_S (30 ps) of the chain's where the
    replay's output crosses (where it starts at the value read it has no crossing: its value
    is checked, a wrong one is an error). `--facts-only` runs no chain and no check.
sram-pins (flows/sram_pins.py, sram/pin_truth.agreement_problem): OpenSTA reads the macro
    Liberty clean; each chain check of CHECKS agrees with the control deck: both thresholds
    finite and |chain - control| <= CHAIN_TOL_V (1 mV, the bisections' resolution), or both
    immune, or the chain's truth immune while its wordline access changes in the control
    deck's 1 mV bracket (the control deck's event, with no data lost); a check whose width
    the state's curve leaves out fails as not run.
keeper-sweep (flows/keeper.py): OpenSTA reads each keeper point's Liberty clean.
ro (flows/ro.py): every ring at every keeper point, |OpenSTA - ngspice| / ngspice <=
    RO_BOUND_PCT (10 %); OpenSTA reads our inverter's Liberty clean; the ring's OpenSTA log
    gives one period.
compare-paths (flows/compare_paths.py): thresholds within EQUAL_TOL_V (1 mV), the same
    immunity and flips; a run with no threshold finite in both paths, or no shape, compared
    nothing and fails.
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Callable, Iterable

from ..files import InputError
from ..liberty.checks import CheckResult


def from_dict(verdicts: object, source: str, label: str = "") -> list[CheckResult]:
    """Verdicts in the checks.json shape (name -> {"ok": bool, "problems": [str]}) as checks
    named `label name`; anything else (no verdict at all, an ok that is not true or false)
    is an InputError naming `source`."""
    if not isinstance(verdicts, dict) or not verdicts:
        raise InputError(f"{source}: no verdict (want name -> ok, problems)")
    out = []
    for name, v in verdicts.items():
        if not isinstance(v, dict) or not isinstance(v.get("ok"), bool) or not isinstance(v.get("problems", []), list):
            raise InputError(f"{source}: verdict {name!r} is not {{ok: true|false, problems: [...]}}")
        out.append(CheckResult(f"{label} {name}".strip(), v["ok"], tuple(str(p) for p in v.get("problems", [])), ""))
    return out


def read_checks(path: Path, label: str = "") -> list[CheckResult]:
    """A study's checks.json: missing is a FileNotFoundError, garbled an InputError, both naming it."""
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: the study's checks did not run there (`wunoise study`)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: not JSON ({exc})") from None
    return from_dict(data, str(path), label)


def failure_lines(results: Iterable[CheckResult]) -> list[str]:
    """One line per failed item (per problem; the check alone where it names none)."""
    lines = []
    for r in results:
        if not r.ok:
            lines += [f"FAILED {r.name}: {p}" for p in r.problems] or [f"FAILED {r.name}"]
    return lines


def verdict_of(name: str, problems: Iterable[str], log: str = "") -> CheckResult:
    found = tuple(problems)
    return CheckResult(name, not found, found, log)


def exit_status(results: Iterable[CheckResult], print_fn: Callable[[str], object] = print) -> int:
    """Print failure_lines; 1 if any check failed, else 0."""
    lines = failure_lines(results)
    for line in lines:
        print_fn(line)
    return 1 if lines else 0
