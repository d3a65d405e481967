from dataclasses import dataclass, field

import numpy as np

from char.spice import SimulationError, Trial
from char.stimulus import QUICK_SLEW, full_ramp, sources, walk

# the kit's axes (sg13g2_stdcell, TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4), in seconds and farads
KIT_SLEWS = (0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9)
KIT_CONSTRAINT_SLEWS = (0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9)
LOADS = (0.001e-12, 0.004e-12, 0.008e-12, 0.015e-12, 0.03e-12, 0.06e-12, 0.1e-12)

# a clock pin's slew axis ends at its clock-slew limit divided by this
SLEW_MARGIN = 1.5
# settling allowance per farad of load, on top of the edges themselves
SETTLE_OHMS = 60e3
LEAST_STEP = 1.5e-9
# an output that switches must end within this share of the supply of its rail
SETTLED = 0.1
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# each state of the leakage run is held this long, by corner temperature, and averaged over its second
# half; the charge that an edge couples onto a floating node takes microseconds to leak back at 25 C,
# while at 125 C tspc_dff_1 loses Q about 3.5 us into a hold with CLK high, D low and Q high
LEAK_STEPS = {25.0: 10e-6, 125.0: 1e-6}


def leak_step(corner):
    if corner.temp not in LEAK_STEPS:
        raise ValueError(f"no leakage hold is set for {corner.temp:g} C (corner {corner.name})")
    return LEAK_STEPS[corner.temp]


def scaled_axis(axis, end):
    """The axis stretched or shrunk so that its last point is end, its first kept."""
    first, last = axis[0], axis[-1]
    if end <= first:
        raise ValueError(f"an axis cannot end at {end:.3g} s, below its first point {first:.3g} s")
    return tuple(first + (point - first) * (end - first) / (last - first) for point in axis)


def clock_axis(axis, limit):
    """A clock pin's slew axis: the kit's, ending below the cell's clock-slew limit with margin."""
    if limit is None or not np.isfinite(limit) or limit <= 0:
        raise ValueError(f"the clock-slew limit {limit!r} is not a measured time")
    end = min(axis[-1], limit / SLEW_MARGIN)
    return axis if end >= axis[-1] else scaled_axis(axis, end)


def step_for(slew, load):
    return LEAST_STEP + 2 * full_ramp(max(slew, QUICK_SLEW)) + SETTLE_OHMS * load


@dataclass(frozen=True)
class Point:
    """A sweep point: the slew of every measured edge of each pin, and the load on every output."""

    row: int
    column: int
    slews: dict
    load: float


@dataclass
class Observed:
    """What one measured input change did."""

    moved: tuple
    before: dict
    after: dict
    edges: dict
    delays: dict = field(default_factory=dict)
    transitions: dict = field(default_factory=dict)
    energy: float = 0.0
    charges: dict = field(default_factory=dict)
    standing: float = 0.0


def sweep_trial(cell, point, vdd, step=None):
    """The lead-in, then the cell's program, every change at the point's slew of its pin, one change each step, so
    that each measured edge follows edges of the same slew."""
    slews = [point.slews[pin] for pin, _ in cell.program]
    lead_slews = [point.slews[pin] for pin, _ in cell.lead]
    step = step or step_for(max(list(point.slews.values()) + [QUICK_SLEW]), point.load)
    first = 0.2e-9 + full_ramp(max(slews + lead_slews + [QUICK_SLEW]))
    lead = walk(cell, cell.lead, step, first, lead_slews)
    start = dict(lead[-1].levels) if lead else dict(cell.start)
    program = walk(cell, cell.program, step, first + len(lead) * step, slews, start)
    events = lead + program
    trial = Trial(sources(cell, cell.start, events, vdd), {pin: point.load for pin in cell.outputs}, events[-1].time + step, step / 40)
    return trial, program, start


def level(volts, vdd):
    return int(volts > vdd / 2)


def edge_time(waves, pin, vdd, rising, start, end):
    """The 50 % crossing in the window and the 20 to 80 % transition about it, or None where the output
    crosses half the supply other than once in the sense of its edge."""
    inside = [time for time in waves.crossings(pin, 0.5 * vdd, rising) if start <= time <= end]
    back = [time for time in waves.crossings(pin, 0.5 * vdd, not rising) if start <= time <= end]
    if len(inside) != 1 or back:
        return None
    middle = inside[-1]
    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    lower = [time for time in waves.crossings(pin, first * vdd, rising) if start <= time <= middle]
    upper = [time for time in waves.crossings(pin, last * vdd, rising) if middle <= time <= end]
    if not lower or not upper:
        return None
    return middle, upper[0] - lower[-1]


def observe(cell, waves, program, vdd, load, stop, start=None):
    """Delays, transitions, energies, input charges and standing power of each change in the program,
    which begins from the driven inputs' levels start (by default the cell's own start)."""
    start = cell.start if start is None else start
    found = []
    for at, event in enumerate(program):
        begin = event.time - full_ramp(event.slew) / 2
        if at + 1 < len(program):
            following = program[at + 1]
            end = following.time - full_ramp(following.slew) / 2
        else:
            end = stop
        span = end - begin
        previous = program[at - 1].levels if at else cell.levels(start)
        moved = tuple(pin for pin in cell.inputs if previous[pin] != event.levels[pin])
        before = {pin: level(waves.at(pin, begin), vdd) for pin in cell.outputs}
        after = {pin: level(waves.at(pin, end), vdd) for pin in cell.outputs}
        edges = {pin: after[pin] for pin in cell.outputs if after[pin] != before[pin]}
        observed = Observed(moved, {**previous, **before}, {**event.levels, **after}, edges)

        for pin in edges:
            share = waves.at(pin, end) / vdd
            if share < 1 - SETTLED if edges[pin] else share > SETTLED:
                raise SimulationError(f"{cell.name}: {pin} is at {share * vdd:.3g} V at the end of change {at}, "
                                      f"not settled within {SETTLED:.0%} of the supply; the step is too short")
            timed = edge_time(waves, pin, vdd, bool(edges[pin]), begin, end)
            if timed is None:
                raise SimulationError(f"{cell.name}: {pin} does not cross half the supply once, or misses a slew "
                                      f"threshold, after change {at}")
            observed.delays[pin] = timed[0] - event.time
            observed.transitions[pin] = timed[1]

        for pin in cell.outputs:
            if pin not in edges and any(begin <= time <= end for time in waves.crossings(pin, 0.5 * vdd, not after[pin])):
                raise SimulationError(f"{cell.name}: {pin} glitches past half the supply after change {at}")

        # baseline from the settled end of the interval before the change
        window = 0.3 * min(span, begin - (program[at - 1].time if at else 0.0))
        baseline = waves.mean_current("VDD", begin - window, begin)
        charge = waves.charge("VDD", begin, end, baseline)
        observed.energy = vdd * charge - sum(load * vdd ** 2 for pin, edge in edges.items() if edge == 1)
        for pin in moved:
            source_base = waves.mean_current(pin, begin - window, begin)
            observed.charges[pin] = waves.charge(pin, begin, end, source_base)
        observed.standing = vdd * waves.mean_current("VDD", begin + 0.5 * span, end)
        found.append(observed)
    return found
