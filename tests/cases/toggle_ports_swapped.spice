* RC buffer whose output ports are swapped against the cell table, a test input of the toggle bench
.subckt cml_buf_x1 A A_N Y_N Y VB VCC VEE
EA copy VEE A VEE 1
RA copy Y 250
EN copy_n VEE A_N VEE 1
RN copy_n Y_N 250
RB VB VEE 1meg
.ends

.subckt cml_bias IREF VB VCC VEE
RREF IREF VEE 10k
RVB VB VEE 10k
.ends
