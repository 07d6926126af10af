v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_fill_8: CML filler, 8 sites} -240 -400 0 0 0.4 0.4 {}
T {Rails, ptap strip and bias track, no devices} -240 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -220 -300 0 0 {name=p1 lab=VB}
C {devices/iopin.sym} -220 -270 0 0 {name=p2 lab=VCC}
C {devices/iopin.sym} -220 -240 0 0 {name=p3 lab=VEE}
