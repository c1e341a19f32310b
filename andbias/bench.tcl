# andbias::bench: the bench decks of the sweep, and the reader of their figures.

package provide andbias::bench 0.1
package require andbias::spice

namespace eval andbias::bench {
    namespace export mirror_deck diffpair_deck divider_deck pnparray_deck biasbus_deck parse_figures

    # Mirror device types and the rail their sources and bulk sit on.
    variable mirror_rail {
        nfet_01v8      0
        pfet_01v8      vdd
        pfet_01v8_lvt  vdd
    }

    # Reference current per unit finger, from the mirror_ratio row of the
    # primitives specification ("1 uA per unit finger").
    variable unit_current_ua 1

    # Differential pair device types and the rail their body sits on.
    variable pair_rail {
        nfet_01v8      0
        pfet_01v8      vdd
        pfet_01v8_lvt  vdd
    }

    # Gates of every pair sit this far from their body's rail. At 1 uA per
    # finger each swept pair's source then settles between 0.58 and 1.64 V at
    # tt, ss and ff, which leaves 0.79 V or more across every device and each
    # source junction reverse biased. At 1.2 V the source of a pfet_01v8 pair
    # with L 4 um came within 6 mV of vdd at ss.
    variable gate_from_rail_v 1.4

    # Across each divider's whole string, from the divider_ratio row ("1 V
    # across the whole string"). The string's bottom end and its body sit at
    # ground. The model moves a unit by up to 0.05 % per volt between its
    # bottom head and the body, and this keeps that voltage within 0 to 1 V.
    variable string_v 1

    # rshunt of the divider deck. An extracted string has hundreds of nodes,
    # and at 100 GOhm each their shunts drew about 0.1 % of the current of a
    # 2.8 MOhm string; at 10 TOhm that falls to about 0.001 %.
    variable divider_shunt_ohm 1e13
}

# The deck lines of rshunt. One op holds every cell, so a floating node in
# one cell must not spoil the others' figures: 100 GOhm to ground defines a
# floating gate and draws at most 18 pA (1.8 V) from a branch of 1 uA or more.
proc andbias::bench::shunt_lines {{rshunt_ohm 1e11}} {
    return [list \
        "* One op holds every cell, so a floating node in one cell must not spoil the others'" \
        "* figures: rshunt gives every node a path of [format %g $rshunt_ohm] ohm to ground." \
        ".option rshunt=$rshunt_ohm"]
}

# The end of a deck: rshunt, then the control block that runs one analysis
# on one thread and prints the measures. With saves (groups of vectors such
# as i(v_x)), the analysis keeps those vectors only.
proc andbias::bench::control_lines {analysis measures {rshunt_ohm 1e11} {saves {}}} {
    set save_lines {}
    if {[llength $saves]} {
        # each let looks its vectors up among all that the analysis kept: in the
        # sweep's mirror deck, with every node kept, 401 measures took 30 to 70 s
        lappend save_lines "* the analysis keeps only the vectors that the measures read"
        foreach group $saves { lappend save_lines "save [join $group]" }
    }
    # print's default 6 digits would leave 1e-5 of rounding in a figure judged to 1e-3
    return [list "" {*}[shunt_lines $rshunt_ohm] "" .control "set num_threads=1" "set numdgt=10" \
        {*}$save_lines $analysis {*}$measures .endc .end]
}

# A bench entry: a dict holding the keys, its name a plain identifier, since
# a cell name becomes a prefix of nets, sources and vectors. ngspice folds
# case, so names are compared and used in lower case. Returns the name.
proc andbias::bench::check_entry {list_name kind entry keys} {
    set key_text [expr {[llength $keys] > 1
        ? "[join [lrange $keys 0 end-1] {, }] and [lindex $keys end]" : [lindex $keys 0]}]
    if {[catch {dict size $entry}]} {
        error "$list_name: each entry must be a dict with keys $key_text, got \"$entry\""
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$key: missing from $kind entry \"$entry\" (keys $key_text are required)"
        }
    }
    set name [dict get $entry name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "name: \"$name\" is not a subcircuit name (a letter, then letters, digits or _)"
    }
    return $name
}

