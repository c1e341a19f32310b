# andbias primitives: a guide for the layout designer

andbias draws the analog building blocks of the 10 uA bias reference for
sky130A in Magic: common-centroid current mirrors, interdigitated differential
pairs, unit-resistor dividers, the 1:8 PNP array, guard rings, the shielded
bias bus, and the general array core they share. Each call makes one Magic
cell with its tap ring, labels every port on metal, and writes the cell's
SPICE subcircuit from the parameters, so that LVS compares two independent
views. We draw every device ourselves at finger level; no kit layout cell is
instanced.

## Loading the library

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/andbias/andbias
    % package require andbias
    % andbias::mirror bias_mirror {device pfet_01v8 w_um 2 l_um 1 ratio {1 8} rows 3}

A call writes `build/mag/NAME.mag` and `build/spice/NAME.spice` (set `out_dir`
for another folder) and returns a dict with `ports` (each port's layer and
rectangle), `bbox`, and `devices`; the arrays also return their pattern,
`centred` per device and `notes` for a device the pattern cannot centre.

Parameters are a dict over the defaults of each primitive. A misspelt key,
a size off the 5 nm manufacturing grid, a W and L that no model bin of the
kit holds, or anything else the kit cannot make is refused with an error that
names the parameter and its range, and nothing is drawn:

    % andbias::mirror m {l_um 0.502}
    l_um: expected a multiple of the 0.005 um manufacturing grid, got 0.502
    % andbias::mirror m {l_um 20.25}
    l_um: no model bin of nfet_01v8 holds L 20.25 um; allowed: L 0.15 to 20.2 um: ...
    % andbias::mirror m {device nokit}
    device: expected one of nfet_01v8, pfet_01v8, pfet_01v8_lvt, got 'nokit'

Every other size draws clean. The sweep signs off the round sizes of the plan,
the odd sizes that once drew broken cells, and a size grid of every L from
0.35 to 0.40 um by every W from 0.42 to 0.47 um in 5 nm steps for each MOS
type, placed as a tile of the 11 widths for each type and L, 33 tiles in
all.

## Current mirror

`andbias::mirror` draws devices M1 .. Mn with a common gate G and source S,
device k with ratio(k) unit fingers and its own drain Dk. The units are
placed point-symmetric about the array centre, so each device's centroid
sits on the centre wherever the ratio allows (every count even but at most
one). A dummy finger closes each row end, a dummy row lies above and below,
all dummies on S, and a tap ring surrounds the array: p-tap for nfet, n-tap in
n-well for the p devices.

| parameter | default | range |
|---|---|---|
| `device` | `nfet_01v8` | `nfet_01v8`, `pfet_01v8`, `pfet_01v8_lvt` |
| `w_um` | 1.0 | a finger width the model bins hold, on the grid, and narrow enough that every diffusion lies nearer than LU.2 (LU.3 for the p devices) to a tap, about 26 um at most |
| `l_um` | 0.5 | 0.35 um to the longest bin (20.2 um), on the grid |
| `ratio` | {1 1} | two or more positive integers, 256 units at most |
| `rows` | 1 | 1 to 8, at most the unit count, and enough that a row holds at most 200 units |

| port | net |
|---|---|
| D1 .. Dn | each device's drain, metal 3 spine |
| G, S | common gate and source, metal 3 spines |
| B | the tap ring, metal 1 |

    % andbias::mirror main_array {device pfet_01v8 w_um 2 l_um 1 ratio {4 4 2 2 2 4 4 4 4 4 4 4 4} rows 4}

![mirror_p_main13](pictures/mirror_p_main13.png)

## Array core

`andbias::mosarray` is the core the mirror and the pair are drawn with, and
the primitive for arrays whose devices need their own gate or source, such
as the reference's cascodes with their lvt diode or the OTA load with Mdrv.
Each device is a dict `{name d g s}`; `grid` lists, bottom row first, the
device index of each finger or -1 for a dummy. Neighbouring fingers share a
diffusion strip only where both strips carry the same net.

| parameter | default | meaning |
|---|---|---|
| `device`, `w_um`, `l_um` | as the mirror | one finger size for all |
| `devices` | none | `{name d g s}` per device |
| `grid` | none | 1 to 8 rows of device indices, 200 fingers per row at most |
| `dummy_net` | none | the net of every dummy terminal |
| `body_net` | B | the ring's net |
| `ports` | the nets in order | the subcircuit's port order |
| `dummy_ends`, `dummy_rows` | 1, 1 | 1 to 4 dummy fingers at each row end, dummy rows above and below |
| `share_sources` | 1 | 0 keeps two working fingers from sharing a source strip |
| `share_dummies` | 1 | 0 gives the dummies diffusion islands of their own |

## Differential pair

