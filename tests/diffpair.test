# needs: magic

# Magic leaves its own command-line words in argv, which tcltest would read as
# its options.
set argv {}
set argc 0
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
# A suite that cannot load what it tests fails at once rather than leaving
# Magic at its prompt.
if {[catch {
    lappend auto_path [file join $root andbias]
    package require andbias
} message]} {
    puts "diffpair.test: cannot load the package: $message"
    exit 1
}

# Every cell drawn here goes to a folder of this process, removed at the end.
set out_dir [file join /tmp andbias-tests-[pid] diffpair]
file delete -force $out_dir
file mkdir $out_dir

# Which of the cell's two output files exist.
proc files_of {cell} {
    global out_dir
    set found {}
    if {[file exists [file join $out_dir mag $cell.mag]]} { lappend found mag }
    if {[file exists [file join $out_dir spice $cell.spice]]} { lappend found spice }
    return $found
}

# Runs a script that should refuse to draw `cell`: its result as it is, except
# that an output file of the cell turns it into an error saying so.
proc refused {cell script} {
    set code [catch {uplevel 1 $script} message]
    set left [files_of $cell]
    if {[llength $left]} {
        return -code error "wrote $left of $cell (return code $code: $message)"
    }
    return -code $code $message
}

proc pair_params {args} {
    return [dict merge {device nfet_01v8 w_um 1.0 l_um 0.5 fingers 4 rows 2} \
                $args [list out_dir $::out_dir]]
}

# Parses the cell's subcircuit and compares it with the pair's formula: k =
# fingers / rows of each device in a row, (rows + 2) * (2k + 2) fingers in
# all; M1 D1 G1 S B and M2 D2 G2 S B with m = fingers, W = w_um, L = l_um,
# nf=1; dummies the rest, on S; ports D1 D2 G1 G2 S B. Returns the
# disagreements; empty when all agree.
proc spice_audit {result device w_um l_um fingers rows} {
    set problems {}
    set k [expr {$fingers / $rows}]
    set dummies [expr {($rows + 2) * (2 * $k + 2) - 2 * $fingers}]
    set expected [dict create XM1 [list D1 G1 S B $fingers] XM2 [list D2 G2 S B $fingers] \
        XDUMMY [list S S S B $dummies]]

    set f [open [dict get $result spice]]
    set text [read $f]
    close $f
    set subckt_ports "(no .subckt line)"
    set seen {}
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} {
            set subckt_ports [lrange $line 2 end]
            continue
        }
        if {![string match X* $line]} continue
        set name [lindex $line 0]
        if {![dict exists $expected $name]} {
            lappend problems "unexpected device line: $line"
            continue
        }
        lappend seen $name
        lassign [dict get $expected $name] d g s b m
        if {[lrange $line 1 4] ne [list $d $g $s $b]} {
            lappend problems "$name nets [lrange $line 1 4], expected $d $g $s $b"
        }
        if {[lindex $line 5] ne "sky130_fd_pr__$device"} {
            lappend problems "$name model [lindex $line 5]"
        }
        set values {}
        foreach word [lrange $line 6 end] {
            if {![regexp {^(\w+)=(.*)$} $word -> key value]} {
                lappend problems "$name: unparsed word '$word'"
                continue
            }
            dict set values $key $value
        }
        foreach {key want} [list L $l_um W $w_um nf 1 m $m] {
            if {![dict exists $values $key]} {
                lappend problems "$name has no $key="
            } elseif {![string is double -strict [dict get $values $key]]
                      || abs([dict get $values $key] - $want) > 1e-9} {
                lappend problems "$name $key=[dict get $values $key], expected $want"
            }
        }
    }
    if {$subckt_ports ne {D1 D2 G1 G2 S B}} {
        lappend problems "ports $subckt_ports, expected D1 D2 G1 G2 S B"
    }
    foreach name [dict keys $expected] {
        if {[llength [lsearch -all -exact $seen $name]] != 1} {
            lappend problems "$name appears [llength [lsearch -all -exact $seen $name]] times"
        }
    }
    if {[dict get $result dummies] != $dummies} {
        lappend problems "result dummies [dict get $result dummies], expected $dummies"
    }
    set counts [lmap dev [dict get $result devices] {dict get $dev fingers}]
    if {$counts ne [list $fingers $fingers]} {
        lappend problems "result fingers $counts, expected $fingers $fingers"
    }
    return $problems
}

