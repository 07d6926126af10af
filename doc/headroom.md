# Headroom

Every npn13G2 of the library must stay at or below the specification's DC collector-emitter limit of 1.40 V at every corner, temperature and supply and in every legal input state. The VCE bench (`python3 -m cmlcells vce`) solves each cell on its extracted netlist, fed from the bias mirror, at -40 °C, 27 °C and 125 °C and at 2.375 V, 2.5 V and 2.625 V within each corner's models, typical HBT and resistor models at tt and wcs ones at ss. L1 inputs are driven through an emitter follower, as a cell would drive them. The mirror has no inputs, so its one state is labelled dc. A latch is solved in hold with each stored value, once with D equal to it and once with D opposite, by a transient from the stored value that must settle and keep it.

The least VCE shows how far a device is from saturation. A device that carries no current, such as a data device of a latch in hold, may sit lower without harm.

The tables were printed by the VCE bench in the sign-off run `signoff run signoff/cml.toml` of 2026-12-23 (run folder `build/signoff/cml`, verdict OPEN), on the sources of `417a299`, whose files equal those that the run read. This page is generated from them by `python3 -m cmlcells headroom`.

## Summary

| Cell | Corner | Largest VCE (V) | Device | At | Least VCE (V) | Device | At |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | tt | 0.9223 | XQT | A=1, 125 °C, VCC 2.625 V | 0.4076 | XQT | A=0, -40 °C, VCC 2.375 V |
| cml_buf_x1 | ss | 0.9248 | XQ1 | A=0, -40 °C, VCC 2.625 V | 0.3699 | XQT | A=1, -40 °C, VCC 2.375 V |
| cml_bias | tt | 1.2511 | XQH | dc, 125 °C, VCC 2.625 V | 0.6818 | XQR | dc, 125 °C, VCC 2.625 V |
| cml_bias | ss | 1.2106 | XQH | dc, 125 °C, VCC 2.625 V | 0.6909 | XQR | dc, 125 °C, VCC 2.625 V |
| cml_ef_x1 | tt | 1.2722 | XQS1 | A=1, 125 °C, VCC 2.625 V | 0.5812 | XQS1 | A=0, -40 °C, VCC 2.375 V |
| cml_ef_x1 | ss | 1.2138 | XQF2 | A=1, -40 °C, VCC 2.625 V | 0.5133 | XQS1 | A=0, -40 °C, VCC 2.375 V |
| cml_latch_x1 | tt | 1.2002 | XQC1 | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.1342 | XQD2 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| cml_latch_x1 | ss | 1.2089 | XQC2 | D=1 CK=1, -40 °C, VCC 2.375 V | 0.1219 | XQD2 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| cml_mux2_x1 | tt | 1.2006 | XQS1 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.1679 | XQ12 | D0=0 D1=1 S=0, 125 °C, VCC 2.625 V |
| cml_mux2_x1 | ss | 1.2095 | XQS1 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.1613 | XQ12 | D0=0 D1=1 S=0, 125 °C, VCC 2.625 V |
| cml_dff_x1 | tt | 1.2035 | XQC3 | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.1337 | XQD4 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| cml_dff_x1 | ss | 1.2082 | XQC1 | D=1 CK=1 QM=0, -40 °C, VCC 2.375 V | 0.1227 | XQD2 | D=1 CK=1 QM=0, 125 °C, VCC 2.625 V |

## Corner sweep

The corner sweep (`make sweep`) runs the same VCE bench and the swing and current benches at the corners below, each chosen for the extreme that it reaches. The VCE bench solves -40 °C, 27 °C and 125 °C at 2.375 V and 2.625 V within every corner's models, so corners that share their models give the same VCE. The figures were read from the sign-off run `signoff run signoff/sweep.toml --only spec` of 2026-12-23 (run folder `build/signoff/sweep`, verdict PARTIAL, spec check pass), on the sources of `417a299`, whose files equal those that the run read. The verdict of a run of one check is PARTIAL at best, and the spec check's status is the sweep's result.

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
| cml_buf_x1 | 0.9619 | XQT | fast_cold | A=1, 125 °C, VCC 2.625 V | 0.3699 | XQT | slow_hot, headroom | A=1, -40 °C, VCC 2.375 V | met |
| cml_bias | 1.2870 | XQH | fast_cold | dc, 125 °C, VCC 2.625 V | 0.6697 | XQR | swing_high | dc, 125 °C, VCC 2.625 V | met |
| cml_ef_x1 | 1.3413 | XQS1 | fast_cold | A=1, 125 °C, VCC 2.625 V | 0.5133 | XQS1 | slow_hot, headroom | A=0, -40 °C, VCC 2.375 V | met |
| cml_latch_x1 | 1.2099 | XQC1 | swing_low | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.0886 | XQD2 | swing_high | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V | met |
| cml_mux2_x1 | 1.2095 | XQS1 | slow_hot, swing_low, headroom | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.1219 | XQ12 | swing_high | D0=0 D1=1 S=0, 125 °C, VCC 2.625 V | met |

