* Diode-topped tail under a base 0.45 V below VCC (second review, case 2)

* Run at hbt_wcs, res_wcs, -40 C and 2.375 V. Buffer x1 has its base high at
* VCC - 0.45 V, as a Cherry Hooper second stage would with RL1 = 0.6 RF; buffer
* x2 is the reference with its base high at VCC.

VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

VA a vcc -0.45
VA_N a_n vcc -0.77
VTAIL tail 0 0
X1 a a_n y y_n vb vcc tail cml_buf_x1

VA2 a2 vcc 0
VA2_N a2_n vcc -0.32
VTAIL2 tail2 0 0
X2 a2 a2_n y2 y2_n vb vcc tail2 cml_buf_x1

.control
set num_threads=1
op
let low_base_ma = 1000*i(vtail)
let reference_ma = 1000*i(vtail2)
print low_base_ma reference_ma
.endc

.end
