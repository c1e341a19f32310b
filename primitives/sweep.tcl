# The release 1 parameter sweep, run in Magic by `make generate`.

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root andbias]
    package require andbias::spice

    # name  proc  parameters. Mirrors cover the three device types, L 0.35 to
    # 4 um, unit widths 0.42 to 4 um, the ratios of the plan (both orders of
    # 1:8), the 13-device set shaped like the reference's main PMOS array, and
    # one to four rows.
    variable entries {
        mirror_n_1_1       mirror {device nfet_01v8     w_um 1.0  l_um 0.35 ratio {1 1} rows 1}
        mirror_n_1_2       mirror {device nfet_01v8     w_um 2.0  l_um 1.0  ratio {1 2} rows 1}
        mirror_n_1_8       mirror {device nfet_01v8     w_um 1.0  l_um 0.5  ratio {1 8} rows 3}
        mirror_n_8_1       mirror {device nfet_01v8     w_um 1.0  l_um 0.5  ratio {8 1} rows 3}
        mirror_n_1_1_1_1   mirror {device nfet_01v8     w_um 4.0  l_um 4.0  ratio {1 1 1 1} rows 2}
        mirror_p_1_4       mirror {device pfet_01v8     w_um 2.0  l_um 2.0  ratio {1 4} rows 1}
        mirror_p_1_8       mirror {device pfet_01v8     w_um 0.42 l_um 0.35 ratio {1 8} rows 2}
        mirror_p_1_1_1_1   mirror {device pfet_01v8     w_um 1.0  l_um 1.0  ratio {1 1 1 1} rows 4}
        mirror_p_main13    mirror {device pfet_01v8     w_um 2.0  l_um 1.0  ratio {4 4 2 2 2 4 4 4 4 4 4 4 4} rows 4}
        mirror_lvt_1_1     mirror {device pfet_01v8_lvt w_um 1.0  l_um 0.35 ratio {1 1} rows 2}
        mirror_lvt_1_2     mirror {device pfet_01v8_lvt w_um 4.0  l_um 4.0  ratio {1 2} rows 1}
        mirror_lvt_1_8     mirror {device pfet_01v8_lvt w_um 0.5  l_um 1.0  ratio {1 8} rows 3}
        mirror_n_w0p425_l0p355_1_3     mirror {device nfet_01v8 w_um 0.425 l_um 0.355 ratio {1 3} rows 1}
        mirror_lvt_w0p875_l0p665_3_1_2 mirror {device pfet_01v8_lvt w_um 0.875 l_um 0.665 ratio {3 1 2} rows 2}
        mirror_n_w3p82_l3p425_7dev     mirror {device nfet_01v8 w_um 3.82 l_um 3.425 ratio {8 2 6 4 6 4 3} rows 2}
        mirror_n_w1_l0p505_1_2         mirror {device nfet_01v8 w_um 1.0 l_um 0.505 ratio {1 2} rows 1}
        mirror_n_w1p005_l0p5_1_2       mirror {device nfet_01v8 w_um 1.005 l_um 0.5 ratio {1 2} rows 1}
        ring_p             ring   {type p inner_w_um 4.0  inner_h_um 4.0  device {device nfet_01v8 w_um 1.0 l_um 0.5}}
        ring_n             ring   {type n inner_w_um 4.0  inner_h_um 4.0  device {device pfet_01v8 w_um 1.0 l_um 0.5}}
        ring_n_lvt         ring   {type n inner_w_um 6.0  inner_h_um 5.0  device {device pfet_01v8_lvt w_um 2.0 l_um 1.0}}
        ring_p_large       ring   {type p inner_w_um 40.0 inner_h_um 26.0 device {device nfet_01v8 w_um 4.0 l_um 2.0}}
        cascode_array      mosarray {device pfet_01v8_lvt w_um 1.0 l_um 1.0
            devices {{name M1C d OUT1 g PC s X1} {name M2C d OUT2 g PC s X2}
                     {name M3C d OUT3 g PC s X3} {name M4C d OUT4 g PC s X4}
                     {name MPC d PC g PC s VDD}}
            grid {{0 0 1 1 4 4 2 2 3 3} {3 3 2 2 4 4 1 1 0 0}}
            dummy_net VDD body_net B ports {OUT1 OUT2 OUT3 OUT4 X1 X2 X3 X4 PC VDD B}}
        ota_load_mdrv      mosarray {device nfet_01v8 w_um 2.0 l_um 1.0
            devices {{name MLOAD1 d X1 g X1 s VSS} {name MLOAD2 d X2 g X1 s VSS}
                     {name MDRV d PB g OTAOUT s VSS}}
            grid {{0 1 2 2 1 0}}
            dummy_net VSS body_net B ports {X1 X2 PB OTAOUT VSS B}}
    }
    # Differential pairs: the three device types, L 0.35 to 4 um, 1 to 16
    # fingers of each device on 1 to 4 rows, odd counts in a row that leave
    # the centroids apart, sizes off round values, and the OTA's input pair.
    lappend entries {*}{
        diffpair_n_f1_r1               diffpair {device nfet_01v8     w_um 1.0   l_um 0.35  fingers 1  rows 1}
        diffpair_n_f2_r1               diffpair {device nfet_01v8     w_um 2.0   l_um 1.0   fingers 2  rows 1}
        diffpair_n_w0p42_l0p35_f4_r2   diffpair {device nfet_01v8     w_um 0.42  l_um 0.35  fingers 4  rows 2}
        diffpair_n_f16_r4              diffpair {device nfet_01v8     w_um 1.0   l_um 0.5   fingers 16 rows 4}
        diffpair_n_w3p82_l3p425_f4_r2  diffpair {device nfet_01v8     w_um 3.82  l_um 3.425 fingers 4  rows 2}
        diffpair_n_w0p425_l0p355_f3_r1 diffpair {device nfet_01v8     w_um 0.425 l_um 0.355 fingers 3  rows 1}
        diffpair_p_f2_r2               diffpair {device pfet_01v8     w_um 2.0   l_um 2.0   fingers 2  rows 2}
        diffpair_p_w0p42_l0p35_f8_r1   diffpair {device pfet_01v8     w_um 0.42  l_um 0.35  fingers 8  rows 1}
        diffpair_p_f3_r3               diffpair {device pfet_01v8     w_um 4.0   l_um 4.0   fingers 3  rows 3}
        diffpair_p_w0p875_l0p665_f9_r3 diffpair {device pfet_01v8     w_um 0.875 l_um 0.665 fingers 9  rows 3}
        diffpair_lvt_f6_r2             diffpair {device pfet_01v8_lvt w_um 1.0   l_um 0.35  fingers 6  rows 2}
        diffpair_lvt_f12_r4            diffpair {device pfet_01v8_lvt w_um 0.5   l_um 1.0   fingers 12 rows 4}
        diffpair_lvt_f16_r1            diffpair {device pfet_01v8_lvt w_um 2.0   l_um 4.0   fingers 16 rows 1}
        diffpair_lvt_ota_input         diffpair {device pfet_01v8_lvt w_um 10.0  l_um 0.5   fingers 10 rows 2}
    }
    # Wide fingers at an even count per row on 2 and 4 rows, each device
    # type, where each row of ABBA groups is its own reverse; the widest
    # finger that keeps LU.3 on one row.
    lappend entries {*}{
        diffpair_n_w6p335_l1p65_f8_r2   diffpair {device nfet_01v8     w_um 6.335 l_um 1.65  fingers 8  rows 2}
        diffpair_n_w6p335_l1p65_f8_r4   diffpair {device nfet_01v8     w_um 6.335 l_um 1.65  fingers 8  rows 4}
        diffpair_p_w6p335_l1p65_f8_r2   diffpair {device pfet_01v8     w_um 6.335 l_um 1.65  fingers 8  rows 2}
        diffpair_p_w6p335_l1p65_f8_r4   diffpair {device pfet_01v8     w_um 6.335 l_um 1.65  fingers 8  rows 4}
        diffpair_lvt_w6p335_l1p65_f8_r2 diffpair {device pfet_01v8_lvt w_um 6.335 l_um 1.65  fingers 8  rows 2}
        diffpair_lvt_w6p335_l1p65_f8_r4 diffpair {device pfet_01v8_lvt w_um 6.335 l_um 1.65  fingers 8  rows 4}
        diffpair_lvt_w26p6_l1p65_f2_r1  diffpair {device pfet_01v8_lvt w_um 26.6  l_um 1.65  fingers 2  rows 1}
    }
    # Dividers: widths 0.35 to 5.73 um, lengths from the shortest the kit's
    # resistor allows to 60 um, two to four segments in series or separate,
    # one of ten and two of 47 units, one to four rows. The separate sets of
    # 8, 20 and 19 units are shaped like R1, R2a and R2b of the reference.
    lappend entries {*}{
        divider_w0p35_l0p51_1_1        divider {device res_xhigh_po w_um 0.35 l_um 0.51 ratio {1 1}     rows 1}
        divider_w0p35_l2_1_2           divider {device res_xhigh_po w_um 0.35 l_um 2.0  ratio {1 2}     rows 1}
        divider_w0p69_l4_1_3           divider {device res_xhigh_po w_um 0.69 l_um 4.0  ratio {1 3}     rows 2}
        divider_w0p35_l1_1_1_1_1       divider {device res_xhigh_po w_um 0.35 l_um 1.0  ratio {1 1 1 1} rows 2}
        divider_w0p35_l2_1_1_1_1_r4    divider {device res_xhigh_po w_um 0.35 l_um 2.0  ratio {1 1 1 1} rows 4}
        divider_w0p69_l0p51_1_1_1_1_r4 divider {device res_xhigh_po w_um 0.69 l_um 0.51 ratio {1 1 1 1} rows 4}
        divider_w0p35_l0p51_2_3_5      divider {device res_xhigh_po w_um 0.35 l_um 0.51 ratio {2 3 5}   rows 3}
        divider_w0p69_l2_2_3_5         divider {device res_xhigh_po w_um 0.69 l_um 2.0  ratio {2 3 5}   rows 2}
        divider_w1p41_l20_2_3_5        divider {device res_xhigh_po w_um 1.41 l_um 20.0 ratio {2 3 5}   rows 3}
        divider_w1p41_l10_3_7          divider {device res_xhigh_po w_um 1.41 l_um 10.0 ratio {3 7}     rows 2}
        divider_w1p41_l40_1_1_separate divider {device res_xhigh_po w_um 1.41 l_um 40.0 ratio {1 1}     rows 2 separate 1}
        divider_w0p35_l1_r1_r2a_r2b    divider {device res_xhigh_po w_um 0.35 l_um 1.0  ratio {8 20 19} rows 4 separate 1}
        divider_w0p69_l2_r1_r2a_r2b    divider {device res_xhigh_po w_um 0.69 l_um 2.0  ratio {8 20 19} rows 3 separate 1}
        divider_w0p35_l10_r1_r2a_r2b   divider {device res_xhigh_po w_um 0.35 l_um 10.0 ratio {8 20 19} rows 4 separate 1}
        divider_w2p85_l30_1_2          divider {device res_xhigh_po w_um 2.85 l_um 30.0 ratio {1 2}     rows 1}
        divider_w5p73_l60_1_1_separate divider {device res_xhigh_po w_um 5.73 l_um 60.0 ratio {1 1}     rows 2 separate 1}
    }
    # Units of low resistance, about 0.7 kOhm, where the wiring between the
    # rows counts, and the lowest-resistance unit the library draws on the
    # most rows.
    lappend entries {*}{
        divider_w5p73_l1p96_2_4_11_11_14_r8_separate divider {device res_xhigh_po w_um 5.73 l_um 1.96 ratio {2 4 11 11 14} rows 8 separate 1}
        divider_w1p41_l0p525_2_4_10_r5 divider {device res_xhigh_po w_um 1.41 l_um 0.525 ratio {2 4 10} rows 5}
        divider_w5p73_l0p51_2_4_10_r8  divider {device res_xhigh_po w_um 5.73 l_um 0.51  ratio {2 4 10} rows 8}
        divider_w5p73_l0p51_1_1_2_r4_separate divider {device res_xhigh_po w_um 5.73 l_um 0.51 ratio {1 1 2} rows 4 separate 1}
    }
    # Segments of an odd count, which the pattern cannot centre: low-resistance
    # units, separate and in series, and a one-unit segment beside a long one
    # on the most rows.
    lappend entries {*}{
        divider_w5p73_l0p62_1_1_6_r2_separate divider {device res_xhigh_po w_um 5.73 l_um 0.62 ratio {1 1 6} rows 2 separate 1}
        divider_w5p73_l1p03_3_5_6_separate divider {device res_xhigh_po w_um 5.73 l_um 1.03 ratio {3 5 6} rows 1 separate 1}
        divider_w5p73_l1p83_5_2_1_2_1_separate divider {device res_xhigh_po w_um 5.73 l_um 1.83 ratio {5 2 1 2 1} rows 1 separate 1}
        divider_w5p73_l0p51_1_3        divider {device res_xhigh_po w_um 5.73 l_um 0.51 ratio {1 3} rows 1}
        divider_w2p85_l0p51_1_14_r8    divider {device res_xhigh_po w_um 2.85 l_um 0.51 ratio {1 14} rows 8}
    }
    # Size grid: every L and W of these ranges in 5 nm steps, for each
    # device type, as a 1:1 mirror on one row. The mirrors of one device type
    # and L are one tile, a cell that sign-off judges at one tool start per
    # check; andbias::tile says why a tile holds no more.
    variable grid_l_um {0.35 0.40}
    variable grid_w_um {0.42 0.47}
    variable grid_step_um 0.005
    variable grid_devices {n nfet_01v8 p pfet_01v8 lvt pfet_01v8_lvt}

    # Kinds of entry and the keys each must give.
    variable required {
        mirror   {device w_um l_um ratio rows}
        ring     {type inner_w_um inner_h_um}
        mosarray {device w_um l_um devices grid dummy_net body_net ports}
        diffpair {device w_um l_um fingers rows}
        divider  {device w_um l_um ratio rows}
        tile     {members}
    }

    # Bias buses: 2 to 8 lines, 10 to 1000 um long, line widths 0.3 and 1 um
    # with stitch pitches 5 and 20 um, the smallest sizes the rules allow,
    # and sizes off round values.
    dict set required biasbus {lines length_um line_width_um stitch_pitch_um}
    lappend entries {*}{
        biasbus_n2_len10_min        biasbus {lines 2 length_um 10   line_width_um 0.14  spacing_um 0.14
            shield_width_um 0.28 stitch_pitch_um 0.74}
        biasbus_n2_len100_w0p3_p5   biasbus {lines 2 length_um 100  line_width_um 0.3 stitch_pitch_um 5}
        biasbus_n2_len500_w1_p20    biasbus {lines 2 length_um 500  line_width_um 1.0 stitch_pitch_um 20}
        biasbus_n3_len50_w0p3_p5    biasbus {lines 3 length_um 50   line_width_um 0.3 stitch_pitch_um 5}
        biasbus_n4_len200_w1_p20    biasbus {lines 4 length_um 200  line_width_um 1.0 stitch_pitch_um 20}
        biasbus_n5_len100_w0p3_p20  biasbus {lines 5 length_um 100  line_width_um 0.3 stitch_pitch_um 20}
        biasbus_n6_len300_w1_p5     biasbus {lines 6 length_um 300  line_width_um 1.0 stitch_pitch_um 5}
        biasbus_n7_len80_w1_p5      biasbus {lines 7 length_um 80   line_width_um 1.0 stitch_pitch_um 5}
        biasbus_n8_len40_w0p3_p5    biasbus {lines 8 length_um 40   line_width_um 0.3 stitch_pitch_um 5}
        biasbus_n8_len1000_w0p3_p20 biasbus {lines 8 length_um 1000 line_width_um 0.3 stitch_pitch_um 20}
        biasbus_n8_len250_w1p005_p3p335 biasbus {lines 8 length_um 250 line_width_um 1.005 spacing_um 0.455
            shield_width_um 0.545 stitch_pitch_um 3.335}
    }
}

