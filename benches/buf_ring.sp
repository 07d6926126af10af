* Five-stage ring of cml_buf_x1

* supply and bias
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* stages, the last pair swapped into the first
XS1 y5_n y5 y1 y1_n vb vcc 0 cml_buf_x1
XS2 y1 y1_n y2 y2_n vb vcc 0 cml_buf_x1
XS3 y2 y2_n y3 y3_n vb vcc 0 cml_buf_x1
XS4 y3 y3_n y4 y4_n vb vcc 0 cml_buf_x1
XS5 y4 y4_n y5 y5_n vb vcc 0 cml_buf_x1

* wire on every output
CY1 y1 0 10f
CY1_N y1_n 0 10f
CY2 y2 0 10f
CY2_N y2_n 0 10f
CY3 y3 0 10f
CY3_N y3_n 0 10f
CY4 y4 0 10f
CY4_N y4_n 0 10f
CY5 y5 0 10f
CY5_N y5_n 0 10f

* Kick the ring off its balanced operating point with a short pull on one output.
IKICK y1 0 pulse(0 200u 10p 10p 10p 20p 1)

.control
set num_threads=1
tran 0.1p 2600p 0 0.1p

* Find the mid level of the settled oscillation. Measures go to /dev/null so that only figures are printed.
meas tran y1_max max v(y1) from=1200p to=2600p > /dev/null
meas tran y1_min min v(y1) from=1200p to=2600p > /dev/null
let y1_mid = (y1_max + y1_min)/2

* time ten periods from 1.2 ns, and five from 0.6 ns to show it has settled
meas tran ten_periods trig v(y1) val=$&y1_mid rise=1 td=1200p targ v(y1) val=$&y1_mid rise=11 td=1200p > /dev/null
meas tran five_early trig v(y1) val=$&y1_mid rise=1 td=600p targ v(y1) val=$&y1_mid rise=6 td=600p > /dev/null
let period_ps = 1e12*ten_periods/10
let period_early_ps = 1e12*five_early/5
let stage_ps = period_ps/10
let y1_swing_mv = 1000*(y1_max - y1_min)
print y1_swing_mv
print period_early_ps
print period_ps
print stage_ps
.endc

.end
