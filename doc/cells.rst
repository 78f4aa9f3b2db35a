Cells
=====

The static cells are drawn on the 12-track ``HvSite`` row of the row template and use only
``sg13_hv_nmos`` and ``sg13_hv_pmos``. Their schematics are the CDL files in ``cells/``, and
their Liberty and Verilog views are generated from the netlist that ``signoff extract`` writes.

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

No table point was added to the 5-by-5 grid. In the ``signoff run`` of ``.ci/run`` on a clean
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
