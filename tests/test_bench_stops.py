import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUGS = Path(__file__).resolve().parent / "cases" / "bench_bugs"
sys.path.insert(0, str(ROOT / "benches" / "study"))
import run  # noqa: E402

TYPICAL = run.CORNERS[0]
HOLD = "benches/hold_tspc_div2_1.sp"

# short trial: 10, 31.6 and then 17.8 or 56.2 ns
HOLD_SHORT = {"hi_ns": "100", "steps": "2"}


def shorten(text, settings):
    for name, value in settings.items():
        text, count = re.subn(rf"^let {name} = \S+$", f"let {name} = {value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"the deck sets {name} {count} times, once expected")
    return text


def copy_source(tmp_path, path, patch):
    copy = tmp_path / path
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / path, copy)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-i", str(BUGS / patch)],
                       cwd=tmp_path, check=True)
    return copy


def simulate(tmp_path, deck, cells, patch=None, settings=HOLD_SHORT):
    copy = copy_source(tmp_path, deck, patch)
    copy.write_text(shorten(copy.read_text(), settings))

    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    cdl = [(ROOT / "cells" / f"{cell}.cdl").read_text() for cell in cells]
    (tmp_path / "cells.spice").write_text(run.spice_cells(cdl))
    (tmp_path / "run.sp").write_text(run.deck_text(run.Deck(str(copy), (), ""), TYPICAL, (), {}))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr

    # every line that looks like a figure counts, a garbled one too
    figures = {}
    for line in result.stdout.splitlines():
        match = run.FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures, result.stdout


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
