* First-order RC buffer with the ports of cml_buf_x1, a test input of the toggle bench
* Each output is a copy of its input behind 250 ohm, so with the bench's 10 fF the pole is
* 1/(2 pi 2.5 ps), and a 320 mV sine keeps 250 mV up to 50.87 GHz.
.subckt cml_buf_x1 A A_N Y Y_N VB VCC VEE
EA copy VEE A VEE 1
RA copy Y 250
EN copy_n VEE A_N VEE 1
RN copy_n Y_N 250
RB VB VEE 1meg
.ends

* Stand-in for the mirror: a load for IREF and a resistor on VB
.subckt cml_bias IREF VB VCC VEE
RREF IREF VEE 10k
RVB VB VEE 10k
.ends