proc andbias::bench::check_mirror {mirror} {
    variable mirror_rail
    set name [check_entry mirrors mirror $mirror {name device ratio}]
    set device [dict get $mirror device]
    if {![dict exists $mirror_rail $device]} {
        error "device: \"$device\" in mirror $name is not one of [join [dict keys $mirror_rail] {, }]"
    }
    if {[dict exists $mirror tile] && ![dict exists $mirror prefix]} {
        error "prefix: mirror $name is a member of tile [dict get $mirror tile] but gives no prefix"
    }
    set ratio [dict get $mirror ratio]
    if {[catch {llength $ratio} units] || $units < 2} {
        error "ratio: \"$ratio\" in mirror $name must list at least 2 devices (reference first)"
    }
    foreach unit $ratio {
        # A leading 0 would be read as octal by Tcl, so only plain decimals pass.
        if {![regexp {^[1-9][0-9]*$} $unit]} {
            error "ratio: \"$unit\" in mirror $name is not a positive integer (1 or more units)"
        }
    }
}

# Deck of the mirror bench: every output of every mirror in $mirrors, with its
# ratio error in percent printed as "ratio_err_pct = VALUE".
#   mirrors: list of dicts {name CELL device nfet_01v8|pfet_01v8|pfet_01v8_lvt
#            ratio {UNITS...}}, the reference device first; other keys are ignored.
#            The cell's ports are D1 .. Dn G S B. A member of a tile also gives
#            tile (the tile's cell) and prefix (its name in the tile), and the
#            tile is placed once, its ports as andbias::spice::tile_ports orders them.
# Returns the deck text, ending in ".end" and a newline.
proc andbias::bench::mirror_deck {mirrors {generator andbias::bench::mirror_deck}} {
    variable mirror_rail
    variable unit_current_ua
    if {[llength $mirrors] == 0} {
        error "mirrors: the list is empty, at least 1 mirror is needed"
    }
    set seen {}
    foreach mirror $mirrors {
        check_mirror $mirror
        set key [string tolower [dict get $mirror name]]
        if {$key in $seen} {
            error "name: mirror \"[dict get $mirror name]\" appears twice; each needs its own nets"
        }
        lappend seen $key
    }

    set deck {}
    lappend deck "mirror bench, generated by $generator: ratio error of each output of each swept mirror"
    lappend deck "* Each reference device is diode connected and fed $unit_current_ua uA per unit finger."
    lappend deck "* Each output is held at the reference's drain voltage by a unity-gain VCVS, so only"
    lappend deck "* the ratio differs between the branches, and its current is read through a 0 V source."
    lappend deck "* Both currents are read with the sense that makes them positive in a working mirror."
    lappend deck "Vdd vdd 0 {vdd}"
    set measures {}
    set saves {}
    set tiles {}

    foreach mirror $mirrors {
        set cell [dict get $mirror name]
        set device [dict get $mirror device]
        set ratio [dict get $mirror ratio]
        set rail [dict get $mirror_rail $device]
        set p [string tolower $cell]
        set ref_units [lindex $ratio 0]
        set i_ref_ua [expr {$ref_units * $unit_current_ua}]

        lappend deck ""
        lappend deck "* $cell: $device, ratio [join $ratio :], reference d1 at $i_ref_ua uA"
        set ports {}
        for {set k 1} {$k <= [llength $ratio]} {incr k} {
            lappend ports ${p}_d$k
        }
        lappend ports ${p}_d1 $rail $rail
        if {[dict exists $mirror tile]} {
            # a member of a tile: the tile is placed once, below
            dict lappend tiles [dict get $mirror tile] [dict create prefix [dict get $mirror prefix] \
                device $device ports [andbias::spice::primitive_ports mirror $mirror] nets $ports]
        } else {
            lappend deck "x_$p [join $ports] $cell"
        }
        # nfet: the reference current flows from vdd into d1; pfet: out of d1 to ground.
        # The 0 V source sits so that this current enters its + node.
        if {$rail eq "0"} {
            lappend deck "i_${p}_ref vdd ${p}_ref dc ${i_ref_ua}u"
            lappend deck "v_${p}_ref ${p}_ref ${p}_d1 0"
        } else {
            lappend deck "v_${p}_ref ${p}_d1 ${p}_ref 0"
            lappend deck "i_${p}_ref ${p}_ref 0 dc ${i_ref_ua}u"
        }

        set currents [list i(v_${p}_ref)]
        for {set k 2} {$k <= [llength $ratio]} {incr k} {
            lappend currents i(v_${p}_d$k)
            set out_units [lindex $ratio [expr {$k - 1}]]
            lappend deck "* $cell output d$k: $out_units units over $ref_units"
            lappend deck "e_${p}_d$k ${p}_hold$k 0 ${p}_d1 0 1"
            # nfet: the output sinks current from the hold source; pfet: sources it.
            if {$rail eq "0"} {
                lappend deck "v_${p}_d$k ${p}_hold$k ${p}_d$k 0"
            } else {
                lappend deck "v_${p}_d$k ${p}_d$k ${p}_hold$k 0"
            }
            # unlet first, so a value that cannot be computed prints nothing rather
            # than the previous output's number.
            lappend measures "* $cell output d$k"
            lappend measures "unlet ratio_err_pct"
            lappend measures "let ratio_err_pct = 100 * (i(v_${p}_d$k) / i(v_${p}_ref) / ($out_units / $ref_units) - 1)"
            lappend measures "print ratio_err_pct"
        }
        lappend saves $currents
    }

    # Each tile once, every member port on the net its mirror's lines use.
    # ngspice 45 reads a node named like a .param (vdd) as that parameter,
    # {vdd}, from the 100th node of an instance on, and leaves it floating:
    # the tiles take the supply through a net of another name.
    if {[dict size $tiles]} {
        lappend deck "" "* the supply of the tiles, under a name that is no parameter's" "v_vdd_tile vdd_tile vdd 0"
    }
    dict for {tile members} $tiles {
        set layout [andbias::spice::tile_ports $members]
        set nets {}
        foreach member $members {
            foreach port [dict get $member ports] net [dict get $member nets] {
                dict set nets [dict get $member prefix] $port $net
            }
        }
        lappend deck ""
        lappend deck "* $tile: a tile of [llength $members] mirrors, each with the lines above"
        # one continuation line per member
        lappend deck "x_[string tolower $tile]"
        set line {}
        set previous ""
        foreach entry [dict get $layout ports] {
            lassign $entry port prefix member_port
            if {$prefix ne $previous && [llength $line]} {
                lappend deck "+ [join $line]"
                set line {}
            }
            set net [dict get $nets $prefix $member_port]
            lappend line [expr {$net eq "vdd" ? "vdd_tile" : $net}]
            set previous $prefix
        }
        lappend deck "+ [join $line]" "+ $tile"
    }

    lappend deck {*}[control_lines op $measures 1e11 $saves]
    return "[join $deck \n]\n"
}

