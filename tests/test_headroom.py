"""Preamplifier headroom and input window"""

import copy
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from anaprint import benches, design, equations, models, netlist, ngspice, optimise
from anaprint.ngspice import Result

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "headroom"
NAMES = models.SATURATED_NAMES


@pytest.fixture(scope="module")
def loaded():
    return design.load_design()


@pytest.fixture(scope="module")
def sizes(loaded):
    return design.load_sizes(design.SIZES_FILE, loaded)


@pytest.fixture(scope="module")
def fitted():
    return equations.load_fit("sky130")


def margins_of(values: list[float]) -> dict:
    return dict(zip(NAMES, values))


# Headroom of the devices

def test_headroom_is_vds_less_vdsat(loaded):
    vds = margins_of([500.0, 600.0, 300.0, 400.0])
    vdsat = margins_of([80.0, 70.0, 120.0, 100.0])
    found = models.headroom(vds, vdsat)
    print(found)
    assert found["margins"] == margins_of([420.0, 530.0, 180.0, 300.0])
    assert found["least_mv"] == 180.0 and found["device"] == "mirror_out"


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_least_of_unequal_margins_in_both_orders(order):
    values = [400.0, 250.0, 120.0, 90.0]
    vds = margins_of([values[index] for index in order])
    found = models.headroom(vds, margins_of([0.0] * 4))
    expected = NAMES[order.index(3)]
    print(f"VDS {vds}: least {found['least_mv']} mV at {found['device']}")
    assert found["least_mv"] == 90.0 and found["device"] == expected


@pytest.mark.parametrize("vds_mv, under", [(149.9, 1), (150.1, 0)])
def test_study_counts_a_margin_just_past_the_row(vds_mv, under):
    table = {"tt": margins_of([100.0] * 4)}
    figures = {"vref_v": [1.3], "x_less_xr_mv": [1.0], **{f"vds_{name}_mv": [400.0] for name in NAMES}}
    figures["vds_tail_mv"] = [vds_mv]
    rows = models.headroom_study([Result("headroom", "tt", 1, figures, Path("deck"), Path("log"))], table)
    print(rows["tt"])
    assert rows["tt"]["under"] == under
    assert rows["tt"]["least_mv"] == pytest.approx(vds_mv - 100.0)
    assert rows["tt"]["device"] == "tail"


@pytest.mark.parametrize("vds, vdsat, message", [
    ({name: 500.0 for name in NAMES if name != "tail"}, margins_of([80.0] * 4), "no VDS of tail"),
    (margins_of([500.0] * 4), {name: 80.0 for name in NAMES if name != "pair_x"}, "no VDSAT of pair_x"),
    ({**margins_of([500.0] * 4), "pair_xr": float("nan")}, margins_of([80.0] * 4), "no VDS of pair_xr"),
])
def test_missing_or_garbled_figure_fails(vds, vdsat, message):
    with pytest.raises(models.ModelError, match=message):
        models.headroom(vds, vdsat)


# VDSAT table

def write_table(folder: Path, corners: dict, netlist_path: Path) -> Path:
    path = folder / "vdsat.yaml"
    path.write_text(yaml.safe_dump({"netlist_sha256": models.netlist_hash(netlist_path), "corners": corners}))
    return path


def test_vdsat_table_reads_back(tmp_path):
    core = tmp_path / "idcore.spice"
    core.write_text("* idcore\n")
    path = write_table(tmp_path, {"tt": margins_of([70.0, 71.0, 120.0, 100.0])}, core)
    table = models.load_vdsat(path, core)
    assert table["tt"]["mirror_out"] == 120.0
    with pytest.raises(models.ModelError, match="no VDSAT at corner 'nokit_corner'"):
        models.corner_vdsat(table, "nokit_corner", path)


@pytest.mark.parametrize("corner, message", [
    ({"pair_x": 70.0}, "VDSAT of pair_xr is not a positive number"),
    ({**margins_of([70.0] * 4), "tail": -5.0}, "VDSAT of tail is not a positive number"),
    ({**margins_of([70.0] * 4), "tail": "seventy"}, "VDSAT of tail is not a positive number"),
])
def test_garbled_vdsat_table_fails(tmp_path, corner, message):
    core = tmp_path / "idcore.spice"
    core.write_text("* idcore\n")
    path = write_table(tmp_path, {"tt": corner}, core)
    with pytest.raises(models.ModelError, match=message):
        models.load_vdsat(path, core)


def test_vdsat_table_of_another_netlist_fails(tmp_path):
    core = tmp_path / "idcore.spice"
    core.write_text("* idcore\n")
    path = write_table(tmp_path, {"tt": margins_of([70.0] * 4)}, core)
    core.write_text("* idcore, resized\n")
    with pytest.raises(models.ModelError, match="run `anaprint vdsat` again"):
        models.load_vdsat(path, core)


def test_missing_vdsat_table_fails(tmp_path):
    with pytest.raises(models.ModelError, match="no VDSAT table"):
        models.load_vdsat(tmp_path / "vdsat.yaml", tmp_path / "idcore.spice")


