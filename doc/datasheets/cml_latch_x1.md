# cml_latch_x1

D latch, transparent while CK is high, 1161.2 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| D | input | L0 | 6.16 | 7.13 |
| D_N | input | L0 | 6.15 | 7.12 |
| CK | input | L1 | 6.80 | 7.92 |
| CK_N | input | L1 | 6.94 | 7.89 |
| Q | output | L0 |  |  |
| Q_N | output | L0 |  |  |
| VB | input | bias | 205.73 | 195.00 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| hold states of the VCE sweep in which cml_latch_x1 lost its stored value | at most 0 | 0 | 0 |  | met |
| largest DC VCE of any npn13G2 in cml_latch_x1 | at most 1.4 | 1.2 | 1.209 | V | met |
| single-ended swing of each output of cml_latch_x1 | at least 250, at most 400 | 305.9 to 315.5 | 335.8 to 343 | mV | met |
| tail current of cml_latch_x1 | at least 0.54, at most 0.66 | 0.5823 to 0.6007 | 0.5904 to 0.6048 | mA | met |
| D to Q of cml_latch_x1, transparent | at most 25 | 15.57 | 18.74 | ps | met |
| CK to Q of cml_latch_x1 | at most 30 | 15.12 | 19.01 | ps | met |
| maximum clock rate of cml_latch_x1 | at least 20 | 24.6 | 21.28 | GHz | met |
| difference of the high and low times of Q - Q_N of cml_latch_x1, transparent, D toggling at 10 GHz | at most 2 | 0.005 | 0.0051 | ps | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 1161.216 | 1470.9 |
| ss | 1161.216 | 1423.8 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-23 on the sources of `51e0200` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_latch_x1_layout.png from build/gds/cml_latch_x1.gds; build/datasheets/cml_latch_x1_wave.svg from the characterisation run build/characterize/tt/cml_latch_x1/arcs_CK/run4.txt (tt, 20 ps input slew, 17 fF load).
