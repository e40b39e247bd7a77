# wunoise

Glitch noise immunity of the IHP SG13G2 sequential standard cells, measured in ngspice, scored
against three screening rules, and written as Liberty noise tables.

For library and timing engineers with sg13g2 latches and flip-flops on a shuttle die: which
triangular input glitches flip a stored state, and how pessimistic each screening rule is.

## Set-up

Prerequisites (each is checked first, one line each, by `make study` and `make test`; `make prereq`
runs the check alone):

- Python 3.11 or newer with its `venv` module (Debian/Ubuntu: `python3-venv`);
- `ngspice` on PATH (measured with ngspice-45), able to load the kit's OSDI models (PSP 103): the
  check simulates one `sg13_lv_nmos` with the kit's `.spiceinit`;
- the ihp-sg13g2 kit in `$PDK_ROOT/ihp-sg13g2` (`export PDK_ROOT=...`; a `PDK` naming another kit
  is overridden with ihp-sg13g2, with one warning);
- `sta` (OpenSTA) and `yosys` on PATH: the study's checks read, map and time the Liberty it writes;
  `magic` on PATH with the kit's `libs.tech/magic`: `wunoise sram` extracts bitline capacitance;
- network access to the Python package index the first time (numpy, scipy, pandas, matplotlib,
  liberty-parser, pytest, dask);
- `netgen` on PATH too for the extracted view (`--view extracted`, with `magic`; the kit's
  `libs.tech/magic` and `libs.tech/netgen`): the plain view needs neither.

Run the default study on the six cells into `out/` (`JOBS=N` for N workers, default all cores):

    make study

Run the tests:

    make test

Both create the project's own virtual environment in `.venv/` in the clone (git-ignored; again
when `pyproject.toml` changes) and install wunoise there in editable mode: nothing goes into the
system Python, and two clones keep their own. `.ci/run` prints `UNMET.md` and calls `make test`.

**Figures not met are listed in [`UNMET.md`](UNMET.md)** (target, measured, why, issue); a test may
be skipped only if it has a row there, and no release is tagged (`make release TAG=...`) while it
holds one.

Measured 2026-12-17 on the 8-core VM (ngspice-45), cold cache, a clean clone, the machine shared
(load 15-19: the SRAM pass and the slow and fast studies beside it): `make study` took 65.7 min in
all (its own venv set-up included): the glitch truth on issue 17's table axes (widths, curves to the
DC asymptote, 29 600 shapes; 40 112 runs, 11 050 s of ngspice analysis) 31.6 min, device sweeps
and the NLDM and constraint timing of the six cells (10 126 runs, 6 905 s) 18.1 min, Liberty and the
four checks, all ok (the noise playback, 2 474 bisections on the longer axes, 14.6 min);
`reports/study_typ.md` came out byte for byte as committed. Before issue 17's axes, on a quiet
machine: 25.6 min. The 20-minute target and why it is missed: `UNMET.md`. The same cold study of
24a7c59 on 6 pinned cores (2026-12-17 11:52-12:54 UTC, load 8-9): 62 min, truth 36.4 min (40 112
runs, 9 863 s of analysis), timing 14.6 min (9 498 runs, 4 201 s), every check ok.

