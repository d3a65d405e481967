import json

import klayout.db as kdb

DEF_TEXT = """VERSION 5.8 ;
DESIGN blockcase ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 4 ;
    - u_div tspc_div2_1 + PLACED ( 0 0 ) N ;
    - u_ff sg13g2_dfrbp_1 + PLACED ( 5280 0 ) N ;
    - FILLER_0_1 sg13g2_fill_1
      + SOURCE DIST + PLACED ( 19200 0 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 19680 0 ) N ;
END COMPONENTS
END DESIGN
"""

FINISH = {
    "finish__design__core__area": 2612.74,
    "finish__design__die__area": 9405.85,
    "finish__design__instance__utilization": 0.286111,
    "finish__design__rows": 6,
    "finish__timing__setup__ws": 0.226694,
    "finish__timing__hold__ws": 0.200659,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_slew": 0,
}
ROUTE = {"detailedroute__route__wirelength": 854, "detailedroute__route__drc_errors": 0}

ROUTED = {
    "checks": {
        "routed": {
            "status": "pass",
            "items": [
                {"name": "uses/tspc_div2_1", "status": "pass", "text": "as now drawn"},
                {"name": "lvs", "status": "pass", "text": "12 devices match"},
                {"name": "drc/KLayout", "status": "pass", "text": "no violation"},
            ],
        }
    }
}


def write_flow(work, finish=FINISH, route=ROUTE, seconds="95\n", definition=DEF_TEXT):
    logs = work / "logs" / "ihp-sg13g2" / "blockcase" / "base"
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(finish))
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "2_1_floorplan.log").write_text("OpenROAD 26Q2 \nread_lef\n")
    (logs / "1_2_yosys.log").write_text("Yosys 0.69+post (git sha1 v0.69)\n")
    (work / "flow_seconds").write_text(seconds)
    (work / "6_final.def").write_text(definition)
    return logs


def block_gds(path, kit, wires):
    """A top cell with one row cell placed at (2, 0) um and top-level Metal2 wires given in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    metal2 = layout.layer(*kit.layer("Metal2"))
    boundary = layout.layer(*kit.layer("prBoundary"))
    metal1 = layout.layer(*kit.layer("Metal1"))

    cells = {}
    for name, width in (("ckgen_1", 4320), ("rzv_div2_1", 5760), ("tspc_dff_1", 5280), ("tspc_div2_1", 5280)):
        cell = layout.create_cell(name)
        cell.shapes(boundary).insert(kdb.Box(0, 0, width, 3780))
        cell.shapes(metal1).insert(kdb.Box(0, -220, width, 220))
        cells[name] = cell

    top = layout.create_cell("blockcase")
    x = 2000
    for cell in cells.values():
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        x += cell.bbox().width() + 1000
    for left, bottom, right, top_edge in wires:
        top.shapes(metal2).insert(kdb.DBox(left, bottom, right, top_edge).to_itype(layout.dbu))
    layout.write(str(path))
    return path
