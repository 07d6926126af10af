* cml_mux2_x1 DC swing and tail current

* supply, bias and L1 rail
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias
VL1 vcc l1 {vbe}

* inputs as offsets below their high levels
VD0 vcc d0 0
VD0_N vcc d0_n 0.32
VD1 vcc d1 0
VD1_N vcc d1_n 0.32
VS l1 s 0
VS_N l1 s_n 0.32

* selector with its own tail return
XDUT d0 d0_n d1 d1_n s s_n y y_n vb vcc vee cml_mux2_x1
VVEE vee 0 0

* load of one buffer input and wire
XLOAD y y_n z z_n vb vcc 0 cml_buf_x1
CY y 0 10f
CY_N y_n 0 10f
CZ z 0 10f
CZ_N z_n 0 10f

.control
set num_threads=1
set y_high = 10
set y_low = -10
set y_n_high = 10
set y_n_low = -10
set tail_min = 1
set tail_max = -1
set states = 0

* Settle each of the eight input states from its operating point and read the last step.
* The operating point's own branch current of VVEE can come out wrong at ss.
foreach s 0 0.32
  foreach d1 0 0.32
    foreach d0 0 0.32
      let s_n = 0.32 - $s
      let d1_n = 0.32 - $d1
      let d0_n = 0.32 - $d0
      alter vs dc = $s
      alter vs_n dc = $&s_n
      alter vd1 dc = $d1
      alter vd1_n dc = $&d1_n
      alter vd0 dc = $d0
      alter vd0_n dc = $&d0_n
      tran 1p 300p 0 5p
      let last = length(time) - 1
      let yv = v(y)[last]
      let y_nv = v(y_n)[last]
      let tail = i(vvee)[last]
      let states = $states + 1
      set states = $&states

      * keep the lowest high and highest low level of each output
      let selected = $s lt 0.1 ? $d1 : $d0
      if selected lt 0.1
        if yv lt $y_high
          set y_high = $&yv
        end
        if y_nv gt $y_n_low
          set y_n_low = $&y_nv
        end
      else
        if yv gt $y_low
          set y_low = $&yv
        end
        if y_nv lt $y_n_high
          set y_n_high = $&y_nv
        end
      end

      * keep the extremes of the tail
      if tail lt $tail_min
        set tail_min = $&tail
      end
      if tail gt $tail_max
        set tail_max = $&tail
      end
    end
  end
end

* report the smaller swing and the tail further from 0.6 mA
let swing_y_mv = 1000*($y_high - $y_low)
let swing_y_n_mv = 1000*($y_n_high - $y_n_low)
let swing_mv = min(swing_y_mv, swing_y_n_mv)
let tail_min_ma = 1000*$tail_min
let tail_max_ma = 1000*$tail_max
if tail_max_ma - 0.6 gt 0.6 - tail_min_ma
  let tail_ma = tail_max_ma
else
  let tail_ma = tail_min_ma
end
let states = $states
print states
print swing_y_mv
print swing_y_n_mv
print swing_mv
print tail_min_ma
print tail_max_ma
print tail_ma
.endc

.end
