import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.bench_stubs import LOAD, added_toggle, clocks, divider, outputs, ramped_clocks

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import run  # noqa: E402

TYPICAL = run.CORNERS[0]


def simulate(tmp_path, deck, cells):
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(run.deck_text(run.Deck(deck, (), ""), TYPICAL, (), {}))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            figures[name.strip()] = float(value)
    return figures


def skew(tmp_path, **ramps):
    return simulate(tmp_path, "benches/skew_ckgen_1.sp", clocks(**ramps) + LOAD)


def levels(tmp_path, *args, **kwargs):
    return simulate(tmp_path, "benches/div_rzv_div2_1.sp", clocks() + outputs(*args, **kwargs))


def fmax(tmp_path, *args, **kwargs):
    return simulate(tmp_path, "benches/fmax_rzv_div2_1.sp", ramped_clocks() + outputs(*args, **kwargs))


# the top of the search, 0.5 to 16 GHz in 10 steps
SEARCH_TOP_GHZ = 16 - 15.5 / 2**10
DIVIDED = ("ratio", "power_uw", "energy_fj", "ckgen_power_uw", "ckgen_energy_fj")


def test_matched_clocks_have_no_skew(tmp_path):
    figures = skew(tmp_path)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.5)


def test_lagging_ckn_gives_a_positive_skew(tmp_path):
    figures = skew(tmp_path, ckn_fall="90p", ckn_rise="70p")
    assert figures["skew_rise_ps"] == pytest.approx(20, abs=1)
    assert figures["skew_fall_ps"] == pytest.approx(10, abs=1)
    assert figures["skew_ps"] == pytest.approx(20, abs=1)


def test_larger_fall_skew_is_taken(tmp_path):
    figures = skew(tmp_path, ckn_fall="70p", ckn_rise="90p")
    assert figures["skew_rise_ps"] == pytest.approx(10, abs=1)
    assert figures["skew_fall_ps"] == pytest.approx(20, abs=1)
    assert figures["skew_ps"] == pytest.approx(20, abs=1)


def test_lagging_ckp_gives_a_negative_skew_of_the_same_size(tmp_path):
    figures = skew(tmp_path, ckp_rise="90p", ckp_fall="70p")
    assert figures["skew_rise_ps"] == pytest.approx(-20, abs=1)
    assert figures["skew_fall_ps"] == pytest.approx(-10, abs=1)
    assert figures["skew_ps"] == pytest.approx(20, abs=1)


@pytest.mark.parametrize("q_low, qb_low", [(0.06, 0.03), (0.03, 0.06)])
def test_highest_low_of_q_and_qb_is_taken(tmp_path, q_low, qb_low):
    figures = levels(tmp_path, q_low, qb_low)
    assert figures["ratio"] == pytest.approx(2, abs=0.002)
    assert figures["wrong_phases"] == 0
    assert figures["vlow_frac"] == pytest.approx(0.06 / TYPICAL.vdd, abs=0.002)
    assert figures["vhigh_frac"] == pytest.approx(1, abs=0.002)


@pytest.mark.parametrize("q_high, qb_high", [(1.0, 1.1), (1.1, 1.0)])
def test_lowest_high_of_q_and_qb_is_taken(tmp_path, q_high, qb_high):
    figures = levels(tmp_path, 0.03, 0.03, q_high, qb_high)
    assert figures["vhigh_frac"] == pytest.approx(1.0 / TYPICAL.vdd, abs=0.002)


def test_undershoot_counts_as_a_distance_from_vss(tmp_path):
    figures = levels(tmp_path, -0.08, 0.03)
    assert figures["vlow_frac"] == pytest.approx(0.08 / TYPICAL.vdd, abs=0.002)


def test_outputs_that_do_not_alternate_print_no_levels(tmp_path):
    figures = levels(tmp_path, 0.03, 0.03, qb_period="per")
    assert figures["wrong_phases"] > 0
    assert "vhigh_frac" not in figures
    assert "vlow_frac" not in figures
    for name in DIVIDED:
        assert name not in figures


