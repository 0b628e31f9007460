from pathlib import Path

import pytest

from efidle.block import BlockError, standby
from efidle.block.plan import Cell, Record
from efidle.block.plan import read_cells as spare_plan_cells

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss")
NAND2S = ("efi_nand2_eq", "efi_nand2_lng", "efi_nand2_min")
RECOMMENDED = "spare_efi_nand2_min"
# leakage of each efidle spare instance at tt in the fixture, in pW
EFIDLE_TT = {"spare_efi_tiehi_1": 1.91633, "spare_efi_tielo_1": 1.91633, "spare_efi_inv_1": 25.0932,
             "spare_efi_inv_1_tielo": 1.91633, "spare_efi_nand2_eq": 35.2204, "spare_efi_nand2_eq_tielo": 1.91633,
             "spare_efi_nand2_lng": 37.7345, "spare_efi_nand2_lng_tielo": 1.91633,
             "spare_efi_nand2_min": 2.81119, "spare_efi_nand2_min_tielo": 1.91633}


def spare_plan(tie_high, tie_low, inverter, nand2=None):
    """The spare plan of the fixture's run, with every spare input held low."""
    return [Record("tie", tie_high, "spare_efi_tiehi_1", pin="L_HI", level="1"),
            Record("tie", tie_low, "spare_efi_tielo_1", pin="L_LO", level="0"),
            Record("spare", inverter, "spare_efi_inv_1", levels=(("A", "0"),)),
            *(Record("spare", nand2 or cell, f"spare_{cell}", levels=(("A", "0"), ("B", "0"))) for cell in NAND2S)]


def plans():
    return {"efidle": spare_plan("efi_tiehi_1", "efi_tielo_1", "efi_inv_1"),
            "kit": spare_plan("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_nand2_1")}


def standby_output(corner):
    return (CASES / f"block_standby_{corner}.out").read_text()


def parsed(tt=None, ss=None):
    """The report of both corners' runs, each from its fixture or from the text given."""
    texts = {"tt": tt or standby_output("tt"), "ss": ss or standby_output("ss")}
    return standby.combined([standby.parse(texts[corner], f"standby_{corner}", corner) for corner in CORNERS])


def libraries():
    found = parsed()
    return {corner: {master for (_, at), masters in found.masters.items() if at == corner for master in masters}
            for corner in CORNERS}


def edited(corner, old, new):
    text = standby_output(corner)
    assert old in text, f"{old!r} is not in the {corner} fixture"
    return text.replace(old, new, 1)


def without(corner, start, end=None):
    """A fixture less its lines from the marker start up to the marker end, or to the end of the file."""
    lines = standby_output(corner).splitlines()
    first = lines.index(start)
    last = lines.index(end, first) if end else len(lines)
    return "\n".join(lines[:first] + lines[last:]) + "\n"


def row(corner, name, section=None):
    """The line of an instance in an instance report, the efidle one unless named."""
    lines = standby_output(corner).splitlines()
    start = lines.index(section or f"standby: instances efidle {corner}")
    return next(line for line in lines[start:] if line.endswith(f" {name}"))


# parse

def test_totals_are_the_leakage_column_in_pw():
    assert parsed().totals == pytest.approx({("efidle", "tt"): 474891.6, ("efidle", "ss"): 157551.6,
                                             ("kit", "tt"): 475317.3, ("kit", "ss"): 157704.4})


def test_groups_are_the_leakage_column_in_pw():
    groups = parsed().groups
    assert groups[("efidle", "tt")]["Clock"] == pytest.approx(466238.6)
    assert groups[("kit", "ss")]["Sequential"] == pytest.approx(17448.67)
    assert set(groups[("efidle", "ss")]) == set(standby.GROUPS)


