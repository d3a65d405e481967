import re
import tomllib
from pathlib import Path

import pytest

from cases.bench_runs import copy_source, run, shorten, simulate_copy
from cases.hold_stubs import razavi, tspc

ROOT = Path(__file__).resolve().parents[1]
TSPC_HOLD = "benches/hold_tspc_div2_1.sp"
RAZAVI_HOLD = "benches/hold_rzv_div2_1.sp"

# short trial on the schematics: 10, 31.6 and then 17.8 or 56.2 ns
SHORT = {"hi_ns": "100", "steps": "2"}

# Stub search: 10, 316, 56.2, 133 and 205 ns. A stub that loses its state after 150 ns
# passes 133 ns and fails 205 ns, and one that holds for 1500 ns passes both.
STUB = {"hi_ns": "1e4", "steps": "4"}
WORSE_NS = 150
BETTER_NS = 1500
FOUND_NS = 133.4


def simulate(tmp_path, deck, cells, settings, patch=None):
    copy = copy_source(tmp_path, deck, patch)
    copy.write_text(shorten(copy.read_text(), settings))
    return simulate_copy(tmp_path, copy, cells)


def schematics(*cells):
    return run.spice_cells([(ROOT / "cells" / f"{cell}.cdl").read_text() for cell in cells])


# the worse held level is taken

@pytest.mark.parametrize("high_ns, low_ns, raised_ns", [
    (1e6, WORSE_NS, BETTER_NS),
    (1e6, BETTER_NS, WORSE_NS),
    (WORSE_NS, BETTER_NS, BETTER_NS),
    (BETTER_NS, WORSE_NS, WORSE_NS),
])
def test_tspc_hold_takes_the_worse_level(tmp_path, high_ns, low_ns, raised_ns):
    figures, _ = simulate(tmp_path, TSPC_HOLD, tspc(high_ns, low_ns, raised_ns), STUB)
    assert float(figures["phase_ns"]) == pytest.approx(FOUND_NS, rel=0.01)


@pytest.mark.parametrize("high_ns, low_ns", [(WORSE_NS, BETTER_NS), (BETTER_NS, WORSE_NS)])
def test_razavi_hold_takes_the_worse_level(tmp_path, high_ns, low_ns):
    figures, _ = simulate(tmp_path, RAZAVI_HOLD, razavi(high_ns, low_ns), STUB)
    assert float(figures["phase_ns"]) == pytest.approx(FOUND_NS, rel=0.01)


def test_razavi_hold_that_holds_past_the_search_gives_its_top_trial(tmp_path):
    figures, _ = simulate(tmp_path, RAZAVI_HOLD, razavi(1e6, 1e6), STUB)
    assert float(figures["phase_ns"]) == pytest.approx(6494.8, rel=0.01)


# the decks state the levels of the specification and of the configuration

def deck_number(deck, pattern):
    values = re.findall(pattern, (ROOT / deck).read_text(), flags=re.M)
    assert len(values) == 1
    return float(values[0])


def test_tspc_hold_raises_the_clock_low_to_the_highest_stated_low_of_rzv_div2_1():
    config = tomllib.loads((ROOT / "signoff" / "dividers.toml").read_text())
    levels = next(cell["levels"] for cell in config["cell"] if cell["name"] == "rzv_div2_1")
    lows = []
    for low, _ in levels.values():
        match = re.fullmatch(r"([0-9.]+) \* vdd", low)
        assert match, low
        lows.append(float(match.group(1)))
    assert deck_number(TSPC_HOLD, r"^\.param clk_low_raised=(\S+)$") == max(lows)


def test_razavi_hold_band_is_that_of_the_level_rows():
    limits = tomllib.loads((ROOT / "signoff" / "dividers.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert deck_number(RAZAVI_HOLD, r"^let band_high = (\S+)$") == rows["rzv_div2_1_high"]["min"]
    assert deck_number(RAZAVI_HOLD, r"^let band_low = (\S+)$") == rows["rzv_div2_1_low"]["max"]


# trials that cannot be read stop the search

def test_short_razavi_hold_trial_prints_the_phase(tmp_path):
    figures, _ = simulate(tmp_path, RAZAVI_HOLD, schematics("ckgen_1", "rzv_div2_1"), SHORT)
    assert float(figures["phase_ns"]) == pytest.approx(56.23, rel=0.01)


def test_short_tspc_hold_trial_with_raised_low_prints_the_phase(tmp_path):
    figures, _ = simulate(tmp_path, TSPC_HOLD, schematics("tspc_div2_1"), SHORT)
    assert float(figures["phase_ns"]) == pytest.approx(56.23, rel=0.01)


@pytest.mark.parametrize("patch, message", [
    ("hold_rzv_clock_stopped.patch", "hold_rzv_div2_1 error: no single CKN edge ends a slave storing phase at a sample"),
    ("hold_rzv_run_too_short.patch", "hold_rzv_div2_1 error: a sample time lies outside the run"),
    ("hold_rzv_lead_ins_alike.patch", "hold_rzv_div2_1 error: two lead-ins hold the same state"),
])
def test_razavi_hold_trial_that_was_not_measured_prints_no_phase(tmp_path, patch, message):
    figures, log = simulate(tmp_path, RAZAVI_HOLD, schematics("ckgen_1", "rzv_div2_1"), SHORT, patch)
    assert message in log
    assert "phase_ns" not in figures
