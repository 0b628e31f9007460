import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from efidle.block import platform_folder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "block" / "spares.tcl"
HARNESS = CASES / "spares_harness.tcl"
NETLIST = CASES / "spares_top.v"
DESIGN_INSTANCES = {"u_inv"}
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
TIE_OUTPUTS = {1: ("efi_tiehi_1", "L_HI"), 0: ("efi_tielo_1", "L_LO")}
TIES = "tie efi_tiehi_1 L_HI 1\ntie efi_tielo_1 L_LO 0\n"

LIBRARY_SPARES = {
    "spare_efi_inv_1": ("efi_inv_1", {"A": 0}),
    "spare_efi_nand2_eq": ("efi_nand2_eq", {"A": 0, "B": 0}),
    "spare_efi_nand2_lng": ("efi_nand2_lng", {"A": 0, "B": 0}),
    "spare_efi_nand2_min": ("efi_nand2_min", {"A": 0, "B": 0}),
    "spare_efi_nand2_eq_mixed": ("efi_nand2_eq", {"A": 1, "B": 0}),
}
LIBRARY_ECO_TIES = {"spare_efi_tiehi_1": ("efi_tiehi_1", "L_HI"), "spare_efi_tielo_1": ("efi_tielo_1", "L_LO")}
STAND_IN_SPARES = {"spare_sg13g2_nor2_1": ("sg13g2_nor2_1", {"A": 1, "B": 0})}

INSTANCE_LINE = re.compile(r"harness: (\w+) inst (\S+) (\S+) ([01]) ?(.*)")
NET_LINE = re.compile(r"harness: (\w+) net (\S+) ([01]) ?(.*)")


@dataclass(frozen=True)
class Instance:
    master: str
    dont_touch: bool
    pins: dict


@dataclass(frozen=True)
class Net:
    dont_touch: bool
    pins: frozenset


@dataclass
class Dump:
    instances: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


@dataclass
class Run:
    returncode: int
    output: str
    odb_written: bool
    stages: dict
    refusal: str

    def inserted_instances(self):
        return {name: instance for name, instance in self.stages["inserted"].instances.items()
                if name not in self.stages["linked"].instances}

    def inserted_nets(self):
        return {name: net for name, net in self.stages["inserted"].nets.items()
                if name not in self.stages["linked"].nets and name not in SUPPLIES}


def read_dump(output):
    stages = {}
    refusal = ""
    for line in output.splitlines():
        if line.startswith("harness: refusal "):
            refusal = line[len("harness: refusal "):]
        elif found := INSTANCE_LINE.fullmatch(line):
            stage, name, master, dont_touch, terms = found.groups()
            pins = dict(term.split("=", 1) for term in terms.split())
            stages.setdefault(stage, Dump()).instances[name] = Instance(master, dont_touch == "1", pins)
        elif found := NET_LINE.fullmatch(line):
            stage, name, dont_touch, pins = found.groups()
            members = frozenset(tuple(pin.rsplit("/", 1)) for pin in pins.split())
            stages.setdefault(stage, Dump()).nets[name] = Net(dont_touch == "1", members)
    return stages, refusal


