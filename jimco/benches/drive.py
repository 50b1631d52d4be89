"""The drive that the XOR-XNOR's pass inputs need: the lowest high and the largest source resistance that flip it."""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jimco.characterise import measure, spice
from jimco.characterise.measure import MeasureError

CELL = "jimco_xorxnor2_1"

# Highs as shares of the supply, and source resistances from the supply, one lone cell each
SHARES = tuple(round(0.30 + 0.02 * step, 2) for step in range(36))
RESISTANCES = tuple(round(1e3 * 10 ** (step / 10), -1) for step in range(31))

FIGURES = "figures.json"

STEP_AT = 1e-9
STOP = 20e-9

# The moving pin with the other pin held low (X must rise) or high (X must fall)
CASES = (("A", 0), ("A", 1), ("B", 0), ("B", 1))


def deck(pin, other, kind):
    """One run: a lone cell for each high (kind 'level') or each source resistance (kind 'resistance')."""
    values = SHARES if kind == "level" else RESISTANCES
    lines = [f"* Drive of the XOR-XNOR: {pin} rises by {kind}, the other pin at {other}",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vother other 0 {'{vdd}' if other else 0}"]
    for index, value in enumerate(values):
        high = f"{{{value}*vdd}}" if kind == "level" else "{vdd}"
        source = f"in{index}" if kind == "level" else f"source{index}"
        lines.append(f"v{index} {source} 0 pwl(0 0 {STEP_AT:.3e} 0 {STEP_AT + 50e-12:.4e} {high})")
        if kind == "resistance":
            lines.append(f"r{index} {source} in{index} {value:g}")
        inputs = f"in{index} other" if pin == "A" else f"other in{index}"
        lines.append(f"x{index} {inputs} x{index} xn{index} vdd vss {CELL}")
    lines += [".control", f"tran 10p {STOP:.3e} 0 50p", "let supply = v(vdd)[0]", 'echo "vdd = $&supply"',
              "let last = length(time) - 1"]
    for index in range(len(values)):
        for net in (f"x{index}", f"xn{index}"):
            lines += [f"let final = v({net})[last]", f'echo "{net} = $&final"']
    return lines + [".endc", ".end"]


def flips(found, other, kind):
    """Whether each lone cell settled in the state its inputs ask for."""
    if "vdd" not in found:
        raise MeasureError("the drive run printed no supply")
    vdd = found["vdd"]
    values = SHARES if kind == "level" else RESISTANCES
    result = []
    for index, value in enumerate(values):
        try:
            x, xn = found[f"x{index}"], found[f"xn{index}"]
        except KeyError as error:
            raise MeasureError(f"the drive run printed no {error.args[0]}") from None
        high = value * vdd if kind == "level" else vdd
        result.append(x < 0.1 * vdd and xn > 0.9 * vdd if other else x > 0.9 * high and xn < 0.1 * vdd)
    return result


def lowest(values, works):
    """The lowest value from which every higher one works, or None if the highest fails."""
    found = None
    for value, ok in sorted(zip(values, works), reverse=True):
        if not ok:
            break
        found = value
    return found


def largest(values, works):
    """The largest value up to which every lower one works, or None if the lowest fails."""
    found = None
    for value, ok in sorted(zip(values, works)):
        if not ok:
            break
        found = value
    return found


def run(corner, netlists, folder, seed=None, workers=None):
    """The worst case's lowest flipping high (V) and largest flipping source resistance (ohm)."""
    jobs = [(pin, other, kind) for pin, other in CASES for kind in ("level", "resistance")]

    def one(job):
        pin, other, kind = job
        lines = deck(pin, other, kind)
        lines = spice.header(corner, netlists, lines[0].lstrip("* "), seed) + lines[1:]
        return flips(spice.figures(spice.simulate(lines, Path(folder) / f"{pin}{other}_{kind}", "drive")), other, kind)

    with ThreadPoolExecutor(workers or spice.cores()) as pool:
        works = dict(zip(jobs, pool.map(one, jobs)))
    cases = {(pin, other): (lowest(SHARES, works[pin, other, "level"]), largest(RESISTANCES, works[pin, other, "resistance"]))
             for pin, other in CASES}
    levels, resistances = zip(*cases.values())
    found = {"lowest_high_v": None if None in levels else max(levels) * corner.vdd,
             "largest_ohm": None if None in resistances else min(resistances), "cases": cases}
    written = dict(found, cases=[[pin, other, *values] for (pin, other), values in cases.items()])
    (Path(folder) / FIGURES).write_text(json.dumps(written, indent=1) + "\n")
    return found


def stored(folder):
    """The figures that run wrote in folder, for a test that needs them after make has run the sweep."""
    path = Path(folder) / FIGURES
    try:
        written = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}; run make first") from None
    except json.JSONDecodeError:
        raise MeasureError(f"{path} is garbled") from None
    try:
        cases = {(pin, int(other)): (lowest, largest) for pin, other, lowest, largest in written["cases"]}
        found = {"lowest_high_v": written["lowest_high_v"], "largest_ohm": written["largest_ohm"], "cases": cases}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path} holds garbled figures") from None
    if set(cases) != set(CASES):
        raise MeasureError(f"{path} does not hold the cases {CASES}")
    return found


def restore_deck(load):
    """Two lone cells whose new level comes through a pass device and is finished by the feedback pair alone."""
    edge = f"{STEP_AT:.3e} {{vdd}} {STEP_AT + 50e-12:.4e} 0"
    return ["* Levels that only the XOR-XNOR's feedback pair finishes", "vdd vdd 0 {vdd}", "vss vss 0 0",
            f"vfall afall 0 pwl(0 {{vdd}} {edge})", f"vrise arise 0 pwl(0 0 {STEP_AT:.3e} 0 {STEP_AT + 50e-12:.4e} {{vdd}})",
            "vhigh high 0 {vdd}",
            f"xlow afall vss xlow xnlow vdd vss {CELL}", f"xhigh arise high xhigh xnhigh vdd vss {CELL}",
            f"clow xlow 0 {load:.4e}", f"chigh xnhigh 0 {load:.4e}",
            ".control", "set filetype=binary", f"tran 5p {STOP:.3e} 0 10p",
            "write restore.raw v(vdd) v(afall) v(arise) v(xlow) v(xnhigh)", ".endc", ".end"]


def restore_times(waves):
    """A falling with B low until X is within 10% of the supply of low, and A rising with B high until XN is
    within 10% of high: the time from A's half-supply crossing."""
    time = waves["time"]
    vdd = float(waves["v(vdd)"][0])
    found = {}
    for name, source, output, edge, level in (("low", "v(afall)", "v(xlow)", "fall", 0.1),
                                              ("high", "v(arise)", "v(xnhigh)", "rise", 0.9)):
        start = measure.first_crossing(time, waves[source], measure.DELAY_LEVEL * vdd, edge, 0, time[-1])
        found[name] = measure.first_crossing(time, waves[output], level * vdd, edge, start, time[-1]) - start
    return found


def restore(corner, netlists, folder, load):
    lines = restore_deck(load)
    lines = spice.header(corner, netlists, lines[0].lstrip("* ")) + lines[1:]
    spice.simulate(lines, folder, "restore")
    return restore_times(spice.read_raw(Path(folder) / "restore.raw"))
