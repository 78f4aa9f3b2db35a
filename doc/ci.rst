CI budget
=========

``.ci/run`` installs pytest, checks that Magic, KLayout, ngspice, ``signoff`` and the kit are
present, and calls ``make test``. That builds every cell, extracts and characterises it, runs
the tests, reruns the template study and runs ``signoff run signoff/andorcheck.toml`` whole. It
then prints ``signoff/pending`` and ``tests/known_misses``. The budget for a landing is 60
minutes on 2 cores, planned to 45.

Measured steps
--------------

The times below come from one measurement on 2026-12-20 of commit cf33ac1, on a machine of 8
cores. The whole ``.ci/run`` ran on a clean clone with an empty HOME, held to two cores by
``taskset -c 0,1``. At the same time each step ran alone on a second clean clone, held to two
other cores by ``taskset -c 2,3``, so the two runs shared the machine's memory and disks.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - tool runs
   * - ``make library`` (hv_inv, hv_tap, hv_fill)
     - 1 s
     - 1 Magic run
   * - ``make rowcheck``
     - 1 s
     - none
   * - ``signoff extract``
     - 3 s
     - inside ``signoff``, not counted
   * - characterise (3 cells, 2 corners)
     - 9 s
     - 58 ngspice runs
   * - pytest (414 tests)
     - 22 s
     - not counted
   * - ``make study`` (9 placements, kit DRC)
     - 139 s
     - 3 Magic runs, 9 kit DRC runs
   * - ``signoff run``
     - 31 s
     - inside ``signoff``, not counted
   * - whole ``.ci/run``
     - 203 s
     - not counted

The clean-clone ``.ci/run`` of commit 0a01348, which tightened two template limits after the
measurement above, took 215 s held to two cores (2 s install, 213 s ``make test``).

ierl_hv_buf and its benches
---------------------------

The clean-clone ``.ci/run`` of commit d98442e, the first with ierl_hv_buf, took 644 s held to
two cores by ``taskset -c 0,1`` on the same machine (2 s install, 642 s ``make test``). Only the
figures that the run prints itself were recorded, and the other steps were not timed apart.

.. list-table::
   :header-rows: 1

   * - part of ``make test``
     - 2 cores
     - tool runs
   * - characterise (3 static cells, 2 corners)
     - 8.7 s
     - 58 ngspice runs
   * - pytest (646 tests and 7 known misses)
     - 181 s
     - 9 ngspice runs of ``tests/test_corners.py``, Magic runs of the layout tests
   * - ``signoff run``, spec check
     - 343 s
     - 96 ngspice runs: 6 each of the pipeline, the hv_inv chain and the flip bench, and 78
       of the setup and hold search (13 at each corner and T)
   * - ``signoff run``, logic, arcs, abutment and drc checks
     - 53 s, 43 s, 43 s and 24 s as printed
     - inside ``signoff``, not counted

The spec check is now the longest part. Its runs at T = 50 ns simulate 29 ramps of four stages,
and the setup and hold search makes 13 runs of two stages at each corner and T. The whole run
stays at 11 minutes of the 45 planned.

The study is the longest step. It runs the kit's DRC once per placement on one core each, two
at a time on two cores. It grew from three placements to nine with the 12-track template,
because it now holds the mirrored island, the island 5 nm too close, and the gaps with and
without hv_fill. The earlier measurement of commit 0799f99 gave 149 s for the whole
``.ci/run`` with three placements. The block and the benches were not built at cf33ac1, so
none of their cost is in these figures.

The clean-clone ``.ci/run`` of commit 3d2aca0, the first with the power-clock separation deck,
took 961 s held to two cores by ``taskset -c 0,1`` (2 s install, 959 s ``make test``). pytest ran
724 tests and 7 known misses in 200 s, and ``signoff run`` printed 574 s for the spec check,
109 s for logic and 6 s for the pc_strapped_to_vdd fault. Its benches, their post-processing
and their spec rows are unchanged since commit f05285a, and at d98442e the spec check took 343 s.
The number of its ngspice runs was not counted in this run. During this run the timings below and a
``signoff run --only lvs`` used two other cores of the machine, which the earlier measurement
did not share, and no run was made to separate that load from the growth.

