import numpy as np
import pytest

from jimco.benches import column, study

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


def vector(delay, peak, rms=50e-6, energy=100e-15):
    return column.Vector("right", delay, peak, rms, energy)


def test_the_report_gives_the_slice_column_beside_the_cell_and_kit_columns():
    cells = [vector(300e-12, 200e-6), vector(500e-12, 100e-6)]
    slices = [vector(600e-12, 250e-6, energy=150e-15), vector(400e-12, 90e-6)]
    kit = [vector(250e-12, 210e-6), vector(400e-12, 120e-6)]
    results = {"slices": slices, "cells": cells, "kit": kit}
    steps = [(0, 0, 0, 0, 0), (1, 2, 3, 4, 5), (5, 4, 3, 2, 1)]
    found = {"typ_1p20V_25C": {
        "figures": column.figures(slices, kit, cells),
        "loudest": [(k + 1, steps[k], steps[k + 1], {library: results[library][k] for library in results})
                    for k in (0, 1)],
        "paths": {"cells": (2, [("x1_0", 10e-12), ("sum_0", 480e-12)]),
                  "slices": (1, [("x3_1", 12e-12), ("xslice_1.b", 200e-12), ("carry_1", 590e-12)]),
                  "kit": (2, [("x2_0", 9e-12), ("sum_0", 390e-12)])}}}
    text = study.report(4, 2, 1, found, {"typ_1p20V_25C": "plot.svg"}, "abc1234")
    lines = text.splitlines()

    head = next(line for line in lines if line.startswith("| Figure |"))
    assert head == "| Figure | slices, typ_1p20V_25C | cells, typ_1p20V_25C | kit, typ_1p20V_25C |"
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("| ")]
    rows = {row[0]: row[1:] for row in table}
    assert rows["Worst delay (ps)"] == ["600", "500", "400"]
    assert rows["Worst delay over the kit's"] == ["1.5", "1.25", ""]
    assert rows["Energy per vector (fJ)"] == ["125", "100", "100"]
    assert rows["Peak current not below the kit's (vectors)"] == ["1", "0", ""]
    assert "| 1 | 0 0 0 0 0 | 1 2 3 4 5 | 250 | 200 | 210 | 50 | 50 | 50 |" in lines
    assert "Slowest vector of the slice column, vector 1, stage by stage " \
           "(crossing after the earliest input crossing):" in lines
    assert "| xslice_1.b | 200 |" in lines and "![Supply current of vector 1](plot.svg)" in lines
