import itertools
import re
from pathlib import Path

import gdstk
import pytest

from efidle import primitives, rowcells
from efidle.cdl import length
from efidle.geometry import Drawing, Rect
from efidle.layout import build, load_cell
from efidle.netlist import read_devices
from efidle.primitives import LayoutError
from efidle.rowcells import Decap, Fill
from efidle.spice import kit_root
from efidle.tech import load_rules, load_template, nm

ROOT = Path(__file__).resolve().parent.parent
RULES, TEMPLATE = load_rules(), load_template()
DECAPS = sorted(path.parent.name for path in (ROOT / "cells").glob("efi_decap_*/layout.py"))
FILLS = sorted(path.parent.name for path in (ROOT / "cells").glob("efi_fill_*/layout.py"))
MODELS = {"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal1.text": (8, 25)}

# recipes beyond the library's own, each at or near the edge of what draws
OTHERS = [Decap(3), Decap(3, "one"), Decap(8, "both", fingers=2), Decap(4, nmos=0.3), Decap(8, nmos=0.59), Fill(3)]

# short gates hold a single poly contact each, and their pad strips are drawn too near VDD
SHORT_GATES = [Decap(4, "both", fingers=2), Decap(6, "both", fingers=3)]
def library_recipes():
    return [pytest.param(load_cell(ROOT / "cells" / name), id=name) for name in DECAPS + FILLS]


def all_recipes():
    return library_recipes() + [pytest.param(cell, id=repr(cell)) for cell in OTHERS]


def rules_with(tmp_path, changes):
    """The rule table with some values replaced, written as tech/rules.toml writes them."""
    text = (ROOT / "tech" / "rules.toml").read_text()
    for name, value in changes.items():
        line = re.search(rf'^"{re.escape(name)}" = .*$', text, re.M)
        assert line, f"rule {name} is not in tech/rules.toml"
        text = text.replace(line.group(), f'"{name}" = {value}')
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return load_rules(path)


def tie_rows(width):
    return {Rect(0, TEMPLATE.ptap_activ_bottom, width, TEMPLATE.ptap_activ_top),
            Rect(0, TEMPLATE.ntap_activ_bottom, width, TEMPLATE.ntap_activ_top)}


