# Tests of the start-up study (iref/startup_study.tcl), the card view's start-up check (iref/cardstart.tcl) and a core without Msu.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    lappend auto_path [file join $root iref]
    package require iref::benchrun
    set ::argv0 ""
    source [file join $root iref startup_study.tcl]
    source [file join $root iref cardstart.tcl]
    source [file join $root iref netlist.tcl]
} message]} {
    puts "startup.test: cannot load the study or the checks: $message"
    exit 1
}

set scratch [file join /tmp iref-startup-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc within {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected within $tolerance"
    }
    return ok
}

# The block and the benches, netlisted as make netlist does. A schematic that
# cannot be netlisted leaves the suite without a summary, which fails it.
if {[catch {
    set netlist [iref::netlist::schematic [file join $root iref iref.sch] [file join $scratch xschem iref.spice] subckt]
    foreach bench {op start_fast start_slow} {
        iref::netlist::schematic [file join $root iref benches $bench.sch] [file join $scratch xschem benches $bench.spice] deck
    }
} message]} {
    puts "startup.test: cannot netlist the reference: $message"
    file delete -force $scratch
    exit 1
}

proc deck_text {bench} {
    global scratch
    return [slurp [file join $scratch xschem benches $bench.spice]]
}

# --- the study's sweep file --------------------------------------------------

