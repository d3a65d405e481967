# metalgridcheck

metalgridcheck is a Python 3.11 package of extra KLayout decks for IHP SG13G2 row cells, and a small library of clock-divider cells that proves them. The cells are drawn by klayout.db code from the kit's row template and from hand-written schematics, and are judged by the project's sign-off command.

## Cells

| cell | function | devices | size (um) | area (um2) | datasheet |
|---|---|---|---|---|---|
| ckgen_1 | complementary clock generator (CK in, CKP and CKN out) | 9 | 4.32 by 3.78 | 16.33 | [doc/datasheets/ckgen_1.md](doc/datasheets/ckgen_1.md) |
| rzv_div2_1 | Razavi divide-by-2 on a complementary clock (CK and CKB in, Q and QB out) | 12 | 5.76 by 3.78 | 21.77 | [doc/datasheets/rzv_div2_1.md](doc/datasheets/rzv_div2_1.md) |
| tspc_dff_1 | positive-edge TSPC flip-flop (D, CLK, Q) | 9 + 2 | 5.28 by 3.78 | 19.96 | [doc/datasheets/tspc_dff_1.md](doc/datasheets/tspc_dff_1.md) |
| tspc_div2_1 | TSPC divide-by-2 (CLK, Q) | 9 + 2 | 5.28 by 3.78 | 19.96 | [doc/datasheets/tspc_div2_1.md](doc/datasheets/tspc_div2_1.md) |

The specification compares each divider with sg13g2_dfrbp_1 wired as a toggle (Q_N to D, RESET_B high), on the extraction of the kit's own layout and driven and loaded as the dividers are. The table gives each figure over the reference's, at typ_1p20V_25C and slow_1p08V_125C. rzv_div2_1 cannot run from one clock, so it is compared together with the ckgen_1 that drives it. tspc_dff_1 is compared as a toggle through one sg13g2_inv_1 on a supply of its own.

| cell | fmax over the reference | power at 1 GHz over the reference | area over the reference |
|---|---|---|---|
| tspc_div2_1 | 1.59, 1.50 | 0.202, 0.203 | 0.379 |
| tspc_dff_1 (toggle) | not measured | 0.213, 0.213 | 0.379 |
| rzv_div2_1 with ckgen_1 | 1.03, 1.04 | 1.96, 1.46 | 0.724 |

The reference reaches 3.24 GHz at typ_1p20V_25C and 1.95 GHz at slow_1p08V_125C, and draws 58.65 uW and 47.20 uW at 1 GHz. Every cell meets the area goal of the specification. tspc_div2_1 misses its fmax stretch goal of 5 GHz at slow_1p08V_125C (2.92 GHz). rzv_div2_1 misses its fmax stretch goal of 5 GHz at both corners (3.33 GHz and 2.03 GHz). rzv_div2_1 with ckgen_1 draws more power than the reference at both corners (1.96 and 1.46 times), mostly the static current of its storing latch. The figures come from the datasheets, which `make datasheets` (char/datasheet.py) writes from the committed Liberty and LEF and from build/signoff/dividers/spec/values.csv of the signoff run named on each page. After signoff, `make test` writes the pages again into build/datasheets and fails when a figure differs from a committed page by more than 1 % and 0.5 ps, naming the page and the figure.

The areas are the figures CELL.area_um2 that `signoff run signoff/dividers.toml` (run by `make test`) reports from the layouts. Each cell is below the 52.62 um2 of sg13g2_dfrbp_1, and so are rzv_div2_1 and ckgen_1 together (38.10 um2, the goal rzv_div2_1_with_ckgen_um2). The schematics are in cells/, the layout generators in cells/layout/ (see its README), and the committed LEF abstracts in lef/. char/lef.py writes each LEF from the built layout. Like the kit's LEF, it gives each input the gate area that the pin reaches (ANTENNAGATEAREA, with ANTENNAMODEL OXIDE1) and each output the source and drain diffusion that it reaches (ANTENNADIFFAREA), and an output that also drives a gate gets both. Both are extracted from the layout with klayout.db, as Activ under GatPoly and as Activ outside it, and this rule reproduces all 284 Metal1 antenna figures of the kit's sg13g2_stdcell LEF. tests/test_lef.py writes 82 of the 84 kit cells through the writer and compares each of their figures, and lists the other two as known misses (sg13g2_antennanp, whose input reaches no gate, and sg13g2_sdfbbp_1, whose D pin is drawn on Metal2).

