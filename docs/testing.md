# Testing: the two tiers and the golden texts

`make test` runs every test (`.ci/run` calls it); `make test-fast` runs those that start no
ngspice, `pytest -m "not ngspice"`, for a check in about a minute on one core between edits. Code:
`tests/conftest.py`, `tests/tier.py`, `tests/golden.py`, `tests/test_tier.py`,
`tests/test_golden.py`. Figures: [the fast tier's counts and wall time](../reports/ci.md#the-fast-tier).

## The `ngspice` mark

A test that starts ngspice carries `@pytest.mark.ngspice` (a module of such tests carries
`pytestmark = pytest.mark.ngspice`): ngspice started in the test's body, by a fixture it uses
(whatever the fixture's scope), or by a process the test starts (a `wunoise` command, a Dask
worker, a patched copy of the package). The mark is registered in `pyproject.toml` and the suite
runs with `--strict-markers`, so a misspelled mark is an error.

The marks are kept true by a guard, not by a list (`tests/tier.py`). While a test without the mark
is set up, run and torn down:
- in the test's own process, an audit hook refuses to start the kit's ngspice, found on PATH or
  named by its path;
- in a process it starts, the first `ngspice` on PATH is a script that refuses to run.

Either way the start is written down, and the test's report becomes a failure that names the
test and the start, even when the code under test caught the refusal. The guard holds in every
run, the whole suite included, so CI fails on an unmarked ngspice test as the fast tier does.
`tests/test_tier.py` proves it on deliberately unmarked test bodies, run by a pytest of their
own in a subprocess: ngspice started in the body, inside a `try`, by its full path, through a
wunoise worker, from a child process and from a module-scoped fixture each fail, named; a test
that starts none passes; a marked one is deselected by `-m "not ngspice"` and runs ngspice
untouched without it.

sta (OpenSTA), yosys, magic and netgen are not marked: their tests take seconds each (a Liberty
read, a small mapping, one cell's extraction), and the fast tier keeps them, so a broken tool
or Tcl script shows there too. The fast tier's wall time is measured, not asserted: no verdict
depends on machine load.

## Golden texts

As PySpice tests its netlists, `tests/test_golden.py` compares rendered text byte for byte with
committed files in `tests/cases/golden/`:
- `decks/<template>.sp`: every template in `wunoise/sim/decks/` rendered by `sim/decks.py` with
  the fixed inputs of `tests/cases/golden/deck_inputs.json` (a template without an entry there,
  or a placeholder without a value, fails);
- `liberty/header.lib`, `timing_arc.lib`, `constraint.lib`, `noise_groups.lib`: the Liberty
  writer's header (from the kit's typ header), a clock-to-Q arc group hosting a noise table, a
  setup group, and two noise table groups, from hand-made inputs.

A changed template or writer fails these tests without a simulator. Each case also fails when
one byte of its golden file is garbled, and when its golden file is missing; a missing file is
never written by the comparison.

The golden files are written only on request, after a change that is meant:

    .venv/bin/python -m pytest tests/test_golden.py --write-golden
    git diff tests/cases/golden/

Review the diff before committing it: it is the whole of what the change did to the decks and
the Liberty text.
