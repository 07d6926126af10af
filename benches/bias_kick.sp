* Bias track kick on a quiet cml_buf_x1

* supply and the shared bias track
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* Eight buffers toggle in phase at 10 GHz. The 15 ps edges are faster than a
* buffer's own output, so that the kick is not understated.
VA a 0 pulse({vdd - 0.32} {vdd} 0 15p 15p 35p 100p)
VA_N a_n 0 pulse({vdd} {vdd - 0.32} 0 15p 15p 35p 100p)
XAGG1 a a_n y1 y1_n vb vcc 0 cml_buf_x1
XAGG2 a a_n y2 y2_n vb vcc 0 cml_buf_x1
XAGG3 a a_n y3 y3_n vb vcc 0 cml_buf_x1
XAGG4 a a_n y4 y4_n vb vcc 0 cml_buf_x1
XAGG5 a a_n y5 y5_n vb vcc 0 cml_buf_x1
XAGG6 a a_n y6 y6_n vb vcc 0 cml_buf_x1
XAGG7 a a_n y7 y7_n vb vcc 0 cml_buf_x1
XAGG8 a a_n y8 y8_n vb vcc 0 cml_buf_x1

* Each aggressor drives one buffer input and 10 fF. The load buffers take their
* bias from a second mirror, so that only nine cells share the track.
IREF_LOAD vcc iref_load 100u
XBIAS_LOAD iref_load vb_load vcc 0 cml_bias
XLOAD1 y1 y1_n z1 z1_n vb_load vcc 0 cml_buf_x1
XLOAD2 y2 y2_n z2 z2_n vb_load vcc 0 cml_buf_x1
XLOAD3 y3 y3_n z3 z3_n vb_load vcc 0 cml_buf_x1
XLOAD4 y4 y4_n z4 z4_n vb_load vcc 0 cml_buf_x1
XLOAD5 y5 y5_n z5 z5_n vb_load vcc 0 cml_buf_x1
XLOAD6 y6 y6_n z6 z6_n vb_load vcc 0 cml_buf_x1
XLOAD7 y7 y7_n z7 z7_n vb_load vcc 0 cml_buf_x1
XLOAD8 y8 y8_n z8 z8_n vb_load vcc 0 cml_buf_x1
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
CY6 y6 0 10f
CY6_N y6_n 0 10f
CY7 y7 0 10f
CY7_N y7_n 0 10f
CY8 y8 0 10f
CY8_N y8_n 0 10f

* Quiet victim, A held high, with its own VEE return for the DC tail
VVIC_A vcc vic_a 0
VVIC_A_N vcc vic_a_n 0.32
XVIC vic_a vic_a_n vic_y vic_y_n vb vcc vic_vee cml_buf_x1
VVIC vic_vee 0 0
CVIC_Y vic_y 0 10f
CVIC_Y_N vic_y_n 0 10f

* The wiring of the track is in the extracted cells, a piece in each

.control
set num_threads=1

* The mirror's VB rings for about 4 ns after the aggressors start, so ten periods
* from 5 ns are kept. A step of 1 ps gave the same ripple as 0.5 ps.
tran 1p 6n 5n 1p

* Write the victim's tail emitter and base, its VEE current and one aggressor output
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata bias_kick.dat v(xvic.et) v(xvic.bt) i(vvic) v(y1)
.endc

.end
