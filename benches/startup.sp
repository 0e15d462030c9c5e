* ducvga startup: reference start-up from a supply ramp, all nodes at zero

* SUPPLY AND REFERENCE
Vdd vdd 0 pwl(0 0 100u {vdd})
xdut ilna iaux ivga ilad vdd 0 cgm_ref

* REPLICA LOADS
* Each diode sits inside its user's output-voltage range at the nominal current.
Vilna ilna dlna 0
XMlna dlna dlna 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Viaux iaux daux 0
XMaux daux daux 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Vivga ivga dvga 0
XMvga dvga dvga 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Vilad ilad dlad 0
XMlad dlad dlad 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
set num_threads=1
tran 0.2u 200u uic
meas tran ilna_a find i(Vilna) at=200u
meas tran iaux_a find i(Viaux) at=200u
meas tran ivga_a find i(Vivga) at=200u
meas tran ilad_a find i(Vilad) at=200u
meas tran idd_a find i(Vdd) at=200u
let iref_ua = 1e6*ilna_a
let iaux_ua = 1e6*iaux_a
let ivga_ua = 1e6*ivga_a
let ilad_ua = 1e6*ilad_a
let iddq_ua = -1e6*(idd_a + ilna_a + iaux_a + ivga_a + ilad_a)
echo "iref_ua = $&iref_ua"
echo "iaux_ua = $&iaux_ua"
echo "ivga_ua = $&ivga_ua"
echo "ilad_ua = $&ilad_ua"
echo "iddq_ua = $&iddq_ua"
.endc
.end
