# ducvga datasheet

ducvga is a variable-gain receive front end for NB-IoT on IHP SG13G2 at 1.2 V. It takes 729 to 960 MHz and 1805 to 2170 MHz from one 50 ohm input and drives a mixer input with 23.8 dB of voltage gain at 900 MHz and maximum code (tt). A 3-bit code sets the gain in eight steps of about 2.2 dB over a 15.2 dB range. The RF input is the IP's own bond pad with the kit's ESD diodes.

The LNA is a CMOS inverter with rppd shunt feedback. Its NMOS gate is AC coupled and biased from a replica, and a small weak-inversion auxiliary NMOS sits beside the main NMOS for derivative-superposition g3 cancellation. The VGA is a degenerated NMOS transconductor (M1) under a current-steering cascode pair (M2 to the rppd load, M3 to vdd). The code moves the steering gate vsteer along an rppd tap string below the cascode bias vcas. A reference with its own start-up gives each block the current law its stage needs, and a decoder mapped onto the kit's standard cells turns the code into one-hot tap selects.

```
                          vdd
                           |
rf_in --+--Cin--+-- RG -- lna_core ---- lna_out --Cc--> vga_core ---- rf_out --> mixer input
 50 ohm |       |         inverter, aux,  |               ^ vcas  ^ vsteer
        |       |         RF, RISO        RL              |       |
     rf_pad     +-- Cn, Ca, bias replicas                 |       |
  bond pad,              ^ ilna, iaux                     |       |
  ESD diodes  cgm_ref -- ilna, iaux, ivga, ilad ----> steer_ladder <-- sel[7:0] <-- code_decoder <-- code[2:0]
```

## Sources of the figures

Every figure names its source:

- **extracted**: the chain on transistors with lna_core extracted from its layout (capacitance only) and every other block from its schematic, in the whole run `signoff run signoff/ducvga.toml` on commit ff6364d (verdict SIGNOFF PASS). All chain rows of that run use the extracted core.
- **model**: the Verilog-A model (model/ducvga.va), with its parameters fitted at each corner by the model bench of the same run, or by `make model-sweep` from that run's cards (doc/model_sweep.md).
- **schematic**: blocks run alone from their schematics, named where used.

