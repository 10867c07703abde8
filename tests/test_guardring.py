"""Guard-ring check tests."""

import re
import subprocess
import sys

import klayout.db as db
import pytest

from anaprint import guardring, layout
from anaprint.design import load_sizes
from copies import build_comparator, patched_copy

CELL = "idcomp"
MISSING = "guard ring missing"

# Margin round a ring's tap band, in um, that takes in its implant (0.125 um past the tap) and
# its contacts, but stays clear of the other ring (at least 0.31 um of n-well enclosure and
# p-tap spacing away)
MARGIN_UM = 0.1
# Height of the gap cut through a ring, in um
GAP_UM = 1.0

RING_IMPLANT = {"p": "psdm", "n": "nsdm"}
RING_NET = {"p": "VSS", "n": "VDD"}
RING_NAME = {"p": "p-tap ring", "n": "n-tap ring"}


# The generator's GDS

def build_idcomp(folder):
    """Draw idcomp with the project's layout generator in Magic; its GDS and Magic log."""
    sizes = load_sizes()
    layout_dir = folder / "layout"
    layout.write_scripts(sizes, layout_dir)
    script = layout_dir / f"{CELL}.tcl"
    log = layout_dir / f"{CELL}.log"
    print(f"drawing {CELL} in Magic from {script}")
    layout.run_magic(script, log)
    gds = folder / "gds" / f"{CELL}.gds"
    assert gds.is_file() and gds.stat().st_size > 0, f"Magic wrote no {gds}; see {log}"
    return gds, log


@pytest.fixture(scope="session")
def idcomp(tmp_path_factory):
    return build_idcomp(tmp_path_factory.mktemp("idcomp"))


@pytest.fixture(scope="session")
def idcomp_gds(idcomp):
    return idcomp[0]


# Running the check

def run_check(gds, cell=CELL):
    """Run the check as its command does; its exit status and printed lines."""
    print(f"guard-ring check on {gds.name}, cell {cell}")
    done = subprocess.run([sys.executable, "-m", "anaprint.guardring", str(gds), "--cell", cell],
                          capture_output=True, text=True, timeout=300, check=False)
    print(done.stdout, end="")
    if done.stderr:
        print(done.stderr, end="")
    lines = done.stdout.splitlines()
    assert lines, "the check printed nothing"
    return done.returncode, lines


def assert_fails(gds, *words, cell=CELL):
    status, lines = run_check(gds, cell)
    last = lines[-1]
    assert last.startswith("guardring: FAIL "), last
    assert status != 0
    for word in words:
        assert word in last, f"{word!r} not in {last!r}"
    return status, lines


# Copies made with klayout.db

def flat_copy(gds):
    """The generator's idcomp, flattened into a layout of its own."""
    source = db.Layout()
    source.read(str(gds))
    return guardring.flattened(source, source.cell(CELL))


def index(target, name):
    return target.layer(*guardring.LAYERS[name])


def region(target, cell, name):
    return db.Region(cell.shapes(index(target, name))).merged()


def um(target, value):
    return int(round(value / target.dbu))


def ring_polygon(target, cell, kind):
    """The ring of one kind as the test finds it: the widest merged tap polygon of its implant
    (outside n-well for the p-tap ring) that has a hole."""
    taps = region(target, cell, "tap") & region(target, cell, RING_IMPLANT[kind])
    if kind == "p":
        taps -= region(target, cell, "nwell")
    rings = [polygon for polygon in taps.merged().each() if polygon.holes()]
    assert rings, f"the generator's {CELL} has no closed {RING_NAME[kind]}"
    return max(rings, key=lambda polygon: polygon.bbox().area())


def hole_box(polygon):
    box = db.Box()
    for hole in range(polygon.holes()):
        box += db.Polygon(list(polygon.each_point_hole(hole))).bbox()
    return box


def replace(target, cell, name, new):
    shapes = cell.shapes(index(target, name))
    shapes.clear()
    shapes.insert(new)


