* ducvga model: the VGA alone two-tone per code, 900 and 950 MHz, at the chain's levels at its input
.include corner.spice
.include source.spice
.include $ROOT/benches/fixture.inc

* vga_high and vga_low are the source EMF per tone that puts the chain's lna_out swing at the
* VGA input for -35 and -45 dBm at the port.
Vdd vdd 0 {vdd}

.subckt vga_tones in mix vdd vss tone=1m code=7
Vt1 t1 vss dc 0 sin(0 {tone} 900e6 0 0 0)
Vt2 src t1 dc 0 sin(0 {tone} 950e6 0 0 0)
Rs src in {rsrc}
Cs src in {csrc}
xvga in out vdd vss vga_block code={code}
xload out mix vss mixer_load
.ends

xh7 inh7 mixh7 vdd 0 vga_tones tone={vga_high} code=7
xl7 inl7 mixl7 vdd 0 vga_tones tone={vga_low} code=7
xh6 inh6 mixh6 vdd 0 vga_tones tone={vga_high} code=6
xl6 inl6 mixl6 vdd 0 vga_tones tone={vga_low} code=6
xh5 inh5 mixh5 vdd 0 vga_tones tone={vga_high} code=5
xl5 inl5 mixl5 vdd 0 vga_tones tone={vga_low} code=5
xh4 inh4 mixh4 vdd 0 vga_tones tone={vga_high} code=4
xl4 inl4 mixl4 vdd 0 vga_tones tone={vga_low} code=4
xh3 inh3 mixh3 vdd 0 vga_tones tone={vga_high} code=3
xl3 inl3 mixl3 vdd 0 vga_tones tone={vga_low} code=3
xh2 inh2 mixh2 vdd 0 vga_tones tone={vga_high} code=2
xl2 inl2 mixl2 vdd 0 vga_tones tone={vga_low} code=2
xh1 inh1 mixh1 vdd 0 vga_tones tone={vga_high} code=1
xl1 inl1 mixl1 vdd 0 vga_tones tone={vga_low} code=1
xh0 inh0 mixh0 vdd 0 vga_tones tone={vga_high} code=0
xl0 inl0 mixl0 vdd 0 vga_tones tone={vga_low} code=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save inh0 mixh0 inl0 mixl0 inh1 mixh1 inl1 mixl1 inh2 mixh2 inl2 mixl2 inh3 mixh3 inl3 mixl3 inh4 mixh4 inl4 mixl4 inh5 mixh5 inl5 mixl5 inh6 mixh6 inl6 mixl6 inh7 mixh7 inl7 mixl7
tran 10p 60n 19n 10p
foreach step 0 1 2 3 4 5 6 7
  let vin = v(inh{$step})
  let vmix = v(mixh{$step})
  wrdata vga_tones_high_{$step}.dat vin vmix
  let vin = v(inl{$step})
  let vmix = v(mixl{$step})
  wrdata vga_tones_low_{$step}.dat vin vmix
end
.endc
.end
