* OPERATING MARGINS
* VDS - VDSsat of the LNA NMOS, M1 and M2 at the bench's operating point, in mV.
.control
set num_threads=1
op
* The extracted core renumbers its devices, so the LNA NMOS margin is its drain node against the
* VDSsat of its bias replica, which has the same gate voltage, length and current density.
let margin_lna_n_mv = 1000*(v(xdut.xlna.xcore.drain) - @n.xdut.xlna.xmnr.nsg13_lv_nmos[vdss])
let margin_m1_mv = 1000*(@n.xdut.xvga.xm1.nsg13_lv_nmos[vds] - @n.xdut.xvga.xm1.nsg13_lv_nmos[vdss])
let margin_m2_mv = 1000*(@n.xdut.xvga.xm2.nsg13_lv_nmos[vds] - @n.xdut.xvga.xm2.nsg13_lv_nmos[vdss])
let margin_vga_mv = (margin_m1_mv + margin_m2_mv - abs(margin_m1_mv - margin_m2_mv))/2
let margin_min_mv = (margin_lna_n_mv + margin_vga_mv - abs(margin_lna_n_mv - margin_vga_mv))/2
echo "margin_lna_n_mv = $&margin_lna_n_mv"
echo "margin_m1_mv = $&margin_m1_mv"
echo "margin_m2_mv = $&margin_m2_mv"
echo "margin_min_mv = $&margin_min_mv"

* vcas that would balance M1 and M2, taking x to follow vcas one to one
let vcas_v = v(xdut.vcas)
let vcas_balanced_v = vcas_v + (margin_m2_mv - margin_m1_mv)/2000
echo "vcas_v = $&vcas_v"
echo "vcas_balanced_v = $&vcas_balanced_v"
.endc
