* bfollow, the two headroom resistors of different widths, so no symmetry swaps the outputs
.subckt bfollow A A_N Y Y_N VB VCC VEE
X1 Y na VEE rppd l=2.7u w=1.165u b=0
X2 zb Y_N VEE rppd l=2.7u w=1.2u b=0
XQS1 na VB VEE VEE npn13g2 nx=7
XQS2 zb VB VEE VEE npn13g2 nx=7
XQF1 VCC A Y VEE npn13g2 nx=2
XQF2 VCC A_N Y_N VEE npn13g2 nx=2
Cw0 A Y 4.97e-16
Cw1 A_N Y_N 4.97e-16
Cw2 VEE Y 9.07e-16
Cw3 VEE Y_N 9.07e-16
Cw4 Y na 1.0e-16
Cw5 Y_N zb 1.0e-16
Cw6 VEE na 2.6e-15
Cw7 VEE zb 2.6e-15
.ends bfollow
