# The start-up study: the OTA's drive against a forced core current, and the start-up's release.

lappend auto_path [file dirname [file normalize [info script]]]
package require iref::kit
package require iref::card
package require iref::benchrun

namespace eval iref::study {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ff ss fs sf}
    variable supplies_v {1.62 1.98}
    variable temps_c {-40 27 125}
    variable views {kit card}
    variable top_ua 15.0
    variable step_ua 0.25
    variable sweep_step_ua 0.2
    variable sweep_steps 83
    variable probe_mv 1.0
    variable r1_pnp_mv 20.0
    variable sample_points 3
    variable samples 30
    variable first_seed 1701
    variable workers 2
    variable script [file normalize [info script]]
    variable columns {force_a branch_a a_v b_v qe2_v pb_v supply_v msu_a mpb_a drive_a probed_a}
}

# The sizes of iref/sizes.tcl that the study reads.
proc iref::study::sizes {} {
    variable here
    set sizes_interp [interp create -safe]
    try {
        interp invokehidden $sizes_interp source [file join $here sizes.tcl]
        return [$sizes_interp eval {set ::iref::sizes}]
    } finally {
        interp delete $sizes_interp
    }
}

# The block's copy for the study: ports for the forced and probed nets,
# Mdrv's drain on DD (off PB), Msu's drain on SUD (held at PB outside, so
# that its current is measured and does not feed Mpb), and the OTA's inputs
# on AIN and BIN (probe sources outside). Each changed line must be found once.
proc iref::study::block_copy {netlist} {
    set edits {
        "XMDRV PB X VSS VSS " "XMDRV DD X VSS VSS "
        "XMSU PB SU VSS VSS " "XMSU SUD SU VSS VSS "
        "XMINA D1 A TS TS " "XMINA D1 AIN TS TS "
        "XMINB X B TS TS " "XMINB X BIN TS TS "
    }
    set header ".subckt iref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 IOUT8"
    set lines [split $netlist \n]
    set starts [lsearch -all -regexp $lines {^\.subckt\s+iref\s}]
    if {[llength $starts] != 1} {
        error "study: the netlist holds [llength $starts] subcircuits iref, expected 1"
    }
    set start [lindex $starts 0]
    if {[string trim [lindex $lines $start]] ne $header} {
        error "study: the block's ports are not '$header'"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$end < 0} { error "study: the subcircuit iref has no .ends" }
    set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]
    foreach {old new} $edits {
        set hits [lsearch -all -glob $body "$old*"]
        if {[llength $hits] != 1} {
            error "study: the block holds [llength $hits] lines '[string trim $old]', expected 1"
        }
        set i [lindex $hits 0]
        lset body $i "$new[string range [lindex $body $i] [string length $old] end]"
    }
    set ports [lrange [split $header] 2 end]
    return [join [list ".subckt iref_study $ports PB DD X SUD A AIN B BIN QE2" {*}$body .ends] \n]
}

