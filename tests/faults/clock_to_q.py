"""Deliberate test faults in a copy of our Liberty for the timed-path check: one clock-to-output
delay table scaled, the file cut short.

Each writes a new file; the good library is never changed.
"""
from __future__ import annotations

import re
from pathlib import Path

from faults.liberty_text import FaultError, timing_group


def scale_delay_table(lib: Path, out: Path, cell: str, pin: str, related_pin: str, timing_type: str, kind: str,
                      factor: float) -> Path:
    """Every value of one delay table (e.g. cell_rise) of one timing group multiplied by factor."""
    text = Path(lib).read_text()
    g0, g1 = timing_group(text, cell, pin, related_pin, timing_type)
    body = text[g0:g1]
    m = re.search(rf"\b{kind}\s*\([^)]*\)\s*\{{.*?values\s*\((.*?)\);", body, re.S)
    if not m:
        raise FaultError(f"no {kind} values in {related_pin}->{cell}/{pin} {timing_type}")
    values = re.sub(r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?", lambda n: f"{float(n.group(0)) * factor:.6g}", m.group(1))
    body = body[:m.start(1)] + values + body[m.end(1):]
    out.write_text(text[:g0] + body + text[g1:])
    return out


def cut_short(lib: Path, out: Path) -> Path:
    """The file's first half: a library OpenSTA cannot read."""
    text = Path(lib).read_text()
    out.write_text(text[:len(text) // 2])
    return out
