* Series-gated D latch, written from the cell table's topology as a test input of the VCE bench
.subckt cml_latch_x1 D D_N CK CK_N Q Q_N VB VCC VEE
XRL1 VCC Q_N VEE rppd w=1e-6 l=1.78e-6 b=0
XRL2 VCC Q VEE rppd w=1e-6 l=1.78e-6 b=0
XQD1 Q_N D ED VEE npn13G2 Nx=1
XQD2 Q D_N ED VEE npn13G2 Nx=1
XQH1 Q_N Q EH VEE npn13G2 Nx=1
XQH2 Q Q_N EH VEE npn13G2 Nx=1
XQC1 ED CK T VEE npn13G2 Nx=1
XQC2 EH CK_N T VEE npn13G2 Nx=1
XQT T VB ET VEE npn13G2 Nx=6
XRE ET VEE VEE rppd w=1e-6 l=0.69e-6 b=0
.ends
