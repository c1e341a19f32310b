# needs: magic

# Magic leaves its own command-line words in argv, which tcltest would read as
# its options.
set argv {}
set argc 0
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
# A suite that cannot load what it tests fails at once rather than leaving
# Magic at its prompt.
if {[catch {
    lappend auto_path [file join $root andbias]
    package require andbias::check
    package require andbias::mirror
    package require andbias::ring
    package require andbias::divider
    package require andbias::tile
    set ::check_no_main 1
    source [file join $root primitives check.tcl]
} message]} {
    puts "check.test: cannot load the package or the driver: $message"
    exit 1
}

set cases [file join $root tests cases]
# Every file written here goes to a folder of this process, removed at the end.
set out_dir [file join /tmp andbias-tests-[pid] check]
file delete -force $out_dir
file mkdir $out_dir

proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The check's lines for a case file, and whether it passed.
proc check_case {name} {
    set result [andbias::check::check_mag [file join $::cases $name.mag]]
    return [list [dict get $result passed] {*}[dict get $result lines]]
}

# A .mag text of the given sections, each {layer {rects}}, and labels
# {{text layer x1 y1 x2 y2 port_index}}.
proc mag_text {sections {labels {}}} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    foreach {layer rects} $sections {
        append text "<< $layer >>\n"
        foreach r $rects { append text "rect $r\n" }
    }
    append text "<< labels >>\n"
    foreach label $labels {
        lassign $label name layer x1 y1 x2 y2 port
        append text "rlabel $layer $x1 $y1 $x2 $y2 0 $name\n"
        if {$port ne ""} { append text "port $port nsew\n" }
    }
    return "$text<< end >>\n"
}

# A closed p-tap ring, 60 units wide, around x 0..100 and y 0..100.
set ring_closed {{-60 -60 160 0} {-60 100 160 160} {-60 0 0 100} {100 0 160 100}}
# the same with a one-unit gap in its top side
set ring_gap {{-60 -60 160 0} {-60 100 50 160} {51 100 160 160} {-60 0 0 100} {100 0 160 100}}
# its top side and right side meet only at a corner point
set ring_corner {{-60 -60 160 0} {-60 100 100 160} {-60 0 0 100} {100 -60 160 100}}

# --- .mag text ---------------------------------------------------------------

test parse-case "a case file parses into its rects, labels and port" -body {
    set mag [andbias::check::parse_mag [andbias::check::read_text [file join $cases check_good.mag]]]
    list [dict get $mag magscale] [llength [dict get $mag layers nmos]] [llength [dict get $mag layers psubdiff]] \
        [llength [dict get $mag labels]] [andbias::check::ports_of $mag]
} -result {{1 2} 12 4 28 B}

test parse-magic-lines "lines Magic writes for subcells, flabels, ports and properties are read" -body {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< checkpaint >>\nrect -10 -10 10 10\n"
    append text "<< metal1 >>\nrect 0 0 4 4\nuse sub sub_0\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 4 4\n"
    append text "<< labels >>\nflabel metal1 s 0 0 4 4 0 FreeSans 80 0 0 0 VDD\nport 1 nsew signal input\n"
    append text "rlabel metal1 0 0 4 4 0 X\n<< properties >>\nstring FIXED_BBOX 0 0 4 4\n<< end >>\n"
    set mag [andbias::check::parse_mag $text]
    list [dict get $mag layers] [dict get $mag labels] [dict get $mag sections]
} -result {{checkpaint {{-10 -10 10 10}} metal1 {{0 0 4 4}}} {{VDD metal1 0 0 4 4 1} {X metal1 0 0 4 4 {}}} {checkpaint 5 metal1 7}}

test parse-use-two-spaces "a subcell's use line as Magic 8.3 writes it, two spaces before the use name, is read" -body {
    set text "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 4 4\nuse sub  sub_0\ntimestamp 1\n"
    append text "transform 1 0 0 0 1 0\nbox 0 0 4 4\n<< end >>\n"
    dict get [andbias::check::parse_mag $text] layers
} -result {metal1 {{0 0 4 4}}}

test parse-empty "an empty text, or one of blanks only, is refused" -body {
    list [catch {andbias::check::parse_mag ""} a] $a [catch {andbias::check::parse_mag " \n\n"} b] $b
} -result {1 {empty file} 1 {empty file}}

test parse-truncated "a text without << end >> is refused" -body {
    andbias::check::parse_mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 4 4\n"
} -returnCodes error -result {line 4: the file ends without << end >>}

test parse-rect "a rect of three numbers is refused, naming the line" -body {
    andbias::check::parse_mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 4\n<< end >>\n"
} -returnCodes error -result {line 4: expected 'rect x1 y1 x2 y2' in << metal1 >>, got 'rect 0 0 4'}

test parse-empty-rect "a rect of no area is refused" -body {
    andbias::check::parse_mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 0 4\n<< end >>\n"
} -returnCodes error -result {line 4: empty rectangle 'rect 0 0 0 4'}

test parse-nokit "a layout of another technology is refused" -body {
    andbias::check::parse_mag "magic\ntech nokit\n<< end >>\n"
} -returnCodes error -result {line 2: technology 'nokit', expected sky130A}

