"""Prerequisites of `make study` and `make test`, checked before anything is installed or run:
one line each, `ok` or what is missing and what to do.

Run as a script by the Makefile with the system Python (standard library only, before the
project's virtual environment exists): python3 wunoise/tools/prereq.py
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PDK = "ihp-sg13g2"
MIN_PYTHON = (3, 11)
# One NMOS of the kit at Vgs = Vds = 1.2 V: ngspice must load the kit's OSDI PSP model through
# the kit's .spiceinit and the device must conduct (the measured current is about 0.4 mA).
DECK = """* wunoise prerequisite: the kit's PSP model loads (OSDI) and conducts
.lib cornerMOSlv.lib mos_tt
VD d 0 1.2
VG g 0 1.2
XN1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.dc VD 0 1.2 0.1
.meas dc id FIND i(VD) AT=1.2
.end
"""
MIN_ID_A = 1e-5


def check_python() -> str:
    if sys.version_info < MIN_PYTHON:
        return f"Python {'.'.join(map(str, MIN_PYTHON))} or newer needed, this is {sys.version.split()[0]}"
    try:
        import ensurepip  # noqa: F401  (python3 -m venv needs it; Debian ships it as python3-venv)
        import venv  # noqa: F401
    except ImportError:
        return "the Python venv module is missing (Debian/Ubuntu: apt install python3-venv)"
    return ""


def kit_root() -> tuple[Path | None, str]:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None, "PDK_ROOT is not set: export PDK_ROOT=<the folder holding ihp-sg13g2>"
    root = Path(pdk_root) / PDK
    for need in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib",
                 "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", "libs.ref/sg13g2_stdcell/lib"):
        if not (root / need).exists():
            return None, f"{root / need} missing: install {PDK} in $PDK_ROOT"
    return root, ""


def check_tool(name: str, why: str) -> str:
    return "" if shutil.which(name) else f"{name} not on PATH ({why})"


def check_models(root: Path | None) -> str:
    if root is None:
        return "not checked: no kit"
    if not shutil.which("ngspice"):
        return "not checked: no ngspice"
    with tempfile.TemporaryDirectory(prefix="wunoise-prereq-") as d:
        shutil.copy(root / "libs.tech/ngspice/.spiceinit", Path(d) / ".spiceinit")
        (Path(d) / "deck.sp").write_text(DECK)
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                                  timeout=120, env={**os.environ, "PDK": PDK})
        except subprocess.TimeoutExpired:
            return "ngspice -b on one kit NMOS did not finish in 120 s"
    log = proc.stdout + proc.stderr
    m = re.search(r"^id\s*=\s*([-+0-9.eE]+)", log, re.M)
    if m and abs(float(m.group(1))) > MIN_ID_A:
        return ""
    said = [line.strip() for line in log.splitlines() if re.search(r"error|not found|could not", line, re.I)]
    return ("ngspice could not simulate one kit NMOS with the kit's .spiceinit (OSDI models): "
            + ("; ".join(said[:3]) or f"no drain current in its output (exit {proc.returncode})"))


def main() -> int:
    root, kit_problem = kit_root()
    checks = [
        ("python", check_python()),
        ("PDK_ROOT", kit_problem),
        ("ngspice", check_tool("ngspice", "every simulation")),
        ("kit models", check_models(root)),
        ("sta", check_tool("sta", "OpenSTA reads and times the Liberty we write")),
        ("yosys", check_tool("yosys", "maps the ring design with our Liberty")),
        ("magic", check_tool("magic", "extracts the SRAM bitline capacitance from the macro GDS (issue 15) and the "
                                      "cells' layout for the extracted view")),
        ("netgen", check_tool("netgen", "LVS of each extracted cell against the kit netlist")),
    ]
    for name, problem in checks:
        print(f"prerequisite {name:<10} {'ok' if not problem else 'MISSING: ' + problem}")
    if os.environ.get("PDK", PDK) != PDK:
        print(f"prerequisite note: PDK={os.environ['PDK']} is overridden with {PDK} for every run")
    return 1 if any(problem for _, problem in checks) else 0


if __name__ == "__main__":
    sys.exit(main())
