"""`wunoise bench` on a small set, its agreement check, and the engine's kept circuits.

Speed is shown by the bench's printed figures, not asserted here (DEVELOPERS.md)."""
from __future__ import annotations

import json

import pytest

from wunoise.cli import main
from wunoise.flows.bench import compare
from wunoise.kit.stimulus import held_states
from wunoise.noise.glitch import Outcome, glitch_sim, held_glitch_sim
from wunoise.noise.held import held_bias
from wunoise.sim import ngspice
from wunoise.sim.engine import Engine
from wunoise.sim.ngspice import run_batch


@pytest.mark.ngspice
def test_bench_small_set_agrees_and_writes_figures(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["bench", "--out", str(out), "--jobs", "2", "--n", "12", "--quiet"]) == 0
    f = json.loads((out / "bench.json").read_text())
    printed = capsys.readouterr().out
    assert "sims/s" in printed and "analysis per answer:" in printed and "x less" in printed
    assert f["agree"] and f["disagreements"] == []
    assert f["shapes"] == 12 and f["bisections"] == 6 and f["jobs"] == 2 and f["answers"] == 18
    for path in ("reference", "held"):
        m = f[path]
        assert m["sims"] >= f["answers"] and m["analysis_s"] > 0
        assert m["sims_per_s"] == pytest.approx(m["sims"] / m["wall_s"], rel=0.01)
        assert m["analysis_per_answer_s"] == pytest.approx(m["analysis_s"] / 18, rel=0.01)
        assert m["wall_over_limit"] == pytest.approx(m["wall_s"] / (m["analysis_s"] / 2), rel=0.01)
    assert f["analysis_per_answer_ratio"] == pytest.approx(f["reference"]["analysis_s"] / f["held"]["analysis_s"],
                                                           rel=0.02)
    assert 0 < f["flips"] < 12  # the set straddles the curve
    assert f["max_height_diff_mV"] <= 1.0


def test_compare_flags_a_planted_flip_and_a_height_beyond_1mv():
    st = held_states("sg13g2_dlhq_1", ("GATE",))[0]
    no, yes = Outcome(False, False, None), Outcome(True, True, 1e-10)
    shapes = [(st, 1e-10, 1.0), (st, 2e-10, 1.1)]
    bis = [(st, 1e-10), (st, 5e-10)]
    assert compare(shapes, [no, yes], [no, yes], bis, [1.0, None], [1.0009, None]) == ([], pytest.approx(0.9e-3))
    differ, _ = compare(shapes, [no, yes], [no, Outcome(True, False, 1e-10)], bis, [1.0, None], [1.0, None])
    assert len(differ) == 1 and "w=2e-10" in differ[0]
    differ, dh = compare(shapes, [no, yes], [no, yes], bis, [1.0, None], [1.0015, None])
    assert dh == pytest.approx(1.5e-3) and "1.50 mV" in differ[0]
    differ, _ = compare(shapes, [no, yes], [no, yes], bis, [1.0, 1.1], [1.0, None])
    assert "w=5e-10" in differ[0]


@pytest.mark.ngspice
def test_kept_circuits_give_the_batch_answer(kit, setup, tmp_path, monkeypatch):
    """Alternating bases with room for two: reselect, evict the least recently used, reload;
    every run must equal its own `ngspice -b` run exactly."""
    monkeypatch.setattr(ngspice, "MAX_CIRCUITS", 2)
    q0, q1 = held_states("sg13g2_dlhq_1", ("GATE",))
    # 100-130 ps share a 0.25 ns stop time, 400-420 ps a 0.5 ns one: bases A, A, A, B, A, C, B, A
    plan = [(q1, 100e-12, 1.0), (q1, 110e-12, 0.9), (q1, 115e-12, 1.15), (q1, 400e-12, 1.0), (q1, 120e-12, 1.1), (q0, 100e-12, 1.1),
            (q1, 420e-12, 1.05), (q1, 130e-12, 1.2)]
    sims = [glitch_sim(setup, st, w, h) for st, w, h in plan]
    with Engine(kit, tmp_path / "work", None, jobs=1, progress=False) as eng:
        (got,) = eng.map(lambda ss, r: [r.result(s) for s in ss], [sims], "kept")
        # A loads and is altered twice; B loads; A reselected; C evicts B; B evicts A; A reloads
        assert eng.loads == 5
    for sim, res in zip(sims, got):
        ref = run_batch(kit, sim, tmp_path / "batch")
        assert res.measures == ref.measures, sim.name


@pytest.mark.ngspice
def test_each_run_reports_its_own_analysis_time(kit, setup, tmp_path, monkeypatch):
    """ngspice's `rusage time` is a running total per circuit: three runs of one deck on one
    loaded circuit must each report their own share of it. Checked by the bookkeeping, not by
    comparing times (which vary with the machine's load): the three shares add up to the
    circuit's last running total exactly, where running totals would add up to about twice it."""
    logs = []
    real = ngspice.Ngspice.command
    monkeypatch.setattr(ngspice.Ngspice, "command", lambda self, text: logs.append(real(self, text)) or logs[-1])
    (q1,) = held_states("sg13g2_dlhq_1", ("GATE",))[1:]
    sim = glitch_sim(setup, q1, 100e-12, 1.0)
    with Engine(kit, tmp_path / "work", None, jobs=1, progress=False) as eng:
        (got,) = eng.map(lambda s, r: [r.result(s) for _ in range(3)], [sim], "same deck")
        assert eng.loads == 1
    t = [g.analysis_s for g in got]
    assert all(g.measures == got[0].measures for g in got)
    totals = [ngspice.analysis_time(sim.name, None, log) for log in logs]
    assert len(totals) == 3 and totals[0] < totals[1] < totals[2] and min(t) > 0
    assert sum(t) == pytest.approx(totals[-1], rel=1e-12), (t, totals)


@pytest.mark.ngspice
def test_held_start_decks_give_their_batch_answer(kit, setup, tmp_path):
    """A held-start deck that stops at the crossing, one that runs its window without a flip
    and one that decides the state: the engine's answers equal `ngspice -b` on the same deck."""
    st = held_states("sg13g2_dlhq_1", ("GATE",))[1]
    with Engine(kit, tmp_path / "work", None, jobs=1, progress=False) as eng:
        (bias,) = eng.map(lambda _, sim: held_bias(setup, st, sim), [0], "held")
        sims = [held_glitch_sim(setup, st, bias, 300e-12, h, setup.held_window_s, d)
                for h, d in ((1.2, "crossing"), (0.5, "crossing"), (1.2, "state"))]
        (got,) = eng.map(lambda _, r: [r.result(s) for s in sims], [0], "held decks")
    assert len(sims[0].stops) == 2 and len(sims[2].stops) == 2  # crossing or back; flipped or back
    assert "t_cross" in got[0].measures and "t_cross" not in got[1].measures
    for sim, g in zip(sims, got):
        ref = run_batch(kit, sim, tmp_path / "batch" / sim.name)
        assert ref.measures == g.measures, sim.name
