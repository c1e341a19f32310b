# Simulation budget of the reference

The reference's sign-off runs many ngspice simulations, and CI must end within
60 minutes on 2 cores with the primitive sweep beside it. We measured the cost
on the schematic before the start-up and Monte Carlo rows exist, so that their
sample counts can be sized to what is left.

## Per run

An ngspice start that loads the kit's models and solves a resistor took 0.22
and 0.42 s (two runs of `iref::kit::run`, one core, at commit 92efe7b), not the
10 s the plan assumed. The kit's library is not the cost here; the circuit is.

A supply ramp of the schematic from every node at 0 V, at a 0.5 us maximum
step with Gear integration, on one core at commit 92efe7b:

| ramp | window | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V |
|---|---|---|---|
| fast, 0 to VDD in 100 ns | 200 us | 3.7 s | 3.9 s |
| slow, 0 to VDD in 1 ms | 1.2 ms | 12.3 s | 12.6 s |

Both settled at the right current (10.002 and 10.041 uA).

## The schematic's sign-off

`signoff run signoff/iref.toml` at commit 92efe7b, pinned with `taskset` to 2
cores: 9 min 32 s of wall time, 570 s of it the spec check (SIGNOFF OPEN).
Its runs, each bench at each corner and at each of its rows' points, with
the seconds each took summed over its runs (two ran at a time):

| bench | runs | seconds summed |
|---|---|---|
| op | 31 | 101 |
| temp | 15 | 144 |
| line | 15 | 102 |
| comp | 30 | 527 |
| loop | 30 | 257 |
| all | 121 | 1131 |

The own checks beside it in `make test` run the temp bench in the card view
at the 15 points of the drift row (`tests/cardview.test`, about 4 minutes on
one core) and the loop bench at the 30 points of the phase-margin row
(`tests/loopcheck.test`, two workers, about 2 min 40 s on 8 cores).

## Release 2's benches

The clean-clone `.ci/run` of commit 250b310, pinned with `taskset` to 2
cores, ran the schematic's sign-off with every bench of release 2 but the
restart: 894 s of spec check, SIGNOFF OPEN. Its runs and the seconds each
took, summed over the runs (two ran at a time), from the run folders:

| bench | runs | seconds summed | seconds a run |
|---|---|---|---|
| op | 31 | 70 | 2.3 |
| temp | 15 | 92 | 6.1 |
| line | 15 | 67 | 4.4 |
| comp | 30 | 334 | 11.1 |
| loop | 30 | 131 | 4.4 |
| start_fast | 70 | 193 | 2.8 |
| start_slow | 70 | 578 | 8.3 |
| mc | 150 | 294 | 2.0 |
| psrr | 5 | 8 | 1.7 |
| all | 416 | 1767 | |

Each ramp bench runs 30 points for the locked rows and 40 mismatch samples
for the project's own rows (10 at ss and at sf, at -40 C and both supply
limits). The restart bench adds 20 points and 50 samples at about the fast
ramp's cost. The whole `.ci/run` took 1875 s at commit 174cf95 (no mc and
psrr yet) and 2339 s at 250b310, both on 2 cores; "CI times" in this folder
records the runs.
