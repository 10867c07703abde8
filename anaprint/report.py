"""Run reports"""

import csv
import math
from pathlib import Path

from anaprint.design import ROOT

REPORT_CSV = ROOT / "build" / "report.csv"


def columns(results) -> list[str]:
    names: list[str] = []
    for result in results:
        for name, values in result.figures.items():
            wanted = [name] if len(values) == 1 else [f"{name}[{index}]" for index in range(1, len(values) + 1)]
            names += [column for column in wanted if column not in names]
    return names


def seed_text(seed: int | None) -> str:
    return "nominal" if seed is None else str(seed)


def write_csv(results, path: Path = REPORT_CSV) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = columns(results)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "seed", *names])
        for result in results:
            row = {}
            for name, values in result.figures.items():
                if len(values) == 1:
                    row[name] = values[0]
                else:
                    row.update({f"{name}[{index}]": value for index, value in enumerate(values, 1)})
            writer.writerow([result.bench, result.corner, seed_text(result.seed),
                             *(f"{row[name]:.10g}" if name in row else "" for name in names)])
    return path


def summary(results) -> list[str]:
    ranges: dict[tuple[str, str], list] = {}
    for result in results:
        for name, values in result.figures.items():
            entry = ranges.setdefault((result.corner, name), [set(), min(values), max(values)])
            entry[0].add(result.seed)
            entry[1] = min(entry[1], *values)
            entry[2] = max(entry[2], *values)
    width = max([len(name) for _, name in ranges] + [6])
    lines = [f"{'corner':<8} {'figure':<{width}} {'samples':>7} {'least':>12} {'greatest':>12}"]
    for (corner, name), (seeds, least, greatest) in ranges.items():
        lines.append(f"{corner:<8} {name:<{width}} {len(seeds):>7} {least:>12.6g} {greatest:>12.6g}")
    return lines


REPORT_MD = ROOT / "doc" / "report.md"

LIMITS = [
    ("rate_mbps", "rated bit rate", "Mbit/s", "at least 2"),
    ("t_settle_ns", "settling, worst over the samples", "ns", "at most 200"),
    ("tau_ratio_least", "tau_ratio, least", "", "at least 0.5"),
    ("tau_ratio_greatest", "tau_ratio, greatest", "", "at most 2"),
    ("reference_error_mv", "reference error, worst", "mV", "at most 1"),
    ("kickback_mv", "kickback into LD in the latch cycle, worst, a stretch row", "mV", "at most 1"),
    ("threshold_mv", "decision threshold at LD, worse edge, worst sample", "mV", "between -5 and 5"),
    ("memory_mv", "band between the thresholds after a rise and after a fall, widest (mV)", "", "no limit"),
    ("headroom_mv", "least margin of VDS over VDSAT in the preamplifier in storage, worst sample", "mV", "at least 50"),
    ("wrong_bits", "latched bits that differ from the sign of a settled step over 10 mV", "", "none"),
    ("flips_pct", "bit flips against tt, worst seed", "%", "at most 8"),
    ("hd_bits", "least pairwise Hamming distance", "bits", "at least 16"),
    ("idd_ua", "supply current of idcore at the rated timing, mean over the samples, worst corner", "uA",
     "tile at most 150"),
    ("area_um2", "idcore area, equation model with the comparator's estimate", "um2", "tile at most 20000"),
]


# Share by which the cold run's point may exceed the start point's current and area
TARGET_SHARE = 0.1


def number(value: float) -> str:
    return "not found" if math.isnan(value) else f"{value:.4g}"


def fastest_within(front: list, start: tuple, share: float):
    """The fastest front point at the start's rate or above, with current and area at most share above the start's."""
    within = [trial for trial in front if trial.objectives[0] <= start[0] + 1e-9
              and trial.objectives[1] <= start[1] * (1 + share) and trial.objectives[2] <= start[2] * (1 + share)]
    return min(within, key=lambda trial: (trial.objectives, trial.number)) if within else None


def objectives_text(objectives: tuple) -> str:
    return f"{-objectives[0]:g} Mbit/s, {objectives[1]:.3g} uA and {objectives[2]:,.0f} um2"


def stage_row(label: str, stage) -> str:
    found = {origin: stage.count(origin, feasible=True) for origin in ("start", "sample", "slsqp", stage.sampler,
                                                                       "polish")}
    fastest = min(stage.front, key=lambda trial: (trial.objectives, trial.number)).objectives if stage.front else None
    return (f"| {label} | {len(stage.points.values)} | {stage.evaluations} | "
            + " | ".join(str(found[origin]) for origin in found)
            + f" | {len(stage.front)} | {stage.hypervolume:.4g} | "
            + (objectives_text(fastest) if fastest else "none") + " |")


