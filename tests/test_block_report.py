import shutil
from pathlib import Path

import pytest

from efidle.block import BlockError, fillers, flow, report, standby
from efidle.block import plan as spare_plan

ROOT = Path(__file__).resolve().parents[1]
TABLES = ("standby", "flow", "fillers")
ANTENNA = "spare_efi_ant_1"


def antenna_table(figures):
    """A standby table holding the antenna rows and the spares' totals of both sets.

    figures: {corner: (efidle antenna, kit antenna, efidle rest, kit rest)} in pW."""
    table = {}
    for corner, (mine, theirs, mine_rest, theirs_rest) in figures.items():
        for set_name, master, antenna, rest in (("efidle", "efi_ant_1", mine, mine_rest),
                                                ("kit", "sg13g2_antennanp", theirs, theirs_rest)):
            table[(set_name, corner, ANTENNA)] = standby.Row(ANTENNA, master, "", antenna)
            table[(set_name, corner, "spare_efi_inv_1")] = standby.Row("spare_efi_inv_1", "efi_inv_1", "0", rest)
            table[(set_name, corner, standby.SPARES)] = standby.Row("", "", "", antenna + rest)
    return table


def liberty_cells(high):
    """{corner: {name: plan.Cell}} of an antenna cell that leaks nothing with A low."""
    return {corner: {"efi_ant_1": spare_plan.Cell("efi_ant_1", ("A",), (), "", {"0": 0.0, "1": value}, value / 2)}
            for corner, value in high.items()}


# share of the leakage with A high

@pytest.mark.parametrize("charged, words", [
    ({"tt": 75.0, "ss": 750.0}, "efi_ant_1 is charged 0.75 of its leakage with A high at tt and at ss"),
    ({"tt": 75.0, "ss": 600.0}, "efi_ant_1 is charged 0.75 of its leakage with A high at tt and 0.60 at ss"),
    ({"tt": 60.0, "ss": 750.0}, "efi_ant_1 is charged 0.60 of its leakage with A high at tt and 0.75 at ss"),
])
def test_antenna_share_words_give_the_share_at_each_corner(charged, words):
    table = antenna_table({corner: (value, 4.0, 100.0, 500.0) for corner, value in charged.items()})
    assert report.antenna_share_words(table, liberty_cells({"tt": 100.0, "ss": 1000.0})) == words


@pytest.mark.parametrize("cells, error", [
    ({"tt": {}, "ss": {}}, "no Liberty cell efi_ant_1 at tt"),
    ({corner: {"efi_ant_1": spare_plan.Cell("efi_ant_1", ("A", "B"), (), "", {"00": 0.0, "11": 1.0})}
      for corner in ("tt", "ss")}, "efi_ant_1 at tt has 2 inputs"),
    ({corner: {"efi_ant_1": spare_plan.Cell("efi_ant_1", ("A",), (), "", {"0": 0.0})} for corner in ("tt", "ss")},
     "no Liberty leakage for state 1"),
    (liberty_cells({"tt": 100.0, "ss": 0.0}), "efi_ant_1 at ss leaks 0.0 pW with A high"),
])
def test_antenna_share_words_refuse_a_liberty_cell_they_cannot_read(cells, error):
    table = antenna_table({"tt": (75.0, 4.0, 100.0, 500.0), "ss": (750.0, 4.0, 100.0, 500.0)})
    with pytest.raises(BlockError, match=error):
        report.antenna_share_words(table, cells)


@pytest.mark.parametrize("charged", [float("nan"), -75.0, 0.0])
def test_antenna_share_words_refuse_a_garbled_charge(charged):
    table = antenna_table({"tt": (75.0, 4.0, 100.0, 500.0), "ss": (charged, 4.0, 100.0, 500.0)})
    with pytest.raises(BlockError, match=f"{ANTENNA} at ss is charged"):
        report.antenna_share_words(table, liberty_cells({"tt": 100.0, "ss": 1000.0}))


def test_committed_share_follows_the_liberty_files():
    table, _ = standby.read(ROOT / "reports" / "block_standby.csv")
    assert report.antenna_share_words(table, report.antenna_cells(table)) == (
        "efi_ant_1 is charged 0.75 of its leakage with A high at tt and at ss")


# antenna against the saving of the other spares

