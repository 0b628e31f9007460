import re
import shutil
from pathlib import Path

import pytest

from efidle import liberty
from efidle.characterise import (CharacteriseError, Grid, Job, check_settled, characterise, kit_liberty,
                                 plan, read_device, read_grid, slowest)
from efidle.characterise import __main__ as command
from efidle import spice
from efidle.corners import Corner, CornerError, read_corners
from efidle.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TT = Corner("tt", "tt", 1.2, 25.0, "efidle_typ_1p20V_25C.lib")
ARC_NAMES = [f"{kind}{number}" for number in (1, 2)
             for kind in ("delay", "slew", "charge", "supply", "level")]


def corner_grid(slews=(0.0186, 2.5074), loads=(0.001, 0.3)):
    return Grid(slews, loads, read_grid(TT).thresholds)


def schematic_as_extracted(tmp_path, name="efi_inv_1", text=None):
    """The cell's schematic netlist in place of its extraction, which keeps these runs short."""
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    source = ROOT / "cells" / name / f"{name}.spice"
    (folder / f"{name}.spice").write_text(text if text is not None else source.read_text())
    return folder


def run_small(tmp_path, extracted, **options):
    return characterise(TT, ["efi_inv_1"], out=tmp_path / "lib", work=tmp_path / "work",
                        extracted=extracted, lefs=ROOT / "lef", pool_size=2, grid=corner_grid(), **options)


def stale_liberty(tmp_path):
    target = tmp_path / "lib" / TT.liberty
    target.parent.mkdir(parents=True)
    target.write_text("library (stale) {\n}\n")
    return target


# corners and grids

def test_corners_come_from_the_signoff_configuration():
    corners = {corner.name: corner for corner in read_corners()}
    assert set(corners) == {"tt", "ss"}
    assert (corners["tt"].process, corners["tt"].vdd, corners["tt"].temp) == ("tt", 1.2, 25)
    assert (corners["ss"].process, corners["ss"].vdd, corners["ss"].temp) == ("ss", 1.08, 125)
    assert corners["ss"].liberty == "efidle_slow_1p08V_125C.lib"


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt\"\n", "lacks name, process, vdd, temp or lib"),
    ("kind = \"cells\"\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]\n", "not readable TOML"),
])
def test_bad_corner_tables_are_refused(tmp_path, text, message):
    config = tmp_path / "efidle.toml"
    config.write_text(text)
    with pytest.raises(CornerError, match=message):
        read_corners(config)


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(CornerError, match="missing"):
        read_corners(tmp_path / "none.toml")


def test_kit_grid_keeps_the_kit_table_edges():
    grid = read_grid(TT)
    assert len(grid.slews) == len(grid.loads) == 7
    assert (grid.slews[0], grid.slews[-1]) == (0.0186, 2.5074)
    assert (grid.loads[0], grid.loads[-1]) == (0.001, 0.3)
    assert grid.fractions == (0.5, 0.2, 0.8)


def test_kit_liberty_of_another_supply_is_refused():
    with pytest.raises(CharacteriseError, match="nom_voltage is 1.2, corner tt has 1.5"):
        read_grid(Corner("tt", "tt", 1.5, 25.0, "efidle_typ_1p20V_25C.lib"))


def test_liberty_name_outside_the_library_is_refused():
    with pytest.raises(CharacteriseError, match="not named efidle_CONDITIONS.lib"):
        kit_liberty(Corner("tt", "tt", 1.2, 25.0, "nokit_typ_1p20V_25C.lib"))


@pytest.mark.parametrize("case, message", [
    ("kit_header_garbled.lib", ":10: .slew_lower_threshold_pct_rise. where .;. was expected"),
    ("kit_header_thresholds.lib", "differs from its falling twin"),
    ("kit_header_index.lib", "the load index is not positive and rising"),
    ("kit_header_zero_slew.lib", "the slew index is not positive and rising"),
    ("kit_header_zero_load.lib", "the load index is not positive and rising"),
])
def test_bad_kit_headers_are_refused(case, message):
    with pytest.raises(CharacteriseError, match=message):
        read_grid(TT, CASES / case)