test parse-no-header "a text that does not start with 'magic' is refused" -body {
    andbias::check::parse_mag "tech sky130A\n<< end >>\n"
} -returnCodes error -result {line 1: expected 'magic', got 'tech sky130A'}

test parse-after-end "text after << end >> is refused" -body {
    andbias::check::parse_mag "magic\ntech sky130A\n<< end >>\nrect 0 0 4 4\n"
} -returnCodes error -result {line 4: text after << end >>: 'rect 0 0 4 4'}

test parse-outside "a rect before any section is refused" -body {
    andbias::check::parse_mag "magic\ntech sky130A\nrect 0 0 4 4\n<< end >>\n"
} -returnCodes error -result {line 3: unknown line 'rect 0 0 4 4'}

test parse-port-alone "a port line with no label before it is refused" -body {
    andbias::check::parse_mag "magic\ntech sky130A\n<< labels >>\nport 1 nsew\n<< end >>\n"
} -returnCodes error -result {line 4: expected a label or its port line in << labels >>, got 'port 1 nsew'}

# --- .ext text ---------------------------------------------------------------

test ext-device "a device line gives model, point, body, gate and diffusion nets" -body {
    andbias::check::parse_ext {device msubckt sky130_fd_pr__nfet_01v8 216 400 217 401 l=100 w=200 "B" "G" 100 0 "S" 200 5800,258 "D" 200 5800,258}
} -result {{sky130_fd_pr__nfet_01v8 216 400 217 401 B G {S D}}}

test ext-other-lines "node, cap and port lines are passed over" -body {
    andbias::check::parse_ext "port \"B\" 1 -160 -160 850 -100 ppd\nnode \"S\" 414 0 632 0 ndif 0 0\ncap \"S\" \"D\" 1.5\n"
} -result {}

test ext-unknown-model "a device of a model outside the table is kept without nets" -body {
    andbias::check::parse_ext {device rsubckt sky130_fd_pr__res_high_po 0 0 1 1 l=100 w=70 "B" "T1" 70 0 "T2" 70 0}
} -result {{sky130_fd_pr__res_high_po 0 0 1 1 {} {} {}}}