Models of ierl_hv_buf
---------------------

The clean-clone ``.ci/run`` of commit 74c55d6, the first that characterises ierl_hv_buf, took
1928 s held to two cores by ``taskset -c 0,1`` with an empty HOME (3 s install, 1925 s ``make
test``), and ended in SIGNOFF OPEN with routed, logic and arcs open on their pending rows. No
other run shared the machine. The figures below are those that the run printed.

.. list-table::
   :header-rows: 1

   * - part of ``make test``
     - 2 cores
     - tool runs
   * - characterise, tt_3p30V_25C
     - 344 s
     - 251 ngspice runs, 222 of them for ierl_hv_buf
   * - characterise, ss_3p00V_125C
     - 362 s
     - 251 ngspice runs
   * - pytest (868 tests and 10 known misses)
     - 578 s
     - among them 10 four-stage chains of ``tests/test_clocked_chain.py`` and the second
       simulations and constraint searches of ``tests/test_clocked_crosscheck.py``
   * - ``signoff run``, spec, arcs, logic, drc and abutment checks
     - 477 s, 163 s, 70 s, 68 s and 53 s as printed
     - inside ``signoff``, not counted

Each ierl_hv_buf corner makes 4 leakage runs, 50 arc runs (25 points, each with the pipeline's
and the early arrival) and 168 constraint trials, 16 bisections of 9 to 12 trials each. The
run stays at 32 minutes of the 60 allowed. The characterisation of each further power-clocked
cell will cost about as much as this one, so the projection of the seven power-clocked cells in
the table below, taken there as costly as hv_aoi21, is low by about 90 runs a cell and corner.

Clears of ierl_hv_buf
---------------------

The clean-clone ``.ci/run`` of commit 957c052, the first with MN13 and MN14 and the corner
tests at the worst T of the sweep, took 2198 s held to two cores by ``taskset -c 0,1`` with an
empty HOME (2 s install, 2196 s ``make test``), and ended in SIGNOFF OPEN with routed, logic
and arcs open on their pending rows. A pytest run and then a second ``.ci/run`` used cores 2 to
7 of the machine at the same time, and no run was made to separate that load from the growth.
The characterisation times are the spans of the run folders' decks.

.. list-table::
   :header-rows: 1

   * - part of ``make test``
     - 2 cores
     - tool runs
   * - characterise, tt_3p30V_25C
     - 320 s
     - 251 ngspice runs, 222 of them for ierl_hv_buf
   * - characterise, ss_3p00V_125C
     - 297 s
     - 251 ngspice runs
   * - pytest (928 tests and 1 known miss)
     - 920 s
     - among them 12 pipeline runs of ``tests/test_corners.py`` (9 at 5, 20 and 50 ns, the
       worst T of the sweep at ff, 30 ns, and the 2 hot fast points) and 1 of
       ``tests/test_clears.py``
   * - ``signoff run``, spec, arcs, abutment, logic and drc checks
     - 507 s, 176 s, 76 s, 63 s and 57 s as printed
     - inside ``signoff``, not counted

The worst T of the sweep is 5 ns at sf and fs, which the nine fixed cases already run, so the
corner tests add one run at ff and 30 ns. pytest grew from 578 s at commit 74c55d6 by about
340 s. The sweep itself (30 runs, ``make sweep``) and the window (66 runs through ``signoff
sim`` and 60 beyond sign-off, ``make window``) run outside CI. The run stays at 37 minutes of the
60 allowed, under the 45 planned.

Tools under bad input
---------------------

