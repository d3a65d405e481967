import numpy as np

from char.cells import CELLS
from char.characterise import Result, data_when, set_axes, state_when
from char.measure import KIT_SLEWS, LOADS, Observed, Point, sweep_trial
from char.search import SLEW_CYCLES, SLEW_SETTLE, data_level, slew_trial
from char.spice import Waves
from char.stimulus import full_ramp
from metalgridcheck.corners import Corner

VDD = 1.2
CORNER = Corner("typ_1p20V_25C", "tt", VDD, 25.0)
SLEW = 50e-12
LOAD = 4e-15
DELAY = 100e-12
RAMP = 60e-12
STANDING = 1e-9
# 5.28 um by 3.78 um, the size of the tspc cells
AREA = 19.9584

INVERTER = """* two-transistor inverter
.subckt inv A Y VDD VSS
Xp Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
Xn Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends inv
"""
REJECTED = INVERTER.replace("VSS VSS sg13_lv_nmos", "VSS VSS nomodel")
NO_CORNER = 'kind = "cells"\nkit = "ihp-sg13g2"\n'


# netlists and abstracts

def netlist(cell, ports=None):
    ports = ports or CELLS[cell].ports
    return (f"* {cell}\n.subckt {cell} {' '.join(ports)}\n"
            f"Xn {ports[1]} {ports[0]} VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
            f"Xp {ports[1]} {ports[0]} VDD VDD sg13_lv_pmos w=0.42u l=0.13u\n.ends {cell}\n")


CHILD = ".subckt child A Y VDD VSS\nXn Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends child\n"
BROKEN_NETLISTS = {
    "no subckt": "* tspc_div2_1\nXn Q CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n",
    "other cell": netlist("tspc_div2_1").replace("tspc_div2_1", "tspc_div4_1"),
    "subckt twice": netlist("tspc_div2_1") * 2,
    "no ends": netlist("tspc_div2_1").replace(".ends tspc_div2_1\n", ""),
    "no device": "* tspc_div2_1\n.subckt tspc_div2_1 CLK Q VDD VSS\nRw0 Q CLK 10\n.ends tspc_div2_1\n",
}
# the checks hold for the whole file, not for the cell's own subcircuit
HIERARCHY_NETLISTS = {
    "own ends missing": CHILD + netlist("tspc_div2_1").replace(".ends tspc_div2_1\n", ""),
    "own device missing": CHILD + ".subckt tspc_div2_1 CLK Q VDD VSS\nRw0 Q CLK 10\n.ends tspc_div2_1\n",
}


def lef(cell, size="5.28 BY 3.78"):
    return (f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {size} ;\n"
            f"  SITE CoreSite ;\nEND {cell}\n\nEND LIBRARY\n")


def write_inputs(folder, cell, text=None, abstract=None):
    """The extracted netlist and LEF of one cell under folder, and the arguments of main that read them."""
    for path, content in ((folder / "extracted" / f"{cell}.spice", text), (folder / "lef" / f"{cell}.lef", abstract)):
        path.parent.mkdir()
        if isinstance(content, str):
            path.write_text(content)
        elif content is not None:
            path.write_bytes(content)
    return [cell, "--corner", CORNER.name, "--extracted", str(folder / "extracted"), "--lef", str(folder / "lef"),
            "--lib", str(folder / "lib"), "--verilog", str(folder / "verilog"), "--work", str(folder / "work")]


# waves

def ramps(start, changes, high=1.0):
    """PWL points of an output that ramps over RAMP to each (time, level), level 1 at high of the supply."""
    volts = {0: 0.0, 1: high * VDD}
    points, level = [(0.0, volts[start])], start
    for time, after in changes:
        if after != level:
            points += [(time, volts[level]), (time + RAMP, volts[after])]
            level = after
    return points


def with_glitch(points, time, share):
    """A triangle of 2 RAMP to share of the supply at time, on a flat stretch of the points."""
    base = float(np.interp(time, *zip(*points)))
    return sorted(points + [(time - RAMP, base), (time, share * VDD), (time + RAMP, base)])


def waves(nodes, stop, currents=()):
    """Waves sampled at every breakpoint, so that crossings are exact, with a standing current in each source."""
    time = np.array(sorted({0.0, stop, *(at for points in nodes.values() for at, _ in points if 0.0 <= at <= stop)}))
    volts = {node: np.interp(time, *zip(*points)) for node, points in nodes.items()}
    amperes = {source: np.full(time.size, STANDING) for source in (*currents, "VDD", "VSS")}
    return Waves(time, volts, amperes)


# sweeps

AFTER_LEAD = {"tspc_div2_1": 1, "tspc_dff_1": 0}


def stored_levels(cell, program, start):
    """Q after each change: the data, or the toggled level for a divider, at each rising clock edge."""
    clock, level, high, found = cell.clocks[0], start, 0, []
    for event in program:
        if event.levels[clock] and not high:
            level = event.levels[cell.data[0]] if cell.data else 1 - level
        high = event.levels[clock]
        found.append(level)
    return found


def window(program, at, stop):
    event = program[at]
    begin = event.time - full_ramp(event.slew) / 2
    if at + 1 == len(program):
        return begin, stop
    following = program[at + 1]
    return begin, following.time - full_ramp(following.slew) / 2


