"""Golden model of the (5:2) slice and the central cells' Verilog models."""

import itertools
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jimco import golden

ROOT = Path(__file__).parents[1]
SLICE_INPUTS = ("x1", "x2", "x3", "x4", "x5", "cin1", "cin2")
ALL_SLICE_VECTORS = list(itertools.product((0, 1), repeat=len(SLICE_INPUTS)))

# Sampled well after the slowest specify delay, because the models will carry Liberty delays
SETTLE_NS = 100


# Slice forms

def test_equations_and_slice_table_agree_on_all_128_inputs():
    for vector in ALL_SLICE_VECTORS:
        assert golden.equations(*vector) == golden.slice_table(*vector), vector


@pytest.mark.parametrize("form", [golden.equations, golden.slice_table])
def test_slice_outputs_count_the_ones_at_the_inputs(form):
    for vector in ALL_SLICE_VECTORS:
        outputs = form(*vector)
        weight = outputs["sum"] + 2 * (outputs["carry"] + outputs["cout1"] + outputs["cout2"])
        assert weight == sum(vector), vector


def changes_with(form, output, name):
    index = SLICE_INPUTS.index(name)
    for vector in ALL_SLICE_VECTORS:
        flipped = list(vector)
        flipped[index] ^= 1
        if form(*vector)[output] != form(*flipped)[output]:
            return True
    return False


@pytest.mark.parametrize("form", [golden.equations, golden.slice_table])
def test_cout1_depends_only_on_x1_to_x3(form):
    depends = {name for name in SLICE_INPUTS if changes_with(form, "cout1", name)}
    assert depends == {"x1", "x2", "x3"}


@pytest.mark.parametrize("form", [golden.equations, golden.slice_table])
def test_cout2_depends_only_on_x1_to_x4_and_cin1(form):
    depends = {name for name in SLICE_INPUTS if changes_with(form, "cout2", name)}
    assert depends == {"x1", "x2", "x3", "x4", "cin1"}


def test_mux_is_legal_only_with_complementary_selects():
    legal = golden.CELLS["jimco_mux2_1"].legal
    assert legal(D0=0, D1=1, S=1, SN=0) and legal(D0=0, D1=1, S=0, SN=1)
    assert not legal(D0=0, D1=1, S=0, SN=0) and not legal(D0=0, D1=1, S=1, SN=1)
    with pytest.raises(ValueError, match="illegal inputs"):
        golden.evaluate("jimco_mux2_1", D0=0, D1=1, S=1, SN=1)


# Full-adder slice

def test_full_adder_forms_agree_and_count_the_ones():
    for vector in itertools.product((0, 1), repeat=3):
        outputs = golden.full_adder(*vector)
        assert golden.fa_table(*vector) == outputs, vector
        assert outputs["S"] + 2 * outputs["CO"] == sum(vector), vector


# Column

def test_column_adds_every_set_of_five_2bit_operands():
    for operands in itertools.product(range(4), repeat=5):
        assert golden.column(list(operands), 2) == sum(operands), operands


def test_column_adds_random_16bit_operands():
    generator = random.Random(1)
    for _ in range(200):
        operands = [generator.randrange(1 << 16) for _ in range(5)]
        assert golden.column(operands, 16) == sum(operands), operands


def test_column_result_needs_the_top_cout1_and_cout2():
    words = golden.column_words([3] * 5, 2)
    assert words["sum"] + (words["carry"] << 1) == 7
    assert golden.column([3] * 5, 2) == 15


def test_column_rejects_an_operand_wider_than_the_column():
    with pytest.raises(ValueError, match="does not fit in 2 bits"):
        golden.column([4, 0, 0, 0, 0], 2)


# Testbench output

def output_names(name):
    cell = golden.CELLS[name]
    return tuple(cell.function(**dict.fromkeys(cell.inputs, 0)))


def legal_vectors(name):
    cell = golden.CELLS[name]
    return [vector for vector in itertools.product((0, 1), repeat=len(cell.inputs))
            if cell.legal(**dict(zip(cell.inputs, vector)))]


