import dataclasses
import math
import re

import numpy as np
import pytest

from char import characterise, liberty, measure, search, spice, stimulus, verilog
from char.cells import CELLS
from char.characterise import (CharacterisationError, capacitance_limit, chosen_corners, fill_tables, quiet_energy,
                              read_netlists)
from char.measure import SETTLED, Observed, clock_axis, edge_time, observe, scaled_axis
from char.search import Bounds, SearchError, bisect, constraint_bounds, pulse_far, race_outcome, slew_works
from char.spice import InputError, SimulationError, subcircuit_ports
from cases.characterise_cases import (
    AREA,
    BROKEN_NETLISTS,
    CORNER,
    DELAY,
    HIERARCHY_NETLISTS,
    INVERTER,
    LOAD,
    NO_CORNER,
    RAMP,
    REJECTED,
    SLEW,
    VDD,
    ckgen_change,
    ckgen_sweep,
    lef,
    made_result,
    netlist,
    ramps,
    slew_case,
    slowing,
    sweep_case,
    waves,
    window,
    with_glitch,
    write_inputs,
)

KIT_END = measure.KIT_SLEWS[-1]


def close(expected, rel=1e-6):
    # no absolute tolerance, because the default of pytest.approx (1e-12) hides picoseconds and femtojoules
    return pytest.approx(expected, rel=rel, abs=0)


# bisection

def threshold_judge(thresholds, passing, calls=None):
    def judge(asked):
        if calls is not None:
            calls.append(len(asked))
        return [value >= thresholds[at] if passing == "high" else value <= thresholds[at] for at, value in asked]
    return judge


@pytest.mark.parametrize("passing", ["high", "low"])
@pytest.mark.parametrize("log_scale", [False, True])
def test_bisect_stays_on_the_passing_side(passing, log_scale):
    low, high, threshold, rounds = 0.05, 20.0, 1.2345, 12
    found, = bisect([Bounds(low, high, passing, log_scale)], threshold_judge([threshold], passing), rounds)
    width = threshold * ((high / low) ** (1 / 2 ** rounds) - 1) if log_scale else (high - low) / 2 ** rounds
    if passing == "high":
        assert threshold <= found <= threshold + width
    else:
        assert threshold - width <= found <= threshold


def test_bisect_asks_one_batch_per_round():
    calls = []
    bisect([Bounds(0.0, 1.0, "high"), Bounds(0.0, 1.0, "high")], threshold_judge([0.3, 0.7], "high", calls), 5)
    assert calls == [4, 2, 2, 2, 2, 2]


@pytest.mark.parametrize("thresholds", [(0.3, 0.7), (0.7, 0.3)])
def test_bisect_returns_the_last_passing_value(thresholds):
    found = bisect([Bounds(0.0, 1.0, "high"), Bounds(0.0, 1.0, "high")], threshold_judge(thresholds, "high"), 10)
    for value, threshold in zip(found, thresholds):
        assert threshold <= value <= threshold + 1 / 2 ** 10


@pytest.mark.parametrize("threshold, fails", [(1.0, False), (1.0 + 1e-9, True)])
def test_bisect_passing_end_must_work(threshold, fails):
    bound = Bounds(0.0, 1.0, "high")
    if fails:
        with pytest.raises(SearchError, match="fails at the passing end"):
            bisect([bound], threshold_judge([threshold], "high"), 4)
    else:
        assert bisect([bound], threshold_judge([threshold], "high"), 4) == [1.0]


@pytest.mark.parametrize("threshold, decides", [(1e-9, True), (0.0, False)])
def test_bisect_far_end_must_fail(threshold, decides):
    bound = Bounds(0.0, 1.0, "high")
    if decides:
        assert 0.0 < bisect([bound], threshold_judge([threshold], "high"), 4)[0] <= 1 / 16
    else:
        with pytest.raises(SearchError, match="decides nothing"):
            bisect([bound], threshold_judge([threshold], "high"), 4)


@pytest.mark.parametrize("passing, far", [("high", 0.05), ("low", 20.0)])
def test_bisect_reaches_far_end(passing, far):
    bound = Bounds(0.05, 20.0, passing, log_scale=True, reaches_far_end=True)
    calls = []
    assert bisect([bound], threshold_judge([0.05 if passing == "high" else 20.0], passing, calls), 4) == [far]
    assert calls == [2]


