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
    package require andbias
    set ::sweep_no_main 1
    source [file join $root primitives sweep.tcl]
} message]} {
    puts "tile.test: cannot load the package or the sweep: $message"
    exit 1
}
magic::drc off

# Every cell drawn here goes to a folder of this process, removed at the end.
set out_dir [file join /tmp andbias-tests-[pid] tile]
file delete -force $out_dir
file mkdir $out_dir

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spill {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

set n_small {device nfet_01v8 w_um 0.5 l_um 0.35 ratio {1 1} rows 1}
set p_small {device pfet_01v8 w_um 0.5 l_um 0.35 ratio {1 2} rows 1}

# The sizes of the grid that one device type's tiles should hold.
proc grid_of {device} {
    lmap size [sweep::grid_sizes] { if {[lindex $size 0] ne $device} continue; set size }
}

# The sizes that one device type's tiles hold, read from their layouts; swap
# {tile copy} reads the copy in place of that tile.
proc type_sizes {short {swap {}}} {
    global out_dir
    set sizes {}
    foreach tile [sweep::grid_tiles $short] {
        if {[llength $swap] && $tile eq [lindex $swap 0]} { set tile [lindex $swap 1] }
        lappend sizes {*}[sweep::tile_sizes [file join $out_dir mag] $tile]
    }
    return $sizes
}

# --- the size grid's tiles, read back from their layouts ---------------------

# drawn once, here, for the cases below
foreach {name kind params} [sweep::grid_entries] {
    andbias::tile $name [dict merge $params [list out_dir $out_dir]]
}

test grid-tiles-hold-the-grid "each device type's tiles hold every size of its grid once, read from their layouts" -body {
    lmap {short device} {n nfet_01v8 p pfet_01v8 lvt pfet_01v8_lvt} {
        list [llength [sweep::grid_tiles $short]] [sweep::compare_sizes [type_sizes $short] [grid_of $device]]
    }
} -result {{11 121} {11 121} {11 121}}

test grid-tiles-within-limit "no tile of the grid holds more members than a tile may" -body {
    set sizes {}
    foreach {name kind params} [sweep::grid_entries] {
        lappend sizes [llength [dict get $params members]]
    }
    list [lsort -unique $sizes] [expr {[tcl::mathfunc::max {*}$sizes] <= $andbias::tile::max_members}]
} -result {11 1}

# A copy of a tile's .mag with the use block of one member removed, or with
# it twice: the first block starts at its use line and ends before the next.
proc tile_copy {tile copy how} {
    global out_dir
    set lines [split [slurp [file join $out_dir mag $tile.mag]] \n]
    set first [lsearch -regexp $lines {^use }]
    set next [lsearch -start [expr {$first + 1}] -regexp $lines {^(use |<< )}]
    set block [lrange $lines $first [expr {$next - 1}]]
    if {$how eq "drop"} {
        set lines [lreplace $lines $first [expr {$next - 1}]]
    } else {
        set again [lreplace $block 0 0 "[lindex $block 0]_again"]
        set lines [linsert $lines $next {*}$again]
    }
    spill [file join $out_dir mag $copy.mag] [join $lines \n]
}

test grid-tile-missing-size "a tile with one member taken out fails, naming the missing size" -body {
    tile_copy grid_p_l0p37 grid_p_dropped drop
    sweep::compare_sizes [type_sizes p {grid_p_l0p37 grid_p_dropped}] [grid_of pfet_01v8]
} -returnCodes error -match regexp -result {^sweep: missing \{pfet_01v8 0\.4[0-9]* 0\.37\}$}

test grid-tile-repeated-size "a tile with one member placed twice fails, naming the repeated size" -body {
    tile_copy grid_lvt_l0p4 grid_lvt_twice twice
    sweep::compare_sizes [type_sizes lvt {grid_lvt_l0p4 grid_lvt_twice}] [grid_of pfet_01v8_lvt]
} -returnCodes error -match regexp -result {^sweep: repeated 2 times \{pfet_01v8_lvt [0-9.]+ 0\.4\}$}

test grid-tile-other-device "a type's tiles read against another device type's grid fail" -body {
    sweep::compare_sizes [type_sizes n] [grid_of pfet_01v8]
} -returnCodes error -match glob -result {sweep: missing {pfet_01v8 0.42 0.35}*not in the grid {nfet_01v8 *}}

test grid-tile-no-file "a tile with no layout fails" -body {
    sweep::tile_sizes [file join $out_dir mag] grid_none
} -returnCodes error -match glob -result {*grid_none.mag*}

test grid-tile-garbled "a garbled tile layout fails" -body {
    spill [file join $out_dir mag grid_garbled.mag] "magic\ntech sky130A\nrect 0 0 1 1\n"
    sweep::tile_sizes [file join $out_dir mag] grid_garbled
} -returnCodes error -match glob -result {*unknown line 'rect 0 0 1 1'*}

test grid-tile-no-member "a tile layout that places no member fails" -body {
    spill [file join $out_dir mag grid_empty.mag] "magic\ntech sky130A\nmagscale 1 2\n<< end >>\n"
    sweep::tile_sizes [file join $out_dir mag] grid_empty
} -returnCodes error -result {sweep: tile grid_empty places no member}

# --- ports ------------------------------------------------------------------

test ports-nfet-joined "nfet members share one body port B, the substrate; each keeps its other ports" -body {
    set result [andbias::tile tile_two_n [list members [list [list a mirror $n_small] [list b mirror $n_small]] out_dir $out_dir]]
    lsort [dict keys [dict get $result ports]]
} -result {B a_D1 a_D2 a_G a_S b_D1 b_D2 b_G b_S}

test ports-mixed "a pfet member keeps its own body port beside the nfet members' B" -body {
    set result [andbias::tile tile_mixed [list members [list [list a mirror $n_small] [list b mirror $p_small]] out_dir $out_dir]]
    set subckt [lsearch -inline [split [slurp [dict get $result spice]] \n] {.subckt tile_mixed *}]
    list [lsort [dict keys [dict get $result ports]]] $subckt
} -result {{B a_D1 a_D2 a_G a_S b_B b_D1 b_D2 b_G b_S} {.subckt tile_mixed a_D1 a_D2 a_G a_S B b_D1 b_D2 b_G b_S b_B}}

test ports-pair "a pair member's ports" -body {
    set pair {device pfet_01v8_lvt w_um 1.0 l_um 0.5 fingers 2 rows 1}
    set result [andbias::tile tile_pair [list members [list [list x diffpair $pair]] out_dir $out_dir]]
    lsort [dict keys [dict get $result ports]]
} -result {x_B x_D1 x_D2 x_G1 x_G2 x_S}

test members-placed "members land on rows of the given width, outlines apart by the rule's spacing" -body {
    set members [lmap k {a b c} { list $k mirror $n_small }]
    set result [andbias::tile tile_rows [list members $members columns 2 out_dir $out_dir]]
    set offsets [lmap m [dict get $result members] { dict get $m offset }]
    lassign [dict get [lindex [dict get $result members] 0] result bbox] x1 y1 x2 y2
    set gap [expr {[lindex $offsets 1 0] - [lindex $offsets 0 0] - ($x2 - $x1)}]
    list [format %.3f $gap] [expr {[lindex $offsets 2 0] == [lindex $offsets 0 0]}] \
        [expr {[lindex $offsets 2 1] > [lindex $offsets 0 1]}]
} -result {0.270 1 1}

# --- refusals ----------------------------------------------------------------

test refuse-empty "a tile without members is refused" -body {
    andbias::tile tile_bad [list members {} out_dir $out_dir]
} -returnCodes error -match glob -result {members: expected 1 to 16 members*}

test members-at-limit "a tile of 16 members, the most it may hold, is drawn" -body {
    set members [lmap k [lsearch -all [lrepeat 16 x] x] { list m$k mirror $n_small }]
    set result [andbias::tile tile_full [list members $members out_dir $out_dir]]
    list [llength [dict get $result members]] [file exists [dict get $result mag]]
} -result {16 1}

test refuse-past-limit "a tile of 17 members is refused before anything is drawn" -body {
    set members [lmap k [lsearch -all [lrepeat 17 x] x] { list m$k mirror $n_small }]
    set code [catch {andbias::tile tile_over [list members $members out_dir $out_dir]} message]
    list $code $message [glob -nocomplain -directory [file join $out_dir mag] tile_over*]
} -result {1 {members: expected 1 to 16 members {prefix kind parameters}, got 17} {}}

test refuse-garbled "a member list that is no list, its braces open, is refused" -body {
    andbias::tile tile_bad [list members "\{a mirror \{device nfet_01v8" out_dir $out_dir]
} -returnCodes error -result "members: expected 1 to 16 members \{prefix kind parameters\}, got '\{a mirror \{device nfet_01v8'"

test refuse-not-triple "a member that is not {prefix kind parameters} is refused" -body {
    andbias::tile tile_bad [list members [list [list a mirror]] out_dir $out_dir]
} -returnCodes error -result {members: each member must be {prefix kind parameters}, got 'a mirror'}

test refuse-prefix "a prefix that is not a name is refused" -body {
    andbias::tile tile_bad [list members [list [list 1a mirror $n_small]] out_dir $out_dir]
} -returnCodes error -result {members: prefix '1a' is not a name (a letter, then letters, digits or _)}

test refuse-prefix-twice "a prefix given twice, in any case, is refused" -body {
    andbias::tile tile_bad [list members [list [list a mirror $n_small] [list A mirror $n_small]] out_dir $out_dir]
} -returnCodes error -result {members: prefix 'A' is given twice}

test refuse-kind "a kind the tile cannot place is refused" -body {
    andbias::tile tile_bad [list members [list [list a divider {ratio {1 1}}]] out_dir $out_dir]
} -returnCodes error -result {members: kind 'divider' of member a is not one of mirror, diffpair}

test refuse-out-dir "a member's own out_dir is refused" -body {
    andbias::tile tile_bad [list members [list [list a mirror [dict merge $n_small {out_dir x}]]] out_dir $out_dir]
} -returnCodes error -result {members: member a gives out_dir, which is the tile's parameter}

test refuse-columns "columns just past the maximum, negative or not a number are refused" -body {
    lmap columns {101 -1 two} {
        catch {andbias::tile tile_bad [list members [list [list a mirror $n_small]] columns $columns out_dir $out_dir]} message
        set message
    }
} -result [lmap columns {101 -1 two} {
    string cat "columns: expected an integer 0 (about as many rows as columns) to 100, got '$columns'"
}]

test refuse-member-size "a member its primitive refuses stops the tile, names the member, and leaves nothing drawn" -body {
    set members [list [list a mirror $n_small] [list b mirror [dict merge $n_small {l_um 0.3}]]]
    set code [catch {andbias::tile tile_refused [list members $members out_dir $out_dir]} message]
    list $code $message [glob -nocomplain -directory [file join $out_dir mag] tile_refused*]
} -match glob -result {1 {members: member b (mirror): l_um: expected 0.35 um or more*} {}}

file delete -force [file join /tmp andbias-tests-[pid]]
cleanupTests
exit
