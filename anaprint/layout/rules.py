"""Layout rules and pitches."""

import math

# SKY130 rules and pitches, in um
RULES = {
    "grid": 0.005,
    "contact_size": 0.17,
    "licon_li_end": 0.08,
    "mcon_m1_end": 0.06,
    "tap_licon_end": 0.12,
    "via1_size": 0.26,
    "via1_metal_end": 0.05,
    "via2_size": 0.28,
    "via2_m2_end": 0.05,
    "via2_m3_end": 0.05,
    "via2_m3_side": 0.025,
    "m1_width": 0.14,
    "m1_space": 0.14,
    "m2_width": 0.14,
    "m2_space": 0.14,
    "m3_width": 0.30,
    "poly_space": 0.21,
    "diff_tap_space": 0.27,
    "poly_tap_space": 0.075,
    "polycont_tap_space": 0.235,
    "nwell_enclosure": 0.18,
    "nwell_ndiff_space": 0.34,
    "nwell_ptap_space": 0.13,
    "ndiff_pdiff_space": 0.52,
    "gate_to_diffcont": 0.145,
    "diffusion_pad": 0.23,
    "rail_width": 0.29,
    "track_pitch": 0.34,
    "track_start": 0.32,
    "device_gap": 0.32,
    "block_space": 1.0,
    "jog_least": 1.5,
}


# Length of each drawn source and drain from the gate, as Magic extracts it (ad = 0.1218 um2
# for w = 0.42 um)
DRAWN_DIFFUSION_UM = 0.29


class LayoutError(RuntimeError):
    """A layout that could not be drawn or built."""


def on_grid(value):
    """The value rounded up to the manufacturing grid."""
    steps = math.ceil(round(value / RULES["grid"], 6))
    return round(steps * RULES["grid"], 3)


def device_span(length):
    """Width of a one-finger MOS from the kit's generator, from the drain pad's edge to the source pad's."""
    # The generator centres the gate, so each half of the length lands on the grid
    drawn = math.ceil(round(length / (2 * RULES["grid"]), 6)) * 2 * RULES["grid"]
    return drawn + 2 * RULES["gate_to_diffcont"] + RULES["diffusion_pad"]


def column_pitch(sizes):
    """Column pitch of idarray and idmux, so that the drain tracks run straight from one into the other.

    A column holds one drain track for each row and two select tracks, and then its device.
    """
    rows = sizes["array"]["rows"]
    length = max(sizes["array"]["cell_length_um"], sizes["mux"]["length_um"])
    tracks = rows + 2
    width = RULES["track_start"] + (tracks - 1) * RULES["track_pitch"] + RULES["device_gap"] + device_span(length)
    return on_grid(width)


def tcl_number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}".rstrip("0").rstrip(".")


def tcl_dict(values):
    """A Tcl dict of names and numbers."""
    return " ".join(f"{name} {tcl_number(value)}" for name, value in values.items())


def tcl_preamble():
    """The Tcl that every cell script starts with: the rules table and the drawing helpers."""
    return PREAMBLE.replace("@RULES@", tcl_dict(RULES))


