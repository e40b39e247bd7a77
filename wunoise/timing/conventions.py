"""Conventions every timing measurement shares: the shipped header's thresholds and units, input
waves placed by their threshold crossings, step sizes, and the arc plans of a shipped cell."""
from __future__ import annotations

from dataclasses import dataclass

from ..kit.shipped import LibertyHeader
from ..sim.decks import pwl
from ..sim.ngspice import ALTER_MARK

FAST_EDGE_S = 30e-12  # edges that only set a state up: fast against every delay of the cells
T0_S = 0.2e-9  # first edge of a run
PREP_S = 0.5e-9  # after a set-up edge: the cell has settled (delays at 1 fF are ~0.15 ns)
SETTLE_S = 0.8e-9  # after a measured edge, plus SETTLE_S_PER_F * load: the output reaches its rail
SETTLE_S_PER_F = 12e3  # 12 ns/pF: an X1 output into 0.3 pF settles 10 % in < 4 ns
RAIL_FRAC = 0.1  # an output within 10 % of VDD of a rail is at that rail
STOP_FRAC = RAIL_FRAC / 2  # a delay run ends once its last output is this close to its rail: inside RAIL_FRAC
PUSHOUT = 0.10  # constraint criterion: clock-to-Q (latch: D-to-Q) push-out of 10 %
STAY_FRAC = 0.10  # constraint criterion where the output must hold: no excursion of 10 % VDD
BISECT_TOL_S = 1e-12
BRACKET_STEP_S = 8e-12  # first widening step around a bisection's starting guess
X_QUANTUM_S = 0.25e-9  # constraint runs share a timeline over this much separation
X_MARGIN_S = 0.5e-9  # the far (reference) separation: both full ramps plus this apart
CAP_SLEW_INDEX = 3  # input capacitance at index_1[3] (0.33 ns typ): mid-grid
STEP_MAX_S = 10e-12
# Constraint runs time one output crossing only: with a 10 ps cap it moved 0.5 ps against a
# 2.6 ps one (dfrbp_2 setup, 18.6 ps slews), at half the cost; a 20 ps cap moved it 2 ps.
CONSTRAINT_STEP_S = 10e-12
STEP_MIN_S = 0.5e-12
# Max step = fastest edge of the run / 8. Measured at 1 fF (dfrbp_2 CLK->Q, dlhq_1 GATE->Q,
# slews 18.6 ps and 2.5 ns): 20-80 % transitions within 1 % and delays within 0.05 % of a
# 0.25 ps step. Loads from 23 fF up run at the 10 ps cap: delays within 0.07 % and
# transitions within 0.3 % of a 1 ps step (same cells, slews 18.6 ps to 2.5 ns, up to 0.6 pF).
STEPS_PER_EDGE = 8
STEP_RETRY_SCALE = 0.93  # see run_retrying
ABORTS = ("Timestep too small", "simulation(s) aborted")
OUT_EDGE_EST_S = 15e-12  # an output edge at load C takes at least ~15 ps + 4 ns/pF * C
OUT_EDGE_S_PER_F = 4e3

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SETUP_LIKE = ("setup_rising", "setup_falling", "recovery_rising", "recovery_falling")
HOLD_LIKE = ("hold_rising", "hold_falling", "removal_rising", "removal_falling")
INVERTED_OUTPUTS = ("Q_N",)


class TimingError(RuntimeError):
    """A characterisation that cannot be set up or whose answer is not bracketed."""


@dataclass(frozen=True)
class Conventions:
    """Thresholds and units of the shipped header, as fractions of VDD and SI factors."""
    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float
    time_s: float  # one library time unit in seconds
    cap_f: float  # one library capacitance unit in farads

    @classmethod
    def from_header(cls, header: LibertyHeader) -> "Conventions":
        a = header.attributes

        def pct(key: str) -> float:
            return float(a[key]) / 100.0  # type: ignore[arg-type]

        return cls(header.vdd, pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                   pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                   pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                   pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                   float(a.get("slew_derate_from_library", 1.0)),  # type: ignore[arg-type]
                   header.unit("time_unit"), header.unit("capacitive_load_unit"))

    def ramp_s(self, slew_lib: float, rising: bool) -> float:
        """Full-swing linear ramp whose lower-upper threshold time is slew_lib * derate."""
        lo, hi = (self.slew_lower_rise, self.slew_upper_rise) if rising else (self.slew_lower_fall, self.slew_upper_fall)
        return slew_lib * self.time_s * self.derate / (hi - lo)

    def lib_transition(self, between_thresholds_s: float) -> float:
        return between_thresholds_s / self.derate / self.time_s

    def v_input(self, rising: bool) -> float:
        return self.vdd * (self.input_rise if rising else self.input_fall)

    def v_output(self, rising: bool) -> float:
        return self.vdd * (self.output_rise if rising else self.output_fall)

    def slew_levels(self, rising: bool) -> tuple[float, float]:
        """The output's first and second slew threshold in the direction of travel (volts)."""
        if rising:
            return self.vdd * self.slew_lower_rise, self.vdd * self.slew_upper_rise
        return self.vdd * self.slew_upper_fall, self.vdd * self.slew_lower_fall

    def input_fraction(self, rising: bool) -> float:
        """Fraction of a ramp's duration before it crosses the input threshold."""
        return self.input_rise if rising else 1.0 - self.input_fall


