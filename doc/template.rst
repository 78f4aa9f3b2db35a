Row template
============

Every cell of the library sits in one row template built for the 3.3 V thick-oxide devices
(``sg13_hv_nmos`` at L = 0.45 um and ``sg13_hv_pmos`` at L = 0.4 um). The numbers below are
those of ``andorcheck/template.py``, which the layout generators and the template check read.

Geometry
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - site
     - ``HvSite``, 0.48 um by 5.04 um, class CORE, symmetry Y (``lef/hvsite.lef``)
   * - height
     - 12 tracks of 0.42 um. Metal1 and Metal3 run horizontally at 0.42 um pitch from y = 0
   * - double height
     - a clock-well cell spans an R0 row and the flipped row above it, 10.08 um, with VSS on
       its bottom and top edges and VDD on its mid-line. It is placed on R0 rows only
   * - vertical tracks
     - Metal2 and Metal4 at 0.48 um pitch, at x = 0.24 + 0.48 k from the cell origin
   * - rails
     - VSS on the bottom edge and VDD on the top edge, Metal1 0.48 um wide and centred on the edge
   * - power-clock tracks
     - Metal3, 0.2 um wide, across the whole cell. P on track 4 (y = 1.68 um), Q on track 6
       (y = 2.52 um, the mid-line). In a flipped row P lies 3.36 um above the row's bottom
   * - NWell
     - from y = 1.97 um to y = 5.26 um, and 0.44 um past the left and right edges, in every
       row-well cell. Never further past a side
   * - pSD
     - from y = 1.97 um to the top edge, ending exactly at the left and right edges
   * - ThickGateOx
     - the whole cell height, 0.44 um past the left and right edges, so that the markers of
       neighbours merge (TGO.e)
   * - NMOS Activ
     - y = 0.35 um to 1.35 um
   * - PMOS Activ
     - y = 2.59 um to 4.64 um, at least 0.18 um from a side edge
   * - clock-well island
     - NWell of a double-height cell, at least 2.24 um from its left and right edges and
       0.9 um inside its bottom and top edges, tied to PC by its own n-tie
   * - taps
     - ``hv_tap`` ties NWell to VDD and the substrate to VSS. Every other cell is tapless, and a
       row carries a tap at least every 36 um (LU.a and LU.b allow 20 um to a tie). An
       ``hv_tap`` also stands against each side of every clock-well cell, in both of its rows
   * - fill
     - ``hv_fill``, one site with the row well and rails, fills every gap in a placed row
   * - signal pins
     - Metal1 on the 5 nm grid, as bars 0.26 um tall centred on a horizontal track, each with at
       least two Via1 landings on the vertical tracks. Between the device regions only tracks 4
       and 5 carry pins, and track 2 serves the NMOS region
   * - power-clock pins
     - PC on track P, PCN or PCX on track Q, on Metal3

The device regions are set by the thick-oxide well rules. NWell must enclose P+ Activ by
0.62 um (NW.c1) and keep 0.62 um from N+ Activ (NW.d1), so the well line at 1.97 um leaves
exactly 1.0 um of NMOS height above the start at 0.35 um. NMOS Activ starts at 0.35 um because
Magic draws source and drain Metal1 0.07 um inside Activ, which keeps an unconnected drain
strip 0.18 um clear of the VSS rail (M1.b). At the top, Magic's PMOS pSD reaches 0.40 um above
Activ (pSD.i1) and must stay inside the cell, so PMOS Activ ends at 4.64 um. At a block's top
or bottom edge, where no flipped row covers it, the pSD of two PMOS reaching further would poke
out of the row 0.24 um apart (pSD.b). A one-finger hv_inv with a 2.0 um PMOS leaves 0.05 um of
the PMOS region unused.

A clock-well island cuts the row well of both its rows. A tap on the far side of the island
does not tie the near part, so each side of a clock-well cell needs its own hv_tap in both
rows, even where the 36 um rule is met (LU.a). The island keeps 0.9 um, half of NW.b1, inside
its top and bottom edges, so that two clock-well cells stacked on R0 rows two apart keep
1.8 um between islands on different clocks. That also covers NW.d1 to the NMOS of the next
row, 0.35 um beyond the edge.

Side overhang
-------------

Magic's hv PMOS carries its own NWell 0.62 um past its Activ. With the PMOS Activ 0.18 um
from each side of a 3-site hv_inv, that well runs 0.44 um past the sides, and the template
draws every row-well cell's NWell and ThickGateOx to the same line. A wider overhang would
break the clock-well inset below, so the template check (``python3 -m andorcheck.rowcheck``)
fails a row-well cell whose merged NWell runs further. The same PMOS well also reaches
0.62 um above a 2.05 um PMOS, 0.22 um past the top edge, so the row well runs to 5.26 um in
every cell. Without that, two PMOS wells a tap apart leave a notch of 0.08 um above the edge
(NW.b), which ``signoff`` drc found on the first 12-track hv_tap.

pSD stops at the side edges. An overhanging pSD would land on the n-tie of a neighbouring
hv_tap. hv_tap carries a pSD band of its own along the VDD edge, 0.05 um above its n-tie, so
that the pSD of the cells on either side stays joined across it. Without the band, a tap
under a PMOS cell of the flipped row meets their pSD corner to corner, which ``signoff``
abutment reported as pSD.a and pSD.b.