namespace eval sweep {
    # PNP arrays: both kit units, with and without the ring of dummies, well
    # spacings from nwell.2a to 10 um, and spacings of an odd number of grid
    # steps, whose stripes between the wells have their middle off the grid.
    lappend entries {*}{
        pnparray_w0p68_s1p27_d1    pnparray {device pnp_05v5 unit W0p68L0p68 dummies 1 spacing_um 1.27}
        pnparray_w0p68_s1p27_d0    pnparray {device pnp_05v5 unit W0p68L0p68 dummies 0 spacing_um 1.27}
        pnparray_w0p68_s2_d1       pnparray {device pnp_05v5 unit W0p68L0p68 dummies 1 spacing_um 2.0}
        pnparray_w0p68_s2p005_d0   pnparray {device pnp_05v5 unit W0p68L0p68 dummies 0 spacing_um 2.005}
        pnparray_w0p68_s5_d1       pnparray {device pnp_05v5 unit W0p68L0p68 dummies 1 spacing_um 5.0}
        pnparray_w0p68_s10_d0      pnparray {device pnp_05v5 unit W0p68L0p68 dummies 0 spacing_um 10.0}
        pnparray_w3p4_s1p27_d1     pnparray {device pnp_05v5 unit W3p40L3p40 dummies 1 spacing_um 1.27}
        pnparray_w3p4_s1p27_d0     pnparray {device pnp_05v5 unit W3p40L3p40 dummies 0 spacing_um 1.27}
        pnparray_w3p4_s2p005_d1    pnparray {device pnp_05v5 unit W3p40L3p40 dummies 1 spacing_um 2.005}
        pnparray_w3p4_s5_d0        pnparray {device pnp_05v5 unit W3p40L3p40 dummies 0 spacing_um 5.0}
        pnparray_w3p4_s10_d1       pnparray {device pnp_05v5 unit W3p40L3p40 dummies 1 spacing_um 10.0}
    }
    dict set required pnparray {device unit dummies spacing_um}
}

