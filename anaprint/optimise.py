"""Sizing run"""

import copy
import csv
import math
import os
import threading
import time
import warnings
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna
import threadpoolctl
import yaml
from scipy.optimize import minimize
from scipy.stats import qmc

from anaprint import benches, design, equations, idscan, models, netlist, ngspice, vectorised
from anaprint import kit as kits

BUILD = design.ROOT / "build" / "size"
PARETO_FILE = design.ROOT / "designs" / "idtile" / "pareto.csv"

OPTIMISER_KEYS = {"seed", "sample", "batch", "feasibility_starts", "slsqp_iterations", "slsqp_group", "slsqp_margin", "trials",
                  "population", "points", "evaluations", "settle_samples", "storage_samples", "threshold_samples",
                  "headroom_samples", "variables", "margins", "signal_mv", "bench_margin", "starts"}
COUNT_LIMITS = {"sample": (1, 1000000), "batch": (1, 10000), "feasibility_starts": (0, 10000),
                "slsqp_iterations": (1, 10000), "slsqp_group": (1, 1000), "trials": (0, 1000000), "population": (4, 10000), "points": (1, 100),
                "evaluations": (0, 1000), "settle_samples": (1, 100), "storage_samples": (1, 100),
                "threshold_samples": (1, 100), "headroom_samples": (1, 100)}
MARGINS = ("settling", "settle_model", "reference_error", "threshold", "supply_current", "tile_area", "headroom",
           "floor", "output_storage")
CONSTRAINTS = ("settling", "latch", "settle_model_low", "settle_model_high", "reference_error", "threshold",
               "supply_current", "signal", "resolution", "input_range", "residual_offset", "tile_area", "window",
               "floor", "input_storage", "output_storage")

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
    if not design.is_number(settings["slsqp_margin"]) or not 0 <= settings["slsqp_margin"] < 1:
        raise SizingError(f"{where}: slsqp_margin must be a number from 0 to less than 1, got {settings['slsqp_margin']!r}")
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
        if name in loaded["counts"]:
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


def corner_figures(settle_s, fuller_s, full_s, store: dict, signal_v, cell_a, supply_a, coupling, gain,
                   offset: dict, threshold: dict, reference_v, step_v, residue_v, output_s) -> dict:
    """A corner's figures in the units of the rows, or every corner's for candidates in arrays."""
    return {
        "settle_ns": settle_s * 1e9,
        "tau_ratio": fuller_s / full_s,
        "reference_error_mv": store["reference_error_v"] * 1e3,
        "signal_mv": signal_v * 1e3,
        "cell_ua": cell_a * 1e6,
        "supply_ua": supply_a * 1e6,
        "latch_input_mv": coupling * gain * RESOLVED_MV,
        "offset_mv": offset["offset_v"] / coupling * 1e3,
        "threshold_mv": threshold["mean_v"] * 1e3,
        "threshold_sigma_mv": threshold["sigma_v"] * 1e3,
        "input_high_v": reference_v + coupling * step_v,
        "input_low_v": reference_v - coupling * step_v,
        "storage_residue_mv": residue_v * 1e3,
        "output_settling_ns": output_s * 1e9,
    }


def row_checks(values: dict, settings: dict, limits: dict, latch_ns, vdd, closed_ns) -> dict:
    """Each row's limit, tightened by its margin, as a value that must not be positive.

    values holds one corner's figures, or every corner's for candidates in arrays.
    """
    margins = settings["margins"]
    return {
        "settling": values["settle_ns"] * margins["settling"] / limits["settling"]["max"] - 1,
        "latch": values["settle_ns"] * margins["settling"] / latch_ns - 1,
        "settle_model_low": RATIO_RANGE[0] * margins["settle_model"] / values["tau_ratio"] - 1,
        "settle_model_high": values["tau_ratio"] * margins["settle_model"] / RATIO_RANGE[1] - 1,
        "reference_error": values["reference_error_mv"] * margins["reference_error"] / REFERENCE_MV - 1,
        "supply_current": values["supply_ua"] * margins["supply_current"] / limits["supply_current"]["max"] - 1,
        "signal": settings["signal_mv"] / kits.larger(values["signal_mv"], 1e-9) - 1,
        "resolution": LATCH_INPUT_MV / kits.larger(values["latch_input_mv"], 1e-9) - 1,
        "input_range": kits.larger(values["input_high_v"] - (vdd - INPUT_HEADROOM_V),
                                   INPUT_HEADROOM_V - values["input_low_v"]) / vdd,
        "residual_offset": values["offset_mv"] * 2 / RESOLVED_MV - 1,
        "threshold": (abs(values["threshold_mv"]) + THRESHOLD_SIGMAS * values["threshold_sigma_mv"])
                     * margins["threshold"] / THRESHOLD_MV - 1,
        "input_storage": values["storage_residue_mv"] * margins["threshold"] / STORAGE_RESIDUE_MV - 1,
        "output_storage": values["output_settling_ns"] * margins["output_storage"] / closed_ns - 1,
    }


