# andbias::check: guard rings and dummies of every array, read from the layout as drawn.

package provide andbias::check 0.1

namespace eval andbias::check {
    # Devices the check knows, by the model Magic extracts: the layers of
    # the .mag that hold the gate, or a resistor's body, and the tap ring the
    # device needs. A MOS device has a gate and two diffusion terminals, a
    # resistor a body and two ends. The body of res_xhigh_po is drawn as
    # uhrpoly, which a .mag names xpolyres. A PNP's device tile is its base
    # well, which the .mag holds as nbase; its terminals are the emitter and
    # the base, and its collector, the substrate, stands where a MOS device's
    # body does.
    variable models {
        sky130_fd_pr__nfet_01v8         {kind mos gate {nmos} ring p}
        sky130_fd_pr__pfet_01v8         {kind mos gate {pmos} ring n}
        sky130_fd_pr__pfet_01v8_lvt     {kind mos gate {pmoslvt} ring n}
        sky130_fd_pr__res_xhigh_po      {kind res gate {xpolyres} ring p}
        sky130_fd_pr__res_xhigh_po_0p35 {kind res gate {xpolyres} ring p}
        sky130_fd_pr__res_xhigh_po_0p69 {kind res gate {xpolyres} ring p}
        sky130_fd_pr__res_xhigh_po_1p41 {kind res gate {xpolyres} ring p}
        sky130_fd_pr__res_xhigh_po_2p85 {kind res gate {xpolyres} ring p}
        sky130_fd_pr__res_xhigh_po_5p73 {kind res gate {xpolyres} ring p}
        sky130_fd_pr__pnp_05v5_W0p68L0p68 {kind bipolar gate {nbase} ring p}
        sky130_fd_pr__pnp_05v5_W3p40L3p40 {kind bipolar gate {nbase} ring p}
        sky130_fd_pr__res_generic_m2      {kind wire}
    }
    # Kinds of device that form no array. A wire is a metal resistor marker
    # on a line, and needs no ring and no dummies.
    variable wiring_kinds {wire}
    # Tap kinds: the layers of the tap and the well it must lie in.
    variable taps {
        p {name p-tap layers {psubdiff psubdiffcont} well {}}
        n {name n-tap layers {nsubdiff nsubdiffcont} well nwell}
    }
    # What a cell is expected to hold unless told otherwise.
    variable expected_defaults {dummies 1}
    # Port names that count as supplies for a dummy, in any case.
    variable supplies {VDD VSS VCC GND VPWR VGND}
    # Devices outside every ring stay in one array while the gap between
    # their gates is at most this.
    variable cluster_gap_um 20.0
    # Sections of a .mag that hold rectangles but are no layer of the kit.
    variable special_sections {checkpaint error_p error_s error_ps}
    variable technology sky130A
    variable checks_run 0
}

# ---------------------------------------------------------------- .mag text

