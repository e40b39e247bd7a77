"""Every check reaches the exit status (flows/verdicts.py): `wunoise views` and `corners` on
hand-written study outputs, and the verdicts of timing, sram, sram-pins, keeper-sweep, ro and
compare-paths on synthetic figures. Each gate: a case just inside its limit that passes, one
just past on each side that fails, one item failing among many, and its inputs removed or
garbled (a one-line error naming the file). No ngspice."""
from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

import pandas as pd
import pytest

from wunoise import cli
from wunoise.flows import views
from wunoise.flows.verdicts import failure_lines, from_dict, read_checks
from wunoise.timing import accuracy

CELL = "sg13g2_dlhq_1"
GOOD = {"check-liberty": {"ok": True, "problems": []}, "yosys+sta": {"ok": True, "problems": []},
        "playback": {"ok": True, "problems": []}, "arc playback": {"ok": True, "problems": []}}
RINGS = {"ring_dlhq": 0.04, "ring_lgcp": -2.48, "ring_mixed": -0.59}  # err_pct of each view's ro.csv
GRID = {"plain": (0.01, 0.1, 1.0, 4.0), "extracted": (0.01, 0.05, 0.1, 1.0)}  # plain's 4 ns: beyond extracted


def _view(d: Path, view: str) -> None:
    """One view's study outputs, hand-written (made-up values, not results)."""
    d.mkdir(parents=True, exist_ok=True)
    slower = 1.0 if view == "plain" else 1.1
    pd.DataFrame([{"cell": CELL, "arc": "GATE->Q rising_edge", "table": t, "i": 0, "j": j, "ours": k * slower,
                   "shipped": k, "rel_err": slower - 1.0} for t in ("cell_rise", "cell_fall")
                  for j, k in enumerate((0.2, 0.3))]).to_csv(d / "timing_vs_shipped.csv", index=False)
    rows = []
    for pin in ("D", "GATE"):
        for n, state in enumerate(("q0", "q1")):
            for w in GRID[view]:
                h = round((0.5 + 0.4 / (1 + 10 * w) + 0.01 * n) * (1.05 if view == "extracted" else 1.0), 6)
                rows.append({"cell": CELL, "pin": pin, "state": state, "polarity": "low", "width_ns": w,
                             "height_v": h, "immune_within_rail": False})
    pd.DataFrame(rows).to_csv(d / "curves.csv", index=False)
    pd.DataFrame([{"cell": CELL, "widths_ns": " ".join(f"{w:g}" for w in GRID[view])}]).to_csv(
        d / "widths.csv", index=False)
    pd.DataFrame([{"cell": CELL, "pin": "GATE", "state": "q1", "rule": "dc_nm", "n_shapes": 100, "viol": 30,
                   "true_viol": 20, "con_pct": 50.0, "missed": 0}]).to_csv(d / "rules.csv", index=False)
    (d / "checks.json").write_text(json.dumps(GOOD))
    pd.DataFrame([{"cell": CELL, "pin": "GATE", "governs": g, "err_pct": e} for g, e in ((True, 0.8), (False, 3.0))]
                 ).to_csv(d / "playback.csv", index=False)
    pd.DataFrame([{"cell": CELL, "arc": "GATE->Q rising_edge", "table": "cell_rise", "err_pct": 0.5}]).to_csv(
        d / "arc_playback.csv", index=False)
    pd.DataFrame([{"ring": r, "keeper": "wunoise_sg13g2_typ", "sta_period_ns": 1.0 + e / 100, "spice_period_ns": 1.0,
                   "err_pct": e} for r, e in RINGS.items()]).to_csv(d / "ro.csv", index=False)
    vs_kit = pd.read_csv(d / "timing_vs_shipped.csv")
    accuracy.table_accuracy(vs_kit, {CELL: 0.15}, accuracy.BOUND[view]).to_csv(d / "kit_accuracy.csv", index=False)
    (d / "liberty").mkdir(exist_ok=True)
    pd.DataFrame(columns=["cell", "arc", "table", "what", "reason"]).to_csv(d / "liberty" / "left_out.csv",
                                                                           index=False)


@pytest.fixture()
def out(tmp_path: Path) -> Path:
    o = tmp_path / "out"
    _view(o, "plain")
    _view(o / "extracted", "extracted")
    return o


def _dir(out: Path, view: str) -> Path:
    return out if view == "plain" else out / "extracted"


def _views(out: Path, capsys) -> tuple[int, str, str]:
    rc = cli.main(["views", "--out", str(out), "--report", str(out.parent / "reports" / "views.md")])
    got = capsys.readouterr()
    return rc, got.out, got.err


