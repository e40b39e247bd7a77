"""The pins' decks' measured instants per corner: the widest glitch, the clock edge, when the
`uic` start has settled, how long each deck runs on, and the fixed step."""
from __future__ import annotations

from dataclasses import dataclass

# the widest glitch: A_CLK's clock path (a mux, the delay cell, the clock gate) passes no full-rail
# triangle up to 376 ps wide (64x64 typ, measured)
W_MAX_S = 4.0e-9
CLK_EDGE_S = 50e-12
STEP_S = 10e-12  # the read chain's fixed step; the glitch's PWL corners refine it (truth.glitch_pwl)


@dataclass(frozen=True)
class DeckTiming:
    """A corner's instants. From `uic` the toggle flop and the delay loop run one pulse (ECLK low,
    RCLK and WCLK high) before they settle, and the widest glitch must start after it."""
    t_edge_s: float  # the clock edge (and the A_CLK-low glitches' peak)
    settled_s: float  # no probe may cross VDD/2 from here to the glitch or the edge (check_reference)
    after_s: dict[str, float]  # per deck, run on after the glitch and the edge: the access and its pulse


# Measured on the control deck, 64x64, A_CLK held low: the `uic` pulse's ECLK rises at 1.696 ns typ,
# 2.669 ns slow, 1.129 ns fast (every one of its 890 nodes within 100 mV of its settled value from
# 1.706 / 2.689 / 1.129 ns); in a read ECLK falls 1.20 / 1.89 / 0.80 ns after the edge and rises 0.84 /
# 1.34 / 0.56 ns later; clock to A_DOUT 2.50 / 3.96 / 1.68 ns (the read chain, reports/sram.md).
# typ: the widest glitch starts at 2.0 ns (1.93 ns at the sampled pins' earliest alignment), the
# runs go on 2.5 ns (control: the pulse's end + 0.46 ns) and 3.5 ns (chain: A_DOUT + 1 ns) past it.
# fast keeps typ's instants (each is later than fast's). slow: the edge 1 ns later (the widest glitch
# from 3.0 ns), checked settled from 2.8 ns, and the runs on past the pulse (+0.5 ns) and A_DOUT (+1 ns).
TYP_TIMING = DeckTiming(4.0e-9, 1.9e-9, {"chain": 3.5e-9, "control": 2.5e-9})
TIMING = {"typ": TYP_TIMING, "fast": TYP_TIMING,
          "slow": DeckTiming(5.0e-9, 2.8e-9, {"chain": 5.0e-9, "control": 3.75e-9})}
SPAN_QUANTUM_S = 0.25e-9