# choices

def test_slowest_side_state_in_either_order():
    low, high = ({"B": False}, 0.10), ({"B": True}, 0.12)
    assert slowest([low, high]) is high
    assert slowest([high, low]) is high


def test_slowest_keeps_the_first_of_equal_delays():
    first, second = ({"B": False}, 0.1), ({"B": True}, 0.1)
    assert slowest([first, second]) is first


def test_slowest_of_nothing_is_an_error():
    with pytest.raises(CharacteriseError, match="no side state"):
        slowest([])


def ramp_and_load(job):
    deck = "\n".join(job.deck)
    times = [float(value) for value in re.search(r"pwl\(0 0 ([\d.e+-]+)n 0 ([\d.e+-]+)n", deck).groups()]
    load = float(re.search(r"^cload \S+ 0 ([\d.e+-]+)p$", deck, re.M).group(1))
    return times[1] - times[0], load


def test_plan_reaches_every_edge_of_the_kit_grid(tmp_path):
    device, _ = read_device("efi_inv_1", extracted=schematic_as_extracted(tmp_path))
    grid = read_grid(TT)
    jobs = plan(device, TT, grid, tmp_path, spice.POINT_LIMIT)
    arcs = {key: job for key, job in jobs.items() if key[0] == "arc"}
    assert len(arcs) == 49
    first, last = arcs[("arc", "Y", "A", "none", 0, 0)], arcs[("arc", "Y", "A", "none", 6, 6)]
    assert ramp_and_load(first) == pytest.approx((0.0186 / 0.6, 0.001), rel=1e-4)
    assert ramp_and_load(last) == pytest.approx((2.5074 / 0.6, 0.3), rel=1e-4)
    assert {key[1] for key in jobs if key[0] == "leakage"} == {"A0", "A1"}


def test_nand2_arcs_hold_the_other_input_high(tmp_path):
    device, _ = read_device("efi_nand2_eq", extracted=schematic_as_extracted(tmp_path, "efi_nand2_eq"))
    jobs = plan(device, TT, corner_grid(), tmp_path, spice.POINT_LIMIT)
    sides = {(key[2], key[3]) for key in jobs if key[0] == "arc"}
    assert sides == {("A", "B1"), ("B", "A1")}


# checks of one run

def settle_job(tmp_path):
    return Job(str(tmp_path / "run"), (), (), 10, 1.2, (1.2, 0.0))


def test_output_within_one_percent_has_settled(tmp_path):
    check_settled(settle_job(tmp_path), {"level1": 1.2 - 0.0119, "level2": 0.0119})


@pytest.mark.parametrize("levels", [(1.2 - 0.0121, 0.0), (1.2, 0.0121)])
def test_output_just_past_one_percent_fails(tmp_path, levels):
    with pytest.raises(SimulationError, match="not within 1% of the supply"):
        check_settled(settle_job(tmp_path), {"level1": levels[0], "level2": levels[1]})


def test_log_of_an_arc_run_is_read():
    values = spice.parse((CASES / "ngspice_arc.log").read_text(), ARC_NAMES, "run")
    assert values["delay1"] == 4.90421e-10
    assert values["supply2"] == -1.3367e-13
    assert values["level2"] == 1.2


