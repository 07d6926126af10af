* blatch, Q and Q_N both on CK by 60 aF, none on CK_N (written by tests/cases/balance_cases.py)
.subckt blatch D D_N CK CK_N Q Q_N VB VCC VEE
X0 VCC Q_N VEE rppd l=1.78u w=1u b=0
X1 VCC Q VEE rppd l=1.78u w=1u b=0
XQT t VB VEE VEE npn13g2 nx=6
XQC1 ed CK t VEE npn13g2 nx=1
XQC2 eh CK_N t VEE npn13g2 nx=1
XQD1 Q_N D ed VEE npn13g2 nx=1
XQD2 Q D_N ed VEE npn13g2 nx=1
XQH1 Q_N Q eh VEE npn13g2 nx=1
XQH2 Q Q_N eh VEE npn13g2 nx=1
Cw0 Q Q_N 1080e-18
Cw1 Q VEE 3200e-18
Cw2 Q_N VEE 3200e-18
Cw3 Q ed 260e-18
Cw4 Q_N ed 260e-18
Cw5 Q eh 440e-18
Cw6 Q_N eh 440e-18
Cw7 D_N Q 17.8e-18
Cw8 D Q_N 17.8e-18
Cw9 Q CK 60e-18
Cw10 Q_N CK 60e-18
.ends blatch
