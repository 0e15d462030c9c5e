# ducvga

ducvga is a variable-gain receive front end for an NB-IoT sensor node on IHP SG13G2 at 1.2 V. It covers 729 to 960 MHz and 1805 to 2170 MHz from one 50 ohm input and drives a mixer input. An inverter LNA with rppd shunt feedback is followed by a current-steering cascode VGA whose gain is set in eight steps by a 3-bit code. A weak-inversion auxiliary NMOS beside the LNA's main NMOS is meant to cancel the pair's g3 by derivative superposition. A reference with its start-up gives every block the current law that its stage needs. All devices are sg13_lv MOS, rppd and cap_cmim, with the kit's bond pad and ESD diodes at the RF input.

The circuit moves the architecture of "A Design of NB-IoT Dual Band CMOS Low Noise Amplifier with Variable Gain" (J. Koo, Chonbuk National University, 2018, sections 3.2 to 3.4) from 1.8 V to 1.2 V. At 1.2 V a self-biased inverter does not fit, because VTN plus VTP reaches 1.2 V slow and cold, so the NMOS gate is AC coupled and biased from a replica. A stacked NMOS and PMOS cascode does not fit either, so the VGA is an NMOS cascode with an rppd load.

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

## Design

- RF input pad (rf_pad): the kit's 80 um bond pad with diodevdd_2kv to vdd and diodevss_2kv from vss, and its capacitance to the substrate as an estimated 100 fF wire load. rf_in is the pad. No ESD event is simulated.
- LNA: NMOS 168u and PMOS 200u at 3.98 mA (tt), RF 455 ohm, and a 25 ohm rppd (RISO) between the drains and the core's output, outside the feedback loop. RISO raises the output port's resistance, which holds Rollett K above 1.3 with no shunt damper in band. RL (1.3 kohm to a 10 pF AC ground) sets the LNA gain. The aux (12u) shares the main NMOS's diffusion. The gate resistance of each device, estimated from the drawn core (`make gate-resistance`: MN 1.93, MP 1.59, MA 17.6 ohm at 27 C), sits at the core's gate pins, and the NMOS replica is four of MN's fingers.
- VGA: M1 134u with 10 ohm degeneration, M2 120u, M3 600u and RD 205 ohm. Its current holds I(M1) RD at about 0.34 V at every corner, set through a replica of four of M1's fingers. vcas comes from a flipped voltage follower that balances the margins of M1 and M2, and the tap string and code 0 hang from that one node.
- Ladder: a 2u rppd string at 20 uA with taps 30 to 225 mV below vcas. vsteer is slew-limited by 25 kohm into 4.6 pF, and the tap drivers break before they make.
- Reference: a weak-inversion beta multiplier (PTAT/R) with its start-up and a VGS/R loop. Each output sums the two in its own finger ratio: ivga on the I RD law, ilna in equal shares so that the LNA current rises at the hot corners where NF binds, ilad with tap drops on about V0 (0.56 + 0.44 T/300 K), mostly from the core so that the last tap moves little with the MOS corner.

The design review and its covering runs are in doc/design_review.rst, the failures met on the way in doc/failures.md.

## Results

