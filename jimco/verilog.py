"""Functional Verilog models of the row cells, with path delays from the typical Liberty file."""

from pathlib import Path

from jimco.characterise import liberty

TIMING_LIBERTY = Path(__file__).parents[1] / "lib" / "jimco_typ_1p20V_25C.lib"

# Path delays are the table entries at 174 ps input transition and 23.4 fF load.
SLEW_INDEX, LOAD_INDEX = 2, 1

# The slices' 5 by 5 grid has no 23.4 fF, so theirs are taken at 174 ps and 39 fF.
SLICE_INDEX = 1, 1


def expression(function):
    return function.replace("!", "~")


def delays(name, path=TIMING_LIBERTY):
    """{(related pin, output): (rise ns, fall ns)}, the slowest arc of each pair; empty without the file."""
    if not Path(path).exists():
        return {}
    library = liberty.parse(Path(path).read_text())
    cells = [cell for cell in library.all("cell") if cell.name == name]
    if not cells:
        return {}
    found = {}
    for pin in cells[0].all("pin"):
        for timing in pin.all("timing"):
            key = (timing.attributes["related_pin"], pin.name)
            rises, falls = liberty.values(timing.first("cell_rise")), liberty.values(timing.first("cell_fall"))
            point = (SLEW_INDEX, LOAD_INDEX) if rises.shape == (7, 7) else SLICE_INDEX
            rise, fall = rises[point], falls[point]
            old = found.get(key, (0, 0))
            found[key] = (max(old[0], rise), max(old[1], fall))
    return found


def model(name, ports, functions, command, path=TIMING_LIBERTY, feeds=()):
    """A feed-through port is an inout that the module leaves alone: its two edges are one net."""
    signals = [port for port in ports if port not in ("VDD", "VSS", "SUB")]
    inputs = [port for port in signals if port not in functions and port not in feeds]
    lines = [f"// Written by {command}; do not edit.",
             "`timescale 1ns/1ps", "`celldefine",
             f"module {name} ({', '.join(signals)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in functions]
    lines += [f"  inout {port};" for port in signals if port in feeds]
    lines += [""]
    lines += [f"  assign {port} = {expression(function)};" for port, function in functions.items()]
    paths = delays(name, path)
    if paths:
        lines += ["", "  specify"]
        lines += [f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});"
                  for (related, output), (rise, fall) in paths.items()]
        lines += ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
