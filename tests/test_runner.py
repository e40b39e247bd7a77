"""Deck rendering, the cache, and failures that must name their deck."""
from __future__ import annotations

import json
import re
import signal
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor

import pytest
from faults.full_disk import small_disk

from wunoise.kit.stimulus import held_states
from wunoise.noise.glitch import glitch_sim
from wunoise.sim.cache import Cache, deck_key
from wunoise.sim.decks import pwl, render, template
from wunoise.sim.engine import Engine
from wunoise.sim.ngspice import Sim, SimError, batch_text, run_batch


def test_render_fills_every_placeholder(setup):
    st = held_states("sg13g2_dlhq_1", ("GATE",))[0]
    sim = glitch_sim(setup, st, 200e-12, 0.9)
    assert "$" not in sim.deck
    assert ".subckt sg13g2_dlhq_1" in sim.deck
    assert f".temp {setup.temp:g}" in sim.deck and ".lib cornerMOSlv.lib mos_tt" in sim.deck
    # the base differs from the deck only in the altered source's PWL
    assert sim.base.replace("@ALTER@", sim.alter_pwl).split("\n")[1:] == sim.deck.split("\n")[1:]


def test_render_missing_placeholder_is_an_error():
    with pytest.raises(KeyError, match="glitch.sp needs a value"):
        render("glitch", title="x")
    with pytest.raises(FileNotFoundError, match="no deck template .*no_such_deck.sp"):
        template("no_such_deck")


def test_pwl_writes_plain_numbers():
    assert pwl([(0.0, 0.0), (1e-10, 1.2)]) == "0.000000e+00 0.000000 1.000000e-10 1.200000"


def test_cache_hit_miss_and_key(tmp_path):
    c = Cache(tmp_path)
    k = deck_key("deck A")
    assert k != deck_key("deck B") and k != deck_key("deck A", salt="kit2")
    assert c.get(k) is None and c.misses == 1
    c.put(k, {"measures": {"x": 1.0}})
    assert c.get(k) == {"measures": {"x": 1.0}} and c.hits == 1
    assert Cache(None).get(k) is None  # disabled cache never hits


def test_cache_write_error_leaves_no_entry(tmp_path, monkeypatch):
    c = Cache(tmp_path)
    k = deck_key("deck")
    small_disk(monkeypatch, tmp_path, 10)  # the disk is full after 10 bytes
    with pytest.raises(OSError, match=rf"cannot write {re.escape(str(tmp_path / k[:2] / k))}.json: No space left"):
        c.put(k, {"measures": {"x": 1.0}})
    monkeypatch.undo()
    assert c.get(k) is None
    assert not [p for p in tmp_path.rglob("*") if p.is_file()]


@pytest.mark.slow
def test_killed_writer_leaves_no_corrupt_entry(tmp_path):
    """Kill a process that is writing large entries; every entry left must parse whole."""
    script = textwrap.dedent(f"""
        from pathlib import Path
        from wunoise.sim.cache import Cache, deck_key
        c = Cache(Path({str(tmp_path)!r}))
        big = {{"measures": {{f"m{{i}}": float(i) for i in range(200000)}}}}
        i = 0
        while True:
            c.put(deck_key(str(i)), big)
            i += 1
    """)
    proc = subprocess.Popen([sys.executable, "-c", script])
    # until three entries are written, however long that takes: no wall limit (a writer that
    # dies first fails below)
    while proc.poll() is None and len(list(tmp_path.rglob("*.json"))) < 3:
        time.sleep(0.05)
    assert proc.poll() is None, f"the writer ended by itself (status {proc.returncode})"
    proc.send_signal(signal.SIGKILL)
    proc.wait()
    entries = list(tmp_path.rglob("*.json"))
    assert len(entries) >= 3
    for p in entries:
        assert len(json.loads(p.read_text())["measures"]) == 200000
    # a half-written temporary file may remain, but never under an entry's name
    assert all(p.name.startswith(".tmp-") for p in tmp_path.rglob("*") if p.is_file() and p.suffix != ".json")


BAD_DECK = """* bad deck
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
R1 vdd a 1k
R2 a 0 1k
.tran 5p 1n
.meas tran ok FIND v(a) AT=0.5n
.meas tran late FIND v(a) AT=2n
.end
"""