def window_checks(window: dict, margins: dict) -> dict:
    # The preamplifier's input window and the storage switches' floor, as values that must not be positive
    return {
        "window": (equations.HEADROOM_V * margins["headroom"] - window["least_v"]) / equations.HEADROOM_V,
        "floor": (equations.FLOOR_OVERDRIVE_V * margins["floor"] - window["overdrive_v"]) / equations.FLOOR_OVERDRIVE_V,
    }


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
        output = equations.output_settling(equations.preamplifier_signal(fit, corner, sizes),
                                           equations.loop_capacitance(kit, sizes, process), coupling, step, vdd,
                                           STORAGE_RESIDUE_MV * 1e-3)
        supply = equations.core_supply_current(fit, corner, sizes, point["current_a"])
        values = corner_figures(settle, fuller, full, store, signal, point["current_a"], supply, coupling,
                                equations.preamplifier_gain(fit, corner, sizes), offset, threshold, reference_v, step,
                                residue, output)
        for name, value in values.items():
            key = f"{name}_{corner}"
            figures[key] = value

        checks = row_checks(values, settings, limits, LATCH_CYCLE * bit / sizes["cycles_per_bit"] * 1e9, vdd,
                            closed * 1e9)
        for name, value in checks.items():
            worst[name] = max(worst.get(name, -math.inf), value)

    # Preamplifier's input window and the storage switches' floor, at the corners and the crossings
    for corner in design.all_corners(loaded):
        window = equations.window(fit, corner, sizes)
        figures[f"window_mv_{corner}"] = window["least_v"] * 1e3
        figures[f"overdrive_v_{corner}"] = window["overdrive_v"]
        for name, value in window_checks(window, margins).items():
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


def candidates(base: dict, values: dict, loaded: dict, rounded: bool = True) -> dict:
    """Sizes of many candidates as arrays, each rounded as candidate() rounds one.

    Without rounding the candidates are only held to their bounds, which gives SLSQP smooth models.
    """
    count = len(next(iter(values.values())))
    sizes = {"kit": base["kit"]}
    for name, value in design.flatten({key: value for key, value in base.items() if key != "kit"}).items():
        column = np.full(count, float(value))
        if name in values:
            low, high = loaded["bounds"][name]
            column = np.asarray(values[name], dtype=float)
            if rounded and name in loaded["counts"]:
                column = np.rint(column)
            elif rounded:
                step = STEP.get(name, SIZE_STEP)
                column = np.round(np.round(column / step) * step, 6)
            column = np.clip(column, low, high)
        *groups, key = name.split(".")
        target = sizes
        for group in groups:
            target = target.setdefault(group, {})
        target[key] = column
    return sizes


