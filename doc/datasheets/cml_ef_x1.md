# cml_ef_x1

Emitter follower, 798.3 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | L0 | 2.27 | 2.62 |
| A_N | input | L0 | 2.27 | 2.62 |
| Y | output | L1 |  |  |
| Y_N | output | L1 |  |  |
| VB | input | bias | 51.42 | 60.53 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value over the row's supplies and temperatures at that corner.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| states of the VCE sweep whose outputs disagree with the function of cml_ef_x1 | at most 0 | 0 | 0 |  | met |
| largest DC VCE of any npn13G2 in cml_ef_x1 | at most 1.4 | 1.277 | 1.21 | V | met |
| least DC VCE of any npn13G2 in cml_ef_x1, the follower sources, kept out of saturation | at least 0.4 | 0.5858 | 0.5168 | V | met |
| single-ended output swing of cml_ef_x1 | at least 250, at most 400 | 318.6 to 318.9 | 318.4 to 318.9 | mV | met |
| current of each follower source of cml_ef_x1 | at least 0.27, at most 0.33 | 0.2939 to 0.3045 | 0.2984 to 0.3078 | mA | met |
| A to Y of cml_ef_x1 into the CK input of a biased cml_latch_x1 and 10 fF | at most 15 | 4.06 | 5.035 | ps | met |
| maximum toggle rate of cml_ef_x1 | at least 40 | 25.38 | 20.85 | GHz | open (pending) |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 798.336 | 1491.2 |
| ss | 798.336 | 1457.0 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-22 on the sources of `23ecf54` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_ef_x1_layout.png from build/gds/cml_ef_x1.gds; build/datasheets/cml_ef_x1_wave.svg from the characterisation run build/characterize/tt/cml_ef_x1/arcs_A_only/run4.txt (tt, 20 ps input slew, 17 fF load).
