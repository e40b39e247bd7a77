"""magic runs: a Tcl script from tcl/ with the kit's magicrc, in a folder of its own.

Reusable by every layout flow (cell extraction here; bitline capacitance may use it too).
"""
from __future__ import annotations

import subprocess
from functools import lru_cache
from pathlib import Path
from typing import Mapping

from ..files import write_text
from ..sim.counts import HANG_GUARD_S
from .opensta import TCL_DIR, CheckError, hang_error, keep_log, output_of, tool_env, tool_path


@lru_cache(maxsize=1)
def magic_version() -> str:
    """`magic --version` (e.g. 8.3.629): part of every extraction cache key."""
    try:
        proc = subprocess.run([tool_path("magic"), "--version"], capture_output=True, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise hang_error("magic --version") from None
    version = proc.stdout.strip()
    if proc.returncode != 0 or not version:
        raise CheckError(f"magic --version failed: {proc.stderr.strip() or proc.returncode}")
    return version


def run_magic(script: str, rcfile: Path, workdir: Path, env: Mapping[str, str]) -> str:
    """Run tcl/<script> batch (no display) in workdir; returns the log (also workdir/magic.log).
    A non-zero exit or a run past the hang guard is a CheckError naming the log; the caller
    checks what was written."""
    workdir.mkdir(parents=True, exist_ok=True)
    if not rcfile.is_file():
        raise CheckError(f"magic rcfile missing: {rcfile}")
    try:
        proc = subprocess.run([tool_path("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(TCL_DIR / script)],
                              capture_output=True, text=True, cwd=workdir, env=tool_env(**env), timeout=HANG_GUARD_S,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise hang_error(f"magic {script}", keep_log(workdir / "magic.log", "magic", output_of(exc))) from None
    log = proc.stdout + proc.stderr
    write_text(workdir / "magic.log", log)
    if proc.returncode != 0:
        raise CheckError(f"magic {script} exited with {proc.returncode} (log {workdir / 'magic.log'})")
    return log
