from pathlib import Path

import pytest

from efidle.compare import (BLOCK_TABLE, CLUSTER_CELL, DECAP_TABLE, DOC, KIT_CLUSTER, PAIRS, PLOT_NAME,
                            STUDY_TABLES, CompareError, Tables, area, ratio, sites, standby_rows, tied,
                            well_site_pa, well_site_pw)
from efidle.compare import document
from efidle.compare.__main__ import main
from efidle.study import builders

LEAKAGE, TEMPS = STUDY_TABLES
SITE_UM2 = 0.48 * 3.78

# site counts read from each cell's LEF
SITES = {
    "efi_nand2_eq": 4, "efi_nand2_min": 4, "efi_nand2_lng": 4, "efi_inv_1": 3, "efi_spare_c": 12,
    "efi_tiehi_1": 3, "efi_tielo_1": 3, "sg13g2_nand2_1": 4, "sg13g2_nand2_2": 6, "sg13g2_inv_1": 3,
    "sg13g2_tiehi": 4, "sg13g2_tielo": 4, KIT_CLUSTER: 15,
}


def set_field(start, column, value):
    def edit(line):
        if not line.startswith(start):
            return line
        fields = line.split(",")
        fields[column] = value
        return ",".join(fields)
    return edit


def dropped(part):
    return lambda line: None if part in line else line


def values(changes):
    """Edits that set the value of each study line named by cell,corner,state,figure."""
    return [set_field(f"{key},", 4, value) for key, value in changes.items()]


def copy(folder, source, *edits):
    """A committed table copied into folder with each line passed through the edits; None drops a line."""
    lines = Path(source).read_text().splitlines()
    for edit in edits:
        lines = [line for line in map(edit, lines) if line is not None]
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / Path(source).name
    target.write_text("".join(f"{line}\n" for line in lines))
    assert not edits or target.read_text() != Path(source).read_text(), f"no edit took in {source}"
    return target


