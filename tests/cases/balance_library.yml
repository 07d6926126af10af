# Cells of the balance cases
# Small versions of the buffer, the follower and the latch, with the pins that the
# balance check reads.

cells:
  bbuf:
    function: buffer
    ports: [A, A_N, Y, Y_N, VB, VCC, VEE]
    pins:
      A: {direction: input, level: L0}
      A_N: {direction: input, level: L0}
      Y: {direction: output, level: L0}
      Y_N: {direction: output, level: L0}
      VB: {direction: input, level: bias}
    pairs: [[A, A_N], [Y, Y_N]]

  bfollow:
    function: emitter follower
    ports: [A, A_N, Y, Y_N, VB, VCC, VEE]
    pins:
      A: {direction: input, level: L0}
      A_N: {direction: input, level: L0}
      Y: {direction: output, level: L1}
      Y_N: {direction: output, level: L1}
      VB: {direction: input, level: bias}
    pairs: [[A, A_N], [Y, Y_N]]

  blatch:
    function: D latch
    ports: [D, D_N, CK, CK_N, Q, Q_N, VB, VCC, VEE]
    pins:
      D: {direction: input, level: L0}
      D_N: {direction: input, level: L0}
      CK: {direction: input, level: L1}
      CK_N: {direction: input, level: L1}
      Q: {direction: output, level: L0}
      Q_N: {direction: output, level: L0}
      VB: {direction: input, level: bias}
    pairs: [[D, D_N], [CK, CK_N], [Q, Q_N]]

  bmixed:
    function: buffer
    ports: [A, A_N, Y, Y_N, VB, VCC, VEE]
    pins:
      A: {direction: input, level: L0}
      A_N: {direction: input, level: L0}
      Y: {direction: output, level: L0}
      Y_N: {direction: output, level: L0}
      VB: {direction: input, level: bias}
    pairs: [[A, Y_N], [A_N, Y]]
