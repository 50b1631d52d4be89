"""A small ngspice runner for our own benches, with the kit's models at one corner."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
CORNERS = {"typ_1p20V_25C": ("mos_tt", 1.2, 25), "slow_1p08V_125C": ("mos_ss", 1.08, 125)}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SpiceError(Exception):
    pass


def run(deck, folder, corner, includes=()):
    """Runs a bench deck at a corner and returns the figures it echoes as 'name = number'."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    section, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")

    title, body = deck.split("\n", 1)
    header = [title, f".lib cornerMOSlv.lib {section}", f".temp {temp}", f".param vdd={vdd}"]
    header += [f".include {Path(path).resolve()}" for path in includes]
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT), timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return figures(result.stdout, result.returncode)


def figures(output, returncode=0):
    if returncode:
        raise SpiceError(f"ngspice exited with {returncode}")
    if re.search(r"^(Error|.*\berror\b)", output, re.M | re.I):
        raise SpiceError("ngspice reported an error")
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SpiceError(f"figure {match[1]} is not a number: {match[2]}") from None
    if not found:
        raise SpiceError("ngspice printed no figure")
    return found
