# Arrays

The amplifier is built from arrays of one leaf unit each. The tiler (`src/diggmid/layout/tiler.py`) places the units, adds dummies, routes the terminals and closes a guard ring, and it returns a placement record of every unit and every drawn shape with its layer and net (`build/cells/NAME.json`). The netlister writes each array's reference SPICE from the circuit's topology (`src/diggmid/topology.py`) and the record's list of units, never from the drawn geometry, so LVS still compares two independent descriptions.

## Input pair

The input pair `ota_pair` holds M1 (gate INN, drain D1) and M2 (gate INP, drain D2), both with their sources on TAIL and their bodies on VSS. The sized design (`designs/ota.sized.toml`) gives the leaf and the counts, now 16 units of a 4/2 finger a device in four rows. The pair was first drawn for the review trial, ten units of unit_nlvt (4/2) a device in two rows, and the examples and figures below are of that trial.

| Port | Net |
|---|---|
| INN | gate of M1 |
| INP | gate of M2 |
| D1 | drain of M1 |
| D2 | drain of M2 |
| TAIL | both sources |
| VSS | bodies, dummies and guard ring |

### Pattern

The units are placed in rows of A (M1) and B (M2) that a half turn about the array's centre maps onto itself, so both gate centroids fall on that centre. The lower half of the rows is filled in ABBA order, shifted by two in every other row, and the upper half is the half turn of the lower. For the trial this gives the following rows, with a dummy (D) at each end.

    row 1   D B A A B B A A B B A D
    row 0   D A B B A A B B A A B D

Units pair off under the half turn, so the tiler centres any even count a device in any row count that divides the units. An odd count is refused with an error. Every unit has the same orientation, with its source on the left, so the two devices also see the same current direction.

### Routing

Each leaf has vertical met1 strips on its source and drain and a horizontal met1 strap on its gate head. Over the diffusion of every row run three met2 tracks (D1 at the top, TAIL in the middle and D2 at the bottom), which reach the strips through via1 on small met1 pads. The INN track runs on met2 right over the gate straps, and the INP track runs in a channel above them, where M2's gates reach it through short met1 stubs. The channel is why the row pitch is 6.125 um and not the leaf's 5.64 um. At the left of the array, met1 columns join the D1, TAIL and D2 tracks of every row, and at the right two more join INN and INP. The columns carry the pins.

Every terminal of a dummy is tied to VSS in met1: its source and drain strips run down to its tap metal and up to its gate strap.

The three source and drain tracks need a third of the unit's W each, which holds from about 1.56 um of W up. A narrower unit, down to the kit's 0.42 um, takes its source and drain off each strip through a via1 and a short met2 stub that runs down over the row's tap metal to three met3 tracks (TAIL, D1, D2), because the leaf's own met1 tap strip spans the whole unit. The tracks reach the met1 columns through stacked via1 and via2. The minimum-area fault's pair of 0.42/0.35 fingers is drawn that way.

### Guard ring and body ties

A ring of substrate tap, li1 and met1, 0.41 um wide with licon and mcon on every side, surrounds the pair at 0.5 um from the columns and the rows. It carries the VSS pin. Each row's body taps are joined into one strip of tap and li1 that runs into the ring on both sides. The met1 columns cross these strips, so their met1 stays inside the array.

## Mirrors

The amplifier's three current mirrors and its bias mirror are arrays of one topology, a diode device whose drain and gate are IN and an output device whose drain is OUT, both with their gates on IN and their sources and bodies on the rail. The sized design lists each array under `[array.NAME]` with its two devices, diode first, and the tiler takes their unit counts, finger width and L from the devices' own entries, so a changed count in the sized design changes the array with it.

