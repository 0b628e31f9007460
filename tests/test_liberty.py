import os
import re
from pathlib import Path

import pytest

from efidle import liberty
from efidle.characterise import Grid
from efidle.corners import Corner
from efidle.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; these tests read the ihp-sg13g2 kit"
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    assert path.is_file(), f"{path}: missing from the kit"
    return path


def first_table(library):
    return library.one("cell").one("pin", "Y").one("timing").one("cell_rise")


# kit reading

def test_kit_nand2_area_leakage_and_delay(kit_liberty):
    cell = liberty.read(kit_liberty).one("cell", "sg13g2_nand2_1")
    assert cell.number("area") == 7.2576

    leakage = [(group.number("value"), group.value("when")) for group in cell.all("leakage_power")]
    assert leakage == [(49.0589, "!A&!B"), (67.7793, "!A&B"), (43.355, "A*!B"), (164.789, "A*B")]

    timing = cell.one("pin", "Y").all("timing")[0]
    assert timing.value("related_pin") == "A"
    _, _, rows = liberty.table(timing.one("cell_rise"))
    assert rows[0][0] == 0.022718


def test_kit_header_holds_the_template_and_no_cell(kit_liberty):
    header = liberty.read(kit_liberty, header_only=True)
    assert header.all("cell") == []
    template = header.one("lu_table_template", "TIMING_DELAY_7x7ds1")
    slews = liberty.numbers(template.complex["index_1"][0], "template")
    loads = liberty.numbers(template.complex["index_2"][0], "template")
    assert slews == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert loads == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def test_continued_string_in_quotes_parses():
    cell = liberty.read(CASES / "liberty_continuation.lib").one("cell", "efi_latch")
    table = cell.one("statetable").value("table")
    assert table.split() == ["L", "L", ":", "-", ":", "L", ",\\",
                             "L", "H", ":", "-", ":", "H", ",\\",
                             "H", "-", ":", "-", ":", "N"]
    assert cell.number("area") == 9.0


# leakage units

def test_microwatt_leakage_is_read_in_picowatt():
    library = liberty.read(CASES / "liberty_microwatt.lib")
    leakage = liberty.state_leakage(library.one("cell", "efi_inv_1"), liberty.leakage_scale(library), ("A",))
    assert leakage == {"0": pytest.approx(25), "1": pytest.approx(40)}


@pytest.mark.parametrize("unit, picowatt", [("1W", 1e12), ("1mW", 1e9), ("1uW", 1e6), ("1nW", 1e3),
                                            ("1pW", 1), ("1fW", 1e-3), ("10nW", 1e4), ("0.1uW", 1e5)])
def test_each_leakage_unit_is_scaled_to_picowatt(unit, picowatt):
    text = (CASES / "liberty_microwatt.lib").read_text().replace('"1uW"', f'"{unit}"')
    assert liberty.leakage_scale(liberty.parse(text, "unit")) == pytest.approx(picowatt, rel=1e-12)


@pytest.mark.parametrize("line, words", [
    ('leakage_power_unit : "1kW";', "leakage_power_unit '1kW' is not a unit of power"),
    ('leakage_power_unit : "uW";', "leakage_power_unit 'uW' is not a unit of power"),
    ('leakage_power_unit : "1pJ";', "leakage_power_unit '1pJ' is not a unit of power"),
    ("", "no attribute leakage_power_unit"),
])
def test_garbled_or_missing_leakage_unit_is_refused(line, words):
    text = (CASES / "liberty_microwatt.lib").read_text().replace('leakage_power_unit : "1uW";', line)
    with pytest.raises(LibertyError, match=words):
        liberty.leakage_scale(liberty.parse(text, "unit"))


# groups and attributes

def test_group_lookups():
    library = liberty.parse('library (l) { cell (a) { area : 1.5; name : "x"; } cell (b) { } }')
    assert [cell.args for cell in library.all("cell")] == [["a"], ["b"]]
    cell = library.one("cell", "a")
    assert cell.number("area") == 1.5
    assert cell.value("name") == "x"

    with pytest.raises(LibertyError, match=r"2 groups cell, one expected"):
        library.one("cell")
    with pytest.raises(LibertyError, match=r"0 groups cell \(c\), one expected"):
        library.one("cell", "c")
    with pytest.raises(LibertyError, match="no attribute leakage"):
        cell.value("leakage")
    with pytest.raises(LibertyError, match="name is not a number: x"):
        cell.number("name")


