"""The verdicts of timing, sram, sram-pins, keeper-sweep, ro and compare-paths reach the exit
status, each limit just inside and just past on each side, one item failing among many; the
analysis time is never a 0.0; a tool stopped by the hang guard or crashed is a one-line error
naming the tool, the script and the log. Synthetic figures and monkeypatched stages: no study is run."""
from __future__ import annotations

import json
import math
import re
import subprocess
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from wunoise import cli
from wunoise.flows import compare_paths, ro, sram, sram_pins
from wunoise.sim import ngspice
from wunoise.sim.counts import HANG_GUARD_S
from wunoise.sim.ngspice import Sim, SimError
from wunoise.sram.pin_truth import CHAIN_TOL_V, Agreement, agreement_problem
from wunoise.timing import compare
from wunoise.tools.opensta import CheckError, run_sta
from wunoise.tools.yosys import yosys_map

from conftest import ROOT

SAMPLE = ROOT / "samples" / "sg13g2_dlhq_1.lib"


def _run(capsys, *argv: str) -> tuple[int, list[str], str]:
    rc = cli.main(list(argv))
    got = capsys.readouterr()
    return rc, [line for line in got.out.splitlines() if line.startswith("FAILED")], got.err


# --- timing ----------------------------------------------------------------------------------

def _kit_rows(bad: tuple[int, int] | None = None, table: str = "cell_rise") -> pd.DataFrame:
    rows = []
    for i in range(3):
        for j in range(3):
            ours = math.nan if (i, j) == bad else 0.2 + 0.1 * i + 0.01 * j
            rows.append({"cell": "sg13g2_dlhq_1", "arc": "GATE->Q rising_edge", "kind": "clock-to-Q", "table": table,
                         "i": i, "j": j, "ours": ours, "shipped": 0.2 + 0.1 * i, "rel_err": (ours - 0.2 - 0.1 * i) /
                         (0.2 + 0.1 * i), "abs_err": ours - 0.2 - 0.1 * i})
    return pd.DataFrame(rows)


def test_timing_verdict_names_the_one_point_without_an_error():
    assert compare.verdicts(_kit_rows())["kit comparison"]["ok"]
    v = compare.verdicts(pd.concat([_kit_rows(), _kit_rows((1, 2), "setup_rising")]))["kit comparison"]
    assert not v["ok"] and len(v["problems"]) == 1 and "setup_rising [1,2]: ours nan" in v["problems"][0]
    zero = _kit_rows().assign(shipped=0.0, rel_err=math.nan)  # a zero kit value: no relative error
    assert len(compare.verdicts(zero)["kit comparison"]["problems"]) == 9
    assert not compare.verdicts(_kit_rows().iloc[:0])["kit comparison"]["ok"]


def test_timing_command_exits_on_its_verdicts(tmp_path, capsys, monkeypatch):
    def fake(cfg):
        cfg.corner_dir.mkdir(parents=True, exist_ok=True)
        compare.summarise(_kit_rows()).to_csv(cfg.corner_dir / "timing_summary.csv", index=False)
        return {"corner": "typ", "verdicts": {**compare.verdicts(_kit_rows((0, 1))),
                                              "kit accuracy": {"ok": True, "problems": []}}}
    monkeypatch.setattr(cli, "run_timing", fake)
    rc, failed, _ = _run(capsys, "timing", "--out", str(tmp_path), "--cells", "sg13g2_dlhq_1")
    assert rc == 1 and len(failed) == 1 and failed[0].startswith("FAILED kit comparison: sg13g2_dlhq_1 GATE->Q")


# --- compare-paths ------------------------------------------------------------------------------

def _thresholds(diffs_mv: list[float | None]) -> pd.DataFrame:
    ref = pd.DataFrame([{"cell": "c", "pin": "GATE", "state": "q1", "width_ns": 0.1 * (k + 1), "height_v": 0.8,
                         "immune_within_rail": False} for k in range(len(diffs_mv))])
    new = ref.copy()
    for k, d in enumerate(diffs_mv):
        if d is None:
            new.loc[k, ["height_v", "immune_within_rail"]] = [None, True]
        else:
            new.loc[k, "height_v"] = 0.8 + d * 1e-3
    return compare_paths.threshold_diffs(ref, new)


SHAPES = pd.DataFrame({"differs": [False, False]})


