# Headroom

Every npn13G2 of the library must stay at or below the specification's DC collector-emitter limit of 1.40 V at every corner, temperature and supply and in every legal input state. The VCE bench (`python3 -m cmlcells vce`) solves each cell on its extracted netlist, fed from the bias mirror, at -40 °C, 27 °C and 125 °C and at 2.375 V, 2.5 V and 2.625 V within each corner's models, typical HBT and resistor models at tt and wcs ones at ss. L1 inputs are driven through an emitter follower, as a cell would drive them. The mirror has no inputs, so its one state is labelled dc. A latch is solved in hold with each stored value, once with D equal to it and once with D opposite, by a transient from the stored value that must settle and keep it.

The least VCE shows how far a device is from saturation. A device that carries no current, such as a data device of a latch in hold, may sit lower without harm.

The tables were printed by the VCE bench in the sign-off run `signoff run signoff/cml.toml` of 2026-12-22 (run folder `build/signoff/cml`, verdict OPEN), on the sources of `eb3ee4a`, whose files equal those that the run read. This page is generated from them by `python3 -m cmlcells headroom`.

## Summary

| Cell | Corner | Largest VCE (V) | Device | At | Least VCE (V) | Device | At |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | tt | 0.9375 | XQT | A=1, 125 °C, VCC 2.625 V | 0.4194 | XQT | A=1, -40 °C, VCC 2.375 V |
| cml_buf_x1 | ss | 0.9178 | XQ1 | A=0, -40 °C, VCC 2.625 V | 0.3829 | XQT | A=1, -40 °C, VCC 2.375 V |
| cml_bias | tt | 1.2512 | XQH | dc, 125 °C, VCC 2.625 V | 0.6818 | XQR | dc, 125 °C, VCC 2.625 V |
| cml_bias | ss | 1.2106 | XQH | dc, 125 °C, VCC 2.625 V | 0.6909 | XQR | dc, 125 °C, VCC 2.625 V |
| cml_ef_x1 | tt | 1.2769 | XQS1 | A=1, 125 °C, VCC 2.625 V | 0.5858 | XQS1 | A=0, -40 °C, VCC 2.375 V |
| cml_ef_x1 | ss | 1.2096 | XQF1 | A=0, -40 °C, VCC 2.625 V | 0.5168 | XQS1 | A=0, -40 °C, VCC 2.375 V |
| cml_latch_x1 | tt | 1.2019 | XQC1 | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.1321 | XQD2 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| cml_latch_x1 | ss | 1.2096 | XQC2 | D=1 CK=1, -40 °C, VCC 2.625 V | 0.1176 | XQD1 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| cml_mux2_x1 | tt | 1.2009 | XQS1 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.1321 | XQ02 | D0=1 D1=0 S=1, 125 °C, VCC 2.625 V |
| cml_mux2_x1 | ss | 1.2097 | XQS1 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.1173 | XQ02 | D0=1 D1=0 S=1, 125 °C, VCC 2.625 V |

## Corner sweep

The corner sweep (`make sweep`) runs the same VCE bench and the swing and current benches at the corners below, each chosen for the extreme that it reaches. The VCE bench solves -40 °C, 27 °C and 125 °C at 2.375 V and 2.625 V within every corner's models, so corners that share their models give the same VCE. The figures were read from the sign-off run `signoff run signoff/sweep.toml --only spec` of 2026-12-22 (run folder `build/signoff/sweep`, verdict PARTIAL, spec check pass), on the sources of `eb3ee4a`, whose files equal those that the run read. The verdict of a run of one check is PARTIAL at best, and the spec check's status is the sweep's result.

| Corner | HBT | Resistors | Temperature (°C) | VCC (V) |
|---|---|---|---|---|
| fast_cold | bcs | bcs | -40 | 2.625 |
| slow_hot | wcs | wcs | 125 | 2.375 |
| swing_low | wcs | bcs | -40 | 2.375 |
| swing_high | bcs | wcs | 125 | 2.625 |
| headroom | wcs | wcs | -40 | 2.375 |
| typical | typ | bcs | 27 | 2.625 |

### VCE over the sweep

