import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from metalgridcheck.kit import Kit

DEVICE = re.compile(
    r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$", re.IGNORECASE
)
VALUE = {"u": 1000, "n": 1}


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int
    length: int


def nm(value):
    return int(round(value * 1000))


def _length(text, device):
    match = re.fullmatch(r"([0-9.]+)([un])", text)
    if not match:
        raise LayoutError(f"{device}: cannot read the size {text!r}")
    return int(round(float(match.group(1)) * VALUE[match.group(2)]))


def read_devices(path, cell):
    """Devices of one subcircuit of a CDL file, by name, with sizes in nm."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"schematic {path} not found")
    devices, ports, inside = {}, None, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if words[0].upper() == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise LayoutError(f"{path}: cannot read the line {line.strip()!r}")
        name, drain, gate, source, body, model, rest = match.groups()
        params = dict(word.split("=", 1) for word in rest.split())
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise LayoutError(f"{name}: only single devices (m=1, ng=1) are drawn")
        devices[name] = Device(name, drain, gate, source, body, model,
                               _length(params["w"], name), _length(params["l"], name))
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {cell}")
    return ports, devices


class Canvas:
    """One cell on the kit's row template, with the kit's rule values in nm."""

    def __init__(self, name, kit=None):
        self.kit = kit or Kit()
        self.template = self.kit.template()
        self.rule = {key: nm(value) for key, value in self.kit.rules.items()}
        self.layout = kdb.Layout()
        self.layout.dbu = self.template.dbu
        self.cell = self.layout.create_cell(name)
        self.layer = {}
        for key in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "prBoundary"):
            self.layer[key] = self.layout.layer(*self.kit.layers[key])
        self.layer["pin"] = self.layout.layer(*self.template.pin_layer)
        self.layer["label"] = self.layout.layer(*self.template.label_layer)
        self.height = nm(self.template.row_height.value)
        self.site = nm(self.template.site_width.value)
        self.pitch = nm(self.template.track_pitch.value)
        self.offset = nm(self.template.track_offset.value)

    @property
    def tap_half(self):
        """Half the height of the rail tap Activ, which holds one row of contacts."""
        return self.rule["Cnt_a"] // 2 + self.rule["Cnt_c"]

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"empty {layer} box {left} {bottom} {right} {top}")
        self.cell.shapes(self.layer[layer]).insert(kdb.Box(left, bottom, right, top))

    def contact(self, x, y):
        half = self.rule["Cnt_a"] // 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def via(self, x, y):
        half = self.rule["V1_a"] // 2
        self.box("Via1", x - half, y - half, x + half, y + half)

    def tracks(self, low, high):
        first = -(-(low - self.offset) // self.pitch)
        return [self.offset + index * self.pitch for index in range(first, (high - self.offset) // self.pitch + 1)]

    # row frame

    def frame(self, width):
        if width % self.site:
            raise LayoutError(f"width {width} nm is not a whole number of sites")
        self.width = width
        height, rail = self.height, nm(self.template.rail_width.value) // 2
        self.box("prBoundary", 0, 0, width, height)

        # rails
        for y in (0, height):
            self.box("Metal1", 0, y - rail, width, y + rail)
            self.box("pin", 0, y - rail, width, y + rail)
        self.label("VSS", width // 2, 0)
        self.label("VDD", width // 2, height)

        # wells and implant
        overhang = nm(self.template.nwell_overhang.value)
        self.box("NWell", -overhang, nm(self.template.nwell_bottom.value), width + overhang,
                 nm(self.template.nwell_top.value))
        psd = [nm(value) for value in self.template.psd_edges.value]
        overhang = nm(self.template.psd_overhang.value)
        self.box("pSD", -overhang, psd[0], width + overhang, psd[1])
        self.box("pSD", -overhang, psd[2], width + overhang, psd[3])

        # rail taps
        half = self.tap_half
        for y in (0, height):
            self.box("Activ", 0, y - half, width, y + half)
            for x in range(self.site // 2, width, self.site):
                self.contact(x, y)

    def label(self, text, x, y):
        self.cell.shapes(self.layer["label"]).insert(kdb.Text(text, kdb.Trans(x, y)))

    def pin(self, text, left, bottom, right, top):
        self.box("Metal1", left, bottom, right, top)
        self.box("pin", left, bottom, right, top)
        self.label(text, (left + right) // 2, (bottom + top) // 2)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
