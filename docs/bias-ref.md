# Bias reference

The reference supplies the amplifier's I_ABC, about 1 uA, from the 1.2 V supply. It is a beta multiplier. Two nfet_01v8_lvt devices share one gate line, the larger one, k times the units of the smaller, sits on a resistor, and a pfet_01v8_lvt mirror forces both to carry the same current. The loop then settles where the difference of their gate-source voltages equals the drop across the resistor. A third PMOS copies the current out of the port IOUT into the amplifier's IABC port, and a native start-up device pulls the loop out of its zero-current state. A turn-off branch drives the native device's gate: high while the core is off, near VSS once it runs.

| Device | Model | Units (W/L um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | 2 of 4/2 | NG | NG | VSS | VSS |
| MN2 | nfet_01v8_lvt | 48 of 4/2 | PG | NG | NR | VSS |
| MP1 | pfet_01v8_lvt | 1 of 4/8 | PG | PG | VDD | VDD |
| MP2 | pfet_01v8_lvt | 1 of 4/8 | NG | PG | VDD | VDD |
| MP3 | pfet_01v8_lvt | 1 of 4/8 | IOUT | PG | VDD | VDD |
| MS | nfet_03v3_nvt | 1 of 0.42/0.9 | PG | SG | NG | VSS |
| MSP | pfet_01v8_lvt | 1 of 0.42/20 | SG | NG | VDD | VDD |
| MSN | nfet_01v8_lvt | 1 of 4/2 | SG | NG | VSS | VSS |
| R | res_generic_nd | 19 segments of 0.42/20 | NR | | VSS | VSS |

The sizes are those of `designs/bias_ref.sized.toml`, which `make sized` writes from `designs/bias_ref.toml` and the gm/ID tables (`diggmid size`). The netlister writes the schematic (`build/schematic/bias_ref.spice`, one line per unit finger and per segment, real devices only) and the bench load, the amplifier's own MT1 diode at its sized units from `designs/ota.sized.toml` (`build/spice/bias_ref_load.spice`). `make cells` then draws the block `bias_ref` and writes the block's netlist, which adds the arrays' dummies on their rails, to `build/spice/bias_ref.spice` (`docs/arrays.md`, section Block). That netlist is the one that signoff judges and that both benches include.

## How the current is set

In weak inversion the drain current of an NMOS with its body on VSS goes as exp((VP - VS) / UT), so the source voltage counts at full weight and the slope factor n drops out. With MN1 and MN2 at the same current and MN2 k times wider, the loop gives I R = UT ln(k), which for k = 24 is 82 mV at 27 C. The textbook form with n UT holds only where the body is tied to the source, which the p substrate does not allow here. The sized core draws 104 mV across R at tt_27, 1.26 times UT ln(k), because MN1 sits in moderate inversion (IC near 0.5 at 1 uA, with the specific current of `ekv.specific_current`), while MN2 is in weak inversion (IC near 0.02) and the PMOS mirror in strong inversion (IC 8 to 14), which keeps the mirror's own mismatch small.

The hand analysis (`src/diggmid/analysis/reference.py`) solves the loop with the tables. It looks up VGS of MN1 as a diode, finds the VGS at which MN2 carries the same current at its own VDS and VSB = I R, copies the current through the PMOS mirror at the drain voltages of both sides, and bisects on the current until VGS(MN1) = VGS(MN2) + I R. The resistor comes from the kit's constants at the corner (`src/diggmid/analysis/resistor.py`), with the fet parameters of the corner's process, because the diffusion's width takes the process's active CD. At ss that wider active cancels nearly all of the resistor corner's 10 % higher sheet resistance. One segment of 0.42/20 reads 4971.5 Ohm at ss_m40, both in ngspice and by hand, where the nominal resistor would read 4985 Ohm at -40 C. Its parameter files are those of the process's section with the resistor corner's own files swapped in, and the decks of the start-up study and of the prediction check take the same section (`corner_section` in `src/diggmid/pdk.py`).

The spread over mismatch is found from the loop's own sensitivities. A 1 mV offset on MN1's gate, a 1 % error of the mirror's copy and a 1 % change of R each move the core current, and each is scaled by its sigma from the kit's threshold mismatch (5.46 mV um for the NMOS, 10.89 mV um for the PMOS). MP3's own copy error and the resistor's mismatch (none in the diffusion's card, 4.64 % over the root of W L for res_xhigh_po) add at the output.

## Sizing

The search (`src/diggmid/sizing/reference.py`) runs over k (8, 16, 24), the units of MN1 (2, 4, 8, 12) and its L (0.5, 1 and 2 um), the PMOS units (1, 2, 4) and L (4 and 8 um), and both resistor flavours. For each it picks the number of segments that brings the output nearest 1 uA at tt_27, and then ranks the sizes by the ratio of their greatest to their least output over the five corners, the smaller gate area first where two tie. The first size in that order whose mismatch spread stays at or under 4 % at every corner is chosen. The limit sits under the 5 % stretch row because a sigma of 40 samples carries about 11 % sampling error. Of 432 sizes, 150 have an operating point inside the tables at every corner. The sizes are judged in worker processes, one for each core that the process may use unless `diggmid size --jobs` sets another count. The ranking starts once every size is judged, so the choice and the sized file do not depend on the count.

| Corner | Output (uA) | Core (uA) | R (kOhm) | Mismatch spread (%) |
|---|---|---|---|---|
| tt_27 | 0.997 | 0.996 | 104.3 | 2.27 |
| ss_m40 | 0.912 | 0.915 | 94.5 | 2.86 |
| ss_125 | 1.102 | 1.100 | 119.2 | 1.84 |
| ff_m40 | 0.928 | 0.928 | 95.0 | 2.66 |
| ff_125 | 1.117 | 1.107 | 119.9 | 1.73 |

These are the predictions of `make sized`, as `designs/bias_ref.sized.toml` records them. Neither the start-up device nor its turn-off branch enters the hand analysis, so the choice of their sizes below left them as they were. `make check-prediction-ref` (run by `make test`) holds the predicted output current within 25 % and its output current noise at 10 kHz within 35 % of ngspice on the sized schematic at every corner. In `make check-prediction-ref` on commit 2b7fb90, with the junction areas on every finger, the current lands within 0.7 % (ss_125) and the noise within 11.8 % (ss_m40, the hand figure low). On commit bd089e0, without them, the current landed within 0.3 % at ss_125. Before the branch, with 8 native fingers of 0.42/0.6 whose 1.46 % share at ff_125 the hand analysis leaves out, the current's worst error was 2.5 % at ff_125 (commit 2d5f988). `make test` prints this table on every run. The hand noise sums the gate noise of MN1 and MN2 and the resistor's 4kTR through the loop's offset sensitivity, the drain noise of MP1 and MP2 through its copy sensitivity, and MP3's own, as uncorrelated sources.

## Temperature

The specification's iout stretch row asks for 0.7 to 1.3 uA at every corner. Since I R = UT ln(k) in weak inversion, the current follows T / R(T), so the resistor's temperature behaviour in simulation decides the spread (the measurements of both flavours are in `docs/leaf-cells.md`). We tried both flavours in the same search, each at its own best size, and `diggmid study-ref` plots their hand analysis at each process against temperature (`docs/bias-ref/current.png`, from the sized design of commit 62bad04).

| Attempt | Resistor | Best size | Output over the five corners (uA) | Corner ratio | Worst mismatch spread |
|---|---|---|---|---|---|
| 1 | res_xhigh_po, 4 segments of 0.35/4 | k = 24, MN1 2 of 4/2, PMOS 1 of 4/8 | 0.624 to 1.353 | 2.169 | 3.83 % |
| 2 | res_generic_nd, 19 segments of 0.42/20 | the same | 0.912 to 1.117 | 1.225 | 2.86 % |

![Output current against temperature, by hand](bias-ref/current.png)

res_xhigh_po is flat over temperature in ngspice 45, so with it the current rises by 1.53 to 1.56 times from -40 C to 125 C at each process, and its resistor corners of 15 % spread the processes apart. Its tt_27 current of 0.88 uA is also the nearest that whole segments of 29.3 kOhm give. It misses the row at ss_m40 and ff_125. res_generic_nd rises by about 1.4e-3 a kelvin, which takes up part of the T in T / R(T), and its corners nearly cancel against the process's active CD, so the three processes lie within 2 % of each other and the current rises by 1.20 times. Attempt 2 meets the row by hand at every corner, so no current that falls with temperature is added. Note that the xhigh_po card's own coefficient, if the silicon follows it, would make R 1.178 times its 27 C value at -40 C and 0.784 times at 125 C, and the current of attempt 1 would span about 0.66 to 1.69 of its 27 C value instead of 0.78 to 1.33 (the hand estimate of `docs/leaf-cells.md`).

The shape of the current decides how the amplifier's gm moves. The amplifier's gm is I_ABC / (2 n UT) for a pair in weak inversion. A current flat in temperature makes gm fall as 1/T, about 1.7 times from -40 C to 125 C, as it does today with an ideal I_ABC. A current proportional to T keeps gm nearly constant. The stretch row asks for a flat current, so the reference is held to 30 % of 1 uA, and the 1.20 times rise of attempt 2 leaves the amplifier's gm falling by about 1.4 times from -40 C to 125 C instead of 1.7.

## Start-up

While every node sits at 0 V, a native device with its gate on VSS sees VGS = 0 and conducts, because its threshold lies near zero. Placed from PG to NG, it pulls PG down from VDD, which turns MP2 on, and MP2 lifts NG until the loop runs. Once NG sits at a few hundred millivolts, the device's VGS is minus that and it turns off. Both sides of that trade move with the corner: a long native device starts the core slowly at ss and -40 C, and a short one still leaks at ff and 125 C, where its share adds to the output.

`diggmid startup-study` sweeps the native device MS over L = 0.5, 0.6, 0.65, 0.7, 0.8 and 0.9 um and 1, 2, 4, 6 and 8 fingers of 0.42 um with its gate on VSS, and over the same lengths at 1 and 2 fingers with the turn-off branch below. It runs on the schematic, without mismatch, from the zero state (`uic`). It ramps VDD in 1 us and reads 200 us later, at ss_m40 and ff_125, and ramps it in 1 ms at ss_m40 and reads 1 ms later. The devices' currents are read by probes of their fingers on the schematic, because signoff renumbers the extracted devices. `docs/bias-ref/startup_study.md` holds both tables, generated by that command on the sized design and committed beside this page. `test_branch_currents_agree_with_each_device_alone` holds the probes of MS and MSP at ff_125 within 2 % of each device alone in an operating point at the node voltages that the transient ended on.

### With the gate on VSS

| MS | ss_m40, 1 us ramp (uA) | ss_m40, 1 ms ramp (uA) | ff_125 output (uA) | MS at ff_125 (% of the core) |
|---|---|---|---|---|
| 1 of 0.42/0.5 | 0.914 | 0.914 | 1.219 | 4.85 |
| 1 of 0.42/0.6 | 0.000 | 0.914 | 1.121 | 0.201 |
| 1 of 0.42/0.9 | 0.000 | 0.000 | 1.117 | 0.00256 |
| 4 of 0.42/0.5 | 0.914 | 0.914 | 1.388 | 11.0 |
| 4 of 0.42/0.6 | 0.914 | 0.914 | 1.132 | 0.77 |
| 4 of 0.42/0.7 | 0.000 | 0.914 | 1.120 | 0.136 |
| 6 of 0.42/0.6 | 0.914 | 0.914 | 1.139 | 1.12 |
| 6 of 0.42/0.65 | 0.000 | 0.914 | 1.126 | 0.459 |
| 8 of 0.42/0.6 | 0.914 | 0.914 | 1.146 | 1.46 |

The fast ramp is the harder start here. Separate runs of the study's decks to 200 ms, on the provisional core of the first trials (k = 8) and not committed, showed that the longer devices do start at ss_m40, but only after 0.5 to 2.7 ms, too late for the read at 200 us. Without mismatch only 4 fingers of 0.42/0.6 both start the core within 200 us at ss_m40 and carry under 1 % of its current at ff_125. With mismatch they do not hold. In the signoff run of the schematic with that size (`signoff run signoff/bias_ref.toml`, on the tree of commit 141032e with the benches merged), 7 of the 40 samples at ss_m40 were still off 200 us after the short ramp, the worst at 0.00041 uA. Six fingers of the same size left one sample off (0.0104 uA, ss_m40 sample 15), and eight started every sample at every corner but carried 1.46 % of the core's current at ff_125, while 0.65 um does not start within 200 us even without mismatch. So no single size with its gate on VSS both starts every sample and stays under 1 % at ff_125, and the reference takes a turn-off branch.

### The turn-off branch

MS's gate sits on its own node SG. MSP, one pfet_01v8_lvt finger of 0.42/20 from VDD with its gate on NG, pulls SG up. MSN, one finger of the core's 4/2 with its gate on NG, is a copy of MN1 at half its current (MN1 has two fingers) and pulls SG down.

- **While the core is off**, NG sits at 0 V. MSN carries nothing and MSP, with VSG = 1.2 V, holds SG at VDD, so MS has 1.2 V of gate drive instead of 0 V. Even the longest native device, 1 finger of 0.42/0.9, then starts the core at ss_m40 on both ramps.
- **Once the core runs**, NG rises to 0.38 to 0.52 V, which turns MSN on with half the core's current and leaves MSP only 0.68 to 0.82 V of gate drive. MSN takes SG down to 0.12 mV at ss_m40 and 13.4 mV at ff_125, and MS is left with VGS of about minus NG, as with its gate on VSS, but now at the size that leaks least.

By hand, at ff_125 MSN can sink half the core's 1.107 uA, 0.55 uA, against MSP's 147 nA, a margin of 3.8. MSN then sits in its triode region, where a device in weak inversion carries I = Isat (1 - exp(-VDS / UT)), so VDS = -UT ln(1 - 0.147 / 0.553) = 10.6 mV at UT = 34.3 mV, against 13.4 mV in the study. MSN sits in moderate inversion there, which the weak-inversion form does not describe exactly, but both figures are some ten millivolts and far from the volt that MS would need.

The pull-up's gate is on NG on purpose. In a trial with MSP's gate on VSS and two MSN fingers, MSP kept its full 1.2 V of drive once the core ran (0.19 to 0.43 uA over the corners, from single-device runs). At ss_m40 the circuit then rested in a second state with the output at 0.214 uA: MS stayed on with 150 nA, and MSN, at the low core current, could not pull SG down (1.095 V). Those runs were made with a script outside the project and are not committed. With its gate on NG, MSP weakens as the core comes up, so the branch only ever tips one way.

| MS, with the branch | ss_m40, 1 us ramp (uA) | ss_m40, 1 ms ramp (uA) | ff_125 output (uA) | MS at ff_125 (% of the core) | MSP at ff_125 (nA) |
|---|---|---|---|---|---|
| 1 of 0.42/0.5 | 0.914 | 0.914 | 1.236 | 5.55 | 143 |
| 1 of 0.42/0.6 | 0.914 | 0.914 | 1.123 | 0.27 | 147 |
| 1 of 0.42/0.7 | 0.914 | 0.914 | 1.118 | 0.0476 | 147 |
| 1 of 0.42/0.9 | 0.914 | 0.914 | 1.117 | 0.00373 | 147 |
| 2 of 0.42/0.9 | 0.913 | 0.914 | 1.118 | 0.00745 | 147 |

Every size from 0.6 um up, at 1 or 2 fingers, starts the core at ss_m40 on both ramps and stays under 1 % at ff_125. We chose 1 finger of 0.42/0.9, the last model bin's length and the unit of the native leaf cell. It carries 0.0416 nA at ff_125, 0.0037 % of the core's current, and 3.6 pA at ss_m40. The branch's own current from VDD, MSP's, is 1.74 nA at ss_m40 and 147 nA at ff_125, beside the 3 uA or so that the core's two branches and the output draw.

Not run: the share of MS over mismatch. The study has no mismatch; signoff's start-up rows run every mismatch sample but read only the output. The share at ff_125 sits 270 times under the 1 % limit, where a few sigma of MS's threshold and of NG move a subthreshold current by a few times.

## Layout

The reference is drawn as five arrays (the core of MN1, MN2 and MSN, the PMOS mirror, the native start-up device, the turn-off pull-up and the resistor chain) and placed and routed into cell `bias_ref`, ports VDD, VSS and IOUT, with its LEF in `build/lef/bias_ref.lef`. `docs/arrays.md` describes the arrays, the floorplan and the routing. The block measures 125.40 x 39.09 um (4901 um2), of which the arrays take 2435 um2. It passes drc, lvs, pex (rc) and lef in `signoff run signoff/bias_ref.toml`, and two planted faults show that its checks catch a core with MN1 moved off the centre (`ref_centroid_moved`, by the layout check) and a resistor chain cut between its tenth and eleventh segments (`resistor_open`, by lvs).

![The bias_ref block, drawn from its GDS](arrays/bias_ref.png)

## Sign-off after extraction

Once the block exists, signoff runs both benches on its rc-extracted netlist at the five corners with 40 fixed-seed mismatch samples at each. Every row is met.

Each column names its run. The schematic's figures come from `signoff run signoff/bias_ref.toml --only spec` on the tree of commit bd089e0, before the reference had a layout, and the extracted figures from `.ci/run` on a fresh clone of commit 83aac01, whose signoff of bias_ref ended in SIGNOFF PASS (spec check 704 s). A start-up figure is the least of the 40 samples at its corner. Both ramps give the same figure to the fourth digit at every corner, so one column serves for startup_1us and startup_1ms. Both runs used the start-up bench's first integration, the trapezoidal rule with the step held to 10 ns in the short run. The two later decks give the same figures within 6e-7 of their value in every sample (section Integration).

| Corner | startup_1us and startup_1ms, schematic (uA) | extracted (uA) | iout, schematic (uA) | extracted (uA) | iout_spread, schematic (%) | extracted (%) |
|---|---|---|---|---|---|---|
| tt_27 | 0.950 | 0.890 | 0.995 | 0.937 | 1.95 | 2.28 |
| ss_m40 | 0.861 (sample 15) | 0.797 (sample 21) | 0.914 | 0.854 | 2.51 | 3.04 |
| ss_125 | 1.066 | 1.011 | 1.105 | 1.055 | 1.58 | 1.86 |
| ff_m40 | 0.879 | 0.818 | 0.928 | 0.868 | 2.28 | 2.65 |
| ff_125 | 1.080 | 1.028 | 1.117 | 1.067 | 1.46 | 1.68 |
| limit | at least 0.5 in every sample | | 0.7 to 1.3 (stretch) | | at most 5 (stretch) | |

Every row is met on the extracted block at every corner and in every sample, the worst start-up figure at 0.797 uA (ss_m40, sample 21) against 0.5 uA. The worst sample is 15 on the schematic and 21 on the extracted block; why the draws of one sample index differ between the two netlists was not traced.

The extracted block carries 4.5 to 6.6 % less current than the schematic (0.854 against 0.914 uA at ss_m40, 1.067 against 1.117 uA at ff_125). The resistor's devices come out of extraction at their drawn 0.42/20, so the difference lies in what rc extraction adds, most likely the contact and wiring resistance in series with the 38 heads of the chain. That has not been analysed yet. The spread grows from 2.51 to 3.04 % at ss_m40, still under the 5 % row.

### Integration

The start-up bench integrates by Gear's method, with the step held to 1 us in the short run and to 10 us in the long one. ngspice's truncation error control still takes short steps through the 1 us ramp and wherever the loop turns on. One extracted sample takes 1.3 s of CPU in ngspice 45, against 6.3 s with the step held to 100 ns and 1 us, the deck up to commit 88efa54 (ss_m40 sample 1 of the clean block, three runs of each deck on one otherwise idle core, each within 0.3 s of the others). The bench's 200 samples and the 400 of the two start-up faults then cost about 50 minutes of CPU less in every CI run.

The two decks are compared sample by sample below, on the clean block and on the block of the start-up fault. The earlier figures of the clean block come from a run of the same make targets and signoff commands as `.ci/run` on a fresh clone of commit 001a930 (the run before the repair on 8 cores in `docs/ci-time.md`). The new ones come from `signoff run signoff/bias_ref.toml --only =spec -j 1` on a copy of that build with only `benches/startup.sp` replaced. For the faulty block, `tests/faults/startup_removed.patch` was applied to another copy of that build, `make cells` was run again, and `signoff run signoff/bias_ref.toml --only =spec` ran once with each deck. Each table is printed by `diggmid compare-values --old OLD/values.csv --new NEW/values.csv --row startup_1us --row startup_1ms --row iout --min 0.5 --unit uA --within 1e-4`, which fails when a sample that meets 0.5 uA in both runs moves by more than 1e-4 of its value, or when a sample moves across 0.5 uA. Neither happened. Where the core runs, every sample agrees within 9e-9 of its value on the clean block and within 2e-7 on the faulty one. After the 1 us ramp at ss_m40 the faulty block's core is still off, at a few nanoamperes, and there the figures move by up to 4.3 %, far under 0.5 uA in both runs. The iout row comes from the unchanged dc bench and shows the comparison of identical figures.

Clean block:

| Row | Corner | Samples | Greatest change | Where | Greatest change at or above 0.5 uA | Least, Gear, 100 ns and 1 us (uA) | Least, Gear, 1 us and 10 us (uA) | Samples across 0.5 uA |
|---|---|---|---|---|---|---|---|---|
| startup_1us | tt_27 | 40 | 8.6e-07 % | tt_27 sample 13 | 8.6e-07 % | 0.88997 | 0.88997 | 0 |
| startup_1us | ss_m40 | 40 | 5e-07 % | ss_m40 sample 25 | 5e-07 % | 0.79693 | 0.79693 | 0 |
| startup_1us | ss_125 | 40 | 3.9e-07 % | ss_125 sample 31 | 3.9e-07 % | 1.0113 | 1.0113 | 0 |
| startup_1us | ff_m40 | 40 | 3.4e-07 % | ff_m40 sample 16 | 3.4e-07 % | 0.81771 | 0.81771 | 0 |
| startup_1us | ff_125 | 40 | 4.3e-07 % | ff_125 sample 7 | 4.3e-07 % | 1.0277 | 1.0277 | 0 |
| startup_1ms | tt_27 | 40 | 8.9e-08 % | tt_27 sample 31 | 8.9e-08 % | 0.88997 | 0.88997 | 0 |
| startup_1ms | ss_m40 | 40 | 7.7e-08 % | ss_m40 sample 25 | 7.7e-08 % | 0.79693 | 0.79693 | 0 |
| startup_1ms | ss_125 | 40 | 1.3e-07 % | ss_125 sample 40 | 1.3e-07 % | 1.0113 | 1.0113 | 0 |
| startup_1ms | ff_m40 | 40 | 6.9e-08 % | ff_m40 sample 5 | 6.9e-08 % | 0.81771 | 0.81771 | 0 |
| startup_1ms | ff_125 | 40 | 8.3e-08 % | ff_125 sample 35 | 8.3e-08 % | 1.0277 | 1.0277 | 0 |
| iout | tt_27 | 1 | 0 % | tt_27 | 0 % | 0.93684 | 0.93684 | 0 |
| iout | ss_m40 | 1 | 0 % | ss_m40 | 0 % | 0.85426 | 0.85426 | 0 |
| iout | ss_125 | 1 | 0 % | ss_125 | 0 % | 1.0549 | 1.0549 | 0 |
| iout | ff_m40 | 1 | 0 % | ff_m40 | 0 % | 0.8677 | 0.8677 | 0 |
| iout | ff_125 | 1 | 0 % | ff_125 | 0 % | 1.067 | 1.067 | 0 |

Block of the start-up fault, without MS:

| Row | Corner | Samples | Greatest change | Where | Greatest change at or above 0.5 uA | Least, Gear, 100 ns and 1 us (uA) | Least, Gear, 1 us and 10 us (uA) | Samples across 0.5 uA |
|---|---|---|---|---|---|---|---|---|
| startup_1us | tt_27 | 40 | 1.6e-05 % | tt_27 sample 11 | 1.6e-05 % | 0.90361 | 0.90361 | 0 |
| startup_1us | ss_m40 | 40 | 4.3 % | ss_m40 sample 33 | none | 0.00032634 | 0.00032667 | 0 |
| startup_1us | ss_125 | 40 | 6.2e-07 % | ss_125 sample 3 | 6.2e-07 % | 1.0245 | 1.0245 | 0 |
| startup_1us | ff_m40 | 40 | 3e-07 % | ff_m40 sample 39 | 3e-07 % | 0.83177 | 0.83177 | 0 |
| startup_1us | ff_125 | 40 | 2.6e-07 % | ff_125 sample 6 | 2.6e-07 % | 1.0383 | 1.0383 | 0 |
| startup_1ms | tt_27 | 40 | 7.1e-08 % | tt_27 sample 20 | 7.1e-08 % | 0.90361 | 0.90361 | 0 |
| startup_1ms | ss_m40 | 40 | 5e-07 % | ss_m40 sample 19 | 5e-07 % | 0.81498 | 0.81498 | 0 |
| startup_1ms | ss_125 | 40 | 1e-07 % | ss_125 sample 17 | 1e-07 % | 1.0245 | 1.0245 | 0 |
| startup_1ms | ff_m40 | 40 | 5.2e-08 % | ff_m40 sample 40 | 5.2e-08 % | 0.83177 | 0.83177 | 0 |
| startup_1ms | ff_125 | 40 | 7.5e-08 % | ff_125 sample 15 | 7.5e-08 % | 1.0383 | 1.0383 | 0 |
| iout | tt_27 | 1 | 0 % | tt_27 | 0 % | 0.93689 | 0.93689 | 0 |
| iout | ss_m40 | 1 | 0 % | ss_m40 | 0 % | 0.85431 | 0.85431 | 0 |
| iout | ss_125 | 1 | 0 % | ss_125 | 0 % | 1.055 | 1.055 | 0 |
| iout | ff_m40 | 1 | 0 % | ff_m40 | 0 % | 0.86775 | 0.86775 | 0 |
| iout | ff_125 | 1 | 0 % | ff_125 | 0 % | 1.0669 | 1.0669 | 0 |

#### The earlier change, from the trapezoidal rule to Gear's method

Up to commit 3ef93ae the start-up bench integrated by the trapezoidal rule, with the step held to 10 ns in the short run. On the rc-extracted block, with its 2880 wiring resistors, one sample then took about 34 s, nearly all of it in the short run's 20 118 steps. signoff shares the cores among the planted faults, so the start-up fault's 200 samples ran on two cores. In `.ci/run` on a fresh clone of commit 3ef93ae that fault was still running when signoff's 60-minute limit ended it, and the run took 5414 s in all.

Letting the step out does not serve with the trapezoidal rule. That rule rings on the extracted wiring's short time constants once the step is far longer than they are, and the run's last point then misses the settled current. In ss_m40 sample 15 the short run read 0.8516 uA with the step held to 50 ns and 0.8610 uA at 100 ns, against 0.8543548 uA at 10 ns and 0.8543549 uA after the long ramp. Gear's method damps those modes, and with it the same sample read 0.8543550 uA after both ramps with the step held to 10 ns, 100 ns or 1 us. These single-sample runs were made on copies of signoff's deck for that sample, with signoff's start-up file for ngspice, outside the project, and are not committed. From commit b5cc43f to commit 88efa54 the bench integrated by Gear's method, with the step held to 100 ns in the short run and to 1 us in the long one as before. The sample then took 7.1 s instead of 34.8 s.

The two decks' figures are compared sample by sample in the table below. The earlier figures come from `.ci/run` on a fresh clone of commit 3ef93ae. The Gear figures come from `signoff run signoff/bias_ref.toml --only =spec -j 4` on the same build with the Gear deck, in which the spec check took 504 s. The table is printed by `diggmid compare-values --old OLD/values.csv --new NEW/values.csv --row startup_1us --row startup_1ms --row iout --min 0.5 --unit uA`. In every one of the 200 samples both start-up figures agree within 6e-7 of their value, and no sample moves across 0.5 uA. The iout row comes from the unchanged dc bench and shows the comparison of identical figures.

| Row | Corner | Samples | Greatest change | Where | Least, trapezoidal, 10 ns (uA) | Least, Gear, 100 ns (uA) | Samples across 0.5 uA |
|---|---|---|---|---|---|---|---|
| startup_1us | tt_27 | 40 | 1.8e-05 % | tt_27 sample 18 | 0.88997 | 0.88997 | 0 |
| startup_1us | ss_m40 | 40 | 3.5e-05 % | ss_m40 sample 24 | 0.79693 | 0.79693 | 0 |
| startup_1us | ss_125 | 40 | 2.1e-06 % | ss_125 sample 35 | 1.0113 | 1.0113 | 0 |
| startup_1us | ff_m40 | 40 | 2.8e-05 % | ff_m40 sample 40 | 0.81771 | 0.81771 | 0 |
| startup_1us | ff_125 | 40 | 3.2e-06 % | ff_125 sample 16 | 1.0277 | 1.0277 | 0 |
| startup_1ms | tt_27 | 40 | 5.6e-05 % | tt_27 sample 28 | 0.88997 | 0.88997 | 0 |
| startup_1ms | ss_m40 | 40 | 1.9e-05 % | ss_m40 sample 4 | 0.79693 | 0.79693 | 0 |
| startup_1ms | ss_125 | 40 | 3.5e-07 % | ss_125 sample 23 | 1.0113 | 1.0113 | 0 |
| startup_1ms | ff_m40 | 40 | 2.7e-05 % | ff_m40 sample 16 | 0.81771 | 0.81771 | 0 |
| startup_1ms | ff_125 | 40 | 3.4e-06 % | ff_125 sample 8 | 1.0277 | 1.0277 | 0 |
| iout | tt_27 | 1 | 0 % | tt_27 | 0.93684 | 0.93684 | 0 |
| iout | ss_m40 | 1 | 0 % | ss_m40 | 0.85426 | 0.85426 | 0 |
| iout | ss_125 | 1 | 0 % | ss_125 | 1.0549 | 1.0549 | 0 |
| iout | ff_m40 | 1 | 0 % | ff_m40 | 0.8677 | 0.8677 | 0 |
| iout | ff_125 | 1 | 0 % | ff_125 | 1.067 | 1.067 | 0 |

On the faulty block of the next section, without MS, the core sits near its zero-current state at ss_m40, so it is the harder case. The earlier deck's figures of it come from the same `.ci/run` on commit 3ef93ae, whose run of that fault ended after 154 of its 200 samples. The Gear deck ran all 200 by `signoff run signoff/bias_ref.toml --only =spec -j 3` on a copy of that build with the patch applied and `make cells` run again (spec check 650 s). A script outside the project, not committed, wrote the earlier run's 154 pairs of figures from its ngspice logs into a values.csv and kept the same 154 samples of the Gear run. `diggmid compare-values` then printed this table, with the corners in the order of the earlier run's folders. Where the core has started, the figures again agree within 4e-7 of their value. At ss_m40 they move by up to 11 % after the 1 us ramp, where the core is still off and the current a few nanoamperes. After the 1 ms ramp they move by up to 0.16 %, where the core has just come up from that state. No sample moves across 0.5 uA.

| Row | Corner | Samples | Greatest change | Where | Least, trapezoidal, 10 ns (uA) | Least, Gear, 100 ns (uA) | Samples across 0.5 uA |
|---|---|---|---|---|---|---|---|
| startup_1us | ff_m40 | 34 | 4e-05 % | ff_m40 sample 34 | 0.83177 | 0.83177 | 0 |
| startup_1us | ss_125 | 40 | 1.3e-05 % | ss_125 sample 33 | 1.0245 | 1.0245 | 0 |
| startup_1us | ss_m40 | 40 | 11 % | ss_m40 sample 33 | 0.00032429 | 0.00032634 | 0 |
| startup_1us | tt_27 | 40 | 1e-05 % | tt_27 sample 8 | 0.90361 | 0.90361 | 0 |
| startup_1ms | ff_m40 | 34 | 1.7e-05 % | ff_m40 sample 3 | 0.83177 | 0.83177 | 0 |
| startup_1ms | ss_125 | 40 | 3.2e-07 % | ss_125 sample 4 | 1.0245 | 1.0245 | 0 |
| startup_1ms | ss_m40 | 40 | 0.16 % | ss_m40 sample 33 | 0.81498 | 0.81498 | 0 |
| startup_1ms | tt_27 | 40 | 6.2e-06 % | tt_27 sample 16 | 0.90361 | 0.90361 | 0 |

## The start-up fault

`tests/faults/startup_removed.patch` takes MS and its array out of the sized design, and the fault's build draws the block again without them. The reader of sized designs and the block both refuse a design without MS, so the patch also changes the reader and the block's floorplan in its copy of the project. That way both refusals stay in the product, and `tests/test_reference_block.py` applies the patch to a copy and draws the faulty block from it. The specification aims this fault at the startup_1ms row at ss_m40, where the core without its start-up device was expected to stay off. After extraction it does not stay off. `.ci/run` on commit 3ef93ae ran the faulty block with the earlier deck, and signoff's limit ended the run after 154 of its 200 samples, before ff_125:

| Corner | Samples run | startup_1us, least (uA) | greatest (uA) | startup_1ms, least (uA) | greatest (uA) |
|---|---|---|---|---|---|
| tt_27 | 40 | 0.904 | 0.983 | 0.904 | 0.983 |
| ss_m40 | 40 | 0.00032 | 0.0068 | 0.815 | 0.912 |
| ss_125 | 40 | 1.025 | 1.098 | 1.025 | 1.098 |
| ff_m40 | 34 | 0.832 | 0.907 | 0.832 | 0.907 |

The Gear deck with the step held to 100 ns ran all 200 samples of the faulty block (the run of section Integration):

| Corner | Samples run | startup_1us, least (uA) | greatest (uA) | startup_1ms, least (uA) | greatest (uA) |
|---|---|---|---|---|---|
| tt_27 | 40 | 0.904 | 0.983 | 0.904 | 0.983 |
| ss_m40 | 40 | 0.00033 | 0.0075 | 0.815 | 0.912 |
| ss_125 | 40 | 1.025 | 1.098 | 1.025 | 1.098 |
| ff_m40 | 40 | 0.832 | 0.918 | 0.832 | 0.918 |
| ff_125 | 40 | 1.038 | 1.105 | 1.038 | 1.105 |

Without MS, the extracted core is still off 200 us after the 1 us ramp at ss_m40 in every sample, but within the 1 ms ramp it starts in every sample. So startup_1ms cannot catch the fault. The entry `startup_removed` stays in `signoff/bias_ref.toml` as the specification gives it and is open in `signoff/pending` with these figures. A second entry, `startup_removed_fast`, plants the same patch against startup_1us, which the bare core misses at ss_m40.

The schematic of the reference now behaves the same way. Before the netlister wrote junction areas, its bare core stayed off on both ramps at ss_m40, and in all 40 samples it read at most 5.9e-5 uA after the 1 ms ramp (runs with the present deck and signoff's start-up file for ngspice, made with a script outside the project). Extraction gives each 4 um finger its drain and source junctions, ad = as = 1.24 um2 and pd = ps = 8.62 um, and the netlister now writes the same areas from the placement (`docs/arrays.md`, section Junction areas). With them the schematic's bare core starts within the 1 ms ramp at ss_m40 and reads 1.013 uA without mismatch, while after the 1 us ramp it is still off at 7.7e-5 uA (`tests/test_reference_benches.py`, whose 1 ms case of `test_core_without_startup_stays_off_at_ss_cold` is now an expected failure, listed as `diggmid:miss:bare_core_starts_1ms`). Which junction current or charge tips the core over was not traced.

So on the extracted block the start-up device matters only for the fast ramp at the cold slow corner. Without it the core is still off there 200 us after the 1 us ramp, and within the 1 ms ramp it comes up.

## Sign-off on the schematic

The first figures of this section were taken before the reference had a layout. signoff judged its rows on the schematic of that time, one line per finger without dummies, with the two benches `benches/startup.sp` and `benches/dc.sp` at the five corners and 40 fixed-seed mismatch samples at each. The benches include the load, the amplifier's MT1 diode, as a file of their own, because it belongs to the bench and is never drawn. Those figures come from `signoff run signoff/bias_ref.toml --only spec` on the tree of commit bd089e0, in 125 s. Before that branch, with 8 native fingers of 0.42/0.6 (commit 2d5f988), the start-up rows gave the same worst sample and the iout row read 1.146 uA at ff_125.

The block's own netlist, `build/spice/bias_ref.spice`, is the schematic that signoff judges now. It holds the arrays' dummies, and since the netlister writes junction areas, each finger's drain and source junctions. The two later columns come from `signoff sim signoff/bias_ref.toml startup dc --schematic -j 4` on a clone of the named commit, before and after the junction areas.

| Row | Limit | Schematic without dummies, bd089e0 | Block netlist without junctions, 1f3ecb0 | With junctions, 2b7fb90 |
|---|---|---|---|---|
| startup_1us | at least 0.5 uA in every sample | 0.861 uA, ss_m40 sample 15 | 0.8374 uA, ss_m40 sample 29 | 0.8374 uA, ss_m40 sample 29 |
| startup_1ms | at least 0.5 uA in every sample | 0.861 uA, ss_m40 sample 15 | 0.8374 uA, ss_m40 sample 29 | 0.8374 uA, ss_m40 sample 29 |
| iout (stretch) | 0.7 to 1.3 uA | 1.117 uA, ff_125 (least 0.914 uA at ss_m40) | 1.1175 uA, ff_125 (least 0.9138 uA at ss_m40) | 1.1227 uA, ff_125 (least 0.9138 uA at ss_m40) |
| iout_spread (stretch) | sigma over mean at most 5 % | 2.51 %, ss_m40 | 2.951 %, ss_m40 | 2.951 %, ss_m40 |

Every row is met on each schematic. The junction areas move the iout row's worst figure by +0.47 % at ff_125, the largest change of any row, by the junctions' leakage at 125 C, and leave the start-up rows and the spread within 1e-5 of their earlier figures. The spread of the block's netlist is higher than that of the earlier schematic. The block's netlist lists its devices in another order and holds the dummies, so each device draws other mismatch values, and both figures are estimates from 40 samples, with about 11 % sampling error each. The 2.951 % lies 3 % above the sizing's prediction of 2.86 % at ss_m40, inside that error.
