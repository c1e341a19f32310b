# andbias::ring: a closed tap ring.

package provide andbias::ring 0.1
package require andbias::rules
package require andbias::draw
package require andbias::spice

namespace eval andbias::ring {
    variable defaults {
        type      p
        inner_w_um 10.0
        inner_h_um 10.0
        net       B
        well      ring
        device    {}
        out_dir   build
    }
    # Clearance from whatever the ring encloses to the tap's inner edge: the
    # array's metal 1 (met1.2) and diffusion (difftap.3) with room to spare.
    variable clearance_um 0.4
    # Largest ring side the sweep may ask for; a bigger ring is a typo.
    variable max_side_um 500.0
}

proc andbias::ring::R {name} { andbias::rules::get $name }

# Draws a ring into the cell being edited, around the rectangle inner
# {x1 y1 x2 y2} (plus the clearance). type p or n; well none, ring (an n-well
# band under an n ring) or full (an n-well over the ring and all it encloses).
# Returns {port {layer x1 y1 x2 y2} outer {..} well {..}}.
proc andbias::ring::draw_ring {inner type net port_index well} {
    variable clearance_um
    lassign $inner x1 y1 x2 y2
    set band [expr {[R licon.7] + [R licon.1] + [R licon.7]}]
    set ix1 [expr {$x1 - $clearance_um}]
    set iy1 [expr {$y1 - $clearance_um}]
    set ix2 [expr {$x2 + $clearance_um}]
    set iy2 [expr {$y2 + $clearance_um}]
    set ox1 [expr {$ix1 - $band}]
    set oy1 [expr {$iy1 - $band}]
    set ox2 [expr {$ix2 + $band}]
    set oy2 [expr {$iy2 + $band}]
    if {$type eq "p"} {
        set tap psubdiff; set contact psc
    } elseif {$type eq "n"} {
        set tap nsubdiff; set contact nsc
    } else {
        error "type: expected p (p-tap in p-substrate) or n (n-tap in n-well), got '$type'"
    }
    # the four sides of the tap band
    foreach side [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]] {
        andbias::draw::rect $tap {*}$side
    }
    # centre lines of the band
    set c [expr {$band / 2.0}]
    set bx1 [expr {$ox1 + $c}]; set by1 [expr {$oy1 + $c}]
    set bx2 [expr {$ox2 - $c}]; set by2 [expr {$oy2 - $c}]
    set half [expr {[R licon.1] / 2.0}]
    # contacts stop licon.7 short of each corner so that each side's row is a rectangle
    set stop [expr {$c + $half + [R licon.2]}]
    set li_half [expr {[R li.1] / 2.0}]
    set m1_half [expr {[R mcon.1] / 2.0 + [R met1.4]}]
    foreach {horizontal a b fixed} [list \
        1 [expr {$bx1 + $stop}] [expr {$bx2 - $stop}] $by1 \
        1 [expr {$bx1 + $stop}] [expr {$bx2 - $stop}] $by2 \
        0 [expr {$by1 + $stop}] [expr {$by2 - $stop}] $bx1 \
        0 [expr {$by1 + $stop}] [expr {$by2 - $stop}] $bx2] {
        if {$horizontal} {
            andbias::draw::rect $contact $a [expr {$fixed - $half}] $b [expr {$fixed + $half}]
            andbias::draw::rect mcon $a [expr {$fixed - $half}] $b [expr {$fixed + $half}]
        } else {
            andbias::draw::rect $contact [expr {$fixed - $half}] $a [expr {$fixed + $half}] $b
            andbias::draw::rect mcon [expr {$fixed - $half}] $a [expr {$fixed + $half}] $b
        }
    }
    # local interconnect and metal 1 straps all round, closed at the corners
    foreach {half_width layer} [list $li_half locali $m1_half metal1] {
        andbias::draw::rect $layer [expr {$bx1 - $half_width}] [expr {$by1 - $half_width}] [expr {$bx2 + $half_width}] [expr {$by1 + $half_width}]
        andbias::draw::rect $layer [expr {$bx1 - $half_width}] [expr {$by2 - $half_width}] [expr {$bx2 + $half_width}] [expr {$by2 + $half_width}]
        andbias::draw::rect $layer [expr {$bx1 - $half_width}] [expr {$by1 - $half_width}] [expr {$bx1 + $half_width}] [expr {$by2 + $half_width}]
        andbias::draw::rect $layer [expr {$bx2 - $half_width}] [expr {$by1 - $half_width}] [expr {$bx2 + $half_width}] [expr {$by2 + $half_width}]
    }
    set well_rect {}
    switch -- $well {
        none {
            if {$type eq "n"} { error "well: an n-tap ring needs its n-well (ring or full), got none" }
        }
        full {
            if {$type ne "n"} { error "well: only an n ring has a well, got '$well' for a p ring" }
            set e [R difftap.10]
            set well_rect [list [expr {$ox1 - $e}] [expr {$oy1 - $e}] [expr {$ox2 + $e}] [expr {$oy2 + $e}]]
            andbias::draw::rect nwell {*}$well_rect
        }
        ring {
            if {$type ne "n"} { error "well: only an n ring has a well, got '$well' for a p ring" }
            set e [R difftap.10]
            set width [expr {max([R nwell.1], $band + 2 * $e)}]
            set wx1 [expr {$ox1 - $e}]; set wy1 [expr {$oy1 - $e}]
            set wx2 [expr {$ox2 + $e}]; set wy2 [expr {$oy2 + $e}]
            andbias::draw::rect nwell $wx1 $wy1 $wx2 [expr {$wy1 + $width}]
            andbias::draw::rect nwell $wx1 [expr {$wy2 - $width}] $wx2 $wy2
            andbias::draw::rect nwell $wx1 $wy1 [expr {$wx1 + $width}] $wy2
            andbias::draw::rect nwell [expr {$wx2 - $width}] $wy1 $wx2 $wy2
            set well_rect [list $wx1 $wy1 $wx2 $wy2]
        }
        default { error "well: expected none, ring or full, got '$well'" }
    }
    # the port: the bottom side of the metal 1 strap
    set port [andbias::draw::port_label $net metal1 [expr {$bx1 + $m1_half}] [expr {$by1 - $m1_half}] \
        [expr {$bx2 - $m1_half}] [expr {$by1 + $m1_half}] $port_index]
    return [dict create port $port outer [list $ox1 $oy1 $ox2 $oy2] well $well_rect]
}

