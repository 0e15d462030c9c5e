* ducvga function: chain transient gain at 900 MHz, -40 dBm, code 7
.include $ROOT/build/netlist/ducvga.spice
.include $ROOT/benches/fixture.inc

* -40 dBm available from 50 ohm is 6.32 mV of EMF
Vdd vdd 0 {vdd}
Vport src 0 dc 0 sin(0 6.325m 900e6 0 0 0)
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd 0 ducvga
xload rf_out mix 0 mixer_load
xcode code2 code1 code0 0 code_drive code=7 level={vdd}

.include $ROOT/benches/margins.inc

.control
set wr_vecnames
set wr_singlescale
tran 10p 60n 0 10p
let vin = v(rf_in)
let vmix = v(mix)
wrdata function.dat vin vmix
.endc
.end