| Cell | Largest VCE (V) | Device | Corner | At | Least VCE (V) | Device | Corner | At | Rows |
|---|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | 0.9767 | XQT | fast_cold | A=1, 125 °C, VCC 2.625 V | 0.3829 | XQT | slow_hot, headroom | A=1, -40 °C, VCC 2.375 V | met |
| cml_bias | 1.2873 | XQH | fast_cold | dc, 125 °C, VCC 2.625 V | 0.6697 | XQR | swing_high | dc, 125 °C, VCC 2.625 V | met |
| cml_ef_x1 | 1.3486 | XQS1 | fast_cold | A=1, 125 °C, VCC 2.625 V | 0.5168 | XQS1 | slow_hot, headroom | A=0, -40 °C, VCC 2.375 V | met |
| cml_latch_x1 | 1.2130 | XQC1 | swing_low | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.0870 | XQD1 | swing_high | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V | met |
| cml_mux2_x1 | 1.2097 | XQS1 | slow_hot, swing_low, headroom | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.0867 | XQ02 | swing_high | D0=1 D1=0 S=1, 125 °C, VCC 2.625 V | met |

### Swing and current over the sweep

Each figure is the least and the largest over the corners of every row that the sweep holds for it, both outputs and every input state included.

| Cell | Figure | Least | Corner | Largest | Corner | Unit | Rows |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | swing | 275.3 | swing_low | 351.9 | swing_high | mV | met |
| cml_buf_x1 | tail current | 0.5732 | swing_low | 0.6126 | swing_high | mA | met |
| cml_bias | tail current | 0.5732 | swing_low | 0.6126 | swing_high | mA | met |
| cml_ef_x1 | swing | 318.4 | slow_hot | 319.0 | fast_cold | mV | met |
| cml_ef_x1 | follower current | 0.2886 | swing_low | 0.3087 | swing_high | mA | met |
| cml_latch_x1 | swing | 274.4 | swing_low | 350.9 | swing_high | mV | met |
| cml_latch_x1 | tail current | 0.5730 | swing_low | 0.6134 | slow_hot | mA | met |
| cml_mux2_x1 | swing | 275.0 | swing_low | 351.4 | swing_high | mV | met |
| cml_mux2_x1 | tail current | 0.5733 | swing_low | 0.6128 | swing_high | mA | met |

## cml_buf_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQT | 0.9375 | A=1, 125 °C, VCC 2.625 V | 0.4194 | A=1, -40 °C, VCC 2.375 V |
| XQD | 0.9041 | A=1, -40 °C, VCC 2.625 V | 0.7688 | A=1, 125 °C, VCC 2.375 V |
| XQ1 | 0.9058 | A=0, -40 °C, VCC 2.625 V | 0.4518 | A=1, 125 °C, VCC 2.625 V |
| XQ2 | 0.9058 | A=1, -40 °C, VCC 2.625 V | 0.4518 | A=0, 125 °C, VCC 2.625 V |

## cml_buf_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQT | 0.8932 | A=1, 125 °C, VCC 2.625 V | 0.3829 | A=1, -40 °C, VCC 2.375 V |
| XQD | 0.9159 | A=1, -40 °C, VCC 2.625 V | 0.7844 | A=1, 125 °C, VCC 2.375 V |
| XQ1 | 0.9178 | A=0, -40 °C, VCC 2.625 V | 0.4362 | A=1, 125 °C, VCC 2.625 V |
| XQ2 | 0.9178 | A=1, -40 °C, VCC 2.625 V | 0.4362 | A=0, 125 °C, VCC 2.625 V |

## cml_bias at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQH | 1.2512 | dc, 125 °C, VCC 2.625 V | 0.7337 | dc, -40 °C, VCC 2.375 V |
| XQD | 0.8535 | dc, -40 °C, VCC 2.625 V | 0.6895 | dc, 125 °C, VCC 2.375 V |
| XQR | 0.8540 | dc, -40 °C, VCC 2.375 V | 0.6818 | dc, 125 °C, VCC 2.625 V |

## cml_bias at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQH | 1.2106 | dc, 125 °C, VCC 2.625 V | 0.7016 | dc, -40 °C, VCC 2.375 V |
| XQD | 0.8605 | dc, -40 °C, VCC 2.375 V | 0.7008 | dc, 125 °C, VCC 2.375 V |
| XQR | 0.8593 | dc, -40 °C, VCC 2.375 V | 0.6909 | dc, 125 °C, VCC 2.625 V |

## cml_ef_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQS1 | 1.2769 | A=1, 125 °C, VCC 2.625 V | 0.5858 | A=0, -40 °C, VCC 2.375 V |
| XQS2 | 1.2769 | A=0, 125 °C, VCC 2.625 V | 0.5858 | A=1, -40 °C, VCC 2.375 V |
| XQF1 | 1.2005 | A=0, -40 °C, VCC 2.625 V | 0.7355 | A=1, 125 °C, VCC 2.375 V |
| XQF2 | 1.2005 | A=1, -40 °C, VCC 2.625 V | 0.7355 | A=0, 125 °C, VCC 2.375 V |

