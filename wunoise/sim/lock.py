"""One run at a time writes a folder's results: a lock file per kind of run.

Two studies on one --out would each write curves.csv, shapes.csv and rules.csv and the last to
finish would win while both reported success. A run that writes a corner folder's results holds
`<folder>/.wunoise-<kind>.lock` (its pid, host, command and start time); another run of the same
kind on the same folder stops at once with an error naming it. A lock whose pid is no longer
alive on this host (a killed run) is taken over with a warning. Runs of other kinds (a keeper
sweep beside a study) and other corners keep sharing out/ and its cache, as before.
"""
from __future__ import annotations

import os
import socket
import sys
import time
from contextlib import contextmanager
from pathlib import Path
from typing import Iterator

from ..messages import warn
from .workdirs import pid_alive


class LockError(RuntimeError):
    """Another live run holds the folder."""


def _holder(path: Path) -> dict[str, str]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        return {}
    return dict(line.split("=", 1) for line in text.splitlines() if "=" in line)


def _take(path: Path, command: str) -> bool:
    """Create the lock file; False if it exists."""
    try:
        fd = os.open(path, os.O_CREAT | os.O_EXCL | os.O_WRONLY, 0o644)
    except FileExistsError:
        return False
    try:
        with os.fdopen(fd, "w") as f:
            f.write(f"pid={os.getpid()}\nhost={socket.gethostname()}\ncommand={command}\n"
                    f"started={time.strftime('%Y-%m-%d %H:%M:%S')}\n")
    except OSError as exc:  # a full disk: no half-written lock left behind to be taken over
        path.unlink(missing_ok=True)
        raise OSError(exc.errno, f"cannot write {path}: {exc.strerror or exc}") from exc
    return True


@contextmanager
def folder_lock(folder: Path, kind: str, command: str | None = None) -> Iterator[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f".wunoise-{kind}.lock"
    command = command or " ".join(["wunoise", *sys.argv[1:]])
    while not _take(path, command):
        held = _holder(path)
        pid = int(held["pid"]) if held.get("pid", "").isdigit() else 0
        if not path.exists():
            continue  # released meanwhile
        if not pid:
            if time.time() - path.stat().st_mtime < 5:
                time.sleep(0.1)  # just created, its holder is writing it
                continue
            warn(f"taking over the unreadable lock {path}")
        elif held.get("host") != socket.gethostname() or pid_alive(pid):
            raise LockError(f"{folder} is in use by another {kind} run: pid {pid} on {held.get('host')}, "
                            f"`{held.get('command')}`, started {held.get('started')} (lock {path}); "
                            "use another --out or wait for it")
        else:
            warn(f"taking over the stale lock {path} of pid {pid} (`{held.get('command')}`, no longer running)")
        path.unlink(missing_ok=True)
    try:
        yield path
    finally:
        if _holder(path).get("pid") == str(os.getpid()):
            path.unlink(missing_ok=True)