def test_instance_rows_are_the_leakage_column_in_pw():
    found = parsed()
    assert found.instances[("efidle", "tt")] == pytest.approx(EFIDLE_TT)
    assert found.instances[("kit", "ss")]["spare_efi_inv_1"] == pytest.approx(135.288)
    assert found.instances[("kit", "ss")]["spare_efi_tiehi_1"] == pytest.approx(14.3388)


def test_master_lists_are_read_by_set_and_corner():
    found = parsed()
    assert found.masters[("efidle", "tt")]["efi_tielo_1"] == 5
    assert found.masters[("kit", "ss")]["sg13g2_tielo"] == 5 and found.masters[("kit", "ss")]["efi_tiehi_1"] == 8
    assert "efi_inv_1" not in found.masters[("kit", "tt")]


def test_constants_are_counted_with_the_pins_they_hold():
    found = parsed()
    for key in found.constants:
        assert found.constants[key] == {("efi_tiehi_1", "sg13g2_dfrbpq_1", "RESET_B"): 8}


@pytest.mark.parametrize("old, new, words", [
    ("Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%",
     "Total                1.125345e-04 1.193474e-05 n/a 1.249441e-04 100.0%", "cannot read the Total row"),
    ("Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%",
     "Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%\n"
     "Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%",
     "a second Total row of efidle at tt"),
    ("Clock                2.177418e-05 9.064282e-06 4.662386e-07 3.130470e-05  25.1%",
     "Clock                2.177418e-05 9.064282e-06 4.662386e-07  25.1%", "cannot read the Clock row"),
    ("Clock                2.177418e-05 9.064282e-06 4.662386e-07 3.130470e-05  25.1%",
     "Clock                2.177418e-05 9.064282e-06 4.662386e-07 3.130470e-05  25.1%\n"
     "Clock                2.177418e-05 9.064282e-06 4.662386e-07 3.130470e-05  25.1%",
     "a second Clock row of efidle at tt"),
    (" 5.238746e-08 0.000000e+00 3.522040e-11 5.242268e-08 spare_efi_nand2_eq",
     " 5.238746e-08 0.000000e+00 3.522040e-11 spare_efi_nand2_eq", "cannot read the instance row"),
    ("standby: report kit tt", "standby: report nokit tt", "unknown set nokit"),
    ("standby: report kit tt", "standby: report kit ss", "a section at ss in the run of tt"),
    ("standby: instances efidle tt", "standby: instances efidle tt\nstandby: master efi_inv_1 1",
     "a master or constant outside the master list"),
    ("standby: masters kit tt", "standby: instances efidle tt", "a second instances section of efidle at tt"),
    ("standby: masters kit tt", "standby: masters efidle tt", "a second masters section of efidle at tt"),
    ("standby: master sg13g2_decap_8 577", "standby: master sg13g2_decap_8 many", "cannot read"),
    ("standby: master sg13g2_fill_1 28", "standby: master sg13g2_fill_1 28\nstandby: master sg13g2_fill_1 3",
     "master sg13g2_fill_1 is listed twice"),
    ("standby: constant efi_tiehi_1 sg13g2_dfrbpq_1 RESET_B",
     "standby: constant efi_tiehi_1 sg13g2_dfrbpq_1", "cannot read"),
    (" 2.677268e-08 0.000000e+00 2.509320e-11 2.679777e-08 spare_efi_inv_1",
     " 2.677268e-08 0.000000e+00 2.509320e-11 2.679777e-08 spare_efi_inv_1\n"
     " 2.677268e-08 0.000000e+00 9.509320e-11 2.679777e-08 spare_efi_inv_1", "instance spare_efi_inv_1 is shown twice"),
])
def test_garbled_output_is_refused_with_its_line(old, new, words):
    with pytest.raises(BlockError, match=rf"standby_tt:\d+: {words}"):
        standby.parse(edited("tt", old, new), "standby_tt", "tt")


def test_a_corner_reported_by_two_runs_is_refused():
    report = standby.parse(standby_output("tt"), "standby_tt", "tt")
    with pytest.raises(BlockError, match="efidle at tt and kit at tt reported by two runs"):
        standby.combined([report, report])


