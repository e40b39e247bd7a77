"""The verdicts on a pin deck's traces: a glitched run against its glitch-free reference, and the
reference against what its held state must do."""
from __future__ import annotations

from dataclasses import dataclass

from ..sim.ngspice import SimError
from .pin_netlist import CTRL_CLOCKS
from .pin_states import PinState
from .pin_traces import Trace


@dataclass(frozen=True)
class Verdict:
    violation: bool  # the truth of the deck: chain: A_DOUT or a cell; control: an access clock
    wrong_out: bool | None  # chain only
    cell_flip: bool | None
    access: int  # wordline (chain) or ECLK (control) rising crossings less the glitch-free run's


def verdict(deck: str, got: Trace, ref: Trace) -> Verdict:
    if deck == "control":
        return Verdict(bool(got.differs(ref, ("clk",))), None, None,
                       got.rises["clk:ECLK"] - ref.rises["clk:ECLK"])
    wrong = bool(got.differs(ref, ("dout",)))
    flip = any(got.high_end[k] != ref.high_end[k] for k in got.high_end if k.startswith("cell:"))
    wl = sum(v for k, v in got.rises.items() if k.startswith("wl:"))
    return Verdict(wrong or flip, wrong, flip, wl - sum(v for k, v in ref.rises.items() if k.startswith("wl:")))


def check_reference(name: str, deck: str, st: PinState, ref: Trace, dout_read_high: bool,
                    moving: list[str], settled_s: float) -> None:
    """The glitch-free run does what the state says, else an error naming its deck: an idle
    state starts no access; a read raises one wordline (ECLK and RCLK once) and ends A_DOUT
    at the read value from the other one (so a missed read shows); a write flips the cell
    the address selects (ECLK and WCLK once). moving: unsettled() from settled_s to the first event."""
    if moving:
        raise SimError(name, None, f"not settled from the uic start by {settled_s * 1e9:g} ns: {', '.join(moving)}")
    if deck == "control":
        want = {"idle": (0, 0, 0), "read": (1, 1, 0), "write": (1, 0, 1)}[st.expect]
        got = tuple(ref.rises[f"clk:{c}"] for c in CTRL_CLOCKS)
        if got != want:
            raise SimError(name, None, f"glitch-free {st.expect}: ECLK/RCLK/WCLK rose {got} times, expected {want}")
        return
    wl = sum(v for k, v in ref.rises.items() if k.startswith("wl:"))
    flips = sum(ref.high_end[k] != ref.high_start[k] for k in ref.high_end if k.startswith("cell:"))
    if wl != (0 if st.expect == "idle" else 1) or flips != (1 if st.expect == "write" else 0):
        raise SimError(name, None, f"glitch-free {st.expect}: {wl} wordline rises, {flips} cells flipped")
    if ref.high_start["dout"] == dout_read_high:
        raise SimError(name, None, "A_DOUT already holds the value a read returns: a missed or spurious "
                                   "read would not show; store the other value")
    if st.expect == "read" and ref.high_end["dout"] != dout_read_high:
        raise SimError(name, None, "the glitch-free read returns the wrong value")
