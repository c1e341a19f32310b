# Writes doc/reports/primitives.md from the last sign-off run of the sweep.

package require json

namespace eval report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}
}

proc report::read_file {path} {
    if {![file readable $path]} { error "report: cannot read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Tables [[NAME]] of a TOML file with their plain key = value lines, as a list
# of {NAME dict}. Only what the sign-off files here use: strings and numbers.
proc report::toml_tables {text} {
    set tables {}
    set name ""
    set body {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> next]} {
            if {$name ne ""} { lappend tables [list $name $body] }
            set name $next
            set body {}
        } elseif {[regexp {^\[} $line]} {
            if {$name ne ""} { lappend tables [list $name $body] }
            set name ""
        } elseif {$name ne "" && [regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"(.*)"$} $value -> string]} { set value $string }
            dict set body $key $value
        }
    }
    if {$name ne ""} { lappend tables [list $name $body] }
    return $tables
}

# The benches of the configuration: {name {deck PATH figure NAME min X max Y}},
# the figure and its limits from the spec row whose figure is BENCH.NAME.
proc report::benches {config_text limits_text} {
    set benches {}
    foreach table [toml_tables $config_text] {
        lassign $table kind body
        if {$kind ne "bench"} continue
        foreach key {name deck} {
            if {![dict exists $body $key]} { error "report: a \[\[bench\]\] without $key" }
        }
        dict set benches [dict get $body name] [dict create deck [dict get $body deck]]
    }
    foreach table [toml_tables $limits_text] {
        lassign $table kind body
        if {$kind ne "spec" || ![dict exists $body figure]} continue
        if {![regexp {^([a-z_]+)\.([a-z_]+)$} [dict get $body figure] -> bench figure]} continue
        if {![dict exists $benches $bench]} continue
        dict set benches $bench figure $figure
        dict set benches $bench row [dict get $body name]
        foreach key {min max unit} {
            if {[dict exists $body $key]} { dict set benches $bench $key [dict get $body $key] }
        }
    }
    dict for {bench body} $benches {
        if {![dict exists $body figure]} { error "report: bench $bench has no row in the limits" }
    }
    return $benches
}

# Output labels of a deck, in print order: {cell output} pairs from its
# "* CELL output X" comments (each written once per output).
proc report::deck_outputs {deck_text} {
    set outputs {}
    foreach line [split $deck_text \n] {
        if {[regexp {^\* ([a-z0-9_]+) output (\S+)\s*$} $line -> cell output]} {
            if {[list $cell $output] ni $outputs} { lappend outputs [list $cell $output] }
        }
    }
    if {[llength $outputs] == 0} { error "report: the deck names no output" }
    return $outputs
}

# The values of one figure in a run log, in order; a garbled value is an error.
proc report::log_values {log_text figure} {
    set values {}
    foreach line [split $log_text \n] {
        if {[regexp "^${figure}\\s*=\\s*(\\S+)" $line -> value]} {
            if {![string is double -strict $value]} { error "report: unreadable figure '$line'" }
            lappend values $value
        }
    }
    return $values
}

# {cell {output {corner value ...}}} from a deck and each corner's log.
proc report::bench_figures {deck_text logs figure} {
    set outputs [deck_outputs $deck_text]
    set figures {}
    dict for {corner log_text} $logs {
        set values [log_values $log_text $figure]
        if {[llength $values] != [llength $outputs]} {
            error "report: corner $corner printed [llength $values] figures for [llength $outputs] outputs"
        }
        foreach pair $outputs value $values {
            lassign $pair cell output
            dict set figures $cell $output $corner $value
        }
    }
    return $figures
}

# The figure nearest its limits: the least margin to a min or a max of the
# row, or, for a row with both, the one farthest from their middle.
proc report::worst {values {limits {min -1 max 1}}} {
    if {[llength $values] == 0} { error "report: no figure to pick the worst of" }
    set w ""
    set least ""
    foreach v $values {
        set margins {}
        if {[dict exists $limits max]} { lappend margins [expr {[dict get $limits max] - $v}] }
        if {[dict exists $limits min]} { lappend margins [expr {$v - [dict get $limits min]}] }
        if {[llength $margins] == 0} { error "report: a row with neither min nor max" }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set w $v
        }
    }
    return $w
}

# The worst figure of each corner over a cell's outputs: {tt v ss v ff v}.
proc report::cell_worst {outputs {limits {min -1 max 1}}} {
    variable corners
    set result {}
    foreach corner $corners {
        set values {}
        dict for {output by_corner} $outputs { lappend values [dict get $by_corner $corner] }
        dict set result $corner [worst $values $limits]
    }
    return $result
}

