"""Design file and sizes reader"""

import copy
import tomllib
from pathlib import Path

import pytest
import yaml

from anaprint import design
from anaprint.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_sizes(tmp_path: Path, sizes: dict) -> Path:
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(sizes))
    return path


def set_entry(sizes: dict, name: str, value) -> dict:
    changed = copy.deepcopy(sizes)
    *groups, key = name.split(".")
    target = changed
    for group in groups:
        target = target[group]
    target[key] = value
    return changed


def test_limits_equal_the_locked_sign_off_limits():
    print("comparing the design file's specification with signoff/idtile.limits.toml")
    locked = tomllib.loads((ROOT / "signoff" / "idtile.limits.toml").read_text())
    rows = {row["name"]: row for row in design.load_design()["specification"]}
    assert rows.keys() == {row["name"] for row in locked["spec"]}
    for limit in locked["spec"]:
        row = rows[limit["name"]]
        assert row["figure"] == limit["figure"], limit["name"]
        for bound in ("min", "max"):
            assert row.get(bound) == limit.get(bound), f"{limit['name']} {bound}"
        assert row.get("stretch", False) == limit.get("stretch", False), limit["name"]


def test_shipped_sizes_load():
    sizes = design.load_sizes()
    assert sizes["array"]["rows"] * sizes["array"]["columns"] == 64


@pytest.mark.parametrize("name", sorted(design.load_design()["bounds"]))
def test_value_just_past_each_bound_fails(tmp_path, name):
    shipped = design.load_sizes()
    low, high = design.load_design()["bounds"][name]
    step = 1 if name in design.load_design()["counts"] else 1e-3
    for value in (low - step, high + step):
        print(f"{name} = {value}")
        path = write_sizes(tmp_path, set_entry(shipped, name, value))
        with pytest.raises(design.DesignError, match=name.replace(".", r"\.")):
            design.load_sizes(path)


@pytest.mark.parametrize("name", sorted(design.load_design()["bounds"]))
def test_value_on_each_bound_passes(tmp_path, name):
    shipped = design.load_sizes()
    low, high = design.load_design()["bounds"][name]
    for value in (low, high):
        design.load_sizes(write_sizes(tmp_path, set_entry(shipped, name, value)))


def test_below_kit_minimum_names_the_device(tmp_path):
    bounds = copy.deepcopy(design.load_design())
    bounds["bounds"]["mux.row_pfet_width_um"] = [0.1, 5.0]
    path = write_sizes(tmp_path, set_entry(design.load_sizes(), "mux.row_pfet_width_um", 0.41))
    with pytest.raises(design.DesignError, match="sky130_fd_pr__pfet_01v8 minimum width"):
        design.load_sizes(path, bounds)


def test_missing_entry_fails(tmp_path):
    sizes = design.load_sizes()
    del sizes["load"]["length_um"]
    with pytest.raises(design.DesignError, match=r"missing entry load\.length_um"):
        design.load_sizes(write_sizes(tmp_path, sizes))


def test_misspelt_entry_fails(tmp_path):
    sizes = design.load_sizes()
    sizes["mux"]["row_nfet_widht_um"] = sizes["mux"].pop("row_nfet_width_um")
    with pytest.raises(design.DesignError, match=r"unknown entry mux\.row_nfet_widht_um"):
        design.load_sizes(write_sizes(tmp_path, sizes))


def test_text_in_place_of_a_number_fails(tmp_path):
    path = write_sizes(tmp_path, set_entry(design.load_sizes(), "bias.gate_v", "0.78 V"))
    with pytest.raises(design.DesignError, match=r"bias\.gate_v must be a number"):
        design.load_sizes(path)


def test_fraction_in_place_of_a_count_fails(tmp_path):
    path = write_sizes(tmp_path, set_entry(design.load_sizes(), "array.rows", 8.0))
    with pytest.raises(design.DesignError, match=r"array\.rows is a count and must be a whole number"):
        design.load_sizes(path)


