v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -100 30 -70 30 {}
L 4 0 -80 0 -50 {}
L 4 0 50 0 80 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VEE dir=inout}
T {VB} -65 24 0 0 0.2 0.2 {}
T {VCC} -10 -46 0 0 0.2 0.2 {}
T {VEE} -10 34 0 0 0.2 0.2 {}
T {@symname} -30 -4 0 0 0.25 0.25 {}
T {@name} 75 -70 0 0 0.2 0.2 {}
