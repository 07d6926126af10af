* Level check case: a deck with every input driven from its own level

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
XMUX q q_n d d_n s s_n y y_n vb vcc 0 cml_mux2_x1
CY y 0 10f
CY_N y_n 0 10f
XLOAD_R vcc y 0 rppd w=1e-6 l=1.78e-6 b=0

.control
set num_threads=1
op
print v(y)
.endc

.end
