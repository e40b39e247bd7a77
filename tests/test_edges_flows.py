"""The edges of the flows' gates (flows/corners, ro, views, keeper): one item failing among many
on each side and each term of the verdict, the keeper and views reductions in both orders, the
curve readers off the grid against values computed by hand, and inputs removed or garbled.
Hand-made frames and files: no ngspice, no OpenSTA.

| constant | file | what it judges | at the limit | tests of each side |
|---|---|---|---|---|
| identical arc sets | flows/corners.check_arc_sets | each cell's pins, timing groups and their tables alike in every corner (a corner lacking one; a corner with one more) | - | test_arc_sets_one_item_among_many_each_term |
| RO_BOUND_PCT | flows/ro.ring_problems | every ring at every keeper point within 10 % of ngspice (too fast, too slow, not a number) | inclusive | test_ro_bound_one_ring_and_point_among_many; tests/test_exits_verdicts.py::test_ro_bound_one_ring_among_several |
| RING_BOUND_PCT | flows/views.ring_table | every ring of each view within 10 % (too fast, too slow) | inclusive | test_views_ring_bound_one_ring_and_point_among_many; tests/test_exits_views.py::test_ring_bound_each_side |
| CLOCK_ORDER | flows/corners.check_clock_order | slow > typ > fast at every clock-to-Q point | a tie fails | tests/test_exits_corners.py::test_clock_order_each_side_one_point_among_many |
| the keeper sweep's verdicts | flows/keeper (check-liberty per point) | OpenSTA's read of each point's Liberty | - | tests/test_exits_verdicts.py::test_ro_and_keeper_sweep_commands_exit_on_their_checks |

Reductions (both orders, unequal inputs): keeper fig7's lowest height per point and lowest margin
per point (test_keeper_figure_takes_the_lowest_over_states_in_both_orders); keeper_effects'
lowest height and height change (test_keeper_effects_in_both_orders); clock_arc's functional arc
(test_clock_arc_prefers_the_arc_without_when_in_both_orders); report.views._med_worst (test_med_worst_in_both_orders,
test_timing_tables_per_cell_in_both_orders); the corners' least gap: tests/test_exits_corners.py::
test_least_gap_finds_the_smaller_gap_in_both_orders; the corner immunity order
(test_corner_order_label_in_both_orders); the views' worst governing playback error
(test_views_checks_report_the_worst_governing_error_in_both_orders).

Interpolation (linear in log width, 4 points all different, unequal fractions 0.3 and 0.7 in the
first and last intervals, by hand): flows.curves.height_at, the one curve reader the keeper sweep,
the corners' immunity order and the views use (test_height_at_off_the_grid), corners._curve_at
(test_corner_curve_at_off_the_grid), views.curve_frame (test_curve_frame_off_the_grid). A curve is
not a table: an immune point has no height (inf between two immune points, NaN between a finite and
an immune one) and a width outside the curve is refused (an error; the corners' NaN), where the
noise table reader (NoiseCurve.at) holds its end values and reads an immune point at the ceiling the
writer put there.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from wunoise.flows.curves import height_at

from wunoise import cli
from wunoise.flows import corners, keeper, ro, views
from wunoise.kit.variants import KeeperPoint
from wunoise.report import views as views_page

EPS = 1e-6


# --- the arc sets over cells and corners ---------------------------------------------------------

CLK_Q = ("timing", "Q", "CLK", "rising_edge", "non_unate", "", "cell_fall cell_rise fall_transition rise_transition")
SETUP = ("timing", "D", "CLK", "setup_rising", "", "", "fall_constraint rise_constraint")
BASE = frozenset({("pin", "D", "input"), ("pin", "Q", "output"), ("pin", "CLK", "input"), CLK_Q, SETUP})
CORNERS = ("typ", "slow", "fast")


def _sets(corner: str, planted: str, term: str) -> dict[str, frozenset]:
    """Three cells alike; in the planted corner, cell c2 changed by `term`."""
    out = {c: BASE for c in ("c1", "c2", "c3")}
    if corner != planted:
        return out
    if term == "cell":
        del out["c2"]
    elif term == "pin":
        out["c2"] = BASE - {("pin", "D", "input")}
    elif term == "group":
        out["c2"] = BASE - {SETUP}
    elif term == "table":
        out["c2"] = BASE - {CLK_Q} | {CLK_Q[:-1] + ("cell_fall cell_rise",)}
    elif term == "extra":
        out["c2"] = BASE | {("timing", "Q", "RESET_B", "clear", "positive_unate", "", "cell_fall")}
    return out


@pytest.mark.parametrize("planted", ["typ", "fast"])  # the first corner read, and the last
@pytest.mark.parametrize("term, lines", [
    ("cell", ["c2: not in the {k} libraries"]),
    ("pin", ["c2: {k} lacks pin D (input)"]),
    ("group", ["c2: {k} lacks CLK->D setup_rising [fall_constraint rise_constraint]"]),
    ("table", ["c2: {k} lacks CLK->Q rising_edge non_unate [cell_fall cell_rise fall_transition rise_transition]",
               "c2: {o} lacks CLK->Q rising_edge non_unate [cell_fall cell_rise]"]),
    ("extra", ["c2: {o} lacks RESET_B->Q clear positive_unate [cell_fall]"])])
def test_arc_sets_one_item_among_many_each_term(monkeypatch, planted, term, lines):
    """One cell of three differs in one corner of three, by one item of each kind, lacking it
    or holding one more: the check fails naming that cell, corner and item alone."""
    monkeypatch.setattr(corners, "arc_sets", lambda p: _sets(Path(p).stem, planted, term))
    libs = {k: [Path(f"{k}.lib")] for k in CORNERS}
    result = corners.check_arc_sets(libs)
    others = [k for k in CORNERS if k != planted]
    want = sorted(line.format(k=planted, o=o) for line in lines for o in (others if "{o}" in line else [None]))
    assert not result.ok and sorted(result.problems) == want
    monkeypatch.setattr(corners, "arc_sets", lambda p: _sets(Path(p).stem, "none", term))
    assert corners.check_arc_sets(libs).ok


# --- the ring bound over rings and keeper points ----------------------------------------------------

RINGS = ("ring_dlhq", "ring_lgcp", "ring_mixed")
POINTS = ("w1_l1", "w2_l1", "w1_l2")


def _ro(err: float, at: tuple[str, str]) -> pd.DataFrame:
    rows = []
    for n, (r, p) in enumerate((r, p) for r in RINGS for p in POINTS):
        e = err if (r, p) == at else [0.5, -3.0, 7.2, -9.9][n % 4]
        rows.append({"ring": r, "keeper": p, "sta_period_ns": 1 + e / 100, "spice_period_ns": 1.0, "err_pct": e})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("at", [("ring_dlhq", "w1_l1"), ("ring_mixed", "w1_l2")])
@pytest.mark.parametrize("err, ok", [(10.0 - EPS, True), (10.0, True), (10.0 + EPS, False), (-10.0 + EPS, True),
                                     (-10.0, True), (-10.0 - EPS, False), (math.nan, False)])
def test_ro_bound_one_ring_and_point_among_many(at, err, ok):
    assert ro.RO_BOUND_PCT == 10.0
    problems = ro.ring_problems(_ro(err, at), ro.RO_BOUND_PCT)
    assert problems == ([] if ok else [problems[0]]) and ro.error_bound_met(_ro(err, at), ro.RO_BOUND_PCT) == ok
    if not ok:
        assert problems[0].startswith(f"{at[0]} ({at[1]}): OpenSTA ") and "beyond 10 %" in problems[0]


@pytest.mark.parametrize("view", ["plain", "extracted"])
@pytest.mark.parametrize("err, ok", [(10.0 + EPS, False), (-10.0 - EPS, False), (-10.0, True)])
def test_views_ring_bound_one_ring_and_point_among_many(tmp_path, view, err, ok):
    dirs = {"plain": tmp_path / "plain", "extracted": tmp_path / "extracted"}
    for v, d in dirs.items():
        d.mkdir()
        _ro(err if v == view else 1.0, ("ring_lgcp", "w2_l1")).to_csv(d / "ro.csv", index=False)
    table, check = views.ring_table(dirs["plain"], dirs["extracted"])
    assert len(table) == 9 and check.ok == ok
    if not ok:
        assert list(check.problems) == [f"{view} ring_lgcp (w2_l1): err {err:+.2f} % beyond 10 %"]


# --- keeper: the figure's and the views' reductions ----------------------------------------------------

PTS = ((1.0, 1.0), (2.0, 1.0), (1.0, 2.0))


def _margins(reverse: bool) -> pd.DataFrame:
    """Two states per keeper point, unequal heights and margins (the lower state differs by point)."""
    rows = []
    for n, (w, l) in enumerate(PTS):
        for s, (state, base) in enumerate((("q0", 0.70), ("q1", 0.80))):
            lower = (s + n) % 2 == 0
            h = base - (0.3 if lower else 0.0) + 0.01 * n
            rows.append({"cell": "c", "pin": "D", "state": state, "rule_node": f"n{s}", "i_k_max_a": 0.0,
                         "keeper_scale_w": w, "keeper_scale_l": l, "w_ref_ns": 1.0, "true_height_v": h,
                         "dc_nm_height_v": h - 0.1, "dynamic_nm_height_v": h - 0.05, "keeper_nm_height_v": h - 0.02,
                         "dnm_v_ps": 100 * h, "keeper_nm_v_ps": 100 * h + 3})
    df = pd.DataFrame(rows)
    return df.iloc[::-1].reset_index(drop=True) if reverse else df


def _sweep() -> pd.DataFrame:
    return pd.DataFrame([{"cell": "c", "rule": r, "keeper_scale_w": w, "keeper_scale_l": l, "keeper_strength": w / l,
                          "clk_to_q_rise_ns": 0.2 * l / w, "clk_to_q_fall_ns": 0.25 * l / w, "clk_slew_ns": 0.3,
                          "load_pf": 0.03, "true_viol": 3, "n_shapes": 100}
                         for w, l in PTS for r in keeper.rules.RULES])


@pytest.mark.slow
@pytest.mark.parametrize("reverse", [False, True])
def test_keeper_figure_takes_the_lowest_over_states_in_both_orders(monkeypatch, tmp_path, reverse):
    import matplotlib.pyplot as plt

    figs = []
    monkeypatch.setattr(keeper, "save_figure", lambda fig, path, title, dpi: figs.append(fig) or path)
    m = _margins(reverse)
    keeper.fig7(_sweep(), m, "c", tmp_path / "f.png")
    (fig,) = figs
    lowest = m.groupby(["keeper_scale_w", "keeper_scale_l"]).min(numeric_only=True)
    # W sweep (L 1x, strength 1, 2) then L sweep (W 1x, strength 0.5, 1): truth, DC, dynamic, keeper-aware
    series = [[(1.0, 1.0), (2.0, 1.0)], [(1.0, 2.0), (1.0, 1.0)]]
    cols = ["true_height_v", "dc_nm_height_v", "dynamic_nm_height_v", "keeper_nm_height_v"]
    lines = fig.axes[2].get_lines()
    assert len(lines) == 8
    for k, (pts, col) in enumerate((p, c) for p in series for c in cols):
        assert list(lines[k].get_ydata()) == pytest.approx([lowest.loc[pt, col] for pt in pts]), (pts, col)
    assert list(lines[0].get_ydata()) == pytest.approx([0.40, 0.51])  # by hand: 0.7 - 0.3; 0.8 + 0.01 - 0.3
    # no conducting keeper: the margins panel draws the smallest DNM and keeper-aware margin per point
    margins = fig.axes[1].get_lines()
    assert list(margins[0].get_ydata()) == pytest.approx([40.0, 51.0])
    assert list(margins[1].get_ydata()) == pytest.approx([43.0, 54.0])
    plt.close(fig)


@pytest.mark.parametrize("reverse", [False, True])
def test_keeper_effects_in_both_orders(tmp_path, reverse):
    d = tmp_path / "view"
    (d / "keeper").mkdir(parents=True)
    _sweep().to_csv(d / "keeper_sweep.csv", index=False)
    _margins(reverse).to_csv(d / "keeper" / "margins.csv", index=False)
    curves = []
    for w, l in PTS:
        label = KeeperPoint(w, l).label
        for state, heights in (("q0", (1.0, 0.8, 0.6)), ("q1", (1.1, 0.9, None))):
            for width, h in zip((0.1, 0.4, 1.6), heights):
                factor = 1 + 0.1 * (w - 1) - 0.05 * (l - 1) + (0.02 if state == "q1" else 0)
                scaled = None if h is None else h * factor
                curves.append({"cell": "c", "keeper": label, "pin": "D", "state": state, "width_ns": width,
                               "height_v": scaled, "immune_within_rail": h is None})
    pd.DataFrame(curves[::-1] if reverse else curves).to_csv(d / "keeper" / "curves.csv", index=False)
    got = views.keeper_effects(d, "plain", ["c"], ["w1_l1", "w2_l1", "w1_l2"]).set_index("point")
    assert list(got["lowest height at w_ref V"]) == [0.4, 0.51, 0.42]
    # against w1_l1: q0 x1.1 (w2_l1) and x0.95 (w1_l2) at every width; q1 x1.12/1.02 and x0.97/1.02 at its
    # two finite widths
    assert got.loc["w2_l1", "min %"] == round(100 * (1.12 / 1.02 - 1), 2) and got.loc["w2_l1", "max %"] == 10.0
    assert got.loc["w1_l2", "min %"] == -5.0 and got.loc["w1_l2", "max %"] == round(100 * (0.97 / 1.02 - 1), 2)
    assert got.loc["w2_l1", "clk-to-Q rise ps"] == 100.0 and got.loc["w1_l1", "immune points"] == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_clock_arc_prefers_the_arc_without_when_in_both_orders(reverse):
    grid = [[0.1, 0.2], [0.3, 0.4]]
    arcs = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": "!SCE",
             "cell_rise": grid, "cell_fall": grid},
            {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "cell_rise": [[9.0, 9.0], [9.0, 9.0]],
             "cell_fall": grid},
            {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": "SCE", "cell_rise": grid,
             "cell_fall": grid}]
    data = {"arcs": arcs[::-1] if reverse else arcs, "index_1": [0.1, 0.2], "index_2": [0.01, 0.02]}
    assert keeper.clock_arc("sg13g2_sdfrbpq_1", data)["cell_rise"][0][0] == 9.0
    data["arcs"] = [a for a in data["arcs"] if a.get("when") != "!SCE" and "when" in a]
    with pytest.raises(KeyError, match="no CLK->Q clock arc"):
        keeper.clock_arc("sg13g2_sdfrbpq_1", data)


# --- views: medians and worsts ------------------------------------------------------------------

@pytest.mark.parametrize("values, med, worst", [([3.0, -7.0, 5.0, 1.0], 4.0, -7.0), ([2.0, 9.5, -4.0], 4.0, 9.5)])
def test_med_worst_in_both_orders(values, med, worst):
    """Median of |x| and the signed value of the largest |x|: not the largest x, not the last or
    first, in either order."""
    for s in (values, values[::-1]):
        assert views_page._med_worst(pd.Series(s)) == (med, worst)


@pytest.mark.parametrize("reverse", [False, True])
def test_timing_tables_per_cell_in_both_orders(reverse):
    rows = []
    for cell, errs in (("a", (1.0, -6.0, 2.0)), ("b", (-0.5, 3.0, 8.0))):
        for k, e in enumerate(errs):
            rows.append({"cell": cell, "arc": "CLK->Q rising_edge", "table": "cell_rise", "plain_vs_kit_pct": e,
                         "ext_vs_kit_pct": 2 * e, "ext_vs_plain_pct": -e})
    df = pd.DataFrame(rows[::-1] if reverse else rows)
    _, per_cell = views_page.timing_tables(df)
    got = per_cell.set_index("cell")
    assert got.loc["a", "plain_vs_kit worst %"] == -6.0 and got.loc["b", "plain_vs_kit worst %"] == 8.0
    assert got.loc["a", "ext_vs_kit median abs %"] == 4.0 and got.loc["b", "ext_vs_plain worst %"] == -8.0


@pytest.mark.parametrize("reverse", [False, True])
def test_corner_order_label_in_both_orders(reverse):
    values = {"slow": 0.7, "typ": 0.8, "fast": 0.8005, "slow_1p35": math.inf}
    items = list(values.items())
    assert corners._order_label(dict(items[::-1] if reverse else items), 1e-3) == "slow_1p35>fast=typ>slow"
    assert corners._order_label({"a": 0.5, "b": 0.4985}, 1e-3) == "a>b"


# --- the curve readers off the grid ---------------------------------------------------------------

WIDTHS = [0.01, 0.05, 0.4, 2.0]  # log intervals of ratio 5, 8, 5
HEIGHTS = [1.1, 0.93, 0.71, 0.62]
W_FIRST = 0.01 * 5 ** 0.3  # 0.3 of the first interval in log width
W_LAST = 0.4 * 5 ** 0.7  # 0.7 of the last
H_FIRST = 1.1 + 0.3 * (0.93 - 1.1)  # 1.049
H_LAST = 0.71 + 0.7 * (0.62 - 0.71)  # 0.647
W_MID = 0.05 * 8 ** 0.5  # the middle interval's half
H_MID = (0.93 + 0.71) / 2


def _curve(heights: list[float | None], reverse: bool = False) -> pd.DataFrame:
    df = pd.DataFrame({"cell": "c", "pin": "D", "state": "q1", "polarity": "low", "width_ns": WIDTHS,
                       "height_v": heights, "immune_within_rail": [h is None for h in heights]})
    return df.iloc[::-1].reset_index(drop=True) if reverse else df


@pytest.mark.parametrize("reverse", [False, True])
def test_height_at_off_the_grid(reverse):
    c = _curve(HEIGHTS, reverse)
    assert H_FIRST == pytest.approx(1.049) and H_LAST == pytest.approx(0.647)
    assert height_at(c, W_FIRST) == pytest.approx(H_FIRST, abs=1e-12)
    assert height_at(c, W_LAST) == pytest.approx(H_LAST, abs=1e-12)
    assert height_at(c, W_MID) == pytest.approx(H_MID, abs=1e-12)
    for w, h in zip(WIDTHS, HEIGHTS):
        assert height_at(c, w) == pytest.approx(h, abs=1e-12)
    imm = _curve([None, 0.93, 0.71, 0.62], reverse)
    assert math.isnan(height_at(imm, W_FIRST)) and height_at(imm, 0.05) == 0.93 and math.isinf(height_at(imm, 0.01))
    both = _curve([None, None, 0.71, 0.62], reverse)
    assert math.isinf(height_at(both, W_FIRST)) and math.isnan(height_at(both, W_MID))
    for w in (0.01 * (1 - 1e-6), 2.0 * (1 + 1e-6)):
        with pytest.raises(ValueError, match="outside the curve's 0.01-2.0 ns"):
            height_at(c, w)


@pytest.mark.parametrize("reverse", [False, True])
def test_corner_curve_at_off_the_grid(reverse):
    got = corners._curve_at(_curve(HEIGHTS, reverse), np.array([W_FIRST, W_MID, W_LAST, 0.4, 2.0, 2.1, 0.009]))
    assert got[:5] == pytest.approx([H_FIRST, H_MID, H_LAST, 0.71, 0.62], abs=1e-12) and np.isnan(got[5:]).all()
    imm = corners._curve_at(_curve([None, None, 0.71, 0.62], reverse), np.array([W_FIRST, W_MID, 0.05, 0.4]))
    assert np.isinf(imm[0]) and np.isnan(imm[1]) and np.isinf(imm[2]) and imm[3] == 0.71


def test_curve_frame_off_the_grid(tmp_path):
    """Plain points at widths off the extracted grid (0.3 into its first interval, 0.7 into its
    last): the extracted height there by hand, and the change against the plain height."""
    plain, ext = tmp_path / "plain", tmp_path / "ext"
    for d, widths, heights in ((plain, [W_FIRST, 0.05, W_LAST], [1.0, 0.9, 0.7]), (ext, WIDTHS, HEIGHTS)):
        d.mkdir()
        pd.DataFrame({"cell": "c", "pin": "D", "state": "q1", "polarity": "low", "width_ns": widths,
                      "height_v": heights, "immune_within_rail": False}).to_csv(d / "curves.csv", index=False)
        pd.DataFrame([{"cell": "c", "widths_ns": " ".join(repr(w) for w in widths)}]).to_csv(d / "widths.csv",
                                                                                            index=False)
    got = views.curve_frame(plain, ext)
    assert list(got.extracted_v) == pytest.approx([H_FIRST, 0.93, H_LAST], abs=1e-12)
    assert list(got.change_pct) == pytest.approx([100 * (H_FIRST - 1.0), 100 * (0.93 / 0.9 - 1),
                                                  100 * (H_LAST / 0.7 - 1)])
    assert got.compared.all()


# --- inputs removed or garbled -----------------------------------------------------------------------

def _ro_cli(capsys, out: Path) -> tuple[int, str]:
    rc = cli.main(["ro", "--out", str(out), "--quiet"])
    return rc, capsys.readouterr().err


def test_ro_without_keeper_points_is_a_one_line_error(tmp_path, capsys):
    rc, err = _ro_cli(capsys, tmp_path)
    assert rc == 2 and err.count("\n") == 1 and "no keeper point under" in err and "keeper-sweep" in err, err
    lib_dir = tmp_path / "liberty" / "keeper" / "w2_l1"
    lib_dir.mkdir(parents=True)
    rc, err = _ro_cli(capsys, tmp_path)
    assert rc == 2 and err.count("\n") == 1 and "keeper point w2_l1: " in err and "missing; rerun keeper-sweep" in err
    lib_dir.rename(lib_dir.parent / "w2x")
    rc, err = _ro_cli(capsys, tmp_path)
    assert rc == 2 and err.count("\n") == 1 and "'w2x' is not a keeper point label" in err, err


def _timing(scale: float, grid: list[float]) -> dict:
    t = [[round(scale * (0.2 + 0.1 * i + 0.03 * j), 6) for j in range(2)] for i in range(2)]
    return {"c": {"index_1": grid, "index_2": [0.001, 0.01],
                  "arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "cell_rise": t,
                            "cell_fall": t}]}}


@pytest.mark.parametrize("odd", ["slow", "fast"])
def test_a_corner_grid_mismatch_is_a_one_line_error_naming_cell_and_corner(odd):
    timing = {k: _timing(s, [0.1, 0.4] if k != odd else [0.1, 0.5]) for k, s in (("slow", 1.6), ("typ", 1.0),
                                                                                   ("fast", 0.7))}
    with pytest.raises(corners.InputError) as exc:
        corners.check_clock_order(timing, ["typ", "slow", "fast"])
    # the slowest corner is the reference: a slow grid of its own shows as typ's differing from it
    assert str(exc.value) == f"c: the {'typ' if odd == 'slow' else odd} table grid differs from the slow one"
    del timing[odd]["c"]["arcs"][0]["cell_fall"]
    timing[odd]["c"]["index_1"] = [0.1, 0.4]
    with pytest.raises(corners.InputError, match=r"^c CLK->Q rising_edge cell_fall: missing at a corner"):
        corners.check_clock_order(timing, ["typ", "slow", "fast"])


@pytest.mark.parametrize("reverse", [False, True])
def test_views_checks_report_the_worst_governing_error_in_both_orders(tmp_path, reverse):
    """The noise playback's worst |error| over the points that govern a table only (a larger
    error at a point that does not govern is not it); the arc playback's over every arc."""
    import json

    dirs = []
    for view in ("plain", "extracted"):
        d = tmp_path / view
        d.mkdir()
        (d / "checks.json").write_text(json.dumps({"playback": {"ok": True, "problems": []}}))
        pb = [(True, -1.4), (False, 3.0), (True, 0.9), (True, 1.2)]
        arcs = [1.1, -2.5, 0.3]
        pd.DataFrame([{"cell": "c", "governs": g, "err_pct": e} for g, e in (pb[::-1] if reverse else pb)]).to_csv(
            d / "playback.csv", index=False)
        pd.DataFrame({"cell": "c", "err_pct": arcs[::-1] if reverse else arcs}).to_csv(d / "arc_playback.csv",
                                                                                    index=False)
        dirs.append(d)
    table, results = views.checks_table(*dirs)
    assert list(table["noise playback worst abs err % (governing)"]) == [1.4, 1.4]
    assert list(table["arc playback worst abs err %"]) == [2.5, 2.5] and all(r.ok for r in results)
