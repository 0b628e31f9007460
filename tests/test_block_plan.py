from dataclasses import replace
from pathlib import Path

import pytest

from efidle.block import LIBRARIES, BlockError, kit_libraries, plan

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

def kit_set(records, kit=None, library=None):
    return plan.kit_plan(records, library or cells(), kit or plan.read_cells(KIT))


def test_kit_set_keeps_the_instance_names():
    records = plan.plan(cells(), {}, cells())
    kit = kit_set(records)
    assert [record.name for record in kit] == [record.name for record in records]
    assert [record.cell for record in kit] == ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_antennanp", "sg13g2_inv_1",
                                               "sg13g2_nand2_1"]
    assert [record.state or record.level for record in kit] == ["1", "0", "", "0", "00"]


@pytest.mark.parametrize("state", ["10", "01"])
def test_kit_spare_takes_the_levels_of_its_efidle_spare(state):
    kit = kit_set(plan.plan(cells(), {"efi_nand2_eq": state}, cells()))
    assert kit[-1].levels == (("A", state[0]), ("B", state[1]))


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
        "spare sg13g2_nand2_1 A=1 B=0 as=spare_efi_nand2_eq"]


def test_plan_text_starts_with_its_note():
    records = plan.plan(cells(), {}, cells())
    assert plan.text(records[:2], "test run").splitlines() == [
        "# test run", "tie efi_tiehi_1 L_HI 1", "tie efi_tielo_1 L_LO 0"]


# functions

@pytest.mark.parametrize("function, own, bits", [
    ("!(A&B)", ("A", "B"), "1110"),
    ("!A2", ("A2",), "10"),
    ("(A B)'", ("A", "B"), "1110"),
    ("A*B+A2", ("A", "B", "A2"), "01010111"),
    ("A | !B & A2", ("A", "B", "A2"), "01001111"),
    ("A^B", ("A", "B"), "0110"),
    ("1", (), "1"),
    ("0", (), "0"),
])
def test_truth_table_follows_the_liberty_operators(function, own, bits):
    assert plan.truth_table(function, ("A", "B", "A2")) == (own, bits)


@pytest.mark.parametrize("function, words", [
    ("", "cannot read function ''"),
    ("!(A&B", r"cannot read function '!\(A&B'"),
    ("A&", "cannot read function 'A&'"),
    ("A&B)", r"cannot read function 'A&B\)'"),
    ("A&C", "function 'A&C' names C, which is no input of the cell"),
    ("10", "cannot read function '10'"),
    ("A||B", r"cannot read function 'A\|\|B'"),
])
def test_a_garbled_function_is_refused(function, words):
    with pytest.raises(BlockError, match=words):
        plan.truth_table(function, ("A", "B", "A2"), "case")


def test_function_names_count_a_constant_apart_from_logic():
    assert plan.function_name("!(A)", ("A",)) == plan.function_name("!A2", ("A2",)) == "truth table 10 of 1 input"
    assert plan.function_name("1", ()) == "constant 1"
    assert plan.function_name("!(A&B)", ("A", "B", "A2")) == "truth table 1110 of 2 inputs"


# cluster

CLUSTER = CASES / "spare_cluster.lib"


def cluster_cells(source=CLUSTER):
    return {**cells(), **plan.read_cells(source)}


def cluster_record(records):
    found = [record for record in records if record.kind == "cluster"]
    assert len(found) == 1
    return found[0]


def test_a_cell_with_logic_and_tie_outputs_is_a_cluster():
    cell = plan.read_cells(CLUSTER)["efi_spare_c"]
    assert cell.kind == "cluster"
    assert cell.inputs == ("A", "B", "A2") and cell.outputs == ("Y", "Y2", "L_HI", "L_LO")
    assert cell.tie_pins() == {"1": "L_HI", "0": "L_LO"}
    assert cell.leakage["110"] == 12.4691


def test_inputs_with_constant_outputs_alone_are_refused(tmp_path):
    path = variant(tmp_path, 'function : "!(A&B)"', 'function : "1"', CLUSTER)
    path = variant(tmp_path, 'function : "!A2"', 'function : "0"', path)
    with pytest.raises(BlockError, match="inputs and constant outputs alone"):
        plan.read_cells(path)


def test_two_tie_pins_of_one_level_are_refused(tmp_path):
    path = variant(tmp_path, 'function : "0"', 'function : "1"', CLUSTER)
    with pytest.raises(BlockError, match="efi_spare_c: two tie pins of level 1, L_HI and L_LO"):
        plan.plan(cluster_cells(path), {"efi_nand2_eq": "00"}, cluster_cells(path), "efi_nand2_eq")


