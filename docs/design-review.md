# Design review findings

The plan went through a design review before the first line of the project was written, and a second review added cases later. This table tracks each finding to the test or run that covers it in the project, or to the work item that will deliver it. A finding stays open until that test or run exists and passes. The work items are the twenty-four of the plan's order of work (diggmid architecture, section Order of work), numbered as there.

## First review

| ID | Finding | Covered by | State |
|---|---|---|---|
| R1 | No headroom at I_ABC = 10 uA | the sizing keeps every device's VDS at least 25 mV above its VDSAT at I_ABC = 10 uA at all five corners, with the tail's current solved at its own VDS, and refuses a size just past that (`test_band_edges[saturation_high-...]`, `test_headroom_error_when_the_pair_cannot_carry_its_tail`); `make study` runs its own ngspice operating point of the sized schematic at 10 uA and ss_m40 (`src/diggmid/checks/headroom.py`, tested in `tests/test_headroom.py`) and prints every device's VDS - VDSAT beside the prediction in `docs/ota-sizing.md` (least 30 mV, MT2, both ways); signoff's gm_ratio and gm_monotonic rows pass on the schematic and on the extracted block at all five corners (gm_sweep bench, least ratio 35.4 dB at ff_m40) | covered on the schematic and on the extracted block |
| R2 | Offset grows once the mirrors leave strong inversion | the sizing sums the threshold mismatch of the pair and of mirrors A, B and C, each scaled by its gm/ID over the pair's, at every corner, holds it under 2.5 mV (`test_band_edges[offset-...]`, `test_offset_share_of_the_pair_by_hand`), and keeps each PMOS mirror device at 40 um2 or more (`test_space_turns_away_small_pmos_and_large_area`); `docs/ota-sizing.md` gives every device's share and, beside the prediction, the offset bench's 40-sample sigma at each corner from the last signoff run (1.90 to 2.06 mV on the schematic, 1.04 to 1.08 times the prediction; 1.58 to 1.72 mV on the extracted block, 0.87 to 0.89 times the prediction); the offset section of `docs/ota-results.md` gives the samples' mean beside the sigma at each corner (1.21 to 3.30 mV on the extracted block) with the systematic offset by hand and of the schematic in ngspice without mismatch (1.85 to 3.96 mV, `offset.systematic`, tested in `tests/test_offset.py`) | covered on the extracted block |
| R3 | At t = 1 the 1:2 mirror fault is not caught | the sizing keeps 1.5 times the predicted gm at tt_27 above 21 uS, the gm_tt row's top with a 5 % margin, and refuses a size just under it (`test_band_edges[fault-...]`); the sized design reads 23.7 uS there with t = 1.25, and the design window of `docs/ota-sizing.md` draws the boundary; the mirror_1to2 fault entry of `signoff/ota.toml` (fails = "spec:gm_tt") rebuilds the block from the patched sized design and fails the extracted row | covered, in every signoff run |
| R4 | Offset was judged at the typical corner only | the offset row of `signoff/ota.limits.toml`, which names all five corners and is included by `signoff/ota.toml`; the offset bench (`benches/offset.sp`) runs there with 40 fixed-seed samples at each corner, on the extracted block since it has a layout | covered on the extracted block |
| R5 | `alter` of L writes wrong tables | the sweeps step L with `alterparam` and `reset` (`docs/tables.md`); `test_every_length_against_a_fresh_deck` compares ID and gm at every L of each device with a deck of one instance per L within 0.5 %, and every sweep point echoes its L and W, which `test_point_of_another_length_is_refused` shows is checked | covered, in every `make test` |
| R6 | A failed ngspice point is read as data | the runner fails a run on error text whatever the exit code (`tests/test_sweep.py`): a control block that exits 0 after an error, the native device at L = 1.0 um in a sweep deck ("could not find a valid modelname"; ngspice 45 exits 1 here), a garbled deck, short, garbled or missing sweep output and a point of another length; the table design refuses L = 1.0 um from the model bins before any run, and `tests/test_pdk.py` refuses a missing PDK_ROOT, the kit nokit and a garbled model file | covered, in every `make test` |
| R7 | The start-up device fails at one corner or stays on at another | the startup rows at five corners with 40 fixed-seed samples each, run by signoff on the reference's schematic (`benches/startup.sp`), the start-up study of `docs/bias-ref.md` (`diggmid startup-study`, each native size at ss_m40 and ff_125, with its gate on VSS and with the turn-off branch, with the device's own current by probes), which found no size with the gate on VSS that serves both corners, so the design has the turn-off branch (MS 1 of 0.42/0.9, 0.0037 % of the core's current at ff_125); `tests/test_reference_benches.py::test_core_without_startup_stays_off_at_ss_cold` (the branch kept, MS taken out) and `test_core_with_startup_starts_at_ss_cold` (item 14); the startup rows on the rc-extracted block `bias_ref`, worst 0.797 uA at ss_m40 (items 16 and 17), and the startup_removed fault entry of `signoff/bias_ref.toml`, which takes MS out of the sized design, draws the block again and aims at startup_1ms (item 17); after extraction the bare core starts within the 1 ms ramp (least 0.815 uA at ss_m40, `.ci/run` on commit 3ef93ae), because of its drain and source junctions, so that entry does not catch it; the schematic now carries the same junctions and its bare core starts within the 1 ms ramp too (1.013 uA at ss_m40 without mismatch), so the 1 ms case of `test_core_without_startup_stays_off_at_ss_cold` is an expected failure; the same patch against startup_1us, entry startup_removed_fast, is caught at ss_m40 (`docs/bias-ref.md`, section The start-up fault); `make check-junctions`, run by `.ci/run` after signoff, holds the schematics' junction areas and perimeters to the extracted netlists net by net within 1 %, and its failing case is a shared diffusion counted twice (`tests/test_junctions.py::test_shared_diffusion_counted_twice_fails`); the startup rows on the block's netlist with junctions are unchanged to 1e-6 uA (0.8374 uA at ss_m40, `signoff sim ... --schematic` on commit 2b7fb90, `docs/bias-ref.md`, section Sign-off on the schematic) | open: `bias_ref:faults:startup_removed` and `diggmid:miss:bare_core_starts_1ms` in `signoff/pending`; the rows themselves are covered after extraction, in every signoff run |
| R8 | The reference spreads beyond 30 %, and its start-up current cannot be probed after extraction | the iout stretch row on the schematic at five corners, and the start-up study, which reads the native device's current, and with the turn-off branch its pull-up's current and its gate, by probes of the schematic because signoff renumbers the extracted devices; `tests/test_startup_study.py::test_branch_currents_agree_with_each_device_alone` compares those probes at ff_125 with each device alone in an operating point at the same node voltages, within 2 % (item 14); the iout row on the rc-extracted block at five corners, 0.854 to 1.067 uA (item 16) | covered after extraction, in every signoff run |
| R9 | The LEF writer has no geometry, and dummies are not in the topology | the tiler's placement record keeps every unit and every drawn shape with its layer and net, and `tests/test_tiler.py` compares the recorded shapes with the GDS layer by layer; the pair's dummies are topology devices with every terminal on VSS (`test_netlist_follows_the_topology`), and signoff's lvs of ota_pair matches with them dropped as shorted dummies; the mirror arrays' dummies sit on their own rail, VDD or VSS (`tests/test_mirror.py::test_mirror_netlist_follows_the_topology`), and signoff's lvs of the four mirror arrays matches the same way; the LEF writer (`src/diggmid/layout/lef.py`) reads the placement record's shapes, and signoff's lef check passes on `build/lef/ota.lef` | covered for the amplifier, in every signoff run |
| R10 | The datasheet is built before the report it reads | a datasheet target after `signoff run` that fails on a missing report (item 22) | open, `diggmid:views:datasheet` listed |
| R11 | A wildcard pending row hides a regression | `signoff/pending` keeps each spec row on a line of its own, and the row for our own misses is split into named rows; `signoff run` fails a row under which nothing fails | holds in every CI run |
| R12 | Work items are several times the three-hour budget | the issues follow the plan's order of work | no test in the project |

## Review of the OTA work items

| ID | Finding | Covered by | State |
|---|---|---|---|
| R13 | The gm and noise faults hold on the schematic only | `tests/faults/mirror_1to2.patch` makes MB2 twice its diode in the committed sized design and `tests/faults/pair_min_area.patch` shrinks M1 and M2 to two fingers of 0.42/0.35 each; each `[[fault]]` has the build `make cells`, which draws the arrays and the block again from the patched file, and names the extracted row (spec:gm_tt, spec:noise); the block's floorplan grows with the counts (`tests/test_block.py::test_floorplan_grows_with_a_patched_count`) | covered on the extracted block, in every signoff run |
| R14 | Unit counts that cannot share a centroid | the pair tiler refuses an odd count a device (`test_counts_that_cannot_be_centred_are_refused`, `test_bad_array`), every even count up to 40 a device in one to eight rows comes out centred (`test_every_even_count_is_centred`); the tiler states which two counts it can centre (`centrable`, `test_tiler_centring_rule` with 7 and 9 refused in both orders), and the sizing admits no other (`test_space_turns_away_what_the_tiler_cannot_centre`); the mirror tiler centres unequal counts, both even or of odd sum, in every row count that divides them (`tests/test_mirror.py::test_every_centrable_count_is_centred`), refuses 3 and 5, 5 and 3, 7 and 9 and a count of 0 (`test_counts_that_cannot_be_centred_are_refused`, `test_odd_count_is_refused_before_drawing`); `make check-layout` measures the centroids, the unit counts against the sized design and the ring of the pair and of all four mirror arrays on their GDS in every `make test`, and its tests fail a mirror whose counts differ from the sized design (`test_counts_other_than_the_sized_design_fail`), a mirror centroid 6 nm off whichever device moves (`test_mirror_centroid_limit_whichever_device_moves`) and a missing array (`test_missing_array_fails`) | covered for the pair, the mirrors and the sizing |
| R15 | A refit can absorb a dropped slope factor | n comes from the tables' steepest subthreshold slope and the inversion coefficient from the drain current over the specific current, each in its own function of `src/diggmid/analysis/ekv.py`. The specific current is a least-squares fit of the EKV gm/ID, normalised to the curve's own peak, to the saturated part of the VGS sweep at VDS = 0.6 V, so it reads neither the slope factor nor the gm formula; `test_slope_factor_kept_in_the_closed_form` forces n = 1 and finds the EKV gm raised by the table's n at every corner, and `test_inversion_coefficient_does_not_call_the_slope_factor` forces both slope-factor functions to 1 and finds the specific current unchanged; the slope_factor fault (`tests/faults/slope_factor.patch`, a `[[fault]]` of `signoff/ota.toml` whose command is `make check-prediction`) drops n from the formula, and the prediction check then finds the EKV gm 27 % to 47 % above ngspice at every corner against its 25 % limit (a run of the patched copy by hand beside the commit that moved the specific current to the fit; signoff's faults check repeats it in every run) | covered, in every signoff run |
| R16 | Removing one contact does not open the tail | `tests/faults/tail_contact_open.patch` leaves out every via2 of the block's TAIL route between the bias mirror's OUT column and the pair's TAIL column, so the tail's drain no longer reaches the pair's common source, and its `[[fault]]` names lvs:ota; the design keeps its full via arrays | covered, in every signoff run |
| R17 | A device-probe bench breaks every run after extraction | every signoff bench (`benches/*.sp`) reads only ports and its own sources; the headroom run, which probes devices, stays on the schematic in the project's own run layer (`src/diggmid/checks/headroom.py`) | covered: every bench ran on the rc-extracted block in the commit that added it |
| R18 | The row faults break the moment the layout lands | the commit that adds the block points mirror_1to2 at spec:gm_tt and pair_min_area at spec:noise, each with the build `make cells`, and the clean block meets both rows after extraction (gm 16.0 uS at tt_27, noise at most 109 nV/rtHz) | covered, in every signoff run |
| R19 | The minimum-area pair cannot be drawn | the pair tiler draws narrow units down to 0.42 um, with the source and drain tracks on met3 under the strips (`tests/test_tiler.py::test_minimum_area_units_can_be_tiled`, the former strict xfail, and `test_one_micron_units_pass_the_layout_check`); the pair_min_area fault's build draws the block with them; `diggmid:miss:pair_narrow_units` is gone from `signoff/pending` | covered |
| R20 | Switching from c to rc moves the netlist under gating rows | the `ota` cell of `signoff/ota.toml` has `parasitics = "rc"` from the commit that gave it a layout | covered by the configuration |
| R21 | A measurement that cannot fail would retire a listed miss | the layout check compares every licon1, mcon, via and via2 cut of each array with the count and positions of its placement record, and li1 to met3 with the record's shapes (`against_record` in `src/diggmid/checks/layout.py`); `tests/test_record_check.py` fails one mcon deleted from a D1 drain strip, one TAIL licon moved by 5 nm and by 150 nm, and a met2 shape moved by 0.1 um, and every mutation of a draw of 40 (seeds 7301 to 7340, our own generator of single-shape deletes, moves and resizes on the cut and metal layers) that changes its layer's merged geometry; the review's own twelve survivors are not in the project, so they were not rerun | covered for cuts and metal against the record |
| R22 | No fault reaches the layout check inside the block | `make check-layout` also checks each array as it sits in `ota`, from the array's own cell tree in the block's GDS, apart from the rails and neighbours, and names the cell as ota/NAME in every line; the pair_ring_cut_in_block fault cuts the pair's ring in the block only and its `says` is 'ota/ota_pair: layout check FAIL: no closed guard ring' | covered, in every signoff run |

