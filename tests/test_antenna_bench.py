import math
import re
from pathlib import Path

import pytest

from efidle import junction, liberty, rowbench, spice
from efidle.corners import read_corners
from efidle.liberty import LibertyError
from efidle.tech import read_toml
from test_row_benches import (BOLTZMANN, CELSIUS, CHARGE, PAIR, CheckError, agrees, evaluate, kit_diodes,
                              kit_copy, reverse_current, subckt_lines)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "antenna.sp"
SCHEMATIC = ROOT / "cells" / "efi_ant_1" / "efi_ant_1.spice"
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "efidle.toml"
CORNERS = {corner.name: corner for corner in read_corners(CONFIG)}
FIGURES = ("ant_high_pa", "ant_high_pw", "ant_low_pa", "kit_high_pa", "ant_reverse_ratio", "ant_cap_ff", "kit_cap_ff",
           "ant_cap_ratio")
BENCH_CELLS = ("efi_ant_1", "sg13g2_antennanp")
FREQUENCY_HZ = 1e6

# ngspice's gmin where no option sets it
DEFAULT_GMIN = 1e-12

# REFTEMP of ngspice's const.h
REFERENCE_KELVIN = 300.15


def liberty_path(corner):
    return ROOT / "lib" / CORNERS[corner].liberty


KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def kit_liberty(corner="tt"):
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner]


# spice numbers

def spice_number(text, where):
    try:
        return junction.spice_value(text, where)
    except junction.JunctionError as error:
        raise CheckError(str(error)) from None


# bench runs

def bench_deck(corner, text, netlists):
    """The bench's own lines at one corner under the kit's MOS and diode libraries, each printed figure echoed
    as a result line."""
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise CheckError(f"{netlist}: missing; run make extract")
    lines = text.splitlines()
    if not lines:
        raise CheckError("the bench is empty")
    deck = [lines[0], *spice.header(corner, netlists), f".lib cornerDIO.lib dio_{corner.process}",
            f".param vdd={corner.vdd:g}"]
    printed = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == ["print"]:
            printed += words[1:]
            deck += [f'echo "result {name} $&{name}"' for name in words[1:]]
        else:
            deck.append(line)
    if sorted(printed) != sorted(FIGURES):
        raise CheckError(f"the bench prints {' '.join(printed) or 'nothing'}, not {' '.join(FIGURES)}")
    return deck


def run_bench(corner, folder, text=None, extracted=EXTRACTED):
    text = BENCH.read_text() if text is None else text
    deck = bench_deck(corner, text, [Path(extracted) / f"{name}.spice" for name in BENCH_CELLS])
    return spice.run(folder, deck, list(FIGURES))


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    work = tmp_path_factory.mktemp("bench")
    return {name: run_bench(corner, work / name) for name, corner in CORNERS.items()}


def test_bench_runs_at_both_corners(bench_figures):
    assert sorted(bench_figures) == ["ss", "tt"]
    for figures in bench_figures.values():
        assert sorted(figures) == sorted(FIGURES)


def test_bench_without_one_printed_figure_is_refused():
    text = BENCH.read_text().replace("print ant_cap_ff kit_cap_ff ant_cap_ratio", "print ant_cap_ff kit_cap_ff")
    with pytest.raises(CheckError, match="not ant_high_pa"):
        bench_deck(CORNERS["tt"], text, [EXTRACTED / f"{name}.spice" for name in BENCH_CELLS])


def test_bench_printing_a_figure_twice_is_refused():
    text = BENCH.read_text().replace("print ant_cap_ff kit_cap_ff", "print ant_cap_ff ant_cap_ff kit_cap_ff")
    with pytest.raises(CheckError, match="the bench prints"):
        bench_deck(CORNERS["tt"], text, [EXTRACTED / f"{name}.spice" for name in BENCH_CELLS])


def test_empty_bench_is_refused():
    with pytest.raises(CheckError, match="empty"):
        bench_deck(CORNERS["tt"], "", [EXTRACTED / f"{name}.spice" for name in BENCH_CELLS])


def test_bench_without_extracted_netlists_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing; run make extract"):
        run_bench(CORNERS["tt"], tmp_path / "run", extracted=tmp_path)


def test_bench_with_a_garbled_line_fails_in_ngspice(tmp_path):
    text = BENCH.read_text().replace("vhigh high 0 {vdd}", "vhigh high 0 {vdd")
    with pytest.raises(spice.SimulationError):
        run_bench(CORNERS["tt"], tmp_path / "run", text)


# efi_ant_1 as drawn

def schematic_sides(path=SCHEMATIC):
    """(w, l) in um of the one dantenna of efi_ant_1, its anode on VSS and its cathode on A."""
    found = [line for line in subckt_lines(path, "efi_ant_1") if "dantenna" in line.lower().split()]
    if len(found) != 1:
        raise CheckError(f"{path}: efi_ant_1 holds {len(found)} dantenna lines, not one")
    words = found[0].split()
    if words[1:3] != ["VSS", "A"] or words[3].lower() != "dantenna":
        raise CheckError(f"{path}: the dantenna of efi_ant_1 runs from {words[1]} to {words[2]}, not from VSS to A")
    pairs = dict(PAIR.findall(found[0]))
    if sorted(pairs) != ["l", "w"] or PAIR.sub("", " ".join(words[4:])).strip():
        raise CheckError(f"{path}: the dantenna of efi_ant_1 is not sized by w and l alone: {' '.join(words[4:])}")
    return tuple(spice_number(pairs[key], f"{path}: {key}") * 1e6 for key in ("w", "l"))


