"""The column deck: the bitline pairs of one sense amplifier, built from the macro's CDL.

`mux` columns of `rows` bitcells each (the kit's bitcell subckt, chained along the bitline
through its own lvsres shorts as in the macro), each column's BLDRV (precharge, mux, write
drivers) at the bitline's end with the layout's wire capacitance C_BL on each bitline, the
sense amplifier on the sense lines and the data-output buffer it drives. Column 0 is the
selected one and carries all its bitcells; column 1, the unselected one whose select source
(d) glitches, carries them too in that source's decks. The other columns carry their BLDRV
and C_BL only: the mux keeps their bitlines off the sense lines, so their cells change
nothing the deck observes (dropping them cut a 64x64 run from ~6 s to ~4 s). Row `rows-1` is read; row `rows-2` is the victim row of the wordline source;
every other row's wordline sits at 0. The read cell stores `data`; every other cell of the
deck stores the opposite, the worst case for the read (each of them leaks from, or, when its
wordline glitches, pulls down, the bitline the read must keep high).

Every signal a source may glitch is a replay source in series with a glitch source (`vg_*`,
0 V except the triangle), so the engine alters only the glitch source's PWL.
"""
from __future__ import annotations

from dataclasses import dataclass

from .cdl import CdlSubckt, net_name, ngspice_text
from .macro import MacroFacts
from .timing import ReadTiming

SIGNALS = ("wl_victim", "pre_n", "sel_p1", "wr", "sae")  # the glitchable inputs, one per source
SEL_ROW_OFFSET = 1  # the read row: rows - 1
VICTIM_ROW_OFFSET = 2  # the victim row: rows - 2


