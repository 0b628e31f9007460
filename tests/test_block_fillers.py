import re
from pathlib import Path

import pytest

from efidle.block import CONFIG, BlockError, fillers, report, standby
from efidle.block import __main__ as block_main
from efidle.block.plan import Cell, Record
from efidle.rowbench import Reading
from efidle.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss")
FILL_SETS = ("efidle", "kit")
TABLE = CASES / "block_fillers.csv"

# cell_leakage_power of the fill and decap cells in the fixtures' Liberty files, in pW
LEAKAGE = {
    "tt": {"efi_fill_1": 0.0, "efi_fill_2": 0.0, "efi_decap_4": 131.038, "efi_decap_8": 346.508,
           "sg13g2_fill_1": 0.0, "sg13g2_fill_2": 0.0, "sg13g2_decap_4": 395.59, "sg13g2_decap_8": 791.198},
    "ss": {"efi_fill_1": 0.0, "efi_fill_2": 0.0, "efi_decap_4": 36.4296, "efi_decap_8": 96.4068,
           "sg13g2_fill_1": 0.0, "sg13g2_fill_2": 0.0, "sg13g2_decap_4": 98.643, "sg13g2_decap_8": 197.301},
}
# each fixture holds three of the larger decap, two of the smaller and one of each fill cell
COUNTS = {"efidle": {"efi_fill_1": 1, "efi_fill_2": 1, "efi_decap_4": 2, "efi_decap_8": 3},
          "kit": {"sg13g2_fill_1": 1, "sg13g2_fill_2": 1, "sg13g2_decap_4": 2, "sg13g2_decap_8": 3}}
KINDS = {name: "decap" if "decap" in name else "fill" for name in LEAKAGE["tt"]}
NAND2S = ("efi_nand2_eq", "efi_nand2_lng", "efi_nand2_min")


def output(fill_set, corner):
    return (CASES / f"standby_{fill_set}_fill_{corner}.out").read_text()


def edited(fill_set, corner, old, new, count=1):
    text = output(fill_set, corner)
    assert old in text, f"{old!r} is not in the {fill_set} {corner} fixture"
    return text.replace(old, new, count)


def parsed(fill_set, tt=None, ss=None):
    texts = {"tt": tt or output(fill_set, "tt"), "ss": ss or output(fill_set, "ss")}
    return standby.combined([standby.parse(texts[corner], f"standby_{corner}", corner, fill_set)
                             for corner in CORNERS])


def pinned(fill_set):
    """{corner: {master: whether it has signal pins}} over the fixture's placed masters."""
    found = parsed(fill_set)
    return {corner: {master: master not in KINDS for (_, at), masters in found.masters.items() if at == corner
                     for master in masters} for corner in CORNERS}


def cells(scales=None):
    """Liberty cells of the fill and decap cells, each corner's figures times its scale."""
    scales = scales or {}
    return {corner: {name: Cell(name, (), (), "", {"": leakage * scales.get(corner, 1.0)})
                     for name, leakage in figures.items()} for corner, figures in LEAKAGE.items()}


def expected_pw(fill_set, corner):
    return sum(count * LEAKAGE[corner][master] for master, count in COUNTS[fill_set].items())


def spare_plans():
    """The spare plans of the fixtures' runs, every spare input held low."""
    def plan(tie_high, tie_low, inverter, nand2=None):
        return [Record("tie", tie_high, "spare_efi_tiehi_1", pin="L_HI", level="1"),
                Record("tie", tie_low, "spare_efi_tielo_1", pin="L_LO", level="0"),
                Record("spare", inverter, "spare_efi_inv_1", levels=(("A", "0"),)),
                *(Record("spare", nand2 or cell, f"spare_{cell}", levels=(("A", "0"), ("B", "0")))
                  for cell in NAND2S)]
    return {"efidle": plan("efi_tiehi_1", "efi_tielo_1", "efi_inv_1"),
            "kit": plan("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_nand2_1")}


def first_row(fill_set, corner):
    """The first instance row of a fixture's fillers section."""
    lines = output(fill_set, corner).splitlines()
    start = lines.index(f"standby: fillers {fill_set} {corner}")
    return next(line for line in lines[start:] if line.strip().endswith("FILLER_0_0"))


# config.mk

def test_design_config_fills_the_rows_with_the_efidle_row_cells():
    assignments = re.findall(r"^export FILL_CELLS\s*=\s*(.*)$", CONFIG.read_text(), re.M)
    assert [words.split() for words in assignments] == [list(fillers.FILL_CELLS["efidle"])]


