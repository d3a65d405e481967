#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from metalgridcheck.corners import Corner, corners  # noqa: E402

COMMAND = "python3 benches/confirm.py"
VALUES = ROOT / "build" / "signoff" / "dividers" / "spec" / "values.csv"
NETLIST = ROOT / "build" / "signoff" / "dividers" / "netlists" / "tspc_div2_1.spice"
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "confirm"
REPORT = ROOT / "doc" / "confirm.md"

CELL = "tspc_div2_1"
PINS = ("CLK", "Q", "VDD", "VSS")
WORKERS = 3
MARGIN = 1.25
RAIL = 0.1
MIN_CYCLES = 4
FAILURE_WORDS = ("error", "warning", "failed", "aborted", "fatal", "too small")
WAVE_HEADER = ["time", "v(clk)", "v(q)"]
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}

# fmax trials
FMAX_T0 = 0.2e-9
FMAX_SETTLE = 8
FMAX_CYCLES = 16

# slew trials
SLEW_T0 = 1e-9
SLEW_SETTLE = 3
SLEW_CYCLES = 8
SLEW_TMAX = 20e-12

# hold trials
HOLD_PERIOD = 1e-9
HOLD_RAMP = 50e-12
HOLD_T0 = 2e-9
HOLD_LEADS = (5, 6)
HOLD_POST = 8
HOLD_TMAX = 1e-9


@dataclass(frozen=True)
class Figure:
    key: str
    name: str
    row: str
    deck: str
    unit: str


@dataclass(frozen=True)
class Judgement:
    divides: bool | None
    reason: str


@dataclass(frozen=True)
class SearchRange:
    low: float
    high: float
    steps: int
    log_scale: bool

    def top(self):
        share = 1 - 2.0 ** -self.steps
        if self.log_scale:
            return self.low * (self.high / self.low) ** share
        return self.low + (self.high - self.low) * share

    def reached(self, value):
        return value >= self.top() * (1 - 1e-9)


@dataclass(frozen=True)
class Run:
    figure: Figure
    corner: Corner
    side: str
    value: float
    source: str = ""
    tstop: float = 0.0
    tmax: float = 0.0
    settle: float = 0.0
    held: str = ""
    lead: int = 0
    held_sample: float = 0.0
    held_end: float = 0.0
    blocked: str = ""

    def folder(self, build):
        name = self.side if not self.held else f"{self.side}_{self.held}_lead{self.lead}"
        return build / self.figure.key / self.corner.name / name


@dataclass
class Outcome:
    run: Run
    judgement: Judgement | None = None
    errors: list[str] = field(default_factory=list)
    q_held: str = ""
    q_end: float | None = None


@dataclass(frozen=True)
class Inputs:
    values: dict
    ranges: dict
    slew_period: float
    netlist: Path
    models: Path
    stdcell: Path
    spiceinit: Path


class InputError(Exception):
    pass


CORNERS = corners()

FIGURES = (
    Figure("fmax", "fmax_ghz", "tspc_div2_1_fmax", "fmax_tspc_div2_1.sp", "GHz"),
    Figure("slew", "clk_slew_ns", "tspc_div2_1_clock_slew", "slew_tspc_div2_1.sp", "ns"),
    Figure("hold", "phase_ns", "tspc_div2_1_hold", "hold_tspc_div2_1.sp", "ns"),
)


def rising_crossings(times, values, level, start):
    crossings = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            if moment > start:
                crossings.append(moment)
    return crossings


def level_fault(levels):
    for level in levels:
        if RAIL < level < 1 - RAIL:
            return f"Q is at {level:.3f} of the supply before a rising CLK edge"
    for first, second in zip(levels, levels[1:]):
        if (first > 0.5) == (second > 0.5):
            return f"Q stays {'high' if first > 0.5 else 'low'} over two rising CLK edges"
    return ""


