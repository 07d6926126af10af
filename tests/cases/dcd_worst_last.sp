* Duty-cycle periods of +1.2 ps then -3.0 ps

* idle mirror, since signoff runs only decks that hold a library cell
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* Y - Y_N toggles from 600 ps with 1 ps edges: high 50.6 ps and low 49.4 ps,
* then high 48.5 ps and low 51.5 ps, then 50 ps each
VY y 0 pwl(0 -0.1 600p -0.1 601p 0.1 650.6p 0.1 651.6p -0.1 700p -0.1 701p 0.1 748.5p 0.1 749.5p -0.1 800p -0.1 801p 0.1 850p 0.1 851p -0.1 900p -0.1) r=800p
VY_N y_n 0 0
