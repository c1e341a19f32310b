# Tcl package index of andbias.
foreach {part file} {
    andbias          andbias.tcl
    andbias::rules   rules.tcl
    andbias::draw    draw.tcl
    andbias::pattern pattern.tcl
    andbias::bins    bins.tcl
    andbias::spice   spice.tcl
    andbias::ring    ring.tcl
    andbias::mosarray mosarray.tcl
    andbias::mirror  mirror.tcl
    andbias::diffpair diffpair.tcl
    andbias::divider  divider.tcl
    andbias::bench   bench.tcl
    andbias::check   check.tcl
    andbias::biasbus biasbus.tcl
    andbias::tile    tile.tcl
} {
    package ifneeded $part 0.1 [list source [file join $dir $file]]
}
package ifneeded andbias::pnparray 0.1 [list source [file join $dir pnparray.tcl]]