# A pair entry as mirror entries are checked: name, device and fingers present,
# the name a plain identifier.
proc andbias::bench::check_pair {pair} {
    variable pair_rail
    set name [check_entry pairs pair $pair {name device fingers}]
    set device [dict get $pair device]
    if {![dict exists $pair_rail $device]} {
        error "device: \"$device\" in pair $name is not one of [join [dict keys $pair_rail] {, }]"
    }
    set fingers [dict get $pair fingers]
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "fingers: \"$fingers\" in pair $name is not a positive integer (fingers of each device)"
    }
}

# Deck of the differential pair bench: every swept pair in $pairs, with its
# imbalance in percent printed as "imbalance_pct = VALUE".
#   pairs: list of dicts {name CELL device nfet_01v8|pfet_01v8|pfet_01v8_lvt
#          fingers N}, N fingers of each device; other keys are ignored.
#          The cell's ports are D1 D2 G1 G2 S B.
# Returns the deck text, ending in ".end" and a newline.
proc andbias::bench::diffpair_deck {pairs {generator andbias::bench::diffpair_deck}} {
    variable pair_rail
    variable unit_current_ua
    variable gate_from_rail_v
    if {[llength $pairs] == 0} {
        error "pairs: the list is empty, at least 1 pair is needed"
    }
    set seen {}
    set rails {}
    foreach pair $pairs {
        check_pair $pair
        set key [string tolower [dict get $pair name]]
        if {$key in $seen} {
            error "name: pair \"[dict get $pair name]\" appears twice; each needs its own nets"
        }
        lappend seen $key
        set rail [dict get $pair_rail [dict get $pair device]]
        if {$rail ni $rails} { lappend rails $rail }
    }

    set deck {}
    lappend deck "diffpair bench, generated by $generator: imbalance of each swept differential pair"
    lappend deck "* Each tail carries $unit_current_ua uA per finger of both devices. Both gates of a pair sit"
    lappend deck "* at one voltage and both drains at the other rail, each drain through a 0 V source"
    lappend deck "* that reads its current, so only the pair's own imbalance divides the tail."
    lappend deck "* nfet pairs: gates at $gate_from_rail_v V, drains at vdd, tail from S to ground, body at ground."
    lappend deck "* pfet pairs: gates at vdd - $gate_from_rail_v V, drains at ground, tail from vdd into S, body at vdd."
    lappend deck "* Both currents are read with the sense that makes them positive in a working pair."
    lappend deck "Vdd vdd 0 {vdd}"
    if {"0" in $rails} {
        lappend deck "v_gate_n gate_n 0 $gate_from_rail_v"
    }
    if {"vdd" in $rails} {
        lappend deck "v_gate_p gate_p 0 {vdd - $gate_from_rail_v}"
    }
    set measures {}

    foreach pair $pairs {
        set cell [dict get $pair name]
        set device [dict get $pair device]
        set fingers [dict get $pair fingers]
        set rail [dict get $pair_rail $device]
        set p [string tolower $cell]
        set tail_ua [expr {2 * $fingers * $unit_current_ua}]

        lappend deck ""
        lappend deck "* $cell: $device, $fingers finger[expr {$fingers == 1 ? "" : "s"}] of each device, tail $tail_ua uA"
        # The 0 V sources sit so that each drain current enters their + node.
        if {$rail eq "0"} {
            lappend deck "x_$p ${p}_d1 ${p}_d2 gate_n gate_n ${p}_s 0 $cell"
            lappend deck "v_${p}_d1 vdd ${p}_d1 0"
            lappend deck "v_${p}_d2 vdd ${p}_d2 0"
            lappend deck "i_${p}_tail ${p}_s 0 dc ${tail_ua}u"
        } else {
            lappend deck "x_$p ${p}_d1 ${p}_d2 gate_p gate_p ${p}_s vdd $cell"
            lappend deck "v_${p}_d1 ${p}_d1 0 0"
            lappend deck "v_${p}_d2 ${p}_d2 0 0"
            lappend deck "i_${p}_tail vdd ${p}_s dc ${tail_ua}u"
        }
        # unlet first, so a value that cannot be computed prints nothing rather
        # than the previous pair's number.
        lappend measures "* $cell output imbalance"
        lappend measures "unlet imbalance_pct"
        lappend measures "let imbalance_pct = 100 * (i(v_${p}_d1) / i(v_${p}_d2) - 1)"
        lappend measures "print imbalance_pct"
    }

    lappend deck {*}[control_lines op $measures]
    return "[join $deck \n]\n"
}

