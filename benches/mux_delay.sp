* cml_mux2_x1 D to Y and S to Y delay

* supply, bias and L1 rail
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 {vbe}

* D0 toggles at 400 and 800 ps with S low, D1 at 1600 and 2000 ps with S high
* S then toggles at 2800, 3200, 4000 and 4400 ps with D0 and D1 opposite
VD0 vcc d0 pwl(0 0.32 400p 0.32 433.3p 0 800p 0 833.3p 0.32 3600p 0.32 3633.3p 0)
VD0_N vcc d0_n pwl(0 0 400p 0 433.3p 0.32 800p 0.32 833.3p 0 3600p 0 3633.3p 0.32)
VD1 vcc d1 pwl(0 0.32 1600p 0.32 1633.3p 0 2000p 0 2033.3p 0.32 2400p 0.32 2433.3p 0 3600p 0 3633.3p 0.32)
VD1_N vcc d1_n pwl(0 0 1600p 0 1633.3p 0.32 2000p 0.32 2033.3p 0 2400p 0 2433.3p 0.32 3600p 0.32 3633.3p 0)
VS l1 s pwl(0 0.32 1200p 0.32 1233.3p 0 2800p 0 2833.3p 0.32 3200p 0.32 3233.3p 0 4000p 0 4033.3p 0.32 4400p 0.32 4433.3p 0)
VS_N l1 s_n pwl(0 0 1200p 0 1233.3p 0.32 2800p 0.32 2833.3p 0 3200p 0 3233.3p 0.32 4000p 0.32 4033.3p 0 4400p 0 4433.3p 0.32)

* selector under test
XDUT d0 d0_n d1 d1_n s s_n y y_n vb vcc 0 cml_mux2_x1

* load of one buffer input and wire
XLOAD y y_n z z_n vb vcc 0 cml_buf_x1
CY y 0 10f
CY_N y_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

* Copy with its D0 pair swapped, on its own mirror, so it starts in the other state.
* A cell that has held one state since the start has that side's devices warmer, which moves its
* rising and falling edges apart. The mean of both copies cancels this in the duty-cycle comparison.
IREF2 vcc iref2 100u
XBIAS2 iref2 vb2 vcc 0 cml_bias
XDUT2 d0_n d0 d1 d1_n s s_n y2 y2_n vb2 vcc 0 cml_mux2_x1
XLOAD2 y2 y2_n z2 z2_n vb2 vcc 0 cml_buf_x1
CY2 y2 0 10f
CY2_N y2_n 0 10f
CZ2 z2 0 10f
CZ2_N z2_n 0 10f

.control
set num_threads=1
tran 0.1p 4800p 0 0.1p

* Read the settled levels around each edge. Measures go to /dev/null so that only figures are printed.
meas tran d0_low find v(d0) at=390p > /dev/null
meas tran d0_high find v(d0) at=790p > /dev/null
meas tran d0_low_again find v(d0) at=1190p > /dev/null
meas tran d1_low find v(d1) at=1590p > /dev/null
meas tran d1_high find v(d1) at=1990p > /dev/null
meas tran d1_low_again find v(d1) at=2390p > /dev/null
meas tran s_high find v(s) at=2790p > /dev/null
meas tran s_low find v(s) at=3190p > /dev/null
meas tran s_high_again find v(s) at=3590p > /dev/null
meas tran s_high_third find v(s) at=3990p > /dev/null
meas tran s_low_again find v(s) at=4390p > /dev/null
meas tran s_high_last find v(s) at=4790p > /dev/null
meas tran y_at_390 find v(y) at=390p > /dev/null
meas tran y_at_790 find v(y) at=790p > /dev/null
meas tran y_at_1190 find v(y) at=1190p > /dev/null
meas tran y_at_1590 find v(y) at=1590p > /dev/null
meas tran y_at_1990 find v(y) at=1990p > /dev/null
meas tran y_at_2390 find v(y) at=2390p > /dev/null
meas tran y_at_2790 find v(y) at=2790p > /dev/null
meas tran y_at_3190 find v(y) at=3190p > /dev/null
meas tran y_at_3590 find v(y) at=3590p > /dev/null
meas tran y_at_3990 find v(y) at=3990p > /dev/null
meas tran y_at_4390 find v(y) at=4390p > /dev/null
meas tran y_at_4790 find v(y) at=4790p > /dev/null
let d0_rise_mid = (d0_low + d0_high)/2
let d0_fall_mid = (d0_high + d0_low_again)/2
let d1_rise_mid = (d1_low + d1_high)/2
let d1_fall_mid = (d1_high + d1_low_again)/2
let s_fall_mid = (s_high + s_low)/2
let s_rise_mid = (s_low + s_high_again)/2
let s_fall_mid_again = (s_high_third + s_low_again)/2
let s_rise_mid_again = (s_low_again + s_high_last)/2
let y_d0_rise_mid = (y_at_390 + y_at_790)/2
let y_d0_fall_mid = (y_at_790 + y_at_1190)/2
let y_d1_rise_mid = (y_at_1590 + y_at_1990)/2
let y_d1_fall_mid = (y_at_1990 + y_at_2390)/2
let y_s_fall_mid = (y_at_2790 + y_at_3190)/2
let y_s_rise_mid = (y_at_3190 + y_at_3590)/2
let y_s_rise_mid_again = (y_at_3990 + y_at_4390)/2
let y_s_fall_mid_again = (y_at_4390 + y_at_4790)/2