def schematic_copy(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "efi_ant_1.spice"
    path.write_text(text.replace(old, new))
    return path


def test_schematic_sides_are_read():
    w, l = schematic_sides()
    assert (round(w, 6), round(l, 6)) == (0.75, 0.815)


@pytest.mark.parametrize("old, new, words", [
    ("XD1 VSS A dantenna", "XD1 A VSS dantenna", "runs from A to VSS"),
    ("w=0.75u l=0.815u", "w=0.75u", "not sized by w and l alone"),
    ("w=0.75u l=0.815u", "w=0.75u l=0.815u m=2", "not sized by w and l alone"),
    ("w=0.75u l=0.815u", "w=0.75x l=0.815u", "'0.75x' is not a number"),
    ("XD1 VSS A dantenna", "XD1 VSS A dpantenna", "0 dantenna lines"),
    ("XD1 VSS A dantenna w=0.75u l=0.815u", "XD1 VSS A dantenna w=0.75u l=0.815u\nXD2 VSS A dantenna w=1u l=1u",
     "2 dantenna lines"),
])
def test_schematic_diode_other_than_one_sized_dantenna_from_vss_to_a_is_refused(tmp_path, old, new, words):
    with pytest.raises(CheckError, match=words):
        schematic_sides(schematic_copy(tmp_path, old, new))


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        schematic_sides(tmp_path / "efi_ant_1.spice")


def test_wiring_on_a_is_the_two_extracted_capacitors_to_the_rails():
    assert junction.wiring(EXTRACTED / "efi_ant_1.spice") == pytest.approx(1.865e-17 + 1.0208e-16, rel=1e-9)


@pytest.mark.parametrize("lines, words", [
    (["Cw0 A VDD 1e-17", "Cw1 A n1 1e-17"], "joins A to n1, not to a rail"),
    (["Cw0 A VDD 1e-17", "Cw1 VDD VSS 1e-17 m=2"], None),
    (["Cw0 A VDD 1e-17 m=2"], "unreadable capacitor"),
    (["Cw0 A VDD 1e-17x"], "is not a number"),
    (["Cw0 A VDD 1.0.2e-17"], "is not a number"),
    (["Cw0 VDD VSS 1e-17"], "no capacitor on A"),
])
def test_wiring_that_cannot_be_read_as_a_to_a_rail_is_refused(tmp_path, lines, words):
    path = tmp_path / "efi_ant_1.spice"
    path.write_text("\n".join([".subckt efi_ant_1 A VDD VSS", "X0 VSS A dantenna l=0.815u w=0.75u", *lines,
                               ".ends efi_ant_1"]) + "\n")
    if words is None:
        assert junction.wiring(path) == pytest.approx(1e-17, rel=1e-9)
    else:
        with pytest.raises(junction.JunctionError, match=words):
            junction.wiring(path)


# the kit's dantenna

# ngspice's defaults of the level-1 parameters followed here; bv has none, and nbv defaults to n
DEFAULTS = {"level": 1.0, "tnom": 27.0, "is": 1e-14, "n": 1.0, "ibv": 1e-3, "tcv": 0.0, "eg": 1.11, "xti": 3.0,
            "cj0": 0.0, "m": 0.5, "vj": 1.0, "tt": 0.0, "tlev": 0.0, "tlevc": 0.0}
ALIASES = {"cjo": "cj0", "cj": "cj0", "js": "is", "pb": "vj", "mj": "m", "tref": "tnom", "nz": "nbv",
           "tbv1": "tcv", "ib": "ibv", "vb": "bv"}
# forward knee, recombination, the forward-bias capacitance fit and noise do not enter at 0 V or in reverse
# bias, and rs drops well under a millivolt at the dantenna's currents
IGNORED = ("ik", "ikf", "isr", "nr", "fc", "rs", "trs", "trs1", "trs2", "kf", "af")


def model_cards(path):
    """{name: {parameter: text}} of the diode .model lines of a file, continuations joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: missing") from None
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cards = {}
    for line in lines:
        match = re.match(r"\.model\s+(\S+)\s+d\b(.*)", line, re.I)
        if not match:
            continue
        name, body = match.group(1).lower(), match.group(2).strip()
        if body.startswith("(") and body.endswith(")"):
            body = body[1:-1]
        left = PAIR.sub("", body).strip()
        if left:
            raise CheckError(f"{path}: .model {name} holds unreadable text: {left}")
        if name in cards:
            raise CheckError(f"{path}: .model {name} is given twice")
        cards[name] = {}
        for key, value in PAIR.findall(body):
            if key.lower() in cards[name]:
                raise CheckError(f"{path}: .model {name}: {key.lower()} is given twice")
            cards[name][key.lower()] = value
    return cards


def diode_values(card, where):
    values = {}
    for key, text in card.items():
        name = ALIASES.get(key, key)
        if name in IGNORED:
            continue
        if name not in DEFAULTS and name not in ("bv", "nbv"):
            raise CheckError(f"{where}: {key} is not followed here")
        if name in values:
            raise CheckError(f"{where}: {name} is given twice")
        values[name] = evaluate(text, {}, where)
    values = {**DEFAULTS, **values}
    values.setdefault("nbv", values["n"])
    if values["level"] != 1:
        raise CheckError(f"{where}: level {values['level']:g} is not followed here")
    if values["tlev"] or values["tlevc"]:
        raise CheckError(f"{where}: tlev or tlevc other than 0 is not followed here")
    return values


def dantenna(path, w_um, l_um):
    """The diodes of the kit's dantenna drawn w by l um, as [(instance, parameters, area factor)]."""
    params, found = {"w": w_um * 1e-6, "l": l_um * 1e-6}, []
    for line in subckt_lines(path, "dantenna"):
        words = line.split()
        where = f"{path}: dantenna: {words[0]}"
        if words[0].lower() in (".param", ".params"):
            for key, text in PAIR.findall(line):
                if key not in ("w", "l"):
                    params[key] = evaluate(text, params, where)
        elif words[0][0].lower() == "d" and len(words) >= 4:
            pairs = dict(PAIR.findall(line))
            extra = sorted(set(pairs) - {"area"})
            if extra:
                raise CheckError(f"{where}: {' '.join(extra)} is not followed here")
            found.append((words[0], words[3].lower(), evaluate(pairs.get("area", "1"), params, where)))
        else:
            raise CheckError(f"{where} is not followed here")
    if not found:
        raise CheckError(f"{path}: dantenna holds no diode")
    cards = model_cards(path)
    missing = sorted({model for _, model, _ in found} - set(cards))
    if missing:
        raise CheckError(f"{path}: no .model {', '.join(missing)}")
    return [(instance, diode_values(cards[model], f"{path}: {model}"), area) for instance, model, area in found]


def test_dantenna_is_three_diodes_scaled_by_area_perimeter_and_corners():
    diodes = dantenna(kit_diodes(), 0.75, 0.815)
    assert [instance for instance, _, _ in diodes] == ["D1", "D2", "D3"]
    areas = [area for _, _, area in diodes]
    assert areas == pytest.approx([0.75 * 0.815, (0.75 + 0.815) / 0.5, 4], rel=1e-9)


@pytest.mark.parametrize("old, new, words", [
    (".subckt dantenna", ".subckt dantenna_old", "no .subckt dantenna"),
    (".MODEL darea D", ".MODEL darea_old D", "no .model darea"),
    ("D1 1 2 darea area=DEV_A", "D1 1 2 darea area=DEV_A m=2", "m is not followed"),
    ("D1 1 2 darea area=DEV_A", "D1 1 2 darea area=DEV_Z", "cannot evaluate DEV_Z"),
    (".MODEL darea D (tnom=27", ".MODEL darea D (tnom=27 level=3", "level 3 is not followed"),
    (".MODEL darea D (tnom=27", ".MODEL darea D (tnom=27 tlev=1", "tlev or tlevc"),
    (".MODEL darea D (tnom=27", ".MODEL darea D (tnom=27 ikr=1e-9", "ikr is not followed"),
    (".MODEL darea D (tnom=27", ".MODEL darea D (tnom=27 cjsw=1e-15", "cjsw is not followed"),
    (".MODEL darea D (tnom=27", ".MODEL darea D (tnom=27 tcv=0.002", "tcv is given twice"),
    (".MODEL darea D (tnom=27", ".MODEL darea D (tnom=27 cj=1e-15", "cj0 is given twice"),
    (".MODEL darea D (tnom=27", ".MODEL darea D (tnom=27 bogus", "unreadable text: bogus"),
    ("is=2.315E-019", "is=2.315E-019x", "cannot evaluate"),
    (".MODEL dperim D", ".MODEL darea D", "darea is given twice"),
    ("D3 1 2 dcorner area=DEV_C", "D3 1 2 dcorner area=DEV_C\nR1 1 2 1e12", "R1 is not followed"),
])
def test_dantenna_that_the_hand_calculation_does_not_follow_is_refused(tmp_path, old, new, words):
    with pytest.raises(CheckError, match=words):
        dantenna(kit_copy(tmp_path, old, new), 0.75, 0.815)


def test_dantenna_of_a_missing_library_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        dantenna(tmp_path / "diodes.lib", 0.75, 0.815)


# ngspice's level-1 diode by hand

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + CELSIUS) / CHARGE


