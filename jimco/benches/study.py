"""Our slice and cell columns against the kit column over many vectors:
python -m jimco.benches.study --bits 4 --vectors 1024"""

import argparse
import sys
from pathlib import Path

import numpy as np

from jimco.benches import column, levels
from jimco.benches.sizing import commit
from jimco.characterise import spice
from jimco.characterise.measure import MeasureError

ROOT = Path(__file__).parents[2]
SHOWN = 10

# Columns in the order the report gives them
LABELS = {"slices": "slices", "cells": "cells", "kit": "kit"}
COLOURS = {"slices": "#208040", "cells": "#c03020", "kit": "#2050c0"}

# Rows of the results table; the kit column has no ratio or misses of its own
ROWS = [("Worst delay (ps)", "worst_ps"), ("Median delay (ps)", "median_ps"), ("Peak current (uA)", "peak_ua"),
        ("RMS current (uA)", "rms_ua"), ("Energy per vector (fJ)", "energy_fj"), ("Wrong vectors", "wrong_vectors"),
        ("Late vectors", "late_vectors"), ("Worst delay over the kit's", "worst_ratio"),
        ("Energy over the kit's", "energy_ratio"), ("Peak current not below the kit's (vectors)", "peak_misses"),
        ("RMS current not below the kit's (vectors)", "rms_misses")]


def path(waves, vdd, start, stop, output, graph):
    """The chain of last half-supply crossings that ends at output: from each net, back to the input of its
    cell that crossed last before it, until a column input."""
    chain = []
    net, at = output, levels.last_crossing(waves["time"], waves[f"v({output})"], vdd, start, stop)
    while at is not None:
        chain.append((net, at))
        causes = [(levels.last_crossing(waves["time"], waves[f"v({pin})"], vdd, start, at), pin)
                  for pin in graph.get(net, []) if pin != "vss"]
        causes = [(time, pin) for time, pin in causes if time is not None]
        if not causes:
            break
        at, net = max(causes)
    return chain[::-1]


def worst_path(folder, steps, bits, period, results, pieces, library="slices"):
    """The path of the slowest timed vector of one column, with the piece that holds it."""
    index = max((k for k, vector in enumerate(results) if vector.delay is not None), key=lambda k: results[k].delay)
    size = len(pieces[0]) - 1
    piece, offset = index // size, index % size + 1
    waves = spice.read_raw(Path(folder) / f"piece{piece}" / "column.raw")
    vdd = float(waves["v(vdd)"][0])
    start, stop = offset * period, (offset + 1) * period
    outputs = [(levels.last_crossing(waves["time"], waves[f"v({pin})"], vdd, start, stop), pin)
               for pin in column.outputs(bits)]
    _, latest = max((time, pin) for time, pin in outputs if time is not None)
    moved = [levels.first_crossing(waves["time"], waves[f"v({pin})"], vdd, start, stop) for pin in column.inputs(bits)]
    first = min(time for time in moved if time is not None)
    chain = path(waves, vdd, start, stop, latest, column.drivers(bits, library))
    return index + 1, [(net, time - first) for net, time in chain]


def current_plot(folder, index, pieces, period, path_svg):
    """Supply current of every column over one vector, as an SVG polyline plot."""
    size = len(pieces[0]) - 1
    piece, offset = (index - 1) // size, (index - 1) % size + 1
    traces = {}
    for library in LABELS:
        waves = spice.read_raw(Path(folder) / library / f"piece{piece}" / "column.raw")
        inside = (waves["time"] >= offset * period) & (waves["time"] <= (offset + 1) * period)
        traces[library] = ((waves["time"][inside] - offset * period) * 1e9, -waves["i(vdd)"][inside] * 1e6)
    top = max(float(np.max(np.abs(trace[1]))) for trace in traces.values())
    width, height, margin = 640, 320, 50
    scale_x, scale_y = (width - 2 * margin) / (period * 1e9), (height - 2 * margin) / (2 * top)
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             'font-family="DejaVu Sans" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{margin}" y1="{height / 2}" x2="{width - margin}" y2="{height / 2}" stroke="grey"/>',
             f'<line x1="{margin}" y1="{margin}" x2="{margin}" y2="{height - margin}" stroke="grey"/>',
             f'<text x="{margin}" y="{margin - 20}">Supply current of vector {index} (uA against ns)</text>']
    for value in (top, 0, -top):
        lines.append(f'<text x="{margin - 5}" y="{height / 2 - value * scale_y + 4:.1f}" '
                     f'text-anchor="end">{value:.0f}</text>')
    for tick in range(int(period * 1e9) + 1):
        lines.append(f'<text x="{margin + tick * scale_x:.1f}" y="{height - margin + 15}" '
                     f'text-anchor="middle">{tick}</text>')
    for row, (library, (time, current)) in enumerate(traces.items()):
        points = " L ".join(f"{margin + t * scale_x:.1f} {height / 2 - c * scale_y:.1f}" for t, c in zip(time, current))
        lines += [f'<path fill="none" stroke="{COLOURS[library]}" stroke-width="1.5" d="M {points}"/>',
                  f'<text x="{width - margin - 80}" y="{margin + 15 * row}" '
                  f'fill="{COLOURS[library]}">{LABELS[library]}</text>']
    Path(path_svg).write_text("\n".join(lines + ["</svg>"]) + "\n")


