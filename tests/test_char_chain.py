import hashlib
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from char import characterise, liberty, measure, search, spice, stimulus, verilog
from char.cells import CELLS
from char.characterise import CharacterisationError, Result
from char.measure import Observed, Point
from char.search import Bounds, Race, SearchError
from char.spice import InputError, SimulationError, Trial, Waves
from char.stimulus import QUICK_SLEW, Event, full_ramp
from metalgridcheck.corners import corners
from cases.char_chain_cases import (
    PORTS,
    SIZES,
    Behaviour,
    FakeRunner,
    lef_text,
    netlist_text,
    ramps,
    simulate,
    wave_text,
    fake_ngspice,
    write_kit,
    write_lefs,
    write_netlists,
)

TYPICAL, SLOW = corners()
VDD = TYPICAL.vdd
CLOCKED = ("rzv_div2_1", "tspc_dff_1", "tspc_div2_1")
SLEW_RATIO = (search.SLEW_RANGE[1] / search.SLEW_RANGE[0]) ** (1 / 2 ** search.SLEW_ROUNDS)
# rounding of times in the trials, far below any step of a search
TINY = 1e-18


def run_characterise(runner, names, chosen=(TYPICAL,)):
    with ThreadPoolExecutor(max_workers=4) as pool:
        return characterise.characterise(runner, names, chosen, pool)


@pytest.fixture(scope="module")
def model():
    return Behaviour()


@pytest.fixture(scope="module")
def runner(model):
    return FakeRunner(model)


@pytest.fixture(scope="module")
def results(runner):
    found = run_characterise(runner, list(CELLS))
    return {name: found[name, TYPICAL.name] for name in CELLS}


# cells

def test_paired_input_follows_its_partner():
    cell = CELLS["rzv_div2_1"]
    assert cell.driven == ("CK",)
    assert cell.levels({"CK": 1}) == {"CK": 1, "CKB": 0}
    assert cell.levels({"CK": 0}) == {"CK": 0, "CKB": 1}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_description_is_consistent(name):
    cell = CELLS[name]
    assert cell.name == name
    assert set(cell.ports) == set(cell.inputs + cell.outputs + ("VDD", "VSS"))
    assert set(cell.functions) == set(cell.outputs)
    assert {arc.pin for arc in cell.arcs} == set(cell.outputs)
    assert {arc.related for arc in cell.arcs} <= set(cell.inputs)
    assert set(cell.state_pins) <= set(cell.inputs + cell.outputs)
    assert set(cell.clocks + cell.data) <= set(cell.inputs)
    for pin in cell.driven:
        assert {level for moved, level in cell.program if moved == pin} == {0, 1}


# stimulus

def test_full_ramp_is_slew_over_sixty_percent():
    assert full_ramp(60e-12) == pytest.approx(100e-12)


def test_sources_centre_each_edge_on_its_event():
    cell = CELLS["ckgen_1"]
    events = [Event(1e-9, {"CK": 1}, 60e-12), Event(3e-9, {"CK": 0}, 120e-12)]
    points = stimulus.sources(cell, {"CK": 0}, events, VDD)["CK"]
    assert np.array(points) == pytest.approx(np.array([(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, VDD), (2.9e-9, VDD),
                                                       (3.1e-9, 0.0)]))


def test_paired_source_mirrors_its_partner():
    cell = CELLS["rzv_div2_1"]
    events = [Event(1e-9, cell.levels({"CK": 1}), 60e-12)]
    found = stimulus.sources(cell, {"CK": 0}, events, VDD)
    assert [volts for _, volts in found["CK"]] == [0.0, 0.0, VDD]
    assert [volts for _, volts in found["CKB"]] == [VDD, VDD, 0.0]
    assert [time for time, _ in found["CK"]] == [time for time, _ in found["CKB"]]


def test_event_that_keeps_a_level_adds_no_edge():
    cell = CELLS["tspc_dff_1"]
    events = [Event(1e-9, {"D": 1, "CLK": 0}, 60e-12), Event(2e-9, {"D": 1, "CLK": 1}, 60e-12)]
    found = stimulus.sources(cell, {"D": 0, "CLK": 0}, events, VDD)
    assert len(found["D"]) == 3
    assert len(found["CLK"]) == 3


@pytest.mark.parametrize("factor, fails", [(1.0, True), (1.000001, False)])
def test_edge_may_not_start_at_time_zero(factor, fails):
    cell = CELLS["ckgen_1"]
    half = full_ramp(60e-12) / 2
    events = [Event(half * factor, {"CK": 1}, 60e-12)]
    if fails:
        with pytest.raises(ValueError, match="overlap"):
            stimulus.sources(cell, {"CK": 0}, events, VDD)
    else:
        assert len(stimulus.sources(cell, {"CK": 0}, events, VDD)["CK"]) == 3


@pytest.mark.parametrize("apart, fails", [(0.099e-9, True), (0.101e-9, False)])
def test_overlapping_edges_of_one_pin_fail(apart, fails):
    cell = CELLS["ckgen_1"]
    events = [Event(1e-9, {"CK": 1}, 60e-12), Event(1e-9 + apart, {"CK": 0}, 60e-12)]
    if fails:
        with pytest.raises(ValueError, match="edges of CK overlap"):
            stimulus.sources(cell, {"CK": 0}, events, VDD)
    else:
        assert len(stimulus.sources(cell, {"CK": 0}, events, VDD)["CK"]) == 5


def test_walk_places_one_change_each_step():
    cell = CELLS["tspc_dff_1"]
    events = stimulus.walk(cell, (("D", 1), ("CLK", 1), ("D", 0)), 2e-9, 1e-9, [0.1e-9, 0.2e-9, 0.3e-9])
    assert [event.time for event in events] == pytest.approx([1e-9, 3e-9, 5e-9])
    assert [event.slew for event in events] == [0.1e-9, 0.2e-9, 0.3e-9]
    assert [event.levels for event in events] == [{"D": 1, "CLK": 0}, {"D": 1, "CLK": 1}, {"D": 0, "CLK": 1}]


# netlist

def test_ports_of_the_subcircuit_are_read(tmp_path):
    path = tmp_path / "ckgen_1.spice"
    path.write_text("* ckgen_1\n.SUBCKT ckgen_1 CK CKP CKN VDD VSS m=1\nX0 CKP CK VSS VSS sg13_lv_nmos\n.ENDS\n")
    assert spice.subcircuit_ports(path, "ckgen_1") == ["CK", "CKP", "CKN", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (b"\xff\xfe.subckt ckgen_1 CK\n", "cannot read"),
    (netlist_text("ckgen_1").replace("ckgen_1 CK", "ckgen_1x CK"), "holds no .subckt ckgen_1"),
    (netlist_text("ckgen_1") * 2, "twice"),
    (netlist_text("ckgen_1").replace(".ends\n", ""), "has no .ends"),
    (netlist_text("ckgen_1").replace("X0 ", "C0 "), "holds no device"),
    (netlist_text("tspc_div2_1") + netlist_text("ckgen_1").replace(".ends\n", ""), "has no .ends for .subckt ckgen_1"),
    (netlist_text("ckgen_1").replace("X0 ", "C0 ") + netlist_text("tspc_div2_1"), "holds no device in .subckt ckgen_1"),
])
def test_unreadable_netlist_fails(tmp_path, text, message):
    path = tmp_path / "ckgen_1.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=message):
        spice.subcircuit_ports(path, "ckgen_1")


def test_netlists_match_ports_in_any_case(tmp_path):
    folder = write_netlists(tmp_path, ["ckgen_1"], netlist_text("ckgen_1", "ck ckp ckn vdd vss"))
    found = characterise.read_netlists(folder, ["ckgen_1"])
    assert found["ckgen_1"] == (folder / "ckgen_1.spice", ["ck", "ckp", "ckn", "vdd", "vss"])


@pytest.mark.parametrize("ports", ["CKP CK CKN VDD VSS", "CK CKP CKN VDD", "CK CKP CKN VDD VSS EN"])
def test_netlist_with_other_ports_fails(tmp_path, ports):
    folder = write_netlists(tmp_path, ["ckgen_1"], netlist_text("ckgen_1", ports))
    with pytest.raises(InputError, match="has ports"):
        characterise.read_netlists(folder, ["ckgen_1"])


