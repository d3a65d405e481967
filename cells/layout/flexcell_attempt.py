import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from importlib.metadata import version
from pathlib import Path

import klayout.db as kdb
from c4m.flexcell import factory as flexcell
from c4m.pdk import ihpsg13g2
from c4m.pdk.ihpsg13g2 import stdcell as c4m_stdcell
from pdkmaster.design import library as pdk_library
from pdkmaster.io.klayout import export2db, merge

from metalgridcheck.kit import Kit

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "flexcell"
PACKAGES = ("pdkmaster", "pdkmaster-io-klayout", "c4m-flexcell", "c4m-pdk-ihpsg13g2", "klayout")
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
DRC_JOBS = 2
REFERENCE_CELL = "sg13g2_inv_1"
RAIL_BAND = 0.9
COORDINATE = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")

# Device width for the cells' minimum-sized devices. It is not a kit fact,
# so the value of the measurement that led to this attempt is kept.
MIN_WIDTH = 0.42

CELLS = {
    "inv_x1": lambda factory: factory.inv(drive=1),
    "nand2_x1": lambda factory: factory.nand(drive=1, inputs=2),
    "dff_x1": lambda factory: factory.dff(drive=1),
}


class AttemptError(Exception):
    pass


def kit_canvas(template, rail):
    primitives = ihpsg13g2.tech.primitives
    return flexcell.StdCellCanvas(
        tech=ihpsg13g2.tech,
        nmos=primitives["sg13g2_lv_nmos"], nmos_min_w=MIN_WIDTH,
        pmos=primitives["sg13g2_lv_pmos"], pmos_min_w=MIN_WIDTH,
        cell_height=template.row_height.value,
        cell_horplacement_grid=template.site_width.value,
        m1_vssrail_width=rail, m1_vddrail_width=rail,
        well_edge_height=template.nwell_bottom.value,
    )


def draw(canvas_name, canvas, cell_names, boundary_layer):
    library = pdk_library.RoutingGaugeLibrary(
        name=canvas_name, tech=ihpsg13g2.tech, routinggauge=canvas.routinggauge,
    )
    factory = flexcell.StdCellFactory(
        lib=library, cktfab=ihpsg13g2.cktfab, layoutfab=ihpsg13g2.layoutfab, canvas=canvas,
    )

    drawn = {}
    failed = {}
    for name in cell_names:
        try:
            cell = CELLS[name](factory)
            drawn[name] = cell.layout.boundary
        except Exception as error:
            failed[name] = f"{type(error).__name__}: {error}"
    if not drawn:
        return {}, failed

    merge(library)
    layout = export2db(
        library, gds_layers=ihpsg13g2.gds_layers, textgds_layers=ihpsg13g2.textgds_layers,
        merge=False, add_pin_label=True,
    )

    # flexcell keeps the outline as a layout property and exports no shape
    # for it, so the outline is added on the kit's boundary layer
    boundary_index = layout.layer(*boundary_layer)
    folder = OUT / canvas_name
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, rect in drawn.items():
        cell = layout.cell(name)
        cell.shapes(boundary_index).insert(kdb.DBox(rect.left, rect.bottom, rect.right, rect.top))
        path = folder / f"{name}.gds"
        cell.write(str(path))
        written[name] = path
    return written, failed


def read_cell(path, name, layers):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise AttemptError(f"{path}: no cell {name}")

    def region(layer):
        index = layout.find_layer(*layers[layer])
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    boundary = region("prBoundary")
    if boundary.count() != 1:
        raise AttemptError(f"{path}: {name} has {boundary.count()} outlines")
    box = boundary.bbox().to_dtype(layout.dbu)
    well_tie = (region("Activ") & region("NWell")) - region("pSD")
    return round(box.width(), 3), round(box.bottom, 3), round(box.top, 3), not well_tie.is_empty()


def read_markers(report):
    root = ElementTree.parse(report).getroot()
    markers = []
    for item in root.iter("item"):
        category = item.findtext("category")
        value = item.findtext("values/value")
        if not category or not value:
            raise AttemptError(f"{report}: marker without a rule name or a shape")
        heights = [float(y) for _, y in COORDINATE.findall(value)]
        if not heights:
            raise AttemptError(f"{report}: unparsed marker shape {value!r}")
        markers.append((category.strip("'"), min(heights), max(heights)))
    return markers