@pytest.mark.parametrize("figures, words", [
    ({"tt": (80.0, 4.0, 100.0, 500.0), "ss": (550.0, 4.0, 200.0, 350.0)},
     "charged 76 pW more at tt and 546 pW more at ss, and the rest of the efidle set saves 400 pW at tt and "
     "150 pW at ss. The antenna's charge outweighs that saving at ss but not at tt."),
    ({"tt": (550.0, 4.0, 200.0, 350.0), "ss": (80.0, 4.0, 100.0, 500.0)},
     "charged 546 pW more at tt and 76 pW more at ss, and the rest of the efidle set saves 150 pW at tt and "
     "400 pW at ss. The antenna's charge outweighs that saving at tt but not at ss."),
    ({"tt": (550.0, 4.0, 200.0, 350.0), "ss": (550.0, 4.0, 200.0, 350.0)},
     "The antenna's charge outweighs that saving at tt and at ss."),
    ({"tt": (80.0, 4.0, 100.0, 500.0), "ss": (80.0, 4.0, 100.0, 500.0)},
     "The antenna's charge does not outweigh that saving at any corner."),
    ({"tt": (80.0, 4.0, 100.0, 500.0), "ss": (4.0, 80.0, 500.0, 100.0)},
     "charged 76 pW more at tt and 76 pW less at ss, and the rest of the efidle set saves 400 pW at tt and "
     "costs 400 pW at ss. The antenna's charge outweighs that saving at ss but not at tt."),
])
def test_antenna_saving_words_give_the_corners_in_both_orders(figures, words):
    assert report.antenna_saving_words(antenna_table(figures)).endswith(words)


def test_an_antenna_charge_equal_to_the_saving_does_not_outweigh_it():
    table = antenna_table({"tt": (404.0, 4.0, 100.0, 500.0), "ss": (405.0, 4.0, 100.0, 500.0)})
    assert report.antenna_saving_words(table).endswith("outweighs that saving at ss but not at tt.")


def saving_table():
    return antenna_table({"tt": (80.0, 4.0, 100.0, 500.0), "ss": (550.0, 4.0, 200.0, 350.0)})


def drop(key):
    table = saving_table()
    del table[key]
    return table


@pytest.mark.parametrize("table, error", [
    (drop(("efidle", "ss", ANTENNA)), "the efidle set at ss has 0 rows without a tied state"),
    (drop(("kit", "ss", ANTENNA)), f"no {ANTENNA} row of the kit set at ss"),
    (drop(("efidle", "tt", standby.SPARES)), "no spares row of the efidle set at tt"),
    (drop(("kit", "ss", standby.SPARES)), "no spares row of the kit set at ss"),
    ({**saving_table(), ("efidle", "tt", "spare_efi_inv_2"): standby.Row("spare_efi_inv_2", "efi_inv_1", "", 1.0)},
     "the efidle set at tt has 2 rows without a tied state"),
])
def test_antenna_saving_words_refuse_a_missing_row(table, error):
    with pytest.raises(BlockError, match=error):
        report.antenna_saving_words(table)


@pytest.mark.parametrize("figures, error", [
    ({"tt": (80.0, 4.0, 100.0, 500.0), "ss": (float("nan"), 4.0, 200.0, 350.0)},
     f"{ANTENNA} of the efidle set at ss is charged nan pW"),
    ({"tt": (80.0, -4.0, 100.0, 500.0), "ss": (550.0, 4.0, 200.0, 350.0)},
     f"{ANTENNA} of the kit set at tt is charged -4.0 pW"),
])
def test_antenna_saving_words_refuse_a_garbled_charge(figures, error):
    with pytest.raises(BlockError, match=error):
        report.antenna_saving_words(antenna_table(figures))


# entry point

def work_folder(tmp_path, skip=None):
    work = tmp_path / "work"
    work.mkdir()
    for name in TABLES:
        if name != skip:
            shutil.copyfile(ROOT / "reports" / f"block_{name}.csv", work / f"{name}.csv")
    return work


def run(tmp_path, work):
    return report.main(["--work", str(work), "--reports", str(tmp_path / "reports"),
                        "--doc", str(tmp_path / "block.rst")])


def test_main_writes_the_committed_document_from_the_committed_tables(tmp_path):
    assert run(tmp_path, work_folder(tmp_path)) == 0
    assert (tmp_path / "block.rst").read_text() == (ROOT / "doc" / "block.rst").read_text()
    for name in TABLES:
        copied = (tmp_path / "reports" / f"block_{name}.csv").read_text()
        assert copied == (ROOT / "reports" / f"block_{name}.csv").read_text()


