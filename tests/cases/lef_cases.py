from dataclasses import dataclass, field

import klayout.db as kdb

CELL = "lefcase"


@dataclass
class Case:
    cell: str = CELL
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    schematic: str = ""
    write_gds: bool = True
    garble_gds: bool = False
    write_cdl: bool = True
    dbu: float = 0.001


def good_case():
    box = kdb.Box
    return Case(
        shapes={
            "prBoundary": [box(0, 0, 1440, 3780)],
            "Metal1": [
                box(0, -220, 1440, 220),
                box(0, 3560, 1440, 4000),
                box(310, 1520, 625, 1850),
                box(855, 610, 1085, 3175),
                box(855, 610, 1300, 900),
                box(330, 2400, 590, 3000),
            ],
            "Metal1.pin": [
                box(0, -220, 1440, 220),
                box(0, 3560, 1440, 4000),
                box(310, 1520, 625, 1850),
                box(855, 1500, 1085, 2000),
            ],
            "Via1": [box(365, 2605, 555, 2795)],
            "Metal2": [box(300, 2550, 1200, 2850)],
            "Activ": [box(310, 590, 1120, 1330), box(310, 2075, 1120, 3195)],
            "GatPoly": [box(650, 410, 780, 3375), box(310, 1520, 650, 1850)],
            "Cont": [box(395, 1605, 555, 1765), box(890, 660, 1050, 820), box(890, 2285, 1050, 2445)],
        },
        labels=[("VSS", 720, 0), ("VDD", 720, 3780), ("A", 465, 1685), ("Y", 970, 1750)],
        schematic=f".SUBCKT {CELL} Y A VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n",
    )


# expected LEF of the good case, in um as written

GOOD_PINS = {
    "Y": ("OUTPUT", "SIGNAL", {("0.855", "0.61", "1.3", "0.9"), ("0.855", "0.61", "1.085", "3.175")}),
    "A": ("INPUT", "SIGNAL", {("0.31", "1.52", "0.625", "1.85")}),
    "VDD": ("INOUT", "POWER", {("0", "3.56", "1.44", "4")}),
    "VSS": ("INOUT", "GROUND", {("0", "-0.22", "1.44", "0.22")}),
}
GOOD_ANTENNA = {
    "Y": {("ANTENNADIFFAREA", "Metal1"): "0.6324"},
    "A": {("ANTENNAGATEAREA", "Metal1"): "0.2418"},
    "VDD": {},
    "VSS": {},
}
GOOD_OBSTRUCTIONS = {
    "Metal1": {("0.33", "2.4", "0.59", "3")},
    "Via1": {("0.365", "2.605", "0.555", "2.795")},
    "Metal2": {("0.3", "2.55", "1.2", "2.85")},
}


def write_case(case, directory, layers):
    directory.mkdir(parents=True, exist_ok=True)
    gds = directory / f"{case.cell}.gds"
    cdl = directory / f"{case.cell}.cdl"

    if case.garble_gds:
        gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    elif case.write_gds:
        layout = kdb.Layout()
        layout.dbu = case.dbu
        cell = layout.create_cell(case.cell)
        for name, shapes in case.shapes.items():
            index = layout.layer(*layers[name])
            for shape in shapes:
                cell.shapes(index).insert(shape)
        text_index = layout.layer(*layers["Metal1.text"])
        for name, x, y in case.labels:
            cell.shapes(text_index).insert(kdb.Text(name, x, y))
        layout.write(str(gds))

    if case.write_cdl:
        cdl.write_text(case.schematic, encoding="utf-8")
    return gds, cdl


# cases that must stop the writer, each with a part of its message

def _label_without_pin(case):
    case.labels[2] = ("A", 465, 2200)


def _port_without_label(case):
    del case.labels[3]


def _label_without_port(case):
    case.shapes["Metal1"].append(kdb.Box(1200, 1500, 1400, 1800))
    case.shapes["Metal1.pin"].append(kdb.Box(1200, 1500, 1400, 1800))
    case.labels.append(("B", 1300, 1650))


def _no_boundary(case):
    del case.shapes["prBoundary"]


def _boundary_not_one_rectangle(case):
    case.shapes["prBoundary"] = [kdb.Box(0, 0, 720, 3780), kdb.Box(960, 0, 1440, 3780)]


def _boundary_off_origin(case):
    case.shapes["prBoundary"] = [kdb.Box(5, 0, 1445, 3780)]


def _boundary_off_grid(case):
    case.shapes["prBoundary"] = [kdb.Box(0, 0, 1441, 3780)]


def _coarse_database_unit(case):
    case.dbu = 0.002


def _no_top_cell(case):
    case.cell = "othercell"


def _missing_gds(case):
    case.write_gds = False


def _garbled_gds(case):
    case.garble_gds = True


def _missing_cdl(case):
    case.write_cdl = False


def _no_subcircuit(case):
    case.schematic = case.schematic.replace(CELL, "othercell")


def _subcircuit_twice(case):
    case.schematic += case.schematic


def _port_named_twice(case):
    case.schematic = case.schematic.replace(" VDD VSS\n", " VDD VSS A\n")


def _no_pininfo(case):
    case.schematic = f".SUBCKT {CELL} Y A VDD VSS\n.ENDS\n"


