* ducvga model: the Verilog-A chain per code, its noise, and its two-tone at code 7
.include model.spice

* The low level's IM3 is tens of microvolts, under the default vntol of 1 uV.
.option reltol=1e-6 vntol=1e-12 abstol=1e-15

* -35 dBm available from 50 ohm is 11.25 mV of EMF per tone, -45 dBm is 3.557 mV.
.param high=11.247m low=3.5566m

* AC AND NOISE
* The LNA block drives its output ideally, so all eight VGA blocks hang on one lna_out.
Vport src 0 dc 0 ac 1
Rport src in 50
Nlna in lo lna_fit
Nvga0 lo out0 vga_fit code=0
Nvga1 lo out1 vga_fit code=1
Nvga2 lo out2 vga_fit code=2
Nvga3 lo out3 vga_fit code=3
Nvga4 lo out4 vga_fit code=4
Nvga5 lo out5 vga_fit code=5
Nvga6 lo out6 vga_fit code=6
Nvga7 lo out7 vga_fit code=7

* TWO TONES
Vh1 h1 0 dc 0 sin(0 {high} 900e6 0 0 0)
Vh2 srch h1 dc 0 sin(0 {high} 950e6 0 0 0)
Rph srch inh 50
Nlnah inh loh lna_fit
Nvgah loh outh vga_fit code=7
Vl1 l1 0 dc 0 sin(0 {low} 900e6 0 0 0)
Vl2 srcl l1 dc 0 sin(0 {low} 950e6 0 0 0)
Rpl srcl inl 50
Nlnal inl lol lna_fit
Nvgal lol outl vga_fit code=7

.control
pre_osdi $OSDI
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 61 0.7e9 2.2e9
let vin = v(in)
foreach step 0 1 2 3 4 5 6 7
  let vout = v(out{$step})
  wrdata model_ac_{$step}.dat vin vout
end
noise v(out7) Vport lin 61 0.7e9 2.2e9
setplot noise1
wrdata model_noise.dat inoise_spectrum onoise_spectrum
tran 2p 100n 59n 2p
let vsrc = v(srch)
let vout = v(outh)
wrdata model_tones_high.dat vsrc vout
let vsrc = v(srcl)
let vout = v(outl)
wrdata model_tones_low.dat vsrc vout
.endc
.end
