#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from metalgridcheck.corners import Corner, corners  # noqa: E402

BUILD = ROOT / "build" / "study"
REPORT = ROOT / "doc" / "tspc_study.md"
COMMAND = "python3 benches/study/run.py"
CELLS = ("tspc_dff_1", "tspc_div2_1")
WORKERS = 3


@dataclass(frozen=True)
class Deck:
    path: str
    figures: tuple[str, ...]
    method: str


@dataclass
class Run:
    deck: Deck
    corner: Corner
    figures: dict[str, float] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)


CORNERS = corners()

DECKS = (
    Deck(
        "benches/study/dff_sample.sp",
        ("checked_cycles", "wrong_cycles", "clk_q_rise_ps", "clk_q_fall_ps"),
        "tspc_dff_1 runs at 1 GHz with 50 ps clock ramps and an sg13g2_inv_1 load on Q, while D changes in both "
        "clock phases and also pulses without changing the sampled value. "
        "A cycle is wrong when Q just before the next rising edge differs from D at the rising edge "
        "or lies more than 10 % of the supply from a rail. "
        "The delays run from the CLK midpoint to the Q midpoint and are the largest over the cycles where Q changes.",
    ),
    Deck(
        "benches/study/div_start.sp",
        ("states", "ratio_min", "ratio_max"),
        "tspc_div2_1 starts from each of the eight combinations of n1, n2 and n3 at a rail (set by .ic), "
        "with CLK high until the first falling edge and then at 1 GHz. "
        "The ratio is the output period over the input period, taken over four output cycles after four clock cycles.",
    ),
    Deck(
        "benches/study/dff_glitch.sp",
        (
            "q_low_peak_10ps_open", "q_low_peak_10ps_inv", "q_low_peak_500ps_open", "q_low_peak_500ps_inv",
            "q_high_min_10ps_open", "q_high_min_10ps_inv", "q_high_min_500ps_open", "q_high_min_500ps_inv",
        ),
        "tspc_dff_1 runs at 250 MHz with CLK slews (20 to 80 %) of 10 ps and 0.5 ns, D held low or high, "
        "and Q open or loaded by sg13g2_inv_1. "
        "The highest Q with D low and the lowest Q with D high are taken over the five cycles after the first, "
        "as a share of the supply.",
    ),
    Deck(
        "benches/study/div_hold.sp",
        ("phase_high_ns", "phase_low_ns"),
        "tspc_div2_1 runs a lead-in at 1 GHz, holds CLK high (or low) for the trial phase and then runs six more cycles, "
        "with lead-ins of three and of four rising edges so that n3 is held both high and low. "
        "A trial passes when Q, read at the start of every rising edge and at the end of the held high phase, "
        "is within 10 % of a rail and keeps alternating. "
        "The phase is bisected on a log scale from 10 ns to 1 ms in 8 steps with the time step capped at 1 ns, "
        "and the signoff bench hold_tspc_div2_1 applies the same test to both phases at once and gives the shorter.",
    ),
    Deck(
        "benches/slew_tspc_div2_1.sp",
        ("clk_slew_ns",),
        "The signoff bench runs tspc_div2_1 at 10 MHz with linear CLK ramps. "
        "A slew passes when Q, read at the start of each rising edge over eight cycles, is within 10 % of a rail "
        "and alternates, and Q crosses mid-supply upwards once per two cycles. "
        "The slew is bisected from 0.05 to 20 ns in 12 steps.",
    ),
    Deck(
        "benches/fmax_tspc_div2_1.sp",
        ("fmax_ghz", "vhigh_frac", "vlow_frac"),
        "The signoff bench clocks tspc_div2_1 with ramps of a tenth of the period, at most 50 ps, "
        "and applies the test of the slew bench over sixteen cycles. "
        "The frequency is bisected from 0.5 to 16 GHz in 10 steps, and the levels are the lowest high and "
        "the highest low (as a distance from VSS) at the highest frequency that passed.",
    ),
    Deck(
        "benches/div_tspc_div2_1.sp",
        ("ratio", "vhigh_frac", "vlow_frac", "power_uw"),
        "The signoff bench runs tspc_div2_1 at 1 GHz. "
        "The ratio is taken over six output cycles and the levels are read at the start of each rising edge, "
        "and the power is the mean supply power of tspc_div2_1 alone over eight output cycles.",
    ),
)

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
FAILURE_WORDS = ("error", "warning", "failed", "aborted", "fatal", "too small")
DEVICE_LINE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