def _garbled_pininfo(case):
    case.schematic = case.schematic.replace("A:I", "A")


def _bad_direction(case):
    case.schematic = case.schematic.replace("A:I", "A:X")


def _pininfo_without_port(case):
    case.schematic = case.schematic.replace(" Y:O", "")


def _pininfo_names_port_twice(case):
    case.schematic = case.schematic.replace("VSS:B", "VSS:B A:I")


def _pininfo_names_no_port(case):
    case.schematic = case.schematic.replace("VSS:B", "VSS:B Z:I")


def _pin_without_metal(case):
    case.shapes["Metal1"].remove(kdb.Box(310, 1520, 625, 1850))


def _pins_shorted(case):
    case.shapes["Metal1"].append(kdb.Box(625, 1600, 855, 1700))


def _off_grid(case):
    case.shapes["Metal1"][5] = kdb.Box(331, 2400, 590, 3000)


def _diagonal_edge(case):
    case.shapes["Metal1"][5] = kdb.Polygon([kdb.Point(330, 2400), kdb.Point(330, 3000),
                                            kdb.Point(590, 3000), kdb.Point(590, 2660)])


def _metal3(case):
    case.shapes["Metal3"] = [kdb.Box(300, 2550, 1200, 2850)]


def _input_without_gate(case):
    case.shapes["GatPoly"][1] = kdb.Box(310, 1520, 600, 1850)


def _output_without_diffusion(case):
    del case.shapes["Cont"][1:]


def _inout_without_device(case):
    _input_without_gate(case)
    case.schematic = case.schematic.replace("A:I", "A:B")


def _thick_gate_oxide(case):
    case.shapes["ThickGateOx"] = [kdb.Box(200, 300, 1200, 3400)]


FAILURES = {
    "label_without_pin": (_label_without_pin, "label A at 465,2200 in lefcase has no Metal1.pin shape"),
    "port_without_label": (_port_without_label, "port Y of lefcase has no Metal1.text label"),
    "label_without_port": (_label_without_port, "label B at 1300,1650 in lefcase is not a port"),
    "no_boundary": (_no_boundary, "has no prBoundary"),
    "boundary_not_one_rectangle": (_boundary_not_one_rectangle, "is not one rectangle"),
    "boundary_off_origin": (_boundary_off_origin, "starts at 5,0, not at the origin"),
    "boundary_off_grid": (_boundary_off_grid, "of lefcase has a vertex off the manufacturing grid at 1441,"),
    "coarse_database_unit": (_coarse_database_unit, "database unit 0.002 um of"),
    "no_top_cell": (_no_top_cell, "has no cell lefcase"),
    "missing_gds": (_missing_gds, "lefcase.gds is missing"),
    "garbled_gds": (_garbled_gds, "cannot read layout"),
    "missing_cdl": (_missing_cdl, "lefcase.cdl is missing"),
    "no_subcircuit": (_no_subcircuit, "has no subcircuit lefcase"),
    "subcircuit_twice": (_subcircuit_twice, "defines subcircuit lefcase twice"),
    "port_named_twice": (_port_named_twice, "names a port twice"),
    "no_pininfo": (_no_pininfo, "has no *.PININFO line"),
    "garbled_pininfo": (_garbled_pininfo, "cannot read *.PININFO entry 'A'"),
    "bad_direction": (_bad_direction, "'A:X' of lefcase"),
    "pininfo_without_port": (_pininfo_without_port, "gives no direction for Y"),
    "pininfo_names_port_twice": (_pininfo_names_port_twice, "gives A twice"),
    "pininfo_names_no_port": (_pininfo_names_no_port, "names Z, which is not a port"),
    "pin_without_metal": (_pin_without_metal, "Metal1.pin shape of A in lefcase has no Metal1"),
    "pins_shorted": (_pins_shorted, "pins Y and A of lefcase are one Metal1 net"),
    "off_grid": (_off_grid, "Metal1 of lefcase has a vertex off the manufacturing grid at 331,"),
    "diagonal_edge": (_diagonal_edge, "Metal1 of lefcase has an edge that is not horizontal or vertical"),
    "metal3": (_metal3, "has Metal3 shapes"),
    "input_without_gate": (_input_without_gate, "input pin A of lefcase reaches no transistor gate"),
    "output_without_diffusion": (_output_without_diffusion, "output pin Y of lefcase reaches no diffusion"),
    "inout_without_device": (_inout_without_device, "pin A of lefcase reaches neither a transistor gate nor diffusion"),
    "thick_gate_oxide": (_thick_gate_oxide, "has ThickGateOx over a gate"),
}


def failure_case(name):
    case = good_case()
    FAILURES[name][0](case)
    return case


# staircase with two redundant maximal rectangles, of which only one can go

def staircase(step):
    points = [(100, 100), (100, 400), (0, 400), (0, 800), (100, 800), (100, 400 + step),
              (200, 400 + step), (200, 400), (300, 400), (300, 100)]
    return kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in points]))


def c_shape():
    region = kdb.Region()
    for box in (kdb.Box(0, 0, 100, 500), kdb.Box(0, 0, 400, 100), kdb.Box(0, 400, 400, 500)):
        region.insert(box)
    return region


def ring():
    return kdb.Region(kdb.Box(0, 0, 500, 500)) - kdb.Region(kdb.Box(100, 100, 400, 400))
