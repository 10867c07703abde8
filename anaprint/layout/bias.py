"""Bias generator layout."""

from anaprint.layout import rules


def parameters(sizes):
    """The idbias parameters taken from the sizes."""
    bias = sizes["bias"]
    return {
        "w": sizes["load"]["width_um"],
        "reference_l": bias["reference_length_um"],
        "nfet_w": bias["reference_width_um"],
        "nfet_l": sizes["array"]["cell_length_um"],
        "unit_l": bias["divider_unit_length_um"],
        "upper": bias["divider_upper_units"],
        "lower": bias["divider_lower_units"],
    }


def script(sizes):
    return rules.leaf_script("idbias", PROCS, parameters(sizes))


PROCS = r"""
proc idtile::idbias_defaults {} {
    return {@DEFAULTS@}
}

proc idtile::idbias_resistor {cell w l units ring_side} {
    # Draw side-by-side resistors in one guard ring, with metal on one side of the ring, and
    # return their contacts, the ring's metal and the outline
    set side [dict create left viagl right viagr]
    set resistor [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
        [dict create w $w l $l nx $units guard 1 [dict get $side $ring_side] 100]]
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $resistor
    set reach [+ $l [* $units 2] 50]

    # Contacts of each resistor
    lassign [idtile::measure xpc -$reach 0 $reach $reach] heads_left - heads_right
    set pitch 0
    if {$units > 1} {
        set pitch [/ [- $heads_right $heads_left $w] [- $units 1.0]]
    }
    set half [/ [max $pitch $w] 2.0]
    set slots {}
    for {set slot 0} {$slot < $units} {incr slot} {
        set x [+ $heads_left [/ $w 2.0] [* $slot $pitch]]
        set top [idtile::measure xpc [- $x $half] 0 [+ $x $half] $reach]
        set bottom [idtile::measure xpc [- $x $half] -$reach [+ $x $half] 0]
        lappend slots [dict create top [idtile::measure m1 {*}$top] bottom [idtile::measure m1 {*}$bottom]]
    }

    # Ring metal beyond the contacts
    set space [idtile::rule m1_space]
    if {$ring_side eq "left"} {
        set ring [idtile::measure m1 -$reach -$reach [- $heads_left $space] $reach]
    } else {
        set ring [idtile::measure m1 [+ $heads_right $space] -$reach $reach $reach]
    }
    lassign [idtile::measure psd -$reach -$reach $reach $reach] left bottom right top
    lassign $ring ring_left - ring_right
    set outline [list [min $left $ring_left] $bottom [max $right $ring_right] $top]
    return [dict create slots $slots ring $ring outline $outline]
}

proc idtile::idbias_pattern {upper lower} {
    # Spread the shorter chain evenly over the row, mirrored about its middle, so that both
    # chains share one centroid
    set units [+ $upper $lower]
    if {$upper <= $lower} {
        set few upper
        set count $upper
        set pattern [lrepeat $units lower]
    } else {
        set few lower
        set count $lower
        set pattern [lrepeat $units upper]
    }
    set places {}
    for {set index 0} {$index < $count / 2} {incr index} {
        set centre [- [/ [* [+ $index 0.5] $units] $count] 0.5]
        set slot [expr {int(ceil($centre - 0.5))}]
        lappend places $slot [- $units 1 $slot]
    }
    if {$count % 2 == 1} {
        lappend places [expr {int(floor(($units - 1) / 2.0))}]
    }
    foreach slot $places {
        if {[lindex $pattern $slot] eq $few} {
            error "idbias: two $few units fall on slot $slot"
        }
        lset pattern $slot $few
    }
    return $pattern
}

proc idtile::idbias_tracks {spans} {
    # Give each span of slots the lowest track that is free over it
    set ends {}
    set tracks {}
    foreach span $spans {
        lassign $span low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        lappend tracks $track
    }
    return $tracks
}

proc idtile::idbias_draw {parameters} {
    set parameters [dict merge [idtile::idbias_defaults] $parameters]
    foreach key [dict keys $parameters] {
        set $key [dict get $parameters $key]
    }
    foreach key {m1_width m1_space m2_space rail_width via1_size via1_metal_end track_pitch \
            diff_tap_space poly_tap_space polycont_tap_space block_space} {
        set $key [idtile::rule $key]
    }
    set via_half [/ $via1_size 2.0]
    set via_reach [+ $via_half $via1_metal_end]
    set units [+ $upper $lower]

    # Devices, each in a cell of its own
    set reference [idtile::idbias_resistor idbias_reference $w $reference_l 1 left]
    set divider [idtile::idbias_resistor idbias_divider $w $unit_l $units right]
    set nfet [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $nfet_w l $nfet_l guard 0 topc 1 botc 0]]
    set device [idtile::mos idbias_nfet sky130::sky130_fd_pr__nfet_01v8_draw $nfet nfet top]
    set gate_bottom [lindex [dict get $device gate] 1]
    set poly_bottom [lindex [dict get $device poly] 1]
    set contact_bottom [lindex [dict get $device polycontact] 1]
    lassign [dict get $device drain] drain_left drain_bottom drain_right
    set source [dict get $device source]
    set source_left [lindex $source 0]
    set source_right [lindex $source 2]
    set source_top [lindex $source 3]
    lassign [dict get $device pad] pad_left pad_bottom pad_right pad_top

    # Extent of the nfet's cell
    select top cell
    set nfet_box {}
    foreach value [select bbox] {
        lappend nfet_box [idtile::snap [magic::i2u $value]]
    }
    lassign $nfet_box nfet_left nfet_bottom nfet_right nfet_top

    # Divider chain, the upper units from the right and then the lower units from the left,
    # so that the tap at VREF sits at the left and the chain ends at the right, beside the
    # ring's metal
    set pattern [idtile::idbias_pattern $upper $lower]
    puts "idbias: divider units from left to right [string map {upper U lower L} $pattern]"
    set chain {}
    for {set slot [- $units 1]} {$slot >= 0} {incr slot -1} {
        if {[lindex $pattern $slot] eq "upper"} {
            lappend chain $slot
        }
    }
    for {set slot 0} {$slot < $units} {incr slot} {
        if {[lindex $pattern $slot] eq "lower"} {
            lappend chain $slot
        }
    }

    # Links of the chain, which enters its first unit at the top and turns at alternate ends
    set links [dict create top {} bottom {}]
    for {set index 0} {$index < $units} {incr index} {
        set slot [lindex $chain $index]
        set end [expr {$index % 2 == 0 ? "bottom" : "top"}]
        if {$index < $units - 1} {
            set next [lindex $chain [+ $index 1]]
            set net [expr {$index == $upper - 1 ? "VREF" : "chain"}]
        } else {
            set next $units
            set net VSS
        }
        dict lappend links $end [list [min $slot $next] [max $slot $next] $slot $next $net]
    }

    # Tracks beyond the contacts of each end, outward from the contacts
    set slots [dict get $divider slots]
    lassign [dict get $divider ring] ring_left ring_bottom ring_right ring_top
    set ring_x [idtile::middle $ring_left $ring_right]
    set reach_top [+ [lindex [dict get [lindex $slots 0] top] 3] $m1_space $via_half]
    set reach_bottom [- [lindex [dict get [lindex $slots 0] bottom] 1] $m1_space $via_half]
    set routes {}
    set highest $reach_top
    set lowest $reach_bottom
    foreach end {top bottom} direction {1 -1} start [list $reach_top $reach_bottom] {
        set spans [lsort -integer -index 0 [dict get $links $end]]
        foreach span $spans track [idtile::idbias_tracks $spans] {
            set y [idtile::snap [+ $start [* $direction $track $track_pitch]]]
            lappend routes [concat $end $y $span]
            set highest [max $highest $y]
            set lowest [min $lowest $y]
        }
    }
    set wiring_top [+ $highest $via_reach]
    set wiring_bottom [- $lowest $via_reach]
    lassign [dict get $divider outline] divider_left divider_bottom divider_right divider_top

    # Reference resistor at the left, above the ground rail
    lassign [dict get $reference outline] reference_left reference_bottom reference_right reference_top
    lassign [dict get $reference slots] contacts
    lassign [dict get $contacts top] - - - reference_pad_top
    lassign [dict get $contacts bottom] reference_pad_left reference_pad_bottom reference_pad_right
    set reference_x [idtile::snap [- $reference_left]]
    set vg_offset [idtile::snap [+ $reference_pad_bottom $via_half]]

    # Lift the reference until it, and the nfet at its gate line, clear the rail
    set pad_middle [idtile::middle $pad_bottom $pad_top]
    set nfet_offset [- $vg_offset $pad_middle]
    set reference_y [idtile::snap [max \
        [- [+ $rail_width $diff_tap_space] $reference_bottom] \
        [- [+ $rail_width $diff_tap_space] $gate_bottom $nfet_offset] \
        [- [+ $rail_width $poly_tap_space] $poly_bottom $nfet_offset] \
        [- [+ $rail_width $m1_space] $drain_bottom $nfet_offset] \
        [- [+ $rail_width $polycont_tap_space] $contact_bottom $nfet_offset]]]
    set vg_y [+ $reference_y $vg_offset]
    set nfet_x [idtile::snap [- [+ $reference_x $reference_right $block_space] $nfet_left]]
    set nfet_y [idtile::snap [- $vg_y $pad_middle]]

    # Divider under the supply rail, clear of the nfet and of the reference
    set divider_x [idtile::snap [max \
        [- [+ $reference_x $reference_right $block_space] $divider_left] \
        [- [+ $nfet_x $nfet_right $block_space] $ring_left]]]
    set floor [+ [max [+ $nfet_y $nfet_top] [+ $vg_y [/ $m1_width 2.0]]] $block_space]
    set vdd_y [idtile::snap [max [+ $reference_y $reference_pad_top [- $via_half]] \
        [+ $floor [- $wiring_top [min $divider_bottom $wiring_bottom]] $m2_space [/ $rail_width 2.0]]]]
    set divider_y [idtile::snap [- $vdd_y [/ $rail_width 2.0] $m2_space $wiring_top]]
    set width [idtile::snap [+ $divider_x [max $divider_right $ring_right]]]
    set rail_y [/ $rail_width 2.0]

    load idbias
    box values 0 0 0 0
    idtile::place idbias_reference $reference_x $reference_y
    idtile::place idbias_nfet $nfet_x $nfet_y
    idtile::place idbias_divider $divider_x $divider_y

    # Ground rail, tied to both rings and to the nfet's source
    idtile::tap_rail p 0 $width $rail_y
    lassign [dict get $reference ring] reference_ring_left reference_ring_bottom reference_ring_right
    idtile::rect m1 [+ $reference_x $reference_ring_left] $rail_y [+ $reference_x $reference_ring_right] \
        [+ $reference_y $reference_ring_bottom]
    idtile::rect m1 [+ $divider_x $ring_left] $rail_y [+ $divider_x $ring_right] [+ $divider_y $ring_bottom]
    idtile::rect m1 [+ $nfet_x $source_left] $rail_y [+ $nfet_x $source_right] [+ $nfet_y $source_top]

    # Supply rail, reached from the top of the reference
    set reference_pad_x [+ $reference_x [idtile::middle $reference_pad_left $reference_pad_right]]
    set reference_via_y [+ $reference_y $reference_pad_top [- $via_half]]
    idtile::via1 $reference_pad_x $reference_via_y
    idtile::vwire m2 $reference_pad_x $reference_via_y $vdd_y $via1_size
    idtile::hwire m2 0 $width $vdd_y $rail_width

    # Diode-connected nfet on the gate line from the foot of the reference
    idtile::rect m1 [+ $nfet_x $drain_left] [+ $nfet_y $drain_bottom] [+ $nfet_x $drain_right] [+ $nfet_y $pad_top]
    idtile::hwire m1 $reference_pad_x [+ $nfet_x [idtile::middle $pad_left $pad_right]] $vg_y $m1_width
    set vg_x [idtile::middle [+ $reference_x $reference_right] [+ $nfet_x $nfet_left]]

    # Divider links, each from a via on its contacts up or down to its track
    set vref_x 0
    set vref_y 0
    foreach route $routes {
        lassign $route end y low high from to net
        set y [+ $divider_y $y]
        set xs {}
        foreach slot [list $from $to] {
            if {$slot == $units} {
                # End the last unit on the ring's metal, which may need to reach the track
                lappend xs [+ $divider_x $ring_x]
                idtile::rect m1 [+ $divider_x $ring_left] [min $y [+ $divider_y $ring_bottom]] \
                    [+ $divider_x $ring_right] [max $y [+ $divider_y $ring_top]]
                continue
            }
            set contact [dict get [lindex $slots $slot] $end]
            lassign $contact left bottom right top
            set x [+ $divider_x [idtile::middle $left $right]]
            if {$end eq "top"} {
                set contact_y [+ $divider_y $top [- $via_half]]
            } else {
                set contact_y [+ $divider_y $bottom $via_half]
            }
            # Draw the riser as wide as its vias, since a narrower one leaves notches between them
            idtile::via1 $x $contact_y
            idtile::vwire m2 $x $contact_y $y $via1_size
            idtile::via1 $x $y
            lappend xs $x
        }
        idtile::hwire m1 {*}$xs $y $m1_width
        if {$net eq "VREF"} {
            set vref_x [idtile::middle {*}$xs]
            set vref_y $y
        }
    }

    # Supply into the first unit
    set first [lindex $slots [lindex $chain 0]]
    lassign [dict get $first top] left - right top
    set x [+ $divider_x [idtile::middle $left $right]]
    set contact_y [+ $divider_y $top [- $via_half]]
    idtile::via1 $x $contact_y
    idtile::vwire m2 $x $contact_y $vdd_y $via1_size

    # Ports
    idtile::label VDD m2 [/ $width 2.0] $vdd_y
    idtile::label VSS m1 [+ $reference_x [idtile::middle $reference_ring_left $reference_ring_right]] \
        [idtile::middle $rail_width [+ $reference_y $reference_ring_bottom]]
    idtile::label VG m1 $vg_x $vg_y
    idtile::label VREF m1 $vref_x $vref_y

    # Drawn area
    select top cell
    set extent {}
    foreach value [select bbox] {
        lappend extent [magic::i2u $value]
    }
    select clear
    lassign $extent left bottom right top
    set cell_width [- $right $left]
    set cell_height [- $top $bottom]
    puts [format "idbias: area %.1f um2 (%.3f x %.3f um)" [* $cell_width $cell_height] $cell_width $cell_height]

    dict set idtile::geometry idbias [dict create width $cell_width height $cell_height \
        vdd_y $vdd_y vss_y $rail_y vg_x $vg_x vg_y $vg_y vref_x $vref_x vref_y $vref_y]
}
"""
