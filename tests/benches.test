# Tests of the reference's benches (iref/benches) on stand-ins of known behaviour.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root andbias]
source [file join $root andbias bench.tcl]
source [file join $root iref benches loop_copy.tcl]

set scratch [file join /tmp iref-benches-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The block and the decks, netlisted from the schematics as make netlist does,
# the block first, since the loop bench copies it. A schematic that cannot be
# netlisted leaves the suite without a summary, which fails it.
if {[catch {
    source [file join $root iref netlist.tcl]
    iref::netlist::schematic [file join $root iref iref.sch] [file join $scratch xschem iref.spice] subckt
    foreach bench {op temp line comp loop start_fast start_slow restart psrr mc} {
        iref::netlist::schematic [file join $root iref benches $bench.sch] \
            [file join $scratch xschem benches $bench.spice] deck
    }
} message]} {
    puts "benches.test: cannot netlist the benches: $message"
    file delete -force $scratch
    exit 1
}

proc deck_text {bench} {
    global scratch
    return [slurp [file join $scratch xschem benches $bench.spice]]
}

proc standin_text {name} {
    global root
    return [slurp [file join $root tests cases benches_standin_$name.spice]]
}

# A bench's deck on cells, as signoff assembles a run: the deck's own
# subcircuits and its .end dropped, then the temperature, the supply and the
# cells. No models: the stand-ins are ideal.
proc assembled {bench cells temp_c vdd_v} {
    set kept {}
    set inside 0
    foreach line [split [deck_text $bench] \n] {
        regexp {^\s*(\S*)} $line -> word
        set word [string tolower $word]
        if {$word eq ".subckt"} {
            set inside 1
        }
        if {!$inside && $word ne ".end"} {
            lappend kept $line
        }
        if {$word eq ".ends"} {
            set inside 0
        }
    }
    return "[join $kept \n]\n.temp $temp_c\n.param vdd=$vdd_v\n$cells\n.end\n"
}

# ngspice's output of a deck, run in batch in a folder of its own. An exit
# status other than 0 or an error line is an error.
proc run_deck {deck} {
    set folder [exec mktemp -d]
    set here [pwd]
    set ::env(OMP_NUM_THREADS) 1
    try {
        set f [open [file join $folder bench.sp] w]
        puts -nonewline $f $deck
        close $f
        cd $folder
        # Standard error goes to a file of its own: merged into the output, a
        # write of it could split a line of ngspice's, and "TNOM = 27" read
        # as a printed figure.
        set code [catch {exec ngspice -b bench.sp 2> stderr.txt} output options]
        set f [open stderr.txt]
        set said [read $f]
        close $f
        if {$code} {
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            error "ngspice exited with [lindex [dict get $options -errorcode] 2]: $output\n$said"
        }
        append output \n $said
    } finally {
        cd $here
        file delete -force $folder
    }
    if {[regexp -line -nocase {^\s*(error|fatal).*$} $output line]} {
        error "ngspice reported: $line"
    }
    return $output
}

# A DC bench's output on a stand-in, each point run once in the suite.
proc dc_output {bench standin {temp_c 27} {vdd_v 1.8}} {
    global runs
    set key [list $bench $standin $temp_c $vdd_v]
    if {![info exists runs($key)]} {
        set runs($key) [run_deck [assembled $bench [standin_text $standin] $temp_c $vdd_v]]
    }
    return $runs($key)
}

# The loop bench's output on the loop stand-in after the edits in map (a
# string map list), its copy made by loop_copy after those in copy_map too.
proc loop_output {{map {}} {copy_map {}}} {
    global runs
    set key [list loop $map $copy_map]
    if {![info exists runs($key)]} {
        set block [string map $map [standin_text loop]]
        set copy [iref::loop_copy::subckt [string map $copy_map $block]]
        set runs($key) [run_deck [assembled loop "$block\n$copy" 27 1.8]]
    }
    return $runs($key)
}

# The values printed as "name = number", which must be count lines. A garbled
# value, a missing line or one too many is an error.
proc figures {output name count} {
    set values [andbias::bench::parse_figures $output $name]
    if {[llength $values] != $count} {
        error "$name: [llength $values] lines printed, expected $count"
    }
    return $values
}

# Whether a run printed no "name = number" line at all, as signoff reads them.
proc silent {output} {
    expr {![regexp -line {^\s*[A-Za-z_][\w.]*\s*=\s*\S} $output]}
}

# The reason a bench printed for giving no figures.
proc reason {output bench} {
    if {![regexp -line "^$bench: no figures, (.*)\$" $output -> why]} {
        return "(no reason printed)"
    }
    return $why
}

proc within {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "got [llength $values] values ($values), expected [llength $expected]"
    }
    foreach v $values e $expected {
        if {abs($v - $e) > $tolerance} {
            return "got $values, expected $expected within $tolerance"
        }
    }
    return ok
}

