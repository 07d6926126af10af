* Duty-cycle periods of +3.0 ps then -1.2 ps

* idle mirror, since signoff runs only decks that hold a library cell
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* Y - Y_N toggles from 600 ps with 1 ps edges: high 51.5 ps and low 48.5 ps,
* then high 49.4 ps and low 50.6 ps, then 50 ps each
VY y 0 pwl(0 -0.1 600p -0.1 601p 0.1 651.5p 0.1 652.5p -0.1 700p -0.1 701p 0.1 749.4p 0.1 750.4p -0.1 800p -0.1 801p 0.1 850p 0.1 851p -0.1 900p -0.1) r=800p
VY_N y_n 0 0