@pytest.mark.parametrize("bound", [
    Bounds(0.0, 1.0, "high", log_scale=True),
    Bounds(-1e-12, 1.0, "low", log_scale=True),
    Bounds(1.0, 1.0, "high"),
    Bounds(1.0, 0.5, "low"),
    Bounds(0.0, 1.0, "middle"),
])
def test_bisect_rejects_a_bad_range(bound):
    with pytest.raises(ValueError):
        bisect([bound], threshold_judge([0.5], bound.passing), 4)


@pytest.mark.parametrize("bound", [Bounds(1e-12, 1.0, "high", log_scale=True), Bounds(1.0, 1.0 + 1e-9, "high")])
def test_bisect_accepts_a_narrow_range(bound):
    assert bisect([bound], threshold_judge([bound.high], "high"), 1) == [bound.high]


@pytest.mark.parametrize("rounds, valid", [(0, False), (1, True)])
def test_bisect_needs_a_round(rounds, valid):
    judge = threshold_judge([0.3], "high")
    if valid:
        assert bisect([Bounds(0.0, 1.0, "high")], judge, rounds) == [0.5]
    else:
        with pytest.raises(ValueError):
            bisect([Bounds(0.0, 1.0, "high")], judge, rounds)


@pytest.mark.parametrize("batch", [0, 1])
def test_bisect_judge_with_the_wrong_count_fails(batch):
    calls = []

    def judge(asked):
        calls.append(asked)
        found = threshold_judge([0.3], "high")(asked)
        return found[:-1] if len(calls) - 1 == batch else found

    with pytest.raises(SearchError, match="answers"):
        bisect([Bounds(0.0, 1.0, "high")], judge, 4)


# axes