test ext-resistor "a resistor's line gives model, point, body, its body node as gate, and its two ends" -body {
    andbias::check::parse_ext {device rsubckt sky130_fd_pr__res_xhigh_po_0p35 413 432 414 433 l=768 "B" "a_413_432#" 0 0 "Z" 70 30240,1004 "T2" 70 30240,1004}
} -result {{sky130_fd_pr__res_xhigh_po_0p35 413 432 414 433 B a_413_432# {Z T2}}}

test ext-resistor-three-ends "a resistor line with a third end is refused" -body {
    andbias::check::parse_ext {device rsubckt sky130_fd_pr__res_xhigh_po_0p35 0 0 1 1 l=768 "B" "a_0_0#" 0 0 "Z" 70 0 "T2" 70 0 "T3" 70 0}
} -returnCodes error -match glob -result {line 1: a resistor's terminals do not read as its body and two ends*}

test ext-resistor-one-end "a resistor line with one end is refused" -body {
    andbias::check::parse_ext {device rsubckt sky130_fd_pr__res_xhigh_po_0p35 0 0 1 1 l=768 "B" "a_0_0#" 0 0 "Z" 70 0}
} -returnCodes error -match glob -result {line 1: a resistor's terminals do not read as its body and two ends*}

test ext-bad-terminals "a device line whose terminals do not read is refused" -body {
    andbias::check::parse_ext {device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=100 w=200 "B" "G" 100 0 "S" 200}
} -returnCodes error -match glob -result {line 1: device terminals do not read*}

test ext-bad-position "a device position that is not four integers is refused" -body {
    andbias::check::parse_ext {device msubckt sky130_fd_pr__nfet_01v8 0 0 1 x l=100 w=200 "B" "G" 100 0 "S" 200 0 "D" 200 0}
} -returnCodes error -match glob -result {line 1: device position*}

test ext-fet "an old-style fet line is refused" -body {
    andbias::check::parse_ext "fet nfet 0 0 1 1 100 200 \"B\" \"G\" 100 0"
} -returnCodes error -match glob -result {line 1: a 'fet' line*}

# --- geometry ----------------------------------------------------------------

test components-edge "rects sharing an edge, or overlapping, join" -body {
    llength [andbias::check::components {{0 0 10 10} {10 0 20 10} {15 5 30 30}}]
} -result 1

test components-corner "rects touching at a corner only, or one unit apart, stay apart" -body {
    list [llength [andbias::check::components {{0 0 10 10} {10 10 20 20}}]] \
        [llength [andbias::check::components {{0 0 10 10} {11 0 20 10}}]]
} -result {2 2}

test enclose-closed "a closed ring encloses its inside and nothing outside or on it" -body {
    set grid [andbias::check::enclosure $ring_closed]
    lmap point {{50 50} {0 0} {99 99} {200 50} {-30 50}} { andbias::check::encloses $grid {*}$point }
} -result {1 1 1 0 0}

test enclose-gap "a ring with a one-unit gap encloses nothing" -body {
    set grid [andbias::check::enclosure $ring_gap]
    lmap point {{50 50} {0 0} {99 99}} { andbias::check::encloses $grid {*}$point }
} -result {0 0 0}

test enclose-corner "sides that meet only at a corner point leave the ring open" -body {
    set grid [andbias::check::enclosure $ring_corner]
    list [llength [andbias::check::components $ring_corner]] [andbias::check::encloses $grid 50 50]
} -result {1 0}

test gaps-one-unit "the gap's place is the one-unit cut through the top side" -body {
    andbias::check::gaps [andbias::check::enclosure $ring_gap]
} -result {{50 100 51 160}}

test gaps-corner "the gap's place at an open corner is the corner" -body {
    andbias::check::gaps [andbias::check::enclosure $ring_corner]
} -result {{100 100 160 160}}

test gaps-order "with two gaps, the lower one comes first, whatever the order of the rects" -body {
    set two {{-60 -60 20 0} {21 -60 160 0} {-60 100 50 160} {51 100 160 160} {-60 0 0 100} {100 0 160 100}}
    list [andbias::check::gaps [andbias::check::enclosure $two]] \
        [andbias::check::gaps [andbias::check::enclosure [lreverse $two]]]
} -result {{{20 -60 21 0} {50 100 51 160}} {{20 -60 21 0} {50 100 51 160}}}

test ring-innermost "a device inside two rings takes the inner one, in either order" -body {
    set outer [dict create kind p grid [andbias::check::enclosure {{-200 -200 300 -150} {-200 250 300 300} {-200 -150 -150 250} {250 -150 300 250}}]]
    set inner [dict create kind p grid [andbias::check::enclosure $ring_closed]]
    list [andbias::check::ring_of [list $outer $inner] p 50 50] [andbias::check::ring_of [list $inner $outer] p 50 50] \
        [andbias::check::ring_of [list $inner $outer] p 200 200] [andbias::check::ring_of [list $inner $outer] n 50 50]
} -result {1 0 1 -1}

test near-limit "devices 20 um apart stay one array, 20.005 um apart two, in either order" -body {
    # 4000 units of 0.005 um are 20 um
    set a {a 0 0 100 200}
    set b {b 4100 0 4200 200}
    set c {c 4101 0 4201 200}
    list [andbias::check::near_groups [list $a $b] 4000] [andbias::check::near_groups [list $b $a] 4000] \
        [andbias::check::near_groups [list $a $c] 4000] [andbias::check::near_groups [list $c $a] 4000]
} -result {{{a b}} {{b a}} {a c} {c a}}

test uncovered-well "a well that covers the ring leaves nothing; one a unit short leaves the strip" -body {
    list [andbias::check::uncovered {-60 -60 160 160} {{-96 -96 196 196}}] \
        [andbias::check::uncovered {-60 -60 160 160} {{-96 -96 196 159}}] \
        [andbias::check::uncovered {-60 -60 160 160} {{-96 -96 50 196} {50 -96 196 196}}]
} -result {{} {{-60 159 160 160}} {}}

# --- dummies -----------------------------------------------------------------

test dummy-nets "a dummy has its terminals on one net or on supplies only" -body {
    lmap terminals {{S S S} {VSS VSS B} {G S S} {S S D} {VSS OUT VSS}} {
        andbias::check::is_dummy $terminals {VSS B}
    }
} -result {1 1 0 0 0}

test supply-ports "ports named as supplies in any case count; a label that is no port does not" -body {
    set mag [andbias::check::parse_mag [mag_text {} {{vss metal1 0 0 4 4 1} {Vdd metal1 0 0 4 4 2} {OUT metal1 0 0 4 4 3} {VSS metal1 0 0 4 4 {}}}]]
    andbias::check::supply_ports [andbias::check::ports_of $mag]
} -result {Vdd vss}

# --- judgement on made-up extraction -----------------------------------------

test judge-no-device "a cell with no device fails" -body {
    dict get [lindex [andbias::check::judge made_up [andbias::check::parse_mag [mag_text {}]] {} 0.005] 0] line
} -result {check: made_up: FAIL no device extracted}

test judge-unknown-model "a device of a model outside the table fails by name" -body {
    set mag [andbias::check::parse_mag [mag_text [list psubdiff $ring_closed]]]
    dict get [lindex [andbias::check::judge made_up $mag {{sky130_fd_pr__res_high_po 10 10 11 11 {} {} {}}} 0.005] 0] line
} -result {check: made_up: FAIL device sky130_fd_pr__res_high_po at 0.050 0.050 um has no entry in the device table}

test judge-no-gate "a device whose point lies on no gate shape fails" -body {
    set mag [andbias::check::parse_mag [mag_text [list psubdiff $ring_closed]]]
    dict get [lindex [andbias::check::judge made_up $mag {{sky130_fd_pr__nfet_01v8 10 10 11 11 B G {S D}}} 0.005] 0] line
} -result {check: made_up: FAIL device sky130_fd_pr__nfet_01v8 at 0.050 0.050 um lies on no nmos shape}

test judge-not-port "a closed ring whose net is no port fails" -body {
    set mag [andbias::check::parse_mag [mag_text [list psubdiff $ring_closed nmos {{10 10 30 50}}] {{B psubdiff -60 -60 160 0 {}}}]]
    dict get [lindex [andbias::check::judge made_up $mag {{sky130_fd_pr__nfet_01v8 10 10 11 11 B G {S D}}} 0.005] 0] line
} -result {check: made_up nfet_01v8 1 device at 0.050 0.050 um: FAIL ring p-tap closed, net B not a port; one device, no array}

# --- the cases, in Magic ------------------------------------------------------

test case-good "the good case passes" -body {
    check_case check_good
} -result {1 {check: check_good nfet_01v8 12 devices in 3 rows at 0.290 0.000 um: ring p-tap closed, net B (port); dummies in place (10 of 12)}}

test case-ring-gap "a ring with a one-grid gap fails, naming the gap" -body {
    check_case check_ring_gap
} -result {0 {check: check_ring_gap nfet_01v8 12 devices in 3 rows at 0.290 0.000 um: FAIL ring p-tap open, gap at 2.000 5.800 2.005 6.100 um; dummies in place (10 of 12)}}

test case-wrong-kind "an n-tap ring around n devices fails as the wrong kind" -body {
    check_case check_ring_wrong_kind
} -result {0 {check: check_ring_wrong_kind nfet_01v8 12 devices in 3 rows at 0.290 0.000 um: FAIL ring of the wrong kind, n-tap around nfet_01v8; dummies in place (10 of 12)}}

test case-end-dummy "a row without its right end dummy fails there" -body {
    check_case check_end_dummy
} -result {0 {check: check_end_dummy nfet_01v8 11 devices in 3 rows at 0.290 0.000 um: FAIL ring p-tap closed, net B (port); dummy missing at right row end: device at 1.870 2.000 um is no dummy (gate G, diffusion D S)}}

test case-dummy-row "an array without its top dummy row fails there" -body {
    check_case check_dummy_row
} -result {0 {check: check_dummy_row nfet_01v8 8 devices in 2 rows at 0.290 0.000 um: FAIL ring p-tap closed, net B (port); dummy row missing above: device at 1.080 2.000 um in the top row is no dummy (gate G, diffusion S D) and 1 more}}

test case-dummy-signal "an end dummy with one terminal on a signal net fails there" -body {
    check_case check_dummy_signal
} -result {0 {check: check_dummy_signal nfet_01v8 12 devices in 3 rows at 0.290 0.000 um: FAIL ring p-tap closed, net B (port); dummy missing at right row end: device at 2.660 2.000 um is no dummy (gate S, diffusion S D)}}

test case-no-ring "an array with no ring fails" -body {
    check_case check_no_ring
} -result {0 {check: check_no_ring nfet_01v8 12 devices in 3 rows at 0.290 0.000 um: FAIL no ring; dummies in place (10 of 12)}}

test case-p-good "p devices in an n-tap ring inside the n-well pass" -body {
    check_case check_p_good
} -result {1 {check: check_p_good pfet_01v8 12 devices in 3 rows at 0.290 0.000 um: ring n-tap closed, net B (port); dummies in place (10 of 12)}}

test case-p-well-short "an n-tap ring the n-well misses by one grid fails there" -body {
    check_case check_p_well_short
} -result {0 {check: check_p_well_short pfet_01v8 12 devices in 3 rows at 0.290 0.000 um: FAIL ring n-tap closed, not covered by nwell at -0.800 6.095 4.250 6.100 um; dummies in place (10 of 12)}}

test case-two-left "of two arrays, the unringed one on the right fails" -body {
    check_case check_two_arrays_ringed_left
} -result {0 {check: check_two_arrays_ringed_left nfet_01v8 12 devices in 3 rows at 0.290 0.000 um: ring p-tap closed, net B (port); dummies in place (10 of 12)} {check: check_two_arrays_ringed_left nfet_01v8 12 devices in 3 rows at 50.290 0.000 um: FAIL no ring; dummies in place (10 of 12)}}

test case-two-right "of two arrays, the unringed one on the left fails" -body {
    check_case check_two_arrays_ringed_right
} -result {0 {check: check_two_arrays_ringed_right nfet_01v8 12 devices in 3 rows at 0.290 0.000 um: FAIL no ring; dummies in place (10 of 12)} {check: check_two_arrays_ringed_right nfet_01v8 12 devices in 3 rows at 50.290 0.000 um: ring p-tap closed, net B (port); dummies in place (10 of 12)}}

test case-garbled "a garbled file fails, naming the line" -body {
    check_case check_garbled
} -result {0 {check: check_garbled: FAIL garbled .mag, line 7: expected 'rect x1 y1 x2 y2' in << nmos >>, got 'rect 216 0 316'}}

test case-empty "an empty file fails" -body {
    check_case check_empty
} -result {0 {check: check_empty: FAIL empty .mag}}

test case-nokit "a layout of another technology fails" -body {
    check_case check_nokit
} -result {0 {check: check_nokit: FAIL garbled .mag, line 2: technology 'nokit', expected sky130A}}

test case-res-good "a resistor array with its dummy units and ring passes" -body {
    check_case check_res_good
} -result {1 {check: check_res_good res_xhigh_po_0p35 12 devices in 3 rows at 0.000 2.160 um: ring p-tap closed, net B (port); dummies in place (10 of 12)}}

test case-res-end-dummy "a resistor row without its right end dummy unit fails there" -body {
    check_case check_res_end_dummy
} -result {0 {check: check_res_end_dummy res_xhigh_po_0p35 11 devices in 3 rows at 0.000 2.160 um: FAIL ring p-tap closed, net B (port); dummy missing at right row end: device at 1.620 10.320 um is no dummy (ends T2 T1)}}

test case-res-dummy-signal "an end dummy unit with one end on a tap fails there" -body {
    check_case check_res_dummy_signal
} -result {0 {check: check_res_dummy_signal res_xhigh_po_0p35 12 devices in 3 rows at 0.000 2.160 um: FAIL ring p-tap closed, net B (port); dummy missing at right row end: device at 2.430 10.320 um is no dummy (ends T2 B)}}

test case-res-ring-gap "a resistor array whose ring has a one-grid gap fails, naming the gap" -body {
    check_case check_res_ring_gap
} -result {0 {check: check_res_ring_gap res_xhigh_po_0p35 12 devices in 3 rows at 0.000 2.160 um: FAIL ring p-tap open, gap at 1.500 22.980 1.505 23.280 um; dummies in place (10 of 12)}}

test case-missing "a missing file fails" -body {
    check_case check_missing
} -result [list 0 "check: check_missing: FAIL no .mag at [file join $cases check_missing.mag]"]

test case-unknown-layer "a layer the technology does not know fails, naming the line" -body {
    set path [file join $out_dir layers check_bogus.mag]
    write_text $path [mag_text {bogus {{0 0 4 4}}}]
    dict get [andbias::check::check_mag $path] lines
} -result {{check: check_bogus: FAIL garbled .mag, line 5: no layer 'bogus' in sky130A}}

test case-no-extraction "a cell Magic writes no extraction for fails" -setup {
    rename ::magic::extract ::magic::extract_kept
    proc ::magic::extract {args} {}
} -body {
    check_case check_good
} -cleanup {
    rename ::magic::extract {}
    rename ::magic::extract_kept ::magic::extract
} -result {0 {check: check_good: FAIL extraction wrote no .ext}}

test case-extraction-error "an error in Magic fails the cell, naming the error" -setup {
    rename ::magic::extract ::magic::extract_kept
    proc ::magic::extract {args} { error "extraction broke" }
} -body {
    check_case check_good
} -cleanup {
    rename ::magic::extract {}
    rename ::magic::extract_kept ::magic::extract
} -result {0 {check: check_good: FAIL the check could not run: extraction broke}}

test case-twice "a file checked twice gives the same lines" -body {
    expr {[check_case check_ring_gap] eq [check_case check_ring_gap]}
} -result 1

test case-name-in-memory "a cell of the same name in memory is not taken for the file" -body {
    # a clean ring cell named like the case, drawn and left in memory
    andbias::ring check_ring_gap [dict merge {type p inner_w_um 4.0 inner_h_um 4.0
        device {device nfet_01v8 w_um 1.0 l_um 0.5}} [list out_dir $out_dir]]
    lindex [check_case check_ring_gap] 1
} -match glob -result {check: check_ring_gap nfet_01v8 12 devices * FAIL ring p-tap open, gap at 2.000 5.800 2.005 6.100 um;*}

# --- cells the library draws ---------------------------------------------------

test drawn-mirror "a mirror drawn by andbias passes" -body {
    andbias::mirror check_drawn_n [dict merge {device nfet_01v8 w_um 1.0 l_um 0.5 ratio {1 2} rows 1} \
        [list out_dir $out_dir]]
    set result [andbias::check::check_mag [file join $out_dir mag check_drawn_n.mag]]
    list [dict get $result passed] [llength [dict get $result lines]]
} -result {1 1}

test drawn-p-ring "a p-type guard-ring cell drawn by andbias passes" -body {
    andbias::ring check_drawn_ring_n [dict merge {type n inner_w_um 4.0 inner_h_um 4.0
        device {device pfet_01v8 w_um 1.0 l_um 0.5}} [list out_dir $out_dir]]
    dict get [andbias::check::check_mag [file join $out_dir mag check_drawn_ring_n.mag]] lines
} -result {{check: check_drawn_ring_n pfet_01v8 1 device at 1.750 1.500 um: ring n-tap closed, net B (port); one device, no array}}

test drawn-mirror-untapped "the drawn mirror with its tap layers taken out fails for its ring" -body {
    set text [andbias::check::read_text [file join $out_dir mag check_drawn_n.mag]]
    set kept {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\w+) >>$} $line -> layer]} { set skip [expr {$layer in {psubdiff psubdiffcont}}] }
        if {!$skip} { lappend kept $line }
    }
    write_text [file join $out_dir untapped check_untapped.mag] [join $kept \n]
    dict get [andbias::check::check_mag [file join $out_dir untapped check_untapped.mag]] lines
} -match glob -result {{check: check_untapped nfet_01v8 15 devices in 3 rows at * um: FAIL no ring; dummies in place (12 of 15)}}

