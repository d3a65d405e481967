import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from char import liberty, measure, search, spice, verilog
from char.cells import CELLS
from metalgridcheck.corners import CornerError, LIMITS, corners

COMMAND = "python -m char.characterise"


class CharacterisationError(Exception):
    """A simulation or search failed or decided nothing."""


@dataclass
class Result:
    """Everything measured of one cell at one corner, in SI units."""

    cell: object
    corner: object
    slew_limit: float | None = None
    axes: dict = field(default_factory=dict)
    constraint_axes: dict = field(default_factory=dict)
    loads: tuple = measure.LOADS
    timing: dict = field(default_factory=dict)
    output_power: dict = field(default_factory=dict)
    input_power: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    max_capacitance: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)


class Runner:
    """Runs ngspice processes, each with one thread in a folder of its own, and counts them."""

    def __init__(self, kit, work, netlists):
        self.kit, self.work, self.netlists = kit, Path(work), netlists
        self.count, self.lock = 0, threading.Lock()

    def run(self, cell, corner, folder, trials):
        with self.lock:
            self.count += 1
        start = {f"xdut.{node}": share * corner.vdd for node, share in cell.start_nodes.items()}
        path, ports = self.netlists[cell.name]
        return spice.run(self.work / cell.name / corner.name / folder, path, cell.name, ports, trials, self.kit, corner, start)


# inputs

def read_netlists(folder, names):
    found = {}
    for name in names:
        cell = CELLS[name]
        path = Path(folder) / f"{name}.spice"
        ports = spice.subcircuit_ports(path, name)
        if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
            raise spice.InputError(f"{path}: .subckt {name} has ports {' '.join(ports)}, and the cell has {' '.join(cell.ports)}")
        found[name] = (path, ports)
    return found


def chosen_corners(names, limits=LIMITS):
    try:
        known = corners(limits)
    except CornerError as error:
        raise spice.InputError(str(error)) from error
    if not names:
        return known
    found = []
    for name in names:
        match = [corner for corner in known if corner.name == name]
        if not match:
            raise spice.InputError(f"corner {name} is not a corner of the specification ({', '.join(c.name for c in known)})")
        found.append(match[0])
    return tuple(found)


# clock-slew limit

def slew_limit(runner, cell, corner):
    bound = search.Bounds(*search.SLEW_RANGE, "low", log_scale=True, reaches_far_end=True)
    rounds = [0]

    def judge(asked):
        rounds[0] += 1
        built = [search.slew_trial(cell, slew, corner.vdd) for _, slew in asked]
        waves = runner.run(cell, corner, f"slew/{rounds[0]}", [trial for trial, _, _ in built])
        return [search.slew_works(cell, wave, first, period, corner.vdd) for wave, (_, first, period) in zip(waves, built)]

    return search.bisect([bound], judge, search.SLEW_ROUNDS)[0]


def set_axes(result):
    """The slew axes of every input: the kit's, and for a clock its own, ending below the clock-slew limit."""
    cell = result.cell
    for pin in cell.inputs:
        if pin in cell.clocks and result.slew_limit is not None:
            result.axes[pin] = measure.clock_axis(measure.KIT_SLEWS, result.slew_limit)
            result.constraint_axes[pin] = measure.clock_axis(measure.KIT_CONSTRAINT_SLEWS, result.slew_limit)
        else:
            result.axes[pin] = measure.KIT_SLEWS
            result.constraint_axes[pin] = measure.KIT_CONSTRAINT_SLEWS


# sweeps

def row_points(result, row):
    return [measure.Point(row, column, {pin: result.axes[pin][row] for pin in result.cell.inputs}, load)
            for column, load in enumerate(result.loads)]


