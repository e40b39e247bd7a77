"""The fast test tier: the `ngspice` and `slow` marks and the guard that keeps them true.

A test that starts ngspice (in its body, through a fixture, or through a process of wunoise: a
command, a Dask worker, a patched copy) carries `@pytest.mark.ngspice`; one that starts sta,
yosys, magic or netgen and no ngspice carries `@pytest.mark.slow` (so does a test measured over
half a second on one core for another reason, such as a parse of the kit's Liberty: that part is
not guarded). `pytest -m "not ngspice and not slow"` is the fast tier.

No list keeps the tool marks true, the guard does: while a test is set up, run and torn down,
the tools its marks do not allow (ngspice without `ngspice`; sta, yosys, magic and netgen without
either mark) do not start. In this process an audit hook refuses the tool (found on PATH or named
by its path); in a child process the tool's name on PATH is first a script that refuses it.
Either way the start is written down and the test's report is a failure naming the test, even
when the code under test caught the error. The guard holds in every run, so the whole suite, as
CI runs it, fails on an unmarked test as well.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

import pytest

# registered, with what each means, in pyproject.toml's [tool.pytest.ini_options]
NGSPICE, SLOW = "ngspice", "slow"
# each guarded tool and the marks that allow it
ALLOWED_BY = {"ngspice": (NGSPICE,), "sta": (NGSPICE, SLOW), "yosys": (NGSPICE, SLOW),
              "magic": (NGSPICE, SLOW), "netgen": (NGSPICE, SLOW)}
SHIM_TAG = "# wunoise test guard"
SHIM = """#!/bin/sh
# wunoise test guard: {tool} as a test whose marks do not allow it finds it on PATH; the start is
# written down and refused.
printf '%s\\t%s\\n' {tool} "${{PYTEST_CURRENT_TEST:-a test}}" >> '{log}'
echo "{tool} refused: started by a test without @pytest.mark.{mark}" >&2
exit 97
"""


class UnmarkedStart(RuntimeError):
    """A guarded tool started by a test whose marks do not allow it."""


def refusal(nodeid: str, starts: list[tuple[str, str]]) -> str:
    tools = sorted({tool for tool, _ in starts})
    marks = " or ".join(sorted({f"@pytest.mark.{ALLOWED_BY[t][-1]}" for t in tools}))
    return (f"{nodeid} started {', '.join(tools)} without {marks} ({len(starts)} start(s): "
            f"{'; '.join(sorted({where for _, where in starts}))}): mark it, or keep the tool out of it")


def is_shim(path: str) -> bool:
    try:
        with open(path, "rb") as f:
            return SHIM_TAG.encode() in f.read(200)
    except OSError:
        return False


def real_tool(name: str) -> str | None:
    """The tool on PATH, past the guards' own scripts (a pytest run inside a test finds its
    parent's first), as its real path."""
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        path = os.path.join(folder or ".", name)
        if os.path.isfile(path) and os.access(path, os.X_OK) and not is_shim(path):
            return os.path.realpath(path)
    return None


def refused_tools(item: pytest.Item) -> tuple[str, ...]:
    marks = {m.name for m in item.iter_markers()}
    return tuple(t for t, allowed in ALLOWED_BY.items() if not marks & set(allowed))


class Guard:
    """Refuses each test the tools its marks do not allow, and fails that test's report."""

    def __init__(self, config: pytest.Config):
        self.config = config
        self.real = {t: real_tool(t) for t in ALLOWED_BY}
        self.item: pytest.Item | None = None  # the test being run while it is refused a tool
        self.refused: tuple[str, ...] = ()
        self.starts: list[tuple[str, str]] = []  # starts refused in this process, not yet reported
        self.log: Path | None = None
        self.log_seen = 0  # lines of the children's log already reported
        self.saved_path: str | None = None
        sys.addaudithook(self._audit)

    def _shim_dir(self, tools: tuple[str, ...]) -> Path:
        """A folder holding a refusing script for each of tools, in the run's base temporary folder."""
        base = self.config._tmp_path_factory.getbasetemp() / "tool-guard"
        if self.log is None:
            base.mkdir(parents=True, exist_ok=True)
            self.log = base / "starts.log"
            self.log.write_text("")
        folder = base / "-".join(tools)
        if not folder.is_dir():
            folder.mkdir()
            for tool in tools:
                shim = folder / tool
                shim.write_text(SHIM.format(tool=tool, log=self.log, mark=ALLOWED_BY[tool][-1]))
                shim.chmod(0o755)
        return folder

    def _audit(self, event: str, args: tuple) -> None:
        if event != "subprocess.Popen" or self.item is None:
            return
        executable, argv, _cwd, env = args
        first = os.fsdecode(executable or (argv if isinstance(argv, (str, bytes)) else argv[0]))
        path = first if os.sep in first else shutil.which(first, path=(env or os.environ).get("PATH"))
        if not path:
            return
        real = os.path.realpath(path)
        for tool in self.refused:
            if real == self.real[tool] or (os.path.basename(path) == tool and is_shim(path)):
                self.starts.append((tool, f"{first} in this process"))
                raise UnmarkedStart(refusal(self.item.nodeid, self.starts))

    def _children(self) -> list[tuple[str, str]]:
        if self.log is None:
            return []
        lines = self.log.read_text().splitlines()
        new, self.log_seen = lines[self.log_seen:], len(lines)
        return [(tool, f"in a process started while {where} ran") for tool, _, where in
                (line.partition("\t") for line in new)]

    @pytest.hookimpl(tryfirst=True)
    def pytest_runtest_setup(self, item: pytest.Item) -> None:
        self.refused = refused_tools(item)
        if self.refused:
            self.saved_path = os.environ.get("PATH")
            os.environ["PATH"] = os.pathsep.join([str(self._shim_dir(self.refused)), *filter(None, [self.saved_path])])
            self.item = item

    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_teardown(self, item: pytest.Item, nextitem: pytest.Item | None):
        try:
            return (yield)
        finally:
            if self.item is not None:
                if self.saved_path is None:
                    os.environ.pop("PATH", None)
                else:
                    os.environ["PATH"] = self.saved_path
                self.item, self.refused = None, ()

    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_makereport(self, item: pytest.Item, call: pytest.CallInfo):
        report = yield
        starts = [s for s in self.starts + self._children() if s[0] in refused_tools(item)]
        self.starts = []
        if starts:
            report.outcome = "failed"
            report.longrepr = refusal(item.nodeid, starts)
        return report
