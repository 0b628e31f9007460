import dataclasses

import klayout.db as db
import pytest

from efidle import placer, router
from efidle.layout import least_sites, load_cell, read_ports
from efidle.placer import Mos
from efidle.primitives import LayoutError
from efidle.tech import ROOT, load_rules, load_template

RULES = load_rules()
TEMPLATE = load_template()
INVERTER = load_cell(ROOT / "cells" / "efi_inv_1")
TIELO = load_cell(ROOT / "cells" / "efi_tielo_1")


def inverter(wn=0.46, wp=0.92, sites=3):
    return dataclasses.replace(INVERTER, sites=sites,
                               nmos=["VSS", Mos("MN", "A", w=wn), "Y"],
                               pmos=["VDD", Mos("MP", "A", w=wp), "Y"])


def diffusion_columns(placement):
    return sorted({t.metal.centre[0] for t in placement.terminals if t.kind != "gate"})


@pytest.mark.parametrize("wn, wp", [(0.96, 0.92), (0.46, 1.24)])
def test_widest_finger_fits_its_row(wn, wp):
    placer.place(inverter(wn=wn, wp=wp), RULES, TEMPLATE)


def test_poly_contact_squeezed_out_by_both_rows_is_refused():
    # full-height contact stacks in both rows leave the gap too small for the input pad
    with pytest.raises(LayoutError, match="does not fit between the rows"):
        placer.place(inverter(wn=0.96, wp=1.24), RULES, TEMPLATE)


@pytest.mark.parametrize("wn, wp", [(0.965, 0.92), (0.46, 1.245)])
def test_finger_just_past_its_row_is_refused(wn, wp):
    with pytest.raises(LayoutError, match="wider than the"):
        placer.place(inverter(wn=wn, wp=wp), RULES, TEMPLATE)


def test_contacted_pitch_and_dog_bone_pitch():
    nand = load_cell(ROOT / "cells" / "efi_nand2_eq")
    wide = placer.place(nand, RULES, TEMPLATE)
    xs = diffusion_columns(wide)
    assert [b - a for a, b in zip(xs, xs[1:])] == [510, 510]

    narrow = dataclasses.replace(nand, nmos=["Y", Mos("NA", "A", w=0.15), "n1", Mos("NB", "B", w=0.15), "VSS"],
                                 pmos=["VDD", Mos("PA", "A", w=0.15), "Y", Mos("PB", "B", w=0.15), "VDD"])
    xs = diffusion_columns(placer.place(narrow, RULES, TEMPLATE))
    assert [b - a for a, b in zip(xs, xs[1:])] == [570, 570]


def test_dog_bone_keeps_the_drawn_width_under_the_gate():
    placement = placer.place(inverter(wn=0.15, wp=0.15), RULES, TEMPLATE)
    ties = (TEMPLATE.ptap_activ_bottom, TEMPLATE.ntap_activ_bottom)
    heights = sorted(box.height for box in placement.drawing.on("Activ") if box.y0 not in ties)
    assert heights == [150, 150, 300, 300, 300, 300]


def test_cell_too_narrow_for_its_columns_is_refused():
    with pytest.raises(LayoutError, match="too narrow"):
        placer.place(inverter(sites=1), RULES, TEMPLATE)


def test_split_gate_column_without_a_pair_of_pad_columns_is_refused():
    cell = dataclasses.replace(INVERTER, pmos=["VDD", Mos("MP", "B", w=0.92), "Y"])
    with pytest.raises(LayoutError, match="no pair of columns"):
        placer.place(cell, RULES, TEMPLATE)


def test_garbled_row_is_refused():
    cell = dataclasses.replace(INVERTER, nmos=["VSS", "Y"])
    with pytest.raises(LayoutError, match="alternate"):
        placer.place(cell, RULES, TEMPLATE)


