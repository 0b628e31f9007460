import os
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH = ROOT / "tech"

# rules that the primitives, placer and router draw to, by their names in the kit's layout rules
RULE_NAMES = (
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.c", "V1.c1",
    "pSD.c", "pSD.i", "pSD.j",
    "NW.c", "NW.d", "NW.e",
)


class TechError(Exception):
    pass


def nm(value_um):
    return round(value_um * 1000)


def revision():
    """The commit that a generated file comes from, marked where tracked files differ from it."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"commit {done.stdout.strip()}" + (" with local changes" if dirty else "")


def write_atomic(path, write, check=None):
    """Write through a temporary file beside the target, so a failure leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        write(temporary)
        if check:
            check(temporary)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_text(path, text, error):
    """Write a text file atomically; a failure raises the given error with the path named."""
    try:
        write_atomic(path, lambda temporary: Path(temporary).write_text(text, encoding="utf-8"))
    except OSError as failure:
        raise error(f"{path}: cannot write: {failure.strerror}") from None


def read_text(path, error):
    """A UTF-8 text file's content; a missing or undecodable file raises the given error with the path named."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: missing") from None
    except UnicodeDecodeError as reason:
        raise error(f"{path}: not UTF-8 text ({reason.reason} at byte {reason.start})") from None


def write_generated(path, text, check):
    """Write a generated tech file and load it back before it replaces the old one."""
    try:
        write_atomic(path, lambda temporary: Path(temporary).write_text(text, encoding="utf-8"), check=check)
    except OSError as error:
        raise TechError(f"{path}: cannot write: {error.strerror}") from None
    except TechError as error:
        raise TechError(f"{path}: written file does not load: {error}") from None


def read_toml(path, error=None, remedy=""):
    """A TOML file's table; a missing or unreadable file raises the given error with the path named."""
    error = error or TechError
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: missing{remedy}") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not readable TOML: {reason}") from None


def _read(path):
    return read_toml(path, TechError, "; run make tech")


class Rules:
    """Rule values in integer nanometres (areas in square micrometres)."""

    def __init__(self, values, grid):
        self._values = values
        self.grid = grid

    def __getitem__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise TechError(f"rule {name} is not in tech/rules.toml") from None

    def area(self, name):
        return self[name]

    def snap_up(self, value):
        return -(-value // self.grid) * self.grid

    def snap_down(self, value):
        return (value // self.grid) * self.grid


AREA_RULES = ("Act.d", "Gat.e", "M1.d")


def load_rules(path=TECH / "rules.toml"):
    data = _read(path)
    table = data.get("rules")
    if not isinstance(table, dict):
        raise TechError(f"{path}: no [rules] table")
    missing = [name for name in RULE_NAMES if name not in table]
    if missing:
        raise TechError(f"{path}: rules missing: {', '.join(missing)}")
    values = {}
    for name in RULE_NAMES:
        value = table[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TechError(f"{path}: rule {name} is not a number")
        values[name] = float(value) if name in AREA_RULES else nm(value)
    grid = table.get("grid")
    if not isinstance(grid, (int, float)) or isinstance(grid, bool) or not 0 < grid < 1:
        raise TechError(f"{path}: no manufacturing grid")
    return Rules(values, nm(grid))


@dataclass(frozen=True)
class Template:
    height: int
    site: str
    site_width: int
    rail_width: int
    nwell_bottom: int
    nwell_top: int
    nwell_overhang: int
    psd_pmos_bottom: int
    psd_pmos_top: int
    psd_pmos_overhang: int
    psd_tie_bottom: int
    psd_tie_top: int
    psd_tie_overhang: int
    ptap_activ_bottom: int
    ptap_activ_top: int
    ntap_activ_bottom: int
    ntap_activ_top: int
    tie_cont_x0: int
    tie_cont_pitch: int
    tie_cont_size: int
    ptap_cont_bottom: int
    ntap_cont_bottom: int
    track_pitch: int
    track_offset: int
    diode_recog_overhang: int


TEMPLATE_KEYS = {
    "cell": ("height", "site", "site_width"),
    "rail": ("width",),
    "nwell": ("bottom", "top", "overhang"),
    "psd_pmos": ("bottom", "top", "overhang"),
    "psd_tie": ("bottom", "top", "overhang"),
    "ptap": ("activ_bottom", "activ_top", "cont_bottom"),
    "ntap": ("activ_bottom", "activ_top", "cont_bottom"),
    "tie_cont": ("x0", "pitch", "size"),
    "metal1": ("pitch", "offset"),
    "diode": ("recog_overhang",),
}


def load_template(path=TECH / "template.toml"):
    data = _read(path)
    flat = {}
    for table, keys in TEMPLATE_KEYS.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise TechError(f"{path}: no [{table}] table")
        for key in keys:
            if key not in section:
                raise TechError(f"{path}: [{table}] has no {key}")
            flat[f"{table}.{key}"] = section[key]
    for name, value in flat.items():
        if name != "cell.site" and (not isinstance(value, (int, float)) or isinstance(value, bool)):
            raise TechError(f"{path}: {name} is not a number")

    def length(name):
        return nm(flat[name])

    return Template(
        height=length("cell.height"),
        site=str(flat["cell.site"]),
        site_width=length("cell.site_width"),
        rail_width=length("rail.width"),
        nwell_bottom=length("nwell.bottom"),
        nwell_top=length("nwell.top"),
        nwell_overhang=length("nwell.overhang"),
        psd_pmos_bottom=length("psd_pmos.bottom"),
        psd_pmos_top=length("psd_pmos.top"),
        psd_pmos_overhang=length("psd_pmos.overhang"),
        psd_tie_bottom=length("psd_tie.bottom"),
        psd_tie_top=length("psd_tie.top"),
        psd_tie_overhang=length("psd_tie.overhang"),
        ptap_activ_bottom=length("ptap.activ_bottom"),
        ptap_activ_top=length("ptap.activ_top"),
        ntap_activ_bottom=length("ntap.activ_bottom"),
        ntap_activ_top=length("ntap.activ_top"),
        tie_cont_x0=length("tie_cont.x0"),
        tie_cont_pitch=length("tie_cont.pitch"),
        tie_cont_size=length("tie_cont.size"),
        ptap_cont_bottom=length("ptap.cont_bottom"),
        ntap_cont_bottom=length("ntap.cont_bottom"),
        track_pitch=length("metal1.pitch"),
        track_offset=length("metal1.offset"),
        diode_recog_overhang=length("diode.recog_overhang"),
    )


def load_layers(path=TECH / "layers.toml"):
    data = _read(path)
    layers = {}
    for name, pair in data.items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(number, int) for number in pair)):
            raise TechError(f"{path}: layer {name} is not [layer, datatype]")
        layers[name] = tuple(pair)
    return layers
