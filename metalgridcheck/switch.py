import heapq
import math
from dataclasses import dataclass, field
from itertools import product

# Each input vector and each internal state consistent with it is visited by
# branching on the nets that drive gates; the count bounds the work on one cell.
MAX_BRANCHES = 200000


class UndecidedError(Exception):
    """The evaluation cannot decide the cell within its bounds."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    width: float
    length: float

    def conducts(self, value):
        """True, False or None (unknown gate) for an NMOS ('n') or PMOS ('p')."""
        if value is None:
            return None
        return bool(value) if self.kind == "n" else not value


@dataclass
class Result:
    dynamic: dict = field(default_factory=dict)
    ratioed: dict = field(default_factory=dict)
    stack: set = field(default_factory=set)
    vectors: int = 0
    states: int = 0


class SwitchNetwork:
    """Switch-level view of a cell: a device conducts when its gate is at the level that turns it on."""

    def __init__(self, devices, power, ground, inputs, pairs=(), ports=()):
        self.devices = list(devices)
        self.power = set(power)
        self.ground = set(ground)
        self.pairs = [tuple(pair) for pair in pairs]
        paired = {net for pair in self.pairs for net in pair}
        self.inputs = [net for net in inputs if net not in paired]
        self.ports = set(ports)
        self.nets = set()
        for device in self.devices:
            self.nets.update((device.gate, device.source, device.drain))
        fixed = self.power | self.ground | set(self.inputs) | paired
        self.driven = set(self.inputs) | paired
        self.free = sorted(self.nets - fixed)
        gates = {device.gate for device in self.devices}
        self.gate_nets = [net for net in self.free if net in gates]
        self.rails = self.power | self.ground
        self.channels = {}
        for device in self.devices:
            for end, other in ((device.source, device.drain), (device.drain, device.source)):
                self.channels.setdefault(end, []).append((device, other, device.length / device.width))

    # vectors

    def vectors(self):
        signals = [(net,) for net in self.inputs] + self.pairs
        for levels in product((0, 1), repeat=len(signals)):
            vector = {}
            for signal, level in zip(signals, levels):
                vector[signal[0]] = level
                if len(signal) == 2:
                    vector[signal[1]] = 1 - level
            yield vector

    # drive

    def _value(self, net, values):
        if net in self.power:
            return 1
        if net in self.ground:
            return 0
        return values.get(net)

    def _reach(self, start, values, sure):
        """Rails and the least series L/W to each, over devices that conduct (sure) or may conduct."""
        best = {start: 0.0}
        frontier = [(0.0, start)]
        rails = {}
        while frontier:
            cost, net = heapq.heappop(frontier)
            if cost > best[net]:
                continue
            # an input drives like a rail at its level, through the devices that join it
            if net in self.rails or (net != start and net in self.driven):
                rail = self._value(net, values)
                rails[rail] = min(rails.get(rail, math.inf), cost)
                continue
            for device, other, resistance in self.channels.get(net, ()):
                state = device.conducts(self._value(device.gate, values))
                if state is False or (sure and state is None):
                    continue
                reached = cost + resistance
                if reached < best.get(other, math.inf):
                    best[other] = reached
                    heapq.heappush(frontier, (reached, other))
        return rails

    def drive(self, net, values):
        """('driven', level), ('ratioed', level or None), ('floating', None) or ('unknown', None)."""
        sure = self._reach(net, values, True)
        if len(sure) == 2:
            if math.isclose(sure[1], sure[0], rel_tol=1e-9):
                return "ratioed", None
            return "ratioed", 1 if sure[1] < sure[0] else 0
        possible = self._reach(net, values, False)
        if len(sure) == 1 and len(possible) == 1:
            return "driven", next(iter(sure))
        if not possible:
            return "floating", None
        return "unknown", None

    # states

    def evaluate(self):
        result = Result()
        branches = 0
        for vector in self.vectors():
            result.vectors += 1
            stack = [(dict(vector), None)]
            while stack:
                values, latest = stack.pop()
                branches += 1
                if branches > MAX_BRANCHES:
                    raise UndecidedError(f"more than {MAX_BRANCHES} partial states")
                open_nets = [net for net in self.gate_nets if net not in values]

                # a partial state is pruned on the net just set, and a full one is checked on every net
                if not self._consistent(values, [latest] if open_nets and latest else self.gate_nets):
                    continue
                if open_nets:
                    net = open_nets[0]
                    stack.append(({**values, net: 0}, net))
                    stack.append(({**values, net: 1}, net))
                    continue
                result.states += 1
                self._record(values, vector, result)
        return result

    def _consistent(self, values, nets):
        for net in nets:
            if net not in values:
                continue
            kind, level = self.drive(net, values)
            if kind in ("driven", "ratioed") and level is not None and level != values[net]:
                return False
        return True

    def _record(self, values, vector, result):
        gates = {device.gate for device in self.devices}
        described = " ".join(f"{net}={vector[net]}" for net in sorted(vector))
        for net in self.free:
            kind, level = self.drive(net, values)
            if kind == "unknown":
                raise UndecidedError(f"net {net} is neither driven nor floating with every gate known")
            if kind == "ratioed":
                side = {1: "high", 0: "low", None: "undecided"}[level]
                result.ratioed.setdefault(net, set()).add(f"{described} ({side})")
            elif kind == "floating":
                if net in gates or net in self.ports:
                    result.dynamic.setdefault(net, set()).add(described)
                else:
                    result.stack.add(net)