# Magic once lost the devices of resistor cells extracted one after another in
# one process; the check extracts each copy in the process that drew it.
test drawn-dividers "dividers drawn by andbias pass, one after another, and a mirror after them" -body {
    set lines {}
    foreach {cell params} {
        check_divider_a {w_um 0.35 l_um 2.0 ratio {1 2} rows 1}
        check_divider_b {w_um 1.41 l_um 4.0 ratio {2 3} rows 2 separate 1}
    } {
        andbias::divider $cell [dict merge $params [list out_dir $out_dir]]
        set result [andbias::check::check_mag [file join $out_dir mag $cell.mag]]
        lappend lines [dict get $result passed] {*}[dict get $result lines]
    }
    set result [andbias::check::check_mag [file join $out_dir mag check_drawn_n.mag]]
    lappend lines [dict get $result passed]
} -result {1 {check: check_divider_a res_xhigh_po_0p35 15 devices in 3 rows at 0.000 3.720 um: ring p-tap closed, net B (port); dummies in place (12 of 15)} 1 {check: check_divider_b res_xhigh_po_1p41 20 devices in 4 rows at 0.000 3.720 um: ring p-tap closed, net B (port); dummies in place (15 of 20)} 1}

test drawn-divider-untapped "the drawn divider with its tap layers taken out fails for its ring" -body {
    set text [andbias::check::read_text [file join $out_dir mag check_divider_a.mag]]
    set kept {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\w+) >>$} $line -> layer]} { set skip [expr {$layer in {psubdiff psubdiffcont}}] }
        if {!$skip} { lappend kept $line }
    }
    write_text [file join $out_dir untapped check_divider_untapped.mag] [join $kept \n]
    dict get [andbias::check::check_mag [file join $out_dir untapped check_divider_untapped.mag]] lines
} -result {{check: check_divider_untapped res_xhigh_po_0p35 15 devices in 3 rows at 0.000 3.720 um: FAIL no ring; dummies in place (12 of 15)}}

