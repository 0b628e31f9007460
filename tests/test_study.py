import re
import shutil
from pathlib import Path

import pytest

from efidle import leakage, liberty, spice, study
from efidle.corners import Corner
from efidle.lsweep import LOAD_COUNT
from efidle.study import report, table
from efidle.study.__main__ import main
from efidle.study.table import StudyError
from efidle.verilog import SLEW_NS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
FRESH = ROOT / "build" / "study" / "leakage.csv"
TT = Corner("tt", "tt", 1.2, 25.0, "efidle_typ_1p20V_25C.lib")


# selectors

@pytest.mark.parametrize("powers, least, worst", [
    ({"00": 40.0, "01": 75.0, "10": 39.0, "11": 158.0}, "10", "11"),
    ({"00": 158.0, "01": 39.0, "10": 75.0, "11": 40.0}, "01", "00"),
])
def test_selectors_pick_from_unequal_figures_in_either_order(powers, least, worst):
    assert study.least_state(powers) == least
    assert study.worst_state(powers) == worst


def test_selectors_keep_the_first_state_of_a_tie():
    powers = {"00": 50.0, "01": 20.0, "10": 20.0, "11": 50.0}
    assert (study.least_state(powers), study.worst_state(powers)) == ("01", "00")


def test_selectors_refuse_no_states():
    with pytest.raises(StudyError, match="no state"):
        study.worst_state({})


@pytest.mark.parametrize("pull_downs, holds", [
    ({"00": 4.2, "01": 20.5, "10": 18.3}, True),
    ({"00": 18.3, "01": 20.5, "10": 4.2}, False),
    ({"00": 20.5, "01": 4.2, "10": 18.3}, False),
    ({"00": 18.3, "01": 20.5, "10": 18.3}, False),
])
def test_stack_order_needs_state_00_below_both_one_high_states(pull_downs, holds):
    assert study.stack_order(pull_downs) is holds


# netlists

@pytest.mark.parametrize("name, node", [("efi_nand2_eq", "n1"), ("efi_nand2_min", "n1"),
                                        ("sg13g2_nand2_1", "net1"), ("sg13g2_nand2_2", "net1")])
def test_series_node_of_each_extracted_spare(name, node):
    assert study.stack_node(EXTRACTED / f"{name}.spice", name) == node


@pytest.mark.parametrize("devices, found", [
    (["X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u"], 0),
    (["X0 Y A m1 VSS sg13_lv_nmos w=1u l=0.13u", "X1 m1 B m2 VSS sg13_lv_nmos w=1u l=0.13u",
      "X2 m2 B VSS VSS sg13_lv_nmos w=1u l=0.13u"], 2),
])
def test_a_netlist_without_one_series_node_is_refused(tmp_path, devices, found):
    netlist = tmp_path / "efi_odd.spice"
    netlist.write_text("\n".join([".subckt efi_odd A B Y VDD VSS", *devices, ".ends"]) + "\n")
    with pytest.raises(StudyError, match=f"needs one series NMOS node, found {found}"):
        study.stack_node(netlist, "efi_odd")


def test_a_spare_without_its_ports_or_its_netlist_is_refused(tmp_path):
    netlist = tmp_path / "efi_inv_1.spice"
    shutil.copy(EXTRACTED / "efi_inv_1.spice", netlist)
    with pytest.raises(StudyError, match="not A, B, Y, VDD and VSS"):
        study.spare("efi_inv_1", netlist)
    with pytest.raises(StudyError, match="none.spice: missing"):
        study.spare("efi_nand2_eq", tmp_path / "none.spice")


# currents and tails

def test_pull_down_current_of_the_committed_log_is_the_hand_difference():
    # state A=1 B=0: 18.3321 pA out of VSS less the 0.00132012 pA that the driver of A feeds in
    reading = leakage.read_log((CASES / "ngspice_leakage.log").read_text(), TT, {"A": True, "B": False}, "run")
    currents = {net: amps for net, _, amps in reading.sources}
    assert study.pull_down("10", currents) * 1e12 == pytest.approx(18.3321 - 0.00132012, abs=1e-6)
    assert study.pull_down("00", currents) * 1e12 == pytest.approx(18.3321, abs=1e-6)


