from pathlib import Path

import pytest

from efidle.study import report, table
from efidle.study.table import StudyError

CASES = Path(__file__).resolve().parent / "cases"
TEMPERATURES = {"tt": 25.0, "ss": 125.0}


def figures():
    return table.read(CASES / "leakage_unequal.csv")


def columns(text, heading):
    """The rows of the first Markdown table whose header starts with the given cells, as dicts."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    names = [cell.strip() for cell in lines[start].strip("|").split("|")]
    found = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        found.append(dict(zip(names, (cell.strip() for cell in line.strip("|").split("|")))))
    return found


def written(tmp_path):
    target = tmp_path / "leakage.md"
    report.write(figures(), TEMPERATURES, target, "test run")
    return target.read_text()


def test_report_gives_the_worst_and_least_state_of_unequal_figures_in_either_order(tmp_path):
    rows = columns(written(tmp_path), "| cell | corner | 00 (pW)")
    found = {(row["cell"], row["corner"]): (row["worst"], row["least"]) for row in rows}
    assert found == {
        ("efi_nand2_eq", "tt"): ("11", "10"),
        ("efi_nand2_eq", "ss"): ("00", "01"),
        ("efi_nand2_min", "tt"): ("01", "11"),
        ("efi_nand2_min", "ss"): ("10", "01"),
    }


def test_report_judges_the_stack_order_on_the_pull_down_current(tmp_path):
    rows = columns(written(tmp_path), "| cell | corner | 00 (pW)")
    assert [row["stack order"] for row in rows] == ["holds", "broken", "holds", "broken"]


def test_tie_cells_move_the_least_tied_state(tmp_path):
    # efi_nand2_eq at tt: 39 pW in state 10 needs both ties (4 pW), 40 pW in state 00 only the low one (2.5 pW)
    rows = columns(written(tmp_path), "| cell | corner | 00 tied (pW)")
    found = {(row["cell"], row["corner"]): row["least tied"] for row in rows}
    assert found == {("efi_nand2_eq", "tt"): "00", ("efi_nand2_eq", "ss"): "11",
                     ("efi_nand2_min", "tt"): "11", ("efi_nand2_min", "ss"): "11"}
    assert rows[0]["10 tied (pW)"] == "43" and rows[0]["00 tied (pW)"] == "42.5"


def test_disagreeing_corners_take_the_state_of_the_hottest(tmp_path):
    rows = columns(written(tmp_path), "| cell | recommended tie state")
    assert rows[0] == {"cell": "efi_nand2_eq", "recommended tie state": "11",
                       "corner runs": "tt 00, ss 11; the state of ss is taken"}
    assert rows[1] == {"cell": "efi_nand2_min", "recommended tie state": "11", "corner runs": "all agree"}


def test_of_two_hottest_runs_the_one_that_leaks_more_decides():
    found = report.rows(figures())
    hot = {"tt": 125.0, "ss": 125.0}
    assert report.recommend(found, "efi_nand2_eq", hot).basis == "ss"
    assert report.recommend(list(reversed(found)), "efi_nand2_eq", hot).basis == "ss"


# efi_nand2_eq is least tied in 00 at tt and in 11 at ss, so the hotter of the two decides
@pytest.mark.parametrize("temperatures, state, basis", [
    ({"tt": 25.0, "ss": 125.0}, "11", "ss"),
    ({"tt": 125.0, "ss": 25.0}, "00", "tt"),
])
@pytest.mark.parametrize("order", [list, lambda found: list(reversed(found))])
def test_hottest_run_decides_wherever_it_is_listed(temperatures, state, basis, order):
    choice = report.recommend(order(report.rows(figures())), "efi_nand2_eq", temperatures)
    assert (choice.state, choice.basis, choice.agreed) == (state, basis, False)


def test_mixed_state_is_held_by_one_tie_cell_of_each_level():
    assert report.tie_cells("01") == ["efi_tiehi_1", "efi_tielo_1"]
    assert report.tie_cells("00") == ["efi_tielo_1"]
    assert report.tie_power(figures(), "ss", "10") == pytest.approx(50.0)


def test_corner_without_a_temperature_is_refused():
    with pytest.raises(StudyError, match="no temperature for corner ss"):
        report.recommend(report.rows(figures()), "efi_nand2_eq", {"tt": 25.0})


def test_missing_tie_cell_fails_and_writes_nothing(tmp_path):
    broken = figures()
    del broken.values[("efi_tielo_1", "ss", "-", "standby")]
    target = tmp_path / "leakage.md"
    with pytest.raises(StudyError, match="no standby of efi_tielo_1 at ss"):
        report.write(broken, TEMPERATURES, target, "test run")
    assert not list(tmp_path.iterdir())


# ranking

def scaled(cell, factor):
    """The unequal figures with every state power of one cell at ss scaled."""
    found = figures()
    for label in table.STATES:
        found.put(cell, "ss", label, "p", found.get(cell, "ss", label, "p") * factor)
    return found


@pytest.mark.parametrize("cells", [["efi_nand2_eq", "efi_nand2_min"], ["efi_nand2_min", "efi_nand2_eq"]])
def test_ranking_puts_the_least_tied_power_first_in_either_order(cells):
    # at ss, the hottest run: efi_nand2_min draws 43 pW tied in 11 and efi_nand2_eq 70 pW
    ranked = report.ranking(report.rows(figures()), TEMPERATURES, cells)
    assert [(power, cell, choice.state) for power, cell, choice in ranked] == [
        (pytest.approx(43.0), "efi_nand2_min", "11"), (pytest.approx(70.0), "efi_nand2_eq", "11")]
    assert report.recommended_spare(report.rows(figures()), TEMPERATURES) == "efi_nand2_min"


def test_ranking_follows_the_figures_when_they_turn_round():
    # with efi_nand2_min's ss powers ten times larger, efi_nand2_eq draws least at the hottest run
    found = report.rows(scaled("efi_nand2_min", 10.0))
    ranked = report.ranking(found, TEMPERATURES, ["efi_nand2_min", "efi_nand2_eq"])
    assert [cell for _, cell, _ in ranked] == ["efi_nand2_eq", "efi_nand2_min"]
    assert report.recommended_spare(found, TEMPERATURES) == "efi_nand2_eq"


def test_ranking_keeps_the_first_of_equals():
    found = report.rows(figures())
    for item in found:
        item.tied.update({label: 50.0 for label in table.STATES})
    for cells in (["efi_nand2_eq", "efi_nand2_min"], ["efi_nand2_min", "efi_nand2_eq"]):
        assert [cell for _, cell, _ in report.ranking(found, TEMPERATURES, cells)] == cells


def test_a_study_without_a_rival_names_no_recommended_spare():
    found = [item for item in report.rows(figures()) if item.cell not in ("efi_nand2_eq", "efi_nand2_min")]
    with pytest.raises(StudyError, match="no rival in the study's runs"):
        report.recommended_spare(found, TEMPERATURES)
