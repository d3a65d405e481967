import hashlib
import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from metalgridcheck.kit import Kit

ROW_CELLS = ("ckgen_1", "rzv_div2_1", "tspc_dff_1", "tspc_div2_1")
SOURCES = ("block/divider_block.v", "block/constraint.sdc", "block/config.mk", "block/make_tracks.tcl",
           "block/pdn.tcl")
VIEWS = ("build/lib/dividers_typ_1p20V_25C.lib",) + tuple(
    f"build/{view}/{cell}.{view}" for view in ("lef", "gds") for cell in ROW_CELLS)
UNCOMPARED = {"flow time"}
COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)\s*(?:\+.*)?;")


class BlockError(Exception):
    pass


def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{what} {path} is missing")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"cannot read {what} {path}: {error}") from error


# placed instances

def read_components(path):
    text = read_text(path, "DEF")
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if match is None:
        raise BlockError(f"DEF {path} has no COMPONENTS section")
    declared = int(match.group(1))

    # a component statement may run over several lines
    statements = [" ".join(part.split()) for part in match.group(2).split(";") if part.strip()]
    masters = Counter()
    for statement in statements:
        found = COMPONENT.fullmatch(statement + " ;")
        if found is None:
            raise BlockError(f"cannot read the DEF component {statement!r} in {path}")
        masters[found.group(2)] += 1
    if sum(masters.values()) != declared:
        raise BlockError(f"DEF {path} declares {declared} components and lists {sum(masters.values())}")
    return masters


# flow metrics

