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
    set ::sweep_no_main 1
    source [file join $root primitives sweep.tcl]
} message]} {
    puts "mirror.test: cannot load the package or the sweep: $message"
    exit 1
}

# Every cell drawn here goes to a folder of this process, removed at the end.
set out_dir [file join /tmp andbias-tests-[pid] mirror]
file delete -force $out_dir
file mkdir $out_dir

# the reference's main array as the plan shapes it, and an older shape with
# three single units
set thirteen {4 4 2 2 2 4 4 4 4 4 4 4 4}
set three_singles {4 4 1 1 1 4 4 4 4 4 4 4 4}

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

proc mirror_params {args} {
    return [dict merge {device nfet_01v8 w_um 1.0 l_um 0.5 ratio {1 8} rows 3} \
                $args [list out_dir $::out_dir]]
}

# Parses the cell's subcircuit and compares it with the array formula: cols =
# ceil(sum(ratio) / rows); (rows + 2) * (cols + 2) fingers in all; device Mk
# with m = ratio(k), W = w_um, L = l_um, nf=1; dummies the rest; ports D1..Dn
# G S B. Returns the disagreements; empty when all agree.
proc spice_audit {result device w_um l_um ratio rows} {
    set problems {}
    set n [llength $ratio]
    set units [tcl::mathop::+ {*}$ratio]
    set cols [expr {int(ceil(double($units) / $rows))}]
    set dummies [expr {($rows + 2) * ($cols + 2) - $units}]
    set ports {}
    for {set k 1} {$k <= $n} {incr k} { lappend ports D$k }
    lappend ports G S B

    set expected {}
    set k 1
    foreach m $ratio {
        dict set expected XM$k [list D$k G S B $m]
        incr k
    }
    dict set expected XDUMMY [list S S S B $dummies]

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
    if {$subckt_ports ne $ports} {
        lappend problems "ports $subckt_ports, expected $ports"
    }
    foreach name [dict keys $expected] {
        if {[llength [lsearch -all -exact $seen $name]] != 1} {
            lappend problems "$name appears [llength [lsearch -all -exact $seen $name]] times"
        }
    }
    if {[dict get $result dummies] != $dummies} {
        lappend problems "result dummies [dict get $result dummies], expected $dummies"
    }
    set fingers [lmap dev [dict get $result devices] {dict get $dev fingers}]
    if {$fingers ne $ratio} {
        lappend problems "result fingers $fingers, expected $ratio"
    }
    return $problems
}

# Ports D1..Dn G S B, each a rectangle of positive area: metal3 on the spines,
# metal1 for B. Returns the disagreements.
proc port_audit {result n} {
    set problems {}
    set want {}
    for {set k 1} {$k <= $n} {incr k} { lappend want D$k }
    lappend want G S B
    set ports [dict get $result ports]
    if {[lsort [dict keys $ports]] ne [lsort $want]} {
        lappend problems "ports [dict keys $ports], expected $want"
    }
    dict for {net rect} $ports {
        set layer [expr {$net eq "B" ? "metal1" : "metal3"}]
        if {[llength $rect] != 5} {
            lappend problems "$net: '$rect' is not {layer x1 y1 x2 y2}"
            continue
        }
        lassign $rect got x1 y1 x2 y2
        if {$got ne $layer} { lappend problems "$net on $got, expected $layer" }
        if {!($x2 > $x1 && $y2 > $y1)} { lappend problems "$net: empty rectangle $rect" }
    }
    return $problems
}

# Every device the pattern reports centred must have its drawn centroid within
# half a unit pitch (x) and half a row pitch (y) of the centre of the working
# fingers. Returns the devices outside, with their offsets and limits.
# Offsets and pitches come rounded to 1 nm, so a device exactly on a half-pitch
# limit may read up to 0.5 nm beyond it; the comparison is made in whole
# nanometres, 2 |offset| <= pitch + 1, so that no binary fraction decides it.
proc centroid_audit {result} {
    set problems {}
    set pitch_nm(x) [expr {round([dict get $result unit_pitch_um] * 1000)}]
    set pitch_nm(y) [expr {round([dict get $result row_pitch_um] * 1000)}]
    set centroids [dict get $result centroids_um]
    set k 1
    foreach centred [dict get $result centred] {
        if {![dict exists $centroids M$k]} {
            lappend problems "M$k has no centroid"
        } elseif {$centred} {
            foreach axis {x y} offset [dict get $centroids M$k] {
                set offset_nm [expr {round(abs($offset) * 1000)}]
                if {2 * $offset_nm > $pitch_nm($axis) + 1} {
                    lappend problems [format "M%d d%s %s um beyond half of %.3f um" \
                        $k $axis $offset [expr {$pitch_nm($axis) / 1000.0}]]
                }
            }
        }
        incr k
    }
    return $problems
}

