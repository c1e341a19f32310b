# primitives/: the release 1 parameter sweep

    make generate     # = magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc primitives/sweep.tcl

`sweep.tcl` holds the swept cells (name, primitive, parameters) and draws each
into `build/mag` and `build/spice`; the size grid's 363 mirrors are 33 tiles
(`andbias::tile`), one for each device type and L, `grid_TYPE_lL`, whose
members are named `grid_TYPE_lL_wW`; it also writes `build/sweep.tsv` (drawing
time and pattern results per cell) and two committed, generated files:
`signoff/primitives.cells.toml` (the cell list) and the bench decks in
`benches/` (`mirror.spice`, one ratio error per output of each swept mirror,
`diffpair.spice`, one imbalance per swept pair, and `pnparray.spice`, one
dVbe error per swept PNP array).

    make check        # = magic ... primitives/check.tcl

`check.tcl` runs the layout check of `andbias/check.tcl` on every listed cell
in `build/mag`: one line per array (its guard ring, its dummies), then
`N cells passed, N failed`. `make test` counts each cell as a case; a cell that
fails is listed in `signoff/pending` as `tests:layout_check:CELL`. A PNP array
swept with `dummies 0` is checked for its ring only, and its line says
"dummies not asked".

    tclsh primitives/model_bins.tcl    # rewrites andbias/bins_table.tcl from the kit's model file
    make report                        # a timed sign-off run, then doc/reports/primitives.md from it
