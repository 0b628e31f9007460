from pathlib import Path

import pytest

from efidle.block import LIBRARIES, WORK, BlockError, fillers, flow, kit_libraries, report, standby
from efidle.block import plan as spare_plan
from efidle.block import __main__ as block_main

ROOT = Path(__file__).resolve().parents[1]
FLOW_BUDGET_S = 600


def read_plan(path):
    """Records of a written spare plan, read here apart from the writer; a spare that takes a group's ties keeps
    its ties= word among its terms."""
    records = []
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        words = line.split()
        name = next((word[3:] for word in words if word.startswith("as=")), f"spare_{words[1]}")
        terms = [word for word in words[2:] if not word.startswith("as=")]
        records.append((words[0], words[1], name, terms))
    return records


def liberty_sum(records, cells):
    """The Liberty leakage of every inserted instance in its tied state, in pW."""
    ties = {terms[1]: cell for kind, cell, _, terms in records if kind == "tie"}
    found = 0.0
    for kind, cell, _, terms in records:
        if kind == "tie":
            found += cells[cell].leakage[""]
        elif kind in ("spare", "cluster"):
            # a cluster's ties are inside it, and a group's ties are tie records of their own
            levels = dict(term.split(":")[0].split("=") for term in terms if not term.startswith("ties="))
            found += cells[cell].leakage["".join(levels[pin] for pin in cells[cell].inputs)]
            if kind == "spare" and not any(term.startswith("ties=") for term in terms):
                found += sum(cells[ties[level]].leakage[""] for level in set(levels.values()))
        elif kind == "antenna":
            # each state at half the time, and the cell default over the time of states that leak nothing
            states = cells[cell].leakage
            idle = sum(0.5 for value in states.values() if value == 0)
            found += sum(0.5 * value for value in states.values()) + idle * cells[cell].default
    return found


@pytest.fixture(scope="module")
def fresh():
    return standby.read(WORK / "standby.csv")[0]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("set_name, plan_name", [("efidle", "spares.plan"), ("kit", "kit.plan")])
def test_spares_total_matches_liberty_sum(fresh, corner, set_name, plan_name):
    records = read_plan(WORK / plan_name)
    names = sorted({cell for _, cell, _, _ in records})
    paths = [LIBRARIES[corner]] if set_name == "efidle" else [kit_libraries()[corner]]
    cells = spare_plan.read_libraries(paths, names)
    expected = liberty_sum(records, cells)
    assert fresh[(set_name, corner, standby.SPARES)].leakage_pw == pytest.approx(expected, rel=0.01)


def test_liberty_sum_counts_a_cluster_and_a_group_without_ties_of_their_own():
    cells = spare_plan.read_libraries([LIBRARIES["tt"], ROOT / "tests" / "cases" / "spare_cluster.lib"],
                                      ["efi_inv_1", "efi_tiehi_1", "efi_tielo_1"])
    cells["efi_spare_c"] = spare_plan.read_cells(ROOT / "tests" / "cases" / "spare_cluster.lib")["efi_spare_c"]
    records = [("tie", "efi_tiehi_1", "spare_group_tiehi", ["L_HI", "1"]),
               ("cluster", "efi_spare_c", "spare_efi_spare_c", ["A=1:L_HI", "B=0:L_LO", "A2=1:L_HI"]),
               ("spare", "efi_inv_1", "spare_group_Y2", ["A=1", "ties=spare_group"])]
    assert liberty_sum(records, cells) == pytest.approx(
        cells["efi_tiehi_1"].leakage[""] + cells["efi_spare_c"].leakage["101"] + cells["efi_inv_1"].leakage["1"])


def test_committed_library_plan_holds_the_cluster_in_both_sets():
    plans = block_main.plans()
    clusters = [record for record in plans["efidle"] if record.kind == "cluster"]
    assert [(record.cell, record.name) for record in clusters] == [("efi_spare_c", "spare_efi_spare_c")]
    assert [pin for pin, _ in clusters[0].levels] == [pin for pin, _ in clusters[0].joins] == ["A", "B", "A2"]
    kit = [item.master for item in standby.inserted(plans["kit"]) if item.spare == "spare_efi_spare_c"]
    assert sorted(kit) == ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_tiehi", "sg13g2_tielo"]


def test_fresh_run_holds_the_cluster_rows(fresh):
    for corner in ("tt", "ss"):
        for set_name in ("efidle", "kit"):
            row = fresh[(set_name, corner, standby.CLUSTER)]
            assert row.spare == "spare_efi_spare_c" and len(row.state) == 3


