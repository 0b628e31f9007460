from pathlib import Path

import pytest

from efidle.block import BlockError, standby
from efidle.block.plan import Record

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = CASES / "block_standby.out"
CORNERS = ("tt", "ss")
NAND2S = ("efi_nand2_eq", "efi_nand2_lng", "efi_nand2_min")
MASTERS = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_decap_8",
           "sg13g2_fill_1", "efi_tiehi_1", "efi_tielo_1", "efi_inv_1", *NAND2S}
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


def libraries():
    return {corner: set(MASTERS) for corner in CORNERS}


def standby_output():
    return OUTPUT.read_text()


def edited(old, new):
    text = standby_output()
    assert old in text, f"{old!r} is not in {OUTPUT.name}"
    return text.replace(old, new, 1)


def without(start, end=None):
    """The fixture less its lines from the marker start up to the marker end, or to the end of the file."""
    lines = standby_output().splitlines()
    first = lines.index(start)
    last = lines.index(end, first) if end else len(lines)
    return "\n".join(lines[:first] + lines[last:]) + "\n"


def row(name, section="standby: instances efidle tt"):
    """The line of an instance in the given instance report."""
    lines = standby_output().splitlines()
    start = lines.index(section)
    return next(line for line in lines[start:] if line.endswith(f" {name}"))


# parse

def test_totals_are_the_leakage_column_in_pw():
    found = standby.parse(standby_output())
    assert found.totals == pytest.approx({("efidle", "tt"): 474891.6, ("efidle", "ss"): 502994.6,
                                          ("kit", "tt"): 475317.3, ("kit", "ss"): 503417.4})


def test_instance_rows_are_the_leakage_column_in_pw():
    found = standby.parse(standby_output())
    assert found.instances[("efidle", "tt")] == pytest.approx(EFIDLE_TT)
    assert found.instances[("kit", "ss")]["spare_efi_inv_1"] == pytest.approx(135.288)


def test_master_lists_are_read_by_set():
    found = standby.parse(standby_output())
    assert found.masters["efidle"]["efi_tielo_1"] == 5
    assert found.masters["kit"]["sg13g2_tielo"] == 5 and found.masters["kit"]["efi_tiehi_1"] == 8
    assert "efi_inv_1" not in found.masters["kit"]


@pytest.mark.parametrize("old, new, words", [
    ("Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%",
     "Total                1.125345e-04 1.193474e-05 n/a 1.249441e-04 100.0%", "cannot read the Total row"),
    ("Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%",
     "Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%\n"
     "Total                1.125345e-04 1.193474e-05 4.748916e-07 1.249441e-04 100.0%",
     "a second Total row of efidle at tt"),
    (" 5.238746e-08 0.000000e+00 3.522040e-11 5.242268e-08 spare_efi_nand2_eq",
     " 5.238746e-08 0.000000e+00 3.522040e-11 spare_efi_nand2_eq", "cannot read the instance row"),
    ("standby: report kit tt", "standby: report nokit tt", "unknown set nokit"),
    ("standby: instances efidle tt", "standby: instances efidle tt\nstandby: master efi_inv_1 1",
     "a master outside the master list"),
    ("standby: masters kit", "standby: instances efidle tt", "a second instance report of efidle at tt"),
])
def test_garbled_output_is_refused_with_its_line(old, new, words):
    with pytest.raises(BlockError, match=rf"standby:\d+: {words}"):
        standby.parse(edited(old, new))


@pytest.mark.parametrize("old, new", [
    pytest.param("standby: masters kit", "standby: masters nokit",
                 id="unknown set of a master list"),
    pytest.param("standby: master sg13g2_decap_8 577", "standby: master sg13g2_decap_8 many",
                 id="garbled master line"),
    pytest.param("standby: master sg13g2_fill_1 28", "standby: master sg13g2_fill_1 28\n"
                 "standby: master sg13g2_fill_1 3",
                 id="master listed twice"),
    pytest.param("standby: masters kit", "standby: masters efidle",
                 id="second master list of a set"),
    pytest.param(" 2.677268e-08 0.000000e+00 2.509320e-11 2.679777e-08 spare_efi_inv_1",
                 " 2.677268e-08 0.000000e+00 2.509320e-11 2.679777e-08 spare_efi_inv_1\n"
                 " 2.677268e-08 0.000000e+00 9.509320e-11 2.679777e-08 spare_efi_inv_1",
                 id="instance shown twice"),
])
def test_a_master_or_instance_line_out_of_place_is_refused(old, new):
    with pytest.raises(BlockError):
        standby.parse(edited(old, new))


# check

