"""netgen LVS of one subckt against another, with a kit's setup file."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..files import write_text
from ..sim.counts import HANG_GUARD_S
from .opensta import CheckError, hang_error, keep_log, output_of, tool_env, tool_path

MATCH = "Circuits match uniquely."


@dataclass(frozen=True)
class LvsResult:
    ok: bool
    result: str  # netgen's "Final result" line, plus its property verdict
    report: Path  # netgen's comparison file


def tcl_list(*words: object) -> str:
    """Words as one Tcl list: netgen reads `lvs "file cell"` as a list, so a path with a space
    must be braced (unbraced it split the path: `unable to find file '.../out dir/lvs.spice cell'`)."""
    out = []
    for word in map(str, words):
        if re.fullmatch(r"[\w./+:@%,=-]+", word):
            out.append(word)
        elif "{" in word or "}" in word or word.endswith("\\"):
            raise CheckError(f"{word}: a path with a brace or a final backslash cannot be given to netgen")
        else:
            out.append("{" + word + "}")
    return " ".join(out)


def run_lvs(layout: Path, layout_cell: str, reference: Path, reference_cell: str, setup_tcl: Path,
            workdir: Path) -> LvsResult:
    """`netgen -batch lvs`: a match needs netgen's unique match and no property (W/L) error.
    A run past the hang guard is a CheckError naming the layout and the log."""
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "lvs.out"
    try:
        proc = subprocess.run([tool_path("netgen"), "-batch", "lvs", tcl_list(layout, layout_cell),
                               tcl_list(reference, reference_cell), str(setup_tcl), str(report)],
                              capture_output=True, text=True, cwd=workdir, env=tool_env(), timeout=HANG_GUARD_S,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise hang_error(f"netgen lvs {layout} {layout_cell}",
                         keep_log(workdir / "netgen.log", "netgen", output_of(exc))) from None
    write_text(workdir / "netgen.log", proc.stdout + proc.stderr)
    text = report.read_text() if report.is_file() else ""
    finals = re.findall(r"Final result:\s*\n?\s*(.+)", text)
    result = finals[-1].strip() if finals else f"no result (netgen exited with {proc.returncode})"
    props = "Property errors were found." in text
    ok = proc.returncode == 0 and bool(finals) and all(f.strip() == MATCH for f in finals) and not props
    return LvsResult(ok, result + (" Property errors were found." if props else ""), report)
