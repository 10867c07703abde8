"""Equation models"""

import copy
import math
import re
import statistics
from pathlib import Path

import numpy as np
import pytest

from anaprint import benches, design, equations, fit, kit, models, netlist, ngspice
from anaprint.layout import rules

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "tests" / "cases" / "fits"
HAND_SIZES = ROOT / "designs" / "idtile" / "hand_sizes.yaml"
CASES = ROOT / "tests" / "cases"

# Hand case: vt0 0.5 V, n 1.5, 0.1 uA a square, lambda 0.1 /V, no DIBL or degradation, 10 uS/um switches
THERMAL_V = 8.617333e-5 * 300.15
SPECIFIC_A = 1e-7


@pytest.fixture(scope="module")
def sizes():
    # Hand calculations use the hand sizes of the first landing, whose cell is the 0.42 x 0.15 um device
    return design.load_sizes(HAND_SIZES)


@pytest.fixture(scope="module")
def hand():
    return equations.load_fit("sky130", FITS / "hand.yaml")


@pytest.fixture(scope="module")
def shipped():
    return equations.load_fit("sky130")


def load_by_hand() -> float:
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    return 2000 * (14 - 0.0592) / width + 2 * 188.2 / (width + 1.41)


# Cell device

def test_cell_current_against_the_square_law(hand):
    # Strong inversion: (VP / 2UT)^2 a square, times 2.8 squares and (1 + lambda VD)
    pinch = (1.1 - 0.5) / 1.5
    expected = SPECIFIC_A * 2.8 * (pinch / (2 * THERMAL_V)) ** 2 * (1 + 0.1 * 1.0)
    current = equations.cell_current(hand, "tt", 1.1, 1.0, 0.42, 0.15)
    print(f"cell current {current:.4g} A, square law {expected:.4g} A")
    assert current == pytest.approx(expected, rel=0.01)


def test_cell_gm_and_ro_against_the_square_law(hand):
    pinch = (1.1 - 0.5) / 1.5
    inversion = (pinch / (2 * THERMAL_V)) ** 2
    gm = SPECIFIC_A * 2.8 * 2 * math.sqrt(inversion) / (2 * THERMAL_V * 1.5) * 1.1
    ro = 1 / (SPECIFIC_A * 2.8 * inversion * 0.1)
    found_gm = equations.cell_gm(hand, "tt", 1.1, 1.0, 0.42, 0.15)
    found_ro = equations.cell_ro(hand, "tt", 1.1, 1.0, 0.42, 0.15)
    print(f"gm {found_gm:.4g} S against {gm:.4g} S, ro {found_ro:.4g} ohm against {ro:.4g} ohm")
    assert found_gm == pytest.approx(gm, rel=0.01)
    assert found_ro == pytest.approx(ro, rel=0.01)


def test_cell_size_outside_the_grid_fails(hand):
    with pytest.raises(equations.FitError, match="cell width = 1.2 is outside the fit's grid"):
        equations.cell_current(hand, "tt", 0.78, 1.0, 1.2, 0.15)


# Switches, load and operating point

def test_mux_resistance_of_two_levels(hand, sizes):
    # Each level is an nfet and a pfet of 0.42 um at 10 uS/um, and the two levels are in series
    expected = 2 / (2 * 1e-5 * 0.42)
    found = equations.mux_resistance(hand, "tt", sizes, 1.0)
    print(f"mux {found:.5g} ohm, hand {expected:.5g} ohm")
    assert found == pytest.approx(expected, rel=1e-6)
    assert equations.mux_resistance_below(hand, "tt", sizes, 1.3, 4e-6) == pytest.approx(expected, rel=1e-6)


def test_load_resistance_against_the_kit_formula(sizes):
    assert equations.load_resistance(sizes) == pytest.approx(load_by_hand(), rel=1e-4)


def test_operating_point_against_a_closed_form(hand, sizes):
    # In saturation with no DIBL the current is a (1 + 0.1 VD), and VD = VDD - I (R + Ron)
    pinch = (0.78 - 0.5) / 1.5
    a = SPECIFIC_A * 2.8 * math.log1p(math.exp(pinch / (2 * THERMAL_V))) ** 2
    series = load_by_hand() + 2 / (2 * 1e-5 * 0.42)
    current = a * (1 + 0.1 * 1.8) / (1 + a * 0.1 * series)
    point = equations.operating_point(hand, "tt", sizes)
    print(f"current {point['current_a']:.5g} A against {current:.5g} A, LD {point['ld_v']:.5f} V")
    assert point["current_a"] == pytest.approx(current, rel=0.005)
    assert point["ld_v"] == pytest.approx(1.8 - current * load_by_hand(), abs=1e-3)


