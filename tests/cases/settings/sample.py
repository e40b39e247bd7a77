"""The values the settings file holds and a fixed sample of rendered decks, as JSON: run on the
code before the settings file existed (commit 8b65f9e) it wrote before.json beside it; the
test (tests/test_settings.py) renders the same sample with the code of today and compares.

    mkdir -p out/old && git archive 8b65f9e wunoise | tar -x -C out/old
    touch out/old/wunoise/__init__.py  # a regular package: found before the editable install's
    PDK=ihp-sg13g2 PYTHONPATH=out/old .venv/bin/python tests/cases/settings/sample.py out/old/cache > tests/cases/settings/before.json

Only functions both versions have are called; the values read the old module constants (the
test reads the settings file and rebuilds the same dict itself).
"""
from __future__ import annotations

import hashlib
import json
import sys
from pathlib import Path

from wunoise.kit.netlist import read_cells
from wunoise.kit.pdk import CORNERS, find_kit
from wunoise.kit.shipped import read_header, shipped_cell
from wunoise.kit.stimulus import beyond_states, held_states, input_pins, spec
from wunoise.kit.topology import Topology
from wunoise.noise.clamp import clamp_sim
from wunoise.noise.devices import keeper_sim, mos_iv_sim, node_ac_sim, vtc_sim
from wunoise.noise.glitch import glitch_sim, held_glitch_sim
from wunoise.noise.grid import transitions_sim
from wunoise.noise.held import HeldBias, cell_nets, held_sim, logic_nodes
from wunoise.noise.static import static_sim, trip_sim
from wunoise.sim.decks import Setup
from wunoise.timing.arcs import arc_conditions, arc_sim
from wunoise.timing.capacitance import capacitance_sim
from wunoise.timing.constraints import constraint_run, constraint_variants
from wunoise.timing.conventions import cell_grid, plan_arcs

VIEWS = ("plain", "extracted")

def digest(sim) -> str:
    text = "\0".join((sim.name, sim.deck, sim.base, sim.alter_source, sim.alter_pwl))
    return hashlib.sha256(text.encode()).hexdigest()[:16]

def levels_of(setup: Setup, st, sub) -> dict[str, float]:
    """Made-up held voltages (no simulation): every net at a rail by its name's hash, the
    inputs at their held levels; the decks only print them."""
    out = {p: st.hold[p] * setup.vdd for p in input_pins(st.cell)}
    for n in [*logic_nodes(sub), *cell_nets(sub)]:
        out.setdefault(n, setup.vdd * (hashlib.sha256(n.encode()).digest()[0] % 2))
    return out

def decks(cells: list[str], t_glitch_for, cache: Path) -> dict[str, str]:
    """Each deck kind of a cell's study, for every cell, corner and held state."""
    kit = find_kit()
    subs = read_cells(kit, cells)
    out: dict[str, str] = {}
    for name, corner in CORNERS.items():
        header = read_header(kit, corner, cache)
        for view in VIEWS:
            setup = Setup(kit, corner, header, subs, t_glitch_s=t_glitch_for(view, name))
            tag = f"{name}/{view}"
            for cell in cells:
                sub = subs[cell]
                pairs = Topology(sub).pairs()
                out[f"{tag}/{cell}/transitions"] = digest(transitions_sim(setup, cell))
                for st in held_states(cell) + beyond_states(cell):
                    key = f"{tag}/{st.key}"
                    levels = levels_of(setup, st, sub)
                    bias = HeldBias(levels, tuple(logic_nodes(sub)), ())
                    if not st.beyond:
                        out[f"{key}/held"] = digest(held_sim(setup, st))
                        out[f"{key}/static"] = digest(static_sim(setup, st, levels, 0.5 * setup.vdd))
                        out[f"{key}/trip"] = digest(trip_sim(setup, st, levels, 0.4 * setup.vdd, 0.01))
                    if not st.beyond and pairs:
                        pair = pairs[0]
                        out[f"{key}/keeper"] = digest(keeper_sim(setup, st, pair.storage, pair.keeper, levels,
                                                                 0.5 * setup.vdd))
                        out[f"{key}/node_ac"] = digest(node_ac_sim(setup, st, pair.storage, levels))
                    out[f"{key}/glitch"] = digest(glitch_sim(setup, st, 0.1e-9, 0.6 * setup.vdd))
                    out[f"{key}/glitch_held"] = digest(held_glitch_sim(setup, st, bias, 0.1e-9, 0.6 * setup.vdd,
                                                                       1e-9, "output"))
                if view != "plain":
                    continue  # the decks below have no glitch instant
                for pin in input_pins(cell):
                    out[f"{tag}/{cell}/{pin}/capacitance"] = digest(capacitance_sim(setup, cell, pin))
                topo = Topology(sub)
                node = sorted(topo.logic)[0]
                for reader in topo.readers(node)[:1]:
                    out[f"{tag}/{cell}/vtc"] = digest(vtc_sim(setup, cell, reader))
                out[f"{tag}/{cell}/mos_iv"] = digest(mos_iv_sim(setup, cell, sub.devices[0]))
                shipped = shipped_cell(kit, corner, cell, cache)
                grid = cell_grid(header, shipped, cell)
                for k, plan in enumerate(plan_arcs(shipped)):
                    at = f"{tag}/{cell}/arc{k}"
                    if not plan.is_constraint:
                        for cond in arc_conditions(plan):
                            sim, _ = arc_sim(setup, plan, grid.index_1[1], grid.index_2[2], cell, cond)
                            out[f"{at}{cond}/timing_arc"] = digest(sim)
                        continue
                    for j, variant in enumerate(constraint_variants(spec(cell), plan)):
                        for table in plan.tables:
                            run = constraint_run(setup, cell, plan, variant, table, grid.constraint_index_1[1],
                                                 grid.constraint_index_2[2], 0.1e-9, grid.index_2[0])
                            out[f"{at}/{j}/{table}/timing_constraint"] = digest(run.sim)
            if view == "plain":
                for side in ("above", "below"):
                    out[f"{tag}/clamp_{side}"] = digest(clamp_sim(setup, side))
    return out

