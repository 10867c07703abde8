"""The anaprint command"""

import argparse
import copy
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from anaprint import (benches, design, equations, fit, idscan, layout, models, netlist, ngspice, optimise, profile,
                      report, tolerance)
from anaprint.kit import KitError
from anaprint.layout import LayoutError
from anaprint.ngspice import ProgressBar


def command_netlist(arguments) -> None:
    sizes = design.load_sizes(arguments.sizes, design.load_design(arguments.design))
    for path in netlist.write(sizes, arguments.output):
        print(f"anaprint netlist: wrote {path}")


def command_layout(arguments) -> None:
    sizes = design.load_sizes(arguments.sizes, design.load_design(arguments.design))
    gds = layout.build(sizes, Path(arguments.build))
    print(f"anaprint layout: wrote {gds}")


def command_bench(arguments) -> None:
    loaded = design.load_design(arguments.design)
    sizes = design.load_sizes(arguments.sizes, loaded)
    names = benches.RENDERERS if arguments.name == "all" else [arguments.name]
    for name in names:
        print(f"anaprint bench: wrote {benches.write(name, sizes, simulation=loaded['simulation'])}")


def parse_seeds(text: str | None, design_seeds: list[int]) -> list[int] | None:
    if text is None:
        return None
    if text == "design":
        return list(design_seeds)
    seeds = []
    for part in text.split(","):
        low, dash, high = part.strip().partition("-")
        try:
            seeds += list(range(int(low), int(high) + 1)) if dash else [int(low)]
        except ValueError:
            raise ngspice.RunnerError(f"seed list {text!r}: {part.strip()!r} is not a whole number or a range") from None
    return seeds


def command_run(arguments) -> None:
    loaded = design.load_design(arguments.design)
    deck = Path(arguments.bench)
    if deck.suffix != ".sp":
        deck = benches.BENCH_FOLDER / f"{arguments.bench}.sp"
    if "SIGNOFF_HEADER" in os.environ:
        setup = ngspice.signoff_setup(os.environ)
        print(f"anaprint run: models from $SIGNOFF_HEADER, cells from $SIGNOFF_NETLIST")
    else:
        setup = ngspice.kit_setup(loaded)
    corners = [name for text in arguments.corner for name in text.split(",")] if arguments.corner else None
    seeds = parse_seeds(arguments.seeds, loaded["seeds"])
    results = ngspice.run(deck, setup, corners, seeds, arguments.jobs, Path(arguments.build),
                          progress=ProgressBar(f"run {deck.stem}"))
    path = report.write_csv(results, Path(arguments.build) / "report.csv")
    cached = sum(result.cached for result in results)
    print(f"anaprint run: {len(results)} samples, {cached} from the cache, standalone decks in "
          f"{Path(arguments.build) / 'runs' / deck.stem}")
    for line in report.summary(results):
        print(line)
    print(f"anaprint run: wrote {path}")


def command_fit(arguments) -> None:
    loaded = design.load_design(arguments.design)
    made = fit.make_fit(loaded, arguments.jobs, Path(arguments.build))
    for name, corner in made["corners"].items():
        print(f"anaprint fit: {name}: largest cell fit error {corner['cell_fit_error']:.1%}")
    print(f"anaprint fit: wrote {fit.write_fit(made)}")


