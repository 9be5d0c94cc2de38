# Leaf cells of the bias reference

The bias reference is a beta multiplier. Its current is I = n UT ln(K) / R, about 1 uA with about 70 mV across the resistor, so the resistor sets both the current and the way it moves with temperature. The reference needs two devices that the amplifier does not use: the native start-up device nfet_03v3_nvt and a resistor. `designs/bias_ref.toml` lists their leaf cells, and `make cells` draws them into `build/gds/` with their reference SPICE in `build/spice/` and their records in `build/cells/`. The reference itself is sized later, from these cells.

| Cell | Device | W (um) | L (um) | Ports | Pitch (um) | Size (um) |
|---|---|---|---|---|---|---|
| unit_nnvt | nfet_03v3_nvt | 0.42 | 0.9 | D G S B | 1.82 x 2.09 | 1.89 x 2.16 |
| size_nnvt_min | nfet_03v3_nvt | 0.42 | 0.5 | D G S B | 1.42 x 2.09 | 1.49 x 2.16 |
| size_nnvt_max | nfet_03v3_nvt | 0.42 | 0.9 | D G S B | 1.82 x 2.09 | 1.89 x 2.16 |
| unit_rxpo | res_xhigh_po, one segment | 0.35 | 4 | R1 R2 B | 2.11 across | 1.825 x 8.56 |
| unit_rxpo_series | res_xhigh_po, two segments | 0.35 | 4 | R1 R2 B | 2.11 across | 3.935 x 8.56 |
| unit_rnd | res_generic_nd, one segment | 0.42 | 20 | R1 R2 B | 1.37 across | 1.37 x 21.55 |
| unit_rnd_series | res_generic_nd, two segments | 0.42 | 20 | R1 R2 B | 1.37 across | 2.74 x 21.55 |

The native sizes come from `designs/leaf_sizes.toml`, where `make cells` also places each of them two by two at its pitch (`size_nnvt_min_2x2`, `size_nnvt_max_2x2`, ports D1 G1 S1 to D4 G4 S4 and B). `signoff run signoff/bias_ref.toml --only drc,lvs,pex` passes all nine cells and the reference's resistor `bias_ref_resistor` (below), with the kit's KLayout deck and Magic's full rules both clean.

## Native start-up device

The start-up finger is drawn by the same code as the amplifier's lvt fingers (`src/diggmid/layout/leaf.py`), with the same diffusion, gate head, contacts, met1 strips and substrate tap below the device. A 3.3 V native device needs thick oxide and no threshold implant, and Magic tells it from the 5 V native device by one marker, so the finger carries four more layers.

| Layer | GDS | Drawn over | Margin (um) |
|---|---|---|---|
| hvi | 75/20 | the whole finger, tap included | 0.185 |
| hvntm | 125/20 | the n+ diffusion | 0.185 |
| lvtn | 125/44 | the diffusion, as for the lvt finger | 0.18 |
| areaid.lvNative | 81/60 | the gate | 0.10 |

The margins of hvi, hvntm and areaid.lvNative are the ones that Magic writes round its own native device. Magic reads a native device where hvi, lvtn, nsdm, poly and diffusion meet, and areaid.lvNative makes it nfet_03v3_nvt instead of nfet_05v0_nvt. The extracted unit_nnvt reads `sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9`. The tap sits inside hvi as well, so that no diffusion crosses the oxide's edge, and hvntm stays 0.275 um off the p+ tap. Thick-oxide diffusions keep 0.30 um apart instead of 0.27 um, which makes the pitch 0.03 um wider than an lvt finger of the same L. At the pitch the hvi of neighbours overlaps both ways. Their hvntm overlaps across and stays 1.3 um apart up, where the next row's tap sits between them.

The tables cover W = 0.42 um and L from 0.5 to 0.9 um, and the model bins end at L = 0.908 um. `size_nnvt_min` and `size_nnvt_max` are the two ends of that range, and `size_nnvt_max` has the size of `unit_nnvt`. The drawing refuses a native size outside the model bins (L = 0.45 um and 0.95 um in `tests/test_leaf.py`).

