import math
import re
from pathlib import Path

import gdstk
import pytest

from efidle import lef, rowbench, spice
from efidle.corners import read_corners
from efidle.tech import load_template, nm

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = load_template()
TT = next(corner for corner in read_corners() if corner.name == "tt")
EXTRACTED = ROOT / "build" / "extracted"
DECAP_BENCH = ROOT / "benches" / "decap.sp"
FILL_BENCH = ROOT / "benches" / "fill.sp"
NWELL = (31, 0)

# ngspice's constants, as its const.h gives them
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
CELSIUS = 273.15


class CheckError(Exception):
    pass


def agrees(value, reference, share):
    """True where value lies within the given share of the reference."""
    return abs(value - reference) <= share * abs(reference)


def kit_lef():
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def kit_diodes():
    return spice.kit_root() / "libs.tech" / "ngspice" / "models" / "diodes.lib"


# site counts of the decap bench

SITES = re.compile(r"let sites_(efi|kit)_(\d+) = ([1-9][0-9]*)")
SITE_OWNERS = {"efi": "efi_decap_{}", "kit": "sg13g2_decap_{}"}


def bench_sites(text):
    """{cell: sites} from the let sites_ lines of the decap bench."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("let sites_"):
            continue
        match = SITES.fullmatch(line.strip())
        if not match:
            raise CheckError(f"unreadable site count: {line.strip()}")
        cell = SITE_OWNERS[match.group(1)].format(match.group(2))
        if cell in found:
            raise CheckError(f"{cell} has two site counts")
        found[cell] = int(match.group(3))
    if not found:
        raise CheckError("the bench holds no site count")
    return found


def lef_sites(path, name):
    width, _ = lef.size(path, name)
    sites, rest = divmod(nm(width), TEMPLATE.site_width)
    if rest:
        raise CheckError(f"{path}: {name} is {width:g} um wide, not a whole number of sites")
    return sites


def site_mismatches(text, expected):
    """Cells whose count in the bench differs from the expected one, including a cell that only one side holds."""
    counted = bench_sites(text)
    return [f"{cell}: bench {counted.get(cell)}, LEF {expected.get(cell)}"
            for cell in sorted(set(counted) | set(expected)) if counted.get(cell) != expected.get(cell)]


def library_sites():
    found = {name: lef_sites(ROOT / "build" / "lef" / f"{name}.lef", name) for name in ("efi_decap_4", "efi_decap_8")}
    found.update({name: lef_sites(kit_lef(), name) for name in ("sg13g2_decap_4", "sg13g2_decap_8")})
    return found


def test_decap_bench_site_counts_are_the_lef_widths():
    assert TEMPLATE.site_width == 480
    expected = library_sites()
    assert len(expected) == 4
    assert site_mismatches(DECAP_BENCH.read_text(), expected) == []


@pytest.mark.parametrize("old, new, cell", [("sites_kit_8 = 7", "sites_kit_8 = 8", "sg13g2_decap_8"),
                                            ("sites_kit_8 = 7", "sites_kit_8 = 6", "sg13g2_decap_8"),
                                            ("sites_efi_4 = 4", "sites_efi_4 = 3", "efi_decap_4")])
def test_bench_edited_one_site_off_fails(old, new, cell):
    text = DECAP_BENCH.read_text()
    assert old in text
    mismatches = site_mismatches(text.replace(old, new), library_sites())
    assert len(mismatches) == 1 and mismatches[0].startswith(f"{cell}: bench {new[-1]}")


def test_bench_without_a_count_fails():
    text = re.sub(r"^let sites_efi_8 = .*\n", "", DECAP_BENCH.read_text(), flags=re.M)
    assert site_mismatches(text, library_sites()) == ["efi_decap_8: bench None, LEF 8"]


@pytest.mark.parametrize("count", ["four", "4.0", "0", "-4", ""])
def test_garbled_site_count_is_refused(count):
    text = DECAP_BENCH.read_text().replace("let sites_efi_4 = 4", f"let sites_efi_4 = {count}")
    with pytest.raises(CheckError, match="unreadable site count: let sites_efi_4 ="):
        bench_sites(text)


def test_site_counted_twice_is_refused():
    with pytest.raises(CheckError, match="efi_decap_4 has two site counts"):
        bench_sites("let sites_efi_4 = 4\nlet sites_efi_4 = 4\n")


def test_lef_width_off_the_site_is_refused(tmp_path):
    path = tmp_path / "efi_odd.lef"
    path.write_text("MACRO efi_odd\n  SIZE 1.9 BY 3.78 ;\nEND efi_odd\n")
    with pytest.raises(CheckError, match="efi_odd is 1.9 um wide, not a whole number of sites"):
        lef_sites(path, "efi_odd")


# nwell sides of the fill bench

WELL = re.compile(r"xwell(\d+) well\1 0 ddnwpsub w=([0-9.]+)u l=([0-9.]+)u")


def bench_wells(text):
    """{cell: (w, l) in nm} from the xwell lines of the fill bench, xwellN standing for efi_fill_N."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("xwell"):
            continue
        match = WELL.fullmatch(line.strip())
        if not match:
            raise CheckError(f"unreadable NWell line: {line.strip()}")
        cell = f"efi_fill_{match.group(1)}"
        if cell in found:
            raise CheckError(f"{cell} has two NWell lines")
        found[cell] = (nm(float(match.group(2))), nm(float(match.group(3))))
    if not found:
        raise CheckError("the bench holds no NWell line")
    return found


