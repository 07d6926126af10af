# Cell table of a lower-level pair, a test input of the VCE bench
cells:
  vce_lower_pair:
    ports: [CK, CK_N, Y, Y_N, VB, VCC, VEE]
    pins:
      CK: {direction: input, level: L1}
      CK_N: {direction: input, level: L1}
      Y: {direction: output, level: L0}
      Y_N: {direction: output, level: L0}
      VB: {direction: input, level: bias}
    pairs: [[CK, CK_N], [Y, Y_N]]
    tail_ma: 0.6
    tail_device: XQT
    devices: {npn13G2: 3}
