# cml_buf_x1

Buffer, 689.5 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | L0 | 7.62 | 9.13 |
| A_N | input | L0 | 7.57 | 9.10 |
| Y | output | L0 |  |  |
| Y_N | output | L0 |  |  |
| VB | input | bias | 29.72 | 36.02 |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| largest DC VCE of any npn13G2 in cml_buf_x1 | at most 1.4 | 0.9202 | 0.9251 | V | met |
| states of the VCE sweep whose outputs disagree with the function of cml_buf_x1 | at most 0 | 0 | 0 |  | met |
| single-ended swing of each output of cml_buf_x1 | at least 250, at most 400 | 308.5 to 318.3 | 339 to 348.1 | mV | met |
| tail current of cml_buf_x1 | at least 0.63, at most 0.77 | 0.6817 to 0.7062 | 0.6923 to 0.7151 | mA | met |
| A to Y of cml_buf_x1 into one cml_buf_x1 input and 10 fF | at most 25 | 8.023 | 9.844 | ps | met |
| maximum toggle rate of cml_buf_x1 | at least 20 | 22.88 | 20.74 | GHz | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 689.472 | 1726.9 |
| ss | 689.472 | 1688.8 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-22 on the sources of `7afacb4` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_buf_x1_layout.png from build/gds/cml_buf_x1.gds; build/datasheets/cml_buf_x1_wave.svg from the characterisation run build/characterize/tt/cml_buf_x1/arcs_A_only/run4.txt (tt, 20 ps input slew, 17 fF load).
