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


LATCH = (
    ".SUBCKT rzv A B Q VDD VSS\n"
    "M3 Q B VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1\n"
    "M5 Q A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1\n"
    ".ENDS\n"
)


def test_swept_device_takes_its_width_from_a_parameter():
    text = run.spice_cells([LATCH], (("rzv", "M3", "w", "w_cross"),))
    assert "XM3 Q B VSS VSS sg13_lv_nmos m=1 w={w_cross} l=130.00n" in text
    assert "XM5 Q A VDD VDD sg13_lv_pmos m=1 w=300.00n" in text


def test_device_with_no_multiplicity_is_left_out():
    swept = (("rzv", "M3", "m", "m_load"),)
    assert "XM3" not in run.spice_cells([LATCH], swept, {"m_load": "0"})
    assert "XM3 Q B VSS VSS sg13_lv_nmos m={m_load}" in run.spice_cells([LATCH], swept, {"m_load": "1"})


def test_swept_device_that_is_missing_fails():
    with pytest.raises(ValueError, match="rzv M9"):
        run.spice_cells([LATCH], (("rzv", "M9", "w", "w_cross"),))
    with pytest.raises(ValueError, match="no single"):
        run.spice_cells([LATCH], (("rzv", "M3", "ad", "area"),))


def test_device_sizes_are_read():
    assert run.device_sizes(LATCH, "M5")["w"] == "300.00n"
    with pytest.raises(ValueError):
        run.device_sizes(LATCH, "M7")


def test_grid_varies_the_last_name_fastest():
    assert run.grid(a=("1", "2"), b=("x", "y")) == (
        (("a", "1"), ("b", "x")), (("a", "1"), ("b", "y")), (("a", "2"), ("b", "x")), (("a", "2"), ("b", "y")))


def test_point_replaces_deck_parameters_and_adds_the_rest(tmp_path, monkeypatch):
    deck = tmp_path / "levels.sp"
    deck.write_text("levels title\n.param per=1n tr=50p\n.csparam per={per}\nvck ck 0 pulse(0 1 0 {tr})\n")
    monkeypatch.setattr(run, "ROOT", tmp_path)
    corner = run.Corner("typ", "tt", 1.2, 25)
    text = run.deck_text(run.Deck("levels.sp", (), ""), corner, (("per", "10n"),), {"w_cross": "840.00n"})
    lines = text.splitlines()
    assert lines[0] == "levels title"
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert ".param per=10n tr=50p" in lines
    assert ".csparam per={per}" in lines
    assert ".param w_cross=840.00n" in lines
    assert ".param per=10n" not in lines[:8]
