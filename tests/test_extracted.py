"""The extracted view (issue 16): magic extraction and netgen LVS of every cell, the extracted
netlists in the graph analysis and keeper variants, and CI's fresh dlhq_1 study in this view
with its checks and a planted fault (one internal net's capacitance x10) caught by value.
"""
from __future__ import annotations

import json
import os
import re
import time
from pathlib import Path

import pandas as pd
import pytest

from conftest import CASES, left_out_listed
from faults import netlists
from test_ci import CI

from wunoise.flows.study import StudyConfig, read_accuracy
from wunoise.kit.extract import extraction, view_cells
from wunoise.kit.netlist import parse_subckts, read_cells
from wunoise.kit.pdk import CORNERS, DEFAULT_CELLS, Kit, KitError
from wunoise.kit.stimulus import beyond_states, held_states
from wunoise.kit.topology import Topology
from wunoise.kit.variants import KeeperPoint, keeper_devices, keeper_variant
from wunoise.liberty import checks, noise_playback
from wunoise.noise.devices import node_capacitance
from wunoise.noise.held import held_levels
from wunoise.timing import accuracy, arc_playback

CELLS = (*DEFAULT_CELLS, "sg13g2_inv_1")
CELL = "sg13g2_dlhq_1"
CI_SHAPES = 100


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    cache = tmp_path_factory.mktemp("extract")
    t0 = time.monotonic()
    subs = view_cells(kit, CELLS, "extracted", cache)
    print(f"\nextracted {len(CELLS)} cells in {time.monotonic() - t0:.1f} s")
    return {"cache": cache, "subs": subs, "kit": read_cells(kit, CELLS)}


# --- extraction and LVS ---------------------------------------------------------------------

@pytest.mark.slow
def test_every_cell_extracts_lvs_clean_with_the_kit_pins(kit, extracted):
    for cell in CELLS:
        ex = extraction(kit, extracted["kit"][cell], extracted["cache"])
        assert ex.lvs == "Circuits match uniquely.", (cell, ex.lvs)
        assert ex.subckt.pins == extracted["kit"][cell].pins
        assert all(c.farads > 0 for c in ex.subckt.caps) and "#" not in ex.subckt.text
        # layout capacitance of the cell: FLOW_NOTES measured 0.9 fF (inv_1) to 21.7 fF (sdfbbp_1)
        assert 0.5e-15 < ex.total_c_f < 30e-15, (cell, ex.total_c_f)


@pytest.mark.slow
def test_extraction_is_cached_by_its_inputs(kit, extracted):
    ref = extracted["kit"][CELL]
    first = extraction(kit, ref, extracted["cache"])
    stamp = (first.folder / "meta.json").stat().st_mtime_ns
    again = extraction(kit, ref, extracted["cache"])
    assert again.folder == first.folder and (again.folder / "meta.json").stat().st_mtime_ns == stamp
    assert again.subckt == first.subckt


def _kit_with_netlist(kit: Kit, root: Path, text: str) -> Kit:
    """A copy of the kit's layout (symlinks) whose stdcell netlist is `text`."""
    for part in ("libs.tech", "libs.ref/sg13g2_stdcell/gds"):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        (root / part).symlink_to(kit.root / part)
    other = Kit(root)
    other.stdcell_spice.parent.mkdir(parents=True, exist_ok=True)
    other.stdcell_spice.write_text(text)
    return other


@pytest.mark.slow
def test_lvs_mismatch_is_an_error_naming_the_cell(kit, tmp_path):
    """One device 9 % wider in the reference netlist: netgen reports a property error."""
    sub = read_cells(kit, [CELL])[CELL]
    line = next(ln for ln in sub.text.splitlines() if ln.startswith("XN"))
    w = re.search(r"\bw=(\S+)", line).group(1)
    doctored = sub.text.replace(line, line.replace(f"w={w}", "w=0.6u" if w != "0.6u" else "w=0.5u"), 1)
    other = _kit_with_netlist(kit, tmp_path / "kit", doctored)
    ref = parse_subckts(doctored)[CELL]
    with pytest.raises(KitError) as err:
        extraction(other, ref, tmp_path / "cache")
    text = str(err.value)
    assert text.startswith(f"{CELL}: LVS") and "\n" not in text
    assert "Property errors" in text or "do not match" in text
    kept = re.search(r"see (\S+)\)", text).group(1)
    assert Path(kept).is_file()  # the failed run's report is kept for its reader


# --- the extracted netlists in the graph analysis --------------------------------------------

