* bfollow with a filter on each source, whose capacitor fingers Magic gives the shared diffusion's area to one finger on one side
.subckt bfollow A A_N Y Y_N VB VCC VEE
X1 Y na VEE rppd l=2.7u w=1.165u b=0
X2 zb Y_N VEE rppd l=2.7u w=1.165u b=0
XQS1 na bs1 VEE VEE npn13g2 nx=7
XQS2 zb bs2 VEE VEE npn13g2 nx=7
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
XRB1 bs1 VB VEE rppd l=1.67u w=0.5u b=0
XRB2 bs2 VB VEE rppd l=1.67u w=0.5u b=0
X10 VEE bs1 VEE VEE sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.6u pre_layout=0
X11 VEE bs1 VEE VEE sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.6u pre_layout=0
X12 VEE bs2 VEE VEE sg13_lv_nmos ad=0.76p pd=4.38u as=82.14p ps=0.23332m w=4u l=0.6u pre_layout=0
X13 VEE bs2 VEE VEE sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.6u pre_layout=0
.ends bfollow
