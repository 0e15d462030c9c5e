* ducvga stability: LNA two-port, Rollett K and |delta|, 10 MHz to 10 GHz
.include $ROOT/build/netlist/lna.spice
* The reference is listed in the chain's configuration only, so this deck brings its own netlist.
.include $ROOT/build/netlist/cgm_ref.spice
.include $ROOT/benches/fixture.inc

* REFERENCE AND ITS OTHER USERS
Vdd vdd 0 {vdd}
xref ilna iaux ivga ilad vdd 0 cgm_ref
xloads ivga ilad 0 reference_loads

* LNA WITH THE VGA INPUT AS ITS LOAD
xlna p1 lna_out ilna iaux vdd 0 lna
XCvga lna_out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1

* PORTS
* Port 2 is AC coupled by an ideal bench capacitor, so the termination leaves the bias alone.
V1 s1 0 dc 0 ac 1
R1 s1 p1 50
Cblock lna_out p2 1
V2 s2 0 dc 0 ac 0
R2 s2 p2 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 20 10e6 10e9
let v1 = v(p1)
let i1 = (v(s1) - v(p1))/50
let v2 = v(p2)
let i2 = (v(s2) - v(p2))/50
wrdata stab1.dat v1 i1 v2 i2
alter V1 acmag = 0
alter V2 acmag = 1
ac dec 20 10e6 10e9
let v1 = v(p1)
let i1 = (v(s1) - v(p1))/50
let v2 = v(p2)
let i2 = (v(s2) - v(p2))/50
wrdata stab2.dat v1 i1 v2 i2
.endc
.end