def test_sigma_vth_against_the_kit_coefficient(sizes):
    expected = (3.356e-3 / math.sqrt(0.42 * 0.15) * (0.064 / 0.15 + 0.992) * (0.245 / 0.42 + 0.965)
                * (0.056 / (0.42 * 0.15) + 0.999))
    print(f"sigma(Vth) {equations.sigma_vth(sizes) * 1e3:.2f} mV, hand {expected * 1e3:.2f} mV")
    assert equations.sigma_vth(sizes) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.0554, abs=0.001)


def test_kit_mismatch_terms_are_the_models_own():
    folder = kit.SKY130.combined_library.parent / "continuous"
    print(f"reading the nfet_01v8 mismatch terms from {folder}")
    assert re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3\.356e-03", (folder / "models_global.spice").read_text())
    assert "*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)" in (folder / "models_fet.spice").read_text()


def test_sigma_ld_against_the_linear_hand_form(hand, sizes):
    # Differentiate the closed form of the operating point by the threshold, for a spread of 2 mV
    # that keeps the cell in saturation
    sigma = 2e-3
    series = load_by_hand() + 2 / (2 * 1e-5 * 0.42)

    def current(shift):
        pinch = (0.78 - 0.5 - shift) / 1.5
        a = SPECIFIC_A * 2.8 * math.log1p(math.exp(pinch / (2 * THERMAL_V))) ** 2
        return a * 1.18 / (1 + a * 0.1 * series)

    slope = (current(1e-4) - current(-1e-4)) / 2e-4
    expected = abs(slope) * load_by_hand() * sigma
    found = equations.sigma_ld(hand, "tt", sizes, sigma)
    print(f"sigma of LD {found * 1e3:.2f} mV, linear hand form {expected * 1e3:.2f} mV")
    assert found == pytest.approx(expected, rel=0.05)


def test_sigma_delta_v_of_two_independent_cells(hand, sizes):
    assert equations.sigma_delta_v_hand(1e-4, 1e5, 0.05) == pytest.approx(math.sqrt(2) * 0.5)
    assert equations.sigma_delta_v(hand, "tt", sizes) == pytest.approx(
        math.sqrt(2) * equations.sigma_ld(hand, "tt", sizes), rel=1e-9)


# Node capacitance

def test_node_capacitance_equals_the_netlist_count(shipped, sizes, tmp_path):
    # Count the same node on the schematic netlist, which carries the drawn diffusions, with the wiring as capacitors
    (tmp_path / "idfront.spice").write_text(netlist.render(sizes)["idfront"])
    span = 8 * rules.column_pitch(sizes)
    ports = " ".join(port.lower() for port in netlist.front_ports(sizes))
    (tmp_path / "run.sp").write_text("\n".join([
        "* node count", ".include idfront.spice", f"xdut {ports} idfront", "Cin ld 0 150f",
        f"Cwire_ld ld 0 {6.9e-15 / 34.96 * span:g}", f"Cwire_group xdut.group0 0 {8.7e-15 / 34.96 * span:g}",
        f"Cwire_drain xdut.d0 0 {7.1e-15 / 34.96 * span:g}", ".end", ""]))
    top, subcircuits = models.read_netlist(tmp_path / "run.sp", tmp_path)
    leaves = models.flatten(top, subcircuits, kit.SKY130)
    path = models.selected_path(leaves, 0, 8)
    counted = models.node_capacitance(leaves, path, 0, 8, kit.SKY130, "tt", 1.8, 1.3)
    found = equations.node_capacitance(shipped, "tt", sizes, 1.3, 150e-15)
    print(f"node {found * 1e15:.2f} fF, netlist count {counted * 1e15:.2f} fF")
    assert found == pytest.approx(counted, rel=0.01)
    assert equations.node_capacitance(shipped, "tt", sizes, 1.3, 0.0) == pytest.approx(found - 150e-15, rel=1e-9)


# Settling, storage, supply and area

def test_time_constants_of_both_forms():
    assert equations.tau_specification(33e3, 103e3, 157e-15) == pytest.approx(136e3 * 157e-15)

    # 103 kOhm in parallel with 33 + 220 kOhm
    assert equations.tau_fuller(33e3, 103e3, 220e3, 157e-15) == pytest.approx(73.19e3 * 157e-15, rel=1e-3)


def test_settling_time_of_a_step():
    assert equations.settling_time(20e-9, 0.1) == pytest.approx(20e-9 * math.log(100))
    with pytest.raises(equations.FitError, match="does not leave"):
        equations.settling_time(20e-9, 0.9e-3)


def test_storage_recovery():
    # 100 kOhm on 150 + 50 fF is 20 ns, the kick is 0.75 of 100 mV, and 125 ns is 6.25 tau
    found = equations.storage(100e3, 150e-15, 50e-15, 0.1, 125e-9)
    print(found)
    assert found["tau_store_s"] == pytest.approx(20e-9)
    assert found["kick_v"] == pytest.approx(0.075)
    assert found["reference_error_v"] == pytest.approx(0.075 * math.exp(-6.25))


