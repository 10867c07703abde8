"""Load resistor layout."""

from anaprint.layout import rules


def parameters(sizes):
    """The idload parameters taken from the sizes."""
    return {
        "w": sizes["load"]["width_um"],
        "l": sizes["load"]["length_um"],
    }


def script(sizes):
    return rules.leaf_script("idload", PROCS, parameters(sizes))


PROCS = r"""
proc idtile::idload_defaults {} {
    return {@DEFAULTS@}
}

proc idtile::idload_draw {parameters} {
    set parameters [dict merge [idtile::idload_defaults] $parameters]
    foreach key [dict keys $parameters] {
        set $key [dict get $parameters $key]
    }
    set m2_width [idtile::rule m2_width]
    set m2_space [idtile::rule m2_space]
    set via_half [/ [idtile::rule via1_size] 2.0]

    # Resistor inside its substrate guard ring
    set resistor [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
        [dict create w $w l $l guard 1 viagl 100]]
    load idload_resistor
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $resistor

    # Terminals
    set reach [+ $l 50]
    set top_contact [idtile::measure xpc -$reach 0 $reach $reach]
    set bottom_contact [idtile::measure xpc -$reach -$reach $reach 0]
    lassign [idtile::measure m1 {*}$top_contact] top_left top_bottom top_right top_top
    lassign [idtile::measure m1 {*}$bottom_contact] bottom_left bottom_bottom bottom_right bottom_top
    lassign [idtile::measure m1 -$reach -$reach [- [lindex $top_contact 0] $m2_space] $reach] \
        ring_left ring_bottom ring_right ring_top
    lassign [idtile::measure psd -$reach -$reach $reach $reach] outline_left outline_bottom outline_right outline_top

    load idload
    box values 0 0 0 0
    idtile::place idload_resistor 0 0

    # Load node at the top contact
    set ld_x [idtile::middle $top_left $top_right]
    set ld_y [idtile::snap [- $top_top $via_half]]
    idtile::via1 $ld_x $ld_y
    idtile::label LD m2 $ld_x $ld_y

    # Supply from the bottom contact, brought up beside the ring
    set contact_x [idtile::middle $bottom_left $bottom_right]
    set vdd_x [idtile::snap [- $outline_left $m2_space [/ $m2_width 2.0]]]
    set vdd_y [idtile::snap [+ $bottom_bottom $via_half]]
    idtile::via1 $contact_x $vdd_y
    idtile::hwire m2 $vdd_x $contact_x $vdd_y $m2_width
    idtile::vwire m2 $vdd_x [- $vdd_y [/ $m2_width 2.0]] $outline_top $m2_width
    idtile::label VDD m2 $vdd_x [- $outline_top $m2_width]

    # Ground on the ring
    set vss_x [idtile::middle $ring_left $ring_right]
    idtile::label VSS m1 $vss_x [idtile::middle $ring_bottom $ring_top]

    dict set idtile::geometry idload [dict create \
        left [- $vdd_x [/ $m2_width 2.0]] top $outline_top ld_x $ld_x ld_y $ld_y \
        vdd_x $vdd_x vss_x $vss_x ring_bottom $ring_bottom ring_top $ring_top]
}
"""
