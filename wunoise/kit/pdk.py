"""The process kit: where it lives, the cell netlists, and the shipped Liberty headers.

Everything the study needs from ihp-sg13g2 is read here, so a missing kit, a missing cell
or a malformed Liberty file fails at one place with a message that names it.
"""
from __future__ import annotations

import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

from ..messages import warn

PDK = "ihp-sg13g2"

DEFAULT_CELLS = (
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
    "sg13g2_dfrbp_2",
    "sg13g2_sdfrbpq_1",
    "sg13g2_sdfbbp_1",
    "sg13g2_lgcp_1",
)


class KitError(RuntimeError):
    """The kit, a cell or a shipped file is missing or malformed."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos_lib: str  # section of cornerMOSlv.lib
    liberty: str  # shipped sg13g2_stdcell Liberty whose header gives V and T

    @property
    def family(self) -> str:
        """typ, slow or fast: the process part of the name (slow_1p35 -> slow)."""
        return self.name.split("_")[0]


# Supply and temperature are never set here: they are read from each Liberty's header.
CORNERS: dict[str, Corner] = {
    "typ": Corner("typ", "mos_tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": Corner("slow", "mos_ss", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": Corner("fast", "mos_ff", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    # the kit's higher-supply variants of the same process corners
    "typ_1p50": Corner("typ_1p50", "mos_tt", "sg13g2_stdcell_typ_1p50V_25C.lib"),
    "slow_1p35": Corner("slow_1p35", "mos_ss", "sg13g2_stdcell_slow_1p35V_125C.lib"),
    "fast_1p65": Corner("fast_1p65", "mos_ff", "sg13g2_stdcell_fast_1p65V_m40C.lib"),
}
# `--corner all`: the three operating points the kit's default flow signs off, typ first.
CORNER_SETS: dict[str, tuple[str, ...]] = {
    "all": ("typ", "slow", "fast"),
    "all_high": ("typ_1p50", "slow_1p35", "fast_1p65"),
}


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
    return Kit(root)