## Resistor flavours

We looked at two of the kit's resistors in ngspice 45 at tt, each at about 70 kOhm with 1 uA through it and its body at 0 V. They are res_xhigh_po, the 2 kOhm/sq poly, used through its fixed-width wrapper `sky130_fd_pr__res_xhigh_po_0p35`, and res_generic_nd, the n diffusion in the p-well. Each is also simulated at half its length, and the difference between the two lengths gives the body alone, without the contact heads.

| Flavour | W (um) | L (um) | R at -40 C (kOhm) | R at 27 C (kOhm) | R at 125 C (kOhm) | Ohm/sq of the drawn size | Ohm/sq of the body |
|---|---|---|---|---|---|---|---|
| res_xhigh_po_0p35 | 0.35 | 9.5 | 69.852 | 69.858 | 69.820 | 2574 | 2000 |
| res_generic_nd | 0.42 | 255 | 63.558 | 70.023 | 80.223 | 115.3 | 120.0 |

The body's sheet resistance is taken over the width that the card uses: 0.2712 um for res_xhigh_po at W = 0.35 um (0.056 um trimmed and a further 0.0228 um for current crowding below 0.69 um) and 0.437 um for res_generic_nd at W = 0.42 um (its dw of -8.5 nm widens it on both sides). The trimmed width and the 224 Ohm of the two heads make the drawn squares of res_xhigh_po read high, and the widening makes those of res_generic_nd read low.

| Flavour | First-order TC, -40 to 125 C (1/K) | Fitted tc1 (1/K) | Fitted tc2 (1/K²) | Card tc1 (1/K) | Card tc2 (1/K²) | Card reference |
|---|---|---|---|---|---|---|
| res_xhigh_po, whole resistor | -2.8e-6 | -1.5e-6 | -4.2e-8 | | | |
| res_xhigh_po, body | 0 | 0 | 0 | -2.47e-3 | 2.7e-6 | tnom = 25 C |
| res_xhigh_po, heads | follow the card | | | -4.3e-4 | -1.3e-5 | tnom = 25 C |
| res_generic_nd | 1.442e-3 | 1.422e-3 | 6.569e-7 | 1.422e-3 | 6.569e-7 | tref = 30 C, ignored |

The first-order TC is (R(125 C) - R(-40 C)) / (165 K × R(27 C)). The fitted tc1 and tc2 pass a parabola about 27 C through the three points. The card's body tc1 of res_xhigh_po is the expression -1.47e-3 - 5e-7 × sw_sky130_fd_pr__res_xhigh_po_rs, which is -2.47e-3 at 2000 Ohm/sq.

res_generic_nd follows its rndiff card exactly, with one catch. ngspice 45 does not know the card's `tref` ("unrecognized parameter (tref) - ignored"), so tc1 and tc2 count from ngspice's own TNOM of 27 C instead of 30 C. Note also that at 125 C the diode between the diffusion and its body leaks at R1, and only 0.99646 uA of the 1 uA reaches R2 of the 70 kOhm resistor. The bench and the resistance check therefore take the current where it leaves R2.

res_xhigh_po does not follow its card. Its body resistance is an expression of the voltage across it and of the substrate voltage, and ngspice applies a card's tc1 and tc2 to a resistor of fixed value but not to one whose value is an expression of node voltages (an open issue of the kit, "ngspice does not apply tc1, tc2 to resistors with equation for r"). The body therefore stays at exactly 35.03563 kOhm in the half-length difference at all three temperatures. The heads have fixed values and do follow their card, which is all the -2.8e-6 /K of the whole resistor amounts to.

### What the card's coefficient would do to the current

With I proportional to T / R(T), we can estimate by hand what the difference means for the reference. The table gives I relative to its value at 27 C. The flat resistor leaves T alone, and the card's body coefficients, 1 - 2.47e-3 (T - 25 C) + 2.7e-6 (T - 25 C)², make R 1.178 times its 27 C value at -40 C and 0.784 times at 125 C.

