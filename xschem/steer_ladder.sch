v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STEER LADDER} -600 -700 0 0 0.4 0.4 {}
T {vcas comes from a flipped voltage follower. MS senses vcas against the divider tap vt at a
fixed current, and MP, a PMOS held in triode when cold, feeds vcas from vdd. vcas settles at
0.515 vdd plus one PMOS VSG, which tracks the value that balances the margins of M1 and M2.
The string and code 0 hang from vcas, and vsteer reaches them through a slew resistor.} -600 -660 0 0 0.2 0.2 {}
T {VCAS SOURCE} -600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=MLD l=16u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l1 lab=ilad}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=ilad}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=vss}
T {input diode, 20 uA; 16u long so the sink copies
it within 2 % at its higher VDS, and wide for matching} -580 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MLB l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l5 lab=a}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=ilad}
C {lab_pin.sym} -280 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -300 0 0 {name=l8 lab=vss}
T {5 uA into the follower} -280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -450 0 0 {name=MS l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} -320 -450 0 0 {name=l10 lab=vt}
C {lab_pin.sym} -280 -420 0 0 {name=l11 lab=a}
C {lab_pin.sym} -280 -450 0 0 {name=l12 lab=vcas}
T {follower, own well: VSG at 5 uA in weak
inversion tracks the VGS of M2 over corners} -280 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MP l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 -420 0 0 {name=l15 lab=vcas}
C {lab_pin.sym} 20 -450 0 0 {name=l16 lab=vdd}
T {pass device: 70 uA with 20 mV
across it at ss_cold} 20 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l17 lab=a}
C {lab_pin.sym} 0 -270 0 0 {name=l18 lab=vcas}
T {1 pF pole splitting} 20 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -450 0 0 {name=RT1 w=1e-6 l=188.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -480 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 200 -420 0 0 {name=l20 lab=vt}
T {48.5k} 210 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RT2 w=1e-6 l=200.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l21 lab=vt}
C {lab_pin.sym} 200 -270 0 0 {name=l22 lab=vss}
T {51.5k: vt = 0.515 vdd} 210 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -300 0 0 {name=Ct model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -330 0 0 {name=l23 lab=vt}
C {lab_pin.sym} 350 -270 0 0 {name=l24 lab=vss}
T {1 pF} 370 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=Cvc model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l25 lab=vcas}
C {lab_pin.sym} 500 -270 0 0 {name=l26 lab=vss}
T {4 pF: AC ground for the M2 gate} 520 -330 0 0 0.2 0.2 {}
T {TAP STRING} 700 -700 0 0 0.3 0.3 {}
T {rppd 2u wide at 20 uA, for matching. The reference sets that current as a voltage over an rppd, close to
V0 (0.56 + 0.44 T/300 K), so the drops follow the steering pair's curve and not the rppd corner. Taps 30, 66,
106, 144, 182 and 225 mV below vcas at typical give steps near 2 dB. The last tap sets the 6-to-7 step, which
spans 1.07 dB (ss, -40 C, 1.32 V) to 2.93 dB (ff, -40 C, 1.08 V) on the worst mismatch samples and moves
0.035 to 0.046 dB per mV of that drop, so 2 mV either way takes one end out of 1 to 3 dB.} 700 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -450 0 0 {name=R0 w=2e-6 l=11.404e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -480 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} 700 -420 0 0 {name=l28 lab=t1}
T {1.51k} 710 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 -450 0 0 {name=R1 w=2e-6 l=13.742e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -480 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 850 -420 0 0 {name=l30 lab=t2}
T {1.81k} 860 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -450 0 0 {name=R2 w=2e-6 l=15.298e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -480 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 1000 -420 0 0 {name=l32 lab=t3}
T {2.01k} 1010 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1150 -450 0 0 {name=R3 w=2e-6 l=14.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -480 0 0 {name=l33 lab=t3}
C {lab_pin.sym} 1150 -420 0 0 {name=l34 lab=t4}
T {1.91k} 1160 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -450 0 0 {name=R4 w=2e-6 l=14.131e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -480 0 0 {name=l35 lab=t4}
C {lab_pin.sym} 1300 -420 0 0 {name=l36 lab=t5}
T {1.86k} 1310 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 -450 0 0 {name=R5 w=2e-6 l=16.445e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -480 0 0 {name=l37 lab=t5}
C {lab_pin.sym} 1450 -420 0 0 {name=l38 lab=t6}
T {2.16k} 1460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MLS l=16u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l39 lab=t6}
C {lab_pin.sym} 680 -300 0 0 {name=l40 lab=ilad}
C {lab_pin.sym} 720 -270 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 720 -300 0 0 {name=l42 lab=vss}
T {string sink, 20 uA} 740 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=Rsl w=1e-6 l=97.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l43 lab=vsw}
C {lab_pin.sym} 1100 -270 0 0 {name=l44 lab=vsteer}
T {25k slew resistor: 115 ns with Cvs,
about 42 uA from vcas at a 7 to 0 change} 1120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=Cvs model=cap_cmim w=55.4e-6 l=55.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l45 lab=vsteer}
C {lab_pin.sym} 1400 -270 0 0 {name=l46 lab=vss}
T {4.6 pF: M3 gate AC ground, code-0
attenuation held at 1.9 GHz} 1420 -330 0 0 0.2 0.2 {}
T {TAP SWITCHES} -600 250 0 0 0.3 0.3 {}
T {PMOS switches 2u, on whenever their tap is selected, since an NMOS is off at the taps when
vdd is 1.08 V. Each gate driver pulls up strongly and down through a 0.15u/2u NMOS, so a switch
opens at once and closes about 1 ns later, and the sel lines break before they make. Code 7
pulls vsw to vss through an NMOS whose driver is slow to turn on in the same way.} -600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 450 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 420 0 0 {name=l47 lab=vcas}
C {lab_pin.sym} -620 450 0 0 {name=l48 lab=g0}
C {lab_pin.sym} -580 480 0 0 {name=l49 lab=vsw}
C {lab_pin.sym} -580 450 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -620 600 0 0 {name=l52 lab=sel[0]}
C {lab_pin.sym} -580 630 0 0 {name=l53 lab=g0}
C {lab_pin.sym} -580 600 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 750 0 0 {name=MIN0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 720 0 0 {name=l55 lab=g0}
C {lab_pin.sym} -620 750 0 0 {name=l56 lab=sel[0]}
C {lab_pin.sym} -580 780 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -580 750 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 450 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 420 0 0 {name=l59 lab=t1}
C {lab_pin.sym} -420 450 0 0 {name=l60 lab=g1}
C {lab_pin.sym} -380 480 0 0 {name=l61 lab=vsw}
C {lab_pin.sym} -380 450 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 600 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -420 600 0 0 {name=l64 lab=sel[1]}
C {lab_pin.sym} -380 630 0 0 {name=l65 lab=g1}
C {lab_pin.sym} -380 600 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 750 0 0 {name=MIN1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 720 0 0 {name=l67 lab=g1}
C {lab_pin.sym} -420 750 0 0 {name=l68 lab=sel[1]}
C {lab_pin.sym} -380 780 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -380 750 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 450 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=l71 lab=t2}
C {lab_pin.sym} -220 450 0 0 {name=l72 lab=g2}
C {lab_pin.sym} -180 480 0 0 {name=l73 lab=vsw}
C {lab_pin.sym} -180 450 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 600 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} -220 600 0 0 {name=l76 lab=sel[2]}
C {lab_pin.sym} -180 630 0 0 {name=l77 lab=g2}
C {lab_pin.sym} -180 600 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 750 0 0 {name=MIN2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 720 0 0 {name=l79 lab=g2}
C {lab_pin.sym} -220 750 0 0 {name=l80 lab=sel[2]}
C {lab_pin.sym} -180 780 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -180 750 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l83 lab=t3}
C {lab_pin.sym} -20 450 0 0 {name=l84 lab=g3}
C {lab_pin.sym} 20 480 0 0 {name=l85 lab=vsw}
C {lab_pin.sym} 20 450 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l88 lab=sel[3]}
C {lab_pin.sym} 20 630 0 0 {name=l89 lab=g3}
C {lab_pin.sym} 20 600 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MIN3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l91 lab=g3}
C {lab_pin.sym} -20 750 0 0 {name=l92 lab=sel[3]}
C {lab_pin.sym} 20 780 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l95 lab=t4}
C {lab_pin.sym} 180 450 0 0 {name=l96 lab=g4}
C {lab_pin.sym} 220 480 0 0 {name=l97 lab=vsw}
C {lab_pin.sym} 220 450 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l100 lab=sel[4]}
C {lab_pin.sym} 220 630 0 0 {name=l101 lab=g4}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MIN4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l103 lab=g4}
C {lab_pin.sym} 180 750 0 0 {name=l104 lab=sel[4]}
C {lab_pin.sym} 220 780 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 220 750 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l107 lab=t5}
C {lab_pin.sym} 380 450 0 0 {name=l108 lab=g5}
C {lab_pin.sym} 420 480 0 0 {name=l109 lab=vsw}
C {lab_pin.sym} 420 450 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l112 lab=sel[5]}
C {lab_pin.sym} 420 630 0 0 {name=l113 lab=g5}
C {lab_pin.sym} 420 600 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MIN5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l115 lab=g5}
C {lab_pin.sym} 380 750 0 0 {name=l116 lab=sel[5]}
C {lab_pin.sym} 420 780 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MS6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l119 lab=t6}
C {lab_pin.sym} 580 450 0 0 {name=l120 lab=g6}
C {lab_pin.sym} 620 480 0 0 {name=l121 lab=vsw}
C {lab_pin.sym} 620 450 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l124 lab=sel[6]}
C {lab_pin.sym} 620 630 0 0 {name=l125 lab=g6}
C {lab_pin.sym} 620 600 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MIN6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l127 lab=g6}
C {lab_pin.sym} 580 750 0 0 {name=l128 lab=sel[6]}
C {lab_pin.sym} 620 780 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l132 lab=sel[7]}
C {lab_pin.sym} 820 630 0 0 {name=l133 lab=b7}
C {lab_pin.sym} 820 600 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MIN7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l135 lab=b7}
C {lab_pin.sym} 780 750 0 0 {name=l136 lab=sel[7]}
C {lab_pin.sym} 820 780 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 820 750 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MJP7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l140 lab=b7}
C {lab_pin.sym} 1020 630 0 0 {name=l141 lab=g7}
C {lab_pin.sym} 1020 600 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MJN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l143 lab=g7}
C {lab_pin.sym} 980 750 0 0 {name=l144 lab=b7}
C {lab_pin.sym} 1020 780 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1020 750 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l147 lab=vsw}
C {lab_pin.sym} 980 450 0 0 {name=l148 lab=g7}
C {lab_pin.sym} 1020 480 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1020 450 0 0 {name=l150 lab=vss}
T {code 7: vsteer to vss} 1040 460 0 0 0.2 0.2 {}
T {WIRE LOADS} -600 1050 0 0 0.3 0.3 {}
T {Estimated: vcas and vsteer each run about 300 um to the VGA at 0.1 fF/um, drawn as 30 fF
(Cwvc, Cwvs). The taps, vt, vsw and the follower node a are local to the block and get none.} -600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 1150 0 0 {name=Cwvc model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
T {30 fF} -580 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 1120 0 0 {name=lw1 lab=vcas}
C {lab_pin.sym} -600 1180 0 0 {name=lw2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 1150 0 0 {name=Cwvs model=cap_cmim w=4.45e-6 l=4.45e-6 m=1 spiceprefix=X}
T {30 fF} -380 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 1120 0 0 {name=lw3 lab=vsteer}
C {lab_pin.sym} -400 1180 0 0 {name=lw4 lab=vss}
C {iopin.sym} -600 1300 0 0 {name=p1 lab=ilad}
C {iopin.sym} -600 1320 0 0 {name=p2 lab=sel[7:0]}
C {iopin.sym} -600 1340 0 0 {name=p3 lab=vcas}
C {iopin.sym} -600 1360 0 0 {name=p4 lab=vsteer}
C {iopin.sym} -600 1380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 1400 0 0 {name=p6 lab=vss}
