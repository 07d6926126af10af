# skyline_cml_cells

skyline_cml_cells is a library of SiGe HBT current-mode logic cells on IHP SG13G2, for the clock and data path of a serial link that works under radiation. Every cell is a differential circuit of npn13G2 devices with rppd loads, drawn on one fixed-height template of 37.80 um and fed from a single 2.5 V supply. The tail currents of all cells come from one bias mirror, cml_bias, through a Metal3 bias track that runs along every row. Each tail takes its base from the track through its own RC filter, an rppd and an LV nmos capacitor, so that a switching cell neither kicks the track nor feels the others' kick, and the mirror holds the track with its own nmos capacitors.

The cells are drawn from the kit's own PCells by KLayout Ruby macros, their schematics are drawn in xschem, and their LEF abstracts are written by Magic. The project's own benches and its characterisation run on the netlists that the sign-off tool extracts from the layouts.

## Cells

| Cell | Function | Ports | Status |
|---|---|---|---|
| cml_bias | bias mirror, 100 uA in, VB out on the bias track | IREF, VB | drawn, DRC and LVS clean, stated bench |
| cml_buf_x1 | differential buffer, 0.7 mA tail, 320 mV swing | A, A_N to Y, Y_N | drawn, DRC and LVS clean, characterised |
| cml_ef_x1 | two emitter followers, 0.7 mA each, L0 in and L1 out | A, A_N to Y, Y_N | drawn, DRC and LVS clean, characterised |
| cml_latch_x1 | series-gated D latch, 0.6 mA tail, transparent while CK is high | D, D_N, CK, CK_N to Q, Q_N | drawn, DRC and LVS clean, characterised |
| cml_mux2_x1 | series-gated 2:1 selector, 1.0 mA tail, Y is D1 while S is high | D0, D0_N, D1, D1_N, S, S_N to Y, Y_N | drawn, DRC and LVS clean, characterised |
| cml_dff_x1 | master-slave D flip-flop of two latch cores, two 0.6 mA tails, Q takes D at the rising edge of CK | D, D_N, CK, CK_N to Q, Q_N | drawn, DRC and LVS clean, characterised |
| cml_fill_1, _2, _4, _8 | fillers of 1, 2, 4 and 8 sites: rails, ptap strip and bias track | none | drawn, DRC and LVS clean |

Every cell also has VCC, VEE and VB. VB is the mirror's output and every other cell's bias input, and in a filler it is the bias track alone. Inputs and outputs at the collector level (L0) swing from VCC down by the swing. The follower's outputs and the clock and select inputs sit one VBE lower (L1). The cell table `cells/library.yml` lists each pin's level, and a pin must only be driven from its own level. The DC collector-emitter voltage of every device is listed in `doc/headroom.md`. Each cell's function, pin levels, corner conditions, timing tables, figures, power and pictures are on its page in `doc/datasheets/`, and `doc/kit_comparison.md` sets the buffer, latch, selector and flip-flop beside the kit's own cells. Every cell can be placed in either orientation of a row, so rows that share a rail can be filled. The later cells, rows and views of the specification are on the list of open items in `signoff/pending`.

An x1 cell meets its rows with each output driving the reference load of its level: one cml_buf_x1 input and 10 fF for an L0 output, and the CK input of a biased cml_latch_x1 and 10 fF for an L1 output. Each cell's tail and follower currents are the smallest whole number of 0.1 mA units that meet its rows at both corners, so the cells of one drive draw different currents. Tail devices run at the mirror's density, one emitter for every 0.1 mA, and each load resistor is the 320 mV swing over the tail current. `python3 -m cmlcells currents` (`make currents`) checks every current of the cell table against its spec row, the device sizes of the schematic and the 100 uA reference.

## Setting up

