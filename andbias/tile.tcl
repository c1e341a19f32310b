# andbias::tile: several primitive cells, each whole, placed at rule spacing in one cell.

package provide andbias::tile 0.1
package require andbias::rules
package require andbias::draw
package require andbias::spice
package require andbias::mirror
package require andbias::diffpair

namespace eval andbias::tile {
    variable defaults {
        members   {}
        columns   0
        out_dir   build
    }
    # Primitives a tile may hold: each has a device type and the body port B.
    variable kinds {mirror diffpair}
    # Every member stands on the tile's one p-substrate, through which
    # Magic's resistance extraction joins the rings of all members into one
    # mesh. The nfet tile of the size grid's 121 mirrors held 103,917
    # resistors on B, and the mirror deck's operating point took 100 to 120 s
    # a corner with the grid in three such tiles, about 10 s in 33 of 11.
    variable max_members 16
    variable max_columns 100
}

proc andbias::tile::R {name} { andbias::rules::get $name }

# Refuses a member list or a column count the tile cannot place, before
# anything is drawn.
proc andbias::tile::check {p} {
    variable kinds
    variable max_members
    variable max_columns
    set members [dict get $p members]
    if {[catch {llength $members} count] || $count < 1} {
        error "members: expected 1 to $max_members members {prefix kind parameters}, got '[string range $members 0 80]'"
    }
    if {$count > $max_members} {
        error "members: expected 1 to $max_members members {prefix kind parameters}, got $count"
    }
    set prefixes {}
    foreach member $members {
        if {[catch {llength $member} words] || $words != 3} {
            error "members: each member must be {prefix kind parameters}, got '$member'"
        }
        lassign $member prefix kind params
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $prefix]} {
            error "members: prefix '$prefix' is not a name (a letter, then letters, digits or _)"
        }
        if {[string tolower $prefix] in $prefixes} {
            error "members: prefix '$prefix' is given twice"
        }
        lappend prefixes [string tolower $prefix]
        if {$kind ni $kinds} {
            error "members: kind '$kind' of member $prefix is not one of [join $kinds {, }]"
        }
        if {[catch {dict size $params}] || [llength $params] % 2} {
            error "members: parameters of member $prefix are not a dict: '$params'"
        }
        if {[dict exists $params out_dir]} {
            error "members: member $prefix gives out_dir, which is the tile's parameter"
        }
    }
    set columns [dict get $p columns]
    if {![string is digit -strict $columns] || $columns > $max_columns} {
        error "columns: expected an integer 0 (about as many rows as columns) to $max_columns, got '$columns'"
    }
}

# Members per row: the caller's count, or about the square root of the total.
proc andbias::tile::columns {count columns} {
    if {$columns == 0} { set columns [expr {int(ceil(sqrt($count)))}] }
    return [expr {min($columns, $count)}]
}

# Space between the outlines of neighbouring members: n-wells of different
# members keep nwell.2a; without wells the outer taps keep difftap.3, and
# every metal inside a ring is farther in.
proc andbias::tile::gap_um {any_well} {
    return [expr {$any_well ? [R nwell.2a] : max([R difftap.3], [R met1.2])}]
}

# Takes back the members drawn before one was refused: their cells and files.
proc andbias::tile::remove_members {drawn out_dir} {
    foreach d $drawn {
        set cell [dict get $d cell]
        catch {magic::cellname delete $cell -noprompt}
        file delete [file join $out_dir mag $cell.mag] [file join $out_dir spice $cell.spice]
    }
}