def judge(times, clk, q, supply, settle, held_end=None):
    if not len(times) == len(clk) == len(q):
        raise ValueError("time, CLK and Q differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time runs backwards")

    # A run too short to judge, or a clock that does not start its edges at VSS, decides nothing
    # (divides None), because a failure there on the hard side would confirm the figure.
    middle = supply / 2
    clk_edges = rising_crossings(times, clk, middle, settle)
    cycles = len(clk_edges) - 1
    if cycles < MIN_CYCLES:
        return Judgement(None, f"{max(cycles, 0)} clock cycles after settling, {MIN_CYCLES} needed")
    floor_rises = rising_crossings(times, clk, RAIL * supply, -math.inf)
    starts = [max((moment for moment in floor_rises if moment <= edge), default=None) for edge in clk_edges]
    if None in starts:
        return Judgement(None, f"a rising CLK edge starts above {RAIL * 100:.0f} % of the supply")

    # one Q rise in every second clock cycle
    q_edges = [moment for moment in rising_crossings(times, q, middle, settle) if clk_edges[0] < moment <= clk_edges[-1]]
    counts = [sum(1 for moment in q_edges if start < moment <= end) for start, end in zip(clk_edges, clk_edges[1:])]
    if max(counts) > 1:
        return Judgement(False, f"Q rises {max(counts)} times in one clock cycle")
    for first, second in zip(counts, counts[1:]):
        if first + second == 2:
            return Judgement(False, "Q rises in two clock cycles in a row")
        if first + second == 0:
            return Judgement(False, "Q does not rise in two clock cycles in a row")

    # full swing between Q rises
    for start, end in zip(q_edges, q_edges[1:]):
        levels = [level for moment, level in zip(times, q) if start <= moment <= end]
        if max(levels) < supply - RAIL * supply:
            return Judgement(False, f"Q peaks at {max(levels) / supply:.3f} of the supply between two rises")
        if min(levels) > RAIL * supply:
            return Judgement(False, f"Q falls only to {min(levels) / supply:.3f} of the supply between two rises")

    # Q railed and alternating where each rising CLK edge leaves VSS
    samples = [level_at(times, q, moment) / supply for moment in starts]
    fault = level_fault(samples)
    if fault:
        return Judgement(False, fault)

    # held phase
    if held_end is not None:
        level = level_at(times, q, held_end) / supply
        if RAIL < level < 1 - RAIL:
            return Judgement(False, f"Q is at {level:.3f} of the supply at the end of the held phase")
        following = [sample for moment, sample in zip(starts, samples) if moment >= held_end]
        if not following:
            return Judgement(None, "no rising CLK edge is judged after the held phase")
        if (level > 0.5) != (following[0] > 0.5):
            return Judgement(False, "Q changes state between the end of the held phase and the next rising CLK edge")
    return Judgement(True, f"divides over {cycles} clock cycles")


def confirmed(easy_divides, hard_divides):
    return easy_divides and not hard_divides


def level_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError(f"{moment:.6g} s lies after the end of the run")


def read_wave(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != WAVE_HEADER:
        raise ValueError(f"{path.name} does not start with the columns {' '.join(WAVE_HEADER)}")
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{path.name} line {number} holds {len(words)} numbers, 3 expected")
        for column, word in zip(columns, words):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path.name} line {number} holds {word}")
            column.append(value)
    if len(columns[0]) < 2:
        raise ValueError(f"{path.name} holds fewer than two time points")
    return columns


