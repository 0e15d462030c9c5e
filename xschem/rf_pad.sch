v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF INPUT PAD} -400 -400 0 0 0.4 0.4 {}
T {The kit's 80 um bond pad with one 2 kV HBM diode to each rail. The diodes also give the pad a DC
reference, so rf_in settles near mid-rail through their leakage with no resistor on the RF node. No
secondary protection or series resistor is used, because any resistance in series at the input is
added straight to the noise figure.} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/bondpad.sym} -200 -150 0 0 {name=xpad model=bondpad spiceprefix=X size=80u shape=0 padtype=0}
C {lab_pin.sym} -200 -110 0 0 {name=l1 lab=pad}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=Dvdd model=diodevdd_2kv m=1 spiceprefix=X}
T {pad to vdd, about 30 fF and 8 ohm} 40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l3 lab=pad}
C {lab_pin.sym} -30 -100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 0 100 0 0 {name=Dvss model=diodevss_2kv m=1 spiceprefix=X}
T {vss to pad, about 30 fF and 6 ohm} 40 70 0 0 0.2 0.2 {}
C {lab_pin.sym} -30 100 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 70 0 0 {name=l6 lab=pad}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=vss}
T {WIRE LOADS} -400 300 0 0 0.3 0.3 {}
T {Estimated from the layer stack in "SG13G2 Process Specification" (sections 2.16 and 2.17). The
kit's pad is an octagon 80 um across, TopMetal2 down to Metal3, 5300 um2. Metal1 over field is
37 aF/um2 at 1.04 um of oxide, which scales to 12.7 aF/um2 for Metal3 at 3.03 um: 67 fF. The
fringe of its 265 um edge adds about 13 fF and the Metal2 straps to the two diodes (600 um2 at
19 aF/um2) 11 fF. That is 91 fF, taken as 100 fF for the oxide's tolerance. The route from the pad
to Cin is carried in the LNA.} -400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=Cpad model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l8 lab=pad}
C {lab_pin.sym} 300 -70 0 0 {name=l9 lab=vss}
C {iopin.sym} -400 600 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 620 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p3 lab=vss}
