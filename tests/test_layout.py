"""Layout generator tests."""

import copy
import re

import klayout.db as db
import pytest

from anaprint import equations, layout
from anaprint.layout import array, bias, comp
from anaprint.layout.rules import LayoutError
from anaprint.design import DesignError, check_sizes, load_sizes
from copies import build_comparator, patched_copy

READ_BACK = """\
gds read ../gds/CELL.gds
load CELL
select top cell
expand
flatten CELL_flat
load CELL_flat
extract do local
extract no capacitance
extract no coupling
extract all
ext2spice lvs
ext2spice -o CELL_flat.spice
puts "read-back finished"
"""

RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"


@pytest.fixture(scope="module")
def sizes():
    return load_sizes()


def read_back(folder, cell):
    """The flat ext2spice netlist of the GDS that Magic wrote for one cell."""
    (folder / "read_back.tcl").write_text(READ_BACK.replace("CELL", cell))
    layout.run_magic(folder / "read_back.tcl", folder / "read_back.log")
    return (folder / f"{cell}_flat.spice").read_text()


def devices(netlist):
    """(drain, gate, source, body) of every nfet in an ext2spice netlist."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sky130_fd_pr__nfet_01v8" in words:
            found.append(tuple(words[1:5]))
    return found


def test_array_has_its_cells_and_a_dummy_ring(sizes, tmp_path):
    rows, columns = sizes["array"]["rows"], sizes["array"]["columns"]
    folder = tmp_path / "layout"
    folder.mkdir()

    # Draw the array
    print("drawing idarray in Magic")
    (folder / "idarray.tcl").write_text(array.script(sizes))
    layout.run_magic(folder / "idarray.tcl", folder / "idarray.log")
    assert (tmp_path / "gds" / "idarray.gds").is_file(), f"no GDS; see {folder / 'idarray.log'}"

    # Extract the GDS that Magic wrote
    print("extracting the GDS of idarray")
    netlist = read_back(folder, "idarray")
    found = devices(netlist)

    # Count cells and dummies
    dummies = [terminals for terminals in found if set(terminals) == {"VSS"}]
    cells = [terminals for terminals in found if terminals not in dummies]
    drains = set()
    for drain, gate, source, body in cells:
        assert gate == "VG" and body == "VSS"
        assert "VSS" in (drain, source)
        drains.add(source if drain == "VSS" else drain)
    ring = (rows + 2) * (columns + 2) - rows * columns
    print(f"{len(found)} devices, {len(cells)} cells on {len(drains)} drains, {len(dummies)} dummies")
    assert len(found) == (rows + 2) * (columns + 2)
    assert len(dummies) == ring
    assert drains == {f"D{address}" for address in range(rows * columns)}


def resistors(netlist):
    """(end, end, length) of every res_xhigh_po in an ext2spice netlist."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and RESISTOR in words:
            length = next(float(word[2:]) for word in words if word.startswith("l="))
            found.append((words[1], words[2], length))
    return found


def series(units, start):
    """The nets along a chain of resistors from one net, which must neither branch nor loop."""
    nets = [start]
    left = list(units)
    while True:
        steps = [unit for unit in left if nets[-1] in unit[:2]]
        if not steps:
            return nets
        assert len(steps) == 1, f"the chain branches at {nets[-1]}"
        first, second, _ = steps[0]
        left.remove(steps[0])
        nets.append(second if first == nets[-1] else first)


def test_bias_script_takes_its_sizes(sizes):
    text = bias.script(sizes)
    match = re.search(r"proc idtile::idbias_defaults \{\} \{\s*return \{([^}]*)\}", text)
    assert match, "idbias.tcl has no defaults"
    words = match.group(1).split()
    found = {name: float(value) for name, value in zip(words[::2], words[1::2])}
    expected = {
        "w": sizes["load"]["width_um"],
        "reference_l": sizes["bias"]["reference_length_um"],
        "nfet_w": sizes["bias"]["reference_width_um"],
        "nfet_l": sizes["array"]["cell_length_um"],
        "unit_l": sizes["bias"]["divider_unit_length_um"],
        "upper": sizes["bias"]["divider_upper_units"],
        "lower": sizes["bias"]["divider_lower_units"],
    }
    for name, value in expected.items():
        print(f"idbias.tcl: {name} = {found.get(name)}, sizes give {value}")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("counts", [None, (2, 6), (4, 3)])