def flow_metrics(work, stage):
    found = sorted(Path(work).glob(f"logs/*/*/*/{stage}.json"))
    if len(found) != 1:
        raise BlockError(f"expected one {stage}.json under {work}/logs, found {len(found)}")
    try:
        return json.loads(found[0].read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BlockError(f"cannot read {found[0]}: {error}") from error


def metric(metrics, key, stage):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlockError(f"{stage}.json gives no number for {key}")
    return value


def tool_version(work, stage, pattern):
    found = sorted(Path(work).glob(f"logs/*/*/*/{stage}.log"))
    if len(found) != 1:
        raise BlockError(f"expected one {stage}.log under {work}/logs, found {len(found)}")
    match = re.search(pattern, read_text(found[0], "log"), re.M)
    if match is None:
        raise BlockError(f"{found[0]} names no tool version")
    return match.group(1).strip()


def flow_seconds(work):
    text = read_text(Path(work) / "flow_seconds", "flow time").strip()
    if not text.isdigit():
        raise BlockError(f"flow time {Path(work) / 'flow_seconds'} holds {text!r}, not whole seconds")
    return int(text)


# Metal2 over the row cells

def metal2_figures(gds, kit, cells=ROW_CELLS):
    if not Path(gds).is_file():
        raise BlockError(f"block GDS {gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BlockError(f"cannot read block GDS {gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BlockError(f"block GDS {gds} has {len(tops)} top cells")
    top = tops[0]
    metal2 = layout.find_layer(*kit.layer("Metal2"))
    boundary = layout.find_layer(*kit.layer("prBoundary"))
    if boundary is None:
        raise BlockError(f"block GDS {gds} has no prBoundary layer")

    drawn = 0
    footprint = kdb.Region()
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            raise BlockError(f"block GDS {gds} holds no cell {name}")
        if metal2 is not None:
            drawn += kdb.Region(cell.begin_shapes_rec(metal2)).merged().area()
        outline = kdb.Region(cell.begin_shapes_rec(boundary)).merged()
        if outline.count() != 1:
            raise BlockError(f"cell {name} in block GDS {gds} has no single prBoundary")
        for instance in top.each_inst():
            if instance.cell_index == cell.cell_index():
                footprint += outline.transformed(instance.cplx_trans)
    if footprint.is_empty():
        raise BlockError(f"block GDS {gds} places none of {', '.join(cells)}")

    routed = kdb.Region() if metal2 is None else kdb.Region(top.shapes(metal2)).merged()
    over = routed & footprint.merged()
    square = layout.dbu * layout.dbu
    return drawn * square, over.area() * square, footprint.merged().area() * square


# routed check

def routed_check(path):
    try:
        report = json.loads(read_text(path, "signoff report"))
        check = report["checks"]["routed"]
        items = {item["name"]: (item["status"], item["text"]) for item in check["items"]}
        status = check["status"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BlockError(f"signoff report {path} holds no routed check: {error}") from error
    for name in ("lvs", "drc/KLayout"):
        if name not in items:
            raise BlockError(f"signoff report {path} has no routed item {name}")
    return status, items


# page

def collect(work, signoff, root=Path("."), kit=None):
    kit = kit or Kit()
    work = Path(work)
    masters = read_components(work / "6_final.def")
    finish = flow_metrics(work, "6_report")
    route = flow_metrics(work, "5_2_route")
    drawn, over, footprint = metal2_figures(work / "6_final.gds", kit)
    status, items = routed_check(signoff)

    figures = [("row cell instances", sum(masters[cell] for cell in ROW_CELLS), ""),
               ("kit cell instances", sum(count for name, count in masters.items() if name not in ROW_CELLS), ""),
               ("core area", metric(finish, "finish__design__core__area", "6_report"), "um2"),
               ("die area", metric(finish, "finish__design__die__area", "6_report"), "um2"),
               ("utilisation", 100 * metric(finish, "finish__design__instance__utilization", "6_report"), "%"),
               ("rows", metric(finish, "finish__design__rows", "6_report"), ""),
               ("routed wire length", metric(route, "detailedroute__route__wirelength", "5_2_route"), "um"),
               ("router DRC count", metric(route, "detailedroute__route__drc_errors", "5_2_route"), ""),
               ("worst setup slack", metric(finish, "finish__timing__setup__ws", "6_report"), "ns"),
               ("worst hold slack", metric(finish, "finish__timing__hold__ws", "6_report"), "ns"),
               ("max capacitance violations", metric(finish, "finish__timing__drv__max_cap", "6_report"), ""),
               ("max slew violations", metric(finish, "finish__timing__drv__max_slew", "6_report"), ""),
               ("Metal2 drawn in row cells", drawn, "um2"),
               ("row cell footprint", footprint, "um2"),
               ("routed Metal2 over row cells", over, "um2"),
               ("flow time", flow_seconds(work), "s")]
    hashes = [(name, sha256(root / name)) for name in SOURCES + VIEWS]
    tools = [("OpenROAD", tool_version(work, "2_1_floorplan", r"^(OpenROAD .*)$")),
             ("Yosys", tool_version(work, "1_2_yosys", r"^(Yosys \S+)"))]
    return {"masters": masters, "figures": figures, "hashes": hashes, "tools": tools,
            "routed": (status, items), "kit": kit.name}


def number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


def write_page(data):
    status, items = data["routed"]
    lines = [
        "# Routed block",
        "",
        "This page is generated by `make block-report` (metalgridcheck/block.py) from the run of `make block` "
        "and of `signoff run signoff/dividers.toml` named below. Do not edit it by hand.",
        "",
        "block/ holds divider_block, a small design that OpenROAD-flow-scripts places and routes on the "
        f"{data['kit']} platform. The clock input drives ckgen_1, whose phases drive rzv_div2_1. Its output "
        "clocks tspc_div2_1, whose output clocks tspc_dff_1 and an 8-bit counter of sg13g2_dfrbp_1 with its "
        "kit logic. The counter value, the sampled counter bit, QB of rzv_div2_1 and the divide-by-4 clock "
        "leave through pins. rzv_div2_1 and tspc_div2_1 are placed side by side in one row before global placement "
        "(block/place_dividers.tcl), so that the clock net between them stays within the max_capacitance of "
        "rzv_div2_1 Q. The row cells enter the flow as built in the same run (LEF, GDS and the typical "
        "Liberty through ADDITIONAL_TYP_LIBS), and the Metal2 tracks follow the 0.48 um pin grid of the cells.",
        "",
        "## Figures",
        "",
        "| figure | value | unit |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {number(value)} | {unit} |" for name, value, unit in data["figures"]]
    lines += [
        "",
        "Utilisation is the placed cell area, fill excluded, over the core area. The wire length and the DRC "
        "count are the detailed router's, and the slacks and the counts of pins over their Liberty's "
        "max_capacitance and max_transition are OpenSTA's at the end of the flow, at the typical "
        "corner with the parasitics that OpenRCX extracts from the routed block. Metal2 drawn in row cells is "
        "summed over the four cell layouts, and routed Metal2 over row cells is the router's Metal2 inside "
        "their placed boundaries. The flow time is the wall time of the flow in `make block` on the machine "
        "that ran it and is not compared when the page is made again.",
        "",
        "## Instances",
        "",
        "| cell | instances |",
        "|---|---|",
    ]
    order = sorted(data["masters"], key=lambda name: (name not in ROW_CELLS, name))
    lines += [f"| {name} | {data['masters'][name]} |" for name in order]
    lines += [
        "",
        "## Sign-off",
        "",
        f"signoff's routed check on build/block/6_final.odb and 6_final.gds: {status}.",
        "",
        "| item | result | text |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {result} | {text} |" for name, (result, text) in items.items()]
    lines += [
        "",
        "## Run",
        "",
        "| input or tool | sha256 or version |",
        "|---|---|",
    ]
    lines += [f"| {name} | {digest} |" for name, digest in data["hashes"]]
    lines += [f"| {name} | {version} |" for name, version in data["tools"]]
    lines.append("")
    return "\n".join(lines)


def page_figures(text, source):
    figures = {}
    section = None
    for line in text.splitlines():
        if line.startswith("## "):
            section = line[3:].strip()
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if section not in ("Figures", "Instances") or not line.startswith("|") or cells[0] in ("figure", "cell"):
            continue
        if set(line.replace("|", "").strip()) <= {"-"}:
            continue
        try:
            figures[(section, cells[0])] = float(cells[1])
        except (ValueError, IndexError) as error:
            raise BlockError(f"{source}: cannot read the figure line {line!r}") from error
    if not any(section == "Figures" for section, _ in figures):
        raise BlockError(f"{source} holds no Figures table")
    return figures


def compare(built, committed, committed_name):
    new = page_figures(built, "the rebuilt page")
    old = page_figures(committed, committed_name)
    differences = []
    for key in sorted(set(new) | set(old)):
        section, name = key
        if name in UNCOMPARED:
            continue
        if key not in old:
            differences.append(f"{committed_name}: {section} {name} is {new[key]:g} now and absent from the page")
        elif key not in new:
            differences.append(f"{committed_name}: {section} {name} is on the page ({old[key]:g}) and absent now")
        elif new[key] != old[key]:
            differences.append(f"{committed_name}: {section} {name} is {new[key]:g} now and {old[key]:g} on the page")
    return differences


def main(arguments):
    text = write_page(collect(arguments.work, arguments.signoff, kit=Kit(arguments.pdk_root, arguments.kit)))
    out = Path(arguments.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
    except OSError as error:
        raise BlockError(f"cannot write {out}: {error}") from error
    print(f"block-report: wrote {out}")
    if arguments.compare is None:
        return 0
    differences = compare(text, read_text(arguments.compare, "committed page"), arguments.compare)
    for line in differences:
        print(f"block-report: {line}")
    if differences:
        print(f"block-report: {len(differences)} figure(s) of {arguments.compare} differ from the run; "
              f"run make block-report after checking them")
        return 1
    print(f"block-report: the figures of {arguments.compare} hold")
    return 0
