"""Sizing run"""

import copy
import csv
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna
import yaml
from scipy.optimize import minimize

from anaprint import benches, design, equations, idscan, models, netlist, ngspice
from anaprint import kit as kits

BUILD = design.ROOT / "build" / "size"
PARETO_FILE = design.ROOT / "designs" / "idtile" / "pareto.csv"

OPTIMISER_KEYS = {"seed", "trials", "population", "points", "evaluations", "settle_samples",
                  "storage_samples", "threshold_samples", "headroom_samples", "variables", "margins", "signal_mv",
                  "bench_margin", "starts"}
COUNT_LIMITS = {"trials": (1, 100000), "population": (4, 10000), "points": (1, 100), "evaluations": (0, 1000),
                "settle_samples": (1, 100), "storage_samples": (1, 100), "threshold_samples": (1, 100),
                "headroom_samples": (1, 100)}
MARGINS = ("settling", "settle_model", "reference_error", "threshold", "supply_current", "tile_area", "headroom",
           "floor")
CONSTRAINTS = ("settling", "latch", "settle_model_low", "settle_model_high", "reference_error", "threshold",
               "supply_current", "signal", "resolution", "input_range", "residual_offset", "tile_area", "window",
               "floor", "input_storage")

# Rounding of every variable. Sizes go to 0.01 um because Magic's device generators centre
# each device and draw both halves of a width or length on the 0.005 um grid.
STEP = {"bias.gate_v": 0.001, "bit_rate_mbps": 0.01}
SIZE_STEP = 0.01

# Reference point of the hypervolume: the slowest rate, the specification's current and the
# layout target of the tile
REFERENCE = (-2.5, 150.0, 10000.0)

# Limits that the stage-two figures are judged against, from the specification and the project's rows
SETTLING_NS = 200
REFERENCE_MV = 1.0
KICKBACK_MV = 1.0
THRESHOLD_MV = 5.0
FLIPS_PCT = 8
HAMMING_BITS = 16
RATIO_RANGE = (0.5, 2.0)

# Timing of a bit: the latch fires at cycle 9, storage runs from cycle 10 to the start of cycle 15
LATCH_CYCLE = 9
STORAGE_CYCLES = 5

# The comparator's own margins. A step of RESOLVED_MV on LD must reach the latch as
# LATCH_INPUT_MV or more, three times a latch offset of 20 mV, the residual offset referred to
# LD must stay under half that step, and the preamplifier input must keep INPUT_HEADROOM_V from
# either supply at the largest step of the LD range. The threshold model's mean and
# THRESHOLD_SIGMAS of its sigma must stay inside the project's threshold row, and what storage
# leaves of the last step on X, referred to LD, under STORAGE_RESIDUE_MV, with the threshold's
# margin.
RESOLVED_MV = idscan.RESOLVED_MV
LATCH_INPUT_MV = 60
INPUT_HEADROOM_V = 0.1
THRESHOLD_SIGMAS = 3
STORAGE_RESIDUE_MV = 1.0


class SizingError(ValueError):
    pass


# Design file

