# The engine, the cache and the exit status

Every simulation of every command goes through one engine and one deck-hash cache. Code:
`wunoise/sim/` (`decks.py`, `ngspice.py`, `engine.py`, `cache.py`, `promise.py`, `counts.py`,
`workdirs.py`, `lock.py`), `wunoise/files.py`, `wunoise/flows/verdicts.py`,
`wunoise/flows/bench.py`, `wunoise/flows/compare_paths.py`.
Figures: [engine, bench, compare-paths and the costs of whole runs](../reports/engine.md).

## Decks

Deck templates are SPICE files (`wunoise/sim/decks/*.sp`) with `$named` placeholders, rendered by
`sim/decks.py`. Every deck inlines the cell's subckt, so the deck text alone (plus the kit's model
fingerprint) identifies a run: a netlist variant (a weaker keeper, a planted fault) is another
deck and another cache entry. Each deck folder carries a copy of the kit's `.spiceinit` with
`set num_threads=1`.

## Workers

A study is tens of thousands of short transients. Starting `ngspice -b` and loading the PSP models
costs about as much as a run, and ngspice's default two OpenMP threads make parallel processes
fight for the cores ("ngspice with the IHP SG13G2 kit: measured facts"). So `sim/engine.py` keeps
one `ngspice -p` process per worker thread (`--jobs`, default all cores), each single-threaded:
- a job whose circuit is loaded is sent as `alter @vsrc[pwl] = [...]` + `run` in one write; a job's
  circuit is the deck without the glitch source's PWL, so jobs of one held state and stop time
  share it;
- up to 8 circuits stay loaded per worker (`setcirc`, least recently used out first), so
  alternating stop times or an undecided rerun do not reload; a worker restarts after 20 loads
  (a long-lived ngspice slows with every `source`: 300 loads in 113 s restarting every 25,
  275 s without);
- ngspice's own `Total analysis time` is read for every job (a run without it is an error);
- each worker works in its own folder `out/work/worker-<pid>-<n>/`, removed when the run ends;
  folders of killed runs are removed by the next engine (`sim/workdirs.py`).

The engine gives bit-identical `.measure` values to `ngspice -b` on the same deck, breakpoints
included (`tests/test_bench.py`).

## How far a run may go: counts, not seconds

`sim/counts.py`. No verdict depends on machine load, so no run is limited by seconds. Each run gets
`stop after N` (given outside the deck text, so no cache key changes), N = 2 x the points its own
`.tran`/`.dc`/`.ac`/`op` plan + 5 000. Measured on 13 603 runs of ngspice-45: dc, op and ac take
their plan exactly, timing arcs 0.68-0.93x; the most over a plan was 560 points (an SRAM column
deck), the largest ratio on a plan of 1 000 points or more 1.067; so the limit holds 1.9x the
largest ratio and 8.9x the largest excess, and a deck whose step collapses stops a few thousand
points past its plan (`tests/cases/collapsing_step.sp`). A run past its count is an error naming
the deck. ngspice's "transient operating point" (`optran`), which has no count of its own, is off
in every deck folder's `.spiceinit`: a deck whose operating point does not converge now fails
after gmin and source stepping, by ngspice's own counts, naming the deck. A guard of 24 h (32x the
slowest run a count allows) catches a wedged process; past it the run is an error, never a verdict.

## The cache and when an entry is whole

Results are cached under `out/cache/` by the SHA-256 of the full effective deck (the text
`ngspice -b` would run) and of the kit's MOS model files, one JSON file per deck, written to a temporary name and renamed
(`files.py`: every result file is replaced whole). An entry is taken only when whole
(`sim/promise.py`): it records what its deck promised, every `.measure` it names and every table
its `.control` block writes with the rows its analysis computes (`op` one row, `ac` N rows, `dc`
ngspice's own loop count, `.tran` up to its stop time), checked on write and on read. A full disk
cuts ngspice's `wrdata` short without an error, which is why. An entry that is not whole
(truncated, garbage, `{}`, a short table, a folder) is a warning naming it, moved aside to
`<entry>.bad-<n>`, and the deck is simulated again. A rerun finds every finished deck and runs none.

## Failures and locks

A failed run, a failed `.measure`, a wrong written state or an undecided output is an error
naming the deck, and the deck is kept under `out/work/failed/` (below). One study (study, timing,
liberty, playback), one keeper run (keeper-sweep, ro), one compare-paths and one bench at a time
write a corner folder (`sim/lock.py`): a second is refused naming the first (pid, command, start); a lock of a
dead pid is taken over with a warning. Other kinds and corners share `out/` and its cache.

## Exit status

`flows/verdicts.py` (its docstring is the inventory of every command's checks and limits). Every
command ends with status 1 when a check it runs fails, printing one line per failed item,
`FAILED <check>: <item>`. A check that cannot run (a missing or garbled input, a tool that times
out or crashes, an unparsed ngspice line) is a one-line `wunoise: error: ...` naming the file,
deck, tool or script, with status 2. Nothing missing is a skipped row, a 0.0 or a pass.

## Following a run

Progress goes to stderr, one line per stage (`--quiet`: none): its tasks done of its count, its
runs, its time and its ETA, then the command's: the stage's place among those the command will
run (a study knows them from its arguments, `flows/study.study_stages`), and an overall ETA only
in the last stage; before it the later stages' runs are not known (each bisection decides its
own), and the line says so rather than guess. On a terminal the line is redrawn in place; in a
log it is written whole each time the stage's finished tasks cross another twentieth of its
count, at most 21 lines a stage, whatever the machine's load.

Each command but `states` ends with a block on stdout, `--quiet` or not (`flows/closing.py`):
each check's verdict, the totals (ngspice runs, cache hits, worker restarts, analysis and wall
time), the decks kept in failed/ and where the results are. A failed deck is kept as
`out/work/failed/<deck>-<key>.sp`, the job's whole deck, beside `<deck>-<key>.outcome`: what
became of it (`retried and passed`, `error raised: the run stopped`, `caught by its task, which
went on without it`, or `no outcome recorded yet` when the run was killed first) and the
failure. Dask workers keep theirs in `out/work/dask-PID/failed/`; a task that raised there is not
counted. `make study` and the other targets check only the prerequisites they use
(`wunoise/tools/prereq.py`): the plain view needs neither magic nor netgen.