# A size as it appears in a cell name: 0.425 becomes 0p425.
proc sweep::size_name {x_um} {
    return [string map {. p} [andbias::spice::number $x_um]]
}

# The sizes of the size grid: {device w_um l_um} for each device type, L
# and W, in that order.
proc sweep::grid_sizes {} {
    variable grid_l_um
    variable grid_w_um
    variable grid_step_um
    variable grid_devices
    set entries {}
    lassign $grid_l_um l_first l_last
    lassign $grid_w_um w_first w_last
    set l_steps [expr {round(($l_last - $l_first) / $grid_step_um)}]
    set w_steps [expr {round(($w_last - $w_first) / $grid_step_um)}]
    foreach {short device} $grid_devices {
        for {set i 0} {$i <= $l_steps} {incr i} {
            set l [andbias::spice::number [expr {$l_first + $i * $grid_step_um}]]
            for {set j 0} {$j <= $w_steps} {incr j} {
                set w [andbias::spice::number [expr {$w_first + $j * $grid_step_um}]]
                lappend entries [list $device $w $l]
            }
        }
    }
    return $entries
}

# The entries of the size grid: a tile of 1:1 mirrors for each device type
# and L, grid_n_l0p35, its widths on one row. A member's cell is the tile's
# name and its prefix, grid_n_l0p35_w0p42.
proc sweep::grid_entries {} {
    variable grid_devices
    set entries {}
    foreach {short device} $grid_devices {
        set tiles {}
        foreach size [grid_sizes] {
            lassign $size size_device w l
            if {$size_device ne $device} continue
            dict lappend tiles grid_${short}_l[size_name $l] [list w[size_name $w] mirror \
                [dict create device $device w_um $w l_um $l ratio {1 1} rows 1]]
        }
        dict for {tile members} $tiles {
            lappend entries $tile tile [dict create members $members columns [llength $members]]
        }
    }
    return $entries
}