# kit

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    write_kit(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin')}:{os.environ['PATH']}")
    return tmp_path / "pdk" / "ihp-sg13g2"


def test_kit_is_found(fake_kit):
    found = spice.kit()
    assert found.root == fake_kit
    assert found.osdi == [fake_kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"]


def test_kit_without_pdk_root_fails(fake_kit, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(InputError, match="PDK_ROOT is not set"):
        spice.kit()


@pytest.mark.parametrize("missing", sorted(spice.SECTIONS))
def test_kit_without_a_corner_file_fails(tmp_path, monkeypatch, missing):
    write_kit(tmp_path / "pdk", missing=(missing,))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(InputError, match=f"corner{missing}.lib"):
        spice.kit()


def test_kit_without_compiled_models_fails(tmp_path, monkeypatch):
    write_kit(tmp_path / "pdk", osdi=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(InputError, match="no compiled device models"):
        spice.kit()


def test_kit_without_ngspice_fails(fake_kit, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(InputError, match="ngspice is not on PATH"):
        spice.kit()


# deck

def test_header_loads_each_section_of_the_corner(fake_kit):
    lines = spice.header(spice.kit(), SLOW)
    models = fake_kit / "libs.tech" / "ngspice" / "models"
    assert f".lib {models}/cornerMOSlv.lib mos_ss" in lines
    assert f".lib {models}/cornerRES.lib res_typ" in lines
    assert lines[-3:-1] == [".temp 125", ".param vdd=1.08"]
    assert lines[-1].startswith(".option ")


def test_spiceinit_runs_one_thread(fake_kit):
    text = spice.spiceinit(spice.kit())
    assert "set num_threads=1" in text.splitlines()
    assert f"osdi {fake_kit}/libs.tech/ngspice/osdi/psp103.osdi" in text.splitlines()


def test_deck_runs_each_trial_in_turn(fake_kit):
    trials = [Trial({"CK": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD)]}, {"CKP": 1e-15, "CKN": 2e-15}, 3e-9, 1e-10),
              Trial({"CK": [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, VDD)]}, {"CKP": 4e-15, "CKN": 8e-15}, 4e-9, 2e-10)]
    text, probes, currents = spice.deck("cell.spice", "ckgen_1", PORTS["ckgen_1"].split(), trials, "run",
                                        spice.kit(), TYPICAL, {"xdut.n1": 0.6})
    lines = text.splitlines()
    assert lines[0] == "* characterisation of ckgen_1 at typ_1p20V_25C"
    assert "xdut ck ckp ckn vdd vss ckgen_1" in lines
    assert ".ic v(xdut.n1)=0.6" in lines
    assert probes == ["v(ck)", "v(ckp)", "v(ckn)"]
    assert currents == ["i(vck)", "i(vvdd)", "i(vvss)"]
    assert [line for line in lines if line.startswith("tran")] == ["tran 1e-11 3e-09 0 1e-10", "tran 2e-11 4e-09 0 2e-10"]
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["run.0.txt", "run.1.txt"]
    assert "alter cload_ckn = 8e-15" in lines
    assert text.endswith("quit\n.endc\n.end\n")


# ngspice runs, answered by a stand-in

def small_trial(stop=2e-9):
    return Trial({"A": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD)]}, {"Y": 1e-15}, stop, stop / 40, ("xdut.n1",))


def small_waves(stop=2e-9, rows=None):
    names = ["time", "v(a)", "v(y)", "v(xdut.n1)", "i(va)", "i(vvdd)", "i(vvss)"]
    rows = rows or [[0.0, 0.0, 1.2, 0.3, -1e-6, -2e-6, 3e-6], [stop, 1.2, 0.0, 0.4, -4e-6, -5e-6, 6e-6]]
    return wave_text(names, rows)


def run_small(tmp_path, monkeypatch, trials=None, **answer):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', **answer)}:{os.environ['PATH']}")
    kit = spice.Kit(tmp_path / "kit")
    return spice.run(tmp_path / "work", tmp_path / "cell.spice", "cell", ["A", "Y", "VDD", "VSS"],
                     trials or [small_trial()], kit, TYPICAL)


def test_waves_are_read_by_column(tmp_path, monkeypatch):
    waves, = run_small(tmp_path, monkeypatch, waves={"run.0.txt": small_waves()})
    assert list(waves.time) == [0.0, 2e-9]
    assert list(waves.volts["A"]) == [0.0, 1.2]
    assert list(waves.volts["Y"]) == [1.2, 0.0]
    assert list(waves.volts["xdut.n1"]) == [0.3, 0.4]
    assert list(waves.amperes["A"]) == [1e-6, 4e-6]
    assert list(waves.amperes["VDD"]) == [2e-6, 5e-6]
    assert list(waves.amperes["VSS"]) == [-3e-6, -6e-6]


def test_ngspice_runs_alone_with_one_thread(tmp_path, monkeypatch):
    run_small(tmp_path, monkeypatch, waves={"run.0.txt": small_waves()})
    work = tmp_path / "work"
    noted = (work / "environment.txt").read_text().splitlines()
    assert noted == ["OMP_NUM_THREADS=1", f"SPICE_USERINIT_DIR={work}", "arguments=-b run.sp"]
    assert "set num_threads=1" in (work / ".spiceinit").read_text().splitlines()


@pytest.mark.parametrize("answer, message", [
    ({"code": 1}, "exit code 1"),
    ({"log": "Error: unknown subckt: xdut a y vdd vss cell"}, "unknown subckt"),
    ({"log": "doAnalyses: TRAN:  Timestep too small"}, "Timestep too small"),
    ({"log": "Warning: singular matrix\nsimulation(s) aborted"}, "aborted"),
    ({}, "left no waves"),
    ({"header": True}, "garbled waves"),
    ({"columns": 6}, "garbled waves"),
    ({"value": "nan"}, "did not finish"),
    ({"stop": 0.9998}, "did not finish"),
])
def test_failed_run_is_a_simulation_error(tmp_path, monkeypatch, answer, message):
    waves = {"run.0.txt": small_waves()}
    if "header" in answer:
        waves = {"run.0.txt": small_waves().splitlines()[0] + "\n"}
    elif "columns" in answer:
        waves = {"run.0.txt": wave_text(["time"], [[0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [2e-9, 0.1, 0.2, 0.3, 0.4, 0.5]])}
    elif "value" in answer:
        waves = {"run.0.txt": small_waves().replace("0.4", answer["value"])}
    elif "stop" in answer:
        waves = {"run.0.txt": small_waves(stop=2e-9 * answer["stop"])}
    elif not answer:
        waves = {}
    answer = {key: value for key, value in answer.items() if key in ("code", "log")}
    with pytest.raises(SimulationError, match=re.escape(message)):
        run_small(tmp_path, monkeypatch, waves=waves, **answer)


def test_run_that_reaches_its_stop_within_tolerance_is_read(tmp_path, monkeypatch):
    waves, = run_small(tmp_path, monkeypatch, waves={"run.0.txt": small_waves(stop=2e-9 * 0.9999)})
    assert waves.time[-1] == 2e-9 * 0.9999


def test_second_trial_without_waves_fails(tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="no waves for trial 1"):
        run_small(tmp_path, monkeypatch, [small_trial(), small_trial()], waves={"run.0.txt": small_waves()})


def test_stale_waves_are_not_read(tmp_path, monkeypatch):
    (tmp_path / "work").mkdir()
    (tmp_path / "work" / "run.0.txt").write_text(small_waves())
    with pytest.raises(SimulationError, match="left no waves"):
        run_small(tmp_path, monkeypatch, waves={})


def test_wave_file_with_a_word_in_place_of_a_number_is_a_simulation_error(tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="not a number"):
        run_small(tmp_path, monkeypatch, waves={"run.0.txt": small_waves().replace("0.4", "0.4.1")})


# ngspice runs with the kit

INVERTER = """* inverter with a held node and a bleed resistor
.subckt invcase A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
C1 n1 VSS 10f
R1 n1 VSS 1g
R2 VDD VSS 1meg
.ends
"""


@pytest.fixture(scope="module")
def inverter_waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    (folder / "invcase.spice").write_text(INVERTER)
    short = Trial({"A": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD)]}, {"Y": 5e-15}, 4e-9, 1e-10, ("xdut.n1",))
    pulse = Trial({"A": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD), (2e-9, VDD), (2.1e-9, 0.0)]}, {"Y": 20e-15}, 4e-9, 1e-10,
                  ("xdut.n1",))
    return spice.run(folder / "work", folder / "invcase.spice", "invcase", ["A", "Y", "VDD", "VSS"], [short, pulse],
                     spice.kit(), TYPICAL, {"xdut.n1": 0.8})


def test_ngspice_runs_each_trial_with_its_own_source_and_load(inverter_waves):
    short, pulse = inverter_waves
    assert short.time[-1] >= 4e-9 * 0.9999
    assert list(short.crossings("A", VDD / 2, True)) == pytest.approx([1.05e-9], abs=1e-12)
    assert list(short.crossings("A", VDD / 2, False)) == []
    assert list(pulse.crossings("A", VDD / 2, False)) == pytest.approx([2.05e-9], abs=1e-12)
    fall = short.crossings("Y", VDD / 2, False)[0] - 1.05e-9
    loaded = pulse.crossings("Y", VDD / 2, False)[0] - 1.05e-9
    assert 0 < fall < loaded
    assert len(pulse.crossings("Y", VDD / 2, True)) == 1


def test_ngspice_currents_are_what_the_cell_draws(inverter_waves):
    short, _ = inverter_waves
    assert short.mean_current("VDD", 3e-9, 4e-9) == pytest.approx(VDD / 1e6, rel=0.02)
    assert short.charge("A", 0.9e-9, 2e-9) > 0
    assert short.mean_current("VSS", 3e-9, 4e-9) == pytest.approx(-VDD / 1e6, rel=0.02)


def test_ngspice_starts_from_the_given_node_voltages(inverter_waves):
    assert inverter_waves[0].at("xdut.n1", 1e-9) == pytest.approx(0.8, abs=0.01)


def test_ngspice_error_is_a_simulation_error(tmp_path):
    (tmp_path / "other.spice").write_text(INVERTER.replace("invcase", "othercase"))
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.run(tmp_path / "work", tmp_path / "other.spice", "invcase", ["A", "Y", "VDD", "VSS"], [small_trial()],
                  spice.kit(), TYPICAL)


