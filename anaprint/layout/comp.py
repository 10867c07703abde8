"""Comparator layout."""

from anaprint import kit as kits
from anaprint.layout import rules

# Rows above the capacitors, from the bottom, each of one device type. A name in MIRRORED is
# placed flipped, and each row's first devices, as many as SYMMETRIC gives, are centred on the
# axis, so that the X and XR halves are mirror images of each other.
ROWS = [
    ("n", ["XMPA", "XMT", "XMPB"]),
    ("p", ["XMLA", "XMAZ", "XMAZR", "XMLB", "XMOR"]),
    ("n", ["XML3", "XML1", "XML0", "XML2", "XML4", "XBAN", "XBBN", "XNAN1", "XNAN2", "XNBN1", "XNBN2",
           "XRGIN", "XRGKN", "XRGON", "XRGFN"]),
    ("p", ["XML9", "XML7", "XML5", "XML6", "XML8", "XML10", "XBAP", "XBBP", "XNAP1", "XNAP2", "XNBP1",
           "XNBP2", "XRGIP", "XRGKP", "XRGOP", "XRGFP"]),
]
CAPACITORS = ["XCOUTR", "XCSH", "XCS", "XCSR", "XCSHR", "XCOUT"]
MIRRORED = {"XMPB", "XMAZR", "XMLB", "XCSR", "XCSHR", "XCOUT"}
SYMMETRIC = {"XMLA": 4}

# Room added on the axis of a row whose halves meet there, in um, so that X's and XR's pins on
# either side of it leave room for their tracks to share one line
AXIS_GAPS = {"XMLA": 0.6}

# Devices whose gate pin leaves beside the drain rather than the source, which keeps the storage
# switches' STORE_N pins away from X, XR and OUTR
DRAIN_SIDE_GATES = {"XMAZ", "XMAZR", "XMOR"}

# The preamplifier's inputs, whose trunks and tracks are chosen first and mirrored
PAIRED = ("X", "XR")

# Nets whose trunks stand at mirrored places, and nets whose trunk stands on the axis, so that
# each couples alike into X and XR
TRUNK_PAIRS = (PAIRED, ("OUTR", "OUT"))
AXIS_TRUNKS = ("MIRROR",)

# Nets whose tracks reach as far on both sides of the axis, so that they couple alike into X and XR
BALANCED = ("STORE_N",)

# The supply whose track runs next to X's and XR's, over their whole span, as a shield
SHIELD = "VSS"
PORTS = ["LD", "VREF", "VG", "STORE_N", "LATCH", "REG", "REG_N", "DOUT"]

# Magic's name for the gate of each device model
GATE_LAYERS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfetlvt",
}

# Pitches of the wiring, in um
LAYOUT = {
    "pin_gap": 0.45,
    "device_space": 0.4,
    "capacitor_space": 1.2,
    "row_gap": 0.6,
    "capacitor_gap": 1.0,
    "track_pitch": 0.8,
    # Tracks as tall as the via pads on them, which would leave notches in a narrower track
    "track_width": 0.4,
    "track_margin": 0.4,
    "track_end": 0.25,
    "track_least": 1.0,
    "segment_space": 0.4,
    "trunk_pitch": 0.8,
    "rail_pin": 0.25,
    "rail_margin": 0.6,
    "ring_margin": 1.0,
    "ring_width": 0.29,
    "ring_gap": 0.4,
    "well_width": 0.3,
}


class Device:
    """One device of idcomp's netlist, with its model, sizes and nets."""

    def __init__(self, line: str):
        fields = line.split()
        self.name = fields[0]
        values = dict(field.split("=") for field in fields if "=" in field)
        nets = [field for field in fields[1:] if "=" not in field]
        self.model = nets.pop()
        self.nets = nets
        self.width = float(values["w"])
        self.length = float(values["l"])


def devices(sizes: dict) -> dict:
    """idcomp's devices by instance name, read from the netlist writer's own lines."""
    # Import here, since the netlist writer imports the layout package for its rules
    from anaprint import netlist

    kit = kits.get(sizes["kit"])
    found = {}
    for line in netlist.idcomp(sizes, kit):
        if line.startswith("X"):
            device = Device(line)
            found[device.name] = device
    return found


