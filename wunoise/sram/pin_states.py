"""The held states of the macro's control pins (A_CLK, A_MEN, A_REN, A_WEN) and where a glitch
sits against the clock edge in each."""
from __future__ import annotations

from dataclasses import dataclass

ACCESS_ALIGNMENTS = (0.25, 0.5, 0.75)  # A_CLK held high: glitch peak at the edge + a x clock-to-A_DOUT
# sampled pins: glitch peak - the sampling instant, which the setup bisection finds (pin_truth.setup_time)
SAMPLE_OFFSETS_S = (-0.05e-9, 0.0, 0.05e-9)


@dataclass(frozen=True)
class PinState:
    """One held state of one control pin. polarity: low (held low, the glitch rises:
    noise_immunity_low) or high (the mirror). edge: a clock edge at t_edge_s (else the clock
    stays low). expect: what the glitch-free run does (idle, read, write)."""
    pin: str
    state: str
    polarity: str
    men: int
    ren: int
    wen: int
    edge: bool
    expect: str
    what: str  # what a glitch can do
    sample_s: float = 0.0  # sampled pins: when the control captures the pin, after the clock edge's 50 %
    # the chain's write data and mask registers hold A_DIN and the mask on, as an earlier write left them
    # (else they hold what `uic` settled to: a glitch that clocks a write without DCLK writes that)
    loaded: bool = False

    @property
    def sampled(self) -> bool:
        """The glitch sits around the capturing edge (its offset to it is swept)."""
        return self.pin != "A_CLK"

    @property
    def alignments(self) -> tuple[float, ...]:
        if self.sampled:
            return SAMPLE_OFFSETS_S
        return ACCESS_ALIGNMENTS if self.edge else (0.0,)

    def level(self, pin: str) -> int:
        return {"A_MEN": self.men, "A_REN": self.ren, "A_WEN": self.wen}[pin]


STATES: tuple[PinState, ...] = (
    PinState("A_CLK", "idle_read", "low", 1, 1, 0, False, "idle", "a rising glitch clocks a spurious read"),
    PinState("A_CLK", "idle_write", "low", 1, 0, 1, False, "idle", "a rising glitch clocks a spurious write"),
    PinState("A_CLK", "read", "high", 1, 1, 0, True, "read", "a falling glitch in the access toggles the pulse again"),
    PinState("A_MEN", "idle", "low", 0, 1, 0, True, "idle", "a rising glitch at the edge: a spurious read"),
    PinState("A_MEN", "read", "high", 1, 1, 0, True, "read", "a falling glitch at the edge: the read is missed"),
    PinState("A_REN", "idle", "low", 1, 0, 0, True, "idle", "a rising glitch at the edge: a spurious read"),
    PinState("A_REN", "read", "high", 1, 1, 0, True, "read", "a falling glitch at the edge: the read is missed"),
    PinState("A_WEN", "read", "low", 1, 1, 0, True, "read", "a rising glitch at the edge: the read writes",
             loaded=True),
    PinState("A_WEN", "write", "high", 1, 0, 1, True, "write", "a falling glitch at the edge: the write is missed"),
)


def find_state(pin: str, state: str) -> PinState:
    for s in STATES:
        if (s.pin, s.state) == (pin, state):
            return s
    raise KeyError(f"no held state {state!r} of {pin}; states: "
                   f"{', '.join(f'{s.pin}/{s.state}' for s in STATES)}")
