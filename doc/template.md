# Cell template

Every cell of the library is drawn on one template, a row of 0.96 um sites that is 37.80 um tall. VEE runs along the bottom edge and VCC along the top, both on Metal1 and centred on the edge, so that flipped rows share their rails. A ptap1 strip under the VEE rail ties the substrate, and the VB bias track on Metal3 runs just above it across the full width. The devices of a cell are stacked between the rails, with the tail at the bottom and the loads at the top.

The numbers live in `rules/template.yml`. `layout/template.rb` reads them and draws the outline, rails, ptap strip, bias track, pins and via stacks, so your layout macro places only the devices and the wiring. Every width must be a whole number of sites, which puts the cell's mirror axis on a Metal2 track.

## Rule table

| Rule | Value in `rules/template.yml` |
|---|---|
| Grid | 0.005 um, the kit's manufacturing grid |
| Site | CMLSite, 0.96 um wide, class CORE, symmetry Y |
| Height | 37.80 um (10 kit rows) |
| Tracks | 90 Metal1 tracks at 0.42 um, Metal2 tracks at 0.48 um from offset 0 |
| Rails | Metal1, 1.80 um wide, centred on the cell edge (VEE rail top at 0.90 um, VCC rail bottom at 36.90 um) |
| Bias track | VB on Metal3, 0.50 um wide, centred 2.10 um above the cell bottom, across the full width, 1.00 um space to other Metal3 |
| Pins | Metal2 on the track grid, at least 0.20 um wide and 1.00 um long, at least 1.00 um from the bias track |
| ptap strip | ptap1, 0.78 um tall, 0.12 um above the cell bottom, 0.30 um in from each side, with its pSD carried down to the edge |
| ntap ring | ntap1, at least 1.00 um wide, only in the hardened cells |
| Via count | one via per 0.4 mA of the path's current |
| Contact count | one contact per 0.3 mA of the path's current |
| Base filter | rppd 0.50 um wide and LV nmos fingers 4.0 um by 0.6 um, sized from the tail current (below) |

For the tail currents of the library these counts give 2 vias and 2 contacts at 0.6 mA, and 3 vias and 4 contacts at 1.2 mA (as `CmlTemplate.cuts_for` computes them). `CmlTemplate.via_stack` applies the via count for you when you pass it the current. The kit's rppd head carries one contact bar across the resistor width. The template counts a bar as its length over the 0.16 um contact width, so the head of a 1 um wide rppd counts as 5 contacts and that of a 0.5 um wide one as 2.

## Base filter

Every tail takes its base from the bias track through a filter, so that the kick of its own collector stays off the track and the ripple of the others' stays off its base. An rppd runs from the track to the base, and an LV nmos capacitor (`sg13_lv_nmos`, gate on the base, source, drain and body on VEE) holds the base. `CmlTemplate.bias_filter` draws one filter in a column at the cell side, 0.90 um in from the edge. The track rises to the resistor on Metal2, the resistor's top feeds the gate bar and drops on Metal1 to the tail's base strip, and the capacitor reaches the VEE rail on Metal2 through a Via1 1.5 um above the cell bottom, clear of the strap vias that the router drops into the rail. A single tail gets two filters, one at each side, drawn alike for the symmetry deck. The follower gets one beside each source.

| Quantity | Rule |
|---|---|
| Base resistance of a tail | 0.7 kohm mA over the tail current, so that every tail loses the same base-current drop (1.0 kohm at 0.7 mA) |
| Time constant | 0.18 ns, resistance times capacitance |
| Capacitor finger | 4.0 um by 0.6 um, about 30 fF with the gate at VB |
| Resistor length | from the kit model's 260 ohm per square and 35 ohm um at each end |

| Cell | Filters | Resistor | Capacitor |
|---|---|---|---|
| cml_buf_x1 (0.7 mA) | 2 | 2.00 kohm, l = 3.62 um | 3 fingers |
| cml_latch_x1 (0.6 mA) | 2 | 2.33 kohm, l = 4.27 um | 3 fingers |
| cml_mux2_x1 (1.0 mA) | 2 | 1.40 kohm, l = 2.45 um | 4 fingers |
| cml_ef_x1 (0.7 mA a source) | 1 a source | 1.00 kohm, l = 1.67 um | 6 fingers |