def tail_values(first, second):
    """Tail halves with VDD giving the power in pW and an input current that must not count for state 00."""
    values = {f"{half}_{net}": 0.0 for half in ("first", "second") for net in (*study.RAILS, *study.INPUTS)}
    values.update({"first_VDD": -first / 1.2e12, "second_VDD": -second / 1.2e12,
                   "first_VSS": 3e-12, "second_VSS": 5e-12})
    return values


def test_tail_power_and_pull_down_are_the_means_of_both_halves():
    found = study.tail(TT, "00", tail_values(100.0, 101.0), 100)
    assert found.power * 1e12 == pytest.approx(100.5)
    assert found.pull_down * 1e12 == pytest.approx(4.0)


# the change across the tail is twice the difference of its halves, against 1 % of their mean
@pytest.mark.parametrize("second, flat", [(100.500, True), (100.503, False), (99.502, True), (99.500, False)])
def test_tail_is_flat_only_below_one_percent_change(second, flat):
    assert study.tail(TT, "00", tail_values(100.0, second), 100).flat is flat


def test_operating_point_against_tail_by_hand():
    assert study.op_tran_pct(55e-12, 50e-12) == pytest.approx(10.0)
    assert study.op_tran_pct(45e-12, 50e-12) == pytest.approx(10.0)
    with pytest.raises(StudyError, match="cannot be compared"):
        study.op_tran_pct(45e-12, 0.0)


def spare_of(name="efi_nand2_eq"):
    return study.spare(name, EXTRACTED / f"{name}.spice")


def test_tail_deck_enters_each_state_from_its_complement():
    lines, names = study.tail_deck(TT, spare_of(), "01", 100, 1000)
    assert "vA A 0 pwl(0 1.2 1n 1.2 1.1n 0)" in lines and "vB B 0 pwl(0 0 1n 0 1.1n 1.2)" in lines
    assert ".options abstol=1e-15 method=gear" in lines
    assert "meas tran second_VDD avg i(vVDD) from=90u to=100u" in lines
    assert len(names) == 8


def test_operating_point_deck_probes_the_series_node():
    lines, names = study.op_deck(TT, spare_of("sg13g2_nand2_1"), "10", 1000)
    assert "let v_n1 = v(xdut.net1)" in lines and names[-1] == "v_n1"
    assert "xdut Y A B VDD VSS sg13g2_nand2_1" in lines


# runs that fail

def extracted_copy(tmp_path, change=None):
    folder = tmp_path / "extracted"
    shutil.copytree(EXTRACTED, folder)
    if change:
        netlist = folder / "efi_nand2_min.spice"
        netlist.write_text(change(netlist.read_text()))
    return folder


def run_main(tmp_path, extracted, *more):
    target = tmp_path / "out" / "leakage.csv"
    code = main(["--corner", "tt", "--table", str(target), "--report", str(tmp_path / "out" / "leakage.md"),
                 "--extracted", str(extracted), "--work", str(tmp_path / "work"), "--workers", "4", *more])
    return code, target


def test_failed_ngspice_run_names_its_folder_and_leaves_no_table(tmp_path, capsys):
    extracted = extracted_copy(tmp_path, lambda text: text.replace("sg13_lv_nmos", "nokit_nmos"))
    code, target = run_main(tmp_path, extracted)
    assert code == 1
    assert re.search(rf"{tmp_path / 'work'}/tt/efi_nand2_min/\w+", capsys.readouterr().err)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("stand_in, message", [("ngspice_garbling.sh", r"\w+ is not a number"),
                                               ("ngspice_dropping.sh", r"no value for \w+")])
