import json
from pathlib import Path

import pytest

from efidle.block import CONFIG, BlockError, flow, logs, results
from efidle.block.plan import Record

CASES = Path(__file__).resolve().parent / "cases"
STEPS = (("synth", ("1_synth.odb",)), ("place", ("3_place.odb",)), ("route", ("5_route.odb", "5_route.def")))
# the fake make fails the step it is given, and its route step leaves 5_route.def out
FAKE_MAKE = """#!/bin/sh
for word in "$@"; do step=$word; done
printf "%s\\n" "$@" > {work}/arguments.txt
echo "making $step"
if [ "$step" = "{failing}" ]; then
  echo "error: $step stopped"
  exit 2
fi
mkdir -p {results}
case $step in
  synth) touch {results}/1_synth.odb ;;
  place) touch {results}/3_place.odb ;;
  route) touch {results}/5_route.odb ;;
esac
"""


@pytest.fixture
def flow_home(tmp_path, monkeypatch):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    return home


def fake_make(tmp_path, work, failing=""):
    path = tmp_path / "make"
    path.write_text(FAKE_MAKE.format(work=work, results=results(work), failing=failing))
    path.chmod(0o755)
    return str(path)


def work_folder(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    return work


# config.mk

@pytest.mark.parametrize("line", ["export SPARE_ANTENNA_NET = en", "SPARE_ANTENNA_NET := en",
                                  "SPARE_ANTENNA_NET ?= en", "export SPARE_ANTENNA_NET=en"])
def test_setting_is_read_from_one_assignment(tmp_path, line):
    config = tmp_path / "config.mk"
    config.write_text(f"export DESIGN_NAME = counter8\n{line}\nexport PLACE_DENSITY = 0.30\n")
    assert flow.setting("SPARE_ANTENNA_NET", config) == "en"


def test_design_config_names_the_antenna_net():
    assert flow.setting("SPARE_ANTENNA_NET", CONFIG) == "en"


@pytest.mark.parametrize("text, words", [
    ("export DESIGN_NAME = counter8\n# export SPARE_ANTENNA_NET = en\n", "0 assignments of SPARE_ANTENNA_NET"),
    ("export SPARE_ANTENNA_NET = en\nexport SPARE_ANTENNA_NET = rst\n", "2 assignments of SPARE_ANTENNA_NET"),
])
def test_setting_missing_or_assigned_twice_is_refused(tmp_path, text, words):
    config = tmp_path / "config.mk"
    config.write_text(text)
    with pytest.raises(BlockError, match=words):
        flow.setting("SPARE_ANTENNA_NET", config)


def test_setting_with_an_appended_assignment_is_refused(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export SPARE_ANTENNA_NET = en\nexport SPARE_ANTENNA_NET += rst\n")
    with pytest.raises(BlockError):
        flow.setting("SPARE_ANTENNA_NET", config)


def test_missing_config_is_refused(tmp_path):
    with pytest.raises(BlockError, match="config.mk: missing"):
        flow.setting("SPARE_ANTENNA_NET", tmp_path / "config.mk")


# flow steps

def test_each_step_runs_in_turn_and_leaves_its_log(tmp_path, flow_home):
    work = work_folder(tmp_path)
    times = flow.run(work, {"DESIGN_CONFIG": "config.mk"}, STEPS[:2], make=fake_make(tmp_path, work))
    assert list(times) == ["synth", "place"]
    assert (work / "place.out").read_text() == "making place\n"


def test_each_setting_is_one_make_argument(tmp_path, flow_home):
    work = work_folder(tmp_path)
    settings = {"TIEHI_CELL_AND_PORT": "efi_tiehi_1 L_HI", "TIELO_CELL_AND_PORT": "efi_tielo_1 L_LO"}
    flow.run(work, settings, STEPS[:1], make=fake_make(tmp_path, work))
    assert (work / "arguments.txt").read_text().splitlines() == [
        "-C", str(flow_home), "TIEHI_CELL_AND_PORT=efi_tiehi_1 L_HI", "TIELO_CELL_AND_PORT=efi_tielo_1 L_LO", "synth"]


def test_fill_cells_and_cores_are_one_make_argument_each():
    ties = {"1": Record("tie", "efi_tiehi_1", "spare_efi_tiehi_1", pin="L_HI", level="1"),
            "0": Record("tie", "efi_tielo_1", "spare_efi_tielo_1", pin="L_LO", level="0")}
    found = flow.variables("work", "spares.plan", ties, ("sg13g2_fill_1", "sg13g2_decap_8"), 4)
    assert (found["FILL_CELLS"], found["NUM_CORES"]) == ("sg13g2_fill_1 sg13g2_decap_8", "4")
    assert "FILL_CELLS" not in flow.variables("work", "spares.plan", ties)


def test_a_failed_step_stops_the_flow_with_the_step_named(tmp_path, flow_home):
    work = work_folder(tmp_path)
    with pytest.raises(BlockError, match=r"(?s)flow step place failed with exit status 2.*error: place stopped"):
        flow.run(work, {}, STEPS, make=fake_make(tmp_path, work, failing="place"))
    assert not (work / "route.out").exists()


def test_a_step_that_leaves_a_result_out_is_refused(tmp_path, flow_home):
    work = work_folder(tmp_path)
    with pytest.raises(BlockError, match="flow step route left no 5_route.def in"):
        flow.run(work, {}, STEPS, make=fake_make(tmp_path, work))


def test_a_make_that_cannot_run_is_refused(tmp_path, flow_home):
    work = work_folder(tmp_path)
    with pytest.raises(BlockError, match="flow step synth: cannot run"):
        flow.run(work, {}, STEPS, make=str(tmp_path / "nomake"))


# flows at once

# each run's make waits, a bounded number of times, until every run has started, so flows run one after the
# other would fail; the run named in failing stops
BARRIER_MAKE = """#!/bin/sh
for word in "$@"; do
  case $word in WORK_HOME=*) work=${{word#WORK_HOME=}} ;; esac
  step=$word
done
touch "$work/started"
for other in {works}; do
  tries=0
  until [ -e "$other/started" ]; do
    tries=$((tries + 1))
    if [ $tries -gt 1000 ]; then
      echo "$other never started"
      exit 3
    fi
    sleep 0.01
  done
done
if [ "$work" = "{failing}" ]; then
  echo "error: $step stopped"
  exit 2
fi
mkdir -p "$work/{results}"
touch "$work/{results}/1_synth.odb"
"""


def barrier_runs(tmp_path, failing=""):
    works = {name: tmp_path / name for name in ("efidle-filled", "kit-filled")}
    for work in works.values():
        work.mkdir()
    make = tmp_path / "make"
    make.write_text(BARRIER_MAKE.format(works=" ".join(str(work) for work in works.values()),
                                        failing=works.get(failing, ""), results=results(Path()).as_posix()))
    make.chmod(0o755)
    return {name: (work, {"WORK_HOME": str(work)}) for name, work in works.items()}, str(make)


def test_flows_run_at_once_and_each_gives_its_wall_time(tmp_path, flow_home):
    runs, make = barrier_runs(tmp_path)
    walls = flow.run_all(runs, STEPS[:1], make)
    assert list(walls) == ["efidle-filled", "kit-filled"]
    assert all(wall > 0 for wall in walls.values())
    for work, _ in runs.values():
        assert (results(work) / "1_synth.odb").is_file()


def test_a_failed_flow_is_named_once_the_other_has_run_to_its_end(tmp_path, flow_home):
    runs, make = barrier_runs(tmp_path, failing="kit-filled")
    with pytest.raises(BlockError, match=r"(?s)^kit-filled flow: flow step synth failed with exit status 2.*"
                                         r"error: synth stopped$"):
        flow.run_all(runs, STEPS[:1], make)
    assert (results(runs["efidle-filled"][0]) / "1_synth.odb").is_file()


def test_flows_that_both_fail_are_both_named(tmp_path, flow_home):
    runs, _ = barrier_runs(tmp_path)
    with pytest.raises(BlockError, match=r"(?s)^efidle-filled flow: flow step synth: cannot run .*\n"
                                         r"kit-filled flow: flow step synth: cannot run"):
        flow.run_all(runs, STEPS[:1], str(tmp_path / "nomake"))


def test_flow_home_unset_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    work = work_folder(tmp_path)
    with pytest.raises(BlockError, match="FLOW_HOME is not set"):
        flow.run(work, {}, STEPS, make=fake_make(tmp_path, work))
    assert not (work / "synth.out").exists()


def test_flow_home_without_a_makefile_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    work = work_folder(tmp_path)
    with pytest.raises(BlockError, match=f"FLOW_HOME={tmp_path} holds no Makefile"):
        flow.run(work, {}, STEPS, make=fake_make(tmp_path, work))
    assert not (work / "synth.out").exists()


# metrics

def metrics(tmp_path, report=None, route=None):
    """A work folder with the metric fixtures, each changed by the given keys."""
    folder = logs(tmp_path)
    folder.mkdir(parents=True)
    for name, changes in (("6_report.json", report), ("5_2_route.json", route)):
        found = json.loads((CASES / f"block_{name}").read_text())
        found.update(changes or {})
        (folder / name).write_text(json.dumps(found))
    return tmp_path


def test_figures_are_read_from_the_flow_metrics(tmp_path):
    found = flow.figures(metrics(tmp_path))
    assert found == flow.Figures(utilisation_pct=pytest.approx(10.8503), setup_slack_ns=2.10882,
                                 route_violations=0)


@pytest.mark.parametrize("report, route, words", [
    ({"finish__timing__setup__ws": "n/a"}, None, "finish__timing__setup__ws is not a finite number: 'n/a'"),
    ({"finish__design__instance__utilization": None}, None,
     "finish__design__instance__utilization is not a finite number"),
    (None, {"detailedroute__route__drc_errors": True}, "detailedroute__route__drc_errors is not a finite number"),
])
def test_a_metric_that_is_no_number_is_refused(tmp_path, report, route, words):
    with pytest.raises(BlockError, match=words):
        flow.figures(metrics(tmp_path, report, route))


@pytest.mark.parametrize("name, key", [("6_report.json", "finish__timing__setup__ws"),
                                       ("6_report.json", "finish__design__instance__utilization"),
                                       ("5_2_route.json", "detailedroute__route__drc_errors")])
def test_a_missing_metric_is_refused(tmp_path, name, key):
    work = metrics(tmp_path)
    path = logs(work) / name
    found = json.loads(path.read_text())
    del found[key]
    path.write_text(json.dumps(found))
    with pytest.raises(BlockError, match=f"{name}: no {key}$"):
        flow.figures(work)


def test_garbled_metrics_are_refused(tmp_path):
    work = metrics(tmp_path)
    (logs(work) / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(BlockError, match="5_2_route.json: not JSON"):
        flow.figures(work)


def test_missing_metrics_are_refused(tmp_path):
    work = metrics(tmp_path)
    (logs(work) / "6_report.json").unlink()
    with pytest.raises(BlockError, match="6_report.json: missing"):
        flow.figures(work)


@pytest.mark.parametrize("report, route", [({"finish__timing__setup__ws": float("nan")}, None),
                                           ({"finish__design__instance__utilization": float("inf")}, None),
                                           (None, {"detailedroute__route__drc_errors": float("nan")})],
                         ids=["slack NaN", "utilisation infinite", "violations NaN"])
def test_a_metric_that_is_not_finite_is_refused(tmp_path, report, route):
    with pytest.raises(BlockError):
        flow.figures(metrics(tmp_path, report, route))


@pytest.mark.parametrize("slack, violations, message", [
    (-0.001, 0, "worst setup slack -0.001 ns at tt is negative"),
    (0.0, 1, "1 violations are left after detailed routing"),
])
def test_a_block_past_its_limits_is_refused(slack, violations, message):
    with pytest.raises(BlockError, match=message):
        flow.check(flow.Figures(utilisation_pct=10.0, setup_slack_ns=slack, route_violations=violations))


def test_a_block_at_its_limits_passes():
    flow.check(flow.Figures(utilisation_pct=10.0, setup_slack_ns=0.0, route_violations=0))


KIT_FILL = (flow.Figures(utilisation_pct=10.85, setup_slack_ns=2.0871, route_violations=1), 121.6)


def test_flow_table_reads_back(tmp_path):
    path = tmp_path / "flow.csv"
    instances = {"instances": 20, "logic_instances": 9, "spare_instances": 4, "fill_cells": 7, "flow_ties": 2}
    figures = flow.Figures(utilisation_pct=10.85, setup_slack_ns=2.1088, route_violations=0)
    path.write_text(flow.text(figures, instances, 118.4, "a run", KIT_FILL))
    found, note = flow.read(path)
    assert note == "a run"
    assert found == {**instances, "utilisation_pct": 10.85, "setup_slack_ns": 2.1088, "route_violations": 0,
                     "wall_s": 118, "kit_fill_setup_slack_ns": 2.0871, "kit_fill_route_violations": 1,
                     "kit_fill_wall_s": 122}


@pytest.mark.parametrize("name", ["kit_fill_setup_slack_ns", "kit_fill_route_violations", "kit_fill_wall_s"])
def test_a_flow_table_without_a_figure_of_the_kit_filled_run_is_refused(tmp_path, name):
    path = tmp_path / "flow.csv"
    instances = {"instances": 20, "logic_instances": 9, "spare_instances": 4, "fill_cells": 7, "flow_ties": 2}
    figures = flow.Figures(utilisation_pct=10.85, setup_slack_ns=2.1088, route_violations=0)
    lines = flow.text(figures, instances, 118.4, "a run", KIT_FILL).splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{name},")) + "\n")
    with pytest.raises(BlockError, match=f"no {name}"):
        flow.read(path)


@pytest.mark.parametrize("body, words", [
    (None, "missing"),
    ("name,value\ninstances,1\n", "the header must be figure,value"),
    ("figure,value\ninstances,many\n", "cannot read 'instances,many'"),
    ("figure,value\ninstances,1\n", "no logic_instances"),
])
def test_a_garbled_flow_table_is_refused(tmp_path, body, words):
    path = tmp_path / "flow.csv"
    if body is not None:
        path.write_text(body)
    with pytest.raises(BlockError, match=words):
        flow.read(path)


def test_flow_table_keeps_the_pins_held_by_constants(tmp_path):
    path = tmp_path / "flow.csv"
    instances = {"instances": 20, "logic_instances": 9, "spare_instances": 4, "fill_cells": 7, "flow_ties": 2,
                 f"{flow.HELD}:efi_tiehi_1:sg13g2_dfrbpq_1:RESET_B": 2}
    figures = flow.Figures(utilisation_pct=10.85, setup_slack_ns=2.1088, route_violations=0)
    path.write_text(flow.text(figures, instances, 118.4, "a run", KIT_FILL))
    found, _ = flow.read(path)
    assert found[f"{flow.HELD}:efi_tiehi_1:sg13g2_dfrbpq_1:RESET_B"] == 2


# files that are not UTF-8 text

def test_a_flow_table_that_is_not_utf8_is_refused_with_its_name(tmp_path):
    path = tmp_path / "flow.csv"
    path.write_bytes(b"# a run\nfigure,value\ninstances,\xff1\n")
    with pytest.raises(BlockError, match=rf"{path}: not UTF-8 text"):
        flow.read(path)


def test_metrics_that_are_not_utf8_are_refused_with_their_name(tmp_path):
    work = metrics(tmp_path)
    (logs(work) / "6_report.json").write_bytes(b'{"finish__timing__setup__ws": \xff}')
    with pytest.raises(BlockError, match="6_report.json: not UTF-8 text"):
        flow.figures(work)


def test_a_config_that_is_not_utf8_is_refused_with_its_name(tmp_path):
    config = tmp_path / "config.mk"
    config.write_bytes(b"export SPARE_ANTENNA_NET = \xffen\n")
    with pytest.raises(BlockError, match="config.mk: not UTF-8 text"):
        flow.setting("SPARE_ANTENNA_NET", config)