def command_idscan(arguments) -> None:
    loaded = design.load_design(arguments.design)
    sizes = design.load_sizes(arguments.sizes, loaded)
    setup = ngspice.kit_setup(loaded, arguments.cells)
    corners = list(loaded["corners"])
    seeds = parse_seeds(arguments.seeds, loaded["seeds"]) or list(loaded["seeds"])
    deck = benches.write("scan", sizes, Path(arguments.build) / "decks" / "scan.sp", loaded["simulation"])
    print(f"anaprint idscan: {len(seeds)} seeds at {', '.join(corners)}, cells from {arguments.cells}")
    results = ngspice.run(deck, setup, corners, seeds, arguments.jobs, Path(arguments.build),
                          progress=ProgressBar("idscan", "readouts"))
    found = idscan.readouts(results, corners, seeds, netlist.cell_count(sizes))
    rows = idscan.study(found, corners, seeds)
    print(f"{'corner':<8} {'misreads':>8} {'flips':>6} {'worst':>6} {'ideal':>6} {'front':>6} {'least HD':>9} "
          f"{'mean HD':>8} {'ideal HD':>9} {'X low':>7} {'X high':>7}  misreading seeds")
    for corner, row in rows.items():
        flips = [f"{row[name]:>6}" if name in row else f"{'':>6}"
                 for name in ("flips", "worst_flips", "ideal_flips", "front_flips")]
        seeds_text = " ".join(str(seed) for seed in row["misreading_seeds"]) or "none"
        print(f"{corner:<8} {row['misreads']:>8} {' '.join(flips)} {row['least_distance']:>9} "
              f"{row['mean_distance']:>8.1f} {row['least_ideal_distance']:>9} {row['x_lowest_v']:>7.3f} "
              f"{row['x_highest_v']:>7.3f}  {seeds_text}")
    for (corner, seed), scan in sorted(found.items()):
        for index in idscan.misreads(scan):
            print(f"anaprint idscan: misread at {corner}, seed {seed}, bit {index + 1}: "
                  f"step {scan.steps_mv[index]:+.2f} mV latched {scan.bits[index]}")


def command_vdsat(arguments) -> None:
    loaded = design.load_design(arguments.design)
    sizes = design.load_sizes(arguments.sizes, loaded)
    deck = benches.write("vdsat", sizes)
    corners = list(design.all_corners(loaded))
    print(f"anaprint vdsat: nominal runs of {deck.name} at {', '.join(corners)}")
    results = ngspice.run(deck, ngspice.kit_setup(loaded), corners, None, arguments.jobs, Path(arguments.build),
                          progress=ProgressBar("vdsat"))
    print(f"anaprint vdsat: wrote {models.write_vdsat(results)}")


def tried_settings(loaded: dict, name: str, tried: list[str] | None) -> dict:
    # Lay each KEY=VALUE over the design file's settings of the deck
    simulation = copy.deepcopy(loaded["simulation"])
    settings = simulation[name]
    for text in tried or []:
        key, equals, value = text.partition("=")
        if not equals:
            raise design.DesignError(f"--try {text!r}: expected KEY=VALUE")
        try:
            number = float(value)
        except ValueError:
            number = value
        if key in ("step_ns", "maximum_step_ns"):
            settings[key] = number
        else:
            settings.setdefault("options", {})[key] = number
    design.check_simulation(simulation, "--try")
    return settings


def child_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def command_tolerance(arguments) -> None:
    loaded = design.load_design(arguments.design)
    sizes = design.load_sizes(arguments.sizes, loaded)
    name = arguments.bench
    corners = [corner for text in arguments.corner for corner in text.split(",")] if arguments.corner else None
    seeds = parse_seeds(arguments.seeds, loaded["seeds"]) or list(loaded["seeds"])
    chosen = tried_settings(loaded, name, arguments.tried)
    setup = ngspice.kit_setup(loaded)
    print(f"anaprint tolerance: {name} with {chosen} against the tight run {loaded['simulation']['tight']}")

    # Both decks over the same corners and seeds, the tight one first
    results, seconds = {}, {}
    for label, settings in (("tight", loaded["simulation"]["tight"]), ("chosen", chosen)):
        build = Path(arguments.build) / name / label
        deck = build / "decks" / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(benches.RENDERERS[name](sizes, settings=settings))
        before = child_seconds()
        found = ngspice.run(deck, setup, corners, seeds, arguments.jobs, build,
                            progress=ProgressBar(f"tolerance {label}"))
        seconds[label] = (child_seconds() - before, sum(not result.cached for result in found))
        for result in found:
            figures = dict(result.figures)
            if name == "settle":
                figures["tau_ratio"] = tolerance.settle_ratios(result, sizes, setup.corners[result.corner])
            results.setdefault(label, {})[result.corner, result.seed] = figures

    # Figures against the tight run
    if name == "scan":
        findings = tolerance.compare_scans(results["tight"], results["chosen"], netlist.cell_count(sizes))
    else:
        findings = tolerance.compare_figures(name, results["tight"], results["chosen"], tolerance.row_limits())
    for line in tolerance.report(findings):
        print(line)
    for label, (spent, count) in seconds.items():
        each = f"{spent / count:.1f} s of CPU a sample" if count else "every sample from the cache"
        print(f"anaprint tolerance: {label}: {count} samples run, {each}")
    missed = [finding.figure for finding in findings if not finding.passed]
    if missed:
        raise tolerance.ToleranceError(f"{name}: {', '.join(missed)} moved more than allowed from the tight run")
    print(f"anaprint tolerance: {name}: every figure within its allowance of the tight run")


