# ducvga

ducvga is a variable-gain receive front end for an NB-IoT sensor node on IHP SG13G2 at 1.2 V. It covers 729 to 960 MHz and 1805 to 2170 MHz from one 50 ohm input and drives a mixer input. An inverter LNA with rppd shunt feedback is followed by a current-steering cascode VGA whose gain is set in eight steps by a 3-bit code. A weak-inversion auxiliary NMOS beside the LNA's main NMOS is meant to cancel the pair's g3 by derivative superposition. A constant-gm reference with its start-up biases every block. All devices are sg13_lv MOS, rppd and cap_cmim.

The circuit moves the architecture of "A Design of NB-IoT Dual Band CMOS Low Noise Amplifier with Variable Gain" (J. Koo, Chonbuk National University, 2018, sections 3.2 to 3.4) from 1.8 V to 1.2 V. At 1.2 V a self-biased inverter does not fit, because VTN plus VTP reaches 1.2 V slow and cold, so the NMOS gate is AC coupled and biased from a replica. A stacked NMOS and PMOS cascode does not fit either, so the VGA is an NMOS cascode with an rppd load.

```
             vdd
              |
rf_in --Cin--+-- lna_core ---- lna_out --Cc--> vga_core ---- rf_out --> mixer input
 50 ohm      |   inverter, aux, RF   |           ^ vcas  ^ vsteer
             +-- Cn, Ca, bias, RL, dampers       |       |
                      ^ ilna, iaux               |       |
cgm_ref ---- mirror outputs ---------------> steer_ladder <-- sel[7:0] <-- code_decoder <-- code[2:0]
```

## Results

All figures are from the schematic (lna_core is not drawn yet) and come from one whole run, `signoff run signoff/ducvga.toml`, on the commit that carries this table. Its verdict is SIGNOFF OPEN: every row that fails stands in signoff/pending with its reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Chain transient gain, 900 MHz, code 7 (dB) | at least 15 | 20.80 | 18.92 | 18.29 | 20.63 | met |
| Voltage gain, both bands, code 7 (dB) | at least 15 | 17.48 | 15.82 | 13.89 | 17.87 | open at ss_cold |
| Noise figure, both bands, code 7 (dB) | at most 4.5 | 4.40 | 5.44 | 4.63 | 3.56 | open at ss_hot, ss_cold |
| S11, both bands, code 7 (dB) | at most -7 | -10.30 | -9.67 | -8.67 | -11.63 | met |
| Gain range, 900 MHz (dB) | at least 12 | 14.29 | 14.15 | 13.89 | 14.44 | met |
| Gain range, 1.9 GHz (dB) | at least 12 | 13.70 | 13.56 | 13.21 | 13.95 | met |
| Smallest step (dB) | at least 1 | 1.69 | 1.86 | 1.74 | 1.95 | met |
| Largest step (dB) | at most 3 | 2.09 | 2.22 | 2.03 | 2.31 | met |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 1.14 | 1.31 | 1.26 | 1.06 | met |
| Rollett abs(delta) | at most 1 | 0.44 | 0.42 | 0.47 | 0.47 | met |
| Reference current after start-up (uA) | at least 10 | 50.0 | 61.1 | 32.5 | 46.9 | met |
| Total supply power (mW) | at most 8 | 6.14 | | | | met |
| Chain IIP3, model (dBm) | at least -15 | | | | | not built |
| Model against transistors (dB) | at most 1 | | | | | not built |
| LNA IIP3 gained by the aux (dB), stretch | at least 6 | 0.00 | | | | missed |
| S11, stretch (dB) | at most -10 | -10.30 | -9.67 | -8.67 | -11.63 | missed at ss_hot, ss_cold |

Under mismatch (16 fixed-seed samples at each corner) the gain range is at least 13.38 dB at 900 MHz and 12.69 dB at 1.9 GHz, and every step lies between 1.25 and 2.80 dB. The decoder's logic bench, reset test and flow rows are not built yet.

The benches also print figures that are no rows, here from the same run at tt. The ac bench gives the LNA's own gain as 12.8 to 14.7 dB over both bands and the smallest VDS minus VDSsat of the LNA NMOS, M1 and M2 as 118 mV (M1; the codes bench, at its code-7 operating point, gives 116 mV). The lna_ip3 bench gives the LNA alone an IIP3 of 0.66 dBm with the aux biased.

## Sign-off

The project needs `signoff`, the tested sign-off command installed on the machine. Only its last line SIGNOFF PASS means signed off; OPEN means that everything that fails is listed in signoff/pending. signoff/ducvga.toml is the one configuration, of kind models. It includes signoff/ducvga.limits.toml, the locked limits, unchanged.

## Commands

Build the netlists and print the typical-corner figure of every bench:

```
make typical
```

Run the tests, that is the measurement package's pytest suite and then `signoff run` whole on each configuration in signoff/:

```
make check
```

`.ci/run` installs pytest where it is missing and calls `make check`. The EDA tools (ngspice, xschem, Yosys, signoff) and the IHP kit are taken from the machine image.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | one schematic and symbol per cell: ducvga, lna, lna_core, vga_core, steer_ladder, cgm_ref, and the code_decoder symbol |
| rtl/code_decoder.sv | the decoder, the only source of its netlist |
| scripts/ | Yosys mapping of the decoder, its SPICE writer, and the symbol writer that made the box symbols (their files say so) |
| benches/ | plain ngspice decks, one per bench, with the mixer-input load, the code drive and the operating-margin print |
| ducvga_meas/ | Python measurement code run by the benches: S11, two-port S with Rollett K, NF from .noise, two-tone IIP3, code steps |
| tests/ | pytest suite of the measurement code; tests/cases/ holds inputs written for it |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table and design failure notes |

## CI

`.ci/run` prints its wall time at its end. In a clean clone with an empty HOME on an 8-core machine it took 84 s: about 2 s of pytest, a few seconds of netlisting and 80 s of bench simulation over the four corners and the mismatch samples.
