import importlib.util
import math
import os
from pathlib import Path

import pytest

from cases.confirm_cases import SETTLE, SUPPLY, VALUE_ROWS, waveform, write_kit, write_netlist, write_values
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
    for held in ("high", "low"):
        run = confirm.hold_run(corner, "easy", 1000.0, held, 5)
        words = run.source.removeprefix("pwl(").removesuffix(")").split()
        points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
        assert all(later[0] > earlier[0] for earlier, later in zip(points[1:], points[2:]))
        level = corner.vdd if held == "high" else 0.0
        plateaus = [later[0] - earlier[0] for earlier, later in zip(points, points[1:])
                    if earlier[1] == later[1] == level]
        assert max(plateaus) == pytest.approx(1000e-9)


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


def full_run(tmp_path, capsys, monkeypatch, power_inputs, values):
    figures = {(figure.key, corner.name): 2.0 for figure in confirm.FIGURES for corner in confirm.CORNERS}
    ranges = {figure.key: confirm.SearchRange(1.0, 1000.0, 10, False) for figure in confirm.FIGURES}
    monkeypatch.setattr(confirm, "read_inputs",
                        lambda arguments: confirm.Inputs(figures, ranges, 100e-9, None, None, None, None))
    monkeypatch.setattr(confirm, "execute", lambda runs, inputs, build: [clean(run) for run in runs])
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