@pytest.mark.parametrize("ratio, shrunk", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_clock_axis_ends_below_the_limit(ratio, shrunk):
    limit = KIT_END * measure.SLEW_MARGIN * ratio
    axis = clock_axis(measure.KIT_SLEWS, limit)
    if shrunk:
        assert axis[-1] == close(limit / measure.SLEW_MARGIN, rel=1e-12)
        assert axis[-1] < KIT_END
        assert axis[0] == measure.KIT_SLEWS[0]
        assert list(axis) == sorted(axis)
    else:
        assert axis == measure.KIT_SLEWS


@pytest.mark.parametrize("limit", [None, math.nan, math.inf, 0.0, -1e-9])
def test_clock_axis_needs_a_measured_limit(limit):
    with pytest.raises(ValueError):
        clock_axis(measure.KIT_SLEWS, limit)


def test_clock_axis_below_its_first_point_fails():
    first = measure.KIT_SLEWS[0] * measure.SLEW_MARGIN
    assert clock_axis(measure.KIT_SLEWS, first * 1.01)[-1] > measure.KIT_SLEWS[0]
    with pytest.raises(ValueError):
        clock_axis(measure.KIT_SLEWS, first * 0.99)


@pytest.mark.parametrize("end", [1e-9, 4e-9])
def test_scaled_axis_keeps_its_first_point(end):
    axis = scaled_axis(measure.KIT_CONSTRAINT_SLEWS, end)
    assert axis[0] == measure.KIT_CONSTRAINT_SLEWS[0]
    assert axis[-1] == close(end, rel=1e-12)
    assert len(axis) == len(measure.KIT_CONSTRAINT_SLEWS)


# constraint ranges

@pytest.mark.parametrize("slew", measure.KIT_CONSTRAINT_SLEWS)
def test_pulse_range_starts_just_above_its_ramp(slew):
    race = search.Race("pulse", 1, slew, slew, 0.0)
    bound = constraint_bounds(race)
    ramp = stimulus.full_ramp(slew)
    assert ramp < bound.low <= 1.02 * ramp
    assert bound.high == pulse_far(race) > bound.low
    assert (bound.passing, bound.reaches_far_end) == ("high", True)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_slew, clock_slew", [(0.0186e-9, 2.5074e-9), (2.5074e-9, 0.0186e-9)])
def test_setup_and_hold_ranges_bracket_zero(kind, data_slew, clock_slew):
    bound = constraint_bounds(search.Race(kind, 1, data_slew, clock_slew, 0.0))
    assert bound.low < 0 < bound.high
    assert (bound.passing, bound.reaches_far_end) == ("high", False)


def test_unknown_constraint_fails():
    with pytest.raises(ValueError):
        constraint_bounds(search.Race("recovery", 1, SLEW, SLEW, 0.0))


# edge times

def rising_wave(*changes):
    return waves({"Q": ramps(0, changes)}, 10e-9)


def test_edge_time_of_a_ramp():
    middle, transition = edge_time(rising_wave((2e-9, 1)), "Q", VDD, True, 1e-9, 5e-9)
    assert middle == close(2e-9 + RAMP / 2, rel=1e-9)
    assert transition == close(0.6 * RAMP, rel=1e-9)


def test_edge_time_of_a_falling_ramp():
    wave = waves({"Q": ramps(1, [(2e-9, 0)])}, 10e-9)
    middle, transition = edge_time(wave, "Q", VDD, False, 1e-9, 5e-9)
    assert middle == close(2e-9 + RAMP / 2, rel=1e-9)
    assert transition == close(0.6 * RAMP, rel=1e-9)


def test_edge_time_refuses_an_edge_that_crosses_back():
    wave = rising_wave((2e-9, 1), (3e-9, 0), (4e-9, 1))
    assert edge_time(wave, "Q", VDD, True, 1e-9, 6e-9) is None
    assert edge_time(wave, "Q", VDD, True, 3.5e-9, 6e-9) is not None


@pytest.mark.parametrize("start, end", [
    (2e-9 + 0.5 * RAMP + 1e-15, 6e-9),
    (1e-9, 2e-9 + 0.5 * RAMP - 1e-15),
    (2e-9 + 0.2 * RAMP + 1e-15, 6e-9),
    (1e-9, 2e-9 + 0.8 * RAMP - 1e-15),
])
def test_edge_time_outside_the_window_is_none(start, end):
    assert edge_time(rising_wave((2e-9, 1)), "Q", VDD, True, start, end) is None


# observe

def test_observe_times_each_change():
    cell, wave, program, stop = sweep_case("tspc_div2_1")
    found = observe(cell, wave, program, VDD, LOAD, stop)
    assert [item.edges for item in found] == [{"Q": 0}, {}, {"Q": 1}, {}]
    assert [item.moved for item in found] == [("CLK",)] * 4
    for item in found[0::2]:
        assert item.delays["Q"] == close(DELAY + RAMP / 2)
        assert item.transitions["Q"] == close(0.6 * RAMP)
        assert item.standing == close(VDD * 1e-9)


@pytest.mark.parametrize("change, share, settled", [
    (2, 1 - SETTLED + 0.005, True),
    (2, 1 - SETTLED - 0.005, False),
    (0, SETTLED - 0.005, True),
    (0, SETTLED + 0.005, False),
])
def test_observe_needs_a_settled_output(change, share, settled):
    cell, wave, program, stop = sweep_case("tspc_div2_1", slow=(change, share))
    assert wave.at("Q", window(program, change, stop)[1]) == close(share * VDD)
    if settled:
        assert observe(cell, wave, program, VDD, LOAD, stop)[change].edges == {"Q": int(share > 0.5)}
    else:
        with pytest.raises(SimulationError, match="not settled"):
            observe(cell, wave, program, VDD, LOAD, stop)


@pytest.mark.parametrize("change, share, quiet", [(1, 0.45, True), (1, 0.55, False), (3, 0.55, True), (3, 0.45, False)])
def test_observe_rejects_a_glitch_past_half_the_supply(change, share, quiet):
    cell, wave, program, stop = sweep_case("tspc_div2_1", glitch=(change, share))
    if quiet:
        assert observe(cell, wave, program, VDD, LOAD, stop)[change].edges == {}
    else:
        with pytest.raises(SimulationError, match="glitches"):
            observe(cell, wave, program, VDD, LOAD, stop)


def test_observe_flip_flop_clock_changes():
    cell, wave, program, stop = sweep_case("tspc_dff_1")
    found = observe(cell, wave, program, VDD, LOAD, stop)
    assert [item.moved for item in found[1:4]] == [("CLK",), ("D",), ("CLK",)]
    assert found[1].edges == {"Q": 1}


def test_observe_first_change_moves_only_its_pin():
    cell, wave, program, stop = sweep_case("tspc_dff_1")
    assert observe(cell, wave, program, VDD, LOAD, stop)[0].moved == ("D",)


# clock-slew judgement

@pytest.mark.parametrize("name, shape, works", [
    ("tspc_div2_1", "divide", True),
    ("tspc_div2_1", "stuck", False),
    ("tspc_div2_1", "follow", False),
    ("rzv_div2_1", "alternate", True),
    ("rzv_div2_1", "both", False),
    ("tspc_dff_1", "store", True),
    ("tspc_dff_1", "invert", False),
])
def test_slew_works_judges_division(name, shape, works):
    cell, wave, first, period = slew_case(name, shape)
    assert slew_works(cell, wave, first, period, VDD) is works


@pytest.mark.parametrize("name, shape, glitch, works", [
    ("tspc_div2_1", "divide", ("Q", 4, 0.55), True),
    ("tspc_div2_1", "divide", ("Q", 4, 0.45), False),
    ("rzv_div2_1", "alternate", ("QB", 5, 0.45), True),
    ("rzv_div2_1", "alternate", ("QB", 5, 0.55), False),
])
def test_slew_works_rejects_a_glitch_between_samples(name, shape, glitch, works):
    cell, wave, first, period = slew_case(name, shape, glitch)
    assert slew_works(cell, wave, first, period, VDD) is works


# races

STORES = 5e-9


def race_waves(start, changes, high=1.0, glitch=None):
    points = ramps(start, changes, high)
    if glitch:
        points = with_glitch(points, *glitch)
    return waves({"Q": points}, 10e-9)


@pytest.mark.parametrize("before, stored", [(0, 1), (1, 0)])
def test_race_outcome_times_the_stored_edge(before, stored):
    wave = race_waves(before, [(STORES + DELAY, stored)])
    works, delay = race_outcome(wave, "Q", STORES, stored, before, VDD, SLEW)
    assert works
    assert delay == close(DELAY + RAMP / 2, rel=1e-9)


@pytest.mark.parametrize("high, works", [(0.905, True), (0.895, False)])
def test_race_outcome_needs_the_final_level(high, works):
    wave = race_waves(0, [(STORES + DELAY, 1)], high)
    assert race_outcome(wave, "Q", STORES, 1, 0, VDD, SLEW)[0] is works


@pytest.mark.parametrize("changes", [
    [],
    [(STORES - 1e-9, 1)],
    [(STORES + DELAY, 1), (STORES + 1e-9, 0), (STORES + 2e-9, 1)],
    [(STORES - 1e-9, 1), (STORES + DELAY, 0), (STORES + 1e-9, 1)],
])
def test_race_outcome_rejects_a_wrong_edge(changes):
    assert race_outcome(race_waves(0, changes), "Q", STORES, 1, 0, VDD, SLEW) == (False, None)


@pytest.mark.parametrize("share, works", [(0.45, True), (0.55, False)])
def test_race_outcome_quiet_output_must_not_glitch(share, works):
    wave = race_waves(0, [], glitch=(STORES + DELAY, share))
    assert race_outcome(wave, "Q", STORES, 0, 0, VDD, SLEW) == (works, 0.0)


# tables

@pytest.mark.parametrize("order", [0, 1])
def test_fill_tables_takes_the_slowest_side_state(order):
    slower = [ckgen_change(1, delay=100e-12, transition=50e-12), ckgen_change(1, delay=120e-12, transition=40e-12)]
    if order:
        slower.reverse()
    result, sweeps, leaks = ckgen_sweep([[slower[0], ckgen_change(0), slower[1]]])
    fill_tables(result, sweeps, leaks)
    for arc in result.cell.arcs:
        edge = int(arc.pin == "CKP")
        assert result.timing[arc, edge]["delay"][0, 0] == close(120e-12)
        assert result.timing[arc, edge]["transition"][0, 0] == close(50e-12)
        assert result.timing[arc, 1 - edge]["delay"][0, 0] == close(100e-12)


@pytest.mark.parametrize("edge", [1, 0])
@pytest.mark.parametrize("excess, fits", [(0.0, True), (1e-15, False)])
def test_max_capacitance_at_the_transition_limit(edge, excess, fits):
    result, sweeps, leaks = ckgen_sweep(slowing([40e-12, 200e-12, liberty.MAX_TRANSITION + excess], edge))
    fill_tables(result, sweeps, leaks)
    expected = result.loads[-1] if fits else result.loads[-2]
    assert result.max_capacitance == {"CKP": expected, "CKN": expected}


@pytest.mark.parametrize("edge", [1, 0])
def test_max_capacitance_takes_the_largest_fitting_load(edge):
    result, sweeps, leaks = ckgen_sweep(slowing([40e-12, 1e-9, 2e-9, 3e-9], edge))
    fill_tables(result, sweeps, leaks)
    assert result.max_capacitance["CKP"] == result.loads[2]


def test_max_capacitance_with_no_fitting_load_fails():
    result, sweeps, leaks = ckgen_sweep(slowing([3e-9, 4e-9], 1))
    with pytest.raises(CharacterisationError, match="every load"):
        fill_tables(result, sweeps, leaks)


AXIS = (1e-15, 4e-15, 8e-15, 15e-15)


@pytest.mark.parametrize("function_load, transition_load, expected", [
    (4e-15, 8e-15, 4e-15),   # the function load is below the transition's
    (8e-15, 4e-15, 4e-15),   # the transition's is below the function load
    (4e-15, 4e-15, 4e-15),
    (None, 15e-15, 15e-15),  # no function load: the transition's stands
])
def test_capacitance_limit_takes_the_lesser_load(function_load, transition_load, expected):
    cell = dataclasses.replace(CELLS["rzv_div2_1"], function_load=function_load)
    assert capacitance_limit(cell, transition_load, AXIS) == close(expected)


def test_capacitance_limit_off_the_axis_fails():
    cell = dataclasses.replace(CELLS["rzv_div2_1"], function_load=5e-15)
    with pytest.raises(CharacterisationError, match="not a load of the axis"):
        capacitance_limit(cell, 8e-15, AXIS)


def test_rzv_div2_1_function_load_sets_its_max_capacitance():
    assert CELLS["rzv_div2_1"].function_load in measure.LOADS
    assert capacitance_limit(CELLS["rzv_div2_1"], measure.LOADS[-1], measure.LOADS) == CELLS["rzv_div2_1"].function_load


def test_fill_tables_without_an_arc_edge_fails():
    result, sweeps, leaks = ckgen_sweep([[ckgen_change(1), ckgen_change(1)]])
    with pytest.raises(CharacterisationError, match="CKP fall"):
        fill_tables(result, sweeps, leaks)


def test_fill_tables_without_leakage_fails():
    result, sweeps, leaks = ckgen_sweep([[ckgen_change(1), ckgen_change(0)]])
    leaks[0].standing = 0.0
    with pytest.raises(CharacterisationError, match="no power"):
        fill_tables(result, sweeps, leaks)


def quiet(moved, levels, energy, edges=None):
    return Observed(moved, {}, {"CLK": 0, "D": 0, "Q": 0, **levels}, edges or {}, energy=energy)


QUIET_CHANGES = [
    quiet(("CLK",), {"CLK": 0}, 2e-15),
    quiet(("CLK",), {"CLK": 1}, 50e-15),
    quiet(("CLK",), {"CLK": 0}, 100e-15, {"Q": 0}),
    quiet(("D",), {"D": 1}, 7e-15),
    quiet(("CLK",), {"CLK": 0, "D": 1}, 4e-15),
]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("moved, levels, energy", [
    (("CLK",), {"CLK": 0}, 3e-15),
    (("CLK",), {"CLK": 1}, 50e-15),
    (("D",), {"D": 1}, 7e-15),
    (("D",), {"D": 0}, 0.0),
])
def test_quiet_energy_averages_matching_changes(order, moved, levels, energy):
    assert quiet_energy(QUIET_CHANGES[::order], moved, levels) == close(energy)


# netlists

@pytest.mark.parametrize("case", sorted(BROKEN_NETLISTS))
def test_broken_netlist_fails(tmp_path, case):
    path = tmp_path / "tspc_div2_1.spice"
    path.write_text(BROKEN_NETLISTS[case])
    with pytest.raises(InputError) as raised:
        subcircuit_ports(path, "tspc_div2_1")
    assert str(path) in str(raised.value)


@pytest.mark.parametrize("case", sorted(HIERARCHY_NETLISTS))
def test_cell_subcircuit_must_be_whole(tmp_path, case):
    path = tmp_path / "tspc_div2_1.spice"
    path.write_text(HIERARCHY_NETLISTS[case])
    with pytest.raises(InputError):
        subcircuit_ports(path, "tspc_div2_1")


@pytest.mark.parametrize("text", [None, b"\xff\xfe.subckt\x00"])
def test_unreadable_netlist_fails(tmp_path, text):
    path = tmp_path / "tspc_div2_1.spice"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(InputError, match=re.escape(str(path))):
        subcircuit_ports(path, "tspc_div2_1")


def test_ports_are_read_in_order(tmp_path):
    path = tmp_path / "tspc_div2_1.spice"
    path.write_text(netlist("tspc_div2_1").replace("VSS\n", "VSS sub=1\n", 1))
    assert subcircuit_ports(path, "tspc_div2_1") == ["CLK", "Q", "VDD", "VSS"]
    assert read_netlists(tmp_path, ["tspc_div2_1"]) == {"tspc_div2_1": (path, ["CLK", "Q", "VDD", "VSS"])}


def test_ports_in_another_order_fail(tmp_path):
    (tmp_path / "tspc_div2_1.spice").write_text(netlist("tspc_div2_1", ("Q", "CLK", "VDD", "VSS")))
    with pytest.raises(InputError, match="ports Q CLK VDD VSS"):
        read_netlists(tmp_path, ["tspc_div2_1"])


# corners

def test_every_corner_by_default():
    assert [corner.name for corner in chosen_corners(None)] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert chosen_corners(["slow_1p08V_125C"])[0].process == "ss"


def test_unknown_corner_fails():
    with pytest.raises(InputError, match="nocorner"):
        chosen_corners(["nocorner"])


@pytest.mark.parametrize("text", [NO_CORNER, None])
def test_limits_without_a_corner_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=re.escape(str(path))):
        chosen_corners(None, path)