@pytest.mark.parametrize("diff, ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_compare_paths_one_threshold_each_side(diff, ok):
    got = compare_paths.judge(_thresholds([0.0, diff, 0.2]), SHAPES)
    assert got["equal"] == ok and len(got["problems"]) == (0 if ok else 1), got["problems"]


def test_compare_paths_with_nothing_compared_fails_and_reports_no_zero():
    immune = _thresholds([0.0]).assign(diff_mv=np.nan)  # immune in both: nothing to compare
    got = compare_paths.judge(immune, SHAPES)
    assert not got["equal"] and got["max_threshold_diff_mv"] is None
    assert got["problems"] == ["nothing compared: no threshold finite in both paths (of 1)"]
    assert "none compared" in compare_paths.summary({**got, "held_states": 1, "cores": 1, "worker_restarts": 0,
                                                     "reference": {"sims_run": 0, "analysis_s": 0, "wall_s": 0},
                                                     "held": {"sims_run": 0, "analysis_s": 0, "wall_s": 0}})
    got = compare_paths.judge(_thresholds([0.0, None]), SHAPES.iloc[:0])
    assert got["problems"] == ["c GATE q1 at 0.2 ns: immune in one path only", "nothing compared: no evaluation shape"]
    lost = _thresholds([0.0, 0.0]).iloc[:1]
    got = compare_paths.judge(compare_paths.threshold_diffs(
        lost[["cell", "pin", "state", "width_ns"]].assign(height_v=0.8, immune_within_rail=False),
        pd.DataFrame(columns=["cell", "pin", "state", "width_ns", "height_v", "immune_within_rail"])), SHAPES)
    assert got["problems"][0].endswith("no point in the held path")


# --- ro and keeper-sweep -------------------------------------------------------------------------

def _ro(errs: list[float]) -> pd.DataFrame:
    return pd.DataFrame([{"ring": f"ring_{k}", "keeper": "w1_l1", "sta_period_ns": 1 + e / 100, "spice_period_ns": 1.0,
                          "err_pct": e} for k, e in enumerate(errs)])


@pytest.mark.parametrize("err, ok", [(9.99, True), (-9.99, True), (10.01, False), (-10.01, False), (math.nan, False)])
def test_ro_bound_one_ring_among_several(err, ok):
    problems = ro.ring_problems(_ro([1.0, err, -2.0]), ro.RO_BOUND_PCT)
    assert (not problems) == ok and len(problems) == (0 if ok else 1)
    if not ok:
        assert problems[0].startswith("ring_1 (w1_l1)")
    assert ro.ring_problems(_ro([]), ro.RO_BOUND_PCT) == ["no ring timed"]


def test_ro_and_keeper_sweep_commands_exit_on_their_checks(tmp_path, capsys, monkeypatch):
    problems = ro.ring_problems(_ro([1.0, -10.5]), ro.RO_BOUND_PCT)
    monkeypatch.setattr(cli, "run_ro_study", lambda cfg, rings, points: {
        "met": False, "checks": {"ring periods": {"ok": False, "problems": problems}}})
    rc, failed, _ = _run(capsys, "ro", "--out", str(tmp_path), "--lib", str(SAMPLE), "--quiet")
    assert rc == 1 and failed == [f"FAILED ring periods: {problems[0]}"]
    monkeypatch.setattr(cli, "run_keeper_sweep", lambda cfg, points, all_held: {"checks": {
        "check-liberty w1_l1": {"ok": True, "problems": []},
        "check-liberty w2_l1": {"ok": False, "problems": ["Warning: x.lib line 9, unknown attribute"]}}})
    rc, failed, _ = _run(capsys, "keeper-sweep", "--out", str(tmp_path), "--quiet")
    assert rc == 1 and failed == ["FAILED check-liberty w2_l1: Warning: x.lib line 9, unknown attribute"]


# --- sram: the replay bound --------------------------------------------------------------------

def _replay(dv_mv: float, dout_ps: float, crossed: bool = True) -> dict:
    return {"chain_dv_sae_v": 1.07, "replay_dv_sae_v": 1.07 + dv_mv * 1e-3, "dv_error_v": dv_mv * 1e-3,
            "chain_dout_s": 2.4e-9, "replay_dout_s": 2.4e-9 + dout_ps * 1e-12 if crossed else math.nan,
            "dout_error_s": dout_ps * 1e-12 if crossed else math.nan}


@pytest.mark.parametrize("dv_mv, dout_ps, n", [(7.99, 0.0, 0), (-7.99, 29.9, 0), (8.01, 0.0, 1), (-8.01, 0.0, 1),
                                               (0.0, 30.1, 1), (0.0, -30.1, 1), (8.01, -30.1, 2), (math.nan, 0.0, 1)])
def test_sram_replay_bound_each_side(dv_mv, dout_ps, n):
    assert len(sram.replay_problems(_replay(dv_mv, dout_ps))) == n


def test_sram_replay_without_a_crossing_judges_the_difference_alone():
    assert sram.replay_problems(_replay(1.7, math.nan, crossed=False)) == []
    assert len(sram.replay_problems(_replay(8.5, math.nan, crossed=False))) == 1
    chain_lost = {**_replay(1.0, 0.0), "dout_error_s": math.nan}  # replay crossed, no error: not a pass
    assert len(sram.replay_problems(chain_lost)) == 1
    assert len(sram.replay_problems({})) == 1  # no figure at all


def test_sram_command_fails_on_one_corners_replay(tmp_path, capsys, monkeypatch):
    from wunoise.report import sram as sram_report

    runs = {"typ": _replay(1.7, 11.8), "slow": _replay(-8.2, 18.0), "fast": _replay(6.7, 0.0, crossed=False)}
    monkeypatch.setattr(sram, "run_sram", lambda cfg: {"stats": {}, "replay": runs[cfg.corner]})
    monkeypatch.setattr(sram_report, "finished_runs", lambda out: [])
    monkeypatch.setattr(sram_report, "write_report", lambda runs, path: path)
    rc, failed, _ = _run(capsys, "sram", "--out", str(tmp_path), "--corner", "typ", "slow", "fast", "--quiet")
    assert rc == 1 and len(failed) == 1 and failed[0].startswith(
        "FAILED RM_IHPSG13_1P_64x64_c2_bm_bist slow replay: bitline difference at SAE"), failed


def test_sram_report_states_the_replay_limits_and_verdict():
    from wunoise.report.sram import replay_line

    assert replay_line(_replay(1.7, 11.8)).endswith("(**+1.7 mV**); data output crossing +11.8 ps from the chain's. "
                                                    "Limits 8 mV and 30 ps (`flows/sram.py`): met.")
    assert "no data output crossing in the replay" in replay_line(_replay(6.7, 0.0, crossed=False))
    assert "**not met**: bitline difference" in replay_line(_replay(-8.2, 0.0))


@pytest.mark.parametrize("text, says", [("{\"macro\": ", "not JSON"), ("{\"macro\": \"m\"}", "not a run's facts")])
def test_sram_report_of_a_garbled_run_is_a_one_line_error_naming_it(tmp_path, capsys, monkeypatch, text, says):
    monkeypatch.setattr(sram, "run_sram", lambda cfg: {"stats": {}, "replay": _replay(1.7, 11.8)})
    other = tmp_path / "sram" / "RM_IHPSG13_1P_1024x32_c2_bm_bist" / "slow" / "facts.json"
    other.parent.mkdir(parents=True)
    other.write_text(text)
    rc, _, err = _run(capsys, "sram", "--out", str(tmp_path), "--report", str(tmp_path / "sram.md"), "--quiet")
    assert rc == 2 and str(other) in err and says in err and err.count("\n") == 1, err


# --- sram-pins: the chain against the control deck ------------------------------------------------

def _agree(control: float | None, chain: float | None, bracket: bool | None = False, pin: str = "A_CLK") -> Agreement:
    return Agreement(pin, "idle_read", 0.0, 0.88e-9, control, chain,
                     None if chain is None or control is None else round((chain - control) * 1e3, 3),
                     True, False, 1, bracket, 3)


@pytest.mark.parametrize("diff_mv, ok", [(0.999, True), (-0.999, True), (1.0, True), (-1.0, True),
                                         (1.001, False), (-1.001, False)])
def test_chain_agreement_each_side(diff_mv, ok):
    assert CHAIN_TOL_V == 1e-3
    a = _agree(0.897172, round(0.897172 + diff_mv * 1e-3, 6))
    assert (agreement_problem(a) is None) == ok


def test_chain_agreement_immune_cases():
    assert agreement_problem(_agree(None, None)) is None  # both immune
    assert "control deck immune" in agreement_problem(_agree(None, 1.2))
    assert agreement_problem(_agree(0.88293, None, bracket=True)) is None  # the access changes in the bracket
    assert "its access does not change there" in agreement_problem(_agree(0.88293, None, bracket=False))


def test_pins_checks_one_pin_over_among_several_and_a_check_not_run():
    agreements = [_agree(0.897, 0.897), _agree(0.713, 0.713), _agree(0.886, 0.8875, pin="A_WEN"),
                  _agree(0.917789, 0.916893, pin="A_MEN"), _agree(0.883, None, bracket=True)]
    v = sram_pins.pins_checks((), agreements, [])
    assert v["check-liberty"]["ok"] and not v["chain against control"]["ok"]
    assert v["chain against control"]["problems"] == [
        "A_WEN idle_read at 0.88 ns: chain 0.8875 V against control 0.886 V, +1.500 mV beyond 1 mV"]
    v = sram_pins.pins_checks(("Warning: line 3",), agreements[:1], ["A_CLK idle_read at 4 ns: not on the "
                                                                     "state's curve, not run"])
    assert not v["check-liberty"]["ok"] and v["chain against control"]["problems"][0].endswith("not run")
    assert "chain against control" not in sram_pins.pins_checks((), [], [])  # no pin with a chain check asked


@pytest.mark.slow
def test_sram_pins_report_states_the_chain_limit_and_verdict(tmp_path):
    from wunoise.report.sram_pins import write_pins_report

    run = tmp_path / "run"
    run.mkdir()
    pd.DataFrame([{"pin": "A_CLK", "state": "idle_read", "polarity": "low", "align": 0.0, "width_ns": w,
                   "height_v": h, "sims": 9} for w, h in ((0.88, 0.897172), (4.0, 0.713672))]).to_csv(
        run / "curves.csv", index=False)
    (run / "alignments.csv").write_text("\n")
    agreements = [_agree(0.897172, 0.897172), _agree(0.713672, 0.7155)]
    pd.DataFrame([asdict(a) for a in agreements]).to_csv(run / "agreement.csv", index=False)
    pd.DataFrame([{"pin": "A_MEN", "change": "rise", "setup_ns": 0.1}]).to_csv(run / "setup.csv", index=False)
    facts = {"macro": "M", "corner": "typ", "vdd": 1.2, "temperature": 25.0, "data": 1, "clk_to_dout_chain_ns": 2.5,
             "liberty": "M.lib", "reads": {}, "opensta": "check-liberty: ok", "control_devices": 334,
             "control_runs": 9, "control_analysis_s": 1.0, "chain_devices": 3905, "chain_runs": 3,
             "chain_analysis_s": 2.0, "checks": sram_pins.pins_checks((), agreements, [])}
    (run / "facts.json").write_text(json.dumps(facts))
    text = write_pins_report(run, tmp_path / "sram_pins.md").read_text()
    assert ("Limit (`sram/pin_truth.agreement_problem`): both finite within 1 mV (the two bisections' resolution)"
            in text)
    assert "**Not met**: A_CLK idle_read at 0.88 ns: chain 0.7155 V against control 0.713672 V, +1.828 mV" in text


def test_sram_pins_command_exits_on_the_chain_check(tmp_path, capsys, monkeypatch):
    checks = sram_pins.pins_checks((), [_agree(0.917789, 0.9155, pin="A_MEN")], [])
    monkeypatch.setattr(sram_pins, "run_pins", lambda cfg: {"opensta": "check-liberty: ok", "opensta_ok": True,
                                                            "checks": checks})
    rc, failed, _ = _run(capsys, "sram-pins", "--out", str(tmp_path), "--report", "", "--quiet")
    assert rc == 1 and failed == ["FAILED chain against control: A_MEN idle_read at 0.88 ns: chain 0.9155 V "
                                  "against control 0.917789 V, -2.289 mV beyond 1 mV"]


# --- ngspice's analysis time -----------------------------------------------------------------------

def test_analysis_time_is_read_or_an_error_naming_the_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    assert ngspice.analysis_time("d", deck, "x\nTotal analysis time (seconds) = 0.0125\n") == 0.0125
    with pytest.raises(SimError, match=rf"deck d \({deck}\): no 'Total analysis time' line"):
        ngspice.analysis_time("d", deck, "Total elapsed time (seconds) = 0.004\n")
    with pytest.raises(SimError, match="analysis time '0.01.2' is not a number"):
        ngspice.analysis_time("d", deck, "Total analysis time (seconds) = 0.01.2\n")


CONTROL_DECK = "* own control\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata op.txt v(a)\n.endc\n.end\n"


def test_batch_text_asks_a_control_deck_for_its_analysis_time():
    sim = Sim("own", CONTROL_DECK, (), tables=("op.txt",))
    limit = f"stop after {sim.max_points + 1}\n"  # the run's count (sim/counts.py)
    assert ngspice.batch_text(sim) == CONTROL_DECK.replace(".control\n", f".control\n{limit}").replace(
        ".endc", "rusage time\nquit\n.endc")
    assert ngspice.batch_text(Sim("own", CONTROL_DECK, ())).count("rusage") == 1
    plain = "* no control\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    assert ngspice.batch_text(Sim("plain", plain, ())) == plain.replace(
        ".end\n", f".control\n{limit}run\nrusage time\nquit\n.endc\n.end\n")
    assert sim.key == Sim("own", CONTROL_DECK, (), tables=("op.txt",)).key  # the cache key is the deck's


