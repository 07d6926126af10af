# CI budget

CI must finish within 60 minutes, and the budget must close on a 2-core machine with 10 minutes to spare. Every step below was timed with `time` from a clean `build/`, once on the 8-core machine and once under `taskset -c 0,1`, in the order that `.ci/run` runs them.

## Measured with the mirror power counted once

The mirror's power run with the reference counted once, and the pages that name the toggle sources, timed on 2026-12-23 on the 8-core machine with nothing else of the project running, except where a row says so. No simulation was added, so no step of the 2-core tables below was run again.

| Step | Command | 8 cores |
|---|---|---|
| layouts, netlists, extraction, LEF | `make -j4 netlists gds extract lef` | 10 s |
| characterisation, Verilog and the block | `make -j8 lib verilog block` | 2 min 23 s |
| fast-corner Liberty, outside CI | `make build/lib/cml_fast_cold.lib` | 1 min 7 s |
| the rest of `make test`, with the sign-off and the unit tests, beside `make sweep` | `make test` | 6 min 3 s (spec 222 s, arcs 146 s) |
| corner sweep, outside CI, beside `make test` | `make sweep` | 38 s |
| datasheet pages | `python3 -m cmlcells datasheet` | 19 s |
| whole `.ci/run` on a clean clone of `f311414` | `CI=true HOME=/nonexistent bash .ci/run` | 8 min 48 s |

## Measured with the flip-flop

cml_dff_x1 in the library (not yet in the block), timed on 2026-12-23 in a working tree of `97704aa` under `taskset -c 0,1,6,7` (4 cores), while two helpers' builds and simulations ran on the other four cores. On the flip-flop's branch under `taskset -c 2,3` (2 cores), with the machine shared as here, `make lib` took 7 min 52 s, the sign-off 13 min 46 s, `make sweep` 4 min 20 s, `python3 -m cmlcells kit` 3 min 8 s and the unit tests 4 min 20 s. The characterisation is now at its 8-minute row of the projection before the divider is added, and the sign-off at 13 min 46 s is half of the 26 minutes projected for Release 2 with two of its six cells in.

| Step | Command | 4 cores |
|---|---|---|
| sign-off | `signoff run signoff/cml.toml` | spec 397 s, arcs 231 s, logic 51 s, faults 48 s, abutment 26 s, drc 22 s, lvs and pex 13 s each, routed 7 s, as it printed them |
| unit tests | `make unit` | 2 min 9 s |

A whole `.ci/run` on a clean clone of `28c1967`, with the flip-flop in, took 9 min 43 s on 8 cores (`taskset -c 0-7`, nothing else running), its unit tests 1 min 41 s of it.

The arcs check grew from 93 s to 231 s with the flip-flop's 57 items, most of them its setup and hold trials at both corners, and the spec check by its eight rows, of which the toggle search and the window search take most.

## Measured with the kit's units, the STA step and the fast-corner Liberty

The Liberty files in the kit's units with their limits and level groups, `make sta` in `make test`, the fast-corner Liberty in `make sweep`, the datasheets with their pictures, and the block with three clock followers. Timed on 2026-12-23 on a clean clone of `29e6b5a` under `taskset -c 0,1`, one step after the other, in the order that `.ci/run` runs them. At the same time a whole `.ci/run` ran on another clean clone of the same commit under `taskset -c 6,7`, and two helpers' builds and simulations ran on four further cores.

| Step | Command | 2 cores |
|---|---|---|
| layouts, netlists, extraction, LEF | `make -j2 netlists gds extract lef` | 18 s |
| characterisation and Verilog | `make -j2 lib verilog` | 3 min 1 s |
| routed block, OpenROAD and the GDS merge | `make block` | 4 s |
| template decks | `make decks` | 6 s |
| level, current, rail and balance checks | `make levels currents rails balance` | 1 s |
| static timing of the block | `make sta` | 2 s |
| sign-off | `signoff run signoff/cml.toml` | 8 min 14 s |
| unit tests | `make unit` | 2 min 39 s |
| total of the steps | | 14 min 25 s |
| corner sweep with the fast-corner Liberty, outside CI | `make sweep` | 2 min 41 s |
| whole `.ci/run` on a clean clone | `CI=true HOME=/nonexistent bash .ci/run` | 14 min 46 s on 2 cores |

