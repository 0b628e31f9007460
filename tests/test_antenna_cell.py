import re
from decimal import Decimal
from pathlib import Path

import gdstk
import pytest

from efidle import function, lef, liberty, rowbench, rowcells
from efidle.cdl import length
from efidle.characterise import characterise, row_kind
from efidle.characterise.decks import Device
from efidle.corners import read_corners
from efidle.geometry import Rect
from efidle.layout import build, load_cell
from efidle.netlist import read_devices
from efidle.primitives import LayoutError
from efidle.rowcells import Antenna
from efidle.spice import SimulationError, kit_root
from efidle.tech import load_layers, load_rules, load_template, nm
from test_rowcells import gds_boxes, rules_with

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RULES, TEMPLATE, LAYERS = load_rules(), load_template(), load_layers()
NAME = "efi_ant_1"
CELL = load_cell(ROOT / "cells" / NAME)
SCHEMATIC = ROOT / "cells" / NAME / f"{NAME}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{NAME}.spice"
BUILT_GDS = ROOT / "build" / "gds" / f"{NAME}.gds"
BUILT_LEF = ROOT / "build" / "lef" / f"{NAME}.lef"
KIT_CELL = "sg13g2_antennanp"
KIT_LIBRARY = kit_root() / "libs.ref" / "sg13g2_stdcell"
CORNERS = read_corners()


def template_with(tmp_path, table, key, value):
    text = (ROOT / "tech" / "template.toml").read_text()
    section = re.search(rf"^\[{table}\]\n(?:.+\n)*", text, re.M)
    assert section, f"no [{table}] in tech/template.toml"
    line = re.search(rf"^{key} = .*$", section.group(), re.M)
    assert line, f"no {key} in [{table}]"
    changed = section.group().replace(line.group(), f"{key} = {value}")
    path = tmp_path / "template.toml"
    path.write_text(text.replace(section.group(), changed))
    return load_template(path)


