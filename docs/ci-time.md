# CI time

`.ci/run` must end within 60 minutes on a machine of two cores. We aim at 45 minutes there and 15 minutes on eight cores, so that the cascoded amplifier and the views still fit. This page gives the time of every step on both, before and after the repair of CI time, and says where the time went.

## How the times are taken

Every step of the Makefile runs under `scripts/timed`, which prints a line `time: STEP N s wall, M s CPU, exit S` when the step ends. The CPU time is the user and system time of the step's processes, ngspice and signoff's tools included. `.ci/run` collects these lines and signoff's own line for each check, and prints them together before the pending list. make runs the steps that do not depend on each other side by side, so the wall times of the steps overlap and do not add up to the total.

The runs below were made on fresh clones with `CI=true` and an empty HOME, on one machine of 8 cores. The two-core runs were held to cores by `taskset -c`. Other runs shared the machine where a row says so, on other cores where it was held to two.

| Run | Commit | Cores | Command | Total |
|---|---|---|---|---|
| before, 8 cores | 001a930 | all 8, shared with the reference's sizing trials and one-sample ngspice trials | a script outside the project, not committed, that ran the same make targets and signoff commands as `.ci/run` of that commit, in its order, and timed each by its wall clock | 2030 s |
| before, 2 cores | 001a930 | `taskset -c 0,1`, beside other work on cores 2 to 7 | the same script | 4169 s |
| after, 8 cores | ce49ee9 | all 8, alone on the machine | `.ci/run` | 589 s |
| after, 2 cores | ce49ee9 | `taskset -c 2,3`, with the rest of the machine idle after its first minute, in which the before run ended | `.ci/run` | 1837 s |

Both after runs were green, with ota at SIGNOFF PASS, bias_ref at SIGNOFF OPEN only on its listed start-up fault, and 928 tests. Later commits change documents only. The issue that asked for this repair measured 1751 s on 8 cores and 3812 s held to two cores for `.ci/run` on commit 001a930, each alone on the machine.

## Timing

Times are in seconds, wall time first and CPU time in parentheses where the step ran beside others. Before the repair the steps ran one after the other, so only the whole run's CPU time was recorded (by GNU time).

| Step | Before, 8 cores | Before, 2 cores | After, 8 cores | After, 2 cores |
|---|---|---|---|---|
| install into .venv | 29 | 25 | not timed on its own | not timed on its own |
| tables | 40 | 128 | 55 (287) | 166 (240) |
| pytest | 130 | 141 | 44 (250) | 108 (185) |
| check-layout | 18, with the cells drawn again | 20, with the cells drawn again | 4 and 4 (6) | 4 and 4 (4) |
| check-prediction | 7 | 15 | 13 (30) | 25 (23) |
| check-prediction-ref | 6 | 6 | 5 (5) | 6 (3) |
| check-equations | 3 | 2 | 4 (5) | 5 (3) |
| check-resistance | 37, with the cells drawn again | 40, with the cells drawn again | four cells, 8 to 10 each (69) | four cells, 15 to 19 each (66) |
| cells, in `make test` | drawn inside the two checks above | drawn inside the two checks above | ten commands of 2 to 3 s (27) | ten commands of 2 to 3 s (16) |
| `make test` in all | 270 | 377 | 127 (705) | 298 (562) |
| cells, before signoff | 13 | 13 | not drawn again | not drawn again |
| sized, the amplifier and the reference | 302 | 303 | 54 and 6, side by side (78) | 49 and 18, side by side (62) |
| signoff of ota | 334 | 821 | 405 (1879) | 1488 (1669) |
| of it: spec | 217 | 539 | 313 | 1231 |
| of it: faults | 117 | 281 | 91 | 256 |
| of it: drc, lvs, pex and lef, side by side | 10 | 11 | 13 | 16 |
| signoff of bias_ref | 1111 | 2655 | 422 (1488) | 1320 (1321) |
| of it: spec | 214 | 737 | 92 | 407 |
| of it: faults | 896 | 1917 | 329 | 912 |
| of it: drc, lvs, pex and lef, side by side | 7 | 9 | 8 | 11 |
| `make signoff` in all | 1760 | 3792 | 461 (3448) | 1538 (3053) |
| whole run | 2030 (7609) | 4169 (7643) | 589 (4153) | 1837 (3615) |