def command_profile(arguments) -> None:
    loaded = design.load_design(arguments.design)
    sizes = design.load_sizes(arguments.sizes, loaded)
    setup = ngspice.kit_setup(loaded)
    if arguments.corner not in setup.corners:
        raise ngspice.RunnerError(f"corner {arguments.corner} is not in the design file")
    corner = setup.corners[arguments.corner]
    bench = ngspice.read_bench(arguments.deck)
    folder = Path(arguments.build) / bench.name / f"{corner.name}_seed_{arguments.seed}"
    print(f"anaprint profile: {arguments.deck} at {corner.name}, seed {arguments.seed}, in {folder}")
    found = profile.profile(bench, setup.header(corner, arguments.seed), setup.netlist(bench), sizes, folder)
    for line in profile.table(found):
        print(line)


def command_headroom(arguments) -> None:
    loaded = design.load_design(arguments.design)
    sizes = design.load_sizes(arguments.sizes, loaded)
    table = models.load_vdsat()
    deck = benches.write("headroom", sizes, Path(arguments.build) / "decks" / "headroom.sp")
    corners = [name for text in arguments.corner for name in text.split(",")] if arguments.corner else (
        list(design.all_corners(loaded)) if arguments.crossings else list(loaded["corners"]))
    seeds = parse_seeds(arguments.seeds, loaded["seeds"]) or list(loaded["seeds"])
    print(f"anaprint headroom: {len(seeds)} samples at {', '.join(corners)}")
    results = ngspice.run(deck, ngspice.kit_setup(loaded), corners, seeds, arguments.jobs, Path(arguments.build),
                          progress=ProgressBar("headroom"))
    rows = models.headroom_study(results, table)
    print(f"{'corner':<12} {'samples':>7} {'least mV':>9} {'device':<13} {'seed':>6} {'under':>6} {'triode':>6} "
          f"{'VREF 5%':>8} {'VREF 95%':>9} {'sigma mV':>9} {'X-XR mV':>16}")
    for corner in corners:
        row = rows[corner]
        print(f"{corner:<12} {row['count']:>7} {row['least_mv']:>9.1f} {row['device']:<13} {row['seed']:>6} "
              f"{row['under']:>6} {row['triode']:>6} {row['vref_low_v']:>8.3f} {row['vref_high_v']:>9.3f} "
              f"{row['vref_sigma_mv']:>9.2f} {row['offset_low_mv']:>7.1f} to {row['offset_high_mv']:>5.1f}")


HAND_SIZES = design.ROOT / "designs" / "idtile" / "hand_sizes.yaml"