You need a Debian machine with the IHP SG13G2 kit in the folder that `$PDK_ROOT` names, and KLayout, Magic, Netgen, xschem, ngspice, OpenROAD and Icarus Verilog on the PATH. `$FLOW_HOME` must name the OpenROAD flow scripts, whose ihp-sg13g2 platform holds the technology LEF that the routed block and the rail check read. You also need `signoff`, the sign-off command that judges the library. The project cannot be signed off without it.

Install the Python packages that the drivers and tests import:

```
python3 -m pip install pytest pytest-xdist pyyaml liberty-parser
```

### Tools

Every tool but OpenROAD takes the kit from `$PDK_ROOT/ihp-sg13g2`. The Makefile exports `PDK=ihp-sg13g2` and `KLAYOUT_PATH` for every tool, so a shell whose `PDK` names another kit still builds the right thing. When you start a tool outside the Makefile, it needs the following.

| Tool | Needs |
|---|---|
| KLayout | `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, where the layout macros find the kit's PCells. Two KLayout runs at the same time need a `TMPDIR` each, as the Makefile gives them. |
| xschem | `PDK_ROOT`. Start it from the repository root. xschem then reads the project's `xschemrc` in place of `~/.xschem/xschemrc`, and that file sets `PDK` to ihp-sg13g2 before it sources the kit's own xschemrc, whatever `PDK` the shell holds. From another folder, pass the file with `--rcfile`, as `scripts/netlist.sh` does. |
| ngspice | `PDK_ROOT` and `PDK=ihp-sg13g2`, since the kit's `.spiceinit` loads its OSDI models and sets its model path from `$PDK_ROOT/$PDK`. The project's drivers set `PDK` for every ngspice run that they start. |
| Magic | `PDK_ROOT`. `python3 -m cmlcells lef` hands Magic the kit's rc file. |
| OpenROAD and `python3 -m cmlcells rails` | `FLOW_HOME`, whose `platforms/ihp-sg13g2` holds the technology LEF |
| signoff | the repository root as its working folder, with `PDK_ROOT` and `FLOW_HOME` set as for the build |

## Building

```
make
```

builds every cell from source into `build/`: the layouts from `cells/NAME/NAME.rb` into `build/gds/`, the schematic netlists from xschem into `build/netlist/`, the extracted netlists into `build/extracted/`, the LEF abstracts into `build/lef/`, the Liberty files into `build/lib/`, the Verilog models into `build/verilog/` and the routed block into `build/block/`. `make views` copies the built netlists and LEF files over the committed ones in `netlist/` and `lef/`, and `make libs` copies the Liberty files and Verilog models into `lib/` and `verilog/`. Run them after you change a schematic, a layout or a bench, and commit the result. The sign-off run fails when a committed view differs from the one just built.

## Timing views

`python3 -m cmlcells characterize` (`make lib`) simulates every cell on its extracted netlist in ngspice, fed from cml_bias at IREF = 100 uA, at the two corners of `signoff/cml.limits.toml`, and writes `lib/cml_tt.lib` (typical models, 27 °C, 2.5 V) and `lib/cml_ss.lib` (wcs models, 125 °C, 2.375 V). The runs share a process pool as large as the usable cores, with one run folder a worker under `build/characterize/`.

| Table | Index |
|---|---|
| delay and slew | input slew 10, 20 and 40 ps by output load 5, 17 and 40 fF |
| setup and hold of the latch and the flip-flop | CK slew 10 and 40 ps by D slew 10 and 40 ps |

Every arc is measured single-ended on its own pin. A delay runs from the input's 50 % point to the output's 50 % point and a slew from 20 % to 80 %, each on that pin's settled levels in that run. The thresholds in the files are written the same way. Inputs are ramped between the levels that `signoff/cml.toml` gives each pin, and the differential partner moves the other way. Where another input picks the path (the selector), a table holds the slowest side state. Setup and hold are found by bisection in eight halvings of -40 ps to 40 ps, with the trials of each search in one ngspice process. A hold trial fails when an output that should stand moves by more than half its swing. The flip-flop has no defined state at its operating point, so each of its trials first clocks in the other value than the one that the capturing edge must take, as the sign-off's trials do, and the trial is judged by the value that Q ends at. Pin capacitance is the charge over swing at each edge, and the figure in the file is the geometric mean of its least and greatest value. A current-mode cell draws the same current whichever way it switches, so its power is given as `cell_leakage_power`, the cell's own static draw without the mirror's, and the files hold no `internal_power` tables.

The files use the kit's units: 1 ns, 1 pF, 1 uA, 1 pW, 1 kohm and 1 V. OpenSTA takes the units of its commands from the first Liberty file that it reads, so a library in other units that is read first changes what every `set_load` or `set_input_transition` means, without a warning. With both files in the same units the order does not matter for the figures, but read the kit's file first all the same, as `doc/sta.tcl` does. Every output of a logic cell has a `max_capacitance` at the last load of its tables and every input a `max_transition` at the last input slew, so that STA reports a load or a slew beyond them instead of extrapolating. The bias pins (VB and IREF) carry no signal and have neither.

The levels of each corner are written as `input_voltage` and `output_voltage` groups named L0 and L1, and every logic pin names the group of its level. An input group holds the two drive levels of the cell table at the corner's supply and VBE. An output group holds the highest low and the lowest high that the logic check demands of an output, and the rails as its range.

`make sweep` also writes `lib/cml_fast_cold.lib` at the sweep's fast_cold corner (bcs models, -40 °C, 2.625 V), for hold analysis. Run `make sweep` and then `make libs` to bring it up to date. `tests/test_fast_lib.py` runs signoff's liberty and arcs checks on it at that corner.

`python3 -m cmlcells verilog` (`make verilog`) writes each model in `verilog/` from its functional model in `cells/NAME/NAME.v` and adds a specify block from `lib/cml_tt.lib`. Path delays are the table entry at 20 ps and 17 fF, the load of one cml_buf_x1 input and 10 fF of wire. The `$setuphold` of the latch and of the flip-flop takes the largest entry of each table.

## Routed block

`block/cml_block.v` is a half-rate 2:1 serialiser built from every logic cell of the library, 15 cells in all: cml_bias, four cml_buf_x1, four cml_ef_x1, five cml_latch_x1 and one cml_mux2_x1. The clock enters through a cml_buf_x1, three cml_ef_x1 shift it to L1 for the latches, two latch clocks to a follower, and a fourth shifts it for the selector. One follower for all five latch clocks drove about 55 fF, past the 40 fF at the end of its table. D0 and D1 each pass a cml_buf_x1 and a chain of latches, and the selector sends D1 of a pair while CK is high and then D0 while CK is low. The D0 chain has one latch more, so each selector input holds while it is selected. cml_bias feeds every tail. A cml_buf_x1 drives the output pair.

| Port | Level | Function |
|---|---|---|
| CK, CK_N | L0 | clock |
| D0, D0_N, D1, D1_N | L0 | data pairs, taken once a clock period |
| Y, Y_N | L0 | serial output |
| IREF | current | 100 uA into the bias mirror |
| VCC, VEE | supply | TopMetal1 straps |

`make block` places and routes it with OpenROAD (`block/route.tcl`) into `build/block/` and merges the cells' GDS into the routed layout with KLayout (`block/merge.py`). The script lays three rows of 180 sites on a die of 197.76 µm by 138.36 µm, every second row flipped so that neighbouring rows share a rail, places the cells, closes every gap with fillers, and routes the signals on Metal2 to Metal5. The built `build/block/cml_block.def` holds 32 instances, the 15 cells and 17 fillers (eleven cml_fill_8, five cml_fill_2 and one cml_fill_1). The rails are joined to vertical TopMetal1 straps by via stacks, one strap of each net every 10 um. The bias tracks of each row abut into one wire, and a Metal4 stripe joins the rows. signoff's `routed` check runs the kit's DRC and LVS on the merged GDS.

Two checks of the project run on the block in `make test`:

- `python3 -m cmlcells levels block/cml_block.v benches/*.sp` reads each pin's level from the cell table and fails a net whose driver and load are at different levels, in either direction, and a net with two drivers.
- `python3 -m cmlcells rails build/block/cml_block.def` adds up the current of every rail segment between two feed points and fails a segment over 0.9 mA or 5 mV. It spreads each cell's `supply_ma` from the cell table evenly over the cell's width and draws it from both rails, and reads the rail resistance from the technology LEF. It does not read where a cell ties to its rails.

`tests/test_block.py` runs the block netlist on the cells' Verilog models in Icarus Verilog and checks the serial order.

### Static timing

`doc/sta.tcl` times the routed block in OpenROAD. Run it from the project's root after `make block`:

```
openroad -exit -no_init doc/sta.tcl
```

It reads `build/block/cml_block.odb` and the kit's cell LEF, then the kit's typical Liberty and then `lib/cml_tt.lib`, and extracts the routed wires with the platform's RCX rules. The clock is CK at 20 GHz, with CK_N as its inverse. The inputs have 20 ps edges and each output drives one cml_buf_x1 input and 10 fF. The script reports the worst setup and hold paths and the pin nearest its slew and load limits. `make sta`, which `make test` runs, passes the script to `python3 -m cmlcells sta`. It fails on any warning or error in the log, on command units other than those of the kit's typical Liberty, on a file in `lib/` in other units, and on a pin past its `max_transition` or `max_capacitance`.

If you place the cells in your own OpenROAD script, read the LEF files in this order: the technology LEF of the platform, then `lef/cml_site.lef`, which defines the CMLSite row site, and then the cells' LEF files, which name that site. `block/route.tcl` reads them the same way from `build/lef/`.

## Testing

```
make test
```

builds everything, runs the three template decks on every cell (`make decks`), the level, current, rail and output balance checks (`make levels currents rails balance`), the static timing of the block (`make sta`), `signoff run signoff/cml.toml` and then the unit tests with one test file a worker. The unit tests that compare figures of the real cells with a second method read the benches' logs of that sign-off run (`build/signoff/cml/spec/`), and fail when it is missing or when one of its inputs has changed since. The last line of the sign-off run gives the verdict. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` means something failed that is not listed.

After a sign-off run, three commands write the generated documents from what the run left in `build/signoff/cml/`. `python3 -m cmlcells headroom` writes `doc/headroom.md` from the VCE tables of that run and of the corner sweep below (with `--no-sweep` the page says that no sweep was read), `python3 -m cmlcells datasheet` writes a page for every cell into `doc/datasheets/` from the run's report, its spec table and the Liberty files that it read, with a layout picture (PNG, drawn by KLayout) and a waveform (SVG) beside each page, and `python3 -m cmlcells kit` simulates the kit's sg13g2_buf_1, sg13g2_dlhq_1, sg13g2_mux2_1 and sg13g2_dfrbp_1 for their toggle rates and writes `doc/kit_comparison.md`. Each refuses a run whose inputs have changed since. The datasheet step also refuses a run whose corners or limits differ from the configuration, and a configuration file or cell table newer than the run's report. Commit the pages and pictures with the change that moved the figures.

The spec benches in `benches/` and the toggle-rate search (`python3 -m cmlcells toggle`) print the swing, tail current, delay and maximum toggle rate of each cell, and signoff judges them against the specification's rows. `python3 -m cmlcells window` searches the setup and hold of the flip-flop's D at 20 ps slews on the sign-off's netlist, with the characteriser's trials, and its row holds the larger setup of rising and falling D plus the larger hold. The toggle rate is the highest frequency at which the output still swings 250 mV with the right sequence, found by bisection between 1 GHz and 200 GHz in 12 simulations, with ideal sine sources on the input pins and no source resistance. The simulations of one search run in one ngspice process, which sets each frequency with `alterparam` and `reset`, so that its start-up is paid once.

Two benches judge the cells together with their wiring. `bias_kick` puts eight cml_buf_x1 toggling in phase at 10 GHz and one quiet victim on one track fed by cml_bias, and `python3 -m cmlcells kick` reads the victim's tail ripple from the emitter resistor and again from the base ripple over RE + 1/gm, and fails when the two disagree by more than 25 %. The duty-cycle benches (`*_dcd.sp`) toggle one data input of each logic cell at 10 GHz and time the high and low halves of the differential output, and `tests/test_dcd.py` reads both benches' logs from the sign-off run and holds each DCD to twice the difference of the cell's falling and rising differential delays. The flip-flop's bench runs CK at 20 GHz with D toggling at 10 GHz, so that Q toggles at 10 GHz, and its DCD is held to its CK to Q edges. `python3 -m cmlcells balance` (`make balance`) compares the extracted coupling of the two outputs of every pair, net by net, within 50 aF.

`signoff/pending` holds every figure not yet met and every cell, bench, study and fault of the specification that is not built yet. CI prints it on every run. No release is cut while it holds a row.

## Corner sweep

```
make sweep
```

writes `build/lib/cml_fast_cold.lib` and runs `signoff run signoff/sweep.toml --only spec,rebuilt`, the VCE, swing, tail-current and follower-current rows of the five central cells at six corners and the comparison of that Liberty file with the committed one, and fails unless both checks pass. It is not part of `make test` or CI. Each corner is chosen for the extreme that it reaches.

| Corner | HBT | Resistors | Temperature | VCC | Reaches |
|---|---|---|---|---|---|
| fast_cold | bcs | bcs | -40 °C | 2.625 V | fastest devices, largest VCE of the follower source, mirror helper and buffer tail |
| slow_hot | wcs | wcs | 125 °C | 2.375 V | slowest devices |
| swing_low | wcs | bcs | -40 °C | 2.375 V | least swing, tail and follower current, largest latch and selector VCE |
| swing_high | bcs | wcs | 125 °C | 2.625 V | greatest swing and follower current |
| headroom | wcs | wcs | -40 °C | 2.375 V | tightest stack, least follower-source VCE |
| typical | typ | bcs | 27 °C | 2.625 V | typical devices |

The VCE bench solves -40 °C, 27 °C and 125 °C at both supply ends within each corner's models. The limits are the specification's, repeated in `signoff/sweep.toml` because a configuration cannot include the CI corners' file, and `tests/test_sweep.py` compares them with it. Every DC bench prints the swing of each output and the current of each state under the row's figure, so that the least value meets the row's lower limit and the greatest its upper one.

## Release 1 status

Release 1 is the bias mirror, the buffer, the follower, the latch, the selector and the four fillers, placed and routed in the block. Every spec row is met at tt and ss. It is not signed off yet, because two items stay open as tool problems, each with the project's own check in its place, and `signoff/pending` still lists the later cells, rows and views of the specification. The figures below come from one sign-off run, `signoff run signoff/cml.toml` of 2026-12-23 on `80f3450` (verdict SIGNOFF OPEN), and from `make rails`, `make balance`, `make sta` and `make sweep` on the same commit. The datasheets name a later run of the same command, made with the flip-flop in the library.

| Item | Result |
|---|---|
| DRC, LVS and extraction of every cell | pass: drc 9 of 9, lvs 18 of 18, pex 9 of 9 |
| abutment | pass: every pair of cells side by side in both flips, and above and below each cell with itself and a sample of the others |
| LEF abstracts | 26 of 27 items pass. The antenna area of the latch's Q and Q_N is a tool row, and `tests/test_lef_antenna.py` checks it instead |
| Liberty, arcs and logic | pass: 59, 312 and 34 items |
| routed block | pass: 32 instances (15 cells and 17 fillers) on 197.76 um by 138.36 um, kit DRC and LVS clean |
| static timing of the block, CK at 20 GHz | pass: worst setup slack +2.5 ps and hold slack +14.6 ps, tightest load 39.0 fF (uckbuf Y_N) and slew 39.1 ps (umux D0_N) against 40 |
| rail segments | pass: worst 0.768 mA and 0.138 mV, against 0.9 mA and 5 mV |
| swing at tt and ss, -40 °C to 125 °C, 2.375 V to 2.625 V, each output | pass: 305.9 mV to 343.1 mV |
| tail and follower currents, same points | pass: buffer 0.680 to 0.705 mA, latch 0.582 to 0.605 mA, selector 0.969 to 1.005 mA, follower 0.678 to 0.702 mA |
| VB, the gate of the filter capacitors, same points | pass: 0.837 V to 1.019 V, against 1.2 V |
| largest DC VCE at tt and ss | pass: 1.272 V (cml_ef_x1), against 1.40 V |
| corner sweep, 20 rows | pass: swing 273.2 mV to 350.8 mV, largest VCE 1.341 V (cml_ef_x1 at bcs models), least selector tail 0.950 mA, VB at most 1.019 V |
| delays at ss | pass: buffer 9.42 ps, follower 2.58 ps, latch D to Q 18.74 ps and CK to Q 19.01 ps, selector D to Y 8.67 ps and S to Y 12.14 ps |
| toggle rates at tt and ss | pass: buffer 24.35 and 21.39 GHz, follower 53.74 and 42.80 GHz (fed through the output resistance of a cml_buf_x1 instead, cml_ef_x1 fails the 40 GHz row at ss), latch 24.60 and 21.28 GHz, selector 24.73 and 21.62 GHz |
| bias kick, a quiet buffer's tail ripple with eight toggling at 10 GHz | pass: 0.0066 % at tt and 0.0052 % at ss, against 5 % |
| duty-cycle distortion at 10 GHz, tt and ss | pass: at most 0.04 ps (cml_ef_x1 at ss), against 2 ps |
| output balance of the extracted cells | pass: every coupling and total of each output pair within 50 aF, worst 15.5 aF (the latch's totals) |
| faults | 4 of 5 caught. The selector swap for the logic check stops ngspice in its first picosecond, a tool row, and the same patch is caught by the VCE bench |

## Layout

| Path | Contents |
|---|---|
| `rules/template.yml` | the template's rule table |
| `layout/template.rb` | shared Ruby for the layout macros |
| `cells/NAME/` | schematic, symbol, layout macro and functional Verilog model of one cell |
| `cells/library.yml` | the cell table |
| `decks/` | KLayout decks for the bias track, the supply rails and the mirror symmetry of every cell |
| `cmlcells/` | Python drivers (`python3 -m cmlcells characterize`, `verilog`, `toggle`, `vce`, `kick`, `lef`, `levels`, `rails`, `balance`, `currents`, `sta`, `headroom`, `datasheet`, `kit`, `window`) |
| `block/` | the routed block's netlist, OpenROAD script, GDS merge script and DEF layer map |
| `layout/picture.py` | the KLayout script that draws a cell for its datasheet |
| `xschemrc` | the project's xschem start-up file, which pins the kit |
| `benches/` | SPICE benches that the sign-off runs |
| `magic/lef.tcl` | the LEF abstract script |
| `signoff/` | sign-off configuration, the specification's limits, the corner sweep and the pending list |
| `netlist/`, `lef/`, `lib/`, `verilog/` | committed views, generated |
| `doc/` | template, headroom, datasheets with their pictures, kit comparison, budget, design review and the block's STA script |
| `tests/` | unit tests, own cases in `tests/cases/`, fault patches in `tests/faults/` |
