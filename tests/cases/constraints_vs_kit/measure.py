"""Why constraint tables differ from the kit's: bisections of chosen table points under
variants of the stimulus and of the criterion (reports/constraints_vs_kit.md).

Each point is bisected by the product's own bisect_constraint on the decks constraint_run
renders. A variant only changes, in each rendered deck, the test edges' PWL corners (a
driver-, RC- or S-shaped edge with the same 50 % crossing and 20-80 % time), adds .measure
lines on internal nodes, a clock pulse before the test, or the output load; or it swaps the
criterion constants the judge reads (PUSHOUT, STAY_FRAC) or the judge itself (a criterion on
an internal node). Everything is patched in this process only; nothing in wunoise/ changes.

    taskset -c 7 .venv/bin/python tests/cases/constraints_vs_kit/measure.py OUT TABLES VARIANTS POINTS [probe]
    e.g. ... /work/wt/i25-cons-out lgcp_hold_rise,lgcp_setup_rise base,tanh_both 00,03,30,33

TABLES and VARIANTS are keys of the dicts below; POINTS are (index_1, index_2) digit pairs.
One CSV row per point: variant, table, i, j, ours (ns), kit (ns), ours - kit (ns), runs.
With `probe`, each point instead runs the far reference and one run at the kit's value, and
prints the push-out there and every probed node's extremes and crossings (ps from the clock).
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from wunoise.flows.study import StudyConfig, make_engine, make_setup
from wunoise.kit.extract import view_cells
from wunoise.kit.shipped import shipped_cell
from wunoise.sim.decks import pwl
from wunoise.sim.ngspice import ALTER_MARK, Sim
from wunoise.timing import constraints as C
from wunoise.timing.arcs import run_retrying
from wunoise.timing.conventions import Conventions, cell_grid, plan_arcs

ORIG_RUN = C.constraint_run
ORIG_JUDGE = C.judge
ORIG = {"PUSHOUT": C.PUSHOUT, "STAY_FRAC": C.STAY_FRAC}


# ---- edge shapes: v/VDD against (t - t50) / t20-80, for a rising edge ------------------------

def driver_shape(setup, sim_runner, rising: bool) -> tuple[np.ndarray, np.ndarray]:
    """The output edge of the third of three kit inverters (sg13g2_inv_1, 10 fF each), driven by
    an ideal ramp: the shape a cell's input sees from a gate of the library."""
    inv = view_cells(setup.kit, ["sg13g2_inv_1"], "plain", None)["sg13g2_inv_1"]
    conn = {"A": "{a}", "Y": "{y}", "VDD": "vdd", "VSS": "vss"}
    line = " ".join(conn[p] for p in inv.pins)
    stages = "\n".join(f"X{k} {line.format(a=f'n{k}', y=f'n{k + 1}')} sg13g2_inv_1\nC{k} n{k + 1} 0 10f"
                       for k in range(3))
    v0, v1 = (1.2, 0.0) if rising else (0.0, 1.2)  # three inversions: the input moves the other way
    deck = (f"* driver shape\n.lib cornerMOSlv.lib {setup.corner.mos_lib}\n.temp {setup.temp:g}\n{inv.text.strip()}\n"
            f"VVDD vdd 0 {setup.vdd:g}\nVVSS vss 0 0\nVIN n0 0 PWL(0 {v0} 100p {v0} 250p {v1})\n{stages}\n"
            ".tran 0.2p 3n\n.control\nrun\nwrdata shape.txt v(n3)\n.endc\n.end\n")
    res = sim_runner.result(Sim(f"driver-shape-{'rise' if rising else 'fall'}", deck, (), tables=("shape.txt",)))
    t, v = (np.array(c) for c in zip(*((r[0], r[1]) for r in res.tables["shape.txt"])))
    v = v / setup.vdd if rising else 1.0 - v / setup.vdd
    return normalise(t, v)


