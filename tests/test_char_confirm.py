import re
from dataclasses import replace

import numpy as np
import pytest

from cases.confirm_liberty_cases import (GARBLED, SMALL_LIBERTY, STAND_IN_ENERGY, STAND_IN_LEAKAGE, SWITCHED_CKGEN,
                                         library_text, verilog_text, write_inputs)
from char import confirm, spice
from metalgridcheck.corners import corners

CORNERS = [corner.name for corner in corners()]
TYPICAL = next(corner for corner in corners() if corner.process == "tt")
VDD = 1.2
FJ, PW, NS, PS = 1e-15, 1e-12, 1e-9, 1e-12


def library(tmp_path, text, name="test.lib"):
    path = tmp_path / name
    path.write_text(text)
    return confirm.read_library(path)


def figures(tmp_path, name, **given):
    return confirm.cell_figures(library(tmp_path, library_text("dividers_test", **given)), confirm.CELLS[name])


def waves(time, levels, supply=None):
    time = np.asarray(time, float)
    volts = {pin: np.asarray(values, float) * VDD for pin, values in levels.items()}
    return confirm.Waves(time, volts, np.zeros_like(time) if supply is None else np.asarray(supply, float), VDD)


def steps(time, changes, start, edge=50e-12):
    """Levels on a time grid that move with straight edges at the given (time, level) changes."""
    points, level = [(0.0, start)], start
    for moment, target in sorted(changes):
        points += [(moment, level), (moment + edge, target)]
        level = target
    moments, values = zip(*points)
    return np.interp(time, moments, values)


# Liberty reader

def test_small_library_is_read(tmp_path):
    read = library(tmp_path, SMALL_LIBERTY)
    assert (read.time, read.capacitance, read.leakage, read.energy) == pytest.approx((1e-9, 1e-12, 1e-12, 1e-12))
    assert read.default_max_transition == pytest.approx(2.5074e-9)
    cell = read.cell("inv_small")
    output = read.pin(cell, "Y")
    assert read.number(output, "max_capacitance") == 0.004
    timing = read.timing(output, "A", "combinational")
    rise = read.table(timing, "cell_rise")
    assert rise.indices[0].tolist() == [0.0186, 0.0966]
    assert rise.indices[1].tolist() == [0.001, 0.004]
    assert rise.values.tolist() == [[0.05, 0.07], [0.06, 0.08]]
    assert read.table(timing, "rise_transition").values[1, 0] == 0.03
    (state,) = cell.children("leakage_power")
    assert state.attributes == {"value": "12.5", "when": "!A"}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_library_is_refused(tmp_path, fault):
    old, new = GARBLED[fault]
    assert old in SMALL_LIBERTY
    with pytest.raises(confirm.InputError, match=re.escape(str(tmp_path))):
        library(tmp_path, SMALL_LIBERTY.replace(old, new, 1))


def test_missing_table_is_refused(tmp_path):
    text = library_text("dividers_test")
    cut = re.sub(r"        rise_power \(energy_2x2\) \{\n(?:.*\n)*?        \}\n", "", text, count=1)
    assert cut != text
    read = library(tmp_path, cut)
    with pytest.raises(confirm.InputError, match="0 rise_power tables"):
        confirm.cell_figures(read, confirm.CELLS["ckgen_1"])


def test_missing_cell_is_refused(tmp_path):
    read = library(tmp_path, library_text("dividers_test", drop=("tspc_div2_1",)))
    with pytest.raises(confirm.InputError, match="0 cell groups for tspc_div2_1"):
        confirm.cell_figures(read, confirm.CELLS["tspc_div2_1"])


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(confirm.InputError, match="is missing"):
        confirm.read_library(tmp_path / "none.lib")


