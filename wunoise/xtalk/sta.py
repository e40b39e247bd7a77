"""OpenSTA on the routed design: it must read the SPEF (and the netlist, SDC and Liberty)
without a warning, and it gives the aggressors' slews (tools/tcl/xtalk_slews.tcl)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..liberty.checks import parse_library, unquote
from ..tools.opensta import CheckError, problem_lines, run_sta
from ..tools.yosys import library_without


@dataclass(frozen=True)
class StaRun:
    slews: dict[str, tuple[float, float]]  # net -> driver's (rise, fall) slew, library time unit
    problems: tuple[str, ...]  # Warning / Error lines
    log: str


def sta_libraries(our_libs: Sequence[Path], kit_lib: Path, workdir: Path) -> list[Path]:
    """wunoise's libraries and the kit's less wunoise's cells (a cell in two libraries makes OpenSTA warn)."""
    ours = [str(unquote(c.args[0])) for lib in our_libs for c in parse_library(lib).get_groups("cell")]
    return [library_without(kit_lib, ours, workdir / f"{kit_lib.stem}_without_wunoise_cells.lib"), *our_libs]


def sta_slews(libs: Sequence[Path], netlist: Path, top: str, sdc: Path, spef: Path) -> StaRun:
    log = run_sta("xtalk_slews.tcl", {"WUNOISE_LIBS": "\n".join(str(Path(p).resolve()) for p in libs),
                                      "WUNOISE_NETLIST": str(Path(netlist).resolve()), "WUNOISE_TOP": top,
                                      "WUNOISE_SDC": str(Path(sdc).resolve()), "WUNOISE_SPEF": str(Path(spef).resolve())})
    if "wunoise: read spef" not in log:
        raise CheckError(f"OpenSTA did not read {spef}:\n" + "\n".join(log.strip().splitlines()[-10:]))
    slews = {}
    for line in log.splitlines():
        if line.startswith("wunoise: slew\t"):
            _, net, rise, fall = line.split("\t")
            slews[net] = (float(rise), float(fall))
    return StaRun(slews, problem_lines(log), log)
