Row template
============

Every cell of the library sits in one row template built for the 3.3 V thick-oxide devices
(``sg13_hv_nmos`` at L = 0.45 um and ``sg13_hv_pmos`` at L = 0.4 um). The numbers below are
those of ``andorcheck/template.py``, which the layout generators read.

Geometry
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - site
     - ``HvSite``, 0.48 um by 6.72 um, class CORE, symmetry Y (``lef/hvsite.lef``)
   * - height
     - 16 tracks of 0.42 um. Metal1 and Metal3 run horizontally at 0.42 um pitch from y = 0
   * - vertical tracks
     - Metal2 and Metal4 at 0.48 um pitch, at x = 0.24 + 0.48 k from the cell origin
   * - rails
     - VSS on the bottom edge and VDD on the top edge, Metal1 0.48 um wide and centred on the edge
   * - power-clock tracks
     - Metal3, 0.2 um wide, across the whole cell. P on track 6 (y = 2.52 um), Q on track 8
       (y = 3.36 um)
   * - NWell and pSD
     - from y = 2.80 um to the top edge, edge to edge, in every row-well cell
   * - ThickGateOx
     - the whole cell, edge to edge, so that the markers of neighbours merge (TGO.e)
   * - NMOS Activ
     - y = 0.35 um to 2.18 um, at least 0.27 um from a side edge (TGO.a)
   * - PMOS Activ
     - y = 3.42 um to 6.10 um, at least 0.62 um from a side edge (NW.c1)
   * - clock-well island
     - NWell at least 1.8 um from the left, right and top edges (NW.b1), tied to PC by its own
       n-tie. Its PMOS Activ ends at y = 4.30 um or lower
   * - taps
     - ``hv_tap`` ties NWell to VDD and the substrate to VSS. Every other cell is tapless, and a
       row carries a tap at least every 36 um (LU.a and LU.b allow 20 um to a tie)
   * - signal pins
     - Metal1 on the 5 nm grid, as bars 0.26 um tall centred on a horizontal track, each with at
       least two Via1 landings on the vertical tracks
   * - power-clock pins
     - PC on track P, PCN or PCX on track Q, on Metal3

The device regions are set by the rules that hold for a cell standing alone. NWell must enclose
thick-oxide P+ Activ by 0.62 um (NW.c1) and keep 0.62 um from thick-oxide N+ Activ (NW.d1), so
the well line at 2.80 um leaves 1.83 um of height for NMOS and 2.68 um for PMOS.

Magic draws the source and drain Metal1 of a device 0.07 um inside Activ. NMOS Activ therefore
starts at 0.35 um, which keeps an unconnected drain strip 0.18 um clear of the VSS rail (M1.b).
A start at 0.30 um failed ``signoff`` drc on the first hv_inv.

``hv_tap`` is four sites wide. Its n-tie Activ lies 0.62 um inside the cell's NWell on every side
(NW.e1), under the VDD rail. Its p-tie carries its own pSD with 0.15 um of margin, which keeps
the pSD of a flipped tap below 0.31 um apart (pSD.b) and 0.4 um from the NMOS gates of the row
across the rail (pSD.j1). A p-tie pSD drawn down to the cell edge failed both rules in
``signoff`` abutment.

Template study
--------------

The height was decided by placing the device sets of hv_inv, ierl_hv_buf and heerl_hv_buf in
the 16-track template, with rails, wells, pSD and ThickGateOx but no wiring, and running the
kit's KLayout DRC on each placement. The device sizes are those of
``tests/cases/template_study.cdl``. Each placement stands between two ``hv_tap`` cells.
heerl_hv_buf stands between two hv_inv cells under a flipped row of hv_inv, so that its
clock-well island meets a VDD well on the left, the right and the top. The study is rerun by
``make study`` (``andorcheck/study.py``), and ``make test`` runs it in CI, where any violation
fails the build.

heerl_hv_buf is the tightest case. Its island ends 1.8 um below the top edge, and its PMOS
fingers of 1.75 um end 0.62 um inside the island, so the island starts at y = 1.93 um. With
the NMOS Activ starting at 0.35 um, at most 0.96 um of NMOS width fits below it. The study draws
0.95 um, inside the architecture's bound of 1.0 um or less. The tests in ``tests/test_study.py``
place 0.96 um and refuse 0.97 um, the next width that Magic draws.

.. list-table:: Kit DRC on the study placements, 16 tracks
   :header-rows: 1

   * - placement
     - content
     - violations
   * - study_hv_inv
     - hv_tap, hv_inv, hv_tap
     - none
   * - study_ierl
     - hv_tap, the 12 devices of ierl_hv_buf (two PMOS of 2.0 um in the row well), hv_tap
     - none
   * - study_heerl
     - hv_tap, hv_inv, the 10 devices of heerl_hv_buf with its island, hv_inv, hv_tap, under a
       flipped row of hv_inv between taps
     - none

The figures come from ``make study`` run on 2026-12-20 with the kit's ``run_drc.py`` (maximal
rule set, density rules off, KLayout 0.30.8). All three fit, so the height stays at 16 tracks
and the 18-track fallback was not drawn.

The study leaves out what only wiring would show: the wiring of the power-clocked cells, the
node-A capacitors of ierl_hv_buf, and their Metal2 and Metal3 clock columns. Those are checked on
each cell by ``signoff`` once it is drawn.
