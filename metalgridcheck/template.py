from pathlib import Path

import klayout.db as kdb

from metalgridcheck.kit import Kit, measure_interior, measure_sides, rail_band, side_columns
from metalgridcheck.report import DeckInputError, Report, box_um, pick_cell, read_gds

DECK = "template"

RULES = {
    "boundary_height": "prBoundary height equals the row height of the kit's cells",
    "boundary_sites": "prBoundary width is a whole number of the kit's sites",
    "rail_continuity": "Metal1 covers each rail line across the whole cell",
    "rail_width": "each Metal1 rail is as wide as the kit's rails",
    "rail_position": "each Metal1 rail is centred on the bottom or the top boundary",
    "pin_label": "each Metal1.pin shape carries one label name, and each label lies on a Metal1.pin shape",
    "pin_layer": "no pin shape or label lies on another pin, text or label layer of the kit's layer table",
    "pin_track": "a Via1 with its Metal1 enclosure (V1.c on every side, V1.c1 on one opposite pair) lands inside "
                 "each signal pin on a vertical Metal2 track",
    "nwell_side": "the NWell lower edge at each side equals the kit's side value",
    "psd_side": "the pSD edges at each side equal the kit's side values",
    "nwell_interior": "NWell inside the cell reaches past its side edges (reported, not judged)",
    "psd_interior": "pSD edges inside the cell differ from those at the sides (reported, not judged)",
}

SIDES = ("left", "right")


def um_text(value):
    if isinstance(value, (tuple, list)):
        return "(" + ", ".join(um_text(item) for item in value) + ")"
    return f"{value:g}"