def test_fixture_passes_the_check():
    standby.check(standby.parse(standby_output()), CORNERS, plans(), libraries())


@pytest.mark.parametrize("start, end, words", [
    ("standby: report kit ss", "standby: instances kit ss", "no Total row of the kit spares at ss"),
    ("standby: instances efidle ss", "standby: masters efidle", "no instance report of the efidle spares at ss"),
    ("standby: masters kit", None, "no master list of the kit spares"),
])
def test_a_missing_section_is_refused(start, end, words):
    found = standby.parse(without(start, end))
    with pytest.raises(BlockError, match=words):
        standby.check(found, CORNERS, plans(), libraries())


def test_a_spare_missing_from_the_instance_report_is_refused():
    found = standby.parse(edited(row("spare_efi_nand2_min_tielo", "standby: instances kit ss") + "\n", ""))
    with pytest.raises(BlockError, match="instance report of the kit spares at ss lacks spare_efi_nand2_min_tielo"):
        standby.check(found, CORNERS, plans(), libraries())


def test_a_placed_master_without_liberty_stops_the_block_step():
    # OpenSTA charges such a master nothing and warns of nothing, so the block total would read low
    found = standby.parse(standby_output())
    cells = libraries()
    cells["ss"].discard("sg13g2_decap_8")
    with pytest.raises(BlockError, match="placed masters with no Liberty cell at ss: sg13g2_decap_8"):
        standby.check(found, CORNERS, plans(), cells)


def test_a_spare_instance_outside_the_plan_is_refused():
    found = standby.parse(edited(row("spare_efi_inv_1"),
                                 row("spare_efi_inv_1") + "\n 0.000000e+00 0.000000e+00 1.916330e-12 1.916330e-12 "
                                                          "spare_efi_inv_1_tiehi"))
    with pytest.raises(BlockError):
        standby.check(found, CORNERS, plans(), libraries())


# table

def test_inserted_instances_follow_the_plan_with_a_tie_for_each_level():
    items = standby.inserted([*spare_plan("efi_tiehi_1", "efi_tielo_1", "efi_inv_1")[:2],
                              Record("spare", "efi_nand2_eq", "spare_efi_nand2_eq", levels=(("A", "0"), ("B", "1")))])
    assert [(item.name, item.master, item.state, item.spare) for item in items] == [
        ("spare_efi_tiehi_1", "efi_tiehi_1", "1", "spare_efi_tiehi_1"),
        ("spare_efi_tielo_1", "efi_tielo_1", "0", "spare_efi_tielo_1"),
        ("spare_efi_nand2_eq", "efi_nand2_eq", "01", "spare_efi_nand2_eq"),
        ("spare_efi_nand2_eq_tiehi", "efi_tiehi_1", "1", "spare_efi_nand2_eq"),
        ("spare_efi_nand2_eq_tielo", "efi_tielo_1", "0", "spare_efi_nand2_eq")]


def test_spares_total_is_the_sum_of_the_instance_rows():
    table = standby.rows(standby.parse(standby_output()), CORNERS, plans())
    efidle_tt = [line for line in table if line[:2] == ["efidle", "tt"]]
    instances = {line[2]: line[-1] for line in efidle_tt[:-2]}
    assert instances == pytest.approx(EFIDLE_TT)
    assert efidle_tt[-2][2:] == ["spares", "", "", "", pytest.approx(sum(EFIDLE_TT.values()))]
    assert efidle_tt[-1][2:] == ["block", "", "", "", pytest.approx(474891.6)]
    assert len(table) == 2 * 2 * (len(EFIDLE_TT) + 2)


def test_rows_are_picked_by_name_not_by_position():
    first, second = row("spare_efi_nand2_eq"), row("spare_efi_tielo_1")
    sequential = "Sequential           8.867730e-05 8.693049e-07 3.722981e-09 8.955033e-05  71.7%"
    clock = "Clock                2.177418e-05 9.064282e-06 4.662386e-07 3.130470e-05  25.1%"
    text = standby_output()
    for old, new in ((first, "@first"), (second, first), ("@first", second),
                     (sequential, "@sequential"), (clock, sequential), ("@sequential", clock)):
        assert text.count(old) >= 1
        text = text.replace(old, new, 1)
    assert text != standby_output()
    expected = standby.rows(standby.parse(standby_output()), CORNERS, plans())
    assert standby.rows(standby.parse(text), CORNERS, plans()) == expected


def test_table_reads_back_as_written(tmp_path):
    table = standby.rows(standby.parse(standby_output()), CORNERS, plans())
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


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(BlockError, match="standby.csv: missing"):
        standby.read(tmp_path / "standby.csv")