On 2 cores the sign-off's checks took, as it printed them: spec 456 s, arcs 93 s, logic 92 s, drc 68 s, routed 40 s, faults 38 s, abutment 38 s, lvs and pex 36 s each. The STA step costs 2 s. `make sweep` grew by the characterisation of `lib/cml_fast_cold.lib` at one corner, about 1 min 20 s. The whole `.ci/run` on 2 cores, the figure that the 60-minute bar is judged on, took 14 min 46 s with its set-up.

## Measured with one entry a cell and the shared readers

The cell table as the one source of the sign-off cell entries, the one-way flow through `build/`, the rail check through OpenROAD's database, the level check through Yosys, Liberty through liberty-parser, one SPICE and wrdata reader and one bisection, one ngspice process a search, and the duty-cycle comparison reading the sign-off run's logs. Timed on 2026-12-23 on a clean clone of `bada4d4` under `taskset -c 0,1`, one step after the other, in the order that `.ci/run` runs them, which now puts the sign-off before the unit tests. The machine was loaded as for the rows below: a whole `.ci/run` on another clean clone under `taskset -c 2-5` and a sign-off run of another branch under `taskset -c 6,7` ran at the same time.

| Step | Command | 2 cores | Before (base filters) |
|---|---|---|---|
| layouts, netlists, extraction, LEF | `make -j2 netlists gds extract lef` | 22 s | 18 s |
| characterisation and Verilog | `make -j2 lib verilog` | 3 min 14 s | 3 min 5 s |
| routed block, OpenROAD and the GDS merge | `make block` | 4 s | 5 s |
| template decks | `make decks` | 8 s | 6 s |
| level, current, rail and balance checks | `make levels currents rails balance` | 2 s | 1 s |
| sign-off | `signoff run signoff/cml.toml` | 9 min 45 s | 8 min 17 s |
| unit tests | `make unit` | 3 min 0 s | 4 min 39 s |
| total of the steps | | 16 min 34 s | 16 min 32 s |
| corner sweep, outside CI | `make sweep` | 1 min 47 s | 1 min 28 s |
| whole `.ci/run` on a clean clone | `CI=true HOME=/nonexistent bash .ci/run` | 10 min 11 s on 4 cores | 7 min 17 s on 6 cores |

On 2 cores the sign-off's checks took, as it printed them: spec 536 s, arcs 118 s, logic 115 s, faults 48 s, routed 47 s, abutment 35 s, lvs and pex 27 s each and drc 20 s. The sign-off gave the same verdict (OPEN, 11 checks passed, lef and faults open on their two tool rows), and every one of its 553 items carries the same text as in the run before the change, figures included.

The unit tests lost 1 min 39 s, because the duty-cycle comparison no longer simulates the spec benches a second time (218 s of one core). The sign-off and the characterisation came out slower in this run than in the one before, though no simulation was added to either. Timed side by side on the same build under `taskset -c 2,3` with the machine less loaded, the setup and hold searches took 63 s in place of 85 s, the characterisation 2 min 46 s in place of 3 min 5 s, the spec and arcs checks 6 min 53 s in place of 7 min 5 s, and the eight toggle searches 168 s in place of 171 s. A toggle simulation takes about 4 s of one core, so the 0.32 s of ngspice start-up that one process a search saves is under 10 % of it. The difference between the two timed runs is the load of the other runs on the shared machine, and the table above carries it.

### Projected for Release 2 and the upset study

Release 2 doubles the logic cells (5 to 10) and adds the demonstrator, and the upset study comes with Release 3. Scaled from this run:

| Step | Work | Wall, 2 cores |
|---|---|---|
| set-up | apt and pip | 2 min |
| layouts, netlists, extraction, LEF, block, decks, checks | 15 cells and a larger block | 1 min |
| characterisation | twice today's arcs, and the flip-flop's setup and hold | 7 min |
| sign-off | spec, arcs and logic twice today's, with the divider's bisection, and the demonstrator's PRBS7 bench at 3 clock delays, 2 start states and 2 corners (about 6 min) | 26 min |
| unit tests | | 4 min |
| upset study | about 72 nodes, 12 steps, 2 states or phases, 2 corners | 13 min |
| total | | 53 min |