# The names of the size grid's tiles of one device type, by its short name
# (n, p or lvt).
proc sweep::grid_tiles {short} {
    lmap {name kind params} [grid_entries] {
        if {![string match grid_${short}_l* $name]} continue
        set name
    }
}

namespace eval sweep {
    # What a gate layer of a .mag holds, and the unit of its coordinates
    # before magscale: sky130A's .mag files count in 0.01 um.
    variable gate_layers {nmos nfet_01v8 pmos pfet_01v8 pmoslvt pfet_01v8_lvt}
    variable mag_unit_um 0.01
}

# The sizes a tile holds, read from its layout as drawn: one {device w_um
# l_um} for each member placed in build/mag/TILE.mag, from the gates of the
# member's own .mag. A member whose gates are of more than one size, or that
# has none, is an error, and so is a tile that places no member.
proc sweep::tile_sizes {mag_dir tile} {
    variable gate_layers
    variable mag_unit_um
    package require andbias::check
    set text [andbias::check::read_text [file join $mag_dir $tile.mag]]
    andbias::check::parse_mag $text
    set sizes {}
    foreach line [split $text \n] {
        if {![regexp {^use (\S+) +\S+} $line -> cell]} continue
        set mag [andbias::check::parse_mag [andbias::check::read_text [file join $mag_dir $cell.mag]]]
        lassign [dict get $mag magscale] num den
        set unit [expr {$mag_unit_um * $num / $den}]
        set found {}
        dict for {layer device} $gate_layers {
            if {![dict exists $mag layers $layer]} continue
            foreach rect [dict get $mag layers $layer] {
                lassign $rect x1 y1 x2 y2
                # fingers stand upright: the gate's length runs along x
                set size [list $device [andbias::spice::number [expr {($y2 - $y1) * $unit}]] \
                    [andbias::spice::number [expr {($x2 - $x1) * $unit}]]]
                if {$size ni $found} { lappend found $size }
            }
        }
        if {[llength $found] != 1} {
            error "sweep: member $cell of $tile has gates of [llength $found] sizes: [join $found {, }]"
        }
        lappend sizes [lindex $found 0]
    }
    if {[llength $sizes] == 0} { error "sweep: tile $tile places no member" }
    return $sizes
}

