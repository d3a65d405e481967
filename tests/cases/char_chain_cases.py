import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from char.spice import SECTIONS, Waves
from char.stimulus import RAMP_PER_SLEW

PORTS = {
    "ckgen_1": "CK CKP CKN VDD VSS",
    "rzv_div2_1": "CK CKB Q QB VDD VSS",
    "tspc_dff_1": "D CLK Q VDD VSS",
    "tspc_div2_1": "CLK Q VDD VSS",
}
SIZES = {"ckgen_1": (2.4, 3.78), "rzv_div2_1": (4.8, 3.78), "tspc_dff_1": (3.36, 3.78), "tspc_div2_1": (2.88, 3.78)}


@dataclass(frozen=True)
class Ramp:
    """One straight edge of a source: its 50 % time, its full length and the level it ends at."""

    middle: float
    length: float
    level: int
    pin: str = ""

    @property
    def start(self):
        return self.middle - self.length / 2

    @property
    def end(self):
        return self.middle + self.length / 2

    @property
    def slew(self):
        return self.length / RAMP_PER_SLEW


@dataclass
class Behaviour:
    """A cell that answers each trial with ideal ramps, in place of ngspice.

    Delay and 20 to 80 % transition are straight lines in the input slew and the load, different for a rising and
    a falling output. Input sources and the supply deliver their charge as triangles over each ramp. A flip-flop
    keeps its state when a data edge falls inside its setup and hold window, and a clocked cell ignores a
    rising clock edge slower than slew_limit or inside a pulse narrower than its minimum."""

    delay: dict = field(default_factory=lambda: {1: 60e-12, 0: 80e-12})
    delay_per_slew: float = 0.3
    delay_ohms: float = 5e3
    transition: dict = field(default_factory=lambda: {1: 30e-12, 0: 40e-12})
    transition_ohms: float = 8e3
    capacitance: dict = field(default_factory=lambda: {
        "CK": (2.0e-15, 1.8e-15), "CKB": (2.1e-15, 1.9e-15), "CLK": (2.7e-15, 2.5e-15), "D": (1.4e-15, 1.3e-15)})
    input_energy: dict = field(default_factory=lambda: {
        "CK": (3.0e-15, 2.5e-15), "CKB": (2.8e-15, 2.2e-15), "CLK": (1.8e-15, 3.1e-15), "D": (0.4e-15, 2.9e-15)})
    output_energy: dict = field(default_factory=lambda: {1: 5.0e-15, 0: 3.5e-15})
    leak: float = 20e-12
    input_leak: float = 3e-12
    output_leak: float = 7e-12
    setup: float = 70e-12
    hold: float = 45e-12
    push: float = 0.0
    pulse: dict = field(default_factory=lambda: {1: 120e-12, 0: 150e-12})
    slew_limit: float = 2.4e-9
    stuck: tuple = ()

    def delay_of(self, level, slew, load, gap=None):
        extra = self.push / (gap - self.setup) if self.push and gap is not None else 0.0
        return self.delay[level] + self.delay_per_slew * slew + self.delay_ohms * load + extra

    def transition_of(self, level, load):
        return self.transition[level] + self.transition_ohms * load


def ramps(points, vdd, pin=""):
    found = []
    for (start, first), (end, second) in zip(points, points[1:]):
        if first != second:
            found.append(Ramp((start + end) / 2, end - start, int(second > vdd / 2), pin))
    return found


def level_at(edges, initial, time):
    level = initial
    for edge in edges:
        if edge.middle <= time:
            level = edge.level
    return level


