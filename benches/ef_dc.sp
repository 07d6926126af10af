* cml_ef_x1 DC swing and follower current

* supply and bias
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* inputs below VCC, A high
VA vcc a 0
VA_N vcc a_n 0.32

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

.control
set num_threads=1
save all @q.xdut.xqs1.qnpn13g2[ic] @q.xdut.xqs2.qnpn13g2[ic]

* Settle each state from its operating point and read the last step.
* An operating point alone can leave the cell's currents inconsistent at ss.
tran 1p 300p 0 5p
let last = length(time) - 1
let y1 = v(y)[last]
let y_n1 = v(y_n)[last]
let source1 = @q.xdut.xqs1.qnpn13g2[ic][last]
let source2 = @q.xdut.xqs2.qnpn13g2[ic][last]
set y1 = $&y1
set y_n1 = $&y_n1
set source1 = $&source1
set source2 = $&source2

* switch A low
alter va dc = 0.32
alter va_n dc = 0
tran 1p 300p 0 5p
let last = length(time) - 1

* Print each output's swing and each source in each state under one name, since signoff judges
* every value printed: the least then meets the row's min and the greatest its max.
let swing_mv = 1000*($y1 - v(y)[last])
print swing_mv
let swing_mv = 1000*(v(y_n)[last] - $y_n1)
print swing_mv
let follower_ma = 1000*$source1
print follower_ma
let follower_ma = 1000*$source2
print follower_ma
let follower_ma = 1000*@q.xdut.xqs1.qnpn13g2[ic][last]
print follower_ma
let follower_ma = 1000*@q.xdut.xqs2.qnpn13g2[ic][last]
print follower_ma
.endc

.end