### Swing and current over the sweep

Each figure is the least and the largest over the corners of every row that the sweep holds for it, both outputs and every input state included.

| Cell | Figure | Least | Corner | Largest | Corner | Unit | Rows |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | swing | 276.0 | swing_low | 349.9 | swing_high | mV | met |
| cml_buf_x1 | tail current | 0.6666 | swing_low | 0.7124 | swing_high | mA | met |
| cml_bias | tail current | 0.6666 | swing_low | 0.7124 | swing_high | mA | met |
| cml_ef_x1 | swing | 318.5 | slow_hot | 318.8 | swing_low | mV | met |
| cml_ef_x1 | follower current | 0.6647 | swing_low | 0.7112 | swing_high | mA | met |
| cml_latch_x1 | swing | 273.2 | swing_low | 350.8 | swing_high | mV | met |
| cml_latch_x1 | tail current | 0.5707 | swing_low | 0.6110 | swing_high | mA | met |
| cml_mux2_x1 | swing | 278.2 | swing_low | 343.8 | swing_high | mV | met |
| cml_mux2_x1 | tail current | 0.9502 | swing_low | 1.0156 | swing_high | mA | met |

## cml_buf_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQT | 0.9223 | A=1, 125 °C, VCC 2.625 V | 0.4076 | A=0, -40 °C, VCC 2.375 V |
| XQD | 0.9101 | A=1, -40 °C, VCC 2.625 V | 0.7769 | A=1, 125 °C, VCC 2.375 V |
| XQ1 | 0.9120 | A=0, -40 °C, VCC 2.625 V | 0.4624 | A=1, 125 °C, VCC 2.625 V |
| XQ2 | 0.9120 | A=1, -40 °C, VCC 2.625 V | 0.4624 | A=0, 125 °C, VCC 2.625 V |

## cml_buf_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQT | 0.8786 | A=1, 125 °C, VCC 2.625 V | 0.3699 | A=1, -40 °C, VCC 2.375 V |
| XQD | 0.9227 | A=1, -40 °C, VCC 2.625 V | 0.7928 | A=1, 125 °C, VCC 2.375 V |
| XQ1 | 0.9248 | A=0, -40 °C, VCC 2.625 V | 0.4504 | A=1, 125 °C, VCC 2.625 V |
| XQ2 | 0.9248 | A=1, -40 °C, VCC 2.625 V | 0.4504 | A=0, 125 °C, VCC 2.625 V |

## cml_bias at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD | 0.8535 | dc, -40 °C, VCC 2.375 V | 0.6895 | dc, 125 °C, VCC 2.375 V |
| XQR | 0.8540 | dc, -40 °C, VCC 2.375 V | 0.6818 | dc, 125 °C, VCC 2.625 V |
| XQH | 1.2511 | dc, 125 °C, VCC 2.625 V | 0.7336 | dc, -40 °C, VCC 2.375 V |

## cml_bias at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD | 0.8605 | dc, -40 °C, VCC 2.375 V | 0.7008 | dc, 125 °C, VCC 2.375 V |
| XQR | 0.8593 | dc, -40 °C, VCC 2.375 V | 0.6909 | dc, 125 °C, VCC 2.625 V |
| XQH | 1.2106 | dc, 125 °C, VCC 2.625 V | 0.7016 | dc, -40 °C, VCC 2.375 V |

## cml_ef_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQS1 | 1.2722 | A=1, 125 °C, VCC 2.625 V | 0.5812 | A=0, -40 °C, VCC 2.375 V |
| XQF2 | 1.2043 | A=1, -40 °C, VCC 2.625 V | 0.7416 | A=0, 125 °C, VCC 2.375 V |
| XQF1 | 1.2043 | A=0, -40 °C, VCC 2.625 V | 0.7416 | A=1, 125 °C, VCC 2.375 V |
| XQS2 | 1.2722 | A=0, 125 °C, VCC 2.625 V | 0.5812 | A=1, -40 °C, VCC 2.375 V |

