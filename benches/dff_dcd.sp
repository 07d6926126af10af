* cml_dff_x1 duty-cycle distortion at 10 GHz

* supply, bias and L1 rail
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 {vbe}

* CK runs at 20 GHz with 16.65 ps edges, rising through its crossing at 100 ps and every 50 ps after.
* D toggles at 10 GHz, 50 % duty, 33.3 ps edges, crossing midway between rising CK edges, so
* Q changes at every rising edge and toggles at 10 GHz.
* Both inputs start at their crossing points so that both devices of each pair start equally warm.
VCK l1 ck pwl(0 0.16 100p 0.16 108.325p 0 116.675p 0 133.325p 0.32 141.675p 0.32 158.325p 0) r=108.325p
VCK_N l1 ck_n pwl(0 0.16 100p 0.16 108.325p 0.32 116.675p 0.32 133.325p 0 141.675p 0 158.325p 0.32) r=108.325p
VD vcc d pwl(0 0.16 125p 0.16 141.65p 0 158.35p 0 191.65p 0.32 208.35p 0.32 241.65p 0) r=141.65p
VD_N vcc d_n pwl(0 0.16 125p 0.16 141.65p 0.32 158.35p 0.32 191.65p 0 208.35p 0 241.65p 0.32) r=141.65p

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
tran 0.1p 1500p 0 0.1p
let q_diff = v(q) - v(q_n)

* Time eight periods after 500 ps of toggling, each from its rising zero crossing.
* The row takes the worst period, so a period that has not settled can only raise it.
let period = 0
let start = 600p
let dcd_signed_ps = 0
while period < 8
  meas tran rise_at when q_diff=0 rise=1 td=$&start > /dev/null
  meas tran fall_at when q_diff=0 fall=1 td=$&rise_at > /dev/null
  meas tran next_rise_at when q_diff=0 rise=1 td=$&fall_at > /dev/null
  let period_high_ps = 1e12*(fall_at - rise_at)
  let period_low_ps = 1e12*(next_rise_at - fall_at)
  if period = 0 | abs(period_high_ps - period_low_ps) > abs(dcd_signed_ps)
    let high_ps = period_high_ps
    let low_ps = period_low_ps
    let dcd_signed_ps = period_high_ps - period_low_ps
  end
  let start = next_rise_at - 1p
  let period = period + 1
end
let dcd_ps = abs(dcd_signed_ps)
print high_ps
print low_ps
print dcd_signed_ps
print dcd_ps
.endc

.end
