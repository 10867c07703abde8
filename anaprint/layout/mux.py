"""Mux tree layout."""

from anaprint.layout import rules


def parameters(sizes):
    """The idmux parameters taken from the sizes."""
    return {
        "rows": sizes["array"]["rows"],
        "columns": sizes["array"]["columns"],
        "l": sizes["mux"]["length_um"],
        "column_nfet_w": sizes["mux"]["column_nfet_width_um"],
        "column_pfet_w": sizes["mux"]["column_pfet_width_um"],
        "row_nfet_w": sizes["mux"]["row_nfet_width_um"],
        "row_pfet_w": sizes["mux"]["row_pfet_width_um"],
        "pitch": rules.column_pitch(sizes),
    }


def script(sizes):
    return rules.leaf_script("idmux", PROCS, parameters(sizes))


PROCS = r"""
proc idtile::idmux_defaults {} {
    return {@DEFAULTS@}
}

proc idtile::idmux_switch {name nfet_w pfet_w l} {
    # Draw the nfet and pfet of one transmission gate, each in a cell of its own
    set nfet [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $nfet_w l $l guard 0 topc 0 botc 1]]
    set pfet [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
        [dict create w $pfet_w l $l guard 0 topc 1 botc 0]]
    return [dict create \
        n [idtile::mos ${name}_nfet sky130::sky130_fd_pr__nfet_01v8_draw $nfet nfet bottom] \
        p [idtile::mos ${name}_pfet sky130::sky130_fd_pr__pfet_01v8_draw $pfet pfet top]]
}

proc idtile::idmux_draw {parameters} {
    set parameters [dict merge [idtile::idmux_defaults] $parameters]
    foreach key [dict keys $parameters] {
        set $key [dict get $parameters $key]
    }
    foreach key {track_pitch track_start device_gap m1_width m1_space m2_width rail_width via1_size \
            diff_tap_space poly_tap_space polycont_tap_space poly_space nwell_enclosure \
            nwell_ndiff_space nwell_ptap_space ndiff_pdiff_space} {
        set $key [idtile::rule $key]
    }
    set via_half [/ $via1_size 2.0]

    # Switch devices
    set switches [dict create \
        column [idtile::idmux_switch idmux_column $column_nfet_w $column_pfet_w $l] \
        row [idtile::idmux_switch idmux_row $row_nfet_w $row_pfet_w $l]]

    # Nfets above the ground rail
    set nfet_bottom [+ $rail_width $diff_tap_space]
    foreach level {column row} {
        set device [dict get $switches $level n]
        lassign [dict get $device gate] gate_left gate_bottom gate_right gate_top
        lassign [dict get $device pad] pad_left pad_bottom pad_right pad_top
        lassign [dict get $device poly] poly_left poly_bottom poly_right poly_top
        lassign [dict get $device polycontact] contact_left contact_bottom contact_right contact_top
        set pad_low [min $pad_bottom [- [idtile::middle $pad_bottom $pad_top] $via_half]]
        set nfet_bottom [max $nfet_bottom \
            [- [+ $rail_width $m1_space] [- $pad_low $gate_bottom]] \
            [- [+ $rail_width $poly_tap_space] [- $poly_bottom $gate_bottom]] \
            [- [+ $rail_width $polycont_tap_space] [- $contact_bottom $gate_bottom]]]
    }
    set nfet_bottom [idtile::snap $nfet_bottom]
    set nfet_top 0
    set nfet_poly_top 0
    foreach level {column row} {
        set device [dict get $switches $level n]
        lassign [dict get $device gate] gate_left gate_bottom gate_right gate_top
        lassign [dict get $device poly] poly_left poly_bottom poly_right poly_top
        set nfet_top [max $nfet_top [+ $nfet_bottom [- $gate_top $gate_bottom]]]
        set nfet_poly_top [max $nfet_poly_top [+ $nfet_bottom [- $poly_top $gate_bottom]]]
    }

    # Group line between the nfets and the pfets
    set group_y [idtile::snap [+ $nfet_top $m1_space [/ $m1_width 2.0]]]

    # Pfets in the well
    set pfet_bottom [max [+ $group_y [/ $m1_width 2.0] $m1_space] [+ $nfet_top $ndiff_pdiff_space]]
    set well_reach $nwell_enclosure
    foreach level {column row} {
        set device [dict get $switches $level p]
        lassign [dict get $device gate] gate_left gate_bottom gate_right gate_top
        lassign [dict get $device poly] poly_left poly_bottom poly_right poly_top
        lassign [dict get $device well] well_left well_bottom well_right well_top
        set well_reach [max $well_reach [- $gate_bottom $well_bottom]]
        set pfet_bottom [max $pfet_bottom [- [+ $nfet_poly_top $poly_space] [- $poly_bottom $gate_bottom]]]
    }
    set pfet_bottom [idtile::snap [max $pfet_bottom [+ $nfet_top $nwell_ndiff_space $well_reach]]]

    # Supply rail above the pfets
    set vdd_bottom 0
    foreach level {column row} {
        set device [dict get $switches $level p]
        lassign [dict get $device gate] gate_left gate_bottom gate_right gate_top
        lassign [dict get $device pad] pad_left pad_bottom pad_right pad_top
        lassign [dict get $device poly] poly_left poly_bottom poly_right poly_top
        lassign [dict get $device polycontact] contact_left contact_bottom contact_right contact_top
        set pad_high [max $pad_top [+ [idtile::middle $pad_bottom $pad_top] $via_half]]
        set vdd_bottom [max $vdd_bottom \
            [+ $pfet_bottom [- $pad_high $gate_bottom] $m1_space] \
            [+ $pfet_bottom [- $gate_top $gate_bottom] $diff_tap_space] \
            [+ $pfet_bottom [- $poly_top $gate_bottom] $poly_tap_space] \
            [+ $pfet_bottom [- $contact_top $gate_bottom] $polycont_tap_space]]
    }
    set vdd_bottom [idtile::snap $vdd_bottom]
    set well_bottom [- $pfet_bottom $well_reach]
    set well_top [+ $vdd_bottom $rail_width $nwell_enclosure]
    set row_pitch [idtile::snap [+ $well_top $nwell_ptap_space]]
    set vss_y [/ $rail_width 2.0]
    set vdd_y [+ $vdd_bottom [/ $rail_width 2.0]]

    # Column geometry
    set column_tracks [+ $rows 2]
    set row_tracks [* $rows 2]
    set row_slot [* [+ $columns 1] $pitch]
    set row_drain [+ $row_slot $track_start [* [- $row_tracks 1] $track_pitch] $device_gap]
    lassign [dict get $switches row n drain] drain_left drain_bottom drain_right drain_top
    lassign [dict get $switches row n source] source_left source_bottom source_right source_top
    set ld_x [idtile::snap [+ $row_drain [- $drain_left] [idtile::middle $source_left $source_right]]]
    set width [idtile::snap [+ $ld_x $track_start]]
    set height [* $rows $row_pitch]
    set last [* [- $rows 1] $row_pitch]

    load idmux
    box values 0 0 0 0

    for {set row 0} {$row < $rows} {incr row} {
        set base [* $row $row_pitch]

        # Rails and well
        idtile::rect nwell 0 [+ $base $well_bottom] $width [+ $base $well_top]
        idtile::tap_rail p 0 $width [+ $base $vss_y]
        idtile::tap_rail n $nwell_enclosure [- $width $nwell_enclosure] [+ $base $vdd_y]

        # First-level switches, then the second-level one
        for {set slot 0} {$slot <= $columns} {incr slot} {
            if {$slot < $columns} {
                set level column
                set slot_x [* [+ $slot 1] $pitch]
                set tracks $column_tracks
                set drain_track [+ $slot_x $track_start [* $row $track_pitch]]
                set nfet_track [+ $slot_x $track_start [* $rows $track_pitch]]
                set port COL$slot
            } else {
                set level row
                set slot_x $row_slot
                set tracks $row_tracks
                set nfet_track [+ $slot_x $track_start [* 2 $row $track_pitch]]
                set port ROW$row
            }
            set drain_x [+ $slot_x $track_start [* [- $tracks 1] $track_pitch] $device_gap]
            set placed [dict create]
            foreach side {n p} gate_track [list $nfet_track [+ $nfet_track $track_pitch]] \
                    name [list $port ${port}_N] device_bottom [list $nfet_bottom $pfet_bottom] {
                set device [dict get $switches $level $side]
                lassign [dict get $device gate] gate_left gate_bottom gate_right gate_top
                lassign [dict get $device drain] drain_left drain_bottom drain_right drain_top
                lassign [dict get $device pad] pad_left pad_bottom pad_right pad_top
                set origin_x [idtile::snap [- $drain_x $drain_left]]
                set origin_y [idtile::snap [- [+ $base $device_bottom] $gate_bottom]]
                idtile::place idmux_${level}_${side}fet $origin_x $origin_y
                foreach terminal {drain source} {
                    dict set placed $side $terminal [idtile::moved [dict get $device $terminal] $origin_x $origin_y]
                }

                # Reach the gate from its select track
                set gate_y [+ $origin_y [idtile::middle $pad_bottom $pad_top]]
                idtile::hwire m1 $gate_track [+ $origin_x [idtile::middle $pad_left $pad_right]] $gate_y $m1_width
                idtile::via1 $gate_track $gate_y
                if {$level eq "row" || $row == 0} {
                    idtile::vwire m2 $gate_track $gate_y $height $m2_width
                    idtile::label $name m2 $gate_track [- $height $m1_width]
                }

                # Bring the first-level drain in from its array track
                if {$level eq "column"} {
                    lassign [dict get $placed $side drain] left bottom right top
                    set y [idtile::middle $bottom $top]
                    idtile::hwire m1 $drain_track [idtile::middle $left $right] $y $m1_width
                    idtile::via1 $drain_track $y
                }
            }

            # Join the two sources
            lassign [dict get $placed n source] nfet_left nfet_low nfet_right nfet_high
            lassign [dict get $placed p source] pfet_left pfet_low pfet_right pfet_high
            idtile::rect m1 [max $nfet_left $pfet_left] $nfet_low [min $nfet_right $pfet_right] $pfet_high
            if {$level eq "column"} {
                if {$slot == 0} {
                    set group_start [idtile::middle $nfet_left $nfet_right]
                }
                lassign [dict get $placed p drain] left bottom right top
                idtile::vwire m2 $drain_track 0 [idtile::middle $bottom $top] $m2_width
                idtile::label D[+ [* $row $columns] $slot] m2 $drain_track $m1_width
                continue
            }

            # Join the two drains onto the group line, and the sources onto the load node
            lassign [dict get $placed n drain] nfet_left nfet_low nfet_right nfet_high
            lassign [dict get $placed p drain] pfet_left pfet_low pfet_right pfet_high
            idtile::rect m1 [max $nfet_left $pfet_left] $nfet_low [min $nfet_right $pfet_right] $pfet_high
            idtile::hwire m1 $group_start [idtile::middle $nfet_left $nfet_right] [+ $base $group_y] $m1_width
            idtile::via1 $ld_x [+ $base $group_y]
        }
    }

    # Load node
    idtile::vwire m2 $ld_x 0 [+ $last $group_y] $m2_width
    idtile::label LD m2 $ld_x $m1_width

    # Supply straps
    set vss_x $track_start
    set vdd_x [+ $track_start [* 2 $track_pitch]]
    for {set row 0} {$row < $rows} {incr row} {
        set base [* $row $row_pitch]
        idtile::via1 $vss_x [+ $base $vss_y]
        idtile::via1 $vdd_x [+ $base $vdd_y]
    }
    idtile::vwire m2 $vss_x 0 [+ $last $vss_y] $m2_width
    idtile::vwire m2 $vdd_x 0 [+ $last $vdd_y] $m2_width
    idtile::label VSS m2 $vss_x $m1_width
    idtile::label VDD m2 $vdd_x $m1_width

    dict set idtile::geometry idmux [dict create width $width height $height \
        ld_x $ld_x vss_x $vss_x vdd_x $vdd_x]
}
"""
