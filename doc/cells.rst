Cells
=====

The cells are drawn on the 12-track ``HvSite`` row of the row template and use only
``sg13_hv_nmos`` and ``sg13_hv_pmos``. Their schematics are the CDL files in ``cells/``. The
Liberty and Verilog views of the static cells are generated from the netlist that
``signoff extract`` writes. The Verilog model of ierl_hv_buf is not generated and has no
Liberty yet.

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
     - 14, listed under ierl_hv_buf below
     - 40
     - 96.768 um2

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
     - 96.768 um2 (40 sites)
     - not drawn
     - ``sg13g2_dlhq_1``, the kit's latch, with one output
     - 30.8448 um2

ierl_hv_buf has no counterpart in the kit. It takes 3.1 times the area of the kit's latch,
with two outputs, twelve thick-oxide transistors and two gate capacitors. Its area is the
``ierl_hv_buf.area_um2`` figure of the ``signoff run`` in ``.ci/run`` on a clean clone of
commit d98442e.
hv_inv takes 1.33 times the area of ``sg13g2_inv_1``. Both are 0.48 um sites, 3 of them for
hv_inv and 3 for the kit inverter, and the difference is the height: 5.04 um against 3.78 um.

Characterisation
----------------

``make characterise`` extracts the cells with ``signoff extract`` and runs
``python3 -m andorcheck.characterise``. Every ngspice run has its own folder under
``build/characterise/CORNER/CELL/`` with the kit's ``.spiceinit``, one thread, seed 1 and the
kit's ``cornerMOShv`` section of the corner. The runs go in parallel over the cores. The
results are written to ``lib/andorcheck_tt_3p30V_25C.lib``, ``lib/andorcheck_ss_3p00V_125C.lib``
and the ``specify`` blocks of ``cells/*.v``.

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
   * - MCA, MCB
     - VSS, NA, VSS and VSS, NB, VSS
     - 1.0/0.68
     - gate capacitors that set nodes A and B inside their window

Two sizes depart from the architecture, each because of a run on the extracted cell, and the
deliberate capacitance takes another form. MN6 and MN8 are 2.0 um instead of 1.0 um, because on
the first drawn cell, with 1.0 um, the window of node A was one 0.25 fF step wide. Its wiring
added 2.0 fF to node A, 0.6 fF of it to X, which the schematic pipeline of the architecture did
not have. In the drawn cell, as ``signoff extract`` writes it for commit 624f5ae, the wiring of
node A is 2.48 fF, 0.79 fF of it to X. MN5 and MN7 are 0.6 um instead of 0.3 um, which in the
sweeps made while the cell was sized lowered the residual at ss and T = 5 ns and widened the
window. The capacitance is a gate capacitor rather than the ideal 2.75 fF of the architecture,
because ``signoff`` lvs refuses ideal elements. At the 5.6 fF/um2 of the architecture its 0.68
um2 of gate are about 3.8 fF in inversion.

Layout
~~~~~~

The cell is 40 sites wide, 19.20 um by 5.04 um, or 96.768 um2. The NMOS row holds, from the
left, MCB, MN7, the chain MN8 MN10 MN4 on one diffusion, the latch MN2 MN1 under MP2 MP1, the
chain MN3 MN9 MN6 and then MN5 and MCA. Every strip and gate pad that leaves its device rises
on a Metal2 column to a Metal1 line above the NMOS row. Only the latch has PMOS, so the rest of
the row well carries those lines. PC and PCN run across the cell on Metal3 and reach their
devices through Metal2 columns that carry no other net.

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
The internal lines of nodes A and B run on track 6. In ``.ci/run`` on a clean clone of commit
d98442e, ``signoff`` passed ierl_hv_buf in drc, abutment (every pair and flip with hv_inv,
hv_tap, hv_fill and itself), lvs, pex, lef and original. Its logic, liberty and arcs items
stand in the pending list, because its power-clocked model and Liberty are the next issue.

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
     - energy drawn from PC and PCN from 4T to 22T (clock periods 2 to 10), per stage and
       period
     - stretch
   * - vss_share_pct
     - the part of that energy carried to VSS, taken as the VSS current of each stage times
       the voltage of its own clock
     - stretch

The post-processing checks itself against ngspice's own measures in the same run and fails the
run when they disagree: the residual of X_N of stage 4 at 17T within 2 mV, the delay of item 1
within 2 ps, and the energy from PC and the energy of stage 1 to VSS within 1%.
``benches/pipeline_inv.sp`` is the static reference, four hv_inv on VDD with the same data,
edges of 0.5 ns and 20 fF on every output. Its energy is drawn from VDD over the same window.

Node-A window
~~~~~~~~~~~~~

``make window`` adds a capacitance cadd at nodes A and B of every stage of the pipeline bench
and runs it through ``signoff sim`` at both corners and T = 5, 20 and 50 ns. A step works when
the binding rows hold at all six. The table gives the worst residual in % of VDD, with the
number of wrong outputs where there are any. The run is ``python3 -m andorcheck.window`` on
commit 78fb023, the sizes above, before ``make window`` existed, and the finer runs below were
made on the same commit.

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
   * - -0.75
     - 0.17
     - 0.01
     - 0.00
     - 11.98
     - 0.04
     - 0.01
     - fails
   * - -0.50
     - 0.14
     - 0.01
     - 0.00
     - 9.68
     - 0.04
     - 0.01
     - works
   * - -0.25
     - 0.13
     - 0.01
     - 0.00
     - 7.65
     - 0.03
     - 0.01
     - works
   * - +0.00
     - 0.12
     - 0.01
     - 0.00
     - 5.93
     - 0.03
     - 0.01
     - works
   * - +0.25
     - 0.11
     - 0.01
     - 0.00
     - 4.53
     - 0.03
     - 0.01
     - works
   * - +0.50
     - 0.10 (12 wrong)
     - 0.01
     - 0.00
     - 3.40
     - 0.03
     - 0.00
     - fails
   * - +0.75
     - 1.04 (23 wrong)
     - 0.01 (11 wrong)
     - 0.00 (16 wrong)
     - 2.65 (13 wrong)
     - 0.02
     - 0.00
     - fails
   * - +1.00
     - 0.09 (20 wrong)
     - 0.01 (14 wrong)
     - 0.00 (20 wrong)
     - 1.62 (20 wrong)
     - 0.02
     - 0.00
     - fails

The window runs from cadd = -0.50 fF to +0.25 fF in the steps of the sweep. ``signoff sim`` in
0.05 fF steps at the binding case of each edge put the edges between -0.55 and -0.50 fF (the
residual at ss and 5 ns: 10.12% and 9.68%) and between +0.40 and +0.45 fF (11 wrong outputs at
tt and 5 ns at +0.45 fF). The middle of that window lies at about -0.05 fF, so the drawn cell
sits within one fine step of it. The lower edge is set by the residual at ss and the upper by a
stale node A that keeps MN6 on while PC rises, as in the architecture. A step of -1.0 fF stops
ngspice at ss with a time step too small at NA, so the sweep starts at -0.75 fF.

Results
~~~~~~~

The figures come from the ``signoff run`` of ``.ci/run`` on a clean clone of commit d98442e.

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
     - 0.12
     - 0.01
     - 0.00
     - 5.93
     - 0.03
     - 0.01
   * - delay PC to X (ps)
     - 1000
     - 1075
     - 627
     - 1368
     - 2105
     - 1904
   * - energy per stage and period (fJ)
     - 156.7
     - 385.5
     - 914.6
     - 136.7
     - 166.5
     - 382.3
   * - share to VSS (%)
     - 77.8
     - 97.0
     - 99.4
     - 64.5
     - 89.7
     - 97.6
   * - hv_inv chain, energy per stage and period (fJ)
     - 89.5
     - 89.6
     - 89.5
     - 71.5
     - 72.1
     - 71.8

The energy of ierl_hv_buf grows with T instead of falling as 1/T, and from 20 ns it is several
times that of the static chain. Almost all of it goes to VSS. The schematic pipeline of the
architecture gave 154, 428 and 1008 fJ at tt, with other data and the narrower MN5 to MN8. The flip bench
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
     - 54.4
     - 364.2
     - 922.8
     - 20.5
     - 149.4
     - 452.1
   * - MN10 from PC after a flip (fC)
     - 26.8
     - 336.6
     - 897.0
     - -3.0
     - 125.7
     - 428.4
   * - MN2 into VSS after a flip (fC)
     - 39.8
     - 348.6
     - 906.9
     - 8.3
     - 136.3
     - 438.4
   * - MN4 into X_N after a repeat (fC)
     - 0.09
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
     - -1.72
     - -6.88
     - -18.75
     - -1.72
     - -7.50
     - -18.75
   * - hold (ns)
     - 2.34
     - 9.38
     - 23.44
     - 2.34
     - 8.75
     - 21.88

The setup is negative: the input may arrive up to about a third of T after PC starts to rise,
because MN9 and MN10 still conduct while PCN falls. The hold is not: the input must stay
until 15T/32 after that point at tt and 14T/32 at ss and 20 or 50 ns, while in the pipeline it
falls at T/2. The margin is one or two bisection steps, and an input that falls T/16 earlier
than in the pipeline fails at tt. Each figure is the same at both corners to within one step. The bench also prints
both margins as a share of T, and binding rows hold each at 0 or more, so a search that does
not run fails the spec check instead of leaving a stretch row unmeasured.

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
     - 2 by 2, PC at 4 and 16 ns, the pair at 1 and 4 ns, 20 fF on both outputs. Setup brings
       the new item before PC's 50% rise. Hold brings the old item at the middle of the top
       before and takes it away after PC's 50% rise. A trial works when every cycle shows its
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
ramps at every transition of the index, and the failing points are listed in
``tests/known_misses`` and in row J of the design review, while the pipeline bench on
sinusoids passes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - PC to X, rise and fall at 8 ns and 20 fF (ns)
     - 0.909, 2.288
     - 1.785, 3.266
   * - PC to X_N, rise and fall at 8 ns and 20 fF (ns)
     - 0.830, 2.162
     - 1.681, 3.091
   * - setup of a rising and a falling A at 4 ns and 1 ns (ns)
     - 1.25, 1.20
     - 1.35, 1.30
   * - hold of a rising and a falling A at 4 ns and 1 ns (ns)
     - 0.03, 0.26
     - 0.49, 0.65
   * - setup and hold of a rising A at 16 ns and 1 ns (ns)
     - 4.06, -1.22
     - 4.06, -1.22
   * - capacitance of PC, PCN (fF)
     - 38.5, 20.1
     - 37.5, 19.4
   * - capacitance of A, rise and fall (fF)
     - 4.29, 3.01
     - 4.17, 3.02
   * - leakage with PC at 0 V and at VDD (pW)
     - 0.014, 2.2
     - 138, 207
   * - ngspice runs
     - 222
     - 222

The fall is slower than the rise because in the early runs the next item of the other value
stands at the input through the whole fall. The figures are those of ``make characterise`` on
commit 74c55d6, and ``tests/test_docs.py`` holds this table to the Liberty files. At tt, 60 ns
and 1 fF the early run loses the flip of its fifth item, so the
table there holds the pipeline's arrival alone. The latch lets an item arrive at any time while
PCN is low, so this point is a known miss of ``tests/test_clocked_crosscheck.py``.

``tests/test_clocked_crosscheck.py`` holds the figures to simulations of its own. A deck written
there, measured by ngspice's own ``meas`` statements, agrees with the delays and internal
energies of both outputs at 8 ns and 20 fF within 2% or 5 ps, and with the capacitances of PC
and A at 4 ns and 1 fF within 2%. The rising setup and hold at 4 ns and 1 ns work in that deck
and fail 0.2 ns shorter. The pipeline bench's own search
(``andorcheck.stagebench``) at tt and T = 20 ns is compared with the characteriser's at a
transition of 0.41 T for the clock and the pair, after moving the bench's figures from the
start of PC's rise to its 50% point. They agree within T/10. The bench's input returns to 0 V
where the characteriser's takes the other value, and its ramps are sinusoids.

Sign-off
^^^^^^^^

In ``signoff run`` on commit 74c55d6 the liberty, lef and rebuilt checks pass for ierl_hv_buf.
Its arcs check re-simulated 74 items of the cell at both corners: 20 transitions, 20 delays,
8 capacitances, 8 setups, 8 holds, 6 leakage states and 4 energies. All pass but two fall delays
of X at ss and 4 ns, which remain open. ``signoff`` holds PC at VDD for its whole step before the
fall, and after so long a top the fall is faster than after the one-ramp top of the characteriser,
which stands in for a sinusoid. Runs of the arc bench at ss, 4 ns and 5 fF with early items gave
falls of 1.62, 1.59, 1.55 and 1.52 ns after tops of 1, 2, 4 and 8 ramps, against 1.51 ns in
``signoff``. They were made while the characteriser was written, with a length of the top that the
committed code no longer takes, so only the first figure can be rerun from it. The characteriser
keeps the slower figure.

The logic check cannot judge the cell. It moves PC and PCN by linear edges of a 120th of its
step and holds each vector for the rest of the step. The stage flips only on ramps slower than
1 ns and without a long dwell at either rail, so at each step tried it loses the flip of step 4,
the first 1 after 0s. ``signoff run --only logic`` with ``step_ns`` of 60, 500, 1200, 3000 and 7200
on a copy of the configuration, with a first draft of the Liberty made before the
characteriser, failed at that step each time. The ``signoff run`` of commit 74c55d6, whose step
comes from its Liberty, fails at the same step. ``tests/test_clocked_crosscheck.py``
shows the two limits on the extracted cell: ramps of 1 ns lose items, and so do ramps of 5 ns
with 100 ns at each rail, while ramps of 5 ns with no dwell pass. The item stays open with a
reason that starts with ``tool:``, and the pipeline bench stands in with its binding rows
pipeline_match and pipeline_residual at tt and ss.

Corners beyond sign-off
~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_corners.py`` runs the pipeline bench on the extracted cell at the fast corner of
the architecture (mos_ff, 3.6 V, -40 C) and at the kit's skewed corners mos_sf and mos_fs at
3.3 V and 25 C. ierl_hv_buf gives wrong outputs at ff and sf at every T and at fs at 5 ns; it
works at fs at 20 and 50 ns. A node A or B left near 1.2 V after a recovery turns MN6 or MN8
on again in the next evaluation. These seven cases are listed in ``tests/known_misses`` and in
row F of the design review.
