from dataclasses import dataclass

# 20 to 80 % slew of a straight ramp over the full swing
RAMP_PER_SLEW = 1 / 0.6
QUICK_SLEW = 50e-12


@dataclass(frozen=True)
class Event:
    """A change of the driven inputs whose 50 % crossing falls at time."""

    time: float
    levels: dict
    slew: float


def full_ramp(slew):
    return slew * RAMP_PER_SLEW


def sources(cell, start, events, vdd):
    """PWL points for each input source, paired inputs following their partners."""
    found = {}
    for pin in cell.inputs:
        level = cell.levels(start)[pin]
        points = [(0.0, level * vdd)]
        for event in events:
            after = event.levels
            if pin not in after or after[pin] == level:
                continue
            half = full_ramp(event.slew) / 2
            if event.time - half <= points[-1][0]:
                raise ValueError(f"{cell.name}: edges of {pin} overlap at {event.time:.4g} s")
            points += [(event.time - half, level * vdd), (event.time + half, after[pin] * vdd)]
            level = after[pin]
        found[pin] = points
    return found


def events(cell, start, timeline):
    """Events for a timeline of (time, pin, level, slew) changes of the driven inputs, taken in time order."""
    found, vector = [], {pin: level for pin, level in start.items() if pin in cell.driven}
    for time, pin, level, slew in sorted(timeline):
        vector = {**vector, pin: level}
        found.append(Event(time, cell.levels(vector), slew))
    return found


def walk(cell, changes, step, first, slews, start=None):
    """Events for a run of (pin, level) changes, one each step from first, with their slews."""
    timeline = [(first + at * step, pin, level, slew) for at, ((pin, level), slew) in enumerate(zip(changes, slews))]
    return events(cell, start or cell.start, timeline)
