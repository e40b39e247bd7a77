"""Worker folders left by killed runs: out/work/worker-<pid>-<n>/ whose process is gone.

A run removes its own worker folders when it ends; a killed one cannot, so the next engine
on the same work folder removes those whose pid is no longer alive. Folders of live runs
(another study sharing out/) are left alone. Dask folders (dask-<pid>) are not touched: on
a farm their pid is another host's.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

WORKER_DIR = re.compile(r"worker-(\d+)-\d+")


def pid_alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:  # another user's live process
        return True
    return True


def remove_stale(workdir: Path) -> list[Path]:
    """Remove the worker folders of dead processes under workdir; returns them."""
    gone = []
    for d in sorted(workdir.glob("worker-*")) if workdir.is_dir() else []:
        m = WORKER_DIR.fullmatch(d.name)
        if m and d.is_dir() and not pid_alive(int(m.group(1))):
            shutil.rmtree(d, ignore_errors=True)
            gone.append(d)
    return gone