# Reads the text of a .mag file: {magscale {N D} layers {layer {rects}}
# labels {{text layer x1 y1 x2 y2 port_index}} sections {layer line}}, the
# port index empty for a label that is no port. A line Magic does not write
# is an error naming the line.
proc andbias::check::parse_mag {text} {
    variable technology
    if {[string trim $text] eq ""} { error "empty file" }
    set lines [split [string trimright $text \n] \n]
    set int {(-?\d+)}
    set rlabel "^rlabel (\\S+) (?:s )?$int $int $int $int \\d+ (\\S.*)\$"
    set flabel "^flabel (\\S+) (?:s )?$int $int $int $int \\d+ \\S+ -?\\d+ -?\\d+ -?\\d+ -?\\d+ (\\S.*)\$"
    set layers {}
    set labels {}
    set sections {}
    set magscale {1 1}
    set section ""
    set ended 0
    set n 0
    foreach line $lines {
        incr n
        set where "line $n"
        if {$ended} { error "$where: text after << end >>: '$line'" }

        # header
        if {$n == 1} {
            if {$line ne "magic"} { error "$where: expected 'magic', got '$line'" }
            continue
        }
        if {$n == 2} {
            if {![regexp {^tech (\S+)$} $line -> tech]} { error "$where: expected 'tech $technology', got '$line'" }
            if {$tech ne $technology} { error "$where: technology '$tech', expected $technology" }
            continue
        }
        if {$section eq "" && [regexp {^magscale (\d+) (\d+)$} $line -> num den] && $num > 0 && $den > 0} {
            set magscale [list $num $den]
            continue
        }

        # sections, and the lines of a subcell use, which may stand in any
        if {[regexp {^<< (\w+) >>$} $line -> name]} {
            set section $name
            if {$name eq "end"} {
                set ended 1
            } elseif {$name ni {labels properties}} {
                lappend sections $name $n
                if {![dict exists $layers $name]} { dict set layers $name {} }
            }
            continue
        }
        if {[regexp {^timestamp -?\d+$} $line]
            || [regexp {^use \S+ +\S+( +\S+)?$} $line]
            || [regexp {^(transform|array) -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$} $line]
            || [regexp {^box -?\d+ -?\d+ -?\d+ -?\d+$} $line]} {
            continue
        }

        switch -- $section {
            "" {
                error "$where: unknown line '$line'"
            }
            labels {
                if {[regexp $rlabel $line -> layer x1 y1 x2 y2 name] || [regexp $flabel $line -> layer x1 y1 x2 y2 name]} {
                    lappend labels [list $name $layer $x1 $y1 $x2 $y2 ""]
                } elseif {[regexp {^port (\d+)( .*)?$} $line -> index] && [llength $labels]} {
                    lset labels end 6 $index
                } else {
                    error "$where: expected a label or its port line in << labels >>, got '$line'"
                }
            }
            properties {
                if {![regexp {^string \S+( .*)?$} $line]} {
                    error "$where: expected a 'string' line in << properties >>, got '$line'"
                }
            }
            default {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "$where: expected 'rect x1 y1 x2 y2' in << $section >>, got '$line'"
                }
                if {$x2 <= $x1 || $y2 <= $y1} { error "$where: empty rectangle '$line'" }
                dict lappend layers $section [list $x1 $y1 $x2 $y2]
            }
        }
    }
    if {$n < 2} { error "line 1: no 'tech' line follows" }
    if {!$ended} { error "line $n: the file ends without << end >>" }
    return [dict create magscale $magscale layers $layers labels $labels sections $sections]
}

# Scales the coordinates of a parsed .mag by an integer factor.
proc andbias::check::scale_mag {mag factor} {
    if {$factor == 1} { return $mag }
    set layers {}
    dict for {layer rects} [dict get $mag layers] {
        dict set layers $layer [lmap r $rects { lmap v $r { expr {$v * $factor} } }]
    }
    set labels {}
    foreach label [dict get $mag labels] {
        lassign $label name layer x1 y1 x2 y2 port
        lappend labels [list $name $layer [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
            [expr {$x2 * $factor}] [expr {$y2 * $factor}] $port]
    }
    dict set mag layers $layers
    dict set mag labels $labels
    return $mag
}

# ---------------------------------------------------------------- .ext text

# Reads the devices of Magic's extraction: a list of {model x1 y1 x2 y2 body
# gate terminals}, the point x1 y1 x2 y2 lying in the device's gate (a
# resistor's body, whose node stands as its gate). Body and nets are read for
# the models of the table only; the judgement refuses the others. A device
# line that does not read, or a resistor's line without its body and two
# ends, is an error naming the line.
proc andbias::check::parse_ext {text} {
    variable models
    set devices {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^fet\s} $line]} {
            error "line $n: a 'fet' line, which the check does not read: '$line'"
        }
        if {![regexp {^device\s} $line]} continue
        if {![string is list $line] || [llength $line] < 8} {
            error "line $n: unreadable device line '$line'"
        }
        set model [lindex $line 2]
        set box [lrange $line 3 6]
        foreach v $box {
            if {![string is integer -strict $v]} { error "line $n: device position '$box' is not four integers" }
        }
        if {![dict exists $models $model] || [dict get $models $model kind] ni {mos bipolar res}} {
            lappend devices [list $model {*}$box "" "" {}]
            continue
        }
        set rest [lrange $line 7 end]
        while {[llength $rest] && [regexp {^\w+=} [lindex $rest 0]]} { set rest [lrange $rest 1 end] }
        # substrate, then name, length and attributes of each terminal
        if {[llength $rest] < 4 || ([llength $rest] - 1) % 3} {
            error "line $n: device terminals do not read as substrate and triples: '$line'"
        }
        if {[dict get $models $model kind] eq "res" && [llength $rest] != 10} {
            error "line $n: a resistor's terminals do not read as its body and two ends: '$line'"
        }
        set body [lindex $rest 0]
        set nets {}
        foreach {net length attributes} [lrange $rest 1 end] { lappend nets $net }
        if {[dict get $models $model kind] eq "bipolar"} {
            # base (the well), emitter, then the collector in the substrate
            if {[llength $nets] != 3} {
                error "line $n: a bipolar device needs base, emitter and collector: '$line'"
            }
            lappend devices [list $model {*}$box [lindex $nets 2] [lindex $nets 0] [list [lindex $nets 1]]]
            continue
        }
        lappend devices [list $model {*}$box $body [lindex $nets 0] [lrange $nets 1 end]]
    }
    return $devices
}

