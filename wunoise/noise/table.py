"""THE reading of a noise table: a height (V) at a base width, linear in log(width) between
the table's widths, the end values held outside. Every check of wunoise's tables reads them through
NoiseCurve.at: the width axis's midpoint checks (noise/grid.py), the fourth screening rule
(noise/rules.py), playback and the crosstalk verdict (liberty/noise_playback.py, xtalk/).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class NoiseCurve:
    """A noise table (or one held state's curve) in SI units; an immune width holds its ceiling."""
    widths_s: np.ndarray
    heights_v: np.ndarray

    def at(self, width_s: float) -> float:
        """Linear in log(width): the curves are smooth on the log width grid they were bisected on.

        Outside the table the end value holds (np.interp), as the curves flatten at both ends
        (the rail at narrow widths, the DC threshold at wide ones): a table whose widths are in
        the wrong unit is then read at its end points and fails by value, not by an exception.
        """
        return float(np.interp(math.log(width_s), np.log(self.widths_s), self.heights_v))
