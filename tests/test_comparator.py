"""Comparator and bias models"""

import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from anaprint import benches, design, equations, models, ngspice
from anaprint import kit as kits
from anaprint.benches import shared
from waves import wave

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "comparator"

# Hand figures of the shipped comparator at tt: capacitor plates grown by 0.15 um a side,
# the pair's gate of 1 x 0.5 um, and the storage switch, a 0.42 x 0.15 um pfet
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12
SAMPLING_F = 2e-15 * 7.22 ** 2
SHUNT_F = 2e-15 * 10.15 ** 2
PAIR_F = OXIDE_PERMITTIVITY / 4.148e-9 * 1.0 * 0.5 * 1e-12
SWITCH_CHANNEL_F = OXIDE_PERMITTIVITY / 4.23e-9 * 0.42 * 0.15 * 1e-12
SWITCH_OVERLAP_F = (5.248925e-11 + 1.2e-11) * 0.42e-6
STORED_V = 1.309256


@pytest.fixture(scope="module")
def sizes():
    return design.load_sizes(CASE / "sizes.yaml", design.load_design())


@pytest.fixture(scope="module")
def shipped_sizes():
    return design.load_sizes(design.SIZES_FILE, design.load_design())


@pytest.fixture(scope="module")
def shipped():
    return equations.load_fit("sky130")


def hand_charge(overdrive_v: float, vdd: float = 1.8) -> float:
    return SWITCH_CHANNEL_F * overdrive_v / 2 + SWITCH_OVERLAP_F * (vdd - overdrive_v)


def figures(lines: list[str]) -> dict:
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# Capacitors and coupling

def test_capacitors_and_coupling_against_the_kit_formula(sizes):
    print("sampling capacitor, input capacitance and coupling against the kit formula")
    kit = kits.SKY130
    assert kit.capacitance(7.07, 7.07) == pytest.approx(SAMPLING_F, rel=0.02)
    assert equations.sampling_capacitance(kit, sizes) == pytest.approx(SAMPLING_F, rel=0.02)
    assert kit.mos_capacitance("nfet", "tt").channel(1.0, 0.5) == pytest.approx(PAIR_F, rel=0.02)

    # Check the pair's gate apart from the shunt, as it is about a fiftieth of the input
    found = equations.input_capacitance(kit, sizes)
    print(f"input {found * 1e15:.2f} fF, hand {(SHUNT_F + PAIR_F) * 1e15:.2f} fF")
    assert found == pytest.approx(SHUNT_F + PAIR_F, rel=0.02)
    assert found - kit.capacitance(10.0, 10.0) == pytest.approx(PAIR_F, rel=0.02)

    coupling = equations.coupling(kit, sizes)
    print(f"coupling {coupling:.4f}, hand {SAMPLING_F / (SAMPLING_F + SHUNT_F + PAIR_F):.4f}")
    assert coupling == pytest.approx(SAMPLING_F / (SAMPLING_F + SHUNT_F + PAIR_F), rel=0.02)


def test_storage_kick_follows_the_coupling():
    print("storage kick at a coupling of 0.5 against a coupling of 1")
    full = equations.storage(100e3, 150e-15, 50e-15, 0.1, 125e-9, coupling=1.0)
    half = equations.storage(100e3, 150e-15, 50e-15, 0.1, 125e-9, coupling=0.5)
    assert half["kick_v"] == pytest.approx(0.0375)
    assert half["kick_v"] == pytest.approx(full["kick_v"] / 2)
    assert half["reference_error_v"] == pytest.approx(full["reference_error_v"] / 2)
    assert half["tau_store_s"] == pytest.approx(full["tau_store_s"])


# Storage switch and residual offset

