* ducvga startup: reference start-up from a supply ramp, all nodes at zero

* SUPPLY AND REFERENCE
Vdd vdd 0 pwl(0 0 100u {vdd})
xdut ilna iaux ivga ilad vdd 0 cgm_ref

* REPLICA LOADS
* The users' own replica diodes, so that each output sits where its block will hold it.
Vilna ilna dlna 0
XMlna dlna dlna 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Viaux iaux daux 0
XMaux daux daux 0 0 sg13_lv_nmos w=50u l=0.13u ng=50 m=1
Vivga ivga dvga 0
XMvga dvga dvga svga 0 sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1
XRvga svga 0 0 rppd w=1e-6 l=2.515e-6 m=1 b=0
Vilad ilad dlad 0
XMlad dlad dlad 0 0 sg13_lv_nmos w=8u l=2u ng=4 m=1

* The core branch (M2) and the loop follower (M14) are read too, since either could stay off
* while the other still feeds every output.
.save all @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xm14.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 0.2u 200u uic
meas tran ilna_a find i(Vilna) at=200u
meas tran iaux_a find i(Viaux) at=200u
meas tran ivga_a find i(Vivga) at=200u
meas tran ilad_a find i(Vilad) at=200u
meas tran idd_a find i(Vdd) at=200u
let last = length(time) - 1
let ilna_ua = 1e6*ilna_a
let iaux_ua = 1e6*iaux_a
let ivga_ua = 1e6*ivga_a
let ilad_ua = 1e6*ilad_a
let icore_ua = 1e6*@n.xdut.xm2.nsg13_lv_nmos[ids][last]
let iloop_ua = 1e6*@n.xdut.xm14.nsg13_lv_nmos[ids][last]
let idd_ua = -1e6*idd_a
let branches = vector(6)
let branches[0] = ilna_ua
let branches[1] = iaux_ua
let branches[2] = ivga_ua
let branches[3] = ilad_ua
let branches[4] = icore_ua
let branches[5] = iloop_ua
let iref_ua = vecmin(branches)
echo "ilna_ua = $&ilna_ua"
echo "iaux_ua = $&iaux_ua"
echo "ivga_ua = $&ivga_ua"
echo "ilad_ua = $&ilad_ua"
echo "icore_ua = $&icore_ua"
echo "iloop_ua = $&iloop_ua"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
