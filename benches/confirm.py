#!/usr/bin/env python3
import argparse
import ast
import bisect
import csv
import math
import operator
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from metalgridcheck.corners import Corner, corners  # noqa: E402

import confirm_pex  # noqa: E402

COMMAND = "python3 benches/confirm.py"
VALUES = ROOT / "build" / "signoff" / "dividers" / "spec" / "values.csv"
NETLIST = ROOT / "build" / "signoff" / "dividers" / "netlists" / "tspc_div2_1.spice"
LOAD_NETLIST = ROOT / "build" / "signoff" / "dividers" / "netlists" / "sg13g2_inv_1.spice"
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "confirm"
REPORT = ROOT / "doc" / "confirm.md"
POWER_REPORT = ROOT / "build" / "power-hand" / "power.md"
NETLISTS = ROOT / "build" / "signoff" / "dividers" / "netlists"
LIMITS = ROOT / "signoff" / "dividers.limits.toml"
RAZAVI_REPORT = ROOT / "build" / "confirm-rzv" / "razavi.md"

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
# CLK low raised to the highest stated low of rzv_div2_1 (its levels setting), which clocks tspc_div2_1
# in the chain; hold_tspc_div2_1 holds this level too
HOLD_RAISED_LOW = 0.07
HELD_LEVELS = ("high", "low", "raised")
HELD_TEXT = {"high": "high", "low": "low", "raised": f"low at {HOLD_RAISED_LOW:g} of the supply"}

# rzv_div2_1 driven by ckgen_1
RAZAVI = "rzv_div2_1"
RAZAVI_PINS = {
    "ckgen_1": ("CK", "CKP", "CKN", "VDD", "VSS"),
    "rzv_div2_1": ("CK", "CKB", "Q", "QB", "VDD", "VSS"),
    "sg13g2_inv_1": ("Y", "A", "VDD", "VSS"),
}
RAZAVI_WAVE = ["time", "v(ck)", "v(ckn)", "v(q)", "v(qb)"]
SAMPLE_LEVEL = 0.1
MIN_SAMPLES = 4

# rzv_div2_1 fmax trials
RAZAVI_FMAX_T0 = 0.5e-9
RAZAVI_FMAX_SETTLE = 8
RAZAVI_FMAX_CYCLES = 16
RAZAVI_FMAX_STEPS_PER_PERIOD = 200

# rzv_div2_1 hold trials
RAZAVI_HOLD_PERIOD = 1e-9
RAZAVI_HOLD_RAMP = 50e-12
RAZAVI_HOLD_T0 = 2e-9
RAZAVI_HOLD_LEADS = (5, 6)
RAZAVI_HOLD_SETTLE = 2
RAZAVI_HOLD_POST = 8
RAZAVI_HOLD_AFTER = 4
RAZAVI_HOLD_TMAX = 1e-9

# PSP constants as the kit's source states them (Common103_macrodefs.include)
EPSO = 8.8541878176e-12
KBOL = 1.3806505e-23
QELE = 1.6021918e-19
KELVIN = 273.15
UNIT = 1.0e-6

# full charge and discharge cycles per input cycle, from the circuit operation
RATES = {"n1": 0.5, "n2": 0.5, "n3": 0.5, "Q": 0.5, "s1": 0.5, "s2": 0.5, "s3": 0.5}
RAILS = ("VDD", "VSS")
CLOCK = "CLK"
LOAD_OUTPUT = "q_load"
NETS = {name.lower(): name for name in (*RATES, *RAILS, CLOCK)}
LOAD_PINS = {"a": "Q", "y": LOAD_OUTPUT, "vdd": "VDD", "vss": "VSS"}

# A net holds its level through its pull-up (or floats and is topped up by it later) while the second net
# swings the other way, so the first net's supply moves twice the supply across each capacitor between them.
HELD = {("n3", "Q"), ("n3", "n1"), ("n2", "n3"), ("Q", LOAD_OUTPUT)}

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
GATE_VALUES = (
    "toxo", "epsroxo", "toxovo", "lov", "lap", "wot", "dlq", "dwq", "lvaro", "lvarl", "lvarw",
    "wvaro", "wvarl", "wvarw", "cfrw", "cgbovl", "swgeo", "swjuncap", "swjunasym",
)
JUNCTION_PARTS = ("bot", "sti", "gat")
JUNCTION_VALUES = ("trj", *(f"{name}{part}" for part in JUNCTION_PARTS for name in ("cjor", "vbir", "p", "phig")))
SIZES = ("w", "l", "ad", "as", "pd", "ps")
GATES = ("channel", "overlap", "load channel", "load overlap")
STACK = ("s1", "s2", "s3")

# signoff over hand; the page gives the reasons for each end
POWER_BAND = (0.7, 1.3)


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

    def step_above(self, value):
        share = 2.0 ** -self.steps
        if self.log_scale:
            return value * (self.high / self.low) ** share
        return value + (self.high - self.low) * share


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


@dataclass(frozen=True)
class RazaviJudgement:
    divides: bool | None
    reason: str
    high: float | None = None
    low: float | None = None
    state: str = ""
    after: tuple = ()


@dataclass(frozen=True)
class RazaviInputs:
    values: dict
    ranges: dict
    bands: dict
    corners: dict
    netlists: tuple
    models: Path
    spiceinit: Path


@dataclass(frozen=True)
class Capacitor:
    first: str
    second: str
    farads: float
    kind: str
    load: bool = False


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    sizes: dict


@dataclass(frozen=True)
class Circuit:
    capacitors: tuple
    devices: tuple


@dataclass(frozen=True)
class Model:
    card: str
    defaults: dict
    values: dict


@dataclass(frozen=True)
class NetLoad:
    net: str
    rate: float
    parts: dict

    @property
    def farads(self):
        return sum(self.parts.values())


@dataclass(frozen=True)
class Estimate:
    corner: Corner
    nets: tuple
    frequency: float
    clock_farads: float

    @property
    def switched(self):
        return sum(net.farads * net.rate for net in self.nets)

    def share(self, kinds=None, nets=None):
        part = sum(net.rate * sum(farads for kind, farads in net.parts.items() if kinds is None or kind in kinds)
                   for net in self.nets if nets is None or net.net in nets)
        return part / self.switched

    @property
    def watts(self):
        return self.switched * self.corner.vdd ** 2 * self.frequency


@dataclass(frozen=True)
class Comparison:
    estimate: Estimate
    signoff: float

    @property
    def ratio(self):
        return self.signoff / self.estimate.watts

    @property
    def passed(self):
        return POWER_BAND[0] <= self.ratio <= POWER_BAND[1]

    @property
    def verdict(self):
        if self.passed:
            return "agrees"
        return f"outside {POWER_BAND[0]:g} to {POWER_BAND[1]:g}"


CORNERS = corners()

FIGURES = (
    Figure("fmax", "fmax_ghz", "tspc_div2_1_fmax", "fmax_tspc_div2_1.sp", "GHz"),
    Figure("slew", "clk_slew_ns", "tspc_div2_1_clock_slew", "slew_tspc_div2_1.sp", "ns"),
    Figure("hold", "phase_ns", "tspc_div2_1_hold", "hold_tspc_div2_1.sp", "ns"),
)
POWER = Figure("power", "power_uw", "tspc_div2_1_power", "div_tspc_div2_1.sp", "µW")
POWER_UNITS = ("", "uw", "µw")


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


def read_wave(path, header=WAVE_HEADER):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise ValueError(f"{path.name} does not start with the columns {' '.join(header)}")
    columns = tuple([] for _ in header)
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path.name} line {number} holds {len(words)} numbers, {len(header)} expected")
        for column, word in zip(columns, words):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path.name} line {number} holds {word}")
            column.append(value)
    if len(columns[0]) < 2:
        raise ValueError(f"{path.name} holds fewer than two time points")
    return columns