# main

@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(spice, "run", refuse)


def run_main(arguments, capsys):
    code = characterise.main(arguments)
    return code, capsys.readouterr().err


@pytest.mark.parametrize("text, said", [
    (None, "is missing"),
    (b"\xff\xfe\x00garbled", "cannot read"),
    (netlist("tspc_div2_1").replace("tspc_div2_1", "tspc_div4_1"), "holds no .subckt tspc_div2_1"),
])
def test_main_bad_netlist_gives_2(tmp_path, capsys, no_ngspice, text, said):
    arguments = write_inputs(tmp_path, "tspc_div2_1", text, lef("tspc_div2_1"))
    code, error = run_main(arguments, capsys)
    assert code == 2
    assert said in error and str(tmp_path / "extracted" / "tspc_div2_1.spice") in error


def test_main_missing_lef_gives_2(tmp_path, capsys, no_ngspice):
    code, error = run_main(write_inputs(tmp_path, "tspc_div2_1", netlist("tspc_div2_1")), capsys)
    assert code == 2
    assert str(tmp_path / "lef" / "tspc_div2_1.lef") in error


def test_main_garbled_lef_gives_2(tmp_path, capsys, no_ngspice):
    arguments = write_inputs(tmp_path, "tspc_div2_1", netlist("tspc_div2_1"), b"\xff\xfeMACRO\x00")
    assert run_main(arguments, capsys)[0] == 2


