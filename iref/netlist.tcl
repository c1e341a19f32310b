# The xschem netlists of the reference and its benches: tclsh iref/netlist.tcl OUT

namespace eval iref::netlist {
    variable here [file dirname [file normalize [info script]]]
}

# The kit's xschemrc, under PDK_ROOT (/opt/pdk if unset).
proc iref::netlist::rcfile {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rc]} {
        error "netlist: no sky130A xschemrc under PDK_ROOT=$::env(PDK_ROOT) ($rc)"
    }
    return $rc
}

proc iref::netlist::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The checks of one xschem run: what it said (its output and log), its exit
# status, and its netlist.
proc iref::netlist::check {sch out kind log said status} {
    # what xschem reported
    set problems {}
    foreach line [split $said \n] {
        set line [string trim $line]
        if {[regexp -nocase {symbol not found|is missing|malformed|skip record|^error} $line]} {
            if {$line ni $problems} { lappend problems $line }
        }
    }
    if {$status != 0} {
        lappend problems "xschem exited with $status"
    }
    if {[llength $problems] > 4} {
        set problems [list {*}[lrange $problems 0 3] "[expr {[llength $problems] - 4}] more"]
    }
    if {[llength $problems]} {
        error "netlist: xschem failed on $sch ([join $problems {, }]), see $log"
    }

    # the netlist itself
    if {![file exists $out] || [file size $out] == 0} {
        error "netlist: xschem wrote no netlist of $sch ($out)"
    }
    set text [read_text $out]
    if {![regexp -line {^[A-Za-z]} $text]} {
        error "netlist: the netlist of $sch holds no device ($out)"
    }
    set cell [file rootname [file tail $sch]]
    if {$kind eq "subckt"} {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} {
            error "netlist: the netlist of $sch has no line .subckt $cell ($out)"
        }
        # a .end would end the deck that includes it
        regsub -all -line -nocase {^\.end[ \t]*$} $text {} text
        set f [open $out w]
        puts -nonewline $f $text
        close $f
    } elseif {![regexp -line -nocase {^\.end[ \t]*$} $text]} {
        error "netlist: the deck of $sch has no .end ($out)"
    }
}

# Netlists one schematic into the file out, as a subcircuit for .include
# (kind subckt) or as a top-level deck (kind deck), and returns its path.
# An xschem error, a missing symbol, an empty netlist or a subcircuit
# without its .subckt line is an error naming the schematic.
proc iref::netlist::schematic {sch out kind} {
    variable here
    if {$kind ni {subckt deck}} {
        error "netlist: kind must be subckt or deck, got '$kind'"
    }
    set sch [file normalize $sch]
    if {![file readable $sch]} {
        error "netlist: cannot read $sch"
    }
    set rc [rcfile]
    if {[auto_execok xschem] eq ""} {
        error "netlist: xschem is not on PATH, cannot netlist $sch"
    }
    set out [file normalize $out]
    set dir [file dirname $out]
    set log [file rootname $out].log
    file mkdir $dir
    file delete -force $out $log

    # xschem keeps its settings under HOME/.xschem, and CI's HOME may be
    # empty or read-only, so it gets a home of its own here.
    set home [file join $dir .xschem_home]
    file mkdir $home

    # The kit's xschemrc opens a TCP port for a waveform viewer; a batch run
    # closes it, so that two runs never compete for the port. The project's
    # folder and iref/ go on the symbol path for the benches.
    set setup "set bespice_listen_port {}"
    append setup "; set top_is_subckt [expr {$kind eq "subckt"}]"
    append setup "; [list append XSCHEM_LIBRARY_PATH :[file dirname $here]:$here]"

    # run xschem
    set code [catch {
        exec env HOME=$home xschem -n -s -q -x -r --rcfile $rc --tcl $setup \
            -o $dir -N [file tail $out] -l $log $sch < /dev/null 2>@1
    } output options]
    set status 0
    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "netlist: cannot run xschem on $sch: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set said $output
    if {[file readable $log]} {
        append said \n [read_text $log]
    }

    # a netlist that fails a check is taken away
    if {[catch {check $sch $out $kind $log $said $status} message]} {
        file delete -force $out
        error $message
    }
    return $out
}

# A picture of one schematic as SVG on a light background, for the guide;
# returns its path. An xschem that fails or writes no picture is an error.
proc iref::netlist::picture {sch out} {
    variable here
    set sch [file normalize $sch]
    if {![file readable $sch]} {
        error "netlist: cannot read $sch"
    }
    set rc [rcfile]
    set out [file normalize $out]
    file mkdir [file dirname $out]
    file delete -force $out
    set home [file join [file dirname $out] .xschem_home]
    file mkdir $home
    set setup "set bespice_listen_port {}; set dark_colorscheme 0"
    append setup "; [list append XSCHEM_LIBRARY_PATH :[file dirname $here]:$here]"
    if {[catch {
        exec env HOME=$home xschem -q -x -r --rcfile $rc --tcl $setup --svg --plotfile $out $sch < /dev/null 2>@1
    } output]} {
        error "netlist: xschem failed to draw $sch: $output"
    }
    file delete -force $home
    if {![file exists $out] || [file size $out] == 0} {
        error "netlist: xschem drew no picture of $sch ($out)"
    }
    return $out
}

# iref.sch as OUT/iref.spice, each benches/NAME.sch as OUT/benches/NAME.spice.
# Every schematic is tried; the failures are returned with the paths written.
proc iref::netlist::main {out} {
    variable here
    set jobs [list [file join $here iref.sch] [file join $out iref.spice] subckt]
    foreach sch [lsort [glob -nocomplain -directory [file join $here benches] *.sch]] {
        lappend jobs $sch [file join $out benches [file rootname [file tail $sch]].spice] deck
    }
    set written {}
    set failures {}
    foreach {sch path kind} $jobs {
        if {[catch {schematic $sch $path $kind} result]} {
            lappend failures $result
        } else {
            lappend written $result
        }
    }
    return [list written $written failures $failures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh iref/netlist.tcl OUT"
        exit 1
    }
    if {[catch {iref::netlist::main [lindex $::argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    foreach path [dict get $result written] {
        puts "wrote $path"
    }
    foreach failure [dict get $result failures] {
        puts stderr $failure
    }
    exit [expr {[llength [dict get $result failures]] > 0}]
}