The clean-clone ``.ci/run`` of commit 177186a, in which the project's tools refuse bad input and
print a line per finished run, took 2073 s held to two cores by ``taskset -c 0,1`` with an empty
HOME (2 s install, 2071 s ``make test``), and ended in SIGNOFF OPEN with routed, logic and arcs
open on their pending rows. A second clean-clone ``.ci/run`` of the same commit used cores 2 to 7
for the first 1301 s of it, so the two runs shared the machine's memory and disks. The figures
are those that the run printed, and the ngspice core-seconds are the sums, over the run folders,
of the time from the deck's writing to the log's.

.. list-table::
   :header-rows: 1

   * - part of ``make test``
     - 2 cores
     - tool runs
   * - characterise, tt_3p30V_25C
     - 331 s
     - 251 ngspice runs, 222 of them for ierl_hv_buf
   * - characterise, ss_3p00V_125C
     - 326 s
     - 251 ngspice runs
   * - pytest (1178 tests and 1 known miss)
     - 885 s
     - the slowest are listed below
   * - ``make study`` (9 placements, kit DRC)
     - 131 s for the DRC runs
     - 9 kit DRC runs
   * - ``signoff run``, spec, arcs, drc, abutment and logic checks
     - 377 s, 108 s, 51 s, 43 s and 37 s as printed
     - inside ``signoff``, not counted

The spec check took 377 s against 507 s at commit 957c052 (section Clears of ierl_hv_buf),
mostly because the pipeline bench now ends its control block with ``quit``. ngspice in batch mode otherwise runs the transient a second
time after the control block, since the deck holds ``.meas`` lines. One pipeline run at tt and
T = 20 ns, taken from that run's folder and held to one core, took 34.7 s without ``quit`` and
16.5 s with it, and wrote the same waveform file and the same measures. The flip bench reuses
the deck and gains the same. The post-processing of one pipeline run takes a further 16 s, the
time between the run's log and its ``post.log``.

A second pytest run of the same clone with ``--durations=0``, held to the same two cores with
``JOBS=2`` and nothing else running, took 933 s. The tests of ierl_hv_buf took 881 s of it:
``tests/test_clocked_crosscheck.py`` 487 s (285 s of them the demonstration that 0.2 ns edges of
PC lose items), ``tests/test_clocked_chain.py`` 243 s, ``tests/test_corners.py`` 131 s and
``tests/test_clears.py`` 20 s. ``make test`` now prints the 15 slowest tests of every run.

.. list-table:: Core-seconds of ierl_hv_buf, commit 177186a, 2 cores
   :header-rows: 1

   * - part
     - core-seconds
     - runs
   * - characterisation at both corners
     - 1,190
     - 444 ngspice runs
   * - its tests
     - about 1,090 (881 s of wall time, of which the corner pipelines and the constraint
       cross-check run two at a time)
     - not counted
   * - spec benches (pipeline 180, flip 109, setup and hold search 396, hv_inv chain 10)
     - 695
     - 96 ngspice runs
   * - ``signoff``'s arcs and logic runs of the cell
     - about 110
     - 10 ngspice decks
   * - total
     - about 3,090, or 26 minutes of the 2-core run
     -

The rest of the run, the static cells, the study, the drawn checks of ``signoff`` and the
tests that do not simulate, took about 530 s. The projection of the specification's library
counts six power-clocked cells (ierl_hv_buf, heerl_hv_buf, erl_hv_aoi21, pal2n_hv_inv,
erl_hv_oai21 and erl_hv_nand4) and the block's 6 minutes of the plan. At today's 3,090
core-seconds a cell it comes to 530 s + 6 × 1,545 s + 360 s, about 169 minutes on 2 cores, and
at the planned 600 core-seconds a cell to 45 minutes. The measured run stays at 35 minutes, under
the 45 planned, but the projection passes 60, so the next issues make a power-clocked cell
cheaper (the one ngspice runner with tests in parallel, then shorter benches, the time-step
table and constraint searches by table entry) before any cell is added.

