# OTA results

The amplifier of `designs/ota.sized.toml` meets every binding row of its specification at all five corners, on the schematic and on the block's extracted netlist with capacitance only and with resistance and capacitance. The table gives each row's worst figure and its corner in the three runs.

| Column | Run |
|---|---|
| Schematic | `signoff run signoff/ota.toml` on the tree of commit ede8d95 (THD bench), before the block had a layout |
| Extracted, c | `signoff run --only spec` of a copy of `signoff/ota.toml` with `parasitics = "c"`, on the tree of the commit that added this page |
| Extracted, rc | `signoff run signoff/ota.toml` on commit 7b68343 (block), `parasitics = "rc"`, 449.6 fF and 7567 resistors of wiring |

| Row | Limit | Schematic | Extracted, c | Extracted, rc |
|---|---|---|---|---|
| gm_tt | 12 to 20 uS | 16.024 uS, tt_27 | 16.024 uS, tt_27 | 16.022 uS, tt_27 |
| gm_corners | 9 to 24 uS | 13.378 uS, ss_125 | 13.393 uS, ss_125 | 13.392 uS, ss_125 |
| gm_ratio | at least 34 dB | 35.439 dB, ff_m40 | 35.439 dB, ff_m40 | 35.432 dB, ff_m40 |
| gm_monotonic | 1 | 1 | 1 | 1 |
| noise | at most 150 nV/rtHz | 109.44 nV/rtHz, ss_125 | 109.40 nV/rtHz, ss_125 | 109.42 nV/rtHz, ss_125 |
| offset | sigma at most 3 mV | 2.064 mV, ss_125 | 1.725 mV, ss_125 | 1.725 mV, ss_125 |
| thd | at most 1 % | 0.7317 %, ff_m40 | 0.7318 %, ff_m40 | 0.7317 %, ff_m40 |
| supply | at most 4 uA | 3.567 uA, ff_125 | 3.573 uA, ff_125 | 3.573 uA, ff_125 |
| ro (stretch) | at least 20 MOhm | 4.520 MOhm, ff_m40, missed | 4.520 MOhm, ff_m40, missed | 4.520 MOhm, ff_m40, missed |
| psrr (stretch) | at least 40 dB | 73.37 dB, ff_125 | 73.35 dB, ff_125 | 73.34 dB, ff_125 |
| cmrr (stretch) | at least 60 dB | 61.35 dB, ff_m40 | 61.35 dB, ff_m40 | 61.36 dB, ff_m40 |
| icmr_low (stretch) | at most 0.5 V | 0.495 V, ss_m40 | 0.495 V, ss_m40 | 0.495 V, ss_m40 |
| icmr_high (stretch) | at least 0.8 V | 0.805 V, ss_m40 | 0.805 V, ss_m40 | 0.805 V, ss_m40 |
| area (stretch) | at most 2500 um2 | not drawn | 5245 um2, missed | 5245 um2, missed |

No row lost a fifth of its margin to the layout. The largest loss is the supply row's, 6 nA of its 433 nA margin at ff_125. The extracted devices carry their drawn source and drain areas (ad, as, pd, ps), which the schematic of that run left at zero, so their junctions leak at 125 C. The netlister now writes the same areas (section Schematic with junction areas), and the schematic draws 3.5729 uA at ff_125, as the extracted block does. The amplifier runs at microamps through nodes of femtofarads, so neither the capacitance nor the few ohms of the rc netlist move gm, noise or THD by more than 0.1 %. The offset sigma is lower after extraction, but both figures are 40-sample estimates with about 11 % sampling error each, and the extracted netlist lists its devices in another order than the schematic, so each device draws other mismatch values. The schematic run also found the offset by a fine DC sweep, and the extracted runs by Newton steps on the slope; on one sample the two give the same figure to seven digits.

The icmr rows pass by one 5 mV step of their benches at ss_m40.

The cmrr bench runs without mismatch, so its figures are those of a matched amplifier. With mismatch, some samples at ff_m40 fail the stretch row's 60 dB.

## Schematic with junction areas

The netlister gives every finger of the block's netlist, `build/spice/ota.spice`, its drain and source junctions from the placement record (`docs/arrays.md`, section Junction areas). The table gives each row's worst figure on that netlist before and after. Both columns come from `signoff sim signoff/ota.toml` with all ten benches, `--schematic -j 4`, at the five corners and with the offset bench's 40 samples, run on a clone of the named commit.