That is inside the 60-minute bar but not inside the 50 minutes that leave 10 minutes to spare. The spec check's toggle searches are the largest part of the sign-off (about 2 min of one core a cell and corner), and the demonstrator's bench will be the largest single run. The next places to win time back are the search's first trial (today it starts at 1 GHz and 200 GHz and spends two trials on the ends, which every cell passes and fails), and running the demonstrator's clock-window cases as one ngspice process with `alterparam`.

## Measured with the base filters

Every tail with its base filter, the bias-kick and duty-cycle benches, the redrawn latch and selector outputs, the characteriser's 2 ns clock runs and the balance check, timed on 2026-12-23 on a clean clone of `e1e0e6e` under `taskset -c 0,1`, one step after the other, in the order that `.ci/run` runs them. The whole `.ci/run` ran on another clean clone of the same sources under `taskset -c 2-7` (6 cores) at the same time, packages already present.

| Step | Command | 2 cores |
|---|---|---|
| layouts, netlists, extraction, LEF | `make -j2 netlists gds extract lef` | 18 s |
| characterisation and Verilog | `make lib verilog` | 3 min 5 s |
| routed block, OpenROAD and the GDS merge | `make block` | 5 s |
| template decks | `make decks` | 6 s |
| level, current, rail and balance checks | `make levels currents rails balance` | 1 s |
| unit tests | `make unit` | 4 min 39 s |
| sign-off | `signoff run signoff/cml.toml` | 8 min 17 s |
| total of the steps | | 16 min 32 s |
| corner sweep, outside CI | `make sweep` | 1 min 28 s |
| whole `.ci/run` on a clean clone | `CI=true HOME=/nonexistent bash .ci/run` | 7 min 17 s on 6 cores |

On 2 cores the sign-off's checks took, as it printed them: spec 452 s, arcs 90 s, logic 88 s, faults 44 s, routed 38 s, drc 27 s, lvs and pex 23 s each and abutment 22 s. The spec check more than doubled: the delay benches now time a second copy of each cell with its data pair swapped, the four duty-cycle benches are new, and `bias_kick` simulates nine buffers, two mirrors and eight loads for 6 ns at each corner. The unit tests grew by `tests/test_dcd.py` (2 min 49 s on 2 cores, most of it the duty-cycle and delay benches at tt and ss through `signoff sim`), and the characterisation by the latch's clock runs of 6.5 ns. The balance check took 2 min 17 s on one core until it merged the parallel fingers of the filter capacitors before its symmetry search, and now takes 0.2 s.

Scaled to the whole library as the projection below scales them, these steps break the 60-minute bar. Characterisation grows to about 11 min with five sequential cells, sign-off to about 28 min for 17 cells and the unit tests to about 10 min, which with the set-up, layouts, block and the upset study's 13 min makes about 66 min. The projection table below still holds the figures of the plan's first budget. The single ngspice process a search and the shared readers of the next issue are where this must be won back, and its timed steps replace these rows.

## Measured with the re-sized cells

The buffer at 0.7 mA, the follower at 0.7 mA a side, the selector at 1.0 mA and the latch at 0.6 mA, with the block's straps every 10 um, timed on 2026-12-22 on a clean clone of `82c115a` under `taskset -c 0,1`, one step after the other, in the order that `.ci/run` runs them. The 8-core column comes from runs in the working tree on the same sources, and the whole `.ci/run` from a clean clone under `taskset -c 2-7` (6 cores), packages already present.

| Step | Command | 8 cores | 2 cores |
|---|---|---|---|
| layouts, netlists, extraction, LEF | `make netlists gds extract lef` | | 31 s |
| characterisation and Verilog | `make lib verilog` | 24 s | 1 min 25 s |
| routed block, OpenROAD and the GDS merge | `make block` | 4 s | 4 s |
| template decks | `make decks` | | 4 s |
| level, current and rail checks | `make levels currents rails` | | under 1 s |
| unit tests | `make unit` | 37 s | 1 min 2 s |
| sign-off | `signoff run signoff/cml.toml` | 1 min 22 s | 3 min 52 s |
| total of the steps | | | 6 min 58 s |
| corner sweep, outside CI | `make sweep` | 16 s | 51 s |
| whole `.ci/run` on a clean clone | `CI=true HOME=/nonexistent bash .ci/run` | 3 min 39 s on 6 cores | |

On 2 cores the sign-off's checks took, as it printed them: spec 201 s, arcs 69 s, logic 66 s, abutment 34 s, faults 30 s, lvs and pex 21 s each, routed 20 s and drc 11 s. The total is 17 s below that of the routed-block run, and every step is within its row of the projection below.

