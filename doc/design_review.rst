Design review
=============

Before design work began, the plan was tested against concrete cases that break it, and a fix was adopted for every case found.
Rows 1 to 14 come from the first round, in which each case was shown from the kit's rules or from short ngspice runs on schematic netlists with the kit's models.
Rows A and B come from a second round that read the plan and simulated nothing.
Both of these cases hold for the plan as far as reading shows, and neither part exists yet, so no simulation was run for either.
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
     - ``make study`` places the device set with its island 1.8 µm from those edges, between hv_tap cells, beside hv_inv and below a flipped hv_inv row, and the kit's DRC finds no violation.
       ``signoff`` drc, abutment and routed on the drawn heerl_hv_buf are not built yet (plan:cell/heerl_hv_buf, plan:block/central).
   * - 2
     - At 16 tracks the 1.8 µm top inset leaves about 2.8 µm of height for the NMOS and PMOS of heerl_hv_buf together, which is too little for PMOS fingers of 2.5 µm.
     - serious
     - mp1 and mp2 are 3.5 µm wide in two fingers of 1.75 µm (2.2 fF per µm of width in the model), and no NMOS is wider than 1.0 µm.
       The height is proved on hv_inv, ierl_hv_buf and heerl_hv_buf before any further cell is drawn (the architecture, section Template).
     - ``make study`` finds no kit DRC violation in any of the three placements at 16 tracks.
       With full contact coverage the NMOS of heerl_hv_buf fit up to 0.96 µm under the island, and the study draws them at 0.95 µm.
   * - 3
     - The floating node of heerl_hv_buf is clamped near −0.5 V by mn4 and by the mn2 and mn8 stack, whose gates are at 0 V (−0.53 V at T = 10 ns and −0.44 V at 100 ns, at every corner).
       It never reaches the \|Vtp\| of 0.62 V, yet the capacitive formula alone passes the cell.
       The earlier row asking for the node above −0.5 V at ff contradicted the condition and used a corner that ``signoff`` does not run.
     - serious
     - The QA takes the smaller of the capacitive dip and the transient dip and reports the HEERL condition as unmet, as a finding.
       The residual of X is the binding row, and ff remains a project bench (the architecture, section HEERL).
     - Recovery QA on heerl_hv_buf at tt and ss and the residual rows of the pipeline bench, not built yet (plan:deck/recovery_conditions, plan:bench/pipeline).
   * - 4
     - A legal input flip while PC is high sets n4 against n2, and X_N settles at 0.61 V at ss and 0.67 V at tt, above the 10% rail limit of ``logic`` (0.30 V and 0.33 V).
       No sizing of the CVSL blocks of erl_hv_aoi21 avoids it.
     - serious
     - n9 and n10, gated by PCN, are placed in series with the input blocks, so the inputs act only early in the evaluation.
       PC and PCN are declared a legal pair, and PAL-2N and HEERL are driven by ``vectors`` that follow their pipelines (the architecture, sections IERL and Logic model).
     - ``signoff`` logic on ierl_hv_buf and erl_hv_aoi21 at tt and ss, not built yet (plan:cell/ierl_hv_buf, plan:cell/erl_hv_aoi21).
   * - 5
     - Node A of IERL works only inside a window of capacitance.
       With nothing added, X stops at 1.34 V at tt and the stage sticks, and with 4 fF at ss or 5 fF at tt a stale node A keeps the stage from flipping.
       The static inputs of ``signoff`` pass the failing cell.
     - serious
     - Nodes A and B carry a deliberate capacitance to VSS, sized with a four-stage pipeline bench on the extracted netlist whose rows bind at tt and ss.
       The QA reports where node A sits in its window (the architecture, sections IERL and Pipeline bench).
     - Spec rows of the pipeline bench and the recovery QA, not built yet (plan:bench/pipeline, plan:deck/recovery_conditions).
   * - 6
     - The heerl_well_to_vdd fault was meant to trip a well-bias rule, but a well at VDD is legal for IERL, so the rule cannot flag it and ``faults`` would fail.
     - serious
     - The separate well-bias deck and its fault are dropped.
       Well joins become a rule of the power-clock deck, and the recovery QA evaluates each cell at its own well bias (the architecture, section Decks).
     - Cases of the power-clock separation deck and the recovery QA, not built yet (plan:deck/power_clock_separation, plan:deck/recovery_conditions).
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
     - Step times and ngspice run counts measured at every landing, not built yet (plan:tool/characteriser).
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
     - ``signoff`` liberty and arcs, not built yet (plan:tool/characteriser).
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
     - Two-stage chain of the Verilog model simulated with specify delays off, not built yet (plan:model/two_phase_race).