`andbias::diffpair` draws M1 and M2 with `fingers` fingers each, interdigitated
ABBA along each row, each odd row the row below with M1 and M2 exchanged, so both
centroids coincide (a single row with an odd count per device cannot do
that, and `notes` says so). The source S is shared, every source strip lies
between an M1 and an M2 finger, and the dummies, tied to S, stand in
diffusion islands of their own at the row ends.

| parameter | default | range |
|---|---|---|
| `device`, `w_um`, `l_um` | as the mirror | as the mirror |
| `fingers` | 2 | 1 to 100 per device, a multiple of `rows` |
| `rows` | 1 | 1 to 4 |

Ports D1 D2 G1 G2 S B.

    % andbias::diffpair ota_input {device pfet_01v8_lvt w_um 10 l_um 0.5 fingers 12 rows 4}

![diffpair_lvt_ota_input](pictures/diffpair_lvt_ota_input.png)

## Unit-resistor divider

`andbias::divider` strings equal `res_xhigh_po` units into segments whose sizes
are the ratio in units, spread over the array in a common-centroid pattern,
with a dummy unit at each row end, a dummy row above and below (both heads on
B) and the p-tap ring. Every head has the same contact column, metal and via
to its own track. With `separate 1` each segment has its own two ends, as R1,
R2a and R2b of the reference need.

Each unit's top head runs on metal 2 to its node's metal 3 spine right of the
array and its bottom head to its node's spine on the left; a metal 4 strap
joins each node's two spines, and a port stands on metal 4 at the middle of
its strap. Both groups of spines stand in the string's order, so the two
spines of every unit lie equally far apart, and every unit's tracks and
strap halves add up to the same length whatever its column or segment. The
top head's track takes the slot of the unit's column in its group and the
bottom head's the mirror slot, so the metal 1 from head to track is alike
too.

What still differs from unit to unit is the run along a spine between a
unit's track and its node's strap. We draw the spines wide enough that one
as tall as the array holds at most 0.2 % of a unit's resistance, so
low-resistance units get wide spines. A divider that would need spines
wider than 20 um is refused, and the error names the shortest unit that
fits; that bound is the library's, to keep the cell's width in reason. The
second group of spines costs area: the swept dividers take 1.13 to 1.86
times the area they took with spines on one side (the review table, row
I14.7).

| parameter | default | range |
|---|---|---|
| `device` | `res_xhigh_po` | `res_xhigh_po` |
| `w_um` | 0.35 | 0.35, 0.69, 1.41, 2.85 or 5.73 |
| `l_um` | 4.0 | 0.51 to 200 um contact to contact, on the grid, and long enough for spines of 20 um at most |
| `ratio` | {1 1} | two or more segments, 256 units at most |
| `rows` | 2 | 1 to 8, at most the unit count |
| `separate` | 0 | 0 in series with taps, 1 each segment apart |

| `separate` | ports |
|---|---|
| 0 | T0 .. Tn (T0 the bottom of segment 1, Tn the top of the last) and B |
| 1 | R1A R1B .. RnA RnB and B |

    % andbias::divider r_core {w_um 0.35 l_um 1 ratio {8 20 19} rows 4 separate 1}

![divider_w0p35_l1_r1_r2a_r2b](pictures/divider_w0p35_l1_r1_r2a_r2b.png)

## PNP array

`andbias::pnparray` draws nine vertical `pnp_05v5` units of one kit emitter size
in a 3 x 3 array, each in a well of its own: the centre unit on E1, the eight
around it joined on E8, optionally a ring of 16 dummy units with emitter and
base tied, and the p-tap ring that is the collector.

| parameter | default | range |
|---|---|---|
| `device` | `pnp_05v5` | `pnp_05v5` |
| `unit` | `W0p68L0p68` | `W0p68L0p68` or `W3p40L3p40` |
| `dummies` | 1 | 0 or 1 |
| `spacing_um` | 1.27 | well to well, 1.27 (nwell.2a) to 10 um |

Ports E1 E8 B C.

    % andbias::pnparray q_core {unit W0p68L0p68 dummies 1 spacing_um 1.27}

![pnparray_w0p68_s1p27_d1](pictures/pnparray_w0p68_s1p27_d1.png)

## Shielded bias bus

`andbias::biasbus` draws N bias lines on metal 2 with a shield line beside and
between them, a metal 1 plane below and a metal 3 plane above, stitched to
the shields by vias. Each line holds one square of the kit's metal 2
resistor in its middle, so its two ends are ports of their own and LVS has a
device to match.

| parameter | default | range |
|---|---|---|
| `lines` | 2 | 2 to 8 |
| `length_um` | 100 | 10 to 1000 |
| `line_width_um` | 0.3 | 0.14 (met2.1) to 3 |
| `spacing_um` | 0.3 | 0.14 (met2.2) to 3, line to shield |
| `shield_width_um` | 0.3 | 0.28 to 3 |
| `stitch_pitch_um` | 5 | 0.74 to the length |

