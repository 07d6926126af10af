* cml_latch_x1 D to Q and CK to Q delay

* supply, bias and L1 rail
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 {vbe}

* D toggles at 500 and 1000 ps while open, then is set 500 ps before each CK rise
VD vcc d pwl(0 0.32 500p 0.32 533.3p 0 1000p 0 1033.3p 0.32 2000p 0.32 2033.3p 0 3500p 0 3533.3p 0.32)
VD_N vcc d_n pwl(0 0 500p 0 533.3p 0.32 1000p 0.32 1033.3p 0 2000p 0 2033.3p 0.32 3500p 0.32 3533.3p 0)
VCK l1 ck pwl(0 0 1500p 0 1533.3p 0.32 2500p 0.32 2533.3p 0 3000p 0 3033.3p 0.32 4000p 0.32 4033.3p 0)
VCK_N l1 ck_n pwl(0 0.32 1500p 0.32 1533.3p 0 2500p 0 2533.3p 0.32 3000p 0.32 3033.3p 0 4000p 0 4033.3p 0.32)

* latch under test
XDUT d d_n ck ck_n q q_n vb vcc 0 cml_latch_x1

* load of one buffer input and wire
XLOAD q q_n z z_n vb vcc 0 cml_buf_x1
CQ q 0 10f
CQ_N q_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

* Copy with its data pair swapped, on its own mirror, so it starts in the other state.
* A cell that has held one state since the start has that side's devices warmer, which moves its
* rising and falling edges apart. The mean of both copies cancels this in the duty-cycle comparison.
IREF2 vcc iref2 100u
XBIAS2 iref2 vb2 vcc 0 cml_bias
XDUT2 d_n d ck ck_n q2 q2_n vb2 vcc 0 cml_latch_x1
XLOAD2 q2 q2_n z2 z2_n vb2 vcc 0 cml_buf_x1
CQ2 q2 0 10f
CQ2_N q2_n 0 10f
CZ2 z2 0 10f
CZ2_N z2_n 0 10f

.control
set num_threads=1
tran 0.1p 4500p 0 0.1p

* Read the settled levels around each edge. Measures go to /dev/null so that only figures are printed.
meas tran d_low find v(d) at=490p > /dev/null
meas tran d_high find v(d) at=990p > /dev/null
meas tran d_low_again find v(d) at=1490p > /dev/null
meas tran q_low find v(q) at=490p > /dev/null
meas tran q_high find v(q) at=990p > /dev/null
meas tran q_low_again find v(q) at=1490p > /dev/null
meas tran ck_low find v(ck) at=2490p > /dev/null
meas tran ck_high find v(ck) at=2990p > /dev/null
meas tran ck_low_again find v(ck) at=3990p > /dev/null
meas tran ck_high_again find v(ck) at=4490p > /dev/null
meas tran q_held_low find v(q) at=2490p > /dev/null
meas tran q_loaded_high find v(q) at=2990p > /dev/null
meas tran q_held_high find v(q) at=3990p > /dev/null
meas tran q_loaded_low find v(q) at=4490p > /dev/null
let d_rise_mid = (d_low + d_high)/2
let d_fall_mid = (d_high + d_low_again)/2
let q_rise_mid = (q_low + q_high)/2
let q_fall_mid = (q_high + q_low_again)/2
let ck_rise_mid = (ck_low + ck_high)/2
let ck_rise_mid_again = (ck_low_again + ck_high_again)/2
let q_load_rise_mid = (q_held_low + q_loaded_high)/2
let q_load_fall_mid = (q_held_high + q_loaded_low)/2

* time D to Q while open
meas tran d_q_rise trig v(d) val=$&d_rise_mid rise=1 td=400p targ v(q) val=$&q_rise_mid rise=1 td=400p > /dev/null
meas tran d_q_fall trig v(d) val=$&d_fall_mid fall=1 td=900p targ v(q) val=$&q_fall_mid fall=1 td=900p > /dev/null

* time D to Q differentially while open, from zero crossing to zero crossing
let d_diff = v(d) - v(d_n)
let q_diff = v(q) - v(q_n)
meas tran d_q_diff_rise trig d_diff val=0 rise=1 td=400p targ q_diff val=0 rise=1 td=400p > /dev/null
meas tran d_q_diff_fall trig d_diff val=0 fall=1 td=900p targ q_diff val=0 fall=1 td=900p > /dev/null
let q2_diff = v(q2) - v(q2_n)
meas tran d_q_diff_rise_swapped trig d_diff val=0 fall=1 td=900p targ q2_diff val=0 rise=1 td=900p > /dev/null
meas tran d_q_diff_fall_swapped trig d_diff val=0 rise=1 td=400p targ q2_diff val=0 fall=1 td=400p > /dev/null

* time CK to Q with D set before
meas tran ck_q_rise trig v(ck) val=$&ck_rise_mid rise=1 td=2400p targ v(q) val=$&q_load_rise_mid rise=1 td=2400p > /dev/null
meas tran ck_q_fall trig v(ck) val=$&ck_rise_mid_again rise=1 td=3900p targ v(q) val=$&q_load_fall_mid fall=1 td=3900p > /dev/null

let d_q_rise_ps = 1e12*d_q_rise
let d_q_fall_ps = 1e12*d_q_fall
let d_q_ps = max(d_q_rise_ps, d_q_fall_ps)
let d_q_diff_rise_ps = 1e12*d_q_diff_rise
let d_q_diff_fall_ps = 1e12*d_q_diff_fall
let d_q_diff_rise_swapped_ps = 1e12*d_q_diff_rise_swapped
let d_q_diff_fall_swapped_ps = 1e12*d_q_diff_fall_swapped
let ck_q_rise_ps = 1e12*ck_q_rise
let ck_q_fall_ps = 1e12*ck_q_fall
let ck_q_ps = max(ck_q_rise_ps, ck_q_fall_ps)
let q_swing_mv = 1000*min(q_high - q_low, q_high - q_low_again)
print q_swing_mv
print d_q_rise_ps
print d_q_fall_ps
print d_q_ps
print d_q_diff_rise_ps
print d_q_diff_fall_ps
print d_q_diff_rise_swapped_ps
print d_q_diff_fall_swapped_ps
print ck_q_rise_ps
print ck_q_fall_ps
print ck_q_ps
.endc

.end
