* ducvga ac: gain and S11 at code 7, both bands
.include $ROOT/build/netlist/ducvga.spice
.include $ROOT/benches/fixture.inc

Vdd vdd 0 {vdd}
Vport src 0 dc 0 ac 1
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd 0 ducvga
xload rf_out mix 0 mixer_load
xcode code2 code1 code0 0 code_drive code=7 level={vdd}

.include $ROOT/benches/margins.inc

.control
set wr_vecnames
set wr_singlescale
ac lin 301 0.7e9 2.2e9
let vsrc = v(src)
let vin = v(rf_in)
let vlna = v(xdut.lna_out)
let vmix = v(mix)
wrdata ac.dat vsrc vin vlna vmix

* LNA AT THE BAND EDGES
* Each single-point run makes a new plot, so the 729 MHz gain is carried over in a variable.
ac lin 1 729e6 729e6
let lna_gain_729_db = db(v(xdut.lna_out)/v(rf_in))
set lna_gain_729 = "$&lna_gain_729_db"
ac lin 1 2170e6 2170e6
let lna_gain_2170_db = db(v(xdut.lna_out)/v(rf_in))
let lna_droop_db = $lna_gain_729 - lna_gain_2170_db
let lna_branch_ma = 1000*(@n.xdut.xlna.xcore.xmn.nsg13_lv_nmos[ids] + @n.xdut.xlna.xcore.xma.nsg13_lv_nmos[ids])
echo "lna_gain_729_db = $lna_gain_729"
echo "lna_gain_2170_db = $&lna_gain_2170_db"
echo "lna_droop_db = $&lna_droop_db"
echo "lna_branch_ma = $&lna_branch_ma"
.endc
.end
