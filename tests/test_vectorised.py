"""Array path of the equation models"""

import copy
from pathlib import Path

import numpy as np
import pytest
import yaml

from anaprint import design, equations, optimise

ROOT = Path(__file__).resolve().parent.parent
HAND_SIZES = ROOT / "designs" / "idtile" / "hand_sizes.yaml"

# Agreement of the two paths, relative, and absolute in each figure's own unit for a figure that
# is zero to rounding, such as the spread of LD where a cell sits on the load's limit
RELATIVE = 1e-9
ABSOLUTE = 1e-9


@pytest.fixture(scope="module")
def loaded():
    return design.load_design()


@pytest.fixture(scope="module")
def settings(loaded):
    return optimise.read_optimiser(loaded)


@pytest.fixture(scope="module")
def fitted():
    return equations.load_fit("sky130")


@pytest.fixture(scope="module")
def hand(loaded):
    return design.load_sizes(HAND_SIZES, loaded)


def drawn_points(loaded: dict, variables: list[str], count: int, seed: int) -> list[dict]:
    generator = np.random.default_rng(seed)
    return [{name: float(generator.uniform(*loaded["bounds"][name])) for name in variables} for _ in range(count)]


def both_paths(loaded, settings, fitted, base, points):
    # Round each point as the search does, then judge it on either path
    arrays = optimise.stage_one_arrays(fitted, loaded, settings, optimise.candidates(
        base, {name: np.array([point[name] for point in points]) for name in points[0]}, loaded))
    scalars = []
    for point in points:
        try:
            scalars.append(optimise.stage_one(fitted, loaded, settings, optimise.candidate(base, point, loaded)))
        except equations.FitError as error:
            scalars.append({"error": str(error)})
    return arrays, scalars


def test_array_models_equal_the_scalar_models(loaded, settings, fitted, hand):
    variables = settings["variables"]
    shipped = design.load_sizes(design.SIZES_FILE, loaded)
    points = ([optimise.variable_values(shipped, variables), optimise.variable_values(hand, variables)]
              + drawn_points(loaded, variables, 20, seed=27))
    arrays, scalars = both_paths(loaded, settings, fitted, shipped, points)
    print(f"{len(points)} points: the shipped sizes, the hand sizes and 20 drawn from the bounds")
    compared = 0
    for index, scalar in enumerate(scalars):
        assert bool(arrays["errors"][index]) == ("error" in scalar), index
        if "error" in scalar:
            continue
        for name, value in scalar["figures"].items():
            assert arrays["figures"][name][index] == pytest.approx(value, rel=RELATIVE, abs=ABSOLUTE), (index, name)
        for name, value in scalar["constraints"].items():
            assert arrays["constraints"][name][index] == pytest.approx(value, rel=RELATIVE, abs=ABSOLUTE), (index, name)
        assert tuple(arrays["objectives"][index]) == pytest.approx(scalar["objectives"], rel=RELATIVE)
        compared += len(scalar["figures"]) + len(scalar["constraints"]) + 3
    print(f"{compared} figures, constraints and objectives agree within {RELATIVE:g}")
    assert compared > 0


def test_array_models_refuse_what_the_scalar_models_refuse(loaded, settings, fitted, hand):
    # Widen the cell's bounds past the device fit's grid, which ends at 1.0 um
    wide = copy.deepcopy(loaded)
    wide["bounds"]["array.cell_width_um"] = [0.42, 1.5]
    points = [optimise.variable_values(hand, settings["variables"]) for _ in range(3)]
    points[1]["array.cell_width_um"] = 1.2
    arrays, scalars = both_paths(wide, settings, fitted, hand, points)
    print(f"scalar path on a 1.2 um cell: {scalars[1].get('error')}")
    assert [("error" in scalar) for scalar in scalars] == [False, True, False]
    assert list(arrays["errors"]) == [False, True, False]


