* cml_buf_x1 tail current from cml_bias

* supply and reference
VCC vcc 0 {vdd}
IREF vcc iref 100u

* bias mirror
XBIAS iref vb vcc 0 cml_bias

* buffer steered to one side
VA_N vcc a_n 0.32
XBUF vcc a_n y y_n vb vcc tail cml_buf_x1
VTAIL tail 0 0

.control
set num_threads=1

* read tail current at the corner supply
op
let tail = i(vtail)
set tail_a = $&tail
let tail_ma = 1000*tail
print tail_ma

* VB is the gate voltage of the nmos filter and decoupling capacitors
let vb_v = v(vb)
print vb_v

* step the supply across its range
alter vcc dc = 2.375
op
let low = i(vtail)
set low_a = $&low
alter vcc dc = 2.625
op
let high = i(vtail)

* report change against the corner value
let line_pct = 100*(high - $low_a)/$tail_a
let line_abs_pct = abs(line_pct)
print line_pct
print line_abs_pct
.endc

.end
