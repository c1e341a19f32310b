# Writes andbias/bins.tcl, the table of the kit's ngspice model bins, from the
# kit's own model file. Run from anywhere:
#
#     tclsh primitives/model_bins.tcl ?OUTPUT?
#
# OUTPUT defaults to andbias/bins.tcl in this repository. The output is sorted,
# so running it again on the same kit writes the same text.
#
# Each transistor subcircuit (e.g. sky130_fd_pr__nfet_01v8) holds one device
# line and, up to its .ends, the bin cards `.model NAME.N nmos|pmos ...`, each
# valid for lmin <= L <= lmax and wmin <= W <= wmax (metres). The library draws
# every finger as its own device (nf=1), so W here is the finger width.

namespace eval andbias::model_bins {
    # The devices the library may draw (architecture, section 1).
    variable devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
    variable subckt_prefix sky130_fd_pr__
    variable model_file [file join sky130A libs.tech combined continuous models_fet.spice]
    variable command "tclsh primitives/model_bins.tcl"
}

# The model file's logical lines: comments dropped, `+` continuations joined.
proc andbias::model_bins::logical_lines {text} {
    set lines {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            append current " " [string range $line 1 end]
            continue
        }
        if {$current ne ""} {
            lappend lines $current
        }
        set current $line
    }
    if {$current ne ""} {
        lappend lines $current
    }
    return $lines
}

# One bin card's four limits in metres, or an error naming the card.
# The cards write plain numbers (8E-6); anything else, e.g. an expression in
# braces or a unit suffix, is refused rather than guessed at.
proc andbias::model_bins::card_limits {card where} {
    set limits {}
    foreach key {lmin lmax wmin wmax} {
        set found [regexp -all -inline -nocase "(?:^|\\s)${key}\\s*=\\s*(\\S*)" $card]
        if {[llength $found] == 0} {
            error "$where has no $key"
        }
        if {[llength $found] > 2} {
            error "$where gives $key more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {
            error "$where: $key \"$value\" is not a positive number in metres"
        }
        lappend limits $value
    }
    lassign $limits lmin lmax wmin wmax
    if {$lmin >= $lmax || $wmin >= $wmax} {
        error "$where: empty bin (lmin $lmin lmax $lmax wmin $wmin wmax $wmax)"
    }
    return $limits
}

# Metres to microns, rounded to 1 nm and written without trailing zeros.
proc andbias::model_bins::um {metres} {
    set nm [expr {round($metres * 1e9)}]
    set text [format %.3f [expr {$nm / 1000.0}]]
    return [string trimright [string trimright $text 0] .]
}

# Parses the text of a model file. Returns a dict: device name (e.g.
# nfet_01v8) -> sorted list of bins {lmin_um lmax_um wmin_um wmax_um}.
# Only the subcircuits of `devices` are read; each must have at least one bin
# card, all of one model name, and every card must parse.
proc andbias::model_bins::parse {text {devices ""}} {
    variable subckt_prefix
    if {$devices eq ""} {
        set devices $andbias::model_bins::devices
    }
    set wanted {}
    foreach device $devices {
        dict set wanted [string tolower $subckt_prefix$device] $device
    }
    set bins {}
    set model_names {}
    set device ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set device ""
            set name [string tolower [lindex $words 1]]
            if {[dict exists $wanted $name]} {
                set device [dict get $wanted $name]
            }
        } elseif {$keyword eq ".ends"} {
            set device ""
        } elseif {$keyword eq ".model" && $device ne ""} {
            set card_name [lindex $words 1]
            if {![regexp {^(.+)\.[0-9]+$} $card_name -> model_name]} {
                # Not a bin card (no .N suffix); ngspice would take it as is.
                continue
            }
            set where "model card $card_name of $subckt_prefix$device"
            lassign [card_limits $line $where] lmin lmax wmin wmax
            dict lappend model_names $device [string tolower $model_name]
            dict lappend bins $device [list [um $lmin] [um $lmax] [um $wmin] [um $wmax]]
        }
    }
    set table {}
    foreach device [lsort $devices] {
        if {![dict exists $bins $device]} {
            error "no model bins found for $device (subcircuit $subckt_prefix$device)"
        }
        set names [lsort -unique [dict get $model_names $device]]
        if {[llength $names] != 1} {
            error "$subckt_prefix$device has bin cards of more than one model: $names"
        }
        # lsort is stable: sorting by the minor keys first leaves the bins
        # ordered by lmin, then wmin, lmax, wmax.
        set sorted [lsort -unique [dict get $bins $device]]
        foreach index {3 1 2 0} {
            set sorted [lsort -real -index $index $sorted]
        }
        dict set table $device $sorted
    }
    return $table
}