# Compares the sizes a tile holds with the sizes it should hold: an error
# names each size missing, repeated or not asked for. Returns the count.
proc sweep::compare_sizes {found expected} {
    set counts {}
    foreach size $found { dict incr counts $size }
    set problems {}
    foreach size $expected {
        if {![dict exists $counts $size]} { lappend problems "missing {$size}" }
    }
    dict for {size count} $counts {
        if {$count > 1} { lappend problems "repeated $count times {$size}" }
        if {$size ni $expected} { lappend problems "not in the grid {$size}" }
    }
    if {[llength $problems]} { error "sweep: [join $problems {; }]" }
    return [llength $found]
}

# Every entry of the sweep: the list above, then the size grid.
proc sweep::all_entries {} {
    variable entries
    return [concat $entries [grid_entries]]
}

# Refuses a missing or garbled entry before anything is drawn.
proc sweep::check_entries {entries} {
    variable required
    if {[llength $entries] == 0 || [llength $entries] % 3} {
        error "sweep: entries must be triples of name, proc and parameters; got [llength $entries] words"
    }
    set names {}
    foreach {name kind params} $entries {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "sweep: cell name '$name' is not a lower-case identifier"
        }
        if {$name in $names} { error "sweep: cell '$name' appears twice" }
        lappend names $name
        if {![dict exists $required $kind]} {
            error "sweep: cell '$name' names proc '$kind'; expected one of [join [dict keys $required] {, }]"
        }
        if {[catch {dict size $params}] || [llength $params] % 2} {
            error "sweep: cell '$name' has parameters that are not a dict: '$params'"
        }
        foreach key [dict get $required $kind] {
            if {![dict exists $params $key]} {
                error "sweep: cell '$name' ($kind) lacks parameter '$key'"
            }
        }
    }
    return $names
}

