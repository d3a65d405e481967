from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as kdb

NAME = "row_case"
SITES = 4


@dataclass(frozen=True)
class Pin:
    name: str
    boxes: tuple
    label: tuple = None  # the box centre when None, no label when ()


@dataclass(frozen=True)
class RowCase:
    """A row cell drawn from the kit's template facts, with offsets in nm from them."""

    height: int = 0
    width: int = 0
    rails: dict = field(default_factory=dict)
    rail_gap: tuple = None
    rail_notches: tuple = ()
    nwell_bottom: tuple = (0, 0)
    nwell_notch: tuple = None
    psd_edges: tuple = ((0, 0, 0, 0), (0, 0, 0, 0))
    psd_notch: tuple = None
    pins: tuple = None
    stray_labels: tuple = ()
    foreign: tuple = ()
    drop: tuple = ()
    split_boundary: bool = False
    cell: str = NAME

    def but(self, **changes):
        return replace(self, **changes)


def nm(value):
    return int(round(value * 1000))


def track_pins(template, kit):
    """A tall pin and a wide pin, each exactly one Via1 landing (V1.c and V1.c1) around a track."""
    half = nm(kit.rules["V1_a"]) // 2
    near, far = half + nm(kit.rules["V1_c"]), half + nm(kit.rules["V1_c1"])
    pitch = nm(template.track_pitch.value)
    offset = nm(template.track_offset.value)
    tall = (offset + 2 * pitch - near, 1500, offset + 2 * pitch + near, 1500 + 2 * far)
    wide = (offset + 3 * pitch - far, 2400, offset + 3 * pitch + far, 2400 + 2 * near)
    return Pin("A", (tall,)), Pin("B", (wide,))


def draw(case, template, kit):
    """The case as a klayout.db layout with one top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.cell)
    layers = {name: kit.layer(name) for name in ("prBoundary", "Metal1", "NWell", "pSD")}
    layers["pin"] = template.pin_layer
    layers["label"] = template.label_layer
    index = {name: layout.layer(*number) for name, number in layers.items() if name not in case.drop}

    def box(name, left, bottom, right, top):
        if name in index:
            cell.shapes(index[name]).insert(kdb.Box(left, bottom, right, top))

    def label(text, x, y):
        if "label" in index:
            cell.shapes(index["label"]).insert(kdb.Text(text, kdb.Trans(x, y)))

    height = nm(template.row_height.value) + case.height
    width = SITES * nm(template.site_width.value) + case.width

    # boundary
    if case.split_boundary:
        box("prBoundary", 0, 0, width // 2, height)
        box("prBoundary", width // 2 + 10, 0, width, height)
    else:
        box("prBoundary", 0, 0, width, height)

    # rails, each as (lower edge, upper edge) offsets
    half = nm(template.rail_width.value) // 2
    for side, y, text in (("bottom", 0, "VSS"), ("top", height, "VDD")):
        if side in case.drop:
            continue
        lower, upper = case.rails.get(side, (0, 0))
        pieces = [(0, width)]
        if case.rail_gap and case.rail_gap[0] == side:
            _, start, stop = case.rail_gap
            pieces = [(0, start), (stop, width)]
        for left, right in pieces:
            if right <= left:
                continue
            rail = kdb.Region(kdb.Box(left, y - half + lower, right, y + half + upper))
            # a notch (side, left, right, depth) cuts into the edge away from the cell
            for notch_side, notch_left, notch_right, depth in case.rail_notches:
                if notch_side == side and side == "bottom":
                    rail -= kdb.Region(kdb.Box(notch_left, y - half + lower - 1, notch_right, y - half + lower + depth))
                elif notch_side == side:
                    rail -= kdb.Region(kdb.Box(notch_left, y + half + upper - depth, notch_right, y + half + upper + 1))
            for name in ("Metal1", "pin"):
                if name in index:
                    cell.shapes(index[name]).insert(rail)
            label(text, (left + right) // 2, y)

    # NWell with its side edges; a notch is (left, right, bottom)
    overhang = nm(template.nwell_overhang.value)
    bottom = nm(template.nwell_bottom.value)
    top = nm(template.nwell_top.value)
    left_bottom, right_bottom = (bottom + shift for shift in case.nwell_bottom)
    box("NWell", -overhang, left_bottom, width // 2, top)
    box("NWell", width // 2, right_bottom, width + overhang, top)
    if case.nwell_notch:
        notch_left, notch_right, notch_bottom = case.nwell_notch
        box("NWell", notch_left, notch_bottom, notch_right, top)

    # pSD, two boxes per half, edges shifted per side
    overhang = nm(template.psd_overhang.value)
    edges = [nm(value) for value in template.psd_edges.value]
    for (left, right), shifts in zip(((-overhang, width // 2), (width // 2, width + overhang)), case.psd_edges):
        low = [edge + shift for edge, shift in zip(edges, shifts)]
        box("pSD", left, low[0], right, low[1])
        box("pSD", left, low[2], right, low[3])
    if case.psd_notch:
        notch_left, notch_right, notch_bottom = case.psd_notch
        box("pSD", notch_left, notch_bottom, notch_right, edges[3])

    # signal pins
    pins = case.pins if case.pins is not None else track_pins(template, kit)
    for pin in pins:
        for left, low, right, high in pin.boxes:
            box("Metal1", left, low, right, high)
            box("pin", left, low, right, high)
        first = pin.boxes[0]
        if pin.label == ():
            continue
        x, y = pin.label or ((first[0] + first[2]) // 2, (first[1] + first[3]) // 2)
        label(pin.name, x, y)
    for text, x, y in case.stray_labels:
        label(text, x, y)

    # shapes and labels on other layers of the kit's table, as (layer name, text or box)
    for name, item in case.foreign:
        shapes = cell.shapes(layout.layer(*kit.layer_names[name]))
        if isinstance(item, tuple):
            shapes.insert(kdb.Box(*item))
            continue
        shapes.insert(kdb.Text(item, kdb.Trans(300, 1000)))
    return layout


def write(case, path, template, kit):
    path = Path(path)
    draw(case, template, kit).write(str(path))
    return path
