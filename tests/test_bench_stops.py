import importlib.util
import math
import os
import re
from pathlib import Path

import pytest

from cases.bench_runs import TYPICAL, copy_source, run, shorten, simulate_copy

ROOT = Path(__file__).resolve().parents[1]
HOLD = "benches/hold_tspc_div2_1.sp"

# short trial: 10, 31.6 and then 17.8 or 56.2 ns
HOLD_SHORT = {"hi_ns": "100", "steps": "2"}


def simulate(tmp_path, deck, cells, patch=None, settings=HOLD_SHORT):
    copy = copy_source(tmp_path, deck, patch)
    copy.write_text(shorten(copy.read_text(), settings))
    cdl = [(ROOT / "cells" / f"{cell}.cdl").read_text() for cell in cells]
    return simulate_copy(tmp_path, copy, run.spice_cells(cdl))


def test_short_hold_trial_prints_the_phase(tmp_path):
    figures, _ = simulate(tmp_path, HOLD, ["tspc_div2_1"])
    assert math.isfinite(float(figures["phase_ns"]))


@pytest.mark.parametrize(
    "patch, message",
    [
        ("hold_run_too_short.patch", "hold_tspc_div2_1 error: a sample time lies outside the run"),
        ("hold_lead_ins_alike.patch", "hold_tspc_div2_1 error: two lead-ins hold the same state"),
    ],
)
def test_hold_trial_that_was_not_measured_prints_no_phase(tmp_path, patch, message):
    figures, log = simulate(tmp_path, HOLD, ["tspc_div2_1"], patch)
    assert message in log
    assert "phase_ns" not in figures


# Razavi benches on the schematics of ckgen_1 and rzv_div2_1

RAZAVI = ["ckgen_1", "rzv_div2_1"]
DIV_RZV = "benches/div_rzv_div2_1.sp"
FMAX_RZV = "benches/fmax_rzv_div2_1.sp"
DIVIDED = ("ratio", "power_uw", "energy_fj", "ckgen_power_uw", "ckgen_energy_fj")


def test_div_rzv_prints_the_ratio(tmp_path):
    figures, _ = simulate(tmp_path, DIV_RZV, RAZAVI, settings={})
    assert float(figures["wrong_phases"]) == 0
    assert float(figures["ratio"]) == pytest.approx(2, abs=0.002)
    for name in DIVIDED:
        assert math.isfinite(float(figures[name]))


def test_div_rzv_with_a_wrong_phase_prints_no_ratio(tmp_path):
    figures, _ = simulate(tmp_path, DIV_RZV, RAZAVI, "div_rzv_wrong_phase.patch", settings={})
    assert float(figures["wrong_phases"]) == 1
    for name in DIVIDED + ("vhigh_frac", "vlow_frac"):
        assert name not in figures


def test_fmax_rzv_lower_end_prints_the_figures(tmp_path):
    figures, _ = simulate(tmp_path, FMAX_RZV, RAZAVI, settings={"steps": "0"})
    assert float(figures["fmax_ghz"]) == pytest.approx(0.5)
    assert float(figures["vhigh_frac"]) >= 0.65
    assert float(figures["vlow_frac"]) <= 0.35


@pytest.mark.parametrize(
    "patch",
    ["fmax_rzv_both_high.patch", "fmax_rzv_high_below_band.patch", "fmax_rzv_low_above_band.patch"],
)
def test_fmax_rzv_that_fails_at_the_lower_end_prints_no_figure(tmp_path, patch):
    figures, log = simulate(tmp_path, FMAX_RZV, RAZAVI, patch, settings={})
    assert "fmax_rzv_div2_1: no division at the lowest trial frequency of 0.5 GHz" in log
    for name in ("fmax_ghz", "vhigh_frac", "vlow_frac"):
        assert name not in figures


# second simulation

CONFIRM = "benches/confirm.py"

# Short trial: the typical corner only, fmax and hold where the schematic divides on both sides,
# and a slew whose ramps overrun the 50 ns half period on both sides, so that no slew run is simulated.
CONFIRM_VALUES = {"tspc_div2_1_fmax": "1.0", "tspc_div2_1_clock_slew": "40", "tspc_div2_1_hold": "20"}


def confirm_report(tmp_path, patch=None):
    copy = copy_source(tmp_path, CONFIRM, patch)
    text = copy.read_text()
    if text.count("\nCORNERS = corners()\n") != 1:
        raise ValueError(f"{CONFIRM} does not set CORNERS once")
    copy.write_text(text.replace("\nCORNERS = corners()\n", "\nCORNERS = corners()[:1]\n"))

    values = tmp_path / "values.csv"
    rows = [f"{row},{TYPICAL.name},{value},,layout" for row, value in CONFIRM_VALUES.items()]
    values.write_text("\n".join(["row,where,value,unit,netlist"] + rows) + "\n")
    netlist = tmp_path / "tspc_div2_1.spice"
    netlist.write_text(run.spice_cells([(ROOT / "cells" / "tspc_div2_1.cdl").read_text()]))

    specification = importlib.util.spec_from_file_location("confirm_copy", copy)
    confirm = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(confirm)
    report = tmp_path / "confirm.md"
    code = confirm.main(["--values", str(values), "--netlist", str(netlist), "--benches", str(ROOT / "benches"),
                         "--build", str(tmp_path / "build"), "--report", str(report)])
    assert code == 1
    return report.read_text()