# ---------------------------------------------------------------- geometry

proc andbias::check::bbox {rects} {
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x1 < $bx1} { set bx1 $x1 }
        if {$y1 < $by1} { set by1 $y1 }
        if {$x2 > $bx2} { set bx2 $x2 }
        if {$y2 > $by2} { set by2 $y2 }
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# Groups 0 .. count-1 joined by the pairs, each group in index order, the
# groups in the order of their first index.
proc andbias::check::groups {count pairs} {
    set parent {}
    for {set i 0} {$i < $count} {incr i} { lappend parent $i }
    foreach pair $pairs {
        lassign $pair a b
        # the roots, each step one level up
        for {set k 0} {$k < $count && [lindex $parent $a] != $a} {incr k} { set a [lindex $parent $a] }
        for {set k 0} {$k < $count && [lindex $parent $b] != $b} {incr k} { set b [lindex $parent $b] }
        if {$a != $b} { lset parent [expr {max($a, $b)}] [expr {min($a, $b)}] }
    }
    set members {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        for {set k 0} {$k < $count && [lindex $parent $root] != $root} {incr k} { set root [lindex $parent $root] }
        dict lappend members $root $i
    }
    return [dict values $members]
}

# Rectangles joined where they share an edge or overlap; a touch at a corner
# does not join them. Returns a list of components, each a list of rects.
proc andbias::check::components {rects} {
    set order [lsort -integer -index 0 -indices $rects]
    set pairs {}
    set count [llength $order]
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)} { lappend pairs [list $i $j] }
        }
    }
    set result {}
    foreach group [groups [llength $rects] $pairs] {
        lappend result [lmap i $group { lindex $rects $i }]
    }
    return $result
}

# The enclosure grid of one tap component. Its rect edges and a frame one
# unit outside its box cut the plane into cells; a flood from the frame over
# uncovered cells, diagonal steps included (two rects that touch at a corner
# leave a way through), marks every cell reached from outside.
proc andbias::check::enclosure {rects} {
    lassign [bbox $rects] bx1 by1 bx2 by2
    set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}]]
    set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}]]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # covered cells
    set covered [lrepeat [expr {$nx * $ny}] 0]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} { lset covered [expr {$j * $nx + $i}] 1 }
        }
    }

    # flood from the frame; each cell enters the queue once
    set outside [lrepeat [expr {$nx * $ny}] 0]
    lset outside 0 1
    set queue {0}
    for {set k 0} {$k < [llength $queue]} {incr k} {
        set c [lindex $queue $k]
        set i [expr {$c % $nx}]
        set j [expr {$c / $nx}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} continue
            set nc [expr {$nj * $nx + $ni}]
            if {[lindex $covered $nc] || [lindex $outside $nc]} continue
            lset outside $nc 1
            lappend queue $nc
        }
    }
    return [dict create rects $rects bbox [list $bx1 $by1 $bx2 $by2] xs $xs ys $ys nx $nx ny $ny \
        covered $covered outside $outside]
}

# Whether the unit square at x y lies in a cell the flood did not reach.
proc andbias::check::encloses {grid x y} {
    dict with grid {}
    lassign $bbox bx1 by1 bx2 by2
    if {$x <= $bx1 || $y <= $by1 || $x + 1 >= $bx2 || $y + 1 >= $by2} { return 0 }
    set i [lsearch -bisect -integer $xs $x]
    set j [lsearch -bisect -integer $ys $y]
    set c [expr {$j * $nx + $i}]
    return [expr {![lindex $covered $c] && ![lindex $outside $c]}]
}