@pytest.mark.slow
def test_topology_of_the_extracted_view_is_the_kits(extracted):
    """Parallel fingers merged and capacitors no edges: the same logic nodes, inputs, outputs,
    storage pairs and keeper/forward drives (in squares) as the kit's netlist."""
    for cell in DEFAULT_CELLS:
        ext, ref = Topology(extracted["subs"][cell]), Topology(extracted["kit"][cell])
        assert len(ext.devices) == len(ref.devices), cell
        assert len(ext.logic) == len(ref.logic) and ext.sub.inputs == ref.sub.inputs, cell
        key = lambda p: (round(p.keeper_strength, 9), round(p.forward_strength, 9))  # noqa: E731
        assert sorted(map(key, ext.pairs())) == sorted(map(key, ref.pairs())), cell
    dfrbp = extracted["subs"]["sg13g2_dfrbp_2"]
    assert len(dfrbp.devices) > len(Topology(dfrbp).devices)  # its ng=2 devices came out as fingers


def _split_finger(sub, name: str):
    """The device `name` as two parallel half-width fingers (as magic writes an ng=2 device)."""
    lines = []
    for line in sub.text.splitlines():
        f = line.split()
        if f and f[0] == name:
            params = dict(p.split("=", 1) for p in f[6:])
            for key in ("w", "ad", "as", "pd", "ps"):
                params[key] = f"{float(re.sub('[a-z]+$', '', params[key])) / 2:.6g}" + re.sub(r"^[0-9.e+-]+", "", params[key])
            half = " ".join(f"{k}={v}" for k, v in params.items())
            lines += [f"{name} {' '.join(f[1:6])} {half}", f"{name}B {' '.join(f[1:6])} {half}"]
        else:
            lines.append(line)
    return parse_subckts("\n".join(lines) + "\n")[sub.name]


@pytest.mark.slow
def test_keeper_variant_scales_every_finger(extracted):
    sub = extracted["subs"][CELL]
    (node, names), = keeper_devices(sub).items()
    split = _split_finger(sub, names[0])
    (node2, names2), = keeper_devices(split).items()
    assert node2 == node and set(names2) == set(names) | {names[0] + "B"}
    var = keeper_variant(split, KeeperPoint(2.0, 1.0))
    w = {d.name: d.param("w") for d in var.devices}
    w0 = {d.name: d.param("w") for d in split.devices}
    for n in names2:
        assert w[n] == pytest.approx(2 * w0[n]), n
    assert all(w[n] == w0[n] for n in w if n not in names2)
    assert [p.storage for p in Topology(var).pairs()] == [node]


# --- CI: dlhq_1 characterised fresh in the extracted view ------------------------------------

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = Path(os.environ.get("WUNOISE_CI_OUT") or tmp_path_factory.mktemp("ci_extracted"))
    r = CI(out, StudyConfig(out=out, cells=(CELL,), shapes=CI_SHAPES, progress=False, view="extracted",
                           axis_to_dc=False))
    yield r
    (out / "ci_extracted_figures.json").write_text(json.dumps(r.figures, indent=1, default=str))
    r.engine.close()


def record(r: CI, key: str, value: object) -> None:
    r.figures[key] = value
    print(f"\n{key}: {value}")


@pytest.mark.ngspice
def test_view_folder_and_library_name(run):
    assert run.cfg.corner_dir == run.cfg.out / "extracted" and run.lib.is_file()
    assert re.search(r"^library \(wunoise_sg13g2_typ_1p20V_25C_extracted\)", run.lib.read_text(), re.M)
    assert "wunoise extracted view:" in run.setup.netlists[CELL].text
    curves = run.curves
    # every held state, in-rail and beyond the rail (issue 17), has its curve in this view
    assert {(s.pin, s.state) for s in held_states(CELL) + beyond_states(CELL)} == set(zip(curves.pin, curves.state))
    record(run, "truth_sims", run.figures["truth"]["sims_run"])


@pytest.mark.ngspice
def test_kit_table_gate_in_the_extracted_view(run):
    """The extracted bound (10 %): every table judged; a cell that misses is left out of the
    study's library, its first missed table named, and UNMET.md lists it (a listed miss)."""
    acc = read_accuracy(run.cfg.corner_dir)
    assert (acc.bound == accuracy.BOUND["extracted"]).all() and set(acc.cell) == {CELL}
    record(run, "kit_accuracy", acc[["arc", "table", "median_abs_rel_err", "median_abs_err_ps", "ok"]]
           .round(4).values.tolist())
    misses = accuracy.misses(acc)
    if not misses:  # the cell passes: it is in the library
        assert run.left_out.empty and run.released
        return
    assert set(run.left_out.cell) == {CELL} and not run.released
    assert left_out_listed(CELL, "extracted", "typ"), f"{CELL} left out of the extracted typ library, not in UNMET.md"