@pytest.mark.parametrize("skip", TABLES)
def test_main_refuses_a_missing_table_and_writes_nothing(tmp_path, capsys, skip):
    assert run(tmp_path, work_folder(tmp_path, skip)) != 0
    assert f"{skip}.csv: missing" in capsys.readouterr().err
    assert not (tmp_path / "block.rst").exists()
    assert not (tmp_path / "reports").exists()


def test_main_refuses_a_garbled_figure_and_writes_nothing(tmp_path, capsys):
    work = work_folder(tmp_path)
    table = (work / "standby.csv").read_text()
    (work / "standby.csv").write_text(table.replace("efi_ant_1,,548.436", "efi_ant_1,,548.4x6"))
    assert run(tmp_path, work) != 0
    assert "'548.4x6' is not a number" in capsys.readouterr().err
    assert not (tmp_path / "block.rst").exists()
    assert not (tmp_path / "reports").exists()


def test_main_refuses_a_table_without_the_antenna_row_and_writes_nothing(tmp_path, capsys):
    work = work_folder(tmp_path)
    lines = (work / "standby.csv").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"efidle,ss,{ANTENNA},")]
    (work / "standby.csv").write_text("".join(kept))
    assert run(tmp_path, work) != 0
    assert "the efidle set at ss has 0 rows without a tied state" in capsys.readouterr().err
    assert not (tmp_path / "block.rst").exists()
    assert not (tmp_path / "reports").exists()


# cluster

CASES = ROOT / "tests" / "cases"
CLUSTER = "spare_efi_spare_c"
KIT_CLUSTER = "sg13g2_tiehi+sg13g2_tielo+sg13g2_nand2_1+sg13g2_inv_1"
WITHOUT_CLUSTER = {corner: CASES / "block_library.lib" for corner in ("tt", "ss")}
WITH_CLUSTER = {corner: CASES / "spare_cluster.lib" for corner in ("tt", "ss")}


def cluster_table(figures):
    """A standby table holding a cluster of both sets.

    figures: {corner: (efidle cluster, kit cluster)} in pW; the kit's figure is spread over its four instances."""
    table = {}
    for corner, (mine, theirs) in figures.items():
        table[("efidle", corner, CLUSTER)] = standby.Row(CLUSTER, "efi_spare_c", "000", mine)
        table[("efidle", corner, standby.CLUSTER)] = standby.Row(CLUSTER, "efi_spare_c", "000", mine)
        for suffix, master in zip(("tiehi", "tielo", "Y", "Y2"), KIT_CLUSTER.split("+")):
            table[("kit", corner, f"{CLUSTER}_{suffix}")] = standby.Row(CLUSTER, master, "", theirs / 4)
        table[("kit", corner, standby.CLUSTER)] = standby.Row(CLUSTER, KIT_CLUSTER, "000", theirs)
    return table


def test_a_table_without_a_cluster_has_no_cluster_rows_where_the_library_holds_none():
    assert report.cluster_rows(antenna_table({"tt": (1.0, 1.0, 1.0, 1.0)}), WITHOUT_CLUSTER) == {}


def test_a_table_without_a_cluster_fails_where_the_library_holds_one():
    with pytest.raises(BlockError, match="the standby table has no cluster row, where the library holds the "
                                         "cluster efi_spare_c"):
        report.cluster_rows(antenna_table({"tt": (1.0, 1.0, 1.0, 1.0)}), WITH_CLUSTER)


def test_cluster_rows_pair_the_sets_at_each_corner():
    found = report.cluster_rows(cluster_table({"tt": (10.0, 240.0), "ss": (30.0, 120.0)}), WITH_CLUSTER)
    assert {corner: (mine.leakage_pw, theirs.leakage_pw) for corner, (mine, theirs) in found.items()} == {
        "tt": (10.0, 240.0), "ss": (30.0, 120.0)}


@pytest.mark.parametrize("key, error", [
    (("kit", "ss", standby.CLUSTER), "no cluster row of the kit set at ss"),
    (("efidle", "tt", standby.CLUSTER), "no cluster row of the efidle set at tt"),
])
def test_a_cluster_row_missing_from_one_set_is_refused(key, error):
    table = cluster_table({"tt": (10.0, 240.0), "ss": (30.0, 120.0)})
    del table[key]
    with pytest.raises(BlockError, match=error):
        report.cluster_rows(table, WITHOUT_CLUSTER)


def test_cluster_rows_of_two_spares_are_refused():
    table = cluster_table({"tt": (10.0, 240.0), "ss": (30.0, 120.0)})
    table[("kit", "ss", standby.CLUSTER)] = standby.Row("spare_other", KIT_CLUSTER, "000", 120.0)
    with pytest.raises(BlockError, match="the cluster rows at ss name spare_efi_spare_c in the efidle set and "
                                         "spare_other in the kit's"):
        report.cluster_rows(table, WITH_CLUSTER)


