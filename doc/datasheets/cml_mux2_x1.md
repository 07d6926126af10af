# cml_mux2_x1

2:1 selector, Y is D1 while S is high, 1161.2 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| D0 | input | L0 | 7.83 | 9.30 |
| D0_N | input | L0 | 7.76 | 9.27 |
| D1 | input | L0 | 7.83 | 9.31 |
| D1_N | input | L0 | 7.75 | 9.27 |
| S | input | L1 | 7.44 | 8.60 |
| S_N | input | L1 | 7.08 | 8.37 |
| Y | output | L0 |  |  |
| Y_N | output | L0 |  |  |
| VB | input | bias | 37.80 | 45.43 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| states of the VCE sweep whose outputs disagree with the function of cml_mux2_x1 | at most 0 | 0 | 0 |  | met |
| largest DC VCE of any npn13G2 in cml_mux2_x1 | at most 1.4 | 1.201 | 1.21 | V | met |
| single-ended swing of each output of cml_mux2_x1 | at least 250, at most 400 | 308.9 to 314 | 337.2 to 341 | mV | met |
| tail current of cml_mux2_x1 | at least 0.9, at most 1.1 | 0.972 to 1.006 | 0.9876 to 1.019 | mA | met |
| D to Y of cml_mux2_x1 | at most 25 | 7.805 | 9.33 | ps | met |
| S to Y of cml_mux2_x1 | at most 30 | 10.43 | 12.72 | ps | met |
| maximum toggle rate of cml_mux2_x1 | at least 20 | 22.53 | 20.21 | GHz | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 1161.216 | 2460.5 |
| ss | 1161.216 | 2403.8 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-22 on the sources of `7afacb4` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_mux2_x1_layout.png from build/gds/cml_mux2_x1.gds; build/datasheets/cml_mux2_x1_wave.svg from the characterisation run build/characterize/tt/cml_mux2_x1/arcs_D0_D10_S0/run4.txt (tt, 20 ps input slew, 17 fF load).
