# andbias::mosarray: rows of unit MOS fingers, each with its own D, G and S nets.

package provide andbias::mosarray 0.1
package require andbias::rules
package require andbias::draw
package require andbias::bins
package require andbias::spice
package require andbias::ring

namespace eval andbias::mosarray {
    # What each device type is drawn with in Magic.
    variable kinds {
        nfet_01v8     {gate nfet    diff ndiff contact ndc well none}
        pfet_01v8     {gate pfet    diff pdiff contact pdc well nwell}
        pfet_01v8_lvt {gate pfetlvt diff pdiff contact pdc well nwell}
    }
    variable defaults {
        device     nfet_01v8
        w_um       1.0
        l_um       0.5
        devices    {}
        grid       {}
        dummy_net  ""
        body_net   B
        ports      {}
        dummy_ends 1
        dummy_rows 1
        share_sources 1
        share_dummies 1
        out_dir    build
    }
    # The library's shortest gate: analog matching and output resistance,
    # not the kit's 0.15 um minimum, set it.
    variable min_l_um 0.35
    # Fingers in a row of the grid, dummies at the ends not counted.
    variable max_cols 200
    # Margins that no rule sets, in microns: between the widest row and the
    # first spine, around the working area inside the ring, and the slack
    # added to the row gap.
    variable spine_gap_um 0.6
    variable edge_um 0.1
    variable slack_um 0.05
}

proc andbias::mosarray::R {name} { andbias::rules::get $name }

# Geometry shared by every finger, from the rules table.
proc andbias::mosarray::geometry {} {
    set contact [R licon.1]
    set g [dict create contact $contact to_gate [R licon.11] end_overlap [R licon.5c]]
    dict set g shared_strip [expr {[R licon.11] + $contact + [R licon.11]}]
    dict set g end_strip [expr {max([R poly.7], [R licon.11] + $contact + [R licon.5c])}]
    # via1 and via2 as Magic draws them: the cut plus its enclosure
    dict set g via1_um [expr {[R via.1a] + 2 * [R via.4a]}]
    dict set g via1_extra [expr {[R via.5a] - [R via.4a]}]
    dict set g via2_um [expr {[R via2.1a] + 2 * [R via2.4]}]
    # the poly contact sits high enough that its local interconnect keeps li.3
    # from the strips' local interconnect, and licon.14 from the diffusion
    dict set g pc_offset [expr {max([R licon.14], ([R li.5] - [R licon.5c]) + [R li.3] + [R li.5])}]
    return $g
}

# One gate finger from x xg, length l, over the diffusion db..dt: the gate
# shape, poly end cap below, poly up to its contact, local interconnect from
# the contact up to the gate track at y_track, and an mcon there.
proc andbias::mosarray::draw_gate {kind xg l db dt y_track} {
    set geo [geometry]
    set contact [dict get $geo contact]
    # contact column on the grid: for an odd number of 5 nm steps in l the
    # gate's centre is half a step off it
    set xc [expr {[andbias::draw::floor_grid [expr {$xg + $l / 2.0 - $contact / 2.0}]] + $contact / 2.0}]
    andbias::draw::rect [dict get $kind gate] $xg $db [expr {$xg + $l}] $dt
    andbias::draw::rect poly $xg [expr {$db - [R poly.8]}] [expr {$xg + $l}] $db
    set pc_y0 [expr {$dt + [dict get $geo pc_offset]}]
    andbias::draw::rect poly $xg $dt [expr {$xg + $l}] [expr {$pc_y0 + $contact + [R licon.8a]}]
    andbias::draw::rect pc [expr {$xc - $contact / 2.0}] $pc_y0 [expr {$xc + $contact / 2.0}] [expr {$pc_y0 + $contact}]
    andbias::draw::rect locali [expr {$xc - $contact / 2.0}] [expr {$pc_y0 - [R li.5]}] \
        [expr {$xc + $contact / 2.0}] [expr {max($pc_y0 + $contact + [R li.5], $y_track + [R mcon.1] / 2.0)}]
    andbias::draw::rect mcon [expr {$xc - [R mcon.1] / 2.0}] [expr {$y_track - [R mcon.1] / 2.0}] \
        [expr {$xc + [R mcon.1] / 2.0}] [expr {$y_track + [R mcon.1] / 2.0}]
    return $xc
}

