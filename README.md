# skyline_cml_cells

skyline_cml_cells is a library of SiGe HBT current-mode logic cells on IHP SG13G2, for the clock and data path of a serial link that works under radiation. Every cell is a differential circuit of npn13G2 devices with rppd loads, drawn on one fixed-height template of 37.80 um and fed from a single 2.5 V supply. The tail currents of all cells come from one bias mirror, cml_bias, through a Metal3 bias track that runs along every row.

The cells are drawn from the kit's own PCells by KLayout Ruby macros, their schematics are drawn in xschem, and their LEF abstracts are written by Magic. The project's own benches run on the netlists that the sign-off tool extracts from the layouts.

## Cells

| Cell | Function | Ports | Status |
|---|---|---|---|
| cml_bias | bias mirror, 100 uA in, VB out on the bias track | IREF, VB | drawn, DRC and LVS clean |
| cml_buf_x1 | differential buffer, 0.6 mA tail, 320 mV swing | A, A_N to Y, Y_N | drawn, DRC and LVS clean |
| cml_ef_x1 | two emitter followers, 0.3 mA each, L0 in and L1 out | A, A_N to Y, Y_N | drawn, DRC and LVS clean |
| cml_latch_x1 | series-gated D latch, transparent while CK is high | D, D_N, CK, CK_N to Q, Q_N | drawn, DRC and LVS clean |
| cml_mux2_x1 | series-gated 2:1 selector, Y is D1 while S is high | D0, D0_N, D1, D1_N, S, S_N to Y, Y_N | drawn, DRC and LVS clean |

Every cell also has VCC, VEE and, except the mirror, the bias input VB. Inputs and outputs at the collector level (L0) swing from VCC down by the swing. The follower's outputs and the clock and select inputs sit one VBE lower (L1). The cell table `cells/library.yml` lists each pin's level, and a pin must only be driven from its own level. The DC collector-emitter voltage of every device is listed in `doc/headroom.md`. The fillers, the timing views and the later cells are on the list of open items in `signoff/pending`.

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

builds every cell from source into `build/`: the layouts from `cells/NAME/NAME.rb` into `build/gds/`, the schematic netlists from xschem into `build/netlist/`, the extracted netlists into `build/extracted/` and the LEF abstracts into `build/lef/`. `make views` copies the built netlists and LEF files over the committed ones in `netlist/` and `lef/`. Run it after you change a schematic or a layout, and commit the result.

## Testing

```
make test
```

builds everything, runs the two template decks on every cell (`make decks`), the unit tests and then `signoff run signoff/cml.toml`. The last line of the sign-off run gives the verdict. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` means something failed that is not listed.

After a sign-off run, `python3 -m cmlcells headroom` writes `doc/headroom.md` from the VCE tables that the run left in `build/signoff/cml/`. Commit it with the change that moved the figures.

`signoff/pending` holds every figure not yet met and every cell, bench, study and fault of the specification that is not built yet. CI prints it on every run. No release is cut while it holds a row.

## Layout

| Path | Contents |
|---|---|
| `rules/template.yml` | the template's rule table |
| `layout/template.rb` | shared Ruby for the layout macros |
| `cells/NAME/` | schematic, symbol and layout macro of one cell |
| `cells/library.yml` | the cell table |
| `decks/` | KLayout decks for the bias track and the mirror symmetry of every cell |
| `cmlcells/` | Python drivers (`python3 -m cmlcells vce`, `lef`, `headroom`) |
| `benches/` | SPICE benches that the sign-off runs |
| `magic/lef.tcl` | the LEF abstract script |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `netlist/`, `lef/`, `verilog/` | committed views |
| `doc/` | template, headroom, budget and design review |
| `tests/` | unit tests, own cases in `tests/cases/`, fault patches in `tests/faults/` |
