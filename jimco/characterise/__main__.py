"""Characterise the row cells and slices: python -m jimco.characterise [--corner NAME ...]"""

import argparse
import resource
import sys
import time

from jimco.cells import CELLS
from jimco.slices import SLICES, SUPPORT
from jimco.characterise import library, spice


def cpu_seconds():
    """CPU time of the ngspice runs that have ended."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    corners = spice.corners()
    parser = argparse.ArgumentParser(prog="python -m jimco.characterise")
    parser.add_argument("--corner", action="append", choices=sorted(corners), help="default: every corner")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--work", default="build/characterise", help="folder of the run folders")
    parser.add_argument("--out", default="build/lib", help="folder that receives the Liberty files")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the core count)")
    args = parser.parse_args(argv)

    for name in args.corner or sorted(corners):
        start = time.monotonic()
        before = cpu_seconds()
        modules = list(CELLS.values()) + list(SLICES.values()) + [module for module in SUPPORT.values() if module.FUNCTIONS]
        work = library.Characterisation(modules, corners[name], args.extracted, args.work, args.workers)
        work.plan()
        library.write(work, f"{args.out}/jimco_{name}.lib")
        library.dump(work, f"{args.out}/jimco_{name}.json")
        library.save(work, work.folder / "results.json")
        library.save_walks(work, work.folder / "charge.json")
        for cell, count in work.counts.items():
            print(f"{name} {cell}: {count} transients")
        print(f"{name}: {sum(work.counts.values())} transients in {time.monotonic() - start:.0f} s, "
              f"{(cpu_seconds() - before) / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