def markdown(command: str, settings: dict, result, stages: dict, hand, models: dict, variables: list[str],
             hand_values: dict, chosen_values: dict, start: dict, speed: dict, run: dict) -> str:
    warm, cold, random = stages["warm first stage"], stages["cold first stage"], stages["cold random search"]
    ratio = cold.hypervolume / random.hypervolume if random.hypervolume > 0 else math.inf
    front_found = sum(trial.origin != "start" for trial in result.front)
    target = TARGET_SHARE
    reached = fastest_within(cold.front, start["objectives"], target)
    lines = [
        "# Sizing report of the ID core",
        "",
        f"Generated by `{command}` from designs/idtile/idtile.yaml. Do not edit; run the sizing again.",
        "",
        "## The search",
        "",
        "The first stage runs on the equation models, which take the candidates as arrays and evaluate every corner "
        f"and crossing in one call of up to {settings['batch']} candidates. Each run evaluates a quasi-random Sobol "
        f"sample of {settings['sample']} points of the bounds (seed {settings['seed']}), takes the "
        f"{settings['feasibility_starts']} least-violating points to feasibility with SciPy's SLSQP on the unrounded "
        f"models (at most {settings['slsqp_iterations']} iterations, every constraint {settings['slsqp_margin']:g} "
        f"inside its limit), runs {settings['trials']} trials of a sampler from the {settings['population']} "
        "least-violating points so far, and has SLSQP polish every point of the front to the highest rate at no more "
        "current and area. The warm run has the hand sizes and "
        + (", ".join(settings["starts"]) if settings["starts"] else "no start point")
        + " among its points. The cold runs have neither and take from the hand sizes only the entries that are no "
        "variables of the search. The random search is the cold run with Optuna's random sampler in place of "
        "NSGA-II. None of the three runs the second stage. Counts are integers of the search, and every point is "
        "rounded to the sizes' grid before the models judge it.",
        "",
        "| Run | Points | Model evaluations | Feasible start points | Feasible in the sample | Feasible after SLSQP "
        "| Feasible from the sampler | Feasible after the polish | Front | Hypervolume | Fastest feasible point |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        stage_row("warm, NSGA-II", warm),
        stage_row("cold, NSGA-II", cold),
        stage_row("cold, random", random),
        "",
        "The hypervolume is taken in (minus the rate in Mbit/s, idcore supply current in uA, idcore area in um2) up to "
        f"the point (-2.5, 150, 10000). The cold NSGA-II run reached {ratio:.3g} times the cold random search's. "
        f"The warm run's front holds {len(result.front)} points in designs/idtile/pareto.csv and doc/pareto.png, "
        f"{front_found} of them found by the search.",
        "",
        f"The start point {start['name']} gives {objectives_text(start['objectives'])} on the same models. "
        + (f"The cold run's fastest point at that rate or above, with current and area at most {target:.0%} above "
           f"the start point's, gives {objectives_text(reached.objectives)}."
           if reached else
           f"The cold run found no point at that rate or above with current and area at most {target:.0%} above the "
           "start point's."),
        "",
        f"The second stage ran the settle, levels, reference, threshold and headroom benches on the schematic at every "
        f"corner for {min(settings['points'], len(result.front))} points of the warm run's front spread along the "
        "rate, "
        + (f"and SciPy's Nelder-Mead took {len(result.evaluations) - min(settings['points'], len(result.front))} more "
           "evaluations from the best of them. " if settings["evaluations"] else
           "and the design file gives SciPy's Nelder-Mead no evaluation, which keeps the run inside its budget. ")
        + ("The chosen point is the evaluation with the highest rate among those that meet every limit with the "
           f"bench margin of {settings['bench_margin']:g}." if result.chosen.feasible else
           f"No evaluation met every limit with the bench margin of {settings['bench_margin']:g}, so the chosen point "
           "is the one with the least violation: " + ", ".join(
               f"{name} by {value:.3g}" for name, value in result.chosen.violations.items() if value > 0)
           + " (each as the margined figure over its limit, less one)."),
        "",
        f"The whole run, both stages and the hand sizes' benches, took {run['wall_s'] / 60:.1f} minutes of wall time "
        f"with {run['jobs']} workers. On one core the scalar models, which stay as the reference, took "
        f"{speed['scalar_per_s']:.3g} points a second over {speed['scalar_points']} points, and the array models "
        f"{speed['array_per_s']:.4g} points a second over {speed['array_points']} points, {speed['ratio']:.3g} times "
        "as many (`anaprint benchmark`).",
        "",
        "## Sizes",
        "",
        "| Variable | Hand sizes of the first landing | Chosen |",
        "|---|---|---|",
    ]
    for name in variables:
        lines.append(f"| {name} | {hand_values[name]:g} | {chosen_values[name]:g} |")
    lines += [
        "",
        "## Benches on the schematic",
        "",
        "Both columns come from the same benches of the second stage: settling over the settle bench's steps "
        f"with {settings['settle_samples']} mismatch samples and nominally, tau_ratio of the nominal runs against "
        "the specification's form of the equation models, the reference error, the latched bits and the supply "
        f"current of the reference bench on idcore with its comparator over {settings['storage_samples']} samples, "
        f"the threshold bench over {settings['threshold_samples']} samples, the headroom bench over "
        f"{settings['headroom_samples']} samples at the corners and the crossings against the VDSAT of a nominal run "
        "at the same corner, "
        "and the ID of every seed of the design file from the levels bench's settled levels. The hand sizes "
        "run through the same generators as the chosen ones, so they carry the same comparator circuit with "
        "their own sizes. A threshold beyond the bench's span reads as the span.",
        "",
        "| Figure | Limit | Hand sizes | Chosen |",
        "|---|---|---|---|",
    ]
    for key, about, unit, limit in LIMITS:
        suffix = f" {unit}" if unit else ""
        lines.append(f"| {about} | {limit}{suffix} | {number(hand.figures[key])} | {number(result.chosen.figures[key])} |")
    lines += [
        "",
        "## Hand and equation models beside the simulation",
        "",
        "| Corner | Figure | Simulated | Model |",
        "|---|---|---|---|",
    ]
    for corner, rows in models.items():
        for about, simulated, model in rows:
            lines.append(f"| {corner} | {about} | {simulated} | {model} |")
    return "\n".join(lines) + "\n"