def subtract(target, cell, names, cut):
    for name in names:
        replace(target, cell, name, region(target, cell, name) - cut)


def write(target, path):
    target.write(str(path))
    print(f"wrote {path}")
    return path


def leave_out(gds, kind, path):
    """A copy without one ring: its tap, implant, contacts and li and metal 1 on it."""
    target, cell = flat_copy(gds)
    band = db.Region(ring_polygon(target, cell, kind))
    grown = band.sized(um(target, MARGIN_UM))
    subtract(target, cell, ["tap", RING_IMPLANT[kind], "licon", "li", "mcon"], grown)
    subtract(target, cell, ["met1"], band)
    return write(target, path)


def cut_gap(gds, kind, path):
    """A copy with a gap through every layer of one ring, half way up its left side."""
    target, cell = flat_copy(gds)
    ring = ring_polygon(target, cell, kind)
    outer, inner = ring.bbox(), hole_box(ring)
    margin = um(target, MARGIN_UM)
    middle = outer.center().y
    half = um(target, GAP_UM / 2)
    gap = db.Region(db.Box(outer.left - margin, middle - half, inner.left + margin, middle + half))
    print(f"gap {gap.bbox()} through the {RING_NAME[kind]}")
    for layer in target.layer_indexes():
        shapes = cell.shapes(layer)
        if shapes.is_empty() or target.get_info(layer).datatype in (5, 16):
            continue
        cut = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(cut)
    return write(target, path)


def relabel(gds, old, new, path):
    """A copy with every label old renamed new."""
    target, cell = flat_copy(gds)
    count = 0
    for layer in target.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text_string == old:
                shape.text_string = new
                count += 1
    print(f"renamed {count} labels {old} to {new}")
    assert count, f"no label {old} in {CELL}"
    return write(target, path)


def link_rings(gds, path):
    """A copy with a metal 1 link from the p-tap ring's net to the n-tap ring's net."""
    target, cell = flat_copy(gds)
    nets = guardring.Nets(target, cell)
    corners = {}
    for kind in ("p", "n"):
        ring = ring_polygon(target, cell, kind)
        net = nets.net_at(f"{kind}tap", ring)
        assert net is not None, f"no net on the {RING_NAME[kind]}"
        # Metal 1 of the ring's net over the ring itself
        metal = nets.l2n.shapes_of_net(net, nets.layers["met1"], True).merged()
        metal = metal.interacting(db.Region(ring).sized(um(target, MARGIN_UM)))
        assert not metal.is_empty(), f"no metal 1 of the {RING_NAME[kind]}'s net over it"
        corners[kind] = [point for polygon in metal.each() for point in polygon.each_point_hull()]

    # Join the nearest corners of the two by a horizontal and a vertical bar
    start, end = min(((inner, outer) for inner in corners["p"] for outer in corners["n"]),
                     key=lambda pair: pair[0].distance(pair[1]))
    half = um(target, 0.15)
    link = db.Region()
    link.insert(db.Box(min(start.x, end.x) - half, start.y - half, max(start.x, end.x) + half, start.y + half))
    link.insert(db.Box(end.x - half, min(start.y, end.y) - half, end.x + half, max(start.y, end.y) + half))
    print(f"metal 1 link from {start} to {end}")
    cell.shapes(index(target, "met1")).insert(link)
    return write(target, path)


def device_outside(gds, path):
    """A copy with a poly-over-diff gate drawn 5 um right of the rings."""
    target, cell = flat_copy(gds)
    box = cell.bbox()
    x, y = box.right + um(target, 5), box.center().y
    cell.shapes(index(target, "diff")).insert(db.Box(x, y, x + um(target, 1.0), y + um(target, 0.42)))
    cell.shapes(index(target, "poly")).insert(
        db.Box(x + um(target, 0.43), y - um(target, 0.13), x + um(target, 0.58), y + um(target, 0.55)))
    print(f"gate drawn at {x * target.dbu:.3f} {y * target.dbu:.3f}")
    return write(target, path)


