Cells
=====

The cells are drawn on the 12-track ``HvSite`` row of the row template and use only
``sg13_hv_nmos`` and ``sg13_hv_pmos``. Their schematics are the CDL files in ``cells/``. The
Liberty and Verilog views of the static cells are generated from the netlist that
``signoff extract`` writes. Those of ierl_hv_buf come from its own characteriser, which its
section describes under Models.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - ports
     - devices
     - sites
     - area
   * - ``hv_inv``
     - Y = !A
     - A, Y, VDD, VSS
     - NMOS 1.0/0.45 um, PMOS 2.0/0.4 um
     - 3
     - 7.2576 um2
   * - ``hv_tap``
     - none (well and substrate ties)
     - VDD, VSS
     - none
     - 2
     - 4.8384 um2
   * - ``hv_fill``
     - none (filler)
     - VDD, VSS
     - none
     - 1
     - 2.4192 um2
   * - ``ierl_hv_buf``
     - X = A, X_N = !A, taken as PC rises and returned while PC falls
     - A, A_N, X, X_N, PC, PCN, VDD, VSS
     - 16, listed under ierl_hv_buf below
     - 46
     - 111.2832 um2

``hv_tap`` and ``hv_fill`` are written to Liberty with their area and ``dont_touch`` and
``dont_use`` only. Their extracted netlists hold no device, and their leakage of 0 pW is the
operating point of those netlists.

Area
----

The table sets each cell beside the kit's nearest cell and beside the first template, which
had 16 tracks and no side overhang. The 12-track areas are the ``CELL.area_um2`` figures of the
``signoff run`` in ``.ci/run`` on a clean clone of commit 0a01348.
The 16-track areas are the same figures of the ``signoff run`` of commit 003653d. The kit's
areas are read from its typical Liberty, ``sg13g2_stdcell_typ_1p20V_25C``.

.. list-table::
   :header-rows: 1

   * - cell
     - 12 tracks
     - 16 tracks
     - kit cell
     - kit area
   * - ``hv_inv``
     - 7.2576 um2 (3 sites)
     - 16.128 um2 (5 sites)
     - ``sg13g2_inv_1``
     - 5.4432 um2
   * - ``hv_tap``
     - 4.8384 um2 (2 sites)
     - 12.902 um2 (4 sites)
     - none, the kit's rows carry no tap cell
     - none
   * - ``hv_fill``
     - 2.4192 um2 (1 site)
     - not drawn
     - ``sg13g2_fill_1``
     - 1.8144 um2
   * - ``ierl_hv_buf``
     - 111.2832 um2 (46 sites)
     - not drawn
     - ``sg13g2_dlhq_1``, the kit's latch, with one output
     - 30.8448 um2

ierl_hv_buf has no counterpart in the kit. It takes 3.6 times the area of the kit's latch,
with two outputs, fourteen thick-oxide transistors and two gate capacitors. Its area is the
``ierl_hv_buf.area_um2`` figure of the ``signoff run`` on commit c8a9ee2. Before the clears
MN13 and MN14 it was 96.768 um2 in 40 sites, 3.1 times the latch, in the ``signoff run`` in
``.ci/run`` on a clean clone of commit d98442e.
hv_inv takes 1.33 times the area of ``sg13g2_inv_1``. Both are 0.48 um sites, 3 of them for
hv_inv and 3 for the kit inverter, and the difference is the height: 5.04 um against 3.78 um.

Characterisation
----------------