def test_library_figures_are_read_in_seconds_and_farads(tmp_path):
    read = figures(tmp_path, "tspc_dff_1")
    assert read.energy.slew == pytest.approx(0.0966e-9)
    assert read.energy.load == pytest.approx(4e-15)
    assert read.energy.rise["Q"] == pytest.approx(4e-15)
    kinds = [(constraint.kind, constraint.edge, constraint.entry) for constraint in read.constraints]
    assert kinds == [("setup", 1, (0, 1)), ("setup", 0, (1, 0)), ("hold", 1, (0, 1)), ("hold", 0, (1, 0)),
                     ("pulse", 1, (0,)), ("pulse", 0, (0,))]
    assert read.constraints[0].data_slew == pytest.approx(0.0186e-9)
    assert read.constraints[0].clock_slew == pytest.approx(0.0966e-9)


# energy

ENERGY_CASES = [
    (10.0, 10.99, True), (10.0, 11.01, False), (10.0, 9.01, True), (10.0, 8.99, False),
    (1.0, 1.29, True), (1.0, 1.31, False), (1.0, 0.71, True), (1.0, 0.69, False), (3.0, 6.0, False),
]


@pytest.mark.parametrize("stated, found, holds", ENERGY_CASES)
def test_energy_tolerance(tmp_path, stated, found, holds):
    read = replace(figures(tmp_path, "tspc_div2_1").energy, rise={"Q": stated * FJ}, fall={"Q": 5 * FJ})
    rows = confirm.energy_rows("typ", confirm.CELLS["tspc_div2_1"], read, {("Q", 1): found * FJ, ("Q", 0): 5 * FJ})
    assert [row.holds for row in rows] == [holds, True]


@pytest.mark.parametrize("rise, fall", [(3.0, 7.0), (7.0, 3.0)])
def test_energy_picks_rise_and_fall_apart(tmp_path, rise, fall):
    cell = confirm.CELLS["tspc_div2_1"]
    read = replace(figures(tmp_path, "tspc_div2_1").energy, rise={"Q": rise * FJ}, fall={"Q": fall * FJ})
    matching = confirm.energy_rows("typ", cell, read, {("Q", 1): rise * FJ, ("Q", 0): fall * FJ})
    swapped = confirm.energy_rows("typ", cell, read, {("Q", 1): fall * FJ, ("Q", 0): rise * FJ})
    assert [row.holds for row in matching] == [True, True]
    assert [row.holds for row in swapped] == [False, False]


def ckgen_edges(rise, fall):
    return [confirm.Edge("CK", 1, {"CKP": 1, "CKN": 0}, rise * FJ, {}),
            confirm.Edge("CK", 0, {"CKP": 0, "CKN": 1}, fall * FJ, {})]


@pytest.mark.parametrize("shares, holds", [
    ({("CKP", 1): 2.0, ("CKN", 0): 2.0, ("CKP", 0): 4.5, ("CKN", 1): 4.5}, [True, True]),
    ({("CKP", 1): 1.0, ("CKN", 0): 3.0, ("CKP", 0): 6.0, ("CKN", 1): 3.0}, [True, True]),
    ({("CKP", 1): 4.5, ("CKN", 0): 4.5, ("CKP", 0): 2.0, ("CKN", 1): 2.0}, [False, False]),
    ({("CKP", 1): 4.0, ("CKN", 0): 4.0, ("CKP", 0): 4.5, ("CKN", 1): 4.5}, [False, True]),
])
def test_ckgen_shares_sum_to_the_clock_edge(tmp_path, shares, holds):
    cell = confirm.CELLS["ckgen_1"]
    read = replace(figures(tmp_path, "ckgen_1").energy,
                   rise={pin: shares[pin, 1] * FJ for pin in cell.outputs},
                   fall={pin: shares[pin, 0] * FJ for pin in cell.outputs})
    energies = confirm.edge_energies(cell, ckgen_edges(4.0, 9.0))
    assert energies[("CKP", 1)] == pytest.approx(2 * FJ) and energies[("CKN", 1)] == pytest.approx(4.5 * FJ)
    rows = confirm.energy_rows("typ", cell, read, energies)
    assert [row.holds for row in rows] == holds
    assert "CKP rise + CKN fall" in rows[0].figure


