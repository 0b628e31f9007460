import re
from pathlib import Path

from efidle.geometry import Rect


class LefError(Exception):
    pass


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rects(boxes, indent):
    lines = []
    for box in sorted(set(boxes)):
        if not isinstance(box, Rect):
            raise LefError(f"not a box: {box!r}")
        lines.append(f"{indent}RECT {_um(box.x0)} {_um(box.y0)} {_um(box.x1)} {_um(box.y1)} ;")
    return lines


def direction(net, terminals):
    """LEF direction and use of a port, from the kinds of terminal on its net."""
    if net == "VDD":
        return "INOUT", "POWER"
    if net == "VSS":
        return "INOUT", "GROUND"
    kinds = {terminal.kind for terminal in terminals if terminal.net == net}
    if kinds == {"gate"}:
        return "INPUT", "SIGNAL"
    return "OUTPUT", "SIGNAL"


def antenna(direction, gate_nm2, diffusion_nm2):
    """Antenna lines of a pin: gate area on an input, diffusion area on an output."""
    if direction == "INPUT":
        return ["ANTENNAMODEL OXIDE1 ;", f"  ANTENNAGATEAREA {gate_nm2 / 1e6:.4f} LAYER Metal1 ;"]
    if direction == "OUTPUT":
        return [f"ANTENNADIFFAREA {diffusion_nm2 / 1e6:.4f} LAYER Metal1 ;"]
    return []


def macro(name, width, height, site, pins, obstructions=(), klass="CORE"):
    """One MACRO; pins is a list of (name, direction, use, boxes, antenna) in port order."""
    if not pins:
        raise LefError(f"{name}: a cell with no pins")
    lines = [
        f"MACRO {name}",
        f"  CLASS {klass} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for pin, direction, use, boxes, antenna in pins:
        if not boxes:
            raise LefError(f"{name}: pin {pin} has no shape")
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        for line in antenna:
            lines.append(f"    {line}")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += _rects(boxes, "        ")
        lines += ["    END", f"  END {pin}"]
    if obstructions:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += _rects(obstructions, "      ")
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def library(macros):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for block in macros:
        lines += block + [""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def size(path, name):
    """(width, height) in um of MACRO NAME in a LEF file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: missing; run make layout") from None
    macro = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.M | re.S)
    if not macro:
        raise LefError(f"{path}: no MACRO {name}")
    found = re.findall(r"^  SIZE ([0-9.]+) BY ([0-9.]+) ;$", macro.group(1), re.M)
    if len(found) != 1:
        raise LefError(f"{path}: MACRO {name} needs one SIZE line of the form SIZE W BY H ;")
    width, height = (float(value) for value in found[0])
    if width <= 0 or height <= 0:
        raise LefError(f"{path}: MACRO {name} has an empty SIZE")
    return width, height