# Where an open ring lets the outside in: each cell inside the box reached from
# a frame cell next to it, and the cells further in, along the same line, that
# have covered cells on both sides. Returns the places {x1 y1 x2 y2}, those
# that pass between covered cells first.
proc andbias::check::gaps {grid} {
    dict with grid {}
    set cells {}
    set narrow {}
    for {set j 1} {$j < $ny - 1} {incr j} {
        for {set i 1} {$i < $nx - 1} {incr i} {
            set c [expr {$j * $nx + $i}]
            if {![lindex $outside $c]} continue
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set fi [expr {$i + $di}]
                set fj [expr {$j + $dj}]
                if {$fi != 0 && $fj != 0 && $fi != $nx - 1 && $fj != $ny - 1} continue
                dict set cells $c 1
                if {[bounded $grid $i $j $di $dj]} { dict set narrow $c 1 }
                # inward, away from the frame
                set wi $i
                set wj $j
                for {set k 0} {$k < $nx + $ny} {incr k} {
                    set wi [expr {$wi - $di}]
                    set wj [expr {$wj - $dj}]
                    if {$wi < 1 || $wj < 1 || $wi >= $nx - 1 || $wj >= $ny - 1} break
                    set wc [expr {$wj * $nx + $wi}]
                    if {![lindex $outside $wc] || ![bounded $grid $wi $wj $di $dj]} break
                    dict set cells $wc 1
                    dict set narrow $wc 1
                }
            }
        }
    }
    # places: cells joined where they touch
    set list [dict keys $cells]
    set pairs {}
    for {set a 0} {$a < [llength $list]} {incr a} {
        set ca [lindex $list $a]
        for {set b [expr {$a + 1}]} {$b < [llength $list]} {incr b} {
            set cb [lindex $list $b]
            if {abs($ca % $nx - $cb % $nx) <= 1 && abs($ca / $nx - $cb / $nx) <= 1} { lappend pairs [list $a $b] }
        }
    }
    set places {}
    foreach group [groups [llength $list] $pairs] {
        set rects {}
        set through 0
        foreach a $group {
            set c [lindex $list $a]
            set i [expr {$c % $nx}]
            set j [expr {$c / $nx}]
            lappend rects [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
            if {[dict exists $narrow $c]} { set through 1 }
        }
        lappend places [list [expr {!$through}] {*}[bbox $rects]]
    }
    return [lmap place [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $places]]] {
        lrange $place 1 end
    }]
}

# Whether the cell i j has covered cells on both sides across the direction di dj.
proc andbias::check::bounded {grid i j di dj} {
    dict with grid {}
    set pi [expr {abs($dj)}]
    set pj [expr {abs($di)}]
    set a [expr {($j + $pj) * $nx + $i + $pi}]
    set b [expr {($j - $pj) * $nx + $i - $pi}]
    return [expr {[lindex $covered $a] && [lindex $covered $b]}]
}

# The parts of a rect that no cover rect holds.
proc andbias::check::uncovered {rect covers} {
    set pieces [list $rect]
    foreach cover $covers {
        lassign $cover cx1 cy1 cx2 cy2
        set next {}
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
                lappend next $piece
                continue
            }
            if {$cx1 > $x1} { lappend next [list $x1 $y1 $cx1 $y2] }
            if {$cx2 < $x2} { lappend next [list $cx2 $y1 $x2 $y2] }
            set mx1 [expr {max($x1, $cx1)}]
            set mx2 [expr {min($x2, $cx2)}]
            if {$cy1 > $y1} { lappend next [list $mx1 $y1 $mx2 $cy1] }
            if {$cy2 < $y2} { lappend next [list $mx1 $cy2 $mx2 $y2] }
        }
        set pieces $next
    }
    return $pieces
}

# Items {id x1 y1 x2 y2} joined while the gap between their boxes, along x
# or y, is at most gap; returns the groups of ids.
proc andbias::check::near_groups {items gap} {
    set pairs {}
    set count [llength $items]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $items $a] - ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $items $b] - bx1 by1 bx2 by2
            set gx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
            set gy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
            if {max($gx, $gy) <= $gap} { lappend pairs [list $a $b] }
        }
    }
    return [lmap group [groups $count $pairs] { lmap a $group { lindex $items $a 0 } }]
}

