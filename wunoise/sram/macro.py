"""The circuit facts of one sg13g2_sram macro, established from its CDL by code.

Nothing here is a per-macro table. From the device graph of each subckt:
- the *bitcell*: six devices, a cross-coupled inverter pair (the two storage nodes) and two
  NMOS access devices whose gates are the wordline pins and whose channels join the storage
  nodes to the bitline pins;
- the *bitline driver* (BLDRV): a subckt with PMOS devices from VDD to two pins (the
  precharge, gated by one pin: PRE_N) and PMOS devices from those pins to two other pins (the
  column mux to the sense lines, gated through an inverter from the select pin SEL_P); its
  other gate-only pins are the write-driver enables;
- the *column control* (COLCTRL): the subckt that instances the BLDRVs sharing one pair of
  sense lines (their number is the column mux) and the *sense amplifier*, the instance whose
  NMOS input pair is gated by those sense lines, clocked through its tail device (SAE);
- the *rows per bitline*: bitcells on one bitline net of the macro, counted by flattening the
  array (lvsres shorts joined);
- *keepers*: sram/keepers.py.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

from .cdl import CdlError, CdlSubckt, Element, Nets, read_macro
from ..kit.pdk import Kit

RAILS = ("VDD", "VSS")


def _is_n(e: Element) -> bool:
    return "nmos" in e.ref


def _chan(e: Element) -> tuple[str, str]:
    return e.nets[0], e.nets[2]


@dataclass(frozen=True)
class Bitcell:
    name: str
    storage: tuple[str, str]  # (the node on the BLT side, the node on the BLC side)
    wl_pins: tuple[str, ...]
    blt_pins: tuple[str, ...]  # the pins the access device of storage[0] reaches (lvsres-joined)
    blc_pins: tuple[str, ...]
    access_w: float
    access_l: float


@dataclass(frozen=True)
class Bldrv:
    name: str
    blt: str
    blc: str
    blt_sel: str
    blc_sel: str
    pre_n: str
    sel_p: str
    write_enables: tuple[str, ...]
    precharge_w: float
    mux_w: float


@dataclass(frozen=True)
class SenseAmp:
    name: str
    clock: str  # the pin gating the tail device (SAE)
    in_t: str  # the input pin on the BLT sense line
    in_c: str
    out_t: str  # the output pin that ends high when BLT is the higher input
    out_c: str


@dataclass(frozen=True)
class ColumnCtrl:
    name: str
    mux: int  # BLDRVs on one pair of sense lines
    sense_inst: str
    sense_out_pin: str  # the sense amplifier output the macro's data output is buffered from
    out_buffer: str  # the subckt of that buffer
    dout_pin: str  # the COLCTRL pin it drives
    pre_n_net: str  # COLCTRL nets of the read timing: the precharge, the sense clock,
    sae_net: str
    sel_nets: tuple[str, ...]  # the BLDRVs' select pins' nets, in BLDRV instance order


@dataclass(frozen=True)
class MacroFacts:
    macro: str
    words: int
    bits: int
    bitcell: Bitcell
    bldrv: Bldrv
    sense: SenseAmp
    colctrl: ColumnCtrl
    rows: int  # bitcells per bitline
    bitlines: int  # bitline pairs in the macro


def _cross_pair(sub: CdlSubckt) -> tuple[str, str] | None:
    """Two nets that each gate the other's pull-down and pull-up: a cross-coupled inverter pair."""
    mos = sub.mos
    for a in {e.nets[0] for e in mos} | {e.nets[2] for e in mos}:
        for b in {e.nets[1] for e in mos if a in _chan(e)}:
            if b == a or b in RAILS:
                continue
            a_by_b = {_is_n(e) for e in mos if e.nets[1] == b and a in _chan(e) and set(_chan(e)) & set(RAILS)}
            b_by_a = {_is_n(e) for e in mos if e.nets[1] == a and b in _chan(e) and set(_chan(e)) & set(RAILS)}
            if a_by_b == {True, False} and b_by_a == {True, False}:
                return tuple(sorted((a, b)))  # type: ignore[return-value]
    return None


