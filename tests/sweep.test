# Tests of the parameter sweep (primitives/sweep.tcl), without Magic.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root andbias]
set ::sweep_no_main 1
source [file join $root primitives sweep.tcl]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The entries of one proc, as {name params} pairs.
proc entries_of {kind} {
    set found {}
    foreach {name entry_kind params} $sweep::entries {
        if {$entry_kind eq $kind} { lappend found $name $params }
    }
    return $found
}

# The sweep's real entries with one entry replaced by a triple of our own.
proc with_entry {name kind params} {
    return [list {*}$sweep::entries $name $kind $params]
}

set good_mirror {device nfet_01v8 w_um 1.0 l_um 0.5 ratio {1 2} rows 1}

# --- check_entries ----------------------------------------------------------

test check-real "the real entries pass and come back as their names, in order" -body {
    set names [sweep::check_entries $sweep::entries]
    expr {$names eq [lmap {name kind params} $sweep::entries {set name}]}
} -result 1

test check-extra-good "a well-formed extra entry passes" -body {
    lindex [sweep::check_entries [with_entry mirror_extra mirror $good_mirror]] end
} -result mirror_extra

test check-no-ratio "a mirror without ratio is refused" -body {
    sweep::check_entries [with_entry mirror_extra mirror [dict remove $good_mirror ratio]]
} -returnCodes error -result {sweep: cell 'mirror_extra' (mirror) lacks parameter 'ratio'}

test check-ring-no-height "a ring without inner_h_um is refused" -body {
    sweep::check_entries [with_entry ring_extra ring {type p inner_w_um 4.0}]
} -returnCodes error -result {sweep: cell 'ring_extra' (ring) lacks parameter 'inner_h_um'}

test check-mosarray-no-grid "a mosarray without grid is refused" -body {
    set params [dict remove [dict get [entries_of mosarray] cascode_array] grid]
    sweep::check_entries [with_entry array_extra mosarray $params]
} -returnCodes error -result {sweep: cell 'array_extra' (mosarray) lacks parameter 'grid'}

test check-divider-no-ratio "a divider without ratio is refused" -body {
    sweep::check_entries [with_entry divider_extra divider {device res_xhigh_po w_um 0.35 l_um 2.0 rows 1}]
} -returnCodes error -result {sweep: cell 'divider_extra' (divider) lacks parameter 'ratio'}

test check-diffpair-no-rows "a diffpair without rows is refused" -body {
    sweep::check_entries [with_entry diffpair_extra diffpair {device nfet_01v8 w_um 1.0 l_um 0.5 fingers 2}]
} -returnCodes error -result {sweep: cell 'diffpair_extra' (diffpair) lacks parameter 'rows'}

test check-odd-params "parameters with an odd word count are refused" -body {
    sweep::check_entries [with_entry mirror_extra mirror [list {*}$good_mirror extra]]
} -returnCodes error -match glob -result {sweep: cell 'mirror_extra' has parameters that are not a dict:*}

test check-unknown-proc "an unknown proc name is refused" -body {
    sweep::check_entries [with_entry mirror_extra mirrors $good_mirror]
} -returnCodes error -match glob -result {sweep: cell 'mirror_extra' names proc 'mirrors'; expected one of mirror, ring, mosarray, diffpair*}

test check-duplicate "a cell name given twice is refused" -body {
    sweep::check_entries [with_entry mirror_n_1_1 mirror $good_mirror]
} -returnCodes error -result {sweep: cell 'mirror_n_1_1' appears twice}

test check-words-short "a word count one short of a multiple of 3 is refused" -body {
    sweep::check_entries [lrange $sweep::entries 0 end-1]
} -returnCodes error -match glob -result {sweep: entries must be triples*}

test check-words-long "a word count one past a multiple of 3 is refused" -body {
    sweep::check_entries [list {*}$sweep::entries mirror_extra]
} -returnCodes error -match glob -result {sweep: entries must be triples*}

test check-empty "no entries at all are refused" -body {
    sweep::check_entries {}
} -returnCodes error -match glob -result {sweep: entries must be triples*}

test check-upper-case "an upper-case cell name is refused" -body {
    sweep::check_entries [with_entry Mirror_extra mirror $good_mirror]
} -returnCodes error -result {sweep: cell name 'Mirror_extra' is not a lower-case identifier}

