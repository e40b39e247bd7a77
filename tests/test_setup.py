"""Fresh-machine set-up and the list of unmet figures (issue 19): the prerequisite check, the
Makefile's own virtual environment, and UNMET.md as the only place a figure may go unmet."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, _unmet_rows, unlisted_skips, unmet_tool

PREREQ = ROOT / "wunoise" / "tools" / "prereq.py"
UNMET_TOOL = ROOT / "wunoise" / "tools" / "unmet.py"


def _prereq(env: dict[str, str]) -> subprocess.CompletedProcess[str]:
    return subprocess.run([sys.executable, str(PREREQ)], capture_output=True, text=True, env=env)


# --- 9. prerequisites, one line each ---------------------------------------------------------

def test_prerequisites_of_this_machine_are_met(kit):
    proc = _prereq(dict(os.environ))
    lines = [line for line in proc.stdout.splitlines() if not line.startswith("prerequisite note")]
    assert proc.returncode == 0, proc.stdout
    assert [line.split()[1] for line in lines] == ["python", "PDK_ROOT", "ngspice", "kit", "sta", "yosys", "magic", "netgen"]
    assert all(line.endswith(" ok") for line in lines), proc.stdout


def test_kit_whose_osdi_models_do_not_load_is_named(kit, tmp_path):
    """A kit folder whose osdi/ is empty: ngspice starts, the PSP model does not load."""
    fake = tmp_path / "ihp-sg13g2"
    (fake / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    (fake / "libs.ref").mkdir()
    (fake / "libs.ref" / "sg13g2_stdcell").symlink_to(kit.root / "libs.ref" / "sg13g2_stdcell")
    (fake / "libs.tech" / "ngspice" / "models").symlink_to(kit.root / "libs.tech" / "ngspice" / "models")
    shutil.copy(kit.spiceinit, fake / "libs.tech" / "ngspice" / ".spiceinit")
    proc = _prereq({**os.environ, "PDK_ROOT": str(tmp_path)})
    assert proc.returncode == 1
    line = next(x for x in proc.stdout.splitlines() if x.startswith("prerequisite kit models"))
    assert re.search(r"MISSING: ngspice could not simulate one kit NMOS .*osdi.*psp103\.osdi", line), line


def test_missing_tools_and_kit_one_line_each(tmp_path):
    proc = _prereq({"PATH": str(tmp_path), "PDK_ROOT": str(tmp_path / "none")})
    assert proc.returncode == 1
    said = dict(line.split(None, 2)[1:] for line in proc.stdout.splitlines())
    assert said["PDK_ROOT"].startswith("MISSING: ") and "ihp-sg13g2" in said["PDK_ROOT"]
    for tool in ("ngspice", "sta", "yosys", "magic", "netgen"):
        assert said[tool].startswith(f"MISSING: {tool} not on PATH"), proc.stdout


def test_make_uses_the_project_venv_and_passes_jobs():
    def dry(*args: str) -> str:
        out = subprocess.run(["make", "-n", "-B", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout
        return "\n".join(line for line in out.splitlines() if not line.startswith("make["))  # under make test

    test = dry("test")
    assert "python3 -m venv .venv" in test and ".venv/bin/python -m pip install" in test
    assert ".venv/bin/python -m pytest -q -rs --durations=15" in test
    assert "wunoise/tools/prereq.py" in test.splitlines()[0]  # checked before anything is installed
    assert ".venv/bin/python -m wunoise.cli bench --out out --jobs 3" in dry("bench", "JOBS=3")
    assert ".venv/bin/python -m wunoise.cli study --out out --corner typ --view plain --jobs 2" in dry("study", "JOBS=2")
    assert "wunoise.cli study --out out --corner typ --view extracted" in dry("study", "VIEW=extracted")
    assert ".venv/" in (ROOT / ".gitignore").read_text().split()


def test_ci_prints_unmet_and_calls_make_test():
    ci = (ROOT / ".ci" / "run").read_text()
    assert "cat UNMET.md" in ci and ci.strip().endswith("make test")


# --- 11. UNMET.md, the one list of unmet figures ------------------------------------------------

def test_unmet_malformed_row_names_its_line(tmp_path):
    unmet = unmet_tool()
    path = tmp_path / "UNMET.md"
    path.write_text("| figure | target | measured | why | work |\n|---|---|---|---|---|\n| a | b | | d | 1 |\n")
    with pytest.raises(ValueError, match=r"UNMET.md line 3: a row needs all of"):
        unmet.rows(path)
    path.write_text("| figure | target | measured | why | work |\n|---|---|---|---|---|\n")
    assert unmet.rows(path) == []


def test_no_release_while_unmet_holds_a_row():
    proc = subprocess.run([sys.executable, str(UNMET_TOOL), "release"], capture_output=True, text=True)
    assert proc.returncode == 1 and f"holds {len(_unmet_rows())} row(s)" in proc.stderr


def test_not_met_is_said_only_in_unmet():
    """The README, docs and reports point to UNMET.md rather than state an unmet figure themselves."""
    for path in [ROOT / "README.md", ROOT / "DEVELOPERS.md", *sorted((ROOT / "docs").glob("*.md")),
                 *sorted((ROOT / "reports").rglob("*.md"))]:
        for k, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"not met|does not meet|not meet", line, re.I):
                assert "UNMET.md" in line, f"{path}:{k}: {line}"


def test_a_skip_without_a_row_fails_the_run(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider",
                           str(ROOT / "tests" / "cases" / "skip_case.py")], cwd=ROOT, capture_output=True,
                          text=True)
    assert proc.returncode == 1, proc.stdout
    assert "SKIPPED without a row in UNMET.md" in proc.stdout
    assert "tests/cases/skip_case.py::test_skips: Skipped: a reason that is not in UNMET.md" in proc.stdout


def test_a_skip_named_in_a_row_is_allowed():
    rows = [{"figure": "dask executor", "why": "tests/test_dask.py needs a cluster", "target": "",
             "measured": "", "work": "1"}]
    skips = [("tests/test_dask.py", "no distributed"), ("tests/test_x.py::test_y", "other")]
    assert unlisted_skips(skips, rows) == ["tests/test_x.py::test_y: other"]
