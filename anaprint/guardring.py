"""Guard-ring check of the comparator."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers, (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "xhrpoly": (79, 20),
    "rpm": (86, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
}

# Layers that the check needs. Without the first group no ring of either kind can be found, so
# their absence is a missing guard ring.
RING_LAYERS = ["tap", "psdm", "nsdm", "nwell"]
NEEDED_LAYERS = ["poly", "diff", "licon", "li", "mcon", "met1"]

# Labels as Magic writes them (datatype 5), and pin texts (datatype 16) where a flow puts them
TEXT_LAYERS = {
    "li": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
    "met4": [(71, 5), (71, 16)],
    "met5": [(72, 5), (72, 16)],
}

# The metal stack from li up, with the cut between each pair
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4"), ("met4", "via4", "met5")]

RINGS = [
    # name, implant, in n-well, net it must carry, net it must not carry
    ("p-tap ring", "psdm", False, "VSS", "VDD"),
    ("n-tap ring", "nsdm", True, "VDD", "VSS"),
]

DEVICE_KINDS = ["MOS gate", "MIM capacitor", "resistor"]

SHOWN_OUTSIDE = 5

PREFIX = "guardring:"


class CheckError(RuntimeError):
    """The check cannot run on this input."""


class LayoutFailure(RuntimeError):
    """The layout fails the check before its rings can be judged."""


def layer_text(name):
    layer, datatype = LAYERS[name]
    return f"{name} {layer}/{datatype}"


@dataclass
class Ring:
    """What the check found for one of the two rings."""

    name: str
    description: str
    state: str = "absent"              # closed, open or absent
    polygon: db.Polygon = None
    holes: db.Region = None
    inside: int = 0
    outside: list = field(default_factory=list)
    area_um2: float = 0.0
    inner_box: db.DBox = None
    open_box: db.DBox = None
    open_inside: int = 0
    local_inside: int = 0
    in_well: bool = True
    licons: int = 0
    contacted_layers: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    net_name: str = ""

    @property
    def contacted(self):
        return self.licons > 0 and all(self.contacted_layers.get(name) for name in ("li", "mcon", "met1"))


@dataclass
class Result:
    cell: str
    devices: dict
    device_box: db.DBox
    rings: list
    failures: list
    lines: list

    @property
    def passed(self):
        return not self.failures

    @property
    def device_count(self):
        return sum(region.count() for region in self.devices.values())


# Reading

def read_gds(path):
    """The layout of a GDS file, or CheckError naming why it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    if path.stat().st_size == 0:
        raise CheckError(f"the GDS file {path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read the GDS file {path}: {str(error).splitlines()[0]}") from None
    if layout.cells() == 0:
        raise CheckError(f"the GDS file {path} holds no cell")
    return layout


def find_cell(layout, spec):
    """The cell that spec names: a cell name found anywhere in the hierarchy, or a path of cell
    names from a cell down through its instances (idtile/idcore/idcomp)."""
    names = [name for name in spec.split("/") if name]
    if not names:
        raise CheckError("no cell named")
    cell = layout.cell(names[0])
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells())
        raise CheckError(f"the GDS has no cell {names[0]} (top cells: {tops})")
    for name in names[1:]:
        children = {layout.cell(index).name: layout.cell(index) for index in cell.each_child_cell()}
        if name not in children:
            raise CheckError(f"cell {cell.name} holds no instance of {name}")
        cell = children[name]
    return cell


def flattened(layout, cell):
    """A new layout that holds the cell alone, flattened, under the same name."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    return flat, top


def check_layers(layout):
    """Refuse a GDS that lacks a layer the check needs."""
    present = {(info.layer, info.datatype) for info in
               (layout.get_info(index) for index in layout.layer_indexes())}
    missing = [name for name in RING_LAYERS if LAYERS[name] not in present]
    if missing:
        raise LayoutFailure("guard ring missing (the GDS has no "
                            + ", ".join(layer_text(name) for name in missing) + " at all)")
    missing = [name for name in NEEDED_LAYERS if LAYERS[name] not in present]
    if missing:
        raise CheckError("the GDS has no " + ", ".join(layer_text(name) for name in missing)
                         + " at all, which the check needs")


# Geometry

class Shapes:
    """Flat regions of one cell, by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def index(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.find_layer(layer, datatype)

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.index(name)
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]


