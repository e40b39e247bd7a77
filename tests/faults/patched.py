"""Runs a deliberate test bug: a tests/faults/*.patch applied to a temporary copy of wunoise/.

patched_tree copies the package (without caches) to a folder, applies the patch there with
`patch -p1` at fuzz 0 (every context line as written), and only then links the repository's
other top-level entries beside it (the package finds tests/cases and UNMET.md through its own
path). A patch that does not apply, changes nothing, or touches anything outside wunoise/
raises PatchError: the test fails, it never skips. run_patched runs a snippet against that
copy in a subprocess (run_copy, which runs the same snippet on the real package for the
healthy side), so the test's own process keeps the real package, and returns the JSON value
the snippet leaves in RESULT.
"""
from __future__ import annotations

import filecmp
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = ROOT / "wunoise"
FAULTS = Path(__file__).resolve().parent
MARK = "PATCHED-RESULT "


class PatchError(RuntimeError):
    """The deliberate bug could not be planted, or the patched copy did not run to its result."""


def _changed(a: Path, b: Path) -> list[str]:
    """Files that differ between two package trees (relative paths), either side's extra files too."""
    cmp = filecmp.dircmp(a, b, ignore=["__pycache__"])
    out: list[str] = []

    def walk(c: filecmp.dircmp, rel: str) -> None:
        out.extend(f"{rel}{n}" for n in c.left_only + c.right_only + c.diff_files + c.funny_files)
        for name, sub in c.subdirs.items():
            walk(sub, f"{rel}{name}/")
    walk(cmp, "")
    return out


def patched_tree(patch: Path, folder: Path) -> Path:
    """folder/tree holding wunoise/ with the patch applied; returns folder/tree."""
    if shutil.which("patch") is None:
        raise PatchError("no `patch` program on this machine: the deliberate bug cannot be planted")
    tree = folder / "tree"
    shutil.copytree(PACKAGE, tree / "wunoise", ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    proc = subprocess.run(["patch", "-p1", "--fuzz=0", "--forward", "--batch", "--no-backup-if-mismatch",
                           "--reject-file=-", "-d", str(tree), "-i", str(patch)], capture_output=True, text=True)
    log = (proc.stdout + proc.stderr).strip()
    if proc.returncode != 0:
        raise PatchError(f"{patch.name} does not apply to wunoise/ (patch exit {proc.returncode}):\n{log}")
    outside = [p.name for p in tree.iterdir() if p.name != "wunoise"]
    if outside:
        raise PatchError(f"{patch.name} writes outside wunoise/: {', '.join(outside)}")
    if not _changed(PACKAGE, tree / "wunoise"):
        raise PatchError(f"{patch.name} changes nothing in wunoise/")
    for entry in ROOT.iterdir():
        # a folder holding the copy itself (out/, where pytest's folders are) is not linked: the
        # link would make a loop that tools walking the repository (setuptools' pip install -e) follow
        if entry.name not in ("wunoise", ".git") and not tree.resolve().is_relative_to(entry.resolve()):
            (tree / entry.name).symlink_to(entry)
    return tree


def run_copy(snippet: str, args: object = None, tree: Path | None = None) -> object:
    """The RESULT the snippet sets (JSON), run in a fresh interpreter on the package in tree
    (None: the repository's own); the snippet reads its arguments from ARGS (JSON). The same
    snippet on both sides makes the healthy and the patched run the same code but for the patch."""
    package = (tree or ROOT) / "wunoise"
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(tree or ROOT), *filter(None, [os.environ.get("PYTHONPATH")])])}
    # wunoise/ is a namespace package (no __init__.py): every module it loaded is checked instead
    code = ("import json, sys\n"
            "ARGS = json.loads(sys.argv[1])\n"
            f"{snippet}\n"
            "other = sorted(m.__file__ for n, m in list(sys.modules.items()) if n.split('.')[0] == 'wunoise'\n"
            f"               and getattr(m, '__file__', None) and not m.__file__.startswith({str(package) + os.sep!r}))\n"
            "if other:\n"
            "    sys.exit(f'modules not of the package asked for: {other}')\n"
            f"print({MARK!r} + json.dumps(RESULT))\n")
    proc = subprocess.run([sys.executable, "-c", code, json.dumps(args)], cwd=tree or ROOT, env=env,
                          capture_output=True, text=True)
    results = [line[len(MARK):] for line in proc.stdout.splitlines() if line.startswith(MARK)]
    if proc.returncode != 0 or len(results) != 1:
        raise PatchError(f"{package}: the snippet exited {proc.returncode} with {len(results)} results\n"
                         f"{proc.stdout[-2000:]}\n{proc.stderr[-4000:]}")
    return json.loads(results[0])


def run_patched(patch: Path, folder: Path, snippet: str, args: object = None) -> object:
    """run_copy on a copy of wunoise/ in folder with the patch applied."""
    return run_copy(snippet, args, patched_tree(patch, folder))
