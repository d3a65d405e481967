Design review findings
======================

The design review of the plan, made before any design work, found the cases below. Each finding has its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding that nothing covers yet names the part of the library that will, and has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the cells' Liberty in ADDITIONAL_LIBS, synthesis of the routed block stops at ``hierarchy -check`` on unknown modules, because the ihp-sg13g2 platform never reads that variable.
     - serious
     - Give the Liberty in ADDITIONAL_TYP_LIBS (and the slow and fast variables where corners are used).
     - block/config.mk gives the cells' typical Liberty in ADDITIONAL_TYP_LIBS and nothing in ADDITIONAL_LIBS. tests/test_block.py holds that ``make print-LIB_FILES`` lists build/lib/dividers_typ_1p20V_25C.lib beside the kit's typical Liberty and that ADDITIONAL_LIBS is empty. The block is synthesised with the four cells kept by name, and signoff's routed check passes on it in ``make test`` (doc/block.md names the run).
   * - R2
     - "No path to VDD or none to VSS at some clock level" flags the TSPC stack junctions, an inverter output, GATE_B of sg13g2_dlhq_1 and clkneg of sg13g2_dfrbp_1.
     - serious
     - Switch-level evaluation over clock levels and consistent gate assignments; stack-internal nets are listed apart.
     - Not yet. The connectivity deck will carry the n1, n2, n3 and static-net cases (pending: library:deck:connectivity).
   * - R3
     - No pin grid covers every kit pin (15 of 283 kit LEF pins hold no Via1 landing at 0.48 um, offset 0).
     - serious
     - The grid comes from the technology LEF and the kit's misses go to the kit scan.
     - kit.py reads the grid from the technology LEF (tests/test_kit.py, test_track_grid_from_tech_lef). The template deck's pin_track rule passes a pin that is exactly one Via1 landing wide and tall, in either orientation, and fails it one 5 nm step short on each edge or off its track (tests/test_template.py). Both cells pass it in ``make test``, and the fault pin_off_track (the tspc_div2_1 Q pin drawn 5 nm off its track) is caught by it in signoff's faults check. The kit scan (doc/kit_scan.md) lists the kit pins that hold no landing: 18 of 282 signal pins in the GDS. The review gave 19 of 282 without its method, and the difference of one pin is not explained. The 283rd LEF pin, D of sg13g2_sdfbbp_1, is drawn on Metal2.pin with its label on Metal2.text in the GDS, and the deck's pin_layer rule reports it.
   * - R4
     - The Razavi storing latch holds its low output at 15 % of the supply at tt and 12 % at ss, outside a full-swing band, and raises the leakage of a following TSPC clocked NMOS.
     - serious
     - Choose the NMOS to pull-up ratio by the study bench, state the levels of Q and QB, add the chain bench.
     - The Razavi study (doc/razavi_study.md, made by ``python3 benches/study/run.py razavi``) sweeps the cross-coupled width at 100 MHz and 1 GHz at both corners, and cells/rzv_div2_1.cdl takes 840 nm against 300 nm pull-ups, where the storing low stays under 5 % of the supply on the schematic. The levels of Q and QB are stated in the ``levels`` setting of rzv_div2_1 in signoff/dividers.toml. benches/div_rzv_div2_1.sp (rows rzv_div2_1_ratio, rzv_div2_1_high and rzv_div2_1_low) and benches/chain_rzv_tspc.sp (row chain_ratio) run in signoff at both corners on the extracted netlists. The make signoff run on commit 3d97a26, on the RC extraction, read a low level of 0.047 of the supply at tt and 0.046 at ss, and a chain ratio of 4.000 at both corners. The fmax bench of rzv_div2_1 is not written yet (pending: the rzv_div2_1_fmax rows), and signoff's logic check waits for the Verilog models (pending: dividers:logic).
   * - R5
     - fmax printed only a frequency, which could land where Q barely crosses mid-rail.
     - serious
     - The fmax bench counts a cycle only when the output reaches the stated levels and prints the levels at the frequency it returns.
     - For tspc_div2_1, benches/fmax_tspc_div2_1.sp at both corners (spec rows tspc_div2_1_fmax and tspc_div2_1_fmax_stretch), with the figure confirmed by a second simulation on each side of it (doc/confirm.md). For rzv_div2_1, benches/fmax_rzv_div2_1.sp at both corners (rows rzv_div2_1_fmax, rzv_div2_1_fmax_high and rzv_div2_1_fmax_low) prints the levels at the frequency it returns (see T1). Its second simulation is not written yet.
   * - R6
     - Kit facts taken over a whole cell include interior NWell low points, so a rule that accepted the spread would pass an NWell edge moved to 1.745 um.
     - serious
     - Measure each fact at the cell sides, judge equality with the modal side value, report interior values.
     - kit.py measures at the sides and reports the interior (tests/test_kit.py, test_side_facts_hold_in_every_cell and test_nwell_interior_low_points). The template deck measures its cells with the same code. Its cases fail the NWell side edge at 1.745 and 1.755 um and the pSD side edges 5 nm either side of each of the four kit values, at one side or both, and report an interior NWell low point without failing (tests/test_template.py). The fault nwell_edge_moved (tspc_div2_1 drawn with its NWell edge at 1.745 um) is caught by the deck in signoff's faults check. The kit scan reports the twelve interior low points and fails no kit cell on a side edge.
   * - R7
     - A deck given an empty GDS, a wrong top cell or a layout with no NWell measured nothing and passed.
     - serious
     - Each deck confirms its inputs and stops with exit code 2 naming what is missing.
     - kit.py raises on a missing or garbled kit file and on the kit name nokit (tests/test_kit.py). The LEF writer stops with exit code 2 on each missing input (tests/test_lef.py). The template deck stops with exit code 2 and names what is missing for a missing, empty or garbled GDS, a wrong cell name, two top cells with no name given, a missing NWell, pSD, prBoundary, Metal1.pin or Metal1.text layer, a missing rail, a boundary that is not one rectangle and the kit name nokit (tests/test_template.py). The connectivity deck stops with exit code 2 and names what is missing for a missing, empty or garbled GDS, a wrong cell name, a layout with no Activ, a missing or garbled schematic and the kit name nokit (tests/test_connectivity.py). The capacitance part stops with exit code 2 when klayout-pex fails, times out, writes no netlist or LVS database, writes a line that cannot be read, or gives no value for a dynamic node (tests/test_pex.py), and an intent that is missing, garbled or names a port the cell lacks stops the deck too (tests/test_dynamic.py). The area deck is not written yet (pending: library:deck:area).
   * - R8
     - Razavi rise plus fall energy after subtracting static charge is a few fJ and changes sign across the slew axis, so a 1.35 band cannot hold.
     - serious
     - Static current goes into leakage, energy is taken against the same run's baseline, and the datasheet gives total energy per cycle.
     - The characteriser (char/) puts the static current of the storing latch in the leakage of rzv_div2_1 and takes each edge's energy against the supply current before that edge (the Liberty header states both). signoff's arcs check compared the rise plus fall energy of Q and QB of rzv_div2_1 at both corners and found each within its factor (Q 11.87 fJ in the Liberty against 11.86 fJ at typ_1p20V_25C, QB 10.46 fJ against 9.64 fJ at slow_1p08V_125C), and the leakage in three states at typ_1p20V_25C and one at slow_1p08V_125C (the clean-clone CI run of ``make test`` on commit 23dbcbc). ``python -m char.confirm`` (``make confirm-lib``) compares the energy of one output of every cell, rise and fall apart, with a second simulation of its own decks. doc/datasheets/rzv_div2_1.md gives the total supply energy per input cycle at 1 GHz from div_rzv_div2_1 (90.07 fJ at typ_1p20V_25C and 48.91 fJ at slow_1p08V_125C, from the signoff run named on the page).
   * - R9
     - Leakage taken at an operating point floats TSPC n3 to 0.55 V at ss (813 nA) and puts the Razavi latch on its symmetric point.
     - serious
     - Set each state by a clock edge in a transient and average over a stated window.
     - The characteriser sets each leakage state by an edge in a transient, holds it (10 us at 25 C, 1 us at 125 C, where tspc_dff_1 loses Q about 3.5 us into one state) and averages the supply power over the second half (char/measure.py, stated in the Liberty header). It stops when an output changes during a hold. signoff's arcs check agrees within its factor for ckgen_1 and rzv_div2_1 in the states that it compares. For tspc_dff_1 at typ_1p20V_25C it compares only the cell's mean, because its operating point loses the states that it draws. For tspc_div2_1 at both corners and tspc_dff_1 at slow_1p08V_125C it takes the state to a DC operating point that the cell does not reach within the hold (5.52 uW against 4.66 nW for tspc_div2_1 with CLK and Q high at typ_1p20V_25C), which stands as 'tool:' rows in signoff/pending (the clean-clone CI run of ``make test`` on commit 23dbcbc). ``python -m char.confirm`` compares two leakage states of every cell at both corners with a second transient.
   * - R10
     - ckgen_1 with minimum devices lags CKN behind CKP by up to 70 ps at ss, because the pass gate adds RC delay.
     - minor
     - Size the pass gate and a matching load at ss and bound skew_ckgen_1 at both corners.
     - The Razavi study sweeps the pass gate and the CKP load of ckgen_1 at both corners. cells/ckgen_1.cdl takes a 300 nm pass gate and a 300 nm NMOS gate load (MN5) on CKP, which give 2.0 ps at tt and 2.3 ps at ss on the schematic, where the same pass gate without MN5 gives 9.1 ps at ss. benches/skew_ckgen_1.sp (rows ckgen_1_skew and ckgen_1_skew_stretch) runs in signoff at both corners on the extracted netlists, and tests/test_benches_central.py holds its sign and the larger of the rise and fall skews on ideal ramps. The make signoff run on commit 3d97a26 read 2.9 ps at tt and 6.4 ps at ss on the RC-extracted netlists, with CKN leading, because the CKP wiring adds to the load that MN5 was sized for on the schematic.
   * - R11
     - The hold bench with a 1 ps step ceiling costs hours per 100 us.
     - minor
     - Log-scale bisection from 10 ns to 1 ms with a fixed count, a step cap in the held phase and breakpoints at the edges. The cap is 200 ns, chosen by the step study of the hold bench (doc/hold_step_study.md, made by ``python3 benches/study/hold_step.py``), in which every cap from 1 ns to 500 ns found the same held phase at both corners on the RC extraction.
     - benches/hold_tspc_div2_1.sp, run by signoff at both corners in CI. With the 1 ns cap the spec check took 712 s on 8 cores (clean-clone CI run on commit 8742002, capacitance-only extraction), nearly all of it in the hold bench at tt. With the 200 ns cap it took 178 s in the make signoff run on commit 3d97a26 (RC extraction), where slew_tspc_div2_1 is the longest bench.
   * - R12
     - tspc_div2_1 toggles on every CLK edge from 1.35 ns CLK slew at tt, inside the kit's 2.5 ns slew axis.
     - minor
     - Keep the characterisation axis and CLK max_transition below the measured limit, and bound it at both corners.
     - The schematic study (doc/tspc_study.md) and benches/slew_tspc_div2_1.sp (spec row tspc_div2_1_clock_slew), with the figure confirmed by a second simulation (doc/confirm.md). The characteriser measures the clock-slew limit of tspc_div2_1, tspc_dff_1 and rzv_div2_1 at both corners and ends each clock pin's slew axis and max_transition at the limit divided by 1.5, or at the kit's 2.5074 ns where that is lower (tspc_div2_1: limit 2.58 ns and max_transition 1.72 ns at typ_1p20V_25C, README, Timing views). tests/test_characterise.py holds the margin at limits just inside and just past the kit's axis end, and ``python -m char.confirm`` runs each cell at the limit divided and multiplied by 1.1.
   * - R13
     - "Sense mode" means pull-ups on in the requirement and pull-ups off in the paper.
     - minor
     - Name the Razavi phases by pull-up state everywhere.
     - cells/rzv_div2_1.cdl, cells/layout/README.md and the Razavi study name the phases by the state of the pull-ups. The ratioed-path deck, whose Razavi vector has the pull-ups on, is for the next release (pending: library:deck:ratioed_path).
   * - R14
     - A one-sided limit was said to fail one step past each side, and a straight-line tap reach disagrees with the kit's latch-up rule on an L-shaped well.
     - minor
     - One-sided limits pass at the limit and fail one step beyond, and reach is measured inside the well.
     - The connectivity deck grows each tap inside its well in steps of 0.1 um, as the kit's maximal DRC deck grows a tie for LU.a. tests/test_connectivity.py holds a tap at the reach limit and one grid step (5 nm) beyond it along a straight and an L-shaped well, where the straight-line distance is shorter than the limit.
   * - R15
     - The Razavi divider is counted as ten devices in the paper's table and twelve in its text.
     - minor
     - Twelve are built and the discrepancy is stated in the datasheet.
     - cells/rzv_div2_1.cdl holds the twelve devices M1 to M12 of the paper's Section III-A, and signoff's lvs check matches twelve devices in the layout. doc/datasheets/rzv_div2_1.md states the ten devices of the paper's table and the twelve of its text, which are built.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. The first was simulated on the schematic and is a row of the project's own configuration. The other two concern the Razavi divider and its benches. Their rules are written into the descriptions of those parts, and what is not built yet stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - S1
     - tspc_dff_1 with D held low can pulse Q high at a rising CLK edge, while n2 is still falling and MN4 and MN5 both discharge n3.
     - A bench holds D low over several clocks at both corners, at 10 ps and 0.5 ns CLK slew, with no load on Q, and requires Q to stay below 10 % of the supply.
     - benches/glitch_tspc_dff_1.sp and the project's spec row tspc_dff_1_q_low_glitch. The make signoff run on commit 3d97a26 read 0.017 at tt and 0.016 at ss on the RC-extracted netlist, and the schematic study 0.040 and 0.036 with Q unloaded.
   * - S2
     - A minimum of the Razavi output over a cycle reads the near-0 V level after the high phase and misses the ratioed low level of the storing phase, which the vlow_frac row is meant to limit.
     - vlow_frac is the highest settled low level of Q and QB, read at the end of each storing phase in which that output is low, in the div and fmax benches alike.
     - benches/div_rzv_div2_1.sp reads Q and QB at the end of each slave storing phase, where CKN has risen to a tenth of the supply, and tests/test_benches_central.py holds that it takes the highest low of Q and QB in either order, counts an undershoot as a distance from VSS and prints no level when the outputs do not alternate. The fmax bench of rzv_div2_1 is not written yet (pending: library:case:rzv_vlow_definition).
   * - S3
     - A raised CLK low level from rzv_div2_1 raises the leakage of the TSPC clocked NMOS, and no bench measures TSPC retention at that level.
     - hold_tspc_div2_1 also holds CLK low at the highest stated low level of rzv_div2_1 and prints the shorter retention.
     - Not yet. rzv_div2_1 and its stated levels now exist, and hold_tspc_div2_1 does not yet hold CLK low at that level (pending: library:case:tspc_hold_raised_clock_low).