def test_damaged_log_names_its_folder_and_leaves_no_table(tmp_path, capsys, monkeypatch, stand_in, message):
    monkeypatch.setenv("NGSPICE", str(CASES / stand_in))
    code, target = run_main(tmp_path, EXTRACTED)
    assert code == 1
    assert re.search(rf"{tmp_path / 'work'}/tt/\w+/\w+: {message}", capsys.readouterr().err)
    assert not (tmp_path / "out").exists()


def test_tail_that_never_flattens_fails_with_its_folder(tmp_path, monkeypatch):
    # a 2 ns run ends while the cell still recovers from the step at 1 ns
    monkeypatch.setattr(study, "TAIL_STOPS_US", (0.002,))
    run = study.Run([TT], tmp_path, spares=("efi_nand2_eq",))
    with pytest.raises(StudyError, match=rf"{tmp_path}/tt/efi_nand2_eq/tail_\d\d_0.002us: the tail is not flat"):
        run.measure(4)


def test_missing_state_fails_the_report_and_writes_nothing(tmp_path):
    figures = table.read(CASES / "leakage_unequal.csv")
    del figures.values[("efi_nand2_eq", "tt", "11", "p")]
    target = tmp_path / "leakage.md"
    with pytest.raises(StudyError, match="no p of efi_nand2_eq at tt for state 11"):
        report.write(figures, {"tt": 25.0, "ss": 125.0}, target, "test")
    assert not target.exists() and not list(tmp_path.iterdir())


def test_committed_table_without_a_state_fails_and_writes_nothing(tmp_path, capsys):
    lines = (ROOT / "reports" / "leakage_temps.csv").read_text().splitlines(keepends=True)
    short = tmp_path / "leakage_temps.csv"
    short.write_text("".join(line for line in lines if not line.startswith("efi_nand2_min,tt_125,01,p_pW,")))
    out = tmp_path / "out"
    assert main(["--with", str(short), "--report", str(out / "leakage.md"),
                 "--datasheet", str(out / "datasheet.rst")]) == 1
    assert f"{short}: no p of efi_nand2_min at tt_125 for state 01" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_corner_is_refused(capsys, tmp_path):
    assert main(["--corner", "nokit", "--table", str(tmp_path / "t.csv")]) == 1
    assert "no corner nokit" in capsys.readouterr().err


# second calculations

# the high input carries 0.004 % of the power in state 10 and 44 % in state 01, where leaving it out shows
@pytest.mark.parametrize("label", ["10", "01"])
def test_standby_power_matches_a_deck_written_here(tmp_path, label):
    # ngspice's i(v) flows into a source's positive node, so a source delivers minus its voltage times i(v)
    volts = {"vdd": 1.2, "vss": 0.0, **{f"v{net.lower()}": 1.2 if bit == "1" else 0.0
                                        for net, bit in zip(study.INPUTS, label)}}
    deck = [f"* efi_nand2_eq standby power, state A={label[0]} B={label[1]}",
            *spice.header(TT, [EXTRACTED / "efi_nand2_eq.spice"]),
            "vdd VDD 0 1.2", "vss VSS 0 0", f"va A 0 {volts['va']}", f"vb B 0 {volts['vb']}",
            "xdut A B Y VDD VSS efi_nand2_eq"]
    names = [f"current_{source}" for source in volts]
    deck += spice.control([f"let current_{source} = i({source})" for source in volts], names, analysis="op")
    currents = spice.run(tmp_path / "power", deck, names)
    power = -sum(volt * currents[f"current_{source}"] for source, volt in volts.items())
    assert table.read(FRESH).get("efi_nand2_eq", "tt", label, "p") == pytest.approx(power * 1e12, rel=0.01)


