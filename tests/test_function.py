import re
from pathlib import Path

import pytest

from efidle import function
from efidle.function import FunctionError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def template(name):
    return function.read(ROOT / "cells" / name / f"{name}.v.in", name)


# templates

@pytest.mark.parametrize("name, inputs, expression", [("efi_inv_1", ("A",), "!A"),
                                                      ("efi_nand2_eq", ("A", "B"), "!(A&B)")])
def test_template_ports_and_function(name, inputs, expression):
    logic = template(name)
    assert (logic.name, logic.inputs, logic.outputs) == (name, inputs, ("Y",))
    assert logic.expression("Y") == expression


@pytest.mark.parametrize("name, output, value", [("efi_tiehi_1", "L_HI", True), ("efi_tielo_1", "L_LO", False)])
def test_tie_is_a_constant_without_inputs_or_arcs(name, output, value):
    logic = template(name)
    assert (logic.inputs, logic.outputs) == ((), (output,))
    assert logic.expression(output) == ("1" if value else "0")
    assert logic.states() == [{}]
    assert logic.arcs(output) == []
    assert logic.evaluate({}) == {output: value}


def test_inverter_arc():
    assert template("efi_inv_1").arcs("Y") == [("A", "negative_unate", [{}])]


def test_nand2_arcs_hold_the_other_input_high():
    assert template("efi_nand2_eq").arcs("Y") == [("A", "negative_unate", [{"B": True}]),
                                                  ("B", "negative_unate", [{"A": True}])]


def test_nand2_states_count_with_a_most_significant():
    logic = template("efi_nand2_eq")
    states = logic.states()
    assert [(state["A"], state["B"]) for state in states] == [(False, False), (False, True),
                                                             (True, False), (True, True)]
    assert [logic.evaluate(state)["Y"] for state in states] == [True, True, True, False]


def test_when_of_a_state():
    assert function.when({"A": False, "B": True}) == "!A&B"
    assert function.when({"A": True}) == "A"


# faults

def test_missing_template_is_named(tmp_path):
    path = tmp_path / "efi_none.v.in"
    with pytest.raises(FunctionError, match=rf"^{re.escape(str(path))}: missing$"):
        function.read(path, "efi_none")


@pytest.mark.parametrize("case, name, words", [
    ("function_truncated.v.in", "efi_inv_1", "no module efi_inv_1"),
    ("function_xor.v.in", "efi_xor2", "cannot read 'xor (Y, A, B)'"),
    ("function_assign.v.in", "efi_inv_1", "cannot read 'assign Y = ~A'"),
    ("function_read_early.v.in", "efi_buf_1", "not reads n1 before it is driven"),
    ("function_undriven.v.in", "efi_inv_2", "Z is not driven"),
    ("function_unknown_constant.v.in", "efi_tiex_1", "buf reads 1'bx before it is driven"),
    ("function_drives_constant.v.in", "efi_buf_1", "buf drives 1'b1"),
])
def test_unreadable_template_is_refused(case, name, words):
    path = CASES / case
    with pytest.raises(FunctionError, match=rf"^{re.escape(str(path))}: .*{re.escape(words)}"):
        function.read(path, name)


def test_net_driven_twice_is_refused():
    path = CASES / "function_driven_twice.v.in"
    with pytest.raises(FunctionError, match=re.escape(str(path))):
        function.read(path, "efi_inv_1")


def test_cluster_arcs_hold_the_other_gate_low():
    logic = template("efi_spare_c")
    assert logic.support("Y") == ("A", "B")
    assert logic.support("Y2") == ("A2",)
    assert logic.support("L_HI") == ()
    assert logic.arcs("Y") == [("A", "negative_unate", [{"B": True, "A2": False}]),
                               ("B", "negative_unate", [{"A": True, "A2": False}])]
    assert logic.arcs("Y2") == [("A2", "negative_unate", [{"A": False, "B": False}])]
    assert logic.expression("Y") == "!(A&B)"
    assert logic.expression("L_LO") == "0"
