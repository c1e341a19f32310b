# Tests of the loop's own check (iref/loopcheck.tcl), and the check on the drawn reference.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    set ::argv0 ""
    source [file join $root iref loopcheck.tcl]
} message]} {
    puts "loopcheck.test: cannot load the loop check: $message"
    exit 1
}

set scratch [file join /tmp iref-loopcheck-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

test points-count "the row's points: five corners, two supplies, three temperatures" -body {
    set points [iref::loopcheck::points]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {30 {tt -40 1.62} {sf 125 1.98}}

test least-orders "the least phase margin and where, the least first or last" -body {
    list [iref::loopcheck::least {{tt 27 1.8} {50 1e6} {ss -40 1.62} {47 2e6}}] \
        [iref::loopcheck::least {{ss -40 1.62} {47 2e6} {tt 27 1.8} {50 1e6}}]
} -result {{47 ss -40 1.62} {47 ss -40 1.62}}

test judge-just-past "a margin just under 45 degrees fails, one just over passes" -body {
    list [iref::loopcheck::judge {{ss -40 1.62} {44.99 1e6}}] [iref::loopcheck::judge {{ss -40 1.62} {45.01 1e6}}]
} -output {*} -match glob -result {1 0}

test measure-nothing "a run that prints no phase margin fails by name" -body {
    set netlist [file join $scratch block.spice]
    set f [open $netlist w]
    puts $f ".subckt iref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 IOUT8\n.ends iref"
    close $f
    iref::loopcheck::measure "loop bench\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho no figures\n.endc\n.end\n" $netlist [file join $scratch runs] {tt 27 1.8}
} -returnCodes error -result {loopcheck: tt, 27 C, 1.8 V printed 0 pm_deg and 0 ugf_hz values, expected 1 each}

# The drawn reference at every point of the phase_margin row.
test loopcheck-drawn "the drawn reference keeps 45 degrees or more at every corner, supply and temperature" -body {
    set deck [file join $root build xschem benches loop.spice]
    set block [file join $root build xschem iref.spice]
    if {![file readable $deck] || ![file readable $block]} {
        exec tclsh [file join $root iref netlist.tcl] [file join $scratch xschem]
        set deck [file join $scratch xschem benches loop.spice]
        set block [file join $scratch xschem iref.spice]
    }
    exec tclsh [file join $root iref loopcheck.tcl] $deck $block [file join $scratch drawn]
} -match glob -result {*loopcheck: least phase margin * degrees at *}

file delete -force $scratch
cleanupTests
