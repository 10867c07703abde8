"""ID study over seeds and corners"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from anaprint import design, netlist, ngspice
from anaprint import kit as kits
from anaprint.design import Corner

# Steps that every bit must resolve, from the plan's section Comparator resolution
RESOLVED_MV = 10

# Committed deck of one readout, which signoff's scan bench runs too
SCAN_DECK = design.ROOT / "benches" / "scan.sp"

# Seeds of a review draw start here for each review seed, as signoff numbers its own samples
REVIEW_STRIDE = 10000

# Lines of signoff's header that the bench compares with the kit's own
HEADER_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
HEADER_TEMP = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE)
HEADER_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)", re.IGNORECASE)


class ScanError(ValueError):
    pass


@dataclass(frozen=True)
class Readout:
    corner: str
    seed: int
    bits: tuple[int, ...]
    steps_mv: tuple[float, ...]
    x_lowest_v: float
    x_highest_v: float


def readout(corner: str, seed: int, figures: dict, count: int) -> Readout:
    where = f"scan at {corner}, seed {seed}"
    for name, expected in (("bit", count), ("latched_v", count), ("stored_v", count), ("x_lowest_v", 1),
                           ("x_highest_v", 1)):
        values = figures.get(name)
        if values is None:
            raise ScanError(f"{where}: no {name} in the readout")
        if len(values) != expected:
            raise ScanError(f"{where}: {len(values)} values of {name}, not {expected}")
    for index, value in enumerate(figures["bit"], 1):
        if value not in (0.0, 1.0):
            raise ScanError(f"{where}: bit {index} is {value:g}, neither 0 nor 1")
    steps = tuple((latched - stored) * 1e3 for latched, stored in zip(figures["latched_v"], figures["stored_v"]))
    return Readout(corner, seed, tuple(int(value) for value in figures["bit"]), steps, figures["x_lowest_v"][0],
                   figures["x_highest_v"][0])


def readouts(results, corners: list[str], seeds: list[int], count: int) -> dict:
    found = {}
    for result in results:
        if result.seed is None:
            raise ScanError(f"scan at {result.corner}: a nominal run has no place in the ID study")
        key = (result.corner, result.seed)
        if key in found:
            raise ScanError(f"scan at {result.corner}, seed {result.seed}: read twice")
        found[key] = readout(result.corner, result.seed, result.figures, count)
    for corner in corners:
        for seed in seeds:
            if (corner, seed) not in found:
                raise ScanError(f"scan at {corner}, seed {seed}: no readout")
    return found


def ideal_bits(scan: Readout) -> tuple[int, ...]:
    return tuple(1 if step > 0 else 0 for step in scan.steps_mv)


def misreads(scan: Readout, resolved_mv: float = RESOLVED_MV) -> list[int]:
    return [index for index, (bit, step) in enumerate(zip(scan.bits, scan.steps_mv))
            if abs(step) > resolved_mv and bit != (1 if step > 0 else 0)]


def differing(first, second) -> list[int]:
    if len(first) != len(second):
        raise ScanError(f"IDs of {len(first)} and {len(second)} bits cannot be compared")
    return [index for index, (a, b) in enumerate(zip(first, second)) if a != b]


def least_distance(ids: list) -> int:
    if len(ids) < 2:
        raise ScanError("a least distance needs two IDs or more")
    return min(distances(ids))


def study(found: dict, corners: list[str], seeds: list[int]) -> dict:
    typical, extremes = corners[0], corners[1:]
    rows = {}
    for corner in corners:
        scans = [found[corner, seed] for seed in seeds]
        row = {
            "misreads": sum(len(misreads(scan)) for scan in scans),
            "misreading_seeds": [scan.seed for scan in scans if misreads(scan)],
            "least_distance": least_distance([scan.bits for scan in scans]),
            "least_ideal_distance": least_distance([ideal_bits(scan) for scan in scans]),
            "mean_distance": sum(distances([scan.bits for scan in scans])) / (len(scans) * (len(scans) - 1) / 2),
            "x_lowest_v": min(scan.x_lowest_v for scan in scans),
            "x_highest_v": max(scan.x_highest_v for scan in scans),
        }
        if corner in extremes:

            # Put each flip down to the front where the ideal comparisons flip too
            flips = front = ideal = worst = 0
            for seed in seeds:
                latched = differing(found[typical, seed].bits, found[corner, seed].bits)
                ideals = differing(ideal_bits(found[typical, seed]), ideal_bits(found[corner, seed]))
                flips += len(latched)
                ideal += len(ideals)
                front += len(set(latched) & set(ideals))
                worst = max(worst, len(latched))
            row.update(flips=flips, ideal_flips=ideal, front_flips=front, comparator_flips=flips - front,
                       worst_flips=worst)
        rows[corner] = row
    return rows


def ids_text(ids) -> str:
    return "".join(str(bit) for bit in ids)


def distances(ids: list) -> list[int]:
    return [len(differing(ids[first], ids[second]))
            for first in range(len(ids)) for second in range(first + 1, len(ids))]


def flips_pct(typical: tuple, other: tuple) -> float:
    return 100 * len(differing(typical, other)) / len(typical)


# Bench under signoff

def review_seeds(seeds: list[int], review: int) -> list[int]:
    if review < 0:
        raise ScanError(f"review seed {review} is negative")
    return [review * REVIEW_STRIDE + seed for seed in seeds] if review else list(seeds)


def signoff_corner(environment: dict, corners: dict) -> Corner:
    try:
        found = ngspice.signoff_corner(environment)
    except ngspice.RunnerError as error:
        raise ScanError(str(error)) from None
    name = found.name
    if environment.get("SIGNOFF_SEED", ""):
        raise ScanError(f"signoff gave the bench sample seed {environment['SIGNOFF_SEED']}, but the bench draws its "
                        "own seeds and its rows take no samples")
    if name not in corners:
        raise ScanError(f"signoff's corner {name} is not a corner of the design file")
    if corners[name] != found:
        raise ScanError(f"signoff's corner {name} is {found}, the design file's {corners[name]}")
    return found


def check_header(text: str, corner: Corner, kit: kits.Kit) -> None:
    # Hold signoff's model lines to the kit's, since the bench runs the typical corner from the kit
    loaded = [Path(match.group(1).strip("\"'")) for match in map(HEADER_INCLUDE.match, text.splitlines()) if match]
    expected = kit.model_files(corner.process, corner.res, corner.cap)
    if loaded != expected:
        extra = [str(path) for path in loaded if path not in expected]
        missing = [str(path) for path in expected if path not in loaded]
        detail = f"loads {extra[0]}" if extra else f"lacks {missing[0]}" if missing else "loads them in another order"
        raise ScanError(f"signoff's header at {corner.name} {detail}, against the kit's model files")
    for pattern, name, value in ((HEADER_TEMP, "temperature", corner.temp), (HEADER_VDD, "supply", corner.vdd)):
        found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
        if len(found) != 1:
            raise ScanError(f"signoff's header at {corner.name} sets the {name} {len(found)} times, not once")
        try:
            number = float(found[0])
        except ValueError:
            raise ScanError(f"signoff's header at {corner.name}: {name} {found[0]!r} is not a number") from None
        if number != value:
            raise ScanError(f"signoff's header at {corner.name} sets the {name} to {number:g}, the design file to "
                            f"{value:g}")


def bench_figures(found: dict, corner: str, typical: str, seeds: list[int]) -> list[tuple[str, float]]:
    ids = [found[corner, seed].bits for seed in seeds]
    printed = [("hd_bits", distance) for distance in distances(ids)]
    for seed in seeds:
        scan = found[corner, seed]
        printed.append(("misreads", len(misreads(scan))))
        if corner != typical:
            base = found[typical, seed]
            printed.append(("flips_pct", flips_pct(base.bits, scan.bits)))
            printed.append(("ideal_flips_pct", flips_pct(ideal_bits(base), ideal_bits(scan))))
        printed += [("x_lowest_v", scan.x_lowest_v), ("x_highest_v", scan.x_highest_v)]
    return printed


def run_bench(environment: dict, review: int, jobs: int | None = None,
              loaded: dict | None = None) -> list[tuple[str, float]]:
    loaded = loaded or design.load_design()
    kit = kits.get(loaded["kit"])
    corners = design.all_corners(loaded)
    corner = signoff_corner(environment, corners)
    typical = next(iter(loaded["corners"]))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(name):
            raise ScanError(f"signoff's variable {name} is not set")
    header, cells = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, cells):
        if not path.is_file():
            raise ScanError(f"signoff's file {path} is missing")
    check_header(header.read_text(), corner, kit)

    # Run this corner and the typical one on signoff's cells, the typical one shared through
    # the cache of this signoff run
    text = cells.read_text()
    setup = ngspice.Setup(header=kit.header, netlist=lambda bench: text, corners=corners)
    seeds = review_seeds(list(loaded["seeds"]), review)
    picked = list(dict.fromkeys([typical, corner.name]))
    folder = Path(environment["SIGNOFF_DIR"])
    print(f"idscan: {len(seeds)} seeds from {seeds[0]} to {seeds[-1]} at {', '.join(picked)}, cells from {cells}")
    results = ngspice.run(SCAN_DECK, setup, picked, seeds, jobs, folder, cache_folder=folder.parent / "cache",
                          progress=ngspice.ProgressBar("idscan", "readouts"))
    count = netlist.cell_count(design.load_sizes(design=loaded))
    found = readouts(results, picked, seeds, count)

    # IDs for the reader and the record
    lines = ["corner,seed,id,misreads"]
    print(f"{'seed':>6}  {'ID, bit 1 first':<{count}}  misreads  flips")
    for seed in seeds:
        scan = found[corner.name, seed]
        flips = len(differing(found[typical, seed].bits, scan.bits))
        print(f"{seed:>6}  {ids_text(scan.bits)}  {len(misreads(scan)):>8}  {flips:>5}")
        for index in misreads(scan):
            print(f"idscan: misread at seed {seed}, bit {index + 1}: step {scan.steps_mv[index]:+.2f} mV latched "
                  f"{scan.bits[index]}")
    for key in sorted(found, key=lambda key: (key[0] != typical, key)):
        scan = found[key]
        lines.append(f"{scan.corner},{scan.seed},{ids_text(scan.bits)},{len(misreads(scan))}")
    (folder / "ids.csv").write_text("\n".join(lines) + "\n")
    return bench_figures(found, corner.name, typical, seeds)


# Second simulation

def logged_bits(text: str, count: int) -> tuple[int, ...]:
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        if ngspice.ERROR.search(line):
            raise ScanError(f"line {number} of the log is an ngspice error: {line.strip()}")
        match = ngspice.FIGURE.match(line)
        if not match or match.group(1) != "bit":
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ScanError(f"line {number} of the log has a garbled bit: {line.strip()}") from None
        if value not in (0.0, 1.0):
            raise ScanError(f"line {number} of the log has bit {value:g}, neither 0 nor 1")
        bits.append(int(value))
    if len(bits) != count:
        raise ScanError(f"the log holds {len(bits)} bits, not {count}")
    return tuple(bits)


def recorded_bits(text: str, corner: str, seed: int, count: int) -> tuple[int, ...]:
    lines = text.splitlines()
    if not lines or lines[0] != "corner,seed,id,misreads":
        raise ScanError("the ID record lacks its header line corner,seed,id,misreads")
    found = [line.split(",") for line in lines[1:] if line.split(",")[:2] == [corner, str(seed)]]
    if len(found) != 1:
        raise ScanError(f"the ID record holds {len(found)} rows of {corner}, seed {seed}, not one")
    bits = found[0][2]
    if len(bits) != count or set(bits) - {"0", "1"}:
        raise ScanError(f"the ID record's {corner}, seed {seed} is {bits!r}, not {count} bits of 0 and 1")
    return tuple(int(bit) for bit in bits)


def second(log: Path, record: Path, corner: str, seed: int, count: int) -> None:
    for path in (log, record):
        if not Path(path).is_file():
            raise ScanError(f"{path} is missing")
    alone = logged_bits(Path(log).read_text(errors="replace"), count)
    scanned = recorded_bits(Path(record).read_text(), corner, seed, count)
    apart = differing(scanned, alone)
    if apart:
        raise ScanError(f"{corner}, seed {seed}: bits {', '.join(str(index + 1) for index in apart)} of the ID scan "
                        f"differ from {log}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m anaprint.idscan",
                                     description="the ID scan bench of signoff, at the corner that signoff names, or "
                                                 "with --second its check against one readout of the scan deck")
    parser.add_argument("--review-seed", type=int, default=0,
                        help="draw seeds N*10000+1 and on in place of the design file's (default 0, the design's)")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--second", type=Path, help="ngspice log of the scan deck run alone, which must print the "
                                                     "same bits as the ID record")
    parser.add_argument("--record", type=Path, help="ids.csv that the bench left in its signoff folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        if arguments.second:
            if arguments.record is None:
                raise ScanError("--second needs --record")
            count = netlist.cell_count(design.load_sizes())
            second(arguments.second, arguments.record, arguments.corner, arguments.seed, count)
            print(f"idscan: the {arguments.corner} ID of seed {arguments.seed} equals {arguments.second} bit for bit")
            return 0
        figures = run_bench(dict(os.environ), arguments.review_seed, arguments.jobs)
    except (ScanError, ngspice.RunnerError, design.DesignError, kits.KitError) as error:
        print(f"idscan: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
