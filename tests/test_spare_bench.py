import re
import shutil
from pathlib import Path

import pytest

from efidle import spice, sparecluster
from efidle.corners import read_corners
from efidle.sparecluster import ClusterError
from efidle.tech import read_toml

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spare_bench"
CELLS = ROOT / "cells"
SCHEMATIC = CELLS / "efi_spare_c" / "efi_spare_c.spice"
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "efidle.toml"
CORNERS = {corner.name: corner for corner in read_corners(CONFIG)}
TAGS = ("000", "001", "010", "011", "100", "101", "110", "111")
FIGURES = ([f"{name}_pw_{tag}" for name in ("cluster", "parts", "kit") for tag in TAGS]
           + ["cluster_least_pw", "cluster_worst_pw", "kit_least_pw", "kit_worst_pw", "kit_ratio", "parts_dev_pct"])


def row_max(name):
    rows = [row for row in read_toml(CONFIG).get("spec", []) if row.get("name") == name]
    assert len(rows) == 1, f"{CONFIG} holds {len(rows)} [[spec]] rows {name}"
    return rows[0]["max"]


def header(tmp_path, corner):
    path = tmp_path / f"header_{corner.name}.spice"
    path.write_text("\n".join(spice.header(corner, [])) + "\n")
    return path


def environment(tmp_path, netlist=SCHEMATIC, corner="tt"):
    return {"SIGNOFF_HEADER": str(header(tmp_path, CORNERS[corner])), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": f"{CORNERS[corner].vdd:g}"}


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# selection

def test_greatest_ratio_is_found_in_either_order():
    cluster = {"000": 2.0, "001": 3.0}
    kit = {"000": 10.0, "001": 5.0}
    assert sparecluster.greatest_ratio(cluster, kit) == ("001", pytest.approx(0.6))
    cluster = {"001": 3.0, "000": 2.0}
    kit = {"001": 5.0, "000": 10.0}
    assert sparecluster.greatest_ratio(cluster, kit) == ("001", pytest.approx(0.6))


def test_greatest_ratio_is_not_the_greatest_power():
    cluster = {"000": 4.0, "001": 3.0}
    kit = {"000": 40.0, "001": 5.0}
    assert sparecluster.greatest_ratio(cluster, kit)[0] == "001"


def test_greatest_deviation_takes_the_larger_distance_either_way():
    parts = {"000": 10.0, "001": 10.0}
    assert sparecluster.greatest_deviation({"000": 9.7, "001": 10.2}, parts) == ("000", pytest.approx(3.0))
    assert sparecluster.greatest_deviation({"001": 10.2, "000": 9.7}, parts) == ("000", pytest.approx(3.0))
    assert sparecluster.greatest_deviation({"000": 9.8, "001": 10.3}, parts) == ("001", pytest.approx(3.0))
    assert sparecluster.greatest_deviation({"001": 10.3, "000": 9.8}, parts) == ("001", pytest.approx(3.0))


def test_deviation_is_over_the_sum_of_the_parts():
    assert sparecluster.greatest_deviation({"000": 12.0}, {"000": 10.0})[1] == pytest.approx(20.0)


def test_least_and_worst_in_either_order():
    assert sparecluster.least({"000": 2.0, "001": 1.0}) == ("001", 1.0)
    assert sparecluster.least({"001": 1.0, "000": 2.0}) == ("001", 1.0)
    assert sparecluster.worst({"000": 2.0, "001": 1.0}) == ("000", 2.0)
    assert sparecluster.worst({"001": 1.0, "000": 2.0}) == ("000", 2.0)


def test_states_that_differ_are_refused():
    with pytest.raises(ClusterError, match="has the states 000, not 000 001"):
        sparecluster.greatest_ratio({"000": 1.0, "001": 1.0}, {"000": 1.0})


def test_a_power_not_above_zero_is_refused():
    with pytest.raises(ClusterError, match="state 001"):
        sparecluster.greatest_deviation({"000": 1.0, "001": 1.0}, {"000": 1.0, "001": 0.0})


def test_no_state_is_refused():
    with pytest.raises(ClusterError, match="no state"):
        sparecluster.worst({})


def test_a_supply_that_takes_power_back_is_refused():
    names = [f"{name}_{tag}" for tag in TAGS for name in ("cluster", "kit")]
    names += [f"parts_{tag}_{group}" for tag in TAGS for group in sparecluster.PARTS]
    values = {name: -1e-11 for name in names} | {"kit_101": 1e-12}
    with pytest.raises(ClusterError, match="kit_101 delivers"):
        sparecluster.powers(values, 1.2)


# the rows' limits

def test_deviation_just_past_the_tolerance_breaks_the_row():
    tolerance = row_max("spare_parts_dev")
    parts = {"000": 10.0, "001": 10.0}
    over = {"000": 10.0, "001": 10.0 * (1 + tolerance / 100 * 1.001)}
    under = {"000": 10.0 * (1 - tolerance / 100 * 0.999), "001": 10.0}
    assert sparecluster.greatest_deviation(over, parts)[1] > tolerance
    assert sparecluster.greatest_deviation(under, parts)[1] < tolerance
    below = {"000": 10.0 * (1 - tolerance / 100 * 1.001), "001": 10.0}
    assert sparecluster.greatest_deviation(below, parts)[1] > tolerance


def test_ratio_just_past_one_breaks_the_row():
    limit = row_max("spare_kit_ratio")
    kit = {"000": 100.0, "001": 200.0}
    assert sparecluster.greatest_ratio({"000": 10.0, "001": 200.0 * 1.001}, kit)[1] > limit
    assert sparecluster.greatest_ratio({"000": 10.0, "001": 200.0 * 0.999}, kit)[1] < limit


# the inverter taken out of a flat netlist

def test_inverter_is_taken_from_a_flat_netlist():
    lines = sparecluster.inverter(CASES / "flat_cluster.spice")
    assert lines[0] == ".subckt efi_spare_c_inverter A2 Y2 VDD VSS"
    assert [line.split()[0] for line in lines[1:-1]] == ["X2", "X6", "X7", "X9"]
    assert lines[1] == ("X2 VSS A2 a_300_20 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u "
                        "l=0.13u")
    assert lines[-1] == ".ends efi_spare_c_inverter"


def flat_copy(tmp_path, change):
    lines = (CASES / "flat_cluster.spice").read_text().splitlines()
    path = tmp_path / "flat.spice"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def before_ends(extra):
    return lambda lines: [*lines[:-1], extra, lines[-1]]


def test_a_device_in_series_with_another_gate_is_taken_too(tmp_path):
    path = flat_copy(tmp_path, lambda lines: [line.replace("X2 VSS A2 a_300_20", "X2 VSS VDD a_300_20")
                                              for line in lines])
    lines = sparecluster.inverter(path)
    assert [line.split()[0] for line in lines[1:-1]] == ["X2", "X6", "X7", "X9"]


def test_an_inner_net_used_outside_the_inverter_is_refused(tmp_path):
    path = flat_copy(tmp_path, before_ends("X12 Y a_300_20 VSS VSS sg13_lv_nmos w=0.15u l=0.13u"))
    with pytest.raises(ClusterError, match="X12, outside the inverter on A2, touches its inner net a_300_20"):
        sparecluster.inverter(path)


def test_an_inverter_device_on_another_port_is_refused(tmp_path):
    path = flat_copy(tmp_path, before_ends("X12 a_300_380 B VDD VDD sg13_lv_pmos w=0.15u l=0.13u"))
    with pytest.raises(ClusterError, match="X12 of the inverter on A2 touches B"):
        sparecluster.inverter(path)


def test_no_device_on_the_gate_is_refused(tmp_path):
    path = flat_copy(tmp_path, lambda lines: [line.replace(" A2 a_", " A a_").replace(" A2 Y2 ", " A Y2 ")
                                              if line.startswith("X") else line for line in lines])
    with pytest.raises(ClusterError, match="no device of efi_spare_c has its gate on A2"):
        sparecluster.inverter(path)


def test_a_resistor_in_the_cell_is_refused(tmp_path):
    path = flat_copy(tmp_path, before_ends("R0 Y2 a_300_380 10"))
    with pytest.raises(ClusterError, match="R0 of efi_spare_c is neither a device nor a capacitor"):
        sparecluster.inverter(path)


def test_an_inverter_that_misses_a_rail_is_refused(tmp_path):
    path = flat_copy(tmp_path, lambda lines: [line.replace("X9 VDD A2 a_300_380 VDD", "X9 Y2 A2 a_300_380 VDD")
                                              for line in lines])
    with pytest.raises(ClusterError, match="no channel of the inverter on A2 reaches VDD"):
        sparecluster.inverter(path)


def test_the_schematic_inverter_holds_its_four_devices():
    lines = sparecluster.inverter(SCHEMATIC)
    assert [line.split()[0] for line in lines[1:-1]] == ["XN2A", "XN2B", "XP2A", "XP2B"]


# refused inputs

def run_main(tmp_path, capsys, netlist=SCHEMATIC, extracted=EXTRACTED, corner="tt"):
    code = sparecluster.main(environment(tmp_path, netlist, corner), extracted)
    out, err = capsys.readouterr()
    return code, out, err


def test_a_missing_netlist_is_refused(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys, tmp_path / "efi_spare_c.spice")
    assert code == 1 and out == ""
    assert "efi_spare_c.spice: missing" in err


def test_a_garbled_netlist_is_refused(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys, CASES / "garbled.spice")
    assert code == 1 and out == ""
    assert "unreadable line in efi_spare_c: XPA w=0.15u" in err


def test_a_netlist_without_the_cell_is_refused(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys, CASES / "other_cell.spice")
    assert code == 1 and out == ""
    assert "no .subckt efi_spare_c" in err


def extracted_copy(tmp_path, leave_out=None, garble=None):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in ("efi_nand2_min", "efi_tielo_1", "efi_tiehi_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_tielo",
                 "sg13g2_tiehi"):
        if cell != leave_out:
            shutil.copy(EXTRACTED / f"{cell}.spice", folder)
    if garble:
        path = folder / f"{garble}.spice"
        text = path.read_text()
        assert "\nX1 " in text
        path.write_text(text.replace("\nX1 ", "\nX1\n", 1))
    return folder


def test_a_missing_part_netlist_is_refused(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys, extracted=extracted_copy(tmp_path, leave_out="efi_tielo_1"))
    assert code == 1 and out == ""
    assert "efi_tielo_1.spice: missing; make extract writes it" in err


def test_a_missing_kit_netlist_is_refused(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys, extracted=extracted_copy(tmp_path, leave_out="sg13g2_tiehi"))
    assert code == 1 and out == ""
    assert "sg13g2_tiehi.spice: missing" in err


def test_a_garbled_part_netlist_is_refused(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys, extracted=extracted_copy(tmp_path, garble="sg13g2_inv_1"))
    assert code == 1 and out == ""
    assert "unreadable line in sg13g2_inv_1: X1" in err


def test_an_unset_environment_is_refused(capsys):
    assert sparecluster.main({"SIGNOFF_VDD": "1.2"}) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR not set" in err


@pytest.mark.parametrize("stand_in, message", [("ngspice_garbling.sh", r"is not a number: 4\.5\.6e-12"),
                                               ("ngspice_failing.sh", "the stand-in stops the run")])
def test_a_failed_or_unread_run_prints_no_figure(tmp_path, capsys, monkeypatch, stand_in, message):
    monkeypatch.setenv("NGSPICE", str(CASES / stand_in))
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert re.search(message, err)


# the bench on the schematic

@pytest.fixture(scope="module")
def schematic_figures(tmp_path_factory):
    work = tmp_path_factory.mktemp("bench")
    corner = CORNERS["tt"]
    return sparecluster.measure(header(work, corner), SCHEMATIC, corner.vdd, work / "run")


def test_the_bench_prints_every_figure_once(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys)
    assert code == 0, err
    figures = printed(out)
    assert list(figures) == FIGURES
    assert all(value > 0 for value in figures.values())
    assert figures["cluster_least_pw"] == min(figures[f"cluster_pw_{tag}"] for tag in TAGS)
    assert figures["kit_worst_pw"] == max(figures[f"kit_pw_{tag}"] for tag in TAGS)


def test_each_part_counts_in_every_state(schematic_figures):
    for tag in TAGS:
        parts = schematic_figures.part_powers[tag]
        assert sorted(parts) == ["high", "inv", "low", "nand"]
        assert schematic_figures.parts[tag] == pytest.approx(sum(parts.values()), rel=1e-12)
        assert all(watts > 0 for watts in parts.values())


def own_power(folder, corner, netlist, cell, levels):
    """W from every source of one cell alone in an ngspice run of its own; levels holds each port's level, 0 or 1,
    or None for an output left open."""
    ports = sparecluster.ports(netlist, cell)
    held = [port for port in ports if levels[port] is not None]
    lines = [f"{cell} alone", *spice.header(corner, [netlist])]
    lines += [f"v{port} n_{port} 0 {corner.vdd * levels[port]:g}" for port in held]
    lines.append(f"xdut {' '.join(f'n_{port}' for port in ports)} {cell}")
    lines += [".control", "op"]
    lines += [f"let current_{port} = i(v{port})" for port in held]
    lines += [f'echo "result current_{port} $&current_{port}"' for port in held]
    lines += [".endc", ".end"]
    values = spice.run(folder, lines, [f"current_{port}" for port in held])
    return -sum(corner.vdd * levels[port] * values[f"current_{port}"] for port in held)


def hand_sum(folder, corner, parts):
    return sum(own_power(folder / cell, corner, netlist, cell, levels) for netlist, cell, levels in parts)


def held_apart(powers, tag, hand):
    """The states other than tag whose power lies within 1 % of the hand sum."""
    return [other for other in TAGS if other != tag and abs(powers[other] / hand - 1) <= 1e-2]


def test_one_state_matches_the_hand_sum_of_its_parts(schematic_figures, tmp_path):
    # state 110 at tt: the NAND2 with A and B high, the inverter with A2 low and both ties, each cell alone with
    # its inputs and rails held by sources; the schematics give 7.384, 3.512 and twice 2.356 pW, 15.607 pW in all
    parts = [
        (CELLS / "efi_nand2_min" / "efi_nand2_min.spice", "efi_nand2_min",
         {"A": 1, "B": 1, "Y": None, "VDD": 1, "VSS": 0}),
        (CASES / "stacked_inverter.spice", "stacked_inverter", {"A2": 0, "Y2": None, "VDD": 1, "VSS": 0}),
        (CELLS / "efi_tielo_1" / "efi_tielo_1.spice", "efi_tielo_1", {"L_LO": 0, "VDD": 1, "VSS": 0}),
        (CELLS / "efi_tiehi_1" / "efi_tiehi_1.spice", "efi_tiehi_1", {"L_HI": 1, "VDD": 1, "VSS": 0}),
    ]
    hand = hand_sum(tmp_path, CORNERS["tt"], parts)
    assert schematic_figures.cluster["110"] == pytest.approx(hand, rel=1e-4)

    # every other state lies more than 1 % off, so a swapped state or a factor of 2 cannot pass
    assert held_apart(schematic_figures.cluster, "110", hand) == []


def test_the_kit_cluster_matches_the_hand_sum_of_its_cells(schematic_figures, tmp_path):
    parts = [
        (EXTRACTED / "sg13g2_nand2_1.spice", "sg13g2_nand2_1", {"A": 1, "B": 1, "Y": None, "VDD": 1, "VSS": 0}),
        (EXTRACTED / "sg13g2_inv_1.spice", "sg13g2_inv_1", {"A": 0, "Y": None, "VDD": 1, "VSS": 0}),
        (EXTRACTED / "sg13g2_tielo.spice", "sg13g2_tielo", {"L_LO": 0, "VDD": 1, "VSS": 0}),
        (EXTRACTED / "sg13g2_tiehi.spice", "sg13g2_tiehi", {"L_HI": 1, "VDD": 1, "VSS": 0}),
    ]
    hand = hand_sum(tmp_path, CORNERS["tt"], parts)
    assert schematic_figures.kit["110"] == pytest.approx(hand, rel=1e-4)
    assert held_apart(schematic_figures.kit, "110", hand) == []