@pytest.mark.ngspice
def test_opensta_reads_the_extracted_liberty_clean(run):
    result = checks.check_liberty(run.libs)
    assert result.ok, result.summary()


@pytest.mark.ngspice
def test_yosys_maps_with_the_extracted_liberty(run):
    result = checks.check_mapping(CASES / "latch_design.v", "latch_ring", "clk", run.lib,
                                  run.setup.kit.liberty(CORNERS["typ"]), run.cfg.out / "mapping", [CELL])
    assert result.ok, result.summary()


@pytest.mark.ngspice
def test_noise_and_arc_playback_on_the_extracted_netlist(run):
    df = noise_playback.compare_tables(run.lib, run.direct, run.setup)
    verdict = noise_playback.playback_verdict(df)
    record(run, "noise_playback_worst_pct", round(df[df.governs].err_pct.abs().max(), 2))
    assert verdict.ok, verdict.summary()
    # the check compared real heights: dlhq_1 flips within the rail only on GATE (its closed
    # latch isolates D), at 3 of its governing playback widths in this run
    assert len(df[df.governs & (df.status == "flips")]) >= 3
    bad = arc_playback.failures(run.arcs)
    values = run.arcs[run.arcs.table != "timing_sense"]
    record(run, "arc_playback_worst_pct", round(values.err_pct.abs().max(), 3))
    assert bad.empty, bad.to_string()


@pytest.mark.ngspice
def test_c_d_by_ac_includes_the_layout_capacitance(run, setup):
    """The storage node's C_d at the held bias: the extracted netlist's node (magic's name) holds
    the kit's C_d plus its parasitics. Bound from the measurement: the AC C_d grows by at least
    the node's capacitance to ground and to held nets, half its extracted total."""
    st = next(s for s in held_states(CELL, ("GATE",)) if s.state == "q1")
    nodes = {}
    for view_setup in (setup, run.setup):
        sub = view_setup.netlists[CELL]
        (pair,) = Topology(sub).pairs()
        (levels,) = run.engine.map(lambda s, sim: held_levels(view_setup, s, sim), [st], "held")
        (c,) = run.engine.map(lambda s, sim: node_capacitance(view_setup, s, pair.storage, levels, sim)[0], [st], "c_d")
        nodes[sub is run.setup.netlists[CELL]] = (pair.storage, c)
    (ext_node, c_ext), (kit_node, c_kit) = nodes[True], nodes[False]
    parasitic = sum(cap.farads for cap in run.setup.netlists[CELL].caps if ext_node in (cap.a, cap.b))
    record(run, "c_d_storage_f", {kit_node: c_kit, ext_node: c_ext, "parasitic_f": parasitic})
    assert c_ext - c_kit > 0.5 * parasitic > 0


@pytest.mark.ngspice
def test_fault_storage_net_capacitance_x10_fails_playback(run, tmp_path):
    """A doctored extracted netlist, the storage node's parasitics x10: the played-back GATE
    curve against the extracted Liberty must move beyond the playback tolerance (2 %)."""
    sub = run.setup.netlists[CELL]
    (pair,) = Topology(sub).pairs()
    faulty = netlists.played_with(run.setup, netlists.scale_net_capacitance(sub, pair.storage, 10.0,
                                                                            tmp_path / "storage_x10.spice"))
    states = held_states(CELL, ("GATE",))
    direct = noise_playback.direct_heights(faulty, states, run.widths, run.engine,
                                           noise_playback.curve_guess(run.curves, run.setup.vdd))
    df = noise_playback.compare_curves(run.curves, direct, run.setup.vdd)
    hit = df[df.err_pct.abs() > noise_playback.PLAYBACK_TOL_PCT]
    record(run, "fault_cap_x10_worst_pct", round(df.err_pct.abs().max(), 2))
    assert not hit.empty and set(hit.pin) == {"GATE"}
    good = noise_playback.compare_curves(run.curves, run.direct[run.direct.pin == "GATE"], run.setup.vdd)
    assert good.err_pct.abs().max() <= noise_playback.PLAYBACK_TOL_PCT


# --- the comparison report's arithmetic on hand-made inputs -----------------------------------

