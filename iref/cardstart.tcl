# The start-up benches in the card view where the kit view's settled current misses.

lappend auto_path [file dirname [file normalize [info script]]]
package require iref::kit
package require iref::card
package require iref::benchrun

namespace eval iref::cardstart {
    # ss with res = high at 125 C: the kit view's flat resistor reads about
    # 6.7 uA there, under the settled rows' 7 uA
    variable points {{ss 125 1.62} {ss 125 1.98}}
    variable benches {start_fast start_slow}
    variable settled_min_ua 7.0
    variable t95_max_us 20.0
}

# Each bench at each point in the card view: a list of {bench point t95 end}.
# A run that prints other than one t95_us and one end_ua is an error.
proc iref::cardstart::measure {decks netlist card work} {
    variable points
    variable benches
    set results {}
    foreach bench $benches {
        foreach point $points {
            lassign $point corner t vdd
            set text [iref::benchrun::run [dict get $decks $bench] $netlist $corner $t $vdd $work \
                card_${bench}_${corner}_${t}_$vdd resistors $card]
            set t95 [iref::benchrun::figures $text t95_us]
            set end [iref::benchrun::figures $text end_ua]
            if {[llength $t95] != 1 || [llength $end] != 1} {
                error "cardstart: $bench at [join $point {, }] printed [llength $t95] t95_us and [llength $end] end_ua values, expected 1 each"
            }
            lappend results [list $bench $point [lindex $t95 0] [lindex $end 0]]
        }
    }
    return $results
}

# The least settled current and the greatest t95, each {value bench point}.
proc iref::cardstart::worst {results} {
    set least ""
    set most ""
    foreach entry $results {
        lassign $entry bench point t95 end
        if {$least eq "" || $end < [lindex $least 0]} { set least [list $end $bench $point] }
        if {$most eq "" || $t95 > [lindex $most 0]} { set most [list $t95 $bench $point] }
    }
    return [list $least $most]
}

# The failures against the rows' limits, a line each.
proc iref::cardstart::judge {results} {
    variable settled_min_ua
    variable t95_max_us
    set failures {}
    foreach entry $results {
        lassign $entry bench point t95 end
        if {$end < $settled_min_ua} {
            lappend failures "$bench at [join $point {, }] settles at $end uA, under $settled_min_ua uA"
        }
        if {$t95 > $t95_max_us} {
            lappend failures "$bench at [join $point {, }] takes $t95 us to 95 %, over $t95_max_us us"
        }
    }
    return $failures
}

proc iref::cardstart::main {argv} {
    variable benches
    lassign [iref::benchrun::inputs $argv start_fast cardstart] deck_path netlist work
    set decks {}
    foreach bench $benches {
        set path [file join [file dirname $deck_path] $bench.spice]
        if {![file readable $path]} { error "cardstart: cannot read the $bench bench $path (make netlist)" }
        set f [open $path]
        dict set decks $bench [read $f]
        close $f
    }
    file mkdir $work
    set card [file join $work models_resistors_card.spice]
    iref::card::write [file join [iref::kit::root] continuous models_resistors.spice] $card

    set results [measure $decks $netlist $card $work]
    puts "| bench | corner | T C | vdd V | t95 us | settled uA |"
    puts "|---|---|---|---|---|---|"
    foreach entry $results {
        lassign $entry bench point t95 end
        puts "| $bench | [join $point { | }] | [format %.3f $t95] | [format %.3f $end] |"
    }
    lassign [worst $results] least most
    puts "cardstart: least settled current [format %.3f [lindex $least 0]] uA ([lindex $least 1], [join [lindex $least 2] {, }]), greatest t95 [format %.3f [lindex $most 0]] us ([lindex $most 1], [join [lindex $most 2] {, }])"
    set failures [judge $results]
    foreach failure $failures { puts "cardstart: $failure" }
    if {[llength $failures]} {
        puts "cardstart: FAILED"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {iref::cardstart::main $::argv} code]} {
        puts stderr "cardstart: FAILED: $code"
        exit 1
    }
    exit $code
}