# The grid against the pattern's rules: each row holds k fingers of each
# device in ABBA groups, with AB at the end for an odd k; each odd row is the
# row below with A and B exchanged, which for an odd k is also its reverse;
# both devices are centred exactly when k or the row count is even. Returns
# the disagreements.
proc pattern_audit {pattern fingers rows} {
    set problems {}
    set k [expr {$fingers / $rows}]
    set first {}
    for {set i 0} {$i < $k / 2} {incr i} { lappend first 0 1 1 0 }
    if {$k % 2} { lappend first 0 1 }
    set grid [dict get $pattern grid]
    if {[llength $grid] != $rows} { lappend problems "[llength $grid] rows, expected $rows" }
    set r 0
    foreach row $grid {
        set want [expr {$r % 2 ? [lmap slot $first { expr {1 - $slot} }] : $first}]
        if {$row ne $want} { lappend problems "row $r is $row, expected $want" }
        if {$r % 2 && $k % 2 && $row ne [lreverse $first]} { lappend problems "row $r is not the reverse of row 0" }
        incr r
    }
    set both [expr {$k % 2 == 0 || $rows % 2 == 0}]
    if {[dict get $pattern centred] ne [list $both $both]} {
        lappend problems "centred [dict get $pattern centred], expected $both $both"
    }
    if {[llength [dict get $pattern notes]] != !$both} {
        lappend problems "notes '[dict get $pattern notes]'"
    }
    return $problems
}

# --- the pattern, without drawing --------------------------------------------

test pattern-all "every fingers 1 to 16 on every row count 1 to 4 that divides it follows the rules" -body {
    set problems {}
    for {set rows 1} {$rows <= 4} {incr rows} {
        for {set fingers $rows} {$fingers <= 16} {incr fingers $rows} {
            foreach problem [pattern_audit [andbias::diffpair::pattern $fingers $rows] $fingers $rows] {
                lappend problems "$fingers on $rows: $problem"
            }
        }
    }
    set problems
} -result {}

# Hand calculation: ABBAAB puts A at 0, 3, 4 and B at 1, 2, 5 about the centre
# 2.5, so A sits 1/6 pitch left of it and B 1/6 right, 1/3 apart.
test pattern-odd-row "3 fingers on 1 row: ABBAAB, centroids 1/3 pitch apart, and a note says so" -body {
    set pattern [andbias::diffpair::pattern 3 1]
    list [dict get $pattern grid] [dict get $pattern centroids] [dict get $pattern centred] \
        [string match "*lie 0.333 unit pitches apart*" [dict get $pattern notes]]
} -result {{{0 1 1 0 0 1}} {{-0.1667 0.0000} {0.1667 0.0000}} {0 0} 1}

test pattern-even-two-rows "2 fingers a row on 2 rows: ABBA, then BAAB, not ABBA again" -body {
    dict get [andbias::diffpair::pattern 4 2] grid
} -result {{0 1 1 0} {1 0 0 1}}

test pattern-odd-two-rows "3 fingers a row on 2 rows: the second row reversed puts both centroids on the centre" -body {
    set pattern [andbias::diffpair::pattern 6 2]
    list [dict get $pattern grid] [dict get $pattern centroids] [dict get $pattern centred] [dict get $pattern notes]
} -result {{{0 1 1 0 0 1} {1 0 0 1 1 0}} {{0.0000 0.0000} {0.0000 0.0000}} {1 1} {}}

test pattern-one-finger "1 finger on 1 row: AB, a whole pitch apart" -body {
    set pattern [andbias::diffpair::pattern 1 1]
    list [dict get $pattern grid] [dict get $pattern centred] \
        [string match "*lie 1.000 unit pitches apart*" [dict get $pattern notes]]
} -result {{{0 1}} {0 0} 1}

# --- refusals, each just past its limit, and the limit drawn -----------------

test l-past "L 0.345 um is refused" -body {
    refused p_l0p345 { andbias::diffpair p_l0p345 [pair_params l_um 0.345] }
} -returnCodes error -match glob -result {l_um: *0.35*}

