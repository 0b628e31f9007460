import copy
from pathlib import Path

import pytest

from efidle import spareinverter
from efidle.netlist import read_devices
from efidle.spareinverter import SpareInverterError, design_of, pick, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spare_inverter"
TOML = ROOT / "cells" / "efi_spare_c" / "inverter.toml"
REPORT = ROOT / "reports" / "spare_inverter.md"
SCHEMATIC = ROOT / "cells" / "efi_spare_c" / "efi_spare_c.spice"


def picked(name):
    return pick(read(CASES / name))


# the pick

@pytest.mark.parametrize("case, design", [
    ("stacked_wins.toml", "stacked"),
    ("stacked_wins_listed_first.toml", "stacked"),
    ("single_wins.toml", "single"),
    ("single_wins_listed_second.toml", "single"),
])
def test_least_figure_wins_in_either_order(case, design):
    assert picked(case) == design


def test_just_past_equality_the_other_design_wins():
    assert picked("stacked_wins.toml") == "stacked"
    assert picked("just_past_equal.toml") == "single"


def test_equal_figures_are_refused():
    with pytest.raises(SpareInverterError, match="equal at 108.33 pW"):
        picked("equal.toml")


def test_greatest_over_the_hottest_corners_is_a_designs_figure():
    figures = read(CASES / "worst_hot_corner_decides.toml")
    assert spareinverter.hottest(figures.temperatures) == ["ss", "tt_125"]
    assert spareinverter.figure(figures, "single") == 200.0
    assert spareinverter.figure(figures, "stacked") == 190.0
    assert pick(figures) == "stacked"


def test_cooler_corners_do_not_count():
    assert picked("cold_corners_ignored.toml") == "stacked"


@pytest.mark.parametrize("case, words", [
    ("missing_corner.toml", "power_pW.stacked must hold the corners tt, ss, tt_m40, tt_125"),
    ("missing_state.toml", "power_pW.single.ss must hold the states 0, 1"),
    ("garbled.toml", "not readable TOML"),
])
def test_a_missing_corner_or_state_or_a_garbled_file_is_refused(case, words):
    with pytest.raises(SpareInverterError, match=words):
        picked(case)


@pytest.mark.parametrize("where", ["corner", "state"])
def test_pick_itself_refuses_a_missing_corner_or_state(where):
    figures = read(CASES / "stacked_wins.toml")
    if where == "corner":
        del figures.power["single"]["tt_125"]
    else:
        del figures.power["stacked"]["ss"]["1"]
    with pytest.raises(SpareInverterError, match="no standby power in both states"):
        pick(figures)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(SpareInverterError, match="missing"):
        read(tmp_path / "inverter.toml")


# the designs and the winner's size

def test_designs_are_one_and_two_devices_in_series(tmp_path):
    size = spareinverter.winner_size()
    for design, count in spareinverter.DESIGNS.items():
        path = tmp_path / f"{design}.spice"
        path.write_text(spareinverter.netlist(design, size))
        devices = read_devices(path, spareinverter.subckt(design))
        assert len(devices) == 2 * count
        assert all(device.parameters == dict(size.parameters) for device in devices)
        assert design_of(path, spareinverter.subckt(design), "A", "Y", size) == design


def test_the_size_is_the_winners_and_not_typed():
    size = spareinverter.winner_size()
    devices = read_devices(ROOT / "cells" / size.winner / f"{size.winner}.spice", size.winner)
    assert {(device.parameters["w"], device.parameters["l"]) for device in devices} == \
        {(f"{size.um('w')}u", f"{size.um('l')}u")}
    source = (ROOT / "efidle" / "spareinverter.py").read_text()
    assert str(size.um("w")) not in source and str(size.um("l")) not in source


def test_a_winner_of_two_sizes_is_refused(tmp_path):
    folder = tmp_path / "nand2_two"
    folder.mkdir()
    (folder / "nand2_two.spice").write_text(
        ".subckt nand2_two A B Y VDD VSS\n"
        "XNA Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n"
        "XNB n1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n"
        "XPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1\n"
        "XPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1\n"
        ".ends nand2_two\n")
    with pytest.raises(SpareInverterError, match="not all one size"):
        spareinverter.winner_size("nand2_two", tmp_path)


