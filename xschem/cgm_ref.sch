v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -700 -1060 0 0 0.4 0.4 {}
T {Two currents are made and summed at each output. The core is a beta multiplier whose NMOS pair runs
in weak inversion with K = 8, so its branch current is close to n UT ln 8 over R1: 20 uA at typical,
rising with temperature. The loop current is the gate-source voltage of M13, a weak-inversion NMOS fed
by a copy of the core current, held across R2 by the M13-M14 loop: 19 uA at typical, falling with
temperature and rising for slow MOS. Both are voltages over rppd, so an output times any rppd follows
only its own voltage law and not the rppd corner. Every output is one PMOS mirror from pg and one from
pc with a common drain, and the ratio of their finger counts sets its law (unit finger 4u/4u).} -700 -1020 0 0 0.2 0.2 {}
T {ivga: 71 core and 80 loop fingers, 108 uA at typical into the VGA's 4-finger replica. The temperature slopes of the two voltages cancel, and the loop's
VTH dependence is partly offset by the core's opposite process trend, so ivga times RD stays within 4 %
of the I RD law the VGA needs: 1.19, 0.94, 1.04 and 1.06 of typical at ss_hot, ss_cold, ff_cold and ff_hot.
Note that ff_cold runs at 1.32 V and owes about 4 % of its figure to the supply: the drain of M2 follows
vdd, and the core current rises 6 % from 1.08 V to 1.32 V. With an ideal cascode on M2 and the same fingers,
ff_cold fell to 1.03 and ss_hot rose to 1.21.
ilad: 22 core and 8 loop fingers, so the drop on any rppd follows 0.56 + 0.44 T/300 K within 2 % at the
five corners. The loop current rises for slow MOS and the core's does not, and at -40 C the 6-to-7 step follows
the last tap's drop closely: at -40 C and 1.08 V the last tap sits 201 mV below vcas slow and 190 mV fast.
A larger core share narrows that gap but lowers the hot steps with wcs rppd, and 22 to 8 balances the two.
ilna: 242 core and 179 loop fingers, equal shares of 291 uA at typical into the LNA's 4-finger replica.
The typical value is set by the power row under mismatch (the worst of 16 samples at 7.94 mW), so the NF
at the hot corners is bought with the law: the core's rise with temperature now carries half of it, and the
LNA current is 1.05, 0.78, 1.11 and 1.13 of typical at ss_hot, ss_cold, ff_cold and ff_hot. The cold
corners have NF, gain and headroom to spare, and the lower ss_cold current helps its S11.
iaux: 22 core and 8 loop fingers, mostly PTAT for the weak-inversion aux; 16 uA or more at every corner.} -700 -850 0 0 0.2 0.2 {}
T {Every mirror PMOS is 4u long, so each output stays within 1 % of its 0.55 V value from 0.35 V to 0.73 V
at 1.08 V. At 2u the span was 2.5 % at ss_cold.} -700 -620 0 0 0.2 0.2 {}

C {iopin.sym} -1000 -1060 0 0 {name=p1 lab=ilna}
C {iopin.sym} -1000 -1030 0 0 {name=p2 lab=iaux}
C {iopin.sym} -1000 -1000 0 0 {name=p3 lab=ivga}
C {iopin.sym} -1000 -970 0 0 {name=p4 lab=ilad}
C {iopin.sym} -1000 -920 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1000 -890 0 0 {name=p6 lab=vss}

