* Netlist without the cell's .subckt, a test input of the VCE bench
.subckt cml_buffer_x1 A A_N Y Y_N VB VCC VEE
XQ1 Y_N A E1 VEE npn13G2 Nx=1
XQ2 Y A_N E1 VEE npn13G2 Nx=1
XQD E1 E1 T VEE npn13G2 Nx=1
XQT T VB ET VEE npn13G2 Nx=6
.ends