def test_input_pad_holds_a_via1_and_sits_over_a_strap_column():
    placement = placer.place(INVERTER, RULES, TEMPLATE)
    pad = next(t for t in placement.terminals if t.kind == "gate")
    assert pad.metal.width >= 260 and pad.metal.height >= 360
    strap = next(t for t in placement.terminals if t.kind == "n" and t.column == pad.column)
    assert strap.net == "VSS"


def test_gate_poly_passes_activ_by_gat_c():
    placement = placer.place(INVERTER, RULES, TEMPLATE)
    activ_bottom = TEMPLATE.psd_tie_top + RULES["pSD.j"]
    lowest_poly = min(box.y0 for box in placement.drawing.on("GatPoly"))
    assert activ_bottom - lowest_poly == RULES["Gat.c"]


def test_width_given_as_text_is_refused():
    cell = dataclasses.replace(INVERTER, nmos=["VSS", Mos("MN", "A", w="0.46"), "Y"])
    with pytest.raises(LayoutError, match="must be numbers"):
        placer.place(cell, RULES, TEMPLATE)


@pytest.mark.parametrize("length, sites", [(0.32, 4), (0.325, 5)])
def test_long_gates_take_a_fifth_site_just_past_0_32(length, sites):
    nmos = ["Y", Mos("NA", "A", w=0.92, l=0.14), "n1", Mos("NB", "B", w=0.92, l=0.14), "VSS"]
    pmos = ["VDD", Mos("PA", "A", w=0.92, l=length), "Y", Mos("PB", "B", w=0.92, l=length), "VDD"]
    assert least_sites(nmos, pmos) == sites


def test_input_pad_leaves_the_track_below_the_gap_to_a_trunk():
    placement = placer.place(INVERTER, RULES, TEMPLATE)
    pad = next(terminal.metal for terminal in placement.terminals if terminal.kind == "gate")
    trunk_top = 1680 - TEMPLATE.track_pitch + RULES["M1.a"] // 2
    assert pad.y0 - trunk_top == RULES["M1.b"]


def mirrored(cell):
    return dataclasses.replace(cell, nmos=cell.nmos[::-1], pmos=cell.pmos[::-1])


def tielo(wn, wp):
    return dataclasses.replace(TIELO, nmos=["L_LO", Mos("MN", "n", w=wn), "VSS"],
                               pmos=["VDD", Mos("MP", "L_LO", w=wp), "n"])


def pad_poly(placement, pad):
    polys = [box for box in placement.drawing.on("GatPoly") if box.centre == pad.metal.centre]
    assert len(polys) == 1
    return polys[0]


@pytest.mark.parametrize("name, lower_net, upper_net", [("efi_tiehi_1", "L_HI", "n"), ("efi_tielo_1", "n", "L_LO")])
@pytest.mark.parametrize("flip", [False, True])
def test_tie_places_the_nmos_gate_pad_below_the_pmos_gate_pad(name, lower_net, upper_net, flip):
    cell = load_cell(ROOT / "cells" / name)
    placement = placer.place(mirrored(cell) if flip else cell, RULES, TEMPLATE)
    lower, upper = sorted((t for t in placement.terminals if t.kind == "gate"), key=lambda t: t.metal.y0)
    assert (lower.net, upper.net) == (lower_net, upper_net)
    assert pad_poly(placement, upper).y0 - pad_poly(placement, lower).y1 >= RULES["Gat.b"]
    assert lower.column != upper.column


def test_split_pads_fit_a_0_86_pmos_but_not_0_865_beside_a_0_8_nmos():
    placer.place(tielo(0.8, 0.86), RULES, TEMPLATE)
    with pytest.raises(LayoutError, match="do not fit one above the other between the rows"):
        placer.place(tielo(0.8, 0.865), RULES, TEMPLATE)


@pytest.mark.parametrize("name, output", [("efi_tiehi_1", "L_HI"), ("efi_tielo_1", "L_LO")])
def test_tie_routes_its_inner_net_and_output_each_in_one_piece(name, output):
    folder = ROOT / "cells" / name
    placement = placer.place(load_cell(folder), RULES, TEMPLATE)
    routing = router.route(placement, RULES, TEMPLATE, read_ports(folder / f"{name}.spice", name))
    for net in ("n", output):
        metal = db.Region()
        for box in routing.nets[net]:
            metal.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        assert metal.merged().count() == 1, net


