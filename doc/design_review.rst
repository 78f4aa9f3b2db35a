Design review
=============

Before design work began, the plan was tested against concrete cases that break it, and a fix was adopted for every case found.
Rows 1 to 14 come from the first round, in which each case was shown from the kit's rules or from short ngspice runs on schematic netlists with the kit's models.
Rows A and B come from a round that read the plan and simulated nothing.
Both of these cases hold for the plan as far as reading shows, and neither part exists yet, so no simulation was run for either.
Rows 15 to 20 come from the review of the template's side overhang, and rows 21 to 26 from the review of the 12-track template with a double-height heerl_hv_buf.
In both, cells were drawn from Magic's devices and the kit's KLayout DRC was run on rows of them, and OpenROAD probes placed and routed the 16-track and then the 12-track cells.
Rows C to E come from a review of two changes made while the 12-track cells were built: the row well running above the VDD edge, and the pSD band of hv_tap along it.
That review drew 30 placements of the built cells, a 2.1 µm PMOS variant of hv_inv and a clock-well stand-in, and ran the kit's DRC on each.
It found no fault caused by either change, and the three faults below elsewhere.
Rows 27 to 30 come from two probes that ran the IERL stage in a four-stage schematic pipeline on the kit's hv models (1,727 ngspice runs), with device currents probed in one recovery.
Rows F and G come from a review of the drawn ierl_hv_buf and its pipeline bench, given only the specification and a description of the change.
It made 35 ngspice runs on the extracted cell with the bench's own post-processing, and abutted two cells in KLayout.
Its third finding, the flip loss, is row 28.
Rows H and I come from a probe of the first version of the power-clock separation deck, which drew about 30 small layouts and ran the deck on each.
Its other findings were defects of the deck's code, and each is now a case of ``tests/test_power_clock.py``.
Rows J to V come from a review of the models and the characterisation of ierl_hv_buf, given only the specification and a description of the change.
It made 36 ngspice runs on the extracted cell, and OpenSTA and iverilog runs on the views.
Rows W to Y come from a review of the clears MN13 and MN14 of ierl_hv_buf, given only the specification and a description of the change, which made 179 ngspice runs on the extracted cell at the five corners and at other supplies and temperatures.
Row Z comes from the ``signoff run`` of the same change.
Row AA comes from ``tests/test_setup_load.py`` at commit 75c6db5, which runs the characteriser's setup trial with the Liberty's max_capacitance on both outputs.
The last column gives the check that covers a row today or, where nothing is built, the planned check with its key in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A clock well in heerl_hv_buf inset by 0.9 µm lies 0.9 µm from the VDD well of an hv_inv beside it, and the flipped row above puts another VDD well at its top edge.
       The kit's rule NW.b1 asks for 1.8 µm between wells on different nets and checks it by net, so ``signoff`` drc, abutment and the routed DRC fail.
     - serious
     - The island is inset 1.8 µm from the left, right and top edges, and every row-well run between clock-well cells contains an hv_tap (the architecture, sections HEERL and Template).
     - The inset became 2.24 µm from the sides of a double-height cell (rows 16, 22 and 24).
       ``make study`` places the device set with its island at exactly that inset, beside hv_inv in both rows and between rows of hv_inv below and above. The kit's DRC finds no violation there, and a copy 5 nm closer shows NW.b1.
       ``signoff`` drc, abutment and routed on the drawn heerl_hv_buf are not built yet (plan:cell/heerl_hv_buf, plan:block/central).
   * - 2
     - At 16 tracks the 1.8 µm top inset leaves about 2.8 µm of height for the NMOS and PMOS of heerl_hv_buf together, which is too little for PMOS fingers of 2.5 µm.
     - serious
     - mp1 and mp2 are 3.5 µm wide in two fingers of 1.75 µm (2.2 fF per µm of width in the model), and no NMOS is wider than 1.0 µm.
       The height is proved on hv_inv, ierl_hv_buf and heerl_hv_buf before any further cell is drawn (the architecture, section Template).
     - heerl_hv_buf became double height on a 12-track row (row 21 onwards), so its NMOS have two rows of room.
       ``make study`` finds no kit DRC violation in the hv_inv, ierl_hv_buf and heerl_hv_buf placements at 12 tracks, with NMOS of 1.0 µm and mp1 and mp2 as two fingers of 1.75 µm.
   * - 3
     - The floating node of heerl_hv_buf is clamped near −0.5 V by mn4 and by the mn2 and mn8 stack, whose gates are at 0 V (−0.53 V at T = 10 ns and −0.44 V at 100 ns, at every corner).
       It never reaches the \|Vtp\| of 0.62 V, yet the capacitive formula alone passes the cell.
       The earlier row asking for the node above −0.5 V at ff contradicted the condition and used a corner that ``signoff`` does not run.
     - serious
     - The QA takes the smaller of the capacitive dip and the transient dip and reports the HEERL condition as unmet, as a finding.
       The residual of X is the binding row, and ff remains a project bench (the architecture, section HEERL).
     - Recovery QA on heerl_hv_buf at tt and ss and the residual rows of its pipeline bench, not built yet (plan:deck/recovery_conditions, plan:cell/heerl_hv_buf).
       The residual rows exist for ierl_hv_buf (row 27).
   * - 4
     - A legal input flip while PC is high sets n4 against n2, and X_N settles at 0.61 V at ss and 0.67 V at tt, above the 10% rail limit of ``logic`` (0.30 V and 0.33 V).
       No sizing of the CVSL blocks of erl_hv_aoi21 avoids it.
     - serious
     - n9 and n10, gated by PCN, are placed in series with the input blocks, so the inputs act only early in the evaluation.
       PC and PCN are declared a legal pair, and PAL-2N and HEERL are driven by ``vectors`` that follow their pipelines (the architecture, sections IERL and Logic model).
     - ``signoff`` logic cannot judge ierl_hv_buf, which loses flips on the fast edges and long dwells of its vectors, so that item is a pending row whose reason starts with ``tool:``.
       The binding rows pipeline_match and pipeline_residual of the pipeline bench stand in at tt and ss.
       erl_hv_aoi21 is not drawn (plan:cell/erl_hv_aoi21).
   * - 5
     - Node A of IERL works only inside a window of capacitance.
       With nothing added, X stops at 1.34 V at tt and the stage sticks, and with 4 fF at ss or 5 fF at tt a stale node A keeps the stage from flipping.
       The static inputs of ``signoff`` pass the failing cell.
     - serious
     - Nodes A and B carry a deliberate capacitance to VSS, sized with a four-stage pipeline bench on the extracted netlist whose rows bind at tt and ss.
       The QA reports where node A sits in its window (the architecture, sections IERL and Pipeline bench).
     - The binding rows pipeline_match and pipeline_residual of the pipeline bench, at tt and ss and T = 5, 20 and 50 ns on the extracted cell, in every ``signoff run`` (see row 27).
       The window sweep ``python3 -m andorcheck.window`` on commit 78fb023 found the drawn cell working from 0.50 fF less to 0.25 fF more at nodes A and B (doc/cells.rst).
       The recovery QA is not built yet (plan:deck/recovery_conditions).
   * - 6
     - The heerl_well_to_vdd fault was meant to trip a well-bias rule, but a well at VDD is legal for IERL, so the rule cannot flag it and ``faults`` would fail.
     - serious
     - The separate well-bias deck and its fault are dropped.
       Well joins become a rule of the power-clock deck, and the recovery QA evaluates each cell at its own well bias (the architecture, section Decks).
     - The PCS.f cases of the power-clock separation deck in ``tests/test_power_clock.py``: a clock well on a VDD well, a clock well tied to two clocks, and a clock tie in a row well fail, and a clock well 5 nm from a VDD well passes.
       The recovery QA is not built yet (plan:deck/recovery_conditions).
   * - 7
     - A second \|Vtp\| criterion at maximum gm/Id gives 0.2 to 0.37 V where a clean device has 0.59 to 0.64 V, two to three times too low, so the cross-check fails on correct data.
     - serious
     - The cross-check uses linear extrapolation at maximum gm, which gives 0.60 to 0.66 V, within 0.06 V (the architecture, section Decks).
     - Unit test of the recovery QA on a kit device, not built yet (plan:deck/recovery_conditions).
   * - 8
     - The CI estimate on 2 cores added up to the full 60 minutes, the constraint searches alone needed about 13,000 ngspice runs at the kit's grid sizes, and the energy benches were counted twice.
     - serious
     - Delay tables are 5 by 5, and constraint tables are 2 by 2 with bisection to 10%.
       Energy runs only as ``signoff`` benches, CI is planned to 45 minutes, and run counts are printed and recorded (the architecture, sections Characterisation and Tests and CI).
     - Step times and ngspice run counts in doc/ci.rst, measured on a clean clone at the landings of the characteriser and of the 12-track template.
   * - 9
     - The IERL ratio was taken with \|Vtp\| = 1.53 V, but p1 stops near 1.21 to 1.31 V.
       The ratio is then 6.4 to 7.4, and C_A must stay below about 2.7 fF for 20 fF of load instead of 4.2 fF.
     - minor
     - The QA solves the stop level of p1 with its body bias (the architecture, section IERL).
     - Recovery QA, not built yet (plan:deck/recovery_conditions).
   * - 10
     - The energy check compared a full cycle with the ξ·(RC/T)·CV² of a single ramp, which is half of it (10.7 fJ against 5.4 fJ at T = 10 ns).
     - minor
     - A cycle is compared with 2ξ·(RC/T)·CV² (the architecture, section Energy study).
     - Test of the ngspice energy against the formula, not built yet (plan:study/energy).
   * - 11
     - On the quadrature sinusoid PCX stays above Vtn until PC has fallen to 2.9 V, so the floating node of HEERL is grounded for much of the fall.
     - minor
     - The energy of HEERL is measured on its trapezoidal clocks, and the sinusoidal run is reported with this caveat (the architecture, section Energy study).
     - Energy study, not built yet (plan:study/energy).
   * - 12
     - A long pin shifted by 0.24 µm can still keep two landings, so the pin_off_track fault may pass the deck.
     - minor
     - Landings are counted only on the track grid x = 0.24 + 0.48·k, and the fault moves a pin that has exactly two (the architecture, section Decks).
     - The pin_off_track fault on the pin-access deck, not built yet (plan:deck/pin_access, plan:fault/pin_off_track).
   * - 13
     - A fit of E = a + b/T over 1 to 100 ns returned a = 0.78 fJ where the true value is 0, because the short ramps bend below 1/T.
     - minor
     - The fit uses T ≥ 5 ns only (the architecture, section Energy study).
     - Energy study, not built yet (plan:study/energy).
   * - 14
     - A transition index that ends at 20 ns covers sinusoidal ramps only up to 34 ns, short of the 100 ns of the energy study.
     - minor
     - The index runs to 60 ns (the architecture, section Characterisation).
     - ``signoff`` liberty and arcs on hv_inv at both corners, with the transition index of ``lib/*.lib`` ending at 60 ns.
   * - A
     - The pipeline bench drives a single data stream.
       An erl_hv_aoi21 with data on B1 and A1 = A2 = 0 passes every row, although the A1 and A2 branch (three NMOS in series, counting the PCN device) never has to flip the stage against a stale node A.
       The buffer, with two devices in series, already fails to flip with 4 fF at ss, and inputs tied to a supply conduct better than inputs from a power-clocked stage.
       The case holds for the plan as far as reading shows.
     - serious
     - Each multi-input gate is flipped in both directions through every conducting path after the opposite state was held, with every input driven by a power-clocked stage, at tt and ss.
     - Pipeline bench over every conducting path, not built yet (plan:bench/pipeline_every_path).
   * - B
     - In a two-phase pipeline, stage 1 on PC holds a 1, and PC falls in the same time step in which PCN rises.
       Stage 2 samples X = PC & state on its rising clock, so without specify delays the order of events decides whether it loads 1 or 0, while the circuit passes the 1 because it decides early in the ramp.
       No check sees this, because ``logic`` drives single cells with static inputs and the pipeline bench runs only in SPICE.
       The case holds for the plan as far as reading shows.
     - serious
     - The Verilog model stores the last complementary pair of each dual-rail input and loads that value on ``posedge PC``.
     - ``tests/test_clocked_model.py`` runs a two-stage chain of the model in iverilog with specify delays off and passes every item with either clock assigned first.
       A copy that loads A itself loses the data.
   * - 15
     - pSD overhanging by 0.44 µm lands on the n-tie of hv_tap from both neighbours (Cnt.g1, Cnt.g2, pSD.e with hv_inv between taps, and pSD.b, pSD.e, pSD.f, pSD.g with a tap between hv_inv).
       No 2-site tap works with a pSD overhang over 0.30 µm.
     - serious
     - pSD ends at the side edges, and only NWell and ThickGateOx overhang (the architecture, section Template).
     - ``signoff`` drc and abutment on hv_inv, hv_tap and hv_fill.
       The template check fails a pSD 5 nm past either edge (``tests/test_rowcheck.py``).
   * - 16
     - The study centred the island of heerl_hv_buf, 3.16 µm from each side, so NW.b1 had 0.92 µm of slack and the study proved nothing about the inset.
     - serious
     - The study pins the island at exactly the inset from one side, mirrors it, and holds a copy 5 nm closer that must fail NW.b1.
       Violations are counted from the report, because NW.b1 comes from the kit's connectivity rules and the runner's total leaves it out.
     - ``make study``: study_heerl and study_heerl_mirrored are clean, and study_heerl_closer shows NW.b1 2 while the runner's total is 0.
       ``tests/test_study.py`` holds the placement, the mirror and the counting.
   * - 17
     - With the kit's overhang of 0.24 µm a 3-site hv_inv is still clean, because Magic's PMOS brings its own NWell 0.44 µm past the edge, and an island 2.04 µm from the side then fails NW.b1.
     - serious
     - The overhang is 0.44 µm, and a template check fails any row-well cell whose merged NWell runs further past a side.
     - ``python3 -m andorcheck.rowcheck`` on every built cell in ``make test`` and on the study cells.
       ``tests/test_rowcheck.py`` fails a well 5 nm past the bound on either side.
   * - 18
     - A gap of 2 or 3 sites between row-well cells leaves 0.08 or 0.56 µm between the overhanging wells (NW.b) and breaks ThickGateOx (TGO.e).
     - serious
     - hv_fill, one site wide, fills every gap in a placed row.
     - ``make study``: study_gap2 and study_gap3 show NW.b and TGO.e, and the same rows filled with hv_fill are clean.
       The routed block's DRC is not built yet (plan:block/central).
   * - 19
     - With both devices centred in a 3-site hv_inv, Y gets one Via1 landing on the track grid.
     - minor
     - The NMOS sits 0.115 µm from the left edge, and Y lands at x = 0.72 and 1.20 µm on track 2.
     - ``tests/test_cells.py`` holds both pins to two landings on their tracks.
       The pin-access deck is not built yet (plan:deck/pin_access).
   * - 20
     - In the OpenROAD probe of the 16-track cells, track P lay 4.20 µm above the bottom of a flipped row, make_tracks put Metal2 at 0.42 µm pitch, and pdngen dropped a clock whose Metal4 ties were drawn in a separate call.
     - minor
     - The block flow makes its own tracks, draws each P stripe at its row's height, declares the clocks secondary power and draws both clocks' ties in one call.
     - The routed block, not built yet (plan:block/central).
   * - 21
     - At 12 tracks the 16-track P and Q heights make the P and Q stripes of an R0 row coincide, and a flipped row's P stripe lands in the NMOS region.
     - serious
     - Q on track 6 (2.52 µm, the mid-line) and P on track 4 (1.68 µm). A flipped row puts P 3.36 µm above its bottom.
     - ``tests/test_template.py`` holds both tracks between the device regions.
       The routed block is not built yet (plan:block/central).
   * - 22
     - An island 1.8 µm from the sides sits 1.36 µm from a neighbour's overhanging NWell, and the kit's DRC gives NW.b1.
     - serious
     - The island stays 2.24 µm from the left and right edges of the double-height cell.
     - ``make study``: clean at 2.24 µm in both mirror senses, NW.b1 at 2.235 µm.
   * - 23
     - A 2-site hv_tap whose p-tie is as wide as its n-tie ends its pSD 0.145 µm from a neighbouring hv_inv's NMOS, under the 0.18 µm of pSD.d.
     - serious
     - The p-tie's Activ keeps 0.215 µm from the tap's sides.
       Its pSD encloses it by 0.03 µm at the sides, so a second tap beside it keeps pSD.b as well.
     - ``signoff`` drc and abutment on hv_tap beside hv_inv, hv_fill and itself.
       ``tests/test_cells.py`` holds the p-tie and its pSD to these distances.
   * - 24
     - An island running to 0.10 µm below the double-height cell's top edge meets the next row's NMOS and p-ties 0.35 µm beyond it (NW.d1).
     - minor
     - The island stays at least 0.27 µm inside the top and bottom edges, raised to 0.9 µm by row D.
     - ``make study`` with rows of hv_inv below and above the stand-in, whose NMOS face the island across both edges.
       The template check fails an island 5 nm inside that margin (``tests/test_rowcheck.py``).
   * - 25
     - Left to the detailed placer, double-height stand-ins landed on flipped rows with VDD on a VSS rail and PC on the PCX stripe, and only check_power_grid found it.
     - serious
     - heerl_hv_buf is placed by script on R0 rows and fixed before placement, and check_power_grid runs on every supply and clock net after placement.
     - The routed block and ``signoff`` routed LVS, not built yet (plan:block/central).
       The study's own row builder refuses a double-height cell in a flipped row (``tests/test_study.py``).
   * - 26
     - Two Metal1 pin bars on tracks 4 and 5 that share a vertical track are 0.16 µm apart, under the 0.18 µm of M1.b.
     - minor
     - Between the device regions one pin per x range. Y of hv_inv lies on track 2 in the NMOS region.
     - ``signoff`` drc on hv_inv.
       The pin-access deck is not built yet (plan:deck/pin_access).
   * - 27
     - With n9 and n10 at 1.0 µm and n5 and n7 at 0.5 µm, no added node-A capacitance works at ss and T = 5 ns.
       At 2.35 fF the residual is 0.345 V, and from 2.40 fF the stage no longer flips.
     - serious
     - n9 and n10 at 3.0 µm, n5 and n7 at 0.3 µm, and a window of 2.45 to 3.05 fF common to both corners and all three T, with 2.75 fF drawn.
     - On the first extracted cell the window was one 0.25 fF step wide, because wiring added 2.0 fF to node A, 0.6 fF of it to X.
       n6 and n8 were widened to 2.0 µm, n5 and n7 to 0.6 µm, and the capacitance is drawn as NMOS gate capacitors of 1.0 by 0.68 µm (doc/cells.rst).
       The binding rows of the pipeline bench pass at tt and ss for T = 5, 20 and 50 ns in ``signoff run``, and ``python3 -m andorcheck.window`` on commit 78fb023 gives the window.
   * - 28
     - When the data flips, the previous stage evaluates while this stage recovers and PCN is high, so PC drives through n10 and n4 into the low output held by n2.
       n4 and n2 carried about 350 fC each in one recovery (tt, 20 ns), and the energy per stage per cycle is 154, 428 and 1008 fJ at T = 5, 20 and 50 ns against 108 fJ for a static chain.
       The plan's energy study expected a 1/T fall.
     - serious
     - The loss is a finding that the energy study shows on the extracted cells.
       ierl_sp_hv_buf, with pull-downs gated by PCN-sampled inputs, is the project's remedy (79 fJ at tt and 20 ns in the schematic pipeline).
     - The stretch rows of the pipeline bench give the energy per stage per period and its share carried to VSS beside the hv_inv chain, and the flip bench gives the charge of n4, n10 and n2 in one recovery after a flip and after a repeat, at tt and ss and T = 5, 20 and 50 ns (doc/cells.rst).
       The energy study and ierl_sp_hv_buf are not built yet (plan:study/energy, plan:cell/ierl_sp_hv_buf).
   * - 29
     - Node A carries 1.3 to 2.6 fF of device capacitance before the 2.45 to 3.05 fF that the pipeline needs, while the IERL condition allows about 2.7 fF for 20 fF of load.
       No working cell meets the condition.
     - serious
     - The recovery QA reports the IERL condition as a finding and flags a node A outside the window that the pipeline bench measured.
     - The extracted ierl_hv_buf of commit 624f5ae carries 2.48 fF of wiring at node A before its devices and its gate capacitor, so the drawn cell does not meet the condition either.
       The recovery QA and the oversized_node_a fault are not built yet (plan:deck/recovery_conditions, plan:fault/oversized_node_a).
   * - 30
     - ierl_sp_hv_buf's energy rises from T = 20 to 50 ns, and at tt and T = 100 ns its low output reaches 0.56 V.
     - minor
     - Its range of T is stated, and the energy study reports where it fails.
     - The energy study and ierl_sp_hv_buf, not built yet (plan:study/energy, plan:cell/ierl_sp_hv_buf).
   * - C
     - An hv_tap at x = 0 and at 36 µm in both rows meets the tap pitch, but a clock-well stand-in at x = 0.96 µm cuts the row well.
       The first PMOS beyond it lies 28.3 µm from the only n-tie in its own well, and the kit's DRC gives LU.a 12 over six hv_inv in two rows.
     - serious
     - An hv_tap stands against each side of every clock-well cell, in both of its rows, whatever the pitch (the architecture, section Block).
       The same rows with a tap against the stand-in's right side are clean.
     - The routed block's DRC, not built yet (plan:block/central).
   * - D
     - Two clock-well stand-ins on R0 rows two apart, at the same x, with islands 0.27 µm inside their edges, leave 0.54 µm between the islands.
       The kit's DRC gives NW.b 1 with both on PC and NW.b1 2 with PC and PCX.
     - minor
     - The island keeps 0.9 µm, half of NW.b1, inside the top and bottom edges of its cell.
     - The template check fails an island 5 nm inside that margin (``tests/test_rowcheck.py``), and ``tests/test_template.py`` holds the margin to half of NW.b1.
   * - E
     - Two abutted cells whose PMOS Activ ends at 4.69 µm, in the top row of a block or the flipped bottom row, carry Magic's pSD 0.05 µm past the VDD edge, and the pokes of neighbours are 0.24 µm apart.
       The kit's DRC gives pSD.b 2. No drawn cell had a PMOS above 4.59 µm.
     - minor
     - PMOS Activ ends at 4.64 µm or lower, so that the pSD of every cell stays inside it.
     - ``tests/test_template.py`` and the refused 2.06 µm PMOS of ``tests/test_cells.py`` and ``tests/test_study.py``.
   * - F
     - The drawn ierl_hv_buf fails at corners that ``signoff`` does not run.
       A node A or B left near 1.2 V at the end of a recovery turns n6 or n8 on again in the next evaluation and drives the previous state's rail.
       With n5 and n7 at 0.3 µm, the pipeline gave 20 wrong outputs at ff (3.3 V, 25 °C, and 3.6 V, −40 °C) at every T, 18 at sf, and 11 at fs and T = 50 ns.
     - serious
     - n5 and n7, which discharge the sampled node as PC rises, were widened to 0.6 µm, which lowers the residual at ss and widens the window at tt and ss, but did not cure ff, nor did 1.0 µm.
       The clears MN13 and MN14 (0.2 by 0.45 µm) now empty node A while X_N is high and node B while X is high, and the cell gives correct outputs at all five corners.
     - ``tests/test_corners.py`` runs the pipeline bench on the extracted cell at ff_3p60V_m40C, sf_3p30V_25C and fs_3p30V_25C for T = 5, 20 and 50 ns and at the worst T of ``make sweep`` at each corner.
       ``tests/test_clears.py`` removes the clears from a copy of the netlist and the pipeline at ff then fails.
   * - G
     - PC and PCN run across the whole cell on Metal3 tracks P and Q with abutting pins, so two ierl_hv_buf on opposite phases placed side by side join PC to PCN.
       The kit's DRC and the abutment check pass this, because neither sees nets.
     - serious
     - Each row carries one pair of clock nets on P and Q, and every power-clocked instance is moved to a row of its own phase before it is fixed (the architecture, section Block), so opposite phases never share a row.
     - The opposite_phases case of ``tests/test_power_clock.py`` abuts two cells, the second with PCN on track P and PC on track Q, and the power-clock separation deck gives PCS.b on both joined tracks.
       The routed block with its LVS and check_power_grid is not built yet (plan:block/central).
   * - H
     - A PC n-tie placed in the row well of a tapless cell shorts PC to VDD as soon as the cell stands beside hv_tap.
       Inside the cell the row well has no tie to VDD, so a well rule that knows a VDD well only by its tie passes the cell.
     - serious
     - The deck takes an NWell that reaches a side of the cell as the row well at VDD, which the template's tap policy makes it, and reports PCS.f.
       A clock-well island keeps 2.24 um from the sides and is not affected.
     - The pc_tie_in_row_well case of ``tests/test_power_clock.py`` gives PCS.f, and row_well_untied passes.
   * - I
     - A strap from PC to the VDD rail drawn on Metal1.filler (8/22) passed the deck, which read only the drawing layers, while the kit's LVS joins filler to its metal.
     - minor
     - Activ, GatPoly and every metal include their filler shapes, and the metal slits are cut out, as in the kit's LVS layer definitions.
     - The filler_to_vdd case of ``tests/test_power_clock.py`` gives PCS.a.
   * - J
     - A chain of four stages on the clocks of the characterisation, straight ramps of PC with a top of one ramp, loses items at tt at 32 ns and 60 ns: stage 3 gives X_N for 1s.
       The Liberty gives working arcs at those points.
       The pipeline bench on sinusoids passes at T = 78 ns and 146 ns, and so does the chain on ramps with no top.
     - serious
     - The Models section states that the views are taken on these ramps, and the chain runs at every transition of the index at tt and ss.
       With the clears MN13 and MN14 the chain passes at every point.
       Characterisation on the clock shape of the block is still planned, because the delays depend on the length of the top (row S, plan:model/ierl_clock_shape).
     - ``tests/test_clocked_chain.py``.
   * - K
     - PCN leading PC by 0.5 ns at 4 ns, or by 2 ns at 16 ns, loses a flip although the input arrives a whole ramp early.
       No limit on the skew between PC and PCN is stated.
     - serious
     - None yet. The skew window is to be found by simulation and stated (plan:model/ierl_clock_skew).
       The case was found on the cell without MN13 and MN14.
       With them the cell still loses items when PCN leads or lags PC by 2% of the period (200 ps) at ss and T = 5 ns with 20 fF: the pipeline bench with the phase of PCN moved by 7.2 degrees, on the cell of commit 5737910, gives 16 wrong outputs with PCN leading and 3 with it lagging, and every output right at tt and at T = 20 and 50 ns.
     - Not covered yet.
   * - L
     - One delay table serves both the slowest and the fastest path.
       The fall at 8 ns and 20 fF (2.29 ns) comes from the early items, while falls in a pipeline take 0.32 to 0.40 ns, so a hold check downstream reads about 2 ns too much slack.
       With inputs that return to 0 V, as a stage on PCN drives them, the rise is 1.28 to 1.80 ns against 0.91 ns in the table.
     - serious
     - None yet. A fast library from the pipeline's falls and rise delays under return-to-zero inputs are planned (plan:model/ierl_min_delay).
     - Not covered yet.
   * - M
     - At tt, 60 ns and 1 fF an item arriving 1 ns after PC's 50% rise is lost, which the hold of -0.83 ns allows.
     - moderate
     - None yet. The point is planned with row L.
     - The early-arrival case of ``tests/test_clocked_crosscheck.py`` at tt, listed in ``tests/known_misses``, fails at the same point.
   * - N
     - A stage's input has the transition of the clock before it, 8 ns at an 8 ns PC, while A and A_N carry a max_transition of 4 ns and a data index of 1 and 4 ns.
       OpenSTA extrapolates the setup without a word.
     - moderate
     - None yet. The hold trial takes a data ramp of at most 1.5 ramps of PC, so a wider data index needs another trial (plan:model/ierl_min_delay).
     - Not covered yet.
   * - O
     - With ideal clocks OpenSTA reads the tables at a PC transition of 0, where the cell fails.
     - minor
     - The Models section asks for a transition of at least 4 ns on PC and PCN in the SDC.
     - None. Liberty has no minimum transition.
   * - P
     - Internal energy is drawn from VDD alone and sums to about 0 over a cycle, while PC and PCN deliver 140 to 650 fJ a cycle at 8 ns.
     - moderate
     - Kept, because Liberty draws internal power from the supply pins, and ``signoff`` measures it so.
       The Models section says that power reports from the Liberty leave out the clocks' energy, which the pipeline bench reports.
     - ``signoff`` arcs, energy items of ierl_hv_buf, and the stretch row pipeline_energy.
   * - Q
     - The capacitance of PC leaves out the loads and the flips, so a flip at 4 ns and 1 fF draws 56 fF rather than 38.5 fF, and a driver sized from the Liberty would be too small.
     - moderate
     - The Models section says that the figure is not the load of the clock's driver. Its sizing belongs to the driver (plan:cell/power_clock_driver).
     - ``signoff`` arcs re-simulates the capacitance of PC within its factor.
   * - R
     - With inputs that return to 0 V the capacitance of A is 5.37 fF falling and 5.39 fF rising, against 3.01 fF and 4.29 fF in the Liberty.
     - minor
     - None yet, with row L.
     - ``signoff`` arcs finds the Liberty figure within its factor of its own measurement.
   * - S
     - The delay depends on how long PC stays at VDD, which no index carries: a top of 200 ns gives a rise of 2.14 ns at 8 ns against 0.91 ns.
     - moderate
     - The Models section states the clock shape of the tables.
       The two fall delays that ``signoff`` measures after its long top remain open (andorcheck:arcs in the pending list).
     - ``signoff`` arcs.
   * - T
     - The ``$setuphold`` of the Verilog model took the 4 ns point, and iverilog does not run timing checks.
     - minor
     - It now takes the greatest entries of the tables of tt_3p30V_25C. No simulator on the machine runs timing checks, so they stay untested.
     - ``tests/test_clocked.py``, the specify cases.
   * - U
     - With A and A_N both at 0 V through a cycle, the cell and the Verilog model repeat the last item, while the latch of the Liberty gives X_N = PC.
     - minor
     - The latch is enabled by PCN & (A ^ A_N), so a pair at 0 V on both inputs loads nothing.
       ``signoff`` liberty and arcs pass with it.
     - ``tests/test_clocked.py``, the latch case.
   * - V
     - Five bisection steps over the bracket left 0.42 ns at 4 ns and 1.67 ns at 16 ns, so every setup at 16 ns read 5.00 ns.
     - minor
     - Bisection now runs until the bracket is 0.1 ns wide.
     - ``tests/test_clocked.py``, and the constraint cases of ``tests/test_clocked_crosscheck.py``, which work at the figure and fail 0.2 ns shorter.
   * - W
     - At mos_ff and 125 C, outside the five corners of the architecture, the residual of the cell with clears passes 10% of VDD: 10.5 to 11.1% at 3.3 V for T = 47 to 50 ns with 0.2 µm clears, and 11.0% at 49 ns with the drawn 0.3 µm clears.
       After a flip X_N rises while X still recovers and turns MN13 on, which empties node A before MN6 has brought X down.
       Clears of 0.15, 0.2 and 0.3 µm all fail there, and without clears 20 outputs are wrong.
     - serious
     - None yet. The five corners hold with 5.4 points of margin, so the issue's rule does not call for the gated clear of the architecture, which is the remedy for this point.
     - ``tests/test_corners.py``, the hot fast points; the one at 3.3 V, 125 C and 49 ns is a known miss, and 3.6 V, 125 C and 35.5 ns passes.
   * - X
     - MN13 and MN14 at 0.2 µm, first chosen for their 9.3 points of margin, lie below the 0.30 µm least width for which the kit fits its hv models (the header of ``cornerMOShv.lib``), and the kit's DRC does not check it.
     - serious
     - The clears are 0.3 by 0.45 µm, the size of the architecture, with 5.45 points of margin in the sweep.
     - ``doc/sweeps/ierl_hv_buf.txt`` and ``tests/test_corners.py``, which holds the margin to 2 points.
   * - Y
     - The 5 ns steps of the sweep miss the peak of the residual at ff: 1.09% at 33 ns against 0.70% at 35 ns for 0.2 µm clears.
     - minor
     - The Cells manual quotes the run in 1 ns steps around the peak of the drawn cell as well.
     - The run in 1 ns steps named in the Cells manual, Corners beyond sign-off.
   * - Z
     - With the clears, the hold of A grows as the load shrinks (with 0.2 µm clears at tt and 4 ns, -0.37 ns at 1 fF against -0.68 ns at 20 fF), and ``signoff`` arcs, which loads the outputs with 1 fF, found the cell failing inside the hold of the tables made at 20 fF.
     - serious
     - Hold is characterised at 1 fF, the least load of the index. Setup grows with the load and stays at 20 fF, the pipeline's load, because at ss and 4 ns the stage cannot bring 40 fF back under 10% of VDD.
     - ``signoff`` arcs, and the hold case of ``tests/test_clocked_crosscheck.py``.
   * - AA
     - Setup tables found with 20 fF carried a max_capacitance of 40 fF, and with 40 fF the tabulated setup lost items at every entry of both corners.
     - serious
     - The max_capacitance of X and X_N is the setup load, 20 fF.
     - ``tests/test_setup_load.py``, at both corners.