@pytest.mark.parametrize("change, said", [
    (("tspc_div2_1", "nocell"), "nocell"),
    (("typ_1p20V_25C", "nocorner"), "nocorner"),
])
def test_main_unknown_name_gives_2(tmp_path, capsys, no_ngspice, change, said):
    arguments = write_inputs(tmp_path, "tspc_div2_1", netlist("tspc_div2_1"), lef("tspc_div2_1"))
    code, error = run_main([change[1] if word == change[0] else word for word in arguments], capsys)
    assert code == 2
    assert said in error


def test_main_limits_without_a_corner_gives_2(tmp_path, capsys, no_ngspice):
    (tmp_path / "limits.toml").write_text(NO_CORNER)
    arguments = write_inputs(tmp_path, "tspc_div2_1", netlist("tspc_div2_1"), lef("tspc_div2_1"))
    code, error = run_main(arguments + ["--limits", str(tmp_path / "limits.toml")], capsys)
    assert code == 2
    assert "limits.toml" in error


@pytest.mark.parametrize("variable, said", [("PDK_ROOT", "PDK_ROOT"), ("PATH", "ngspice")])
def test_main_without_the_kit_or_ngspice_gives_2(tmp_path, capsys, monkeypatch, no_ngspice, variable, said):
    arguments = write_inputs(tmp_path, "tspc_div2_1", netlist("tspc_div2_1"), lef("tspc_div2_1"))
    if variable == "PATH":
        monkeypatch.setenv("PATH", str(tmp_path))
    else:
        monkeypatch.delenv("PDK_ROOT")
    code, error = run_main(arguments, capsys)
    assert code == 2
    assert said in error


