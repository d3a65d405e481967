import argparse
import re
import sys
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal
from pathlib import Path

import klayout.db as kdb

from metalgridcheck.kit import Kit, KitError

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
OBSTRUCTION_LAYERS = ("Metal1", "Via1", "Metal2")
METAL_NAME = re.compile(r"(Metal|Via|TopMetal|TopVia)\d+")
CONDUCTORS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
AREA_STEP = Decimal("0.0001")


class LefError(Exception):
    pass


# schematic

def read_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"schematic {path} is missing")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read schematic {path}: {error}") from error

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    pininfo = []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise LefError(f"schematic {path} defines subcircuit {cell} twice")
            ports = []
            inside = True
            for word in words[2:]:
                if "=" in word or word.upper() == "PARAM:":
                    break
                ports.append(word)
        elif keyword == ".ENDS":
            inside = False
        elif inside and keyword == "*.PININFO":
            pininfo.extend(words[1:])
    if ports is None:
        raise LefError(f"schematic {path} has no subcircuit {cell}")
    if len(set(ports)) != len(ports):
        raise LefError(f"subcircuit {cell} in {path} names a port twice")
    if not pininfo:
        raise LefError(f"subcircuit {cell} in {path} has no *.PININFO line")

    directions = {}
    for entry in pininfo:
        name, colon, code = entry.rpartition(":")
        if not colon or not name:
            raise LefError(f"cannot read *.PININFO entry {entry!r} of {cell} in {path}")
        if code.upper() not in DIRECTIONS:
            raise LefError(f"*.PININFO entry {entry!r} of {cell} in {path} is not I, O or B")
        if name not in ports:
            raise LefError(f"*.PININFO of {cell} in {path} names {name}, which is not a port")
        if name in directions:
            raise LefError(f"*.PININFO of {cell} in {path} gives {name} twice")
        directions[name] = DIRECTIONS[code.upper()]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"*.PININFO of {cell} in {path} gives no direction for {', '.join(missing)}")
    return [(port, directions[port]) for port in ports]


# layout

def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"layout {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read layout {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"layout {path} has no cell {cell_name}")
    return layout, cell