# --- the driver ----------------------------------------------------------------

test names-read "the cell list reads in order" -body {
    check_cells::cell_names "# header\n\[library\]\ncells = \[\n    \"ring_p\",\n    \"mirror_n_1_1\",\n\]\n"
} -result {ring_p mirror_n_1_1}

test names-garbled "a line of the list that does not read fails" -body {
    check_cells::cell_names "cells = \[\n    \"ring_p\",\n    ring_n,\n\]\n"
} -returnCodes error -result {cells.toml line 3: expected a quoted cell name, got 'ring_n,'}

test names-empty "an empty, unclosed or absent list fails" -body {
    list [catch {check_cells::cell_names "cells = \[\n\]\n"} a] $a \
        [catch {check_cells::cell_names "cells = \[\n    \"ring_p\","} b] $b \
        [catch {check_cells::cell_names ""} c] $c
} -result {1 {cells.toml: the cell list is empty} 1 {cells.toml: no closed 'cells = [ ... ]' list} 1 {cells.toml: no closed 'cells = [ ... ]' list}}

# A project folder of its own: the cell list and build/mag/ with the given cases.
proc fake_root {name listed present} {
    set dir [file join $::out_dir $name]
    file mkdir [file join $dir build mag] [file join $dir signoff]
    set text "cells = \[\n"
    foreach cell $listed { append text "    \"$cell\",\n" }
    write_text [file join $dir signoff primitives.cells.toml] "$text\]\n"
    foreach cell $present { file copy -force [file join $::cases $cell.mag] [file join $dir build mag] }
    return $dir
}

