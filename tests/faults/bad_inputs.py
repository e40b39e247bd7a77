"""DELIBERATE TEST FAULTS: wrong copies of input files a user hands to wunoise.

Each function reads a committed file (a SPEF, our sample Liberty, a netlist), makes one
thing in it wrong, writes the copy to `out` and returns (out, the 1-based line of the fault)
where the fault has a line. The readers must refuse each copy with one line naming the file
and that line; none of these copies is ever read as good.
"""
from __future__ import annotations

import re
from pathlib import Path

from faults.liberty_text import FaultError, timing_group, write_copy


def _lines_of(text: str, start: int) -> int:
    """1-based line of the character at start."""
    return text.count("\n", 0, start) + 1


# --- SPEF -----------------------------------------------------------------------------------

def spef_value(spef: Path, out: Path, line_start: str, value: str) -> tuple[Path, int]:
    """The copy with the value (last field) of the first line that starts with line_start
    (e.g. "7 *60:8 *62:12": v0's coupling to v1) replaced by value ("-0.0177926", "nan")."""
    lines = Path(spef).read_text().splitlines()
    k = next((i for i, line in enumerate(lines) if line.startswith(line_start + " ")), None)
    if k is None:
        raise FaultError(f"no line {line_start!r} in {spef}")
    lines[k] = " ".join(lines[k].split()[:-1] + [value])
    return write_copy(out, "\n".join(lines) + "\n"), k + 1


# --- bytes that are not text ----------------------------------------------------------------

NOT_TEXT = b"\x00\x9c\xff\xfe\x1f\x8b\x08"  # a NUL, bytes no UTF-8 text holds, a gzip magic


def not_text(path: Path, out: Path, at_line: int) -> tuple[Path, int]:
    """The copy with NOT_TEXT written at the start of line at_line (the lines before it intact):
    a binary file, or a text file with binary garbage in it."""
    lines = Path(path).read_bytes().split(b"\n")
    if not 1 <= at_line <= len(lines):
        raise FaultError(f"{path} has no line {at_line}")
    lines[at_line - 1] = NOT_TEXT + lines[at_line - 1]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(b"\n".join(lines))
    return out, at_line


# --- Liberty --------------------------------------------------------------------------------

def truncated(lib: Path, out: Path, fraction: float) -> tuple[Path, int]:
    """The first `fraction` of the file's characters (a copy cut short, as by a full disk);
    the line returned is the last line, where the file now ends."""
    text = Path(lib).read_text()
    cut = text[:int(len(text) * fraction)]
    return write_copy(out, cut), _lines_of(cut, len(cut))


def _group(text: str, kind: str, name: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    """(start of the line holding `kind (name) {`, index just past its closing '}' and newline)."""
    hi = len(text) if hi is None else hi
    m = re.compile(rf"^[ \t]*{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", re.M).search(text, lo, hi)
    if not m:
        raise FaultError(f"no {kind} ({name})")
    depth, k = 0, text.index("{", m.start())
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            break
    return m.start(), text.index("\n", k) + 1


def duplicate_cell(lib: Path, out: Path, cell: str) -> tuple[Path, int]:
    """The cell group written twice, the copy right after the first; returns the copy's line."""
    text = Path(lib).read_text()
    a, b = _group(text, "cell", cell)
    return write_copy(out, text[:b] + text[a:b] + text[b:]), _lines_of(text, b)


def duplicate_pin(lib: Path, out: Path, cell: str, pin: str) -> tuple[Path, int]:
    """One pin group of the cell written twice."""
    text = Path(lib).read_text()
    c0, c1 = _group(text, "cell", cell)
    a, b = _group(text, "pin", pin, c0, c1)
    return write_copy(out, text[:b] + text[a:b] + text[b:]), _lines_of(text, b)


def duplicate_table(lib: Path, out: Path, cell: str, pin: str, related_pin: str, kind: str,
                    timing_type: str | None = None) -> tuple[Path, int]:
    """One table group (cell_rise, noise_immunity_low, ...) written twice in its timing group."""
    text = Path(lib).read_text()
    g0, g1 = timing_group(text, cell, pin, related_pin, timing_type)
    m = re.compile(rf"^[ \t]*{kind}\s*\(", re.M).search(text, g0, g1)
    if not m:
        raise FaultError(f"no {kind} in {related_pin}->{cell}/{pin}")
    name = re.match(rf"\s*{kind}\s*\(\s*([^)]*?)\s*\)", text[m.start():]).group(1)
    a, b = _group(text, kind, name, m.start(), g1)
    return write_copy(out, text[:b] + text[a:b] + text[b:]), _lines_of(text, b)


def without_attribute(lib: Path, out: Path, name: str) -> Path:
    """The copy without the library's simple attribute `name` (nom_voltage, time_unit, ...)."""
    text = Path(lib).read_text()
    new, n = re.subn(rf"^[ \t]*{name}\s*:[^;]*;[ \t]*\n", "", text, count=1, flags=re.M)
    if not n:
        raise FaultError(f"no attribute {name} in {lib}")
    return write_copy(out, new)