# One source/drain strip whose contact column starts at xs: contacts, local
# interconnect, mcon, and a metal 1 stripe from the strip down to a via1 at
# y_track (no via when y_track is empty). Returns the strip's centre x.
proc andbias::mosarray::draw_strip {kind xs db dt y_track} {
    set geo [geometry]
    set contact [dict get $geo contact]
    set via1_um [dict get $geo via1_um]
    set xcs [expr {$xs + $contact / 2.0}]
    set cy0 [expr {$db + [R licon.5c]}]
    set cy1 [expr {$dt - [R licon.5c]}]
    andbias::draw::rect [dict get $kind contact] $xs $cy0 [expr {$xs + $contact}] $cy1
    andbias::draw::rect locali $xs [expr {$cy0 - [R li.5]}] [expr {$xs + $contact}] [expr {$cy1 + [R li.5]}]
    andbias::draw::rect mcon $xs $cy0 [expr {$xs + $contact}] $cy1
    set bottom [expr {$cy0 - [R met1.5]}]
    if {$y_track ne ""} {
        set bottom [expr {$y_track - $via1_um / 2.0 - [dict get $geo via1_extra]}]
        andbias::draw::rect via1 [expr {$xcs - $via1_um / 2.0}] [expr {$y_track - $via1_um / 2.0}] \
            [expr {$xcs + $via1_um / 2.0}] [expr {$y_track + $via1_um / 2.0}]
    }
    andbias::draw::rect metal1 [expr {$xcs - $via1_um / 2.0}] $bottom [expr {$xcs + $via1_um / 2.0}] [expr {$cy1 + [R met1.5]}]
    return $xcs
}

# Refuses an impossible request before anything is drawn. Every message names
# the parameter and what it may be.
proc andbias::mosarray::check {p} {
    variable kinds
    variable min_l_um
    variable max_cols
    set device [dict get $p device]
    if {![dict exists $kinds $device]} {
        error "device: expected one of [join [dict keys $kinds] {, }], got '$device'"
    }
    foreach key {w_um l_um} {
        set v [dict get $p $key]
        if {![string is double -strict $v] || $v <= 0} {
            error "$key: expected a positive number of microns, got '$v'"
        }
        andbias::draw::check_on_grid $key $v
    }
    set l [dict get $p l_um]
    if {$l < $min_l_um - 1e-9} {
        error "l_um: expected $min_l_um um or more (the library's analog minimum), got $l"
    }
    set w [dict get $p w_um]
    if {![andbias::bins::has_length $device $l]} {
        error "l_um: no model bin of $device holds L $l um; allowed: [andbias::bins::describe $device]"
    }
    if {![andbias::bins::has_bin $device $w $l]} {
        error "w_um: no model bin of $device holds W $w um at L $l um; allowed: [andbias::bins::describe $device]"
    }
    set devices [dict get $p devices]
    if {[llength $devices] == 0} {
        error "devices: expected a list of dicts {name d g s}, got an empty list"
    }
    set names {}
    foreach dev $devices {
        foreach key {name d g s} {
            if {![dict exists $dev $key] || [dict get $dev $key] eq ""} {
                error "devices: each device needs keys name, d, g, s; got '$dev'"
            }
        }
        if {[dict get $dev name] in $names} {
            error "devices: device name '[dict get $dev name]' given twice"
        }
        lappend names [dict get $dev name]
    }
    if {[dict get $p dummy_net] eq ""} {
        error "dummy_net: expected the supply net that ties every dummy terminal, got nothing"
    }
    set grid [dict get $p grid]
    if {[llength $grid] < 1 || [llength $grid] > 8} {
        error "grid: expected 1 to 8 rows, got [llength $grid]"
    }
    set cols [llength [lindex $grid 0]]
    set n [llength $devices]
    foreach row $grid {
        if {[llength $row] != $cols} {
            error "grid: expected rows of equal length, got [llength $row] and $cols"
        }
        foreach slot $row {
            if {![string is integer -strict $slot] || $slot < -1 || $slot >= $n} {
                error "grid: expected device indices 0 to [expr {$n - 1}] or -1 for a dummy, got '$slot'"
            }
        }
    }
    if {$cols < 1 || $cols > $max_cols} {
        error "grid: expected 1 to $max_cols fingers per row, got $cols"
    }
    foreach key {share_sources share_dummies} {
        if {[dict get $p $key] ni {0 1}} {
            error "$key: expected 0 or 1, got '[dict get $p $key]'"
        }
    }
    foreach key {dummy_ends dummy_rows} {
        set v [dict get $p $key]
        if {![string is integer -strict $v] || $v < 1 || $v > 4} {
            error "$key: expected an integer 1 to 4, got '$v'"
        }
    }
}

