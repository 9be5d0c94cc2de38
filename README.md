# diggmid

diggmid designs a current-programmed transconductance amplifier for low-noise sensor front ends on SKY130. The amplifier is a MOS port of the LM13600 core: an nfet_01v8_lvt input pair in weak inversion, a tail mirror that takes the bias current I_ABC, and three long-channel mirrors that turn the two pair currents into one balanced output current, so gm follows I_ABC. A self-biased beta-multiplier reference supplies I_ABC. The tool sizes both blocks by gm/ID from ngspice sweeps and draws them with its own array compiler (a klayout.db leaf cell, a tiler and a netlister).

Today the repository builds the gm/ID tables of every device that the two blocks use, sizes the amplifier from them, and draws it: the unit-finger leaf cells, the input pair and the four mirror arrays tiled from them, and the whole amplifier placed and routed from those arrays, with its reference SPICE and its LEF. `signoff` runs the specification's benches on the block's extracted netlist. The leaf cells come from `designs/ota.toml`, and the arrays and the block from the sized design, `designs/ota.sized.toml`. The bias reference is sized from `designs/bias_ref.toml` into `designs/bias_ref.sized.toml` and simulated on its schematic (`docs/bias-ref.md`), and its leaf cells and its five arrays are drawn (`docs/leaf-cells.md`, `docs/arrays.md`) and placed and routed into the block `bias_ref`.

| Cell | Device | W (um) | L (um) | Ports |
|---|---|---|---|---|
| unit_nlvt | nfet_01v8_lvt | 4 | 2 | D G S B |
| unit_plvt | pfet_01v8_lvt | 4 | 2 | D G S B |
| ota_pair | nfet_01v8_lvt, M1 and M2 of 16 units each | 4 a unit | 2 | INN INP D1 D2 TAIL VSS |
| ota_mirror_a, ota_mirror_b | pfet_01v8_lvt, MA1 and MA2 (MB1 and MB2) of 4 units each | 4 a unit | 4 | IN OUT VDD |
| ota_mirror_c | nfet_01v8_lvt, MC1 and MC2 of 8 units each | 4 a unit | 2 | IN OUT VSS |
| ota_bias | nfet_01v8_lvt, MT1 of 8 units and MT2 of 10 | 4 a unit | 1 | IN OUT VSS |

The same leaf drawing is also signed off at the edges of its range (`designs/leaf_sizes.toml`): the smallest lvt finger of 0.42/0.35, sizes off the contact pitch, and fingers of 20 um and 30 um width, which get tap columns at both sides to keep every diffusion within 15 um of a tap. `make cells` also places each of these sizes two by two at the leaf's own recorded pitch (cells `size_nlvt_min_2x2` to `size_plvt_tall_2x2`, `src/diggmid/layout/pitch.py`), so that signoff's DRC and LVS judge copies side by side and one above the other. Each pitch cell keeps the drain, gate and source of its four fingers apart (ports D1 G1 S1 to D4 G4 S4) and has one body port B, because the NMOS taps share the substrate and the PMOS wells merge at the pitch.

Each leaf holds the diffusion, the poly gate with its contact on a head above the channel, source and drain contacts through li1 to met1, the implants, lvtn, an nwell for the PMOS and its own body tap, so it is clean in DRC alone. The ports are labelled on met1 in the top cell. The builder also writes the reference SPICE of each cell (`build/spice/`) and a record of its pitch and shapes (`build/cells/`).

