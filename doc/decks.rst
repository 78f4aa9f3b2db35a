Decks
=====

The decks look at what the kit's DRC and LVS cannot see in a power-clocked cell. Each is
Python on ``klayout.db`` and is run as ``python3 -m andorcheck.decks DECK``. Only the
power-clock separation deck exists so far. The pin-access deck and the recovery QA are listed
in ``signoff/pending``.

Power-clock separation
----------------------

A power clock is a supply that ramps, so a join to VDD, VSS or the other phase is a short that
the schematic may share with the layout. The deck builds nets from the layout's own shapes and
labels and holds every named power clock to the template: its pin lies on its Metal3 track, it
descends through Metal2 columns that carry it alone, and it touches no supply, no other clock
and no other named net. A clock well may carry only its own clock.

Connectivity follows the kit's LVS derivations. Activ, GatPoly and the metals include their
filler shapes, and the metal slits are cut out. Activ less GatPoly gives the diffusion pieces,
so a gate separates source from drain. An n-tie (Activ in NWell without pSD) joins its well,
and a p-tie (Activ under pSD outside NWell) joins the substrate. Cont joins Metal1 to diffusion
and GatPoly, and Via1 to TopVia2 join the metals above. A pin box (``Metal1.pin`` and the like)
is a node of its own, so that the place where a clock meets a rail is the edge of the rail's
pin, not the whole merged polygon. Labels are the texts on ``Metal1.text`` to
``TopMetal2.text``, and names are compared without case, as in SPICE. Shapes that touch, also
at a corner, are joined, as in KLayout's merge.

Two nets are named by the template rather than by a label. The substrate is VSS. An NWell that
reaches the left or right edge of the cell is the row well, which hv_tap ties to VDD once the
cell is placed, so a clock tie in a row well is a join to VDD even in a cell that holds no tap.
A clock-well island keeps 2.24 um from the sides and is not taken for a row well.

Rules
~~~~~

The values come from ``andorcheck/template.py`` and are repeated in the JSON summary under
``values``.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - rule
     - text
     - value
   * - PCS.a
     - Min. separation of a power-clock net from VDD, VSS and the substrate: no shape of the
       clock touches them
     - touching
   * - PCS.b
     - Min. separation between two power-clock nets: no shape of one touches the other
     - touching
   * - PCS.c
     - Power-clock pin on Metal3, centred on its track and across the cell
     - PC on P at 1.68 um, PCN and PCX on Q at 2.52 um
   * - PCS.d
     - Power clock reaches its devices only through Metal2 columns of its own, each with a Via2
       onto its Metal3 track
     - track 0.20 um tall
   * - PCS.e
     - No other net on a power-clock column
     - touching
   * - PCS.f
     - Clock well joins no VDD well and no other power clock
     - touching

PCS.a, PCS.b and PCS.e report a join at the last step of the shortest chain of shapes from
the clock's label to the other net's label that passes no shape of a third named net, so two
clocks strapped to one rail give two PCS.a and no PCS.b. For PCS.a and PCS.b the place is the
edge where the clock meets the other net's shape, or the shape itself when both labels lie on
it. For PCS.e it is the via or edge where the chain leaves the clock's last Metal2 column.
PCS.f is reported when the join exists only through NWell, at the well. Every piece of a clock
net is judged, so a track drawn in two halves is checked in both. A clock net that already
touches another named net is reported by that join alone and not held to PCS.d. PCS.d asks that every Metal3 shape of the clock lie in its track's band, that every
Metal2 shape of the clock hold a Via2 onto that band, and that every Metal1 shape of the clock
hold a Via1 from such a column. A drawn polygon that a pin box cuts into pieces is judged
whole.

Command
~~~~~~~

::

    python3 -m andorcheck.decks power_clock GDS --top CELL --clocks PC PCN --out DIR

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - argument
     - meaning
   * - ``GDS``
     - the layout; every layer must be one of the kit's (``sg13g2.lyp`` under ``$PDK_ROOT``)
   * - ``--top CELL ...`` or ``--all``
     - the cells to check, or every top cell of the GDS
   * - ``--clocks NAME ...``
     - the power-clock pins; none for a cell without power clocks. Each must have a track in
       the template (PC, PCN, PCX) and a label in the cell
   * - ``--cdl FILE``
     - instead of ``--clocks``, the ports of the cell's subcircuit that the template names as
       power clocks
   * - ``--out DIR``
     - ``power_clock.lyrdb``, a KLayout marker database with a category for each rule, and
       ``power_clock.json``, the summary with every finding and the first in sorted order

The command prints a line for every cell and one for every finding, with its rule, cell, net
and place in um. It exits 0 when clean, 1 with findings and 2 when it cannot judge: an
unreadable, empty or missing GDS, a database unit other than 1 nm, a missing or twice-named
top cell, a layer that is not the kit's, a clock without a track or without a label, a label
of a template clock (PC, PCN, PCX) that is not named, a clocked cell without prBoundary, a
label that lies on no shape of its layer, a kit layer table that lacks a layer the deck reads,
or an ``--out`` that is not a folder. On exit 2 it renames no file into ``--out``, so the files
of an earlier run stay as they were, both of them, even when the second cannot be written. Findings are sorted by rule,
cell, net and place, so the first finding does not depend on the order of ``--clocks``.

``make decks`` runs the deck on every cell of the library with its clocks taken from its CDL,
and ``make test`` runs ``make decks``.

Results
~~~~~~~

Every cell of the library passes. The pc_strapped_to_vdd fault, a strap from the PC source
strip of MP1 and MP2 to the VDD rail, is reported as PCS.a on the rebuilt cell, and ``signoff``
runs it as a ``[[fault]]``. The kit's standard cells were read with no clocks named, so they
show only that the deck reads every cell of a foreign library. The deck's findings on the kit's
libraries are a later report.

.. list-table::
   :header-rows: 1

   * - layout
     - clocks
     - result
   * - hv_inv, hv_tap, hv_fill
     - none
     - clean
   * - ierl_hv_buf
     - PC, PCN
     - clean
   * - ierl_hv_buf with pc_strapped_to_vdd
     - PC, PCN
     - PCS.a on PC at (9.315, 4.800)-(9.575, 4.800) um, PC touches VDD
   * - sg13g2_stdcell, 84 cells
     - none
     - clean

The results come from ``make decks`` on commit 3d2aca0, from the deck on a copy of that commit
with the fault's patch applied and the library rebuilt, and from the deck with ``--all`` on the
kit's ``sg13g2_stdcell.gds``. On the same patched copy, ``signoff run --only lvs`` fails
ierl_hv_buf as well, because its CDL keeps PC and VDD apart (the ports PC and VDD are
shorted). The deck is the check that still holds where the schematic shares the short, and on
a routed block whose clock stripes no schematic draws.

Limits
~~~~~~

The deck sees nets only through labels. A clock joined to an unlabelled internal net (node A
of ierl_hv_buf, for example) is not reported by PCS.e, and is left to ``signoff`` lvs. It does
not know which phase a stage was meant to have, because every stage of a pipeline is the same
cell, so a stage on a row of the other phase is left to the routed LVS. Resistor, capacitor and
diode layers are not modelled, and neither are SalBlock, nBuLay and PWell blocks.
