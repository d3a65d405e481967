import argparse
import importlib.util
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from cases.confirm_cases import (
    CLEAN, RAZAVI_LIMITS, RAZAVI_NETLISTS, RAZAVI_ROWS, SETTLE, SUPPLY, VALUE_ROWS, razavi_waveform, waveform,
    write_kit, write_netlist, write_razavi_inputs, write_values,
)
from cases.power_cases import write_bench, write_cell, write_load, write_models, write_power_values

REPOSITORY = Path(__file__).resolve().parent.parent
SLEW_TOP = 0.05 + 19.95 * 4095 / 4096

specification = importlib.util.spec_from_file_location("confirm", REPOSITORY / "benches" / "confirm.py")
confirm = importlib.util.module_from_spec(specification)
specification.loader.exec_module(confirm)


def judge(**shape):
    times, clk, q = waveform(**shape)
    return confirm.judge(times, clk, q, SUPPLY, SETTLE)


# judge

def test_clean_divide_by_two_passes():
    judgement = judge()
    assert judgement.divides, judgement.reason


@pytest.mark.parametrize(
    "shape, reason",
    [
        ({"rises_every": 1}, "Q rises in two clock cycles in a row"),
        ({"rises_every": 3}, "Q does not rise in two clock cycles in a row"),
        ({"stuck": 0.0}, "Q does not rise in two clock cycles in a row"),
        ({"stuck": SUPPLY}, "Q does not rise in two clock cycles in a row"),
    ],
)
def test_wrong_division_fails(shape, reason):
    judgement = judge(**shape)
    assert judgement.divides is False
    assert judgement.reason == reason


@pytest.mark.parametrize("shape", [{"high": 0.85 * SUPPLY}, {"low": 0.15 * SUPPLY}])
def test_swing_short_of_a_rail_fails(shape):
    judgement = judge(**shape)
    assert judgement.divides is False
    assert "of the supply between two rises" in judgement.reason


@pytest.mark.parametrize("shape", [{"high": 0.9}, {"low": 0.1}])
def test_swing_at_the_rail_limit_passes(shape):
    judgement = judge(**shape)
    assert judgement.divides, judgement.reason


@pytest.mark.parametrize("shape", [{"high": 0.8999}, {"low": 0.1001}])
def test_swing_just_past_the_rail_limit_fails(shape):
    assert judge(**shape).divides is False


@pytest.mark.parametrize("shape", [{"high_end": 0.85 * SUPPLY}, {"low_end": 0.15 * SUPPLY}])
def test_level_drifting_from_a_rail_before_a_rising_edge_fails(shape):
    judgement = judge(**shape)
    assert judgement.divides is False
    assert judgement.reason == f"Q is at {next(iter(shape.values())) / SUPPLY:.3f} of the supply before a rising CLK edge"


@pytest.mark.parametrize("shape", [{"high_end": 0.9 * SUPPLY}, {"low_end": 0.1 * SUPPLY}])
def test_level_at_the_rail_limit_before_a_rising_edge_passes(shape):
    judgement = judge(**shape)
    assert judgement.divides, judgement.reason


@pytest.mark.parametrize("shape", [{"high_end": 0.8999 * SUPPLY}, {"low_end": 0.1001 * SUPPLY}])
def test_level_just_past_the_rail_limit_before_a_rising_edge_fails(shape):
    judgement = judge(**shape)
    assert judgement.divides is False
    assert "before a rising CLK edge" in judgement.reason


def test_level_repeated_at_two_successive_edges_fails():
    judgement = judge(late_fall=True)
    assert judgement.divides is False
    assert judgement.reason == "Q stays high over two rising CLK edges"


@pytest.mark.parametrize(
    "levels, fault",
    [
        ([0.0, 0.9, 0.1, 1.0], ""),
        ([1.0, 0.1, 0.9, 0.0], ""),
        ([-0.02, 1.03], ""),
        ([0.0, 0.85], "Q is at 0.850 of the supply before a rising CLK edge"),
        ([0.15, 1.0], "Q is at 0.150 of the supply before a rising CLK edge"),
        ([0.95, 0.92], "Q stays high over two rising CLK edges"),
        ([0.05, 0.0], "Q stays low over two rising CLK edges"),
    ],
)
def test_level_faults(levels, fault):
    assert confirm.level_fault(levels) == fault


def test_clock_that_never_reaches_the_low_rail_decides_nothing():
    times, clk, q = waveform()
    raised = [0.2 * SUPPLY + 0.8 * level for level in clk]
    judgement = confirm.judge(times, raised, q, SUPPLY, SETTLE)
    assert judgement.divides is None
    assert judgement.reason == "a rising CLK edge starts above 10 % of the supply"


def test_clock_that_never_reaches_the_low_rail_decides_nothing_whatever_q_does():
    times, clk, q = waveform(rises_every=1)
    raised = [0.2 * SUPPLY + 0.8 * level for level in clk]
    assert confirm.judge(times, raised, q, SUPPLY, SETTLE).divides is None


@pytest.mark.parametrize("held_end", [2.5, 3.5])
def test_held_phase_ending_railed_in_the_next_state_passes(held_end):
    times, clk, q = waveform()
    judgement = confirm.judge(times, clk, q, SUPPLY, SETTLE, held_end)
    assert judgement.divides, judgement.reason


@pytest.mark.parametrize(
    "held_end, reason",
    [
        (2.1, "Q changes state between the end of the held phase and the next rising CLK edge"),
        (3.1, "Q changes state between the end of the held phase and the next rising CLK edge"),
        (2.225, "Q is at 0.500 of the supply at the end of the held phase"),
    ],
)
def test_held_phase_ending_off_the_rails_or_in_the_other_state_fails(held_end, reason):
    times, clk, q = waveform()
    judgement = confirm.judge(times, clk, q, SUPPLY, SETTLE, held_end)
    assert judgement.divides is False
    assert judgement.reason == reason


def test_held_phase_with_no_rising_edge_after_it_decides_nothing():
    times, clk, q = waveform()
    judgement = confirm.judge(times, clk, q, SUPPLY, SETTLE, 11.5)
    assert judgement.divides is None
    assert judgement.reason == "no rising CLK edge is judged after the held phase"


def test_held_phase_ending_after_the_run_is_refused():
    times, clk, q = waveform()
    with pytest.raises(ValueError):
        confirm.judge(times, clk, q, SUPPLY, SETTLE, 12.5)


def test_four_clock_cycles_are_enough_and_three_decide_nothing():
    times, clk, q = waveform()
    assert confirm.judge(times, clk, q, SUPPLY, 6.5).divides
    judgement = confirm.judge(times, clk, q, SUPPLY, 7.5)
    assert judgement.divides is None
    assert judgement.reason == "3 clock cycles after settling, 4 needed"


def test_malformed_waveform_is_refused():
    times, clk, q = waveform()
    with pytest.raises(ValueError):
        confirm.judge(times, clk, q[:-1], SUPPLY, SETTLE)
    with pytest.raises(ValueError):
        confirm.judge(list(reversed(times)), clk, q, SUPPLY, SETTLE)


def test_wave_file_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk) v(q)\n 0.0 0.0 1.2\n 1.0e-12 0.5 1.1\n")
    assert confirm.read_wave(path) == ([0.0, 1e-12], [0.0, 0.5], [1.2, 1.1])


