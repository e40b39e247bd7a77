# Speed: what each cut saves, and the proof that it changes nothing

The six cells at typ. Every figure below names its run; the machine is the 8-core VM, shared
with other runs (load 8-11), each run pinned to its cores (`taskset`).

## Runs

| run | command | code | date (UTC) | what ran |
|---|---|---|---|---|
| before | `wunoise study --corner typ --jobs 4`, on a copy of the typ study's folder (its cache from the cold study at ec24cae and the rerun at 6f34e35) | 8b65f9e | 2026-12-17 23:13-23:18 | nothing simulated (every deck in the cache): 4.3 min |
| after | the same command on a copy of the folder `before` left | af7e215 | 2026-12-17 23:55-00:05 | the decks the cuts changed: 16 noise-table runs, 1 184 playback runs; 9.8 min |
| after, first playback | the same at aff2353 (playback from the verdict's 2 % edges, since replaced) | aff2353 | 2026-12-17 23:22-23:50 | 7 522 playback runs |

## Proof of equality

`wunoise compare-runs before after` (flows/compare_runs.py; the bounds are the
specification's, 1 mV and 1 ps):

    noise table values: 1213, largest difference 0.0 mV (bound 1 mV)
    timing table values: 3726, largest difference 0.0 ps (bound 1 ps)
    playback rows: 2786, largest direct-height difference 0.866 mV (bound 1 mV)
    evaluation shapes: 29600, flips differ on 0
    runs equal

Every check has the same verdict (kit accuracy and arc playback failed in both, on the same
cells: reports/study_typ.md). The playback's governing points: 1 180 in both, the worst |error|
0.986 % in both; the table at most 0.0 mV above the truth before, 0.003 mV after (limit 1 mV).
The constraint runs that stop when decided were proved before these (docs/engine.md; UNMET.md
names the run): all 50 constraint tables within 0.75 ps of the full-window runs.

CI repeats the proof on a fixed sample (tests/test_speed_equality.py): the bracketed playback
against the CI study's own search, every static bound and the narrowest intervals decided by
their neighbours simulated after all, two constraint points stopped when decided against their
whole window.

## The cuts

| stage | cut | ngspice runs asked, before | after |
|---|---|---|---|
| noise tables | beyond 64x a state already flat takes its static bound without a run; an interval whose every state's two heights lie within 1 mV is not split | 24 846 | 20 303 (-18 %) |
| playback | each bisection starts from a 1 mV bracket at the state's likeliest answer (its own truth curve's reading); the stored state is not decided at the answer (playback never read it) | 16 688 | 10 093 (-40 %) |
| playback, the specification's first form | started from the verdict's edges (the table less 1 mV, the table plus 2 %) | 16 688 | 15 175 (-9 %): the two edges leave an 11 mV bracket to halve, four more runs, where the likeliest answer is found in two |

"Runs asked" counts every deck the stage ran or found in the cache: the two runs drew on one
cache, so the analysis time of the runs not repeated is not measured here; the cold study below
measures the stages whole.

### The axes' steps

`python reports/make_axis_cost.py before after`: each bisected point's and each midpoint check's
runs, priced at the mean analysis time of the cache's glitch decks at its cell and width (a deck's
name does not say which stage ran it: an estimate). Steps are multiples of the cell's log grid's
widest width (1 ns; 1.4 ns for sdfbbp_1); a midpoint check is counted in the extension interval it
lies in.