def test_real_number_for_a_divider_count_fails(tmp_path):
    path = write_sizes(tmp_path, set_entry(design.load_sizes(), "bias.divider_upper_units", 2.6))
    with pytest.raises(design.DesignError, match=r"bias\.divider_upper_units is a count and must be a whole number"):
        design.load_sizes(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["counts"].append("bias.divider_units"), "count bias.divider_units has no bounds"),
    (lambda data: data["bounds"].update({"bias.divider_upper_units": [1, 4.5]}),
     "bounds of the count bias.divider_upper_units must be whole numbers"),
    (lambda data: data.update(counts="array.rows"), "counts must be a list"),
    (lambda data: data.pop("counts"), "missing entry counts"),
])
def test_bad_count_in_the_design_file_fails(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load_design(write_design(tmp_path, change))


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not readable as YAML"):
        design.load_sizes(CASES / "sizes_garbled.yaml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such file"):
        design.load_sizes(tmp_path / "absent.yaml")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        design.load_sizes(CASES / "sizes_nokit.yaml")


def test_design_file_with_unknown_kit_fails(tmp_path):
    text = (ROOT / "designs" / "idtile" / "idtile.yaml").read_text().replace("kit: sky130", "kit: nokit")
    path = tmp_path / "idtile.yaml"
    path.write_text(text)
    with pytest.raises(KitError, match="nokit"):
        design.load_design(path)


def test_design_file_with_reversed_bound_fails(tmp_path):
    data = yaml.safe_load((ROOT / "designs" / "idtile" / "idtile.yaml").read_text())
    data["bounds"]["load.length_um"] = [60.0, 2.0]
    path = tmp_path / "idtile.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(design.DesignError, match=r"bounds of load\.length_um"):
        design.load_design(path)


def test_corners_equal_the_locked_sign_off_corners():
    print("comparing the design file's corners with signoff/idtile.limits.toml")
    locked = tomllib.loads((ROOT / "signoff" / "idtile.limits.toml").read_text())
    corners = design.load_design()["corners"]
    assert list(corners) == [corner["name"] for corner in locked["corner"]]
    for row in locked["corner"]:
        corner = corners[row["name"]]
        assert (corner.process, corner.vdd, corner.temp) == (row["process"], row["vdd"], row["temp"]), row["name"]
        assert (corner.res, corner.cap) == (row.get("res", "typ"), row.get("cap", "typ")), row["name"]


def write_design(tmp_path: Path, change) -> Path:
    data = yaml.safe_load((ROOT / "designs" / "idtile" / "idtile.yaml").read_text())
    change(data)
    path = tmp_path / "idtile.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data["corners"][1].pop("process"), "corner ss_hot: missing entry process"),
    (lambda data: data["corners"][2].update(voltage=1.8), "corner ff_cold: unknown entry voltage"),
    (lambda data: data["corners"][0].update(temp="warm"), "corner tt: temp must be a number"),
    (lambda data: data["corners"].append(dict(data["corners"][0])), "corner tt appears twice"),
    (lambda data: data["seeds"].append(3), "seed 3 appears twice"),
    (lambda data: data["seeds"].append("7"), "seed '7' is not a whole number"),
    (lambda data: data.update(seeds=[]), "expected a list of seeds"),
])
def test_bad_corner_or_seed_in_the_design_file_fails(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load_design(write_design(tmp_path, change))


# Simulator settings

@pytest.mark.parametrize("change, message", [
    (lambda data: data["simulation"].pop("scan"), "simulation: missing entry scan"),
    (lambda data: data["simulation"].update(levels={"step_ns": 0.1, "maximum_step_ns": 1}), "unknown deck levels"),
    (lambda data: data["simulation"]["settle"].pop("maximum_step_ns"), "settle: missing entry maximum_step_ns"),
    (lambda data: data["simulation"]["settle"].update(maximum_step_ns=0), "maximum_step_ns must be a positive"),
    (lambda data: data["simulation"]["settle"].update(step_ns=20), "step_ns exceeds maximum_step_ns"),
    (lambda data: data["simulation"]["scan"].update(tolerance=1), "scan: unknown entry tolerance"),
    (lambda data: data["simulation"]["scan"].update(options={"reltoll": 1e-3}), "unknown option reltoll"),
    (lambda data: data["simulation"]["scan"].update(options={"reltol": "loose"}), "reltol must be a positive"),
    (lambda data: data["simulation"]["scan"].update(options={"method": "euler"}), "method must be one of"),
    (lambda data: data.pop("simulation"), "missing entry simulation"),
])
def test_bad_simulator_setting_fails(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load_design(write_design(tmp_path, change))


@pytest.mark.parametrize("name", ["settle", "sweep", "reference", "offset", "scan", "threshold"])
def test_each_deck_writes_the_design_files_settings(name):
    print(f"reading the options and the transient of benches/{name}.sp")
    settings = design.load_design()["simulation"][name]
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    options = {}
    for line in text.splitlines():
        if line.lower().startswith((".option", ".options")):
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                options[key] = value
    expected = {key: f"{value:g}" if isinstance(value, float) else str(value)
                for key, value in settings.get("options", {}).items()}
    assert options == expected
    transients = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]
    assert transients
    for words in transients:
        assert float(words[1].rstrip("n")) == settings["step_ns"]
        assert float(words[4].rstrip("n")) == settings["maximum_step_ns"]