def old_values() -> dict:
    """The values the settings file took over, from the old constants."""
    from wunoise.kit import pdk, stimulus
    from wunoise.noise import grid
    return {
        "cells": {n: [s.kind, s.output, s.clock, s.clock_on, s.data, list(s.asyncs), s.scan]
                  for n, s in stimulus.CELLS.items()},
        "study_cells": list(pdk.DEFAULT_CELLS),
        "order": [list(stimulus.CELLS), list(pdk.CORNERS)],  # the JSON is written with its keys sorted
        "corners": {n: [c.name, c.mos_lib, c.liberty, c.family] for n, c in pdk.CORNERS.items()},
        "corner_sets": {n: list(v) for n, v in pdk.CORNER_SETS.items()},
        "t_glitch": {f"{v}/{c}": repr(stimulus.t_glitch_for(v, c)) for v in VIEWS for c in pdk.CORNERS},
        "noise": {"widths": 10, "shortest_width_s": repr(10e-12), "extend_factor": repr(grid.EXTEND_FACTOR),
                  "log_extensions": grid.MAX_EXTENSIONS, "dc_extensions": grid.DC_EXTENSIONS,
                  "grid_0.3ns": [repr(w) for w in grid.width_grid(0.3e-9)],
                  "grid_2.17ns": [repr(w) for w in grid.width_grid(2.17e-9)]},
        "held_states": {n: [[st.key, st.stored, st.out_level, st.hold, st.write, st.clock_phase]
                            for st in held_states(n) + beyond_states(n)] for n in stimulus.CELLS},
    }

def nested(flat: dict[str, str]) -> dict:
    """The decks' 'corner/view/cell/.../kind' keys as nested objects: each prefix written once."""
    tree: dict = {}
    for key, value in flat.items():
        *path, last = key.split("/")
        node = tree
        for part in path:
            node = node.setdefault(part, {})
        node[last] = value
    return tree


def flattened(tree: dict, prefix: str = "") -> dict[str, str]:
    """nested() undone: the 'corner/view/cell/.../kind' key of every digest."""
    out: dict[str, str] = {}
    for part, value in tree.items():
        key = f"{prefix}{part}"
        out |= flattened(value, key + "/") if isinstance(value, dict) else {key: value}
    return out


if __name__ == "__main__":
    from wunoise.kit import pdk, stimulus
    cache = Path(sys.argv[1])
    values = old_values()
    out = {"values": values, "decks": nested(decks(list(stimulus.CELLS), stimulus.t_glitch_for, cache))}
    json.dump(out, sys.stdout, indent=0, sort_keys=True)
    print()
