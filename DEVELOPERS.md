# wunoise: developers' guide

wunoise is a Python study tool that characterises the glitch noise immunity of IHP SG13G2
sequential standard cells with ngspice and writes Liberty models that OpenSTA and Yosys read.
Users are library and timing engineers with ring oscillators built from sg13g2 latches and
flip-flops on a shuttle die, with aggressor lines beside the data and clock inputs. They must
know which input glitches flip a stored state, and how pessimistic each screening rule is.

## Mission
- Cells: sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_dfrbp_2, sg13g2_sdfrbpq_1, sg13g2_sdfbbp_1,
  sg13g2_lgcp_1 from the kit's sg13g2_stdcell. The weak feedback inverter on each storage node
  is the keeper.
- Triangular glitches of varied height and width on every input while the cell holds each
  state; bisect the height that flips the output for each width. An output switch is a true
  violation.
- Three screening rules from the same device sweeps: DC noise margin (peak vs the VTC
  unity-gain threshold), dynamic noise margin (integral of v_in-Vth over the time above Vth vs
  NM_inv*C_d/g_m, g_m from PSP at Vds=Vdd) and keeper-aware (adds |0.5*T*I_k_max|).
  Conservatism is 100(x-y)/y; list every true violation a rule misses.
- Per-cell, per-pin Liberty with noise_immunity tables and an NLDM clock-to-Q arc, with units,
  thresholds and operating conditions read from the shipped Liberty header.
- Reports: per-cell histograms of the error, never single numbers alone.
- Then: keeper strength against clock-to-Q delay; slow and fast corners; sg13g2_sram bitlines.
- References: ../shared/reference/ (INDEX.md); ngspice facts: ../shared/NGSPICE_NOTES.md.

## Rules of the field
- Every number comes from the project's own ngspice runs. No table is copied from a shipped
  library (reading the shipped header and comparing against shipped tables is fine; copying
  values into output is not). A failed or unconverged run is an error that names its deck,
  never a default value. No tolerance is widened to make a test pass; a wider bound needs a
  measured reason written next to it.
- Only the kits on the machine: ihp-sg13g2 in $PDK_ROOT, PDK=ihp-sg13g2, the kit's
  libs.tech/ngspice/.spiceinit beside each deck, `.lib cornerMOSlv.lib mos_tt` (mos_ss/mos_ff).
- SPICE deck templates with .measure; measurement and fitting in Python; Tcl for OpenSTA;
  Liberty's own group and attribute names.
- Commit sources, small Liberty samples and short reports; never waveforms, raw files, caches
  or bulk results (out/ is git-ignored).
- Thin job control: the engine's thread pool (or Dask), no home-made scheduler, no server.
- Test inputs we write go in tests/cases/; files taken from elsewhere go in tests/fixtures/,
  copied by a command recorded in tests/fixtures/fetch.sh, never retyped.

## Dependencies and registries
- numpy, scipy, pandas, matplotlib, liberty-parser, pytest (dask optional).
- Ask a registry only for packages the project imports, never for another project's source or
  test data. What was refused is not asked for again by another name, route or site.
- Never compile with -march=native.
- liberty-parser 0.0.29 corrupts wire-load names such as 0_1k when it writes a library: use it
  to read; write Liberty text ourselves.

## How work gets done
- An issue is done when what it asks for is shown by a command anyone can run, on a clean
  checkout.
- Clear errors on bad input (unknown cell or pin, missing kit, malformed Liberty, failed
  simulation); the cache is written atomically and a rerun resumes; progress on long runs.
- `make study` and `make test` work on a fresh machine; `.ci/run` calls `make test`; CI runs on
  a clean clone with maybe 2 cores within 60 minutes.
- `.ci/run` installs the Debian packages it uses (.ci/debian-packages) and passes with an empty
  HOME; it writes nothing to HOME or the system temporary folder (its scratch is out/ci/). The
  tools get their run folder or a scratch folder removed at exit as HOME. Every file the tests
  read is tracked: `git add -f` a fixture that .gitignore hides (*.spef, *.def, *.log).
- Speed and memory targets are shown by benchmarks that print figures, not by timed tests.
- A figure not met goes into UNMET.md (target, measured, why, issue), nowhere else; a test is
  skipped only if a row there names its file; no release is tagged while it holds a row.
- A test that asserts nothing, a check that cannot fail, a hard-coded result or a stub called
  done is a defect. Planted faults must be caught by a value outside its tolerance, not by a
  simulator error.

## How the code looks
- One package, `wunoise/`, one folder per concern and one file per stage or measurement (the
  README's "Code map"): kit/ (kit, netlists, topology, held states), sim/ (decks/*.sp templates
  with $named placeholders, ngspice workers, engine, cache), noise/ (held state, glitch, grid, bisection,
  sampling, device sweeps, rules), timing/ (conventions, arcs, constraints, capacitance,
  characterise, compare, playback, paths, rings), liberty/ (writer, checks, noise playback),
  tools/ (OpenSTA, Yosys, Tcl), flows/ (study, keeper, ro, corners, bench), report/ (the pages:
  its markdown.py and study.py below flows/, which draw with them; the pages of corners, views
  and the SRAM read what flows/ wrote, above it); cli.py on top. No module much over 500 lines;
  imports only point down that order.
- Planted faults live in tests/faults/, never in wunoise/: a fault in data writes a wrong copy
  of a Liberty, netlist or SPEF file that the test hands to the unchanged product through its
  ordinary inputs; a bug in our code is a tests/faults/*.patch (its first lines say it is a
  deliberate test bug and what it breaks) applied to a temporary copy of wunoise/ and run
  there (tests/faults/patched.py). No product function, field or flag exists for a fault.
- Names from the field: vth, gm, c_d, nm_inv, i_k_max, noise_immunity_high, cell_rise. Units in
  names where they are not SI (`width_ns`).
- Short comments that say why. Type hints. No dead code.