The figures come from one whole run, `signoff run signoff/ducvga.toml` on commit ff6364d, verdict SIGNOFF PASS. signoff/pending holds one item of the project's own, a step found outside CI (below). In that run lna_core is extracted from its layout (capacitance only) and every other block is simulated from its schematic, with rf_pad at the input and the gate-resistance estimate at the core's pins, so every chain figure below is on the extracted core (extracted). The model rows judge the Verilog-A model whose parameters the model bench fits at the same corner (model). The decoder rows run once, on its RTL and gate netlist and through the ORFS flow.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Chain transient gain, 900 MHz, code 7 (dB) | at least 15 | 23.83 | 22.22 | 24.64 | 24.68 | 22.32 | met |
| Voltage gain, both bands, code 7 (dB) | at least 15 | 19.80 | 18.45 | 19.90 | 21.36 | 18.59 | met |
| Noise figure, both bands, code 7 (dB) | at most 4.5 | 3.42 | 4.15 | 2.88 | 2.63 | 4.03 | met |
| S11, both bands, code 7 (dB) | at most -7 | -10.27 | -10.24 | -10.01 | -10.47 | -10.06 | met |
| Gain range, 900 MHz (dB) | at least 12 | 15.24 | 15.18 | 15.20 | 15.25 | 15.16 | met |
| Gain range, 1.9 GHz (dB) | at least 12 | 14.61 | 14.57 | 14.58 | 14.73 | 14.54 | met |
| Smallest step (dB) | at least 1 | 1.74 | 1.76 | 1.37 | 1.95 | 1.72 | met |
| Largest step (dB) | at most 3 | 2.40 | 2.39 | 2.43 | 2.52 | 2.35 | met |
| Gain range under mismatch, 900 / 1900 MHz (dB) | at least 12 | 15.02 / 14.39 | 14.96 / 14.34 | 14.95 / 14.32 | 15.04 / 14.52 | 14.94 / 14.31 | met |
| Steps under mismatch (dB) | 1 to 3 | 1.61 to 2.44 | 1.64 to 2.44 | 1.23 to 2.50 | 1.91 to 2.76 | 1.69 to 2.47 | met |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 1.35 | 1.41 | 1.33 | 1.35 | 1.38 | met |
| Rollett abs(delta) | at most 1 | 0.38 | 0.40 | 0.42 | 0.34 | 0.39 | met |
| Reference current after start-up, smallest branch (uA) | at least 10 | 19.2 | 22.8 | 12.7 | 17.7 | 16.8 | met |
| Total supply power (mW) | at most 8 | 7.41 | | | | | met |
| Chain IIP3, code 7, model (dBm) | at least -15 | -8.73 | -10.58 | -11.67 | -8.38 | -9.19 | met |
| Model against transistors, code-7 gain (dB) | at most 1 | 0.011 | 0.010 | 0.013 | 0.008 | 0.010 | met |
| Decoder bench, mismatches on RTL and gates | at most 0 | 0 | | | | | met |
| Decoder reset test, unknown outputs | at most 0 | 0 | | | | | met |
| Decoder setup slack, slow and fast, 5 % derate (ns) | at least 0 | 155.43 | | | | | met |
| Decoder hold slack, slow and fast, 5 % derate (ns) | at least 0 | 364.73 | | | | | met |
| Decoder routing violations | at most 0 | 0 | | | | | met |
| LNA IIP3 gained by the aux (dB), stretch | at least 6 | -0.005 | | | | | missed |
| S11, stretch (dB) | at most -10 | -10.27 | -10.24 | -10.01 | -10.47 | -10.06 | met |

Mismatch is 16 fixed-seed samples at each corner. The configuration adds rows of the design's own, met in the same run at every corner unless the row says otherwise:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Smallest VDS - VDSsat of the LNA NMOS, M1 and M2 (mV) | at least 50 | 152.2 | ss_hot |
| Chain IIP3 on transistors, -45 dBm per tone, from the model bench (dBm) | at least -13 | -11.20 | ss_cold |
| IM3 slopes of the model bench's four two-tones, -45 to -35 dBm (dB/dB) | 2.85 to 3.15 | 2.979 to 3.091 | ff_cold, ff_hot |
| Code-change settling to 0.5 dB of the static gain, 7 to 0, 0 to 7, 7 to 3, 3 to 4, 4 to 3 (ns) | at most 1000 | 917.8 | ss_cold, 7 to 3 |
| Gain excursion beyond the two codes' static gains (dB) | at most 0.5 | 0.057 | ss_hot |
| Noise figure at the nominal device, both bands, code 7 (dB) | at most 4.3 | 4.15 | ss_hot |
| Voltage gain under mismatch, code 7 (dB) | at least 15 | 18.30 | ss_hot, sample 3 |
| S11 under mismatch, code 7 (dB) | at most -7 | -9.83 | ss_cold, sample 10 |
| Noise figure under mismatch, code 7 (dB) | at most 4.5 | 4.20 | ss_hot, sample 13 |
| Smallest VDS - VDSsat under mismatch (mV) | at least 50 | 145.3 | ss_hot, sample 16 |
| Total supply power under mismatch, tt only (mW) | at most 8 | 7.94 | tt, sample 10 |
| Smallest step under mismatch, ss with wcs passives, -40 and 85 C, vdd 1.2 and 1.32 V (dB) | at least 1 | 1.067 | ss_cold, -40 C, 1.32 V, sample 3 |
| Largest step under mismatch, ff_cold at vdd 1.08 and 1.2 V (dB) | at most 3 | 2.934 | ff_cold, 1.08 V, sample 16 |