T {START-UP} -700 -520 0 0 0.3 0.3 {}
T {While the core is off, M9 holds ks high and M11 pulls pg down and feeds nb. Once nb reaches the M1
gate voltage, M10 pulls ks to a few mV and M11 is cut off. The M13-M14 loop has no start-up of its own:
M12 pulls cy up as soon as the core conducts, and that turns M14 on.} -700 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M9 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=ks}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=vdd}
T {0.15u/20u pull-up, 0.15 to 0.5 uA
over the corners} -660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=M10 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l5 lab=ks}
C {lab_pin.sym} -620 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} -580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l8 lab=vss}
T {M1/6 at the M1 current density:
sinks 2 to 4 uA against the pull-up} -660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -150 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -330 -180 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -370 -150 0 0 {name=l10 lab=ks}
C {lab_pin.sym} -330 -120 0 1 {name=l11 lab=nb}
C {lab_pin.sym} -330 -150 0 1 {name=l12 lab=vss}
T {0.5u/1u injector, off once
ks falls} -410 -100 0 0 0.2 0.2 {}
T {CORE} -100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=4u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdd}
T {mirror diode, 32 fingers
at 0.625 uA each} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=M4 l=4u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 230 -300 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 270 -270 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 270 -300 0 1 {name=l20 lab=vdd}
T {returns the M2 current
to M1} 190 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=1u w=3840u ng=384 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
T {8 x M1, K = 8} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M1 l=1u w=480u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 230 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 270 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l28 lab=vss}
T {480u/1u: deep weak inversion at
20 uA. At three times this density
the best ivga mix kept 0.2 % of
its 4 % window. Its VDS (= nb) is
only 70 mV at ff_hot} 190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1 w=2e-6 l=29.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=ns}
C {lab_pin.sym} 20 230 0 1 {name=l30 lab=vss}
T {sets 20 uA at typical;
2u wide for matching} 60 240 0 0 0.2 0.2 {}
T {LOOP CURRENT} 500 -520 0 0 0.3 0.3 {}
T {C1 is the dominant pole at cy: phase margin 84 degrees or more at the
five corners (about 62 without it).} 500 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -300 0 0 {name=M12 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 530 -300 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 570 -270 0 1 {name=l33 lab=cy}
C {lab_pin.sym} 570 -300 0 1 {name=l34 lab=vdd}
T {8 core fingers,
5 uA into M13} 490 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=M15 l=4u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 830 -300 0 0 {name=l36 lab=pc}
C {lab_pin.sym} 870 -270 0 1 {name=l37 lab=pc}
C {lab_pin.sym} 870 -300 0 1 {name=l38 lab=vdd}
T {loop mirror diode,
24 fingers} 790 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -100 0 0 {name=M14 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -130 0 1 {name=l39 lab=pc}
C {lab_pin.sym} 830 -100 0 0 {name=l40 lab=cy}
C {lab_pin.sym} 870 -70 0 1 {name=l41 lab=cx}
C {lab_pin.sym} 870 -100 0 1 {name=l42 lab=vss}
T {follower that drives R2,
weak inversion} 790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=M13 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l43 lab=cy}
C {lab_pin.sym} 530 100 0 0 {name=l44 lab=cx}
C {lab_pin.sym} 570 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 570 100 0 1 {name=l46 lab=vss}
T {6u/1u: its VGS is the loop
voltage; density picked for
the best fit of the ivga law} 490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 200 0 0 {name=R2 w=0.5e-6 l=26.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 870 170 0 1 {name=l47 lab=cx}
C {lab_pin.sym} 870 230 0 1 {name=l48 lab=vss}
T {19 uA at typical} 910 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l49 lab=cy}
C {lab_pin.sym} 400 230 0 1 {name=l50 lab=vss}
T {about 75 fF} 440 240 0 0 0.2 0.2 {}
T {OUTPUTS} 1200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M5 l=4u w=284u ng=71 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 1220 -270 0 1 {name=l53 lab=ivga}
C {lab_pin.sym} 1220 -300 0 1 {name=l54 lab=vdd}
T {71 core fingers} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -300 0 0 {name=M6 l=4u w=320u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1430 -300 0 0 {name=l56 lab=pc}
C {lab_pin.sym} 1470 -270 0 1 {name=l57 lab=ivga}
C {lab_pin.sym} 1470 -300 0 1 {name=l58 lab=vdd}
T {80 loop fingers} 1390 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -300 0 0 {name=M7 l=4u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1730 -300 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 1770 -270 0 1 {name=l61 lab=ilad}
C {lab_pin.sym} 1770 -300 0 1 {name=l62 lab=vdd}
T {22 core fingers} 1690 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M8 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l64 lab=pc}
C {lab_pin.sym} 2020 -270 0 1 {name=l65 lab=ilad}
C {lab_pin.sym} 2020 -300 0 1 {name=l66 lab=vdd}
T {8 loop fingers} 1940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=M16 l=4u w=968u ng=242 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2280 -300 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 2320 -270 0 1 {name=l69 lab=ilna}
C {lab_pin.sym} 2320 -300 0 1 {name=l70 lab=vdd}
T {242 core fingers} 2240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -300 0 0 {name=M17 l=4u w=716u ng=179 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 -330 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2530 -300 0 0 {name=l72 lab=pc}
C {lab_pin.sym} 2570 -270 0 1 {name=l73 lab=ilna}
C {lab_pin.sym} 2570 -300 0 1 {name=l74 lab=vdd}
T {179 loop fingers} 2490 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -300 0 0 {name=M18 l=4u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2830 -300 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 2870 -270 0 1 {name=l77 lab=iaux}
C {lab_pin.sym} 2870 -300 0 1 {name=l78 lab=vdd}
T {22 core fingers} 2790 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=M19 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3080 -300 0 0 {name=l80 lab=pc}
C {lab_pin.sym} 3120 -270 0 1 {name=l81 lab=iaux}
C {lab_pin.sym} 3120 -300 0 1 {name=l82 lab=vdd}
T {8 loop fingers} 3040 -250 0 0 0.2 0.2 {}
