v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM REFERENCE} -300 -760 0 0 0.4 0.4 {}
T {Beta multiplier with its NMOS pair in weak inversion. M2 is K = 8 times M1 and R1 takes the
difference of their gate-source voltages, so I R1 is close to n UT ln K (76 mV at typical, n about 1.4)
and the branch current of 25 uA is proportional to absolute temperature (x0.78 at -40 C, x1.2 at 85 C).
Every I R product downstream is then n UT times a resistor ratio.} -300 -720 0 0 0.2 0.2 {}
T {No cap_cmim on pg. The mirror gates already load pg with about 7.8 pF, mostly to vdd. A 2.4 pF
cap_cmim from pg to vdd left the low-frequency supply rejection unchanged, gained 1.6 dB at 10 MHz
and lost 5 dB at 1 GHz, and the 50 mV supply-step response settles without ringing either way.} -300 -640 0 0 0.2 0.2 {}
T {Wire loads: pg runs about 400 um along the PMOS row (about 40 fF of Metal2 at 0.1 fF/um) and nb
about 250 um along the NMOS pair (about 25 fF), both under 1 % of the gate load already on them,
so no capacitor stands for them. The four outputs leave the cell and their wires belong to the parent.} -300 -570 0 0 0.2 0.2 {}

T {START-UP} -700 -420 0 0 0.3 0.3 {}
T {While the loop is off, M9 holds ks high and M11 pulls pg down and feeds nb.
Once nb reaches the M1 gate voltage, M10 pulls ks to a few mV and M11 is cut off.} -700 -390 0 0 0.2 0.2 {}

T {CORE} -100 -420 0 0 0.3 0.3 {}
T {OUTPUTS} 500 -420 0 0 0.3 0.3 {}
T {PMOS unit: 16u/2u in four 4u fingers, 5 uA at typical.} 500 -390 0 0 0.2 0.2 {}

C {iopin.sym} -700 -760 0 0 {name=p1 lab=ilna}
C {iopin.sym} -700 -730 0 0 {name=p2 lab=iaux}
C {iopin.sym} -700 -700 0 0 {name=p3 lab=ivga}
C {iopin.sym} -700 -670 0 0 {name=p4 lab=ilad}
C {iopin.sym} -700 -620 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -590 0 0 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M9 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.15u/20u pull-up, 0.15 to 0.5 uA
over the corners} -700 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=ks}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=M10 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1/4 at the M1 current density:
sinks 4 uA or more against the
pull-up, so ks sits at 1 to 3 mV} -700 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -30 0 1 {name=l5 lab=ks}
C {lab_pin.sym} -620 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} -580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} -350 -150 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u/1u injector. After start-up its
VGS is near -nb, so it carries under 0.2 nA} -420 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -330 -180 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -370 -150 0 0 {name=l10 lab=ks}
C {lab_pin.sym} -330 -120 0 1 {name=l11 lab=nb}
C {lab_pin.sym} -330 -150 0 1 {name=l12 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, 5 units; 2u long
for output resistance and matching} -60 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=M4 l=2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 units, returns the
M2 current to M1} 190 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 230 -300 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 270 -270 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 270 -300 0 1 {name=l20 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=1u w=1280u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x M1 in the same 10u finger, K = 8} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160u/1u: weak inversion at 25 uA;
2u long moved the current by under 2 %} 190 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -30 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 230 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 270 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l28 lab=vss}

C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1 w=2e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.08 kohm sets 25 uA at typical
from I R = 76 mV; 2u wide for matching} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=ns}
C {lab_pin.sym} 20 230 0 1 {name=l30 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 550 -300 0 0 {name=M5 l=2u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 units, 50 uA; within 2.3 % from
0.45 to 0.75 V out at 1.08 V} 490 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 570 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 530 -300 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 570 -270 0 1 {name=l33 lab=ilna}
C {lab_pin.sym} 570 -300 0 1 {name=l34 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 units, 10 uA} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 820 -270 0 1 {name=l37 lab=iaux}
C {lab_pin.sym} 820 -300 0 1 {name=l38 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -300 0 0 {name=M7 l=2u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 units, 50 uA} 990 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1070 -330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1030 -300 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1070 -270 0 1 {name=l41 lab=ivga}
C {lab_pin.sym} 1070 -300 0 1 {name=l42 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M8 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 units, 20 uA} 1240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 1320 -270 0 1 {name=l45 lab=ilad}
C {lab_pin.sym} 1320 -300 0 1 {name=l46 lab=vdd}