# The finger layout of one row: the slots (device index or -1) become islands
# of continuous diffusion. Each finger gets the net of its left and right strip;
# a new island starts wherever the left strip's net is not one of the finger's.
# Returns a list of islands, each a list of {slot left_net right_net}.
# share_sources 0 keeps two working fingers from sharing a source strip, so
# that every finger's source contact carries its own current only: with one
# contact in a narrow finger, a strip shared by two fingers drops twice the
# voltage of one shared with a dummy, a ratio error of its own.
# share_dummies 0 gives the dummies islands of their own, so that no working
# finger shares a strip with a dummy.
proc andbias::mosarray::islands {slots devices dummy_net {share_sources 1} {share_dummies 1}} {
    set nets {}
    foreach slot $slots {
        if {$slot < 0} {
            lappend nets [list $dummy_net $dummy_net]
        } else {
            set dev [lindex $devices $slot]
            lappend nets [list [dict get $dev s] [dict get $dev d]]
        }
    }
    set result {}
    set island {}
    set current ""
    set previous_dummy 1
    set i 0
    foreach slot $slots {
        lassign [lindex $nets $i] s d
        set dummy [expr {$slot < 0}]
        set next [lindex $nets [expr {$i + 1}]]
        set next_dummy [expr {[lindex $slots [expr {$i + 1}]] eq "" || [lindex $slots [expr {$i + 1}]] < 0}]
        set source_ok [expr {$share_sources || $dummy || $previous_dummy}]
        if {!$share_dummies && $dummy != $previous_dummy} {
            # a dummy beside a working finger: never one island
            set current ""
        }
        if {!$share_dummies && !$dummy && $next_dummy} {
            set next {}
        }
        if {$current ne "" && $current eq $d} {
            set left $d; set right $s
        } elseif {$current ne "" && $current eq $s && $source_ok} {
            set left $s; set right $d
        } else {
            # Break: start a new island, turned so that its right strip can be
            # shared with the next finger where that is allowed.
            if {[llength $island]} { lappend result $island }
            set island {}
            if {$d in $next} {
                set left $s; set right $d
            } elseif {$s in $next && ($share_sources || $dummy || $next_dummy)} {
                set left $d; set right $s
            } else {
                set left $s; set right $d
            }
        }
        lappend island [list $slot $left $right]
        set current $right
        set previous_dummy $dummy
        incr i
    }
    if {[llength $island]} { lappend result $island }
    return $result
}

# The islands of a row read right to left: the same fingers, each turned.
proc andbias::mosarray::mirror_islands {islands} {
    set result {}
    foreach island [lreverse $islands] {
        set turned {}
        foreach finger [lreverse $island] {
            lassign $finger slot left right
            lappend turned [list $slot $right $left]
        }
        lappend result $turned
    }
    return $result
}

