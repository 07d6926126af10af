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
set y_high_min = 10
set y_high_max = -10
set y_low_min = 10
set y_low_max = -10
set y_n_high_min = 10
set y_n_high_max = -10
set y_n_low_min = 10
set y_n_low_max = -10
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

      * keep the extremes of each output's high and low level
      let selected = $s lt 0.1 ? $d1 : $d0
      if selected lt 0.1
        if yv lt $y_high_min
          set y_high_min = $&yv
        end
        if yv gt $y_high_max
          set y_high_max = $&yv
        end
        if y_nv lt $y_n_low_min
          set y_n_low_min = $&y_nv
        end
        if y_nv gt $y_n_low_max
          set y_n_low_max = $&y_nv
        end
      else
        if yv lt $y_low_min
          set y_low_min = $&yv
        end
        if yv gt $y_low_max
          set y_low_max = $&yv
        end
        if y_nv lt $y_n_high_min
          set y_n_high_min = $&y_nv
        end
        if y_nv gt $y_n_high_max
          set y_n_high_max = $&y_nv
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

* Print the least and greatest swing of each output and the least and greatest tail under one
* name each, since signoff judges every value printed against both of the row's limits.
let states = $states
print states
let swing_mv = 1000*($y_high_min - $y_low_max)
print swing_mv
let swing_mv = 1000*($y_high_max - $y_low_min)
print swing_mv
let swing_mv = 1000*($y_n_high_min - $y_n_low_max)
print swing_mv
let swing_mv = 1000*($y_n_high_max - $y_n_low_min)
print swing_mv
let tail_ma = 1000*$tail_min
print tail_ma
let tail_ma = 1000*$tail_max
print tail_ma
.endc

.end