def find_devices(shapes):
    """Merged regions of the devices, by kind: each polygon is one device."""
    poly = shapes["poly"]
    gates = (poly & shapes["diff"]).merged()
    capacitors = (shapes["capm"] + shapes["cap2m"]).merged()
    markers = shapes["poly_res"] + shapes["xhrpoly"] + shapes["rpm"]
    resistors = ((poly & markers) - gates).merged()
    # A resistor's poly runs on from the marker to its heads, so take each resistor's whole poly
    resistors = poly.interacting(resistors).merged() if not resistors.is_empty() else resistors
    return {"MOS gate": gates, "MIM capacitor": capacitors, "resistor": resistors}


def count_inside(devices, region):
    return sum(kind.inside(region).count() for kind in devices.values())


def holes_of(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def dbox(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def find_ring(ring, taps, devices, total, dbu):
    """Pick the ring among the merged tap polygons of its kind and say whether it is closed."""
    best = None        # (inside, -area, polygon, holes)
    widest = None      # (inside the bounding box, polygon)
    for polygon in taps.each():
        in_box = count_inside(devices, db.Region(polygon.bbox()))
        if widest is None or in_box > widest[0]:
            widest = (in_box, polygon)
        if polygon.holes():
            holes = holes_of(polygon)
            inside = count_inside(devices, holes)
            key = (inside, -holes.area())
            if best is None or key > best[0]:
                best = (key, polygon, holes)
    closed_inside = best[0][0] if best else 0
    widest_inside = widest[0] if widest else 0
    ring.local_inside = closed_inside
    if best and 2 * closed_inside > total and closed_inside >= widest_inside:
        _, ring.polygon, ring.holes = best
        ring.state = "closed"
        ring.inside = closed_inside
        ring.area_um2 = ring.holes.area() * dbu * dbu
        ring.inner_box = dbox(ring.holes.bbox(), dbu)
        for kind, region in devices.items():
            for polygon in region.not_inside(ring.holes).each():
                ring.outside.append((kind, dbox(polygon.bbox(), dbu).center()))
    elif widest_inside > closed_inside:
        ring.state = "open"
        ring.polygon = widest[1]
        ring.open_box = dbox(widest[1].bbox(), dbu)
        ring.open_inside = widest_inside
    else:
        ring.state = "absent"


# Nets

class Nets:
    """Connectivity of the flat cell through the taps, licon, li and the metal stack."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layout = layout
        self.cell = cell
        self.text_names = []
        l2n = self.l2n

        def make(name):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                index = layout.layer(*LAYERS[name])
            return l2n.make_layer(index, name)

        layers = {name: make(name) for name in
                  ["tap", "psdm", "nsdm", "nwell", "licon", "li", "mcon", "met1", "via", "met2",
                   "via2", "met3", "via3", "met4", "via4", "met5", "capm", "cap2m"]}
        # Taps of either kind are conductors of their own: a p-tap abutting an n-tap is a junction
        layers["ptap"] = layers["tap"] & layers["psdm"]
        layers["ntap"] = layers["tap"] & layers["nsdm"]
        # A cut over a MIM's top plate joins the plate, not the metal under it, to the metal above
        layers["via3_plain"] = layers["via3"] - layers["capm"]
        layers["via3_cap"] = layers["via3"] & layers["capm"]
        layers["via4_plain"] = layers["via4"] - layers["cap2m"]
        layers["via4_cap"] = layers["via4"] & layers["cap2m"]
        for name in ["ptap", "ntap", "via3_plain", "via3_cap", "via4_plain", "via4_cap"]:
            l2n.register(layers[name], name)
        self.layers = layers

        conductors = ["ptap", "ntap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                      "via3_plain", "via3_cap", "met4", "via4_plain", "via4_cap", "met5", "capm", "cap2m"]
        for name in conductors:
            l2n.connect(layers[name])
        for lower, cut, upper in [("ptap", "licon", "li"), ("ntap", "licon", "li"),
                                  ("li", "mcon", "met1"), ("met1", "via", "met2"),
                                  ("met2", "via2", "met3"), ("met3", "via3_plain", "met4"),
                                  ("capm", "via3_cap", "met4"), ("met4", "via4_plain", "met5"),
                                  ("cap2m", "via4_cap", "met5")]:
            l2n.connect(layers[lower], layers[cut])
            l2n.connect(layers[cut], layers[upper])

        # Labels
        for metal, text_layers in TEXT_LAYERS.items():
            for layer, datatype in text_layers:
                index = layout.find_layer(layer, datatype)
                if index is None:
                    continue
                name = f"{metal}_label_{layer}_{datatype}"
                texts = l2n.make_text_layer(index, name)
                l2n.connect(layers[metal], texts)
                self.text_names.append(name)

        l2n.extract_netlist()

    def net_at(self, layer_name, polygon):
        """The net of a polygon on one of the layers."""
        trapezoid = polygon.decompose_trapezoids()[0]
        points = list(trapezoid.each_point())
        x = sum(point.x for point in points) // len(points)
        y = sum(point.y for point in points) // len(points)
        return self.l2n.probe_net(self.layers[layer_name], db.Point(x, y))

    def labels(self, net):
        found = set()
        for name in self.text_names:
            for text in self.l2n.texts_of_net(net, self.l2n.layer_index(name), True).each():
                found.add(text.string)
        return sorted(found)

    def has_shapes(self, net, layer_name):
        return not self.l2n.shapes_of_net(net, self.layers[layer_name], True).is_empty()


# The check

def check(path, cell_spec="idcomp"):
    """Run the check on one GDS and return a Result, or raise CheckError or LayoutFailure."""
    layout = read_gds(path)
    source = find_cell(layout, cell_spec)
    check_layers(layout)
    flat, cell = flattened(layout, source)
    dbu = flat.dbu
    shapes = Shapes(flat, cell)
    lines = [f"GDS {path}, cell {source.name}, flattened"]

    # Devices
    devices = find_devices(shapes)
    total = sum(region.count() for region in devices.values())
    counts = ", ".join(f"{kind}s {devices[kind].count()}" for kind in DEVICE_KINDS)
    if total == 0:
        raise LayoutFailure(f"no device found in {source.name} (poly AND diff, capm, resistor poly)")
    box = db.Box()
    for region in devices.values():
        box += region.bbox()
    device_box = dbox(box, dbu)
    lines.append(f"devices {total} ({counts}) in box {format_box(device_box)}")

    # Rings by their own layers
    nwell = shapes["nwell"]
    rings = []
    for name, implant, in_well, _, _ in RINGS:
        taps = (shapes["tap"] & shapes[implant]).merged()
        if in_well:
            description = f"{layer_text('tap')} AND {layer_text(implant)} inside {layer_text('nwell')}"
        else:
            taps = (taps - nwell).merged()
            description = f"{layer_text('tap')} AND {layer_text(implant)} outside {layer_text('nwell')}"
        ring = Ring(name=name, description=description)
        find_ring(ring, taps, devices, total, dbu)
        if ring.state == "closed" and in_well:
            ring.in_well = (db.Region(ring.polygon) - nwell).is_empty()
        rings.append(ring)

    # Nets and contacts
    if any(ring.polygon is not None for ring in rings):
        nets = Nets(flat, cell)
        for ring, (_, implant, _, _, _) in zip(rings, RINGS):
            if ring.polygon is None:
                continue
            ring.licons = shapes["licon"].interacting(db.Region(ring.polygon)).count()
            net = nets.net_at("ptap" if implant == "psdm" else "ntap", ring.polygon)
            if net is None:
                ring.net_name = "none"
                continue
            ring.labels = nets.labels(net)
            ring.net_name = ", ".join(ring.labels) if ring.labels else f"unlabelled ({net.expanded_name()})"
            ring.contacted_layers = {name: nets.has_shapes(net, name) for name in ("li", "mcon", "met1")}

    for ring in rings:
        lines.extend(describe(ring, total))

    failures = judge(rings, total)
    return Result(cell=source.name, devices=devices, device_box=device_box, rings=rings,
                  failures=failures, lines=lines)


def format_box(box):
    return f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}"


def describe(ring, total):
    lines = [f"{ring.name}: layer {ring.description}"]
    if ring.state == "closed":
        lines.append(f"{ring.name}: closed, inner box {format_box(ring.inner_box)} um, "
                     f"enclosed area {ring.area_um2:.3f} um2, devices inside {ring.inside} of {total}")
        if not ring.in_well:
            lines.append(f"{ring.name}: part of the ring lies outside nwell")
    elif ring.state == "open":
        lines.append(f"{ring.name}: open, a tap shape round {ring.open_inside} of {total} devices "
                     f"({format_box(ring.open_box)} um) has no hole round them, "
                     f"and the best closed one encloses {ring.local_inside}")
    else:
        lines.append(f"{ring.name}: absent, no tap of its kind round the devices"
                     + (f" (the largest closed one encloses {ring.local_inside} of {total})"
                        if ring.local_inside else ""))
    if ring.polygon is not None:
        contacts = contact_text(ring)
        lines.append(f"{ring.name}: net {ring.net_name or 'none'}, "
                     f"{'contacted' if ring.contacted else 'not contacted'} "
                     f"(licon {ring.licons} on the ring" + (f", {contacts} on its net" if contacts else "") + ")")
    for kind, point in ring.outside[:SHOWN_OUTSIDE]:
        lines.append(f"{ring.name}: {kind} outside at {point.x:.3f} {point.y:.3f}")
    if len(ring.outside) > SHOWN_OUTSIDE:
        lines.append(f"{ring.name}: and {len(ring.outside) - SHOWN_OUTSIDE} more devices outside")
    return lines


def contact_text(ring):
    return ", ".join(f"{name} {'yes' if on else 'no'}" for name, on in ring.contacted_layers.items())


def judge(rings, total):
    """The failures, the missing rings first."""
    missing = [f"{ring.name} {ring.state}" for ring in rings if ring.state != "closed"]
    failures = []
    if missing:
        failures.append("guard ring missing (" + ", ".join(missing) + ")")
    for ring, (_, _, _, net, other) in zip(rings, RINGS):
        if ring.state != "closed":
            continue
        if not ring.in_well:
            failures.append(f"{ring.name} not inside an nwell")
        upper = {label.upper() for label in ring.labels}
        if net not in upper or other in upper:
            failures.append(f"{ring.name} on the wrong net (net {ring.net_name}; "
                            f"it must carry {net} and not {other})")
        if not ring.contacted:
            contacts = contact_text(ring)
            failures.append(f"{ring.name} not contacted up to metal 1 (licon {ring.licons}"
                            + (f", {contacts}" if contacts else "") + ")")
    outside = [ring for ring in rings if ring.state == "closed" and ring.outside]
    if outside:
        worst = max(outside, key=lambda ring: len(ring.outside))
        kind, point = worst.outside[0]
        counts = ", ".join(f"{len(ring.outside)} of {total} outside the {ring.name}" for ring in outside)
        failures.append(f"device outside the guard rings ({counts}; {kind} at {point.x:.3f} {point.y:.3f})")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anaprint.guardring",
                                     description="Check the two guard rings of idcomp in a GDS.")
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("--cell", default="idcomp",
                        help="the cell to check: a name found anywhere in the GDS, or a path of "
                             "cell names such as idtile/idcore/idcomp (default idcomp)")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code:
            print(f"{PREFIX} FAIL bad arguments")
        raise
    try:
        result = check(arguments.gds, arguments.cell)
    except LayoutFailure as failure:
        print(f"{PREFIX} FAIL {failure}")
        return 1
    except CheckError as error:
        print(f"{PREFIX} FAIL {error}")
        return 2
    except Exception as error:  # any other error fails the check, never passes it
        print(f"{PREFIX} error: {type(error).__name__}: {error}", file=sys.stderr)
        first = str(error).splitlines()[0] if str(error) else ""
        print(f"{PREFIX} FAIL the check stopped on {type(error).__name__}: {first}")
        return 2
    for line in result.lines:
        print(f"{PREFIX} {line}")
    if result.passed:
        print(f"{PREFIX} pass")
        return 0
    print(f"{PREFIX} FAIL " + "; ".join(result.failures))
    return 1


if __name__ == "__main__":
    sys.exit(main())
