"""The cascade bench at the skewed model sections, which signoff does not run: mismatch at ss and sf, nominal at fs."""

import pytest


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
def test_every_mismatch_sample_settles_right_and_in_time(cascade_runs, process):
    assert misses(cascade_runs, process) == {}


def test_the_nominal_bench_at_fs_settles_right_and_in_time(cascade_runs):
    assert misses(cascade_runs, "fs") == {}
