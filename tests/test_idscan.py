"""ID study of readouts"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

from anaprint import design, idscan, kit, ngspice
from anaprint.design import ROOT, Corner
from anaprint.idscan import Readout, ScanError

CASES = Path(__file__).parent / "cases" / "idscan"


@dataclass
class Result:
    corner: str
    seed: int | None
    figures: dict


def figures(bits: list[int], steps_mv: list[float], level_v: float = 1.3) -> dict:
    return {"bit": [float(bit) for bit in bits],
            "latched_v": [level_v + step / 1e3 for step in steps_mv],
            "stored_v": [level_v] * len(bits),
            "x_lowest_v": [1.25], "x_highest_v": [1.35]}


def scan(corner: str, seed: int, bits, steps_mv) -> Readout:
    return Readout(corner, seed, tuple(bits), tuple(steps_mv), 1.25, 1.35)


def fixture_readouts() -> dict:
    case = yaml.safe_load((CASES / "ids.yaml").read_text())
    found = {}
    for row in case["readouts"]:
        bits = [int(bit) for bit in row["bits"]]
        ideal = [int(bit) for bit in row.get("ideal", row["bits"])]
        steps = [row["step_mv"] if bit else -row["step_mv"] for bit in ideal]
        found[row["corner"], row["seed"]] = scan(row["corner"], row["seed"], bits, steps)
    return case, found


def limits() -> dict:
    table = tomllib.loads((ROOT / "signoff" / "idtile.limits.toml").read_text())
    return {row["name"]: row for row in table["spec"]}


# Misreads

@pytest.mark.parametrize("step_mv, bit, misread", [
    (10.0, 0, False), (10.01, 0, True), (-10.0, 1, False), (-10.01, 1, True),
    (10.01, 1, False), (-10.01, 0, False), (3.0, 0, False),
])
def test_misread_just_past_the_resolved_step(step_mv, bit, misread):
    print(f"step {step_mv:+g} mV latched {bit}")
    assert idscan.misreads(scan("tt", 1, (bit,), (step_mv,))) == ([0] if misread else [])


def test_readout_takes_the_step_from_the_same_transient():
    found = idscan.readout("tt", 4, figures([1, 0], [12.5, -0.25]), 2)
    assert found.bits == (1, 0)
    assert found.steps_mv == pytest.approx((12.5, -0.25), abs=1e-9)
    assert idscan.ideal_bits(found) == (1, 0)
    assert (found.x_lowest_v, found.x_highest_v) == (1.25, 1.35)


# Distances and flips of the fixture

def test_fixture_distances_flips_and_misreads():
    case, found = fixture_readouts()
    seeds = [1, 2, 3, 4]
    for corner in ("tt", "ss_hot"):
        printed = idscan.bench_figures(found, corner, "tt", seeds)
        print(f"{corner}: {printed[:6]}")
        values = {}
        for name, value in printed:
            values.setdefault(name, []).append(value)
        assert values["hd_bits"] == case["hd_bits"][corner]
        assert values["misreads"] == case["misreads"][corner]
        assert values["x_lowest_v"] == [1.25] * 4 and values["x_highest_v"] == [1.35] * 4
        if corner == "tt":
            assert "flips_pct" not in values and "ideal_flips_pct" not in values
        else:
            assert values["flips_pct"] == pytest.approx(case["flips_pct"], abs=1e-12)
            assert values["ideal_flips_pct"] == pytest.approx(case["ideal_flips_pct"], abs=1e-12)


def test_fixture_pairs_and_flips_just_past_the_limits():
    case, found = fixture_readouts()
    least, most = limits()["min_hamming"]["min"], limits()["bit_flips"]["max"]
    print(f"min_hamming at least {least} bits, bit_flips at most {most} %")
    distances = idscan.distances([found["tt", seed].bits for seed in (1, 2, 3)])
    assert distances[:2] == [16, 15]
    assert distances[0] >= least > distances[1]
    flips = [idscan.flips_pct(found["tt", seed].bits, found["ss_hot", seed].bits) for seed in (1, 2)]
    assert flips == [7.8125, 9.375]
    assert flips[0] <= most < flips[1]


def test_least_distance_in_both_orders():
    first, second, third = (0, 0, 0, 0, 0), (1, 1, 0, 0, 0), (1, 1, 1, 1, 1)
    print("IDs at distances 2, 5 and 3")
    assert idscan.least_distance([first, second, third]) == 2
    assert idscan.least_distance([third, second, first]) == 2
    assert idscan.least_distance([first, third]) == 5
    assert idscan.least_distance([third, first]) == 5


def test_study_puts_each_flip_down_to_the_front_or_the_comparator():
    # Seed 1 flips bit 0 with its step at ss_hot, and bit 2 against its step
    found = {
        ("tt", 1): scan("tt", 1, (1, 0, 1), (5.0, -20.0, 2.0)),
        ("ss_hot", 1): scan("ss_hot", 1, (0, 0, 0), (-5.0, -20.0, 2.0)),
        ("tt", 2): scan("tt", 2, (0, 1, 1), (-4.0, 30.0, 12.0)),
        ("ss_hot", 2): scan("ss_hot", 2, (0, 1, 0), (-4.0, 30.0, 12.0)),
    }
    rows = idscan.study(found, ["tt", "ss_hot"], [1, 2])
    print(rows)
    assert rows["ss_hot"]["flips"] == 3
    assert rows["ss_hot"]["front_flips"] == 1
    assert rows["ss_hot"]["comparator_flips"] == 2
    assert rows["ss_hot"]["ideal_flips"] == 1
    assert rows["ss_hot"]["worst_flips"] == 2
    assert rows["ss_hot"]["misreads"] == 1
    assert rows["ss_hot"]["misreading_seeds"] == [2]
    assert rows["tt"]["least_distance"] == 2
    assert rows["tt"]["mean_distance"] == 2
    assert "flips" not in rows["tt"]


def test_study_takes_the_worst_seed_and_the_range_of_x_in_both_orders():
    base = scan("tt", 1, (0, 0, 0, 0), (-1.0,) * 4)
    one = Readout("ff_cold", 1, (1, 0, 0, 0), (-1.0,) * 4, 1.21, 1.40)
    three = Readout("ff_cold", 2, (1, 1, 1, 0), (-1.0,) * 4, 1.19, 1.38)
    for order in ((one, three), (three, one)):
        found = {("tt", 1): base, ("tt", 2): scan("tt", 2, base.bits, base.steps_mv)}
        for seed, readout in zip((1, 2), order):
            found["ff_cold", seed] = Readout("ff_cold", seed, readout.bits, readout.steps_mv, readout.x_lowest_v,
                                             readout.x_highest_v)
        row = idscan.study(found, ["tt", "ff_cold"], [1, 2])["ff_cold"]
        assert row["worst_flips"] == 3
        assert (row["x_lowest_v"], row["x_highest_v"]) == (1.19, 1.40)


# Broken readouts

@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop("latched_v"), "no latched_v"),
    (lambda found: found["bit"].pop(), "63 values of bit, not 64"),
    (lambda found: found["bit"].__setitem__(5, 0.5), "bit 6 is 0.5, neither 0 nor 1"),
    (lambda found: found.pop("x_highest_v"), "no x_highest_v"),
    (lambda found: found["x_lowest_v"].append(1.2), "2 values of x_lowest_v, not 1"),
])
def test_broken_readout_fails(change, message):
    found = figures([0, 1] * 32, [-20.0, 20.0] * 32)
    change(found)
    with pytest.raises(ScanError, match=message):
        idscan.readout("tt", 3, found, 64)


def test_missing_seed_fails():
    results = [Result("tt", 1, figures([1], [20.0]))]
    with pytest.raises(ScanError, match="scan at tt, seed 2: no readout"):
        idscan.readouts(results, ["tt"], [1, 2], 1)


def test_repeated_or_nominal_readout_fails():
    twice = [Result("tt", 1, figures([1], [20.0]))] * 2
    with pytest.raises(ScanError, match="read twice"):
        idscan.readouts(twice, ["tt"], [1], 1)
    with pytest.raises(ScanError, match="nominal run"):
        idscan.readouts([Result("tt", None, figures([1], [20.0]))], ["tt"], [1], 1)


def test_ids_of_unequal_length_fail():
    with pytest.raises(ScanError, match="IDs of 3 and 2 bits"):
        idscan.differing((0, 1, 0), (0, 1))


# The bench under signoff

def signoff_environment(tmp_path: Path, corner: str = "ss_hot") -> dict:
    chosen = design.load_design()["corners"][corner]
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner}\n" + kit.get("sky130").header(chosen, None).split("\n", 1)[1]
                      + ".option seed=1 \n")
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": chosen.process, "SIGNOFF_VDD": f"{chosen.vdd:g}",
            "SIGNOFF_TEMP": f"{chosen.temp:g}", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_SEED": "",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(ROOT / "cells" / "idcore.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run")}


def test_review_seeds_follow_signoffs_numbering():
    assert idscan.review_seeds([1, 2, 20], 0) == [1, 2, 20]
    assert idscan.review_seeds([1, 2, 20], 7) == [70001, 70002, 70020]
    with pytest.raises(ScanError, match="negative"):
        idscan.review_seeds([1], -1)


def test_signoff_corner_must_be_the_design_files(tmp_path):
    corners = design.all_corners(design.load_design())
    environment = signoff_environment(tmp_path)
    assert idscan.signoff_corner(environment, corners) == corners["ss_hot"]
    for key, value, message in [("SIGNOFF_TEMP", "27", "design file's"), ("SIGNOFF_CORNER", "slow", "not a corner"),
                                ("SIGNOFF_VDD", "1.8V", "garbled"), ("SIGNOFF_SEED", "3", "sample seed 3")]:
        with pytest.raises(ScanError, match=message):
            idscan.signoff_corner({**environment, key: value}, corners)
    with pytest.raises(ScanError, match="SIGNOFF_PROCESS is not set"):
        idscan.signoff_corner({key: value for key, value in environment.items() if key != "SIGNOFF_PROCESS"},
                              corners)


def test_signoffs_header_must_load_the_kits_models(tmp_path):
    environment = signoff_environment(tmp_path)
    text = Path(environment["SIGNOFF_HEADER"]).read_text()
    corner, sky130 = design.load_design()["corners"]["ss_hot"], kit.get("sky130")
    idscan.check_header(text, corner, sky130)
    print("signoff's header at ss_hot loads the kit's model files")
    cases = [
        (text.replace("parameters_fet_ss", "parameters_fet_tt"), "loads .*parameters_fet_tt"),
        ("\n".join(line for line in text.splitlines() if "models_fet" not in line), "lacks .*models_fet"),
        (text.replace(".temp 125", ".temp 27"), "temperature to 27"),
        (text.replace(".temp 125", ".temp hot"), "'hot' is not a number"),
        (text.replace(".param vdd=1.8", ""), "supply 0 times"),
    ]
    for broken, message in cases:
        with pytest.raises(ScanError, match=message):
            idscan.check_header(broken, corner, sky130)


def test_bench_prints_this_corner_and_records_both(tmp_path, monkeypatch):
    # Stand the fixture's readouts in for the runner, which the second simulation covers
    case, found = fixture_readouts()
    taken = {}

    def run(deck, setup, corners, seeds, jobs, build, cache_folder, progress):
        taken.update(deck=deck, corners=corners, seeds=seeds, cache=cache_folder)
        return [Result(corner, seed, figures(found[corner, seed].bits, found[corner, seed].steps_mv))
                for corner in corners for seed in seeds]

    monkeypatch.setattr(ngspice, "run", run)
    environment = signoff_environment(tmp_path)
    (tmp_path / "run").mkdir()
    loaded = {**design.load_design(), "seeds": [1, 2, 3, 4]}
    printed = idscan.run_bench(environment, 0, loaded=loaded)
    print(printed[:8])
    assert taken["deck"] == ROOT / "benches" / "scan.sp"
    assert taken["corners"] == ["tt", "ss_hot"] and taken["seeds"] == [1, 2, 3, 4]
    assert taken["cache"] == tmp_path / "cache"
    assert printed[:6] == [("hd_bits", value) for value in case["hd_bits"]["ss_hot"]]
    assert [value for name, value in printed if name == "flips_pct"] == case["flips_pct"]
    records = (tmp_path / "run" / "ids.csv").read_text().splitlines()
    assert records[0] == "corner,seed,id,misreads" and len(records) == 9
    assert records[3] == f"tt,3,{''.join(map(str, found['tt', 3].bits))},1"


def test_bench_fails_on_a_missing_readout(tmp_path, monkeypatch, capsys):
    _, found = fixture_readouts()

    def run(deck, setup, corners, seeds, jobs, build, cache_folder, progress):
        return [Result(corner, seed, figures(found[corner, seed].bits, found[corner, seed].steps_mv))
                for corner in corners for seed in seeds if (corner, seed) != ("tt", 2)]

    monkeypatch.setattr(ngspice, "run", run)
    environment = signoff_environment(tmp_path)
    loaded = {**design.load_design(), "seeds": [1, 2, 3]}
    monkeypatch.setattr(design, "load_design", lambda: loaded)
    monkeypatch.setattr("os.environ", {**os.environ, **environment})
    (tmp_path / "run").mkdir()
    assert idscan.main([]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "scan at tt, seed 2: no readout" in message


def test_bench_fails_without_signoffs_header(tmp_path, monkeypatch, capsys):
    environment = signoff_environment(tmp_path)
    Path(environment["SIGNOFF_HEADER"]).unlink()
    monkeypatch.setattr("os.environ", {**os.environ, **environment})
    assert idscan.main([]) == 1
    assert "header.spice is missing" in capsys.readouterr().err


# Second simulation

def alone_log(bits) -> str:
    lines = ["Circuit: * scan: one 64-bit readout of idcore at the rated timing", "x_highest_v = 1.55 at= 5.7e-06"]
    for bit in bits:
        lines += ["latched_v           =  1.276136e+00", f"bit = {bit:.10e}"]
    return "\n".join(lines) + "\n"


def record(rows) -> str:
    return "\n".join(["corner,seed,id,misreads", *rows]) + "\n"


def test_second_simulation_compares_bit_for_bit(tmp_path):
    bits = [0, 1] * 32
    log, ids = tmp_path / "run.log", tmp_path / "ids.csv"
    log.write_text(alone_log(bits))
    ids.write_text(record([f"tt,1,{''.join(map(str, bits))},0", f"tt,2,{'0' * 64},0"]))
    idscan.second(log, ids, "tt", 1, 64)
    print("seed 1 equal")
    with pytest.raises(ScanError, match="bits 2, 4, 6"):
        idscan.second(log, ids, "tt", 2, 64)


@pytest.mark.parametrize("log_text, rows, message", [
    (alone_log([0, 1] * 31 + [1]), [f"tt,1,{'01' * 32},0"], "the log holds 63 bits, not 64"),
    (alone_log([0, 1] * 32).replace("bit = 1.0", "bit = 0.5", 1), [f"tt,1,{'01' * 32},0"], "neither 0 nor 1"),
    (alone_log([0, 1] * 32) + "Error: no such vector bit\n", [f"tt,1,{'01' * 32},0"], "ngspice error"),
    (alone_log([0, 1] * 32), [f"tt,1,{'01' * 31}0,0"], "not 64 bits"),
    (alone_log([0, 1] * 32), [f"tt,3,{'01' * 32},0"], "0 rows of tt, seed 1"),
    (alone_log([0, 1] * 32), [f"tt,1,{'01' * 31}0x,0"], "not 64 bits of 0 and 1"),
])
def test_second_simulation_fails_on_garbled_inputs(tmp_path, log_text, rows, message):
    log, ids = tmp_path / "run.log", tmp_path / "ids.csv"
    log.write_text(log_text)
    ids.write_text(record(rows))
    with pytest.raises(ScanError, match=message):
        idscan.second(log, ids, "tt", 1, 64)


def test_second_simulation_fails_without_its_files(tmp_path):
    with pytest.raises(ScanError, match="run.log is missing"):
        idscan.second(tmp_path / "run.log", tmp_path / "ids.csv", "tt", 1, 64)
    (tmp_path / "run.log").write_text(alone_log([0] * 64))
    (tmp_path / "ids.csv").write_text("seed,id\n")
    with pytest.raises(ScanError, match="header line"):
        idscan.second(tmp_path / "run.log", tmp_path / "ids.csv", "tt", 1, 64)
