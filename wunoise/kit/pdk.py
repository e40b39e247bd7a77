"""The process kit: where it lives, the cell netlists, and the shipped Liberty headers.

Everything the study needs from ihp-sg13g2 is read here, so a missing kit, a missing cell
or a malformed Liberty file fails at one place with a message that names it.
"""
from __future__ import annotations

import hashlib
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from ..messages import warn
from .settings import Corner, Live, LiveCells, check_kit_cells, library

PDK = "ihp-sg13g2"

# The study's cells when --cells is not given, the corners and the sets of corners are the settings
# file's ([cells] with study = true, [corners], [corner_sets]). Supply and temperature are read from
# each corner's Liberty header; the file's values are checked against it (kit/shipped.read_header).
DEFAULT_CELLS: Sequence[str] = LiveCells()


class KitError(RuntimeError):
    """The kit, a cell or a shipped file is missing or malformed."""


CORNERS: Mapping[str, Corner] = Live("corners")
# `--corner all`: the three operating points the kit's default flow signs off, typ first.
CORNER_SETS: Mapping[str, tuple[str, ...]] = Live("corner_sets")


def corner_names(arg: str) -> tuple[str, ...]:
    """A corner name or a set name (all, all_high) as the corners it runs, in order."""
    if arg in CORNER_SETS:
        return CORNER_SETS[arg]
    if arg not in CORNERS:
        raise KeyError(f"unknown corner {arg!r}; known: {', '.join([*CORNERS, *CORNER_SETS])}")
    return (arg,)


@dataclass(frozen=True)
class Kit:
    root: Path  # $PDK_ROOT/ihp-sg13g2

    @property
    def stdcell_spice(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def mos_models(self) -> Path:
        return self.root / "libs.tech/ngspice/models/cornerMOSlv.lib"

    def liberty(self, corner: Corner) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/lib" / corner.liberty

    def fingerprint(self) -> str:
        """Hash of the model files a deck pulls in by .lib, so a kit update misses the cache."""
        h = hashlib.sha256()
        models = self.root / "libs.tech/ngspice/models"
        for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
            h.update((models / name).read_bytes())
        return h.hexdigest()[:16]


def find_kit() -> Kit:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    root = Path(pdk_root) / PDK
    for need in ("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                 "libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not (root / need).is_file():
            raise KitError(f"kit file missing: {root / need} (is {PDK} installed in $PDK_ROOT?)")
    # The kit's .spiceinit resolves model paths through $PDK; the environment may name another kit.
    if os.environ.get("PDK", PDK) != PDK:
        warn(f"PDK={os.environ['PDK']} names another kit; this study uses {PDK} from {root}")
    os.environ["PDK"] = PDK
    kit = Kit(root)
    check_kit_cells(library(), kit.stdcell_spice)  # a cell of the settings the kit lacks: named here
    return kit