def test_numbers_join_rows_and_refuse_text():
    assert liberty.numbers(["0.1, 0.2", "0.3"], "here") == [0.1, 0.2, 0.3]
    with pytest.raises(LibertyError, match="here: a table entry is not a number"):
        liberty.numbers(["0.1, x"], "here")


# faults

def test_missing_file_is_named(tmp_path):
    path = tmp_path / "none.lib"
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}: missing$"):
        liberty.read(path)


@pytest.mark.parametrize("case, line, words", [
    ("liberty_missing_semicolon.lib", 5, "'cell_leakage_power' where ';' was expected"),
    ("liberty_unclosed_group.lib", 8, "group library is not closed"),
    ("liberty_text_after_library.lib", 7, "text after the library group"),
    ("liberty_cut_after_name.lib", 2, "'the end' after delay_model"),
])
def test_garbled_text_names_file_and_line(case, line, words):
    path = CASES / case
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}:{line}: {re.escape(words)}$"):
        liberty.read(path)


@pytest.mark.parametrize("case, words", [
    ("liberty_wrong_shape.lib", "values are not 2 by 3"),
    ("liberty_text_entry.lib", "a table entry is not a number"),
])
def test_bad_table_is_refused(case, words):
    table = first_table(liberty.read(CASES / case))
    with pytest.raises(LibertyError, match=words):
        liberty.table(table)


@pytest.mark.parametrize("case", ["liberty_wrong_shape.lib", "liberty_text_entry.lib"])
def test_bad_table_names_file_and_line(case):
    path = CASES / case
    with pytest.raises(LibertyError) as raised:
        liberty.table(first_table(liberty.read(path)))
    found = re.search(rf"{re.escape(str(path))}:(\d+):", str(raised.value))
    assert found and 7 <= int(found[1]) <= 13, str(raised.value)


# writer

def test_written_text_reads_back():
    grid = Grid((0.1, 0.2), (0.01, 0.02, 0.03), {"input_threshold_pct_rise": 50})
    corner = Corner("tt", "tt", 1.2, 25.0, "efidle_typ_1p20V_25C.lib")
    rows = {edge: {figure: [[base + i + j / 10 for j in range(3)] for i in range(2)]
                   for base, figure in ((1, "delay"), (3, "slew"), (5, "energy"))}
            for edge in ("rise", "fall")}
    rows["fall"]["delay"] = [[value * 2 for value in row] for row in rows["rise"]["delay"]]
    cell = {"name": "efi_inv_1", "area": 5.4432, "leakage": [("!A", 20.0), ("A", 60.0)],
            "pins": {"A": {"rise": [0.002, 0.004], "fall": [0.003]}},
            "outputs": {"Y": {"function": "!A",
                              "arcs": [{"pin": "A", "sense": "negative_unate", "tables": rows}]}}}

    library = liberty.parse(liberty.write(corner, grid, [cell], "DELAY_2x3", "POWER_2x3"), "written")
    assert library.args == ["efidle_typ_1p20V_25C"]
    assert library.number("input_threshold_pct_rise") == 50
    read = library.one("cell", "efi_inv_1")
    assert (read.number("area"), read.number("cell_leakage_power")) == (5.4432, 40)
    assert [group.value("when") for group in read.all("leakage_power")] == ["!A", "A"]
    assert read.one("pin", "A").number("capacitance") == pytest.approx(0.003)

    output = read.one("pin", "Y")
    assert output.value("function") == "!A"
    timing = output.one("timing")
    assert (timing.value("related_pin"), timing.value("timing_sense")) == ("A", "negative_unate")
    assert timing.one("cell_rise").args == ["DELAY_2x3"]
    for kind, edge, figure in (("cell_rise", "rise", "delay"), ("fall_transition", "fall", "slew")):
        assert liberty.table(timing.one(kind)) == ([0.1, 0.2], [0.01, 0.02, 0.03], rows[edge][figure])
    power = output.one("internal_power")
    assert liberty.table(power.one("fall_power"))[2] == rows["fall"]["energy"]
