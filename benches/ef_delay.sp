* cml_ef_x1 A to Y delay

* supply and bias
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* A rises at 500 ps and falls at 1000 ps
VA vcc a pwl(0 0.32 500p 0.32 533.3p 0 1000p 0 1033.3p 0.32)
VA_N vcc a_n pwl(0 0 500p 0 533.3p 0.32 1000p 0.32 1033.3p 0)

* follower under test
XDUT a a_n y y_n vb vcc 0 cml_ef_x1

* load of one latch clock input and wire
VD vcc d 0
VD_N vcc d_n 0.32
XLOAD d d_n y y_n q q_n vb vcc 0 cml_latch_x1
CY y 0 10f
CY_N y_n 0 10f
CQ q 0 10f
CQ_N q_n 0 10f

* Copy with its data pair swapped, on its own mirror, so it starts in the other state.
* A cell that has held one state since the start has that side's devices warmer, which moves its
* rising and falling edges apart. The mean of both copies cancels this in the duty-cycle comparison.
IREF2 vcc iref2 100u
XBIAS2 iref2 vb2 vcc 0 cml_bias
XDUT2 a_n a y2 y2_n vb2 vcc 0 cml_ef_x1
XLOAD2 d d_n y2 y2_n q2 q2_n vb2 vcc 0 cml_latch_x1
CY2 y2 0 10f
CY2_N y2_n 0 10f
CQ2 q2 0 10f
CQ2_N q2_n 0 10f

.control
set num_threads=1
tran 0.1p 1500p 0 0.1p

* Read the settled levels around each edge. Measures go to /dev/null so that only figures are printed.
meas tran a_first find v(a) at=490p > /dev/null
meas tran a_second find v(a) at=990p > /dev/null
meas tran a_third find v(a) at=1490p > /dev/null
meas tran y_first find v(y) at=490p > /dev/null
meas tran y_second find v(y) at=990p > /dev/null
meas tran y_third find v(y) at=1490p > /dev/null
let a_rise_mid = (a_first + a_second)/2
let a_fall_mid = (a_second + a_third)/2
let y_rise_mid = (y_first + y_second)/2
let y_fall_mid = (y_second + y_third)/2

* time each edge from 50 % to 50 %
meas tran a_y_rise trig v(a) val=$&a_rise_mid rise=1 targ v(y) val=$&y_rise_mid rise=1 > /dev/null
meas tran a_y_fall trig v(a) val=$&a_fall_mid fall=1 targ v(y) val=$&y_fall_mid fall=1 > /dev/null

* time each edge differentially, from zero crossing to zero crossing
let a_diff = v(a) - v(a_n)
let y_diff = v(y) - v(y_n)
meas tran a_y_diff_rise trig a_diff val=0 rise=1 targ y_diff val=0 rise=1 > /dev/null
meas tran a_y_diff_fall trig a_diff val=0 fall=1 targ y_diff val=0 fall=1 > /dev/null
let y2_diff = v(y2) - v(y2_n)
meas tran a_y_diff_rise_swapped trig a_diff val=0 fall=1 targ y2_diff val=0 rise=1 > /dev/null
meas tran a_y_diff_fall_swapped trig a_diff val=0 rise=1 targ y2_diff val=0 fall=1 > /dev/null

let a_y_rise_ps = 1e12*a_y_rise
let a_y_fall_ps = 1e12*a_y_fall
let a_y_ps = max(a_y_rise_ps, a_y_fall_ps)
let a_y_diff_rise_ps = 1e12*a_y_diff_rise
let a_y_diff_fall_ps = 1e12*a_y_diff_fall
let a_y_diff_rise_swapped_ps = 1e12*a_y_diff_rise_swapped
let a_y_diff_fall_swapped_ps = 1e12*a_y_diff_fall_swapped
let y_swing_mv = 1000*min(y_second - y_first, y_second - y_third)
print y_swing_mv
print a_y_rise_ps
print a_y_fall_ps
print a_y_ps
print a_y_diff_rise_ps
print a_y_diff_fall_ps
print a_y_diff_rise_swapped_ps
print a_y_diff_fall_swapped_ps
.endc

.end
