* cml_bias and cml_buf_x1 schematics
.subckt cml_bias IREF VB VCC VEE
XQH HC IREF VB VEE npn13G2 Nx=1
XQD IREF IREF CR VEE npn13G2 Nx=1
XQR CR VB ER VEE npn13G2 Nx=1
XRH1 VCC HM VEE rppd w=0.5e-6 l=4e-6 b=0
XRH2 HM HC VEE rppd w=0.5e-6 l=4e-6 b=0
XRP1 VB PM VEE rppd w=0.5e-6 l=9.5e-6 b=0
XRP2 PM VEE VEE rppd w=0.5e-6 l=9.5e-6 b=0
XRE ER VEE VEE rppd w=0.5e-6 l=2.6e-6 b=0
.ends
.subckt cml_buf_x1 A A_N Y Y_N VB VCC VEE
XQ1 Y_N A E1 VEE npn13G2 Nx=1
XQ2 Y A_N E1 VEE npn13G2 Nx=1
XQD E1 E1 T VEE npn13G2 Nx=1
XQT T VB ET VEE npn13G2 Nx=6
XRL1 VCC Y_N VEE rppd w=1e-6 l=1.78e-6 b=0
XRL2 VCC Y VEE rppd w=1e-6 l=1.78e-6 b=0
XRE ET VEE VEE rppd w=1e-6 l=0.69e-6 b=0
.ends
