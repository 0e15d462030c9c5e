* ducvga model: the VGA alone per code, from the LNA's output impedance into the mixer input
.include corner.spice
.include source.spice
.include $ROOT/benches/fixture.inc

.param code=7
Vdd vdd 0 {vdd}

* The source is the LNA's Thevenin equivalent. Its resistor is noiseless, so that .noise
* refers the VGA's own noise alone to its input.
Vs src 0 dc 0 ac 1
Rs src in {rsrc} noisy=0
Cs src in {csrc}
xvga in out vdd 0 vga_block code={code}
xload out mix 0 mixer_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 61 0.7e9 2.2e9
  let vsrc = v(src)
  let vin = v(in)
  let vmix = v(mix)
  wrdata vga_ac_{$step}.dat vsrc vin vmix
  destroy all
end

alterparam code = 7
reset
noise v(mix) Vs lin 61 0.7e9 2.2e9
setplot noise1
wrdata vga_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
