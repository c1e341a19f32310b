# The 10 uA bias reference

`iref` is a PTAT-plus-CTAT current reference for SKY130 with eight cascoded
outputs of 10 uA each, for the biasing of a DC-coupled receiver chain. It
runs from 1.62 to 1.98 V and -40 to 125 C. This guide describes the circuit
as drawn in `iref/iref.sch` and gives every row of its specification with the
figures of the schematic; the layout is not drawn yet.

## The circuit

![The reference's schematic](pictures/iref_schematic.svg)

The core sums two currents in one PMOS branch, as in "Design of a receiver
for wireless data transmission at 60 GHz", section 3.10. M1 feeds node A,
where Q1 (one unit of `pnp_05v5` W3p40L3p40) and R2a go to ground; M2 feeds
node B, where R1 in series with Q2 (eight units) and R2b go to ground. An OTA
with an lvt PMOS input pair holds A and B equal, so that each branch carries

    I = dVbe / R1 + Vbe / R2

with dVbe = n (kT/q) ln 8 from the 1:8 PNP pair. The OTA drives the NMOS
Mdrv, whose drain current through the PMOS diode Mpb sets PB, the gate of the
main array: M1, M2 and the eight outputs M3 to M10, ten units of W 21.685,
L 4 um each. Every main device feeds its output through an lvt cascode whose
gate PC is VDD less the Vsg of the lvt diode Mpc, which an NMOS copy of the
core current (Msk) pulls down, so that PC tracks the cascodes' threshold over
the corners. A capacitor of 23.6 pF (a pfet of W 281.22, L 10 um) in series
with eight resistor units at the OTA's output makes X the loop's dominant
pole with a zero on PB's pole.

We size for the resistor's temperature coefficient as the kit's card gives
it, that is for silicon. ngspice keeps the body of `res_xhigh_po` flat, so
every temperature figure exists twice: as signoff simulates the kit (the kit
view) and with the card's coefficient on the body (the card view, our own
checks). The sizing in short, from "Sizing of the reference":

| devices | size |
|---|---|
| Q1, Q2 | pnp_05v5 W3p40L3p40, 1 and 8 units |
| R1, R2a, R2b | res_xhigh_po W 0.69 um, 22, 20 and 19 units of L 1.24 um |
| M1, M2, M3 to M10 | pfet_01v8, 10 units of W 21.685, L 4 um each |
| Mtail, Mpb, the copy | pfet_01v8, 1, 4 and 2 units of the same |
| cascodes, Mpc | pfet_01v8_lvt, W 40 and W 0.6, L 1 um |
| OTA pair | pfet_01v8_lvt, W 25, L 2 um |
| OTA load, Mdrv, Mn, Msk, Msense | nfet_01v8, W 10, 80, 40, 40 and 40, L 2 um |
| Msu | nfet_01v8, W 0.42, L 4 um |
| pull-up | res_xhigh_po W 0.35 um, 10 units of L 20 um |
| loop capacitor and its zero | pfet_01v8 W 281.22, L 10 um; 8 units of R1's resistor |

R2b is one unit below R2a. While the PNPs are off and R2 alone carries the
current, A then sits above B and the OTA drives the current up, out of that
wrong state.

## Ports

| port | direction | what |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IOUT1 to IOUT8 | current out | 10 uA each from a PMOS cascode, into a diode-connected device of the client between 0.3 and 1.3 V |

## Operation over temperature

![Branch 1 against temperature](pictures/iref_temperature.svg)

In the card view the branch current stays within 0.2 uA of its 27 C value
from -40 to 125 C at tt, fs and sf; ss sits at 8.5 to 8.8 uA and ff at 11.4
to 11.8 uA, the sheet resistance's spread. In the kit view the same circuit
falls from 11.53 to 7.67 uA at tt, because the resistor no longer rises as
the temperature falls. The plots of this guide are drawn by `make guide`
(`iref/guide.tcl`) from the temp and start_fast benches' output at commit
3ea4d9c, the temperature plot at 1.8 V.

## Start-up

A resistive pull-up holds the start-up device Msu on while the core carries
no current, and an NMOS copy of the core current releases it. On a supply
ramp the loop capacitor, which returns to VDD in this schematic, also pulls X
up with the supply: Mdrv then pulls PB to ground, and the branches carry many
times their current until the loop takes over.

