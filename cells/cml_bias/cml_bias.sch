v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_bias: CML bias mirror} -240 -400 0 0 0.4 0.4 {}
N 300 -330 300 -270 {lab=VCC}
N 300 -210 300 -180 {lab=HM}
N 300 -120 300 -90 {lab=HC}
N 100 -150 100 -90 {lab=IREF}
N 60 -90 100 -90 {lab=IREF}
N 60 -90 60 -60 {lab=IREF}
N 100 -30 100 30 {lab=CR}
N 300 -30 300 0 {lab=VB}
N 300 0 300 30 {lab=VB}
N 300 90 300 120 {lab=PM}
N 100 90 100 120 {lab=ER}
N 100 180 100 210 {lab=VEE}
N 300 180 300 210 {lab=VEE}
N 100 210 200 210 {lab=VEE}
N 200 210 300 210 {lab=VEE}
N 300 -60 360 -60 {lab=VEE}
N 100 -60 160 -60 {lab=VEE}
N 100 60 160 60 {lab=VEE}
C {sg13g2_pr/rppd.sym} 300 -240 0 0 {name=RH1
w=0.5e-6
l=6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RH2
w=0.5e-6
l=6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 280 -60 0 0 {name=QH
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 80 -60 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 80 60 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 300 60 0 0 {name=RP1
w=0.5e-6
l=9.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=RP2
w=0.5e-6
l=9.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=RE
w=0.5e-6
l=2.6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -330 1 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 300 -195 0 1 {name=l2 sig_type=std_logic lab=HM}
C {devices/lab_pin.sym} 300 -105 0 1 {name=l3 sig_type=std_logic lab=HC}
C {devices/lab_pin.sym} 100 -150 1 0 {name=l4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l7 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 60 60 0 0 {name=l9 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 160 60 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 300 0 0 1 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 300 105 0 1 {name=l12 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 100 105 0 1 {name=l13 sig_type=std_logic lab=ER}
C {devices/lab_pin.sym} 200 210 3 0 {name=l14 sig_type=std_logic lab=VEE}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -180 -270 0 0 {name=p2 lab=VB}
C {devices/iopin.sym} -220 -240 0 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -220 -210 0 0 {name=p4 lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MD1
l=0.6u
w=84u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 100 0 0 {name=l200 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 720 70 1 0 {name=l201 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 720 100 0 1 {name=l202 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 720 130 3 0 {name=l203 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 100 0 0 {name=MD2
l=0.6u
w=84u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 830 100 0 0 {name=l210 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 870 70 1 0 {name=l211 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 870 100 0 1 {name=l212 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 870 130 3 0 {name=l213 sig_type=std_logic lab=VEE}