| Row | Limit | Without junctions, commit 1f3ecb0 | With junctions, commit 2b7fb90 | Change |
|---|---|---|---|---|
| gm_tt | 12 to 20 uS | 16.024 uS, tt_27 | 16.024 uS, tt_27 | 0 |
| gm_corners | 9 to 24 uS | 13.378 uS, ss_125 | 13.393 uS, ss_125 | +0.115 % |
| gm_ratio | at least 34 dB | 35.439 dB, ff_m40 | 35.439 dB, ff_m40 | 0 |
| gm_monotonic | 1 | 1 | 1 | 0 |
| noise | at most 150 nV/rtHz | 109.44 nV/rtHz, ss_125 | 109.40 nV/rtHz, ss_125 | -0.029 % |
| offset | sigma at most 3 mV | 2.0896 mV, ss_125 | 2.0908 mV, ss_125 | +0.059 % |
| thd | at most 1 % | 0.73175 %, ff_m40 | 0.73175 %, ff_m40 | 0 |
| supply | at most 4 uA | 3.5669 uA, ff_125 | 3.5729 uA, ff_125 | +0.169 % |
| ro (stretch) | at least 20 MOhm | 4.520 MOhm, ff_m40, missed | 4.520 MOhm, ff_m40, missed | 0 |
| psrr (stretch) | at least 40 dB | 73.37 dB, ff_125 | 73.35 dB, ff_125 | -0.031 % |
| cmrr (stretch) | at least 60 dB | 61.35 dB, ff_m40 | 61.35 dB, ff_m40 | 0 |
| icmr_low (stretch) | at most 0.5 V | 0.495 V, ss_m40 | 0.495 V, ss_m40 | 0 |
| icmr_high (stretch) | at least 0.8 V | 0.805 V, ss_m40 | 0.805 V, ss_m40 | 0 |

The largest change is the supply row's, +6 nA at ff_125, the leakage of the junctions at 125 C. The gm at ss_125 rises by the same leakage through the tail. No worst figure moves to another corner, and every row keeps its verdict. With the areas in place the schematic's supply at ff_125 matches the extracted block's 3.573 uA of the table above, so that loss of margin is the junctions' and not the wiring's.

## Cascoded mirrors

The cascoded design of `designs/ota_cascode.sized.toml` keeps the pair, the tail and mirror C of the block above, puts mirrors A and B at L = 8 um, and stands a wide-swing cascode over every mirror device, biased by a branch that copies I_ABC / 8 into two stacks of four fingers (`docs/ota-cascode-sizing.md`). It has no layout yet, so its figures are the schematic's. They come from `make cascode-figures` on a clone of commit 725cc62, which runs `signoff sim` of `signoff/ota.toml` with all ten benches at the five corners and the offset bench's 40 samples, with the cascoded schematic in place of the block's. That signs nothing off. The simple mirrors' column is the schematic with junction areas of the section above (commit 2b7fb90), run the same way, and the offset means of both come from the runs' sample logs.

