* Output that stops toggling after three periods

* idle mirror, since signoff runs only decks that hold a library cell
VCC vcc 0 {vdd}
IREF vcc iref 100u
XBIAS iref vb vcc 0 cml_bias

* Y - Y_N toggles from 600 ps with 1 ps edges and 50 ps each, then holds low from 900 ps
VY y 0 pwl(0 -0.1 600p -0.1 601p 0.1 650p 0.1 651p -0.1 700p -0.1 701p 0.1 750p 0.1 751p -0.1 800p -0.1 801p 0.1 850p 0.1 851p -0.1)
VY_N y_n 0 0