# The clean cell

def test_generator_idcomp_passes(idcomp_gds):
    status, lines = run_check(idcomp_gds)
    assert lines[-1] == "guardring: pass"
    assert status == 0
    for kind in ("p", "n"):
        assert any(line.startswith(f"guardring: {RING_NAME[kind]}: net {RING_NET[kind]}") for line in lines)


def test_flattened_copy_passes(idcomp_gds, tmp_path):
    target, _ = flat_copy(idcomp_gds)
    status, lines = run_check(write(target, tmp_path / "flat.gds"))
    assert lines[-1] == "guardring: pass"
    assert status == 0


def test_idcomp_found_inside_a_larger_top(idcomp_gds, tmp_path):
    target = db.Layout()
    target.read(str(idcomp_gds))
    top = target.create_cell("idwrap")
    top.insert(db.CellInstArray(target.cell(CELL).cell_index(), db.Trans(db.Vector(um(target, 20), 0))))
    gds = write(target, tmp_path / "wrapped.gds")
    for cell in (CELL, f"idwrap/{CELL}"):
        status, lines = run_check(gds, cell)
        assert lines[-1] == "guardring: pass"
        assert status == 0
    assert_fails(gds, "no instance of idload", cell="idwrap/idload")


# Missing and open rings

@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_left_out(idcomp_gds, tmp_path, kind):
    print(f"{CELL} without its {RING_NAME[kind]}")
    gds = leave_out(idcomp_gds, kind, tmp_path / f"no_{kind}_ring.gds")
    _, lines = assert_fails(gds, MISSING, RING_NAME[kind])
    # The other ring still stands and is reported closed
    other = RING_NAME["n" if kind == "p" else "p"]
    assert any(line.startswith(f"guardring: {other}: closed") for line in lines)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_gap_through_ring(idcomp_gds, tmp_path, kind):
    print(f"{CELL} with a gap through its {RING_NAME[kind]}")
    gds = cut_gap(idcomp_gds, kind, tmp_path / f"gap_{kind}_ring.gds")
    assert_fails(gds, MISSING, f"{RING_NAME[kind]} open")


# Wrong net

def test_p_ring_labelled_vdd(idcomp_gds, tmp_path):
    gds = relabel(idcomp_gds, "VSS", "VDD", tmp_path / "vss_as_vdd.gds")
    assert_fails(gds, "p-tap ring on the wrong net")


def test_n_ring_labelled_vss(idcomp_gds, tmp_path):
    gds = relabel(idcomp_gds, "VDD", "VSS", tmp_path / "vdd_as_vss.gds")
    assert_fails(gds, "n-tap ring on the wrong net")


def test_p_ring_linked_to_vdd(idcomp_gds, tmp_path):
    gds = link_rings(idcomp_gds, tmp_path / "linked.gds")
    _, lines = assert_fails(gds, "p-tap ring on the wrong net", "n-tap ring on the wrong net")
    assert MISSING not in lines[-1]


# Contacts

@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_without_contacts(idcomp_gds, tmp_path, kind):
    print(f"{CELL} with no licon on its {RING_NAME[kind]}")
    target, cell = flat_copy(idcomp_gds)
    band = db.Region(ring_polygon(target, cell, kind))
    replace(target, cell, "licon", region(target, cell, "licon").not_interacting(band))
    gds = write(target, tmp_path / f"uncontacted_{kind}_ring.gds")
    _, lines = assert_fails(gds, f"{RING_NAME[kind]} not contacted up to metal 1 (licon 0")
    assert MISSING not in lines[-1]


# Devices

def test_device_outside(idcomp_gds, tmp_path):
    gds = device_outside(idcomp_gds, tmp_path / "outside.gds")
    _, lines = assert_fails(gds, "device outside")
    assert MISSING not in lines[-1]


