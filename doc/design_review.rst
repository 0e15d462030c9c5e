Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and the plan was corrected. A second review of the plan added two cases. The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it with its result so far. Results are from the schematic (``signoff sim signoff/ducvga.toml BENCH --corner CORNER``), with lna_core not yet drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - R1
     - Headroom at 85 C: every I R drop and overdrive scales as 1/(mu R), so the VGA stack goes into triode at 1.08 V and the LNA NMOS drain meets its VDSsat.
     - risks gain and IIP3
     - ss_hot is ss, 1.08 V, 85 C with bcs rppd. The reference core runs in weak inversion, so its current is n UT ln(K)/R and every I R drop scales with n UT (1.19 hot) rather than 1/(mu R) (1.5). vcas comes from a wide-swing replica.
     - ac prints the margins: LNA NMOS, M1 and M2 hold 117, 67 and 158 mV at ss_hot. M1 has 37 mV at ss_cold.
   * - R2
     - Minimum gain: M3 = 4 x M2 caps attenuation at 14 dB, and code 0 from a separate diode gives an 11.6 dB range under mismatch. M3 leaks at code 7 when cold.
     - blocks the range row under mismatch
     - M3 is 8 x M2 (19 dB ceiling). Code 0 is the top tap of the string that hangs from vcas. Code 7 holds vsteer at vss through an NMOS.
     - codes with 16 samples: range at least 13.2 dB at every corner, at least 12.7 dB under mismatch (ss_cold, 1.9 GHz).
   * - R3
     - NF counted low; at ss_hot, 1.9 to 2.17 GHz, it reaches 4.3 to 4.9 dB.
     - risks the NF row
     - LNA current 3.6 mA, Cn and Ca 6 pF. Still open: the stability dampers added about 0.4 dB and the LNA gain sits at 12.8 to 14.7 dB.
     - noise: 4.40 dB at tt, 5.44 dB at ss_hot, 4.63 dB at ss_cold, 3.56 dB at ff_cold. The nf row is pending.
   * - R4
     - Chain IIP3 is set by the VGA, not the LNA, and reaches about -17 dBm at ss_cold with an undegenerated M1.
     - risks the IIP3 row
     - M1 has 20 ohm rppd degeneration (gm Rs near 0.4).
     - The model's iip3_dbm is not built yet (pending). lna_ip3 gives the LNA alone 0.66 dBm at tt and -3.96 dBm at ss_hot.
   * - R5
     - LNA gain not designed: with only ro at lna_out the gain floats between corners.
     - risks IIP3 and NF
     - RL is a drawn 400 ohm rppd to a 10 pF AC ground.
     - ac prints the LNA gain: 12.8 to 14.7 dB at tt, 11.3 to 13.8 dB at ss_cold. Below the planned 14 to 16 dB window; the damper at lna_out costs about 1 dB.
   * - R6
     - Cin of 10 pF caps S11 at -13.4 dB and gives about -9.9 dB at ff_cold.
     - misses the S11 stretch row
     - Cin is 24 pF.
     - ac: S11 -10.3 dB at tt, -9.7, -8.7 and -11.6 dB at ss_hot, ss_cold and ff_cold. The binding -7 dB holds. The -10 dB stretch row is missed at both ss corners.
   * - R7
     - CI time: 30 samples at four corners take the whole CI budget.
     - blocks the 30-minute CI
     - 16 samples a corner and all eight codes in one run.
     - codes at one corner with its 16 samples takes about 21 s of wall time on 8 cores (about 7 s a run at one thread). The whole CI wall time is in the README.
   * - S1
     - Binding chain rows are never run with the extracted LNA core, so a drawn core that raises NF would still pass.
     - hides layout effects on binding rows
     - Not built yet: lna_core is not drawn. Once it is, every chain deck that feeds a binding row includes the netlist that CI extracts, and those figures say extracted.
     - Listed in signoff/pending as extracted_chain.
   * - S2
     - A string current with gm R held constant scales 0.6 cold and 1.5 hot while the steering pair follows n UT, so the code 7 to 6 step goes to 3.3 dB cold and 1.1 dB hot.
     - risks the step rows at the corners
     - The reference core is in weak inversion, so the string current is PTAT and each tap drop is n UT ln(K) times a resistor ratio.
     - codes: nominal steps 1.69 to 2.09 dB at tt, 1.86 to 2.22 at ss_hot, 1.74 to 2.03 at ss_cold, 1.95 to 2.31 at ff_cold. Under mismatch the worst are 1.25 dB (ss_cold) and 2.80 dB (ff_cold). The locked step rows at every corner keep the case.
   * - A1
     - The LNA two-port is only conditionally stable above 4 GHz (K 0.67 at 10 GHz), because the pair's Cgd dominates the reverse transfer.
     - fails the stability row
     - Series RC dampers at g (100 ohm, 0.2 pF) and at lna_out (200 ohm, 0.1 pF). This adds to the plan.
     - stability: K at least 1.06 (ff_cold), 1.14 at tt. The cost shows in the nf row.
   * - A2
     - The auxiliary transistor cannot raise the LNA IIP3, because the inverter's gate g3 is already small and the output-voltage terms under the 5.5x swing dominate.
     - misses the aux_ip3 stretch row
     - None found in three attempts (see the failure notes). The aux stays at 10u and 2.7 uA.
     - lna_ip3: aux_gain_db 0.004 dB at tt, at most 0.012 dB at the other corners.