# The layout check's verdict per cell from build/check.tsv: pass or FAIL.
proc report::check_status {tsv_text} {
    set status {}
    dict for {cell counts} [check_arrays $tsv_text] {
        dict set status $cell [expr {[dict get $counts passed] == [dict get $counts arrays] ? "pass" : "FAIL"}]
    }
    if {[dict size $status] == 0} { error "report: the layout check table is empty" }
    return $status
}

# The worst figure of a bench over every cell, output and corner:
# {value cell corner count}.
proc report::row_worst {by_cell limits} {
    set values {}
    set places {}
    dict for {cell outputs} $by_cell {
        dict for {output by_corner} $outputs {
            dict for {corner value} $by_corner {
                lappend values $value
                lappend places [list $cell $corner]
            }
        }
    }
    set value [worst $values $limits]
    return [list $value {*}[lindex $places [lsearch -exact -real $values $value]] [llength $values]]
}

proc report::item_status {checks check cell} {
    if {![dict exists $checks $check items]} { return "not run" }
    foreach item [dict get $checks $check items] {
        if {[dict get $item name] eq $cell} { return [dict get $item status] }
    }
    return "not run"
}

# Arrays the layout check passed in each cell, from build/check.tsv: {cell
# {passed N arrays N}}.
proc report::check_arrays {tsv_text} {
    set counts {}
    foreach row [lrange [split [string trim $tsv_text] \n] 1 end] {
        set fields [split $row \t]
        if {[llength $fields] != 3 || [lindex $fields 1] ni {0 1}} { error "report: garbled check row '$row'" }
        lassign $fields cell passed
        if {![dict exists $counts $cell]} { dict set counts $cell {passed 0 arrays 0} }
        dict set counts $cell arrays [expr {[dict get $counts $cell arrays] + 1}]
        dict set counts $cell passed [expr {[dict get $counts $cell passed] + $passed}]
    }
    return $counts
}

# One row per device type of the size grid, whose tiles are cells named
# grid_TYPE_lL and whose members' figures are named grid_TYPE_lL_wW: {type
# {tiles {NAME ..} members N drc S lvs S pex S layout {passed N arrays N}
# worst {corner {value member}}}}. A check's status is its tiles' one status,
# or the count of each, "10 pass, 1 fail".
proc report::grid_summary {cells checks figures {arrays {}}} {
    set summary {}
    foreach cell $cells {
        if {![regexp {^grid_([a-z]+)_l[0-9p]+$} $cell -> type]} continue
        set members [lsort [lsearch -all -inline -regexp [dict keys $figures] "^${cell}_w"]]
        if {[llength $members] == 0} { error "report: grid tile $cell has no mirror figure" }
        if {![dict exists $summary $type]} {
            dict set summary $type [dict create tiles {} members 0 statuses {drc {} lvs {} pex {}} \
                layout {passed 0 arrays 0} worst {}]
        }
        set row [dict get $summary $type]
        dict lappend row tiles $cell
        dict incr row members [llength $members]
        foreach check {drc lvs pex} {
            dict set row statuses $check [concat [dict get $row statuses $check] [list [item_status $checks $check $cell]]]
        }
        if {[dict exists $arrays $cell]} {
            foreach key {passed arrays} {
                dict set row layout $key [expr {[dict get $row layout $key] + [dict get $arrays $cell $key]}]
            }
        }
        foreach member $members {
            dict for {corner value} [cell_worst [dict get $figures $member]] {
                set old [dict get $row worst]
                if {![dict exists $old $corner] || abs($value) > abs([lindex [dict get $old $corner] 0])} {
                    dict set row worst $corner [list $value $member]
                }
            }
        }
        dict set summary $type $row
    }
    dict for {type row} $summary {
        foreach check {drc lvs pex} { dict set row $check [joined_status [dict get $row statuses $check]] }
        dict set summary $type [dict remove $row statuses]
    }
    return $summary
}

# The status of several items: their one status, or the count of each in
# the order they first appear.
proc report::joined_status {statuses} {
    set counts {}
    foreach status $statuses { dict incr counts $status }
    if {[dict size $counts] == 1} { return [lindex $statuses 0] }
    return [join [lmap {status count} $counts { string cat "$count $status" }] ", "]
}

