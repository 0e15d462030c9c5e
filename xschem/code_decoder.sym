v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* code_decoder is mapped from RTL by make decoder"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=code[2:0] dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=sel[7:0] dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {code[2:0]} -55 -7 0 0 0.2 0.2 {}
T {sel[7:0]} 55 -7 0 1 0.2 0.2 {}
T {vdd} 5 -65 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@symname} -55 -40 0 0 0.2 0.2 {}
T {@name} -55 25 0 0 0.2 0.2 {}