# ---------------------------------------------------------------- judgement

# The innermost ring of a tap kind that encloses the point x y: its index in
# rings, or -1.
proc andbias::check::ring_of {rings kind x y} {
    set best -1
    set best_area 0
    set r 0
    foreach ring $rings {
        if {[dict get $ring kind] eq $kind && [encloses [dict get $ring grid] $x $y]} {
            lassign [dict get $ring grid bbox] bx1 by1 bx2 by2
            set area [expr {wide($bx2 - $bx1) * ($by2 - $by1)}]
            if {$best < 0 || $area < $best_area} {
                set best $r
                set best_area $area
            }
        }
        incr r
    }
    return $best
}

# The port names of a parsed .mag.
proc andbias::check::ports_of {mag} {
    set ports {}
    foreach label [dict get $mag labels] {
        if {[lindex $label 6] ne ""} { lappend ports [lindex $label 0] }
    }
    return [lsort -unique $ports]
}

# The ports named as supplies, in any case.
proc andbias::check::supply_ports {ports} {
    variable supplies
    set found {}
    foreach port $ports {
        if {[string toupper $port] in $supplies} { lappend found $port }
    }
    return $found
}

# Whether a device is a dummy: its terminals (a MOS device's gate and
# diffusion, a resistor's two ends) on one net, or all on supplies.
proc andbias::check::is_dummy {terminals supplies} {
    if {[llength [lsort -unique $terminals]] == 1} { return 1 }
    foreach net $terminals {
        if {$net ni $supplies} { return 0 }
    }
    return 1
}

proc andbias::check::um {units unit_um} {
    return [format %.3f [expr {$units * $unit_um}]]
}

proc andbias::check::place {rect unit_um} {
    return [join [lmap v $rect { um $v $unit_um }] " "]
}

# Judges a cell from its flattened .mag (parsed) and its extracted devices,
# both in the same units of unit_um microns. Returns one result per array:
# {cell model devices rows at passed ring dummies line}, or one failure.
# expected: what the cell was asked to hold (dummies 0 judges the rings only).
proc andbias::check::judge {cell mag devices unit_um {expected {}}} {
    variable models
    variable taps
    variable cluster_gap_um
    if {[llength $devices] == 0} {
        return [list [failure $cell "no device extracted"]]
    }
    set layers [dict get $mag layers]
    set ports [ports_of $mag]
    set supply_ports [supply_ports $ports]

    # devices of models the table does not hold fail
    set results {}
    set known {}
    set wires {}
    foreach device $devices {
        set model [lindex $device 0]
        if {![dict exists $models $model]} {
            lappend results [failure $cell "device $model at [place [lrange $device 1 2] $unit_um] um has no entry in the device table"]
        } elseif {[wiring $model]} {
            lappend wires $model
        } else {
            lappend known $device
        }
    }
    if {[llength $wires] && ![llength $known] && ![llength $results]} {
        return [list [wiring_result $cell $wires]]
    }

    # gate shapes
    set gates {}
    foreach model [lsort -unique [lmap d $known { lindex $d 0 }]] {
        set rects {}
        foreach layer [dict get $models $model gate] {
            if {[dict exists $layers $layer]} { lappend rects {*}[dict get $layers $layer] }
        }
        dict set gates $model [lmap component [components $rects] { list [bbox $component] $component }]
    }
    set records {}
    foreach device $known {
        lassign $device model x1 y1 x2 y2 body gate terminals
        set shape {}
        foreach entry [dict get $gates $model] {
            lassign $entry box rects
            foreach r $rects {
                lassign $r rx1 ry1 rx2 ry2
                if {$rx1 <= $x1 && $x2 <= $rx2 && $ry1 <= $y1 && $y2 <= $ry2} { set shape $box; break }
            }
            if {[llength $shape]} break
        }
        if {![llength $shape]} {
            lappend results [failure $cell "device $model at [place [list $x1 $y1] $unit_um] um lies on no [join [dict get $models $model gate] /] shape"]
            continue
        }
        # a MOS device is a dummy by its gate and diffusion, a resistor by its
        # two ends (its gate is the body's own node)
        if {[dict get $models $model kind] ne "res"} { set terminals [concat [list $gate] $terminals] }
        lappend records [dict create model $model x $x1 y $y1 body $body gate $gate \
            terminals $terminals shape $shape]
    }

    # tap components of each kind, and the devices each encloses
    set rings {}
    dict for {kind tap} $taps {
        set rects {}
        foreach layer [dict get $tap layers] {
            if {[dict exists $layers $layer]} { lappend rects {*}[dict get $layers $layer] }
        }
        foreach component [components $rects] {
            lappend rings [dict create kind $kind grid [enclosure $component] rects $component]
        }
    }
    set index 0
    foreach record $records {
        set kind [dict get $models [dict get $record model] ring]
        lset records $index [dict replace $record ring [ring_of $rings $kind [dict get $record x] [dict get $record y]]]
        incr index
    }

    # arrays: devices of one model inside the same ring; the rest by model and nearness
    set clusters {}
    set loose {}
    set index 0
    foreach record $records {
        set model [dict get $record model]
        set ring [dict get $record ring]
        if {$ring >= 0} {
            dict lappend clusters [list $model $ring] $index
        } else {
            dict lappend loose $model [list $index {*}[dict get $record shape]]
        }
        incr index
    }
    set gap_units [expr {round($cluster_gap_um / $unit_um)}]
    dict for {model items} $loose {
        foreach group [near_groups $items $gap_units] { dict set clusters [list $model -1 [lindex $group 0]] $group }
    }

    set arrays {}
    dict for {key members} $clusters {
        lassign $key model ring
        lappend arrays [judge_array $cell $model $ring [lmap i $members { lindex $records $i }] $rings \
            $layers $ports $supply_ports $unit_um [expectations $expected]]
    }
    set arrays [lsort -real -index 1 [lsort -real -index 0 [lmap a $arrays { list {*}[dict get $a at] $a }]]]
    return [concat $results [lmap a $arrays { lindex $a 2 }]]
}