# A divider entry as mirror entries are checked: name and ratio present, the
# name a plain identifier, separate 0 or 1 where it is given.
proc andbias::bench::check_divider {divider} {
    set name [check_entry dividers divider $divider {name ratio}]
    set ratio [dict get $divider ratio]
    if {[catch {llength $ratio} segments] || $segments < 2} {
        error "ratio: \"$ratio\" in divider $name must list at least 2 segments"
    }
    foreach units $ratio {
        if {![regexp {^[1-9][0-9]*$} $units]} {
            error "ratio: \"$units\" in divider $name is not a positive integer (1 or more units)"
        }
    }
    if {[dict exists $divider separate] && [dict get $divider separate] ni {0 1}} {
        error "separate: \"[dict get $divider separate]\" in divider $name is not 0 or 1"
    }
}

# Deck of the divider bench: every inner tap of every divider in $dividers,
# with its ratio error in percent printed as "ratio_err_pct = VALUE".
#   dividers: list of dicts {name CELL ratio {UNITS...} separate 0|1}, separate
#             0 if left out; other keys are ignored. A divider in series has
#             ports T0 .. Tn B, a separate one R1A R1B .. RnA RnB B.
# Returns the deck text, ending in ".end" and a newline.
proc andbias::bench::divider_deck {dividers {generator andbias::bench::divider_deck}} {
    variable string_v
    variable divider_shunt_ohm
    if {[llength $dividers] == 0} {
        error "dividers: the list is empty, at least 1 divider is needed"
    }
    set seen {}
    foreach divider $dividers {
        check_divider $divider
        set key [string tolower [dict get $divider name]]
        if {$key in $seen} {
            error "name: divider \"[dict get $divider name]\" appears twice; each needs its own nets"
        }
        lappend seen $key
    }

    set deck {}
    lappend deck "divider bench, generated by $generator: ratio error of each tap of each swept divider"
    lappend deck "* Each string has $string_v V across it from a source at its top end. Its bottom end and"
    lappend deck "* its body are at ground, and its taps are unloaded. The segments of a separate divider"
    lappend deck "* are joined in series here, R1B to R2A and so on, and each junction is read as a tap."
    lappend deck "* The chosen ratio of tap k is the units of segments 1 to k over all units."
    set measures {}

    foreach divider $dividers {
        set cell [dict get $divider name]
        set ratio [dict get $divider ratio]
        set separate [expr {[dict exists $divider separate] ? [dict get $divider separate] : 0}]
        set p [string tolower $cell]
        set n [llength $ratio]
        set total [tcl::mathop::+ {*}$ratio]

        lappend deck ""
        lappend deck "* $cell: ratio [join $ratio :], [expr {$separate ? "separate segments joined here" : "segments in series"}]"
        # node t0 is ground, tn the top; in between the taps
        set nodes [list 0]
        for {set k 1} {$k <= $n} {incr k} { lappend nodes ${p}_t$k }
        set ports {}
        if {$separate} {
            for {set k 1} {$k <= $n} {incr k} {
                lappend ports [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k]
            }
        } else {
            set ports $nodes
        }
        lappend ports 0
        lappend deck "x_$p [join $ports] $cell"
        lappend deck "v_$p ${p}_t$n 0 $string_v"

        set below 0
        for {set k 1} {$k < $n} {incr k} {
            incr below [lindex $ratio [expr {$k - 1}]]
            # unlet first, so a value that cannot be computed prints nothing rather
            # than the previous tap's number.
            lappend measures "* $cell output t$k"
            lappend measures "unlet ratio_err_pct"
            lappend measures "let ratio_err_pct = 100 * (v(${p}_t$k) / v(${p}_t$n) / ($below / $total) - 1)"
            lappend measures "print ratio_err_pct"
        }
    }

    lappend deck {*}[control_lines op $measures $divider_shunt_ohm]
    return "[join $deck \n]\n"
}

