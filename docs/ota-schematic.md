# OTA schematic and benches

The amplifier's netlist, `build/spice/ota.spice`, is written by `make cells` with the block (`src/diggmid/layout/block.py`) from the committed sized design, `designs/ota.sized.toml`. It takes every connection from the `ota` topology in `src/diggmid/topology.py` and holds one device line per unit finger (4 um wide), the same 82 fingers that the arrays hold and the same finger width as the gm/ID tables, plus the arrays' 24 dummies with every terminal on their rail. `signoff` compares it with the block's layout in LVS and simulates the extracted layout. `diggmid schematic` writes the same circuit without the dummies to `build/schematic/ota.spice`, and the prediction check builds its own copy of that. The netlist holds only kit devices.

| Port | Net inside |
|---|---|
| VDD | sources and bodies of mirrors A and B |
| VSS | sources and bodies of the NMOS devices |
| INP, INN | gates of M2 and M1 |
| OUT | drains of MB2 and MC2 |
| IABC | drain and gate of the MT1 diode, gate of the tail MT2 |

The inner nets are TAIL (the pair's common source), D1 and D2 (the pair's drains, on the diodes of mirrors A and B) and DC (the drain of MA2 on the diode of mirror C).

## Benches

Every bench is a plain ngspice deck under `benches/`. It runs by hand from the project's root (`ngspice -b benches/gm.sp` after `make cells`), where its `.lib` line loads the typical models, and under `signoff`, which drops that line and supplies the corner's models, temperature and VDD. The ideal sources (I_ABC of 1 uA fed from VDD into IABC, VCM of 0.6 V, and 0.6 V holding the output) stay in the benches. The output current is the current into that 0.6 V source.

| Bench | Analysis | Figure |
|---|---|---|
| `gm.sp` | DC sweep of INP by +-1 mV around VCM, INN at VCM | gm_us, the slope of the output current |
| `gm_sweep.sp` | the same slope at 21 values of I_ABC from 100 nA to 10 uA, ten a decade | ratio_db (gm at 10 uA over gm at 100 nA), monotonic (1 when gm rises at every step) |
| `noise.sp` | `.noise` of the output current, sensed by a CCVS of 1 ohm, referred to the INP source | vn_10k_nv, at 10 kHz |
| `offset.sp` | DC slope at zero input (INP by +-1 mV), then three Newton steps of operating points | vos_mv, the input at which the output current is zero |
| `supply.sp` | operating point | idd_ua, the current from VDD, I_ABC included |
| `ro.sp` | DC sweep of the output from 0.59 to 0.61 V | ro_mohm |
| `psrr.sp` | AC at 1 kHz, balanced input, then VDD alone | psrr_db, differential transconductance over output current per volt on VDD |
| `cmrr.sp` | AC at 1 kHz without mismatch, balanced input, then the common mode alone | cmrr_db |
| `icmr.sp` | gm at VCM from 0.6 V down to 0 V and up to 1.2 V in 5 mV steps | low_v and high_v, the last steps with gm within 10 % of its value at 0.6 V |
| `thd.sp` | transient of a 20 mV peak balanced sine at 1 kHz, one period to settle and four kept at a 1 us step | thd_pct, from the post script |

The THD bench writes the output current of its four periods to `thd.txt`, resampled at a fixed 1 us step so that the record spans exactly 4 ms. Its post script, `python -m diggmid.checks.thd` (`src/diggmid/checks/thd.py`), takes one FFT over the four periods and prints thd_pct, the root sum of harmonics 2 to 9 over the fundamental. It refuses a record that is not a whole number of periods, is not sampled at one step, has too few samples a period for harmonic 9, or is missing or garbled. Its tests read a synthetic current with a 1 % third harmonic as 1 % within 2 %. At tt_27 on the schematic it reads 0.537 %, the same figure as ngspice's own `fourier` analysis of the last period to six digits, and 7 % under the hand analysis's 0.575 %, which takes the pair's large-signal transfer from the tables and the mirrors as linear (`tests/test_thd.py`, limits 10 % and 15 %).

ngspice prints the noise spectra as densities in V/rtHz. The benches read only ports and their own sources, so they run unchanged on the extracted netlist once the layout exists. The offset bench gives the systematic offset when run by hand. Under `signoff` the offset row draws 40 fixed-seed mismatch samples at each corner and judges their sigma.