| Cell | Devices | Type | Units | Finger W/L (um) | Rows | Rail |
|---|---|---|---|---|---|---|
| ota_mirror_a | MA1 (diode on D1), MA2 (output to DC) | pfet_01v8_lvt | 4 and 4 | 4/4 | ABAB / BABA | VDD |
| ota_mirror_b | MB1 (diode on D2), MB2 (output to OUT) | pfet_01v8_lvt | 4 and 4 | 4/4 | ABAB / BABA | VDD |
| ota_mirror_c | MC1 (diode on DC), MC2 (output to OUT) | nfet_01v8_lvt | 8 and 8 | 4/2 | ABABABAB / BABABABA | VSS |
| ota_bias | MT1 (I_ABC diode), MT2 (tail) | nfet_01v8_lvt | 8 and 10 | 4/1 | BABABABAB / BABABABAB | VSS |

The ports of each mirror are IN, OUT and its rail. In the amplifier IN and OUT of mirror A are D1 and DC, of mirror B D2 and OUT, of mirror C DC and OUT, and of the bias mirror IABC and TAIL.

### Pattern

The pattern is again invariant under a half turn, so both gate centroids fall on the array's centre, but the two counts may differ. Slots pair off under the half turn, and the pairs of the lower half are dealt to A (the diode) and B (the output) in proportion to their counts, which interleaves the two devices. An array with an odd number of slots has one slot on its centre, and that slot takes the device with the odd count. The tiler therefore centres two counts that are both even, or whose sum is odd (`centrable`), and refuses any other pair of counts, such as 3 and 5, with an error. The tail's ratio t = 1.25 is 10 units of MT2 over 8 of MT1.

The row count is chosen by the tiler: the one that gives the smallest array no more than four times as wide as tall, counting the dummy at each row end. Both mirror C and the bias mirror come out in two rows.

### Routing, ring and well

Over each row's diffusion run two met2 tracks, OUT at the bottom and IN at the top, and a third runs over the gate straps for the shared gate. Each unit's drain strip reaches its own track through a via on a met1 pad, and each gate strap reaches the gate track through a via. The sources do not need a track. Each source strip runs straight down in met1 onto the row's tap metal, which is on the rail, and that tap metal runs on to the ring's right side in met1, so the sources do not depend on the tap's li1 along the row. Two met1 columns on the left, OUT next to the array and IN outside it, join the tracks of every row and carry the pins. The IN column joins both the drain track and the gate track, which makes the diode connection.

The NMOS mirrors have a substrate tap ring on VSS, as the pair has. The PMOS mirrors have an n-tap ring (tap under nsdm) on VDD, and one nwell covers every unit, every row tap and the ring with 0.18 um to spare, so the whole array sits in a single well tied to VDD. Dummies have all four terminals on the rail.

## Bias reference

The reference is drawn as five arrays, each from `designs/bias_ref.sized.toml`, which lists them under `[array.NAME]` with their devices. Each array is a part of the reference's topology (`src/diggmid/topology.py`) on its own rail, and the netlister writes its reference SPICE from that topology and the tiler's units, dummies included. `make cells` draws all five, `signoff run signoff/bias_ref.toml` judges each as a cell of its own, and the block `bias_ref` places and routes them (section Block).

| Cell | Devices | Model | Units | Finger W/L (um) | Ports | Rail |
|---|---|---|---|---|---|---|
| bias_ref_core | MN1 (diode on NG), MN2 (drain PG, source NR), MSN (drain SG) | nfet_01v8_lvt | 2, 48 and 1 | 4/2 | NG PG NR SG VSS | VSS |
| bias_ref_mirror | MP1 (diode on PG), MP2 (drain NG), MP3 (drain IOUT) | pfet_01v8_lvt | 1, 1 and 1 | 4/8 | PG NG IOUT VDD | VDD |
| bias_ref_startup | MS (drain PG, gate SG, source NG) | nfet_03v3_nvt | 1 | 0.42/0.9 | PG SG NG VSS | VSS |
| bias_ref_pullup | MSP (drain SG, gate NG, source VDD) | pfet_01v8_lvt | 1 | 0.42/20 | SG NG VDD | VDD |
| bias_ref_resistor | R, 19 segments in series and a dummy at each end | res_generic_nd | 19 and 2 | 0.42/20 | R1 R2 B | VSS |

