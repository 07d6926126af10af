# cml_bias

Bias mirror, 762.0 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| IREF | input | current | -187.35 | -245.46 |
| VB | output | bias |  |  |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value at that corner over the row's supplies and temperatures, and over the outputs and input states that its bench reads.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| largest DC VCE of any npn13G2 in cml_bias | at most 1.4 | 1.251 | 1.211 | V | met |
| tail current of one cml_buf_x1 fed from cml_bias at IREF = 100 uA | at least 0.63, at most 0.77 | 0.6799 to 0.7007 | 0.689 to 0.7049 | mA | met |
| VB above VEE, the gate voltage of the LV nmos filter and decoupling capacitors, within the LV device's 1.2 V | at most 1.2 | 0.837 to 0.9992 | 0.862 to 1.019 | V | met |
| change of the tail current over VCC 2.375 V to 2.625 V | at most 2 | 0.2062 | 0.1967 | % | met |
| VB droop with 32 tails on the track against one | at most 5 | 0.06808 | 0.6604 | mV | met |
| tail-current ripple peak to peak of a quiet cml_buf_x1 on one track with eight cml_buf_x1 toggling in phase at 10 GHz, in percent of its DC tail | at most 5 | 0.006575 | 0.005175 | % | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 762.048 | 658.2 |
| ss | 762.048 | 577.7 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-23 on the sources of `51e0200` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_bias_layout.png from build/gds/cml_bias.gds.
