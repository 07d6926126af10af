* Netlist with an npn13G2 line short of a node, a test input of the VCE bench
.subckt cml_buf_x1 A A_N Y Y_N VB VCC VEE
XQ1 Y_N A E1 VEE npn13G2 Nx=1
XQ2 Y A_N E1 npn13G2 Nx=1
XQD E1 E1 T VEE npn13G2 Nx=1
XQT T VB ET VEE npn13G2 Nx=6
XRL1 VCC Y_N VEE rppd w=1e-6 l=1.78e-6 b=0
XRL2 VCC Y VEE rppd w=1e-6 l=1.78e-6 b=0
XRE ET VEE VEE rppd w=1e-6 l=0.69e-6 b=0
.ends