# Islands that keep a point-symmetric pattern symmetric once drawn: a row that
# is the reverse of an earlier row takes that row's islands mirrored, and a row
# that reads the same both ways is built from its left half and the half's
# mirror image, so that breaks fall symmetrically and each device's drawn
# centroid stays where the pattern put it. Other rows are built left to right.
proc andbias::mosarray::row_islands {rows devices dummy_net share_sources {share_dummies 1}} {
    set result {}
    set count [llength $rows]
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex $rows $i]
        set partner [expr {$count - 1 - $i}]
        if {$partner < $i && [lreverse [lindex $rows $partner]] eq $row} {
            lappend result [mirror_islands [lindex $result $partner]]
            continue
        }
        set n [llength $row]
        if {$n % 2 == 0 && $n > 0 && [lreverse $row] eq $row} {
            set half [islands [lrange $row 0 [expr {$n / 2 - 1}]] $devices $dummy_net $share_sources $share_dummies]
            set other [mirror_islands $half]
            # the middle strip: shared if the two fingers may share it
            lassign [lindex $half end end] slot left net
            set may_share [expr {$slot < 0 || $share_sources
                || $net ne [dict get [lindex $devices $slot] s]}]
            if {$may_share} {
                set joined [concat [lindex $half end] [lindex $other 0]]
                set half [lreplace $half end end $joined]
                set other [lrange $other 1 end]
            }
            lappend result [concat $half $other]
            continue
        }
        if {$n % 2 == 1 && $n > 1 && [lreverse $row] eq $row} {
            # the middle finger stands between the two halves: joined to both
            # (a dummy, whose strips carry one net) or to neither, never to one
            set m [expr {$n / 2}]
            set half [islands [lrange $row 0 [expr {$m - 1}]] $devices $dummy_net $share_sources $share_dummies]
            set other [mirror_islands $half]
            set middle [lindex $row $m]
            lassign [lindex $half end end] slot left net
            if {$middle < 0 && $slot < 0 && $net eq $dummy_net} {
                set joined [concat [lindex $half end] [list [list $middle $dummy_net $dummy_net]] [lindex $other 0]]
                lappend result [concat [lrange $half 0 end-1] [list $joined] [lrange $other 1 end]]
            } else {
                set dev [expr {$middle < 0 ? [dict create s $dummy_net d $dummy_net] : [lindex $devices $middle]}]
                lappend result [concat $half [list [list [list $middle [dict get $dev s] [dict get $dev d]]]] $other]
            }
            continue
        }
        lappend result [islands $row $devices $dummy_net $share_sources $share_dummies]
    }
    return $result
}

# The farthest any point of a row's diffusion lies from a tap, in microns,
# along the row's height: the band above the row is tap_off over the
# diffusion's top, the band below belongs to the row below, or for the
# bottom row it is the ring, the ring's clearance below the array.
proc andbias::mosarray::tap_distance {w drain_channel below_diff tap_off tap_half gate_top_off row_gap} {
    set db [expr {$drain_channel + $below_diff}]
    set dt [expr {$db + $w}]
    set upper [expr {$dt + $tap_off - $tap_half}]
    set farthest 0.0
    foreach lower [list [expr {$tap_off + $tap_half - $gate_top_off - $row_gap}] \
                        [expr {-$below_diff - $andbias::ring::clearance_um}]] {
        set middle [expr {($upper + $lower) / 2.0}]
        if {$middle < $db} {
            set d [expr {$upper - $db}]
        } elseif {$middle > $dt} {
            set d [expr {$dt - $lower}]
        } else {
            set d [expr {($upper - $lower) / 2.0}]
        }
        set farthest [expr {max($farthest, $d)}]
    }
    return $farthest
}

