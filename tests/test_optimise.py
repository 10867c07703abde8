"""Sizing run"""

import builtins
import copy
import io
import shutil
from pathlib import Path

import pytest
import yaml

from anaprint import design, equations, kit, ngspice, optimise

ROOT = Path(__file__).resolve().parent.parent
HAND_SIZES = ROOT / "designs" / "idtile" / "hand_sizes.yaml"


@pytest.fixture(scope="module")
def loaded():
    return design.load_design()


@pytest.fixture(scope="module")
def hand(loaded):
    return design.load_sizes(HAND_SIZES, loaded)


@pytest.fixture(scope="module")
def fitted():
    return equations.load_fit("sky130")


def small_design(loaded: dict) -> dict:
    # Two corners, three seeds, relaxed margins and the front's variables with five of the comparator's,
    # so that a few dozen trials find feasible points. Take no crossing and the settle and reference
    # decks' coarser steps of 4.95 Mbit/s, since the tests hold the run's repeatability and files.
    small = copy.deepcopy(loaded)
    small["corners"] = {name: loaded["corners"][name] for name in ("tt", "ff_cold")}
    small["crossings"] = {}
    small["simulation"]["settle"]["maximum_step_ns"] = 5
    small["simulation"]["reference"]["maximum_step_ns"] = 2
    small["seeds"] = [1, 2, 3]
    variables = [name for name in loaded["optimiser"]["variables"]
                 if not name.startswith(("comparator.", "bias.reference", "bias.divider"))]
    small["optimiser"].update(sample=1024, batch=64, feasibility_starts=8, slsqp_iterations=10, slsqp_group=4,
                              trials=128, population=16, points=1, evaluations=0, settle_samples=1,
                              storage_samples=1, threshold_samples=1, headroom_samples=1, signal_mv=50,
                              bench_margin=1.0,
                              margins={name: 1.0 for name in optimise.MARGINS},
                              variables=variables + ["comparator.sampling_side_um", "comparator.shunt_side_um",
                                                     "comparator.latch_input_width_um",
                                                     "comparator.latch_input_length_um", "comparator.latch_width_um"])
    return small


# First stage

def test_rate_rises_only_as_far_as_the_reference_row_holds(loaded, hand, fitted):
    # Give the comparator finding 11's capacitors: 150 fF from LD to the preamplifier input, and
    # 20 fF on that input with the pair's gate
    settings = optimise.read_optimiser(loaded)
    for rate, holds in ((2.5, True), (5.0, False)):
        sizes = copy.deepcopy(hand)
        sizes["bit_rate_mbps"] = rate
        sizes["comparator"].update(sampling_side_um=8.51, shunt_side_um=2.68)
        assert equations.sampling_capacitance(kit.SKY130, sizes) == pytest.approx(150e-15, rel=0.01)
        assert equations.input_capacitance(kit.SKY130, sizes) == pytest.approx(20e-15, rel=0.02)
        result = optimise.stage_one(fitted, loaded, settings, sizes)
        worst = max(result["figures"][f"reference_error_mv_{corner}"] for corner in loaded["corners"])
        print(f"{rate} Mbit/s with today's load and 150 fF: reference error {worst:.3g} mV, "
              f"constraint {result['constraints']['reference_error']:.3g}")
        assert (result["constraints"]["reference_error"] <= 0) == holds


def test_objectives_are_rate_current_and_area(loaded, hand, fitted):
    result = optimise.stage_one(fitted, loaded, optimise.read_optimiser(loaded), hand)
    rate, current, area = result["objectives"]
    assert rate == -2.5
    assert current == pytest.approx(result["figures"]["supply_ua_tt"])
    assert current > result["figures"]["cell_ua_tt"]
    assert result["figures"]["front_area_um2"] == pytest.approx(2320.8, abs=0.1)
    assert area == pytest.approx(2320.8 + result["figures"]["comparator_area_um2"], abs=0.1)
    assert result["figures"]["comparator_area_um2"] > 0


def test_candidate_keeps_to_the_bounds_and_the_grid(loaded, hand):
    sizes = optimise.candidate(hand, {"mux.row_pfet_width_um": 9.0, "bias.gate_v": 0.81234,
                                      "array.cell_length_um": 0.1523}, loaded)
    assert sizes["mux"]["row_pfet_width_um"] == 5.0
    assert sizes["bias"]["gate_v"] == 0.812
    assert sizes["array"]["cell_length_um"] == 0.15


# Front and hypervolume