# Input that the check cannot read

def test_empty_file(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    status, _ = assert_fails(gds, "empty")
    assert status == 2


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"this is not a stream file\n" * 20)
    status, _ = assert_fails(gds, "cannot read")
    assert status == 2


def test_missing_file(tmp_path):
    status, _ = assert_fails(tmp_path / "nothing.gds", "no GDS file")
    assert status == 2


def test_missing_cell(idcomp_gds):
    status, _ = assert_fails(idcomp_gds, "no cell idcompx", cell="idcompx")
    assert status == 2


def test_missing_layer(idcomp_gds, tmp_path):
    target, cell = flat_copy(idcomp_gds)
    target.delete_layer(index(target, "licon"))
    gds = write(target, tmp_path / "no_licon.gds")
    status, _ = assert_fails(gds, "licon 66/44")
    assert status == 2


def test_without_ring_layers(idcomp_gds, tmp_path):
    target, cell = flat_copy(idcomp_gds)
    target.delete_layer(index(target, "tap"))
    gds = write(target, tmp_path / "no_tap.gds")
    assert_fails(gds, MISSING, "tap 65/44")


# A second look: the check's own figures against the generator's
#
# The generator prints each ring's inner box and its device count in its Magic log, from its own
# placement numbers, and counts a device as the check does: one for each gate finger and each MIM
# capacitor.

GENERATOR_BOX = re.compile(r"^idcomp: (p-tap|n-tap) ring inner box "
                           r"(-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)\s*$", re.M)
GENERATOR_DEVICES = re.compile(r"^idcomp: devices (\d+)\s*$", re.M)
CHECK_RING = re.compile(r"^guardring: (p-tap|n-tap) ring: closed, inner box "
                        r"(-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) um, enclosed area ([\d.]+) um2, "
                        r"devices inside (\d+) of (\d+)$", re.M)
CHECK_DEVICES = re.compile(r"^guardring: devices (\d+) ", re.M)


def test_second_look_against_the_generator(idcomp):
    gds, log = idcomp
    text = log.read_text(errors="replace")
    boxes = {kind: [float(value) for value in values] for kind, *values in GENERATOR_BOX.findall(text)}
    devices = GENERATOR_DEVICES.search(text)
    assert set(boxes) == {"p-tap", "n-tap"} and devices is not None, f"no ring or device lines in {log}"
    _, lines = run_check(gds)
    output = "\n".join(lines)
    assert lines[-1] == "guardring: pass"
    found = {kind: values for kind, *values in CHECK_RING.findall(output)}
    count = int(CHECK_DEVICES.search(output).group(1))
    print(f"devices: generator {devices.group(1)}, check {count}")
    assert count == int(devices.group(1))
    for kind, (left, bottom, right, top) in boxes.items():
        assert kind in found, f"the check reports no closed {kind} ring"
        reported = [float(value) for value in found[kind][:4]]
        area, inside, total = float(found[kind][4]), int(found[kind][5]), int(found[kind][6])
        expected = (right - left) * (top - bottom)
        print(f"{kind} ring: generator box {left} {bottom} {right} {top} ({expected:.3f} um2), "
              f"check box {' '.join(found[kind][:4])} ({area:.3f} um2), {inside} of {total} devices")
        assert reported == pytest.approx([left, bottom, right, top], abs=0.005)
        assert area == pytest.approx(expected, abs=0.01)
        assert inside == total == count


# The planted fault

def test_guard_ring_missing_fault_is_caught(tmp_path):
    patched_copy(tmp_path, "guard_ring_missing.patch")
    gds = build_comparator(tmp_path)
    done = subprocess.run([sys.executable, "-m", "anaprint.guardring", str(gds), "--cell", CELL], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300, check=False)
    print(done.stdout, end="")
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1].startswith(f"guardring: FAIL {MISSING}")