def cell(figures, library, name):
    key = column.PREFIXES[library] + name
    if key not in figures:
        return ""
    return f"{figures[key]:.4g}"


def report(bits, count, seed, found, svg, revision):
    lines = [f"<!-- Written by python -m jimco.benches.study --bits {bits} --vectors {count} at commit {revision}; "
             "do not edit. -->", f"# Our {bits}-bit columns against the kit column", "",
             f"Three columns run the same {count} random vectors (seed {seed}) with sg13g2_buf_1 on every pin, each "
             "from one supply that feeds the column and all its buffers. The slice column is the product, built of "
             "the drawn jimco_c52_slice, so it carries the block's own extracted routing. The cell column joins our "
             "extracted cells (jimco_xorxnor2_1, jimco_mux2_1 and jimco_xor2_1) with ideal wires. The kit column is "
             "built of sg13g2_xor2_1 and sg13g2_mux2_1. Delay runs from the earliest input crossing to the latest output "
             "crossing, glitches included, over the vectors that change an output and settle right. Peak and RMS "
             "current are taken over each vector's period. Ratios and misses compare each of our columns with the "
             "kit column, and a miss is a vector whose current is not below the kit column's.", "",
             "| Figure | " + " | ".join(f"{LABELS[library]}, {corner}" for corner in found for library in LABELS) +
             " |", "|---|" + "---|" * len(found) * len(LABELS)]
    for title, name in ROWS:
        lines.append(f"| {title} | " + " | ".join(cell(result["figures"], library, name)
                                                 for result in found.values() for library in LABELS) + " |")
    for corner, result in found.items():
        lines += ["", f"## {corner}", "", f"The {SHOWN} vectors with the largest peak current of the slice column:", "",
                  "| Vector | Operands before | Operands after | " +
                  " | ".join(f"Peak, {LABELS[library]} (uA)" for library in LABELS) + " | " +
                  " | ".join(f"RMS, {LABELS[library]} (uA)" for library in LABELS) + " |",
                  "|---|---|---|" + "---|" * 2 * len(LABELS)]
        for index, before, after, vectors in result["loudest"]:
            lines.append(f"| {index} | {' '.join(map(str, before))} | {' '.join(map(str, after))} | " +
                         " | ".join(f"{vectors[library].peak * 1e6:.0f}" for library in LABELS) + " | " +
                         " | ".join(f"{vectors[library].rms * 1e6:.0f}" for library in LABELS) + " |")
        for library in LABELS:
            index, chain = result["paths"][library]
            lines += ["", f"Slowest vector of the {column.TITLES[library]} column, vector {index}, "
                          "stage by stage (crossing after the earliest input crossing):", "",
                      "| Net | Crossing (ps) |", "|---|---|"]
            lines += [f"| {net} | {time * 1e12:.0f} |" for net, time in chain]
        lines += ["", f"![Supply current of vector {result['loudest'][0][0]}]({svg[corner]})"]
    return "\n".join(lines) + "\n"


def corner_study(name, steps, bits, cells, work, out, workers, count):
    """One corner of the study: its figures, loudest vectors, slowest paths and misses, and the plot's file name."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(spice.header(spice.corners()[name], [], name)[1:]) + "\n")
    period = column.PERIODS[name]
    results = column.simulate(header, cells, steps, bits, period, folder, workers, count, inner=True)
    pieces = column.pieces(steps, count)
    slices, kit, cells = results["slices"], results["kit"], results["cells"]
    loudest = sorted(range(len(slices)), key=lambda k: slices[k].peak, reverse=True)[:SHOWN]
    found = {
        "figures": column.figures(slices, kit, cells),
        "loudest": [(k + 1, steps[k], steps[k + 1], {library: results[library][k] for library in LABELS})
                    for k in loudest],
        "paths": {library: worst_path(folder / library, steps, bits, period, results[library], pieces, library)
                  for library in LABELS}}
    column.write_misses(folder / "misses.csv", steps, slices, kit)
    column.write_misses(folder / "cell_misses.csv", steps, cells, kit, "cell_")
    svg = f"study_{bits}bit_{name}.svg"
    out.mkdir(parents=True, exist_ok=True)
    current_plot(folder, loudest[0] + 1, pieces, period, out / svg)
    return found, svg


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.study")
    parser.add_argument("--bits", type=int, default=4)
    parser.add_argument("--vectors", type=int, default=1024)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results")
    parser.add_argument("--workers", type=int, default=spice.cores())
    args = parser.parse_args(argv)

    # The commit is read before any plot is written, so that the run's own outputs do not count as changes.
    revision = commit()
    steps = column.vectors(args.vectors, args.bits, args.seed)
    count = max(1, args.workers // 2) * 4
    found, svg = {}, {}
    try:
        cells = {library: column.netlists(library) for library in column.CELLS}
        for name in spice.corners():
            found[name], svg[name] = corner_study(name, steps, args.bits, cells, args.work, args.out, args.workers,
                                                  count)
    except (column.ColumnError, MeasureError, spice.SpiceError, KeyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    (args.out / f"study_{args.bits}bit.md").write_text(report(args.bits, args.vectors, args.seed, found, svg, revision))
    return 0


if __name__ == "__main__":
    sys.exit(main())