## Second review

The second review was done by reading the plan and the specification, without simulation.

| Case | Finding | Covered by | State |
|---|---|---|---|
| S1 | The reference is never sized or simulated for mismatch, so it can pass every row while many parts miss its limits | the sizing holds its predicted mismatch spread at or under 4 % at every corner (`src/diggmid/sizing/reference.py`, `tests/test_reference_sizing.py`), and signoff runs the locked startup_1us and startup_1ms rows and the iout_spread stretch row with 40 fixed-seed samples at each corner on the reference's schematic (item 14) | covered on the schematic; the extracted rows are open |

For S1 we redid the case's arithmetic by hand, with the plan's mismatch figures and no simulation. With 4 um2 devices, the PMOS output mirror has a threshold sigma of 10.9 mV um / 2 um x 1.41 = 7.7 mV, which at gm/ID = 12 moves the current by 9.2 %. The NMOS core pair has 5.46 mV um / 2 um x 1.41 = 3.9 mV against n UT ln(8) = 1.3 x 20.1 mV x 2.08 = 54 mV at -40 C, which is 7.1 %. Together that is 11.6 % a sigma, so a part 1 sigma low at a corner that sits at 0.72 uA gives 0.64 uA, and one 3 sigma low falls under the 0.5 uA start-up limit. The case holds for the plan.

