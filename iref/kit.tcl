# iref::kit: the kit's model files for a corner, and one ngspice run.

package provide iref::kit 0.1

namespace eval iref::kit {
    # The corners of the reference's specification, with their resistor and
    # capacitor settings as signoff/iref.limits.toml gives them.
    variable corners {
        tt {process tt res nom  cap nom}
        ff {process ff res low  cap low}
        ss {process ss res high cap high}
        fs {process fs res nom  cap nom}
        sf {process sf res nom  cap nom}
    }
    variable model_files {
        models_global models_fet models_bjt models_diodes models_resistors models_capacitors
    }
}

# The kit's combined model folder; a missing kit is an error naming PDK_ROOT.
proc iref::kit::root {} {
    if {![info exists ::env(PDK_ROOT)]} { error "kit: PDK_ROOT is not set" }
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $dir]} { error "kit: no sky130A models under PDK_ROOT=$::env(PDK_ROOT) ($dir)" }
    return $dir
}

proc iref::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "corner: expected one of [join [dict keys $corners] {, }], got '$name'"
    }
    return [dict get $corners $name]
}

# The deck lines that load the models of a corner, in the order signoff
# writes them. options: mismatch 0|1 (the kit's mismatch switch), resistors
# FILE (a file in place of the kit's models_resistors.spice, for the card's
# temperature coefficient).
proc iref::kit::model_lines {name args} {
    variable model_files
    set options [dict merge {mismatch 0 resistors ""} $args]
    set c [corner $name]
    set root [root]
    set res [dict get $c res]
    set cap [dict get $c cap]
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines [list \
        ".param MC_MM_SWITCH=[expr {[dict get $options mismatch] ? 1 : 0}]" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file [list parameters_fet_[dict get $c process] parameters_res_$res parameters_cap_$cap] {
        lappend lines ".include [file join $root continuous $file.spice]"
    }
    foreach file $model_files {
        set path [file join $root continuous $file.spice]
        if {$file eq "models_resistors" && [dict get $options resistors] ne ""} {
            set path [file normalize [dict get $options resistors]]
        }
        if {![file readable $path]} { error "kit: cannot read $path" }
        lappend lines ".include $path"
    }
    set process [dict get $c process]
    lappend lines ".include [file join $root corners $process.spice]" \
        ".include [file join $root corners $process specialized_cells.spice]" \
        ".include [file join $root rescap $rescap.spice]" \
        ".include [file join $root rescap ${rescap}__lin.spice]"
    return $lines
}

# The .spiceinit lines that signoff gives its runs of this kit.
variable iref::kit::signoff_init {
    "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
}

# Runs ngspice in batch on a deck in its own folder: writes DIR/NAME.sp, runs
# it there and returns its output. An ngspice that fails to start, exits
# with an error or prints an error line is an error, with the log's path.
# init: lines of a .spiceinit in the folder, none by default.
proc iref::kit::run {deck dir name {init {}}} {
    file mkdir $dir
    file delete [file join $dir .spiceinit]
    if {[llength $init]} {
        set f [open [file join $dir .spiceinit] w]
        puts $f [join $init \n]
        close $f
    }
    set sp [file join $dir $name.sp]
    set f [open $sp w]
    puts -nonewline $f $deck
    close $f
    # Standard error goes to a file of its own and follows the output: merged
    # into one file, its writes can split a line of the buffered output.
    set log [file join $dir $name.log]
    set code [catch {exec sh -c "cd '$dir' && ngspice -b '$name.sp' > '$name.log' 2> '$name.err'"} message]
    set text ""
    foreach path [list $log [file join $dir $name.err]] {
        if {[file readable $path]} {
            set f [open $path]
            append text [read $f]
            close $f
        }
    }
    if {$code} { error "kit: ngspice failed on $sp ($message), see $log" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} { error "kit: ngspice reported '$line' on $sp, see $log" }
    }
    return $text
}
