import re
import shutil
from pathlib import Path

import pytest

from efidle import function, liberty, spice, study
from efidle.corners import Corner, read_corners
from efidle.lsweep import LOAD_COUNT
from efidle.study import table
from efidle.study.table import WHOLE, StudyError
from efidle.verilog import SLEW_NS
from test_row_benches import bench_wells, hand_nwell, kit_diodes
from test_study import CHORD_SHARE

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "study_compared"
CELLS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
COMMITTED = ROOT / "reports" / "leakage.csv"
TYPICAL = ROOT / "lib" / "efidle_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "efidle_slow_1p08V_125C.lib"
TT = next(corner for corner in read_corners() if corner.name == "tt")
THREE_BITS = [format(number, "03b") for number in range(8)]
GMIN = re.compile(r"\.option gmin=(\S+)")


def spare_c_logic():
    return function.read(CELLS / "efi_spare_c" / "efi_spare_c.v.in", "efi_spare_c")


def compared(name):
    return study.compared(name, EXTRACTED / f"{name}.spice", CELLS)


def committed():
    return table.read(COMMITTED)


def strays(found, expected, share):
    """Keys whose found value lies more than the share of the expected one away, or that one side lacks."""
    return [f"{key}: {found.get(key)} found, {expected.get(key)} expected"
            for key in sorted(set(found) | set(expected), key=str)
            if key not in found or key not in expected or abs(found[key] - expected[key]) > share * abs(expected[key])]


# arcs

def test_spare_c_arcs_hold_the_other_nand2_input_high_and_the_inverter_input_low():
    assert study.logic_arcs(spare_c_logic()) == (
        study.Arc("A", "Y", (("B", True), ("A2", False))),
        study.Arc("B", "Y", (("A", True), ("A2", False))),
        study.Arc("A2", "Y2", (("A", False), ("B", False))),
    )


def test_single_output_arcs_of_a_nand2_hold_the_other_input_high():
    circuit = study.spare("efi_nand2_eq", EXTRACTED / "efi_nand2_eq.spice").circuit
    assert study.single_output_arcs(circuit) == (study.Arc("A", "Y", (("B", True),)),
                                                 study.Arc("B", "Y", (("A", True),)))


def test_inverter_arcs_from_its_function_are_the_single_output_arcs():
    circuit, arcs = compared("efi_inv_1")
    assert arcs == study.single_output_arcs(circuit) == (study.Arc("A", "Y", ()),)


def test_an_input_that_drives_two_outputs_is_refused():
    logic = function.read(CASES / "efi_split.v.in", "efi_split")
    with pytest.raises(StudyError, match="efi_split: an input drives more than one output"):
        study.logic_arcs(logic)


def test_an_arc_that_does_not_invert_is_refused():
    logic = function.read(CASES / "efi_follow.v.in", "efi_follow")
    with pytest.raises(StudyError, match="efi_follow: A to Y does not invert"):
        study.logic_arcs(logic)


# drive decks

def spare_c_deck():
    circuit, arcs = compared("efi_spare_c")
    kind, lines, names, copies = study.drive_deck(TT, circuit, EXTRACTED / "efi_inv_1.spice", spice.POINT_LIMIT,
                                                  arcs=arcs)
    return circuit, lines, copies


@pytest.mark.parametrize("copy, held, driven, other", [
    ("a", {"B": "VDD", "A2": "VSS"}, "Y", "Y2"),
    ("b", {"A": "VDD", "A2": "VSS"}, "Y", "Y2"),
    ("a2", {"A": "VSS", "B": "VSS"}, "Y2", "Y"),
])
def test_spare_c_copy_holds_its_sides_and_loads_only_its_driven_output(copy, held, driven, other):
    circuit, lines, copies = spare_c_deck()
    assert copies == ("a", "b", "a2")
    instance = next(line.split() for line in lines if line.startswith(f"x{copy} "))
    assert len(instance) == len(circuit.ports) + 2 and instance[-1] == "efi_spare_c"
    nets = dict(zip(circuit.ports, instance[1:-1]))
    assert {net: nets[net] for net in held} == held
    assert nets[copy.upper()] == f"in_{copy}" and nets[driven] == f"y{copy}"

    words = [word for line in lines for word in line.split()]
    assert words.count(nets[other]) == 1
    loads = [line.split() for line in lines if line.startswith("xload_")]
    assert [load[-1] for load in loads if load[1] == f"y{copy}"] == [study.INVERTER] * LOAD_COUNT


