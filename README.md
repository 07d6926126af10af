# skyline_cml_cells

skyline_cml_cells is a library of SiGe HBT current-mode logic cells on IHP SG13G2, for the clock and data path of a serial link that works under radiation. Every cell is a differential circuit of npn13G2 devices with rppd loads, drawn on one fixed-height template of 37.80 um and fed from a single 2.5 V supply. The tail currents of all cells come from one bias mirror, cml_bias, through a Metal3 bias track that runs along every row.

The cells are drawn from the kit's own PCells by KLayout Ruby macros, their schematics are drawn in xschem, and their LEF abstracts are written by Magic. The project's own benches and its characterisation run on the netlists that the sign-off tool extracts from the layouts.

## Cells

| Cell | Function | Ports | Status |
|---|---|---|---|
| cml_bias | bias mirror, 100 uA in, VB out on the bias track | IREF, VB | drawn, DRC and LVS clean, stated bench |
| cml_buf_x1 | differential buffer, 0.6 mA tail, 320 mV swing | A, A_N to Y, Y_N | drawn, DRC and LVS clean, characterised |
| cml_ef_x1 | two emitter followers, 0.3 mA each, L0 in and L1 out | A, A_N to Y, Y_N | drawn, DRC and LVS clean, characterised |
| cml_latch_x1 | series-gated D latch, transparent while CK is high | D, D_N, CK, CK_N to Q, Q_N | drawn, DRC and LVS clean, characterised |
| cml_mux2_x1 | series-gated 2:1 selector, Y is D1 while S is high | D0, D0_N, D1, D1_N, S, S_N to Y, Y_N | drawn, DRC and LVS clean, characterised |

Every cell also has VCC, VEE and, except the mirror, the bias input VB. Inputs and outputs at the collector level (L0) swing from VCC down by the swing. The follower's outputs and the clock and select inputs sit one VBE lower (L1). The cell table `cells/library.yml` lists each pin's level, and a pin must only be driven from its own level. The DC collector-emitter voltage of every device is listed in `doc/headroom.md`. Each cell's pins, figures and Liberty power are on its page in `doc/datasheets/`, and `doc/kit_comparison.md` sets the buffer, latch and selector beside the kit's own cells. The fillers, the toggle rates that are not met yet and the later cells are on the list of open items in `signoff/pending`.

## Setting up

You need a Debian machine with the IHP SG13G2 kit in the folder that `$PDK_ROOT` names, and KLayout, Magic, Netgen, xschem and ngspice on the PATH. You also need `signoff`, the sign-off command that judges the library. The project cannot be signed off without it.

Install the Python packages that the drivers and tests import:

```
python3 -m pip install pytest pyyaml
```

The Makefile sets `PDK=ihp-sg13g2` and `KLAYOUT_PATH` for every tool, so a shell whose `PDK` names another kit still builds the right thing.

## Building

```
make
```

builds every cell from source into `build/`: the layouts from `cells/NAME/NAME.rb` into `build/gds/`, the schematic netlists from xschem into `build/netlist/`, the extracted netlists into `build/extracted/`, the LEF abstracts into `build/lef/`, the Liberty files into `build/lib/` and the Verilog models into `build/verilog/`. `make views` copies the built netlists and LEF files over the committed ones in `netlist/` and `lef/`, and `make libs` copies the Liberty files and Verilog models into `lib/` and `verilog/`. Run them after you change a schematic, a layout or a bench, and commit the result. The sign-off run fails when a committed view differs from the one just built.

## Timing views

`python3 -m cmlcells characterize` (`make lib`) simulates every cell on its extracted netlist in ngspice, fed from cml_bias at IREF = 100 uA, at the two corners of `signoff/cml.limits.toml`, and writes `lib/cml_tt.lib` (typical models, 27 °C, 2.5 V) and `lib/cml_ss.lib` (wcs models, 125 °C, 2.375 V). The runs share a process pool as large as the usable cores, with one run folder a worker under `build/characterize/`.

| Table | Index |
|---|---|
| delay and slew | input slew 10, 20 and 40 ps by output load 5, 17 and 40 fF |
| setup and hold of the latch | CK slew 10 and 40 ps by D slew 10 and 40 ps |

Every arc is measured single-ended on its own pin. A delay runs from the input's 50 % point to the output's 50 % point and a slew from 20 % to 80 %, each on that pin's settled levels in that run. The thresholds in the files are written the same way. Inputs are ramped between the levels that `signoff/cml.toml` gives each pin, and the differential partner moves the other way. Where another input picks the path (the selector), a table holds the slowest side state. Setup and hold are found by bisection in eight halvings of -40 ps to 40 ps. A hold trial fails when an output that should stand moves by more than half its swing. Pin capacitance is the charge over swing at each edge, and the figure in the file is the geometric mean of its least and greatest value. A current-mode cell draws the same current whichever way it switches, so its power is given as `cell_leakage_power`, the cell's own static draw without the mirror's, and the files hold no `internal_power` tables.

`python3 -m cmlcells verilog` (`make verilog`) writes each model in `verilog/` from its functional model in `cells/NAME/NAME.v` and adds a specify block from `lib/cml_tt.lib`. Path delays are the table entry at 20 ps and 17 fF, the load of one cml_buf_x1 input and 10 fF of wire. The latch's `$setuphold` takes the largest entry of each table.

## Testing

```
make test
```

builds everything, runs the two template decks on every cell (`make decks`), the unit tests and then `signoff run signoff/cml.toml`. The last line of the sign-off run gives the verdict. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` means something failed that is not listed.

After a sign-off run, three commands write the generated documents from what the run left in `build/signoff/cml/`. `python3 -m cmlcells headroom` writes `doc/headroom.md` from the VCE tables, `python3 -m cmlcells datasheet` writes `doc/datasheets/` from the spec table and the Liberty files, and draws each cell's layout and a waveform of its characterisation into `build/datasheets/`, and `python3 -m cmlcells kit` simulates the kit's sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_mux2_1 for their toggle rates and writes `doc/kit_comparison.md`. Each refuses a run whose inputs have changed since. Commit the pages with the change that moved the figures.

The spec benches in `benches/` and the toggle-rate search (`python3 -m cmlcells toggle`) print the swing, tail current, delay and maximum toggle rate of each cell, and signoff judges them against the specification's rows. The toggle rate is the highest frequency at which the output still swings 250 mV with the right sequence, found by bisection between 1 GHz and 200 GHz in 12 simulations.

`signoff/pending` holds every figure not yet met and every cell, bench, study and fault of the specification that is not built yet. CI prints it on every run. No release is cut while it holds a row.

## Layout

| Path | Contents |
|---|---|
| `rules/template.yml` | the template's rule table |
| `layout/template.rb` | shared Ruby for the layout macros |
| `cells/NAME/` | schematic, symbol, layout macro and functional Verilog model of one cell |
| `cells/library.yml` | the cell table |
| `decks/` | KLayout decks for the bias track and the mirror symmetry of every cell |
| `cmlcells/` | Python drivers (`python3 -m cmlcells characterize`, `verilog`, `toggle`, `vce`, `lef`, `headroom`, `datasheet`, `kit`) |
| `layout/picture.py` | the KLayout script that draws a cell for its datasheet |
| `benches/` | SPICE benches that the sign-off runs |
| `magic/lef.tcl` | the LEF abstract script |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `netlist/`, `lef/`, `lib/`, `verilog/` | committed views, generated |
| `doc/` | template, headroom, datasheets, kit comparison, budget and design review |
| `tests/` | unit tests, own cases in `tests/cases/`, fault patches in `tests/faults/` |