ckgen_1 buffers CK through two inverters into ckbuf. CKN is ckbuf inverted, and CKP is ckbuf through a pass gate whose gates are tied on, with an NMOS gate load on CKP, so that the two phases cross together. rzv_div2_1 holds two Razavi latches, each of two NMOS input devices, a cross-coupled NMOS pair and two PMOS pull-ups on one clock phase, with no stacked or pass devices. A latch stores while its pull-ups are on and can only pull an output low while they are off, so each of Q and QB is high for one CK phase in four. While a latch stores, its pull-up fights the cross-coupled device that holds the other output low, which draws a static current and lifts that low level. The cross-coupled devices are 2.8 times as wide as the pull-ups, chosen by the schematic study in doc/razavi_study.md. signoff/dividers.toml states the levels of Q and QB (at most 7 % of the supply low, at least 90 % high), the clock pair (CK opposite CKB) and the state at power-up. Q and QB are the storage nodes of the slave latch, pulled up by its 0.3 um PMOS alone, so their max_capacitance is 4 fF at both corners: with 4 fF added to the sg13g2_inv_1 that each output drives in its bench, on either output or both, rzv_div2_1 still divides by two with those levels at 1 GHz (rows rzv_div2_1_load_ratio, _high and _low, under Figures). A larger load needs a buffer.

## Figures