| Resistor | I at -40 C | I at 125 C |
|---|---|---|
| res_xhigh_po as simulated (flat) | 0.78 | 1.33 |
| res_xhigh_po by its card | 0.66 | 1.69 |
| res_generic_nd as simulated | 0.86 | 1.16 |

A reference on res_xhigh_po must be read with this in mind. Its simulated current spans 0.78 to 1.33 of the 27 C value over temperature, while the card's own coefficient, if the silicon follows it, widens that to 0.66 to 1.69. The simulation of such a reference is optimistic by that much at both ends, and no signoff run with this kit and ngspice 45 will show it.

sky130_fd_pr__res_iso_pw is not used, because at about 70 kOhm (W = 2.65 um, L = 48 um) ngspice returns a current of exactly 2^-20 A (0.9537 uA) at every point from 60 to 85 mV, where its sheet resistance of 3816 Ohm/sq over (L + 0.52 um) / W gives 1.0019 uA at 70 mV.

These figures come from `benches/resistor_temp.sp` at commit 960dee4, run as `ngspice -b ../../benches/resistor_temp.sp` in `build/resistor_temp/` with the project's `.spiceinit` (one thread). `tests/test_resistance.py` runs the same bench and holds the body's sheet resistances, the flat body, the diffusion's tc1 and tc2 and the iso_pw current to these values. The hand estimate of the current is the arithmetic above on the card's coefficients.

## Resistor segments

The reference takes its resistance from strings of identical segments, so we draw one segment of each resistor model and place copies at a fixed pitch. `src/diggmid/layout/resistor.py` draws a segment from the model, W and L of its `[resistor.NAME]` entry in `designs/bias_ref.toml`, and a cell of two segments in series, and `diggmid resistor --design designs/bias_ref.toml --out build` (run by `make cells`) writes them.

### The segment

The body runs up the cell from y = 0 to y = L, with a contact head below it (R1) and above it (R2). A p-tap in psdm runs beside the body on its left over the body's length, so the substrate is the port B. Each port is a met1 pin with its label. L is the length of the resistor marker between the heads (poly.res for res_xhigh_po, diff.res for res_generic_nd), and that is the L that the kit's extraction reports.

For res_xhigh_po the poly is 0.35 um wide, covered by npc and psdm, and urpm is 1.27 um wide (its least width) around the whole resistor. There is no rpm. Each head is 2.08 um of poly past the marker with a licon slot of 0.19 x 2 um. This size is set by Magic. Magic reads all poly under urpm and outside poly.res as one contact (xpc) and grows it 0.08 um into the marker, so the body it sees is L - 0.16 um long. Its rule licon.1c + li.5 then asks the contact to reach 2.16 um past that body, and its extraction adds the 0.16 um back (`l=l+0.16`). The tap keeps 0.48 um from the poly (poly.9).

For res_generic_nd the diffusion is in nsdm, and diff.res marks the body. Each head holds two rows of cuts through li1 to met1, because a single row gives less met1 than the 0.083 um2 of m1.6. The tap sits one diffusion space (0.27 um) from the body, and nsdm and psdm meet halfway between them.

### Pitch and the series cell

The pitch is the distance from one segment to the next across the bodies, with each segment's own tap between them. It is kept in the record as `pitch`.

| Model | Pitch | Set by |
|---|---|---|
| res_xhigh_po | 1.27 + 0.84 um | two urpm of their least width at the urpm space (urpm.2) |
| res_generic_nd | 0.42 + 0.27 + 0.41 + 0.27 um | the body, a diffusion space, the next tap and another diffusion space |

We keep the urpm of neighbours apart instead of merging it, so that it never covers the next segment's tap. Merged urpm would allow 1.72 um for res_xhigh_po.

The series cell places its segments at that pitch from the left and joins them into a meander. The first segment runs from R1 at its lower head to MID at its upper head, the second from MID at its upper head down to R2. A met1 bar of 0.29 um across the outer end of both upper heads is the node MID, which is no port. B is labelled once, on the first segment's tap. The second tap reaches B through the substrate, as in the leaf's pitch cells.

### The reference's resistor

