"""The load rows of rzv_div2_1 run at the max_capacitance of the committed Liberty."""
import math
import tomllib
from pathlib import Path

import pytest

from char import confirm
from char.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
ROWS = ("rzv_div2_1_load_ratio", "rzv_div2_1_load_high", "rzv_div2_1_load_low")
SUFFIXES = {"f": 1e-15, "p": 1e-12}


def farads(text):
    """A capacitance as ngspice reads it, 4f or 0."""
    scale = SUFFIXES.get(text[-1:], 1)
    return float(text[:-1] if text[-1:] in SUFFIXES else text) * scale


def load_rows():
    rows = tomllib.loads((ROOT / "signoff" / "benches.toml").read_text())["spec"]
    return {row["name"]: row for row in rows if row["name"] in ROWS}


def max_capacitance(corner, pin):
    library = confirm.read_library(ROOT / "lib" / f"dividers_{corner}.lib")
    return library.number(library.pin(library.cell("rzv_div2_1"), pin), "max_capacitance") * library.capacitance


def test_farads_reads_the_suffixes():
    assert farads("4f") == pytest.approx(4e-15)
    assert farads("0.1p") == pytest.approx(1e-13)
    assert farads("0") == 0
    with pytest.raises(ValueError):
        farads("4x")


def test_every_load_row_is_written():
    assert sorted(load_rows()) == sorted(ROWS)


@pytest.mark.parametrize("name", ROWS)
def test_rows_load_either_output_and_both(name):
    at = load_rows()[name]["at"]
    assert sorted(at) == ["cq", "cqb"]
    assert at["cq"] == at["cqb"]
    assert len(at["cq"]) == 2 and farads(at["cq"][0]) == 0 < farads(at["cq"][1])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ("Q", "QB"))
@pytest.mark.parametrize("name", ROWS)
def test_row_load_is_the_liberty_max_capacitance(name, corner, pin):
    load = farads(load_rows()[name]["at"]["cqb"][1])
    assert math.isclose(load, max_capacitance(corner, pin), rel_tol=1e-6)


def test_function_load_is_the_rows_load():
    load = farads(load_rows()[ROWS[0]]["at"]["cqb"][1])
    assert math.isclose(CELLS["rzv_div2_1"].function_load, load, rel_tol=1e-6)
    assert math.isclose(confirm.CELLS["rzv_div2_1"].function_load, load, rel_tol=1e-6)
