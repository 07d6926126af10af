* cml_buf_x1 DC swing and tail current

* supply and bias
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* inputs below VCC, A high
VA vcc a 0
VA_N vcc a_n 0.32

* buffer with its own tail return
XDUT a a_n y y_n vb vcc vee cml_buf_x1
VVEE vee 0 0

* load of one buffer input and wire
XLOAD y y_n z z_n vb vcc 0 cml_buf_x1
CY y 0 10f
CY_N y_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

.control
set num_threads=1

* Settle each state from its operating point and read the last step.
* The operating point's own branch current of VVEE can come out wrong at ss.
tran 1p 300p 0 5p
let last = length(time) - 1
let y1 = v(y)[last]
let y_n1 = v(y_n)[last]
let tail1 = i(vvee)[last]
set y1 = $&y1
set y_n1 = $&y_n1
set tail1 = $&tail1

* switch A low
alter va dc = 0.32
alter va_n dc = 0
tran 1p 300p 0 5p
let last = length(time) - 1

* Print each output's swing and each state's tail under one name, since signoff judges every
* value printed: the least then meets the row's min and the greatest its max.
let swing_mv = 1000*($y1 - v(y)[last])
print swing_mv
let swing_mv = 1000*(v(y_n)[last] - $y_n1)
print swing_mv
let tail_ma = 1000*$tail1
print tail_ma
let tail_ma = 1000*i(vvee)[last]
print tail_ma
.endc

.end
