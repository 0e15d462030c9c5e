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
B 4 -60 -70 60 70 {}
T {@symname} -50 -100 0 0 0.3 0.3 {}
T {@name} -50 75 0 0 0.2 0.2 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=in dir=inout}
L 4 -60 -50 -80 -50 {}
T {in} -55 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vb1 dir=inout}
L 4 -60 -30 -80 -30 {}
T {vb1} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vcas dir=inout}
L 4 -60 -10 -80 -10 {}
T {vcas} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vsteer dir=inout}
L 4 -60 10 -80 10 {}
T {vsteer} -55 4 0 0 0.15 0.15 {}
B 5 57.5 -52.5 62.5 -47.5 {name=out dir=inout}
L 4 60 -50 80 -50 {}
T {out} 55 -56 0 1 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vdd dir=inout}
L 4 -60 30 -80 30 {}
T {vdd} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vss dir=inout}
L 4 -60 50 -80 50 {}
T {vss} -55 44 0 0 0.15 0.15 {}