# waves

def ramp_waves():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    volts = {"Y": np.array([0.0, 0.0, 1.2, 1.2, 0.0])}
    amperes = {"VDD": np.array([1e-6, 1e-6, 5e-6, 1e-6, 1e-6])}
    return Waves(time, volts, amperes)


def test_crossings_are_interpolated_in_each_sense():
    waves = ramp_waves()
    assert list(waves.crossings("Y", 0.3, True)) == pytest.approx([1.25e-9])
    assert list(waves.crossings("Y", 0.3, False)) == pytest.approx([3.75e-9])
    assert list(waves.crossings("Y", 1.3, True)) == []


def test_charge_less_a_standing_current():
    waves = ramp_waves()
    assert waves.charge("VDD", 0.0, 4e-9) == pytest.approx(4e-15 + 4e-15)
    assert waves.charge("VDD", 1e-9, 3e-9, baseline=1e-6) == pytest.approx(4e-15)
    assert waves.charge("VDD", 1.5e-9, 2.5e-9) == pytest.approx(4e-15)
    assert waves.mean_current("VDD", 0.0, 1e-9) == pytest.approx(1e-6)


# axes and steps

def test_scaled_axis_keeps_its_first_point():
    axis = measure.scaled_axis(measure.KIT_SLEWS, 1.0e-9)
    assert axis[0] == measure.KIT_SLEWS[0]
    assert axis[-1] == pytest.approx(1.0e-9)
    assert all(first < second for first, second in zip(axis, axis[1:]))


@pytest.mark.parametrize("end, fails", [(measure.KIT_SLEWS[0], True), (measure.KIT_SLEWS[0] * 1.001, False)])
def test_scaled_axis_must_end_above_its_first_point(end, fails):
    if fails:
        with pytest.raises(ValueError, match="cannot end"):
            measure.scaled_axis(measure.KIT_SLEWS, end)
    else:
        assert measure.scaled_axis(measure.KIT_SLEWS, end)[-1] == pytest.approx(end)


@pytest.mark.parametrize("limit, end", [
    (measure.KIT_SLEWS[-1] * measure.SLEW_MARGIN * 2, measure.KIT_SLEWS[-1]),
    (measure.KIT_SLEWS[-1] * measure.SLEW_MARGIN, measure.KIT_SLEWS[-1]),
    (measure.KIT_SLEWS[-1] * measure.SLEW_MARGIN * 0.999, measure.KIT_SLEWS[-1] * 0.999),
    (1.5e-9, 1.0e-9),
])
def test_clock_axis_ends_below_the_limit_with_margin(limit, end):
    axis = measure.clock_axis(measure.KIT_SLEWS, limit)
    assert axis[-1] == pytest.approx(end)
    assert len(axis) == len(measure.KIT_SLEWS)


@pytest.mark.parametrize("limit", [None, math.nan, math.inf, 0.0, -1e-9, measure.KIT_SLEWS[0] * measure.SLEW_MARGIN])
def test_clock_axis_refuses_a_limit_that_is_no_time(limit):
    with pytest.raises(ValueError):
        measure.clock_axis(measure.KIT_SLEWS, limit)


def test_step_allows_for_slew_and_load():
    floor = measure.LEAST_STEP + 2 * full_ramp(QUICK_SLEW)
    assert measure.step_for(10e-12, 0.0) == pytest.approx(floor)
    assert measure.step_for(QUICK_SLEW, 0.0) == pytest.approx(floor)
    assert measure.step_for(1e-9, 0.1e-12) == pytest.approx(measure.LEAST_STEP + 2 * full_ramp(1e-9) + 6e-9)


@pytest.mark.parametrize("clock_slew", [0.2e-9, 2.2e-9])
def test_sweep_trial_leads_in_at_the_point_slew(clock_slew):
    cell = CELLS["tspc_dff_1"]
    point = Point(0, 0, {"D": 0.3e-9, "CLK": clock_slew}, 8e-15)
    trial, program, start = measure.sweep_trial(cell, point, VDD)
    step = measure.step_for(max(0.3e-9, clock_slew), 8e-15)
    assert start == {"D": 0, "CLK": 0}
    clock = ramps(trial.sources["CLK"], VDD)
    assert [edge.slew for edge in clock] == pytest.approx([clock_slew] * len(clock))
    assert clock[0].middle - full_ramp(clock_slew) / 2 > 0
    assert [edge.slew for edge in ramps(trial.sources["D"], VDD)] == pytest.approx([0.3e-9] * 5)
    assert len(program) == len(cell.program)
    assert np.diff([event.time for event in program]) == pytest.approx([step] * (len(program) - 1))
    assert program[0].time == pytest.approx(clock[1].middle + step)
    assert trial.stop == pytest.approx(program[-1].time + step)
    assert trial.loads == {"Q": 8e-15}


# observe

def sweep(cell, behaviour=None, slew=0.3e-9, load=8e-15, change=None):
    behaviour = behaviour or Behaviour()
    point = Point(0, 0, {pin: slew for pin in cell.inputs}, load)
    trial, program, start = measure.sweep_trial(cell, point, VDD)
    waves = simulate(cell, trial, VDD, behaviour)
    if change:
        change(waves, program)
    return waves, program, (trial, start)


def observe(cell, waves, program, run, load=8e-15):
    trial, start = run
    return measure.observe(cell, waves, program, VDD, load, trial.stop, start)


def test_observe_finds_the_model_delays_and_slews(model):
    cell = CELLS["ckgen_1"]
    waves, program, trial = sweep(cell, model)
    rise, fall = observe(cell, waves, program, trial)
    assert rise.moved == ("CK",)
    assert rise.edges == {"CKP": 1, "CKN": 0}
    assert rise.delays["CKP"] == pytest.approx(model.delay_of(1, 0.3e-9, 8e-15), rel=1e-9)
    assert rise.delays["CKN"] == pytest.approx(model.delay_of(0, 0.3e-9, 8e-15), rel=1e-9)
    assert fall.transitions["CKP"] == pytest.approx(model.transition_of(0, 8e-15), rel=1e-9)
    assert rise.charges["CK"] == pytest.approx(model.capacitance["CK"][0] * VDD, rel=1e-9)
    assert fall.charges["CK"] == pytest.approx(-model.capacitance["CK"][1] * VDD, rel=1e-9)
    energy = model.output_energy[1] + model.output_energy[0] + model.input_energy["CK"][0]
    assert rise.energy == pytest.approx(energy, rel=1e-3)
    assert rise.standing == pytest.approx(VDD * (model.leak + model.input_leak + model.output_leak), rel=1e-9)


def clip(pin, low=None, high=None):
    def change(waves, program):
        waves.volts[pin] = np.clip(waves.volts[pin], low, high)
    return change


@pytest.mark.parametrize("change, fails", [
    (clip("CKP", high=0.9001 * VDD), False),
    (clip("CKP", high=0.8999 * VDD), True),
    (clip("CKN", low=0.0999 * VDD), False),
    (clip("CKN", low=0.1001 * VDD), True),
])
def test_output_must_settle_within_a_tenth_of_the_supply(change, fails):
    cell = CELLS["ckgen_1"]
    waves, program, trial = sweep(cell, change=change)
    if fails:
        with pytest.raises(SimulationError, match="not settled"):
            observe(cell, waves, program, trial)
    else:
        assert len(observe(cell, waves, program, trial)) == 2


def test_edge_that_misses_a_slew_threshold_fails():
    cell = CELLS["ckgen_1"]
    waves, program, trial = sweep(cell, change=clip("CKP", low=0.25 * VDD))
    with pytest.raises(SimulationError, match="CKP .* after change 0"):
        observe(cell, waves, program, trial)


def add_spike(waves, pin, middle, height, width):
    marks = [middle - width, middle, middle + width]
    time = np.unique(np.concatenate([waves.time, marks]))
    for group in (waves.volts, waves.amperes):
        for name in group:
            group[name] = np.interp(time, waves.time, group[name])
    waves.time = time
    waves.volts[pin] = waves.volts[pin] + np.interp(time, marks, [0.0, height, 0.0])


def spike(pin, at, height, width=20e-12):
    """A triangle on one output in the first change of the program, a share at of the step after its event."""
    def change(waves, program):
        add_spike(waves, pin, program[0].time + at * (program[1].time - program[0].time), height, width)
    return change


@pytest.mark.parametrize("height, fails", [(0.49 * VDD, False), (0.51 * VDD, True)])
def test_quiet_output_may_not_pass_half_the_supply(height, fails):
    cell = CELLS["tspc_dff_1"]
    waves, program, trial = sweep(cell, change=spike("Q", 0.5, height))
    if fails:
        with pytest.raises(SimulationError, match="glitches past half the supply after change 0"):
            observe(cell, waves, program, trial)
    else:
        assert len(observe(cell, waves, program, trial)) == len(cell.program)


