"""Result files replaced whole: written to a temporary name unique to the writing process and
thread, then renamed, so a reader or a killed run sees the old file or the new one, and two
writers never share a temporary file (a fixed `shapes.tmp` made two identical runs collide)."""
from __future__ import annotations

import os
import threading
from pathlib import Path
from typing import Callable


def replace_atomically(path: Path, write: Callable[[Path], None]) -> None:
    """write(tmp) fills a temporary file beside path, which then replaces path."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}-{threading.get_ident()}.tmp")
    try:
        write(tmp)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