# Numbers printed as "NAME = NUMBER" in an ngspice output, in the order printed.
# A NAME line whose value is not a finite plain decimal or exponent number (nan, inf,
# 1e999, empty, text) is an error, and so is an output with no NAME line at all.
proc andbias::bench::parse_figures {text name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "name: \"$name\" is not a figure name (a letter or _, then letters, digits, _ or .)"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match -nocase "$name*" $line]} {
            continue
        }
        set rest [string trimleft [string range $line [string length $name] end]]
        # A longer name that merely starts with $name is another figure.
        if {[string index $rest 0] ne "="} {
            continue
        }
        set value [string trim [string range $rest 1 end]]
        if {![regexp $number $value]} {
            error "$name: printed value \"$value\" is not a number, in line \"$line\""
        }
        set figure [expr {double($value)}]
        if {abs($figure) > 1.7976931348623157e308} {
            error "$name: printed value \"$value\" is beyond a double, in line \"$line\""
        }
        lappend values $figure
    }
    if {[llength $values] == 0} {
        error "$name: no line \"$name = NUMBER\" in the output"
    }
    return $values
}

namespace eval andbias::bench {
    # The kit's PNP units a swept array may be made of.
    variable pnp_units {W0p68L0p68 W3p40L3p40}

    # Current into the single emitter and into the eight joined emitters, from
    # the pnp_dvbe row of the primitives specification.
    variable pnp_current_ua 1
}