The arithmetic of every bench is tested in `tests/test_benches.py`, which runs each deck in ngspice on a behavioural stand-in of the amplifier (`tests/cases/standin_ota.spice`) whose figures follow by hand: a set gm, the thermal noise of a 1 MOhm load, an offset of +-2.5 mV, a supply draw, a 10 MOhm output, 15 nS of coupling from VDD and from the common mode, a gm that dips or stops rising over the I_ABC sweep, and a band of common mode outside which gm falls by 10.1 % or by 9.9 %.

## Results

The schematic column is from `signoff run signoff/ota.toml` on the commit that added the THD bench, before the block had a layout. The extracted column is from the same command on the commit that added the block, which extracts it with resistance and capacitance (449.6 fF and 7567 resistors of wiring). Every binding row is met at every corner on both, so no row of the amplifier stays in `signoff/pending` and the configuration ends SIGNOFF PASS.

| Row | Limit | Schematic, worst | Extracted, worst | Corner | Extracted, over the corners |
|---|---|---|---|---|---|
| gm_tt | 12 to 20 uS | 16.02 uS | 16.02 uS | tt_27 | |
| gm_corners | 9 to 24 uS | 13.38 uS | 13.39 uS | ss_125 | 13.39 to 18.06 uS |
| gm_ratio | at least 34 dB | 35.44 dB | 35.43 dB | ff_m40 | 35.43 to 36.28 dB |
| gm_monotonic | 1 | 1 | 1 | every corner | |
| noise | at most 150 nV/rtHz | 109.4 nV/rtHz | 109.4 nV/rtHz | ss_125 | 67.1 to 109.4 nV/rtHz |
| offset | sigma at most 3 mV | 2.06 mV | 1.72 mV | ss_125 | 1.58 to 1.72 mV |
| thd | at most 1 % | 0.732 % | 0.732 % | ff_m40 | 0.342 to 0.732 % |
| supply | at most 4 uA | 3.57 uA | 3.57 uA | ff_125 | 3.09 to 3.57 uA |
| ro (stretch) | at least 20 MOhm | 4.52 MOhm, missed | 4.52 MOhm, missed | ff_m40 | 4.52 to 6.13 MOhm |
| psrr (stretch) | at least 40 dB | 73.4 dB | 73.3 dB | ff_125 | 73.3 to 90.8 dB |
| cmrr (stretch) | at least 60 dB | 61.3 dB | 61.4 dB | ff_m40 | 61.4 to 62.9 dB |
| icmr_low (stretch) | at most 0.5 V | 0.495 V | 0.495 V | ss_m40 | 0.365 to 0.495 V |
| icmr_high (stretch) | at least 0.8 V | 0.805 V | 0.805 V | ss_m40 | 0.805 to 0.915 V |
| area (stretch) | at most 2500 um2 | not drawn | 5245 um2, missed | | |

The wiring moves no row by more than a few tenths of a per cent, because the amplifier runs at microamps and its nodes see femtofarads. The offset sigma differs between the columns by more than that. Both are 40-sample estimates, which carry about 11 % sampling error each, and the extracted netlist lists its devices in another order than the schematic, so each device draws other mismatch values. The offset bench also changed between the two runs, from a fine DC sweep to Newton steps on the slope (the extracted netlist needs gmin stepping at every sweep point, and a 241-point sweep took about a minute a sample); on one sample the two give the same offset to 7 digits.

The supply current follows the tail. MT2 sits at another VDS than its diode MT1 and carries 0.83 to 1.01 times t I_ABC in the hand analysis, so the bench reads 3.09 to 3.57 uA where the sizing's figure (1 + 2t) I_ABC is 3.5 uA.

The output resistance misses its stretch row by a factor of 3 to 4. The output sees MB2 (16/4) and MC2 (32/2) in parallel, each carrying 0.5 to 0.6 uA, and MC2 gives about five times the conductance of MB2. The table gds of the two at the hand analysis's bias gives 4.6 to 6.3 MOhm, within 3 % of the bench at each corner. The same finite output resistance gives a systematic offset. Mirror A's output MA2 and mirror B's output MB2 sit at other drain voltages than their diodes, and so do MC1 and MC2, so the two halves of the output current differ at zero input. Run by hand with the corner models and no mismatch, the offset bench reads 2.69 mV at tt_27, 1.85 mV at ss_m40, 3.44 mV at ss_125, 2.32 mV at ff_m40 and 3.96 mV at ff_125. The offset row judges the sigma about the mean only, so it does not see this, but a designer should. Longer output devices, or cascodes where the supply allows them, would lower both.