def run_harness(folder, plan, **settings):
    assert shutil.which("openroad"), "openroad is not on PATH"
    odb = folder / "out.odb"
    # drop any spare settings of the calling shell so that each case sees only its own
    env = {name: value for name, value in os.environ.items() if not name.startswith(("SPARE_", "SPARES_"))}
    env.update(SPARES_KIT=str(platform_folder()), SPARES_LIBRARY=str(ROOT), SPARES_NETLIST=str(NETLIST),
               SPARES_SCRIPT=str(SCRIPT), SPARES_ODB=str(odb))
    if plan is not None:
        env["SPARE_PLAN"] = str(plan)
    env.update(settings)
    done = subprocess.run(["openroad", "-exit", "-no_init", str(HARNESS)], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    stages, refusal = read_dump(output)
    return Run(done.returncode, output, odb.exists(), stages, refusal)


def accepted(run):
    assert run.returncode == 0 and run.odb_written, run.output
    assert {"linked", "inserted", "kept"} <= run.stages.keys(), run.output
    return run


def tie_suffix(level):
    return "hi" if level else "lo"


def expected_masters(spares, eco_ties):
    masters = Counter(master for master, _ in eco_ties.values())
    for master, levels in spares.values():
        masters[master] += 1
        for level in set(levels.values()):
            masters[TIE_OUTPUTS[level][0]] += 1
    return masters


def assert_held(run, spares):
    instances = run.stages["inserted"].instances
    nets = run.stages["inserted"].nets
    for name, (master, levels) in spares.items():
        for level in set(levels.values()):
            net_name = f"{name}_{tie_suffix(level)}"
            tie_name = f"{name}_tie{tie_suffix(level)}"
            tie_master, tie_pin = TIE_OUTPUTS[level]
            assert instances[tie_name].master == tie_master
            assert instances[tie_name].pins[tie_pin] == net_name
            held = {(name, pin) for pin, pin_level in levels.items() if pin_level == level}
            assert nets[net_name].pins == held | {(tie_name, tie_pin)}
            assert all(instances[name].pins[pin] == net_name for _, pin in held)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return accepted(run_harness(tmp_path_factory.mktemp("library"), CASES / "spares_library.plan"))


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    return accepted(run_harness(tmp_path_factory.mktemp("stand_in"), CASES / "spares_stand_in.plan",
                                SPARE_ANTENNA_NET="a"))


def test_each_library_spare_is_inserted_once(library):
    instances = library.stages["inserted"].instances
    masters = Counter(instance.master for name, instance in instances.items() if name.startswith("spare_"))
    assert masters == expected_masters(LIBRARY_SPARES, LIBRARY_ECO_TIES)
    assert {name for name in instances if not name.startswith("spare_")} == DESIGN_INSTANCES


def test_library_spare_inputs_are_held_by_ties_of_their_level(library):
    assert_held(library, LIBRARY_SPARES)


def test_library_spare_outputs_are_open(library):
    instances = library.stages["inserted"].instances
    for name in LIBRARY_SPARES:
        assert instances[name].pins["Y"] == "-"
    for name, (_, pin) in LIBRARY_ECO_TIES.items():
        assert instances[name].pins[pin] == "-"


def test_inserted_objects_are_dont_touch(library):
    assert library.inserted_nets()
    assert all(instance.dont_touch for instance in library.inserted_instances().values())
    assert all(net.dont_touch for net in library.inserted_nets().values())


def test_inserted_instances_take_the_supplies(library):
    for instance in library.inserted_instances().values():
        assert {pin: instance.pins[pin] for pin in SUPPLIES} == SUPPLIES


def test_spares_survive_eliminate_dead_logic(library):
    assert library.stages["kept"] == library.stages["inserted"]


def test_spares_without_dont_touch_are_eliminated(tmp_path):
    run = accepted(run_harness(tmp_path, CASES / "spares_library.plan", SPARES_CLEAR="1"))
    assert len(run.inserted_instances()) == sum(expected_masters(LIBRARY_SPARES, LIBRARY_ECO_TIES).values())
    assert run.stages["kept"].instances.keys() == DESIGN_INSTANCES
    assert not run.inserted_nets().keys() & run.stages["kept"].nets.keys()


def test_kit_stand_ins_are_inserted_and_held(stand_in):
    instances = stand_in.stages["inserted"].instances
    assert instances["spare_sg13g2_nor2_1"].master == "sg13g2_nor2_1"
    assert instances["spare_sg13g2_antennanp"].master == "sg13g2_antennanp"
    assert_held(stand_in, STAND_IN_SPARES)
    assert instances["spare_sg13g2_nor2_1"].pins["Y"] == "-"


def test_kit_antenna_sits_on_the_named_net(stand_in):
    assert stand_in.stages["inserted"].instances["spare_sg13g2_antennanp"].pins["A"] == "a"
    assert ("spare_sg13g2_antennanp", "A") in stand_in.stages["inserted"].nets["a"].pins


def test_kit_stand_ins_are_dont_touch_and_kept(stand_in):
    inserted = stand_in.inserted_instances()
    assert {"spare_sg13g2_nor2_1", "spare_sg13g2_antennanp"} <= inserted.keys()
    assert all(instance.dont_touch for instance in inserted.values())
    assert all(net.dont_touch for net in stand_in.inserted_nets().values())
    assert stand_in.stages["kept"] == stand_in.stages["inserted"]


REFUSALS = [
    pytest.param(TIES + "spare efi_nokit_1 A=0\n", {}, r"no LEF master efi_nokit_1", id="unknown_master"),
    pytest.param(TIES + "spare efi_inv_1 Z=0\n", {}, r"efi_inv_1 has no input Z", id="no_such_input"),
    pytest.param(TIES + "spare efi_nand2_eq A=0 B=0 A=1\n", {}, r"input A of efi_nand2_eq is held twice",
                 id="input_held_twice"),
    pytest.param(TIES + "spare efi_nand2_eq A=0\n", {}, r"holds A, its inputs are A B", id="input_unheld"),
    pytest.param("tie efi_tielo_1 L_LO 0\nspare efi_inv_1 A=1\n", {}, r"no tie cell for level 1",
                 id="level_without_tie"),
    pytest.param(TIES + "spare efi_inv_1 A=2\n", {}, r"'A=2' is not PIN=0 or PIN=1", id="spare_level_2"),
    pytest.param("tie efi_tiehi_1 L_HI 2\n", {}, r"tie level 2 is neither 0 nor 1", id="tie_level_2"),
    pytest.param(TIES + "tie efi_tiehi_1 L_HI 1 as=second\n", {}, r"a second tie cell for level 1",
                 id="second_tie_of_a_level"),
    pytest.param("tie efi_inv_1 Y 1\n", {}, r"efi_inv_1 is no tie cell with the single output Y",
                 id="logic_cell_as_tie"),
    pytest.param(TIES + "tie efi_tiehi_1 L_HI\n", {}, r":3: cannot read 'tie efi_tiehi_1 L_HI'",
                 id="garbled_line"),
    pytest.param(TIES + "spares efi_inv_1 A=0\n", {}, r":3: cannot read", id="unknown_kind"),
    pytest.param("", {}, r"the plan names no cell", id="empty_plan"),
    pytest.param("# nothing yet\n\n", {}, r"the plan names no cell", id="comments_only"),
    pytest.param(None, {}, r"no spare plan", id="missing_plan_file"),
    pytest.param("antenna sg13g2_antennanp A\n", {}, r"SPARE_ANTENNA_NET names no net for sg13g2_antennanp",
                 id="antenna_without_net"),
    pytest.param("antenna sg13g2_antennanp A\n", {"SPARE_ANTENNA_NET": "nonet"},
                 r"no net nonet for sg13g2_antennanp", id="antenna_on_unknown_net"),
    pytest.param("antenna efi_inv_1 A\n", {"SPARE_ANTENNA_NET": "a"},
                 r"efi_inv_1 is no antenna cell with the single input A", id="logic_cell_as_antenna"),
    pytest.param(TIES + "spare efi_inv_1 A=0\nspare efi_inv_1 A=1\n", {},
                 r"instance spare_efi_inv_1 is named twice", id="name_used_twice"),
    pytest.param(TIES + "spare efi_inv_1 A=0 as=u_inv\n", {}, r"instance u_inv is named twice",
                 id="name_of_a_design_instance"),
    pytest.param(TIES + "spare efi_inv_1 A=0 as=spare_x\nspare efi_inv_1 A=0 as=spare_x_tielo\n", {},
                 r"instance spare_x_tielo is named twice", id="name_of_a_derived_tie"),
    pytest.param(TIES + "spare efi_inv_1 A=0\n", {"SPARE_POWER_NET": "a"}, r"net a is SIGNAL, not POWER",
                 id="power_net_is_a_signal"),
    pytest.param(TIES + "spare efi_inv_1 A=0\n", {"SPARE_GROUND_NET": "VDD"}, r"power and ground are both net VDD",
                 id="ground_net_is_the_power_net"),
    pytest.param("tie efi_tielo_1 L_LO 1\ntie efi_tiehi_1 L_HI 0\nspare efi_inv_1 A=0\n", {},
                 r"efi_tielo_1 drives L_LO to '0' in its Liberty, not 1", id="tie_level_against_liberty"),
    pytest.param(TIES + "spare efi_inv_1 A=0 as=spare_first as=spare_second\n", {}, r"a second as=",
                 id="name_given_twice"),
]


@pytest.mark.parametrize("plan, settings, message", REFUSALS)
def test_refused_plan_changes_nothing(tmp_path, plan, settings, message):
    plan_path = tmp_path / "refused.plan"
    if plan is not None:
        plan_path.write_text(plan)
    run = run_harness(tmp_path, plan_path, **settings)
    assert run.returncode == 1, run.output
    assert run.refusal.startswith("spares: ") and re.search(message, run.refusal), run.output
    assert not run.odb_written
    assert run.stages["refused"] == run.stages["linked"]


def test_unset_plan_is_refused(tmp_path):
    run = run_harness(tmp_path, None)
    assert run.returncode == 1, run.output
    assert run.refusal == "spares: SPARE_PLAN names no spare plan"
    assert not run.odb_written
    assert run.stages["refused"] == run.stages["linked"]


def test_plan_path_of_a_folder_is_refused(tmp_path):
    run = run_harness(tmp_path, tmp_path)
    assert run.returncode == 1, run.output
    assert run.refusal == f"spares: {tmp_path}: no spare plan"
    assert not run.odb_written