@pytest.mark.parametrize("body, words", [
    # the inner node also reaches a third device
    ("XN1 Y A n1 VSS sg13_lv_nmos w=1u l=1u\nXN2 n1 A VSS VSS sg13_lv_nmos w=1u l=1u\n"
     "XP1 Y A p1 VDD sg13_lv_pmos w=1u l=1u\nXP2 p1 A VDD VDD sg13_lv_pmos w=1u l=1u\n"
     "XK n1 B VSS VSS sg13_lv_nmos w=1u l=1u\n", "inner net n1"),
    # two NMOS side by side, not in series
    ("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=1u\nXN2 Y A VSS VSS sg13_lv_nmos w=1u l=1u\n"
     "XP1 Y A p1 VDD sg13_lv_pmos w=1u l=1u\nXP2 p1 A VDD VDD sg13_lv_pmos w=1u l=1u\n", "one series chain"),
    # two NMOS in series, one PMOS
    ("XN1 Y A n1 VSS sg13_lv_nmos w=1u l=1u\nXN2 n1 A VSS VSS sg13_lv_nmos w=1u l=1u\n"
     "XP1 Y A VDD VDD sg13_lv_pmos w=1u l=1u\n", "differ in their number"),
])
def test_an_inverter_of_no_design_is_refused(tmp_path, body, words):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell A B Y VDD VSS\n{body}.ends cell\n")
    with pytest.raises(SpareInverterError, match=words):
        design_of(path, "cell", "A", "Y")


# the committed files

def test_committed_choice_is_the_pick_of_its_figures():
    figures = read(TOML)
    assert figures.run is not None, "the first line must say the file is generated by make spare-inverter"
    assert figures.chosen == pick(figures)
    size = spareinverter.winner_size()
    assert (figures.winner, figures.w_um, figures.l_um) == (size.winner, size.um("w"), size.um("l"))
    assert set(figures.delay["single"]) == {"tt", "ss"}


def test_schematic_inverter_is_the_picked_design():
    figures = read(TOML)
    size = f"w={figures.w_um}u", f"l={figures.l_um}u"
    devices = [device for device in read_devices(SCHEMATIC, "efi_spare_c") if device.nets[1] == "A2"]
    assert all(f"w={device.parameters['w']}" == size[0] and f"l={device.parameters['l']}" == size[1]
               for device in devices)
    count = spareinverter.DESIGNS[figures.chosen]
    for model, rail in (("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")):
        side = [device for device in devices if device.model == model]
        assert len(side) == count
        assert all(device.nets[3] == rail for device in side)
        ends = [net for device in side for net in (device.nets[0], device.nets[2])]
        assert ends.count("Y2") == 1 and ends.count(rail) == 1
        inner = [net for net in ends if net not in ("Y2", rail)]
        assert len(inner) == 2 * (count - 1) and len(set(inner)) == count - 1
    assert design_of(SCHEMATIC, "efi_spare_c", size=spareinverter.winner_size()) == figures.chosen


def test_committed_report_is_written_from_the_committed_toml():
    assert spareinverter.report_text(read(TOML)) == REPORT.read_text()


def test_a_failed_write_leaves_no_file(tmp_path):
    figures = read(CASES / "equal.toml")
    figures.run = "run for a test"
    with pytest.raises(SpareInverterError, match="equal"):
        spareinverter.write(figures, tmp_path / "inverter.toml", tmp_path / "report.md")
    assert list(tmp_path.iterdir()) == []


def test_a_written_toml_reads_back_to_its_report(tmp_path):
    figures = copy.deepcopy(read(CASES / "single_wins.toml"))
    figures.run = "run for a test"
    spareinverter.write(figures, tmp_path / "inverter.toml", tmp_path / "report.md")
    again = read(tmp_path / "inverter.toml")
    assert again.chosen == "single" and again.power == figures.power and again.delay == figures.delay
    assert (tmp_path / "report.md").read_text() == spareinverter.report_text(again)