def stage_one_arrays(fit: equations.Fit, loaded: dict, settings: dict, sizes: dict, rounded: bool = True) -> dict:
    """stage_one for candidates in arrays, every corner and crossing in one call."""
    margins = settings["margins"]
    limits = {row["name"]: row for row in loaded["specification"]}
    kit = kits.get(sizes["kit"])
    corners = list(loaded["corners"])
    batch = vectorised.batch(fit, corners, sizes)
    bit = 1e-6 / sizes["bit_rate_mbps"]
    sigma = equations.sigma_vth(sizes)
    sampling = equations.sampling_capacitance(kit, sizes)
    coupling = equations.coupling(kit, sizes)
    standin = benches.SAMPLING_CAPACITOR_FF * 1e-15
    vdd = np.array([[loaded["corners"][corner].vdd] for corner in corners])
    figures = {"rate_mbps": sizes["bit_rate_mbps"]}

    # Size the bias generator's reference resistor for the gate bias, as the sizing run does at its end
    length = vectorised.reference_length(batch)
    if rounded:
        length = np.round(np.round(length / SIZE_STEP) * SIZE_STEP, 6)
    sizes["bias"]["reference_length_um"] = np.clip(length, *loaded["bounds"]["bias.reference_length_um"])

    # Operating point, its ends at 3 sigma and the quadrature of the LD level's spread, in one solve
    nodes, weights = np.polynomial.hermite_e.hermegauss(equations.QUADRATURE_POINTS)
    shifts = np.concatenate([[0.0, 3.0, -3.0], nodes])[:, None, None] * sigma
    solved = vectorised.operating_point(batch, shifts)
    point = {name: value[0] if np.ndim(value) == 3 else value for name, value in solved.items()}
    step = np.maximum(np.abs(solved["ld_v"][1] - solved["ld_v"][2]), 2 * equations.BAND_V)
    levels = solved["ld_v"][3:]
    weights = weights / weights.sum()
    signal = np.sqrt(2) * vectorised.spread(levels, weights)
    ro = vectorised.cell_ro(batch, point["drain_v"])
    reference_v = equations.reference_level(sizes, vdd)

    # Settle with the settle bench's stand-in, and store with the comparator's own capacitors
    node = vectorised.node_capacitance(batch, point["ld_v"], standin)
    full = equations.tau_specification(point["mux_ohm"], point["load_ohm"], node)
    fuller = equations.tau_fuller(point["mux_ohm"], point["load_ohm"], ro, node)
    settle = fuller * np.log(step / equations.BAND_V)
    stored = vectorised.node_capacitance(batch, point["ld_v"], sampling)

    # Recover through the load in parallel with the cell's path, as the fuller form does
    path = point["mux_ohm"] + ro
    window_s = STORAGE_CYCLES * bit / sizes["cycles_per_bit"]
    store = equations.storage(point["load_ohm"] * path / (point["load_ohm"] + path), sampling, stored - sampling,
                              step, window_s, coupling)
    offset = vectorised.residual_offset(batch, reference_v, vdd)

    # Solve the preamplifier at the corners and the crossings at once, whose first rows are the corners
    every = list(design.all_corners(loaded))
    wide = vectorised.batch(fit, every, sizes)
    window = vectorised.window(wide)
    preamplifier = {name: value[:len(corners)] for name, value in vectorised.preamplifier_signal(wide).items()}
    threshold = vectorised.threshold(batch, reference_v, vdd, preamplifier["gain"])
    batch.flag(wide.errors)
    closed = window_s - benches.PHASE_GAP_NS * 1e-9
    residue = vectorised.storage_residue(batch, step, closed)
    output = equations.output_settling(preamplifier, equations.loop_capacitance(kit, sizes, batch.processes), coupling,
                                       step, vdd, STORAGE_RESIDUE_MV * 1e-3)
    supply = vectorised.core_supply_current(batch, point["current_a"])
    values = corner_figures(settle, fuller, full, store, signal, point["current_a"], supply, coupling, threshold["gain"],
                            offset, threshold, reference_v, step, residue, output)
    for name, value in values.items():
        for index, corner in enumerate(corners):
            figures[f"{name}_{corner}"] = value[index]

    checks = row_checks(values, settings, limits, LATCH_CYCLE * bit / sizes["cycles_per_bit"] * 1e9, vdd, closed * 1e9)
    worst = {name: value.max(axis=0) for name, value in checks.items()}
    rows = list(checks.values())

    # Preamplifier's input window and the storage switches' floor, at the corners and the crossings
    for index, corner in enumerate(every):
        figures[f"window_mv_{corner}"] = window["least_v"][index] * 1e3
        figures[f"overdrive_v_{corner}"] = window["overdrive_v"][index]
    checks = window_checks(window, margins)
    worst.update({name: value.max(axis=0) for name, value in checks.items()})
    rows += list(checks.values())

    front = vectorised.area(sizes)
    comparator = equations.comparator_area(sizes)
    figures.update(front_area_um2=front, comparator_area_um2=comparator, area_um2=front + comparator)
    worst["tile_area"] = figures["area_um2"] * margins["tile_area"] / limits["tile_area"]["max"] - 1
    rows.append(worst["tile_area"][None])
    objectives = np.stack([-sizes["bit_rate_mbps"], figures[f"supply_ua_{corners[0]}"], figures["area_um2"]], axis=1)

    # Keep each corner's constraint apart as well, which gives SLSQP smooth functions in place of their worst
    return {"objectives": objectives, "constraints": worst, "figures": figures, "errors": batch.errors,
            "each_corner": np.concatenate(rows), "sizes": design.flatten({key: value for key, value in sizes.items()
                                                                          if key != "kit"})}


@dataclass
class Trial:
    number: int
    values: dict
    objectives: tuple
    constraints: dict
    figures: dict
    origin: str = "search"

    @property
    def feasible(self) -> bool:
        return all(value <= 0 for value in self.constraints.values())


# Workers of the first stage, each with the design, the base sizes and the device fit

WORKER = {}


def start_worker(loaded: dict, settings: dict, base: dict, fit_path: str) -> None:
    # Hold NumPy's and SciPy's BLAS to one thread in each worker. The pool already has a worker
    # a core, and SLSQP's small solves ran three times slower with every worker's BLAS threads
    # on all cores, and their last digits followed the count of cores.
    threadpoolctl.threadpool_limits(limits=1)
    WORKER.update(loaded=loaded, settings=settings, base=base, fit=equations.load_fit(loaded["kit"], fit_path))


