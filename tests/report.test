# Tests of primitives/report.tcl.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::report_no_main 1
source [file join $root primitives report.tcl]

set deck {title
* mirror_a output d2
* mirror_a output d2
* mirror_b output d2
* mirror_b output d3
.end
}
set logs [dict create tt "ratio_err_pct = 0.1\nratio_err_pct = -0.2\nratio_err_pct = 0.3\n" \
                      ff "ratio_err_pct = 1.5\nratio_err_pct = 2.5\nratio_err_pct = -3.5\n"]

test report-order "figures are labelled in the deck's order" -body {
    set figures [report::bench_figures $deck $logs ratio_err_pct]
    list [dict get $figures mirror_a d2 tt] [dict get $figures mirror_b d2 tt] \
         [dict get $figures mirror_b d3 tt] [dict get $figures mirror_b d3 ff]
} -result {0.1 -0.2 0.3 -3.5}

test report-count "a corner that printed fewer figures than outputs is refused" -body {
    report::bench_figures $deck [dict create tt "ratio_err_pct = 0.1\nratio_err_pct = 0.2\n"] ratio_err_pct
} -returnCodes error -match glob -result "*printed 2 figures for 3 outputs*"

test report-garbled "a garbled figure is refused" -body {
    report::log_values "ratio_err_pct = 0.1\nratio_err_pct = nope\n" ratio_err_pct
} -returnCodes error -match glob -result "*unreadable figure*"

test report-no-outputs "a deck without output comments is refused" -body {
    report::deck_outputs "title\n.end\n"
} -returnCodes error -match glob -result "*names no output*"

test report-missing "a missing input file is refused" -body {
    report::read_file /nonexistent/report.json
} -returnCodes error -match glob -result "*cannot read*"

test report-worst-orders "the worst figure is the one farthest from zero, in either order" -body {
    list [report::worst {0.1 -0.2}] [report::worst {-0.2 0.1}] [report::worst {0.3 -0.2}] [report::worst {-0.2 0.3}]
} -result {-0.2 -0.2 0.3 0.3}

test report-worst-max-only "against a lone max the worst is the greatest, in either order" -body {
    list [report::worst {-240 -45.6} {max -60}] [report::worst {-45.6 -240} {max -60}]
} -result {-45.6 -45.6}

test report-worst-min-only "against a lone min the worst is the least, in either order" -body {
    list [report::worst {3 1} {min 0}] [report::worst {1 3} {min 0}]
} -result {1 1}

test report-worst-uneven "against uneven limits the worst is the one nearest a limit" -body {
    list [report::worst {0.09 -0.15} {min -0.2 max 0.1}] [report::worst {-0.15 0.09} {min -0.2 max 0.1}]
} -result {0.09 0.09}

test report-row-worst "a row's worst figure names its cell and corner, in either order of the cells" -body {
    set a {cell_a {d2 {tt 0.1 ff -0.3}} cell_b {d2 {tt 0.2 ff 0.05}}}
    set b {cell_b {d2 {tt 0.2 ff 0.05}} cell_a {d2 {tt 0.1 ff -0.3}}}
    list [report::row_worst $a {min -0.5 max 0.5}] [report::row_worst $b {min -0.5 max 0.5}]
} -result {{-0.3 cell_a ff 4} {-0.3 cell_a ff 4}}

test report-worst-empty "no figure is an error, not a zero" -body {
    report::worst {}
} -returnCodes error -match glob -result "*no figure*"

test report-other-figure "a log's lines of another figure are not read" -body {
    report::log_values "imbalance_pct = 0.1\nratio_err_pct = 0.2\nratio_err_pct_x = 9\n" ratio_err_pct
} -result 0.2

set config {include = ["signoff/primitives.limits.toml"]
[library]
layout = "x"
[[bench]]
name = "mirror"
deck = "primitives/benches/mirror.spice"
[[bench]]
name = "diffpair"
deck = "primitives/benches/diffpair.spice"
}
set limits {kind = "analog"
[[corner]]
name = "tt"
[[spec]]
name = "mirror_ratio"
figure = "mirror.ratio_err_pct"
unit = "%"
min = -0.5
max = 0.5
[[spec]]
name = "diffpair_balance"
figure = "diffpair.imbalance_pct"
max = 0.2
}

test report-benches "each bench takes its figure and limits from its row" -body {
    set benches [report::benches $config $limits]
    list [dict get $benches mirror figure] [report::limit_text [dict get $benches mirror]] \
        [dict get $benches diffpair figure] [report::limit_text [dict get $benches diffpair]]
} -result {ratio_err_pct {at least -0.5 % and at most 0.5 %} imbalance_pct {at most 0.2}}

test report-bench-no-row "a bench with no row in the limits is refused" -body {
    report::benches "$config\n\[\[bench\]\]\nname = \"pnparray\"\ndeck = \"x\"\n" $limits
} -returnCodes error -match glob -result "*bench pnparray has no row*"

set grid_mirror [dict create \
    grid_n_l0p35_w0p42  {d2 {tt 0.10 ss -0.30 ff 0.05}} \
    grid_n_l0p35_w0p425 {d2 {tt -0.20 ss 0.10 ff 0.01}} \
    grid_n_l0p355_w0p42 {d2 {tt 0.15 ss 0.05 ff -0.08}} \
    grid_p_l0p35_w0p42  {d2 {tt 0.01 ss 0.02 ff -0.03}}]