# check

def test_fixture_passes_the_check():
    standby.check(parsed(), CORNERS, plans(), libraries())


@pytest.mark.parametrize("corner, start, end, words", [
    ("ss", "standby: report kit ss", "standby: instances kit ss", "no Total row of the kit spares at ss"),
    ("ss", "standby: instances efidle ss", "standby: masters efidle ss",
     "no instance report of the efidle spares at ss"),
    ("tt", "standby: masters kit tt", None, "no master list of the kit spares at tt"),
])
def test_a_missing_section_is_refused(corner, start, end, words):
    found = parsed(**{corner: without(corner, start, end)})
    with pytest.raises(BlockError, match=words):
        standby.check(found, CORNERS, plans(), libraries())


def test_a_missing_group_row_is_refused():
    text = edited("ss", "Clock                1.712380e-05 6.891012e-06 1.209731e-07 2.413578e-05  24.3%\n", "")
    with pytest.raises(BlockError, match="no Clock row of the efidle spares at ss"):
        standby.check(parsed(ss=text), CORNERS, plans(), libraries())


# the groups' leakage adds up to 474891.6 pW against the Total row's 474891.6 pW; 50 pW is just past 1e-4
@pytest.mark.parametrize("clock, passes", [("4.662586e-07", True), ("4.662886e-07", False)])
def test_groups_must_add_up_to_the_total_row(clock, passes):
    text = edited("tt", "Clock                2.177418e-05 9.064282e-06 4.662386e-07 3.130470e-05  25.1%",
                  f"Clock                2.177418e-05 9.064282e-06 {clock} 3.130470e-05  25.1%")
    found = parsed(tt=text)
    if passes:
        standby.check(found, CORNERS, plans(), libraries())
    else:
        with pytest.raises(BlockError, match="the groups of the efidle spares at tt add up to"):
            standby.check(found, CORNERS, plans(), libraries())


def test_a_spare_missing_from_the_instance_report_is_refused():
    text = edited("ss", row("ss", "spare_efi_nand2_min_tielo", "standby: instances kit ss") + "\n", "")
    with pytest.raises(BlockError, match="instance report of the kit spares at ss lacks spare_efi_nand2_min_tielo"):
        standby.check(parsed(ss=text), CORNERS, plans(), libraries())


def test_a_placed_master_without_liberty_stops_the_block_step():
    # OpenSTA charges such a master nothing and warns of nothing, so the block total would read low
    cells = libraries()
    cells["ss"].discard("sg13g2_decap_8")
    with pytest.raises(BlockError, match="placed masters with no Liberty cell at ss: sg13g2_decap_8"):
        standby.check(parsed(), CORNERS, plans(), cells)


def test_master_lists_that_differ_between_corners_are_refused():
    text = edited("ss", "standby: master sg13g2_decap_8 577", "standby: master sg13g2_decap_8 576")
    with pytest.raises(BlockError, match="master lists of the efidle spares differ between corners"):
        standby.check(parsed(ss=text), CORNERS, plans(), libraries())


def test_a_spare_instance_outside_the_plan_is_refused():
    line = row("tt", "spare_efi_inv_1")
    text = edited("tt", line, line + "\n 0.000000e+00 0.000000e+00 1.916330e-12 1.916330e-12 spare_efi_inv_1_tiehi")
    with pytest.raises(BlockError, match="shows spare_efi_inv_1_tiehi, which no plan inserts"):
        standby.check(parsed(tt=text), CORNERS, plans(), libraries())


# antenna record

# the antenna spare's instance row, whose figures the check does not read
ANTENNA_ROW = " 0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00 spare_efi_ant_1"
ANTENNA_MASTERS = {"efidle": "efi_ant_1", "kit": "sg13g2_antennanp"}


