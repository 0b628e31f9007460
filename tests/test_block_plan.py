from dataclasses import replace
from pathlib import Path

import pytest

from efidle.block import BlockError, plan

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "block_library.lib"
KIT = CASES / "block_kit.lib"


def cells():
    return plan.read_cells(LIBRARY)


def variant(tmp_path, old, new, source=LIBRARY):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not found once in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def tie(level, leakage):
    name = "efi_tiehi_1" if level == "1" else "efi_tielo_1"
    pin = "L_HI" if level == "1" else "L_LO"
    return plan.Cell(name, (), (pin,), level, {"": leakage})


def inverter(low, high):
    return plan.Cell("efi_inv_1", ("A",), ("Y",), "", {"0": low, "1": high})


# reading the library

def test_each_kind_is_read_from_the_pins():
    assert {name: cell.kind for name, cell in cells().items()} == {
        "efi_tiehi_1": "tie", "efi_tielo_1": "tie", "efi_inv_1": "spare", "efi_nand2_eq": "spare",
        "efi_ant_1": "antenna", "efi_fill_1": "physical"}


def test_leakage_is_read_by_state_in_input_order():
    found = cells()
    assert found["efi_nand2_eq"].leakage == {"00": 10, "01": 8, "10": 9, "11": 30}
    assert found["efi_tiehi_1"].constant == "1" and found["efi_tielo_1"].constant == "0"
    assert found["efi_tiehi_1"].leakage == {"": 5}


def test_a_when_with_an_output_term_is_read_on_its_inputs():
    found = plan.read_cells(KIT, ["sg13g2_inv_1", "sg13g2_nand2_1"])
    assert found["sg13g2_inv_1"].leakage == {"1": 82, "0": 43}
    assert found["sg13g2_nand2_1"].leakage == {"00": 49, "01": 68, "10": 43, "11": 165}


def test_named_cells_alone_are_read():
    assert list(plan.read_cells(LIBRARY, ["efi_inv_1"])) == ["efi_inv_1"]


def test_nanowatt_leakage_is_scaled_to_picowatt(tmp_path):
    path = variant(tmp_path, 'leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"')
    assert plan.read_cells(path)["efi_nand2_eq"].leakage == {"00": 10000, "01": 8000, "10": 9000, "11": 30000}


@pytest.mark.parametrize("old, new, words", [
    ('when : "A&!B"', 'when : "A|!B"', "cannot read when"),
    ('when : "A&!B"', 'when : "A&C"', "cannot read when 'A&C' as a level of each of A and B"),
    ('when : "A&!B"', 'when : "A&!A"', "cannot read when 'A&!A' as a level of each of A and B"),
    ('when : "A&!B"', 'when : "A"', "does not set each of A and B"),
    ('when : "A&!B"', 'when : "A&B"', "a second leakage_power for state 11"),
    ('      when : "A&!B";\n', "", "no leakage_power for state 10"),
    ('function : "1"', 'function : "!L_LO"', "outputs with no input and no constant function"),
    ('pin (L_HI) {\n      direction : "output"', 'pin (L_HI) {\n      direction : "inout"',
     "direction 'inout' is neither input nor output"),
])
def test_garbled_cell_is_refused(tmp_path, old, new, words):
    with pytest.raises(BlockError, match=words):
        plan.read_cells(variant(tmp_path, old, new))


def test_a_missing_cell_is_refused():
    with pytest.raises(BlockError, match="no Liberty cell efi_nokit_1"):
        plan.read_cells(LIBRARY, ["efi_inv_1", "efi_nokit_1"])


def test_named_cells_are_read_over_several_files():
    found = plan.read_libraries([LIBRARY, KIT], ["efi_inv_1", "sg13g2_tiehi"])
    assert sorted(found) == ["efi_inv_1", "sg13g2_tiehi"]
    assert found["sg13g2_tiehi"].kind == "tie"


def test_a_cell_in_none_of_several_files_is_refused():
    with pytest.raises(BlockError, match="block_kit.lib: no Liberty cell efi_nokit_1$"):
        plan.read_libraries([LIBRARY, KIT], ["efi_inv_1", "efi_nokit_1"])


# ties

def test_least_tied_state_follows_the_leakage_in_either_order():
    ties = {"1": tie("1", 1.0), "0": tie("0", 1.0)}
    assert plan.tied_least(inverter(10.0, 30.0), ties) == "0"
    assert plan.tied_least(inverter(30.0, 10.0), ties) == "1"


def test_tie_leakage_moves_the_least_state():
    nand2 = cells()["efi_nand2_eq"]
    # 01 leaks least alone, but it needs both ties and 00 needs only the low one
    assert plan.tied_least(nand2, {"1": tie("1", 0.0), "0": tie("0", 0.0)}) == "01"
    assert plan.tied_least(nand2, plan.ties_by_level(cells())) == "00"


def test_two_tie_cells_for_one_level_are_refused(tmp_path):
    path = variant(tmp_path, 'function : "0"', 'function : "1"')
    with pytest.raises(BlockError, match="two tie cells for level 1: efi_tiehi_1 and efi_tielo_1"):
        plan.ties_by_level(plan.read_cells(path))


def test_a_level_without_a_tie_cell_is_refused():
    found = plan.read_cells(LIBRARY, ["efi_tiehi_1", "efi_inv_1"])
    with pytest.raises(BlockError, match="no tie cell for level 0"):
        plan.ties_by_level(found)


# spare plan