def read_values(path, figures=FIGURES, where=None):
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
    for figure in figures:
        for corner in where or CORNERS:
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
            if figure == POWER and (found[0]["unit"] or "").strip().lower() not in POWER_UNITS:
                raise InputError(f"{path} row {figure.row} at {corner.name} is in {found[0]['unit']!r}, not in µW")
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


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2"


def read_inputs(arguments):
    values = read_values(arguments.values)
    ranges = {figure.key: read_range(arguments.benches / figure.deck) for figure in FIGURES}
    slew_period = read_period(arguments.benches / FIGURES[1].deck)
    netlist = read_netlist(arguments.netlist)

    kit = kit_folder()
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


# supply power by hand

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", text.strip().lower())
    if match is None:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing {what} {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {what} {path}: {error}") from error


def assignments(text):
    return {name.lower(): value.strip("'") for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", text)}


def net_name(node, pins=None):
    base = node.split("__")[0].lower()
    if pins is not None:
        return pins.get(base)
    return NETS.get(base)


def read_circuit(path, cell, pins=None):
    lines = logical_lines(read_text(path, "netlist"))
    header = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(header) != 1:
        raise InputError(f"{path} holds {len(header)} subcircuits {cell}, one expected")
    ports = [port.lower() for port in lines[header[0]].split()[2:]]
    if pins is not None and sorted(ports) != sorted(pins):
        raise InputError(f"{path} gives {cell} the pins {' '.join(ports)}, {' '.join(sorted(pins))} expected")
    capacitors, devices = [], []

    def net(node, number):
        name = net_name(node, pins)
        if name is None:
            raise InputError(f"{path} line {number} names the net {node}, which the power calculation cannot place")
        return name

    for number in range(header[0] + 1, len(lines)):
        line = lines[number].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if re.match(r"\.ends\b", line, re.I):
            break
        letter = words[0][0].upper()
        if letter == "C" and len(words) == 4:
            try:
                farads = spice_number(words[3])
            except ValueError:
                farads = math.nan
            if not math.isfinite(farads) or farads < 0:
                raise InputError(f"{path} line {number + 1} gives {words[0]} the value {words[3]!r}")
            capacitors.append(Capacitor(net(words[1], number + 1), net(words[2], number + 1), farads, "wiring"))
        elif letter == "R" and len(words) == 4:
            ends = {net(words[1], number + 1), net(words[2], number + 1)}
            if len(ends) != 1:
                raise InputError(f"{path} line {number + 1} joins the nets {' and '.join(sorted(ends))} by {words[0]}")
        elif letter == "X":
            if len(words) < 6 or words[5].lower() not in DEVICES:
                raise InputError(f"{path} line {number + 1} holds {words[0]}, which is not one of {', '.join(DEVICES)}")
            terminals = [net(node, number + 1) for node in words[1:5]]
            sizes = {}
            for name, text in assignments(" ".join(words[6:])).items():
                try:
                    sizes[name] = spice_number(text)
                except ValueError:
                    raise InputError(f"{path} line {number + 1} gives {words[0]} the size {name}={text}") from None
            devices.append(Device(words[0], *terminals, words[5].lower(), sizes))
        else:
            raise InputError(f"{path} line {number + 1} cannot be read: {line}")
    else:
        raise InputError(f"{path} does not close the subcircuit {cell}")
    return Circuit(tuple(capacitors), tuple(devices))


# kit models

def evaluate(text, names):
    binary = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}
    unary = {ast.USub: operator.neg, ast.UAdd: operator.pos}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ValueError(f"{node.id} is not set")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in binary:
            return binary[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in unary:
            return unary[type(node.op)](walk(node.operand))
        raise ValueError(f"{text!r} is not plain arithmetic")

    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ValueError(f"{text!r} cannot be evaluated: {error}") from error


def section_lines(path, section):
    lines = logical_lines(read_text(path, "model file"))
    starts = [index for index, line in enumerate(lines) if re.fullmatch(rf"\.lib\s+{section}\s*", line.strip(), re.I)]
    if len(starts) != 1:
        raise InputError(f"{path} holds {len(starts)} sections {section}, one expected")
    for index in range(starts[0] + 1, len(lines)):
        if re.fullmatch(rf"\.endl\s+{section}\s*", lines[index].strip(), re.I):
            return lines[starts[0] + 1:index]
    raise InputError(f"{path} does not close the section {section}")


def included(lines, folder, seen):
    files = []
    for line in lines:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            path = folder / match.group(1)
            if path not in seen:
                seen.add(path)
                files.append(path)
                files += included(logical_lines(read_text(path, "model file")), folder, seen)
    return files


def read_models(corner_lib, section):
    lines = section_lines(corner_lib, section)
    parameters = {}
    for line in lines:
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            try:
                parameters[match.group(1).lower()] = spice_number(match.group(2))
            except ValueError:
                raise InputError(
                    f"{corner_lib} section {section} sets {match.group(1)} to {match.group(2)!r}"
                ) from None
    files = included(lines, Path(corner_lib).parent, set())
    text = [line for path in files for line in logical_lines(read_text(path, "model file"))]

    models = {}
    for device in DEVICES:
        start = [index for index, line in enumerate(text) if re.match(rf"\s*\.subckt\s+{device}\s", line, re.I)]
        if len(start) != 1:
            raise InputError(f"the models of section {section} hold {len(start)} subcircuits {device}, one expected")
        defaults = {}
        for name, value in assignments(text[start[0]].split(None, 6)[-1]).items():
            try:
                defaults[name] = spice_number(value)
            except ValueError:
                pass
        card = None
        for line in text[start[0] + 1:]:
            if re.match(r"\s*\.ends\b", line, re.I):
                break
            if re.match(r"\s*\.if\s*\(\s*rfmode\s*==\s*0\s*\)", line, re.I):
                card = ""
            elif card == "" and re.match(r"\s*N\S+(\s+\S+){4}\s+\S+", line):
                card = line.split()[5].lower()
        if not card:
            raise InputError(f"subcircuit {device} of section {section} names no model for rfmode 0")
        found = [line for line in text if re.match(rf"\s*\.model\s+{card}\s", line, re.I)]
        if len(found) != 1:
            raise InputError(f"the models of section {section} hold {len(found)} cards {card}, one expected")
        models[device] = Model(card, defaults, assignments(found[0].split(None, 3)[-1]))
    return parameters, models


def model_values(model, wanted, names, where):
    values = {}
    for key in wanted:
        if key not in model.values:
            raise InputError(f"model {model.card} has no value {key}, needed for {where}")
        try:
            values[key] = evaluate(model.values[key], names)
        except ValueError as error:
            raise InputError(f"model {model.card} value {key} for {where}: {error}") from None
    return values


# device capacitances

def junction_charge(values, part, area_or_length, swing, temperature):
    """Charge that JUNCAP2 moves through one junction part between zero bias and the reverse swing."""
    reference = KELVIN + values["trj"]
    device = KELVIN + temperature
    ratio = device / reference
    thermal_reference = KBOL / QELE * reference
    thermal = KBOL / QELE * device
    gap_reference = values[f"phig{part}"] - 7.02e-4 * reference ** 2 / (1108.0 + reference)
    gap = values[f"phig{part}"] - 7.02e-4 * device ** 2 / (1108.0 + device)
    factor = ratio ** 1.5 * math.exp(0.5 * (gap_reference / thermal_reference - gap / thermal))
    built_in = values[f"vbir{part}"] * ratio - 2.0 * thermal * math.log(factor)
    grading = values[f"p{part}"]
    zero_bias = values[f"cjor{part}"] * (values[f"vbir{part}"] / built_in) ** grading
    return area_or_length * zero_bias * built_in / (1 - grading) * ((1 + swing / built_in) ** (1 - grading) - 1)


def device_capacitors(device, model, parameters, corner):
    sizes = dict(model.defaults)
    sizes.update(device.sizes)
    for key in SIZES:
        if device.sizes.get(key, 0) <= 0:
            raise InputError(f"device {device.name} gives no {key}, which the calculation needs")
    if sizes.get("ng", 1) != 1 or sizes.get("rfmode", 0) != 0:
        raise InputError(f"device {device.name} has ng={sizes.get('ng', 1):g} and rfmode={sizes.get('rfmode', 0):g}, "
                         "and the calculation handles one finger without the RF model")
    names = dict(parameters)
    names.update(sizes)
    values = model_values(model, GATE_VALUES + JUNCTION_VALUES, names, device.name)
    if values["swgeo"] != 1 or values["swjuncap"] not in (2, 3) or values["swjunasym"] != 0:
        raise InputError(f"model {model.card} uses swgeo={values['swgeo']:g}, swjuncap={values['swjuncap']:g} and "
                         f"swjunasym={values['swjunasym']:g}, and the calculation follows swgeo=1, swjuncap 2 or 3 "
                         "and swjunasym=0")
    count = sizes.get("m", 1)
    width, length = sizes["w"], sizes["l"]

    # PSP geometry with swgeo=1
    length_shift = values["lvaro"] * (1 + values["lvarl"] * UNIT / length) * (1 + values["lvarw"] * UNIT / width)
    width_shift = values["wvaro"] * (1 + values["wvarl"] * UNIT / length) * (1 + values["wvarw"] * UNIT / width)
    width_effective = width + width_shift - 2 * values["wot"]
    length_cv = max(length + length_shift - 2 * values["lap"] + values["dlq"], 1e-9)
    width_cv = max(width_effective + values["dwq"], 1e-9)
    permittivity = EPSO * values["epsroxo"]
    channel = permittivity * width_cv * length_cv / values["toxo"]
    overlap = permittivity * width_cv * max(values["lov"], 0) / values["toxovo"]
    fringe = values["cfrw"] * max(width + width_shift + values["dwq"], 1e-9) / UNIT
    gate_bulk = values["cgbovl"] * max(length + length_shift + values["dlq"], 1e-9) / UNIT

    capacitors = [
        Capacitor(device.gate, device.bulk, count * channel, "channel"),
        Capacitor(device.gate, device.bulk, count * gate_bulk, "overlap"),
        Capacitor(device.gate, device.source, count * (overlap + fringe), "overlap"),
        Capacitor(device.gate, device.drain, count * (overlap + fringe), "overlap"),
    ]

    # JUNCAP2 with the gate edge taken out of the perimeter
    edge = width_effective if values["swjuncap"] == 3 else 0.0
    for net, area, perimeter in ((device.drain, sizes["ad"], sizes["pd"]), (device.source, sizes["as"], sizes["ps"])):
        parts = {"bot": area, "sti": max(perimeter - edge, 0.0), "gat": width_effective}
        charge = sum(junction_charge(values, part, parts[part], corner.vdd, corner.temp) for part in JUNCTION_PARTS)
        capacitors.append(Capacitor(net, device.bulk, count * charge / corner.vdd, "junction"))
    return capacitors


# switched capacitance

def weight(net, other):
    if net == other:
        return 0.0
    if (net, other) in HELD:
        return 2.0
    return 1.0


def part_name(capacitor):
    return f"load {capacitor.kind}" if capacitor.load else capacitor.kind


def net_loads(capacitors):
    parts = {net: {} for net in RATES}
    for capacitor in capacitors:
        for net, other in ((capacitor.first, capacitor.second), (capacitor.second, capacitor.first)):
            if net in RATES:
                name = part_name(capacitor)
                parts[net][name] = parts[net].get(name, 0.0) + weight(net, other) * capacitor.farads
    empty = [net for net in RATES if not any(parts[net].values())]
    if empty:
        raise InputError(f"the netlists give no capacitance on {', '.join(empty)}")
    return tuple(NetLoad(net, RATES[net], parts[net]) for net in RATES)


def clock_coupling(capacitors):
    return sum(capacitor.farads for capacitor in capacitors
               if {capacitor.first, capacitor.second} & {CLOCK} and {capacitor.first, capacitor.second} & set(RATES))


def estimate_power(cell, load, corner_lib, corner, frequency):
    parameters, models = read_models(corner_lib, corner.section)
    capacitors = list(cell.capacitors)
    for device in cell.devices:
        capacitors += device_capacitors(device, models[device.model], parameters, corner)
    capacitors += [replace(capacitor, load=True) for capacitor in load.capacitors]
    for device in load.devices:
        capacitors += [replace(capacitor, load=True)
                       for capacitor in device_capacitors(device, models[device.model], parameters, corner)]
    return Estimate(corner, net_loads(capacitors), frequency, clock_coupling(capacitors))


def compare_power(arguments):
    values = read_values(arguments.values, (POWER,))
    frequency = 1 / read_period(arguments.benches / POWER.deck)
    netlist = read_netlist(arguments.netlist)
    models = kit_folder() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise InputError(f"missing kit file {models}")
    cell = read_circuit(netlist, CELL)
    load = read_circuit(arguments.load_netlist, "sg13g2_inv_1", LOAD_PINS)
    return [
        Comparison(estimate_power(cell, load, models, corner, frequency), values[(POWER.key, corner.name)] * 1e-6)
        for corner in CORNERS
    ]


def power_lines(comparisons, arguments, fault=""):
    if fault:
        return ["## Supply power by hand", "", f"The supply power was not compared with a hand calculation ({fault})."]
    return power_section(
        comparisons, relative(arguments.benches / POWER.deck), relative(arguments.values),
        relative(arguments.netlist), relative(arguments.load_netlist),
    )


def power_verdicts(comparisons):
    for comparison in comparisons:
        print(
            f"{POWER.name} {comparison.estimate.corner.name}: hand {micro(comparison.estimate.watts)}, "
            f"signoff {micro(comparison.signoff)}, ratio {comparison.ratio:.3f}: {comparison.verdict}"
        )
    failed = [comparison for comparison in comparisons if not comparison.passed]
    for comparison in failed:
        print(
            f"confirm.py: {POWER.row} at {comparison.estimate.corner.name}: the signoff figure "
            f"{micro(comparison.signoff)} µW is {comparison.ratio:.3f} times the hand figure "
            f"{micro(comparison.estimate.watts)} µW, {comparison.verdict}",
            file=sys.stderr,
        )
    return bool(failed)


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

    # with the raised low, every low phase of the run sits at that level, as in the hold bench
    floor = HOLD_RAISED_LOW * corner.vdd if held == "raised" else 0.0
    points = [(0.0, floor)]
    moment = HOLD_T0
    for high, low in cycles:
        points += [
            (moment, floor),
            (moment + HOLD_RAMP, corner.vdd),
            (moment + HOLD_RAMP + high, corner.vdd),
            (moment + 2 * HOLD_RAMP + high, floor),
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
            for held in HELD_LEVELS:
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


def run_ngspice(folder, text, spiceinit):
    """Run one deck in a fresh folder with one ngspice thread; the errors it reports, none when clean."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=err)
    errors = [f"ngspice exit code {result.returncode}"] if result.returncode != 0 else []
    return errors + failures((folder / "run.log").read_text() + "\n" + (folder / "run.err").read_text())


def simulate(run, inputs, build):
    outcome = Outcome(run)
    folder = run.folder(build)
    outcome.errors += run_ngspice(folder, deck(run, inputs), inputs.spiceinit)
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
    return f"CLK held {HELD_TEXT[outcome.run.held]}, Q {outcome.q_held}"


def lead_fault(outcomes):
    for held in HELD_LEVELS:
        states = [outcome.q_held for outcome in outcomes if outcome.run.held == held]
        if states and set(states) != {"high", "low"}:
            return f"the lead-ins leave Q {' and '.join(states)} with CLK held {HELD_TEXT[held]}"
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


def report(rows, outcomes, values_path, slew_period, power=()):
    lines = [
        f"This file is generated by `{COMMAND}` from {relative(values_path)} and the simulations it runs. "
        "Edit benches/confirm.py, not this file.",
        "",
        "# Second simulation of the tspc_div2_1 and rzv_div2_1 search figures",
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
        f"hold CLK high, low, or low at {HOLD_RAISED_LOW:g} of the supply for the trial phase and then run "
        f"{HOLD_POST} more cycles, with the time step capped at {HOLD_TMAX * 1e9:.4g} ns. "
        f"The third level is the highest stated low of rzv_div2_1, which clocks {CELL} in the chain, and in "
        "those runs every low phase of CLK sits at it, as in the hold bench. "
        f"Lead-ins of {HOLD_LEADS[0]} and of {HOLD_LEADS[1]} rising edges are run apart, so that each phase is held "
        "with Q high and with Q low. "
        "Q is read half a clock period after the last lead-in edge starts. For each held level it must lie within "
        f"{RAIL * 100:.0f} % of the supply rail in one of the two runs and within {RAIL * 100:.0f} % of VSS in the "
        "other, or else the side decides nothing. "
        "The hold figure is the shortest of these phases, so on the easy side all six runs must divide "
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
            f"{HELD_TEXT.get(run.held, '-')} | {outcome.q_held or '-'} | {end} | {text} |"
        )
    if power:
        lines += ["", *power]
    return "\n".join(lines) + "\n"


def femto(farads):
    return f"{farads * 1e15:.3f}"


def micro(watts):
    return f"{watts * 1e6:.4g}"


def percent(share):
    return f"{share * 100:.0f} %"


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def power_section(comparisons, bench, values, netlist, load):
    first = comparisons[0].estimate
    ghz = f"{first.frequency * 1e-9:g}"
    low, high = POWER_BAND
    held = sorted(HELD)
    lines = [
        "## Supply power by hand",
        "",
        f"The signoff bench {bench} clocks tspc_div2_1 at {ghz} GHz, loads Q with one sg13g2_inv_1 on a supply "
        "of its own and reports the average power of the cell's own supply (row tspc_div2_1_power of "
        f"{values}). This section computes the same figure by hand as P = V² · f · Σ C · a, where C is the "
        "capacitance that the cell's supply charges on a net, a is the number of full charge and discharge "
        "cycles of that net in one input cycle, V is the supply of the corner and f is the input frequency "
        f"of the bench ({ghz} GHz, read from its clock period).",
        "",
        "### Toggle rates",
        "",
        "The cell is a TSPC flip-flop whose first stage takes n3 as its input (devices are named as in "
        "cells/tspc_div2_1.cdl). While CLK is low, the first stage "
        "drives n1 to the inverse of n3 through MP1 and MP2, and MP3 precharges n2. While CLK is high, n2 "
        "discharges through MN2 and MN3 if n1 is high, n3 takes the inverse of n2 through MP4 or MN4 and MN5, "
        "and the output inverter drives Q from n3. n3 therefore changes at every rising edge, and Q goes "
        "through one full cycle in two input cycles. n1 rises at the falling edge after n3 has fallen and is "
        "pulled low by MN1 in the next high phase, once n3 has risen. n2 discharges at the rising edge where "
        "n1 is high and is precharged at the next falling edge, so it also completes one cycle in two input "
        "cycles. The stack nets follow the same pattern. s1 is charged through MP1 while n3 is low and drains "
        "into n1 at the falling edge after n3 has risen. s2 is charged from n2 through MN2 while n1 is high "
        "and CLK is low, and s3 from n3 through MN4 while n2 is low and CLK is high, and each is discharged at "
        "the next clock edge. Every net that the cell's supply charges therefore has the rate "
        f"{listing(sorted({f'{rate:g}' for rate in RATES.values()}))}. The rates were "
        "checked against a transient of the signoff bench at typ_1p20V_25C, where each of these nets crosses "
        "half the supply upwards once in every two input cycles. The stack nets swing by about a threshold "
        "less than the supply (s2 and s3 rise to about 0.77 V, and s1 falls to about 0.44 V), and they are "
        "counted at full swing.",
        "",
        "### Capacitance",
        "",
        f"The nets and their capacitors are read from the extracted netlist {netlist}. The wiring part of a "
        "net is the sum of its extracted capacitors to every other net. For each device whose gate is on the "
        "net, the gate part adds the channel capacitance ε0 · EPSROXO · WEcv · LEcv / TOXO against the bulk, "
        "the gate-bulk overlap CGBOVL · Lcv / 1 µm, and on the source side and on the drain side the overlap "
        "ε0 · EPSROXO · WEcv · LOV / TOXOVO with the outer fringe CFRW · Wcv / 1 µm. The overlaps lie between "
        "the gate and the source or drain, so they are also counted on those nets by the rules below. "
        "WEcv, LEcv, Wcv and Lcv "
        "follow the geometry rules of the kit's PSP 103.6 source (SWGEO=1) from the netlist's w and l. For each "
        "drain and source on the net, the junction part adds the JUNCAP2 bottom, STI-edge and gate-edge "
        "components on the area ad or as, on the perimeter pd or ps less the gate edge (SWJUNCAP=3), and on "
        "the gate edge. A junction's capacitance depends on its bias, so a value for a whole swing cannot be "
        "read from the model card. Its charge between zero bias and the supply is therefore computed with the "
        "JUNCAP2 charge equation and the model's own temperature scaling of the built-in voltage (TRJ and the "
        "PHIG values), and divided by the supply. Every model value comes from the cards sg13g2_lv_nmos_psp and "
        "sg13g2_lv_pmos_psp that the corner's section of cornerMOSlv.lib includes, evaluated with the section's "
        "parameters and the netlist's pre_layout.",
        "",
        f"The load inverter is taken from the signoff run's extracted netlist {load}. It draws from its own "
        "supply, but its input is charged through Q from the cell's supply, so its wiring and gate capacitance "
        "belong to Q.",
        "",
        "A capacitor to VDD, VSS or CLK is counted once on its switching net, because the clock source and not "
        "the cell's supply charges the CLK side. A capacitor between two nets that the cell's supply charges "
        "is counted once on each of them, because each net's pull-up charges it while the other net holds "
        "still. A capacitor is counted twice on a net that holds its level while the other end swings the "
        "opposite way, because that net's supply then moves twice the supply across it. This holds for "
        + listing([f"{first_net} against {'the load output' if second == LOAD_OUTPUT else second}"
                   for first_net, second in held])
        + ". n3 is held high by MP4 while n1 and Q fall, n2 floats high while n3 falls and MP3 restores the "
        "lost charge at the next falling edge, and MP5 holds Q while the load inverter switches.",
        "",
        "| corner | net | rate | wiring (fF) | gate channel (fF) | gate overlap (fF) | junction (fF) | "
        "load inverter (fF) | C (fF) | C · a (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        result = comparison.estimate
        for net in result.nets:
            load_part = sum(farads for kind, farads in net.parts.items() if kind.startswith("load "))
            lines.append(
                f"| {result.corner.name} | {net.net} | {net.rate:g} | {femto(net.parts.get('wiring', 0.0))} | "
                f"{femto(net.parts.get('channel', 0.0))} | {femto(net.parts.get('overlap', 0.0))} | "
                f"{femto(net.parts.get('junction', 0.0))} | {femto(load_part)} | {femto(net.farads)} | "
                f"{femto(net.farads * net.rate)} |"
            )

    lines += [
        "",
        "### Comparison",
        "",
        "The hand figure overstates two parts. The gate figures take the oxide capacitance of the channel and "
        "of the overlaps at every bias, while PSP lowers both below threshold, so they overstate the gate "
        "charge of a full swing by up to about 30 %. The stack nets are counted at full swing, which "
        "overstates their part by about a third. Together these put the ratio of the signoff figure to the "
        "hand figure below 1 by up to about a fifth at the shares in the table below. The hand figure also "
        "leaves out three currents. Short-circuit current flows while both networks of a stage conduct during "
        "an edge, and with edges of similar length at the input and output of each stage it is expected to add "
        "up to about 15 %. The clock source moves charge through the capacitance between CLK and the cell's "
        "nets (wiring and the overlaps of MP2, MP3, MN3 and MN4) at every edge. On a net that its pull-up "
        "holds, the charge drawn at one edge is returned at the next, so only a part of the bound C · V² · f "
        "in the table stays in the supply figure, with either sign. Leakage of the cell's devices is of the "
        "order of nanoamperes at both corners and adds less than 0.1 %. The ratio is therefore expected "
        "between about 0.8 and 1.15, and it must lie in the band from "
        f"{low:g} to {high:g}, which leaves a margin for the clock charge. The band is narrower than a "
        f"factor of 2 ({high:g} / {low:g} = {high / low:.2f}), so a signoff figure and its "
        "double or half cannot both lie in it, and an error of a factor of 2 in either figure fails.",
        "",
        "| corner | gates in Σ C · a | stack nets in Σ C · a | CLK to cell nets (fF) | clock bound (µW) |",
        "|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        result = comparison.estimate
        bound = result.clock_farads * result.corner.vdd ** 2 * result.frequency
        lines.append(
            f"| {result.corner.name} | {percent(result.share(GATES))} | {percent(result.share(nets=STACK))} | "
            f"{femto(result.clock_farads)} | {micro(bound)} |"
        )

    lines += [
        "",
        "| corner | supply (V) | Σ C · a (fF) | hand (µW) | signoff (µW) | signoff / hand | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        result = comparison.estimate
        lines.append(
            f"| {result.corner.name} | {result.corner.vdd:g} | {femto(result.switched)} | {micro(result.watts)} | "
            f"{micro(comparison.signoff)} | {comparison.ratio:.3f} | {comparison.verdict} |"
        )
    return lines


# rzv_div2_1 driven by ckgen_1

RAZAVI_FIGURES = (
    Figure("rzv_fmax", "fmax_ghz", "rzv_div2_1_fmax", "fmax_rzv_div2_1.sp", "GHz"),
    Figure("rzv_hold", "phase_ns", "rzv_div2_1_hold", "hold_rzv_div2_1.sp", "ns"),
)

# Both figures are confirmed at the slow corner. fmax is closest to its limit there, and the held phase
# rests on nodes that only leakage moves, which is fastest at 125 C.
RAZAVI_CORNERS = {"rzv_fmax": "slow_1p08V_125C", "rzv_hold": "slow_1p08V_125C"}

RAZAVI_SIDES = {
    "figure": "at the figure",
    "step": "one step above",
    "double": "twice the figure",
    "top": "end of the range",
}

# the rows of the specification that give the high and the low band of each figure
RAZAVI_BANDS = {
    "rzv_fmax": ("rzv_div2_1_fmax_high", "rzv_div2_1_fmax_low"),
    "rzv_hold": ("rzv_div2_1_high", "rzv_div2_1_low"),
}


def crossings_between(crossings, start, end):
    return bisect.bisect_right(crossings, end) - bisect.bisect_right(crossings, start)


def interpolate(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if index >= len(times):
        raise ValueError(f"{moment:.6g} s lies after the end of the run")
    index = max(index, 1)
    span = times[index] - times[index - 1]
    share = (moment - times[index - 1]) / span if span > 0 else 1.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def repeats(count):
    return {0: "not at all", 1: "once", 2: "twice"}.get(count, f"{count} times")


def phases_ending(count):
    return "1 slave storing phase ends" if count == 1 else f"{count} slave storing phases end"


def output_name(q_high):
    return "Q" if q_high else "QB"


def razavi_fault(moments, levels, rises, band):
    """The first fault of the readings in time order, or an empty text."""
    high_band, low_band = band
    previous = None
    for index, (moment, (q, qb)) in enumerate(zip(moments, levels)):
        where = f"at {number(moment * 1e9)} ns"
        if q > 0.5 and qb > 0.5:
            return f"Q and QB are both above mid-supply {where}"
        if q <= 0.5 and qb <= 0.5:
            return f"Q and QB are both below mid-supply {where}"
        q_high = q > qb
        high, low = (q, qb) if q_high else (qb, q)
        if high < high_band:
            return f"the high output is at {high:.3f} of the supply {where}, below {high_band:g}"
        if abs(low) > low_band:
            return f"the low output is at {abs(low):.3f} of the supply {where}, above {low_band:g}"
        if previous is not None:
            if q_high == previous:
                return f"{output_name(q_high)} is high at two readings in a row, the second {where}"
            for name, crossings, expected in (("Q", rises[0], int(q_high)), ("QB", rises[1], int(not q_high))):
                count = crossings_between(crossings, moments[index - 1], moment)
                if count != expected:
                    should = "must rise once" if expected else "must not rise"
                    return f"{name} rises {repeats(count)} in the cycle that ends {where}, where it {should}"
        previous = q_high
    return ""


def razavi_judge(times, ckn, q, qb, supply, settle, band, held=None):
    if not len(times) == len(ckn) == len(q) == len(qb):
        raise ValueError("time, CKN, Q and QB differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time runs backwards")

    # samples where CKN has risen to a tenth of the supply, at the end of each slave storing phase
    moments = rising_crossings(times, ckn, SAMPLE_LEVEL * supply, settle)
    if held is not None:
        start, end = held
        before = sum(1 for moment in moments if moment < start)
        following = [index for index, moment in enumerate(moments) if moment >= end]
        if before == 0:
            return RazaviJudgement(None, "no slave storing phase ends before the held phase")
        if len(following) < RAZAVI_HOLD_AFTER:
            return RazaviJudgement(
                None, f"{phases_ending(len(following))} after the held phase, {RAZAVI_HOLD_AFTER} needed"
            )
    if len(moments) < MIN_SAMPLES:
        return RazaviJudgement(None, f"{phases_ending(len(moments))} after settling, {MIN_SAMPLES} needed")
    levels = [(interpolate(times, q, moment) / supply, interpolate(times, qb, moment) / supply) for moment in moments]
    rises = tuple(rising_crossings(times, wave, supply / 2, -math.inf) for wave in (q, qb))
    high = min(max(pair) for pair in levels)
    low = max(abs(min(pair)) for pair in levels)

    # A fault before the held phase decides nothing, because a failure on the hard side must come from the
    # held phase and not from a lead-in that never divided.
    state, after = "", ()
    if held is not None:
        fault = razavi_fault(moments[:before], levels[:before], rises, band)
        if fault:
            return RazaviJudgement(None, f"the lead-in does not divide ({fault})")
        q_level, qb_level = levels[before - 1]
        state = "Q high" if q_level > 0.5 >= qb_level else "QB high" if qb_level > 0.5 >= q_level else "neither high"
        after = levels[following[0]]

    fault = razavi_fault(moments, levels, rises, band)
    if fault:
        return RazaviJudgement(False, fault, high, low, state, after)
    return RazaviJudgement(True, f"divides over {len(moments)} slave storing phases", high, low, state, after)


def read_bands(path):
    if not Path(path).is_file():
        raise InputError(f"missing specification {path}")
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from error
    rows = table.get("spec", [])

    def bound(name, key):
        found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(found) != 1:
            raise InputError(f"{path} holds {len(found)} rows {name}, one expected")
        value = found[0].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
            raise InputError(f"{path} row {name} gives {key} = {value!r}, a share of the supply expected")
        return float(value)

    bands = {}
    for key, (high_row, low_row) in RAZAVI_BANDS.items():
        high, low = bound(high_row, "min"), bound(low_row, "max")
        if not low < 0.5 < high:
            raise InputError(f"{path} rows {high_row} and {low_row} give a band of {low:g} to {high:g} "
                             "that does not hold mid-supply between them")
        bands[key] = (high, low)
    return bands


def read_cell_netlist(path, cell, pins):
    if not path.is_file():
        raise InputError(f"missing {path}")
    header = re.findall(rf"^\.subckt\s+{cell}\s+(.*)$", read_text(path, "netlist"), re.M | re.I)
    if len(header) != 1:
        raise InputError(f"{path} holds {len(header)} subcircuits {cell}, one expected")
    found = tuple(pin.upper() for pin in header[0].split())
    if found != pins:
        raise InputError(f"{path} gives {cell} the pins {' '.join(found)}, {' '.join(pins)} expected")
    return path


def razavi_corners():
    named = {corner.name: corner for corner in CORNERS}
    missing = sorted({name for name in RAZAVI_CORNERS.values() if name not in named})
    if missing:
        raise InputError(f"the specification has no corner {', '.join(missing)}")
    return {key: named[name] for key, name in RAZAVI_CORNERS.items()}


def read_razavi_inputs(arguments):
    chosen = razavi_corners()
    values = {}
    for figure in RAZAVI_FIGURES:
        values.update(read_values(arguments.values, (figure,), (chosen[figure.key],)))
    ranges = {figure.key: read_range(arguments.benches / figure.deck) for figure in RAZAVI_FIGURES}
    bands = read_bands(arguments.limits)
    netlists = tuple(read_cell_netlist(arguments.netlists / f"{cell}.spice", cell, pins)
                     for cell, pins in RAZAVI_PINS.items())

    kit = kit_folder()
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (models, spiceinit):
        if not path.is_file():
            raise InputError(f"missing kit file {path}")
    for corner in chosen.values():
        if not re.search(rf"^\.lib\s+{corner.section}\s*$", models.read_text(), re.M | re.I):
            raise InputError(f"{models} has no section {corner.section}")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")
    return RazaviInputs(values, ranges, bands, chosen, netlists, models, spiceinit)


def razavi_trials(figure, value, search):
    """The trial at the figure and the second trial, with the outcome that the second trial must have."""
    if search.reached(value):
        return (("figure", value), ("top", search.high))
    if figure.key == "rzv_hold":
        return (("figure", value), ("double", 2 * value))
    return (("figure", value), ("step", search.step_above(value)))


def razavi_fmax_run(corner, side, ghz):
    period = 1e-9 / ghz
    ramp = min(50e-12, period / 10)
    source = (
        f"pulse(0 {corner.vdd} {spice(RAZAVI_FMAX_T0)} {spice(ramp)} {spice(ramp)} "
        f"{spice(period / 2 - ramp)} {spice(period)})"
    )
    return Run(
        RAZAVI_FIGURES[0], corner, side, ghz, source,
        tstop=RAZAVI_FMAX_T0 + (RAZAVI_FMAX_SETTLE + RAZAVI_FMAX_CYCLES + 0.5) * period,
        tmax=period / RAZAVI_FMAX_STEPS_PER_PERIOD,
        settle=RAZAVI_FMAX_T0 + RAZAVI_FMAX_SETTLE * period,
    )


def razavi_hold_run(corner, side, ns, held, lead):
    normal = RAZAVI_HOLD_PERIOD / 2 - RAZAVI_HOLD_RAMP
    phase = ns * 1e-9
    cycles = [(normal, normal)] * (lead - 1)
    cycles.append((phase, normal) if held == "high" else (normal, phase))
    cycles += [(normal, normal)] * RAZAVI_HOLD_POST

    points = [(0.0, 0.0)]
    moment = RAZAVI_HOLD_T0
    for high, low in cycles:
        points += [
            (moment, 0.0),
            (moment + RAZAVI_HOLD_RAMP, corner.vdd),
            (moment + RAZAVI_HOLD_RAMP + high, corner.vdd),
            (moment + 2 * RAZAVI_HOLD_RAMP + high, 0.0),
        ]
        moment += 2 * RAZAVI_HOLD_RAMP + high + low
    source = "pwl(" + " ".join(f"{spice(time)} {spice(level)}" for time, level in points) + ")"

    last_lead = RAZAVI_HOLD_T0 + (lead - 1) * RAZAVI_HOLD_PERIOD
    held_start = last_lead + RAZAVI_HOLD_RAMP
    if held == "low":
        held_start += RAZAVI_HOLD_PERIOD / 2

    # The first slave storing phases end while the master latch leaves its symmetric power-up state
    # (two of them on the schematics), so they are not judged.
    settle = RAZAVI_HOLD_T0 + RAZAVI_HOLD_SETTLE * RAZAVI_HOLD_PERIOD
    return Run(
        RAZAVI_FIGURES[1], corner, side, ns, source,
        tstop=moment,
        tmax=RAZAVI_HOLD_TMAX,
        settle=settle,
        held=held,
        lead=lead,
        held_sample=held_start,
        held_end=held_start + phase,
    )


def razavi_plan(inputs):
    runs = []
    for figure in RAZAVI_FIGURES:
        corner = inputs.corners[figure.key]
        value = inputs.values[(figure.key, corner.name)]
        for side, trial in razavi_trials(figure, value, inputs.ranges[figure.key]):
            if figure.key == "rzv_fmax":
                runs.append(razavi_fmax_run(corner, side, trial))
                continue
            for held in ("high", "low"):
                for lead in RAZAVI_HOLD_LEADS:
                    runs.append(razavi_hold_run(corner, side, trial, held, lead))
    return runs


def razavi_deck(run, inputs):
    return "\n".join([
        f"confirm {run.figure.key} {run.side} trial of {RAZAVI} driven by ckgen_1 at {run.corner.name}",
        f".lib {inputs.models} {run.corner.section}",
        *(f".include {path}" for path in inputs.netlists),
        f".temp {run.corner.temp}",
        ".option seed=1",
        "",
        f"vgen vdd_gen 0 {run.corner.vdd}",
        f"vdut vdd 0 {run.corner.vdd}",
        f"vload vdd_load 0 {run.corner.vdd}",
        "vss vss 0 0",
        f"vck ck 0 {run.source}",
        "",
        "xgen ck ckp ckn vdd_gen vss ckgen_1",
        f"xdut ckp ckn q qb vdd vss {RAZAVI}",
        "xload_q q_load q vdd_load vss sg13g2_inv_1",
        "xload_qb qb_load qb vdd_load vss sg13g2_inv_1",
        "",
        "* only the nets that are judged, because a held phase of a millisecond holds a million time points",
        ".save v(ck) v(ckn) v(q) v(qb)",
        f".tran 1p {spice(run.tstop)} 0 {spice(run.tmax)}",
        "",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wave.txt v(ck) v(ckn) v(q) v(qb)",
        ".endc",
        ".end",
        "",
    ])


def razavi_simulate(run, inputs, build):
    outcome = Outcome(run)
    folder = run.folder(build)
    outcome.errors += run_ngspice(folder, razavi_deck(run, inputs), inputs.spiceinit)
    if outcome.errors:
        return outcome

    try:
        times, _, ckn, q, qb = read_wave(folder / "wave.txt", RAZAVI_WAVE)
        held = (run.held_sample, run.held_end) if run.held else None
        band = inputs.bands[run.figure.key]
        outcome.judgement = razavi_judge(times, ckn, q, qb, run.corner.vdd, run.settle, band, held)
        outcome.q_held = outcome.judgement.state
    except (OSError, ValueError) as error:
        outcome.judgement = None
        outcome.errors.append(f"waveform not read: {error}")
    return outcome


def razavi_execute(runs, inputs, build):
    live = sorted(runs, key=lambda run: run.tstop / run.tmax, reverse=True)
    outcomes = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for outcome in pool.map(lambda run: razavi_simulate(run, inputs, build), live):
            outcomes[outcome.run] = outcome
    return [outcomes[run] for run in runs]


def razavi_lead_fault(outcomes):
    for held in ("high", "low"):
        states = [outcome.q_held for outcome in outcomes if outcome.run.held == held]
        if states and sorted(states) != ["Q high", "QB high"]:
            return f"the lead-ins leave {' and '.join(states)} before CK is held {held}"
    return ""


def razavi_side(outcomes):
    if any(outcome.errors for outcome in outcomes):
        return None, "run failed"
    undecided = [outcome for outcome in outcomes if outcome.judgement.divides is None]
    if undecided:
        return None, f"not decided ({undecided[0].judgement.reason})"
    fault = razavi_lead_fault(outcomes)
    if fault:
        return None, f"not decided ({fault})"
    failing = [outcome for outcome in outcomes if not outcome.judgement.divides]
    if len(outcomes) == 1:
        judgement = outcomes[0].judgement
        return judgement.divides, "divides" if judgement.divides else f"fails ({judgement.reason})"
    if not failing:
        return True, f"divides in all {len(outcomes)} runs"
    return False, "fails with " + " and with ".join(
        f"CK held {outcome.run.held}, {outcome.q_held} before" for outcome in failing
    )


def razavi_decide(outcomes, inputs):
    rows = []
    for figure in RAZAVI_FIGURES:
        corner = inputs.corners[figure.key]
        search = inputs.ranges[figure.key]
        value = inputs.values[(figure.key, corner.name)]
        chosen = [outcome for outcome in outcomes if outcome.run.figure == figure]
        (first_side, first_value), (second_side, second_value) = razavi_trials(figure, value, search)
        first_divides, first_text = razavi_side([outcome for outcome in chosen if outcome.run.side == first_side])
        second_divides, second_text = razavi_side([outcome for outcome in chosen if outcome.run.side == second_side])

        # at the top of the search range the cell must still divide at the end of the range
        bound = second_side == "top"
        decided = first_divides is not None and second_divides is not None
        agreed = decided and first_divides and (second_divides if bound else not second_divides)
        if agreed and bound:
            verdict = f"confirmed as a bound, the end of the search range ({number(search.high)} {figure.unit}) divides"
        elif agreed:
            verdict = "confirmed"
        elif decided:
            verdict = "not confirmed"
        else:
            verdict = "not confirmed, a trial was not decided"
        rows.append({
            "figure": figure,
            "corner": corner,
            "value": value,
            "search": search,
            "bound": bound,
            "first": (first_value, first_text),
            "second": (second_side, second_value, second_text),
            "confirmed": agreed,
            "verdict": verdict,
        })
    return rows


def share(value):
    return "-" if value is None else f"{value:.3f}".replace("-0.000", "0.000")


def razavi_section(rows, outcomes, inputs, values_path, build=BUILD):
    fmax_band, hold_band = inputs.bands["rzv_fmax"], inputs.bands["rzv_hold"]
    fmax_range = inputs.ranges["rzv_fmax"]
    fmax_step = "" if fmax_range.log_scale else f" ({number(fmax_range.step_above(0.0))} GHz higher)"
    fmax_rows, hold_rows = RAZAVI_BANDS["rzv_fmax"], RAZAVI_BANDS["rzv_hold"]
    lines = [
        "## Second simulation of the rzv_div2_1 search figures",
        "",
        "The signoff benches fmax_rzv_div2_1 and hold_rzv_div2_1 find fmax_ghz and phase_ns of rzv_div2_1, "
        "driven by ckgen_1, by bisection inside ngspice. This check reads each figure at one corner from "
        f"{relative(values_path)} and runs plain ngspice transients on the signoff run's extracted netlists of "
        "ckgen_1, rzv_div2_1 and sg13g2_inv_1, wired as in div_rzv_div2_1.sp (ckgen_1 and rzv_div2_1 on "
        "supplies of their own, and one sg13g2_inv_1 on each of Q and QB). fmax_ghz is checked at "
        f"{inputs.corners['rzv_fmax'].name}, where it is nearest its limit, and phase_ns at "
        f"{inputs.corners['rzv_hold'].name}, because a held phase rests on nodes that only leakage moves, "
        "and leakage is fastest at 125 C. ngspice writes v(ck), v(ckn), v(q) and v(qb), and Python "
        "judges the waveform without the benches' control blocks.",
        "",
        f"Q and QB are read where CKN rises through {SAMPLE_LEVEL * 100:.0f} % of the supply, at the end of each "
        "slave storing phase. At every reading one output must lie above mid-supply and the other below, and "
        "the high one must alternate between Q and QB. The higher output must reach the high band and the lower "
        "one, taken as a distance from VSS, must stay within the low band. Between two readings the output "
        "that is high at the second reading must cross mid-supply upwards once, and the other one not at all. "
        f"The fmax trials use the band of rows {fmax_rows[0]} and {fmax_rows[1]} (at least {fmax_band[0]:g} "
        f"and at most {fmax_band[1]:g} of the supply), and the hold trials the band of rows {hold_rows[0]} and "
        f"{hold_rows[1]} (at least {hold_band[0]:g} and at most {hold_band[1]:g}). A run with fewer than "
        f"{MIN_SAMPLES} readings after the settling time decides nothing.",
        "",
        f"An fmax trial clocks CK with ramps of a tenth of the period (at most 50 ps), caps the time step at "
        f"1/{RAZAVI_FMAX_STEPS_PER_PERIOD} of the period and judges {RAZAVI_FMAX_CYCLES} readings after "
        f"{RAZAVI_FMAX_SETTLE} cycles. fmax is confirmed when the cell divides at the figure and does not divide "
        f"one step of the bench's bisection above it{fmax_step}. A hold trial runs a lead-in at "
        f"{1e-9 / RAZAVI_HOLD_PERIOD:.4g} GHz with {RAZAVI_HOLD_RAMP * 1e12:.4g} ps ramps, holds CK high or "
        f"low for the trial phase and then runs {RAZAVI_HOLD_POST} more cycles, with the time step capped at "
        f"{RAZAVI_HOLD_TMAX * 1e9:.4g} ns. Lead-ins of {RAZAVI_HOLD_LEADS[0]} and of {RAZAVI_HOLD_LEADS[1]} "
        f"rising edges are run apart, so that each level is held in both states, and the first "
        f"{RAZAVI_HOLD_SETTLE} readings, which follow the master latch out of its symmetric power-up state, "
        "are not judged. For each held level the last "
        "reading before the held phase must show Q high in one run and QB high in the other. A fault before "
        f"the held phase, or fewer than {RAZAVI_HOLD_AFTER} readings after it, decides nothing. The held phase "
        "is confirmed when all four runs divide at the figure and at least one fails at twice the figure. When "
        "the figure is the top of the bench's search range, a failure cannot be sought inside the range, and "
        "the figure is confirmed as a bound when all four runs also divide at the end of the range.",
        "",
        "| figure | corner | signoff | trial at the figure | outcome | second trial | outcome | verdict |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        unit = row["figure"].unit
        side, value, text = row["second"]
        lines.append(
            f"| {row['figure'].name} | {row['corner'].name} | {number(row['value'])} {unit} | "
            f"{number(row['first'][0])} {unit} | {row['first'][1]} | {number(value)} {unit} "
            f"({RAZAVI_SIDES[side]}) | "
            f"{text} | {row['verdict']} |"
        )

    bounds = [row for row in rows if row["bound"]]
    for row in bounds:
        search = row["search"]
        unit = row["figure"].unit
        lines += [
            "",
            f"{row['figure'].name} at {row['corner'].name} ({number(row['value'])} {unit}) is the value that the "
            f"bench returns when every trial of its search from {number(search.low)} to {number(search.high)} "
            f"{unit} passes, so the limit lies above the range and is not known.",
        ]

    lines += [
        "",
        f"Each run is kept in {relative(build)}/FIGURE/CORNER/SIDE (with the held level and lead-in for the hold "
        "runs), where FIGURE is rzv_fmax or rzv_hold. The state before a held phase names the output that is "
        "high at the last reading before it, and the levels after it are those of Q and QB at the first reading "
        "after it. The high and low levels are the lowest high and the highest low over the judged readings.",
        "",
        "| figure | corner | side | trial | CK held | state before | Q, QB after | high | low | outcome |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        run, judgement = outcome.run, outcome.judgement
        if outcome.errors:
            text = "run failed: " + "; ".join(outcome.errors)
        elif judgement.divides is None:
            text = f"not decided, {judgement.reason}"
        else:
            text = judgement.reason if judgement.divides else f"fails, {judgement.reason}"
        after = ", ".join(share(level) for level in judgement.after) if judgement and judgement.after else "-"
        lines.append(
            f"| {run.figure.name} | {run.corner.name} | {RAZAVI_SIDES[run.side]} | "
            f"{number(run.value)} {run.figure.unit} | "
            f"{run.held or '-'} | {outcome.q_held or '-'} | {after} | "
            f"{share(judgement.high if judgement else None)} | {share(judgement.low if judgement else None)} | {text} |"
        )
    return lines


def razavi_part(arguments):
    """The section lines and whether a figure was not confirmed."""
    inputs = read_razavi_inputs(arguments)
    runs = razavi_plan(inputs)
    outcomes = razavi_execute(runs, inputs, arguments.build)
    rows = razavi_decide(outcomes, inputs)
    for row in rows:
        side, value, text = row["second"]
        print(
            f"{row['figure'].row} {row['corner'].name}: signoff {number(row['value'])}, at the figure "
            f"{row['first'][1]}, {RAZAVI_SIDES[side]} {number(value)} {text}: {row['verdict']}"
        )
    for outcome in outcomes:
        for error in outcome.errors:
            print(f"confirm.py: {outcome.run.folder(arguments.build)}: {error}", file=sys.stderr)
    refused = [row for row in rows if not row["confirmed"]]
    for row in refused:
        print(f"confirm.py: {row['figure'].row} at {row['corner'].name}: {row['verdict']}", file=sys.stderr)
    return razavi_section(rows, outcomes, inputs, arguments.values, arguments.build), bool(refused)


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"confirm the searched figures of {CELL} and {RAZAVI} by a second simulation"
    )
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--benches", type=Path, default=BENCHES)
    parser.add_argument("--load-netlist", type=Path, default=LOAD_NETLIST)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--report", type=Path)
    parser.add_argument("--netlists", type=Path, default=NETLISTS,
                        help=f"folder of the netlists of {', '.join(RAZAVI_PINS)}")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    only = parser.add_mutually_exclusive_group()
    only.add_argument("--power-only", action="store_true",
                      help=f"write only the hand calculation of the supply power (to {relative(POWER_REPORT)})")
    only.add_argument("--rzv-only", action="store_true",
                      help=f"write only the second simulation of {RAZAVI} (to {relative(RAZAVI_REPORT)})")
    only.add_argument("--pex-only", action="store_true",
                      help="write again only the section of the page on the capacitance of the dynamic nodes")
    arguments = parser.parse_args(argv)
    if arguments.power_only:
        return power_main(arguments)
    if arguments.rzv_only:
        return razavi_main(arguments)
    if arguments.pex_only:
        return pex_main(arguments)
    arguments.report = arguments.report or REPORT

    try:
        inputs = read_inputs(arguments)
    except InputError as error:
        print(f"confirm.py: {error}", file=sys.stderr)
        return 2

    # A power input that cannot be read fails the power check after the runs instead of stopping them,
    # so that the page still gets the results of the second simulation.
    try:
        power, power_fault = compare_power(arguments), ""
    except InputError as error:
        power, power_fault = [], str(error)
        print(f"confirm.py: {power_fault}", file=sys.stderr)

    runs = plan(inputs.values, inputs.slew_period)
    outcomes = execute(runs, inputs, arguments.build)
    rows = decide(outcomes, inputs)

    # as with the power, an unreadable input of rzv_div2_1 fails the run after the page is written
    try:
        razavi, razavi_failed = razavi_part(arguments)
    except InputError as error:
        razavi, razavi_failed = razavi_fault_lines(str(error)), True
        print(f"confirm.py: {RAZAVI}: not confirmed, {error}", file=sys.stderr)

    # as with the power, an unreadable capacitance input fails the run after the page is written
    pex_lines, pex_failed = pex_part(arguments)

    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    page = report(rows, outcomes, arguments.values, inputs.slew_period, power_lines(power, arguments, power_fault))
    arguments.report.write_text(page + "\n" + "\n".join(razavi) + "\n\n" + "\n".join(pex_lines) + "\n")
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
    if power_fault:
        print(f"confirm.py: {POWER.row}: not compared, {power_fault}", file=sys.stderr)
    power_failed = power_verdicts(power)
    return 1 if refused or power_fault or power_failed or razavi_failed or pex_failed else 0


def pex_part(arguments):
    """The section on the capacitance of the dynamic nodes, and whether it failed."""
    try:
        rows, version = confirm_pex.compare(arguments.netlist)
    except confirm_pex.PexCompareError as error:
        print(f"confirm.py: dynamic-node capacitance not compared, {error}", file=sys.stderr)
        return [confirm_pex.HEADING, "", f"The comparison could not be made: {error}"], True
    failed = [row["net"] for row in rows if not row["holds"]]
    for net in failed:
        print(f"confirm.py: {net}: klayout-pex and Magic differ by more than a factor of two", file=sys.stderr)
    return confirm_pex.lines(rows, version, arguments.netlist), bool(failed)


def pex_main(arguments):
    """Write again the capacitance section of the committed page, leaving its other sections as they are."""
    report_path = arguments.report or REPORT
    try:
        text = report_path.read_text()
    except OSError as error:
        print(f"confirm.py: cannot read {report_path}: {error}", file=sys.stderr)
        return 2
    lines, failed = pex_part(arguments)
    head = text.split("\n" + confirm_pex.HEADING + "\n")[0].rstrip("\n")
    report_path.write_text(head + "\n\n" + "\n".join(lines) + "\n")
    return 1 if failed else 0


def power_main(arguments):
    report_path = arguments.report or POWER_REPORT
    try:
        comparisons = compare_power(arguments)
    except InputError as error:
        print(f"confirm.py: {error}", file=sys.stderr)
        return 2

    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(power_lines(comparisons, arguments)) + "\n")
    return 1 if power_verdicts(comparisons) else 0


def razavi_fault_lines(fault):
    return [
        "## Second simulation of the rzv_div2_1 search figures",
        "",
        f"The search figures of {RAZAVI} were not simulated again ({fault}).",
    ]


def razavi_main(arguments):
    report_path = arguments.report or RAZAVI_REPORT
    try:
        lines, failed = razavi_part(arguments)
    except InputError as error:
        print(f"confirm.py: {error}", file=sys.stderr)
        return 2

    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(
        f"This file is generated by `{COMMAND} --rzv-only` from {relative(arguments.values)} and the simulations "
        "it runs. Edit benches/confirm.py, not this file.\n\n" + "\n".join(lines) + "\n"
    )
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
