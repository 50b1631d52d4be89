"""Feedback-pair sizes of the XOR-XNOR on the cascade and drive benches: python -m jimco.benches.sizing"""

import argparse
import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jimco.benches import cascade, drive
from jimco.cells import xorxnor2
from jimco.cells.common import LENGTH, NMOS_WIDTH
from jimco.characterise import spice

ROOT = Path(__file__).parents[2]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("jimco_xorxnor2_1", "jimco_mux2_1", "jimco_xor2_1", "sg13g2_buf_1")

# The feedback devices by model, gate and the two nets of their channel
FEEDBACK = {"nmos": ("sg13_lv_nmos", "XN", {"X", "VSS"}), "pmos": ("sg13_lv_pmos", "X", {"XN", "VDD"})}

# Sizes tried for each feedback device, (width, length) in um; the last of each is the first drawing's
NMOS_SIZES = ((0.15, 0.26), (0.3, 0.26), (0.3, 0.13), (0.64, 0.13))
PMOS_SIZES = ((0.15, 0.5), (0.15, 0.26), (0.22, 0.26), (0.3, 0.26), (0.3, 0.13), (0.82, 0.13))


class SizingError(Exception):
    pass


def resize(text, sizes):
    """The XOR-XNOR netlist with each feedback device at its (width, length) in um, by kind.

    Diffusion areas follow the width; perimeters are left as drawn."""
    found = {kind: 0 for kind in sizes}
    lines = []
    for line in text.splitlines():
        words = line.split()
        for kind, (width, length) in sizes.items():
            model, gate, channel = FEEDBACK[kind]
            if len(words) > 5 and words[5] == model and words[2] == gate and {words[1], words[3]} == channel:
                found[kind] += 1
                old = float(re.search(r"\bw=([\d.]+)u", line)[1])
                line = re.sub(r"\bw=[\d.]+u", f"w={width:g}u", line)
                line = re.sub(r"\bl=[\d.]+u", f"l={length:g}u", line)
                line = re.sub(r"\b(ad|as)=([\d.e+-]+)p", lambda m: f"{m[1]}={float(m[2]) * width / old:.5g}p", line)
        lines.append(line)
    missing = [kind for kind, count in found.items() if count != 1]
    if missing:
        raise SizingError(f"the netlist has no single feedback {' or '.join(missing)} device")
    return "\n".join(lines) + "\n"


def candidate(folder, sizes):
    """The extracted cells with the feedback pair at the given sizes."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in CELLS:
        source = EXTRACTED / f"{name}.spice"
        if not source.exists():
            raise SizingError(f"{source} is missing: run make first")
        text = source.read_text()
        path = folder / source.name
        path.write_text(resize(text, sizes) if name == "jimco_xorxnor2_1" else text)
        paths.append(path)
    return paths


def label(sizes):
    return "_".join(f"{kind[0]}{width:g}x{length:g}" for kind, (width, length) in sizes.items())


def study(folder, corners, grid, workers):
    """Cascade and drive figures for each pair of sizes at each corner."""
    jobs = list(itertools.product(range(len(grid)), corners))

    def one(job):
        index, corner = job
        place = folder / label(grid[index]) / corner.name
        netlists = candidate(place / "cells", grid[index])
        found = cascade.run(corner, netlists, place / "cascade")
        found.update(drive.run(corner, netlists[:1], place / "drive", workers=1))
        return found

    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def table(results, corners, grid):
    header = "| NMOS W by L (um) | PMOS W by L (um) | " + " | ".join(
        f"{corner.name} errors, late | slowest stage (ps) | lowest high (V) | largest source (kohm)"
        for corner in corners) + " |"
    lines = [header, "|" + "---|" * (header.count("|") - 1)]
    for index, sizes in enumerate(grid):
        cells = [f"{sizes['nmos'][0]:g} by {sizes['nmos'][1]:g}", f"{sizes['pmos'][0]:g} by {sizes['pmos'][1]:g}"]
        for corner in corners:
            found = results[index, corner]
            high = "none" if found["lowest_high_v"] is None else f"{found['lowest_high_v']:.2f}"
            ohm = "none" if found["largest_ohm"] is None else f"{found['largest_ohm'] / 1e3:.3g}"
            cells += [f"{found['errors']}, {found['late']}", f"{found['slowest_ps']:.0f}", high, ohm]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    if found.returncode:
        raise SizingError("the commit of this run cannot be read")
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def document(results, corners, grid, drawn):
    return "\n".join([
        f"<!-- Written by python -m jimco.benches.sizing at commit {commit()}; do not edit. -->",
        "# Feedback pair of jimco_xorxnor2_1", "",
        "Each row takes the extracted jimco_xorxnor2_1 of this commit and sets only its feedback NMOS (MN5, gate "
        "XN) and feedback PMOS (MP5, gate X) to the sizes given. The cascade bench (benches/xorxnor_cascade.sp) "
        "counts wrong and late levels over its walk and gives the slowest stage. The drive bench gives the lowest "
        "high on a moving input that still flips a lone cell and the largest source resistance from the supply that "
        "still flips it, in the worst of its four cases.", "",
        *table(results, corners, grid), "",
        f"The drawn cell has MN5 at {drawn['nmos'][0]:g} by {drawn['nmos'][1]:g} um and MP5 at "
        f"{drawn['pmos'][0]:g} by {drawn['pmos'][1]:g} um.", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.sizing")
    parser.add_argument("--work", default="build/sizing", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "results" / "xorxnor_sizing.md", type=Path)
    parser.add_argument("--workers", type=int, default=spice.cores())
    args = parser.parse_args(argv)
    corners = list(spice.corners().values())
    grid = [{"nmos": nmos, "pmos": pmos} for nmos, pmos in itertools.product(NMOS_SIZES, PMOS_SIZES)]
    drawn = {"nmos": (NMOS_WIDTH / 1000, LENGTH / 1000),
             "pmos": (xorxnor2.FEEDBACK_WIDTH / 1000, xorxnor2.FEEDBACK_LENGTH / 1000)}
    if drawn not in grid:
        grid.append(drawn)
    results = study(args.work, corners, grid, args.workers)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(document(results, corners, grid, drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main())