set dc_benches {op temp line comp}
set figure_names {op iout_ua temp drift_pct line delta_pct comp delta_pct}

# 1. The reader of the figures.

test figures-garbled {a garbled value is an error} -body {
    figures "delta_pct = 1.0\ndelta_pct = 1.0e\n" delta_pct 2
} -returnCodes error -match glob -result {delta_pct: printed value "1.0e" is not a number*}

test figures-missing-line {seven lines where eight are due is an error} -body {
    figures [string repeat "drift_pct = 16.5\n" 7] drift_pct 8
} -returnCodes error -result {drift_pct: 7 lines printed, expected 8}

test figures-extra-line {nine lines where eight are due is an error} -body {
    figures [string repeat "drift_pct = 16.5\n" 9] drift_pct 8
} -returnCodes error -result {drift_pct: 9 lines printed, expected 8}

test figures-none {no line at all is an error} -body {
    figures "temp: no figures, R1 carries 10 mV at a point, a wrong state\n" drift_pct 8
} -returnCodes error -result {drift_pct: no line "drift_pct = NUMBER" in the output}

test figures-silent-reads-any-name {silent sees a figure of any name, and not ngspice's own lines} -body {
    list [silent "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"] \
        [silent "pm_deg = 45\n"] [silent "  iout_ua = 9.9\n"]
} -result {1 0 0}

# 2. The decks as netlisted.

test deck-title {each deck starts with a title line, xschem's sch_path} -body {
    set titles {}
    foreach bench {op temp line comp loop} {
        lappend titles [string match "\\*\\* sch_path: */iref/benches/$bench.sch" [lindex [split [deck_text $bench] \n] 0]]
    }
    set titles
} -result {1 1 1 1 1}

test deck-frame {supply ramp of {vdd}, outputs at 0.8 V, one thread, ten digits, 100 GOhm shunt, 0.5 us steps} -body {
    set found {}
    foreach bench {op temp line comp loop} {
        set lines [split [deck_text $bench] \n]
        set row {}
        foreach line [list "Vsupply supply GND dc {vdd} pwl(0 0 20u {vdd})" "Vout1 out1 GND 0.8" "Vout8 out8 GND 0.8" \
                "set num_threads=1" "set numdgt=10" ".option rshunt=1e11" "tran 0.5u 200u 0 0.5u uic"] {
            lappend row [llength [lsearch -all -exact $lines $line]]
        }
        lappend found $row
    }
    set found
} -result [lrepeat 5 {1 1 1 1 1 1 1}]

test deck-block {the block instance is xiref, iref in the DC benches and the copy iref_loop in the loop bench} -body {
    set found {}
    foreach bench {op temp line comp loop} {
        lappend found [regexp -line -inline {^xiref .*$} [deck_text $bench]]
    }
    set found
} -result [list {*}[lrepeat 4 {{xiref supply GND out1 out2 out3 out4 out5 out6 out7 out8 iref}}] \
    {{xiref supply GND out1 out2 out3 out4 out5 out6 out7 out8 iref_loop}}]

test deck-no-models {no deck loads models of its own} -body {
    set found {}
    foreach bench {op temp line comp loop} {
        lappend found [regexp -line -nocase {^\s*\.(lib|inc|include|temp)\M} [deck_text $bench]]
    }
    set found
} -result {0 0 0 0 0}