# The study's deck at one point. The core's current is forced through Mpb
# in sweep_steps steps of sweep_step_ua of branch current, finer than
# step_ua and past top_ua, since mismatch and the mirrors' output conductance
# move the branch current a few percent from the forced one. It runs
# downward, since upward from zero current ngspice can step onto the false
# solution of the resistor strings far above VDD. The loop is broken at
# X: a copy of the forced current runs through Mdrv as a diode, and a source
# holds X at that diode's voltage, where the closed loop would hold it at
# that current, and takes the OTA's output current. The sweep runs once as
# it is and once with probe_mv between the OTA's inputs (half on each, A
# up), into sweep.txt.
proc iref::study::deck {netlist corner temp_c vdd_v options} {
    variable sweep_steps
    variable sweep_step_ua
    variable probe_mv
    set sizes [sizes]
    set ratio [expr {double([dict get $sizes main pb_units]) / [dict get $sizes main units]}]
    set sweep [format "dc iforce %.6e 0 %.6e" [expr {$sweep_steps * $sweep_step_ua * $ratio * 1e-6}] [expr {-$sweep_step_ua * $ratio * 1e-6}]]
    set models [iref::kit::model_lines $corner resistors [dict get $options resistors] \
        mismatch [dict get $options mismatch]]
    return [join [list "start-up study, $corner, $temp_c C, $vdd_v V" {*}$models \
        ".option seed=[dict get $options seed]" ".temp $temp_c" ".param vdd=$vdd_v" \
        [block_copy $netlist] \
        "vsupply supply 0 dc $vdd_v" \
        "xiref supply 0 o1 o2 o3 o4 o5 o6 o7 o8 pb dd x sud a ain b bin qe2 iref_study" \
        {*}[lmap k {1 2 3 4 5 6 7 8} { format "vout%d o%d 0 0.8" $k $k }] \
        "* the forced current and its copy through Mdrv, X held at Mdrv's gate" \
        "vforce pb pbf dc 0" "iforce pbf 0 dc 0" "fcopy 0 dd vforce 1" "ex x 0 dd 0 1" \
        "* Msu's drain at PB, the probe" \
        "esud sud 0 pb 0 1" "vprobe_a ain a dc 0" "vprobe_b bin b dc 0" \
        ".option rshunt=1e11" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        $sweep "set base = \$curplot" \
        "alter vprobe_a dc = [expr {$probe_mv * 0.5e-3}]" "alter vprobe_b dc = [expr {$probe_mv * -0.5e-3}]" \
        $sweep "set probed = \$curplot" \
        "setplot \$base" "let probed_a = {\$probed}.i(ex)" \
        "wrdata sweep.txt i(vout1) v(a) v(b) v(qe2) v(pb) v(supply) i(esud) i(vforce) i(ex) probed_a" \
        ".endc" ".end"] \n]
}

# The sweep file that the deck writes, up to top_ua of branch current and
# from low to high: a list of rows, each a dict of force_ua, branch_ua,
# up_mv (the OTA's drive referred to its input, positive where it drives the
# current up), a_mv, ab_mv, r1_mv, msu_ua and mpb_ua. A missing file, a header other
# than the deck's, a short or garbled line, a row count other than the
# sweep's, a net beyond the rails, a sweep that stops short of top_ua or a
# step in the current over step_ua is an error.
proc iref::study::read_sweep {path} {
    variable columns
    variable sweep_steps
    variable probe_mv
    variable top_ua
    variable step_ua
    if {![file readable $path]} { error "study: cannot read the sweep file $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set header [lindex $lines 0]
    if {[llength $header] != [llength $columns] || [lindex $header 0] ne "i-sweep"} {
        error "study: $path does not start with the deck's header of [llength $columns] columns"
    }
    set expected [expr {$sweep_steps + 1}]
    if {[llength $lines] - 1 != $expected} {
        error "study: $path holds [expr {[llength $lines] - 1}] rows, expected $expected"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $columns]} {
            error "study: line $number of $path holds [llength $line] values, expected [llength $columns]"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "study: line $number of $path holds '$value', not a number"
            }
        }
        lassign $line force branch a b qe2 pb supply msu mpb drive probed
        foreach net {a b qe2 pb} {
            set v [set $net]
            if {$v < -0.1 || $v > $supply + 0.1} {
                error "study: line $number of $path puts [string toupper $net] at $v V, beyond the rails, no solution of the circuit"
            }
        }

        # at zero current the OTA has no tail current: the zero state is the start-up's
        if {abs($branch) < 0.5e-6 * $step_ua || 1e6 * $branch > $top_ua} continue
        set gain [expr {($probed - $drive) / $probe_mv}]
        if {$gain <= 0} {
            error "study: line $number of $path: the probe moves the OTA's output by [expr {$probed - $drive}] A, not up"
        }
        lappend rows [dict create force_ua [expr {1e6 * $force}] branch_ua [expr {1e6 * $branch}] up_mv [expr {$drive / $gain}] \
            a_mv [expr {1e3 * $a}] ab_mv [expr {1e3 * ($a - $b)}] r1_mv [expr {1e3 * ($b - $qe2)}] \
            msu_ua [expr {-1e6 * $msu}] mpb_ua [expr {1e6 * $mpb}]]
    }
    set rows [lsort -command {apply {{a b} {expr {[dict get $a branch_ua] < [dict get $b branch_ua] ? -1 : 1}}}} $rows]
    if {![llength $rows] || [dict get [lindex $rows end] branch_ua] < $top_ua - $step_ua} {
        error "study: $path stops short of $top_ua uA"
    }
    set last 0.0
    foreach row $rows {
        if {[dict get $row branch_ua] - $last > $step_ua} {
            error "study: $path steps from [format %.3f $last] to [format %.3f [dict get $row branch_ua]] uA, over $step_ua uA"
        }
        set last [dict get $row branch_ua]
    }
    return $rows
}

