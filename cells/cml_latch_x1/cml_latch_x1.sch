v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch_x1: CML D latch} -240 -400 0 0 0.4 0.4 {}
N 100 -300 200 -300 {lab=VCC}
N 200 -300 300 -300 {lab=VCC}
N 100 -300 100 -270 {lab=VCC}
N 300 -300 300 -270 {lab=VCC}
N 200 -330 200 -300 {lab=VCC}
N 100 -210 100 -180 {lab=Q_N}
N 300 -210 300 -180 {lab=Q}
N 500 -210 500 -180 {lab=Q_N}
N 700 -210 700 -180 {lab=Q}
N 100 -120 100 -90 {lab=ED}
N 300 -120 300 -90 {lab=ED}
N 100 -90 200 -90 {lab=ED}
N 200 -90 300 -90 {lab=ED}
N 200 -90 200 -60 {lab=ED}
N 500 -120 500 -90 {lab=EH}
N 700 -120 700 -90 {lab=EH}
N 500 -90 600 -90 {lab=EH}
N 600 -90 700 -90 {lab=EH}
N 600 -90 600 -60 {lab=EH}
N 200 0 200 30 {lab=T}
N 600 0 600 30 {lab=T}
N 200 30 400 30 {lab=T}
N 400 30 600 30 {lab=T}
N 400 30 400 60 {lab=T}
N 400 120 400 150 {lab=ET}
N 400 210 400 240 {lab=VEE}
N 100 -150 200 -150 {lab=VEE}
N 200 -150 300 -150 {lab=VEE}
N 500 -150 600 -150 {lab=VEE}
N 600 -150 700 -150 {lab=VEE}
N 200 -30 260 -30 {lab=VEE}
N 540 -30 600 -30 {lab=VEE}
N 400 90 460 90 {lab=VEE}
C {sg13g2_pr/rppd.sym} 100 -240 0 0 {name=RL1
w=1e-6
l=1.78e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 -240 0 0 {name=RL2
w=1e-6
l=1.78e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 80 -150 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 320 -150 0 1 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 480 -150 0 0 {name=QH1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 720 -150 0 1 {name=QH2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 180 -30 0 0 {name=QC1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 620 -30 0 1 {name=QC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 380 90 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=6
}
C {sg13g2_pr/rppd.sym} 400 180 0 0 {name=RE
w=1e-6
l=0.69e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -330 1 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 -195 0 0 {name=l2 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 300 -195 0 1 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 500 -210 1 0 {name=l4 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 700 -210 1 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l7 sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l8 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 740 -150 0 1 {name=l9 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 200 -150 1 0 {name=l10 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 600 -150 1 0 {name=l11 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l12 sig_type=std_logic lab=ED}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l13 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l14 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l15 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l16 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l17 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 400 45 0 1 {name=l18 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 360 90 0 0 {name=l19 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 460 90 0 1 {name=l20 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 400 135 0 1 {name=l21 sig_type=std_logic lab=ET}
C {devices/lab_pin.sym} 400 240 3 0 {name=l22 sig_type=std_logic lab=VEE}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=D_N}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=CK_N}
C {devices/opin.sym} -180 -180 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -180 -150 0 0 {name=p6 lab=Q_N}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=VB}
C {devices/iopin.sym} -220 -90 0 0 {name=p8 lab=VCC}
C {devices/iopin.sym} -220 -60 0 0 {name=p9 lab=VEE}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RB1
w=0.5e-6
l=4.27e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 170 1 0 {name=lf100 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 230 3 0 {name=lf101 sig_type=std_logic lab=BT}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RB2
w=0.5e-6
l=4.27e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 170 1 0 {name=lf102 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 900 230 3 0 {name=lf103 sig_type=std_logic lab=BT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=MB1
l=0.6u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 200 0 0 {name=lf104 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 1070 170 1 0 {name=lf105 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1070 200 0 1 {name=lf106 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1070 230 3 0 {name=lf107 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MB2
l=0.6u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lf108 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 1220 170 1 0 {name=lf109 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lf110 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1220 230 3 0 {name=lf111 sig_type=std_logic lab=VEE}