def test_switch_overdrive_against_the_fit_table(shipped):
    print(f"storage switch overdrive at {STORED_V} V against the fit's pfet table")
    volts = shipped.grid["switch_volts"]

    # Take the smallest switch's row
    assert shipped.grid["switch_widths"][0] == 0.42 and shipped.grid["switch_lengths"][0] == 0.15
    per_um = shipped.corners["tt"]["pfet_siemens_per_um"][0]

    def conductance(channel_v: float) -> float:
        return float(np.interp(channel_v, volts, per_um)) * 0.42

    slope = (conductance(STORED_V + 0.01) - conductance(STORED_V - 0.01)) / 0.02
    expected = conductance(STORED_V) / slope
    found = equations.switch_overdrive(shipped, "tt", STORED_V, 0.42, 0.15)
    print(f"overdrive {found:.4f} V, hand {expected:.4f} V")
    assert found == pytest.approx(expected, rel=0.02)


def test_injected_charge_against_the_pfet_coefficients():
    print("injected charge of the storage switch against the pfet coefficients")
    found = equations.injected_charge(kits.SKY130, "tt", 0.52, 0.42, 0.15, 1.8)
    print(f"charge {found * 1e15:.4f} fC, hand {hand_charge(0.52) * 1e15:.4f} fC")
    assert found == pytest.approx(hand_charge(0.52), rel=0.02)


def test_residual_offset_against_the_hand_calculation(shipped, sizes):
    print("residual offset against the hand calculation")
    found = equations.residual_offset(shipped, "tt", kits.SKY130, "tt", sizes, STORED_V, 1.8)
    overdrive = equations.switch_overdrive(shipped, "tt", STORED_V, 0.42, 0.15)
    node = SAMPLING_F + SHUNT_F + PAIR_F
    print(f"offset {found['offset_v'] * 1e3:.4f} mV, hand {hand_charge(overdrive) / node * 1e3:.4f} mV")
    assert found["overdrive_v"] == pytest.approx(overdrive, rel=1e-9)
    assert found["charge_c"] == pytest.approx(hand_charge(overdrive), rel=0.02)
    assert found["node_f"] == pytest.approx(node, rel=0.02)
    assert found["offset_v"] == pytest.approx(hand_charge(overdrive) / node, rel=0.02)


@pytest.mark.parametrize("channel_v, passes", [
    (1.74, True),
    (1.75, True),
    (1.76, False),
    (2.5, False),
])
def test_switch_overdrive_at_and_past_the_top_of_the_grid(shipped, channel_v, passes):
    print(f"storage switch overdrive at {channel_v} V, the grid ending at {shipped.grid['switch_volts'][-1]} V")
    if passes:
        assert equations.switch_overdrive(shipped, "tt", channel_v, 0.42, 0.15) > 0
    else:
        with pytest.raises(equations.FitError, match="outside the fit's grid"):
            equations.switch_overdrive(shipped, "tt", channel_v, 0.42, 0.15)


# Decision threshold

def hand_mismatch(width: float, length: float) -> float:
    # The kit's sw_mm_vth0 over the root of the area, with the length, width and area terms of delvto
    return (3.356e-3 / (width * length) ** 0.5 * (0.064 / length + 0.992) * (0.245 / width + 0.965)
            * (0.056 / (width * length) + 0.999))


@pytest.fixture(scope="module")
def wide_latch(sizes):
    wide = copy.deepcopy(sizes)
    wide["comparator"].update(latch_input_width_um=2.0, latch_input_length_um=1.0)
    return wide


def test_latch_offset_against_the_kit_formula(wide_latch):
    print("latch offset of a 2 x 1 um input pair and 0.84 x 0.15 um cross-coupled nfets and pfets")
    pair, cross = hand_mismatch(2.0, 1.0), hand_mismatch(0.84, 0.15)

    # Take the pfet's sw_mm_vth0 over the root of the area, as its delvto gives
    pfet = 5.856e-3 / (0.84 * 0.15) ** 0.5
    expected = (2 * (pair ** 2 + 0.5 ** 2 * (cross ** 2 + pfet ** 2))) ** 0.5
    found = equations.latch_offset_sigma(kits.SKY130, wide_latch)
    print(f"pair {pair * 1e3:.3f} mV, cross-coupled {cross * 1e3:.3f} mV, latch {found * 1e3:.3f} mV, "
          f"hand {expected * 1e3:.3f} mV")
    assert pair == pytest.approx(2.80e-3, rel=0.01)
    assert found == pytest.approx(expected, rel=1e-6)