def _shorts(sub: CdlSubckt) -> dict[str, set[str]]:
    group: dict[str, set[str]] = {}
    for e in sub.elements:
        if e.kind == "R":
            a, b = e.nets
            g = group.get(a, {a}) | group.get(b, {b})
            for n in g:
                group[n] = g
    return group


def find_bitcell(subs: dict[str, CdlSubckt]) -> Bitcell:
    found = []
    for sub in subs.values():
        mos = sub.mos
        if len(mos) != 6 or sub.instances or sum(map(_is_n, mos)) != 4:
            continue
        pair = _cross_pair(sub)
        if not pair:
            continue
        access = [e for e in mos if _is_n(e) and e.nets[1] in sub.pins and set(_chan(e)) & set(pair)
                  and not set(_chan(e)) & set(RAILS)]
        if len(access) != 2:
            continue
        shorts = _shorts(sub)
        side: dict[str, tuple[str, ...]] = {}
        for e in access:
            node = next(n for n in _chan(e) if n in pair)
            bl = next(n for n in _chan(e) if n not in pair)
            side[node] = tuple(sorted(shorts.get(bl, {bl})))
        # BLT is the side the kit names so; the code only needs them told apart
        t_node = next((n for n in pair if any("BLT" in p for p in side[n])), pair[0])
        c_node = next(n for n in pair if n != t_node)
        wl = tuple(sorted({n for e in access for n in shorts.get(e.nets[1], {e.nets[1]})}))
        found.append(Bitcell(sub.name, (t_node, c_node), wl, side[t_node], side[c_node],
                             access[0].param("w"), access[0].param("l")))
    if len(found) != 1:
        raise CdlError(f"expected one 6T bitcell subckt, found {len(found)}: {[b.name for b in found]}")
    return found[0]


def _flat_mos(subs: dict[str, CdlSubckt], name: str, prefix: str = "",
              nets: dict[str, str] | None = None) -> list[Element]:
    """The subckt's devices, flattened (nets of instances renamed through their pins)."""
    sub = subs[name]
    nets = nets or {p: p for p in sub.pins}

    def n(x: str) -> str:
        return nets.get(x, x if x in RAILS else f"{prefix}{x}")

    out = [Element(prefix + e.name, "M", tuple(n(x) for x in e.nets), e.ref, e.params) for e in sub.mos]
    for inst in sub.instances:
        child = subs[inst.ref]
        out += _flat_mos(subs, inst.ref, f"{prefix}{inst.name}/", dict(zip(child.pins, (n(x) for x in inst.nets))))
    return out


def find_bldrv(subs: dict[str, CdlSubckt], bitcell: Bitcell) -> Bldrv:
    found = []
    for sub in subs.values():
        mos = _flat_mos(subs, sub.name) if sub.instances else list(sub.mos)
        pre = [e for e in mos if not _is_n(e) and "VDD" in _chan(e) and e.nets[1] in sub.pins
               and any(x in sub.pins and x not in RAILS for x in _chan(e))]
        bl_pins = {x for e in pre for x in _chan(e) if x != "VDD"}
        if len(bl_pins) != 2 or len({e.nets[1] for e in pre}) != 1:
            continue
        mux = [e for e in mos if not _is_n(e) and set(_chan(e)) & bl_pins
               and all(x in sub.pins and x not in RAILS for x in _chan(e))]
        if len(mux) != 2:
            continue
        pre_n = pre[0].nets[1]
        sel_n = {e.nets[1] for e in mux}
        if len(sel_n) != 1:
            continue
        sel_net = sel_n.pop()
        # the select pin drives the mux gate through an inverter
        sel_p = [e.nets[1] for e in mos if sel_net in _chan(e) and e.nets[1] in sub.pins]
        if not sel_p:
            continue
        sel_pin = sel_p[0]
        sense = {x: next(y for e in mux if x in _chan(e) for y in _chan(e) if y != x) for x in bl_pins}
        named_t = sorted(x for x in bl_pins if "BLT" in x.upper())  # the kit's name; else either one
        blt = named_t[0] if named_t else sorted(bl_pins)[0]
        blc = next(x for x in bl_pins if x != blt)
        gate_pins = {e.nets[1] for e in mos if e.nets[1] in sub.pins}
        enables = tuple(sorted(gate_pins - {pre_n, sel_pin}))
        found.append(Bldrv(sub.name, blt, blc, sense[blt], sense[blc], pre_n, sel_pin, enables,
                           pre[0].param("w"), mux[0].param("w")))
    if len(found) != 1:
        raise CdlError(f"expected one bitline-driver subckt (precharge + mux), found {len(found)}: "
                       f"{[b.name for b in found]}")
    return found[0]