@pytest.mark.parametrize("old, new, message", [
    ("result slew1 4.70108E-10", "result slew1 4.70.108E-10", "slew1 is not a number"),
    ("result slew1 4.70108E-10\n", "", "no value for slew1"),
    ("result level2 1.2", "result level2 1.2\nresult level2 1.2", "level2 printed twice"),
    ("result level2 1.2", "result level2 nan", "level2 is not finite"),
    ("result level2 1.2", "result level2 1.2 V", "unreadable result line"),
    ("No. of Data Rows", "Error: no such vector y\nNo. of Data Rows", "Error: no such vector"),
    ("No. of Data Rows", "run simulation interrupted\nNo. of Data Rows", "limit of 100000 time points"),
])
def test_damaged_logs_fail_with_the_folder_named(old, new, message):
    text = (CASES / "ngspice_arc.log").read_text()
    assert old in text
    with pytest.raises(SimulationError, match=f"build/run7: .*{message}"):
        spice.parse(text.replace(old, new), ARC_NAMES, "build/run7")


def test_failed_exit_fails_even_with_every_value():
    with pytest.raises(SimulationError, match="ngspice exited with 1"):
        spice.parse((CASES / "ngspice_arc.log").read_text(), ARC_NAMES, "run", returncode=1)


def rc_deck():
    return ["* rc", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".tran 0.1n 5n 0 0.1n",
            *spice.control(["let points = length(time)"], ["points"], spice.POINT_LIMIT)]


def test_point_limit_passes_a_run_that_fits_and_stops_one_more(tmp_path):
    needed = int(spice.run(tmp_path / "free", rc_deck(), ["points"])["points"])
    deck = [line.replace(f"stop after {spice.POINT_LIMIT}", f"stop after {needed}") for line in rc_deck()]
    assert spice.run(tmp_path / "fits", deck, ["points"], needed)["points"] == needed
    short = [line.replace(f"stop after {needed}", f"stop after {needed - 1}") for line in deck]
    with pytest.raises(SimulationError, match=f"fails: stopped at the limit of {needed - 1} time points"):
        spice.run(tmp_path / "fails", short, ["points"], needed - 1)


# whole corners

def test_small_grid_gives_a_liberty_that_reads_back(tmp_path):
    target, runs, _ = run_small(tmp_path, schematic_as_extracted(tmp_path))
    assert runs == 2 + 4
    cell = liberty.read(target).one("cell", "efi_inv_1")
    timing = cell.one("pin", "Y").one("timing")
    _, _, rise = liberty.table(timing.one("cell_rise"))
    assert rise[0][1] > rise[0][0] > 0
    assert [group.value("when") for group in cell.all("leakage_power")] == ["!A", "A"]
    assert cell.number("area") == pytest.approx(3 * 0.48 * 3.78)


def test_written_delays_are_the_ngspice_delays_in_ns(tmp_path):
    target, _, _ = run_small(tmp_path, EXTRACTED)
    timing = liberty.read(target).one("cell", "efi_inv_1").one("pin", "Y").one("timing")
    written = {kind: liberty.table(timing.one(kind))[2][1][1] for kind in ("cell_rise", "cell_fall")}

    # the slowest point of the small grid, 2.5074 ns into 0.3 pF, on a deck of the test's own
    ramp = 2.5074 / 0.6
    deck = ["* efi_inv_1 alone", *spice.header(TT, [EXTRACTED / "efi_inv_1.spice"]),
            "vVDD VDD 0 1.2", "vVSS VSS 0 0", "xdut A Y VDD VSS efi_inv_1",
            f"vA A 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.2 40n 1.2 {40 + ramp:.6g}n 0)", "cload Y 0 0.3p",
            ".tran 0.01n 80n",
            *spice.control(["meas tran cell_fall trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1",
                            "meas tran cell_rise trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1"],
                           ["cell_rise", "cell_fall"])]
    measured = spice.run(tmp_path / "alone", deck, ["cell_rise", "cell_fall"])
    assert written == {kind: pytest.approx(value * 1e9, rel=0.01) for kind, value in measured.items()}


def test_deck_that_errors_leaves_no_liberty(tmp_path):
    target = stale_liberty(tmp_path)
    broken = (ROOT / "cells" / "efi_inv_1" / "efi_inv_1.spice").read_text().replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(CharacteriseError, match=re.escape(str(tmp_path / "work" / "tt" / "efi_inv_1"))):
        run_small(tmp_path, schematic_as_extracted(tmp_path, text=broken))
    assert not target.exists()