# An array entry as the others are checked: name and unit present, the name a
# plain identifier, the unit one of the kit's.
proc andbias::bench::check_pnparray {array} {
    variable pnp_units
    set name [check_entry arrays array $array {name unit}]
    set unit [dict get $array unit]
    if {$unit ni $pnp_units} {
        error "unit: \"$unit\" in array $name is not one of [join $pnp_units {, }]"
    }
}

# Deck of the PNP array bench: every swept array in $arrays, with its
# Vbe(1) - Vbe(8) less that of a pair of the same kit unit at m = 1 and m = 8,
# in mV, printed as "dvbe_err_mv = VALUE".
#   arrays: list of dicts {name CELL unit W0p68L0p68|W3p40L3p40}; other keys
#           are ignored. The cell's ports are E1 E8 B C.
# Returns the deck text, ending in ".end" and a newline.
proc andbias::bench::pnparray_deck {arrays {generator andbias::bench::pnparray_deck}} {
    variable pnp_current_ua
    if {[llength $arrays] == 0} {
        error "arrays: the list is empty, at least 1 array is needed"
    }
    set seen {}
    set units {}
    foreach array $arrays {
        check_pnparray $array
        set key [string tolower [dict get $array name]]
        if {$key in $seen} {
            error "name: array \"[dict get $array name]\" appears twice; each needs its own nets"
        }
        lappend seen $key
        if {[dict get $array unit] ni $units} { lappend units [dict get $array unit] }
    }
    set i "${pnp_current_ua}u"

    set deck {}
    lappend deck "pnparray bench, generated by $generator: Vbe(1) - Vbe(8) of each swept PNP array"
    lappend deck "* $pnp_current_ua uA flows into the single emitter E1 and $pnp_current_ua uA into the eight joined emitters"
    lappend deck "* E8, base and collector at 0 V. A pair of the same kit unit at m = 1 and m = 8, fed"
    lappend deck "* alike, gives the difference the model expects; each array's figure is its own"
    lappend deck "* difference less the pair's, in mV."
    # The figure after RC extraction, and why it is not 0.
    lappend deck "* After RC extraction a W0p68L0p68 array reads about +0.14 mV, inside the row's 0.5 mV:"
    lappend deck "* Magic puts the resistance of the emitter's four contacts, about 157 ohm, in series"
    lappend deck "* with E1, and the model's re already holds it. W3p40L3p40, with many more contacts,"
    lappend deck "* reads about +0.01 mV."

    foreach unit $units {
        set model sky130_fd_pr__pnp_05v5_$unit
        set u [string tolower $unit]
        lappend deck ""
        lappend deck "* reference pair of $unit"
        foreach m {1 8} {
            lappend deck "xq_ref${m}_$u 0 0 e_ref${m}_$u $model m=$m"
            lappend deck "i_ref${m}_$u 0 e_ref${m}_$u dc $i"
        }
    }

    set measures {}
    foreach array $arrays {
        set cell [dict get $array name]
        set p [string tolower $cell]
        set u [string tolower [dict get $array unit]]
        lappend deck ""
        lappend deck "* $cell: unit [dict get $array unit], base and collector at 0 V"
        lappend deck "x_$p ${p}_e1 ${p}_e8 0 0 $cell"
        lappend deck "i_${p}_e1 0 ${p}_e1 dc $i"
        lappend deck "i_${p}_e8 0 ${p}_e8 dc $i"
        # unlet first, so a value that cannot be computed prints nothing rather
        # than the previous array's number.
        lappend measures "* $cell output dvbe"
        lappend measures "unlet dvbe_err_mv"
        lappend measures "let dvbe_err_mv = 1000 * ((v(${p}_e1) - v(${p}_e8)) - (v(e_ref1_$u) - v(e_ref8_$u)))"
        lappend measures "print dvbe_err_mv"
    }

    lappend deck {*}[control_lines op $measures]
    return "[join $deck \n]\n"
}

# A bus entry as mirror entries are checked: name and lines present, the name
# a plain identifier, two or more lines, shield 0 or 1 where given.
proc andbias::bench::check_bus {bus} {
    set name [check_entry buses bus $bus {name lines}]
    set lines [dict get $bus lines]
    if {![regexp {^[1-9][0-9]*$} $lines] || $lines < 2} {
        error "lines: \"$lines\" in bus $name is not an integer of 2 or more (bias lines)"
    }
    if {[dict exists $bus shield] && [dict get $bus shield] ni {0 1}} {
        error "shield: \"[dict get $bus shield]\" in bus $name is not 0 or 1"
    }
}

