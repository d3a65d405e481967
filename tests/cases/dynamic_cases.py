from dataclasses import dataclass

from cases.connectivity_cases import DRAIN_X, GATE_LEFT, GATE_RIGHT, SOURCE_X, Sketch, mos, tap

# columns and tracks, in nm
COLUMN = 1400
WELL_GAP = 1600
WELL_MARGIN = 600
TRACK_BASE = 2200
TRACK_PITCH = 500
TRACK_HALF = 100
VIA_HALF = 95
STUB_HALF = 80
TAP_SIZE = 500


@dataclass(frozen=True)
class Part:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    width: int


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    parts: tuple

    def nets(self):
        names = []
        for part in self.parts:
            for net in (part.gate, part.source, part.drain):
                if net not in names:
                    names.append(net)
        for net in self.ports:
            if net not in names:
                names.append(net)
        return names


def nmos(name, gate, source, drain, width=500):
    return Part(name, "nmos", gate, source, drain, width)


def pmos(name, gate, source, drain, width=800):
    return Part(name, "pmos", gate, source, drain, width)


# circuits

def tg_latch(name="tg_latch", keeper=True, buffered=True):
    """A D latch, transparent at CLK 1, with a transmission gate from D (or from an input inverter on D)
    onto the storage node store, the output inverter store to Q, and the keeper: the inverter Q to back
    and the transmission gate back to store, conducting at CLK 0. keeper False leaves that transmission
    gate out; buffered False takes D straight into the input transmission gate."""
    parts = []
    entry = "D"
    if buffered:
        entry = "dn"
        parts += [nmos("MN1", "D", "VSS", "dn"), pmos("MP1", "D", "VDD", "dn")]
    parts += [
        nmos("MN2", "CLK", entry, "store"), pmos("MP2", "CLKB", entry, "store"),
        nmos("MN3", "store", "VSS", "Q"), pmos("MP3", "store", "VDD", "Q"),
        nmos("MN4", "Q", "VSS", "back"), pmos("MP4", "Q", "VDD", "back"),
    ]
    if keeper:
        parts += [nmos("MN5", "CLKB", "back", "store", 300), pmos("MP5", "CLK", "back", "store", 300)]
    return Circuit(name, ("D", "CLK", "CLKB", "Q", "VDD", "VSS"), tuple(parts))


def tristate_inverter(name="tristate_inverter"):
    """An inverter from A to Y whose pull-up is gated in series by ENB and pull-down by EN."""
    parts = (
        pmos("MP1", "A", "VDD", "up"), pmos("MP2", "ENB", "up", "Y"),
        nmos("MN2", "EN", "Y", "down"), nmos("MN1", "A", "down", "VSS"),
    )
    return Circuit(name, ("A", "EN", "ENB", "Y", "VDD", "VSS"), parts)


def pseudo_nmos(name="pseudo_nmos", pull_up=800, pull_down=500):
    """Y pulled up by a PMOS whose gate is on VSS and pulled down by an NMOS on A, both of L 0.13 um with the
    widths in nm given, and inverted to Z."""
    parts = (
        pmos("MP1", "VSS", "VDD", "Y", pull_up), nmos("MN1", "A", "VSS", "Y", pull_down),
        nmos("MN2", "Y", "VSS", "Z"), pmos("MP2", "Y", "VDD", "Z"),
    )
    return Circuit(name, ("A", "Z", "VDD", "VSS"), parts)


# schematic and intent

def schematic(circuit, directions=None):
    """The circuit as a CDL subcircuit; directions, by port, adds a *.PININFO line."""
    lines = [f".SUBCKT {circuit.name} {' '.join(circuit.ports)}"]
    if directions:
        lines.append("*.PININFO " + " ".join(f"{port}:{directions[port]}" for port in circuit.ports))
    for part in circuit.parts:
        bulk, model = ("VSS", "sg13_lv_nmos") if part.kind == "nmos" else ("VDD", "sg13_lv_pmos")
        lines.append(f"{part.name} {part.drain} {part.gate} {part.source} {bulk} {model} "
                     f"w={part.width / 1000:g}u l=0.13u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def intent(cell, dynamic=(), pairs=(), clocks=()):
    def names(items):
        return "[" + ", ".join(f'"{item}"' for item in items) + "]"
    lines = [f"[{cell}]"]
    if clocks:
        lines.append(f"clocks = {names(clocks)}")
    if pairs:
        lines.append("pairs = [" + ", ".join(names(pair) for pair in pairs) + "]")
    lines.append(f"dynamic = {names(dynamic)}")
    return "\n".join(lines) + "\n"


# layout

def draw(kit, circuit):
    """Each MOS in a column of its own, NMOS on the left and PMOS in one NWell on the right, with a ptap
    before the first column and an ntap after the last. Each net is a Metal2 track above the devices,
    and each terminal rises to its track on a Metal1 stub with a Via1 at the top."""
    sketch = Sketch(kit, circuit.name)
    nets = circuit.nets()
    track = {net: TRACK_BASE + TRACK_PITCH * index for index, net in enumerate(nets)}
    stubs = {net: [] for net in nets}

    # substrate tap
    x = 0
    tap(sketch, "ptap", x, 0, x + TAP_SIZE, TAP_SIZE)
    stubs["VSS"].append((x + TAP_SIZE // 2, TAP_SIZE // 2))
    x += COLUMN

    # devices
    well_left = None
    ordered = [part for part in circuit.parts if part.kind == "nmos"] + \
              [part for part in circuit.parts if part.kind == "pmos"]
    for part in ordered:
        if part.kind == "pmos" and well_left is None:
            x += WELL_GAP
            well_left = x - WELL_MARGIN
        device, pad_y = mos(sketch, part.kind, x, 0, part.width)
        stubs[part.source].append((x + SOURCE_X, device.middle))
        stubs[part.drain].append((x + DRAIN_X, device.middle))
        stubs[part.gate].append((x + (GATE_LEFT + GATE_RIGHT) // 2, pad_y))
        x += COLUMN

    # well tap
    tap(sketch, "ntap", x, 0, x + TAP_SIZE, TAP_SIZE)
    stubs["VDD"].append((x + TAP_SIZE // 2, TAP_SIZE // 2))
    if well_left is None:
        well_left = x - WELL_MARGIN
    sketch.box("NWell", well_left, -WELL_MARGIN, x + TAP_SIZE + WELL_MARGIN, TRACK_BASE - WELL_MARGIN)

    # tracks, stubs and labels
    for net in nets:
        y = track[net]
        if not stubs[net]:
            continue
        xs = [point[0] for point in stubs[net]]
        sketch.box("Metal2", min(xs) - TRACK_HALF, y - TRACK_HALF, max(xs) + TRACK_HALF, y + TRACK_HALF)
        for stub_x, stub_y in stubs[net]:
            sketch.box("Metal1", stub_x - STUB_HALF, stub_y, stub_x + STUB_HALF, y + TRACK_HALF)
            sketch.box("Via1", stub_x - VIA_HALF, y - VIA_HALF, stub_x + VIA_HALF, y + VIA_HALF)
        if net in circuit.ports:
            sketch.label(net, min(xs), y, "Metal2.text")
    return sketch
