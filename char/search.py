import math
from dataclasses import dataclass

from char.spice import Trial
from char.stimulus import QUICK_SLEW, events, full_ramp, sources

# a constraint is met while CLK to Q is at most this much later than with the data far from the clock,
# and is stated later by a guard of this share of that CLK to Q delay, because a race this sharp moves
# by a few picoseconds with the simulator's tolerances
PUSH_OUT = 0.10
GUARD = 0.05
CONSTRAINT_ROUNDS = 10
SLEW_ROUNDS = 10
SLEW_RANGE = (0.05e-9, 20e-9)
# the clock-slew search: the least clock period, the cycles run in and the cycles judged
SLEW_PERIOD = 10e-9
SLEW_SETTLE = 3
SLEW_CYCLES = 8
SLEW_LOAD = 4e-15
# far from the clock, so that the data edge cannot disturb it
FAR = 1.5e-9
HOLD_PHASE = 2e-9
# the longest time step of a constraint trial; ngspice takes shorter ones at every edge
RACE_STEP = 100e-12


class SearchError(Exception):
    """A search whose ends do not bracket its figure decides nothing."""


@dataclass(frozen=True)
class Bounds:
    """A bisection range; passing is the end at which the cell works."""

    low: float
    high: float
    passing: str
    log_scale: bool = False
    # whether a cell that works at both ends takes the far end as its figure, or the search decides nothing
    reaches_far_end: bool = False

    def middle(self, low, high):
        return math.sqrt(low * high) if self.log_scale else (low + high) / 2


def bisect(bounds, judge, rounds):
    """Bisects each range together; judge([(range number, value)]) runs one batch and says whether each works.

    Both ends are tried first. A range whose passing end fails raises SearchError, and so does one whose far end
    works, unless the range says that the far end is then its figure. The result is the last value at which the
    cell worked."""
    if rounds < 1:
        raise ValueError("a bisection needs at least one round")
    for bound in bounds:
        if not bound.low < bound.high or bound.passing not in ("low", "high"):
            raise ValueError(f"{bound} is no bisection range")
        if bound.log_scale and bound.low <= 0:
            raise ValueError(f"{bound} cannot be searched on a log scale")
    count = len(bounds)
    asked = [(at, bound.low) for at, bound in enumerate(bounds)] + [(at, bound.high) for at, bound in enumerate(bounds)]
    ends = list(judge(asked))
    if len(ends) != len(asked):
        raise SearchError(f"the judge gave {len(ends)} answers for {len(asked)} trials")
    passing, failing = [], []
    for bound, at_low, at_high in zip(bounds, ends[:count], ends[count:]):
        works_near, works_far = (at_low, at_high) if bound.passing == "low" else (at_high, at_low)
        near, far = (bound.low, bound.high) if bound.passing == "low" else (bound.high, bound.low)
        if not works_near:
            raise SearchError(f"the cell fails at the passing end of {bound}")
        if works_far and not bound.reaches_far_end:
            raise SearchError(f"the cell works at both ends of {bound}, so the search decides nothing")
        passing.append(far if works_far else near)
        failing.append(None if works_far else far)
    for _ in range(rounds):
        asked = [(at, bounds[at].middle(passing[at], failing[at])) for at in range(count) if failing[at] is not None]
        if not asked:
            break
        works = list(judge(asked))
        if len(works) != len(asked):
            raise SearchError(f"the judge gave {len(works)} answers for {len(asked)} trials")
        for (at, middle), good in zip(asked, works):
            if good:
                passing[at] = middle
            else:
                failing[at] = middle
    return passing


# clock-slew limit

def slew_period(slew):
    """Long enough that each phase holds its two ramps and 2 ns of rest."""
    return max(SLEW_PERIOD, 4 * full_ramp(slew) + 4e-9)