test driver-pass "the driver passes a list of good cells" -body {
    check_cells::main [fake_root root_good {check_good check_p_good} {check_good check_p_good}]
} -match regexp -output {2 cells passed, 0 failed\n$} -result 0

test driver-missing "the driver fails a listed cell with no .mag, and names it" -body {
    check_cells::main [fake_root root_missing {check_good check_gone} {check_good}]
} -match regexp -output {check: check_gone: FAIL no .mag at [^\n]*\n.*1 cells passed, 1 failed\nfailing: check_gone\n$} -result 1

test driver-failing "the driver fails a cell that fails and names it" -body {
    check_cells::main [fake_root root_failing {check_ring_gap check_good} {check_ring_gap check_good}]
} -match regexp -output {1 cells passed, 1 failed\nfailing: check_ring_gap\n$} -result 1

# --- PNP arrays ------------------------------------------------------------------

package require andbias::pnparray

test ext-bipolar "a PNP's line gives model, point, collector as body, base as gate, and the emitter" -body {
    andbias::check::parse_ext {device msubckt sky130_fd_pr__pnp_05v5_W0p68L0p68 -245 -245 -244 -244 "None" "B" 0 0 "E8" 0 18496,544 "C" 0 0}
} -result {{sky130_fd_pr__pnp_05v5_W0p68L0p68 -245 -245 -244 -244 C B E8}}

test ext-bipolar-short "a PNP's line without its collector is refused" -body {
    andbias::check::parse_ext {device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 0 0 1 1 "None" "B" 0 0 "E8" 0 462400,2720}
} -returnCodes error -match glob -result {line 1: a bipolar device needs base, emitter and collector*}

