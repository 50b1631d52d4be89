"""Ideal waveforms of nets that step between logic levels, for the bench measurement tests."""

import numpy as np


def stepped(states, nets, period, crossing, vdd, points_per_step=2000, edge=20e-12):
    """A wave for each net over len(states) steps: each change crosses half the supply crossing(index, net)
    after its step starts, with a straight edge of the given length."""
    time = np.linspace(0, len(states) * period, len(states) * points_per_step + 1)
    waves = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    for net in nets:
        corners, values = [0.0], [states[0][net] * vdd]
        for index in range(1, len(states)):
            if states[index][net] != states[index - 1][net]:
                middle = index * period + crossing(index, net)
                corners += [middle - edge / 2, middle + edge / 2]
                values += [states[index - 1][net] * vdd, states[index][net] * vdd]
        corners.append(time[-1])
        values.append(values[-1])
        waves[f"v({net.lower()})"] = np.interp(time, corners, values)
    return waves
