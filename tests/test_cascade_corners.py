"""The cascade bench at the skewed model sections, which signoff does not run: mismatch at ss and sf, nominal at fs."""

import pytest


def misses(results, process):
    return {seed: (found["errors"], found["late"], found["wrong_at"], found["late_at"])
            for (section, seed), found in results.items() if section == process
            and (found["errors"] or found["late"])}


@pytest.mark.parametrize("process", ["ss", "sf"])
def test_every_mismatch_sample_settles_right_and_in_time(cascade_runs, process):
    assert misses(cascade_runs, process) == {}


def test_the_nominal_bench_at_fs_settles_right_and_in_time(cascade_runs):
    assert misses(cascade_runs, "fs") == {}