def wiring_at(netlist, pin):
    """Each extracted capacitor at the pin, with the swing of its other net over the pin's: Y swings the
    other way, and every other net stays where it is while A switches with B high."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and pin in words[1:3]:
            other = words[2] if words[1] == pin else words[1]
            total += float(words[3]) * (2.0 if other == "Y" else 1.0)
    return total


def test_wiring_share_of_the_input_capacitance_matches_the_extracted_capacitors(tmp_path):
    full = EXTRACTED / "efi_nand2_eq.spice"
    bare = tmp_path / "efi_nand2_eq.spice"
    bare.write_text("".join(line for line in full.read_text().splitlines(keepends=True)
                            if not line.startswith("Cw")))
    measured = {}
    for label, netlist in (("full", full), ("bare", bare)):
        circuit = study.spare("efi_nand2_eq", netlist).circuit
        kind, lines, names, copies = study.drive_deck(TT, circuit, EXTRACTED / "efi_inv_1.spice", 100000)
        values = spice.run(tmp_path / label, lines, names)
        measured[label] = study.input_capacitance(values, "a", TT.vdd)
    expected = wiring_at(full, "A")
    assert 0.5e-15 < expected < 0.6e-15
    assert measured["full"] - measured["bare"] == pytest.approx(expected, rel=0.03)


def liberty_delays_ps():
    """efi_nand2_eq's typical Liberty delay of each arc at the grid point of slew SLEW_NS and the second load."""
    lib = liberty.read(ROOT / "lib" / "efidle_typ_1p20V_25C.lib")
    found, load = {}, None
    for timing in lib.one("cell", "efi_nand2_eq").one("pin", "Y").all("timing"):
        for edge in ("rise", "fall"):
            slews, loads, rows = liberty.table(timing.one(f"cell_{edge}"))
            load = loads[1]
            found[f"delay_{timing.value('related_pin').lower()}_{edge}"] = 1000 * rows[slews.index(SLEW_NS)][1]
    return found, load


def test_delay_deck_at_a_liberty_grid_point_matches_the_typical_liberty(tmp_path):
    # the deck drives the Liberty's second load, so that no interpolation stands between the two; the rise and
    # the fall of one input lie 6 and 8 % apart there, which 2 % tells apart
    expected, load = liberty_delays_ps()
    circuit = spare_of().circuit
    kind, lines, names, copies = study.drive_deck(TT, circuit, None, 100000, lumped_pf=load)
    values = spice.run(tmp_path / "lumped", lines, names)
    for copy in copies:
        assert values[f"delay_{copy}1"] * 1e12 == pytest.approx(expected[f"delay_{copy}_fall"], rel=0.02)
        assert values[f"delay_{copy}2"] * 1e12 == pytest.approx(expected[f"delay_{copy}_rise"], rel=0.02)


# the chord lies 4.6 to 7.6 % over the study's delay into four inverter inputs; 12 % holds that and refuses a
# delay half or twice as large, and the grid-point test tells the edges apart
CHORD_SHARE = 0.12


def test_study_delay_into_four_inverters_matches_the_liberty_chord():
    lib = liberty.read(ROOT / "lib" / "efidle_typ_1p20V_25C.lib")
    load = LOAD_COUNT * lib.one("cell", study.INVERTER).one("pin", "A").number("capacitance")
    figures = table.read(FRESH)
    for timing in lib.one("cell", "efi_nand2_eq").one("pin", "Y").all("timing"):
        for edge in ("rise", "fall"):
            slews, loads, rows = liberty.table(timing.one(f"cell_{edge}"))
            assert loads[0] < load < loads[1]
            near, far = rows[slews.index(SLEW_NS)][:2]
            chord = 1000 * (near + (far - near) * (load - loads[0]) / (loads[1] - loads[0]))
            figure = f"delay_{timing.value('related_pin').lower()}_{edge}"
            assert figures.get("efi_nand2_eq", "tt", "-", figure) == pytest.approx(chord, rel=CHORD_SHARE), figure


# committed results

COMMITTED = ROOT / "reports" / "leakage.csv"
TEMPS = ROOT / "reports" / "leakage_temps.csv"
PENDING = ROOT / "signoff" / "pending"

# a fresh figure may stray from the committed one by this share, or by this much in its unit
AGREE_SHARE = 0.005
AGREE_FLOOR = {"pW": 0.01, "pA": 0.01, "mV": 0.01, "fF": 0.005, "ps": 0.1, "um2": 1e-6, "us": 0.0, "": 0.001,
               "%": 0.05}


