import argparse
import importlib.util
import sys
from pathlib import Path

import gdstk

from efidle import lef, placer, rowbench, rowcells, router
from efidle.netlist import NetlistError, read_ports
from efidle.placer import BREAK, RAILS, Cell, Mos
from efidle.primitives import LayoutError
from efidle.router import RouteError
from efidle.tech import ROOT, TechError, load_layers, load_rules, load_template, write_atomic

__all__ = ["BREAK", "Antenna", "Cell", "Decap", "Fill", "Mos", "build", "least_sites"]

Antenna, Decap, Fill = rowcells.Antenna, rowcells.Decap, rowcells.Fill

# fill and decap cells are spacers to the placer and the antenna diode an antenna cell, as the kit's are
SPACER = "CORE SPACER"
ANTENNA = "CORE ANTENNACELL"


def load_cell(folder):
    path = Path(folder) / "layout.py"
    if not path.exists():
        raise LayoutError(f"{path}: missing")
    spec = importlib.util.spec_from_file_location(f"efidle_cell_{Path(folder).name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise LayoutError(f"{path}: {type(error).__name__}: {error}") from None
    cell = getattr(module, "CELL", None)
    if not isinstance(cell, (Cell, Fill, Decap, Antenna)):
        raise LayoutError(f"{path}: defines no CELL")
    return cell


def least_sites(nmos, pmos):
    """The fewest sites that hold two rows of devices, for a cell whose lengths are not fixed."""
    return placer.least_sites(nmos, pmos, load_rules(), load_template())


def build(name, out=ROOT / "build", cells=ROOT / "cells"):
    rules, template, layers = load_rules(), load_template(), load_layers()
    targets = [Path(out) / "gds" / f"{name}.gds", Path(out) / "lef" / f"{name}.lef"]
    for target in targets:
        target.unlink(missing_ok=True)
    folder = Path(cells) / name
    cell = load_cell(folder)
    ports = read_ports(folder / f"{name}.spice", name)
    if rowcells.is_row_cell(cell):
        library, text = _row_cell(name, cell, ports, rules, template, layers)
        placement = routing = None
    else:
        library, text, placement, routing = _logic_cell(name, cell, ports, rules, template, layers)
    write_atomic(targets[0], library.write_gds)
    write_atomic(targets[1], lambda path: Path(path).write_text(text))
    return placement, routing


def _write_shapes(top, drawing, layers):
    for layer, boxes in drawing.shapes.items():
        number, datatype = layers[layer]
        for box in boxes:
            x0, y0, x1, y1 = box.um()
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in drawing.labels:
        number, texttype = layers[layer]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))


def _logic_cell(name, cell, ports, rules, template, layers):
    placement = placer.place(cell, rules, template)
    routing = router.route(placement, rules, template, ports)

    library = gdstk.Library("efidle", unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    drawing = placement.drawing
    for net, boxes in routing.nets.items():
        drawing.extend("Metal1", boxes)
        if net in ports:
            drawing.extend("Metal1.pin", boxes)
    for net in list(ports) + list(cell.probes):
        if net in RAILS:
            anchor = routing.nets[net][0]
        else:
            anchor = next((t.metal for t in placement.terminals if t.net == net), None)
            if anchor is None:
                raise LayoutError(f"{name}: net {net} has no metal to label")
        drawing.label("Metal1.text", net, *anchor.centre)
    _write_shapes(top, drawing, layers)

    pins = []
    for port in ports:
        direction, use = lef.direction(port, placement.terminals)
        antenna = lef.antenna(direction, placement.gate_area.get(port, 0), placement.diffusion_area.get(port, 0))
        pins.append((port, direction, use, routing.pins[port], antenna))
    obstructions = [box for net, boxes in routing.nets.items() if net not in ports for box in boxes]
    text = lef.library([lef.macro(name, placement.width, template.height, template.site, pins, obstructions)])
    return library, text, placement, routing


def _row_cell(name, cell, ports, rules, template, layers):
    if isinstance(cell, Antenna):
        # the kit's order, which the antenna bench and the Liberty measurement take
        if tuple(ports) != rowbench.ANTENNA_PORTS:
            raise LayoutError(f"{name}: an antenna cell has the ports {' '.join(rowbench.ANTENNA_PORTS)} in that "
                              f"order, not {' '.join(ports)}")
    elif set(ports) != set(RAILS) or len(ports) != len(RAILS):
        raise LayoutError(f"{name}: a fill or decap cell has the ports VDD and VSS alone, not {' '.join(ports)}")
    drawn = rowcells.draw(cell, rules, template)
    library = gdstk.Library("efidle", unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    for net in ports:
        drawn.drawing.extend("Metal1.pin", drawn.nets[net])
        drawn.drawing.label("Metal1.text", net, *drawn.nets[net][0].centre)
    _write_shapes(top, drawn.drawing, layers)
    pins = []
    for port in ports:
        if port in RAILS:
            pins.append((port, *lef.direction(port, []), drawn.nets[port], []))
        else:
            # the diode is the whole load of A on the diffusion, as the kit gives its antenna cell
            area = drawn.junction.width * drawn.junction.height
            pins.append((port, "INPUT", "SIGNAL", drawn.nets[port], lef.antenna("OUTPUT", 0, area)))
    klass = ANTENNA if isinstance(cell, Antenna) else SPACER
    text = lef.library([lef.macro(name, drawn.width, template.height, template.site, pins, klass=klass)])
    return library, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.layout")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    names = args.cells or sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))
    for name in names:
        try:
            build(name, Path(args.out))
        except (LayoutError, NetlistError, RouteError, TechError, lef.LefError) as error:
            print(f"efidle.layout: {name}: {error}", file=sys.stderr)
            return 1
        print(f"efidle.layout: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
