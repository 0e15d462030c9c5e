* ducvga power: supply power at code 7 from a transient
.include $ROOT/build/netlist/ducvga.spice
.include $ROOT/benches/fixture.inc

Vdd vdd 0 {vdd}
Vport src 0 dc 0
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd 0 ducvga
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
.endc
.end