# The current where value crosses zero between rows i - 1 and i, by
# linear interpolation in the branch current.
proc iref::study::crossing {rows i key} {
    set a [lindex $rows [expr {$i - 1}]]
    set b [lindex $rows $i]
    set va [dict get $a $key]
    set vb [dict get $b $key]
    set ia [dict get $a branch_ua]
    set ib [dict get $b branch_ua]
    return [expr {$ia + double($va) * ($ib - $ia) / ($va - $vb)}]
}

# One run's figures from its rows:
#   op_ua       the correct state, where the drive last falls through zero
#   release_ua  the start-up's release: above it Msu's current is less than
#               Mpb's, so that Msu alone can no longer hold the core there
#               and the OTA must drive it up
#   pnp_ua      where R1 first carries r1_pnp_mv, the PNPs' turn-on; below
#               it R2 alone carries the current and only the imbalance of
#               R2a and R2b and the mismatch set the drive
#   least_mv    the least drive from the release to the PNPs' turn-on (the
#               drive at the release where that range is empty)
#   down_ua     the highest current below the correct state where the drive
#               is zero or down ("" if none)
# A sweep whose drive never falls through zero has no correct state, an error.
proc iref::study::analyse {rows} {
    variable r1_pnp_mv
    set n [llength $rows]
    set op ""
    for {set i 1} {$i < $n} {incr i} {
        if {[dict get [lindex $rows [expr {$i - 1}]] up_mv] > 0 && [dict get [lindex $rows $i] up_mv] <= 0} {
            set op_index $i
            set op [crossing $rows $i up_mv]
        }
    }
    if {$op eq ""} {
        error "study: the drive never falls through zero, no correct state up to [format %.3f [dict get [lindex $rows end] branch_ua]] uA"
    }

    # release: the last row where Msu carries Mpb's current or more
    set release 0.0
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $rows $i]
        set excess [expr {[dict get $row msu_ua] - [dict get $row mpb_ua]}]
        if {$excess < 0} continue
        set release [dict get $row branch_ua]
        if {$i + 1 == $n} break
        set next [lindex $rows [expr {$i + 1}]]
        set next_excess [expr {[dict get $next msu_ua] - [dict get $next mpb_ua]}]
        if {$next_excess < 0} {
            set release [expr {$release + double($excess) * ([dict get $next branch_ua] - $release) / ($excess - $next_excess)}]
        }
    }

    # below the correct state: the PNPs' turn-on, a downward drive, the least drive
    set pnp ""
    set down ""
    for {set i 0} {$i < $op_index} {incr i} {
        set row [lindex $rows $i]
        if {$pnp eq "" && [dict get $row r1_mv] >= $r1_pnp_mv} { set pnp [dict get $row branch_ua] }
        if {[dict get $row up_mv] <= 0} { set down [dict get $row branch_ua] }
    }
    if {$pnp eq ""} { set pnp $op }
    set least ""
    for {set i 0} {$i < $op_index} {incr i} {
        set row [lindex $rows $i]
        set current [dict get $row branch_ua]
        if {$current < $release} continue
        if {$least eq "" || ($current < $pnp && [dict get $row up_mv] < $least)} { set least [dict get $row up_mv] }
        if {$current >= $pnp} break
    }
    return [dict create op_ua $op release_ua $release pnp_ua $pnp least_mv $least down_ua $down]
}

