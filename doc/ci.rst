CI budget
=========

``.ci/run`` installs pytest, checks that Magic, KLayout, ngspice, ``signoff`` and the kit are
present, and calls ``make test``. That builds every cell, extracts and characterises it, runs
the tests, reruns the template study and runs ``signoff run signoff/andorcheck.toml`` whole. It
then prints ``signoff/pending`` and ``tests/known_misses``. The budget for a landing is 60
minutes on 2 cores, planned to 45.

Measured steps
--------------

The times below come from one measurement on 2026-12-20 of commit 0799f99, on a clean clone
with an empty HOME, on a machine of 8 cores. Every step ran once held to two cores by
``taskset -c 0,1`` and once on all eight, and then the whole ``.ci/run`` ran the same two ways.
Tool runs were counted by wrappers on PATH that log each start. Runs that ``signoff`` makes by
another path are not counted.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
     - Magic runs
     - ngspice runs
     - KLayout runs
   * - ``make library`` (hv_inv, hv_tap)
     - 1.0 s
     - 1.0 s
     - 1
     - 0
     - 0
   * - ``signoff extract``
     - 2.0 s
     - 1.7 s
     - 2
     - 0
     - 0
   * - characterise (2 cells, 2 corners)
     - 10.0 s
     - 3.5 s
     - 0
     - 56
     - 0
   * - pytest (307 tests)
     - 22 s
     - 18 s
     - 11
     - 38
     - 0
   * - ``make study`` (three placements, kit DRC)
     - 80 s
     - 120 s
     - 3
     - 0
     - 9
   * - ``signoff run``
     - 33 s
     - 26 s
     - 2
     - 8
     - 6
   * - whole ``.ci/run``
     - 149 s
     - 145 s
     - 19
     - 102
     - 15

The study is the longest step, because the kit's DRC runs once per placement on one core, and
it was slower on eight cores than on two in this measurement. Its time varies between runs of
the same commit by more than the cores explain. The block and the benches are not built yet,
so none of their cost is in these figures.

Characterisation
----------------

The characteriser makes 28 ngspice runs per corner for the two cells: two leakage states and
25 grid points of ``hv_inv``, each carrying both edges, and one leakage run of ``hv_tap``.
Held to two cores it took 5.2 s at tt_3p30V_25C and 4.6 s at ss_3p00V_125C in the step above,
and 4.8 s at each corner inside the whole ``.ci/run``. That is 0.17 s of wall time per run.

The projection to the 15 cells of the plan counts runs, not seconds. A static cell costs its
input states in leakage runs and 25 runs for each side state of each arc.

.. list-table::
   :header-rows: 1

   * - cells
     - runs per corner
   * - hv_inv, hv_buf
     - 27 each
   * - hv_aoi21 (five side states over three arcs)
     - 133
   * - hv_nor4 (one side state for each of four arcs)
     - 116
   * - hv_tiehi, hv_tielo, hv_tap, hv_fill
     - 1 each
   * - seven power-clocked cells, each taken as costly as hv_aoi21
     - 931
   * - total
     - 1,238

Two corners make 2,476 runs, or 7 minutes on 2 cores at 0.17 s a run, against 12 minutes in
the plan. The power-clocked cells are not characterised yet. Their runs span power-clock
periods of up to 200 ns and will take longer than a static cell's, so their share of this
projection is the least certain.
