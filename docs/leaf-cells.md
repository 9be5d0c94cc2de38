# Leaf cells of the bias reference

The bias reference is a beta multiplier. Its current is I = n UT ln(K) / R, about 1 uA with about 70 mV across the resistor, so the resistor sets both the current and the way it moves with temperature. The leaf cells are listed in `designs/bias_ref.toml`: the start-up device `unit_nnvt` and two resistor segments, `unit_rxpo` (res_xhigh_po, W = 0.35 um, L = 4 um) and `unit_rnd` (res_generic_nd, W = 0.42 um, L = 20 um). The reference itself is sized later, from these cells.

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

These come from `diggmid check-resistance --spice tests/cases/resistance_<cell>.spice --cell <cell> --out build/resistance_doc` at commit 960dee4. The cases have the form of the leaves' reference SPICE, because `make cells` does not write `build/spice/unit_rxpo.spice` and `build/spice/unit_rnd.spice` yet, and `make check-resistance` fails on the missing files until it does. The error of -1.1e-6 on unit_rxpo is the body's voltage coefficient at 29 mV, which the hand calculation leaves out, and unit_rnd agrees to the seven digits that ngspice prints. In the series cell the upper segment sits 29 mV above B, and its substrate term lowers that segment by 1.5e-5, which brings the cell to -8.8e-6.

Note that the 5 % limit is wide next to these errors. It catches a body that follows the card's coefficient (-22 % at 125 C, +18 % at -40 C) or a factor of two, but not the diffusion's width correction (4 % at W = 0.42 um) or the heads of a 4 um segment (0.8 %). The tests in `tests/test_resistance.py` hold the hand calculation itself to the sheet resistance within 1e-4.