def test_ckgen_edge_that_switches_one_output_fails(tmp_path):
    cell = confirm.CELLS["ckgen_1"]
    edges = [confirm.Edge("CK", 1, {"CKP": 1}, 4 * FJ, {}), confirm.Edge("CK", 0, {"CKP": 0, "CKN": 1}, 9 * FJ, {})]
    rows = confirm.energy_rows("typ", cell, figures(tmp_path, "ckgen_1").energy, confirm.edge_energies(cell, edges))
    assert not rows[0].holds
    assert "together" in rows[0].note


def test_quiet_clock_edge_is_left_out_of_the_output():
    cell = confirm.CELLS["tspc_dff_1"]
    edges = [confirm.Edge("D", 1, {}, 0.5 * FJ, {}), confirm.Edge("CLK", 1, {"Q": 1}, 5 * FJ, {}),
             confirm.Edge("CLK", 0, {}, 1 * FJ, {}), confirm.Edge("CLK", 1, {"Q": 0}, 6 * FJ, {}),
             confirm.Edge("CLK", 1, {}, 1.5 * FJ, {})]
    found = confirm.edge_energies(cell, edges)
    assert found == {("Q", 1): pytest.approx(3.5 * FJ), ("Q", 0): pytest.approx(4.5 * FJ)}


def test_divider_without_quiet_edges_keeps_the_whole_edge():
    cell = confirm.CELLS["tspc_div2_1"]
    edges = [confirm.Edge("CLK", 1, {"Q": 0}, 7 * FJ, {}), confirm.Edge("CLK", 0, {}, 4 * FJ, {}),
             confirm.Edge("CLK", 1, {"Q": 1}, 3 * FJ, {}), confirm.Edge("CLK", 0, {}, 4 * FJ, {})]
    assert confirm.edge_energies(cell, edges) == {("Q", 0): pytest.approx(7 * FJ), ("Q", 1): pytest.approx(3 * FJ)}


# leakage

@pytest.mark.parametrize("order", [("CLK & Q", "!CLK & !Q"), ("!CLK & !Q", "CLK & Q")])
def test_leakage_picks_the_largest_and_the_smallest(order):
    powers = dict(zip(order, (300 * PW, 50 * PW)))
    leakage = {when: (confirm.when_levels(when, "test"), watts) for when, watts in powers.items()}
    leakage["CLK & !Q"] = ({"CLK": 1, "Q": 0}, 100 * PW)
    picks = confirm.leakage_picks(leakage)
    assert [when for when, _ in picks] == [order[0], order[1]]


@pytest.mark.parametrize("found, holds", [(109.9, True), (110.1, False), (90.1, True), (89.9, False), (200, False)])
def test_leakage_tolerance(found, holds):
    leakage = {"CLK & Q": ({"CLK": 1, "Q": 1}, 100 * PW), "!CLK & Q": ({"CLK": 0, "Q": 1}, 10 * PW)}
    held = [({"CLK": 1, "Q": 1}, found * PW), ({"CLK": 0, "Q": 1}, 10 * PW)]
    rows = confirm.leakage_rows("typ", confirm.CELLS["tspc_div2_1"], leakage, held)
    assert [row.holds for row in rows] == [holds, True]


def test_leakage_state_not_held_fails():
    leakage = {"CLK & Q": ({"CLK": 1, "Q": 1}, 100 * PW), "!CLK & Q": ({"CLK": 0, "Q": 1}, 10 * PW)}
    rows = confirm.leakage_rows("typ", confirm.CELLS["tspc_div2_1"], leakage, [({"CLK": 0, "Q": 1}, 10 * PW)])
    assert [row.holds for row in rows] == [False, True]
    assert "held" in rows[0].note