def trial(number: int, objectives: tuple, feasible: bool = True) -> optimise.Trial:
    return optimise.Trial(number, {}, objectives, {"settling": -0.1 if feasible else 0.1}, {})


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_front_keeps_feasible_points_that_nothing_dominates(order):
    trials = [trial(0, (-3, 100, 5000)), trial(1, (-2.8, 50, 8000)), trial(2, (-2.7, 120, 9000)),
              trial(3, (-4, 10, 1000), feasible=False)]
    front = optimise.pareto_front([trials[index] for index in order])
    assert [item.number for item in front] == [0, 1]


@pytest.mark.parametrize("points", [
    [(-3, 100, 5000), (-2.8, 50, 8000)],
    [(-2.8, 50, 8000), (-3, 100, 5000)],
])
def test_hypervolume_against_a_hand_calculation(points):
    # 0.5 x 50 x 5000 and 0.3 x 100 x 2000, less their common 0.3 x 50 x 2000
    assert optimise.hypervolume(points) == pytest.approx(125000 + 60000 - 30000)
    assert optimise.hypervolume(points[:1]) == pytest.approx(125000 if points[0][0] == -3 else 60000)
    assert optimise.hypervolume([(-2, 100, 5000)]) == 0.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("second", [(-3, 100, 5001), (-3, 101, 5000), (-2.99, 100, 5000)])
