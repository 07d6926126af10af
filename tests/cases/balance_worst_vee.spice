* bbuf, t 20 aF and VEE 40 aF apart (written by tests/cases/balance_cases.py)
.subckt bbuf A A_N Y Y_N VB VCC VEE
X1 VCC Y VEE rppd l=1.49u w=1u b=0
X2 VCC Y_N VEE rppd l=1.49u w=1u b=0
XQT t VB VEE VEE npn13g2 nx=7
XQ1 Y_N A t VEE npn13g2 nx=1
XQ2 Y A_N t VEE npn13g2 nx=1
Cw0 A A_N 7.52e-18
Cw1 VEE t 1577e-18
Cw2 VEE net_4_78_28_2 259e-18
Cw3 VEE net_12_46_28_2 259e-18
Cw4 A_N Y 17.17e-18
Cw5 A Y_N 17.17e-18
Cw6 VEE Y 660e-18
Cw7 VEE Y_N 700e-18
Cw8 Y Y_N 30e-18
Cw9 Y t 200e-18
Cw10 Y_N t 180e-18
Cw11 Y net_4_78_28_2 37e-18
Cw12 Y_N net_12_46_28_2 37e-18
Rfloat0 net_4_78_28_2 0 1e15
Rfloat1 net_12_46_28_2 0 1e15
.ends bbuf
