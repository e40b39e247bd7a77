"""The noise tables' own gates, each side of each limit, on hand-made tables (no ngspice run):
what a table may hold (liberty/noise_limits.py) and the playback verdict
(liberty/noise_playback.py), one pin failing among many, and their inputs garbled.

| constant | file | what it judges | at the limit | tests (inside / past, each side) |
|---|---|---|---|---|
| RISE_SLACK_V (1 mV) | liberty/noise_limits.py | a height rising with width, in the first and the last interval | exclusive: a rise of exactly 1 mV is allowed | test_rise_slack_each_interval |
| RAIL_SLACK_V (1 uV) | liberty/noise_limits.py | a height above VDD (in a list and in a Liberty read back) | inclusive | test_rail_slack, test_rail_slack_in_a_liberty_read_back |
| (rule) height > 0 | liberty/noise_limits.py | a height not positive | 0 fails | test_heights_positive_and_finite |
| (rule) height finite | liberty/noise_limits.py | NaN, +-inf | n/a | test_heights_positive_and_finite |
| (rule) widths finite, > 0, increasing | liberty/noise_limits.py | each width; each neighbour pair | equal neighbours fail | test_widths_finite_positive_increasing |
| (rule) one height per width | liberty/noise_limits.py | the lengths | n/a | test_lengths_must_match |
| PLAYBACK_TOL_PCT (2 %) | liberty/noise_playback.py playback_verdict | each governing row's err_pct: table too high and too low, for each status (flips; table at the rail, direct flips; table finite, direct immune; both immune) | inclusive; err_pct is rounded to 0.001 % (the table's 6 digits and the direct 1 uV give ~2e-4 %), so just past is 2.001 % | test_playback_tolerance_each_side_of_each_status, test_one_pin_too_high_and_one_too_low_among_many |
| TOL_V (1 mV) | liberty/noise_playback.py _judge | a table value at the ceiling less TOL_V counts as the rail | inclusive | test_table_at_the_rail_within_tol_v |

Garbled inputs: a curves.csv with a non-number, a lost row (on the grid and off it) or a
garbled static_fits.csv, given to the Liberty and rules stages or to noise_tables: a one-line
error naming the file (test_garbled_curves_*).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from wunoise import cli
from wunoise.files import InputError
from wunoise.kit.stimulus import held_states
from wunoise.liberty import noise_playback
from wunoise.liberty.noise_limits import RAIL_SLACK_V, RISE_SLACK_V, noise_problems
from wunoise.liberty.noise_playback import PLAYBACK_TOL_PCT, compare_tables, playback_verdict
from wunoise.liberty.writer import LibraryContext, LibertyError, library_name, noise_tables, write_libraries
from wunoise.noise.bisection import TOL_V

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_inputs as synthetic  # noqa: E402

W = [1e-11, 1e-10, 1e-9, 1e-8]
VDD = 1.2


# --- noise_limits ---------------------------------------------------------------------------------

def test_gate_values_are_the_documented_ones():
    assert (RISE_SLACK_V, RAIL_SLACK_V, PLAYBACK_TOL_PCT, TOL_V) == (1e-3, 1e-6, 2.0, 1e-3)


@pytest.mark.parametrize("k", [0, 2], ids=["first interval", "last interval"])
def test_rise_slack_each_interval(k):
    h = [1.0, 0.9, 0.8, 0.7]
    for rise, ok in ((RISE_SLACK_V, True), (RISE_SLACK_V * (1 - 1e-6), True), (RISE_SLACK_V * (1 + 1e-6), False)):
        hs = list(h)
        hs[k + 1] = hs[k] + rise
        problems = noise_problems(W, hs, VDD)
        assert (problems == []) is ok, (rise, problems)
        if not ok:
            assert problems == [f"height rises with width: {hs[k]:g} V to {hs[k + 1]:g} V at {W[k + 1]:g} s"]
    assert noise_problems(W, [1.0, 1.0, 1.0, 1.0], VDD) == []  # flat: not rising


@pytest.mark.parametrize("k", [0, 3], ids=["first", "last"])
def test_rail_slack(k):
    for over, ok in ((RAIL_SLACK_V, True), (RAIL_SLACK_V * (1 - 1e-3), True), (RAIL_SLACK_V * (1 + 1e-3), False)):
        hs = [VDD] * 4
        hs[k] = VDD + over
        if k == 3:
            hs = [VDD + over] * 4  # the last one over the rail: all of them (non-increasing)
        problems = noise_problems(W, hs, VDD)
        assert (problems == []) is ok, (over, problems)
        if not ok:
            assert "above the rail VDD = 1.2 V" in problems[0]


def test_heights_positive_and_finite():
    for bad, why in ((0.0, "not positive"), (-1e-9, "not positive"), (float("nan"), "not finite"),
                     (float("inf"), "not finite"), (-float("inf"), "not finite")):
        for k in (0, 3):
            hs = [0.9, 0.8, 0.7, 0.6]
            hs[k] = bad
            if k == 0 and why == "not positive":
                hs = [bad] * 4  # keeps the table non-increasing: only the sign is wrong
            problems = noise_problems(W, hs, VDD)
            assert any(why in p for p in problems), (bad, k, problems)
    assert noise_problems(W, [1e-9] * 4, VDD) == []  # just above zero: a height


def test_widths_finite_positive_increasing():
    h = [0.9, 0.8, 0.7, 0.6]
    for bad in (0.0, -1e-12, float("nan"), float("inf")):
        for k in (0, 3):
            w = list(W)
            w[k] = bad
            assert any("width not finite and positive" in p for p in noise_problems(w, h, VDD)), (bad, k)
    for k in (0, 2):
        w = list(W)
        w[k + 1] = w[k]  # equal neighbours: not increasing
        assert any("widths not increasing" in p for p in noise_problems(w, h, VDD))
        w[k + 1] = w[k] * (1 + 1e-12)  # just wider: increasing
        assert noise_problems(w, h, VDD) == []


def test_lengths_must_match():
    assert noise_problems([], [], VDD) == ["0 widths against 0 heights"]
    assert noise_problems(W, [0.9, 0.8, 0.7], VDD) == ["4 widths against 3 heights"]
    assert noise_problems(W[:3], [0.9, 0.8, 0.7, 0.6], VDD) == ["3 widths against 4 heights"]


# --- playback: tables written and read back, direct heights made up around them -------------------

CELLS = ["sg13g2_dlhq_1", "sg13g2_dfrbp_2"]
STATES = [st for c in CELLS for st in held_states(c)]


def curves_frame(top_v: dict[tuple[str, str], float] | None = None) -> pd.DataFrame:
    """synthetic.curves for CELLS; top_v sets (pin, state) of dlhq_1 at the narrowest width."""
    df = synthetic.curves(CELLS, VDD)
    for (pin, state), h in (top_v or {}).items():
        sel = (df.cell == "sg13g2_dlhq_1") & (df.pin == pin) & (df.state == state) & (df.width_ns == df.width_ns.min())
        df.loc[sel, ["height_v", "immune_within_rail"]] = [h, False]
    return df


def lib_of(setup, folder: Path, curves: pd.DataFrame) -> Path:
    h = setup.header
    ctx = LibraryContext(h, setup.c_load_f, library_name(h, "typ"))
    tables = noise_tables(curves, VDD)
    return write_libraries(folder, ctx, CELLS, {c: synthetic.timing(c, h) for c in CELLS}, tables, "merged.lib")[-1]


def direct_frame(lib: Path, errs: dict[tuple[str, str, str, float], float | None] | None = None) -> pd.DataFrame:
    """Every state at three widths off each table's grid: the governing (first) state's direct
    height makes the table err by a spread within -1.9 % (below the truth) and +0.1 % (above it by
    at most 0.6 mV, inside the 1 mV a bound allows), the others 5 % higher; errs sets
    (pin, state, polarity, width_ns) to err % (None: immune directly), the state's direct height
    the lowest at that point."""
    tables = noise_playback.read_noise(lib, VDD)
    spread = [-1.9, -1.0, 0.0, 0.1, -0.5]
    rows, k = [], 0
    for (cell, pin, pol), t in sorted(tables.items()):
        states = [st for st in STATES if (st.cell, st.pin, st.polarity) == (cell, pin, pol)]
        for w in noise_playback.playback_widths(list(t.widths_s), 0, 0)[:3]:
            w_ns = round(w * 1e9, 6)
            tv = round(t.at(w), 6)
            planted = {st.state: e for (p, s, q, x), e in (errs or {}).items()
                       for st in states if (p, s, q) == (pin, st.state, pol) and x == w_ns}
            base = tv / (1 + spread[k % len(spread)] / 100)
            k += 1
            for n, st in enumerate(states):
                if tv >= VDD - TOL_V:
                    direct = None  # the table says immune: so is every state, but for a planted one
                else:
                    direct = base if n == 0 else base * 1.05
                if planted:
                    direct = None if direct is None else max(direct, tv * 1.1)
                    if st.state in planted:
                        e = planted[st.state]
                        direct = None if e is None else tv / (1 + e / 100)
                rows.append({"cell": cell, "pin": pin, "polarity": pol, "state": st.state, "width_ns": w_ns,
                             "direct_v": None if direct is None else round(direct, 6), "ceiling_v": VDD})
    return pd.DataFrame(rows)


@pytest.fixture(scope="module")
def lib(setup, tmp_path_factory):
    return lib_of(setup, tmp_path_factory.mktemp("gates_lib"), curves_frame())


def _w(lib: Path, cell: str, pin: str, pol: str, k: int = 1) -> float:
    t = noise_playback.read_noise(lib, VDD)[(cell, pin, pol)]
    return round(noise_playback.playback_widths(list(t.widths_s), 0, 0)[k] * 1e9, 6)


def test_every_row_within_the_spread_passes(lib, setup):
    df = compare_tables(lib, direct_frame(lib), setup)
    verdict = playback_verdict(df)
    assert verdict.ok, verdict.problems
    assert set(df[df.governs].status) == {"flips", "both immune"}
    assert df[df.governs].err_pct.abs().max() == pytest.approx(1.9, abs=2e-3)


def test_one_pin_too_high_and_one_too_low_among_many(lib, setup):
    """dlhq_1 GATE's table 2.1 % high at one point, dfrbp_2 CLK's 2.1 % low at one point, every
    other point within 1.9 %: both fail, each named, nothing else."""
    gate_w, clk_w = _w(lib, "sg13g2_dlhq_1", "GATE", "low"), _w(lib, "sg13g2_dfrbp_2", "CLK", "high", 2)
    df = compare_tables(lib, direct_frame(lib, {("GATE", "q1", "low", gate_w): 2.1,
                                                ("CLK", "q0_clk1", "high", clk_w): -2.1}), setup)
    verdict = playback_verdict(df)
    assert not verdict.ok and len(verdict.problems) == 2, verdict.problems
    assert verdict.problems[0].startswith(f"sg13g2_dfrbp_2/CLK/q0_clk1 at {clk_w} ns") and "-2.1 %" in verdict.problems[0]
    assert verdict.problems[1].startswith(f"sg13g2_dlhq_1/GATE/q1 at {gate_w} ns") and "2.1 %" in verdict.problems[1]


def test_governing_state_of_frames_joined_with_repeated_labels(lib, setup):
    """Direct heights joined from two runs (their row labels repeat): the governing row at each
    point is the lowest state of that point, as with one frame, never a row of another point
    that shares its label."""
    d = direct_frame(lib)
    one = compare_tables(lib, d, setup)
    halves = pd.concat([d.iloc[: len(d) // 2], d.iloc[len(d) // 2:].reset_index(drop=True)])
    assert halves.index.duplicated().any()
    joined = compare_tables(lib, halves, setup)
    assert joined.governs.sum() == one.governs.sum()
    assert joined.governs.tolist() == one.governs.tolist()
    assert playback_verdict(joined).ok and playback_verdict(one).ok


# (pin, state, polarity) of each status: a finite table (dlhq_1 GATE low) and one at the rail
# (dfrbp_2 D: every state immune in the curves)
FINITE = ("GATE", "q0", "low", "sg13g2_dlhq_1")
RAIL = ("D", "q1_clk1", "high", "sg13g2_dfrbp_2")


@pytest.mark.parametrize("err, ok", [(-2.0, True), (-1.999, True), (-2.001, False)])
def test_playback_tolerance_each_side_of_each_status(lib, setup, tmp_path, err, ok):
    """The table below the truth (the safe side), where PLAYBACK_TOL_PCT alone decides: flips,
    the table err % below the direct height; table finite, every state immune: the error against
    the ceiling. Above the truth the bound (TOL_V) decides first: test_table_above_the_truth_*;
    PLAYBACK_TOL_PCT above it only on heights under 50 mV: test_two_percent_above_on_a_small_height."""
    pin, state, pol, cell = FINITE
    w = _w(lib, cell, pin, pol)
    df = compare_tables(lib, direct_frame(lib, {(pin, state, pol, w): err}), setup)
    row = df[(df.pin == pin) & (df.state == state) & (df.width_ns == w)].iloc[0]
    assert row.governs and row.status == "flips" and row.err_pct == pytest.approx(err, abs=1e-9)
    assert playback_verdict(df).ok is ok
    if err < 0:  # table finite, every state immune: a table value err % below the ceiling
        top = round(VDD * (1 + err / 100), 6)  # the written value: the flipping height less TOL_V
        finite_top = lib_of(setup, tmp_path, curves_frame({("GATE", "q0"): top + TOL_V, ("GATE", "q1"): top + 0.002}))
        w0 = 0.01  # the narrowest width, where the table holds `top`
        d = direct_frame(finite_top)
        d = pd.concat([d, pd.DataFrame([{"cell": "sg13g2_dlhq_1", "pin": "GATE", "polarity": "low", "state": s,
                                         "width_ns": w0, "direct_v": None, "ceiling_v": VDD} for s in ("q0", "q1")])])
        df = compare_tables(finite_top, d, setup)
        row = df[(df.pin == "GATE") & (df.width_ns == w0) & df.governs].iloc[0]
        assert row.status == "table finite, immune" and row.err_pct == pytest.approx(err, abs=1e-3)
        assert playback_verdict(df).ok is ok
    # both immune: no error at all
    assert (df[df.status == "both immune"].err_pct == 0).all() and (df.status == "both immune").any()


def test_table_at_the_rail_within_tol_v(setup):
    """A table value TOL_V below the ceiling is the rail (inclusive), just lower is finite."""
    base = {"cell": "c", "pin": "p", "polarity": "low", "state": "s", "width_ns": 0.1, "direct_v": None,
            "ceiling_v": 1.25}
    for table_v, status in ((1.25 - TOL_V, "both immune"), (1.25 - TOL_V * (1 + 1e-6), "table finite, immune")):
        df = noise_playback._judge(pd.DataFrame([base | {"table_v": table_v}]), 1.25)
        assert df.status.iloc[0] == status


# --- garbled inputs: one line naming the file -------------------------------------------------------

def _study_folder(tmp_path: Path, setup, curves: pd.DataFrame) -> Path:
    """An out folder as the stages before the Liberty leave it, for dlhq_1 (made-up values)."""
    from wunoise.timing import accuracy
    from wunoise.timing.characterise import write_timing

    synthetic.write_curves(tmp_path, curves)
    write_timing(synthetic.timing("sg13g2_dlhq_1", setup.header), tmp_path / "timing" / "sg13g2_dlhq_1.json")
    vs_kit = pd.DataFrame([{"cell": "sg13g2_dlhq_1", "arc": "GATE->Q rising_edge", "table": "cell_rise", "i": 0, "j": 0,
                            "ours": 0.11, "shipped": 0.1, "rel_err": 0.1}])
    vs_kit.to_csv(tmp_path / "timing_vs_shipped.csv", index=False)
    accuracy.table_accuracy(vs_kit, {}, 0.25).to_csv(tmp_path / "kit_accuracy.csv", index=False)
    return tmp_path


@pytest.mark.slow
def test_the_study_folder_makes_a_library(setup, tmp_path, capsys):
    """The folder the garbled cases below start from is whole: its Liberty is written."""
    rc, err = _liberty_cli(capsys, _study_folder(tmp_path, setup, _dlhq_curves()))
    assert rc == 0 and err == ""


def _liberty_cli(capsys, folder: Path) -> tuple[int, str]:
    rc = cli.main(["liberty", "--out", str(folder), "--cells", "sg13g2_dlhq_1"])
    return rc, capsys.readouterr().err


def _dlhq_curves() -> pd.DataFrame:
    return synthetic.curves(["sg13g2_dlhq_1"], VDD).astype({"height_v": object})


@pytest.mark.slow
def test_garbled_curves_non_number(setup, tmp_path, capsys):
    df = _dlhq_curves()
    k = int(np.flatnonzero((df.pin == "GATE").to_numpy())[3])
    df.loc[k, "height_v"] = "0.8x"
    folder = _study_folder(tmp_path, setup, df)
    rc, err = _liberty_cli(capsys, folder)
    assert rc == 2 and err == f"wunoise: error: {folder / 'curves.csv'} row {k + 1}: height_v '0.8x' is not a number\n"
    # noise_tables on such a frame (read without the checks) refuses it too, naming its source
    with pytest.raises(LibertyError, match=r"^my.csv: sg13g2_dlhq_1/GATE/q\d: height_v '0.8x' is not a number$"):
        noise_tables(pd.read_csv(folder / "curves.csv"), VDD, source="my.csv")


@pytest.mark.slow
def test_garbled_curves_lost_row_on_the_grid(setup, tmp_path, capsys):
    df = _dlhq_curves()
    lost = df[(df.pin == "GATE") & (df.state == "q1")].index[4]
    w = df.loc[lost, "width_ns"]
    folder = _study_folder(tmp_path, setup, df.drop(index=lost))
    rc, err = _liberty_cli(capsys, folder)
    assert rc == 2 and err == (f"wunoise: error: {folder / 'curves.csv'}: the curve of sg13g2_dlhq_1 GATE q1 lacks the "
                               f"grid width {w:g} ns (of {folder / 'widths.csv'})\n"), err


@pytest.mark.slow
def test_garbled_curves_lost_row_off_the_grid(setup, tmp_path, capsys):
    """A width beyond the log grid (an extension) that one state of the table lost."""
    df = _dlhq_curves()
    wide = df[df.pin == "GATE"].assign(width_ns=4.0, height_v=lambda d: d.height_v.astype(float) - 0.001)
    wide = wide.drop_duplicates("state")
    df = pd.concat([df, wide[wide.state == "q0"]], ignore_index=True)  # q1 lost its 4 ns row
    folder = _study_folder(tmp_path, setup, df)
    rc, err = _liberty_cli(capsys, folder)
    assert rc == 2 and err == (f"wunoise: error: {folder / 'curves.csv'}: sg13g2_dlhq_1/GATE noise_immunity_low: its "
                               "held states were bisected at different widths\n"), err


@pytest.mark.slow
def test_garbled_static_fits(setup, tmp_path, capsys):
    folder = _study_folder(tmp_path, setup, _dlhq_curves())
    pd.DataFrame([{"cell": "sg13g2_dlhq_1", "pin": "GATE", "polarity": "low", "state": "q0", "static_v": 0.589,
                   "widest_ns": 1.0, "widest_v": "0.6?", "flat": False, "gap_mv": 11.0}]
                 ).to_csv(folder / "static_fits.csv", index=False)
    rc, err = _liberty_cli(capsys, folder)
    assert rc == 2 and err == f"wunoise: error: {folder / 'static_fits.csv'} row 1: widest_v '0.6?' is not a number\n"


@pytest.mark.slow
def test_garbled_curves_stop_the_rules_before_any_sweep(setup, tmp_path, monkeypatch):
    from wunoise.flows import study
    from wunoise.flows.study import StudyConfig, run_rules

    def no_engine(*args, **kwargs):
        raise AssertionError("the device sweeps started on a garbled curves.csv")
    monkeypatch.setattr(study, "make_engine", no_engine)

    df = _dlhq_curves()
    df = df.astype({"width_ns": object})
    df.loc[0, "width_ns"] = "abc"
    folder = _study_folder(tmp_path, setup, df)
    cfg = StudyConfig(out=folder, cells=("sg13g2_dlhq_1",), progress=False, jobs=1)
    with pytest.raises(InputError, match=r"curves.csv row 1: width_ns 'abc' is not a number"):
        run_rules(cfg)
    assert not (folder / "devices.csv").exists()


@pytest.mark.parametrize("over_mv, ok", [(1.0, True), (0.999, True), (1.001, False)])
def test_table_above_the_truth_by_tol_v_each_status(lib, setup, over_mv, ok):
    """A table is a bound: its reading may stand above the direct height by the bisection's
    resolution (1 mV, inclusive) and no more, whether the table is finite (flips) or holds the
    rail while a state flips below it."""
    for pin, state, pol, cell, status in (FINITE + ("flips",), RAIL + ("table rail, flips",)):
        w = _w(lib, cell, pin, pol)
        tv = round(noise_playback.read_noise(lib, VDD)[(cell, pin, pol)].at(w * 1e-9), 6)
        err = 100 * (tv / (tv - over_mv * 1e-3) - 1)  # the direct height over_mv below the reading
        assert abs(err) < PLAYBACK_TOL_PCT  # within 2 %: only the bound can fail it
        df = compare_tables(lib, direct_frame(lib, {(pin, state, pol, w): err}), setup)
        row = df[(df.pin == pin) & (df.state == state) & (df.width_ns == w)].iloc[0]
        assert row.governs and row.status == status and row.over_mv == pytest.approx(over_mv, abs=1e-3)
        verdict = playback_verdict(df)
        assert verdict.ok is ok, verdict.problems
        if not ok:
            (line,) = verdict.problems
            assert line.startswith(f"{cell}/{pin}/{state} at {w} ns") and "mV above the truth" in line


@pytest.mark.parametrize("err, ok", [(2.0, True), (2.001, False)])
def test_two_percent_above_on_a_small_height(err, ok):
    """Above the truth on a 40 mV height, 2 % is 0.8 mV: inside the bound, so PLAYBACK_TOL_PCT
    decides (2.000 % passes, 2.001 % fails)."""
    direct = 0.04
    df = pd.DataFrame([{"cell": "c", "pin": "p", "state": "s", "width_ns": 0.1, "table_v": direct * (1 + err / 100),
                        "direct_v": direct, "err_pct": err, "over_mv": round(10 * direct * err, 3), "status": "flips",
                        "governs": True}])
    assert df.over_mv.iloc[0] < 1.0
    assert playback_verdict(df).ok is ok

