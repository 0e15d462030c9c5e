v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA CORE} -200 -300 0 0 0.4 0.4 {}
T {Complementary inverter with rppd shunt feedback. The auxiliary NMOS shares drain and source
with the main NMOS and runs in weak inversion from its own gate bias, so its positive g3
cancels the negative g3 of the main pair (derivative superposition).} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP l=0.13u w=180u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
T {180u/0.13u in 3u fingers: carries the
3.6 mA branch at VSG near 0.64 V, gm 27 mS} 40 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=72u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
T {72u/0.13u in 1u fingers: 72 times the
1u bias replica, gm 26 mS at 3.6 mA} 40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MA l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10u/0.13u at about 2.7 uA: weak inversion,
where its positive g3 = I/(n UT)^3 cancels
the main pair's gate g3 at typical} 340 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 320 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RF w=2e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {400 ohm: input match with 55 mS and
the 400 ohm drawn load; 2u wide for
current and matching} 620 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=g}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=out}
C {iopin.sym} -200 300 0 0 {name=p1 lab=g}
C {iopin.sym} -200 320 0 0 {name=p2 lab=gn}
C {iopin.sym} -200 340 0 0 {name=p3 lab=ga}
C {iopin.sym} -200 360 0 0 {name=p4 lab=out}
C {iopin.sym} -200 380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p6 lab=vss}
