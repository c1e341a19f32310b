# andbias::diffpair: an interdigitated differential pair.

package provide andbias::diffpair 0.1
package require andbias::draw
package require andbias::mosarray

namespace eval andbias::diffpair {
    variable defaults {
        device    nfet_01v8
        w_um      1.0
        l_um      0.5
        fingers   2
        rows      1
        out_dir   build
    }
    # fingers of each device; mosarray holds 200 slots in a row
    variable max_fingers 100
    variable max_rows 4
    # Sources shared between neighbouring fingers. Each shared strip carries
    # one finger of M1 and one of M2, so the drop it adds is the same for
    # both. After RC extraction the narrow pair diffpair_n_w0p425_l0p355_f3_r1
    # reads -0.001 % with shared strips and -0.059 % without, at tt, ss and
    # ff alike; shared strips also make the rows shorter.
    variable share_sources 1
    # Dummies in islands of their own. A row end's finger that shared its
    # source strip with the dummy had a source unlike its partner's, and after
    # RC extraction pfet_01v8_lvt W 100, L 1.65, 2 fingers on 1 row read
    # +0.498 % at tt (W 6.335, 8 fingers: +0.075 %). With the dummies apart,
    # every source strip lies between an M1 and an M2 finger, and the same
    # pairs read -0.005 % and -0.0004 %.
    variable share_dummies 0
}

proc andbias::diffpair::check {p} {
    variable max_fingers
    variable max_rows
    set fingers [dict get $p fingers]
    if {![string is digit -strict $fingers] || [string index $fingers 0] eq "0" || $fingers > $max_fingers} {
        error "fingers: expected an integer 1 to $max_fingers (fingers of each device), got '$fingers'"
    }
    set rows [dict get $p rows]
    if {![string is digit -strict $rows] || [string index $rows 0] eq "0" || $rows > $max_rows} {
        error "rows: expected an integer 1 to $max_rows, got '$rows'"
    }
    if {$fingers % $rows} {
        error "fingers: expected a multiple of rows ($rows), so that each row holds as many fingers of M1 as of M2, got $fingers"
    }
}

# The interdigitated grid of `fingers` fingers of each device on `rows` rows:
# each row holds ABBA groups (device 0 is A), and AB where its count of each
# device is odd; each odd row is the row below with A and B exchanged. With an
# odd count that is also the row reversed. With an even count a row of ABBA
# groups is its own reverse, and only the exchange puts B where A stood
# below: the source strips of a row are not alike for A and B (the fingers
# at the row ends share theirs with a dummy), so after RC extraction
# pfet_01v8_lvt W 6.335, L 1.65, 8 fingers on 4 rows read +0.286 % with
# reversed rows and +0.000 % with exchanged ones. Returns a dict
# like andbias::pattern::common_centroid's: grid (bottom row first), rows,
# cols, centroids ({dx dy} per device in unit pitches from the grid's centre),
# centred (1 where a device's centroid is on the centre) and notes.
proc andbias::diffpair::pattern {fingers rows} {
    set per_row [expr {$fingers / $rows}]
    set row {}
    for {set i 0} {$i < $per_row / 2} {incr i} { lappend row 0 1 1 0 }
    if {$per_row % 2} { lappend row 0 1 }
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [expr {$r % 2 ? [lmap slot $row { expr {1 - $slot} }] : $row}]
    }

    # centroids in unit pitches, from whole sums so that no rounding decides
    set cols [llength $row]
    set centroids {}
    set centred {}
    foreach device {0 1} {
        set sx 0; set sy 0; set n 0
        set r 0
        foreach slots $grid {
            set c 0
            foreach slot $slots {
                if {$slot == $device} { incr sx $c; incr sy $r; incr n }
                incr c
            }
            incr r
        }
        # twice the offset, a whole number of pitches over n
        set dx2 [expr {2 * $sx - $n * ($cols - 1)}]
        set dy2 [expr {2 * $sy - $n * ($rows - 1)}]
        lappend centroids [list [format %.4f [expr {$dx2 / (2.0 * $n)}]] [format %.4f [expr {$dy2 / (2.0 * $n)}]]]
        lappend centred [expr {$dx2 == 0 && $dy2 == 0}]
    }
    set notes {}
    if {$centred ne {1 1}} {
        set apart [expr {abs([lindex $centroids 1 0] - [lindex $centroids 0 0])}]
        lappend notes [format "With %d finger%s of each device in a row on %d row%s, the centroids\
            of M1 and M2 lie %.3f unit pitches apart along the row; an odd count in a row\
            on an odd number of rows cannot share one centroid." \
            $per_row [expr {$per_row > 1 ? "s" : ""}] $rows [expr {$rows > 1 ? "s" : ""}] $apart]
    }
    return [dict create grid $grid rows $rows cols $cols centroids $centroids centred $centred notes $notes]
}

proc andbias::diffpair::diffpair {name args} {
    variable defaults
    variable share_sources
    variable share_dummies
    set p [andbias::draw::parameters diffpair $defaults $args]
    check $p
    set pattern [pattern [dict get $p fingers] [dict get $p rows]]

    # mosarray checks device, sizes and bins before it draws anything
    set result [andbias::mosarray::mosarray $name [dict create \
        device [dict get $p device] w_um [dict get $p w_um] l_um [dict get $p l_um] \
        devices {{name M1 d D1 g G1 s S} {name M2 d D2 g G2 s S}} \
        grid [dict get $pattern grid] dummy_net S body_net B share_sources $share_sources share_dummies $share_dummies \
        ports {D1 D2 G1 G2 S B} out_dir [dict get $p out_dir]]]
    dict set result fingers [dict get $p fingers]
    dict set result rows [dict get $p rows]
    dict set result pattern $pattern
    dict set result centred [dict get $pattern centred]
    dict set result notes [dict get $pattern notes]
    return $result
}

proc andbias::diffpair {name args} { tailcall andbias::diffpair::diffpair $name {*}$args }