def unit(figure):
    return {**table.STATE_FIGURES, **table.CELL_FIGURES}[figure]


def test_committed_table_agrees_with_the_fresh_run():
    fresh, committed = table.read(FRESH), table.read(COMMITTED)
    assert set(fresh.values) == set(committed.values), "make datasheet has not been run since the study changed"
    strays = [f"{key}: {committed.values[key]:.6g} committed, {value:.6g} now" for key, value in fresh.values.items()
              if abs(value - committed.values[key]) > max(AGREE_SHARE * abs(value), AGREE_FLOOR[unit(key[3])])]
    assert not strays, strays


@pytest.fixture(scope="module")
def written_again(tmp_path_factory):
    """The report, the datasheet and its plots written again from the committed tables, with their run notes."""
    folder = tmp_path_factory.mktemp("committed")
    assert main(["--with", str(COMMITTED), "--with", str(TEMPS), "--report", str(folder / "leakage.md"),
                 "--datasheet", str(folder / "datasheet.rst")]) == 0
    return folder


@pytest.mark.parametrize("path", ["reports/leakage.md", "doc/datasheet.rst", "doc/datasheet_efi_nand2_eq.svg",
                                  "doc/datasheet_efi_nand2_min.svg", "doc/datasheet_efi_nand2_lng.svg"])
def test_committed_file_follows_the_committed_tables(written_again, path):
    assert (ROOT / path).read_text() == (written_again / Path(path).name).read_text(), \
        "make datasheet has not been run since the report or the datasheet changed"


def misses(figures):
    """Pending keys of the rivals' unmet figures: a broken stack order, and an operating point more than the
    specification's limit from its tail."""
    found = {}
    for row in report.rows(figures):
        if row.cell not in study.RIVALS:
            continue
        if not row.stack:
            found[f"study:stack_order:{row.cell}/{row.corner}"] = row
        for label in table.STATES:
            if figures.get(row.cell, row.corner, label, "op_tran_pct") > study.OP_TRAN_LIMIT_PCT:
                found[f"study:op_tran_pct:{row.cell}/{row.corner}/{label}"] = row
    return found


def test_pending_lists_every_miss_of_the_study_and_no_other():
    figures = table.read(FRESH).merged(table.read(TEMPS))
    listed = {line.split()[0] for line in PENDING.read_text().splitlines()
              if line.startswith(("study:stack_order:", "study:op_tran_pct:"))}
    assert listed == set(misses(figures))


def test_misses_are_found_in_a_table_of_unequal_figures():
    figures = table.read(CASES / "leakage_unequal.csv")
    for cell in ("efi_nand2_eq", "efi_nand2_min"):
        for corner in ("tt", "ss"):
            for label in table.STATES:
                figures.put(cell, corner, label, "op_tran_pct", 10.01 if (cell, corner, label) == (
                    "efi_nand2_min", "tt", "01") else 10.0)
    assert set(misses(figures)) == {"study:stack_order:efi_nand2_eq/ss", "study:stack_order:efi_nand2_min/ss",
                                    "study:op_tran_pct:efi_nand2_min/tt/01"}


@pytest.mark.parametrize("label", ["00", "10"])
def test_stack_node_voltage_matches_a_deck_written_here(tmp_path, label):
    # the series node sits near 50 mV with both inputs low and near VDD less a threshold with A alone high
    a, b = (1.2 if bit == "1" else 0 for bit in label)
    deck = ["* efi_nand2_eq series node", *spice.header(TT, [EXTRACTED / "efi_nand2_eq.spice"]),
            "vdd VDD 0 1.2", "vss VSS 0 0", f"va A 0 {a}", f"vb B 0 {b}", "xdut A B Y VDD VSS efi_nand2_eq"]
    deck += spice.control(["let node = v(xdut.n1)"], ["node"], analysis="op")
    node = spice.run(tmp_path / "node", deck, ["node"])["node"]
    assert table.read(FRESH).get("efi_nand2_eq", "tt", label, "v_n1") == pytest.approx(node * 1e3, rel=0.01)