def placed_names() -> list:
    return CAPACITORS + [name for _, names in ROWS for name in names]


def tcl_list(items) -> str:
    return "{" + " ".join(str(item) for item in items) + "}"


def description(sizes: dict) -> str:
    """The Tcl lists of capacitors and rows that the drawing procs read."""
    found = devices(sizes)
    if sorted(placed_names()) != sorted(found):
        missing = sorted(set(found) - set(placed_names()))
        extra = sorted(set(placed_names()) - set(found))
        raise rules.LayoutError(f"idcomp's rows do not place the netlist's devices: missing {missing}, unknown {extra}")

    capacitors = []
    for name in CAPACITORS:
        device = found[name]
        if device.width != device.length:
            raise rules.LayoutError(f"idcomp: capacitor {name} is not square")
        top, bottom = device.nets
        capacitors.append(tcl_list([name, top, bottom, rules.tcl_number(device.width), int(name in MIRRORED)]))

    rows = []
    for kind, names in ROWS:
        entries = []
        for name in names:
            device = found[name]
            if device.model not in GATE_LAYERS:
                raise rules.LayoutError(f"idcomp: no layout for model {device.model} of {name}")
            drain, gate, source, body = device.nets
            if body != ("VSS" if kind == "n" else "VDD"):
                raise rules.LayoutError(f"idcomp: {name} has its body on {body}, not on its row's well")
            entries.append(tcl_list([name, device.model, GATE_LAYERS[device.model],
                                     rules.tcl_number(device.width), rules.tcl_number(device.length),
                                     drain, gate, source, int(name in MIRRORED),
                                     int(name in DRAIN_SIDE_GATES)]))
        rows.append(tcl_list([kind, tcl_list(entries), SYMMETRIC.get(names[0], len(names)),
                              rules.tcl_number(AXIS_GAPS.get(names[0], 0))]))
    return "\n".join([
        "set idtile::comp_capacitors " + tcl_list(capacitors),
        "set idtile::comp_rows {\n    " + "\n    ".join(rows) + "\n}",
        "set idtile::comp_ports " + tcl_list(PORTS),
        "set idtile::comp_paired " + tcl_list(PAIRED),
        "set idtile::comp_trunk_pairs " + tcl_list(tcl_list(pair) for pair in TRUNK_PAIRS),
        "set idtile::comp_axis_trunks " + tcl_list(AXIS_TRUNKS),
        "set idtile::comp_balanced " + tcl_list(BALANCED),
        "set idtile::comp_shield " + SHIELD,
        "set idtile::comp_layout [dict create " + rules.tcl_dict(LAYOUT) + "]",
    ])


def script(sizes):
    return "\n".join([
        "# idcomp layout",
        rules.tcl_preamble(),
        description(sizes),
        PROCS,
        "idtile::idcomp_draw",
        "idtile::finish idcomp",
        "",
    ])