test check-garbled-name "a cell name with a hyphen is refused" -body {
    sweep::check_entries [with_entry mirror-extra mirror $good_mirror]
} -returnCodes error -result {sweep: cell name 'mirror-extra' is not a lower-case identifier}

test check-digit-first "a cell name that starts with a digit is refused" -body {
    sweep::check_entries [with_entry 1mirror mirror $good_mirror]
} -returnCodes error -result {sweep: cell name '1mirror' is not a lower-case identifier}

test check-empty-name "an empty cell name is refused" -body {
    sweep::check_entries [with_entry {} mirror $good_mirror]
} -returnCodes error -result {sweep: cell name '' is not a lower-case identifier}

test grid-tile-per-device-and-length "the size grid is a tile per device type and L, a member per W, named by its size" -body {
    set tiles [lmap {name kind params} [sweep::grid_entries] {
        set first [lindex [dict get $params members] 0]
        list $name $kind [llength [dict get $params members]] [dict get $params columns] [lindex $first 0] \
            [dict get [lindex $first 2] device] [dict get [lindex $first 2] l_um]
    }]
    list [llength $tiles] [lindex $tiles 0] [lindex $tiles 10] [lindex $tiles 11] [lindex $tiles end]
} -result {33 {grid_n_l0p35 tile 11 11 w0p42 nfet_01v8 0.35} {grid_n_l0p4 tile 11 11 w0p42 nfet_01v8 0.4} {grid_p_l0p35 tile 11 11 w0p42 pfet_01v8 0.35} {grid_lvt_l0p4 tile 11 11 w0p42 pfet_01v8_lvt 0.4}}

test grid-tiles-of-type "the tiles of one device type, and none of another's" -body {
    list [llength [sweep::grid_tiles n]] [lindex [sweep::grid_tiles lvt] 0] [sweep::grid_tiles nokit]
} -result {11 grid_lvt_l0p35 {}}

test check-tile-no-members "a tile without members is refused" -body {
    sweep::check_entries [with_entry tile_extra tile {columns 2}]
} -returnCodes error -result {sweep: cell 'tile_extra' (tile) lacks parameter 'members'}

# --- comparing a tile's sizes with the grid -----------------------------------

set two {{nfet_01v8 0.42 0.35} {nfet_01v8 0.425 0.35}}

test compare-equal "the same sizes in either order pass, with their count" -body {
    list [sweep::compare_sizes $two $two] [sweep::compare_sizes [lreverse $two] $two]
} -result {2 2}

test compare-missing "a size the grid holds and the tile does not fails" -body {
    sweep::compare_sizes [lrange $two 0 0] $two
} -returnCodes error -result {sweep: missing {nfet_01v8 0.425 0.35}}

test compare-repeated "a size held twice fails, in either order of the members" -body {
    lmap found [list [list {*}$two [lindex $two 0]] [list [lindex $two 0] {*}$two]] {
        catch {sweep::compare_sizes $found $two} message
        set message
    }
} -result [lrepeat 2 {sweep: repeated 2 times {nfet_01v8 0.42 0.35}}]

test compare-foreign "a size the grid does not hold fails" -body {
    sweep::compare_sizes [list {*}$two {nfet_01v8 0.475 0.35}] $two
} -returnCodes error -result {sweep: not in the grid {nfet_01v8 0.475 0.35}}

# --- the committed generated files -----------------------------------------

test generated-cells "signoff/primitives.cells.toml is what the sweep writes now" -body {
    string equal [slurp [file join $root signoff primitives.cells.toml]] \
        [sweep::cells_toml [sweep::check_entries [sweep::all_entries]]]
} -result 1

test generated-bench "primitives/benches/mirror.spice is what the sweep writes now" -body {
    string equal [slurp [file join $root primitives benches mirror.spice]] \
        [sweep::mirror_bench [sweep::all_entries]]
} -result 1

test generated-pair-bench "primitives/benches/diffpair.spice is what the sweep writes now" -body {
    string equal [slurp [file join $root primitives benches diffpair.spice]] \
        [sweep::diffpair_bench [sweep::all_entries]]
} -result 1

test generated-divider-bench "primitives/benches/divider.spice is what the sweep writes now" -body {
    string equal [slurp [file join $root primitives benches divider.spice]] \
        [sweep::divider_bench [sweep::all_entries]]
} -result 1

