# diggmid

diggmid designs a current-programmed transconductance amplifier for low-noise sensor front ends on SKY130. The amplifier is a MOS port of the LM13600 core: an nfet_01v8_lvt input pair in weak inversion, a tail mirror that takes the bias current I_ABC, and three long-channel mirrors that turn the two pair currents into one balanced output current, so gm follows I_ABC. A self-biased beta-multiplier reference supplies I_ABC. The tool sizes both blocks by gm/ID from ngspice sweeps and draws them with its own array compiler (a klayout.db leaf cell, a tiler and a netlister).

Today the repository builds the unit-finger leaf cells from which every array of the amplifier is tiled, one finger of nfet_01v8_lvt and one of pfet_01v8_lvt, and signs them off. The sizes come from `designs/ota.toml`.

| Cell | Device | W (um) | L (um) | Ports |
|---|---|---|---|---|
| unit_nlvt | nfet_01v8_lvt | 4 | 2 | D G S B |
| unit_plvt | pfet_01v8_lvt | 4 | 2 | D G S B |

The same drawing is also signed off at the edges of its range (`designs/leaf_sizes.toml`): the smallest lvt finger of 0.42/0.35, sizes off the contact pitch, and fingers of 20 um and 30 um width, which get tap columns at both sides to keep every diffusion within 15 um of a tap.

Each cell holds the diffusion, the poly gate with its contact on a head above the channel, source and drain contacts through li1 to met1, the implants, lvtn, an nwell for the PMOS and its own body tap, so it is clean in DRC alone. The ports are labelled on met1 in the top cell. The builder also writes the reference SPICE of each cell (`build/spice/`) and a record of its pitch and shapes (`build/cells/`).

## Getting started

On a fresh machine of the `chip` kind these two commands do all the set-up:

    make          # installs the package into .venv, draws the cells and runs signoff on every configuration
    make test     # installs the package into .venv if needed and runs the tests

`.ci/run` does both, in that order, and then prints `signoff/pending`.

## Tools and packages

| Needed | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the faults |
| sky130A under `PDK_ROOT` | models, model bins and GDS layers |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| Python 3.11 | the package and its tests |

Only a last line of `SIGNOFF PASS` from `signoff run` means a design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

The package imports klayout (the `klayout.db` module, from PyPI) and its tests import pytest. The plan also names numpy, scipy, sympy and spicelib for the gm/ID tables and the sizing. Each is added to `pyproject.toml` with the part that first imports it. Every package the plan names is served by PyPI, so no stand-in is needed.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/diggmid/pdk.py` | kit paths, devices, model bins read from the kit's model file, GDS layers read from the kit's layer file |
| `src/diggmid/layout/leaf.py` | the unit-finger leaf cell |
| `src/diggmid/netlist.py` | reference SPICE from the topology |
| `designs/` | sizes and targets of each design |
| `signoff/` | the specification (copied from the lock), the configurations and the pending list |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `docs/design-review.md` | each finding of the plan's design review with the test or run that covers it |

Everything built goes to `build/`, which git ignores.
