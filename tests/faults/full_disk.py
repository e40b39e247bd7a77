"""DELIBERATE TEST FAULTS: a full disk, real or planted.

A real one is a small tmpfs (`mount -t tmpfs`, root only) filled to a few pages. Where the
machine allows no mount (CI), the same disk is planted by monkeypatching, never skipped:
- small_disk: every file opened for writing under a folder shares `budget` bytes; the write
  that passes it writes what fits, then fails with ENOSPC, as a full disk does;
- cut_tables: ngspice's `wrdata` ignores a failed write, so a full disk leaves its tables cut
  short while ngspice exits 0: after each `ngspice -b`, every table it wrote is cut after a
  given number of rows (0: empty).
"""
from __future__ import annotations

import builtins
import errno
import io
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest


def can_mount() -> bool:
    """Whether this machine lets the tests mount a tmpfs (root, and a mount that works)."""
    if os.geteuid() != 0 or not shutil.which("mount"):
        return False
    d = tempfile.mkdtemp(prefix="wunoise-mount-")
    try:
        if subprocess.run(["mount", "-t", "tmpfs", "-o", "size=64k", "tmpfs", d], capture_output=True).returncode:
            return False
        subprocess.run(["umount", d], check=True, capture_output=True)
        return True
    finally:
        os.rmdir(d)


DISKS = ["planted", *(["tmpfs"] if can_mount() else [])]  # the kinds of full disk a test runs on


class Tmpfs:
    """A 2 MB tmpfs at `root`, filled to leave a given number of bytes, and freed again."""
    SIZE = 2 << 20

    def __init__(self, root: Path):
        root.mkdir(parents=True, exist_ok=True)
        subprocess.run(["mount", "-t", "tmpfs", "-o", f"size={self.SIZE}", "tmpfs", str(root)], check=True)
        self.root, self.filler = root, root / "filler"

    def free_bytes(self) -> int:
        s = os.statvfs(self.root)
        return s.f_bavail * s.f_frsize

    def fill(self, leave: int) -> None:
        """Leave `leave` bytes (rounded down to pages) for whatever is written next."""
        page = os.sysconf("SC_PAGE_SIZE")
        n = max(0, self.free_bytes() - leave) // page * page
        with open(self.filler, "ab") as f:
            f.write(b"\0" * n)

    def free(self) -> None:
        self.filler.unlink(missing_ok=True)

    def close(self) -> None:
        subprocess.run(["umount", "-l", str(self.root)], check=True)


class _Budget:
    def __init__(self, budget: int):
        self.left = budget


class _ShortFile:
    """A file whose writes stop, with ENOSPC, when the shared budget is spent."""

    def __init__(self, f, budget: _Budget):
        self._f, self._budget = f, budget

    def write(self, data):
        if len(data) <= self._budget.left:
            self._budget.left -= len(data)
            return self._f.write(data)
        part = data[:self._budget.left]
        self._budget.left = 0
        self._f.write(part)
        self._f.flush()
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    def writelines(self, lines) -> None:
        for line in lines:
            self.write(line)

    def __enter__(self):
        return self

    def __exit__(self, *exc) -> None:
        self._f.close()

    def __iter__(self):
        return iter(self._f)

    def __getattr__(self, name):
        return getattr(self._f, name)


def small_disk(monkeypatch: pytest.MonkeyPatch, folder: Path, budget: int) -> None:
    """Files opened for writing under folder share `budget` bytes from now on."""
    real_open, left, root = builtins.open, _Budget(budget), os.path.realpath(folder)

    def short_open(file, mode="r", *args, **kwargs):
        f = real_open(file, mode, *args, **kwargs)
        if not any(c in mode for c in "wax+"):
            return f
        # os.fdopen (mkstemp's files) opens a descriptor: its path is in /proc
        name = os.readlink(f"/proc/self/fd/{file}") if isinstance(file, int) else os.path.realpath(file)
        return _ShortFile(f, left) if name.startswith(root + os.sep) else f

    monkeypatch.setattr(builtins, "open", short_open)
    monkeypatch.setattr(io, "open", short_open)  # pathlib's write_text opens through io.open


def cut_tables(monkeypatch: pytest.MonkeyPatch, rows: int, extra: int = 0) -> None:
    """Every table `ngspice -b` writes from now on keeps its first `rows` lines and `extra`
    bytes of the next (a line cut short)."""
    from wunoise.sim import ngspice

    real_run = subprocess.run

    def run(args, *a, **kw):
        before = set(Path(kw["cwd"]).iterdir()) if args and args[0] == "ngspice" else None
        proc = real_run(args, *a, **kw)
        if before is not None:
            for table in set(Path(kw["cwd"]).glob("*.txt")) - before:
                data = table.read_bytes()
                end = 0
                for _ in range(rows):
                    end = data.index(b"\n", end) + 1
                table.write_bytes(data[:end + extra])
        return proc

    monkeypatch.setattr(ngspice.subprocess, "run", run)
