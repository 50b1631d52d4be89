import numpy as np
import pytest

from jimco.benches import study

VDD = 1.2


def crossing_at(time, at):
    return np.interp(time, [0, at - 10e-12, at + 10e-12, 4e-9], [0, 0, VDD, VDD])


def test_the_path_goes_back_through_the_input_that_crossed_last_in_either_order():
    time = np.linspace(0, 4e-9, 4001)
    graph = {"g": ["c", "f"], "c": ["a", "b"], "f": ["x5", "cin1"], "a": ["x1", "x2"]}
    for late, early in (("c", "f"), ("f", "c")):
        waves = {f"v({net})": crossing_at(time, at) for net, at in
                 {"x1": 0.1e-9, "x2": 0.3e-9, "a": 0.5e-9, "b": 0.2e-9, late: 1.0e-9, early: 0.7e-9,
                  "x5": 0.05e-9, "cin1": 0.05e-9, "g": 1.5e-9}.items()}
        waves["time"] = time
        chain = study.path(waves, VDD, 0, 4e-9, "g", graph)
        assert [net for net, _ in chain][-2:] == [late, "g"]
        assert chain[-1][1] == pytest.approx(1.5e-9, abs=2e-12)
    assert [net for net, _ in study.path(waves | {"v(f)": crossing_at(time, 1.2e-9)}, VDD, 0, 4e-9, "g", graph)] == \
        ["x5", "f", "g"]


def test_a_net_that_never_crosses_ends_the_path_empty():
    time = np.linspace(0, 4e-9, 401)
    waves = {"time": time, "v(g)": np.zeros_like(time)}
    assert study.path(waves, VDD, 0, 4e-9, "g", {"g": ["c"]}) == []
