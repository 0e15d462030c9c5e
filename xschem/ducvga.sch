v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DUCVGA} -400 -400 0 0 0.4 0.4 {}
T {Receive chain: RF input pad, LNA, current-steering VGA, gain-step ladder, reference and the
3-to-8 gain-code decoder. The top level holds no devices of its own.} -400 -360 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 950 0 0 0.3 0.3 {}
T {The RF nets carry their estimated routing inside lna and vga_core. The bias nets between blocks
(ilna, iaux, ivga, ilad, vcas) are static and decoupled inside their blocks, and the code and select
nets are static logic, so no wire load is added at this level. vsteer moves at a code change, slewed
through 25 kohm into 4.6 pF, and its routing estimate is carried in the ladder.} -400 990 0 0 0.2 0.2 {}
C {rf_pad.sym} -500 0 0 0 {name=xpad}
C {lab_pin.sym} -560 -20 0 0 {name=l30 lab=rf_in}
C {lab_pin.sym} -560 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -560 20 0 0 {name=l32 lab=vss}
C {lna.sym} -200 0 0 0 {name=xlna}
C {lab_pin.sym} -260 -40 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} -140 -40 0 0 {name=l2 lab=lna_out}
C {lab_pin.sym} -260 -20 0 0 {name=l3 lab=ilna}
C {lab_pin.sym} -260 0 0 0 {name=l4 lab=iaux}
C {lab_pin.sym} -260 20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -260 40 0 0 {name=l6 lab=vss}
C {vga_core.sym} 200 0 0 0 {name=xvga}
C {lab_pin.sym} 140 -50 0 0 {name=l7 lab=lna_out}
C {lab_pin.sym} 140 -30 0 0 {name=l8 lab=ivga}
C {lab_pin.sym} 140 -10 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 140 10 0 0 {name=l10 lab=vsteer}
C {lab_pin.sym} 260 -50 0 0 {name=l11 lab=rf_out}
C {lab_pin.sym} 140 30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 140 50 0 0 {name=l13 lab=vss}
C {steer_ladder.sym} 200 300 0 0 {name=xlad}
C {lab_pin.sym} 140 270 0 0 {name=l14 lab=ilad}
C {lab_pin.sym} 140 290 0 0 {name=l15 lab=sel[7:0]}
C {lab_pin.sym} 260 270 0 0 {name=l16 lab=vcas}
C {lab_pin.sym} 260 290 0 0 {name=l17 lab=vsteer}
C {lab_pin.sym} 140 310 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 140 330 0 0 {name=l19 lab=vss}
C {cgm_ref.sym} -200 300 0 0 {name=xref}
C {lab_pin.sym} -140 270 0 0 {name=l20 lab=ilna}
C {lab_pin.sym} -140 290 0 0 {name=l21 lab=iaux}
C {lab_pin.sym} -140 310 0 0 {name=l22 lab=ivga}
C {lab_pin.sym} -140 330 0 0 {name=l23 lab=ilad}
C {lab_pin.sym} -260 270 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -260 290 0 0 {name=l25 lab=vss}
C {code_decoder.sym} 200 600 0 0 {name=xdec}
C {lab_pin.sym} 120 600 0 0 {name=l26 lab=code[2:0]}
C {lab_pin.sym} 280 600 0 0 {name=l27 lab=sel[7:0]}
C {lab_pin.sym} 200 530 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 200 670 0 0 {name=l29 lab=vss}
C {iopin.sym} -400 800 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -400 820 0 0 {name=p2 lab=rf_out}
C {iopin.sym} -400 840 0 0 {name=p3 lab=code[2:0]}
C {iopin.sym} -400 860 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 880 0 0 {name=p5 lab=vss}
