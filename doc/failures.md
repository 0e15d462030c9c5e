# Design failures

Each entry is a failure met while building and closing the design, with its cause and its fix. Figures are from the schematic at the typical corner unless a corner is named.

## VGA M1 in triode
- Seen: the first VGA cut (M1 80u, RD 300 ohm, vcas 0.95 V) put M1 at VDS 0.19 V against a VDSsat of 0.21 V.
- Cause: M1 ran at gm/Id near 9, so its VDSsat and the M2 VGS left no room under a 0.54 V RD drop.
- Fix: M1 widened to 130u (gm/Id near 11, moderate inversion), RD cut to 250 ohm (0.45 V drop) and vcas taken from a wide-swing replica at 0.98 V. The ac bench gives M1 118 mV of margin at tt and 37 mV at ss_cold.

## vcas feed out of headroom
- Seen: a PMOS current source into vcas has only vdd - vcas, about 0.12 V, at 1.08 V.
- Cause: vcas must sit at the M2 VGS plus the M1 VDS, close to 1 V.
- Fix: the vcas feed (MPC) and its diode are 80u/0.5u at 20 uA, deep enough in weak inversion to stay saturated with 0.1 V across them.

## First gain step too small
- Seen: with equal 40 mV tap segments the step from code 6 to code 7 was 0.95 dB, below the 1 dB floor, while the upper steps were 2.4 dB.
- Cause: the steering curve of M2 and M3 flattens as M3 leaves moderate inversion, so a tap far below vcas moves the gain less than the same drop near vcas.
- Fix: the segments were reset from a vsteer sweep of the whole chain to 55, 34, 36, 37, 37, 38 and 44 mV. Steps at tt are now 1.69 to 2.09 dB at 900 MHz and 1.9 GHz.

## Gain steps under mismatch at ff_cold
- Seen: step_max reached 3.12 dB in 2 of 16 mismatch samples at ff_cold.
- Cause: the tap string current came from 4u/1u and 2u/1u mirrors, about 4.5 % current sigma, which moves the lower taps by up to 13 mV.
- Fix: the ladder mirrors were made 8u/2u and 4u/2u. The worst sample is now 2.80 dB at ff_cold.

## LNA conditionally stable above 4 GHz
- Seen: Rollett K fell to 0.67 at 10 GHz on the first cut.
- Cause: above a few GHz the gate-drain capacitance of the 250 um of inverter gate dominates the reverse transfer, and the 400 ohm feedback no longer damps it.
- First fix: series RC dampers, 100 ohm with 0.2 pF at g and 200 ohm with 0.1 pF at lna_out. K was 1.06 or more at every corner, but the dampers cost about 0.4 dB of NF and 0.9 dB of chain gain at tt, and NF missed at ss_hot (5.44 dB).
- Fix: the dampers are gone. RISO, a 25 ohm rppd between the node where the drains and RF meet (drain) and the core's out, outside the feedback loop, raises the output port's resistance without touching z12 z21. With the resized core, K is 1.235 or more at every corner on the schematic (stability bench) and 1.39 or more with lna_core extracted.

## LNA resized for NF, gain and S11 together
Attempts on the schematic, worst NF always at ss_hot and 2.17 GHz, with ideal LNA currents on the planned law (scratch decks):
- The probe's point (NMOS 120u, PMOS 180u, RISO 25 ohm, no RL, 4.2 mA): NF 4.27 dB and K 1.18 or more, but the LNA gain at 900 MHz was 18.3 to 18.8 dB, over the 18 dB ceiling, and the NMOS overdrive 0.21 V. Nothing designed loads lna_out, and the NMOS is narrow.
- RF cut to about 350 ohm to lower the gain: NF 4.55 dB for 0.5 dB less gain. Rejected.
- Pair widened to 160u and 240u with no RL: NF 4.15 dB and NMOS overdrive 0.171 V, but 18.85 dB of gain.
- The wider pair with RL of 1 kohm and 1.5 kohm: NF 4.30 and 4.25 dB, gain at most 17.8 and 18.1 dB.
- NMOS 168u, PMOS 240u and RL 1.3 kohm: NF 4.19 dB and K 1.23, but S11 -9.6 dB at 2.17 GHz.
- PMOS 400u for a 0.166 V PMOS overdrive: S11 -7.65 dB, 1.2 pF at g, NF 4.22 dB. Rejected.
- Kept: NMOS 168u (56 fingers of 3u), PMOS 200u (80 of 2.5u), aux 12u (4 of 3u beside the NMOS), RF 400 ohm, RISO 25 ohm, RL 1.3 kohm to a 10 pF AC ground. NF 4.21 dB at ss_hot, K 1.235 or more, S11 -10.21 dB or better.
- Still open: the PMOS overdrive is 0.24 V at tt against the 0.17 V that the plan asks of the pair. Reaching it needs about 400u of PMOS, which breaks the 1 pF budget at g and takes S11 within 0.65 dB of its limit. The headroom that the overdrive rule protects is met, with 155 mV or more of NMOS margin at every corner.

