import os
import shutil
import subprocess
from pathlib import Path

import pytest

from efidle import liberty
from efidle.block import CORNERS, LIBRARIES, SPARES_TCL, BlockError, flow, kit_libraries, platform_folder, standby
from efidle.block import __main__ as block_main
from efidle.block import plan as spare_plan
from efidle.block.plan import Record
from test_spares import cluster_views

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = CASES / "standby_build.tcl"
NETLIST = CASES / "standby_top.v"
EFIDLE = [Record("tie", "efi_tiehi_1", "spare_efi_tiehi_1", pin="L_HI", level="1"),
          Record("tie", "efi_tielo_1", "spare_efi_tielo_1", pin="L_LO", level="0"),
          Record("spare", "efi_nand2_min", "spare_efi_nand2_min", levels=(("A", "0"), ("B", "0")))]
KIT = [Record("tie", "sg13g2_tiehi", "spare_efi_tiehi_1", pin="L_HI", level="1"),
       Record("tie", "sg13g2_tielo", "spare_efi_tielo_1", pin="L_LO", level="0"),
       Record("spare", "sg13g2_nand2_1", "spare_efi_nand2_min", levels=(("A", "0"), ("B", "0")))]

# masters with cell_leakage_power alone, which a two-corner OpenSTA charged at the typical value at ss
SINGLE_FIGURE = ("sg13g2_tiehi", "sg13g2_decap_4")