set grid_checks {drc {items {{name grid_n_l0p35 status pass} {name grid_n_l0p355 status pass} {name grid_p_l0p35/npc.2 status fail}}}
                 lvs {items {{name grid_n_l0p35 status pass} {name grid_n_l0p355 status fail} {name grid_p_l0p35 status pass}}}}
set grid_arrays {grid_n_l0p35 {passed 2 arrays 2} grid_n_l0p355 {passed 1 arrays 1} grid_p_l0p35 {passed 0 arrays 1}}

test report-grid-worst "the size grid's worst member per corner over a type's tiles, in both orders of the cells" -body {
    set cells {grid_n_l0p35 grid_n_l0p355 grid_p_l0p35 mirror_n_1_1}
    set forward [report::grid_summary $cells $grid_checks $grid_mirror $grid_arrays]
    set backward [report::grid_summary [lreverse $cells] $grid_checks $grid_mirror $grid_arrays]
    list [dict get $forward n worst] [expr {[dict get $forward n worst] eq [dict get $backward n worst]}] \
        [dict get $forward n tiles] [dict get $forward n members] [dict get $forward n layout]
} -result {{tt {-0.20 grid_n_l0p35_w0p425} ss {-0.30 grid_n_l0p35_w0p42} ff {-0.08 grid_n_l0p355_w0p42}} 1 {grid_n_l0p35 grid_n_l0p355} 3 {passed 3 arrays 3}}

test report-grid-status "a check's status over a type's tiles: the one status, or the count of each" -body {
    set summary [report::grid_summary {grid_n_l0p35 grid_n_l0p355 grid_p_l0p35} $grid_checks $grid_mirror $grid_arrays]
    list [dict get $summary n drc] [dict get $summary n lvs] [dict get $summary n pex] \
        [dict get $summary p members] [dict get $summary p drc] [dict get $summary p layout]
} -result {pass {1 pass, 1 fail} {not run} 1 {not run} {passed 0 arrays 1}}

test report-grid-other-names "cells not named as a grid tile (grid_n, grid_n_l0p35x) are no tiles" -body {
    report::grid_summary {grid_n grid_n_l0p35x mirror_n_1_1} $grid_checks $grid_mirror $grid_arrays
} -result {}

test report-grid-missing "a grid tile without a mirror figure is refused" -body {
    report::grid_summary {grid_lvt_l0p35} $grid_checks $grid_mirror $grid_arrays
} -returnCodes error -match glob -result "*grid tile grid_lvt_l0p35 has no mirror figure*"

test report-check-arrays "arrays passed per cell, a failing line counted in either order" -body {
    set forward [report::check_arrays "cell\tpassed\tline\na\t1\tx\nb\t0\ty\nb\t1\tz\n"]
    set backward [report::check_arrays "cell\tpassed\tline\nb\t1\tz\nb\t0\ty\na\t1\tx\n"]
    list [dict get $forward a] [dict get $forward b] [dict get $backward b]
} -result {{passed 1 arrays 1} {passed 1 arrays 2} {passed 1 arrays 2}}

test report-check-arrays-garbled "a garbled check row is refused by the array count too" -body {
    report::check_arrays "cell\tpassed\tline\na\t2\tx\n"
} -returnCodes error -match glob -result "*garbled check row*"

test report-check-status "a cell with one failing array fails, in either order of its lines" -body {
    set forward [report::check_status "cell\tpassed\tline\na\t1\tx\nb\t0\ty\nb\t1\tz\n"]
    set backward [report::check_status "cell\tpassed\tline\nb\t1\tz\nb\t0\ty\na\t1\tx\n"]
    list [dict get $forward a] [dict get $forward b] [dict get $backward b]
} -result {pass FAIL FAIL}

test report-check-garbled "a garbled check row is refused" -body {
    report::check_status "cell\tpassed\tline\na\tyes\tx\n"
} -returnCodes error -match glob -result "*garbled check row*"

test report-check-empty "an empty check table is refused" -body {
    report::check_status "cell\tpassed\tline\n"
} -returnCodes error -match glob -result "*table is empty*"

set times "# a comment\nrun\tcommit\tcores\tdrc_s\nbefore\tabc1234\t2\t1226.7\nafter\tdef5678\t2\t-\n"

test report-times "the times table renders each run, a missing figure as -" -body {
    report::times_table $times
} -result "| run | commit | cores | drc_s |\n|---|---|---|---|\n| before | abc1234 | 2 | 1226.7 |\n| after | def5678 | 2 | - |\n"

test report-times-garbled "a times row with a word for seconds is refused" -body {
    report::times_table "run\tcommit\tcores\tdrc_s\nbefore\tabc1234\t2\tlong\n"
} -returnCodes error -match glob -result "*garbled times row*"

test report-times-short "a times row one field short is refused" -body {
    report::times_table "run\tcommit\tcores\tdrc_s\nbefore\tabc1234\t2\n"
} -returnCodes error -match glob -result "*garbled times row*"

test report-times-empty "a times table without a run is refused" -body {
    report::times_table "run\tcommit\tcores\tdrc_s\n"
} -returnCodes error -match glob -result "*has no run*"

cleanupTests
exit