def table(text, caption):
    """The rows of the first list-table whose caption starts with the given words, header first."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".. list-table:: {caption}"))
    rows = []
    for line in lines[start + 3:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        else:
            break
    return rows


def named(cell):
    """The corners of a cell of the table of corners, without their make targets."""
    return [name for group in cell.split("; ") for name in group.rsplit(" (", 1)[0].split(", ")]


def kinds(text):
    return {row[0]: row for row in table(text, "Corners of each kind of figure")[1:]}


def test_committed_report_and_plot_are_those_of_the_committed_tables(tmp_path):
    doc = tmp_path / "comparison.rst"
    assert main(["--doc", str(doc)]) == 0
    stale = "make compare has not been run since the tables or the report changed"
    assert doc.read_bytes() == DOC.read_bytes(), stale
    assert (tmp_path / PLOT_NAME).read_bytes() == (DOC.parent / PLOT_NAME).read_bytes(), stale


@pytest.mark.parametrize("mine, theirs", [("efi_inv_1", "sg13g2_inv_1"), (CLUSTER_CELL, KIT_CLUSTER)])
def test_ratio_is_efidle_over_kit_for_unequal_values_in_both_orders(mine, theirs):
    assert ratio((mine, 3.0), (theirs, 4.0)) == pytest.approx(0.75)
    assert ratio((mine, 4.0), (theirs, 3.0)) == pytest.approx(4 / 3)


@pytest.mark.parametrize("first, second", [
    ("sg13g2_inv_1", "efi_inv_1"),
    (KIT_CLUSTER, CLUSTER_CELL),
    ("efi_inv_1", "efi_spare_c"),
    ("sg13g2_inv_1", KIT_CLUSTER),
])
def test_ratio_refuses_any_other_sense(first, second):
    for low, high in ((3.0, 4.0), (4.0, 3.0)):
        with pytest.raises(CompareError, match="efidle cell's figure over the kit's"):
            ratio((first, low), (second, high))


def test_ratio_refuses_a_kit_value_of_zero_and_takes_one_just_above():
    with pytest.raises(CompareError, match="sg13g2_inv_1 gives 0"):
        ratio(("efi_inv_1", 1.0), ("sg13g2_inv_1", 0.0))
    assert ratio(("efi_inv_1", 1e-12), ("sg13g2_inv_1", 1e-12)) == pytest.approx(1.0)


def tie_tables(folder, efidle_inverter, kit_inverter):
    """tt figures with round ties, unequal by level, and the given p_pW of the two inverters in states 0 and 1."""
    changes = {
        "efi_tielo_1,tt,-,standby_pW": "1", "efi_tiehi_1,tt,-,standby_pW": "2",
        "sg13g2_tielo,tt,-,standby_pW": "40", "sg13g2_tiehi,tt,-,standby_pW": "50",
        **{f"efi_nand2_eq,tt,{state},p_pW": str(value) for state, value in zip(("00", "01", "10", "11"),
                                                                                 (10, 20, 30, 40))},
        **{f"sg13g2_nand2_1,tt,{state},p_pW": str(value) for state, value in zip(("00", "01", "10", "11"),
                                                                                   (100, 200, 300, 400))},
        **{f"efi_spare_c,tt,{number:03b},p_pW": str(number + 1) for number in range(8)},
        **{f"efi_inv_1,tt,{state},p_pW": str(value) for state, value in zip("01", efidle_inverter)},
        **{f"sg13g2_inv_1,tt,{state},p_pW": str(value) for state, value in zip("01", kit_inverter)},
    }
    return Tables((copy(folder, LEAKAGE, *values(changes)),))


@pytest.mark.parametrize("efidle_inverter, kit_inverter, least, worst", [
    ((10, 20), (300, 100), ("0", 11, "1", 150), ("1", 22, "0", 340)),
    ((20, 10), (100, 300), ("1", 12, "0", 140), ("0", 21, "1", 350)),
])
def test_least_and_worst_pick_the_tied_state_of_each_side(tmp_path, efidle_inverter, kit_inverter, least,
                                                          worst):
    tables = tie_tables(tmp_path, efidle_inverter, kit_inverter)
    for pick, expected in (("least", least), ("worst", worst)):
        row = next(row for row in standby_rows(tables, "tt", pick) if row.mine == "efi_inv_1")
        assert row.theirs == "sg13g2_inv_1"
        assert (row.state, row.power, row.kit_state, row.kit_power) == expected


def test_tied_power_adds_one_tie_of_each_level_present_from_the_cells_own_library(tmp_path):
    tables = tie_tables(tmp_path, (10, 20), (300, 100))
    assert tied(tables, "efi_nand2_eq", "tt") == {"00": 11, "01": 23, "10": 33, "11": 42}
    assert tied(tables, "sg13g2_nand2_1", "tt") == {"00": 140, "01": 290, "10": 390, "11": 450}
    assert tied(tables, CLUSTER_CELL, "tt") == {f"{number:03b}": number + 1 for number in range(8)}
    gates, inverters = {"00": 100, "01": 200, "10": 300, "11": 400}, {"0": 300, "1": 100}
    assert tied(tables, KIT_CLUSTER, "tt") == {gate + inverter: gates[gate] + inverters[inverter] + 90
                                               for gate in gates for inverter in inverters}
    assert tied(tables, "efi_tiehi_1", "tt") == {"-": 2}
    assert tied(tables, "sg13g2_tielo", "tt") == {"-": 40}


def test_a_corner_without_delays_is_listed_as_not_run_and_given_no_delay_table(tmp_path):
    temps = copy(tmp_path / "in", TEMPS, dropped(",delay_"))
    doc = tmp_path / "out" / "comparison.rst"
    assert main(["--study", str(LEAKAGE), "--study", str(temps), "--doc", str(doc)]) == 0
    text = doc.read_text()
    delay = kinds(text)["Delay"]
    assert named(delay[2]) == ["tt", "ss"]
    assert named(delay[3]) == ["tt_m40", "tt_125", "ff"]
    section = text.split("\nDelay\n=====\n")[1].split("\nInput capacitance\n")[0]
    captions = [line for line in section.splitlines() if line.startswith(".. list-table::")]
    assert [caption.split(" at ")[1].split(" ")[0] for caption in captions] == ["tt", "ss"]
    assert "tt_m40" not in section and "tt_125" not in section
    assert set(named(kinds(text)["Input capacitance"][2])) == {"tt_m40", "tt", "ss", "tt_125"}


def test_committed_report_lists_the_decap_and_block_runs_as_not_run_at_the_study_temperatures():
    found = kinds(DOC.read_text())
    for kind in ("Decap capacitance and leakage", "Standby power in the block"):
        assert named(found[kind][2]) == ["tt", "ss"]
        assert named(found[kind][3]) == ["tt_m40", "tt_125", "ff"]


BROKEN = {
    "study missing": ("study", None, "missing"),
    "study value": ("study", set_field("efi_inv_1,tt,0,p_pW,", 4, "2x5"), "'2x5' is not a number"),
    "study header": ("study", set_field("cell,corner,", 4, "val"), "the header must be"),
    "study state gone": ("study", dropped("sg13g2_inv_1,tt,1,p_pW,"), "sg13g2_inv_1 at tt is not given in every"),
    "decap missing": ("decap", None, "missing"),
    "decap value": ("decap", set_field("sg13g2_decap_4,tt,", 7, "abc"), "cap_ff 'abc' is not a positive"),
    "decap header": ("decap", set_field("design,corner,", 7, "cap"), "the header must be"),
    "block missing": ("block", None, "missing"),
    "block value": ("block", set_field("efidle,tt,spare_efi_tiehi_1,", 6, "abc"), "'abc' is not a number"),
    "block header": ("block", set_field("set,corner,", 6, "leakage"), "the header must be"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_a_missing_or_garbled_table_fails_naming_the_file_and_writes_nothing(tmp_path, capsys, case):
    which, edit, words = BROKEN[case]
    source = {"study": LEAKAGE, "decap": DECAP_TABLE, "block": BLOCK_TABLE}[which]
    broken = tmp_path / "in" / source.name
    if edit is not None:
        copy(tmp_path / "in", source, edit)
    given = {"study": str(LEAKAGE), "decap": str(DECAP_TABLE), "block": str(BLOCK_TABLE), which: str(broken)}
    out = tmp_path / "out"
    out.mkdir()
    argv = ["--study", given["study"], "--study", str(TEMPS), "--decap", given["decap"], "--block", given["block"],
            "--doc", str(out / "comparison.rst")]
    assert main(argv) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"efidle.compare: {broken}") and words in error
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("cell", sorted({cell for pair in PAIRS for cell in pair}))
def test_area_is_the_site_count_of_the_cell_times_one_site(cell):
    tables = Tables()
    assert area(tables, cell) == pytest.approx(SITES[cell] * SITE_UM2)
    assert sites(tables, cell) == SITES[cell]


def test_committed_area_table_gives_the_site_counts_and_areas():
    rows = table(DOC.read_text(), "Area in um²")
    assert [(row[0], row[3]) for row in rows[1:]] == list(PAIRS)
    for row in rows[1:]:
        for cell, count, size in (row[0:3], row[3:6]):
            assert (count, size) == (str(SITES[cell]), f"{SITES[cell] * SITE_UM2:.4f}"), cell


@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_an_area_just_off_a_whole_number_of_sites_is_refused(tmp_path, offset):
    size = f"{3 * SITE_UM2 + offset:.4f}"
    tables = Tables((copy(tmp_path, LEAKAGE, *values({"efi_inv_1,tt,-,area_um2": size,
                                                        "efi_inv_1,ss,-,area_um2": size})),))
    with pytest.raises(CompareError, match=f"efi_inv_1: {size} um2 is not a whole number"):
        sites(tables, "efi_inv_1")
    assert sites(tables, "sg13g2_inv_1") == 3


def well_tables(folder, one, two):
    return Tables((copy(folder, LEAKAGE, *values({"efi_fill_1,ss,-,nwell_pA": one,
                                                    "efi_fill_2,ss,-,nwell_pA": two})),))


@pytest.mark.parametrize("one, two", [("30", "30"), ("30", "29"), ("0", "1")])
def test_well_per_site_refuses_fill_2_not_above_fill_1(tmp_path, one, two):
    with pytest.raises(CompareError, match="the NWell of efi_fill_2"):
        well_site_pa(well_tables(tmp_path, one, two), "ss")


def test_well_per_site_takes_fill_2_just_above_fill_1(tmp_path):
    assert well_site_pa(well_tables(tmp_path, "30", "30.001"), "ss") == pytest.approx(0.001)


def test_with_well_columns_add_the_sites_of_well_to_the_tied_power_at_ss():
    tables = Tables()
    figures = tables.by_corner["ss"]
    one, two = (figures.get(cell, "ss", "-", "nwell") for cell in ("efi_fill_1", "efi_fill_2"))
    per_site = (two - one) * tables.vdd["ss"]
    assert well_site_pw(tables, "ss") == pytest.approx(per_site)
    text = DOC.read_text()
    for pick in ("least", "worst"):
        shown = table(text, f"{pick.capitalize()}-state standby power at ss ")[1:]
        for row, cells in zip(standby_rows(tables, "ss", pick), shown, strict=True):
            assert row.well == pytest.approx(SITES[row.mine] * per_site)
            assert row.kit_well == pytest.approx(SITES[row.theirs] * per_site)
            assert cells[3] == builders.number(row.power + SITES[row.mine] * per_site), row.mine
            assert cells[7] == builders.number(row.kit_power + SITES[row.theirs] * per_site), row.theirs


def test_a_corner_without_nwell_shows_not_run_in_the_with_well_columns(tmp_path):
    temps = copy(tmp_path, TEMPS, dropped(",tt_125,-,nwell_pA,"))
    text = document.text(Tables((LEAKAGE, temps)))
    for pick in ("Least", "Worst"):
        for row in table(text, f"{pick}-state standby power at tt_125 ")[1:]:
            assert (row[3], row[7], row[9]) == ("not run",) * 3, row[0]
        for row in table(text, f"{pick}-state standby power at tt_m40 ")[1:]:
            assert "not run" not in row, row[0]
    assert named(kinds(text)["NWell per site"][3]) == ["tt_125", "ff"]