def test_stored_output_residue_against_the_hand_calculation(shipped, wide_latch):
    print("charge of the output's storage switch over OUTR's capacitor and the latch input")
    overdrive = equations.switch_overdrive(shipped, "tt", STORED_V, 0.42, 0.15)
    node = 2e-15 * 4.15 ** 2 + OXIDE_PERMITTIVITY / 4.148e-9 * 2.0 * 1.0 * 1e-12
    found = equations.stored_output_residue(shipped, "tt", kits.SKY130, "tt", wide_latch, STORED_V, 1.8)
    print(f"residue {found * 1e3:.4f} mV, hand {hand_charge(overdrive) / node * 1e3:.4f} mV")
    assert found == pytest.approx(hand_charge(overdrive) / node, rel=0.03)


def test_residual_sigma_against_the_hand_calculation(wide_latch):
    print("threshold mismatch of the two storage switches over X's node")
    channel = OXIDE_PERMITTIVITY / 4.23e-9 * 0.42 * 0.15 * 1e-12
    charge = channel * 5.856e-3 / (0.42 * 0.15) ** 0.5 / 2
    node = SAMPLING_F + SHUNT_F + OXIDE_PERMITTIVITY / 4.148e-9 * 1.0 * 0.5 * 1e-12
    found = equations.residual_sigma(kits.SKY130, "tt", wide_latch)
    print(f"residual sigma {found * 1e6:.2f} uV, hand {2 ** 0.5 * charge / node * 1e6:.2f} uV")
    assert found == pytest.approx(2 ** 0.5 * charge / node, rel=0.03)


def test_threshold_model_divides_by_gain_and_coupling(shipped, wide_latch):
    found = equations.threshold(shipped, "tt", kits.SKY130, "tt", wide_latch, STORED_V, 1.8)
    gain = equations.preamplifier_gain(shipped, "tt", wide_latch)
    coupling = equations.coupling(kits.SKY130, wide_latch)
    print(f"gain {gain:.2f}, coupling {coupling:.3f}, mean {found['mean_v'] * 1e3:.3f} mV, "
          f"sigma {found['sigma_v'] * 1e3:.3f} mV")
    assert found["residual_v"] == 0
    assert found["mean_v"] == pytest.approx(found["residue_v"] / gain / coupling, rel=1e-9)
    residual = equations.residual_sigma(kits.SKY130, "tt", wide_latch)
    sigma = ((found["latch_sigma_v"] / gain) ** 2 + residual ** 2) ** 0.5 / coupling
    assert found["sigma_v"] == pytest.approx(sigma, rel=1e-9)
    assert 0 < found["mean_v"] and 0 < found["sigma_v"]

    # Check that a larger shunt, with less coupling, moves the threshold out
    loose = copy.deepcopy(wide_latch)
    loose["comparator"]["shunt_side_um"] *= 2
    wider = equations.threshold(shipped, "tt", kits.SKY130, "tt", loose, STORED_V, 1.8)
    assert wider["sigma_v"] > found["sigma_v"] and wider["mean_v"] > found["mean_v"]


# Gate-bias generator

@pytest.mark.parametrize("length, width", [(8.96, 0.35), (24.0, 0.35), (0.5, 1.0)])
def test_poly_resistor_length_inverts_its_resistance(length, width):
    load = kits.SKY130.load()
    resistance = load.resistance(length, width)
    print(f"{length} x {width} um: {resistance / 1e3:.3f} kOhm, back to {load.length(resistance, width):.6f} um")
    assert load.length(resistance, width) == pytest.approx(length, rel=1e-9)


