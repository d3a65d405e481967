import os
from pathlib import Path

import klayout.db as kdb

CELL = "pex_case"
DBU = 0.001

# a chain of metal pads A, n1, n2, B joined by three 1 kOhm resistor bodies, in nm
PAD = 1000
PITCH = 2000
SHEET_OHMS = 1000.0

# the n1 pad and a strip on top of it: a short one smaller than the pad, or a tall one larger
SMALL_STRIP = (2400, 1000, 2600, 1400)
LARGE_STRIP = (2100, 1000, 2900, 4000)

SCHEMATIC = f"""\
.SUBCKT {CELL} A B
R1 A n1 1k
R2 n1 n2 1k
R3 n2 B 1k
.ENDS
"""

# n9 is a net that the layout does not draw
SCHEMATIC_EXTRA_NET = f"""\
.SUBCKT {CELL} A B
R1 A n1 1k
R2 n1 n2 1k
R3 n2 B 1k
R4 n2 n9 1k
.ENDS
"""


def write_lvsdb(folder, schematic=SCHEMATIC, strip=None, metal="metal1_con"):
    """An LVS database of the resistor chain matched against a schematic, as kpex writes one.

    Returns the layout name of each paired schematic net by its lower-case name, SPICE-escaped as kpex's
    netlist spells it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    metal_index = layout.layer(8, 0)
    body_index = layout.layer(8, 29)
    text_index = layout.layer(8, 25)
    for step in range(4):
        top.shapes(metal_index).insert(kdb.Box(step * PITCH, 0, step * PITCH + PAD, PAD))
    for step in range(3):
        top.shapes(body_index).insert(kdb.Box(step * PITCH + PAD, 0, (step + 1) * PITCH, PAD))
    if strip is not None:
        top.shapes(metal_index).insert(kdb.Box(*strip))
    top.shapes(text_index).insert(kdb.Text("A", PAD // 2, PAD // 2))
    top.shapes(text_index).insert(kdb.Text("B", 3 * PITCH + PAD // 2, PAD // 2))

    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(layout, top, []))
    conductor = lvs.make_polygon_layer(metal_index, metal)
    body = lvs.make_polygon_layer(body_index, "metal1_res")
    labels = lvs.make_text_layer(text_index, "metal1_text")
    lvs.extract_devices(kdb.DeviceExtractorResistor("RES", SHEET_OHMS), {"R": body, "C": conductor})
    lvs.connect(conductor)
    lvs.connect(conductor, labels)
    lvs.extract_netlist()
    lvs.netlist().make_top_level_pins()

    reference = kdb.Netlist()
    source = folder / f"{CELL}.cdl"
    source.write_text(schematic)
    reference.read(str(source), kdb.NetlistSpiceReader())
    lvs.reference = reference
    lvs.compare(kdb.NetlistComparer())
    lvs.write(str(folder / f"{CELL}.lvsdb.gz"))

    names = {}
    crossing = lvs.xref()
    for pair in crossing.each_circuit_pair():
        for nets in crossing.each_net_pair(pair):
            if nets.first() is not None and nets.second() is not None:
                names[nets.second().name.lower()] = nets.first().expanded_name().replace("$", "\\$")
    return names


def netlist(capacitors, devices=True):
    """A kpex 2.5D netlist of the chain with the given capacitor lines."""
    lines = [
        "*********************************************************",
        "*** NGSPICE file written for the resistor chain case",
        "*********************************************************",
        "",
        f".SUBCKT {CELL} A B",
    ]
    if devices:
        lines += ["X$1 A {n1} sg13_lv_res w=1e-06", "+ l=1e-06"]
    lines += list(capacitors)
    lines.append(f".ENDS {CELL}")
    return "\n".join(lines) + "\n"


def write_run(folder, capacitors, schematic=SCHEMATIC, strip=None, metal="metal1_con", devices=True):
    """A run folder of kpex's results for the chain; returns the escaped layout names of n1 and n2."""
    folder = Path(folder)
    names = write_lvsdb(folder, schematic, strip, metal)
    text = netlist(capacitors, devices).replace("{n1}", names.get("n1", "n1")).replace("{n2}", names.get("n2", "n2"))
    (folder / f"{CELL}_k25d_pex_netlist.spice").write_text(text)
    return names


# kpex stand-ins, run as the command of net_capacitance

FAILING = """\
#!/bin/sh
echo "kpex: cannot find the LVS deck of nokit" >&2
exit 3
"""

SILENT = """\
#!/bin/sh
exit 0
"""

HANGING = """\
#!/bin/sh
sleep 60
"""

# copies a prepared run folder to where kpex puts its results, and keeps its arguments
COPYING = """\
#!/bin/sh
echo "$@" > "{arguments}"
while [ $# -gt 0 ]; do
    if [ "$1" = "--out-dir" ]; then
        out="$2"
    fi
    shift
done
mkdir -p "$out/case__{cell}"
cp "{source}"/* "$out/case__{cell}/"
"""


def write_command(path, text, **fields):
    path = Path(path)
    path.write_text(text.format(**fields) if fields else text)
    os.chmod(path, 0o755)
    return path