test generated-headers "every generated file names its generator on the first line" -body {
    lmap path {{signoff primitives.cells.toml} {primitives benches mirror.spice} {primitives benches diffpair.spice}
               {primitives benches divider.spice}} {
        set first [lindex [split [slurp [file join $root {*}$path]] \n] 0]
        string match -nocase {*generated by primitives/sweep.tcl*} $first
    }
} -result {1 1 1 1}

test generated-pair-cells "the pair bench holds every swept pair, and only those, once each" -body {
    set deck [slurp [file join $root primitives benches diffpair.spice]]
    set benched [regexp -all -inline -line {^\* (\S+) output imbalance$} $deck]
    set benched [lmap {line cell} $benched {set cell}]
    expr {$benched eq [dict keys [entries_of diffpair]]}
} -result 1

test generated-divider-cells "the divider bench holds every inner tap of every swept divider, and only those" -body {
    set deck [slurp [file join $root primitives benches divider.spice]]
    set benched [lmap {line cell tap} [regexp -all -inline -line {^\* (\S+) output (t\d+)$} $deck] {list $cell $tap}]
    set want {}
    foreach {name params} [entries_of divider] {
        for {set k 1} {$k < [llength [dict get $params ratio]]} {incr k} { lappend want [list $name t$k] }
    }
    expr {$benched eq $want}
} -result 1

# --- coverage of the sweep ---------------------------------------------------

set mirrors [entries_of mirror]

test cover-mirror-count "at least ten mirror sets" -body {
    expr {[dict size $mirrors] >= 10}
} -result 1

test cover-devices "mirrors of all three device types" -body {
    lsort -unique [lmap params [dict values $mirrors] {dict get $params device}]
} -result {nfet_01v8 pfet_01v8 pfet_01v8_lvt}

test cover-length "mirror L runs from 0.35 to 4 um, both ends present" -body {
    set lengths [lmap params [dict values $mirrors] {dict get $params l_um}]
    list [expr {[tcl::mathfunc::min {*}$lengths] == 0.35}] [expr {[tcl::mathfunc::max {*}$lengths] == 4}]
} -result {1 1}

test cover-widths "at least three unit widths" -body {
    set widths [lsort -unique -real [lmap params [dict values $mirrors] {dict get $params w_um}]]
    expr {[llength $widths] >= 3}
} -result 1

test cover-ratios "the ratios of the plan are all present" -body {
    set present [lmap params [dict values $mirrors] {list {*}[dict get $params ratio]}]
    set missing {}
    foreach ratio {{1 1} {1 2} {1 4} {1 8} {8 1} {1 1 1 1} {4 4 2 2 2 4 4 4 4 4 4 4 4}} {
        if {$ratio ni $present} { lappend missing $ratio }
    }
    set missing
} -result {}

test cover-rows "rows 1, 2, 3 and 4 each present" -body {
    lsort -unique -integer [lmap params [dict values $mirrors] {dict get $params rows}]
} -result {1 2 3 4}

test cover-issue-cases "the mirror sizes that once drew broken cells stay in the sweep" -body {
    set missing {}
    foreach {name device w_um l_um ratio rows} {
        mirror_n_w0p425_l0p355_1_3     nfet_01v8     0.425 0.355 {1 3}           1
        mirror_lvt_w0p875_l0p665_3_1_2 pfet_01v8_lvt 0.875 0.665 {3 1 2}         2
        mirror_n_w3p82_l3p425_7dev     nfet_01v8     3.82  3.425 {8 2 6 4 6 4 3} 2
        mirror_n_w1_l0p505_1_2         nfet_01v8     1.0   0.505 {1 2}           1
        mirror_n_w1p005_l0p5_1_2       nfet_01v8     1.005 0.5   {1 2}           1
    } {
        set want [dict create device $device w_um $w_um l_um $l_um ratio $ratio rows $rows]
        if {![dict exists $mirrors $name] || [dict get $mirrors $name] ne $want} { lappend missing $name }
    }
    set missing
} -result {}