# The cell list that signoff/primitives.toml includes.
proc sweep::cells_toml {names} {
    set text "# Generated by primitives/sweep.tcl: the swept primitive cells; do not edit.\n"
    append text "\[library\]\ncells = \[\n"
    foreach name $names { append text "    \"$name\",\n" }
    append text "\]\n"
    append text [cell_tables $names]
    return $text
}

# The bench deck of one kind of entry: each entry's parameters over the
# defaults, with its name; the deck writer reads the keys it needs.
proc sweep::bench_deck {entries kind writer {defaults {}}} {
    package require andbias::bench
    set cells {}
    foreach {name entry_kind params} $entries {
        if {$entry_kind eq "tile"} {
            # each member of its kind, named by its own cell, with its tile
            foreach member [dict get $params members] {
                lassign $member prefix member_kind member_params
                if {$member_kind ne $kind} continue
                lappend cells [dict merge $defaults $member_params \
                    [list name ${name}_$prefix tile $name prefix $prefix]]
            }
            continue
        }
        if {$entry_kind ne $kind} continue
        lappend cells [dict merge $defaults $params [list name $name]]
    }
    return [andbias::bench::$writer $cells primitives/sweep.tcl]
}

proc sweep::mirror_bench {entries} { bench_deck $entries mirror mirror_deck }
proc sweep::diffpair_bench {entries} { bench_deck $entries diffpair diffpair_deck }
proc sweep::divider_bench {entries} { bench_deck $entries divider divider_deck {separate 0} }
proc sweep::pnparray_bench {entries} { bench_deck $entries pnparray pnparray_deck }
proc sweep::biasbus_bench {entries} { bench_deck $entries biasbus biasbus_deck {shield 1} }

