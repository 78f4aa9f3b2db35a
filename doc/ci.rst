CI budget
=========

``.ci/run`` installs pytest, checks that Magic, KLayout, ``signoff`` and the kit are present,
and calls ``make test``. That builds every cell, runs the tests, reruns the template study and
runs ``signoff run signoff/andorcheck.toml`` whole. It then prints ``signoff/pending`` and
``tests/known_misses``. The budget for a landing is 60 minutes on 2 cores, planned to 45.

Measured steps
--------------

The times below come from one measurement on 2026-12-20 of commit d983387, on a clean clone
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
   * - install (pytest already cached)
     - 1 s
     - 1 s
     - 0
     - 0
     - 0
   * - ``make library`` (hv_inv, hv_tap)
     - 0.4 s
     - 0.5 s
     - 1
     - 0
     - 0
   * - pytest (174 tests)
     - 5.3 s
     - 5.5 s
     - 11
     - 0
     - 0
   * - ``make study`` (three placements, kit DRC)
     - 34 s
     - 36 s
     - 3
     - 0
     - 9
   * - ``signoff run``
     - 14 s
     - 6 s
     - 2
     - 2
     - 6
   * - whole ``.ci/run``
     - 54 s
     - 52 s
     -
     -
     -

The whole run on two cores took 54 s, against the plan's 45 minutes. The study is the longest
step, because the kit's DRC runs once per placement on one core. The characteriser, the block
and the benches are not built yet, so none of their cost is in these figures.
