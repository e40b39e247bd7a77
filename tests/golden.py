"""Golden texts: rendered decks and Liberty fragments compared byte for byte with committed files.

The files live in tests/cases/golden/. They are written only when pytest is given
--write-golden (docs/testing.md); without it a missing or different file fails the test and
nothing is written.
"""
from __future__ import annotations

import difflib
from pathlib import Path

GOLDEN = Path(__file__).resolve().parent / "cases" / "golden"
OPTION = "--write-golden"


class GoldenMismatch(AssertionError):
    """A rendered text that is not its golden file, or a golden file that is missing."""


def check_golden(path: Path, text: str, write: bool = False) -> None:
    """text must be path's content, byte for byte; with write, path is (re)written instead."""
    if write:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(text.encode())
        return
    if not path.is_file():
        raise GoldenMismatch(f"no golden file {path}: write it with `pytest tests/test_golden.py {OPTION}` "
                             "and review it before committing")
    golden = path.read_bytes()
    if golden == text.encode():
        return
    diff = difflib.unified_diff(golden.decode(errors="replace").splitlines(), text.splitlines(),
                                f"{path.name} (golden)", f"{path.name} (rendered)", lineterm="", n=1)
    raise GoldenMismatch(f"{path} differs from the rendered text (a changed template or writer? if the change "
                         f"is meant, write it again with {OPTION} and review the diff):\n"
                         + "\n".join(list(diff)[:40]))