def test_reference_length_against_the_hand_calculation(shipped, sizes):
    print("reference current and resistor length against the hand calculation")
    current = equations.cell_current(shipped, "tt", 0.764, 0.764, 0.57, 0.22)
    assert equations.reference_current(shipped, "tt", sizes, 0.764) == pytest.approx(current, rel=0.02)

    # Solve the load formula
    resistance = (1.8 - 0.764) / current
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    length = 0.0592 + (resistance - 2 * 188.2 / (width + 1.41)) * width / 2000
    found = equations.reference_length(shipped, "tt", sizes)
    print(f"reference resistor {found:.3f} um, hand {length:.3f} um")
    assert found == pytest.approx(length, rel=0.02)


def test_reference_length_returns_to_the_gate_bias(shipped, sizes):
    sized = copy.deepcopy(sizes)
    sized["bias"]["reference_length_um"] = equations.reference_length(shipped, "tt", sizes)
    gate = equations.bias_gate_v(shipped, "tt", sized)
    print(f"gate bias {gate:.5f} V from a {sized['bias']['reference_length_um']:.3f} um resistor")
    assert gate == pytest.approx(sizes["bias"]["gate_v"], abs=1e-3)

    # Check both directions
    longer, shorter = copy.deepcopy(sized), copy.deepcopy(sized)
    longer["bias"]["reference_length_um"] *= 2
    shorter["bias"]["reference_length_um"] /= 2
    assert equations.bias_gate_v(shipped, "tt", longer) < gate - 0.01
    assert equations.bias_gate_v(shipped, "tt", shorter) > gate + 0.01


@pytest.mark.parametrize("gate_v, passes", [(1.79, True), (1.8, False)])
def test_reference_length_just_inside_and_at_the_supply(shipped, sizes, gate_v, passes):
    print(f"reference resistor for a gate bias of {gate_v} V on a 1.8 V supply")
    high = copy.deepcopy(sizes)
    high["bias"]["gate_v"] = gate_v
    if passes:
        assert equations.reference_length(shipped, "tt", high) > 0
    else:
        with pytest.raises(equations.FitError, match="no reference resistor gives a gate bias of 1.8 V"):
            equations.reference_length(shipped, "tt", high)