test case-pnp-good "a 5 x 5 PNP array with its 16 dummies and a p-tap ring passes" -body {
    check_case check_pnp_good
} -result {1 {check: check_pnp_good pnp_05v5_W0p68L0p68 25 devices in 5 rows at 0.000 0.000 um: ring p-tap closed, net C (port); dummies in place (16 of 25)}}

test case-pnp-missing-dummy "a PNP array without the dummy at the right end of its middle row fails there" -body {
    check_case check_pnp_missing_dummy
} -result {0 {check: check_pnp_missing_dummy pnp_05v5_W0p68L0p68 24 devices in 5 rows at 0.000 0.000 um: FAIL ring p-tap closed, net C (port); dummy missing at right row end: device at 4.500 3.000 um is no dummy (base B, emitter E8)}}

test case-pnp-not-asked "the same array checked with dummies 0 is judged by its ring only" -body {
    set result [andbias::check::check_mag [file join $cases check_pnp_missing_dummy.mag] {dummies 0}]
    list [dict get $result passed] {*}[dict get $result lines]
} -result {1 {check: check_pnp_missing_dummy pnp_05v5_W0p68L0p68 24 devices in 5 rows at 0.000 0.000 um: ring p-tap closed, net C (port); dummies not asked}}

test case-pnp-no-ring "the good PNP array without its p-tap ring fails" -body {
    set text [andbias::check::read_text [file join $cases check_pnp_good.mag]]
    regsub {<< psubdiff >>\n(rect [^\n]*\n)+} $text {} text
    regsub {rlabel psubdiff [^\n]*\nport 4 nsew\n} $text {} text
    write_text [file join $out_dir pnp check_pnp_no_ring.mag] $text
    dict get [andbias::check::check_mag [file join $out_dir pnp check_pnp_no_ring.mag]] lines
} -result {{check: check_pnp_no_ring pnp_05v5_W0p68L0p68 25 devices in 5 rows at 0.000 0.000 um: FAIL no ring; dummies in place (16 of 25)}}

foreach {case expected message} {
    dummies-two      {dummies 2}   {dummies: expected 0 or 1, got '2'}
    dummies-negative {dummies -1}  {dummies: expected 0 or 1, got '-1'}
    unknown-key      {dummy 0}     {'dummy' is no expectation (known: dummies)}
    garbled          {dummies}     {expected a dict such as {dummies 0}, got 'dummies'}
} {
    test expected-$case "expectations [list $expected] fail the cell, naming them" -body {
        andbias::check::check_mag [file join $cases check_pnp_good.mag] $expected
    } -match glob -result "cell check_pnp_good passed 0 results * lines {{check: check_pnp_good: FAIL expectations: $message}}"
}

test drawn-pnparray "PNP arrays drawn by andbias pass, with dummies and, asked for none, without" -body {
    andbias::pnparray check_drawn_pnp_d1 [list unit W0p68L0p68 dummies 1 out_dir $out_dir]
    andbias::pnparray check_drawn_pnp_d0 [list unit W3p40L3p40 dummies 0 out_dir $out_dir]
    list {*}[dict get [andbias::check::check_mag [file join $out_dir mag check_drawn_pnp_d1.mag]] lines] \
        {*}[dict get [andbias::check::check_mag [file join $out_dir mag check_drawn_pnp_d0.mag] {dummies 0}] lines]
} -result {{check: check_drawn_pnp_d1 pnp_05v5_W0p68L0p68 25 devices in 5 rows at -8.665 -8.665 um: ring p-tap closed, net C (port); dummies in place (16 of 25)} {check: check_drawn_pnp_d0 pnp_05v5_W3p40L3p40 9 devices in 3 rows at -9.025 -9.025 um: ring p-tap closed, net C (port); dummies not asked}}

test drawn-pnparray-undummied "a PNP array drawn without dummies fails where dummies are expected" -body {
    andbias::pnparray check_drawn_pnp_d0b [list unit W0p68L0p68 dummies 0 out_dir $out_dir]
    dict get [andbias::check::check_mag [file join $out_dir mag check_drawn_pnp_d0b.mag]] lines
} -match glob -result {{check: check_drawn_pnp_d0b pnp_05v5_W0p68L0p68 9 devices in 3 rows at * um: FAIL ring p-tap closed, net C (port); dummy row missing below: *}}

test driver-expected "the driver asks dummies of a pnparray entry as its sweep entry does, and nothing else of others" -body {
    set entries {
        mirror_a mirror   {device nfet_01v8 w_um 1.0 l_um 0.5 ratio {1 2} rows 1}
        pnp_a    pnparray {device pnp_05v5 unit W0p68L0p68 dummies 0 spacing_um 1.27}
        pnp_b    pnparray {device pnp_05v5 unit W0p68L0p68 dummies 1 spacing_um 1.27}
    }
    lmap name {mirror_a pnp_a pnp_b other} { check_cells::expected $name $entries }
} -result {{} {dummies 0} {dummies 1} {}}