def evaluate_arrays(values: dict, rounded: bool = True) -> dict:
    sizes = candidates(WORKER["base"], values, WORKER["loaded"], rounded)
    return stage_one_arrays(WORKER["fit"], WORKER["loaded"], WORKER["settings"], sizes, rounded)


# Points of the first stage

@dataclass
class Points:
    """Every point that a first stage evaluated, in the order of evaluation, with where it came from."""

    variables: list
    values: list = field(default_factory=list)
    objectives: list = field(default_factory=list)
    violations: list = field(default_factory=list)
    origins: list = field(default_factory=list)
    constraints: list = field(default_factory=list)

    def add(self, result: dict, origin: str) -> None:
        # Keep the values that the models took, rounded to the sizes' grid
        values = np.stack([result["sizes"][name] for name in self.variables], axis=1)
        names = list(CONSTRAINTS)
        table = np.stack([result["constraints"][name] for name in names], axis=1)
        table[result["errors"]] = 1.0
        objectives = np.where(result["errors"][:, None], [0.0, 1e9, 1e9], result["objectives"])
        self.values += list(values)
        self.objectives += [tuple(float(value) for value in row) for row in objectives]
        self.violations += list(np.maximum(table, 0.0).sum(axis=1))
        self.constraints += [dict(zip(names, map(float, row))) for row in table]
        self.origins += [origin] * len(values)

    def trial(self, number: int) -> "Trial":
        return Trial(number, dict(zip(self.variables, map(float, self.values[number]))), self.objectives[number],
                     self.constraints[number], {}, self.origins[number])

    def trials(self) -> list:
        return [self.trial(number) for number in range(len(self.values))]

    def feasible(self) -> list:
        return [number for number, violation in enumerate(self.violations) if violation == 0]


@dataclass
class Stage:
    """What one first stage found: its points, its front and its count of model evaluations."""

    sampler: str
    cold: bool
    points: Points
    front: list
    evaluations: int

    @property
    def trials(self) -> list:
        return self.points.trials()

    @property
    def hypervolume(self) -> float:
        return hypervolume([trial.objectives for trial in self.front])

    def count(self, origin: str, feasible: bool = False) -> int:
        return sum(1 for number, where in enumerate(self.points.origins)
                   if where == origin and (not feasible or self.points.violations[number] == 0))


def evaluate_points(pool, values: np.ndarray, variables: list, settings: dict) -> dict:
    # Take equal chunks in submission order, so that the same seed gives the same figures on any count of workers
    chunks = [values[start:start + settings["batch"]] for start in range(0, len(values), settings["batch"])]
    results = list(pool.map(evaluate_arrays, [{name: chunk[:, index] for index, name in enumerate(variables)}
                                              for chunk in chunks]))
    return {
        "objectives": np.concatenate([result["objectives"] for result in results]),
        "constraints": {name: np.concatenate([result["constraints"][name] for result in results])
                        for name in CONSTRAINTS},
        "errors": np.concatenate([result["errors"] for result in results]),
        "sizes": {name: np.concatenate([result["sizes"][name] for result in results]) for name in variables},
    }


def quasi_random(loaded: dict, settings: dict) -> np.ndarray:
    variables = settings["variables"]
    low = np.array([loaded["bounds"][name][0] for name in variables], dtype=float)
    high = np.array([loaded["bounds"][name][1] for name in variables], dtype=float)

    # Give each whole number of a count an equal share of the sample
    counts = np.array([name in loaded["counts"] for name in variables])
    low, high = np.where(counts, low - 0.5, low), np.where(counts, high + 0.5, high)
    # Draw a power of 2 of Sobol points, whose balance holds, and take the first of them
    whole = 2 ** math.ceil(math.log2(max(settings["sample"], 1)))
    unit = qmc.Sobol(len(variables), scramble=True, seed=settings["seed"]).random(whole)[:settings["sample"]]
    return np.clip(low + unit * (high - low), [loaded["bounds"][name][0] for name in variables],
                   [loaded["bounds"][name][1] for name in variables])


# SLSQP on the unrounded array models