# areas

def test_lef_area(tmp_path):
    path = tmp_path / "tspc_div2_1.lef"
    path.write_text(lef("tspc_div2_1"))
    assert liberty.lef_area(path, "tspc_div2_1") == close(AREA)


@pytest.mark.parametrize("text", [None, lef("tspc_div4_1"), lef("tspc_div2_1").replace("  SIZE 5.28 BY 3.78 ;\n", "")])
def test_lef_without_a_size_fails(tmp_path, text):
    path = tmp_path / "tspc_div2_1.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=re.escape(str(path))):
        liberty.lef_area(path, "tspc_div2_1")


@pytest.mark.parametrize("text", [b"\xff\xfeMACRO\x00", lef("tspc_div2_1", "5.2.8 BY 3.78").encode()])
def test_garbled_lef_fails(tmp_path, text):
    path = tmp_path / "tspc_div2_1.lef"
    path.write_bytes(text)
    with pytest.raises(liberty.LibertyError):
        liberty.lef_area(path, "tspc_div2_1")


# ngspice

def inverter_trial(start):
    points = [(0.0, start * VDD), (1e-9, start * VDD), (1.1e-9, (1 - start) * VDD)]
    return spice.Trial({"A": points}, {"Y": 10e-15}, 3e-9, 10e-12)


