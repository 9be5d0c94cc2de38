# gm/ID tables

The sizing reads every device figure from tables that ngspice writes, not from textbook formulas. `make tables` sweeps the three devices that the OTA and the bias reference use, at the width of the unit finger that the tiler repeats, so a device of m units is m times the table's currents, conductances and capacitances and sqrt(m) times its noise current at the same bias. The grid is in `designs/tables.toml`.

| Device | W (um) | L (um) | Used for |
|---|---|---|---|
| nfet_01v8_lvt | 4 | 0.35, 0.5, 1, 2, 4, 8 | input pair, tail, mirror C |
| pfet_01v8_lvt | 4 | 0.35, 0.5, 1, 2, 4, 8 | mirrors A and B |
| nfet_03v3_nvt | 0.42 | 0.5, 0.7, 0.9 | start-up device of the reference |

Every device is swept over VGS from 0 to 1.2 V in 10 mV steps, at VDS of 0.05, 0.1, 0.3, 0.6, 0.9 and 1.2 V and VSB of 0, 0.2, 0.4 and 0.6 V, at the tt, ss and ff corners and at -40, 27 and 125 C. For the PMOS these are magnitudes. The sizing sets the ends of the grid: a PMOS mirror diode needs up to about 1.1 V at I_ABC = 10 uA at ss and -40 C and under 0.1 V at 100 nA at ff and 125 C, and the pair's common source rises to about 0.5 V at 100 nA. Each point holds ID, gm, gds, gmb, cgg, cgs, cgd, cdd, VTH and VDSAT from the device's operating point, and the drain noise current at 10 kHz and 1 MHz from `.noise`. The capacitances are BSIM4's charge derivatives, with cgs and cgd turned positive. The noise is in A/rtHz, as ngspice prints it.

## How the sweep runs

Each device, corner and temperature is one ngspice process, 27 in all, started through spicelib in its own folder under `build/tables/runs/` with one thread and a fixed seed. The processes run in parallel on all cores and print a line as each one finishes. Within a process a `.control` loop steps L with `alterparam` and `reset`, so that the model bin and the kit's length-dependent threshold shift are evaluated again for every L. A plain `alter` of the instance's l keeps both from the previous length, and the plan records currents up to 50 % wrong that way. For each L, VDS and VSB, one DC sweep of VGS writes the operating point, and one `.noise` run at each VGS point writes the two noise values. The drain current is sensed by a zero-volt source and turned into the noise output by a CCVS of 1 ohm.

A run fails when ngspice exits with an error or when its log holds error text, such as "could not find a valid modelname", "not parsed", a failed measure or a missing vector, whatever the exit code. Every point also echoes the L and W of the instance and its own VGS, VDS and VSB, and a point that does not match the grid fails the run. A point inside a control loop that ngspice cannot simulate would otherwise hold the previous point's data under the new label.

The tables go to `build/tables/` with a record of their grid and the SHA-256 of the kit's `models_fet.spice`. `make tables` sweeps a device again when its table is missing, when the grid changes or when the model file does, and leaves current tables alone. A lookup refuses a table swept with another model file.

## Lookups

`diggmid.gmid.table.Table` gives a point at any L, VDS, VSB and VGS inside the grid. It interpolates linearly between the grid lines of L (on a log scale), VDS and VSB, taking the logarithm of the quantities that span decades, and with a monotone cubic along VGS. The inverse lookups find the point where gm/ID or ID/W takes a given value, on the falling side of the gm/ID curve, and return gm/gds, fT = gm / (2 pi cgg) and the noise there. The slope factor n comes from the steepest subthreshold slope of the table's own ID curve. Corners and temperatures are not interpolated. A point outside the grid, a corner or temperature that the table does not hold, or a gm/ID that the device does not reach stops with an error that names the limit.

From the command line, for the pair of the review trial:

    diggmid lookup nfet_01v8_lvt --l 2 --w 40 --id 0.5e-6 --vds 0.6 --vsb 0.2

| Corner | gm/ID at -40 C | at 27 C | at 125 C |
|---|---|---|---|
| tt | 31.87 | 27.00 | 21.26 |
| ss | 31.82 | 26.97 | 21.25 |
| ff | 31.93 | 27.02 | 21.26 |

These figures come from the tables that `make tables` built on 2026-12-25 with ngspice 45 (model hash 18be82d0). They agree with the plan's first look (31.9, 27.2 and 21.5 per volt) within 1.2 %, and `tests/test_gmid_tables.py` holds them to it within 2 %. The whole build took 22 s of wall time for 27 processes on 8 cores.

## What the tests compare

| Figure | Compared with | Tolerance |
|---|---|---|
| ID and gm at every L of each device | a fresh deck with one instance per L and no `alterparam` | 0.5 % |
| noise at 10 kHz and 1 MHz, nfet_01v8_lvt 4/2 | a direct `.noise` run of one transistor | 0.5 % |
| peak gm/ID of both lvt devices at three temperatures | 1/(n UT) with n from the table's ID slope | 2 % |
| 1 MHz noise of nfet_01v8_lvt 4/2 at VGS = 0.2 V | BSIM4's holistic thermal noise, 4kT [(beta (gm + gmb) + gds)^2 - theta^2 (gm + gmb + gds)^2] Vdsat / ID, with rnoia and rnoib of the model file | 5 % |
| the same noise | 2 q ID | 25 %, fails (listed miss) |

The last two rows need a word. The kit's lvt models select BSIM4's holistic thermal noise (tnoimod = 1), which in weak inversion gives 2.05 times the shot noise 2 q ID at this point, while the holistic formula matches the table within 1.8 %. The shot noise test stays in as an expected failure and is listed as `diggmid:miss:weak_inversion_noise`. The practical point is that the sizing must take the noise from the tables, as it does, and never from 2 q ID or a textbook gamma.

## Undefined points

ngspice prints nan for the 1 MHz noise of the native device at -40 C at a high VGS and a low VDS: at L = 0.5 um and VDS = 0.05 V from a VGS of 0.92 V (ff), 0.99 V (tt) and 1.05 V (ss) upward, at L = 0.5 um and VDS = 0.1 V from 1.07 V (ff), 1.14 V (tt) and 1.2 V (ss), and at L = 0.7 um and VDS = 0.05 V from 1.13 V (ff), 235 points of 78408 in the build of `make tables` with this grid. The table keeps them as undefined, the build prints their count, and a lookup that needs the noise there stops with an error. Every other value of every table is a number, and the sweep fails a run otherwise. The start-up device works near VGS = 0, far from these points.