| Corner | ro, simple (MOhm) | ro, cascoded (MOhm) | Offset mean, simple (mV) | Offset mean, cascoded (mV) | Offset sigma, simple (mV) | Offset sigma, cascoded (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 5.20 | 83.6 | 2.716 | 0.249 | 1.941 | 1.520 |
| ss_m40 | 4.76 | 51.7 | 1.878 | 0.246 | 1.994 | 1.527 |
| ss_125 | 6.13 | 106.9 | 3.474 | 0.296 | 2.091 | 1.583 |
| ff_m40 | 4.52 | 69.1 | 2.336 | 0.226 | 1.901 | 1.491 |
| ff_125 | 5.83 | 119.3 | 3.987 | 0.288 | 2.012 | 1.547 |

| Corner | Noise, simple (nV/rtHz) | Noise, cascoded (nV/rtHz) | Supply, simple (uA) | Supply, cascoded (uA) | gm, simple (uS) | gm, cascoded (uS) |
|---|---|---|---|---|---|---|
| tt_27 | 83.58 | 78.27 | 3.3260 | 3.5839 | 16.024 | 15.609 |
| ss_m40 | 68.82 | 63.58 | 3.0925 | 3.3359 | 17.001 | 16.738 |
| ss_125 | 109.40 | 103.11 | 3.4736 | 3.7325 | 13.393 | 13.027 |
| ff_m40 | 67.04 | 62.30 | 3.1959 | 3.4525 | 18.056 | 17.575 |
| ff_125 | 107.01 | 101.29 | 3.5729 | 3.8273 | 14.005 | 13.455 |

Every binding row holds on the cascoded schematic at every corner, and so does every stretch row that the schematic can judge (the area needs a layout). The output resistance rises 11 to 20 times, to 51.7 MOhm at ss_m40, its lowest corner, against the ro row's 20 MOhm. The offset's mean falls from 1.9 to 4.0 mV to 0.23 to 0.30 mV, because every mirror now copies at equal drain voltages. The five means share one sampling error of about 0.24 mV (sigma over the square root of 40, with the samples of one index drawn from one seed at every corner), so they do not show a systematic offset apart from it. The sigma falls by about a quarter, because the longer PMOS mirrors have more gate area. The noise falls by 5 to 8 %, because the longer PMOS mirrors have a lower gm/ID, and gm falls by 2 to 4 %. The supply rises by the two legs of the bias branch, to 3.827 uA at ff_125, which leaves 173 nA (4.3 %) of the supply row's 4 uA. Each leg carries 136 nA at tt_27 and 1 uA by hand, above I_ABC / 8, because MK1's drain sits at 0.6 V where MT1's sits at its gate voltage.

The other rows move little. The gm ratio is 35.61 to 36.64 dB against 35.44 to 36.29 dB, THD 0.34 to 0.72 % against 0.34 to 0.73 %, and cmrr rises from 61.35 dB to at least 74.11 dB. psrr falls at the cold corners, from 90.9 to 75.6 dB at ss_m40, and stays far above the stretch row's 40 dB. icmr_high rises at ss_m40, from 0.805 to 0.905 V.

The least saturation margin in ngspice is 22 mV, MA3 at ff_125 and 1 uA (`docs/ota-cascode-sizing.md`, section Saturation margins), so every device is saturated at every corner at 1 uA and 10 uA. The diode side of the PMOS mirrors is the tight spot, as the sizing page explains. At 100 nA, the bottom of the gm sweep, which the search does not judge, MA3 and MB3 sit 36 mV into triode at ff_125 in ngspice, and the gm ratio row still holds there (36.63 dB).

## Offset over the corners

The offset row binds only the sigma of the 40 mismatch samples at each corner. Their mean is the systematic offset, which the specification does not bind. The table gives both from `signoff run signoff/ota.toml` on commit 2fa8174 (run by `.ci/run` on a fresh clone, on the rc-extracted block), the mean read from the same run's sample logs by `make study`, whose sigma equals the reported one at every corner. Beside them stand the systematic offset of the hand analysis and of the project's own ngspice run of the schematic without mismatch, both from `docs/ota-sizing.md`.

| Corner | Sigma (mV) | Mean (mV) | Systematic by hand (mV) | Systematic, schematic in ngspice (mV) |
|---|---|---|---|---|
| tt_27 | 1.605 | 2.044 | 2.77 | 2.69 |
| ss_m40 | 1.651 | 1.206 | 1.89 | 1.85 |
| ss_125 | 1.725 | 2.782 | 3.53 | 3.44 |
| ff_m40 | 1.575 | 1.672 | 2.39 | 2.31 |
| ff_125 | 1.661 | 3.303 | 4.43 | 3.96 |

The offset comes from the mirrors, which copy at unequal drain voltages. Each diode sits at one gate-source drop, while MA2 drives the diode of mirror C and MB2 and MC2 sit at the output's 0.6 V. At tt_27 the hand analysis puts the PMOS diodes at 0.49 V, MA2 at 0.83 V and MB2 at 0.60 V, and MC1 at 0.37 V against MC2 at 0.60 V. Every output device therefore sits above its diode, and each copies more than its diode carries. Mirror C's copy of a copy adds the errors of A and C, where the output's own side has only B's, so the output sinks current at zero input, and the pair needs a positive input of a few millivolts to balance it. The offset grows at 125 C, where the diodes' gate-source drops are lowest (MA1 at 0.25 V at ff_125 by hand) and the drain voltages differ most.

The mean sits 0.64 to 0.66 mV below the schematic's systematic offset at every corner. The samples of one index draw their mismatch with the same seed at every corner (`.option seed` of each sample's deck), and their offsets correlate at 0.998 or more between corners, so the five means share one sampling error. Its standard error is about 0.26 mV (sigma over the square root of 40), so the shift is about 2.5 standard errors. The extraction does not cause it. The tt_27 deck of sample 1 from the same run, run again in ngspice with the mismatch switched off (`MC_MM_SWITCH=0`) on that run's extracted netlist, gives 2.693 mV, as the schematic does. The cascoded design holds every mirror device at one drain voltage, and its offset mean falls to 0.23 to 0.30 mV on the schematic (section Cascoded mirrors).