## Prediction check

`make check-prediction` (run by `make test`) runs its own ngspice deck of the sized schematic at the five corners, an operating point, the same +-1 mV DC sweep and a `.noise` at 10 kHz, and compares them with the sizing's predictions from the gm/ID tables. The gm predicted is the EKV closed form with the slope factor n (`src/diggmid/analysis/ekv.py`), and the noise is the sum of the table drain noise of the pair and of the three mirrors, referred through the table gm. The check fails when gm lies more than 25 % or the noise more than 35 % from ngspice at any corner, and when a run fails or the sized design is missing or cannot be read. The table below is the output of `make check-prediction` on commit 2b7fb90, whose schematic gives every finger its drain and source junction areas. Without them (commit 1f3ecb0) only the ngspice gm at 125 C differs, by 0.01 to 0.02 uS.

| Corner | gm, EKV form (uS) | gm, ngspice (uS) | Error | Noise, tables (nV/rtHz) | Noise, ngspice (nV/rtHz) | Error |
|---|---|---|---|---|---|---|
| tt_27 | 17.79 | 16.02 | +11.1 % | 82.9 | 83.6 | -0.8 % |
| ss_m40 | 20.58 | 17.00 | +21.1 % | 68.3 | 68.8 | -0.8 % |
| ss_125 | 14.28 | 13.39 | +6.6 % | 108.7 | 109.4 | -0.7 % |
| ff_m40 | 21.54 | 18.06 | +19.3 % | 66.5 | 67.0 | -0.8 % |
| ff_125 | 14.78 | 14.01 | +5.6 % | 106.8 | 107.0 | -0.2 % |

The table noise lands within 1 % of ngspice, because both come from the same models at the same bias. The EKV form runs 6 % to 21 % high, most at -40 C. The pair sits deep in weak inversion (inversion coefficient 0.02 to 0.07), where the form is close to 1/(n UT), and the tables' gm/ID at the pair's bias lies 11 % to 20 % under 1/(n UT) with n taken from the steepest subthreshold slope (27.5 against 32.1 /V at tt_27, from the tables of the same commit). The sizing itself uses the table gm (15.8 uS at tt_27, 1.4 % under ngspice), not the closed form.

The slope_factor fault (`tests/faults/slope_factor.patch`) drops n from the formula. The closed form then rises by n, about 1.2, and lands 29 % to 44 % above ngspice, so the check fails at every corner. `signoff`'s faults check applies the patch to a copy and runs `make check-prediction` there.

## Faults

Two planted faults patch the committed sized design, and `signoff`'s faults check draws the block again from the patched file and runs the row that each must fail on the extracted netlist. Each patch says in its first lines that it is a deliberate test bug. The figures are from `signoff run signoff/ota.toml` on the commit that added the block.

| Fault | Patch | Build | Fails | Figure under the fault |
|---|---|---|---|---|
| mirror_1to2 | MB2 gets 8 units against its diode's 4, so the output carries 2 I2 - I1 | `make cells` | spec:gm_tt | 23.95 uS at tt_27 (limit 20 uS, hand prediction 23.7 uS) |
| pair_min_area | M1 and M2 shrink to two fingers of 0.42/0.35 each | `make cells` | spec:noise | 195.8 nV/rtHz at ss_125, 125.6 to 195.8 nV/rtHz over the corners |

On the schematic, before the layout, the same faults read 24.0 uS and 196 nV/rtHz. Under the minimum-area fault gm at tt_27 also falls to 11.1 uS (schematic), under the gm_tt row.

The cascoded design (`designs/ota_cascode.sized.toml`) has its own copies of both faults. `tests/faults/mirror_1to2_cascode.patch` doubles MB2 and its cascode MB4 together, and `tests/faults/pair_min_area_cascode.patch` shrinks its pair in the same way. It has no signoff configuration yet, so `tests/test_cascode_faults.py` applies each patch to a copy, writes the schematic again and runs the gm bench at tt_27 and the noise bench at ss_125, where the noise row binds. The 1:2 mirror reads 23.50 uS against the gm_tt row's 20 uS, and the minimum-area pair 190.1 nV/rtHz against 150 nV/rtHz. At tt_27 that pair reads only 147.3 nV/rtHz, under the row, so the noise fault is caught at the hot corners (170.1 nV/rtHz at ff_125) and not at 27 C. These figures are from runs of the test's own functions on commit 725cc62.
