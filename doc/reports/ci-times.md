# CI times

CI must end within 60 minutes on 2 cores. Each row below is one clean-clone
run of `bash .ci/run` with the shared folder beside it and an empty HOME,
pinned with `taskset`; the sign-off checks' seconds are as signoff reports
them, each check's end from the start of its run, so the primitives' DRC,
LVS and extraction overlap.

## Whole runs

| commit | what it adds | cores | suites, generation, layout check, s | iref sign-off, s | primitive sign-off, s | whole run, s |
|---|---|---|---|---|---|---|
| 4b94bb1 | the schematic's sign-off | 2 | about 750 | 480 | 1240 | 2472 |
| 174cf95 | the start-up benches and study | 2 | 537 | 593 | 745 | 1875 |
| 250b310 | the psrr and mc benches, the guide | 2 | 672 | 894 | 773 | 2339 |
| 1a9ba23 | the restart bench, the size grid in 33 tiles, the fan-out | 2 | 491 | 874 | 445 | 1810 |
| 2838b2c | ngspice's standard error kept apart, documents | 2 | 474 | 866 | 436 | 1776 |
| 2838b2c | the same, on cores 2 to 7 while the run above used 0 and 1 | 6 | 482 | 283 | 368 | 1133 |

Every run passed: the runner's closing line read 1263 passed, 0 failed at
1a9ba23 and at 2838b2c, with the reference's sign-off OPEN on listed rows
only and the primitives' PASS. No run was made on all eight cores alone. The
figures of 4b94bb1 are those issue 22 reports. The others come from the
runs' own output and `time`: a sign-off run's length is the end of its last
check, and the first column is the whole run less the two sign-off runs.

## The suites one by one

Each suite run alone on 2 cores (`taskset -c 2,3`) at commit 0a595f7, which
holds the code of 1a9ba23, while another run used cores 0 and 1. Before: the
same at 4b94bb1, as issue 22 gives them.

| suite | before, s | after, s |
|---|---|---|
| cardview.test | 280 | 50 |
| loopcheck.test | 151 | 77 |
| sizing.test | 120 | 58 |
| wrongstate.test | 62 | 31 |
| bench.test | 56 | 43 |
| tile.test | 35 | 17 |
| startup.test | none | 148 |
| the other suites | under 15 each | 34 in all |
| all | 761 | 458 |

The suites that stood at 4b94bb1 take 310 s now. The card view's drift check
runs its points on two workers, the loop check and the start-up study share
that fan-out, and the machine runs these suites faster than the one issue 22
timed on (the sizing and wrongstate suites changed in no line). The start-up
study's suite is new and takes 148 s, most of it the study's 150 sweeps.
