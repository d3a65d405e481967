import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import klayout.db as kdb

KITS = {
    "ihp-sg13g2": {
        "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "cdl": "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "layer_table": "libs.tech/klayout/tech/sg13g2.lyp",
        "track_layer": "Metal2",
    },
}

# The kit's cells draw their outline on the boundary purpose, so the bare
# name points there and not at the drawing purpose as for other layers.
BARE_PURPOSE = {"prBoundary": "boundary"}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Fact:
    name: str
    value: object
    spread: dict
    cells: int
    interior: tuple = ()


@dataclass(frozen=True)
class Template:
    dbu: float
    grid: float
    cells: int
    site_name: str
    row_height: Fact
    site_width: Fact
    rail_width: Fact
    nwell_bottom: Fact
    nwell_top: Fact
    nwell_overhang: Fact
    psd_edges: Fact
    psd_overhang: Fact
    pin_layers: Fact
    track_pitch: Fact
    track_offset: Fact

    @property
    def pin_layer(self):
        return self.pin_layers.value[0]

    @property
    def label_layer(self):
        return self.pin_layers.value[1]

    def facts(self):
        return (
            self.row_height,
            self.site_width,
            self.rail_width,
            self.nwell_bottom,
            self.nwell_top,
            self.nwell_overhang,
            self.psd_edges,
            self.psd_overhang,
            self.pin_layers,
            self.track_pitch,
            self.track_offset,
        )


def modal(spread, name, source):
    counts = {value: count for value, count in spread.items() if value is not None}
    if not counts:
        raise KitError(f"no cell of {source} yields {name}")
    most = max(counts.values())
    best = sorted((value for value, count in counts.items() if count == most), key=repr)
    if len(best) > 1:
        raise KitError(f"{name} has no single modal value in {source}: {best} each in {most} cells")
    return best[0]


class Kit:
    def __init__(self, pdk_root=None, name="ihp-sg13g2"):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r} (known: {', '.join(KITS)})")
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT", "")
        if not str(pdk_root):
            raise KitError("PDK_ROOT is not set")
        pdk_root = Path(pdk_root)
        if not pdk_root.is_dir():
            raise KitError(f"PDK root {pdk_root} is not a directory")
        self.name = name
        self.root = pdk_root / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under {pdk_root}")
        self._views = KITS[name]
        self._template = None

    def _file(self, view):
        path = self.root / self._views[view]
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        return path

    @property
    def gds_path(self):
        return self._file("gds")

    @property
    def lef_path(self):
        return self._file("lef")

    @property
    def tech_lef_path(self):
        return self._file("tech_lef")

    @property
    def cdl_path(self):
        return self._file("cdl")

    @property
    def rules_path(self):
        return self._file("rules")

    @property
    def layer_table_path(self):
        return self._file("layer_table")

    @cached_property
    def layer_names(self):
        path = self.layer_table_path
        try:
            root = ElementTree.parse(path).getroot()
        except (OSError, ElementTree.ParseError) as error:
            raise KitError(f"cannot read layer table {path}: {error}") from error

        names = {}
        for entry in root.iter("properties"):
            name = (entry.findtext("name") or "").strip()
            source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
            if not name or source is None:
                continue
            number = (int(source.group(1)), int(source.group(2)))
            if names.get(name, number) != number:
                raise KitError(f"layer table {path} gives {name} twice, as {names[name]} and {number}")
            names[name] = number
        if not names:
            raise KitError(f"layer table {path} holds no layers")
        return names

    @cached_property
    def layers(self):
        layers = dict(self.layer_names)
        for name, number in self.layer_names.items():
            base, _, purpose = name.rpartition(".")
            if base and purpose == BARE_PURPOSE.get(base, "drawing"):
                layers[base] = number
        return layers

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"layer {name} is not in the layer table {self.layer_table_path}")
        return self.layers[name]

    @cached_property
    def rules(self):
        path = self.rules_path
        try:
            drc_rules = json.loads(path.read_text(encoding="utf-8"))["drc_rules"]
        except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
            raise KitError(f"cannot read drc_rules from {path}: {error}") from error

        rules = {}
        for name, value in drc_rules.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                rules[name] = float(value)
            elif value != "No value":
                raise KitError(f"rule {name} in {path} is not a number: {value!r}")
        return rules

    def template(self):
        if self._template is None:
            self._template = _measure(self)
        return self._template


# lef reading

