# iref::plot: line plots in SVG from tab-separated data.

package provide iref::plot 0.1

namespace eval iref::plot {
    variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #17becf}
    variable defaults {title "" xlabel "" ylabel "" width 640 height 400 hlines {} legend 1}
    variable usage "tclsh iref/plot.tcl DATA.tsv OUT.svg -x COLUMN -y COLUMN ?-group COLUMN?\
        ?-label COLUMN? ?-title TEXT? ?-xlabel TEXT? ?-ylabel TEXT? ?-hline VALUE:LABEL? ..."
}

# A finite number, as Tcl reads it. Tcl takes Inf and NaN for doubles, which
# no axis can hold.
proc iref::plot::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}]
}

proc iref::plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Coordinates with at most 2 decimals, trailing zeros dropped.
proc iref::plot::num {value} {
    set text [format %.2f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc iref::plot::read_tsv {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f

    # lines, trailing newlines dropped
    set text [string trimright [string map {\r\n \n} $text] \n]
    if {$text eq ""} {
        error "$path line 1: empty file, no header"
    }
    set lines [split $text \n]

    # header
    set names [split [lindex $lines 0] \t]
    set seen {}
    foreach name $names {
        if {$name eq ""} {
            error "$path line 1: a column has no name"
        }
        if {[dict exists $seen $name]} {
            error "$path line 1: column \"$name\" appears twice"
        }
        dict set seen $name 1
    }

    # rows
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line \t]
        if {[llength $fields] != [llength $names]} {
            error "$path line $line_number: expected [llength $names] fields as in the header, got [llength $fields]"
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

# The lowest and highest of VALUES, widened by MARGIN of the span on each
# side. A single value gets a span of its own, so the scale never divides by 0.
proc iref::plot::range {values margin} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        set half [expr {abs($low) * 0.1}]
        if {$half == 0} {
            set half 1.0
        }
        return [list [expr {$low - $half}] [expr {$high + $half}]]
    }
    set pad [expr {($high - $low) * $margin}]
    return [list [expr {$low - $pad}] [expr {$high + $pad}]]
}

# Ticks between LOW and HIGH as {value label} pairs. The step is the span
# over 5, rounded up to 1, 2 or 5 times a power of ten.
proc iref::plot::ticks {low high} {
    # step
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    set fraction [expr {$raw / $power}]
    foreach nice {1 2 5 10} {
        if {$fraction <= $nice * (1 + 1e-9)} {
            break
        }
    }
    set step [expr {$nice * $power}]

    # multiples of the step inside the range
    set first [expr {entier(ceil($low / $step - 1e-9))}]
    set last [expr {entier(floor($high / $step + 1e-9))}]
    set largest [expr {max(abs($first * $step), abs($last * $step), $step)}]

    # label format
    set step_exponent [expr {entier(floor(log10($step) + 1e-9))}]
    if {$step >= 0.01 && $largest < 1e6} {
        set pattern %.[expr {max(0, -$step_exponent)}]f
    } else {
        # Steps below 0.01 or labels of a million and more would need
        # many digits, so they are written as 1.5e-6.
        set largest_exponent [expr {entier(floor(log10($largest) + 1e-9))}]
        set pattern %.[expr {max(0, $largest_exponent - $step_exponent)}]e
    }

    set result {}
    for {set i $first} {$i <= $last} {incr i} {
        set value [expr {$i * $step}]
        set label [format $pattern $value]
        if {[string match *e* $label]} {
            regsub {\.?0*e} $label e label
            regsub {e([-+])0*(\d)} $label {e\1\2} label
            regsub {e\+} $label e label
            if {$i == 0} {
                set label 0
            }
        }
        if {[regexp {^-0(\.0*)?$} $label]} {
            set label [string range $label 1 end]
        }
        lappend result [list $value $label]
    }
    return $result
}

proc iref::plot::svg {series {options {}}} {
    variable defaults
    variable colours

    # options
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "unknown plot option \"$key\", expected one of [join [dict keys $defaults] {, }]"
        }
    }
    set options [dict merge $defaults $options]
    foreach {key low high} {width 200 4000 height 150 4000} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "$key must be a whole number of pixels from $low to $high, got \"$value\""
        }
    }
    if {![string is boolean -strict [dict get $options legend]]} {
        error "legend must be 0 or 1, got \"[dict get $options legend]\""
    }
    dict with options {}

    # series
    if {[llength $series] == 0} {
        error "no series to plot"
    }
    set xs_all {}
    set ys_all {}
    set index 0
    foreach one $series {
        incr index
        if {[llength $one] != 3} {
            error "series $index must be {label xs ys}, got [llength $one] elements"
        }
        lassign $one label xs ys
        set name "series $index \"$label\""
        if {[llength $xs] != [llength $ys]} {
            error "$name has [llength $xs] x values and [llength $ys] y values"
        }
        if {[llength $xs] < 2} {
            error "$name has [llength $xs] point(s), a line needs at least 2"
        }
        foreach value [concat $xs $ys] {
            if {![is_number $value]} {
                error "$name has the value \"$value\", which is not a number"
            }
        }
        lappend xs_all {*}$xs
        lappend ys_all {*}$ys
    }

    # reference lines
    foreach hline $hlines {
        if {[llength $hline] != 2 || ![is_number [lindex $hline 0]]} {
            error "hline \"$hline\" must be {y label} with a number for y"
        }
        lappend ys_all [lindex $hline 0]
    }

    # ranges and ticks
    lassign [range $xs_all 0] x_low x_high
    lassign [range $ys_all 0.05] y_low y_high
    set x_ticks [ticks $x_low $x_high]
    set y_ticks [ticks $y_low $y_high]

    # margins from the text around the box
    set y_chars 1
    foreach tick $y_ticks {
        set y_chars [expr {max($y_chars, [string length [lindex $tick 1]])}]
    }
    set left [expr {($ylabel ne "" ? 24 : 6) + 7 * $y_chars + 10}]
    set right [expr {max(16, 4 * [string length [lindex $x_ticks end 1]])}]
    set top [expr {$title ne "" ? 36 : 14}]
    set bottom [expr {$xlabel ne "" ? 48 : 30}]
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    if {$plot_w < 60 || $plot_h < 60} {
        error "a plot of $width by $height pixels leaves no room inside the axes for these labels"
    }
    set box_right [expr {$left + $plot_w}]
    set box_bottom [expr {$top + $plot_h}]
    set x_scale [expr {$plot_w / ($x_high - $x_low)}]
    set y_scale [expr {$plot_h / ($y_high - $y_low)}]

    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"

    # title
    if {$title ne ""} {
        lappend out "<text x=\"[num [expr {$left + $plot_w / 2.0}]]\" y=\"22\"\
            text-anchor=\"middle\" font-size=\"15\">[escape $title]</text>"
    }

    # x grid and ticks
    foreach tick $x_ticks {
        lassign $tick value label
        set x [num [expr {$left + ($value - $x_low) * $x_scale}]]
        lappend out "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$box_bottom\" stroke=\"#e4e4e4\"/>" \
            "<line x1=\"$x\" y1=\"$box_bottom\" x2=\"$x\" y2=\"[expr {$box_bottom + 5}]\" stroke=\"black\"/>" \
            "<text x=\"$x\" y=\"[expr {$box_bottom + 18}]\" text-anchor=\"middle\">[escape $label]</text>"
    }

    # y grid and ticks
    foreach tick $y_ticks {
        lassign $tick value label
        set y [num [expr {$box_bottom - ($value - $y_low) * $y_scale}]]
        lappend out "<line x1=\"$left\" y1=\"$y\" x2=\"$box_right\" y2=\"$y\" stroke=\"#e4e4e4\"/>" \
            "<line x1=\"[expr {$left - 5}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\" stroke=\"black\"/>" \
            "<text x=\"[expr {$left - 8}]\" y=\"[num [expr {$y + 4}]]\" text-anchor=\"end\">[escape $label]</text>"
    }

    # axis box
    lappend out "<rect x=\"$left\" y=\"$top\" width=\"$plot_w\" height=\"$plot_h\" fill=\"none\" stroke=\"black\"/>"

    # reference lines
    foreach hline $hlines {
        lassign $hline value label
        set y [expr {$box_bottom - ($value - $y_low) * $y_scale}]
        lappend out "<line x1=\"$left\" y1=\"[num $y]\" x2=\"$box_right\" y2=\"[num $y]\"\
            stroke=\"#444444\" stroke-dasharray=\"6 4\"/>"
        if {$label ne ""} {
            # at the left end, clear of the legend
            lappend out "<text x=\"[expr {$left + 4}]\" y=\"[num [expr {$y - 4}]]\"\
                fill=\"#444444\">[escape $label]</text>"
        }
    }

    # series: one colour and one legend entry for each label
    set count [llength $series]
    set stroke_width [expr {$count > 8 ? 0.75 : 1.5}]
    set labels {}
    foreach one $series {
        if {[lindex $one 0] ni $labels} { lappend labels [lindex $one 0] }
    }
    foreach one $series {
        lassign $one label xs ys
        set points {}
        foreach x $xs y $ys {
            lappend points "[num [expr {$left + ($x - $x_low) * $x_scale}]],[num [expr {$box_bottom - ($y - $y_low) * $y_scale}]]"
        }
        set index [lsearch -exact $labels $label]
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        lappend out "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"$stroke_width\"\
            stroke-linejoin=\"round\" points=\"[join $points { }]\"/>"
    }

    # legend, top right inside the box
    set distinct [llength $labels]
    if {$legend} {
        set shown [lrange $labels 0 7]
        set rows [llength $shown]
        if {$distinct > 8} {
            set more "and [expr {$distinct - 8}] more"
            incr rows
        }
        set chars 1
        foreach label $shown {
            set chars [expr {max($chars, [string length $label])}]
        }
        if {$distinct > 8} {
            set chars [expr {max($chars, [string length $more])}]
        }
        set legend_w [expr {7 * $chars + 44}]
        set legend_h [expr {16 * $rows + 8}]
        set legend_x [expr {$box_right - $legend_w - 8}]
        set legend_y [expr {$top + 8}]
        lappend out "<rect x=\"$legend_x\" y=\"$legend_y\" width=\"$legend_w\" height=\"$legend_h\"\
            fill=\"white\" fill-opacity=\"0.85\" stroke=\"#999999\"/>"
        set index 0
        foreach label $shown {
            set y [expr {$legend_y + 16 * $index + 16}]
            set colour [lindex $colours $index]
            lappend out "<line x1=\"[expr {$legend_x + 8}]\" y1=\"[expr {$y - 4}]\" x2=\"[expr {$legend_x + 30}]\"\
                y2=\"[expr {$y - 4}]\" stroke=\"$colour\" stroke-width=\"2\"/>" \
                "<text x=\"[expr {$legend_x + 36}]\" y=\"$y\">[escape $label]</text>"
            incr index
        }
        if {$distinct > 8} {
            set y [expr {$legend_y + 16 * $index + 16}]
            lappend out "<text x=\"[expr {$legend_x + 36}]\" y=\"$y\">[escape $more]</text>"
        }
    }

    # axis labels
    if {$xlabel ne ""} {
        lappend out "<text x=\"[num [expr {$left + $plot_w / 2.0}]]\" y=\"[expr {$height - 10}]\"\
            text-anchor=\"middle\">[escape $xlabel]</text>"
    }
    if {$ylabel ne ""} {
        set y [num [expr {$top + $plot_h / 2.0}]]
        lappend out "<text x=\"16\" y=\"$y\" text-anchor=\"middle\"\
            transform=\"rotate(-90 16 $y)\">[escape $ylabel]</text>"
    }

    lappend out </svg>
    return "[join $out \n]\n"
}