def test_bias_divider_has_its_units(sizes, tmp_path, counts):
    variant = copy.deepcopy(sizes)
    if counts is not None:
        variant["bias"]["divider_upper_units"], variant["bias"]["divider_lower_units"] = counts
    check_sizes(variant)
    upper = variant["bias"]["divider_upper_units"]
    lower = variant["bias"]["divider_lower_units"]
    unit = variant["bias"]["divider_unit_length_um"]
    reference = variant["bias"]["reference_length_um"]
    folder = tmp_path / "layout"
    folder.mkdir()

    # Draw the bias generator
    print(f"drawing idbias with {upper} upper and {lower} lower units in Magic")
    (folder / "idbias.tcl").write_text(bias.script(variant))
    layout.run_magic(folder / "idbias.tcl", folder / "idbias.log")
    assert (tmp_path / "gds" / "idbias.gds").is_file(), f"no GDS; see {folder / 'idbias.log'}"

    # Check that both chains share one centroid
    log = (folder / "idbias.log").read_text()
    match = re.search(r"idbias: divider units from left to right ([UL ]+)\n", log)
    assert match, f"no order of units; see {folder / 'idbias.log'}"
    order = match.group(1).split()
    centroids = {letter: sum(slot for slot, each in enumerate(order) if each == letter) / order.count(letter)
                 for letter in "UL"}
    print(f"units {' '.join(order)}, centroids {centroids['U']} and {centroids['L']}")
    assert (order.count("U"), order.count("L")) == (upper, lower)
    # Allow the middle unit its half slot where two odd chains share an even row
    slack = 0.5 * (1 / upper + 1 / lower) if upper % 2 == 1 and lower % 2 == 1 else 0.0
    assert abs(centroids["U"] - centroids["L"]) <= slack + 1e-9

    # Extract the GDS that Magic wrote
    print("extracting the GDS of idbias")
    netlist = read_back(folder, "idbias")
    found = resistors(netlist)
    references = [each for each in found if "VG" in each[:2]]
    units = [each for each in found if each not in references]
    print(f"{len(found)} resistors, {len(references)} on VG and {len(units)} in the divider")
    assert [(set(each[:2]), each[2]) for each in references] == [({"VDD", "VG"}, pytest.approx(reference))]
    assert len(units) == upper + lower
    assert all(each[2] == pytest.approx(unit) for each in units)

    # Follow the divider from VDD
    nets = series(units, "VDD")
    tap = nets.index("VREF") if "VREF" in nets else None
    print(f"divider: {len(nets) - 1} units from VDD to {nets[-1]}, with VREF after {tap}")
    assert nets[-1] == "VSS" and len(nets) == upper + lower + 1
    assert tap == upper

    # Diode-connected reference nfet
    nfets = devices(netlist)
    print(f"nfets {nfets}")
    assert len(nfets) == 1
    drain, gate, source, body = nfets[0]
    assert gate == "VG" and body == "VSS" and {drain, source} == {"VG", "VSS"}


@pytest.mark.parametrize("section, entry, value", [
    ("array", "cell_width_um", "wide"),
    ("array", "rows", 7.5),
    ("mux", "length_um", None),
    ("mux", "row_pfet_width_um", -0.42),
    ("load", "length_um", None),
    ("array", "columns", True),
])
def test_emitter_names_a_bad_size(sizes, section, entry, value):
    garbled = copy.deepcopy(sizes)
    if value is None:
        del garbled[section][entry]
    else:
        garbled[section][entry] = value
    print(f"layout scripts with {section}.{entry} " + ("left out" if value is None else f"= {value!r}"))
    with pytest.raises(DesignError, match=re.escape(f"{section}.{entry}")):
        layout.scripts(garbled)


