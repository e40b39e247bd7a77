"""The extracted view: each cell's layout from the kit's GDS, through magic (devices and every
parasitic capacitance, coupling and to ground) and netgen LVS against the kit's netlist, as a
Subckt that every flow reads in place of the kit's schematic netlist.

magic runs wunoise/tools/tcl/extract_cell.tcl with the kit's magicrc: the kit's .subckt pin
order is forced, capacitance only (magic 8.3's extresist loses internal ground capacitance).
A cell whose layout netlist does not match the kit's (netgen's unique match, W/L included) is
a KitError naming it. Results are cached under <cache>/extract/<cell>-<key>/, the key hashing
the GDS, the magic and netgen tech files, the kit's subckt, the script and `magic --version`.
Internal nets keep magic's names (a_626_193#) less the '#', which ngspice vectors do not take;
multi-finger devices come out as parallel devices (kit/topology.py merges them).
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import tempfile
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Sequence

from ..files import move_aside, write_json, write_text
from ..messages import warn
from ..tools.magic import magic_version, run_magic
from ..tools.netgen import run_lvs
from .netlist import Subckt, parse_subckts, read_cells
from .pdk import Kit, KitError

VIEWS = ("plain", "extracted")
SCRIPT = "extract_cell.tcl"
MARK = "* wunoise extracted view:"


@dataclass(frozen=True)
class Extraction:
    cell: str
    subckt: Subckt
    lvs: str  # netgen's final result
    extract_s: float  # wall time of magic and netgen when the entry was made
    folder: Path  # the cache entry: <cell>.spice, lvs.spice, lvs.out, magic.log, meta.json

    @property
    def total_c_f(self) -> float:
        return sum(c.farads for c in self.subckt.caps)


def _files(kit: Kit) -> dict[str, Path]:
    magic = kit.root / "libs.tech/magic"
    return {"gds": kit.root / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
            "magicrc": magic / "ihp-sg13g2.magicrc", "tech": magic / "ihp-sg13g2.tech",
            "extract_tech": magic / "ihp-sg13g2-extract.tech",
            "netgen": kit.root / "libs.tech/netgen/ihp-sg13g2_setup.tcl"}


@lru_cache(maxsize=4)
def _tool_hash(kit: Kit) -> str:
    """Hash of the layout, the tech files, the script and magic's version (one per process)."""
    h = hashlib.sha256(magic_version().encode())
    for name, path in _files(kit).items():
        if not path.is_file():
            raise KitError(f"kit file missing for the extracted view: {path} ({name})")
        h.update(path.read_bytes())
    h.update((Path(__file__).parents[1] / "tools/tcl" / SCRIPT).read_bytes())
    h.update(Path(__file__).read_bytes())  # the post-processing below
    return h.hexdigest()


def entry_key(kit: Kit, ref: Subckt) -> str:
    return hashlib.sha256((_tool_hash(kit) + ref.text).encode()).hexdigest()[:16]


