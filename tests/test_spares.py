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
    pytest.param(TIES + "tie sg13g2_tiehi L_HI 1 as=second\n", {}, r"a second tie cell for level 1",
                 id="second_tie_cell_of_a_level"),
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


# a second tie record of the same cell is one more ECO constant
def test_a_second_tie_of_the_same_cell_is_inserted(tmp_path):
    plan_path = tmp_path / "ties.plan"
    plan_path.write_text(TIES + "tie efi_tiehi_1 L_HI 1 as=spare_second_tiehi\n")
    run = accepted(run_harness(tmp_path, plan_path))
    assert run.inserted_instances()["spare_second_tiehi"].master == "efi_tiehi_1"
    assert run.inserted_instances()["spare_second_tiehi"].pins["L_HI"] == "-"


# cluster

CLUSTER_LEF = CASES / "efi_spare_c.lef"
CLUSTER_LIBERTY = CASES / "spare_cluster.lib"
TYPICAL = "efidle_typ_1p20V_25C.lib"
CLUSTER = "cluster efi_spare_c A=1:L_HI B=0:L_LO A2=1:L_HI\n"
CLUSTER_LOW = "cluster efi_spare_c A=0:L_LO B=0:L_LO A2=0:L_LO as=spare_cluster_low\n"
KIT_CLUSTER = ("tie sg13g2_tiehi L_HI 1 as=spare_group_tiehi\n"
               "tie sg13g2_tielo L_LO 0 as=spare_group_tielo\n"
               "spare sg13g2_nand2_1 A=1 B=1 as=spare_group_Y ties=spare_group\n"
               "spare sg13g2_inv_1 A=0 as=spare_group_Y2 ties=spare_group\n")