def margin(rules):
    return rules.snap_up(-(-rules["Act.b"] // 2))


def band(rules, template):
    """Lowest bottom and highest top of the junction: pSD.j clear of both implants, NW.d clear of the NWell."""
    low = template.psd_tie_top + rules["pSD.j"]
    high = min(template.psd_pmos_bottom - rules["pSD.j"], template.nwell_bottom - rules["NW.d"])
    return low, high


def tie_rows(width):
    return {Rect(0, TEMPLATE.ptap_activ_bottom, width, TEMPLATE.ptap_activ_top),
            Rect(0, TEMPLATE.ntap_activ_bottom, width, TEMPLATE.ntap_activ_top)}


def enclosure(outer, inner):
    return min(inner.x0 - outer.x0, outer.x1 - inner.x1, inner.y0 - outer.y0, outer.y1 - inner.y1)


def overlapping(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def junction_contacts(layout):
    rows = tie_rows(layout.width)
    return [box for box in layout.drawing.on("Cont") if not any(row.contains(box) for row in rows)]


def diode(path, name):
    """Nets, w and l in metres of the single dantenna of a subckt."""
    devices = [device for device in read_devices(path, name) if device.model == "dantenna"]
    assert len(devices) == 1, f"{path}: {len(devices)} dantenna in {name}"
    device = devices[0]
    return device.nets, length(device.parameters["w"], str(path)), length(device.parameters["l"], str(path))


def models(path, name):
    return [device.model for device in read_devices(path, name)]


def square_um(width_m, length_m):
    return (width_m * length_m).scaleb(12)


def lef_macro(text, name):
    found = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.M | re.S)
    assert found, f"no MACRO {name}"
    return found.group(1)


def lef_pin(macro, pin):
    found = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", macro, re.M | re.S)
    assert found, f"no PIN {pin}"
    return found.group(1)


def lef_classes(macro):
    return re.findall(r"^  CLASS (.+) ;$", macro, re.M)


def device(name, cells=ROOT / "cells"):
    logic = function.read(Path(cells) / name / f"{name}.v.in", name)
    return Device(name, (), str(ROOT / "build" / "extracted" / f"{name}.spice"), logic)


# recipe errors

@pytest.mark.parametrize("junction", [0, 0.0, -0.608, True, False, "0.608", None, float("nan")], ids=repr)
def test_junction_not_an_area_above_zero_is_refused(junction):
    with pytest.raises(LayoutError, match="junction must be an area in um2 above zero, not"):
        rowcells.draw(Antenna(2, junction), RULES, TEMPLATE)


def test_infinite_junction_is_refused():
    with pytest.raises(LayoutError):
        rowcells.draw(Antenna(2, float("inf")), RULES, TEMPLATE)


@pytest.mark.parametrize("sites", [0, -1, 2.0, True, "2"], ids=repr)
def test_sites_not_a_whole_number_of_at_least_one_are_refused(sites):
    with pytest.raises(LayoutError, match="sites must be a whole number of at least 1, not"):
        rowcells.draw(Antenna(sites, 0.608), RULES, TEMPLATE)


def test_one_site_leaves_no_room_for_a_contact():
    assert TEMPLATE.site_width - 2 * margin(RULES) < RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    with pytest.raises(LayoutError, match="too small for a contact"):
        rowcells.draw(Antenna(1, 0.1), RULES, TEMPLATE)


def test_junction_lower_than_one_row_of_contacts_is_drawn_one_row_high():
    width = 2 * TEMPLATE.site_width - 2 * margin(RULES)
    row = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    least = width * row
    assert rowcells.draw(Antenna(2, least / 1e6), RULES, TEMPLATE).junction.height == row
    assert rowcells.draw(Antenna(2, (least - width * RULES.grid) / 1e6), RULES, TEMPLATE).junction.height == row
    wide = rowcells.draw(Antenna(5, 0.608), RULES, TEMPLATE).junction
    assert wide.height == row and wide.width * wide.height >= 608000


# junction size and place

@pytest.mark.parametrize("cell", [CELL, Antenna(2, 0.5), Antenna(3, 0.608), Antenna(4, 1.0), Antenna(2, 0.6111)],
                         ids=repr)
def test_junction_holds_its_area_and_less_than_one_grid_row_more(cell):
    junction = rowcells.draw(cell, RULES, TEMPLATE).junction
    asked = round(cell.junction * 1e6)
    assert junction.width * junction.height >= asked
    assert junction.width * (junction.height - RULES.grid) < asked
    assert junction.height % RULES.grid == 0


def test_recipe_asks_for_at_least_the_kit_s_junction():
    _, width, length_m = diode(KIT_LIBRARY / "spice" / "sg13g2_stdcell.spice", KIT_CELL)
    assert Decimal(str(CELL.junction)) >= square_um(width, length_m)


@pytest.mark.parametrize("sites", [2, 3, 4])
def test_junction_keeps_half_act_b_from_each_side(sites):
    layout = rowcells.draw(Antenna(sites, 0.608), RULES, TEMPLATE)
    side = margin(RULES)
    assert (layout.junction.x0, layout.width - layout.junction.x1) == (side, side)

    # two copies side by side keep Act.b between their junctions
    assert 2 * side >= RULES["Act.b"]


@pytest.mark.parametrize("act_b, expected", [(0.3, 150), (0.255, 130), (0.21, 105)])
def test_a_different_act_b_moves_the_margin(tmp_path, act_b, expected):
    rules = rules_with(tmp_path, {"Act.b": act_b})
    assert margin(rules) == expected
    layout = rowcells.draw(CELL, rules, TEMPLATE)
    assert (layout.junction.x0, layout.width - layout.junction.x1) == (expected, expected)
    assert layout.junction.width * layout.junction.height >= round(CELL.junction * 1e6)


@pytest.mark.parametrize("changes, binding", [({}, "NW.d"), ({"NW.d": 0.2}, "pSD.j")])
def test_junction_stays_clear_of_the_implants_and_the_nwell(tmp_path, changes, binding):
    rules = rules_with(tmp_path, changes)
    low, high = band(rules, TEMPLATE)
    limits = {"pSD.j": TEMPLATE.psd_pmos_bottom - rules["pSD.j"], "NW.d": TEMPLATE.nwell_bottom - rules["NW.d"]}
    other = "pSD.j" if binding == "NW.d" else "NW.d"
    assert high == limits[binding] < limits[other]
    width = CELL.sites * TEMPLATE.site_width - 2 * margin(rules)
    for cell in (CELL, Antenna(CELL.sites, width * (high - low) / 1e6)):
        layout = rowcells.draw(cell, rules, TEMPLATE)
        junction = layout.junction
        assert low <= junction.y0 and junction.y1 <= high
        for implant in layout.drawing.on("pSD"):
            assert not overlapping(implant, junction)
            assert junction.distance(implant) >= rules["pSD.j"]
        for well in layout.drawing.on("NWell"):
            assert not overlapping(well, junction)
            assert junction.distance(well) >= rules["NW.d"]


@pytest.mark.parametrize("cell", [CELL, Antenna(2, 0.4), Antenna(3, 0.9)], ids=repr)
def test_junction_is_centred_in_its_band(cell):
    junction = rowcells.draw(cell, RULES, TEMPLATE).junction
    low, high = band(RULES, TEMPLATE)
    below, above = junction.y0 - low, high - junction.y1
    assert 0 <= above - below <= RULES.grid


@pytest.mark.parametrize("changes, sites", [({}, 2), ({}, 3), ({"NW.d": 0.2}, 2)])
def test_junction_just_past_the_band_is_refused_naming_the_largest(tmp_path, changes, sites):
    rules = rules_with(tmp_path, changes)
    low, high = band(rules, TEMPLATE)
    width = sites * TEMPLATE.site_width - 2 * margin(rules)
    largest = width * (high - low)

    assert rowcells.draw(Antenna(sites, largest / 1e6), rules, TEMPLATE).junction.height == high - low
    past = (largest + 1) / 1e6
    words = f"{sites} sites hold a junction of at most {largest / 1e6:g} um2, not {past:g} um2"
    with pytest.raises(LayoutError, match=re.escape(words)):
        rowcells.draw(Antenna(sites, past), rules, TEMPLATE)


# marker, contacts and metal

@pytest.mark.parametrize("overhang", [None, 0.035, 0.0])
def test_diode_marker_is_the_junction_grown_by_the_template_overhang(tmp_path, overhang):
    template = TEMPLATE if overhang is None else template_with(tmp_path, "diode", "recog_overhang", overhang)
    layout = rowcells.draw(CELL, RULES, template)
    assert layout.drawing.on("Recog.diode") == [layout.junction.grown(template.diode_recog_overhang)]


def test_junction_is_the_one_activ_beside_the_tie_rows():
    layout = rowcells.draw(CELL, RULES, TEMPLATE)
    others = [box for box in layout.drawing.on("Activ") if box not in tie_rows(layout.width)]
    assert others == [layout.junction]


@pytest.mark.parametrize("cell", [CELL, Antenna(2, 0.72), Antenna(3, 0.4), Antenna(5, 1.2)], ids=repr)
def test_contacts_lie_inside_the_junction_and_under_the_metal_of_a(cell):
    layout = rowcells.draw(cell, RULES, TEMPLATE)
    contacts = junction_contacts(layout)
    assert contacts
    assert len(layout.nets["A"]) == 1
    metal = layout.nets["A"][0]
    for box in contacts:
        assert (box.width, box.height) == (RULES["Cnt.a"], RULES["Cnt.a"])
        assert enclosure(layout.junction, box) >= RULES["Cnt.c"]
        assert enclosure(metal, box) >= RULES["M1.c1"]
    for index, first in enumerate(contacts):
        for second in contacts[index + 1:]:
            assert first.distance(second) >= RULES["Cnt.b"]
    assert metal.width * metal.height >= RULES.area("M1.d") * 1e6


@pytest.mark.parametrize("cell", [CELL, Antenna(2, 0.72), Antenna(4, 1.0)], ids=repr)
def test_junction_is_contacted_all_over(cell):
    layout = rowcells.draw(cell, RULES, TEMPLATE)
    contacts = junction_contacts(layout)
    junction, pitch = layout.junction, RULES["Cnt.a"] + RULES["Cnt.b"]
    spare = {
        "left": min(box.x0 for box in contacts) - junction.x0, "right": junction.x1 - max(box.x1 for box in contacts),
        "bottom": min(box.y0 for box in contacts) - junction.y0, "top": junction.y1 - max(box.y1 for box in contacts),
    }
    assert spare["left"] + spare["right"] - 2 * RULES["Cnt.c"] < pitch
    assert spare["bottom"] + spare["top"] - 2 * RULES["Cnt.c"] < pitch


@pytest.mark.parametrize("cell", [CELL, Antenna(2, 0.72), Antenna(2, 0.225)], ids=repr)
def test_metal_of_a_keeps_m1_b_from_the_rails(cell):
    layout = rowcells.draw(cell, RULES, TEMPLATE)
    assert set(layout.nets) == {"A", "VDD", "VSS"}
    for rail in ("VSS", "VDD"):
        assert min(a.distance(box) for a in layout.nets["A"] for box in layout.nets[rail]) >= RULES["M1.b"]


# built views

def test_built_junction_is_the_schematic_diode():
    width = CELL.sites * TEMPLATE.site_width
    activ = [box for box in gds_boxes(BUILT_GDS, NAME, LAYERS["Activ"]) if box not in tie_rows(width)]
    assert len(activ) == 1
    junction = activ[0]
    assert junction.y1 <= TEMPLATE.nwell_bottom

    nets, w, l = diode(SCHEMATIC, NAME)
    assert nets == ("VSS", "A")
    assert (Decimal(junction.width).scaleb(-9), Decimal(junction.height).scaleb(-9)) == (w, l)


def test_built_marker_is_the_junction_grown_by_the_overhang():
    width = CELL.sites * TEMPLATE.site_width
    junction = [box for box in gds_boxes(BUILT_GDS, NAME, LAYERS["Activ"]) if box not in tie_rows(width)]
    marker = gds_boxes(BUILT_GDS, NAME, LAYERS["Recog.diode"])
    assert len(junction) == 1 and marker == [junction[0].grown(TEMPLATE.diode_recog_overhang)]


def test_schematic_junction_is_at_least_the_kit_s():
    _, kit_w, kit_l = diode(KIT_LIBRARY / "spice" / "sg13g2_stdcell.spice", KIT_CELL)
    _, w, l = diode(SCHEMATIC, NAME)
    assert square_um(w, l) >= square_um(kit_w, kit_l)


def test_extraction_holds_the_schematic_diode_alone():
    assert models(SCHEMATIC, NAME) == models(EXTRACTED, NAME) == ["dantenna"]
    assert diode(EXTRACTED, NAME) == diode(SCHEMATIC, NAME)


def test_built_lef_is_an_antenna_cell_as_the_kit_s():
    ours = lef_macro(BUILT_LEF.read_text(), NAME)
    kit = lef_macro((KIT_LIBRARY / "lef" / "sg13g2_stdcell.lef").read_text(), KIT_CELL)
    assert lef_classes(ours) == lef_classes(kit) == ["CORE ANTENNACELL"]


def test_built_lef_gives_a_as_an_input_signal():
    pin = lef_pin(lef_macro(BUILT_LEF.read_text(), NAME), "A")
    assert re.findall(r"^    DIRECTION (\S+) ;$", pin, re.M) == ["INPUT"]
    assert re.findall(r"^    USE (\S+) ;$", pin, re.M) == ["SIGNAL"]
    assert "ANTENNAGATEAREA" not in pin


def test_antenna_diffusion_area_of_a_is_the_junction():
    pin = lef_pin(lef_macro(BUILT_LEF.read_text(), NAME), "A")
    written = re.findall(r"^    ANTENNADIFFAREA ([0-9.]+) LAYER Metal1 ;$", pin, re.M)
    assert len(written) == 1
    width = CELL.sites * TEMPLATE.site_width
    junction = [box for box in gds_boxes(BUILT_GDS, NAME, LAYERS["Activ"]) if box not in tie_rows(width)][0]
    drawn = Decimal(junction.width * junction.height).scaleb(-6)
    _, w, l = diode(EXTRACTED, NAME)
    assert square_um(w, l) == drawn
    assert abs(Decimal(written[0]) - drawn) <= Decimal("0.00005")


def test_fresh_lef_is_an_antenna_cell_with_its_junction(tmp_path):
    build(NAME, tmp_path)
    macro = lef_macro((tmp_path / "lef" / f"{NAME}.lef").read_text(), NAME)
    assert lef_classes(macro) == ["CORE ANTENNACELL"]
    junction = rowcells.draw(CELL, RULES, TEMPLATE).junction
    written = re.findall(r"ANTENNADIFFAREA ([0-9.]+) ", lef_pin(macro, "A"))
    assert written == [f"{junction.width * junction.height / 1e6:.4f}"]


@pytest.mark.parametrize("name, words", [
    ("efi_ant_b", "efi_ant_b: an antenna cell has the ports A VDD VSS in that order, not B VDD VSS"),
    ("efi_ant_twice", "efi_ant_twice: an antenna cell has the ports A VDD VSS in that order, not A A VDD VSS"),
    ("efi_ant_no_vss", "efi_ant_no_vss: an antenna cell has the ports A VDD VSS in that order, not A VDD"),
    ("efi_ant_order", "efi_ant_order: an antenna cell has the ports A VDD VSS in that order, not VSS A VDD"),
    ("efi_fill_a", "efi_fill_a: a fill or decap cell has the ports VDD and VSS alone, not A VDD VSS"),
])
def test_row_cell_with_the_wrong_ports_is_refused_and_writes_nothing(tmp_path, name, words):
    out = tmp_path / "out"
    for folder, suffix in (("gds", "gds"), ("lef", "lef")):
        (out / folder).mkdir(parents=True)
        (out / folder / f"{name}.{suffix}").write_text("older\n")
    with pytest.raises(LayoutError, match=re.escape(words)):
        build(name, out=out, cells=CASES / "antenna_cell_cells")
    assert [path for path in out.rglob("*") if path.is_file()] == []


# liberty

@pytest.fixture(scope="module")
def kit_cell():
    top = liberty.read(KIT_LIBRARY / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    return top.one("cell", KIT_CELL)


def library_cell(corner):
    return liberty.read(ROOT / "lib" / corner.liberty).one("cell", NAME)


def leakage_by_state(cell):
    found = {}
    for group in cell.all("leakage_power"):
        when = group.value("when")
        assert when not in found, f"{group.where}: a second when {when}"
        found[when] = group.number("value")
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_liberty_marks_the_cell_as_the_kit_marks_its_own(kit_cell, corner):
    cell = library_cell(corner)
    for flag in ("dont_touch", "dont_use"):
        assert cell.value(flag) == kit_cell.value(flag) == "true"
    assert cell.value("cell_footprint") == "antenna"
    assert not {"is_filler_cell", "is_decap_cell"} & set(cell.attributes)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_liberty_leakage_is_the_mean_of_a_low_and_a_high(corner):
    cell = library_cell(corner)
    states = leakage_by_state(cell)
    assert set(states) == {"!A", "A"}
    assert cell.number("cell_leakage_power") == pytest.approx((states["!A"] + states["A"]) / 2, rel=1e-5)
    assert states["A"] > states["!A"] >= 0


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_liberty_pin_a_is_an_input_with_capacitance(corner):
    cell = library_cell(corner)
    assert [group.args for group in cell.all("pin")] == [["A"]]
    pin = cell.one("pin", "A")
    assert pin.value("direction") == "input"
    assert pin.number("capacitance") > 0
    assert pin.number("max_transition") > 0


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_liberty_area_is_the_lef_size(corner):
    width, height = lef.size(BUILT_LEF, NAME)
    assert library_cell(corner).number("area") == pytest.approx(width * height, rel=1e-9)


@pytest.fixture(scope="module")
def fresh_libraries(tmp_path_factory):
    """Both corners' Liberty of efi_ant_1 alone, characterised again from its extracted netlist."""
    folder = tmp_path_factory.mktemp("characterised")
    found = {}
    for corner in CORNERS:
        target, runs, _ = characterise(corner, [NAME], out=folder / "lib", work=folder / "work", pool_size=1)
        assert runs == 1
        found[corner.name] = liberty.read(target).one("cell", NAME)
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_fresh_characterisation_gives_the_committed_group(fresh_libraries, corner):
    fresh, committed = fresh_libraries[corner.name], library_cell(corner)
    assert leakage_by_state(fresh) == pytest.approx(leakage_by_state(committed), rel=1e-5)
    for item in ("area", "cell_leakage_power"):
        assert fresh.number(item) == pytest.approx(committed.number(item), rel=1e-5)
    assert fresh.one("pin", "A").number("capacitance") == \
        pytest.approx(committed.one("pin", "A").number("capacitance"), rel=1e-5)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_fresh_leakage_follows_the_level_of_a(fresh_libraries, corner):
    states = leakage_by_state(fresh_libraries[corner.name])
    assert states["!A"] == 0
    assert states["A"] > 50


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_fresh_capacitance_is_under_a_femtofarad_in_picofarads(fresh_libraries, corner):
    assert 5e-4 < fresh_libraries[corner.name].one("pin", "A").number("capacitance") < 1e-3


def test_row_kind_of_the_antenna_cell():
    assert row_kind(device(NAME), SCHEMATIC) == "antenna"


def test_row_kind_of_an_antenna_cell_reads_no_schematic(tmp_path):
    assert row_kind(device(NAME), tmp_path / "none.spice") == "antenna"


# bench deck and reading

def test_antenna_deck_drives_a_and_the_supply():
    lines = rowbench.antenna_deck(CORNERS[0], NAME, EXTRACTED)
    assert f"xdut input supply 0 {NAME}" in lines
    assert f".option gmin={rowbench.ANTENNA_GMIN:g}" in lines


@pytest.mark.parametrize("netlist, words", [
    ("antenna_cell_swapped.spice", "efi_ant_1 has ports A VSS VDD, not A VDD VSS"),
    ("antenna_cell_other_name.spice", "no .subckt efi_ant_1"),
])
def test_antenna_deck_refuses_a_netlist_without_its_ports(netlist, words):
    with pytest.raises(SimulationError, match=re.escape(words)):
        rowbench.antenna_deck(CORNERS[0], NAME, CASES / netlist)


def test_antenna_deck_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(SimulationError, match="none.spice: missing"):
        rowbench.antenna_deck(CORNERS[0], NAME, tmp_path / "none.spice")


def test_antenna_job_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(SimulationError, match=re.escape("none.spice: missing; run make extract")):
        rowbench.antenna_job(CORNERS[0], NAME, tmp_path / "none.spice", tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_antenna_job_runs_in_its_own_folder(tmp_path):
    job = rowbench.antenna_job(CORNERS[1], NAME, EXTRACTED, tmp_path)
    assert Path(job.folder) == tmp_path / CORNERS[1].name / NAME / "antenna"
    assert set(job.names) == {"cap_ff", "high_pa", "high_pw", "low_pa", "low_pw"}


def test_antenna_reading_maps_each_field_by_name():
    values = {"cap_ff": 0.75, "high_pw": 101.9, "low_pw": 0.3, "high_pa": 84.9, "low_pa": -0.2}
    reading = rowbench.antenna_reading(values)
    assert {field: getattr(reading, field) for field in values} == values


@pytest.mark.parametrize("missing", ["cap_ff", "high_pw", "low_pw", "high_pa", "low_pa"])
def test_antenna_reading_without_a_field_fails(missing):
    values = {"cap_ff": 0.75, "high_pw": 101.9, "low_pw": 0.3, "high_pa": 84.9, "low_pa": -0.2}
    del values[missing]
    with pytest.raises(KeyError, match=missing):
        rowbench.antenna_reading(values)