def spice_cells(cdl_texts):
    lines = []
    for text in cdl_texts:
        for line in text.splitlines():
            if line[:1] in ("M", "m"):
                line = "X" + line
            lines.append(line)
    return "\n".join(lines) + "\n"


def device_widths(cdl_text):
    widths = {}
    for line in cdl_text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            width = re.search(r"\bw=(\S+)", match.group(7))
            if width is None:
                raise ValueError(f"no width on device {match.group(1)}")
            widths[match.group(1)] = (match.group(6), width.group(1))
    if not widths:
        raise ValueError("no devices")
    return widths


def failures(text):
    found = []
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURE_WORDS):
            found.append(line.strip())
    return found


def parse_figures(text, expected):
    figures = {}
    errors = []
    garbled = set()
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            errors.append(f"unparsed figure line: {line.strip()}")
            garbled.add(name)
        elif name not in expected:
            errors.append(f"unexpected figure {name}")
        elif name in figures:
            errors.append(f"figure {name} printed twice")
        else:
            figures[name] = number
    for name in expected:
        if name not in figures and name not in garbled:
            errors.append(f"missing figure {name}")
    return figures, errors


def run_deck(deck, corner, cells_text, spiceinit):
    run = Run(deck, corner)
    folder = BUILD / Path(deck.path).stem / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells_text)

    title, _, body = (ROOT / deck.path).read_text().partition("\n")
    header = (
        f".lib cornerMOSlv.lib {corner.section}\n"
        f".param vdd={corner.vdd}\n"
        f".temp {corner.temp}\n"
        ".option seed=1\n"
        ".include cells.spice\n"
        ".include sg13g2_stdcell.spice\n"
    )
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=err)
    stdout = (folder / "run.log").read_text()
    stderr = (folder / "run.err").read_text()

    if result.returncode != 0:
        run.errors.append(f"ngspice exit code {result.returncode}")
    run.errors.extend(failures(stdout + "\n" + stderr))
    run.figures, figure_errors = parse_figures(stdout, deck.figures)
    run.errors.extend(figure_errors)
    return run


def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def report(runs, widths):
    lines = [
        f"This file is generated by `{COMMAND}` from the decks it names. Edit those, not this file.",
        "",
        "# TSPC schematic study",
        "",
        "The study runs ngspice on the schematics cells/tspc_dff_1.cdl and cells/tspc_div2_1.cdl with the PDK's "
        "cornerMOSlv.lib models and no parasitics. "
        "Both cells use the device widths below at l = 130 nm.",
        "",
        "| device | type | " + " | ".join(f"{cell} width" for cell in CELLS) + " |",
        "|---|---|" + "---|" * len(CELLS),
    ]
    for device, (model, _) in widths[CELLS[0]].items():
        row = [device, model] + [widths[cell][device][1] for cell in CELLS]
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Methods", ""]
    for deck in DECKS:
        lines += [f"{Path(deck.path).name}: {deck.method}", ""]

    lines += [
        "## Results",
        "",
        "| deck | figure | " + " | ".join(corner.name for corner in CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    table = {(run.deck.path, run.corner.name): run.figures for run in runs}
    for deck in DECKS:
        for name in deck.figures:
            values = [number(table[(deck.path, corner.name)][name]) for corner in CORNERS]
            lines.append(f"| {Path(deck.path).stem} | {name} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("run.py: PDK_ROOT is not set", file=sys.stderr)
        return 2
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        print(f"run.py: missing {spiceinit}", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("run.py: ngspice is not on PATH", file=sys.stderr)
        return 2

    cdl = {}
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.cdl"
        if not path.is_file():
            print(f"run.py: missing {path}", file=sys.stderr)
            return 2
        cdl[cell] = path.read_text()
    widths = {cell: device_widths(text) for cell, text in cdl.items()}
    if len({tuple(devices) for devices in widths.values()}) != 1:
        print("run.py: the cells do not hold the same devices", file=sys.stderr)
        return 2
    cells_text = spice_cells(cdl.values())

    jobs = [(deck, corner) for deck in DECKS for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: run_deck(*job, cells_text, spiceinit), jobs))

    failed = [run for run in runs if run.errors]
    for run in failed:
        for error in run.errors:
            print(f"run.py: {run.deck.path} at {run.corner.name}: {error}", file=sys.stderr)
    if failed:
        return 1

    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text(report(runs, widths))
    for run in runs:
        values = ", ".join(f"{name} = {number(value)}" for name, value in run.figures.items())
        print(f"{Path(run.deck.path).stem} {run.corner.name}: {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