def model_rows(loaded: dict, settings: dict, evaluation, fitted) -> dict:
    first = optimise.stage_one(fitted, loaded, settings, evaluation.sizes)["figures"]
    margins = optimise.headroom_margins(evaluation.results)
    rows = {}
    for corner in loaded["corners"]:
        mine = [result for result in evaluation.results if result.corner == corner]
        nominal = [result for result in mine if result.bench == "settle" and result.seed is None]
        settle = [result for result in mine if result.bench == "settle"]
        levels = [result for result in mine if result.bench == "levels"]
        reference = [result for result in mine if result.bench == "reference"]
        threshold = [result.figures["threshold_mv"][0] for result in mine if result.bench == "threshold"]
        headroom = [result for result in mine if result.bench == "headroom"]
        window = equations.window(fitted, corner, evaluation.sizes)
        point = equations.operating_point(fitted, corner, evaluation.sizes)
        node = equations.node_capacitance(fitted, corner, evaluation.sizes, point["ld_v"],
                                          benches.SAMPLING_CAPACITOR_FF * 1e-15, wiring=False)
        ro = equations.cell_ro(fitted, corner, evaluation.sizes["bias"]["gate_v"], point["drain_v"],
                               evaluation.sizes["array"]["cell_width_um"], evaluation.sizes["array"]["cell_length_um"])
        taus = [tau for result in nominal for tau in result.figures.get("tau_ns", [])]
        spread = float(np.std([value for result in levels for value in result.figures["ld_v"]]))
        rows[corner] = [
            ("tau, nominal, against the models on the schematic's node without wiring (ns)",
             f"{min(taus):.3g} to {max(taus):.3g}",
             f"{equations.tau_fuller(point['mux_ohm'], point['load_ohm'], ro, node) * 1e9:.3g} fuller, "
             f"{equations.tau_specification(point['mux_ohm'], point['load_ohm'], node) * 1e9:.3g} specification's form"),
            ("settling, worst (ns)", f"{max(max(result.figures['t_settle_ns']) for result in settle):.4g}",
             f"{first[f'settle_ns_{corner}']:.4g} for a step of the LD range at +-3 sigma"),
            ("sigma of LD over addresses and seeds (mV)", f"{spread * 1e3:.4g}",
             f"{equations.sigma_ld(fitted, corner, evaluation.sizes) * 1e3:.4g}"),
            ("cell current, mean over the addresses (uA)",
             f"{np.mean([value for result in levels for value in result.figures['idd_ua']]):.4g}",
             f"{point['current_a'] * 1e6:.4g} nominal"),
            ("reference error, worst (mV)", f"{max(max(result.figures['reference_error_mv']) for result in reference):.3g}",
             f"{first[f'reference_error_mv_{corner}']:.3g} for that step"),
            ("supply current of idcore, mean over the samples (uA)",
             f"{np.mean([result.figures['idd_ua'][0] for result in reference]):.4g}",
             f"{first[f'supply_ua_{corner}']:.4g} nominal"),
            ("decision threshold at LD over the samples (mV)",
             f"{min(threshold):.3g} to {max(threshold):.3g}" if threshold else "beyond the bench's span",
             f"{first[f'threshold_mv_{corner}']:.3g} mean, {first[f'threshold_sigma_mv_{corner}']:.3g} sigma"),
            ("VREF over the samples (V)",
             f"{min(result.figures['vref_v'][0] for result in headroom):.4g} to "
             f"{max(result.figures['vref_v'][0] for result in headroom):.4g}",
             f"{window['reference_v']:.4g} nominal, {window['sigma_v'] * 1e3:.3g} mV sigma"),
            ("least headroom of the preamplifier, worst sample (mV)", f"{margins[corner]:.4g}",
             f"{window['least_v'] * 1e3:.4g} at VREF +-3 sigma, {window['device']}"),
        ]
    return rows


def stage_line(label: str, stage) -> str:
    feasible = stage.points.feasible()
    text = (f"anaprint size: {label}: {len(stage.points.values)} points and {stage.evaluations} model evaluations, "
            f"{len(feasible)} feasible, a front of {len(stage.front)}, hypervolume {stage.hypervolume:.4g}")
    if stage.front:
        rate, current, area = min(stage.front, key=lambda trial: trial.objectives).objectives
        text += f", fastest feasible {-rate:g} Mbit/s at {current:.4g} uA and {area:.5g} um2"
    return text


