# andbias::mirror: a common-centroid current mirror. Devices M1..Mn share gate
# G and source S; device k has ratio(k) unit fingers and its own drain Dk on
# metal 2. The pattern comes from andbias::pattern (point-symmetric, so each
# device's centroid sits on the array centre wherever the ratio allows), the
# drawing from andbias::mosarray: dummy fingers at each row end, a dummy row
# above and below, a tap ring. Ports: D1 .. Dn G S B.

package provide andbias::mirror 0.1
package require andbias::pattern
package require andbias::draw
package require andbias::mosarray

namespace eval andbias::mirror {
    variable defaults {
        device    nfet_01v8
        w_um      1.0
        l_um      0.5
        ratio     {1 1}
        rows      1
        out_dir   build
    }
    variable max_units 256
}

proc andbias::mirror::check {p} {
    variable max_units
    set ratio [dict get $p ratio]
    set rows [dict get $p rows]
    set total [andbias::pattern::check_ratio_rows $ratio $rows device $max_units]
    # the pattern puts the units on rows of equal length
    set per_row [expr {($total + $rows - 1) / $rows}]
    set max_cols $andbias::mosarray::max_cols
    if {$per_row > $max_cols} {
        set least [expr {($total + $max_cols - 1) / $max_cols}]
        error "rows: expected $least to [expr {min(8, $total)}] for ratio {$ratio}, $total units with at most $max_cols in a row, got $rows"
    }
}

proc andbias::mirror::mirror {name args} {
    variable defaults
    set p [andbias::draw::parameters mirror $defaults $args]
    check $p
    set ratio [dict get $p ratio]
    set pattern [andbias::pattern::common_centroid $ratio [dict get $p rows]]

    set devices {}
    set ports {}
    set k 1
    foreach units $ratio {
        lappend devices [dict create name M$k d D$k g G s S]
        lappend ports D$k
        incr k
    }
    lappend ports G S B
    # mosarray checks device, sizes and bins before it draws anything
    set result [andbias::mosarray::mosarray $name [dict create \
        device [dict get $p device] w_um [dict get $p w_um] l_um [dict get $p l_um] \
        devices $devices grid [dict get $pattern grid] dummy_net S body_net B share_sources 0 \
        ports $ports out_dir [dict get $p out_dir]]]
    dict set result ratio $ratio
    dict set result pattern $pattern
    dict set result centred [dict get $pattern centred]
    # the pattern counts devices from 0; here they are M1 .. Mn
    set notes {}
    foreach note [dict get $pattern notes] { lappend notes "(device k of the pattern is M(k+1)) $note" }
    dict set result notes $notes
    return $result
}

proc andbias::mirror {name args} { tailcall andbias::mirror::mirror $name {*}$args }
