# OTA schematic and benches

The amplifier's schematic is written by `make schematic` from the committed sized design, `designs/ota.sized.toml`, into `build/spice/ota.spice`. The netlister takes every connection from the `ota` topology in `src/diggmid/topology.py` and writes one device line per unit finger (4 um wide), so the schematic has the same 82 fingers that the arrays will have and the same finger width as the gm/ID tables. The schematic holds only kit devices.

| Port | Net inside |
|---|---|
| VDD | sources and bodies of mirrors A and B |
| VSS | sources and bodies of the NMOS devices |
| INP, INN | gates of M2 and M1 |
| OUT | drains of MB2 and MC2 |
| IABC | drain and gate of the MT1 diode, gate of the tail MT2 |

The inner nets are TAIL (the pair's common source), D1 and D2 (the pair's drains, on the diodes of mirrors A and B) and DC (the drain of MA2 on the diode of mirror C).

## Benches

Both benches are plain ngspice decks under `benches/`. They run by hand from the project's root (`ngspice -b benches/gm.sp` after `make schematic`), where their `.lib` line loads the typical models, and under `signoff`, which drops that line and supplies the corner's models, temperature and VDD. The ideal sources of the benches (1 uA into IABC from VDD, VCM of 0.6 V, and 0.6 V holding the output) stay in the benches.

| Bench | Analysis | Figure |
|---|---|---|
| `gm.sp` | DC sweep of INP by +-1 mV around VCM, INN at VCM, output held at 0.6 V | gm_us, the slope of the output current |
| `noise.sp` | `.noise` of the output current, sensed by a CCVS of 1 ohm into the 0.6 V source, referred to the INP source | vn_10k_nv, at 10 kHz |

ngspice prints the noise spectra as densities in V/rtHz. The benches read only ports and their own sources, so they run unchanged on the extracted netlist once the layout exists.

## Results on the schematic

These are the figures of `signoff run signoff/ota.toml` on the schematic, in the commit that added this page. The rows are met at every corner. They stay open in `signoff/pending` until the layout is extracted, and the schematic items (gm_tt/schematic, gm_corners/schematic, noise/schematic) gate CI meanwhile.

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| gm_tt | 12 to 20 uS | 16.0 uS | tt_27 |
| gm_corners | 9 to 24 uS | 13.4 uS (highest 18.1 uS at ff_m40) | ss_125 |
| noise | at most 150 nV/rtHz | 109 nV/rtHz | ss_125 |

## Prediction check

`make check-prediction` (run by `make test`) runs its own ngspice deck of the sized schematic at the five corners, an operating point, the same +-1 mV DC sweep and a `.noise` at 10 kHz, and compares them with the sizing's predictions from the gm/ID tables. The gm predicted is the EKV closed form with the slope factor n (`src/diggmid/analysis/ekv.py`), and the noise is the sum of the table drain noise of the pair and of the three mirrors, referred through the table gm. The check fails when gm lies more than 25 % or the noise more than 35 % from ngspice at any corner, and when a run fails or the sized design is missing or cannot be read. The table below is the output of `make check-prediction` in the commit that added this page.

| Corner | gm, EKV form (uS) | gm, ngspice (uS) | Error | Noise, tables (nV/rtHz) | Noise, ngspice (nV/rtHz) | Error |
|---|---|---|---|---|---|---|
| tt_27 | 17.84 | 16.02 | +11.4 % | 82.9 | 83.6 | -0.8 % |
| ss_m40 | 20.13 | 17.00 | +18.4 % | 68.3 | 68.8 | -0.8 % |
| ss_125 | 14.43 | 13.38 | +7.9 % | 108.7 | 109.4 | -0.7 % |
| ff_m40 | 21.08 | 18.06 | +16.7 % | 66.5 | 67.0 | -0.8 % |
| ff_125 | 14.96 | 13.99 | +6.9 % | 106.8 | 107.0 | -0.2 % |

The table noise lands within 1 % of ngspice, because both come from the same models at the same bias. The EKV form runs 7 % to 18 % high, most at -40 C. The pair sits deep in weak inversion (inversion coefficient 0.02 to 0.07), where the form is close to 1/(n UT), and the tables' gm/ID at the pair's bias lies 11 % to 20 % under 1/(n UT) with n taken from the steepest subthreshold slope (27.5 against 32.1 /V at tt_27, from the tables of the same commit). The sizing itself uses the table gm (15.8 uS at tt_27, 1.4 % under ngspice), not the closed form.

The slope_factor fault (`tests/faults/slope_factor.patch`) drops n from the formula. The closed form then rises by n, about 1.2, and lands 29 % to 44 % above ngspice, so the check fails at every corner. `signoff`'s faults check applies the patch to a copy and runs `make check-prediction` there.