@pytest.mark.parametrize("name", study.SPARES)
def test_nand2_deck_without_arcs_is_the_deck_with_single_output_arcs(name):
    circuit = study.spare(name, EXTRACTED / f"{name}.spice").circuit
    load = EXTRACTED / "efi_inv_1.spice"
    assert study.drive_deck(TT, circuit, load, spice.POINT_LIMIT) == study.drive_deck(
        TT, circuit, load, spice.POINT_LIMIT, arcs=study.single_output_arcs(circuit))


# fill bench wells

def bench_copy(tmp_path, old, new):
    text = study.FILL_BENCH.read_text()
    assert old in text
    path = tmp_path / "fill.sp"
    path.write_text(text.replace(old, new))
    return path


def test_fill_wells_reads_both_cells_from_the_fill_bench():
    wells = study.fill_wells()
    assert wells.cells == ["efi_fill_1", "efi_fill_2"]
    assert wells.lines["efi_fill_2"] == "xwell2 well2 0 ddnwpsub w=1.44u l=2.42u"
    assert wells.option == ".option gmin=1e-18"


def test_missing_fill_bench_is_refused(tmp_path):
    with pytest.raises(StudyError, match=re.escape(f"{tmp_path / 'fill.sp'}: missing")):
        study.fill_wells(tmp_path / "fill.sp")


@pytest.mark.parametrize("old, new, message", [
    ("w=0.96u l=2.42u", "w=0.96 l=2.42u", "unreadable NWell line: xwell1 "),
    ("w=0.96u l=2.42u", "w=0.96u", "unreadable NWell line: xwell1 "),
    ("w=0.96u l=2.42u", "w=0.96u l=2.42u m=2", "unreadable NWell line: xwell1 "),
    ("xwell1 well1", "xwell1 well2", "unreadable NWell line: xwell1 "),
    ("xwell2 well2", "xwell1 well1", "efi_fill_1 has two NWell lines"),
    ("xwell", "* xwell", "the fill bench holds no NWell line"),
    (".option gmin=1e-18", "* gmin left to ngspice", "0 gmin options, not one"),
    (".option gmin=1e-18", ".option gmin=1e-18\n.option gmin=1e-15", "2 gmin options, not one"),
])
def test_damaged_fill_bench_is_refused_with_its_file_named(tmp_path, old, new, message):
    path = bench_copy(tmp_path, old, new)
    with pytest.raises(StudyError, match=re.escape(f"{path}: {message}")):
        study.fill_wells(path)


def test_side_with_two_points_is_refused_with_its_file_named(tmp_path):
    path = bench_copy(tmp_path, "w=0.96u", "w=0.9.6u")
    with pytest.raises(StudyError, match=re.escape(f"{path}: unreadable NWell line")):
        study.fill_wells(path)


# nwell by hand

# the hand calculation holds only at the diode model's tnom, so this corner runs at 27 C, not sign-off's 25 C
AT_TNOM = Corner("tt27", "tt", 1.2, 27.0, "")


def test_well_deck_at_tnom_matches_the_hand_calculation(tmp_path):
    wells = study.fill_wells()
    sides = bench_wells(study.FILL_BENCH.read_text())
    assert sides == {"efi_fill_1": (960, 2420), "efi_fill_2": (1440, 2420)}
    gmin = float(GMIN.fullmatch(wells.option).group(1))
    lines, names = study.well_deck(AT_TNOM, wells)
    values = spice.run(tmp_path / "wells", lines, names)

    simulated = {cell: values[f"nwell_{cell}"] for cell in sides}
    hand = {cell: sum(hand_nwell(kit_diodes(), width / 1000, height / 1000, AT_TNOM.vdd, AT_TNOM.temp,
                                 gmin).values())
            for cell, (width, height) in sides.items()}
    for currents in (simulated, hand):
        currents["site"] = currents["efi_fill_2"] - currents["efi_fill_1"]
    assert strays(simulated, hand, 0.01) == []


def test_committed_nwell_of_one_more_site_at_ss_is_about_4_pa():
    figures = committed()
    site = figures.get("efi_fill_2", "ss", WHOLE, "nwell") - figures.get("efi_fill_1", "ss", WHOLE, "nwell")
    assert 3.5 < site < 5.0


# delay against the liberty chord

# four efi_inv_1 inputs load the slow output edge of efi_spare_c less than four Liberty pin capacitances do,
# so the chord lies 18 to 19 % over its A2 delays; 25 % holds that and refuses a delay half or twice as large
SPARE_C_CHORD_SHARE = 0.25

# efi_inv_1's rise and fall lie only 7 % apart, within CHORD_SHARE, so a swap is caught by the ratio of the
# two edges, which follows the chord's within 3 % and lies 18 % from it when swapped
EDGE_RATIO_SHARE = 0.05

DELAY_ARCS = [("efi_inv_1", "Y", "a", CHORD_SHARE), ("efi_spare_c", "Y2", "a2", SPARE_C_CHORD_SHARE)]