def read_values(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            columns = reader.fieldnames or []
            rows = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"cannot read {path}: {error}") from error
    missing = [name for name in ("row", "where", "value", "unit", "netlist") if name not in columns]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)}")

    values = {}
    for figure in FIGURES:
        for corner in CORNERS:
            found = [row for row in rows if row["row"] == figure.row and row["where"] == corner.name]
            if not found:
                raise InputError(f"{path} has no row {figure.row} at {corner.name}")
            if len(found) > 1:
                raise InputError(f"{path} has {len(found)} rows {figure.row} at {corner.name}")
            text = found[0]["value"]
            try:
                value = float(text)
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise InputError(f"{path} row {figure.row} at {corner.name} holds the value {text!r}")
            if found[0]["netlist"] != "layout":
                raise InputError(
                    f"{path} row {figure.row} at {corner.name} comes from the {found[0]['netlist']!r} netlist, "
                    "not from the layout"
                )
            values[(figure.key, corner.name)] = value
    return values


def read_range(path):
    if not path.is_file():
        raise InputError(f"missing bench deck {path}")
    text = path.read_text()
    low = re.search(r"^let lo_\w+ = (\S+)$", text, re.M)
    high = re.search(r"^let hi_\w+ = (\S+)$", text, re.M)
    steps = re.search(r"^let steps = (\d+)$", text, re.M)
    if not (low and high and steps):
        raise InputError(f"{path} does not state its search range (lo_, hi_ and steps)")
    if re.search(r"sqrt\(lo_\w+\*hi_\w+\)", text):
        log_scale = True
    elif re.search(r"\(lo_\w+ \+ hi_\w+\)/2", text):
        log_scale = False
    else:
        raise InputError(f"{path} bisects neither linearly nor on a log scale")
    try:
        return SearchRange(float(low.group(1)), float(high.group(1)), int(steps.group(1)), log_scale)
    except ValueError as error:
        raise InputError(f"{path} states an unreadable search range: {error}") from error


def read_period(path):
    if not path.is_file():
        raise InputError(f"missing bench deck {path}")
    found = re.findall(r"^\.param\b.*?\bper=(\S+)", path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise InputError(f"{path} states its clock period (.param per=) {len(found)} times, once expected")
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg]?)s?", found[0].lower())
    if match is None:
        raise InputError(f"{path} states an unreadable clock period {found[0]!r}")
    period = float(match.group(1)) * SCALES[match.group(2)]
    if period <= 0:
        raise InputError(f"{path} states the clock period {found[0]!r}")
    return period