# The aggressor of a bus of n lines, the middle one (line 1 of two), and its
# neighbours, the victims.
proc andbias::bench::bus_lines {lines} {
    set aggressor [expr {($lines + 1) / 2}]
    set victims {}
    foreach k [list [expr {$aggressor - 1}] [expr {$aggressor + 1}]] {
        if {$k >= 1 && $k <= $lines} { lappend victims $k }
    }
    return [list $aggressor $victims]
}

# Deck of the bias bus bench: every bus in $buses, with the crosstalk from
# its middle line to each neighbouring line printed as "xtalk_db = VALUE",
# one figure per neighbour.
#   buses: list of dicts {name CELL lines N shield 0|1}, shield 1 if not
#          given; other keys are ignored. The cell's ports are L1A L1B ..
#          LnA LnB, then SH where it has shields.
# Returns the deck text, ending in ".end" and a newline.
proc andbias::bench::biasbus_deck {buses {generator andbias::bench::biasbus_deck}} {
    if {[llength $buses] == 0} {
        error "buses: the list is empty, at least 1 bus is needed"
    }
    set seen {}
    foreach bus $buses {
        check_bus $bus
        set key [string tolower [dict get $bus name]]
        if {$key in $seen} {
            error "name: bus \"[dict get $bus name]\" appears twice; each needs its own nets"
        }
        lappend seen $key
    }

    set deck {}
    lappend deck "biasbus bench, generated by $generator: crosstalk between neighbouring bias lines of each swept bus"
    lappend deck "* The middle line of each bus of n lines, line (n + 1) / 2 rounded down (line 1 of two),"
    lappend deck "* takes 1 V ac at its near end A. Every other line's near end is held by 100 kOhm to"
    lappend deck "* ground, every far end B is open, and the shields are grounded. Each neighbour of"
    lappend deck "* the driven line is a victim, with one figure of its own: 20 log10 |v(victim) / v(aggressor)|."
    lappend deck "* A well-shielded bus extracts with no capacitor between two bias lines, so a victim"
    lappend deck "* sits at exactly 0 V and its figure would be minus infinity. The ratio is floored"
    lappend deck "* at 1e-12 (ngspice has no two-argument max), so such a bus reads -240 dB, the floor."
    set measures {}

    foreach bus $buses {
        set cell [dict get $bus name]
        set lines [dict get $bus lines]
        set shield [expr {[dict exists $bus shield] ? [dict get $bus shield] : 1}]
        set p [string tolower $cell]
        lassign [bus_lines $lines] aggressor victims

        lappend deck ""
        lappend deck "* $cell: $lines lines[expr {$shield ? ", shielded" : ", no shields"}], line $aggressor driven"
        set ports {}
        for {set k 1} {$k <= $lines} {incr k} {
            lappend ports ${p}_l${k}a ${p}_l${k}b
        }
        if {$shield} { lappend ports 0 }
        lappend deck "x_$p [join $ports] $cell"
        for {set k 1} {$k <= $lines} {incr k} {
            if {$k == $aggressor} {
                lappend deck "v_${p}_l$k ${p}_l${k}a 0 dc 0 ac 1"
            } else {
                lappend deck "r_${p}_l$k ${p}_l${k}a 0 100k"
            }
        }
        foreach k $victims {
            # unlet first, so a value that cannot be computed prints nothing
            # rather than the previous line's number.
            lappend measures "* $cell output l$k"
            lappend measures "unlet ratio xtalk_db"
            lappend measures "let ratio = mag(v(${p}_l${k}a)) / mag(v(${p}_l${aggressor}a))"
            lappend measures "let xtalk_db = 20 * log10(ratio + (ratio lt 1e-12) * (1e-12 - ratio))"
            lappend measures "print xtalk_db"
        }
    }

    lappend deck {*}[control_lines {ac lin 1 1meg 1meg} $measures]
    return "[join $deck \n]\n"
}
