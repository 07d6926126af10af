v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
L 4 -100 -70 -70 -70 {}
L 4 -100 -50 -70 -50 {}
L 4 -100 -30 -70 -30 {}
L 4 -100 -10 -70 -10 {}
L 4 -100 10 -70 10 {}
L 4 -100 30 -70 30 {}
L 4 70 -30 100 -30 {}
L 4 70 -10 100 -10 {}
L 4 -100 70 -70 70 {}
L 4 0 -120 0 -90 {}
L 4 0 90 0 120 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D0 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D0_N dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D1_N dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=S dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=S_N dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=Y dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=Y_N dir=out}
B 5 -102.5 67.5 -97.5 72.5 {name=VB dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VCC dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VEE dir=inout}
T {D0} -65 -76 0 0 0.2 0.2 {}
T {D0_N} -65 -56 0 0 0.2 0.2 {}
T {D1} -65 -36 0 0 0.2 0.2 {}
T {D1_N} -65 -16 0 0 0.2 0.2 {}
T {S} -65 4 0 0 0.2 0.2 {}
T {S_N} -65 24 0 0 0.2 0.2 {}
T {Y} 65 -36 0 1 0.2 0.2 {}
T {Y_N} 65 -16 0 1 0.2 0.2 {}
T {VB} -65 64 0 0 0.2 0.2 {}
T {VCC} -10 -86 0 0 0.2 0.2 {}
T {VEE} -10 74 0 0 0.2 0.2 {}
T {@symname} -40 40 0 0 0.25 0.25 {}
T {@name} 75 -110 0 0 0.2 0.2 {}