# The points, each {corner temp vdd}.
proc iref::study::points {} {
    variable corners
    variable supplies_v
    variable temps_c
    set points {}
    foreach corner $corners {
        foreach t $temps_c {
            foreach vdd $supplies_v { lappend points [list $corner $t $vdd] }
        }
    }
    return $points
}

# The n runs of least drive, nominal runs only, each {view point}: the
# least first, one run for each view and point.
proc iref::study::least_points {results n} {
    set runs {}
    foreach {job figures} $results {
        lassign $job view point seed
        if {$seed ne "nominal"} continue
        lappend runs [list [dict get $figures least_mv] $view $point]
    }
    set picked {}
    foreach run [lsort -real -index 0 $runs] {
        if {[llength $picked] == $n} break
        lappend picked [lrange $run 1 2]
    }
    return $picked
}

# One run: {view point seed} with seed "nominal" or a number (mismatch on),
# in its own folder under work. Returns {figures rows}.
proc iref::study::run {netlist card work job} {
    lassign $job view point seed
    lassign $point corner t vdd
    set options [list resistors [expr {$view eq "card" ? $card : ""}] \
        mismatch [expr {$seed ne "nominal"}] seed [expr {$seed eq "nominal" ? 1 : $seed}]]
    set dir [file join $work ${view}_${corner}_${t}_${vdd}_$seed]
    # without signoff's HSPICE compatibility: the sweep reads the same drive
    # within 0.1 % and runs twelve times faster (tt, 27 C, 1.62 V)
    iref::kit::run [deck $netlist $corner $t $vdd $options] $dir study
    set rows [read_sweep [file join $dir sweep.txt]]
    return [list [analyse $rows] $rows]
}

# Runs the jobs on the workers, one run folder each; returns {job figures
# ...} in the jobs' order and keeps each run's rows in the array curves.
proc iref::study::run_all {jobs netlist_path card work curves_name} {
    variable workers
    variable script
    upvar $curves_name curves
    set results {}
    foreach {job result} [iref::benchrun::fan_out $script $jobs $workers $netlist_path $card $work] {
        lassign $result figures rows
        set curves($job) $rows
        lappend results $job $figures
    }
    return $results
}

# The verdict of the runs: a list of failures, empty when the study passes.
# A run fails when its drive is zero or down between the release and the
# correct state, or when the start-up has not released at the correct state.
proc iref::study::judge {results} {
    set failures {}
    foreach {job figures} $results {
        lassign $job view point seed
        set where "[join $point {, }], $view view, [expr {$seed eq "nominal" ? "nominal" : "seed $seed"}]"
        set down [dict get $figures down_ua]
        if {$down ne "" && $down >= [dict get $figures release_ua]} {
            lappend failures "$where: the drive is down at [format %.2f $down] uA, above the release at [format %.2f [dict get $figures release_ua]] uA"
        }
        if {[dict get $figures release_ua] >= [dict get $figures op_ua]} {
            lappend failures "$where: the start-up releases at [format %.2f [dict get $figures release_ua]] uA, not below the correct state at [format %.2f [dict get $figures op_ua]] uA"
        }
    }
    return $failures
}

proc iref::study::number {value {digits 2}} {
    if {$value eq ""} { return "-" }
    return [format %.${digits}f $value]
}