signoff runs the benches in benches/ on the netlists that it extracts from the layouts, at both corners of the specification. Every cell is extracted with wire resistance and capacitance (`parasitics = "rc"` in the [library] table of signoff/dividers.toml), because the dividers are sold on their speed at 3 to 6 GHz. The figures below are from `signoff run signoff/dividers.toml` as `make signoff` ran it on commit 3d97a26 (build/signoff/dividers/spec/values.csv and the benches' logs), on that RC extraction. Each output drives one sg13g2_inv_1, and the clock comes from an ideal source with 50 ps edges, unless the row or the text under the table says otherwise. The cells are specified and characterised at typ_1p20V_25C and slow_1p08V_125C only.

| figure | bench | limit | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|---|
| input over output frequency at 1 GHz | div_tspc_div2_1 | 1.998 to 2.002 | 2.000 | 2.000 |
| Q high and low levels at 1 GHz, share of the supply | div_tspc_div2_1 | at least 0.9, at most 0.1 | 1.000, 0.000 | 1.000, 0.000 |
| fmax (GHz) | fmax_tspc_div2_1 | at least 1.5 (stretch 5.0) | 5.15 | 2.92 |
| longest held clock phase, CLK held high, low, and low at 0.07 of the supply (ns), from the make test run named on doc/datasheets/tspc_div2_1.md | hold_tspc_div2_1 | at least 20 (stretch 1000) | 96 500 | 14 600 |
| largest CLK slew, 20 to 80 % (ns) | slew_tspc_div2_1 | at least 0.5 | 2.52 | 5.14 |
| highest Q with D held low, share of the supply, CLK slews of 10 ps and 0.5 ns, Q unloaded | glitch_tspc_dff_1 | at most 0.1 (the project's row) | 0.017 | 0.016 |
| input over output frequency at 1 GHz, driven by ckgen_1 | div_rzv_div2_1 | 1.998 to 2.002 | 2.000 | 2.000 |
| Q and QB high and low levels at the end of each slave storing phase at 1 GHz, share of the supply | div_rzv_div2_1 | at least 0.8, at most 0.2 | 1.000, 0.047 | 0.993, 0.046 |
| input over output frequency and Q and QB high and low levels at 1 GHz with 4 fF (the max_capacitance) added on Q, QB or both, the worst of the three, from the make test run named on doc/datasheets/rzv_div2_1.md | load_rzv_div2_1 | 1.998 to 2.002, at least 0.9, at most 0.07 (the project's rows) | 2.000, 0.994, 0.049 | 2.000, 0.907, 0.065 |
| supply power of rzv_div2_1 at 1 GHz (uW) | div_rzv_div2_1 | none | 90.1 | 48.9 |
| fmax of rzv_div2_1 driven by ckgen_1 (GHz), from the make test run named on doc/datasheets/rzv_div2_1.md | fmax_rzv_div2_1 | at least 1.5 (stretch 5.0) | 3.33 | 2.03 |
| Q and QB high and low levels at fmax, at the end of each slave storing phase, share of the supply | fmax_rzv_div2_1 | at least 0.65, at most 0.35 | 0.696, 0.209 | 0.721, 0.217 |
| longest held CK phase of rzv_div2_1 driven by ckgen_1 (ns), a bound at the top trial of the search, from the make test run named on doc/datasheets/rzv_div2_1.md | hold_rzv_div2_1 | at least 20 | 956 000 | 956 000 |
| CKP and CKN crossing skew, worse of the two CK edges (ps) | skew_ckgen_1 | at most 30 (stretch 10) | 2.9 | 6.4 |
| input over tspc_div2_1 output frequency, ckgen_1, rzv_div2_1 and tspc_div2_1 in series at 1 GHz | chain_rzv_tspc | 3.996 to 4.004 | 4.000 | 4.000 |

At the typical Liberty's CLK max_transition (2.21 ns) the row tspc_dff_1_q_low_glitch fails at typ_1p20V_25C: `signoff sim signoff/dividers.toml glitch_tspc_dff_1 --corner typ_1p20V_25C --at tr_slow=3.687n --at per=20n` gives 0.25, and the same command at slow_1p08V_125C with tr_slow at 3.687n and 4.179n (2.21 ns and 2.51 ns) gives 0.017. The fmax benches use edges of 50 ps or a tenth of the period, the shorter, and the div bench of tspc_dff_1 loads Q with the sg13g2_inv_1 back to D and one more.

fmax_rzv_div2_1 drives rzv_div2_1 from ckgen_1 as div_rzv_div2_1 does and bisects the input frequency as fmax_tspc_div2_1 does (0.5 to 16 GHz in 10 steps, the lower end first). A trial divides when Q and QB, read at the end of each slave storing phase, alternate with one above and one below mid-supply, each rises once in two input cycles, and the levels lie inside the at-speed band of the specification (high at least 0.65, low at most 0.35 of the supply, the low as a distance from VSS). The stated levels (0.07 and 0.9) stay judged at 1 GHz by div_rzv_div2_1, which prints no ratio, levels or power when a phase is wrong (design review T1). Above fmax the outputs stop alternating before a level leaves the band. fmax is with one sg13g2_inv_1 on each output. With tspc_div2_1 clocked from Q, as in divider_block, the chain is specified at 1 GHz only, and no bench finds its top frequency.

The reference benches div_ref_dfrbp and fmax_ref_dfrbp run sg13g2_dfrbp_1 as a toggle, and div_tspc_dff_1 runs tspc_dff_1 as a toggle through one sg13g2_inv_1 on a supply of its own. Each div bench prints power_uw and energy_fj, the power and the energy per input cycle of the cell's own supply over eight whole output cycles after settling, and prints neither when the cell has not divided. div_rzv_div2_1 also prints those of ckgen_1 (ckgen_power_uw and ckgen_energy_fj). The project's rows in signoff/benches.toml record these figures as stretch rows with no bound, so that they reach values.csv, where the datasheets read them. signoff measures no binding row on a bench that holds kit cells alone, so the locked rows ref_dfrbp_ratio and ref_dfrbp_fmax stay as 'tool:' rows in signoff/pending. The stretch rows ref_dfrbp_ratio_record and ref_dfrbp_fmax_record record the same figures with the same bounds, and char.datasheet fails `make test` when one of them is missed. The supply power of tspc_div2_1 is compared with a hand calculation (switched capacitance of the extracted netlist, the supply squared and the toggle rate of each net) in doc/confirm.md.

Both hold benches hold one clock phase for a trial time and bisect it on a log scale from 10 ns to 1 ms in 8 steps. hold_tspc_div2_1 holds CLK high, low, and low at 0.07 of the supply, the highest low that the levels setting states for rzv_div2_1, which clocks tspc_div2_1 in the chain, and prints the shortest of the three phases. With the raised low, n3 leaks through the clocked NMOS while CLK is held low, and the held phase at typ_1p20V_25C falls from 115 000 ns to 96 500 ns. At slow_1p08V_125C it stays at 14 600 ns. hold_rzv_div2_1 holds CK high and low after lead-ins that leave rzv_div2_1 in each state and judges Q and QB against the stated levels (0.8 and 0.2 of the supply), read at the end of each slave storing phase as in div_rzv_div2_1. rzv_div2_1 divides after every trial, because its latches store with the cross-coupled NMOS against a pull-up and not as charge, so the bench returns its top trial, 956 024 ns, at both corners. That figure is a bound and not a limit.

The step ceilings of the hold benches and the step ceiling and lead-in cycles of slew_tspc_div2_1 come from the step study in doc/hold_step_study.md, which runs each bench through `signoff sim` at a ladder of settings on the same RC extraction at both corners. hold_tspc_div2_1 integrates with Gear (`.option method=gear`). A first run of the study on that deck with the trapezoidal rule, the ngspice default, found at typ_1p20V_25C a held phase of 96 466 ns at a 1 ns ceiling, 92 224 ns at 10 ns, 70 414 ns at 50 ns and 67 317 ns from 100 ns to 2 us, while slow_1p08V_125C gave 14 590 ns at every ceiling. Single runs of one raised-low circuit held for 100 us at 200 ns steps showed the trapezoidal rule ringing by up to 9 mV on n1 and n2 and n3 leaking faster than at 1 ns steps, and with Gear at 200 ns steps n3 stayed within 3 mV of the trapezoidal run at 1 ns. That first run and the single runs are not kept. With Gear, every ceiling up to 2 us gives a held phase within one bisection step of the 1 ns one at both corners, and the deck runs at 1 us. hold_rzv_div2_1 returns its top trial at every ceiling from 1 ns to 2 us at both corners. Its 1 ns runs took 9366 s and 9401 s and its 1 us runs 43 s and 38 s in the study, so that deck also runs at 1 us. For slew_tspc_div2_1 no setting other than the deck's (20 ps and three lead-in cycles) keeps clk_slew_ns within one bisection step at both corners. A 50 ps ceiling moves it by two steps at typ_1p20V_25C, and one or two lead-in cycles move it by one step at slow_1p08V_125C, so the bench runs as before.

The searched figures of tspc_div2_1 (fmax, held phase and CLK slew) are confirmed by a second simulation on each side of the figure, with a 1 ns step cap in the held phase and the three held levels of the hold bench. fmax_ghz and phase_ns of rzv_div2_1 are confirmed at slow_1p08V_125C by runs of their own, division inside the at-speed band at fmax and a miss one bisection step above it, and division after the held phase and after 1 ms, the end of the search range, which confirms the bound and no limit (doc/confirm.md, made by `python3 benches/confirm.py` from the figures of the `make test` run with signoff inputs 5e8c6b9e68e5, whose spec figures agree within the 1 % of the datasheet compare with those of the later run named on the datasheets (b097d7025393), and its section on the capacitance of the dynamic nodes by `python3 benches/confirm.py --pex-only` from that later run). The schematic studies that chose the device sizes are in doc/tspc_study.md and doc/razavi_study.md. The power of rzv_div2_1 is mostly the static current of the storing latch (63.9 uA at tt and 35.5 uA at ss in the Razavi study).

A search bench prints no figure when its first trial does not divide, and signoff then fails the row. The hold benches also print none when a trial cannot be read, that is when a sample time lies outside the run or when two lead-ins of one held level leave the cell in the same state, and hold_rzv_div2_1 also prints none when no single CKN edge ends a slave storing phase at a reading. In the same way the second simulation confirms no figure for which a run decides nothing. tests/test_bench_stops.py provokes the unread trials and the undecided runs with patched copies of the hold bench and of benches/confirm.py (tests/cases/bench_bugs/) and runs them in ngspice on the schematics.

## Timing views

lib/dividers_typ_1p20V_25C.lib and lib/dividers_slow_1p08V_125C.lib hold the four cells at the two corners of the specification, and verilog/CELL.v holds a functional model of each cell. Both are written by `python -m char.characterise`, which `make lib` runs into build/lib and build/verilog, and `make views` copies them over the committed files. signoff's rebuilt check holds the committed files equal to the rebuilt ones, and its liberty, arcs and logic checks read the committed Liberty (the `lib` key of each [[corner]] in signoff/dividers.toml) and models (`verilog` in [library]). Each model changes an output once at a clock edge, also in zero-delay simulation: tests/test_block_logic.py runs block/divider_block.v with the committed models in Icarus Verilog with and without -gspecify, and requires div4 at the clock over four and the counter to count.

The characteriser simulates the RC netlists that `signoff extract` writes (build/extracted/CELL.spice), which are the netlists that signoff's own checks simulate. It runs one ngspice process for each slew row of a cell's tables, which covers every arc, energy and input charge of that row, one for the leakage states of a cell, and one for each round of a search, each with one thread and in a folder of its own under build/char, in a pool of one worker per core. Constraints and clock-slew limits are found by bisection with a fixed number of rounds. Every edge of a table's trial, those of the lead-in too, has the slew of the table point, so that each measured edge follows edges of its own slew. Units, thresholds (50 % delay, 20 to 80 % slew) and the table layout follow sg13g2_stdcell. The header of each Liberty file states the driver waveform, the loads and each method, and names its inputs by hash. max_capacitance is the largest load of the table axis at which no output transition exceeds default_max_transition, and never more than a cell's function load in char/cells.py. Only rzv_div2_1 has one, 4 fF, the load of its rows rzv_div2_1_load_*, so its tables run past its max_capacitance to 100 fF as the others do, and signoff's liberty check notes that.

| cell | arcs | constraints | leakage states |
|---|---|---|---|
| ckgen_1 | CK to CKP (positive unate) and CK to CKN (negative unate), with both outputs loaded alike | none | 2 |
| rzv_div2_1 | CK and CKB to Q and QB, combinational, because each output rises on a rising CK and falls on the falling CK that follows, in alternate cycles (Q = CK & IQN, QB = CK & IQ, with IQ toggled by each rising CK) | none | 3 |
| tspc_dff_1 | CLK to Q, rising edge | setup and hold of D, minimum pulse width of CLK high and low | 8 |
| tspc_div2_1 | CLK to Q, rising edge (IQ toggles) | minimum pulse width of CLK high and low | 4 |

tspc_div2_1 has no reset, so its power-up state is set in signoff/dividers.toml with `start` (n3 high and Q low, which Liberty takes as IQ = 0 and the model as its initial value).

The cells are specified and characterised at typ_1p20V_25C and slow_1p08V_125C only. At fast corners, which the specification does not hold, tspc_div2_1, tspc_dff_1 and rzv_div2_1 fail at clock slews below the typical Liberty's max_transition (seen in runs outside the project's benches, which hold no fast corner).

The slew axis of a clock pin, and its max_transition, end at the cell's clock-slew limit divided by 1.5, or at the 2.5074 ns of the kit's axis where that is lower. The characteriser measures the limit for each sequential cell at both corners, as the largest CLK slew at which the cell still divides (or, for tspc_dff_1, still follows a data pattern that holds each level for two cycles) with no output crossing half the supply where it should not. The figures below are from the characterisation that wrote the committed Liberty, whose headers name its netlists by hash.

| cell | clock-slew limit, typ_1p20V_25C (ns) | slow_1p08V_125C (ns) | clock max_transition, typ and slow (ns) |
|---|---|---|---|
| rzv_div2_1 | 4.94 | 10.3 | 2.51, 2.51 |
| tspc_dff_1 | 3.32 | 6.90 | 2.21, 2.51 |
| tspc_div2_1 | 2.58 | 5.24 | 1.72, 2.51 |

For tspc_div2_1 the slew bench gives 2.52 ns and 5.14 ns on the same netlists with a 100 ns clock period, where the characteriser takes a period of four ramps and 4 ns (at least 10 ns).

Leakage is the supply power of a state set by an edge in a transient and averaged over the second half of a hold, and never an operating point (design review R9). The hold is 10 us at 25 C, because the charge that an edge couples onto a floating node takes microseconds to leak back there, and 1 us at 125 C, because tspc_dff_1 loses Q about 3.5 us into a hold with CLK high, D low and Q high at slow_1p08V_125C. The characteriser stops when an output changes during a hold. signoff's arcs check takes leakage from a DC operating point, which moves the floating nodes of the TSPC cells to levels that the hold does not reach, so its leakage items of tspc_div2_1 at both corners and of tspc_dff_1 at slow_1p08V_125C stand as 'tool:' rows in signoff/pending. The static current of a storing Razavi latch is in the leakage of rzv_div2_1 (76.3 uW at typ_1p20V_25C and 38.1 uW at slow_1p08V_125C), so its switching energy is the small rest (design review R8).

`make confirm-lib` compares one point of each kind of figure that signoff's arcs check does not simulate again (energy, leakage, setup, hold and pulse width, the clock-slew limit, max_capacitance and the Verilog specify entries) with a second simulation of its own decks, and `make test` fails when one differs. It also runs every cell with each clock edge at the last slew of its tables and 1 fF on each output, and compares the slowest delay and transition of each output edge with the Liberty there, within 5 % or 2 ps. `make char-bench` runs the whole characterisation in a folder of its own and prints its time and number of ngspice processes.

## Routed block

block/ holds divider_block, a small design that OpenROAD-flow-scripts places and routes on its ihp-sg13g2 platform, so that the cells are judged where a router meets them. The clock input drives ckgen_1, whose phases drive rzv_div2_1. Its output clocks tspc_div2_1, whose output clocks tspc_dff_1 and an 8-bit counter that Yosys builds from sg13g2_dfrbp_1 and kit logic. The divider cells are instantiated by name in block/divider_block.v and kept through synthesis, and the counter, the sampled bit, QB of rzv_div2_1 and the divide-by-4 clock leave through pins. constraint.sdc clocks the input at 1 GHz and declares the two divided clocks as generated clocks.

| file | holds |
|---|---|
| config.mk | the design's flow settings: 240 sites by 6 rows, a place density of 0.60, OR_SEED 1, and sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 kept out so that the counter uses sg13g2_dfrbp_1 |
| make_tracks.tcl | the platform's tracks with Metal2 at 0.48 um in x and offset 0, the pitch of the technology LEF to which the cells' pins are drawn |
| place_dividers.tcl | run by the floorplan step as FOOTPRINT_TCL: rzv_div2_1 and tspc_div2_1 placed FIRM side by side in one row, so that the clock net from rzv_div2_1 Q to tspc_div2_1 CLK (2.76 fF of pin) stays within the 4 fF max_capacitance of Q; config.mk sets LOAD_ADDITIONAL_FILES to 0, because the platform otherwise adds its IO cells whenever FOOTPRINT_TCL is set |
| pdn.tcl | the platform's supply grid without its TopMetal2 straps, which the grid generator refuses for a core 22.68 um tall (PDN-0185), so that TopMetal2 is carried by the ring alone |

The platform reads Liberty only from its corner lists, so the cells' typical Liberty enters through ADDITIONAL_TYP_LIBS and never ADDITIONAL_LIBS (design review R1). The LEF, GDS and Liberty are the ones built earlier in the same `make` run (build/lef, build/gds and build/lib). tests/test_block.py holds `make print-LIB_FILES` to list the cells' typical Liberty, and the Metal2 tracks to the pin grid of the technology LEF.

`make block` empties build/block and runs the flow there, and `make test` and `make signoff` run it before signoff. signoff's routed check reads build/block/6_final.odb and 6_final.gds (the [routed] table of signoff/dividers.toml) and runs the kit's DRC and LVS on the block. The flow's own `make lvs` fails as installed and is not used. doc/block.md gives the block's figures (instances of each cell, core area, utilisation, routed wire length, the router's DRC count, slack, the pins over their max_capacitance or max_transition, the Metal2 of the row cells and the flow time) and names the run that made them. `make block-report` writes it after signoff, and `make test` writes it again into build/block/block.md and fails when a figure other than the flow time differs from the committed page.

## Decks

| deck | command | input | findings |
|---|---|---|---|
| template | `metalgridcheck template` | cell GDS | boundary, rails, pins on tracks, NWell and pSD edges at the sides |
| connectivity | `metalgridcheck connectivity` | cell GDS, schematic, cells/intent.toml | undriven gates, single-terminal nets, tap reach, dynamic nodes with their capacitance from klayout-pex |
| area | `metalgridcheck area` | LEF sizes, schematics | each cell's area, transistor count and gate area beside sg13g2_dfrbp_1 (doc/area.md) |
| every deck on one cell | `metalgridcheck check` | cell GDS, schematic | the template and connectivity findings, the worst exit code |
| LEF pins against the GDS | signoff's lef check | LEF and GDS | each pin on its own net's metal; not repeated by the package |

The template deck checks that a cell fits the rows of sg13g2_stdcell. It reads the cell's GDS and compares it with the template facts that metalgridcheck/kit.py reads from the installed kit, never with typed-in values.

    metalgridcheck template build/gds/tspc_div2_1.gds [--cell NAME] [--out build/template]

| rule | judges |
|---|---|
| boundary_height | prBoundary height equal to the kit's row height |
| boundary_sites | prBoundary width a whole number of the kit's sites |
| rail_continuity, rail_width, rail_position | each Metal1 rail unbroken across the cell, as wide as the kit's and centred on the boundary |
| pin_label | each Metal1.pin shape carries one label name, and each Metal1.text label lies on a pin shape |
| pin_layer | no pin shape or label on any other pin, text or label layer of the kit's layer table |
| pin_track | a Via1 with its Metal1 enclosure (V1.c on every side, V1.c1 on one opposite pair) lands inside each signal pin on a vertical Metal2 track of the technology LEF |
| nwell_side | the NWell lower edge at the left and right sides equal to the kit's side value |
| psd_side | the pSD edges at the left and right sides equal to the kit's side values |

NWell and pSD edges inside the cell that differ from the sides are reported as notes and are not judged. The deck writes CELL.lyrdb, which KLayout's marker browser opens with one category per rule, and CELL.json, and prints one line per finding. It exits with 0 when every rule holds, 1 when a rule fails, and 2 when an input is missing (the GDS, the cell, a layer that it reads, the boundary, a rail, or any pin label). `make template` runs it on every built cell, and `make test` stops when it fails. `make kit-scan` runs it over every cell of sg13g2_stdcell, times it beside the kit's DRC on the same GDS, and writes doc/kit_scan.md.

The connectivity deck judges the netlist that klayout.db extracts from a cell's layout, so it finds faults that LVS passes whenever the schematic carries the same mistake.

    metalgridcheck connectivity build/gds/tspc_div2_1.gds [--cell NAME] [--schematic cells/tspc_div2_1.cdl]
        [--intent cells/intent.toml] [--no-capacitance] [--out build/connectivity]

The extraction follows the device recognition of the kit's LVS deck for the devices that row cells use (sg13_lv_nmos and sg13_lv_pmos), with the layer numbers of the kit's layer table. Diffusion outside pSD is n-type, a gate is GatPoly over Activ, and an ntap or ptap is diffusion of the other type in its well, outside the kit's diode marker. A source or drain that abuts a tap is joined to it, as the kit's deck joins them. Labels on Metal1.text and Metal2.text name nets, and a labelled net is a port. Internal nets carry no label, so with `--schematic` the deck matches the layout against the schematic (klayout.db LayoutVsSchematic comparison) and names each matched net by its schematic name (n1, n2, n3). A mismatch is printed as a note and the rules still judge the layout's own netlist, because LVS is signoff's.

| rule | judges |
|---|---|
| undriven_gate | a net that reaches a MOS gate also reaches a source, a drain or a port |
| single_terminal | a net with no port reaches two terminals or more (gate, source, drain, tap or diode), and each labelled signal port reaches one at least; VDD and VSS are not judged by the port part, so a filler cell is clean |
| tap_reach | each NWell region that holds a PMOS has an ntap on VDD, and the substrate under each NMOS a ptap on VSS, within LU.a and LU.b of the kit's rule values (20 um), measured inside the well |
| dynamic_node | each net that holds its level as charge at some input vector is stated in the cell's intent, and each stated net is found |

The reach is measured as the kit's maximal DRC deck grows a tie for LU.a: the taps are grown inside their well in steps of 0.1 um until the rule value, and any part of a device's diffusion that the grown taps do not cover is a finding. Along an L-shaped well the reach therefore follows the well and not a straight line. The dynamic_node rule is a switch-level evaluation of the extracted netlist. A device conducts when its gate is at the level that turns it on. For each input vector (the inputs are the schematic's `*.PININFO` I pins, with a complementary pair of the intent taken as one signal) and each internal state consistent with it, a net is dynamic when the devices that conduct join it to neither rail and it drives a gate or a port. A net held at both clock levels by clocked feedback is static, so the kit's latches and flip-flops pass. A net that conducting devices join to both rails, as in the store phase of the Razavi latch where a pull-up fights the cross-coupled NMOS, takes the level of the stronger side by W over L (series devices added as resistances) and is listed as ratioed, for the ratioed-path deck of the next release. Nets inside a series stack that drive no gate are listed apart and are not judged. cells/intent.toml states for each cell its clocks, its complementary pairs and the nets that are dynamic on purpose, and the deck reads it with `--intent`. A dynamic node that the intent does not state is a finding, and so is a stated node that the deck does not find. A kit cell has no intent, so its dynamic nodes are notes.

| cell | stated dynamic nodes | ratioed nets |
|---|---|---|
| tspc_dff_1, tspc_div2_1 | n1, n2, n3 | none |
| rzv_div2_1 | x1, y1 (CK high), Q, QB (CK low) | the same nets in the other phase |
| ckgen_1 | none | none |

Each dynamic node gets its total capacitance, to ground and to every other net, from klayout-pex 0.6.12 with its 2.5D engine (`kpex extract --2.5D`), which the deck runs as a command from its own environment in build/kpex. klayout-pex installs on Python 3.12 only, so `make venv` creates that environment with `PYENV_VERSION=3.12.1 python3.12 -m venv`. klayout-pex names internal nets by layout ($2, $3), so each of its nets is tied to the deck's net by the schematic name from klayout-pex's own LVS database and checked against a point on the net's shapes. A dynamic node with no value from klayout-pex, a klayout-pex run that fails, or a line of its output that cannot be read stops the deck with exit code 2, as does a cell with dynamic nodes and no schematic. `--no-capacitance` reports the nodes without klayout-pex. The capacitance is printed on the node's line and written to the JSON summary, and the datasheets of the central cells list each node with it. doc/confirm.md compares it for n1, n2 and n3 of tspc_div2_1 with the same nets of the netlist that `signoff extract` writes.

The deck exits and writes its files as the template deck does. `make test` runs it on the four central cells with their schematics and cells/intent.toml before signoff, and `make kit-scan` runs it over every cell of sg13g2_stdcell with the kit's CDL and lists the dynamic nodes of the kit cells. A schematic that klayout-pex cannot match to the layout also stops the deck when a cell has dynamic nodes, because their nets cannot be tied.

The area report sets each cell beside sg13g2_dfrbp_1 wired as a toggle, the nearest kit cell, and writes doc/area.md.

    metalgridcheck area lef/ckgen_1.lef lef/rzv_div2_1.lef lef/tspc_dff_1.lef lef/tspc_div2_1.lef [--reference sg13g2_dfrbp_1]

It reads each cell's size from its LEF and the reference's from the kit's sg13g2_stdcell LEF, and gives the sites, the area, the share of the reference and whether the cell has less area than the reference (the goal), with rzv_div2_1 and ckgen_1 also as one pair. It also gives each schematic's transistor count and active gate area (W times L summed) beside the reference's from the kit's CDL. A cell that misses the goal is named under the table and printed, and the command still exits with 0. `make area` writes the page, and `make test` writes it again into build/area.md and fails when a figure differs from the committed page. The page's areas are the figures CELL.area_um2 that signoff reports. The check that each LEF pin lies on its own net's metal in the GDS is signoff's lef check, and the package does not repeat it.

`metalgridcheck check` runs the template deck and the connectivity deck on one cell, prints their lines and one summary line, writes their marker databases side by side (build/check/template and build/check/connectivity), and exits with the worst code of the two (2 before 1 before 0). A deck that cannot run counts as 2 and is never read as clean.

On tspc_div2_1 with its schematic and intent, and on the kit's tristate inverter sg13g2_einvn_2 with the kit's CDL, it printed this, run on the layout that `make layout` builds:

    $ metalgridcheck check build/gds/tspc_div2_1.gds --schematic cells/tspc_div2_1.cdl --intent cells/intent.toml
    tspc_div2_1 note dynamic_node: net n1 holds its level as charge at CLK=1 (stated), 0.596 fF from klayout-pex
    tspc_div2_1 note dynamic_node: net n2 holds its level as charge at CLK=1 (stated), 0.810 fF from klayout-pex
    tspc_div2_1 note dynamic_node: net n3 holds its level as charge at CLK=0 (stated), 1.498 fF from klayout-pex
    tspc_div2_1 note dynamic_node: series-stack nets s1, s2 float at some vector and drive no gate or port (not judged)
    check tspc_div2_1: template clean, connectivity clean; exit 0; markers in build/check

    $ metalgridcheck check $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --cell sg13g2_einvn_2 \
          --schematic $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
    sg13g2_einvn_2 note dynamic_node: net Z holds its level as charge at A=0 TE_B=1, 0.402 fF from klayout-pex
    sg13g2_einvn_2 note dynamic_node: series-stack nets net1, net2 float at some vector and drive no gate or port (not judged)
    check sg13g2_einvn_2: template clean, connectivity clean; exit 0; markers in build/check

The kit cell has no intent, so its tristate output is a note and not a finding.

## Use

Two commands do all set-up on a fresh machine of the project's kind and then run.

| command | does |
|---|---|
| `make` | makes the virtual environment (and klayout-pex's own in build/kpex), builds every cell and its LEF from source, runs the template and connectivity decks on each cell, characterises the cells, places and routes the block, and runs signoff on the library |
| `make test` | pytest, the above with the connectivity deck on each cell and the second simulation of the Liberty (`make confirm-lib`) before signoff, then the block's figures against doc/block.md, the datasheets against doc/datasheets and the area report against doc/area.md, then prints the open items of signoff/pending; it fails when pytest, a deck, the characteriser, the second simulation, the flow, signoff, a block, datasheet or area figure or a reference figure fails |

.ci/run installs the system packages that these use and runs `make test`. `make views` copies the rebuilt LEF, Liberty and Verilog files over the committed ones after a change to a layout or to the characteriser.

## Tools

The project needs these tools on PATH, with the ihp-sg13g2 kit under $PDK_ROOT and OpenROAD-flow-scripts in $FLOW_HOME.

| tool | use |
|---|---|
| signoff | the project's sign-off: the kit's DRC, LVS with Magic and netgen, extraction, LEF, abutment, originality, logic, Liberty, arcs and the specification benches |
| ngspice 45 | benches and characterisation |
| KLayout (the klayout Python module, installed into the virtual environment) | the decks, the layout generators and GDS reading and writing |
| Magic, netgen | run by signoff |
| Python 3.12 (pyenv 3.12.1) | the environment of klayout-pex |
| OpenROAD-flow-scripts (in $FLOW_HOME), OpenROAD, Yosys | the routed block |

Only a run of `signoff run signoff/dividers.toml` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which `make test` prints.

The packages that the architecture names are served by PyPI. klayout-pex 0.6.12 installs only on Python 3.12 and runs from its own environment in build/kpex, which `make venv` creates with `PYENV_VERSION=3.12.1 python3.12`; its 2.5D engine is the one used, because FasterCap is not installed and its Magic engine refuses the installed Magic. pdkmaster, c4m-flexcell and c4m-pdk-ihpsg13g2 were used for one layout attempt only (cells/layout/flexcell.md) and are not project dependencies.
