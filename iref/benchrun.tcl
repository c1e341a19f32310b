# iref::benchrun: a bench deck of the reference run outside signoff, as signoff would.

package provide iref::benchrun 0.1
package require iref::kit

namespace eval iref::benchrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A check's bench deck, block netlist and run folder from its arguments
# DECK NETLIST WORK, each defaulting to what make netlist writes and to
# build/CHECK: {deck netlist work}. A missing deck is an error naming it.
proc iref::benchrun::inputs {argv bench check} {
    variable root
    lassign $argv deck netlist work
    if {$deck eq ""} { set deck [file join $root build xschem benches $bench.spice] }
    if {$netlist eq ""} { set netlist [file join $root build xschem iref.spice] }
    if {$work eq ""} { set work [file join $root build $check] }
    if {![file readable $deck]} { error "$check: cannot read the $bench bench $deck (make netlist)" }
    return [list $deck $netlist $work]
}

# The deck with its own models and copies of the block and of kit cells
# dropped, and a corner's models, the
# temperature, the supply and the block's netlist put in after its title,
# as signoff assembles a run. options: resistors FILE (the card view's
# models in place of the kit's), mismatch 0|1, seed N.
proc iref::benchrun::assemble {deck netlist corner temp_c vdd_v args} {
    set options [dict merge {resistors "" mismatch 0 seed 1} $args]
    set lines [split $deck \n]
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index $title 0] eq "."} {
        error "benchrun: the deck has no title line"
    }
    set kept {}
    set inside ""
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$inside ne ""} {
            if {$word eq ".ends"} { set inside "" }
            continue
        }
        # the block's own copy and kit cells give way, like signoff's; others stay
        set name [lindex [split [string trim $line]] 1]
        if {$word eq ".subckt" && ($name eq "iref" || [string match sky130_* $name])} {
            set inside $name
            continue
        }
        if {$word in {.lib .include .inc .temp}} continue
        lappend kept $line
    }
    if {$inside ne ""} { error "benchrun: the deck's subcircuit $inside has no .ends" }
    if {![file readable $netlist]} { error "benchrun: cannot read the block's netlist $netlist" }
    set header [list $title {*}[iref::kit::model_lines $corner resistors [dict get $options resistors] \
        mismatch [dict get $options mismatch]] ".option seed=[dict get $options seed]" ".temp $temp_c" ".param vdd=$vdd_v" \
        ".include [file normalize $netlist]"]
    return "[join [concat $header $kept] \n]\n"
}

# The values a run printed under a name, as "name = number" lines, in order.
# A line of that name whose value is not a plain finite number is an error.
proc iref::benchrun::figures {text name} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*$" $line -> value]} continue
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "benchrun: $name printed '$value', not a number"
        }
        lappend values $value
    }
    return $values
}

# Runs a bench deck on a netlist at one point with signoff's .spiceinit;
# returns ngspice's output. Without its HSPICE compatibility a ramp of a
# mismatch sample took another path than signoff's run of the same deck.
proc iref::benchrun::run {deck netlist corner temp_c vdd_v dir name args} {
    return [iref::kit::run [assemble $deck $netlist $corner $temp_c $vdd_v {*}$args] $dir $name $iref::kit::signoff_init]
}

# Runs jobs on workers in parallel. Each worker is SCRIPT started with
# -worker, its index, the extra arguments and its share of the jobs, and
# prints a line {job ok result} or {job error message} for each job. The
# pipes are read as lines arrive, so that no worker waits on a full pipe.
# Returns {job result ...} in the jobs' order; a job that failed or did
# not come back, or a worker that failed, is an error naming it.
proc iref::benchrun::fan_out {script jobs workers args} {
    variable fan
    set shares [lrepeat $workers {}]
    set i 0
    foreach job $jobs {
        lset shares [expr {$i % $workers}] end+1 $job
        incr i
    }
    array unset fan
    set fan(open) 0
    set fan(failures) {}
    set w 0
    foreach share $shares {
        if {[llength $share]} {
            set pipe [open [list | [info nameofexecutable] $script -worker $w {*}$args $share] r]
            fconfigure $pipe -blocking 0 -buffering line
            fileevent $pipe readable [list iref::benchrun::fan_read $pipe]
            incr fan(open)
        }
        incr w
    }
    while {$fan(open) > 0} { vwait iref::benchrun::fan(open) }

    if {[llength $fan(failures)]} { error [join $fan(failures) \n] }
    set results {}
    foreach job $jobs {
        if {![info exists fan(result,$job)]} { error "benchrun: job [join $job {, }] did not come back" }
        lappend results $job $fan(result,$job)
    }
    return $results
}

proc iref::benchrun::fan_read {pipe} {
    variable fan
    while {[gets $pipe line] >= 0} {
        if {[catch {lassign $line job status result}] || $status ni {ok error}} {
            lappend fan(failures) "benchrun: a worker printed '[string range $line 0 80]'"
            continue
        }
        if {$status eq "error"} {
            lappend fan(failures) "[join $job {, }]: $result"
        } else {
            set fan(result,$job) $result
        }
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} { lappend fan(failures) "benchrun: a worker failed: $message" }
        incr fan(open) -1
    }
}

# A worker's loop over its share: runs the command with each job appended
# and prints the job's line for fan_out.
proc iref::benchrun::worker {share command} {
    foreach job $share {
        if {[catch {{*}$command $job} result]} {
            puts [list $job error $result]
        } else {
            puts [list $job ok $result]
        }
        flush stdout
    }
}