### Core and PMOS mirror

The core and the PMOS mirror each put every device on one gate line, NG and PG. The shared-gate tiler (`SharedGateTiler` in `src/diggmid/layout/tiler.py`) draws them like the amplifier's mirrors, but with a met2 track over the diffusion for every drain and for every source that is off the rail. The core needs four (NG, PG, NR and SG over the 4 um finger) and the PMOS mirror three (PG, NG and IOUT). The gate runs on a track over the straps, sources on the rail drop onto the row's tap metal, and one met1 column for each net on the left carries its pin. The columns of NG and PG also take the gate track, which makes the diode connections of MN1 and MP1.

The core holds MN1 and MN2, whose centroids must coincide, and the turn-off branch's MSN, which copies MN1's current at the same finger and L. Its pattern (`branch_pattern`) is invariant under a half turn, so every device's centroid falls on the array's centre. MSN, the one device of odd count, takes the centre slot, MN1's two units take the two slots nearest it in um, and MN2 fills the rest, so the small devices sit inside the large one:

    row 2   D B B B B B B B B B B B B B B B B B D
    row 1   D B B B B B B B A C A B B B B B B B D
    row 0   D B B B B B B B B B B B B B B B B B D

The tiler chooses three rows of 17, the smallest array no more than four times as wide as tall. In the PMOS mirror all three counts are odd, so no half-turn pattern exists, and the devices are interdigitated in one row from the middle out, the diode MP1 in the middle (D B A C D, with MP2 as B and MP3 as C). The mirror's centroids therefore lie one pitch apart, and the layout check counts its devices without judging their centroids.

![bias_ref_core](arrays/bias_ref_core.png)

![bias_ref_mirror](arrays/bias_ref_mirror.png)

### Single devices

The bias reference's native start-up device MS and its turn-off pull-up MSP are one finger each, so each is drawn as a row of its own (`src/diggmid/layout/single.py`), with its units between a dummy at each end and a guard ring on its rail. The unit counts, finger W and L come from `[device.MS]` and `[device.MSP]` of `designs/bias_ref.sized.toml`, and `diggmid array` writes both cells' GDS, placement records and reference SPICE from it. Every array of either block is drawn by one function, `layout.arrays.draw`, from its `[array.NAME]` entry and the devices or resistor that the entry names, and the command, the blocks and the tests all call it.

#### Routing

A finger of 0.42 um leaves no room for a track over its diffusion, so the tracks run above and below it. The drain strip takes a via1 at its top and a met2 stub up to a met2 track over the gate straps. The source strip takes a via1 at its bottom and a met2 stub down to a met2 track over the row's tap metal. Each gate strap has a met1 stub up to a met1 gate track 0.2 um above the straps. The tracks run left to met1 columns, one for each net off the rail, and the columns carry the pins. The gate's column sits next to the array, because its track is met1 and must not cross another column, and the drain's and source's columns follow outwards.

A drain or source on the rail, such as MSP's source, runs straight down in met1 onto the tap metal, and the tap metal runs on into the ring's right side as in the mirrors. Every terminal of a dummy is on the rail.

#### Ring and thick oxide

MS has a substrate tap ring on VSS and MSP an n-tap ring on VDD in one n-well, both 0.5 um from the columns and the row, as in the other arrays. The native leaf draws hvi over its own finger and tap, but the row's tap strip runs out of it into the ring. Tap outside the hvi is thin-oxide tap, and Magic refuses it next to the leaf's thick-oxide tap (difftap.3). One hvi box therefore covers the whole cell, 0.185 um beyond the ring's outer edge. Each unit and dummy keeps the leaf's own hvntm and areaid.lvNative.