The reference's leaf cells come from `designs/bias_ref.toml`. `make cells` draws the native start-up finger `unit_nnvt` (nfet_03v3_nvt, 0.42/0.9, with thick oxide and the native marker) and, from `designs/leaf_sizes.toml`, its two ends of L alone and two by two at their pitch. It also draws one segment of res_xhigh_po (W = 0.35 um, L = 4 um, cell `unit_rxpo`) and one of res_generic_nd (W = 0.42 um, L = 20 um, cell `unit_rnd`), each with its own substrate tap and ports R1 R2 B, and two of each in series at the segment's pitch (`unit_rxpo_series`, `unit_rnd_series`). The reference's sized resistor, 19 segments of res_generic_nd in series with a dummy at each end, is the cell `bias_ref_resistor`, written by `build_chain` in `src/diggmid/layout/resistor.py` from `designs/bias_ref.sized.toml`. `signoff run signoff/bias_ref.toml` judges all of them. `make check-resistance` (run by `make test`) compares each resistor cell's resistance in ngspice with a hand calculation from the kit's constants at 27, -40 and 125 C. `docs/leaf-cells.md` describes the cells and gives both resistor flavours over temperature as ngspice simulates them, beside their model cards.

`diggmid startup-study --sized FILE --out DIR` sweeps the reference's native start-up device through start-up transients of the schematic from the zero state, with a 1 us supply ramp at ss_m40 and ff_125 and a 1 ms ramp at ss_m40: 1, 2, 4, 6 or 8 fingers of 0.42 um at L from 0.5 to 0.9 um with the device's gate on VSS, and 1 or 2 fingers at the same lengths with the turn-off branch of the sized design on its gate. For each run it writes the output current, whether the core started and the native device's current beside the core's to `DIR/startup_study.md`, with the branch's pull-up current and the native device's gate voltage where the branch is there, and it says for each of the two sweeps which sizes start the core at ss_m40 and stay under 1 % of the core's current at ff_125. The output is loaded by the amplifier's MT1 diode, taken from `designs/ota.sized.toml`.

The reference is a beta multiplier, sized by the same tables with its own hand analysis of the loop. `make sized` searches its k, units, lengths and resistor flavour for the least spread of the output current over the corners with a mismatch spread under 4 % at every corner, and `make cells` writes its schematic and the bench load, the amplifier's own MT1 diode. `make check-prediction-ref` (run by `make test`) compares its predicted output current and output current noise at 10 kHz with ngspice at every corner, and `diggmid study-ref` plots the current against temperature for each resistor flavour. `docs/bias-ref.md` describes the design and gives the figures.

The reference is cell `bias_ref` (ports VDD VSS IOUT, the output into the amplifier's IABC port), drawn by `make cells` into `build/gds/bias_ref.gds` with its netlist `build/spice/bias_ref.spice` (one line per unit finger and resistor segment, with the arrays' dummies) and its abstract `build/lef/bias_ref.lef`. `diggmid schematic` writes the schematic without dummies to a file of its own, `build/schematic/bias_ref.spice`. Its benches drive the amplifier's MT1 diode at its sized units, the subcircuit `bias_ref_load` in `build/spice/bias_ref_load.spice`. The benches include that file themselves, because the load belongs to the bench and is never drawn. `benches/startup.sp` starts from the zero-current state, with every node at 0 V, ramps VDD in 1 us and then in 1 ms, and reads the output current 200 us after the short ramp and 1 ms after the long one, integrating by Gear's method (`docs/bias-ref.md`, section Integration). `benches/dc.sp` reads it from the operating point. `tests/test_reference_benches.py` checks both benches on a behavioural stand-in, and checks that the schematic's core without its start-up device stays off at ss and -40 C after the 1 us ramp. With the junction areas of its placement it starts within the 1 ms ramp there, as the extracted block does, so that case is an expected failure listed in `signoff/pending`. `diggmid compare-values` sets two signoff runs of the same rows side by side, sample by sample. It reads the rows that the specification defines from the limits file given with `--spec` (here `signoff/bias_ref.limits.toml`) and refuses a run that holds any other row. It fails if a sample meets a least limit in one run and misses it in the other, or, with `--within`, if a sample that meets it in both runs moves by more than that fraction of its value.

