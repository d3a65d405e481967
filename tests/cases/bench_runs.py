import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUGS = Path(__file__).resolve().parent / "bench_bugs"
sys.path.insert(0, str(ROOT / "benches" / "study"))
import run  # noqa: E402

TYPICAL = run.CORNERS[0]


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
    # the second simulation reads its capacitance section from a module beside it
    if path == "benches/confirm.py":
        shutil.copy(ROOT / "benches" / "confirm_pex.py", copy.parent / "confirm_pex.py")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-i", str(BUGS / patch)],
                       cwd=tmp_path, check=True)
    return copy


def simulate_copy(tmp_path, copy, cells):
    """Run a bench copy at the typical corner on the given subcircuits; its figures and its output."""
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "cells.spice").write_text(cells)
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
