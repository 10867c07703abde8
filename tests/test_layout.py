"""Layout generator tests."""

import copy
import re

import pytest

from anaprint import layout
from anaprint.layout import array
from anaprint.design import DesignError, load_sizes

READ_BACK = """\
gds read ../gds/idarray.gds
load idarray
select top cell
expand
flatten idarray_flat
load idarray_flat
extract do local
extract no capacitance
extract no coupling
extract all
ext2spice lvs
ext2spice -o idarray_flat.spice
puts "read-back finished"
"""


@pytest.fixture(scope="module")
def sizes():
    return load_sizes()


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
    (folder / "read_back.tcl").write_text(READ_BACK)
    layout.run_magic(folder / "read_back.tcl", folder / "read_back.log")
    netlist = (folder / "idarray_flat.spice").read_text()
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
