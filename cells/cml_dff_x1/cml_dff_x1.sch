v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_dff_x1: CML master-slave D flip-flop} -240 -400 0 0 0.4 0.4 {}
N 100 -300 200 -300 {lab=VCC}
N 200 -300 300 -300 {lab=VCC}
N 100 -300 100 -270 {lab=VCC}
N 300 -300 300 -270 {lab=VCC}
N 200 -330 200 -300 {lab=VCC}
N 100 -210 100 -180 {lab=QM_N}
N 300 -210 300 -180 {lab=QM}
N 500 -210 500 -180 {lab=QM_N}
N 700 -210 700 -180 {lab=QM}
N 100 -120 100 -90 {lab=EDM}
N 300 -120 300 -90 {lab=EDM}
N 100 -90 200 -90 {lab=EDM}
N 200 -90 300 -90 {lab=EDM}
N 200 -90 200 -60 {lab=EDM}
N 500 -120 500 -90 {lab=EHM}
N 700 -120 700 -90 {lab=EHM}
N 500 -90 600 -90 {lab=EHM}
N 600 -90 700 -90 {lab=EHM}
N 600 -90 600 -60 {lab=EHM}
N 200 0 200 30 {lab=TM}
N 600 0 600 30 {lab=TM}
N 200 30 400 30 {lab=TM}
N 400 30 600 30 {lab=TM}
N 400 30 400 60 {lab=TM}
N 400 120 400 150 {lab=ETM}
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
C {sg13g2_pr/npn13G2.sym} 380 90 0 0 {name=QT1
model=npn13G2
spiceprefix=X
Nx=6
}
C {sg13g2_pr/rppd.sym} 400 180 0 0 {name=RE1
w=1e-6
l=0.69e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -330 1 0 {name=l1m sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 -195 0 0 {name=l2m sig_type=std_logic lab=QM_N}
C {devices/lab_pin.sym} 300 -195 0 1 {name=l3m sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 500 -210 1 0 {name=l4m sig_type=std_logic lab=QM_N}
C {devices/lab_pin.sym} 700 -210 1 0 {name=l5m sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l6m sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l7m sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l8m sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 740 -150 0 1 {name=l9m sig_type=std_logic lab=QM_N}
C {devices/lab_pin.sym} 200 -150 1 0 {name=l10m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 600 -150 1 0 {name=l11m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l12m sig_type=std_logic lab=EDM}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l13m sig_type=std_logic lab=EHM}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l14m sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l15m sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l16m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l17m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 400 45 0 1 {name=l18m sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 360 90 0 0 {name=l19m sig_type=std_logic lab=BTM}
C {devices/lab_pin.sym} 460 90 0 1 {name=l20m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 400 135 0 1 {name=l21m sig_type=std_logic lab=ETM}
C {devices/lab_pin.sym} 400 240 3 0 {name=l22m sig_type=std_logic lab=VEE}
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
C {devices/lab_pin.sym} 800 170 1 0 {name=lf100m sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 230 3 0 {name=lf101m sig_type=std_logic lab=BTM}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RB2
w=0.5e-6
l=4.27e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 170 1 0 {name=lf102m sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 900 230 3 0 {name=lf103m sig_type=std_logic lab=BTM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=MB1
l=0.6u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 200 0 0 {name=lf104m sig_type=std_logic lab=BTM}
C {devices/lab_pin.sym} 1070 170 1 0 {name=lf105m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1070 200 0 1 {name=lf106m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1070 230 3 0 {name=lf107m sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MB2
l=0.6u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lf108m sig_type=std_logic lab=BTM}
C {devices/lab_pin.sym} 1220 170 1 0 {name=lf109m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lf110m sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1220 230 3 0 {name=lf111m sig_type=std_logic lab=VEE}
N 1600 -300 1700 -300 {lab=VCC}
N 1700 -300 1800 -300 {lab=VCC}
N 1600 -300 1600 -270 {lab=VCC}
N 1800 -300 1800 -270 {lab=VCC}
N 1700 -330 1700 -300 {lab=VCC}
N 1600 -210 1600 -180 {lab=Q_N}
N 1800 -210 1800 -180 {lab=Q}
N 2000 -210 2000 -180 {lab=Q_N}
N 2200 -210 2200 -180 {lab=Q}
N 1600 -120 1600 -90 {lab=EDS}
N 1800 -120 1800 -90 {lab=EDS}
N 1600 -90 1700 -90 {lab=EDS}
N 1700 -90 1800 -90 {lab=EDS}
N 1700 -90 1700 -60 {lab=EDS}
N 2000 -120 2000 -90 {lab=EHS}
N 2200 -120 2200 -90 {lab=EHS}
N 2000 -90 2100 -90 {lab=EHS}
N 2100 -90 2200 -90 {lab=EHS}
N 2100 -90 2100 -60 {lab=EHS}
N 1700 0 1700 30 {lab=TS}
N 2100 0 2100 30 {lab=TS}
N 1700 30 1900 30 {lab=TS}
N 1900 30 2100 30 {lab=TS}
N 1900 30 1900 60 {lab=TS}
N 1900 120 1900 150 {lab=ETS}
N 1900 210 1900 240 {lab=VEE}
N 1600 -150 1700 -150 {lab=VEE}
N 1700 -150 1800 -150 {lab=VEE}
N 2000 -150 2100 -150 {lab=VEE}
N 2100 -150 2200 -150 {lab=VEE}
N 1700 -30 1760 -30 {lab=VEE}
N 2040 -30 2100 -30 {lab=VEE}
N 1900 90 1960 90 {lab=VEE}
C {sg13g2_pr/rppd.sym} 1600 -240 0 0 {name=RL3
w=1e-6
l=1.78e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1800 -240 0 0 {name=RL4
w=1e-6
l=1.78e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1580 -150 0 0 {name=QD3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1820 -150 0 1 {name=QD4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1980 -150 0 0 {name=QH3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2220 -150 0 1 {name=QH4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1680 -30 0 0 {name=QC3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2120 -30 0 1 {name=QC4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1880 90 0 0 {name=QT2
model=npn13G2
spiceprefix=X
Nx=6
}
C {sg13g2_pr/rppd.sym} 1900 180 0 0 {name=RE2
w=1e-6
l=0.69e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 -330 1 0 {name=l1s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1600 -195 0 0 {name=l2s sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 1800 -195 0 1 {name=l3s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2000 -210 1 0 {name=l4s sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 2200 -210 1 0 {name=l5s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1560 -150 0 0 {name=l6s sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 1840 -150 0 1 {name=l7s sig_type=std_logic lab=QM_N}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l8s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2240 -150 0 1 {name=l9s sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 1700 -150 1 0 {name=l10s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 2100 -150 1 0 {name=l11s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1600 -90 0 0 {name=l12s sig_type=std_logic lab=EDS}
C {devices/lab_pin.sym} 2200 -90 0 1 {name=l13s sig_type=std_logic lab=EHS}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l14s sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l15s sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l16s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l17s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1900 45 0 1 {name=l18s sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 1860 90 0 0 {name=l19s sig_type=std_logic lab=BTS}
C {devices/lab_pin.sym} 1960 90 0 1 {name=l20s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1900 135 0 1 {name=l21s sig_type=std_logic lab=ETS}
C {devices/lab_pin.sym} 1900 240 3 0 {name=l22s sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=RB3
w=0.5e-6
l=4.27e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2300 170 1 0 {name=lf100s sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2300 230 3 0 {name=lf101s sig_type=std_logic lab=BTS}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RB4
w=0.5e-6
l=4.27e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 170 1 0 {name=lf102s sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2400 230 3 0 {name=lf103s sig_type=std_logic lab=BTS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 200 0 0 {name=MB3
l=0.6u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2530 200 0 0 {name=lf104s sig_type=std_logic lab=BTS}
C {devices/lab_pin.sym} 2570 170 1 0 {name=lf105s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 2570 200 0 1 {name=lf106s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 2570 230 3 0 {name=lf107s sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MB4
l=0.6u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 200 0 0 {name=lf108s sig_type=std_logic lab=BTS}
C {devices/lab_pin.sym} 2720 170 1 0 {name=lf109s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 2720 200 0 1 {name=lf110s sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 2720 230 3 0 {name=lf111s sig_type=std_logic lab=VEE}
