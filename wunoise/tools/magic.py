"""magic runs: a Tcl script from tcl/ with the kit's magicrc, in a folder of its own.

Reusable by every layout flow (cell extraction here; bitline capacitance may use it too).
"""
from __future__ import annotations

import subprocess
from functools import lru_cache
from pathlib import Path
from typing import Mapping

from ..files import write_text
from .opensta import TCL_DIR, CheckError, tool_env, tool_path


@lru_cache(maxsize=1)
def magic_version() -> str:
    """`magic --version` (e.g. 8.3.629): part of every extraction cache key."""
    proc = subprocess.run([tool_path("magic"), "--version"], capture_output=True, text=True, timeout=60)
    version = proc.stdout.strip()
    if proc.returncode != 0 or not version:
        raise CheckError(f"magic --version failed: {proc.stderr.strip() or proc.returncode}")
    return version


def run_magic(script: str, rcfile: Path, workdir: Path, env: Mapping[str, str], timeout_s: float = 300) -> str:
    """Run tcl/<script> batch (no display) in workdir; returns the log (also workdir/magic.log).
    A non-zero exit is a CheckError naming the log; the caller checks what was written."""
    workdir.mkdir(parents=True, exist_ok=True)
    if not rcfile.is_file():
        raise CheckError(f"magic rcfile missing: {rcfile}")
    proc = subprocess.run([tool_path("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(TCL_DIR / script)],
                          capture_output=True, text=True, cwd=workdir, env=tool_env(**env), timeout=timeout_s,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    write_text(workdir / "magic.log", log)
    if proc.returncode != 0:
        raise CheckError(f"magic {script} exited with {proc.returncode} (log {workdir / 'magic.log'})")
    return log