# parse

@pytest.mark.parametrize("fill_set", FILL_SETS)
@pytest.mark.parametrize("corner", CORNERS)
def test_fillers_are_read_by_fill_set_and_corner_in_pw(fill_set, corner):
    shown = parsed(fill_set).fillers[(fill_set, corner)]
    assert len(shown) == sum(COUNTS[fill_set].values())
    assert sum(shown.values()) == pytest.approx(expected_pw(fill_set, corner), rel=1e-6)
    assert [key for key in parsed(fill_set).fillers] == [(fill_set, "tt"), (fill_set, "ss")]


@pytest.mark.parametrize("fill_set, run", [("kit", "efidle"), ("efidle", "kit")])
def test_a_fillers_section_of_the_other_fill_set_is_refused(fill_set, run):
    with pytest.raises(BlockError, match=f"standby_tt:5: fillers of the {fill_set} fill set in the {run}-filled run"):
        standby.parse(output(fill_set, "tt"), "standby_tt", "tt", run)


@pytest.mark.parametrize("old, new, words", [
    ("standby: fillers efidle tt", "standby: fillers efidle", "cannot read"),
    ("standby: fillers efidle tt", "standby: filers efidle tt", "cannot read"),
    ("standby: fillers efidle tt", "standby: fillers nokit tt", "unknown set nokit"),
    ("standby: fillers efidle tt", "standby: fillers efidle ss", "a section at ss in the run of tt"),
    (" 0.000000e+00 0.000000e+00 3.465080e-10 3.465080e-10 FILLER_0_0",
     " 0.000000e+00 0.000000e+00 n/a 3.465080e-10 FILLER_0_0", "cannot read the instance row"),
    (" 0.000000e+00 0.000000e+00 3.465080e-10 3.465080e-10 FILLER_0_0",
     " 0.000000e+00 0.000000e+00 3.465080e-10 3.465080e-10 FILLER_0_0\n"
     " 0.000000e+00 0.000000e+00 3.465080e-10 3.465080e-10 FILLER_0_0", "instance FILLER_0_0 is shown twice"),
    ("standby: report efidle tt", "standby: fillers efidle tt\nstandby: report efidle tt",
     "a second fillers section of efidle at tt"),
])
def test_a_garbled_fillers_section_is_refused_with_its_line(old, new, words):
    with pytest.raises(BlockError, match=rf"standby_tt:\d+: {words}"):
        standby.parse(edited("efidle", "tt", old, new), "standby_tt", "tt", "efidle")


# blocks

@pytest.mark.parametrize("fill_set", FILL_SETS)
def test_fixtures_give_the_block_and_its_fill_and_decap_cells(fill_set):
    measured = fillers.blocks(parsed(fill_set), fill_set, CORNERS, pinned(fill_set), cells())
    assert list(measured) == list(CORNERS)
    for corner in CORNERS:
        block = measured[corner]
        assert block.block_pw == pytest.approx(parsed(fill_set).totals[("efidle", corner)])
        assert block.fillers_pw == pytest.approx(expected_pw(fill_set, corner), rel=1e-6)
        assert block.liberty_pw == pytest.approx(expected_pw(fill_set, corner), rel=1e-12)
        assert block.counts == COUNTS[fill_set]


