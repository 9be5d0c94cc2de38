# Resistor segments

The bias reference takes its resistance from strings of identical segments, so we draw one segment of each resistor model and place copies at a fixed pitch. `src/diggmid/layout/resistor.py` draws a segment from the model, W and L of its `[resistor.NAME]` entry in `designs/bias_ref.toml`, and also a cell of two segments in series. `diggmid resistor --design designs/bias_ref.toml --out build` (run by `make cells`) writes each cell's GDS, reference SPICE and record to `build/gds/`, `build/spice/` and `build/cells/`.

| Cell | Model | W (um) | L (um) | Segments | Pitch (um) | Size (um) | Ports |
|---|---|---|---|---|---|---|---|
| unit_rxpo | res_xhigh_po | 0.35 | 4 | 1 | 2.11 | 1.825 x 8.56 | R1 R2 B |
| unit_rxpo_series | res_xhigh_po | 0.35 | 4 | 2 | 2.11 | 3.935 x 8.56 | R1 R2 B |
| unit_rnd | res_generic_nd | 0.42 | 20 | 1 | 1.37 | 1.37 x 21.55 | R1 R2 B |
| unit_rnd_series | res_generic_nd | 0.42 | 20 | 2 | 1.37 | 2.74 x 21.55 | R1 R2 B |

All four cells are in `signoff/bias_ref.toml` and pass drc, lvs and pex.

## The segment

The body runs up the cell from y = 0 to y = L, with a contact head below it (R1) and above it (R2). A p-tap in psdm runs beside the body on its left over the body's length, so the substrate is the port B. Each port is a met1 pin with its label. L is the length of the resistor marker between the heads (poly.res for res_xhigh_po, diff.res for res_generic_nd), and that is the L that the kit's extraction reports.

For res_xhigh_po the poly is 0.35 um wide, covered by npc and psdm, and urpm is 1.27 um wide (its least width) around the whole resistor. There is no rpm. Each head is 2.08 um of poly past the marker with a licon slot of 0.19 x 2 um. This size is set by Magic. Magic reads all poly under urpm and outside poly.res as one contact (xpc) and grows it 0.08 um into the marker, so the body it sees is L - 0.16 um long. Its rule licon.1c + li.5 then asks the contact to reach 2.16 um past that body, and its extraction adds the 0.16 um back (`l=l+0.16`). The tap keeps 0.48 um from the poly (poly.9).

For res_generic_nd the diffusion is in nsdm, and diff.res marks the body. Each head holds two rows of cuts through li1 to met1, because a single row gives less met1 than the 0.083 um2 of m1.6. The tap sits one diffusion space (0.27 um) from the body, and nsdm and psdm meet halfway between them.

## Pitch and the series cell

The pitch is the distance from one segment to the next across the bodies, with each segment's own tap between them. It is kept in the record as `pitch`.

| Model | Pitch | Set by |
|---|---|---|
| res_xhigh_po | 1.27 + 0.84 um | two urpm of their least width at the urpm space (urpm.2) |
| res_generic_nd | 0.42 + 0.27 + 0.41 + 0.27 um | the body, a diffusion space, the next tap and another diffusion space |

We keep the urpm of neighbours apart instead of merging it, so that it never covers the next segment's tap. Merged urpm would allow 1.72 um for res_xhigh_po.

The series cell places its segments at that pitch from the left and joins them into a meander. The first segment runs from R1 at its lower head to MID at its upper head, the second from MID at its upper head down to R2. A met1 bar of 0.29 um across the outer end of both upper heads is the node MID, which is no port. B is labelled once, on the first segment's tap. The second tap reaches B through the substrate, as in the leaf's pitch cells.

## Reference SPICE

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

## Sizes refused

The drawing refuses a size before it draws anything. The limits are those of Magic's device generator for each model, except for the shortest res_xhigh_po.

| Model | W | L |
|---|---|---|
| res_xhigh_po | exactly 0.35, 0.69, 1.41, 2.85 or 5.73 um, the widths that Magic extracts | at least 0.51 um |
| res_generic_nd | at least 0.42 um | at least 2.1 um |

Note that a res_xhigh_po of the generator's least L, 0.5 um, fails Magic's DRC. Magic sees a body of 0.34 um, under the 0.35 um that P+ poly.1a asks, so we start at 0.51 um. Every W and L must lie on the 5 nm grid, and a model other than these two is refused.
