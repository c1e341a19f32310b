# Tests of the SVG line plots (iref/plot.tcl).

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root iref plot.tcl]

set scratch [file join /tmp iref-plot-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spill {name text} {
    global scratch
    set path [file join $scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc count {pattern text} {
    return [regexp -all $pattern $text]
}

set two_series {{tt {1.6 1.8 2.0} {9.8 10.0 10.1}} {ss {1.6 1.8 2.0} {9.2 9.5 9.6}}}

# A sweep over two corners, with a label column that is no number.
set sweep [spill sweep.tsv "corner\tvdd_v\ti_ua\tnote\ntt\t1.6\t9.8\tlow\ntt\t1.8\t10.0\t\nss\t1.6\t9.2\tlow\nss\t1.8\t9.5\t\n"]

# --- the plot ---------------------------------------------------------------------------

test plot-two-series "two series give two polylines and both labels" -body {
    set text [iref::plot::svg $two_series {}]
    list [count {<polyline } $text] [string match {*>tt</text>*} $text] [string match {*>ss</text>*} $text]
} -result {2 1 1}

# Span 15 over 5 is 3, a power of ten of 1 and a fraction of 3, which rounds
# up among 1, 2, 5 and 10 to 5. A step of 5 gives 0 5 10 15.
test plot-ticks-0-15 "the ticks of a 0 to 15 axis are 0 5 10 15" -body {
    lmap tick [iref::plot::ticks 0 15] { lindex $tick 1 }
} -result {0 5 10 15}

# Span 0.3 over 5 is 0.06, a power of ten of 0.01 and a fraction of 6, which
# rounds up to 10. A step of 0.1 gives 0.0 0.1 0.2 0.3 with one decimal.
test plot-ticks-decimals "a 0 to 0.3 axis has ticks 0.1 apart with one decimal" -body {
    lmap tick [iref::plot::ticks 0 0.3] { lindex $tick 1 }
} -result {0.0 0.1 0.2 0.3}

test plot-x-tick-labels "the x axis of 0 to 15 is labelled 0 5 10 15" -body {
    set text [iref::plot::svg {{line {0 15} {1 2}}} {}]
    lmap label {0 5 10 15} { string match "*text-anchor=\"middle\">$label</text>*" $text }
} -result {1 1 1 1}

test plot-hline "a reference line is dashed and carries its label" -body {
    set text [iref::plot::svg $two_series {hlines {{10.5 limit}}}]
    list [count {stroke-dasharray} $text] [string match {*>limit</text>*} $text]
} -result {1 1}

test plot-escape "text is escaped for XML" -body {
    set text [iref::plot::svg $two_series {title {a<b & c} ylabel {"i"}}]
    list [string match {*>a&lt;b &amp; c</text>*} $text] [string match {*a<b*} $text] \
        [string match {*>&quot;i&quot;</text>*} $text]
} -result {1 0 1}

test plot-same-bytes "the same input gives the same bytes twice" -body {
    expr {[iref::plot::svg $two_series {title same}] eq [iref::plot::svg $two_series {title same}]}
} -result 1

test plot-many-series "more than 8 series are drawn thinner, the legend names 8 and the rest" -body {
    set series [lmap i {1 2 3 4 5 6 7 8 9 10} { list s$i {0 1} [list 0 $i] }]
    set text [iref::plot::svg $series {}]
    list [count {stroke-width="0.75"} $text] [string match {*>s8</text>*} $text] \
        [string match {*>s9</text>*} $text] [string match {*>and 2 more</text>*} $text]
} -result {10 1 0 1}

test plot-one-point "a series of one point is refused by name" -body {
    iref::plot::svg {{alone {1} {2}}} {}
} -returnCodes error -result {series 1 "alone" has 1 point(s), a line needs at least 2}

test plot-unknown-option "an unknown plot option is refused by name" -body {
    iref::plot::svg $two_series {colour red}
} -returnCodes error -match glob -result {unknown plot option "colour", *}

# --- the data ---------------------------------------------------------------------------

test plot-missing-field "a row with a missing field fails, naming the file and line" -body {
    iref::plot::read_tsv [spill short.tsv "x\ty\n1\t2\n3\n"]
} -returnCodes error -result "[file join $scratch short.tsv] line 3: expected 2 fields as in the header, got 1"

test plot-missing-file "a missing file fails, naming it" -body {
    iref::plot::read_tsv [file join $scratch none.tsv]
} -returnCodes error -result "cannot read [file join $scratch none.tsv]"

test plot-not-number "a y value that is no number fails, naming the line" -body {
    set data [spill word.tsv "x\ty\n1\t2\n2\tabc\n"]
    iref::plot::main [list $data [file join $scratch word.svg] -x x -y y]
} -returnCodes error -result "[file join $scratch word.tsv] line 3: \"abc\" in column y is not a number"

test plot-unknown-column "a column not in the header fails, naming it" -body {
    iref::plot::main [list $sweep [file join $scratch unknown.svg] -x vdd_v -y i_na]
} -returnCodes error -match glob -result {column "i_na" of -y is not in *}

# --- the command line -------------------------------------------------------------------

test plot-main "main writes the file, one series per group in order of first appearance" -body {
    set out [file join $scratch sweep.svg]
    iref::plot::main [list $sweep $out -x vdd_v -y i_ua -group corner -hline 10:target]
    set text [slurp $out]
    list [string match {<svg *</svg>?} $text] [count {<polyline } $text] \
        [regexp {>tt</text>.*>ss</text>} $text] [string match {*>target</text>*} $text]
} -output "wrote [file join $scratch sweep.svg]\n" -result {1 2 1 1}

test plot-main-script "the script writes the same bytes each run and fails with plot: on stderr" -body {
    set script [file join $root iref plot.tcl]
    exec tclsh $script $sweep [file join $scratch first.svg] -x vdd_v -y i_ua
    exec tclsh $script $sweep [file join $scratch second.svg] -x vdd_v -y i_ua
    list [expr {[slurp [file join $scratch first.svg]] eq [slurp [file join $scratch second.svg]]}] \
        [catch {exec tclsh $script $sweep [file join $scratch bad.svg] -x vdd_v -y i_ua -colour red} message] \
        $message
} -result {1 1 {plot: unknown option -colour, expected one of -x, -y, -group, -label, -title, -xlabel, -ylabel, -hline}}

test plot-shared-label {series of one label share a colour and one legend entry} -body {
    set text [iref::plot::svg {{a {0 1} {0 1}} {a {0 1} {1 0}} {b {0 1} {2 2}}}]
    set colours [regexp -all -inline {<polyline fill="none" stroke="(#[0-9a-f]+)"} $text]
    list [join [list [lindex $colours 1] [lindex $colours 3] [lindex $colours 5]]] \
        [regexp -all {>a</text>} $text] [regexp -all {>b</text>} $text]
} -result {{#1f77b4 #1f77b4 #d62728} 1 1}

file delete -force $scratch
cleanupTests