def ngspice_names(text: str) -> str:
    """magic's internal net names less their '#' (a_626_193# -> a_626_193); zero capacitors dropped."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if len(f) == 4 and f[0].upper().startswith("C") and float(re.sub(r"[a-z]+$", "", f[3].lower()) or 0) == 0:
            continue
        out.append(line.replace("#", ""))
    return "\n".join(out) + "\n"


def _extract(kit: Kit, ref: Subckt, work: Path, kept: Path) -> tuple[str, str]:
    """magic then netgen in work/; returns (the parasitic subckt text, netgen's result). An error
    names the files as they are kept after it (work/ renamed to kept/)."""
    files = _files(kit)
    run_magic(SCRIPT, files["magicrc"], work, {
        "PDK": "ihp-sg13g2", "WUNOISE_GDS": str(files["gds"]), "WUNOISE_CELL": ref.name,
        "WUNOISE_PORTS": " ".join(ref.pins), "WUNOISE_LVS_SPICE": "lvs.spice", "WUNOISE_PEX_SPICE": "pex.spice"})
    for name in ("lvs.spice", "pex.spice"):
        if not (work / name).is_file():
            raise KitError(f"{ref.name}: magic wrote no {name} (log {kept / 'magic.log'})")
    lvs = run_lvs(work / "lvs.spice", ref.name, kit.stdcell_spice, ref.name, files["netgen"], work)
    if not lvs.ok:
        raise KitError(f"{ref.name}: LVS of the extracted layout against the kit netlist failed: {lvs.result} "
                       f"(see {kept / lvs.report.name})")
    raw = (work / "pex.spice").read_text()
    names = {n for line in raw.splitlines() for n in line.split()[1:5] if "#" in n}
    if len({n.replace("#", "") for n in names}) != len(names) or any(n.replace("#", "") in raw.split() for n in names):
        raise KitError(f"{ref.name}: magic's net names collide without their '#' (see {kept / 'pex.spice'})")
    return ngspice_names(raw), lvs.result


def _kept(folder: Path, ref: Subckt) -> Extraction | None:
    """The cached entry, if whole; one that is not (a file lost or cut by hand, not JSON, no
    subckt) is a warning naming it, moved aside, and extracted again."""
    if not os.path.lexists(folder):
        return None
    try:
        meta = json.loads((folder / "meta.json").read_text())
        sub = parse_subckts((folder / f"{ref.name}.spice").read_text())[ref.name]
        return Extraction(ref.name, sub, meta["lvs"], float(meta["extract_s"]), folder)
    except (OSError, ValueError, KeyError, TypeError, KitError) as exc:
        why = f"{type(exc).__name__}: {exc}"
    warn(f"unreadable cache entry {folder} ({why}): moved aside to {move_aside(folder).name}, extracted again")
    return None


def extraction(kit: Kit, ref: Subckt, cache_dir: Path) -> Extraction:
    """The cell's extracted view, from the cache or made now (and cached atomically: the entry's
    folder is renamed into place whole)."""
    folder = cache_dir / "extract" / f"{ref.name}-{entry_key(kit, ref)}"
    kept = _kept(folder, ref)
    if kept is None:
        folder.parent.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f".{ref.name}-", dir=folder.parent)).resolve()
        failed = folder.with_name(folder.name + ".failed")
        try:
            t0 = time.monotonic()
            text, result = _extract(kit, ref, work, failed)
            subs = parse_subckts(text)
            if ref.name not in subs:
                raise KitError(f"{ref.name}: no .subckt {ref.name} in magic's netlist (see {failed / 'pex.spice'})")
            sub = subs[ref.name]
            if sub.pins != ref.pins:
                raise KitError(f"{ref.name}: extracted pins {' '.join(sub.pins)}, the kit's {' '.join(ref.pins)}")
            head, rest = sub.text.split("\n", 1)
            total = sum(c.farads for c in sub.caps)
            write_text(work / f"{ref.name}.spice", f"{head}\n{MARK} magic {magic_version()}, netgen LVS: {result} "
                       f"{len(sub.caps)} capacitors, {total * 1e15:.3f} fF\n{rest}")
            meta = {"cell": ref.name, "lvs": result, "extract_s": round(time.monotonic() - t0, 2),
                    "magic": magic_version(), "capacitors": len(sub.caps), "total_c_ff": round(total * 1e15, 4)}
            write_json(work / "meta.json", meta)
            try:
                os.rename(work, folder)
            except OSError:  # another process made the same entry meanwhile: keep theirs
                if not (folder / "meta.json").is_file():
                    raise
        except BaseException:
            # the failed run's files stay for the error message's reader
            shutil.rmtree(failed, ignore_errors=True)
            os.rename(work, failed)
            raise
        finally:
            shutil.rmtree(work, ignore_errors=True)
        kept = _kept(folder, ref)
    if kept is None:
        raise KitError(f"{ref.name}: the extraction in {folder} cannot be read back")
    return kept


def view_cells(kit: Kit, names: Sequence[str], view: str, cache_dir: Path | None) -> dict[str, Subckt]:
    """The named cells in a view: the kit's netlist (plain) or its LVS-checked extraction."""
    if view not in VIEWS:
        raise KeyError(f"unknown view {view!r}; known: {', '.join(VIEWS)}")
    kit_cells = read_cells(kit, list(names))
    if view == "plain":
        return kit_cells
    if cache_dir is None:
        raise KitError("the extracted view needs a cache folder for its netlists")
    return {n: extraction(kit, sub, cache_dir).subckt for n, sub in kit_cells.items()}