@pytest.mark.parametrize("height, fails", [(0.45 * VDD, False), (0.8 * VDD, True)])
def test_switching_output_may_not_glitch_before_its_edge(model, height, fails):
    cell = CELLS["ckgen_1"]
    waves, program, trial = sweep(cell, change=spike("CKP", -0.03, height, width=10e-12))
    if fails:
        with pytest.raises(SimulationError, match="CKP .* after change 0"):
            observe(cell, waves, program, trial)
    else:
        rise = observe(cell, waves, program, trial)[0]
        assert rise.delays["CKP"] == pytest.approx(model.delay_of(1, 0.3e-9, 8e-15), rel=1e-9)
        assert rise.transitions["CKP"] == pytest.approx(model.transition_of(1, 8e-15), rel=1e-9)


def test_first_change_of_the_program_moves_only_its_own_pin():
    cell = CELLS["tspc_dff_1"]
    waves, program, trial = sweep(cell)
    assert [item.moved for item in observe(cell, waves, program, trial)][:2] == [("D",), ("CLK",)]


def test_edge_time_is_the_one_crossing_in_the_window():
    waves = Waves(np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]), {"Y": np.array([0.0, 1.2, 0.0, 0.0, 1.2, 1.2])})
    middle, slew = measure.edge_time(waves, "Y", VDD, True, 2.2e-9, 5e-9)
    assert middle == pytest.approx(3.5e-9)
    assert slew == pytest.approx(0.6e-9)


@pytest.mark.parametrize("start, rising", [(0.0, True), (1.2e-9, True), (4.2e-9, True), (3.4e-9, True), (2.2e-9, False)])
def test_edge_time_refuses_a_window_without_one_clean_edge(start, rising):
    waves = Waves(np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]), {"Y": np.array([0.0, 1.2, 0.0, 0.0, 1.2, 1.2])})
    assert measure.edge_time(waves, "Y", VDD, rising, start, 5e-9) is None


# bisection

def threshold(value, passing="low"):
    return lambda asked: [(middle <= value) == (passing == "low") for _, middle in asked]


@pytest.mark.parametrize("passing", ["low", "high"])
def test_bisection_closes_on_the_threshold_from_the_passing_side(passing):
    found, = search.bisect([Bounds(0.0, 1.0, passing)], threshold(0.3, passing), 10)
    if passing == "low":
        assert 0.3 - 2 ** -10 <= found <= 0.3
    else:
        assert 0.3 <= found <= 0.3 + 2 ** -10


def test_log_bisection_closes_within_its_ratio():
    found, = search.bisect([Bounds(1e-3, 1e3, "low", log_scale=True)], threshold(2.0), 12)
    assert 2.0 / 1e6 ** (1 / 2 ** 12) <= found <= 2.0


def test_ranges_are_bisected_together_with_a_fixed_count_of_batches():
    batches = []

    def judge(asked):
        batches.append(asked)
        return [middle <= (0.25 if at == 0 else 0.75) for at, middle in asked]

    low, high = search.bisect([Bounds(0.0, 1.0, "low"), Bounds(0.0, 1.0, "low")], judge, 6)
    assert len(batches) == 7
    assert [at for at, _ in batches[0]] == [0, 1, 0, 1]
    assert all(sorted(at for at, _ in batch) == [0, 1] for batch in batches[1:])
    assert low < high


def test_range_whose_passing_end_fails_decides_nothing():
    with pytest.raises(SearchError, match="fails at the passing end"):
        search.bisect([Bounds(0.0, 1.0, "low")], lambda asked: [False] * len(asked), 4)


def test_range_that_works_at_both_ends_decides_nothing():
    with pytest.raises(SearchError, match="works at both ends"):
        search.bisect([Bounds(0.0, 1.0, "high")], lambda asked: [True] * len(asked), 4)


def test_range_that_reaches_its_far_end_takes_it_without_more_trials():
    batches = []

    def judge(asked):
        batches.append(asked)
        return [True] * len(asked)

    assert search.bisect([Bounds(0.2, 1.0, "high", reaches_far_end=True)], judge, 4) == [0.2]
    assert len(batches) == 1


@pytest.mark.parametrize("answers", [lambda asked: [True], lambda asked: [True] * len(asked) + [True]])
def test_judge_with_the_wrong_count_of_answers_decides_nothing(answers):
    with pytest.raises(SearchError, match="answers for"):
        search.bisect([Bounds(0.0, 1.0, "low")], answers, 4)


def test_judge_with_the_wrong_count_in_a_later_round_decides_nothing():
    calls = []

    def judge(asked):
        calls.append(asked)
        return [middle <= 0.5 for _, middle in asked] if len(calls) == 1 else []

    with pytest.raises(SearchError, match="gave 0 answers for 1 trials"):
        search.bisect([Bounds(0.0, 1.0, "low")], judge, 4)


@pytest.mark.parametrize("bounds, rounds", [
    (Bounds(1.0, 1.0, "low"), 4),
    (Bounds(2.0, 1.0, "low"), 4),
    (Bounds(0.0, 1.0, "middle"), 4),
    (Bounds(0.0, 1.0, "low", log_scale=True), 4),
    (Bounds(0.0, 1.0, "low"), 0),
])
def test_bisection_refuses_a_range_it_cannot_search(bounds, rounds):
    with pytest.raises(ValueError):
        search.bisect([bounds], threshold(0.5), rounds)


# clock-slew trials

@pytest.mark.parametrize("slew, period", [(0.9e-9, 10e-9), (0.89e-9, 10e-9), (1.2e-9, 12e-9)])
def test_slew_period_holds_two_ramps_and_rest_in_each_phase(slew, period):
    assert search.slew_period(slew) == pytest.approx(period)


def test_data_level_keeps_each_level_two_cycles():
    assert [search.data_level(cycle) for cycle in range(8)] == [0, 0, 1, 1, 0, 0, 1, 1]


def slew_run(name, slew, behaviour=None, change=None):
    cell = CELLS[name]
    trial, first, period = search.slew_trial(cell, slew, VDD)
    waves = simulate(cell, trial, VDD, behaviour or Behaviour())
    if change:
        change(waves, first, period)
    return search.slew_works(cell, waves, first, period, VDD)


@pytest.mark.parametrize("name", CLOCKED)
def test_slew_trial_judges_a_working_cell(name):
    assert slew_run(name, 0.5e-9)
    assert slew_run(name, 2.0e-9)


@pytest.mark.parametrize("name", CLOCKED)
def test_slew_trial_fails_a_cell_that_ignores_the_clock(name):
    assert not slew_run(name, 0.5e-9, Behaviour(slew_limit=0.4e-9))


def test_slew_trial_data_follows_two_cycles_low_two_high():
    cell = CELLS["tspc_dff_1"]
    trial, first, period = search.slew_trial(cell, 0.5e-9, VDD)
    clock = [edge.middle for edge in ramps(trial.sources["CLK"], VDD) if edge.level]
    data = ramps(trial.sources["D"], VDD)
    assert len(clock) == search.SLEW_SETTLE + search.SLEW_CYCLES + 1
    for cycle, rise in enumerate(clock):
        before = [edge.level for edge in data if edge.middle < rise]
        assert (before[-1] if before else 0) == search.data_level(cycle)
    assert clock[0] == pytest.approx(first)
    assert np.diff(clock) == pytest.approx([period] * (len(clock) - 1))


def scale_output(pin, share):
    def change(waves, first, period):
        waves.volts[pin] = waves.volts[pin] * share
    return change


@pytest.mark.parametrize("share, works", [(0.9001, True), (0.8999, False)])
def test_slew_trial_fails_an_output_short_of_its_rail(share, works):
    assert slew_run("tspc_div2_1", 0.5e-9, change=scale_output("Q", share)) is works


def test_slew_trial_fails_a_glitch_between_samples():
    def change(waves, first, period):
        middle = first + (search.SLEW_SETTLE + 1.2) * period
        add_spike(waves, "Q", middle, VDD if waves.at("Q", middle) < VDD / 2 else -VDD, 10e-12)

    assert slew_run("tspc_div2_1", 0.5e-9)
    assert not slew_run("tspc_div2_1", 0.5e-9, change=change)


def test_slew_trial_without_a_judgement_fails():
    cell = replace(CELLS["tspc_div2_1"], slew_search="other")
    trial, first, period = search.slew_trial(cell, 0.5e-9, VDD)
    waves = simulate(cell, trial, VDD, Behaviour())
    with pytest.raises(ValueError, match="no clock-slew judgement"):
        search.slew_works(cell, waves, first, period, VDD)


# constraint trials

def test_constraint_ranges():
    race = Race("setup", 1, 0.3e-9, 0.6e-9, 0.0)
    ramps_length = full_ramp(0.3e-9) + full_ramp(0.6e-9)
    assert search.constraint_bounds(race) == Bounds(-ramps_length - 0.2e-9, ramps_length + 0.5e-9, "high")
    assert search.constraint_bounds(replace(race, kind="hold")) == search.constraint_bounds(race)
    pulse = search.constraint_bounds(replace(race, kind="pulse"))
    assert pulse == Bounds(1.01 * full_ramp(0.6e-9), full_ramp(0.6e-9) + search.HOLD_PHASE, "high", reaches_far_end=True)
    with pytest.raises(ValueError, match="no constraint"):
        search.constraint_bounds(replace(race, kind="recovery"))
    with pytest.raises(ValueError, match="no constraint"):
        search.build_race(CELLS["tspc_dff_1"], replace(race, kind="recovery"), VDD, 1e-15)


def race_edges(name, race):
    trial, stores, stored, before = search.build_race(CELLS[name], race, VDD, 1e-15)
    return {pin: ramps(points, VDD) for pin, points in trial.sources.items()}, trial, stores, stored, before


