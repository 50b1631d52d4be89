import json
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jimco.cells import CELLS
from jimco.frame import SITE_WIDTH

ROOT = Path(__file__).parents[1]
KIT_LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
TRACKS = ROOT / "flow" / "block" / "tracks.tcl"
ORIENTATIONS = ("R0", "MY", "MX", "R180")
LEAST = 2


class AccessError(Exception):
    pass


def access(lefs, cells, orientation, run):
    """TritonRoute's access points of every signal pin, by cell/pin, in one orientation."""
    for path in [*lefs, TRACKS]:
        if not Path(path).is_file():
            raise AccessError(f"{path} is missing")
    run.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PIN_ACCESS_LEFS=" ".join(str(path) for path in lefs),
                       PIN_ACCESS_CELLS=" ".join(cells), PIN_ACCESS_ORIENTATION=orientation,
                       PIN_ACCESS_RUN=str(run), PIN_ACCESS_TRACKS=str(TRACKS))
    result = subprocess.run(["openroad", "-python", "-exit", str(ROOT / "tests" / "pin_access.py")],
                            env=environment, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (run / "pin_access.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("[ERROR")]
    if result.returncode or errors:
        raise AccessError(f"pin access in {orientation} failed: {errors or log[-400:]}")
    found = json.loads((run / f"pin_access_{orientation}.json").read_text())
    return {pin: [tuple(point) for point in points] for pin, points in found.items()}


def on_track(point):
    """An access point on a routing column, from which Metal2 leaves on its track."""
    x, _, layer = point
    return layer in ("Metal1", "Metal2") and x % SITE_WIDTH == SITE_WIDTH // 2


def short_pins(found, least=LEAST):
    """Pins with fewer than least access points on the tracks, with their count."""
    return {pin: count for pin, points in found.items()
            if (count := len({point[:2] for point in points if on_track(point)})) < least}


def lefs(*cells):
    return [KIT_LEF / "sg13g2_tech.lef", KIT_LEF / "sg13g2_stdcell.lef", *cells]


def test_every_row_cell_pin_has_two_access_points(tmp_path):
    cells = list(CELLS)
    views = lefs(*(ROOT / "lef" / f"{name}.lef" for name in cells))
    with ThreadPoolExecutor(len(ORIENTATIONS)) as pool:
        found = dict(zip(ORIENTATIONS, pool.map(lambda orientation: access(views, cells, orientation,
                                                                            tmp_path / orientation), ORIENTATIONS)))
    short = {orientation: short_pins(pins) for orientation, pins in found.items()}
    assert not any(short.values()), short
    assert all(len(pins) == sum(len(CELLS[name].PORTS.split()) - 2 for name in cells) for pins in found.values())


def test_one_access_point_is_caught(tmp_path):
    found = access(lefs(ROOT / "tests" / "cases" / "xor2_one_access.lef"), ["jimco_xor2_1"], "R0", tmp_path)
    assert short_pins(found) == {"jimco_xor2_1/A": 1, "jimco_xor2_1/Y": 0}


def test_off_track_points_do_not_count():
    column, between = SITE_WIDTH // 2 + SITE_WIDTH, SITE_WIDTH
    assert short_pins({"c/A": [(column, 1470, "Metal1"), (between, 1470, "Metal1")]}) == {"c/A": 1}
    assert short_pins({"c/A": [(column, 1470, "Metal1"), (column, 1890, "Metal1")]}) == {}
    assert short_pins({"c/A": [(column, 1470, "Metal1"), (column, 1470, "Metal2")]}) == {"c/A": 1}
    assert short_pins({"c/A": [(column, 1470, "Metal2"), (between, 1890, "Metal2")]}) == {"c/A": 1}
    assert short_pins({"c/A": []}) == {"c/A": 0}


def test_missing_view_fails(tmp_path):
    with pytest.raises(AccessError, match="missing"):
        access(lefs(tmp_path / "none.lef"), ["jimco_xor2_1"], "R0", tmp_path)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(AccessError):
        access(lefs(ROOT / "lef" / "jimco_xor2_1.lef"), ["nokit_xor2_1"], "R0", tmp_path)