test deck-loop-block {the loop bench holds the block itself too, each output at 0.8 V} -body {
    list [regexp -line -all {^xref supply GND ref_out1 ref_out2 ref_out3 ref_out4 ref_out5 ref_out6 ref_out7 ref_out8 iref$} \
        [deck_text loop]] [regexp -line -all {^Vref[1-8] ref_out[1-8] GND 0.8$} [deck_text loop]]
} -result {1 8}

# 3. Figures on the stand-in of known behaviour, benches_standin_good.spice:
# every branch 10 uA at 27 C, 1.8 V and 0.8 V, with R1 at 25 mV, just past
# the guard's 20 mV. The 100 GOhm shunt on each output moves a current by
# 8 pA, 1e-6 of it.

test op-standin {eight branches of 10 uA, and the 25 uA core less the branches} -body {
    set out [dc_output op good]
    list [within [figures $out iout_ua 8] [lrepeat 8 10.0] 1e-4] [within [figures $out idd_core_ua 1] 25.0 1e-4]
} -result {ok ok}

# Over -40 to 125 C: 1 + 1e-3 (T - 27) spans 0.933 to 1.098, 16.5 %, rising
# or falling; a rise above 27 C only of 2e-3 per K gives 19.6 %, below 27 C
# only of 4e-3 per K 26.8 %; 1 - 1e-5 (T - 27) (T - 117) peaks inside the
# range at 72 C, 1.02025, and is least at -40 C, 0.89481, 12.544 %.
test temp-standin {drift of 16.5 % rising and falling, one-sided 19.6 and 26.8 %, an inner peak 12.544 %} -body {
    within [figures [dc_output temp good] drift_pct 8] {16.5 16.5 19.6 26.8 12.544 16.5 16.5 16.5} 1e-3
} -result ok

# Over 1.62 to 1.98 V: 1 % per V rising spans 0.36 %, 2 % per V falling
# 0.72 %; 10 % per V above 1.8 V only 1.8 %, 5 % per V below it only 0.9 %.
test line-standin {change of 0.36 % rising, 0.72 % falling, one-sided 1.8 and 0.9 %, flat 0} -body {
    within [figures [dc_output line good] delta_pct 8] {0.36 0.72 1.8 0.9 0 0 0 0} 1e-3
} -result ok

# Over an output of 0.3 to 1.3 V: 1 % per V rising spans 1.0 %, 0.4 % per V
# falling 0.4 %; 2 % per V below 0.8 V only 1.0 %, 3 % per V above it only
# 1.5 %. The shunt on the swept output moves these by 1e-4 %.
test comp-standin {change of 1.0 % rising, 0.4 % falling, one-sided 1.0 and 1.5 %, flat 0} -body {
    within [figures [dc_output comp good] delta_pct 8] {1.0 0.4 1.0 0 0 1.5 0 0} 3e-4
} -result ok

test comp-own-output {a branch's change counts only its own output's sweep: branches 4 and 5 stay flat} -body {
    lrange [within [lrange [figures [dc_output comp good] delta_pct 8] 3 4] {0 0} 3e-4] 0 0
} -result ok

# 4. The wrong-state guard: no figure at all, and a line saying why.

foreach bench $dc_benches {
    test guard-r1-10mv-$bench "$bench: 10 mV across R1 prints nothing" -body {
        set out [dc_output $bench r1_10mv]
        list [silent $out] [string match "R1 carries 10 mV at a point, a wrong state" [reason $out $bench]]
    } -result {1 1}

    test guard-r1-25mv-$bench "$bench: 25 mV across R1 prints every figure" -body {
        llength [figures [dc_output $bench good] [dict get $figure_names $bench] 8]
    } -result 8

    test guard-mean-6p5ua-$bench "$bench: a mean of 6.5 uA at 27 C prints nothing" -body {
        set out [dc_output $bench mean_6p5ua]
        list [silent $out] [string match "the mean branch current is 6.* uA at 27 C, a wrong state" [reason $out $bench]]
    } -result {1 1}

    test guard-mean-7p5ua-$bench "$bench: a mean of 7.5 uA at 27 C prints every figure" -body {
        llength [figures [dc_output $bench mean_7p5ua] [dict get $figure_names $bench] 8]
    } -result 8

    test guard-rails-$bench "$bench: an inner net beyond the rails prints nothing" -body {
        set out [dc_output $bench rails]
        list [silent $out] [string match "an inner net lies * mV beyond the rails, no solution of the circuit" [reason $out $bench]]
    } -result {1 1}
}

