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
.endc
.end
