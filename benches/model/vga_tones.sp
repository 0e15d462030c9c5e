* ducvga model: the VGA alone two-tone at code 7, 900 and 950 MHz, at the chain's levels at its input
.include corner.spice
.include source.spice
.include $ROOT/benches/fixture.inc

* vga_high and vga_low are the source EMF per tone that puts the chain's lna_out swing at the
* VGA input for -35 and -45 dBm at the port.
* The record runs to 140 ns: the tones' even-order rectification moves M1's gate bias, which settles
* through Cc and Rb1 (about 70 ns) and leaks into the bins beside the IM3 products. At ff_cold with
* Rs1 at 10 ohm the low-level product stood 18 dB over that leakage in a 20-60 ns window, short of the
* 20 dB the fit needs, and 28 dB over it in the 100-140 ns window.
Vdd vdd 0 {vdd}

xh7 inh7 mixh7 vdd 0 vga_tones tone={vga_high} code=7
xl7 inl7 mixl7 vdd 0 vga_tones tone={vga_low} code=7

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save inh7 mixh7 inl7 mixl7
tran 10p 140n 99n 10p
let vin = v(inh7)
let vmix = v(mixh7)
wrdata vga_tones_high_7.dat vin vmix
let vin = v(inl7)
let vmix = v(mixl7)
wrdata vga_tones_low_7.dat vin vmix
.endc
.end