Setup at max_capacitance
------------------------

The clean-clone ``.ci/run`` of commit 03f7d96, in which the max_capacitance of ierl_hv_buf
became its setup load and ``tests/test_setup_load.py`` was added, took 1930 s held to two cores
by ``taskset -c 0,1`` with an empty HOME (2 s install, 1928 s ``make test``), and ended in
SIGNOFF OPEN with routed, logic and arcs open on their pending rows. A second clean-clone
``.ci/run`` of the same commit used cores 2 to 7 for the first 1292 s of it and was green too.

.. list-table::
   :header-rows: 1

   * - part of ``make test``
     - 2 cores
     - tool runs
   * - characterise, tt_3p30V_25C
     - 348 s
     - 251 ngspice runs, 222 of them for ierl_hv_buf
   * - characterise, ss_3p00V_125C
     - 311 s
     - 251 ngspice runs
   * - pytest (1200 tests and 1 known miss)
     - 861 s
     - the 16 trials of ``tests/test_setup_load.py`` among them
   * - ``signoff run``, spec, arcs, abutment, logic and drc checks
     - 266 s, 86 s, 48 s, 40 s and 18 s as printed
     - inside ``signoff``, not counted

``tests/test_setup_load.py`` run alone afterwards on the same clone and cores, with ``JOBS=2``,
took 20 s of wall time and 39 core-seconds for its 16 ngspice runs.

.. list-table:: Core-seconds of ierl_hv_buf, commit 03f7d96, 2 cores
   :header-rows: 1

   * - part
     - core-seconds
     - runs
   * - characterisation at both corners, the spans of its run folders
     - 1,204
     - 444 ngspice runs
   * - its tests, as at commit 177186a with the new test added
     - about 1,130
     - not counted
   * - spec benches, from the first to the last file of each run folder (pipeline 169, flip
       75, setup and hold search 268, hv_inv chain 14)
     - about 526
     - 24 run folders
   * - ``signoff``'s arcs and logic runs of the cell, as at commit 177186a
     - about 110
     - not counted
   * - total
     - about 2,970
     -

The spec benches ran after the second run had ended, which the 695 core-seconds at commit
177186a did not. The benches are unchanged since then, so the fall from that figure is taken to
come from the load of the machine, and no run was made to separate the two. The change itself adds 39 core-seconds. With the 530 s of the rest of the run
measured at commit 177186a and about 2,970 core-seconds a cell, the projection of the
specification's library is 530 s + 6 × 1,485 s + 360 s, about 163 minutes on 2
cores, and at the planned 600 core-seconds a cell 45 minutes. The measured run stays at 32
minutes, under the 45 planned, and the projection still passes 60, so the cost issues come
before any cell is added.

A run alone on the machine
--------------------------

Commit da7bbc7 changed documents only (the clock source of the Pipeline bench and the skew row
of ierl_hv_buf), so its sources are those of commit 03f7d96. Its clean-clone ``.ci/run`` took
928 s held to two cores by ``taskset -c 0,1`` with an empty HOME (1 s install), with no other
run of the project on the machine, and ended in SIGNOFF OPEN with routed, logic and arcs open
on their pending rows. The 1930 s of 03f7d96 above shared the machine with a second run for
1292 s of it, so that load, not the sources, makes the difference. The runs of 3d2aca0 and
957c052 above also shared the machine, and their times are high by an amount that was not
measured.

.. list-table::
   :header-rows: 1

   * - part of ``make test``
     - 2 cores
     - tool runs
   * - build, row check, decks, extraction and characterise at both corners, to the time of
       the Liberty files
     - 254 s
     - 502 ngspice runs, 444 of them for ierl_hv_buf
   * - pytest (1200 tests and 1 known miss)
     - 437 s
     - not counted
   * - ``signoff run``, spec, arcs, abutment, drc and logic checks
     - 168 s, 46 s, 22 s, 16 s and 14 s as printed
     - inside ``signoff``, not counted