def test_state_that_moves_during_its_hold_is_left_out():
    cell = confirm.CELLS["tspc_div2_1"]
    program = [confirm.Change(10e-6, "CLK", 1, 20e-12), confirm.Change(20e-6, "CLK", 0, 20e-12)]
    time = np.linspace(0, 30e-6, 3001)
    q = steps(time, [(10e-6, 1.0), (13e-6, 0.0)], 0.0)
    clk = steps(time, [(10e-6, 1.0), (20e-6, 0.0)], 0.0)
    found = confirm.held_states(cell, waves(time, {"CLK": clk, "Q": q}, np.full_like(time, 1e-9)), program, 30e-6)
    assert [state for state, _ in found] == [{"CLK": 0, "Q": 0}]
    assert found[0][1] == pytest.approx(1.2e-9)


# transitions and max_capacitance

@pytest.mark.parametrize("share, holds", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_transition_tolerance(tmp_path, share, holds):
    read = figures(tmp_path, "tspc_div2_1")
    measured = {("Q", 1): 0.06 * NS * share, ("Q", 0): 0.06 * NS}
    rows = confirm.transition_rows("typ", confirm.CELLS["tspc_div2_1"], read, measured)
    assert [row.holds for row in rows] == [holds, True]


def with_transitions(read, values):
    """The cell's figures with every transition table of Q holding these values on the table's axes."""
    table = read.transitions["Q", 1][0]
    fresh = confirm.Table(table.indices, np.array(values, float) * NS)
    return replace(read, transitions={("Q", 1): [fresh], ("Q", 0): [fresh]})


@pytest.mark.parametrize("values, max_capacitance, holds", [
    ([[0.5, 2.5074], [0.6, 2.5074]], 0.004, True),
    ([[0.5, 2.5075], [0.6, 2.4]], 0.004, False),
    ([[0.5, 2.6], [2.5074, 2.7]], 0.001, True),
    ([[0.5, 2.4], [0.6, 2.5]], 0.001, False),
    ([[0.5, 2.4], [0.6, 2.5]], 0.002, False),
])
def test_max_capacitance_table_read(tmp_path, values, max_capacitance, holds):
    read = with_transitions(figures(tmp_path, "tspc_div2_1"), values)
    read = replace(read, max_capacitance={"Q": max_capacitance * 1e-12})
    (row,) = confirm.capacitance_rows("typ", confirm.CELLS["tspc_div2_1"], read)
    assert row.holds is holds


@pytest.mark.parametrize("function_load, max_capacitance, holds", [
    (0.001, 0.001, True),    # the function load, with the next load's transition inside the limit
    (0.001, 0.004, False),   # above the function load
    (0.004, 0.001, False),   # below it, and the next load's transition is inside the limit
])
def test_max_capacitance_at_the_function_load(tmp_path, function_load, max_capacitance, holds):
    read = with_transitions(figures(tmp_path, "tspc_div2_1"), [[0.5, 0.6], [0.7, 0.8]])
    read = replace(read, max_capacitance={"Q": max_capacitance * 1e-12})
    cell = replace(confirm.CELLS["tspc_div2_1"], function_load=function_load * 1e-12)
    (row,) = confirm.capacitance_rows("typ", cell, read)
    assert row.holds is holds


# delays and transitions at the last clock slew

def test_last_slew_figures_are_the_last_row_at_the_first_load(tmp_path):
    read = figures(tmp_path, "tspc_div2_1")
    assert set(read.last_slew_arcs) == {("Q", 1), ("Q", 0)}
    assert read.last_slew > read.first_slew


def test_last_slew_figures_without_a_clock_arc_fail(tmp_path):
    text = library_text("dividers_test")
    start = text.index("cell (tspc_div2_1)")
    edited = text[:start] + text[start:].replace('related_pin : "CLK";', 'related_pin : "CLX";', 1)
    with pytest.raises(confirm.InputError, match="timing groups related to CLK"):
        confirm.cell_figures(library(tmp_path, edited), confirm.CELLS["tspc_div2_1"])


@pytest.mark.parametrize("stated, found, holds", [
    (400, 419.9, True), (400, 420.1, False), (400, 380.1, True), (400, 379.9, False),   # 5 %
    (30, 31.9, True), (30, 32.1, False), (30, 28.1, True), (30, 27.9, False),           # 2 ps
])
def test_last_slew_tolerance(tmp_path, stated, found, holds):
    read = replace(figures(tmp_path, "tspc_div2_1"), last_slew_arcs={("Q", 1): (stated * PS, 50 * PS)})
    rows = confirm.last_slew_rows("typ", confirm.CELLS["tspc_div2_1"], read, {("Q", 1): (found * PS, 50 * PS)})
    assert [row.figure.split()[3] for row in rows] == ["cell_rise", "rise_transition"]
    assert [row.holds for row in rows] == [holds, True]


def test_last_slew_edge_that_never_switches_fails(tmp_path):
    read = replace(figures(tmp_path, "tspc_div2_1"), last_slew_arcs={("Q", 0): (300 * PS, 30 * PS)})
    rows = confirm.last_slew_rows("typ", confirm.CELLS["tspc_div2_1"], read, {("Q", 1): (300 * PS, 30 * PS)})
    assert [row.holds for row in rows] == [False, False]
    assert "did not fall" in rows[0].note


@pytest.mark.parametrize("first, second", [(100, 150), (150, 100)])
def test_slowest_arcs_take_the_slowest_edge_in_either_order(first, second):
    cell = confirm.CELLS["tspc_div2_1"]
    program = [confirm.Change(t * NS, "CLK", level, 50 * PS) for t, level in ((2, 1), (4, 0), (6, 1), (8, 0))]
    time = np.linspace(0, 10 * NS, 20001)
    clk = steps(time, [(t * NS - 41.7 * PS, level) for t, level in ((2, 1), (4, 0), (6, 1), (8, 0))], 0, 83.3 * PS)
    q = steps(time, [(2 * NS + first * PS - 50 * PS, 1), (6 * NS + second * PS - 50 * PS, 0)], 0, 100 * PS)
    edges = confirm.measure_edges(cell, waves(time, {"CLK": clk, "Q": q}), program, 2 * NS, 1e-15, 10 * NS)
    found = confirm.slowest_arcs(cell, edges)
    assert found["Q", 1][0] == pytest.approx(first * PS, abs=1 * PS)
    assert found["Q", 0][0] == pytest.approx(second * PS, abs=1 * PS)
    assert found["Q", 1][1] == pytest.approx(60 * PS, abs=1 * PS)


def test_last_slew_run_drives_every_clock_edge_at_the_slew():
    cell = confirm.CELLS["tspc_dff_1"]
    run, program, step = confirm.last_slew_run(cell, 2.2 * NS, 1e-15)
    assert step == pytest.approx(confirm.spacing([2.2 * NS], 1e-15))
    clock = [change.slew for change in run.changes if change.pin == "CLK"]
    data = [change.slew for change in run.changes if change.pin == "D"]
    assert clock and all(slew == 2.2 * NS for slew in clock)
    assert data and all(slew == confirm.QUICK_SLEW for slew in data)
    assert run.changes[:len(cell.lead)] == [change for change in run.changes if change not in program]


# setup, hold and pulse width

def outcome(delay):
    return confirm.Outcome(False, None, "Q ends at 1.00 of the supply, not at 0") if delay is None \
        else confirm.Outcome(True, delay * PS)


SETUP = confirm.Constraint("setup", 1, (0, 1), 0.0186 * NS, 0.457 * NS, 20 * PS)


@pytest.mark.parametrize("stated, less, holds", [
    (114.9, None, True), (115.1, None, False), (105, 110.1, True), (105, 109.9, False), (None, None, False),
])
def test_constraint_judgement(stated, less, holds):
    row = confirm.constraint_row("typ", confirm.CELLS["tspc_dff_1"], SETUP, outcome(100), outcome(stated), outcome(less))
    assert row.holds is holds


def test_constraint_with_far_edge_that_does_not_store_fails():
    row = confirm.constraint_row("typ", confirm.CELLS["tspc_dff_1"], SETUP, outcome(None), outcome(100), outcome(None))
    assert not row.holds
    assert "far" in row.note


def test_pulse_at_the_search_floor_judges_the_stated_width_only():
    slew = 0.0186 * NS
    floor = confirm.PULSE_FLOOR * confirm.ramp(slew)
    pulse = confirm.Constraint("pulse", 1, (0,), slew, slew, floor + 0.05 * 100 * PS)
    assert confirm.shorter(pulse) == pytest.approx(floor)
    row = confirm.constraint_row("typ", confirm.CELLS["tspc_div2_1"], pulse, outcome(100), outcome(104), outcome(101))
    assert row.holds
    assert "not judged" in row.note
    wide = replace(pulse, value=floor + 40 * PS)
    row = confirm.constraint_row("typ", confirm.CELLS["tspc_div2_1"], wide, outcome(100), outcome(104), outcome(101))
    assert not row.holds


def test_shorter_value_is_half_or_twenty_picoseconds():
    assert confirm.shorter(replace(SETUP, value=100 * PS)) == pytest.approx(50 * PS)
    assert confirm.shorter(replace(SETUP, value=-100 * PS)) == pytest.approx(-150 * PS)
    assert confirm.shorter(replace(SETUP, value=10 * PS)) == pytest.approx(-10 * PS)


def race_waves(q_changes, start):
    time = np.linspace(0, 10 * NS, 2001)
    return waves(time, {"Q": steps(time, q_changes, start)})


def test_race_outcome_reads_one_move_and_its_delay():
    found = confirm.race_outcome(race_waves([(5.1 * NS, 1.0)], 0.0), "Q", 5 * NS, 1, 0, 30 * PS)
    assert found.stores
    assert found.delay == pytest.approx(125 * PS, abs=1 * PS)


@pytest.mark.parametrize("changes, reason", [
    ([(5.1 * NS, 1.0), (5.5 * NS, 0.0)], "ends at"),
    ([(5.1 * NS, 1.0), (5.5 * NS, 0.0), (5.9 * NS, 1.0)], "crosses half the supply 3 times"),
])
def test_race_outcome_that_does_not_store_fails(changes, reason):
    found = confirm.race_outcome(race_waves(changes, 0.0), "Q", 5 * NS, 1, 0, 30 * PS)
    assert not found.stores
    assert reason in found.reason


def test_race_outcome_that_starts_from_the_wrong_level_decides_nothing():
    with pytest.raises(confirm.RunError):
        confirm.race_outcome(race_waves([(5.1 * NS, 1.0)], 0.5), "Q", 5 * NS, 1, 0, 30 * PS)


def test_divider_race_reads_its_level_before_the_edge():
    found = confirm.race_outcome(race_waves([(5.1 * NS, 0.0)], 1.0), "Q", 5 * NS, None, None, 30 * PS)
    assert found.stores


# clock-slew limit

@pytest.mark.parametrize("easy, hard, holds", [
    (True, False, True), (False, False, False), (True, True, False), (True, None, True), (False, None, False),
])
def test_slew_judgement_sides(easy, hard, holds):
    row = confirm.slew_row("typ", confirm.CELLS["tspc_div2_1"], 1.72 * NS, (easy, "what it did"),
                           None if hard is None else (hard, "what it did"))
    assert row.holds is holds
    if hard is None:
        assert "only the easy side" in row.note


def slew_waves(cell, follow_late=False):
    """An ideal Q for the slew run's clock: toggling at every rising edge, or following D."""
    slew = 0.5 * NS
    run, first, period = confirm.slew_run(cell, slew)
    time = np.linspace(0, run.stop, 20001)
    cycles = range(confirm.SETTLE_CYCLES + confirm.JUDGED_CYCLES + 1)
    if cell.data:
        late = 1 if follow_late else 0
        q = steps(time, [(first + cycle * period + 0.2 * NS, confirm.data_level(cycle - late)) for cycle in cycles], 0.0)
    else:
        q = steps(time, [(first + cycle * period + 0.2 * NS, (cycle + 1) % 2) for cycle in cycles], 0.0)
    return confirm.slew_judgement(cell, waves(time, {"Q": q}), first, period, slew)


def test_divider_that_divides_works():
    works, what = slew_waves(confirm.CELLS["tspc_div2_1"])
    assert works, what


def test_divider_that_follows_the_clock_fails():
    cell = confirm.CELLS["tspc_div2_1"]
    run, first, period = confirm.slew_run(cell, 0.5 * NS)
    time = np.linspace(0, run.stop, 20001)
    changes = [(first + cycle * period + shift, level) for cycle in range(12)
               for shift, level in ((0.2 * NS, 1.0), (period / 2 + 0.2 * NS, 0.0))]
    works, what = confirm.slew_judgement(cell, waves(time, {"Q": steps(time, changes, 0.0)}), first, period, 0.5 * NS)
    assert not works
    assert "high phases" in what


def test_flip_flop_that_follows_its_data_works_and_a_cycle_late_fails():
    cell = confirm.CELLS["tspc_dff_1"]
    assert slew_waves(cell)[0]
    assert not slew_waves(cell, follow_late=True)[0]


# Verilog

def test_verilog_specify_is_read(tmp_path):
    path = tmp_path / "tspc_dff_1.v"
    path.write_text(verilog_text("tspc_dff_1"))
    found = confirm.read_verilog(path, "tspc_dff_1")
    assert found["delay", "Q", "CLK", 1] == pytest.approx(60 * PS)
    assert found["setup", "D", "CLK", 0] == pytest.approx(20 * PS)
    assert found["pulse", "CLK", "CLK", 0] == pytest.approx(80 * PS)


@pytest.mark.parametrize("old, new, message", [
    ("$width (negedge CLK, 0.0800, 0, notifier);", "$width (negedge CLK, 0.08ns, 0, notifier);", "cannot read"),
    ("`timescale 1ns/1ps", "", "timescale"),
    ("  endspecify\n", "", "specify block"),
])
def test_garbled_verilog_is_refused(tmp_path, old, new, message):
    path = tmp_path / "tspc_dff_1.v"
    text = verilog_text("tspc_dff_1")
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(confirm.InputError, match=message):
        confirm.read_verilog(path, "tspc_dff_1")


@pytest.mark.parametrize("written, holds", [(60.9, True), (59.1, True), (61.1, False), (58.9, False)])
def test_verilog_entry_within_a_picosecond(written, holds):
    key = ("delay", "Q", "CLK", 1)
    (row,) = confirm.verilog_rows("typ", confirm.CELLS["tspc_div2_1"], {key: 60 * PS}, {key: written * PS})
    assert row.holds is holds


def test_verilog_without_an_entry_fails():
    stated = {("delay", "Q", "CLK", 1): 60 * PS, ("delay", "Q", "CLK", 0): 60 * PS}
    rows = confirm.verilog_rows("typ", confirm.CELLS["tspc_div2_1"], stated, {("delay", "Q", "CLK", 1): 60 * PS})
    assert [row.holds for row in rows] == [False, True]


# missing inputs

def test_missing_liberty_file_exits_2(tmp_path, capsys):
    arguments = write_inputs(tmp_path, CORNERS)
    (tmp_path / "lib" / f"dividers_{CORNERS[-1]}.lib").unlink()
    assert confirm.main(arguments) == 2
    assert "is missing" in capsys.readouterr().err


def test_garbled_liberty_file_exits_2(tmp_path, capsys):
    arguments = write_inputs(tmp_path, CORNERS)
    path = tmp_path / "lib" / f"dividers_{CORNERS[0]}.lib"
    path.write_text(path.read_text().replace('values ("0.001, 0.001")', 'values ("0.001")', 1))
    assert confirm.main(arguments) == 2
    assert "values hold rows" in capsys.readouterr().err


def test_cell_missing_from_the_liberty_file_exits_2(tmp_path, capsys):
    arguments = write_inputs(tmp_path, CORNERS, drop=("rzv_div2_1",))
    assert confirm.main(arguments) == 2
    assert "rzv_div2_1" in capsys.readouterr().err


def test_missing_netlist_exits_2(tmp_path, capsys):
    arguments = write_inputs(tmp_path, CORNERS)
    (tmp_path / "extracted" / "tspc_dff_1.spice").unlink()
    assert confirm.main(arguments) == 2
    assert "tspc_dff_1.spice is missing" in capsys.readouterr().err


def test_missing_verilog_file_exits_2(tmp_path, capsys):
    arguments = write_inputs(tmp_path, CORNERS)
    (tmp_path / "verilog" / "ckgen_1.v").unlink()
    assert confirm.main(arguments) == 2
    assert "ckgen_1.v is missing" in capsys.readouterr().err


# two ngspice runs on a switched stand-in for ckgen_1

def stand_in(tmp_path, **given):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "ckgen_1.spice").write_text(SWITCHED_CKGEN)
    read = figures(tmp_path, "ckgen_1", **given)
    netlists = confirm.read_netlists(tmp_path / "extracted", ["ckgen_1"])
    return read, netlists