def saturation_current(values, area, celsius):
    """is scaled by area and carried from tnom to the temperature, as ngspice's diotemp.c does."""
    ratio = (celsius + CELSIUS) / (values["tnom"] + CELSIUS)
    vte = values["n"] * thermal_voltage(celsius)
    exponent = (ratio - 1) * values["eg"] / vte + values["xti"] / values["n"] * math.log(ratio)
    return values["is"] * area * math.exp(exponent)


def breakdown_knee(values, saturation, celsius):
    """The knee voltage that ngspice fits to ibv, or None without bv. bv moves by tcv from tnom; ibv is
    unscaled by area at level 1 and has no temperature term."""
    if "bv" not in values:
        return None
    vt = thermal_voltage(celsius)
    bv = values["bv"] - values["tcv"] * (celsius - values["tnom"])
    slope, current = values["nbv"] * vt, values["ibv"]
    if current < saturation * bv / vt:
        return bv
    knee = bv - slope * math.log(1 + current / saturation)
    for _ in range(25):
        knee = bv - slope * math.log(current / saturation + 1 - knee / vt)
        if abs(saturation * (math.exp((bv - knee) / slope) - 1 + knee / vt) - current) <= 1e-3 * current:
            break
    return knee


def reverse_amps(values, area, volts, celsius, gmin):
    """A, positive, of one level-1 diode reverse biased by volts at the temperature given, gmin across it."""
    vt = thermal_voltage(celsius)
    vte = values["n"] * vt
    if volts <= 3 * vte:
        raise CheckError(f"{volts:g} V is not a reverse bias of more than 3 nVt")
    saturation = saturation_current(values, area, celsius)
    knee = breakdown_knee(values, saturation, celsius)
    if knee is not None and volts > knee:
        amps = saturation * math.exp((volts - knee) / (values["nbv"] * vt))
    else:
        amps = saturation * (1 + (3 * vte / (-volts * math.e)) ** 3)
    return amps + gmin * volts


def potential_shift(kelvin):
    """pbfact of ngspice's diotemp.c: the junction potential's shift with temperature, less its linear part."""
    vt = BOLTZMANN * kelvin / CHARGE
    gap = 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)
    energy = -gap / (2 * BOLTZMANN * kelvin) + 1.1150877 / (2 * BOLTZMANN * REFERENCE_KELVIN)
    return -2 * vt * (1.5 * math.log(kelvin / REFERENCE_KELVIN) + CHARGE * energy)


def junction_farads(values, area, celsius):
    """C of one diode at 0 V: cj0 and vj carried from tnom as ngspice does at tlevc 0, plus tt times the
    conductance at 0 V."""
    kelvin, nominal = celsius + CELSIUS, values["tnom"] + CELSIUS
    grading = values["m"]
    base = (values["vj"] - potential_shift(nominal)) / (nominal / REFERENCE_KELVIN)
    old = (values["vj"] - base) / base
    potential = potential_shift(kelvin) + kelvin / REFERENCE_KELVIN * base
    new = (potential - base) / base
    depletion = values["cj0"] * area / (1 + grading * (400e-6 * (nominal - REFERENCE_KELVIN) - old))
    depletion *= 1 + grading * (400e-6 * (kelvin - REFERENCE_KELVIN) - new)
    diffusion = values["tt"] * saturation_current(values, area, celsius) / (values["n"] * thermal_voltage(celsius))
    return depletion + diffusion