The tests of ierl_hv_buf were timed apart afterwards by ``pytest --durations=0`` on the same
clone and cores with ``JOBS=2``, 377 s for the whole of pytest. The files of the cell
(``test_clocked_crosscheck``, ``test_clocked_chain``, ``test_corners``, ``test_setup_load``,
``test_clears``, ``test_ierl``, ``test_pipeline``, ``test_power_clock``, ``test_sweep`` and
``test_window``) took 359 s of it.

.. list-table:: Core-seconds of ierl_hv_buf, commit da7bbc7, 2 cores, alone on the machine
   :header-rows: 1

   * - part
     - core-seconds
     - runs
   * - characterisation at both corners, the spans of its run folders
     - 462
     - 444 ngspice runs
   * - its tests, 359 s of wall time on 2 cores
     - at most 718
     - not counted
   * - spec benches, from the first to the last file of each run folder (pipeline 80, flip
       47, setup and hold search 188, hv_inv chain 13)
     - 328
     - 24 run folders
   * - ``signoff``'s arcs and logic checks, 60 s printed for all cells
     - at most 120
     - not counted
   * - total
     - at most 1,628
     -

The rest of the run, 928 s less the wall time of the cell (231 s, 359 s, 168 s and 60 s), is
about 110 s. With that and at most 1,628 core-seconds a cell, the projection of the
specification's library is 110 s + 6 × 814 s + 360 s, about 89 minutes on 2 cores, against 163
minutes from the loaded run of 03f7d96. At the architecture's 600 core-seconds a cell it would
be 110 s + 6 × 300 s + 360 s, about 38 minutes, and ierl_hv_buf takes up to 2.7 times that. The
measured run, 15 minutes, is under the 45 planned, but the projection passes both 45 and 60, so
the cost issues come before any cell is added. Commit b6f0997, which added this section,
changed this file alone.

Power-clock separation deck
---------------------------

``make decks`` starts the deck once per cell, so most of its time is the start of Python and
KLayout. One run over all 84 standard cells of the kit, start included, takes 16 ms a cell,
against about half a minute for the kit's own DRC on one cell. The deck's times below were
measured on commit 3d2aca0, held to two cores by ``taskset -c 4,5`` while a ``.ci/run`` used
two other cores, and each is the middle of three runs. The kit's DRC ran once on each cell
through ``andorcheck.study.run_drc`` (``run_drc.py --no_density --mp=1``), on the same two cores,
on the cells built at commit f607ade, whose GDS 3d2aca0 left unchanged.

.. list-table::
   :header-rows: 1

   * - run
     - cells
     - 2 cores
     - per cell
   * - ``make decks`` on the library
     - 4
     - 4.2 s
     - 1.0 s, with the start of Python
   * - deck on every cell of sg13g2_stdcell, no clocks named, ``--all``
     - 84, all read and clean
     - 1.3 s
     - 0.016 s
   * - kit DRC on ierl_hv_buf
     - 1
     - 23.8 s
     - 23.8 s
   * - kit DRC on hv_inv
     - 1
     - 29.0 s
     - 29.0 s
   * - kit DRC on sg13g2_inv_1
     - 1
     - 28.8 s
     - 28.8 s

Characterisation
----------------

The characteriser makes 29 ngspice runs per corner for the three cells: two leakage states and
25 grid points of ``hv_inv``, each carrying both edges, and one leakage run each of ``hv_tap``
and ``hv_fill``. Held to two cores the 58 runs took 9 s, or 0.16 s of wall time per run.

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

Two corners make 2,476 runs, or 7 minutes on 2 cores at 0.16 s a run, against 12 minutes in
the plan. The power-clocked cells are not characterised yet. Their runs span power-clock
periods of up to 200 ns and will take longer than a static cell's, so their share of this
projection is the least certain.
