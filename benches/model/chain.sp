* ducvga model: the transistor chain per code, the LNA in place between the port and the VGA, and the LNA's output impedance
.include corner.spice
.include $ROOT/benches/fixture.inc

.param code=7
Vdd vdd 0 {vdd}

* CHAIN
Vport src 0 dc 0 ac 1
Rport src rf_in 50
xdut rf_in rf_out code2 code1 code0 vdd 0 ducvga
xload rf_out mix 0 mixer_load
xcode code2 code1 code0 0 code_drive code={code} level={vdd}

* LNA OUTPUT IMPEDANCE
* The port is terminated and 1 A of AC current is driven into the output, so v(zout) reads ohms.
Rterm rf_z 0 50
xrefz ilnaz iauxz ivgaz iladz vdd 0 cgm_ref
xloadsz ivgaz iladz 0 reference_loads
xlnaz rf_z zout ilnaz iauxz vdd 0 lna
Iz 0 zout dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 61 0.7e9 2.2e9
  let vsrc = v(src)
  let vin = v(rf_in)
  let vlna = v(xdut.lna_out)
  let vmix = v(mix)
  let zout = v(zout)
  wrdata chain_ac_{$step}.dat vsrc vin vlna vmix zout
  destroy all
end

* NOISE AT CODE 7
* The chain's own figure at mix, and the LNA's at its output with the VGA as its load.
alterparam code = 7
reset
noise v(mix) Vport lin 61 0.7e9 2.2e9
setplot noise1
wrdata chain_noise.dat inoise_spectrum onoise_spectrum
noise v(xdut.lna_out) Vport lin 61 0.7e9 2.2e9
setplot noise3
wrdata lna_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
