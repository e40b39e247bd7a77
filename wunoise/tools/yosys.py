"""Yosys runs: mapping a design onto wunoise's Liberty (plus the kit's other cells)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path
from typing import Iterable

from ..files import write_text
from ..sim.counts import HANG_GUARD_S
from .opensta import CheckError, hang_error, keep_log, output_of, signal_name, tool_env, tool_path


def _group_end(text: str, start: int) -> int:
    """Index just past the brace that closes the group whose '{' is at or after start."""
    depth, k, n = 0, text.index("{", start), len(text)
    while k < n:
        if text.startswith("/*", k):
            k = text.index("*/", k) + 2
            continue
        c = text[k]
        if c == '"':
            k = text.index('"', k + 1)
        elif c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return k + 1
        k += 1
    raise ValueError("unbalanced braces")


def library_without(lib_path: Path, cells: Iterable[str], out_path: Path) -> Path:
    """A copy of a Liberty file without the named cell groups (a tool input, never an output).

    OpenSTA treats a cell defined in two libraries as the same cell and warns (1111) about
    every timing group one has and the other lacks; the kit's library without wunoise's cells is
    the clean way to read both.
    """
    text = Path(lib_path).read_text()
    for cell in cells:
        m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, re.M)
        if not m:
            raise ValueError(f"{lib_path} has no cell {cell}")
        text = text[:m.start()] + text[_group_end(text, m.end()):]
    write_text(out_path, text)
    return out_path


def quoted(path: Path) -> str:
    """A path as one word of a Yosys command: in double quotes (Yosys split an unquoted path
    with a space there: `File .../out' not found`). Yosys has no escape for a quote within."""
    text = str(path)
    if '"' in text:
        raise CheckError(f"{text}: a path with a double quote cannot be given to Yosys")
    return f'"{text}"'


def yosys_map(design: Path, top: str, our_lib: Path, kit_lib: Path, out_netlist: Path,
              kit_rest: Path | None = None) -> str:
    """dfflibmap with wunoise's library, abc with the kit's (combinational) cells; returns the log.
    kit_rest (the kit's library less wunoise's cells) declares instantiated cells wunoise's lacks."""
    script = "; ".join([
        *([f"read_liberty -lib {quoted(kit_rest)}"] if kit_rest else []),
        f"read_liberty -lib {quoted(our_lib)}",  # wunoise's cells are known (instantiated scan flop, clock gate)
        f"read_verilog -icells {quoted(design)}",  # -icells: the design uses Yosys' $_DLATCH_N_ primitive
        f"synth -top {top} -flatten -noabc",  # one abc run below, with the kit's cells
        f"dfflibmap -liberty {quoted(our_lib)}",
        # Yosys' default abc script less scorr and dretime: both act on latches, and abc gets
        # only combinational logic here, where scorr prints 'Warning: The network is combinational'.
        f"abc -liberty {quoted(kit_lib)} -script +strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put",
        "opt_clean -purge",
        "stat",
        f"write_verilog -noattr -noexpr {quoted(out_netlist)}",
    ])
    log_path = out_netlist.with_suffix(".yosys.log")
    what = f"yosys (-p: map {design} top {top} with {our_lib})"
    try:
        proc = subprocess.run([tool_path("yosys"), "-q", "-l", str(log_path), "-p", script],
                              capture_output=True, text=True, env=tool_env(), timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired as exc:
        raise hang_error(what, keep_log(log_path, "yosys", _logged(log_path) + output_of(exc))) from None
    log = _logged(log_path) + proc.stdout + proc.stderr
    if proc.returncode < 0:
        keep_log(log_path, "yosys", log)
        raise CheckError(f"{what}: crashed ({signal_name(proc.returncode)}) (log {log_path})")
    if proc.returncode != 0:
        log += f"\nError: yosys exited with {proc.returncode}"
    return log


def _logged(log_path: Path) -> str:
    return log_path.read_text(errors="replace") if log_path.is_file() else ""


def netlist_cells(netlist: Path) -> dict[str, int]:
    """Instance count per cell type in a flat Yosys Verilog netlist."""
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\w+)\s+(?:\\\S+|\w+)\s*\(", netlist.read_text(), re.M):
        if m.group(1) not in ("module", "input", "output", "wire", "assign"):
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts
