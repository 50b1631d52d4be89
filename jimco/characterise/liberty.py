"""Liberty writing, and a small reader for the tables of our files and the kit's."""

import re
from dataclasses import dataclass, field

import numpy as np

TIME, CAP, ENERGY, LEAKAGE = 1e-9, 1e-12, 1e-12, 1e-12


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table(name, template, index_1, index_2, values, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{row(np.asarray(index_1) / TIME)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{row(np.asarray(index_2) / CAP)}");')
        body = [f'"{row(np.asarray(line) / scale)}"' for line in values]
        lines.append(f"{pad}  values ( \\")
        lines += [f"{pad}    {text}{', ' if k < len(body) - 1 else ''}\\" for k, text in enumerate(body)]
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("{row(np.asarray(values) / scale)}");')
    return lines + [f"{pad}}}"]


def templates(slews, loads):
    """Names of the delay, energy and input-energy templates of a grid."""
    size = f"{len(slews)}x{len(loads)}"
    return f"delay_{size}", f"energy_{size}", f"energy_{len(slews)}"


def header(name, corner, grids, command):
    """The library's head, with the templates of each (slews, loads) grid."""
    lines = [
        f"/* Written by {command}; do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_max_transition : " + number(max(max(slews) for slews, _ in grids) / TIME) + ";",
        "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};", "  }", f"  default_operating_conditions : {name};",
        f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
    ]
    for slews, loads in grids:
        delay, energy, energy_input = templates(slews, loads)
        lines += [
            f"  lu_table_template ({delay}) {{", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(np.asarray(slews) / TIME)}");', f'    index_2 ("{row(np.asarray(loads) / CAP)}");', "  }",
            f"  power_lut_template ({energy}) {{", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(np.asarray(slews) / TIME)}");', f'    index_2 ("{row(np.asarray(loads) / CAP)}");', "  }",
            f"  power_lut_template ({energy_input}) {{", "    variable_1 : input_transition_time;",
            f'    index_1 ("{row(np.asarray(slews) / TIME)}");', "  }",
        ]
    return lines


def sdf_condition(when):
    terms = [term.strip() for term in when.split("&")]
    return " && ".join(f"({term[1:]} == 1'b0)" if term.startswith("!") else f"({term} == 1'b1)" for term in terms)


# Reading

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    def all(self, kind):
        return [child for child in self.children if child.kind == kind]

    def first(self, kind, name=None):
        for child in self.children:
            if child.kind == kind and (name is None or child.name == name):
                return child
        raise LibertyError(f"{self.kind} ({self.name}) has no {kind} {name or ''}".rstrip())


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def parse(text):
    """The library group of a Liberty text."""
    tokens = TOKEN.findall(re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " "))
    position = 0

    def peek():
        if position >= len(tokens):
            raise LibertyError("the Liberty text ends inside a group")
        return tokens[position]

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def arguments():
        found = []
        while (token := take()) != ")":
            if token != ",":
                found.append(token.strip('"'))
        return found

    def body(kind, name):
        found = Group(kind, name)
        while (token := take()) != "}":
            following = take()
            if following == ":":
                words = []
                while peek() not in (";", "}"):
                    words.append(take().strip('"'))
                if peek() == ";":
                    take()
                found.attributes[token] = " ".join(words)
            elif following == "(":
                listed = arguments()
                if peek() == "{":
                    take()
                    found.children.append(body(token, ", ".join(listed)))
                else:
                    if peek() == ";":
                        take()
                    found.attributes.setdefault(token, listed)
            else:
                raise LibertyError(f"unexpected {following!r} after {token!r}")
        return found

    if tokens[:2] != ["library", "("]:
        raise LibertyError("the text is no Liberty library")
    position = 2
    name = ", ".join(arguments())
    if take() != "{":
        raise LibertyError("the library group has no body")
    return body("library", name)


def values(group):
    """A table's values as an array of its index_1 by index_2 points."""
    raw = group.attributes.get("values")
    if raw is None:
        raise LibertyError(f"table {group.kind} has no values")
    numbers = np.array([float(item) for text in raw for item in text.split(",")])
    first = [float(item) for item in group.attributes.get("index_1", ["0"])[0].split(",")]
    second = group.attributes.get("index_2")
    columns = len(second[0].split(",")) if second else 1
    if numbers.size != len(first) * columns:
        raise LibertyError(f"table {group.kind} holds {numbers.size} values for {len(first)} by {columns} points")
    return numbers.reshape(len(first), columns)