def cell_leakage(corner, name):
    """cell_leakage_power of a kit cell in pW, with whether the cell has leakage_power groups."""
    top = liberty.read(kit_libraries()[corner])
    cell = top.one("cell", name)
    return cell.number("cell_leakage_power") * liberty.leakage_scale(top), bool(cell.all("leakage_power"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert shutil.which("openroad"), "openroad is not on PATH"
    work = tmp_path_factory.mktemp("corners")
    plan_path, kit_path, odb, sdc = work / "spares.plan", work / "kit.plan", work / "top.odb", work / "top.sdc"
    plan_path.write_text(spare_plan.text(EFIDLE, "corner test"))
    kit_path.write_text(spare_plan.text(KIT, "corner test"))
    # the design has a clock, because without one OpenSTA reports zero power once an instance is destroyed
    sdc.write_text("create_clock -name clk -period 5 [get_ports clk]\n")
    env = {name: value for name, value in os.environ.items() if not name.startswith(("SPARE_", "BUILD_"))}
    env.update(BUILD_KIT=str(platform_folder()), BUILD_LIBRARY=str(ROOT), BUILD_NETLIST=str(NETLIST),
               BUILD_SPARES_TCL=str(SPARES_TCL), BUILD_ODB=str(odb), SPARE_PLAN=str(plan_path))
    done = subprocess.run(["openroad", "-exit", "-no_init", str(BUILD)], cwd=work, env=env, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0 and odb.is_file(), done.stdout + done.stderr
    return work, kit_path, odb, sdc


@pytest.fixture(scope="module")
def measured(built):
    work, kit_path, odb, sdc = built
    # the case's one decap is of the kit's fill set
    table, instances, blocks = block_main.measure(work, {"efidle": EFIDLE, "kit": KIT}, kit_path, "kit", odb=odb,
                                                  sdc=sdc)
    rows = {(set_name, corner, item): value for set_name, corner, item, *_, value in table}
    return rows, instances, blocks


@pytest.mark.parametrize("name", SINGLE_FIGURE)
def test_the_case_holds_masters_whose_one_figure_differs_between_corners(name):
    typical, groups = cell_leakage("tt", name)
    slow, _ = cell_leakage("ss", name)
    assert not groups
    assert abs(slow - typical) > 0.2 * typical


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_charges_a_tie_without_leakage_groups_its_own_figure(measured, corner):
    rows, _, _ = measured
    expected, _ = cell_leakage(corner, "sg13g2_tiehi")
    assert rows[("kit", corner, "spare_efi_tiehi_1")] == pytest.approx(expected, rel=0.001)


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_charges_a_decap_its_own_figure(measured, corner):
    rows, _, _ = measured
    expected, _ = cell_leakage(corner, "sg13g2_decap_4")
    for set_name in standby.SETS:
        assert rows[(set_name, corner, standby.FILL)] == pytest.approx(expected, rel=0.001)
        assert rows[(set_name, corner, standby.CLOCK)] >= expected * 0.999


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_charges_the_fill_set_its_own_figure(measured, corner):
    _, _, blocks = measured
    expected, _ = cell_leakage(corner, "sg13g2_decap_4")
    assert blocks[corner].fillers_pw == pytest.approx(expected, rel=0.001)
    assert blocks[corner].liberty_pw == pytest.approx(expected, rel=1e-9)
    assert blocks[corner].counts == {"sg13g2_fill_1": 0, "sg13g2_fill_2": 0, "sg13g2_decap_4": 1,
                                     "sg13g2_decap_8": 0}


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_charges_efidle_spares_their_state_at_that_corner(measured, corner):
    rows, _, _ = measured
    cells = spare_plan.read_cells(LIBRARIES[corner], ["efi_nand2_min", "efi_tielo_1"])
    expected = cells["efi_nand2_min"].leakage["00"] + cells["efi_tielo_1"].leakage[""]
    assert rows[("efidle", corner, standby.RECOMMENDED)] == pytest.approx(expected, rel=0.001)


def test_the_constants_of_the_design_are_counted_with_the_pins_they_hold(measured):
    _, instances, _ = measured
    held = {name: count for name, count in instances.items() if name.startswith(f"{flow.HELD}:")}
    assert held == {f"{flow.HELD}:sg13g2_tiehi:sg13g2_dfrbpq_1:RESET_B": 1,
                    f"{flow.HELD}:sg13g2_tiehi:sg13g2_nand2_1:B": 1}


def test_the_case_measured_as_the_efidle_filled_run_is_refused(built, tmp_path):
    _, kit_path, odb, sdc = built
    with pytest.raises(BlockError, match="the efidle-filled block holds sg13g2_decap_4 at tt, which is not among "
                                         "its fill cells"):
        block_main.measure(tmp_path, {"efidle": EFIDLE, "kit": KIT}, kit_path, "efidle", odb=odb, sdc=sdc)
    assert "standby: fillers efidle tt" in (tmp_path / "standby_tt.out").read_text()


def test_a_missing_openroad_stops_the_standby_step(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="standby: cannot run openroad"):
        block_main.measure(tmp_path, {"efidle": EFIDLE, "kit": KIT}, tmp_path / "kit.plan", "kit",
                           odb=tmp_path / "top.odb", sdc=tmp_path / "top.sdc")


def test_a_failed_corner_run_stops_the_standby_step_with_its_corner(tmp_path):
    with pytest.raises(BlockError, match=r"standby: openroad failed at tt with exit status \d+; the end of "
                                         rf"{tmp_path}/standby_tt.out"):
        block_main.measure(tmp_path, {"efidle": EFIDLE, "kit": KIT}, tmp_path / "kit.plan", "kit",
                           odb=tmp_path / "none.odb", sdc=tmp_path / "none.sdc")


# cluster

CLUSTER = Record("cluster", "efi_spare_c", "spare_efi_spare_c", levels=(("A", "1"), ("B", "0"), ("A2", "1")),
                 joins=(("A", "L_HI"), ("B", "L_LO"), ("A2", "L_HI")))


@pytest.fixture(scope="module")
def cluster_measured(tmp_path_factory):
    assert shutil.which("openroad"), "openroad is not on PATH"
    work = tmp_path_factory.mktemp("cluster")
    views = cluster_views(work / "views")
    typical = [kit_libraries()["tt"], views / "lib" / LIBRARIES["tt"].name]
    cells = spare_plan.read_libraries(typical[1:])
    records = {"efidle": [*EFIDLE, CLUSTER]}
    records["kit"] = spare_plan.kit_plan(records["efidle"], cells,
                                         spare_plan.read_cells(typical[0], spare_plan.kit_names(records["efidle"])))
    plan_path, kit_path, odb, sdc = work / "spares.plan", work / "kit.plan", work / "top.odb", work / "top.sdc"
    plan_path.write_text(spare_plan.text(records["efidle"], "cluster test"))
    kit_path.write_text(spare_plan.text(records["kit"], "cluster test"))
    sdc.write_text("create_clock -name clk -period 5 [get_ports clk]\n")
    env = {name: value for name, value in os.environ.items() if not name.startswith(("SPARE_", "BUILD_"))}
    env.update(BUILD_KIT=str(platform_folder()), BUILD_LIBRARY=str(views), BUILD_NETLIST=str(NETLIST),
               BUILD_SPARES_TCL=str(SPARES_TCL), BUILD_ODB=str(odb), SPARE_PLAN=str(plan_path))
    done = subprocess.run(["openroad", "-exit", "-no_init", str(BUILD)], cwd=work, env=env, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0 and odb.is_file(), done.stdout + done.stderr

    output, status = block_main.standby_runs(work, odb, sdc, kit_path, {"tt": typical}, "kit")["tt"]
    text = output.read_text()
    assert status == 0, text
    found = standby.parse(text, str(output), "tt", "kit")
    standby.check(found, ("tt",), records, {"tt": block_main.library_cells(typical)})
    names = sorted({item.master for set_name in standby.SETS for item in standby.inserted(records[set_name])})
    liberty_cells = {"tt": spare_plan.read_libraries(typical, names)}
    return found, records, liberty_cells


def test_the_cluster_is_charged_the_state_its_tie_pins_hold(cluster_measured):
    found, records, cells = cluster_measured
    expected = cells["tt"]["efi_spare_c"].leakage["101"]
    assert found.instances[("efidle", "tt")]["spare_efi_spare_c"] == pytest.approx(expected, rel=0.001)
    assert all(abs(found.instances[("efidle", "tt")]["spare_efi_spare_c"] - value) > 0.01 * value
               for label, value in cells["tt"]["efi_spare_c"].leakage.items() if label != "101")
    standby.check_liberty(found, ("tt",), records, cells)


def test_the_kit_cluster_row_is_the_sum_of_its_four_instances(cluster_measured):
    found, records, _ = cluster_measured
    fills = {(set_name, "tt"): 0.0 for set_name in standby.SETS}
    table = standby.rows(found, ("tt",), records, "spare_efi_nand2_min", fills)
    rows = {line[0]: line[3:] for line in table if line[2] == standby.CLUSTER}
    shown = found.instances[("kit", "tt")]
    members = ["spare_efi_spare_c_tiehi", "spare_efi_spare_c_tielo", "spare_efi_spare_c_Y", "spare_efi_spare_c_Y2"]
    assert rows["kit"] == ["spare_efi_spare_c", "sg13g2_tiehi+sg13g2_tielo+sg13g2_nand2_1+sg13g2_inv_1", "101",
                           pytest.approx(sum(shown[name] for name in members))]
    assert rows["efidle"][:3] == ["spare_efi_spare_c", "efi_spare_c", "101"]
