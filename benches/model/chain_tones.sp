* ducvga model: the transistor chain two-tone at code 7, 900 and 950 MHz, at -35 and -45 dBm per tone
.include corner.spice
.include $ROOT/benches/fixture.inc

* -35 dBm available from 50 ohm is 11.25 mV of EMF per tone, -45 dBm is 3.557 mV.
.param high=11.247m low=3.5566m
Vdd vdd 0 {vdd}

* HIGH LEVEL
Vh1 h1 0 dc 0 sin(0 {high} 900e6 0 0 0)
Vh2 srch h1 dc 0 sin(0 {high} 950e6 0 0 0)
Rph srch inh 50
xduth inh outh codeh2 codeh1 codeh0 vdd 0 ducvga
xloadh outh mixh 0 mixer_load
xcodeh codeh2 codeh1 codeh0 0 code_drive code=7 level={vdd}

* LOW LEVEL
Vl1 l1 0 dc 0 sin(0 {low} 900e6 0 0 0)
Vl2 srcl l1 dc 0 sin(0 {low} 950e6 0 0 0)
Rpl srcl inl 50
xdutl inl outl codel2 codel1 codel0 vdd 0 ducvga
xloadl outl mixl 0 mixer_load
xcodel codel2 codel1 codel0 0 code_drive code=7 level={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save srch inh xduth.lna_out mixh srcl inl xdutl.lna_out mixl
tran 10p 60n 19n 10p
let vsrc = v(srch)
let vin = v(inh)
let vlna = v(xduth.lna_out)
let vmix = v(mixh)
wrdata chain_tones_high.dat vsrc vin vlna vmix
let vsrc = v(srcl)
let vin = v(inl)
let vlna = v(xdutl.lna_out)
let vmix = v(mixl)
wrdata chain_tones_low.dat vsrc vin vlna vmix
.endc
.end