def read_netlist(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", path.read_text(), re.M | re.I)
    if header is None:
        raise InputError(f"{path} holds no subcircuit {CELL}")
    pins = tuple(pin.upper() for pin in header.group(1).split())
    if pins != PINS:
        raise InputError(f"{path} gives {CELL} the pins {' '.join(pins)}, {' '.join(PINS)} expected")
    return path


def read_inputs(arguments):
    values = read_values(arguments.values)
    ranges = {figure.key: read_range(arguments.benches / figure.deck) for figure in FIGURES}
    slew_period = read_period(arguments.benches / FIGURES[1].deck)
    netlist = read_netlist(arguments.netlist)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    stdcell = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (models, stdcell, spiceinit):
        if not path.is_file():
            raise InputError(f"missing kit file {path}")
    models_text = models.read_text()
    for corner in CORNERS:
        if not re.search(rf"^\.lib\s+{corner.section}\s*$", models_text, re.M | re.I):
            raise InputError(f"{models} has no section {corner.section}")
    if not re.search(r"^\.subckt\s+sg13g2_inv_1\s", stdcell.read_text(), re.M | re.I):
        raise InputError(f"{stdcell} holds no subcircuit sg13g2_inv_1")

    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")
    return Inputs(values, ranges, slew_period, netlist, models, stdcell, spiceinit)


def spice(number):
    return f"{number:.12g}"


def fmax_run(corner, side, ghz):
    period = 1e-9 / ghz
    ramp = min(50e-12, period / 10)
    source = f"pulse(0 {corner.vdd} {spice(FMAX_T0)} {spice(ramp)} {spice(ramp)} {spice(period / 2 - ramp)} {spice(period)})"
    return Run(
        FIGURES[0], corner, side, ghz, source,
        tstop=FMAX_T0 + (FMAX_SETTLE + FMAX_CYCLES + 0.5) * period,
        tmax=period / 50,
        settle=FMAX_T0 + (FMAX_SETTLE - 0.5) * period,
    )


def slew_run(corner, side, ns, period):
    ramp = ns * 1e-9 / 0.6
    if ramp > period / 2:
        blocked = (
            f"a {ns:.4g} ns slew needs {ramp * 1e9:.4g} ns ramps, longer than the "
            f"{period / 2 * 1e9:.4g} ns half period at {1e-6 / period:.4g} MHz"
        )
        return Run(FIGURES[1], corner, side, ns, blocked=blocked)
    source = (
        f"pulse(0 {corner.vdd} {spice(SLEW_T0)} {spice(ramp)} {spice(ramp)} "
        f"{spice(period / 2 - ramp)} {spice(period)})"
    )
    return Run(
        FIGURES[1], corner, side, ns, source,
        tstop=SLEW_T0 + (SLEW_SETTLE + SLEW_CYCLES + 0.5) * period,
        tmax=SLEW_TMAX,
        settle=SLEW_T0 + (SLEW_SETTLE - 0.5) * period,
    )


def hold_run(corner, side, ns, held, lead):
    normal = HOLD_PERIOD / 2 - HOLD_RAMP
    phase = ns * 1e-9
    cycles = [(normal, normal)] * (lead - 1)
    cycles.append((phase, normal) if held == "high" else (normal, phase))
    cycles += [(normal, normal)] * HOLD_POST

    points = [(0.0, 0.0)]
    moment = HOLD_T0
    for high, low in cycles:
        points += [
            (moment, 0.0),
            (moment + HOLD_RAMP, corner.vdd),
            (moment + HOLD_RAMP + high, corner.vdd),
            (moment + 2 * HOLD_RAMP + high, 0.0),
        ]
        moment += 2 * HOLD_RAMP + high + low
    source = "pwl(" + " ".join(f"{spice(time)} {spice(level)}" for time, level in points) + ")"
    last_lead = HOLD_T0 + (lead - 1) * HOLD_PERIOD
    held_start = last_lead + HOLD_RAMP if held == "high" else last_lead + HOLD_PERIOD / 2 + HOLD_RAMP
    return Run(
        FIGURES[2], corner, side, ns, source,
        tstop=moment,
        tmax=HOLD_TMAX,
        settle=HOLD_T0 + HOLD_PERIOD / 2,
        held=held,
        lead=lead,
        held_sample=last_lead + HOLD_PERIOD / 2,
        held_end=held_start + phase,
    )


def plan(values, slew_period):
    runs = []
    for corner in CORNERS:
        for side, factor in (("easy", 1 / MARGIN), ("hard", MARGIN)):
            runs.append(fmax_run(corner, side, values[("fmax", corner.name)] * factor))
            runs.append(slew_run(corner, side, values[("slew", corner.name)] * factor, slew_period))
            for held in ("high", "low"):
                for lead in HOLD_LEADS:
                    runs.append(hold_run(corner, side, values[("hold", corner.name)] * factor, held, lead))
    return runs


def deck(run, inputs):
    return "\n".join([
        f"confirm {run.figure.key} {run.side} trial of {CELL} at {run.corner.name}",
        f".lib {inputs.models} {run.corner.section}",
        f".include {inputs.netlist}",
        f".include {inputs.stdcell}",
        f".temp {run.corner.temp}",
        ".option seed=1",
        "",
        f"vdd vdd 0 {run.corner.vdd}",
        "vss vss 0 0",
        f"vclk clk 0 {run.source}",
        "",
        f"xdut clk q vdd vss {CELL}",
        "xload qb q vdd vss sg13g2_inv_1",
        "",
        f".tran 1p {spice(run.tstop)} 0 {spice(run.tmax)}",
        "",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wave.txt v(clk) v(q)",
        ".endc",
        ".end",
        "",
    ])


def failures(text):
    return [line.strip() for line in text.splitlines() if any(word in line.lower() for word in FAILURE_WORDS)]


def simulate(run, inputs, build):
    outcome = Outcome(run)
    folder = run.folder(build)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(inputs.spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(run, inputs))

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=err)
    if result.returncode != 0:
        outcome.errors.append(f"ngspice exit code {result.returncode}")
    outcome.errors += failures((folder / "run.log").read_text() + "\n" + (folder / "run.err").read_text())
    if outcome.errors:
        return outcome

    try:
        times, clk, q = read_wave(folder / "wave.txt")
        outcome.judgement = judge(times, clk, q, run.corner.vdd, run.settle, run.held_end if run.held else None)
        if run.held:
            level = level_at(times, q, run.held_sample) / run.corner.vdd
            outcome.q_held = "high" if level >= 1 - RAIL else "low" if level <= RAIL else f"{level:.2f} of the supply"
            outcome.q_end = level_at(times, q, run.held_end) / run.corner.vdd
    except (OSError, ValueError) as error:
        outcome.judgement = None
        outcome.errors.append(f"waveform not read: {error}")
    return outcome


