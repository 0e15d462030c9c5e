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

* One sweep per band with its edges as points, 3 MHz and 5 MHz apart. A single grid that holds
* 729, 960, 1805 and 2170 MHz would need 1 MHz steps.
.control
set wr_vecnames
set wr_singlescale
ac lin 78 729e6 960e6
let vsrc = v(src)
let vin = v(rf_in)
let vlna = v(xdut.lna_out)
let vmix = v(mix)
wrdata ac_low.dat vsrc vin vlna vmix

ac lin 74 1805e6 2170e6
let vsrc = v(src)
let vin = v(rf_in)
let vlna = v(xdut.lna_out)
let vmix = v(mix)
wrdata ac_high.dat vsrc vin vlna vmix
.endc
.end
