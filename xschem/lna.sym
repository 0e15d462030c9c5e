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
B 4 -60 -60 60 60 {}
T {@symname} -50 -90 0 0 0.3 0.3 {}
T {@name} -50 65 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=rf_in dir=inout}
L 4 -60 -40 -80 -40 {}
T {rf_in} -55 -46 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=out dir=inout}
L 4 60 -40 80 -40 {}
T {out} 55 -46 0 1 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ilna dir=inout}
L 4 -60 -20 -80 -20 {}
T {ilna} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=iaux dir=inout}
L 4 -60 0 -80 0 {}
T {iaux} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vdd dir=inout}
L 4 -60 20 -80 20 {}
T {vdd} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
L 4 -60 40 -80 40 {}
T {vss} -55 34 0 0 0.15 0.15 {}
