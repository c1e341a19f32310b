# andbias

A Magic Tcl library of analog layout primitives for SKY130 (sky130A), and the
10 uA bias reference drawn from them, for a direct-conversion receiver whose
DC-coupled chain carries every bias error to its output. The plan is the
project's architecture document; the specification is the two locked tables in
`signoff/` (`primitives.limits.toml`, `iref.limits.toml`); what is not built or
not met yet is listed, a row each, in `signoff/pending`.

## Commands

    make          # generate the primitive sweep, sign it off, print the open list
    make test     # test suites, generation, layout check, sign-off runs; ends "N passed, N failed"
    make check    # the layout check (guard rings, dummies) of every swept cell, after make generate
    make netlist  # xschem netlists of the reference and its benches (build/xschem/), part of make generate
    make sizing   # the reference's hand-analysis sizing: writes iref/sizes.tcl, prints its table
    make tables   # the device tables the sizing reads (iref/tables/), from ngspice runs
    make startup  # the reference's start-up study and its plot (doc/iref_startup.md)
    make card     # the kit's resistor models with the card's temperature coefficient (build/kit/)

`make test` is what CI runs (`bash .ci/run`, which installs and checks the tools
first). Both need `PDK_ROOT` with sky130A (default `/opt/pdk`).

## Tools the project needs

Magic 8.3, netgen, ngspice 45, xschem, KLayout, tclsh 8.6 with tcltest, make,
and `signoff`, the project's sign-off command. `signoff` judges what the project
builds (DRC, LVS, extraction, the specification's rows over corners); its last
line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means every failing item is on the open list.

## Layout of the repository

| folder | what | runs with |
|---|---|---|
| `andbias/` | the Tcl package: `rules.tcl` (the one rules table), `draw.tcl`, `pattern.tcl`, `bins.tcl`, `spice.tcl`, `ring.tcl`, `mosarray.tcl`, `mirror.tcl`, `diffpair.tcl`, `divider.tcl`, `pnparray.tcl`, `biasbus.tcl` (the shielded bias bus), `tile.tcl` (whole cells placed in one), `bench.tcl`, and the layout check `check.tcl` | `package require andbias` in Magic |
| `primitives/` | the parameter sweep, the bench decks it writes, the layout check of every swept cell, the model-bin generator, the report | `make generate`, `make check` |
| `iref/` | the reference: the kit's model lines and ngspice runs (`kit.tcl`), the card's resistor temperature coefficient (`card.tcl`), the device tables and their generator (`tables/`, `devices.tcl`, `tables.tcl`), the sizing (`sizing.tcl`) and the sizes it writes (`sizes.tcl`), the schematic and its symbol (`iref.sch`, `iref.sym`, netlisted by `netlist.tcl`), its benches (`benches/`), the start-up study (`startup_study.tcl`), the own checks that stand in where signoff cannot judge yet (`cardview.tcl`, the drift in the card view; `cardstart.tcl`, the settled start-up current in the card view; `loopcheck.tcl`, the phase margin; each runs a bench through `benchrun.tcl`), and the plot writer of the documents (`plot.tcl`) | `make tables`, `make sizing`, `make netlist`, `make startup`, `signoff run signoff/iref.toml` |
| `signoff/` | sign-off configurations, the locked tables, the open list | `signoff run signoff/primitives.toml` |
| `tests/` | tcltest suites, cases the project wrote (`cases/`), files from elsewhere (`fixtures/`) | `make test` |
| `doc/` | the design review table (`design_review.rst`) and the reports of sign-off runs | - |

`build/` is made by `make generate` and never committed.

## Using the library in Magic

The library's guide, with every primitive's parameters, ports and pictures,
is `doc/primitives.md`.


    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/andbias/andbias
    % package require andbias
    % andbias::mirror my_mirror {device pfet_01v8 w_um 2 l_um 1 ratio {1 8} rows 3}

Each primitive makes one cell, writes `build/mag/NAME.mag` and
`build/spice/NAME.spice` (its subcircuit, computed from the parameters), and
returns a dict with the ports and their pin rectangles, the bounding box and the
device list. A size the kit cannot make is refused with an error that names the
parameter and its range, and nothing is drawn.