class TemplateDeck:
    def __init__(self, kit=None):
        self.kit = kit or Kit()
        self.template = self.kit.template()
        names = {number: name for name, number in self.kit.layer_names.items()}
        self.layers = {name: self.kit.layer(name) for name in ("prBoundary", "Metal1", "NWell", "pSD")}
        self.pin_name = names.get(self.template.pin_layer, "pin")
        self.label_name = names.get(self.template.label_layer, "label")
        self.layers[self.pin_name] = self.template.pin_layer
        self.layers[self.label_name] = self.template.label_layer
        used = {self.template.pin_layer, self.template.label_layer}
        self.other_pin_layers = {
            name: number for name, number in sorted(self.kit.layer_names.items())
            if name.rpartition(".")[2] in ("pin", "text", "label") and number not in used
        }

    def check_file(self, gds, cell=None):
        return self.check(read_gds(gds), cell, Path(gds))

    def check(self, layout, name=None, source=""):
        cell = self._cell(layout, name, source)
        dbu = layout.dbu
        template = self.template

        def to_dbu(value):
            return round(value / dbu)

        def to_um(value):
            if isinstance(value, tuple):
                return tuple(to_um(item) for item in value)
            return None if value is None else round(value * dbu, 6)

        shapes = self._inputs(layout, cell)
        boundary = shapes["prBoundary"]
        if boundary.count() != 1 or not next(boundary.each()).is_box():
            raise DeckInputError(f"the prBoundary of {cell.name} is not one rectangle")
        box = boundary.bbox()
        extent = cell.bbox()
        metal = shapes["Metal1"]
        report = Report(DECK, cell.name, source, dbu, RULES)
        measured = report.measured
        measured["boundary_um"] = box_um(box, dbu)

        # rails present
        lines = {}
        for side, y in (("bottom", box.bottom), ("top", box.top)):
            lines[side] = (y, kdb.Region(kdb.Box(box.left, y - 1, box.right, y + 1)))
            if (metal & lines[side][1]).is_empty():
                raise DeckInputError(f"{cell.name} has no Metal1 rail on its {side} boundary")

        # boundary height
        height = to_dbu(template.row_height.value)
        measured["height_um"] = to_um(box.height())
        if box.height() != height:
            report.fail("boundary_height", f"prBoundary is {to_um(box.height()):g} um high; the kit's rows are "
                        f"{template.row_height.value:g} um", box)

        # boundary sites
        site = to_dbu(template.site_width.value)
        measured["width_um"] = to_um(box.width())
        if box.width() % site:
            report.fail("boundary_sites", f"prBoundary is {to_um(box.width()):g} um wide, not a whole number of "
                        f"{template.site_width.value:g} um sites", box)

        # rails
        window = kdb.Box(box.left, extent.bottom - 1, box.right, extent.top + 1)
        rail = to_dbu(template.rail_width.value)
        measured["rails_um"] = {}
        for side, (y, line) in lines.items():
            band = rail_band(metal, window, y)
            if band is None:
                measured["rails_um"][side] = None
                gaps = sorted((piece.bbox() for piece in (line - metal).each()), key=lambda gap: gap.left)
                report.fail("rail_continuity", f"the {side} rail is broken; Metal1 leaves the line y = "
                            f"{to_um(y):g} um uncovered from x = {to_um(gaps[0].left):g} um", *gaps)
                continue
            lower, upper = band
            measured["rails_um"][side] = [to_um(lower), to_um(upper)]
            marker = kdb.Box(box.left, lower, box.right, upper)
            if upper - lower != rail:
                report.fail("rail_width", f"the {side} rail is {to_um(upper - lower):g} um wide; the kit's rails "
                            f"are {template.rail_width.value:g} um", marker)
            if lower + upper != 2 * y:
                report.fail("rail_position", f"the {side} rail is centred at y = {to_um((lower + upper) / 2):g} um, "
                            f"off the boundary at {to_um(y):g} um", marker)

        # wells and implant at the sides
        grid = to_dbu(template.grid)
        nwell, psd = shapes["NWell"], shapes["pSD"]
        sides = measure_sides(nwell, psd, box, extent, grid)
        columns = side_columns(box, extent, grid)
        nwell_bottom = to_dbu(template.nwell_bottom.value)
        psd_edges = tuple(to_dbu(value) for value in template.psd_edges.value)
        measured["sides_um"] = {}
        for side, values, column in zip(SIDES, sides, columns):
            measured["sides_um"][side] = {key: to_um(value) for key, value in values.items()}
            column_box = column.bbox()
            bottom = values["nwell_bottom"]
            if bottom is None:
                report.fail("nwell_side", f"no NWell at the {side} side; the kit's NWell lower edge there is "
                            f"{template.nwell_bottom.value:g} um", column_box)
            elif bottom != nwell_bottom:
                report.fail("nwell_side", f"the NWell lower edge at the {side} side is {to_um(bottom):g} um; the kit's "
                            f"is {template.nwell_bottom.value:g} um",
                            kdb.Box(column_box.left, min(bottom, nwell_bottom), column_box.right,
                                    max(bottom, nwell_bottom)))
            found = values["psd_edges"]
            if found != psd_edges:
                shown = "none" if found is None else um_text(to_um(found))
                report.fail("psd_side", f"the pSD edges at the {side} side are {shown} um; the kit's are "
                            f"{um_text(template.psd_edges.value)} um", column_box)

        # interior, reported only
        interior = measure_interior(nwell, psd, box, extent, sides)
        measured["interior_um"] = {key: to_um(value) for key, value in interior.items()}
        if "nwell_bottom" in interior:
            low = interior["nwell_bottom"]
            report.note("nwell_interior", f"NWell reaches down to {to_um(low):g} um inside the cell, below its "
                        "side edges", kdb.Box(box.left, low, box.right, low + grid))
        if "nwell_top" in interior:
            high = interior["nwell_top"]
            report.note("nwell_interior", f"NWell reaches up to {to_um(high):g} um inside the cell, above its "
                        "side edges", kdb.Box(box.left, high - grid, box.right, high))
        if "psd_edges" in interior:
            report.note("psd_interior", f"pSD edges inside the cell lie at "
                        f"{um_text(to_um(interior['psd_edges']))} um", box)

        # pins
        self._pins(report, shapes, box, to_dbu, to_um)
        self._other_pin_layers(report, layout, cell)
        return report

    def _cell(self, layout, name, source):
        return pick_cell(layout, name, source)

    def _inputs(self, layout, cell):
        shapes = {}
        for name, number in self.layers.items():
            index = layout.find_layer(*number)
            if name == self.label_name:
                found = kdb.Texts() if index is None else kdb.Texts(cell.begin_shapes_rec(index))
            else:
                found = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
            if found.is_empty():
                raise DeckInputError(f"{cell.name} has no shapes on {name} ({number[0]}/{number[1]})")
            shapes[name] = found
        return shapes

    def _pins(self, report, shapes, box, to_dbu, to_um):
        rules = self.kit.rules
        pins = shapes[self.pin_name]
        labels = shapes[self.label_name]
        metal = shapes["Metal1"]

        # labels on pin shapes
        names = {}
        pieces = sorted(pins.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
        for piece in pieces:
            carried = sorted({text.string for text in labels.interacting(kdb.Region(piece)).each()})
            if not carried:
                report.fail("pin_label", f"a {self.pin_name} shape at {um_text(box_um(piece.bbox(), report.dbu))} um "
                            "carries no label", piece.bbox())
            elif len(carried) > 1:
                report.fail("pin_label", f"a {self.pin_name} shape carries the labels {', '.join(carried)}",
                            piece.bbox())
            else:
                names.setdefault(carried[0], []).append(piece)
        for text in sorted(labels.not_interacting(pins).each(), key=lambda text: text.string):
            point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            report.fail("pin_label", f"label {text.string} lies on no {self.pin_name} shape", point)

        # signal pins on tracks
        via = to_dbu(rules["V1_a"])
        near, far = to_dbu(rules["V1_c"]), to_dbu(rules["V1_c1"])
        halves = ((via // 2 + near, via // 2 + far), (via // 2 + far, via // 2 + near))
        pitch = to_dbu(self.template.track_pitch.value)
        offset = to_dbu(self.template.track_offset.value)
        report.measured["pins_um"] = {}
        for name in sorted(names):
            signal = [piece for piece in names[name] if not self._on_rail(piece, box)]
            if not signal:
                continue
            region = kdb.Region()
            for piece in signal:
                region.insert(piece)
            landing = self.landing(region & metal, box.left + offset, pitch, halves)
            report.measured["pins_um"][name] = None if landing is None else [to_um(value) for value in landing]
            if landing is None:
                size = f"{2 * halves[0][0] * report.dbu:g} by {2 * halves[0][1] * report.dbu:g} um"
                report.fail("pin_track", f"pin {name} holds no {size} Via1 landing, either way round, on a "
                            f"{self.template.track_pitch.value:g} um track", region.bbox())

    def _other_pin_layers(self, report, layout, cell):
        for name, number in self.other_pin_layers.items():
            index = layout.find_layer(*number)
            if index is None:
                continue
            for text in sorted(kdb.Texts(cell.begin_shapes_rec(index)).each(), key=lambda text: text.string):
                report.fail("pin_layer", f"label {text.string} lies on {name} ({number[0]}/{number[1]}); the row "
                            f"template puts labels on {self.label_name}",
                            kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            region = kdb.Region(cell.begin_shapes_rec(index)).merged()
            for piece in sorted(region.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom)):
                report.fail("pin_layer", f"a shape on {name} ({number[0]}/{number[1]}) at "
                            f"{um_text(box_um(piece.bbox(), report.dbu))} um; the row template puts pins on "
                            f"{self.pin_name}",
                            piece.bbox())

    @staticmethod
    def _on_rail(piece, box):
        bbox = piece.bbox()
        spans = bbox.left <= box.left and bbox.right >= box.right
        return spans and any(bbox.bottom <= y <= bbox.top for y in (box.bottom, box.top))

    @staticmethod
    def landing(region, first, pitch, halves):
        """The centre of a landing box on a track line x = first + k * pitch inside region, or None.

        A box that fits can slide down until its bottom meets an edge of a Manhattan shape,
        so the bottoms tried are the heights of the shape's vertices.
        """
        pieces = sorted(region.merged().each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
        for piece in pieces:
            shape = kdb.Region(piece)
            bbox = piece.bbox()
            heights = sorted({edge.p1.y for edge in piece.each_edge()})
            for half_x, half_y in halves:
                start = first + -(-(bbox.left + half_x - first) // pitch) * pitch
                for x in range(start, bbox.right - half_x + 1, pitch):
                    for y in heights:
                        for bottom in (y, y - 2 * half_y):
                            candidate = kdb.Region(kdb.Box(x - half_x, bottom, x + half_x, bottom + 2 * half_y))
                            if (candidate - shape).is_empty():
                                return x, bottom + half_y
        return None
