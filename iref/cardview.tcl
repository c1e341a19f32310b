# The temp bench in the card view: the kit's resistor models with the card's body TC.

lappend auto_path [file dirname [file normalize [info script]]]
package require iref::kit
package require iref::card
package require iref::benchrun

namespace eval iref::cardview {
    variable script [file normalize [info script]]
    variable workers 2
    variable corners {tt ff ss fs sf}
    variable supplies_v {1.62 1.8 1.98}
    variable limit_pct 4.0
    variable branches 8
}

# One point's drift of every branch in the card view: a list of eight. A run
# that prints other than one figure per branch is an error.
proc iref::cardview::measure {deck netlist card work point} {
    variable branches
    lassign $point corner vdd
    set text [iref::benchrun::run $deck $netlist $corner 27 $vdd $work card_${corner}_$vdd resistors $card]
    set drifts [iref::benchrun::figures $text drift_pct]
    if {[llength $drifts] != $branches} {
        error "cardview: $corner, $vdd V printed [llength $drifts] drift_pct values, expected $branches"
    }
    return $drifts
}

# Drift of every branch at every corner and supply in the card view, the
# points on the workers: a list of {corner vdd {drift ...}}.
proc iref::cardview::measure_all {deck_path netlist card work} {
    variable script
    variable workers
    variable corners
    variable supplies_v
    set points {}
    foreach corner $corners {
        foreach vdd $supplies_v { lappend points [list $corner $vdd] }
    }
    set results {}
    foreach {point drifts} [iref::benchrun::fan_out $script $points $workers $deck_path $netlist $card $work] {
        lappend results [list {*}$point $drifts]
    }
    return $results
}

# The worst drift and where: {value corner vdd}.
proc iref::cardview::worst {results} {
    set worst ""
    foreach entry $results {
        lassign $entry corner vdd drifts
        foreach value $drifts {
            if {$worst eq "" || $value > [lindex $worst 0]} { set worst [list $value $corner $vdd] }
        }
    }
    return $worst
}

proc iref::cardview::main {argv} {
    variable limit_pct
    lassign [iref::benchrun::inputs $argv temp cardview] deck_path netlist work
    file mkdir $work
    set card [file join $work models_resistors_card.spice]
    iref::card::write [file join [iref::kit::root] continuous models_resistors.spice] $card

    set results [measure_all $deck_path $netlist $card $work]
    puts "| corner | vdd V | drift % of each branch, card view |"
    puts "|---|---|---|"
    foreach entry $results {
        lassign $entry corner vdd drifts
        puts "| $corner | $vdd | [join [lmap d $drifts { format %.3f $d }] { }] |"
    }
    lassign [worst $results] value corner vdd
    puts "cardview: worst drift [format %.3f $value] % at $corner, $vdd V (limit $limit_pct %)"
    if {$value > $limit_pct} {
        puts "cardview: FAILED: drift over $limit_pct % in the card view"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-worker"} {
        lassign $::argv - index deck_path netlist card work share
        set f [open $deck_path]
        set deck [read $f]
        close $f
        iref::benchrun::worker $share [list iref::cardview::measure $deck $netlist $card [file join $work worker$index]]
        exit 0
    }
    if {[catch {iref::cardview::main $::argv} code]} {
        puts stderr "cardview: FAILED: $code"
        exit 1
    }
    exit $code
}