def test_front_drops_a_point_that_is_worse_in_one_objective_alone(order, second):
    trials = [trial(0, (-3, 100, 5000)), trial(1, second)]
    front = optimise.pareto_front([trials[index] for index in order])
    assert [item.number for item in front] == [0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_front_keeps_one_of_equal_points_the_earliest(order):
    trials = [trial(0, (-3, 100, 5000)), trial(1, (-3, 100, 5000)), trial(2, (-2.8, 50, 8000))]
    front = optimise.pareto_front([trials[index] for index in order])
    assert [item.number for item in front] == [0, 2]


def test_spread_points_take_both_ends_of_the_front():
    front = [trial(number, (-2.5 - number / 10, 10 + number, 1000)) for number in range(9)]
    picks = optimise.spread_points(front, 3)
    assert [item.number for item in picks] == [8, 4, 0]


def test_bits_are_the_signs_of_consecutive_steps_with_the_wrap():
    assert optimise.bits_of([1.0, 1.2, 0.9, 1.1]) == [1, 0, 1, 0]
    assert optimise.hamming([1, 0, 1, 0], [1, 1, 1, 1]) == 2


# Design file

@pytest.mark.parametrize("change, message", [
    (lambda settings: settings.pop("trials"), "missing entry trials"),
    (lambda settings: settings.pop("sample"), "missing entry sample"),
    (lambda settings: settings.update(sample=2.5), "sample must be a whole number"),
    (lambda settings: settings.update(batch="many"), "batch must be a whole number"),
    (lambda settings: settings.update(batch=0), "batch must be a whole number from 1"),
    (lambda settings: settings.update(feasibility_starts=-1), "feasibility_starts must be a whole number from 0"),
    (lambda settings: settings.update(slsqp_iterations=0), "slsqp_iterations must be a whole number from 1"),
    (lambda settings: settings.update(slsqp_group=[4]), "slsqp_group must be a whole number"),
    (lambda settings: settings.update(slsqp_margin=1.0), "slsqp_margin must be a number from 0"),
    (lambda settings: settings.update(slsqp_margin=-0.01), "slsqp_margin must be a number from 0"),
    (lambda settings: settings.update(slsqp_margin="small"), "slsqp_margin must be a number from 0"),
    (lambda settings: settings.update(trials="many"), "trials must be a whole number"),
    (lambda settings: settings.update(trials=-1), "trials must be a whole number from 0"),
    (lambda settings: settings.update(evaluations=1001), "evaluations must be a whole number from 0 to 1000"),
    (lambda settings: settings.update(seed=-1), "seed must be a whole number"),
    (lambda settings: settings.update(seed="seven"), "seed must be a whole number"),
    (lambda settings: settings.update(settle_samples=21), "settle_samples = 21 is more than"),
    (lambda settings: settings.update(threshold_samples=21), "threshold_samples = 21 is more than"),
    (lambda settings: settings["margins"].pop("threshold"), "margins must give"),
    (lambda settings: settings.update(variables=["mux.row_nfet_widht_um"]), "variable 'mux.row_nfet_widht_um' has no bounds"),
    (lambda settings: settings["margins"].update(settling=0.5), "margin settling must be a factor"),
    (lambda settings: settings.update(bench_margin=11), "bench_margin must be a factor"),
    (lambda settings: settings.update(speed=3), "unknown entry speed"),
    (lambda settings: settings.update(starts="designs/idtile/start_sizes.yaml"), "starts must be a list"),
    (lambda settings: settings.update(starts=["designs/idtile/nosuch.yaml"]), "start designs/idtile/nosuch.yaml is not"),
])
def test_bad_optimiser_entry_fails(loaded, change, message):
    broken = copy.deepcopy(loaded)
    change(broken["optimiser"])
    with pytest.raises(optimise.SizingError, match=message):
        optimise.read_optimiser(broken)


def test_missing_bound_of_a_variable_fails(loaded):
    broken = copy.deepcopy(loaded)
    del broken["bounds"]["load.length_um"]
    with pytest.raises(optimise.SizingError, match="variable 'load.length_um' has no bounds"):
        optimise.read_optimiser(broken)


def test_kit_nokit_fails(tmp_path):
    data = yaml.safe_load(design.DESIGN_FILE.read_text())
    data["kit"] = "nokit"
    path = tmp_path / "idtile.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(kit.KitError, match="nokit"):
        design.load_design(path)


# Whole run on a small budget

@pytest.fixture(scope="module")
def small_runs(loaded, hand, tmp_path_factory):
    # Size twice on a small budget with ngspice, as the tests hold the whole run's repeatability and
    # the files it reads, which no recorded case shows. This is the suite's slowest fixture.
    small = small_design(loaded)
    folder = tmp_path_factory.mktemp("sizing")
    runs = {}

    # Record every file that the run opens
    opened = []
    original = builtins.open

    def recording(file, *arguments, **keywords):
        opened.append(str(file))
        return original(file, *arguments, **keywords)

    builtins.open = io.open = recording
    try:
        print("sizing on a small budget, first run")
        runs["first"] = optimise.size(small, hand, build=folder / "clean")
        runs["opened"] = list(opened)

        # Put altered sign-off results and extracted netlists where a careless run could find them
        for place in (folder / "altered" / "signoff" / "idtile", ROOT / "build" / "signoff" / "idtile_decoy"):
            place.mkdir(parents=True, exist_ok=True)
            (place / "report.json").write_text('{"verdict": "altered"}')
            (place / "idfront.ext").write_text("altered")
            (place / "cells.spice").write_text("* altered extraction\n.subckt idfront\n.ends\n")
        shutil.copytree(folder / "clean" / "cache", folder / "altered" / "cache")
        print("sizing again beside altered sign-off results")
        runs["altered"] = optimise.size(small, hand, build=folder / "altered")
        print("sizing a third time in the first run's folder")
        runs["again"] = optimise.size(small, hand, build=folder / "clean")
    finally:
        builtins.open = io.open = original
        shutil.rmtree(ROOT / "build" / "signoff" / "idtile_decoy", ignore_errors=True)
    runs["folder"] = folder
    return runs


def outputs(result, tmp_path: Path, name: str) -> tuple[bytes, bytes]:
    variables = list(result.trials[0].values)
    pareto = optimise.write_pareto(result.front, variables, tmp_path / f"{name}.csv")
    sizes = optimise.write_sizes(result.chosen.sizes, "anaprint size --seed 7", tmp_path / f"{name}.yaml")
    return pareto.read_bytes(), sizes.read_bytes()


def test_same_seed_gives_the_same_front_and_sizes(small_runs, tmp_path):
    first = outputs(small_runs["first"], tmp_path, "first")
    again = outputs(small_runs["again"], tmp_path, "again")
    print(first[1].decode())
    assert first == again
    assert [item.values for item in small_runs["first"].trials] == [item.values for item in small_runs["again"].trials]


def test_optimiser_never_reads_post_layout_results(small_runs, tmp_path):
    assert outputs(small_runs["first"], tmp_path, "first") == outputs(small_runs["altered"], tmp_path, "altered")
    suspicious = [path for path in small_runs["opened"]
                  if "/signoff/" in path or path.endswith((".ext", ".spef", ".gds", "report.json"))]
    print(f"{len(small_runs['opened'])} files opened, suspicious: {suspicious}")
    assert not suspicious

    # Every deck that the runner wrote includes only the kit's models and its own cells
    for deck in (small_runs["folder"] / "clean").rglob("*.sp"):
        for line in deck.read_text().splitlines():
            if line.lower().startswith(".include"):
                target = line.split(None, 1)[1]
                assert target == "cells.spice" or target.startswith(str(kit.SKY130.root)), (deck, line)


# Comparator constraints of the first stage

def shipped_with(loaded: dict, **comparator) -> dict:
    sizes = copy.deepcopy(design.load_sizes(design.SIZES_FILE, loaded))
    sizes["comparator"].update(comparator)
    return sizes


def test_comparator_constraints_follow_their_figures(loaded, fitted):
    settings = optimise.read_optimiser(loaded)
    result = optimise.stage_one(fitted, loaded, settings, design.load_sizes(design.SIZES_FILE, loaded))
    figures, constraints = result["figures"], result["constraints"]
    corners = list(loaded["corners"])
    print("comparator constraints of the shipped sizes against their figures")
    least = min(figures[f"latch_input_mv_{corner}"] for corner in corners)
    assert constraints["resolution"] == pytest.approx(optimise.LATCH_INPUT_MV / least - 1)
    largest = max(figures[f"offset_mv_{corner}"] for corner in corners)
    assert constraints["residual_offset"] == pytest.approx(largest * 2 / optimise.RESOLVED_MV - 1)
    spread = max(abs(figures[f"threshold_mv_{corner}"]) + 3 * figures[f"threshold_sigma_mv_{corner}"]
                 for corner in corners)
    margin = loaded["optimiser"]["margins"]["threshold"]
    assert constraints["threshold"] == pytest.approx(spread * margin / optimise.THRESHOLD_MV - 1)
    assert all(value <= 0 for name, value in constraints.items())


@pytest.mark.parametrize("change, name", [
    ({"shunt_side_um": 20.0}, "resolution"),
    ({"sampling_side_um": 2.0}, "residual_offset"),
    ({"shunt_side_um": 2.0}, "input_range"),
    ({"latch_input_width_um": 0.42, "latch_input_length_um": 0.15}, "threshold"),
])
def test_comparator_constraints_fail_past_their_limits(loaded, fitted, change, name):
    settings = optimise.read_optimiser(loaded)
    result = optimise.stage_one(fitted, loaded, settings, shipped_with(loaded, **change))
    print(f"{change}: {name} constraint {result['constraints'][name]:.3g}")
    assert result["constraints"][name] > 0


def tiny(loaded: dict, **counts) -> dict:
    small = small_design(loaded)
    small["optimiser"].update(sample=256, feasibility_starts=4, slsqp_iterations=8, trials=32, population=8)
    small["optimiser"].update(counts)
    return small


def test_warm_run_holds_the_hand_sizes_and_the_start_points_and_the_cold_run_neither(loaded, hand):
    small = tiny(loaded, variables=loaded["optimiser"]["variables"])
    settings = optimise.read_optimiser(small)
    variables = settings["variables"]
    starts = [hand] + optimise.start_points(small, settings)
    assert len(starts) == len(settings["starts"]) + 1 >= 2
    print(f"warm and cold first stages with the start points {settings['starts']}")
    warm = optimise.first_stage(small, settings, hand, "nsga2", 2, equations.FIT_FILE)
    cold = optimise.first_stage(small, settings, hand, "nsga2", 2, equations.FIT_FILE, cold=True)
    assert warm.points.origins[:len(starts)] == ["start"] * len(starts)
    for number, sizes in enumerate(starts):
        assert warm.points.trial(number).values == pytest.approx(optimise.variable_values(sizes, variables))
    assert "start" not in cold.points.origins
    for sizes in starts:
        wanted = optimise.variable_values(sizes, variables)
        assert not any(trial.values == pytest.approx(wanted) for trial in cold.trials)


def test_first_stage_gives_the_same_points_and_front_on_any_count_of_workers(loaded, hand):
    # Run the sampler, SLSQP and the pool twice with the same seed, on one worker and on three, with
    # enough SLSQP to reach feasible points
    small = tiny(loaded, feasibility_starts=8, slsqp_iterations=12, slsqp_group=8)
    settings = optimise.read_optimiser(small)
    runs = {jobs: optimise.first_stage(small, settings, hand, "nsga2", jobs, equations.FIT_FILE, cold=True)
            for jobs in (1, 3)}
    for jobs, stage in runs.items():
        print(f"{jobs} workers: {len(stage.points.values)} points, {len(stage.points.feasible())} feasible, "
              f"a front of {len(stage.front)}, hypervolume {stage.hypervolume:.6g}")
    first, again = runs[1], runs[3]
    assert first.front, "the tiny first stage found no feasible point"
    assert [tuple(values) for values in first.points.values] == [tuple(values) for values in again.points.values]
    assert first.points.objectives == again.points.objectives
    assert [trial.number for trial in first.front] == [trial.number for trial in again.front]
    picks = [trial.number for trial in optimise.spread_points(first.front, 3)]
    assert picks == [trial.number for trial in optimise.spread_points(again.front, 3)]


def test_counts_are_whole_numbers_in_every_point(loaded, hand):
    small = tiny(loaded, variables=loaded["optimiser"]["variables"])
    settings = optimise.read_optimiser(small)
    stage = optimise.first_stage(small, settings, hand, "random", 2, equations.FIT_FILE, cold=True)
    counts = [name for name in settings["variables"] if name in small["counts"]]
    assert counts == ["bias.divider_upper_units", "bias.divider_lower_units"]
    for trial in stage.trials:
        assert all(trial.values[name] == int(trial.values[name]) for name in counts), trial.values


# Committed front

def test_committed_front_gives_its_objectives_on_todays_models(loaded, hand, fitted):
    settings = optimise.read_optimiser(loaded)
    points = optimise.read_pareto(optimise.PARETO_FILE, settings["variables"])
    print(f"{len(points)} points of designs/idtile/pareto.csv against today's equation models")
    for point in points:
        sizes = optimise.candidate(hand, point["values"], loaded)
        found = optimise.stage_one(fitted, loaded, settings, sizes)
        assert all(value <= 0 for value in found["constraints"].values()), point["point"]
        assert found["objectives"] == pytest.approx(point["objectives"], rel=1e-5), point["point"]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("point,origin,rate_mbps\n1,sample,5\n", "header does not name"),
    ("{header}\n1,sample,0.5\n", "line 2 has 3 fields"),
    ("{header}\n{garbled}\n", "line 2 holds a field that is not a number"),
    ("{header}\n", "no point"),
])
def test_missing_or_garbled_front_file_fails(loaded, tmp_path, text, message):
    variables = loaded["optimiser"]["variables"]
    header = ",".join(["point", "origin", *variables, "rate_mbps", "supply_ua", "area_um2"])
    garbled = ",".join(["1", "sample", *(["1.0"] * len(variables)), "5", "many", "6000"])
    path = tmp_path / "pareto.csv"
    if text is not None:
        path.write_text(text.format(header=header, garbled=garbled))
    with pytest.raises(optimise.SizingError, match=message):
        optimise.read_pareto(path, variables)


