# flexcell attempt

cells/layout/flexcell_attempt.py draws inv_x1, nand2_x1 and dff_x1 with c4m-flexcell on a canvas set from the kit template, writes one GDS per cell under build/flexcell/ and runs the kit DRC on each. An inv_x1 on the default canvas of c4m-pdk-ihpsg13g2 is drawn as a control, and the kit cell sg13g2_inv_1 is checked with the same command as a reference.

No cell drawn at the kit row height of 3.78 um is clean. The only flexcell cell that the kit DRC passes, apart from the density rules that every lone cell fails, is the control inverter at 5.31 um, which cannot be placed in a kit row.

## Canvases

The row height, site width, rail width and NWell lower edge are read with `Kit().template()` from metalgridcheck/kit.py. flexcell draws each Metal1 rail from the outline inwards with the width that the canvas gives, so a rail centred on the outline cannot be described. The attempt therefore uses two readings of the kit rail. The half reading draws 0.22 um inside the outline, which puts the inner rail edge where the kit cells have it and gives a 0.44 um rail between flipped rows. The full reading draws the whole 0.44 um inside the outline. The minimum device width is not a kit fact. It is 0.42 um, the value of the measurement that the architecture records, and it applies only to the devices that flexcell sizes to minimum (in dff_x1). The inverter and NAND devices are sized by flexcell to fill the row.

| canvas | height (um) | placement grid (um) | rail inside the outline (um) | NWell lower edge (um) | minimum device width (um) |
|---|---|---|---|---|---|
| kit_half_rail | 3.78 | 0.48 | 0.22 | 1.75 | 0.42 |
| kit_full_rail | 3.78 | 0.48 | 0.44 | 1.75 | 0.42 |
| c4m_default | 5.31 | 0.80 | 1.12 | 2.66 | 0.78 |

flexcell accepted both kit canvases and drew all three cells on each without an error. It exports no outline shape, so the script adds the outline on prBoundary (189/4). Pins come out on Metal1.pin (8/2) with labels on Metal1.text (8/25), under flexcell's own pin names (i, i0, i1, clk, nq, q, vdd, vss).

## DRC

Each GDS is checked with the kit's run_drc.py with the options `--path`, `--topcell` and `--run_dir` only, so the default rule set runs (main tables, density and sg13g2_maximal, in one process). run_drc.py reported KLayout 0.30.8 and the rule values of libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json. Rules are counted from the `*_full.lyrdb` that each run writes, and a run whose report is missing or unreadable, or whose exit code disagrees with its markers, stops the script.

The kit's own sg13g2_inv_1 fails nine density rules under this command (AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c), because the global density of a lone cell is below the minimum that these rules set. These rules are listed apart, and the rules beyond them are the result of each cell. A marker counts as in a rail band when it lies within 0.9 um of the bottom or top outline edge. The NWell tie column states whether the cell contains Activ inside NWell that pSD does not cover.

### inv_x1

| canvas | width (um) | rules flagged | rules beyond the density set (markers) | outside the rail bands | NWell tie |
|---|---|---|---|---|---|
| kit_half_rail | 1.44 | 22 | 13: Cnt.b (1), Cnt.f (2), Cnt.g1 (1), Cnt.g2 (1), CntB.a (4), CntB.a1 (2), CntB.b2 (2), CntB.d (4), CntB.h1 (4), CntB.j (2), LU.a (1), M1.b (4), M1.c1 (2) | LU.a (1) | no |
| kit_full_rail | 1.44 | 20 | 11: Cnt.f (2), CntB.a (4), CntB.a1 (2), CntB.b2 (2), CntB.d (4), CntB.h1 (2), CntB.j (2), Gat.c (2), LU.a (1), M1.c1 (2), pSD.i (1) | LU.a (1) | no |
| c4m_default | 1.60 | 8 | none | none | yes |

### nand2_x1