## Stretch rows missed

Two stretch rows are missed, each listed in `signoff/pending` (`diggmid:miss:ro`, `diggmid:miss:area`) with its figure. Neither can be met by a change of size inside the search space.

The output resistance is the parallel of MB2 and MC2, each carrying 0.5 to 0.6 uA. The table gds of both at the hand analysis's bias gives 4.59 MOhm at ff_m40 for the chosen size, within 2 % of the bench. Three sizes were tried in the same hand analysis, with everything else as chosen:

| Attempt | Mirror sizes | ro at ff_m40, hand analysis |
|---|---|---|
| 1, chosen | A and B 4 units at L = 4 um, C 8 units at L = 2 um | 4.59 MOhm |
| 2 | C at L = 8 um | 6.44 MOhm |
| 3 | A, B and C at L = 8 um, the longest length of the tables | 7.26 MOhm |

At the longest length the tables hold, each output device still has an Early voltage near 8 V at this current (about 14.5 MOhm at 0.54 uA), where 20 MOhm in parallel needs about 22 V from each, so the row needs cascoded outputs. The cascoded design meets it on its schematic, with 51.7 MOhm at ss_m40 (section Cascoded mirrors), and is not drawn yet. Its wide-swing cascode keeps each diode side at one gate-source drop, so that the pair's headroom at I_ABC = 10 uA does not change, where the PMOS diode already needs over 0.8 V at ss_m40 (the headroom table of `docs/ota-sizing.md`).

The block's bounding box is 5245 um2. Its five arrays alone measure 2485 um2 by signoff's figures, and their devices hold 712 um2 of gate. Dummies, rings and routing make each array 3.4 to 4.3 times its gate area, and the floorplan doubles the sum again, so a block under 2500 um2 would need both less gate and a tighter floorplan. Less gate area raises the offset, which the pair and mirrors are sized for. No smaller floorplan or array has been tried yet.

## Inversion level

The use case asks for the pair in weak inversion and the mirrors in strong inversion. `make study` gives every device's inversion coefficient at every corner at 1 uA and 10 uA (section "Inversion level" of `docs/ota-sizing.md`). The specific current is fitted in the EKV form to each device's saturated gm/ID curve in the tables. It rises from -40 C to 125 C with UT^2 and falls with the mobility, by 1.4 to 1.5 times for nfet_01v8_lvt at L = 1 and 2 um and 2.3 times for pfet_01v8_lvt at L = 4 um over the five corners. The former reading, the current where gm/ID falls to 0.618 of its peak, moved the PMOS by about 40 times (MA2 at 6.0 nA at ff_m40 and 254 nA at ff_125), because the pfet_01v8_lvt curve at -40 C falls early to a shoulder near 0.6 of its peak, so that reading put the PMOS mirrors in strong inversion at -40 C.

| Device | IC at 1 uA, tt_27 | IC at 1 uA, worst corner | IC at 10 uA, tt_27 | IC at 10 uA, worst corner |
|---|---|---|---|---|
| M1, M2 (pair, wanted weak) | 0.036 | 0.039 (ff_m40) | 0.34 | 0.38 (ff_m40) |
| MA1, MB1 (PMOS mirrors, wanted strong) | 0.89 | 0.56 (ff_125) | 8.4 | 5.2 (ff_125) |
| MC1 (NMOS mirror, wanted strong) | 0.070 | 0.065 (ss_125) | 0.66 | 0.60 (ff_125) |

The pair is in weak inversion at 1 uA at every corner. The PMOS mirrors are in moderate inversion at 1 uA and reach strong inversion only at 10 uA and ff_m40, and mirror C stays in weak inversion at 1 uA and moderate at 10 uA. The mirrors therefore miss the use case, which `signoff/pending` lists as `diggmid:miss:mirror_inversion`. The mirrors that the search space allows at their deepest (two units at L = 8 um) cannot carry 10 uA at ss_m40, because the PMOS diode then needs a source-gate drop of about 1.1 V, which leaves the pair no room. They would lower the offset sigma and leave the noise as it is, because the tables' drain noise at a fixed current is the same at both inversion levels to three digits. The chosen size therefore keeps the mirrors as deep as the gm sweep allows, which is short of strong inversion at 1 uA.