| what | step | points before | runs before | analysis before (s) | points after | runs after | analysis after (s) |
|---|---|---|---|---|---|---|---|
| base point | grid | 1480 | 2600 | 581 | 1480 | 2600 | 581 |
| extension point | 4x | 148 | 607 | 219 | 148 | 607 | 219 |
| extension point | 16x | 148 | 576 | 196 | 148 | 576 | 196 |
| extension point | 64x | 148 | 540 | 215 | 148 | 540 | 215 |
| extension point | 256x | 38 | 269 | 227 | 28 | 249 | 208 |
| extension point | 1024x | 38 | 209 | 636 | 28 | 189 | 569 |
| extension point | 4096x | 38 | 187 | 2197 | 21 | 126 | 1456 |
| midpoint check | grid | 2052 | 5514 | 1248 | 826 | 4288 | 995 |
| midpoint check | 1-4x | 540 | 2832 | 845 | 430 | 2612 | 783 |
| midpoint check | 4-16x | 368 | 1921 | 636 | 258 | 1701 | 556 |
| midpoint check | 16-64x | 224 | 963 | 332 | 114 | 743 | 249 |
| midpoint check | 64-256x | 42 | 240 | 127 | 42 | 240 | 126 |
| midpoint check | 256-1024x | 38 | 182 | 287 | 38 | 182 | 292 |
| midpoint check | 1024-4096x | 38 | 161 | 905 | 24 | 100 | 547 |
| static point | 256x | 0 | 0 | 0 | 10 | 0 | 0 |
| static point | 1024x | 0 | 0 | 0 | 10 | 0 | 0 |
| static point | 4096x | 0 | 0 | 0 | 17 | 0 | 0 |
| all | | 5340 | 16801 | 8649 | 3770 | 14753 | 6991 |

The widest step costs most: a 4 us glitch is 9 s of analysis a run (the step is capped at
0.32 ns), so the 21 points still bisected at 4096x (states not yet within 1 mV of their static
thresholds) are a fifth of the axes' cost. What remains is the guarantee itself: every finite
curve within 1 mV of its static threshold at the table's last width, by direct runs.

## Cold study

`wunoise study --corner typ --jobs 4` at af7e215 (the cuts above), empty out/, pinned to 4 of the
8 cores while the other 4 ran CI and tests (load 7-10), 2026-12-18 00:05-02:32 UTC: **147 min**
wall, 30 698 s of CPU. Exit 1 with the same verdicts as the runs above (kit accuracy and arc
playback failed on the cells reports/study_typ.md names; every other check ok). Its profile
(`profile_*.csv`; ratio = wall / (analysis / 4)):

| stage | runs | cache hits | ngspice analysis (s) | wall (s) | ratio |
|---|---|---|---|---|---|
| width grids | 6 | 0 | 7 | 3 | 1.81 |
| noise tables | 15 225 | 5 078 | 7 632 | 2 673 | 1.40 |
| evaluation shapes | 29 603 | 593 | 8 557 | 2 415 | 1.13 |
| device sweeps | 310 | 154 | 22 | 35 | 6.47 |
| timing | 10 160 | 39 | 6 750 | 2 094 | 1.24 |
| playback | 3 816 | 6 277 | 3 025 | 1 029 | 1.36 |
| arc playback | 1 959 | 73 | 1 351 | 428 | 1.27 |
| timed paths | 2 | 0 | 7 | 6 | 3.27 |

Per decade of the glitch's base width (runs, analysis s):

| decade | noise tables | evaluation shapes | playback |
|---|---|---|---|
| 0.01-0.1 ns | 740, 158 | 11 652, 3 080 | 613, 164 |
| 0.1-1 ns | 5 759, 1 410 | 17 062, 5 083 | 1 177, 361 |
| 1-10 ns | 4 941, 1 606 | 889, 395 | 787, 377 |
| 10-100 ns | 2 444, 874 | - | 790, 411 |
| 100-1000 ns | 659, 652 | - | 298, 455 |
| 1-10 us | 415, 2 528 | - | 151, 1 259 |
| other decks (static sweeps, held runs) | 267, 405 | - | - |

Against the targets (UNMET.md, speed): the study's analysis is 27 351 s, 57 min on 8 fully used
cores, so the 20-minute target is not reachable by spreading it: it needs the work cut to a
third. `wunoise library` (the stages without the shapes and device sweeps) is 18 772 s of
analysis here, 39 min on 8 cores against its 10 (it was not run on its own). The glitches of
1-10 us are a third of the noise tables' analysis and two fifths of playback's, 415 and 151 runs;
the shapes (a third of the study) are the paper's rules' score, not the models'. The ratio
exceeds 1.3 in the noise tables (1.40: a stage's tail of microsecond bisections on fewer
workers than cores) and playback (1.36), and in the three small stages (ngspice start-up over a
few runs). The machine was not quiet: analysis times of ngspice runs on a loaded machine are
longer, so each figure is an upper bound of a quiet machine's.