def find_colctrl(subs: dict[str, CdlSubckt], drv: Bldrv, used: set[str]) -> tuple[ColumnCtrl, SenseAmp]:
    """The column control the macro uses: its BLDRV count (the mux) and its sense amplifier."""
    for sub in subs.values():
        if sub.name not in used:
            continue
        drvs = [i for i in sub.instances if i.ref == drv.name]
        if not drvs:
            continue
        pins = subs[drv.name].pins
        first = dict(zip(pins, drvs[0].nets))
        t_sel, c_sel = first[drv.blt_sel], first[drv.blc_sel]
        for inst in sub.instances:
            child = subs[inst.ref]
            conn = dict(zip(child.pins, inst.nets))
            ins = {p for p, net in conn.items() if net in (t_sel, c_sel)}
            mos = _flat_mos(subs, inst.ref)
            gated = {e.nets[1] for e in mos if _is_n(e)}
            if len(ins) != 2 or not ins <= gated:
                continue
            in_t = next(p for p in ins if conn[p] == t_sel)
            in_c = next(p for p in ins if conn[p] == c_sel)
            tail = [e for e in mos if _is_n(e) and "VSS" in _chan(e) and e.nets[1] in child.pins
                    and e.nets[1] not in ins]
            if len(tail) != 1:
                continue
            outs = [p for p in child.pins if p not in ins and p not in RAILS and p != tail[0].nets[1]]
            out_t, out_c = _sense_outputs(mos, in_t, in_c, outs)
            # the data output: the buffer instance fed by one of the outputs
            buf = next((i for i in sub.instances if i is not inst and any(
                x in (conn[out_t], conn[out_c]) for x in i.nets[:1])), None)
            if buf is None:
                raise CdlError(f"{sub.name}: no buffer reads the sense amplifier {inst.name}")
            sa = SenseAmp(child.name, tail[0].nets[1], in_t, in_c, out_t, out_c)
            out_pin = out_t if buf.nets[0] == conn[out_t] else out_c
            sels = tuple(dict(zip(pins, d.nets))[drv.sel_p] for d in drvs)
            cc = ColumnCtrl(sub.name, len(drvs), inst.name, out_pin, buf.ref, buf.nets[1], first[drv.pre_n],
                            conn[sa.clock], sels)
            return cc, sa
    raise CdlError(f"no column control with {drv.name} instances and a sense amplifier on their sense lines")


def _sense_outputs(mos: list[Element], in_t: str, in_c: str, outs: list[str]) -> tuple[str, str]:
    """(the output that rises when in_t is the higher input, the other). The in_t input
    device discharges its side of the first stage (through the series NMOS above it) faster;
    the output whose PMOS pull-up that first-stage node gates then rises."""
    disch_t = {x for e in mos if e.nets[1] == in_t for x in _chan(e)}
    # follow the in_t input device's drain up through series NMOS to the first-stage node
    first_t = set()
    for e in mos:
        if _is_n(e) and set(_chan(e)) & disch_t and e.nets[1] != in_t:
            first_t |= set(_chan(e))
    for o in outs:
        pull_up_gates = {e.nets[1] for e in mos if not _is_n(e) and o in _chan(e) and "VDD" in _chan(e)}
        if pull_up_gates & first_t:
            other = next(x for x in outs if x != o)
            # o is pulled up by a first-stage node of the t side: when in_t is high that
            # node falls, so o rises: o is the T output
            return o, other
    raise CdlError(f"cannot tell the sense amplifier's outputs {outs} apart")