def sweep_case(name, slow=None, glitch=None):
    """A flop's sweep trial at one point and waves in which Q follows its program; slow=(change, share) leaves
    that change's edge at share of the supply at the end of its window, glitch=(change, share) adds a triangle
    in the middle of that window."""
    cell = CELLS[name]
    trial, program, _ = sweep_trial(cell, Point(0, 0, dict.fromkeys(cell.inputs, SLEW), LOAD), VDD)
    level = AFTER_LEAD[name]
    points = [(0.0, level * VDD)]
    for at, (event, after) in enumerate(zip(program, stored_levels(cell, program, level))):
        if after == level:
            continue
        start = event.time + DELAY
        if slow and slow[0] == at:
            end = window(program, at, trial.stop)[1]
            points += [(start, level * VDD), (end, slow[1] * VDD), (end + RAMP, after * VDD)]
        else:
            points += [(start, level * VDD), (start + RAMP, after * VDD)]
        level = after
    if glitch:
        begin, end = window(program, glitch[0], trial.stop)
        points = with_glitch(points, (begin + end) / 2, glitch[1])
    nodes = {**trial.sources, "Q": points}
    return cell, waves(nodes, trial.stop, cell.inputs), program, trial.stop


def ckgen_change(level, delay=100e-12, transition=40e-12, energy=5e-15, charge=2e-15):
    """One change of CK in ckgen_1, switching both outputs."""
    edges = {"CKP": level, "CKN": 1 - level}
    return Observed(("CK",), {"CK": 1 - level, "CKP": 1 - level, "CKN": level}, {"CK": level, **edges}, edges,
                    dict.fromkeys(edges, delay), dict.fromkeys(edges, transition), energy, {"CK": charge})


def ckgen_sweep(points):
    """A Result of ckgen_1 with one slew and a load per point, the sweeps of those points and two leakage states."""
    result = Result(CELLS["ckgen_1"], CORNER, loads=LOADS[:len(points)])
    leaks = [Observed(("CK",), {}, {"CK": level}, {}, standing=1e-12) for level in (1, 0)]
    return result, [list(points)], leaks


def slowing(transitions, edge):
    """Changes of ckgen_1 at loads with these transitions for one edge, 40 ps for the other."""
    return [[ckgen_change(1, transition=value if edge else 40e-12), ckgen_change(0, transition=40e-12 if edge else value)]
            for value in transitions]


# clock-slew trials

def slew_case(name, shape, glitch=None):
    """Waves of a clock-slew trial at SLEW; shape says what the outputs do at each clock edge."""
    cell = CELLS[name]
    trial, first, period = slew_trial(cell, SLEW, VDD)
    rises = [(cycle, first + cycle * period + DELAY) for cycle in range(SLEW_SETTLE + SLEW_CYCLES + 1)]
    half = period / 2
    outputs = {
        "divide": {"Q": [(rise, (cycle + 1) % 2) for cycle, rise in rises]},
        "stuck": {"Q": []},
        "follow": {"Q": [change for _, rise in rises for change in ((rise, 1), (rise + half, 0))]},
        "store": {"Q": [(rise, data_level(cycle)) for cycle, rise in rises]},
        "invert": {"Q": [(rise, 1 - data_level(cycle)) for cycle, rise in rises]},
        "alternate": {pin: [change for cycle, rise in rises if cycle % 2 == odd for change in ((rise, 1), (rise + half, 0))]
                      for pin, odd in (("Q", 0), ("QB", 1))},
        "both": {pin: [change for _, rise in rises for change in ((rise, 1), (rise + half, 0))] for pin in ("Q", "QB")},
    }[shape]
    nodes = {pin: ramps(0, changes) for pin, changes in outputs.items()}
    if glitch:
        pin, cycle, share = glitch
        nodes[pin] = with_glitch(nodes[pin], first + (cycle + 0.7) * period, share)
    return cell, waves(nodes, trial.stop), first, period


# writers

def made_result(name, slew_limit=3e-9):
    """A Result with every table filled, each entry distinct from its neighbours."""
    cell = CELLS[name]
    result = Result(cell, CORNER, slew_limit=slew_limit if cell.clocks else None)
    set_axes(result)
    rows, columns = np.indices((len(KIT_SLEWS), len(LOADS)))
    for number, arc in enumerate(cell.arcs):
        for edge in (1, 0):
            offset = 50 * (1 - edge) + 200 * number
            result.timing[arc, edge] = {"delay": (100 + offset + 10 * rows + columns) * 1e-12,
                                        "transition": (30 + offset + 5 * rows + 2 * columns) * 1e-12}
    for pin in cell.outputs:
        for edge in (1, 0):
            result.output_power[pin, edge] = (2 + edge + 0.1 * rows + 0.01 * columns) * 1e-15
        result.max_capacitance[pin] = LOADS[-2]
    for number, pin in enumerate(cell.inputs):
        result.capacitance[pin] = ((2 + number) * 1e-15, (1.9 + number) * 1e-15)
    for pin in cell.driven:
        for level in (1, 0):
            when = data_when(cell, pin, dict.fromkeys(cell.clocks, level))
            result.input_power[pin, when] = {edge: (1 + edge + 0.1 * level + 0.01 * rows[:, 0]) * 1e-15 for edge in (1, 0)}
    for level in (1, 0):
        result.leakage[state_when(cell, dict.fromkeys(cell.state_pins, level))] = (1 + level) * 1e-12
    slews, clocks = np.indices((4, 4))
    if cell.data:
        for edge in (1, 0):
            result.constraints["setup", edge] = (10 + 30 * (1 - edge) + 5 * slews + clocks) * 1e-12
            result.constraints["hold", edge] = (20 - 40 * (1 - edge) - 3 * slews + 2 * clocks) * 1e-12
    if cell.pulse:
        for edge in (1, 0):
            result.constraints["pulse", edge] = (70 + 15 * (1 - edge) + 10 * np.arange(4)) * 1e-12
    return result