The gate sits at VB, which the row `bias_gate` holds under 1.2 V, the LV device's rating, at every corner of the sign-off and the sweep, from -40 to 125 °C. An LV gate gives about 12.6 fF per um2 at 1 V (an ngspice AC point of `sg13_lv_nmos` at tt), three times what the HV device's 7.4 nm oxide gives against the LV device's 2.2 nm, and a MIM capacitor would take Metal5 and TopMetal1, which the router and the straps use. cml_bias holds VB with two more nmos capacitors, three fingers of 28 um by 0.6 um each in columns at its sides (about 1.3 pF in all).

## Device stacks of the tallest cells

The height was checked against the two tallest planned cells, the x1 series-gated D latch and the hardened latch. `layout/stack_probe.rb` draws their device stacks as two top cells, `stack_latch_x1` and `stack_latch_h`, with the frame, devices, loads and guard rings but no wiring. The lower part of each stack uses the vertical pitches of `cml_buf_x1` (tail emitter resistor at 1.95 um, tail emitters at 7.0 um, clock pair at 15.1 um).

| Cell | Stack from the bottom | Width |
|---|---|---|
| `stack_latch_x1` | rppd 1u by 0.69u, npn13G2 Nx=6 tail (0.6 mA), clock pair, data pair inside and hold pair outside at 23.2 um, two rppd 1u by 1.78u loads | 30.72 um (32 sites) |
| `stack_latch_h` | two rppd 1u by 0.69u under two npn13G2 Nx=6 tails side by side (1.2 mA), clock pair, hold pair inside and data pair outside at 25.99 um within the guard rings, two rppd 2u by 1.78u loads | 42.24 um (44 sites) |

The stack top is the highest edge of any device, pSD and EXTBlock included. The height is measured from the top of the VEE rail, and the spare height is what is left below the VCC rail.

| Cell | Stack top | Height above the VEE rail | Spare under the VCC rail | Least height that fits |
|---|---|---|---|---|
| `stack_latch_x1` | 30.59 um | 29.69 um | 6.31 um | 75 tracks (31.50 um) |
| `stack_latch_h` | 36.55 um | 35.65 um | 0.35 um | 90 tracks (37.80 um) |

These figures are printed by the probe macro, which also mirrors each of the rule table's symmetry layers about the cell's axis and stops on any difference. Both cells passed that check.

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stack_probe.rb -rd out=build/probe/stack_probe.gds
```

The hardened latch sets the height. Its 0.35 um of spare is less than one 0.42 um track, so it fits in 90 tracks but not in 89, and the height of 37.80 um is confirmed. The x1 latch would fit in 75 tracks.

## Guard rings

In the hardened latch the hold pair sits next to the axis, 5.78 um apart edge to edge, and the data pair sits outside it. Each storage device has its own ptap1 ring, and the two devices of one output node share the bar between them. An ntap1 ring for VCC, 1.00 um wide, encloses both node rings and runs down the axis between them. The rings add 2.78 um above and below the storage row, which is most of the difference between the two stacks.

The rings are built from ptap1 and ntap1 PCells. Columns run the full height and rows sit 0.06 um from them, and drawn Activ, Metal1 and pSD close each joint. You cannot simply abut the pieces, because their contact arrays would come closer than the 0.18 um Cont space. The ring Metal1 is closed, so any route into the ring must cross it on Metal2 or above.

| Space | Drawn | Reason |
|---|---|---|
| npn pSD edge to ptap ring Activ | 0.02 um | the two pSD regions must overlap (pSD.b) |
| ptap ring Activ to ntap NWell and nBuLay | 0.50 um | NBL.f |
| ntap NWell and nBuLay to the cell edge | 1.07 um | at least half of NBL.b (1.50 um), for abutted hardened cells |
| ntap well to the clock pair and to the loads | 1.00 um | the library's device gap |

## DRC

Each top cell is checked with the kit's DRC deck on its own. Density rules are left out with `--no_density`, because they apply to finished tiles and not to single cells.

```
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/probe/stack_probe.gds \
    --topcell=NAME --run_dir=build/probe/drc_NAME --mp=2 --no_density