class Wave:
    """A digital input as PWL corners; each move is placed by its threshold crossing."""

    def __init__(self, level: int, conv: Conventions):
        self.level, self.conv = level, conv
        self.points: list[tuple[float, float]] = [(0.0, level * conv.vdd)]

    def ramp_at(self, start_s: float, level: int, ramp_s: float) -> float:
        """Ramp to `level` starting at start_s; returns the threshold crossing time."""
        if level == self.level:
            raise TimingError(f"wave already at {level}")
        if start_s <= self.points[-1][0]:
            raise TimingError(f"edge at {start_s:.4e} s overlaps the previous one at {self.points[-1][0]:.4e} s")
        vdd = self.conv.vdd
        self.points += [(start_s, self.level * vdd), (start_s + ramp_s, level * vdd)]
        self.level = level
        return start_s + self.conv.input_fraction(level == 1) * ramp_s

    def cross_at(self, t50_s: float, level: int, ramp_s: float) -> float:
        """Ramp to `level` crossing the input threshold at t50_s; returns the ramp start."""
        start = t50_s - self.conv.input_fraction(level == 1) * ramp_s
        self.ramp_at(start, level, ramp_s)
        return start

    @property
    def end_s(self) -> float:
        return self.points[-1][0]


def settle_s(load_f: float) -> float:
    return SETTLE_S + SETTLE_S_PER_F * load_f


def step_s(fastest_edge_s: float) -> float:
    """Max transient step: a twelfth of the fastest measured edge (set-up edges are breakpoints)."""
    return min(STEP_MAX_S, max(STEP_MIN_S, fastest_edge_s / STEPS_PER_EDGE))


def out_edge_s(load_f: float) -> float:
    """A lower bound of an output's full edge at this load, for the step of a run that times it."""
    return OUT_EDGE_EST_S + OUT_EDGE_S_PER_F * load_f


def pwl_sources(waves: dict[str, Wave], altered: str = "") -> str:
    """One PWL source per input; the altered one's corners left as the runner's mark."""
    return "\n".join(f"V{p} {p.lower()} 0 PWL({ALTER_MARK if p == altered else pwl(w.points)})"
                     for p, w in sorted(waves.items()))


@dataclass(frozen=True)
class ArcPlan:
    """One timing group to characterise; which exist and their types follow the shipped cell."""
    pin: str  # the timing group's pin: an output for delay arcs, the constrained pin otherwise
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: tuple[str, ...]

    @property
    def is_constraint(self) -> bool:
        return self.timing_type in SETUP_LIKE + HOLD_LIKE

    @property
    def label(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type}{w}"


SKIPPED_TYPES = ("min_pulse_width", "non_seq_setup_rising", "non_seq_hold_rising",
                 "non_seq_setup_falling", "non_seq_hold_falling")


def plan_arcs(shipped: dict) -> list[ArcPlan]:
    plans = []
    for pin, info in shipped["pins"].items():
        for arc in info.get("timing", []):
            ttype = arc.get("timing_type", "combinational")
            if ttype in SKIPPED_TYPES:
                continue
            tables = tuple(t for t in DELAY_TABLES + CONSTRAINT_TABLES if t in arc)
            plans.append(ArcPlan(pin, arc["related_pin"], ttype, arc.get("timing_sense"), arc.get("when"), tables))
    return plans


@dataclass(frozen=True)
class Grid:
    """A cell's table axes (library units). The kit's tables may override the template's
    index (sg13g2_dfrbp_2's index_2 runs to 0.6 pF, twice the template's), so the axes are
    read per cell from its shipped tables; the values in them are never used."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    constraint_index_1: tuple[float, ...]
    constraint_index_2: tuple[float, ...]


def cell_grid(header: LibertyHeader, shipped: dict, cell: str) -> Grid:
    axes: dict[str, set[tuple[float, ...]]] = {}
    for info in shipped["pins"].values():
        for arc in info.get("timing", []):
            if arc.get("timing_type") in SKIPPED_TYPES:
                continue
            for t in DELAY_TABLES + CONSTRAINT_TABLES:
                if t not in arc:
                    continue
                tpl = header.delay_template if t in DELAY_TABLES else header.constraint_template
                prefix = "" if t in DELAY_TABLES else "constraint_"
                for k in ("index_1", "index_2"):
                    axes.setdefault(prefix + k, set()).add(tuple(arc[t].get(k) or tpl[k]))  # type: ignore[arg-type]
    for k, tpl in (("index_1", header.delay_template), ("index_2", header.delay_template),
                   ("constraint_index_1", header.constraint_template), ("constraint_index_2", header.constraint_template)):
        axes.setdefault(k, {tuple(tpl[k.removeprefix("constraint_")])})  # type: ignore[arg-type]
    mixed = [k for k, v in axes.items() if len(v) != 1]
    if mixed:
        raise TimingError(f"{cell}: the shipped tables use more than one {', '.join(mixed)}")
    kit = {k: next(iter(v)) for k, v in axes.items()}
    return Grid(*(with_template_start(kit[k], header.delay_template[k]) if k in ("index_1", "index_2") else kit[k]
                  for k in ("index_1", "index_2", "constraint_index_1", "constraint_index_2")))


def with_template_start(axis: tuple[float, ...], template: object) -> tuple[float, ...]:
    """A cell's delay-table axis: the kit's, with the template's second point added where the
    kit's first interval holds it. sg13g2_dfrbp_2's kit tables override the template's load axis
    with 0.001, 0.0468, ... pF; the bend of a light-load output edge in that first interval is
    more than bilinear interpolation can follow: CLK->Q_N fall_transition at (0.042 ns,
    0.0331 pF) read -5.07 % against ngspice on the kit's axis and -1.02 % with 0.0234 pF
    added (the template's first interval, which the kit uses for the other cells). The kit's
    points stay on the axis: every one is compared with the kit's table."""
    t = [float(x) for x in template]  # type: ignore[union-attr]
    if len(axis) > 1 and len(t) > 1 and axis[0] < t[1] < axis[1]:
        return (axis[0], t[1], *axis[1:])
    return axis
