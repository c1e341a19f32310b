# Tests of the bench runner and the card view's drift check (iref::benchrun, iref/cardview.tcl).

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    lappend auto_path [file join $root iref]
    package require iref::benchrun
    set ::argv0 ""
    source [file join $root iref cardview.tcl]
} message]} {
    puts "cardview.test: cannot load the bench runner or the card view's check: $message"
    exit 1
}

set scratch [file join /tmp iref-cardview-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
set netlist [file join $scratch block.spice]
set f [open $netlist w]
puts $f ".subckt iref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 IOUT8\n.ends iref"
close $f

set deck "op bench\n.lib /nokit/models.lib tt\n.include iref.spice\n.temp 85\nxiref VDD 0 O1 O2 O3 O4 O5 O6 O7 O8 iref\n.subckt iref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 IOUT8\nx1 VDD VSS inner\n.ends iref\nvdd VDD 0 {vdd}\n.end"

# --- assembling a run ------------------------------------------------------------

test assemble-drops "the deck's own models, cells and temperature give way to the corner's, after the title" -body {
    set text [iref::benchrun::assemble $deck $netlist tt -40 1.62]
    set lines [split $text \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {nokit|^\.include iref\.spice|^x1 |^\.temp 85}]] \
        [expr {[lsearch $lines ".temp -40"] > 0}] [expr {[lsearch $lines ".param vdd=1.62"] > 0}] \
        [expr {[lsearch $lines ".include $netlist"] > 0}] [expr {[lsearch $lines "vdd VDD 0 {vdd}"] > 0}]
} -result {{op bench} 0 1 1 1 1}

test assemble-card "the card view puts the given resistor models in place of the kit's" -body {
    close [open [file join $scratch card.spice] w]
    set text [iref::benchrun::assemble $deck $netlist tt 27 1.8 resistors [file join $scratch card.spice]]
    list [regexp {card\.spice} $text] [regexp {continuous/models_resistors\.spice} $text]
} -result {1 0}

test assemble-no-title "a deck whose first line is a statement has no title and is refused" -body {
    iref::benchrun::assemble ".temp 27\nxiref VDD 0 iref" $netlist tt 27 1.8
} -returnCodes error -result {benchrun: the deck has no title line}

test assemble-open-subckt "a subcircuit without .ends is refused by name" -body {
    iref::benchrun::assemble "bench\n.subckt iref VDD VSS\nx1 a b c" $netlist tt 27 1.8
} -returnCodes error -result {benchrun: the deck's subcircuit iref has no .ends}

test assemble-no-netlist "a missing block netlist is refused by name" -body {
    iref::benchrun::assemble $deck [file join $scratch none.spice] tt 27 1.8
} -returnCodes error -match glob -result {benchrun: cannot read the block's netlist */none.spice}

test assemble-nokit "a corner the kit lines do not know is refused" -body {
    iref::benchrun::assemble $deck $netlist nokit 27 1.8
} -returnCodes error -match glob -result {corner: expected one of tt, ff, ss, fs, sf, got 'nokit'}

# --- reading figures -------------------------------------------------------------

test figures-read "every value printed under a name, in order, others ignored" -body {
    iref::benchrun::figures "drift_pct = 1.5\nnoise = 3\ndrift_pct = 2.25e-1\n" drift_pct
} -result {1.5 2.25e-1}

test figures-garbled "a value that is no number is an error" -body {
    iref::benchrun::figures "drift_pct = 1.5\ndrift_pct = nan\n" drift_pct
} -returnCodes error -result {benchrun: drift_pct printed 'nan', not a number}

test figures-none "a run that printed no such line gives none" -body {
    iref::benchrun::figures "Note: no figure, the core sits in a wrong state\n" drift_pct
} -result {}

# --- the worst drift -------------------------------------------------------------

test worst-orders "the worst drift and where it is, the greatest first or last" -body {
    list [iref::cardview::worst {{tt 1.8 {1 2}} {ff 1.62 {3.5 1}}}] [iref::cardview::worst {{ff 1.62 {3.5 1}} {tt 1.8 {1 2}}}]
} -result {{3.5 ff 1.62} {3.5 ff 1.62}}

# The drawn reference's temp bench at every corner and supply, card view.
test cardview-drawn "the drawn reference's drift in the card view is under 4 % at every corner and supply" -body {
    set deck_path [file join $root build xschem benches temp.spice]
    set block [file join $root build xschem iref.spice]
    if {![file readable $deck_path] || ![file readable $block]} {
        exec tclsh [file join $root iref netlist.tcl] [file join $scratch xschem]
        set deck_path [file join $scratch xschem benches temp.spice]
        set block [file join $scratch xschem iref.spice]
    }
    iref::cardview::main [list $deck_path $block [file join $scratch drawn]]
} -output {*} -match glob -result 0

test worst-just-past "the check fails a drift just past 4 % and passes one just under it" -body {
    rename iref::cardview::measure_all saved_measure_all
    set result {}
    foreach value {4.001 3.999} {
        proc iref::cardview::measure_all {args} [list return [list [list tt 1.8 [list 1 $value 2 2 2 2 2 2]]]]
        set f [open [file join $scratch temp.spice] w]
        puts $f "temp bench"
        close $f
        lappend result [iref::cardview::main [list [file join $scratch temp.spice] $netlist [file join $scratch work]]]
    }
    rename iref::cardview::measure_all {}
    rename saved_measure_all iref::cardview::measure_all
    set result
} -output {*} -match glob -result {1 0}

file delete -force $scratch
cleanupTests
