"""divider_block with the committed models of the row cells in zero-delay logic simulation (Icarus Verilog
without -gspecify): div4 runs at the clock over four and the counter counts its edges."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "block_logic_tb.v"
RZV_BENCH = ROOT / "tests" / "cases" / "rzv_model_tb.v"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
CYCLES = 160


def simulate(tmp_path, models=MODELS, flags=(), bench=BENCH, design=(ROOT / "block" / "divider_block.v",)):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "block.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), str(bench), *map(str, design),
                               *map(str, models)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    found = dict((name, int(value)) for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))
    assert found, run.stdout
    return found


@pytest.mark.parametrize("flags", [(), ("-gspecify",)], ids=["zero-delay", "specify"])
def test_block_divides_by_four_and_counts(tmp_path, flags):
    found = simulate(tmp_path, flags=flags)
    assert sorted(found) == ["clk_edges", "counted", "div2_edges", "div4_edges"]
    assert found["clk_edges"] == CYCLES
    assert found["div2_edges"] == CYCLES // 2
    assert found["div4_edges"] == CYCLES // 4
    assert found["counted"] == CYCLES // 4


def test_missing_model_fails_to_compile(tmp_path):
    with pytest.raises(AssertionError, match="rzv_div2_1"):
        simulate(tmp_path, models=[model for model in MODELS if model.stem != "rzv_div2_1"])


@pytest.mark.parametrize("flags", [(), ("-gspecify",)], ids=["zero-delay", "specify"])
def test_razavi_outputs_change_once_at_a_clock_edge(tmp_path, flags):
    # Q and QB are each high in every second CK-high phase: one rise and one fall in two cycles
    found = simulate(tmp_path, models=[ROOT / "verilog" / "rzv_div2_1.v"], flags=flags, bench=RZV_BENCH, design=())
    assert found == {"q_changes": CYCLES, "qb_changes": CYCLES, "both_high": 0}