def parse_vectors(text, inputs, outputs, vectors):
    fields = [f"{name}=([01])" for name in inputs] + [f"{name}=([01xz])" for name in outputs]
    pattern = re.compile(" ".join(fields))
    results = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = pattern.fullmatch(line.strip())
        if match is None:
            raise ValueError(f"cannot parse testbench line {line!r}")
        values = match.groups()
        vector = tuple(int(value) for value in values[:len(inputs)])
        if vector in results:
            raise ValueError(f"vector {vector} printed twice")
        results[vector] = dict(zip(outputs, values[len(inputs):]))

    missing = [vector for vector in vectors if vector not in results]
    if missing:
        raise ValueError(f"no testbench line for vectors {missing}")
    extra = [vector for vector in results if vector not in vectors]
    if extra:
        raise ValueError(f"testbench printed unexpected vectors {extra}")
    return results


XORXNOR_TEXT = "A=0 B=0 X=0 XN=1\nA=0 B=1 X=1 XN=0\nA=1 B=0 X=1 XN=0\nA=1 B=1 X=0 XN=1\n"


def test_parser_reads_every_vector():
    results = parse_vectors(XORXNOR_TEXT, ("A", "B"), ("X", "XN"), legal_vectors("jimco_xorxnor2_1"))
    assert results[(1, 0)] == {"X": "1", "XN": "0"}


def test_parser_rejects_a_garbled_line():
    text = XORXNOR_TEXT.replace("A=1 B=0 X=1 XN=0", "A=1 B=0 X=1 XN")
    with pytest.raises(ValueError, match="cannot parse"):
        parse_vectors(text, ("A", "B"), ("X", "XN"), legal_vectors("jimco_xorxnor2_1"))


def test_parser_rejects_a_missing_vector():
    text = XORXNOR_TEXT.replace("A=1 B=1 X=0 XN=1\n", "")
    with pytest.raises(ValueError, match=r"no testbench line for vectors \[\(1, 1\)\]"):
        parse_vectors(text, ("A", "B"), ("X", "XN"), legal_vectors("jimco_xorxnor2_1"))


def test_parser_rejects_a_repeated_vector():
    text = XORXNOR_TEXT + "A=0 B=0 X=0 XN=1\n"
    with pytest.raises(ValueError, match="printed twice"):
        parse_vectors(text, ("A", "B"), ("X", "XN"), legal_vectors("jimco_xorxnor2_1"))


# Verilog models against the golden model

def bench_text(name, vectors):
    inputs, outputs = golden.CELLS[name].inputs, output_names(name)
    connections = ", ".join(f".{port}({port})" for port in inputs + outputs)
    display = " ".join(f"{port}=%b" for port in inputs + outputs)
    lines = ["`timescale 1ns/10ps", "module testbench;"] + ([f"  reg {', '.join(inputs)};"] if inputs else []) + \
        [f"  wire {', '.join(outputs)};", f"  {name} under_test ({connections});", "  initial begin"]
    for vector in vectors:
        assignments = " ".join(f"{port} = {value};" for port, value in zip(inputs, vector))
        lines.append(f"    {assignments} #{SETTLE_NS};")
        lines.append(f"    $display(\"{display}\", {', '.join(inputs + outputs)});")
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(model, bench, directory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; Icarus Verilog is needed to check the cell models")

    executable = directory / "testbench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stderr}"

    run = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed:\n{run.stderr}"
    return run.stdout


@pytest.mark.parametrize("name", list(golden.CELLS))
def test_verilog_model_matches_golden(name, tmp_path):
    model = ROOT / "verilog" / f"{name}.v"
    if not model.exists():
        pytest.fail(f"verilog/{name}.v does not exist, so {name} has no model to check")

    cell = golden.CELLS[name]
    outputs = output_names(name)
    vectors = legal_vectors(name)
    bench = tmp_path / "testbench.v"
    bench.write_text(bench_text(name, vectors))
    results = parse_vectors(simulate(model, bench, tmp_path), cell.inputs, outputs, vectors)

    for vector in vectors:
        expected = cell.function(**dict(zip(cell.inputs, vector)))
        observed = results[vector]
        assert observed == {port: str(value) for port, value in expected.items()}, \
            f"{name} at {dict(zip(cell.inputs, vector))}"
