"""One-line warnings on stderr, `wunoise: warning: ...`, each text printed once per process."""
from __future__ import annotations

import sys
import threading

_SAID: set[str] = set()
_LOCK = threading.Lock()


def warn(text: str) -> None:
    with _LOCK:
        if text in _SAID:
            return
        _SAID.add(text)
    print(f"wunoise: warning: {text}", file=sys.stderr, flush=True)
