"""Checks of the written Liberty: OpenSTA reads it clean, Yosys maps a design with it and
OpenSTA times the result, liberty-parser reads back every table we wrote, and ngspice plays
the noise tables back at widths off the table grid.

Neither OpenSTA nor Yosys reads noise tables, so the playback is the only check of their
values; it also takes any Setup (a netlist variant), so a planted fault in a cell must move
the bisected heights away from the table by more than the tolerance.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from typing import Callable, Iterable, Mapping, Sequence

import numpy as np
import pandas as pd

from .decks import Setup
from .glitch import TOL_V, bisect_height
from .liberty_writer import NOISE_KINDS, TABLE_KINDS, LibraryContext, NoiseTable, _num, find_host_arc
from .runner import Engine, Simulator
from .stimulus import HeldState

TCL_DIR = Path(__file__).parent / "tcl"
PROBLEM = re.compile(r"warning|error", re.I)  # Yosys writes ERROR:, OpenSTA Error:
PLAYBACK_TOL_PCT = 5.0


class CheckError(RuntimeError):
    """A tool is missing or a check could not run (a failed check is a CheckResult, not this)."""


@dataclass(frozen=True)
class CheckResult:
    name: str
    ok: bool
    problems: tuple[str, ...]  # the offending lines, or what was missing
    log: str

    def summary(self) -> str:
        head = f"{self.name}: {'ok' if self.ok else 'FAILED'}"
        return "\n".join([head, *("  " + p for p in self.problems)])


def _tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise CheckError(f"{name} not on PATH")
    return path


def _env(**extra: str) -> dict[str, str]:
    env = dict(os.environ)
    # Yosys' abc hangs with a long TMPDIR or no TERM (seen on these machines).
    env.update(TMPDIR="/tmp", TERM=env.get("TERM") or "dumb", **extra)
    return env


def problem_lines(log: str) -> tuple[str, ...]:
    return tuple(line for line in log.splitlines() if PROBLEM.search(line))


def run_sta(script: str, env: Mapping[str, str], timeout_s: float = 300) -> str:
    proc = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(TCL_DIR / script)],
                          capture_output=True, text=True, env=_env(**env), timeout=timeout_s)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        log += f"\nError: sta exited with {proc.returncode}"
    return log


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


# --- Yosys mapping and OpenSTA timing of a small design --------------------------------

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
    every timing group one has and the other lacks; the kit's library without our cells is
    the clean way to read both.
    """
    text = Path(lib_path).read_text()
    for cell in cells:
        m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, re.M)
        if not m:
            raise ValueError(f"{lib_path} has no cell {cell}")
        text = text[:m.start()] + text[_group_end(text, m.end()):]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def yosys_map(design: Path, top: str, our_lib: Path, kit_lib: Path, out_netlist: Path,
              kit_rest: Path | None = None) -> str:
    """dfflibmap with our library, abc with the kit's (combinational) cells; returns the log.
    kit_rest (the kit's library less our cells) declares instantiated cells ours lacks."""
    script = "; ".join([
        *([f"read_liberty -lib {kit_rest}"] if kit_rest else []),
        f"read_liberty -lib {our_lib}",  # our cells are known (instantiated scan flop, clock gate)
        f"read_verilog -icells {design}",  # -icells: the design uses Yosys' $_DLATCH_N_ primitive
        f"synth -top {top} -flatten -noabc",  # one abc run below, with the kit's cells
        f"dfflibmap -liberty {our_lib}",
        # Yosys' default abc script less scorr and dretime: both act on latches, and abc gets
        # only combinational logic here, where scorr prints 'Warning: The network is combinational'.
        f"abc -liberty {kit_lib} -script +strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put",
        "opt_clean -purge",
        "stat",
        f"write_verilog -noattr -noexpr {out_netlist}",
    ])
    log_path = out_netlist.with_suffix(".yosys.log")
    proc = subprocess.run([_tool("yosys"), "-q", "-l", str(log_path), "-p", script],
                          capture_output=True, text=True, env=_env(), timeout=600)
    log = (log_path.read_text() if log_path.is_file() else "") + proc.stdout + proc.stderr
    if proc.returncode != 0:
        log += f"\nError: yosys exited with {proc.returncode}"
    return log