The benches print more than the rows, here from the same run. The LNA alone gives 16.1 to 17.6 dB at 729 MHz and 13.7 to 15.4 dB at 2.17 GHz, and the chain droops 3.5 to 5.2 dB between them. The model reads the chain IIP3 up to 0.57 dB below the transistors (and 0.01 dB above them at ff_cold), and its gain at every code lies within 0.24 dB of theirs. The power bench meters each block at tt: LNA 3.97 mA, VGA 1.66 mA, reference 0.50 mA (of which the VGA's replica M1R 0.11 mA), ladder 0.04 mA. The LNA's replicas MNR and MAR draw 0.29 and 0.02 mA. The lna_ip3 bench gives the LNA alone an IIP3 of 0.90 dBm at tt. The thinnest margins of the run are the power under mismatch (0.06 mW) and the gain steps across the supply, 0.07 dB inside their limits at each end.

Records made outside CI, each by its make target on the same circuits:

- `make crossings` (doc/crossings.md): the short benches at ten crossings of the supply, temperature and passive ranges, lna_core extracted, with the design's headroom and NF-margin rows. Every row is met at each of them, NF at 4.25 dB or less (ss, 1.08 V, 85 C, wcs rppd), against the 4.3 dB design row. The S11 stretch (-10 dB) is missed at the five crossings with wcs rppd, -9.42 dB at worst (ff, 1.08 V, 85 C, wcs); it is a stretch row and the crossings are a record. The smallest step there is 1.33 dB (ss, 1.08 V, 85 C, wcs) and the largest 2.55 dB (ff, 1.08 V, 85 C, wcs).
- `make noise-budget` (doc/noise_budget.md): the noise terms at ss_hot and 2.17 GHz, lna_core extracted.
- `make aux-sweep` (doc/aux_sweep.md and doc/aux_sweep.csv): the LNA IIP3 against the aux gate bias at tt, schematic.
- `make model-sweep` (doc/model_sweep.md and doc/model_sweep.csv): P1dB and IIP3 for every code at every corner from the model, with the VGA's a3 at each code from its own transistor two-tone. Code 7 gives -11.67 dBm or better; code 6, where the steering pair is most unequal, gives -14.4 to -18.1 dBm, below -15 dBm at tt, ss_cold and ff_cold, and code 5 -15.3 dBm at ss_cold (the row bounds code 7 only). The model leaves out the VGA's output clipping. At code 7 the transistors compress at a lower input power than the model's P1dB. With the cards of the whole run it took 31 to 34 minutes of wall time on five cores.

The gain steps were also run once outside CI, on the codes bench with its 16 samples over MOS tt (typical passives), ss, ff, sf and fs, -40 and 85 C, 1.08 and 1.32 V, and rppd and MIM both bcs or both wcs, with scratch configurations of `signoff sim` that are not kept. Every step stays within 1 to 3 dB except at fs, -40 C, 1.08 V with bcs passives, where the largest reaches 3.107 dB on the worst sample. That vertex is in signoff/pending: no tap law holds both ends of the 6-to-7 step there on the samples, because the slow PMOS lifts vcas and with it M2's overdrive.

The datasheet is doc/datasheet.md. Its plots (doc/datasheet/) are drawn by `make datasheet-plots` from the whole run's records, the model sweep and the aux sweep.

## Model

model/ducvga.va (compiled by `make model` with OpenVAF) models the chain as two voltage blocks. In each, the control voltage (input plus input-referred noise) drives a1 vc + a3 vc^3, which reaches an ideal output through a high-pass corner and a pole pair above the bands. The LNA block has an R || C port; the VGA block takes its coefficients from its code. The model bench (`python3 -m ducvga_meas.model`, decks in benches/model/) runs at each corner:

- the transistor chain at every code, with the LNA in place between the port and the VGA, the LNA's output impedance, and the chain's and the LNA's noise at code 7;
- the VGA alone at every code, from the LNA's Thevenin output into the mixer input, and its noise at code 7;
- two-tones at 900 and 950 MHz of the transistor chain (and so the LNA in place) and of the VGA alone at code 7, at -35 and -45 dBm per tone at the port or the same swing at the VGA's input;
- the fits, then the Verilog-A chain's gain per code, noise and two-tone.

It prints gain_error_db (code 7, 900 MHz and 1.9 GHz), iip3_dbm (the model's chain two-tone at code 7), the same on transistors, the gain error at every code, and every fitted coefficient. The other codes take M1's cubic referred to the VGA's input; `make model-sweep` gives each code its own from a longer two-tone.

## Logic

The decoder is checked in Icarus (`iverilog -g2012`) on two views: the RTL, and the gate netlist that Yosys maps onto the kit's cells (build/decoder/code_decoder.v) with the kit's Verilog cell models. The logic bench runs both testbenches on both views and sums their counts.

- The self-checking testbench compares sel with a one-hot reference model written in the bench. It applies every code and then every ordered pair of codes (all 64), and checks sel 5 ns after each change, 136 checks per view.
- The reset test gives each code its own decoder instance, with the pins driven from time zero as the analog benches' static code drive does. Every sel line must be 0 or 1 from 2 ns on, sampled ten times at 1 ns steps, and each line that is ever x or z counts as one unknown output.

flow/run.sh runs the stock ORFS flow (platform ihp-sg13g2) on rtl/code_decoder.sv from synthesis to a routed GDS in a fresh build/flow. Setup is timed at the slow Liberty corner (1.08 V, 125 C) and hold at the fast one (1.32 V, -40 C) in one run, with a derate of 0.95 early and 1.05 late. The SDC times the code to sel paths against a virtual clock of 520.8 ns, because the receiver's AGC writes the gain code at most once per NB-IoT sample (1.92 MS/s). The input delay is 20 % of the period, for the AGC's register and its wiring, and the output delay 50 %, so that sel has settled by the middle of the sample. The core is 59.5 x 56.7 um, because the stock power grid needs at least 53.6 um each way. The flow took 35 s of wall time on two cores.

## Planted faults

Each is a patch that signoff applies to a copy, and each is caught in the run above:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/ladder_segment_length.patch | a tap segment drawn twice its length | step_max |
| tests/faults/vga_replica_half.patch | the VGA's replica M1R entered with two of M1's fingers for four | iip3 (model, -18.51 dBm at ss_cold) |
| tests/faults/decoder_outputs_swapped.patch | the terms for codes 4 and 5 swapped in the RTL | logic_bench (68 mismatches) |
| tests/faults/aux_gate_strapped.patch | the aux gate strapped to the main gate in the layout | lvs (lna_core configuration) |

## Layout

lna_core is drawn by layout/lna_core.tcl in Magic from the kit's generators: the main NMOS row with the aux fingers at its end, sharing source and drain diffusion, the PMOS fingers in one row, and RF and RISO beside the drains, with guard rings as substrate and well ties. `signoff run signoff/lna_core.toml` passes DRC and LVS, extracts the core and holds its K row (1.33 or more at the five corners), and catches the planted layout fault. The core measures 55.36 x 11.56 um (640 um2, reported, not binding). The outer gate rows of MN and MP carry Metal1 and Metal2 straps with a Via1 on every finger, fed at their middle, so that the gate resistance stays near 2 ohm (scripts/gate_resistance.py, `make gate-resistance`). scripts/layout_rules.py measures LU.b and the wide-line metal spacing on the built GDS in CI.

![lna_core layout, generated by scripts/layout_png.py](doc/lna_core_layout.png)

## Sign-off

The project needs `signoff`, the tested sign-off command installed on the machine. Only its last line SIGNOFF PASS means signed off; OPEN means that everything that fails is listed in signoff/pending. signoff/ducvga.toml, of kind models, holds the chain and includes signoff/ducvga.limits.toml, the locked limits, unchanged. signoff/lna_core.toml, of kind analog, holds the drawn core and includes signoff/lna_core.limits.toml.

## Commands

Build the netlists and the core's GDS, and print the typical-corner figure of every bench:

```
make typical
```

Run the tests, that is the measurement package's and the layout rules' pytest suite, the layout rules on the built GDS, and then `signoff run` whole on each configuration in signoff/:

```
make check
```

`.ci/run` installs pytest and the klayout module where they are missing and calls `make check`. `make logic` and `make flow` run the decoder's two command benches by hand. The record targets (crossings, noise-budget, aux-sweep, model-sweep), `make gate-resistance` and datasheet-plots run outside CI, and datasheet-plots needs matplotlib. The EDA tools (ngspice, xschem, Yosys, Magic, netgen, KLayout, Icarus, OpenROAD with ORFS, OpenVAF, signoff) and the IHP kit are taken from the machine image.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | one schematic and symbol per cell: ducvga, rf_pad, lna, lna_core, vga_core, steer_ladder, cgm_ref, and the code_decoder symbol |
| layout/lna_core.tcl | the Magic script that draws lna_core |
| rtl/code_decoder.sv | the decoder, the only source of its netlist |
| scripts/ | Yosys mapping of the decoder and its SPICE writer, the symbol writer, the EXTBlock fix-up of the GDS, the layout rules, the layout picture, the gate-resistance estimate, the record targets (crossings, noise budget, aux sweep, model sweep) and the datasheet's plot generator |
| benches/ | plain ngspice decks, one per bench, with the mixer-input load and the code drive; benches/model/ holds the model bench's decks; the decoder's two Icarus testbenches |
| model/ducvga.va | the Verilog-A model of the chain, an LNA block and a VGA block |
| flow/ | the decoder's ORFS configuration, SDC and run script |
| ducvga_meas/ | Python measurement code run by the benches: S11, two-port S with Rollett K, NF from .noise, two-tone IIP3 with the slope check, code steps and code-change settling, the model bench and its block fits, the decoder's Icarus runner and the flow report reader |
| tests/ | pytest suite; tests/cases/ holds inputs written for it, tests/faults/ the planted faults |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet and its plots, design review, failure notes, generated records and the layout picture |

## CI

`.ci/run` prints signoff/pending first and its wall time at its end. In a clean clone with an empty HOME on an 8-core machine it took 754 s on commit 4d73178, within the 30 minutes allowed: about 8 s of pytest, a few seconds to netlist, draw and check the core, 433 s for the chain's specification rows (the model bench takes about 2.5 minutes a corner, and the mismatch rows run ac, noise and codes with 16 samples at five corners and codes at six more supply and temperature points), 302 s for its three faults, and about 10 s for the core's configuration. Both configurations ended SIGNOFF PASS, and every fault was caught (step_max 4.72 dB, iip3 -18.51 dBm, logic_bench 68, lvs). The run's values.csv was identical to that of the run on ff6364d behind the results table. The commit after it only adds the pending printout to `.ci/run` and this paragraph.