The sized reference takes its resistor from `[resistor.R]` of `designs/bias_ref.sized.toml`, which asks for 19 segments of res_generic_nd (W = 0.42 um, L = 20 um) in series from NR to VSS, with the bodies on VSS. `diggmid array` draws it from the entry `[array.bias_ref_resistor]`, which names that resistor, and writes it as one cell, `bias_ref_resistor`, to `build/gds/`, `build/cells/` and `build/spice/`. A sized design with no segments, without its resistor or that cannot be read is refused before anything is written.

The segments are placed at the segment's pitch and joined in the same meander as the series cell, so the nodes between them are MID1 to MID18. One dummy segment of the same size is placed at each end of the row, so that the first and the last segment of the chain have the same neighbours as the others. Both heads of a dummy are joined on met1 to the dummy's own tap, so it carries no current. The record lists the dummies' origins in `dummies`, and the netlister writes each of them as a resistor with every end on B:

```
.subckt bias_ref_resistor R1 R2 B
XR1 R1 MID1 B sky130_fd_pr__res_generic_nd W=0.42 L=20
XR2 MID1 MID2 B sky130_fd_pr__res_generic_nd W=0.42 L=20
...
XR19 MID18 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20
XD1 B B B sky130_fd_pr__res_generic_nd W=0.42 L=20
XD2 B B B sky130_fd_pr__res_generic_nd W=0.42 L=20
.ends bias_ref_resistor
```

| Port | Net in the reference | Pin |
|---|---|---|
| R1 | NR | lower head of the first segment of the chain |
| R2 | VSS | upper head of the 19th segment |
| B | VSS | tap of the left dummy |

The other taps reach B through the substrate. The cell is 21 pitches wide, 28.77 x 21.55 um or 619.99 um2. No guard ring is drawn, because every segment keeps its own tap and the cell is clean in both DRC decks.

Note that LVS does not compare the dummies. netgen drops shorted devices from both netlists, and a schematic without the two XD lines matched the layout as well (19 devices instead of 21). `tests/test_resistor.py` therefore checks that the drawing holds segments + 2 bodies, that each dummy's heads lie on one piece of met1 with its tap, and that the netlist has a line for each dummy. The resistance check cannot read this cell, because it refuses a device line that joins B (`XD1 joins B and B`).

### Reference SPICE

The netlister writes each segment as the kit's subcircuit with the sizes that the kit's LVS set-up compares. res_xhigh_po's width is fixed by the model's name, so only L is written. res_generic_nd is written with W and L.

```
* unit_rxpo: one segment of res_xhigh_po, written by diggmid.netlist

.subckt unit_rxpo R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends unit_rxpo
```

```
.subckt unit_rnd R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20
.ends unit_rnd
```

A series cell has one line per segment, `XR1 R1 MID B ...` and `XR2 MID R2 B ...`. Lengths are written to the 5 nm grid without rounding.

### Sizes refused

The drawing refuses a size before it draws anything. The limits are those of Magic's device generator for each model, except for the shortest res_xhigh_po.

| Model | W | L |
|---|---|---|
| res_xhigh_po | exactly 0.35, 0.69, 1.41, 2.85 or 5.73 um, the widths that Magic extracts | at least 0.51 um |
| res_generic_nd | at least 0.42 um | at least 2.1 um |

Note that a res_xhigh_po of the generator's least L, 0.5 um, fails Magic's DRC. Magic sees a body of 0.34 um, under the 0.35 um that P+ poly.1a asks, so we start at 0.51 um. Every W and L must lie on the 5 nm grid, and a model other than these two is refused.

## Resistance check

`diggmid check-resistance --spice FILE --cell NAME [--out DIR]` reads a resistor cell from its reference SPICE and compares ngspice with a hand calculation at tt and at 27, -40 and 125 C. The cell must have the ports R1 R2 B and hold one device line per segment, in series from R1 to R2, with every body on B. For example:

    .subckt unit_rxpo R1 R2 B
    XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
    .ends unit_rxpo