def netlist_cells(netlist: Path) -> dict[str, int]:
    """Instance count per cell type in a flat Yosys Verilog netlist."""
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\w+)\s+(?:\\\S+|\w+)\s*\(", netlist.read_text(), re.M):
        if m.group(1) not in ("module", "input", "output", "wire", "assign"):
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def check_mapping(design: Path, top: str, clock: str, our_lib: Path, kit_lib: Path, workdir: Path,
                  expect_cells: Iterable[str]) -> CheckResult:
    """Yosys maps the design; OpenSTA links it with our library and the kit's library less our
    cells (library_without), and report_checks runs clean."""
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{top}.mapped.v"
    ours = [str(_unquote(c.args[0])) for c in _parse(our_lib).get_groups("cell")]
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


# --- reading our Liberty back -----------------------------------------------------------

TableKey = tuple[str, str, str, str, str, str]  # cell, pin, related_pin, timing_type, when, kind


def _unquote(x: object) -> str:
    return str(x).strip().strip('"') if x is not None else ""


def _floats(value: object) -> list[float]:
    items = value if isinstance(value, list) else [value]
    return [float(v) for item in items for v in _unquote(getattr(item, "value", item)).split(",")]


def _parse(lib_path: Path):  # -> liberty.types.Group
    from liberty.parser import parse_liberty

    return parse_liberty(Path(lib_path).read_text())


def read_tables(lib_path: Path) -> dict[TableKey, dict[str, list]]:
    """Every table of every timing group of a Liberty file, read by liberty-parser."""
    lib = _parse(lib_path)
    out: dict[TableKey, dict[str, list]] = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                base = (_unquote(cell.args[0]), _unquote(pin.args[0]), _unquote(t.get("related_pin")),
                        _unquote(t.get("timing_type")) or "combinational", _unquote(t.get("when")))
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
        return float(_num(float(x)))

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


# --- playback of the noise tables in ngspice --------------------------------------------

@dataclass(frozen=True)
class NoiseCurve:
    """A noise table read back from a Liberty file, in SI units."""
    widths_s: np.ndarray
    heights_v: np.ndarray

    def at(self, width_s: float) -> float:
        """Linear in log(width): the curves are smooth on the log width grid they were bisected on.

        Outside the table the end value holds (np.interp), as the curves flatten at both ends
        (the rail at narrow widths, the DC threshold at wide ones): a table whose widths are in
        the wrong unit is then read at its end points and fails by value, not by an exception.
        """
        return float(np.interp(math.log(width_s), np.log(self.widths_s), self.heights_v))


def read_noise(lib_path: Path, time_unit_s: float, voltage_unit_v: float) -> dict[tuple[str, str, str], NoiseCurve]:
    """(cell, pin, polarity) -> its noise table, read back from the Liberty file."""
    polarity = {v: k for k, v in NOISE_KINDS.items()}
    out = {}
    for (cell, pin, related, ttype, when, kind), tab in read_tables(lib_path).items():
        if kind not in polarity:
            continue
        victim = pin if ttype.startswith("setup") else related
        out[(cell, victim, polarity[kind])] = NoiseCurve(np.array(tab["index_1"]) * time_unit_s,
                                                         np.array([r[0] for r in tab["values"]]) * voltage_unit_v)
    return out


def playback_widths(grid_s: Sequence[float], n_random: int, seed: int) -> list[float]:
    """Geometric midpoints of the grid and n_random log-uniform widths inside it, none on the grid."""
    g = sorted(grid_s)
    mids = [math.sqrt(a * b) for a, b in zip(g, g[1:])]
    rng = np.random.default_rng(seed)
    rand = []
    while len(rand) < n_random:
        w = float(f"{math.exp(rng.uniform(math.log(g[0]), math.log(g[-1]))):.4g}")
        if all(abs(w / x - 1) > 0.02 for x in g):
            rand.append(w)
    return sorted({float(f"{w:.4g}") for w in mids + rand})


def _bisect(setup: Setup, item: tuple[HeldState, float, float | None], sim: Simulator) -> float | None:
    st, w, guess = item
    h, _, _ = bisect_height(sim, setup, st, w, guess)
    return h


def direct_heights(setup: Setup, states: Sequence[HeldState], widths_s: Mapping[str, Sequence[float]],
                   engine: Engine, guess: Callable[[HeldState, float], float | None] | None = None) -> pd.DataFrame:
    """Every state bisected in ngspice at the given widths (per cell); direct_v None = immune.

    `guess` only brackets the bisection (the answer is the same within 1 mV); taking it from
    the truth curves, not from a Liberty file, lets several files be judged on the same runs.
    """
    items = [(st, w, guess(st, w) if guess else None) for st in states for w in widths_s[st.cell]]
    direct = engine.map(partial(_bisect, setup), items, "playback")
    return pd.DataFrame([{"cell": st.cell, "pin": st.pin, "polarity": st.polarity, "state": st.state,
                          "width_ns": round(w * 1e9, 6), "direct_v": None if d is None else round(d, 6)}
                         for (st, w, _), d in zip(items, direct)])


def _judge(df: pd.DataFrame, vdd: float) -> pd.DataFrame:
    """status and err_pct of rows holding table_v (the model) and direct_v (ngspice)."""
    rail = (df.table_v >= vdd - TOL_V)
    immune = df.direct_v.isna()
    df["status"] = np.select([rail & immune, rail & ~immune, ~rail & immune],
                             ["both immune", "table rail, flips", "table finite, immune"], "flips")
    # An immune direct result is taken as "at least the rail": against a finite table value the
    # error is then a bound, 100 (table - VDD) / VDD; a rail table value counts as VDD.
    direct = df.direct_v.fillna(vdd)
    df["err_pct"] = (100 * (df.table_v - direct) / direct).where(~(rail & immune), 0.0).round(3)
    return df


def compare_tables(lib_path: Path, direct: pd.DataFrame, setup: Setup) -> pd.DataFrame:
    """Direct heights against the noise tables read back from lib_path.

    The table of a pin/polarity holds the lowest height over its held states, so it is judged
    against the lowest direct height over those states at each width (`governs` marks that
    state's row); the other states' rows are listed too, their table value being below theirs.
    err_pct = 100 (table - direct) / direct; positive means the table is optimistic.
    status: `flips` (both finite), `both immune` (rail in the table, immune directly: agreement),
    `table rail, flips` (the table says immune but a glitch within rail flips) and
    `table finite, immune` (the table is pessimistic); the mixed ones are judged by the error
    bound below, so one far from the rail fails the verdict.
    """
    hdr = setup.header
    tables = read_noise(lib_path, hdr.unit("time_unit"), hdr.unit("voltage_unit"))
    df = direct.copy()
    missing = {k for k in zip(df.cell, df.pin, df.polarity)} - set(tables)
    if missing:
        raise KeyError(f"{lib_path} has no noise table for {sorted(missing)}")
    df["table_v"] = [round(tables[(c, p, pol)].at(w * 1e-9), 6)
                     for c, p, pol, w in zip(df.cell, df.pin, df.polarity, df.width_ns)]
    # The governing state: lowest direct height (immune counts as above the rail; one row per
    # table point, the first state where several tie).
    key = df.direct_v.fillna(math.inf)
    df["governs"] = df.index.isin(key.groupby([df.cell, df.pin, df.polarity, df.width_ns]).idxmin())
    df = _judge(df, setup.vdd)
    return df[["cell", "pin", "polarity", "state", "width_ns", "table_v", "direct_v", "err_pct",
               "status", "governs"]]


def curve_guess(curves: pd.DataFrame, vdd: float) -> Callable[[HeldState, float], float | None]:
    """A bisection bracket from each state's own truth curve (curves.csv)."""
    def guess(st: HeldState, w: float) -> float | None:
        c = state_curve(curves, st.cell, st.pin, st.state, vdd)
        h = c.at(w)
        return h if h < vdd - TOL_V else None
    return guess


def state_curve(curves: pd.DataFrame, cell: str, pin: str, state: str, vdd: float) -> NoiseCurve:
    """One held state's immunity curve from curves.csv; immune points count as the rail."""
    sel = curves[(curves.cell == cell) & (curves.pin == pin) & (curves.state == state)].sort_values("width_ns")
    if sel.empty:
        raise KeyError(f"no curve for {cell}/{pin}/{state}")
    return NoiseCurve(sel.width_ns.to_numpy() * 1e-9, sel.height_v.fillna(vdd).to_numpy())


def compare_curves(curves: pd.DataFrame, direct: pd.DataFrame, vdd: float) -> pd.DataFrame:
    """Direct heights against each state's own immunity curve (not the table's minimum over
    states): a change that moves one state is seen even where another state sets the table."""
    df = direct.copy()
    df["table_v"] = [round(state_curve(curves, c, p, s, vdd).at(w * 1e-9), 6)
                     for c, p, s, w in zip(df.cell, df.pin, df.state, df.width_ns)]
    df["governs"] = True
    return _judge(df, vdd)


def playback(lib_path: Path, setup: Setup, states: Sequence[HeldState], widths_s: Mapping[str, Sequence[float]],
             engine: Engine) -> pd.DataFrame:
    """Bisect every state at the given widths (per cell) and compare with lib_path's tables
    (compare_tables); the table values bracket the bisections."""
    hdr = setup.header
    tables = read_noise(lib_path, hdr.unit("time_unit"), hdr.unit("voltage_unit"))
    for st in states:
        if (st.cell, st.pin, st.polarity) not in tables:
            raise KeyError(f"{lib_path} has no {NOISE_KINDS[st.polarity]} table for {st.cell}/{st.pin}")

    def guess(st: HeldState, w: float) -> float | None:
        t = tables[(st.cell, st.pin, st.polarity)].at(w)
        return t if t < setup.vdd - TOL_V else None

    return compare_tables(lib_path, direct_heights(setup, states, widths_s, engine, guess), setup)


def playback_verdict(df: pd.DataFrame, tol_pct: float = PLAYBACK_TOL_PCT) -> CheckResult:
    """Worst |error| of the governing rows within tol_pct, and no table-immune miss."""
    g = df[df.governs]
    problems = [f"{r.cell}/{r.pin}/{r.state} at {r.width_ns} ns: table {r.table_v:.4f} V, direct "
                f"{'immune' if pd.isna(r.direct_v) else f'{r.direct_v:.4f} V'} ({r.status}, {r.err_pct} %)"
                for r in g.itertuples()
                if abs(r.err_pct) > tol_pct]
    worst = g.err_pct.abs().max()
    return CheckResult("playback", not problems, tuple(problems),
                       f"worst |error| {worst:.3f} % over {len(g)} governing points")


ERR_BINS_PCT = (-np.inf, -5, -3, -2, -1, -0.5, 0.5, 1, 2, 3, 5, np.inf)


def playback_summary(df: pd.DataFrame, lib_path: Path, tol_pct: float = PLAYBACK_TOL_PCT) -> str:
    """Markdown: per cell the error histogram of the governing points, the worst error, and
    every point whose table and direct result disagree on immunity."""
    g = df[df.governs]
    labels = [f"{a:g}..{b:g}" for a, b in zip(ERR_BINS_PCT, ERR_BINS_PCT[1:])]
    hist = pd.crosstab(g.cell, pd.cut(g.err_pct, ERR_BINS_PCT, labels=labels), dropna=False)
    lines = [f"## Playback of {Path(lib_path).name} in ngspice",
             "",
             "Each held state bisected directly (1 mV) at widths off the table grid (geometric midpoints "
             "and seeded random widths); the table read back with liberty-parser and interpolated linearly "
             "in log(width). err = 100 (table - direct) / direct against the lowest direct height over "
             "the states that share the table (an immune direct result counts as the rail, VDD). "
             f"Tolerance {tol_pct:g} %.",
             "",
             "| cell | points (governing) | both immune | flips | table rail, flips | table finite, immune "
             "| worst abs err % | median abs err % (flips) |",
             "|---|---|---|---|---|---|---|---|"]
    for cell, c in df.groupby("cell"):
        gc = c[c.governs]
        n = gc.status.value_counts()
        flips = gc[gc.status == "flips"].err_pct.abs()
        lines.append(f"| {cell} | {len(c)} ({len(gc)}) | {n.get('both immune', 0)} | {n.get('flips', 0)} | "
                     f"{n.get('table rail, flips', 0)} | {n.get('table finite, immune', 0)} | "
                     f"{gc.err_pct.abs().max():.2f} | {flips.median() if len(flips) else float('nan'):.2f} |")
    lines += ["", "Histogram of err % over the governing points (counts):", "",
              "| cell | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    for cell, row in hist.iterrows():
        lines.append(f"| {cell} | " + " | ".join(str(int(v)) for v in row) + " |")
    mixed = g[g.status.isin(["table rail, flips", "table finite, immune"])]
    if len(mixed):
        lines += ["", "Points where the table and the direct result disagree on immunity:", "",
                  "| cell | pin | state | width_ns | table_v | direct_v | err % |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {r.cell} | {r.pin} | {r.state} | {r.width_ns:g} | {r.table_v:.4f} | "
                  f"{'immune' if pd.isna(r.direct_v) else f'{r.direct_v:.4f}'} | {r.err_pct:.2f} |"
                  for r in mixed.itertuples()]
    return "\n".join(lines) + "\n"


CLOCK_BINS_PCT = (-np.inf, -25, -10, -5, -2, 2, 5, 10, 25, np.inf)
CLOCK_ARC_TYPES = ("rising_edge", "falling_edge")


def clock_to_q_summary(vs_shipped: pd.DataFrame, shipped_library: str) -> str:
    """Markdown: our clock-to-output tables against the kit's shipped ones (timing_vs_shipped.csv),
    median and worst relative error per arc and table, and a per-cell histogram."""
    arc_type = vs_shipped.arc.str.split().str[-1]
    clk = vs_shipped[arc_type.isin(CLOCK_ARC_TYPES) | vs_shipped.arc.str.startswith("CLK->GCLK")].copy()
    clk["err_pct"] = 100 * clk.rel_err
    lines = [f"## Clock-to-output tables against the kit's shipped tables ({shipped_library})",
             "",
             "rel err = (ours - shipped) / shipped over every point of the 7x7 grid (plain netlist, no "
             "parasitics; ours measured in ngspice with the header's thresholds).",
             "",
             "| cell | arc | table | median abs err % | worst err % | points beyond 25 % |",
             "|---|---|---|---|---|---|"]
    for (cell, arc, table), g in clk.groupby(["cell", "arc", "table"], sort=False):
        worst = g.err_pct.iloc[g.err_pct.abs().argmax()]
        lines.append(f"| {cell} | {arc} | {table} | {g.err_pct.abs().median():.1f} | {worst:+.1f} | "
                     f"{int((g.err_pct.abs() > 25).sum())} |")
    labels = [f"{a:g}..{b:g}" for a, b in zip(CLOCK_BINS_PCT, CLOCK_BINS_PCT[1:])]
    hist = pd.crosstab(clk.cell, pd.cut(clk.err_pct, CLOCK_BINS_PCT, labels=labels), dropna=False)
    lines += ["", "Histogram of rel err % over all clock-to-output points (counts):", "",
              "| cell | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    lines += [f"| {cell} | " + " | ".join(str(int(v)) for v in row) + " |" for cell, row in hist.iterrows()]
    return "\n".join(lines) + "\n"
