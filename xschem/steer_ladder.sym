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
B 4 -60 -50 60 50 {}
T {@symname} -50 -80 0 0 0.3 0.3 {}
T {@name} -50 55 0 0 0.2 0.2 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ilad dir=inout}
L 4 -60 -30 -80 -30 {}
T {ilad} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=sel[7:0] dir=inout}
L 4 -60 -10 -80 -10 {}
T {sel[7:0]} -55 -16 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=vcas dir=inout}
L 4 60 -30 80 -30 {}
T {vcas} 55 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=vsteer dir=inout}
L 4 60 -10 80 -10 {}
T {vsteer} 55 -16 0 1 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -80 10 {}
T {vdd} -55 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -80 30 {}
T {vss} -55 24 0 0 0.15 0.15 {}