def test_emitter_names_a_missing_section(sizes):
    garbled = copy.deepcopy(sizes)
    del garbled["load"]
    with pytest.raises(DesignError, match=r"load\.width_um"):
        layout.scripts(garbled)


# Comparator

def test_comparator_places_every_device_once(sizes):
    placed = comp.placed_names()
    found = comp.devices(sizes)
    print(f"{len(placed)} placed, {len(found)} in the netlist")
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted(found)


def test_comparator_refuses_a_device_that_no_row_places(sizes, monkeypatch):
    rows = [(kind, [name for name in names if name != "XMT"]) for kind, names in comp.ROWS]
    monkeypatch.setattr(comp, "ROWS", rows)
    with pytest.raises(LayoutError, match="missing \\['XMT'\\]"):
        comp.script(sizes)


def test_comparator_refuses_a_device_in_the_wrong_row(sizes, monkeypatch):
    rows = [(kind, list(names)) for kind, names in comp.ROWS]
    rows[0][1].append("XMAZ")
    rows[1][1].remove("XMAZ")
    monkeypatch.setattr(comp, "ROWS", rows)
    with pytest.raises(LayoutError, match="XMAZ has its body on VDD"):
        comp.script(sizes)


def test_comparator_halves_mirror_each_other():
    # Each device or capacitor on X's side has its copy on XR's side at the mirrored place of its row
    pairs = {"XMPA": "XMPB", "XMAZ": "XMAZR", "XMLA": "XMLB", "XCS": "XCSR", "XCSH": "XCSHR", "XCOUTR": "XCOUT"}
    rows = [comp.CAPACITORS] + [names for _, names in comp.ROWS]
    for left, right in pairs.items():
        row = next(names for names in rows if left in names)
        symmetric = [name for name in row if name in pairs or name in pairs.values() or name == "XMT"]
        print(f"{left} and {right} in {symmetric}")
        assert right in row
        assert symmetric.index(left) == len(symmetric) - 1 - symmetric.index(right)
        assert left not in comp.MIRRORED and right in comp.MIRRORED


def test_comparator_takes_its_sizes(sizes):
    changed = copy.deepcopy(sizes)
    changed["comparator"]["pair_width_um"] = 2.5
    changed["comparator"]["sampling_side_um"] = 6.5
    text = comp.script(changed)
    assert "{XMPA sky130_fd_pr__nfet_01v8 nfet 2.5 0.5 MIRROR X TAIL 0 0}" in text
    assert "{XCS X LD 6.5 0}" in text


