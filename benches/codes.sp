* ducvga codes: gain of all eight codes at 900 MHz and 1.9 GHz in one run
.include $ROOT/build/netlist/ducvga.spice
.include $ROOT/benches/fixture.inc

.param code=7
Vdd vdd 0 {vdd}
Vport src 0 dc 0 ac 1
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd 0 ducvga
xload rf_out mix 0 mixer_load
xcode code2 code1 code0 0 code_drive code={code} level={vdd}

.include $ROOT/benches/margins.inc

* Each code gets its own operating point; reset keeps the run's mismatch sample.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 11 0.9e9 1.9e9
  let vin = v(rf_in)
  let vmix = v(mix)
  wrdata codes_{$step}.dat vin vmix
  destroy all
end
.endc
.end