@pytest.mark.parametrize("edge", [1, 0])
def test_setup_trial_moves_the_data_a_gap_before_the_clock(edge):
    edges, trial, stores, stored, before = race_edges("tspc_dff_1", Race("setup", edge, 0.2e-9, 0.1e-9, 0.3e-9))
    assert (stored, before) == (edge, 1 - edge)
    assert [(ramp.middle, ramp.level) for ramp in edges["D"]] == [(pytest.approx(stores - 0.3e-9), edge)]
    assert edges["D"][0].slew == pytest.approx(0.2e-9)
    assert edges["CLK"][-1].middle == pytest.approx(stores)
    assert edges["CLK"][-1].slew == pytest.approx(0.1e-9)
    assert trial.stop > stores + full_ramp(0.2e-9) + full_ramp(0.1e-9)


@pytest.mark.parametrize("edge", [1, 0])
def test_hold_trial_moves_the_data_back_a_gap_after_the_clock(edge):
    edges, trial, stores, stored, before = race_edges("tspc_dff_1", Race("hold", edge, 0.2e-9, 0.1e-9, 0.05e-9))
    assert (stored, before) == (1 - edge, edge)
    assert [ramp.level for ramp in edges["D"]] == [1 - edge, edge]
    assert edges["D"][0].middle < stores - search.FAR
    assert edges["D"][1].middle == pytest.approx(stores + 0.05e-9)


@pytest.mark.parametrize("name, edge, stored", [
    ("tspc_dff_1", 1, 1), ("tspc_dff_1", 0, 1), ("tspc_div2_1", 1, 0), ("tspc_div2_1", 0, 1)])
def test_pulse_trial_stores_the_opposite_of_the_lead_in(name, edge, stored):
    edges, trial, stores, found_stored, before = race_edges(name, Race("pulse", edge, 0.1e-9, 0.1e-9, 0.4e-9))
    assert (found_stored, before) == (stored, 1 - stored)
    clock = edges["CLK"]
    if edge:
        assert (clock[-2].level, clock[-1].level) == (1, 0)
        assert clock[-2].middle == pytest.approx(stores)
    else:
        assert (clock[-2].level, clock[-1].level) == (0, 1)
        assert clock[-1].middle == pytest.approx(stores)
    assert clock[-1].middle - clock[-2].middle == pytest.approx(0.4e-9)


def race_result(name, race, behaviour=None):
    trial, stores, stored, before = search.build_race(CELLS[name], race, VDD, 1e-15)
    waves = simulate(CELLS[name], trial, VDD, behaviour or Behaviour())
    return search.race_outcome(waves, "Q", stores, stored, before, VDD, race.clock_slew)


@pytest.mark.parametrize("kind, gap, works", [
    ("setup", 0.071e-9, True), ("setup", 0.069e-9, False), ("hold", 0.046e-9, True), ("hold", 0.044e-9, False)])
def test_race_outcome_follows_the_window_of_the_model(model, kind, gap, works):
    outcome = race_result("tspc_dff_1", Race(kind, 1, 0.1e-9, 0.1e-9, gap))
    if works:
        level = 1 if kind == "setup" else 0
        assert outcome == (True, pytest.approx(model.delay_of(level, 0.1e-9, 1e-15), rel=1e-9))
    else:
        assert outcome == (False, None)


def outcome_of(values, stored, before, stores=1e-9):
    time = np.linspace(0.0, 4e-9, len(values))
    return search.race_outcome(Waves(time, {"Q": np.array(values) * VDD}), "Q", stores, stored, before, VDD, 0.05e-9)


def test_race_outcome_needs_one_clean_edge():
    assert outcome_of([0, 0, 1, 1, 1], 1, 0)[0]
    assert outcome_of([0, 0, 1, 0, 1], 1, 0) == (False, None)
    assert outcome_of([0, 0, 1, 1, 0.85], 1, 0) == (False, None)
    assert outcome_of([1, 1, 0, 0, 0.15], 0, 1) == (False, None)
    assert outcome_of([1, 1, 1, 1, 1], 1, 1) == (True, 0.0)
    assert outcome_of([1, 1, 0, 1, 1], 1, 1) == (False, 0.0)


# tables from the observations

def ck_change(level, delay=50e-12, transition=30e-12, energy=2e-15, charge=2e-15, standing=30e-12):
    edges = {"CKP": level, "CKN": 1 - level}
    return Observed(("CK",), {"CK": 1 - level, "CKP": 1 - level, "CKN": level}, {"CK": level, "CKP": level, "CKN": 1 - level},
                    edges, {"CKP": delay, "CKN": delay}, {"CKP": transition, "CKN": transition}, energy,
                    {"CK": charge if level else -charge}, standing)


def ckgen_result(loads=(1e-15, 4e-15)):
    result = Result(CELLS["ckgen_1"], TYPICAL, loads=loads)
    characterise.set_axes(result)
    return result


def fill(columns, leaks=None, loads=(1e-15, 4e-15)):
    result = ckgen_result(loads)
    characterise.fill_tables(result, [columns], leaks or [ck_change(1), ck_change(0, standing=20e-12)])
    return result


@pytest.mark.parametrize("slow_first", [True, False])
def test_table_takes_the_slowest_side_state(slow_first):
    slow, fast = ck_change(1, delay=90e-12, transition=20e-12), ck_change(1, delay=40e-12, transition=70e-12)
    column = ([slow, fast] if slow_first else [fast, slow]) + [ck_change(0)]
    result = fill([column, column])
    arc = CELLS["ckgen_1"].arcs[0]
    assert result.timing[arc, 1]["delay"][0].tolist() == [90e-12, 90e-12]
    assert result.timing[arc, 1]["transition"][0].tolist() == [70e-12, 70e-12]


def test_arc_that_no_change_shows_fails():
    with pytest.raises(CharacterisationError, match="makes CKP fall"):
        fill([[ck_change(1)], [ck_change(1)]])


def test_pin_that_moves_one_way_has_no_capacitance():
    odd = replace(ck_change(0), after={"CK": 1, "CKP": 0, "CKN": 1})
    column = [ck_change(1), odd]
    with pytest.raises(CharacterisationError, match="does not move CK both ways"):
        fill([column, column])


@pytest.mark.parametrize("standing, fails", [(0.0, True), (-1e-12, True), (1e-18, False)])
def test_leakage_state_must_draw_power(standing, fails):
    column = [ck_change(1), ck_change(0)]
    leaks = [ck_change(1), ck_change(0, standing=standing)]
    if fails:
        with pytest.raises(CharacterisationError, match="draws no power"):
            fill([column, column], leaks)
    else:
        assert fill([column, column], leaks).leakage == {"CK": 30e-12, "!CK": 1e-18}


def test_capacitance_is_the_mean_charge_over_the_swing():
    column = [ck_change(1, charge=2e-15), ck_change(0, charge=1e-15), ck_change(1, charge=4e-15)]
    result = fill([column, column])
    assert result.capacitance["CK"] == pytest.approx((3e-15 / VDD, 1e-15 / VDD))


@pytest.mark.parametrize("column, load", [
    ([liberty.MAX_TRANSITION, liberty.MAX_TRANSITION * 1.0001], 1e-15),
    ([liberty.MAX_TRANSITION * 0.5, liberty.MAX_TRANSITION], 4e-15),
])
def test_max_capacitance_is_the_largest_load_within_the_limit(column, load):
    columns = [[ck_change(1, transition=value), ck_change(0)] for value in column]
    assert fill(columns).max_capacitance == {"CKP": load, "CKN": load}


@pytest.mark.parametrize("slow_edge", [1, 0])
def test_max_capacitance_takes_the_worst_edge(slow_edge):
    columns = []
    for value in (1e-9, 2 * liberty.MAX_TRANSITION):
        column = [ck_change(1, transition=value if slow_edge else 1e-9), ck_change(0, transition=1e-9 if slow_edge else value)]
        columns.append(column)
    assert fill(columns).max_capacitance == {"CKP": 1e-15, "CKN": 1e-15}


def test_output_slower_than_the_limit_at_every_load_fails():
    columns = [[ck_change(1, transition=liberty.MAX_TRANSITION * 1.0001), ck_change(0)]] * 2
    with pytest.raises(CharacterisationError, match="slower than"):
        fill(columns)


def test_quiet_energy_is_the_mean_of_like_changes_without_an_edge():
    quiet = [replace(ck_change(1, energy=value), edges={}) for value in (1e-15, 3e-15)]
    observed = quiet + [ck_change(1, energy=9e-15), replace(ck_change(0, energy=7e-15), edges={})]
    assert characterise.quiet_energy(observed, ("CK",), {"CK": 1}) == pytest.approx(2e-15)
    assert characterise.quiet_energy(observed, ("D",), {"D": 1}) == 0.0


def test_state_and_power_conditions_name_every_pin():
    cell = CELLS["tspc_dff_1"]
    assert characterise.state_when(cell, {"CLK": 1, "D": 0, "Q": 1}) == "CLK & !D & Q"
    assert characterise.data_when(cell, "D", {"CLK": 0, "D": 1}) == "!CLK"
    assert characterise.data_when(cell, "CLK", {"CLK": 0, "D": 1}) == ""


