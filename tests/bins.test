# Tests of the model-bin look-ups (andbias/bins.tcl), the generated table
# (andbias/bins_table.tcl) and its generator
# (primitives/model_bins.tcl). Run: tclsh tests/bins.test
# The table check reads the kit's model file; without PDK_ROOT it fails.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root andbias bins.tcl]
source [file join $root primitives model_bins.tcl]

set all_devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt}

proc on_all {script} {
    lmap device $::all_devices {apply [list device $script] $device}
}

# A small model file: one subcircuit, two bins with a gap in W between them.
set subckt_head {* a made-up device for the parser
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w} nf = {nf}}
set card_wide {.model nshort_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5}
set card_narrow {.model nshort_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5}
set subckt_tail {.ends sky130_fd_pr__nfet_01v8}
set two_bins_text [join [list $subckt_head $card_wide $card_narrow $subckt_tail] \n]

# --- the committed table ---------------------------------------------------

test devices {the table lists the three devices} -body {
    andbias::bins::devices
} -result {nfet_01v8 pfet_01v8 pfet_01v8_lvt}

test at-wmin {a finger at the lowest wmin has a bin} -body {
    on_all {andbias::bins::has_bin $device 0.42 0.5}
} -result {1 1 1}

test below-wmin {a finger 0.01 um below the lowest wmin has none} -body {
    on_all {andbias::bins::has_bin $device 0.41 0.5}
} -result {0 0 0}

test inside {W 1 um, L 0.5 um has a bin} -body {
    on_all {andbias::bins::has_bin $device 1 0.5}
} -result {1 1 1}

test at-wmax {a finger at the largest wmax has a bin} -body {
    on_all {andbias::bins::has_bin $device 1010 1}
} -result {1 1 1}

test above-wmax {a finger 0.01 um above the largest wmax has none} -body {
    on_all {andbias::bins::has_bin $device 1010.01 1}
} -result {0 0 0}

test l-0p35 {L 0.35 um, the library's shortest, has a bin for all three} -body {
    on_all {andbias::bins::has_bin $device 1 0.35}
} -result {1 1 1}

test below-lmin {L 0.01 um below each device's lowest lmin has none} -body {
    list [andbias::bins::has_bin nfet_01v8 1 0.15] [andbias::bins::has_bin nfet_01v8 1 0.14] \
        [andbias::bins::has_bin pfet_01v8_lvt 1 0.35] [andbias::bins::has_bin pfet_01v8_lvt 1 0.34]
} -result {1 0 1 0}

test above-lmax {L at the largest lmax has a bin, 0.01 um above it none} -body {
    list [on_all {andbias::bins::has_bin $device 1 20.2}] \
        [on_all {andbias::bins::has_bin $device 1 20.21}]
} -result {{1 1 1} {0 0 0}}

test boundary-margin {0.4 nm outside a limit is accepted, 1 nm is not} -body {
    list [andbias::bins::has_bin nfet_01v8 0.4196 0.5] [andbias::bins::has_bin nfet_01v8 0.419 0.5] \
        [andbias::bins::has_bin nfet_01v8 1 20.2004] [andbias::bins::has_bin nfet_01v8 1 20.201]
} -result {1 0 1 0}

test unknown-device {an unknown device is an error naming it and the known ones} -body {
    andbias::bins::has_bin nokit 1 0.5
} -returnCodes error -result {unknown device "nokit": known devices are nfet_01v8 pfet_01v8 pfet_01v8_lvt}

test describe-unknown {describe refuses an unknown device too} -body {
    andbias::bins::describe nokit
} -returnCodes error -match glob -result {unknown device "nokit"*}

test bad-width {a width that is not a number is an error naming w_um} -body {
    andbias::bins::has_bin nfet_01v8 wide 0.5
} -returnCodes error -result {w_um must be a number in microns, got "wide"}

test bad-length {a missing length is an error naming l_um} -body {
    andbias::bins::has_bin nfet_01v8 1 ""
} -returnCodes error -result {l_um must be a number in microns, got ""}

test describe {the allowed ranges of each device as text} -body {
    join [on_all {andbias::bins::describe $device}] \n
} -result "L 0.15 to 20.2 um: W 0.42 to 1010 um
L 0.15 to 20.2 um: W 0.42 to 1010 um
L 0.35 to 20.2 um: W 0.42 to 1010 um"

# --- describe's merging ------------------------------------------------------

set gap_bins {{0.5 1 0.42 0.55} {0.5 1 1 3} {1 2 0.42 0.55} {1 2 1 3} {1 2 0.55 1} {4 8 1 3}}

test describe-gap {a W gap and an L gap each show as separate ranges} -body {
    andbias::bins::describe_bins $gap_bins
} -result {L 0.5 to 1 um: W 0.42 to 0.55 um or 1 to 3 um; L 1 to 2 um: W 0.42 to 3 um; L 4 to 8 um: W 1 to 3 um}

test describe-order {the text is the same with the bins in reverse order} -body {
    expr {[andbias::bins::describe_bins [lreverse $gap_bins]] eq [andbias::bins::describe_bins $gap_bins]}
} -result 1

test merge-greatest {overlapping ranges keep the greater maximum, in both orders} -body {
    list [andbias::bins::merge_ranges {{1 5} {2 3}}] [andbias::bins::merge_ranges {{2 3} {1 5}}] \
        [andbias::bins::merge_ranges {{1 3} {2 5}}] [andbias::bins::merge_ranges {{2 5} {1 3}}]
} -result {{{1 5}} {{1 5}} {{1 5}} {{1 5}}}

