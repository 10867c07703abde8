"""Settle bench and its hand model"""

import copy
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from anaprint import design, equations, kit, models, netlist, ngspice
from anaprint.benches import front, shared

CASES = Path(__file__).parent / "cases"
CASE = CASES / "settle_run"


@pytest.fixture(scope="module")
def sizes():
    return design.load_sizes(design.SIZES_FILE, design.load_design())


@pytest.fixture
def case_sizes():
    # The settle case's netlist holds 0.42 um devices, as the hand sizes of the first landing do
    small = copy.deepcopy(design.load_sizes(design.ROOT / "designs" / "idtile" / "hand_sizes.yaml"))
    small["array"]["rows"] = 1
    small["array"]["columns"] = 2
    return small


def figures(lines):
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


# Deck

def test_committed_deck_equals_the_generator(sizes):
    print("comparing benches/settle.sp with the generator")
    assert front.SETTLE_DECK.read_text() == front.render_settle(sizes)
    print("comparing benches/sweep.sp with the generator")
    assert front.SWEEP_DECK.read_text() == front.render_sweep(sizes)
    print("comparing benches/level.sp with the generator")
    assert front.LEVEL_DECK.read_text() == front.render_level(sizes)


def test_sweep_visits_every_address_once_in_order(sizes):
    deck = front.render_sweep(sizes)
    assert "while step < 64" in deck
    assert f"tran 0.1n {64 * shared.bit_ns(sizes):.12g}n" in deck


def test_chain_holds_the_first_level_step_and_every_group_step(sizes):
    chain = shared.settle_addresses(sizes)
    print("address chain:", chain)
    assert chain[:3] == [0, 1, 7]
    pairs = set(zip(chain, chain[1:]))
    assert {(7, 8), (15, 16), (23, 24), (31, 32), (39, 40), (47, 48), (55, 56), (63, 0)} <= pairs


def wave(deck: str, source: str) -> list[tuple[float, str]]:
    line = next(text for text in deck.splitlines() if text.startswith(source + " "))
    tokens = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(tokens[i].rstrip("n")), tokens[i + 1]) for i in range(0, len(tokens), 2)]


def level_at(points: list[tuple[float, str]], time: float) -> str:
    value = points[0][1]
    for when, level in points:
        if when <= time:
            value = level
    return value


def test_selects_break_before_make_on_both_polarities(sizes):
    print("checking the select edges of the step from address 0 to 1")
    deck = front.render_settle(sizes)
    bit = front.settle_hold_ns(sizes)
    off_done = bit + shared.EDGE_NS
    on_start = off_done + shared.GAP_NS
    old, old_n = wave(deck, "Vcol0"), wave(deck, "Vcol0_n")
    new, new_n = wave(deck, "Vcol1"), wave(deck, "Vcol1_n")

    # Old switch fully off before the new one starts
    assert (level_at(old, off_done), level_at(old_n, off_done)) == ("0", "{vdd}")
    assert (level_at(new, on_start), level_at(new_n, on_start)) == ("0", "{vdd}")
    assert (level_at(new, on_start + shared.EDGE_NS), level_at(new_n, on_start + shared.EDGE_NS)) == ("{vdd}", "0")
    assert (bit, "{vdd}") in old and (on_start, "{vdd}") in new_n


def test_every_step_is_held_for_at_least_a_microsecond(sizes):
    fast = copy.deepcopy(sizes)
    fast["bit_rate_mbps"] = 5
    print("settle hold at 5 Mbit/s:", front.settle_hold_ns(fast), "ns")
    assert front.settle_hold_ns(fast) == 1000
    assert "let hold = 1000e-9" in front.render_settle(fast)
    slow = copy.deepcopy(sizes)
    slow["bit_rate_mbps"] = 0.5
    assert front.settle_hold_ns(slow) == 2000


# Hold on the schematic core

