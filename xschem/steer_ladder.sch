v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STEER LADDER} -600 -500 0 0 0.4 0.4 {}
T {vcas comes from a wide-swing replica: an M2 replica diode on an M1 replica held in triode by
the same gate. The tap string hangs from vcas and carries a reference-derived current, so the
tap drops follow the reference's n UT. Code 0 takes the top tap and code 7 holds vsteer at vss.} -600 -460 0 0 0.2 0.2 {}
T {Transmission gates: at 1.08 V and -40 C an NMOS alone is off at the upper taps, so each tap
has a PMOS too. vsteer only drives the M3 gate, so the switches carry no DC current.} -600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=MLD l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input diode, 20 uA; 8u/2u so the
string current matches to about 2 %} -600 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=ilad}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=ilad}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MLP l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA to the PMOS diode} -280 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=npd}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=ilad}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -350 0 0 {name=MPD l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {80u/0.5u: weak inversion, so MPC
stays saturated with 0.12 V across it} -280 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -380 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -350 0 0 {name=l10 lab=npd}
C {lab_pin.sym} -280 -320 0 0 {name=l11 lab=npd}
C {lab_pin.sym} -280 -350 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MPC l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA into vcas: 10 uA replica,
10 uA string} 20 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -380 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -350 0 0 {name=l14 lab=npd}
C {lab_pin.sym} 20 -320 0 0 {name=l15 lab=vcas}
C {lab_pin.sym} 20 -350 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2 replica, 20 uA/um
against 30 in M2} 40 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l17 lab=vcas}
C {lab_pin.sym} -20 -150 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 20 -120 0 0 {name=l19 lab=nrep}
C {lab_pin.sym} 20 -150 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1 l=1.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode M1 replica: 0.3 V at 10 uA
puts vcas near 0.96 V} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=nrep}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=Cvc model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {4 pF: AC ground for the M2 gate} 220 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -180 0 0 {name=l25 lab=vcas}
C {lab_pin.sym} 200 -120 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=Cvs model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {4 pF: AC ground for the M3 gate} 420 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -180 0 0 {name=l27 lab=vsteer}
C {lab_pin.sym} 400 -120 0 0 {name=l28 lab=vss}
T {TAP STRING} 600 -500 0 0 0.3 0.3 {}
T {rppd 1u wide at 10 uA. Segment drops 55, 34, 36, 37, 37, 38 and 44 mV at typical give
steps near 2.1 dB on the steering curve of M2 and M3.} 600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R0 w=1e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.12k} 610 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -330 0 0 {name=l29 lab=vcas}
C {lab_pin.sym} 600 -270 0 0 {name=l30 lab=t0}
C {sg13g2_pr/rppd.sym} 750 -300 0 0 {name=R1 w=1e-6 l=11.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.16k} 760 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 -330 0 0 {name=l31 lab=t0}
C {lab_pin.sym} 750 -270 0 0 {name=l32 lab=t1}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R2 w=1e-6 l=12.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.31k} 910 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -330 0 0 {name=l33 lab=t1}
C {lab_pin.sym} 900 -270 0 0 {name=l34 lab=t2}
C {sg13g2_pr/rppd.sym} 1050 -300 0 0 {name=R3 w=1e-6 l=12.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.41k} 1060 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 -330 0 0 {name=l35 lab=t2}
C {lab_pin.sym} 1050 -270 0 0 {name=l36 lab=t3}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R4 w=1e-6 l=13.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.44k} 1210 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -330 0 0 {name=l37 lab=t3}
C {lab_pin.sym} 1200 -270 0 0 {name=l38 lab=t4}
C {sg13g2_pr/rppd.sym} 1350 -300 0 0 {name=R5 w=1e-6 l=13.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.54k} 1360 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -330 0 0 {name=l39 lab=t4}
C {lab_pin.sym} 1350 -270 0 0 {name=l40 lab=t5}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=R6 w=1e-6 l=15.71e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.13k} 1510 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -330 0 0 {name=l41 lab=t5}
C {lab_pin.sym} 1500 -270 0 0 {name=l42 lab=t6}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MLS l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {string sink, 10 uA} 640 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -180 0 0 {name=l43 lab=t6}
C {lab_pin.sym} 580 -150 0 0 {name=l44 lab=ilad}
C {lab_pin.sym} 620 -120 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 -150 0 0 {name=l46 lab=vss}
T {WIRE LOADS} -600 1150 0 0 0.3 0.3 {}
T {Not drawn as capacitors: the long nets vcas and vsteer carry 4 pF of decoupling each, against
an estimated 30 fF of routing (300 um at 0.1 fF/um), and the taps are static.} -600 1190 0 0 0.2 0.2 {}
T {TAP SWITCHES} -600 250 0 0 0.3 0.3 {}
T {Transmission gates 1u NMOS and 2u PMOS, local inverters 0.5u and 1u, all 0.13u long.} -600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l47 lab=t0}
C {lab_pin.sym} -420 400 0 0 {name=l48 lab=sel[0]}
C {lab_pin.sym} -380 430 0 0 {name=l49 lab=vsteer}
C {lab_pin.sym} -380 400 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 550 0 0 {name=MSP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 520 0 0 {name=l51 lab=t0}
C {lab_pin.sym} -420 550 0 0 {name=l52 lab=selb0}
C {lab_pin.sym} -380 580 0 0 {name=l53 lab=vsteer}
C {lab_pin.sym} -380 550 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 700 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -420 700 0 0 {name=l56 lab=sel[0]}
C {lab_pin.sym} -380 730 0 0 {name=l57 lab=selb0}
C {lab_pin.sym} -380 700 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 850 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 820 0 0 {name=l59 lab=selb0}
C {lab_pin.sym} -420 850 0 0 {name=l60 lab=sel[0]}
C {lab_pin.sym} -380 880 0 0 {name=l61 lab=vss}
C {lab_pin.sym} -380 850 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l63 lab=t1}
C {lab_pin.sym} -220 400 0 0 {name=l64 lab=sel[1]}
C {lab_pin.sym} -180 430 0 0 {name=l65 lab=vsteer}
C {lab_pin.sym} -180 400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 550 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 520 0 0 {name=l67 lab=t1}
C {lab_pin.sym} -220 550 0 0 {name=l68 lab=selb1}
C {lab_pin.sym} -180 580 0 0 {name=l69 lab=vsteer}
C {lab_pin.sym} -180 550 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} -220 700 0 0 {name=l72 lab=sel[1]}
C {lab_pin.sym} -180 730 0 0 {name=l73 lab=selb1}
C {lab_pin.sym} -180 700 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 850 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 820 0 0 {name=l75 lab=selb1}
C {lab_pin.sym} -220 850 0 0 {name=l76 lab=sel[1]}
C {lab_pin.sym} -180 880 0 0 {name=l77 lab=vss}
C {lab_pin.sym} -180 850 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l79 lab=t2}
C {lab_pin.sym} -20 400 0 0 {name=l80 lab=sel[2]}
C {lab_pin.sym} 20 430 0 0 {name=l81 lab=vsteer}
C {lab_pin.sym} 20 400 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l83 lab=t2}
C {lab_pin.sym} -20 550 0 0 {name=l84 lab=selb2}
C {lab_pin.sym} 20 580 0 0 {name=l85 lab=vsteer}
C {lab_pin.sym} 20 550 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l88 lab=sel[2]}
C {lab_pin.sym} 20 730 0 0 {name=l89 lab=selb2}
C {lab_pin.sym} 20 700 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l91 lab=selb2}
C {lab_pin.sym} -20 850 0 0 {name=l92 lab=sel[2]}
C {lab_pin.sym} 20 880 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l95 lab=t3}
C {lab_pin.sym} 180 400 0 0 {name=l96 lab=sel[3]}
C {lab_pin.sym} 220 430 0 0 {name=l97 lab=vsteer}
C {lab_pin.sym} 220 400 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=l99 lab=t3}
C {lab_pin.sym} 180 550 0 0 {name=l100 lab=selb3}
C {lab_pin.sym} 220 580 0 0 {name=l101 lab=vsteer}
C {lab_pin.sym} 220 550 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l104 lab=sel[3]}
C {lab_pin.sym} 220 730 0 0 {name=l105 lab=selb3}
C {lab_pin.sym} 220 700 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l107 lab=selb3}
C {lab_pin.sym} 180 850 0 0 {name=l108 lab=sel[3]}
C {lab_pin.sym} 220 880 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 220 850 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l111 lab=t4}
C {lab_pin.sym} 380 400 0 0 {name=l112 lab=sel[4]}
C {lab_pin.sym} 420 430 0 0 {name=l113 lab=vsteer}
C {lab_pin.sym} 420 400 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l115 lab=t4}
C {lab_pin.sym} 380 550 0 0 {name=l116 lab=selb4}
C {lab_pin.sym} 420 580 0 0 {name=l117 lab=vsteer}
C {lab_pin.sym} 420 550 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l120 lab=sel[4]}
C {lab_pin.sym} 420 730 0 0 {name=l121 lab=selb4}
C {lab_pin.sym} 420 700 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 0 {name=l123 lab=selb4}
C {lab_pin.sym} 380 850 0 0 {name=l124 lab=sel[4]}
C {lab_pin.sym} 420 880 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 420 850 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MSN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l127 lab=t5}
C {lab_pin.sym} 580 400 0 0 {name=l128 lab=sel[5]}
C {lab_pin.sym} 620 430 0 0 {name=l129 lab=vsteer}
C {lab_pin.sym} 620 400 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=MSP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l131 lab=t5}
C {lab_pin.sym} 580 550 0 0 {name=l132 lab=selb5}
C {lab_pin.sym} 620 580 0 0 {name=l133 lab=vsteer}
C {lab_pin.sym} 620 550 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l136 lab=sel[5]}
C {lab_pin.sym} 620 730 0 0 {name=l137 lab=selb5}
C {lab_pin.sym} 620 700 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l139 lab=selb5}
C {lab_pin.sym} 580 850 0 0 {name=l140 lab=sel[5]}
C {lab_pin.sym} 620 880 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 620 850 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MSN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l143 lab=t6}
C {lab_pin.sym} 780 400 0 0 {name=l144 lab=sel[6]}
C {lab_pin.sym} 820 430 0 0 {name=l145 lab=vsteer}
C {lab_pin.sym} 820 400 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 550 0 0 {name=MSP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 0 {name=l147 lab=t6}
C {lab_pin.sym} 780 550 0 0 {name=l148 lab=selb6}
C {lab_pin.sym} 820 580 0 0 {name=l149 lab=vsteer}
C {lab_pin.sym} 820 550 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l152 lab=sel[6]}
C {lab_pin.sym} 820 730 0 0 {name=l153 lab=selb6}
C {lab_pin.sym} 820 700 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=MIN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l155 lab=selb6}
C {lab_pin.sym} 780 850 0 0 {name=l156 lab=sel[6]}
C {lab_pin.sym} 820 880 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 820 850 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 7: vsteer to vss} 1040 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l159 lab=vsteer}
C {lab_pin.sym} 980 400 0 0 {name=l160 lab=sel[7]}
C {lab_pin.sym} 1020 430 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l162 lab=vss}
C {iopin.sym} -600 1000 0 0 {name=p1 lab=ilad}
C {iopin.sym} -600 1020 0 0 {name=p2 lab=sel[7:0]}
C {iopin.sym} -600 1040 0 0 {name=p3 lab=vcas}
C {iopin.sym} -600 1060 0 0 {name=p4 lab=vsteer}
C {iopin.sym} -600 1080 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 1100 0 0 {name=p6 lab=vss}