![Branch 1 after the fast supply ramp](pictures/iref_startup_wave.svg)

At sf, -40 C, 1.62 V branch 1 carries about 400 uA for 13 us after the
100 ns ramp before it settles; at tt, 27 C, 1.8 V the surge lasts under 2 us.
"Start-up of the reference" gives the ramp benches, the start-up study and
their figures: every corner starts within 15 us, but with mismatch the OTA can
drive the core down above the start-up's release, and the ramps prove little
while the capacitor starts the core by itself.

## The specification on the schematic

Figures of `signoff run signoff/iref.toml` on the schematic at commit
3ea4d9c, kit view; the restart rows from `signoff sim signoff/iref.toml
restart` at commit ca6ac0e. The card view's figures come from our own checks on the
same files: `iref/cardview.tcl` for drift, `iref/cardstart.tcl` for the
settled start-up rows, and the start-up study's correct states ("Start-up of
the reference") for the absolute current.

| row | limit | worst, kit view | where | card view |
|---|---|---|---|---|
| iout_nominal | 9.8 to 10.2 uA | 10.002 uA | tt, 27 C, 1.8 V | the same at 27 C |
| drift | 4 % or less | 38.55 % | sf, 1.62 V | 3.59 % (ff, 1.62 V) |
| line | 2 % or less | 0.100 % | fs, 125 C | |
| compliance | 1 % or less | 0.263 % | ff, 125 C, 1.62 V | |
| branch_sigma | 1 % or less, mean of 30 samples | 0.335 % | ss | |
| core_current | 60 uA or less | 41.28 uA | ff, -40 C, 1.98 V | |
| startup_fast | 20 us or less | 14.78 us | sf, -40 C, 1.62 V | |
| startup_fast_settled | 7 uA or more | 6.685 uA | ss, 125 C, 1.62 V | 8.779 uA |
| startup_slow | 20 us or less | 0 | every point | |
| startup_slow_settled | 7 uA or more | 6.685 uA | ss, 125 C, 1.62 V | 8.779 uA |
| restart | 20 us or less | 199.8 us | ss, 27 C, 1.98 V | |
| restart_settled | 7 uA or more | 1.990 uA | ss, -40 C, 1.62 V | |
| restart_mismatch | 20 us or less, every sample | 199.8 us | sf, -40 C, 1.62 V | |
| restart_mismatch_settled | 7 uA or more, every sample | 1.966 uA | ss, -40 C, 1.62 V | |
| phase_margin (the project's) | 45 degrees or more | 60.97 degrees | ss, -40 C, 1.62 V | |
| start-up with mismatch (the project's) | 20 us, 7 uA | 15.98 us, 9.841 uA | sf and ss, -40 C, 1.62 V | |
| abs_current (stretch) | 8.5 to 11.5 uA | 6.685 to 13.534 uA | ss, 125 C and ff, -40 C | 8.52 to 11.79 uA |
| psrr_1k (stretch) | 50 dB or more | 25.79 dB | ss | |
| psrr_1m (stretch) | 30 dB or more | -16.33 dB | ff | |
| area (stretch) | 15000 um2 or less | no layout | | |

The branch sigma's mean over 30 samples is 0.32 to 0.34 % at the five
corners and its worst sample 0.54 % (ss); the sizing predicted at most
0.45 % for one output against the mean. The supply rejection misses its
stretch rows by far: the loop capacitor carries the supply to Mdrv's gate
("andbias: design review of the plan", X6).

## What stands open

No release of the reference is cut while `signoff/pending` holds a row. On
the schematic these stand:

- drift, out of reach in signoff's view: the lock carries the three
  attempts, and the card view meets the row.
- startup_fast_settled and startup_slow_settled at ss, 125 C, as 'tool:'
  rows: only the kit's flat resistor misses them, and the card view reads
  8.779 uA. A 'tool:' row stands in the way of a release until it is out of
  reach by three recorded attempts or the kit's model applies the card's
  coefficient.
- the restart rows, which the schematic misses: from a held zero state
  the core still sits at 2.0 to 3.3 uA after 200 us at ss, sf and tt at
  1.62 V. They wait for the loop capacitor's move to VSS and a start-up
  that holds on until the core is in its correct state.
- every row's layout item: the layout is release 3.