The plots' footers name the newest commit whose files match the run's recorded inputs (the benches' decks, netlists, GDS and fault patches), so they can name a commit later than ff6364d where only other files changed.

Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and ff_hot (1.08 V, 85 C), with the rppd, MIM and HBT corners that signoff/ducvga.limits.toml gives each. Mismatch is 16 fixed-seed samples at each corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | RF input, 50 ohm: the IP's bond pad with ESD diodes to vdd and vss, AC coupled on chip (16 pF) |
| rf_out | output | VGA output to the mixer input, DC at about vdd - 0.34 V |
| code[2:0] | input | gain code, static CMOS levels, code 7 is maximum gain |
| vdd | supply | 1.2 V nominal |
| vss | ground | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Source impedance | | 50 | | ohm |
| Load | | mixer input: 2 pF in series, then 1 kohm in parallel with 150 fF to vss | | |
| Code changes | | at most once per 1 us | | |

## Code table

The decoder asserts one select line per code, and sel[k] closes the switch to tap k of the string. Gains are from rf_in to the mixer input at tt (extracted, codes bench). The tap voltages are the ladder's operating point at tt (schematic).

| code[2:0] | Select | Gain at 900 MHz (dB) | Gain at 1.9 GHz (dB) | vsteer |
|---|---|---|---|---|
| 000 | sel[0] | 8.60 | 6.16 | vcas (M3 at M2's gate voltage) |
| 001 | sel[1] | 10.89 | 8.46 | tap 1, 30 mV below vcas |
| 010 | sel[2] | 13.20 | 10.76 | tap 2, 66 mV below vcas |
| 011 | sel[3] | 15.60 | 13.12 | tap 3, 106 mV below vcas |
| 100 | sel[4] | 17.82 | 15.27 | tap 4, 144 mV below vcas |
| 101 | sel[5] | 19.89 | 17.22 | tap 5, 182 mV below vcas |
| 110 | sel[6] | 21.88 | 19.03 | tap 6, 225 mV below vcas |
| 111 | sel[7] | 23.84 | 20.77 | vss (M3 off) |

## Electrical characteristics

Minimum, typical (tt) and maximum over the five corners, at code 7 unless stated.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Voltage gain, rf_in to mixer input | lowest over both bands | 18.45 | 19.80 | 21.36 | dB | extracted, ac |
| Voltage gain | 900 MHz | 22.23 | 23.84 | 24.69 | dB | extracted, codes |
| Voltage gain | 1.9 GHz | 19.37 | 20.77 | 22.20 | dB | extracted, codes |
| Transient gain | 900 MHz, -45 dBm | 22.22 | 23.83 | 24.68 | dB | extracted, function |
| Noise figure | highest over both bands | 2.63 | 3.42 | 4.15 | dB | extracted, noise |
| Noise figure under mismatch | highest over both bands, 16 samples | 2.51 | | 4.20 | dB | extracted, noise |
| S11 | highest over both bands | -10.47 | -10.27 | -10.01 | dB | extracted, ac |
| S11 under mismatch | 16 samples | | | -9.83 | dB | extracted, ac |
| Voltage gain under mismatch | lowest over both bands, 16 samples | 18.30 | | | dB | extracted, ac |
| Gain range, codes 0 to 7 | 900 MHz | 15.16 | 15.24 | 15.25 | dB | extracted, codes |
| Gain range, codes 0 to 7 | 1.9 GHz | 14.54 | 14.61 | 14.73 | dB | extracted, codes |
| Gain step | both frequencies | 1.37 | 1.74 to 2.40 | 2.52 | dB | extracted, codes |
| Gain range under mismatch | 900 / 1900 MHz, 16 samples | 14.94 / 14.31 | | | dB | extracted, codes |
| Gain step under mismatch | 16 samples | 1.23 | | 2.76 | dB | extracted, codes |
| Gain step under mismatch across the supply | 16 samples: ss with wcs passives at -40 and 85 C, 1.2 and 1.32 V; ff_cold at 1.08 and 1.2 V | 1.067 | | 2.934 | dB | extracted, codes |
| Chain IIP3 | code 7, 900 and 950 MHz | -11.67 | -8.73 | -8.38 | dBm | model |
| Chain IIP3 | code 7, 900 and 950 MHz | -11.20 | -8.49 | -8.39 | dBm | extracted, model bench |
| LNA IIP3, LNA alone | 900 and 950 MHz | | 0.90 | | dBm | extracted, lna_ip3 |
| Rollett K, LNA | 10 MHz to 10 GHz | 1.33 | 1.35 | 1.41 | | extracted, stability |
| Rollett abs(delta), LNA | 10 MHz to 10 GHz | 0.34 | 0.38 | 0.42 | | extracted, stability |
| Reference current after start-up | smallest branch | 12.7 | 19.2 | 22.8 | uA | schematic, startup |
| Code-change settling to 0.5 dB of the static gain | 7 to 0, 0 to 7, 7 to 3, 3 to 4, 4 to 3 | 627 | 760 | 918 | ns | extracted, code_change |
| Gain excursion beyond the static end gains | same changes | 0.018 | 0.018 | 0.057 | dB | extracted, code_change |
| VDS - VDSsat, LNA NMOS, M1, M2 | smallest | 152.2 | 240.5 | 310.2 | mV | extracted, ac |
| VDS - VDSsat under mismatch | smallest, 16 samples | 145.3 | | | mV | extracted, ac |
| Supply power | | | 7.41 | | mW | extracted, power |
| Supply power under mismatch | 16 samples at tt | 7.11 | | 7.94 | mW | extracted, power |
| Model gain against transistors | code 7, 900 MHz and 1.9 GHz | 0.008 | 0.011 | 0.013 | dB | model bench |
| Decoder setup / hold slack | slow and fast, 5 % derate | | 155.4 / 364.7 | | ns | ORFS flow |

"Min" and "Max" are the lowest and highest of the five corners, so for NF and S11 the max is the worst. Under mismatch they are the lowest and highest of the 16 samples at all five corners. The LNA IIP3 and the supply power are run at tt alone.

## RF input pad

rf_in is the IP's own bond pad, the cell rf_pad: the kit's bondpad (80 um octagon), diodevdd_2kv from the pad to vdd and diodevss_2kv from vss to the pad. The kit names them for 2 kV HBM. No ESD event was simulated, so this datasheet claims no ESD rating of its own. The diodes also hold rf_in's DC level, with no resistor on the RF node.

The kit's pad model carries no capacitance, so the pad's capacitance to the substrate is placed as an estimated wire load of 100 fF (schematic, xschem/rf_pad.sch): TopMetal2 down to Metal3 over 5300 um2 at 12.7 aF/um2 (67 fF), the fringe of its 265 um edge (13 fF) and the Metal2 straps to the diodes (11 fF), 91 fF from the layer stack of "SG13G2 Process Specification" (sections 2.16 and 2.17), taken as 100 fF for the oxide's tolerance. The pad and its diodes are in every chain bench. They cost about 0.15 dB of NF at ss_hot (signoff sim, noise, before the other changes of the same revision; doc/failures.md).

## Gate resistance

lna_core is extracted for capacitance only, so the gate resistance of each LNA device is estimated from the drawn geometry by scripts/gate_resistance.py (`make gate-resistance`, from the sizes in layout/lna_core.tcl and the kit's sheet, contact and via resistances in "SG13G2 Process Specification", sections 2.7, 2.13 and 2.14) and placed at the core's gate pins in every chain bench:

| Device | Fingers | Feed | 27 C (ohm) | 85 C (ohm) |
|---|---|---|---|---|
| MN | 56 of 3u / 0.13u | Metal1 and Metal2 strap, a Via1 on every finger, fed at the middle | 1.93 | 2.21 |
| MP | 80 of 2.5u / 0.13u | the same | 1.59 | 1.84 |
| MA | 4 of 3u / 0.13u | Metal1 strap fed at one end | 17.6 | 20.1 |

The kit's MOS model runs with rfmode=0, which has no gate resistance of its own; its RF mode adds a fixed offset of about 40 ohm per device that is not divided over the fingers (doc/design_review.rst, D1). The gate resistances make 1.1 % of the output noise at ss_hot and 2.17 GHz (doc/noise_budget.md).

## Supply current

At tt, code 7 (extracted, power bench of the whole run):

| Branch | Current (mA) |
|---|---|
| LNA | 3.975 |
| VGA | 1.657 |
| Reference, all of it | 0.503 |
| of which the LNA's NMOS replica MNR (four of MN's fingers) | 0.292 |
| of which the VGA's replica M1R (four of M1's fingers) | 0.108 |
| of which the aux replica MAR | 0.020 |
| Ladder and vcas source | 0.037 |
| Total power | 7.41 mW |

Under mismatch (16 fixed-seed samples at tt) the total is 7.11 to 7.94 mW, against the 8 mW limit. The LNA current's sigma is about 3.4 %, set by the replica's area: a larger replica draws in proportion to its area, so the LNA current was set 5 % lower instead (doc/design_review.rst, D2 and P12).

## Curves

Every plot is generated by scripts/datasheet_plots.py (`make datasheet-plots`) from the records named in its footer.

![Gain against frequency for every code](datasheet/gain_codes.png)

The gain falls about 3.1 dB between 900 MHz and 1.9 GHz at tt (codes), because the LNA's output pole lies near 2.1 GHz and the VGA's pole pair near 4 GHz (model fits). Code 7 stays above 15 dB over both bands at every corner (extracted).

![Noise figure against frequency](datasheet/nf.png)

NF rises with frequency and is worst at 2.17 GHz and ss_hot, 4.15 dB against the 4.5 dB limit and the design's own 4.3 dB row, and 4.20 dB on the worst of the 16 mismatch samples (extracted). doc/noise_budget.md gives its terms there: the PMOS 0.45 of F - 1, the VGA 0.37, the NMOS 0.33, RF 0.29 and the gate resistances 0.03.

![S11 against frequency](datasheet/s11.png)

![Gain per code](datasheet/code_gain.png)

![Gain steps](datasheet/code_steps.png)

The smallest step is 6 to 7 at 1.9 GHz and ss_cold (1.37 dB; 1.23 dB on the worst mismatch sample), where the last tap, 201 mV below vcas there (225 mV at tt), leaves M3 a small share of M1's signal current in weak inversion (extracted). That step falls as vdd rises and with a wcs rppd, which lowers the VGA current: on the worst sample it is 1.067 dB at ss, -40 C, 1.32 V and 1.085 dB at ss, 85 C, 1.32 V, both with wcs passives, and the same step is largest at ff, -40 C, 1.08 V (2.934 dB).

![IIP3 and P1dB per code](datasheet/model_linearity.png)

IIP3 and P1dB per code are from the model (make model-sweep, doc/model_sweep.md), with the VGA's third-order coefficient taken at each code from its own transistor two-tone. Code 7 meets the -15 dBm of the specification at every corner (-11.67 dBm or better). The VGA is least linear at code 6, where M3 begins to take a share of the signal current, and its input intercept falls to 301 to 412 mV against 663 to 916 mV at code 7. The chain IIP3 at code 6 is then -14.4 to -18.1 dBm, below -15 dBm at tt, ss_cold and ff_cold, and code 5 reaches -15.3 dBm at ss_cold. Halving M1's degeneration for NF (D9) cost the mid codes about 1.5 dB here (code 6 was -12.9 to -16.6 dBm). The specification bounds code 7 only, so no row fails. An AGC that must hold -15 dBm at every code can step from 7 directly to 4 (-11.7 dBm or better). At ff_cold the VGA's cubic at codes 1 and 2 lies near a null and its IM3 slope leaves 3 +/- 0.15 dB/dB (3.53 and 2.77), so the -1.9 and -2.6 dBm figures there and their P1dB are not claimed. The model's P1dB comes from its cubic terms alone. On transistors the VGA's output clips first, so the chain compresses at a lower input power than the model's P1dB, which is not claimed.

![LNA IIP3 against aux bias](datasheet/aux_sweep.png)

The aux moves the LNA IIP3 by at most 0.023 dB from off to 36 uA (schematic LNA at tt, `make aux-sweep`, doc/aux_sweep.md).

![Gain through code changes](datasheet/code_change.png)

The gain settles within 0.5 dB of the new code's static gain in 918 ns or less and passes at most 0.057 dB beyond the two codes' static gains (extracted, code_change bench, which takes the static gains from short runs of each code).

![lna_core layout](lna_core_layout.png)

## Changes from the 1.8 V design

The architecture is that of "A Design of NB-IoT Dual Band CMOS Low Noise Amplifier with Variable Gain" (J. Koo, Chonbuk National University, 2018): the inverter-based resistive-feedback LNA with a multiple-gated transistor for g3 cancellation (section 3.2), the current-steering cascode VGA (section 3.3) and their combination (section 3.4). Moving it from 1.8 V to sg13_lv at 1.2 V changed three things.

**Current laws.** The first plan fed every block from one constant-gm reference. That law scales every I R drop and overdrive as 1/(mu R), about 1.5 times at 85 C with bcs rppd, and at 1.08 V the VGA stack went into triode (doc/design_review.rst, R1). Each output of the reference now sums a weak-inversion PTAT/R core and a VGS/R loop in its own finger ratio:

- ivga follows the I(M1) RD law, so the load drop stays near 0.34 V and M1 and M2 keep at least 152.2 mV of VDS over VDSsat at every corner (extracted, margin_min row);
- ilna takes the two in equal shares at tt, so that the LNA current rises at the hot corners, where NF binds (1.05 and 1.13 of typical at ss_hot and ff_hot), and falls at ss_cold (0.78), where NF, gain and headroom have room;
- ilad gives tap drops of about V0 (0.56 + 0.44 T/300 K). Purely PTAT drops broke the 6-to-7 step at the cold corners while the steering pair sits in moderate inversion (C13, P7), and the loop share is kept small because the loop current rises for slow MOS, which moves the last tap against the steering pair at -40 C (S3).

**VGA without a stacked cascode.** At 1.8 V the combined circuit of section 3.4 stacks an NMOS cascode and a PMOS cascode, each with its own steering pair, so that they reuse one current, and it also switches transistor widths to vary the gain. At 1.2 V VTN plus VTP reaches 1.2 V slow and cold, so neither a self-biased inverter nor the stacked cascode fits. The NMOS gate of the LNA is therefore AC coupled and biased from a replica, and the VGA is an NMOS cascode with one steering pair into a 205 ohm rppd load, varied by steering alone, with M1 degenerated by 10 ohm (R4, C7; halved from the first 20 ohm for NF, D9, with the chain IIP3 on transistors still at -11.20 dBm or better). Code 0 takes vsteer from the vcas node itself, so the minimum gain is set by the M3 to M2 ratio (five) and not by a second diode (R2).

**The aux finding.** The drain current of each transistor of the pair can be written as a double Taylor series in its gate and drain voltages, i = sum of g(m,n) vgs^m vds^n. With the drain swing vds = -A vgs at the LNA's output, the third-order term of the output current is g(3,0) - A g(2,1) + A^2 g(1,2) - A^3 g(0,3). The auxiliary transistor of section 3.2 addresses g(3,0) only. At our voltage gain of about 5.5 the output-voltage and cross terms are about 160 times the gate term, and the aux's own drain swing cancels about 90 % of its own gate term. With the output held at AC ground the same aux does cancel the gate term (+5.8 dB of IIP3, first cut at tt, schematic), so the technique works on the term that it addresses, and that term does not set this LNA's IIP3. The aux is kept at 12u and a few uA so that it costs no gain, NF or S11, and the aux_ip3 stretch row stays unmet (doc/failures.md, C9).

## Model

model/ducvga.va holds two modules, compiled by `make model` with OpenVAF. The LNA block has an R || C port and the VGA block an R || C input. In each, the control voltage vc (input plus input-referred noise) drives u = a1 vc + a3 vc^3, which reaches an ideal output through

    H(s) = a1 (s/wh) / (1 + s/wh) / (1 + s/(q w0) + s^2/w0^2)

with wh the high-pass corner of the coupling capacitors and w0, q the pole pair above the bands. The input noise density is en^2 (1 + (f/fn)^2). The VGA takes a1, a3, wh, w0 and q from its instance parameter code.

The model bench fits them at each corner: the LNA in place between the 50 ohm port and the VGA at code 7, the VGA alone per code from the LNA's Thevenin output (R || C, fitted at the same corner) into the mixer input, and two-tones of each block at the chain's levels for -35 and -45 dBm per tone at the port. The bench's own two-tone of the VGA is taken at code 7, and the other codes take M1's cubic referred to the VGA input. make model-sweep replaces those with two-tones of every code. The model's chain is compared with the transistor chain of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| LNA mid-band gain a1 (V/V) | -7.90 | -6.90 | -8.15 | -8.49 | -7.25 |
| LNA high-pass corner (MHz) | 192 | 170 | 164 | 255 | 177 |
| LNA pole pair f0 (GHz) / q | 8.93 / 0.213 | 9.14 / 0.224 | 7.89 / 0.216 | 9.76 / 0.208 | 9.54 / 0.217 |
| LNA port R (ohm) / C (pF) | 54.4 / 1.43 | 55.3 / 1.34 | 56.9 / 1.31 | 47.8 / 1.73 | 53.1 / 1.45 |
| LNA a3 (V/V^3) / input IIP3 (mV peak) | 95 / 332 | 176 / 229 | 172 / 252 | 95 / 345 | 124 / 279 |
| LNA input noise en (nV/rtHz) | 0.414 | 0.478 | 0.373 | 0.330 | 0.454 |
| VGA gain a1, code 7 / code 0 (V/V) | -2.316 / -0.390 | -2.162 / -0.367 | -2.523 / -0.425 | -2.365 / -0.401 | -2.084 / -0.354 |
| VGA pole pair f0 (GHz) / q, code 7 | 4.27 / 0.497 | 4.36 / 0.495 | 3.88 / 0.495 | 4.83 / 0.506 | 4.32 / 0.497 |
| VGA a3, code 7 (V/V^3) / input IIP3 (mV peak) | 3.86 / 894 | 6.43 / 670 | 7.67 / 662 | 3.75 / 917 | 4.37 / 797 |
| VGA input noise en (nV/rtHz) / fn (GHz) | 1.213 / 10.2 | 1.324 / 10.0 | 1.043 / 9.2 | 1.012 / 15.4 | 1.355 / 10.0 |
| Largest fit error, LNA / VGA (dB) | 0.011 / 0.012 | 0.010 / 0.011 | 0.012 / 0.015 | 0.008 / 0.008 | 0.010 / 0.011 |
| Gain error, code 7 (dB) | 0.011 | 0.010 | 0.013 | 0.008 | 0.010 |
| Largest gain error over the codes (dB) | 0.234 | 0.214 | 0.235 | 0.224 | 0.219 |
| Chain IIP3, model / transistors (dBm) | -8.73 / -8.49 | -10.58 / -10.01 | -11.67 / -11.20 | -8.38 / -8.39 | -9.19 / -8.98 |
| Chain IIP3 error (dB) | -0.24 | -0.57 | -0.47 | 0.01 | -0.21 |
| NF error at 900 MHz / 1.9 GHz (dB) | 0.03 / 0.14 | 0.02 / 0.12 | 0.01 / 0.06 | 0.04 / 0.24 | 0.03 / 0.14 |

The model reads the chain IIP3 up to 0.57 dB below the transistors, on the conservative side, and 0.01 dB above them at ff_cold. Its cubics are real, while the VGA's IM3 sits 171 to 174 deg from its fundamental and the LNA's 162 to 173 deg (both compressive). The LNA is fitted in place with the VGA at code 7 only, and the model's gain at the lower codes reads up to 0.24 dB low, at code 0 and 1.9 GHz.

## Application notes

- **Code changes and bit skew.** The ladder's tap drivers break before they make, and vsteer slews through 25 kohm into 4.6 pF (about 115 ns at tt), so a change such as 3 to 4 that passes through other codes while the bits skew stays within the two end gains. The code_change bench steps 7 to 0, 0 to 7, 7 to 3, 3 to 4 and 4 to 3 and settles within 918 ns of the static gains. A 0.5 ns skew of the top bit was run once, at tt with ideal bias laws on an early ladder revision, and not rerun on the final circuit. Hold the code static between changes and change it at most once per microsecond.
- **Decoder timing.** The code pins are timed against a virtual clock of 520.8 ns, one sample of the receiver's 1.92 MS/s, with 20 % of it for the AGC's register and wiring and 50 % left for the ladder. The stock ORFS flow at the slow and fast Liberty corners with a 5 % derate gives 155.43 ns of setup slack, 364.73 ns of hold slack and no routing violation.
- **Mixer-input load.** Every figure assumes the load in the operating conditions: 2 pF in series, then 1 kohm in parallel with 150 fF. rf_out sits at about vdd - 0.34 V, so the mixer input must be AC coupled, as the 2 pF of this load is. The VGA block of the model is fitted into this load only.
- **Area.** lna_core is drawn: 55.36 x 11.56 um (640 um2). The rest is not drawn. Its MIM capacitors sum to about 0.039 mm2 (Cin 16 pF alone 0.011 mm2), and the bond pad is 80 um across, so the front end without its pad is estimated at 0.05 to 0.07 mm2 with its devices and wiring. The decoder's ORFS core is 59.5 x 56.7 um, set by the stock power grid's minimum, for 12 cells. Area is reported and never binding.
- **Supply.** 7.41 mW at tt and 7.94 mW on the worst of 16 mismatch samples (extracted, power bench); the branches are in the supply table above.
- **ESD.** The pad's diodes are the kit's diodevdd_2kv and diodevss_2kv. No ESD event was simulated, and no rating is claimed beyond the kit's name for the devices.

## Not run

- The whole front end is not drawn. Only lna_core is laid out, extracted and run extracted (capacitance only, no resistance).
- ngspice has no periodic noise analysis; NF is from .noise at code 7 only. The model's noise is fitted at code 7 only.
- The model's S11 is fitted at 850 to 1000 MHz, where its dBm figures are taken, and is not claimed in the high band. The LNA block is fitted at code 7, and the model's gain at code 0 reads about 0.2 dB low at 1.9 GHz against the transistors.
- Model P1dB has only third-order terms. A transistor power sweep at code 7 compresses at a lower input power than the model's P1dB.
- The 0.5 ns bit-skew case was run once on an early ladder, and K with the real VGA input once in scratch (1.44 or more); neither is a CI bench.
- The aux sweep runs on the schematic LNA at tt.
- No ESD event was simulated; the pad's capacitance is an estimate from the layer stack, and the gate resistance an estimate from the drawn geometry, because extraction is capacitance only.
- The gain steps were also run once outside CI, on the codes bench with its 16 samples over MOS tt (typical passives), ss, ff, sf and fs, -40 and 85 C, 1.08 and 1.32 V, and rppd and MIM both bcs or both wcs (scratch configurations of `signoff sim`, extracted core). Every step stays within 1 to 3 dB except at fs, -40 C, 1.08 V with bcs passives, where the 6-to-7 step reaches 3.107 dB on the worst sample, over the 3 dB of the specification's step row (listed in signoff/pending). There the slow PMOS puts vcas 69 mV above its ff value (schematic operating point), which raises M1's current and M2's overdrive.
- Margins that are thin: the gain steps across the supply have 0.07 dB at each end (1.067 dB at ss, -40 C, 1.32 V, wcs; 2.934 dB at ff, -40 C, 1.08 V, bcs), S11 at ss_cold 0.01 dB to the -10 dB stretch row (missed at the five crossings with wcs rppd, doc/crossings.md), and power under mismatch 0.06 mW. NF at ss_hot has 0.35 dB to the limit and 0.15 dB to the design's own 4.3 dB row.
