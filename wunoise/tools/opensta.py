"""OpenSTA runs: the `sta` binary on a Tcl script from tcl/, its log checked for problems."""
from __future__ import annotations

import atexit
import os
import re
import shutil
import signal
import subprocess
import tempfile
import threading
from pathlib import Path
from typing import Mapping

from ..files import write_text
from ..sim.counts import HANG_GUARD_S

TCL_DIR = Path(__file__).parent / "tcl"
PROBLEM = re.compile(r"warning|error", re.I)  # Yosys writes ERROR:, OpenSTA Error:
# sta, yosys, magic and netgen take no limit by count on a whole run (no step or iteration
# budget a script can set), so no run of them is bounded: each ends by itself. Each is given
# only HANG_GUARD_S (sim/counts.py, 24 h) against a wedged process, far past any run they make
# (the longest measured: magic extracting the 2048x64 SRAM macro's 512-row column, 55 s on one
# core at load 10 of 8); a run past it is an error naming the command (hang_error), never a verdict.


class CheckError(RuntimeError):
    """A tool is missing or a check could not run (a failed check is a CheckResult, not this)."""


def tool_path(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise CheckError(f"{name} not on PATH")
    return path


_SCRATCH: dict[int, str] = {}  # this process's scratch folder for the tools, by process id
_SCRATCH_LOCK = threading.Lock()


def tool_scratch() -> str:
    """A folder of this process, made on first use and removed when it exits, that the tools
    get as HOME and TMPDIR. Yosys writes its command history under $HOME (.local/state/yosys)
    and a Liberty cache in $TMPDIR, both at every run; its abc hangs with a TMPDIR of 36
    characters or more (Yosys 0.69, measured: 35 ran), so the folder is a short one in /tmp
    rather than the caller's TMPDIR."""
    with _SCRATCH_LOCK:
        pid = os.getpid()
        if pid not in _SCRATCH:
            _SCRATCH[pid] = tempfile.mkdtemp(prefix="wunoise-", dir="/tmp")
            atexit.register(_remove_scratch, pid)
        return _SCRATCH[pid]


def _remove_scratch(pid: int) -> None:
    if os.getpid() == pid:  # a forked child leaves its parent's folder alone
        shutil.rmtree(_SCRATCH.pop(pid), ignore_errors=True)


def tool_env(**extra: str) -> dict[str, str]:
    """The environment of a tool run: HOME and TMPDIR in this process's scratch folder, and a
    TERM (Yosys' abc hangs without one; seen on these machines)."""
    env = dict(os.environ)
    scratch = tool_scratch()
    env.update(HOME=scratch, TMPDIR=scratch, TERM=env.get("TERM") or "dumb", **extra)
    return env


def problem_lines(log: str) -> tuple[str, ...]:
    return tuple(line for line in log.splitlines() if PROBLEM.search(line))


def hang_error(what: str, kept: Path | None = None) -> CheckError:
    """A tool run past the hang guard: a wedged process, an error naming the command."""
    log = f" (log {kept})" if kept else ""
    return CheckError(f"{what}: hung, no end in {HANG_GUARD_S:g} s, the hang guard (not a verdict){log}")


def run_sta(script: str, env: Mapping[str, str], log_path: Path | None = None) -> str:
    """OpenSTA's log of tcl/<script>. A run past the hang guard or a crash (killed by a signal)
    is a CheckError naming the script and the log kept (log_path, or a temporary file); any
    other exit status is left in the log as an Error line for the check reading it."""
    path = TCL_DIR / script
    try:
        proc = subprocess.run([tool_path("sta"), "-no_init", "-no_splash", "-exit", str(path)],
                              capture_output=True, text=True, env=tool_env(**env), timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired as exc:
        raise hang_error(f"sta {path}", keep_log(log_path, f"sta-{path.stem}", output_of(exc))) from None
    log = proc.stdout + proc.stderr
    if proc.returncode < 0:
        kept = keep_log(log_path, f"sta-{path.stem}", log)
        raise CheckError(f"sta {path}: crashed ({signal_name(proc.returncode)}) (log {kept})")
    if proc.returncode != 0:
        log += f"\nError: sta exited with {proc.returncode}"
    return log


def output_of(exc: subprocess.TimeoutExpired) -> str:
    """What a tool stopped by the hang guard printed (bytes, whatever run()'s text=)."""
    return "".join(x.decode(errors="replace") if isinstance(x, bytes) else x or "" for x in (exc.stdout, exc.stderr))


def signal_name(returncode: int) -> str:
    try:
        return signal.Signals(-returncode).name
    except ValueError:
        return f"signal {-returncode}"


def keep_log(path: Path | None, stem: str, text: str) -> Path:
    """The log of a tool run that failed, at path or in a new temporary file."""
    if path is None:
        fd, name = tempfile.mkstemp(prefix=f"wunoise-{stem}-", suffix=".log")
        os.close(fd)
        path = Path(name)
    write_text(path, text)
    return path