def drawn_nwell(path, name):
    """(width, height) in nm of the one NWell rectangle of a cell in a GDS file."""
    if not Path(path).is_file():
        raise CheckError(f"{path}: missing")
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.cells if cell.name == name]
    if len(cells) != 1:
        raise CheckError(f"{path}: no cell {name}")
    wells = [polygon for polygon in cells[0].polygons if (polygon.layer, polygon.datatype) == NWELL]
    if len(wells) != 1:
        raise CheckError(f"{path}: {name} has {len(wells)} NWell polygons, not one rectangle")
    (x0, y0), (x1, y1) = wells[0].bounding_box()
    width, height = nm(x1) - nm(x0), nm(y1) - nm(y0)
    if len(wells[0].points) != 4 or abs(wells[0].area() * 1e6 - width * height) >= 1:
        raise CheckError(f"{path}: the NWell of {name} is not a rectangle")
    return width, height


def well_mismatches(text, drawn):
    benched = bench_wells(text)
    return [f"{cell}: bench {benched.get(cell)}, drawn {drawn.get(cell)}"
            for cell in sorted(set(benched) | set(drawn)) if benched.get(cell) != drawn.get(cell)]


def library_wells():
    return {name: drawn_nwell(ROOT / "build" / "gds" / f"{name}.gds", name) for name in ("efi_fill_1", "efi_fill_2")}