def overlapping(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def enclosure(outer, inner):
    """Least distance from an edge of the inner box to the same edge of the outer one."""
    return min(inner.x0 - outer.x0, outer.x1 - inner.x1, inner.y0 - outer.y0, outer.y1 - inner.y1)


def edge_faults(drawing, width, rules):
    """Diffusion other than the tie rows that lies nearer a cell edge than half of Act.b, or that its pSD
    encloses by less than pSD.c."""
    half = -(-rules["Act.b"] // 2)
    faults = []
    for box in drawing.on("Activ"):
        if box in tie_rows(width):
            continue
        if min(box.x0, width - box.x1) < half:
            faults.append(f"{box} is {min(box.x0, width - box.x1)} nm from a cell edge")
        for implant in drawing.on("pSD"):
            if overlapping(implant, box) and enclosure(implant, box) < rules["pSD.c"]:
                faults.append(f"{box} is enclosed by pSD {enclosure(implant, box)} nm")
    return faults


def joined(first, second):
    """Boxes that overlap or share a length of edge; boxes that meet at a corner only are apart."""
    across = min(first.x1, second.x1) - max(first.x0, second.x0)
    up = min(first.y1, second.y1) - max(first.y0, second.y0)
    return across >= 0 and up >= 0 and max(across, up) > 0


def pieces(boxes):
    """The boxes grouped into connected pieces."""
    owner = list(range(len(boxes)))

    def root(index):
        while owner[index] != index:
            index = owner[index]
        return index

    for first, second in itertools.combinations(range(len(boxes)), 2):
        if joined(boxes[first], boxes[second]):
            owner[root(first)] = root(second)
    groups = {}
    for index, box in enumerate(boxes):
        groups.setdefault(root(index), []).append(box)
    return list(groups.values())


def least_gap(first, second):
    return min(a.distance(b) for a in first for b in second)


def gds_boxes(path, name, layer):
    """Rectangles in nm on one layer of a cell in a GDS file; any other polygon fails."""
    library = gdstk.read_gds(str(path))
    found = [cell for cell in library.cells if cell.name == name]
    assert len(found) == 1, f"{path}: {len(found)} cells {name}"
    boxes = []
    for polygon in found[0].polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = Rect(nm(x0), nm(y0), nm(x1), nm(y1))
        assert len(polygon.points) == 4 and abs(polygon.area() * 1e6 - box.width * box.height) < 1, \
            f"{path}: a polygon on {layer} is not a rectangle"
        boxes.append(box)
    return boxes


# recipe errors

def test_library_holds_decap_and_fill_recipes():
    assert DECAPS == ["efi_decap_4", "efi_decap_8"]
    assert FILLS == ["efi_fill_1", "efi_fill_2"]


@pytest.mark.parametrize("cell", [Fill(0), Fill(-1), Fill(2.5), Fill(1.0), Fill("2"), Fill(True),
                                  Decap(0), Decap(4.0), Decap("4")], ids=repr)
def test_sites_not_a_whole_number_of_at_least_one_are_refused(cell):
    with pytest.raises(LayoutError, match="sites must be a whole number of at least 1, not"):
        rowcells.draw(cell, RULES, TEMPLATE)


def test_one_site_is_enough_for_a_fill():
    assert rowcells.draw(Fill(1), RULES, TEMPLATE).width == TEMPLATE.site_width


@pytest.mark.parametrize("contacts", ["two", "Both", "", None])
def test_contacts_other_than_both_or_one_are_refused(contacts):
    with pytest.raises(LayoutError, match="contacts must be one of both, one, not"):
        rowcells.draw(Decap(4, contacts), RULES, TEMPLATE)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_fingers_not_a_whole_number_of_at_least_one_are_refused(fingers):
    with pytest.raises(LayoutError, match="fingers must be a whole number of at least 1, not"):
        rowcells.draw(Decap(8, "both", fingers), RULES, TEMPLATE)


def test_two_fingers_contacted_on_one_side_are_refused():
    with pytest.raises(LayoutError, match="a decap contacted on one side has one gate"):
        rowcells.draw(Decap(8, "one", 2), RULES, TEMPLATE)


@pytest.mark.parametrize("cell", [Decap(8, "both", 2, 0.42), Decap(4, "one", 1, 0.42)], ids=repr)
def test_nmos_beside_more_than_one_gate_contacted_on_both_sides_is_refused(cell):
    with pytest.raises(LayoutError, match="an NMOS is drawn only beside a single pmos gate contacted on both sides"):
        rowcells.draw(cell, RULES, TEMPLATE)


def test_nmos_just_past_the_substrate_half_is_refused():
    # the greatest width the substrate half holds leaves no room for the pads; one grid step more does not fit
    with pytest.raises(LayoutError, match="an NMOS 0.96 um wide leaves no room for both gates' poly contacts"):
        rowcells.draw(Decap(4, nmos=0.96), RULES, TEMPLATE)
    with pytest.raises(LayoutError, match="an NMOS 0.965 um wide does not fit the substrate half"):
        rowcells.draw(Decap(4, nmos=0.965), RULES, TEMPLATE)


def test_nmos_just_past_room_for_the_pads_is_refused():
    assert [device.w for device in rowcells.draw(Decap(4, nmos=0.59), RULES, TEMPLATE).devices] == [1240, 590]
    with pytest.raises(LayoutError, match="an NMOS 0.595 um wide leaves no room for both gates' poly contacts"):
        rowcells.draw(Decap(4, nmos=0.595), RULES, TEMPLATE)


def test_nmos_just_narrower_than_act_a_is_refused():
    assert RULES["Act.a"] == 150
    with pytest.raises(LayoutError, match="an NMOS 0.145 um wide is narrower than its contact column"):
        rowcells.draw(Decap(4, nmos=0.145), RULES, TEMPLATE)


def test_nmos_as_narrow_as_its_contact_column_draws():
    assert [device.w for device in rowcells.draw(Decap(4, nmos=0.3), RULES, TEMPLATE).devices] == [1240, 300]


@pytest.mark.parametrize("width", [0.15, 0.295])
def test_nmos_narrower_than_its_contact_column_is_refused_by_name(width):
    with pytest.raises(LayoutError, match=f"an NMOS {width} um wide"):
        rowcells.draw(Decap(4, nmos=width), RULES, TEMPLATE)


def test_nmos_width_off_the_grid_is_refused():
    with pytest.raises(LayoutError, match="grid"):
        rowcells.draw(Decap(4, nmos=0.302), RULES, TEMPLATE)


@pytest.mark.parametrize("contacts, fingers, least", [
    ("both", 1, 3), ("both", 2, 4),
    ("both", 3, 6), ("both", 4, 7), ("one", 1, 3),
])
def test_one_site_fewer_than_the_fingers_need_is_refused_by_count(contacts, fingers, least):
    assert rowcells.draw(Decap(least, contacts, fingers), RULES, TEMPLATE).devices
    with pytest.raises(LayoutError, match=f"{least - 1} sites leave no room for {fingers} gates"):
        rowcells.draw(Decap(least - 1, contacts, fingers), RULES, TEMPLATE)


# devices against the schematics

@pytest.mark.parametrize("name", DECAPS)
def test_drawn_devices_are_the_schematic_devices(name):
    drawn = rowcells.draw(load_cell(ROOT / "cells" / name), RULES, TEMPLATE).devices
    schematic = ROOT / "cells" / name / f"{name}.spice"
    written = read_devices(schematic, name)
    assert written

    def sizes(device):
        return tuple(round(length(device.parameters[key], str(schematic)) * 10 ** 9) for key in ("w", "l"))

    assert sorted((device.kind, device.w, device.l, device.gate, device.source, device.body) for device in drawn) \
        == sorted((MODELS[device.model], *sizes(device), *device.nets[1:]) for device in written)


def test_a_fill_has_no_device():
    for name in FILLS:
        assert rowcells.draw(load_cell(ROOT / "cells" / name), RULES, TEMPLATE).devices == []
        assert read_devices(ROOT / "cells" / name / f"{name}.spice", name) == []


# diffusion at the cell edges

@pytest.mark.parametrize("cell", all_recipes())
def test_diffusion_keeps_its_margin_from_each_cell_edge(cell):
    layout = rowcells.draw(cell, RULES, TEMPLATE)
    assert edge_faults(layout.drawing, layout.width, RULES) == []


@pytest.mark.parametrize("changes, binding", [({}, "pSD.c"), ({"Act.b": 0.3}, "Act.b")])
def test_margin_is_the_greater_of_half_act_b_and_the_psd_enclosure(tmp_path, changes, binding):
    rules = rules_with(tmp_path, changes)
    half, implant = -(-rules["Act.b"] // 2), rules["pSD.c"] - TEMPLATE.psd_pmos_overhang
    assert (half > implant) is (binding == "Act.b")
    for cell in (Decap(4, "one"), Decap(8, "both")):
        layout = rowcells.draw(cell, rules, TEMPLATE)
        inner = [box for box in layout.drawing.on("Activ") if box not in tie_rows(layout.width)]
        assert min(min(box.x0, layout.width - box.x1) for box in inner) == max(half, implant)
        assert edge_faults(layout.drawing, layout.width, rules) == []


@pytest.mark.parametrize("changes, words", [({}, "enclosed by pSD 175 nm"),
                                            ({"Act.b": 0.3}, "is 145 nm from a cell edge")])
def test_margin_one_grid_step_short_is_caught(tmp_path, monkeypatch, changes, words):
    rules = rules_with(tmp_path, changes)
    margin = rowcells._margin
    monkeypatch.setattr(rowcells, "_margin", lambda rules, template: margin(rules, template) - rules.grid)
    for cell in (Decap(4, "one"), Decap(8, "both")):
        layout = rowcells.draw(cell, rules, TEMPLATE)
        faults = edge_faults(layout.drawing, layout.width, rules)
        assert faults and all(words in fault for fault in faults)


@pytest.mark.parametrize("x0, faults", [(105, ["Rect(x0=105, y0=2060, x1=1815, y1=3300) is enclosed by pSD 175 nm"]),
                                         (110, [])])
def test_edge_check_flags_diffusion_one_step_inside_the_psd_enclosure(x0, faults):
    drawing = Drawing()
    drawing.add("pSD", Rect(-70, 1760, 1990, 3600))
    drawing.add("Activ", Rect(x0, 2060, 1920 - x0, 3300))
    assert edge_faults(drawing, 1920, RULES) == faults


@pytest.mark.parametrize("x0, x1, flagged", [(100, 1815, True), (105, 1820, True), (105, 1815, False)])
def test_edge_check_flags_diffusion_one_step_inside_half_act_b_at_either_edge(x0, x1, flagged):
    drawing = Drawing()
    drawing.add("Activ", Rect(x0, 480, x1, 980))
    expected = [f"{Rect(x0, 480, x1, 980)} is 100 nm from a cell edge"] if flagged else []
    assert edge_faults(drawing, 1920, RULES) == expected


def test_edge_check_flags_diffusion_outside_the_psd():
    drawing = Drawing()
    drawing.add("pSD", Rect(-70, 1760, 1990, 3600))
    drawing.add("Activ", Rect(200, 1700, 1720, 3300))
    assert edge_faults(drawing, 1920, RULES) == ["Rect(x0=200, y0=1700, x1=1720, y1=3300) is enclosed by pSD -60 nm"]


@pytest.mark.parametrize("inner, least", [(Rect(10, 30, 90, 80), 10), (Rect(40, 5, 70, 80), 5),
                                          (Rect(20, 20, 95, 80), 5), (Rect(20, 20, 80, 97), 3)])
def test_enclosure_is_the_least_of_the_four_sides(inner, least):
    assert enclosure(Rect(0, 0, 100, 100), inner) == least


# fill cells

@pytest.mark.parametrize("cell", [Fill(1), Fill(2), Fill(5)] + [load_cell(ROOT / "cells" / name) for name in FILLS],
                         ids=repr)
def test_fill_draws_no_gate_and_only_the_tie_diffusion(cell):
    layout = rowcells.draw(cell, RULES, TEMPLATE)
    assert layout.drawing.on("GatPoly") == []
    assert sorted(layout.drawing.on("Activ")) == sorted(tie_rows(layout.width))
    assert layout.devices == []


@pytest.mark.parametrize("name", FILLS)
def test_built_fill_holds_no_gate_and_only_the_tie_diffusion(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    width = load_cell(ROOT / "cells" / name).sites * TEMPLATE.site_width
    assert gds_boxes(gds, name, LAYERS["GatPoly"]) == []
    assert sorted(gds_boxes(gds, name, LAYERS["Activ"])) == sorted(tie_rows(width))


# metal1 of each net

@pytest.mark.parametrize("cell", all_recipes() + [pytest.param(cell, id=repr(cell)) for cell in SHORT_GATES])
def test_each_net_is_one_piece_of_metal1_spaced_from_the_other(cell):
    layout = rowcells.draw(cell, RULES, TEMPLATE)
    assert set(layout.nets) == {"VDD", "VSS"}
    for boxes in layout.nets.values():
        assert len(pieces(boxes)) == 1
    assert least_gap(layout.nets["VDD"], layout.nets["VSS"]) >= RULES["M1.b"]


@pytest.mark.parametrize("name", DECAPS + FILLS)
def test_built_cell_has_one_piece_of_metal1_under_each_label(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    found = pieces(gds_boxes(gds, name, LAYERS["Metal1"]))
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == name)
    labels = {label.text: (nm(label.origin[0]), nm(label.origin[1])) for label in cell.labels
              if (label.layer, label.texttype) == LAYERS["Metal1.text"]}
    assert set(labels) == {"VDD", "VSS"} and len(found) == 2
    owners = {text: [index for index, piece in enumerate(found)
                     if any(box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1 for box in piece)]
              for text, (x, y) in labels.items()}
    assert sorted(owners.values()) == [[0], [1]]


@pytest.mark.parametrize("first, second, count", [
    (Rect(0, 0, 10, 10), Rect(10, 0, 20, 10), 1),
    (Rect(0, 0, 10, 10), Rect(5, 5, 20, 20), 1),
    (Rect(0, 0, 10, 10), Rect(10, 10, 20, 20), 2),
    (Rect(0, 0, 10, 10), Rect(11, 0, 20, 10), 2),
])
def test_pieces_join_shared_edges_and_overlaps_but_not_corners(first, second, count):
    assert len(pieces([first, second])) == count
    assert len(pieces([second, first])) == count


def test_pieces_join_through_a_box_between():
    left, middle, right = Rect(0, 0, 10, 10), Rect(10, 0, 30, 5), Rect(30, 0, 40, 10)
    assert len(pieces([left, right, middle])) == 1
    assert len(pieces([left, right])) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_least_gap_is_the_nearer_pair_in_either_order(order):
    near, far = Rect(20, 0, 30, 10), Rect(50, 0, 60, 10)
    second = [near, far] if order == 0 else [far, near]
    assert least_gap([Rect(0, 0, 10, 10)], second) == 10


# pad rows

@pytest.mark.parametrize("changes, binding", [({}, "metal"), ({"Cnt.e": 0.3}, "diffusion")])
def test_pmos_pad_row_sits_at_the_nearer_of_its_two_limits(tmp_path, changes, binding):
    rules = rules_with(tmp_path, changes)
    for cell in (Decap(4, "one"), Decap(8, "one"), Decap(4, "both")):
        layout = rowcells.draw(cell, rules, TEMPLATE)
        diffusion = [box for box in layout.drawing.on("Activ") if box not in tie_rows(layout.width)]
        pads = [box for box in layout.drawing.on("Cont") if not any(area.contains(box) for area in diffusion)
                and not any(row.contains(box) for row in tie_rows(layout.width))]
        rails = primitives.rails(TEMPLATE, layout.width)
        columns = [box for box in layout.nets["VDD"] if box != rails["VDD"]]
        straps = [box for box in layout.nets["VSS"] if box != rails["VSS"]]
        slack = {"diffusion": min(diffusion[0].y0 - pad.y1 for pad in pads) - rules["Cnt.e"],
                 "metal": min(column.y0 for column in columns) - max(strap.y1 for strap in straps) - rules["M1.b"]}
        assert min(slack.values()) >= 0
        assert slack[binding] < rules.grid


# abstracts

def lef_macro(text, name):
    """CLASS, and each pin's DIRECTION, USE and SHAPE, of one MACRO."""
    macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.M | re.S)
    assert macro, f"no MACRO {name}"
    body = macro.group(1)
    classes = re.findall(r"^  CLASS (.+) ;$", body, re.M)
    pins = {}
    for pin, block in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
        pins[pin] = tuple(re.findall(rf"^    {word} (\S+) ;$", block, re.M) for word in ("DIRECTION", "USE", "SHAPE"))
    assert len(re.findall(r"^  PIN ", body, re.M)) == len(pins), f"MACRO {name} has a PIN without its END"
    return classes, pins


KIT_PINS = {"VDD": (["INOUT"], ["POWER"], ["ABUTMENT"]), "VSS": (["INOUT"], ["GROUND"], ["ABUTMENT"])}


@pytest.mark.parametrize("name", DECAPS + FILLS)
def test_built_lef_is_a_spacer_with_the_rails_alone(name):
    classes, pins = lef_macro((ROOT / "build" / "lef" / f"{name}.lef").read_text(), name)
    assert classes == ["CORE SPACER"]
    assert pins == KIT_PINS


@pytest.mark.parametrize("name", DECAPS + FILLS)
def test_fresh_lef_is_a_spacer_with_the_rails_alone(name, tmp_path):
    build(name, tmp_path)
    assert lef_macro((tmp_path / "lef" / f"{name}.lef").read_text(), name) == (["CORE SPACER"], KIT_PINS)


@pytest.mark.parametrize("name", ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8"])
def test_kit_marks_its_own_fill_and_decap_cells_alike(name):
    text = (kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    assert lef_macro(text, name) == (["CORE SPACER"], KIT_PINS)


def test_lef_reader_refuses_a_pin_without_its_end():
    text = "MACRO efi_x\n  CLASS CORE SPACER ;\n  PIN VDD\n    USE POWER ;\n  PIN VSS\n  END VSS\nEND efi_x\n"
    with pytest.raises(AssertionError, match="a PIN without its END"):
        lef_macro(text, "efi_x")
