* ducvga code_change: chain gain against time while the code steps, 900 MHz at -40 dBm
.include $ROOT/build/netlist/ducvga.spice
.include $ROOT/benches/fixture.inc

* Codes 7, 0, 7, 3, 4, 3, changing at 0.3, 1.4, 1.9, 3.0 and 3.6 us with 100 ps edges.
* The post takes the same sequence and times. It judges settling and excursion against each
* code's static gain from the short runs at the end, not against the end of its interval, which
* still drifts by up to 0.2 dB at ss_cold.
Vdd vdd 0 {vdd}
Vport src 0 dc 0 sin(0 6.325m 900e6 0 0 0)
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd 0 ducvga
xload rf_out mix 0 mixer_load

* CODE DRIVE
Vb2 b2 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 1400n 0 1400.1n {vdd} 1900n {vdd} 1900.1n 0 3000n 0 3000.1n {vdd} 3600n {vdd} 3600.1n 0)
Vb1 b1 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 1400n 0 1400.1n {vdd} 3000n {vdd} 3000.1n 0 3600n 0 3600.1n {vdd})
Vb0 b0 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 1400n 0 1400.1n {vdd} 3000n {vdd} 3000.1n 0 3600n 0 3600.1n {vdd})
Rb2 b2 code2 1k
Rb1 b1 code1 1k
Rb0 b0 code0 1k

* A looser relative tolerance keeps this 4.2 us run short; the gain is read to 0.5 dB.
.option reltol=1e-3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 60p 4.2u 0 60p
let vin = v(rf_in)
let vmix = v(mix)
wrdata code_change.dat vin vmix

* STATIC GAINS
* Each code visited runs 100 ns from its own operating point, with the drive held through the same
* 1 kohm and the same tone, step and tolerance. The reference must come from a transient because
* these steps read the gain 0.14 to 0.19 dB under .ac. The tone is steady after about 15 ns. Every
* vector is set again in each pass, because each tran leaves a new current plot.
foreach code 7 0 3 4
  let level = @vdd[dc]
  let bit2 = level*floor($code/4)
  let bit1 = level*(floor($code/2) - 2*floor($code/4))
  let bit0 = level*($code - 2*floor($code/2))
  alter @vb2[pwl] = [ 0 $&bit2 100n $&bit2 ]
  alter @vb1[pwl] = [ 0 $&bit1 100n $&bit1 ]
  alter @vb0[pwl] = [ 0 $&bit0 100n $&bit0 ]
  tran 60p 100n 0 60p
  let vin = v(rf_in)
  let vmix = v(mix)
  wrdata code_change_static_{$code}.dat vin vmix
end
.endc
.end
