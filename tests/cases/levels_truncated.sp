* Level check case: the clean deck cut off inside an instance line

.include "cells.spice"
.param vdd=2.5

* supply, bias and inputs
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VA vcc a 0
VA_N vcc a_n 0.32 ; complement
VD vcc d 0
VD_N vcc d_n 0.32

* clock follower and latch in a stage of their own
.subckt levels_stage a a_n d d_n q q_n vb vcc vee
XCLOCK a a_n ck ck_n vb vcc vee cml_ef_x1
XLATCH d d_n ck ck_n q q_n vb vcc vee
+ cml_latch_x1
.ends levels_stage
XSTAGE a a_n d d_n q q_n vb vcc 0 levels_stage

* select follower and selector at the top
XSELECT q q_n s s_n vb vcc 0 cml_ef_x1
XMUX