import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

NAME = "conn_case"
DBU = 0.001

# row frame of the drawn inverters, in nm
ROW_HEIGHT = 3780
RAIL_HALF = 220
SITE = 480
STAGE_PITCH = 1500

# one MOS, in nm from the lower left corner of its Activ
DIFFUSION_LENGTH = 900
GATE_LEFT, GATE_RIGHT = 385, 515
SOURCE_X, DRAIN_X = 150, 750
CONTACT_HALF = 80
POLY_END = 180

# the L-shaped wells: arms 3000 nm wide, the inner corner at (3000, 3000), and the tap's lower edge
# 11000 nm above it, so that the growth in 100 nm steps turns the corner exactly
ARM = 3000
TAP_BOTTOM = 14000
ARM_LENGTH = 16000
WELL_BLOCK = 30000

SCHEMATIC_TWO_STAGES = f"""\
.SUBCKT {NAME} A Y VDD VSS
MN1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 mid A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MN2 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP2 Y mid VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ENDS
"""


@dataclass(frozen=True)
class Mos:
    left: int
    bottom: int
    width: int

    @property
    def right(self):
        return self.left + DIFFUSION_LENGTH

    @property
    def top(self):
        return self.bottom + self.width

    @property
    def middle(self):
        return self.bottom + self.width // 2

    @property
    def gate_x(self):
        return self.left + (GATE_LEFT + GATE_RIGHT) // 2

    @property
    def source(self):
        return self.left + SOURCE_X, self.middle

    @property
    def drain(self):
        return self.left + DRAIN_X, self.middle


