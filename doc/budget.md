# CI budget

CI must finish within 60 minutes, and the budget must close on a 2-core machine with 10 minutes to spare. Every step below was timed with `time` from a clean `build/`, once on the 8-core machine and once under `taskset -c 0,1`, in the order that `.ci/run` runs them.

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
| characterisation | 9 arc runs and 4 × 4 × 8 constraint runs a sequential cell a corner, 2 corners | 8 min |
| routed block | OpenROAD, about 60 instances | 3 min |
| unit tests | pytest | 1 min |
| sign-off | drc, abutment, lvs, logic, arcs, spec benches and faults on 17 cells | 12 min |
| upset study | about 72 nodes, 12 steps, 2 states or phases, 2 corners | 13 min |
| total | | 40 min |

The sign-off row scales the measured 58 s for five cells on 2 cores to 17 cells (about 3.5 min) and adds the arc re-simulation and the toggle-rate searches of the spec benches, which are not written yet and are estimated from the plan's 0.4 s a transient. The other rows are the plan's own until their steps exist. The projection stays under 50 minutes, so no step is redesigned now. Each later issue replaces its row by a measured one.