The rule for the reference follows from it. Its dc and startup benches run with 40 fixed-seed mismatch samples at each of the five corners, and the core, the mirrors and the start-up device are sized so that every sample keeps the startup rows and the mean minus three sigma stays above 0.5 uA at the worst corner. With the case's 0.72 uA at the worst corner, three sigma must stay under 0.22 uA, which is a sigma of 10 % of the mean. We aim at 5 %, which still holds for a worst corner as low as 0.59 uA. Going from 11.6 % to 5 % takes about 5.4 times the case's device areas, because the spread scales as one over the square root of the area.

## Review of the reference, cascode and view items

| ID | Finding | Covered by | State |
|---|---|---|---|
| R23 | The resistor flavours do not simulate as their model cards say | `benches/resistor_temp.sp` runs res_xhigh_po and res_generic_nd at about 70 kOhm and 1 uA at -40, 27 and 125 C, and `tests/test_resistance.py` holds the flat xhigh_po body and the diffusion's card coefficients to its figures; the resistance check (`make check-resistance`, `src/diggmid/checks/resistance.py`) compares every resistor cell in ngspice with a hand calculation from the kit's constants within 5 %, with no coefficient on the xhigh_po body and the card's on generic_nd, and refuses 6 % off both ways; `docs/leaf-cells.md` gives both flavours beside their cards and the hand estimate of the current with the card's coefficient (item 13); the reference's current against temperature for each attempt, by hand at each process (`diggmid study-ref`, `docs/bias-ref.md`) and on the schematic at the five corners (the iout row, item 14) | covered on the schematic |
| R24 | The reference's prediction would break the amplifier's slope-factor fault | the reference's prediction has its own target, `make check-prediction-ref` (run by `make test`, tested in `tests/test_reference_prediction.py`), and the amplifier's `make check-prediction` and slope_factor fault stay as they are (item 14) | covered |
| R25 | Crossing figures cannot sit in a datasheet that CI rebuilds from signoff | the crossing figures stay in `docs/crossings.md` and the datasheets point to it (items 22 and 23) | open, `diggmid:views:datasheet` and `diggmid:study:crossings` listed |
| R26 | A model check that cannot see a flipped distortion | the Verilog-A check compares the DC transfer at plus and minus 20, 40 and 60 mV and THD at two amplitudes, with a limit test on a sinh-like transfer (item 21) | open, `diggmid:views:veriloga` listed |
| R27 | The cascode bias was to be judged at its easiest corner | the search judges every device's saturation margin, cascodes and bias branch included, at 1 uA and 10 uA at all five corners (`src/diggmid/sizing/search.py`); `docs/ota-cascode-sizing.md`, section Saturation margins, gives that table by hand and in ngspice at those ten points and at 100 nA, the bottom of the gm sweep (`make study-cascode`), and `diggmid analyse` prints it | closed for the schematic: `tests/test_cascode.py` (margin table's least row in both orders, four margins against ngspice at tt_27 within 20 mV); the least ngspice margin is 22 mV, MA3 at ff_125 and 1 uA, against 35 mV by hand |
| R28 | The reference layout and the cascode items were three items' work each | the split into items 15 to 19, and the CI wall time of each `.ci/run` on a fresh clone: 918 s for item 15, the reference's arrays (commit 9a97e3e); 1501 s for item 16, the block (commit 83aac01, failed only because the amplifier's cut_spacing fault broke the reference's drawing); 5414 s for item 17 on commit 3ef93ae, failed, because the start-up fault's 200 extracted samples ran on two cores until signoff's 60-minute limit ended them; the start-up bench then moved to Gear's method at a longer step, about a fifth of the time per sample (`docs/bias-ref.md`, section Integration), and `.ci/run` on commit b5cc43f took 1994 s and was green, with bias_ref's four faults in 874 s; since the repair of CI time, `docs/ci-time.md` gives every step's wall and CPU time on 8 and on 2 cores | open until the cascode items 18 and 19 have run; no test in the project |