def test_liberty_sum_counts_the_state_and_one_tie_a_level():
    cells = spare_plan.read_cells(LIBRARIES["tt"])
    records = [("tie", "efi_tiehi_1", "spare_efi_tiehi_1", ["L_HI", "1"]),
               ("tie", "efi_tielo_1", "spare_efi_tielo_1", ["L_LO", "0"]),
               ("spare", "efi_nand2_eq", "spare_efi_nand2_eq", ["A=1", "B=0"])]
    tie = cells["efi_tiehi_1"].leakage[""] + cells["efi_tielo_1"].leakage[""]
    assert liberty_sum(records, cells) == pytest.approx(cells["efi_nand2_eq"].leakage["10"] + 2 * tie)


def test_committed_standby_table_follows_the_fresh_run(fresh):
    committed, _ = standby.read(ROOT / "reports" / "block_standby.csv")
    assert committed.keys() == fresh.keys()
    for key, row in committed.items():
        assert (row.spare, row.master, row.state) == (fresh[key].spare, fresh[key].master, fresh[key].state)
        assert row.leakage_pw == pytest.approx(fresh[key].leakage_pw, rel=0.005), key


def test_flow_within_budget():
    figures, _ = flow.read(WORK / "flow.csv")
    assert 0 < figures["wall_s"] <= FLOW_BUDGET_S


def test_document_follows_the_committed_tables():
    table, standby_note = standby.read(ROOT / "reports" / "block_standby.csv")
    figures, flow_note = flow.read(ROOT / "reports" / "block_flow.csv")
    filler_table, filler_note = fillers.read(ROOT / "reports" / "block_fillers.csv")
    assert (ROOT / "doc" / "block.rst").read_text() == report.text(table, standby_note, figures, flow_note,
                                                                   filler_table, filler_note)


@pytest.fixture(scope="module")
def fresh_fillers():
    return fillers.read(WORK / "fillers.csv")[0]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("fill_set", ["efidle", "kit"])
def test_fillers_total_matches_liberty_sum(fresh_fillers, corner, fill_set):
    counts = fillers.counts(fresh_fillers, fill_set, corner)
    paths = [LIBRARIES[corner]] if fill_set == "efidle" else [kit_libraries()[corner]]
    cells = spare_plan.read_libraries(paths, list(counts))
    expected = sum(count * cells[master].leakage[""] for master, count in counts.items())
    assert fresh_fillers[(fill_set, corner, fillers.FILLERS)] == pytest.approx(expected, rel=0.01)


def test_the_efidle_filled_block_holds_every_efidle_row_cell(fresh_fillers):
    for corner in ("tt", "ss"):
        counts = fillers.counts(fresh_fillers, "efidle", corner)
        assert list(counts) == ["efi_fill_1", "efi_fill_2", "efi_decap_4", "efi_decap_8"]
        assert all(count > 0 for count in counts.values())


def test_committed_fillers_table_follows_the_fresh_run(fresh_fillers):
    committed, _ = fillers.read(ROOT / "reports" / "block_fillers.csv")
    assert committed.keys() == fresh_fillers.keys()
    for key, value in committed.items():
        assert value == pytest.approx(fresh_fillers[key], rel=0.005), key


def test_kit_filled_flow_within_budget():
    figures, _ = flow.read(WORK / "flow.csv")
    assert 0 < figures["kit_fill_wall_s"] <= FLOW_BUDGET_S


@pytest.mark.xfail(strict=True, reason="block:spare_set:ss at ss efi_ant_1 is charged 548 pW, the kit dantenna "
                                       "model's breakdown current, where the kit's Liberty gives sg13g2_antennanp "
                                       "3.6 pW of gmin current, which outweighs what the other efidle spares save")
def test_efidle_spares_leak_less_than_the_kit_set(fresh):
    for corner in ("tt", "ss"):
        assert fresh[("efidle", corner, standby.SPARES)].leakage_pw < fresh[("kit", corner, standby.SPARES)].leakage_pw


def test_efidle_spares_but_the_antenna_leak_less_than_the_kit_set(fresh):
    for corner in ("tt", "ss"):
        own = {}
        for set_name in ("efidle", "kit"):
            antenna = fresh[(set_name, corner, "spare_efi_ant_1")]
            assert antenna.master == {"efidle": "efi_ant_1", "kit": "sg13g2_antennanp"}[set_name]
            own[set_name] = fresh[(set_name, corner, standby.SPARES)].leakage_pw - antenna.leakage_pw
        assert own["efidle"] < own["kit"], corner


