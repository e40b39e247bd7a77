"""DELIBERATE TEST FAULTS: a copy of our Liberty with one group made wrong by a text edit.

Each function reads a Liberty file, edits one timing group (or every noise table), writes the
copy to `out` and returns it; the good file is never changed. The checks (noise playback, arc
playback, the fourth rule) must then report a value beyond their tolerance on the arc or pin
the edit touches; tests/test_ci.py asserts which check caught which copy. The span finders
here (timing_group) also serve the other modules of tests/faults.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Callable


class FaultError(RuntimeError):
    """The fault could not be planted where it was asked (the group is not in the file)."""


def write_copy(out: Path, text: str) -> Path:
    """The wrong copy written to out (its folder made); every fault module writes through this."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def group_span(text: str, start: int) -> tuple[int, int]:
    """(index of '{', index just past the matching '}') of the group whose header starts at start."""
    open_at = text.index("{", start)
    depth = 0
    for k in range(open_at, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return open_at, k + 1
    raise FaultError("unbalanced braces")


def _find_group(text: str, kind: str, name: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    hi = len(text) if hi is None else hi
    m = re.compile(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{").search(text, lo, hi)
    if not m:
        raise FaultError(f"no {kind} ({name}) in the file")
    return m.start(), group_span(text, m.start())[1]


def timing_group(text: str, cell: str, pin: str, related_pin: str, timing_type: str | None = None) -> tuple[int, int]:
    """Span of the timing group of cell/pin with that related_pin (and timing_type if given)."""
    c0, c1 = _find_group(text, "cell", cell)
    p0, p1 = _find_group(text, "pin", pin, c0, c1)
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text[p0:p1]):
        g0 = p0 + m.start()
        g1 = group_span(text, g0)[1]
        body = text[g0:g1]
        if re.search(rf'related_pin\s*:\s*"{re.escape(related_pin)}"', body) and (
                timing_type is None or re.search(rf"timing_type\s*:\s*{timing_type}\s*;", body)):
            return g0, g1
    raise FaultError(f"no timing group {related_pin}->{cell}/{pin} {timing_type or ''}")


def _edit_group(lib: Path, out: Path, cell: str, pin: str, related_pin: str, edit: Callable[[str], str],
                timing_type: str | None = None) -> Path:
    text = Path(lib).read_text()
    g0, g1 = timing_group(text, cell, pin, related_pin, timing_type)
    new = edit(text[g0:g1])
    if new == text[g0:g1]:
        raise FaultError(f"the fault changed nothing in {related_pin}->{cell}/{pin}")
    return write_copy(out, text[:g0] + new + text[g1:])


def _swap_words(body: str, a: str, b: str) -> str:
    return re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, body)


def swap_noise_high_low(lib: Path, out: Path, cell: str, pin: str, related_pin: str,
                        timing_type: str | None = None) -> Path:
    """noise_immunity_high and noise_immunity_low exchanged in one timing group."""
    return _edit_group(lib, out, cell, pin, related_pin,
                       lambda b: _swap_words(b, "noise_immunity_high", "noise_immunity_low"), timing_type)


def swap_rise_fall(lib: Path, out: Path, cell: str, pin: str, related_pin: str,
                   timing_type: str | None = None) -> Path:
    """cell_rise and cell_fall exchanged in one timing group."""
    return _edit_group(lib, out, cell, pin, related_pin, lambda b: _swap_words(b, "cell_rise", "cell_fall"),
                       timing_type)


def set_timing_sense(lib: Path, out: Path, cell: str, pin: str, related_pin: str, sense: str,
                     timing_type: str | None = None) -> Path:
    """One timing group's timing_sense replaced."""
    return _edit_group(lib, out, cell, pin, related_pin,
                       lambda b: re.sub(r"timing_sense\s*:\s*\w+\s*;", f"timing_sense : {sense};", b), timing_type)


def scale_noise_widths(lib: Path, out: Path, factor: float) -> Path:
    """Every noise table's index_1 (input_noise_width) multiplied: a unit error."""
    text = Path(lib).read_text()

    def scale(m: re.Match[str]) -> str:
        head = m.group(0)
        g1 = group_span(text, m.start())[1]
        body = text[m.end():g1]
        body = re.sub(r'index_1\s*\(\s*"([^"]*)"\s*\)',
                      lambda n: 'index_1 ("' + ", ".join(f"{float(x) * factor:g}" for x in n.group(1).split(","))
                      + '")', body, count=1)
        return head + body

    pieces, last = [], 0
    for m in re.finditer(r"\bnoise_immunity_(?:high|low|above_high|below_low)\s*\([^)]*\)\s*\{", text):
        g1 = group_span(text, m.start())[1]
        pieces += [text[last:m.start()], scale(m)]
        last = g1
    if not pieces:
        raise FaultError(f"no noise table in {lib}")
    return write_copy(out, "".join(pieces) + text[last:])


def raise_noise_heights(lib: Path, out: Path, cell: str, pin: str, related_pin: str, kind: str, factor: float,
                        rail_v: float, timing_type: str | None = None) -> Path:
    """One noise table's heights below the rail multiplied by factor (at most the rail): a table
    above the truth, i.e. unsafe."""
    def edit(body: str) -> str:
        m = re.search(rf"\b{kind}\s*\([^)]*\)\s*\{{", body)
        if not m:
            raise FaultError(f"no {kind} in {related_pin}->{cell}/{pin}")
        g1 = group_span(body, m.start())[1]
        table = body[m.start():g1]
        v0 = table.index("values")
        values = re.sub(r'"([0-9.eE+-]+)"', lambda n: f'"{min(float(n.group(1)) * factor, rail_v):.6g}"'
                        if float(n.group(1)) < rail_v else n.group(0), table[v0:])
        return body[:m.start()] + table[:v0] + values + body[g1:]
    return _edit_group(lib, out, cell, pin, related_pin, edit, timing_type)