def test_axes_of_clocks_end_below_the_limit():
    result = Result(CELLS["rzv_div2_1"], TYPICAL, slew_limit=1.5e-9)
    characterise.set_axes(result)
    for pin in ("CK", "CKB"):
        assert result.axes[pin][-1] == pytest.approx(1e-9)
        assert result.constraint_axes[pin][-1] == pytest.approx(1e-9)
    result = Result(CELLS["tspc_dff_1"], TYPICAL, slew_limit=1.5e-9)
    characterise.set_axes(result)
    assert result.axes["D"] == measure.KIT_SLEWS
    assert result.constraint_axes["D"] == measure.KIT_CONSTRAINT_SLEWS


# orchestration on the model

def test_runner_runs_each_cell_and_corner_in_a_folder_of_its_own(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", lambda *arguments: calls.append(arguments) or ["waves"])
    runner = characterise.Runner("kit", tmp_path, {"rzv_div2_1": ("net.spice", ["CK", "CKB", "Q", "QB", "VDD", "VSS"])})
    assert runner.run(CELLS["rzv_div2_1"], SLOW, "sweep/3", ["trial"]) == ["waves"]
    folder, netlist, name, ports, trials, kit, corner, start = calls[0]
    assert folder == tmp_path / "rzv_div2_1" / SLOW.name / "sweep/3"
    assert (netlist, name, trials, kit, corner) == ("net.spice", "rzv_div2_1", ["trial"], "kit", SLOW)
    assert ports == ["CK", "CKB", "Q", "QB", "VDD", "VSS"]
    assert start == {"xdut.x1": pytest.approx(1.08), "xdut.y1": 0.0, "xdut.Q": 0.0, "xdut.QB": 0.0}
    assert runner.count == 1


@pytest.mark.parametrize("name", CLOCKED)
def test_clock_slew_limit_is_found_within_a_round(results, model, name):
    found = results[name].slew_limit
    assert model.slew_limit / SLEW_RATIO <= found <= model.slew_limit
    for pin in CELLS[name].clocks:
        assert results[name].axes[pin][-1] == pytest.approx(found / measure.SLEW_MARGIN)


def test_clock_slew_search_runs_a_fixed_count_of_batches(runner):
    folders = [folder for name, _, folder, _ in runner.batches if name == "tspc_div2_1" and folder.startswith("slew/")]
    assert len(folders) == search.SLEW_ROUNDS + 1


@pytest.mark.parametrize("name", sorted(CELLS))
def test_delay_and_transition_tables_are_the_model(results, model, name):
    result = results[name]
    for (arc, edge), table in result.timing.items():
        slews = np.array(result.axes[arc.related])[:, None]
        loads = np.array(result.loads)[None, :]
        delay = model.delay[edge] + model.delay_per_slew * slews + model.delay_ohms * loads
        transition = model.transition[edge] + model.transition_ohms * loads + 0 * slews
        assert table["delay"] == pytest.approx(delay, rel=1e-9)
        assert table["transition"] == pytest.approx(transition, rel=1e-9)
    assert len(result.timing) == 2 * len(CELLS[name].arcs)


@pytest.mark.parametrize("name, pin", [
    ("ckgen_1", "CK"), ("rzv_div2_1", "CK"), ("rzv_div2_1", "CKB"), ("tspc_dff_1", "D"), ("tspc_dff_1", "CLK"),
    ("tspc_div2_1", "CLK")])
def test_rise_capacitance_is_the_model(results, model, name, pin):
    assert results[name].capacitance[pin][0] == pytest.approx(model.capacitance[pin][0], rel=1e-9)


@pytest.mark.parametrize("name, pin", [
    ("ckgen_1", "CK"), ("rzv_div2_1", "CK"), ("rzv_div2_1", "CKB"), ("tspc_dff_1", "D"), ("tspc_dff_1", "CLK"),
    ("tspc_div2_1", "CLK")])
def test_fall_capacitance_is_the_model(results, model, name, pin):
    assert results[name].capacitance[pin][1] == pytest.approx(model.capacitance[pin][1], rel=1e-9)


def expected_leakage(model, name, when):
    levels = {word.lstrip("!"): int(not word.startswith("!")) for word in when.split(" & ")}
    if name == "ckgen_1":
        levels.update(CKP=levels["CK"], CKN=1 - levels["CK"])
    cell = CELLS[name]
    high_inputs = sum(levels[pin] for pin in cell.inputs)
    high_outputs = sum(levels[pin] for pin in cell.outputs)
    return VDD * (model.leak + model.input_leak * high_inputs + model.output_leak * high_outputs)


@pytest.mark.parametrize("name, states", [("ckgen_1", 2), ("rzv_div2_1", 3), ("tspc_dff_1", 8), ("tspc_div2_1", 4)])
def test_leakage_of_each_state_is_the_model(results, model, name, states):
    leakage = results[name].leakage
    assert len(leakage) == states
    for when, watts in leakage.items():
        assert watts == pytest.approx(expected_leakage(model, name, when), rel=1e-9), when


def output_energies(model, name):
    rise, fall = model.output_energy[1], model.output_energy[0]
    clock = model.input_energy
    if name == "ckgen_1":
        shared = {1: (rise + fall + clock["CK"][0]) / 2, 0: (rise + fall + clock["CK"][1]) / 2}
        return {("CKP", 1): shared[1], ("CKP", 0): shared[0], ("CKN", 1): shared[0], ("CKN", 0): shared[1]}
    if name == "rzv_div2_1":
        up, down = rise + clock["CK"][0] + clock["CKB"][1], fall + clock["CK"][1] + clock["CKB"][0]
        return {("Q", 1): up, ("Q", 0): down, ("QB", 1): up, ("QB", 0): down}
    if name == "tspc_dff_1":
        return {("Q", 1): rise, ("Q", 0): fall}
    return {("Q", 1): rise + clock["CLK"][0], ("Q", 0): fall + clock["CLK"][0]}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_output_energy_is_the_model_less_quiet_clock_edges(results, model, name):
    result = results[name]
    expected = output_energies(model, name)
    assert set(result.output_power) == set(expected)
    for key, joules in expected.items():
        assert result.output_power[key] == pytest.approx(np.full((7, 7), joules), rel=1e-3), key


def test_clock_rise_that_always_switches_leaves_its_energy_in_the_output(results, model):
    power = results["tspc_div2_1"].input_power
    assert set(power) == {("CLK", "")}
    assert power["CLK", ""][1].tolist() == [0.0] * 7
    assert power["CLK", ""][0] == pytest.approx([model.input_energy["CLK"][1]] * 7, rel=1e-3)
    assert results["ckgen_1"].input_power == {}
    assert results["rzv_div2_1"].input_power == {}


@pytest.mark.parametrize("key, edge", [
    (("D", "!CLK"), 1), (("D", "!CLK"), 0), (("D", "CLK"), 1), (("D", "CLK"), 0), (("CLK", ""), 1), (("CLK", ""), 0),
])
def test_flip_flop_input_energy_is_the_model(results, model, key, edge):
    joules = model.input_energy[key[0]][1 - edge]
    assert results["tspc_dff_1"].input_power[key][edge] == pytest.approx([joules] * 7, rel=1e-3)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_load_is_within_the_transition_limit(results, name):
    # the model's transitions fit every load, so only a function load lowers max_capacitance
    limit = CELLS[name].function_load or measure.LOADS[-1]
    assert results[name].max_capacitance == {pin: limit for pin in CELLS[name].outputs}


def resolution(bounds):
    return (bounds.high - bounds.low) / 2 ** search.CONSTRAINT_ROUNDS


@pytest.mark.parametrize("kind, edge", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
def test_setup_and_hold_are_the_model_window_plus_the_guard(results, model, kind, edge):
    result = results["tspc_dff_1"]
    table = result.constraints[kind, edge]
    window = model.setup if kind == "setup" else model.hold
    stored = edge if kind == "setup" else 1 - edge
    assert table.shape == (4, 4)
    for row, data_slew in enumerate(result.constraint_axes["D"]):
        for column, clock_slew in enumerate(result.constraint_axes["CLK"]):
            guard = search.GUARD * model.delay_of(stored, clock_slew, result.loads[0])
            bounds = search.constraint_bounds(Race(kind, edge, data_slew, clock_slew, 0.0))
            assert -TINY <= table[row, column] - guard - window <= resolution(bounds) + TINY


@pytest.mark.parametrize("name, edge", [("tspc_dff_1", 1), ("tspc_dff_1", 0), ("tspc_div2_1", 1), ("tspc_div2_1", 0)])
def test_pulse_width_is_the_model_or_the_least_pulse_the_ramps_allow(results, model, name, edge):
    result = results[name]
    stored = 1 if name == "tspc_dff_1" else 1 - edge
    table = result.constraints["pulse", edge]
    assert table.shape == (4,)
    for column, slew in enumerate(result.constraint_axes["CLK"]):
        guard = search.GUARD * model.delay_of(stored, slew, result.loads[0])
        bounds = search.constraint_bounds(Race("pulse", edge, slew, slew, 0.0))
        if bounds.low >= model.pulse[edge]:
            assert table[column] == pytest.approx(bounds.low + guard, rel=1e-9)
        else:
            assert -TINY <= table[column] - guard - model.pulse[edge] <= resolution(bounds) + TINY


def test_push_out_of_ten_percent_sets_the_setup(model):
    pushed = Behaviour(push=2e-21)
    result = Result(CELLS["tspc_dff_1"], TYPICAL, slew_limit=2e-9)
    characterise.set_axes(result)
    tables = characterise.constraint_table(FakeRunner(pushed), result, "setup")
    clock_slew = result.constraint_axes["CLK"][0]
    far = search.far_gap(Race("setup", 1, result.constraint_axes["D"][0], clock_slew, 0.0))
    reference = pushed.delay_of(1, clock_slew, result.loads[0], far)
    base = pushed.delay_of(1, clock_slew, result.loads[0])
    gap = pushed.setup + pushed.push / ((1 + search.PUSH_OUT) * reference - base)
    bounds = search.constraint_bounds(Race("setup", 1, result.constraint_axes["D"][0], clock_slew, 0.0))
    found = tables["setup", 1][0, 0] - search.GUARD * reference
    assert gap > pushed.setup + 2 * resolution(bounds)
    assert -TINY <= found - gap <= resolution(bounds) + TINY


def race_of(trial):
    """(data edge, storing clock edge) of a setup or hold trial: the clock's last rise and the data edge nearest it."""
    clock = [edge for edge in ramps(trial.sources["CLK"], VDD) if edge.level][-1]
    data = min(ramps(trial.sources["D"], VDD), key=lambda edge: abs(edge.middle - clock.middle))
    return data, clock


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("index", [0, 3])
def test_far_reference_keeps_the_data_clear_of_the_clock_edge(runner, results, kind, index):
    data_slew = results["tspc_dff_1"].constraint_axes["D"][index]
    trials = [trial for name, _, folder, batch in runner.batches if name == "tspc_dff_1" and folder == f"{kind}/far"
              for trial in batch]
    chosen = [race_of(trial) for trial in trials if race_of(trial)[0].slew == pytest.approx(data_slew)]
    assert len(chosen) == 8
    for data, clock in chosen:
        assert abs(data.middle - clock.middle) >= (data.length + clock.length) / 2


def test_constraint_that_fails_far_from_the_clock_stops_the_run():
    result = Result(CELLS["tspc_dff_1"], TYPICAL, slew_limit=2e-9)
    characterise.set_axes(result)
    with pytest.raises(CharacterisationError, match="fails far from the clock edge"):
        characterise.constraint_table(FakeRunner(Behaviour(setup=8e-9)), result, "setup")


def test_constraint_search_that_decides_nothing_stops_the_run():
    result = Result(CELLS["tspc_dff_1"], TYPICAL, slew_limit=2e-9)
    characterise.set_axes(result)
    with pytest.raises(CharacterisationError, match="setup: the cell fails at the passing end"):
        characterise.constraint_table(FakeRunner(Behaviour(setup=1.0e-9)), result, "setup")


def test_clock_slew_search_that_decides_nothing_stops_the_run():
    with pytest.raises(CharacterisationError, match="tspc_div2_1 at typ_1p20V_25C, clock-slew limit"):
        run_characterise(FakeRunner(Behaviour(slew_limit=0.01e-9)), ["tspc_div2_1"])


def test_cell_that_works_at_the_slowest_clock_keeps_the_kit_axis():
    found = run_characterise(FakeRunner(Behaviour(slew_limit=1.0)), ["tspc_div2_1"])["tspc_div2_1", TYPICAL.name]
    assert found.slew_limit == search.SLEW_RANGE[1]
    assert found.axes["CLK"] == measure.KIT_SLEWS


# liberty

LIBERTY_TOKEN = re.compile(r'"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]')


def read_liberty(text):
    """The library group as nested dictionaries; a statement out of place raises ValueError."""
    tokens = LIBERTY_TOKEN.findall(re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " "))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise ValueError("the Liberty text ends inside a group")
        token = tokens[position]
        position += 1
        if expected is not None and token != expected:
            raise ValueError(f"{expected!r} expected and {token!r} found at token {position}")
        return token

    def arguments():
        take("(")
        found = []
        while tokens[position] != ")":
            token = take()
            if token != ",":
                found.append(token.strip('"'))
        take(")")
        return found

    def group(name, values):
        found = {"name": name, "arguments": values, "attributes": {}, "groups": []}
        take("{")
        while position < len(tokens) and tokens[position] != "}":
            key = take()
            if tokens[position] == ":":
                take(":")
                found["attributes"][key] = take().strip('"')
                take(";")
                continue
            values = arguments()
            if tokens[position] == "{":
                found["groups"].append(group(key, values))
            else:
                take(";")
                found["attributes"][key] = values
        take("}")
        return found

    library = group(take("library"), arguments())
    if position != len(tokens):
        raise ValueError("text after the library group")
    return library


def children(group, name, argument=None):
    return [item for item in group["groups"]
            if item["name"] == name and (argument is None or item["arguments"] == [argument])]


def child(group, name, argument=None):
    found = children(group, name, argument)
    assert len(found) == 1, (name, argument, len(found))
    return found[0]


def numbers(values):
    return [float(word) for value in values for word in value.split(",")]


def tables(group):
    for item in group["groups"]:
        if "values" in item["attributes"]:
            yield item
        yield from tables(item)


@pytest.fixture(scope="module")
def library_text(results):
    areas = {name: SIZES[name][0] * SIZES[name][1] for name in CELLS}
    return liberty.library(TYPICAL, [results[name] for name in CELLS], areas, [("ckgen_1.spice", "0123456789ab")])


def test_liberty_opens_with_its_method_and_parses(library_text):
    assert library_text.startswith("/* Generated by python -m char.characterise")
    assert "ckgen_1.spice 0123456789ab" in library_text.split("*/")[0]
    library = read_liberty(library_text)
    assert library["arguments"] == ["dividers_typ_1p20V_25C"]
    assert [cell["arguments"][0] for cell in children(library, "cell")] == list(CELLS)
    assert library["attributes"]["nom_voltage"] == "1.2"


def test_every_liberty_table_fills_its_indices(library_text):
    library = read_liberty(library_text)
    count = 0
    for table in tables(library):
        attributes = table["attributes"]
        sizes = [len(numbers(attributes[key])) for key in ("index_1", "index_2") if key in attributes]
        if not sizes:
            continue
        count += 1
        rows = attributes["values"]
        assert len(rows) == (sizes[0] if len(sizes) == 2 else 1)
        assert all(len(numbers([row])) == sizes[-1] for row in rows)
    assert count == 60


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("  }\n", "", 1),
    lambda text: text.replace("time_unit : \"1ns\";", "time_unit : \"1ns\"", 1),
    lambda text: text + "}\n",
])
def test_liberty_reader_refuses_garbled_text(library_text, garble):
    with pytest.raises(ValueError):
        read_liberty(garble(library_text))