def test_bias_current_of_the_reference_and_the_divider(shipped, sizes):
    print("bias current against the reference nfet and the divider's units by the kit formula")
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    unit = 2000 * (10 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    expected = equations.cell_current(shipped, "tt", 0.764, 0.764, 0.57, 0.22) + 1.8 / (11 * unit)
    found = equations.bias_current(shipped, "tt", sizes)
    print(f"bias current {found * 1e6:.3f} uA, hand {expected * 1e6:.3f} uA")
    assert found == pytest.approx(expected, rel=0.02)


# Preamplifier

def test_tail_current_scales_past_the_widest_fitted_width(shipped, sizes):
    print("tail current and scaled current past the fit's widest width of 1 um")
    assert shipped.grid["cell_widths"][-1] == 1.0
    expected = equations.cell_current(shipped, "tt", 0.764, 0.5, 1.0, 0.22) * 1.14
    assert equations.tail_current(shipped, "tt", sizes) == pytest.approx(expected, rel=0.02)
    wide = equations.scaled_current(shipped, "tt", 0.764, 0.9, 4.0, 0.22)
    narrow = equations.scaled_current(shipped, "tt", 0.764, 0.9, 1.0, 0.22)
    print(f"4 um {wide * 1e6:.3f} uA, 1 um {narrow * 1e6:.3f} uA")
    assert wide == pytest.approx(4 * narrow, rel=0.02)


def test_scaled_current_refuses_a_length_past_the_grid(shipped):
    print("scaled current at 0.51 um, just past the fit's longest length of 0.5 um")
    assert shipped.grid["cell_lengths"][-1] == 0.5
    with pytest.raises(equations.FitError, match="length"):
        equations.scaled_current(shipped, "tt", 0.764, 0.9, 1.0, 0.51)


def test_preamplifier_gain_is_gm_over_both_output_slopes(shipped, sizes):
    print("preamplifier gain against the pair's gm over half the tail current times both output slopes")
    comparator = sizes["comparator"]
    reference_v = equations.reference_level(sizes, 1.8)
    point = equations.preamplifier_point(shipped, "tt", sizes, reference_v)
    pair = (comparator["pair_width_um"], comparator["pair_length_um"])
    step = 1e-3
    gm = (equations.nfet_current(shipped, "tt", reference_v + step, reference_v, point["tail_v"], *pair)
          - equations.nfet_current(shipped, "tt", reference_v - step, reference_v, point["tail_v"], *pair)) / (2 * step)
    slopes = (equations.output_slope(shipped, "tt", "cell", *pair)
              + equations.output_slope(shipped, "tt", "mirror", comparator["mirror_width_um"],
                                       comparator["mirror_length_um"]))
    found = equations.preamplifier_gain(shipped, "tt", sizes)
    hand = gm / (point["tail_a"] / 2 * slopes)
    print(f"gain {found:.2f}, hand {hand:.2f}")
    assert found == pytest.approx(hand, rel=1e-6)
    assert found != pytest.approx(gm / (point["tail_a"] * slopes), rel=0.2)


def test_preamplifier_gain_against_an_open_loop_simulation(shipped, shipped_sizes, tmp_path):
    # Close the loop once to find XR, then hold XR there and take the small-signal gain from X to OUT
    print("preamplifier gain of the shipped sizes at tt against an open-loop simulation")
    comparator, kit = shipped_sizes["comparator"], kits.SKY130
    reference_v = equations.reference_level(shipped_sizes, 1.8)
    gate_v = equations.bias_gate_v(shipped, "tt", shipped_sizes)
    pair = f"w={comparator['pair_width_um']:g} l={comparator['pair_length_um']:g}"
    mirror = f"w={comparator['mirror_width_um']:g} l={comparator['mirror_length_um']:g}"
    tail = f"w={comparator['tail_width_um']:g} l={shipped_sizes['array']['cell_length_um']:g}"
    nfet, lvt = kit.device("nfet").name, kit.device("pfet_lvt").name
    circuit = [f"Vg vg 0 {gate_v:.6g}", "Vdd vdd 0 1.8",
               f"XMPA mirror x tail 0 {nfet} {pair}", f"XMPB out xr tail 0 {nfet} {pair}",
               f"XMLA mirror mirror vdd vdd {lvt} {mirror}", f"XMLB out mirror vdd vdd {lvt} {mirror}",
               f"XMT tail vg 0 0 {nfet} {tail}"]
    header = kit.header(design.load_design()["corners"]["tt"])

    def simulate(name: str, lines: list[str], control: list[str]) -> str:
        deck = tmp_path / f"{name}.sp"
        text = [f"* {name}", header, *circuit, *lines, ".control", *control, ".endc", ".end"]
        deck.write_text("\n".join(text) + "\n")
        (tmp_path / ".spiceinit").write_text(ngspice.SPICEINIT)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stdout[-2000:]
        return run.stdout

    closed = simulate("closed", [f"Vx x 0 {reference_v:.6g}", "Vloop out xr 0"],
                      ["op", "let held = v(xr)", "print held"])
    held = float(re.search(r"^held = (\S+)", closed, re.MULTILINE).group(1))
    opened = simulate("opened", [f"Vx x 0 {reference_v:.6g} ac 1", f"Vxr xr 0 {held:.9g}"],
                      ["ac lin 1 10 10", "let gain = abs(v(out))", "print gain"])
    simulated = float(re.search(r"^gain = (\S+)", opened, re.MULTILINE).group(1))
    model = equations.preamplifier_gain(shipped, "tt", shipped_sizes)
    print(f"simulated gain {simulated:.2f}, model {model:.2f}, ratio {model / simulated:.2f}")
    assert 0.75 <= model / simulated <= 1.33


# Offset post model

def offset_folder(folder: Path, old: str | None = None, new: str = "") -> Path:
    text = (CASE / "offset_run.log").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    (folder / "run.log").write_text(text)
    return folder


def test_offset_post_model_against_the_hand_offset(tmp_path, shipped, sizes):
    print("offset post model of tests/cases/comparator/offset_run.log at tt")
    found = figures(models.offset_figures(offset_folder(tmp_path), sizes, "tt", 1.8, "tt", shipped))
    print(found)
    overdrive = equations.switch_overdrive(shipped, "tt", STORED_V, 0.42, 0.15)
    hand_mv = hand_charge(overdrive) / (SAMPLING_F + SHUNT_F + PAIR_F) * 1e3
    assert found["switch_overdrive_v"] == pytest.approx(overdrive, rel=1e-5)
    assert found["hand_offset_mv"] == pytest.approx(hand_mv, rel=0.02)
    assert found["residual_ratio"] == pytest.approx(0.665 / found["hand_offset_mv"], rel=1e-5)


def test_missing_offset_log_fails(tmp_path, shipped, sizes):
    print("offset post model on a folder without run.log")
    with pytest.raises(models.ModelError, match="run.log: no such log"):
        models.offset_figures(tmp_path, sizes, "tt", 1.8, "tt", shipped)


@pytest.mark.parametrize("old, new, message", [
    ("residual_offset_mv = 6.650000e-01\n", "", "no residual_offset_mv in the log"),
    ("x_v = 1.309256e+00\n", "", "no x_v in the log"),
    ("6.650000e-01", "0.6x5", "residual_offset_mv is not a number: '0.6x5'"),
    ("6.650000e-01", "nan", "residual_offset_mv is not finite"),
    ("residual_offset_mv = 6.650000e-01\n", "residual_offset_mv = 6.650000e-01\nresidual_offset_mv = 6.650000e-01\n",
     "residual_offset_mv is printed twice"),
    ("x_v = 1.309256e+00\n", "x_v = 1.309256e+00\nError: measure  x_after  find(AT) : out of interval\n",
     "Error: measure  x_after"),
])
def test_broken_offset_log_fails(tmp_path, shipped, sizes, old, new, message):
    print(f"offset post model with {old.strip()!r} made {new.strip()!r}")
    folder = offset_folder(tmp_path, old, new)
    with pytest.raises(models.ModelError, match=message):
        models.offset_figures(folder, sizes, "tt", 1.8, "tt", shipped)


@pytest.mark.parametrize("value, passes", [("0.001", True), ("0.0", False), ("-0.001", False)])
def test_residual_offset_just_past_zero(tmp_path, shipped, sizes, value, passes):
    print(f"offset post model with residual_offset_mv = {value}")
    folder = offset_folder(tmp_path, "6.650000e-01", value)
    if passes:
        found = figures(models.offset_figures(folder, sizes, "tt", 1.8, "tt", shipped))
        assert found["residual_ratio"] == pytest.approx(0.001 / found["hand_offset_mv"], rel=1e-4)
    else:
        with pytest.raises(models.ModelError, match="is not positive"):
            models.offset_figures(folder, sizes, "tt", 1.8, "tt", shipped)


def post(model: str, environment: dict) -> subprocess.CompletedProcess:
    # Run as signoff's post does
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    variables.update(environment)
    return subprocess.run([sys.executable, "-m", "anaprint.models", model], cwd=ROOT, env=variables,
                          capture_output=True, text=True)


def test_offset_post_model_under_signoff_variables(tmp_path):
    print("running python3 -m anaprint.models offset with the signoff variables set")
    run = post("offset", {"SIGNOFF_DIR": str(offset_folder(tmp_path)), "SIGNOFF_PROCESS": "tt",
                          "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"})
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout.splitlines())
    print(found)
    assert found["residual_ratio"] == pytest.approx(0.665 / found["hand_offset_mv"], rel=1e-5)