@pytest.mark.parametrize("fill_set", FILL_SETS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("scale, passes", [(1.0099, True), (0.9901, True), (1.0102, False), (0.9898, False)])
def test_a_filler_total_off_its_liberty_sum_by_more_than_one_percent_is_refused(fill_set, corner, scale, passes):
    liberty = cells({corner: scale})
    if passes:
        fillers.blocks(parsed(fill_set), fill_set, CORNERS, pinned(fill_set), liberty)
    else:
        with pytest.raises(BlockError, match=f"OpenSTA charges the fill and decap cells of the {fill_set}-filled "
                                             f"block .* pW at {corner}, where their Liberty leakage adds up to"):
            fillers.blocks(parsed(fill_set), fill_set, CORNERS, pinned(fill_set), liberty)


@pytest.mark.parametrize("fill_set", FILL_SETS)
@pytest.mark.parametrize("corner", CORNERS)
def test_a_missing_fillers_marker_is_refused(fill_set, corner):
    text = edited(fill_set, corner, f"standby: fillers {fill_set} {corner}\n", "")
    with pytest.raises(BlockError, match=f"no fillers section of the {fill_set}-filled run at {corner}"):
        fillers.blocks(parsed(fill_set, **{corner: text}), fill_set, CORNERS, pinned(fill_set), cells())


@pytest.mark.parametrize("fill_set", FILL_SETS)
def test_a_missing_fillers_section_is_refused(fill_set):
    lines = output(fill_set, "ss").splitlines()
    first = lines.index(f"standby: fillers {fill_set} ss")
    last = lines.index("standby: report efidle ss")
    text = "\n".join(lines[:first] + lines[last:]) + "\n"
    with pytest.raises(BlockError, match=f"no fillers section of the {fill_set}-filled run at ss"):
        fillers.blocks(parsed(fill_set, ss=text), fill_set, CORNERS, pinned(fill_set), cells())


@pytest.mark.parametrize("fill_set, master", [("efidle", "efi_decap_8"), ("kit", "sg13g2_decap_8"),
                                              ("kit", "sg13g2_fill_1")])
def test_a_placed_filler_master_without_liberty_stops_either_run(fill_set, master):
    # OpenSTA charges such a master nothing and warns of nothing, so the block total would read low
    names = {corner: set(masters) for corner, masters in pinned(fill_set).items()}
    names["tt"].discard(master)
    with pytest.raises(BlockError, match=f"placed masters with no Liberty cell at tt: {master}"):
        standby.check(parsed(fill_set), CORNERS, spare_plans(), names)
    without = pinned(fill_set)
    del without["tt"][master]
    with pytest.raises(BlockError, match=f"placed masters with no Liberty cell at tt: {master}"):
        fillers.blocks(parsed(fill_set), fill_set, CORNERS, without, cells())


@pytest.mark.parametrize("fill_set", FILL_SETS)
def test_fixtures_pass_the_spare_check(fill_set):
    names = {corner: set(masters) for corner, masters in pinned(fill_set).items()}
    standby.check(parsed(fill_set), CORNERS, spare_plans(), names)


@pytest.mark.parametrize("master", fillers.FILL_CELLS["efidle"])
def test_the_efidle_filled_block_lacking_a_row_cell_is_refused(master):
    text = output("efidle", "tt")
    lines = [line for line in text.splitlines() if not line.startswith(f"standby: master {master} ")]
    assert len(lines) == len(text.splitlines()) - 2
    with pytest.raises(BlockError, match=f"the efidle-filled block lacks {master}; sign-off's routed block must "
                                         f"hold every efidle row cell"):
        fillers.blocks(parsed("efidle", tt="\n".join(lines) + "\n"), "efidle", CORNERS, pinned("efidle"), cells())


def test_the_kit_filled_block_may_lack_one_of_its_cells():
    texts = {}
    for corner in CORNERS:
        lines = output("kit", corner).splitlines()
        empty = next(line for line in lines if line.startswith(" 0.000000e+00 0.000000e+00 0.000000e+00"))
        texts[corner] = "\n".join(line for line in lines
                                  if line != empty and not line.startswith("standby: master sg13g2_fill_2 ")) + "\n"
    measured = fillers.blocks(parsed("kit", **texts), "kit", CORNERS, pinned("kit"), cells())
    assert measured["ss"].counts == {**COUNTS["kit"], "sg13g2_fill_2": 0}


@pytest.mark.parametrize("fill_set, stray", [("efidle", "sg13g2_decap_8"), ("kit", "efi_fill_1")])
def test_a_fill_cell_of_the_other_set_is_refused(fill_set, stray):
    text = edited(fill_set, "tt", "standby: masters efidle tt\n",
                  f"standby: masters efidle tt\nstandby: master {stray} 1\n")
    names = pinned(fill_set)
    names["tt"][stray] = False
    with pytest.raises(BlockError, match=f"the {fill_set}-filled block holds {stray} at tt, which is not among its "
                                         f"fill cells"):
        fillers.blocks(parsed(fill_set, tt=text), fill_set, CORNERS, names, cells())


def test_a_fillers_section_short_of_the_master_list_is_refused():
    text = edited("kit", "ss", first_row("kit", "ss") + "\n", "")
    with pytest.raises(BlockError, match="the fillers section of the kit-filled run at ss shows 6 instances, "
                                         "the master list 7"):
        fillers.blocks(parsed("kit", ss=text), "kit", CORNERS, pinned("kit"), cells())


def test_a_placed_fill_cell_without_liberty_leakage_is_refused():
    liberty = cells()
    del liberty["ss"]["efi_decap_4"]
    with pytest.raises(BlockError, match="no Liberty cell efi_decap_4 at ss"):
        fillers.blocks(parsed("efidle"), "efidle", CORNERS, pinned("efidle"), liberty)


# library cells in the signed-off block

LIBRARY_CELLS = ("efi_decap_4", "efi_decap_8", "efi_fill_1", "efi_fill_2", "efi_inv_1", "efi_nand2_eq",
                 "efi_nand2_lng", "efi_nand2_min", "efi_tiehi_1", "efi_tielo_1")
WITH_ANTENNA = (*LIBRARY_CELLS, "efi_ant_1")


def configuration(tmp_path, body):
    path = tmp_path / "efidle.toml"
    path.write_text(f'kind = "cells"\nkit = "ihp-sg13g2"\n\n{body}')
    return path


def library_table(names):
    return "[library]\ncells = [" + ", ".join(f'"{name}"' for name in names) + "]\n"


def with_master(corner, master, count=1):
    """The efidle-filled fixture at a corner with one more placed master."""
    marker = f"standby: masters efidle {corner}\n"
    return edited("efidle", corner, marker, f"{marker}standby: master {master} {count}\n")


def test_the_configuration_names_the_efidle_row_cells():
    names = fillers.library_names()
    assert set(fillers.FILL_CELLS["efidle"]) <= set(names)


def test_a_signed_off_block_holding_every_library_cell_passes(tmp_path):
    names = fillers.library_names(configuration(tmp_path, library_table(LIBRARY_CELLS)))
    assert names == list(LIBRARY_CELLS)
    fillers.check_library(parsed("efidle"), CORNERS, names)


@pytest.mark.parametrize("corner, other", [("tt", "ss"), ("ss", "tt")])
def test_a_signed_off_block_lacking_the_antenna_cell_is_refused(tmp_path, corner, other):
    names = fillers.library_names(configuration(tmp_path, library_table(WITH_ANTENNA)))
    found = parsed("efidle", **{other: with_master(other, "efi_ant_1")})
    with pytest.raises(BlockError, match=f"the efidle-filled block lacks efi_ant_1 at {corner}; sign-off's routed "
                                         f"block must hold every library cell"):
        fillers.check_library(found, CORNERS, names)


@pytest.mark.parametrize("count, passes", [(1, True), (0, False)])
def test_one_placed_antenna_cell_is_enough(count, passes):
    found = parsed("efidle", **{corner: with_master(corner, "efi_ant_1", count) for corner in CORNERS})
    if passes:
        fillers.check_library(found, CORNERS, WITH_ANTENNA)
    else:
        with pytest.raises(BlockError, match="the efidle-filled block lacks efi_ant_1 at tt"):
            fillers.check_library(found, CORNERS, WITH_ANTENNA)


def test_every_absent_library_cell_is_named():
    text = output("efidle", "ss")
    lines = [line for line in text.splitlines() if not line.startswith("standby: master efi_inv_1 ")]
    assert len(lines) == len(text.splitlines()) - 1
    found = parsed("efidle", tt=with_master("tt", "efi_ant_1"), ss="\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="the efidle-filled block lacks efi_inv_1, efi_ant_1 at ss; "):
        fillers.check_library(found, CORNERS, WITH_ANTENNA)


def test_a_signed_off_block_without_a_master_list_is_refused():
    lines = output("efidle", "ss").splitlines()
    first = lines.index("standby: masters efidle ss")
    lines = lines[:first] + lines[lines.index("standby: report kit ss"):]
    with pytest.raises(BlockError, match="no master list of the efidle-filled block at ss"):
        fillers.check_library(parsed("efidle", ss="\n".join(lines) + "\n"), CORNERS, LIBRARY_CELLS)


def test_an_empty_list_of_library_cells_is_refused():
    with pytest.raises(BlockError, match="no library cells to look for in the signed-off block"):
        fillers.check_library(parsed("efidle"), CORNERS, [])


@pytest.mark.parametrize("body, words", [
    ('[routed]\nodb = "6_final.odb"\n', "no \\[library\\] table"),
    ('library = "efi_inv_1"\n', "no \\[library\\] table"),
    ('[library]\nlayout = "build/gds/{cell}.gds"\n', "\\[library\\] cells is not a list of cell names"),
    ('[library]\ncells = "efi_inv_1"\n', "\\[library\\] cells is not a list of cell names"),
    ('[library]\ncells = []\n', "\\[library\\] cells is not a list of cell names"),
    ('[library]\ncells = ["efi_inv_1", 4]\n', "\\[library\\] cells is not a list of cell names"),
    ('[library]\ncells = ["efi_inv_1", ""]\n', "\\[library\\] cells is not a list of cell names"),
    ('[library]\ncells = ["efi_inv_1", "efi ant_1"]\n', "\\[library\\] cells is not a list of cell names"),
    ('[library]\ncells = ["efi_inv_1", ["efi_ant_1"]]\n', "\\[library\\] cells is not a list of cell names"),
    ('[library]\ncells = ["efi_ant_1", "efi_inv_1", "efi_ant_1"]\n',
     "\\[library\\] cells names efi_ant_1 more than once"),
    ('[library\ncells = ["efi_inv_1"]\n', "not readable TOML"),
])
def test_a_garbled_library_table_is_refused(tmp_path, body, words):
    path = configuration(tmp_path, body)
    with pytest.raises(BlockError, match=f"{path}: {words}"):
        fillers.library_names(path)


def test_a_missing_configuration_is_refused(tmp_path):
    with pytest.raises(BlockError, match=f"{tmp_path / 'efidle.toml'}: missing"):
        fillers.library_names(tmp_path / "efidle.toml")


def test_a_configuration_that_is_not_utf8_is_refused(tmp_path):
    path = tmp_path / "efidle.toml"
    path.write_bytes(b'[library]\ncells = ["efi_inv_1\xff\xfe"]\n')
    with pytest.raises(BlockError, match=f"{path}: not UTF-8 text"):
        fillers.library_names(path)


def test_a_configuration_that_is_a_folder_is_refused(tmp_path):
    with pytest.raises(BlockError, match=f"{tmp_path}: Is a directory"):
        fillers.library_names(tmp_path)


def fixture_runs(tmp_path, fill_set):
    """A stand-in for the standby runs that hands back the fixture of each corner."""
    def runs(work, odb, sdc, kit_plan_path, libraries, run_fill_set):
        done = {}
        for corner in CORNERS:
            path = tmp_path / f"standby_{corner}.out"
            path.write_text(output(fill_set, corner))
            done[corner] = (path, 0)
        return done
    return runs


def fixture_cells(fill_set, corner):
    """Liberty cells of the fill cells and of every inserted instance, at the leakage that the fixture shows."""
    found = parsed(fill_set)
    known = dict(cells()[corner])
    for set_name, records in spare_plans().items():
        shown = found.instances[(set_name, corner)]
        for item in standby.inserted(records):
            known[item.master] = Cell(item.master, (), (), "", {"": shown[item.name]})
    return known


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """The block step's measurement with the fixtures in place of the OpenROAD runs and the Liberty files."""
    def corner_of(paths):
        return next(corner for corner in CORNERS if block_main.LIBRARIES[corner] in paths)

    def use(fill_set):
        monkeypatch.setattr(block_main, "kit_libraries", lambda: {corner: tmp_path / "nokit.lib" for corner in CORNERS})
        monkeypatch.setattr(block_main, "standby_runs", fixture_runs(tmp_path, fill_set))
        monkeypatch.setattr(block_main, "library_cells", lambda paths: pinned(fill_set)[corner_of(paths)])
        monkeypatch.setattr(block_main.plan, "read_libraries",
                            lambda paths, names=None: fixture_cells(fill_set, corner_of(paths)))
    return use


def test_the_block_step_passes_a_signed_off_run_holding_every_library_cell(tmp_path, stand_in):
    stand_in("efidle")
    _, _, measured = block_main.measure(tmp_path, spare_plans(), tmp_path / "kit.plan", "efidle",
                                        library=LIBRARY_CELLS)
    assert measured["ss"].counts == COUNTS["efidle"]


def test_the_block_step_refuses_a_signed_off_run_lacking_a_library_cell(tmp_path, stand_in):
    stand_in("efidle")
    with pytest.raises(BlockError, match="the efidle-filled block lacks efi_ant_1 at tt; sign-off's routed block "
                                         "must hold every library cell"):
        block_main.measure(tmp_path, spare_plans(), tmp_path / "kit.plan", "efidle", library=WITH_ANTENNA)


def test_the_block_step_reads_the_library_cells_from_the_configuration(tmp_path, stand_in, monkeypatch):
    config = configuration(tmp_path, library_table(WITH_ANTENNA))
    read = fillers.library_names
    monkeypatch.setattr(fillers, "library_names", lambda: read(config))
    stand_in("efidle")
    with pytest.raises(BlockError, match="the efidle-filled block lacks efi_ant_1 at tt"):
        block_main.measure(tmp_path, spare_plans(), tmp_path / "kit.plan", "efidle")


def test_the_kit_filled_run_is_not_held_to_the_library(tmp_path, stand_in):
    stand_in("kit")
    _, _, measured = block_main.measure(tmp_path, spare_plans(), tmp_path / "kit.plan", "kit", library=WITH_ANTENNA)
    assert measured["tt"].counts == COUNTS["kit"]


# rows and table

CAPS = {"tt": {"efi_decap_4": 17.0, "efi_decap_8": 46.2, "sg13g2_decap_4": 18.0, "sg13g2_decap_8": 35.7},
        "ss": {"efi_decap_4": 16.3, "efi_decap_8": 44.3, "sg13g2_decap_4": 17.2, "sg13g2_decap_8": 34.1}}


def measured_rows(fill_set, caps=CAPS):
    measured = fillers.blocks(parsed(fill_set), fill_set, CORNERS, pinned(fill_set), cells())
    return fillers.rows(fill_set, measured, KINDS, caps)


def test_rows_give_the_decap_capacitance_and_the_instances_of_each_cell():
    found = {tuple(line[:3]): line[3] for line in measured_rows("efidle")}
    assert found[("efidle", "tt", fillers.DECAP)] == pytest.approx(2 * 17.0 + 3 * 46.2)
    assert found[("efidle", "ss", fillers.DECAP)] == pytest.approx(2 * 16.3 + 3 * 44.3)
    assert found[("efidle", "ss", "count:efi_fill_2")] == 1
    assert found[("efidle", "tt", "cap_fF:efi_decap_8")] == 46.2
    assert ("efidle", "tt", "cap_fF:efi_fill_1") not in found


def test_a_decap_without_capacitance_is_refused():
    caps = {"tt": CAPS["tt"], "ss": {"sg13g2_decap_4": 17.2}}
    with pytest.raises(BlockError, match="no capacitance of the decap sg13g2_decap_8 at ss"):
        measured_rows("kit", caps)


def test_table_reads_back_as_written(tmp_path):
    table = measured_rows("efidle") + measured_rows("kit")
    path = tmp_path / "fillers.csv"
    path.write_text(fillers.text(table, "test run"))
    found, note = fillers.read(path)
    assert note == "test run"
    assert found == {tuple(line[:3]): pytest.approx(line[3], rel=1e-5) for line in table}
    assert fillers.counts(found, "kit", "ss") == COUNTS["kit"]
    assert fillers.capacitance(found, "kit", "tt", "sg13g2_decap_4") == 18.0
    assert fillers.capacitance(found, "kit", "tt", "sg13g2_fill_1") is None


def case_lines():
    return TABLE.read_text().splitlines()


@pytest.mark.parametrize("change, words", [
    (lambda lines: [], "the header must be"),
    (lambda lines: [lines[0], "set,corner,item,value", *lines[2:]], "the header must be"),
    (lambda lines: [*lines, "efidle,tt,block_pW"], "3 fields, 4 expected"),
    (lambda lines: [*lines, "efidle,tt,leakage_pW,lots"], "'lots' is not a number"),
    (lambda lines: [line.replace("efidle,tt,block_pW,186896", "efidle,tt,block_pW,nan") for line in lines],
     "cannot take row efidle,tt,block_pW,nan"),
    (lambda lines: [*lines, "nokit,tt,count:sg13g2_fill_4,1"], "cannot take row"),
    (lambda lines: [*lines, "kit,nocorner,count:sg13g2_fill_4,1"], "cannot take row"),
    (lambda lines: [*lines, "kit,tt,leakage_pW,1"], "cannot take row"),
    (lambda lines: [*lines, "kit,tt,count:,1"], "cannot take row"),
    (lambda lines: [*lines, "kit,tt,count:sg13g2_fill_4,1.5"], "cannot take row"),
    (lambda lines: [*lines, "kit,tt,count:sg13g2_fill_4,-1"], "cannot take row"),
    (lambda lines: [*lines, "kit,tt,cap_fF:sg13g2_decap_16,0"], "cannot take row"),
    (lambda lines: [*lines, "kit,ss,block_pW,157552"], "cannot take row kit,ss,block_pW,157552"),
    (lambda lines: [line for line in lines if not line.startswith("kit,ss,decap_fF,")],
     "no decap_fF of the kit fill set at ss"),
])
def test_a_garbled_fillers_table_is_refused(tmp_path, change, words):
    path = tmp_path / "fillers.csv"
    path.write_text("\n".join(change(case_lines())) + "\n")
    with pytest.raises(BlockError, match=words):
        fillers.read(path)


def test_the_case_table_is_read():
    found, note = fillers.read(TABLE)
    assert note.startswith("generated by make block, run at")
    assert fillers.counts(found, "efidle", "tt") == {"efi_fill_1": 39, "efi_fill_2": 26, "efi_decap_4": 33,
                                                     "efi_decap_8": 499}


def test_a_missing_fillers_table_is_refused(tmp_path):
    with pytest.raises(BlockError, match="fillers.csv: missing"):
        fillers.read(tmp_path / "fillers.csv")


# liberty flags

LIBRARY = CASES / "block_fillers.lib"


def test_kinds_follow_the_liberty_flags():
    assert fillers.kinds([LIBRARY], ["efi_fill_1", "efi_decap_4"]) == {"efi_fill_1": "fill", "efi_decap_4": "decap"}


@pytest.mark.parametrize("name, words", [
    ("efi_decap_8", "flagged as neither fill nor decap, one of them expected"),
    ("efi_fill_2", "flagged as fill and decap, one of them expected"),
    ("efi_decap_16", "no Liberty cell efi_decap_16 among the fill and decap cells"),
])
def test_a_cell_flagged_neither_or_both_or_absent_is_refused(name, words):
    with pytest.raises(BlockError, match=words):
        fillers.kinds([LIBRARY], [name])


def test_a_missing_liberty_file_is_refused(tmp_path):
    with pytest.raises(BlockError, match="nokit.lib: missing"):
        fillers.kinds([tmp_path / "nokit.lib"], ["efi_fill_1"])


# decap capacitance

def netlists(tmp_path, names):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name} VDD VSS\n.ends {name}\n")
    return folder


def test_a_missing_decap_netlist_stops_the_step(tmp_path):
    folder = netlists(tmp_path, ["efi_decap_4"])
    with pytest.raises(BlockError, match=f"no extracted netlist of the decap efi_decap_8 in {folder}; "
                                         f"run make extract"):
        fillers.capacitances(CORNERS, ["efi_decap_4", "efi_decap_8"], tmp_path, 1, folder)


def test_a_corner_outside_the_configuration_is_refused(tmp_path):
    folder = netlists(tmp_path, ["efi_decap_4"])
    with pytest.raises(BlockError, match="no corner nocorner"):
        fillers.capacitances(("tt", "nocorner"), ["efi_decap_4"], tmp_path, 1, folder)


def test_a_decap_netlist_without_a_device_reads_no_capacitance_and_is_refused(tmp_path):
    folder = netlists(tmp_path, ["efi_decap_4"])
    with pytest.raises(BlockError, match="decap capacitance at tt: efi_decap_4 reads -?0.0 fF"):
        fillers.capacitances(CORNERS, ["efi_decap_4"], tmp_path, 1, folder)
    assert (tmp_path / "decap" / "tt" / "efi_decap_4" / "ngspice.log").is_file()


def test_capacitances_are_taken_by_corner(tmp_path, monkeypatch):
    folder = netlists(tmp_path, ["efi_decap_4", "efi_decap_8"])
    seen = []

    def measure(corner, given, work, pool_size):
        seen.append((corner.name, sorted(given), Path(work)))
        return {name: Reading(10.0 if corner.name == "tt" else 9.0 + index, 1.0)
                for index, name in enumerate(given)}

    monkeypatch.setattr(fillers.rowbench, "measure", measure)
    found = fillers.capacitances(CORNERS, ["efi_decap_4", "efi_decap_8"], tmp_path, 1, folder)
    assert found == {"tt": {"efi_decap_4": 10.0, "efi_decap_8": 10.0}, "ss": {"efi_decap_4": 9.0, "efi_decap_8": 10.0}}
    assert seen == [(corner, ["efi_decap_4", "efi_decap_8"], tmp_path / "decap") for corner in CORNERS]


@pytest.mark.parametrize("cap", [0.0, -1.0, float("nan")])
def test_a_decap_reading_that_is_not_a_positive_capacitance_is_refused(tmp_path, monkeypatch, cap):
    folder = netlists(tmp_path, ["efi_decap_4"])
    monkeypatch.setattr(fillers.rowbench, "measure", lambda corner, given, work, pool_size:
                        {name: Reading(cap, 1.0) for name in given})
    with pytest.raises(BlockError, match=f"decap capacitance at tt: efi_decap_4 reads {cap} fF"):
        fillers.capacitances(CORNERS, ["efi_decap_4"], tmp_path, 1, folder)


def test_a_failed_decap_run_stops_the_step_with_its_corner(tmp_path, monkeypatch):
    folder = netlists(tmp_path, ["efi_decap_4"])

    def measure(corner, given, work, pool_size):
        raise SimulationError(f"{work}/{corner.name}/efi_decap_4: no result cap_ff")

    monkeypatch.setattr(fillers.rowbench, "measure", measure)
    with pytest.raises(BlockError, match="decap capacitance at tt: .*/tt/efi_decap_4: no result cap_ff"):
        fillers.capacitances(CORNERS, ["efi_decap_4"], tmp_path, 1, folder)


# report

def summary(mine, theirs, mine_ff=20000.0, theirs_ff=20000.0):
    """A fillers table of block and decap figures alone, the same at both corners."""
    table = {}
    for corner in CORNERS:
        for fill_set, block, decap in (("efidle", mine, mine_ff), ("kit", theirs, theirs_ff)):
            table[(fill_set, corner, fillers.BLOCK)] = block
            table[(fill_set, corner, fillers.DECAP)] = decap
    return table


@pytest.mark.parametrize("mine, theirs, words", [
    (100000.0, 300000.0, "leaks 200.0 nW less than the kit-filled one, 33 % of its standby power"),
    (300000.0, 100000.0, "leaks 200.0 nW more than the kit-filled one, 300 % of its standby power"),
    (200000.0, 200000.0, "leaks as much as the kit-filled one, 100 % of its standby power"),
])
def test_comparison_words_follow_the_order_of_the_blocks(mine, theirs, words):
    found = report.comparison_words(summary(mine, theirs))
    assert found.count(words) == 2
    assert found.startswith(f"At tt, the efidle-filled block {words}")


@pytest.mark.parametrize("mine_ff, theirs_ff, share", [(30000.0, 20000.0, 150), (20000.0, 30000.0, 67)])
def test_comparison_words_give_the_share_of_capacitance_in_either_order(mine_ff, theirs_ff, share):
    assert f"holds {share} % of its decap capacitance." in report.comparison_words(
        summary(1.0, 2.0, mine_ff, theirs_ff))


def test_a_kit_filled_block_without_capacitance_is_refused():
    with pytest.raises(BlockError, match="the kit-filled block at tt has no standby power or no decap capacitance"):
        report.comparison_words(summary(1.0, 2.0, 1.0, 0.0))


def test_filler_rows_come_from_the_case_table():
    table, _ = fillers.read(TABLE)
    assert report.filler_rows(table) == [
        ["tt", "efidle", "186.9", "177.2", "95", "23.62"],
        ["tt", "kit", "474.9", "465.2", "98", "21.00"],
        ["ss", "efidle", "90.8", "49.3", "54", "22.63"],
        ["ss", "kit", "157.6", "116.0", "74", "20.05"],
    ]


def test_master_rows_come_from_the_case_table():
    table, _ = fillers.read(TABLE)
    assert report.master_rows(table) == [
        ["efidle", "efi_fill_1", "39", "-", "-"],
        ["efidle", "efi_fill_2", "26", "-", "-"],
        ["efidle", "efi_decap_4", "33", "17.0", "16.3"],
        ["efidle", "efi_decap_8", "499", "46.2", "44.3"],
        ["kit", "sg13g2_fill_1", "28", "-", "-"],
        ["kit", "sg13g2_fill_2", "30", "-", "-"],
        ["kit", "sg13g2_decap_4", "22", "18.0", "17.2"],
        ["kit", "sg13g2_decap_8", "577", "35.7", "34.1"],
    ]


def test_instance_counts_that_differ_between_corners_are_refused():
    table, _ = fillers.read(TABLE)
    table[("kit", "ss", "count:sg13g2_decap_8")] = 576
    with pytest.raises(BlockError, match="the instance counts of the kit fill set differ between corners"):
        report.master_rows(table)


def test_a_missing_filler_figure_is_named():
    table, _ = fillers.read(TABLE)
    del table[("kit", "ss", fillers.FILLERS)]
    with pytest.raises(BlockError, match="no fillers_pW row of the kit fill set at ss"):
        report.filler_rows(table)