@pytest.mark.parametrize("figures, words", [
    ({"tt": (10.0, 240.0), "ss": (130.0, 120.0)},
     "efi_spare_c is charged 230 pW less than the kit's cluster at tt and 10 pW more than the kit's cluster at ss."),
    ({"tt": (130.0, 120.0), "ss": (10.0, 240.0)},
     "efi_spare_c is charged 10 pW more than the kit's cluster at tt and 230 pW less than the kit's cluster at ss."),
    ({"tt": (120.0, 120.0), "ss": (10.0, 240.0)},
     "efi_spare_c is charged as much as the kit's cluster at tt and 230 pW less than the kit's cluster at ss."),
])
def test_cluster_words_give_each_corner_in_both_orders(figures, words):
    table = cluster_table(figures)
    assert report.cluster_words(report.cluster_rows(table, WITH_CLUSTER)) == words


@pytest.mark.parametrize("figures, error", [
    ({"tt": (float("nan"), 240.0), "ss": (30.0, 120.0)}, "the efidle cluster at tt is charged nan pW"),
    ({"tt": (10.0, 240.0), "ss": (30.0, 0.0)}, "the kit's cluster at ss is charged 0.0 pW"),
])
def test_cluster_words_refuse_a_garbled_charge(figures, error):
    with pytest.raises(BlockError, match=error):
        report.cluster_words(report.cluster_rows(cluster_table(figures), WITH_CLUSTER))


def test_the_cluster_section_sets_the_cell_beside_the_kit_cells():
    lines = report.cluster_section(report.cluster_rows(cluster_table({"tt": (10.0, 240.0), "ss": (30.0, 120.0)}),
                                                       WITH_CLUSTER))
    assert lines[:2] == ["Spare cluster", "-------------"]
    text = "\n".join(lines)
    prose = " ".join(text.split(".. list-table::")[0].split())
    assert "The kit's cluster is sg13g2_tiehi, sg13g2_tielo, sg13g2_nand2_1 and sg13g2_inv_1," in prose
    assert "efi_spare_c is charged 230 pW less than the kit's cluster at tt and 90 pW less" in prose
    for corner, mine, theirs, share in (("tt", "10", "240", "4"), ("ss", "30", "120", "25")):
        assert (f"   * - {corner}\n     - efi_spare_c\n     - 000\n     - {mine}\n"
                f"     - sg13g2_tiehi, sg13g2_tielo, sg13g2_nand2_1, sg13g2_inv_1\n     - 000\n     - {theirs}\n"
                f"     - {share}\n") in text


def test_the_routing_set_takes_the_kit_cluster_row_for_the_cluster():
    table = cluster_table({"tt": (10.0, 240.0), "ss": (30.0, 120.0)})
    assert report.spare_rows(table, "tt") == [
        [f"``{CLUSTER}``", "efi_spare_c", "000", "10", "sg13g2_tiehi, sg13g2_tielo, sg13g2_nand2_1, sg13g2_inv_1",
         "000", "240", "230"]]


def test_the_routing_set_refuses_a_spare_without_a_kit_row():
    table = cluster_table({"tt": (10.0, 240.0), "ss": (30.0, 120.0)})
    del table[("kit", "tt", standby.CLUSTER)]
    with pytest.raises(BlockError, match=f"no kit row for {CLUSTER} at tt"):
        report.spare_rows(table, "tt")


def test_the_document_holds_the_cluster_where_the_table_does():
    table, standby_note = standby.read(ROOT / "reports" / "block_standby.csv")
    figures, flow_note = flow.read(ROOT / "reports" / "block_flow.csv")
    filler_table, filler_note = fillers.read(ROOT / "reports" / "block_fillers.csv")
    table = {key: row for key, row in table.items() if key[2] != standby.CLUSTER}
    table.update(cluster_table({"tt": (10.0, 240.0), "ss": (30.0, 120.0)}))
    document = report.text(table, standby_note, figures, flow_note, filler_table, filler_note)
    sections = document.split("\nSpare cluster\n-------------\n")
    assert len(sections) == 2
    assert "Recommended spare\n" in sections[0] and "Routing set\n" in sections[1]
    assert "``cluster CELL PIN=LEVEL:TIE ...``" in document and "``ties=GROUP``" in document
    assert f"   * - ``{CLUSTER}``\n     - efi_spare_c\n" in document
