"""UNMET.md, the one list of figures not yet met: its rows, and the release guard.

Standard library only: run by the Makefile (`make release`) and read by tests/conftest.py.
    python3 wunoise/tools/unmet.py rows      # one line per row
    python3 wunoise/tools/unmet.py release   # exit 1 while the table holds a row
"""
from __future__ import annotations

import sys
from pathlib import Path

UNMET = Path(__file__).resolve().parents[2] / "UNMET.md"
COLUMNS = ("figure", "target", "measured", "why", "work")  # work: the part of the project that carries it


def rows(path: Path = UNMET) -> list[dict[str, str]]:
    """The rows of the table whose header is COLUMNS; a malformed row is an error naming its line."""
    lines = path.read_text().splitlines()
    header = next((k for k, line in enumerate(lines)
                   if tuple(c.strip() for c in line.strip().strip("|").split("|")) == COLUMNS), None)
    if header is None:
        raise ValueError(f"{path}: no table with the columns {' | '.join(COLUMNS)}")
    out = []
    for k, line in enumerate(lines[header + 2:], header + 3):
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not all(cells):
            raise ValueError(f"{path} line {k}: a row needs all of {', '.join(COLUMNS)}")
        out.append(dict(zip(COLUMNS, cells)))
    return out


def main(argv: list[str]) -> int:
    found = rows()
    if argv == ["rows"]:
        print("\n".join(f"{r['figure']}: target {r['target']}, measured {r['measured']} ({r['work']})"
                        for r in found))
        return 0
    if argv == ["release"]:
        if found:
            print(f"unmet: no release while {UNMET.name} holds {len(found)} row(s):", file=sys.stderr)
            print("\n".join(f"  {r['figure']} ({r['work']})" for r in found), file=sys.stderr)
            return 1
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