### Resistor chain

`bias_ref_resistor` places the 19 segments of res_generic_nd at the segment's pitch of 1.37 um in the meander of the series cell, with one dummy segment at each end whose heads are tied to its own tap. `docs/leaf-cells.md` describes its drawing, its pins and its netlist. Note that signoff's LVS drops the dummies from both netlists as shorted devices, so only `tests/test_resistor.py` checks that they are there.

![bias_ref_resistor](arrays/bias_ref_resistor.png)

### Figures of the reference

The figures are from `make check-layout` and `signoff run signoff/bias_ref.toml --only drc,lvs,pex,faults` on the tree of commit 437edfc.

| Cell | Bounding box (um) | Area, signoff (um2) | Wiring, pex (fF) | Centroids | drc, lvs, pex |
|---|---|---|---|---|---|
| bias_ref_core | 59.11 x 18.74 | 1107.7 | 198.1 | MN1, MN2 and MSN at (27.320, 7.640) um, 0.0 nm apart | pass |
| bias_ref_mirror | 48.16 x 7.73 | 372.28 | 77.19 | MP2, MP1 and MP3 at 13.20, 22.09 and 30.98 um, not judged | pass |
| bias_ref_startup | 9.15 x 4.48 | 40.99 | 3.49 | one device | pass |
| bias_ref_pullup | 65.78 x 4.47 | 294.04 | 61.34 | one device | pass |
| bias_ref_resistor | 28.77 x 21.55 | 619.99 | 5.24 | 21 bodies counted | pass |

The five arrays take 2435 um2 alone. The pull-up's two dummies are as long as its 20 um finger, so they take two thirds of its length. With the centroid fault applied, the core's MN1 centroid moves to (17.205, 4.820) um and the check reports the centroids 10938.3 nm apart.

The core's centroids agree with a hand calculation. The 4/2 unit sits at a pitch of 2.89 um, the active columns 1 to 17 centre on column 9 (26.01 um), and the gate centre lies 1.31 um into the unit, which gives 27.32 um. The rows sit at the leaf's own pitch of 5.64 um, so the middle row plus the middle of the 4 um gate gives 7.64 um. In the PMOS mirror the 4/8 unit sits at 8.89 um with its gate centre 4.31 um in, so MP2, MP1 and MP3 in columns 1, 2 and 3 centre on 13.20, 22.09 and 30.98 um, as the layout check reads them.

## Block

`make cells` also draws the whole amplifier, cell `ota` (`src/diggmid/layout/block.py`), from the same sized design. The block tiler draws every array again, places them by a floorplan of two rows and routes them, and the netlister writes the block's reference SPICE (`build/spice/ota.spice`) from the arrays' units and the amplifier's topology, with every dummy on its rail. It is the schematic that the benches simulate, with the dummies added. The LEF writer (`src/diggmid/layout/lef.py`) writes `build/lef/ota.lef` from the block's record: the full bounding box, each pin on its labelled shape and every other shape of li1 and the metals under OBS.

![The ota block, drawn from its GDS by make picture](arrays/ota.png)

The NMOS arrays sit in the bottom row with the bottoms of their rings on one line, and a VSS rail of met1 runs along that line over every ring's bottom side. The PMOS mirrors sit in the top row, each in its own nwell with its own n-tap ring, with the tops of their rings on one line under the VDD rail. Each array keeps its ring whole. Between the rows runs a channel of met2 tracks, one for each net that joins two arrays (D1, D2, DC, OUT and TAIL).

Every signal port of an array is one of its met1 columns, inside its ring. The block leaves each column on met2, from the lowest via on the column, out over the ring into the gap beside the array, where a via2 lands on a met3 vertical. The vertical runs to the net's channel track, or, for a port with a single terminal (INN, INP and IABC), down to the block's bottom edge, where its pin sits on met3. OUT has its pin on met2 at the left end of its channel track, and VDD and VSS on met1 at the left ends of the rails. The gaps between arrays grow with the number of terminals in them, the channel with the number of shared nets and the rows with the arrays, so a patched sized design still places and routes. If two met3 verticals come closer than 0.3 um, the top row moves right in steps of 0.5 um until they clear.

