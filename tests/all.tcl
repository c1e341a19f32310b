# The project's test command (make test): every tcltest suite in tests/, each
# in a process of its own (tclsh, or Magic for a suite whose first line is
# "# needs: magic"), then the generation of all that sign-off judges, then
# the sign-off runs. A failing case listed in signoff/pending as
# tests:FILE:CASE is a listed miss and does not fail the run; a listed case
# that passes does, so that its row is removed. Ends with "N passed, N failed".
#   tclsh tests/all.tcl            everything
#   tclsh tests/all.tcl -suites    the suites only

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magic_rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Rows tests:FILE:CASE of the open list, as glob patterns with their reasons.
proc listed_misses {root} {
    set path [file join $root signoff pending]
    if {![file readable $path]} { error "tests: cannot read $path" }
    set rows {}
    set f [open $path]
    foreach line [split [read $f] \n] {
        if {[regexp {^(tests:\S+)\s*(.*)$} $line -> key reason]} { dict set rows $key $reason }
    }
    close $f
    return $rows
}

# Runs one suite and returns {passed N failed_names {..} summary ok|broken}.
# Anything short of a tcltest summary line is a broken suite, never a pass;
# a skipped case counts as failed, since a check that cannot run fails.
proc run_suite {file magic_rc} {
    set first [gets [set f [open $file]]]
    close $f
    if {[string match "*needs: magic*" $first]} {
        # Magic sources only a .tcl file named on its command line, so the
        # suite is sourced from standard input
        set status [catch {exec magic -dnull -noconsole -rcfile $magic_rc << "source $file\n" 2>@1} output]
    } else {
        set status [catch {exec tclsh $file 2>@1} output]
    }
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED} $line -> name]} { lappend failed $name }
        if {[regexp {^==== (\S+) SKIPPED} $line -> name]} { lappend failed $name }
    }
    set name [file tail $file]
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped nfailed]} {
        puts $output
        return [list passed 0 failed [list "(no tcltest summary)"] broken 1]
    }
    if {$nfailed + $skipped != [llength $failed]} {
        # cases failed or skipped without a name in the output: count them anyway
        for {set i [llength $failed]} {$i < $nfailed + $skipped} {incr i} { lappend failed "(unnamed $i)" }
    }
    if {[llength $failed]} { puts $output }
    return [list passed $passed failed $failed broken 0]
}

proc run_step {label command} {
    puts "---- $label: $command"
    set status [catch {exec {*}$command >@stdout 2>@stderr} message]
    if {$status} { puts "---- $label failed: $message" }
    return [expr {!$status}]
}

set misses [listed_misses $root]
set seen_miss {}
set passed 0
set failed 0
set failures {}
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    set name [file tail $file]
    set result [run_suite $file $magic_rc]
    incr passed [dict get $result passed]
    set own_failed 0
    foreach case [dict get $result failed] {
        set key tests:$name:$case
        set listed ""
        dict for {pattern reason} $misses {
            if {[string match $pattern $key]} { set listed $pattern }
        }
        if {$listed ne "" && ![dict get $result broken]} {
            puts "listed miss: $key ([dict get $misses $listed])"
            dict set seen_miss $listed 1
        } else {
            incr failed
            incr own_failed
            lappend failures $key
        }
    }
    puts [format "%-24s %4d passed, %d failed" $name [dict get $result passed] $own_failed]
}
# A listed miss whose case now passes makes the run fail: its row must go.
dict for {pattern reason} $misses {
    if {![dict exists $seen_miss $pattern]} {
        puts "stale listed miss: $pattern passes or does not exist; remove its row from signoff/pending"
        incr failed
        lappend failures $pattern
    }
}

if {[lindex $argv 0] ne "-suites"} {
    # generation of everything sign-off judges: build/ is never committed
    if {[run_step generate {make generate}]} { incr passed } else { incr failed; lappend failures generate }
    foreach config [lsort [glob -directory [file join $root signoff] *.toml]] {
        if {[string match *.limits.toml $config] || [string match *.cells.toml $config]} continue
        set config [file join signoff [file tail $config]]
        puts "---- signoff run $config"
        set status [catch {exec signoff run $config 2>@1} output]
        puts $output
        set last [lindex [split [string trim $output] \n] end]
        if {[regexp {^SIGNOFF (PASS|OPEN)\y} $last]} {
            incr passed
        } else {
            incr failed
            lappend failures "signoff:$config"
        }
    }
}

if {[llength $failures]} { puts "failing: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
