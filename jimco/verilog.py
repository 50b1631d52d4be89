"""Functional Verilog models of the row cells."""


def expression(function):
    return function.replace("!", "~")


def model(name, ports, functions, command):
    signals = [port for port in ports if port not in ("VDD", "VSS")]
    inputs = [port for port in signals if port not in functions]
    lines = [f"// Written by {command}; do not edit.",
             "`timescale 1ns/10ps", "`celldefine",
             f"module {name} ({', '.join(signals)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in functions]
    lines += [""]
    lines += [f"  assign {port} = {expression(function)};" for port, function in functions.items()]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