def test_supply_current_and_energy():
    supply = equations.supply_current(10e-6, 20e-6, 5e-6, 1e-12, 1.8, 40e6)
    assert supply == pytest.approx(107e-6)
    assert equations.energy_per_bit(supply, 1.8, 2.5e6) == pytest.approx(77.04e-12)


def test_area_of_the_hand_sizes_equals_the_drawn_idfront():
    # The first extracted front (then named idcore), of the hand sizes, measured 46.88 um by 49.505 um
    found = equations.area(design.load_sizes(HAND_SIZES))
    print(found)
    assert found["width_um"] == pytest.approx(46.88, abs=0.01)
    assert found["height_um"] == pytest.approx(49.505, abs=0.01)


def test_area_grows_with_the_widest_mux_switches():
    hand = design.load_sizes(HAND_SIZES)
    wide = copy.deepcopy(hand)
    wide["mux"]["row_nfet_width_um"] = 2.5
    wide["mux"]["row_pfet_width_um"] = 4.0

    # Eight mux rows each stack the widest nfet and pfet, so the height grows by 8 x 5.66 um
    assert equations.area(wide)["height_um"] - equations.area(hand)["height_um"] == pytest.approx(45.28, abs=0.01)

    # A narrower column nfet beside the wide row nfet adds nothing
    wide["mux"]["column_nfet_width_um"] = 2.0
    assert equations.area(wide)["height_um"] - equations.area(hand)["height_um"] == pytest.approx(45.28, abs=0.01)


# Fit file

@pytest.mark.parametrize("case, message", [
    ("absent.yaml", "no device fit"),
    ("garbled.yaml", "not readable as YAML"),
    ("nokit.yaml", "made for kit 'nokit', not 'sky130'"),
    ("extra_volt.yaml", "nfet_siemens_per_um does not match the grid"),
])
def test_bad_fit_file_fails(case, message):
    with pytest.raises(equations.FitError, match=message) as error:
        equations.load_fit("sky130", FITS / case)
    assert case in str(error.value)


def test_corner_the_fit_lacks_fails(hand):
    with pytest.raises(equations.FitError, match="no fit for corner 'ss_hot'"):
        equations.cell_current(hand, "ss_hot", 0.78, 1.0, 0.42, 0.15)


def test_committed_fit_was_made_from_the_committed_deck(sizes):
    print("comparing benches/devices.sp with the generator and with the fit's hash")
    assert fit.DEVICES_DECK.read_text() == fit.render_devices(sizes)
    loaded = equations.load_fit("sky130")
    assert (loaded.path.read_text().count(fit.deck_hash()) == 1)
    assert set(loaded.corners) == set(design.all_corners(design.load_design()))


# Against ngspice

def load_levels(shipped, sizes, folder):
    cells = folder / "cells"
    netlist.write(sizes, cells)
    deck = benches.write("level", sizes, folder / "level.sp")
    found = []
    for result in ngspice.run(deck, ngspice.kit_setup(design.load_design(), cells), None, None, build=folder):
        model = equations.operating_point(shipped, result.corner, sizes)["ld_v"]
        print(f"{result.corner}: LD {result.figures['ld_v'][0]:.4f} V, model {model:.4f} V")
        found.append((model, result.figures["ld_v"][0]))
    return found


def test_load_level_of_the_hand_sizes_against_the_level_bench(shipped, sizes, tmp_path):
    for model, simulated in load_levels(shipped, sizes, tmp_path):
        assert model == pytest.approx(simulated, abs=0.05)


def test_load_level_of_the_shipped_sizes_against_the_level_bench(shipped, tmp_path):
    for model, simulated in load_levels(shipped, design.load_sizes(), tmp_path):
        assert model == pytest.approx(simulated, abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss tests:equations:ld_level_chosen in signoff/pending")
def test_load_level_of_the_earlier_chosen_sizes_against_the_level_bench(shipped, tmp_path):
    sizes = design.load_sizes(CASES / "sizes_chosen_before.yaml", design.load_design())
    for model, simulated in load_levels(shipped, sizes, tmp_path):
        assert model == pytest.approx(simulated, abs=0.05)


def test_sigma_vth_over_200_runner_samples(sizes, tmp_path):
    setup = ngspice.kit_setup(design.load_design())
    print("drawing 200 thresholds of a 0.42 x 0.15 um nfet_01v8 at tt")
    results = ngspice.run(CASES / "runner" / "vth.sp", setup, ["tt"], list(range(1, 201)), build=tmp_path)
    spread = statistics.stdev(result.figures["vth"][0] for result in results)
    model = equations.sigma_vth(sizes)
    print(f"sigma over 200 samples {spread * 1e3:.2f} mV, model {model * 1e3:.2f} mV")
    assert spread == pytest.approx(model, rel=0.2)