## cml_ef_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQS1 | 1.2027 | A=1, 125 °C, VCC 2.625 V | 0.5133 | A=0, -40 °C, VCC 2.375 V |
| XQF2 | 1.2138 | A=1, -40 °C, VCC 2.625 V | 0.7549 | A=0, 125 °C, VCC 2.375 V |
| XQF1 | 1.2138 | A=0, -40 °C, VCC 2.625 V | 0.7549 | A=1, 125 °C, VCC 2.375 V |
| XQS2 | 1.2027 | A=0, 125 °C, VCC 2.625 V | 0.5133 | A=1, -40 °C, VCC 2.375 V |

## cml_latch_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD2 | 0.9057 | D=1 CK=1, -40 °C, VCC 2.625 V | 0.1342 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQT | 0.9745 | D=1 CK=1, 125 °C, VCC 2.625 V | 0.4434 | D=1 CK=0 Q=1, -40 °C, VCC 2.375 V |
| XQC1 | 1.2002 | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.7336 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQC2 | 1.1998 | D=1 CK=1, -40 °C, VCC 2.375 V | 0.7327 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH1 | 0.9057 | D=1 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1351 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQD1 | 0.9057 | D=0 CK=1, -40 °C, VCC 2.625 V | 0.1342 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH2 | 0.9057 | D=1 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1351 | D=0 CK=1, 125 °C, VCC 2.625 V |

## cml_latch_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD2 | 0.9175 | D=1 CK=1, -40 °C, VCC 2.625 V | 0.1219 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQT | 0.9345 | D=1 CK=1, 125 °C, VCC 2.625 V | 0.4106 | D=1 CK=1, -40 °C, VCC 2.375 V |
| XQC1 | 1.2085 | D=0 CK=0 Q=1, -40 °C, VCC 2.375 V | 0.7466 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQC2 | 1.2089 | D=1 CK=1, -40 °C, VCC 2.375 V | 0.7451 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH1 | 0.9174 | D=1 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1228 | D=1 CK=1, 125 °C, VCC 2.625 V |
| XQD1 | 0.9175 | D=0 CK=1, -40 °C, VCC 2.625 V | 0.1219 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH2 | 0.9174 | D=1 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1228 | D=0 CK=1, 125 °C, VCC 2.625 V |

## cml_mux2_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQ12 | 0.9285 | D0=1 D1=1 S=1, -40 °C, VCC 2.625 V | 0.1679 | D0=0 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQT | 0.9442 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V | 0.4212 | D0=1 D1=1 S=1, -40 °C, VCC 2.375 V |
| XQS1 | 1.2006 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.7332 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V |
| XQS2 | 1.2006 | D0=1 D1=0 S=1, -40 °C, VCC 2.375 V | 0.7332 | D0=1 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQ01 | 0.9285 | D0=0 D1=1 S=0, -40 °C, VCC 2.625 V | 0.1679 | D0=0 D1=1 S=1, 125 °C, VCC 2.625 V |
| XQ11 | 0.9285 | D0=1 D1=0 S=1, -40 °C, VCC 2.625 V | 0.1679 | D0=1 D1=0 S=0, 125 °C, VCC 2.625 V |
| XQ02 | 0.9285 | D0=1 D1=1 S=0, -40 °C, VCC 2.625 V | 0.1679 | D0=1 D1=0 S=1, 125 °C, VCC 2.625 V |

## cml_mux2_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQ12 | 0.9439 | D0=1 D1=1 S=1, -40 °C, VCC 2.625 V | 0.1613 | D0=0 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQT | 0.9012 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V | 0.3849 | D0=1 D1=1 S=1, -40 °C, VCC 2.375 V |
| XQS1 | 1.2095 | D0=1 D1=0 S=0, -40 °C, VCC 2.375 V | 0.7465 | D0=1 D1=1 S=1, 125 °C, VCC 2.625 V |
| XQS2 | 1.2095 | D0=1 D1=0 S=1, -40 °C, VCC 2.375 V | 0.7465 | D0=1 D1=1 S=0, 125 °C, VCC 2.625 V |
| XQ01 | 0.9439 | D0=0 D1=0 S=0, -40 °C, VCC 2.625 V | 0.1613 | D0=0 D1=1 S=1, 125 °C, VCC 2.625 V |
| XQ11 | 0.9439 | D0=0 D1=0 S=1, -40 °C, VCC 2.625 V | 0.1613 | D0=1 D1=0 S=0, 125 °C, VCC 2.625 V |
| XQ02 | 0.9439 | D0=1 D1=1 S=0, -40 °C, VCC 2.625 V | 0.1613 | D0=1 D1=0 S=1, 125 °C, VCC 2.625 V |