def read_optimiser(loaded: dict) -> dict:
    where = "design file: optimiser"
    settings = loaded.get("optimiser")
    if not isinstance(settings, dict):
        raise SizingError(f"{where}: missing entry")
    missing = OPTIMISER_KEYS - settings.keys()
    if missing:
        raise SizingError(f"{where}: missing entry {sorted(missing)[0]}")
    unknown = settings.keys() - OPTIMISER_KEYS
    if unknown:
        raise SizingError(f"{where}: unknown entry {sorted(unknown)[0]}")
    seed = settings["seed"]
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise SizingError(f"{where}: seed must be a whole number of 0 or more, got {seed!r}")
    for name, (low, high) in COUNT_LIMITS.items():
        value = settings[name]
        if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
            raise SizingError(f"{where}: {name} must be a whole number from {low} to {high}, got {value!r}")
    for name in ("settle_samples", "storage_samples", "threshold_samples", "headroom_samples"):
        if settings[name] > len(loaded["seeds"]):
            raise SizingError(f"{where}: {name} = {settings[name]} is more than the design file's "
                              f"{len(loaded['seeds'])} seeds")
    variables = settings["variables"]
    if not isinstance(variables, list) or not variables:
        raise SizingError(f"{where}: variables must be a list of entries of the bounds")
    for name in variables:
        if name not in loaded["bounds"]:
            raise SizingError(f"{where}: variable {name!r} has no bounds")
    margins = settings["margins"]
    if not isinstance(margins, dict) or set(margins) != set(MARGINS):
        raise SizingError(f"{where}: margins must give {', '.join(MARGINS)}")
    for name, value in margins.items():
        if not design.is_number(value) or not 1 <= value <= 10:
            raise SizingError(f"{where}: margin {name} must be a factor from 1 to 10, got {value!r}")
    if not design.is_number(settings["bench_margin"]) or not 1 <= settings["bench_margin"] <= 10:
        raise SizingError(f"{where}: bench_margin must be a factor from 1 to 10, got {settings['bench_margin']!r}")
    if not design.is_number(settings["signal_mv"]) or settings["signal_mv"] <= 0:
        raise SizingError(f"{where}: signal_mv must be a positive number, got {settings['signal_mv']!r}")
    starts = settings["starts"]
    if not isinstance(starts, list) or not all(isinstance(start, str) for start in starts):
        raise SizingError(f"{where}: starts must be a list of sizes files")
    for start in starts:
        if not (design.ROOT / start).is_file():
            raise SizingError(f"{where}: start {start} is not a file")
    return settings


def start_points(loaded: dict, settings: dict) -> list[dict]:
    return [design.load_sizes(design.ROOT / start, loaded) for start in settings["starts"]]


def candidate(base: dict, values: dict, loaded: dict) -> dict:
    sizes = copy.deepcopy(base)
    for name, value in values.items():
        low, high = loaded["bounds"][name]
        if name in design.INTEGER_ENTRIES:
            value = min(max(int(round(value)), low), high)
        else:
            step = STEP.get(name, SIZE_STEP)
            value = min(max(round(round(value / step) * step, 6), low), high)
        *groups, key = name.split(".")
        target = sizes
        for group in groups:
            target = target[group]
        target[key] = value
    return design.check_sizes(sizes, loaded)


def variable_values(sizes: dict, variables: list[str]) -> dict:
    flat = design.flatten({key: value for key, value in sizes.items() if key != "kit"})
    return {name: flat[name] for name in variables}


# Stage one, on the equation models

def bit_s(sizes: dict) -> float:
    return 1e-6 / sizes["bit_rate_mbps"]