proc andbias::mosarray::mosarray {name args} {
    variable defaults
    variable kinds
    variable spine_gap_um
    variable edge_um
    variable slack_um
    set p [andbias::draw::parameters mosarray $defaults $args]
    check $p

    set device    [dict get $p device]
    set kind      [dict get $kinds $device]
    set w         [dict get $p w_um]
    set l         [dict get $p l_um]
    set devices   [dict get $p devices]
    set dummy_net [dict get $p dummy_net]
    set body_net  [dict get $p body_net]
    set ends      [dict get $p dummy_ends]
    set grid      [dict get $p grid]
    set cols      [llength [lindex $grid 0]]

    # Full rows: dummy fingers at each end, a dummy row below and above.
    set end_slots [lrepeat $ends -1]
    set rows {}
    set dummy_row [lrepeat [expr {$cols + 2 * $ends}] -1]
    for {set i 0} {$i < [dict get $p dummy_rows]} {incr i} { lappend rows $dummy_row }
    foreach row $grid { lappend rows [concat $end_slots $row $end_slots] }
    for {set i 0} {$i < [dict get $p dummy_rows]} {incr i} { lappend rows $dummy_row }

    # Nets of strips (drain channel) and of gates (gate channel), in a fixed order.
    set row_islands [row_islands $rows $devices $dummy_net [dict get $p share_sources] [dict get $p share_dummies]]
    set strip_nets {}
    set gate_nets {}
    foreach isl $row_islands {
        foreach island $isl {
            foreach finger $island {
                lassign $finger slot left right
                foreach net [list $left $right] {
                    if {$net ni $strip_nets} { lappend strip_nets $net }
                }
                set g [expr {$slot < 0 ? $dummy_net : [dict get [lindex $devices $slot] g]}]
                if {$g ni $gate_nets} { lappend gate_nets $g }
            }
        }
    }
    set spine_nets {}
    foreach net [concat $strip_nets $gate_nets] {
        if {$net ni $spine_nets} { lappend spine_nets $net }
    }
    if {$body_net in $spine_nets} {
        error "body_net: '$body_net' is also a device net; the body is the ring's own port"
    }

    # Geometry from the rules table.
    set geo [geometry]
    dict with geo {}
    # Neighbouring poly contacts keep npc.2 between their NPC, which Magic
    # grows by licon.15 around each; its bridging of the gap is not to be
    # relied on (at L 0.355 um it left 0.265 um).
    set shared_strip [andbias::draw::ceil_grid [expr {max($shared_strip,
        [R npc.2] + $contact + 2 * [R licon.15] - $l)}]]
    set strip_offset [andbias::draw::floor_grid [expr {($shared_strip - $contact) / 2.0}]]
    set gap          [R difftap.3]
    set endcap       [R poly.8]
    # a track is as tall as the vias it carries, so no via juts into the next track's space
    set drain_track_um [expr {max($via1_um, $via2_um)}]
    set drain_pitch  [expr {$drain_track_um + [R met2.2]}]
    set gate_track_um [expr {max([R mcon.1] + 2 * [R met1.4], $via1_um)}]
    set gate_pitch   [expr {max($gate_track_um + [R met1.2], [R mcon.1] + [R mcon.2])}]
    set spine_um     [expr {max([R met3.1], $via2_um + 2 * [R met3.4])}]
    set spine_pitch  [expr {$spine_um + [R met3.2]}]

    set nd [llength $strip_nets]
    set ng [llength $gate_nets]

    # Row heights.
    set drain_channel [expr {($nd - 1) * $drain_pitch + $drain_track_um}]
    set below_diff    [expr {$endcap + [R met2.2]}]
    set gate_top_off  [expr {$pc_offset + $contact / 2.0 + ($ng - 1) * $gate_pitch + $gate_track_um / 2.0}]
    # A tap band above each row keeps every diffusion within the latch-up
    # distance of a tap (LU.2, LU.3: 15 um) however large the array grows.
    # Its centre clears the top gate track's metal 1 (met1.2), the gate
    # local interconnect (li.3), and the poly contacts (licon.14, poly.4).
    set tap_half      [expr {[R licon.7] + [R licon.1] / 2.0}]
    set tap_m1        [expr {[R mcon.1] + 2 * [R met1.4]}]
    set tap_above_track [expr {max(max($gate_track_um / 2.0 + [R met1.2] + $tap_m1 / 2.0,
                                       [R mcon.1] / 2.0 + [R li.3] + [R licon.1] / 2.0),
                                   max($contact / 2.0 + [R licon.14] + $tap_half - ($ng - 1) * $gate_pitch,
                                       $contact / 2.0 + [R licon.8a] + [R poly.4] + $tap_half - ($ng - 1) * $gate_pitch))}]
    set tap_off       [expr {$gate_top_off - $gate_track_um / 2.0 + $tap_above_track}]
    set row_gap       [expr {$tap_above_track - $gate_track_um / 2.0 + max($tap_m1 / 2.0, $tap_half) + [R met1.2] + $via1_extra + $slack_um}]
    set row_height    [expr {$drain_channel + $below_diff + $w + $gate_top_off + $row_gap}]

    # Latch-up: every diffusion stays nearer than LU.2 (LU.3 in an n-well) to
    # the tap band above its row or the one below, the ring's for the bottom row.
    set lu_rule [expr {[dict get $kind well] eq "nwell" ? "LU.3" : "LU.2"}]
    set lu_um [R $lu_rule]
    set reach [tap_distance $w $drain_channel $below_diff $tap_off $tap_half $gate_top_off $row_gap]
    if {$reach >= $lu_um} {
        # the widest finger on the grid that stays within reach
        set steps [expr {int(floor($w / $andbias::draw::grid_um + 1e-6))}]
        while {$steps > 0 && [tap_distance [expr {$steps * $andbias::draw::grid_um}] $drain_channel \
                $below_diff $tap_off $tap_half $gate_top_off $row_gap] >= $lu_um} {
            incr steps -1
        }
        set w_max [expr {$steps * $andbias::draw::grid_um}]
        error "w_um: expected at most [andbias::spice::number $w_max] um for $device in this array, got $w: a wider finger leaves its diffusion [format %.2f $reach] um from a tap ($lu_rule, under $lu_um um)"
    }

    set port_order [dict get $p ports]
    if {[llength $port_order] == 0} { set port_order [concat $spine_nets [list $body_net]] }
    foreach net $spine_nets {
        if {$net ni $port_order} { error "ports: net '$net' of the array is not in the port list" }
    }
    if {$body_net ni $port_order} { error "ports: the body net '$body_net' is not in the port list" }
    foreach net $port_order {
        if {$net ni $spine_nets && $net ne $body_net} { error "ports: '$net' is no net of the array" }
    }
    andbias::draw::new_cell $name

    set fingers {}    ;# {slot x_centre_um y_centre_um}
    set track_x {}    ;# {row drain net} -> contact x of each strip on that track
    set tap_y {}      ;# centre of each row's tap band
    set x_right 0.0
    set x_left  1e9
    set tracks {}     ;# {net drain|gate y_centre row}
    set row_index 0
    foreach isl $row_islands {
        set yb [expr {$row_index * $row_height}]
        set db [expr {$yb + $drain_channel + $below_diff}]
        set dt [expr {$db + $w}]
        lappend tap_y [expr {$dt + $tap_off}]
        set drain_y {}
        for {set k 0} {$k < $nd} {incr k} {
            dict set drain_y [lindex $strip_nets $k] [expr {$yb + $drain_track_um / 2.0 + $k * $drain_pitch}]
        }
        set gate_y {}
        for {set k 0} {$k < $ng} {incr k} {
            dict set gate_y [lindex $gate_nets $k] [expr {$dt + $pc_offset + $contact / 2.0 + $k * $gate_pitch}]
        }
        set x 0.0
        set strips {}   ;# {net x_contact_left}
        foreach island $isl {
            set x_island [expr {$x}]
            set nfing [llength $island]
            set i 0
            foreach finger $island {
                lassign $finger slot left right
                if {$i == 0} {
                    # left end strip: contact at licon.11 from the gate
                    set xg [expr {$x + $end_strip}]
                    lappend strips [list $left [expr {$xg - $to_gate - $contact}]]
                } else {
                    set xg $x
                }
                set xc [expr {$xg + $l / 2.0}]
                set g [expr {$slot < 0 ? $dummy_net : [dict get [lindex $devices $slot] g]}]
                draw_gate $kind $xg $l $db $dt [dict get $gate_y $g]
                lappend fingers [list $slot $xc [expr {($db + $dt) / 2.0}]]
                set x [expr {$xg + $l}]
                # right strip: shared with the next finger, or the island's end
                if {$i < $nfing - 1} {
                    lappend strips [list $right [expr {$x + $strip_offset}]]
                    set x [expr {$x + $shared_strip}]
                } else {
                    lappend strips [list $right [expr {$x + $to_gate}]]
                    set x [expr {$x + $end_strip}]
                }
                incr i
            }
            andbias::draw::rect [dict get $kind diff] $x_island $db $x $dt
            set x_left [expr {min($x_left, $x_island)}]
            set x_right [expr {max($x_right, $x)}]
            set x [expr {$x + $gap}]
        }
        # strips: contact, local interconnect, mcon, metal 1 stripe down to the track
        foreach strip $strips {
            lassign $strip net xs
            set xcs [draw_strip $kind $xs $db $dt [dict get $drain_y $net]]
            dict lappend track_x [list $row_index drain $net] $xcs
        }
        dict for {net y} $drain_y { lappend tracks [list $net drain $y $row_index] }
        dict for {net y} $gate_y  { lappend tracks [list $net gate $y $row_index] }
        incr row_index
    }

    # Spines right of the widest row; every track of a row runs to its net's spine.
    set spine_x0 [expr {$x_right + $spine_gap_um}]
    set spine_x {}
    set k 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$spine_x0 + $spine_um / 2.0 + $k * $spine_pitch}]
        incr k
    }
    set track_left [expr {$x_left - $edge_um}]
    set y_lo 1e9
    set y_hi -1e9
    set spine_used {}
    foreach track $tracks {
        lassign $track net which y row
        set xs [dict get $spine_x $net]
        set x_end [expr {$xs + $spine_um / 2.0}]
        if {$which eq "drain"} {
            set key [list $row drain $net]
            if {![dict exists $track_x $key]} { continue }
            set x0 [expr {min($track_left, [tcl::mathfunc::min {*}[dict get $track_x $key]] - $via1_um / 2.0 - $via1_extra)}]
            andbias::draw::rect metal2 $x0 [expr {$y - $drain_track_um / 2.0}] $x_end [expr {$y + $drain_track_um / 2.0}]
        } else {
            andbias::draw::rect metal1 $track_left [expr {$y - $gate_track_um / 2.0}] $x_end [expr {$y + $gate_track_um / 2.0}]
            andbias::draw::rect via1 [expr {$xs - $via1_um / 2.0}] [expr {$y - $via1_um / 2.0}] \
                [expr {$xs + $via1_um / 2.0}] [expr {$y + $via1_um / 2.0}]
            andbias::draw::rect metal2 [expr {$xs - $spine_um / 2.0}] [expr {$y - $via2_um / 2.0}] \
                [expr {$xs + $spine_um / 2.0}] [expr {$y + $via2_um / 2.0}]
        }
        andbias::draw::rect via2 [expr {$xs - $via2_um / 2.0}] [expr {$y - $via2_um / 2.0}] \
            [expr {$xs + $via2_um / 2.0}] [expr {$y + $via2_um / 2.0}]
        set y_lo [expr {min($y_lo, $y - $via2_um / 2.0 - [R met3.4])}]
        set y_hi [expr {max($y_hi, $y + $via2_um / 2.0 + [R met3.4])}]
    }
    set ports {}
    foreach net $spine_nets {
        set xs [dict get $spine_x $net]
        andbias::draw::rect metal3 [expr {$xs - $spine_um / 2.0}] $y_lo [expr {$xs + $spine_um / 2.0}] $y_hi
        dict set ports $net [andbias::draw::port_label $net metal3 [expr {$xs - $spine_um / 2.0}] $y_lo \
            [expr {$xs + $spine_um / 2.0}] $y_hi [expr {[lsearch $port_order $net] + 1}]]
    }

    # Ring around everything drawn, with the well for p-type devices.
    set inner [list [expr {$x_left - $edge_um}] [expr {-$below_diff}] \
        [expr {[dict get $spine_x [lindex $spine_nets end]] + $spine_um / 2.0}] \
        [expr {[llength $rows] * $row_height}]]
    set ring_type [expr {[dict get $kind well] eq "nwell" ? "n" : "p"}]
    # tap bands: tap, contacts, local interconnect, and a metal 1 strap that
    # runs on into the ring's strap at both sides
    set strap_reach [andbias::ring::strap_offset]
    set tap_layer [expr {$ring_type eq "n" ? "nsubdiff" : "psubdiff"}]
    set tap_contact [expr {$ring_type eq "n" ? "nsc" : "psc"}]
    lassign $inner ix1 iy1 ix2 iy2
    foreach y $tap_y {
        andbias::draw::rect $tap_layer $ix1 [expr {$y - $tap_half}] $ix2 [expr {$y + $tap_half}]
        set cx1 [expr {$ix1 + [R licon.7]}]
        set cx2 [expr {$ix2 - [R licon.7]}]
        andbias::draw::rect $tap_contact $cx1 [expr {$y - [R licon.1] / 2.0}] $cx2 [expr {$y + [R licon.1] / 2.0}]
        andbias::draw::rect mcon $cx1 [expr {$y - [R licon.1] / 2.0}] $cx2 [expr {$y + [R licon.1] / 2.0}]
        andbias::draw::rect locali [expr {$cx1 - [R li.5]}] [expr {$y - [R li.1] / 2.0}] \
            [expr {$cx2 + [R li.5]}] [expr {$y + [R li.1] / 2.0}]
        andbias::draw::rect metal1 [expr {$ix1 - $strap_reach}] [expr {$y - $tap_m1 / 2.0}] \
            [expr {$ix2 + $strap_reach}] [expr {$y + $tap_m1 / 2.0}]
    }
    set ring [andbias::ring::draw_ring $inner $ring_type $body_net \
        [expr {[lsearch $port_order $body_net] + 1}] [expr {$ring_type eq "n" ? "full" : "none"}]]
    dict set ports $body_net [dict get $ring port]

    # Centroids of each device's fingers, relative to the centre of the box
    # around the working fingers, as the pattern's are relative to the grid's
    # centre; the unit pitch is the mean distance between neighbouring working
    # fingers of a row, breaks included.
    set active {}
    foreach f $fingers { if {[lindex $f 0] >= 0} { lappend active $f } }
    set xs {}; set ys {}
    foreach f $active { lappend xs [lindex $f 1]; lappend ys [lindex $f 2] }
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set steps {}
    set previous {}
    foreach f $active {
        if {[llength $previous] && [lindex $previous 2] == [lindex $f 2]} {
            lappend steps [expr {[lindex $f 1] - [lindex $previous 1]}]
        }
        set previous $f
    }
    set unit_pitch [expr {[llength $steps] ? [tcl::mathop::+ {*}$steps] / [llength $steps] : $l + $shared_strip}]
    set centroids {}
    set counts {}
    set index 0
    foreach dev $devices {
        set sx 0.0; set sy 0.0; set n 0
        foreach f $active {
            if {[lindex $f 0] == $index} {
                set sx [expr {$sx + [lindex $f 1]}]; set sy [expr {$sy + [lindex $f 2]}]; incr n
            }
        }
        if {$n == 0} { error "grid: device [dict get $dev name] has no finger in the grid" }
        lappend centroids [dict get $dev name] [list [format %.3f [expr {$sx / $n - $cx}]] [format %.3f [expr {$sy / $n - $cy}]]]
        lappend counts $n
        incr index
    }
    set dummies [expr {[llength $fingers] - [llength $active]}]

    set out_dir [dict get $p out_dir]
    set mag [andbias::draw::save_cell $name [file join $out_dir mag]]
    set device_list {}
    set index 0
    foreach dev $devices {
        lappend device_list [dict merge $dev [list fingers [lindex $counts $index]]]
        incr index
    }
    set spice [andbias::spice::write_mos $name [file join $out_dir spice] \
        [dict create device $device w_um $w l_um $l devices $device_list \
            dummy_net $dummy_net dummies $dummies body_net $body_net ports $port_order]]

    set bbox [dict get $ring outer]
    if {$ring_type eq "n"} { set bbox [dict get $ring well] }
    return [dict create name $name mag $mag spice $spice ports $ports bbox $bbox \
        devices $device_list dummies $dummies centroids_um $centroids \
        unit_pitch_um [format %.3f $unit_pitch] row_pitch_um [format %.3f $row_height] \
        breaks [expr {[llength [concat {*}$row_islands]] - [llength $rows]}]]
}

namespace eval andbias { namespace export mosarray }
proc andbias::mosarray {name args} { tailcall andbias::mosarray::mosarray $name {*}$args }
