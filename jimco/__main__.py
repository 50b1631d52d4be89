"""Draw the cells and write their views."""

import argparse
import sys
from pathlib import Path

from jimco import datasheet
from jimco.cells import CELLS
from jimco.lef import block, macro, site
from jimco.slices import SLICES, SUPPORT
from jimco.verilog import model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco")
    parser.add_argument("view", choices=["gds", "lef", "verilog", "datasheet", "all"])
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="folder that receives gds, lef and verilog")
    args = parser.parse_args(argv)

    every = CELLS | SLICES | SUPPORT
    unknown = [name for name in args.cells if name not in every]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the cells are {', '.join(every)}")
    out = Path(args.out)
    if args.view == "datasheet":
        datasheet.write([every[name] for name in args.cells or every], out / "datasheets")
        return 0
    if args.view in ("lef", "all"):
        (out / "lef").mkdir(parents=True, exist_ok=True)
        (out / "lef" / "jimco_site.lef").write_text(site("python -m jimco lef"))
    for name in args.cells or every:
        module = every[name]
        cell = module.draw()
        ports = module.PORTS.split()
        if args.view in ("gds", "all"):
            cell.write_gds(out / "gds" / f"{name}.gds")
        if args.view in ("lef", "all"):
            path = out / "lef" / f"{name}.lef"
            path.parent.mkdir(parents=True, exist_ok=True)
            if name in CELLS:
                path.write_text(macro(cell, ports, module.FUNCTIONS, "python -m jimco lef"))
            else:
                path.write_text(block(cell, ports, module.FUNCTIONS, "python -m jimco lef", getattr(module, "PASSIVE", ())))
        if args.view in ("verilog", "all"):
            path = out / "verilog" / f"{name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(model(name, ports, module.FUNCTIONS, "python -m jimco verilog", feeds=getattr(module, "PASSIVE", ())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
