v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -100 -50 -70 -50 {}
L 4 -100 -30 -70 -30 {}
L 4 -100 -10 -70 -10 {}
L 4 -100 10 -70 10 {}
L 4 70 -50 100 -50 {}
L 4 70 -30 100 -30 {}
L 4 -100 50 -70 50 {}
L 4 0 -100 0 -70 {}
L 4 0 70 0 100 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D_N dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CK dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CK_N dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=Q dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=Q_N dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=VB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VEE dir=inout}
T {D} -65 -56 0 0 0.2 0.2 {}
T {D_N} -65 -36 0 0 0.2 0.2 {}
T {CK} -65 -16 0 0 0.2 0.2 {}
T {CK_N} -65 4 0 0 0.2 0.2 {}
T {Q} 65 -56 0 1 0.2 0.2 {}
T {Q_N} 65 -36 0 1 0.2 0.2 {}
T {VB} -65 44 0 0 0.2 0.2 {}
T {VCC} -10 -66 0 0 0.2 0.2 {}
T {VEE} -10 54 0 0 0.2 0.2 {}
T {@symname} -30 16 0 0 0.25 0.25 {}
T {@name} 75 -90 0 0 0.2 0.2 {}