@pytest.fixture(scope="module")
def comparator_gds(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("idcomp")
    layout_dir = folder / "layout"
    layout.write_scripts(sizes, layout_dir)
    print("drawing idcomp in Magic")
    layout.run_magic(layout_dir / "idcomp.tcl", layout_dir / "idcomp.log")
    gds = folder / "gds" / "idcomp.gds"
    assert gds.is_file(), f"no GDS; see {layout_dir / 'idcomp.log'}"
    return gds


def test_comparator_inputs_are_routed_as_mirror_images(comparator_gds):
    log = (comparator_gds.parent.parent / "layout" / "idcomp.log").read_text()
    trunks = dict(re.findall(r"^idcomp: trunk (\S+) (\S+)$", log, re.M))
    tracks = {}
    for net, channel, index, low, high in re.findall(
            r"^idcomp: track (\S+) channel (\d+) index (\d+) from (\S+) to (\S+)$", log, re.M):
        tracks[net, channel] = (int(index), float(low), float(high))
    print(f"trunks {trunks}, tracks {tracks}")
    assert float(trunks["X"]) < 0 and float(trunks["XR"]) == pytest.approx(-float(trunks["X"]), abs=0.001)
    assert float(trunks["OUT"]) == pytest.approx(-float(trunks["OUTR"]), abs=0.001)
    assert float(trunks["MIRROR"]) == pytest.approx(0, abs=0.001)
    channels = {channel for net, channel in tracks if net == "X"}
    assert channels == {channel for net, channel in tracks if net == "XR"} and len(channels) == 2
    for channel in channels:
        index, low, high = tracks["X", channel]
        assert tracks["XR", channel] == (index, pytest.approx(-high, abs=0.001), pytest.approx(-low, abs=0.001))


def drawn_against_model(gds, model):
    """The drawn extents of a cell's GDS, and its area model's, as printed."""
    drawn = db.Layout()
    drawn.read(str(gds))
    box = drawn.top_cell().dbbox()
    print(f"drawn {box.width():.2f} x {box.height():.2f} um, model {model['width_um']:.2f} x {model['height_um']:.2f} um")
    return box, model


def test_comparator_area_follows_its_model(sizes, comparator_gds):
    box, model = drawn_against_model(comparator_gds, equations.comparator_extent(sizes))
    assert box.width() == pytest.approx(model["width_um"], abs=0.01)
    assert box.height() == pytest.approx(model["height_um"], rel=0.05)


def test_no_wire_crosses_a_capacitor(comparator_gds):
    # Only the capacitors' own pins, which leave their plates upward on metal 4, may touch a MIM
    drawn = db.Layout()
    drawn.read(str(comparator_gds))
    top = drawn.top_cell()
    capacitors = db.Region(top.begin_shapes_rec(drawn.layer(89, 44)))
    assert capacitors.count() == 6
    for layer in ((70, 20), (72, 20)):
        wires = db.Region(top.shapes(drawn.layer(*layer)))
        print(f"layer {layer[0]}/{layer[1]} of the top cell over the capacitors: {wires.interacting(capacitors).count()}")
        assert wires.interacting(capacitors).is_empty()
    dbu = drawn.dbu
    for wire in db.Region(top.shapes(drawn.layer(71, 20))).interacting(capacitors).each():
        plate = capacitors.interacting(db.Region(wire)).bbox()
        box = wire.bbox()
        print(f"metal 4 pin {box.left * dbu:.2f} to {box.right * dbu:.2f} um leaves a plate at {plate.top * dbu:.2f} um")
        assert box.width() < plate.width() / 4
        assert box.bottom > plate.top - 0.5 / dbu


@pytest.mark.xfail(strict=True, reason="listed miss tests:layout:bias_area in signoff/pending")
def test_bias_area_follows_its_model(sizes, tmp_path):
    folder = tmp_path / "layout"
    folder.mkdir()
    print("drawing idbias in Magic")
    (folder / "idbias.tcl").write_text(bias.script(sizes))
    layout.run_magic(folder / "idbias.tcl", folder / "idbias.log")
    box, model = drawn_against_model(tmp_path / "gds" / "idbias.gds", equations.bias_extent(sizes))
    assert box.width() == pytest.approx(model["width_um"], abs=0.01)
    assert box.height() == pytest.approx(model["height_um"], abs=0.01)


def test_cap_shorted_patch_joins_the_plates_in_the_layout(tmp_path):
    patched_copy(tmp_path, "cap_shorted.patch")
    build_comparator(tmp_path)
    print("extracting the faulted idcomp")
    netlist = read_back(tmp_path / "build" / "layout", "idcomp")
    side = f"l={load_sizes()['comparator']['sampling_side_um']:g}"
    sampling = [line.split() for line in netlist.splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line and side in line]
    print(f"sampling-size capacitors: {[words[1:3] for words in sampling]}")
    assert len(sampling) == 2
    assert ["LD", "LD"] in [words[1:3] for words in sampling]