def run(tmp_path, read, netlists, key):
    (job,) = [job for job in confirm.cell_jobs(read, TYPICAL) if job.key == key]
    found = confirm.run_job(spice.kit(), tmp_path / "work", netlists, TYPICAL, job)
    assert not isinstance(found, confirm.Failed), found
    return found


def test_stand_in_energy_is_its_switched_capacitors(tmp_path):
    assert TYPICAL.vdd == VDD
    read, netlists = stand_in(tmp_path, energy=STAND_IN_ENERGY)
    cell = confirm.CELLS["ckgen_1"]
    found = run(tmp_path, read, netlists, ("energy",))
    assert found["CKP", 1] + found["CKN", 0] == pytest.approx(5 * FJ * VDD ** 2, rel=0.02)
    assert found["CKP", 0] + found["CKN", 1] == pytest.approx(12 * FJ * VDD ** 2, rel=0.02)
    assert [row.holds for row in confirm.energy_rows("typ", cell, read.energy, found)] == [True, True]

    swapped = replace(read.energy, rise=read.energy.fall, fall=read.energy.rise)
    assert [row.holds for row in confirm.energy_rows("typ", cell, swapped, found)] == [False, False]
    doubled = replace(read.energy, rise={**read.energy.rise, "CKP": 2 * read.energy.rise["CKP"]})
    assert [row.holds for row in confirm.energy_rows("typ", cell, doubled, found)] == [False, True]


def test_stand_in_leakage_is_its_resistor(tmp_path):
    read, netlists = stand_in(tmp_path, leakage=STAND_IN_LEAKAGE)
    cell = confirm.CELLS["ckgen_1"]
    found = run(tmp_path, read, netlists, ("leakage",))
    assert sorted(state["CK"] for state, _ in found) == [0, 1]
    assert all(watts == pytest.approx(VDD ** 2 / 1e6, rel=1e-3) for _, watts in found)
    assert [row.holds for row in confirm.leakage_rows("typ", cell, read.leakage, found)] == [True, True]

    for stated, holds in ((1.58e6, True), (1.61e6, False)):
        leakage = {when: (levels, stated * PW if when == "CK" else watts) for when, (levels, watts) in read.leakage.items()}
        rows = confirm.leakage_rows("typ", cell, leakage, found)
        assert [row.holds for row in rows] == [holds, True]