@pytest.mark.parametrize("state", ["10", "01", "11", "00"])
def test_cluster_nand2_takes_the_study_state_of_the_recommended_spare(state):
    record = cluster_record(plan.plan(cluster_cells(), {"efi_nand2_eq": state}, cluster_cells(), "efi_nand2_eq"))
    assert dict(record.levels)["A"] == state[0] and dict(record.levels)["B"] == state[1]


def hot_cluster(low, high, held="10"):
    """The case's cells with the cluster at the hot corner leaking low with A2 low and high with A2 high, where A
    and B hold held, and far more in every other state."""
    cell = plan.read_cells(CLUSTER)["efi_spare_c"]
    leakage = {label: 1000.0 for label in cell.leakage}
    leakage.update({held + "0": low, held + "1": high})
    return {**cluster_cells(), "efi_spare_c": replace(cell, leakage=leakage)}


@pytest.mark.parametrize("low, high, level", [(10.0, 10.5, "0"), (10.5, 10.0, "1")])
def test_cluster_inverter_takes_its_least_level_at_the_hot_corner_in_either_order(low, high, level):
    record = cluster_record(plan.plan(cluster_cells(), {"efi_nand2_eq": "10"}, hot_cluster(low, high),
                                      "efi_nand2_eq"))
    assert record.levels == (("A", "1"), ("B", "0"), ("A2", level))


def test_cluster_inverter_is_picked_with_the_nand2_held():
    hot = hot_cluster(20.0, 10.0)
    leakage = dict(hot["efi_spare_c"].leakage, **{"000": 1.0})
    hot["efi_spare_c"] = replace(hot["efi_spare_c"], leakage=leakage)
    # 000 leaks least, but A and B are held at 10
    record = cluster_record(plan.plan(cluster_cells(), {"efi_nand2_eq": "10"}, hot, "efi_nand2_eq"))
    assert record.state == "101"


def test_cluster_inverter_pick_adds_no_tie_leakage():
    # with ties outside, A2 low would add the low tie to the high one that A and B already need
    ties = plan.ties_by_level(cells())
    assert ties["0"].leakage[""] > 0.5
    record = cluster_record(plan.plan(cluster_cells(), {"efi_nand2_eq": "11"}, hot_cluster(10.0, 10.5, "11"),
                                      "efi_nand2_eq"))
    assert record.state == "110"


def test_cluster_joins_each_level_to_its_own_tie_pin():
    record = cluster_record(plan.plan(cluster_cells(), {"efi_nand2_eq": "10"}, hot_cluster(10.5, 10.0),
                                      "efi_nand2_eq"))
    assert record.joins == (("A", "L_HI"), ("B", "L_LO"), ("A2", "L_HI"))
    assert record.line() == "cluster efi_spare_c A=1:L_HI B=0:L_LO A2=1:L_HI"
    named = replace(record, name="spare_other")
    assert named.line() == "cluster efi_spare_c A=1:L_HI B=0:L_LO A2=1:L_HI as=spare_other"


@pytest.mark.parametrize("states, recommended, words", [
    ({"efi_nand2_eq": "10"}, None, "efi_spare_c: no recommended spare"),
    ({}, "efi_nand2_eq", "efi_spare_c: no study state of efi_nand2_eq"),
    ({"efi_nand2_nokit": "10"}, "efi_nand2_nokit", "efi_spare_c: no Liberty cell efi_nand2_nokit"),
    ({"efi_inv_1": "1"}, "efi_inv_1", "the study's states name A, B, its inputs are A"),
])
def test_a_cluster_without_the_recommended_state_is_refused(states, recommended, words):
    with pytest.raises(BlockError, match=words):
        plan.plan(cluster_cells(), states, cluster_cells(), recommended)


def test_a_cluster_without_the_recommended_function_is_refused(tmp_path):
    path = variant(tmp_path, 'function : "!(A&B)"', 'function : "!(A|B)"', CLUSTER)
    with pytest.raises(BlockError, match="efi_spare_c has 0 outputs of the function of efi_nand2_eq"):
        plan.plan(cluster_cells(path), {"efi_nand2_eq": "10"}, cluster_cells(path), "efi_nand2_eq")


def test_a_cluster_without_a_tie_pin_of_a_held_level_is_refused(tmp_path):
    text = CLUSTER.read_text()
    start = text.index("    pin (L_HI) {")
    path = tmp_path / CLUSTER.name
    path.write_text(text[:start] + text[text.index("    pin (L_LO) {"):])
    with pytest.raises(BlockError, match="efi_spare_c: no tie pin of level 1"):
        plan.plan(cluster_cells(path), {"efi_nand2_eq": "10"}, cluster_cells(path), "efi_nand2_eq")