def execute(runs, inputs, build):
    outcomes = {run: Outcome(run) for run in runs if run.blocked}
    live = sorted((run for run in runs if not run.blocked), key=lambda run: run.tstop / run.tmax, reverse=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        for outcome in pool.map(lambda run: simulate(run, inputs, build), live):
            outcomes[outcome.run] = outcome
    return [outcomes[run] for run in runs]


def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def held_name(outcome):
    return f"CLK held {outcome.run.held}, Q {outcome.q_held}"


def lead_fault(outcomes):
    for held in ("high", "low"):
        states = [outcome.q_held for outcome in outcomes if outcome.run.held == held]
        if states and set(states) != {"high", "low"}:
            return f"the lead-ins leave Q {' and '.join(states)} with CLK held {held}"
    return ""


def side_result(outcomes):
    blocked = [outcome for outcome in outcomes if outcome.run.blocked]
    broken = [outcome for outcome in outcomes if outcome.errors]
    if blocked:
        return None, "not applied"
    if broken:
        return None, "run failed"
    undecided = [outcome for outcome in outcomes if outcome.judgement.divides is None]
    if undecided:
        return None, f"not decided ({undecided[0].judgement.reason})"
    fault = lead_fault(outcomes)
    if fault:
        return None, f"not decided ({fault})"
    failing = [outcome for outcome in outcomes if not outcome.judgement.divides]
    if len(outcomes) == 1:
        judgement = outcomes[0].judgement
        return judgement.divides, "divides" if judgement.divides else f"fails ({judgement.reason})"
    if not failing:
        return True, f"divides in all {len(outcomes)} runs"
    return False, "fails with " + " and with ".join(held_name(outcome) for outcome in failing)


def decide(outcomes, inputs):
    rows = []
    for figure in FIGURES:
        for corner in CORNERS:
            chosen = [outcome for outcome in outcomes if outcome.run.figure == figure and outcome.run.corner == corner]
            easy = [outcome for outcome in chosen if outcome.run.side == "easy"]
            hard = [outcome for outcome in chosen if outcome.run.side == "hard"]
            easy_divides, easy_text = side_result(easy)
            hard_divides, hard_text = side_result(hard)
            search = inputs.ranges[figure.key]
            value = inputs.values[(figure.key, corner.name)]
            bound = search.reached(value)

            decided = easy_divides is not None and hard_divides is not None
            agreed = decided and confirmed(easy_divides, hard_divides)
            if agreed:
                verdict = "confirmed"
            elif decided:
                verdict = "not confirmed"
            else:
                verdict = "not confirmed, a trial was not decided"
            if bound:
                verdict += f", at the end of the search range ({number(search.high)} {figure.unit})"
            rows.append({
                "figure": figure,
                "corner": corner,
                "value": value,
                "bound": bound,
                "search": search,
                "easy": (easy[0].run.value, easy_text),
                "hard": (hard[0].run.value, hard_text),
                "hard_divides": hard_divides,
                "blocked": "; ".join(outcome.run.blocked for outcome in chosen if outcome.run.blocked),
                "confirmed": agreed,
                "verdict": verdict,
            })
    return rows


def report(rows, outcomes, values_path, slew_period):
    lines = [
        f"This file is generated by `{COMMAND}` from {relative(values_path)} and the simulations it runs. "
        "Edit benches/confirm.py, not this file.",
        "",
        "# Second simulation of the tspc_div2_1 search figures",
        "",
        f"The signoff benches find fmax_ghz, clk_slew_ns and phase_ns of {CELL} by bisection inside ngspice. "
        f"This check reads the figures from the signoff run's values.csv and runs plain ngspice transients on the "
        f"extracted netlist at each figure divided by {MARGIN} (the easy side) and multiplied by {MARGIN} (the hard side), "
        "with the cornerMOSlv.lib models of each corner. "
        "Q is loaded by the kit's schematic sg13g2_inv_1 from sg13g2_stdcell.spice, "
        "where the signoff benches use the extracted one. "
        "ngspice writes v(clk) and v(q), and Python judges the waveform without the benches' control blocks. "
        f"After the settling time, Q must cross mid-supply upwards in every second clock cycle and in no other, "
        f"and between two such crossings it must come within {RAIL * 100:.0f} % of each rail. "
        f"Q is also read where each rising CLK edge leaves VSS, that is where CLK rises through "
        f"{RAIL * 100:.0f} % of the supply. "
        f"Every reading must lie within {RAIL * 100:.0f} % of a rail, and successive readings must alternate "
        "between high and low. "
        "The signoff benches apply the same band and alternation to Q read at the start of each rising ramp. "
        "A figure is confirmed when the cell divides on the easy side and does not divide on the hard side. "
        f"A run with fewer than {MIN_CYCLES} clock cycles after the settling time, with a rising CLK edge that "
        f"starts above {RAIL * 100:.0f} % of the supply, or with no rising CLK edge after the held phase decides "
        "nothing, and a figure with such a run is not confirmed.",
        "",
        f"The fmax trials clock the cell with ramps of a tenth of the period (at most 50 ps) and judge "
        f"{FMAX_CYCLES} cycles after {FMAX_SETTLE}. "
        f"The slew trials use the clock period of {FIGURES[1].deck} ({slew_period * 1e9:.4g} ns, "
        f"{1e-6 / slew_period:.4g} MHz) with linear ramps of the slew over 0.6 and judge "
        f"{SLEW_CYCLES} cycles after {SLEW_SETTLE}. "
        f"The hold trials run a lead-in at {1e-9 / HOLD_PERIOD:.4g} GHz with {HOLD_RAMP * 1e12:.4g} ps ramps, "
        f"hold CLK high or low for the trial phase and then run {HOLD_POST} more cycles, with the time step capped "
        f"at {HOLD_TMAX * 1e9:.4g} ns. "
        f"Lead-ins of {HOLD_LEADS[0]} and of {HOLD_LEADS[1]} rising edges are run apart, so that each phase is held "
        "with Q high and with Q low. "
        "Q is read half a clock period after the last lead-in edge starts. For each held level it must lie within "
        f"{RAIL * 100:.0f} % of the supply rail in one of the two runs and within {RAIL * 100:.0f} % of VSS in the "
        "other, or else the side decides nothing. "
        "The hold figure is the shortest of these phases, so on the easy side all four runs must divide "
        "and on the hard side at least one must fail. "
        "Each hold run also reads Q at the end of the held phase, as a share of the supply. "
        f"This level must lie within {RAIL * 100:.0f} % of a rail and show the state that Q has "
        "at the next rising CLK edge, as in the hold bench. "
        "With CLK held low, the held phase ends where the next rising edge starts, so this level "
        "is checked as one of the readings before a rising edge as well.",
        "",
        "## Results",
        "",
        "| figure | corner | signoff | easy trial | easy outcome | hard trial | hard outcome | verdict |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        unit = row["figure"].unit
        lines.append(
            f"| {row['figure'].name} | {row['corner'].name} | {number(row['value'])} {unit} | "
            f"{number(row['easy'][0])} {unit} | {row['easy'][1]} | "
            f"{number(row['hard'][0])} {unit} | {row['hard'][1]} | {row['verdict']} |"
        )

    bounds = [row for row in rows if row["bound"]]
    if bounds:
        lines += ["", "## Bounds", ""]
        for row in bounds:
            search = row["search"]
            unit = row["figure"].unit
            text = (
                f"{row['figure'].name} at {row['corner'].name} ({number(row['value'])} {unit}) is the value that "
                f"the bench returns when every trial of its search from {number(search.low)} to "
                f"{number(search.high)} {unit} passes, so it is a bound that the cell reaches and not a limit. "
            )
            if row["blocked"]:
                text += f"The hard-side trial was not applied because {row['blocked']}, so the limit is not known."
            elif row["hard_divides"]:
                text += f"The cell still divides at the hard-side trial of {number(row['hard'][0])} {unit}."
            elif row["hard_divides"] is None:
                text += "The hard-side trial was not decided, so the limit is not known."
            else:
                text += f"The hard-side trial fails, so the limit lies below {number(row['hard'][0])} {unit}."
            lines.append(text)
            lines.append("")
        lines.pop()

    lines += [
        "",
        "## Runs",
        "",
        "Each run is kept in build/confirm/FIGURE/CORNER/SIDE (with the held level and lead-in for the hold runs).",
        "",
        "| figure | corner | side | trial | CLK held | Q held | Q at the end of the held phase | outcome |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        run = outcome.run
        if run.blocked:
            text = f"not applied, {run.blocked}"
        elif outcome.errors:
            text = "run failed: " + "; ".join(outcome.errors)
        elif outcome.judgement.divides is None:
            text = f"not decided, {outcome.judgement.reason}"
        else:
            text = outcome.judgement.reason if outcome.judgement.divides else f"fails, {outcome.judgement.reason}"
        end = "-" if outcome.q_end is None else f"{outcome.q_end:.3f}".replace("-0.000", "0.000")
        lines.append(
            f"| {run.figure.name} | {run.corner.name} | {run.side} | {number(run.value)} {run.figure.unit} | "
            f"{run.held or '-'} | {outcome.q_held or '-'} | {end} | {text} |"
        )
    return "\n".join(lines) + "\n"


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"confirm the searched figures of {CELL} by a second simulation")
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--benches", type=Path, default=BENCHES)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)

    try:
        inputs = read_inputs(arguments)
    except InputError as error:
        print(f"confirm.py: {error}", file=sys.stderr)
        return 2

    runs = plan(inputs.values, inputs.slew_period)
    outcomes = execute(runs, inputs, arguments.build)
    rows = decide(outcomes, inputs)

    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report(rows, outcomes, arguments.values, inputs.slew_period))
    for row in rows:
        print(
            f"{row['figure'].name} {row['corner'].name}: signoff {number(row['value'])}, "
            f"easy {number(row['easy'][0])} {row['easy'][1]}, hard {number(row['hard'][0])} {row['hard'][1]}: "
            f"{row['verdict']}"
        )
    for outcome in outcomes:
        for error in outcome.errors:
            print(f"confirm.py: {outcome.run.folder(arguments.build)}: {error}", file=sys.stderr)
    refused = [row for row in rows if not row["confirmed"]]
    for row in refused:
        print(f"confirm.py: {row['figure'].name} at {row['corner'].name}: {row['verdict']}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
