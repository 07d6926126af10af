# cml_ef_x1

Emitter follower, 1378.9 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | L0 | 4.31 | 5.04 |
| A_N | input | L0 | 4.31 | 5.03 |
| Y | output | L1 |  |  |
| Y_N | output | L1 |  |  |
| VB | input | bias | 468.96 | 455.69 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| states of the VCE sweep whose outputs disagree with the function of cml_ef_x1 | at most 0 | 0 | 0 |  | met |
| largest DC VCE of any npn13G2 in cml_ef_x1 | at most 1.4 | 1.272 | 1.214 | V | met |
| least DC VCE of any npn13G2 in cml_ef_x1, the follower sources, kept out of saturation | at least 0.4 | 0.5812 | 0.5133 | V | met |
| single-ended swing of each output of cml_ef_x1 | at least 250, at most 400 | 318.5 to 318.8 | 318.4 to 318.7 | mV | met |
| current of each follower source of cml_ef_x1 | at least 0.63, at most 0.77 | 0.6779 to 0.6995 | 0.6864 to 0.7019 | mA | met |
| A to Y of cml_ef_x1 into the CK input of a biased cml_latch_x1 and 10 fF | at most 15 | 2.035 | 2.577 | ps | met |
| maximum toggle rate of cml_ef_x1 | at least 40 | 53.74 | 42.8 | GHz | met |
| difference of the high and low times of Y - Y_N of cml_ef_x1, A toggling at 10 GHz | at most 2 | 0.02 | 0.04 | ps | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 1378.944 | 3432.5 |
| ss | 1378.944 | 3321.7 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-23 on the sources of `51e0200` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_ef_x1_layout.png from build/gds/cml_ef_x1.gds; build/datasheets/cml_ef_x1_wave.svg from the characterisation run build/characterize/tt/cml_ef_x1/arcs_A_only/run4.txt (tt, 20 ps input slew, 17 fF load).