def test_a_cluster_missing_at_the_hot_corner_is_refused():
    hot = {name: cell for name, cell in cluster_cells().items() if name != "efi_spare_c"}
    with pytest.raises(BlockError, match="efi_spare_c: no Liberty cell of the same inputs at the hot corner"):
        plan.plan(cluster_cells(), {"efi_nand2_eq": "10"}, hot, "efi_nand2_eq")


# kit cluster

def cluster_plan(state="10", hot=None):
    return plan.plan(cluster_cells(), {"efi_nand2_eq": state}, hot or hot_cluster(10.0, 10.5, state),
                     "efi_nand2_eq")


def test_a_cluster_record_expands_into_four_kit_cells_at_its_levels():
    records = cluster_plan()
    kit = kit_set(records, library=cluster_cells())
    assert [record.line() for record in kit[len(records) - 1:]] == [
        "tie sg13g2_tiehi L_HI 1 as=spare_efi_spare_c_tiehi",
        "tie sg13g2_tielo L_LO 0 as=spare_efi_spare_c_tielo",
        "spare sg13g2_nand2_1 A=1 B=0 as=spare_efi_spare_c_Y ties=spare_efi_spare_c",
        "spare sg13g2_inv_1 A=0 as=spare_efi_spare_c_Y2 ties=spare_efi_spare_c"]
    assert [record.line() for record in kit[3:len(records) - 1]] == [
        "spare sg13g2_inv_1 A=0 as=spare_efi_inv_1", "spare sg13g2_nand2_1 A=1 B=0 as=spare_efi_nand2_eq"]


@pytest.mark.parametrize("state, inverter", [("11", "1"), ("00", "0")])
def test_a_kit_cluster_places_both_ties_whatever_its_levels(state, inverter):
    hot = hot_cluster(10.5, 10.0, state) if inverter == "1" else hot_cluster(10.0, 10.5, state)
    kit = kit_set(cluster_plan(state, hot), library=cluster_cells())
    grouped = [record for record in kit if record.name.startswith("spare_efi_spare_c")]
    assert [record.cell for record in grouped] == ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_nand2_1", "sg13g2_inv_1"]
    assert grouped[2].state == state and grouped[3].state == inverter


def test_a_kit_counterpart_of_another_function_is_refused(monkeypatch):
    counterparts = dict(plan.KIT_COUNTERPARTS)
    counterparts["efi_spare_c"] = dict(counterparts["efi_spare_c"], Y="sg13g2_inv_1", Y2="sg13g2_nand2_1")
    monkeypatch.setattr(plan, "KIT_COUNTERPARTS", counterparts)
    with pytest.raises(BlockError, match="sg13g2_inv_1 does not have the function of Y of efi_spare_c"):
        kit_set(cluster_plan(), library=cluster_cells())


def test_a_kit_tie_of_the_other_level_is_refused(monkeypatch):
    counterparts = dict(plan.KIT_COUNTERPARTS)
    counterparts["efi_spare_c"] = dict(counterparts["efi_spare_c"], L_HI="sg13g2_tielo", L_LO="sg13g2_tiehi")
    monkeypatch.setattr(plan, "KIT_COUNTERPARTS", counterparts)
    with pytest.raises(BlockError, match="sg13g2_tielo is no tie of level 1 to stand for L_HI of efi_spare_c"):
        kit_set(cluster_plan(), library=cluster_cells())


def test_a_kit_spare_of_another_function_is_refused(monkeypatch):
    monkeypatch.setattr(plan, "KIT_COUNTERPARTS", dict(plan.KIT_COUNTERPARTS, efi_inv_1="sg13g2_nand2_1"))
    with pytest.raises(BlockError, match="sg13g2_nand2_1 has 2 inputs and cannot stand for efi_inv_1"):
        kit_set(plan.plan(cells(), {}, cells()))


def test_kit_counterparts_that_miss_an_output_are_refused(monkeypatch):
    counterparts = dict(plan.KIT_COUNTERPARTS)
    counterparts["efi_spare_c"] = {output: cell for output, cell in counterparts["efi_spare_c"].items()
                                   if output != "Y2"}
    monkeypatch.setattr(plan, "KIT_COUNTERPARTS", counterparts)
    with pytest.raises(BlockError, match="stand for L_HI, L_LO, Y, its outputs are Y, Y2, L_HI, L_LO"):
        kit_set(cluster_plan(), library=cluster_cells())


def test_kit_names_cover_the_cells_of_a_cluster():
    assert plan.kit_names(cluster_plan()) == ["sg13g2_antennanp", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_tiehi",
                                              "sg13g2_tielo"]


# counting by function

