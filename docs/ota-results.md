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

No row lost a fifth of its margin to the layout. The largest loss is the supply row's, 6 nA of its 433 nA margin at ff_125. The extracted devices carry their drawn source and drain areas (ad, as, pd, ps), which the schematic's devices leave at zero, so their junctions leak at 125 C. The arrays' dummies are not the cause: the block's own netlist, dummies included, draws the same 3.5668 uA as the schematic in a hand run of the supply bench at ff_125. The amplifier runs at microamps through nodes of femtofarads, so neither the capacitance nor the few ohms of the rc netlist move gm, noise or THD by more than 0.1 %. The offset sigma is lower after extraction, but both figures are 40-sample estimates with about 11 % sampling error each, and the extracted netlist lists its devices in another order than the schematic, so each device draws other mismatch values. The schematic run also found the offset by a fine DC sweep, and the extracted runs by Newton steps on the slope; on one sample the two give the same figure to seven digits.

The icmr rows pass by one 5 mV step of their benches at ss_m40.

## Stretch rows out of reach

Two stretch rows are missed. They gate nothing, and neither can be met by a change of size inside the search space.

The output resistance is the parallel of MB2 and MC2, each carrying 0.5 to 0.6 uA. The table gds of both at the hand analysis's bias gives 4.59 MOhm at ff_m40 for the chosen size, within 2 % of the bench. Three sizes were tried in the same hand analysis, with everything else as chosen:

| Attempt | Mirror sizes | ro at ff_m40, hand analysis |
|---|---|---|
| 1, chosen | A and B 4 units at L = 4 um, C 8 units at L = 2 um | 4.59 MOhm |
| 2 | C at L = 8 um | 6.44 MOhm |
| 3 | A, B and C at L = 8 um, the longest length of the tables | 7.26 MOhm |

At the longest length the tables hold, each output device still has an Early voltage near 8 V at this current (about 14.5 MOhm at 0.54 uA), where 20 MOhm in parallel needs about 22 V from each, so it would take cascoded outputs. The 1.2 V supply has no room for a cascode at I_ABC = 10 uA, where the PMOS diode already needs over 0.8 V at ss_m40 (the headroom table of `docs/ota-sizing.md`).

The block's bounding box is 5245 um2. Its five arrays alone measure 2485 um2 by signoff's figures, and their devices hold 712 um2 of gate. Dummies, rings and routing make each array 3.4 to 4.3 times its gate area, and the floorplan doubles the sum again, so a block under 2500 um2 would need both less gate and a tighter floorplan. Less gate area raises the offset, which the pair and mirrors are sized for.

## Inversion level

The use case asks for the pair in weak inversion and the mirrors in strong inversion. The study (`make study`, section "Inversion level" of `docs/ota-sizing.md`) gives every device's inversion coefficient. The pair is in weak inversion at 1 uA (IC near 0.03 at tt_27), and the PMOS mirrors are in moderate inversion (IC near 2.3), but mirror C is in weak inversion (IC near 0.06). The mirrors that the search space allows at their deepest (two units at L = 8 um) cannot carry 10 uA at ss_m40, because the PMOS diode then needs a source-gate drop of about 1.1 V, which leaves the pair no room. They would lower the offset sigma and leave the noise as it is, because the tables' drain noise at a fixed current is the same at both inversion levels to three digits. The chosen size therefore keeps the mirrors as deep as the gm sweep allows, which is short of strong inversion at 1 uA.
