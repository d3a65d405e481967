import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from metalgridcheck.kit import Kit, KitError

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
        for key in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "prBoundary"):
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


class CellLayout:
    """A row cell drawn from the devices of its schematic, all of one gate length."""

    DEVICES = set()
    FAMILY = ""

    def __init__(self, cell, schematic, kit=None):
        self.name = cell
        self.ports, self.devices = read_devices(schematic, cell)
        self.canvas = Canvas(cell, kit)
        self.rule = self.canvas.rule
        lengths = {device.length for device in self.devices.values()}
        if len(lengths) != 1:
            raise LayoutError(f"{cell}: all devices must share one length, found {sorted(lengths)}")
        self.length = lengths.pop()
        if set(self.devices) != self.DEVICES:
            raise LayoutError(f"{cell}: devices {sorted(self.devices)} differ from {self.FAMILY} "
                              f"{sorted(self.DEVICES)}")

        # device rows: NMOS strips grow up from n_bottom, PMOS strips down from p_top
        rule, template = self.rule, self.canvas.template
        psd = [nm(value) for value in template.psd_edges.value]
        nwell = nm(template.nwell_bottom.value)
        tap_top = self.canvas.tap_half
        self.n_bottom = max(psd[1] + rule["pSD_j"], psd[1] + rule["pSD_d"], tap_top + rule["Gat_d"] + rule["Gat_c"])
        self.p_top = min(psd[3] - rule["pSD_i"], self.canvas.height - tap_top - rule["Act_b"])
        self.n_limit = min(nwell - rule["NW_d"], psd[2] - rule["pSD_j"])
        self.p_limit = max(nwell + rule["NW_c"], psd[2] + rule["pSD_i"])

    def width(self, device):
        return self.devices[device].width

    def spacings(self):
        """Contact size, gate edge to contact centre, contact centre to diffusion end, contacted gate pad."""
        rule = self.rule
        contact = rule["Cnt_a"]
        return contact, rule["Cnt_f"] + contact // 2, contact // 2 + rule["Cnt_c"], contact + 2 * rule["Cnt_d"]

    def gate_pad(self, x, y, metal=True):
        canvas, rule = self.canvas, self.rule
        half = rule["Cnt_a"] // 2 + rule["Cnt_d"]
        canvas.box("GatPoly", x - half, y - half, x + half, y + half)
        canvas.contact(x, y)
        if metal:
            canvas.box("Metal1", x - rule["Cnt_a"] // 2, y - rule["Cnt_a"] // 2,
                       x + rule["Cnt_a"] // 2, y + rule["Cnt_a"] // 2)

    def strip(self, row, terminals, gates):
        """One diffusion strip: terminals (x, contacted) between gates (x, device)."""
        canvas, rule, length = self.canvas, self.rule, self.length
        contact, _, diffusion_end, _ = self.spacings()
        widths = [self.width(device) for _, device in gates]

        def span(width):
            if row == "N":
                return self.n_bottom, self.n_bottom + width
            return self.p_top - width, self.p_top

        # boundaries between gate regions
        edges = [terminals[0][0] - diffusion_end]
        for index in range(len(gates) - 1):
            (left, _), (right, _) = gates[index], gates[index + 1]
            x, contacted = terminals[index + 1]
            if widths[index] == widths[index + 1]:
                edges.append((left + length + right) // 2)
            elif not contacted:
                raise LayoutError(f"{self.name}: {gates[index][1]} and {gates[index + 1][1]} share an uncontacted "
                                  "diffusion and must have one width")
            elif widths[index] > widths[index + 1]:
                edges.append(left + length + rule["Act_c"])
            else:
                edges.append(right - rule["Act_c"])
        edges.append(terminals[-1][0] + diffusion_end)
        for index, width in enumerate(widths):
            low, high = span(width)
            canvas.box("Activ", edges[index], low, edges[index + 1], high)

        # contacts
        contacts = {}
        for index, (x, contacted) in enumerate(terminals):
            if not contacted:
                continue
            near = [widths[side] for side in (index - 1, index) if 0 <= side < len(widths)]
            low, high = span(min(near))
            count = max(1, (high - low - 2 * rule["Cnt_c"] + rule["Cnt_b"]) // (contact + rule["Cnt_b"]))
            extent = count * contact + (count - 1) * rule["Cnt_b"]
            start = (low + high - extent) // 2 + contact // 2
            ys = [start + step * (contact + rule["Cnt_b"]) for step in range(count)]
            for y in ys:
                canvas.contact(x, y)
            metal_low = ys[0] - contact // 2 - rule["M1_c1"]
            metal_high = ys[-1] + contact // 2 + rule["M1_c1"]
            canvas.box("Metal1", x - rule["M1_a"] // 2, metal_low, x + rule["M1_a"] // 2, metal_high)
            contacts[index] = (x, metal_low, metal_high)
        bottom = min(span(width)[0] for width in widths)
        top = max(span(width)[1] for width in widths)
        if row == "N" and top > self.n_limit:
            raise LayoutError(f"{self.name}: NMOS row reaches {top} nm, above {self.n_limit} nm")
        if row == "P" and bottom < self.p_limit:
            raise LayoutError(f"{self.name}: PMOS row reaches {bottom} nm, below {self.p_limit} nm")
        return {"contacts": contacts, "bottom": bottom, "top": top}


def command(layout_class, argv=None):
    """The generator's command line: CELL OUT [--schematic PATH], exit code 2 on a refused cell."""
    module = sys.modules[layout_class.__module__].__spec__
    parser = argparse.ArgumentParser(prog=f"python -m {module.name if module else layout_class.__module__}")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--schematic")
    args = parser.parse_args(argv)
    try:
        layout_class(args.cell, args.schematic or f"cells/{args.cell}.cdl").build().write(args.out)
    except (LayoutError, KitError) as error:
        print(f"{args.cell}: {error}", file=sys.stderr)
        return 2
    return 0