def run_drc(python, drc_script, gds, topcell, run_dir):
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [python, str(drc_script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    with open(run_dir / "run_drc.out", "w") as output:
        code = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, check=False).returncode

    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise AttemptError(f"{run_dir}: expected one *_full.lyrdb, found {len(reports)} (exit code {code})")
    markers = read_markers(reports[0])

    # run_drc.py exits 1 both for violations and for its own failures
    if (code, bool(markers)) not in ((0, False), (1, True)):
        raise AttemptError(f"{run_dir}: exit code {code} with {len(markers)} markers")
    return markers


def main():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise AttemptError("PYTHON_EXE is not set (the Python that runs the kit DRC)")
    kit = Kit()
    template = kit.template()
    layers = kit.layers
    drc_script = kit.root / DRC_SCRIPT
    if not drc_script.is_file():
        raise AttemptError(f"kit DRC script not found: {drc_script}")

    # canvases
    rail = template.rail_width.value
    canvases = {
        "kit_half_rail": (kit_canvas(template, round(rail / 2, 3)), tuple(CELLS)),
        "kit_full_rail": (kit_canvas(template, rail), tuple(CELLS)),
        "c4m_default": (c4m_stdcell.stdcellcanvas, ("inv_x1",)),
    }

    # layout
    OUT.mkdir(parents=True, exist_ok=True)
    runs = []
    failures = []
    for canvas_name, (canvas, cell_names) in canvases.items():
        written, failed = draw(canvas_name, canvas, cell_names, layers["prBoundary"])
        runs += [(canvas_name, name, path) for name, path in written.items()]
        failures += [(canvas_name, name, message) for name, message in failed.items()]
    runs.append(("kit", REFERENCE_CELL, kit.gds_path))

    # kit drc
    def job(run):
        canvas_name, name, path = run
        return run_drc(python, drc_script, path, name, OUT / f"drc_{canvas_name}_{name}")
    with ThreadPoolExecutor(max_workers=DRC_JOBS) as pool:
        results = list(pool.map(job, runs))
    reference = {rule for rule, _, _ in results[-1]}

    # summary
    lines = [
        "# generated by cells/layout/flexcell_attempt.py",
        "# " + " ".join(f"{package}={version(package)}" for package in PACKAGES),
        f"# canvas from the kit template: height {template.row_height.value} um, "
        f"site {template.site_width.value} um, rail {rail} um, NWell lower edge {template.nwell_bottom.value} um, "
        f"minimum device width {MIN_WIDTH} um",
        f"# rail band: within {RAIL_BAND} um of the bottom or top outline edge",
        "canvas\tcell\twidth_um\theight_um\tnwell_tie\tmarkers\trules\t"
        "rules_beyond_reference\tbeyond_reference_outside_rail_band\trules_also_on_reference",
    ]
    for (canvas_name, name, path), markers in zip(runs, results):
        width, bottom, top, well_tie = read_cell(path, name, layers)
        counts = Counter(rule for rule, _, _ in markers)
        beyond = sorted(set(counts) - reference)
        shared = sorted(set(counts) & reference)
        outside = Counter(
            rule for rule, low, high in markers
            if rule not in reference and high > bottom + RAIL_BAND and low < top - RAIL_BAND
        )
        lines.append("\t".join((
            canvas_name, name, str(width), str(round(top - bottom, 3)), "yes" if well_tie else "no",
            str(len(markers)), str(len(counts)),
            ",".join(f"{rule}:{counts[rule]}" for rule in beyond) or "-",
            ",".join(f"{rule}:{count}" for rule, count in sorted(outside.items())) or "-",
            ",".join(shared) or "-",
        )))
    for canvas_name, name, message in failures:
        lines.append(f"{canvas_name}\t{name}\tnot drawn\t{message}")
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 2 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AttemptError as error:
        print(f"flexcell attempt: {error}", file=sys.stderr)
        sys.exit(2)