def stage_one(fit: equations.Fit, loaded: dict, settings: dict, sizes: dict) -> dict:
    margins = settings["margins"]
    limits = {row["name"]: row for row in loaded["specification"]}
    kit = kits.get(sizes["kit"])
    bit = bit_s(sizes)
    width, length = sizes["array"]["cell_width_um"], sizes["array"]["cell_length_um"]
    sigma = equations.sigma_vth(sizes)
    sampling = equations.sampling_capacitance(kit, sizes)
    coupling = equations.coupling(kit, sizes)
    standin = benches.SAMPLING_CAPACITOR_FF * 1e-15
    figures = {"rate_mbps": sizes["bit_rate_mbps"]}
    worst = {}

    # Size the bias generator's reference resistor for the gate bias, as the sizing run does at its end
    sizes = candidate(sizes, {"bias.reference_length_um": equations.reference_length(
        fit, next(iter(loaded["corners"])), sizes)}, loaded)

    for corner in loaded["corners"]:
        process = loaded["corners"][corner].process
        vdd = loaded["corners"][corner].vdd
        reference_v = equations.reference_level(sizes, vdd)
        point = equations.operating_point(fit, corner, sizes)
        low = equations.operating_point(fit, corner, sizes, 3 * sigma)["ld_v"]
        high = equations.operating_point(fit, corner, sizes, -3 * sigma)["ld_v"]
        step = max(abs(low - high), 2 * equations.BAND_V)
        ro = equations.cell_ro(fit, corner, sizes["bias"]["gate_v"], point["drain_v"], width, length)

        # Settle with the settle bench's stand-in, and store with the comparator's own capacitors
        node = equations.node_capacitance(fit, corner, sizes, point["ld_v"], standin)
        full = equations.tau_specification(point["mux_ohm"], point["load_ohm"], node)
        fuller = equations.tau_fuller(point["mux_ohm"], point["load_ohm"], ro, node)
        settle = equations.settling_time(fuller, step)
        stored = equations.node_capacitance(fit, corner, sizes, point["ld_v"], sampling)

        # Recover through the load in parallel with the cell's path, as the fuller form does
        path = point["mux_ohm"] + ro
        store = equations.storage(point["load_ohm"] * path / (point["load_ohm"] + path), sampling,
                                  stored - sampling, step, STORAGE_CYCLES * bit / sizes["cycles_per_bit"], coupling)
        offset = equations.residual_offset(fit, corner, kit, process, sizes, reference_v, vdd)
        signal = equations.sigma_delta_v(fit, corner, sizes)
        threshold = equations.threshold(fit, corner, kit, process, sizes, reference_v, vdd)
        closed = STORAGE_CYCLES * bit / sizes["cycles_per_bit"] - benches.PHASE_GAP_NS * 1e-9
        residue = equations.storage_residue(fit, corner, sizes, step, closed)
        supply = equations.core_supply_current(fit, corner, sizes, point["current_a"])
        values = {
            "settle_ns": settle * 1e9,
            "tau_ratio": fuller / full,
            "reference_error_mv": store["reference_error_v"] * 1e3,
            "signal_mv": signal * 1e3,
            "cell_ua": point["current_a"] * 1e6,
            "supply_ua": supply * 1e6,
            "latch_input_mv": coupling * equations.preamplifier_gain(fit, corner, sizes) * RESOLVED_MV,
            "offset_mv": offset["offset_v"] / coupling * 1e3,
            "threshold_mv": threshold["mean_v"] * 1e3,
            "threshold_sigma_mv": threshold["sigma_v"] * 1e3,
            "input_high_v": reference_v + coupling * step,
            "input_low_v": reference_v - coupling * step,
            "storage_residue_mv": residue * 1e3,
        }
        for name, value in values.items():
            key = f"{name}_{corner}"
            figures[key] = value

        # Each row's limit, tightened by its margin, as a value that must not be positive
        latch = LATCH_CYCLE * bit / sizes["cycles_per_bit"] * 1e9
        checks = {
            "settling": values["settle_ns"] * margins["settling"] / limits["settling"]["max"] - 1,
            "latch": values["settle_ns"] * margins["settling"] / latch - 1,
            "settle_model_low": RATIO_RANGE[0] * margins["settle_model"] / values["tau_ratio"] - 1,
            "settle_model_high": values["tau_ratio"] * margins["settle_model"] / RATIO_RANGE[1] - 1,
            "reference_error": values["reference_error_mv"] * margins["reference_error"] / REFERENCE_MV - 1,
            "supply_current": values["supply_ua"] * margins["supply_current"] / limits["supply_current"]["max"] - 1,
            "signal": settings["signal_mv"] / max(values["signal_mv"], 1e-9) - 1,
            "resolution": LATCH_INPUT_MV / max(values["latch_input_mv"], 1e-9) - 1,
            "input_range": max(values["input_high_v"] - (vdd - INPUT_HEADROOM_V),
                               INPUT_HEADROOM_V - values["input_low_v"]) / vdd,
            "residual_offset": values["offset_mv"] * 2 / RESOLVED_MV - 1,
            "threshold": (abs(values["threshold_mv"]) + THRESHOLD_SIGMAS * values["threshold_sigma_mv"])
                         * margins["threshold"] / THRESHOLD_MV - 1,
            "input_storage": values["storage_residue_mv"] * margins["threshold"] / STORAGE_RESIDUE_MV - 1,
        }
        for name, value in checks.items():
            worst[name] = max(worst.get(name, -math.inf), value)

    # Preamplifier's input window and the storage switches' floor, at the corners and the crossings
    for corner in design.all_corners(loaded):
        window = equations.window(fit, corner, sizes)
        figures[f"window_mv_{corner}"] = window["least_v"] * 1e3
        figures[f"overdrive_v_{corner}"] = window["overdrive_v"]
        checks = {
            "window": (equations.HEADROOM_V * margins["headroom"] - window["least_v"]) / equations.HEADROOM_V,
            "floor": (equations.FLOOR_OVERDRIVE_V * margins["floor"] - window["overdrive_v"])
                     / equations.FLOOR_OVERDRIVE_V,
        }
        for name, value in checks.items():
            worst[name] = max(worst.get(name, -math.inf), value)

    front = equations.area(sizes)["area_um2"]
    comparator = equations.comparator_area(sizes)
    figures.update(front_area_um2=front, comparator_area_um2=comparator, area_um2=front + comparator)
    worst["tile_area"] = figures["area_um2"] * margins["tile_area"] / limits["tile_area"]["max"] - 1
    current = figures[f"supply_ua_{next(iter(loaded['corners']))}"]
    return {
        "objectives": (-sizes["bit_rate_mbps"], current, figures["area_um2"]),
        "constraints": worst,
        "figures": figures,
    }