def junction_by_hand(path, w_um, l_um):
    """F of the dantenna at 0 V: cj0 of each diode times its area factor, the grading at 0 V being 1."""
    return sum(values["cj0"] * area for _, values, area in dantenna(path, w_um, l_um))


def hand_reverse(w_um, l_um, volts, celsius, gmin):
    """{diode: A} of the kit's dantenna reverse biased by volts."""
    return {instance: reverse_amps(values, area, volts, celsius, gmin)
            for instance, values, area in dantenna(kit_diodes(), w_um, l_um)}


def bench_line(pattern, text=None):
    text = BENCH.read_text() if text is None else text
    found = [line for line in text.splitlines() if re.match(pattern, line)]
    if len(found) != 1:
        raise CheckError(f"{BENCH}: {len(found)} lines match {pattern}")
    return found[0]


def simulated_dantenna(folder, w_um, l_um, volts, celsius, instances):
    """({diode: A}, A, F) of one dantenna in ngspice with the bench's gmin line: the current of each diode and
    of the source with the cathode at volts, then the capacitance at 0 V."""
    deck = ["one dantenna reverse biased, then at 0 V", ".lib cornerDIO.lib dio_tt", f".temp {celsius:g}",
            bench_line(r"\.option gmin="), f"vbias cathode 0 {volts:g} ac 1",
            f"xdiode 0 cathode dantenna w={w_um:g}u l={l_um:g}u", ".control", "op", "let total_pa = -i(vbias) * 1e12"]
    deck += [f"let {instance}_pa = -@d.xdiode.{instance.lower()}[id] * 1e12" for instance in instances]
    names = ["total_pa", *(f"{instance}_pa" for instance in instances)]
    deck += [f'echo "result {name} $&{name}"' for name in names]
    deck += ["alter vbias dc 0", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
             f"let cap_ff = imag(-i(vbias)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15", 'echo "result cap_ff $&cap_ff"',
             ".endc", ".end"]
    values = spice.run(folder, deck, [*names, "cap_ff"])
    return ({instance: values[f"{instance}_pa"] * 1e-12 for instance in instances}, values["total_pa"] * 1e-12,
            values["cap_ff"] * 1e-15)


def test_hand_current_at_tnom_is_the_row_bench_calculation():
    cards = model_cards(kit_diodes())
    for instance, values, area in dantenna(kit_diodes(), 0.75, 0.815)[:2]:
        model = {"D1": "darea", "D2": "dperim"}[instance]
        expected = reverse_current(cards[model], area, 0.0, 1.2, 27.0, 1e-15, {}, model)
        assert reverse_amps(values, area, 1.2, 27.0, 1e-15) == pytest.approx(expected, rel=1e-6)


# 3 nVt of dperim, whose n of 1.022 is the largest, is 78.8 mV at 25 C
@pytest.mark.parametrize("volts", [0.0, -0.3, 0.0787])
def test_hand_current_refuses_forward_or_small_bias(volts):
    with pytest.raises(CheckError, match="not a reverse bias"):
        hand_reverse(0.75, 0.815, volts, 25.0, 1e-15)


def test_hand_current_takes_a_bias_just_past_3_nvt():
    assert hand_reverse(0.75, 0.815, 0.0788, 25.0, 1e-15)["D2"] > 0


# capacitance of A

def wiring_on_a():
    return junction.wiring(EXTRACTED / "efi_ant_1.spice")


def hand_cap_ff(celsius=None):
    """fF of A: the dantenna's junction, by hand at tnom or followed to the temperature given, and the wiring."""
    w, l = schematic_sides()
    if celsius is None:
        farads = junction_by_hand(kit_diodes(), w, l)
    else:
        farads = sum(junction_farads(values, area, celsius) for _, values, area in dantenna(kit_diodes(), w, l))
    return (farads + wiring_on_a()) * 1e15


def test_capacitance_by_hand_is_the_bench_figure(bench_figures):
    hand, bench = hand_cap_ff(), bench_figures["tt"]["ant_cap_ff"]

    # the hand value keeps cj0 and vj at tnom, 27 C; at 25 C ngspice raises vj by 4 mV, which takes 0.19 %
    # off the area junction, and tt adds some 5e-9 of the total
    assert agrees(bench, hand, 0.01), f"{hand:.5g} fF by hand, {bench:.5g} fF in the bench"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_capacitance_followed_to_the_corner_temperature_is_the_bench_figure(bench_figures, corner):
    hand, bench = hand_cap_ff(CORNERS[corner].temp), bench_figures[corner]["ant_cap_ff"]
    assert agrees(bench, hand, 0.001), f"{hand:.5g} fF by hand, {bench:.5g} fF in the bench at {corner}"


def test_temperature_shift_of_the_capacitance_is_ngspice_s_sense():
    values, area = dantenna(kit_diodes(), 0.75, 0.815)[0][1:]
    nominal = values["cj0"] * area
    assert junction_farads(values, area, 27.0) == pytest.approx(nominal, rel=1e-9)
    assert 0.997 < junction_farads(values, area, 25.0) / nominal < 0.999
    assert 1.09 < junction_farads(values, area, 125.0) / nominal < 1.10


