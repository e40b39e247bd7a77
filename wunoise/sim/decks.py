"""Deck templates: SPICE files in wunoise/decks/ with $named placeholders, and their setup.

Every deck inlines the cell's subckt, so the deck text alone (plus the kit's model
fingerprint) identifies a run: a netlist variant (a weaker keeper, a what-if netlist) is a
different deck and a different cache entry.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path
from string import Template
from typing import Mapping, Sequence

from ..kit.extract import view_cells
from ..kit.netlist import Subckt
from ..kit.pdk import Corner, Kit
from ..kit.shipped import LibertyHeader
from ..kit.settings import library

DECK_DIR = Path(__file__).parent / "decks"
WINDOW_S = 1.0e-9  # settle window after the glitch; the report shows the recoveries that justify it
# Window of a deck started from the held state: a run whose nodes are not back at a rail by
# then is rerun with UNDECIDED_RERUN times it (noise/glitch.py), so it sets cost, not answers.
HELD_WINDOW_S = 0.4e-9
GLITCH_STARTS = ("held", "write")


@lru_cache(maxsize=None)
def template(name: str) -> Template:
    path = DECK_DIR / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"no deck template {path}")
    return Template(path.read_text())


def render(name: str, **values: object) -> str:
    """Fill a template; a placeholder left without a value is an error, not a blank."""
    try:
        return template(name).substitute({k: str(v) for k, v in values.items()})
    except KeyError as exc:
        raise KeyError(f"deck template {name}.sp needs a value for {exc}") from None


def pwl(points: list[tuple[float, float]]) -> str:
    """PWL corners as plain numbers (ngspice misreads arithmetic inside an alter list)."""
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


@dataclass(frozen=True)
class Setup:
    """The operating point and netlists every deck of one study is rendered with."""
    kit: Kit
    corner: Corner
    header: LibertyHeader
    netlists: Mapping[str, Subckt] = field(hash=False)
    c_load_f: float = 5e-15  # one load on the observed output: a fan-out of two plus a short wire
    window_s: float = WINDOW_S
    # "held": glitch decks start from the held state's saved voltages (noise/held.py);
    # "write": each deck writes the state itself (the reference path the bench compares with)
    glitch_start: str = "held"
    held_window_s: float = HELD_WINDOW_S
    step_s: float = 10e-12  # fixed step; with the glitch's own breakpoints within 0.6 mV of 1 ps
    view: str = "plain"  # plain: the kit's netlists; extracted: kit/extract.py's (in extract_cache)
    # the glitch instant (the settings file's [glitch]); the held inputs settle from T_HOLD until then
    t_glitch_s: float = field(default_factory=lambda: library().t_glitch_s)
    extract_cache: Path | None = None

    def __post_init__(self) -> None:
        if self.glitch_start not in GLITCH_STARTS:
            raise ValueError(f"glitch_start {self.glitch_start!r}: one of {', '.join(GLITCH_STARTS)}")

    @property
    def vdd(self) -> float:
        return self.header.vdd

    @property
    def temp(self) -> float:
        return self.header.temperature

    def cells(self, names: Sequence[str]) -> dict[str, Subckt]:
        """Further cells (a ring's inverter, a path's gates) in this setup's view."""
        return view_cells(self.kit, names, self.view, self.extract_cache)

    def with_netlist(self, subckt: Subckt) -> "Setup":
        return replace(self, netlists={**self.netlists, subckt.name: subckt})

    def connections(self, cell: str) -> str:
        return " ".join(p.lower() for p in self.netlists[cell].pins)

    def common(self, cell: str) -> dict[str, object]:
        return dict(mos_lib=self.corner.mos_lib, temp=f"{self.temp:g}", vdd=f"{self.vdd:g}",
                    subckt=self.netlists[cell].text.strip(), cell=cell,
                    connections=self.connections(cell), options="")