# One array: its ring, then its rows and dummies.
proc andbias::check::judge_array {cell model ring members rings layers ports supply_ports unit_um {expected {dummies 1}}} {
    variable models
    variable taps
    set want [dict get $models $model ring]
    set tap_name [dict get $taps $want name]
    set short [regsub {^sky130_fd_pr__} $model ""]
    set shapes [lmap m $members { dict get $m shape }]
    set box [bbox $shapes]
    set ring_ok 0
    set ring_net ""

    if {$ring >= 0} {
        set component [lindex $rings $ring]
        set bodies [lsort -unique [lmap m $members { dict get $m body }]]
        set well [dict get $taps $want well]
        set bare {}
        if {$well ne ""} {
            set covers [expr {[dict exists $layers $well] ? [dict get $layers $well] : {}}]
            foreach r [dict get $component rects] { lappend bare {*}[uncovered $r $covers] }
        }
        if {[llength $bare]} {
            set ring_text "ring $tap_name closed, not covered by $well at [place [bbox $bare] $unit_um] um"
        } elseif {[llength $bodies] != 1} {
            set ring_text "ring $tap_name closed, bodies on nets [join $bodies { }]"
        } else {
            set ring_net [lindex $bodies 0]
            if {$ring_net in $ports} {
                set ring_text "ring $tap_name closed, net $ring_net (port)"
                set ring_ok 1
            } else {
                set ring_text "ring $tap_name closed, net $ring_net not a port"
            }
        }
    } else {
        # an open ring of the right kind, else one of the wrong kind, around the array
        set open -1
        set wrong ""
        set best_area 0
        set r 0
        foreach candidate $rings {
            lassign [dict get $candidate grid bbox] bx1 by1 bx2 by2
            lassign $box x1 y1 x2 y2
            if {$bx1 < $x1 && $by1 < $y1 && $bx2 > $x2 && $by2 > $y2} {
                set area [expr {wide($bx2 - $bx1) * ($by2 - $by1)}]
                if {[dict get $candidate kind] eq $want} {
                    if {$open < 0 || $area < $best_area} { set open $r; set best_area $area }
                } else {
                    set wrong [dict get $taps [dict get $candidate kind] name]
                }
            }
            incr r
        }
        if {$open >= 0} {
            set places [gaps [dict get [lindex $rings $open] grid]]
            set ring_text "ring $tap_name open"
            if {[llength $places]} {
                append ring_text ", gap at [place [lindex $places 0] $unit_um] um"
                if {[llength $places] > 1} { append ring_text " and [expr {[llength $places] - 1}] more" }
            }
        } elseif {$wrong ne ""} {
            set ring_text "ring of the wrong kind, $wrong around $short"
        } else {
            set ring_text "no ring"
        }
    }

    # rows: equal gate (or body) y-range, bottom to top, each left to right
    set rows {}
    foreach m $members {
        lassign [dict get $m shape] x1 y1 x2 y2
        dict lappend rows [list $y1 $y2] [list $x1 $m]
    }
    set keys [lsort -integer -index 0 [dict keys $rows]]
    set count [llength $members]
    set dummies_ok 1
    set terminal_names [expr {[dict get $models $model kind] eq "bipolar" ? {base emitter} : {gate diffusion}}]
    if {$count == 1} {
        set dummy_text "one device, no array"
    } elseif {![dict get $expected dummies]} {
        set dummy_text "dummies not asked"
    } else {
        set supply_nets $supply_ports
        if {$ring_net ne ""} { lappend supply_nets $ring_net }
        set problems {}
        set dummy_count 0
        set r 0
        foreach key $keys {
            set row [lsort -integer -index 0 [dict get $rows $key]]
            set k 0
            foreach entry $row {
                set m [lindex $entry 1]
                set terminals [dict get $m terminals]
                incr k
                if {[is_dummy $terminals $supply_nets]} {
                    incr dummy_count
                    continue
                }
                set device "device at [place [lrange [dict get $m shape] 0 1] $unit_um] um"
                if {[dict get $models $model kind] eq "res"} {
                    set nets "(ends [join $terminals { }])"
                } else {
                    set nets "([lindex $terminal_names 0] [lindex $terminals 0], [lindex $terminal_names 1] [join [lrange $terminals 1 end] { }])"
                }
                if {$r == 0} {
                    lappend problems "dummy row missing below: $device in the bottom row is no dummy $nets"
                } elseif {$r == [llength $keys] - 1} {
                    lappend problems "dummy row missing above: $device in the top row is no dummy $nets"
                } elseif {$k == 1} {
                    lappend problems "dummy missing at left row end: $device is no dummy $nets"
                } elseif {$k == [llength $row]} {
                    lappend problems "dummy missing at right row end: $device is no dummy $nets"
                }
            }
            incr r
        }
        if {[llength $problems]} {
            set dummies_ok 0
            set dummy_text [lindex $problems 0]
            if {[llength $problems] > 1} { append dummy_text " and [expr {[llength $problems] - 1}] more" }
        } else {
            set dummy_text "dummies in place ($dummy_count of $count)"
        }
    }

    set passed [expr {$ring_ok && $dummies_ok}]
    set at [lrange $box 0 1]
    set what [expr {$count == 1 ? "1 device" : "$count devices in [llength $keys] rows"}]
    set line "check: $cell $short $what at [place $at $unit_um] um: [expr {$passed ? "" : "FAIL "}]$ring_text; $dummy_text"
    return [dict create cell $cell model $short devices $count rows [llength $keys] \
        at [lmap v $at { um $v $unit_um }] passed $passed ring $ring_text dummies $dummy_text line $line]
}

