import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from char import spice
from char.measure import leak_step
from char.verilog import CONSTRAINT_ENTRY, DELAY_ENTRY
from metalgridcheck.corners import CornerError, corners

COMMAND = "python -m char.confirm"

# the table points compared with the second simulation
ENERGY_ENTRY = (1, 1)
# off the diagonal, so that a swap of the constrained and related slews shows
CONSTRAINT_POINTS = {1: (0, 1), 0: (1, 0)}

# tolerances
ENERGY_SHARE = 0.10
ENERGY_FLOOR = 0.3e-15
LEAKAGE_SHARE = 0.10
TRANSITION_SHARE = 0.05
# delay and transition at the last clock slew: within 5 % or 2 ps
LAST_SLEW_SHARE = 0.05
LAST_SLEW_FLOOR = 2e-12
VERILOG_STEP = 1e-12
STATED_PUSH_OUT = 0.15
SHORTER_PUSH_OUT = 0.10
SHORTER_SHARE = 0.5
SHORTER_LEAST = 20e-12
SLEW_SPREAD = 1.1

# the characteriser's statements
SLEW_MARGIN = 1.5
KIT_TOP_SLEW = 2.5074e-9
PULSE_FLOOR = 1.01
GUARD = 0.05
# a width within this many guards of 1.01 ramps is taken as the floor of the characteriser's search, because the
# guard there rests on its own far CLK to Q delay
FLOOR_GUARDS = 1.25

# stimulus
RAMP_PER_SLEW = 1 / 0.6
QUICK_SLEW = 50e-12
RAIL = 0.1
FAR = 2e-9
PHASE = 2e-9
RACE_STEP = 10e-12
SETTLE_CYCLES = 3
JUDGED_CYCLES = 8
LEAST_PERIOD = 10e-9
SLEW_LOAD = 4e-15

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open|"
    r"undefined parameter|too (few|many) parameters|could not find a valid modelname|singular matrix",
    re.I | re.M,
)


class InputError(Exception):
    """An input of the check is missing or cannot be read."""


class RunError(Exception):
    """An ngspice run failed or left no usable waveform."""


# cells

@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    clock: str
    outputs: tuple
    complement: str = ""
    data: str = ""
    divides: bool = False
    lead: tuple = ()
    leak_program: tuple = ()
    # the characteriser's statement: max_capacitance is at most this load, at which the cell still divides
    function_load: float | None = None

    @property
    def driven(self):
        return (self.clock, self.data) if self.data else (self.clock,)

    @property
    def inputs(self):
        return tuple(pin for pin in (self.clock, self.complement, self.data) if pin)


def clock_pair(clock):
    return ((clock, 1), (clock, 0))


CELLS = {
    "ckgen_1": Cell("ckgen_1", ("CK", "CKP", "CKN", "VDD", "VSS"), "CK", ("CKP", "CKN"),
                    leak_program=clock_pair("CK")),
    "rzv_div2_1": Cell("rzv_div2_1", ("CK", "CKB", "Q", "QB", "VDD", "VSS"), "CK", ("Q", "QB"), complement="CKB",
                       divides=True, lead=clock_pair("CK"), leak_program=clock_pair("CK") * 2, function_load=4e-15),
    "tspc_dff_1": Cell("tspc_dff_1", ("D", "CLK", "Q", "VDD", "VSS"), "CLK", ("Q",), data="D", lead=clock_pair("CLK"),
                       leak_program=(("D", 1), ("CLK", 1), ("D", 0), ("CLK", 0), ("CLK", 1), ("D", 1), ("CLK", 0),
                                     ("D", 0), ("CLK", 1), ("CLK", 0), ("D", 1), ("CLK", 1), ("CLK", 0))),
    "tspc_div2_1": Cell("tspc_div2_1", ("CLK", "Q", "VDD", "VSS"), "CLK", ("Q",), divides=True, lead=clock_pair("CLK"),
                        leak_program=clock_pair("CLK") * 2),
}
# cells whose clock-slew limit the characteriser searches
SLEW_CELLS = ("rzv_div2_1", "tspc_dff_1", "tspc_div2_1")
PULSE_CELLS = ("tspc_dff_1", "tspc_div2_1")


# Liberty reader

TOKEN = re.compile(r'(?P<space>\s+|\\\r?\n)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"\n]*")'
                   r"|(?P<word>[A-Za-z0-9_.+\-!&|*'\[\]]+)|(?P<mark>[(){}:;,])", re.S)
UNITS = {
    "time_unit": {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6},
    "voltage_unit": {"1V": 1.0, "1mV": 1e-3},
    "leakage_power_unit": {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0},
}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


@dataclass
class Group:
    kind: str
    names: tuple
    line: int
    attributes: dict = field(default_factory=dict)
    complexes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"


@dataclass(frozen=True)
class Table:
    indices: tuple
    values: np.ndarray


