# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix. Figures are from the schematic at the typical corner unless a corner is named.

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
- Seen: Rollett K fell to 0.67 at 10 GHz.
- Cause: above a few GHz the gate-drain capacitance of the 250 um of inverter gate dominates the reverse transfer, and the 400 ohm feedback no longer damps it.
- Fix: series RC dampers, 100 ohm with 0.2 pF at g and 200 ohm with 0.1 pF at lna_out. K is now 1.06 or more at every corner. The cost is about 0.4 dB of NF and 0.9 dB of chain gain at tt, which is why the nf row is still open.

## Auxiliary transistor does not raise the LNA IIP3
- Seen: the aux moves the LNA IIP3 by 0.004 dB at tt (0.66 dBm with it, 0.66 dBm with its gate grounded).
- Cause: a DC derivative run of the inverter shows that its gate-driven third derivative (0.021 A/V3) is small because the NMOS and PMOS terms partly cancel. The output-voltage term (0.0065 A/V3, times the cube of the 5.5x output swing) is about 50 times larger, and the cross terms and the 900 MHz capacitance add more (the IIP3 is 2.2 dBm at 90 MHz).
- Attempts: 10u at 2.7 uA (+0.004 dB); 10u to 100u at up to 300 uA (no gain, down to -0.15 dB); 300u at 60 uA in deep weak inversion (+0.016 dB for the aux itself, while its capacitance took S11 to -7.4 dB, NF to 5.0 dB and K to 0.82).
- Fix: none. The 10u aux was kept and the aux_ip3 stretch row stays unmet.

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