```

| Cell | Result | Run time on 8 cores | Run time on 2 cores |
|---|---|---|---|
| `stack_latch_x1` | no violations | 44.4 s | 43.9 s |
| `stack_latch_h` | no violations | 45.0 s | 45.1 s |

The run times are the totals that `run_drc.py` prints. The 2-core figures come from the same command under `taskset -c 0,1`. You find the marker database of a run in `build/probe/drc_NAME/`, and you can open it in KLayout's marker browser. `make probe` builds the GDS and runs both checks in turn, and it stops at the first cell with a violation.

## Template decks

Three KLayout decks check what the kit's DRC deck cannot know about the template. `make decks` runs all three on every built cell, and `make test` runs them before the unit tests.

```
klayout -b -r decks/bias_track.drc -rd input="build/gds/cml_buf_x1.gds build/gds/cml_bias.gds"
klayout -b -r decks/supply_rails.drc -rd input="build/gds/cml_ef_x1.gds"
klayout -b -r decks/symmetry.drc -rd input="build/gds/cml_buf_x1.gds"
```

`decks/bias_track.drc` takes the Metal3 shapes that carry the VB label as the track. The track must be centred 2.10 um above the cell bottom, 0.50 um wide and run from edge to edge of the prBoundary. Via pads that join tail bases to the track only add metal beside it, so the deck measures the track by its innermost edges above and below the centre line. The cell width must be a whole number of 0.96 um sites, and any other Metal3 must keep 1.00 um from the track.

`decks/supply_rails.drc` checks the VEE and VCC rails on Metal1. Each rail must be centred on the bottom (VEE) or top (VCC) edge of the prBoundary, 1.80 um wide, filled from the left edge of the prBoundary to the right edge and no further, and it must carry its own net's label. The rail is judged by the merged Metal1 in its band and not by any single shape. The ptap strip's Metal1 (0.21 um to 0.81 um above the cell bottom) lies inside the VEE rail and bridges a cut at a third of the rail's width, so the deck takes as the rail's edges the top and bottom edges of the greatest length in all. The first five stretches where the Metal1 between those edges is broken are listed with the least metal left across each, and any further ones are counted. A one-site cut of the VEE rail at x 2.88 um reads `VEE rail open over x 2.880..3.840 um, 0.600 um of 1.800 um left`.

`decks/symmetry.drc` mirrors the flattened cell about the vertical axis of its prBoundary and compares it with itself on every layer of `symmetry_layers`. Whatever one half holds that the other half's mirror image lacks is a residue. Residues are listed largest first, with their layer, area and place. Metal layers are left out, so wiring may differ between the halves.

The decks print one line a cell and exit with 1 when a cell fails or a file cannot be read, and with 2 on a usage or rule table error. `tests/cases/decks_planted.rb` plants one fault at a time into a built cell (cml_buf_x1, and cml_ef_x1 for the rails), and `tests/test_decks.py` checks that each planted case fails with its own fault named. On the rail cases it checks the supply rail deck's complete list of faults, and that the other two decks pass.

| Planted case | Must fail |
|---|---|
| track shifted up by one grid step (0.005 um) | bias_track |
| track one grid step narrower or wider | bias_track |
| prBoundary one grid step wider, off the site pitch | bias_track, supply_rails and symmetry |
| other Metal3 0.995 um from the track | bias_track |
| other Metal3 exactly 1.00 um from the track | passes |
| one npn13G2 of one half moved by 0.1 um or by one grid step | symmetry |
| no prBoundary, or no VB track | bias_track (both), supply_rails and symmetry (the first) |
| VEE or VCC rail cut over one site (0.96 um), the VEE cut bridged by the ptap strip | supply_rails |
| VEE rail cut over one grid step, or at six places | supply_rails |
| VEE rail cut over one site and the cut filled by a separate full-width box | passes |
| VEE rail cut over the first or the last site, where the ptap strip covers half the site | supply_rails |
| VEE or VCC rail one grid step narrower, VEE rail one grid step wider | supply_rails |
| VEE rail one grid step narrower over 15 of 38 sites, at the left or the right end | supply_rails |
| VEE rail one grid step narrower over 23 of 38 sites | supply_rails |
| VEE rail's top edge raised by twice the rail width | supply_rails |
| VEE or VCC rail shifted by one grid step, VEE rail one grid step past the cell edge | supply_rails |
| VEE rail without its label, with a VCC label too, or rail labels swapped | supply_rails |
| no VEE rail | supply_rails |