# Whether a model of the device table is wiring, which forms no array.
proc andbias::check::wiring {model} {
    variable models
    variable wiring_kinds
    return [expr {[dict get $models $model kind] in $wiring_kinds}]
}

# The passing result of a cell that holds wiring devices only.
proc andbias::check::wiring_result {cell wires} {
    set counts {}
    foreach model [lsort $wires] {
        dict incr counts [regsub {^sky130_fd_pr__} $model ""]
    }
    set what [join [lmap {model count} $counts { list $count $model }] ", "]
    return [dict create cell $cell passed 1 line "check: $cell: no array, wiring only ($what)"]
}

proc andbias::check::failure {cell reason} {
    return [dict create cell $cell passed 0 line "check: $cell: FAIL $reason"]
}

# What a cell was asked to hold, over the defaults; an unknown key or a
# value out of range is an error naming it.
proc andbias::check::expectations {expected} {
    variable expected_defaults
    if {[catch {dict size $expected}]} {
        error "expected a dict such as {dummies 0}, got '$expected'"
    }
    dict for {key value} $expected {
        if {![dict exists $expected_defaults $key]} {
            error "'$key' is no expectation (known: [join [dict keys $expected_defaults] {, }])"
        }
    }
    set expected [dict merge $expected_defaults $expected]
    if {[dict get $expected dummies] ni {0 1}} {
        error "dummies: expected 0 or 1, got '[dict get $expected dummies]'"
    }
    return $expected
}