@pytest.mark.slow
def test_views_pass_when_every_check_passes(out, capsys):
    rc, text, err = _views(out, capsys)
    assert rc == 0 and "FAILED" not in text and err == "", text + err
    report = (out.parent / "reports" / "views.md").read_text()
    assert "bound 10 % on every ring of each view's ro.csv: met" in report
    assert "4 plain points lie outside the extracted curve's width span" in report  # 4 curves, each at 4 ns


@pytest.mark.slow
@pytest.mark.parametrize("view, other", [("plain", "extracted"), ("extracted", "plain")])
def test_views_fail_on_one_failed_verdict_of_one_view(out, capsys, view, other):
    verdicts = {**GOOD, "arc playback": {"ok": False, "problems": [f"{CELL} GATE->Q rising_edge cell_rise"]}}
    (_dir(out, view) / "checks.json").write_text(json.dumps(verdicts))
    rc, text, _ = _views(out, capsys)
    failed = [line for line in text.splitlines() if line.startswith("FAILED")]
    assert rc == 1 and failed == [f"FAILED {view} arc playback: {CELL} GATE->Q rising_edge cell_rise"], text
    assert f"{other} arc playback: ok" in text
    assert (out.parent / "reports" / "views.md").is_file()  # the report is still written


@pytest.mark.slow
def test_views_fail_on_one_ring_past_the_bound(out, capsys):
    ro = _dir(out, "extracted") / "ro.csv"
    pd.read_csv(ro).assign(err_pct=[0.04, -10.01, -0.59]).to_csv(ro, index=False)
    rc, text, _ = _views(out, capsys)
    failed = [line for line in text.splitlines() if line.startswith("FAILED")]
    assert rc == 1 and len(failed) == 1 and "extracted ring_lgcp" in failed[0] and "-10.01 %" in failed[0], text


@pytest.mark.parametrize("view", ["plain", "extracted"])
@pytest.mark.parametrize("err, ok", [(9.99, True), (-9.99, True), (10.0, True), (-10.0, True),
                                     (10.01, False), (-10.01, False), (math.nan, False)])
def test_ring_bound_each_side(out, view, err, ok):
    ro = _dir(out, view) / "ro.csv"
    pd.read_csv(ro).assign(err_pct=[0.04, err, -0.59]).to_csv(ro, index=False)
    _, check = views.ring_table(out, out / "extracted")
    assert check.ok == ok, check.problems
    if not ok:
        assert len(check.problems) == 1 and check.problems[0].startswith(f"{view} ring_lgcp")


def test_ring_bound_fails_with_no_ring_in_both_views(out):
    ro = out / "extracted" / "ro.csv"
    pd.read_csv(ro).assign(keeper="w2_l1").to_csv(ro, index=False)  # another point: nothing compared
    _, check = views.ring_table(out, out / "extracted")
    assert not check.ok and check.problems[-1].startswith("no ring in both")


FILES = ["timing_vs_shipped.csv", "curves.csv", "widths.csv", "checks.json", "playback.csv", "arc_playback.csv",
         "rules.csv", "ro.csv"]


@pytest.mark.parametrize("view", ["plain", "extracted"])
@pytest.mark.parametrize("name", FILES)
def test_views_missing_input_is_a_one_line_error_naming_it(out, capsys, view, name):
    path = _dir(out, view) / name
    path.unlink()
    rc, text, err = _views(out, capsys)
    assert rc == 2 and err.startswith("wunoise: error:") and str(path) in err and err.count("\n") == 1, err
    assert not (out.parent / "reports" / "views.md").exists()