def test_committed_vdsat_table_belongs_to_the_committed_netlist(loaded):
    print("designs/idtile/vdsat.yaml against cells/idcore.spice and the design file's corners")
    table = models.load_vdsat()
    assert set(table) == set(design.all_corners(loaded))


# Post model under signoff

# The recorded log is the output of `ngspice -b run.sp` on the standalone deck that
# `anaprint run headroom --corner tt` kept for the shipped sizes, nominally
def headroom_log(folder: Path, replace: tuple[str, str] | None = None) -> None:
    text = (CASES / "run.log").read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    (folder / "run.log").write_text(text)


def post(folder: Path, corner: str = "tt") -> subprocess.CompletedProcess:
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": corner[:2], "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_CORNER": corner}
    return subprocess.run([sys.executable, "-m", "anaprint.models", "headroom"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_model_prints_every_margin_and_the_least(tmp_path):
    print("python3 -m anaprint.models headroom on a recorded log of the shipped sizes at tt")
    headroom_log(tmp_path)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    found = dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in run.stdout.splitlines()))
    print(found)
    printed = models.read_figures(tmp_path / "run.log", models.HEADROOM_FIGURES)
    vdsat = models.load_vdsat()["tt"]
    for name in NAMES:
        assert found[f"headroom_{name}_mv"] == pytest.approx(printed[f"vds_{name}_mv"] - vdsat[name], abs=1e-3)
    assert found["headroom_mv"] == pytest.approx(min(found[f"headroom_{name}_mv"] for name in NAMES), abs=1e-3)


@pytest.mark.parametrize("replace, message", [
    (("vds_tail_mv = ", "vds_tale_mv = "), "no vds_tail_mv in the log"),
    (("vds_pair_x_mv = ", "vds_pair_x_mv = 7.0e2.1\nxx = "), "vds_pair_x_mv is not a number"),
    (("vref_v = ", "Error: no such vector vref\nvref_v = "), "Error: no such vector"),
])
def test_post_model_fails_on_a_broken_log(tmp_path, replace, message):
    headroom_log(tmp_path, replace)
    run = post(tmp_path)
    print(run.stderr.strip())
    assert run.returncode == 1
    assert message in run.stderr


def test_post_model_at_a_corner_the_table_lacks_fails(tmp_path):
    headroom_log(tmp_path)
    run = post(tmp_path, "nokit_corner")
    print(run.stderr.strip())
    assert run.returncode == 1
    assert "no VDSAT at corner 'nokit_corner'" in run.stderr


# Decks

def test_headroom_deck_reads_only_net_voltages(sizes):
    text = benches.render_headroom(sizes)
    control = text.split(".control")[1]
    print("headroom deck control block without any device probe")
    assert "@" not in control
    for name, _, drain, source, _ in netlist.SATURATED:
        assert f"let vds_{name}_mv" in control
    assert (ROOT / "benches" / "headroom.sp").read_text() == text
    assert (ROOT / "benches" / "vdsat.sp").read_text() == benches.render_vdsat(sizes)


def test_headroom_deck_stores_at_address_zero(sizes):
    lines = benches.render_headroom(sizes).splitlines()
    print([line for line in lines if line.startswith(("Vstore_n", "Vlatch", "Vcol0 ", "Vrow0 ", "Vcol1 "))])
    assert "Vstore_n store_n 0 0" in lines and "Vlatch latch 0 0" in lines
    assert "Vcol0 col0 0 {vdd}" in lines and "Vrow0 row0 0 {vdd}" in lines
    assert "Vcol1 col1 0 0" in lines and "Vrow1 row1 0 0" in lines


# Window model

def window_with(monkeypatch, least_v: float, overdrive_v: float):
    def fake(fit, corner, sizes):
        return {"reference_v": 1.3, "sigma_v": 0.01, "least_v": least_v, "device": "tail",
                "margins": {"tail": least_v}, "overdrive_v": overdrive_v}
    monkeypatch.setattr(equations, "window", fake)


@pytest.mark.parametrize("least_v, passes", [(0.1499, False), (0.1501, True)])
def test_window_constraint_just_past_three_times_the_row(monkeypatch, loaded, sizes, fitted, least_v, passes):
    settings = optimise.read_optimiser(loaded)
    assert settings["margins"]["headroom"] == 3
    window_with(monkeypatch, least_v, 0.5)
    constraint = optimise.stage_one(fitted, loaded, settings, sizes)["constraints"]["window"]
    print(f"least margin {least_v * 1e3:.1f} mV: window constraint {constraint:+.4f}")
    assert (constraint <= 0) == passes