def tokens(text):
    found, at, line = [], 0, 1
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise InputError(f"line {line}: cannot read {text[at:at + 20].splitlines()[0]!r}")
        if match.lastgroup in ("word", "string", "mark"):
            found.append((match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        at = match.end()
    return found


def parse_liberty(text):
    """The library group of a Liberty text; anything outside groups, simple and complex attributes is refused."""
    items = tokens(text)
    at = 0

    def take(kinds, what):
        nonlocal at
        if at >= len(items):
            raise InputError(f"the text ends where {what} is expected")
        kind, value, line = items[at]
        if kind not in kinds and value not in kinds:
            raise InputError(f"line {line}: {value!r} where {what} is expected")
        at += 1
        return value, line

    def value_of(text):
        return text[1:-1] if text.startswith('"') else text

    def body(group):
        nonlocal at
        while True:
            if at >= len(items):
                raise InputError(f"line {group.line}: {group.title} is not closed")
            if items[at][1] == "}":
                at += 1
                return
            name, line = take(("word",), "an attribute or group name")
            mark, _ = take((":", "("), f"':' or '(' after {name}")
            if mark == ":":
                value, _ = take(("word", "string"), f"the value of {name}")
                take((";",), f"';' after the value of {name}")
                if name in group.attributes:
                    raise InputError(f"line {line}: {name} is given twice in {group.title}")
                group.attributes[name] = value_of(value)
                continue
            arguments = []
            if at < len(items) and items[at][1] == ")":
                at += 1
            else:
                while True:
                    value, _ = take(("word", "string"), f"an argument of {name}")
                    arguments.append(value_of(value))
                    mark, _ = take((",", ")"), f"',' or ')' in the arguments of {name}")
                    if mark == ")":
                        break
            mark, _ = take((";", "{"), f"';' or '{{' after {name} (...)")
            if mark == ";":
                if name in group.complexes:
                    raise InputError(f"line {line}: {name} is given twice in {group.title}")
                group.complexes[name] = tuple(arguments)
            else:
                child = Group(name, tuple(arguments), line)
                body(child)
                group.groups.append(child)

    name, line = take(("word",), "the library group")
    if name != "library":
        raise InputError(f"line {line}: the text opens with {name}, not a library group")
    take(("(",), "'(' after library")
    title, _ = take(("word", "string"), "the library name")
    take((")",), "')' after the library name")
    take(("{",), "'{' after library (...)")
    root = Group("library", (value_of(title),), line)
    body(root)
    if at != len(items):
        raise InputError(f"line {items[at][2]}: {items[at][1]!r} after the end of the library group")
    return root


def numbers(text, where):
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        raise InputError(f"{where}: cannot read the numbers {text!r}") from None
    if not all(math.isfinite(value) for value in found):
        raise InputError(f"{where}: {text!r} holds a number that is not finite")
    return found


class Library:
    """One Liberty file: its groups, its units in SI and its tables, every one of them checked when read."""

    def __init__(self, root, path):
        self.root, self.path = root, Path(path)
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for group in root.children(kind):
                if len(group.names) != 1:
                    raise InputError(f"{self.path}: line {group.line}: {group.title} has no single name")
                self.templates[group.names[0]] = group
        for unit, known in UNITS.items():
            given = root.attributes.get(unit)
            if given not in known:
                raise InputError(f"{self.path}: {unit} is {given!r}, not one of {', '.join(known)}")
        self.time = UNITS["time_unit"][root.attributes["time_unit"]]
        self.voltage = UNITS["voltage_unit"][root.attributes["voltage_unit"]]
        self.leakage = UNITS["leakage_power_unit"][root.attributes["leakage_power_unit"]]
        load_unit = root.complexes.get("capacitive_load_unit", ())
        if len(load_unit) != 2 or load_unit[1].lower() not in CAPACITANCE_UNITS:
            raise InputError(f"{self.path}: capacitive_load_unit is {load_unit!r}, not (number, pf or ff)")
        self.capacitance = numbers(load_unit[0], f"{self.path}: capacitive_load_unit")[0] * CAPACITANCE_UNITS[load_unit[1].lower()]
        self.energy = self.voltage * self.capacitance
        self.default_max_transition = self.number(root, "default_max_transition") * self.time
        self.tables = {}
        self._check(root)

    def _check(self, group):
        for child in group.groups:
            if "values" in child.complexes:
                self.tables[id(child)] = self._table(child)
            self._check(child)

    def _table(self, group):
        where = f"{self.path}: line {group.line}: {group.title}"
        template = self.templates.get(group.names[0]) if group.names else None
        indices = []
        for number in (1, 2, 3):
            name = f"index_{number}"
            given = group.complexes.get(name) or (template.complexes.get(name) if template else None)
            if given is None:
                break
            if len(given) != 1:
                raise InputError(f"{where}: {name} is not one quoted list")
            axis = numbers(given[0], f"{where}: {name}")
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise InputError(f"{where}: {name} does not rise")
            indices.append(np.array(axis))
        if not indices:
            raise InputError(f"{where}: the table has no index_1 and its template gives none")
        if len(indices) > 2:
            raise InputError(f"{where}: a table of {len(indices)} axes is not read")
        rows = [numbers(row, f"{where}: values") for row in group.complexes["values"]]
        shape = (1, len(indices[0])) if len(indices) == 1 else (len(indices[0]), len(indices[1]))
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise InputError(f"{where}: values hold rows of {[len(row) for row in rows]} numbers, "
                             f"where the axes need {shape[0]} of {shape[1]}")
        values = np.array(rows)
        return Table(tuple(indices), values[0] if len(indices) == 1 else values)

    def table(self, owner, kind):
        found = owner.children(kind)
        if len(found) != 1:
            raise InputError(f"{self.path}: {owner.title} (line {owner.line}) has {len(found)} {kind} tables, not one")
        if id(found[0]) not in self.tables:
            raise InputError(f"{self.path}: line {found[0].line}: {found[0].title} has no values")
        return self.tables[id(found[0])]

    def number(self, group, name):
        if name not in group.attributes:
            raise InputError(f"{self.path}: {group.title} (line {group.line}) has no {name}")
        return numbers(group.attributes[name], f"{self.path}: {group.title}: {name}")[0]

    def cell(self, name):
        found = [group for group in self.root.children("cell") if group.names == (name,)]
        if len(found) != 1:
            raise InputError(f"{self.path} holds {len(found)} cell groups for {name}, not one")
        return found[0]

    def pin(self, cell, name):
        found = [group for group in cell.children("pin") if group.names == (name,)]
        if len(found) != 1:
            raise InputError(f"{self.path}: cell {cell.names[0]} has {len(found)} pin groups for {name}, not one")
        return found[0]

    def timing(self, pin, related, kind):
        found = [group for group in pin.children("timing")
                 if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
        if len(found) != 1:
            raise InputError(f"{self.path}: {pin.title} (line {pin.line}) has {len(found)} {kind} timing groups "
                             f"related to {related}, not one")
        return found[0]

    def power(self, pin, related):
        found = [group for group in pin.children("internal_power") if group.attributes.get("related_pin") == related]
        if len(found) != 1:
            raise InputError(f"{self.path}: {pin.title} (line {pin.line}) has {len(found)} internal_power groups "
                             f"related to {related}, not one")
        return found[0]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"the Liberty file {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the Liberty file {path}: {error}") from error
    try:
        root = parse_liberty(text)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    return Library(root, path)


# figures read from a library

@dataclass(frozen=True)
class EnergyFigures:
    slew: float
    data_slew: float
    load: float
    rise: dict
    fall: dict


@dataclass(frozen=True)
class Constraint:
    kind: str
    edge: int
    entry: tuple
    data_slew: float
    clock_slew: float
    value: float


@dataclass(frozen=True)
class CellFigures:
    cell: Cell
    energy: EnergyFigures
    leakage: dict
    constraints: tuple
    max_transition: float
    max_capacitance: dict
    transitions: dict
    first_slew: float
    first_load: float
    default_max_transition: float
    # {(output, edge): (delay, transition)} of the arcs from the clock at the last slew and the first load
    last_slew_arcs: dict = field(default_factory=dict)
    last_slew: float = 0.0


def when_levels(text, where):
    levels = {}
    for term in text.split("&"):
        term = term.strip()
        pin = term.lstrip("!")
        if not re.fullmatch(r"[A-Za-z_]\w*", pin) or len(term) - len(pin) > 1 or pin in levels:
            raise InputError(f"{where}: cannot read the state {text!r}")
        levels[pin] = 0 if term.startswith("!") else 1
    return levels


def cell_figures(library, cell):
    group = library.cell(cell.name)
    clock = library.pin(group, cell.clock)
    for pin in cell.inputs + cell.outputs:
        library.pin(group, pin)

    first = cell.outputs[0]
    tables = {pin: library.power(library.pin(group, pin), cell.clock) for pin in cell.outputs}
    rise = {pin: library.table(power, "rise_power") for pin, power in tables.items()}
    fall = {pin: library.table(power, "fall_power") for pin, power in tables.items()}
    axis = rise[first].indices
    if len(axis) != 2 or any(len(index) <= entry for index, entry in zip(axis, ENERGY_ENTRY)):
        raise InputError(f"{library.path}: {cell.name} {first} rise_power has no entry {list(ENERGY_ENTRY)}")
    slew = axis[0][ENERGY_ENTRY[0]] * library.time
    load = axis[1][ENERGY_ENTRY[1]] * library.capacitance
    data_slew = slew
    if cell.data:
        passive = library.pin(group, cell.data).children("internal_power")
        if not passive:
            raise InputError(f"{library.path}: {cell.name} {cell.data} has no internal_power")
        data_axis = library.table(passive[0], "rise_power").indices[0]
        data_slew = data_axis[min(ENERGY_ENTRY[0], len(data_axis) - 1)] * library.time
    pick = {pin: (rise[pin].values[ENERGY_ENTRY] * library.energy, fall[pin].values[ENERGY_ENTRY] * library.energy)
            for pin in cell.outputs}
    energy = EnergyFigures(slew, data_slew, load, {pin: pick[pin][0] for pin in pick}, {pin: pick[pin][1] for pin in pick})

    leakage = {}
    for state in group.children("leakage_power"):
        where = f"{library.path}: {cell.name} leakage_power (line {state.line})"
        if "when" not in state.attributes:
            raise InputError(f"{where} has no when")
        leakage[state.attributes["when"]] = (when_levels(state.attributes["when"], where),
                                             library.number(state, "value") * library.leakage)
    if not leakage:
        raise InputError(f"{library.path}: {cell.name} has no leakage_power state")

    constraints = []
    if cell.data:
        data = library.pin(group, cell.data)
        for kind in ("setup", "hold"):
            timing = library.timing(data, cell.clock, f"{kind}_rising")
            for edge, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                table = library.table(timing, name)
                entry = CONSTRAINT_POINTS[edge]
                if len(table.indices) != 2 or any(len(index) <= at for index, at in zip(table.indices, entry)):
                    raise InputError(f"{library.path}: {cell.name} {kind} {name} has no entry {list(entry)}")
                constraints.append(Constraint(kind, edge, entry, table.indices[0][entry[0]] * library.time,
                                              table.indices[1][entry[1]] * library.time,
                                              table.values[entry] * library.time))
    if cell.name in PULSE_CELLS:
        timing = library.timing(clock, cell.clock, "min_pulse_width")
        for edge, name in ((1, "rise_constraint"), (0, "fall_constraint")):
            table = library.table(timing, name)
            if len(table.indices) != 1:
                raise InputError(f"{library.path}: {cell.name} min_pulse_width {name} is not a table of one axis")
            slew = table.indices[0][0] * library.time
            constraints.append(Constraint("pulse", edge, (0,), slew, slew, table.values[0] * library.time))

    max_capacitance, transitions = {}, {}
    for pin in cell.outputs:
        output = library.pin(group, pin)
        max_capacitance[pin] = library.number(output, "max_capacitance") * library.capacitance
        arcs = output.children("timing")
        if not arcs:
            raise InputError(f"{library.path}: {cell.name} {pin} has no timing group")
        for timing in arcs:
            for edge, name in ((1, "rise_transition"), (0, "fall_transition")):
                table = library.table(timing, name)
                if len(table.indices) != 2:
                    raise InputError(f"{library.path}: {cell.name} {pin} {name} is not a table of two axes")
                transitions.setdefault((pin, edge), []).append(Table(
                    (table.indices[0] * library.time, table.indices[1] * library.capacitance), table.values * library.time))
    first_table = transitions[first, 1][0]
    last_slew, last_slew_arcs = last_slew_figures(library, group, cell)
    return CellFigures(cell, energy, leakage, tuple(constraints), library.number(clock, "max_transition") * library.time,
                       max_capacitance, transitions, first_table.indices[0][0], first_table.indices[1][0],
                       library.default_max_transition, last_slew_arcs, last_slew)


def last_slew_figures(library, group, cell):
    """The last clock slew of the tables and {(output, edge): (delay, transition)} there at the first load, from the
    timing groups of each output related to the clock."""
    found, slews = {}, set()
    for pin in cell.outputs:
        output = library.pin(group, pin)
        arcs = [timing for timing in output.children("timing") if timing.attributes.get("related_pin") == cell.clock]
        if len(arcs) != 1:
            raise InputError(f"{library.path}: {cell.name} {pin} has {len(arcs)} timing groups related to "
                             f"{cell.clock}, not one")
        for edge, delay_name, transition_name in ((1, "cell_rise", "rise_transition"),
                                                  (0, "cell_fall", "fall_transition")):
            delay, transition = library.table(arcs[0], delay_name), library.table(arcs[0], transition_name)
            if len(delay.indices) != 2 or len(transition.indices) != 2:
                raise InputError(f"{library.path}: {cell.name} {pin} {delay_name} is not a table of two axes")
            slews.add(float(delay.indices[0][-1]))
            found[pin, edge] = (delay.values[-1, 0] * library.time, transition.values[-1, 0] * library.time)
    if len(slews) != 1:
        raise InputError(f"{library.path}: {cell.name} has tables that end at different clock slews {sorted(slews)}")
    return slews.pop() * library.time, found


# other inputs

def read_netlists(folder, names):
    found = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        ports = spice.subcircuit_ports(path, name)
        if sorted(port.upper() for port in ports) != sorted(CELLS[name].ports):
            raise InputError(f"{path}: .subckt {name} has ports {' '.join(ports)}, where the cell has "
                             f"{' '.join(CELLS[name].ports)}")
        found[name] = (path.resolve(), ports)
    return found


SPECIFY_DELAY = re.compile(r"\(\s*(?:posedge\s+)?(\w+)\s*=>\s*\(?\s*(\w+)(?:\s*:\s*[\w']+)?\s*\)?\s*\)\s*=\s*"
                           r"\(\s*(-?[\d.]+)\s*,\s*(-?[\d.]+)\s*\)\s*;")
SPECIFY_SETUPHOLD = re.compile(r"\$setuphold\s*\(\s*posedge\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,\s*(-?[\d.]+)\s*,"
                               r"\s*(-?[\d.]+)\s*(?:,\s*\w+\s*)?\)\s*;")
SPECIFY_WIDTH = re.compile(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(-?[\d.]+)\s*(?:,\s*-?[\d.]+\s*)?"
                           r"(?:,\s*\w+\s*)?\)\s*;")
TIMESCALE = re.compile(r"^`timescale\s+1\s*(ns|ps)\s*/\s*1\s*(ns|ps|fs)\s*$", re.M)


def read_verilog(path, name):
    """{(figure, pin, related, edge): seconds} of the specify block of a Verilog model."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"the Verilog model {path} is missing")
    text = path.read_text(errors="replace")
    scale = TIMESCALE.search(text)
    if not scale:
        raise InputError(f"{path} has no `timescale 1ns/1ps or 1ps/1ps line")
    unit = 1e-9 if scale[1] == "ns" else 1e-12
    if not re.search(rf"^\s*module\s+{re.escape(name)}\b", text, re.M):
        raise InputError(f"{path} holds no module {name}")
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    if not block:
        raise InputError(f"{path} has no specify block")
    found = {}
    for line in block[1].splitlines():
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        if match := SPECIFY_DELAY.fullmatch(line):
            related, pin, rise, fall = match.groups()
            entries = {("delay", pin, related, 1): rise, ("delay", pin, related, 0): fall}
        elif match := SPECIFY_SETUPHOLD.fullmatch(line):
            clock, word, data, setup, hold = match.groups()
            edge = int(word == "posedge")
            entries = {("setup", data, clock, edge): setup, ("hold", data, clock, edge): hold}
        elif match := SPECIFY_WIDTH.fullmatch(line):
            word, clock, width = match.groups()
            entries = {("pulse", clock, clock, int(word == "posedge")): width}
        else:
            raise InputError(f"{path}: cannot read the specify line {line!r}")
        for key, value in entries.items():
            if key in found:
                raise InputError(f"{path}: the specify block gives {key[0]} of {key[1]} twice")
            found[key] = numbers(value, f"{path}: {line}")[0] * unit
    if not found:
        raise InputError(f"{path}: the specify block is empty")
    return found


def liberty_specify(library, cell):
    """The Liberty figures that each specify entry should carry, keyed as read_verilog keys them."""
    group = library.cell(cell.name)
    found = {}
    for pin in cell.outputs:
        output = library.pin(group, pin)
        for timing in output.children("timing"):
            related = timing.attributes.get("related_pin")
            for edge, name in ((1, "cell_rise"), (0, "cell_fall")):
                table = library.table(timing, name)
                if len(table.indices) != 2:
                    raise InputError(f"{library.path}: {cell.name} {pin} {name} is not a table of two axes")
                found["delay", pin, related, edge] = table.values[DELAY_ENTRY] * library.time
    if cell.data:
        data = library.pin(group, cell.data)
        for kind in ("setup", "hold"):
            timing = library.timing(data, cell.clock, f"{kind}_rising")
            for edge, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                found[kind, cell.data, cell.clock, edge] = library.table(timing, name).values[CONSTRAINT_ENTRY] * library.time
    clock = library.pin(group, cell.clock)
    for timing in clock.children("timing"):
        if timing.attributes.get("timing_type") == "min_pulse_width":
            for edge, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                found["pulse", cell.clock, cell.clock, edge] = np.ravel(library.table(timing, name).values)[0] * library.time
    return found


# waveforms

def ramp(slew):
    return slew * RAMP_PER_SLEW


@dataclass(frozen=True)
class Change:
    """An input edge whose 50 % point falls at time."""

    time: float
    pin: str
    level: int
    slew: float


@dataclass
class Run:
    cell: Cell
    start: dict
    changes: list
    load: float
    stop: float
    step: float


def pwl_points(cell, start, changes, vdd):
    """Straight ramps from rail to rail on each driven input; the complement input mirrors the clock."""
    found = {}
    for pin in cell.driven:
        level = start[pin]
        points = [(0.0, level * vdd)]
        for change in sorted((change for change in changes if change.pin == pin), key=lambda change: change.time):
            if change.level == level:
                raise ValueError(f"{cell.name}: {pin} is set to {level} at {change.time:.4g} s where it already is")
            half = ramp(change.slew) / 2
            if change.time - half <= points[-1][0]:
                raise ValueError(f"{cell.name}: edges of {pin} overlap at {change.time:.4g} s")
            points += [(change.time - half, level * vdd), (change.time + half, change.level * vdd)]
            level = change.level
        found[pin] = points
    if cell.complement:
        found[cell.complement] = [(moment, vdd - volts) for moment, volts in found[cell.clock]]
    return found


def deck(run, netlist, ports, corner, kit):
    cell = run.cell
    probes = [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs] + ["i(vvdd)"]
    lines = [f"* second simulation of {cell.name} at {corner.name}", *spice.header(kit, corner), f".include {netlist}",
             f"xdut {' '.join(port.lower() for port in ports)} {cell.name}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin, points in pwl_points(cell, run.start, run.changes, corner.vdd).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(f'{t:.12g} {v:.6g}' for t, v in points)})")
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 {run.load:.6g}" for pin in cell.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
              f"tran {run.step / 10:.6g} {run.stop:.12g} 0 {run.step:.6g}", f"wrdata waves.txt {' '.join(probes)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Waves:
    time: np.ndarray
    volts: dict
    supply: np.ndarray
    vdd: float

    def at(self, pin, moment):
        return float(np.interp(moment, self.time, self.volts[pin]))

    def level(self, pin, moment):
        return int(self.at(pin, moment) > self.vdd / 2)

    def crossings(self, pin, share, rising, start=-math.inf, end=math.inf):
        return crossings(self.time, self.volts[pin], share * self.vdd, rising, start, end)

    def charge(self, start, end, baseline=0.0):
        return integral(self.time, self.supply - baseline, start, end)

    def mean(self, start, end):
        return self.charge(start, end) / (end - start)


def crossings(times, values, level, rising, start=-math.inf, end=math.inf):
    """Interpolated times at which values pass level in the given sense, within start and end."""
    values = np.asarray(values) - level
    if not rising:
        values = -values
    at = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    found = times[at] + (times[at + 1] - times[at]) * -values[at] / (values[at + 1] - values[at])
    return [float(moment) for moment in found if start <= moment <= end]


def integral(times, values, start, end):
    inside = (times > start) & (times < end)
    moments = np.concatenate([[start], times[inside], [end]])
    samples = np.interp(moments, times, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(moments)))


def simulate(folder, run, netlist, ports, corner, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("waves.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(run, netlist, ports, corner, kit))
    (folder / ".spiceinit").write_text(spice.spiceinit(kit))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    said = (folder / "run.log").read_text(errors="replace")
    failures = [line.strip() for line in said.splitlines() if FAILURE.search(line)]
    if done.returncode or failures:
        raise RunError(f"ngspice failed in {folder}: {failures[0] if failures else f'exit code {done.returncode}'}")
    return read_waves(folder / "waves.txt", run, corner.vdd)


def read_waves(path, run, vdd):
    if not path.is_file():
        raise RunError(f"ngspice left no {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    pins = run.cell.inputs + run.cell.outputs
    if names != ["time"] + [f"v({pin.lower()})" for pin in pins] + ["i(vvdd)"]:
        raise RunError(f"{path} has the columns {names}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise RunError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise RunError(f"{path} is garbled")
    if data[-1, 0] < run.stop * (1 - 1e-9):
        raise RunError(f"{path} ends at {data[-1, 0]:.4g} s, before {run.stop:.4g} s")
    volts = {pin: data[:, 1 + at] for at, pin in enumerate(pins)}
    # ngspice gives the current into the source's positive node, and the cell draws the opposite
    return Waves(data[:, 0], volts, -data[:, -1], vdd)


# switching energy and output transitions

@dataclass
class Edge:
    """What one measured input change did."""

    pin: str
    level: int
    switched: dict
    energy: float
    transitions: dict
    # from the change's 50 % point to the output's last 50 % crossing in the window
    delays: dict = field(default_factory=dict)


def spacing(slews, load):
    """The characteriser's time from one change to the next, so that each energy window has its length."""
    return 1.5e-9 + 2 * ramp(max(list(slews) + [QUICK_SLEW])) + 60e3 * load


def edge_program(cell):
    """(pin, level) changes after the lead-in: the clock both ways with each output rising and falling, and for the
    flip-flop a rising clock edge that stores the level Q already holds."""
    if cell.data:
        return ((cell.data, 1), (cell.clock, 1), (cell.clock, 0), (cell.data, 0), (cell.clock, 1), (cell.clock, 0),
                (cell.clock, 1), (cell.clock, 0))
    return clock_pair(cell.clock) * 2


def start_levels(cell):
    return {pin: 0 for pin in cell.driven}


def timeline(changes, first, step, slews):
    return [Change(first + at * step, pin, level, slews[pin]) for at, (pin, level) in enumerate(changes)]


def edges_run(cell, slew, data_slew, load, lead_slew=QUICK_SLEW):
    """A lead-in with its clock edges at lead_slew (quick by default) and its data edges quick, then the edge program
    at the point's slews, one change each window and a whole window of rest before the first."""
    slews = {cell.clock: slew, cell.data: data_slew} if cell.data else {cell.clock: slew}
    step = spacing(list(slews.values()) + [lead_slew], load)
    lead_slews = {pin: QUICK_SLEW for pin in cell.driven}
    lead_slews[cell.clock] = lead_slew
    lead = timeline(cell.lead, step, step, lead_slews)
    program = timeline(edge_program(cell), (1 + len(lead)) * step, step, slews)
    stop = program[-1].time + step
    return Run(cell, start_levels(cell), lead + program, load, stop, min(step / 40, 50e-12)), program, step


def last_slew_run(cell, slew, load):
    """The run of edges_run with every clock edge at slew, the lead-in's too, so that each measured edge follows
    clock edges of the same slew. Data edges stay quick."""
    return edges_run(cell, slew, QUICK_SLEW, load, lead_slew=slew)


def slowest_arcs(cell, edges):
    """{(output, edge): (delay, transition)}, each the largest over the clock edges that switch the output that way."""
    found = {}
    for edge in edges:
        if edge.pin != cell.clock:
            continue
        for pin, level in edge.switched.items():
            old = found.get((pin, level), (-math.inf, -math.inf))
            found[pin, level] = (max(old[0], edge.delays[pin]), max(old[1], edge.transitions[pin]))
    return found


def window(program, at, stop):
    """From the start of a change's ramp to the start of the next change's ramp."""
    begin = program[at].time - ramp(program[at].slew) / 2
    end = program[at + 1].time - ramp(program[at + 1].slew) / 2 if at + 1 < len(program) else stop
    return begin, end


def measure_edges(cell, waves, program, step, load, stop):
    """Energy, output transitions and delays of each change: the energy is the supply charge over its window, less the
    mean current of the last 30 % of the window before, times vdd, less C V2 for each output that rose."""
    vdd = waves.vdd
    found = []
    for at, change in enumerate(program):
        begin, end = window(program, at, stop)
        baseline = waves.mean(begin - 0.3 * step, begin)
        switched, transitions, delays = {}, {}, {}
        for pin in cell.outputs:
            before, after = waves.at(pin, begin) / vdd, waves.at(pin, end) / vdd
            if RAIL < before < 1 - RAIL or RAIL < after < 1 - RAIL:
                raise RunError(f"{pin} is at {before:.2f} and {after:.2f} of the supply around the {change.pin} "
                               f"edge at {change.time * 1e9:.4g} ns, not at a rail")
            if round(before) != round(after):
                switched[pin] = int(round(after))
                transitions[pin] = transition(waves, pin, bool(switched[pin]), begin, end)
                delays[pin] = waves.crossings(pin, 0.5, bool(switched[pin]), begin, end)[-1] - change.time
            elif waves.crossings(pin, 0.5, before < 0.5, begin, end):
                raise RunError(f"{pin} glitches past half the supply after the {change.pin} edge at "
                               f"{change.time * 1e9:.4g} ns")
        energy = vdd * waves.charge(begin, end, baseline) - sum(load * vdd ** 2 for level in switched.values() if level)
        found.append(Edge(change.pin, change.level, switched, energy, transitions, delays))
    return found


def transition(waves, pin, rising, start, end):
    """The 20 to 80 % time around the last half-supply crossing in the window."""
    middle = waves.crossings(pin, 0.5, rising, start, end)
    if not middle:
        raise RunError(f"{pin} does not cross half the supply between {start:.4g} s and {end:.4g} s")
    low, high = (0.2, 0.8) if rising else (0.8, 0.2)
    before = waves.crossings(pin, low, rising, start, middle[-1])
    after = waves.crossings(pin, high, rising, middle[-1], end)
    if not before or not after:
        raise RunError(f"{pin} does not pass 20 and 80 % of the supply around {middle[-1]:.4g} s")
    return after[0] - before[-1]


def edge_energies(cell, edges):
    """{(output, level): joules} by the Liberty rule: outputs switched by one clock edge share its energy, and a clock
    edge that also occurs without switching an output leaves that quiet energy out of the output's figure."""
    clocked = [edge for edge in edges if edge.pin == cell.clock]
    found = {}
    for level in (1, 0):
        quiet = [edge.energy for edge in clocked if edge.level == level and not edge.switched]
        quiet_energy = float(np.mean(quiet)) if quiet else 0.0
        for edge in clocked:
            if edge.level != level:
                continue
            for pin, direction in edge.switched.items():
                found.setdefault((pin, direction), []).append((edge.energy - quiet_energy) / len(edge.switched))
    return {key: float(np.mean(values)) for key, values in found.items()}


def slowest_transitions(edges):
    found = {}
    for edge in edges:
        for pin, value in edge.transitions.items():
            key = (pin, edge.switched[pin])
            found[key] = max(found.get(key, 0.0), value)
    return found


# leakage

def leakage_run(cell, slew, load, hold):
    """Each change of the cell's program held as long as the Liberty states, the lead-in too, at the first slew
    and load."""
    first = 0.5e-9 + ramp(QUICK_SLEW)
    lead = timeline(cell.lead, first, hold, {pin: QUICK_SLEW for pin in cell.driven})
    program = timeline(cell.leak_program, first + len(lead) * hold, hold, {pin: slew for pin in cell.driven})
    stop = program[-1].time + hold
    return Run(cell, start_levels(cell), lead + program, load, stop, hold / 100), program


def held_states(cell, waves, program, stop):
    """[(levels, watts)] of each change: supply power averaged over the second half of its window. A change after
    which an output moves again later in the window did not set a held state, and is left out."""
    found, levels = [], start_levels(cell)
    for at, change in enumerate(program):
        levels = {**levels, change.pin: change.level}
        begin, end = window(program, at, stop)
        middle = (begin + end) / 2
        readings = (begin + 0.1 * (end - begin), middle, end)
        state = dict(levels)
        if cell.complement:
            state[cell.complement] = 1 - levels[cell.clock]
        held = True
        for pin in cell.outputs:
            held = held and len({waves.level(pin, moment) for moment in readings}) == 1
            state[pin] = waves.level(pin, end)
        if held:
            found.append((state, waves.vdd * waves.mean(middle, end)))
    return found


# setup, hold and pulse width

@dataclass(frozen=True)
class Outcome:
    """What one race trial did: whether Q moved once to the level it should store, and its CLK to Q delay."""

    stores: bool
    delay: float | None
    reason: str = ""


def race_run(cell, constraint, gap, load):
    """(run, storing clock edge, level Q must store or None for a toggle, level Q holds before or None) of one trial.

    A quick clock pulse first stores the level opposite to the one under test. A setup trial moves D gap before the
    storing edge, and a hold trial gap after it. A high pulse stores at its rising edge and a low pulse at the rising
    edge that ends it."""
    clock, data, edge = cell.clock, cell.data, constraint.edge
    reach = ramp(constraint.clock_slew) + ramp(constraint.data_slew) + ramp(QUICK_SLEW)
    lead = [Change(0.5e-9, clock, 1, QUICK_SLEW), Change(0.5e-9 + PHASE, clock, 0, QUICK_SLEW)]
    prepare = 0.5e-9 + 1.5 * PHASE
    storing = prepare + 1.5 * PHASE + FAR + 2 * reach
    if constraint.kind == "setup":
        start = {clock: 0, data: 1 - edge}
        changes = [Change(storing - gap, data, edge, constraint.data_slew), Change(storing, clock, 1, constraint.clock_slew)]
        expected, before, last = edge, 1 - edge, storing - min(gap, 0)
    elif constraint.kind == "hold":
        start = {clock: 0, data: edge}
        changes = [Change(prepare, data, 1 - edge, QUICK_SLEW), Change(storing, clock, 1, constraint.clock_slew),
                   Change(storing + gap, data, edge, constraint.data_slew)]
        expected, before, last = 1 - edge, edge, storing + max(gap, 0)
    elif constraint.kind == "pulse" and edge == 1:
        start = {clock: 0, **({data: 0} if data else {})}
        changes = [Change(prepare, data, 1, QUICK_SLEW)] if data else []
        changes += [Change(storing, clock, 1, constraint.clock_slew), Change(storing + gap, clock, 0, constraint.clock_slew)]
        expected, before = (1, 0) if data else (None, None)
        last = storing + gap
    elif constraint.kind == "pulse":
        start = {clock: 0, **({data: 0} if data else {})}
        changes = [Change(prepare, clock, 1, QUICK_SLEW)]
        changes += [Change(prepare + PHASE / 2, data, 1, QUICK_SLEW)] if data else []
        changes += [Change(storing - gap, clock, 0, constraint.clock_slew), Change(storing, clock, 1, constraint.clock_slew)]
        expected, before = (1, 0) if data else (None, None)
        last = storing
    else:
        raise ValueError(f"no constraint is called {constraint.kind!r}")
    stop = last + reach + PHASE
    run = Run(cell, start, sorted(lead + changes, key=lambda change: change.time), load, stop, RACE_STEP)
    return run, storing, expected, before


def race_outcome(waves, pin, storing, expected, before, clock_ramp):
    """Whether Q moved once from before to expected after the storing clock edge, and when it crossed half the
    supply; a divider's levels are read from Q just before the edge."""
    start = storing - clock_ramp / 2
    found = waves.at(pin, start) / waves.vdd
    if before is None:
        before = int(found > 0.5)
        expected = 1 - before
    if abs(found - before) > RAIL:
        raise RunError(f"{pin} is at {found:.2f} of the supply before the storing edge, not at a rail")
    final = waves.at(pin, waves.time[-1]) / waves.vdd
    if abs(final - expected) > RAIL:
        return Outcome(False, None, f"{pin} ends at {final:.2f} of the supply, not at {expected}")
    there = waves.crossings(pin, 0.5, bool(expected), start)
    back = waves.crossings(pin, 0.5, not expected, start)
    if len(there) != 1 or back:
        return Outcome(False, None, f"{pin} crosses half the supply {len(there) + len(back)} times")
    return Outcome(True, there[0] - storing)


def shorter(constraint):
    """The value less the larger of half its magnitude and 20 ps; a pulse no narrower than 1.01 times its ramp,
    because a narrower one never reaches the rails and lies outside the characteriser's search."""
    value = constraint.value - max(SHORTER_SHARE * abs(constraint.value), SHORTER_LEAST)
    if constraint.kind == "pulse":
        return max(value, PULSE_FLOOR * ramp(constraint.clock_slew))
    return value


def at_floor(constraint, far_delay):
    """Whether a pulse width is 1.01 times its own ramp plus the guard, where the characteriser's search ends."""
    if constraint.kind != "pulse":
        return False
    floor = PULSE_FLOOR * ramp(constraint.clock_slew)
    return constraint.value <= floor + FLOOR_GUARDS * GUARD * far_delay or shorter(constraint) >= constraint.value


def far_gap(constraint):
    return ramp(constraint.clock_slew) + PHASE if constraint.kind == "pulse" else FAR


# clock-slew limit

def data_level(cycle):
    """The flip-flop's data at each rising edge: two cycles low, two high."""
    return (cycle // 2) % 2


def slew_run(cell, slew):
    """The clock at one slew for 3 settling and 8 judged cycles, each phase holding both ramps and 2 ns, and at
    least 10 ns a cycle; the flip-flop's data moves in the low phases with quick edges."""
    clock_ramp = ramp(slew)
    period = max(LEAST_PERIOD, 4 * clock_ramp + 4e-9)
    first = 1e-9 + clock_ramp
    changes = []
    for cycle in range(SETTLE_CYCLES + JUDGED_CYCLES + 1):
        rise = first + cycle * period
        changes += [Change(rise, cell.clock, 1, slew), Change(rise + period / 2, cell.clock, 0, slew)]
        if cell.data and data_level(cycle + 1) != data_level(cycle):
            changes.append(Change(rise + 0.75 * period, cell.data, data_level(cycle + 1), QUICK_SLEW))
    stop = first + (SETTLE_CYCLES + JUDGED_CYCLES + 1) * period
    return Run(cell, start_levels(cell), changes, SLEW_LOAD, stop, min(period / 200, clock_ramp / 10)), first, period


def slew_judgement(cell, waves, first, period, slew):
    """(whether the cell did its job on every judged cycle, what it did). Each output is read where each clock phase
    ends and must sit within 10 % of a rail, and may cross half the supply only where its readings change."""
    clock_ramp = ramp(slew)
    rises = [first + cycle * period for cycle in range(SETTLE_CYCLES, SETTLE_CYCLES + JUDGED_CYCLES)]
    moments = [rises[0] - clock_ramp / 2] + [rise + share * period - clock_ramp / 2 for rise in rises for share in (0.5, 1.0)]
    readings = {}
    for pin in cell.outputs:
        shares = [waves.at(pin, moment) / waves.vdd for moment in moments]
        middle = [share for share in shares if RAIL < share < 1 - RAIL]
        if middle:
            return False, f"{pin} is at {middle[0]:.2f} of the supply where a clock phase ends"
        readings[pin] = [int(share > 0.5) for share in shares]
        changes = sum(a != b for a, b in zip(readings[pin], readings[pin][1:]))
        count = sum(len(waves.crossings(pin, 0.5, rising, moments[0], moments[-1])) for rising in (True, False))
        if count != changes:
            return False, f"{pin} crosses half the supply {count} times where its readings change {changes} times"
    highs = {pin: values[1::2] for pin, values in readings.items()}
    lows = {pin: values[2::2] for pin, values in readings.items()}
    if cell.data:
        (pin,) = cell.outputs
        expected = [data_level(cycle) for cycle in range(SETTLE_CYCLES, SETTLE_CYCLES + JUDGED_CYCLES)]
        if highs[pin] != expected or lows[pin] != expected:
            return False, f"{pin} reads {''.join(map(str, highs[pin]))} after the rising edges where D was " \
                          f"{''.join(map(str, expected))}"
        return True, f"follows D over {JUDGED_CYCLES} cycles"
    if len(cell.outputs) == 1:
        (pin,) = cell.outputs
        if any(a == b for a, b in zip(highs[pin], highs[pin][1:])) or lows[pin] != highs[pin]:
            return False, f"{pin} reads {''.join(map(str, highs[pin]))} in the high phases and " \
                          f"{''.join(map(str, lows[pin]))} in the low ones"
        return True, f"divides over {JUDGED_CYCLES} cycles"
    q, qb = cell.outputs
    if any(a == b for a, b in zip(highs[q], highs[q][1:])) or any(a == b for a, b in zip(highs[q], highs[qb])):
        return False, f"{q} reads {''.join(map(str, highs[q]))} and {qb} {''.join(map(str, highs[qb]))} in the high phases"
    if any(lows[q] + lows[qb]):
        return False, f"{q} or {qb} is high where a low phase ends"
    return True, f"divides over {JUDGED_CYCLES} cycles"


# judgements

@dataclass
class Row:
    corner: str
    kind: str
    figure: str
    stated: str
    found: str
    tolerance: str
    holds: bool
    note: str = ""
    source: str = "second"

    def line(self):
        verdict = "pass" if self.holds else "FAIL"
        note = f"  {self.note}" if self.note else ""
        return (f"{self.corner:<16} {self.kind:<10} {self.figure:<40} liberty {self.stated:>11}  {self.source:<7} "
                f"{self.found:>11}  tolerance {self.tolerance:<14} {verdict}{note}")


def within(stated, found, share, floor=0.0):
    return abs(found - stated) <= max(share * abs(stated), floor)


def fj(joules):
    return f"{joules * 1e15:.4g} fJ"


def pw(watts):
    return f"{watts * 1e12:.4g} pW"


def ns(seconds):
    return f"{seconds * 1e9:.4g} ns"


def ff(farads):
    return f"{farads * 1e15:.4g} fF"


def energy_tolerance(stated):
    return max(ENERGY_SHARE * abs(stated), ENERGY_FLOOR)


def energy_rows(corner, cell, figures, energies):
    """Each output's rise and fall against the second run; for ckgen_1 the two shares of each clock edge, summed,
    against the whole edge."""
    rows = []
    entry = f"[{ENERGY_ENTRY[0]},{ENERGY_ENTRY[1]}]"
    if len(cell.outputs) == 2 and not cell.divides:
        true, false = cell.outputs
        for level, word, other in ((1, "rise", "fall"), (0, "fall", "rise")):
            stated = (figures.rise if level else figures.fall)[true] + (figures.fall if level else figures.rise)[false]
            figure = f"{cell.name} {true} {word} + {false} {other} {entry}"
            parts = [energies.get((true, level)), energies.get((false, 1 - level))]
            if None in parts:
                rows.append(Row(corner, "energy", figure, fj(stated), "-", fj(energy_tolerance(stated)), False,
                                f"no {cell.clock} {word} switched {true} and {false} together"))
                continue
            found = sum(parts)
            rows.append(Row(corner, "energy", figure, fj(stated), fj(found), fj(energy_tolerance(stated)),
                            within(stated, found, ENERGY_SHARE, ENERGY_FLOOR), f"against the whole {cell.clock} {word}"))
        return rows
    pin = cell.outputs[0]
    for level, word in ((1, "rise_power"), (0, "fall_power")):
        stated = (figures.rise if level else figures.fall)[pin]
        figure = f"{cell.name} {pin} {word} {entry}"
        found = energies.get((pin, level))
        if found is None:
            rows.append(Row(corner, "energy", figure, fj(stated), "-", fj(energy_tolerance(stated)), False,
                            f"no {cell.clock} edge made {pin} {'rise' if level else 'fall'}"))
            continue
        rows.append(Row(corner, "energy", figure, fj(stated), fj(found), fj(energy_tolerance(stated)),
                        within(stated, found, ENERGY_SHARE, ENERGY_FLOOR)))
    return rows


def leakage_picks(leakage):
    """The states with the largest and the smallest leakage power, the largest first."""
    ordered = sorted(leakage.items(), key=lambda item: item[1][1])
    return [ordered[-1]] + ([ordered[0]] if len(ordered) > 1 else [])


def leakage_rows(corner, cell, leakage, held):
    rows = []
    for when, (levels, stated) in leakage_picks(leakage):
        found = [power for state, power in held if all(state.get(pin) == level for pin, level in levels.items())]
        figure = f'{cell.name} "{when}"'
        if not found:
            rows.append(Row(corner, "leakage", figure, pw(stated), "-", f"{LEAKAGE_SHARE:.0%}", False,
                            "no change of the second run left the cell held in this state"))
            continue
        power = float(np.mean(found))
        rows.append(Row(corner, "leakage", figure, pw(stated), pw(power), f"{LEAKAGE_SHARE:.0%}",
                        within(stated, power, LEAKAGE_SHARE)))
    return rows


def constraint_figure(cell, constraint):
    word = {"setup": "setup", "hold": "hold", "pulse": "min_pulse_width"}[constraint.kind]
    entry = ",".join(str(at) for at in constraint.entry)
    return f"{cell.name} {word} {'rise' if constraint.edge else 'fall'} [{entry}]"


def constraint_row(corner, cell, constraint, far, stated, less):
    """Holds when the cell stores with at most 15 % push-out at the stated value and, unless a pulse width is at the
    floor of the characteriser's search, stores the wrong level or pushes out by more than 10 % at the shorter one."""
    figure = constraint_figure(cell, constraint)
    tolerance = f"<={1 + STATED_PUSH_OUT:.2f}, >{1 + SHORTER_PUSH_OUT:.2f}"
    if not far.stores:
        return Row(corner, "constraint", figure, ns(constraint.value), "-", tolerance, False,
                   f"with the edge far away the cell does not store: {far.reason}")

    def said(outcome):
        return f"{outcome.delay / far.delay:.3f}" if outcome.stores else "wrong"

    def told(outcome, value):
        what = f"CLK to Q {said(outcome)} of far" if outcome.stores else outcome.reason
        return f"at {ns(value)} {what}"

    good = stated.stores and stated.delay <= (1 + STATED_PUSH_OUT) * far.delay
    notes = [f"far CLK to Q {ns(far.delay)}", told(stated, constraint.value)]
    if at_floor(constraint, far.delay):
        notes.append("the width is at the floor of the search, 1.01 x its ramp plus the guard, so the shorter pulse "
                     "is not judged")
        return Row(corner, "constraint", figure, ns(constraint.value), said(stated), tolerance, good, "; ".join(notes))
    tight = not less.stores or less.delay > (1 + SHORTER_PUSH_OUT) * far.delay
    notes.append(told(less, shorter(constraint)))
    return Row(corner, "constraint", figure, ns(constraint.value), f"{said(stated)}/{said(less)}", tolerance,
               good and tight, "; ".join(notes))


def slew_row(corner, cell, max_transition, easy, hard):
    """easy and hard are (works, what it did) at the limit divided and multiplied by 1.1; hard is None where
    max_transition is the kit's top slew, because the limit is then not stated."""
    limit = SLEW_MARGIN * max_transition
    figure = f"{cell.name} {cell.clock} clock-slew limit"
    easy_note = f"at {ns(limit / SLEW_SPREAD)} {easy[1]}"
    if hard is None:
        return Row(corner, "slew", figure, ns(limit), "works" if easy[0] else "fails", f"/{SLEW_SPREAD:g}", easy[0],
                   f"{easy_note}; max_transition is the kit's top slew, so only the easy side is judged")
    found = f"{'works' if easy[0] else 'fails'}/{'works' if hard[0] else 'fails'}"
    return Row(corner, "slew", figure, ns(limit), found, f"/{SLEW_SPREAD:g}, x{SLEW_SPREAD:g}", easy[0] and not hard[0],
               f"{easy_note}; at {ns(limit * SLEW_SPREAD)} {hard[1]}")


def load_column(table, load):
    found = [at for at, value in enumerate(table.indices[1]) if math.isclose(value, load, rel_tol=1e-6)]
    return found[0] if found else None


def capacitance_rows(corner, cell, figures):
    """A table read of each output: at max_capacitance every transition is within default_max_transition, and at the
    next larger load of the axis one is not, unless max_capacitance is the cell's function load. It is never above
    the function load."""
    rows = []
    limit_time = figures.default_max_transition
    for pin in cell.outputs:
        limit = figures.max_capacitance[pin]
        tables = figures.transitions[pin, 1] + figures.transitions[pin, 0]
        column = load_column(tables[0], limit)
        figure = f"{cell.name} {pin} max_capacitance"
        if column is None or any(load_column(table, limit) != column for table in tables):
            rows.append(Row(corner, "max_cap", figure, ff(limit), "-", f"<={ns(limit_time)}", False,
                            "max_capacitance is not a load of every transition table", "table"))
            continue
        worst = max(float(np.max(table.values[:, column])) for table in tables)
        holds = worst <= limit_time
        note = f"slowest transition at {ff(limit)}"
        loads = tables[0].indices[1]
        bound = cell.function_load
        if bound is not None and limit > bound * (1 + 1e-6):
            holds = False
            note += f"; above the function load {ff(bound)}"
        elif bound is not None and math.isclose(limit, bound, rel_tol=1e-6):
            note += "; the function load"
        elif column + 1 < len(loads):
            beyond = max(float(np.max(table.values[:, column + 1])) for table in tables)
            holds = holds and beyond > limit_time
            note += f"; {ns(beyond)} at the next load, {ff(loads[column + 1])}"
        rows.append(Row(corner, "max_cap", figure, ff(limit), ns(worst), f"<={ns(limit_time)}", holds, note, "table"))
    return rows


def last_slew_rows(corner, cell, figures, measured):
    """Each arc's delay and transition at the last clock slew and the first load against the second run's slowest,
    within 5 % or 2 ps."""
    rows = []
    tolerance = f"{LAST_SLEW_SHARE:.0%} or {LAST_SLEW_FLOOR * 1e12:g} ps"
    for (pin, edge), stated in sorted(figures.last_slew_arcs.items()):
        names = ("cell_rise", "rise_transition") if edge else ("cell_fall", "fall_transition")
        found = measured.get((pin, edge))
        for index, name in enumerate(names):
            figure = f"{cell.name} {cell.clock} {pin} {name} [-1,0]"
            if found is None:
                rows.append(Row(corner, "last_slew", figure, ns(stated[index]), "-", tolerance, False,
                                f"{pin} did not {'rise' if edge else 'fall'} after a {cell.clock} edge"))
                continue
            rows.append(Row(corner, "last_slew", figure, ns(stated[index]), ns(found[index]), tolerance,
                            within(stated[index], found[index], LAST_SLEW_SHARE, LAST_SLEW_FLOOR),
                            f"every {cell.clock} edge at {ns(figures.last_slew)}, {ff(figures.first_load)}"))
    return rows


def transition_rows(corner, cell, figures, measured):
    """The second run's transition of each output edge at max_capacitance and the first slew against the table's,
    which is the slowest of the output's arcs."""
    rows = []
    for pin in cell.outputs:
        load = figures.max_capacitance[pin]
        for edge in (1, 0):
            word = "rise_transition" if edge else "fall_transition"
            tables = figures.transitions[pin, edge]
            column = load_column(tables[0], load)
            figure = f"{cell.name} {pin} {word} [0,{column}]"
            found = measured.get((pin, edge))
            if column is None or found is None:
                rows.append(Row(corner, "max_cap", figure, "-", "-", f"{TRANSITION_SHARE:.0%}", False,
                                "max_capacitance is not a load of the axis" if column is None else f"{pin} did not switch"))
                continue
            stated = max(float(table.values[0, column]) for table in tables)
            rows.append(Row(corner, "max_cap", figure, ns(stated), ns(found), f"{TRANSITION_SHARE:.0%}",
                            within(stated, found, TRANSITION_SHARE), f"at {ff(load)} and {ns(tables[0].indices[0][0])}"))
    return rows


def verilog_rows(corner, cell, stated, written):
    rows = []
    for key in sorted(set(stated) | set(written), key=str):
        figure, pin, related, edge = key
        label = f"{cell.name} {figure} {related} {pin} {'rise' if edge else 'fall'}"
        if key not in written:
            rows.append(Row(corner, "verilog", label, ns(stated[key]), "-", "1 ps", False, "no specify entry", "verilog"))
        elif key not in stated:
            rows.append(Row(corner, "verilog", label, "-", ns(written[key]), "1 ps", False, "no Liberty entry", "verilog"))
        else:
            rows.append(Row(corner, "verilog", label, ns(stated[key]), ns(written[key]), "1 ps",
                            abs(stated[key] - written[key]) <= VERILOG_STEP, "", "verilog"))
    return rows


# the whole check

@dataclass(frozen=True)
class Failed:
    reason: str


@dataclass
class Job:
    key: tuple
    folder: str
    run: Run
    judge: object


def cell_jobs(figures, corner):
    """Every run of one cell at one corner, with what each run's waves are read for."""
    cell = figures.cell
    jobs = []
    energy = figures.energy
    run, program, step = edges_run(cell, energy.slew, energy.data_slew, energy.load)
    jobs.append(Job(("energy",), "energy", run, lambda waves, run=run, program=program, step=step: edge_energies(
        cell, measure_edges(cell, waves, program, step, run.load, run.stop))))

    run, program = leakage_run(cell, figures.first_slew, figures.first_load, leak_step(corner))
    jobs.append(Job(("leakage",), "leakage", run, lambda waves, run=run, program=program: held_states(
        cell, waves, program, run.stop)))

    # both outputs carry the same load, so each distinct max_capacitance has a run of its own
    for load in sorted(set(figures.max_capacitance.values())):
        run, program, step = edges_run(cell, figures.first_slew, figures.first_slew, load)
        jobs.append(Job(("transitions", load), f"max_capacitance/{load * 1e15:g}f", run,
                        lambda waves, run=run, program=program, step=step:
                        slowest_transitions(measure_edges(cell, waves, program, step, run.load, run.stop))))

    for constraint in figures.constraints:
        for label, gap in (("far", far_gap(constraint)), ("stated", constraint.value), ("shorter", shorter(constraint))):
            run, storing, expected, before = race_run(cell, constraint, gap, figures.first_load)
            folder = f"{constraint.kind}_{'rise' if constraint.edge else 'fall'}/{label}"
            jobs.append(Job(("race", constraint, label), folder, run,
                            lambda waves, storing=storing, expected=expected, before=before, constraint=constraint:
                            race_outcome(waves, cell.outputs[0], storing, expected, before, ramp(constraint.clock_slew))))

    run, program, step = last_slew_run(cell, figures.last_slew, figures.first_load)
    jobs.append(Job(("last_slew",), "last_slew", run, lambda waves, run=run, program=program, step=step:
                    slowest_arcs(cell, measure_edges(cell, waves, program, step, run.load, run.stop))))

    if cell.name in SLEW_CELLS:
        limit = SLEW_MARGIN * figures.max_transition
        sides = [("easy", limit / SLEW_SPREAD)]
        if figures.max_transition < KIT_TOP_SLEW * (1 - 1e-4):
            sides.append(("hard", limit * SLEW_SPREAD))
        for label, slew in sides:
            run, first, period = slew_run(cell, slew)
            jobs.append(Job(("slew", label), f"slew/{label}", run, lambda waves, first=first, period=period, slew=slew:
                            slew_judgement(cell, waves, first, period, slew)))
    return jobs


def cell_rows(corner, figures, found):
    """The rows of one cell from what its runs gave, keyed as cell_jobs keys them; a run that failed fails its row."""
    cell = figures.cell
    rows = []

    def failure(kind, figure, keys):
        reasons = [found[key].reason for key in keys if isinstance(found.get(key), Failed)]
        if reasons:
            rows.append(Row(corner, kind, figure, "-", "-", "-", False, reasons[0]))
        return bool(reasons)

    if not failure("energy", f"{cell.name} energy", [("energy",)]):
        rows.extend(energy_rows(corner, cell, figures.energy, found["energy",]))
    if not failure("leakage", f"{cell.name} leakage", [("leakage",)]):
        rows.extend(leakage_rows(corner, cell, figures.leakage, found["leakage",]))
    for constraint in figures.constraints:
        keys = [("race", constraint, label) for label in ("far", "stated", "shorter")]
        if not failure("constraint", constraint_figure(cell, constraint), keys):
            rows.append(constraint_row(corner, cell, constraint, *(found[key] for key in keys)))
    if cell.name in SLEW_CELLS and not failure("slew", f"{cell.name} clock-slew limit", [("slew", "easy"), ("slew", "hard")]):
        rows.append(slew_row(corner, cell, figures.max_transition, found["slew", "easy"], found.get(("slew", "hard"))))
    if not failure("last_slew", f"{cell.name} arcs at the last clock slew", [("last_slew",)]):
        rows.extend(last_slew_rows(corner, cell, figures, found["last_slew",]))
    rows.extend(capacitance_rows(corner, cell, figures))
    loads = sorted(set(figures.max_capacitance.values()))
    if not failure("max_cap", f"{cell.name} transitions at max_capacitance", [("transitions", load) for load in loads]):
        measured = {(pin, edge): value for load in loads for (pin, edge), value in found["transitions", load].items()
                    if figures.max_capacitance[pin] == load}
        rows.extend(transition_rows(corner, cell, figures, measured))
    return rows


def run_job(kit, work, netlists, corner, job):
    """The job's judgement of its waves, or Failed with the reason the run decides nothing."""
    path, ports = netlists[job.run.cell.name]
    try:
        waves = simulate(Path(work) / corner.name / job.run.cell.name / job.folder, job.run, path, ports, corner, kit)
        return job.judge(waves)
    except (RunError, ValueError) as error:
        return Failed(f"{job.folder}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Second simulation of the Liberty figures that signoff "
                                     "does not simulate again.")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--verilog", default="build/verilog", help="folder of the Verilog models")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--work", default="build/confirm-lib", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice processes at once (default: the cores, at most 8)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    names = list(CELLS)
    try:
        chosen = corners()
    except CornerError as error:
        print(f"confirm: {error}", file=sys.stderr)
        return 2
    try:
        typical = [corner for corner in chosen if corner.process == "tt"]
        if len(typical) != 1:
            raise InputError(f"the specification has {len(typical)} typical corners, not one")
        typical = typical[0]
        libraries = {corner.name: read_library(Path(arguments.lib) / f"dividers_{corner.name}.lib") for corner in chosen}
        figures = {(corner.name, name): cell_figures(libraries[corner.name], CELLS[name]) for corner in chosen for name in names}
        stated = {name: liberty_specify(libraries[typical.name], CELLS[name]) for name in names}
        netlists = read_netlists(arguments.extracted, names)
        written = {name: read_verilog(Path(arguments.verilog) / f"{name}.v", name) for name in names}
        kit = spice.kit()
    except (InputError, spice.InputError) as error:
        print(f"confirm: {error}", file=sys.stderr)
        return 2

    workers = arguments.jobs or min(8, len(os.sched_getaffinity(0)))
    by_corner = {corner.name: corner for corner in chosen}
    jobs = {key: cell_jobs(value, by_corner[key[0]]) for key, value in figures.items()}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(key, job.key): pool.submit(run_job, kit, arguments.work, netlists, by_corner[key[0]], job)
                   for key, cell_list in jobs.items() for job in cell_list}
        results = {key: future.result() for key, future in futures.items()}

    rows = []
    for (corner, name), value in figures.items():
        found = {job_key: result for (key, job_key), result in results.items() if key == (corner, name)}
        rows.extend(cell_rows(corner, value, found))
    for name in names:
        rows.extend(verilog_rows(typical.name, CELLS[name], stated[name], written[name]))

    for row in rows:
        print(row.line())
    failed = sum(not row.holds for row in rows)
    print(f"confirm: {len(rows)} comparisons, {failed} failed; {len(results)} ngspice runs on {workers} workers "
          f"in {time.monotonic() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
