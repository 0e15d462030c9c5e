* MIXER INPUT EQUIVALENT
* 2 pF in series, then 1 kohm and 150 fF to vss; mix is the node behind the 2 pF.
.subckt mixer_load rf_out mix vss
XCs rf_out mix cap_cmim w=36.5e-6 l=36.5e-6 m=1
XRm mix vss vss rppd w=1e-6 l=3.598e-6 m=1 b=0
XCm mix vss cap_cmim w=10e-6 l=10e-6 m=1
.ends

* CODE DRIVE
* Static code from a 1 kohm source; bit k of the code parameter sets pin k.
.subckt code_drive code2 code1 code0 vss code=7 level=1.2
Vb2 b2 vss dc {level*floor(code/4)}
Vb1 b1 vss dc {level*(floor(code/2)-2*floor(code/4))}
Vb0 b0 vss dc {level*(code-2*floor(code/2))}
Rb2 b2 code2 1k
Rb1 b1 code1 1k
Rb0 b0 code0 1k
.ends

* REFERENCE LOADS
* Stand-ins for the VGA replica and the ladder input, where a bench runs the LNA without them.
.subckt reference_loads ivga ilad vss
XMvga ivga ivga vrep vss sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1
XRvga vrep vss vss rppd w=1e-6 l=2.515e-6 m=1 b=0
XMlad ilad ilad vss vss sg13_lv_nmos w=8u l=2u ng=4 m=1
.ends

* LNA BIAS LOADS
* Stand-ins for the LNA's bias replicas, where a bench runs the VGA without the LNA.
.subckt lna_bias_loads ilna iaux vss
XMlna ilna ilna vss vss sg13_lv_nmos w=2.08u l=0.13u ng=1 m=1
XMaux iaux iaux vss vss sg13_lv_nmos w=120u l=0.13u ng=40 m=1
.ends

* VGA BLOCK
* The VGA with its ladder, decoder and its own reference, at a static code.
.subckt vga_block in out vdd vss code=7
xref ilna iaux ivga ilad vdd vss cgm_ref
xbias ilna iaux vss lna_bias_loads
xvga in ivga vcas vsteer out vdd vss vga_core
xlad ilad sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vcas vsteer vdd vss steer_ladder
xdec code2 code1 code0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss code_decoder
xcode code2 code1 code0 vss code_drive code={code} level={vdd}
.ends

* VGA TWO-TONE
* Two equal tones at 900 and 950 MHz from the LNA's Thevenin equivalent, whose rsrc and csrc
* the deck's source.spice gives, into the VGA block and the mixer input.
.subckt vga_tones in mix vdd vss tone=1m code=7
Vt1 t1 vss dc 0 sin(0 {tone} 900e6 0 0 0)
Vt2 src t1 dc 0 sin(0 {tone} 950e6 0 0 0)
Rs src in {rsrc}
Cs src in {csrc}
xvga in out vdd vss vga_block code={code}
xload out mix vss mixer_load
.ends
