"""Simulation results keyed by the SHA-256 of the full effective deck.

One small JSON file per deck, replaced whole (files.replace_atomically), so a killed run or a
full disk leaves either the whole entry or none, and a rerun resumes where it stopped. An
entry is taken only when whole: the caller's check (sim/promise.py: every measure, every table
with the rows its deck promised) passes on the way in and on the way out. An entry that is not
(truncated, garbage, `{}`, a short table, a folder where the file should be) is a warning
naming it: it is moved aside to <entry>.bad-<n>, and the deck is simulated again.
"""
from __future__ import annotations

import hashlib
import json
from pathlib import Path
from typing import Callable

from ..files import move_aside, write_json
from ..messages import warn

Check = Callable[[object], "str | None"]  # why an entry is not whole, or None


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

    def get(self, key: str, check: Check = lambda entry: None) -> dict | None:
        if self.root is None:
            self.misses += 1
            return None
        path = self._path(key)
        try:
            value = json.loads(path.read_text())
            why = "not a JSON object" if not isinstance(value, dict) else check(value)
        except FileNotFoundError:
            self.misses += 1
            return None
        except NotADirectoryError:
            path, why = path.parent, "a file where its folder should be"
        except IsADirectoryError:
            why = "a folder, not a file"
        except (json.JSONDecodeError, UnicodeDecodeError) as exc:
            why = f"not JSON: {exc}"
        if why:
            aside = move_aside(path)
            warn(f"unreadable cache entry {path} ({why}): moved aside to {aside.name}, simulated again")
            self.misses += 1
            return None
        self.hits += 1
        return value

    def put(self, key: str, value: dict) -> None:
        """Write an entry whole or not at all; a failed write is an OSError naming it."""
        if self.root is None:
            return
        path = self._path(key)
        if path.parent.exists() and not path.parent.is_dir():
            warn(f"unreadable cache entry {path.parent} (a file where its folder should be): "
                 f"moved aside to {move_aside(path.parent).name}")
        write_json(path, value, indent=None)