def test_outputs_that_divide_by_three_print_no_ratio(tmp_path):
    figures = levels(tmp_path, 0.03, 0.03, q_period="3*per", qb_period="3*per")
    assert figures["wrong_phases"] > 0
    for name in ("vhigh_frac", "vlow_frac") + DIVIDED:
        assert name not in figures


def test_both_outputs_low_is_a_wrong_phase(tmp_path):
    figures = levels(tmp_path, 0.03, 0.03, qb_high="0.4")
    assert figures["wrong_phases"] > 0
    assert "vlow_frac" not in figures
    for name in DIVIDED:
        assert name not in figures


@pytest.mark.parametrize("q_high, qb_high", [(0.85, 0.95), (0.95, 0.85)])
def test_fmax_takes_the_lowest_high_of_q_and_qb(tmp_path, q_high, qb_high):
    figures = fmax(tmp_path, 0.03, 0.03, q_high, qb_high)
    assert figures["fmax_ghz"] == pytest.approx(SEARCH_TOP_GHZ, abs=1e-3)
    assert figures["vhigh_frac"] == pytest.approx(0.85 / TYPICAL.vdd, abs=0.002)
    assert figures["vlow_frac"] == pytest.approx(0.03 / TYPICAL.vdd, abs=0.002)


@pytest.mark.parametrize("q_low, qb_low", [(0.3, 0.2), (0.2, 0.3)])
def test_fmax_takes_the_highest_low_of_q_and_qb(tmp_path, q_low, qb_low):
    figures = fmax(tmp_path, q_low, qb_low)
    assert figures["fmax_ghz"] == pytest.approx(SEARCH_TOP_GHZ, abs=1e-3)
    assert figures["vlow_frac"] == pytest.approx(0.3 / TYPICAL.vdd, abs=0.002)
    assert figures["vhigh_frac"] == pytest.approx(1, abs=0.002)


def test_fmax_undershoot_counts_as_a_distance_from_vss(tmp_path):
    figures = fmax(tmp_path, -0.08, 0.03)
    assert figures["vlow_frac"] == pytest.approx(0.08 / TYPICAL.vdd, abs=0.002)


@pytest.mark.parametrize("q_high, qb_low, vhigh_frac, vlow_frac", [
    ("{0.651*vdd}", "0.03", 0.651, 0.03 / TYPICAL.vdd),
    ("{vdd}", "{0.349*vdd}", 1, 0.349),
])
def test_fmax_counts_levels_just_inside_the_band(tmp_path, q_high, qb_low, vhigh_frac, vlow_frac):
    figures = fmax(tmp_path, "0.03", qb_low, q_high)
    assert figures["fmax_ghz"] == pytest.approx(SEARCH_TOP_GHZ, abs=1e-3)
    assert figures["vhigh_frac"] == pytest.approx(vhigh_frac, abs=0.002)
    assert figures["vlow_frac"] == pytest.approx(vlow_frac, abs=0.002)


def test_fmax_with_both_outputs_high_prints_no_figure(tmp_path):
    figures = fmax(tmp_path, 0.03, 0.03, qb_period="per")
    assert not {"fmax_ghz", "vhigh_frac", "vlow_frac"} & set(figures)


def test_fmax_with_a_toggle_between_the_samples_prints_no_figure(tmp_path):
    figures = simulate(tmp_path, "benches/fmax_rzv_div2_1.sp", ramped_clocks() + added_toggle())
    assert not {"fmax_ghz", "vhigh_frac", "vlow_frac"} & set(figures)


@pytest.mark.parametrize("periods", [4, 6])
def test_chain_ratio_is_the_output_period_in_input_periods(tmp_path, periods):
    figures = simulate(tmp_path, "benches/chain_rzv_tspc.sp", clocks() + LOAD + divider(periods))
    assert figures["ratio"] == pytest.approx(periods, abs=0.004)


def test_chain_that_divides_by_more_than_eight_prints_no_ratio(tmp_path):
    figures = simulate(tmp_path, "benches/chain_rzv_tspc.sp", clocks() + LOAD + divider(9))
    assert "ratio" not in figures