proc andbias::tile::tile {name args} {
    variable defaults
    set p [andbias::draw::parameters tile $defaults $args]
    check $p
    set out_dir [dict get $p out_dir]
    set members [dict get $p members]

    # every member drawn whole, as a cell of its own; a member refused by its
    # primitive stops the tile with the member named
    set drawn {}
    foreach member $members {
        lassign $member prefix kind params
        set cell ${name}_$prefix
        if {[catch {andbias::$kind $cell [dict merge $params [list out_dir $out_dir]]} result]} {
            remove_members $drawn $out_dir
            error "members: member $prefix ($kind): $result"
        }
        lappend drawn [dict create prefix $prefix kind $kind cell $cell \
            params [dict merge [set andbias::${kind}::defaults] $params] result $result]
    }

    # ports of the tile: each member's own, the substrate's joined
    set port_members {}
    foreach d $drawn {
        lappend port_members [dict create prefix [dict get $d prefix] \
            device [dict get $d params device] ports [andbias::spice::primitive_ports [dict get $d kind] [dict get $d params]]]
    }
    set layout [andbias::spice::tile_ports $port_members]

    # rows of members, bottom to top, each left to right
    set any_well 0
    foreach d $drawn {
        if {[dict get $d params device] ne "nfet_01v8"} { set any_well 1 }
    }
    set gap [gap_um $any_well]
    set count [llength $drawn]
    set per_row [columns $count [dict get $p columns]]
    set search [magic::path search]
    magic::path search "$search [file normalize [file join $out_dir mag]]"
    andbias::draw::new_cell $name
    set y 0.0
    set placed {}
    try {
        for {set first 0} {$first < $count} {incr first $per_row} {
            set x 0.0
            set row_height 0.0
            foreach d [lrange $drawn $first [expr {$first + $per_row - 1}]] {
                lassign [dict get $d result bbox] bx1 by1 bx2 by2
                # the member's outline lands at x y: Magic puts it at the box's corner
                set x [andbias::draw::ceil_grid $x]
                set y [andbias::draw::ceil_grid $y]
                magic::box values [andbias::draw::on_grid $x]um [andbias::draw::on_grid $y]um \
                    [andbias::draw::on_grid $x]um [andbias::draw::on_grid $y]um
                magic::getcell [dict get $d cell]
                dict set d dx [expr {$x - $bx1}]
                dict set d dy [expr {$y - $by1}]
                lappend placed $d
                set x [expr {$x + ($bx2 - $bx1) + $gap}]
                set row_height [expr {max($row_height, $by2 - $by1)}]
            }
            set y [expr {$y + $row_height + $gap}]
        }
    } finally {
        magic::path search $search
    }

    # labels: each port once, on its member's pin, the metal repeated in the tile
    set ports {}
    set index 0
    foreach entry [dict get $layout ports] {
        lassign $entry port prefix member_port
        incr index
        foreach d $placed {
            if {[dict get $d prefix] ne $prefix} continue
            lassign [dict get $d result ports $member_port] layer x1 y1 x2 y2
            set dx [dict get $d dx]
            set dy [dict get $d dy]
            set rect [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            andbias::draw::rect $layer {*}$rect
            dict set ports $port [andbias::draw::port_label $port $layer {*}$rect $index]
        }
    }

    set mag [andbias::draw::save_cell $name [file join $out_dir mag]]
    set spice [andbias::spice::write_tile $name [file join $out_dir spice] \
        [lmap d $drawn { dict get $d result spice }] \
        [lmap d $drawn { list [dict get $d prefix] [dict get $d cell] }] $layout]

    # the tile's outline, and its devices under their members' names
    set xs {}; set ys {}
    set devices {}
    set dummies 0
    set member_list {}
    foreach d $placed {
        lassign [dict get $d result bbox] bx1 by1 bx2 by2
        lappend xs [expr {$bx1 + [dict get $d dx]}] [expr {$bx2 + [dict get $d dx]}]
        lappend ys [expr {$by1 + [dict get $d dy]}] [expr {$by2 + [dict get $d dy]}]
        foreach dev [dict get $d result devices] {
            lappend devices [dict replace $dev name [dict get $d prefix]_[dict get $dev name]]
        }
        if {[dict exists $d result dummies]} { incr dummies [dict get $d result dummies] }
        lappend member_list [dict create prefix [dict get $d prefix] kind [dict get $d kind] \
            cell [dict get $d cell] offset [list [dict get $d dx] [dict get $d dy]] result [dict get $d result]]
    }
    set bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    return [dict create name $name mag $mag spice $spice ports $ports bbox $bbox \
        devices $devices dummies $dummies members $member_list]
}

proc andbias::tile {name args} { tailcall andbias::tile::tile $name {*}$args }