def rc_shape() -> tuple[np.ndarray, np.ndarray]:
    """A step through one RC: 1 - exp(-t/tau)."""
    t = np.linspace(0.0, 8.0, 4001)
    return normalise(t, 1.0 - np.exp(-t))


def s_shape(kind: str) -> tuple[np.ndarray, np.ndarray]:
    """Symmetric S-curves, steeper at 50 % than a ramp of the same 20-80 % time: tanh, or erf
    (the step response of a long RC chain)."""
    t = np.linspace(-6.0, 6.0, 6001)
    v = 0.5 * (1 + np.tanh(t)) if kind == "tanh" else 0.5 * (1 + np.vectorize(math.erf)(t / math.sqrt(2)))
    return normalise(t, v)


def normalise(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(u, v): u = (t - t50) / t20-80 at 80 levels even in v between 0.1 % and 99.9 %, plus the rails."""
    v = np.maximum.accumulate(np.clip(v, 0.0, 1.0))
    t20, t50, t80 = (np.interp(f, v, t) for f in (0.2, 0.5, 0.8))
    u = (t - t50) / (t80 - t20)
    keep = (v > 1e-3) & (v < 1 - 1e-3)
    u, v = u[keep], v[keep]
    levels = np.linspace(v[0], v[-1], 80)
    u_out = np.concatenate(([u[0] - 1e-6], np.interp(levels, v, u), [u[-1] + 1e-6]))
    return u_out, np.concatenate(([0.0], levels, [1.0]))


SHAPES: dict[str, dict[bool, tuple[np.ndarray, np.ndarray]]] = {}


def shaped_edge(points: list[tuple[float, float]], shape: dict[bool, tuple[np.ndarray, np.ndarray]], vdd: float,
                f_in: float = 0.5) -> list[tuple[float, float]]:
    """The last ramp of a PWL list replaced by the shape, same 50 % crossing and 20-80 % time."""
    (ta, va), (tb, vb) = points[-2], points[-1]
    rising = vb > va
    full = tb - ta
    t50 = ta + f_in * full
    slew = 0.6 * full
    u, v = shape[rising]
    ts = t50 + u * slew
    vs = v * vdd if rising else (1.0 - v) * vdd
    # a tail that would start before the previous corner is cut (below ~8 % of the swing at
    # 2.5 ns slews): the edge then starts there from the old level
    prev = points[-3][0] if len(points) >= 3 else 0.0
    ok = ts > prev + 1e-12
    new = [(float(a), float(b)) for a, b in zip(ts[ok], vs[ok])]
    new[0] = (new[0][0], va)
    return points[:-2] + new


def parse_pwl(text: str) -> list[tuple[float, float]]:
    nums = [float(x) for x in text.split()]
    return list(zip(nums[::2], nums[1::2]))


# ---- the variant wrapper around the product's constraint_run ---------------------------------

class Variant:
    """One change to the product's stimulus or criterion (all unset: the product as it is)."""

    def __init__(self, name: str, con_shape: str = "", rel_shape: str = "", pushout: float | None = None,
                 stay: float | None = None, load_lib: float | None = None, view: str = "plain",
                 stay_node: str = "", stay_with_moves: bool = False, move_node: str = "", move_dir: str = "rise",
                 move_from: str = "constrained", move_on_stay: bool = False, clock_pulse: bool = False):
        self.name, self.con_shape, self.rel_shape, self.view = name, con_shape, rel_shape, view
        self.stay_with_moves = stay_with_moves
        self.stay_node = stay_node  # judge "must stay" runs on this internal node's excursion instead
        # judge "must move" runs by this internal node's push-out, timed from the constrained or related edge
        self.move_node, self.move_dir, self.move_from = move_node, move_dir, move_from
        self.clock_pulse = clock_pulse  # a clock pulse (0.10-0.33 ns) before the test: the cell has been clocked
        self.move_on_stay = move_on_stay  # the node's move judges the runs whose output stays (the output ignored)
        self.pushout, self.stay, self.load_lib = pushout, stay, load_lib


def make_wrapped(var: Variant, vdd: float):
    def wrapped(setup, cell, plan, variant, table, slew_con, slew_rel, x_s, load_lib, step_scale=1.0):
        run = ORIG_RUN(setup, cell, plan, variant, table, slew_con, slew_rel, x_s,
                       var.load_lib if var.load_lib is not None else load_lib, step_scale)
        sim = run.sim
        base = sim.base
        alter = sim.alter_pwl
        if var.con_shape:
            alter = pwl(shaped_edge(parse_pwl(alter), SHAPES[var.con_shape], vdd))
        if var.rel_shape:
            rel = plan.related_pin.lower()
            m = re.search(rf"^V{plan.related_pin} {rel} 0 PWL\(([^)]*)\)$", base, re.M)
            assert m, "related source not found"
            new = pwl(shaped_edge(parse_pwl(m.group(1)), SHAPES[var.rel_shape], vdd))
            base = base[:m.start(1)] + new + base[m.end(1):]
        if var.clock_pulse:
            rel = plan.related_pin.lower()
            m = re.search(rf"^V{plan.related_pin} {rel} 0 PWL\(([^)]*)\)$", base, re.M)
            pts = parse_pwl(m.group(1))
            lo, hi = pts[0][1], vdd - pts[0][1]
            assert pts[1][0] > 0.4e-9, "the related pin moves before the pulse would end"
            pulse = [(0.10e-9, lo), (0.13e-9, hi), (0.30e-9, hi), (0.33e-9, lo)]
            base = base[:m.start(1)] + pwl(pts[:1] + pulse + pts[1:]) + base[m.end(1):]
        extra: tuple[str, ...] = ()
        nodes = PROBE_NODES.get(cell, ()) or tuple(n for n in (var.stay_node, var.move_node) if n)
        if nodes:
            base, extra = with_node_measures(base, nodes)
        deck = base.replace(ALTER_MARK, alter)
        run.sim = replace(sim, deck=deck, base=base, alter_pwl=alter, name=sim.name + "-" + var.name,
                          optional=sim.optional + extra)
        return run
    return wrapped


# internal nodes whose excursions a probe run reports (the netlist's names, lower case)
PROBE_NODES: dict[str, tuple[str, ...]] = {}


def with_node_measures(base: str, nodes: tuple[str, ...]) -> tuple[str, tuple[str, ...]]:
    half = float(re.search(r"^VVDD vdd 0 (\S+)$", base, re.M).group(1)) / 2
    m = re.search(r"^\.meas tran out_max MAX v\(\S+\) FROM=(\S+) TO=(\S+)$", base, re.M)
    assert m, "out_max measure not found"
    lines, names = [], []
    for n in nodes:
        for f in ("max", "min"):
            lines.append(f".meas tran {n}_{f} {f.upper()} v(xdut.{n}) FROM={m.group(1)} TO={m.group(2)}")
            names.append(f"{n}_{f}")
        for d in ("rise", "fall"):
            lines.append(f".meas tran {n}_{d} WHEN v(xdut.{n})={half} {d.upper()}=1 TD={m.group(1)}")
            names.append(f"{n}_{d}")
        lines.append(f".meas tran {n}_end FIND v(xdut.{n}) AT={m.group(2)}")
        names.append(f"{n}_end")
    head, tail = base.rsplit(".end", 1)
    return head + "\n".join(lines) + "\n.end" + tail, tuple(names)


def probe_point(engine, setup, cell, plan, variant, table, i, j, var: Variant, grid, x_ns: float) -> dict:
    """The far reference run and one run at x_ns: delay push-out and every probed excursion."""
    sim_runner = engine.simulator()
    wrapped = make_wrapped(var, setup.vdd)
    out: dict = {}
    conv = Conventions.from_header(setup.header)
    s_con, s_rel = grid.constraint_index_1[i], grid.constraint_index_2[j]
    x_far = conv.ramp_s(s_rel, plan.timing_type.endswith("_rising")) + conv.ramp_s(s_con, table == "rise_constraint") \
        + C.X_MARGIN_S
    for tag, x in (("far", x_far), ("at", x_ns * 1e-9)):
        made = {}

        def make(scale: float) -> Sim:
            made[scale] = wrapped(setup, cell, plan, variant, table, s_con, s_rel, x, grid.index_2[0], scale)
            return made[scale].sim
        sim, m = run_retrying(sim_runner, make)
        run = next(r for r in made.values() if r.sim is sim)
        ok, delay = C.judge(run, m, setup.vdd, out.get("far_delay"))
        out[f"{tag}_delay"] = delay
        out[f"{tag}_ok"] = ok
        out[f"{tag}_m"] = {k: ((v - run.t_related) * 1e12 if k.endswith(("_rise", "_fall", "t_cross")) else v)
                           for k, v in m.items()}  # instants in ps from the related edge
    return out


def node_judge(node: str, with_moves: bool = False):
    """The product's judge, except that a run whose output must stay passes while the internal
    node stays within STAY_FRAC x VDD of its starting rail (the smaller of its excursions from
    the two rails: clock feedthrough lifts a node a little beyond its own rail). with_moves: a run
    whose output must move also needs the node to stay (a hold whose output makes its move)."""
    def judge(run, m, vdd, ref_delay):
        stays = min(vdd - m[f"{node}_min"], m[f"{node}_max"]) < C.STAY_FRAC * vdd
        if run.check.q_expect != run.check.q_prev:
            ok, delay = ORIG_JUDGE(run, m, vdd, ref_delay)
            return (ok and stays if with_moves else ok), delay
        ORIG_JUDGE(run, m, vdd, ref_delay)  # its start-state check
        return stays, None
    return judge


def move_judge(var: Variant):
    """The product's judge, except that a run whose output must move passes when the internal
    node crosses VDD/2 toward its new rail no later than (1 + PUSHOUT) x the reference delay
    and ends at that rail."""
    def judge(run, m, vdd, ref_delay):
        if (run.check.q_expect == run.check.q_prev) != var.move_on_stay:
            return ORIG_JUDGE(run, m, vdd, ref_delay)
        ORIG_JUDGE(run, m, vdd, ref_delay)  # its start-state check
        n = var.move_node
        target = vdd if var.move_dir == "rise" else 0.0
        if f"{n}_{var.move_dir}" not in m or abs(m[f"{n}_end"] - target) > C.RAIL_FRAC * vdd:
            return False, None
        delay = m[f"{n}_{var.move_dir}"] - (run.t_constrained if var.move_from == "constrained" else run.t_related)
        return (ref_delay is None or delay <= (1 + C.PUSHOUT) * ref_delay), delay
    return judge


def bisect_point(engine, setup, cell, plan, variant, table, i, j, var: Variant, grid, guess_ns):
    sim_runner = engine.simulator()
    C.constraint_run = make_wrapped(var, setup.vdd)
    if var.stay_node:
        C.judge = node_judge(var.stay_node, var.stay_with_moves)
    if var.move_node:
        C.judge = move_judge(var)
    C.PUSHOUT = var.pushout if var.pushout is not None else ORIG["PUSHOUT"]
    C.STAY_FRAC = var.stay if var.stay is not None else ORIG["STAY_FRAC"]
    try:
        x, n = C.bisect_constraint(sim_runner, setup, cell, plan, variant, table, grid.constraint_index_1[i],
                                   grid.constraint_index_2[j], guess_ns * 1e-9, grid.index_2[0])
    finally:
        C.constraint_run, C.PUSHOUT, C.STAY_FRAC = ORIG_RUN, ORIG["PUSHOUT"], ORIG["STAY_FRAC"]
        C.judge = ORIG_JUDGE
    return x * 1e9, n


VARIANTS = {
    "base": Variant("base"),
    "drv_con": Variant("drv_con", con_shape="driver"),
    "drv_both": Variant("drv_both", con_shape="driver", rel_shape="driver"),
    "drv_rel": Variant("drv_rel", rel_shape="driver"),
    "rc_con": Variant("rc_con", con_shape="rc"),
    "rc_both": Variant("rc_both", con_shape="rc", rel_shape="rc"),
    "push05": Variant("push05", pushout=0.05),
    "push20": Variant("push20", pushout=0.20),
    "push50": Variant("push50", pushout=0.50),
    "stay05": Variant("stay05", stay=0.05),
    "stay20": Variant("stay20", stay=0.20),
    "stay50": Variant("stay50", stay=0.50),
    "tanh_con": Variant("tanh_con", con_shape="tanh"),
    "tanh_rel": Variant("tanh_rel", rel_shape="tanh"),
    "tanh_both": Variant("tanh_both", con_shape="tanh", rel_shape="tanh"),
    "erf_both": Variant("erf_both", con_shape="erf", rel_shape="erf"),
    **{f"{n}{k}": Variant(f"{n}{k}", stay_node=n, stay=k / 100) for n in ("net1", "int_gate") for k in (10, 30, 50)},
    "int_gate_d2q": Variant("int_gate_d2q", move_node="int_gate"),
    "int_gate_d2q20": Variant("int_gate_d2q20", move_node="int_gate", pushout=0.2),
    "int_gate10h": Variant("int_gate10h", stay_node="int_gate", stay=0.1, stay_with_moves=True),
    "tanh_push20": Variant("tanh_push20", con_shape="tanh", rel_shape="tanh", pushout=0.2),
    "tanh_push20_int_gate10h": Variant("tanh_push20_int_gate10h", con_shape="tanh", rel_shape="tanh", pushout=0.2,
                                       stay_node="int_gate", stay=0.1, stay_with_moves=True),
    "push20_int_gate10h": Variant("push20_int_gate10h", pushout=0.2, stay_node="int_gate", stay=0.1,
                                  stay_with_moves=True),
    "tanh_push20_int_gate_fall": Variant("tanh_push20_int_gate_fall", con_shape="tanh", rel_shape="tanh", pushout=0.2,
                                         move_node="int_gate", move_dir="fall", move_on_stay=True),
    "int_gate_fall": Variant("int_gate_fall", move_node="int_gate", move_dir="fall", move_on_stay=True),
    # sg13g2_dfrbp_2: net6 the master's storage node, net4 its output, net5 the slave's
    **{f"{n}_10": Variant(f"{n}_10", stay_node=n, stay=0.1, stay_with_moves=True) for n in ("net4", "net6")},
    "clkpulse": Variant("clkpulse", clock_pulse=True),
    "load23f": Variant("load23f", load_lib=0.0234),
    "load108f": Variant("load108f", load_lib=0.108),
    "extracted": Variant("extracted", view="extracted"),
}

# (cell, related pin, constrained pin, timing_type, table, static levels of the other inputs)
TABLES = {
    "lgcp_hold_rise": ("sg13g2_lgcp_1", "CLK", "GATE", "hold_rising", "rise_constraint", {}),
    "lgcp_setup_rise": ("sg13g2_lgcp_1", "CLK", "GATE", "setup_rising", "rise_constraint", {}),
    "lgcp_hold_fall": ("sg13g2_lgcp_1", "CLK", "GATE", "hold_rising", "fall_constraint", {}),
    "lgcp_setup_fall": ("sg13g2_lgcp_1", "CLK", "GATE", "setup_rising", "fall_constraint", {}),
    "dfrbp_setup_rise": ("sg13g2_dfrbp_2", "CLK", "D", "setup_rising", "rise_constraint", {}),
    "dfrbp_hold_rise": ("sg13g2_dfrbp_2", "CLK", "D", "hold_rising", "rise_constraint", {}),
    "sdfrbpq_sce_hold_d0": ("sg13g2_sdfrbpq_1", "CLK", "SCE", "hold_rising", "rise_constraint", {"D": 0, "SCD": 1}),
    "sdfrbpq_sce_hold_d1": ("sg13g2_sdfrbpq_1", "CLK", "SCE", "hold_rising", "rise_constraint", {"D": 1, "SCD": 0}),
    "sdfbbp_sce_hold_d0": ("sg13g2_sdfbbp_1", "CLK", "SCE", "hold_rising", "rise_constraint", {"D": 0, "SCD": 1}),
    "sdfbbp_sce_hold_d1": ("sg13g2_sdfbbp_1", "CLK", "SCE", "hold_rising", "rise_constraint", {"D": 1, "SCD": 0}),
}


def kit_table(shipped: dict, pin: str, related: str, ttype: str, table: str) -> list[list[float]]:
    for arc in shipped["pins"][pin]["timing"]:
        if arc["related_pin"] == related and arc.get("timing_type") == ttype and table in arc:
            return arc[table]["values"]
    raise KeyError((pin, related, ttype, table))


def main(out: Path, experiments: list[str], variants: list[str], points: list[tuple[int, int]],
         probe: bool = False) -> None:
    cells = tuple(sorted({TABLES[e][0] for e in experiments}))
    cfg = StudyConfig(out=out, cells=cells, jobs=1, progress=False)
    setup = make_setup(cfg)
    setups = {v: make_setup(replace(cfg, view=v)) for v in {VARIANTS[n].view for n in variants}}
    with make_engine(cfg, setup) as engine:
        sr = engine.simulator()
        SHAPES["driver"] = {r: driver_shape(setup, sr, r) for r in (True, False)}
        u, v = rc_shape()
        SHAPES["rc"] = {True: (u, v), False: (u, v)}
        for k in ("tanh", "erf"):
            u, v = s_shape(k)
            SHAPES[k] = {True: (u, v), False: (u, v)}
        for e in experiments:
            cell, rel, pin, ttype, table, levels = TABLES[e]
            shipped = shipped_cell(setup.kit, setup.corner, cell, out / "cache")
            grid = cell_grid(setup.header, shipped, cell)
            plan = next(p for p in plan_arcs(shipped) if p.pin == pin and p.related_pin == rel
                        and p.timing_type == ttype and table in p.tables)
            kit = kit_table(shipped, pin, rel, ttype, table)
            for vname in variants:
                for i, j in points:
                    if probe:
                        r = probe_point(engine, setups[VARIANTS[vname].view], cell, plan, levels, table, i, j,
                                        VARIANTS[vname], grid, kit[i][j])
                        m = r["at_m"]
                        nodes = " ".join(f"{k}={v:.3f}" for k, v in sorted(m.items()))
                        push = (r["at_delay"] / r["far_delay"] - 1) if r["at_delay"] and r["far_delay"] else None
                        print(f"probe,{vname},{e},{i},{j},kit_x={kit[i][j]:.4f},ok={r['at_ok']},"
                              f"far_delay={r['far_delay']},at_delay={r['at_delay']},pushout={push},{nodes}", flush=True)
                        continue
                    x, n = bisect_point(engine, setups[VARIANTS[vname].view], cell, plan, levels, table, i, j,
                                        VARIANTS[vname], grid, kit[i][j])
                    print(f"{vname},{e},{i},{j},{x:.4f},{kit[i][j]:.4f},{x - kit[i][j]:+.4f},{n}", flush=True)


if __name__ == "__main__":
    out_dir, exps, vars_, pts = Path(sys.argv[1]), sys.argv[2].split(","), sys.argv[3].split(","), sys.argv[4]
    probe_mode = len(sys.argv) > 5 and sys.argv[5] == "probe"
    if probe_mode:
        PROBE_NODES["sg13g2_lgcp_1"] = ("net1", "int_gate", "net3", "clkb", "clkbb")
        PROBE_NODES["sg13g2_dfrbp_2"] = ("net4", "net5", "net6", "clkpos")
    main(out_dir, exps, vars_, [tuple(int(c) for c in p) for p in pts.split(",")], probe_mode)  # points: 00,03,...