# diffusion breaks

SPARE = load_cell(ROOT / "cells" / "efi_spare_c")


def test_columns_across_a_break_keep_the_break_pitch():
    xs = diffusion_columns(placer.place(SPARE, RULES, TEMPLATE))
    assert placer.break_pitch(RULES) == 510
    assert [b - a for a, b in zip(xs, xs[1:])] == [570, 570, 510, 570, 570, 510, 570, 510, 570]


def test_break_pitch_keeps_activ_apart():
    placement = placer.place(SPARE, RULES, TEMPLATE)
    ties = (TEMPLATE.ptap_activ_bottom, TEMPLATE.ntap_activ_bottom)
    region = db.Region()
    for box in placement.drawing.on("Activ"):
        if box.y0 not in ties:
            region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    assert region.merged().space_check(RULES["Act.b"]).is_empty()
    assert not region.merged().space_check(RULES["Act.b"] + 1).is_empty()


def test_break_in_one_row_alone_is_refused():
    nmos = ["Y", Mos("NA", "A", w=0.15), "VSS", placer.BREAK, "Y2", Mos("NB", "B", w=0.15), "VSS"]
    pmos = ["Y", Mos("PA", "A", w=0.15), "VDD", Mos("PB", "B", w=0.15), "Y2"]
    with pytest.raises(LayoutError, match="breaks after the same gate columns"):
        placer.place(dataclasses.replace(SPARE, sites=6, nmos=nmos, pmos=pmos), RULES, TEMPLATE)


@pytest.mark.parametrize("row", [
    ["Y", placer.BREAK, "VSS", Mos("NA", "A", w=0.15), "Y"],
    ["Y", Mos("NA", "A", w=0.15), "VSS", placer.BREAK, "Y"],
    ["Y", Mos("NA", "A", w=0.15), "VSS", placer.BREAK, "Y", placer.BREAK, "Y", Mos("NB", "B", w=0.15), "VSS"],
])
def test_break_without_a_device_on_each_side_is_refused(row):
    with pytest.raises(LayoutError, match="break"):
        placer.place(dataclasses.replace(SPARE, nmos=row), RULES, TEMPLATE)


def test_one_pad_serves_a_run_of_columns_of_one_gate():
    placement = placer.place(SPARE, RULES, TEMPLATE)
    pads = [t for t in placement.terminals if t.kind == "gate" and t.net == "A2"]
    assert len(pads) == 1
    inner = [t.net for t in placement.terminals if t.kind != "gate" and t.column == pads[0].column]
    assert sorted(inner) == ["n2", "p2"]


def test_pad_between_gates_of_two_nets_is_refused():
    nmos = ["Y", Mos("NA", "A", w=0.15), "n1", Mos("NB", "B", w=0.15), "VSS", Mos("NC", "C", w=0.15), "Z"]
    pmos = ["VDD", Mos("PA", "A", w=0.15), "Y", Mos("PB", "B", w=0.15), "VDD", Mos("PC", "C", w=0.15), "Z"]
    cell = dataclasses.replace(SPARE, sites=8, nmos=nmos, pmos=pmos, low=("n1",), probes=())
    with pytest.raises(LayoutError, match="gate B of NB has no free column"):
        placer.place(cell, RULES, TEMPLATE)


def test_spare_cluster_takes_two_sites_fewer_than_its_parts():
    parts = [load_cell(ROOT / "cells" / name).sites for name in ("efi_nand2_min", "efi_tielo_1", "efi_tiehi_1")]
    inverter_alone = least_sites(SPARE.nmos[6:11], SPARE.pmos[6:11])
    assert SPARE.sites == 12
    assert sum(parts) + inverter_alone == 14
