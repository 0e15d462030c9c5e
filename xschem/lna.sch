v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA} -400 -400 0 0 0.4 0.4 {}
T {The PMOS biases itself through RF, so out sits one VSG below vdd. The NMOS gate is
AC coupled and biased from a replica fed by the reference, so the branch current
follows ilna: 292 uA at tt sets 3.98 mA. The aux gate is biased from a 10:1 replica in weak
inversion. Stability comes from RISO inside the core, so no node carries a damper.} -400 -360 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 500 0 0 0.3 0.3 {}
T {Estimated, kit MIM standing in for wire and plate capacitance to the substrate. Bottom
plates to the substrate at about 8 aF/um2 (Metal5 over field): Cin 10600 um2 gives 85 fF
on rf_in and about 20 fF more from the fringe of its 412 um edge, Cn and Ca 2700 um2 give 20 fF each on gn and ga, Crl 6700 um2 gives 50 fF on nrl.
Routing at about 0.1 fF/um: 300 um to the pad on rf_in, 100 um on g, 150 um on out.
Each is a route or plate outside lna_core, between the core and the capacitors, RL and the pad, so the
core's extraction, which covers only its own wiring, leaves all of them in place.} -400 540 0 0 0.2 0.2 {}
C {lna_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -60 -40 0 0 {name=l1 lab=gate_p}
C {lab_pin.sym} -60 -20 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=gate_a}
T {GATE RESISTANCE} 700 -640 0 0 0.3 0.3 {}
T {Extraction is capacitance only, so the drawn gate resistance of each device is placed here as its
estimate, at the core's gate pins. RGP also sits in series with RF, which in the drawing meets the
PMOS gate strap at its end; at a few ohms against 455 ohm that is negligible.
Terms at 27 C (make gate-resistance reads them from layout/lna_core.tcl), with salicided poly 7.0 ohm/sq,
15 ohm a poly contact, 9 ohm a Via1, Metal1 0.110 and Metal2 0.088 ohm/sq ("SG13G2 Process Specification",
sections 2.7, 2.13 and 2.14); tc1 fits the 85 C total:
MN 1.93 ohm: finger poly 0.96, contacts 0.27, vias 0.16, Metal1 + Metal2 strap fed at its middle 0.46, feed 0.08.
MP 1.59 ohm: finger poly 0.56, contacts 0.19, vias 0.11, strap 0.65, feed 0.08.
MA 17.6 ohm: finger poly 13.46, contacts 3.75, Metal1 strap fed at one end 0.36.} 700 -600 0 0 0.2 0.2 {}
C {devices/res.sym} 700 -200 0 0 {name=RGP value="1.59 tc1=2.7e-3" m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l45 lab=g}
C {lab_pin.sym} 700 -170 0 0 {name=l46 lab=gate_p}
C {devices/res.sym} 850 -200 0 0 {name=RGN value="1.93 tc1=2.5e-3" m=1}
C {lab_pin.sym} 850 -230 0 0 {name=l47 lab=gn}
C {lab_pin.sym} 850 -170 0 0 {name=l48 lab=gate_n}
C {devices/res.sym} 1000 -200 0 0 {name=RGA value="17.6 tc1=2.5e-3" m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l49 lab=ga}
C {lab_pin.sym} 1000 -170 0 0 {name=l50 lab=gate_a}
C {lab_pin.sym} 60 -40 0 0 {name=l4 lab=out}
C {lab_pin.sym} -60 20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -60 40 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=Cin model=cap_cmim w=103e-6 l=103e-6 m=1 spiceprefix=X}
T {16 pF: 14 ohm at 729 MHz. Cut from 24 pF,
whose bottom plate on rf_in cost NF at 2.17 GHz} -280 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -230 0 0 {name=l7 lab=g}
C {lab_pin.sym} -300 -170 0 0 {name=l8 lab=rf_in}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=Cn model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
T {6 pF: NMOS gate coupling,
10x its gate capacitance} -80 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -230 0 0 {name=l9 lab=g}
C {lab_pin.sym} -100 -170 0 0 {name=l10 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=Ca model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
T {6 pF: aux gate coupling} 120 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -230 0 0 {name=l11 lab=g}
C {lab_pin.sym} 100 -170 0 0 {name=l12 lab=ga}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=Rbn w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm gate bias: noise and
loading negligible behind Cn} -280 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 170 0 0 {name=l13 lab=ilna}
C {lab_pin.sym} -300 230 0 0 {name=l14 lab=gn}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=Rba w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm aux gate bias} -80 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 170 0 0 {name=l15 lab=iaux}
C {lab_pin.sym} -100 230 0 0 {name=l16 lab=ga}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 350 0 0 {name=MNR l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {main NMOS replica, 4 of MN's 3u fingers (1:14):
its area holds the LNA current to 3.4 % sigma;
292 uA sets 3.98 mA at MN's drain voltage} -260 360 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 320 0 0 {name=l17 lab=ilna}
C {lab_pin.sym} -320 350 0 0 {name=l18 lab=ilna}
C {lab_pin.sym} -280 380 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -280 350 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MAR l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {aux replica, 10x the aux in 3u fingers:
20 uA sets about 3 uA in weak inversion} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 320 0 0 {name=l21 lab=iaux}
C {lab_pin.sym} -20 350 0 0 {name=l22 lab=iaux}
C {lab_pin.sym} 20 380 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 350 0 0 {name=Cdn model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF: replica decoupling} 320 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 320 0 0 {name=l25 lab=ilna}
C {lab_pin.sym} 300 380 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 350 0 0 {name=Cda model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 320 0 0 {name=l27 lab=iaux}
C {lab_pin.sym} 450 380 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -50 0 0 {name=RL w=2e-6 l=9.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.3 kohm drawn load: trims the LNA gain
at 900 MHz under 18 dB at the cold corners} 320 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -80 0 0 {name=l29 lab=out}
C {lab_pin.sym} 300 -20 0 0 {name=l30 lab=nrl}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=Crl model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {10 pF AC ground for RL} 320 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 70 0 0 {name=l31 lab=nrl}
C {lab_pin.sym} 300 130 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 650 0 0 {name=Cwin model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
T {105 fF plate + 30 fF route} -280 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 620 0 0 {name=l33 lab=rf_in}
C {lab_pin.sym} -300 680 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 650 0 0 {name=Cwg model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {10 fF} -80 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 620 0 0 {name=l35 lab=g}
C {lab_pin.sym} -100 680 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 650 0 0 {name=Cwgn model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
T {20 fF} 120 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 620 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 100 680 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 650 0 0 {name=Cwga model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
T {20 fF} 270 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 620 0 0 {name=l39 lab=ga}
C {lab_pin.sym} 250 680 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 650 0 0 {name=Cwout model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
T {15 fF} 420 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 620 0 0 {name=l41 lab=out}
C {lab_pin.sym} 400 680 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 650 0 0 {name=Cwrl model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
T {50 fF} 570 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 550 620 0 0 {name=l43 lab=nrl}
C {lab_pin.sym} 550 680 0 0 {name=l44 lab=vss}
C {iopin.sym} -400 800 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -400 820 0 0 {name=p2 lab=out}
C {iopin.sym} -400 840 0 0 {name=p3 lab=ilna}
C {iopin.sym} -400 860 0 0 {name=p4 lab=iaux}
C {iopin.sym} -400 880 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 900 0 0 {name=p6 lab=vss}
