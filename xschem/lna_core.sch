v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA CORE} -200 -300 0 0 0.4 0.4 {}
T {Complementary inverter with rppd shunt feedback. The drains and RF meet at node drain, and RISO
isolates that node from out outside the feedback loop: it raises the output port's resistance, which
holds Rollett K above 1 without a shunt damper loading the band. The auxiliary NMOS shares drain and
source with the main NMOS and runs in weak inversion from its own gate bias. It is kept small because
its gate g3 is not what sets this LNA's IIP3.} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP l=0.13u w=200u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
T {200u/0.13u in 2.5u fingers: 3.98 mA at
|VGS| - |VT| of 0.24 V at tt; wider costs S11} 40 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=drain}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=168u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
T {168u/0.13u in 3u fingers: 3.98 mA at
VGS - VT of 0.17 V at tt, gm 41 mS} 40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=drain}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MA l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12u/0.13u in 3u fingers like MN, so it
shares MN's diffusion: about 3 uA at tt} 340 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=drain}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 320 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RF w=2e-6 l=3.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {455 ohm: 15 % over the 397 ohm that the
match alone needs, trading S11 for its noise
at 2.17 GHz; 2u wide, straight} 620 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=g}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=drain}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RISO w=8e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {25 ohm isolation outside the loop:
K 1.2 or more at every corner; 8u wide
at the kit's minimum length} 820 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=drain}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=out}
C {iopin.sym} -200 300 0 0 {name=p1 lab=g}
C {iopin.sym} -200 320 0 0 {name=p2 lab=gn}
C {iopin.sym} -200 340 0 0 {name=p3 lab=ga}
C {iopin.sym} -200 360 0 0 {name=p4 lab=out}
C {iopin.sym} -200 380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p6 lab=vss}
