# Corners

    wunoise study --corner all [--cells ...]      # or: make study CORNER=all
    wunoise playback --corner slow                # per corner, as at typ
    wunoise corners typ slow fast                 # the checks across corners and out/corners.md

Settings: the settings file's `[corners]` and `[corner_sets]` ([settings](settings.md)): models, Liberty,
supply, temperature and glitch instant of each corner. Code: `wunoise/kit/pdk.py` (`CORNERS`),
`wunoise/flows/corners.py`, `wunoise/report/corners.py`, `wunoise/tools/tcl/read_corners.tcl`.
Figures: [across corners](../reports/corners.md).

| corner | models | shipped Liberty (its header gives VDD and temperature) |
|---|---|---|
| typ | `mos_tt` | `sg13g2_stdcell_typ_1p20V_25C.lib` |
| slow | `mos_ss` | `sg13g2_stdcell_slow_1p08V_125C.lib` |
| fast | `mos_ff` | `sg13g2_stdcell_fast_1p32V_m40C.lib` |
| typ_1p50, slow_1p35, fast_1p65 | as above | the kit's 1.50 V / 1.35 V / 1.65 V files of the same corner |

`all` runs typ, slow, fast in turn; `all_high` the three higher-supply variants. Every stage
(widths, curves, shapes, device sweeps and rules, timing against *that corner's* shipped tables,
Liberty, checks) runs at each corner: `.temp`, the supply and every VDD-relative level come from
that corner's shipped header, and so does the Liberty header (library name
`wunoise_sg13g2_<corner>_<V>V_<T>C`). typ writes into `out/`, the others into `out/<corner>/`; the
cache `out/cache/` is shared.

**Glitch instant**: the slow corners settle later, so their glitch comes later: 1.4 ns at slow,
1.2 ns at slow_1p35, 1.1 ns elsewhere ([held states](glitch-truth.md#held-states)).

## Checks across corners

`wunoise corners` compares the corners studied under one `--out` on the same cells and writes
`out/corners.md`: per corner the rules summary with histograms, clock-to-Q errors against that
corner's shipped tables, the playback's worst, the corner's own checks and its ngspice runs
(`checks.json`, `run_truth.json`, `run_timing.json`); and across corners:
- **arc sets**: every cell has the same pins and timing groups (pin, related_pin, timing_type,
  timing_sense, when, and which tables) in each corner's per-cell and merged library; symmetric,
  where OpenSTA only warns for groups the first corner has and a later one lacks;
- **OpenSTA with `define_corners`**: each corner's merged library read with
  `read_liberty -corner`; any Warning/Error line fails;
- **clock-to-Q ordering**: slow > typ > fast strictly at every cell_rise/cell_fall point of every
  clock-to-output arc, within each supply set of two or more corners given; a tie fails. No
  tolerance: the kit's own least gap there is +35.7 % (+28.1 % at the higher supplies);
- **immunity ordering**: each curve interpolated (log width) at the typ widths every corner's
  grid spans; the order of the heights in volts and as a fraction of VDD is counted per cell and
  pin, whatever it is (reported, not gated); `figures/corners_<cell>.png` overlays the curves.

A corner grid that differs, or an arc missing at a corner, is a one-line error.

## Known limits

- The higher-supply variants were studied for dlhq_1 and dfrbp_2 alone, so they stand outside
  the orderings of the six cells ([across corners](../reports/corners.md)).
- The immunity ordering is reported, not gated: no physical rule says which corner must be more
  immune in volts.