def results(report):
    """The Results table as {figure: (easy outcome, hard outcome, verdict)}."""
    table = report.split("## Results", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and cells[1] == TYPICAL.name:
            rows[cells[0]] = (cells[4], cells[6], cells[7])
    return rows


def test_short_second_simulation_decides_fmax_and_hold(tmp_path):
    rows = results(confirm_report(tmp_path))
    for figure in ("fmax_ghz", "phase_ns"):
        easy, hard, verdict = rows[figure]
        assert not easy.startswith("not decided") and not hard.startswith("not decided")
        assert verdict == "not confirmed"


@pytest.mark.parametrize(
    "patch, figure, reason",
    [
        ("confirm_lead_ins_alike.patch", "phase_ns", "the lead-ins leave Q "),
        ("confirm_hold_clock_stopped.patch", "phase_ns", "3 clock cycles after settling, 4 needed"),
        ("confirm_fmax_run_too_short.patch", "fmax_ghz", "3 clock cycles after settling, 4 needed"),
        ("confirm_clock_off_vss.patch", "fmax_ghz", "a rising CLK edge starts above 10 % of the supply"),
    ],
)
def test_second_simulation_that_decides_nothing_confirms_nothing(tmp_path, patch, figure, reason):
    report = confirm_report(tmp_path, patch)
    _, hard, verdict = results(report)[figure]
    assert hard.startswith(f"not decided ({reason}")
    assert verdict == "not confirmed, a trial was not decided"
    if patch == "confirm_hold_clock_stopped.patch":
        assert "not decided, no rising CLK edge is judged after the held phase" in report


# second simulation of rzv_div2_1, on the schematics of ckgen_1 and rzv_div2_1 and the kit's inverter

# Short trial: fmax and a held phase at which the schematics divide on both sides.
RAZAVI_CONFIRM_VALUES = {"rzv_div2_1_fmax": "1.0", "rzv_div2_1_hold": "20"}


def razavi_confirm_report(tmp_path, patch=None):
    copy = copy_source(tmp_path, CONFIRM, patch)
    specification = importlib.util.spec_from_file_location("confirm_rzv_copy", copy)
    confirm = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(confirm)

    values = tmp_path / "values.csv"
    rows = [f"{row},{confirm.RAZAVI_CORNERS[key]},{RAZAVI_CONFIRM_VALUES[row]},,layout"
            for key, row in (("rzv_fmax", "rzv_div2_1_fmax"), ("rzv_hold", "rzv_div2_1_hold"))]
    values.write_text("\n".join(["row,where,value,unit,netlist"] + rows) + "\n")
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in RAZAVI:
        (netlists / f"{cell}.spice").write_text(run.spice_cells([(ROOT / "cells" / f"{cell}.cdl").read_text()]))
    stdcell = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    inverter = re.search(r"^\.subckt sg13g2_inv_1 .*?^\.ends$", (stdcell / "sg13g2_stdcell.spice").read_text(),
                         re.M | re.S | re.I)
    (netlists / "sg13g2_inv_1.spice").write_text(inverter.group(0) + "\n")

    report = tmp_path / "razavi.md"
    code = confirm.main(["--rzv-only", "--values", str(values), "--netlists", str(netlists),
                         "--benches", str(ROOT / "benches"), "--limits", str(ROOT / "signoff" / "dividers.limits.toml"),
                         "--build", str(tmp_path / "build"), "--report", str(report)])
    assert code == 1
    return report.read_text()


def razavi_results(report):
    """The results table of the rzv_div2_1 section as {figure: (outcome at the figure, second outcome, verdict)}."""
    rows = {}
    for line in report.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and cells[0] in ("fmax_ghz", "phase_ns"):
            rows[cells[0]] = (cells[4], cells[6], cells[7])
    return rows


def test_short_razavi_second_simulation_decides_fmax_and_hold(tmp_path):
    rows = razavi_results(razavi_confirm_report(tmp_path))
    assert rows["fmax_ghz"] == ("divides", "divides", "not confirmed")
    assert rows["phase_ns"] == ("divides in all 4 runs", "divides in all 4 runs", "not confirmed")


@pytest.mark.parametrize(
    "patch, figure, side, reason",
    [
        ("confirm_rzv_clock_stopped.patch", "phase_ns", 0,
         " after the held phase, 4 needed"),
        ("confirm_rzv_lead_ins_alike.patch", "phase_ns", 0, "the lead-ins leave "),
        ("confirm_rzv_fmax_run_too_short.patch", "fmax_ghz", 1,
         "3 slave storing phases end after settling, 4 needed"),
    ],
)
def test_razavi_second_simulation_that_decides_nothing_confirms_nothing(tmp_path, patch, figure, side, reason):
    report = razavi_confirm_report(tmp_path, patch)
    row = razavi_results(report)[figure]
    assert row[side].startswith("not decided (")
    assert reason in row[side]
    assert row[2] == "not confirmed, a trial was not decided"
    if patch == "confirm_rzv_clock_stopped.patch":
        assert "| not decided, 0 slave storing phases end after the held phase, 4 needed |" in report
        assert "| not decided, 1 slave storing phase ends after the held phase, 4 needed |" in report