@pytest.mark.ngspice
def test_a_control_deck_run_reports_its_analysis_time(kit, tmp_path):
    res = ngspice.run_batch(kit, Sim("own", CONTROL_DECK, (), tables=("op.txt",)), tmp_path / "run")
    assert res.tables["op.txt"] and res.analysis_s > 0


# --- OpenSTA and Yosys stopped by the hang guard or crashed ----------------------------------------

GUARD = "hung, no end in 86400 s, the hang guard (not a verdict)"


def _timed_out(cmd, **kw):
    """subprocess.run as it ends when the hang guard (24 h, and no shorter limit) has passed."""
    assert kw.get("timeout") == HANG_GUARD_S == 24 * 3600, kw.get("timeout")
    raise subprocess.TimeoutExpired(cmd, kw.get("timeout"), output=b"partial output\n", stderr=None)


def test_sta_hang_guard_is_one_line_naming_the_script_and_the_log(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(subprocess, "run", _timed_out)
    with pytest.raises(CheckError, match=rf"sta .*ring_period\.tcl: {re.escape(GUARD)} \(log .*run\.log\)"):
        run_sta("ring_period.tcl", {}, log_path=tmp_path / "run.log")
    assert (tmp_path / "run.log").read_text() == "partial output\n"
    rc, _, err = _run(capsys, "check-liberty", str(SAMPLE))
    assert rc == 2 and err.count("\n") == 1 and f"read_liberty.tcl: {GUARD} (log " in err, err
    kept = Path(err.rsplit("(log ", 1)[1].rstrip(")\n"))
    assert kept.read_text() == "partial output\n"
    kept.unlink()


def _crashing(folder: Path, name: str) -> str:
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\nkill -SEGV $$\n")
    tool.chmod(0o755)
    return str(folder)


@pytest.mark.slow
def test_sta_crash_is_one_line_naming_the_signal(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", _crashing(tmp_path / "bin", "sta"))
    rc, _, err = _run(capsys, "check-liberty", str(SAMPLE))
    assert rc == 2 and err.count("\n") == 1 and "read_liberty.tcl: crashed (SIGSEGV) (log " in err, err
    Path(err.rsplit("(log ", 1)[1].rstrip(")\n")).unlink()


@pytest.mark.slow
@pytest.mark.parametrize("how, says", [("hang", GUARD), ("crash", "crashed (SIGSEGV)")])
def test_yosys_hang_guard_or_crash_is_one_line_naming_the_design_and_the_log(tmp_path, monkeypatch, how, says):
    if how == "hang":
        monkeypatch.setattr(subprocess, "run", _timed_out)
    else:
        monkeypatch.setenv("PATH", _crashing(tmp_path / "bin", "yosys"))
    netlist = tmp_path / "ring.mapped.v"
    with pytest.raises(CheckError) as exc:
        yosys_map(ROOT / "tests" / "cases" / "ring_design.v", "ring", SAMPLE, SAMPLE, netlist)
    text = str(exc.value)
    assert text.startswith("yosys (-p: map ") and "ring_design.v top ring" in text and says in text
    assert text.endswith(f"(log {netlist.with_suffix('.yosys.log')})") and "\n" not in text
