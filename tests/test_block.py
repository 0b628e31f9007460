from pathlib import Path

import pytest

from efidle.block import LIBRARIES, WORK, flow, kit_libraries, report, standby
from efidle.block import plan as spare_plan
from efidle.block import __main__ as block_main

ROOT = Path(__file__).resolve().parents[1]
FLOW_BUDGET_S = 600


def read_plan(path):
    """Records of a written spare plan, read here apart from the writer."""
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
        elif kind == "spare":
            levels = dict(term.split("=") for term in terms)
            found += cells[cell].leakage["".join(levels[pin] for pin in cells[cell].inputs)]
            found += sum(cells[ties[level]].leakage[""] for level in set(levels.values()))
    return found


@pytest.fixture(scope="module")
def fresh():
    return standby.read(WORK / "standby.csv")[0]


def test_spares_total_matches_liberty_sum_at_tt(fresh):
    records = read_plan(WORK / "spares.plan")
    cells = spare_plan.read_cells(LIBRARIES["tt"])
    expected = liberty_sum(records, cells)
    assert fresh[("efidle", "tt", standby.SPARES)].leakage_pw == pytest.approx(expected, rel=0.01)


def test_kit_spares_total_matches_liberty_sum_at_tt(fresh):
    records = read_plan(WORK / "kit.plan")
    names = sorted({cell for _, cell, _, _ in records})
    cells = spare_plan.read_cells(kit_libraries()["tt"], names)
    expected = liberty_sum(records, cells)
    assert fresh[("kit", "tt", standby.SPARES)].leakage_pw == pytest.approx(expected, rel=0.01)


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
    assert (ROOT / "doc" / "block.rst").read_text() == report.text(table, standby_note, figures, flow_note)


def test_efidle_spares_leak_less_than_the_kit_set(fresh):
    for corner in ("tt", "ss"):
        assert fresh[("efidle", corner, standby.SPARES)].leakage_pw < fresh[("kit", corner, standby.SPARES)].leakage_pw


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
