* ducvga power: supply power at code 7 from a transient
.include $ROOT/build/netlist/ducvga.spice
.include $ROOT/benches/fixture.inc

* METERED CHAIN
* The chain's blocks as the top level wires them, each fed through its own 0 V ammeter from vdd.
.subckt ducvga_metered rf_in rf_out code[2] code[1] code[0] vdd_lna vdd_vga vdd_lad vdd_ref vdd_dec vss
xlna rf_in lna_out ilna iaux vdd_lna vss lna
xvga lna_out ivga vcas vsteer rf_out vdd_vga vss vga_core
xlad ilad sel[7] sel[6] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0] vcas vsteer vdd_lad vss steer_ladder
xref ilna iaux ivga ilad vdd_ref vss cgm_ref
xdec code[2] code[1] code[0] sel[7] sel[6] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0] vdd_dec vss code_decoder
.ends

Vdd vdd 0 {vdd}
Vlna vdd vdd_lna 0
Vvga vdd vdd_vga 0
Vlad vdd vdd_lad 0
Vref vdd vdd_ref 0
Vdec vdd vdd_dec 0
Vport src 0 dc 0
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd_lna vdd_vga vdd_lad vdd_ref vdd_dec 0 ducvga_metered
xload rf_out mix 0 mixer_load
xcode code2 code1 code0 0 code_drive code=7 level={vdd}

.include $ROOT/benches/margins.inc

* Idle current is taken from a transient, not from the operating point.
.control
tran 20p 60n 0 50p
meas tran idd_a avg i(Vdd) from=40n to=60n
meas tran vdd_v avg v(vdd) from=40n to=60n
let total_mw = -1000*idd_a*vdd_v
echo "total_mw = $&total_mw"
meas tran lna_a avg i(Vlna) from=40n to=60n
meas tran vga_a avg i(Vvga) from=40n to=60n
meas tran lad_a avg i(Vlad) from=40n to=60n
meas tran ref_a avg i(Vref) from=40n to=60n
meas tran dec_a avg i(Vdec) from=40n to=60n
let lna_ma = 1000*lna_a
let vga_ma = 1000*vga_a
let ladder_ma = 1000*lad_a
let reference_ma = 1000*ref_a
let decoder_ua = 1e6*dec_a
echo "lna_ma = $&lna_ma"
echo "vga_ma = $&vga_ma"
echo "ladder_ma = $&ladder_ma"
echo "reference_ma = $&reference_ma"
echo "decoder_ua = $&decoder_ua"

* BRANCHES
* The ladder's divider current uses RT2's typical value, so it holds at tt only.
op
let vga_core_ma = 1000*(@n.xdut.xvga.xm2.nsg13_lv_nmos[ids] + @n.xdut.xvga.xm3.nsg13_lv_nmos[ids])
let vga_replica_ma = 1000*@n.xdut.xvga.xm1r.nsg13_lv_nmos[ids]
let vcas_pass_ma = 1000*@n.xdut.xlad.xmp.nsg13_lv_pmos[ids]
let vcas_divider_ma = 1000*v(xdut.xlad.vt)/51.5k
let ladder_input_ma = 1000*@n.xdut.xlad.xmld.nsg13_lv_nmos[ids]
let vga_ladder_ma = vga_core_ma + vga_replica_ma + vcas_pass_ma + vcas_divider_ma + ladder_input_ma
echo "vga_core_ma = $&vga_core_ma"
echo "vga_replica_ma = $&vga_replica_ma"
echo "vcas_pass_ma = $&vcas_pass_ma"
echo "vcas_divider_ma = $&vcas_divider_ma"
echo "ladder_input_ma = $&ladder_input_ma"
echo "vga_ladder_ma = $&vga_ladder_ma"
* The LNA's two replicas, fed from the reference and counted in its supply current.
let lna_replica_ma = 1000*@n.xdut.xlna.xmnr.nsg13_lv_nmos[ids]
let aux_replica_ma = 1000*@n.xdut.xlna.xmar.nsg13_lv_nmos[ids]
echo "lna_replica_ma = $&lna_replica_ma"
echo "aux_replica_ma = $&aux_replica_ma"
.endc
.end