def write_gds(path, name, polygons):
    library = gdstk.Library("efidle", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for polygon in polygons:
        cell.add(polygon)
    library.write_gds(str(path))


def test_fill_bench_nwell_sides_are_the_drawn_nwell():
    drawn = library_wells()
    assert len(drawn) == 2
    assert well_mismatches(FILL_BENCH.read_text(), drawn) == []


@pytest.mark.parametrize("old, new", [("w=0.96u l=2.42u", "w=0.965u l=2.42u"), ("w=1.44u l=2.42u", "w=1.44u l=2.415u")])
def test_bench_edited_one_grid_step_off_the_drawn_nwell_fails(old, new):
    text = FILL_BENCH.read_text()
    assert old in text
    assert len(well_mismatches(text.replace(old, new), library_wells())) == 1


@pytest.mark.parametrize("line", ["xwell1 well1 0 ddnwpsub w=0.96 l=2.42u", "xwell1 well1 0 ddnwpsub l=2.42u w=0.96u",
                                  "xwell1 well2 0 ddnwpsub w=0.96u l=2.42u"])
def test_garbled_nwell_line_is_refused(line):
    text = FILL_BENCH.read_text().replace("xwell1 well1 0 ddnwpsub w=0.96u l=2.42u", line)
    with pytest.raises(CheckError, match="unreadable NWell line"):
        bench_wells(text)


def test_bench_without_nwell_lines_is_refused():
    with pytest.raises(CheckError, match="no NWell line"):
        bench_wells("vfill1 fill1 0 1.2\n")


@pytest.mark.parametrize("polygons, words", [
    ([gdstk.rectangle((0, 0), (1, 2), layer=31)], None),
    ([gdstk.rectangle((0, 0), (1, 2), layer=31), gdstk.rectangle((2, 0), (3, 2), layer=31)], "2 NWell polygons"),
    ([gdstk.rectangle((0, 0), (1, 2), layer=31, datatype=1)], "0 NWell polygons"),
    ([gdstk.Polygon([(0, 0), (2, 0), (2, 1), (1, 1), (1, 2), (0, 2)], layer=31)], "not a rectangle"),
    ([gdstk.Polygon([(0, 0), (2, 0), (2, 2), (0, 1)], layer=31)], "not a rectangle"),
])
def test_nwell_must_be_one_rectangle(tmp_path, polygons, words):
    path = tmp_path / "efi_well.gds"
    write_gds(path, "efi_well", polygons)
    if words is None:
        assert drawn_nwell(path, "efi_well") == (1000, 2000)
    else:
        with pytest.raises(CheckError, match=words):
            drawn_nwell(path, "efi_well")


def test_missing_gds_or_cell_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        drawn_nwell(tmp_path / "none.gds", "efi_fill_1")
    write_gds(tmp_path / "efi_well.gds", "efi_well", [gdstk.rectangle((0, 0), (1, 2), layer=31)])
    with pytest.raises(CheckError, match="no cell efi_fill_1"):
        drawn_nwell(tmp_path / "efi_well.gds", "efi_fill_1")


# tolerance

@pytest.mark.parametrize("value, reference, share, expected", [
    (1.0099, 1.0, 0.01, True), (1.0101, 1.0, 0.01, False), (0.9901, 1.0, 0.01, True), (0.9899, 1.0, 0.01, False),
    (2.0, 1.0, 0.05, False), (1.0, 2.0, 0.05, False), (-1.0, 1.0, 0.05, False), (2e-15, 1e-15, 0.01, False),
])
def test_agreement_is_a_share_of_the_reference(value, reference, share, expected):
    assert agrees(value, reference, share) is expected


# nwell reverse current by hand

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SCALED = re.compile(r"(?<![\w.])([0-9]+\.?[0-9]*(?:e[-+]?[0-9]+)?)(meg|[fpnumk])(?!\w)", re.I)
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")
# model parameters that change the reverse current in ways this calculation does not follow
UNFOLLOWED = ("ns", "ikr", "jtun", "jtunsw", "area", "pj")


def evaluate(text, names, where):
    """A number or a SPICE expression of the parameters given."""
    expression = SCALED.sub(lambda match: repr(float(match.group(1)) * SUFFIXES[match.group(2).lower()]),
                            text.strip("'"))
    try:
        return float(eval(expression, {"__builtins__": {}}, {"ln": math.log, "sqrt": math.sqrt, **names}))
    except Exception as error:
        raise CheckError(f"{where}: cannot evaluate {text}: {type(error).__name__}") from None


def subckt_lines(path, name):
    """Lines of .subckt NAME with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: missing") from None
    lines, inside = [], False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if not inside:
            inside = words[0].lower() == ".subckt" and words[1:2] == [name]
        elif words[0].lower() == ".ends":
            return lines
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    raise CheckError(f"{path}: no .subckt {name} with its .ends")


def junction(path, name, sizes):
    """The diodes of a subcircuit as [(instance, model card, area, pj)], its parameters set from sizes."""
    params, diodes, cards = dict(sizes), [], {}
    taken = []
    for line in subckt_lines(path, name):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".param", ".params"):
            for key, text in PAIR.findall(line):
                if key not in sizes:
                    params[key] = evaluate(text, params, f"{path}: {name}")
        elif keyword == ".if":
            taken.append(bool(evaluate(line[3:].strip(), params, f"{path}: {name}")))
        elif keyword in (".else", ".endif") and not taken:
            raise CheckError(f"{path}: {name} has {keyword} without .if")
        elif keyword == ".else":
            taken[-1] = not taken[-1]
        elif keyword == ".endif":
            taken.pop()
        elif keyword == ".model":
            cards[words[1]] = {key.lower(): text for key, text in PAIR.findall(line)}
        elif keyword.startswith("d") and all(taken):
            pairs = {key.lower(): text for key, text in PAIR.findall(line)}
            where = f"{path}: {name}: {words[0]}"
            diodes.append((words[0], words[3], evaluate(pairs.get("area", "1"), params, where),
                           evaluate(pairs.get("pj", "0"), params, where)))
    missing = sorted({model for _, model, _, _ in diodes} - set(cards))
    if missing:
        raise CheckError(f"{path}: {name} has no .model {', '.join(missing)}")
    if not diodes:
        raise CheckError(f"{path}: {name} holds no diode")
    return [(instance, cards[model], area, pj) for instance, model, area, pj in diodes], params


def reverse_current(card, area, pj, volts, celsius, gmin, params, where):
    """The current of an ngspice level-1 diode reverse biased by volts at the model's tnom, in A, positive."""
    value = {key: evaluate(text, params, where) for key, text in card.items()
             if key in ("is", "jsw", "n", "bv", "nbv", "ibv", "tnom", "level")}
    if value.get("level", 1) != 1:
        raise CheckError(f"{where}: level {value['level']:g} is not followed here")
    unfollowed = [key for key in UNFOLLOWED if key in card]
    if unfollowed:
        raise CheckError(f"{where}: {' '.join(unfollowed)} is not followed here")
    if value.get("tnom", 27) != celsius:
        raise CheckError(f"{where}: tnom {value.get('tnom', 27):g} C differs from {celsius:g} C")
    if volts <= 0:
        raise CheckError(f"{where}: {volts:g} V is not a reverse bias")
    if "bv" in value and "nbv" not in value:
        raise CheckError(f"{where}: bv without nbv is not followed here")
    vt = BOLTZMANN * (celsius + CELSIUS) / CHARGE
    vte = value.get("n", 1.0) * vt
    if volts <= 3 * vte:
        raise CheckError(f"{where}: {volts:g} V is within 3 nVt of zero")

    # with no ns the sidewall current joins the bottom one, and both share its characteristic
    saturation = value.get("is", 1e-14) * area + value.get("jsw", 0.0) * pj
    knee = None
    if "bv" in value:
        # ngspice fits the breakdown knee to ibv, unscaled by area at level 1, so a diode with a tiny
        # saturation current and a large nbv can sit in breakdown at any reverse bias
        bv, slope, current = value["bv"], value["nbv"] * vt, value.get("ibv", 1e-3)
        if current < saturation * bv / vt:
            knee = bv
        else:
            knee = bv - slope * math.log(1 + current / saturation)
            for _ in range(25):
                knee = bv - slope * math.log(current / saturation + 1 - knee / vt)
                if abs(saturation * (math.exp((bv - knee) / slope) - 1 + knee / vt) - current) <= 1e-3 * current:
                    break

    # the recombination current (isr) enters only in forward bias in this ngspice, so it is left out here
    if knee is not None and volts > knee:
        amps = saturation * math.exp((volts - knee) / slope)
    else:
        amps = saturation * (1 + (3 * vte / (-volts * math.e)) ** 3)
    return amps + gmin * volts


def hand_nwell(path, width_um, height_um, volts, celsius, gmin):
    """{diode: A} of the kit's ddnwpsub reverse biased by volts."""
    diodes, params = junction(path, "ddnwpsub", {"w": width_um * 1e-6, "l": height_um * 1e-6})
    return {instance: reverse_current(card, area, pj, volts, celsius, gmin, params, f"{path}: {instance}")
            for instance, card, area, pj in diodes}


def fill_bench_line(pattern):
    found = [line for line in FILL_BENCH.read_text().splitlines() if re.match(pattern, line)]
    assert len(found) == 1, f"{FILL_BENCH}: {len(found)} lines match {pattern}"
    return found[0]


def simulated_nwell(folder, width_um, height_um, volts, celsius, instances):
    """{diode: A} and the supply's current from ngspice, with the fill bench's own well, option and
    measurement lines for efi_fill_1 at the sides given."""
    well = re.sub(r"w=\S+ l=\S+", f"w={width_um:g}u l={height_um:g}u", fill_bench_line(r"xwell1 "))
    deck = ["the fill bench's NWell of efi_fill_1", ".lib cornerDIO.lib dio_tt", f".temp {celsius:g}",
            fill_bench_line(r"\.option gmin="), fill_bench_line(r"vwell1 ").replace("{vdd}", f"{volts:g}"), well]
    measures = [fill_bench_line(r"let nwell_fill_1_pa = ")]
    for instance in instances:
        measures.append(f"let {instance}_pa = -@d.xwell1.{instance}[id] * 1e12")
    names = ["nwell_fill_1_pa", *(f"{name}_pa" for name in instances)]
    values = spice.run(folder, deck + spice.control(measures, names, analysis="op"), names)
    return {name: values[f"{name}_pa"] * 1e-12 for name in instances}, values["nwell_fill_1_pa"] * 1e-12


def fill_1_sides():
    width, height = drawn_nwell(ROOT / "build" / "gds" / "efi_fill_1.gds", "efi_fill_1")
    return width / 1000, height / 1000


def test_nwell_reverse_current_by_hand_is_ngspice_s(tmp_path):
    width, height = fill_1_sides()
    hand = hand_nwell(kit_diodes(), width, height, 1.2, 27.0, 1e-18)
    assert sorted(hand) == ["doutcaparea", "doutcapcorner", "douter", "douteredge0"]
    diodes, total = simulated_nwell(tmp_path / "nwell", width, height, 1.2, 27.0, list(hand))
    for name, amps in hand.items():
        assert agrees(amps, diodes[name], 0.01), f"{name}: {amps:.4g} A by hand, {diodes[name]:.4g} A in ngspice"
    assert agrees(sum(hand.values()), total, 0.01)


def test_capacitance_diodes_carry_most_of_the_nwell_current():
    hand = hand_nwell(kit_diodes(), *fill_1_sides(), 1.2, 27.0, 0.0)
    junctions = hand["douter"] + hand["douteredge0"]
    assert hand["doutcapcorner"] + hand["doutcaparea"] > 5 * junctions
    assert junctions == pytest.approx(4.052e-18 * 0.96 * 2.42 + (4.052e-18 + 17.26e-18) * 2 * (0.96 + 2.42), rel=1e-4)


def test_capacitance_diodes_carry_87_8_percent_of_the_nwell_current_at_25_c(tmp_path):
    width, height = fill_1_sides()
    names = ["doutcaparea", "doutcapcorner", "douter", "douteredge0"]
    diodes, total = simulated_nwell(tmp_path / "nwell", width, height, 1.2, 25.0, names)
    share = (diodes["doutcaparea"] + diodes["doutcapcorner"]) / total
    assert round(100 * share, 1) == 87.8, f"{100 * share:.2f} % at 25 C"

    # at tnom, 27 C, the share is 86.3 %, which the 25 C figure must not be taken for
    hand = hand_nwell(kit_diodes(), width, height, 1.2, 27.0, 1e-18)
    assert round(100 * (hand["doutcaparea"] + hand["doutcapcorner"]) / sum(hand.values()), 1) == 86.3


def kit_copy(tmp_path, old, new):
    text = kit_diodes().read_text()
    assert old in text
    path = tmp_path / "diodes.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    (".subckt ddnwpsub", ".subckt ddnwpsub_old", "no .subckt ddnwpsub"),
    (".model dsub_mod d", ".model dsub_old d", "has no .model dsub_mod"),
    ("douter bn NWell dsub_mod area=mf*abus", "douter bn NWell dsub_mod area=mf*abuz", "cannot evaluate mf\\*abuz"),
    (".model dsub_mod d tnom=27 level=1", ".model dsub_mod d tnom=27 level=3", "level 3 is not followed"),
    ("douter bn NWell", ".endif\ndouter bn NWell", ".endif without .if"),
    (".model dsub_mod d tnom=27", ".model dsub_mod d tnom=27 ns=1.01", "ns is not followed"),
    (".model dsub_mod d tnom=27", ".model dsub_mod d tnom=25", "tnom 25 C differs from 27 C"),
    ("+nbv=6\n", "\n", "bv without nbv"),
])
def test_hand_calculation_refuses_models_it_does_not_follow(tmp_path, old, new, words):
    with pytest.raises(CheckError, match=words):
        hand_nwell(kit_copy(tmp_path, old, new), 0.96, 2.42, 1.2, 27.0, 1e-18)


