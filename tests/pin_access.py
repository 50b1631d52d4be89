# Access points of every row-cell pin in one orientation, by TritonRoute: openroad -python -exit tests/pin_access.py
import json
import os
from pathlib import Path

import odb
from openroad import Design, Tech

tech = Tech()
for path in os.environ["PIN_ACCESS_LEFS"].split():
    tech.readLef(path)
design = Design(tech)
cells = os.environ["PIN_ACCESS_CELLS"].split()
orientation = os.environ["PIN_ACCESS_ORIENTATION"]
run = Path(os.environ["PIN_ACCESS_RUN"])

# One instance of each cell on one row, with gaps between them
database = design.getDb()
chip = odb.dbChip_create(database, database.getTech())
block = odb.dbBlock_create(chip, "pin_access")
site = next(site for library in database.getLibs() for site in library.getSites() if site.getName() == "CoreSite")
site_width, row_height = site.getWidth(), site.getHeight()
columns = 16 * len(cells)
block.setDieArea(odb.Rect(0, 0, columns * site_width, 3 * row_height))
row_orientation = "MX" if orientation in ("MX", "R180") else "R0"
odb.dbRow_create(block, "row", site, 0, row_height, row_orientation, "HORIZONTAL", columns, site_width)

x = 2 * site_width
for name in cells:
    master = database.findMaster(name)
    if master is None:
        raise SystemExit(f"pin_access: no master {name}")
    instance = odb.dbInst_create(block, master, name)
    instance.setOrient(orientation)
    instance.setLocation(x, row_height)
    instance.setPlacementStatus("FIRM")
    for term in instance.getITerms():
        if term.getSigType() not in ("POWER", "GROUND"):
            term.connect(odb.dbNet_create(block, f"{name}_{term.getMTerm().getName()}"))
    x += master.getWidth() + 4 * site_width

# Tracks as the block sets them up, then TritonRoute's pin access
design.evalTclString(f"source {os.environ['PIN_ACCESS_TRACKS']}")
design.evalTclString("set_routing_layers -signal Metal2-Metal4")
design.evalTclString("pin_access")

# Each cell is its own unique instance here, so every access point of a pin belongs to this orientation.
points = {}
for point in block.getAccessPoints():
    term = point.getMPin().getMTerm()
    key = f"{term.getMaster().getName()}/{term.getName()}"
    points.setdefault(key, set()).add((*point.getPoint(), point.getLayer().getName()))
found = {}
for name in cells:
    for term in database.findMaster(name).getMTerms():
        if term.getSigType() not in ("POWER", "GROUND"):
            key = f"{name}/{term.getName()}"
            found[key] = sorted(points.get(key, ()))
(run / f"pin_access_{orientation}.json").write_text(json.dumps(found, indent=1) + "\n")