## Auxiliary transistor does not raise the LNA IIP3
- Seen: the aux moves the LNA IIP3 by 0.004 dB at tt on the first cut, and by -0.021 dB at most over a sweep of its gate bias from off to 0.45 V (36 uA) on the resized core (`make aux-sweep`, doc/aux_sweep.md, -45 dBm per tone with the slope checked to -35 dBm).
- Cause: the NMOS and PMOS gate g3 terms add, and it is their g2 that cancels. At about 5.5x voltage gain the pair's output-voltage and cross terms are about 160 times its gate term, and the aux's own drain swing cancels about 90 % of its own gate g3. With the output held at AC ground the same aux does cancel the gate term (+5.8 dB), so the technique works on the term that it addresses, and that term does not set this LNA's IIP3.
- Attempts on the first cut: 10u at 2.7 uA (+0.004 dB); 10u to 100u at up to 300 uA (no gain, down to -0.15 dB); 300u at 60 uA in deep weak inversion (+0.016 dB for the aux itself, while its capacitance took S11 to -7.4 dB, NF to 5.0 dB and K to 0.82).
- Fix: none. The aux is kept small (12u at a few uA) so that it costs no gain, NF or S11, and the aux_ip3 stretch row stays unmet.

## Reference not PTAT in its first cut
- Seen: the core current moved 1.59 times from -40 C to 85 C.
- Cause: the 20u/1u core NMOS ran in moderate to strong inversion at 53 uA.
- Fix: 160u/1u core devices. The current now scales 0.78 and 1.19 with absolute temperature, and I R1 is 76 mV at tt.

## Tool traps met on the way
- The machine sets PDK=sky130A, so the Makefile pins PDK to ihp-sg13g2, and every hand run of ngspice must export it before the kit's .spiceinit loads its OSDI models.
- xschem joins bus bits with commas in a .subckt line, and ngspice then miswires the ports with no error. The Makefile turns them into spaces.
- ngspice reads `$step.dat` as one variable name. The codes bench writes `codes_{$step}.dat`.
- The kit's MOS model tests ng in an .if, so ng must be a literal number, never an expression.
- A deck's own `.param vdd` stands beside the one that signoff adds, so the benches define none.
- rppd makes its thermal noise in .noise: one 994 ohm rppd gave 4.06 nV/sqrt(Hz) at 27 C against 4.06 nV/sqrt(Hz) for 4kTR.

## Layout of lna_core
- Gate contacts on one side only (topc 0 or botc 0) put the generator's guard-ring pSD too close to the gates: pSD.i (36) and pSD.j (26) in the kit's DRC. Fix: both gate rows on every device.
- Separate gate contacts per finger (conn_gates 0) leave the Metal1 pads of neighbouring fingers 0.08 um apart (M1.b). Fix: the NMOS row is generated with its gates tied, and the poly, Metal1 and Metal2 of both gate rows are cut above the strip between the last aux finger and the first main one.
- The first cut of those rows reached into the strip and the guard ring above it (M1.a, M2.a) and left 0.18 um of Metal2 (M2.b). Fix: poly and Metal1 are cut 0.18 um wide within the gate row only, Metal2 0.22 um.
- Magic wrote rppd without EXTBlock, so lvs saw no resistor. Fix: scripts/gds_extblock.py adds EXTBlock over each resistor's poly and body, 0.18 um beyond them, after Magic writes the GDS.
- Hand ngspice runs need the kit's .spiceinit in the run folder, or the rppd model is not found.