# The table of sign-off times before and after a change, from the TSV that
# records them: a header line, then one run a line. A line whose count of
# fields differs from the header's, or whose seconds are not numbers, is an
# error; "-" stands for a figure the run did not record.
proc report::times_table {tsv_text} {
    set lines {}
    foreach line [split [string trim $tsv_text] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} { lappend lines $line }
    }
    if {[llength $lines] < 2} { error "report: the times table has no run" }
    set header [split [lindex $lines 0] \t]
    if {[lrange $header 0 2] ne {run commit cores}} {
        error "report: the times table must start with run, commit and cores, got '[lindex $lines 0]'"
    }
    set out "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} { error "report: garbled times row '$line'" }
        foreach value [lrange $fields 2 end] {
            if {$value ne "-" && ![string is double -strict $value]} { error "report: garbled times row '$line'" }
        }
        append out "| [join $fields { | }] |\n"
    }
    return $out
}

# The limit of a bench's row as text.
proc report::limit_text {bench} {
    set unit [expr {[dict exists $bench unit] ? " [dict get $bench unit]" : ""}]
    set parts {}
    if {[dict exists $bench min]} { lappend parts "at least [dict get $bench min]$unit" }
    if {[dict exists $bench max]} { lappend parts "at most [dict get $bench max]$unit" }
    return [join $parts " and "]
}

