* bbuf, devices and no coupling capacitor, as an extraction without parasitics writes it (written by tests/cases/balance_cases.py)
.subckt bbuf A A_N Y Y_N VB VCC VEE
X1 VCC Y VEE rppd l=1.49u w=1u b=0
X2 VCC Y_N VEE rppd l=1.49u w=1u b=0
XQT t VB VEE VEE npn13g2 nx=7
XQ1 Y_N A t VEE npn13g2 nx=1
XQ2 Y A_N t VEE npn13g2 nx=1
.ends bbuf