def test_slow_load_node_fails_the_settling_limit(tmp_path):
    # Simulate rather than read a recorded log, so that a change of the deck's settings or of its
    # measurement meets the slow case. Take the hand sizes, whose 103 kOhm load with 600 fF is the
    # case of the second review.
    hand = design.load_sizes(design.ROOT / "designs" / "idtile" / "hand_sizes.yaml")
    netlist.write(hand, tmp_path / "cells")
    deck = tmp_path / "settle.sp"
    deck.write_text(front.render_settle(hand, capacitor_ff=600))
    print("running the settle bench of the hand sizes with 600 fF on LD at tt with mismatch seed 1")
    setup = ngspice.kit_setup(design.load_design(), tmp_path / "cells")
    result = ngspice.run(deck, setup, ["tt"], [1], build=tmp_path)[0]
    worst = max(result.figures["t_settle_ns"])
    print(f"worst settling with 600 fF: {worst:.1f} ns")
    assert worst > 200


def test_end_of_hold_equals_the_operating_point(sizes, tmp_path):
    # Simulate both decks, as the operating point is the second simulation that checks the final value
    assert shared.settle_addresses(sizes)[-1] == 0
    setup = ngspice.kit_setup(design.load_design())
    print("running the settle bench and the level bench at tt")
    settle = ngspice.run(front.SETTLE_DECK, setup, ["tt"], None, build=tmp_path)[0]
    level = ngspice.run(front.LEVEL_DECK, setup, ["tt"], None, build=tmp_path)[0]
    assert settle.figures["address"][-1] == 0
    held, point = settle.figures["ld_v"][-1], level.figures["ld_v"][0]
    print(f"LD at the end of the hold at address 0: {held} V, operating point {point} V")
    assert abs(held - point) < 0.1e-3

    # Hold the load current of the mux on-resistance to the operating point's supply current
    load, supply = -settle.figures["load_a"][-1] * 1e6, level.figures["idd_ua"][0]
    print(f"load current at the end of the hold at address 0: {load:.5g} uA, operating point {supply:.5g} uA")
    assert load == pytest.approx(supply, rel=0.005)


# Measurement in the deck, on a synthetic exponential

TAU_NS = 10.0


SYNTHETIC_SETTINGS = {"step_ns": 0.1, "maximum_step_ns": 2}


def synthetic_deck(sizes, levels: list[float]) -> str:
    addresses = shared.settle_addresses(sizes)
    bit = front.settle_hold_ns(sizes)
    assert len(levels) == len(addresses)
    points = ["0n", f"{(1.8 - levels[0]) / 100e3:.9g}"]
    for index in range(1, len(levels)):
        points += [f"{index * bit:.10g}n", f"{(1.8 - levels[index - 1]) / 100e3:.9g}",
                   f"{index * bit + 0.01:.10g}n", f"{(1.8 - levels[index]) / 100e3:.9g}"]
    drains = [f"R{address} ld d{address} 1e12" for address in sorted(set(addresses))]
    lines = ["* synthetic LD with a 10 ns time constant",
             "Vdd vdd 0 1.8", "Rload vdd ld 100k", "Cld ld 0 100f",
             "Isink ld 0 pwl(" + " ".join(points) + ")",
             "xdut ld stub", ".subckt stub ld", *drains, ".ends stub"]
    # Run the synthetic tail at the settings under which its cases were made, as the test holds the
    # deck's arithmetic. The fit's 13.6 mV case sits 0.25 mV above its limit 5 ns on, so it needs a
    # time point soon after then. The deck's own settings read this tail's tau_ns within 4% and its
    # settling 0.6 ns short (doc/runner.rst).
    settings = SYNTHETIC_SETTINGS
    return "\n".join(lines + front.control(addresses, bit, settings) + [".end"]) + "\n"


def run_ngspice(folder: Path, deck: str) -> str:
    path = folder / "synthetic.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout + result.stderr


