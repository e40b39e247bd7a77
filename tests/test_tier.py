"""The fast tier's guard (tests/tier.py), proved on deliberately unmarked test bodies that start
ngspice or sta, run by a pytest of their own in a subprocess (never in this suite): each must
fail, named, whatever route it took to the tool, and a test whose mark allows it must not be
touched."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tier import NGSPICE, SLOW, Guard

from conftest import ROOT

TESTS = ROOT / "tests"
INNER_CONFTEST = """from tier import Guard


def pytest_configure(config):
    config.pluginmanager.register(Guard(config), "tool-guard")
"""
# Deliberately unmarked test bodies that start ngspice, one route each, and one that does not.
UNMARKED = '''import os
import subprocess
import sys

import pytest

from wunoise.kit.pdk import find_kit
from wunoise.sim.ngspice import Ngspice


def test_body():
    subprocess.run(["ngspice", "-v"], capture_output=True)


def test_caught_by_the_code_under_test():
    try:
        subprocess.run(["ngspice", "-v"], capture_output=True)
    except Exception:
        pass


def test_by_its_path():
    subprocess.run([os.environ["REAL_NGSPICE"], "-v"], capture_output=True)


def test_wunoise_worker(tmp_path):
    Ngspice(find_kit(), tmp_path / "worker").command("echo started")


def test_child_process():
    code = "import subprocess; subprocess.run(['ngspice', '-v'], capture_output=True)"
    subprocess.run([sys.executable, "-c", code], check=True)


@pytest.fixture(scope="module")
def started():
    subprocess.run(["ngspice", "-v"], capture_output=True)


def test_module_fixture(started):
    pass


def test_sta():
    subprocess.run(["sta", "-version"], capture_output=True)


@pytest.mark.slow
def test_slow_mark_does_not_allow_ngspice():
    subprocess.run(["ngspice", "-v"], capture_output=True)


def test_without_ngspice():
    assert subprocess.run(["true"]).returncode == 0
'''
MARKED = '''import subprocess

import pytest


@pytest.mark.ngspice
def test_marked():
    proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    assert proc.returncode == 0 and "ngspice" in proc.stdout.lower(), proc.stdout + proc.stderr


@pytest.mark.slow
def test_marked_slow():
    proc = subprocess.run(["sta", "-version"], capture_output=True, text=True)
    assert proc.returncode == 0 and proc.stdout.strip(), proc.stdout + proc.stderr
'''
REFUSED = {"test_body": "ngspice", "test_caught_by_the_code_under_test": "ngspice", "test_by_its_path": "ngspice",
           "test_wunoise_worker": "ngspice", "test_child_process": "ngspice", "test_module_fixture": "ngspice",
           "test_sta": "sta", "test_slow_mark_does_not_allow_ngspice": "ngspice"}


def _inner(tmp_path: Path, request, files: dict[str, str], *args: str) -> subprocess.CompletedProcess[str]:
    """A pytest of its own on files in tmp_path, with the project's pytest configuration and the guard."""
    folder = tmp_path / "inner"
    folder.mkdir()
    (folder / "conftest.py").write_text(INNER_CONFTEST)
    for name, text in files.items():
        (folder / name).write_text(text)
    guard = request.config.pluginmanager.get_plugin("tool-guard")
    env = {**os.environ, "PYTHONPATH": str(TESTS), "REAL_NGSPICE": guard.real["ngspice"] or "",
           "PYTEST_ADDOPTS": "", "PYTEST_CURRENT_TEST": ""}
    return subprocess.run([sys.executable, "-m", "pytest", "-c", str(ROOT / "pyproject.toml"), "--rootdir", str(folder),
                           "-p", "no:cacheprovider", "--basetemp", str(tmp_path / "base"), "-rfE", "-q", *args,
                           str(folder)], capture_output=True, text=True, cwd=folder, env=env)


def test_the_suite_registers_the_guard_and_the_mark(request):
    assert isinstance(request.config.pluginmanager.get_plugin("tool-guard"), Guard)
    for mark in (NGSPICE, SLOW):
        assert any(line.startswith(f"{mark}:") for line in request.config.getini("markers")), mark
    assert request.config.getoption("strict_markers")


@pytest.mark.slow
def test_every_unmarked_route_to_a_tool_fails_by_name(tmp_path, request):
    proc = _inner(tmp_path, request, {"test_inner.py": UNMARKED})
    out = proc.stdout + proc.stderr
    assert proc.returncode == 1, out
    for name, tool in REFUSED.items():
        mark = NGSPICE if tool == "ngspice" else SLOW
        assert re.search(rf"^(FAILED|ERROR) test_inner\.py::{name}\b", out, re.M), f"{name} not failed:\n{out}"
        assert f"test_inner.py::{name} started {tool} without @pytest.mark.{mark}" in out, out
    assert re.search(r"^(FAILED|ERROR) test_inner\.py::test_without_ngspice", out, re.M) is None, out
    assert "test_without_ngspice" not in out.split("short test summary")[-1], out
    # each refused start once, the module fixture's at its setup (an error), the rest in their call
    assert re.search(r"7 failed, 1 passed, 1 error", out), out


@pytest.mark.slow
def test_the_fast_tier_deselects_the_marked_tests(tmp_path, request):
    proc = _inner(tmp_path, request, {"test_marked.py": MARKED}, "-m", f"not {NGSPICE} and not {SLOW}")
    assert proc.returncode == 5 and "2 deselected" in proc.stdout, proc.stdout + proc.stderr


@pytest.mark.slow
def test_a_misspelled_mark_is_an_error(tmp_path, request):
    proc = _inner(tmp_path, request, {"test_typo.py": MARKED.replace("mark.ngspice", "mark.ngspcie")})
    out = proc.stdout + proc.stderr
    assert proc.returncode != 0 and "'ngspcie' not found in `markers` configuration option" in out, out


@pytest.mark.ngspice
def test_marked_tests_run_their_tools_untouched(tmp_path, request):
    proc = _inner(tmp_path, request, {"test_marked.py": MARKED})
    assert proc.returncode == 0 and "2 passed" in proc.stdout, proc.stdout + proc.stderr


def test_make_test_fast_runs_the_fast_tier():
    recipe = re.search(r"^test-fast:.*\n((?:\t.*\n)+)", (ROOT / "Makefile").read_text(), re.M)
    assert recipe and f'-m "not {NGSPICE} and not {SLOW}"' in recipe.group(1), recipe
