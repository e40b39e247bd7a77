"""sim/profile.py: the stage rows (runs, hits, analysis, wall, ratio) and the per-cell, per-width
decade rows, from an engine's records of a few made-up runs (no ngspice); the width decade of a
deck's name at and across a decade's edge; report.profile_section refuses a folder without one."""
from __future__ import annotations

from types import SimpleNamespace

import pytest

from wunoise.report import study as report
from wunoise.sim.engine import Stats
from wunoise.sim.profile import profile_frame, width_decade, write_profile


def _engine(jobs: int = 2) -> SimpleNamespace:
    st = Stats()
    st.stage = "noise tables"
    st.add(1, 0, 3.0, "sg13g2_dlhq_1-GATE-q0-held-w500.0ps-h600.0mV-cross")
    st.add(1, 0, 5.0, "sg13g2_dlhq_1-GATE-q0-held-w2000.0ps-h600.0mV-cross")
    st.add(0, 1, 0.0, "sg13g2_dlhq_1-GATE-q0-held-w2000.0ps-h600.0mV-cross")
    st.add(1, 0, 1.0, "sg13g2_dfrbp_2-CLK-q0_clk0-static")
    st.add_stage("noise tables", 6.0, 3)
    st.stage = "timing arcs"
    st.add(1, 0, 2.0, "sg13g2_dlhq_1-arc")
    st.add_stage("timing arcs", 4.0, 1)
    return SimpleNamespace(stats=st, jobs=jobs)


@pytest.mark.parametrize("name, decade", [("x-w999.9ps-h1mV", "0.1-1 ns"), ("x-w1000.0ps-h1mV", "1-10 ns"),
                                          ("x-w10.0ps-h1mV", "0.01-0.1 ns"), ("x-w64000.0ps-h1mV", "10-100 ns"),
                                          ("sg13g2_dlhq_1-arc", "-")])
def test_width_decade(name, decade):
    assert width_decade(f"{name}-") == decade if "-w" in name else width_decade(name) == decade


def test_profile_stage_and_decade_rows(tmp_path):
    df = profile_frame(_engine())
    tables = df[(df.stage == "noise tables") & (df.cell == "all")].iloc[0]
    assert (tables.runs, tables.hits, tables.analysis_s, tables.wall_s) == (3, 1, 9.0, 6.0)
    assert tables.ratio == round(6.0 / (9.0 / 2), 2)  # wall over analysis per worker
    arcs = df[(df.stage == "timing arcs") & (df.cell == "all")].iloc[0]
    assert arcs.ratio == 4.0 / (2.0 / 2)
    by = df[df.cell == "sg13g2_dlhq_1"].set_index(["stage", "width_decade"])
    assert by.loc[("noise tables", "0.1-1 ns")].analysis_s == 3.0
    assert (by.loc[("noise tables", "1-10 ns")].runs, by.loc[("noise tables", "1-10 ns")].hits) == (1, 1)
    assert df[df.cell == "sg13g2_dfrbp_2"].width_decade.tolist() == ["-"]
    write_profile(_engine(), tmp_path / "profile_truth.csv")
    text = report.profile_section(tmp_path)
    assert "| noise tables | 3 | 1 | 9.0 | 6.0 | 2 | 1.33 |" in text and "1-10 ns" in text


def test_profile_section_without_a_profile_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no profile"):
        report.profile_section(tmp_path)