The tables are described in `docs/tables.md`. `make tables` sweeps nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt in ngspice over VGS, L, VDS and VSB at three corners and three temperatures, one process for each device, corner and temperature, and stores ID, gm, gds, gmb, the capacitances and the drain noise of each point. `diggmid lookup` prints a device's operating point at every corner for a given current or gm/ID, for example

    diggmid lookup nfet_01v8_lvt --l 2 --w 40 --id 0.5e-6 --vds 0.6 --vsb 0.2

The hand analysis also reproduces the bipolar original. `diggmid analyse-bjt FILE` gives gm, Ri, Ci, Ro and Co of the LM13600 core from its transistor data, and `make check-equations` (run by `make test`) holds them and the tanh distortion against the worked example and table 1 of the OTA notes ('Transconductance amplifiers'), from `tests/fixtures/ota_notes_example.toml`.

The sizing is described in `docs/ota-sizing.md`, which `make study` writes with its plots. The study also runs the sized schematic at the top of the gm sweep for its headroom and at every corner without mismatch for its systematic offset, and reads the offset bench's sigma and mean from the last `make signoff`, which must come first. It gives every device's inversion coefficient at every corner, from a specific current fitted to the tables in the EKV form. `make sized` searches the amplifier's sizes (the pair's units and L, the tail's unit ratio t and L, and the units and L of the mirrors) against the specification's binding rows at all five corners, with the margins and the search space of `designs/ota.toml`, and writes the size with the least input noise at its worst corner to `build/ota.sized.toml`. The committed copy, `designs/ota.sized.toml`, is the source from which the arrays are drawn, and `signoff` checks that it equals the rebuilt one. `diggmid analyse` prints the hand analysis of the sized amplifier at one corner, every device's bias and saturation margin and the predicted gm, noise, offset, THD and supply, for example

    diggmid analyse --corner ss_m40 --iabc-ua 10

A cascoded variant of the amplifier is sized but not drawn yet. It keeps the core and puts a wide-swing cascode over every mirror device, biased by a branch that copies I_ABC into two stacks of long fingers (`designs/ota_cascode.toml`). `make sized` also searches it, in two stages (the core with simple mirrors, then the cascodes and the bias branch of each core in order of its noise), and writes `build/ota_cascode.sized.toml`; the committed copy `designs/ota_cascode.sized.toml` is checked against it by the rebuilt check of `signoff/ota.toml`. `make cells` writes its schematic to `build/schematic/ota_cascode.spice`, whose subcircuit is also named `ota`. `make cascode-figures` simulates every bench on that schematic at every corner with `signoff sim` in place of the block's schematic, which signs nothing off, and `make study-cascode` then writes `docs/ota-cascode-sizing.md`, which gives every device's saturation margin at 1 uA and 10 uA at all five corners by hand and in ngspice. `diggmid analyse` prints the same margins for any sized design. `tests/test_cascode_faults.py` applies the cascoded design's 1:2 mirror and minimum-area pair faults to a copy and runs the gm and noise benches on its schematic. The cascoded design has no signoff configuration of its own yet, because the locked pending list holds no row for a block without a layout.