res_generic_nd and res_xhigh_po take W and L, and the fixed-width res_xhigh_po wrappers take L alone. Sizes are plain numbers in um, W and L in either case. A missing file or cell, a line that is not understood, a device without a hand calculation or a netlist that is not one chain fails the check before any simulation.

In ngspice the cell gets 1 uA into R1, with R2 held at 0 V by a source that senses the current and B at 0 V. The resistance is V(R1) over that current, one run for each temperature in `DIR/<cell>/`. The log's analysis temperature and TNOM must be the ones that the hand calculation used, and a value that cannot be read fails the run.

The hand calculation reads its constants from the kit. They come from the tt section of `sky130.lib.spice`, the parameter files that it includes, the resistor subckts and cards in `continuous/models_resistors.spice` and the wrappers in `rescap/sky130_fd_pr__model__res.model.spice`.

| Flavour | Resistance at 27 C | Temperature factor |
|---|---|---|
| res_xhigh_po | rs (L - 0.0592) / Wc + 2 × 188.2 / (Wc + 1.41) × sw_poly_head_res, with Wc = W - 0.056 + 2 sw_polycd - 0.0672 max(0.69 - W, 0) | none on the body, the reshead card's tc1 and tc2 from 25 C on the heads |
| res_generic_nd | rsh L / (W - 2 dw), with rsh = sw_rdn and dw = -sw_activecd - nfom_dw / 2 | 1 + tc1 (T - 27 C) + tc2 (T - 27 C)², with tc1rsn and tc2rsn |

Here rs is sw_sky130_fd_pr__res_xhigh_po_rs, and every number in the table is read from the card's expressions, which must keep their form, or the check fails. The body's voltage coefficient and substrate term are left out, because at the few tens of mV of the check they move the body by under 1e-4. A cell passes when ngspice is within 5 % of the hand figure at every temperature.

| Cell | Temperature (C) | Hand (Ohm) | ngspice (Ohm) | Error (%) |
|---|---|---|---|---|
| unit_rxpo | 27 | 29290.8 | 29290.8 | -0.0001 |
| unit_rxpo | -40 | 29284.9 | 29284.9 | -0.0001 |
| unit_rxpo | 125 | 29252.3 | 29252.2 | -0.0001 |
| unit_rnd | 27 | 5492.0 | 5492.0 | 0.0000 |
| unit_rnd | -40 | 4984.9 | 4984.9 | 0.0000 |
| unit_rnd | 125 | 6292.0 | 6292.0 | 0.0000 |
| unit_rxpo_series | 27 | 58581.6 | 58581.1 | -0.0009 |
| unit_rxpo_series | -40 | 58569.9 | 58569.4 | -0.0009 |
| unit_rxpo_series | 125 | 58504.5 | 58504.0 | -0.0009 |
| unit_rnd_series | 27 | 10984.0 | 10984.0 | 0.0000 |
| unit_rnd_series | -40 | 9969.9 | 9969.9 | 0.0000 |
| unit_rnd_series | 125 | 12584.0 | 12584.5 | +0.0045 |

These come from `make check-resistance`, which runs the check on the four cells that `make cells` writes, on the tree of the commit that added this table. The figures of the first three cells came out the same from the test cases `tests/cases/resistance_<cell>.spice`, which have the leaves' form, at commit 960dee4. The error of -1.1e-6 on unit_rxpo is the body's voltage coefficient at 29 mV, which the hand calculation leaves out, and unit_rnd agrees to the seven digits that ngspice prints. In the series cell of res_xhigh_po the upper segment sits 29 mV above B, and its substrate term lowers that segment by 1.5e-5, which brings the cell to -8.8e-6. In that of res_generic_nd at 125 C the diode of the inner node leaks as well, and the cell reads 4.5e-5 high.

Note that the 5 % limit is wide next to these errors. It catches a body that follows the card's coefficient (-22 % at 125 C, +18 % at -40 C) or a factor of two, but not the diffusion's width correction (4 % at W = 0.42 um) or the heads of a 4 um segment (0.8 %). The tests in `tests/test_resistance.py` hold the hand calculation itself to the sheet resistance within 1e-4.