# ---------------------------------------------------------------- in Magic

proc andbias::check::read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Checks one .mag file in Magic: {cell NAME passed 0|1 results {dicts} lines {..}}.
# The file is validated as text, copied into a private folder under a name
# of its own (so a cell of the same name in memory is not taken for it),
# flattened, saved and extracted there. expected is a dict of what the cell
# was asked to hold: dummies 1 (the default) or 0, which judges rings only.
proc andbias::check::check_mag {path {expected {}}} {
    set cell [file rootname [file tail $path]]
    if {[catch {expectations $expected} message]} {
        set results [list [failure $cell "expectations: $message"]]
    } elseif {[catch {check_file $cell $path $expected} results]} {
        set results [list [failure $cell "the check could not run: $results"]]
    }
    set passed [expr {[llength $results] > 0}]
    foreach result $results {
        if {![dict get $result passed]} { set passed 0 }
    }
    return [dict create cell $cell passed $passed results $results \
        lines [lmap r $results { dict get $r line }]]
}

proc andbias::check::check_file {cell path {expected {}}} {
    variable special_sections
    variable checks_run
    if {![file isfile $path]} { return [list [failure $cell "no .mag at $path"]] }
    if {[catch {read_text $path} text]} { return [list [failure $cell "cannot read $path: $text"]] }
    if {[string trim $text] eq ""} { return [list [failure $cell "empty .mag"]] }
    if {[catch {parse_mag $text} mag]} { return [list [failure $cell "garbled .mag, $mag"]] }
    foreach {layer line} [dict get $mag sections] {
        if {$layer in $special_sections} continue
        if {[catch {magic::tech layers $layer} long] || $long eq ""} {
            return [list [failure $cell "garbled .mag, line $line: no layer '$layer' in [magic::tech name]"]]
        }
    }

    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $tmp andbias-check-[pid]-[incr checks_run]]
    file delete -force $work
    file mkdir $work
    set source andbias_check_source_$checks_run
    set flat andbias_check_flat_$checks_run
    set f [open [file join $work $source.mag] w]
    puts -nonewline $f $text
    close $f

    set here [pwd]
    set search [magic::path search]
    # subcells are read from the cell's own folder, named before the cd
    set folder [file dirname [file normalize $path]]
    try {
        cd $work
        magic::path search "$search $folder"
        magic::load $source -silent
        magic::flatten $flat
        magic::load $flat -silent
        magic::save $flat
        magic::extract all
        set ext_file [file join $work $flat.ext]
        if {![file isfile $ext_file]} { return [list [failure $cell "extraction wrote no .ext"]] }
        # coordinates: the .ext in Magic's internal units, the saved .mag in
        # lambda times its magscale
        lassign [magic::tech lambda] lambda_num lambda_den
        set internal_um [expr {round([magic::cif scale out] * 1e6) / 1e6}]
        set flat_mag [parse_mag [read_text [file join $work $flat.mag]]]
        lassign [dict get $flat_mag magscale] num den
        set factor [expr {double($num) * $lambda_den / ($den * $lambda_num)}]
        if {$factor != round($factor) || $factor < 1} {
            error "the saved .mag (magscale $num $den) is finer than Magic's internal grid"
        }
        set flat_mag [scale_mag $flat_mag [expr {int($factor)}]]
        set devices [parse_ext [read_text $ext_file]]
        return [judge $cell $flat_mag $devices $internal_um $expected]
    } finally {
        cd $here
        magic::path search $search
        foreach name [list $flat $source] {
            catch {magic::cellname delete $name -noprompt}
        }
        file delete -force $work
    }
}