class Gathering:
    """Evaluates the rows that several SLSQP runs ask for at once, in one call of the array models.

    Each run waits until every run still going has asked, so that a call takes many rows and the
    array models' cost per row stays low. The figures of a row do not depend on the rows beside it.
    """

    def __init__(self, runs: int):
        self.condition = threading.Condition()
        self.running = runs
        self.asked: dict[int, np.ndarray] = {}
        self.answers: dict[int, dict] = {}

    def evaluate(self, run: int, rows: np.ndarray) -> dict:
        with self.condition:
            self.asked[run] = rows
            self.answer_if_all_asked()
            while run not in self.answers:
                self.condition.wait()
            return self.answers.pop(run)

    def leave(self) -> None:
        with self.condition:
            self.running -= 1
            self.answer_if_all_asked()

    def answer_if_all_asked(self) -> None:
        if not self.asked or len(self.asked) < self.running:
            return
        runs = sorted(self.asked)
        rows = np.vstack([self.asked[run] for run in runs])
        variables = WORKER["settings"]["variables"]
        result = evaluate_arrays({name: rows[:, index] for index, name in enumerate(variables)}, rounded=False)
        first = 0
        for run in runs:
            last = first + len(self.asked[run])
            self.answers[run] = {"objectives": result["objectives"][first:last], "errors": result["errors"][first:last],
                                 "each_corner": result["each_corner"][:, first:last]}
            first = last
        self.asked.clear()
        self.condition.notify_all()