def sweep_row(runner, result, row):
    cell, corner = result.cell, result.corner
    chosen = row_points(result, row)
    built = [measure.sweep_trial(cell, point, corner.vdd) for point in chosen]
    waves = runner.run(cell, corner, f"sweep/{row}", [trial for trial, _, _ in built])
    found = []
    for wave, (trial, program, start), point in zip(waves, built, chosen):
        try:
            found.append(measure.observe(cell, wave, program, corner.vdd, point.load, trial.stop, start))
        except spice.SimulationError as error:
            slews = ", ".join(f"{pin} {slew * 1e9:.4g} ns" for pin, slew in point.slews.items())
            raise spice.SimulationError(f"{error}, at {corner.name} with slews {slews} and load {point.load * 1e15:.3g} fF") from None
    return found


def leakage_run(runner, result):
    cell, corner = result.cell, result.corner
    point = row_points(result, 0)[0]
    try:
        step = measure.leak_step(corner)
    except ValueError as error:
        raise CharacterisationError(f"{cell.name}: {error}") from None
    trial, program, start = measure.sweep_trial(cell, point, corner.vdd, step)
    wave, = runner.run(cell, corner, "leakage", [trial])
    observed = measure.observe(cell, wave, program, corner.vdd, point.load, trial.stop, start)

    # a state that the cell loses during its hold has no leakage of its own
    for at, event in enumerate(program):
        settled = event.time + 0.1 * step
        for pin in cell.outputs:
            if measure.level(wave.at(pin, settled), corner.vdd) != observed[at].after[pin]:
                raise CharacterisationError(f"{cell.name} at {corner.name}: {pin} changes during the {step * 1e6:g} us "
                                            f"hold of {state_when(cell, observed[at].after)}")
    return observed


# constraints

def constraint_table(runner, result, kind):
    """{(kind, edge): values} over the table's axes, by bisection with a fixed count."""
    cell, corner, load = result.cell, result.corner, result.loads[0]
    clock = cell.clocks[0]
    if kind == "pulse":
        races = [search.Race("pulse", edge, slew, slew, 0.0) for edge in (1, 0) for slew in result.constraint_axes[clock]]
    else:
        data = cell.data[0]
        races = [search.Race(kind, edge, data_slew, clock_slew, 0.0) for edge in (1, 0)
                 for data_slew in result.constraint_axes[data] for clock_slew in result.constraint_axes[clock]]

    def outcomes(trials, folder):
        made = [search.build_race(cell, race, corner.vdd, load) for race in trials]
        waves = runner.run(cell, corner, f"{kind}/{folder}", [trial for trial, *_ in made])
        return [search.race_outcome(wave, cell.outputs[0], stores, stored, before, corner.vdd, race.clock_slew)
                for race, wave, (_, stores, stored, before) in zip(trials, waves, made)]

    reference = []
    for race, (works, delay) in zip(races, outcomes([replace(race, gap=search.far_gap(race)) for race in races], "far")):
        if not works:
            raise CharacterisationError(f"{cell.name} at {corner.name}: the {kind} trial fails far from the clock edge ({race})")
        reference.append(delay)
    rounds = [0]

    def judge(asked):
        rounds[0] += 1
        trials = [replace(races[at], gap=gap) for at, gap in asked]
        return [works and delay <= (1 + search.PUSH_OUT) * reference[at]
                for (at, _), (works, delay) in zip(asked, outcomes(trials, rounds[0]))]

    try:
        found = search.bisect([search.constraint_bounds(race) for race in races], judge, search.CONSTRAINT_ROUNDS)
    except search.SearchError as error:
        raise CharacterisationError(f"{cell.name} at {corner.name}, {kind}: {error}") from error
    found = [value + search.GUARD * delay for value, delay in zip(found, reference)]
    tables = {}
    for edge in (1, 0):
        values = [value for race, value in zip(races, found) if race.edge == edge]
        if kind != "pulse":
            size = len(result.constraint_axes[cell.data[0]])
            values = np.array(values).reshape(size, -1)
        tables[kind, edge] = np.array(values)
    return tables


# tables from the observations

