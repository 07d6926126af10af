* cml_buf_x1 duty-cycle distortion at 10 GHz

* supply and bias
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* A toggles at 10 GHz, 50 % duty, 33.3 ps edges.
* The input starts at its crossing point so that both devices of each pair start equally warm.
* A start from one state leaves that side's devices warmer for nanoseconds, which reads as DCD.
VA vcc a pwl(0 0.16 100p 0.16 116.65p 0 133.35p 0 166.65p 0.32 183.35p 0.32 216.65p 0) r=116.65p
VA_N vcc a_n pwl(0 0.16 100p 0.16 116.65p 0.32 133.35p 0.32 166.65p 0 183.35p 0 216.65p 0.32) r=116.65p

* buffer under test
XDUT a a_n y y_n vb vcc 0 cml_buf_x1

* load of one buffer input and wire
XLOAD y y_n z z_n vb vcc 0 cml_buf_x1
CY y 0 10f
CY_N y_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

.control
set num_threads=1
tran 0.1p 1500p 0 0.1p
let y_diff = v(y) - v(y_n)

* Time eight periods after 500 ps of toggling, each from its rising zero crossing.
* The row takes the worst period, so a period that has not settled can only raise it.
let period = 0
let start = 600p
let dcd_signed_ps = 0
while period < 8
  meas tran rise_at when y_diff=0 rise=1 td=$&start > /dev/null
  meas tran fall_at when y_diff=0 fall=1 td=$&rise_at > /dev/null
  meas tran next_rise_at when y_diff=0 rise=1 td=$&fall_at > /dev/null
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