def spec_row(name):
    rows = [row for row in read_toml(CONFIG).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise CheckError(f"{CONFIG}: {len(rows)} spec rows named {name}")
    return rows[0]


def test_hand_capacitance_of_the_kit_s_0_78_um_junction_is_the_specified_0_627_ff():
    for name in ("antenna_junction", "antenna_cap"):
        assert spec_row(name)["min"] == 0.627
    assert round(junction_by_hand(kit_diodes(), 0.78, 0.78) * 1e15, 3) == spec_row("antenna_junction")["min"]


# the junction alone, A's capacitance less its wiring

def header_file(folder, corner):
    """A corner header in the form that sign-off hands a command bench."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([*spice.header(corner, []), f".lib cornerDIO.lib dio_{corner.process}",
                                 f".param vdd={corner.vdd:g}"]) + "\n")
    return path


def measured_junction(folder, corner, netlist=EXTRACTED / "efi_ant_1.spice"):
    return junction.measure(header_file(folder, corner), netlist, corner.vdd, Path(folder) / "junction")


def netlist_copy(tmp_path, old, new, name="efi_ant_1"):
    text = (EXTRACTED / f"{name}.spice").read_text()
    assert old in text
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def junction_figures(tmp_path_factory):
    work = tmp_path_factory.mktemp("junction")
    return {name: measured_junction(work / name, corner) for name, corner in CORNERS.items()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_junction_command_takes_the_wiring_out_of_the_bench_capacitance(bench_figures, junction_figures, corner):
    figures = junction_figures[corner]
    assert agrees(figures["cap_ff"], bench_figures[corner]["ant_cap_ff"], 0.001)
    assert figures["wiring_ff"] == pytest.approx(wiring_on_a() * 1e15, rel=1e-9)
    assert figures["junction_ff"] == pytest.approx(figures["cap_ff"] - figures["wiring_ff"], rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_junction_by_hand_is_the_command_figure(junction_figures, corner):
    w, l = schematic_sides()
    hand = sum(junction_farads(values, area, CORNERS[corner].temp)
               for _, values, area in dantenna(kit_diodes(), w, l)) * 1e15
    command = junction_figures[corner]["junction_ff"]
    assert agrees(command, hand, 0.001), f"{hand:.5g} fF by hand, {command:.5g} fF from the command at {corner}"


def test_drawn_junction_meets_the_row_at_both_corners(junction_figures):
    for figures in junction_figures.values():
        assert figures["junction_ff"] >= spec_row("antenna_junction")["min"]


def test_a_junction_of_80_percent_of_the_kit_s_area_fails_the_junction_row_and_passes_the_whole():
    # 0.75 by 0.65 um is 0.4875 um2, 80 % of the kit's 0.6084 um2; the wiring on A hides the loss in the whole
    limit = spec_row("antenna_junction")["min"]
    small = junction_by_hand(kit_diodes(), 0.75, 0.65) * 1e15
    whole = small + wiring_on_a() * 1e15
    assert round(0.75 * 0.65 / 0.6084, 2) == 0.80
    assert small < 0.85 * limit
    assert whole > spec_row("antenna_cap")["min"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_netlist_with_a_0_75_by_0_65_um_junction_fails_the_junction_row(tmp_path, corner):
    netlist = netlist_copy(tmp_path, "l=0.815u w=0.75u", "l=0.65u w=0.75u")
    figures = measured_junction(tmp_path / corner, CORNERS[corner], netlist)
    assert figures["junction_ff"] < spec_row("antenna_junction")["min"]
    assert figures["cap_ff"] > spec_row("antenna_cap")["min"]
    assert figures["junction_ff"] == pytest.approx({"tt": 0.5069, "ss": 0.5529}[corner], abs=1e-4)


def command_environment(tmp_path, **changes):
    corner = CORNERS["tt"]
    folder = tmp_path / "run"
    environment = {"SIGNOFF_HEADER": str(header_file(folder, corner)),
                   "SIGNOFF_NETLIST": str(EXTRACTED / "efi_ant_1.spice"), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_VDD": f"{corner.vdd:g}"}
    environment.update(changes)
    return {key: value for key, value in environment.items() if value is not None}


def test_junction_command_prints_its_three_figures(tmp_path, capsys):
    assert junction.main(command_environment(tmp_path)) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == ["cap_ff", "wiring_ff", "junction_ff"]
    assert (tmp_path / "run" / "header.spice").is_file()


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_VDD": "1.2x"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "missing"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "run/junction"),
])
def test_junction_command_fails_without_its_inputs(tmp_path, capsys, changes, words):
    assert junction.main(command_environment(tmp_path, **changes)) == 1
    captured = capsys.readouterr()
    assert not captured.out and words in captured.err


def test_junction_command_fails_on_a_netlist_that_ngspice_refuses(tmp_path, capsys):
    netlist = netlist_copy(tmp_path, "X0 VSS A dantenna", "X0 VSS A dantennax")
    assert junction.main(command_environment(tmp_path, SIGNOFF_NETLIST=str(netlist))) == 1
    assert "run/junction" in capsys.readouterr().err


def test_junction_command_refuses_another_port_order(tmp_path):
    netlist = netlist_copy(tmp_path, ".subckt efi_ant_1 A VDD VSS", ".subckt efi_ant_1 VDD A VSS")
    with pytest.raises(spice.SimulationError, match="not A VDD VSS"):
        junction.deck(tmp_path / "header.spice", netlist, 1.2)


# reverse current against the kit's

def test_drawn_cell_draws_the_kit_s_reverse_current(bench_figures):
    limit = spec_row("antenna_reverse_ratio")["max"]
    for figures in bench_figures.values():
        assert figures["ant_reverse_ratio"] == pytest.approx(figures["ant_high_pa"] / figures["kit_high_pa"], rel=1e-5)
        assert figures["ant_reverse_ratio"] <= limit


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_minimum_off_nmos_from_a_to_vss_fails_the_reverse_ratio(tmp_path, corner):
    netlist = netlist_copy(tmp_path, "X0 VSS A dantenna l=0.815u w=0.75u",
                           "X0 VSS A dantenna l=0.815u w=0.75u\nXleak A VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u")
    (tmp_path / "extracted" / "sg13g2_antennanp.spice").write_text((EXTRACTED / "sg13g2_antennanp.spice").read_text())
    figures = run_bench(CORNERS[corner], tmp_path / corner, extracted=netlist.parent)
    assert figures["ant_reverse_ratio"] > spec_row("antenna_reverse_ratio")["max"]
    assert figures["ant_reverse_ratio"] == pytest.approx({"tt": 1.0365, "ss": 1.0338}[corner], abs=1e-4)


# reverse current with A high

def test_reverse_current_by_hand_is_ngspice_s_at_25_c(tmp_path):
    w, l = schematic_sides()
    tt = CORNERS["tt"]
    hand = hand_reverse(w, l, tt.vdd, tt.temp, bench_gmin(BENCH))
    diodes, total, _ = simulated_dantenna(tmp_path / "dantenna", w, l, tt.vdd, tt.temp, list(hand))
    for name, amps in hand.items():
        assert agrees(amps, diodes[name], 0.01), f"{name}: {amps:.4g} A by hand, {diodes[name]:.4g} A in ngspice"
    assert agrees(sum(hand.values()), total, 0.01)

    # the breakdown term of darea carries the current: ibv exp(-(bv - V) / (nbv Vt)), bv moved by tcv
    values = dantenna(kit_diodes(), w, l)[0][1]
    bv = values["bv"] - values["tcv"] * (tt.temp - values["tnom"])
    term = values["ibv"] * math.exp(-(bv - tt.vdd) / (values["nbv"] * thermal_voltage(tt.temp)))
    assert agrees(hand["D1"], term, 0.001)
    assert sum(hand.values()) - hand["D1"] < 1e-4 * hand["D1"]
    assert 80e-12 < hand["D1"] < 90e-12

    # at tnom, 27 C, Vt is 0.7 % larger and the current 6 % more, which 25 C must not match
    at_tnom = sum(hand_reverse(w, l, tt.vdd, 27.0, bench_gmin(BENCH)).values())
    assert not agrees(at_tnom, total, 0.03)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_reverse_current_by_hand_is_the_bench_figure(bench_figures, corner):
    w, l = schematic_sides()
    volts, celsius = CORNERS[corner].vdd, CORNERS[corner].temp
    hand = sum(hand_reverse(w, l, volts, celsius, bench_gmin(BENCH)).values()) * 1e12
    bench = bench_figures[corner]["ant_high_pa"]
    assert agrees(bench, hand, 0.01), f"{hand:.5g} pA by hand, {bench:.5g} pA in the bench at {corner}"


def test_ss_bench_current_needs_the_breakdown_voltage_s_tcv(bench_figures, tmp_path):
    # tcv moves bv by 0.1 V from 27 C to 125 C, 6 % of the current
    w, l = schematic_sides()
    ss = CORNERS["ss"]
    without = kit_copy(tmp_path, "tcv=0.001 nbv = 48.9", "tcv=0 nbv = 48.9")
    hand = sum(reverse_amps(values, area, ss.vdd, ss.temp, bench_gmin(BENCH))
               for _, values, area in dantenna(without, w, l)) * 1e12
    assert not agrees(bench_figures["ss"]["ant_high_pa"], hand, 0.03)


def test_dantenna_at_double_area_draws_the_same_current_and_twice_the_capacitance(tmp_path):
    w, l = schematic_sides()
    tt = CORNERS["tt"]
    gmin = bench_gmin(BENCH)
    single = sum(hand_reverse(w, l, tt.vdd, tt.temp, gmin).values())
    double = sum(hand_reverse(2 * w, l, tt.vdd, tt.temp, gmin).values())
    assert agrees(double, single, 0.01)

    _, single_amps, single_farads = simulated_dantenna(tmp_path / "single", w, l, tt.vdd, tt.temp, [])
    _, double_amps, double_farads = simulated_dantenna(tmp_path / "double", 2 * w, l, tt.vdd, tt.temp, [])
    assert agrees(single_amps, single, 0.01)
    assert agrees(double_amps, double, 0.01), f"{double:.4g} A by hand, {double_amps:.4g} A in ngspice"
    assert 1.9 <= double_farads / single_farads <= 2.1

    for sides, farads in (((w, l), single_farads), ((2 * w, l), double_farads)):
        hand = sum(junction_farads(values, area, tt.temp) for _, values, area in dantenna(kit_diodes(), *sides))
        assert agrees(farads, hand, 0.001), f"{sides}: {hand:.5g} F by hand, {farads:.5g} F in ngspice"


# liberty figures

LOAD_UNITS = {"ff": 1.0, "pf": 1e3}


def read_liberty(path):
    try:
        return liberty.read(path)
    except LibertyError as error:
        raise CheckError(str(error)) from None


def leakage_states(path, name, pin="A"):
    """{when: pW} of a one-input cell's two leakage_power groups, found by their when strings pin and !pin."""
    top = read_liberty(path)
    try:
        scale = liberty.leakage_scale(top)
        cell = top.one("cell", name)
        found = {}
        for group in cell.all("leakage_power"):
            if "when" not in group.attributes:
                raise CheckError(f"{group.where}: a leakage_power of {name} without when")
            when = group.value("when").replace(" ", "")
            if when not in (pin, f"!{pin}"):
                raise CheckError(f"{group.where}: when {when!r} is neither {pin} nor !{pin}")
            if when in found:
                raise CheckError(f"{group.where}: a second leakage_power when {when}")
            found[when] = group.number("value") * scale
    except LibertyError as error:
        raise CheckError(str(error)) from None
    missing = [when for when in (pin, f"!{pin}") if when not in found]
    if missing:
        raise CheckError(f"{path}: {name} has no leakage_power when {' or '.join(missing)}")
    return found


def pin_capacitance_ff(path, name, pin="A"):
    top = read_liberty(path)
    units = top.complex.get("capacitive_load_unit", [])
    if len(units) != 1 or len(units[0]) != 2 or units[0][1].lower() not in LOAD_UNITS:
        raise CheckError(f"{path}: capacitive_load_unit {units} is not one unit in pf or ff")
    try:
        scale = float(units[0][0]) * LOAD_UNITS[units[0][1].lower()]
        return top.one("cell", name).one("pin", pin).number("capacitance") * scale
    except (LibertyError, ValueError) as error:
        raise CheckError(f"{path}: {error}") from None


def check_leakage(path, high_pw, name="efi_ant_1"):
    """Raise unless the leakage when A is the bench's power with A high within 1 % and that when !A is below 1 pW."""
    states = leakage_states(path, name)
    if not agrees(states["A"], high_pw, 0.01):
        raise CheckError(f"{path}: {name} leaks {states['A']:.6g} pW when A, the bench {high_pw:.6g} pW")
    if not states["!A"] < 1:
        raise CheckError(f"{path}: {name} leaks {states['!A']:.6g} pW when !A, not below 1 pW")


def check_pin_capacitance(path, cap_ff, name="efi_ant_1"):
    value = pin_capacitance_ff(path, name)
    if not agrees(value, cap_ff, 0.01):
        raise CheckError(f"{path}: pin A of {name} is {value:.6g} fF, the bench {cap_ff:.6g} fF")


def case_copy(tmp_path, *changes):
    text = (CASES / "antenna_bench_cell.lib").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "antenna_bench_cell.lib"
    path.write_text(text)
    return path


def cell_block(text, name):
    start = text.index(f"cell ({name})")
    end = text.find("\n  cell (", start)
    return start, len(text) if end < 0 else end


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bench_power_with_a_high_is_its_current_times_vdd(bench_figures, corner):
    figures = bench_figures[corner]
    assert figures["ant_high_pa"] > 0
    assert agrees(figures["ant_high_pw"], figures["ant_high_pa"] * CORNERS[corner].vdd, 1e-4)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_leakage_is_the_bench_power_when_a_and_none_when_not_a(bench_figures, corner):
    check_leakage(liberty_path(corner), bench_figures[corner]["ant_high_pw"])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_pin_capacitance_is_the_bench_figure(bench_figures, corner):
    check_pin_capacitance(liberty_path(corner), bench_figures[corner]["ant_cap_ff"])


def test_liberty_with_the_whens_swapped_is_caught(tmp_path, bench_figures):
    text = liberty_path("tt").read_text()
    start, end = cell_block(text, "efi_ant_1")
    block = text[start:end]
    assert block.count('when : "A";') == 1 and block.count('when : "!A";') == 1
    block = block.replace('when : "A";', 'when : "high";').replace('when : "!A";', 'when : "A";')
    path = tmp_path / "swapped.lib"
    path.write_text(text[:start] + block.replace('when : "high";', 'when : "!A";') + text[end:])
    states = leakage_states(path, "efi_ant_1")
    assert states["!A"] > 20 and states["A"] < 1
    with pytest.raises(CheckError, match="when A, the bench"):
        check_leakage(path, bench_figures["tt"]["ant_high_pw"])


@pytest.mark.parametrize("when", ["A", "!A"])
def test_liberty_without_one_leakage_group_is_refused(tmp_path, when):
    text = liberty_path("tt").read_text()
    start, end = cell_block(text, "efi_ant_1")
    group = re.compile(r"    leakage_power \(\) \{\n      value : [^;]*;\n      when : \"" + re.escape(when) +
                       r"\";\n    \}\n")
    block, count = group.subn("", text[start:end])
    assert count == 1
    path = tmp_path / "missing.lib"
    path.write_text(text[:start] + block + text[end:])
    with pytest.raises(CheckError, match=f"no leakage_power when {re.escape(when)}$"):
        leakage_states(path, "efi_ant_1")


@pytest.mark.parametrize("high_pw, passes", [(100 / 1.0098, True), (100 / 1.0102, False), (100 / 0.9902, True),
                                             (100 / 0.9898, False)])
def test_liberty_leakage_just_either_side_of_1_percent(tmp_path, high_pw, passes):
    path = case_copy(tmp_path)
    if passes:
        check_leakage(path, high_pw)
    else:
        with pytest.raises(CheckError, match="when A, the bench"):
            check_leakage(path, high_pw)


@pytest.mark.parametrize("value, passes", [("0.999", True), ("1.001", False)])
def test_liberty_leakage_when_not_a_just_either_side_of_1_pw(tmp_path, value, passes):
    path = case_copy(tmp_path, ("value : 0.5;", f"value : {value};"))
    if passes:
        check_leakage(path, 100)
    else:
        with pytest.raises(CheckError, match="when !A, not below 1 pW"):
            check_leakage(path, 100)


def test_liberty_leakage_unit_is_followed(tmp_path):
    path = case_copy(tmp_path, ('"1pW"', '"1nW"'), ("value : 100;", "value : 0.1;"), ("value : 0.5;", "value : 0;"))
    check_leakage(path, 100)


@pytest.mark.parametrize("changes, words", [
    ([('when : "!A";', 'when : "A";')], "a second leakage_power when A"),
    ([('when : "!A";', 'when : "!B";')], "neither A nor !A"),
    ([('      when : "!A";\n', "")], "without when"),
    ([("value : 100;", "value : 1OO;")], "not a number"),
    ([('"1pW"', '"1 parsec"')], "not a unit of power"),
    ([("cell (efi_ant_1)", "cell (efi_ant_2)")], "0 groups cell"),
    ([("  }\n}\n", "  }\n")], "not closed"),
])
def test_garbled_liberty_leakage_is_refused(tmp_path, changes, words):
    with pytest.raises(CheckError, match=words):
        leakage_states(case_copy(tmp_path, *changes), "efi_ant_1")


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        leakage_states(tmp_path / "none.lib", "efi_ant_1")


@pytest.mark.parametrize("cap_ff, passes", [(0.75 / 1.0098, True), (0.75 / 1.0102, False), (0.75 / 0.9902, True),
                                            (0.75 / 0.9898, False)])
def test_liberty_capacitance_just_either_side_of_1_percent(tmp_path, cap_ff, passes):
    path = case_copy(tmp_path)
    if passes:
        check_pin_capacitance(path, cap_ff)
    else:
        with pytest.raises(CheckError, match="pin A of efi_ant_1 is 0.75 fF"):
            check_pin_capacitance(path, cap_ff)


@pytest.mark.parametrize("changes", [[("capacitance : 0.00075;", "capacitance : 0.75;")],
                                     [("(1,pf)", "(1,ff)")]])
def test_liberty_capacitance_a_factor_of_1000_off_is_caught(tmp_path, changes):
    with pytest.raises(CheckError, match="the bench 0.75 fF"):
        check_pin_capacitance(case_copy(tmp_path, *changes), 0.75)


@pytest.mark.parametrize("changes, words", [
    ([("  capacitive_load_unit (1,pf);\n", "")], "not one unit"),
    ([("(1,pf)", "(1,nf)")], "not one unit"),
    ([("(1,pf)", "(one,pf)")], "could not convert"),
    ([("capacitance : 0.00075;", "capacitance : 0.75f;")], "not a number"),
    ([("pin (A)", "pin (B)")], "0 groups pin"),
])
def test_garbled_liberty_capacitance_is_refused(tmp_path, changes, words):
    with pytest.raises(CheckError, match=words):
        pin_capacitance_ff(case_copy(tmp_path, *changes), "efi_ant_1")


# the kit's antenna cell

# the kit's Liberty figure may lie this share from three diodes' default gmin current; at ss it is 1.8 % above
KIT_GMIN_SHARE = 0.02


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_antennanp_liberty_leakage_is_within_2_percent_of_the_gmin_current_of_three_diodes(bench_figures, corner):
    # with A high the dantenna's three diodes are reverse biased and with A low the dpantenna's, each by
    # VDD; the kit's figure is gmin across three diodes, where its own model gives 85 pA through the dantenna
    vdd = CORNERS[corner].vdd
    states = leakage_states(kit_liberty(corner), "sg13g2_antennanp")
    gmin_pw = 3 * DEFAULT_GMIN * vdd ** 2 * 1e12
    for when, pw in states.items():
        assert agrees(pw, gmin_pw, KIT_GMIN_SHARE), f"{when}: {pw:.6g} pW, 3 gmin VDD^2 {gmin_pw:.6g} pW"
    assert bench_figures[corner]["kit_high_pa"] * vdd > 20 * states["A"]
    assert bench_figures[corner]["ant_high_pw"] > 20 * states["A"]


def test_kit_antennanp_liberty_leakage_lies_1_8_percent_above_the_gmin_current_at_ss():
    tt, ss = (leakage_states(kit_liberty(corner), "sg13g2_antennanp")["A"] for corner in ("tt", "ss"))
    assert agrees(tt, 3 * DEFAULT_GMIN * 1.2 ** 2 * 1e12, 0.001)
    assert round(100 * (ss / (3 * DEFAULT_GMIN * 1.08 ** 2 * 1e12) - 1), 1) == 1.8
    assert not agrees(ss, 3 * DEFAULT_GMIN * 1.08 ** 2 * 1e12, 0.01)


# the gmin line

def bench_gmin(path):
    """The gmin that a deck's option lines set; none, two, or one that is not a number is refused."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: missing") from None
    found = []
    for line in text.splitlines():
        match = re.match(r"\s*\.?options?\s(.*)", line, re.I)
        if not match:
            continue
        left = PAIR.sub("", match.group(1)).strip()
        if left:
            raise CheckError(f"{path}: unreadable option line: {line.strip()}")
        found += [spice_number(value, f"{path}: gmin") for key, value in PAIR.findall(match.group(1))
                  if key.lower() == "gmin"]
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} gmin options, one expected")
    return found[0]


def check_gmin(path):
    value = bench_gmin(path)
    if value != rowbench.ANTENNA_GMIN:
        raise CheckError(f"{path}: gmin {value:g}, the Liberty deck's {rowbench.ANTENNA_GMIN:g}")


def bench_copy(tmp_path, old, new):
    text = BENCH.read_text()
    assert old in text
    path = tmp_path / "antenna.sp"
    path.write_text(text.replace(old, new))
    return path


def test_bench_gmin_is_the_liberty_deck_s(tmp_path):
    assert bench_gmin(BENCH) == rowbench.ANTENNA_GMIN == 1e-15
    check_gmin(BENCH)
    deck = rowbench.antenna_deck(CORNERS["tt"], "efi_ant_1", EXTRACTED / "efi_ant_1.spice")
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    check_gmin(path)


@pytest.mark.parametrize("line", [".option gmin=1f", ".options gmin=1e-15 reltol=1e-4", ".OPTION GMIN=1.0e-15"])
def test_same_gmin_written_otherwise_is_taken(tmp_path, line):
    check_gmin(bench_copy(tmp_path, ".option gmin=1e-15", line))


@pytest.mark.parametrize("old, new, words", [
    (".option gmin=1e-15\n", "", "0 gmin options"),
    (".option gmin=1e-15", ".option gmin=1e-12", "gmin 1e-12, the Liberty deck's 1e-15"),
    (".option gmin=1e-15", ".option gmin=1.001e-15", "gmin 1.001e-15"),
    (".option gmin=1e-15", ".option gmin=0.999e-15", "gmin 9.99e-16"),
    (".option gmin=1e-15", ".option gmin=1e-15x", "'1e-15x' is not a number"),
    (".option gmin=1e-15", ".option gmin=", "unreadable option line"),
    (".control\n", ".control\noption gmin=1e-12\n", "2 gmin options"),
])
def test_bench_gmin_missing_or_other_is_refused(tmp_path, old, new, words):
    with pytest.raises(CheckError, match=words):
        check_gmin(bench_copy(tmp_path, old, new))


def test_missing_bench_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        bench_gmin(tmp_path / "antenna.sp")


def test_default_gmin_would_be_31_percent_of_the_current_at_minus_40_c():
    w, l = schematic_sides()
    hand = sum(hand_reverse(w, l, 1.2, -40.0, DEFAULT_GMIN).values())
    assert round(3 * DEFAULT_GMIN * 1.2 / hand * 100) == 31