def quiet_energy(observed, moved, after):
    """The mean energy of the changes in one run that moved these pins to these levels and switched no output."""
    found = [item.energy for item in observed if item.moved == moved and not item.edges
             and all(item.after[pin] == after[pin] for pin in moved)]
    return float(np.mean(found)) if found else 0.0


def fill_tables(result, sweeps, leaks):
    cell = result.cell
    rows, columns = len(sweeps), len(result.loads)
    for arc in cell.arcs:
        for edge in (1, 0):
            delay, transition = np.zeros((rows, columns)), np.zeros((rows, columns))
            for row in range(rows):
                for column in range(columns):
                    seen = [item for item in sweeps[row][column] if arc.related in item.moved and item.edges.get(arc.pin) == edge]
                    if not seen:
                        raise CharacterisationError(f"{cell.name}: no change of the program makes {arc.pin} "
                                                    f"{'rise' if edge else 'fall'} from {arc.related}")
                    # the slowest side state
                    delay[row, column] = max(item.delays[arc.pin] for item in seen)
                    transition[row, column] = max(item.transitions[arc.pin] for item in seen)
            result.timing[arc, edge] = {"delay": delay, "transition": transition}

    for pin in cell.outputs:
        for edge in (1, 0):
            energy = np.zeros((rows, columns))
            for row in range(rows):
                for column in range(columns):
                    observed = sweeps[row][column]
                    shares = [(item.energy - quiet_energy(observed, item.moved, item.after)) / len(item.edges)
                              for item in observed if item.edges.get(pin) == edge]
                    energy[row, column] = np.mean(shares)
            result.output_power[pin, edge] = energy

    for pin in cell.driven:
        groups = {}
        for row in range(rows):
            for item in sweeps[row][0]:
                if pin in item.moved and not item.edges:
                    when = data_when(cell, pin, item.after)
                    groups.setdefault(when, {1: [[] for _ in range(rows)], 0: [[] for _ in range(rows)]})
                    groups[when][item.after[pin]][row].append(item.energy)
        for when, edges in groups.items():
            result.input_power[pin, when] = {edge: np.array([np.mean(values) if values else 0.0 for values in rows_])
                                             for edge, rows_ in edges.items()}

    for pin in cell.inputs:
        rising = [abs(item.charges[pin]) for row in range(rows) for item in sweeps[row][0] if pin in item.moved and item.after[pin] == 1]
        falling = [abs(item.charges[pin]) for row in range(rows) for item in sweeps[row][0] if pin in item.moved and item.after[pin] == 0]
        if not rising or not falling:
            raise CharacterisationError(f"{cell.name}: the program does not move {pin} both ways")
        result.capacitance[pin] = (np.mean(rising) / result.corner.vdd, np.mean(falling) / result.corner.vdd)

    states = {}
    for item in leaks:
        states.setdefault(state_when(cell, item.after), []).append(item.standing)
    result.leakage = {when: float(np.mean(values)) for when, values in states.items()}
    if any(watts <= 0 for watts in result.leakage.values()):
        raise CharacterisationError(f"{cell.name} at {result.corner.name}: a leakage state draws no power from the supply: {result.leakage}")

    for pin in cell.outputs:
        transitions = [table["transition"] for (arc, _), table in result.timing.items() if arc.pin == pin]
        worst = np.max(np.array(transitions), axis=(0, 1))
        fitting = [load for load, value in zip(result.loads, worst) if value <= liberty.MAX_TRANSITION]
        if not fitting:
            raise CharacterisationError(f"{cell.name}: {pin} is slower than {liberty.MAX_TRANSITION * 1e9:g} ns at every load")
        result.max_capacitance[pin] = capacitance_limit(cell, fitting[-1], result.loads)


def capacitance_limit(cell, transition_load, loads):
    """max_capacitance: the load that the output transition allows, and never more than the cell's function load."""
    if cell.function_load is None:
        return transition_load
    if not any(np.isclose(load, cell.function_load, rtol=1e-6, atol=0) for load in loads):
        raise CharacterisationError(f"{cell.name}: its function load {cell.function_load * 1e15:g} fF is not a load "
                                    f"of the axis")
    return min(transition_load, cell.function_load)