| Cell | Row | Ring, lower left in the block (um) | Ring size (um) |
|---|---|---|---|
| ota_mirror_c | bottom | (3.00, 0.00) | 31.65 x 12.85 |
| ota_pair | bottom | (39.65, 0.00) | 33.45 x 26.08 |
| ota_bias | bottom | (80.10, 0.00) | 23.54 x 12.85 |
| ota_mirror_a | top | (5.50, 33.39) | 32.09 x 13.01 |
| ota_mirror_b | top | (41.59, 33.39) | 32.09 x 13.01 |

The block measures 105.77 x 49.60 um (5245 um2, aspect ratio 2.13), from `make cells` on the change that added it. The arrays alone take 2485 um2 by signoff's figures, so the block is twice that. The rest lies in the channel, beside the shorter arrays of the bottom row and to the right of the top row. The area stretch row (2500 um2) is out of reach with arrays of this size.

### Reference block

The bias reference is cell `bias_ref` (ports VDD VSS IOUT), drawn by the same tiler from `designs/bias_ref.sized.toml`. `diggmid block` picks the floorplan by the arrays that the sized design lists, so `make cells` runs it once for each design. Each floorplan names the block's ports and its two rows. The amplifier's arrays map their ports onto its nets (a mirror's IN and OUT onto the drains of its devices), while the reference's arrays already carry the reference's own nets, and the chain's R1 is NR and its R2 and B are VSS. The netlister writes `build/spice/bias_ref.spice` from the arrays' units and the chain's segments, with every dummy on its rail. This is the netlist that signoff compares with the layout and that the benches include. The schematic without dummies, from `diggmid schematic`, is kept apart in `build/schematic/bias_ref.spice`.

![The bias_ref block, drawn from its GDS](arrays/bias_ref.png)

The bottom row holds the core, the start-up device and the resistor chain on the VSS rail, and the top row holds the PMOS mirror and the pull-up under the VDD rail. Four nets meet in the channel.

| Net | Arrays |
|---|---|
| NG | core, PMOS mirror, start-up, pull-up |
| NR | core, resistor (R1) |
| PG | core, PMOS mirror, start-up |
| SG | core, start-up, pull-up |

IOUT has a single terminal, on the PMOS mirror. A single terminal in the top row climbs on met3 to the block's top edge, where its pin sits, instead of crossing the bottom row to the bottom edge. VDD and VSS have their pins on met1 at the left ends of the rails.

Two arrays need more from the block than the amplifier's do. The single-device tiler joins its gate track to a met1 column without a via, so the block drills a via1 at the column's top end, where the gate track meets it, and leaves on met2 from there. The resistor chain has no ring, no column and no via. Its outline for the floorplan reaches 0.91 um below its lowest met1, so the VSS rail passes 0.5 um clear of the heads. R1 leaves on met2 from a via1 on a 0.26 x 0.32 um met1 pad over its head, because the head is only 0.23 um wide. R2 is joined on met1, at the outer end of its head, to the right-hand dummy, in the way that the meander joins its segments. Each dummy's lower head drops on met1 onto the rail, so R2 and B reach VSS on metal and not only through the substrate. The chain's own cell is not changed.

| Cell | Row | Ring or outline, lower left in the block (um) | Size (um) |
|---|---|---|---|
| bias_ref_core | bottom | (5.00, 0.00) | 58.86 x 18.49 |
| bias_ref_startup | bottom | (68.86, 0.00) | 8.78 x 4.11 |
| bias_ref_resistor | bottom | (80.64, 0.00) | 28.77 x 22.34 |
| bias_ref_mirror | top | (6.00, 28.52) | 47.80 x 7.37 |
| bias_ref_pullup | top | (57.80, 31.78) | 65.42 x 4.11 |

The block measures 125.40 x 39.09 um (4901 um2, aspect ratio 3.21). The five arrays alone take 2435 um2. The top row is the wider one, because the pull-up's finger of 20 um and its two dummies of the same length make it 65 um long, so the space to the right of the resistor stays empty. `signoff run signoff/bias_ref.toml --only drc,lvs,pex,lef` passes for `bias_ref`, with 89 devices and 3 ports matched and 396.4 fF of wiring in 2880 resistors (parasitics = "rc").

## Junction areas

Every MOSFET line that the netlister writes carries the drain and source junctions of its finger (ad, as, pd and ps, in um2 and um), so that the schematics see the same junction capacitance and leakage as the extracted cells. The leaf draws 0.31 um of diffusion beyond the gate on each side (the contact column and its spaces), which the layout passes to the netlister as data (`leaf.DIFFUSION`). A 4 um finger on diffusions of its own thus gets ad = as = 4 x 0.31 = 1.24 um2 and pd = ps = 2 (4 + 0.31) = 8.62 um, as Magic writes it.

For an array or a block the netlister places each unit's source and drain regions at the unit's origin from the placement record. Regions that touch are one diffusion, whose area and perimeter go to the first finger on it, and the others get zero there, so each net carries the drawn total once. Our arrays keep every finger on diffusions of its own, 0.27 um or more apart, so no region is shared today. The sized schematics without dummies (`diggmid schematic`, the prediction checks and the start-up study) give every finger its own regions in the same way.

## Layout check

`make check-layout` (`diggmid check-layout`) reads every array that the sized design lists from its GDS with KLayout and finds both devices by connectivity from the labelled pins. In the pair, M1 is every gate (poly over diffusion) whose poly is on the net of INN, and M2 every gate on INP. In a mirror both devices share the gate net IN, so the diode is every gate on IN whose diffusion touches the drain net IN, and the output every gate on IN whose diffusion touches OUT. For each array it then proves three things:

- the gate-area centroids of the two devices lie at most 5 nm apart;
- each device has as many gates as the sized design gives it units;
- tap, li1 and met1 each form a closed ring whose holes hold every gate of both devices, the three rings overlap, licon and mcon cuts sit on all four sides, and the met1 ring is on the array's rail (VSS, or VDD for the PMOS mirrors).

It also compares the GDS with the array's placement record (`build/cells/NAME.json`): every licon1, mcon, via and via2 cut must sit exactly where the record puts one, with none elsewhere, and li1, met1, met2 and met3 must cover exactly what the record draws. A cut deleted from a strip that keeps others, or a cut or metal shape moved within the rules, passes DRC and LVS but fails here.

Each array is then checked a second time as it sits in the block. The check copies the array's own cell tree out of `build/gds/ota.gds`, without the block's rails, routes and neighbouring arrays, labels its ports where its record has its pins, and runs the same checks on it. A neighbouring ring or the VSS rail therefore cannot stand in for a ring that is broken inside the block. These lines name the cell as `ota/ota_pair` and so on.

It prints what it measured and fails on a missing or open ring, centroids apart, a count that differs from the sized design, a cut or metal shape that differs from the record, a missing or unreadable GDS, record or sized design, or a GDS without the array. Three planted faults in `tests/faults/` show that it catches a deleted ring, a pattern in which the first two units of the lowest row trade places after the half turn, and a gap cut through the pair's ring inside the block only. signoff's faults check runs all three on every run.

The reference's arrays are checked alone and in `bias_ref`, with `--block bias_ref`. Their devices are found in the same way, by the gate and drain nets that the topology gives them, so the core's MN1 is every gate on NG whose diffusion touches NG, MN2 every gate on NG at PG and MSN every gate on NG at SG. In the core the centroids of MN1 and MN2 must lie within 5 nm, and every device is counted and must sit inside the ring. The PMOS mirror's devices are counted and ringed, and the distance of MP1 and MP2 is printed but not judged, because their pattern is interdigitated. The single devices are counted and ringed. The resistor chain has no gates, so the check counts its bodies by the kit's resistor marker (diff.res for res_generic_nd) and asks for the sized segments and two dummies, in its own cell alone and in the block. A planted fault, `tests/faults/ref_centroid_moved.patch`, moves one of MN1's units to the core's lower left corner, and signoff's faults check of `signoff/bias_ref.toml` runs it on every run.

## Figures

The trial's column is from `make check-layout` and `signoff run signoff/ota.toml` on the change that added the pair (2026-12-25). The sized pair's is from the same two commands on the change that added the sizing (2026-12-25).

| Figure | Trial, 10 units a device in two rows | Sized, 16 units a device in four rows |
|---|---|---|
| area (signoff, ota_pair.area_um2) | 555.88 um2 | 887.32 um2 |
| bounding box | 39.48 x 14.08 um | 33.70 x 26.33 um |
| M1 and M2 gate area | 80.000 um2 each | 128.000 um2 each |
| centroid of both devices | (17.205, 5.062) um | (14.315, 11.188) um |
| centroid distance | 0.0 nm | 0.0 nm |
| guard ring | tap and li1 one polygon with 3 holes, met1 one hole, 280 licon and 280 mcon on 4 sides, net VSS | tap and li1 one polygon with 5 holes, met1 one hole, 316 licon and 316 mcon on 4 sides, net VSS |
| drc, lvs, pex | pass | pass |

The centroids agree with a hand calculation. In the trial the active units sit in columns 1 to 10 at a pitch of 2.89 um, so both devices centre on column 5.5 (15.895 um), and the gate centre lies 1.31 um into the unit, which gives 17.205 um. Across the rows, half the row pitch (3.0625 um) plus the middle of the 4 um gate gives 5.0625 um. In the sized pair the columns run from 1 to 8, so the centre is column 4.5 (13.005 um) plus 1.31 um, 14.315 um, and one and a half row pitches (9.1875 um) plus 2 um give 11.1875 um.

The mirrors' figures are from `make check-layout` and `signoff run signoff/ota.toml` on the change that added them (2026-12-25).

| Cell | Units (diode and output, with dummies) | Bounding box (um) | Area, signoff (um2) | Gate area a device (um2) | Centroid (um) | Distance |
|---|---|---|---|---|---|---|
| ota_mirror_a | 4 and 4, 12 in all | 32.45 x 13.37 | 433.86 | 64 | (14.535, 4.820) | 0.0 nm |
| ota_mirror_b | 4 and 4, 12 in all | 32.45 x 13.37 | 433.86 | 64 | (14.535, 4.820) | 0.0 nm |
| ota_mirror_c | 8 and 8, 20 in all | 31.90 x 13.10 | 417.89 | 64 | (14.315, 4.820) | 0.0 nm |
| ota_bias | 8 and 10, 22 in all | 23.79 x 13.10 | 311.65 | 32 and 40 | (10.260, 4.820) | 0.0 nm |

All four pass drc, lvs and pex. The centroids agree with a hand calculation. The PMOS unit of 4/4 is 4.62 um wide and sits at a pitch of 4.89 um, so the active columns 1 to 4 centre on column 2.5 (12.225 um), and the gate centre lies 2.31 um into the unit, which gives 14.535 um. The rows sit at the leaf's own pitch of 5.64 um, so half of it plus the middle of the 4 um gate gives 4.82 um. For the bias mirror the 4/1 unit sits at 1.89 um, its active columns 1 to 9 centre on column 5 (9.45 um), and the gate centre lies 0.81 um in, 10.26 um.
