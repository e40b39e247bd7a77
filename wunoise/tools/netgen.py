"""netgen LVS of one subckt against another, with a kit's setup file."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..files import write_text
from .opensta import tool_env, tool_path

MATCH = "Circuits match uniquely."


@dataclass(frozen=True)
class LvsResult:
    ok: bool
    result: str  # netgen's "Final result" line, plus its property verdict
    report: Path  # netgen's comparison file


def run_lvs(layout: Path, layout_cell: str, reference: Path, reference_cell: str, setup_tcl: Path,
            workdir: Path, timeout_s: float = 300) -> LvsResult:
    """`netgen -batch lvs`: a match needs netgen's unique match and no property (W/L) error."""
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "lvs.out"
    proc = subprocess.run([tool_path("netgen"), "-batch", "lvs", f"{layout} {layout_cell}",
                           f"{reference} {reference_cell}", str(setup_tcl), str(report)],
                          capture_output=True, text=True, cwd=workdir, env=tool_env(), timeout=timeout_s,
                          stdin=subprocess.DEVNULL)
    write_text(workdir / "netgen.log", proc.stdout + proc.stderr)
    text = report.read_text() if report.is_file() else ""
    finals = re.findall(r"Final result:\s*\n?\s*(.+)", text)
    result = finals[-1].strip() if finals else f"no result (netgen exited with {proc.returncode})"
    props = "Property errors were found." in text
    ok = proc.returncode == 0 and bool(finals) and all(f.strip() == MATCH for f in finals) and not props
    return LvsResult(ok, result + (" Property errors were found." if props else ""), report)