def test_offset_post_model_outside_signoff_fails(tmp_path):
    print("running python3 -m anaprint.models offset without SIGNOFF_DIR")
    run = post("offset", {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"})
    print(run.stderr.strip())
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr

    print("running python3 -m anaprint.models nosuch")
    assert post("nosuch", {}).returncode == 2


# Kit name

def test_unknown_kit_fails(sizes, shipped):
    print("kit lookups of the made-up kit nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")
    nokit = copy.deepcopy(sizes)
    nokit["kit"] = "nokit"
    for name, call in (("reference_length", lambda: equations.reference_length(shipped, "tt", nokit)),
                       ("bias_gate_v", lambda: equations.bias_gate_v(shipped, "tt", nokit)),
                       ("render_diode", lambda: benches.render_diode(nokit)),
                       ("threshold", lambda: equations.threshold(shipped, "tt", kits.get(nokit["kit"]), "tt", nokit,
                                                                 STORED_V, 1.8))):
        print(f"{name} with kit nokit")
        with pytest.raises(kits.KitError, match="nokit"):
            call()


# Bench decks

def assert_points(found: list[tuple[float, str]], expected: list[tuple[float, str]], tolerance: float) -> None:
    assert [level for _, level in found] == [level for _, level in expected]
    assert [time for time, _ in found] == pytest.approx([time for time, _ in expected], abs=tolerance)


def test_committed_comparator_decks_equal_the_generator(shipped_sizes):
    for name in ("offset", "reference", "diode", "scan", "threshold"):
        print(f"comparing benches/{name}.sp with the generator")
        assert (benches.BENCH_FOLDER / f"{name}.sp").read_text() == benches.RENDERERS[name](shipped_sizes)


def test_reference_deck_measures_every_address_and_prints_its_figures(sizes, tmp_path):
    print("counting the stored levels and the printed figures of the reference deck")
    deck = benches.render_reference(sizes)
    addresses = shared.settle_addresses(sizes)
    stored = re.findall(r"^meas tran (stored\d+) find v\(ld\) at=", deck, re.MULTILINE)
    assert stored == [f"stored{index}" for index in range(len(addresses))]

    printed = [name for line in deck.splitlines() if line.startswith("print ") for name in line.split()[1:]]
    for name in ("reference_error_mv", "kickback_mv", "bit", "step_mv"):
        assert printed.count(name) == len(addresses) - 1
    for name in ("idd_ua", "x_highest_v", "x_lowest_v"):
        assert printed.count(name) == 1

    # Read as the runner does
    path = tmp_path / "reference.sp"
    path.write_text(deck)
    assert ngspice.read_bench(path).cells == ("idcore",)


def test_reference_phases_follow_the_timing_table(sizes):
    print("phase edges of the first bit of the reference deck")
    assert (sizes["bit_rate_mbps"], sizes["cycles_per_bit"]) == (2.75, 16)
    cycle = 1000 / 2.75 / 16
    deck = benches.render_reference(sizes)
    bits = len(shared.settle_addresses(sizes))
    high = "{vdd}"

    # Check the first bit's edges
    latch, store, register = wave(deck, "Vlatch"), wave(deck, "Vstore_n"), wave(deck, "Vreg")
    for found in (latch, store, register):
        assert len(found) == 1 + 4 * bits
    assert_points(latch[:5], [(0, "0"), (9 * cycle, "0"), (9 * cycle + 0.2, high),
                              (10 * cycle - 0.2, high), (10 * cycle, "0")], 1e-3)
    assert_points(store[:5], [(0, high), (10 * cycle + 1, high), (10 * cycle + 1.2, "0"),
                              (15 * cycle - 0.2, "0"), (15 * cycle, high)], 1e-3)
    assert_points(register[:5], [(0, "0"), (9.5 * cycle, "0"), (9.5 * cycle + 0.2, high),
                                 (10 * cycle - 1.2, high), (10 * cycle - 1, "0")], 1e-3)

    # Check the register's complement
    swap = {"0": high, high: "0"}
    assert wave(deck, "Vreg_n") == [(time, swap[level]) for time, level in register]


def test_offset_deck_holds_the_latch_and_stores_once(sizes):
    print("phases and readings of the offset deck")
    cycle = 1000 / 2.75 / 16
    deck = benches.render_offset(sizes)
    assert "Vlatch latch 0 0" in deck.splitlines()
    assert_points(wave(deck, "Vstore_n"), [(0, "{vdd}"), (10 * cycle + 1, "{vdd}"), (10 * cycle + 1.2, "0"),
                                           (15 * cycle - 0.2, "0"), (15 * cycle, "{vdd}")], 1e-3)

    # Check both readings of X
    before = float(re.search(r"^meas tran x_v find v\(xdut\.xcomp\.x\) at=(\S+)n$", deck, re.MULTILINE).group(1))
    after = float(re.search(r"^meas tran x_after find v\(xdut\.xcomp\.x\) at=(\S+)n$", deck, re.MULTILINE).group(1))
    assert 10 * cycle + 1.2 < before < 15 * cycle - 0.2
    assert after == pytest.approx(16 * cycle, abs=1e-3)


def test_diode_deck_holds_the_reference_at_the_gate_bias(sizes):
    print("gate bias and size of the diode deck's reference nfet")
    for gate_v in (sizes["bias"]["gate_v"], 0.7):
        biased = copy.deepcopy(sizes)
        biased["bias"]["gate_v"] = gate_v
        lines = benches.render_diode(biased).splitlines()
        source = next(line for line in lines if line.startswith("Vg "))
        assert source.split()[1:3] == ["vg", "0"] and float(source.split()[3]) == gate_v
    assert "XMREF vg vg 0 0 sky130_fd_pr__nfet_01v8 w=0.57 l=0.22 " in benches.render_diode(sizes)


# Against ngspice

def test_offset_bench_against_the_post_model(shipped, shipped_sizes, tmp_path):
    print("running benches/offset.sp at tt")
    result = ngspice.run(ROOT / "benches" / "offset.sp", ngspice.kit_setup(design.load_design()), ["tt"], None,
                         build=tmp_path)[0]
    offset = result.figures["residual_offset_mv"][0]
    found = figures(models.offset_figures(result.log.parent, shipped_sizes, "tt", 1.8, "tt", shipped))
    print(f"residual offset {offset:.4f} mV at X = {result.figures['x_v'][0]:.4f} V, "
          f"hand {found['hand_offset_mv']:.4f} mV, ratio {found['residual_ratio']:.3f}")
    assert offset > 0
    assert 0.5 <= found["residual_ratio"] <= 2


# Bits of a schematic run

RESOLVED_MV = 10


def test_latched_bits_follow_the_settled_steps_at_the_rated_timing(tmp_path):
    # Simulate rather than read a recorded log, as the bits must follow the comparator that ships.
    # Take two seeds and hold 16 judged steps a seed, since seed 1 of the 10 Mbit/s sizes leaves
    # only 15 of its 17 steps past the resolution.
    print("reference bench on idcore's schematic, seeds 1 and 2 at tt")
    results = ngspice.run(ROOT / "benches" / "reference.sp", ngspice.kit_setup(design.load_design()), ["tt"], [1, 2],
                          build=tmp_path)
    resolved = []
    for result in results:
        figures = result.figures
        steps, bits = figures["step_mv"], figures["bit"]
        assert len(steps) == len(bits) >= 16

        # Compare every step past the resolution with its latched bit
        resolved += [(step, bit) for step, bit in zip(steps, bits) if abs(step) > RESOLVED_MV]
        print(f"seed {result.seed}: {sum(abs(step) > RESOLVED_MV for step in steps)} of {len(steps)} steps exceed "
              f"{RESOLVED_MV} mV")
    assert len(resolved) >= 16 * len(results)
    for step, bit in resolved:
        assert bit == (1.0 if step > 0 else 0.0), f"step of {step:g} mV latched as {bit:g}"

    # Keep the preamplifier input inside the supplies
    vdd = design.load_design()["corners"]["tt"].vdd
    for result in results:
        assert 0 < result.figures["x_lowest_v"][0] <= result.figures["x_highest_v"][0] < vdd