| canvas | width (um) | rules flagged | rules beyond the density set (markers) | outside the rail bands | NWell tie |
|---|---|---|---|---|---|
| kit_half_rail | 1.92 | 21 | 13: Cnt.b (1), Cnt.d (2), Cnt.g1 (1), Cnt.g2 (1), Cnt.j (4), CntB.a (4), CntB.a1 (3), CntB.b2 (8), CntB.f (2), CntB.h1 (4), LU.a (1), M1.b (5), M1.c1 (3) | LU.a (1) | no |
| kit_full_rail | 1.92 | 19 | 11: Cnt.d (2), Cnt.j (4), CntB.a (4), CntB.a1 (3), CntB.b2 (8), CntB.f (2), CntB.h1 (3), Gat.c (4), LU.a (1), M1.c1 (3), pSD.i (2) | LU.a (1) | no |

### dff_x1

| canvas | width (um) | rules flagged | rules beyond the density set (markers) | outside the rail bands | NWell tie |
|---|---|---|---|---|---|
| kit_half_rail | 7.68 | 27 | 20: Cnt.b (11), Cnt.d (8), Cnt.f (4), Cnt.g1 (1), Cnt.g2 (1), Cnt.j (20), CntB.a (14), CntB.a1 (16), CntB.b (8), CntB.b2 (44), CntB.d (8), CntB.f (12), CntB.h1 (19), CntB.j (4), Gat.d (16), LU.a (4), M1.b (6), M1.c1 (16), pSD.c1 (6), pSD.i (22) | LU.a (1) | no |
| kit_full_rail | 7.68 | 27 | 20: Cnt.b (4), Cnt.d (8), Cnt.f (12), Cnt.g1 (7), Cnt.g2 (6), Cnt.j (22), CntB.a (4), CntB.a1 (6), CntB.b2 (22), CntB.d (4), CntB.f (4), CntB.h1 (6), CntB.j (2), Gat.c (24), Gat.d (17), LU.a (2), M1.b (16), M1.c1 (6), M1.e (2), pSD.i (12) | LU.a (1) | no |

### Reference

| cell | width (um) | rules flagged | rules beyond the density set | NWell tie |
|---|---|---|---|---|
| sg13g2_inv_1 (kit) | 1.44 | 9 | none | yes |

The kit_full_rail inv_x1 result flags the same eleven rules as the measurement recorded in the architecture before planning.

## Findings

Every marker beyond the density set lies in a rail band, except one LU.a marker per cell that covers the P+ Activ above the NWell edge. flexcell draws a tap strip along each outline edge in ActiveColumnsCellFrame, the base of the logic cell classes. At 3.78 um the transistor rows reach these strips, so the tap contacts merge with the source contacts into bar-shaped Cont (the CntB rules), the gate poly runs into the tap Activ (Cnt.j, CntB.j, Gat.c), and the pSD of the PMOS row covers the NWell tap. No N+ tie is then left in the NWell, which LU.a reports. The 5.31 um control keeps the strips apart from the transistors and is clean beyond the density set.

A TSPC stage would still need its own generator for three reasons. c4m-flexcell 0.4.7 has no class for a TSPC or Razavi stage, and a new one would have to be written against the internal ActiveColumnsCell API. Such a class would inherit the rail taps that fail at the kit height, as the three classes tried here do. The canvas that is clean is 5.31 um tall on a 0.80 um grid and cannot join the kit rows. A cell of this kind is therefore drawn with klayout.db code in cells/layout/.

## Packages and commands

The attempt runs in its own virtual environment, outside the repository and outside the project dependencies. The installed versions were pdkmaster 0.12.1, pdkmaster-io-klayout 0.1.8, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3 and klayout 0.30.12 (Python 3.11.7). The environment is made with these commands.

```
python3 -m venv /tmp/flexcell-venv
/tmp/flexcell-venv/bin/pip install pdkmaster c4m-flexcell c4m-pdk-ihpsg13g2
```

The figures above come from this command, run from the repository root with `PDK_ROOT` and `PYTHON_EXE` set. It writes the GDS, one DRC run folder per cell (build/flexcell/drc_CANVAS_CELL) and build/flexcell/summary.txt, and takes about 2 minutes with two DRC runs at a time.

```
PYTHONPATH=. /tmp/flexcell-venv/bin/python cells/layout/flexcell_attempt.py
```

Each DRC run is equivalent to this command for one cell.

```
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/flexcell/kit_half_rail/inv_x1.gds --topcell=inv_x1 --run_dir=build/flexcell/drc_kit_half_rail_inv_x1
```