def antenna_plans():
    found = plans()
    return {set_name: [*records, Record("antenna", ANTENNA_MASTERS[set_name], "spare_efi_ant_1", pin="A")]
            for set_name, records in found.items()}


def with_antenna(corner, shown=standby.SETS):
    """A fixture whose block holds the antenna spare, shown in the instance reports of the sets named."""
    text = standby_output(corner)
    for set_name, master in ANTENNA_MASTERS.items():
        marker = f"standby: masters {set_name} {corner}\n"
        row = f"{ANTENNA_ROW}\n" if set_name in shown else ""
        text = text.replace(marker, f"{row}{marker}standby: master {master} 1\n", 1)
    return text


def antenna_libraries():
    found = parsed(tt=with_antenna("tt"), ss=with_antenna("ss"))
    return {corner: {master for (_, at), masters in found.masters.items() if at == corner for master in masters}
            for corner in CORNERS}


def test_a_plan_with_the_antenna_passes_where_the_report_shows_it():
    found = parsed(tt=with_antenna("tt"), ss=with_antenna("ss"))
    assert found.instances[("efidle", "ss")]["spare_efi_ant_1"] == 0.0
    standby.check(found, CORNERS, antenna_plans(), antenna_libraries())


def test_a_block_without_the_antenna_spare_is_refused():
    with pytest.raises(BlockError, match="the instance report of the efidle spares at tt lacks spare_efi_ant_1"):
        standby.check(parsed(), CORNERS, antenna_plans(), libraries())


@pytest.mark.parametrize("corner, set_name", [("tt", "efidle"), ("ss", "efidle"), ("tt", "kit"), ("ss", "kit")])
def test_an_instance_report_lacking_the_antenna_spare_is_refused(corner, set_name):
    texts = {at: with_antenna(at) for at in CORNERS}
    texts[corner] = with_antenna(corner, [name for name in standby.SETS if name != set_name])
    with pytest.raises(BlockError, match=f"the instance report of the {set_name} spares at {corner} lacks "
                                         f"spare_efi_ant_1"):
        standby.check(parsed(**texts), CORNERS, antenna_plans(), antenna_libraries())


# liberty check

def liberty_cells(scale=1.0):
    """Cells whose Liberty leakage is the fixture's figure at each corner, times scale."""
    found = parsed()
    cells = {}
    for corner in CORNERS:
        cells[corner] = {}
        for set_name in standby.SETS:
            shown = found.instances[(set_name, corner)]
            for item in standby.inserted(plans()[set_name]):
                leakage = cells[corner].setdefault(item.master, {})
                key = "" if item.name.endswith(("_tiehi_1", "_tielo_1", "_tiehi", "_tielo")) else item.state
                leakage[key] = shown[item.name] * scale
    return {corner: {name: Cell(name, (), (), "", leakage) for name, leakage in cells[corner].items()}
            for corner in CORNERS}


def test_instances_at_their_liberty_leakage_pass():
    standby.check_liberty(parsed(), CORNERS, plans(), liberty_cells())


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (0.9901, True), (1.0102, False), (0.9898, False)])
def test_an_instance_off_its_liberty_leakage_by_more_than_one_percent_is_refused(scale, passes):
    cells = liberty_cells()
    leakage = cells["ss"]["sg13g2_tiehi"].leakage
    cells["ss"]["sg13g2_tiehi"] = Cell("sg13g2_tiehi", (), (), "", {"": leakage[""] * scale})
    if passes:
        standby.check_liberty(parsed(), CORNERS, plans(), cells)
    else:
        with pytest.raises(BlockError, match=r"OpenSTA charges spare_efi_tiehi_1 \(sg13g2_tiehi\) 14.34 pW at ss"):
            standby.check_liberty(parsed(), CORNERS, plans(), cells)