## cml_ef_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQS1 | 1.2025 | A=1, 125 °C, VCC 2.625 V | 0.5168 | A=0, -40 °C, VCC 2.375 V |
| XQS2 | 1.2025 | A=0, 125 °C, VCC 2.625 V | 0.5168 | A=1, -40 °C, VCC 2.375 V |
| XQF1 | 1.2096 | A=0, -40 °C, VCC 2.625 V | 0.7488 | A=1, 125 °C, VCC 2.375 V |
| XQF2 | 1.2096 | A=1, -40 °C, VCC 2.625 V | 0.7488 | A=0, 125 °C, VCC 2.375 V |

## cml_latch_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD2 | 0.9058 | D=1 CK=1, -40 °C, VCC 2.625 V | 0.1321 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQT | 0.9729 | D=1 CK=1, 125 °C, VCC 2.625 V | 0.4429 | D=1 CK=0 Q=1, -40 °C, VCC 2.375 V |
| XQC1 | 1.2019 | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.7336 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQC2 | 1.2008 | D=1 CK=1, -40 °C, VCC 2.375 V | 0.7327 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH1 | 0.9058 | D=1 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1331 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQD1 | 0.9058 | D=0 CK=1, -40 °C, VCC 2.625 V | 0.1322 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH2 | 0.9058 | D=0 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1331 | D=0 CK=1, 125 °C, VCC 2.625 V |

## cml_latch_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD2 | 0.9177 | D=1 CK=1, -40 °C, VCC 2.625 V | 0.1189 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQT | 0.9314 | D=1 CK=1, 125 °C, VCC 2.625 V | 0.4096 | D=1 CK=1, -40 °C, VCC 2.375 V |
| XQC1 | 1.2094 | D=0 CK=0 Q=1, -40 °C, VCC 2.375 V | 0.7466 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQC2 | 1.2096 | D=1 CK=1, -40 °C, VCC 2.625 V | 0.7451 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQH1 | 0.9176 | D=1 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1188 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQD1 | 0.9177 | D=0 CK=1, -40 °C, VCC 2.625 V | 0.1176 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH2 | 0.9176 | D=1 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1188 | D=0 CK=1, 125 °C, VCC 2.625 V |

## cml_mux2_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQ02 | 0.9058 | D0=1 D1=1 S=0, -40 °C, VCC 2.625 V | 0.1321 | D0=1 D1=0 S=1, 125 °C, VCC 2.625 V |
| XQT | 0.9729 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V | 0.4429 | D0=1 D1=1 S=1, -40 °C, VCC 2.375 V |
| XQS1 | 1.2009 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.7336 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V |
| XQS2 | 1.2009 | D0=1 D1=0 S=1, -40 °C, VCC 2.375 V | 0.7336 | D0=1 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQ12 | 0.9058 | D0=1 D1=1 S=1, -40 °C, VCC 2.625 V | 0.1321 | D0=0 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQ11 | 0.9058 | D0=1 D1=0 S=1, -40 °C, VCC 2.625 V | 0.1321 | D0=1 D1=0 S=0, 125 °C, VCC 2.625 V |
| XQ01 | 0.9058 | D0=0 D1=1 S=0, -40 °C, VCC 2.625 V | 0.1321 | D0=0 D1=1 S=1, 125 °C, VCC 2.625 V |

## cml_mux2_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQ02 | 0.9177 | D0=1 D1=1 S=0, -40 °C, VCC 2.625 V | 0.1173 | D0=1 D1=0 S=1, 125 °C, VCC 2.625 V |
| XQT | 0.9314 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V | 0.4096 | D0=1 D1=1 S=1, -40 °C, VCC 2.375 V |
| XQS1 | 1.2097 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.7466 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V |
| XQS2 | 1.2097 | D0=1 D1=0 S=1, -40 °C, VCC 2.375 V | 0.7466 | D0=1 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQ12 | 0.9177 | D0=1 D1=1 S=1, -40 °C, VCC 2.625 V | 0.1173 | D0=0 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQ11 | 0.9177 | D0=1 D1=0 S=1, -40 °C, VCC 2.625 V | 0.1173 | D0=1 D1=0 S=0, 125 °C, VCC 2.625 V |
| XQ01 | 0.9177 | D0=0 D1=1 S=0, -40 °C, VCC 2.625 V | 0.1173 | D0=0 D1=1 S=1, 125 °C, VCC 2.625 V |