test cover-size-grid "the size grid: every L 0.35 to 0.40 and W 0.42 to 0.47 um in 5 nm steps, each device type" -body {
    set sizes {}
    foreach {name kind params} [sweep::grid_entries] {
        if {$kind ne "tile"} continue
        foreach member [dict get $params members] {
            lassign $member prefix member_kind member_params
            if {$member_kind ne "mirror" || [dict get $member_params ratio] ne {1 1}} continue
            dict set sizes [list [dict get $member_params device] [expr {round([dict get $member_params w_um] * 1000)}] \
                [expr {round([dict get $member_params l_um] * 1000)}]] 1
        }
    }
    set missing 0
    foreach device {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
        for {set l 350} {$l <= 400} {incr l 5} {
            for {set w 420} {$w <= 470} {incr w 5} {
                if {![dict exists $sizes [list $device $w $l]]} { incr missing }
            }
        }
    }
    list [dict size $sizes] $missing
} -result {363 0}

set pairs [entries_of diffpair]

test cover-pair-count "at least ten pairs, each named diffpair_..." -body {
    list [expr {[dict size $pairs] >= 10}] \
        [llength [lsearch -all -not -glob [dict keys $pairs] diffpair_*]]
} -result {1 0}

test cover-pair-devices "pairs of all three device types" -body {
    lsort -unique [lmap params [dict values $pairs] {dict get $params device}]
} -result {nfet_01v8 pfet_01v8 pfet_01v8_lvt}

test cover-pair-length "pair L runs from 0.35 to 4 um, both ends present" -body {
    set lengths [lmap params [dict values $pairs] {dict get $params l_um}]
    list [expr {[tcl::mathfunc::min {*}$lengths] == 0.35}] [expr {[tcl::mathfunc::max {*}$lengths] == 4}]
} -result {1 1}

test cover-pair-fingers "pair fingers run from 1 to 16, both ends present, odd and even counts in a row" -body {
    set fingers [lmap params [dict values $pairs] {dict get $params fingers}]
    set per_row [lmap params [dict values $pairs] {expr {[dict get $params fingers] / [dict get $params rows]}}]
    list [tcl::mathfunc::min {*}$fingers] [tcl::mathfunc::max {*}$fingers] \
        [lsort -unique [lmap n $per_row {expr {$n % 2}}]]
} -result {1 16 {0 1}}

test cover-pair-rows "pair rows 1, 2, 3 and 4 each present" -body {
    lsort -unique -integer [lmap params [dict values $pairs] {dict get $params rows}]
} -result {1 2 3 4}

test cover-pair-off-grid "pair sizes off round values on the 5 nm grid" -body {
    set odd 0
    foreach params [dict values $pairs] {
        foreach key {w_um l_um} {
            if {round([dict get $params $key] * 1000) % 10 == 5} { incr odd }
        }
    }
    expr {$odd >= 3}
} -result 1

test cover-ota-pair "diffpair_lvt_ota_input: pfet_01v8_lvt with W/L of 200 or more per device" -body {
    set params [dict get $pairs diffpair_lvt_ota_input]
    set w_over_l [expr {[dict get $params fingers] * [dict get $params w_um] / [dict get $params l_um]}]
    list [dict get $params device] [expr {$w_over_l >= 200}]
} -result {pfet_01v8_lvt 1}

test cover-rings "at least three rings, of both types, one with an inner side of 20 um or more" -body {
    set rings [dict values [entries_of ring]]
    set large 0
    foreach params $rings {
        if {max([dict get $params inner_w_um], [dict get $params inner_h_um]) >= 20} { incr large }
    }
    list [expr {[llength $rings] >= 3}] \
        [lsort -unique [lmap params $rings {dict get $params type}]] [expr {$large >= 1}]
} -result {1 {n p} 1}

test cover-cascode "cascode_array: lvt, each device its own source and drain, one gate PC, diode MPC" -body {
    set params [dict get [entries_of mosarray] cascode_array]
    set devices [dict get $params devices]
    set drains [lmap dev $devices {dict get $dev d}]
    set sources [lmap dev $devices {dict get $dev s}]
    set diode {}
    foreach dev $devices {
        if {[dict get $dev name] eq "MPC"} { set diode [list [dict get $dev d] [dict get $dev g]] }
    }
    list [dict get $params device] \
        [expr {[llength [lsort -unique $drains]] == [llength $devices]}] \
        [expr {[llength [lsort -unique $sources]] == [llength $devices]}] \
        [expr {[llength [lsort -unique [concat $drains $sources]]] == 2 * [llength $devices]}] \
        [lsort -unique [lmap dev $devices {dict get $dev g}]] $diode
} -result {pfet_01v8_lvt 1 1 1 PC {PC PC}}