def layer_region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def layer_texts(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return []
    return list(kdb.Texts(cell.begin_shapes_rec(index)).each())


def check_grid(region, grid, what):
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() != 0 and edge.dy() != 0:
                raise LefError(f"{what} has an edge that is not horizontal or vertical at {edge}")
            for point in (edge.p1, edge.p2):
                if point.x % grid or point.y % grid:
                    raise LefError(f"{what} has a vertex off the manufacturing grid at {point}")


# rectangles

def maximal_rectangles(polygon):
    xs = sorted({edge.p1.x for edge in polygon.each_edge()})
    ys = sorted({edge.p1.y for edge in polygon.each_edge()})
    doubled = polygon.transformed(kdb.ICplxTrans(2.0, 0, False, 0, 0))
    filled = [
        [doubled.inside(kdb.Point(xs[i] + xs[i + 1], ys[j] + ys[j + 1])) for j in range(len(ys) - 1)]
        for i in range(len(xs) - 1)
    ]

    rectangles = set()
    for first in range(len(filled)):
        rows = list(filled[first])
        for last in range(first, len(filled)):
            rows = [row and column for row, column in zip(rows, filled[last])]
            if not any(rows):
                break
            bottom = 0
            while bottom < len(rows):
                if not rows[bottom]:
                    bottom += 1
                    continue
                top = bottom
                while top < len(rows) and rows[top]:
                    top += 1
                span = range(bottom, top)
                grows_left = first > 0 and all(filled[first - 1][row] for row in span)
                grows_right = last + 1 < len(filled) and all(filled[last + 1][row] for row in span)
                if not grows_left and not grows_right:
                    rectangles.add(kdb.Box(xs[first], ys[bottom], xs[last + 1], ys[top]))
                bottom = top
    return rectangles


def thinnest_first(box):
    return (min(box.width(), box.height()), box.area(), box.left, box.bottom, box.right, box.top)


def rectangles(region):
    result = []
    for polygon in region.merged().each():
        boxes = maximal_rectangles(polygon)

        # Redundant maximal rectangles are dropped thinnest first, because
        # that order gives the rectangle sets of the kit's own LEF.
        dropped = True
        while dropped:
            dropped = False
            for box in sorted(boxes, key=thinnest_first):
                others = kdb.Region()
                for other in boxes:
                    if other != box:
                        others.insert(other)
                if (kdb.Region(box) - others).is_empty():
                    boxes.discard(box)
                    dropped = True
                    break

        covered = kdb.Region()
        for box in boxes:
            covered.insert(box)
        if not (kdb.Region(polygon) ^ covered).is_empty():
            raise LefError(f"rectangles do not cover the shape {polygon}")
        result.extend(boxes)
    return sorted(result, key=lambda box: (box.bottom, box.left, box.top, box.right))


# antenna

def antenna_areas(layout, cell, kit, probes):
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    drawn = {}
    for name in CONDUCTORS:
        index = layout.find_layer(*kit.layer(name))
        drawn[name] = extractor.make_layer(name) if index is None else extractor.make_polygon_layer(index, name)
    gates = drawn["Activ"] & drawn["GatPoly"]
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    extractor.register(diffusion, "diffusion")

    # connectivity
    for region in (diffusion, drawn["GatPoly"], drawn["Cont"], drawn["Metal1"], drawn["Via1"], drawn["Metal2"]):
        extractor.connect(region)
    extractor.connect(drawn["Cont"], diffusion)
    extractor.connect(drawn["Cont"], drawn["GatPoly"])
    extractor.connect(drawn["Cont"], drawn["Metal1"])
    extractor.connect(drawn["Metal1"], drawn["Via1"])
    extractor.connect(drawn["Via1"], drawn["Metal2"])
    extractor.extract_netlist()

    square = Decimal(str(layout.dbu)) ** 2
    areas = {}
    for name, point in probes.items():
        net = extractor.probe_net(drawn["Metal1"], point)
        if net is None:
            raise LefError(f"no net of {cell.name} runs under pin {name} at {point}")
        gate = (extractor.shapes_of_net(net, drawn["GatPoly"], True) & gates).area()
        diff = extractor.shapes_of_net(net, diffusion, True).area()

        # Gate area is rounded up and diffusion area down, so that the
        # router never sees a pin safer than the one drawn.
        areas[name] = {
            "gate": (gate * square).quantize(AREA_STEP, rounding=ROUND_CEILING),
            "diff": (diff * square).quantize(AREA_STEP, rounding=ROUND_FLOOR),
        }
    return areas


# macro

def read_macro(gds, cell_name, cdl, kit):
    template = kit.template()
    grid_um = kit.rules.get("grid")
    if grid_um is None:
        raise LefError(f"kit rules {kit.rules_path} give no manufacturing grid")
    ports = read_ports(cdl, cell_name)
    layout, cell = read_cell(gds, cell_name)

    grid = round(grid_um / layout.dbu)
    if grid < 1 or abs(grid * layout.dbu - grid_um) > layout.dbu / 1000:
        raise LefError(f"database unit {layout.dbu} um of {gds} does not divide the {grid_um} um grid")

    # boundary
    boundary_name = f"prBoundary {kit.layer('prBoundary')[0]}/{kit.layer('prBoundary')[1]}"
    boundary = layer_region(layout, cell, kit.layer("prBoundary"))
    if boundary.is_empty():
        raise LefError(f"cell {cell_name} in {gds} has no {boundary_name}")
    if boundary.count() != 1 or not list(boundary.each())[0].is_box():
        raise LefError(f"{boundary_name} of {cell_name} in {gds} is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{boundary_name} of {cell_name} in {gds} starts at {box.p1}, not at the origin")
    check_grid(boundary, grid, f"{boundary_name} of {cell_name}")

    # metal above Metal2
    for name, number in sorted(kit.layers.items()):
        if METAL_NAME.fullmatch(name) and name not in OBSTRUCTION_LAYERS:
            if not layer_region(layout, cell, number).is_empty():
                raise LefError(f"cell {cell_name} in {gds} has {name} shapes, and only "
                               f"{', '.join(OBSTRUCTION_LAYERS)} are written to the LEF")

    metal = {name: layer_region(layout, cell, kit.layer(name)) for name in OBSTRUCTION_LAYERS}
    for name, region in metal.items():
        check_grid(region, grid, f"{name} of {cell_name}")

    # pins
    pin_shapes = layer_region(layout, cell, kit.layer("Metal1.pin"))
    labels = layer_texts(layout, cell, kit.layer("Metal1.text"))
    port_names = [name for name, _ in ports]
    nets = {}
    for label in labels:
        name = label.string
        if name not in port_names:
            raise LefError(f"label {name} at {label.position()} in {cell_name} is not a port of the schematic")
        marker = kdb.Texts()
        marker.insert(label)
        shape = pin_shapes.interacting(marker)
        if shape.is_empty():
            raise LefError(f"label {name} at {label.position()} in {cell_name} has no Metal1.pin shape under it")
        net = metal["Metal1"].interacting(shape)
        if net.is_empty():
            raise LefError(f"Metal1.pin shape of {name} in {cell_name} has no Metal1 under it")
        nets[name] = nets.get(name, kdb.Region()) + net
    missing = [name for name in port_names if name not in nets]
    if missing:
        raise LefError(f"port {', '.join(missing)} of {cell_name} has no Metal1.text label in {gds}")
    for position, first in enumerate(port_names):
        for second in port_names[position + 1:]:
            if not (nets[first] & nets[second]).is_empty():
                raise LefError(f"pins {first} and {second} of {cell_name} are one Metal1 net")

    # antenna
    pin_boxes = {name: rectangles(nets[name]) for name in port_names}
    gates = layer_region(layout, cell, kit.layer("Activ")) & layer_region(layout, cell, kit.layer("GatPoly"))
    if not layer_region(layout, cell, kit.layer("ThickGateOx")).interacting(gates).is_empty():
        raise LefError(f"cell {cell_name} in {gds} has ThickGateOx over a gate, and every gate is written as OXIDE1")
    signals = {name: pin_boxes[name][0].center() for name in port_names if name not in SUPPLIES}
    antenna = antenna_areas(layout, cell, kit, signals)
    for name, direction in ports:
        if name not in antenna:
            continue
        if direction == "INPUT" and not antenna[name]["gate"]:
            raise LefError(f"input pin {name} of {cell_name} reaches no transistor gate")
        if direction == "OUTPUT" and not antenna[name]["diff"]:
            raise LefError(f"output pin {name} of {cell_name} reaches no diffusion")
        if not antenna[name]["gate"] and not antenna[name]["diff"]:
            raise LefError(f"pin {name} of {cell_name} reaches neither a transistor gate nor diffusion")

    # obstructions
    used = kdb.Region()
    for net in nets.values():
        used += net
    obstructions = dict(metal)
    obstructions["Metal1"] = metal["Metal1"] - used

    return {
        "cell": cell_name,
        "site": template.site_name,
        "grid": Decimal(str(grid_um)),
        "step": grid,
        "size": (box.width(), box.height()),
        "pins": [(name, direction, pin_boxes[name], antenna.get(name)) for name, direction in ports],
        "obstructions": [(name, rectangles(region)) for name, region in obstructions.items() if not region.is_empty()],
    }


def lef_header(kit):
    path = kit.lef_path
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read kit LEF {path}: {error}") from error
    statements = []
    for keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
        match = re.search(rf"^[ \t]*({keyword}[ \t]+[^;\n]*?)[ \t]*;", text, re.M)
        if match is None:
            raise LefError(f"kit LEF {path} has no {keyword} statement")
        statements.append(f"{match.group(1)} ;")
    return statements


def write_lef(macro, header):
    def um(value):
        if value % macro["step"]:
            raise LefError(f"coordinate {value} is off the manufacturing grid")
        return format((value // macro["step"] * macro["grid"]).normalize(), "f")

    def rect(box):
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    def area(value):
        return format(value.normalize(), "f")

    cell = macro["cell"]
    width, height = macro["size"]
    lines = [f"# Generated by char/lef.py from the built layout of {cell}. Do not edit."]
    lines += header
    lines += [
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {macro['site']} ;",
    ]
    for name, direction, boxes, antenna in macro["pins"]:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;"]
        if name in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        if antenna and antenna["diff"]:
            lines.append(f"    ANTENNADIFFAREA {area(antenna['diff'])} LAYER Metal1 ;")
        if antenna and antenna["gate"]:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area(antenna['gate'])} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {name}"]
    if macro["obstructions"]:
        lines.append("  OBS")
        for layer, boxes in macro["obstructions"]:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {rect(box)}" for box in boxes]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.lef", description="write the LEF macro of a built cell")
    parser.add_argument("--gds", required=True, help="built layout of the cell")
    parser.add_argument("--cell", required=True, help="top cell name")
    parser.add_argument("--cdl", required=True, help="schematic with a *.PININFO line")
    parser.add_argument("--out", required=True, help="LEF file to write, or - for standard output")
    parser.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit name under the PDK root")
    arguments = parser.parse_args(argv)

    try:
        kit = Kit(arguments.pdk_root, arguments.kit)
        text = write_lef(read_macro(arguments.gds, arguments.cell, arguments.cdl, kit), lef_header(kit))
    except (LefError, KitError) as error:
        print(f"char.lef: {error}", file=sys.stderr)
        return 2

    if arguments.out == "-":
        sys.stdout.write(text)
        return 0
    out = Path(arguments.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
    except OSError as error:
        print(f"char.lef: cannot write {out}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