proc report::main {argv} {
    variable root
    variable corners
    set run_dir [file join $root build signoff primitives]
    set report [json::json2dict [read_file [file join $run_dir report.json]]]
    set checks [dict get $report checks]
    set areas [dict get $report figures]
    set check_text [read_file [file join $root build check.tsv]]
    set layout_check [check_status $check_text]
    set sweep_rows [lrange [split [string trim [read_file [file join $root build sweep.tsv]]] \n] 1 end]
    set benches [benches [read_file [file join $root signoff primitives.toml]] \
        [read_file [file join $root signoff primitives.limits.toml]]]

    # figures of every bench: {bench {cell {output {corner value}}}}
    set figures {}
    set runs 0
    dict for {name bench} $benches {
        set logs {}
        foreach corner $corners {
            dict set logs $corner [read_file [file join $run_dir spec $name $corner run.log]]
            incr runs
        }
        dict set figures $name [bench_figures [read_file [file join $root [dict get $bench deck]]] \
            $logs [dict get $bench figure]]
    }

    # the commit of the run, "-dirty" if a tracked file other than the
    # reports differed from it
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no -- . :(exclude)doc/reports]] ne ""} {
        append commit -dirty
    }
    set date [clock format [file mtime [file join $run_dir report.json]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set seconds 0.0
    dict for {check body} $checks {
        if {[dict exists $body seconds]} { set seconds [expr {$seconds + [dict get $body seconds]}] }
    }
    set wall [expr {[llength $argv] ? "[lindex $argv 0] s of wall time" : "wall time not given"}]
    set cores [string trim [exec nproc]]
    set drawn_ms 0
    foreach row $sweep_rows { incr drawn_ms [lindex [split $row \t] 2] }

    # heading
    set out "<!-- Generated by `tclsh primitives/report.tcl` from build/signoff/primitives; do not edit. -->\n"
    append out "# Primitive sweep: sign-off report\n\n"
    append out "Run: `signoff run signoff/primitives.toml` ([dict get $report version]) on commit $commit, $date. "
    append out "Verdict: SIGNOFF [dict get $report verdict]. Check times add up to [format %.1f $seconds] s ($wall, on $cores cores). "
    append out "Drawing the [llength $sweep_rows] cells took $drawn_ms ms in all (`make generate`).\n"
    append out "Simulations: one ngspice run of each bench ([join [dict keys $benches] {, }]) per corner "
    append out "([join $corners {, }]), $runs in all, each holding every swept cell of its kind; extraction with parasitics \"rc\", "
    append out "buses with \"c\" (Magic's resistance extraction crashes on their metal resistor).\n\n"

    # each row's worst figure over every cell and corner
    append out "| row | figure | limit | worst | cell | corner | figures |\n|---|---|---|---|---|---|---|\n"
    dict for {name by_cell} $figures {
        lassign [row_worst $by_cell [dict filter [dict get $benches $name] key min max]] value cell corner count
        set bench [dict get $benches $name]
        append out "| [dict get $bench row] | [dict get $bench figure] | [limit_text $bench] | [format %+.4f $value] | $cell | $corner | $count |\n"
    }
    append out "\n"

    # one row per cell
    append out "| cell | primitive | drawn in ms | drc | lvs | pex | layout check | area um2 | worst figure ([join $corners { / }]) |\n"
    append out "|---|---|---|---|---|---|---|---|---|\n"
    set cells {}
    foreach row $sweep_rows {
        set fields [split $row \t]
        if {[llength $fields] < 3} { error "report: garbled sweep row '$row'" }
        lassign $fields cell kind ms
        lappend cells $cell
        if {[string match grid_* $cell]} continue
        set area [expr {[dict exists $areas $cell.area_um2] ? [format %.1f [dict get $areas $cell.area_um2]] : "-"}]
        set worst "-"
        dict for {name by_cell} $figures {
            if {[dict exists $by_cell $cell]} {
                set bench [dict get $benches $name]
                set values [lmap {corner value} [cell_worst [dict get $by_cell $cell] [dict filter $bench key min max]] {format %+.3f $value}]
                set worst "[dict get $benches $name figure] [join $values { / }]"
            }
        }
        set checked [expr {[dict exists $layout_check $cell] ? [dict get $layout_check $cell] : "not run"}]
        append out "| $cell | $kind | $ms | [item_status $checks drc $cell] | [item_status $checks lvs $cell] | [item_status $checks pex $cell] | $checked | $area | $worst |\n"
    }

    # the size grid
    if {[dict exists $figures mirror]} {
        set grid [grid_summary $cells $checks [dict get $figures mirror] [check_arrays $check_text]]
        if {[dict size $grid]} {
            append out "\nThe size grid: 1:1 mirrors on one row, every L from 0.35 to 0.40 um by every W from 0.42 to 0.47 um in 5 nm steps, "
            append out "each mirror with its own ring and ports, in a tile per device type and L.\n\n"
            append out "| device | tiles | mirrors | drc | lvs | pex | layout check, arrays passed | worst ratio_err_pct [join $corners { | }] |\n"
            append out "|---|---|---|---|---|---|---|[string repeat ---| [llength $corners]]\n"
            dict for {type row} $grid {
                set worst [lmap corner $corners {
                    lassign [dict get $row worst $corner] value cell
                    format "%+.3f (%s)" $value $cell
                }]
                set layout "[dict get $row layout passed] of [dict get $row layout arrays]"
                set tiles [dict get $row tiles]
                set tile_text [expr {[llength $tiles] == 1 ? [lindex $tiles 0] : "[llength $tiles], [lindex $tiles 0] to [lindex $tiles end]"}]
                append out "| $type | $tile_text | [dict get $row members] | [dict get $row drc] | [dict get $row lvs] | [dict get $row pex] | $layout | [join $worst { | }] |\n"
            }
        }
    }

    # each output of each bench
    dict for {name by_cell} $figures {
        set bench [dict get $benches $name]
        append out "\nRow [dict get $bench row] ([dict get $bench figure], [limit_text $bench] at each corner), each output"
        append out [expr {$name eq "mirror" ? " of the cells above" : ""}] ":\n\n"
        append out "| cell | output | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
        dict for {cell outputs} $by_cell {
            if {[string match grid_* $cell]} continue
            dict for {output by_corner} $outputs {
                append out "| $cell | $output | [join [lmap corner $corners {format %+.4f [dict get $by_corner $corner]}] { | }] |\n"
            }
        }
    }

    # times before and after, as recorded
    set times [file join $root doc reports primitives-times.tsv]
    append out "\nSign-off times on two cores, each run of `bash .ci/run` on a clean clone pinned with "
    append out "`taskset` to two cores (seconds of each check as its report.json gives them, "
    append out "the wall time of the sign-off run and of the whole of `.ci/run`, and the peak "
    append out "memory of the mirror bench's ngspice run, the largest), from `doc/reports/primitives-times.tsv`:\n\n"
    append out [times_table [read_file $times]]

    # check times
    append out "\nCheck times of this run:\n\n| check | status | seconds |\n|---|---|---|\n"
    dict for {check body} $checks {
        set s [expr {[dict exists $body seconds] ? [dict get $body seconds] : "-"}]
        append out "| $check | [dict get $body status] | $s |\n"
    }
    file mkdir [file join $root doc reports]
    set f [open [file join $root doc reports primitives.md] w]
    puts -nonewline $f $out
    close $f
    puts "report: doc/reports/primitives.md written from commit $commit"
}

if {![info exists ::report_no_main]} {
    if {[catch {report::main $argv} message]} {
        puts stderr "report: FAILED: $message"
        exit 1
    }
}