## Reference laws
- A flat V over R cannot be built from MOS and rppd alone: the NMOS VGS moves 65 to 82 mV between ss and ff, so any VGS plus PTAT voltage that is flat in temperature moves 7 to 9 % over process. Even a flat V would miss the VGA's I RD law at ss_hot (1.096 against 1.15) and ss_cold (0.919 against 0.96). A PMOS minus NMOS voltage cancels process but leaves about 0.1 V of signal and still 4 %. Fix: every output sums a PTAT/R current from the weak-inversion core and a VGS/R current from a small loop, whose process trends are opposite, in a finger ratio of its own.
- The first mix with 2u-long mirrors gave ivga 0.9075 of typical at ss_cold (-5.5 % off its law), and the outputs moved 2.5 % over their compliance range, because the output and diode VDS differ. Fix: 4u mirrors, and the fingers refitted with each user's replica as the load.
- At three times the core current density (M1 160u at 20 uA) the best ivga mix kept only 0.2 % of its window. Fix: M1 480u. The cost is an M1 VDS of 70 mV at ff_hot, about 2.3 UT.
- An ideal cascode on the core's M2 cut its supply dependence from 6 % to 0.5 % between 1.08 and 1.32 V, but after refitting ivga and ilad each missed their windows by about 1 %. It was not kept, so ff_cold owes about 4 % of its ilna to the 1.32 V supply.
- Still open: ilna at ff_cold is 1.048 of typical against the LNA's 0.85 to 1.00. No mix of the two currents holds ss_cold at 0.95 or more and ff_cold at 1.00 or less together. The mix protects ss_cold, where the first cut missed its gain. At ff_cold the LNA gain at 900 MHz is then 17.9 dB, inside its window. Later, the NF margin moved the ilna mix to equal core and loop shares, which gives the LNA 1.11 of its typical current at ff_cold and 0.78 at ss_cold (power bench at the five corners); the LNA gain at ff_cold is 17.6 dB at 729 MHz (ac), still inside its window, and the chain IIP3 there is the best of the five corners (-8.39 dBm on transistors).

## VGA, vcas source and ladder
- The first ladder sink (16u/4u in weak inversion) copied the input diode 1.08 to 1.13 times over the corners. Fix: 8u/16u devices (1.003 to 1.020) and the string scaled by 1/1.013.
- The first vcas follower (2u PMOS, divider at 0.432 vdd) sat 34 mV above the balanced vcas at ff_hot and 25 mV below it at ss_cold, leaving M2 99 mV of margin. Fix: the sensing PMOS in weak inversion (8u/0.5u) and the divider at 0.515 vdd, chosen from a VSG sweep at the five corners. vcas is now within -15 to +6 mV of its balanced value.
- With the real reference in place of ideal laws, the 6-to-7 step at ss_cold fell to 1.08 dB nominal and 0.94 dB in 5 of 16 mismatch samples, while ff_cold and ff_hot kept it at 2.3 to 2.4 dB. The ladder current's loop part rises for slow MOS, so the ss drops came out about 1.5 % long, and the step there moves about 0.11 dB per 1 %. Fix: ilad takes 21 core and 9 loop fingers (was 20 and 10) and the last segment is 2 mV shorter. Worst of 16 samples: 1.16 dB at ss_cold and 2.84 dB at ff_cold, and the law still holds within 1.8 % of V0 (0.6 + 0.4 T/300 K).
- The 6-to-7 step fell under 1 dB on the worst samples at ss, -40 C with vdd at 1.2 and 1.32 V (0.987 and 0.924 dB, wcs passives as at ss_cold), where no corner ran. Cause: at code 6 M3 is in weak inversion beside M2 in moderate inversion, so its share of the signal moves about 0.04 dB per mV of the last tap's drop and with M2's overdrive. The drop grew 6 % from 1.08 to 1.32 V with the reference core's current, and it carried the loop current's rise for slow MOS (205 mV below vcas slow against 192 mV fast at -40 C and 1.08 V). A wcs rppd lowers the VGA current and M2's overdrive with it. Attempts, worst of 16 samples on the codes bench (`signoff sim`, lna_core extracted):
  1. The last segment alone 7 % shorter: 1.009 dB at ss, -40 C, 1.32 V, wcs, and 2.941 dB at ff, -40 C, 1.08 V, bcs. Met by 0.009 dB, not kept.
  2. The drop held at its 1.08 V value at 1.32 V (the string scaled, as a cascode on the core's M2 would do; an ideal hold of M2's drain keeps the core current within 0.3 % over the supply): 1.295 dB slow, but 3.194 dB at ff_cold. At a fixed drop M3's share grows with vdd, because the VGA current and x rise, and the drop's own rise offsets most of it.
  3. ilad 24 core and 6 loop fingers, string 5.8 % longer: 1.148 and 2.856 dB on the locked passives, but 0.895 dB at ss, 85 C, 1.32 V, wcs and 0.879 dB at sf there, and 3.109 dB at fs, -40 C, 1.08 V, bcs. 23/7 and 25/5 fell between and beyond.
  4. ilad 22 core and 8 loop fingers, string 1.6 % longer, last segment 16.445 um: 1.067 dB at ss, -40 C, 1.32 V, wcs, 1.085 dB at ss, 85 C, 1.32 V, wcs and 2.934 dB at ff, -40 C, 1.08 V, bcs. Kept, with the design rows step_min_supply and step_max_supply.
