* ducvga lna_ip3: LNA two-tone IIP3 with the aux biased and with its gate grounded
.include $ROOT/build/netlist/lna.spice
.include $ROOT/benches/fixture.inc

* Two equal tones at 900 and 950 MHz, -25 dBm available each (35.6 mV of EMF).
.param tone=35.57m
Vdd vdd 0 {vdd}

* AUX BIASED
xrefa ilnaa iauxa ivgaa ilada vdd 0 cgm_ref
xloadsa ivgaa ilada 0 reference_loads
Vt1a t1a 0 dc 0 sin(0 {tone} 900e6 0 0 0)
Vt2a srca t1a dc 0 sin(0 {tone} 950e6 0 0 0)
Rpa srca ina 50
xlnaa ina outa ilnaa iauxa vdd 0 lna
XCla outa 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1

* AUX GATE GROUNDED
* The aux bias pin is tied to vss, so the aux gate sits at 0 V through its bias resistor.
xrefb ilnab iauxb ivgab iladb vdd 0 cgm_ref
xloadsb ivgab iladb 0 reference_loads
XMauxb iauxb iauxb 0 0 sg13_lv_nmos w=50u l=0.13u ng=50 m=1
Vt1b t1b 0 dc 0 sin(0 {tone} 900e6 0 0 0)
Vt2b srcb t1b dc 0 sin(0 {tone} 950e6 0 0 0)
Rpb srcb inb 50
xlnab inb outb ilnab 0 vdd 0 lna
XClb outb 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 100n 0 10p
let vsrc = v(srca)
let vout = v(outa)
wrdata ip3_on.dat vsrc vout
let vsrc = v(srcb)
let vout = v(outb)
wrdata ip3_off.dat vsrc vout
.endc
.end