class Logic:
    """The state of one cell through a trial; respond() gives the outputs that change at an input edge."""

    def __init__(self, cell, behaviour, edges, initial):
        self.cell, self.behaviour, self.edges, self.initial = cell, behaviour, edges, initial
        self.state = 0
        self.clock = cell.clocks[0] if cell.clocks else None

    def outputs(self, levels):
        name = self.cell.name
        if name == "ckgen_1":
            return {"CKP": levels["CK"], "CKN": 1 - levels["CK"]}
        if name == "rzv_div2_1":
            return {"Q": levels["CK"] & (1 - self.state), "QB": levels["CK"] & self.state}
        return {"Q": self.state}

    def clock_works(self, edge):
        if edge.slew > self.behaviour.slew_limit:
            return False
        falls = [other.middle for other in self.edges[self.clock] if other.level == 0]
        before = [time for time in falls if time < edge.middle]
        after = [time for time in falls if time > edge.middle]
        if before and edge.middle - before[-1] < self.behaviour.pulse[0]:
            return False
        return not (after and after[0] - edge.middle < self.behaviour.pulse[1])

    def respond(self, group, levels):
        """(changed outputs, the gap of the data before the clock or None)."""
        gap = None
        clock_edge = next((edge for edge in group if edge.pin == self.clock), None)
        if clock_edge is not None and clock_edge.level == 1 and self.clock_works(clock_edge):
            if self.cell.name == "tspc_dff_1":
                self.state, gap = self.sample(clock_edge.middle)
            else:
                self.state = 1 - self.state
        return self.outputs(levels), gap

    def sample(self, time):
        data = self.edges["D"]
        window = [edge for edge in data if time - self.behaviour.setup < edge.middle < time + self.behaviour.hold]
        before = [edge for edge in data if edge.middle <= time]
        gap = time - before[-1].middle if before else None
        if window:
            return self.state, None
        return level_at(data, self.initial["D"], time), gap


def triangle(time, start, end, charge):
    middle = (start + end) / 2
    return np.interp(time, [start, middle, end], [0.0, 2 * charge / (end - start), 0.0])


def simulate(cell, trial, vdd, behaviour):
    """Waves of one trial, as spice.run returns them."""
    edges = {pin: ramps(points, vdd, pin) for pin, points in trial.sources.items()}
    initial = {pin: int(points[0][1] > vdd / 2) for pin, points in trial.sources.items()}
    logic = Logic(cell, behaviour, edges, initial)
    levels = dict(initial)
    outputs = logic.outputs(levels)
    first = dict(outputs)
    output_edges = {pin: [] for pin in cell.outputs}

    ordered = sorted((edge for pin_edges in edges.values() for edge in pin_edges), key=lambda edge: edge.middle)
    groups = []
    for edge in ordered:
        if groups and groups[-1][0].middle == edge.middle:
            groups[-1].append(edge)
        else:
            groups.append([edge])
    for group in groups:
        for edge in group:
            levels[edge.pin] = edge.level
        trigger = next((edge for edge in group if edge.pin in (logic.clock, "CK")), group[0])
        changed, gap = logic.respond(group, levels)
        for pin, level in changed.items():
            if level == outputs[pin] or pin in behaviour.stuck:
                continue
            load = trial.loads[pin]
            middle = trigger.middle + behaviour.delay_of(level, trigger.slew, load, gap)
            edge = Ramp(middle, behaviour.transition_of(level, load) * RAMP_PER_SLEW, level, pin)
            if output_edges[pin] and edge.start <= output_edges[pin][-1].end:
                raise ValueError(f"the model's edges of {pin} overlap at {middle:.4g} s")
            output_edges[pin].append(edge)
            outputs[pin] = level

    output_points = {}
    for pin, pin_edges in output_edges.items():
        points = [(0.0, first[pin] * vdd)]
        for edge in pin_edges:
            points += [(edge.start, (1 - edge.level) * vdd), (edge.end, edge.level * vdd)]
        output_points[pin] = points

    marks = [0.0, trial.stop]
    for points in list(trial.sources.values()) + list(output_points.values()):
        marks += [time for time, _ in points]
    marks += [edge.middle for pin_edges in list(edges.values()) + list(output_edges.values()) for edge in pin_edges]
    time = np.unique([mark for mark in marks if 0.0 <= mark <= trial.stop])

    volts = {}
    for pin, points in list(trial.sources.items()) + list(output_points.items()):
        volts[pin] = np.interp(time, [point for point, _ in points], [value for _, value in points])

    amperes = {}
    supply = behaviour.leak + np.zeros_like(time)
    for pin, pin_edges in edges.items():
        current = np.zeros_like(time)
        for edge in pin_edges:
            rise, fall = behaviour.capacitance[pin]
            charge = rise * vdd if edge.level else -fall * vdd
            current += triangle(time, edge.start, edge.end, charge)
            supply += triangle(time, edge.start, edge.end, behaviour.input_energy[pin][1 - edge.level] / vdd)
        amperes[pin] = current
        supply += behaviour.input_leak * volts[pin] / vdd
    for pin, pin_edges in output_edges.items():
        for edge in pin_edges:
            charge = behaviour.output_energy[edge.level] / vdd + (trial.loads[pin] * vdd if edge.level else 0.0)
            supply += triangle(time, edge.start, edge.end, charge)
        supply += behaviour.output_leak * volts[pin] / vdd
    amperes["VDD"] = supply
    amperes["VSS"] = -(supply + sum(amperes[pin] for pin in trial.sources))
    return Waves(time, volts, amperes)


