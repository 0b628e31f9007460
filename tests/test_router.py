import dataclasses

import pytest

from efidle import placer, router
from efidle.geometry import Drawing, Rect
from efidle.layout import load_cell
from efidle.placer import Placement, Terminal
from efidle.router import RouteError
from efidle.tech import ROOT, load_rules, load_template

RULES = load_rules()
TEMPLATE = load_template()
NAND2 = load_cell(ROOT / "cells" / "efi_nand2_eq")
PORTS = ["A", "B", "Y", "VDD", "VSS"]


def route_cell(cell, ports=PORTS):
    placement = placer.place(cell, RULES, TEMPLATE)
    return placement, router.route(placement, RULES, TEMPLATE, ports)


def spacing_faults(routing):
    faults = []
    items = [(net, box) for net, boxes in routing.nets.items() for box in boxes]
    for index, (net, box) in enumerate(items):
        for other_net, other in items[index + 1:]:
            if net != other_net and box.distance(other) < RULES["M1.b"]:
                faults.append((net, other_net))
    return faults


def test_nand2_routes_y_above_the_low_n1_contact():
    placement, routing = route_cell(NAND2)
    assert routing.tracks == {"Y": 1260}
    assert spacing_faults(routing) == []
    n1 = next(t.metal for t in placement.terminals if t.net == "n1")
    assert (n1.y0, n1.y1) == (500, 850)


def test_n1_contact_stack_full_height_is_a_crossing_it_refuses():
    crowded = dataclasses.replace(NAND2, low=())
    with pytest.raises(RouteError) as error:
        route_cell(crowded)
    message = str(error.value)
    assert "net Y" in message and "n1" in message


def synthetic(terminals, width=2880):
    return Placement(width=width, drawing=Drawing(), terminals=terminals)


def column(net, index, y0, y1, kind="n"):
    x = 480 + index * 510
    return Terminal(net, Rect(x - 130, y0, x + 130, y1), kind, index)


def test_trunks_in_separate_spans_share_the_top_track():
    terminals = [
        column("P", 0, 500, 850), column("P", 1, 2400, 3280, "p"),
        column("Q", 3, 500, 850), column("Q", 4, 2400, 3280, "p"),
    ]
    routing = router.route(synthetic(terminals), RULES, TEMPLATE, [])
    assert routing.tracks["P"] == routing.tracks["Q"]
    assert spacing_faults(routing) == []


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_net_with_the_upper_terminal_gets_the_upper_trunk(order):
    upper, lower = order
    terminals = [
        column(upper, 1, 2400, 3280, "p"), column(lower, 1, 500, 850),
        column(upper, 0, 2400, 3280, "p"), column(lower, 2, 500, 850),
    ]
    routing = router.route(synthetic(terminals), RULES, TEMPLATE, [])
    assert routing.tracks[upper] > routing.tracks[lower]


def test_cycle_in_the_vertical_constraints_names_both_nets():
    terminals = [
        column("P", 0, 2400, 3280, "p"), column("Q", 0, 500, 850),
        column("Q", 2, 2400, 3280, "p"), column("P", 2, 500, 850),
    ]
    with pytest.raises(RouteError, match=r"nets [PQ] and [PQ] each need"):
        router.route(synthetic(terminals), RULES, TEMPLATE, [])


def test_terminals_too_close_are_refused_not_shorted():
    terminals = [
        Terminal("P", Rect(300, 500, 560, 850), "n", 0),
        Terminal("Q", Rect(700, 500, 960, 850), "n", 1),
    ]
    with pytest.raises(RouteError, match="P and Q|Q and P"):
        router.route(synthetic(terminals), RULES, TEMPLATE, [])


def test_terminals_just_far_enough_apart_are_kept():
    terminals = [
        Terminal("P", Rect(300, 500, 560, 850), "n", 0),
        Terminal("Q", Rect(740, 500, 1000, 850), "n", 1),
    ]
    routing = router.route(synthetic(terminals), RULES, TEMPLATE, [])
    assert routing.tracks == {}


def test_port_without_metal_is_an_error():
    terminals = [column("P", 0, 500, 850)]
    with pytest.raises(RouteError, match="port Z"):
        router.route(synthetic(terminals), RULES, TEMPLATE, ["Z"])


def test_every_net_is_one_piece_and_every_port_has_a_pin():
    for name in ("efi_inv_1", "efi_nand2_eq"):
        cell = load_cell(ROOT / "cells" / name)
        ports = ["A", "Y", "VDD", "VSS"] if name == "efi_inv_1" else PORTS
        _, routing = route_cell(cell, ports)
        assert set(routing.pins) == set(ports)
        for net, boxes in routing.nets.items():
            assert router._connected(boxes), net