def data_level(cycle):
    """The flip-flop's data at the rising edge of a cycle: two cycles low, two high, so half the edges store
    the level that Q already holds."""
    return (cycle // 2) % 2


def slew_trial(cell, slew, vdd):
    """The clock at one slew for the settling and judged cycles; a flip-flop's data moves in the low phases."""
    period = slew_period(slew)
    half = period / 2
    first = 1e-9 + full_ramp(slew)
    clock = cell.clocks[0]
    timeline = []
    for cycle in range(SLEW_SETTLE + SLEW_CYCLES + 1):
        timeline += [(first + cycle * period, clock, 1, slew), (first + cycle * period + half, clock, 0, slew)]
        if cell.data and data_level(cycle + 1) != data_level(cycle):
            timeline.append((first + cycle * period + 1.5 * half, cell.data[0], data_level(cycle + 1), QUICK_SLEW))
    stop = first + (SLEW_SETTLE + SLEW_CYCLES + 1) * period
    trial = Trial(sources(cell, cell.start, events(cell, cell.start, timeline), vdd), {pin: SLEW_LOAD for pin in cell.outputs},
                  stop, period / 200)
    return trial, first, period


def slew_works(cell, waves, first, period, vdd):
    """Whether the cell did its job on every judged cycle, with no output crossing half the supply but where
    its samples change."""
    judged = [first + cycle * period for cycle in range(SLEW_SETTLE, SLEW_SETTLE + SLEW_CYCLES + 1)]
    levels = {}
    for pin in cell.outputs:
        # the end of the cycle before, then the end of each high phase and of each low phase
        times = [judged[0] - 0.05 * period] + [rise + share * period for rise in judged for share in (0.45, 0.95)]
        shares = [waves.at(pin, time) / vdd for time in times]
        if any(0.1 < share < 0.9 for share in shares):
            return False
        levels[pin] = [int(share > 0.5) for share in shares]
        changes = sum(a != b for a, b in zip(levels[pin], levels[pin][1:]))
        crossings = [time for rising in (True, False) for time in waves.crossings(pin, vdd / 2, rising) if times[0] < time < times[-1]]
        if len(crossings) != changes:
            return False
    highs = {pin: samples[1::2] for pin, samples in levels.items()}
    lows = {pin: samples[2::2] for pin, samples in levels.items()}
    if cell.slew_search == "divide" and len(cell.outputs) == 1:
        (pin,) = cell.outputs
        return all(a != b for a, b in zip(highs[pin], highs[pin][1:])) and lows[pin] == highs[pin]
    if cell.slew_search == "divide":
        q, qb = cell.outputs
        alternate = all(a != b for a, b in zip(highs[q], highs[q][1:]))
        return alternate and all(a != b for a, b in zip(highs[q], highs[qb])) and not any(lows[q] + lows[qb])
    if cell.slew_search == "follow":
        (pin,) = cell.outputs
        expected = [data_level(cycle) for cycle in range(SLEW_SETTLE, SLEW_SETTLE + SLEW_CYCLES + 1)]
        return highs[pin] == expected and lows[pin] == expected
    raise ValueError(f"{cell.name} has no clock-slew judgement {cell.slew_search!r}")


# setup, hold and pulse width

@dataclass(frozen=True)
class Race:
    """One constraint trial: which constraint, the data or pulse edge, the slews and the gap or width."""

    kind: str
    edge: int
    data_slew: float
    clock_slew: float
    gap: float


def constraint_bounds(race):
    """The range searched for a constraint at one pair of slews."""
    ramps = full_ramp(race.data_slew) + full_ramp(race.clock_slew)
    if race.kind in ("setup", "hold"):
        return Bounds(-ramps - 0.2e-9, ramps + 0.5e-9, "high")
    if race.kind == "pulse":
        return Bounds(1.01 * full_ramp(race.clock_slew), pulse_far(race), "high", reaches_far_end=True)
    raise ValueError(f"no constraint is called {race.kind!r}")


def pulse_far(race):
    """A pulse long enough to hold its ramps and a full phase."""
    return full_ramp(race.clock_slew) + HOLD_PHASE


def far_gap(race):
    """The gap or width of the reference trial: FAR beyond the passing end of the search, so that the data
    has stopped moving well before the clock edge at any slew."""
    if race.kind == "pulse":
        return pulse_far(race)
    return constraint_bounds(race).high + FAR


def race_trial(cell, race):
    """The start, the timeline of one constraint trial after a lead-in pulse of the clock, the time of the clock
    edge that stores, the level that Q must end at, the level it holds before and the end of the run."""
    clock = cell.clocks[0]
    data = cell.data[0] if cell.data else None
    ramp_data, ramp_clock = full_ramp(race.data_slew), full_ramp(race.clock_slew)
    reach = ramp_data + ramp_clock + 0.5e-9
    lead = 0.2e-9 + full_ramp(QUICK_SLEW)
    timeline = [(lead, clock, 1, QUICK_SLEW), (lead + HOLD_PHASE, clock, 0, QUICK_SLEW)]
    if race.kind in ("setup", "hold"):
        stored = race.edge if race.kind == "setup" else 1 - race.edge
        first_data = 1 - race.edge if race.kind == "setup" else race.edge
        start = {data: first_data, clock: 0}
        stores = lead + 2 * HOLD_PHASE + 3 * reach + FAR
        if race.kind == "setup":
            timeline += [(stores - race.gap, data, race.edge, race.data_slew), (stores, clock, 1, race.clock_slew)]
        else:
            timeline += [(stores - 2 * reach - FAR, data, 1 - race.edge, QUICK_SLEW), (stores, clock, 1, race.clock_slew),
                         (stores + race.gap, data, race.edge, race.data_slew)]
        stop = stores + max(race.gap, 0) + reach + HOLD_PHASE
        return start, timeline, stores, stored, first_data, stop
    if race.kind == "pulse":
        # a high pulse stores at its rising edge, a low pulse at the rising edge that ends it
        start = {clock: 0}
        if data:
            start[data] = 0
        begins = lead + 3 * HOLD_PHASE + 2 * reach
        after_lead = _after_lead(cell)
        if race.edge == 1:
            stores = begins
            timeline += [(begins, clock, 1, race.clock_slew), (begins + race.gap, clock, 0, race.clock_slew)]
        else:
            timeline += [(begins - HOLD_PHASE - reach, clock, 1, QUICK_SLEW)]
            after_lead = _next(cell, after_lead)
            timeline += [(begins, clock, 0, race.clock_slew), (begins + race.gap, clock, 1, race.clock_slew)]
            stores = begins + race.gap
        if data:
            # the data opposite to what Q holds, set between the lead-in and the pulse
            timeline.append((begins - (HOLD_PHASE + reach) / 2, data, 1 - after_lead, QUICK_SLEW))
        stored = 1 - after_lead
        stop = begins + race.gap + reach + HOLD_PHASE
        return start, timeline, stores, stored, after_lead, stop
    raise ValueError(f"no constraint is called {race.kind!r}")


def _after_lead(cell):
    """Q after the lead-in pulse: the flip-flop stores its data, 0; the divider toggles from its start."""
    if cell.data:
        return 0
    return 1 - int(cell.start_nodes.get(cell.outputs[0], 0.0) > 0.5)


def _next(cell, level):
    """Q after one more rising edge of the lead-in."""
    return 0 if cell.data else 1 - level


def build_race(cell, race, vdd, load):
    start, timeline, stores, stored, before, stop = race_trial(cell, race)
    trial = Trial(sources(cell, start, events(cell, start, timeline), vdd), {pin: load for pin in cell.outputs}, stop, RACE_STEP)
    return trial, stores, stored, before


def race_outcome(waves, pin, stores, stored, before, vdd, clock_slew):
    """(whether Q ends at the stored level, its CLK to Q delay or None)."""
    end = waves.time[-1]
    final = waves.at(pin, end) / vdd
    if stored and final < 0.9 or not stored and final > 0.1:
        return False, None
    if stored == before:
        # nothing switches; it must not glitch past half the supply
        moved = len([time for time in waves.crossings(pin, vdd / 2, not stored) if time > stores - full_ramp(clock_slew)])
        return moved == 0, 0.0
    crossings = [time for time in waves.crossings(pin, vdd / 2, bool(stored)) if time > stores - full_ramp(clock_slew)]
    back = [time for time in waves.crossings(pin, vdd / 2, not stored) if time > stores - full_ramp(clock_slew)]
    if len(crossings) != 1 or back:
        return False, None
    return True, crossings[0] - stores
