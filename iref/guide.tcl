# The pictures of the reference's guide (doc/iref.md): make guide.

lappend auto_path [file dirname [file normalize [info script]]]
package require iref::kit
package require iref::card
package require iref::benchrun
package require iref::plot

namespace eval iref::guide {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ff ss fs sf}
    # the fast ramp where it starts slowest, and at the nominal point
    variable ramps {{tt 27 1.8} {sf -40 1.62}}
    # after the 100 ns ramp, whose charging current would hide the rest
    variable window_us {0.2 40}
}

proc iref::guide::slurp {path} {
    if {![file readable $path]} { error "guide: cannot read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The temp bench's curve of branch 1 from its "temp: branch 1 at T C carries
# I uA" lines, sorted by temperature: a list of {T I}. A run without them,
# or with a value that is no number, is an error.
proc iref::guide::temperature_curve {text} {
    set curve {}
    foreach {- t i} [regexp -all -inline -line {^temp: branch 1 at (\S+) C carries (\S+) uA$} $text] {
        if {![string is double -strict $t] || ![string is double -strict $i]} {
            error "guide: the temp bench printed '$t C, $i uA', not numbers"
        }
        lappend curve [list $t $i]
    }
    if {[llength $curve] < 2} { error "guide: the temp bench printed no curve" }
    return [lsort -real -index 0 -unique $curve]
}

# The start_fast bench's waveform file, time in us and branch 1 in uA inside
# window_us: a list of {t i}. A missing file, another header or a garbled
# line is an error.
proc iref::guide::ramp_wave {path} {
    variable window_us
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0 0] ne "time" || [llength [lindex $lines 0]] != 3} {
        error "guide: $path does not start with the bench's header time i(vout1) v(supply)"
    }
    set wave {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "guide: line $number of $path is garbled"
        }
        set t [expr {1e6 * [lindex $line 0]}]
        if {$t < [lindex $window_us 0]} continue
        if {$t > [lindex $window_us 1]} break
        lappend wave [list $t [expr {1e6 * [lindex $line 1]}]]
    }
    return $wave
}

# A TSV of {label x y} rows with a header.
proc iref::guide::write_tsv {path header rows} {
    set f [open $path w]
    puts $f [join $header \t]
    foreach row $rows { puts $f [join $row \t] }
    close $f
}

proc iref::guide::deck {bench} {
    variable here
    return [slurp [file join [file dirname $here] build xschem benches $bench.spice]]
}

proc iref::guide::main {argv} {
    variable here
    variable corners
    variable ramps
    lassign $argv pictures work
    set root [file dirname $here]
    if {$pictures eq ""} { set pictures [file join $root doc pictures] }
    if {$work eq ""} { set work [file join $root build guide] }
    set netlist [file join $root build xschem iref.spice]
    file delete -force $work
    file mkdir $work
    set card [file join $work models_resistors_card.spice]
    iref::card::write [file join [iref::kit::root] continuous models_resistors.spice] $card

    # the schematic
    source [file join $here netlist.tcl]
    puts "wrote [iref::netlist::picture [file join $here iref.sch] [file join $pictures iref_schematic.svg]]"

    # branch 1 against temperature: every corner in the card view, tt in the kit view
    set rows {}
    foreach {view corner} [concat [join [lmap c $corners { list card $c }]] {kit tt}] {
        set options [expr {$view eq "card" ? [list resistors $card] : {}}]
        set text [iref::benchrun::run [deck temp] $netlist $corner 27 1.8 $work temp_${view}_$corner {*}$options]
        foreach point [temperature_curve $text] {
            lappend rows [list "$corner, $view view" {*}$point]
        }
    }
    write_tsv [file join $work temperature.tsv] {run temp_c branch_ua} $rows
    iref::plot::main [list [file join $work temperature.tsv] [file join $pictures iref_temperature.svg] \
        -x temp_c -y branch_ua -group run -title "Branch 1 against temperature, 1.8 V" \
        -xlabel "temperature, C" -ylabel "branch 1, uA"]

    # start-up on the fast ramp
    set rows {}
    foreach point $ramps {
        lassign $point corner t vdd
        set dir [file join $work ramp_${corner}_${t}_$vdd]
        iref::benchrun::run [deck start_fast] $netlist $corner $t $vdd $dir start_fast
        foreach sample [ramp_wave [file join $dir start_fast.txt]] {
            lappend rows [list "$corner, $t C, $vdd V" {*}$sample]
        }
    }
    write_tsv [file join $work ramp.tsv] {run time_us branch_ua} $rows
    iref::plot::main [list [file join $work ramp.tsv] [file join $pictures iref_startup_wave.svg] \
        -x time_us -y branch_ua -group run -title "Branch 1 after the fast supply ramp, kit view" \
        -xlabel "time, us" -ylabel "branch 1, uA"]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {iref::guide::main $::argv} code]} {
        puts stderr "guide: FAILED: $code"
        exit 1
    }
    exit $code
}
