# Layout generators

Each cell is drawn from source on every build into build/gds/CELL.gds. The row template (height, site, rails, NWell and pSD edges, pin layers, track grid) comes from metalgridcheck/kit.py, the rule values from the kit's DRC rule file, and the device sizes from the cell's hand-written schematic in cells/CELL.cdl. No kit cell is read as a starting layout.

| cell | generator | reason |
|---|---|---|
| tspc_dff_1 | cells/layout/tspc.py (klayout.db) | c4m-flexcell has no TSPC stage, and its cells are not clean in the kit DRC at the kit row height |
| tspc_div2_1 | cells/layout/tspc.py (klayout.db) | as tspc_dff_1 |
| rzv_div2_1 | cells/layout/razavi.py (klayout.db) | c4m-flexcell has no Razavi latch, and its cells are not clean in the kit DRC at the kit row height |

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

In tspc_div2_1 the feedback from n3 to the c0 gate is drawn in Metal1 and GatPoly alone, so the cell leaves Via1 and Metal2 to the router and its LEF holds Metal1 only. The n1 wire passes over c0 and the n2 drain wire of MN2 stands between the n1 and n3 wires, so no Metal1 path joins n3 to c0. The feedback therefore takes the n3 level, and n1 moves up by one gate pad and one poly space to clear it. It runs from a pad on c0 over c1 and c2 to a GatPoly jumper, which passes under the n2 drain wire and ends on the n3 drain wire of MN4. The pad and the jumper widen the span from c0 to c3 by 90 nm, and the cell stays 11 sites (5.28 um) wide.

The column order was kept. Each stage drives the gate of the next from a drain wire that runs from the NMOS to the PMOS row, and each driven gate column is drawn beside the drain wire of another stage (c0 beside n1 through MN1, MN2 beside n2, MN5 one device from n3). With the diffusions shared in this way, one of the three connections crosses a drain wire in any column order, and here it is the n3 feedback.

## Razavi divider

razavi.py draws rzv_div2_1 12 sites (5.76 um) wide. The master latch (M1 to M6) is on the left and the slave (M7 to M12) on the right, drawn alike, with one NMOS and one PMOS strip per latch. The cross-coupled devices share the contacted VSS terminal in the middle of the NMOS strip, and the pull-ups share VDD.

| column | devices | gate |
|---|---|---|
| g0 | M1 | QB |
| g1 | M3, M5 | y1, CK |
| g2 | M4, M6 | x1, CK |
| g3 | M2 | Q |
| g4 | M7 | x1 |
| g5 | M9, M11 | QB, CKB |
| g6 | M10, M12 | Q, CKB |
| g7 | M8 | y1 |

| strip | gates | terminal nets, left to right |
|---|---|---|
| NMOS, master | g0 to g3 | VSS, x1, VSS, y1, VSS |
| NMOS, slave | g4 to g7 | VSS, Q, VSS, QB, VSS |
| PMOS, master | g1, g2 | x1, VDD, y1 |
| PMOS, slave | g5, g6 | Q, VDD, QB |

The drain wires x1, y1, Q and QB rise straight on Metal1 from the NMOS to the PMOS strip. Inside each latch one cross-coupled gate is reached on Metal1 from its drain wire and the other runs on GatPoly under the opposite drain wire. The crossed feedback (Q to M2, QB to M1) and the slave inputs (x1 to M7, y1 to M8) cross in the bay between the latches on GatPoly lines, with short Metal1 stubs from the drain wires. CK and CKB join their pull-up gates on GatPoly above the PMOS strips. The generator takes any sizes for which the cross-coupled width plus the pull-up width leaves room for these crossings in the band (about 1.47 um together), and refuses larger ones.

Because the feedback crosses, y1 and QB are the wires that run the full width of their latch. In a capacitance-only extraction by `signoff extract` (`parasitics = "c"`), the wiring capacitance to all other nets is 1.03 fF on x1 against 1.61 fF on y1, and 1.30 fF on Q against 1.43 fF on QB.

