v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="scripts/symbol.py"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
T {@symname} -50 -70 0 0 0.3 0.3 {}
T {@name} -50 45 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=pad dir=inout}
L 4 -60 -20 -80 -20 {}
T {pad} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -60 0 -80 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 4 -60 20 -80 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
