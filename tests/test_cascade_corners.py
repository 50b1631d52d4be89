"""The cascade bench at the skewed model sections, which signoff does not run: mismatch at ss and sf, nominal at fs."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jimco.benches import cascade
from jimco.characterise import spice

ROOT = Path(__file__).parents[1]
CELLS = ("jimco_xorxnor2_1", "jimco_mux2_1", "jimco_xor2_1", "sg13g2_buf_1")
SAMPLES = 30

# At the slow corner's supply and temperature, where the weaker trial size failed first
CORNERS = {process: spice.Corner(f"{process}_1p08V_125C", process, 1.08, 125) for process in ("ss", "sf", "fs")}
JOBS = [("ss", seed) for seed in range(1, SAMPLES + 1)] + [("sf", seed) for seed in range(1, SAMPLES + 1)] + [("fs", None)]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    netlists = [ROOT / "build" / "extracted" / f"{name}.spice" for name in CELLS]
    for path in netlists:
        if not path.exists():
            raise AssertionError(f"{path} is missing: run make first")
    folder = tmp_path_factory.mktemp("cascade")
    vectors = cascade.walk()

    def one(job):
        process, seed = job
        return cascade.run(CORNERS[process], netlists, folder / f"{process}_{seed}", seed, vectors)

    with ThreadPoolExecutor(spice.cores()) as pool:
        return dict(zip(JOBS, pool.map(one, JOBS)))


def misses(results, process):
    return {seed: (found["errors"], found["late"], found["wrong_at"], found["late_at"])
            for (section, seed), found in results.items() if section == process
            and (found["errors"] or found["late"])}


# Listed miss: with the routing allowance raised to cover the slices' extracted wiring, C or G of 11 of the
# 30 ss samples is still moving in the last 500 ps of its step; none settles wrong.
SS_LATE = pytest.mark.xfail(strict=True, reason="listed miss plan:miss:cascade_ss_late: with 7 fF of routing on each "
                            "net, C or G is still moving in the last 500 ps of its 4 ns step in 11 of 30 ss mismatch "
                            "samples; none settles wrong")


@pytest.mark.parametrize("process", [pytest.param("ss", marks=SS_LATE), "sf"])
def test_every_mismatch_sample_settles_right_and_in_time(results, process):
    assert misses(results, process) == {}


def test_the_nominal_bench_at_fs_settles_right_and_in_time(results):
    assert misses(results, "fs") == {}