Ports L1A L1B .. LnA LnB (the two ends of each line) and SH (shields and
planes). Buses are extracted with capacitance only: Magic 8.3.629's
resistance extraction crashes on a metal resistor.

    % andbias::biasbus iout_bus {lines 8 length_um 400 line_width_um 0.3 stitch_pitch_um 20}

![biasbus_n4_len200_w1_p20](pictures/biasbus_n4_len200_w1_p20.png)

## Guard ring

`andbias::ring` draws a closed tap ring around an inner area, p-tap in the
substrate or n-tap in an n-well, with contacts, local interconnect and a
metal 1 strap all round; the arrays draw theirs with the same code. Ring
cells of the sweep enclose one test device, since LVS needs a device.

| parameter | default | range |
|---|---|---|
| `type` | p | p or n |
| `inner_w_um`, `inner_h_um` | 10, 10 | 1 to 500 um |
| `net` | B | the ring's port |
| `well` | ring | for an n ring, `ring` or `full` |
| `device` | none | a test device `{device .. w_um .. l_um ..}` |

![ring_n_lvt](pictures/ring_n_lvt.png)

## Tile

`andbias::tile` places several whole primitive cells in one cell, each with
its own ring and ports, at the rule spacing between their outlines: nwell.2a
where a member has an n-well, difftap.3 between p-tap rings otherwise. We use
it to sign off many small cells at one tool start per check, as the size grid
does. A member is `{prefix kind parameters}`, with kind `mirror` or
`diffpair`; it is drawn as the cell `NAME_PREFIX`, and each of its ports
becomes the tile's port `PREFIX_PORT`. The body of every nfet member is the
p-substrate, so those bodies are one net, the tile's port `B`.

| parameter | default | range |
|---|---|---|
| `members` | none | 1 to 16 members `{prefix kind parameters}`, prefixes distinct |
| `columns` | 0 | members per row, 0 to 100; 0 gives about as many rows as columns |

Every member stands on the tile's one p-substrate, and Magic's resistance
extraction joins the rings of all members through it into one mesh. The
size grid's nfet tile of 121 mirrors extracted 103,917 resistors on B, which
the mirror bench solved as one block at each corner (`signoff run
signoff/primitives.toml` at commit 3ea4d9c, before the grid was split), so a
tile holds 16 members at the most.

A member its primitive refuses stops the tile with the member named, and
nothing is drawn.

    % andbias::tile two_mirrors {members {{a mirror {device nfet_01v8 w_um 0.5 l_um 0.35}} {b mirror {device pfet_01v8}}}}

Ports `a_D1 a_D2 a_G a_S B b_D1 b_D2 b_G b_S b_B`, in that order.

## Layout check

`andbias::check::check_mag PATH` reads a cell as drawn, the flattened `.mag`
and Magic's extraction of it, and prints one line per array: its tap ring
(closed, of the right kind, tied to a port) and its dummies (at every row
end and in the rows above and below). `make check` runs it on every swept
cell.

## Sign-off figures

Each kind's electrical row of the specification, after extraction at tt, ss
and ff, as the clean-clone run of `.ci/run` on commit e79abd1, pinned to 2
cores, measured it (SIGNOFF PASS: all 94 swept cells, the size grid's three
tiles among them, clean in DRC, LVS and extraction and in the layout check,
every row met; the sign-off run took 996 s and the whole of `.ci/run`
1170 s). The report of that run, `doc/reports/primitives.md`, lists every
cell and output.

| row | limit | worst figure | cell | corner |
|---|---|---|---|---|
| mirror_ratio | -0.5 to 0.5 % | +0.391 % | grid_p_w0p47_l0p355 | ff |
| diffpair_balance | -0.2 to 0.2 % | -0.003 % | diffpair_lvt_w26p6_l1p65_f2_r1 | ff |
| divider_ratio | -0.1 to 0.1 % | +0.048 % | divider_w2p85_l0p51_1_14_r8 | ff |
| pnp_dvbe | -0.5 to 0.5 mV | +0.142 mV | pnparray_w0p68_s5_d1 | ff |
| bus_isolation | at most -60 dB | -240 dB | every bus | all |

A shielded bus extracts with no capacitor between two bias lines, so its
victim sits at exactly 0 V and the bench prints its floor of -240 dB; a test
of the bench on an unshielded pair reads the hand estimate of the coupling.
The PNP arrays of the small unit read about +0.14 mV because resistance
extraction adds the emitter's contact resistance, which the model already
holds. The narrowest 1:1 pfet mirrors of the size grid read up to +0.39 %:
Magic's resistance extraction gives the two sources of a mirror-symmetric
row unequal networks, one of them a second path through the neighbouring
dummy's strip.