After the repair the two signoff runs share the cores, so each one's checks take longer on two cores than they did alone, while `make signoff` as a whole takes 2.5 times less. The whole run needs a little over half the CPU time that it needed before.

## What changed

The work that the specification fixes is all still there: every row, corner, sample, fault, bench condition and check. These changes took the time out.

| Change | Where the time went |
|---|---|
| The start-up bench holds its step to 1 us in the short run and 10 us in the long one, instead of 100 ns and 1 us, still by Gear's method. One extracted sample takes 1.3 s of CPU instead of 6.3 s. | 600 extracted samples in every run (the startup rows and two start-up faults), about 50 minutes of CPU |
| The reference's sizing search judges its 432 candidates in worker processes, one for each usable core, with one-bias table lookups of the same arithmetic. The sized design rebuilds byte for byte. | 280 s on one core before signoff could start, now about 20 s of CPU |
| make runs independent steps side by side on the cores of the process's affinity, with its output kept together for each step. Both configurations sign off at the same time. | idle cores while single-threaded steps ran |
| pytest spreads the tests over the same cores (pytest-xdist). | 130 s on one core |
| The cells are drawn once. `make cells` always draws, and the steps that read the cells depend on a stamp that is older than its inputs only after a change. | the cells were drawn three times |
| Every `--jobs` default of the `diggmid` commands takes the usable cores, not the machine's count, which under a two-core affinity started eight workers. | oversubscription under an affinity |

The start-up bench's change was compared with the earlier deck in all 200 samples of the clean extracted block and of the start-up fault's block (`docs/bias-ref.md`, section Integration). Where the core runs, no sample moved by more than 2e-7 of its value, and none moved across 0.5 uA.

## Where the time goes now

Held to two cores, the run now takes 31 minutes, 14 under the aim. Both cores are busy for nearly all of it (3615 s of CPU in 1837 s), so its CPU time is what sets it. Most of that CPU time goes to simulations whose count the specification fixes. The table gives the CPU time of one ngspice run of each large bench on the extracted blocks at tt_27, taken by GNU time on copies of the decks and netlists of the after run on two cores. The six runs shared one otherwise idle core, which stretches their wall times but not their CPU times.

| Bench | CPU time of one run (s) | Runs in every CI run | Notes |
|---|---|---|---|
| ota offset | 2.6 | 200 | 40 mismatch samples at each corner |
| ota icmr | 88 | 5 | the common mode steps by 5 mV from 0.6 V to each edge, with a new DC sweep at each step |
| ota thd | 39 | 5 | |
| ota gm_sweep | 28 | 5 | |
| bias_ref startup | 1.9 | 600 | the startup rows and the two start-up faults |
| bias_ref dc | 0.5 | 200 | |

The icmr bench is now the largest cost after the sampled benches, with five runs of about 90 s each if the other corners cost what tt_27 does. A cheaper deck for it (one nested DC sweep instead of a new sweep at each step) would need the same sample-by-sample comparison as the start-up bench, and its figures sit one 5 mV step from their stretch limits, so it was left as it is.

On eight cores the amplifier's sizing search is the longest step that nothing runs beside: it takes 54 s on one core before the amplifier's signoff can start, because it still judges its candidates in one process. The cascoded amplifier will add arrays, a block, faults and its own benches, and the views will add their checks. The margin of this page is the budget for them.

## The cascoded amplifier's sizing

The cascoded amplifier is sized in CI but not drawn yet. Its search (`sized-ota_cascode`) runs beside the other two sizings and took 76 s of wall time (67 s of CPU) in `.ci/run` on commit 9136abc, held to two cores by `taskset -c 0,1` on an otherwise idle machine. signoff/ota.toml's rebuilt check reads its result, so the amplifier's signoff now starts after it. The whole run took 1905 s and was green, with ota at SIGNOFF PASS, bias_ref at SIGNOFF OPEN only on its listed start-up fault, and 1142 tests.