def test_inverter_run(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(INVERTER)
    wave, = spice.run(tmp_path / "run", path, "inv", subcircuit_ports(path, "inv"), [inverter_trial(1)], spice.kit(), CORNER)
    assert wave.at("Y", 0.9e-9) < 0.1 * VDD and wave.at("Y", 3e-9) > 0.9 * VDD
    assert edge_time(wave, "Y", VDD, True, 0.9e-9, 3e-9) is not None
    assert edge_time(wave, "Y", VDD, False, 0.9e-9, 3e-9) is None
    charge = wave.charge("VDD", 0.9e-9, 3e-9)
    assert 10e-15 * VDD < charge < 1.5 * 10e-15 * VDD
    assert wave.mean_current("VDD", 0.1e-9, 0.9e-9) > 0


def test_rejected_deck_fails(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(REJECTED)
    with pytest.raises(SimulationError, match="nomodel"):
        spice.run(tmp_path / "run", path, "inv", ["A", "Y", "VDD", "VSS"], [inverter_trial(0)], spice.kit(), CORNER)


# writers

def liberty_tables(text):
    """(kind, template, indices, rows) of each table in a Liberty text."""
    found = []
    pattern = r'^\s*(\w+) \((\w+)\) \{\n((?:\s*index_\d \("[^"]*"\);\n)*)\s*values \( \\\n(.*?)\n\s*\);'
    for kind, template, indices, body in re.findall(pattern, text, re.M | re.S):
        split = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', indices)]
        found.append((kind, template, split, [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]))
    return found


def balanced(text):
    depth = 0
    for character in re.sub(r'"[^"]*"', "", re.sub(r"/\*.*?\*/", "", text, flags=re.S)):
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0


def group(text, cell):
    """The text of one cell group, up to the next cell."""
    (found,) = re.findall(rf"^  cell \({cell}\) {{\n(.*?)(?=^  cell \(|\Z)", text, re.M | re.S)
    return found


SHAPES = {"delay_template_7x7": (7, 7), "energy_template_7x7": (7, 7), "passive_energy_template_7": (1, 7),
          "constraint_template_4x4": (4, 4), "pulse_template_4": (1, 4)}


def test_library_text():
    results = [made_result("ckgen_1"), made_result("tspc_dff_1")]
    text = liberty.library(CORNER, results, {"ckgen_1": 2.5, "tspc_dff_1": AREA}, [("tspc_dff_1.spice", "0" * 12)])
    assert text.splitlines()[0].startswith("/* Generated by python -m char.characterise")
    assert balanced(text)
    assert "    area : 2.5;" in group(text, "ckgen_1").splitlines()
    assert "    area : 19.9584;" in group(text, "tspc_dff_1").splitlines()
    tables = liberty_tables(text)
    for kind, template, indices, rows in tables:
        shape = SHAPES[template]
        assert (len(rows), *{len(row) for row in rows}) == shape, (kind, template)
        assert [len(index) for index in indices] == ([shape[1]] if shape[0] == 1 else list(shape)), (kind, template)
    square = [table for table in tables if SHAPES[table[1]] == (7, 7)]
    assert len(square) == sum(4 * len(result.cell.arcs) + 2 * len(result.cell.outputs) for result in results)
    assert len(tables) == len(text.split("values (")) - 1


def test_library_tables_hold_the_result():
    result = made_result("tspc_dff_1")
    text = liberty.library(CORNER, [result], {"tspc_dff_1": AREA}, [])
    tables = liberty_tables(text)
    (arc,) = result.cell.arcs
    rise = next(rows for kind, template, indices, rows in tables if kind == "cell_rise")
    assert np.allclose(rise, result.timing[arc, 1]["delay"] / liberty.NS, rtol=1e-5)
    assert "      max_transition : 2;" in text
    setup = next(rows for kind, template, indices, rows in tables if template == "constraint_template_4x4")
    assert np.allclose(setup, result.constraints["setup", 1] / liberty.NS, rtol=1e-5)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_model_states_the_delay_entry(name):
    result = made_result(name)
    text = verilog.model(result, [])
    assert text.startswith("// Generated by python -m char.characterise")
    for arc in result.cell.arcs:
        pattern = rf"^\s*\((?:posedge )?{arc.related} => \(?{arc.pin}\b[^)]*\)?\) = \((\S+), (\S+)\);$"
        (stated,) = re.findall(pattern, text, re.M)
        for value, edge in zip(stated, (1, 0)):
            assert value == f"{result.timing[arc, edge]['delay'][verilog.DELAY_ENTRY] * 1e9:.4f}"


def test_model_states_setup_and_hold():
    result = made_result("tspc_dff_1")
    text = verilog.model(result, [])
    for edge, word in ((1, "posedge"), (0, "negedge")):
        setup, hold = (result.constraints[kind, edge][verilog.CONSTRAINT_ENTRY] * 1e9 for kind in ("setup", "hold"))
        assert f"$setuphold (posedge CLK, {word} D, {setup:.4f}, {hold:.4f}, notifier);" in text
    assert text.count("$setuphold") == 2


# stimulus

@pytest.mark.parametrize("name, pin", [("tspc_div2_1", "CLK"), ("rzv_div2_1", "CK")])
@pytest.mark.parametrize("ratio, overlaps", [(1.01, False), (0.99, True)])
def test_edges_of_one_pin_must_not_overlap(name, pin, ratio, overlaps):
    cell = CELLS[name]
    ramp = stimulus.full_ramp(SLEW)
    events = [stimulus.Event(1e-9, cell.levels({pin: 1}), SLEW),
              stimulus.Event(1e-9 + ratio * ramp, cell.levels({pin: 0}), SLEW)]
    if overlaps:
        with pytest.raises(ValueError, match="overlap"):
            stimulus.sources(cell, {pin: 0}, events, VDD)
    else:
        assert len(stimulus.sources(cell, {pin: 0}, events, VDD)[pin]) == 5


@pytest.mark.parametrize("ratio, overlaps", [(0.51, False), (0.5, True)])
def test_first_edge_must_start_after_zero(ratio, overlaps):
    cell = CELLS["tspc_div2_1"]
    events = [stimulus.Event(ratio * stimulus.full_ramp(SLEW), {"CLK": 1}, SLEW)]
    if overlaps:
        with pytest.raises(ValueError):
            stimulus.sources(cell, {"CLK": 0}, events, VDD)
    else:
        stimulus.sources(cell, {"CLK": 0}, events, VDD)


def test_paired_input_moves_opposite():
    cell = CELLS["rzv_div2_1"]
    events = stimulus.walk(cell, cell.lead + cell.program, 1e-9, 0.5e-9, [SLEW, 2 * SLEW] * 3)
    found = stimulus.sources(cell, cell.start, events, VDD)
    assert [time for time, _ in found["CKB"]] == [time for time, _ in found["CK"]]
    assert [volts for _, volts in found["CKB"]] == close([VDD - volts for _, volts in found["CK"]])
    assert len(found["CK"]) == 1 + 2 * len(events)