test l-limit "L 0.35 um is drawn" -body {
    andbias::diffpair p_l0p35 [pair_params l_um 0.35]
    files_of p_l0p35
} -result {mag spice}

test l-past-lvt "pfet_01v8_lvt at L 0.345 um is refused" -body {
    refused p_lvt_l0p345 { andbias::diffpair p_lvt_l0p345 [pair_params device pfet_01v8_lvt l_um 0.345] }
} -returnCodes error -match glob -result {l_um: *0.35*}

foreach {key value} {l_um 0.502 w_um 1.001} {
    test grid-$key-$value "$key $value, off the 5 nm grid, is refused" -body {
        set cell p_grid_[string map {. p} $key$value]
        refused $cell { andbias::diffpair $cell [pair_params $key $value] }
    } -returnCodes error -result "$key: expected a multiple of the 0.005 um manufacturing grid, got $value"
}

test l-past-bins "L 20.25 um, past the longest model bin, is refused" -body {
    refused p_l20p25 { andbias::diffpair p_l20p25 [pair_params l_um 20.25 fingers 1 rows 1] }
} -returnCodes error -match glob -result {l_um: no model bin of nfet_01v8 holds L 20.25 um*20.2*}

test w-past "W 0.415 um, below the narrowest model bin, is refused" -body {
    refused p_w0p415 { andbias::diffpair p_w0p415 [pair_params w_um 0.415] }
} -returnCodes error -match glob -result {w_um: no model bin*0.42*}

test w-limit "W 0.42 um is drawn" -body {
    andbias::diffpair p_w0p42 [pair_params w_um 0.42]
    files_of p_w0p42
} -result {mag spice}

test device-nokit "device nokit is refused" -body {
    refused p_nokit { andbias::diffpair p_nokit [pair_params device nokit] }
} -returnCodes error -match glob -result {device: *nokit*}

test fingers-zero "0 fingers are refused" -body {
    refused p_f0 { andbias::diffpair p_f0 [pair_params fingers 0 rows 1] }
} -returnCodes error -result {fingers: expected an integer 1 to 100 (fingers of each device), got '0'}

test fingers-one "1 finger of each device is drawn" -body {
    andbias::diffpair p_f1 [pair_params fingers 1 rows 1]
    files_of p_f1
} -result {mag spice}

test fingers-most "100 fingers of each device on 1 row are drawn" -body {
    andbias::diffpair p_f100 [pair_params fingers 100 rows 1]
    files_of p_f100
} -result {mag spice}

test fingers-past "101 fingers of each device are refused" -body {
    refused p_f101 { andbias::diffpair p_f101 [pair_params fingers 101 rows 1] }
} -returnCodes error -match glob -result {fingers: expected an integer 1 to 100*}

test fingers-garbled "a finger count that is no integer is refused" -body {
    refused p_fx { andbias::diffpair p_fx [pair_params fingers 2.5 rows 1] }
} -returnCodes error -match glob -result {fingers: *}

test rows-zero "0 rows are refused" -body {
    refused p_r0 { andbias::diffpair p_r0 [pair_params fingers 4 rows 0] }
} -returnCodes error -result {rows: expected an integer 1 to 4, got '0'}

test rows-four "4 rows are drawn" -body {
    andbias::diffpair p_r4 [pair_params fingers 4 rows 4]
    files_of p_r4
} -result {mag spice}

test rows-five "5 rows are refused" -body {
    refused p_r5 { andbias::diffpair p_r5 [pair_params fingers 5 rows 5] }
} -returnCodes error -result {rows: expected an integer 1 to 4, got '5'}

test fingers-not-multiple "6 fingers on 4 rows are refused, naming both" -body {
    refused p_f6_r4 { andbias::diffpair p_f6_r4 [pair_params fingers 6 rows 4] }
} -returnCodes error -result {fingers: expected a multiple of rows (4), so that each row holds as many fingers of M1 as of M2, got 6}

test fingers-multiple "8 fingers on 4 rows are drawn" -body {
    andbias::diffpair p_f8_r4 [pair_params fingers 8 rows 4]
    files_of p_f8_r4
} -result {mag spice}

test unknown-parameter "a misspelt parameter is refused" -body {
    refused p_width { andbias::diffpair p_width [pair_params width 1.0] }
} -returnCodes error -match glob -result {width: not a parameter of diffpair*}

