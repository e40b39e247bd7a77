"""Simulation results keyed by the SHA-256 of the full effective deck.

One small JSON file per deck, written to a temporary name and renamed into place, so a
killed run leaves either the whole entry or none, and a rerun resumes where it stopped. An
entry that is not a JSON object anyway (truncated by a full disk, emptied by hand) is a miss
with a warning naming it: the deck is simulated again and the entry replaced.
"""
from __future__ import annotations

import hashlib
import json
import os
import tempfile
from pathlib import Path

from ..messages import warn


def deck_key(deck: str, salt: str = "") -> str:
    """Cache key: the deck text (netlist inlined) plus the kit model fingerprint."""
    return hashlib.sha256((salt + "\n" + deck).encode()).hexdigest()


class Cache:
    def __init__(self, root: Path | None):
        self.root = root  # None disables the cache (benchmarks)
        self.hits = 0
        self.misses = 0

    def _path(self, key: str) -> Path:
        assert self.root is not None
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        if self.root is None:
            self.misses += 1
            return None
        path = self._path(key)
        try:
            value = json.loads(path.read_text())
            why = "" if isinstance(value, dict) else "not a JSON object"
        except FileNotFoundError:
            self.misses += 1
            return None
        except (json.JSONDecodeError, UnicodeDecodeError) as exc:
            why = str(exc)
        if why:
            warn(f"unreadable cache entry {path} ({why}): simulated again and replaced")
            self.misses += 1
            return None
        self.hits += 1
        return value

    def put(self, key: str, value: dict) -> None:
        if self.root is None:
            return
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp-")
        try:
            with os.fdopen(fd, "w") as f:
                json.dump(value, f)
            os.replace(tmp, path)
        except BaseException:
            Path(tmp).unlink(missing_ok=True)
            raise