Since the gates of every table against the kit and of every model against ngspice, `make study`
ends with status 1 while a gate misses: at typ (main at 4d9f824, from that study's cache) the
kit-table gate leaves sg13g2_lgcp_1 out (its GATE hold tables) and two constraint tables of the
scan flops, and the arc playback off the grid leaves sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1 out (a
recovery table 67 ps over a direct bisection, a fall transition 6.7 % in its first load interval);
the library then holds dlhq_1, dllrq_1 and dfrbp_2, every other check ok. Each miss is a row of
`UNMET.md` with its measured error and why; `reports/study_typ.md` is that run's report.
A second `make study` on a warm `out/` runs no simulation in any stage. The CI sample is
sg13g2_dlhq_1 and sg13g2_dfrbp_2 (all pins and states, 200 shapes per pin-state; the noise
tables' axes of the log grid, to 64x: `axis_to_dc=False`), with the SRAM sample (issue 15) and a
fresh extracted dlhq_1 (issue 16), and the SRAM macro pins' cheap checks (issue 15: a Liberty from
committed curves, a planted clock-mux fault, one glitch-free read per corner). A clean clone of
b63dfd3 pinned to 6 cores (`taskset -c 2-7 bash .ci/run`, 2026-12-17 07:15 UTC, the other two
cores running the 2-core run below) took 18.1 min wall with its venv set-up, 271 passed in 1 035 s;
the largest parts: test_ci's fixture 327 s, the SRAM sample 151 s, the macro-pin fault 117 s,
test_truth's path comparison 96 s, the extracted dlhq_1 78 s, every other test under 20 s. The
same clone pinned to 2 cores (`taskset -c 0,1`, at the same time): 28.5 min wall, 271 passed in
1 656 s (target 60 min; test_ci's fixture 763 s, the SRAM sample 234 s, the extracted dlhq_1 147 s,
the macro-pin fault 108 s). (Last measured before this session's work: 38.9 min on 2
cores, 254 passed.)

## Code map

One folder per concern, one file per stage or measurement (after lctime's layout); the imports
point one way: kit <- sim <- noise, timing <- liberty <- flows <- cli (tools/ imports nothing of ours).

- `wunoise/kit/`: the kit (`pdk.py`: corners, paths), cell netlists and scaled variants
  (`netlist.py`), the extracted view (`extract.py`: magic extraction, netgen LVS, cache), the shipped Liberty header and cells (`shipped.py`), the netlist graph that finds
  storage nodes and keepers (`topology.py`), keeper points (`variants.py`), held states (`stimulus.py`).
- `wunoise/sim/`: deck templates with `$named` placeholders (`decks/*.sp`, rendered by `decks.py`),
  the ngspice workers (`ngspice.py`), the engine that pools them (`engine.py`), the deck-hash cache
  (`cache.py`; an unreadable entry is a miss with a warning), worker folders left by killed runs
  (`workdirs.py`).
- `wunoise/noise/`: the held state every glitch deck starts from (`held.py`), one glitch deck and
  its verdict (`glitch.py`), the width grid (`grid.py`),
  immunity curves by bisection (`bisection.py`), evaluation shapes (`sampling.py`), device sweeps
  for the rules (`devices.py`), the three screening rules and their scores (`rules.py`).
- `wunoise/timing/`: header conventions and arc plans (`conventions.py`, with each cell's table grid), NLDM delay arcs (`arcs.py`),
  constraints (`constraints.py`), pin capacitance (`capacitance.py`), whole-cell characterisation
  (`characterise.py`), comparison with the kit (`compare.py`), the kit-table gate (`accuracy.py`:
  every table's median error against the kit's at its corner, 25 % plain and 10 % extracted; what
  misses is left out of the library, named in `liberty/left_out.csv`, and the study fails), arc
  playback (`arc_playback.py`), whole timed paths (`paths.py`), ring oscillators (`ring.py`).
- `wunoise/liberty/`: the writer (`writer.py`), the checks of what it wrote (`checks.py`), what a
  noise table may hold (`noise_limits.py`: finite, positive, at most VDD, non-increasing in width;
  checked on every table written or read), noise-table playback (`noise_playback.py`), planted
  faults (`faults.py`), a macro's Liberty (`macro.py`).
- `wunoise/sram/`: the sg13g2_sram bitline pass (issue 15; README "SRAM bitlines"): CDL to ngspice
  (`cdl.py`), circuit facts (`macro.py`), keepers (`keepers.py`), C_BL by magic (`capacitance.py`), the
  read chain (`chain.py`, `timing.py`), the column deck (`column.py`), truth (`truth.py`), rules (`rules.py`);
  the macro's own pins (README "SRAM macro pins"): held states, the control deck and verdicts (`pins.py`),
  curves, alignments, the chain check and setup times (`pin_truth.py`).
- `wunoise/tools/`: OpenSTA (`opensta.py`, Tcl in `tcl/`), Yosys (`yosys.py`), magic (`magic.py`)
  and netgen (`netgen.py`) runs; the
  Makefile's standard-library scripts: the prerequisite check (`prereq.py`) and `UNMET.md`'s rows
  and release guard (`unmet.py`).
- `wunoise/flows/`: the orchestrators: what each command checks and how a check reaches its exit
  status (`verdicts.py`: its docstring is the inventory of every command's checks and limits), the study (`study.py`), keeper sweep (`keeper.py`), ring
  oscillators (`ro.py`), corners (`corners.py`), the two views compared (`views.py`), the bench (`bench.py`), the held start against the
  reference path (`compare_paths.py`), the SRAM passes (`sram.py`, `sram_report.py`; a macro's pins: `sram_pins.py`,
  `sram_pins_report.py`), and the folder lock
  (`lock.py`): one study (study, timing, liberty, playback), one keeper run (keeper-sweep, ro) and one
  bench at a time per corner folder; a second is refused naming the first (pid, command, start),
  a lock of a dead pid is taken over with a warning. Other kinds and corners still share `out/`.
- `wunoise/cli.py` (the `wunoise` command: every error one line, `wunoise: error: ...`, exit 2),
  `wunoise/report.py` (out/report.md and its figures), and two leaves everything may use:
  `wunoise/messages.py` (one-line warnings) and `wunoise/files.py` (result files replaced whole
  through a temporary name unique to the writer; CSV and JSON inputs read checked, a missing or
  garbled one an error naming the file).

## What the study does

Cells: `sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_lgcp_1`
from the kit's `sg13g2_stdcell` netlist (`wunoise study --cells ... --pins ...` picks others).
The supply and temperature come from the shipped Liberty header of the corner
(`sg13g2_stdcell_typ_1p20V_25C.lib`: 1.2 V, 25 C), the models from `.lib cornerMOSlv.lib mos_tt`.

1. **Width grid** (`out/widths.csv`): each cell's 0-1-0 write is simulated and the slowest full
   20-80 % edge of any gate-driving node is timed; glitch base widths span 10 ps to
   max(5x that edge, 1 ns) on a 10-point log grid; each noise table's axis extends and refines
   it (*Complete noise tables* below).
2. **Immunity curves** (`out/curves.csv`): for every cell, input pin and held state, and every
   width, the smallest glitch height that makes the output switch is bisected to 1 mV (the
   reported height flips; 1 mV below it does not). A width where even a rail-high glitch does not
   flip the output is recorded as `immune_within_rail=True` with no height. The same for the
   glitches beyond the rail (states `*_over`, `*_under`), up to the measured clamp limit.
3. **Evaluation shapes** (`out/shapes.csv`): 400 (width, height) shapes per cell/pin/state, half
   scattered +-20 % around the curve and half uniform over the plane, each simulated.

### Glitch, held states and the true violation

Each held state is written once (`wunoise/noise/held.py`, `wunoise/sim/decks/held.sp`): a real
clock/gate pulse (0.05-0.35 ns) writes it, the inputs move to their held levels at 0.45 ns,
and at 1.07 ns the run checks that the output holds the written state and that every logic
node of the cell moved less than 10 mV in the last 0.1 ns (either failing is an error naming
the held deck; 0.6 ns is what the scan flops' muxed D path needs, measured). The slow corners
settle later, so their glitch instant is later (`kit.stimulus.t_glitch_for`, measured 2026-12-17
on the held decks of all 74 states: at slow, sdfrbpq_1's master net6 still moved 73.9 mV in the
last 0.1 ns before 1.1 ns and 0.8 mV before 1.4 ns; slow_1p35 3.1 mV at 1.1 ns, 0.4 mV at 1.2 ns):
slow 1.4 ns, slow_1p35 1.2 ns, the others 1.1 ns, each the first 0.1 ns step under 2 mV at worst
(`tests/test_corners.py` runs sdfrbpq_1's worst state both ways). The voltage of
every net at that instant is saved (the cache holds it under the held deck's hash); it is also
the device sweeps' bias.

Every glitch deck of the state (`wunoise/sim/decks/glitch_held.sp`) starts from those voltages:
`.ic` on every net of the cell, without `uic`, so ngspice's operating point clamps the nets and
solves the PSP devices' internal nodes; the inputs sit at their held levels. One triangular
glitch of base width `w` and height `h` starts 30 ps later on the victim pin, from its held
level toward the other rail; the deck checks that the output is at its held level then and
that the pin carries the glitch drawn. `input_noise_width` in our Liberty is this base width.
The reference path (`wunoise/sim/decks/glitch.sp`, `Setup.glitch_start = "write"`), which the
bench and `wunoise compare-paths` run beside it, writes the state in every deck and applies
the glitch at 1.1 ns.

A **true violation** is an output switch: Q (GCLK for `lgcp_1`) crosses VDD/2 at any time from
the glitch to the end of the settle window. `state_flip` says separately whether the stored
state ended flipped (an output that dips and recovers is an output-edge glitch only).

The held-state table is generated by `wunoise/kit/stimulus.py` from these rules, and printed by
`wunoise states`:
- latches hold with the gate closed; flip-flops are held in both clock phases (`clk0`, `clk1`);
  the clock gate is held with CLK low (latch open, GATE must keep the enable) and high;
- a victim data pin (D, SCD, GATE of the clock gate) sits at the stored value, so its glitch
  pushes toward the opposite one; other data-like pins sit at the opposite of the stored value,
  the worst case for a clock glitch; RESET_B and SET_B sit inactive (high) and glitch low;
- SCD is attacked in scan mode (SCE=1, D opposite); SCE is attacked with SCD opposite.

### Simulation settings and why

- Fixed 10 ps step; each glitch edge is drawn as 20 collinear PWL pieces, whose corners are
  breakpoints, so inside the glitch the step is at most w/40. Measured on 7 pins of 5 cells
  (dlhq_1 GATE q0/q1, lgcp_1 CLK, dfrbp_2 CLK and RESET_B, sdfbbp_1 SET_B, dllrq_1 GATE_N) at
  0.22, 0.36 and 1 ns, against a uniform 1 ps step: 5 ps gives the same thresholds, 10 ps is
  within 0.59 mV (one bisection step), 20 ps 1.17 mV; a uniform w/40 step cost 4-8x instead.
  Error-controlled stepping is off by up to 30 mV (`../shared/NGSPICE_NOTES.md`).
  `tests/test_step.py` checks 1 mV against 1 ps on two pins.
- When decided. Each held-start deck names its ngspice breakpoints in comment lines
  (`* stop when ...`; the worker gives them as `stop when` before `run`, `ngspice -b` gets them in
  a `.control` block); any one ends the run. After the glitch: the output and every logic node
  back within 5 % VDD of their held levels (decided: no flip; the logic nodes include the clock
  and data buffers, so a pulse still on its way through the cell keeps the run going).
  Bisecting: the output at VDD/2 (decided: flips). For shapes and the final height of each
  bisection, which need `state_flip` and the recovery time: the output and the storage nodes
  within 5 % VDD of the other rail (decided: flipped). A run no breakpoint ended stops 0.4 ns
  after the glitch (stop time rounded up to 0.25 ns steps) and is decided when the output and
  the logic nodes sat within 10 % VDD of their held levels (after a crossing: of a rail) over
  the last 0.1 ns; otherwise it is rerun with a 1.6 ns window, and is an error if still
  undecided. Measured: `wunoise compare-paths` over all 74 held states (below) finds every
  threshold and every shape's flip equal to the reference, which runs each deck to the end of
  its 1.0 ns window; the report's "Settle window" section gives the measured recovery at every
  bisected threshold.
- Bisection: widest width first; each narrower width's threshold is at least the wider one's,
  so the wider answer minus 1 mV is a floor, and the guess is the curve extrapolated linearly in
  log width through the last two answers. The bracket grows from a quarter of the guess's
  distance to the floor (at least 8 mV) by doubling, then bisects to 1 mV; a floor the search
  never ran is run at the end. The reported height flips and 1 mV below it does not, both
  simulated at that width.
- Output load 5 fF.

### Engine, cache and failures

`wunoise/sim/engine.py` (workers in `wunoise/sim/ngspice.py`) keeps one `ngspice -p` process per worker thread (`--jobs`, default all
cores), each with `set num_threads=1` in its copy of the kit's `.spiceinit`; a worker loads a
circuit once and reruns it with `alter` on the glitch source. Results are cached under
`out/cache/` by the SHA-256 of the full effective deck (the cell subckt is inlined, so a netlist
variant is another key), one JSON file per deck written to a temporary name and renamed; a rerun
runs no simulation. A failed run, a failed `.measure`, a wrong written state or an undecided
output raises an error naming the deck, and the deck is kept under `out/work/failed/`. Each ngspice
works in its own folder `out/work/worker-<pid>-<n>/` (removed when the run ends), so two runs may
share one `out/` and its cache (a corner study beside a keeper sweep).

## Throughput

A study is tens of thousands of short transients at a 10 ps step. Starting `ngspice -b` and
loading the PSP models and the netlist costs about as much as a run, and ngspice's default two
OpenMP threads make parallel processes fight for the cores. So the engine (`wunoise/sim/engine.py`):

- keeps one `ngspice -p` per worker thread for the whole run, with `set num_threads=1`;
- sends a job whose circuit is loaded as `alter @vsrc[pwl] = [...]` + `run` in one write (the
  round trip outside the run is ~0.2 ms); a job's circuit is the deck with the glitch source's PWL
  (and its breakpoints) left out, so jobs of one held state and stop time share it;
- keeps up to 8 circuits loaded per worker (`setcirc`, least recently used removed first), so a
  task that alternates stop times or reruns an undecided output with the long window does not
  reload (a load costs about one run);
- counts ngspice's own `Total analysis time` per job, the figure the bench compares.

What is left is the analysis itself, and the held start halves it per answer: no deck repeats
the 1.1 ns write and settle (one held run per state does it), and a run ends when its answer is
decided instead of at the end of a fixed 1 ns window. Most of what remains is the glitch
itself, where the 20 PWL pieces per edge keep the step at w/40 for the 1 mV accuracy.

The cache key stays the full deck `ngspice -b` would run, and the engine gives bit-identical
`.measure` values to `ngspice -b` on the same deck, breakpoints included (`tests/test_bench.py`).

### `wunoise bench`

    wunoise bench [--jobs N] [--n 400] [--out out]        # or: make bench JOBS=N

runs one fixed set, 400 sg13g2_dlhq_1 GATE glitches (`sampling.shape_set` over the cell's own
bisected curve, fixed seeds, in tasks of 10 shapes) and 6 bisections, through the reference path
(every deck writes the state and runs its full window) and the held start, on the same engine,
with the cache off and `--jobs` processes (default all cores). It prints sims/s of each, ngspice's
analysis time per answer (a shape's verdict or a bisected height) and their ratio, and each
path's wall time over its limit (analysis time / jobs). Then it checks that both give the same
flips on every shape and heights within 1 mV on the 6 bisections, and fails naming the shapes if
not. Figures go to `out/bench.json` with the load average before and after.

Measured 2026-12-16 on the 8-core VM (ngspice-45), quiet (load average 0.6-2 before):

| path | sims | sims/s | analysis (s) | per answer (ms) | circuit loads | wall / limit |
|---|---|---|---|---|---|---|
| reference | 439 | 48.3 | 53.9 | 132.6 | 44 | 1.35 |
| held start | 455 | 80.5 | 25.8 | 63.5 | 56 | 1.75 |

**Analysis per answer 2.09x less** (target >= 2); wall 1.61x less. The same 125 flips out of 400,
bisected heights equal.

### `wunoise compare-paths`

    wunoise compare-paths [--cells ...] [--pins ...] [--shapes 400] [--out out]

runs the curves and the same evaluation shapes (drawn from the reference curves) through both
paths on one engine and cache, writes `out/compare_paths/thresholds.csv` and `shapes.csv`, and
exits 1 unless every threshold is within 1 mV (or immune in both) and every shape's true_flip
and state_flip agree. On a warm `out/` the reference costs nothing (its decks are the cache of
every study before the held start). `tests/test_truth.py` runs it on six held states in CI.

Measured 2026-12-16 over all 74 held states of the six cells (8 cores, quiet; the reference from
the cache of a study run before the held start): 740 thresholds (102 finite), **largest
difference 0.863 mV** (bound 1 mV), immune in one path only: 0; 29 600 shapes, **true_flip or
state_flip differing: 0**. The held path ran 31 401 decks with 4 500.7 s of ngspice analysis in
636 s wall; 2 workers were restarted for a breakpoint that fired at a run's first step (the
deck then ran right in a fresh process). The reference, in the cold study recorded before the
held start (an 8-core VM of the same kind, quiet), took 9 157 s of analysis and 1 219 s wall for
the same answers; the bench compares the two within one run.

### Dask

    wunoise study --executor dask --scheduler tcp://HOST:8786 ...

sends the same tasks to an existing dask.distributed cluster (`pip install -e '.[dask]'`; the
default stays the local thread pool). Each Dask worker process makes one engine the first time
a task needs it and keeps it for its life, one ngspice per worker thread, so circuits stay loaded
across tasks and stages; start workers with `--nthreads` at most their cores. Workers run the
decks in `out/work/dask-PID/` and read and write the cache at the client's `out/cache` path: on
one machine that is the same folder; **on a farm, `--out` must be a shared folder mounted at the
same path on every host**, and every host needs ngspice, the kit at `$PDK_ROOT` and wunoise
installed. A failed deck raises on the client with its name, as locally. `tests/test_dask.py`
starts a LocalCluster on loopback (2 worker processes) and checks results equal to the local pool.

## Screening rules (`out/rules.csv`, `out/missed.csv`, `out/devices.csv`)

The three rules of the DOMINO noise model paper (`../shared/reference/`, eq. 1-5, Table 1), and
our own noise tables as a fourth (`table_nm`, *Complete noise tables* below), are
applied to the same evaluation shapes as the truth and scored: x = shapes a rule flags, y = true
violations, %con = 100(x-y)/y (empty where y = 0: then every flag is a false alarm), and every
true violation a rule does not flag is listed in `missed.csv`. `out/report.md` gives a
Table-1-shaped summary per cell beside the paper's table and per-cell histograms
(`out/figures/rule_errors_<cell>.png`) of each rule's predicted critical height minus the
bisected one at every width of every curve (`rule_errors.csv`).

**What the netlist says** (`wunoise/kit/topology.py`, no per-cell table). A *logic node* drives a gate
or is an output. Two logic nodes that gate each other's pull paths are a cross-coupled pair; the
weaker of the two drives (series W/L summed over its paths, so clocked series devices count) is
the *keeper*, the node it drives is the *storage node*, the other drive is the stage reading it.
In the held state (every net's voltage just before the glitch, from `held.sp`) a latch holds when a
keeper path conducts; the *attack path* is the shortest chain of gate and pass connections from
the pin to a holding storage node (`D>Db>qint`, `CLK>clkneg>net5`).

**The stage the glitch drives.** Eq. 1 models the current of a device whose gate sees `v_in`.
Only the devices gated by the pin see the pin's triangle; behind a clock inverter the transmission
gate sees a waveform the inverter has reshaped and amplified, which the rule does not know. So
every rule acts on the first stage: the input devices are those gated by the pin that the glitch
turns on (NMOS for a rising glitch on a low pin, PMOS for a falling one on a high pin), the *rule
node* is the first logic node their channel reaches (through internal nets and pass devices,
whether these conduct or not), C_d is that node's capacitance, NM_inv is the margin of the stage
reading it, and a failure is that node crossing it. Where that node is a storage node (D of
dfrbp_2 with the master holding, GATE of lgcp_1 with CLK high) this is the paper's mapping
exactly. Where it is a static stage (CLK, GATE of the latches, D of dlhq_1) it is a necessary
step toward a flip, not a flip, so the rule is pessimistic by the stages it ignores; and because
the pass device behind the node is not checked, D of an opaque latch gets only false alarms. A
node that the glitch cannot push (it already sits at the rail the input device pulls to) is not
attacked; a pin state without any such node is never flagged by the dynamic rules.

**Device sweeps** (`wunoise/noise/devices.py`, all at the study's corner, VDD and temperature, cached):
- `vth`: |Vgs| where |Id| = 100 nA W/L at |Vds| = VDD, input device alone with its netlist
  geometry; `gm`: PSP's operating-point gm at |Vgs| = |Vds| = VDD. At Vds = VDD gm rises all the
  way to the rail on this process, so a max-gm extrapolation puts its tangent at the rail (0.74 V
  for a 0.74 um NMOS) and would ignore most of a glitch's charge; with the threshold at VDD bias and
  the largest gm of the range, gm (v - vth) stays above the measured current (`iv_bound_ratio` <=
  1), so eq. 1 overestimates the discharge, as a screening rule should.
- `c_d`: AC admittance of the rule node in the whole flattened cell at the held state
  (`.nodeset` to the held levels), C = Im(Y)/w at 10 MHz.
- `nm_inv`: from the unity-gain points of the VTC of each stage reading the node (its shortest
  complementary paths through the node, side inputs on), the held level minus V_IH (node held
  high) or V_IL minus it (held low); of several readers the smallest.
- `v_il_v`, `v_ih_v`: the same points for the pin's own receiving stage: the DC rule.
- `i_k_max`: the storage pair's keeper paths that conduct in the held state, feedback cut (gates
  at their held, on, levels), node at NM_inv (PMOS keeper: Vds = NM_inv - VDD, the paper's bias)
  or VDD - NM_inv (NMOS keeper). A node without a feedback keeper (a static stage, whose opposing
  device shares the glitching gate, or a latch clocked transparent) has I_k_max = 0, and there the
  keeper-aware rule is the dynamic rule.

**Rules** (`wunoise/noise/rules.py`; h is the glitch's distance from its held level, so falling glitches
are the mirror): with T = w (1 - vth/h) and the integral of (v - vth) over T equal to
0.5 w (h - vth)^2 / h for h > vth: DC flags h > V_IL (rising) or h > VDD - V_IH (falling);
dynamic flags the integral > NM_inv C_d / g_m; keeper-aware flags it > (NM_inv C_d +
|0.5 T I_k_max|) / g_m. Their critical heights per width are the closed-form roots written in
`noise/rules.py`. No constant is fitted to the truth.

## Timing (`out/timing/`)

`wunoise timing` measures, in ngspice, every NLDM arc (7x7: cell_rise, cell_fall,
rise_transition, fall_transition) and setup/hold/recovery/removal table (4x4) of the cells, on
each cell's shipped grid and arc set, and the input pin capacitances; it writes
`out/timing/<cell>.json` (ns, pF), `out/timing_vs_shipped.csv` (every table point against the
kit's), `out/timing_summary.csv` and `out/timing/<cell>_errors.png`. Conventions, read from the
shipped header: delay at the 50 % input/output thresholds; a table slew s is an ideal full-swing
ramp of s x derate / (0.8 - 0.2), so its 20-80 % time is s; output transition = measured 20-80 %
time / derate. Constraints: bisected to 1 ps; the output must move within 1.10 x the reference
delay (or stay within 10 % VDD where it must not move). Clear/preset assertions: the worse of
clock low and high. Figures and the points beyond 25 %: `reports/timing.md`. dlhq_1 + dfrbp_2
take 1886 runs, 7 min on 2 cores.

## Liberty (`out/liberty/`) and its checks

`wunoise liberty` writes `out/liberty/<cell>.lib` (library `wunoise_sg13g2_typ_1p20V_25C_<cell>`)
and the merged `out/liberty/wunoise_sg13g2_typ.lib` (`wunoise_sg13g2_typ_1p20V_25C`), from
`curves.csv` and the per-cell timing in `out/timing/<cell>.json`. The text is written by
`wunoise/liberty/writer.py` (liberty-parser only reads: its writer corrupts names like `0_1k`).

- Header: units, thresholds, `slew_derate_from_library`, nominal PVT, `operating_conditions` and
  the delay/constraint `lu_table_template`s are read from the shipped typ header, not retyped.
- Logic: `ff` / `latch` / `statetable` / `clock_gating_integrated_cell` from our own table
  (`CELL_LOGIC`); `tests/test_liberty.py` proves each cell's functions and sequential group
  equivalent to the shipped library's.
- Noise: `noise_immunity_low` (pin held low, rising glitch) and `noise_immunity_high` (held high,
  falling glitch), `noise_immunity_below_low` / `noise_immunity_above_high` (beyond the rail), each
  on its own `index_1` axis, against `input_noise_width` = **the triangle's base width**, height in
  `voltage_unit`, at one load (`total_output_net_capacitance` = the 5 fF the truth runs used).
  A table holds the lowest height over the held states that share it; `noise_sources.csv` names
  the state of every entry. A width where every state was immune within rail is written as the
  rail value (VDD) with a comment saying so. A polarity in which a pin is never held while the
  cell stores (latch GATE high, RESET_B low) has no table. Tables sit in the timing group of the
  pin's arc: latch D in D->Q, flop D/SCD/SCE and the clock gate's GATE in `setup_rising`, clocks
  in the clock-to-output arc, RESET_B/SET_B in the clear/preset arc.

Checks (each also a test, and each shown to fail on a planted problem):

    wunoise check-liberty out/liberty/*.lib               # OpenSTA reads them; any Warning/Error fails
    wunoise check-liberty out/liberty/wunoise_sg13g2_typ.lib --design tests/cases/ring_design.v \
        --expect sg13g2_dlhq_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_lgcp_1   # Yosys + OpenSTA
    wunoise playback                                      # ngspice against the tables: out/playback.csv

- The Yosys flow: `dfflibmap -liberty` ours, `abc -liberty` the kit's library (default script less
  `scorr`/`dretime`, which only print a warning on the purely combinational logic abc gets), then
  OpenSTA links the netlist with our library and **the kit's library less our six cells**: a cell
  defined in two libraries makes OpenSTA warn (1111) about every arc one has and the other lacks
  (min_pulse_width, recovery/removal). Do the same in a flow that reads both.
- OpenSTA and Yosys do not read noise tables (OpenSTA skips them even with an undefined
  template), so `wunoise playback` checks their values: for every cell/pin/state it bisects at
  widths off the grid (geometric midpoints and seeded random widths) and compares with the table
  read back by liberty-parser, interpolated linearly in log(width), against the lowest direct
  height over the states sharing the table. A rail value against an immune direct result is
  agreement; an immune result counts as VDD (the clamp limit beyond the rail) in the error.
  Tolerance 2 % (issue 17); the widths are off each table's own axis. `--netlist FILE`
  plays a netlist variant back against a given `--lib`.

## Corners (`--corner`, `out/<corner>/`, `out/corners.md`)

    wunoise study --corner all [--cells ...]      # or: make study CORNER=all
    wunoise playback --corner slow                # per corner, as at typ
    wunoise corners all                           # checks and out/corners.md again (after playback)

| corner | models | shipped Liberty (header: VDD, temperature) |
|---|---|---|
| typ | `mos_tt` | `sg13g2_stdcell_typ_1p20V_25C.lib` |
| slow | `mos_ss` | `sg13g2_stdcell_slow_1p08V_125C.lib` |
| fast | `mos_ff` | `sg13g2_stdcell_fast_1p32V_m40C.lib` |
| typ_1p50, slow_1p35, fast_1p65 | as above | the kit's 1.50 V / 1.35 V / 1.65 V files of the same corner |

`all` runs typ, slow, fast in turn (`all_high` the three higher-supply variants). Every stage
(widths, curves, shapes, device sweeps and rules, timing against *that corner's* shipped tables,
Liberty) runs at each corner: `.temp`, the supply and every VDD-relative level come from that
corner's shipped header, and the Liberty header (units, thresholds, operating conditions, library
name `wunoise_sg13g2_<typ|slow|fast>_<V>V_<T>C`) from the same file. typ writes into `out/`,
the others into `out/<corner>/` (the cache `out/cache/` is shared).

After the corners, `out/corners.md` gives per corner the Table-1-shaped rules summary with the
error histograms, the clock-to-Q errors against that corner's shipped tables and the playback
worst (where `playback.csv` exists), and across corners:
- **arc sets**: every cell has the same pins and timing groups (pin, related_pin, timing_type,
  timing_sense, when, and which tables) in each corner's per-cell and merged library
  (`corners.check_arc_sets`, liberty-parser; symmetric, where OpenSTA only warns for groups the
  first corner has and a later one lacks);
- **OpenSTA with `define_corners`** (`wunoise/tools/tcl/read_corners.tcl`): reads each corner's merged
  library with `read_liberty -corner`; any Warning/Error line (1111 for a timing group missing in
  a corner) fails;
- **clock-to-Q ordering**: slow > typ > fast strictly at every cell_rise/cell_fall point of every
  clock-to-output arc (`corners.clock_order_violations` lists the points that break it);
- **immunity ordering**: each curve interpolated (log width) at the typ widths that every corner's
  grid spans, and the ordering of the heights in volts and as a fraction of each corner's VDD
  counted per cell/pin, whatever it is; `figures/corners_<cell>.png` overlays the curves.
`wunoise corners` compares the corners studied under one `--out` on the same cells; each corner's
section also lists its study's four checks and its ngspice runs (`checks.json`, `run_truth.json`,
`run_timing.json`). `reports/corners.md` (issue 17) compares **the six cells at typ, slow and fast** with
issue 17's tables, and adds dlhq_1 and dfrbp_2 at the three higher-supply variants, each studied alone:

    make study                                                   # typ, in a clean clone's out/
    wunoise study --corner slow --jobs N; wunoise study --corner fast --jobs N
    wunoise study --corner slow_1p35 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2   # typ_1p50, fast_1p65 likewise
    wunoise corners typ slow fast

Measured 2026-12-17 (ngspice-45, the 8-core machine shared with the SRAM pass, load 8-19): typ 65.7
min at 8 jobs, fast 90.6 min at 3 jobs, slow about 60 min at 4 then 6 jobs, slow_1p35 19.6 min at 3.
Every corner's four checks ok; noise playback worst 0.49-0.99 % per cell and corner (tolerance 2 %);
clock-to-Q median |error| against each corner's shipped tables 1.9 % (typ), 1.8 % (slow), 2.2 %
(fast); **0 of 1 176 clock-to-Q points break slow > typ > fast**; the paper's three rules miss no
true violation at any corner; `table_nm` %con 7.9-21.2 (typ), 5.0-20.0 (slow), 9.4-23.9 % (fast),
30/32/32 misses, each shape at most 0.49/0.49/0.79 % (4.5/4.6/7.7 mV) under the table. All 148
curves of each corner are flat, the 28 finite ones within 1 mV of their static thresholds; where,
per cell (dlhq_1, dllrq_1, dfrbp_2, sdfrbpq_1, sdfbbp_1, lgcp_1): typ 4 096 ns each, 5 736 ns for
sdfbbp_1; slow 4 096, 4 096, 6 144, 18 020, 16 380, 4 096 ns; fast 1 024, 1 024, 4 096, 4 096,
4 096, 1 024 ns.

## Complete noise tables (issue 17): axes to the static threshold, beyond the rails, a fourth rule

    wunoise study [--cells ...] [--corner ...]       # curves.csv on each table's axis, width_checks.csv,
                                                   # static_fits.csv, rules.csv with table_nm
    wunoise playback [--corner ...]                # off each table's own axis, tolerance 2 %
    wunoise check-liberty samples/sg13g2_dlhq_1.lib

**Each table's width axis** (`wunoise/noise/grid.py`, `table_axis`). The held states of one table
(cell, pin, polarity) share one axis, which the Liberty writes as that table's own `index_1`:
1. the cell's 10-point log grid, bisected exactly as before (so every earlier deck is a cache hit
   and the tables compare point for point);
2. wider by 4x until every state's widest height is within 1 mV of its **static threshold**
   (issue 17 item 2; every table at least 3 times, to 64x the grid's widest, and at most 7 times:
   16.4 us, 22.9 us for sdfbbp_1; a state not flat by then is a gap in `static_fits.csv` and
   UNMET.md). The static threshold (`noise/static.py`) is where the held branch of the bistable
   ends: a DC sweep of the pin (`decks/static.sp`, `.nodeset` at the held run's voltages, then
   1 mV points each solved from the last) whose first output crossing of VDD/2 counts only when a
   sweep in 0.1 mV points finds it within 1 mV (measured: sdfrbpq_1 D and SCD q0_clk1 "flipped" at
   0.595 V in 1 mV points, where the D path's inverters switch and a failed Newton step was solved
   afresh on the other state; in 0.1 mV points they hold to VDD). For a state whose glitches
   flip at the log grid's widest while its one-way sweep holds, it is the lowest **round trip**
   out to a height and back (`decks/static_trip.sp`, the second sweep continuing from the first)
   whose output crosses (measured: lgcp_1 CLK en0_clk1 holds on the way out, GCLK being gated
   low, but the latch captured the enable and GCLK rises when CLK comes back: 0.607 V); not for
   the others, as the second sweep's first point is a fresh Newton solve that can land on the
   other state (dlhq_1 D q0, its latch closed: a "flip" out to 1.162 V and back, none at
   1.17 V, and no glitch flips it to 16 us). A state whose sweep holds to the ceiling must be
   immune at its widest too;
3. the geometric midpoint of every interval bisected, and added where log-linear interpolation
   between its neighbours misses a state's direct height by more than 1 % (and more than the 1 mV
   bisection step); an added midpoint's two halves are checked in turn (down to a 1.1 width ratio).
   Every check is a row of `width_checks.csv`.
A wide glitch keeps the 10 ps step up to 2 ns, then width/200, at most 0.32 ns, and its settle
window spans at least 20 steps (`noise/glitch.py`); a wide deck that ngspice stops with "Timestep
too small" is run once more with a 10x smaller step. On the full axis every bisection wider than
2 ns **checks its step** (`bisection.bisect_height`, `check_step`): its final bracket (the height
that flips and the highest that did not; immune: the ceiling) is run again with half the step,
and where an answer changes the search runs again at that step, down to 10 ps. Measured: dfrbp_2
CLK q1_clk1 at 64 ns, 0.6212 V did not flip with 0.32 ns and flips with 160, 80, 40 and 10 ps
(the flop's internal clock pulse lasts ~2 ns there), so the unchecked bisection ended at 0.6217 V
against 0.6042 V checked (the "26.7 mV above the static threshold at 64 ns" of the first typ
study). Playback bisects a glitch wider than 2 ns from a floor, the table at the next wider axis
width less 2 % (run, and searched below where it flips), the same check on its bracket.
`StudyConfig.axis_to_dc=False` keeps the earlier axis (to 64x at most, unconfirmed static
sweeps, no step check): the CI sample's cost. Shapes stay drawn over the log grid, so the
evaluation set of every rule is the same as before.

**Beyond the rails** (`noise_immunity_above_high`: a high pin overshooting VDD;
`noise_immunity_below_low`: a low pin undershooting VSS; height = the excursion beyond the rail,
positive, in `voltage_unit`, as in the other two tables). Every held state is bisected again with
its glitch leaving the rail outward (states `*_over`, `*_under`), from the same held run. The
largest excursion searched is **measured** (`noise/clamp.py`, `decks/clamp.sp`): the drain junction
of the kit's sg13g2_inv_1 driving the net, channel off, forced beyond the rail, is taken to clamp
the net where its forward current equals that device's own on-current (|Vgs| = |Vds| = VDD);
beyond it an aggressor must push more than a cell drives, against a current rising ~10x per 60 mV.
A width where no glitch up to that limit switches the output is written as the limit, with a
comment saying so ("immune up to the clamp limit"). OpenSTA reads the four table kinds clean (it
skips them).

**Our tables as a fourth rule** (`table_nm`, `noise/rules.py`): a shape is flagged when its height
exceeds the table at its width, read as playback reads it (`liberty/noise_playback.NoiseCurve.at`,
the one reader of our tables); scored on the same shapes as the paper's three, in `rules.csv`,
`missed.csv` (with `critical_v`, the height the rule wanted), the Table-1-shaped summary and a
fourth histogram panel. A miss means the table is above the truth there.

Measured at typ (ngspice-45; the 8-core machine shared by three engineers, load ~8-9, so wall
times are not comparable with the quiet figures above), `reports/study_typ.md`:
- **Axes** (issue 17 item 2, `wunoise study` on this branch, 2026-12-17, 3 jobs on 3 cores of the
  shared 8-core machine): every table starts from its cell's 10 log-grid points, equal point for
  point to main's typ study of the same night (its decks were cache hits; of the 1 746 points both
  have, only dfrbp_2 CLK q1_clk1 at 64 ns moved: 0.6217 V to 0.6042 V, the step check above). The
  15 tables with finite heights extend 6 times, to 4 096 ns (5 736 ns for sdfbbp_1), with 17-22
  widths each; the 51 tables immune everywhere extend 3 times, to 64 ns (89.6 ns), 13 widths.
  2 146 midpoint checks (941 midpoints), 57 added. **All 148 curves are flat at their widest**: the
  28 finite ones end within 1 mV of their static thresholds (0.585-0.610 V; widest minus static
  -0.30 to +0.98 mV, `static_fits.csv`), the 120 others are immune there and their static sweeps
  hold too. Where per cell: 4 096 ns for dlhq_1, dllrq_1, dfrbp_2, sdfrbpq_1 and lgcp_1, 5 736 ns
  for sdfbbp_1 (1 024x gave up to 1.5 mV). The static thresholds changed where the checks said:
  sdfrbpq_1 D and SCD q0_clk1 hold to VDD (were 0.595 V), lgcp_1 CLK en0_clk1 0.607 V by the round
  trip (was none). Against direct bisection with a finer step at 4 096 ns (40 ps, 100 000 steps):
  dfrbp_2 CLK q0_clk1 0.5935 V (table 0.5939), q1_clk1 0.5950 (0.5951), lgcp_1 CLK en0_clk1 0.6075
  (0.6072), en1_clk1 0.5985 (0.5989), dlhq_1 GATE q0 0.5890 (0.5891); with 80 and 20 ps dlhq_1
  GATE q1 0.591 (0.5909): every one within 1 mV.
- **Beyond the rails**: clamp limits 0.946 V above VDD (PMOS drain, 237 uA on-current) and
  0.941 V below VSS (NMOS drain, 290 uA). **Every pin of the six cells is immune up to them** at
  every width, held state and polarity (74 beyond-rail states). The physics the issue expected,
  an undershoot on D turning on a closed NMOS pass device, is not there in these cells: no input
  pin of the six reaches a channel (each drives only gates: D goes through an inverter before the
  clocked stage), so an excursion beyond a rail only drives those gates harder.
- **Fourth rule** (`table_nm`) on the same 29 600 shapes: %con 7.9-21.2 % per cell (the paper's
  keeper-aware rule 217-400 %), 4-6 misses per cell (30 in all), each within 0.49 % (4.5 mV) of the
  table: the table's 1 % interpolation bound and the 1 mV bisection step. Its flags on states
  without any flip (31-124 per cell) come from the table being the lowest over the held states.
- **Playback** (`wunoise study`'s checks, tolerance 2 %, on the full axes): worst |error| per cell
  0.64 % (dlhq_1), 0.74 % (dllrq_1), 0.76 % (dfrbp_2), 0.94 % (sdfrbpq_1), 0.99 % (sdfbbp_1),
  1.03 % (lgcp_1), over 2 474 off-axis bisections (1 092 governing points, 223 of them finite;
  66 governing beyond 64 ns, to 2 868 ns, worst 0.17 %: the 1 mV step); it was 4.6-4.9 % on three
  cells with the fixed 10-point grid. check-liberty, Yosys+OpenSTA and arc playback ok.
- **Cost**: main's typ study from a nearly cold cache on 3 cores: 82.3 min (truth 48.5 min, 37 215
  runs, 7 572 s of analysis; timing 27.8 min, 9 447 runs). The full axes on top of it: the truth
  stage 23.4 min, 2 141 runs, 3 139 s of analysis (static confirmations, 3 extensions of the 51
  immune tables, 3 more of the 15 finite ones, each wide bracket at half its step); for the CI
  sample's two cells (`StudyConfig(cells=(dlhq_1, dfrbp_2), shapes=200)`, its own 200 shapes
  included) 3 670 runs, 888 s of analysis, 7.8 min. With `axis_to_dc=False` a table's decks are
  main's: four tables of dlhq_1 and dfrbp_2 rebuilt that way ran no deck on main's cache. The
  whole `wunoise study` with the full axes after main's took 42.4 min (its playback 17 min).

## Keeper strength and ring oscillators (`make keeper`)

    make keeper                      # = wunoise keeper-sweep, then wunoise ro (six cells, typ)
    wunoise keeper-sweep [--cells ...] [--points 0.5:1 1:1 2:1 3:1 1:1.5 1:2] [--shapes 100]
    wunoise ro [--rings tests/cases/ring_*.v] [--lib FILE --netlist FILE]

**Keeper sweep** (`wunoise/flows/keeper.py` (points: `wunoise/kit/variants.py`)). A keeper point scales the width and/or length of every
device on the keeper paths that `kit/topology.py` finds (the weak feedback drive with its clocked and
reset-gated series devices); `kit.scale_devices` rewrites w, l, ad/as (with w) and pd/ps (by
2(w_new - w)), and nothing else in the subckt changes (`tests/test_keeper.py` compares every
other character). A device that is also on a forward path refuses to scale. Default points: W
0.5x, 1x, 2x, 3x at the kit's L, and L 1.5x, 2x at the kit's W. At every point, for the held
states whose attack path ends at a storage node with a holding keeper (`--all-states` for all):
immunity curves, the same 100 shapes per state (drawn once from the kit curve, as the paper's
Table 1 judges every keeper on one set), the device sweeps and the three rules, and the full NLDM
characterisation; a Liberty per point under `out/liberty/keeper/<point>/` (read clean by OpenSTA
before it is kept). Outputs: `out/keeper_sweep.csv` (cell, keeper_scale_w, keeper_scale_l, rule,
viol, true_viol, con_pct, missed, clk_to_q_rise_ns, clk_to_q_fall_ns, ...), `out/keeper/`
(margins, curves, shapes, missed, `figures/keeper_<cell>.png`: the Fig-7 analogue) and
`out/keeper_sweep.md` (the Table-1 analogue per cell). Clock-to-Q is our arc at the middle slew
and load of the shipped grid.

**Ring oscillators** (`wunoise/timing/ring.py`, `wunoise/flows/ro.py`, `wunoise/tools/tcl/ring_period.tcl`). The rings in
`tests/cases/ring_dlhq.v` and `ring_dllrq.v` (transparent latches closed by an inverter), `ring_lgcp.v` (through an
enabled clock gate) and `ring_mixed.v` are predicted by OpenSTA from our Liberty of each keeper
point (plus our own characterised `sg13g2_inv_1`, so no shipped number is used): the sum of
`report_dcalc` arc delays around the loop, with each stage's input slew iterated until the loop
agrees with itself (OpenSTA does not propagate through the D->Q arc of a latch whose enable is
tied, so a path report cannot do it). Truth: ngspice on the closed ring at transistor level with
the same netlists (2 ps step: periods within 0.05 % of 0.5 ps), mean period after 3 start-up
periods. `out/ro.csv` and `out/ro.md` give the error per ring and keeper point; bound 10 %.

Measured by `make keeper` on the six cells, cold cache, 8 workers: 115 018 runs, 90 min wall
(curves 6.5 min, shapes 24 min, NLDM/constraint timing 59 min: ~10 min per keeper point), then
`wunoise ro` 37 s. `reports/keeper_sweep.md` (Table-1 and Fig-7 analogues of all six cells) and
`reports/ro.md` (four rings, worst error 2.5 %, ring_lgcp; the all-latch rings within 0.33 % at
every keeper point). lgcp_1's CLK->GCLK delay moves by 0.1 ps over the sweep: with GATE held,
the latch's storage node is static and its keeper is off the clock path.

## Crosstalk glitch check on a routed design (`wunoise crosstalk`, `make crosstalk`)

    wunoise crosstalk lines parametric gcd [--lib OUR.lib ...] [--sample 20] [--report reports/crosstalk.md]
    wunoise crosstalk NAME=NETLIST.v,DESIGN.spef,DESIGN.sdc,TOP        # any flat routed design
    wunoise crosstalk lines --fault v0:a0=10                          # a planted fault: one coupling x10
    make crosstalk          # gcd routed, the six cells and gcd's flop studied, the three cases, the report

The user's question, for a routed die: which coupled glitches on the data, clock and reset
inputs of the latches and flops flip a stored state. `wunoise/xtalk/` (SPEF reader `spef.py`,
Liberty pins `cells.py`, victim nets `design.py`, the net deck `victim.py` with
`sim/decks/xtalk_net.sp`, the runs `check.py`, verdicts `verdict.py`, OpenSTA `sta.py` with
`tools/tcl/xtalk_slews.tcl`, the parametric lines `parametric.py`, the waveform against its
triangle `shape.py`) and `flows/crosstalk.py` (cases, CSV, Markdown). For every net that drives
an input pin of a sequential cell (a victim), at each level its driver can hold:

- the **driver** is the kit's transistor netlist, its inputs at the combination that holds the
  quiet level most weakly (fewest devices on in the holding network); an input port is driven by
  `sg13g2_buf_1`; a tie cell holds only its level; a sequential driver is an error (not modelled);
- the net's **RC** from the SPEF (the reader takes what OpenRCX writes: `*NAME_MAP`, `*PORTS`,
  `*CONN`, `*CAP` with two-node coupling lines, `*RES`; anything else is an error naming the line);
- every **coupling capacitance** goes to an ideal ramp of its aggressor net; all aggressors switch
  together toward the other rail at one instant: **no timing windows in this version**, so the
  answer is a bound. Each ramp is the slew OpenSTA gives the aggressor's driver on the same
  netlist, SDC and SPEF (`slew_max_rise/fall`, a full-swing ramp of slew / 0.6), the fastest
  point of the aggressor net;
- the other pins of the net load it with their Liberty input capacitance (ours for our cells,
  the kit's for the rest); the glitch at each sequential pin is reduced to **(height, base
  width) by equal peak and equal area** above the quiet level: width = 2 area / height, the
  convention of the tables' `input_noise_width` (a triangle's base); measured with `.measure`
  MAX/MIN and INTEG over the run, which lasts until the pin is back within 2 % of the height;
- **table verdict**: our `noise_immunity_low` (pin held low, rising glitch) or `_high` table of
  the pin, read by `liberty/noise_playback.py` (linear in log width): margin = table height at
  the glitch's width - glitch height; `fail` when not positive. A glitch narrower than the table's
  axis is judged against its first value (safe: curves do not rise with width) and so is a fail
  wider than it, but a pass **wider than the axis** is `beyond table` and left to SPICE: the
  curve may still fall there;
- **SPICE verdict**: the same deck with the receiving cell at transistor level, started from each
  held state that shares the table (the study's held run: `.ic` on every net of the cell, its other
  inputs at their held levels, 5 fF on its output as in the tables): `flip` when the output crosses
  VDD/2 in any of them. Pins within 20 % of their table height or beyond the table, and 20 others
  at random (seeded), get one; the parametric lines all. A **miss** is a table pass with a SPICE
  flip; any miss, or any OpenSTA warning while reading the SPEF, fails the command (exit 1).

Cases. `lines`: `tests/cases/xtalk/xtalk_lines.v` (16 victim lines from `sg13g2_inv_1` drivers
into D, CLK/GATE and RESET_B of the six cells, each with a `sg13g2_buf_4` aggressor), placed by
`tests/cases/xtalk/place.tcl` (drivers and receivers fixed 300 um to 1 mm apart, nothing buffered
or resized) and routed with OpenROAD-flow-scripts for ihp-sg13g2, extracted by OpenRCX with the
platform's `rcx_patterns.rules`, coupling kept (`tests/cases/xtalk/route.sh`, `make xtalk-route`,
NUM_CORES=2, ~3 min); the netlist, SPEF and SDC it wrote are committed in `tests/cases/xtalk/routed/`
(45 KB). `parametric`: one victim beside one aggressor at minimum Metal3 spacing, 50 um to 2 mm,
for every input pin of the cells with tables; R and total C per um from the platform's
`setRC.tcl` (Metal3), the coupling per um from `rcx_patterns.rules` (`Metal 3 OVER 0`, minimum
spacing), the ground the rest. `gcd`: ORFS's own design, routed by the same script with a flat
netlist (`make xtalk-gcd`); its 35 flops are `sg13g2_dfrbpq_1`, which the study characterises
(`wunoise study --cells sg13g2_dfrbpq_1`: held states in `kit/stimulus.py`, logic in the writer).

Measured (`reports/crosstalk.md`, 2026-12-16 20:50 UTC, after issue 17's per-table width axes, on
the six cells' typ Liberty of the study and dfrbpq_1's, 2 workers, load 8): **0 misses** on the
three cases, OpenSTA read every SPEF clean. `lines`: 42 pin-levels, 27 judged by a table (all
pass), 6 beyond the table, 9 without one; 26 SPICE verdicts, no flip; the largest glitch 0.41 V
(sdfrbpq_1 RESET_B held high, 0.39 V at 1.86 ns, margin 0.40 V). `parametric` (1 728 pin-levels
over the seven cells): the glitch grows to 0.71-0.76 V at 2 mm; 17 pin-levels fail by table, all
at 2 mm and none shorter, and 16 of them flip in SPICE at 2 mm and not at 1.4 mm (dlhq_1 GATE held
low, dllrq_1 GATE_N and RESET_B, CLK of the four flops at both levels, their RESET_B and SET_B);
lgcp_1 CLK held low fails by table and does not flip (a false alarm); no D pin flips. `gcd`: 78
victim nets, 175 pin-levels, the largest glitch 47 mV (a D net, 1.35 fF), all pass by table, 20
SPICE verdicts without a flip. Every `beyond table` pin-level (6 and 49) sits on a table immune
(VDD) at every width of its 10-point axis (D, SCD, SCE, lgcp_1 GATE), and SPICE finds no flip on
any of them. The equal-area triangle against the real waveform on 7 pins: the real glitch flips
at 0.995-1.012 times the triangle's height (within 0.5 % optimistic on RESET_B, 1.2 % pessimistic
on GATE and CLK). Cold (18:34 UTC, on the tables before issue 17, 3 workers at load 26-29, no deck
from the cache): lines 43 s, parametric 385 s, gcd 96 s; per victim a table deck is 0.08-0.35 s of
ngspice analysis (1.0-1.3 s wall per task under that load), a SPICE verdict 3.5-7 s per pin over
its 1-4 held states. sg13g2_dfrbpq_1 characterised (`wunoise study --cells sg13g2_dfrbpq_1`, 4 min
truth and 6 min timing on 3 workers before issue 17): playback worst 1.49 %, CLK->Q against the
kit's median 2.1-3.2 %, worst -8.8 %.

CI (`tests/test_ci.py`, on the CI's fresh dlhq_1/dfrbp_2 Liberty; the other cells' pins are "no
table") runs `lines` with a SPICE verdict on every judged pin, and the planted fault `v0:a0=10`
(dlhq_1's GATE line and the aggressor routed beside it, 21.4 fF): held low, its glitch goes from
0.293 V at 0.43 ns (margin +0.551 V, no flip) to 0.749 V at 1.43 ns (margin -0.014 V against the
table's 0.735 V, SPICE flips in both held states). `tests/test_crosstalk.py` checks the reader,
OpenSTA reading the committed and the parametric SPEF clean, the per-length RC, the driver
levels and the verdict logic. Cold, pinned to 2 cores (load 24): the two CI runs 2.1 min,
`tests/test_crosstalk.py` 13 s.
## SRAM bitlines (`wunoise sram`, `make sram`, issue 15)

    wunoise sram --macro RM_IHPSG13_1P_64x64_c2_bm_bist [RM_IHPSG13_1P_1024x32_c2_bm_bist RM_IHPSG13_2P_64x32_c2 ...]
                 [--corner typ slow fast] [--sources wl wr pre_n sel sae wl_other] [--alignments 0.25 0.5 0.75]
                 [--shapes 200] [--widths 8] [--facts-only] [--report reports/sram.md] [--jobs N]
    make sram                        # the two 1P macros and the small 2P macro at typ, slow and fast

The bitline of a kit `sg13g2_sram` macro during a read is the DOMINO paper's dynamic node:
precharged high, discharged through a bitcell's access and pull-down devices, read by the sense
amplifier. `wunoise sram` builds the truth and the three rules for it from the kit's own files
(`wunoise/sram/`, `wunoise/flows/sram.py`), per macro and corner, into
`out/sram/<macro>/<corner>/` (`facts.json`, `curves.csv`, `shapes.csv`, `rules.csv`,
`missed.csv`, `predicted.csv`) and `reports/sram.md`.

**Netlists and circuit facts, by code.** `sram/cdl.py` converts the macro's CDL
(`libs.ref/sg13g2_sram/cdl/`) to ngspice: `M` lines become instances of the kit's model subckts
(nrd/nrs dropped, junctions computed by the model), `lvsres` shorts become 0 V sources, bus names
`A_BLC<3>` become `a_blc_3_`, `VDD!` `vdd_g`; the text goes into the decks (and out/), never into
git. `sram/macro.py` finds, from the device graph of every subckt the macro uses: the bitcell
(a cross-coupled pair and one or more *ports*, each an access NMOS pair on one wordline to its
own bitlines: 6T with one port in 1P, 8T with two in 2P; the first port by name is the read
one), the bitline driver as *slices* (one bitline pair each: precharge PMOS gated by one pin,
mux PMOS to the sense lines gated through an inverter from a select pin, write drivers whose
gates trace back through logic to the write enables; a 1P BLDRV is one slice, the 2P BLDRV both
ports' four columns), the column control holding the read port's slices of one sense amplifier
(their count is the column mux) and the sense amplifier (the NMOS pair gated by the sense lines,
clocked by its tail: SAE), and the rows per bitline by flattening the array with the lvsres
shorts joined. Found: 64x64 — 16 rows, 4:1 mux (the datasheet's "Column Mux: 2" is two address
bits), 256 bitline pairs; 1024x32 — 256 rows, 4:1, 128 pairs; 2P 64x32 and 2P 1024x32 below. **Keepers** (`sram/keepers.py`): on the flattened column control, a device on the
bitline (or the sense line the mux joins it to) gated by a net derived from the bitline through
gates is a keeper. None is: the devices on the bitline are gated by PRE_N, SEL_N (the BLDRV's
inverter of SEL_P), the write-driver nets and the wordlines. The report says so and lists them;
the keeper-aware rule is applied with the netlist's keeper current in evaluation (0 A, so it equals
the dynamic rule) and, as `keeper_nm_precharge`, with the precharge PMOS as the restoring device
(|Vgs| = VDD, |Vds| = NM, the paper's keeper bias), as it would act outside the read window.

**C_BL from the layout** (`sram/capacitance.py`, `wunoise/tools/tcl/sram_column_cap.tcl`). magic
with the kit's magicrc extracts the macro's column cell `*_COLUMN_<rows>` hierarchically with every
capacitance (`cthresh 0`); all capacitances on the bitline nets are summed as to ground (the
supplies, the substrate, the cells' nodes and the neighbours sit still during a read) and divided
by the access devices on them: C_BL per row, times the rows. Per row, because magic did not join
the 256-row column's arrayed blocks into one net (one 208-row net and three 16-row nets per
bitline). A `flatten`ed copy of the column gave ~26x the capacitance of the same nets, so it is
not used. Measured: 64x64 6.55 fF (0.409 fF per row, spread 0.9 % over its 4 bitline nets),
1024x32 101.2 fF (0.395 fF per row, 4.7 %); the wordline wire is 1.79 fF per bitcell crossed.
The junctions are not in C_BL: the deck's devices carry them.

**Read timing from the macro's own chain** (`sram/chain.py`, `sram/timing.py`,
`wunoise/sim/decks/sram_chain.sp`). The whole macro is too large to simulate per read (64x64:
40 242 devices; one transient ran past 10 min and 3 GB; 1024x32: 212 550), so the chain keeps the
macro's top level as the CDL has it — control block, delay chain, row registers, decoders and
wordline drivers, column decoder and drivers — and reduces only the repeated blocks: the column
control of data bit 0 whole; every other column control to its input load (each device gated by
one of its pins, channel shorted to its bulk, equal ones merged) plus its pass-through shorts and
the local clock buffers that drive the lines daisy-chained through all column controls (kept
whole: without them the shared RCLK_B line would see 1/32 of its drivers); the array instance of
the read bitlines with the *selected* column's bitcells whole (every row: column address 0, on
bit 0 of the column decoder's output bus; the run checks that its select is the one that rises,
else an error naming the deck), the other read columns' cells as in the column deck (their
access devices, storage node at its rail and gate at the low rail, merged into one device per
bitline: the mux keeps those bitlines off the sense lines), and every cell not whole its wordline
gate load; C_BL on every bitline, the wordline wire on every wordline; fill/decap subckts (supply
only) dropped. One read of address 0 (A_MEN = A_REN = A_DLY = 1), `uic` (the operating point did
not converge: gmin stepping failed) with the clock edge at 1 ns, 10 ps steps, is simulated once per
macro and corner and cached. The wordline and select that rise, PRE_N and SAE of the read column
control are cut to the read window and thinned to straight pieces within 1 mV; the column deck
replays them. 64x64 typ: clock to wordline 1.68 ns, to SAE 2.30 ns, to data out 2.50 ns
(datasheet 3.11 ns, which includes the wiring the CDL lacks), evaluation window 0.62 ns.
1024x32 typ: 1.97, 3.39 and 3.59 ns (datasheet 4.33 ns), window 1.42 ns.
Cost (2026-12-17, one core pinned, ngspice-45, 821-824 time points at the 10 ps step): 64x64
3 905 device instances (16 whole cells), 97 s of analysis, 111 s wall; 1024x32 10 153 (256 whole
cells; the row decoder's 3 712 and the wordline drivers' 2 048 are now most of it), 436 s of
analysis, 7.9 min wall, 1.07 GB. With every read column whole (64 and 1 024 cells, 4 187 and
14 755 devices) the small chain took 125 s wall and the large did not finish in 60 min.
**Replay check** (2026-12-17, the deck starting in the precharge phase, below): the column deck
with every read-column cell storing 1 (as in the chain) gives the bitline difference at SAE within
+1.7 / +1.6 / +6.7 mV of the chain's on 64x64 at typ / slow / fast (1.0755 V against 1.0738 V at
typ) and -0.2 / -0.2 / +0.1 mV on 1024x32 (0.4093 V against 0.4095 V at typ); the data output's
crossing +11.8 ps (64x64 typ), +18.7 ps (64x64 slow), +18.4 ps (1024x32 slow) from the chain's.
Where the deck's data output already sits at the value read (the sense flip-flop's state from the
operating point: 64x64 fast, 1024x32 typ and fast) there is no crossing to compare; the truth
decks' read crosses +7.2 ps (64x64 fast) and +11.5 ps (1024x32 typ) from the chain's there.
tests/test_sram.py bounds them at 8 mV and 30 ps. The chain's reduction to the selected column
moved the small macro's figures by less than a millivolt and a picosecond (old chain against
new: clock to wordline +0.25 ps, to SAE and data out < 0.01 ps, the chain's difference at SAE
-0.51 mV).

**The column deck** (`sram/column.py`, `wunoise/sim/decks/sram_column.sp`): the sense amplifier's
`mux` bitline pairs, each with C_BL, the sense amplifier and the data-output buffer. In the read
column (and in source (d)'s decks the unselected column whose select it glitches) the read row
(rows-1) and the victim row (rows-2) are the kit's bitcell whole and the BLDRV is whole; the other
rows' cells, which hold their value with their wordline at 0 throughout, are their access devices
with the storage node at its rail (the bitline's junction and leakage load), merged into one
device per side (m = rows-2); the other columns are their precharge and mux devices (mux off).
Measured on a 1 ns write-enable deck: 24 s of analysis with every cell whole, 8.9 s so, the same
verdict. The read cell stores 1; every other cell stores 0 (the worst case: each leaks from, or
when its wordline glitches pulls down, the bitline the read keeps high). Stored values are set by
`.ic` and checked before the glitch (an error naming the deck if a watched cell does not hold it).
A glitch-free read must return 1.
**The deck's start.** The column deck starts `LEAD_S` (0.2 ns) before the earlier of the
precharge's release (PRE_N crossing VDD/2) and the wordline's rise, with its initial operating
point at the replayed signals' values there; the run checks that PRE_N is below 0.1 VDD at that
instant (else an error naming the chain's deck). PRE_N rises 92-322 ps before the wordline; until
2026-12-17 the deck started 0.2 ns before the wordline, so at 1024x32 slow the precharge was off
at t = 0, the operating point was a bitline discharged by the 254 held rows' leakage at 125 C
(BLC 0.047 V), and the glitch-free read returned 0. Started in the precharge phase, the replay
errors went from -16.1, -6.1, +6.7, -2.8, +0.0 mV to +1.7, +1.6, +6.7, -0.2, +0.1 mV, and 1024x32
slow reads right (-0.2 mV). Every figure below is from decks started so. Other signals still move
near t = 0 (64x64 typ: SEL_P at 1.105 V, moving 32 ps later; SAE falling from VDD 82 ps later): the
replay check is what says the start is close enough. **The static levels depend on the deck's
span**: a level held from t = 0 covers part of the precharge phase and, with a longer lead, the
clock edge and the previous cycle's end, so it is not a DC quantity. Measured on 64x64 typ with
`LEAD_S` 0.052 (the old start) / 0.2 / 0.4 / 0.8 / 1.6 ns: (a) wordline 0.878 / 0.975 / 0.979 /
0.912 / 0.979 V, (b) write enable 0.616 / 0.616 / 0.621 / 0.624 V (1.6 ns not run), (d) select
0.720 / 0.737 / 0.741 / 0.712 / 0.739 V, (e) SAE 0.567 V / none / none / none / 0.582 V: the DC
rule's thresholds carry that spread (0.1 V on the wordline). The glitch curves were not measured
against the lead.

**Sources** (`sram/truth.py`): (a) `wl` the victim row's wordline (the next row, same column);
(b) `wr` the write enable that pulls the high bitline low (WR_ZERO when reading 1), during the
read; (c) `pre_n` PRE_N low-going in evaluation; (d) `sel` SEL_P of an unselected column (its
BLDRV's inverter makes SEL_N); (e) `sae` the sense clock before its edge. Each is a triangle of
base width w (log grid from 10 ps to max(1 ns, 5 x the evaluation window)) and height h from the
signal's level toward the other rail, added in series to the replayed signal, its peak at an
alignment within [wordline rise, SAE rise] (0.25, 0.5, 0.75; a triangle that would start before
the deck is cut at t = 0). **True violations**, recorded separately: the data output ends wrong
(`wrong_read`), or a cell of the read or victim row in any modelled column ends flipped
(`cell_flip`). Curves: the project's bracketed bisection (noise/bisection.py) to 1 mV per width,
widest first, per source and alignment; the worst alignment (lowest curve) gets the 200
evaluation shapes (noise/sampling.py: half +-20 % around the curve, half uniform).

**Rules** (`sram/rules.py`, noise/rules.py's formulas and scores): per source, the device the
glitch turns on to move a bitline (a: the access NMOS; b: the BLDRV's write pull-down; c: the
precharge PMOS; d: the mux PMOS), its vth and gm from the project's device sweep (mos_iv.sp, its
CDL geometry); C_d the bitline's capacitance in evaluation, AC in the column deck
(`sram_node_ac.sp`: wire, junctions, mux, sense-amplifier gates); NM the glitch-free read's
bitline difference at SAE; DC the static level of the source that fails the read or flips a cell,
bisected with the level held over the whole read. The glitch on b and d reaches the device through
the BLDRV's logic; the rules treat it as on the device's gate (what a screening rule knows). The
sense clock (e) moves no bitline: its dynamic rules have no node and flag nothing.

**Outputs and what was run.** `reports/sram.md` (made by `make sram` on a clean clone; it gathers
every macro and corner under `out/sram/`): per macro the circuit facts, keepers, C_BL and its
method, the chain's timing and the replay check, thresholds at three widths per source at the
worst alignment with the static level, every alignment's curve, the Table-1-shaped rules summary
with the devices' parameters, and the figures `reports/figures/sram_curves_<macro>_<corner>.png`
(curves, shapes, rules' critical heights) and `sram_<macro>_<corner>.png` (histograms of each
rule's critical height minus the bisected one per width).
Measured 2026-12-17 by `make sram JOBS=2` on two pinned cores (`taskset -c 6,7`, ngspice-45, the
machine at load 8-19), both macros at typ, slow and fast, five sources x three alignments x 6
widths plus 200 shapes per source: 2 h 07 min wall in all. Runs (ngspice analysis; the chain's
own): 64x64 typ 1 375 (1 615 s; 65 s), slow 1 387 (2 316 s; 86 s), fast 1 374 (2 056 s; 161 s);
1024x32 typ 1 328 (1 274 s; 231 s), slow 1 301 (1 379 s; 264 s), fast 1 368 (1 386 s; 305 s).

Findings on RM_IHPSG13_1P_64x64 (16 rows; C_d 26.8 fF; the read builds 1.076 V of bitline
difference by SAE at typ, 0.909 V at slow, 1.236 V at fast): only glitches as wide as the read
window fail it. At the worst alignment, thresholds at the three widest widths (typ 0.31 / 0.98 /
3.09 ns; slow 0.42 / 1.44 / 5.0 ns; fast 0.25 / 0.71 / 2.08 ns) and the static level:
- typ: (a) wordline immune / immune / 1.162 V (static 0.975 V; no violation among its 200
  shapes), (b) write enable 1.033 / 0.792 / 0.695 V (static 0.616 V; 58 wrong reads, 57 with a
  flipped cell), (d) unselected select -, -, 0.871 V (static 0.737 V; 10 wrong reads), (e) SAE -,
  -, 0.675 V (no static level; 9 wrong reads), (c) PRE_N immune within the rail;
- slow (1.08 V, 125 C): (a) -, -, 1.057 V (static 0.766 V; none), (b) 0.987 / 0.727 / 0.628 V
  (static 0.552 V; 56, 52), (d) -, -, 0.772 V (no static level; 10), (e) -, -, 0.786 V (static
  0.704 V; 8), (c) immune;
- fast (1.32 V, -55 C): (a) -, -, 1.277 V (static 1.085 V; none), (b) 1.072 / 0.856 / 0.766 V
  (static 0.690 V; 57, 57), (d) -, -, 1.007 V (static 0.861 V; 7), (e) -, -, 1.132 V (no static
  level; 2), (c) immune.
Rules: the DC and dynamic rules miss no true violation of (a)-(d) except the DC rule at slow on
(d) (no static level: all 10); on (e) the dynamic rules flag nothing (no bitline moves) and miss
every one (9, 8, 2), and the DC rule misses them where (e) has no static level (typ, fast); the
precharge-as-keeper rule misses (d)'s and (e)'s at every corner. The slow figures published
before the deck's start was fixed ((a) 0.426 V at 5 ns, static 0.291 V, 84 wrong reads) were
the defect's: that deck started with PRE_N at 0.86 V, the precharge half off.

Findings on RM_IHPSG13_1P_1024x32 (256 rows; C_BL 101.2 fF, C_d 183.5 fF; the read builds only
0.409 V of bitline difference by SAE at typ, 0.338 V at slow, 0.469 V at fast, over a 1.42 /
2.28 / 0.95 ns window): again only glitches as wide as the window fail it. Thresholds at the
worst alignment (typ 0.51 / 1.91 / 7.10 ns; slow 0.68 / 2.79 / 11.4 ns; fast 0.40 / 1.38 / 4.74 ns):
- typ: (a) -, -, 1.191 V (static 1.030 V; none), (b) 0.912 / 0.731 / 0.663 V (static 0.616 V;
  58, 56), (d) immune at every width (no static level; 1 wrong read among the shapes, between the
  grid's widths), (e) -, -, 0.819 V (static 0.581 V; 8), (c) immune;
- slow: (a) immune at every width (static 0.890 V; none), (b) 0.870 / 0.670 / 0.597 V (static
  0.552 V; 59, 56), (d) -, -, 0.809 V (no static level; 1), (e) -, -, 0.714 V (static 0.530 V;
  9), (c) immune;
- fast: (a) -, -, 1.304 V (static 1.133 V; none), (b) 0.958 / 0.798 / 0.735 V (static 0.687 V;
  58, 57), (d) -, -, 1.118 V (static 0.782 V; 2), (e) -, -, 0.908 V (static 0.992 V, above the
  4.74 ns glitch's: a level held through the read lets the flip-flop decide right; 1), (c) immune.
Rules: DC %con on (b) 134.5 / 133.9 / 129.3 % (typ / slow / fast), dynamic 125.9 / 118.6 / 136.2
%; neither misses a true violation of (b); the DC rule misses (d)'s one at typ and slow (no static
level) and (e)'s one at fast; the dynamic rules miss every (e) violation. The typ figures
published before the fix ((a) 0.763 V, 11 wrong reads) were the defect's too (PRE_N at 0.62 V at
t = 0).

**Dual-port macros (2P).** The same pass runs on a 2P macro (`--macro RM_IHPSG13_2P_64x32_c2`);
nothing in it is a 2P table. Found by code in its CDL: the bitcell `*_2P_BITKIT_CELL` is an 8T
cell, one cross-coupled pair (pull-down W 0.6 um against the 1P cell's 0.3 um, pull-up 0.15 um)
and **two ports**, each an access pair (W/L 0.30/0.13 um) on its own wordline (A_LWL/A_RWL,
B_LWL/B_RWL) to its own bitlines; one BLDRV `*_2P_BLDRV` per column control holds **8 slices**,
both ports' four columns (precharge gated by A_PRE_N / B_PRE_N, mux through an inverter from
A_SEL_P<k> / B_SEL_P<k>, write enables A_WR_ONE/A_WR_ZERO and B_...: the column select gates
them inside the BLDRV); the column control `*_2P_COLCTRL2` has one sense amplifier per port.
The read port is A (the first by name); `macro_facts` checks through the flattened array that
each port-B slice reaches the same cells as the port-A slice it is paired with (a wrong pairing
is refused, tests/test_sram.py). 64x32: **16 rows**, a **4:1 mux**, 128 bitline pairs per port;
**no keeper** (the bitline's devices are gated by A_PRE_N, A_SEL_N, the write-driver nets and the
wordline). 2P 1024x32 (`--facts-only`): 256 rows, 4:1, 128 pairs, no keeper. **C_BL** (magic, the
`RM_IHPSG13_2P_COLUMN_16` cell, per port): port A 9.10 fF (0.569 fF per row), port B 9.52 fF, the
wordline 2.74 fF per bitcell; the 2P column is asymmetric, A_BLT 10.32 / A_BLC 7.88 fF (B_BLT 8.18
/ B_BLC 10.86; spread 28.9 % over port A's nets, 1P 0.9 %): the decks put each port's mean on both
its bitlines; with the two sides' own values the glitch-free read's difference at SAE moves from
1.3058 to 1.3227 V (+16.8 mV, one run, typ). 1024x32: A 141.6 fF (0.553 fF per row), B 148.3 fF.
**Port B in the read** is idle (B_MEN = 0, B_DLY = 1 as the datasheet requires): the chain keeps
its half of the read column control whole and checks that its PRE_N stays low (measured 0.0 mV:
its precharge is on throughout); the column deck holds it so, port B's bitlines carry their C_BL
and the held rows' port-B access devices, its selects and write enables sit at 0 and its sense
lines at VDD (only its mux devices, off, end there). **Source (f) `wl_other`**, only on a
multi-port bitcell: port B's wordline of the read row, a triangle from 0 V up (with port A's
read, the read cell's low node NC gets a second access device from a precharged bitline:
the two-port same-row access); its rules use port B's access device on NC against the read
bitline's C_d and NM. The chain (5 486 device instances, the selected column's 16 cells whole)
and the column deck's replay check: 2P 64x32 typ, clock to wordline 2.080 ns, to SAE 2.697 ns,
to data out 2.900 ns (window 0.617 ns); replay **+0.5 mV** of a 1.304 V difference at SAE and
**+11.5 ps** on the data output. The difference exceeds VDD because BLT sits at 1.41 V at SAE:
as PRE_N releases, SAE falls and the sense flip-flop's reset kicks the floating bitlines (and
its sense lines) 0.21 V above VDD, in the chain as in the deck (the 1P 64x64 deck: BLT 1.42 V).
Findings at typ (6 widths, three alignments, 200 shapes per source: 1 573 runs, 3 113 s of
analysis, 63.2 min wall on one core with the chain): (a) wordline 1.168 V at 3.09 ns (static
1.000 V; the 1P 64x64 at the same corner: 1.162 and 0.975 V),
(b) write enable 1.038 V at 0.31 ns, 0.794 V at 0.98 ns, 0.695 V at 3.09 ns (static 0.616 V; 58
wrong reads, all with a flipped cell, of 200), (d) unselected select 0.905 V at 3.09 ns (static
0.773 V; 6 wrong reads), (c) PRE_N, (e) SAE and (f) port B's wordline immune within the rail at
every width and statically. With port B's wordline held at VDD through the whole read (its
precharge on: the harshest same-row access) the read still returns 1 and no cell flips, but the
difference at SAE falls from 1.306 to 0.980 V (-25 %): the second access device on NC (NC rose to
~0.19 V against ~0.10 V, one waveform run) slows port A's read. Rules: DC and dynamic miss no
true violation; %con DC 150 (b), 983 (d), dynamic 134.5 (b), 483 (d); the precharge-as-keeper
rule misses (d)'s 6. At slow (1.08 V, 125 C; the same plan: 1 585 runs, 3 237 s of analysis,
65.8 min wall on one core with the chain): clock to wordline 4.012 ns, to SAE 5.008 ns, to data out
5.336 ns (window 0.996 ns), difference at SAE 1.129 V, replay -0.5 mV and +18.3 ps; (a) 1.067 V at
4.98 ns (static 0.753 V; the 1P 64x64 at slow: 1.057 V at 5.0 ns and 0.766 V, neither with a
violation among its shapes), (b) 0.987 V at 0.42 ns, 0.727 V at 1.44 ns, 0.628 V at 4.98 ns
(static 0.551 V; 56 wrong reads, 52 with a flipped cell), (d) 0.796 V (static 0.583 V; 8 wrong
reads), (e) SAE 1.047 V at 4.98 ns (static 0.758 V; no violation among its 200 shapes), (c) and
(f) immune within the rail and statically; port B's wordline at VDD through the read lowers the
difference at SAE from 1.129 to 0.824 V (-27 %). Rules: DC and dynamic miss none; %con DC 161 (b),
1175 (d), dynamic 136 (b), 300 (d); the DC rule flags 58 of (e)'s shapes, none a violation; the
precharge-as-keeper rule misses (d)'s 8. At fast (1.32 V, -55 C; 200 shapes per source: the curves and 100 shapes on
one core, 38.9 min, then the set of 200 on three, 1 200 runs, 2 326 s of analysis, 15.7 min):
clock to wordline 1.095 ns, to SAE 1.509 ns, to data out 1.645 ns (window 0.414 ns), difference
at SAE 1.454 V, replay +6.0 mV (the replay's data output did not cross: it already sat at the
value read); (a) 1.279 V at 2.07 ns (static 1.095 V), (b) 1.077 V at 0.25 ns, 0.767 V at 2.07 ns
(static 0.687 V; 57 wrong reads, each with a flipped cell, of 200), (d) 1.062 V (static 0.909 V;
6 wrong reads), (e) SAE 1.138 V at 0.71 ns and 0.962 V at 2.07 ns with no static level (52 wrong
reads: every rule misses all 52, as every rule misses the 1P 64x64's 2 at fast), (c) and (f)
immune; port B's wordline at VDD lowers the difference at SAE from 1.459 to 1.107 V. Rules: DC
and dynamic miss none of (a)-(d); %con DC 152.6 (b), 900 (d), dynamic 152.6 (b), 733 (d).
**Sense clock (e), 1P and 2P alike:** the sense amplifier is a flip-flop
(RSC_IHPSG13_DFPQD_MSAFFX2) whose output holds the previous decision through its reset; the
column deck's operating point gives it the value being read (data out 1.2 V at t = 0, seen on the
1P 64x64 and 2P 64x32 typ decks), so a glitch that only stops SAE's reset cannot return a wrong
read; the worse case, a previous read of the opposite value, is not modelled (UNMET.md).

**CI** (`tests/test_sram.py`): the facts of the two 1P macros and the 2P 64x32 from their CDL (rows, mux, the bitline's
devices, no keeper), an unknown macro as one line, C_BL per row of the two macros within 5 % of
each other (the same bitcell layout), the chain's array for both macros and both stored values
(the selected column's cells whole and on its bitlines only, the other read columns one held
device per bitline with m = rows at the stored value's rail; no simulation, 13 s on one core),
the 2P macro's facts (two ports, eight BLDRV slices, the idle port's precharge), a planted wrong
pairing of its ports' slices refused, its column deck (one whole BLDRV, port B's bitlines and
precharge, source (f) on the read row only; (f) on a 1P macro one line), its chain array with
both ports' C_BL and its per-port C_BL from magic (no simulation, ~10 s on one core),
and the sample: the small macro's chain and replay check
(8 mV, 30 ps), source (a) at alignment 0.5 on 5 widths with 200 shapes, the curve (finite at the
widest width, not rising as the width falls), the rules (the dynamic rule flags at least the
true violations' count; keeper_nm equals dynamic_nm without a keeper), the report, and the
planted fault: C_BL / 10 in the column deck moves the threshold of the widest glitch (3.09 ns)
from 1.1619 V to 1.1133 V, -49 mV against a 5 mV tolerance (1 mV bisection, 0.6 mV step;
2026-12-17, the deck started in the precharge phase; it was 1.1326 to 1.0887 V before).
The rules are judged where the truth is bisected (each rule's critical height at or below it:
wl at 3.09 ns, DC 0.975 V and dynamic 0.608 V against 1.1619 V) and by their misses: of the 200
shapes over the plane at most one is a violation on a 16-row bitline (only glitches wider than
the read window fail it; 0 with the chain of 2026-12-16, 1 with the selected-column chain), so
%con says little there. Cost, measured 2026-12-16: the cold sample took
49.8 min with `taskset -c 0,1` while the 8-core machine ran at load 25-29 (238 column-deck runs,
2 466 s of ngspice analysis, the chain included): over the 6-8 min budget, UNMET.md.
`WUNOISE_SRAM_OUT=<folder>` reuses an earlier sample's folder and cache (as `WUNOISE_CI_OUT`).

## SRAM macro pins (`wunoise sram-pins`, `make sram-pins`, issue 15 item 7)

    wunoise sram-pins [--macro RM_IHPSG13_1P_64x64_c2_bm_bist] [--corner typ] [--pins A_CLK A_MEN A_REN A_WEN]
                      [--widths 8] [--report reports/sram_pins.md] [--jobs N]
    make sram-pins                   # the small macro at typ, slow and fast

Glitches on the macro's own control pins, written as Liberty noise_immunity groups on those pins
(`wunoise/sram/pins.py`, `pin_truth.py`, `wunoise/liberty/macro.py`, `wunoise/flows/sram_pins.py`),
into `out/sram_pins/<macro>/<corner>/` (`curves.csv`, `alignments.csv`, `agreement.csv`,
`setup.csv`, `facts.json`, `<macro>_wunoise_<corner>.lib`) and `reports/sram_pins.md`.

**Which pins can hurt, from the netlist.** The control block is the instance on A_CLK (`*_CTRL`).
A_CLK passes a mux and a delay cell (ck_dly) into a latch clock gate (`CGATEPX4`, transparent while
its clock is low) whose enable is (A_REN | A_WEN) & A_MEN, giving ACLK_N; ACLK_N clocks the
address registers and a toggle flop (PULSE_O) whose output runs through the delay loop (DLYH,
the A_DLY mux, DLYL) back to an XOR: the access pulse ECLK, and RCLK/WCLK, the pulse gated by
A_REN/A_WEN captured in flops on the inverted ck_dly. A_WEN & A_MEN also gate the data clock
DCLK through a second clock gate on the undelayed clock. So A_MEN, A_REN and A_WEN are used only
through clock-gate latches and flops: sampled at the rising edge, never combinationally during
the access (measured too: in every sampled state's setup bisection a change 0.6 ns after the
edge, or any later than 0.18 ns, leaves the access clocks as they were). Any ACLK_N edge that
toggles PULSE_O starts a full access whatever the width of the glitch that made it. A_DLY
(the delay mux, combinational in the access pulse's path) and the address and data pins were not
studied.

**Held states** (`pins.STATES`; every read-column cell stores 1, A_DIN 0, every bit-mask pin on,
address 0, A_DLY = 1, BIST off; `noise_immunity_low`: the pin held low, a rising glitch):
A_CLK held low between accesses with a read enabled (a rising glitch clocks a spurious read) or a
write enabled (a spurious write); A_CLK held high in a read (a falling glitch during the access,
its peak at the edge + 0.25/0.5/0.75 x clock-to-A_DOUT, toggles the pulse again: a second
access); A_MEN and A_REN held low with the other enables set for a read (a rising glitch at the
edge: a spurious read) and held high in a read (a falling glitch: the read is missed); A_WEN held
low in a read (the read also writes A_DIN) and held high in a write (the write is missed). For the
sampled pins the glitch's peak is aligned to the *sampling instant* the setup bisection finds
(below) and offset by -50, 0, +50 ps; the worst offset (lowest height at the first width from
0.1 ns where one is not immune) gets the curve.

**Two decks, both `uic` like the read chain** (`wunoise/sim/decks/sram_pins.sp`). From `uic` the
toggle flop and the delay loop run one pulse before they settle (ECLK low, RCLK and WCLK high),
and its end sets each corner's instants (`pins.TIMING`, measured on the control deck held idle:
ECLK rises at 1.696 ns typ, 2.669 ns slow, 1.129 ns fast; every one of the deck's 890 nodes is
within 100 mV of its settled value from 1.706 / 2.689 / 1.129 ns). typ and fast: the clock edge
at 4.0 ns (the widest glitch from 2.0 ns), no probe may cross VDD/2 from 1.9 ns to the first
glitch. slow: the edge at 5.0 ns, checked from 2.8 ns; with typ's instants the slow run stopped at
once (`glitch-free idle: ECLK/RCLK/WCLK rose (1, 0, 0) times`: the widest glitch's trace began at
2.0 ns, before the pulse's end). Each run goes on past the glitch and the edge by the access
pulse's end (ECLK falls 1.20 / 1.89 / 0.80 ns after the edge and rises 0.84 / 1.34 / 0.56 ns later,
typ / slow / fast) and clock to A_DOUT (2.50 / 3.96 / 1.68 ns, reports/sram.md) with room: control
2.5 ns and chain 3.5 ns at typ and fast, 3.75 and 5.0 ns at slow. An unsettled probe, or a sampled
pin's widest glitch starting before the checked instant, is an error naming the deck:
- the **chain**: the read chain's netlist (README "SRAM bitlines": the whole control chain,
  the selected column's cells whole, bit 0's column control whole) with 5 fF on A_DOUT[0], the
  sense amplifier's output latch and A_DOUT[0] set by `.ic` to the value a read of the other data
  returned (so a read shows). Its **truth**: A_DOUT[0] crosses VDD/2 differently from the glitch-free
  run or ends elsewhere (`wrong_out`), or a whole cell ends differently (`cell_flip`); separately the
  wordlines' rising crossings less the glitch-free run's (`access`: +1 a spurious access, -1 a
  missed one). 3 905 device instances, 45-60 s of analysis per run at 64x64 typ.
- the **control deck**: the control block and its delay loop whole, every other top-level instance
  the gate load it puts on the nets they drive, merged over the macro into one device per net and
  kind (334 device instances; per instance, as the chain's input loads, it was 2 951 and 20 s a run:
  the 64 column controls' loads); ~4 s a run. Its verdict: ECLK, RCLK or WCLK crosses VDD/2
  differently from the glitch-free run or ends elsewhere (the access the control issues differs).
Each state's glitch-free run is checked first (idle: no access; read: one wordline, A_DOUT ends at
the read value from the other one; write: the addressed cell flips), else an error naming its deck.

**Truth by bisection** (`pin_truth.curve`: noise/bisection.py's `widest_first`/`search_height`,
1 mV) per width on a log grid from 20 ps to 4 ns (8 widths), triangular glitches from the held
level toward the other rail, on the control deck; the chain is run at the control deck's answer
h and h - 1 mV on a few points (`CHECKS` in flows/sram_pins.py; the same two verdicts put its
threshold in the same 1 mV bracket, else it is bisected).

**Liberty** (`liberty/macro.py`): from the shipped macro Liberty we read the units, thresholds,
nominal PVT, operating conditions, bus types and every pin's direction and clock flag; no table.
The noise tables are the lowest height over a pin's held states per width (as the cells'), at one
load point (the 5 fF on A_DOUT[0]). They sit in timing groups of our own scalar arcs: A_CLK's in
the A_DOUT bus's `rising_edge` arc from A_CLK (cell_rise/cell_fall and the transitions between
the header's 30/70 % slew thresholds, from the chain's glitch-free reads of 1 and of 0: the
chain with every cell storing 0 is the second), the enables' in a `setup_rising` arc to A_CLK
whose rise/fall_constraint are the control deck's setup times (the least time before the edge, 50
% to 50 % with 50 ps ramps, at which the control still issues the new value's access, bisected to
2 ps). OpenSTA needs a table model in a timing group (warning 1311 on noise tables alone) and the
transitions on a delay arc (1210), measured. `liberty/checks.read_tables` now reads bus groups too,
so the noise tables on A_DOUT are held to noise_limits like the cells'.

**Measured** (2026-12-17, RM_IHPSG13_1P_64x64_c2_bm_bist at typ, 1.2 V, 25 C, ngspice-45, one
pinned core of the shared 8-core machine at load 12-20; `reports/sram_pins.md`, the curves figure
`reports/figures/sram_pins_RM_IHPSG13_1P_64x64_c2_bm_bist_typ.png`). Thresholds at the worst
alignment, V, at 0.41 / 0.88 / 4 ns base width (the control deck; all eight widths in the report):

| pin | held state | table | 0.41 ns | 0.88 ns | 4 ns | chain's truth there |
|---|---|---|---|---|---|---|
| A_CLK | low, read enabled | noise_immunity_low | 1.180 | 0.897 | 0.714 | A_DOUT switches (a spurious read), 0.0 mV from the control deck at 0.88 and 4 ns |
| A_CLK | low, write enabled | noise_immunity_low | 1.190 | 0.899 | 0.714 | (a spurious write; not run in the chain) |
| A_CLK | high in a read (a = 0.5) | noise_immunity_high | immune | 0.883 | (1.88 ns: 0.753) | a second access (+1 wordline) at the control deck's height, but A_DOUT and the cells unchanged up to the rail at 0.88 ns |
| A_MEN | low (a spurious read) | noise_immunity_low | 1.061 | 0.871 | 0.724 | |
| A_MEN | high in a read (missed) | noise_immunity_high | 1.139 | 0.918 | 0.721 | A_DOUT stays wrong (no wordline), the chain 0.9169 V: -0.9 mV |
| A_REN | low (a spurious read) | noise_immunity_low | 1.057 | 0.870 | 0.724 | |
| A_REN | high in a read (missed) | noise_immunity_high | 1.084 | 0.867 | 0.705 | |
| A_WEN | low in a read (writes) | noise_immunity_low | 1.052 | 0.886 | 0.735 | the cell flips and A_DOUT returns it, 0.0 mV (the data and mask registers loaded) |
| A_WEN | high in a write (missed) | noise_immunity_high | 1.102 | 0.872 | 0.707 | |

Every pin is immune within the rail up to 194 ps: the clock passes a mux and a delay cell before
the clock gate (a full-rail 376 ps triangle on A_CLK does not move ACLK_N), and the enables are
captured through the same delayed clock. The violation: on A_CLK held low, ECLK/RCLK (or WCLK)
pulse once more, a full access (the toggle flop), and A_DOUT switches to the stored value (the
chain: `wrong_out`, wordline rises +1); on A_MEN held high the read's access is lost (wordline -1)
and A_DOUT keeps the other value. **The control deck against the chain**: within 1 mV where the
chain's truth follows the access the control deck judges (A_CLK held low at 0.88 and 4 ns: 0.0
mV; A_WEN held low in a read at 0.88 ns: 0.0 mV, the cell flips; A_MEN held high at 0.88 ns:
-0.9 mV, the chain lower); so the stated tolerance is the 1 mV bisection step. A_WEN's write takes
its data and mask from registers clocked by DCLK, whose clock gate samples at the undelayed edge,
~175 ps before the flops that make WCLK: a glitch at the WCLK flops' instant writes what those
registers held before. So that state's chain runs start with them holding A_DIN and the mask on, as
an earlier write left them (`PinState.loaded`, `.ic` on their slave latches); measured first with
what `uic` settled them to, no cell flipped up to the rail at 0.88 ns (the write changed nothing).
Where the changed access is harmless for the held data the control deck's heights are a bound,
not the truth: A_CLK held high (a second read of the same word returns the same value: wordline +1
at the control deck's height, no A_DOUT change up to the rail at 0.88 ns); with the address
changed after the hold time it would read another word (not simulated: every read-column cell
stores the same value). The Liberty writes the control deck's heights there, its comment says so.
Setup times (the control deck's capture, ps, rise/fall): A_MEN -60/+43, A_REN -70/-182, A_WEN
-178/-176 (the kit's shipped setup tables at their smallest slews are 0.2-0.5 ns larger: they are
sign-off numbers, ours only host the noise tables). Clock to A_DOUT[0] (5 fF): rise 2.493 ns, fall
2.430 ns; transitions (30-70 %) 17.7 and 13.9 ps. OpenSTA reads the Liberty clean
(`check-liberty: ok`); the sample is `samples/RM_IHPSG13_1P_64x64_c2_bm_bist_wunoise_typ.lib`.
Cost: the control deck 829 decks (3 358 s of ngspice analysis), 51.4 min wall; the chain 25 decks
(1 665 s), ~35 min wall (about 60-80 s a run, load 12-20), plus the earlier A_WEN runs without the
loaded registers (5 decks); all on one core.
Not run: the large macro, A_DLY, the address, data and bit-mask pins, the BIST pins; the
alignment sweeps ran at one width. A_MEN held high was lowest at the sweep's +50 ps end
(1.139 V at 0.41 ns); measured after, at that width: +25 ps 1.141 V, +75, +100 and +150 ps immune.

**Measured at slow** (2026-12-17, the same macro at 1.08 V, 125 C, `mos_ss`, ngspice-45, two
pinned cores of the shared machine; `reports/sram_pins_slow.md`, its figure
`reports/figures/sram_pins_RM_IHPSG13_1P_64x64_c2_bm_bist_slow.png`, the sample
`samples/RM_IHPSG13_1P_64x64_c2_bm_bist_wunoise_slow.lib`; the edge at 5.0 ns, `pins.TIMING`):

| pin | held state | table | 0.41 ns | 0.88 ns | 4 ns | chain's truth there |
|---|---|---|---|---|---|---|
| A_CLK | low, read enabled | noise_immunity_low | immune | 0.961 | 0.691 | A_DOUT switches (a spurious read), 0.0 mV from the control deck at 0.88 and 4 ns |
| A_CLK | low, write enabled | noise_immunity_low | immune | 0.965 | 0.692 | (not run in the chain) |
| A_CLK | high in a read (a = 0.5) | noise_immunity_high | immune | 0.943 | (1.88 ns: 0.754) | a second access (+1 wordline) at the control deck's height, A_DOUT and the cells unchanged up to the rail at 0.88 ns |
| A_MEN | low (a = -50 ps) | noise_immunity_low | immune | 0.905 | 0.706 | |
| A_MEN | high in a read (a = 0) | noise_immunity_high | immune | 0.913 | 0.687 | A_DOUT stays wrong (no wordline), 0.0 mV |
| A_REN | low (a = -50 ps) | noise_immunity_low | immune | 0.902 | 0.706 | |
| A_REN | high in a read (a = -50 ps) | noise_immunity_high | immune | 0.893 | 0.674 | |
| A_WEN | low in a read (a = -50 ps) | noise_immunity_low | immune | 0.899 | 0.705 | the cell flips and A_DOUT returns it, 0.0 mV (registers loaded) |
| A_WEN | high in a write (a = -50 ps) | noise_immunity_high | immune | 0.903 | 0.677 | |

Every pin is immune within the rail up to 0.41 ns at slow (typ: up to 194 ps), 0.89-0.97 V at
0.88 ns, and 18-34 mV lower than typ at 4 ns (0.67-0.71 V against 0.71-0.74 V, at a 0.12 V lower
rail; why was not measured). The violations are typ's, and the chain agrees to 0.0 mV on the four checks where its truth follows the
access (A_CLK held high: a bound again, as at typ). Setup times (ps, rise/fall): A_MEN -101/+56,
A_REN -118/-305, A_WEN -288/-295; A_MEN's +56 ps puts its widest glitch's start at 2.92 ns, after
the checked 2.8 ns. Clock to A_DOUT[0] (5 fF): rise 3.968 ns, fall 3.866 ns; transitions 26.8 and
21.3 ps. OpenSTA reads the Liberty clean. Cost: the control deck 768 decks (4 071 s of analysis), the
chain 15 decks (1 475 s, ~100 s a run); about 61 min wall on two cores (06:01-07:02 UTC), one run
stopped after its control stage for the verdict fix below and rerun from the cache (5.4 min), the
chain decks shared with a second process on the same cache. Found on the way: a glitched run and
its reference were traced from the glitch's start, and at slow the 0.194 ns glitch on A_CLK held
high starts inside ECLK's fall (the glitch's PWL corner adds a time point there that the reference
lacks), so the fall counted in one run only and 1 mV "flipped"; both are now traced from the
checked settled instant (the runs are the same before the glitch), which changed no other slow
curve. The same fault stopped the fast run's Liberty (A_CLK held high, a 91 ps glitch starting 7
ps before the read's own ECLK fall: 0.6 mV "flipped", a table rising with width); there each
probe is now also read at the span's ends by interpolation (`pins.trace`). With both, typ, slow
and fast each reproduce their committed report and sample Liberty from the cache (2026-12-17,
17 s each: no verdict changed but those two).

**Measured at fast** (2026-12-17, 1.32 V, -55 C, `mos_ff`, ngspice-45, three jobs on the shared
machine, 49 min; `reports/sram_pins_fast.md`, its figure, the sample
`samples/RM_IHPSG13_1P_64x64_c2_bm_bist_wunoise_fast.lib`; typ's instants): thresholds, V, at 0.41 /
0.88 / 4 ns: A_CLK held low with a read 1.066 / 0.886 / 0.752 (the chain 0.0 mV at 0.88 and 4 ns,
A_DOUT switches), with a write 1.069 / 0.887 / 0.753; A_CLK held high in a read (a = 0.5) 1.054 /
0.854 (a bound, the chain immune to the rail, as at typ); A_MEN low (a = -50 ps) 1.007 / 0.866 /
0.757, high in a read 1.008 / 0.854 / 0.733 (the chain 0.0 mV, the read missed); A_REN low 1.006 /
0.866 / 0.757, high 0.987 / 0.849 / 0.730; A_WEN low in a read 1.004 / 0.881 / 0.767, and 1.318 V at
0.194 ns, the only pin-state at any corner not immune there (the chain 0.0 mV at 0.88 ns, the cell
flips); A_WEN high in a write 0.998 / 0.853 / 0.732. Setup times (ps, rise/fall): A_MEN -36/+21,
A_REN -43/-125, A_WEN -117/-122. OpenSTA reads the Liberty clean. Cost: the control deck 831 decks
(3 521 s of analysis), the chain 17 decks (1 189 s).

**CI** (`tests/test_sram_pins.py`, ~1.5 min on one loaded core): the control block, its delay loop
and the clock gate found by code; the Liberty written from the committed curves and host-arc
numbers (`tests/cases/sram_pins/`, this run's) read clean by OpenSTA with every noise table where
it belongs and no shipped table or number in it; a curve rising with width refused as one line;
bad CLI input one line; and the planted fault: the control block's clock-input mux with its NMOS at
half width moves A_CLK's 4 ns threshold from 0.7137 V to 0.7647 V (+51 mV) (tolerance 2 mV: the 1 mV bisection
and the 0.6 mV step), while the healthy deck reproduces it to 0.0 mV.
Per corner (typ, slow, fast; one glitch-free read each, ~25 s in all): the `uic` pulse's ECLK rise
comes before the corner's checked instant and the read's access pulse ends within the control
deck's run-on (typ's instants at slow fail it by value: 2.669 ns against 1.9 ns).

## Extracted layout views (`--view extracted`, `out/extracted/`, `reports/views.md`)

    wunoise extract [--cells ...]               # magic + netgen LVS per cell: out/extracted/extraction.csv
    make study VIEW=extracted                   # = wunoise study --view extracted: out/extracted/...
    wunoise timing|liberty|playback|keeper-sweep|ro --view extracted ...
    wunoise ro [--view extracted] --lib out/[extracted/]liberty/wunoise_sg13g2_typ.lib   # rings, each view
    wunoise views                               # reports/views.md from out/ and out/extracted/

**Extraction** (`wunoise/kit/extract.py`, `wunoise/tools/magic.py`, `wunoise/tools/netgen.py`,
`wunoise/tools/tcl/extract_cell.tcl`). For each cell, magic (`-dnull`, the kit's
`libs.tech/magic/ihp-sg13g2.magicrc`) reads the kit's stdcell GDS, forces the pin order of the kit's
`.subckt` line (`port NAME index i`), extracts, and writes two ngspice subckts: devices only (for
LVS) and devices with every parasitic capacitance, coupling and to ground (`ext2spice cthresh 0`).
Capacitance only: magic 8.3's `extresist` loses internal nets' ground capacitance
(`../shared/FLOW_NOTES.md`), and a cell's wires are 5-15 ohm. netgen (`-batch lvs`, the kit's
`libs.tech/netgen/ihp-sg13g2_setup.tcl`) compares the layout netlist with the kit's netlist of the
cell: anything but netgen's unique match, or a property (W/L) error, is a one-line error naming the
cell and the kept report (`<cache>/extract/<cell>-<key>.failed/lvs.out`). Entries are cached in
`out/cache/extract/<cell>-<key>/` (renamed into place whole), the key hashing the GDS, the magic
tech files and rc, the netgen setup, the kit's subckt, the script and `magic --version`. Internal
nets keep magic's names less the `#` that ngspice vectors do not take (`a_626_193#` ->
`a_626_193`); zero capacitors are dropped; a comment line in the subckt records magic's version,
the LVS verdict and the capacitance total. `wunoise extract` copies each netlist to
`out/extracted/netlists/<cell>.spice`.

**Every flow reads the view.** `StudyConfig.view` / `Setup.view` choose the cells' subckts
(`kit.extract.view_cells`); everything else reads `Setup.netlists` as before, and cells a flow
adds (the rings' `sg13g2_inv_1`, a mapped design's gates) come through `Setup.cells` in the same
view. The graph analysis (`kit/topology.py`) sees no capacitor (they are not devices) and merges
parallel fingers (magic writes an ng=2 device as two parallel devices) into one device of their
summed width, so storage pairs, keepers, input devices, readers and held-state logic nodes are the
kit netlist's, under magic's net names (`tests/test_extracted.py` compares the drives in squares of
every pair, cell by cell). A keeper point scales every finger of every keeper device
(`kit.variants.keeper_devices`; the test splits dlhq_1's keeper into two fingers and scales 2x).
C_d is the AC capacitance of the extracted node, layout capacitance included. The library name and
the folder carry the view: `out/extracted/liberty/wunoise_sg13g2_typ.lib` holds library
`wunoise_sg13g2_typ_1p20V_25C_extracted`; other corners go to `out/extracted/<corner>/`. Default
view: plain, because the kit's shipped tables are plain-netlist tables (measured below) and the
plain view needs no layout tools.

**One timing difference.** The extracted view's glitch instant is 0.2 ns later
(`kit.stimulus.T_GLITCH_BY_VIEW`, `Setup.t_glitch_s`): with the layout capacitance the scan flops'
master node still moved 28 mV (sdfrbpq_1) and 18 mV (sdfbbp_1) in the last 0.1 ns before 1.10 ns,
beyond the held run's 10 mV settle check; 0.2 ns more brings every one of the 74 held states to
1.1 mV at worst. The plain decks are byte-identical to before.

**Checks and CI.** `tests/test_extracted.py`: every cell of the study and `sg13g2_inv_1` extracts
with netgen's unique match and the kit's pins; an LVS mismatch (one reference width changed) is a
one-line error naming the cell; the extracted topology equals the kit's (pairs and drives in
squares); a keeper split into two fingers scales both; then CI's dlhq_1 runs fresh in the extracted
view (100 shapes per state, timing, Liberty `wunoise_sg13g2_typ_1p20V_25C_extracted`): OpenSTA
reads it clean, Yosys maps `tests/cases/latch_design.v` with it (a library without the flop maps
the latch ring; `run_checks` does the same), noise playback worst 0.89 % (tolerance 2 %) and arc
playback 0.57 % (5 %) against the extracted netlist, the storage node's AC C_d grows by 1.33 fF with
its 1.62 fF of parasitics, and the planted fault (that node's parasitic capacitors x10 in a
doctored extracted netlist) moves the played-back GATE curve by 16.6 % (tolerance 2 %); the report's
keeper table is checked on hand-made variants (a forward device scaled too is counted). Measured
2026-12-17 pinned to 3 cores: the file's 14 tests in 170 s, cold. `samples/sg13g2_dlhq_1_extracted.lib`
is the six-cell extracted study's dlhq_1 library.

**Rings and the keeper sweep in both views.** `wunoise ro --lib out/liberty/wunoise_sg13g2_typ.lib` and
`wunoise ro --view extracted --lib out/extracted/liberty/wunoise_sg13g2_typ.lib` time the four rings
(`tests/cases/ring_*.v`) with each view's Liberty and our sg13g2_inv_1 characterised in that view,
against ngspice of the ring built from that view's subckts (`out/ro.csv`, `out/extracted/ro.csv`).
`wunoise keeper-sweep --view extracted --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --points 0.5:1 1:1 2:1` scales the
keepers the graph analysis finds on the extracted netlists; `wunoise views` measures each keeper
finger's W/L factor from the netlists the sweep ran and puts clock-to-Q, true violations and critical
heights per point beside the plain view's sweep of the same cells and points, when it exists.

**Measured** (2026-12-16/17, typ, ngspice-45, pinned to 3 cores of the shared 8-core machine,
`taskset -c 2-4`, 3 jobs; `reports/views.md`): extraction and LVS 0.93-1.01 s per cell, all seven cells
matched uniquely; layout capacitance 0.9 fF (inv_1) to 21.7 fF (sdfbbp_1). `make study VIEW=extracted
JOBS=3`, cold cache: 80 min wall (truth 40.4 min: 37 377 runs, 6 208 s of analysis; NLDM and
constraint timing 32.5 min: 10 145 runs, 4 816 s; Liberty and the checks the rest); the six cells'
extracted Liberty with all four checks ok (noise playback worst 0.99 % against the 2 % tolerance, arc
playback 0.84 % against 5 %). The kit's delay tables match the plain view: median |plain - kit| 2.8 %
against |extracted - kit| 8.8 % on the same cell_rise/cell_fall points of the six cells; the extracted
delays are 12.0 % slower than plain (median), so the mission's bound (extracted within 10 % of the
shipped tables, median per cell) holds on five cells (lgcp_1 2.2 % to sdfbbp_1 9.6 %) and not on
dlhq_1 (12.2 %): `UNMET.md`. Critical glitch heights rise in the extracted view by 3.5 % median over
221 points finite in both views (one falls, 2.1 %, dfrbp_2 CLK at 64 ns; the worst rise 14.9 %); the
three rules' %con moves by -25 to +41 points. Ring periods, OpenSTA against ngspice: worst -2.48 %
(plain) and -2.89 % (extracted), both ring_lgcp (bound 10 %); the extracted rings are 13.5-29.6 %
slower than the plain ones; each ring deck takes 2.8-31 s of analysis on the pinned cores, so the
engine's 120 s per-run limit holds (the previous session's 534 s was a machine at load 30+). Keeper
0.5x / 1x / 2x in the extracted view (both cells: 433 s wall for 1x and 2x, 472 s more for 0.5x): dlhq_1 clock-to-Q rise
466.9 / 476.6 / 495.7 ps, true violations 65 / 61 / 56 of 400 shapes, critical heights -1.2 % / +2.2 %
median against 1x; dfrbp_2 555.3 / 562.5 / 575.6 ps, 187 / 169 / 134 of 1 200, -1.5 % / +2.8 % (the
plain view moves alike: dlhq_1 -1.3 % / +2.6 %, dfrbp_2 -2.1 % / +4.0 %); every keeper finger at the
point's factor, no other device changed.