@pytest.mark.parametrize("overdrive_v, passes", [(0.1499, False), (0.1501, True)])
def test_floor_constraint_just_past_its_margin(monkeypatch, loaded, sizes, fitted, overdrive_v, passes):
    settings = optimise.read_optimiser(loaded)
    assert settings["margins"]["floor"] == 1.5
    window_with(monkeypatch, 0.3, overdrive_v)
    constraint = optimise.stage_one(fitted, loaded, settings, sizes)["constraints"]["floor"]
    print(f"overdrive {overdrive_v:.4f} V: floor constraint {constraint:+.4f}")
    assert (constraint <= 0) == passes


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_window_takes_the_least_device_in_both_orders(monkeypatch, fitted, sizes, order):
    values = [0.40, 0.25, 0.12, 0.30]

    def point(fit, corner, sizes, reference_v):
        return {"margins": dict(zip(NAMES, [values[index] for index in order]))}

    monkeypatch.setattr(equations, "preamplifier_point", point)
    found = equations.window(fitted, "tt", sizes)
    print(found["margins"], found["device"])
    assert found["least_v"] == pytest.approx(0.12)
    assert found["device"] == NAMES[order.index(2)]


def test_reference_level_and_sigma_against_the_kit_formula(sizes):
    bias = sizes["bias"]
    upper, lower = bias["divider_upper_units"], bias["divider_lower_units"]
    ratio = lower / (upper + lower)
    unit = 4.64e-2 / (0.35 * bias["divider_unit_length_um"]) ** 0.5
    sigma = 1.8 * ratio * (1 - ratio) * unit * (1 / upper + 1 / lower) ** 0.5
    print(f"VREF {1.8 * ratio:.4f} V, sigma {sigma * 1e3:.2f} mV")
    assert equations.reference_level(sizes, 1.8) == pytest.approx(1.8 * ratio, rel=1e-9)
    assert equations.reference_sigma(sizes, 1.8) == pytest.approx(sigma, rel=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss tests:headroom:window_shipped in signoff/pending")
def test_window_of_the_shipped_sizes_against_the_bench(loaded, sizes, fitted, tmp_path):
    # Hold each device's model margin at tt within the 50 mV that the window constraint adds to the row
    print("window model against a nominal run of the headroom bench at tt")
    deck = benches.write("headroom", sizes, tmp_path / "headroom.sp")
    result = ngspice.run(deck, ngspice.kit_setup(loaded), ["tt"], None, 1, tmp_path)[0]
    bench = models.headroom({name: result.figures[f"vds_{name}_mv"][0] for name in NAMES},
                            models.load_vdsat()["tt"])["margins"]
    reference_v = equations.reference_level(sizes, 1.8)
    model = equations.preamplifier_point(fitted, "tt", sizes, reference_v)["margins"]
    assert result.figures["vref_v"][0] == pytest.approx(reference_v, abs=0.01)
    for name in NAMES:
        print(f"{name}: bench {bench[name]:.1f} mV, model {model[name] * 1e3:.1f} mV")
        assert abs(model[name] * 1e3 - bench[name]) <= models.HEADROOM_MV


def test_reference_sigma_against_200_runner_samples(sizes):
    recorded = yaml.safe_load((CASES / "study.yaml").read_text())
    assert recorded["bias"] == sizes["bias"], "the recorded study belongs to other sizes"
    for corner, row in recorded["corners"].items():
        vdd = design.all_corners(design.load_design())[corner].vdd
        model = equations.reference_sigma(sizes, vdd) * 1e3
        print(f"{corner}: VREF sigma {row['vref_sigma_mv']:.2f} mV over 200 samples, model {model:.2f} mV")
        assert 0.5 <= row["vref_sigma_mv"] / model <= 2


# Fit

@pytest.mark.parametrize("change, message", [
    (lambda corner: corner["mirror"].pop(), "mirror fits, expected"),
    (lambda corner: corner["body"].pop(), "body-effect fits, expected"),
    (lambda corner: corner["mirror"][0].update(vt0="low"), "mirror vt0 is not a number"),
    (lambda corner: corner["body"][0].update(gamma=-0.1), "body effect gamma is not a number of 0 or more"),
    (lambda corner: corner["cell"][0].update(slope=0.0), "output slope is not a positive number"),
])
def test_garbled_mirror_or_body_fit_fails(tmp_path, change, message):
    data = yaml.safe_load((ROOT / "tests" / "cases" / "fits" / "hand.yaml").read_text())
    data = copy.deepcopy(data)
    change(data["corners"]["tt"])
    path = tmp_path / "fit.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(equations.FitError, match=message):
        equations.load_fit("sky130", path)


def test_vdsat_table_refuses_a_mismatch_sample_or_a_missing_figure(tmp_path):
    core = tmp_path / "idcore.spice"
    core.write_text("* idcore\n")
    figures = {f"vdsat_{name}_mv": [70.0] for name in NAMES}
    nominal = Result("vdsat", "tt", None, figures, Path("deck"), Path("log"))
    path = models.write_vdsat([nominal], tmp_path / "vdsat.yaml", core)
    assert models.load_vdsat(path, core)["tt"] == margins_of([70.0] * 4)
    with pytest.raises(models.ModelError, match="takes nominal runs only"):
        models.write_vdsat([Result("vdsat", "tt", 3, figures, Path("deck"), Path("log"))], path, core)
    short = {name: values for name, values in figures.items() if name != "vdsat_tail_mv"}
    with pytest.raises(models.ModelError, match="expected one vdsat_tail_mv"):
        models.write_vdsat([Result("vdsat", "tt", None, short, Path("deck"), Path("log"))], path, core)