``make characterise`` extracts the cells with ``signoff extract`` and runs
``python3 -m andorcheck.characterise``. Every ngspice run has its own folder under
``build/characterise/CORNER/CELL/`` with the kit's ``.spiceinit``, one thread, seed 1 and the
kit's ``cornerMOShv`` section of the corner. ``JOBS`` runs go in parallel, all the cores by
default. The results are written to ``build/lib/andorcheck_tt_3p30V_25C.lib``,
``build/lib/andorcheck_ss_3p00V_125C.lib`` and ``build/verilog/CELL.v`` only when every cell has
been characterised at both corners, so a failed run leaves the last good results in place.
``make views`` copies them over the committed ``lib/`` and ``cells/*.v``, and ``signoff``'s
rebuilt check holds the committed Liberty to the rebuilt one.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - corners
     - tt_3p30V_25C (mos_tt, 3.3 V, 25 C) and ss_3p00V_125C (mos_ss, 3.0 V, 125 C)
   * - transition index
     - 0.1, 1, 5, 20 and 60 ns
   * - load index
     - 1, 5, 10, 20 and 40 fF
   * - thresholds
     - delays from 50% to 50%, transitions from 20% to 80%, no derating
   * - input driver
     - a straight ramp from rail to rail, lasting the transition divided by 0.6
   * - run
     - one input pulse per grid point, rising and then falling, each half 2 ramps plus 10 ns
       long. The output must have settled within 1% of its rail before the next edge, or the
       run fails
   * - side states
     - every state of the other inputs that lets the pin through is simulated. Delay and
       transition tables keep the slowest state at each point, and energy tables the mean
   * - input capacitance
     - charge into the pin over the supply, at 1 ns and 5 fF, rise and fall apart.
       ``capacitance`` is their mean, and the largest over the side states is kept
   * - leakage
     - power from VDD at the operating point of each input state. ``cell_leakage_power`` is the
       mean of the states
   * - internal energy
     - energy from VDD over each half of the pulse, less leakage over that half, and less
       C_L VDD^2 on a rising output
   * - Verilog delays
     - the ``cell_rise`` and ``cell_fall`` entries of tt_3p30V_25C at 1 ns and 20 fF

ierl_hv_buf is characterised on ramps of its own power clock, as its section describes under
Models. No table point was added to the 5-by-5 grid. In the ``signoff run`` of ``.ci/run`` on a clean
clone of commit 0a01348, the arcs check compared each edge of ``hv_inv`` at one grid point and
at three bends, at both corners, and every one lay within its bound.

Comparison with the kit
-----------------------

The table gives ``hv_inv`` beside the kit's ``sg13g2_inv_1``. The supplies differ: ``hv_inv``
runs at 3.3 V on the thick-oxide devices and ``sg13g2_inv_1`` at 1.2 V on the core devices,
so its energy is not comparable as a design choice, only as a cost. Delays and energy are
taken at a 1 ns input transition and a 20 fF load. Energy is ``rise_power`` plus
``fall_power``.

.. list-table::
   :header-rows: 1

   * - figure
     - hv_inv, tt_3p30V_25C
     - hv_inv, ss_3p00V_125C
     - sg13g2_inv_1, typ 1.2 V 25 C
   * - supply
     - 3.3 V
     - 3.0 V
     - 1.2 V
   * - area (um2)
     - 7.2576
     - 7.2576
     - 5.4432
   * - rise delay (ps)
     - 322.9
     - 380.6
     - 305.4
   * - fall delay (ps)
     - 202.7
     - 310.3
     - 301.6
   * - input capacitance (fF)
     - 5.657
     - 5.407
     - 2.867
   * - leakage (pW)
     - 0.637
     - 72.3
     - 63.0
   * - internal energy (fJ)
     - 261.4
     - 118.2
     - 6.637

The ``hv_inv`` figures come from the run of ``make views`` that wrote the committed ``lib/``
files of commit 0a01348, and the rebuilt check of that commit's clean-clone ``.ci/run`` found
them equal to its own characterisation. The delays and energy are grid points of its
tables, made by the runs ``build/characterise/CORNER/hv_inv/A_Y__1ns_20fF``, the capacitance by
``A_Y__1ns_5fF`` and the leakage by ``leakage_A0`` and ``leakage_A1``. The kit's figures are read
from its typical Liberty, ``sg13g2_stdcell_typ_1p20V_25C``, and interpolated between its table
points (1 ns between 0.6408 and 1.263 ns, 20 fF between 1 and 23.4 fF) by
``andorcheck.liberty``. ``tests/test_docs.py`` reads both Liberty files again and holds this
table to them.

Against the 16-track hv_inv of commit ade75e0, the input capacitance fell from 5.996 fF to
5.657 fF at tt, because the gate wiring is shorter, and the delays moved by less than 1%.
The fall of ``hv_inv`` is faster than the kit's at the same load, and its rise is close. Its
internal energy at a 1 ns input is forty times the kit's. At a 0.1 ns input the same sum is
42.4 fJ, so most of the 261.4 fJ is short-circuit current, which flows while the input passes
between 0.6 V and 2.7 V and both devices conduct. It falls to 118.2 fJ at ss, where the
thresholds are higher and the supply lower.

ierl_hv_buf
-----------

ierl_hv_buf is the IERL buffer and inverter of the Tsinghua paper (Power Optimization Methods
of Energy Recovery Circuits, section 3.1) on the hv devices. It evaluates while its power clock
PC rises, holds X = A and X_N = !A while PC is high, and returns the charge of the high output
to PC while PC falls. A stage on the other phase connects its PC pin to the PCN net and its PCN
pin to the PC net. The PMOS sit in the row well at VDD.

.. list-table::
   :header-rows: 1

   * - device
     - drain, gate, source
     - W/L (um)
     - role
   * - MP1, MP2
     - X, X_N, PC and X_N, X, PC
     - 2.0/0.4
     - cross-coupled pair from PC, part of both the charge and the recovery path
   * - MN1, MN2
     - X, X_N, VSS and X_N, X, VSS
     - 1.0/0.45
     - cross-coupled pull-downs that hold the low output
   * - MN3, MN4
     - X, A, C3 and X_N, A_N, C4
     - 1.0/0.45
     - charge path from PC under the input
   * - MN9, MN10
     - C3, PCN, PC and C4, PCN, PC
     - 3.0/0.45, three fingers
     - let the input act only while PCN is high
   * - MN6, MN8
     - PC, NA, X and PC, NB, X_N
     - 2.0/0.45, two fingers
     - recovery path under the sampled node
   * - MN5, MN7
     - NA, PC, X and NB, PC, X_N
     - 0.6/0.45
     - sample the output onto node A (NA) or B (NB)
   * - MN13, MN14
     - NA, X_N, VSS and NB, X, VSS
     - 0.3/0.45
     - clear node A while X_N is high and node B while X is high
   * - MCA, MCB
     - VSS, NA, VSS and VSS, NB, VSS
     - 1.0/0.8
     - gate capacitors that set nodes A and B inside their window

Two sizes depart from the architecture, each because of a run on the extracted cell, and the
deliberate capacitance takes another form. MN6 and MN8 are 2.0 um instead of 1.0 um, because on
the first drawn cell, with 1.0 um, the window of node A was one 0.25 fF step wide. Its wiring
added 2.0 fF to node A, 0.6 fF of it to X, which the schematic pipeline of the architecture did
not have. In the drawn cell, as ``signoff extract`` writes it for commit 624f5ae, the wiring of
node A is 2.48 fF, 0.79 fF of it to X. MN5 and MN7 are 0.6 um instead of 0.3 um, which in the
sweeps made while the cell was sized lowered the residual at ss and T = 5 ns and widened the
window. The capacitance is a gate capacitor rather than the ideal 2.75 fF of the
architecture, because ``signoff`` lvs refuses ideal elements. At the 5.6 fF/um2 of the
architecture its 0.8 um2 of gate are about 4.5 fF in inversion. Its length of 0.8 um centres
the window that the clears moved.

Layout
~~~~~~

The cell is 46 sites wide, 22.08 um by 5.04 um, or 111.2832 um2. The NMOS row holds, from the
left, MCB, MN7, the chain MN8 MN10 MN4 on one diffusion, MN14, the latch MN2 MN1 under MP2 MP1,
MN13, the chain MN3 MN9 MN6 and then MN5 and MCA. Every strip and gate pad that leaves its
device rises on a Metal2 column to a Metal1 line above the NMOS row. Only the latch has PMOS,
so the rest of the row well carries those lines. PC and PCN run across the cell on Metal3 and
reach their devices through Metal2 columns that carry no other net. The clears sit beside the
latch, whose columns carry X and X_N, and reach them on Metal2 at the height of the gate vias:
MN14 the gate column of MN2 and MP2, and MN13 the column that takes X_N to MN1 and MP1. Their
drains join the lines of nodes A and B on track 6, which therefore run from the clears to the
gate capacitors.

.. list-table::
   :header-rows: 1

   * - pin
     - layer and track
     - LEF use
   * - A, A_N
     - Metal1, track 10 (4.20 um), A over the right half and A_N over the left
     - SIGNAL, input
   * - X, X_N
     - Metal1, track 8 (3.36 um), X to the right of the latch and X_N to its left
     - SIGNAL, output
   * - PC
     - Metal3, track P (1.68 um), the whole width
     - POWER
   * - PCN
     - Metal3, track Q (2.52 um), the whole width
     - POWER
   * - VDD, VSS
     - Metal1 rails
     - POWER, GROUND

The signal pins are 0.24 um tall, not 0.26 um, so that lines on tracks two apart keep M1.b.
They lie above the NMOS row, in the part of the row well that holds no PMOS, so the template's
rule for pins between the NMOS and PMOS strips (tracks 4 and 5 only) does not apply to them.
The internal lines of nodes A and B run on track 6. In the ``signoff run`` on commit c8a9ee2,
``signoff`` passed ierl_hv_buf in drc, abutment (every pair and flip with hv_inv, hv_tap,
hv_fill and itself), lvs, pex, lef and original. Its logic and one of its arcs stand in the
pending list, as its section Models describes.

Pipeline bench
~~~~~~~~~~~~~~

``benches/pipeline.sp`` runs four stages on alternating phases (PC, PCN, PC, PCN), with 20 fF
on every output, on the netlist that ``signoff extract`` writes. The clocks are the two-phase
sinusoid PC = VDD/2 (1 - cos(pi t/T)) and its complement. The data are 0 1 1 0 0 1 0 1 1 0 0 0,
one item per clock period, applied as A = d v(PCN) and A_N = (1 - d) v(PCN), as a stage on PCN
would drive them, and change only where PCN is at 0 V. ``python3 -m andorcheck.pipeline post``
judges the waveform.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row
   * - mismatches
     - outputs that differ from the data at the peak of their own clock, (2n + k) T for item n
       in stage k; the true rail must be at least 90% of VDD and the false one at most 10%
     - binding, at most 0
   * - residual_pct
     - the highest of both rails of every stage at the trough after each peak, in % of VDD
     - binding, at most 10
   * - delay_ps
     - from PC to X of stage 1 at VDD/2, the greatest over the items that are a 1
     - stretch
   * - energy_fj
     - energy drawn from PC and PCN from 4T to 22T (nine clock periods), per stage and
       period
     - stretch
   * - vss_share_pct
     - the part of that energy carried to VSS, taken as the VSS current of each stage times
       the voltage of its own clock
     - stretch

The rows are stated for clock sources of at most 200 ohm in series with each clock net of two
stages, and at ss and T = 5 ns a source of 1 kohm fails the residual row. The run behind this is
the bench with a resistor between each source and its net and the input pair still taken from
the source, on the cell of commit 5737910 at tt and ss and T = 5, 20 and 50 ns: the highest
residual is 6.28% at 200 ohm and 14.40% at 1 kohm, both at ss and 5 ns, with no wrong output.

The post-processing checks itself against ngspice's own measures in the same run and fails the
run when they disagree: the residual of X_N of stage 4 at 17T within 2 mV, the delay of item 1
within 2 ps, and the energy from PC and the energy of stage 1 to VSS within 1%.
``benches/pipeline_inv.sp`` is the static reference, four hv_inv on VDD with the same data,
edges of 0.5 ns and 20 fF on every output. Its energy is drawn from VDD over the same window.

Node-A window
~~~~~~~~~~~~~

``make window`` adds a capacitance cadd at nodes A and B of every stage of the pipeline bench
and runs it through ``signoff sim`` at both signed-off corners and T = 5, 20 and 50 ns. A step
works when the binding rows hold at all six. The two edges found there are then run at ff, sf
and fs over T = 5 to 50 ns in 5 ns steps, and an edge that fails there moves inward by a step.
The table gives the worst residual in % of VDD at the signed-off corners, with the number of
wrong outputs where there are any. The run is ``make window`` on the cell of commit 8a7c049.

.. list-table::
   :header-rows: 1

   * - cadd (fF)
     - tt, 5 ns
     - tt, 20 ns
     - tt, 50 ns
     - ss, 5 ns
     - ss, 20 ns
     - ss, 50 ns
     - result
   * - -1.25
     - 0.19
     - 0.01
     - 0.00
     - 11.43
     - 0.05
     - 0.01
     - fails
   * - -1.00
     - 0.16
     - 0.01
     - 0.00
     - 9.71
     - 0.04
     - 0.01
     - works
   * - -0.75
     - 0.14
     - 0.01
     - 0.00
     - 8.15
     - 0.04
     - 0.01
     - works
   * - -0.50
     - 0.13
     - 0.01
     - 0.00
     - 6.76
     - 0.04
     - 0.01
     - works
   * - -0.25
     - 0.12
     - 0.01
     - 0.00
     - 5.57
     - 0.03
     - 0.01
     - works
   * - +0.00
     - 0.11
     - 0.01
     - 0.00
     - 4.56
     - 0.03
     - 0.01
     - works
   * - +0.25
     - 0.11
     - 0.01
     - 0.00
     - 3.73
     - 0.03
     - 0.01
     - works
   * - +0.50
     - 0.11
     - 0.01
     - 0.00
     - 3.05
     - 0.03
     - 0.01
     - works
   * - +0.75
     - 0.11
     - 0.01
     - 0.00
     - 2.52
     - 0.03
     - 0.00
     - works
   * - +1.00
     - 0.11
     - 0.01
     - 0.00
     - 2.19 (9 wrong)
     - 0.02
     - 0.00
     - fails
   * - +1.25
     - 0.11
     - 0.01
     - 0.00
     - 1.80 (8 wrong)
     - 0.02
     - 0.00
     - fails

At tt and ss the window runs from cadd = -1.00 fF to +0.75 fF in the steps of the sweep. The
lower edge is set by the residual at ss and 5 ns, the upper by wrong outputs at ss and 5 ns.
Beyond sign-off the lower edge is thinner. At -1.00 fF the residual at ff reaches 9.92% at
40 ns, and the run at sf and 30 ns stops with a time step too small at node A, where the
negative cadd leaves almost no capacitance at low voltage, so that step gives no verdict and
counts as failing. At -0.75 fF the highest residual at ff, sf and fs is 8.20% (ff, 35 ns), and
at +0.75 fF 0.75% (ff, 30 ns), with no wrong output. The window common to the five corners is
therefore -0.75 to +0.75 fF, and its middle is the drawn cell.

The clears moved the window. Without them, in ``python3 -m andorcheck.window`` on commit
78fb023, it ran from -0.50 to +0.25 fF, and its upper edge was a stale node A that kept MN6 on
while PC rose at tt and 5 ns. The same command with ``--low -0.75 --high 4.0``, at tt and ss
only, on a version of the cell with 0.2 um clears and MCA and MCB at 1.0 by 0.68 um, which was
not committed, found it working from -0.25 to +1.25 fF, middle +0.50 fF, with wrong outputs at
ss and 5 ns from +1.50 fF. Lengthening MCA and MCB to 0.8 um lowered the residual at ss and 5 ns
from 6.98% to 4.56%, the figure of that version at about +0.5 fF. With the clears at 0.3 um the
window of the drawn cell has its middle at -0.125 fF at tt and ss and at 0 fF over the five
corners.

Results
~~~~~~~

The figures come from the ``signoff run`` on commit c8a9ee2, the cell of commit 8a7c049 with
its rebuilt views.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 5 ns
     - tt, 20 ns
     - tt, 50 ns
     - ss, 5 ns
     - ss, 20 ns
     - ss, 50 ns
   * - wrong outputs
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - worst residual (% of VDD)
     - 0.11
     - 0.01
     - 0.00
     - 4.56
     - 0.03
     - 0.01
   * - delay PC to X (ps)
     - 775
     - 644
     - 476
     - 1308
     - 1372
     - 1157
   * - energy per stage and period (fJ)
     - 150.4
     - 372.6
     - 857.4
     - 136.7
     - 173.4
     - 376.6
   * - share to VSS (%)
     - 74.3
     - 95.6
     - 98.6
     - 62.7
     - 88.1
     - 96.5
   * - hv_inv chain, energy per stage and period (fJ)
     - 89.5
     - 89.6
     - 89.5
     - 71.5
     - 72.1
     - 71.8

The energy of ierl_hv_buf grows with T instead of falling as 1/T, and from 20 ns it is several
times that of the static chain. Almost all of it goes to VSS. The schematic pipeline of the
architecture gave 154, 428 and 1008 fJ at tt, with other data and the narrower MN5 to MN8. The
cell without clears and with 0.68 um gate capacitors drew 156.7, 385.5 and 914.6 fJ at tt in the
run of commit d98442e, so the clears cost no energy there. The flip bench
(``python3 -m andorcheck.stagebench flip``) probes MN4, the three fingers of MN10 and MN2 of
stage 2 with 0 V sources in a copy of the extracted cell. Between 6T and 7T stage 2 returns a 1
while stage 1 evaluates the 0 that follows, and between 4T and 5T it returns a 1 that is
repeated.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 5 ns
     - tt, 20 ns
     - tt, 50 ns
     - ss, 5 ns
     - ss, 20 ns
     - ss, 50 ns
   * - MN4 into X_N after a flip (fC)
     - 65.0
     - 408.5
     - 990.6
     - 19.2
     - 183.5
     - 491.3
   * - MN10 from PC after a flip (fC)
     - 37.4
     - 380.9
     - 964.7
     - -4.4
     - 159.8
     - 467.6
   * - MN2 into VSS after a flip (fC)
     - 49.0
     - 351.5
     - 850.4
     - 8.4
     - 160.4
     - 431.9
   * - MN4 into X_N after a repeat (fC)
     - 0.08
     - 0.06
     - 0.06
     - 0.10
     - 0.07
     - 0.06

After a flip, PC drives through MN10 and MN4 into X_N, which MN2 holds at VSS, for as long as
the recovery lasts. A 20 fF output at 3.3 V holds 66 fC, so at 20 ns the charge through this
path is about five times what the load itself returns. After a repeat the path carries almost
nothing. The bench fails its run unless the charge that MN4 conducts equals that of MN10 within
10 fC, once the charge that each moves in the repeat is taken off. In the repeat MN10 returns
about 22 fC to PC at tt and 19 fC at ss as PCN swings its gates. The difference is printed
and held by a binding row too. ierl_sp_hv_buf is the
project's remedy (plan:cell/ierl_sp_hv_buf).

Setup and hold
~~~~~~~~~~~~~~

``python3 -m andorcheck.stagebench constraints`` shifts the input of the first stage of a
two-stage chain against its clocks, with data that flip at every item. Setup is the latest
50% rise of the input before PC starts to rise, hold the earliest 50% fall after it, each found
by five bisection steps between a working shift and a shift of one ramp, which fails (T/32
resolution). In the pipeline the input rises T/2 before and falls T/2 after that point.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 5 ns
     - tt, 20 ns
     - tt, 50 ns
     - ss, 5 ns
     - ss, 20 ns
     - ss, 50 ns
   * - setup (ns)
     - -1.88
     - -7.50
     - -20.31
     - -1.72
     - -7.50
     - -20.31
   * - hold (ns)
     - 2.19
     - 7.50
     - 15.62
     - 2.34
     - 8.12
     - 18.75

The setup is negative: the input may arrive up to about a third of T after PC starts to rise,
because MN9 and MN10 still conduct while PCN falls. The hold is not: the input must stay until
14T/32 after that point at tt and 5 ns, and 15T/32 at ss and 5 ns, while in the pipeline it
falls at T/2. The margin is least at ss and 5 ns, one bisection step, and grows with T to six
steps. On the cell without clears, at commit d98442e, it was one or two steps at every point.
Each figure is the same at both corners to within two steps. The bench also prints both margins
as a share of T, and binding rows hold each at 0 or more, so a search that does not run fails
the spec check instead of leaving a stretch row unmeasured. One trial at tt and 50 ns stopped
with a time step too small at node C4 at the default tolerance, and the search decks run at a
relative tolerance of 5e-4.

Models
~~~~~~

The Verilog model ``cells/ierl_hv_buf.v`` loads its state on the rising PC and drives
X = PC & state and X_N = PC & !state. It keeps the last complementary value of A and A_N and
loads that value, because in a zero-delay simulation the inputs of a stage return to 0 in the
same time step in which its PC rises. ``tests/test_clocked_model.py`` runs a two-stage chain of
the model in iverilog with its specify delays off, the second stage on PCN. The chain passes all
twelve items with either clock assigned first, and a copy that loads A itself loses 11 of its 23
checks in both orders.

Liberty describes the stage as a latch, in the manner of the kit's clock-gating cells. In the
``signoff`` configuration PC and PCN are a legal pair, and so are A and A_N.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - group
     - content
   * - ``latch (IQ, IQN)``
     - enable PCN & (A ^ A_N), data A. A pair at 0 V on both inputs loads nothing, and the
       stage repeats its last item, as the cell and the Verilog model do
   * - X, X_N
     - functions PC & IQ and PC & IQN, each with a combinational positive-unate arc from PC
   * - PC, PCN
     - inputs with ``clock : true``. The LEF gives them DIRECTION INPUT and USE POWER
   * - A, A_N
     - ``setup_rising`` and ``hold_rising`` against PC. A rising brings a 1 and A_N rising a 0,
       so A_N carries A's tables with the senses exchanged

``andorcheck/clocked.py`` characterises the stage within ``make characterise``, on the netlist
that ``signoff extract`` writes, with the folders, threads and seed of the static cells.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - clocks
     - PC rises, stays at VDD and falls in one ramp each, with no dwell at 0 V. PCN is its
       complement. A transition is the 20% to 80% time, 0.6 of the ramp
   * - PC transition index
     - 4, 8, 16, 32 and 60 ns. A sinusoidal ramp of length T has a transition of 0.41 T, so the
       index covers T from about 10 ns to 150 ns
   * - load index
     - 1, 5, 10, 20 and 40 fF, on X and on X_N
   * - max_capacitance
     - 20 fF on X and on X_N. The setup tables have no load index, so a timer applies them to
       every load up to this value, and setup is found with it. A greater load needs a longer
       setup (with 40 fF, ``tests/test_setup_load.py`` at commit 75c6db5 lost items at every
       entry of both corners), and at ss and 4 ns the stage leaves 40 fF above 10% of VDD at
       the trough
   * - input pair
     - complementary, 1 ns transition, items 0 1 1 0 0 1 0. Every point runs twice, with each
       item arriving at the middle of the fall before it, as in a pipeline, and with each item
       arriving early, at the middle of the top before it
   * - delay and transition
     - PC at 50% to the output at 50%, and the output from 20% to 80%. The slowest cycle of
       both runs, which hold a flip and a repeat of each output
   * - internal energy
     - energy from VDD over the rise and the first half of the top, and over the second half
       and the fall, less leakage, as the mean of the flips' mean and the repeats' mean. PC and
       PCN are input pins, so the energy that they give the stage and its loads is their
       drivers', and a power report from the Liberty leaves it out. The pipeline bench reports
       it
   * - PC and PCN capacitance
     - charge that PC gives over its rise and the first half of the top, less the load's, over
       VDD, for repeated items at 4 ns and 1 fF. A flip adds the current of the two sides
       fighting and is left out, so the figure is not the load of the clock's driver. PCN's is
       the charge that it gives as it rises
   * - A and A_N capacitance
     - charge over each edge of the pair at 4 ns and 1 fF, the greatest
   * - leakage
     - power from every source at the operating point with PC at 0 V or VDD and each item.
       ``cell_leakage_power`` is the mean of the four states
   * - setup and hold
     - 2 by 2, PC at 4 and 16 ns, the pair at 1 and 4 ns. Setup grows with the load and hold as
       the load shrinks, so setup is found with the max_capacitance on both outputs and hold
       with 1 fF, the least of the index. Setup brings the new item before PC's 50% rise. Hold
       brings the old item at the middle of the top before and takes it away after PC's 50%
       rise. A trial works when every cycle shows its
       item above 90% of VDD at the middle of the top, the other output below 10%, and both
       outputs below 10% at the trough. Bisection runs between an offset of one ramp, which
       must work, and one of minus one ramp for setup or minus half a ramp for hold, which must
       fail, until the bracket is 0.1 ns wide
   * - Verilog
     - delays at 8 ns and 20 fF of tt_3p30V_25C, and ``$setuphold`` with the greatest setup and
       hold of its tables

The index starts at 4 ns because at 2 ns and 40 fF at ss the same bench leaves X above 20% of
VDD at the trough, so its fall has no 20% crossing. A faster PC lies outside the tables, and
Liberty has no minimum transition, so the SDC of a block must give PC and PCN a transition of
at least 4 ns. With ideal clocks a timer reads the tables at a transition of 0.

The tables hold for these ramps, with a top of one ramp. The delays change with the length of
the top, which no index carries. ``tests/test_clocked_chain.py`` runs four stages on the same
ramps at every transition of the index at tt and ss, and every point passes. Without the clears
the chain lost items at tt from 32 ns while the pipeline bench on sinusoids passed (design
review, row J).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - PC to X, rise and fall at 8 ns and 20 fF (ns)
     - 0.590, 1.431
     - 1.141, 3.108
   * - PC to X_N, rise and fall at 8 ns and 20 fF (ns)
     - 0.591, 1.360
     - 1.137, 2.988
   * - setup of a rising and a falling A at 4 ns and 1 ns (ns)
     - 1.09, 1.09
     - 1.25, 1.25
   * - hold of a rising and a falling A at 4 ns and 1 ns (ns)
     - -0.44, -0.44
     - 0.26, 0.34
   * - setup and hold of a rising A at 16 ns and 1 ns (ns)
     - 2.71, -1.22
     - 3.59, -1.07
   * - max_capacitance of X and X_N (fF)
     - 20, 20
     - 20, 20
   * - capacitance of PC, PCN (fF)
     - 40.5, 20.7
     - 39.6, 20.0
   * - capacitance of A, rise and fall (fF)
     - 4.28, 3.01
     - 4.17, 3.02
   * - leakage with PC at 0 V and at VDD (pW)
     - 0.014, 2.3
     - 138, 218
   * - ngspice runs
     - 222
     - 222

The fall is slower than the rise because in the early runs the next item of the other value
stands at the input through the whole fall. The figures are those of ``make characterise`` on
the cell of commit 8a7c049, committed in c8a9ee2, and the max_capacitance is that of the run at
commit 0e9dafe, which left every table unchanged. ``tests/test_docs.py`` holds this table to the
Liberty files. The clears made the stage faster: on the cell without them, at commit
74c55d6, the rise and fall of X at tt were 0.909 and 2.288 ns. Every point of both corners now
takes the early item as well, which the latch lets arrive at any time while PCN is low, and
``tests/test_clocked_crosscheck.py`` requires it. Without the clears the early run at tt, 60 ns
and 1 fF lost the flip of its fifth item.

``tests/test_clocked_crosscheck.py`` holds the figures to simulations of its own. A deck written
there, measured by ngspice's own ``meas`` statements, agrees with the delays and internal
energies of both outputs at 8 ns and 20 fF within 2% or 5 ps, and with the capacitances of PC
and A at 4 ns and 1 fF within 2%. The rising setup and hold at 4 ns and 1 ns work in that deck
and fail 0.2 ns shorter. ``tests/test_setup_load.py`` runs every entry of the setup tables at
both corners with a flip on every cycle, each new item at the tabulated setup before PC's 50%
rise, once with 1 fF and once with the max_capacitance on both outputs, and the stage must take
every item. The pipeline bench's own search
(``andorcheck.stagebench``) at tt and T = 20 ns is compared with the characteriser's at a
transition of 0.41 T for the clock and the pair, after moving the bench's figures from the
start of PC's rise to its 50% point. They agree within T/10. The bench's input returns to 0 V
where the characteriser's takes the other value, and its ramps are sinusoids.

Sign-off
^^^^^^^^

In ``signoff run`` on commit c8a9ee2 the liberty, lef and rebuilt checks pass for ierl_hv_buf.
Its arcs check re-simulated 74 items of the cell at both corners: 20 transitions, 20 delays,
8 capacitances, 8 setups, 8 holds, 6 leakage states and 4 energies. All pass but one fall delay
of X at ss and 4 ns (1577 ps in the table, 1464 ps in ``signoff``), which remains open, as did
two such delays on the cell without clears at commit 74c55d6. The holds pass because they are
found at 1 fF. With the clears, holds found at 20 fF left the cell failing inside the tables at
tt and 4 ns in ``signoff``, which loads the outputs with 1 fF (design review, row Z).
``signoff`` holds PC at VDD for its whole step before the
fall, and after so long a top the fall is faster than after the one-ramp top of the characteriser,
which stands in for a sinusoid. Runs of the arc bench at ss, 4 ns and 5 fF with early items gave
falls of 1.62, 1.59, 1.55 and 1.52 ns after tops of 1, 2, 4 and 8 ramps, against 1.51 ns in
``signoff``. They were made while the characteriser was written, with a length of the top that the
committed code no longer takes, so only the first figure can be rerun from it. The characteriser
keeps the slower figure.

The logic check cannot judge the cell at the step that it takes from the Liberty. It moves PC
and PCN by linear edges of a 120th of its step and holds each vector for the rest of the step,
and that step is 23.5 ns, so the edges take 0.2 ns. The stage then loses the flip of step 4,
the first 1 after 0s, because PCN has fallen before the input can act. In ``signoff run`` on
commit c8a9ee2 it fails at that step, as it did on commit 74c55d6 without the clears.

The clears changed what the stage needs. Without them it lost items after a long dwell at
either rail, and ``signoff run --only logic`` with ``step_ns`` of 60 to 7200 on a copy of the
configuration failed at every step. With them, ``tests/test_clocked_crosscheck.py`` shows the
stage flipping on ramps of 5 ns after 100 ns at each rail, and losing items on the 0.2 ns
edges and 23.3 ns dwells of ``signoff``. On a copy of the configuration with ``step_ns`` of 600,
800 and 2400 for ierl_hv_buf, logic passes all 13 items. The same setting makes the arcs check
hold PC at VDD for the whole step before each fall, and with 800 ns it found 14 fall delays and
slews of the cell 6 to 21% faster than the tables, so the configuration keeps the step from the
Liberty. The item stays open with a reason that starts with ``tool:``, and the pipeline bench
stands in with its binding rows pipeline_match and pipeline_residual at tt and ss.

Corners beyond sign-off
~~~~~~~~~~~~~~~~~~~~~~~

``make sweep`` runs the pipeline bench on the extracted cell at the fast corner of the
architecture (mos_ff, 3.6 V, -40 C) and at the kit's skewed corners mos_sf and mos_fs at 3.3 V
and 25 C, for T = 5 to 50 ns in 5 ns steps. It makes 30 ngspice runs and writes
``doc/sweeps/ierl_hv_buf.txt`` with the wrong outputs, the worst residual and the lowest high
output of each point, and names the commit and the sha256 of the netlist. The table below
gives the worst point of each corner, from the committed run on the cell of commit 8a7c049.

.. list-table::
   :header-rows: 1

   * - corner
     - worst T (ns)
     - wrong outputs
     - residual (% of VDD)
     - lowest high output (% of VDD)
   * - ff_3p60V_m40C
     - 30
     - 0
     - 4.55
     - 99.99
   * - sf_3p30V_25C
     - 5
     - 0
     - 0.15
     - 99.80
   * - fs_3p30V_25C
     - 5
     - 0
     - 0.10
     - 99.69

The cell keeps 5.45 points of VDD under the 10% limit everywhere in the sweep. The
architecture asks for a clear that is gated off while its own output recovers if that margin
falls below 2 points, which it does not. ``tests/test_corners.py`` runs the bench at the three
corners for T = 5, 20 and 50 ns and at the worst T of each corner, which it takes from the
committed table, and requires every output right and every residual within 10% of VDD. The
run at the worst T must repeat the table's residual within 0.05 points, the table must name the
sha256 of the netlist of the build, so a changed cell fails until the sweep is run again, and
the table's margin must be 2 points or more.

Without MN13 and MN14 a node A or B left near 1.2 V after a recovery turns MN6 or MN8 on again
in the next evaluation, and the cell gave wrong outputs at ff and sf at every T and at fs at
5 ns (design review, row F). ``tests/test_clears.py`` removes both clears from a copy of the
extracted netlist with the patch ``tests/faults/ierl_no_clears.patch``, and the pipeline at ff
and T = 20 ns then gives wrong outputs.

The clears must be weak. On a data flip the other output rises while the recovery still runs
and turns the clear on early, which cuts MN6 off before X has returned, and a larger clear also
loads the outputs. The other sizes below were each swept with ``python3 -m andorcheck.sweep
ierl_hv_buf --out`` on the drawn cell with only the CDL of the clears changed, and their tables
are in ``doc/sweeps/`` beside that of the drawn cell. Each table names its commit.

.. list-table::
   :header-rows: 1

   * - MN13, MN14 W/L (um)
     - worst at ff
     - worst at sf and fs
     - margin (points of VDD)
   * - 0.3/0.45, drawn
     - 4.55% at 30 ns
     - 0.15% and 0.10% at 5 ns
     - 5.45
   * - 0.2/0.45
     - 0.70% at 35 ns
     - 0.15% and 0.10% at 5 ns
     - 9.30
   * - 0.15/0.45
     - 0.94% at 35 ns
     - 0.15% and 0.10% at 5 ns
     - 9.06
   * - 0.3/0.6
     - 3 wrong outputs at 5 ns
     - 0.15% and 0.10% at 5 ns
     - none
   * - 0.3/0.75
     - 4 wrong outputs at 5 ns
     - 0.15% and 0.10% at 5 ns
     - none

0.3 by 0.45 um is the size of the architecture and the least width for which the kit fits its
hv models (0.30 to 10 um, in the header of ``cornerMOShv.lib``). Narrower clears keep more
margin, but the figures for them rest on the model where it was not fitted, so they are not
used. Longer clears lose the evaluation at ff on fast ramps. The 5 ns steps of the sweep can miss
the peak at ff, and ``python3 -m andorcheck.sweep ierl_hv_buf --corners ff_3p60V_m40C --ramps
26,27,28,29,31,32,33,34`` on the same netlist put it at 4.93% at 32 ns, still 5.07 points under
the limit.

A review probe ran the bench at points outside the five corners. At mos_ff, 3.3 V and 125 C the
residual passes the limit for T = 47 to 50 ns, 11.0% at 49 ns with the drawn cell, because X_N
rises while X still recovers after a flip and MN13 empties node A before MN6 has brought X
down. Clears of 0.15 and 0.2 um fail there too. At 3.6 V, 125 C and 35.5 ns the drawn cell
passes. ``tests/test_corners.py`` runs both points, and the first is a known miss (design
review, row W). The gated clear of the architecture, which stays off while its own output
recovers, is the remedy for that point and is not built, because the five corners keep more than
2 points of margin without it.