# --- the generator's parser --------------------------------------------------

test parse {two cards give two sorted bins in microns} -body {
    andbias::model_bins::parse $two_bins_text nfet_01v8
} -result {nfet_01v8 {{0.5 1 0.42 0.55} {0.5 1 1 3}}}

test parse-order {the cards in the other order give the same table} -body {
    andbias::model_bins::parse [join [list $subckt_head $card_narrow $card_wide $subckt_tail] \n] nfet_01v8
} -result {nfet_01v8 {{0.5 1 0.42 0.55} {0.5 1 1 3}}}

test parse-garbled-lmin {a card with an unparsable lmin is an error naming it} -body {
    andbias::model_bins::parse [string map {"lmin = 5E-7 lmax = 1E-6 wmin = 1E-6" "lmin = 5E-7x lmax = 1E-6 wmin = 1E-6"} $two_bins_text] nfet_01v8
} -returnCodes error -result {model card nshort_model.1 of sky130_fd_pr__nfet_01v8: lmin "5E-7x" is not a positive number in metres}

test parse-expression {an lmin written as an expression is refused, not guessed} -body {
    andbias::model_bins::parse [string map {"lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7" "lmin = {lmin_x} lmax = 1E-6 wmin = 4.2E-7"} $two_bins_text] nfet_01v8
} -returnCodes error -result {model card nshort_model.2 of sky130_fd_pr__nfet_01v8: lmin "{lmin_x}" is not a positive number in metres}

test parse-missing-wmax {a card without wmax is an error} -body {
    andbias::model_bins::parse [string map {"+ wmax = 3E-6 version" "+ version"} $two_bins_text] nfet_01v8
} -returnCodes error -result {model card nshort_model.1 of sky130_fd_pr__nfet_01v8 has no wmax}

test parse-twice {a card giving lmax twice is an error} -body {
    andbias::model_bins::parse [string map {"+ wmax = 3E-6 version" "+ wmax = 3E-6 lmax = 2E-6 version"} $two_bins_text] nfet_01v8
} -returnCodes error -result {model card nshort_model.1 of sky130_fd_pr__nfet_01v8 gives lmax more than once}

test parse-empty-bin {lmin not below lmax is an error} -body {
    andbias::model_bins::parse [string map {"lmin = 5E-7 lmax = 1E-6 wmin = 1E-6" "lmin = 1E-6 lmax = 1E-6 wmin = 1E-6"} $two_bins_text] nfet_01v8
} -returnCodes error -match glob -result {model card nshort_model.1 of sky130_fd_pr__nfet_01v8: empty bin*}

test parse-no-device {a device with no bin cards is an error naming it} -body {
    andbias::model_bins::parse $two_bins_text
} -returnCodes error -result {no model bins found for pfet_01v8 (subcircuit sky130_fd_pr__pfet_01v8)}

test parse-empty-text {an empty model file is an error} -body {
    andbias::model_bins::parse "" nfet_01v8
} -returnCodes error -result {no model bins found for nfet_01v8 (subcircuit sky130_fd_pr__nfet_01v8)}

test parse-outside {a card after .ends is not a bin of the device} -body {
    andbias::model_bins::parse "$two_bins_text\n.model nshort_model.3 nmos lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 3E-6\n" nfet_01v8
} -result {nfet_01v8 {{0.5 1 0.42 0.55} {0.5 1 1 3}}}

test parse-two-models {bin cards of two model names in one subcircuit are an error} -body {
    andbias::model_bins::parse [string map {nshort_model.2 other_model.2} $two_bins_text] nfet_01v8
} -returnCodes error -result {sky130_fd_pr__nfet_01v8 has bin cards of more than one model: nshort_model other_model}

test um-rounding {metres to microns, rounded to 1 nm} -body {
    lmap metres {4.2E-7 1.01E-3 2.02E-5 4.2004E-7 4.2006E-7 4.206E-7} {andbias::model_bins::um $metres}
} -result {0.42 1010 20.2 0.42 0.42 0.421}

# --- the generator as a command ----------------------------------------------

test table-current {the committed table is what the generator writes now} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set: the committed table cannot be checked"
    }
    set channel [file tempfile fresh bins.tcl]
    close $channel
    exec [info nameofexecutable] [file join $root primitives model_bins.tcl] $fresh
    set channel [open $fresh r]
    set fresh_text [read $channel]
    close $channel
    set channel [open [file join $root andbias bins_table.tcl] r]
    set committed_text [read $channel]
    close $channel
    expr {$fresh_text eq $committed_text}
} -cleanup {
    file delete -force $fresh
} -result 1

test no-pdk-root {without PDK_ROOT the generator fails} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    set channel [file tempfile out bins.tcl]
    close $channel
} -body {
    exec [info nameofexecutable] [file join $root primitives model_bins.tcl] $out
} -cleanup {
    array set ::env $saved
    file delete -force $out
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test no-model-file {a PDK_ROOT without the model file makes the generator fail} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /nonexistent/nokit
    set channel [file tempfile out bins.tcl]
    close $channel
} -body {
    exec [info nameofexecutable] [file join $root primitives model_bins.tcl] $out
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
    file delete -force $out
} -returnCodes error -match glob -result {*models_fet.spice not found*}

cleanupTests