TIES_EFIDLE = [plan.Record("tie", "efi_tiehi_1", "spare_efi_tiehi_1", pin="L_HI", level="1"),
               plan.Record("tie", "efi_tielo_1", "spare_efi_tielo_1", pin="L_LO", level="0")]
TIES_KIT = [plan.Record("tie", "sg13g2_tiehi", "spare_efi_tiehi_1", pin="L_HI", level="1"),
            plan.Record("tie", "sg13g2_tielo", "spare_efi_tielo_1", pin="L_LO", level="0")]


def test_functions_count_each_output_and_a_spare_s_own_ties():
    records = cluster_plan()
    assert plan.functions(records, cluster_cells()) == {
        # the tie records, the NAND2's ties for its state 10, the inverter's low tie and the cluster's two pins
        "constant 1": 1 + 1 + 1, "constant 0": 1 + 1 + 1 + 1, "antenna of 1 input": 1, "truth table 10 of 1 input": 2,
        "truth table 1110 of 2 inputs": 2}
    kit = kit_set(records, library=cluster_cells())
    assert plan.functions(kit, plan.read_cells(KIT)) == plan.functions(records, cluster_cells())


def test_a_group_spare_counts_no_ties_of_its_own():
    kit = plan.read_cells(KIT)
    grouped = [*TIES_KIT, plan.Record("spare", "sg13g2_inv_1", "spare_g_Y2", levels=(("A", "1"),), group="spare_g")]
    own = [*TIES_KIT, plan.Record("spare", "sg13g2_inv_1", "spare_g_Y2", levels=(("A", "1"),))]
    assert plan.functions(grouped, kit)["constant 1"] == 1
    assert plan.functions(own, kit)["constant 1"] == 2


@pytest.mark.parametrize("mine, theirs, words", [
    ("efi_inv_1", "sg13g2_nand2_1", "truth table 10 of 1 input 1 times in the efidle set and 0 in the kit's"),
    ("efi_nand2_eq", "sg13g2_inv_1", "truth table 10 of 1 input 0 times in the efidle set and 1 in the kit's"),
])
def test_sets_that_differ_by_function_are_refused_in_either_order(mine, theirs, words):
    efidle = [*TIES_EFIDLE, plan.Record("spare", mine, "spare_x", levels=tuple(
        (pin, "0") for pin in cells()[mine].inputs))]
    kit = [*TIES_KIT, plan.Record("spare", theirs, "spare_x", levels=tuple(
        (pin, "0") for pin in plan.read_cells(KIT)[theirs].inputs))]
    with pytest.raises(BlockError, match=f"differs from the efidle set by function: .*{words}"):
        plan.check_functions(efidle, cells(), kit, plan.read_cells(KIT))


@pytest.mark.parametrize("mine, theirs, words", [
    ("1", "0", "constant 0 1 times in the efidle set and 2 in the kit's, constant 1 2 times in the efidle set "
               "and 1 in the kit's"),
    ("0", "1", "constant 0 2 times in the efidle set and 1 in the kit's, constant 1 1 times in the efidle set "
               "and 2 in the kit's"),
])
def test_a_kit_spare_held_at_another_level_is_refused_in_either_order(mine, theirs, words):
    efidle = [*TIES_EFIDLE, plan.Record("spare", "efi_inv_1", "spare_x", levels=(("A", mine),))]
    kit = [*TIES_KIT, plan.Record("spare", "sg13g2_inv_1", "spare_x", levels=(("A", theirs),))]
    with pytest.raises(BlockError, match=words):
        plan.check_functions(efidle, cells(), kit, plan.read_cells(KIT))


def test_a_set_whose_cell_has_no_liberty_cannot_be_counted():
    with pytest.raises(BlockError, match="no Liberty cell sg13g2_inv_1 to count the spares by function"):
        plan.functions([*TIES_KIT, plan.Record("spare", "sg13g2_inv_1", "spare_x", levels=(("A", "0"),))],
                       plan.read_cells(KIT, ["sg13g2_tiehi", "sg13g2_tielo"]))


def test_the_real_mapping_counts_equal_with_the_cluster():
    library = plan.read_libraries([LIBRARIES["tt"]])
    library["efi_spare_c"] = plan.read_cells(CLUSTER)["efi_spare_c"]
    states = plan.study_states()
    records = plan.plan(library, states, library, plan.recommended_spare())
    kit = plan.read_cells(kit_libraries()["tt"], plan.kit_names(records))
    found = plan.kit_plan(records, library, kit)
    assert plan.functions(found, kit) == plan.functions(records, library)
    assert plan.functions(records, library)["truth table 1110 of 2 inputs"] == 4
    assert sorted(plan.KIT_COUNTERPARTS) == sorted(name for name, cell in library.items()
                                                   if cell.kind in ("tie", "spare", "antenna", "cluster"))