def cell_group(text, name):
    """A Liberty text split around one cell group: the text before it, the group, and the text after it."""
    lines = text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines) if line.strip() == f"cell ({name}) {{"]
    assert len(heads) == 1, f"{len(heads)} cell groups {name}"
    depth = 0
    for end in range(heads[0], len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            break
    return "".join(lines[:heads[0]]), "".join(lines[heads[0]:end + 1]), "".join(lines[end + 1:])


def cluster_views(folder):
    """A library folder of efidle's committed LEF and typical Liberty, with the case's efi_spare_c in place of any
    committed one, for case_libraries."""
    (folder / "lef").mkdir(parents=True)
    (folder / "lib").mkdir()
    for lef in sorted((ROOT / "lef").glob("efi_*.lef")):
        shutil.copyfile(lef, folder / "lef" / lef.name)
    shutil.copyfile(CLUSTER_LEF, folder / "lef" / CLUSTER_LEF.name)
    text = (ROOT / "lib" / TYPICAL).read_text()
    if "cell (efi_spare_c) {" in text:
        before, _, after = cell_group(text, "efi_spare_c")
        text = before + after
    _, group, _ = cell_group(CLUSTER_LIBERTY.read_text(), "efi_spare_c")
    closing = text.rstrip().rfind("}")
    (folder / "lib" / TYPICAL).write_text(text[:closing] + group + "}\n")
    return folder


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return cluster_views(tmp_path_factory.mktemp("views"))


def run_cluster(folder, views, text, **settings):
    plan_path = folder / "cluster.plan"
    plan_path.write_text(text)
    return run_harness(folder, plan_path, SPARES_LIBRARY=str(views), **settings)


@pytest.fixture(scope="module")
def cluster(tmp_path_factory, views):
    return accepted(run_cluster(tmp_path_factory.mktemp("cluster"), views, TIES + CLUSTER + CLUSTER_LOW))


@pytest.fixture(scope="module")
def kit_cluster(tmp_path_factory, views):
    return accepted(run_cluster(tmp_path_factory.mktemp("kit_cluster"), views, KIT_CLUSTER))


def test_the_case_views_hold_the_cluster_alone(views):
    text = (views / "lib" / TYPICAL).read_text()
    assert text.count("cell (efi_spare_c) {") == 1
    assert text.count("cell (efi_nand2_min) {") == 1


def test_cluster_inputs_are_joined_to_its_own_tie_pins(cluster):
    instance = cluster.stages["inserted"].instances["spare_efi_spare_c"]
    nets = cluster.stages["inserted"].nets
    assert instance.master == "efi_spare_c"
    assert {pin: instance.pins[pin] for pin in ("A", "B", "A2", "L_HI", "L_LO")} == {
        "A": "spare_efi_spare_c_L_HI", "B": "spare_efi_spare_c_L_LO", "A2": "spare_efi_spare_c_L_HI",
        "L_HI": "spare_efi_spare_c_L_HI", "L_LO": "spare_efi_spare_c_L_LO"}
    assert nets["spare_efi_spare_c_L_HI"].pins == {("spare_efi_spare_c", "L_HI"), ("spare_efi_spare_c", "A"),
                                                   ("spare_efi_spare_c", "A2")}
    assert nets["spare_efi_spare_c_L_LO"].pins == {("spare_efi_spare_c", "L_LO"), ("spare_efi_spare_c", "B")}


def test_cluster_outputs_and_an_unused_tie_pin_are_open(cluster):
    instances = cluster.stages["inserted"].instances
    assert instances["spare_efi_spare_c"].pins["Y"] == "-" and instances["spare_efi_spare_c"].pins["Y2"] == "-"
    low = instances["spare_cluster_low"]
    assert low.pins["L_HI"] == "-"
    assert {low.pins[pin] for pin in ("A", "B", "A2", "L_LO")} == {"spare_cluster_low_L_LO"}
    assert "spare_cluster_low_L_HI" not in cluster.stages["inserted"].nets


def test_cluster_takes_no_tie_of_its_own(cluster):
    masters = Counter(instance.master for instance in cluster.inserted_instances().values())
    assert masters == {"efi_spare_c": 2, "efi_tiehi_1": 1, "efi_tielo_1": 1}


def test_cluster_is_dont_touch_with_its_rails_and_kept(cluster):
    inserted = cluster.inserted_instances()
    assert set(cluster.inserted_nets()) == {"spare_efi_spare_c_L_HI", "spare_efi_spare_c_L_LO",
                                            "spare_cluster_low_L_LO"}
    assert all(instance.dont_touch for instance in inserted.values())
    assert all(net.dont_touch for net in cluster.inserted_nets().values())
    for instance in inserted.values():
        assert {pin: instance.pins[pin] for pin in SUPPLIES} == SUPPLIES
    assert cluster.stages["kept"] == cluster.stages["inserted"]


def test_group_spares_share_the_ties_of_their_group(kit_cluster):
    instances = kit_cluster.stages["inserted"].instances
    nets = kit_cluster.stages["inserted"].nets
    assert instances["spare_group_tiehi"].pins["L_HI"] == "spare_group_hi"
    assert instances["spare_group_tielo"].pins["L_LO"] == "spare_group_lo"
    assert nets["spare_group_hi"].pins == {("spare_group_tiehi", "L_HI"), ("spare_group_Y", "A"),
                                           ("spare_group_Y", "B")}
    assert nets["spare_group_lo"].pins == {("spare_group_tielo", "L_LO"), ("spare_group_Y2", "A")}
    masters = Counter(instance.master for instance in kit_cluster.inserted_instances().values())
    assert masters == {"sg13g2_tiehi": 1, "sg13g2_tielo": 1, "sg13g2_nand2_1": 1, "sg13g2_inv_1": 1}


def test_group_spares_are_dont_touch_and_kept(kit_cluster):
    assert set(kit_cluster.inserted_nets()) == {"spare_group_hi", "spare_group_lo"}
    assert all(instance.dont_touch for instance in kit_cluster.inserted_instances().values())
    assert all(net.dont_touch for net in kit_cluster.inserted_nets().values())
    assert kit_cluster.stages["kept"] == kit_cluster.stages["inserted"]


CLUSTER_REFUSALS = [
    pytest.param(TIES + "cluster efi_spare_c A=1:L_HI B=0:L_LO Z=1:L_HI\n", r"efi_spare_c has no input Z",
                 id="no_such_input"),
    pytest.param(TIES + "cluster efi_spare_c A=1:L_LO B=0:L_LO A2=1:L_HI\n",
                 r"L_LO of efi_spare_c is the tie pin of level 0, the wrong level for A=1",
                 id="tie_pin_of_wrong_level"),
    pytest.param(TIES + "cluster efi_spare_c A=1:L_HI B=0:L_LO A2=1:L_HI A=0:L_LO\n",
                 r"input A of efi_spare_c is joined twice", id="input_joined_twice"),
    pytest.param(TIES + "cluster efi_spare_c A=1:L_HI B=0:L_LO\n", r"joins A B, its inputs are A A2 B",
                 id="input_unjoined"),
    pytest.param(TIES + "cluster efi_spare_c A=1:Y B=0:L_LO A2=1:L_HI\n",
                 r"Y of efi_spare_c is no tie pin, because its Liberty function is", id="logic_output_as_tie_pin"),
    pytest.param(TIES + "cluster efi_spare_c A=1:A2 B=0:L_LO A2=1:L_HI\n",
                 r"A2 of efi_spare_c is no tie pin, because it is no output", id="input_as_tie_pin"),
    pytest.param(TIES + "cluster efi_spare_c A=1:L_NONE B=0:L_LO A2=1:L_HI\n",
                 r"L_NONE of efi_spare_c is no tie pin", id="no_such_tie_pin"),
    pytest.param(TIES + "cluster efi_spare_c A=1 B=0:L_LO A2=1:L_HI\n", r"'A=1' is not PIN=LEVEL:TIE",
                 id="join_without_tie_pin"),
    pytest.param(TIES + "cluster efi_spare_c A=2:L_HI B=0:L_LO A2=1:L_HI\n", r"'A=2:L_HI' is not PIN=LEVEL:TIE",
                 id="join_level_2"),
    pytest.param(TIES + "cluster efi_spare_c\n", r":3: cannot read", id="cluster_without_joins"),
    pytest.param(TIES + "cluster efi_nokit_1 A=1:L_HI\n", r"no LEF master efi_nokit_1", id="unknown_cluster"),
    pytest.param(TIES + CLUSTER + "spare efi_inv_1 A=0 as=spare_efi_spare_c\n",
                 r"instance spare_efi_spare_c is named twice", id="cluster_name_used_twice"),
    pytest.param("spare sg13g2_nand2_1 A=1 B=1 ties=spare_group\n",
                 r"no tie record spare_group_tiehi of level 1 above it for A", id="group_without_ties"),
    pytest.param("spare sg13g2_nand2_1 A=1 B=1 ties=spare_group\ntie sg13g2_tiehi L_HI 1 as=spare_group_tiehi\n",
                 r"no tie record spare_group_tiehi of level 1 above it for A", id="group_tie_below"),
    pytest.param("tie sg13g2_tielo L_LO 0 as=spare_group_tiehi\nspare sg13g2_inv_1 A=1 ties=spare_group\n",
                 r"no tie record spare_group_tiehi of level 1 above it for A", id="group_tie_of_wrong_level"),
    pytest.param(KIT_CLUSTER + "spare sg13g2_inv_1 A=0 as=spare_other ties=spare_group ties=spare_group\n",
                 r"a second ties=", id="group_given_twice"),
    pytest.param("tie sg13g2_tiehi L_HI 1 ties=spare_group\n", r":1: cannot read", id="group_on_a_tie"),
    pytest.param("tie sg13g2_tiehi L_HI 1\nspare sg13g2_inv_1 A=1 ties=\n", r":2: cannot read",
                 id="group_without_name"),
    pytest.param(KIT_CLUSTER + "spare sg13g2_inv_1 A=0 as=spare_group\n", r"instance spare_group_tiehi is named twice",
                 id="group_tie_named_by_a_spare"),
]


@pytest.mark.parametrize("plan, message", CLUSTER_REFUSALS)
def test_refused_cluster_plan_changes_nothing(tmp_path, views, plan, message):
    run = run_cluster(tmp_path, views, plan)
    assert run.returncode == 1, run.output
    assert run.refusal.startswith("spares: ") and re.search(message, run.refusal), run.output
    assert not run.odb_written
    assert run.stages["refused"] == run.stages["linked"]
