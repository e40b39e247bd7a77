"""Bad input: a one-line `wunoise: error:` naming the file, or a failed check; never a traceback,
a silent default or a passing verdict on something that was not judged (issue 19)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pandas as pd
import pytest

from conftest import CASES, ROOT

from wunoise import cli
from wunoise.liberty import checks, noise_playback
from wunoise.liberty.noise_limits import noise_problems
from wunoise.liberty.writer import LibertyError

SAMPLE = ROOT / "samples" / "sg13g2_dlhq_1.lib"
# The sample's noise_immunity_low of GATE ends with these two rows (heights falling with width).
GATE_LOW_TAIL = '"0.589292", \\\n            "0.588146"'


def _planted(tmp_path: Path, name: str, old: str, new: str) -> Path:
    text = SAMPLE.read_text()
    assert text.count(old) == 1, old
    out = tmp_path / name
    out.write_text(text.replace(old, new))
    return out


def _cli(capsys, *argv: str) -> tuple[int, str]:
    rc = cli.main(list(argv))
    err = capsys.readouterr().err
    return rc, err


def _out_dir(tmp_path: Path) -> Path:
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(CASES / "widths_dlhq.csv", out / "widths.csv")
    return out


# --- 1. noise tables: finite, positive, within the rail, non-increasing in width ------------

def test_noise_limits_name_each_problem():
    w = [1e-11, 1e-10, 1e-9]
    assert noise_problems(w, [1.2, 0.9, 0.8], 1.2) == []
    assert "not finite" in noise_problems(w, [1.2, float("nan"), 0.8], 1.2)[0]
    assert "above the rail" in noise_problems(w, [1.3, 0.9, 0.8], 1.2)[0]
    assert "not positive" in noise_problems(w, [1.2, 0.9, 0.0], 1.2)[0]
    assert "rises with width" in noise_problems(w, [1.0, 0.9, 0.95], 1.2)[0]
    assert "widths not increasing" in noise_problems([1e-10, 1e-11, 1e-9], [1.2, 0.9, 0.8], 1.2)[0]
    # within the bisection's 1 mV a neighbour may sit higher
    assert noise_problems(w, [1.0, 0.9, 0.9005], 1.2) == []


@pytest.mark.slow
def test_check_liberty_passes_the_sample():
    result = checks.check_liberty([SAMPLE])
    assert result.ok, result.summary()


@pytest.mark.slow
@pytest.mark.parametrize("value, why", [("nan", "not finite"), ("1.5", "above the rail"),
                                         ("0.9", "rises with width"), ("-0.7", "not positive")])
def test_check_liberty_fails_on_a_bad_noise_value(tmp_path, value, why):
    bad = _planted(tmp_path, "bad.lib", GATE_LOW_TAIL, f'"0.589292", \\\n            "{value}"')
    result = checks.check_liberty([bad])
    assert not result.ok
    assert any(why in p and "sg13g2_dlhq_1/Q noise_immunity_low (GATE" in p for p in result.problems), \
        result.summary()


@pytest.mark.slow
def test_playback_refuses_a_nan_table(tmp_path, capsys):
    bad = _planted(tmp_path, "nan.lib", GATE_LOW_TAIL, '"0.589292", \\\n            "nan"')
    rc, err = _cli(capsys, "playback", "--out", str(_out_dir(tmp_path)), "--lib", str(bad),
                   "--cells", "sg13g2_dlhq_1", "--quiet")
    assert rc == 2
    assert re.fullmatch(r"wunoise: error: \S*nan\.lib: sg13g2_dlhq_1/Q noise_immunity_low \(GATE .*not finite.*\n",
                        err), err


def test_playback_verdict_fails_on_a_row_it_cannot_judge():
    row = dict(cell="c", pin="p", state="s", width_ns=0.1, table_v=0.8, direct_v=0.8, err_pct=0.0,
               over_mv=0.0, status="flips", governs=True)
    assert noise_playback.playback_verdict(pd.DataFrame([row])).ok
    verdict = noise_playback.playback_verdict(pd.DataFrame([row, {**row, "width_ns": 0.2, "err_pct": None}]))
    assert not verdict.ok and "0.2 ns" in verdict.problems[0]
    verdict = noise_playback.playback_verdict(pd.DataFrame([row, {**row, "width_ns": 0.3, "over_mv": None}]))
    assert not verdict.ok and "0.3 ns" in verdict.problems[0]
    assert not noise_playback.playback_verdict(pd.DataFrame([{**row, "governs": False}])).ok
    without = noise_playback.playback_verdict(pd.DataFrame([row]).drop(columns=["over_mv"]))
    assert not without.ok and "without over_mv" in without.problems[0]


# --- 2. playback --netlist: a variant that would be dropped is an error naming the file ------

def _variant(kit, tmp_path: Path, kind: str) -> Path:
    from wunoise.kit.netlist import read_cells

    path = tmp_path / f"{kind}.sp"
    if kind == "empty":
        path.write_text("")
    elif kind == "no_ends":  # the kit's dlhq_1 with its .ends cut off
        text = read_cells(kit, ["sg13g2_dlhq_1"])["sg13g2_dlhq_1"].text
        path.write_text(re.sub(r"^\.ends.*$", "", text, flags=re.M | re.I))
    else:  # a subckt of the kit that is not a cell played back
        path.write_text(read_cells(kit, ["sg13g2_inv_1"])["sg13g2_inv_1"].text)
    return path


@pytest.mark.slow
@pytest.mark.parametrize("kind, message", [("empty", "no .subckt in the file"),
                                           ("no_ends", ":1: .subckt sg13g2_dlhq_1 has no matching .ends"),
                                           ("other", "subckt sg13g2_inv_1 is not one of the cells played back")])
def test_playback_netlist_that_would_be_dropped_is_an_error(kit, tmp_path, capsys, kind, message):
    path = _variant(kit, tmp_path, kind)
    rc, err = _cli(capsys, "playback", "--out", str(_out_dir(tmp_path)), "--lib", str(SAMPLE),
                   "--netlist", str(path), "--cells", "sg13g2_dlhq_1", "--quiet")
    assert rc == 2
    assert err.startswith(f"wunoise: error: {path}") and message in err, err
    assert len(err.splitlines()) == 1


# --- 7. tracebacks become one line naming the file (and line) --------------------------------

@pytest.mark.slow
def test_playback_malformed_lib_names_file_and_line(tmp_path, capsys):
    bad = tmp_path / "broken.lib"
    bad.write_text(SAMPLE.read_text().replace("  cell (", "  cell ", 1))
    rc, err = _cli(capsys, "playback", "--out", str(_out_dir(tmp_path)), "--lib", str(bad),
                   "--cells", "sg13g2_dlhq_1", "--quiet")
    assert rc == 2 and re.fullmatch(rf"wunoise: error: {re.escape(str(bad))}:\d+: not readable Liberty: Error on line \d+.*\n",
                                    err), err


@pytest.mark.slow
def test_playback_lib_without_the_cell(tmp_path, capsys):
    out = _out_dir(tmp_path)  # playback reads its widths off the library's own tables
    rc, err = _cli(capsys, "playback", "--out", str(out), "--lib", str(SAMPLE), "--cells", "sg13g2_dfrbp_2",
                   "--quiet")
    assert rc == 2 and re.fullmatch(rf"wunoise: error: {re.escape(str(SAMPLE))} has no noise_immunity_\w+ table "
                                    r"for sg13g2_dfrbp_2/\w+\n", err), err


@pytest.mark.slow
def test_non_numeric_table_value_names_file_and_line(tmp_path, capsys):
    bad = _planted(tmp_path, "abc.lib", GATE_LOW_TAIL, '"0.589292", \\\n            "abc"')
    line = next(k for k, t in enumerate(bad.read_text().splitlines(), 1) if '"abc"' in t)
    with pytest.raises(LibertyError, match=rf"abc\.lib:{line}: sg13g2_dlhq_1/Q noise_immunity_low"):
        checks.read_tables(bad)
    rc, err = _cli(capsys, "playback", "--out", str(_out_dir(tmp_path)), "--lib", str(bad),
                   "--cells", "sg13g2_dlhq_1", "--quiet")
    assert rc == 2 and f"abc.lib:{line}:" in err and len(err.splitlines()) == 1, err


def test_sta_not_on_path(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    rc, err = _cli(capsys, "check-liberty", str(SAMPLE))
    assert rc == 2 and err == "wunoise: error: sta not on PATH\n"