test cover-ota-load "ota_load_mdrv: load gates on X1, MDRV's gate on a net of its own, OTAOUT" -body {
    set params [dict get [entries_of mosarray] ota_load_mdrv]
    set gates {}
    set uses {}
    foreach dev [dict get $params devices] {
        dict set gates [dict get $dev name] [dict get $dev g]
        foreach key {d g s} { dict lappend uses [dict get $dev $key] [dict get $dev name]$key }
    }
    list [dict get $gates MLOAD1] [dict get $gates MLOAD2] [dict get $gates MDRV] \
        [dict get $uses OTAOUT]
} -result {X1 X1 OTAOUT MDRVg}

set dividers [entries_of divider]

test cover-divider-count "at least ten dividers, each named divider_..." -body {
    list [expr {[dict size $dividers] >= 10}] \
        [llength [lsearch -all -not -glob [dict keys $dividers] divider_*]]
} -result {1 0}

test cover-divider-widths "divider widths 0.35, 0.69 and 1.41 um each present" -body {
    set widths [lmap params [dict values $dividers] {dict get $params w_um}]
    lmap w {0.35 0.69 1.41} { expr {[lsearch -exact -real $widths $w] >= 0} }
} -result {1 1 1}

test cover-divider-length "divider L from the shortest the kit allows, 0.51 um, to tens of microns" -body {
    set lengths [lmap params [dict values $dividers] {dict get $params l_um}]
    list [expr {[tcl::mathfunc::min {*}$lengths] == 0.51}] [expr {[tcl::mathfunc::max {*}$lengths] >= 20}]
} -result {1 1}

test cover-divider-ratios "the ratios {1 1}, {1 2}, {1 3}, {1 1 1 1}, {2 3 5} and one of ten units or more" -body {
    set present [lmap params [dict values $dividers] {list {*}[dict get $params ratio]}]
    set missing {}
    foreach ratio {{1 1} {1 2} {1 3} {1 1 1 1} {2 3 5}} {
        if {$ratio ni $present} { lappend missing $ratio }
    }
    set large [llength [lmap ratio $present { if {[tcl::mathop::+ {*}$ratio] >= 10} { set ratio } else continue }]]
    list $missing [expr {$large >= 1}]
} -result {{} 1}

test cover-divider-reference "separate sets shaped like R1, R2a and R2b, R2b a few percent below R2a" -body {
    set found 0
    foreach params [dict values $dividers] {
        if {![dict exists $params separate] || ![dict get $params separate]} continue
        set ratio [dict get $params ratio]
        if {[llength $ratio] != 3} continue
        lassign $ratio r1 r2a r2b
        if {$r2b < $r2a && $r2b >= 0.9 * $r2a && $r1 < $r2b} { incr found }
    }
    expr {$found >= 1}
} -result 1

test cover-divider-rows "divider rows 1, 2, 3 and 4 each present, the most the library draws too, in series and separate" -body {
    set rows [lsort -unique -integer [lmap params [dict values $dividers] {dict get $params rows}]]
    list [lmap r {1 2 3 4 8} { expr {$r in $rows} }] \
        [lsort -unique [lmap params [dict values $dividers] {expr {[dict exists $params separate] ? [dict get $params separate] : 0}}]]
} -result {{1 1 1 1 1} {0 1}}

test cover-divider-low-resistance "the lowest-resistance unit the library draws, W 5.73 and L 0.51 um, on 8 rows" -body {
    lmap {name params} $dividers {
        if {[dict get $params w_um] != 5.73 || [dict get $params l_um] != 0.51 || [dict get $params rows] != 8} continue
        set name
    }
} -result divider_w5p73_l0p51_2_4_10_r8

test cover-issue14-cases "the pair and dividers of issue 14 stay in the sweep with their parameters" -body {
    list [dict get [dict get [entries_of diffpair] diffpair_lvt_w6p335_l1p65_f8_r4] fingers] \
        [dict get [dict get $dividers divider_w5p73_l1p96_2_4_11_11_14_r8_separate] ratio] \
        [dict get [dict get $dividers divider_w1p41_l0p525_2_4_10_r5] ratio]
} -result {8 {2 4 11 11 14} {2 4 10}}

