* cml_bias VB droop under 32 tails

* supply and inputs
VCC vcc 0 {vdd}
VA_N vcc a_n 0.32

* mirror with one tail
IONE vcc iref_one 100u
XBIAS_ONE iref_one vb_one vcc 0 cml_bias
XONE vcc a_n y_one y_n_one vb_one vcc 0 cml_buf_x1

* mirror with 32 tails
IALL vcc iref_all 100u
XBIAS_ALL iref_all vb_all vcc 0 cml_bias
XTAIL01 vcc a_n y01 y_n01 vb_all vcc 0 cml_buf_x1
XTAIL02 vcc a_n y02 y_n02 vb_all vcc 0 cml_buf_x1
XTAIL03 vcc a_n y03 y_n03 vb_all vcc 0 cml_buf_x1
XTAIL04 vcc a_n y04 y_n04 vb_all vcc 0 cml_buf_x1
XTAIL05 vcc a_n y05 y_n05 vb_all vcc 0 cml_buf_x1
XTAIL06 vcc a_n y06 y_n06 vb_all vcc 0 cml_buf_x1
XTAIL07 vcc a_n y07 y_n07 vb_all vcc 0 cml_buf_x1
XTAIL08 vcc a_n y08 y_n08 vb_all vcc 0 cml_buf_x1
XTAIL09 vcc a_n y09 y_n09 vb_all vcc 0 cml_buf_x1
XTAIL10 vcc a_n y10 y_n10 vb_all vcc 0 cml_buf_x1
XTAIL11 vcc a_n y11 y_n11 vb_all vcc 0 cml_buf_x1
XTAIL12 vcc a_n y12 y_n12 vb_all vcc 0 cml_buf_x1
XTAIL13 vcc a_n y13 y_n13 vb_all vcc 0 cml_buf_x1
XTAIL14 vcc a_n y14 y_n14 vb_all vcc 0 cml_buf_x1
XTAIL15 vcc a_n y15 y_n15 vb_all vcc 0 cml_buf_x1
XTAIL16 vcc a_n y16 y_n16 vb_all vcc 0 cml_buf_x1
XTAIL17 vcc a_n y17 y_n17 vb_all vcc 0 cml_buf_x1
XTAIL18 vcc a_n y18 y_n18 vb_all vcc 0 cml_buf_x1
XTAIL19 vcc a_n y19 y_n19 vb_all vcc 0 cml_buf_x1
XTAIL20 vcc a_n y20 y_n20 vb_all vcc 0 cml_buf_x1
XTAIL21 vcc a_n y21 y_n21 vb_all vcc 0 cml_buf_x1
XTAIL22 vcc a_n y22 y_n22 vb_all vcc 0 cml_buf_x1
XTAIL23 vcc a_n y23 y_n23 vb_all vcc 0 cml_buf_x1
XTAIL24 vcc a_n y24 y_n24 vb_all vcc 0 cml_buf_x1
XTAIL25 vcc a_n y25 y_n25 vb_all vcc 0 cml_buf_x1
XTAIL26 vcc a_n y26 y_n26 vb_all vcc 0 cml_buf_x1
XTAIL27 vcc a_n y27 y_n27 vb_all vcc 0 cml_buf_x1
XTAIL28 vcc a_n y28 y_n28 vb_all vcc 0 cml_buf_x1
XTAIL29 vcc a_n y29 y_n29 vb_all vcc 0 cml_buf_x1
XTAIL30 vcc a_n y30 y_n30 vb_all vcc 0 cml_buf_x1
XTAIL31 vcc a_n y31 y_n31 vb_all vcc 0 cml_buf_x1
XTAIL32 vcc a_n y32 y_n32 vb_all vcc 0 cml_buf_x1

.control
set num_threads=1
op

* report bias line in mV
let vb_mv = 1000*v(vb_one)
let droop_mv = 1000*(v(vb_one) - v(vb_all))
print vb_mv
print droop_mv
.endc

.end
