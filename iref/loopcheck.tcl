# The loop bench at every corner, supply and temperature of the phase_margin row.

lappend auto_path [file dirname [file normalize [info script]]]
package require iref::benchrun

namespace eval iref::loopcheck {
    variable script [file normalize [info script]]
    variable corners {tt ff ss fs sf}
    variable supplies_v {1.62 1.98}
    variable temps_c {-40 27 125}
    variable limit_deg 45.0
    variable workers 2
}

# The points, each {corner temp vdd}.
proc iref::loopcheck::points {} {
    variable corners
    variable supplies_v
    variable temps_c
    set points {}
    foreach corner $corners {
        foreach vdd $supplies_v {
            foreach t $temps_c { lappend points [list $corner $t $vdd] }
        }
    }
    return $points
}

# One point's phase margin and unity gain: {pm_deg ugf_hz}. A run that
# prints other than one of each is an error.
proc iref::loopcheck::measure {deck netlist work point} {
    lassign $point corner t vdd
    set text [iref::benchrun::run $deck $netlist $corner $t $vdd $work loop_${corner}_${t}_$vdd]
    set pm [iref::benchrun::figures $text pm_deg]
    set ugf [iref::benchrun::figures $text ugf_hz]
    if {[llength $pm] != 1 || [llength $ugf] != 1} {
        error "loopcheck: $corner, $t C, $vdd V printed [llength $pm] pm_deg and [llength $ugf] ugf_hz values, expected 1 each"
    }
    return [list [lindex $pm 0] [lindex $ugf 0]]
}

# The least phase margin and where: {value corner temp vdd}.
proc iref::loopcheck::least {results} {
    set least ""
    foreach {point figures} $results {
        set value [lindex $figures 0]
        if {$least eq "" || $value < [lindex $least 0]} { set least [list $value {*}$point] }
    }
    return $least
}

proc iref::loopcheck::main {argv} {
    variable workers
    variable script
    lassign [iref::benchrun::inputs $argv loop loopcheck] deck_path netlist work

    # points on the workers, one run folder each
    set results [iref::benchrun::fan_out $script [points] $workers $deck_path $netlist $work]
    puts "| corner | T C | vdd V | phase margin deg | unity gain kHz |"
    puts "|---|---|---|---|---|"
    foreach {point figures} $results {
        puts "| [join $point { | }] | [format %.1f [lindex $figures 0]] | [format %.0f [expr {[lindex $figures 1] / 1e3}]] |"
    }
    return [judge $results]
}

# 0 when the least phase margin meets the limit, else 1, with a line saying so.
proc iref::loopcheck::judge {results} {
    variable limit_deg
    lassign [least $results] value corner t vdd
    puts "loopcheck: least phase margin [format %.2f $value] degrees at $corner, $t C, $vdd V (limit $limit_deg)"
    if {$value < $limit_deg} {
        puts "loopcheck: FAILED: phase margin under $limit_deg degrees"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-worker"} {
        lassign $::argv - index deck_path netlist work share
        set f [open $deck_path]
        set deck [read $f]
        close $f
        iref::benchrun::worker $share [list iref::loopcheck::measure $deck $netlist [file join $work worker$index]]
        exit 0
    }
    if {[catch {iref::loopcheck::main $::argv} code]} {
        puts stderr "loopcheck: FAILED: $code"
        exit 1
    }
    exit $code
}
