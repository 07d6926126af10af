* cml_dff_x1 DC swing and tail currents

* supply, bias and L1 rail
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 {vbe}

* States read at 1 to 7 ns: Q takes D=1, holds 1 with D=0 under CK high and under CK low,
* takes D=0, holds 0 with D=1 under CK high and under CK low, then takes D=1 again
VD vcc d pwl(0 0 1.5n 0 1.55n 0.32 4.5n 0.32 4.55n 0)
VD_N vcc d_n pwl(0 0.32 1.5n 0.32 1.55n 0 4.5n 0 4.55n 0.32)
VCK l1 ck pwl(0 0.32 0.5n 0.32 0.55n 0 2.5n 0 2.55n 0.32 3.5n 0.32 3.55n 0 5.5n 0 5.55n 0.32 6.5n 0.32 6.55n 0)
VCK_N l1 ck_n pwl(0 0 0.5n 0 0.55n 0.32 2.5n 0.32 2.55n 0 3.5n 0 3.55n 0.32 5.5n 0.32 5.55n 0 6.5n 0 6.55n 0.32)

* flip-flop under test
XDUT d d_n ck ck_n q q_n vb vcc 0 cml_dff_x1

* load of one buffer input and wire
XLOAD q q_n z z_n vb vcc 0 cml_buf_x1
CQ q 0 10f
CQ_N q_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

.control
set num_threads=1
save v(q) v(q_n) @q.xdut.xqt1.qnpn13g2[ic] @q.xdut.xqt2.qnpn13g2[ic]

* Change the state on each half ns and read it on the whole ns
tran 1n 7n 0 5p
let master = @q.xdut.xqt1.qnpn13g2[ic]
let slave = @q.xdut.xqt2.qnpn13g2[ic]
linearize v(q) v(q_n) master slave
let master = master[1,7]
let slave = slave[1,7]

* Q is high in the first three states and the last
let q_high_min = min(vecmin(v(q)[1,3]), v(q)[7])
let q_high_max = max(vecmax(v(q)[1,3]), v(q)[7])
let q_low_min = vecmin(v(q)[4,6])
let q_low_max = vecmax(v(q)[4,6])
let q_n_high_min = vecmin(v(q_n)[4,6])
let q_n_high_max = vecmax(v(q_n)[4,6])
let q_n_low_min = min(vecmin(v(q_n)[1,3]), v(q_n)[7])
let q_n_low_max = max(vecmax(v(q_n)[1,3]), v(q_n)[7])

* Print the least and greatest swing of each output and the least and greatest current of each
* tail under one name each, since signoff judges every value printed against both of the row's limits.
let swing_mv = 1000*(q_high_min - q_low_max)
print swing_mv
let swing_mv = 1000*(q_high_max - q_low_min)
print swing_mv
let swing_mv = 1000*(q_n_high_min - q_n_low_max)
print swing_mv
let swing_mv = 1000*(q_n_high_max - q_n_low_min)
print swing_mv
let tail_ma = 1000*vecmin(master)
print tail_ma
let tail_ma = 1000*vecmax(master)
print tail_ma
let tail_ma = 1000*vecmin(slave)
print tail_ma
let tail_ma = 1000*vecmax(slave)
print tail_ma
.endc

.end
