# cml_mux2_x1

2:1 selector, Y is D1 while S is high, 1161.2 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| D0 | input | L0 | 8.02 | 9.46 |
| D0_N | input | L0 | 7.94 | 9.41 |
| D1 | input | L0 | 7.80 | 9.23 |
| D1_N | input | L0 | 7.72 | 9.19 |
| S | input | L1 | 7.43 | 8.57 |
| S_N | input | L1 | 7.04 | 8.31 |
| Y | output | L0 |  |  |
| Y_N | output | L0 |  |  |
| VB | input | bias | 278.01 | 265.25 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| states of the VCE sweep whose outputs disagree with the function of cml_mux2_x1 | at most 0 | 0 | 0 |  | met |
| largest DC VCE of any npn13G2 in cml_mux2_x1 | at most 1.4 | 1.201 | 1.21 | V | met |
| single-ended swing of each output of cml_mux2_x1 | at least 250, at most 400 | 308.1 to 311.6 | 334.9 to 336.3 | mV | met |
| tail current of cml_mux2_x1 | at least 0.9, at most 1.1 | 0.9695 to 0.9982 | 0.983 to 1.005 | mA | met |
| D to Y of cml_mux2_x1 | at most 25 | 7.212 | 8.674 | ps | met |
| S to Y of cml_mux2_x1 | at most 30 | 9.695 | 12.14 | ps | met |
| maximum toggle rate of cml_mux2_x1 | at least 20 | 24.73 | 21.62 | GHz | met |
| difference of the high and low times of Y - Y_N of cml_mux2_x1, D0 selected and toggling at 10 GHz | at most 2 | 0.002 | 0.028 | ps | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 1161.216 | 2449.0 |
| ss | 1161.216 | 2369.9 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-23 on the sources of `51e0200` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_mux2_x1_layout.png from build/gds/cml_mux2_x1.gds; build/datasheets/cml_mux2_x1_wave.svg from the characterisation run build/characterize/tt/cml_mux2_x1/arcs_D0_D10_S0/run4.txt (tt, 20 ps input slew, 17 fF load).