# A sweep file of the deck's shape: rows of {force branch a b qe2 pb supply
# msu mpb drive probed}, from the top current down as the deck sweeps, with
# row k carrying k * 0.2 uA of branch current; ROW_EDIT changes one row.
proc sweep_file {name {row_edit {}}} {
    global scratch
    set lines [list [join {i-sweep i(vout1) v(a) v(b) v(qe2) v(pb) v(supply) i(esud) i(vforce) i(ex) probed_a} "  "]]
    for {set k $iref::study::sweep_steps} {$k >= 0} {incr k -1} {
        set branch [expr {$k * 0.2e-6}]
        set force [expr {$branch * 0.4}]
        # the drive falls through zero at 10 uA, the probe's 1 mV moves it 1 nA
        set drive [expr {(10e-6 - $branch) * 1e-4}]
        set row [list $force $branch 0.4 0.38 0.33 1.0 1.8 [expr {-(3e-6 - 0.2 * $branch)}] $force $drive [expr {$drive + 1e-9}]]
        if {[dict exists $row_edit $k]} { set row [dict get $row_edit $k] }
        lappend lines [join $row "  "]
    }
    set path [file join $scratch $name.txt]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# Row 25 carries 5 uA: a drive of 5e-10 A and 1e-9 A per mV of probe read
# 0.5 mV up; A 20 mV above B; R1 at 50 mV; Msu at 2 uA against Mpb's 2 uA.
test sweep-arithmetic {a row's drive in mV, A less B, R1 and the currents, against a hand calculation} -body {
    set rows [iref::study::read_sweep [sweep_file good]]
    set row [lindex $rows 24]
    list [format %.3f [dict get $row branch_ua]] [within [dict get $row up_mv] 0.5 1e-9] [within [dict get $row ab_mv] 20.0 1e-9] \
        [within [dict get $row r1_mv] 50.0 1e-9] [within [dict get $row msu_ua] 2.0 1e-9] [within [dict get $row mpb_ua] 2.0 1e-9]
} -result {5.000 ok ok ok ok ok}

test sweep-order {rows come back from low to high current, without the zero row and above 15 uA} -body {
    set rows [iref::study::read_sweep [sweep_file good]]
    list [llength $rows] [format %.3f [dict get [lindex $rows 0] branch_ua]] [format %.3f [dict get [lindex $rows end] branch_ua]]
} -result {75 0.200 15.000}

test sweep-garbled {a garbled value is an error naming its line} -body {
    iref::study::read_sweep [sweep_file garbled {40 {3.2e-06 8e-06 0.4 0.38 0.33 1.0 1.8 5e-06 3.2e-06 2.0e-10 1.2e-0x}}]
} -returnCodes error -match glob -result {study: line 45 of */garbled.txt holds '1.2e-0x', not a number}

test sweep-short-line {a line with a value missing is an error} -body {
    iref::study::read_sweep [sweep_file short {40 {3.2e-06 8e-06 0.4 0.38 0.33 1.0 1.8 5e-06 3.2e-06 2.0e-10}}]
} -returnCodes error -match glob -result {study: line 45 of */short.txt holds 10 values, expected 11}

test sweep-missing {a missing sweep file is an error} -body {
    iref::study::read_sweep [file join $scratch none.txt]
} -returnCodes error -match glob -result {study: cannot read the sweep file */none.txt}

test sweep-rows {a sweep with a row too few is an error} -body {
    set path [sweep_file cut]
    set lines [split [string trim [slurp $path]] \n]
    set f [open $path w]
    puts $f [join [lrange $lines 0 end-1] \n]
    close $f
    iref::study::read_sweep $path
} -returnCodes error -match glob -result {study: */cut.txt holds 83 rows, expected 84}

test sweep-header {a file with another header is an error} -body {
    set path [sweep_file header]
    set text [slurp $path]
    set f [open $path w]
    puts -nonewline $f [string map {i-sweep v-sweep} $text]
    close $f
    iref::study::read_sweep $path
} -returnCodes error -match glob -result {study: */header.txt does not start with the deck's header of 11 columns}

test sweep-rails {B above VDD, a false solution of the resistor strings, is an error} -body {
    iref::study::read_sweep [sweep_file rails {40 {3.2e-06 8e-06 0.4 3.35 0.33 1.0 1.8 5e-06 3.2e-06 2.0e-10 1.2e-09}}]
} -returnCodes error -match glob -result {study: line 45 of */rails.txt puts B at 3.35 V, beyond the rails, no solution of the circuit}

test sweep-probe-sense {a probe that moves the OTA's output down is an error} -body {
    iref::study::read_sweep [sweep_file probe {40 {3.2e-06 8e-06 0.4 0.38 0.33 1.0 1.8 5e-06 3.2e-06 2.0e-10 1.0e-10}}]
} -returnCodes error -match glob -result {study: line 45 of */probe.txt: the probe moves the OTA's output by * A, not up}

# --- the study's figures -------------------------------------------------------

# Rows of branch current, drive, R1 and Msu's and Mpb's currents.
proc rows {table} {
    lmap entry $table {
        lassign $entry branch up r1 msu mpb
        dict create branch_ua $branch up_mv $up r1_mv $r1 msu_ua $msu mpb_ua $mpb
    }
}

# Msu carries 2.8 uA against Mpb's 2.2 uA at 2 uA of branch current and
# 2.2 against 2.8 at 3 uA, so it releases halfway, at 2.5 uA. R1 reaches
# 20 mV at 4 uA, and the drive falls from 2 to -2 mV between 5 and 6 uA,
# through zero at 5.5 uA.
set plain {
    {1 3 0 6 1} {2 4 0 2.8 2.2} {3 6 1 2.2 2.8} {4 8 20 0 3.2} {5 2 50 0 4} {6 -2 70 0 4.8}
}

test analyse-plain {the correct state, the release, the PNPs' turn-on and the least drive above the release} -body {
    set figures [iref::study::analyse [rows $plain]]
    list [within [dict get $figures op_ua] 5.5 1e-9] [within [dict get $figures release_ua] 2.5 1e-9] \
        [dict get $figures pnp_ua] [dict get $figures least_mv] [dict get $figures down_ua]
} -result {ok ok 4 6 {}}

test analyse-down {a drive down at 3 uA, above the release, is found and fails the run} -body {
    set figures [iref::study::analyse [rows [lreplace $plain 2 2 {3 -1 1 2.2 2.8}]]]
    list [dict get $figures down_ua] [dict get $figures least_mv] \
        [llength [iref::study::judge [list {kit {tt 27 1.62} nominal} $figures]]]
} -result {3 -1 1}

test analyse-down-below-release {a drive down at 1 uA, where Msu holds the core, passes} -body {
    set figures [iref::study::analyse [rows [lreplace $plain 0 0 {1 -3 0 6 1}]]]
    list [dict get $figures down_ua] [iref::study::judge [list {kit {tt 27 1.62} nominal} $figures]]
} -result {1 {}}

test analyse-late-release {a start-up still on at the correct state fails} -body {
    set table [lmap entry $plain { lreplace $entry 3 3 [expr {[lindex $entry 4] + 1}] }]
    set figures [iref::study::analyse [rows $table]]
    iref::study::judge [list {card {ss 125 1.98} 1705} $figures]
} -result {{ss, 125, 1.98, card view, seed 1705: the start-up releases at 6.00 uA, not below the correct state at 5.50 uA}}

test analyse-no-correct-state {a drive that never falls through zero is an error} -body {
    iref::study::analyse [rows [lrange $plain 0 4]]
} -returnCodes error -result {study: the drive never falls through zero, no correct state up to 5.000 uA}

test least-points-orders {the runs of least drive, the least given first or last, samples left out} -body {
    set a {op_ua 10 release_ua 2 pnp_ua 8 least_mv 9.5 down_ua {}}
    set b {op_ua 10 release_ua 2 pnp_ua 8 least_mv 9.2 down_ua {}}
    set c {op_ua 10 release_ua 2 pnp_ua 8 least_mv 1.0 down_ua {}}
    set runs [list {kit {tt 27 1.62} nominal} $a {card {ss -40 1.62} nominal} $b {kit {fs 27 1.62} 1701} $c]
    set reversed [list {kit {fs 27 1.62} 1701} $c {card {ss -40 1.62} nominal} $b {kit {tt 27 1.62} nominal} $a]
    list [iref::study::least_points $runs 1] [iref::study::least_points $reversed 1] [iref::study::least_points $runs 2]
} -result {{{card {ss -40 1.62}}} {{card {ss -40 1.62}}} {{card {ss -40 1.62}} {kit {tt 27 1.62}}}}

# --- the study's deck against second simulations --------------------------------

# The study at tt, 27 C, 1.62 V, kit view, run once for the tests below.
set study_dir [file join $scratch study]
set study_figures ""
set study_rows ""
if {[catch {
    lassign [iref::study::run [slurp $netlist] "" $study_dir {kit {tt 27 1.62} nominal}] study_figures study_rows
} message]} {
    puts "startup.test: the study's run at tt, 27 C, 1.62 V failed: $message"
}

proc op_output {block} {
    global scratch
    return [iref::benchrun::run [deck_text op] $block tt 27 1.62 [file join $scratch op] op[clock clicks]]
}

test study-correct-state {the study's correct state is the op bench's branch current within 0.3 %} -body {
    set iout [lindex [iref::benchrun::figures [op_output $netlist] iout_ua] 0]
    within [dict get $study_figures op_ua] $iout [expr {0.003 * $iout}]
} -result ok

# With Mdrv's gate at VSS the OTA cannot move the core: Msu alone feeds
# Mpb, and the core settles where Msu's current equals Mpb's, which is the
# study's release. The fast ramp's end current is that state.
test study-release {the study's release is where Msu alone holds the core after a fast ramp with Mdrv off, within 2 %} -body {
    set block [string map {"XMDRV PB X VSS VSS " "XMDRV PB VSS VSS VSS "} [slurp $netlist]]
    set path [file join $scratch mdrv_off.spice]
    set f [open $path w]
    puts $f $block
    close $f
    set out [iref::benchrun::run [deck_text start_fast] $path tt 27 1.62 [file join $scratch mdrv_off] fast]
    set held [lindex [iref::benchrun::figures $out end_ua] 0]
    within [dict get $study_figures release_ua] $held [expr {0.02 * $held}]
} -result ok

# In the R2-only range the current runs through R2a into A and through R2b
# into B, so A - B = V(A) (1 - 19 / 20) = V(A) / 20, and the OTA, whose own
# offset is small at tt, drives the current up by about that.
test study-sense {at 5 uA A sits V(A) / 20 above B, and the drive is up by that within 2 mV} -body {
    set row ""
    foreach candidate $study_rows {
        if {[dict get $candidate branch_ua] >= 5.0} { set row $candidate; break }
    }
    list [within [dict get $row ab_mv] [expr {[dict get $row a_mv] / 20.0}] [expr {0.02 * [dict get $row ab_mv]}]] \
        [within [dict get $row up_mv] [dict get $row ab_mv] 2.0]
} -result {ok ok}

# --- the drawn reference ----------------------------------------------------------

# The whole study: every point in both views, samples where the drive is least.
test study-drawn {the drawn reference: no run drives the core down between the release and the correct state} -body {
    set code [catch {exec [info nameofexecutable] [file join $root iref startup_study.tcl] $netlist [file join $scratch whole] 2>@1} output]
    puts $output
    list $code [lindex [split [string trim $output] \n] end]
} -match glob -result {0 {study: passed, * runs}}

# A deliberate test bug, tests/cases/startup_no_msu.patch, applied to a copy
# of the netlist: without Msu a core from all nodes at 0 V has nothing to
# start it, and the fast ramp's settled row must fail.
test no-startup-device-fast {without Msu the fast ramp ends under 7 uA at tt, 27 C, 1.8 V} -body {
    set copy [file join $scratch no_msu.spice]
    file copy -force $netlist $copy
    exec patch -s $copy [file join $root tests cases startup_no_msu.patch]
    if {[regexp -line {^XMSU } [slurp $copy]]} { error "the patch left Msu in the copy" }
    set out [iref::benchrun::run [deck_text start_fast] $copy tt 27 1.8 [file join $scratch no_msu] fast]
    set end [iref::benchrun::figures $out end_ua]
    expr {[llength $end] == 1 && [lindex $end 0] < 7.0}
} -result 1

# --- the card view's start-up check ------------------------------------------------

test cardstart-worst-orders {the least settled current and the greatest t95, each first or last} -body {
    set a {start_fast {ss 125 1.62} 0.2 8.5}
    set b {start_slow {ss 125 1.98} 3.0 7.5}
    list [iref::cardstart::worst [list $a $b]] [iref::cardstart::worst [list $b $a]]
} -result {{{7.5 start_slow {ss 125 1.98}} {3.0 start_slow {ss 125 1.98}}} {{7.5 start_slow {ss 125 1.98}} {3.0 start_slow {ss 125 1.98}}}}

test cardstart-limits {6.99 uA and 20.01 us fail, 7 uA and 20 us pass} -body {
    list [llength [iref::cardstart::judge {{start_fast {ss 125 1.62} 20.0 7.0}}]] \
        [iref::cardstart::judge {{start_fast {ss 125 1.62} 20.01 6.99}}]
} -result {0 {{start_fast at ss, 125, 1.62 settles at 6.99 uA, under 7.0 uA} {start_fast at ss, 125, 1.62 takes 20.01 us to 95 %, over 20.0 us}}}

test cardstart-drawn {the drawn reference in the card view settles over 7 uA within 20 us at ss, 125 C} -body {
    set code [catch {exec [info nameofexecutable] [file join $root iref cardstart.tcl] \
        [file join $scratch xschem benches start_fast.spice] $netlist [file join $scratch cardstart] 2>@1} output]
    puts $output
    set code
} -result 0

file delete -force $scratch
cleanupTests