## Two paths to one answer

The held start ([glitch truth](glitch-truth.md)) halves the analysis per answer: no deck repeats
the write and settle, and a run ends when decided. The reference path writes the state in every
deck and runs its full window.
- `wunoise compare-paths` runs the curves and the same evaluation shapes through both on one
  engine and cache, writes `out/compare_paths/thresholds.csv` and `shapes.csv`, and exits 1 unless
  every threshold is within 1 mV (or immune in both) and every shape's `true_flip` and `state_flip`
  agree. `tests/test_truth.py` runs it on six held states.
- `wunoise bench` (`make bench`) runs one fixed set, 400 dlhq_1 GATE glitches and 6 bisections,
  through both paths with the cache off: sims/s, analysis per answer and their ratio, and wall
  over its limit (analysis / jobs), written to `out/bench.json` with the load average; it fails
  unless both give the same flips and heights within 1 mV.

## Two runs compared

A change meant to make the same models with fewer runs (a bracket that starts elsewhere, a run
that stops when decided, an axis width decided without a run) is proved on two study folders of
one corner, the old code's and the new: `wunoise compare-runs REF NEW` reads both and exits 1
unless every noise table (as the writer makes it from `curves.csv`) has the same widths and each
value within 1 mV, every timing table value (`timing/<cell>.json`) is within 1 ps (the
constraint bisection's resolution), every playback row's direct height is within 1 mV with the
same status, every evaluation shape's `true_flip` and `state_flip` agree and every check of
`checks.json` has the same verdict. The differences go to `NEW/compare_runs/*.csv`. A file
missing or unreadable is an error, and a part with nothing compared is a failure.

## Profile

Every study writes `profile_<stage>.csv` (truth, rules, timing, playback, checks) and a Profile
section in its report (sim/profile.py): per stage (each label the progress bar shows) the ngspice
runs, the cache hits, the runs' analysis time, the stage's wall time and `ratio` = wall /
(analysis / jobs). A ratio of 1.0 means every worker was inside ngspice the whole stage; above
it, the time went to start-up, Python, or workers idle at the stage's tail. Glitch decks are
also summed per cell and per decade of the glitch's base width, which shows what the wide widths
of the tables cost. [reports/speed.md](../reports/speed.md) holds a cold study's profile, the
cost of each step of the tables' axes (`reports/make_axis_cost.py`) and what the cuts saved.

## Dask

    wunoise study --executor dask --scheduler tcp://HOST:8786 ...

sends the same tasks to an existing dask.distributed cluster (`pip install -e '.[dask]'`). Each
Dask worker process makes one engine the first time a task needs it and keeps it, one ngspice per
worker thread. Workers run decks in `out/work/dask-PID/` and use the client's `out/cache` path: on
a farm `--out` must be a shared folder mounted at the same path on every host, each with ngspice,
the kit at `$PDK_ROOT` and wunoise installed. `tests/test_dask.py` starts a LocalCluster on
loopback and checks results equal to the local pool.

## Known limits

- The `stop after` count bounds time points; an operating point's Newton iterations are bounded
  by ngspice's own `itl1`/`itl2`/`itl4` counts.
- The cache key is the deck text and a hash of the kit's three MOS model files
  (`cornerMOSlv.lib`, `sg13g2_moslv_mod.lib`, `sg13g2_moslv_parm.lib`): another ngspice version or
  another compiled OSDI model does not miss the cache; clear `out/cache/` after changing either.