@pytest.mark.parametrize("volts", [0.0, -0.3, 0.078])
def test_hand_calculation_refuses_forward_or_small_bias(volts):
    with pytest.raises(CheckError, match="not a reverse bias|within 3 nVt"):
        hand_nwell(kit_diodes(), 0.96, 2.42, volts, 27.0, 1e-18)


def test_hand_calculation_takes_a_bias_just_past_3_nvt():
    assert hand_nwell(kit_diodes(), 0.96, 2.42, 0.079, 27.0, 1e-18)["douteredge0"] > 0


# knees of 1.344 V fitted to ibv and of 5 V where ibv is raised to meet the saturation current
@pytest.mark.parametrize("card, volts", [("is=1e-14 bv=2 nbv=1", 1.3), ("is=1e-14 bv=2 nbv=1", 1.4),
                                         ("is=1e-6 bv=5 nbv=1 ibv=1e-6", 4.9), ("is=1e-6 bv=5 nbv=1 ibv=1e-6", 5.1)])
def test_hand_calculation_follows_ngspice_either_side_of_the_knee(tmp_path, card, volts):
    deck = ["a diode reverse biased", ".temp 27", ".option gmin=1e-18", f"vbias cathode 0 {volts:g}",
            "dprobe 0 cathode probe", f".model probe d level=1 tnom=27 {card}"]
    deck += spice.control(["let amps = -i(vbias)"], ["amps"], analysis="op")
    simulated = spice.run(tmp_path / "diode", deck, ["amps"])["amps"]
    pairs = dict(pair.split("=") for pair in card.split())
    assert agrees(reverse_current(pairs, 1.0, 0.0, volts, 27.0, 1e-18, {}, "probe"), simulated, 0.01)