class FakeRunner:
    """Stands in for characterise.Runner: answers each trial from a Behaviour and keeps every batch it ran."""

    def __init__(self, behaviour=None, *_):
        self.behaviour = behaviour or Behaviour()
        self.count = 0
        self.batches = []
        self.lock = threading.Lock()

    def run(self, cell, corner, folder, trials):
        with self.lock:
            self.count += 1
            self.batches.append((cell.name, corner.name, folder, trials))
        return [simulate(cell, trial, corner.vdd, self.behaviour) for trial in trials]


# files of the inputs

def write_kit(root, missing=(), osdi=True):
    """A tree that spice.kit() accepts, under root/ihp-sg13g2, with some model files left out."""
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in SECTIONS:
        if name not in missing:
            (models / f"corner{name}.lib").write_text(f".LIB mos_tt\n.ENDL mos_tt\n* corner{name}\n")
    compiled = models.parent / "osdi"
    compiled.mkdir()
    if osdi:
        (compiled / "psp103.osdi").write_bytes(b"\0")
    return Path(root)


def netlist_text(cell, ports=None):
    ports = ports or PORTS[cell]
    return (f"* {cell}, extracted\n.subckt {cell} {ports}\n"
            f"X0 {ports.split()[0]} {ports.split()[1]} VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")


def write_netlists(folder, cells, text=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(text if text is not None else netlist_text(cell))
    return folder


def lef_text(cell, size=None):
    width, height = SIZES.get(cell, (1.44, 3.78))
    size = size or f"{width:g} BY {height:g}"
    return (f"VERSION 5.8 ;\nMACRO {cell}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {size} ;\n"
            f"  SITE CoreSite ;\nEND {cell}\nEND LIBRARY\n")


def write_lefs(folder, cells):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.lef").write_text(lef_text(cell))
    return folder


# an ngspice that answers from files

def wave_text(names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value!r}" if isinstance(value, float) else str(value) for value in row)
                                 for row in rows]
    return "\n".join(lines) + "\n"


def fake_ngspice(folder, waves=None, log="", code=0):
    """An ngspice on a PATH of its own that writes the given wave files and log, notes its environment and exits
    with code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "#!/bin/sh",
        'printf "%s\\n" "OMP_NUM_THREADS=$OMP_NUM_THREADS" "SPICE_USERINIT_DIR=$SPICE_USERINIT_DIR" '
        '"arguments=$*" > environment.txt',
    ]
    for name, text in (waves or {}).items():
        lines += [f"cat > {name} <<'WAVES'", text.rstrip("\n"), "WAVES"]
    if log:
        lines += ["cat <<'LOG'", log.rstrip("\n"), "LOG"]
    lines.append(f"exit {code}")
    path = folder / "ngspice"
    path.write_text("\n".join(lines) + "\n")
    path.chmod(0o755)
    return folder