The whole amplifier is cell `ota` (ports VDD VSS INP INN OUT IABC), drawn by `make cells` into `build/gds/ota.gds` with its netlist `build/spice/ota.spice` (one line per unit finger, with the arrays' dummies) and its abstract `build/lef/ota.lef`. `signoff` extracts it with resistance and capacitance and simulates it at all five corners with the benches under `benches/`, which cover every row of the specification but the block's area. `make check-prediction` compares the sizing's predicted gm and noise with its own ngspice runs of the sized schematic. The benches, the prediction check and the faults are described in `docs/ota-schematic.md`, the block's floorplan in `docs/arrays.md`, and the figures of every row on the schematic and after extraction in `docs/ota-results.md`.

The arrays are described in `docs/arrays.md`. The tiler places the units of each in a common-centroid pattern with a dummy at each row end, routes them on met1 and met2 and closes a guard ring around them, of substrate taps around the NMOS arrays and of n-taps in one nwell around the PMOS mirrors. The netlister writes its reference SPICE from the circuit's topology and the tiler's list of units, so LVS compares two independent descriptions. `make check-layout` reads every array's GDS, alone and as it sits in the block, and proves its closed guard ring, the coinciding gate centroids of its two devices, their unit counts against the sized design, and every cut and metal shape against the array's placement record. The reference's arrays come from `designs/bias_ref.sized.toml`: the core of MN1, MN2 and MSN on one gate line with the small devices at its centre, the PMOS mirror with its output interdigitated in one n-well, the native start-up device and the turn-off pull-up each in a row of their own, and the resistor chain with a dummy segment at each end. `make check-layout` checks them alone and as they sit in `bias_ref`: the core's ring and the centroids of MN1 and MN2, and every array's unit counts (for the resistor, its bodies) against the sized design.

`make check-junctions` compares the drain and source junctions of our own netlists with signoff's extraction. For every array and both blocks it reads the schematic as drawn (`build/spice/CELL.spice`) and the extracted netlist (`build/signoff/NAME/netlists/CELL.spice`), sums the area (ad, as) and perimeter (pd, ps) of every drain and source terminal on each net, and fails when a net's totals differ from the extracted ones by more than 1 % or when a net is found on one side only. The pieces of an rc-extracted net (`pg__a_2702_356t11` of PG) count toward their net, and names compare in any case. The rails, nets that are the body of devices on them, are left out and named in the report. A junction between a net and its own body carries no voltage, and Magic lumps those areas unevenly. In an array it writes the whole rail's area again on one dummy's source, and in a block it writes 0 on every dummy's source. A 4 um finger with 0.31 um of diffusion on each side gives 1.24 um2 and 8.62 um, and the extraction gives every signal net its finger count times these. The check reads what signoff left in `build/`, so `.ci/run` runs it after signoff. The netlister writes those areas from the placement record (`docs/arrays.md`, section Junction areas), and a MOSFET line without them fails the check.

## Getting started

On a fresh machine of the `chip` kind these two commands do all the set-up:

    make          # installs the package into .venv, builds the tables and the sized design, draws the cells and the block and runs signoff on every configuration
    make test     # installs the package into .venv if needed, builds the tables, runs the tests, the layout check and the prediction check

make runs the steps that do not depend on each other side by side, on as many jobs as the process has cores (its CPU affinity), and each step prints its wall and CPU time on a line that starts with `time:` (`scripts/timed`). `.ci/run` runs `make test`, then `make signoff` and `make check-junctions`, prints the time of each step and each signoff check, and then prints `signoff/pending`. `docs/ci-time.md` gives its times on 8 and on 2 cores.

## Tools and packages

| Needed | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the faults |
| sky130A under `PDK_ROOT` | models, model bins and GDS layers |
| ngspice | the gm/ID sweeps, the prediction check, and the fresh decks of their tests |
| Magic, Netgen, KLayout | called by `signoff` |
| Python 3.11 | the package and its tests |

Only a last line of `SIGNOFF PASS` from `signoff run` means a design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

The package imports klayout (the `klayout.db` module), matplotlib (the study's plots), numpy, scipy, spicelib and sympy (the bipolar analysis's derivations), all from PyPI, and its tests run under pytest with pytest-xdist, which spreads them over the cores.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/diggmid/pdk.py` | kit paths, devices, model bins read from the kit's model file, GDS layers read from the kit's layer file, and a process's section of the kit's model library with the files of its resistor corner |
| `src/diggmid/spice.py` | ngspice batch runs through spicelib, each in its own folder, failed on any error text, and the reader of one subckt of a netlist file |
| `src/diggmid/design.py` | the one reader of the TOML files that the tool takes (designs, sized designs, the table design, the specification and the bipolar example), with one error for a missing, empty or garbled file and for a value of the wrong kind |
| `src/diggmid/values.py` | the one reader of signoff's values.csv |
| `src/diggmid/gmid/sweep.py` | the sweep decks, their parsing and the table build |
| `src/diggmid/gmid/table.py` | lookups in the tables |
| `src/diggmid/analysis/` | hand analysis of the OTA and of the reference's loop from the tables, gm in the EKV form, the resistors by hand from the kit's constants, and the bipolar LM13600 core with its tanh distortion |
| `src/diggmid/sizing/` | the sizing targets, the search, the sized design file, the design-window study, and the reference's sizing, start-up study and current against temperature |
| `src/diggmid/layout/leaf.py` | the unit-finger leaf cell |
| `src/diggmid/layout/arrays.py` | every array of a sized design, drawn from its entry for `diggmid array`, the blocks and the tests |
| `src/diggmid/layout/block.py` | the amplifier's and the reference's blocks: floorplans, routing, pins, reference SPICE and picture |
| `src/diggmid/layout/lef.py` | the LEF abstract of a cell, from its placement record |
| `src/diggmid/layout/pitch.py` | each leaf size placed two by two at its own pitch |
| `src/diggmid/layout/resistor.py` | resistor segments of res_xhigh_po and res_generic_nd, alone, two in series and as the reference's chain with its dummies |
| `src/diggmid/layout/tiler.py` | arrays of leaf units: common-centroid pattern, dummies, routing, guard ring, and the reference's shared-gate arrays |
| `src/diggmid/layout/single.py` | a row of one narrow device between two dummies in its own ring, for the reference's start-up device and pull-up |
| `src/diggmid/topology.py` | the circuit connections of each array |
| `src/diggmid/netlist.py` | reference SPICE from the topology: leaf cells, resistor segments, arrays and the whole amplifier |
| `src/diggmid/checks/layout.py` | the layout check: guard ring, gate centroids and unit counts of every array, read from the GDS |
| `src/diggmid/checks/prediction.py` | the prediction check: the sizing's gm and noise against ngspice at every corner |
| `src/diggmid/checks/headroom.py` | the schematic's saturation margins in ngspice, for the study |
| `src/diggmid/checks/equations.py` | the bipolar analysis against the OTA notes' worked example and distortion table |
| `src/diggmid/checks/thd.py` | the THD bench's post script: harmonics 2 to 9 of the output current |
| `src/diggmid/checks/offset.py` | the offset bench's samples: their mean and sigma, and the schematic's systematic offset |
| `src/diggmid/checks/reference_prediction.py` | the reference's prediction check against ngspice |
| `src/diggmid/checks/junctions.py` | the junction check: each drain and source net's junction area and perimeter in the schematic against the extracted netlist |
| `src/diggmid/checks/resistance.py` | the resistance check: each resistor cell in ngspice against the hand calculation of `analysis/resistor.py` |
| `benches/` | the ngspice benches that `signoff` runs for the specification's rows, and `resistor_temp.sp`, the resistor flavours over temperature (`docs/leaf-cells.md`, run by `tests/test_resistance.py`) |
| `designs/` | sizes and targets of each design |
| `signoff/` | the specification (copied from the lock), the configurations and the pending list |
| `tests/` | pytest, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `docs/design-review.md` | each finding of the plan's design review with the test or run that covers it |
| `docs/ci-time.md` | the time of each step of `.ci/run` on 8 and on 2 cores |
| `scripts/timed` | runs one build step and prints its wall and CPU time |

The package is layered, and a module imports only from its own layer and the layers below it. From the top, the layers are `cli.py`, `checks/`, `sizing/`, `layout/`, `netlist.py`, `analysis/`, `gmid/` and the ground modules (`__init__.py`, `pdk.py`, `topology.py`, `spice.py`, `design.py` and `values.py`). `tests/test_imports.py` reads every import of the package and fails on one that goes up.

Everything built goes to `build/`, which git ignores.
