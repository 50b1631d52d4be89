"""Golden model of the central cells, the slices and a column of slices."""

from typing import Callable, NamedTuple


class Cell(NamedTuple):
    inputs: tuple
    function: Callable
    legal: Callable


# Central cells

def _xorxnor2(A, B):
    return {"X": A ^ B, "XN": 1 - (A ^ B)}


def _mux2(D0, D1, S, SN):
    return {"Y": D1 if S else D0}


def _mux2_legal(D0, D1, S, SN):
    return SN == 1 - S


def _xor2(A, B):
    return {"Y": A ^ B}


def _inv(A):
    return {"Y": 1 - A}


def _always_legal(**pins):
    return True


def _fa_slice(A, B, CI):
    return fa_table(A, B, CI)


def _c52_slice(x1, x2, x3, x4, x5, cin1, cin2):
    return slice_table(x1, x2, x3, x4, x5, cin1, cin2)


def _c52_tie():
    return {"cin1": 0, "cin2": 0}


CELLS = {
    "jimco_xorxnor2_1": Cell(("A", "B"), _xorxnor2, _always_legal),
    "jimco_xorxnor2_2": Cell(("A", "B"), _xorxnor2, _always_legal),
    "jimco_mux2_1": Cell(("D0", "D1", "S", "SN"), _mux2, _mux2_legal),
    "jimco_xor2_1": Cell(("A", "B"), _xor2, _always_legal),
    **{f"jimco_inv_{size}": Cell(("A",), _inv, _always_legal) for size in (0, 1, 2, 4)},
    "jimco_fa_slice": Cell(("A", "B", "CI"), _fa_slice, _always_legal),
    "jimco_c52_slice": Cell(("x1", "x2", "x3", "x4", "x5", "cin1", "cin2"), _c52_slice, _always_legal),
    "jimco_c52_tie": Cell((), _c52_tie, _always_legal),
}


def evaluate(name, **pins):
    cell = CELLS[name]
    if set(pins) != set(cell.inputs):
        raise ValueError(f"{name} takes inputs {' '.join(cell.inputs)}, not {' '.join(pins)}")
    if not cell.legal(**pins):
        raise ValueError(f"{name} is driven with illegal inputs {pins}")
    return cell.function(**pins)


# (5:2) slice, paper form

def _complement(bit):
    return 1 - bit


def equations(x1, x2, x3, x4, x5, cin1, cin2):
    # Gu and Chang, "Low Voltage, Low Power (5:2) Compressor Cell for Fast
    # Arithmetic Circuits", section 2, equations (3) to (8).
    # We take the short line of each equation. The expanded line of (8) as we
    # have it lacks the bar over its second term and would give a wrong carry.
    s1 = x1 ^ x2 ^ x3
    cout1 = (x1 ^ x2) & x3 | _complement(x1 ^ x2) & x1
    s2 = s1 ^ x4 ^ cin1
    cout2 = (x4 ^ s1) & cin1 | _complement(x4 ^ s1) & x4
    total = s2 ^ x5 ^ cin2
    carry = (x5 ^ s2) & cin2 | _complement(x5 ^ s2) & x5
    return {"sum": total, "carry": carry, "cout1": cout1, "cout2": cout2}


# (5:2) slice, cell form

def _xorxnor(a, b):
    outputs = evaluate("jimco_xorxnor2_1", A=a, B=b)
    return outputs["X"], outputs["XN"]


def _mux(select, select_inverse, one, zero):
    return evaluate("jimco_mux2_1", D0=zero, D1=one, S=select, SN=select_inverse)["Y"]


# The XOR tree of the slice: each XOR-XNOR cell by its X net, with its inputs
XOR_TREE = {"A": ("x1", "x2"), "B": ("x3", "x4"), "C": ("A", "B"), "F": ("x5", "cin1"), "G": ("C", "F")}

# The multiplexers by output: select (its XN gives SN), D0 and D1
SLICE_MUXES = {"cout1": ("A", "x1", "x3"), "cout2": ("C", "x4", "cin1"), "carry": ("G", "x5", "cin2")}
SLICE_OUTPUTS = ("sum", "carry", "cout1", "cout2")


def slice_nets(x1, x2, x3, x4, x5, cin1, cin2):
    """Every net of the slice's cells: inputs, the tree's X and XN nets, and the outputs."""
    nets = {"x1": x1, "x2": x2, "x3": x3, "x4": x4, "x5": x5, "cin1": cin1, "cin2": cin2}
    for name, (first, second) in XOR_TREE.items():
        nets[name], nets[f"{name}N"] = _xorxnor(nets[first], nets[second])
    nets["sum"] = evaluate("jimco_xor2_1", A=nets["G"], B=cin2)["Y"]
    for output, (select, zero, one) in SLICE_MUXES.items():
        nets[output] = _mux(nets[select], nets[f"{select}N"], nets[one], nets[zero])
    return nets


def slice_table(x1, x2, x3, x4, x5, cin1, cin2):
    nets = slice_nets(x1, x2, x3, x4, x5, cin1, cin2)
    return {name: nets[name] for name in SLICE_OUTPUTS}


# (3,2) full-adder slice, equation form and cell form

def full_adder(A, B, CI):
    return {"S": A ^ B ^ CI, "CO": (A & B) | (A & CI) | (B & CI)}


def fa_table(A, B, CI):
    propagate, propagate_inverse = _xorxnor(A, B)
    total = evaluate("jimco_xor2_1", A=propagate, B=CI)["Y"]
    return {"S": total, "CO": _mux(propagate, propagate_inverse, CI, A)}


# Column of slices

def column_words(operands, bits):
    """Sum and carry words of a column (bit 0 at the left) and the couts of its top slice."""
    if bits < 1:
        raise ValueError(f"a column needs at least one bit, not {bits}")
    if len(operands) != 5:
        raise ValueError(f"a column takes five operands, not {len(operands)}")
    for operand in operands:
        if not 0 <= operand < 1 << bits:
            raise ValueError(f"operand {operand} does not fit in {bits} bits")

    # The tie slice holds cin1 and cin2 of bit 0 low
    total = carry = 0
    cin1 = cin2 = 0
    for bit in range(bits):
        inputs = [(operand >> bit) & 1 for operand in operands]
        outputs = slice_table(*inputs, cin1, cin2)
        total |= outputs["sum"] << bit
        carry |= outputs["carry"] << bit
        cin1, cin2 = outputs["cout1"], outputs["cout2"]
    return {"sum": total, "carry": carry, "cout1": cin1, "cout2": cin2}


def column(operands, bits):
    words = column_words(operands, bits)

    # The couts of the top slice carry weight too and must be added with the words
    return (words["sum"] + (words["carry"] << 1)
            + ((words["cout1"] + words["cout2"]) << bits))
