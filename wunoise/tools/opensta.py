"""OpenSTA runs: the `sta` binary on a Tcl script from tcl/, its log checked for problems."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import Mapping

TCL_DIR = Path(__file__).parent / "tcl"
PROBLEM = re.compile(r"warning|error", re.I)  # Yosys writes ERROR:, OpenSTA Error:


class CheckError(RuntimeError):
    """A tool is missing or a check could not run (a failed check is a CheckResult, not this)."""


def tool_path(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise CheckError(f"{name} not on PATH")
    return path


def tool_env(**extra: str) -> dict[str, str]:
    env = dict(os.environ)
    # Yosys' abc hangs with a long TMPDIR or no TERM (seen on these machines).
    env.update(TMPDIR="/tmp", TERM=env.get("TERM") or "dumb", **extra)
    return env


def problem_lines(log: str) -> tuple[str, ...]:
    return tuple(line for line in log.splitlines() if PROBLEM.search(line))


def run_sta(script: str, env: Mapping[str, str], timeout_s: float = 300) -> str:
    proc = subprocess.run([tool_path("sta"), "-no_init", "-no_splash", "-exit", str(TCL_DIR / script)],
                          capture_output=True, text=True, env=tool_env(**env), timeout=timeout_s)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        log += f"\nError: sta exited with {proc.returncode}"
    return log
