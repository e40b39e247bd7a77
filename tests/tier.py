"""The fast test tier: the `ngspice` mark and the guard that keeps it true.

A test that starts ngspice (in its body, through a fixture, or through a process of wunoise: a
command, a Dask worker, a patched copy) carries `@pytest.mark.ngspice`; `pytest -m "not ngspice"`
runs the others. No list keeps the marks true, the guard does: while a test without the mark is
set up, run and torn down, ngspice does not start. In this process an audit hook refuses a start
of the kit's ngspice (found on PATH or named by its path); in a child process the first `ngspice`
on PATH is a script that refuses it. Either way the start is written down and the test's report
is a failure naming the test, even when the code under test caught the error. The guard holds in
every run, so the whole suite, as CI runs it, fails on an unmarked ngspice test as well.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

import pytest

MARK = "ngspice"  # registered, with what it means, in pyproject.toml's [tool.pytest.ini_options]
SHIM_TAG = "# wunoise test guard"
SHIM = """#!/bin/sh
# wunoise test guard: ngspice as a test without the ngspice mark finds it on PATH: the start is written down and refused.
printf '%s\\n' "${{PYTEST_CURRENT_TEST:-a test without the ngspice mark}}" >> '{log}'
echo "ngspice refused: a test without the {mark} mark started it" >&2
exit 97
"""


class UnmarkedNgspice(RuntimeError):
    """ngspice started by a test without the ngspice mark."""


def refusal(nodeid: str, starts: list[str]) -> str:
    return (f"{nodeid} started ngspice without @pytest.mark.{MARK} ({len(starts)} start(s): "
            f"{'; '.join(sorted(set(starts)))}): mark it, or keep ngspice out of it")


def is_shim(path: str) -> bool:
    try:
        with open(path, "rb") as f:
            return SHIM_TAG.encode() in f.read(200)
    except OSError:
        return False


def real_ngspice() -> str | None:
    """The ngspice on PATH, past the guards' own scripts (a pytest run inside a test finds its
    parent's first), as its real path."""
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        path = os.path.join(folder or ".", "ngspice")
        if os.path.isfile(path) and os.access(path, os.X_OK) and not is_shim(path):
            return os.path.realpath(path)
    return None


class Guard:
    """Refuses ngspice to every test without the mark and fails that test's report."""

    def __init__(self, config: pytest.Config):
        self.config = config
        self.real = real_ngspice()
        self.item: pytest.Item | None = None  # the unmarked test being run, or None
        self.starts: list[str] = []  # starts refused in this process, not yet reported
        self.log: Path | None = None
        self.log_seen = 0  # lines of the children's log already reported
        self.saved_path: str | None = None
        sys.addaudithook(self._audit)

    def _shim_dir(self) -> Path:
        """The folder holding the refusing `ngspice`, in the run's base temporary folder."""
        folder = self.config._tmp_path_factory.getbasetemp() / "ngspice-guard"
        if self.log is None:
            (folder / "bin").mkdir(parents=True, exist_ok=True)
            self.log = folder / "starts.log"
            self.log.write_text("")
            shim = folder / "bin" / "ngspice"
            shim.write_text(SHIM.format(log=self.log, mark=MARK))
            shim.chmod(0o755)
        return folder / "bin"

    def _audit(self, event: str, args: tuple) -> None:
        if event != "subprocess.Popen" or self.item is None:
            return
        executable, argv, _cwd, env = args
        first = executable or (argv if isinstance(argv, (str, bytes)) else argv[0])
        first = os.fsdecode(first)
        path = first if os.sep in first else shutil.which(first, path=(env or os.environ).get("PATH"))
        if path and (os.path.realpath(path) == self.real or is_shim(path)):
            self.starts.append(f"{first} in this process")
            raise UnmarkedNgspice(refusal(self.item.nodeid, self.starts))

    def _children(self) -> list[str]:
        if self.log is None:
            return []
        lines = self.log.read_text().splitlines()
        new, self.log_seen = lines[self.log_seen:], len(lines)
        return [f"in a process started while {line} ran" for line in new]

    @pytest.hookimpl(tryfirst=True)
    def pytest_runtest_setup(self, item: pytest.Item) -> None:
        if item.get_closest_marker(MARK) is None:
            self.saved_path = os.environ.get("PATH", "")
            os.environ["PATH"] = f"{self._shim_dir()}{os.pathsep}{self.saved_path}"
            self.item = item

    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_teardown(self, item: pytest.Item, nextitem: pytest.Item | None):
        try:
            return (yield)
        finally:
            if self.item is not None:
                os.environ["PATH"] = self.saved_path or ""
                self.item = None

    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_makereport(self, item: pytest.Item, call: pytest.CallInfo):
        report = yield
        starts = self.starts + self._children()
        self.starts = []
        if starts and item.get_closest_marker(MARK) is None:
            report.outcome = "failed"
            report.longrepr = refusal(item.nodeid, starts)
        return report