def test_liberty_cell_figures_are_the_results(library_text, results, model):
    library = read_liberty(library_text)
    cell = child(library, "cell", "tspc_dff_1")
    assert float(cell["attributes"]["area"]) == pytest.approx(3.36 * 3.78)
    leakage = results["tspc_dff_1"].leakage
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(np.mean(list(leakage.values())) / 1e-12, rel=1e-5)
    states = {item["attributes"]["when"]: float(item["attributes"]["value"]) for item in children(cell, "leakage_power")}
    assert states == pytest.approx({when: watts / 1e-12 for when, watts in leakage.items()}, rel=1e-5)
    flop = child(cell, "ff", None)
    assert flop["arguments"] == ["IQ", "IQN"]
    assert flop["attributes"] == {"clocked_on": "CLK", "next_state": "D"}

    clock = child(cell, "pin", "CLK")
    assert clock["attributes"]["clock"] == "true"
    limit = results["tspc_dff_1"].slew_limit
    assert float(clock["attributes"]["max_transition"]) == pytest.approx(limit / measure.SLEW_MARGIN / 1e-9, rel=1e-5)
    assert float(clock["attributes"]["rise_capacitance"]) == pytest.approx(model.capacitance["CLK"][0] / 1e-12, rel=1e-5)
    width = child(clock, "timing")
    assert width["attributes"]["timing_type"] == "min_pulse_width"
    pulse = results["tspc_dff_1"].constraints["pulse", 1]
    assert numbers(child(width, "rise_constraint")["attributes"]["values"]) == pytest.approx(pulse / 1e-9, rel=1e-5)

    data = child(cell, "pin", "D")
    kinds = {item["attributes"]["timing_type"]: item for item in children(data, "timing")}
    assert set(kinds) == {"setup_rising", "hold_rising"}
    setup = child(kinds["setup_rising"], "rise_constraint")["attributes"]
    assert numbers(setup["index_1"]) == pytest.approx(np.array(measure.KIT_CONSTRAINT_SLEWS) / 1e-9, rel=1e-5)
    assert numbers(setup["index_2"]) == pytest.approx(np.array(results["tspc_dff_1"].constraint_axes["CLK"]) / 1e-9, rel=1e-5)
    assert numbers(setup["values"]) == pytest.approx(results["tspc_dff_1"].constraints["setup", 1].ravel() / 1e-9, rel=1e-5)
    hold = child(kinds["hold_rising"], "fall_constraint")["attributes"]
    assert numbers(hold["values"]) == pytest.approx(results["tspc_dff_1"].constraints["hold", 0].ravel() / 1e-9, rel=1e-5)
    assert {item["attributes"].get("when") for item in children(data, "internal_power")} == {"CLK", "!CLK"}