def flat_bitline_rows(subs: dict[str, CdlSubckt], top: str, cell: Bitcell) -> tuple[int, int]:
    """(bitcells on the most loaded bitline net, bitline nets) of the flattened array."""
    nets = Nets()
    find, union = nets.find, nets.union

    holds: dict[str, bool] = {}

    def has_cell(name: str) -> bool:
        if name not in holds:
            holds[name] = name == cell.name or any(has_cell(i.ref) for i in subs[name].instances)
        return holds[name]

    taps: list[str] = []

    def walk(name: str, prefix: str, nets: dict[str, str]) -> None:
        sub = subs[name]

        def n(x: str) -> str:
            return nets.get(x, f"{prefix}{x}")

        for e in sub.elements:
            if e.kind == "R":
                union(n(e.nets[0]), n(e.nets[1]))
        for inst in sub.instances:
            child = subs[inst.ref]
            conn = {p: n(x) for p, x in zip(child.pins, inst.nets)}
            if inst.ref == cell.name:
                for group in (cell.blt_pins, cell.blc_pins):
                    for a in group[1:]:
                        union(conn[group[0]], conn[a])
                taps.append(conn[cell.blt_pins[0]])
            elif has_cell(inst.ref):
                walk(inst.ref, f"{prefix}{inst.name}/", conn)

    walk(top, "", {p: p for p in subs[top].pins})
    counts = Counter(find(t) for t in taps)
    if not counts:
        raise CdlError(f"{top}: no {cell.name} instance in the array")
    return max(counts.values()), len(counts)


def _used(subs: dict[str, CdlSubckt], top: str) -> set[str]:
    out: set[str] = set()

    def visit(name: str) -> None:
        if name in out:
            return
        out.add(name)
        for i in subs[name].instances:
            visit(i.ref)

    visit(top)
    return out


def macro_facts(kit: Kit, macro: str) -> MacroFacts:
    subs = read_macro(kit, macro)
    used = _used(subs, macro)
    used_subs = {k: v for k, v in subs.items() if k in used}  # the CDL also holds other macros' cells
    cell = find_bitcell(used_subs)
    drv = find_bldrv(used_subs, cell)
    cc, sa = find_colctrl(used_subs, drv, used)
    rows, bitlines = flat_bitline_rows(subs, macro, cell)
    words_bits = macro.split("_")[3]  # RM_IHPSG13_1P_64x64_c2_... : the kit's own size field
    words, bits = (int(x) for x in words_bits.split("x"))
    if rows * bitlines != words * bits:
        raise CdlError(f"{macro}: {rows} rows x {bitlines} bitlines is not {words}x{bits} bits")
    if bitlines != bits * cc.mux:
        raise CdlError(f"{macro}: {bitlines} bitlines for {bits} bits with a {cc.mux}:1 mux")
    return MacroFacts(macro, words, bits, cell, drv, sa, cc, rows, bitlines)


def operating_conditions(kit: Kit, macro: str, family: str) -> tuple[float, float, str]:
    """(VDD, temperature, file name) of the macro's shipped Liberty for a corner family
    (typ, slow, fast): the SRAM libraries have their own temperatures (fast: -55 C)."""
    import re

    from .cdl import SRAM_DIR
    found = sorted((kit.root / SRAM_DIR / "lib").glob(f"{macro}_{family}_*.lib"))
    if len(found) != 1:
        raise CdlError(f"expected one {macro}_{family}_*.lib, found {[p.name for p in found]}")
    text = found[0].read_text()[:20000]
    oc = re.search(r"operating_conditions\s*\([^)]*\)\s*\{([^}]*)\}", text)
    if not oc:
        raise CdlError(f"{found[0].name}: no operating_conditions group in its header")
    vals = dict(re.findall(r"(voltage|temperature)\s*:\s*([-0-9.eE+]+)", oc.group(1)))
    if set(vals) != {"voltage", "temperature"}:
        raise CdlError(f"{found[0].name}: operating_conditions lacks voltage or temperature")
    return float(vals["voltage"]), float(vals["temperature"]), found[0].name