# The text of andbias/bins.tcl for a table returned by `parse`.
proc andbias::model_bins::render {table} {
    variable command
    variable model_file
    set rows ""
    dict for {device bins} $table {
        append rows "        $device \{\n"
        foreach bin $bins {
            append rows "            \{$bin\}\n"
        }
        append rows "        \}\n"
    }
    return [string map [list @COMMAND@ $command @MODEL_FILE@ $model_file @ROWS@ $rows] {# Generated by `@COMMAND@` from $PDK_ROOT/@MODEL_FILE@; do not edit.
#
# The model bins of the transistors the library draws: per device, one
# {lmin_um lmax_um wmin_um wmax_um} per bin card of its subcircuit, rounded to
# 1 nm. W is the width of one finger (nf=1). Pure Tcl, no Magic.

package provide andbias::bins 0.1

namespace eval andbias::bins {
    variable bins {
@ROWS@    }

    # ngspice 45 (INPgetModBin) takes a bin when lmin - 1 nm < L < lmax + 1 nm
    # and likewise for W (after the kit's scale=1u), so a size on a boundary,
    # and the outermost lmax and wmax, have a bin. The table accepts 0.5 nm
    # beyond each limit: that absorbs floating-point error in a size computed in
    # microns, and anything accepted is still inside ngspice's 1 nm, so never
    # refused by the simulator. Drawn sizes sit on the 5 nm grid, so none falls
    # between the two margins.
    variable slack_um 0.0005
}

proc andbias::bins::devices {} {
    variable bins
    return [dict keys $bins]
}

proc andbias::bins::bins_of {device} {
    variable bins
    if {![dict exists $bins $device]} {
        error "unknown device \"$device\": known devices are [devices]"
    }
    return [dict get $bins $device]
}

# 1 if a bin of `device` holds a finger of width w_um and length l_um, else 0.
proc andbias::bins::has_bin {device w_um l_um} {
    variable slack_um
    set device_bins [bins_of $device]
    foreach {name value} [list w_um $w_um l_um $l_um] {
        if {![string is double -strict $value]} {
            error "$name must be a number in microns, got \"$value\""
        }
    }
    foreach bin $device_bins {
        lassign $bin lmin lmax wmin wmax
        if {$l_um >= $lmin - $slack_um && $l_um <= $lmax + $slack_um
                && $w_um >= $wmin - $slack_um && $w_um <= $wmax + $slack_um} {
            return 1
        }
    }
    return 0
}

# The allowed ranges of `device` as text, e.g. "L 0.15 to 20.2 um: W 0.42 to 1010 um".
proc andbias::bins::describe {device} {
    return [describe_bins [bins_of $device]]
}

# Touching W ranges of one L range merge; touching L ranges with the same W
# ranges merge. The text does not depend on the order of the bins.
proc andbias::bins::describe_bins {bin_list} {
    set w_by_l {}
    foreach bin $bin_list {
        lassign $bin lmin lmax wmin wmax
        dict lappend w_by_l [list $lmin $lmax] [list $wmin $wmax]
    }
    set rows {}
    foreach l_range [lsort -real -index 0 [lsort -real -index 1 [dict keys $w_by_l]]] {
        set w_ranges [merge_ranges [dict get $w_by_l $l_range]]
        set last [lindex $rows end]
        if {$last ne "" && [lindex $last 0 1] == [lindex $l_range 0]
                && [lindex $last 1] eq $w_ranges} {
            lset rows end 0 1 [lindex $l_range 1]
        } else {
            lappend rows [list $l_range $w_ranges]
        }
    }
    set parts {}
    foreach row $rows {
        lassign $row l_range w_ranges
        set w_text [lmap range $w_ranges {format "%s to %s um" {*}$range}]
        lappend parts "L [lindex $l_range 0] to [lindex $l_range 1] um: W [join $w_text " or "]"
    }
    return [join $parts "; "]
}

# Sorted ranges {min max}, with ranges that touch or overlap joined.
proc andbias::bins::merge_ranges {ranges} {
    set merged {}
    foreach range [lsort -real -index 0 [lsort -real -index 1 $ranges]] {
        lassign $range low high
        set last [lindex $merged end]
        if {$last ne "" && $low <= [lindex $last 1]} {
            if {$high > [lindex $last 1]} {
                lset merged end 1 $high
            }
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}
}]
}

# Reads the model file under $PDK_ROOT and writes the table to `output`.
proc andbias::model_bins::generate {output} {
    variable model_file
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: it must name the folder that holds sky130A"
    }
    set path [file join $::env(PDK_ROOT) $model_file]
    if {![file isfile $path]} {
        error "model file $path not found (PDK_ROOT is $::env(PDK_ROOT))"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table [parse $text]
    set channel [open $output w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [render $table]
    close $channel
    return $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh primitives/model_bins.tcl ?OUTPUT?"
        exit 2
    }
    set output [file join $root andbias bins.tcl]
    if {[llength $argv] == 1} {
        set output [lindex $argv 0]
    }
    if {[catch {andbias::model_bins::generate $output} table]} {
        puts stderr "model_bins: $table"
        exit 1
    }
    dict for {device bins} $table {
        puts "$device: [llength $bins] bins"
    }
    puts "wrote $output"
}
