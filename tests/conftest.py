from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jimco.benches import cascade
from jimco.characterise import spice

ROOT = Path(__file__).parents[1]
CASCADE_CELLS = ("jimco_xorxnor2_1", "jimco_xorxnor2_2", "jimco_inv_0", "jimco_mux2_1", "jimco_xor2_1", "sg13g2_buf_1")
SAMPLES = 30

# The skewed sections at the slow corner's supply and temperature, where the weaker trial size failed first, and
# the typical corner for the second check of the stage delay
CASCADE_CORNERS = {process: spice.Corner(f"{process}_1p08V_125C", process, 1.08, 125) for process in ("ss", "sf", "fs")}
CASCADE_CORNERS["tt"] = spice.corners()["typ_1p20V_25C"]
CASCADE_JOBS = [("ss", seed) for seed in range(1, SAMPLES + 1)] + [("sf", seed) for seed in range(1, SAMPLES + 1)] + \
    [("fs", None), ("tt", None)]


@pytest.fixture(scope="session")
def cascade_runs(tmp_path_factory):
    """The cascade bench on every job, side by side, as {(section, seed): figures}."""
    netlists = [ROOT / "build" / "extracted" / f"{name}.spice" for name in CASCADE_CELLS]
    for path in netlists:
        if not path.exists():
            raise AssertionError(f"{path} is missing: run make first")
    folder = tmp_path_factory.mktemp("cascade")
    vectors = cascade.walk()

    def one(job):
        process, seed = job
        return cascade.run(CASCADE_CORNERS[process], netlists, folder / f"{process}_{seed}", seed, vectors,
                           cells=cascade.DRAWN_CELLS, stages=cascade.DRAWN_STAGES)

    with ThreadPoolExecutor(spice.cores()) as pool:
        return dict(zip(CASCADE_JOBS, pool.map(one, CASCADE_JOBS)))