@dataclass
class Trial:
    number: int
    values: dict
    objectives: tuple
    constraints: dict
    figures: dict

    @property
    def feasible(self) -> bool:
        return all(value <= 0 for value in self.constraints.values())


WORKER = {}


def start_worker(loaded: dict, settings: dict, base: dict, fit_path: str) -> None:
    WORKER.update(loaded=loaded, settings=settings, base=base, fit=equations.load_fit(loaded["kit"], fit_path))


def evaluate(values: dict) -> dict:
    sizes = candidate(WORKER["base"], values, WORKER["loaded"])
    try:
        return stage_one(WORKER["fit"], WORKER["loaded"], WORKER["settings"], sizes)
    except equations.FitError as error:
        return {"error": str(error)}


def search(loaded: dict, settings: dict, base: dict, sampler: str, jobs: int, fit_path: Path,
           progress=None) -> list[Trial]:
    bounds = loaded["bounds"]
    variables = settings["variables"]
    distributions = {name: optuna.distributions.FloatDistribution(*bounds[name]) for name in variables}
    names = list(CONSTRAINTS)
    if sampler == "nsga2":
        chosen = optuna.samplers.NSGAIISampler(seed=settings["seed"], population_size=settings["population"])
    elif sampler == "random":
        chosen = optuna.samplers.RandomSampler(seed=settings["seed"])
    else:
        raise SizingError(f"unknown sampler {sampler!r}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(directions=["minimize"] * 3, sampler=chosen)

    # Seed the first generation with the base sizes and the design file's start points
    study.enqueue_trial(variable_values(base, variables))
    for start in start_points(loaded, settings):
        study.enqueue_trial(variable_values(start, variables))

    trials: list[Trial] = []
    with ProcessPoolExecutor(max_workers=jobs, initializer=start_worker,
                             initargs=(loaded, settings, base, str(fit_path))) as pool:
        while len(trials) < settings["trials"]:
            count = min(settings["population"], settings["trials"] - len(trials))
            asked = [study.ask(distributions) for _ in range(count)]
            results = list(pool.map(evaluate, [trial.params for trial in asked]))
            for trial, result in zip(asked, results):
                if "error" in result:
                    for name in names:
                        trial.set_constraint(name, 1.0)
                    study.tell(trial, [0.0, 1e9, 1e9])
                    trials.append(Trial(trial.number, dict(trial.params), (0.0, 1e9, 1e9),
                                        {name: 1.0 for name in names}, {"error": result["error"]}))
                    continue
                for name in names:
                    trial.set_constraint(name, result["constraints"][name])
                study.tell(trial, list(result["objectives"]))
                trials.append(Trial(trial.number, dict(trial.params), result["objectives"],
                                    result["constraints"], result["figures"]))
            if progress:
                progress(len(trials), settings["trials"])
    return trials


def dominates(first: tuple, second: tuple) -> bool:
    return all(a <= b for a, b in zip(first, second)) and any(a < b for a, b in zip(first, second))


def pareto_front(trials: list[Trial]) -> list[Trial]:
    feasible = [trial for trial in trials if trial.feasible]
    front = [trial for trial in feasible
             if not any(dominates(other.objectives, trial.objectives) for other in feasible)]
    return sorted(front, key=lambda trial: (trial.objectives, trial.number))


def hypervolume(points: list[tuple], reference: tuple = REFERENCE) -> float:
    inside = sorted({point for point in points if all(p < r for p, r in zip(point, reference))})
    if not inside:
        return 0.0

    # Slice along the first objective, and add up the two-dimensional area of each slab
    total = 0.0
    edges = [point[0] for point in inside] + [reference[0]]
    for index in range(len(inside)):
        depth = edges[index + 1] - edges[index]
        if depth <= 0:
            continue
        flat = sorted((point[1], point[2]) for point in inside[:index + 1])
        area, ceiling = 0.0, reference[2]
        for left, bottom in flat:
            if bottom < ceiling:
                area += (reference[1] - left) * (ceiling - bottom)
                ceiling = bottom
        total += depth * area
    return total


def spread_points(front: list[Trial], count: int) -> list[Trial]:
    if len(front) <= count:
        return list(front)
    ordered = sorted(front, key=lambda trial: (trial.objectives[0], trial.number))
    picks = [ordered[round(index * (len(ordered) - 1) / max(count - 1, 1))] for index in range(count)]
    unique = []
    for trial in picks:
        if trial not in unique:
            unique.append(trial)
    return unique


# Stage two, on short ngspice benches of the schematic

@dataclass
class Evaluation:
    sizes: dict
    figures: dict
    violations: dict
    results: list = field(default_factory=list)

    @property
    def feasible(self) -> bool:
        return all(value <= 0 for value in self.violations.values())

    @property
    def score(self) -> float:
        penalty = sum(max(value, 0.0) for value in self.violations.values())
        return -self.sizes["bit_rate_mbps"] / 2.5 + 10 * penalty


def bits_of(levels: list[float]) -> list[int]:
    return [1 if levels[(index + 1) % len(levels)] > levels[index] else 0 for index in range(len(levels))]


def hamming(first: list[int], second: list[int]) -> int:
    return len(idscan.differing(first, second))


def stage_two(loaded: dict, settings: dict, sizes: dict, folder: Path, jobs: int, cache: Path,
              fit: equations.Fit) -> Evaluation:
    folder = Path(folder)
    sizes = size_reference(loaded, sizes, folder / "reference", jobs, cache)
    cells = folder / "cells"
    netlist.write(sizes, cells)
    decks = {name: benches.write(name, sizes, folder / "benches" / f"{name}.sp", loaded["simulation"])
             for name in ("settle", "levels", "reference", "threshold", "vdsat", "headroom")}
    setup = ngspice.kit_setup(loaded, cells)
    seeds = list(loaded["seeds"])
    corners = list(loaded["corners"])
    run = lambda name, chosen: ngspice.run(decks[name], setup, corners, chosen, jobs, folder / "build",
                                           cache_folder=cache)

    levels = run("levels", seeds)
    settle = run("settle", seeds[:settings["settle_samples"]])
    nominal = run("settle", None)
    reference = run("reference", seeds[:settings["storage_samples"]])
    threshold = threshold_run(run, seeds[:settings["threshold_samples"]])
    saturation = run("vdsat", None)
    headroom = run("headroom", seeds[:settings["headroom_samples"]])

    # ID of every seed at every corner, from the settled levels
    ids = {(result.corner, result.seed): bits_of(result.figures["ld_v"]) for result in levels}
    typical = corners[0]
    flips = max(hamming(ids[corner, seed], ids[typical, seed]) / len(ids[typical, seed]) * 100
                for corner in corners[1:] for seed in seeds)
    distance = min(hamming(ids[corner, first], ids[corner, second])
                   for corner in corners for index, first in enumerate(seeds) for second in seeds[index + 1:])

    # Distance of LD from its settled level when storage ends, and bits against the settled steps
    error = max(max(result.figures["reference_error_mv"]) for result in reference)
    kick = max(max(result.figures["kickback_mv"]) for result in reference)
    worst = (max((result.figures["threshold_mv"][0] for result in threshold), key=abs) if threshold
             else models.THRESHOLD_SPAN_MV)
    wrong = sum(len(idscan.misreads(idscan.Readout(result.corner, result.seed, tuple(result.figures["bit"]),
                                                   tuple(result.figures["step_mv"]), result.figures["x_lowest_v"][0],
                                                   result.figures["x_highest_v"][0])))
                for result in reference)

    # Least margin of the preamplifier's devices over the nominal VDSAT of their own corner
    least_headroom = min(headroom_margins(saturation + headroom).values())

    # Time constant against the specification's form of the equation models
    ratios = []
    for result in nominal:
        point = equations.operating_point(fit, result.corner, sizes)
        node = equations.node_capacitance(fit, result.corner, sizes, point["ld_v"],
                                          benches.SAMPLING_CAPACITOR_FF * 1e-15)
        full = equations.tau_specification(point["mux_ohm"], point["load_ohm"], node) * 1e9
        ratios += [tau / full for tau in result.figures.get("tau_ns", [])]
    if not ratios:
        raise SizingError(f"{folder}: the nominal settle runs fitted no tau_ns")

    supply = max(float(np.mean([result.figures["idd_ua"][0] for result in reference if result.corner == corner]))
                 for corner in corners)
    settling = max(max(result.figures["t_settle_ns"]) for result in settle + nominal)
    figures = {
        "rate_mbps": sizes["bit_rate_mbps"],
        "t_settle_ns": settling,
        "tau_ratio_least": min(ratios),
        "tau_ratio_greatest": max(ratios),
        "reference_error_mv": error,
        "kickback_mv": kick,
        "threshold_mv": worst,
        "memory_mv": max(result.figures["memory_mv"][0] for result in threshold) if threshold else math.nan,
        "headroom_mv": least_headroom,
        "wrong_bits": wrong,
        "flips_pct": flips,
        "hd_bits": distance,
        "idd_ua": supply,
        "area_um2": equations.area(sizes)["area_um2"] + equations.comparator_area(sizes),
    }
    margin = settings["bench_margin"]
    violations = {
        "settling": settling * margin / SETTLING_NS - 1,
        "settle_model": max(RATIO_RANGE[0] * margin / min(ratios), max(ratios) * margin / RATIO_RANGE[1]) - 1,
        "reference_error": error * margin / REFERENCE_MV - 1,
        "kickback": kick * margin / KICKBACK_MV - 1,
        "threshold": abs(worst) * margin / THRESHOLD_MV - 1,
        "headroom": (models.HEADROOM_MV * margin - least_headroom) / models.HEADROOM_MV,
        "bits": float(wrong),
        "bit_flips": flips * margin / FLIPS_PCT - 1,
        "min_hamming": HAMMING_BITS * margin / max(distance, 1e-9) - 1,
    }
    return Evaluation(sizes, figures, violations,
                      levels + settle + nominal + reference + threshold + saturation + headroom)


def headroom_margins(results) -> dict:
    # Take the least margin of each corner's samples over that corner's nominal VDSAT
    table = {result.corner: {name: result.figures[f"vdsat_{name}_mv"][0] for name in models.SATURATED_NAMES}
             for result in results if result.bench == "vdsat"}
    rows = models.headroom_study([result for result in results if result.bench == "headroom"], table)
    return {corner: row["least_mv"] for corner, row in rows.items()}


def threshold_run(run, seeds: list[int]) -> list:
    # Take a threshold beyond the bench's span as the span itself, which fails the row, so that
    # one such candidate does not stop the sizing run. Any other failure stops it.
    try:
        return run("threshold", seeds)
    except ngspice.RunnerError as error:
        if "threshold bench found no step" not in str(error):
            raise
        return []


def refine(loaded: dict, settings: dict, start: Evaluation, folder: Path, jobs: int, cache: Path,
           fit: equations.Fit, progress=None) -> list[Evaluation]:
    variables = settings["variables"]
    bounds = loaded["bounds"]
    if settings["evaluations"] == 0:
        return []
    origin = variable_values(start.sizes, variables)
    spans = {name: bounds[name][1] - bounds[name][0] for name in variables}
    tried: list[Evaluation] = []

    # Walk in coordinates scaled to each variable's bounds, so that one simplex step moves each by a tenth
    def objective(point) -> float:
        values = {name: origin[name] + point[index] * spans[name] for index, name in enumerate(variables)}
        sizes = candidate(start.sizes, values, loaded)
        evaluation = stage_two(loaded, settings, sizes, Path(folder) / f"refine_{len(tried) + 1}", jobs, cache, fit)
        tried.append(evaluation)
        if progress:
            progress(len(tried), settings["evaluations"])
        return evaluation.score

    simplex = [np.zeros(len(variables))] + [np.eye(len(variables))[index] * 0.1 for index in range(len(variables))]
    minimize(objective, np.zeros(len(variables)), method="Nelder-Mead",
             options={"maxfev": settings["evaluations"], "initial_simplex": np.array(simplex)})
    return tried


# Whole run

@dataclass
class SizingResult:
    trials: list
    front: list
    evaluations: list
    chosen: Evaluation
    hypervolume: float


def size(loaded: dict, base: dict, jobs: int | None = None, build: Path = BUILD,
         fit_path: Path = equations.FIT_FILE, progress=None) -> SizingResult:
    settings = read_optimiser(loaded)
    jobs = jobs or ngspice.default_jobs()
    fit = equations.load_fit(loaded["kit"], fit_path)
    build = Path(build)
    cache = build / "cache"

    trials = search(loaded, settings, base, "nsga2", jobs, fit_path,
                    progress=(lambda done, total: progress("trials", done, total)) if progress else None)
    front = pareto_front(trials)
    if not front:
        raise SizingError("no trial of the first stage meets every constraint")

    # Short benches on points spread along the front, then the simplex from the best of them
    evaluations = []
    for index, trial in enumerate(spread_points(front, settings["points"]), 1):
        sizes = candidate(base, trial.values, loaded)
        evaluations.append(stage_two(loaded, settings, sizes, build / f"point_{index}", jobs, cache, fit))
        if progress:
            progress("points", index, settings["points"])
    best = min(evaluations, key=lambda evaluation: (not evaluation.feasible, evaluation.score))
    evaluations += refine(loaded, settings, best, build, jobs, cache, fit,
                          progress=(lambda done, total: progress("evaluations", done, total)) if progress else None)
    chosen = min(evaluations, key=lambda evaluation: (not evaluation.feasible, evaluation.score))
    return SizingResult(trials, front, evaluations, chosen, hypervolume([trial.objectives for trial in front]))


def size_reference(loaded: dict, sizes: dict, folder: Path, jobs: int, cache: Path) -> dict:
    # Size the bias generator's reference resistor from the reference nfet's simulated current
    # at the typical corner, as the equation model's current is off by up to a fifth at this
    # low drain voltage
    folder = Path(folder)
    cells = folder / "cells"
    netlist.write(sizes, cells)
    deck = benches.write("diode", sizes, folder / "benches" / "diode.sp")
    typical = next(iter(loaded["corners"]))
    result = ngspice.run(deck, ngspice.kit_setup(loaded, cells), [typical], None, jobs, folder / "build",
                         cache_folder=cache)[0]
    current = result.figures["reference_ua"][0] * 1e-6
    vdd = loaded["corners"][typical].vdd
    if current <= 0:
        raise SizingError(f"the reference nfet carries no current at a gate bias of {sizes['bias']['gate_v']:g} V")
    kit = kits.get(sizes["kit"])
    length = kit.load().length((vdd - sizes["bias"]["gate_v"]) / current, sizes["load"]["width_um"])
    return candidate(sizes, {"bias.reference_length_um": length}, loaded)


def write_pareto(front: list[Trial], variables: list[str], path: Path = PARETO_FILE) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# Pareto front of the sizing run's first stage, one feasible point a line.\n")
        handle.write("# Generated by `anaprint size`. Do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(["trial", *variables, "rate_mbps", "cell_ua", "area_um2"])
        for trial in front:
            writer.writerow([trial.number, *(f"{trial.values[name]:.6g}" for name in variables),
                             f"{-trial.objectives[0]:.6g}", f"{trial.objectives[1]:.6g}", f"{trial.objectives[2]:.6g}"])
    return path


def write_sizes(sizes: dict, command: str, path: Path = design.SIZES_FILE) -> Path:
    text = yaml.safe_dump(sizes, sort_keys=False, default_flow_style=False)
    Path(path).write_text(f"# Chosen by `{command}`. Do not edit by hand; run the sizing again.\n" + text)
    return Path(path)


# Report

def plot_front(trials: list[Trial], front: list[Trial], chosen: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=90)
    feasible = [trial for trial in trials if trial.feasible]
    axes.scatter([-trial.objectives[0] for trial in feasible], [trial.objectives[1] for trial in feasible],
                 s=6, c="0.75", label="feasible trials")
    points = axes.scatter([-trial.objectives[0] for trial in front], [trial.objectives[1] for trial in front],
                          s=18, c=[trial.objectives[2] for trial in front], cmap="viridis", label="Pareto front")
    axes.scatter([chosen["bit_rate_mbps"]], [chosen["cell_ua"]], marker="x", s=60, c="red", label="chosen")
    figure.colorbar(points, label="idfront area (um2)")
    axes.set_xlabel("rated bit rate (Mbit/s)")
    axes.set_ylabel("cell current at tt (uA)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return Path(path)