# --- the audits above, on made-up results -----------------------------------

set fake_row {unit_pitch_um 0.630 row_pitch_um 3.955 centred {1 1}}

test audit-at-limit "offsets of half a pitch, rounded up to 1 nm, pass" -body {
    centroid_audit [dict merge $fake_row {centroids_um {M1 {-0.315 -1.978} M2 {0.315 1.978}}}]
} -result {}

test audit-past-x "1 nm beyond half the unit pitch fails, on either side" -body {
    centroid_audit [dict merge $fake_row {centroids_um {M1 {-0.316 0.000} M2 {0.000 0.000}}}]
} -result {{M1 dx -0.316 um beyond half of 0.630 um}}

test audit-past-y "1 nm beyond half the row pitch fails" -body {
    centroid_audit [dict merge $fake_row {centroids_um {M1 {0.000 0.000} M2 {0.000 1.979}}}]
} -result {{M2 dy 1.979 um beyond half of 3.955 um}}

test audit-uncentred "a device the pattern reports off centre is not judged" -body {
    centroid_audit [dict merge $fake_row {centred {0 1} centroids_um {M1 {2.000 5.000} M2 {0.000 0.000}}}]
} -result {}

test audit-no-centroid "a device without a centroid fails" -body {
    centroid_audit [dict merge $fake_row {centroids_um {M1 {0.000 0.000}}}]
} -result {{M2 has no centroid}}

test audit-ports "a port on the wrong layer and a missing port fail" -body {
    port_audit {ports {D1 {metal3 0 0 1 1} D2 {metal1 0 0 1 1} G {metal3 0 0 1 1}
                       B {metal1 0 0 1 1}}} 2
} -result {{ports D1 D2 G B, expected D1 D2 G S B} {D2 on metal1, expected metal3}}

test audit-spice-garbled "a garbled subcircuit fails the formula" -body {
    spice_audit [dict create spice [file join $root tests cases mirror_garbled.spice] \
        dummies 16 devices {{fingers 1} {fingers 8}}] nfet_01v8 1.0 0.5 {1 8} 3
} -result {{XM1 L=1, expected 0.5} {XM1 W=0.5, expected 1.0} {XM2 m=eight, expected 8} {XDUMMY appears 0 times}}