def data_when(cell, pin, levels):
    """A data pin's power is split by the clock level; a clock's is not."""
    if pin in cell.data:
        return " & ".join(clock if levels[clock] else f"!{clock}" for clock in cell.clocks[:1])
    return ""


def state_when(cell, levels):
    return " & ".join(pin if levels[pin] else f"!{pin}" for pin in cell.state_pins)


# the whole run

def characterise(runner, names, chosen, pool):
    results = {(name, corner.name): Result(CELLS[name], corner) for name in names for corner in chosen}

    limits = {key: pool.submit(slew_limit, runner, result.cell, result.corner)
              for key, result in results.items() if result.cell.slew_search}
    for key, future in limits.items():
        try:
            results[key].slew_limit = future.result()
        except search.SearchError as error:
            raise CharacterisationError(f"{key[0]} at {key[1]}, clock-slew limit: {error}") from error
    for result in results.values():
        set_axes(result)
        if result.slew_limit is not None:
            print(f"char: {result.cell.name} at {result.corner.name}: clock-slew limit {result.slew_limit * 1e9:.4g} ns")

    sweeps = {key: [pool.submit(sweep_row, runner, result, row) for row in range(len(measure.KIT_SLEWS))]
              for key, result in results.items()}
    leaks = {key: pool.submit(leakage_run, runner, result) for key, result in results.items()}
    tables = {(key, kind): pool.submit(constraint_table, runner, result, kind)
              for key, result in results.items()
              for kind in (["setup", "hold"] if result.cell.data else []) + (["pulse"] if result.cell.pulse else [])}
    for key, result in results.items():
        fill_tables(result, [future.result() for future in sweeps[key]], leaks[key].result())
    for (key, _), future in tables.items():
        results[key].constraints.update(future.result())
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Characterise the divider cells into Liberty and Verilog.")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell)")
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: every corner)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the netlists that signoff extract writes")
    parser.add_argument("--lef", default="lef", help="folder of the LEF abstracts, for the areas")
    parser.add_argument("--lib", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--verilog", default="build/verilog", help="folder for the Verilog models")
    parser.add_argument("--work", default="build/char", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice processes at once (default: every core)")
    parser.add_argument("--limits", default=str(LIMITS), help="the specification's limits file, for its corners")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        names = arguments.cells or list(CELLS)
        unknown = [name for name in names if name not in CELLS]
        if unknown:
            raise spice.InputError(f"no cell {', '.join(unknown)} is known to the characteriser")
        chosen = chosen_corners(arguments.corner, arguments.limits)
        kit = spice.kit()
        netlists = read_netlists(arguments.extracted, names)
        areas = {name: liberty.lef_area(Path(arguments.lef) / f"{name}.lef", name) for name in names}
    except (spice.InputError, liberty.LibertyError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 2

    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    runner = Runner(kit, arguments.work, netlists)
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = characterise(runner, names, chosen, pool)
    except (CharacterisationError, spice.SimulationError, search.SearchError, ValueError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    inputs = liberty.input_hashes(kit, [netlists[name][0] for name in names])
    for corner in chosen:
        text = liberty.library(corner, [results[name, corner.name] for name in names], areas, inputs)
        path = Path(arguments.lib) / f"dividers_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"char: wrote {path}")
    typical = next((corner for corner in chosen if corner.process == "tt"), None)
    if typical is not None:
        for name in names:
            path = Path(arguments.verilog) / f"{name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.model(results[name, typical.name], inputs))
            print(f"char: wrote {path}")
    elapsed = time.monotonic() - started
    print(f"char: {len(names)} cells at {len(chosen)} corners in {elapsed:.0f} s, "
          f"{runner.count} ngspice processes on {jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