test cover-divider-odd-segments "low-resistance dividers with segments the pattern cannot centre, separate and in series" -body {
    set found {}
    foreach {name params} $dividers {
        set odd 0
        foreach units [dict get $params ratio] { if {$units % 2} { incr odd } }
        set separate [expr {[dict exists $params separate] ? [dict get $params separate] : 0}]
        if {$odd && [dict get $params w_um] == 5.73 && [dict get $params l_um] < 2.0} { dict incr found $separate }
    }
    list [dict get $found 0] [dict get $found 1]
} -result {1 5}
# --- PNP arrays ----------------------------------------------------------------

test check-pnparray-no-spacing "a pnparray without spacing_um is refused" -body {
    sweep::check_entries [with_entry pnparray_extra pnparray {device pnp_05v5 unit W0p68L0p68 dummies 1}]
} -returnCodes error -result {sweep: cell 'pnparray_extra' (pnparray) lacks parameter 'spacing_um'}

test generated-pnp-bench "primitives/benches/pnparray.spice is what the sweep writes now, its generator named first" -body {
    set text [slurp [file join $root primitives benches pnparray.spice]]
    list [string equal $text [sweep::pnparray_bench [sweep::all_entries]]] \
        [string match -nocase {*generated by primitives/sweep.tcl*} [lindex [split $text \n] 0]]
} -result {1 1}

test generated-pnp-cells "the PNP bench holds every swept array, and only those, once each" -body {
    set deck [slurp [file join $root primitives benches pnparray.spice]]
    set benched [regexp -all -inline -line {^\* (\S+) output dvbe$} $deck]
    set benched [lmap {line cell} $benched {set cell}]
    expr {$benched eq [dict keys [entries_of pnparray]]}
} -result 1

set arrays [entries_of pnparray]

test cover-pnp-count "at least ten PNP arrays, each named pnparray_..." -body {
    list [expr {[dict size $arrays] >= 10}] \
        [llength [lsearch -all -not -glob [dict keys $arrays] pnparray_*]]
} -result {1 0}

test cover-pnp-units "both kit units, each with and without the dummy ring" -body {
    lsort -unique [lmap params [dict values $arrays] {list [dict get $params unit] [dict get $params dummies]}]
} -result {{W0p68L0p68 0} {W0p68L0p68 1} {W3p40L3p40 0} {W3p40L3p40 1}}

test cover-pnp-spacing "spacings from nwell.2a to 10 um, both ends present, three or more, one of an odd number of grid steps" -body {
    set spacings [lsort -unique -real [lmap params [dict values $arrays] {dict get $params spacing_um}]]
    set odd 0
    foreach spacing $spacings {
        if {round($spacing * 1000) % 10 == 5} { incr odd }
    }
    list [expr {[lindex $spacings 0] == 1.27}] [expr {[lindex $spacings end] == 10}] \
        [expr {[llength $spacings] >= 3}] [expr {$odd >= 1}]
} -result {1 1 1 1}

test cover-pnp-spacing-units "each unit at three spacings or more" -body {
    set per_unit {}
    foreach params [dict values $arrays] {
        dict set per_unit [dict get $params unit] [dict get $params spacing_um] 1
    }
    lsort [lmap {unit spacings} $per_unit { list $unit [expr {[dict size $spacings] >= 3}] }]
} -result {{W0p68L0p68 1} {W3p40L3p40 1}}

# --- the bias buses --------------------------------------------------------------

set buses [entries_of biasbus]

test generated-bus-bench "primitives/benches/biasbus.spice is what the sweep writes now, its header naming the sweep" -body {
    set text [slurp [file join $root primitives benches biasbus.spice]]
    list [string equal $text [sweep::biasbus_bench [sweep::all_entries]]] \
        [string match -nocase {*generated by primitives/sweep.tcl*} [lindex [split $text \n] 0]]
} -result {1 1}