# --- drawn pairs --------------------------------------------------------------

# Sizes of the sweep and others off round values: each draws with no error in
# Magic's DRC, its subcircuit follows the formula, and where the pattern puts
# both centroids on the centre the drawing does too, to 1 nm.
foreach {case device w_um l_um fingers rows} {
    n_1_1            nfet_01v8     1.0    0.35   1  1
    n_0p425_0p355    nfet_01v8     0.425  0.355  3  1
    n_3p82_3p425     nfet_01v8     3.82   3.425  4  2
    p_0p42_0p35      pfet_01v8     0.42   0.35   8  1
    p_0p875_0p665    pfet_01v8     0.875  0.665  9  3
    p_4_4            pfet_01v8     4.0    4.0    3  3
    lvt_1_0p35       pfet_01v8_lvt 1.0    0.35   6  2
    lvt_0p5_1        pfet_01v8_lvt 0.5    1.0    12 4
    lvt_ota          pfet_01v8_lvt 10.0   0.5    10 2
    n_16_4           nfet_01v8     1.0    0.5    16 4
} {
    test drawn-$case "$device W $w_um L $l_um, $fingers fingers on $rows rows: DRC, subcircuit, centroids" -body {
        set result [andbias::diffpair p_$case [pair_params device $device w_um $w_um l_um $l_um \
            fingers $fingers rows $rows]]
        magic::drc on
        set errors [andbias::draw::drc_places 1]
        magic::drc off
        set centroids [dict get $result centroids_um]
        set apart_nm [expr {round(1000 * abs([lindex [dict get $centroids M1] 0] - [lindex [dict get $centroids M2] 0]))
                            + round(1000 * abs([lindex [dict get $centroids M1] 1] - [lindex [dict get $centroids M2] 1]))}]
        set centred [dict get $result centred]
        list $errors [spice_audit $result $device $w_um $l_um $fingers $rows] \
            [expr {$centred eq {1 1} ? ($apart_nm <= 1 ? "together" : "apart by $apart_nm nm") : "not centred"}]
    } -result [list {} {} [expr {($fingers / $rows) % 2 == 0 || $rows % 2 == 0 ? "together" : "not centred"}]]
}

test result-keys "the result holds mosarray's keys and the pattern, centred and notes" -body {
    set result [andbias::diffpair p_keys [pair_params]]
    set missing {}
    foreach key {name mag spice ports bbox devices dummies centroids_um unit_pitch_um row_pitch_um
                 pattern centred notes} {
        if {![dict exists $result $key]} { lappend missing $key }
    }
    list $missing [lsort [dict keys [dict get $result ports]]] [dict get $result centred]
} -result {{} {B D1 D2 G1 G2 S} {1 1}}

test ports-layers "D1 D2 G1 G2 S on metal3 spines, B on the ring's metal1" -body {
    set result [andbias::diffpair p_layers [pair_params]]
    lmap net {D1 D2 G1 G2 S B} { lindex [dict get $result ports $net] 0 }
} -result {metal3 metal3 metal3 metal3 metal3 metal1}

test lu-past "pfet_01v8_lvt W 26.605 um on one row is refused by w_um with the width LU.3 allows" -body {
    refused lu_past { andbias::diffpair lu_past [pair_params device pfet_01v8_lvt w_um 26.605 l_um 1.65 fingers 2 rows 1] }
} -returnCodes error -match glob -result {w_um: expected at most 26.6 um for pfet_01v8_lvt in this array, got 26.605: *(LU.3, under 15.0 um)}

test lu-limit "pfet_01v8_lvt W 26.6 um on one row is drawn" -body {
    andbias::diffpair lu_limit [pair_params device pfet_01v8_lvt w_um 26.6 l_um 1.65 fingers 2 rows 1]
    files_of lu_limit
} -result {mag spice}

test lu-nfet "nfet_01v8 W 50 um is refused by LU.2" -body {
    refused lu_nfet { andbias::diffpair lu_nfet [pair_params w_um 50 l_um 1.65 fingers 2 rows 1] }
} -returnCodes error -match glob -result {w_um: expected at most * um for nfet_01v8 in this array, got 50: *(LU.2, under 15.0 um)}

file delete -force [file dirname $out_dir]
cleanupTests
exit