## Review of the repair items after the reference landed

| ID | Finding | Covered by | State |
|---|---|---|---|
| R29 | Junction areas given per finger count a shared diffusion twice | the netlister's junction areas from the placement record and the leaf's diffusion beyond the gate (`src/diggmid/netlist.py`, `tests/test_netlist_junctions.py`, whose shared-diffusion cases give the region once to the first finger in both orders) and `make check-junctions` (`src/diggmid/checks/junctions.py`), which sums the junction area and perimeter of every drain and source net of each array and block and fails where the schematic and the extracted netlist differ by more than 1 %; `tests/test_junctions.py::test_shared_diffusion_counted_twice_fails` gives two fingers on one drain net each the shared region's area, where extraction gives it once and 0 on the other, and fails at +100 %; every signal net of the eleven arrays and blocks matches the extraction of commit a0f4c71 to 0.000 %; with the junctions the largest change of a schematic row's worst figure is +0.169 % for the amplifier (supply at ff_125) and +0.47 % for the reference (iout at ff_125), `signoff sim --schematic` on commits 1f3ecb0 and 2b7fb90 (`docs/ota-results.md`, section Schematic with junction areas) | closed |
| R30 | A common-centroid mirror at the same total W is a new sizing | the reference's search limited to PMOS counts that the tiler can centre, the layout check of MP1, MP2 and MP3, and a fault that moves MP2 (the item "The reference's PMOS mirror drawn common-centroid") | open; the mirror is interdigitated and its centroids are not judged |
| R31 | Attempts at the 1 ms fault row could only weaken the design | three variants of the start-up fault's patch, never of the clean design or the bench (the item "The extracted reference analysed") | open, `bias_ref:faults:startup_removed` listed |
| R32 | A factor-of-2 tolerance cannot catch a factor of 2 | the injected-current simulation within 20 % and the hand estimate within 40 % of the junction run's start time (the same item) | open |
| R33 | The start-up bench cannot be split, and the CI target had no baseline | the start-up bench stays one deck, and its step is held to 1 us and 10 us instead of 100 ns and 1 us; `diggmid compare-values --within 1e-4` compares the two decks in all 200 samples of the clean block and of the start-up fault's block, with no sample moved by more than 2e-7 of its value where the core runs and none across 0.5 uA (`docs/bias-ref.md`, section Integration, and `tests/test_same_figures.py` for the tolerance); the reference's sizing search runs in worker processes with one-bias lookups and rebuilds its sized design byte for byte (`tests/test_reference_search.py`); every `--jobs` default, make's job count and pytest's workers follow the CPU affinity; `.ci/run` prints the wall and CPU time of each step, and `docs/ci-time.md` gives them on 8 and on 2 cores before and after | covered; the times are a benchmark in the documents, not a timed test |

## The plan's equation checks

The plan ties the MOS sizing to a published result, the worked example of the OTA notes ('Transconductance amplifiers', section 1.7) and the distortion column of their table 1 (section 1.3.2).

| Item | Check | Covered by | State |
|---|---|---|---|
| E1 | The bipolar example: gm, Ri, Ci, Ro and Co within 5 % of the notes | `make check-equations` (run by `make test`) reads `tests/fixtures/ota_notes_example.toml`; `tests/test_equations.py` fails a figure 5.1 % off above and below and passes 4.9 %, finds the worst figure in both orders, and fails a missing file, a garbled file and a file without the PNP; gm against I_ABC / (2 VT) by hand | covered, in every `make test` |
| E2 | The distortion column: 0.02, 0.25, 0.53 and 2.2 % within 10 % | the same check, with the 9.9 % and 10.1 % cases in `tests/test_equations.py`; the series at 2.6 mV agrees with a numpy FFT of the tanh transfer within 0.06 % | covered, in every `make test` |

