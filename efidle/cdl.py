import argparse
import re
import sys
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

from efidle import function
from efidle.netlist import NetlistError, read_devices, read_ports
from efidle.tech import ROOT, write_text

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# the terminal each antenna diode keeps on a supply, by position in anode, cathode order
DIODES = {"dantenna": (0, "anode", "substrate", "VSS"), "dpantenna": (1, "cathode", "NWell", "VDD")}
SUPPLIES = ("VDD", "VSS")
SCALES = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)", re.I)


class CdlError(Exception):
    pass


def length(text, where):
    """A SPICE length in metres, exactly as written."""
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALES:
        raise CdlError(f"{where}: {text} is not a length")
    try:
        value = Decimal(match.group(1)).scaleb(SCALES[match.group(2).lower()])
    except InvalidOperation:
        raise CdlError(f"{where}: {text} is not a length") from None
    # a dropped or wrong scale factor lands outside this span rather than on a plausible size
    if not Decimal("1e-9") <= value < Decimal("1e-3"):
        raise CdlError(f"{where}: {text} lies outside 1 nm to 1 mm; its scale factor may be wrong")
    return value


def kit_form(metres):
    """A length as the kit's CDL view writes it: 920.00n, 1.000u, 1.12u, 1.155u."""
    if metres < Decimal("1e-6"):
        value, unit = metres.scaleb(9), "n"
    else:
        value, unit = metres.scaleb(6), "u"
    # the kit marks a whole micron with three decimals and every other value with at least two
    places = 3 if unit == "u" and value == value.to_integral_value() else 2
    exponent = value.normalize().as_tuple().exponent
    places = max(places, -exponent)
    return f"{value:.{places}f}{unit}"


def short_form(metres):
    """A length as the kit writes a diode's w, l and p: 780n, 1.05u, 3.12u."""
    value, unit = (metres.scaleb(9), "n") if metres < Decimal("1e-6") else (metres.scaleb(6), "u")
    return f"{value.normalize():f}{unit}"


def area_form(square_metres):
    """An area as the kit writes a diode's a: 608.4f, 1.407p, 35.003p."""
    # the kit rounds an area to three decimals (1.26u by 27.78u is written 35.003p), so the unit is
    # chosen after rounding to keep 999.9996f from coming out as 1000f
    value = square_metres.scaleb(15).quantize(Decimal("0.001"), ROUND_HALF_UP)
    unit = "f"
    if value >= 1000:
        value, unit = square_metres.scaleb(12).quantize(Decimal("0.001"), ROUND_HALF_UP), "p"
    return f"{value.normalize():f}{unit}"


def _count(text, name, where):
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise CdlError(f"{where}: {name}={text} is not a positive whole number")
    return text


def _body_lines(path, name):
    """Element and dot lines of the .subckt NAME that read_devices does not return."""
    inside, found = False, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if not inside:
            inside = words[0].lower() == ".subckt" and words[1:2] == [name]
        elif words[0].lower() == ".ends":
            break
        elif not words[0].lower().startswith("x"):
            found.append(line.strip())
    return found


def diode_line(device, where):
    where = f"{where}: {device.name}"
    if len(device.nets) != 2:
        raise CdlError(f"{where} has {len(device.nets)} nets where a diode has 2")
    index, terminal, region, supply = DIODES[device.model]
    if device.nets[index] != supply:
        raise CdlError(f"{where} is a {device.model} with its {terminal} on {device.nets[index]}, but its "
                       f"{terminal} is the {region} and must be {supply}; nets are given anode first")
    unknown = sorted(set(device.parameters) - {"w", "l", "m"})
    if unknown:
        raise CdlError(f"{where} has parameters {', '.join(unknown)}, where a diode takes only w, l and m")
    for key in ("w", "l"):
        if key not in device.parameters:
            raise CdlError(f"{where} has no {key}")
    width = length(device.parameters["w"], where)
    size = length(device.parameters["l"], where)
    multiplier = _count(device.parameters.get("m", "1"), "m", where)
    return (f"D{device.name[1:]} {' '.join(device.nets)} {device.model} m={multiplier} "
            f"w={short_form(width)} l={short_form(size)} a={area_form(width * size)} "
            f"p={short_form(2 * (width + size))}")