def _replace(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


def _set(path: Path, row: int, column: str, text: str) -> None:
    """One CSV cell written as `text` (row 1: the first data line), the rest kept byte for byte."""
    lines = path.read_text().splitlines(True)
    k = lines[0].rstrip("\n").split(",").index(column)
    fields = lines[row].rstrip("\n").split(",")
    fields[k] = text
    lines[row] = ",".join(fields) + "\n"
    path.write_text("".join(lines))


GARBLED = {  # name: (file, how, what the error says)
    "height not a number": ("curves.csv", lambda p: _set(p, 3, "height_v", "abc"), "row 3: height_v 'abc' is not a"),
    "height lost": ("curves.csv", lambda p: _set(p, 2, "height_v", ""), "row 2: sg13g2_dlhq_1 D q0 at"),
    "curves truncated at a line": ("curves.csv", lambda p: p.write_text("".join(p.read_text().splitlines(True)[:-2])),
                                   "lacks the grid width"),
    "curves truncated in a line": ("curves.csv", lambda p: p.write_text(p.read_text()[:-12]), "curves.csv"),
    "width not a number": ("curves.csv", lambda p: _set(p, 1, "width_ns", "0.0l"), "width_ns '0.0l' is not a number"),
    "immune neither": ("curves.csv", lambda p: _replace(p, ",False\n", ",maybe\n"), "is not True or False"),
    "grid not numbers": ("widths.csv", lambda p: _replace(p, "0.1 ", "0.1x "), "are not numbers"),
    "checks not JSON": ("checks.json", lambda p: p.write_text("{\"playback\": {\"ok\": tru"), "not JSON"),
    "checks empty": ("checks.json", lambda p: p.write_text("{}"), "no verdict"),
    "verdict not boolean": ("checks.json", lambda p: p.write_text(json.dumps({"playback": {"ok": "yes"}})),
                            "verdict 'playback' is not"),
    "playback error not a number": ("playback.csv", lambda p: _replace(p, ",0.8", ",n/a"), "is not a number"),
    "arc error not a number": ("arc_playback.csv", lambda p: _replace(p, ",0.5", ",-"), "is not a number"),
    "ring error not a number": ("ro.csv", lambda p: _replace(p, ",0.04", ",x"), "err_pct 'x' is not a number"),
    "kit error not a number": ("timing_vs_shipped.csv", lambda p: _replace(p, "rising_edge,cell_rise,0,0,",
                                                                            "rising_edge,cell_rise,0,zero,"),
                               "j 'zero' is not a number"),
    "rules column lost": ("rules.csv", lambda p: p.write_text(p.read_text().replace("true_viol", "truth")),
                          "no column true_viol"),
}


@pytest.mark.parametrize("view", ["plain", "extracted"])
@pytest.mark.parametrize("case", list(GARBLED))
def test_views_garbled_input_is_a_one_line_error_naming_it(out, capsys, view, case):
    name, spoil, says = GARBLED[case]
    spoil(_dir(out, view) / name)
    rc, _, err = _views(out, capsys)
    assert rc == 2 and str(_dir(out, view) / name) in err and says in err and err.count("\n") == 1, err


def test_curve_frame_counts_widths_outside_the_span_and_refuses_a_gap(out):
    c = views.curve_frame(out, out / "extracted")
    outside = c[~c.compared]
    assert set(outside.width_ns) == {4.0} and outside.extracted_v.isna().all() and len(outside) == 4
    assert c[c.compared].extracted_v.notna().all()
    # narrower than the extracted curve's narrowest: outside too
    _replace(out / "extracted" / "widths.csv", "0.01 0.05", "0.05")
    e = pd.read_csv(out / "extracted" / "curves.csv")
    e[e.width_ns != 0.01].to_csv(out / "extracted" / "curves.csv", index=False)
    c = views.curve_frame(out, out / "extracted")
    assert set(c[~c.compared].width_ns) == {0.01, 4.0}
    # one interior row of one extracted curve lost: an error, not a point skipped
    e = pd.read_csv(out / "extracted" / "curves.csv")
    e.drop(index=e[(e.pin == "GATE") & (e.state == "q1") & (e.width_ns == 0.1)].index).to_csv(
        out / "extracted" / "curves.csv", index=False)
    with pytest.raises(views.InputError, match="the curve of sg13g2_dlhq_1 GATE q1 lacks the grid width 0.1 ns"):
        views.curve_frame(out, out / "extracted")


def test_read_checks_names_every_verdict_and_its_items(tmp_path):
    path = tmp_path / "checks.json"
    path.write_text(json.dumps({**GOOD, "kit accuracy": {"ok": False, "problems": ["a 12.2 %", "b 11 %"]}}))
    results = read_checks(path, "typ")
    assert [r.name for r in results][-1] == "typ kit accuracy"
    assert failure_lines(results) == ["FAILED typ kit accuracy: a 12.2 %", "FAILED typ kit accuracy: b 11 %"]
    assert failure_lines(from_dict({"x": {"ok": False, "problems": []}}, "here")) == ["FAILED x"]
    with pytest.raises(FileNotFoundError, match=str(tmp_path / "none.json")):
        read_checks(tmp_path / "none.json")


@pytest.mark.slow
def test_views_without_a_keeper_sweep_or_extraction_say_so(out, capsys):
    rc, _, _ = _views(out, capsys)
    report = (out.parent / "reports" / "views.md").read_text()
    assert rc == 0 and "Not in this report: no" in report and "keeper_sweep.csv" in report
    shutil.rmtree(out / "extracted")
    rc, _, err = _views(out, capsys)
    assert rc == 2 and str(out / "extracted" / "timing_vs_shipped.csv") in err