test guard-mean-7p5ua-values {a mean of 7.5 uA reads 7.5 uA in each branch} -body {
    within [figures [dc_output op mean_7p5ua] iout_ua 8] [lrepeat 8 7.5] 1e-4
} -result ok

test guard-mean-6p5ua-hot {a mean of 6.5 uA at 125 C is no wrong state: the op bench prints} -body {
    within [figures [dc_output op mean_6p5ua 125] iout_ua 8] [lrepeat 8 6.5] 1e-4
} -result ok

# R1 at 25 mV at the settled point, less 0.2 mV per K above 27 C, 0.1 V per
# V below 1.8 V and 0.02 V per V of output 8 above 0.8 V: 5.4 mV at 125 C,
# 7 mV at 1.62 V, 15 mV with output 8 at 1.3 V.
test guard-sag-temp {R1 at 5.4 mV at 125 C: the temp bench prints nothing} -body {
    set out [dc_output temp r1_sags]
    list [silent $out] [reason $out temp]
} -result {1 {R1 carries 5.4 mV at a point, a wrong state}}

test guard-sag-line {R1 at 7 mV at 1.62 V: the line bench prints nothing} -body {
    set out [dc_output line r1_sags]
    list [silent $out] [reason $out line]
} -result {1 {R1 carries 7 mV at a point, a wrong state}}

test guard-sag-comp {R1 at 15 mV with output 8 at 1.3 V: the comp bench prints nothing} -body {
    set out [dc_output comp r1_sags]
    list [silent $out] [reason $out comp]
} -result {1 {R1 carries 15 mV at a point, a wrong state}}

# Every branch at 10 uA at the settled point, falling 0.5 % per K above
# 27 C, 20 % per 0.1 V below 1.8 V and 10 % per 0.1 V of output 1 above
# 0.8 V: a mean of 6.4 uA at 1.62 V and of 5 uA with output 1 at 1.3 V,
# both at 27 C; 5.1 uA at 125 C, where the mean is no guard.
test guard-mean-sags-line {a mean of 6.4 uA at 1.62 V and 27 C: the line bench prints nothing} -body {
    set out [dc_output line mean_sags]
    if {![regexp {^the mean branch current is (\S+) uA at 27 C, a wrong state$} [reason $out line] -> mean_ua]} {
        error "no reason about the mean: [reason $out line]"
    }
    list [silent $out] [within $mean_ua 6.4 1e-4]
} -result {1 ok}

test guard-mean-sags-comp {a mean of 5 uA with output 1 at 1.3 V: the comp bench prints nothing} -body {
    set out [dc_output comp mean_sags]
    if {![regexp {^the mean branch current is (\S+) uA at 27 C, a wrong state$} [reason $out comp] -> mean_ua]} {
        error "no reason about the mean: [reason $out comp]"
    }
    list [silent $out] [within $mean_ua 5.0 1e-4]
} -result {1 ok}

test guard-mean-sags-temp {a mean of 5.1 uA at 125 C is no wrong state: drift of 49 % in each branch} -body {
    within [figures [dc_output temp mean_sags] drift_pct 8] [lrepeat 8 49.0] 1e-3
} -result ok

test temp-not-27 {a temp run at 125 C prints nothing: its sweep starts from 27 C} -body {
    set out [dc_output temp good 125]
    list [silent $out] [reason $out temp]
} -result {1 {the run is at 125 C, and the sweep starts from its state at 27 C}}