* time D to Y on the selected input
meas tran d0_y_rise trig v(d0) val=$&d0_rise_mid rise=1 td=300p targ v(y) val=$&y_d0_rise_mid rise=1 td=300p > /dev/null
meas tran d0_y_fall trig v(d0) val=$&d0_fall_mid fall=1 td=700p targ v(y) val=$&y_d0_fall_mid fall=1 td=700p > /dev/null
meas tran d1_y_rise trig v(d1) val=$&d1_rise_mid rise=1 td=1500p targ v(y) val=$&y_d1_rise_mid rise=1 td=1500p > /dev/null
meas tran d1_y_fall trig v(d1) val=$&d1_fall_mid fall=1 td=1900p targ v(y) val=$&y_d1_fall_mid fall=1 td=1900p > /dev/null

* time D0 to Y differentially, from zero crossing to zero crossing
let d0_diff = v(d0) - v(d0_n)
let y_diff = v(y) - v(y_n)
meas tran d0_y_diff_rise trig d0_diff val=0 rise=1 td=300p targ y_diff val=0 rise=1 td=300p > /dev/null
meas tran d0_y_diff_fall trig d0_diff val=0 fall=1 td=700p targ y_diff val=0 fall=1 td=700p > /dev/null
let y2_diff = v(y2) - v(y2_n)
meas tran d0_y_diff_rise_swapped trig d0_diff val=0 fall=1 td=700p targ y2_diff val=0 rise=1 td=700p > /dev/null
meas tran d0_y_diff_fall_swapped trig d0_diff val=0 rise=1 td=300p targ y2_diff val=0 fall=1 td=300p > /dev/null

* time S to Y, D1 high then D0 high
meas tran s_fall_y_fall trig v(s) val=$&s_fall_mid fall=1 td=2700p targ v(y) val=$&y_s_fall_mid fall=1 td=2700p > /dev/null
meas tran s_rise_y_rise trig v(s) val=$&s_rise_mid rise=1 td=3100p targ v(y) val=$&y_s_rise_mid rise=1 td=3100p > /dev/null
meas tran s_fall_y_rise trig v(s) val=$&s_fall_mid_again fall=1 td=3900p targ v(y) val=$&y_s_rise_mid_again rise=1 td=3900p > /dev/null
meas tran s_rise_y_fall trig v(s) val=$&s_rise_mid_again rise=1 td=4300p targ v(y) val=$&y_s_fall_mid_again fall=1 td=4300p > /dev/null

let d0_y_rise_ps = 1e12*d0_y_rise
let d0_y_fall_ps = 1e12*d0_y_fall
let d1_y_rise_ps = 1e12*d1_y_rise
let d1_y_fall_ps = 1e12*d1_y_fall
let d_y_ps = max(max(d0_y_rise_ps, d0_y_fall_ps), max(d1_y_rise_ps, d1_y_fall_ps))
let d0_y_diff_rise_ps = 1e12*d0_y_diff_rise
let d0_y_diff_fall_ps = 1e12*d0_y_diff_fall
let d0_y_diff_rise_swapped_ps = 1e12*d0_y_diff_rise_swapped
let d0_y_diff_fall_swapped_ps = 1e12*d0_y_diff_fall_swapped
let s_fall_y_fall_ps = 1e12*s_fall_y_fall
let s_rise_y_rise_ps = 1e12*s_rise_y_rise
let s_fall_y_rise_ps = 1e12*s_fall_y_rise
let s_rise_y_fall_ps = 1e12*s_rise_y_fall
let s_y_ps = max(max(s_fall_y_fall_ps, s_rise_y_rise_ps), max(s_fall_y_rise_ps, s_rise_y_fall_ps))
print d0_y_rise_ps
print d0_y_fall_ps
print d1_y_rise_ps
print d1_y_fall_ps
print d_y_ps
print d0_y_diff_rise_ps
print d0_y_diff_fall_ps
print d0_y_diff_rise_swapped_ps
print d0_y_diff_fall_swapped_ps
print s_fall_y_fall_ps
print s_rise_y_rise_ps
print s_fall_y_rise_ps
print s_rise_y_fall_ps
print s_y_ps
.endc

.end