class Sketch:
    """One top cell drawn in nm on the kit's layers; layers named in drop are left out."""

    def __init__(self, kit, name=NAME, drop=()):
        self.kit = kit
        self.drop = set(drop)
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*self.kit.layer(layer)))

    def box(self, layer, left, bottom, right, top):
        if layer not in self.drop:
            self.shapes(layer).insert(kdb.Box(left, bottom, right, top))

    def label(self, text, x, y, layer="Metal1.text"):
        if layer not in self.drop:
            self.shapes(layer).insert(kdb.Text(text, kdb.Trans(x, y)))

    def contact(self, x, y):
        self.box("Cont", x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def diffusion(sketch, kind, left, bottom, width):
    """Activ of one MOS with its source and drain contacts and their Metal1 pads; pSD for a PMOS."""
    device = Mos(left, bottom, width)
    sketch.box("Activ", device.left, device.bottom, device.right, device.top)
    if kind == "pmos":
        sketch.box("pSD", device.left - 180, device.bottom - 180, device.right + 180, device.top + 180)
    for x, y in (device.source, device.drain):
        sketch.contact(x, y)
        sketch.box("Metal1", x - 80, y - 130, x + 80, y + 130)
    return device


def gate_pad(sketch, x, y):
    """A GatPoly pad with one contact and its Metal1 pad, centred at (x, y)."""
    sketch.box("GatPoly", x - 150, y - 150, x + 150, y + 150)
    sketch.contact(x, y)
    sketch.box("Metal1", x - 130, y - 80, x + 130, y + 80)


def mos(sketch, kind, left, bottom, width):
    """One MOS whose gate leaves the Activ upwards to a contacted pad 300 nm above it."""
    device = diffusion(sketch, kind, left, bottom, width)
    pad_y = device.top + 300
    sketch.box("GatPoly", device.left + GATE_LEFT, device.bottom - POLY_END, device.left + GATE_RIGHT, pad_y)
    gate_pad(sketch, device.gate_x, pad_y)
    return device, pad_y


def tap(sketch, kind, left, bottom, right, top):
    """A tap with a row of contacts about 480 nm apart and Metal1 over it; pSD for a ptap."""
    sketch.box("Activ", left, bottom, right, top)
    if kind == "ptap":
        sketch.box("pSD", left - 180, bottom - 180, right + 180, top + 180)
    middle = (bottom + top) // 2
    count = max(1, (right - left) // SITE)
    for index in range(count):
        sketch.contact(left + (right - left) * (2 * index + 1) // (2 * count), middle)
    sketch.box("Metal1", left, bottom, right, top)


# row cells

def row_cell(kit, stages=1, cut_link=False, cut_drain=False, floating=(), taps=("ntap", "ptap"), drop=()):
    """Inverters in a row of 3780 nm between VSS and VDD rails, each with its NMOS (w 500 nm) and PMOS
    (w 800 nm) on one gate, input A on the first, output Y on the last, and the stages chained on Metal1.

    cut_link opens the Metal1 link from the first stage's output to the second stage's gate by 200 nm;
    cut_drain opens the last stage's output strap between the NMOS and the PMOS drain, so that the PMOS
    drain keeps a Metal1 pad with one contact and nothing else; floating names Metal1 pieces that are
    labelled and reach nothing."""
    sketch = Sketch(kit, drop=drop)
    width = SITE * math.ceil((STAGE_PITCH * stages + 500) / SITE)

    # rails and rail taps
    sketch.box("Metal1", 0, -RAIL_HALF, width, RAIL_HALF)
    sketch.box("Metal1", 0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)
    sketch.label("VSS", width // 2, 0)
    sketch.label("VDD", width // 2, ROW_HEIGHT)
    sketch.box("NWell", -240, 1750, width + 240, 4170)
    sketch.box("pSD", -180, 1760, width + 180, 3600)
    if "ptap" in taps:
        tap(sketch, "ptap", 0, -150, width, 150)
    if "ntap" in taps:
        tap(sketch, "ntap", 0, ROW_HEIGHT - 150, width, ROW_HEIGHT + 150)

    # stages
    input_y = 1600
    for stage in range(stages):
        x = 400 + STAGE_PITCH * stage
        nmos = diffusion(sketch, "nmos", x, 500, 500)
        pmos = diffusion(sketch, "pmos", x, 2200, 800)
        sketch.box("GatPoly", x + GATE_LEFT, nmos.bottom - POLY_END, x + GATE_RIGHT, pmos.top + POLY_END)

        # sources to the rails
        sketch.box("Metal1", x + SOURCE_X - 80, 0, x + SOURCE_X + 80, nmos.middle + 130)
        sketch.box("Metal1", x + SOURCE_X - 80, pmos.middle - 130, x + SOURCE_X + 80, ROW_HEIGHT)

        # input pad left of the gate
        sketch.box("GatPoly", x + 70, input_y - 150, x + GATE_RIGHT, input_y + 150)
        sketch.contact(x + SOURCE_X, input_y)
        sketch.box("Metal1", x + 70, input_y - 130, x + 230, input_y + 130)
        if stage == 0:
            sketch.label("A", x + SOURCE_X, input_y)

        # output strap from drain to drain
        drain_x = x + DRAIN_X
        last = stage == stages - 1
        if last and cut_drain:
            sketch.box("Metal1", drain_x - 80, nmos.middle - 130, drain_x + 80, 1800)
        else:
            sketch.box("Metal1", drain_x - 80, nmos.middle - 130, drain_x + 80, pmos.middle + 130)
        if last:
            sketch.label("Y", drain_x, input_y)
        else:
            link = (drain_x + 80, input_y - 80, x + STAGE_PITCH + 70, input_y + 80)
            if cut_link:
                middle = (link[0] + link[2]) // 2
                sketch.box("Metal1", link[0], link[1], middle - 100, link[3])
                sketch.box("Metal1", middle + 100, link[1], link[2], link[3])
            else:
                sketch.box("Metal1", *link)

    # labelled pieces that reach nothing
    x = STAGE_PITCH * stages + 100
    for index, text in enumerate(floating):
        y = 1000 + 700 * index
        sketch.box("Metal1", x, y - 130, x + 160, y + 130)
        sketch.label(text, x + 80, y)
    return sketch


# tap reach along a straight well

def straight_well(kit, kind, left=None, right=None, tap_net=None):
    """One MOS with Activ (0, 0; 900, 500) and taps of the other type, 500 nm square, on a supply rail.

    left places a tap on the left whose right edge lies left nm from the device's right end (x 900);
    right places one on the right whose left edge lies right nm from the device's left end (x 0). A PMOS
    sits in one straight NWell 1000 nm beyond the outermost Activ; an NMOS on the bare substrate, which
    the deck takes as the cell's bounding box enlarged by 1 um. tap_net labels the left tap's Metal1 with a
    net of its own in place of the rail."""
    sketch = Sketch(kit)
    supply = "VDD" if kind == "pmos" else "VSS"
    tap_kind = "ntap" if kind == "pmos" else "ptap"
    device, pad_y = mos(sketch, kind, 0, 0, 500)

    boxes = []
    if left is not None:
        edge = device.right - left
        boxes.append((edge - 500, 0, edge, 500))
    if right is not None:
        boxes.append((device.left + right, 0, device.left + right + 500, 500))
    low = min([device.left] + [box[0] for box in boxes])
    high = max([device.right] + [box[2] for box in boxes])

    # supply rail below the row
    sketch.box("Metal1", low - 200, -800, high + 200, -400)
    sketch.label(supply, low - 100, -600)
    x, y = device.source
    sketch.box("Metal1", x - 80, -800, x + 80, y + 130)

    for index, box in enumerate(boxes):
        tap(sketch, tap_kind, *box)
        if index == 0 and left is not None and tap_net:
            sketch.label(tap_net, (box[0] + box[2]) // 2, 250)
        else:
            sketch.box("Metal1", box[0], -800, box[2], box[1])

    sketch.label("A", device.gate_x, pad_y)
    sketch.label("Y", *device.drain)
    if kind == "pmos":
        sketch.box("NWell", low - 1000, -400, high + 1000, 1400)
    return sketch


# tap reach around the inner corner of an L

def l_shaped(kit, kind, far):
    """A tap at the top of the upright arm of an L and a MOS at the end of its lying arm.

    Both arms are 3000 nm wide with the inner corner at (3000, 3000). The tap's Activ is
    (1000, 14000; 2000, 14500), so its lower edge is 11000 nm above the corner; the MOS Activ is
    (far - 900, 1000; far, 1500). For a PMOS the L is the NWell (0, 0; 3000, 16000) plus
    (0, 0; 16000, 3000). For an NMOS the NWell is the block (3000, 3000; 30000, 30000), and the substrate
    left around it is the L, closed by a 1000 nm frame (the cell's bounding box enlarged by 1 um) whose way
    round the block is far longer than the latch-up distance. The path inside the L is
    (14000 - 3000) + (far - 3000) nm, while the straight distance from the tap to the device is shorter."""
    sketch = Sketch(kit)
    supply = "VDD" if kind == "pmos" else "VSS"
    tap_kind = "ntap" if kind == "pmos" else "ptap"

    if kind == "pmos":
        sketch.box("NWell", 0, 0, ARM, ARM_LENGTH)
        sketch.box("NWell", 0, 0, ARM_LENGTH, ARM)
    else:
        sketch.box("NWell", ARM, ARM, WELL_BLOCK, WELL_BLOCK)

    # supply rail outside the L's outer sides
    sketch.box("Metal1", -800, -800, -400, TAP_BOTTOM + 500)
    sketch.box("Metal1", -800, -800, far, -400)
    sketch.label(supply, -600, -600)

    tap(sketch, tap_kind, 1000, TAP_BOTTOM, 2000, TAP_BOTTOM + 500)
    sketch.box("Metal1", -800, TAP_BOTTOM, 1000, TAP_BOTTOM + 500)

    device, pad_y = mos(sketch, kind, far - DIFFUSION_LENGTH, 1000, 500)
    x, y = device.source
    sketch.box("Metal1", x - 80, -800, x + 80, y + 130)
    sketch.label("A", device.gate_x, pad_y)
    sketch.label("Y", *device.drain)
    return sketch


def write_schematic(path, text):
    path = Path(path)
    path.write_text(text)
    return path