PROCS = r"""
proc idtile::comp {name} {
    return [dict get $idtile::comp_layout $name]
}

proc idtile::flip {extent} {
    lassign $extent left bottom right top
    return [list [- $right] $bottom [- $left] $top]
}

proc idtile::via1_upright {x y} {
    # Stretch both metals along the cut, so that the pins of a short device's two strips clear each other
    set half [/ [idtile::rule via1_size] 2.0]
    set grow [idtile::rule via1_metal_end]
    idtile::rect m1 [- $x $half] [- $y $half $grow] [+ $x $half] [+ $y $half $grow]
    idtile::rect m2 [- $x $half] [- $y $half $grow] [+ $x $half] [+ $y $half $grow]
    idtile::rect via1 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc idtile::place_turned {cell x y mirrored} {
    # Place a cell, flipped left to right about its origin where asked
    if {!$mirrored} {
        return [idtile::place $cell $x $y]
    }
    idtile::setbox $x $y $x $y
    return [getcell $cell h child 0 0 parent [idtile::snap $x]um [idtile::snap $y]um]
}

proc idtile::via3 {x y} {
    idtile::rect m3 [- $x 0.22] [- $y 0.19] [+ $x 0.22] [+ $y 0.19]
    idtile::rect m4 [- $x 0.21] [- $y 0.21] [+ $x 0.21] [+ $y 0.21]
    idtile::rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}

proc idtile::stack {x y} {
    # Drop from metal 4 to metal 1, with pads large enough for each layer's least area
    idtile::via3 $x $y
    idtile::rect m3 [- $x 0.3] [- $y 0.3] [+ $x 0.3] [+ $y 0.3]
    idtile::via2 $x $y
    idtile::rect m2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    idtile::via1 $x $y
}

proc idtile::ring {kind left bottom right top width} {
    # Close a ring of four tap strips whose corners overlap
    idtile::tap_strip $kind $left $bottom $right [+ $bottom $width]
    idtile::tap_strip $kind $left [- $top $width] $right $top
    idtile::tap_strip $kind $left $bottom [+ $left $width] $top
    idtile::tap_strip $kind [- $right $width] $bottom $right $top
}

proc idtile::well_ring {left bottom right top width} {
    idtile::rect nwell $left $bottom $right [+ $bottom $width]
    idtile::rect nwell $left [- $top $width] $right $top
    idtile::rect nwell $left $bottom [+ $left $width] $top
    idtile::rect nwell [- $right $width] $bottom $right $top
}

proc idtile::idcomp_transistor {name model gate_layer w l} {
    # Draw one transistor in a cell of its own, gate contact below, and measure its terminals
    load idcomp_$name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${model}_defaults] [dict create w $w l $l guard 0 topc 0 botc 1]]
    sky130::${model}_draw $parameters
    set reach 50
    set gate [idtile::measure $gate_layer -$reach -$reach $reach $reach]
    lassign $gate left bottom right top
    set contact [idtile::measure pc $left -$reach $right $bottom]
    lassign $contact contact_left contact_bottom contact_right contact_top
    set terminals [dict create gate $gate \
        diffusion [idtile::measure [expr {$gate_layer eq "nfet" ? "ndiff" : "pdiff"}] -$reach $bottom $reach $top] \
        poly [idtile::measure poly $left -$reach $right $reach] \
        drain [idtile::measure m1 -$reach $bottom $left $top] \
        source [idtile::measure m1 $right $bottom $reach $top] \
        pad [idtile::measure m1 $contact_left -$reach $contact_right $bottom]]
    if {![catch {idtile::measure nwell -$reach -$reach $reach $reach} well]} {
        dict set terminals well $well
    } else {
        dict set terminals well [dict get $terminals diffusion]
    }
    return $terminals
}

proc idtile::idcomp_capacitor {name side} {
    # Draw one MIM capacitor in a cell of its own and measure its plates' contacts on metal 4
    load idcomp_$name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $side l $side]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    set reach 50
    set outline [idtile::measure m3 -$reach -$reach $reach $reach]
    set top_contact [idtile::measure mimcc -$reach -$reach $reach $reach]
    set bottom_contact [idtile::measure via3 -$reach -$reach $reach $reach]
    set top_metal [idtile::measure m4 [lindex $top_contact 0] -$reach [lindex $top_contact 2] $reach]
    set bottom_metal [idtile::measure m4 [lindex $bottom_contact 0] -$reach [lindex $bottom_contact 2] $reach]
    return [dict create outline $outline top $top_contact bottom $bottom_contact \
        top_end [lindex $top_metal 3] bottom_end [lindex $bottom_metal 3]]
}

proc idtile::free_place {want used pitch} {
    # Return the nearest place to want, in steps of 0.05 um, at least pitch from every used place
    for {set step 0} {$step <= 2000} {incr step} {
        foreach x [list [+ $want [* $step 0.05]] [- $want [* $step 0.05]]] {
            set clear 1
            foreach other $used {
                if {abs($x - $other) < $pitch} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return [idtile::snap $x]
            }
        }
    }
    error "idcomp: no place for a trunk within 100 um of $want"
}

proc idtile::left_edge {intervals space first} {
    # Pack net intervals onto tracks, each track taking the next interval that clears its last end,
    # with the nets of first packed before the others and in their order
    set ends {}
    set tracks [dict create]
    set ordered {}
    foreach net $first {
        set index [lsearch -index 0 -exact $intervals $net]
        if {$index >= 0} {
            lappend ordered [lindex $intervals $index]
        }
    }
    foreach entry [lsort -real -index 1 $intervals] {
        if {[lindex $entry 0] ni $first} {
            lappend ordered $entry
        }
    }
    foreach entry $ordered {
        lassign $entry net low high
        set chosen -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + $space <= $low} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $net $chosen
    }
    return [list [llength $ends] $tracks]
}

proc idtile::idcomp_draw {} {
    foreach key {m1_width m2_width rail_width diff_tap_space poly_tap_space nwell_enclosure} {
        set $key [idtile::rule $key]
    }
    foreach key [dict keys $idtile::comp_layout] {
        set $key [idtile::comp $key]
    }
    set via_half [/ [idtile::rule via1_size] 2.0]
    set device_count 0

    # Capacitor row, centred on the axis
    set capacitors {}
    set cursor 0
    foreach entry $idtile::comp_capacitors {
        lassign $entry name top_net bottom_net side mirrored
        set cell [idtile::idcomp_capacitor $name $side]
        set outline [dict get $cell outline]
        set top_contact [dict get $cell top]
        set bottom_contact [dict get $cell bottom]
        if {$mirrored} {
            set outline [idtile::flip $outline]
            set top_contact [idtile::flip $top_contact]
            set bottom_contact [idtile::flip $bottom_contact]
        }
        set origin_x [idtile::snap [- $cursor [lindex $outline 0]]]
        set origin_y [idtile::snap [- [lindex $outline 1]]]
        lappend capacitors [dict create name $name mirrored $mirrored x $origin_x y $origin_y \
            outline [idtile::moved $outline $origin_x $origin_y] \
            pins [list [list $top_net [+ $origin_x [idtile::middle [lindex $top_contact 0] [lindex $top_contact 2]]] \
                             [+ $origin_y [dict get $cell top_end]]] \
                       [list $bottom_net [+ $origin_x [idtile::middle [lindex $bottom_contact 0] [lindex $bottom_contact 2]]] \
                             [+ $origin_y [dict get $cell bottom_end]]]]]
        set cursor [+ $origin_x [lindex $outline 2] $capacitor_space]
        incr device_count
    }
    set shift [idtile::snap [/ [- $cursor $capacitor_space] -2.0]]
    set capacitor_top 0
    for {set index 0} {$index < [llength $capacitors]} {incr index} {
        set entry [lindex $capacitors $index]
        dict set entry x [+ [dict get $entry x] $shift]
        dict set entry outline [idtile::moved [dict get $entry outline] $shift 0]
        set pins {}
        foreach pin [dict get $entry pins] {
            lappend pins [lreplace $pin 1 1 [+ [lindex $pin 1] $shift]]
        }
        dict set entry pins $pins
        lset capacitors $index $entry
        set capacitor_top [max $capacitor_top [lindex [dict get $entry outline] 3]]
    }

    # Device rows, placed along x
    set rows {}
    foreach row $idtile::comp_rows {
        lassign $row kind entries symmetric axis_gap
        set power [expr {$kind eq "n" ? "VSS" : "VDD"}]
        set placed {}
        set cursor 0
        set floor 0
        set ceiling 0
        foreach entry $entries {
            if {[llength $placed] == $symmetric} {
                set core_right [- $cursor $device_space]
            }
            if {[llength $placed] * 2 == $symmetric} {
                set cursor [+ $cursor $axis_gap]
            }
            lassign $entry name model gate_layer w l drain_net gate_net source_net mirrored drain_gate
            set cell [idtile::idcomp_transistor $name $model $gate_layer $w $l]
            incr device_count
            # Align the devices' tops, so that the short devices' pins rise to the channel on short stubs
            set gate_top [lindex [dict get $cell gate] 3]
            foreach key {gate diffusion poly drain source pad well} {
                set $key [idtile::moved [dict get $cell $key] 0 [- $gate_top]]
            }
            if {$mirrored} {
                foreach key {gate diffusion poly drain source pad well} {
                    set $key [idtile::flip [set $key]]
                }
                set left_strip $source
                set right_strip $drain
                set left_net $source_net
                set right_net $drain_net
            } else {
                set left_strip $drain
                set right_strip $source
                set left_net $drain_net
                set right_net $source_net
            }
            if {$mirrored == $drain_gate} {
                set gate_x [idtile::snap [+ [lindex $right_strip 2] $pin_gap]]
            } else {
                set gate_x [idtile::snap [- [lindex $left_strip 0] $pin_gap]]
            }
            set low [min [lindex $diffusion 0] [- $gate_x $via_half 0.05]]
            set high [max [lindex $diffusion 2] [+ $gate_x $via_half 0.05]]
            set origin [idtile::snap [- $cursor $low]]
            set cursor [+ $origin $high $device_space]
            set floor [min $floor [lindex $pad 1] [lindex $poly 1] [lindex $well 1]]
            set ceiling [max $ceiling [+ [lindex $diffusion 3] $diff_tap_space] \
                [+ [lindex $poly 3] $poly_tap_space] [+ [lindex $left_strip 3] $m1_width] \
                [+ [lindex $right_strip 3] $m1_width]]
            lappend placed [dict create name $name origin $origin gate_top $gate_top mirrored $mirrored \
                left_strip [idtile::moved $left_strip $origin 0] right_strip [idtile::moved $right_strip $origin 0] \
                pad [idtile::moved $pad $origin 0] well [idtile::moved $well $origin 0] \
                left_net $left_net right_net $right_net gate_net $gate_net gate_x [+ $origin $gate_x]]
        }
        if {[llength $placed] == $symmetric} {
            set core_right [- $cursor $device_space]
        }
        set left [- $rail_margin]
        set right [+ [- $cursor $device_space] $rail_margin]
        set shift [idtile::snap [/ $core_right -2.0]]
        set moved {}
        foreach device $placed {
            foreach key {left_strip right_strip pad well} {
                dict set device $key [idtile::moved [dict get $device $key] $shift 0]
            }
            dict set device origin [+ [dict get $device origin] $shift]
            dict set device gate_x [+ [dict get $device gate_x] $shift]
            lappend moved $device
        }
        set rail_bottom [idtile::snap $ceiling]
        lappend rows [dict create kind $kind power $power devices $moved left [+ $left $shift] \
            right [+ $right $shift] floor $floor rail_bottom $rail_bottom]
    }

    # Pins of every channel, each a net, an x and the layer that reaches the channel
    set channels {}
    foreach row $rows {
        set pins {}
        lappend pins [list [dict get $row power] [+ [dict get $row left] $rail_pin] m2]
        foreach device [dict get $row devices] {
            foreach side {left right} {
                set net [dict get $device ${side}_net]
                if {$net ne [dict get $row power]} {
                    lappend pins [list $net [idtile::middle [lindex [dict get $device ${side}_strip] 0] \
                        [lindex [dict get $device ${side}_strip] 2]] m2]
                }
            }
            lappend pins [list [dict get $device gate_net] [dict get $device gate_x] m2]
        }
        lappend channels $pins
    }
    foreach capacitor $capacitors {
        foreach pin [dict get $capacitor pins] {
            lset channels 0 end+1 [list {*}[lrange $pin 0 1] m4]
        }
    }

    # Nets that span channels, and the supplies, get a vertical trunk on metal 4
    set spans [dict create]
    set positions [dict create]
    for {set index 0} {$index < [llength $channels]} {incr index} {
        foreach pin [lindex $channels $index] {
            dict lappend spans [lindex $pin 0] $index
            dict lappend positions [lindex $pin 0] [lindex $pin 1]
        }
    }
    set used {}
    foreach pin [lindex $channels 0] {
        if {[lindex $pin 2] eq "m4"} {
            lappend used [lindex $pin 1]
        }
    }
    # Mirrored pairs first, the second of each on the first's mirrored place, then the axis nets
    set trunks [dict create]
    set mirrors [dict create]
    set first [concat {*}$idtile::comp_trunk_pairs $idtile::comp_axis_trunks]
    foreach pair $idtile::comp_trunk_pairs {
        dict set mirrors [lindex $pair 1] [lindex $pair 0]
    }
    set others {}
    foreach net [lsort [dict keys $spans]] {
        if {$net ni $first} {
            lappend others $net
        }
    }
    foreach net [concat $first $others] {
        set indexes [lsort -unique -integer [dict get $spans $net]]
        if {[llength $indexes] < 2 && $net ni {VDD VSS}} {
            continue
        }
        set xs [dict get $positions $net]
        set want [idtile::snap [/ [+ {*}$xs] [llength $xs]]]
        if {[dict exists $mirrors $net] && [dict exists $trunks [dict get $mirrors $net]]} {
            set want [- [dict get $trunks [dict get $mirrors $net]]]
        } elseif {$net in $idtile::comp_axis_trunks} {
            set want 0
        }
        set x [idtile::free_place $want $used $trunk_pitch]
        lappend used $x
        dict set trunks $net $x
    }

    # Tracks of each channel
    set assignments {}
    set track_counts {}
    for {set index 0} {$index < [llength $channels]} {incr index} {
        set intervals [dict create]
        foreach pin [lindex $channels $index] {
            lassign $pin net x
            dict lappend intervals $net $x
        }
        # Run the shield over the paired inputs' pins, on the track next to theirs
        set paired_xs {}
        foreach net $idtile::comp_paired {
            if {[dict exists $intervals $net]} {
                lappend paired_xs {*}[dict get $intervals $net]
                if {[dict exists $trunks $net]} {
                    lappend paired_xs [dict get $trunks $net]
                }
            }
        }
        if {[llength $paired_xs] > 0} {
            dict lappend intervals $idtile::comp_shield {*}$paired_xs
        }
        set entries {}
        foreach net [dict keys $intervals] {
            set xs [dict get $intervals $net]
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            }
            set low [- [min {*}$xs] $track_end]
            set high [+ [max {*}$xs] $track_end]
            if {$high - $low < $track_least} {
                set high [+ $low $track_least]
            }
            if {$net in $idtile::comp_balanced} {
                set high [max $high [- $low]]
                set low [- $high]
            }
            lappend entries [list $net $low $high]
        }
        lassign [idtile::left_edge $entries $segment_space [concat $idtile::comp_paired $idtile::comp_shield]] \
            count tracks
        lappend track_counts $count
        lappend assignments [dict create entries $entries tracks $tracks]
    }

    # Heights, from the capacitors up
    set y [+ $capacitor_top $capacitor_gap]
    set layout_rows {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        set base [idtile::snap [- $y [dict get $row floor]]]
        set rail_y [idtile::snap [+ $base [dict get $row rail_bottom] [/ $rail_width 2.0]]]
        set row_top [+ $rail_y [/ $rail_width 2.0]]
        if {[dict get $row kind] eq "p"} {
            set row_top [+ $row_top $nwell_enclosure]
        }
        set channel_bottom [idtile::snap [+ $row_top $row_gap]]
        set count [lindex $track_counts $index]
        set track_ys {}
        for {set track 0} {$track < $count} {incr track} {
            lappend track_ys [idtile::snap [+ $channel_bottom $track_margin [* $track $track_pitch]]]
        }
        dict set row base $base
        dict set row rail_y $rail_y
        dict set row row_top $row_top
        dict set row track_ys $track_ys
        lappend layout_rows $row
        set y [+ $channel_bottom [* 2 $track_margin] [* [max 0 [- $count 1]] $track_pitch] $row_gap]
    }
    set content_top [- $y $row_gap]

    load idcomp
    box values 0 0 0 0

    # Capacitors
    foreach capacitor $capacitors {
        idtile::place_turned idcomp_[dict get $capacitor name] [dict get $capacitor x] [dict get $capacitor y] \
            [dict get $capacitor mirrored]
    }

    # Devices, rails, wells and pins of each row
    set pin_ys {}
    for {set index 0} {$index < [llength $layout_rows]} {incr index} {
        set row [lindex $layout_rows $index]
        set base [dict get $row base]
        set rail_y [dict get $row rail_y]
        set left [dict get $row left]
        set right [dict get $row right]
        set ys {}
        foreach device [dict get $row devices] {
            set x [dict get $device origin]
            set y [- $base [dict get $device gate_top]]
            idtile::place_turned idcomp_[dict get $device name] $x $y [dict get $device mirrored]

            # Sources and drains to the rail or to a pin
            foreach side {left right} {
                lassign [idtile::moved [dict get $device ${side}_strip] 0 $base] strip_left strip_bottom strip_right strip_top
                set strip_x [idtile::middle $strip_left $strip_right]
                if {[dict get $device ${side}_net] eq [dict get $row power]} {
                    idtile::rect m1 $strip_left $strip_bottom $strip_right $rail_y
                } else {
                    set pin_y [- $strip_top $via_half [idtile::rule via1_metal_end]]
                    idtile::via1_upright $strip_x $pin_y
                    lappend ys [list [dict get $device ${side}_net] $strip_x $pin_y]
                }
            }

            # Gate pad out to its pin
            lassign [idtile::moved [dict get $device pad] 0 $base] pad_left pad_bottom pad_right pad_top
            set gate_x [dict get $device gate_x]
            set pin_y [idtile::middle $pad_bottom $pad_top]
            idtile::rect m1 [min $pad_left [- $gate_x $via_half 0.05]] $pad_bottom \
                [max $pad_right [+ $gate_x $via_half 0.05]] $pad_top
            idtile::via1 $gate_x $pin_y
            lappend ys [list [dict get $device gate_net] $gate_x $pin_y]
        }

        # Rail, and the row's well
        idtile::tap_strip [expr {[dict get $row kind] eq "n" ? "p" : "n"}] $left [- $rail_y [/ $rail_width 2.0]] \
            $right [+ $rail_y [/ $rail_width 2.0]]
        idtile::via1 [+ $left $rail_pin] $rail_y
        lappend ys [list [dict get $row power] [+ $left $rail_pin] $rail_y]
        if {[dict get $row kind] eq "p"} {
            set well_bottom $rail_y
            foreach device [dict get $row devices] {
                set well_bottom [min $well_bottom [+ $base [lindex [dict get $device well] 1]]]
            }
            idtile::rect nwell [- $left $nwell_enclosure] $well_bottom [+ $right $nwell_enclosure] [dict get $row row_top]
        }
        lappend pin_ys $ys
    }

    # Capacitor pins rise on metal 4 to the first channel
    set capacitor_pins {}
    foreach capacitor $capacitors {
        foreach pin [dict get $capacitor pins] {
            lappend capacitor_pins $pin
        }
    }

    # Tracks, stubs and trunks
    set track_spans [dict create]
    for {set index 0} {$index < [llength $layout_rows]} {incr index} {
        set row [lindex $layout_rows $index]
        set track_ys [dict get $row track_ys]
        set assignment [lindex $assignments $index]
        foreach entry [dict get $assignment entries] {
            lassign $entry net low high
            set track_y [lindex $track_ys [dict get $assignment tracks $net]]
            idtile::hwire m3 $low $high $track_y $track_width
            dict lappend track_spans $net $track_y
        }
        foreach pin [lindex $pin_ys $index] {
            lassign $pin net x pin_y
            set track_y [lindex $track_ys [dict get $assignment tracks $net]]
            idtile::vwire m2 $x $pin_y $track_y $m2_width
            idtile::via2 $x $track_y
        }
        if {$index == 0} {
            foreach pin $capacitor_pins {
                lassign $pin net x pin_y
                set track_y [lindex $track_ys [dict get $assignment tracks $net]]
                idtile::vwire m4 $x [- $pin_y 0.3] $track_y 0.3
                idtile::via3 $x $track_y
            }
        }
    }

    # Content extent
    set content_left 0
    set content_right 0
    foreach capacitor $capacitors {
        set content_left [min $content_left [lindex [dict get $capacitor outline] 0]]
        set content_right [max $content_right [lindex [dict get $capacitor outline] 2]]
    }
    foreach row $layout_rows {
        set content_left [min $content_left [- [dict get $row left] $nwell_enclosure]]
        set content_right [max $content_right [+ [dict get $row right] $nwell_enclosure]]
    }
    foreach assignment $assignments {
        foreach entry [dict get $assignment entries] {
            set content_left [min $content_left [lindex $entry 1]]
            set content_right [max $content_right [lindex $entry 2]]
        }
    }

    # Guard rings, the p-tap ring inside the n-tap ring
    set ring_left [idtile::snap [- $content_left $ring_margin $ring_width]]
    set ring_right [idtile::snap [+ $content_right $ring_margin $ring_width]]
    set ring_bottom [idtile::snap [- 0 $ring_margin $ring_width]]
    set ring_top [idtile::snap [+ $content_top $ring_margin $ring_width]]
    set band [+ $ring_gap [* 2 $well_width] $ring_width]
    set well_left [- $ring_left $band]
    set well_bottom [- $ring_bottom $band]
    set well_right [+ $ring_right $band]
    set well_top [+ $ring_top $band]
    set tap_left [+ $well_left $well_width]
    set tap_bottom [+ $well_bottom $well_width]
    set tap_right [- $well_right $well_width]
    set tap_top [- $well_top $well_width]
    idtile::ring p $ring_left $ring_bottom $ring_right $ring_top $ring_width
    idtile::well_ring $well_left $well_bottom $well_right $well_top [+ [* 2 $well_width] $ring_width]
    idtile::ring n $tap_left $tap_bottom $tap_right $tap_top $ring_width

    # Trunks, the supplies' up to their rings
    foreach net [dict keys $trunks] {
        set x [dict get $trunks $net]
        set ys [dict get $track_spans $net]
        set low [min {*}$ys]
        set high [max {*}$ys]
        if {$net eq "VSS"} {
            set high [- $ring_top [/ $ring_width 2.0]]
            idtile::stack $x $high
        } elseif {$net eq "VDD"} {
            set high [- $tap_top [/ $ring_width 2.0]]
            idtile::stack $x $high
        }
        idtile::vwire m4 $x $low $high 0.3
        foreach track_y $ys {
            idtile::via3 $x $track_y
        }
    }

    # Ports
    idtile::label VSS m1 [idtile::middle $ring_left $ring_right] [+ $ring_bottom [/ $ring_width 2.0]]
    idtile::label VDD m1 [idtile::middle $tap_left $tap_right] [+ $tap_bottom [/ $ring_width 2.0]]
    for {set index 0} {$index < [llength $layout_rows]} {incr index} {
        set track_ys [dict get [lindex $layout_rows $index] track_ys]
        set assignment [lindex $assignments $index]
        foreach entry [dict get $assignment entries] {
            lassign $entry net low high
            if {$net in $idtile::comp_ports} {
                idtile::label $net m3 [+ $low 0.2] [lindex $track_ys [dict get $assignment tracks $net]]
                set idtile::comp_ports [lsearch -all -inline -not -exact $idtile::comp_ports $net]
            }
        }
    }
    if {[llength $idtile::comp_ports] > 0} {
        error "idcomp: no track for the ports $idtile::comp_ports"
    }

    # Routing of the paired and axis nets, which must mirror each other
    foreach net [concat {*}$idtile::comp_trunk_pairs $idtile::comp_axis_trunks] {
        puts "idcomp: trunk $net [dict get $trunks $net]"
    }
    foreach net $idtile::comp_paired {
        for {set index 0} {$index < [llength $assignments]} {incr index} {
            set assignment [lindex $assignments $index]
            foreach entry [dict get $assignment entries] {
                lassign $entry name low high
                if {$name eq $net} {
                    puts "idcomp: track $net channel $index index [dict get $assignment tracks $net] from $low to $high"
                }
            }
        }
    }

    # Placement figures, which the guard-ring check is compared with
    set width [- $well_right $well_left]
    set height [- $well_top $well_bottom]
    puts "idcomp: devices $device_count"
    foreach {kind left bottom right top} [list p-tap $ring_left $ring_bottom $ring_right $ring_top \
            n-tap $tap_left $tap_bottom $tap_right $tap_top] {
        puts "idcomp: $kind ring inner box [+ $left $ring_width] [+ $bottom $ring_width] [- $right $ring_width] [- $top $ring_width]"
    }
    puts "idcomp: area [format %.1f [* $width $height]] um2 ([format %.2f $width] x [format %.2f $height] um)"
}
"""