@pytest.mark.ngspice
def test_failed_measure_names_the_deck_batch(kit, tmp_path):
    sim = Sim("bad-deck-batch", BAD_DECK, ("ok", "late"))
    with pytest.raises(SimError, match="bad-deck-batch.*late"):
        run_batch(kit, sim, tmp_path / "d")
    assert (tmp_path / "d" / "deck.sp").read_text() == batch_text(sim)  # the deck in its count's .control block


@pytest.mark.ngspice
def test_failed_measure_names_the_deck_engine(engine):
    sim = Sim("bad-deck-engine", BAD_DECK, ("ok", "late"))
    with pytest.raises(SimError, match="bad-deck-engine.*late"):
        engine.map(lambda s, r: r.run(s), [sim], "bad")
    assert (engine.workdir / "failed" / f"bad-deck-engine-{sim.key[:10]}.sp").is_file()
    assert engine.cache.get(sim.key) is None  # nothing cached for a failure


@pytest.mark.ngspice
def test_engine_matches_batch_and_caches(kit, engine, tmp_path):
    good = BAD_DECK.replace("AT=2n", "AT=0.9n")
    sim = Sim("good", good, ("ok", "late"))
    (m1,) = engine.map(lambda s, r: r.run(s), [sim], "good")
    m2 = run_batch(kit, sim, tmp_path / "b").measures
    assert m1 == m2 and m1["ok"] == pytest.approx(0.6, abs=1e-6)
    before = engine.stats.sims
    engine.map(lambda s, r: r.run(s), [sim], "again")
    assert engine.stats.sims == before and engine.stats.hits == 1


@pytest.mark.ngspice
def test_two_engines_on_one_workdir_keep_their_own_decks(kit, tmp_path):
    """Two runs sharing out/ (e.g. a corner study beside a keeper sweep) each get their own
    ngspice folders: every result is its own deck's, and the folders go when an engine closes."""
    def deck(r_ohm: int) -> str:
        return BAD_DECK.replace("AT=2n", "AT=0.9n").replace("R2 a 0 1k", f"R2 a 0 {r_ohm}")

    sims = {r: [Sim(f"div-{r}-{i}", deck(r) + f"* {i}\n", ("ok",)) for i in range(12)] for r in (1000, 3000)}
    with Engine(kit, tmp_path / "work", None, jobs=2, progress=False) as a, \
            Engine(kit, tmp_path / "work", None, jobs=2, progress=False) as b:
        with ThreadPoolExecutor(2) as pool:
            fa = pool.submit(a.map, lambda s, r: r.run(s)["ok"], sims[1000], "a")
            fb = pool.submit(b.map, lambda s, r: r.run(s)["ok"], sims[3000], "b")
            got_a, got_b = fa.result(), fb.result()
        assert len({ng.folder for ng in a._workers + b._workers}) == len(a._workers) + len(b._workers)
    assert got_a == pytest.approx([0.6] * 12, abs=1e-6)  # 1.2 V * 1k / 2k
    assert got_b == pytest.approx([0.9] * 12, abs=1e-6)  # 1.2 V * 3k / 4k
    assert not list((tmp_path / "work").glob("worker-*"))


def test_a_breakpoint_stop_is_not_a_failure_but_a_lone_doanalyses_is():
    """After `stop when` ngspice reports the pause with whatever error text it kept (seen: an
    earlier circuit's convergence message); without the breakpoint's line that text fails."""
    from wunoise.sim.ngspice import parse_measures

    stopped = (" Reference value :  8.00000e-111 : condition met: stop  when v(q) < 0.6\n"
               "doAnalyses: Too many iterations without convergence\nrun simulation interrupted\n"
               "t_cross             =   5.07942e-10\n")
    assert parse_measures("d", None, stopped, ["t_cross"]) == {"t_cross": 5.07942e-10}
    failed = "doAnalyses: Too many iterations without convergence\nt_cross = 5.07942e-10\n"
    with pytest.raises(SimError, match="doAnalyses"):
        parse_measures("d", None, failed, ["t_cross"])