@pytest.fixture(scope="module")
def synthetic(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    base = 1.3
    changes = [100, -100, 13.6, -12.8, 1.2, -1.2, 40, -40, 60, -60, -13.6, 12.8, 30, -30, 5, -5, 20]
    levels = [base]
    for change in changes:
        levels.append(levels[-1] + change * 1e-3)
    print("running ngspice on a synthetic exponential")
    run_ngspice(folder, synthetic_deck(sizes, levels))
    return changes, models.read_steps(folder / "run.log")


def test_tail_fit_recovers_the_time_constant(synthetic):
    changes, steps = synthetic
    fitted = [step["tau_ns"] for step in steps if "tau_ns" in step]
    print("fitted tau_ns:", fitted)
    assert fitted and all(abs(tau - TAU_NS) < 0.01 * TAU_NS for tau in fitted)


def test_settling_time_of_rising_and_falling_steps(synthetic):
    changes, steps = synthetic
    for change, step in zip(changes, steps):
        expected = TAU_NS * math.log(abs(change))
        print(f"step of {change} mV: t_settle_ns {step['t_settle_ns']:.3f}, expected {expected:.3f}")
        assert step["t_settle_ns"] == pytest.approx(expected, abs=0.5)
        assert step["level_mv"] == pytest.approx(abs(change), rel=0.01)
        assert step["excursion_mv"] == pytest.approx(abs(change), rel=0.01)


def test_fit_needs_the_tail_above_its_upper_level_after_switching(synthetic):
    changes, steps = synthetic

    # Steps of 13.6 mV are still just above 8 mV five nanoseconds on, steps of 12.8 mV just below
    for change, step in zip(changes, steps):
        after = abs(change) * math.exp(-front.FIT_AFTER_NS / TAU_NS)
        print(f"step of {change} mV: {after:.2f} mV left after the switching, fitted {'tau_ns' in step}")
        assert ("tau_ns" in step) == (after > front.FIT_HIGH_MV)


def test_step_inside_the_band_voids_the_run(sizes, tmp_path):
    print("running ngspice on a chain whose first step stays inside the band")
    levels = [1.3, 1.3008] + [1.3 + 0.05 * (index % 2) for index in range(16)]
    output = run_ngspice(tmp_path, synthetic_deck(sizes, levels))
    assert "Error: settle step 1 shows no excursion beyond the band" in output
    with pytest.raises(models.ModelError):
        models.read_steps(tmp_path / "run.log")


# Hand model

def test_hand_tau_against_a_hand_calculation(case_sizes):
    print("hand model of the settle case at address 1")
    lines = models.settle_figures(CASE, case_sizes, "tt", 1.8)
    found = figures(lines)

    # Load: 2000 ohm/sq over (14 - 0.059) um by (0.35 - 0.056 - 0.067 x 0.34) um, and two heads
    load = 2000 * 13.941 / 0.2712 + 2 * 188.2 / (0.2712 + 1.41)
    assert found["load_kohm"][0] == pytest.approx(load / 1e3, rel=0.001)

    # Node: 100 fF on LD and 2 fF on the group wire, then six nfet terminals of 0.153 fF,
    # five pfet terminals of 0.105 fF, four switch channels of 0.52 fF and the load end of 0.25 fF
    node = 100e-15 + 2e-15 + 6 * 0.153e-15 + 5 * 0.105e-15 + 4 * 0.52e-15 + 0.25e-15
    tau = (20e3 + load) * node
    print(f"hand calculation {tau * 1e9:.3f} ns, model {found['hand_tau_ns'][0]:.3f} ns")
    assert found["node_ff"][0] == pytest.approx(node * 1e15, rel=0.01)
    assert found["hand_tau_ns"][0] == pytest.approx(tau * 1e9, rel=0.01)
    assert found["tau_ratio"] == [pytest.approx(6.51 / (tau * 1e9), rel=0.01)]


def test_hand_settle_takes_the_larger_of_excursion_and_level(case_sizes):
    found = figures(models.settle_figures(CASE, case_sizes, "tt", 1.8))
    first, second = found["hand_tau_ns"]

    # Address 1 has the larger excursion, address 0 the larger level change
    print("hand settling times:", found["hand_t_settle_ns"])
    assert found["hand_t_settle_ns"][0] == pytest.approx(first * math.log(30), rel=1e-4)
    assert found["hand_t_settle_ns"][1] == pytest.approx(second * math.log(200), rel=1e-4)


def test_hand_settle_refuses_a_step_inside_the_band():
    assert models.hand_settle(10e-9, 1.01) == pytest.approx(10e-9 * math.log(1.01))
    with pytest.raises(models.ModelError):
        models.hand_settle(10e-9, 0.99)


def test_off_switches_leave_the_path():
    top, subcircuits = models.read_netlist(CASE / "run.sp", CASE)
    leaves = models.flatten(top, subcircuits, kit.SKY130)
    assert models.selected_path(leaves, 1, 2) == {"ld", "xdut.xmux.group", "xdut.d1"}
    assert models.selected_path(leaves, 0, 2) == {"ld", "xdut.xmux.group", "xdut.d0"}


def test_junction_of_a_drawn_drain():
    coefficients = kit.SKY130.mos_capacitance("nfet", "tt")

    # 0.1218 um2 and 1.42 um at 1.35 V reverse, the sidewall without the 0.42 um gate edge
    bias = 1.35
    expected = (1.35e-3 * 0.1218e-12 / (1 + bias / 0.729) ** 0.44
                + 3.67354204e-11 * 1.0e-6 / (1 + bias / 0.2) ** 9e-4
                + 2.38232788e-10 * 0.42e-6 / (1 + bias / 0.95578) ** 0.8)
    assert coefficients.junction(0.1218, 1.42, 0.42, bias) == pytest.approx(expected, rel=1e-6)
    assert kit.SKY130.mos_capacitance("nfet", "ss").area > coefficients.area > kit.SKY130.mos_capacitance("nfet", "ff").area


# Refused inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(models.ModelError, match="no such netlist"):
        models.read_netlist(tmp_path / "run.sp")


def test_missing_include_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(models.ModelError, match="no such netlist"):
        models.read_netlist(folder / "run.sp", folder)


def test_garbled_netlist_fails():
    print("reading tests/cases/settle_garbled/run.sp")
    with pytest.raises(models.ModelError, match="not a number"):
        models.read_netlist(CASES / "settle_garbled" / "run.sp")


@pytest.mark.parametrize("old, new, message", [
    ("C1 GROUP VSS 2f", "C1 GROUP VSS", "needs two nodes and a value"),
    (".ends mux", "", "has no .ends"),
    ("XRN GROUP ROW0 LD VSS", "XRN GROUP ROW0 LD", "needs 4 nodes"),
    ("xmux D0 D1 LD", "xmux D1 LD", "ports"),
    ("res_xhigh_po_0p35 l=14", "res_xhigh_po_0p35 l=14 w=", "garbled parameter"),
    ("XM0 D0 VG VSS VSS sky130_fd_pr__nfet_01v8", "XM0 D0 VG VSS VSS nfet_unknown", "unknown subcircuit"),
    ("C1 GROUP VSS 2f", "D1 GROUP VSS diode", "unsupported element"),
    ("XC0N D0 COL0 GROUP VSS sky130_fd_pr__nfet_01v8 w=0.42", "XC0N D0 COL0 GROUP VSS sky130_fd_pr__nfet_01v8 w=1000.5", "not a size"),
])
def test_broken_cells_fail(tmp_path, case_sizes, old, new, message):
    folder = copy_case(tmp_path)
    cells = folder / "cells.spice"
    text = cells.read_text()
    assert old in text
    cells.write_text(text.replace(old, new, 1))
    with pytest.raises(models.ModelError, match=message):
        models.settle_figures(folder, case_sizes, "tt", 1.8)


def test_largest_accepted_size_passes(tmp_path, case_sizes):
    folder = copy_case(tmp_path)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("XC0N D0 COL0 GROUP VSS sky130_fd_pr__nfet_01v8 w=0.42",
                                               "XC0N D0 COL0 GROUP VSS sky130_fd_pr__nfet_01v8 w=1000", 1))
    assert models.settle_figures(folder, case_sizes, "tt", 1.8)