proc iref::plot::main {argv} {
    variable usage

    # arguments
    set known {-x -y -group -label -title -xlabel -ylabel -hline}
    set positional {}
    set given {}
    set hlines {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {[string index $word 0] ne "-" || $word eq "-"} {
            lappend positional $word
            continue
        }
        if {$word ni $known} {
            error "unknown option $word, expected one of [join $known {, }]"
        }
        if {$i + 1 >= [llength $argv]} {
            error "option $word needs a value"
        }
        set value [lindex $argv [incr i]]
        if {$word eq "-hline"} {
            set colon [string first : $value]
            if {$colon < 0} {
                set colon [string length $value]
            }
            set y [string range $value 0 [expr {$colon - 1}]]
            if {![is_number $y]} {
                error "-hline $value must be VALUE:LABEL with a number for VALUE"
            }
            lappend hlines [list $y [string range $value [expr {$colon + 1}] end]]
        } else {
            dict set given $word $value
        }
    }
    if {[llength $positional] != 2} {
        error "expected DATA.tsv and OUT.svg, got [llength $positional] file names, usage: $usage"
    }
    foreach option {-x -y} {
        if {![dict exists $given $option]} {
            error "option $option is required, usage: $usage"
        }
    }
    lassign $positional data out

    # columns
    lassign [read_tsv $data] names rows
    set columns {}
    foreach option {-x -y -group -label} {
        if {![dict exists $given $option]} {
            continue
        }
        set name [dict get $given $option]
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "column \"$name\" of $option is not in $data, which has [join $names {, }]"
        }
        dict set columns $option $column
    }

    # series by group, in order of first appearance
    set x_name [dict get $given -x]
    set y_name [dict get $given -y]
    set points {}
    set names_of {}
    set line_number 1
    foreach row $rows {
        incr line_number
        set x [lindex $row [dict get $columns -x]]
        set y [lindex $row [dict get $columns -y]]
        foreach {name value} [list $x_name $x $y_name $y] {
            if {![is_number $value]} {
                error "$data line $line_number: \"$value\" in column $name is not a number"
            }
        }
        set group $y_name
        if {[dict exists $columns -group]} {
            set group [lindex $row [dict get $columns -group]]
        }
        if {![dict exists $names_of $group]} {
            dict set names_of $group $group
            if {[dict exists $columns -label]} {
                dict set names_of $group [lindex $row [dict get $columns -label]]
            }
        }
        dict lappend points $group $x $y
    }
    if {[dict size $points] == 0} {
        error "$data has no rows to plot"
    }
    set series {}
    dict for {group pairs} $points {
        set xs {}
        set ys {}
        foreach {x y} $pairs {
            lappend xs $x
            lappend ys $y
        }
        lappend series [list [dict get $names_of $group] $xs $ys]
    }

    # plot
    set options [dict create xlabel $x_name ylabel $y_name hlines $hlines]
    foreach {option key} {-title title -xlabel xlabel -ylabel ylabel} {
        if {[dict exists $given $option]} {
            dict set options $key [dict get $given $option]
        }
    }
    set text [svg $series $options]
    set f [open $out w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f $text
    close $f
    puts "wrote $out"
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {iref::plot::main $::argv} message]} {
        puts stderr "plot: $message"
        exit 1
    }
}