The currents were chosen by toggle-rate searches on the Release 1 extracted netlists with the devices and resistors scaled. The first set, 11 cell and current pairs at both corners (22 searches), took 1 min 5 s on 8 cores, and the second, 6 pairs at both corners, 50 s. A sign-off run with the faults alone took 5 min 19 s on 8 cores while other runs shared the machine.

## Measured with the routed block

The five central cells, the four fillers and the routed block, timed on 2026-12-22 on a clean clone of `eb3ee4a` under `taskset -c 0,1`, one step after the other, in the order that `.ci/run` runs them. The unit tests now run one test file a worker (`pytest -n $(nproc) --dist loadfile`). The corner sweep is not part of CI and was timed on three cores (`taskset -c 4,5,6`) in the working tree.

| Step | Command | 2 cores |
|---|---|---|
| layouts, netlists, extraction, LEF | `make netlists gds extract lef` | 34 s |
| characterisation and Verilog | `make lib verilog` | 1 min 28 s |
| routed block, OpenROAD and the GDS merge | `make block` | 6 s |
| template decks | `make decks` | 6 s |
| level and rail checks | `make levels rails` | under 1 s |
| unit tests | `make unit` | 1 min 5 s |
| sign-off | `signoff run signoff/cml.toml` | 3 min 55 s |
| total of the steps | | 7 min 15 s |
| corner sweep, outside CI | `make sweep` | 35 s on 3 cores |
| whole `.ci/run` on a clean clone of `7519927`, packages already present | `CI=true HOME=/nonexistent bash .ci/run` | 2 min 57 s on 8 cores |

On 2 cores the sign-off's checks took, as it printed them: spec 204 s, arcs 68 s, logic 66 s, drc 41 s, routed, lvs and pex 34 s each, faults 30 s and abutment 28 s. They overlap, so the wall time is less than their sum. The routed check (DRC and LVS of the 45-instance block) took 6 s on 8 cores when run alone. Run one file at a time, the unit tests took 1 min 52 s on 2 cores, past the plan's 1 minute by more than half. One file a worker brings them to 1 min 5 s, which the slowest file bounds (the toggle sweep on the extracted buffer, about 33 s).

## Measured with the characterised five cells

The five central cells with their Liberty files, Verilog models, spec benches and toggle-rate searches, timed on 2026-12-22. The 8-core column comes from runs in the working tree, with the machine otherwise idle, and from one `.ci/run` on a clean clone, whose pytest step printed its own time. The 2-core unit tests ran before the kit's power and bias-pin tests were added, which take about 5 s together. The 2-core column was taken on a clean clone under `taskset -c 0,1`, one step after the other, in the order that `.ci/run` runs them. The characterisation was timed again at 2 cores after its step limit went from 0.25 ps to 1 ps.

| Step | Command | 8 cores | 2 cores |
|---|---|---|---|
| layouts, netlists, extraction, LEF | `make netlists gds extract lef` | 4 s | 18 s |
| characterisation and Verilog | `make lib verilog` | 25 s | 1 min 30 s (4 min 2 s at the 0.25 ps step) |
| template decks | `make decks` | 4 s | 6 s |
| unit tests | `python3 -m pytest -q tests` | 2 min 5 s | 1 min 52 s |
| sign-off | `signoff run signoff/cml.toml` | 1 min 19 s | 3 min 42 s |
| whole `.ci/run` on a clean clone, with the packages already present | `CI=true HOME=/nonexistent bash .ci/run` | 4 min 39 s | about 7 min 30 s, the sum of the steps |

On 2 cores the sign-off's checks took, as it printed them: spec 197 s, logic 57 s, arcs 56 s, faults 24 s, drc 20 s, abutment 17 s, lvs and pex 9 s each. The spec benches are dominated by the four toggle-rate searches, 12 simulations each at each corner, of which the latch's take about 30 s a corner. The unit tests spend most of their time in ngspice: the toggle search tests about 35 s, the kit comparison tests about 25 s and the bench tests about 16 s. They run one process at a time, so they take about as long on 2 cores as on 8.

