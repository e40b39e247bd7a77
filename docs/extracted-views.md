# Extracted layout views

    wunoise extract [--cells ...]               # magic + netgen LVS per cell: out/extracted/extraction.csv
    make study VIEW=extracted                   # = wunoise study --view extracted: out/extracted/...
    wunoise timing|liberty|playback|keeper-sweep|ro --view extracted ...
    wunoise views                               # reports/views.md from out/ and out/extracted/

Code: `wunoise/kit/extract.py`, `wunoise/tools/magic.py`, `wunoise/tools/netgen.py`,
`wunoise/tools/tcl/extract_cell.tcl`, `wunoise/flows/views.py`, `wunoise/report/views.py`.
Figures: [views](../reports/views.md), [costs](../reports/engine.md#costs-of-whole-runs).

## Extraction

For each cell, magic (`-dnull`, the kit's `libs.tech/magic/ihp-sg13g2.magicrc`) reads the kit's
stdcell GDS, forces the pin order of the kit's `.subckt` line, extracts, and writes two ngspice
subckts: devices only (for LVS) and devices with every parasitic capacitance, coupling and to
ground (`ext2spice cthresh 0`). Capacitance only: magic 8.3's `extresist` loses internal nets'
ground capacitance ("Layout extraction and routed designs on these machines: measured facts"),
and a cell's wires are 5-15 ohm. netgen (`-batch lvs`, the kit's setup) compares the layout
netlist with the kit's netlist of the cell: anything but netgen's unique match, or a W/L error, is
a one-line error naming the cell and the kept report. Entries are cached in
`out/cache/extract/<cell>-<key>/`, the key hashing the GDS, the magic tech files and rc, the
netgen setup, the kit's subckt, the script and `magic --version`. Internal nets keep magic's names
less the `#` ngspice vectors do not take; zero capacitors are dropped.

## Every flow reads the view

`StudyConfig.view` / `Setup.view` choose the cells' subckts (`kit.extract.view_cells`); cells a
flow adds (the rings' `sg13g2_inv_1`, a mapped design's gates) come in the same view. The graph
analysis sees no capacitor and merges parallel fingers (magic writes an ng=2 device as two) into
one device of their summed width, so storage pairs, keepers, input devices and readers are the kit
netlist's under magic's net names. A keeper point scales every finger of every keeper device.
C_d includes the layout capacitance. Results go to `out/extracted/` (library
`wunoise_sg13g2_typ_1p20V_25C_extracted`); other corners to `out/extracted/<corner>/`. The
kit-table gate's bound is 10 % in this view ([timing](timing.md#the-kit-table-accuracy-gate)).

**Glitch instant**: 0.2 ns later than the plain view's (the settings file's `views.extracted.later_s`, [settings](settings.md)): with
the layout capacitance the scan flops' master node still moved 28 mV (sdfrbpq_1) and 18 mV
(sdfbbp_1) in the last 0.1 ns before 1.10 ns, beyond the 10 mV settle check; 0.2 ns more brings
every held state to 1.1 mV at worst.

**Default view: plain**, because the kit's shipped tables are plain-netlist tables (median
|plain - kit| 2.8 % against |extracted - kit| 8.8 % on the same delay points,
[views](../reports/views.md)) and the plain view needs no layout tools.

## `wunoise views`

Reads both views' study outputs and writes `reports/views.md`: delay tables of both views against
the kit, immunity curves (a plain point outside the extracted curve's span is counted, not
compared), rule conservatism, each view's checks, ring periods of both views (`wunoise ro
--view extracted --lib out/extracted/liberty/wunoise_sg13g2_typ.lib`), and the extracted keeper
sweep beside the plain one where it exists. Its own checks: each view's `checks.json` present and
every verdict ok, and every ring within 10 % of ngspice in both views.

## Known limits

- Capacitance only: no wire resistance in the cells.
- The extracted delays are slower than the kit's plain-netlist tables; where that misses the 10 %
  bound: [UNMET.md](../UNMET.md).
