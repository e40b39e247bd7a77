"""Prerequisites of a make target (`make study`, `make test`, ...), checked before anything is
installed or run: one line each, `ok`, what is missing and what to do, or that the target does
not use it (the plain view's study needs neither magic nor netgen; NEEDS below).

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
# Kit and flow files the tests read, beyond the models and standard cells checked with the kit.
KIT_MAGIC = ("libs.tech/magic/ihp-sg13g2.magicrc", "libs.tech/magic/ihp-sg13g2.tech",
             "libs.tech/magic/ihp-sg13g2-extract.tech", "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_NETGEN = ("libs.tech/netgen/ihp-sg13g2_setup.tcl",)
KIT_SRAM = ("libs.ref/sg13g2_sram/cdl/*.cdl", "libs.ref/sg13g2_sram/gds/*.gds", "libs.ref/sg13g2_sram/lib/*.lib")
ORFS_PLATFORM = ("platforms/ihp-sg13g2/setRC.tcl", "platforms/ihp-sg13g2/rcx_patterns.rules",
                 "platforms/ihp-sg13g2/config.mk", "platforms/ihp-sg13g2/lib/*.lib")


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
    # No time limit: the sweep is 13 points.
    with tempfile.TemporaryDirectory(prefix="wunoise-prereq-") as d:
        shutil.copy(root / "libs.tech/ngspice/.spiceinit", Path(d) / ".spiceinit")
        (Path(d) / "deck.sp").write_text(DECK)
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env={**os.environ, "PDK": PDK})
    log = proc.stdout + proc.stderr
    m = re.search(r"^id\s*=\s*([-+0-9.eE]+)", log, re.M)
    if m and abs(float(m.group(1))) > MIN_ID_A:
        return ""
    said = [line.strip() for line in log.splitlines() if re.search(r"error|not found|could not", line, re.I)]
    return ("ngspice could not simulate one kit NMOS with the kit's .spiceinit (OSDI models): "
            + ("; ".join(said[:3]) or f"no drain current in its output (exit {proc.returncode})"))


def check_files(base: Path | None, needs: tuple[str, ...], what: str) -> str:
    """The files (or folders holding at least one file matching a glob, `dir/*.ext`) under base."""
    if base is None:
        return "not checked: no kit"
    missing = [need for need in needs
               if not (any((base / need).parent.glob((base / need).name)) if "*" in need else (base / need).exists())]
    return f"{', '.join(str(base / m) for m in missing)} missing ({what})" if missing else ""


def flow_home() -> tuple[Path | None, str]:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        return None, "FLOW_HOME is not set: export FLOW_HOME=<OpenROAD-flow-scripts' flow/ folder>"
    return Path(flow), ""


# What each make target uses beyond BASE (the study's: the kit, ngspice, OpenSTA, Yosys); the
# extracted view adds EXTRACTED wherever a study runs. `all` (make prereq) and `test` check everything.
BASE = ("python", "PDK_ROOT", "ngspice", "kit models", "sta", "yosys")
EXTRACTED = ("magic", "netgen", "kit magic", "kit netgen")
SRAM = ("magic", "kit magic", "kit sram")
NEEDS = {"study": (), "library": (), "bench": (), "keeper": (), "sram": SRAM, "sram-pins": SRAM,
         "crosstalk": ("FLOW_HOME",)}
TARGETS = ("all", "test", *NEEDS)
VIEWS = ("plain", "extracted")
VIEWED = ("study", "library")  # the targets that take VIEW=


def needed(target: str, view: str) -> set[str]:
    """The checks a make target needs; every check for `all` and `test`."""
    if target not in TARGETS:
        raise SystemExit(f"prereq.py: unknown target {target!r}; known: {', '.join(TARGETS)}")
    if view not in VIEWS:
        raise SystemExit(f"prereq.py: unknown view {view!r}; known: {', '.join(VIEWS)}")
    if target in ("all", "test"):
        return set(BASE + EXTRACTED + SRAM + ("FLOW_HOME",))
    return set(BASE + NEEDS[target] + (EXTRACTED if view == "extracted" and target in VIEWED else ()))


def main(argv: list[str] | None = None) -> int:
    """prereq.py [TARGET [VIEW]]: the checks TARGET needs (default all), a line each; a check
    it does not need says so and is not run."""
    args = sys.argv[1:] if argv is None else argv
    target, view = (list(args) + ["all", "plain"][len(args):])[:2]
    need = needed(target, view)
    root, kit_problem = kit_root()
    flow, flow_problem = flow_home()
    checks = [
        ("python", check_python),
        ("PDK_ROOT", lambda: kit_problem),
        ("ngspice", lambda: check_tool("ngspice", "every simulation")),
        ("kit models", lambda: check_models(root)),
        ("sta", lambda: check_tool("sta", "OpenSTA reads and times the Liberty written")),
        ("yosys", lambda: check_tool("yosys", "maps the ring design with the Liberty written")),
        ("magic", lambda: check_tool("magic", "extracts the SRAM bitline capacitance from the macro GDS and the "
                                              "cells' layout for the extracted view")),
        ("netgen", lambda: check_tool("netgen", "LVS of each extracted cell against the kit netlist")),
        ("kit magic", lambda: check_files(root, KIT_MAGIC, "magic's technology files and the cells' GDS")),
        ("kit netgen", lambda: check_files(root, KIT_NETGEN, "netgen's set-up for the kit")),
        ("kit sram", lambda: check_files(root, KIT_SRAM, "the sg13g2_sram macros' CDL, GDS and Liberty")),
        ("FLOW_HOME", lambda: flow_problem or check_files(flow, ORFS_PLATFORM,
                                                          "the ORFS platform's RC, set-up and Liberty")),
    ]
    problems = []
    for name, check in checks:
        if name not in need:
            what = f"make {target}" + (f" with VIEW={view}" if target in VIEWED else "")
            print(f"prerequisite {name:<10} not needed: {what} does not use it")
            continue
        problem = check()
        problems.append(problem)
        print(f"prerequisite {name:<10} {'ok' if not problem else 'MISSING: ' + problem}")
    if os.environ.get("PDK", PDK) != PDK:
        print(f"prerequisite note: PDK={os.environ['PDK']} is overridden with {PDK} for every run")
    return 1 if any(problems) else 0


if __name__ == "__main__":
    sys.exit(main())
