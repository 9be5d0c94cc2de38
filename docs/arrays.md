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

The three source and drain tracks need a third of the unit's W each, so a unit under about 1.6 um of W is refused. A narrower unit will need its tracks moved out of the diffusion.

### Guard ring and body ties

A ring of substrate tap, li1 and met1, 0.41 um wide with licon and mcon on every side, surrounds the pair at 0.5 um from the columns and the rows. It carries the VSS pin. Each row's body taps are joined into one strip of tap and li1 that runs into the ring on both sides. The met1 columns cross these strips, so their met1 stays inside the array.

## Layout check

`make check-layout` (`diggmid check-layout`) reads the pair's GDS with KLayout and finds both devices by connectivity from the labelled pins. M1 is every gate (poly over diffusion) whose poly is on the net of INN, and M2 every gate on INP. It then proves two things:

- the gate-area centroids of M1 and M2 lie at most 5 nm apart;
- tap, li1 and met1 each form a closed ring whose holes hold every gate of both devices, the three rings overlap, licon and mcon cuts sit on all four sides, and the met1 ring is on VSS.

It prints what it measured and fails on a missing or open ring, centroids apart, a missing or unreadable GDS, or a GDS without the pair. Two planted faults in `tests/faults/` show that it catches a deleted ring and a pattern in which the first two units of the lowest row trade places after the half turn. signoff's faults check runs both on every run.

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