# The same layout under the names of two swept arrays: the one swept
# without dummies passes, the one swept with them fails.
test driver-pnparray "the driver judges a swept array without dummies by its ring only" -body {
    set dir [fake_root root_pnp {pnparray_w0p68_s1p27_d0 pnparray_w0p68_s1p27_d1} {}]
    foreach cell {pnparray_w0p68_s1p27_d0 pnparray_w0p68_s1p27_d1} {
        file copy -force [file join $cases check_pnp_missing_dummy.mag] [file join $dir build mag $cell.mag]
    }
    check_cells::main $dir
} -match regexp -output {pnparray_w0p68_s1p27_d0 [^\n]*: ring p-tap closed, net C \(port\); dummies not asked\n.*pnparray_w0p68_s1p27_d1 [^\n]*: FAIL ring p-tap closed, net C \(port\); dummy missing at right row end[^\n]*\n.*1 cells passed, 1 failed\nfailing: pnparray_w0p68_s1p27_d1\n$} -result 1
# --- wiring devices ----------------------------------------------------------------

test judge-wiring "a cell of metal resistor markers only holds no array and passes" -body {
    set mag [andbias::check::parse_mag [mag_text {metal2 {{0 0 400 60}}}]]
    set result [andbias::check::judge made_up $mag {{sky130_fd_pr__res_generic_m2 10 10 11 11 {} {} {}}
        {sky130_fd_pr__res_generic_m2 10 90 11 91 {} {} {}}} 0.005]
    list [llength $result] [dict get [lindex $result 0] passed] [dict get [lindex $result 0] line]
} -result {1 1 {check: made_up: no array, wiring only (2 res_generic_m2)}}

test judge-wiring-unknown "a wiring device beside a device outside the table still fails for that device" -body {
    set mag [andbias::check::parse_mag [mag_text {}]]
    set result [andbias::check::judge made_up $mag {{sky130_fd_pr__res_generic_m2 10 10 11 11 {} {} {}}
        {sky130_fd_pr__res_high_po 20 20 21 21 {} {} {}}} 0.005]
    lmap r $result { list [dict get $r passed] [dict get $r line] }
} -result {{0 {check: made_up: FAIL device sky130_fd_pr__res_high_po at 0.100 0.100 um has no entry in the device table}}}

test judge-wiring-array "a wiring device beside an unringed nfet: the nfet fails, the wire is passed over" -body {
    set mag [andbias::check::parse_mag [mag_text {nmos {{10 10 30 50}}}]]
    set result [andbias::check::judge made_up $mag {{sky130_fd_pr__nfet_01v8 10 10 11 11 B G {S D}}
        {sky130_fd_pr__res_generic_m2 100 100 101 101 {} {} {}}} 0.005]
    lmap r $result { list [dict get $r passed] [dict get $r line] }
} -result {{0 {check: made_up nfet_01v8 1 device at 0.050 0.050 um: FAIL no ring; one device, no array}}}

test drawn-bus "a shielded bus drawn by andbias passes: no array, its line markers wiring only" -body {
    package require andbias::biasbus
    andbias::biasbus check_drawn_bus [dict merge {lines 3 length_um 20 stitch_pitch_um 5} [list out_dir $out_dir]]
    set result [andbias::check::check_mag [file join $out_dir mag check_drawn_bus.mag]]
    list [dict get $result passed] [dict get $result lines]
} -result {1 {{check: check_drawn_bus: no array, wiring only (3 res_generic_m2)}}}

test drawn-bus-bare "a bus of bare lines drawn by andbias passes too" -body {
    package require andbias::biasbus
    andbias::biasbus check_drawn_bare [dict merge {lines 2 length_um 20 shield 0} [list out_dir $out_dir]]
    dict get [andbias::check::check_mag [file join $out_dir mag check_drawn_bare.mag]] lines
} -result {{check: check_drawn_bare: no array, wiring only (2 res_generic_m2)}}

test drawn-bus-unmarked "the drawn bus with its markers taken out holds no device and fails" -body {
    set text [andbias::check::read_text [file join $out_dir mag check_drawn_bus.mag]]
    set kept {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\w+) >>$} $line -> layer]} { set skip [expr {$layer eq "rmetal2"}] }
        if {!$skip} { lappend kept $line }
    }
    write_text [file join $out_dir unmarked check_unmarked.mag] [join $kept \n]
    dict get [andbias::check::check_mag [file join $out_dir unmarked check_unmarked.mag]] lines
} -result {{check: check_unmarked: FAIL no device extracted}}

test tile-relative-path "a tile named by a path relative to the folder Magic runs in: each member's array is found in its ring" -body {
    set members {{a mirror {device nfet_01v8 w_um 0.5 l_um 0.35}} {b mirror {device pfet_01v8 w_um 0.5 l_um 0.35}}}
    andbias::tile check_tile [list members $members out_dir $out_dir]
    set here [pwd]
    cd $out_dir
    try {
        set result [andbias::check::check_mag [file join mag check_tile.mag]]
    } finally {
        cd $here
    }
    list [dict get $result passed] [llength [dict get $result lines]] \
        [regexp -all {ring p-tap closed, net B \(port\)} [join [dict get $result lines]]] \
        [regexp -all {ring n-tap closed, net b_B \(port\)} [join [dict get $result lines]]]
} -result {1 2 1 1}

file delete -force [file dirname $out_dir]
cleanupTests
