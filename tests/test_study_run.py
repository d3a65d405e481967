import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))
import run  # noqa: E402


def test_figures_are_read():
    text = "Circuit: x\nratio = 2.000000e+00\npower_uw = 9.843626e+00\nNote: done\n"
    figures, errors = run.parse_figures(text, ("ratio", "power_uw"))
    assert errors == []
    assert figures == {"ratio": 2.0, "power_uw": 9.843626}


def test_missing_figure_fails():
    figures, errors = run.parse_figures("ratio = 2\n", ("ratio", "power_uw"))
    assert errors == ["missing figure power_uw"]


@pytest.mark.parametrize("value", ["nan", "inf", "2.0e+00 V", ""])
def test_garbled_figure_fails(value):
    figures, errors = run.parse_figures(f"ratio = {value}\n", ("ratio",))
    assert figures == {}
    assert errors == [f"unparsed figure line: ratio = {value}".strip()]


def test_repeated_and_unexpected_figures_fail():
    text = "ratio = 2\nratio = 1\nspare = 3\n"
    figures, errors = run.parse_figures(text, ("ratio",))
    assert errors == ["figure ratio printed twice", "unexpected figure spare"]


def test_ngspice_failures_are_found():
    log = (
        "No. of Data Rows : 10\n meas tran x when v(q)=0.6 rise=1 failed!\nError: no such vector\n"
        "Warning from checkvalid: vector mode is not available or has zero length.\n"
    )
    assert len(run.failures(log)) == 3
    assert run.failures("Doing analysis at TEMP = 25.000000\nratio = 2\n") == []


def test_cdl_devices_become_subcircuit_calls():
    cdl = ".SUBCKT a D Q VDD VSS\n*.PININFO D:I\nMN1 Q D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1\n.ENDS\n"
    text = run.spice_cells([cdl])
    assert "XMN1 Q D VSS VSS sg13_lv_nmos" in text
    assert "*.PININFO D:I" in text
    assert run.device_widths(cdl) == {"MN1": ("sg13_lv_nmos", "300.00n")}


def test_cdl_without_devices_fails():
    with pytest.raises(ValueError):
        run.device_widths(".SUBCKT a D Q VDD VSS\n.ENDS\n")