# How far outside the enclosed rectangle the ring's strap runs (its centre
# line): a strap drawn from inside to here joins the ring.
proc andbias::ring::strap_offset {} {
    variable clearance_um
    return [expr {$clearance_um + [R licon.7] + [R licon.1] / 2.0}]
}

# A guard-ring cell of its own: the ring around an inner area, empty or with
# one test device at its centre (device {device nfet_01v8 w_um 1 l_um 0.5}),
# whose D, G and S are labelled on metal 1; the device's body is the ring's
# net, so LVS sees that the ring ties it.
proc andbias::ring::ring {name args} {
    variable defaults
    variable max_side_um
    set p [andbias::draw::parameters ring $defaults $args]
    set type [dict get $p type]
    if {$type ni {p n}} { error "type: expected p (p-tap in p-substrate) or n (n-tap in n-well), got '$type'" }
    foreach key {inner_w_um inner_h_um} {
        set v [dict get $p $key]
        if {![string is double -strict $v] || $v < 1.0 || $v > $max_side_um} {
            error "$key: expected 1 to $max_side_um um, got '$v'"
        }
        andbias::draw::check_on_grid $key $v
    }
    set well [dict get $p well]
    if {$type eq "p" && $well ne "none"} { set well none }
    if {$type eq "n" && $well ni {ring full}} {
        error "well: expected ring or full for an n ring, got '$well'"
    }
    set test_device [dict get $p device]
    if {[llength $test_device]} {
        package require andbias::mosarray
        set test_device [dict merge {device nfet_01v8 w_um 1.0 l_um 0.5} $test_device]
        set kind_name [dict get $test_device device]
        if {![dict exists $andbias::mosarray::kinds $kind_name]} {
            error "device: expected one of [join [dict keys $andbias::mosarray::kinds] {, }], got '$kind_name'"
        }
        set n_type [expr {[dict get $andbias::mosarray::kinds $kind_name well] eq "none"}]
        if {$n_type && $type ne "p"} { error "type: an n-type test device needs a p ring, got '$type'" }
        if {!$n_type && $type ne "n"} { error "type: a p-type test device needs an n ring, got '$type'" }
        if {!$n_type} { set well full }
        andbias::mosarray::check [dict merge $test_device [dict create \
            devices {{name M1 d D g G s S}} grid {{0}} dummy_net S body_net [dict get $p net] \
            dummy_ends 1 dummy_rows 1 share_sources 1 share_dummies 1]]
    }
    andbias::draw::new_cell $name
    set ports {}
    set port_order [list [dict get $p net]]
    if {[llength $test_device]} {
        set port_order [list D G S [dict get $p net]]
        set ports [draw_test_device $test_device [dict get $p inner_w_um] [dict get $p inner_h_um]]
    }
    set ring [draw_ring [list 0 0 [dict get $p inner_w_um] [dict get $p inner_h_um]] $type [dict get $p net] \
        [llength $port_order] $well]
    dict set ports [dict get $p net] [dict get $ring port]
    set out_dir [dict get $p out_dir]
    set mag [andbias::draw::save_cell $name [file join $out_dir mag]]
    set devices {}
    if {[llength $test_device]} {
        set devices [list [dict create name M1 d D g G s S fingers 1]]
        set spice [andbias::spice::write_mos $name [file join $out_dir spice] [dict create \
            device [dict get $test_device device] w_um [dict get $test_device w_um] \
            l_um [dict get $test_device l_um] devices $devices dummy_net S dummies 0 \
            body_net [dict get $p net] ports $port_order]]
    } else {
        set spice [andbias::spice::write_ring $name [file join $out_dir spice] [dict get $p net]]
    }
    set bbox [expr {[llength [dict get $ring well]] ? [dict get $ring well] : [dict get $ring outer]}]
    return [dict create name $name mag $mag spice $spice ports $ports bbox $bbox devices $devices]
}

