# cml_latch_x1

D latch, transparent while CK is high, 1161.2 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| D | input | L0 | 6.19 | 7.17 |
| D_N | input | L0 | 6.18 | 7.17 |
| CK | input | L1 | 6.53 | 7.65 |
| CK_N | input | L1 | 6.97 | 8.06 |
| Q | output | L0 |  |  |
| Q_N | output | L0 |  |  |
| VB | input | bias | 22.72 | 26.69 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| hold states of the VCE sweep in which cml_latch_x1 lost its stored value | at most 0 | 0 | 0 |  | met |
| largest DC VCE of any npn13G2 in cml_latch_x1 | at most 1.4 | 1.202 | 1.21 | V | met |
| single-ended swing of each output of cml_latch_x1 | at least 250, at most 400 | 306.6 to 317.7 | 337.5 to 349.2 | mV | met |
| tail current of cml_latch_x1 | at least 0.54, at most 0.66 | 0.5836 to 0.6045 | 0.5933 to 0.6149 | mA | met |
| D to Q of cml_latch_x1, transparent | at most 25 | 15.12 | 18.33 | ps | met |
| CK to Q of cml_latch_x1 | at most 30 | 15.29 | 19.18 | ps | met |
| maximum clock rate of cml_latch_x1 | at least 20 | 23.97 | 21.06 | GHz | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 1161.216 | 1479.0 |
| ss | 1161.216 | 1445.6 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-22 on the sources of `7afacb4` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_latch_x1_layout.png from build/gds/cml_latch_x1.gds; build/datasheets/cml_latch_x1_wave.svg from the characterisation run build/characterize/tt/cml_latch_x1/arcs_CK/run4.txt (tt, 20 ps input slew, 17 fF load).