def test_recommended_spare_leaks_less_than_the_kit_nand2_in_the_same_state(fresh):
    for corner in ("tt", "ss"):
        mine, theirs = fresh[("efidle", corner, standby.RECOMMENDED)], fresh[("kit", corner, standby.RECOMMENDED)]
        assert (mine.master, theirs.master) == (spare_plan.recommended_spare(), "sg13g2_nand2_1")
        assert mine.state == theirs.state
        assert mine.leakage_pw < theirs.leakage_pw


def test_flow_ties_its_constants_with_efidle_cells():
    figures, _ = flow.read(WORK / "flow.csv")
    assert figures["flow_ties"] > 0


def test_counts_split_the_block():
    cells = {"sg13g2_decap_8": False, "sg13g2_nand2_1": True, "efi_tiehi_1": True, "efi_tielo_1": True,
             "efi_inv_1": True}
    records = [spare_plan.Record("tie", "efi_tiehi_1", "spare_efi_tiehi_1", pin="L_HI", level="1"),
               spare_plan.Record("tie", "efi_tielo_1", "spare_efi_tielo_1", pin="L_LO", level="0"),
               spare_plan.Record("spare", "efi_inv_1", "spare_efi_inv_1", levels=(("A", "0"),))]
    masters = {"sg13g2_decap_8": 7, "sg13g2_nand2_1": 3, "efi_tiehi_1": 5, "efi_tielo_1": 2, "efi_inv_1": 1}
    assert block_main.counts(masters, cells, records) == {
        "instances": 18, "fill_cells": 7, "spare_instances": 4, "flow_ties": 4, "logic_instances": 7}


def test_counts_list_the_pins_that_each_constant_holds():
    cells = {"sg13g2_dfrbpq_1": True, "efi_tiehi_1": True}
    constants = {("efi_tiehi_1", "sg13g2_dfrbpq_1", "RESET_B"): 8, ("efi_tielo_1", "sg13g2_nand2_1", "B"): 1}
    found = block_main.counts({"sg13g2_dfrbpq_1": 8, "efi_tiehi_1": 8}, cells, [], constants)
    assert found["held:efi_tiehi_1:sg13g2_dfrbpq_1:RESET_B"] == 8
    assert found["held:efi_tielo_1:sg13g2_nand2_1:B"] == 1


# document sentences from the run

def test_held_words_follow_the_run():
    figures = {"flow_ties": 9, "held:efi_tiehi_1:sg13g2_dfrbpq_1:RESET_B": 8, "held:efi_tielo_1:sg13g2_nand2_1:B": 1}
    assert report.held_words(figures) == (
        "In the final netlist of this run, the flow's own tie insertion placed ties where efi_tiehi_1 holds 8 "
        "RESET_B inputs of sg13g2_dfrbpq_1; efi_tielo_1 holds 1 B input of sg13g2_nand2_1.")
    assert report.held_words({"flow_ties": 0}) == "The flow's own tie insertion placed no tie cell in this run."


def test_held_words_refuse_a_garbled_figure():
    with pytest.raises(BlockError, match="cannot read the flow figure held:efi_tiehi_1:RESET_B"):
        report.held_words({"held:efi_tiehi_1:RESET_B": 8})


def summary_table(clock, fill, block=1000.0):
    table = {}
    for corner in ("tt", "ss"):
        for item, value in ((standby.CLOCK, clock), (standby.FILL, fill), (standby.BLOCK, block)):
            table[("efidle", corner, item)] = standby.Row("", "", "", value)
    return table


@pytest.mark.parametrize("clock, fill, filed", [(980.0, 960.0, True), (980.0, 990.0, False), (980.0, 10.0, False)])
def test_fill_words_give_the_shares_of_the_run(clock, fill, filed):
    words = report.fill_words(summary_table(clock, fill))
    assert f"holds {clock / 10:.0f} % of the block total at tt and {clock / 10:.0f} % of the block total at ss" in words
    assert f"give {fill / 10:.0f} % at tt and {fill / 10:.0f} % at ss" in words
    assert words.endswith("so OpenSTA files them under it.") is filed


def test_recommended_spare_is_named_in_the_efidle_plan():
    records = [spare_plan.Record("spare", "efi_nand2_min", "spare_efi_nand2_min", levels=(("A", "0"), ("B", "0")))]
    assert block_main.recommended(records) == "spare_efi_nand2_min"
    with pytest.raises(BlockError, match="holds 0 spares of efi_nand2_min"):
        block_main.recommended([])
