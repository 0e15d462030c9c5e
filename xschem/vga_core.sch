v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VGA CORE} -400 -400 0 0 0.4 0.4 {}
T {M1 is a degenerated transconductor. M2 cascodes it into RD, and M3, five times M2, steers
part of the signal current into vdd from the cascode node x, so gain falls as vsteer rises.
vb1 carries the reference current into a 1:16.75 replica of M1 with its degeneration scaled. The
reference makes that current V/R on an rppd, so the RD drop holds near 0.34 V at every corner.} -400 -360 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 500 0 0 0.3 0.3 {}
T {Estimated: Cc bottom plate 2700 um2 at 8 aF/um2 gives 20 fF on in, node x between M1, M2
and M3 about 150 um of wire (15 fF), out to the mixer about 300 um (30 fF).} -400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=Cc model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {4 pF: 20x the M1 gate capacitance,
0.4 dB divider loss} -280 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=g1}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=in}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=Rb1 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm gate bias} -280 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -30 0 0 {name=l3 lab=vb1}
C {lab_pin.sym} -300 30 0 0 {name=l4 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=134u ng=67 m=1 model=sg13_lv_nmos spiceprefix=X}
T {67 x 2u: gm/Id near 12 at 1.67 mA,
moderate inversion for headroom} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 20 330 0 0 {name=Rs1 w=26e-6 l=0.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 ohm degeneration: gm Rs near 0.2; halved
from 20 ohm for NF, the chain IIP3 holds;
26u wide for 1.9 mA hot} 40 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 300 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 20 360 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M1R l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1 replica, 4 of M1's 2u fingers: 108 uA
sets 1.66 mA with M1 at its lower VDS} -260 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 170 0 0 {name=l11 lab=vb1}
C {lab_pin.sym} -320 200 0 0 {name=l12 lab=vb1}
C {lab_pin.sym} -280 230 0 0 {name=l13 lab=srep}
C {lab_pin.sym} -280 200 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} -280 330 0 0 {name=Rs1R w=2e-6 l=1.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {173 ohm, 17 x Rs1} -260 320 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 300 0 0 {name=l15 lab=srep}
C {lab_pin.sym} -280 360 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 200 0 0 {name=Cdb model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF replica decoupling} -480 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -500 170 0 0 {name=l17 lab=vb1}
C {lab_pin.sym} -500 230 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
T {120u cascode: its low VDSsat leaves
M1 its margin at ss_cold} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=vcas}
C {lab_pin.sym} 20 30 0 0 {name=l21 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=600u ng=300 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 x M2 in the same 2u fingers: code 0
at vsteer = vcas gives 20log(1 + 5), 15.6 dB} 340 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=vsteer}
C {lab_pin.sym} 320 30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=RD w=4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {205 ohm load: 0.34 V drop at 1.66 mA.
10 % under 228 ohm, so that M2 keeps a -35 dBm
two-tone weakly nonlinear at ss_cold with Rs1 at 10 ohm} 40 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l28 lab=out}
C {sg13g2_pr/cap_cmim.sym} -300 650 0 0 {name=Cwin model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
T {20 fF} -280 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 620 0 0 {name=l29 lab=in}
C {lab_pin.sym} -300 680 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 650 0 0 {name=Cwx model=cap_cmim w=3.15e-6 l=3.15e-6 m=1 spiceprefix=X}
T {15 fF} -80 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 620 0 0 {name=l31 lab=x}
C {lab_pin.sym} -100 680 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 650 0 0 {name=Cwout model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
T {30 fF} 120 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 620 0 0 {name=l33 lab=out}
C {lab_pin.sym} 100 680 0 0 {name=l34 lab=vss}
C {iopin.sym} -400 800 0 0 {name=p1 lab=in}
C {iopin.sym} -400 820 0 0 {name=p2 lab=vb1}
C {iopin.sym} -400 840 0 0 {name=p3 lab=vcas}
C {iopin.sym} -400 860 0 0 {name=p4 lab=vsteer}
C {iopin.sym} -400 880 0 0 {name=p5 lab=out}
C {iopin.sym} -400 900 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 920 0 0 {name=p7 lab=vss}