test line-not-1p8 {a line run at 1.62 V prints nothing: its sweep starts from 1.8 V} -body {
    set out [dc_output line good 27 1.62]
    list [silent $out] [reason $out line]
} -result {1 {the run's supply is 1.62 V, and the sweep starts from its state at 1.8 V}}

# 5. The loop copy.

set small_block {* a block
.subckt iref VDD VSS IOUT1
XMDRV PB X VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=80
+ m=1
XMCAP VDD X VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=164
.ends
.subckt other A
.ends}

test loop-copy-break {Mdrv's gate moves to loop_break, fed from X; the rest stays} -body {
    iref::loop_copy::subckt $small_block
} -result {.subckt iref_loop VDD VSS IOUT1
XMDRV PB loop_break VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=80
+ m=1
XMCAP VDD X VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=164
* the loop broken at Mdrv's gate, for the loop bench
vloop_break loop_break X dc 0 ac 0
iloop_break VSS loop_break dc 0 ac 0
.ends}

test loop-copy-no-block {a netlist without iref is refused} -body {
    iref::loop_copy::subckt [string map {".subckt iref " ".subckt irefx "} $small_block]
} -returnCodes error -result {loop copy: the netlist holds 0 subcircuits iref, expected 1}

test loop-copy-two-blocks {a netlist with iref twice is refused} -body {
    iref::loop_copy::subckt "$small_block\n$small_block"
} -returnCodes error -result {loop copy: the netlist holds 2 subcircuits iref, expected 1}

test loop-copy-no-mdrv {an iref without XMDRV is refused} -body {
    iref::loop_copy::subckt [string map {XMDRV XMDRIVE} $small_block]
} -returnCodes error -result {loop copy: iref holds 0 instances XMDRV, expected 1}

test loop-copy-gate {an XMDRV whose gate is not X is refused} -body {
    iref::loop_copy::subckt [string map {"XMDRV PB X " "XMDRV PB Y "} $small_block]
} -returnCodes error -result {loop copy: XMDRV's gate is Y, expected X}

test loop-copy-no-ends {an iref without .ends is refused} -body {
    iref::loop_copy::subckt ".subckt iref VDD\nXMDRV PB X VSS VSS n\n"
} -returnCodes error -result {loop copy: the subcircuit iref has no .ends}

test loop-copy-file {a block netlist that cannot be read is refused by its path} -body {
    iref::loop_copy::subckt_file [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {loop copy: cannot read the block's netlist */nothing.spice}

test loop-copy-drawn {the drawn block's copy differs from it in its name, Mdrv's gate and the break's three lines} -body {
    set block [slurp [file join $scratch xschem iref.spice]]
    set start [lsearch -regexp [split $block \n] {^\.subckt iref }]
    set original [lrange [split $block \n] $start [lsearch -start $start -regexp [split $block \n] {^\.ends}]]
    set copy [split [iref::loop_copy::subckt $block] \n]
    set changed {}
    foreach a [lrange $original 0 end-1] b [lrange $copy 0 [expr {[llength $original] - 2}]] {
        if {$a ne $b} {
            lappend changed [lrange $b 0 2]
        }
    }
    list [expr {[llength $copy] - [llength $original]}] $changed
} -result {3 {{.subckt iref_loop VDD} {XMDRV PB loop_break}}}

# Lines joined and spaces folded, since xschem wraps long lines anew.
proc joined {text} {
    regsub -all {\s+} [string map {"\n+" " "} $text] " "
}

test loop-deck-copy {the netlisted loop deck holds the copy of the netlisted block} -body {
    set copy [iref::loop_copy::subckt [slurp [file join $scratch xschem iref.spice]]]
    expr {[string first [joined $copy] [joined [deck_text loop]]] >= 0}
} -result 1

# 6. The loop bench on benches_standin_loop.spice: a loop gain of 1000 with
# poles at f1 = 1 kHz and f2 = f1 sqrt(1000^2 / 2 - 1) = 707.106 kHz, so
# |T| = 1 at f2 and the phase margin is 135 - atan(707.106) = 45.081
# degrees. 20 points a decade leave the interpolation within 0.1 degree.

test loop-standin {a phase margin of 45.081 degrees at 707.106 kHz} -body {
    set out [loop_output]
    list [within [figures $out pm_deg 1] 45.081 0.1] [within [figures $out ugf_hz 1] 707106 3500]
} -result {ok ok}

test loop-no-crossing {a loop gain of 0.5 never reaches 0 dB: nothing printed} -body {
    set out [loop_output {standin_loop_gain=1001 standin_loop_gain=0.5}]
    list [silent $out] [reason $out loop]
} -result {1 {the loop gain never falls through 0 dB between 1 Hz and 1 GHz}}

test loop-positive-feedback {a loop gain of -1000 is no negative feedback: nothing printed} -body {
    set out [loop_output {standin_loop_gain=1001 standin_loop_gain=-1001}]
    list [silent $out] [string match "the loop gain at 1 Hz has a phase of * degrees, no negative feedback" [reason $out loop]]
} -result {1 1}

test loop-stale-copy {a copy whose branch 1 carries 11 uA, 1.25 % more in all, is refused} -body {
    set out [loop_output {} {"b1 VDD IOUT1 i=10u" "b1 VDD IOUT1 i=11u"}]
    list [silent $out] [string match "the copy iref_loop carries 1.2* % more or less current than the block iref, netlist it again" \
        [reason $out loop]]
} -result {1 1}

# 7. The start-up benches on stand-ins whose branch 1 follows a known wave
# (tests/cases/startup_standin_*.spice, tests/cases/benches_standins.md).

proc ramp_output {bench standin {temp_c 27} {vdd_v 1.8}} {
    global runs
    set key [list $bench $standin $temp_c $vdd_v]
    if {![info exists runs($key)]} {
        set runs($key) [run_deck [assembled $bench [slurp [file join $::root tests cases startup_standin_$standin.spice]] $temp_c $vdd_v]]
    }
    return $runs($key)
}

test ramp-deck-frame {supply ramps of 100 ns and 1 ms from 0 V, a 200 us window after each, 0.5 us steps and reltol 1e-4 from all nodes at 0 V} -body {
    set found {}
    foreach {bench ramp stop} {start_fast 100n 200.1u start_slow 1m 1.2m} {
        set lines [split [deck_text $bench] \n]
        set row {}
        foreach line [list "Vsupply supply GND dc {vdd} pwl(0 0 $ramp {vdd})" "Vout1 out1 GND 0.8" "set num_threads=1" \
                ".option rshunt=1e11" ".option method=gear" ".option reltol=1e-4" "tran 0.5u $stop 0 0.5u uic"] {
            lappend row [llength [lsearch -all -exact $lines $line]]
        }
        lappend row [regexp -line -nocase {^\s*\.(ic|nodeset)\M} [deck_text $bench]]
        lappend found $row
    }
    set found
} -result {{1 1 1 1 1 1 1 0} {1 1 1 1 1 1 1 0}}

# The supply ramps to 1.8 V in 100 ns and crosses 1.62 V at 90 ns. Branch 1
# is 10 uA times v(n) / 1.8 V, n the supply through 20 kOhm onto 1 nF (tau
# 20 us). For a ramp of length T, after it v(n) = V (1 - k exp(-t / tau))
# with k = (tau / T) (exp(T / tau) - 1) = 1.0025042. At the window's end,
# 200.1 us, v(n) = 0.99995471 V; 95 % of that is crossed at t = -tau
# ln((1 - 0.94995698) / k) = 59.9475 us: t95 = 59.9475 - 0.090 = 59.857 us,
# about 3 tau. Gear integration at the bench's 0.5 us steps runs the RC
# about 0.01 us early, hence the 0.05 us tolerance.
test ramp-fast-rc {fast ramp: an RC of 20 us reaches 95 % 59.857 us after 1.62 V, and ends at 10 uA} -body {
    set out [ramp_output start_fast rc]
    list [within [figures $out t95_us 1] 59.857 0.05] [within [figures $out end_ua 1] 9.9995 1e-3]
} -result {ok ok}

# On the 1 ms ramp, v(n) = (V / T) (t - tau (1 - exp(-t / tau))) lags the
# ramp by tau: it reaches 95 % of its end value (0.9999991 V) at 0.95 T +
# tau = 970.0 us, and the supply crosses 1.62 V at 0.9 T = 900 us, so
# t95 = 70.0 us.
test ramp-slow-rc {slow ramp: the same RC reaches 95 % 70 us after the supply crosses 1.62 V} -body {
    set out [ramp_output start_slow rc]
    list [within [figures $out t95_us 1] 70.0 0.01] [within [figures $out end_ua 1] 10.0 1e-3]
} -result {ok ok}

# At 1.62 V the slow ramp crosses 1.62 V at its end, 1 ms, where the RC is
# within tau / T = 2 % of the supply, above 95 %: t95 reads 0.
test ramp-slow-rc-1p62 {slow ramp to 1.62 V: the RC is above 95 % when the supply reaches 1.62 V at 1 ms, t95 reads 0} -body {
    within [figures [ramp_output start_slow rc 27 1.62] t95_us 1] 0 1e-9
} -result ok

# Branch 1 rises to 20 uA at 10 us, falls to 5 uA at 40 us and rises to its
# end value of 10 uA at 60 us. It crosses 9.5 uA up at 4.75 us, down at
# 10 + 30 (10.5 / 15) = 31 us and up again at 40 + 20 (4.5 / 5) = 58 us:
# the last upward crossing gives t95 = 58 - 0.09 = 57.91 us, where the first
# would give 4.66 us and a falling edge 30.91 us.
test ramp-dip {fast ramp: the last upward crossing counts, not the first nor the falling edge} -body {
    within [figures [ramp_output start_fast dip] t95_us 1] 57.91 0.01
} -result ok

# Branch 1 overshoots to 30 uA at 2 us and falls back to its end value of
# 10 uA at 100 us from above: the only crossing of 9.5 uA is upward at
# 2 (9.5 / 30) = 0.6333 us, t95 = 0.5433 us.
test ramp-overshoot {fast ramp: an overshoot falling back to the end value from above reads its one upward crossing} -body {
    within [figures [ramp_output start_fast overshoot] t95_us 1] 0.5433 0.01
} -result ok

test ramp-above {fast ramp: a branch at its end value before the supply reaches 1.62 V reads 0} -body {
    list [within [figures [ramp_output start_fast above] t95_us 1] 0 1e-9] [within [figures [ramp_output start_fast above] end_ua 1] 10.0 1e-4]
} -result {ok ok}

# -15 pA, less the 8 pA of the 100 GOhm shunt at 0.8 V on the output
test ramp-stuck {a core stuck at zero reads t95 0, and its end current, -23 pA, under the 7 uA floor} -body {
    set out [ramp_output start_fast stuck]
    list [within [figures $out t95_us 1] 0 1e-9] [within [figures $out end_ua 1] -2.3e-5 1e-6]
} -result {ok ok}

test ramp-rails {an inner net beyond the rails at the window's end prints no figure} -body {
    set out [ramp_output start_fast rails]
    list [silent $out] [string match "an inner net lies * mV beyond the rails, no solution of the circuit" [reason $out start_fast]]
} -result {1 1}

# 8. The restart bench: the supply at VDD from the start, PB and PC at VDD,
# every other node at 0 V, and t95 counted from 0.

test restart-deck-frame {the supply held at VDD, the seeded nets by their schematic names, a 200 us window from 0} -body {
    set lines [split [deck_text restart] \n]
    set row {}
    foreach line [list "Vsupply supply GND dc {vdd}" ".ic v(supply)={vdd} v(xiref.pb)={vdd} v(xiref.pc)={vdd}" \
            ".ic v(out1)=0.8 v(out2)=0.8 v(out3)=0.8 v(out4)=0.8 v(out5)=0.8 v(out6)=0.8 v(out7)=0.8 v(out8)=0.8" \
            ".option reltol=1e-4" "tran 0.5u 200u 0 0.5u uic" "let from_s = 0"] {
        lappend row [llength [lsearch -all -exact $lines $line]]
    }
    set row
} -result {1 1 1 1 1 1}

# The RC stand-in's node n starts at 0 V with the supply already at 1.8 V:
# v(n) = V (1 - exp(-t / tau)), 0.9999546 V at the window's end, 200 us or
# 10 tau. 95 % of that is crossed at t = -tau ln(1 - 0.95 x 0.9999546) =
# 59.897 us.
test restart-rc {an RC of 20 us from 0 V reaches 95 % of its end at 59.897 us} -body {
    set out [ramp_output restart rc]
    list [within [figures $out t95_us 1] 59.897 0.05] [within [figures $out end_ua 1] 9.9995 1e-3]
} -result {ok ok}

test restart-dip {the restart too counts the last upward crossing, 58 us from the start} -body {
    within [figures [ramp_output restart dip] t95_us 1] 58.0 0.01
} -result ok

test restart-stuck {a core stuck at zero reads t95 0 and -23 pA at the end, under the 7 uA floor} -body {
    set out [ramp_output restart stuck]
    list [within [figures $out t95_us 1] 0 1e-9] [within [figures $out end_ua 1] -2.3e-5 1e-6]
} -result {ok ok}

# 9. The supply rejection and Monte Carlo benches.

test psrr-deck-frame {the psrr deck drives the supply with 1 V of AC and runs from a supply ramp, as the op bench} -body {
    set lines [split [deck_text psrr] \n]
    list [llength [lsearch -all -exact $lines "Vsupply supply GND dc {vdd} ac 1 pwl(0 0 20u {vdd})"]] \
        [llength [lsearch -all -exact $lines "tran 0.5u 200u 0 0.5u uic"]] [llength [lsearch -all -exact $lines "  ac dec 1 1k 1meg"]]
} -result {1 1 1}

# Branch 1 is 10 uA times v(n) / 0.9 V, n the tap of 10 kOhm over 10 kOhm
# from the supply with 318.31 pF to VSS, a pole at 1 / (2 pi 5 kOhm
# 318.31 pF) = 100 kHz. Its relative change per volt of supply is
# 0.5 / 0.9 V = 0.5556 /V times 1 / sqrt(1 + (f / 100 kHz)^2): 0.99995 at
# 1 kHz and 0.099504 at 1 MHz, so -20 log10 gives 5.1059 and 25.1487 dB.
# Falling with the supply, 10 uA times (2 - v(n) / 0.9 V), it changes as
# much the other way and reads the same.
test psrr-standin-rising {a branch rising with the supply by 0.556 per volt, a pole at 100 kHz: 5.106 and 25.149 dB} -body {
    set out [dc_output psrr psrr_rising]
    list [within [figures $out db_1k 1] 5.1059 0.005] [within [figures $out db_1m 1] 25.1487 0.005]
} -result {ok ok}

test psrr-standin-falling {the same branch falling as the supply rises reads the same dB} -body {
    set out [dc_output psrr psrr_falling]
    list [within [figures $out db_1k 1] 5.1059 0.005] [within [figures $out db_1m 1] 25.1487 0.005]
} -result {ok ok}

# The good stand-in's branch 1 moves by 1 % per volt of supply at every
# frequency: 40 dB.
test psrr-standin-good {a branch moving 1 % per volt reads 40 dB at both frequencies} -body {
    set out [dc_output psrr good]
    list [within [figures $out db_1k 1] 40.0 0.005] [within [figures $out db_1m 1] 40.0 0.005]
} -result {ok ok}

# Branches of 10, 10.1, 9.9, 10.2, 9.8, 10, 10.05 and 9.95 uA: the mean is
# 10 uA, the squares of the deviations add up to 0.105 uA^2, so sigma with
# n - 1 is sqrt(0.105 / 7) = 0.122474 uA, over c4(8) = 0.9650 0.126917 uA,
# 1.26917 % of the mean.
test mc-standin {eight known branches read a sigma of 1.26917 % against a hand calculation} -body {
    within [figures [dc_output mc mc_spread] sigma_pct 1] 1.26917 1e-4
} -result ok

test mc-standin-equal {eight equal branches read a sigma of 0} -body {
    within [figures [dc_output mc good] sigma_pct 1] 0 1e-6
} -result ok

test mc-missing-branch {a sample with branch 8 open prints no sigma, and says why} -body {
    set out [dc_output mc mc_missing]
    list [silent $out] [string match "a branch carries * uA, under half the mean of * uA" [reason $out mc]]
} -result {1 1}

foreach bench {psrr mc} {
    test guard-r1-10mv-$bench "$bench: 10 mV across R1 prints nothing" -body {
        set out [dc_output $bench r1_10mv]
        list [silent $out] [reason $out $bench]
    } -result {1 {R1 carries 10 mV at a point, a wrong state}}

    test guard-mean-6p5ua-$bench "$bench: a mean of 6.5 uA at 27 C prints nothing" -body {
        silent [dc_output $bench mean_6p5ua]
    } -result 1

    test guard-rails-$bench "$bench: an inner net beyond the rails prints nothing" -body {
        silent [dc_output $bench rails]
    } -result 1
}

file delete -force $scratch
cleanupTests