A gap of two or three sites between row-well cells leaves 0.08 um or 0.56 um between the
overhanging wells and breaks NW.b and TGO.e. One-site ``hv_fill`` closes every such gap.

Cells
-----

``hv_inv`` is 3 sites wide. The PMOS is centred, and the NMOS sits 0.115 um from the left edge
so that Y lies on track 2 with landings at x = 0.72 um and 1.20 um, 0.18 um from the NMOS
source strip. A lies on track 4 with landings at x = 0.24 um and 0.72 um, joined to both gate
pads by one Metal1 column. The output column runs 0.18 um right of whichever gate pad reaches
further right.

``hv_tap`` is 2 sites wide. Its n-tie Activ lies at least 0.62 um inside the overhanging NWell on every
side (NW.e1). Its p-tie Activ keeps 0.215 um from both sides and its pSD encloses it by 0.03 um
at the sides, so the pSD ends 0.185 um inside the edge. That is 0.30 um from a neighbouring
hv_inv's NMOS (pSD.d asks 0.18 um) and 0.37 um from the pSD of a second tap beside it (pSD.b
asks 0.31 um).

Template check
--------------

``python3 -m andorcheck.rowcheck GDS ...`` runs on every built cell in ``make test`` and on
every cell of the template study. It fails a cell whose boundary is not one box from the
origin, whose height is not one or two rows, whose width is not whole sites, whose merged
NWell runs more than 0.44 um past a side, or whose pSD crosses a side edge. A row-well cell
must carry its row well over its whole width and overhang, in each of its rows. A clock-well
cell (``--clock-well NAME``) must be double height with its island inside the inset and the
edge margin. Its tests are ``tests/test_rowcheck.py``.

Template study
--------------

``make study`` (``andorcheck/study.py``) places device sets in the template with rails, wells,
pSD and ThickGateOx but no wiring, and runs the kit's KLayout DRC (``run_drc.py``, maximal rule
set, density off) on each placement. The device sizes are those of
``tests/cases/template_study.cdl``. Every placement has row-well cells on both sides and, where
it holds a study cell, rows below and above it in the orientation a block gives them. A
single-height cell has flipped rows on both sides. The double-height stand-in stands on an R0
row, so the row below it is flipped and the row above is R0, and both meet it at VSS. Those
rows hold as many hv_inv as fit, so that NMOS face the island across both edges. NW.b1 and
NW.b come from the kit's
connectivity rules, which the runner's printed total leaves out, so the study counts
violations from the merged report, and a run whose log shows no NW.b1 rule fails. A placement passes when the rules it violates are exactly
the expected ones, and the study fails otherwise.

The double-height heerl_hv_buf stand-in puts four NMOS along each edge, mp1 with the island's
PC tie in the lower row and mp2 flipped in the upper row, and pins the island's left edge at
exactly 2.24 um from its left side. The mirrored placement turns the pinned side to the right.
A copy drawn 5 nm closer must show NW.b1.

.. list-table:: Kit DRC on the study placements, 12 tracks
   :header-rows: 1

   * - placement
     - content
     - expected
     - found
   * - study_hv_inv
     - hv_inv between hv_inv, under and over flipped rows
     - none
     - none
   * - study_ierl_hv_buf
     - the 12 devices of ierl_hv_buf between hv_inv, under and over flipped rows
     - none
     - none
   * - study_heerl
     - the double-height heerl_hv_buf stand-in, island 2.24 um from its left side, between
       hv_inv in both rows, rows of hv_inv below and above
     - none
     - none
   * - study_heerl_mirrored
     - the same, mirrored, island 2.24 um from its right side
     - none
     - none
   * - study_heerl_closer
     - the stand-in with its island 2.235 um from its left side
     - NW.b1
     - NW.b1 2
   * - study_gap2, study_gap3
     - a 2-site or 3-site gap between hv_inv
     - NW.b, TGO.e
     - NW.b 3, TGO.e 1
   * - study_gap2_filled, study_gap3_filled
     - the gap filled with hv_fill
     - none
     - none

The template check found every study cell clean except the 5 nm copy, where it reports
island.inset as it must. These figures come from the ``make study`` step of ``.ci/run`` on a
clean clone of commit 0a01348, held to two cores, with KLayout 0.30.8. The runner's printed
total was 0 for study_heerl_closer and 1 for study_gap2, where the report holds 2 and 4.

The ierl_hv_buf device set needs 39 sites (18.72 um) with its ten NMOS side by side and no
diffusion shared. A 1.0 um NMOS finger is the tallest that the row holds, so n9 and n10 of
3.0 um are drawn as three fingers of 1.0 um, not two of 1.5 um. The study leaves out what only
wiring would show: the node-A capacitors of ierl_hv_buf and the Metal2 and Metal3 clock columns.
Those are checked on each cell by ``signoff`` once it is drawn. The drawn ierl_hv_buf shares
diffusion in two chains and carries wider n5 to n8 and two gate capacitors, and takes 40 sites
(doc/cells.rst).