def test_plan_puts_the_ties_first_and_leaves_out_physical_cells():
    records = plan.plan(cells(), {}, cells())
    assert [(record.kind, record.cell) for record in records] == [
        ("tie", "efi_tiehi_1"), ("tie", "efi_tielo_1"), ("antenna", "efi_ant_1"), ("spare", "efi_inv_1"),
        ("spare", "efi_nand2_eq")]
    assert [record.name for record in records] == [f"spare_{record.cell}" for record in records]


def test_a_ranked_spare_takes_the_study_state_and_an_unranked_one_the_liberty_state():
    records = {record.cell: record for record in plan.plan(cells(), {"efi_nand2_eq": "11"}, cells())}
    assert records["efi_nand2_eq"].levels == (("A", "1"), ("B", "1"))
    assert records["efi_inv_1"].levels == (("A", "0"),)
    unranked = {record.cell: record for record in plan.plan(cells(), {}, cells())}
    assert unranked["efi_nand2_eq"].state == "00"


def test_the_liberty_state_is_taken_at_the_hot_corner():
    hot = dict(cells(), efi_inv_1=inverter(60.0, 10.0))
    records = {record.cell: record for record in plan.plan(cells(), {}, hot)}
    assert records["efi_inv_1"].state == "1"


def test_hot_corner_pins_in_another_order_do_not_swap_the_levels():
    typical = dict(cells(), efi_nand2_eq=replace(cells()["efi_nand2_eq"], inputs=("B", "A")))
    hot = dict(cells(), efi_nand2_eq=replace(cells()["efi_nand2_eq"],
                                             leakage={"00": 100.0, "01": 100.0, "10": 1.0, "11": 100.0}))
    # either refusing the pair or carrying each level by pin name is right
    try:
        records = {record.cell: record for record in plan.plan(typical, {}, hot)}
    except BlockError as error:
        assert "efi_nand2_eq" in str(error)
        return
    assert dict(records["efi_nand2_eq"].levels) == {"A": "1", "B": "0"}


def test_a_study_state_of_the_wrong_length_is_refused():
    with pytest.raises(BlockError, match="state '1' does not give a level for each of A, B"):
        plan.plan(cells(), {"efi_nand2_eq": "1"}, cells())


def test_an_unranked_spare_missing_at_the_hot_corner_is_refused():
    hot = {name: cell for name, cell in cells().items() if name != "efi_inv_1"}
    with pytest.raises(BlockError, match="efi_inv_1: no study state and no Liberty cell of the same inputs at "
                                         "the hot corner"):
        plan.plan(cells(), {}, hot)


def test_study_states_give_the_recommended_state_of_each_ranked_spare():
    assert plan.study_states((CASES / "leakage_unequal.csv",)) == {"efi_nand2_eq": "11", "efi_nand2_min": "11"}


# kit spare set

def kit_set(records, kit=None, states=None):
    kit = kit or plan.read_cells(KIT)
    return plan.kit_plan(records, kit, states or {}, kit)


def test_kit_set_keeps_the_instance_names():
    records = plan.plan(cells(), {}, cells())
    kit = kit_set(records)
    assert [record.name for record in kit] == [record.name for record in records]
    assert [record.cell for record in kit] == ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_antennanp", "sg13g2_inv_1",
                                               "sg13g2_nand2_1"]
    assert [record.state or record.level for record in kit] == ["1", "0", "", "0", "00"]


def test_kit_spare_ranked_by_the_study_takes_its_state():
    kit = kit_set(plan.plan(cells(), {}, cells()), states={"sg13g2_nand2_1": "10"})
    assert kit[-1].levels == (("A", "1"), ("B", "0"))


def test_a_cell_without_a_kit_counterpart_is_refused():
    records = plan.plan(cells(), {}, cells())
    records.append(plan.Record("spare", "efi_nokit_1", "spare_efi_nokit_1", levels=(("A", "0"),)))
    with pytest.raises(BlockError, match="efi_nokit_1 has no kit counterpart"):
        kit_set(records)


def test_a_counterpart_missing_from_the_kit_liberty_is_refused():
    kit = plan.read_cells(KIT, ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_nand2_1"])
    with pytest.raises(BlockError, match="no Liberty cell sg13g2_antennanp for the kit's spare set"):
        kit_set(plan.plan(cells(), {}, cells()), kit)


def test_a_counterpart_of_another_kind_is_refused():
    kit = plan.read_cells(KIT)
    kit["sg13g2_inv_1"] = replace(kit["sg13g2_inv_1"], outputs=())
    with pytest.raises(BlockError, match="sg13g2_inv_1 is of kind antenna and cannot stand for the spare efi_inv_1"):
        kit_set(plan.plan(cells(), {}, cells()), kit)


# plan lines

def test_record_lines_name_the_instance_only_when_it_differs():
    records = plan.plan(cells(), {"efi_nand2_eq": "10"}, cells())
    assert [record.line() for record in records] == [
        "tie efi_tiehi_1 L_HI 1", "tie efi_tielo_1 L_LO 0", "antenna efi_ant_1 A", "spare efi_inv_1 A=0",
        "spare efi_nand2_eq A=1 B=0"]
    assert [record.line() for record in kit_set(records)][2:] == [
        "antenna sg13g2_antennanp A as=spare_efi_ant_1", "spare sg13g2_inv_1 A=0 as=spare_efi_inv_1",
        "spare sg13g2_nand2_1 A=0 B=0 as=spare_efi_nand2_eq"]


def test_plan_text_starts_with_its_note():
    records = plan.plan(cells(), {}, cells())
    assert plan.text(records[:2], "test run").splitlines() == [
        "# test run", "tie efi_tiehi_1 L_HI 1", "tie efi_tielo_1 L_LO 0"]
