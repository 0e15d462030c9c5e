* ducvga lna_ip3: LNA two-tone IIP3 with the aux biased and with its gate grounded, at two levels
.include $ROOT/build/netlist/lna.spice
.include $ROOT/benches/fixture.inc

* Two equal tones at 900 and 950 MHz: -35 dBm available each is 11.25 mV of EMF, -45 dBm is 3.557 mV.
.param tone_hi=11.247m tone_lo=3.5566m
Vdd vdd 0 {vdd}

* AUX BIASED
.subckt lna_aux_on src out vdd vss tone=1m
xref ilna iaux ivga ilad vdd vss cgm_ref
xloads ivga ilad vss reference_loads
Vt1 t1 vss dc 0 sin(0 {tone} 900e6 0 0 0)
Vt2 src t1 dc 0 sin(0 {tone} 950e6 0 0 0)
Rp src in 50
xlna in out ilna iaux vdd vss lna
XCl out vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
.ends

* AUX GATE GROUNDED
* The aux bias pin is tied to vss, so the aux gate sits at 0 V through its bias resistor.
.subckt lna_aux_off src out vdd vss tone=1m
xref ilna iaux ivga ilad vdd vss cgm_ref
xloads ivga ilad vss reference_loads
XMaux iaux iaux vss vss sg13_lv_nmos w=50u l=0.13u ng=50 m=1
Vt1 t1 vss dc 0 sin(0 {tone} 900e6 0 0 0)
Vt2 src t1 dc 0 sin(0 {tone} 950e6 0 0 0)
Rp src in 50
xlna in out ilna vss vdd vss lna
XCl out vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
.ends

xonhi src_on_hi out_on_hi vdd 0 lna_aux_on tone={tone_hi}
xonlo src_on_lo out_on_lo vdd 0 lna_aux_on tone={tone_lo}
xoffhi src_off_hi out_off_hi vdd 0 lna_aux_off tone={tone_hi}
xofflo src_off_lo out_off_lo vdd 0 lna_aux_off tone={tone_lo}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 100n 0 10p
let vsrc = v(src_on_hi)
let vout = v(out_on_hi)
wrdata ip3_on_hi.dat vsrc vout
let vsrc = v(src_on_lo)
let vout = v(out_on_lo)
wrdata ip3_on_lo.dat vsrc vout
let vsrc = v(src_off_hi)
let vout = v(out_off_hi)
wrdata ip3_off_hi.dat vsrc vout
let vsrc = v(src_off_lo)
let vout = v(out_off_lo)
wrdata ip3_off_lo.dat vsrc vout
.endc
.end