def test_views_arithmetic(tmp_path):
    from wunoise.flows.views import curve_frame, timing_frame
    from wunoise.report.views import rules_table, timing_tables

    plain, ext = tmp_path / "p", tmp_path / "e"
    for d, ours in ((plain, (1.0, 2.0)), (ext, (1.3, 2.2))):
        d.mkdir()
        pd.DataFrame([{"cell": "c", "arc": "GATE->Q rising_edge", "table": "cell_rise", "i": 0, "j": k, "ours": o,
                       "shipped": 1.0 + k, "rel_err": (o - (1.0 + k)) / (1.0 + k)} for k, o in enumerate(ours)]
                     ).to_csv(d / "timing_vs_shipped.csv", index=False)
    t = timing_frame(plain, ext)
    assert list(t.ext_vs_plain_pct.round(6)) == [30.0, 10.0]
    _, per_cell = timing_tables(t)
    assert per_cell["ext_vs_kit median abs %"].iloc[0] == 20.0 and per_cell["ext_vs_kit worst %"].iloc[0] == 30.0
    assert per_cell["plain_vs_kit median abs %"].iloc[0] == 0.0

    base = {"cell": "c", "pin": "GATE", "state": "q1", "polarity": "low"}
    pd.DataFrame([base | {"width_ns": w, "height_v": h, "immune_within_rail": h is None}
                  for w, h in ((0.1, None), (0.2, 0.8), (0.4, 0.5))]).to_csv(plain / "curves.csv", index=False)
    pd.DataFrame([base | {"width_ns": w, "height_v": h, "immune_within_rail": h is None}
                  for w, h in ((0.1, 1.0), (0.4, 0.6))]).to_csv(ext / "curves.csv", index=False)
    for d, grid in ((plain, "0.1 0.2 0.4"), (ext, "0.1 0.4")):  # each view's grid of its curves
        pd.DataFrame([{"cell": "c", "widths_ns": grid}]).to_csv(d / "widths.csv", index=False)
    c = curve_frame(plain, ext)
    assert c.extracted_v.round(6).tolist() == [1.0, 0.8, 0.6]  # 0.2 ns: halfway in log(width)
    assert c.change_pct.round(6).tolist()[1:] == [0.0, 20.0] and pd.isna(c.change_pct.iloc[0])

    for d, viol in ((plain, 30), (ext, 45)):
        pd.DataFrame([{"cell": "c", "pin": "GATE", "state": "q1", "rule": "dc_nm", "n_shapes": 100, "viol": viol,
                       "true_viol": 20, "con_pct": None, "missed": 1}]).to_csv(d / "rules.csv", index=False)
    r = rules_table(plain, ext)
    assert r["plain con_pct"].iloc[0] == 50.0 and r["extracted con_pct"].iloc[0] == 125.0


@pytest.mark.slow
def test_extract_and_views_commands(tmp_path, capsys):
    from wunoise.cli import main

    assert main(["extract", "--cells", "sg13g2_inv_1", "--out", str(tmp_path)]) == 0
    row = pd.read_csv(tmp_path / "extracted" / "extraction.csv").iloc[0]
    assert row.lvs == "Circuits match uniquely." and row.capacitors > 0
    assert (tmp_path / "extracted" / "netlists" / "sg13g2_inv_1.spice").is_file()
    capsys.readouterr()
    assert main(["views", "--out", str(tmp_path / "none"), "--report", str(tmp_path / "v.md")]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("wunoise: error:") and "timing_vs_shipped.csv" in err and "\n" not in err


@pytest.mark.slow
def test_views_keeper_scaling_reads_each_fingers_factor(extracted, tmp_path):
    """The report's keeper table measures the netlists a sweep ran: every keeper finger at the
    point's factor, no other device changed; a variant that also scaled a forward device is
    counted, not hidden."""
    from wunoise.flows.views import keeper_scaling
    from wunoise.kit.netlist import scale_devices

    out = tmp_path / "out"
    ext = out / "extracted"
    (ext / "keeper").mkdir(parents=True)
    (out / "cache").symlink_to(extracted["cache"])
    pd.DataFrame([{"cell": CELL}]).to_csv(ext / "keeper_sweep.csv", index=False)
    sub = extracted["subs"][CELL]
    keepers = {f for fs in keeper_devices(sub).values() for f in fs}
    other = next(d.name for d in sub.devices if d.name not in keepers)
    for label, text in (("w2_l1", keeper_variant(sub, KeeperPoint(2.0, 1.0)).text),
                        ("w1_l1p5", scale_devices(keeper_variant(sub, KeeperPoint(1.0, 1.5)), {other}, w=1.1).text)):
        (ext / "keeper" / label).mkdir()
        (ext / "keeper" / label / "netlist.spice").write_text(text)
    t = keeper_scaling(out, ext).set_index("point")
    assert t.at["w2_l1", "W factor"] == "2-2" and t.at["w2_l1", "L factor"] == "1-1"
    assert t.at["w2_l1", "other devices changed"] == 0 and t.at["w2_l1", "fingers"] == len(keepers)
    assert t.at["w1_l1p5", "L factor"] == "1.5-1.5" and t.at["w1_l1p5", "other devices changed"] == 1
