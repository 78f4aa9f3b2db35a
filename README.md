# andorcheck

andorcheck is a set of KLayout DRC, LVS and QA decks with Python drivers for power-clocked
(partial energy-recovery) cells on the 3.3 V thick-oxide devices of IHP SG13G2, together with
the thick-oxide cell library on which the decks are proved. The decks look for what the kit's
own DRC and LVS cannot see in such cells: a power clock that reaches a supply rail or leaves its
track, a recovery path that does not pay for itself, and a pin that the router cannot reach.

Every cell is generated from source. Python reads the cell's CDL in `cells/`, has Magic's
generators draw each `sg13_hv_nmos` and `sg13_hv_pmos` in batch, places and wires them with
`klayout.db` in the row template of `andorcheck/template.py`, and writes the GDS to `build/gds/`
and the LEF abstract to `build/lef/`. `signoff extract` writes each cell's extracted netlist,
and `andorcheck.characterise` runs ngspice on it at both signed-off corners and writes the
Liberty files and the Verilog delays. Power-clocked stages are characterised by
`andorcheck.clocked` on ramps of their own power clock, and their Liberty models them as a latch
with arcs from PC, whose Verilog loads the state on the rising PC. The committed abstracts in
`lef/` and Liberty files in `lib/` must equal the rebuilt ones.

The power-clocked cells are judged on benches in `benches/`, which `signoff run` simulates on
the extracted netlists at both signed-off corners. The pipeline bench runs four stages of
ierl_hv_buf on a two-phase sinusoidal power clock and checks every output against the data and
its residual after recovery; `andorcheck.pipeline` reads its waveforms. `andorcheck.stagebench`
runs the setup and hold search and the device-current probe of one recovery as command benches.
The same pipeline runs at ff, sf and fs in the tests, which gate CI as the signed-off corners
do.

## Commands

`make` builds the library and runs the template check and the decks on it, and `make test` is
what CI runs. Every target that runs ngspice or the kit's DRC in parallel takes `JOBS`, the
number of runs at once, which is all the cores that the shell may use unless it is given
(`make test JOBS=2`).

| command | what it does |
|---|---|
| `make` | builds every cell, runs the template check and the power-clock deck on it, extracts it with `signoff extract` and characterises it; the GDS, LEF, extracted netlists, Liberty and Verilog are written under `build/` |
| `make library` | builds the GDS of every cell in `build/gds/` and its LEF abstract in `build/lef/` |
| `make rowcheck` | holds every built cell to the row template: size, side overhang of NWell, pSD at the sides |
| `make decks` | runs the power-clock separation deck on every built cell, with its clock pins taken from its CDL |
| `make extract` | writes each cell's extracted netlist to `build/extracted/` with `signoff extract` |
| `make characterise` | extracts the cells and characterises them at both signed-off corners into `build/lib/` and `build/verilog/`, with the count of ngspice runs |
| `make views` | copies the rebuilt LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and `cells/` |
| `make study` | places the device sets of the central cells in the template and runs the kit's DRC on them |
| `make window` | sweeps the node capacitance of ierl_hv_buf on its pipeline bench at both signed-off corners, runs the edges of the window at ff, sf and fs, and prints the window in which it works |
| `make sweep` | runs the pipeline of each power-clocked cell at ff, sf and fs for T = 5 to 50 ns and writes the table `doc/sweeps/CELL.txt`, from which the tests take the worst T of each corner |
| `make signoff` | characterises and then runs `signoff run signoff/andorcheck.toml` |
| `make test` | builds, runs the template check and the decks, characterises, runs the tests, reruns the template study and runs `signoff run signoff/andorcheck.toml` |
| `make clean` | removes `build/` |

| variable | default | meaning |
|---|---|---|
| `JOBS` | the cores that the shell may use (`nproc`) | parallel ngspice and kit DRC runs of `characterise`, `study`, `window`, `sweep` and the tests |
| `PYTHON` | `$PYTHON_EXE`, else `python3` | the Python that has the `klayout` module |
| `PDK_ROOT` | `/opt/pdk` | the folder that holds `ihp-sg13g2` |

The Makefile sets `PDK=ihp-sg13g2` for every tool it starts, whatever the shell holds, because
ngspice reads the kit's `.spiceinit` by that name.

Each command refuses a missing, empty or garbled input with one line that names the file and
the line or key, and exits non-zero. A command that fails leaves the results of its last good
run in place. Every step of ours that runs ngspice or the kit's DRC prints a line for each
finished run, with the runs done and the total. `signoff run` prints a line for each finished
check only, so its spec check stays silent until all of its benches are done. The command
benches that it starts (`andorcheck.stagebench`) write their progress to `command.log` in their
run folders under `build/signoff/`.

CI runs `.ci/run`, which installs what it needs, calls `make test`, and prints `signoff/pending`
and `tests/known_misses`.

## Requirements

| tool | use |
|---|---|
| KLayout 0.30 with its Python module (`$PYTHON_EXE`) | layout generation, the kit's DRC |
| Magic 8.3 | device generation, extraction inside `signoff` |
| Netgen | LVS inside `signoff` |
| ngspice 45 | simulation with the kit's `.spiceinit`; every call sets `PDK=ihp-sg13g2` |
| OpenROAD | the routed block |
| IHP SG13G2 under `$PDK_ROOT` | devices, rules and models |
| pytest 8.3 | the tests, installed from PyPI by `.ci/run` |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its
reason, and that list also names every cell, deck, study and fault that is not built yet.

## Documents

| document | content |
|---|---|
| `doc/template.rst` | the row template, its check, and the study that fixed its height |
| `doc/cells.rst` | the cells, how they are characterised, `hv_inv` beside the kit's inverter, and ierl_hv_buf with its pipeline bench, node-A window, energy and models |
| `doc/decks.rst` | the power-clock separation deck: its connectivity, rules, command and limits |
| `doc/design_review.rst` | the review of the plan, with the test or run that covers each finding |
| `doc/ci.rst` | measured time of each CI step and the number of tool runs |
| `doc/sweeps/` | the tables that `make sweep` writes, one for each power-clocked cell, and those of the other clear sizes swept for ierl_hv_buf |