def chords_ps(cell, output, copy):
    """The typical Liberty's delay of each edge at the study's slew, on the chord between its first two loads, at
    four efi_inv_1 input capacitances."""
    lib = liberty.read(TYPICAL)
    load = LOAD_COUNT * lib.one("cell", study.INVERTER).one("pin", "A").number("capacitance")
    timings = [timing for timing in lib.one("cell", cell).one("pin", output).all("timing")
               if timing.value("related_pin").lower() == copy]
    assert len(timings) == 1
    found = {}
    for edge in ("rise", "fall"):
        slews, loads, rows = liberty.table(timings[0].one(f"cell_{edge}"))
        assert loads[0] < load < loads[1]
        near, far = rows[slews.index(SLEW_NS)][:2]
        found[edge] = 1000 * (near + (far - near) * (load - loads[0]) / (loads[1] - loads[0]))
    return found


def committed_delays(cell, copy):
    figures = committed()
    return {edge: figures.get(cell, "tt", WHOLE, f"delay_{copy}_{edge}") for edge in ("rise", "fall")}


def delay_strays(delays, chords, share):
    found = strays(delays, chords, share)
    ratio, expected = delays["rise"] / delays["fall"], chords["rise"] / chords["fall"]
    if abs(ratio - expected) > EDGE_RATIO_SHARE * expected:
        found.append(f"rise over fall {ratio:.3f}, chord {expected:.3f}")
    return found


@pytest.mark.parametrize("cell, output, copy, share", DELAY_ARCS)
def test_committed_delay_into_four_inverters_matches_the_liberty_chord(cell, output, copy, share):
    assert delay_strays(committed_delays(cell, copy), chords_ps(cell, output, copy), share) == []


@pytest.mark.parametrize("cell, output, copy, share", DELAY_ARCS)
@pytest.mark.parametrize("damage", ["doubled", "halved", "swapped"])
def test_delay_check_refuses_a_delay_doubled_halved_or_swapped(cell, output, copy, share, damage):
    delays = committed_delays(cell, copy)
    damaged = {"doubled": {edge: 2 * value for edge, value in delays.items()},
               "halved": {edge: value / 2 for edge, value in delays.items()},
               "swapped": {"rise": delays["fall"], "fall": delays["rise"]}}[damage]
    assert delay_strays(damaged, chords_ps(cell, output, copy), share)


# standby by state

def liberty_states(path, cell, inputs, outputs=()):
    top = liberty.read(path)
    return liberty.state_leakage(top.one("cell", cell), liberty.leakage_scale(top), inputs, outputs)


@pytest.mark.parametrize("corner, path", [("tt", TYPICAL), ("ss", SLOW)])
def test_spare_c_standby_in_each_state_is_the_efidle_liberty(corner, path):
    expected = liberty_states(path, "efi_spare_c", spare_c_logic().inputs)
    assert sorted(expected) == THREE_BITS
    assert strays(committed().by_label("efi_spare_c", corner), expected, 0.01) == []


# the kit's own characterisation lies up to 16 % over the study's extracted figures, here as for the NAND2s;
# 20 % holds that and refuses a figure half or twice as large
KIT_SHARE = 0.2


def kit_standby():
    """The study's typical figures of the kit's inverter by state and of its ties, and the kit's Liberty."""
    figures = committed()
    found = {("sg13g2_inv_1", label): value for label, value in figures.by_label("sg13g2_inv_1", "tt").items()}
    found.update({(name, WHOLE): figures.get(name, "tt", WHOLE, "standby") for name in study.KIT_TIES.values()})
    path = spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    expected = {("sg13g2_inv_1", label): value
                for label, value in liberty_states(path, "sg13g2_inv_1", ("A",), ("Y",)).items()}
    top = liberty.read(path)
    expected.update({(name, WHOLE): top.one("cell", name).number("cell_leakage_power") * liberty.leakage_scale(top)
                     for name in study.KIT_TIES.values()})
    return found, expected


def test_kit_standby_matches_the_kit_liberty():
    found, expected = kit_standby()
    assert len(expected) == 4
    assert strays(found, expected, KIT_SHARE) == []


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_kit_check_refuses_figures_half_or_twice_as_large(factor):
    found, expected = kit_standby()
    assert len(strays({key: value * factor for key, value in found.items()}, expected, KIT_SHARE)) == len(found)


def test_antenna_reverse_current_at_the_supply_is_the_liberty_leakage_with_a_high():
    current = committed().get("efi_ant_1", "tt", WHOLE, "i_reverse")
    high = liberty_states(TYPICAL, "efi_ant_1", ("A",))["1"]
    assert current * TT.vdd == pytest.approx(high, rel=0.01)