@dataclass(frozen=True)
class Column:
    facts: MacroFacts
    c_bl_f: float
    data: int  # the value the read cell stores (1: its BLT-side node high)
    c_out_f: float = 5e-15  # on the data output: the macro's output pin and a short wire
    uniform: bool = False  # every cell stores data (the chain's pattern, for the replay check)
    full_columns: int = 1  # columns with their bitcells: 2 for the unselected-select source

    @property
    def rows(self) -> int:
        return self.facts.rows

    @property
    def mux(self) -> int:
        return self.facts.colctrl.mux

    @property
    def sel_row(self) -> int:
        return self.rows - SEL_ROW_OFFSET

    @property
    def victim_row(self) -> int:
        return self.rows - VICTIM_ROW_OFFSET

    @property
    def write_enable(self) -> str:
        """The write enable whose glitch pulls down the bitline the read keeps high: writing
        the opposite of the stored value (the kit's names WR_ONE / WR_ZERO)."""
        want = "ZERO" if self.data else "ONE"
        found = [p for p in self.facts.bldrv.write_enables if want in p.upper()]
        if len(found) != 1:
            raise KeyError(f"{self.facts.bldrv.name}: no single write enable named *{want}*")
        return found[0]

    def cell_node(self, col: int, row: int, side: int) -> str:
        """The ngspice node of a bitcell's storage node (side 0: BLT side)."""
        return f"xc{col}_{row}.{net_name(self.facts.bitcell.storage[side])}"

    @property
    def cell_columns(self) -> int:
        return min(self.mux, self.full_columns)

    def watched_cells(self) -> list[tuple[int, int]]:
        """The cells a source can reach: the read row and the victim row in every column."""
        return [(c, r) for c in range(self.cell_columns) for r in (self.sel_row, self.victim_row)]

    def stores(self, col: int, row: int) -> int:
        return self.data if self.uniform or (col, row) == (0, self.sel_row) else 1 - self.data

    # --- text ----------------------------------------------------------------------------

    def subckts(self, subs: dict[str, CdlSubckt]) -> str:
        f = self.facts
        return ngspice_text(subs, [f.bitcell.name, f.bldrv.name, f.sense.name, f.colctrl.out_buffer])

    def circuit(self, subs: dict[str, CdlSubckt]) -> str:
        f = self.facts
        lines = []
        cell = subs[f.bitcell.name]
        bulk = _bulk_pins(cell)
        for col in range(self.mux):
            for row in range(self.rows if col < self.cell_columns else 0):
                wl = {self.sel_row: "wl_sel", self.victim_row: "wl_victim"}.get(row, "wl_off")
                conn = {}
                for group, bl in ((f.bitcell.blt_pins, "blt"), (f.bitcell.blc_pins, "blc")):
                    conn[group[0]] = f"{bl}{col}_{row}"
                    for k, p in enumerate(group[1:], 1):
                        conn[p] = f"{bl}{col}_{row + k}"
                conn[f.bitcell.wl_pins[0]] = wl
                for k, p in enumerate(f.bitcell.wl_pins[1:], 1):
                    conn[p] = f"{wl}_x{col}_{row}_{k}"  # the wordline's continuation: unloaded here
                conn.update(bulk)
                lines.append(f"Xc{col}_{row} {' '.join(conn[p] for p in cell.pins)} {net_name(cell.name)}")
            drv = subs[f.bldrv.name]
            b = f.bldrv
            conn = {b.blt: f"blt{col}_0", b.blc: f"blc{col}_0", b.blt_sel: "blt_sel", b.blc_sel: "blc_sel",
                    b.pre_n: "pre_n", b.sel_p: "sel_p0" if col == 0 else f"sel_p{col}", "VDD": "vdd", "VSS": "vss"}
            conn.update({p: ("wr" if p == self.write_enable else "wr_off") for p in b.write_enables})
            lines.append(f"Xd{col} {' '.join(conn[p] for p in drv.pins)} {net_name(drv.name)}")
            lines.append(f"Cblt{col} blt{col}_0 0 {self.c_bl_f:.4e}")
            lines.append(f"Cblc{col} blc{col}_0 0 {self.c_bl_f:.4e}")
        sa = subs[f.sense.name]
        s = f.sense
        conn = {s.clock: "sae", s.in_t: "blt_sel", s.in_c: "blc_sel", s.out_t: "sa_t", s.out_c: "sa_c",
                "VDD": "vdd", "VSS": "vss"}
        lines.append(f"Xsa {' '.join(conn[p] for p in sa.pins)} {net_name(sa.name)}")
        buf = subs[f.colctrl.out_buffer]
        src = "sa_t" if f.colctrl.sense_out_pin == s.out_t else "sa_c"
        conn = {buf.pins[0]: src, buf.pins[1]: "dout", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"Xout {' '.join(conn[p] for p in buf.pins)} {net_name(buf.name)}")
        lines.append(f"Cdout dout 0 {self.c_out_f:.4e}")
        return "\n".join(lines)

    def dout_high_when_read(self) -> bool:
        """The data output is high when the read cell stores data: the buffer inverts the sense
        amplifier output it reads, whose side (T or C) the macro facts name."""
        t_side = self.facts.colctrl.sense_out_pin == self.facts.sense.out_t
        high_for_one = not t_side  # an inverter on the C output is high when T won
        return high_for_one == bool(self.data)

    def sources(self, timing: ReadTiming, vdd: float, glitch_on: str, glitch_pwl: str) -> str:
        """Replay sources, each glitchable one in series with its glitch source."""
        replay = {"wl_sel": timing.wl, "pre_n": timing.pre_n, "sel_p0": timing.sel_p, "sae": timing.sae}
        lines = [f"Vr_{n} {n} 0 PWL({_pwl(p)})" for n, p in replay.items() if n not in SIGNALS]
        for sig in SIGNALS:
            base = replay.get(sig)
            level = f"PWL({_pwl(base)})" if base else "0"
            lines.append(f"Vr_{sig} {sig}_r 0 {level}")
            pwl = glitch_pwl if sig == glitch_on else "0 0 1e-6 0"
            lines.append(f"Vg_{sig} {sig} {sig}_r PWL({pwl})")
        lines += ["Vwl_off wl_off 0 0", "Vwr_off wr_off 0 0"]
        lines += [f"Vsel_p{c} sel_p{c} 0 0" for c in range(2, self.mux)]
        return "\n".join(lines)

    def ic(self, vdd: float) -> str:
        vals = []
        for col in range(self.cell_columns):
            for row in range(self.rows):
                d = self.stores(col, row)
                vals.append(f"v({self.cell_node(col, row, 0)})={vdd * d:g}")
                vals.append(f"v({self.cell_node(col, row, 1)})={vdd * (1 - d):g}")
        return " ".join(vals)


def _bulk_pins(cell: CdlSubckt) -> dict[str, str]:
    """The bitcell's well and supply pins: PMOS bulks and sources go to vdd, NMOS to vss."""
    out = {}
    for e in cell.mos:
        rail = "vdd" if "pmos" in e.ref else "vss"
        for n in (e.nets[3],) + tuple(x for x in (e.nets[0], e.nets[2]) if x.upper() in ("VDD", "VSS")):
            if n in cell.pins:
                out[n] = rail
    return out


def _pwl(points: tuple[tuple[float, float], ...]) -> str:
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