# The test device: one finger at the centre of the inner area, source strip
# left, drain strip right, gate contact above; ports D G S on metal 1.
proc andbias::ring::draw_test_device {test_device inner_w inner_h} {
    variable clearance_um
    set kind [dict get $andbias::mosarray::kinds [dict get $test_device device]]
    set geo [andbias::mosarray::geometry]
    set l [dict get $test_device l_um]
    set w [dict get $test_device w_um]
    set contact [dict get $geo contact]
    set end_strip [dict get $geo end_strip]
    set xg [expr {$inner_w / 2.0 - $l / 2.0}]
    set db [expr {$inner_h / 2.0 - $w / 2.0}]
    set dt [expr {$db + $w}]
    set y_gate [expr {$dt + [dict get $geo pc_offset] + $contact / 2.0}]
    if {$xg - $end_strip < 0 || $y_gate + $clearance_um > $inner_h || $db - $clearance_um < 0} {
        error "inner_w_um, inner_h_um: the inner area is too small for the test device"
    }
    set xc [andbias::mosarray::draw_gate $kind $xg $l $db $dt $y_gate]
    andbias::draw::rect [dict get $kind diff] [expr {$xg - $end_strip}] $db [expr {$xg + $l + $end_strip}] $dt
    set to_gate [dict get $geo to_gate]
    set half [expr {[dict get $geo via1_um] / 2.0}]
    set ports {}
    foreach {net xs} [list S [expr {$xg - $to_gate - $contact}] D [expr {$xg + $l + $to_gate}]] {
        set xcs [andbias::mosarray::draw_strip $kind $xs $db $dt ""]
        set y0 [expr {$db + [R licon.5c] - [R met1.5]}]
        set y1 [expr {$dt - [R licon.5c] + [R met1.5]}]
        dict set ports $net [andbias::draw::port_label $net metal1 [expr {$xcs - $half}] $y0 [expr {$xcs + $half}] $y1 \
            [expr {$net eq "D" ? 1 : 3}]]
    }
    # as tall as a via1, and wide enough for metal 1's minimum area (met1.6)
    set pad_half [andbias::draw::ceil_grid [expr {max([R mcon.1] / 2.0 + [R met1.5], [R met1.6] / (2 * $half) / 2.0)}]]
    set gate_pad [list [expr {$xc - $pad_half}] [expr {$y_gate - $half}] [expr {$xc + $pad_half}] [expr {$y_gate + $half}]]
    andbias::draw::rect metal1 {*}$gate_pad
    dict set ports G [andbias::draw::port_label G metal1 {*}$gate_pad 2]
    return $ports
}

proc andbias::ring {name args} { tailcall andbias::ring::ring $name {*}$args }