def _read_lef(path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read LEF {path}: {error}") from error
    return re.sub(r"#.*$", "", text, flags=re.M)


def _blocks(text, keyword):
    pattern = rf"^[ \t]*{keyword}[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1[ \t]*$"
    return {match.group(1): match.group(2) for match in re.finditer(pattern, text, re.M | re.S)}


def _number(text, path):
    try:
        return float(text)
    except ValueError as error:
        raise KitError(f"cannot read number {text!r} in LEF {path}") from error


def _statement(block, keyword, path, what):
    match = re.search(rf"^[ \t]*{keyword}[ \t]+([^;\n]+);", block, re.M)
    if match is None:
        raise KitError(f"no {keyword} for {what} in LEF {path}")
    return [_number(word, path) for word in match.group(1).split() if word != "BY"]


def _site(kit):
    cell_lef = _read_lef(kit.lef_path)
    tech_lef = _read_lef(kit.tech_lef_path)

    used = Counter(re.findall(r"^[ \t]*SITE[ \t]+(\S+)[ \t]*;", cell_lef, re.M))
    if not used:
        raise KitError(f"no MACRO in LEF {kit.lef_path} names a SITE")
    name = modal(used, "site name", kit.lef_path)

    for path, text in ((kit.lef_path, cell_lef), (kit.tech_lef_path, tech_lef)):
        block = _blocks(text, "SITE").get(name)
        if block is not None:
            width, height = _statement(block, "SIZE", path, f"SITE {name}")
            return name, width, height
    raise KitError(f"SITE {name} is defined in neither {kit.lef_path} nor {kit.tech_lef_path}")


def _tracks(kit):
    path = kit.tech_lef_path
    text = _read_lef(path)
    layer = kit._views["track_layer"]

    grid = _statement(text, "MANUFACTURINGGRID", path, "the technology")[0]
    block = _blocks(text, "LAYER").get(layer)
    if block is None:
        raise KitError(f"no LAYER {layer} in LEF {path}")
    pitch = _statement(block, "PITCH", path, f"LAYER {layer}")[0]
    offset = _statement(block, "OFFSET", path, f"LAYER {layer}")[0]
    return grid, pitch, offset


# cell measurement

def _region(cell, index):
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def rail_band(metal, window, y):
    """The band around y that Metal1 covers across the whole window, as (lower, upper), or None."""
    lower, upper = window.bottom, window.top
    for gap in (kdb.Region(window) - metal).each():
        box = gap.bbox()
        if box.bottom < y < box.top:
            return None
        if box.top <= y:
            lower = max(lower, box.top)
        else:
            upper = min(upper, box.bottom)
    return lower, upper


def _rail(metal, window, y):
    band = rail_band(metal, window, y)
    if band is None or band[0] + band[1] != 2 * y:
        return None
    return band[1] - band[0]


def edges(region):
    return tuple(sorted({edge for piece in region.each() for edge in (piece.bbox().bottom, piece.bbox().top)}))


def side_columns(box, extent, grid):
    """One grid step wide at the left and the right side, inside the boundary, over the cell's height."""
    return (
        kdb.Region(kdb.Box(box.left, extent.bottom, box.left + grid, extent.top)),
        kdb.Region(kdb.Box(box.right - grid, extent.bottom, box.right, extent.top)),
    )


def measure_sides(nwell, psd, box, extent, grid):
    """NWell and pSD values at the left and the right side of a cell, in database units."""
    sides = []
    for side, column in enumerate(side_columns(box, extent, grid)):
        values = {}
        well = nwell & column
        if well.is_empty():
            values["nwell_bottom"] = values["nwell_top"] = values["nwell_overhang"] = None
        else:
            values["nwell_bottom"], values["nwell_top"] = well.bbox().bottom, well.bbox().top
            crossing = nwell.interacting(column).bbox()
            values["nwell_overhang"] = box.left - crossing.left if side == 0 else crossing.right - box.right
        values["psd_edges"] = edges(psd & column) or None
        implant = psd.interacting(column)
        if implant.is_empty():
            values["psd_overhang"] = None
        else:
            crossing = implant.bbox()
            values["psd_overhang"] = box.left - crossing.left if side == 0 else crossing.right - box.right
        sides.append(values)
    return sides


def measure_interior(nwell, psd, box, extent, sides):
    """NWell bottom and top beyond the side values, and pSD edges unlike either side's."""
    interior = {}
    inside = kdb.Region(kdb.Box(box.left, extent.bottom, box.right, extent.top))
    well = nwell & inside
    if not well.is_empty():
        bottoms = [side["nwell_bottom"] for side in sides if side["nwell_bottom"] is not None]
        tops = [side["nwell_top"] for side in sides if side["nwell_top"] is not None]
        if not bottoms or well.bbox().bottom < min(bottoms):
            interior["nwell_bottom"] = well.bbox().bottom
        if not tops or well.bbox().top > max(tops):
            interior["nwell_top"] = well.bbox().top
    found = edges(psd & inside)
    if found and found not in [side["psd_edges"] for side in sides]:
        interior["psd_edges"] = found
    return interior


def _measure_cell(cell, index, label_layers, pin_layers, site, grid):
    boundary = _region(cell, index["prBoundary"])
    if boundary.is_empty():
        return None, {}
    box = boundary.bbox()
    extent = cell.bbox()
    values = {}

    values["row_height"] = [box.height()]
    values["site_width"] = [math.gcd(box.width(), site)]

    # rails
    metal = _region(cell, index["Metal1"])
    window = kdb.Box(box.left, extent.bottom - 1, box.right, extent.top + 1)
    values["rail_width"] = [_rail(metal, window, box.bottom), _rail(metal, window, box.top)]

    # sides and interior
    nwell = _region(cell, index["NWell"])
    psd = _region(cell, index["pSD"])
    sides = measure_sides(nwell, psd, box, extent, grid)
    for name in ("nwell_bottom", "nwell_top", "nwell_overhang", "psd_edges", "psd_overhang"):
        values[name] = [side[name] for side in sides]
    interior = measure_interior(nwell, psd, box, extent, sides)

    # pin labels
    pairs = []
    for label_index, label_layer in label_layers:
        texts = kdb.Texts(cell.begin_shapes_rec(label_index))
        if texts.is_empty():
            continue
        unplaced = texts
        for pin_index, pin_layer in pin_layers:
            pins = _region(cell, pin_index)
            if not texts.interacting(pins).is_empty():
                pairs.append((pin_layer, label_layer))
            unplaced = unplaced.not_interacting(pins)
        if not unplaced.is_empty():
            pairs.append(None)
    values["pin_layers"] = pairs or [None]

    return values, interior


def _spread_order(item):
    value = item[0]
    return (value is None, 0 if value is None else value)


def _measure(kit):
    path = kit.gds_path
    site_name, site_width, _ = _site(kit)
    grid, pitch, offset = _tracks(kit)

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read GDS {path}: {error}") from error
    top_cells = sorted(layout.top_cells(), key=lambda cell: cell.name)
    if not top_cells:
        raise KitError(f"GDS {path} holds no cells")
    dbu = layout.dbu

    def to_dbu(value):
        return round(value / dbu)

    def to_um(value):
        if value is None:
            return None
        if isinstance(value, tuple):
            return tuple(to_um(item) for item in value)
        return round(value * dbu, 3)

    index = {name: layout.find_layer(*kit.layer(name)) for name in ("prBoundary", "Metal1", "NWell", "pSD")}
    purposes = {}
    for name, number in kit.layer_names.items():
        purposes.setdefault(number, set()).add(name.rpartition(".")[2])
    label_layers, pin_layers = [], []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        number = (info.layer, info.datatype)
        if purposes.get(number, set()) & {"text", "label"}:
            label_layers.append((layer_index, number))
        if "pin" in purposes.get(number, set()):
            pin_layers.append((layer_index, number))

    measured = 0
    per_cell = {}
    interiors = {}
    for cell in top_cells:
        values, interior = _measure_cell(cell, index, label_layers, pin_layers, to_dbu(site_width), to_dbu(grid))
        if values is not None:
            measured += 1
        per_cell[cell.name] = values
        interiors[cell.name] = interior
    if measured == 0:
        raise KitError(f"no cell of GDS {path} has a prBoundary {kit.layer('prBoundary')}")

    def fact(name, convert=to_um):
        spread = Counter()
        cells = 0
        interior = []
        for cell_name, values in per_cell.items():
            distinct = {None} if values is None else set(values[name])
            for value in distinct:
                spread[None if value is None else convert(value)] += 1
            if None not in distinct:
                cells += 1
            if name in interiors[cell_name]:
                interior.append((cell_name, convert(interiors[cell_name][name])))
        spread = dict(sorted(spread.items(), key=_spread_order))
        return Fact(name, modal(spread, name, path), spread, cells, tuple(interior))

    def lef_fact(name, value):
        return Fact(name, round(value, 3), {}, 0, ())

    return Template(
        dbu=round(dbu, 9),
        grid=round(grid, 6),
        cells=measured,
        site_name=site_name,
        row_height=fact("row_height"),
        site_width=fact("site_width"),
        rail_width=fact("rail_width"),
        nwell_bottom=fact("nwell_bottom"),
        nwell_top=fact("nwell_top"),
        nwell_overhang=fact("nwell_overhang"),
        psd_edges=fact("psd_edges"),
        psd_overhang=fact("psd_overhang"),
        pin_layers=fact("pin_layers", convert=lambda value: value),
        track_pitch=lef_fact("track_pitch", pitch),
        track_offset=lef_fact("track_offset", offset),
    )
