"""Cell netlist writer"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from anaprint import design, netlist
from anaprint.kit import KitError
from copies import patched_copy

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def texts():
    return netlist.render(design.load_sizes())


def devices(text: str, model: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X") and f" {model} " in line]


def test_committed_netlists_equal_the_writer(texts):
    print("comparing cells/*.spice with a fresh render")
    for cell, text in texts.items():
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == text, cell


def test_array_has_one_cell_for_each_address(texts):
    cells = devices(texts["idarray"], "sky130_fd_pr__nfet_01v8")
    assert len(cells) == 64
    assert [cell[1] for cell in cells] == [f"D{index}" for index in range(64)]
    assert all(cell[2:5] == ["VG", "VSS", "VSS"] for cell in cells)
    sizes = design.load_sizes()
    width, length = sizes["array"]["cell_width_um"], sizes["array"]["cell_length_um"]
    assert all(cell[6:8] == [f"w={width:g}", f"l={length:g}"] for cell in cells)


def test_sources_and_drains_carry_the_drawn_diffusion():
    # A 0.42 um device draws 0.29 um of diffusion on each side: 0.1218 um2 and 1.42 um
    assert netlist.mos(0.42, 0.15) == "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    assert netlist.mos(2.5, 0.2) == "w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58"


def test_mux_joins_each_drain_to_its_group_and_each_group_to_the_load_node(texts):
    text = texts["idmux"]
    nfets = devices(text, "sky130_fd_pr__nfet_01v8")
    pfets = devices(text, "sky130_fd_pr__pfet_01v8")
    assert len(nfets) == len(pfets) == 72

    # Address 8 x row + column
    for nfet in nfets[:64]:
        row, column = map(int, re.fullmatch(r"XC(\d+)_(\d+)N", nfet[0]).groups())
        assert nfet[1:5] == [f"D{8 * row + column}", f"COL{column}", f"GROUP{row}", "VSS"]
    for pfet in pfets[:64]:
        row, column = map(int, re.fullmatch(r"XC(\d+)_(\d+)P", pfet[0]).groups())
        assert pfet[1:5] == [f"D{8 * row + column}", f"COL{column}_N", f"GROUP{row}", "VDD"]
    for row, (nfet, pfet) in enumerate(zip(nfets[64:], pfets[64:])):
        assert nfet[1:5] == [f"GROUP{row}", f"ROW{row}", "LD", "VSS"]
        assert pfet[1:5] == [f"GROUP{row}", f"ROW{row}_N", "LD", "VDD"]


def test_load_runs_from_the_supply_to_the_load_node(texts):
    length = design.load_sizes()["load"]["length_um"]
    assert f"XR0 VDD LD VSS sky130_fd_pr__res_xhigh_po_0p35 l={length:g}" in texts["idload"]


def test_front_and_core_files_stand_alone(texts):
    front = texts["idfront"]
    for cell in ("idarray", "idmux", "idload", "idfront"):
        assert f".subckt {cell}" in front and f".ends {cell}" in front
    assert ".subckt idcomp" not in front and ".subckt idbias" not in front
    core = texts["idcore"]
    for cell in ("idarray", "idmux", "idload", "idfront", "idbias", "idcomp", "idcore"):
        assert f".subckt {cell}" in core and f".ends {cell}" in core
    sizes = design.load_sizes()
    assert netlist.front_ports(sizes)[:4] == ["VDD", "VSS", "VG", "LD"] and len(netlist.front_ports(sizes)) == 36
    ports = netlist.core_ports(sizes)
    assert "VG" not in ports and ports[-5:] == ["STORE_N", "LATCH", "REG", "REG_N", "DOUT"] and len(ports) == 40


def test_sampling_capacitor_has_its_top_plate_on_the_preamplifier_input(texts):
    side = design.load_sizes()["comparator"]["sampling_side_um"]
    assert f"XCS X LD sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}" in texts["idcomp"]


def nodes_of(text: str, name: str) -> list[str]:
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[1:]


def test_reference_input_carries_the_preamplifier_inputs_capacitors_and_switch(texts):
    print("capacitors and storage switches of X and XR")
    comparator = texts["idcomp"]
    for name in ("XCS", "XCSH", "XCSR", "XCSHR", "XCOUT", "XCOUTR"):
        assert nodes_of(comparator, name)[2] == "sky130_fd_pr__cap_mim_m3_1"
    assert nodes_of(comparator, "XCS")[3:] == nodes_of(comparator, "XCSR")[3:]
    assert nodes_of(comparator, "XCSH")[3:] == nodes_of(comparator, "XCSHR")[3:]
    assert nodes_of(comparator, "XCOUT")[3:] == nodes_of(comparator, "XCOUTR")[3:]
    assert nodes_of(comparator, "XCSR")[:2] == nodes_of(comparator, "XCSHR")[:2] == ["XR", "VSS"]

    # Give the three storage switches one size, each gated by STORE_N
    switches = {name: nodes_of(comparator, name) for name in ("XMAZ", "XMAZR", "XMOR")}
    assert switches["XMAZ"][:4] == ["VREF", "STORE_N", "X", "VDD"]
    assert switches["XMAZR"][:4] == ["OUT", "STORE_N", "XR", "VDD"]
    assert switches["XMOR"][:4] == ["OUT", "STORE_N", "OUTR", "VDD"]
    assert len({" ".join(nodes[4:]) for nodes in switches.values()}) == 1


def test_latch_compares_the_output_with_its_stored_copy(texts):
    comparator = texts["idcomp"]
    assert nodes_of(comparator, "XML1")[:3] == ["SIDE_P", "OUTR", "SOURCE"]
    assert nodes_of(comparator, "XML2")[:3] == ["SIDE_N", "OUT", "SOURCE"]

    # Keep X, LD's side, off OUT, on the mirror's diode
    assert nodes_of(comparator, "XMPA")[:2] == ["MIRROR", "X"]
    assert nodes_of(comparator, "XMPB")[:2] == ["OUT", "XR"]
    assert nodes_of(comparator, "XMLA")[:2] == ["MIRROR", "MIRROR"]
    assert " VREF " not in " ".join(line for line in comparator.splitlines() if line.startswith(("XML", "XMP")))


def test_latch_outputs_drive_inverters_alone(texts):
    print("loads of DECIDE and DECIDE_N")
    comparator = texts["idcomp"]
    for node in ("DECIDE", "DECIDE_N"):
        gates = [line.split()[0] for line in comparator.splitlines() if line.startswith("X") and line.split()[2] == node]
        outside = [name for name in gates if not name.startswith("XML")]
        print(f"{node} drives the gates of {gates}")
        assert len(outside) == 2 and all(name.startswith(("XBA", "XBB")) for name in outside)


def test_core_draws_the_bias_generator_and_comparator_first(texts):
    instances = [line.split()[0] for line in texts["idcore"].split(".subckt idcore")[1].splitlines()
                 if line.startswith("x")]
    print(f"idcore instances in order: {instances}")
    assert instances == ["xbias", "xcomp", "xfront"]


def test_bias_generator_divides_vdd_with_equal_units(texts):
    sizes = design.load_sizes()
    bias = sizes["bias"]
    units = [line.split() for line in texts["idbias"].splitlines() if line.startswith(("XRUPPER", "XRLOWER"))]
    print(f"{len(units)} divider units: {[unit[0] for unit in units]}")
    assert len(units) == bias["divider_upper_units"] + bias["divider_lower_units"]
    assert all(unit[-1] == f"l={bias['divider_unit_length_um']:g}" for unit in units)

    # Follow the chain from VDD through VREF to VSS, with every unit's body on VSS
    chain = [unit[1] for unit in units] + [units[-1][2]]
    assert all(first[2] == second[1] for first, second in zip(units, units[1:]))
    assert all(unit[3] == "VSS" for unit in units)
    assert chain[0] == "VDD" and chain[-1] == "VSS"
    assert chain.index("VREF") == bias["divider_upper_units"]


def test_mirror_is_the_low_threshold_pfet(texts):
    mirror = [line.split() for line in texts["idcomp"].splitlines() if line.startswith(("XMLA", "XMLB"))]
    print(mirror)
    assert len(mirror) == 2
    assert all(line[5] == "sky130_fd_pr__pfet_01v8_lvt" for line in mirror)


def test_widths_follow_the_sizes():
    sizes = design.load_sizes()
    sizes["mux"]["row_pfet_width_um"] = 1.26
    text = netlist.render(sizes)["idmux"]
    column = f"w={sizes['mux']['column_pfet_width_um']:g}"
    assert all(pfet[6] == "w=1.26" for pfet in devices(text, "sky130_fd_pr__pfet_01v8")[64:])
    assert all(pfet[6] == column for pfet in devices(text, "sky130_fd_pr__pfet_01v8")[:64])


def test_no_multiplier_on_own_subcircuits(texts):
    for text in texts.values():
        for line in text.splitlines():
            assert not re.match(r"^\s*x\S*\s.*\bm\s*=", line, re.IGNORECASE), line


def test_unknown_kit_fails():
    sizes = design.load_sizes()
    sizes["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        netlist.render(sizes)


def test_cap_shorted_patch_joins_the_sampling_capacitors_plates(texts, tmp_path):
    patched_copy(tmp_path, "cap_shorted.patch")
    script = "from anaprint import design, netlist; print(netlist.render(design.load_sizes())['idcomp'], end='')"
    faulted = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, check=True, capture_output=True,
                             text=True).stdout
    print("faulted idcomp rendered from the patched copy")

    # The capacitor stays, and one resistor of 1 ohm joins its two nets
    added = [line for line in faulted.splitlines() if line not in texts["idcomp"].splitlines()]
    removed = [line for line in texts["idcomp"].splitlines() if line not in faulted.splitlines()]
    assert removed == []
    assert [line.split() for line in added] == [["RSHORTED", "X", "LD", "1"]]
    capacitor = next(line.split() for line in faulted.splitlines() if line.startswith("XCS "))
    assert capacitor[1:3] == ["X", "LD"]