The characterisation runs 66 jobs a time on a process pool as large as the usable cores: 32 setup and hold searches of 10 trials each for the latch, one deck of 9 transients for every input and side state of every logic cell, and two decks of 9 transients for the latch's clock, one for each stored value. Each search is sequential in itself, so the step scales with the cores only up to 32 workers. A clock run of the latch lasts 6.5 ns, because it holds each input vector for 2 ns before the measured edge. On one core of a shared machine each clock deck took about 24 s at ss, where the single clock deck of 1.8 ns runs that it replaced took 7.8 s, so the times in the table above predate it.

## Measured with the five central cells

cml_bias, cml_buf_x1, cml_ef_x1, cml_latch_x1 and cml_mux2_x1, timed on 2026-12-22 in the order that `.ci/run` runs the steps. The 2-core column was taken under `taskset -c 0,1`, one step after the other.

| Step | Command | 8 cores | 2 cores |
|---|---|---|---|
| layouts, netlists, extraction, LEF | `make all` | 4 s | 13 s |
| template decks | `make decks` | 4 s | 3 s |
| unit tests | `python3 -m pytest -q tests` | 35 s | 32 s |
| sign-off | `signoff run signoff/cml.toml` | 30 s | 58 s |
| whole `.ci/run` on a clean clone, with the packages already present | `CI=true HOME=/nonexistent bash .ci/run` | 1 min 28 s | 2 min 12 s |

On 2 cores the sign-off's checks took, as it printed them: spec 37 s, logic 34 s, faults 21 s, drc 19 s, abutment 16 s, lvs and pex 12 s each. The unit tests grew from 7 s to about 35 s with the latch and selector runs of the VCE bench and the planted cases of the two decks. Most of them run one process at a time, so they take about as long on 2 cores as on 8. The 2-core `.ci/run` was timed on the tree before the layout helpers were shared, which left every cell's geometry unchanged but one pin of cml_mux2_x1.

## Measured with cml_bias and cml_buf_x1

| Step | Command | 8 cores | 2 cores |
|---|---|---|---|
| set-up | `apt-get update`, `apt-get install make patch`, `pip install pytest pyyaml` (packages already present) | 4 s | not timed apart |
| layouts, netlists, extraction, LEF | `make all` | 6 s | 7 s |
| unit tests | `python3 -m pytest -q tests` | 7 s | 9 s |
| sign-off | `signoff run signoff/cml.toml` | 14 s | 28 s |
| total | | 31 s | 48 s |
| whole `.ci/run` on a clean clone, with the packages already present | `CI=true HOME=/nonexistent bash .ci/run` | 27 s | not timed |

On 2 cores the sign-off's checks took, as it printed them: drc 18 s, logic 19 s, spec 21 s, abutment 12 s, faults 6 s, lvs and pex 1 s each. They overlap, so the wall time is less than their sum. A set-up on a fresh machine adds the download of the two Python packages and of the apt lists, about a minute.

## Runs outside CI

| Step | Command | 8 cores | 2 cores |
|---|---|---|---|
| template height probe, two stacks through the kit's DRC | `make probe` | 1 min 47 s (machine shared with other runs) | 44 s and 45 s a stack, as `run_drc.py` printed |

## Projected for the whole library

| Step | Work when all planned cells exist | Wall, 2 cores |
|---|---|---|
| set-up | apt and pip | 2 min |
| layouts, netlists, extraction, LEF | 17 cells, 1 block | 1 min |
| characterisation | 9 arc runs an input and side state, and 16 setup and hold searches of 10 trials a sequential cell a corner, 2 corners | 6 min |
| routed block | OpenROAD and the routed check, about 60 instances | 1 min |
| unit tests | pytest, one file a worker | 2 min |
| sign-off | drc, abutment, lvs, logic, arcs, spec benches with toggle searches and faults on 17 cells | 13 min |
| upset study | about 72 nodes, 12 steps, 2 states or phases, 2 corners | 13 min |
| total | | 38 min |

The characterisation row scales the measured 1 min 30 s for five cells, one of them sequential, to 17 cells, five of them sequential. The sign-off row scales the measured 3 min 42 s for five cells on 2 cores to 17 cells. The routed block row scales the measured 6 s of `make block` and 34 s of the routed check to about 60 instances. The unit test row is the measured 1 min 5 s with room for the later cells' tests, run one file a worker. The other rows are the plan's own until their steps exist. The projection stays under 50 minutes, and no measured step is past its row by half. Each later issue replaces its row by a measured one.
