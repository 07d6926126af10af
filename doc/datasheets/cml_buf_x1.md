# cml_buf_x1

Buffer, 689.5 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | L0 | 7.61 | 9.06 |
| A_N | input | L0 | 7.56 | 9.04 |
| Y | output | L0 |  |  |
| Y_N | output | L0 |  |  |
| VB | input | bias | 210.94 | 201.88 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| largest DC VCE of any npn13G2 in cml_buf_x1 | at most 1.4 | 0.9223 | 0.9248 | V | met |
| states of the VCE sweep whose outputs disagree with the function of cml_buf_x1 | at most 0 | 0 | 0 |  | met |
| single-ended swing of each output of cml_buf_x1 | at least 250, at most 400 | 307.7 to 315.8 | 337.4 to 343.1 | mV | met |
| tail current of cml_buf_x1 | at least 0.63, at most 0.77 | 0.6799 to 0.7007 | 0.689 to 0.7049 | mA | met |
| A to Y of cml_buf_x1 into one cml_buf_x1 input and 10 fF | at most 25 | 7.537 | 9.419 | ps | met |
| maximum toggle rate of cml_buf_x1 | at least 20 | 24.35 | 21.39 | GHz | met |
| difference of the high and low times of Y - Y_N of cml_buf_x1, A toggling at 10 GHz | at most 2 | 0.002 | 0.0013 | ps | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 689.472 | 1719.1 |
| ss | 689.472 | 1665.2 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-23 on the sources of `51e0200` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_buf_x1_layout.png from build/gds/cml_buf_x1.gds; build/datasheets/cml_buf_x1_wave.svg from the characterisation run build/characterize/tt/cml_buf_x1/arcs_A_only/run4.txt (tt, 20 ps input slew, 17 fF load).
