* ducvga noise: noise figure at code 7 from .noise, both bands
.include $ROOT/build/netlist/ducvga.spice
.include $ROOT/benches/fixture.inc

Vdd vdd 0 {vdd}
Vport src 0 dc 0 ac 1
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd 0 ducvga
xload rf_out mix 0 mixer_load
xcode code2 code1 code0 0 code_drive code=7 level={vdd}

.include $ROOT/benches/margins.inc

* The default solver is kept: KLU gives wrong .noise results.
* One sweep per band with its edges as points, as in the ac bench. Each sweep leaves its
* integrated plot current, so its spectra are taken from the plot by name.
.control
set wr_vecnames
set wr_singlescale
noise v(mix) Vport lin 78 729e6 960e6
setplot noise1
wrdata noise_low.dat inoise_spectrum onoise_spectrum

noise v(mix) Vport lin 74 1805e6 2170e6
setplot noise3
wrdata noise_high.dat inoise_spectrum onoise_spectrum
.endc
.end