def test_liberty_output_figures_are_the_results(library_text, results):
    library = read_liberty(library_text)
    for name in CELLS:
        cell = child(library, "cell", name)
        result = results[name]
        for arc in CELLS[name].arcs:
            pin = child(cell, "pin", arc.pin)
            assert pin["attributes"]["function"] == CELLS[name].functions[arc.pin]
            assert float(pin["attributes"]["max_capacitance"]) == pytest.approx(result.max_capacitance[arc.pin] / 1e-12)
            timing = [item for item in children(pin, "timing") if item["attributes"]["related_pin"] == arc.related]
            assert len(timing) == 1
            assert timing[0]["attributes"]["timing_sense"] == arc.sense
            assert timing[0]["attributes"]["timing_type"] == arc.timing_type
            for group, edge, figure in liberty.TIMING:
                attributes = child(timing[0], group)["attributes"]
                assert numbers(attributes["index_1"]) == pytest.approx(np.array(result.axes[arc.related]) / 1e-9, rel=1e-5)
                assert numbers(attributes["index_2"]) == pytest.approx(np.array(measure.LOADS) / 1e-12, rel=1e-5)
                expected = result.timing[arc, edge][figure].ravel() / 1e-9
                assert numbers(attributes["values"]) == pytest.approx(expected, rel=1e-5)


def test_cell_without_leakage_is_refused(results):
    result = replace(results["ckgen_1"], leakage={})
    with pytest.raises(liberty.LibertyError, match="no leakage state"):
        liberty.cell_group(result, 1.0)


def test_area_is_read_from_the_size_of_the_macro(tmp_path):
    path = tmp_path / "ckgen_1.lef"
    path.write_text(lef_text("tspc_div2_1") + lef_text("ckgen_1"))
    assert liberty.lef_area(path, "ckgen_1") == pytest.approx(2.4 * 3.78)


@pytest.mark.parametrize("text", [None, lef_text("ckgen_1x"), lef_text("ckgen_1").replace("  SIZE", "  # SIZE")])
def test_missing_area_fails(tmp_path, text):
    path = tmp_path / "ckgen_1.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(liberty.LibertyError):
        liberty.lef_area(path, "ckgen_1")


def test_garbled_size_is_a_liberty_error(tmp_path):
    path = tmp_path / "ckgen_1.lef"
    path.write_text(lef_text("ckgen_1", size="2.4.1 BY 3.78"))
    with pytest.raises(liberty.LibertyError, match="2.4.1 BY 3.78"):
        liberty.lef_area(path, "ckgen_1")


def test_unreadable_lef_is_a_liberty_error(tmp_path):
    path = tmp_path / "ckgen_1.lef"
    path.write_bytes(b"\xff\xfe" + lef_text("ckgen_1").encode())
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.lef_area(path, "ckgen_1")


def test_input_hashes_name_each_netlist_and_the_mos_models(fake_kit, tmp_path):
    path = tmp_path / "ckgen_1.spice"
    path.write_text(netlist_text("ckgen_1"))
    found = liberty.input_hashes(spice.kit(), [path])
    models = fake_kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    assert found == [("ckgen_1.spice", hashlib.sha256(path.read_bytes()).hexdigest()[:12]),
                     ("cornerMOSlv.lib", hashlib.sha256(models.read_bytes()).hexdigest()[:12])]


# verilog

def test_verilog_delays_are_the_typical_table_entries(results):
    text = verilog.model(results["ckgen_1"], [("ckgen_1.spice", "0123456789ab")])
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by python -m char.characterise from the typ_1p20V_25C")
    assert "module ckgen_1 (CK, CKP, CKN);" in lines
    timing = results["ckgen_1"].timing
    arc = CELLS["ckgen_1"].arcs[0]
    rise, fall = (timing[arc, edge]["delay"][verilog.DELAY_ENTRY] * 1e9 for edge in (1, 0))
    assert f"    (CK => CKP) = ({rise:.4f}, {fall:.4f});" in lines
    assert "$setuphold" not in text and "$width" not in text
    assert text.endswith("endspecify\nendmodule\n")


def test_verilog_checks_are_the_fastest_constraints(results):
    result = results["tspc_dff_1"]
    lines = verilog.model(result, []).splitlines()
    setup, hold = (result.constraints[kind, 1][verilog.CONSTRAINT_ENTRY] * 1e9 for kind in ("setup", "hold"))
    assert f"    $setuphold (posedge CLK, posedge D, {setup:.4f}, {hold:.4f}, notifier);" in lines
    width = result.constraints["pulse", 0][0] * 1e9
    assert f"    $width (negedge CLK, {width:.4f}, 0, notifier);" in lines
    assert any(line.startswith("    (posedge CLK => (Q : D)) = (") for line in lines)
    assert "  reg notifier;" in lines


# command

@pytest.fixture
def inputs(tmp_path, monkeypatch):
    write_kit(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin')}:{os.environ['PATH']}")
    write_netlists(tmp_path / "extracted", CELLS)
    write_lefs(tmp_path / "lef", CELLS)
    return tmp_path


def command(folder, *extra):
    return [*extra, "--extracted", str(folder / "extracted"), "--lef", str(folder / "lef"), "--lib", str(folder / "lib"),
            "--verilog", str(folder / "verilog"), "--work", str(folder / "work"), "--jobs", "2"]


def use_model(monkeypatch, behaviour=None):
    monkeypatch.setattr(characterise, "Runner", lambda *arguments: FakeRunner(behaviour))


def test_command_writes_liberty_and_verilog(inputs, monkeypatch, capsys):
    use_model(monkeypatch)
    assert characterise.main(command(inputs, "--corner", TYPICAL.name)) == 0
    library = read_liberty((inputs / "lib" / f"dividers_{TYPICAL.name}.lib").read_text())
    assert [cell["arguments"][0] for cell in children(library, "cell")] == list(CELLS)
    assert sorted(path.name for path in (inputs / "verilog").iterdir()) == sorted(f"{name}.v" for name in CELLS)
    assert not (inputs / "lib" / f"dividers_{SLOW.name}.lib").exists()
    assert "char: 4 cells at 1 corners" in capsys.readouterr().out


def test_command_writes_no_verilog_without_a_typical_corner(inputs, monkeypatch):
    use_model(monkeypatch)
    assert characterise.main(command(inputs, "ckgen_1", "--corner", SLOW.name)) == 0
    library = read_liberty((inputs / "lib" / f"dividers_{SLOW.name}.lib").read_text())
    assert library["attributes"]["nom_voltage"] == "1.08"
    assert not (inputs / "verilog").exists()


def remove(relative):
    return lambda folder: (folder / relative).unlink()


def rewrite(relative, text):
    return lambda folder: (folder / relative).write_text(text)


@pytest.mark.parametrize("arguments, spoil, message", [
    (["nocell"], None, "no cell nocell is known"),
    (["--corner", "nocorner"], None, "corner nocorner is not a corner of the specification"),
    (["--limits", "none.toml"], None, "cannot read the corners"),
    ([], lambda folder: (folder / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib").unlink(),
     "cornerHBT.lib"),
    ([], remove("extracted/tspc_dff_1.spice"), "is missing (run signoff extract)"),
    ([], rewrite("extracted/tspc_dff_1.spice", netlist_text("tspc_dff_1", "CLK D Q VDD VSS")), "has ports CLK D Q"),
    ([], rewrite("extracted/ckgen_1.spice", netlist_text("ckgen_1").replace(".ends\n", "")), "has no .ends"),
    ([], remove("lef/rzv_div2_1.lef"), "rzv_div2_1.lef is missing"),
    ([], rewrite("lef/rzv_div2_1.lef", lef_text("rzv_div2_1", size="4.8 3.78")), "gives no SIZE"),
])
def test_command_stops_on_bad_input_with_code_2(inputs, monkeypatch, capsys, arguments, spoil, message):
    use_model(monkeypatch)
    if spoil:
        spoil(inputs)
    assert characterise.main(command(inputs, *arguments)) == 2
    assert message in capsys.readouterr().err
    assert not (inputs / "lib").exists()


def test_command_without_pdk_root_stops_with_code_2(inputs, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert characterise.main(command(inputs)) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_command_stops_on_a_failed_characterisation_with_code_1(inputs, monkeypatch, capsys):
    use_model(monkeypatch, Behaviour(stuck=("CKP",)))
    assert characterise.main(command(inputs, "ckgen_1", "--corner", TYPICAL.name)) == 1
    assert "no change of the program makes CKP rise from CK" in capsys.readouterr().err
    assert not (inputs / "lib").exists()


def test_command_stops_on_a_failed_simulation_with_code_1(inputs, monkeypatch, capsys):
    class Failing(FakeRunner):
        def run(self, cell, corner, folder, trials):
            raise SimulationError(f"ngspice failed in {folder}: exit code 1")

    monkeypatch.setattr(characterise, "Runner", lambda *arguments: Failing())
    assert characterise.main(command(inputs, "tspc_div2_1", "--corner", TYPICAL.name)) == 1
    assert "ngspice failed in slew/1" in capsys.readouterr().err
    assert not (inputs / "verilog").exists()