@pytest.mark.parametrize("corner, other", [("tt", "ss"), ("ss", "tt")])
def test_typical_figures_charged_at_the_slow_corner_are_refused_in_either_order(corner, other):
    cells = liberty_cells()
    cells[corner] = liberty_cells()[other]
    with pytest.raises(BlockError, match=f"at {corner}, where its Liberty leakage"):
        standby.check_liberty(parsed(), CORNERS, plans(), cells)


def test_a_spare_state_without_liberty_leakage_is_refused():
    cells = liberty_cells()
    cells["tt"]["efi_nand2_eq"] = Cell("efi_nand2_eq", ("A", "B"), ("Y",), "", {"01": 35.0, "10": 40.0})
    with pytest.raises(BlockError, match="efi_nand2_eq: no Liberty leakage for state 00"):
        standby.check_liberty(parsed(), CORNERS, plans(), cells)


def test_an_inserted_master_without_liberty_is_refused():
    cells = liberty_cells()
    del cells["ss"]["sg13g2_inv_1"]
    with pytest.raises(BlockError, match="no Liberty cell sg13g2_inv_1 at ss"):
        standby.check_liberty(parsed(), CORNERS, plans(), cells)


# table

def fills():
    return {(set_name, corner): 1000.0 for set_name in standby.SETS for corner in CORNERS}


def test_inserted_instances_follow_the_plan_with_a_tie_for_each_level():
    items = standby.inserted([*spare_plan("efi_tiehi_1", "efi_tielo_1", "efi_inv_1")[:2],
                              Record("spare", "efi_nand2_eq", "spare_efi_nand2_eq", levels=(("A", "0"), ("B", "1")))])
    assert [(item.name, item.master, item.state, item.spare) for item in items] == [
        ("spare_efi_tiehi_1", "efi_tiehi_1", "1", "spare_efi_tiehi_1"),
        ("spare_efi_tielo_1", "efi_tielo_1", "0", "spare_efi_tielo_1"),
        ("spare_efi_nand2_eq", "efi_nand2_eq", "01", "spare_efi_nand2_eq"),
        ("spare_efi_nand2_eq_tiehi", "efi_tiehi_1", "1", "spare_efi_nand2_eq"),
        ("spare_efi_nand2_eq_tielo", "efi_tielo_1", "0", "spare_efi_nand2_eq")]


def test_summary_rows_are_the_sums_of_the_instance_rows():
    table = standby.rows(parsed(), CORNERS, plans(), RECOMMENDED, fills())
    efidle_tt = [line for line in table if line[:2] == ["efidle", "tt"]]
    instances = {line[2]: line[-1] for line in efidle_tt if line[2] not in standby.SUMMARIES}
    summaries = {line[2]: line[3:] for line in efidle_tt if line[2] in standby.SUMMARIES}
    assert instances == pytest.approx(EFIDLE_TT)
    assert summaries == {
        standby.RECOMMENDED: ["spare_efi_nand2_min", "efi_nand2_min", "00", pytest.approx(2.81119 + 1.91633)],
        standby.SPARES: ["", "", "", pytest.approx(sum(EFIDLE_TT.values()))],
        standby.FILL: ["", "", "", 1000.0],
        standby.CLOCK: ["", "", "", pytest.approx(466238.6)],
        standby.BLOCK: ["", "", "", pytest.approx(474891.6)],
    }
    # a plan without a cluster has no cluster row
    assert len(table) == 2 * 2 * (len(EFIDLE_TT) + len(standby.SUMMARIES) - 1)


def test_the_recommended_row_of_the_kit_set_is_its_counterpart_with_its_ties():
    table = standby.rows(parsed(), CORNERS, plans(), RECOMMENDED, fills())
    found = [line for line in table if line[:3] == ["kit", "ss", standby.RECOMMENDED]]
    assert found == [["kit", "ss", standby.RECOMMENDED, "spare_efi_nand2_min", "sg13g2_nand2_1", "00",
                      pytest.approx(45.5462 + 12.6011)]]