def test_unrounded_candidates_keep_the_values_and_rounded_ones_take_the_grid(loaded, hand):
    values = {"bias.gate_v": np.array([0.81234]), "bias.divider_upper_units": np.array([2.6]),
              "mux.row_pfet_width_um": np.array([9.0])}
    rounded = optimise.candidates(hand, values, loaded)
    assert rounded["bias"]["gate_v"][0] == 0.812
    assert rounded["bias"]["divider_upper_units"][0] == 3
    assert rounded["mux"]["row_pfet_width_um"][0] == 5.0
    unrounded = optimise.candidates(hand, values, loaded, rounded=False)
    assert unrounded["bias"]["gate_v"][0] == 0.81234
    assert unrounded["mux"]["row_pfet_width_um"][0] == 5.0
    single = optimise.candidate(hand, {name: float(value[0]) for name, value in values.items()}, loaded)
    assert single["bias"]["divider_upper_units"] == 3 and isinstance(single["bias"]["divider_upper_units"], int)


def crossing(judge, low: float, high: float) -> float:
    # Bisect a lever for the value at which a constraint changes sign, to a billionth of its range
    for _ in range(30):
        middle = (low + high) / 2
        if judge(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def outcome_case(loaded: dict, name: str) -> dict:
    cases = yaml.safe_load((ROOT / "tests" / "cases" / "sizing" / "storage_outcomes.yaml").read_text())
    return design.check_sizes(next(case["sizes"] for case in cases if case["name"] == name), loaded)


@pytest.mark.parametrize("name, lever, low, high, base", [
    ("latch", "bit_rate_mbps", 2.5, 10.0, "sizes of the headroom repair at 4.95 Mbit/s"),
    ("resolution", "comparator.shunt_side_um", 2.0, 20.0, "sizes of the headroom repair at 4.95 Mbit/s"),
    ("output_storage", "comparator.tail_width_um", 0.42, 4.0, "front point at 10 Mbit/s"),
])
def test_constraint_just_past_its_limit_in_each_direction(loaded, settings, fitted, name, lever, low, high, base):
    # The latch constraint is an upper limit on the settling time, reached as the rate rises, the
    # resolution constraint a lower limit on the signal at the latch, lost as the shunt grows, and
    # the output storage constraint an upper limit on OUT's settling, met as the tail widens
    start = outcome_case(loaded, base)
    *groups, key = lever.split(".")

    def sized(value: float) -> dict:
        sizes = copy.deepcopy(start)
        target = sizes
        for group in groups:
            target = target[group]
        target[key] = value
        return sizes

    def judge(value: float) -> float:
        return optimise.stage_one(fitted, loaded, settings, sized(value))["constraints"][name]

    # Orient the bisection so that the constraint is met at its lower end
    rising = judge(low) <= 0
    limit = crossing(judge if rising else (lambda value: -judge(value)), low, high)
    print(f"{name} changes sign at {lever} = {limit:.9g}")
    for value, met in ((limit * (1 - 1e-6), rising), (limit * (1 + 1e-6), not rising)):
        scalar = judge(value)
        # Pass the lever in the base sizes, which the array path takes unrounded as the scalar path does
        arrays = optimise.stage_one_arrays(fitted, loaded, settings, optimise.candidates(
            sized(value), {"array.rows": np.array([8])}, loaded))["constraints"][name][0]
        print(f"  {lever} = {value:.9g}: {name} {scalar:.3g} scalar, {arrays:.3g} array")
        assert (scalar <= 0) == met and (arrays <= 0) == met


def test_benchmark_takes_both_paths_over_the_same_draw(loaded, settings, fitted, hand):
    # Count the calls of each path, which the benchmark times but this test does not
    calls = {"scalar": 0, "array": 0}
    scalar, arrays = optimise.stage_one, optimise.stage_one_arrays

    def counted_scalar(*arguments):
        calls["scalar"] += 1
        return scalar(*arguments)

    def counted_arrays(*arguments):
        calls["array"] += len(arguments[3]["bit_rate_mbps"])
        return arrays(*arguments)

    optimise.stage_one, optimise.stage_one_arrays = counted_scalar, counted_arrays
    try:
        speed = optimise.benchmark(loaded, settings, hand, fitted, 3, 20)
    finally:
        optimise.stage_one, optimise.stage_one_arrays = scalar, arrays
    print(f"benchmark on 3 and 20 points: {speed}")
    assert calls == {"scalar": 3, "array": 20}
    assert speed["scalar_points"] == 3 and speed["array_points"] == 20
    assert speed["ratio"] == pytest.approx(speed["array_per_s"] / speed["scalar_per_s"])