def command_size(arguments) -> None:
    started = time.time()
    loaded = design.load_design(arguments.design)
    if arguments.seed is not None:
        loaded["optimiser"]["seed"] = arguments.seed
    settings = optimise.read_optimiser(loaded)
    hand = design.load_sizes(HAND_SIZES, loaded)
    fitted = equations.load_fit(loaded["kit"])
    build = Path(arguments.build)
    jobs = arguments.jobs or ngspice.default_jobs()
    bar = {}

    def progress(stage: str, done: int, total: int) -> None:
        bar.setdefault(stage, ProgressBar(f"size {stage}", "points"))(done, total)

    # First stage, warm and cold, and the random search
    stages = {}
    for label, sampler, cold in (("warm first stage", "nsga2", False), ("cold first stage", "nsga2", True),
                                 ("cold random search", "random", True)):
        stages[label] = optimise.first_stage(loaded, settings, hand, sampler, jobs, equations.FIT_FILE, cold=cold,
                                             progress=lambda done, total, label=label: progress(label, done, total))
        print(stage_line(label, stages[label]))

    # Second stage on the warm run's front, and the hand sizes on the same benches
    print("anaprint size: second stage on the warm run's front, with the hand sizes on the same benches")
    result = optimise.size(loaded, hand, jobs, build, progress=progress, stage=stages["warm first stage"],
                           beside={"hand": hand})
    hand_evaluation = result.beside["hand"]
    wall_s = time.time() - started
    print("anaprint size: timing the scalar and the array models on one core")
    speed = optimise.benchmark(loaded, settings, hand, fitted, BENCHMARK_POINTS["scalar"], BENCHMARK_POINTS["array"])

    # Outputs
    command = f"anaprint size --seed {settings['seed']}"
    variables = settings["variables"]
    chosen = result.chosen
    start = design.load_sizes(design.ROOT / settings["starts"][0], loaded) if settings["starts"] else hand
    start_objectives = optimise.stage_one(fitted, loaded, settings, start)["objectives"]
    print(f"anaprint size: wrote {optimise.write_pareto(result.front, variables)}")
    print(f"anaprint size: wrote {optimise.write_sizes(chosen.sizes, command, arguments.sizes)}")
    picked = {**chosen.sizes, "supply_ua": optimise.stage_one(fitted, loaded, settings, chosen.sizes)["objectives"][1]}
    print(f"anaprint size: wrote {optimise.plot_front(result.stage, stages['cold first stage'], picked, design.ROOT / 'doc' / 'pareto.png')}")
    text = report.markdown(command, settings, result, stages, hand_evaluation, model_rows(loaded, settings, chosen, fitted),
                           variables, optimise.variable_values(hand, variables),
                           optimise.variable_values(chosen.sizes, variables),
                           {"name": settings["starts"][0] if settings["starts"] else "the hand sizes",
                            "objectives": start_objectives},
                           speed, {"wall_s": wall_s, "jobs": jobs})
    report.REPORT_MD.write_text(text)
    print(f"anaprint size: wrote {report.REPORT_MD}")
    print(f"anaprint size: wrote {report.write_csv(chosen.results, build / 'report.csv')}")
    for key, value in chosen.figures.items():
        print(f"anaprint size: chosen {key} = {value:.4g}")
    print(f"anaprint size: wall time {wall_s:.0f} s with {jobs} workers")


# Points of the timing of both paths of the models, about 15 s of one core each
BENCHMARK_POINTS = {"scalar": 64, "array": 4096}