test audit-spice-missing "a subcircuit file that is not there is an error" -body {
    spice_audit [dict create spice [file join $out_dir none.spice] \
        dummies 16 devices {{fingers 1} {fingers 8}}] nfet_01v8 1.0 0.5 {1 8} 3
} -returnCodes error -match glob -result {couldn't open*}

# --- mirror refusals, each just past its limit, and the limit drawn ----------

test l-past "L 0.34 um is refused" -body {
    refused m_l034 { andbias::mirror m_l034 [mirror_params l_um 0.34] }
} -returnCodes error -match glob -result {l_um: *0.35*}

test row-units-past "{100 101} on 1 row, 201 units in a row, is refused by rows with the bound" -body {
    refused m_row201 { andbias::mirror m_row201 [mirror_params w_um 0.42 l_um 0.35 ratio {100 101} rows 1] }
} -returnCodes error -result {rows: expected 2 to 8 for ratio {100 101}, 201 units with at most 200 in a row, got 1}

test row-units-table "{128 128} on 1 row, the table's 256 units, is refused by rows; on 2 rows it is drawn" -body {
    set code [catch {andbias::mirror m_row256 [mirror_params w_um 0.42 l_um 0.35 ratio {128 128} rows 1]} message]
    andbias::mirror m_row256_2 [mirror_params w_um 0.42 l_um 0.35 ratio {128 128} rows 2]
    list $code $message [files_of m_row256] [files_of m_row256_2]
} -result {1 {rows: expected 2 to 8 for ratio {128 128}, 256 units with at most 200 in a row, got 1} {} {mag spice}}

test row-units-limit "{100 100} on 1 row, 200 units in a row, is drawn" -body {
    set result [andbias::mirror m_row200 [mirror_params w_um 0.42 l_um 0.35 ratio {100 100} rows 1]]
    list [files_of m_row200] [lmap d [dict get $result devices] { dict get $d fingers }]
} -result {{mag spice} {100 100}}

test l-limit "L 0.35 um is drawn" -body {
    andbias::mirror m_l035 [mirror_params l_um 0.35]
    files_of m_l035
} -result {mag spice}

# The 5 nm manufacturing grid, both parameters, each side of a grid point.
foreach {key value} {l_um 0.500 l_um 0.505 w_um 1.000 w_um 1.005} {
    test grid-$key-$value "$key $value, on the grid, is drawn" -body {
        set cell m_grid_[string map {. p} $key$value]
        andbias::mirror $cell [mirror_params w_um 1.0 l_um 0.5 $key $value ratio {1 2} rows 1]
        files_of $cell
    } -result {mag spice}
}
foreach {key value} {l_um 0.501 l_um 0.504 l_um 0.502 w_um 1.001 w_um 1.004} {
    test grid-$key-$value "$key $value, off the grid, is refused" -body {
        set cell m_grid_[string map {. p} $key$value]
        refused $cell { andbias::mirror $cell [mirror_params w_um 1.0 l_um 0.5 $key $value ratio {1 2} rows 1] }
    } -returnCodes error -result "$key: expected a multiple of the 0.005 um manufacturing grid, got $value"
}

test l-past-bins "L 20.25 um, past the longest model bin, is refused" -body {
    refused m_l2025 { andbias::mirror m_l2025 [mirror_params l_um 20.25 ratio {1 1} rows 1] }
} -returnCodes error -match glob -result {l_um: no model bin of nfet_01v8 holds L 20.25 um*20.2*}

test l-longest-bin "L 20.2 um, the longest model bin, is drawn" -body {
    andbias::mirror m_l202 [mirror_params l_um 20.2 ratio {1 1} rows 1]
    files_of m_l202
} -result {mag spice}

# Sizes typed as a user might, away from round values: each draws with no
# error in Magic's DRC. The sweep signs off the first three and a size grid.
foreach {case device w_um l_um ratio rows} {
    n_0p425_0p355   nfet_01v8     0.425  0.355  {1 3}             1
    lvt_0p875_0p665 pfet_01v8_lvt 0.875  0.665  {3 1 2}           2
    n_3p82_3p425    nfet_01v8     3.82   3.425  {8 2 6 4 6 4 3}   2
    p_0p555_0p995   pfet_01v8     0.555  0.995  {1 8}             3
    p_7p005_0p355   pfet_01v8     7.005  0.355  {2 2}             1
    n_0p545_1p005   nfet_01v8     0.545  1.005  {1 1 1 1}         2
    lvt_0p435_0p355 pfet_01v8_lvt 0.435  0.355  {1 4}             2
    lvt_2p995_7p995 pfet_01v8_lvt 2.995  7.995  {1 2}             1
    n_5p005_0p505   nfet_01v8     5.005  0.505  {1 8}             3
    p_1p015_2p005   pfet_01v8     1.015  2.005  {3 5}             2
    n_0p42_19p995   nfet_01v8     0.42   19.995 {1 1}             1
    p_0p995_4p005   pfet_01v8     0.995  4.005  {1 2 3}           1
    lvt_12p345_1p235 pfet_01v8_lvt 12.345 1.235 {1 1}             1
} {
    test drc-$case "$device W $w_um L $l_um ratio [list $ratio] on $rows rows: no DRC error in Magic" -body {
        andbias::mirror m_drc_$case [mirror_params device $device w_um $w_um l_um $l_um ratio $ratio rows $rows]
        magic::drc on
        set errors [andbias::draw::drc_places 1]
        magic::drc off
        set errors
    } -result {}
}

test draw-off-grid "the drawing layer refuses an edge half a grid step off" -body {
    andbias::draw::new_cell d_off_grid
    andbias::draw::rect metal1 0 0 0.1725 0.17
} -returnCodes error -result {draw: coordinate 0.1725 um is off the 0.005 um grid}

test l-garbled "an L that is no number is refused" -body {
    refused m_lx { andbias::mirror m_lx [mirror_params l_um 0.5u] }
} -returnCodes error -match glob -result {l_um: *}

test w-past "W 0.41 um, below the narrowest model bin, is refused" -body {
    refused m_w041 { andbias::mirror m_w041 [mirror_params w_um 0.41] }
} -returnCodes error -match glob -result {w_um: *0.42*}

test w-limit "W 0.42 um is drawn" -body {
    andbias::mirror m_w042 [mirror_params w_um 0.42]
    files_of m_w042
} -result {mag spice}

foreach {case ratio} {
    zero     {1 0}
    negative {1 -1}
    letter   {1 x}
    fraction {1.5 2}
    empty    {}
    single   {4}
} {
    test ratio-$case "ratio [list $ratio] is refused" -body {
        refused m_ratio_$case { andbias::mirror m_ratio_$case [mirror_params ratio $ratio rows 1] }
    } -returnCodes error -match glob -result {ratio: *}
}

test rows-zero "0 rows are refused" -body {
    refused m_rows0 { andbias::mirror m_rows0 [mirror_params rows 0] }
} -returnCodes error -match glob -result {rows: *1 to 8*}

test rows-one "1 row is drawn" -body {
    andbias::mirror m_rows1 [mirror_params rows 1]
    files_of m_rows1
} -result {mag spice}

test rows-eight "8 rows are drawn" -body {
    andbias::mirror m_rows8 [mirror_params rows 8]
    files_of m_rows8
} -result {mag spice}

test rows-nine "9 rows are refused" -body {
    refused m_rows9 { andbias::mirror m_rows9 [mirror_params rows 9] }
} -returnCodes error -match glob -result {rows: *1 to 8*}

test rows-past-units "more rows than units are refused" -body {
    refused m_rows3 { andbias::mirror m_rows3 [mirror_params ratio {1 1} rows 3] }
} -returnCodes error -match glob -result {rows: *1 to 2*}

test rows-garbled "a row count that is no integer is refused" -body {
    refused m_rowsx { andbias::mirror m_rowsx [mirror_params rows 2.5] }
} -returnCodes error -match glob -result {rows: *}

test device-nokit "device nokit is refused" -body {
    refused m_nokit { andbias::mirror m_nokit [mirror_params device nokit] }
} -returnCodes error -match glob -result {device: *nokit*}

test unknown-parameter "a misspelt parameter is refused" -body {
    refused m_width { andbias::mirror m_width [mirror_params width 1.0] }
} -returnCodes error -match glob -result {width: not a parameter of mirror*}

# --- the subcircuit against the array formula --------------------------------

foreach {case device w_um l_um ratio rows} [list \
    n_1_8     nfet_01v8     2.0 1.0  {1 8}     3 \
    lvt_1_8   pfet_01v8_lvt 0.5 0.35 {1 8}     3 \
    n_main13  nfet_01v8     2.0 1.0  $thirteen 4 \
    lvt_main13 pfet_01v8_lvt 0.5 0.35 $thirteen 4] {
    test spice-$case "$device, ratio [list $ratio] on $rows rows: the subcircuit follows the formula" -body {
        set result [andbias::mirror m_spice_$case [mirror_params device $device \
            w_um $w_um l_um $l_um ratio $ratio rows $rows]]
        spice_audit $result $device $w_um $l_um $ratio $rows
    } -result {}
}

# --- the returned dict -------------------------------------------------------

test ports-1-8 "ratio {1 8}: ports D1 D2 G S B on metal" -body {
    port_audit [andbias::mirror m_ports_1_8 [mirror_params]] 2
} -result {}

test ports-main13 "the 13-device set: ports D1..D13 G S B on metal" -body {
    port_audit [andbias::mirror m_ports_13 [mirror_params ratio $thirteen rows 4]] 13
} -result {}

test centred-1-8 "ratio {1 8} on 3 rows: both devices centred, no notes" -body {
    set result [andbias::mirror m_centred_1_8 [mirror_params]]
    list [dict get $result centred] [dict get $result notes]
} -result {{1 1} {}}

test centred-main13 "the 13-device set on 4 rows: every device centred, no notes" -body {
    set result [andbias::mirror m_centred_13 [mirror_params ratio $thirteen rows 4]]
    list [lsort -unique [dict get $result centred]] [dict get $result notes]
} -result {1 {}}

# Four rows of eleven columns have only two slots within half a pitch of the
# centre, for three single-unit devices: one of them cannot be centred.
test notes-singles "three single units on 4 rows: the one device not centred is in notes" -body {
    set result [andbias::mirror m_notes_13 [mirror_params ratio $three_singles rows 4]]
    set off [lsearch -all -exact [dict get $result centred] 0]
    set notes [dict get $result notes]
    # the note may name the device by the pattern's index from 0 or as M1..Mn
    set named [regexp "device $off \\(|\\mM[expr {$off + 1}]\\M" [lindex $notes 0]]
    list [llength $off] [lindex $three_singles $off] [llength $notes] $named
} -result {1 1 1 1}

# --- layout centroids of the sweep's mirrors ---------------------------------

foreach {name kind params} $sweep::entries {
    if {$kind ne "mirror"} continue
    test centroid-$name "$name: every centred device's drawn centroid within half a pitch" -body {
        centroid_audit [andbias::mirror $name [dict merge $params [list out_dir $out_dir]]]
    } -result {}
}

# Hand calculation of one drawn centroid: a 1:1 mirror on one row draws M1 and
# M2 as two islands (their drains differ), each finger between an end strip
# (licon.11 + licon.1 + licon.5c = 0.285 um) and the break (difftap.3 =
# 0.27 um), so the two finger centres lie L + 2 x 0.285 + 0.27 apart and each
# centroid sits half of that from the centre: 0.595 um at L 0.35 um.
test centroid-hand-1-1 "ratio {1 1} on one row: centroids at -+0.595 um, as calculated" -body {
    set result [andbias::mirror m_hand_1_1 [mirror_params ratio {1 1} rows 1 l_um 0.35]]
    set c [dict get $result centroids_um]
    list [dict get $c M1] [dict get $c M2] [dict get $result unit_pitch_um]
} -result {{-0.595 0.000} {0.595 0.000} 1.190}

# --- mosarray refusals -------------------------------------------------------

set array_base [dict create device nfet_01v8 w_um 1.0 l_um 0.5 \
    devices {{name MA d DA g G s S} {name MB d DB g G s S}} grid {{0 1 1 0}} \
    dummy_net S body_net B ports {DA DB G S B} out_dir $out_dir]

test array-base "the unchanged array is drawn" -body {
    andbias::mosarray a_base $array_base
    files_of a_base
} -result {mag spice}

test array-grid-high "a grid entry one past the last device is refused" -body {
    refused a_high { andbias::mosarray a_high [dict replace $array_base grid {{0 1 2 0}}] }
} -returnCodes error -match glob -result {grid: *}

test array-grid-low "a grid entry of -2 is refused" -body {
    refused a_low { andbias::mosarray a_low [dict replace $array_base grid {{0 1 -2 0}}] }
} -returnCodes error -match glob -result {grid: *}

test array-grid-garbled "a grid entry that is no integer is refused" -body {
    refused a_letter { andbias::mosarray a_letter [dict replace $array_base grid {{0 1 x 0}}] }
} -returnCodes error -match glob -result {grid: *}

test array-ragged "rows of unequal length are refused" -body {
    refused a_ragged { andbias::mosarray a_ragged [dict replace $array_base grid {{0 1 1 0} {0 1 1}}] }
} -returnCodes error -match glob -result {grid: expected rows of equal length*}

test array-no-source "a device without an s key is refused" -body {
    refused a_nosource { andbias::mosarray a_nosource [dict replace $array_base \
        devices {{name MA d DA g G s S} {name MB d DB g G}}] }
} -returnCodes error -match glob -result {devices: *}

test array-no-dummy-net "an array without dummy_net is refused" -body {
    refused a_nodummy { andbias::mosarray a_nodummy [dict remove $array_base dummy_net] }
} -returnCodes error -match glob -result {dummy_net: *}

test array-share-two "share_sources 2 is refused" -body {
    refused a_share2 { andbias::mosarray a_share2 [dict replace $array_base share_sources 2] }
} -returnCodes error -match glob -result {share_sources: *}

test array-body-device "a body net that is also a device net is refused" -body {
    refused a_body { andbias::mosarray a_body [dict replace $array_base body_net S] }
} -returnCodes error -match glob -result {body_net: *}

# --- ring refusals -----------------------------------------------------------

set ring_base [dict create type p inner_w_um 1.0 inner_h_um 1.0 out_dir $out_dir]

test ring-limit "an empty p ring of 1 um inside is drawn" -body {
    andbias::ring r_limit $ring_base
    files_of r_limit
} -result {mag spice}

test ring-type "type nokit is refused" -body {
    refused r_nokit { andbias::ring r_nokit [dict replace $ring_base type nokit] }
} -returnCodes error -match glob -result {type: *nokit*}

test ring-inner-half "an inner side of 0.5 um is refused" -body {
    refused r_half { andbias::ring r_half [dict replace $ring_base inner_w_um 0.5] }
} -returnCodes error -match glob -result {inner_w_um: *1 to*}

test ring-inner-past "an inner side one grid step below 1 um is refused" -body {
    refused r_past { andbias::ring r_past [dict replace $ring_base inner_h_um 0.995] }
} -returnCodes error -match glob -result {inner_h_um: *1 to*}

test ring-n-device "an n-type test device in an n ring is refused" -body {
    refused r_ndev { andbias::ring r_ndev [dict replace $ring_base type n inner_w_um 4.0 \
        inner_h_um 4.0 device {device nfet_01v8 w_um 1.0 l_um 0.5}] }
} -returnCodes error -match glob -result {type: *}

file delete -force [file dirname $out_dir]
cleanupTests
exit