def test_a_recommended_spare_outside_the_plan_is_refused():
    with pytest.raises(BlockError, match="the efidle spare plan has no spare spare_efi_nand2_nokit"):
        standby.rows(parsed(), CORNERS, plans(), "spare_efi_nand2_nokit", fills())


def test_rows_are_picked_by_name_not_by_position():
    first, second = row("tt", "spare_efi_nand2_eq"), row("tt", "spare_efi_tielo_1")
    sequential = "Sequential           8.867730e-05 8.693049e-07 3.722981e-09 8.955033e-05  71.7%"
    clock = "Clock                2.177418e-05 9.064282e-06 4.662386e-07 3.130470e-05  25.1%"
    text = standby_output("tt")
    for old, new in ((first, "@first"), (second, first), ("@first", second),
                     (sequential, "@sequential"), (clock, sequential), ("@sequential", clock)):
        assert text.count(old) >= 1
        text = text.replace(old, new, 1)
    assert text != standby_output("tt")
    expected = standby.rows(parsed(), CORNERS, plans(), RECOMMENDED, fills())
    assert standby.rows(parsed(tt=text), CORNERS, plans(), RECOMMENDED, fills()) == expected


def test_fill_leakage_counts_the_cells_without_signal_pins():
    masters = {"sg13g2_decap_8": 3, "sg13g2_fill_1": 2, "sg13g2_nand2_1": 5}
    pinned = {"sg13g2_decap_8": False, "sg13g2_fill_1": False, "sg13g2_nand2_1": True}
    cells = {"sg13g2_decap_8": Cell("sg13g2_decap_8", (), (), "", {"": 791.0}),
             "sg13g2_fill_1": Cell("sg13g2_fill_1", (), (), "", {"": 0.5})}
    assert standby.fill_leakage(masters, pinned, cells) == pytest.approx(3 * 791.0 + 2 * 0.5)
    del cells["sg13g2_fill_1"]
    with pytest.raises(BlockError, match="no Liberty cell sg13g2_fill_1 for the fill and decap cells"):
        standby.fill_leakage(masters, pinned, cells)


def test_table_reads_back_as_written(tmp_path):
    table = standby.rows(parsed(), CORNERS, plans(), RECOMMENDED, fills())
    path = tmp_path / "standby.csv"
    path.write_text(standby.text(table, "test run"))
    found, note = standby.read(path)
    assert note == "test run"
    assert len(found) == len(table)
    for set_name, corner, item, spare, master, state, value in table:
        assert found[(set_name, corner, item)] == standby.Row(spare, master, state, pytest.approx(value, rel=1e-5))
    assert found[("kit", "tt", "spare_efi_nand2_lng")].state == "00"


@pytest.mark.parametrize("text, words", [
    ("", "the header must be"),
    ("set,corner,item,spare,master,leakage_pW\n", "the header must be"),
    ("set,corner,item,spare,master,state,leakage_pW\n", "no rows"),
    ("set,corner,item,spare,master,state,leakage_pW\nefidle,tt,block,,,,lots\n", "'lots' is not a number"),
    ("set,corner,item,spare,master,state,leakage_pW\nefidle,tt,block,,,\n", "6 fields, 7 expected"),
    ("set,corner,item,spare,master,state,leakage_pW\nefidle,tt,block,,,,nan\n", "cannot take row"),
    ("set,corner,item,spare,master,state,leakage_pW\nnokit,tt,block,,,,1.5\n", "cannot take row"),
    ("set,corner,item,spare,master,state,leakage_pW\nefidle,tt,block,,,,1.5\nefidle,tt,block,,,,2\n",
     "cannot take row"),
])
def test_a_garbled_table_is_refused(tmp_path, text, words):
    path = tmp_path / "standby.csv"
    path.write_text("# test run\n" + text)
    with pytest.raises(BlockError, match=words):
        standby.read(path)


