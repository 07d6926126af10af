* cml_dff_x1 CK to Q delay

* supply, bias and L1 rail
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 {vbe}

* CK rises at 500, 2000 and 3500 ps. D is set 500 ps before each rise, to 0, 1 and 0,
* so that the first rise loads 0 and the others are timed.
VD vcc d pwl(0 0.32 1500p 0.32 1533.3p 0 3000p 0 3033.3p 0.32)
VD_N vcc d_n pwl(0 0 1500p 0 1533.3p 0.32 3000p 0.32 3033.3p 0)
VCK l1 ck pwl(0 0.32 500p 0.32 533.3p 0 1000p 0 1033.3p 0.32 2000p 0.32 2033.3p 0 2500p 0 2533.3p 0.32 3500p 0.32 3533.3p 0)
VCK_N l1 ck_n pwl(0 0 500p 0 533.3p 0.32 1000p 0.32 1033.3p 0 2000p 0 2033.3p 0.32 2500p 0.32 2533.3p 0 3500p 0 3533.3p 0.32)

* flip-flop under test
XDUT d d_n ck ck_n q q_n vb vcc 0 cml_dff_x1

* load of one buffer input and wire
XLOAD q q_n z z_n vb vcc 0 cml_buf_x1
CQ q 0 10f
CQ_N q_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

* Copy with its data pair swapped, on its own mirror, so it holds the other state.
* A cell that has held one state longer has that side's devices warmer, which moves its rising
* and falling edges apart. The mean of both copies cancels this in the duty-cycle comparison.
IREF2 vcc iref2 100u
XBIAS2 iref2 vb2 vcc 0 cml_bias
XDUT2 d_n d ck ck_n q2 q2_n vb2 vcc 0 cml_dff_x1
XLOAD2 q2 q2_n z2 z2_n vb2 vcc 0 cml_buf_x1
CQ2 q2 0 10f
CQ2_N q2_n 0 10f
CZ2 z2 0 10f
CZ2_N z2_n 0 10f

.control
set num_threads=1
tran 0.1p 4000p 0 0.1p

* Read the settled levels around each timed edge. Measures go to /dev/null so that only figures are printed.
meas tran ck_low find v(ck) at=1990p > /dev/null
meas tran ck_high find v(ck) at=2490p > /dev/null
meas tran ck_low_again find v(ck) at=3490p > /dev/null
meas tran ck_high_again find v(ck) at=3990p > /dev/null
meas tran q_low find v(q) at=1990p > /dev/null
meas tran q_high find v(q) at=2490p > /dev/null
meas tran q_high_again find v(q) at=3490p > /dev/null
meas tran q_low_again find v(q) at=3990p > /dev/null
let ck_rise_mid = (ck_low + ck_high)/2
let ck_rise_mid_again = (ck_low_again + ck_high_again)/2
let q_rise_mid = (q_low + q_high)/2
let q_fall_mid = (q_high_again + q_low_again)/2

* time CK to Q on each pin's own levels
meas tran ck_q_rise trig v(ck) val=$&ck_rise_mid rise=1 td=1900p targ v(q) val=$&q_rise_mid rise=1 td=1900p > /dev/null
meas tran ck_q_fall trig v(ck) val=$&ck_rise_mid_again rise=1 td=3400p targ v(q) val=$&q_fall_mid fall=1 td=3400p > /dev/null

* time CK to Q differentially, from zero crossing to zero crossing, in both copies
let ck_diff = v(ck) - v(ck_n)
let q_diff = v(q) - v(q_n)
let q2_diff = v(q2) - v(q2_n)
meas tran ck_q_diff_rise trig ck_diff val=0 rise=1 td=1900p targ q_diff val=0 rise=1 td=1900p > /dev/null
meas tran ck_q_diff_fall trig ck_diff val=0 rise=1 td=3400p targ q_diff val=0 fall=1 td=3400p > /dev/null
meas tran ck_q_diff_rise_swapped trig ck_diff val=0 rise=1 td=3400p targ q2_diff val=0 rise=1 td=3400p > /dev/null
meas tran ck_q_diff_fall_swapped trig ck_diff val=0 rise=1 td=1900p targ q2_diff val=0 fall=1 td=1900p > /dev/null

let ck_q_rise_ps = 1e12*ck_q_rise
let ck_q_fall_ps = 1e12*ck_q_fall
let ck_q_ps = max(ck_q_rise_ps, ck_q_fall_ps)
let ck_q_diff_rise_ps = 1e12*ck_q_diff_rise
let ck_q_diff_fall_ps = 1e12*ck_q_diff_fall
let ck_q_diff_rise_swapped_ps = 1e12*ck_q_diff_rise_swapped
let ck_q_diff_fall_swapped_ps = 1e12*ck_q_diff_fall_swapped
let q_swing_mv = 1000*min(q_high - q_low, q_high_again - q_low_again)
print q_swing_mv
print ck_q_rise_ps
print ck_q_fall_ps
print ck_q_ps
print ck_q_diff_rise_ps
print ck_q_diff_fall_ps
print ck_q_diff_rise_swapped_ps
print ck_q_diff_fall_swapped_ps
.endc

.end