def test_run_past_the_point_limit_leaves_no_liberty(tmp_path):
    target = stale_liberty(tmp_path)
    with pytest.raises(CharacteriseError, match=f"{tmp_path / 'work'}/tt/efi_inv_1/A_Y_none_.*limit of 20 time"):
        run_small(tmp_path, schematic_as_extracted(tmp_path), limit=20)
    assert not target.exists()


def test_garbled_value_in_a_log_leaves_no_liberty(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "ngspice_garbling.sh"))
    target = stale_liberty(tmp_path)
    with pytest.raises(CharacteriseError, match=f"{tmp_path / 'work'}/tt/efi_inv_1/.* is not a number: 1.2.3e-10"):
        run_small(tmp_path, schematic_as_extracted(tmp_path))
    assert not target.exists()


def test_missing_extraction_is_named(tmp_path):
    with pytest.raises(CharacteriseError, match="efi_inv_1.spice: missing; run make extract"):
        run_small(tmp_path, tmp_path / "none")


def test_missing_lef_is_named(tmp_path):
    with pytest.raises(CharacteriseError, match="efi_inv_1.lef: missing; run make layout"):
        read_device("efi_inv_1", extracted=schematic_as_extracted(tmp_path), lefs=tmp_path)


def test_command_refuses_an_unknown_corner(capsys):
    assert command.main(["efi_inv_1", "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


SHORT_DECK = ["* rc", ".tran 0.002n 6.108n 0 0.002n", ".end"]


def test_run_short_of_its_stop_is_made_again_a_quarter_step_later():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 6.108e-09, timestep = 2.5e-24: trouble with node "v"'
    assert spice._stop_moved(SHORT_DECK, log) == ["* rc", ".tran 0.002n 6.1085n 0 0.002n", ".end"]


@pytest.mark.parametrize("log", [
    'doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 2.5e-24: trouble with node "v"',
    "No. of Data Rows : 3054",
])
def test_run_failing_elsewhere_is_not_made_again(log):
    assert spice._stop_moved(SHORT_DECK, log) is None


def stop_deck(title):
    return [title, "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".tran 0.1n 5n 0 0.1n",
            *spice.control(["let last = b[length(b) - 1]"], ["last"], spice.POINT_LIMIT)]


def test_short_run_is_made_again_and_both_logs_are_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "ngspice_short_of_stop.sh"))
    values = spice.run(tmp_path / "run", stop_deck("* short once"), ["last"])
    assert values["last"] == pytest.approx(0.98, abs=0.01)
    assert ".tran 0.1n 5.025n 0 0.1n" in (tmp_path / "run" / "deck.sp").read_text()
    assert "Timestep too small" in (tmp_path / "run" / "ngspice_short_of_stop.log").read_text()


def test_run_short_of_its_stop_twice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "ngspice_short_of_stop.sh"))
    with pytest.raises(SimulationError, match="run: doAnalyses: TRAN:  Timestep too small; time = 5.025e-09"):
        spice.run(tmp_path / "run", stop_deck("* short always"), ["last"])


def test_moved_stop_keeps_its_digits_on_a_long_run():
    log = "doAnalyses: TRAN:  Timestep too small; time = 1.23456e-07, timestep = 1e-24"
    deck = ["* long", ".tran 0.0005n 123.456n 0 0.0005n"]
    assert spice._stop_moved(deck, log)[1] == ".tran 0.0005n 123.456125n 0 0.0005n"


def test_stop_in_other_units_is_not_moved():
    log = "doAnalyses: TRAN:  Timestep too small; time = 6.108e-09, timestep = 1e-24"
    assert spice._stop_moved(["* rc", ".tran 2p 6.108n"], log) is None
