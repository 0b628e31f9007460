import pytest

from efidle.study import table
from efidle.study.table import StudyError

HEADER = "cell,corner,state,figure,value"
GOOD = ["efi_nand2_eq,tt,00,p_pW,35.2204", "efi_nand2_eq,tt,-,cin_a_fF,3.2876"]


def written(tmp_path, lines, header=HEADER):
    path = tmp_path / "leakage.csv"
    path.write_text("\n".join(["# test table", header, *lines]) + "\n")
    return path


def test_table_reads_back_what_it_writes(tmp_path):
    figures = table.read(written(tmp_path, GOOD))
    assert figures.get("efi_nand2_eq", "tt", "00", "p") == 35.2204
    assert figures.run == "test table"
    again = tmp_path / "again.csv"
    again.write_text(table.text(figures, "second run"))
    assert table.read(again).values == figures.values


@pytest.mark.parametrize("line, message", [
    ("efi_nand2_eq,tt,00,p_pW", "data line 3: 4 fields"),
    ("efi_nand2_eq,tt,00,p_pW,35.2,1", "data line 3: 6 fields"),
    ("efi_nand2_eq,tt,00,power_pW,35.2", "unknown figure power_pW"),
    ("efi_nand2_eq,tt,02,p_pW,35.2", "p_pW needs a state of input levels such as 01, not .02."),
    ("efi_nand2_eq,tt,-,p_pW,35.2", "p_pW needs a state"),
    ("efi_nand2_eq,tt,00,cin_a_fF,3.2", "cin_a_fF is a figure of the cell"),
    ("efi_nand2_eq,tt,00,p_pW,3.5.2", "'3.5.2' is not a number"),
    ("efi_nand2_eq,tt,00,p_pW,nan", "'nan' is not a number"),
    ("efi_nand2_eq,tt,00,p_pW,", "'' is not a number"),
    ("efi_nand2_eq,tt,00,p_pW,35.2", "given twice"),
    ("efi nand2,tt,00,p_pW,35.2", "plain names"),
])
def test_garbled_line_is_refused_with_its_place(tmp_path, line, message):
    with pytest.raises(StudyError, match=message):
        table.read(written(tmp_path, [*GOOD, line]))


@pytest.mark.parametrize("header", ["cell,corner,state,figure", "cell,corner,figure,state,value", ""])
def test_wrong_header_is_refused(tmp_path, header):
    with pytest.raises(StudyError, match="the header must be"):
        table.read(written(tmp_path, GOOD, header))


def test_missing_or_empty_table_is_refused(tmp_path):
    with pytest.raises(StudyError, match="none.csv: missing"):
        table.read(tmp_path / "none.csv")
    with pytest.raises(StudyError, match="no figures"):
        table.read(written(tmp_path, []))


def test_a_table_that_is_not_utf8_is_refused_with_its_name(tmp_path):
    path = tmp_path / "leakage.csv"
    path.write_bytes(b"# test table\ncell,corner,state,figure,value\nefi_nand2_eq,tt,00,p_pW,\xff35.2\n")
    with pytest.raises(StudyError, match=rf"{path}: not UTF-8 text"):
        table.read(path)


def test_missing_figure_is_named():
    with pytest.raises(StudyError, match="no tail of efi_nand2_eq at ss for state 01"):
        table.Figures().get("efi_nand2_eq", "ss", "01", "tail")
    with pytest.raises(StudyError, match="no area of efi_nand2_eq at ss for the cell"):
        table.Figures().get("efi_nand2_eq", "ss", table.WHOLE, "area")


def test_merging_refuses_a_figure_given_twice(tmp_path):
    figures = table.read(written(tmp_path, GOOD))
    with pytest.raises(StudyError, match="both give p of efi_nand2_eq at tt, state 00"):
        figures.merged(table.read(written(tmp_path, GOOD[:1])))


def test_figure_that_is_not_finite_or_unknown_is_refused():
    with pytest.raises(StudyError, match="not finite"):
        table.Figures().put("efi_nand2_eq", "tt", "00", "p", float("inf"))
    with pytest.raises(StudyError, match="unknown figure watts"):
        table.Figures().put("efi_nand2_eq", "tt", "00", "watts", 1.0)
