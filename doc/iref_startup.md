# Start-up of the reference

The reference has wrong equilibria besides its correct state: zero, and a
range of currents where the PNPs are off, R2 alone carries the current and
only the imbalance of R2a and R2b and the mismatch set the OTA's sign
("andbias: architecture", section 2, start-up). This note gives what the
ramp benches and the start-up study show about leaving them, on the
schematic.

## How the reference starts

A resistive pull-up holds SU high while the core carries no current, and the
start-up device Msu pulls PB, the gate of the main PMOS array, towards
ground. An NMOS copy of the core current (Msense) pulls SU down as the
current grows, and Msu lets go. Above that release the OTA alone must drive
the current up: in the R2-only range it does so because R2b is one unit
below R2a, so that A sits above B by the branch current times one unit.

On a supply ramp the loop capacitor, which runs from XC to VDD in this
schematic, also pulls X up with the supply, so that Mdrv pulls PB down
whether Msu works or not ("andbias: design review of the plan", review of
release 3's work orders, X1).

## The ramp benches

`start_fast` ramps the supply from 0 V to VDD in 100 ns and `start_slow` in
1 ms, every node starting at 0 V. Each prints `t95_us`, the time from the
supply crossing 1.62 V to the last upward crossing of 95 % of branch 1's
current at the end of a 200 us window after the ramp (0 when the branch is
already above), and `end_ua`, branch 1 at the end of the window. They
integrate with Gear at a 0.5 us maximum step and reltol 1e-4.
`tests/benches.test` checks the arithmetic on stand-ins against hand
calculations: an RC step, a branch that dips below 95 % and rises again late,
an overshoot, a branch already above, a stuck core and a net beyond the rails
(`tests/cases/benches_standins.md`).

Figures of `signoff run signoff/iref.toml` on the files of commit 4eca66b,
kit view, at every corner, at 1.62 and 1.98 V and -40, 27 and 125 C:

| row | limit | worst on the schematic | where |
|---|---|---|---|
| startup_fast | 20 us or less | 14.78 us | sf, -40 C, 1.62 V |
| startup_fast_settled | 7 uA or more | 6.685 uA | ss, 125 C, 1.62 V |
| startup_slow | 20 us or less | 0 | every point |
| startup_slow_settled | 7 uA or more | 6.685 uA | ss, 125 C, 1.62 V |

The slow ramp is at 95 % of its end current before the supply reaches
1.62 V at every point. Both settled rows miss only at ss, 125 C, where the
kit's flat resistor body lowers the current; with the card's temperature
coefficient on the body, `iref/cardstart.tcl` reads 8.779 uA there on both
ramps and both supplies, with t95 at most 0.116 us (`tests/startup.test`). The
two rows stand in `signoff/pending` as 'tool:' rows with both figures.

### The time step

We ran the fast ramp at -40 C, both supplies and every corner, and the slow
ramp at -40 C, 1.62 V, with a 0.1 us step beside the benches' 0.5 us, through
`iref::benchrun::run` on the files of commit 4eca66b. The largest change of
t95 was 0.032 us (14.779 against 14.811 us at sf, 1.62 V), against the
0.5 us that would call for the finer step, and no settled current moved by
more than 1e-9 uA.

### Mismatch at -40 C

The project's own rows run both ramps with 10 fixed-seed mismatch samples at
ss and sf, at -40 C and at 1.62 and 1.98 V, where the ramps start slowest. In
the same run every sample settled: t95 at most 15.98 us (sf, 1.62 V), the
settled current at least 9.841 uA (ss, 1.62 V).

We ran 100 samples of each once, `signoff sim signoff/iref.toml start_fast
start_slow --corner ss,sf --samples 100 --at temp=-40 --at vdd=1.62,1.98` on
the same files:

| ramp | corner | vdd V | t95 us | settled uA |
|---|---|---|---|---|
| fast | ss | 1.62 | 6.20 to 9.65 | 9.605 to 10.577 |
| fast | ss | 1.98 | 0.042 to 0.045 | 9.606 to 10.579 |
| fast | sf | 1.62 | 13.64 to 16.12 | 11.00 to 12.11 |
| fast | sf | 1.98 | 0.030 to 0.032 | 11.00 to 12.11 |
| slow | ss and sf | both | 0 | as the fast ramp |

Every one of the 400 samples of each ramp settles within 20 us above 7 uA.
The ramps prove less than this suggests, because the loop capacitor starts
the core on a ramp by itself: with Msu taken out of a copy of the netlist,
the fast ramp still settles at the correct current (`tests/startup.test`,
the listed miss `no-startup-device-fast`).

## The start-up study

`iref/startup_study.tcl` (`make startup`) breaks the loop at X and forces the
core's current through Mpb from 0 to 15 uA of branch current in steps of
0.2 uA. A copy of the forced current runs through Mdrv as a diode, and a
source holds X at that diode's voltage, where the closed loop would hold it
at that current, and takes the OTA's output current. A 1 mV probe between the
OTA's inputs turns that current into the input difference that would null
it, the drive, positive where the OTA drives the current up. Msu's drain is
held at PB's voltage by a source of its own, which measures its current
without feeding Mpb. For each run the study reads:

| figure | meaning |
|---|---|
| correct state | where the drive last falls through zero |
| release | above it Msu carries less than Mpb's current, so that Msu alone can no longer hold the core there |
| PNPs on | where R1 first carries 20 mV; below it R2 alone carries the current |
| least drive | the least drive from the release to the PNPs' turn-on |
| down at | the highest current below the correct state where the drive is zero or down |

A run fails when its drive is zero or down between its release and its
correct state, or when Msu has not released at the correct state. The study
runs every corner at -40, 27 and 125 C and at 1.62 and 1.98 V, in the kit
view and the card view, and then 30 fixed-seed mismatch samples at the three
points of least drive. `tests/startup.test` compares the study's correct
state with the op bench (within 0.3 %) and its release with a fast ramp of a
copy whose Mdrv is off, where Msu alone holds the core (within 2 %), and
checks that in the R2-only range A sits V(A) / 20 above B and the drive
follows it.

Results of `make startup` at commit e3ae4d9, without mismatch, over both
supplies and the three temperatures of each corner:

| view | corner | release uA | correct state uA | least drive mV |
|---|---|---|---|---|
| kit | tt | 2.33 to 3.36 | 7.67 to 11.53 | 9.90 (-40 C, 1.62 V) |
| kit | ff | 2.79 to 3.97 | 9.00 to 13.53 | 9.71 (-40 C, 1.62 V) |
| kit | ss | 1.99 to 2.89 | 6.68 to 10.04 | 9.64 (-40 C, 1.62 V) |
| kit | fs | 2.22 to 3.25 | 7.68 to 11.54 | 11.65 (-40 C, 1.62 V) |
| kit | sf | 2.46 to 3.48 | 7.65 to 11.50 | 9.89 (-40 C, 1.62 V) |
| card | tt | 2.04 to 4.10 | 9.87 to 10.05 | 9.73 (-40 C, 1.62 V) |
| card | ff | 2.46 to 4.77 | 11.37 to 11.79 | 9.69 (-40 C, 1.62 V) |
| card | ss | 1.73 to 3.59 | 8.52 to 8.78 | 9.23 (-40 C, 1.62 V) |
| card | fs | 1.93 to 3.96 | 9.88 to 10.06 | 11.76 (-40 C, 1.62 V) |
| card | sf | 2.15 to 4.25 | 9.84 to 10.02 | 9.72 (125 C, 1.62 V) |

No nominal run drives the core down above its release, and every release
lies below the correct state: the greatest release is 3.97 uA in the kit view
and 4.77 uA in the card view (ff, 125 C, 1.98 V), the least correct state
6.68 uA in the kit view (ss, 125 C, 1.62 V) and 8.52 uA in the card view. The
PNPs turn on between 4.7 and 12.2 uA, so the release always falls inside the
R2-only range, where only the 5 % imbalance holds the drive up.

With 30 samples at each of the three points of least drive:

| view | point | correct state uA | release uA | least drive mV | down at uA |
|---|---|---|---|---|---|
| card | ss, -40 C, 1.62 V | 8.17 to 8.74 | 1.67 to 1.81 | 0.37 | 1.71 |
| kit | ss, -40 C, 1.62 V | 9.36 to 10.39 | 1.92 to 2.11 | -4.41 | 8.17 |
| card | ss, 27 C, 1.62 V | 8.36 to 8.99 | 2.00 to 2.13 | 0.35 | 1.93 |

Sample 1728 in the kit view drives the core down at 8.17 uA, above its
release at 1.98 uA and below the PNPs' turn-on, so that a core held at zero
could stick near 8 uA with R1 under 20 mV, above the settled rows' 7 uA. In
the card view the least drive above the release is 0.35 mV. The study fails,
and stays in `make test` as the listed miss `study-drawn`.

![The OTA's drive against the branch current below the correct state, 30 mismatch samples at each of the three points of least drive](pictures/startup_drive.svg)

The plot is drawn by `make startup` from the same run. Several samples drive
down at the lowest currents, where Msu still holds the core; one kit-view
sample stays down until 8 uA.

## What follows

The current-copy release lets go inside the R2-only range, where the OTA's
drive is a few millivolts against a mismatch of the same size. The start-up
must stay on until the core is in its correct state, which the voltage
across R1 shows (about 1 mV stuck, 42 mV or more correct), and the loop
capacitor must return to VSS so that the ramps test the start-up device at
all. Both are issue 23's. The restart bench (`iref/benches/restart.sch`), the
supply at VDD from the start with PB and PC at VDD and every other node at
0 V, shows what the ramps hide: after 200 us the core still sits at 2.0 to
3.3 uA at ss, sf and tt at 1.62 V, and 28 of 50 mismatch samples at -40 C,
1.62 V stay under 7 uA (`signoff sim signoff/iref.toml restart` at commit
ca6ac0e).
