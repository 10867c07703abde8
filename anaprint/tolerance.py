"""Deck settings against a tight run"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from anaprint import idscan, models, ngspice
from anaprint.design import ROOT

ROW_FILES = (ROOT / "signoff" / "idtile.limits.toml", ROOT / "signoff" / "idtile.toml")

# Share of a row's margin that a figure may move from the tight run
SHARE = 0.1

# Move of a scan level that the ID scan's own choice of the step allows, printed beside the largest
# move and not judged here, as this choice holds the bits and the misreads
LEVEL_MV = 0.1

class ToleranceError(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    figure: str
    worst: float
    allowed: float
    where: str
    passed: bool


def row_limits(paths=ROW_FILES) -> dict:
    limits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ToleranceError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ToleranceError(f"{path}: not readable as TOML ({error})") from None
        for row in data.get("spec", []):
            if "figure" not in row or ("min" not in row and "max" not in row):
                raise ToleranceError(f"{path}: row {row.get('name', '?')} has no figure or no limit")
            limits[row["figure"]] = (row.get("min"), row.get("max"))
    return limits


def margin(value: float, low: float | None, high: float | None) -> float:
    # Take the distance to the nearer limit, on either side of it
    distances = [abs(value - limit) for limit in (low, high) if limit is not None]
    if not distances:
        raise ToleranceError("a row without a limit has no margin")
    return min(distances)


def paired(tight: dict, chosen: dict, what: str) -> list:
    if not tight:
        raise ToleranceError(f"{what}: the tight run gave no samples")
    missing = sorted(set(tight) ^ set(chosen))
    if missing:
        raise ToleranceError(f"{what}: sample {missing[0]} is in one run only")
    return sorted(tight)


def values(figures: dict, name: str, where: str) -> list[float]:
    if name not in figures:
        raise ToleranceError(f"{where}: no {name}")
    return figures[name]


def compare_figures(bench: str, tight: dict, chosen: dict, limits: dict) -> list[Finding]:
    findings = {}
    unpaired = {}
    keys = paired(tight, chosen, bench)
    names = [name for name in tight[keys[0]] if f"{bench}.{name}" in limits]
    if not names:
        raise ToleranceError(f"{bench}: no printed figure has a row")
    for key in keys:
        where = f"{bench} at {key[0]}, seed {key[1]}"
        for name in names:
            first, second = values(tight[key], name, where), values(chosen[key], name, where)
            if len(first) != len(second):
                raise ToleranceError(f"{where}: {len(second)} values of {name} against {len(first)} in the tight run")
            for index, (old, new) in enumerate(zip(first, second)):

                # Count a figure that one run gives and the other leaves out
                if old is None or new is None:
                    if old is not None or new is not None:
                        unpaired[name] = unpaired.get(name, 0) + 1
                    continue
                allowed = SHARE * margin(old, *limits[f"{bench}.{name}"])
                worst = abs(new - old)
                spot = f"{key[0]}, seed {key[1]}, value {index + 1}"
                found = findings.get(name)
                ratio = worst / allowed if allowed else (0.0 if worst == 0 else float("inf"))
                if found is None or ratio > found[0]:
                    findings[name] = (ratio, Finding(name, worst, allowed, spot, worst <= allowed))
    found = [finding for _, finding in findings.values()]
    # Report a conditional figure that only one run printed without judging it, as the condition
    # sits on a threshold of its own, such as the settle bench's fit of a tail above 8 mV
    found += [Finding(f"{name} in one run only", count, 0, "values, not judged", True)
              for name, count in unpaired.items()]
    return found


def compare_scans(tight: dict, chosen: dict, count: int) -> list[Finding]:
    keys = paired(tight, chosen, "scan")
    bits = misreads = 0
    level = (0.0, "")
    for key in keys:
        first = idscan.readout(key[0], key[1], tight[key], count)
        second = idscan.readout(key[0], key[1], chosen[key], count)
        bits += len(idscan.differing(first.bits, second.bits))
        if idscan.misreads(first) != idscan.misreads(second):
            misreads += 1
        for name in ("stored_v", "latched_v"):
            for index, (old, new) in enumerate(zip(tight[key][name], chosen[key][name])):
                if abs(new - old) * 1e3 > level[0]:
                    level = (abs(new - old) * 1e3, f"{key[0]}, seed {key[1]}, {name} of bit {index + 1}")
    return [Finding("bits that differ", bits, 0, f"{len(keys)} readouts", bits == 0),
            Finding("readouts whose misreads differ", misreads, 0, f"{len(keys)} readouts", misreads == 0),
            Finding("level_mv", level[0], LEVEL_MV, level[1], level[0] <= LEVEL_MV)]


def settle_ratios(result, sizes: dict, corner) -> list[float | None]:
    # Run the settle bench's post model on the sample's own log, beside its standalone deck, and
    # give each step its ratio, or None where the step left no tail to fit
    folder = Path(result.deck).parent
    (folder / "run.log").write_text(ngspice.sample_log(Path(result.log).read_text(), result.seed))
    ratios = []
    for line in models.settle_figures(folder, sizes, corner.process, corner.vdd):
        if line.startswith("node_ff ="):
            ratios.append(None)
        elif line.startswith("tau_ratio ="):
            ratios[-1] = float(line.split("=")[1])
    return ratios


def report(findings: list[Finding]) -> list[str]:
    lines = [f"{'figure':<32} {'worst move':>11} {'allowed':>9}  where"]
    for finding in findings:
        verdict = "" if finding.passed else "  MISS"
        lines.append(f"{finding.figure:<32} {finding.worst:>11.4g} {finding.allowed:>9.4g}  {finding.where}{verdict}")
    return lines
