* Level check case: a follower output on a data pair, then a collector output on a select pair

VCC vcc 0 2.5
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 0.85
VA vcc a 0
VA_N vcc a_n 0.32
VCK l1 ck 0
VCK_N l1 ck_n 0.32

XFOLLOW a a_n f f_n vb vcc 0 cml_ef_x1
XLATCH f f_n ck ck_n q q_n vb vcc 0 cml_latch_x1
XBUF a a_n b b_n vb vcc 0 cml_buf_x1
XMUX a a_n a_n a b b_n y y_n vb vcc 0 cml_mux2_x1

.end