## cml_dff_x1 at tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD2 | 0.9057 | D=1 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1344 | D=1 CK=1 QM=0, 125 °C, VCC 2.625 V |
| XQT1 | 0.9743 | D=1 CK=0 Q=1, 125 °C, VCC 2.625 V | 0.4434 | D=1 CK=1 QM=0, -40 °C, VCC 2.375 V |
| XQD4 | 0.9062 | D=0 CK=1 QM=1, -40 °C, VCC 2.625 V | 0.1337 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQC1 | 1.2005 | D=0 CK=1 QM=1, -40 °C, VCC 2.375 V | 0.7338 | D=1 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH3 | 0.9057 | D=0 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1347 | D=1 CK=1 QM=1, 125 °C, VCC 2.625 V |
| XQC3 | 1.2035 | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.7321 | D=1 CK=1 QM=0, 125 °C, VCC 2.625 V |
| XQC2 | 1.2031 | D=1 CK=0 Q=0, -40 °C, VCC 2.375 V | 0.7321 | D=0 CK=1 QM=1, 125 °C, VCC 2.625 V |
| XQH1 | 0.9057 | D=1 CK=1 QM=0, -40 °C, VCC 2.625 V | 0.1346 | D=1 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQT2 | 0.9743 | D=1 CK=0 Q=1, 125 °C, VCC 2.625 V | 0.4434 | D=1 CK=1 QM=0, -40 °C, VCC 2.375 V |
| XQC4 | 1.2031 | D=0 CK=1 QM=1, -40 °C, VCC 2.375 V | 0.7329 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQD1 | 0.9057 | D=0 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1344 | D=0 CK=1 QM=1, 125 °C, VCC 2.625 V |
| XQH4 | 0.9057 | D=1 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1348 | D=0 CK=1 QM=0, 125 °C, VCC 2.625 V |
| XQH2 | 0.9057 | D=0 CK=1 QM=1, -40 °C, VCC 2.625 V | 0.1347 | D=0 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQD3 | 0.9062 | D=1 CK=1 QM=0, -40 °C, VCC 2.625 V | 0.1337 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |

## cml_dff_x1 at ss

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQD2 | 0.9174 | D=1 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1227 | D=1 CK=1 QM=0, 125 °C, VCC 2.625 V |
| XQT1 | 0.9341 | D=0 CK=0 Q=0, 125 °C, VCC 2.625 V | 0.4105 | D=1 CK=1 QM=1, -40 °C, VCC 2.375 V |
| XQD4 | 0.9183 | D=1 CK=1 QM=1, -40 °C, VCC 2.625 V | 0.1266 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQC1 | 1.2082 | D=1 CK=1 QM=0, -40 °C, VCC 2.375 V | 0.7471 | D=1 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQH3 | 0.9174 | D=1 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1271 | D=1 CK=1 QM=1, 125 °C, VCC 2.625 V |
| XQC3 | 1.2044 | D=0 CK=0 Q=1, -40 °C, VCC 2.375 V | 0.7441 | D=0 CK=1 QM=1, 125 °C, VCC 2.625 V |
| XQC2 | 1.2049 | D=0 CK=0 Q=1, -40 °C, VCC 2.375 V | 0.7441 | D=0 CK=1 QM=1, 125 °C, VCC 2.625 V |
| XQH1 | 0.9174 | D=1 CK=1 QM=0, -40 °C, VCC 2.625 V | 0.1270 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQT2 | 0.9341 | D=0 CK=0 Q=0, 125 °C, VCC 2.625 V | 0.4105 | D=1 CK=1 QM=1, -40 °C, VCC 2.375 V |
| XQC4 | 1.2049 | D=1 CK=1 QM=0, -40 °C, VCC 2.375 V | 0.7455 | D=1 CK=0 Q=0, 125 °C, VCC 2.625 V |
| XQD1 | 0.9174 | D=0 CK=0 Q=0, -40 °C, VCC 2.625 V | 0.1228 | D=0 CK=1 QM=1, 125 °C, VCC 2.625 V |
| XQH4 | 0.9174 | D=1 CK=0 Q=1, -40 °C, VCC 2.625 V | 0.1269 | D=0 CK=1 QM=0, 125 °C, VCC 2.625 V |
| XQH2 | 0.9174 | D=1 CK=1 QM=1, -40 °C, VCC 2.625 V | 0.1268 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
| XQD3 | 0.9183 | D=1 CK=1 QM=0, -40 °C, VCC 2.625 V | 0.1264 | D=0 CK=0 Q=1, 125 °C, VCC 2.625 V |