# The table of every point and view: a row each, samples summed up.
proc iref::study::table {results} {
    set lines [list "| view | corner | T C | vdd V | runs | correct uA | release uA | PNPs on uA | least drive mV | down at uA |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set groups {}
    foreach {job figures} $results {
        lassign $job view point seed
        dict lappend groups [list $view $point [expr {$seed eq "nominal" ? "nominal" : "samples"}]] $figures
    }
    dict for {key list} $groups {
        lassign $key view point kind
        set op {}; set release {}; set pnp {}; set least {}; set down {}
        foreach figures $list {
            lappend op [dict get $figures op_ua]
            lappend release [dict get $figures release_ua]
            lappend pnp [dict get $figures pnp_ua]
            lappend least [dict get $figures least_mv]
            if {[dict get $figures down_ua] ne ""} { lappend down [dict get $figures down_ua] }
        }
        set span {{values} {
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            expr {$low == $high ? [format %.2f $low] : "[format %.2f $low] to [format %.2f $high]"}
        }}
        set runs [expr {$kind eq "nominal" ? "nominal" : "[llength $list] samples"}]
        lappend lines "| $view | [join $point { | }] | $runs | [apply $span $op] | [apply $span $release] | [apply $span $pnp] | [number [tcl::mathfunc::min {*}$least]] | [expr {[llength $down] ? [number [tcl::mathfunc::max {*}$down]] : "-"}] |"
    }
    return $lines
}

# The drive curves of the runs below their correct states, as tab-separated
# rows for the plot.
proc iref::study::curves_tsv {results curves_name} {
    upvar $curves_name curves
    set lines [list [join {run point branch_ua up_mv} \t]]
    foreach {job figures} $results {
        lassign $job view point seed
        foreach row $curves($job) {
            if {[dict get $row branch_ua] > [dict get $figures op_ua]} break
            lappend lines [join [list "[join $point _]_${view}_$seed" "[join $point {, }], $view view" \
                [number [dict get $row branch_ua] 4] [number [dict get $row up_mv] 4]] \t]
        }
    }
    return [join $lines \n]
}

proc iref::study::main {argv} {
    variable views
    variable samples
    variable sample_points
    variable first_seed
    variable here
    lassign $argv netlist_path work
    if {$netlist_path eq ""} { set netlist_path [file join [file dirname $here] build xschem iref.spice] }
    if {$work eq ""} { set work [file join [file dirname $here] build startup_study] }
    if {![file readable $netlist_path]} { error "study: cannot read the block's netlist $netlist_path (make netlist)" }
    file delete -force $work
    file mkdir $work
    set card [file join $work models_resistors_card.spice]
    iref::card::write [file join [iref::kit::root] continuous models_resistors.spice] $card

    # nominal runs at every point in both views
    set jobs {}
    foreach view $views {
        foreach point [points] { lappend jobs [list $view $point nominal] }
    }
    set results [run_all $jobs $netlist_path $card [file join $work nominal] curves]

    # mismatch samples where the drive is least
    set jobs {}
    set picked [least_points $results $sample_points]
    foreach pick $picked {
        lassign $pick view point
        for {set s 0} {$s < $samples} {incr s} { lappend jobs [list $view $point [expr {$first_seed + $s}]] }
    }
    set sampled [run_all $jobs $netlist_path $card [file join $work samples] curves]
    lappend results {*}$sampled

    # report
    puts [join [table $results] \n]
    set f [open [file join $work curves.tsv] w]
    puts $f [curves_tsv $sampled curves]
    close $f
    foreach view $views {
        set least_op ""; set most_release ""
        foreach {job figures} $results {
            if {[lindex $job 0] ne $view} continue
            if {$least_op eq "" || [dict get $figures op_ua] < [lindex $least_op 0]} { set least_op [list [dict get $figures op_ua] {*}$job] }
            if {$most_release eq "" || [dict get $figures release_ua] > [lindex $most_release 0]} { set most_release [list [dict get $figures release_ua] {*}$job] }
        }
        puts "study: $view view, greatest release [number [lindex $most_release 0]] uA ([join [lindex $most_release 2] {, }]), least correct state [number [lindex $least_op 0]] uA ([join [lindex $least_op 2] {, }])"
    }
    puts "study: samples at [join [lmap pick $picked { format "%s (%s view)" [join [lindex $pick 1] {, }] [lindex $pick 0] }] {; }]"
    set failures [judge $results]
    foreach failure $failures { puts "study: $failure" }
    if {[llength $failures]} {
        puts "study: FAILED: [llength $failures] runs can stick or hold the start-up on"
        return 1
    }
    puts "study: passed, [expr {[llength $results] / 2}] runs"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-worker"} {
        lassign $::argv - index netlist_path card work share
        set f [open $netlist_path]
        set netlist [read $f]
        close $f
        iref::benchrun::worker $share [list iref::study::run $netlist $card [file join $work worker$index]]
        exit 0
    }
    if {[catch {iref::study::main $::argv} code]} {
        puts stderr "study: FAILED: $code"
        exit 1
    }
    exit $code
}
