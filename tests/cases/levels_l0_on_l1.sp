* Level check case: a latch's collector output on a selector's select pair

VCC vcc 0 2.5
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 0.85
VD vcc d 0
VD_N vcc d_n 0.32
VCK l1 ck 0
VCK_N l1 ck_n 0.32

XLATCH d d_n ck ck_n q q_n vb vcc 0 cml_latch_x1
XMUX d d_n d_n d q q_n y y_n vb vcc 0 cml_mux2_x1

.end