PREAMBLE = r"""
namespace eval idtile {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable rules [dict create @RULES@]
    variable gds_folder ../gds
    variable geometry
    variable top
    if {![info exists geometry]} {
        set geometry [dict create]
    }
}

proc idtile::rule {name} {
    return [dict get $idtile::rules $name]
}

proc idtile::snap {value} {
    set grid [idtile::rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc idtile::middle {low high} {
    return [idtile::snap [/ [+ $low $high] 2.0]]
}

proc idtile::setbox {left bottom right top} {
    set corners {}
    foreach value [list $left $bottom $right $top] {
        lappend corners [idtile::snap $value]um
    }
    box values {*}$corners
}

proc idtile::rect {layer left bottom right top} {
    idtile::setbox $left $bottom $right $top
    paint $layer
}

proc idtile::hwire {layer from to y width} {
    set half [/ $width 2.0]
    idtile::rect $layer [min $from $to] [- $y $half] [max $from $to] [+ $y $half]
}

proc idtile::vwire {layer x from to width} {
    set half [/ $width 2.0]
    idtile::rect $layer [- $x $half] [min $from $to] [+ $x $half] [max $from $to]
}

proc idtile::via1 {x y} {
    # Stretch metal 1 across the cut and metal 2 along it
    set half [/ [idtile::rule via1_size] 2.0]
    set grow [idtile::rule via1_metal_end]
    idtile::rect m1 [- $x $half $grow] [- $y $half] [+ $x $half $grow] [+ $y $half]
    idtile::rect m2 [- $x $half] [- $y $half $grow] [+ $x $half] [+ $y $half $grow]
    idtile::rect via1 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc idtile::via2 {x y} {
    set half [/ [idtile::rule via2_size] 2.0]
    set m2_end [idtile::rule via2_m2_end]
    set m3_end [idtile::rule via2_m3_end]
    set m3_side [idtile::rule via2_m3_side]
    idtile::rect m2 [- $x $half] [- $y $half $m2_end] [+ $x $half] [+ $y $half $m2_end]
    idtile::rect m3 [- $x $half $m3_end] [- $y $half $m3_side] [+ $x $half $m3_end] [+ $y $half $m3_side]
    idtile::rect via2 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc idtile::tap_strip {kind left bottom right top} {
    # Lay a contacted tap strip with metal 1 over it, along its longer side
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set half [/ [idtile::rule contact_size] 2.0]
    set end [idtile::rule tap_licon_end]
    set li_end [idtile::rule licon_li_end]
    set m1_end [idtile::rule mcon_m1_end]
    idtile::rect $diffusion $left $bottom $right $top
    if {[- $right $left] >= [- $top $bottom]} {
        set y [idtile::middle $bottom $top]
        set from [+ $left $end]
        set to [- $right $end]
        idtile::rect $contact $from [- $y $half] $to [+ $y $half]
        idtile::rect li [- $from $li_end] [- $y $half] [+ $to $li_end] [+ $y $half]
        idtile::rect mcon [+ $from $m1_end] [- $y $half] [- $to $m1_end] [+ $y $half]
    } else {
        set x [idtile::middle $left $right]
        set from [+ $bottom $end]
        set to [- $top $end]
        idtile::rect $contact [- $x $half] $from [+ $x $half] $to
        idtile::rect li [- $x $half] [- $from $li_end] [+ $x $half] [+ $to $li_end]
        idtile::rect mcon [- $x $half] [+ $from $m1_end] [+ $x $half] [- $to $m1_end]
    }
    idtile::rect m1 $left $bottom $right $top
}

proc idtile::tap_rail {kind left right y} {
    # Lay a tap strip under a metal 1 rail centred on y
    set half [/ [idtile::rule rail_width] 2.0]
    idtile::tap_strip $kind $left [- $y $half] $right [+ $y $half]
}

proc idtile::place {cell x y} {
    idtile::setbox $x $y $x $y
    return [getcell $cell child 0 0 parent [idtile::snap $x]um [idtile::snap $y]um]
}

proc idtile::label {text layer x y} {
    # Paint a patch under the label, so that it lies on metal of this cell and not only of a subcell
    set half [/ [idtile::rule ${layer}_width] 2.0]
    idtile::rect $layer [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    idtile::setbox $x $y $x $y
    # Call Magic's label by its namespace, since the global name fails inside a namespace proc.
    magic::label $text c $layer
}

proc idtile::measure {layer left bottom right top} {
    # Return the bounding box of one layer's paint inside a region, in um
    idtile::setbox $left $bottom $right $top
    select clear
    select area $layer
    if {[lindex [what -list] 0] eq {}} {
        select clear
        error "no $layer inside $left $bottom $right $top"
    }
    set found {}
    foreach value [select bbox] {
        lappend found [idtile::snap [magic::i2u $value]]
    }
    select clear
    return $found
}

proc idtile::moved {extent dx dy} {
    lassign $extent left bottom right top
    return [list [+ $left $dx] [+ $bottom $dy] [+ $right $dx] [+ $top $dy]]
}

proc idtile::mos {cell draw parameters gate_layer contact} {
    # Draw one device in a cell of its own and return where its terminals lie
    load $cell
    box values 0 0 0 0
    $draw $parameters
    set reach 50

    # Terminals around the gate
    set gate [idtile::measure $gate_layer -$reach -$reach $reach $reach]
    lassign $gate left bottom right top
    set terminals [dict create gate $gate \
        poly [idtile::measure poly $left -$reach $right $reach] \
        drain [idtile::measure m1 -$reach $bottom $left $top] \
        source [idtile::measure m1 $right $bottom $reach $top]]
    if {$contact eq "top"} {
        set side [list -$reach $top $reach $reach]
    } else {
        set side [list -$reach -$reach $reach $bottom]
    }
    dict set terminals pad [idtile::measure m1 {*}$side]
    dict set terminals polycontact [idtile::measure pc {*}$side]

    # Well, where the generator draws one
    if {![catch {idtile::measure nwell -$reach -$reach $reach $reach} well]} {
        dict set terminals well $well
    }
    return $terminals
}

proc idtile::finish {cell} {
    # Write the GDS of this run's top cell only. Magic leaves the URPM layer out of a cell that
    # it writes for the second time, so every GDS comes from a Magic run of its own.
    variable top
    if {![info exists top]} {
        set top $cell
    }
    if {$top eq $cell} {
        idtile::write_gds $cell
    }
}

proc idtile::write_gds {cell} {
    load $cell
    select top cell
    set path [file join $idtile::gds_folder $cell.gds]
    file mkdir $idtile::gds_folder
    gds write $path
    puts "idtile: wrote $path"
}
"""


def leaf_script(cell, procs, parameters):
    """Magic Tcl that draws one leaf cell from its procs and writes its GDS."""
    return "\n".join([
        f"# {cell} layout",
        tcl_preamble(),
        procs.replace("@DEFAULTS@", tcl_dict(parameters)),
        f"idtile::{cell}_draw {{}}",
        f"idtile::finish {cell}",
        "",
    ])