def test_a_table_that_is_not_utf8_is_refused_with_its_name(tmp_path):
    path = tmp_path / "standby.csv"
    path.write_bytes(b"# test run\nset,corner,item,spare,master,state,leakage_pW\nefidle,tt,block,,,,\xff\xfe1.5\n")
    with pytest.raises(BlockError, match=rf"{path}: not UTF-8 text"):
        standby.read(path)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(BlockError, match="standby.csv: missing"):
        standby.read(tmp_path / "standby.csv")


# an antenna's input held by nothing

def antenna(low, high, default):
    return Cell("efi_ant_1", ("A",), (), "", {"0": low, "1": high}, default)


@pytest.mark.parametrize("low, high", [(0.0, 101.971), (101.971, 0.0)])
def test_a_state_of_no_leakage_leaves_its_duty_to_the_cell_default(low, high):
    assert standby.unheld_leakage(antenna(low, high, 50.9855)) == pytest.approx(76.478, abs=1e-3)


@pytest.mark.parametrize("low, high", [(4.32, 4.32002), (4.32002, 4.32), (3.0, 5.0), (5.0, 3.0)])
def test_states_that_all_leak_are_charged_their_mean(low, high):
    assert standby.unheld_leakage(antenna(low, high, 100.0)) == pytest.approx((low + high) / 2, rel=1e-9)


def test_without_a_cell_default_a_state_of_no_leakage_costs_nothing():
    assert standby.unheld_leakage(antenna(0.0, 731.248, None)) == pytest.approx(365.624, rel=1e-9)


def test_a_cell_without_states_is_charged_its_one_figure():
    assert standby.unheld_leakage(Cell("sg13g2_fill_1", (), (), "", {"": 0.5})) == 0.5


# cluster

CLUSTER = "spare_efi_spare_c"
CLUSTER_LEVELS = (("A", "1"), ("B", "0"), ("A2", "1"))
KIT_CLUSTER_PW = {"spare_efi_spare_c_tiehi": 58.0, "spare_efi_spare_c_tielo": 57.0, "spare_efi_spare_c_Y": 43.0,
                  "spare_efi_spare_c_Y2": 82.0}


def cluster_plans(clusters=1):
    efidle = [*spare_plan("efi_tiehi_1", "efi_tielo_1", "efi_inv_1")[:2],
              Record("spare", "efi_nand2_min", RECOMMENDED, levels=(("A", "0"), ("B", "0"))),
              *(Record("cluster", "efi_spare_c", CLUSTER + "_2" * index, levels=CLUSTER_LEVELS,
                       joins=(("A", "L_HI"), ("B", "L_LO"), ("A2", "L_HI"))) for index in range(clusters))]
    kit = [*spare_plan("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1")[:2],
           Record("spare", "sg13g2_nand2_1", RECOMMENDED, levels=(("A", "0"), ("B", "0"))),
           Record("tie", "sg13g2_tiehi", f"{CLUSTER}_tiehi", pin="L_HI", level="1"),
           Record("tie", "sg13g2_tielo", f"{CLUSTER}_tielo", pin="L_LO", level="0"),
           Record("spare", "sg13g2_nand2_1", f"{CLUSTER}_Y", levels=(("A", "1"), ("B", "0")), group=CLUSTER),
           Record("spare", "sg13g2_inv_1", f"{CLUSTER}_Y2", levels=(("A", "1"),), group=CLUSTER)]
    return {"efidle": efidle, "kit": kit}


def cluster_report(plans, cluster_pw=12.0, kit_pw=KIT_CLUSTER_PW):
    """A report of both sets at both corners, every instance at 1 pW but the clusters'."""
    found = standby.Report()
    for set_name in standby.SETS:
        for corner in CORNERS:
            shown = {item.name: 1.0 for item in standby.inserted(plans[set_name])}
            shown.update({name: value for name, value in kit_pw.items() if name in shown})
            shown.update({name: cluster_pw for name in shown if name.startswith(CLUSTER) and set_name == "efidle"})
            found.instances[(set_name, corner)] = shown
            found.groups[(set_name, corner)] = {"Clock": 100.0}
            found.totals[(set_name, corner)] = 1000.0
    return found