# states of any length

def case_figures():
    return table.read(CASES / "compared.csv")


def test_labels_of_one_bit_and_three_bit_cells_come_in_counting_order():
    figures = case_figures()
    assert figures.labels("efi_inv_1", "tt") == ["0", "1"]
    assert figures.labels("efi_spare_c", "tt") == THREE_BITS
    assert list(figures.by_label("efi_spare_c", "tt").values()) == [9.46, 9.61, 12.22, 12.37, 10.78, 10.93,
                                                                    13.68, 13.83]


def test_a_three_bit_cell_missing_a_state_is_refused():
    figures = case_figures()
    del figures.values[("efi_spare_c", "tt", "101", "p")]
    with pytest.raises(StudyError, match="p of efi_spare_c at tt is not given in every state of one length; "
                                         "101 is out of step"):
        figures.by_label("efi_spare_c", "tt")


@pytest.mark.parametrize("label", ["1", "10", "0000"])
def test_states_of_two_lengths_for_one_cell_are_refused(label):
    figures = case_figures()
    figures.put("efi_spare_c", "tt", label, "p", 11.0)
    with pytest.raises(StudyError, match="efi_spare_c at tt is not given in every state of one length"):
        figures.labels("efi_spare_c", "tt")


def test_a_cell_without_states_has_no_labels():
    with pytest.raises(StudyError, match="no p of efi_fill_1 at ss in any state"):
        case_figures().labels("efi_fill_1", "ss")


@pytest.mark.parametrize("old, new, message", [
    ("efi_spare_c,tt,101,", "efi_spare_c,tt,0a,", "data line 3: p_pW needs a state of input levels such as 01, "
                                                  "not '0a'"),
    ("efi_spare_c,tt,101,", "efi_spare_c,tt,,", "data line 3: p_pW needs a state"),
    ("efi_spare_c,tt,101,", "efi_spare_c,tt,012,", "data line 3: p_pW needs a state"),
    ("efi_spare_c,tt,101,", "efi_spare_c,tt, 01,", "data line 3: p_pW needs a state"),
    ("efi_inv_1,tt,0,", "efi_inv_1,tt,-,", "data line 13: p_pW needs a state"),
    ("efi_fill_2,ss,-,", "efi_fill_2,ss,000,", "data line 16: nwell_pA is a figure of the cell"),
])
def test_garbled_state_is_refused_with_its_line(old, new, message):
    text = (CASES / "compared.csv").read_text()
    assert old in text
    with pytest.raises(StudyError, match=re.escape(f"compared.csv: {message}")):
        table.parse(text.replace(old, new), "compared.csv")


@pytest.mark.parametrize("powers, least, worst", [
    ({"0": 25.09, "1": 59.13}, "0", "1"),
    ({"0": 59.13, "1": 25.09}, "1", "0"),
    (dict(zip(THREE_BITS, (12.2, 13.7, 9.6, 13.8, 9.5, 10.9, 12.4, 9.7))), "100", "011"),
    (dict(zip(THREE_BITS, (9.7, 12.4, 10.9, 9.5, 13.8, 9.6, 13.7, 12.2))), "011", "100"),
])
def test_selectors_pick_from_unequal_one_bit_and_three_bit_figures(powers, least, worst):
    assert (study.least_state(powers), study.worst_state(powers)) == (least, worst)


def test_selectors_break_a_tie_in_counting_order_whatever_the_order_given():
    powers = dict(zip(reversed(THREE_BITS), (12.0, 10.0, 9.5, 11.0, 11.5, 10.5, 9.5, 12.0)))
    assert (study.least_state(powers), study.worst_state(powers)) == ("001", "000")


# runs refused before simulation

def test_run_refuses_a_compared_cell_without_its_netlist(tmp_path):
    extracted = tmp_path / "extracted"
    shutil.copytree(EXTRACTED, extracted, ignore=shutil.ignore_patterns("efi_spare_c.spice"))
    with pytest.raises(StudyError, match=re.escape(f"{extracted / 'efi_spare_c.spice'}: missing")):
        study.Run([TT], tmp_path / "work", extracted=extracted)
    assert not (tmp_path / "work").exists()


def test_run_refuses_compared_cells_without_the_inverter(tmp_path):
    with pytest.raises(StudyError, match="needs efi_inv_1, the load of every delay, among its compared cells"):
        study.Run([TT], tmp_path / "work", compared_cells=("sg13g2_inv_1",))
    assert not (tmp_path / "work").exists()
    run = study.Run([TT], tmp_path / "work", compared_cells=("sg13g2_inv_1", "efi_inv_1"))
    assert run.inverter.name == "efi_inv_1"