@pytest.mark.parametrize(
    "text",
    ["", " time v(clk)\n 0 0\n 1 1\n", " time v(clk) v(q)\n 0 0 0\n 1 1\n", " time v(clk) v(q)\n 0 0 0\n 1 nan 0\n"],
)
def test_garbled_wave_file_is_refused(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        confirm.read_wave(path)


# verdict

def test_easy_divides_and_hard_fails_is_confirmed():
    assert confirm.confirmed(True, False)


@pytest.mark.parametrize("easy, hard", [(False, True), (True, True), (False, False)])
def test_other_outcomes_are_not_confirmed(easy, hard):
    assert not confirm.confirmed(easy, hard)


# search range

def test_search_ranges_are_read_from_the_benches():
    slew = confirm.read_range(REPOSITORY / "benches" / "slew_tspc_div2_1.sp")
    hold = confirm.read_range(REPOSITORY / "benches" / "hold_tspc_div2_1.sp")
    fmax = confirm.read_range(REPOSITORY / "benches" / "fmax_tspc_div2_1.sp")
    assert slew == confirm.SearchRange(0.05, 20.0, 12, False)
    assert hold == confirm.SearchRange(10.0, 1e6, 8, True)
    assert fmax == confirm.SearchRange(0.5, 16.0, 10, False)


def test_end_of_a_linear_search_is_a_bound():
    slew = confirm.SearchRange(0.05, 20.0, 12, False)
    assert slew.top() == pytest.approx(SLEW_TOP, rel=1e-12)
    assert slew.reached(SLEW_TOP)
    assert not slew.reached(SLEW_TOP - 19.95 / 4096)
    assert not slew.reached(2.5298339844)


def test_end_of_a_log_search_is_a_bound():
    hold = confirm.SearchRange(10.0, 1e6, 8, True)
    top = 10 * 1e5 ** (255 / 256)
    assert hold.reached(top)
    assert not hold.reached(top / 1e5 ** (1 / 256))
    assert not hold.reached(115478.19847)


def test_clock_period_is_read_from_the_slew_bench():
    assert confirm.read_period(REPOSITORY / "benches" / "slew_tspc_div2_1.sp") == pytest.approx(100e-9, rel=1e-12)


@pytest.mark.parametrize("text, period", [("20n", 20e-9), ("1.5U", 1.5e-6), ("2e-8", 2e-8), ("100ns", 100e-9)])
def test_clock_period_units_are_read(tmp_path, text, period):
    deck = tmp_path / "slew_tspc_div2_1.sp"
    deck.write_text(f"slew_tspc_div2_1 title\n.param per={text} t0=1n\n.end\n")
    assert confirm.read_period(deck) == pytest.approx(period, rel=1e-12)


@pytest.mark.parametrize(
    "params",
    [".param t0=1n", ".param per=fast t0=1n", ".param per={2*t0} t0=1n", ".param per=0 t0=1n",
     ".param per=100n\n.param per=50n"],
)
def test_missing_or_garbled_clock_period_is_refused(tmp_path, params):
    deck = tmp_path / "slew_tspc_div2_1.sp"
    deck.write_text(f"slew_tspc_div2_1 title\n{params}\n.end\n")
    with pytest.raises(confirm.InputError):
        confirm.read_period(deck)


def test_deck_without_a_search_range_is_refused(tmp_path):
    deck = tmp_path / "fmax_tspc_div2_1.sp"
    deck.write_text("fmax_tspc_div2_1 title\n.control\nlet lo_ghz = 0.5\nlet steps = 10\n.endc\n.end\n")
    with pytest.raises(confirm.InputError):
        confirm.read_range(deck)


# missing and garbled inputs

def run_main(tmp_path, capsys, values, **paths):
    arguments = ["--values", str(values), "--build", str(tmp_path / "build"), "--report", str(tmp_path / "confirm.md")]
    for name, path in paths.items():
        arguments += [f"--{name}", str(path)]
    code = confirm.main(arguments)
    assert not (tmp_path / "confirm.md").exists()
    assert not (tmp_path / "build").exists()
    return code, capsys.readouterr().err


def test_missing_values_file_exits_2(tmp_path, capsys):
    code, message = run_main(tmp_path, capsys, tmp_path / "values.csv")
    assert code == 2
    assert "missing" in message and "values.csv" in message


@pytest.mark.parametrize("dropped", range(len(VALUE_ROWS)))
def test_missing_row_exits_2(tmp_path, capsys, dropped):
    rows = VALUE_ROWS[:dropped] + VALUE_ROWS[dropped + 1:]
    code, message = run_main(tmp_path, capsys, write_values(tmp_path / "values.csv", rows))
    assert code == 2
    assert f"no row {VALUE_ROWS[dropped][0]} at {VALUE_ROWS[dropped][1]}" in message


@pytest.mark.parametrize("garbled", ["fast", "", "nan", "inf", "-2.5", "0", "5.4 GHz"])
def test_garbled_value_exits_2(tmp_path, capsys, garbled):
    rows = [(row, where, garbled if row == "tspc_div2_1_clock_slew" and where == "typ_1p20V_25C" else value)
            for row, where, value in VALUE_ROWS]
    code, message = run_main(tmp_path, capsys, write_values(tmp_path / "values.csv", rows))
    assert code == 2
    assert f"tspc_div2_1_clock_slew at typ_1p20V_25C holds the value {garbled!r}" in message


def test_repeated_row_exits_2(tmp_path, capsys):
    rows = VALUE_ROWS + [VALUE_ROWS[0]]
    code, message = run_main(tmp_path, capsys, write_values(tmp_path / "values.csv", rows))
    assert code == 2
    assert "2 rows tspc_div2_1_fmax at typ_1p20V_25C" in message


def test_schematic_values_exit_2(tmp_path, capsys):
    code, message = run_main(tmp_path, capsys, write_values(tmp_path / "values.csv", netlist="schematic"))
    assert code == 2
    assert "not from the layout" in message


def test_missing_netlist_exits_2(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv")
    code, message = run_main(tmp_path, capsys, values, netlist=tmp_path / "tspc_div2_1.spice")
    assert code == 2
    assert "missing" in message and "tspc_div2_1.spice" in message


def test_netlist_with_other_pins_exits_2(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv")
    netlist = write_netlist(tmp_path / "tspc_div2_1.spice", pins="Q CLK VDD VSS")
    code, message = run_main(tmp_path, capsys, values, netlist=netlist)
    assert code == 2
    assert "pins Q CLK VDD VSS" in message


def test_missing_kit_file_exits_2(tmp_path, capsys, monkeypatch):
    kit = write_kit(tmp_path / "pdk")
    (kit / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    values = write_values(tmp_path / "values.csv")
    netlist = write_netlist(tmp_path / "tspc_div2_1.spice")
    code, message = run_main(tmp_path, capsys, values, netlist=netlist)
    assert code == 2
    assert "missing kit file" in message and "sg13g2_stdcell.spice" in message


def test_missing_ngspice_exits_2(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(write_kit(tmp_path / "pdk")))
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    values = write_values(tmp_path / "values.csv")
    netlist = write_netlist(tmp_path / "tspc_div2_1.spice")
    code, message = run_main(tmp_path, capsys, values, netlist=netlist)
    assert code == 2
    assert "ngspice is not on PATH" in message


def test_missing_bench_deck_exits_2(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv")
    code, message = run_main(tmp_path, capsys, values, benches=tmp_path / "benches")
    assert code == 2
    assert "missing bench deck" in message


# trials

def test_slew_beyond_the_half_period_is_not_applied():
    corner = confirm.CORNERS[1]
    assert confirm.slew_run(corner, "hard", 29.9, 100e-9).blocked == ""
    assert "longer than the 50 ns half period at 10 MHz" in confirm.slew_run(corner, "hard", 30.1, 100e-9).blocked


def test_slew_trial_runs_at_the_given_period():
    run = confirm.slew_run(confirm.CORNERS[1], "hard", 24.99, 100e-9)
    words = run.source.removeprefix("pulse(").removesuffix(")").split()
    assert float(words[-1]) == pytest.approx(100e-9)
    assert float(words[3]) == pytest.approx(24.99e-9 / 0.6)
    assert run.tstop == pytest.approx(1e-9 + 11.5 * 100e-9)


def test_hold_clock_holds_the_trial_phase():
    corner = confirm.CORNERS[0]
    floor = confirm.HOLD_RAISED_LOW * corner.vdd
    for held, level, low in (("high", corner.vdd, 0.0), ("low", 0.0, 0.0), ("raised", floor, floor)):
        run = confirm.hold_run(corner, "easy", 1000.0, held, 5)
        words = run.source.removeprefix("pwl(").removesuffix(")").split()
        points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
        assert all(later[0] > earlier[0] for earlier, later in zip(points[1:], points[2:]))
        plateaus = [later[0] - earlier[0] for earlier, later in zip(points, points[1:])
                    if earlier[1] == later[1] == level]
        assert max(plateaus) == pytest.approx(1000e-9)
        # every low of the run is the held level's low, and every high the supply
        assert {value for _, value in points} == {low, corner.vdd}


def test_raised_hold_low_is_that_of_the_hold_bench_and_of_the_levels_setting():
    deck = (REPOSITORY / "benches" / "hold_tspc_div2_1.sp").read_text()
    assert re.findall(r"^\.param clk_low_raised=(\S+)$", deck, re.M) == [f"{confirm.HOLD_RAISED_LOW:g}"]
    config = tomllib.loads((REPOSITORY / "signoff" / "dividers.toml").read_text())
    levels = next(cell["levels"] for cell in config["cell"] if cell["name"] == "rzv_div2_1")
    assert max(float(low.split("*")[0]) for low, _ in levels.values()) == confirm.HOLD_RAISED_LOW


def test_each_hold_side_runs_three_held_levels_with_both_lead_ins():
    values = {(figure.key, corner.name): 2.0 for figure in confirm.FIGURES for corner in confirm.CORNERS}
    runs = [run for run in confirm.plan(values, 100e-9) if run.held]
    for corner in confirm.CORNERS:
        for side in ("easy", "hard"):
            found = sorted((run.held, run.lead) for run in runs if run.corner == corner and run.side == side)
            assert found == sorted((held, lead) for held in ("high", "low", "raised") for lead in confirm.HOLD_LEADS)


# decision over runs

def decided_rows(outcome_of):
    values = {(figure.key, corner.name): 2.0 for figure in confirm.FIGURES for corner in confirm.CORNERS}
    ranges = {figure.key: confirm.SearchRange(1.0, 1000.0, 10, False) for figure in confirm.FIGURES}
    inputs = confirm.Inputs(values, ranges, 100e-9, None, None, None, None)
    outcomes = [outcome_of(run) for run in confirm.plan(values, 100e-9)]
    return {(row["figure"].key, row["corner"].name): row for row in confirm.decide(outcomes, inputs)}


def held_state(run):
    """Q before the held phase: high after the lead-in of 5 edges, low after 6."""
    if not run.held:
        return ""
    return "high" if run.lead == confirm.HOLD_LEADS[0] else "low"


def clean(run):
    return confirm.Outcome(run, confirm.Judgement(run.side == "easy", "synthetic"), q_held=held_state(run))


def test_clean_trials_are_confirmed():
    rows = decided_rows(clean)
    assert all(row["confirmed"] and row["verdict"] == "confirmed" for row in rows.values())


def test_one_failing_hold_run_on_the_hard_side_is_enough():
    def outcome_of(run):
        divides = run.side == "easy" or run.held != "low" or run.lead != 5
        return confirm.Outcome(run, confirm.Judgement(divides, "synthetic"), q_held=held_state(run))

    rows = decided_rows(outcome_of)
    assert rows[("hold", "typ_1p20V_25C")]["confirmed"]
    assert rows[("hold", "typ_1p20V_25C")]["hard"][1] == "fails with CLK held low, Q high"


def test_one_failing_hold_run_on_the_easy_side_is_not_confirmed():
    def outcome_of(run):
        divides = run.side == "easy" and (run.held != "high" or run.lead != 6)
        return confirm.Outcome(run, confirm.Judgement(divides, "synthetic"), q_held=held_state(run))

    rows = decided_rows(outcome_of)
    assert not rows[("hold", "slow_1p08V_125C")]["confirmed"]


def test_failed_run_is_never_confirmed():
    def outcome_of(run):
        if run.figure.key == "fmax" and run.side == "hard":
            return confirm.Outcome(run, None, ["ngspice exit code 1"])
        return clean(run)

    rows = decided_rows(outcome_of)
    assert not rows[("fmax", "typ_1p20V_25C")]["confirmed"]
    assert rows[("fmax", "typ_1p20V_25C")]["verdict"] == "not confirmed, a trial was not decided"
    assert rows[("slew", "typ_1p20V_25C")]["confirmed"]


def test_hard_side_run_that_decides_nothing_is_not_confirmed():
    def outcome_of(run):
        if run.figure.key == "fmax" and run.side == "hard":
            return confirm.Outcome(run, confirm.Judgement(None, "3 clock cycles after settling, 4 needed"))
        return clean(run)

    rows = decided_rows(outcome_of)
    assert not rows[("fmax", "typ_1p20V_25C")]["confirmed"]
    assert rows[("fmax", "typ_1p20V_25C")]["hard"][1] == "not decided (3 clock cycles after settling, 4 needed)"
    assert rows[("fmax", "typ_1p20V_25C")]["verdict"] == "not confirmed, a trial was not decided"


def test_one_hold_run_that_decides_nothing_leaves_its_side_undecided():
    def outcome_of(run):
        if run.held == "high" and run.lead == 6 and run.side == "hard":
            reason = "no rising CLK edge is judged after the held phase"
            return confirm.Outcome(run, confirm.Judgement(None, reason), q_held=held_state(run))
        return clean(run)

    rows = decided_rows(outcome_of)
    assert not rows[("hold", "slow_1p08V_125C")]["confirmed"]
    assert rows[("hold", "slow_1p08V_125C")]["hard"][1] == (
        "not decided (no rising CLK edge is judged after the held phase)"
    )


@pytest.mark.parametrize(
    "states, text",
    [
        ({5: "high", 6: "high"}, "the lead-ins leave Q high and high with CLK held high"),
        ({5: "low", 6: "low"}, "the lead-ins leave Q low and low with CLK held high"),
        ({5: "high", 6: "0.45 of the supply"}, "the lead-ins leave Q high and 0.45 of the supply with CLK held high"),
    ],
)
def test_lead_ins_that_do_not_hold_both_states_decide_nothing(states, text):
    def outcome_of(run):
        outcome = clean(run)
        if run.held:
            outcome.q_held = states[run.lead]
        return outcome

    rows = decided_rows(outcome_of)
    for corner in confirm.CORNERS:
        row = rows[("hold", corner.name)]
        assert not row["confirmed"]
        assert row["easy"][1] == f"not decided ({text})"
        assert row["hard"][1] == f"not decided ({text})"
        assert row["verdict"] == "not confirmed, a trial was not decided"
    assert rows[("fmax", "typ_1p20V_25C")]["confirmed"]


def test_lead_ins_in_one_state_for_the_held_low_phase_decide_nothing():
    def outcome_of(run):
        outcome = clean(run)
        if run.held == "low":
            outcome.q_held = "high"
        return outcome

    rows = decided_rows(outcome_of)
    text = "not decided (the lead-ins leave Q high and high with CLK held low)"
    assert rows[("hold", "typ_1p20V_25C")]["easy"][1] == text


def test_lead_ins_in_one_state_for_the_raised_low_decide_nothing():
    def outcome_of(run):
        outcome = clean(run)
        if run.held == "raised":
            outcome.q_held = "low"
        return outcome

    rows = decided_rows(outcome_of)
    text = "not decided (the lead-ins leave Q low and low with CLK held low at 0.07 of the supply)"
    assert rows[("hold", "slow_1p08V_125C")]["hard"][1] == text


def test_one_failing_run_with_the_raised_low_on_the_hard_side_is_enough():
    def outcome_of(run):
        divides = run.side == "easy" or run.held != "raised" or run.lead != 6
        return confirm.Outcome(run, confirm.Judgement(divides, "synthetic"), q_held=held_state(run))

    rows = decided_rows(outcome_of)
    assert rows[("hold", "typ_1p20V_25C")]["confirmed"]
    assert rows[("hold", "typ_1p20V_25C")]["hard"][1] == "fails with CLK held low at 0.07 of the supply, Q low"


def test_run_that_decides_nothing_is_named_so_in_the_report():
    values = {(figure.key, corner.name): 2.0 for figure in confirm.FIGURES for corner in confirm.CORNERS}
    ranges = {figure.key: confirm.SearchRange(1.0, 1000.0, 10, False) for figure in confirm.FIGURES}
    inputs = confirm.Inputs(values, ranges, 100e-9, None, None, None, None)
    outcomes = []
    for run in confirm.plan(values, 100e-9):
        outcome = clean(run)
        if run.figure.key == "fmax" and run.side == "hard":
            outcome.judgement = confirm.Judgement(None, "3 clock cycles after settling, 4 needed")
        outcomes.append(outcome)
    text = confirm.report(confirm.decide(outcomes, inputs), outcomes, Path("values.csv"), 100e-9)
    assert "| hard | 2.5 GHz | - | - | - | not decided, 3 clock cycles after settling, 4 needed |" in text
    assert "| fails, 3 clock cycles" not in text


def bound_rows(fmax_ghz, slew_ns, slew_period=100e-9):
    values = {(figure.key, corner.name): 2.0 for figure in confirm.FIGURES for corner in confirm.CORNERS}
    values[("fmax", "typ_1p20V_25C")] = fmax_ghz
    values[("slew", "slow_1p08V_125C")] = slew_ns
    ranges = {
        "fmax": confirm.SearchRange(0.5, 16.0, 10, False),
        "slew": confirm.SearchRange(0.05, 20.0, 12, False),
        "hold": confirm.SearchRange(10.0, 1e6, 8, True),
    }
    inputs = confirm.Inputs(values, ranges, slew_period, None, None, None, None)
    plan = confirm.plan(values, slew_period)
    outcomes = [confirm.Outcome(run, None if run.blocked else confirm.Judgement(True, "synthetic")) for run in plan]
    rows = confirm.decide(outcomes, inputs)
    text = confirm.report(rows, outcomes, Path("values.csv"), slew_period)
    return {(row["figure"].key, row["corner"].name): row for row in rows}, text


def test_figure_at_the_end_of_its_search_is_named_a_bound():
    rows, text = bound_rows(16.0 - 15.5 / 1024, SLEW_TOP)
    assert rows[("fmax", "typ_1p20V_25C")]["bound"]
    assert rows[("fmax", "typ_1p20V_25C")]["verdict"] == "not confirmed, at the end of the search range (16 GHz)"
    assert "fmax_ghz at typ_1p20V_25C (15.98 GHz) is the value that the bench returns" in text
    assert "The cell still divides at the hard-side trial of 19.98 GHz." in text
    assert rows[("slew", "slow_1p08V_125C")]["bound"]
    assert rows[("slew", "slow_1p08V_125C")]["verdict"] == "not confirmed, at the end of the search range (20 ns)"
    assert "clk_slew_ns at slow_1p08V_125C (20 ns) is the value that the bench returns" in text
    assert "The cell still divides at the hard-side trial of 24.99 ns." in text
    assert not rows[("slew", "typ_1p20V_25C")]["bound"]
    assert "use the clock period of slew_tspc_div2_1.sp (100 ns, 10 MHz)" in text


def test_bound_whose_hard_trial_overruns_the_half_period_is_not_applied():
    rows, text = bound_rows(2.0, SLEW_TOP, slew_period=60e-9)
    assert rows[("slew", "slow_1p08V_125C")]["verdict"] == (
        "not confirmed, a trial was not decided, at the end of the search range (20 ns)"
    )
    assert (
        "The hard-side trial was not applied because a 24.99 ns slew needs 41.66 ns ramps, "
        "longer than the 30 ns half period at 16.67 MHz, so the limit is not known."
    ) in text


def test_figure_one_step_inside_its_search_is_not_a_bound():
    rows, text = bound_rows(16.0 - 2 * 15.5 / 1024, SLEW_TOP - 19.95 / 4096)
    assert not rows[("fmax", "typ_1p20V_25C")]["bound"]
    assert not rows[("slew", "slow_1p08V_125C")]["bound"]
    assert "## Bounds" not in text


# supply power by hand

@pytest.fixture
def power_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(write_models(tmp_path / "pdk")))
    return {
        "netlist": write_cell(tmp_path / "tspc_div2_1.spice"),
        "load-netlist": write_load(tmp_path / "sg13g2_inv_1.spice"),
        "benches": write_bench(tmp_path / "benches"),
        "report": tmp_path / "power.md",
    }


def kit_models():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def hand_watts(inputs):
    cell = confirm.read_circuit(inputs["netlist"], "tspc_div2_1")
    load = confirm.read_circuit(inputs["load-netlist"], "sg13g2_inv_1", confirm.LOAD_PINS)
    models = kit_models()
    return {corner.name: confirm.estimate_power(cell, load, models, corner, 1e9).watts for corner in confirm.CORNERS}


def run_power(tmp_path, capsys, inputs, values, **changes):
    arguments = ["--power-only", "--values", str(values)]
    for name, path in dict(inputs, **changes).items():
        arguments += [f"--{name}", str(path)]
    code = confirm.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def scaled_values(tmp_path, inputs, typ=1.0, slow=1.0):
    watts = hand_watts(inputs)
    return write_power_values(
        tmp_path / "values.csv", repr(watts["typ_1p20V_25C"] * 1e6 * typ), repr(watts["slow_1p08V_125C"] * 1e6 * slow)
    )


def test_power_figure_equal_to_the_hand_figure_agrees(tmp_path, capsys, power_inputs):
    code, out, err = run_power(tmp_path, capsys, power_inputs, scaled_values(tmp_path, power_inputs))
    assert code == 0, err
    assert "power_uw typ_1p20V_25C:" in out and "ratio 1.000: agrees" in out
    text = power_inputs["report"].read_text()
    assert text.startswith("## Supply power by hand\n")
    assert "## Results" not in text
    assert text.count("| agrees |") == 2


@pytest.mark.parametrize(
    "factor, passes",
    [(0.7 * 1.001, True), (0.7 * 0.999, False), (1.3 * 0.999, True), (1.3 * 1.001, False)],
)
def test_power_band_ends(tmp_path, capsys, power_inputs, factor, passes):
    code, out, err = run_power(tmp_path, capsys, power_inputs, scaled_values(tmp_path, power_inputs, slow=factor))
    assert code == (0 if passes else 1)
    assert f"ratio {factor:.3f}" in out
    if passes:
        assert err == ""
    else:
        assert "confirm.py: tspc_div2_1_power at slow_1p08V_125C: the signoff figure" in err
        assert "outside 0.7 to 1.3" in err
        assert "typ_1p20V_25C" not in err


@pytest.mark.parametrize("factor", [0.72, 1.28])
def test_power_ratio_is_signoff_over_hand(tmp_path, capsys, power_inputs, factor):
    code, out, err = run_power(tmp_path, capsys, power_inputs, scaled_values(tmp_path, power_inputs, typ=factor))
    assert code == 0, err
    watts = hand_watts(power_inputs)
    hand = confirm.micro(watts["typ_1p20V_25C"])
    signoff = confirm.micro(watts["typ_1p20V_25C"] * factor)
    assert f"power_uw typ_1p20V_25C: hand {hand}, signoff {signoff}, ratio {factor:.3f}: agrees" in out
    assert f"| {hand} | {signoff} | {factor:.3f} | agrees |" in power_inputs["report"].read_text()


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_power_off_by_a_factor_of_two_fails(tmp_path, capsys, power_inputs, factor):
    code, out, err = run_power(tmp_path, capsys, power_inputs, scaled_values(tmp_path, power_inputs, typ=factor))
    assert code == 1
    assert "tspc_div2_1_power at typ_1p20V_25C: the signoff figure" in err
    assert f"is {factor:.3f} times the hand figure" in err


def test_band_cannot_hold_a_figure_and_its_double():
    assert confirm.POWER_BAND[1] / confirm.POWER_BAND[0] < 2


def test_missing_power_row_exits_2(tmp_path, capsys, power_inputs):
    watts = hand_watts(power_inputs)
    values = write_power_values(tmp_path / "values.csv", repr(watts["typ_1p20V_25C"] * 1e6), None)
    code, out, err = run_power(tmp_path, capsys, power_inputs, values)
    assert code == 2
    assert "no row tspc_div2_1_power at slow_1p08V_125C" in err
    assert not power_inputs["report"].exists()


@pytest.mark.parametrize("garbled", ["fast", "", "nan", "-9.6", "0", "9.6 uW"])
def test_garbled_power_row_exits_2(tmp_path, capsys, power_inputs, garbled):
    values = write_power_values(tmp_path / "values.csv", "11.8", garbled)
    code, out, err = run_power(tmp_path, capsys, power_inputs, values)
    assert code == 2
    assert f"tspc_div2_1_power at slow_1p08V_125C holds the value {garbled!r}" in err
    assert not power_inputs["report"].exists()


def test_power_row_in_another_unit_exits_2(tmp_path, capsys, power_inputs):
    values = write_power_values(tmp_path / "values.csv", "0.0118", "0.0096", unit="mW")
    code, out, err = run_power(tmp_path, capsys, power_inputs, values)
    assert code == 2
    assert "is in 'mW', not in µW" in err


@pytest.mark.parametrize(
    "extra, drop, named",
    [
        (["Cw9 n4 VSS 1e-16"], (), "names the net n4"),
        (["Cw9 n1 VSS 1.2.3f"], (), "gives Cw9 the value '1.2.3f'"),
        (["Rw9 n1 n2 10"], (), "joins the nets n1 and n2 by Rw9"),
        (["X11 n1 n2 VSS VSS sg13_hv_nmos w=1u l=1u"], (), "holds X11, which is not one of sg13_lv_nmos"),
        (["L1 n1 n2 1n"], (), "cannot be read: L1 n1 n2 1n"),
        (["X11 n1 n2 VSS VSS sg13_lv_nmos w=1u l=0.13u"], (), "device X11 gives no ad"),
        ([], ("X2", "X3", "Cw4"), "no capacitance on s2"),
    ],
)
def test_netlist_the_calculation_cannot_read_exits_2(tmp_path, capsys, power_inputs, extra, drop, named):
    netlist = write_cell(tmp_path / "odd.spice", extra, drop)
    code, out, err = run_power(tmp_path, capsys, power_inputs, scaled_values(tmp_path, power_inputs), netlist=netlist)
    assert code == 2
    assert named in err
    assert not power_inputs["report"].exists()


def test_missing_model_value_exits_2(tmp_path, capsys, power_inputs, monkeypatch):
    values = scaled_values(tmp_path, power_inputs)
    monkeypatch.setenv("PDK_ROOT", str(write_models(tmp_path / "short", leave_out=("cjorgat",))))
    code, out, err = run_power(tmp_path, capsys, power_inputs, values)
    assert code == 2
    assert "model sg13g2_lv_nmos_psp has no value cjorgat" in err


def test_missing_load_netlist_exits_2(tmp_path, capsys, power_inputs):
    values = scaled_values(tmp_path, power_inputs)
    code, out, err = run_power(tmp_path, capsys, power_inputs, values, **{"load-netlist": tmp_path / "none.spice"})
    assert code == 2
    assert "missing netlist" in err and "none.spice" in err


@pytest.mark.parametrize(
    "first, second, counted",
    [
        ("n1", "VSS", {"n1": 1.0}),
        ("VDD", "Q", {"Q": 1.0}),
        ("CLK", "n1", {"n1": 1.0}),
        ("n1", "n2", {"n1": 1.0, "n2": 1.0}),
        ("n2", "n3", {"n2": 2.0, "n3": 1.0}),
        ("Q", "n3", {"n3": 2.0, "Q": 1.0}),
        ("Q", "q_load", {"Q": 2.0}),
        ("VDD", "VSS", {}),
    ],
)
def test_capacitor_is_counted_where_its_charge_comes_from(first, second, counted):
    base = [confirm.Capacitor(net, "VSS", 1e-15, "junction") for net in confirm.RATES]
    loads = confirm.net_loads(base + [confirm.Capacitor(first, second, 1e-16, "wiring")])
    wiring = {net.net: net.parts.get("wiring", 0.0) for net in loads}
    assert wiring == pytest.approx({net: counted.get(net, 0.0) * 1e-16 for net in confirm.RATES})


def test_gate_capacitance_follows_the_psp_geometry(tmp_path):
    write_models(tmp_path)
    parameters, models = confirm.read_models(
        tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib", "mos_ss"
    )
    device = confirm.Device("X1", "d", "g", "s", "VSS", "sg13_lv_nmos",
                               {"w": 1e-6, "l": 0.13e-6, "ad": 1e-13, "as": 1e-13, "pd": 2e-6, "ps": 2e-6,
                                "pre_layout": 0})
    capacitors = confirm.device_capacitors(device, models["sg13_lv_nmos"], parameters, confirm.CORNERS[1])
    oxide = confirm.EPSO * 3.9 / (2e-9 * 1.04)
    channel = [part.farads for part in capacitors if part.kind == "channel"]
    sides = {part.second: part.farads for part in capacitors if part.kind == "overlap" and part.farads > 0}
    assert channel == pytest.approx([oxide * 1e-6 * (0.13e-6 - 2e-8 - 2e-8)])
    assert sides == pytest.approx({"s": oxide * 1e-6 * 2e-8 + 1e-16, "d": oxide * 1e-6 * 2e-8 + 1e-16})


def test_junction_charge_at_the_reference_temperature_is_the_depletion_formula():
    values = {"trj": 21.0, "cjorbot": 1e-3, "vbirbot": 0.7, "pbot": 0.3, "phigbot": 1.16}
    charge = confirm.junction_charge(values, "bot", 1e-13, 1.2, 21.0)
    assert charge == pytest.approx(1e-13 * 1e-3 * 0.7 / 0.7 * ((1 + 1.2 / 0.7) ** 0.7 - 1), rel=1e-12)
    assert charge < 1e-13 * 1e-3 * 1.2
    assert confirm.junction_charge(values, "bot", 1e-13, 1.2, 125.0) > charge


def test_model_values_follow_the_corner_section(tmp_path, power_inputs):
    watts = hand_watts(power_inputs)
    assert all(math.isfinite(value) and value > 0 for value in watts.values())
    cell = confirm.read_circuit(power_inputs["netlist"], "tspc_div2_1")
    load = confirm.read_circuit(power_inputs["load-netlist"], "sg13g2_inv_1", confirm.LOAD_PINS)
    models = kit_models()
    typ, slow = (confirm.estimate_power(cell, load, models, corner, 1e9) for corner in confirm.CORNERS)
    channel = {result.corner.name: sum(net.parts.get("channel", 0.0) for net in result.nets) for result in (typ, slow)}
    assert channel["slow_1p08V_125C"] == pytest.approx(channel["typ_1p20V_25C"] / 1.04)


def test_power_section_ends_the_full_report():
    values = {(figure.key, corner.name): 2.0 for figure in confirm.FIGURES for corner in confirm.CORNERS}
    ranges = {figure.key: confirm.SearchRange(1.0, 1000.0, 10, False) for figure in confirm.FIGURES}
    inputs = confirm.Inputs(values, ranges, 100e-9, None, None, None, None)
    outcomes = [clean(run) for run in confirm.plan(values, 100e-9)]
    text = confirm.report(confirm.decide(outcomes, inputs), outcomes, Path("values.csv"), 100e-9,
                          ["## Supply power by hand", "", "hand figures"])
    assert text.endswith("|\n\n## Supply power by hand\n\nhand figures\n")


def pex_rows():
    split = confirm.confirm_pex.Split
    return [{"net": net, "kpex": split(0.2e-15, 0.5e-15), "magic": split(0.25e-15, 0.7e-15), "ratio": 0.7 / 0.95,
             "holds": True} for net in confirm.confirm_pex.NETS]


def full_run(tmp_path, capsys, monkeypatch, power_inputs, values, razavi=True, pex=None):
    figures = {(figure.key, corner.name): 2.0 for figure in confirm.FIGURES for corner in confirm.CORNERS}
    monkeypatch.setattr(confirm.confirm_pex, "compare", pex or (lambda netlist: (pex_rows(), "8.3.629")))
    ranges = {figure.key: confirm.SearchRange(1.0, 1000.0, 10, False) for figure in confirm.FIGURES}
    monkeypatch.setattr(confirm, "read_inputs",
                        lambda arguments: confirm.Inputs(figures, ranges, 100e-9, None, None, None, None))
    monkeypatch.setattr(confirm, "execute", lambda runs, inputs, build: [clean(run) for run in runs])
    if razavi:
        monkeypatch.setattr(confirm, "read_razavi_inputs", lambda arguments: razavi_inputs())
        monkeypatch.setattr(confirm, "razavi_execute", lambda runs, inputs, build: [razavi_clean(run) for run in runs])
    arguments = ["--values", str(values), "--build", str(tmp_path / "build")]
    for name, path in power_inputs.items():
        arguments += [f"--{name}", str(path)]
    code = confirm.main(arguments)
    captured = capsys.readouterr()
    return code, captured.err, power_inputs["report"].read_text()


def test_full_run_carries_the_power_comparison(tmp_path, capsys, monkeypatch, power_inputs):
    values = scaled_values(tmp_path, power_inputs)
    code, err, text = full_run(tmp_path, capsys, monkeypatch, power_inputs, values)
    assert code == 0, err
    assert "## Results" in text and "\n## Supply power by hand\n" in text
    assert text.count("| agrees |") == 2


def test_full_run_without_the_power_row_fails_after_the_runs(tmp_path, capsys, monkeypatch, power_inputs):
    values = write_power_values(tmp_path / "values.csv", "11.8", None)
    code, err, text = full_run(tmp_path, capsys, monkeypatch, power_inputs, values)
    assert code == 1
    assert "confirm.py: tspc_div2_1_power: not compared" in err and "no row tspc_div2_1_power at slow_1p08V_125C" in err
    assert "| confirmed |" in text
    assert "The supply power was not compared with a hand calculation (" in text


def test_full_run_with_a_power_figure_outside_the_band_fails(tmp_path, capsys, monkeypatch, power_inputs):
    values = scaled_values(tmp_path, power_inputs, typ=2.0)
    code, err, text = full_run(tmp_path, capsys, monkeypatch, power_inputs, values)
    assert code == 1
    assert "tspc_div2_1_power at typ_1p20V_25C: the signoff figure" in err
    assert "| outside 0.7 to 1.3 |" in text


def test_full_run_carries_the_razavi_section(tmp_path, capsys, monkeypatch, power_inputs):
    values = scaled_values(tmp_path, power_inputs)
    code, err, text = full_run(tmp_path, capsys, monkeypatch, power_inputs, values)
    assert code == 0, err
    assert text.index("\n## Supply power by hand\n") < text.index("\n## Second simulation of the rzv_div2_1 search")
    row = "| fmax_ghz | slow_1p08V_125C | 2 GHz | 2 GHz | divides | 2.015 GHz (one step above) | fails (synthetic) |"
    assert f"{row} confirmed |" in text
    razavi = text.split("\n## Second simulation of the rzv_div2_1 search")[1].split("\n## ")[0]
    assert razavi.endswith("|\n") and "\n\n\n" not in text


def test_full_run_ends_with_the_capacitance_of_the_dynamic_nodes(tmp_path, capsys, monkeypatch, power_inputs):
    values = scaled_values(tmp_path, power_inputs)
    code, err, text = full_run(tmp_path, capsys, monkeypatch, power_inputs, values)
    assert code == 0, err
    section = text.split("\n## Capacitance of the dynamic nodes\n")[1]
    assert "| n3 | 0.700 | 0.950 | 0.737 |" in section
    assert "Magic 8.3.629" in section


def test_full_run_whose_capacitance_cannot_be_compared_fails_after_the_page(tmp_path, capsys, monkeypatch,
                                                                          power_inputs):
    def broken(netlist):
        raise confirm.confirm_pex.PexCompareError("cannot read the capacitance of build/connectivity/x.json")

    values = scaled_values(tmp_path, power_inputs)
    code, err, text = full_run(tmp_path, capsys, monkeypatch, power_inputs, values, pex=broken)
    assert code == 1
    assert "dynamic-node capacitance not compared" in err
    assert "The comparison could not be made: cannot read the capacitance" in text
    assert "| confirmed |" in text


def test_full_run_without_the_razavi_rows_fails_after_the_runs(tmp_path, capsys, monkeypatch, power_inputs):
    values = scaled_values(tmp_path, power_inputs)
    code, err, text = full_run(tmp_path, capsys, monkeypatch, power_inputs, values, razavi=False)
    assert code == 1
    assert "confirm.py: rzv_div2_1: not confirmed" in err and "no row rzv_div2_1_fmax at slow_1p08V_125C" in err
    assert text.count("| confirmed |") == 6 and text.count("| agrees |") == 2
    assert "The search figures of rzv_div2_1 were not simulated again (" in text


# rzv_div2_1 waveform judge

FMAX_BAND = (0.65, 0.35)
HOLD_BAND = (0.8, 0.2)
FMAX_RANGE = confirm.SearchRange(0.5, 16.0, 10, False)
HOLD_RANGE = confirm.SearchRange(10.0, 1e6, 8, True)
HOLD_TOP = 10 * 1e5 ** (255 / 256)


def razavi_inputs(fmax=2.0, hold=100.0):
    named = {corner.name: corner for corner in confirm.CORNERS}
    chosen = {key: named[name] for key, name in confirm.RAZAVI_CORNERS.items()}
    values = {("rzv_fmax", chosen["rzv_fmax"].name): fmax, ("rzv_hold", chosen["rzv_hold"].name): hold}
    ranges = {"rzv_fmax": FMAX_RANGE, "rzv_hold": HOLD_RANGE}
    return confirm.RazaviInputs(values, ranges, {"rzv_fmax": FMAX_BAND, "rzv_hold": HOLD_BAND}, chosen, (), None, None)


def razavi_state(run):
    """The state before the held phase: Q high after the lead-in of 5 edges, QB high after 6."""
    if not run.held:
        return ""
    return "Q high" if run.lead == confirm.RAZAVI_HOLD_LEADS[0] else "QB high"


def razavi_clean(run, divides=None):
    if divides is None:
        divides = run.side in ("figure", "top")
    state = razavi_state(run)
    judgement = confirm.RazaviJudgement(divides, "synthetic", 0.9, 0.1, state, (0.9, 0.1) if run.held else ())
    return confirm.Outcome(run, judgement, q_held=state)


def razavi_judge(levels=CLEAN, band=HOLD_BAND, held=None, settle=0.0, **shape):
    times, ckn, q, qb, _ = razavi_waveform(levels, **shape)
    return confirm.razavi_judge(times, ckn, q, qb, SUPPLY, settle, band, held)


def alternating(high, low, count=12):
    return [(high, low) if index % 2 == 0 else (low, high) for index in range(count)]


def test_clean_razavi_division_passes():
    judgement = razavi_judge()
    assert judgement.divides, judgement.reason
    assert judgement.reason == "divides over 12 slave storing phases"
    assert judgement.high == pytest.approx(1.0) and judgement.low == pytest.approx(0.05)


@pytest.mark.parametrize(
    "pair, reason",
    [
        ((0.9, 0.9), "Q and QB are both above mid-supply at 6.5 ns"),
        ((0.9, 0.51), "Q and QB are both above mid-supply at 6.5 ns"),
        ((0.1, 0.1), "Q and QB are both below mid-supply at 6.5 ns"),
        ((0.5, 0.5), "Q and QB are both below mid-supply at 6.5 ns"),
    ],
)
def test_both_outputs_on_one_side_of_mid_supply_fails(pair, reason):
    levels = list(CLEAN)
    levels[6] = pair
    judgement = razavi_judge(levels, band=(0.5, 0.5))
    assert judgement.divides is False
    assert judgement.reason == reason


@pytest.mark.parametrize("order", ["Q", "QB"])
@pytest.mark.parametrize(
    "band, high, low, passes",
    [
        (HOLD_BAND, 0.8001, 0.05, True),
        (HOLD_BAND, 0.7999, 0.05, False),
        (HOLD_BAND, 1.0, 0.1999, True),
        (HOLD_BAND, 1.0, 0.2001, False),
        (HOLD_BAND, 1.0, -0.1999, True),
        (HOLD_BAND, 1.0, -0.2001, False),
        (FMAX_BAND, 0.6501, 0.3499, True),
        (FMAX_BAND, 0.6499, 0.2, False),
        (FMAX_BAND, 0.7, 0.3501, False),
    ],
)
def test_level_just_inside_the_band_passes_and_just_outside_fails(order, band, high, low, passes):
    levels = [(1.0, 0.0), (0.0, 1.0)] * 6
    index = 4 if order == "Q" else 5
    levels[index] = (high, low) if order == "Q" else (low, high)
    judgement = razavi_judge(levels, band=band)
    assert judgement.divides is passes, judgement.reason
    if not passes:
        weak = high if high < band[0] else abs(low)
        side = "high output" if high < band[0] else "low output"
        assert judgement.reason.startswith(f"the {side} is at {weak:.3f} of the supply at ")


@pytest.mark.parametrize("swap", [False, True])
def test_lowest_high_and_highest_low_are_taken_whichever_output_holds_them(swap):
    levels = [(0.95, 0.02), (0.03, 0.85), (0.9, 0.12), (0.04, 0.97), (0.92, 0.01), (0.08, 0.88)] * 2
    if swap:
        levels = [(qb, q) for q, qb in levels]
    judgement = razavi_judge(levels)
    assert judgement.divides, judgement.reason
    assert judgement.high == pytest.approx(0.85)
    assert judgement.low == pytest.approx(0.12)


@pytest.mark.parametrize("swap", [False, True])
def test_low_below_vss_is_taken_as_its_distance(swap):
    levels = alternating(1.0, 0.02)
    levels[3] = (-0.15, 1.0)
    if swap:
        levels = [(qb, q) for q, qb in levels]
    judgement = razavi_judge(levels)
    assert judgement.divides, judgement.reason
    assert judgement.low == pytest.approx(0.15)


def test_same_output_high_at_two_readings_in_a_row_fails():
    levels = list(CLEAN)
    levels[5] = levels[4]
    judgement = razavi_judge(levels)
    assert judgement.divides is False
    assert judgement.reason == "Q is high at two readings in a row, the second at 5.5 ns"


@pytest.mark.parametrize(
    "output, reason",
    [
        (0, "Q rises twice in the cycle that ends at 8.5 ns, where it must rise once"),
        (1, "QB rises once in the cycle that ends at 8.5 ns, where it must not rise"),
    ],
)
def test_extra_rise_between_two_readings_fails(output, reason):
    judgement = razavi_judge(glitch=(7, output))
    assert judgement.divides is False
    assert judgement.reason == reason


def test_three_readings_after_settling_decide_nothing():
    judgement = razavi_judge(settle=8.6e-9)
    assert judgement.divides is None
    assert judgement.reason == "3 slave storing phases end after settling, 4 needed"
    assert razavi_judge(settle=7.6e-9).divides


def test_malformed_razavi_waveform_is_refused():
    times, ckn, q, qb, _ = razavi_waveform()
    with pytest.raises(ValueError):
        confirm.razavi_judge(times, ckn, q, qb[:-1], SUPPLY, 0.0, HOLD_BAND)
    with pytest.raises(ValueError):
        confirm.razavi_judge(list(reversed(times)), ckn, q, qb, SUPPLY, 0.0, HOLD_BAND)


# rzv_div2_1 held phase

def held_judge(levels, gap_after=5, gap=20.0, **changes):
    times, ckn, q, qb, moments = razavi_waveform(levels, gap=(gap_after, gap), **changes)
    held = (moments[gap_after] + 0.3e-9, moments[gap_after + 1] - 0.6e-9)
    return confirm.razavi_judge(times, ckn, q, qb, SUPPLY, 0.0, HOLD_BAND, held)


@pytest.mark.parametrize("swap, state", [(False, "QB high"), (True, "Q high")])
def test_held_phase_with_division_on_both_sides_passes(swap, state):
    levels = [(qb, q) for q, qb in CLEAN] if swap else CLEAN
    judgement = held_judge(levels)
    assert judgement.divides, judgement.reason
    assert judgement.state == state
    assert judgement.after == pytest.approx(levels[6])


def test_held_phase_that_loses_the_state_fails():
    levels = list(CLEAN)
    levels[6] = levels[5]
    judgement = held_judge(levels)
    assert judgement.divides is False
    assert judgement.reason == "QB is high at two readings in a row, the second at 26.5 ns"


def test_level_outside_the_band_after_the_held_phase_fails():
    levels = list(CLEAN)
    levels[7] = (0.79, 0.05)
    judgement = held_judge(levels)
    assert judgement.divides is False
    assert judgement.reason == "the high output is at 0.790 of the supply at 27.5 ns, below 0.8"


def test_fault_before_the_held_phase_decides_nothing():
    levels = list(CLEAN)
    levels[2] = (0.9, 0.9)
    judgement = held_judge(levels)
    assert judgement.divides is None
    assert judgement.reason == "the lead-in does not divide (Q and QB are both above mid-supply at 2.5 ns)"


@pytest.mark.parametrize("gap_after, decided", [(7, True), (8, False), (10, False)])
def test_fewer_than_four_readings_after_the_held_phase_decide_nothing(gap_after, decided):
    judgement = held_judge(CLEAN, gap_after=gap_after)
    if decided:
        assert judgement.divides, judgement.reason
        return
    assert judgement.divides is None
    count = len(CLEAN) - gap_after - 1
    ending = "1 slave storing phase ends" if count == 1 else f"{count} slave storing phases end"
    assert judgement.reason == f"{ending} after the held phase, 4 needed"


def test_held_phase_before_the_first_reading_decides_nothing():
    times, ckn, q, qb, moments = razavi_waveform(CLEAN)
    judgement = confirm.razavi_judge(times, ckn, q, qb, SUPPLY, 0.0, HOLD_BAND, (0.1e-9, 0.2e-9))
    assert judgement.divides is None
    assert judgement.reason == "no slave storing phase ends before the held phase"


def test_razavi_wave_file_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ck) v(ckn) v(q) v(qb)\n 0 0 1.08 0 1.08\n 1e-12 0.1 1.0 0 1.07\n")
    assert confirm.read_wave(path, confirm.RAZAVI_WAVE) == ([0.0, 1e-12], [0.0, 0.1], [1.08, 1.0], [0.0, 0.0],
                                                             [1.08, 1.07])
    with pytest.raises(ValueError):
        confirm.read_wave(path)


# rzv_div2_1 trials

def test_fmax_second_trial_is_one_bisection_step_above():
    figure = confirm.RAZAVI_FIGURES[0]
    trials = confirm.razavi_trials(figure, 2.029, FMAX_RANGE)
    assert trials[0] == ("figure", 2.029)
    assert trials[1][0] == "step"
    assert trials[1][1] == pytest.approx(2.029 + 15.5 / 1024)


def test_hold_second_trial_is_twice_the_figure():
    figure = confirm.RAZAVI_FIGURES[1]
    assert confirm.razavi_trials(figure, 14590.0, HOLD_RANGE) == (("figure", 14590.0), ("double", 29180.0))


@pytest.mark.parametrize("index, value, high", [(0, 16.0 - 15.5 / 1024, 16.0), (1, HOLD_TOP, 1e6)])
def test_figure_at_the_top_of_its_range_is_tried_at_the_end_of_the_range(index, value, high):
    figure = confirm.RAZAVI_FIGURES[index]
    search = (FMAX_RANGE, HOLD_RANGE)[index]
    assert confirm.razavi_trials(figure, value, search) == (("figure", value), ("top", high))
    assert confirm.razavi_trials(figure, value * 0.99, search)[1][0] != "top"


def test_log_step_above_is_one_bisection_step():
    assert HOLD_RANGE.step_above(HOLD_TOP / 1e5 ** (1 / 256)) == pytest.approx(HOLD_TOP)


def test_hold_runs_hold_the_trial_phase_with_both_lead_ins():
    corner = confirm.CORNERS[1]
    runs = confirm.razavi_plan(razavi_inputs(hold=1000.0))
    hold = [run for run in runs if run.figure.key == "rzv_hold"]
    assert sorted((run.side, run.held, run.lead) for run in hold) == sorted(
        (side, held, lead) for side in ("figure", "double") for held in ("high", "low") for lead in (5, 6)
    )
    for run in hold:
        words = run.source.removeprefix("pwl(").removesuffix(")").split()
        points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
        assert all(later[0] > earlier[0] for earlier, later in zip(points[1:], points[2:]))
        level = corner.vdd if run.held == "high" else 0.0
        plateaus = [(earlier[0], later[0]) for earlier, later in zip(points, points[1:])
                    if earlier[1] == later[1] == level and later[0] - earlier[0] > 2e-9]
        trial = run.value * 1e-9
        assert plateaus == [pytest.approx((run.held_sample, run.held_end))]
        assert run.held_end - run.held_sample == pytest.approx(trial)
        rises_after = [earlier[0] for earlier, later in zip(points, points[1:])
                       if earlier[1] == 0.0 and later[1] == corner.vdd and earlier[0] > run.held_end - 1e-12]
        assert len(rises_after) == confirm.RAZAVI_HOLD_POST


def test_fmax_run_judges_sixteen_readings_after_eight_cycles():
    run = confirm.razavi_fmax_run(confirm.CORNERS[1], "figure", 2.0)
    words = run.source.removeprefix("pulse(").removesuffix(")").split()
    assert float(words[-1]) == pytest.approx(0.5e-9)
    assert float(words[3]) == pytest.approx(50e-12)
    assert run.tmax == pytest.approx(0.5e-9 / 200)
    assert run.tstop == pytest.approx(0.5e-9 + 24.5 * 0.5e-9)
    assert run.settle == pytest.approx(0.5e-9 + 8 * 0.5e-9)


# rzv_div2_1 decision over runs

def razavi_rows(outcome_of, **values):
    inputs = razavi_inputs(**values)
    outcomes = [outcome_of(run) for run in confirm.razavi_plan(inputs)]
    rows = {row["figure"].key: row for row in confirm.razavi_decide(outcomes, inputs)}
    return rows, "\n".join(confirm.razavi_section(list(rows.values()), outcomes, inputs, Path("values.csv")))


def test_division_at_the_figure_and_a_miss_above_is_confirmed():
    rows, text = razavi_rows(razavi_clean)
    assert rows["rzv_fmax"]["verdict"] == "confirmed"
    assert rows["rzv_hold"]["verdict"] == "confirmed"
    assert rows["rzv_hold"]["second"] == ("double", 200.0, "fails with CK held high, Q high before and with "
                                          "CK held high, QB high before and with CK held low, Q high before and "
                                          "with CK held low, QB high before")
    assert "| phase_ns | slow_1p08V_125C | 100 ns | 100 ns | divides in all 4 runs | 200 ns (twice the figure) |" in text
    assert "limit lies above the range" not in text


def test_division_one_step_above_fmax_is_not_confirmed():
    rows, _ = razavi_rows(lambda run: razavi_clean(run, True))
    assert rows["rzv_fmax"]["verdict"] == "not confirmed"
    assert rows["rzv_hold"]["verdict"] == "not confirmed"


def test_one_failing_hold_run_at_twice_the_figure_is_enough():
    def outcome_of(run):
        return razavi_clean(run, run.side == "figure" or run.held != "low" or run.lead != 6)

    rows, _ = razavi_rows(outcome_of)
    assert rows["rzv_hold"]["confirmed"]
    assert rows["rzv_hold"]["second"][2] == "fails with CK held low, QB high before"


def test_one_failing_hold_run_at_the_figure_is_not_confirmed():
    def outcome_of(run):
        return razavi_clean(run, run.side != "figure" and run.held == "high" and run.lead == 5
                            or run.side == "figure" and not (run.held == "high" and run.lead == 5))

    rows, _ = razavi_rows(outcome_of)
    assert rows["rzv_hold"]["verdict"] == "not confirmed"
    assert rows["rzv_hold"]["first"][1] == "fails with CK held high, Q high before"


def test_hold_at_the_top_of_the_range_is_confirmed_as_a_bound():
    rows, text = razavi_rows(razavi_clean, hold=HOLD_TOP)
    row = rows["rzv_hold"]
    assert row["bound"] and row["confirmed"]
    assert row["second"][:2] == ("top", 1e6)
    assert row["verdict"] == "confirmed as a bound, the end of the search range (1000000 ns) divides"
    assert "phase_ns at slow_1p08V_125C (956024 ns) is the value that the bench returns" in text
    assert "1000000 ns (end of the range) | divides in all 4 runs |" in text


def test_bound_with_a_failure_at_the_end_of_the_range_is_not_confirmed():
    def outcome_of(run):
        return razavi_clean(run, not (run.side == "top" and run.held == "low" and run.lead == 5))

    rows, _ = razavi_rows(outcome_of, hold=HOLD_TOP)
    assert rows["rzv_hold"]["verdict"] == "not confirmed"


@pytest.mark.parametrize(
    "judgement, text",
    [
        (confirm.RazaviJudgement(None, "0 slave storing phases end after the held phase, 4 needed"),
         "not decided (0 slave storing phases end after the held phase, 4 needed)"),
        (confirm.RazaviJudgement(None, "the lead-in does not divide (Q and QB are both above mid-supply at 3.5 ns)"),
         "not decided (the lead-in does not divide (Q and QB are both above mid-supply at 3.5 ns))"),
    ],
)
@pytest.mark.parametrize("side", ["figure", "double"])
def test_hold_run_that_decides_nothing_confirms_nothing(judgement, text, side):
    def outcome_of(run):
        if run.side == side and run.held == "low" and run.lead == 6:
            return confirm.Outcome(run, judgement, q_held=razavi_state(run))
        return razavi_clean(run)

    rows, page = razavi_rows(outcome_of)
    row = rows["rzv_hold"]
    assert row["verdict"] == "not confirmed, a trial was not decided"
    assert (row["first"][1] if side == "figure" else row["second"][2]) == text
    assert f"| not decided, {judgement.reason} |" in page
    assert rows["rzv_fmax"]["verdict"] == "confirmed"


def test_failed_razavi_run_is_never_confirmed():
    def outcome_of(run):
        if run.figure.key == "rzv_fmax" and run.side == "step":
            return confirm.Outcome(run, None, ["ngspice exit code 1"])
        return razavi_clean(run)

    rows, page = razavi_rows(outcome_of)
    assert rows["rzv_fmax"]["verdict"] == "not confirmed, a trial was not decided"
    assert rows["rzv_fmax"]["second"][2] == "run failed"
    assert "| run failed: ngspice exit code 1 |" in page


@pytest.mark.parametrize(
    "states, text",
    [
        ({5: "Q high", 6: "Q high"}, "the lead-ins leave Q high and Q high before CK is held high"),
        ({5: "QB high", 6: "neither high"}, "the lead-ins leave QB high and neither high before CK is held high"),
    ],
)
def test_razavi_lead_ins_that_do_not_hold_both_states_decide_nothing(states, text):
    def outcome_of(run):
        outcome = razavi_clean(run)
        if run.held:
            outcome.q_held = states[run.lead]
        return outcome

    rows, _ = razavi_rows(outcome_of)
    row = rows["rzv_hold"]
    assert row["first"][1] == f"not decided ({text})"
    assert row["second"][2] == f"not decided ({text})"
    assert row["verdict"] == "not confirmed, a trial was not decided"


# rzv_div2_1 missing and garbled inputs

def run_razavi(tmp_path, capsys, inputs, **changes):
    arguments = ["--rzv-only", "--build", str(tmp_path / "build"), "--report", str(tmp_path / "razavi.md")]
    for name, path in dict(inputs, **changes).items():
        arguments += [f"--{name}", str(path)]
    code = confirm.main(arguments)
    assert not (tmp_path / "razavi.md").exists()
    assert not (tmp_path / "build").exists()
    return code, capsys.readouterr().err


@pytest.fixture
def razavi_files(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(write_kit(tmp_path / "pdk")))
    return write_razavi_inputs(tmp_path / "inputs")


def test_razavi_inputs_are_read(tmp_path, razavi_files):
    arguments = argparse.Namespace(**razavi_files)
    inputs = confirm.read_razavi_inputs(arguments)
    assert inputs.values == {("rzv_fmax", "slow_1p08V_125C"): 2.029, ("rzv_hold", "slow_1p08V_125C"): 956023.9011}
    assert inputs.ranges == {"rzv_fmax": FMAX_RANGE, "rzv_hold": HOLD_RANGE}
    assert inputs.bands == {"rzv_fmax": FMAX_BAND, "rzv_hold": HOLD_BAND}
    assert [path.name for path in inputs.netlists] == ["ckgen_1.spice", "rzv_div2_1.spice", "sg13g2_inv_1.spice"]


def test_bands_of_the_specification_are_read():
    assert confirm.read_bands(confirm.LIMITS) == {"rzv_fmax": FMAX_BAND, "rzv_hold": HOLD_BAND}


def test_missing_razavi_values_file_exits_2(tmp_path, capsys, razavi_files):
    code, message = run_razavi(tmp_path, capsys, razavi_files, values=tmp_path / "none.csv")
    assert code == 2
    assert "missing" in message and "none.csv" in message


@pytest.mark.parametrize("dropped", range(len(RAZAVI_ROWS)))
def test_missing_razavi_row_exits_2(tmp_path, capsys, razavi_files, dropped):
    rows = RAZAVI_ROWS[:dropped] + RAZAVI_ROWS[dropped + 1:] + [(RAZAVI_ROWS[dropped][0], "typ_1p20V_25C", "3.0")]
    values = write_values(tmp_path / "values.csv", rows)
    code, message = run_razavi(tmp_path, capsys, razavi_files, values=values)
    assert code == 2
    assert f"no row {RAZAVI_ROWS[dropped][0]} at slow_1p08V_125C" in message


@pytest.mark.parametrize("row", ["rzv_div2_1_fmax", "rzv_div2_1_hold"])
@pytest.mark.parametrize("garbled", ["fast", "", "nan", "inf", "-2.0", "0", "2.0 GHz"])
def test_garbled_razavi_value_exits_2(tmp_path, capsys, razavi_files, row, garbled):
    rows = [(name, where, garbled if name == row else value) for name, where, value in RAZAVI_ROWS]
    values = write_values(tmp_path / "values.csv", rows)
    code, message = run_razavi(tmp_path, capsys, razavi_files, values=values)
    assert code == 2
    assert f"{row} at slow_1p08V_125C holds the value {garbled!r}" in message


def test_repeated_razavi_row_exits_2(tmp_path, capsys, razavi_files):
    values = write_values(tmp_path / "values.csv", RAZAVI_ROWS + RAZAVI_ROWS[1:])
    code, message = run_razavi(tmp_path, capsys, razavi_files, values=values)
    assert code == 2
    assert "2 rows rzv_div2_1_hold at slow_1p08V_125C" in message


def test_razavi_values_from_the_schematic_exit_2(tmp_path, capsys, razavi_files):
    values = write_values(tmp_path / "values.csv", RAZAVI_ROWS, "schematic")
    code, message = run_razavi(tmp_path, capsys, razavi_files, values=values)
    assert code == 2
    assert "not from the layout" in message


@pytest.mark.parametrize("cell", list(RAZAVI_NETLISTS))
def test_missing_razavi_netlist_exits_2(tmp_path, capsys, razavi_files, cell):
    (razavi_files["netlists"] / f"{cell}.spice").unlink()
    code, message = run_razavi(tmp_path, capsys, razavi_files)
    assert code == 2
    assert "missing" in message and f"{cell}.spice" in message


@pytest.mark.parametrize("cell", list(RAZAVI_NETLISTS))
def test_razavi_netlist_with_other_pins_exits_2(tmp_path, capsys, monkeypatch, cell):
    monkeypatch.setenv("PDK_ROOT", str(write_kit(tmp_path / "pdk")))
    pins = dict(RAZAVI_NETLISTS, **{cell: " ".join(reversed(RAZAVI_NETLISTS[cell].split()))})
    files = write_razavi_inputs(tmp_path / "odd", netlists=pins)
    code, message = run_razavi(tmp_path, capsys, files)
    assert code == 2
    assert f"gives {cell} the pins {pins[cell]}" in message


@pytest.mark.parametrize("deck", ["fmax_rzv_div2_1.sp", "hold_rzv_div2_1.sp"])
def test_missing_razavi_bench_deck_exits_2(tmp_path, capsys, razavi_files, deck):
    (razavi_files["benches"] / deck).unlink()
    code, message = run_razavi(tmp_path, capsys, razavi_files)
    assert code == 2
    assert "missing bench deck" in message and deck in message


@pytest.mark.parametrize(
    "limits, named",
    [
        ({name: bound for name, bound in RAZAVI_LIMITS.items() if name != "rzv_div2_1_low"},
         "0 rows rzv_div2_1_low, one expected"),
        (dict(RAZAVI_LIMITS, rzv_div2_1_high=("max", 0.8)), "row rzv_div2_1_high gives min = None"),
        (dict(RAZAVI_LIMITS, rzv_div2_1_fmax_low=("max", '"0.35"')), "row rzv_div2_1_fmax_low gives max = '0.35'"),
        (dict(RAZAVI_LIMITS, rzv_div2_1_fmax_high=("min", 1.2)), "row rzv_div2_1_fmax_high gives min = 1.2"),
        (dict(RAZAVI_LIMITS, rzv_div2_1_fmax_high=("min", 0.3)), "give a band of 0.35 to 0.3"),
    ],
)
def test_missing_or_garbled_band_exits_2(tmp_path, capsys, monkeypatch, limits, named):
    monkeypatch.setenv("PDK_ROOT", str(write_kit(tmp_path / "pdk")))
    files = write_razavi_inputs(tmp_path / "odd", limits=limits)
    code, message = run_razavi(tmp_path, capsys, files)
    assert code == 2
    assert named in message


def test_missing_specification_exits_2(tmp_path, capsys, razavi_files):
    code, message = run_razavi(tmp_path, capsys, razavi_files, limits=tmp_path / "none.toml")
    assert code == 2
    assert "missing specification" in message


def test_razavi_run_without_ngspice_exits_2(tmp_path, capsys, razavi_files, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    code, message = run_razavi(tmp_path, capsys, razavi_files)
    assert code == 2
    assert "ngspice is not on PATH" in message


def test_razavi_run_without_the_corner_section_exits_2(tmp_path, capsys, razavi_files, monkeypatch):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    models.write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    code, message = run_razavi(tmp_path, capsys, razavi_files)
    assert code == 2
    assert "has no section mos_ss" in message


def test_razavi_only_writes_its_own_page(tmp_path, capsys, monkeypatch, razavi_files):
    monkeypatch.setattr(confirm, "razavi_execute", lambda runs, inputs, build: [razavi_clean(run) for run in runs])
    report = tmp_path / "razavi.md"
    arguments = ["--rzv-only", "--build", str(tmp_path / "build"), "--report", str(report)]
    for name, path in razavi_files.items():
        arguments += [f"--{name}", str(path)]
    code = confirm.main(arguments)
    out = capsys.readouterr().out
    assert code == 0
    text = report.read_text()
    assert text.startswith("This file is generated by `python3 benches/confirm.py --rzv-only` from ")
    assert "\n## Second simulation of the rzv_div2_1 search figures\n" in text
    assert "## Results" not in text and "## Supply power by hand" not in text
    assert "rzv_div2_1_hold slow_1p08V_125C: signoff 956024, at the figure divides in all 4 runs, end of the range 1000000" in out


def test_razavi_only_with_a_figure_not_confirmed_exits_1(tmp_path, capsys, monkeypatch, razavi_files):
    monkeypatch.setattr(confirm, "razavi_execute",
                        lambda runs, inputs, build: [razavi_clean(run, True) for run in runs])
    arguments = ["--rzv-only", "--build", str(tmp_path / "build"), "--report", str(tmp_path / "razavi.md")]
    for name, path in razavi_files.items():
        arguments += [f"--{name}", str(path)]
    assert confirm.main(arguments) == 1
    assert "confirm.py: rzv_div2_1_fmax at slow_1p08V_125C: not confirmed" in capsys.readouterr().err


def test_pex_only_writes_again_only_the_capacitance_section(tmp_path, monkeypatch):
    page = tmp_path / "confirm.md"
    page.write_text("generated\n\n## Results\n\n| a |\n\n## Capacitance of the dynamic nodes\n\nold figures\n")
    monkeypatch.setattr(confirm.confirm_pex, "compare", lambda netlist: (pex_rows(), "8.3.629"))
    assert confirm.main(["--pex-only", "--report", str(page)]) == 0
    text = page.read_text()
    assert text.startswith("generated\n\n## Results\n\n| a |\n\n## Capacitance of the dynamic nodes\n")
    assert "old figures" not in text and "| n1 | 0.700 |" in text


def test_pex_only_with_a_ratio_outside_a_factor_of_two_fails(tmp_path, monkeypatch):
    page = tmp_path / "confirm.md"
    page.write_text("generated\n")
    rows = pex_rows()
    rows[1]["holds"] = False
    monkeypatch.setattr(confirm.confirm_pex, "compare", lambda netlist: (rows, "8.3.629"))
    assert confirm.main(["--pex-only", "--report", str(page)]) == 1
    assert "| n2 | 0.700 | 0.950 | 0.737 |" in page.read_text()