def test_a_kit_cluster_serves_its_cluster_without_ties_of_its_own():
    items = standby.inserted(cluster_plans()["kit"])
    assert [(item.name, item.master, item.state, item.spare) for item in items[-4:]] == [
        (f"{CLUSTER}_tiehi", "sg13g2_tiehi", "1", CLUSTER), (f"{CLUSTER}_tielo", "sg13g2_tielo", "0", CLUSTER),
        (f"{CLUSTER}_Y", "sg13g2_nand2_1", "10", CLUSTER), (f"{CLUSTER}_Y2", "sg13g2_inv_1", "1", CLUSTER)]
    assert len(items) == 2 + 2 + 4


def test_an_efidle_cluster_is_one_instance_in_its_state():
    items = standby.inserted(cluster_plans()["efidle"])
    assert [(item.name, item.master, item.state, item.spare) for item in items if item.spare == CLUSTER] == [
        (CLUSTER, "efi_spare_c", "101", CLUSTER)]


def test_cluster_rows_set_the_cell_beside_the_sum_of_the_kit_cluster():
    plans = cluster_plans()
    table = standby.rows(cluster_report(plans), CORNERS, plans, RECOMMENDED, fills())
    found = {(line[0], line[1]): line[3:] for line in table if line[2] == standby.CLUSTER}
    assert found[("efidle", "ss")] == [CLUSTER, "efi_spare_c", "101", 12.0]
    assert found[("kit", "tt")] == [CLUSTER, "sg13g2_tiehi+sg13g2_tielo+sg13g2_nand2_1+sg13g2_inv_1", "101",
                                    pytest.approx(sum(KIT_CLUSTER_PW.values()))]
    assert len(found) == 4


def test_a_plan_without_a_cluster_has_no_cluster_row():
    table = standby.rows(parsed(), CORNERS, plans(), RECOMMENDED, fills())
    assert not [line for line in table if line[2] == standby.CLUSTER]


def test_two_clusters_are_refused():
    plans = cluster_plans(clusters=2)
    with pytest.raises(BlockError, match="the efidle spare plan holds 2 clusters"):
        standby.rows(cluster_report(plans), CORNERS, plans, RECOMMENDED, fills())


def test_a_kit_plan_without_the_cluster_is_refused():
    plans = cluster_plans()
    plans["kit"] = plans["kit"][:3]
    with pytest.raises(BlockError, match=f"the kit spare plan has no instance of the cluster {CLUSTER}"):
        standby.rows(cluster_report(plans), CORNERS, plans, RECOMMENDED, fills())


@pytest.mark.parametrize("shown_state, passes", [("101", True), ("000", False), ("111", False)])
def test_a_cluster_charged_outside_its_joined_state_is_refused(shown_state, passes):
    # OpenSTA charges the cluster its joined state only where it carries the tie pins' constants to its inputs
    plans = cluster_plans()
    cluster = spare_plan_cells(CASES / "spare_cluster.lib")["efi_spare_c"]
    cells = {item.master: Cell(item.master, (), (), "", {"": 1.0})
             for set_name in standby.SETS for item in standby.inserted(plans[set_name])}
    cells = {corner: {**cells, "efi_spare_c": cluster} for corner in CORNERS}
    found = cluster_report(plans, cluster.leakage[shown_state], {})
    if passes:
        standby.check_liberty(found, CORNERS, plans, cells)
    else:
        with pytest.raises(BlockError, match=rf"OpenSTA charges {CLUSTER} \(efi_spare_c\) .* in state 101"):
            standby.check_liberty(found, CORNERS, plans, cells)