@pytest.mark.parametrize("message, caught", [
    ("deck (log run.log): ngspice error in seed 2 at line 9: Error: threshold bench found no step that reads as a "
     "rise after edge 1 within 31.75 mV", True),
    ("deck (log run.log): ngspice exited with code 1", False),
])
def test_threshold_beyond_the_span_fails_the_row_and_other_errors_stop(message, caught):
    def run(name, seeds):
        raise ngspice.RunnerError(message)

    print(f"threshold run that stops with {message!r}")
    if caught:
        assert optimise.threshold_run(run, [1, 2]) == []
    else:
        with pytest.raises(ngspice.RunnerError, match="exited with code 1"):
            optimise.threshold_run(run, [1, 2])


# Preamplifier's storage model

def test_output_storage_model_against_the_second_stages_benches(loaded, fitted):
    # Without its margin the model must give each comparator that resolved its steps the time to
    # store OUT, and deny it to each whose threshold left the bench's span
    settings = optimise.read_optimiser(loaded)
    cases = yaml.safe_load((ROOT / "tests" / "cases" / "sizing" / "storage_outcomes.yaml").read_text())
    assert len(cases) == 5
    for case in cases:
        sizes = design.check_sizes(case["sizes"], loaded)
        figures = optimise.stage_one(fitted, loaded, settings, sizes)["figures"]
        cycle_ns = 1e3 / sizes["bit_rate_mbps"] / sizes["cycles_per_bit"]
        closed_ns = optimise.STORAGE_CYCLES * cycle_ns - optimise.benches.PHASE_GAP_NS
        need = max(figures[f"output_settling_ns_{corner}"] for corner in loaded["corners"])
        resolved = case["threshold_mv"] != "beyond the span" and case["wrong_bits"] == 0
        print(f"{case['name']}: OUT needs {need:.1f} ns of {closed_ns:.1f} ns, the bench read {case['threshold_mv']} "
              f"and {case['wrong_bits']} wrong bits")
        assert (need < closed_ns) == resolved, case["name"]
