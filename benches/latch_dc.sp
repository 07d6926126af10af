* cml_latch_x1 DC swing and tail current

* supply, bias and L1 rail
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 {vbe}

* states read at 1 to 7 ns: open D=1, open D=0, hold 0 with D=0 and D=1, open D=1, hold 1 with D=1 and D=0
VD vcc d pwl(0 0 1.5n 0 1.55n 0.32 3.5n 0.32 3.55n 0 6.5n 0 6.55n 0.32)
VD_N vcc d_n pwl(0 0.32 1.5n 0.32 1.55n 0 3.5n 0 3.55n 0.32 6.5n 0.32 6.55n 0)
VCK l1 ck pwl(0 0 2.5n 0 2.55n 0.32 4.5n 0.32 4.55n 0 5.5n 0 5.55n 0.32)
VCK_N l1 ck_n pwl(0 0.32 2.5n 0.32 2.55n 0 4.5n 0 4.55n 0.32 5.5n 0.32 5.55n 0)

* latch with its own tail return
XDUT d d_n ck ck_n q q_n vb vcc vee cml_latch_x1
VVEE vee 0 0

* load of one buffer input and wire
XLOAD q q_n z z_n vb vcc 0 cml_buf_x1
CQ q 0 10f
CQ_N q_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

.control
set num_threads=1

* Change the state on each half ns and read it on the whole ns.
* Nothing is read at 0, because the operating point's branch current of VVEE can come out wrong at ss.
tran 1n 7n 0 5p
let tail = i(vvee)
linearize v(q) v(q_n) tail
let tail = tail[1,7]

* Q is high in the first and the last three states
let q_high_min = min(v(q)[1], vecmin(v(q)[5,7]))
let q_high_max = max(v(q)[1], vecmax(v(q)[5,7]))
let q_low_min = vecmin(v(q)[2,4])
let q_low_max = vecmax(v(q)[2,4])
let q_n_high_min = vecmin(v(q_n)[2,4])
let q_n_high_max = vecmax(v(q_n)[2,4])
let q_n_low_min = min(v(q_n)[1], vecmin(v(q_n)[5,7]))
let q_n_low_max = max(v(q_n)[1], vecmax(v(q_n)[5,7]))

* Print the least and greatest swing of each output and the least and greatest tail under one
* name each, since signoff judges every value printed against both of the row's limits.
let swing_mv = 1000*(q_high_min - q_low_max)
print swing_mv
let swing_mv = 1000*(q_high_max - q_low_min)
print swing_mv
let swing_mv = 1000*(q_n_high_min - q_n_low_max)
print swing_mv
let swing_mv = 1000*(q_n_high_max - q_n_low_min)
print swing_mv
let tail_ma = 1000*vecmin(tail)
print tail_ma
let tail_ma = 1000*vecmax(tail)
print tail_ma
.endc

.end
