"""ID study over seeds and corners"""

from dataclasses import dataclass

# Steps that every bit must resolve, from the plan's section Comparator resolution
RESOLVED_MV = 10


class ScanError(ValueError):
    pass


@dataclass(frozen=True)
class Readout:
    corner: str
    seed: int
    bits: tuple[int, ...]
    steps_mv: tuple[float, ...]


def readout(corner: str, seed: int, figures: dict, count: int) -> Readout:
    where = f"scan at {corner}, seed {seed}"
    for name in ("bit", "latched_v", "stored_v"):
        values = figures.get(name)
        if values is None:
            raise ScanError(f"{where}: no {name} in the readout")
        if len(values) != count:
            raise ScanError(f"{where}: {len(values)} values of {name}, not {count}")
    for index, value in enumerate(figures["bit"], 1):
        if value not in (0.0, 1.0):
            raise ScanError(f"{where}: bit {index} is {value:g}, neither 0 nor 1")
    steps = tuple((latched - stored) * 1e3 for latched, stored in zip(figures["latched_v"], figures["stored_v"]))
    return Readout(corner, seed, tuple(int(value) for value in figures["bit"]), steps)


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
    return min(len(differing(ids[first], ids[second]))
               for first in range(len(ids)) for second in range(first + 1, len(ids)))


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
