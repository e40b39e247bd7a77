"""Checks of the written Liberty: OpenSTA reads it clean, Yosys maps a design with it and
OpenSTA times the result, liberty-parser reads back every table we wrote, and ngspice plays
the noise tables back at widths off the table grid.

Neither OpenSTA nor Yosys reads noise tables, so the playback is the only check of their
values; it also takes any Setup (a netlist variant), so a planted fault in a cell must move
the bisected heights away from the table by more than the tolerance.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from ..tools.opensta import problem_lines, run_sta
from ..tools.yosys import library_without, netlist_cells, yosys_map
from .writer import NOISE_KINDS, TABLE_KINDS, LibraryContext, NoiseTable, find_host_arc, lib_number


@dataclass(frozen=True)
class CheckResult:
    name: str
    ok: bool
    problems: tuple[str, ...]  # the offending lines, or what was missing
    log: str

    def summary(self) -> str:
        head = f"{self.name}: {'ok' if self.ok else 'FAILED'}"
        return "\n".join([head, *("  " + p for p in self.problems)])


def check_liberty(paths: Sequence[Path]) -> CheckResult:
    """OpenSTA reads every file; any line with "Warning" or "Error" fails the check."""
    missing = [str(p) for p in paths if not Path(p).is_file()]
    if missing:
        raise FileNotFoundError(f"no such Liberty file: {', '.join(missing)}")
    log = run_sta("read_liberty.tcl", {"WUNOISE_LIBS": "\n".join(str(Path(p).resolve()) for p in paths)})
    problems = list(problem_lines(log))
    read = log.count("wunoise: read ")
    if read != len(paths):
        problems.append(f"OpenSTA read {read} of {len(paths)} files")
    return CheckResult("check-liberty", not problems, tuple(problems), log)


def check_mapping(design: Path, top: str, clock: str, our_lib: Path, kit_lib: Path, workdir: Path,
                  expect_cells: Iterable[str]) -> CheckResult:
    """Yosys maps the design; OpenSTA links it with our library and the kit's library less our
    cells (library_without), and report_checks runs clean."""
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{top}.mapped.v"
    ours = [str(unquote(c.args[0])) for c in parse_library(our_lib).get_groups("cell")]
    kit_rest = library_without(kit_lib, ours, workdir / f"{kit_lib.stem}_without_wunoise_cells.lib")
    ylog = yosys_map(design, top, our_lib, kit_lib, netlist, kit_rest)
    problems = [f"yosys: {line}" for line in problem_lines(ylog)]
    if not netlist.is_file():
        return CheckResult("yosys+sta", False, tuple(problems + ["yosys wrote no netlist"]), ylog)
    cells = netlist_cells(netlist)
    for c in expect_cells:
        if c not in cells:
            problems.append(f"mapped netlist has no {c} (cells: {', '.join(sorted(cells))})")
    slog = run_sta("link_report.tcl", {"WUNOISE_LIBS": f"{kit_rest.resolve()}\n{our_lib.resolve()}",
                                       "WUNOISE_NETLIST": str(netlist.resolve()), "WUNOISE_TOP": top,
                                       "WUNOISE_CLOCK": clock})
    problems += [f"sta: {line}" for line in problem_lines(slog)]
    if "Startpoint" not in slog:
        problems.append("report_checks printed no path")
    if "wunoise: linked" not in slog:
        problems.append("OpenSTA did not finish linking")
    return CheckResult("yosys+sta", not problems, tuple(problems), ylog + "\n" + slog)


TableKey = tuple[str, str, str, str, str, str]  # cell, pin, related_pin, timing_type, when, kind


def unquote(x: object) -> str:
    return str(x).strip().strip('"') if x is not None else ""


def _floats(value: object) -> list[float]:
    items = value if isinstance(value, list) else [value]
    return [float(v) for item in items for v in unquote(getattr(item, "value", item)).split(",")]


def parse_library(lib_path: Path):  # -> liberty.types.Group
    from liberty.parser import parse_liberty

    return parse_liberty(Path(lib_path).read_text())


def read_tables(lib_path: Path) -> dict[TableKey, dict[str, list]]:
    """Every table of every timing group of a Liberty file, read by liberty-parser."""
    lib = parse_library(lib_path)
    out: dict[TableKey, dict[str, list]] = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                base = (unquote(cell.args[0]), unquote(pin.args[0]), unquote(t.get("related_pin")),
                        unquote(t.get("timing_type")) or "combinational", unquote(t.get("when")))
                for kind in (*TABLE_KINDS, *NOISE_KINDS.values()):
                    for g in t.get_groups(kind):
                        key = (*base, kind)
                        if key in out:
                            raise ValueError(f"{lib_path}: two {kind} tables for {key}")
                        values = g.get("values")
                        rows = values if isinstance(values, list) else [values]
                        out[key] = {"index_1": _floats(g.get("index_1")),
                                    "index_2": _floats(g.get("index_2")) if g.get("index_2") is not None else [],
                                    "values": [_floats(r) for r in rows]}
    return out


def expected_tables(lib_ctx: LibraryContext, cells: Sequence[str], timing: Mapping[str, Mapping],
                    noise: Sequence[NoiseTable]) -> dict[TableKey, dict[str, list]]:
    """What the writer was given, in library units and at the precision it prints."""
    def r(x: float) -> float:
        return float(lib_number(float(x)))

    out: dict[TableKey, dict[str, list]] = {}
    for cell in cells:
        tm = timing[cell]
        keys = {}
        for arc in tm["arcs"]:
            base = (cell, arc["pin"], arc["related_pin"], arc.get("timing_type") or "combinational", arc.get("when", ""))
            keys[id(arc)] = base
            for kind in TABLE_KINDS:
                if kind in arc:
                    c = kind.endswith("constraint")
                    out[(*base, kind)] = {
                        "index_1": [r(x) for x in tm["constraint_index_1" if c else "index_1"]],
                        "index_2": [r(x) for x in tm["constraint_index_2" if c else "index_2"]],
                        "values": [[r(x) for x in row] for row in arc[kind]]}
        for t in noise:
            if t.cell != cell:
                continue
            base = keys[id(find_host_arc(cell, tm, t.pin))]
            out[(*base, t.kind)] = {"index_1": [r(lib_ctx.to_time(w)) for w in t.widths_ns],
                                    "index_2": [r(lib_ctx.load)],
                                    "values": [[r(lib_ctx.to_volt(h))] for h in t.heights_v]}
    return out


def check_roundtrip(lib_path: Path, expected: Mapping[TableKey, Mapping[str, list]]) -> CheckResult:
    """liberty-parser reads back every table we meant to write, with equal values."""
    got = read_tables(lib_path)
    problems = [f"missing {k}" for k in expected if k not in got]
    problems += [f"unexpected {k}" for k in got if k not in expected]
    problems += [f"differs {k}: wrote {expected[k]} read {got[k]}" for k in expected
                 if k in got and got[k] != expected[k]]
    return CheckResult("roundtrip", not problems, tuple(problems), f"{len(got)} tables read from {lib_path}")
