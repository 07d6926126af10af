# cml_bias

Bias mirror, 471.7 µm² on the CMLSite row.

## Pins

| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| IREF | input | current | 5.56 | 5.53 |
| VB | output | bias |  |  |
| VCC | supply | 2.5 V | | |
| VEE | supply | 0 V, substrate | | |

## Figures

Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. A range gives the least and greatest value over the row's supplies and temperatures at that corner.

| Figure | Limit | tt | ss | Unit | Status |
|---|---|---|---|---|---|
| largest DC VCE of any npn13G2 in cml_bias | at most 1.4 | 1.251 | 1.211 | V | met |
| current of one x1 tail fed from cml_bias at IREF = 100 uA | at least 0.54, at most 0.66 | 0.5835 to 0.6046 | 0.5926 to 0.6123 | mA | met |
| change of the tail current over VCC 2.375 V to 2.625 V | at most 2 | 0.2046 | 0.1975 | % | met |
| VB droop with 32 tails on the track against one | at most 5 | 0.05855 | 0.573 | mV | met |

## Liberty

| Corner | Area (µm²) | Static power (µW) |
|---|---|---|
| tt | 471.744 | 658.2 |
| ss | 471.744 | 577.7 |

The static power is the cell's own draw from VCC and its inputs in its legal states. The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change when it switches, so the Liberty files hold no internal_power tables.

## Sources

- Figures: sign-off run `signoff run signoff/cml.toml` of 2026-12-22 on the sources of `23ecf54` (build/signoff/cml, verdict OPEN).
- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` on the netlists of `signoff extract`.
- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: build/datasheets/cml_bias_layout.png from build/gds/cml_bias.gds.
