Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan (R1 to R7). The first cut was then measured at every corner, at the crossings of the ranges and in time (C1 to C11), two probes of the VGA's cure added C12 and C13, and the revised plan was reviewed twice more (P1 to P10). S1 to S3, A1 and A2 are cases met while building, and M1 to M6 and L1 while building the model and the logic. The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it with its result.

Unless a row says otherwise, results come from one whole run, ``signoff run signoff/ducvga.toml`` on commit 6b6fa77, verdict SIGNOFF PASS. In that run lna_core is extracted from its layout (capacitance only) and every other block is simulated from its schematic. Core figures come from ``signoff run signoff/lna_core.toml`` on the same commit, verdict SIGNOFF PASS. Corners are tt, ss_hot, ss_cold, ff_cold and ff_hot, and mismatch is 16 fixed-seed samples at each corner. The rows R1 to L1 keep the figures of that run, on the design as it was then signed off. The design changed after it (the pad, the gate resistance, the replicas and the NF levers of D1 to D9), and the figures of the current design are in the rows D1 to P15 and in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 11 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - R1
     - Headroom at 85 C: every I R drop and overdrive scales as 1/(mu R), so the VGA stack goes into triode at 1.08 V and the LNA NMOS drain meets its VDSsat.
     - risks gain and IIP3
     - The VGA current holds I(M1) RD at 0.38 V (C12), vcas balances the margins of M1 and M2, and the LNA current is clamped hot (P3).
     - margin_min row (50 mV or more, every corner): 129.9 mV at ss_hot, 142.5 mV at ff_hot. Crossings: 133.4 mV or more.
   * - R2
     - Minimum gain: M3 = 4 x M2 caps attenuation at 14 dB, and code 0 from a separate diode gives an 11.6 dB range under mismatch. M3 leaks at code 7 when cold.
     - blocks the range row under mismatch
     - M3 is five times M2 (600u and 120u), code 0 is the vcas node itself, and code 7 holds vsteer at vss.
     - codes: range 15.33 dB (900 MHz) and 14.67 dB (1.9 GHz) or more; under mismatch 15.11 and 14.44 dB or more.
   * - R3
     - NF counted low; at ss_hot, 1.9 to 2.17 GHz, it reaches 4.3 to 4.9 dB.
     - risks the NF row
     - Budgeted at ss_hot and 2.17 GHz term by term (C3, P2, P10).
     - noise: 4.34 dB at ss_hot, 4.30 dB at ff_hot, 3.56 dB at tt. ``make noise-budget`` (doc/noise_budget.md) gives the terms at ss_hot and 2.17 GHz.
   * - R4
     - Chain IIP3 is set by the VGA, and reaches about -17 dBm at ss_cold with an undegenerated M1.
     - risks the IIP3 row
     - M1 keeps its 20 ohm rppd degeneration, and the VGA current law and balanced vcas hold its intercept (C7, C12).
     - chain_ip3_transistors row (-13 dBm or better): -11.70 dBm at ss_cold, -9.40 to -10.28 dBm elsewhere. The locked iip3 row, on the model: -12.18 dBm at ss_cold.
   * - R5
     - LNA gain not designed: with only ro at lna_out the gain floats between corners.
     - risks IIP3 and NF
     - RL is a drawn 1.3 kohm rppd to a 10 pF AC ground, beside the 25 ohm RISO.
     - ac: LNA gain 16.1 to 17.9 dB at 729 MHz and 13.9 to 15.8 dB at 2.17 GHz.
   * - R6
     - Cin of 10 pF caps S11 at -13.4 dB and gives about -9.9 dB at ff_cold.
     - misses the S11 stretch row
     - Cin is 24 pF.
     - ac: S11 -10.91 dB or better at every corner, so the -10 dB stretch row is met too.
   * - R7
     - CI time: 30 samples at four corners take the whole CI budget.
     - blocks the 30-minute CI
     - 16 samples a corner and all eight codes in one run.
     - The whole chain run took 7 min of wall time (41 CPU minutes) on 8 cores. The CI wall time is in the README.
   * - C1
     - Gain 13.89 dB at ss_cold, 2.17 GHz: the one PTAT core falls to 0.65x cold, and the LNA and VGA each lose 2.2 dB of gm.
     - binding gain row
     - Each output of the reference sums a PTAT/R current from the core and a VGS/R current from a small loop in its own finger ratio: ivga on the I RD law, ilna holding gm cold and clamped hot, ilad on the tap law.
     - startup: ilna 0.966, 1.180, 1.048 and 1.030 of tt at ss_cold, ss_hot, ff_cold and ff_hot; ivga within 3.6 % of its law. ac: gain 17.78 dB or more (ff_hot, 2.17 GHz).
   * - C2
     - The band droops 3.6 to 4.8 dB from 729 MHz to 2.17 GHz, from the stage poles and the lna_out damper.
     - binding gain and NF rows
     - No dampers. The ac bench prints the LNA and chain gain at 729 MHz and 2.17 GHz and the droop.
     - ac: chain droop 3.5 to 5.0 dB (ss_cold worst), chain gain at 2.17 GHz 17.78 dB or more, above the 17 dB line. The extracted core costs about 1 dB of LNA gain at 2.17 GHz against its schematic.
   * - C3
     - NF 5.44 dB at ss_hot and 4.8 to 4.9 dB at 85 C; the core makes 45 % of the output noise and the gate damper costs 0.4 dB.
     - binding NF row
     - Core resized (NMOS 168u, PMOS 200u), no dampers, RISO at the drains.
     - noise: 4.34 dB worst (ss_hot, 2.17 GHz). Noise budget there: PMOS 0.44, NMOS 0.33, RF 0.32, VGA 0.51 and RISO 0.08 of F - 1.
   * - C4
     - K came from RC dampers that load g and lna_out in band; K 1.06 at ff_cold is too thin for an extracted core.
     - stability row after extraction
     - RISO raises the output port's resistance outside the feedback loop (C11).
     - stability with the extracted core: K 1.40 or more, abs(delta) 0.45 or less. lna_core configuration, core_k row: 1.40 or more. Schematic core: 1.235 or more.
   * - C5
     - Code 7 to 0 shares charge between vsteer's and vcas's capacitors: vcas falls 0.35 V and the gain dips through -10 dB for 0.8 us at ss_cold.
     - chain function
     - One vcas node for M2, the string and code 0; vsteer slew-limited by a 25 kohm rppd into 4.6 pF; break-before-make tap drivers.
     - code_change (7 to 0, 0 to 7, 7 to 3, 3 to 4, 4 to 3): settling 853 ns or less (code_settle row, 1 us), excursion 0.067 dB or less (code_excursion row, 0.5 dB).
   * - C6
     - M2 keeps 3 mV of margin at ff, 1.08 V, 85 C with bcs rppd.
     - headroom
     - ff_hot is a locked corner; vcas balances M1 and M2.
     - ac at ff_hot: M1 149 mV, M2 142 mV.
   * - C7
     - Chain IIP3 -18.1 dBm at ss_cold on the core resized for NF: the VGA's intercept falls to 0.31 V with M1 at 25 mV of margin.
     - binding IIP3 row
     - VGA current on the I RD law, M2 120u, balanced vcas. The chain two-tone bench checks the IM3 slope between -35 and -45 dBm per tone.
     - chain two-tone of the model bench: -11.70 dBm at ss_cold, slopes 2.99 to 3.07 dB/dB.
   * - C8
     - Two-tone benches at -25 dBm read 0.7 dB low; a sweep short of 2.17 GHz passed; tones 2:1 apart passed as equal.
     - figures read wrong
     - -35 and -45 dBm with a slope check of 3 +- 0.15 dB/dB; both band edges required; tones equal within 1 %.
     - pytest: a truncated sweep, a steep IM3 slope, unequal tones, a complex S21 with phase, a larger upper IM3 product and a row with more values than its header, each with a known answer or a failure.
   * - C9
     - The aux moves the LNA IIP3 by 0.003 dB: the pair's output and cross terms are 160 times its gate term.
     - stretch row aux_ip3
     - None. The aux is kept small (12u, a few uA), and the sweep documents it.
     - ``make aux-sweep`` at tt: IIP3 0.99 to 1.01 dBm from aux off to 36 uA (-45 dBm per tone, slope checked to -35 dBm), largest change -0.021 dB. lna_ip3: aux_gain_db -0.004 dB.
   * - C10
     - A 0.5 ns skew of the top code bit passes through code 7 for about 100 ns on a 4 to 3 change.
     - application
     - The slew resistor and break-before-make filter it. The datasheet will tell the user to change the pins together.
     - One scratch run at tt with ideal bias laws, outside CI: 3 to 4 passes code 0 for 0.5 ns and dips 0.44 dB below the span, 4 to 3 passes code 7 and moves 0.04 dB.
   * - C11
     - Every shunt damper that reaches K of 1.05 costs 0.5 to 0.9 dB of NF at ss_hot.
     - binding NF and stability rows
     - RISO, 25 ohm rppd between the drains and the core's out, drawn at the drains. No dampers.
     - stability and noise as in C3 and C4. With the real VGA input at lna_out (whole chain, one scratch run outside CI): K 1.44 or more at the five corners.
   * - C12
     - Cure of C7: I(M1) RD held at 0.38 V, M2 120u, vcas balancing M1 and M2, within -40/+20 mV at ss_cold where it sits 19 to 59 mV below vdd.
     - binding IIP3 row, headroom
     - ivga law from the reference; vcas from a flipped voltage follower (an 8u/0.5u PMOS in its own well senses vcas against a 0.515 vdd tap, a 20u PMOS feeds vcas from vdd), shown stable with 60 degrees or more of phase margin.
     - ac: vcas against its balanced value -0.5, -12.0, -15.2, -4.3 and +3.1 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot; margins of M1 and M2 130 mV or more.
   * - C13
     - M3 of 240u or less cannot meet the range rows, and purely PTAT tap drops break the 6-to-7 step cold.
     - binding range and step rows
     - M3 600u with code 0 at vcas; tap drops on V0 (0.6 + 0.4 T/300 K).
     - codes: steps 1.35 to 2.55 dB nominal, 1.16 to 2.84 dB under mismatch.
   * - P1
     - The current budget lines summed to 8.16 mW.
     - binding power row
     - One total at tt; the power bench meters each block's supply.
     - power at tt: 7.36 mW (LNA 4.23 mA, VGA 1.67 mA, reference 0.20 mA, ladder 0.04 mA, decoder 1 nA).
   * - P2
     - The NF budget used the VGA term at 15 dB LNA gain while the chain ran at 13 dB at 2.17 GHz.
     - binding NF row
     - NF budgeted with the LNA gain at 2.17 GHz; no in-band damping.
     - ac: LNA gain at 2.17 GHz 13.9 dB at ss_hot; noise 4.34 dB there.
   * - P3
     - One gm-holding law grows the LNA current 1.5x hot, so the NMOS drain meets its VDSsat at ss_hot.
     - headroom
     - ilna clamped to 1.18 of tt at ss_hot. The PMOS overdrive is 0.24 V at tt against the 0.17 V asked (0.167 V on the NMOS): reaching it needs about 400u of PMOS, 1.2 pF at g and S11 near -7.65 dB, so it is not done.
     - ac: LNA NMOS margin 161.7 mV at ss_hot, 186 mV or more elsewhere.
   * - P4
     - With M2 near an inversion coefficient of 6.5, PTAT taps give a 3.1 dB first step hot.
     - binding step rows
     - Tap drops on the V0 law, first step near 2 dB.
     - codes as in C13.
   * - P5
     - A stiff vcas source cannot stop the charge-sharing dip, and a 7 to 0 to 7 bench cannot see a 3 to 4 change through 7 or 0.
     - chain function
     - Slew limiting and break-before-make; the code-change bench steps 3 to 4 and 4 to 3 and prints the excursion.
     - code_change as in C5.
   * - P6
     - A separate copy of vcas for the string brings back C5 or R2.
     - code change, steps under mismatch
     - One vcas node for M2, the string and code 0.
     - codes under mismatch and code_change as in C5 and C13.
   * - P7
     - PTAT tap drops break the cold 6-to-7 step, and the right law had no accuracy budget (0.11 dB per 1 %).
     - binding step rows
     - ilad is V0 (0.6 + 0.4 T/300 K) over an rppd. With the real reference the ss drops came out 1.5 % long and the 6-to-7 step fell to 0.94 dB under mismatch at ss_cold, so one finger moved from the loop to the core and the last segment is 2 mV shorter.
     - startup with a scratch rppd: the tap drop is within 1.8 % of V0 at the five corners and independent of the rppd corner. codes as in C13.
   * - P8
     - On a real vsteer node, x's signal reaches M3's gate through Cgs3 and the code-0 range at 1.9 GHz falls toward 12 dB on 1 pF.
     - binding range row at 1.9 GHz
     - 4.6 pF on vsteer; code 0 taken on the real node.
     - codes: range at 1.9 GHz 14.67 dB or more, 14.44 dB under mismatch.
   * - P9
     - A 150 ns slew time constant becomes 176 ns at ss_cold and fails the 1 us rule.
     - chain function
     - 25 kohm into 4.6 pF, about 115 ns at tt.
     - code_change at ss_cold: 7 to 0 settles in 800 ns, 7 to 3 in 853 ns.
   * - P10
     - Budget lines contradicted their figures: overhead current, VGA gain hot, the unbudgeted 0.25 dB of NF.
     - power and NF margins
     - Lines restated; the NF margin is the allowance for the extracted core and the bias sources.
     - noise at ss_hot: 4.19 dB on the schematic core and 4.34 dB with it extracted, so extraction takes 0.15 to 0.2 dB of the margin; 0.16 dB remains.
   * - S1
     - Binding chain rows never ran with the extracted LNA core.
     - hides layout effects on binding rows
     - lna_core is drawn (layout/lna_core.tcl), clean in DRC and matched in LVS, and the chain's configuration runs it extracted.
     - signoff run signoff/lna_core.toml: drc, lvs, pex and the core_k row pass; every chain row above is on the extracted core.
   * - S2
     - A gm R string current scales 0.6 cold and 1.5 hot while the steering pair follows its own curve.
     - risks the step rows at the corners
     - Superseded by the V0 law of P7.
     - codes as in C13.
   * - S3
     - The 6-to-7 step fell to 0.92 dB on the samples at ss, -40 C, 1.32 V, which no corner ran.
     - binding step row
     - ilad 22/8 core and loop fingers, string rescaled; rows step_min_supply, step_max_supply.
     - run on ff6364d: 1.067 and 2.934 dB.
   * - A1
     - The LNA is conditionally stable above 4 GHz (K 0.67 at 10 GHz).
     - fails the stability row
     - The first cut's RC dampers, since replaced by RISO (C11).
     - stability as in C4.
   * - A2
     - The aux cannot raise the LNA IIP3.
     - misses the aux_ip3 stretch row
     - None; see C9 and the failure notes.
     - lna_ip3 as in C9.
   * - M1
     - The model's blocks, fitted alone, must cascade to the transistor chain. The LNA is fitted in place at code 7 only, so the lower codes cascade a code-7 LNA with each code's VGA.
     - model agreement at low codes
     - None needed for the row, which is taken at code 7. The lower codes are printed for the review.
     - model bench: code-7 error 0.015 dB or less at the five corners; every code 0.21 dB or less, largest at code 0 and 1.9 GHz.
   * - M2
     - The model's IIP3 must follow the transistor chain's, whose IM3 comes 93 to 98 % from the VGA.
     - binding iip3 row
     - a3 of each block from its own two-tone at the chain's levels, with its sign against a1 from the IM3 phase (172 to 177 deg for the LNA, -167 to -171 deg for the VGA, both compressive).
     - model bench: model IIP3 -12.18 dBm at ss_cold against -11.70 dBm on transistors; the model reads 0.07 to 0.50 dB low at every corner.
   * - M3
     - The VGA's two-tone at every code in the bench leaves the mid codes' IM3 within 15 to 19 dB of the empty bins at ff_cold, where a gain drift from the slow bias nodes leaks the tones into them.
     - would void the model bench at ff_cold
     - The bench takes the VGA's two-tone at code 7 (25 dB or more over the floor); make model-sweep takes every code with the window opening 200 ns after the tones start.
     - model bench at the five corners; doc/model_sweep.md for every code.
   * - M4
     - A circuit fault that makes the VGA strongly nonlinear also bends the IM3 slope of the LNA measured in place, and a bench that refuses such a record gives the iip3 row no figure to miss.
     - fault coverage of the model
     - The slopes are printed and judged in two rows of their own (2.85 to 3.15 dB/dB). The planted fault, Rs1 entered 52 um wide (5 ohm for 20), moves the model's IIP3 to -16.76 dBm at ss_cold.
     - faults: vga_degeneration_wide caught by spec:iip3. Slope rows 2.987 to 3.068 dB/dB on the design. Superseded after D9: with Rs1 at 10 ohm that slip raised the chain IIP3, so the VGA's planted fault is now vga_replica_half (M1R entered with two fingers for four), caught by spec:iip3 at -18.57 dBm at ss_cold in the run on 0bf847a; slope rows 2.979 to 3.091 dB/dB there.
   * - M5
     - Partial steering makes the VGA less linear at some codes than at code 7, so the chain IIP3 at those codes can sit below the code-7 figure that the row judges.
     - datasheet figure, no row
     - None in the design; the datasheet gives IIP3 and P1dB for every code from the model with per-code a3.
     - make model-sweep (doc/model_sweep.md): code 6 gives -12.9 to -16.6 dBm (-16.6 at ss_cold, the VGA's input intercept 344 to 457 mV against 599 to 750 mV at code 7); code 7 gives -12.2 dBm or better. After D9 (Rs1 halved), the sweep on the cards of the run on 0bf847a gives code 6 -14.3 to -18.1 dBm (below -15 dBm at tt, ss_cold and ff_cold; intercept 300 to 415 mV) and code 5 -15.6 dBm at ss_cold; code 7 -11.66 dBm or better. The low-gain mode of D7 is the planned answer.
   * - M6
     - The datasheet claimed the model's chain P1dB (cubic terms only); on transistors the VGA's output clips first.
     - documents, no row
     - P1dB row withdrawn; the datasheet, model sweep and plot say the model leaves out the clipping.
     - none; documents only
   * - L1
     - Icarus 13 returns 1 from $isunknown on a known bit when the bit select is an expression, so a reset test written with it counts false unknowns.
     - logic_reset row
     - The reset test compares each line with 1'b0 and 1'b1 by case inequality.
     - logic bench: 0 unknown outputs on RTL and gates; a decoder with a floating and an undriven output gave 16.

The signed-off design was then read as a whole by one reviewer, with runs of its own (D1 to D9), and the plan's new section was reviewed by hand calculation (P11 to P15). Their rows below are covered by the whole run ``signoff run signoff/ducvga.toml`` on commit 0bf847a (verdict SIGNOFF PASS, lna_core extracted, the rest from the schematic) and by ``signoff run signoff/lna_core.toml`` on the same circuits (SIGNOFF PASS), unless a row names another run; ``make crossings`` is doc/crossings.md, run on the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 11 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - D1
     - NF was signed off with no gate or strap resistance in the LNA: the pair runs with the kit's rfmode=0, and the core is extracted for capacitance only.
     - binding NF row not shown
     - scripts/gate_resistance.py (``make gate-resistance``) estimates each gate from the sizes in layout/lna_core.tcl and the kit's sheet, contact and via resistances ("SG13G2 Process Specification", sections 2.7, 2.13 and 2.14): MN 1.93 ohm, MP 1.59 ohm and MA 17.6 ohm at 27 C (2.21, 1.84 and 20.1 ohm at 85 C). RGN, RGP and RGA in xschem/lna.sch place them at the core's gate pins in every chain bench, with their terms beside them. As first drawn (MN's rows on Metal1 only, fed at one end) NF at ss_hot was 4.72 dB, so the core was redrawn with a Via1 on every finger and Metal1 and Metal2 straps on the outer gate rows of MN and MP, fed at their middle (4.57 dB). rfmode=0 is kept: the kit's RF mode adds a fixed gate offset of about 40 ohm per device (41.7 ohm at MN, 24 ohm at MP), taken from its test structures and not divided over the 56 and 80 fingers, and gave 6.04 dB at ss_hot in the review's probe. The drawn estimate stands in for it.
     - noise at five corners and with 16 samples (D8). ``signoff run signoff/lna_core.toml``: SIGNOFF PASS after the redraw, DRC and LVS clean, core 55.36 x 11.56 um.
   * - D2
     - One replica finger (1:80) set the LNA's 4.2 mA with a sigma of 5.6 %, M1R (1:36) gave M1 5.2 %, and gain, NF, S11, power and margins were never run under mismatch.
     - power, NF and headroom under mismatch
     - MNR is four of MN's 3u fingers (1:14) and M1R four of M1's 2u fingers, with Rs1R scaled; the reference's ilna and ivga mirrors are scaled to feed them. The aux replica MAR was already 40 of MA's 3u fingers, and no other replica sets an RF device's current. The replicas draw 292, 108 and 20 uA at tt (power bench), and the LNA current was set 5 % lower (3.98 mA) so that the worst sample meets the power row. Design rows gain_mismatch, s11_mismatch, nf_mismatch, margin_mismatch (five corners) and power_mismatch (tt) run ac, noise and power with the 16 samples.
     - gain 18.30 dB or more, S11 -9.83 dB or less, NF 4.20 dB or less, margin 145.8 mV or more, power 7.12 to 7.94 mW at tt.
   * - D3
     - The IP has no enable pin.
     - integration blocker
     - Open: the next work item builds the enable with its off-current, wake-up and restart rows.
     - none yet
   * - D4
     - rf_in had no ESD protection and no DC path.
     - integration; NF and S11 rows
     - xschem/rf_pad.sch is a leaf cell with the kit's bondpad (80 um), diodevdd_2kv and diodevss_2kv, and its capacitance to the substrate as an estimated 100 fF wire load (TopMetal2 to Metal3 plate, fringe and diode straps, from the layer stack in "SG13G2 Process Specification", sections 2.16 and 2.17). ducvga's rf_in is the pad, and every chain bench drives its 50 ohm port into it. No ESD event was simulated. The pad cost 0.15 dB of NF at ss_hot (4.34 to 4.48 dB before the other changes).
     - ac, noise and stability at five corners with the pad: S11 -10.01 dB or less, so the -10 dB stretch row is still met at the five corners with 0.01 dB to spare. ``make crossings``: S11 -9.42 dB at ff, 1.08 V, 85 C, wcs, so the stretch is missed at five of the ten crossings, each with wcs rppd; they are a record, not a row.
   * - D5
     - The code-change post took each code's final gain from the last 50 ns of its interval and read 7 to 3 settling as 853 ns.
     - code_settle row read optimistic
     - benches/code_change.sp takes the final gains from 100 ns static runs of codes 7, 0, 3 and 4 and states it; the transient's own end gains are printed as residuals.
     - code_change: 915.6 ns at ss_cold (7 to 3), against 1000 ns.
   * - D6
     - The ac grid had no point at 729 MHz.
     - band edge
     - The ac and noise benches sweep each band between its edges (78 points from 729 to 960 MHz, 74 from 1805 to 2170 MHz), and the post requires all four edges as sweep points. The model bench's own decks, which fit the blocks and judge no band figure, still sweep 0.7 to 2.2 GHz.
     - ac and noise at five corners.
   * - D7
     - The gain control buys no input range; a low-gain mode was probed.
     - application; IIP3 at low gain
     - Open: the low-gain mode is not built yet.
     - none yet
   * - D8
     - The NF margin was 0.16 dB at ss_hot and thinner at some crossings, before the gate resistance, the pad and the replicas' mismatch took their share.
     - binding NF row
     - The design row nf_margin holds NF at 4.3 dB or less at the nominal device at every corner, with the gate resistance, the pad and the matched replicas in place. The levers are in D9.
     - nf_margin: 4.15 dB at ss_hot, 4.04 dB at ff_hot, 3.42 dB at tt. nf_mismatch: 4.20 dB or less. ``make crossings``: 4.25 dB or less (ss, 1.08 V, 85 C, wcs).
   * - D9
     - With the real items in, the binding NF row failed (4.87 dB at ss_hot in the review's probe).
     - binding NF row
     - The stiff gate feed (D1); Rs1 halved to 10 ohm with its replica; RF 2u x 3.25u, 455 ohm, 16 % over the match alone (S11 -10.01 dB, core K 1.33); Cin 24 to 16 pF with its bottom plate on rf_in; and the ilna law on equal core and loop shares, so that the LNA current is 1.05, 0.78, 1.11 and 1.13 of typical at ss_hot, ss_cold, ff_cold and ff_hot. The probe's 20 % hot rise was not built: the typical current is fixed by the power row under mismatch, and a linear mix of the reference's two currents reaches about 1.23 of typical at ss_hot at most. RD went from 228 to 205 ohm because Rs1 halved put the IM3 slope at ss_cold at 3.18 dB/dB. Each attempt and its figure is in doc/failures.md.
     - as D8; chain_ip3_transistors -11.19 dBm at ss_cold; IM3 slopes 2.979 to 3.091 dB/dB; lna_k 1.33 or more.
   * - P11
     - The NF buy-back counted the 2.8 dB of IIP3 margin to the specification, not the 1.3 dB left to the -13 dBm design row.
     - binding NF row
     - Rs1 halved took that share; with RD at 205 ohm the chain IIP3 on transistors is -11.19 dBm at ss_cold, so the design row keeps 1.8 dB. The low-gain mode waits for the NF outcome, which D8 now gives.
     - chain_ip3_transistors -11.19 dBm at ss_cold; the locked iip3 row on the model -11.66 dBm at ss_cold.
   * - P12
     - A replica at its device's current density draws in proportion to its area.
     - power row under mismatch; the NF lever
     - The replicas' currents are in the datasheet's power table (292, 108 and 20 uA). The 4-finger replicas gave 8.25 mW on the worst sample at 4.20 mA; the LNA current was lowered 5 % and NF bought back with the law and the other levers of D9, not with tt current.
     - power_mismatch: 7.94 mW at tt (sample 10), 7.41 mW nominal.
   * - P13
     - The low-gain switches' high-gain cost left out the 20 pF capacitor's bottom plate and its route.
     - binding NF row in high gain
     - Open: the low-gain mode is not built yet. Its NF cost is to be run with the plate and route as wire loads against the 0.15 dB that nf_margin leaves at ss_hot.
     - none yet
   * - P14
     - At -45 dBm per tone in low gain the chain's IM3 lies below ngspice's default vntol and the floor check.
     - low-gain IIP3 row and model fit
     - Open: the low-gain mode is not built yet.
     - none yet
   * - P15
     - The low-gain IIP3 row sat at code 0, the most linear code; code 6 is the least linear.
     - low-gain IIP3 claim and the AGC note
     - Open: the low-gain mode is not built yet.
     - none yet
