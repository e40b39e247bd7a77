"""A fresh machine: a clean clone holds every file the tests read (git tracks it, whatever
.gitignore hides), and the product's tool runs leave the home folder as they found it."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path
from typing import Iterable

import pytest

from conftest import ROOT

# The folders whose files the tests open: their own inputs and faults, the samples they compare
# with what the code writes, and the reports they read.
READ_BY_TESTS = ("tests", "samples", "reports")
HIDDEN_KINDS = ("*.spef", "*.def", "*.log")  # .gitignore hides these; fixtures of these kinds are added with -f


def _git(root: Path, *args: str) -> str:
    git = shutil.which("git")
    if git is None:
        raise RuntimeError("git not on PATH: the tracked files cannot be listed")
    proc = subprocess.run([git, "-C", str(root), *args], capture_output=True, text=True)
    if proc.returncode:
        raise RuntimeError(f"git {' '.join(args)} in {root} failed: {proc.stderr.strip()}")
    return proc.stdout


def untracked_files(root: Path, folders: Iterable[str]) -> list[str]:
    """Files under the folders of a git checkout that git does not track: a clean clone lacks
    them. A folder that is missing or holds no file cannot be checked and is an error."""
    folders = tuple(folders)
    top = _git(root, "rev-parse", "--show-toplevel").strip()
    if Path(top).resolve() != root.resolve():
        raise RuntimeError(f"{root} is not the top of a git checkout (git's is {top})")
    tracked = set(_git(root, "ls-files", "-z", "--", *folders).split("\0")) - {""}
    found: set[str] = set()
    for folder in folders:
        files = {p.relative_to(root).as_posix() for p in (root / folder).rglob("*")
                 if p.is_file() and "__pycache__" not in p.parts}
        if not files:
            raise RuntimeError(f"{root / folder}: no file to check (missing or empty)")
        found |= files
    return sorted(found - tracked)


def test_every_file_the_tests_read_is_tracked():
    assert untracked_files(ROOT, READ_BY_TESTS) == []


def test_fixtures_of_the_hidden_kinds_stay_tracked():
    """.gitignore hides *.spef, *.def and *.log; the fixtures of those kinds are still in git."""
    ignored = _git(ROOT, "ls-files", "-z", "--cached", "--ignored", "--exclude-standard", "--", *READ_BY_TESTS)
    hidden = sorted(set(ignored.split("\0")) - {""})
    assert "tests/cases/xtalk/routed/xtalk_lines.spef" in hidden
    for kind in HIDDEN_KINDS:
        assert kind in (ROOT / ".gitignore").read_text().split(), kind
    assert all((ROOT / path).is_file() for path in hidden)


# --- the check itself, on a repository made wrong ------------------------------------------------

def _repo(tmp_path: Path) -> Path:
    root = tmp_path / "repo"
    for rel in ("tests/cases/a.v", "tests/fixtures/b.txt", "samples/c.lib"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text(rel)
    (root / ".gitignore").write_text("\n".join(HIDDEN_KINDS) + "\n__pycache__/\n")
    _git(root.parent, "init", "-q", str(root))
    _git(root, "add", ".")
    return root


@pytest.mark.parametrize("rel", ["tests/cases/routed/d.spef", "tests/fixtures/e.def", "tests/faults/f.log",
                                 "samples/g.lib"])
def test_one_untracked_file_among_tracked_ones_is_named(tmp_path, rel):
    root = _repo(tmp_path)
    assert untracked_files(root, ("tests", "samples")) == []
    (root / rel).parent.mkdir(parents=True, exist_ok=True)
    (root / rel).write_text("not added")
    assert untracked_files(root, ("tests", "samples")) == [rel]
    _git(root, "add", "-f", rel)  # added by force past .gitignore: tracked again
    assert untracked_files(root, ("tests", "samples")) == []


def test_bytecode_caches_are_not_inputs(tmp_path):
    root = _repo(tmp_path)
    (root / "tests" / "__pycache__").mkdir()
    (root / "tests" / "__pycache__" / "x.pyc").write_bytes(b"\0")
    assert untracked_files(root, ("tests",)) == []


def test_a_check_that_cannot_list_fails(tmp_path, monkeypatch):
    root = _repo(tmp_path)
    with pytest.raises(RuntimeError, match="no file to check"):
        untracked_files(root, ("tests", "reports"))  # reports/ is missing
    (root / "reports").mkdir()
    with pytest.raises(RuntimeError, match="no file to check"):
        untracked_files(root, ("reports",))  # and empty
    shutil.rmtree(root / ".git")
    with pytest.raises(RuntimeError, match="not the top of a git checkout|rev-parse .* failed"):
        untracked_files(root, ("tests",))  # not a git checkout (or inside another one)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(RuntimeError, match="git not on PATH"):
        untracked_files(ROOT, READ_BY_TESTS)


# --- the product's tool runs leave HOME and the temporary folder as they found them ------------

DIVIDER = """* divider
VDD vdd 0 1.2
R1 vdd a 1k
R2 a 0 1k
.tran 5p 1n
.meas tran va FIND v(a) AT=0.5n
.end
"""
COMBINATIONAL = "module t(input a, b, c, output y); assign y = (a & b) ^ c; endmodule\n"


@pytest.fixture()
def empty_home(tmp_path, monkeypatch):
    """An empty HOME and an empty TMPDIR (Python's own temporary folder re-read from it)."""
    import tempfile
    home, tmp = tmp_path / "home", tmp_path / "tmp"
    home.mkdir()
    tmp.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("TMPDIR", str(tmp))
    monkeypatch.setattr(tempfile, "tempdir", None)
    return home, tmp


@pytest.mark.ngspice
def test_ngspice_runs_keep_their_history_out_of_home(kit, tmp_path, empty_home):
    """`ngspice -p` writes .ngspice_history to $HOME when it exits on its own (the end of its
    input: the engine's process gone without stopping it); the product runs it with the run's
    folder as HOME."""
    from wunoise.sim.engine import Engine
    from wunoise.sim.ngspice import Ngspice, Sim, run_batch
    home, tmp = empty_home
    sim = Sim("divider", DIVIDER, ("va",))
    with Engine(kit, tmp_path / "work", None, jobs=1, progress=False) as eng:
        (got,) = eng.map(lambda s, simulator: simulator.run(s), [sim], "divider")
    batch = run_batch(kit, sim, tmp_path / "batch")  # ngspice -b
    assert got["va"] == pytest.approx(0.6, abs=1e-6) and batch.measures["va"] == pytest.approx(0.6, abs=1e-6)
    worker = Ngspice(kit, tmp_path / "worker")
    worker.start()
    assert "wunoise" in worker.command("echo wunoise")
    assert worker.proc is not None and worker.proc.stdin is not None
    worker.proc.stdin.close()  # the end of its input: ngspice quits by itself
    assert worker.proc.wait() == 0
    assert (tmp_path / "worker" / ".ngspice_history").is_file()  # where it went
    assert sorted(home.iterdir()) == [] and sorted(tmp.iterdir()) == []


@pytest.mark.slow
def test_yosys_runs_leave_home_and_tmpdir_empty_and_their_scratch_goes_at_exit(kit, tmp_path, empty_home):
    """yosys_map in a process of its own: its HOME and TMPDIR stay empty while it runs, and
    the scratch folder the tools got is gone once the process has exited."""
    import subprocess
    import sys
    home, tmp = empty_home
    lib = kit.root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    (tmp_path / "t.v").write_text(COMBINATIONAL)
    script = (
        "import os, sys\n"
        "from pathlib import Path\n"
        "from wunoise.tools.opensta import tool_scratch\n"
        "from wunoise.tools.yosys import netlist_cells, yosys_map\n"
        f"d = Path({str(tmp_path)!r})\n"
        f"log = yosys_map(d / 't.v', 't', Path({str(lib)!r}), Path({str(lib)!r}), d / 't.mapped.v')\n"
        "assert 'ERROR' not in log, log\n"
        "print(tool_scratch())\n"
        "print(sum(netlist_cells(d / 't.mapped.v').values()))\n"
        "print(len(os.listdir(os.environ['HOME'])), len(os.listdir(os.environ['TMPDIR'])))\n")
    proc = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    scratch, cells, left = proc.stdout.splitlines()
    assert int(cells) > 0  # yosys mapped the design
    assert left == "0 0"  # nothing in HOME or TMPDIR while the process ran
    assert scratch.startswith("/tmp/wunoise-") and len(scratch) < 36  # short: Yosys' abc hangs on a longer TMPDIR
    assert not Path(scratch).exists()  # removed at exit
    assert sorted(home.iterdir()) == [] and sorted(tmp.iterdir()) == []
