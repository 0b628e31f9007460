import os
from pathlib import Path

from efidle.tech import ROOT


class BlockError(Exception):
    pass


DESIGN = "counter8"
PLATFORM = "ihp-sg13g2"
SOURCES = ROOT / "block"
CONFIG = SOURCES / DESIGN / "config.mk"
SPARES_TCL = SOURCES / "spares.tcl"
STANDBY_TCL = SOURCES / "standby.tcl"
WORK = ROOT / "build" / "block"

# work folder of the run filled with the kit's cells, inside the block's own
KIT_FILL_FOLDER = "kit_fill"

LIBRARIES = {"tt": ROOT / "lib" / "efidle_typ_1p20V_25C.lib", "ss": ROOT / "lib" / "efidle_slow_1p08V_125C.lib"}
KIT_LIBRARY_NAMES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}

CORNERS = ("tt", "ss")

# the hottest corner decides a tie state that no study run ranks
HOT_CORNER = "ss"


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise BlockError("FLOW_HOME is not set; it names OpenROAD-flow-scripts' flow folder")
    if not (Path(home) / "Makefile").is_file():
        raise BlockError(f"FLOW_HOME={home} holds no Makefile of OpenROAD-flow-scripts")
    return Path(home)


def platform_folder():
    return flow_home() / "platforms" / PLATFORM


def kit_libraries():
    """The kit's Liberty files that the flow reads, by corner."""
    return {corner: platform_folder() / "lib" / name for corner, name in KIT_LIBRARY_NAMES.items()}


def results(work=WORK):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def logs(work=WORK):
    return Path(work) / "logs" / PLATFORM / DESIGN / "base"
