# Writes andbias/bins_table.tcl, the table of the kit's ngspice model bins, from the
# kit's own model file. Run from anywhere:
#
#     tclsh primitives/model_bins.tcl ?OUTPUT?
#
# OUTPUT defaults to andbias/bins_table.tcl in this repository. The output is sorted,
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

# The text of andbias/bins_table.tcl for a table returned by `parse`.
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
# 1 nm. W is the width of one finger (nf=1). Read by andbias/bins.tcl.

namespace eval andbias::bins {
    variable bins {
@ROWS@    }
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
    set output [file join $root andbias bins_table.tcl]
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