def test_hand_calculation_of_a_missing_library_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        hand_nwell(tmp_path / "diodes.lib", 0.96, 2.42, 1.2, 27.0, 1e-18)


# decap capacitance from a supply step

STEP_V = 0.005
RAMP_NS = 10.0
HOLD_NS = 10.0


def step_deck(corner, name, netlist):
    """The supply stepped up by STEP_V over RAMP_NS; the charge drawn by the end of the hold, less the DC
    current's share, over the step."""
    end_ns = RAMP_NS + HOLD_NS
    lines = [f"{name} between the rails, charge drawn by a {STEP_V * 1000:g} mV supply step"]
    lines += spice.header(corner, [netlist])
    lines += [f"vsupply rail 0 pwl(0 {corner.vdd:g} {RAMP_NS:g}n {corner.vdd + STEP_V:g})", f"xdut rail 0 {name}"]
    measures = [f"meas tran drawn integ i(vsupply) from=0 to={end_ns:g}n",
                "let leak_pa = -i(vsupply)[0] * 1e12",
                f"let cap_ff = (-drawn - leak_pa * 1e-12 * {end_ns:g}e-9) / {STEP_V:g} * 1e15"]
    return lines + spice.control(measures, ["cap_ff", "leak_pa"], analysis=f"tran {RAMP_NS / 200:g}n {end_ns:g}n")