# Each bus prints one figure per neighbour of its middle line: one of two
# lines, two of more.
test generated-bus-cells "the bus bench holds every swept bus, and only those, with one output per neighbour" -body {
    set deck [slurp [file join $root primitives benches biasbus.spice]]
    set benched {}
    foreach {line cell} [regexp -all -inline -line {^\* (\S+) output l\d+$} $deck] { dict incr benched $cell }
    set expected {}
    dict for {name params} $buses { dict set expected $name [expr {[dict get $params lines] == 2 ? 1 : 2}] }
    expr {$benched eq $expected}
} -result 1

test generated-bus-parasitics "each swept bus, and nothing else, has a cell table with parasitics c, and a comment says why" -body {
    set text [slurp [file join $root signoff primitives.cells.toml]]
    set tables [regexp -all -inline {\[\[cell\]\]\nname = "([a-z0-9_]+)"\nparasitics = "c"\n} $text]
    list [expr {[lmap {table name} $tables { set name }] eq [dict keys $buses]}] \
        [llength [regexp -all -inline {\[\[cell\]\]} $text]] [expr {[dict size $buses] > 0}] \
        [regexp {# Buses are extracted with capacitance only \("c"\): Magic 8\.3\.629's resistance\n# extraction \(extresist\) crashes on a metal resistor} $text]
} -result [list 1 [dict size $buses] 1 1]

test generated-bus-listed "every swept bus is in the cell list" -body {
    set text [slurp [file join $root signoff primitives.cells.toml]]
    set missing {}
    dict for {name params} $buses {
        if {![regexp "\n    \"$name\",\n" $text]} { lappend missing $name }
    }
    set missing
} -result {}

test check-bus-no-pitch "a bus without stitch_pitch_um is refused" -body {
    sweep::check_entries [with_entry biasbus_extra biasbus {lines 2 length_um 100 line_width_um 0.3}]
} -returnCodes error -result {sweep: cell 'biasbus_extra' (biasbus) lacks parameter 'stitch_pitch_um'}

test cover-bus-count "at least ten buses, each named biasbus_..." -body {
    list [expr {[dict size $buses] >= 10}] [llength [lsearch -all -not -glob [dict keys $buses] biasbus_*]]
} -result {1 0}

test cover-bus-lines "buses of 2 to 8 lines, every count present" -body {
    lsort -unique -integer [lmap params [dict values $buses] {dict get $params lines}]
} -result {2 3 4 5 6 7 8}

test cover-bus-length "bus lengths from tens to hundreds of um: 10 and 1000 um both present, and 100 um or more at least three times" -body {
    set lengths [lmap params [dict values $buses] {dict get $params length_um}]
    set long [llength [lmap v $lengths { if {$v >= 100} { set v } else continue }]]
    list [tcl::mathfunc::min {*}$lengths] [tcl::mathfunc::max {*}$lengths] [expr {$long >= 3}]
} -result {10 1000 1}

test cover-bus-widths "line widths 0.3 and 1 um each at least three times, and the narrowest, 0.14 um" -body {
    set widths [lmap params [dict values $buses] {expr {double([dict get $params line_width_um])}}]
    list [expr {[llength [lsearch -all -real $widths 0.3]] >= 3}] [expr {[llength [lsearch -all -real $widths 1.0]] >= 3}] \
        [expr {0.14 in $widths}]
} -result {1 1 1}

test cover-bus-pitches "stitch pitches 5 and 20 um each at least three times, and the shortest, 0.74 um" -body {
    set pitches [lmap params [dict values $buses] {expr {double([dict get $params stitch_pitch_um])}}]
    list [expr {[llength [lsearch -all -real $pitches 5.0]] >= 3}] [expr {[llength [lsearch -all -real $pitches 20.0]] >= 3}] \
        [expr {0.74 in $pitches}]
} -result {1 1 1}

test cover-bus-shielded "every swept bus has its shields (bus_isolation judges shielded buses)" -body {
    lsort -unique [lmap params [dict values $buses] {expr {[dict exists $params shield] ? [dict get $params shield] : 1}}]
} -result 1

test cover-bus-off-grid "a bus with sizes off round values on the 5 nm grid" -body {
    set odd 0
    foreach params [dict values $buses] {
        foreach key {length_um line_width_um spacing_um shield_width_um stitch_pitch_um} {
            if {[dict exists $params $key] && round([dict get $params $key] * 1000) % 10 == 5} { incr odd }
        }
    }
    expr {$odd >= 3}
} -result 1

cleanupTests