- Not fixed: at fs, -40 C, 1.08 V with bcs passives the largest step reaches 3.107 dB on the worst sample (2.939 dB with the 21/9 mix). Over MOS, rppd, supply and temperature the 6-to-7 step spreads wider than 1 to 3 dB can take on the samples once the slow end is held; the fs end is high because the PMOS follower puts vcas 69 mV above its ff value, which lifts M1's current and M2's overdrive. It is listed in signoff/pending.
- The chain two-tone post rejected a record of 39.9986 ns against its 40 ns window. Fix: the bench saves from 19 ns.
- The code-change envelope needs 16 samples a period and rejected a 70 ps step. Fix: the bench steps at 60 ps.

## Model and its bench
- The first response fit put a zero and a pole pair below the band (a1 -4.3, f0 135 MHz), which matched the band to 0.1 dB but read as no circuit does, and its corners were off by 2 pi because s was taken in GHz without it. A wideband sweep (1 MHz to 20 GHz) showed both blocks as band-pass: the coupling capacitors and the mixer's series 2 pF make a high-pass corner near 150 MHz (LNA) and 60 MHz (VGA), and the poles lie near 2 and 4 GHz. Fix: the form a1 (s/wh)/(1 + s/wh)/(1 + s/(q w0) + s^2/w0^2), fitted over both bands within 0.02 dB, with the corners taken from the roots in hertz.
- The first a3 came out with its sign against a1 turned, so a compressive LNA ran as an expansive one. A test with a known cubic of each sign found it. Fix: the sign of Re(a3/a1) is applied to a1's sign.
- The model two-tone failed its floor check (IM3 1.7e-5 V over 1.9e-6 V in the empty bins), because its IM3 at -45 dBm lies below ngspice's default vntol of 1 uV and the window opened before the 60 MHz high-pass had settled. Fix: vntol 1e-12 in the model deck, and the window from 60 to 100 ns.
- The VGA's two-tone levels were set from the faulty first fit, so the VGA saw 4.4 mV per tone for -45 dBm where the chain puts 12 mV at lna_out, and its IM3 sat 18.6 dB over the floor. Fix: levels from the corrected fit.
- The VGA's two-tone at every code, in the bench, failed the floor check at ff_cold codes 1 and 2 (15 to 19 dB), where the VGA is most linear. The empty bins beside the IM3 products hold the tones' leakage from a gain drift of about -97 dBc, which rises with the square of the level: the rectified swing moves the slow bias nodes (vsteer through 25 kohm into 4.6 pF, M1's gate through 20 kohm) for about 100 ns after the tones start. A tighter reltol and a 2.5 ps step left it unchanged. Sixteen copies also took 4.7 minutes a corner. Fix: the bench takes the VGA's two-tone at code 7 alone (its IM3 is 25 dB or more over the floor at every corner) and the other codes take M1's cubic referred to the input; make model-sweep runs every code with the window opening 200 ns after the tones start.
- The circuit fault first tried for the model (M1's source on vss, so Rs1 bypassed) made the VGA so nonlinear that the LNA, measured in place before it, gave an IM3 slope of 2.3 dB/dB at ss_cold, and the bench stopped without a figure. The transistor chain there gave -21.9 dBm. Fix: the bench prints its slopes and the configuration judges them in two rows of their own (2.85 to 3.15 dB/dB), so that a bad circuit still moves the model's figures; the planted fault is the milder slip of Rs1 entered 52 um wide.

## The real chip in the NF figure
Figures in this section are from `signoff sim signoff/ducvga.toml` on the bench named, lna_core extracted and the rest from the schematic, at the nominal device unless samples are named.
- Cwin on rf_in was drawn 13.4 um square, 270 fF, against the 190 fF of its own label. Cause: the side was not recomputed from the label. Fix: 11.2 um (190 fF); NF at ss_hot fell from 4.568 to 4.488 dB (noise). Cwin was later resized with Cin (below).
- The pad cost 0.15 dB: NF at ss_hot rose from 4.336 dB (the signed-off design) to 4.481 dB with rf_pad (100 fF and the kit's two diodes).
- The gate resistance as drawn (MN's rows on Metal1 only, fed at one end) put NF at ss_hot at 4.720 dB with the pad. Fix: a Via1 on every finger, Metal1 and Metal2 straps on the outer gate rows, fed at their middle; MN 1.93 ohm, MP 1.59 ohm, MA 17.6 ohm at 27 C from `make gate-resistance`, and NF 4.568 dB.
- Power under mismatch missed with the matched replicas at the first LNA current (4.20 mA at tt): 16 samples gave 7.43 to 8.25 mW (power), the worst where the LNA current was 9.7 % high. Cause: the 4-finger replica's sigma (3.4 % of the LNA current) on a 7.69 mW nominal. A larger replica draws in proportion to its area, so the worst sample is least near a 0.23 mA replica and still over 8 mW at 4.2 mA. Fix: ilna 5 % lower (LNA 3.98 mA): 7.12 to 7.94 mW.
- NF design row (4.3 dB at the nominal device), attempts in order, ss_hot / ff_hot (noise):
  1. pad, stiff gate feed, Cwin fixed and the matched replicas: 4.493 / 4.446 dB, missed.
  2. plus Rs1 halved to 10 ohm with its replica: 4.306 / 4.253 dB, missed by 0.006 dB.
  3. plus the LNA current 5 % lower for the power row: 4.368 / 4.323 dB; plus RF 10 % longer (3.08 um): 4.233 / 4.188 dB, met at the five corners. Rs1 at 13.3 and 15 ohm instead gave 4.290 and 4.319 dB at ss_hot.
  4. RD 10 % lower (below) cost 0.018 dB: 4.251 / 4.208 dB. `make crossings` then gave 4.354 dB at ss, 1.08 V, 85 C, wcs and 4.336 dB at ff, 1.08 V, 85 C, wcs: both missed. Cause: the reference's currents are voltages over rppd, so at wcs rppd the LNA and VGA currents fall with it.
  5. The LNA law on equal core and loop shares (core rising with temperature): 4.336 dB at the worst crossing. Cin 24 to 16 pF with its bottom plate: 4.312 dB. RF 16 % over the match (3.25 um): 4.250 dB at the worst crossing and 4.152 / 4.035 dB at ss_hot / ff_hot, S11 -10.01 dB at ss_cold. Kept.
- Rs1 halved put the VGA's and the chain's IM3 slope at ss_cold at 3.17 and 3.18 dB/dB (model), over the 3.15 row. Cause: with less degeneration the VGA gain rose 1.3 dB and M2 left its weakly nonlinear region at -35 dBm per tone. Fix: RD 228 to 205 ohm; the slopes fell to 3.07 dB/dB and the chain IIP3 on transistors rose from -11.47 to -11.03 dBm at ss_cold.
- With Rs1 halved, the model bench's VGA two-tone at ff_cold put the low-level IM3 18 dB over the empty bins, short of the 20 dB the fit needs. Cause: the rectified swing moves M1's gate bias, which settles through Cc and Rb1 for about 70 ns, and leaks into the bins beside the products; a 5 ps step and reltol 1e-5 left it unchanged. Fix: the record runs to 140 ns and the window opens at 100 ns (28 dB).
- The planted fault of the VGA (Rs1 entered four times wide) was no longer caught: at 2.5 ohm the chain IIP3 rose to -5.8 dBm at tt and -9.8 dBm at ss_cold (model), and the low-level IM3 fell under the floor check at ff_cold. RL entered twice as long or four times its value moved the chain IIP3 by less than 0.6 dB, M1R twice as wide and Rs1R four times wide raised it, and Rs1 a quarter as wide left it at -12.2 dBm. Fix: the fault is now M1R entered with two fingers for four (M1 well above its current), which gives -18.5 dBm at ss_cold and -15.4 dBm at tt; RD entered twice as long gave -24.4 dBm.
- Halving Rs1 cost the mid codes linearity: the model sweep on the cards of the whole run gives code 6 -14.3 to -18.1 dBm (was -12.9 to -16.6 dBm) and code 5 -15.6 dBm at ss_cold, under the -15 dBm that the specification holds at code 7 only. Not fixed: code 7 holds -11.66 dBm, and the datasheet tells an AGC to step from 7 to 4; the low-gain mode is the planned answer for input range.
