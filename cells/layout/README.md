# Layout generators

Each cell is drawn from source on every build into build/gds/CELL.gds. The row template (height, site, rails, NWell and pSD edges, pin layers, track grid) comes from metalgridcheck/kit.py, the rule values from the kit's DRC rule file, and the device sizes from the cell's hand-written schematic in cells/CELL.cdl. No kit cell is read as a starting layout.

| cell | generator | reason |
|---|---|---|
| tspc_dff_1 | cells/layout/tspc.py (klayout.db) | c4m-flexcell has no TSPC stage, and its cells are not clean in the kit DRC at the kit row height |
| tspc_div2_1 | cells/layout/tspc.py (klayout.db) | as tspc_dff_1 |

## PDKMaster and c4m-flexcell

PDKMaster 0.12.1 with c4m-flexcell 0.4.7 and c4m-pdk-ihpsg13g2 0.1.3 was given one attempt with its canvas set from the kit facts. It drew inv_x1, nand2_x1 and dff_x1 at 3.78 um, and the kit DRC flagged eleven to twenty rules beyond the density set in each, all at the rail taps but one LU.a marker per cell. Only its own 5.31 um canvas gave a clean inverter, and that height cannot be placed in a kit row. The attempt, its tables and the command that reruns it are in flexcell.md beside this file.

## TSPC cells

tspc.py places the eleven devices of the TSPC core and its output inverter in six gate columns over three NMOS and three PMOS diffusion strips, with well and substrate taps under the rails.

| column | devices | gate |
|---|---|---|
| c0 | MP1, MN1 | D (tspc_div2_1: n3) |
| c1 | MP2, MN3 | CLK |
| c2 | MN2 | n1 |
| c3 | MP3, MN4 | CLK |
| c4 | MP4, MN5 | n2 |
| c5 | MP5, MN6 | n3 |

The internal nets n3, n2 and n1 run on Metal1 at three levels in the band between the rows, and CLK joins c1 and c3 on GatPoly above the n1 gate pad. Every position is derived from a rule value, so the generator refuses a schematic whose devices no longer fit the row, and devices that share an uncontacted diffusion must have one width. D, CLK and Q are drawn so that a Via1 with its Metal1 enclosure lands on a 0.48 um Metal2 track inside each pin.

In tspc_div2_1 the feedback from n3 to the c0 gate crosses the band on a short Metal2 jumper, because the n1 and n2 wires close every Metal1 path between the two. The jumper lies on Metal2 below the CLK pin, so CLK and Q stay reachable from Metal2, and the LEF lists it as an obstruction.