# The [[cell]] tables of the listed cells that need values of their own:
# every bus is extracted with capacitance only.
proc sweep::cell_tables {names} {
    set text ""
    foreach {name kind params} [all_entries] {
        if {$kind ne "biasbus" || $name ni $names} continue
        if {$text eq ""} {
            append text "\n# Buses are extracted with capacitance only (\"c\"): Magic 8.3.629's resistance\n"
            append text "# extraction (extresist) crashes on a metal resistor, which each bias line holds.\n"
        }
        append text "\n\[\[cell\]\]\nname = \"$name\"\nparasitics = \"c\"\n"
    }
    return $text
}

proc sweep::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc sweep::main {} {
    variable root
    lappend ::auto_path [file join $root andbias]
    package require andbias
    set entries [all_entries]
    set names [check_entries $entries]
    set out_dir [file join $root build]
    magic::drc off
    set report "cell\tproc\tgenerate_ms\tdevices\tdummies\tcentred\tnotes\n"
    foreach {name kind params} $entries {
        set t0 [tcl::clock::milliseconds]
        set result [andbias::$kind $name [dict merge $params [list out_dir $out_dir]]]
        set ms [expr {[tcl::clock::milliseconds] - $t0}]
        set centred [expr {[dict exists $result centred] ? [join [dict get $result centred] ""] : "-"}]
        set notes [expr {[dict exists $result notes] ? [join [dict get $result notes] "; "] : ""}]
        set ndev [llength [dict get $result devices]]
        set ndummy [expr {[dict exists $result dummies] ? [dict get $result dummies] : 0}]
        append report "$name\t$kind\t$ms\t$ndev\t$ndummy\t$centred\t$notes\n"
        puts "sweep: $name drawn in $ms ms"
    }
    write_file [file join $out_dir sweep.tsv] $report
    write_file [file join $root signoff primitives.cells.toml] [cells_toml $names]
    write_file [file join $root primitives benches mirror.spice] [mirror_bench $entries]
    write_file [file join $root primitives benches diffpair.spice] [diffpair_bench $entries]
    write_file [file join $root primitives benches divider.spice] [divider_bench $entries]
    write_file [file join $root primitives benches pnparray.spice] [pnparray_bench $entries]
    write_file [file join $root primitives benches biasbus.spice] [biasbus_bench $entries]
    puts "sweep: [llength $names] cells"
}

# main, unless a test sources the file with ::sweep_no_main set
if {![info exists ::sweep_no_main]} {
    if {[catch {sweep::main} message]} {
        puts stderr "sweep: FAILED: $message"
        puts stderr $::errorInfo
        exit 1
    }
    exit 0
}