def command_benchmark(arguments) -> None:
    loaded = design.load_design(arguments.design)
    settings = optimise.read_optimiser(loaded)
    hand = design.load_sizes(HAND_SIZES, loaded)
    fitted = equations.load_fit(loaded["kit"])
    print(f"anaprint benchmark: {arguments.scalar} points through the scalar models and {arguments.array} through "
          f"the array models in chunks of {settings['batch']}, on one core")
    speed = optimise.benchmark(loaded, settings, hand, fitted, arguments.scalar, arguments.array)
    print(f"{'path':<8} {'points':>7} {'points/s':>10}")
    print(f"{'scalar':<8} {speed['scalar_points']:>7} {speed['scalar_per_s']:>10.1f}")
    print(f"{'array':<8} {speed['array_points']:>7} {speed['array_per_s']:>10.1f}")
    print(f"ratio = {speed['ratio']:.4g}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="anaprint", description="Sizes, netlists and layouts of the ID tile")
    parser.add_argument("--design", default=design.DESIGN_FILE, type=Path, help="the design file")
    parser.add_argument("--sizes", default=design.SIZES_FILE, type=Path, help="the sizes file")
    verbs = parser.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("netlist", help="write the sized cell netlists")
    verb.add_argument("--output", default=netlist.CELLS_FOLDER, type=Path)
    verb.set_defaults(run=command_netlist)

    verb = verbs.add_parser("bench", help="write the bench decks")
    verb.add_argument("name", choices=["all", *benches.RENDERERS], nargs="?", default="all")
    verb.set_defaults(run=command_bench)

    verb = verbs.add_parser("layout", help="write the Magic scripts and build the GDS")
    verb.add_argument("--build", default=design.ROOT / "build", type=Path)
    verb.set_defaults(run=command_layout)

    verb = verbs.add_parser("run", help="run a bench deck over corners and mismatch seeds")
    verb.add_argument("bench", help="a bench name under benches/, or a deck")
    verb.add_argument("--corner", action="append", help="a corner of the design file (default: all)")
    verb.add_argument("--seeds", help="mismatch seeds such as 1-5,8, or 'design' (default: nominal)")
    verb.add_argument("-j", "--jobs", type=int, help="worker count (default: the CPUs this process may use)")
    verb.add_argument("--build", default=design.ROOT / "build", type=Path)
    verb.set_defaults(run=command_run)

    verb = verbs.add_parser("idscan", help="read the IDs of idcore over seeds and corners, and count flips and misreads")
    verb.add_argument("--cells", default=netlist.CELLS_FOLDER, type=Path, help="the folder of cell netlists")
    verb.add_argument("--seeds", help="mismatch seeds such as 1-5,8 (default: the design file's)")
    verb.add_argument("-j", "--jobs", type=int, help="worker count (default: the CPUs this process may use)")
    verb.add_argument("--build", default=design.ROOT / "build" / "idscan", type=Path)
    verb.set_defaults(run=command_idscan)

    verb = verbs.add_parser("vdsat", help="record each preamplifier device's VDSAT at every corner and crossing")
    verb.add_argument("-j", "--jobs", type=int, help="worker count (default: the CPUs this process may use)")
    verb.add_argument("--build", default=design.ROOT / "build", type=Path)
    verb.set_defaults(run=command_vdsat)

    verb = verbs.add_parser("headroom", help="run the headroom bench over mismatch samples and print the least margins")
    verb.add_argument("--corner", action="append",
                      help="corners or crossings of the design file (default: the corners)")
    verb.add_argument("--crossings", action="store_true", help="add the design file's crossings to its corners")
    verb.add_argument("--seeds", help="mismatch seeds such as 2001-2200 (default: the design file's)")
    verb.add_argument("-j", "--jobs", type=int, help="worker count (default: the CPUs this process may use)")
    verb.add_argument("--build", default=design.ROOT / "build" / "headroom", type=Path)
    verb.set_defaults(run=command_headroom)

    verb = verbs.add_parser("tolerance", help="run a deck with its settings and with the tight ones, and compare")
    verb.add_argument("bench", choices=["settle", "reference", "threshold", "scan"])
    verb.add_argument("--corner", action="append", help="a corner of the design file (default: all)")
    verb.add_argument("--seeds", help="mismatch seeds such as 1-5 (default: the design file's)")
    verb.add_argument("--try", dest="tried", action="append",
                      help="a setting laid over the design file's, such as maximum_step_ns=10 or reltol=3e-3")
    verb.add_argument("-j", "--jobs", type=int, help="worker count (default: the CPUs this process may use)")
    verb.add_argument("--build", default=design.ROOT / "build" / "tolerance", type=Path)
    verb.set_defaults(run=command_tolerance)

    verb = verbs.add_parser("profile", help="count the time points, iterations and time of a readout by phase")
    verb.add_argument("--deck", default=benches.BENCH_FOLDER / "scan.sp", type=Path)
    verb.add_argument("--corner", default="tt", help="a corner of the design file")
    verb.add_argument("--seed", default=1, type=int, help="the mismatch seed")
    verb.add_argument("--build", default=design.ROOT / "build" / "profile", type=Path)
    verb.set_defaults(run=command_profile)

    verb = verbs.add_parser("size", help="run the sizing: NSGA-II on the equation models, then ngspice benches")
    verb.add_argument("--seed", type=int, help="the optimiser's seed (default: the design file's)")
    verb.add_argument("-j", "--jobs", type=int, help="worker count (default: the CPUs this process may use)")
    verb.add_argument("--build", default=optimise.BUILD, type=Path)
    verb.set_defaults(run=command_size)

    verb = verbs.add_parser("benchmark", help="time the scalar and the array equation models on one core")
    verb.add_argument("--scalar", type=int, default=BENCHMARK_POINTS["scalar"], help="points through the scalar models")
    verb.add_argument("--array", type=int, default=BENCHMARK_POINTS["array"], help="points through the array models")
    verb.set_defaults(run=command_benchmark)

    verb = verbs.add_parser("fit", help="fit the equation models to a device sweep at every corner")
    verb.add_argument("-j", "--jobs", type=int, help="worker count (default: the CPUs this process may use)")
    verb.add_argument("--build", default=design.ROOT / "build", type=Path)
    verb.set_defaults(run=command_fit)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, KitError, LayoutError, ngspice.RunnerError, equations.FitError,
            optimise.SizingError, idscan.ScanError, models.ModelError, tolerance.ToleranceError,
            profile.ProfileError) as error:
        print(f"anaprint {arguments.verb}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