def test_decap_capacitance_from_a_supply_step_is_the_ac_figure(tmp_path):
    netlist = EXTRACTED / "efi_decap_4.spice"
    stepped = spice.run(tmp_path / "step", step_deck(TT, "efi_decap_4", netlist), ["cap_ff", "leak_pa"])
    reading = rowbench.measure(TT, {"efi_decap_4": netlist}, tmp_path / "ac", 1)["efi_decap_4"]
    assert agrees(stepped["leak_pa"], reading.leak_pa, 0.001)
    assert agrees(stepped["cap_ff"], reading.cap_ff, 0.05), f"{stepped['cap_ff']:.4g} fF by step, " \
                                                            f"{reading.cap_ff:.4g} fF at 1 MHz"


# decap leakage of the schematic device alone

def schematic_copy(tmp_path, old=None, new=None):
    text = (ROOT / "cells" / "efi_decap_4" / "efi_decap_4.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "efi_decap_4.spice"
    path.write_text(text)
    return path


def leakage(netlist, work):
    return rowbench.measure(TT, {"efi_decap_4": netlist}, work, 1)["efi_decap_4"].leak_pa


@pytest.fixture(scope="module")
def extracted_leakage(tmp_path_factory):
    return leakage(EXTRACTED / "efi_decap_4.spice", tmp_path_factory.mktemp("extracted"))


def test_schematic_device_leaks_as_the_extracted_netlist(tmp_path, extracted_leakage):
    schematic = leakage(ROOT / "cells" / "efi_decap_4" / "efi_decap_4.spice", tmp_path)
    assert agrees(schematic, extracted_leakage, 0.05), \
        f"{schematic:.4g} pA from the schematic, {extracted_leakage:.4g} pA extracted"


def test_schematic_device_as_laid_out_leaks_exactly_as_the_extracted_netlist(tmp_path, extracted_leakage):
    # the kit's pre_layout=1 default lengthens the gate overlap of a schematic device; Magic writes pre_layout=0
    laid_out = schematic_copy(tmp_path, "ng=1 m=1", "ng=1 m=1 pre_layout=0")
    assert agrees(leakage(laid_out, tmp_path / "run"), extracted_leakage, 0.001)


def test_swapped_gate_and_body_fail_the_comparison(tmp_path, extracted_leakage):
    swapped = schematic_copy(tmp_path, "XMP far VSS VDD VDD", "XMP far VDD VDD VSS")
    assert not agrees(leakage(swapped, tmp_path / "run"), extracted_leakage, 0.05)