def device_line(device, where):
    if device.model in DIODES:
        return diode_line(device, where)
    where = f"{where}: {device.name}"
    if device.model not in MODELS:
        raise CdlError(f"{where} calls {device.model}, "
                       "which is not one of the kit's MOS models or antenna diodes")
    if len(device.nets) != 4:
        raise CdlError(f"{where} has {len(device.nets)} nets where a MOS device has 4")
    unknown = sorted(set(device.parameters) - {"w", "l", "ng", "m"})
    if unknown:
        raise CdlError(f"{where} has parameters {', '.join(unknown)}, which the CDL view does not carry")
    for key in ("w", "l"):
        if key not in device.parameters:
            raise CdlError(f"{where} has no {key}")
    width = kit_form(length(device.parameters["w"], where))
    gate = kit_form(length(device.parameters["l"], where))
    multiplier = _count(device.parameters.get("m", "1"), "m", where)
    fingers = _count(device.parameters.get("ng", "1"), "ng", where)
    return (f"M{device.name[1:]} {' '.join(device.nets)} {device.model} "
            f"m={multiplier} w={width} l={gate} ng={fingers}")


def cell_text(name, cells=ROOT / "cells"):
    folder = Path(cells) / name
    schematic = folder / f"{name}.spice"
    template = folder / f"{name}.v.in"
    try:
        ports = read_ports(schematic, name)
        devices = read_devices(schematic, name)
        logic = function.read(template, name)
    except (NetlistError, function.FunctionError) as error:
        raise CdlError(str(error)) from None
    stray = _body_lines(schematic, name)
    if stray:
        raise CdlError(f"{schematic}: .subckt {name} holds a line that is no X instance: {stray[0]}")

    # ports against the template
    if len(set(ports)) != len(ports):
        raise CdlError(f"{schematic}: .subckt {name} names a port twice")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise CdlError(f"{schematic}: .subckt {name} has no {' or '.join(missing)} port")
    signals = set(logic.inputs) | set(logic.outputs)
    if signals & set(SUPPLIES):
        raise CdlError(f"{template}: {name} declares a supply as a signal port")
    absent = sorted(signals - set(ports))
    if absent:
        raise CdlError(f"{template}: port {absent[0]} is not a port of .subckt {name} in {schematic}")
    undeclared = sorted(set(ports) - signals - set(SUPPLIES))
    if undeclared:
        raise CdlError(f"{schematic}: port {undeclared[0]} of .subckt {name} is not declared in {template}")

    # directions against the devices
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise CdlError(f"{schematic}: .subckt {name} names a device twice")
    lines = [device_line(device, schematic) for device in devices]
    transistors = [device for device in devices if device.model not in DIODES]
    gates = {device.nets[1] for device in transistors}
    channels = {net for device in transistors for net in (device.nets[0], device.nets[2])}
    # an input that only meets the free terminal of an antenna diode is legal
    junctions = {net for device in devices if device.model in DIODES for net in device.nets} - set(SUPPLIES)
    for port in logic.inputs:
        if port not in gates | junctions:
            raise CdlError(f"{schematic}: input {port} of {template} reaches no gate or diode")
    for port in logic.outputs:
        if port not in channels:
            raise CdlError(f"{schematic}: output {port} of {template} reaches no drain or source")

    # each group sorted by name, as in the kit's view
    pins = ([f"{port}:I" for port in sorted(logic.inputs)] + [f"{port}:O" for port in sorted(logic.outputs)]
            + [f"{port}:B" for port in SUPPLIES])
    return "\n".join([f".SUBCKT {name} {' '.join(ports)}", f"*.PININFO {' '.join(pins)}", *lines, ".ENDS"]) + "\n\n"


def default_cells(cells=ROOT / "cells"):
    return sorted(folder.name for folder in Path(cells).iterdir()
                  if (folder / f"{folder.name}.spice").is_file())


def text(names, cells=ROOT / "cells"):
    cells = Path(cells).resolve()
    shown = cells.relative_to(ROOT) if cells.is_relative_to(ROOT) else cells
    header = f"* generated by make cdl (python -m efidle.cdl) from {shown}/NAME/NAME.spice\n\n"
    return header + "".join(cell_text(name, cells) for name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.cdl")
    parser.add_argument("names", nargs="*", metavar="cell")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build" / "cdl" / "efidle.cdl"))
    args = parser.parse_args(argv)
    try:
        names = args.names or default_cells(args.cells)
        if not names:
            raise CdlError(f"{args.cells}: no cell folder holds a schematic")
        if len(set(names)) != len(names):
            raise CdlError("a cell is named twice")
        write_text(args.out, text(names, args.cells), CdlError)
    except CdlError as error:
        print(f"efidle.cdl: {error}", file=sys.stderr)
        return 1
    print(f"efidle.cdl: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