Review of the drafted issues
----------------------------

These findings came from reading the drafted issues against signoff's help and the landed files. Only those that concern parts built so far are listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - T1
     - Counting a divided cycle of rzv_div2_1 only inside its stated levels (0.07 and 0.9 of the supply) stops fmax near 1.5 GHz, where the swing is still nearly full, so the rows on the swing at the top frequency (0.65 and 0.35) are never approached.
     - The fmax bench counts a cycle inside the at-speed band of those rows, and the stated levels stay judged at 1 GHz by the div bench.
     - benches/fmax_rzv_div2_1.sp (rows rzv_div2_1_fmax, rzv_div2_1_fmax_high and rzv_div2_1_fmax_low) read 3.33 GHz with levels of 0.696 and 0.209 at typ_1p20V_25C and 2.03 GHz with 0.721 and 0.217 at slow_1p08V_125C in the make test run named on doc/datasheets/rzv_div2_1.md. tests/test_benches_central.py holds the band just inside and just outside on both outputs and takes the lowest high and the highest low in either order, and tests/test_bench_stops.py holds that patched copies with both outputs high or a level just outside the band print no figure. doc/confirm.md (`python3 benches/confirm.py` on the same make test run) confirms it at slow_1p08V_125C by runs of its own: rzv_div2_1 divides at 2.029 GHz inside the band and fails one bisection step (0.015 GHz) above it, with QB high at two readings in a row.
   * - T2
     - The built cells label only their ports, so a deck that names nets from labels cannot tie n1, n2 and n3 to the cell's stated intent, and labelling them would break the template deck's pin_label rule.
     - The connectivity deck matches the layout against the schematic (klayout.db LayoutVsSchematic) and names each matched net by its schematic name.
     - tests/test_connectivity.py runs the deck on the built tspc_div2_1 with its schematic and finds n1, n2 and n3, and with a copy of the schematic whose n2 is renamed finds the new name on the same net. The deck ties each klayout-pex net to its own by the schematic name in klayout-pex's LVS database and a point on the net's shapes, and stops with exit code 2 when the point lies on another net (tests/test_pex.py runs klayout-pex on tspc_div2_1 and probes each point in the deck's extraction).
   * - T3
     - With CK low and CKB high in rzv_div2_1, x1 is joined to VDD by its pull-up and to VSS by the cross-coupled device, so a rule that only knows one rail or none finds no consistent state in which Q floats.
     - A net joined to both rails takes the level of the stronger side by W over L, with series devices added as resistances, and is listed as ratioed.
     - tests/test_dynamic.py runs the deck on the built rzv_div2_1 with its schematic and intent and finds x1 and y1 dynamic with CK high and ratioed with CK low, Q and QB the other way round, and the cell clean. tests/test_switch.py holds the stronger side winning in both orders, equal sides deciding no level, and two series devices adding their L over W.
   * - T4
     - The spec check is at its five-minute target, and slew_tspc_div2_1 runs 190 to 280 s a corner, so two more Razavi benches and a second held level push it past five minutes.
     - Run both hold benches at the step ceiling that a step study chose at both corners, and shorten the slew bench only by a setting of the same study that keeps clk_slew_ns within one bisection step.
     - doc/hold_step_study.md (`python3 benches/study/hold_step.py hold_rzv_div2_1 hold_tspc_div2_1 slew_tspc_div2_1`) chose a 1 us ceiling for hold_tspc_div2_1, which integrates with Gear, and for hold_rzv_div2_1. It found no setting of slew_tspc_div2_1 other than the deck's (20 ps, three lead-in cycles) within one bisection step at both corners, so that bench runs as long as before. With hold_rzv_div2_1 and the raised clock low added, `signoff run signoff/dividers.toml --only spec` took 271 s on 8 cores with nothing else running (signoff inputs b097d7025393). Inside whole signoff runs, where the other checks share the cores, the spec check took 290 s in the make test run with inputs 5e8c6b9e68e5 (two 1 ns runs of the step study beside it) and 301 s in the make test run named on doc/datasheets/rzv_div2_1.md. Before, with fmax_rzv_div2_1 the last bench added, it took 289 s inside a make test run. tests/test_hold_step.py holds the choice of each deck against the study page.
   * - T5
     - A generated page that names its run by the commit that holds it differs on every clean clone and ties a gate to the commit hash.
     - Pages name their run by command, kit and input hashes, and make test compares the figures in their tables.
     - doc/block.md and doc/datasheets/CELL.md list the hashes of their inputs, and make test writes them again and compares the figures in their tables, leaving out the flow time of the block and the run table of the datasheets (tests/test_block.py, test_flow_time_is_not_compared, and tests/test_datasheet.py, test_run_table_is_not_compared).
   * - T6
     - sg13g2_fill_1 holds no device and labels VDD and VSS, so a rule that a port must reach a device terminal fires twice on it.
     - Taps count as terminals, and the supply ports are not judged by the port part of single_terminal.
     - tests/test_connectivity.py runs the deck on sg13g2_fill_1 from the kit GDS and finds it clean, and on a labelled signal port that reaches no terminal, which fails.

Faults found after landing
--------------------------

Each row is a fault that a later reading or run found in a landed part, with the fix and the test or row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - F1
     - rzv_div2_1 divided by three at 15 fF on QB, which its Liberty allowed.
     - max_capacitance of Q and QB is 4 fF.
     - rows rzv_div2_1_load_* at that load on Q, QB and both; tests/test_load_bench.py.
   * - F2
     - The rzv_div2_1 model pulsed its low output for zero time at each rising CK, so divider_block counted twice as fast in zero-delay simulation.
     - Q and QB are set in the blocks that update the state.
     - tests/test_block_logic.py.
   * - F3
     - Liberty delays at the last clock slew came from an edge after a 50 ps lead-in edge, 10 % slower than with every edge at that slew.
     - The lead-in runs at the point's slew.
     - char.confirm's last_slew rows.