def slsqp_runs(starts: list, goals: list) -> list:
    """Run SLSQP from each start towards its goal, side by side in threads of one worker."""
    gathering = Gathering(len(starts))
    found = [None] * len(starts)

    def run(number: int) -> None:
        try:
            found[number] = slsqp(starts[number], goals[number], lambda rows: gathering.evaluate(number, rows))
        finally:
            gathering.leave()

    threads = [threading.Thread(target=run, args=(number,)) for number in range(len(starts))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if any(item is None for item in found):
        raise SizingError("an SLSQP run of the first stage stopped without a result")
    return found


def slsqp(start: np.ndarray, goal: dict, evaluate_rows) -> tuple[np.ndarray, int]:
    """Take one point to feasibility or polish it, and count the model evaluations.

    The counts stay at the start's values, rounded. goal holds the weights of the objectives, each
    over its reference value, and for a polish the current and area that the point may not exceed.
    """
    loaded, settings = WORKER["loaded"], WORKER["settings"]
    variables = settings["variables"]
    free = [index for index, name in enumerate(variables) if name not in loaded["counts"]]
    start = np.array([min(max(round(value), loaded["bounds"][name][0]), loaded["bounds"][name][1])
                      if name in loaded["counts"] else value for name, value in zip(variables, start)], dtype=float)
    low = np.array([loaded["bounds"][variables[index]][0] for index in free], dtype=float)
    span = np.array([loaded["bounds"][variables[index]][1] for index in free], dtype=float) - low
    weights = np.asarray(goal["weights"], dtype=float)
    step = 1e-6
    known = {}
    used = [0]

    def point(scaled: np.ndarray) -> np.ndarray:
        full = np.array(start, dtype=float)
        full[free] = low + np.clip(scaled, 0.0, 1.0) * span
        return full

    # Evaluate a point alone, or with its forward steps where SLSQP asks for a gradient
    def solve(scaled: np.ndarray, gradient: bool) -> dict:
        key = scaled.tobytes()
        if key not in known or (gradient and "gradient" not in known[key]):
            steps = np.eye(len(free)) if gradient else np.zeros((0, len(free)))
            result = evaluate_rows(np.array([point(scaled)] + [point(scaled + step * unit) for unit in steps]))
            used[0] += 1 + len(steps)
            objective = np.where(result["errors"], 1e3, (result["objectives"] / np.abs(REFERENCE) * weights).sum(axis=1))
            limits = -result["each_corner"] - settings["slsqp_margin"]
            limits[:, result["errors"]] = -1.0
            if "current_ua" in goal:
                limits = np.vstack([limits, goal["current_ua"] - result["objectives"][:, 1],
                                    goal["area_um2"] - result["objectives"][:, 2]])
            found = {"value": objective[0], "limits": limits[:, 0]}
            if gradient:
                found.update(gradient=(objective[1:] - objective[0]) / step,
                             jacobian=(limits[:, 1:] - limits[:, :1]) / step)
            known.clear()
            known[key] = found
        return known[key]

    first = (start[free] - low) / span
    found = minimize(lambda scaled: solve(scaled, False)["value"], first,
                     jac=lambda scaled: solve(scaled, True)["gradient"], method="SLSQP",
                     bounds=[(0.0, 1.0)] * len(free),
                     constraints=[{"type": "ineq", "fun": lambda scaled: solve(scaled, False)["limits"],
                                   "jac": lambda scaled: solve(scaled, True)["jacobian"]}],
                     options={"maxiter": settings["slsqp_iterations"]})
    return point(found.x), used[0]


def slsqp_everywhere(pool, starts: list, goals: list, settings: dict) -> list:
    # Group the runs by the design file's count, not by the workers, since an array call's last
    # digits depend on the rows beside each row, and SLSQP's steps follow them
    size = settings["slsqp_group"]
    shares = [(starts[first:first + size], goals[first:first + size]) for first in range(0, len(starts), size)]
    return [item for share in pool.map(slsqp_runs, *zip(*shares)) for item in share] if starts else []


def weights_of(count: int, seed: int) -> np.ndarray:
    # Spread the objective's weights over the simplex, the same ones for the same seed
    unit = qmc.Sobol(2, scramble=True, seed=seed).random(2 ** math.ceil(math.log2(max(count, 1))))
    corner = np.sqrt(unit[:, :1])
    return np.hstack([1 - corner, corner * (1 - unit[:, 1:]), corner * unit[:, 1:]])[:count]


# First stage

def first_stage(loaded: dict, settings: dict, base: dict, sampler: str, jobs: int, fit_path: Path,
                cold: bool = False, progress=None) -> Stage:
    """Quasi-random sample, SLSQP to feasibility, a sampler's search and SLSQP's polish of the front.

    A cold stage takes from base only the entries that are no variables of the search, and puts
    neither the base sizes nor the design file's start points among its points.
    """
    variables = settings["variables"]
    if sampler == "nsga2":
        # Cross by BLX-alpha, whose children stay near their parents' box. With Optuna's uniform
        # crossover the cold run of seed 7 found no feasible point in 3136 trials of NSGA-II beyond
        # those that SLSQP had found, and with BLX-alpha 390.
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            crossover = optuna.samplers.nsgaii.BLXAlphaCrossover()
        chosen = optuna.samplers.NSGAIISampler(seed=settings["seed"], population_size=settings["population"],
                                               crossover=crossover)
    elif sampler == "random":
        chosen = optuna.samplers.RandomSampler(seed=settings["seed"])
    else:
        raise SizingError(f"unknown sampler {sampler!r}")
    points = Points(variables)
    evaluations = 0
    total = (settings["sample"] + settings["feasibility_starts"] + settings["trials"]) or 1
    report = (lambda done: progress(min(done, total), total)) if progress else (lambda done: None)

    with ProcessPoolExecutor(max_workers=jobs, initializer=start_worker,
                             initargs=(loaded, settings, base, str(fit_path))) as pool:

        def add(values: np.ndarray, origin: str) -> None:
            nonlocal evaluations
            if len(values):
                points.add(evaluate_points(pool, np.asarray(values, dtype=float), variables, settings), origin)
                evaluations += len(values)

        # Base sizes and start points
        if not cold:
            starts = [base] + start_points(loaded, settings)
            add(np.array([[sizes_value(sizes, name) for name in variables] for sizes in starts]), "start")

        # Quasi-random sample of the bounds
        add(quasi_random(loaded, settings), "sample")
        report(len(points.values))

        # SLSQP from the least-violating points so far
        order = sorted(range(len(points.values)), key=lambda number: (points.violations[number], number))
        picked = order[:settings["feasibility_starts"]]
        goals = [{"weights": weights} for weights in weights_of(len(picked), settings["seed"])]
        found = slsqp_everywhere(pool, [points.values[number] for number in picked], goals, settings)
        evaluations += sum(used for _, used in found)
        add(np.array([point for point, _ in found]), "slsqp")
        report(len(points.values))

        # Sampler's search from the feasible points, then the least-violating ones
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        study = optuna.create_study(directions=["minimize"] * 3, sampler=chosen)
        distributions = {name: (optuna.distributions.IntDistribution(*loaded["bounds"][name])
                                if name in loaded["counts"] else
                                optuna.distributions.FloatDistribution(*loaded["bounds"][name]))
                         for name in variables}
        order = sorted(range(len(points.values)), key=lambda number: (points.violations[number], number))
        queued = order[:settings["population"]] if sampler == "nsga2" else []
        for number in queued:
            study.enqueue_trial({name: (int(round(value)) if name in loaded["counts"] else float(value))
                                 for name, value in zip(variables, points.values[number])})
        done = 0
        while done < settings["trials"]:
            asked = [study.ask(distributions) for _ in range(min(settings["population"], settings["trials"] - done))]

            # Tell the sampler what the queued points gave already, and evaluate its own
            known = queued[done:done + len(asked)]
            fresh = asked[len(known):]
            first = len(points.values)
            add(np.array([[trial.params[name] for name in variables] for trial in fresh], dtype=float), sampler)
            for trial, number in zip(asked, known + list(range(first, first + len(fresh)))):
                for name, value in points.constraints[number].items():
                    trial.set_constraint(name, value)
                study.tell(trial, list(points.objectives[number]))
            done += len(asked)
            report(settings["sample"] + settings["feasibility_starts"] + done)

        # SLSQP's polish of every front point: the highest rate at no more current and area
        front = pareto_front(points.trials())
        goals = [{"weights": [1.0, 0.0, 0.0], "current_ua": trial.objectives[1], "area_um2": trial.objectives[2]}
                 for trial in front]
        polished = slsqp_everywhere(pool, [points.values[trial.number] for trial in front], goals, settings)
        evaluations += sum(used for _, used in polished)
        add(np.array([point for point, _ in polished]), "polish")

    return Stage(sampler, cold, points, pareto_front(points.trials()), evaluations)


def sizes_value(sizes: dict, name: str) -> float:
    return float(design.flatten({key: value for key, value in sizes.items() if key != "kit"})[name])


def dominates(first: tuple, second: tuple) -> bool:
    return all(a <= b for a, b in zip(first, second)) and any(a < b for a, b in zip(first, second))


def pareto_front(trials: list[Trial]) -> list[Trial]:
    """The feasible trials that no other dominates, one for each set of objectives, the earliest."""
    feasible = [trial for trial in trials if trial.feasible]
    if not feasible:
        return []
    objectives = np.array([trial.objectives for trial in feasible], dtype=float)
    kept = []
    for index, trial in enumerate(feasible):
        others = objectives
        beaten = np.any(np.all(others <= objectives[index], axis=1) & np.any(others < objectives[index], axis=1))
        if not beaten:
            kept.append(trial)
    unique = {}
    for trial in sorted(kept, key=lambda trial: trial.number):
        unique.setdefault(tuple(trial.objectives), trial)
    return sorted(unique.values(), key=lambda trial: (trial.objectives, trial.number))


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


def benchmark(loaded: dict, settings: dict, base: dict, fit: equations.Fit, scalar_points: int,
              array_points: int) -> dict:
    """Points a second on one core through the scalar models and through the array models.

    Both take the first points of the same quasi-random draw of the bounds, and the array path
    takes them in chunks of the design file's batch. The time is the process's CPU time.
    """
    variables = settings["variables"]
    draw = quasi_random(loaded, dict(settings, sample=max(scalar_points, array_points)))

    # Scalar path, one point a call
    start = time.process_time()
    for row in draw[:scalar_points]:
        try:
            stage_one(fit, loaded, settings, candidate(base, dict(zip(variables, map(float, row))), loaded))
        except equations.FitError:
            pass
    scalar = scalar_points / (time.process_time() - start)

    # Array path, a chunk a call
    start = time.process_time()
    for first in range(0, array_points, settings["batch"]):
        chunk = draw[first:min(first + settings["batch"], array_points)]
        stage_one_arrays(fit, loaded, settings, candidates(base, {name: chunk[:, index] for index, name in
                                                                enumerate(variables)}, loaded))
    arrays = array_points / (time.process_time() - start)
    return {"scalar_points": scalar_points, "array_points": array_points, "scalar_per_s": scalar,
            "array_per_s": arrays, "ratio": arrays / scalar}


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
    run = lambda name, chosen, where=corners: ngspice.run(decks[name], setup, where, chosen, jobs, folder / "build",
                                                         cache_folder=cache)

    levels = run("levels", seeds)
    settle = run("settle", seeds[:settings["settle_samples"]])
    nominal = run("settle", None)
    reference = run("reference", seeds[:settings["storage_samples"]])
    threshold = threshold_run(run, seeds[:settings["threshold_samples"]])

    # Hold the preamplifier's headroom at the crossings too, where its window is narrowest. The
    # study of 200 samples found 68 under the row's 50 mV at ff, 125 C and 1.62 V on the first
    # sizes of the vectorised search, which met the row at the three corners.
    crossings = corners + list(loaded["crossings"])
    saturation = run("vdsat", None, crossings)
    headroom = run("headroom", seeds[:settings["headroom_samples"]], crossings)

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

    # Time constant against the specification's form of the equation models on the schematic's node.
    # The models' wiring term comes from an extraction and the schematic has no wires. The sizes of
    # the headroom repair read 0.64 here with it and 0.72 without, and 0.755 in the sign-off of
    # their extracted idfront.
    ratios = []
    for result in nominal:
        point = equations.operating_point(fit, result.corner, sizes)
        node = equations.node_capacitance(fit, result.corner, sizes, point["ld_v"],
                                          benches.SAMPLING_CAPACITOR_FF * 1e-15, wiring=False)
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
    stage: Stage
    evaluations: list
    chosen: Evaluation
    beside: dict = field(default_factory=dict)

    @property
    def trials(self) -> list:
        return self.stage.trials

    @property
    def front(self) -> list:
        return self.stage.front

    @property
    def hypervolume(self) -> float:
        return self.stage.hypervolume


def size(loaded: dict, base: dict, jobs: int | None = None, build: Path = BUILD,
         fit_path: Path = equations.FIT_FILE, progress=None, stage: Stage | None = None,
         beside: dict | None = None) -> SizingResult:
    """Both stages on base, or the second stage alone on the front of a first stage run before.

    The sizes in beside, by name, run the second stage's benches beside the front's points, for the report.
    """
    settings = read_optimiser(loaded)
    jobs = jobs or ngspice.default_jobs()
    fit = equations.load_fit(loaded["kit"], fit_path)
    build = Path(build)
    cache = build / "cache"

    def bar(stage: str):
        return (lambda done, total: progress(stage, done, total)) if progress else None

    if stage is None:
        stage = first_stage(loaded, settings, base, "nsga2", jobs, fit_path, progress=bar("warm first stage"))
    if not stage.front:
        raise SizingError("no point of the first stage meets every constraint")

    # Short benches on points spread along the front, side by side, then the simplex from the best of them
    runs = [(candidate(base, trial.values, loaded), build / f"point_{index}")
            for index, trial in enumerate(spread_points(stage.front, settings["points"]), 1)]
    beside = beside or {}
    runs += [(sizes, build / name) for name, sizes in beside.items()]
    share = max(1, jobs // len(runs))
    with ThreadPoolExecutor(max_workers=len(runs)) as threads:
        done = list(threads.map(lambda run: stage_two(loaded, settings, run[0], run[1], share, cache, fit), runs))
    if progress:
        progress("second stage points", len(runs), len(runs))
    evaluations = done[:len(runs) - len(beside)]
    benched = dict(zip(beside, done[len(evaluations):]))
    best = min(evaluations, key=lambda evaluation: (not evaluation.feasible, evaluation.score))
    evaluations += refine(loaded, settings, best, build, jobs, cache, fit, progress=bar("second stage evaluations"))
    chosen = min(evaluations, key=lambda evaluation: (not evaluation.feasible, evaluation.score))
    return SizingResult(stage, evaluations, chosen, benched)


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
        handle.write("# Pareto front of the sizing run's warm first stage, one feasible point a line, with the step\n")
        handle.write("# that found it. Generated by `anaprint size`. Do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(["point", "origin", *variables, "rate_mbps", "supply_ua", "area_um2"])
        for trial in front:
            writer.writerow([trial.number, trial.origin, *(f"{trial.values[name]:.6g}" for name in variables),
                             f"{-trial.objectives[0]:.6g}", f"{trial.objectives[1]:.6g}", f"{trial.objectives[2]:.6g}"])
    return path


def read_pareto(path: Path, variables: list[str]) -> list[dict]:
    """The points of a Pareto front file, each with its values and its objectives."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.reader(lines))
    header = ["point", "origin", *variables, "rate_mbps", "supply_ua", "area_um2"]
    if not rows or rows[0] != header:
        raise SizingError(f"{path}: the header does not name the design file's variables")
    points = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise SizingError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            numbers = [float(value) for value in row[2:]]
        except ValueError:
            raise SizingError(f"{path}: line {number} holds a field that is not a number") from None
        points.append({"point": row[0], "origin": row[1], "values": dict(zip(variables, numbers)),
                       "objectives": (-numbers[-3], numbers[-2], numbers[-1])})
    if not points:
        raise SizingError(f"{path}: no point")
    return points


def write_sizes(sizes: dict, command: str, path: Path = design.SIZES_FILE) -> Path:
    text = yaml.safe_dump(sizes, sort_keys=False, default_flow_style=False)
    Path(path).write_text(f"# Chosen by `{command}`. Do not edit by hand; run the sizing again.\n" + text)
    return Path(path)


# Report

def plot_front(warm: Stage, cold: Stage, chosen: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=90)
    feasible = [warm.points.objectives[number] for number in warm.points.feasible()]
    axes.scatter([-item[0] for item in feasible], [item[1] for item in feasible], s=6, c="0.75",
                 label="feasible points, warm")
    points = axes.scatter([-trial.objectives[0] for trial in warm.front], [trial.objectives[1] for trial in warm.front],
                          s=18, c=[trial.objectives[2] for trial in warm.front], cmap="viridis",
                          label="Pareto front, warm")
    axes.scatter([-trial.objectives[0] for trial in cold.front], [trial.objectives[1] for trial in cold.front],
                 s=24, facecolors="none", edgecolors="black", linewidths=0.6, label="Pareto front, cold")
    axes.scatter([chosen["bit_rate_mbps"]], [chosen["supply_ua"]], marker="x", s=60, c="red", label="chosen")
    figure.colorbar(points, label="idcore area (um2)")
    axes.set_xlabel("rated bit rate (Mbit/s)")
    axes.set_ylabel("idcore supply current at tt (uA)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return Path(path)