@pytest.mark.parametrize("old, new, message", [
    ("mux_ron_kohm = 30\n", "", "has no mux_ron_kohm"),
    ("tau_ns = 6.51", "tau_ns = nan", "tau_ns = nan"),
    ("ld_v = 1.35\nmux_ron_kohm = 20", "ld_v = 1.3x5\nmux_ron_kohm = 20", "not a number"),
    ("Note: Simulation", "Error: no such vector\nNote: Simulation", "no such vector"),
    ("address = 1", "adress = 1", "before any address"),
])
def test_broken_run_log_fails(tmp_path, case_sizes, old, new, message):
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))
    with pytest.raises(models.ModelError, match=message):
        models.settle_figures(folder, case_sizes, "tt", 1.8)


def test_missing_run_log_fails(tmp_path, case_sizes):
    folder = copy_case(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(models.ModelError, match="no such run log"):
        models.settle_figures(folder, case_sizes, "tt", 1.8)


def test_run_log_without_steps_fails(tmp_path, case_sizes):
    folder = copy_case(tmp_path)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(models.ModelError, match="no settle step"):
        models.settle_figures(folder, case_sizes, "tt", 1.8)


def test_post_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    assert models.main(["settle"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert models.main(["other"]) == 2


# Fuller form and the on-resistance check

@pytest.fixture(scope="module")
def device_fit():
    return equations.load_fit("sky130")


def test_fuller_form_against_a_hand_calculation(case_sizes, device_fit):
    found = figures(models.settle_figures(CASE, case_sizes, "tt", 1.8, "tt", device_fit))
    load, node, ro = found["load_kohm"][0] * 1e3, found["node_ff"][0] * 1e-15, found["ro_kohm"][0] * 1e3

    # Address 1: 20 kOhm of mux in series with the cell, both in parallel with the load
    fuller = load * (20e3 + ro) / (load + 20e3 + ro) * node
    print(f"fuller form {found['fuller_tau_ns'][0]:.4f} ns, hand {fuller * 1e9:.4f} ns, ro {ro / 1e3:.1f} kOhm")
    assert found["fuller_tau_ns"][0] == pytest.approx(fuller * 1e9, rel=1e-3)
    assert found["fuller_ratio"] == [pytest.approx(6.51 / (fuller * 1e9), rel=1e-3)]

    # LD at 1.35 V carries 4.37 uA, so the cell's drain sits 87 mV lower, near the nominal level
    drain = 1.35 - (1.8 - 1.35) / load * 20e3
    nominal = equations.cell_ro(device_fit, "tt", 0.78, drain, 0.42, 0.15)
    assert ro == pytest.approx(nominal, rel=0.1)


def set_ron(tmp_path, value: float) -> Path:
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("mux_ron_kohm = 20", f"mux_ron_kohm = {value:.6g}", 1))
    return folder


def test_non_positive_ron_stops_the_post_model(tmp_path, case_sizes, device_fit):
    folder = set_ron(tmp_path, -5)
    with pytest.raises(models.ModelError, match="address 1: mux_ron_kohm = -5 is not positive"):
        models.settle_figures(folder, case_sizes, "tt", 1.8, "tt", device_fit)


@pytest.mark.parametrize("ratio, passes", [(2.99, True), (3.01, False), (1 / 2.99, True), (1 / 3.01, False)])
def test_ron_just_inside_and_past_the_plausible_ratio(tmp_path, case_sizes, device_fit, ratio, passes):
    current = (1.8 - 1.35) / equations.load_resistance(case_sizes)
    model = equations.mux_resistance_below(device_fit, "tt", case_sizes, 1.35, current)
    folder = set_ron(tmp_path, model * ratio / 1e3)
    print(f"mux_ron_kohm {model * ratio / 1e3:.4g} against the model's {model / 1e3:.4g}")
    if passes:
        assert models.settle_figures(folder, case_sizes, "tt", 1.8, "tt", device_fit)
    else:
        with pytest.raises(models.ModelError, match="implausible"):
            models.settle_figures(folder, case_sizes, "tt", 1.8, "tt", device_fit)
