"""The Dask executor: the same tasks on a LocalCluster (loopback, 2 worker processes) give the
same results as the local thread pool, share the cache folder, and report failures by deck."""
from __future__ import annotations

import sys
from functools import partial

import pytest

distributed = pytest.importorskip(
    "distributed", reason="the dask executor is an optional extra: pip install -e '.[dask]' (make test does)")

from wunoise.flows.bench import task_bisect  # noqa: E402
from wunoise.noise.sampling import task_shapes  # noqa: E402
from wunoise.kit.stimulus import held_states  # noqa: E402
from wunoise.sim.engine import Engine, Simulator  # noqa: E402
from wunoise.sim.ngspice import Sim, SimError  # noqa: E402

BAD_DECK = """* bad deck
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
R1 vdd a 1k
R2 a 0 1k
.tran 5p 1n
.meas tran late FIND v(a) AT=2n
.end
"""


def run_sim(sim: Sim, simulator: Simulator) -> dict[str, float]:
    return simulator.run(sim)


@pytest.fixture(scope="module")
def cluster(tmp_path_factory):
    import cloudpickle
    # Worker processes cannot import this test module: ship its functions by value.
    cloudpickle.register_pickle_by_value(sys.modules[__name__])
    # local_directory: the workers' scratch goes with the test's files, not the system temp folder
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                                  dashboard_address=None, local_directory=tmp_path_factory.mktemp("dask")) as c:
        yield c


def _work(setup):
    q0, q1 = held_states("sg13g2_dlhq_1", ("GATE",))
    # Shapes on both sides of the ~1.0-1.1 V threshold (NGSPICE_NOTES.md), two stop times each.
    shapes = [(q0, [(100e-12, 1.0), (300e-12, 1.18), (600e-12, 1.12)]),
              (q1, [(100e-12, 1.1), (300e-12, 0.95), (600e-12, 1.05)]),
              (q1, [(150e-12, 0.5), (400e-12, 1.2)])]
    return shapes, [(q1, 0.5e-9)]


def _run(engine, setup):
    shapes, bisections = _work(setup)
    outcomes = engine.map(partial(task_shapes, setup), shapes, "shapes")
    heights = engine.map(partial(task_bisect, setup), bisections, "bisect")
    return outcomes, heights


@pytest.mark.ngspice
def test_dask_matches_local_pool_and_shares_the_cache(kit, setup, tmp_path, cluster):
    with Engine(kit, tmp_path / "local", tmp_path / "cache-local", jobs=2, progress=False) as local:
        want = _run(local, setup)
    with Engine(kit, tmp_path / "dask", tmp_path / "cache", progress=False, executor="dask",
                scheduler=cluster.scheduler_address) as eng:
        assert eng.jobs == 2  # the cluster's worker threads
        got = _run(eng, setup)
        assert eng.stats.sims == local.stats.sims and eng.stats.hits == local.stats.hits
        assert eng.stats.analysis_s > 0
    assert got == want
    flips = [o.crossed for chunk in got[0] for o in chunk]
    assert any(flips) and not all(flips)  # the set straddles the threshold
    (h,) = got[1]
    assert h is not None and 0.3 < h < setup.vdd
    # the workers wrote the cache folder: a second run on the cluster simulates nothing
    with Engine(kit, tmp_path / "dask", tmp_path / "cache", progress=False, executor="dask",
                scheduler=cluster.scheduler_address) as eng:
        assert _run(eng, setup) == want
        assert eng.stats.sims == 0 and eng.stats.hits == local.stats.sims + local.stats.hits


@pytest.mark.ngspice
def test_dask_failure_names_the_deck(kit, tmp_path, cluster):
    with Engine(kit, tmp_path / "dask", None, progress=False, executor="dask",
                scheduler=cluster.scheduler_address) as eng:
        with pytest.raises(SimError, match="bad-deck-dask.*late"):
            eng.map(run_sim, [Sim("bad-deck-dask", BAD_DECK, ("late",))], "bad")


def test_dask_needs_a_scheduler(kit, tmp_path):
    with pytest.raises(KeyError, match="--scheduler"):
        Engine(kit, tmp_path, None, executor="dask")
