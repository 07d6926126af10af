* Lower-level pair driven at L1, a test input of the VCE bench
* The bias mirror comes from vce_buf_schematic.spice as a second netlist.
.subckt vce_lower_pair CK CK_N Y Y_N VB VCC VEE
XQ1 Y_N CK T VEE npn13G2 Nx=1
XQ2 Y CK_N
+ T VEE npn13G2 Nx=1
XQT T VB ET VEE npn13G2 Nx=6
XRL1 VCC Y_N VEE rppd w=1e-6 l=1.78e-6 b=0
XRL2 VCC Y VEE rppd w=1e-6 l=1.78e-6 b=0
XRE ET VEE VEE rppd w=1e-6 l=0.69e-6 b=0
.ends
