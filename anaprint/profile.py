"""Profile of a readout by phase"""

import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from anaprint import benches, ngspice

# Bits whose phases the stopped run times, one in each row of the array
SAMPLED_BITS = (4, 12, 20, 28, 36, 44, 52, 60)

# Stop a picosecond after each boundary. A stop on an edge's own breakpoint left ngspice a time step
# too small when it resumed.
STOP_AFTER_NS = 1e-3

COUNTS = re.compile(r"^Transient (iterations|timepoints|analysis time) = (\S+)\s*$")


class ProfileError(RuntimeError):
    pass


@dataclass(frozen=True)
class Phase:
    name: str
    start_ns: float
    stop_ns: float
    points: float = 0.0
    stopped_points: float = 0.0
    iterations: float = 0.0
    seconds: float = 0.0


def phases(sizes: dict) -> list[Phase]:
    bit = benches.bit_ns(sizes)
    cycle = bit / sizes["cycles_per_bit"]
    marks = [("address step", 0.0),
             ("settling", 2 * benches.EDGE_NS + benches.GAP_NS),
             ("latch and register", benches.LATCH_CYCLE * cycle),
             ("storage edge and kick", benches.STORAGE_START_CYCLE * cycle),
             ("storage", (benches.STORAGE_START_CYCLE + 1) * cycle),
             ("storage end and gap", benches.storage_end_ns(cycle))]
    stops = [start for _, start in marks[1:]] + [bit]
    return [Phase(name, start, stop) for (name, start), stop in zip(marks, stops)]


def boundaries(spans: list[Phase]) -> list[float]:
    return [phase.start_ns for phase in spans] + [spans[-1].stop_ns]


def control(transient: str, bit: float, spans: list[Phase]) -> list[str]:
    # Halt at every phase boundary of the sampled bits, and print the counts so far
    times = [index * bit + mark + STOP_AFTER_NS for index in SAMPLED_BITS for mark in boundaries(spans)]
    lines = [f"stop when time > {times[0] * 1e-9:.12e}", transient, "rusage traniter tranpoints trantime"]
    for time in times[1:]:
        lines += ["delete all", f"stop when time > {time * 1e-9:.12e}", "resume",
                  "rusage traniter tranpoints trantime"]
    return lines


def read_counts(text: str, expected: int) -> list[tuple[float, float, float]]:
    found = {"iterations": [], "timepoints": [], "analysis time": []}
    for line in text.splitlines():
        match = COUNTS.match(line)
        if match:
            try:
                found[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise ProfileError(f"garbled count: {line.strip()}") from None
    lengths = {name: len(values) for name, values in found.items()}
    if set(lengths.values()) != {expected}:
        raise ProfileError(f"expected {expected} sets of counts, found {lengths}")
    return list(zip(found["iterations"], found["timepoints"], found["analysis time"]))


def read_times(path: Path) -> list[float]:
    if not path.is_file():
        raise ProfileError(f"{path}: no time vector")
    times = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            times.append(float(words[0]) * 1e9)
        except ValueError:
            raise ProfileError(f"{path}: garbled line {number}") from None
    if not times:
        raise ProfileError(f"{path}: empty time vector")
    return times


def points_by_phase(times: list[float], bit: float, spans: list[Phase]) -> list[int]:
    counts = [0] * len(spans)
    for time in times:
        offset = time % bit
        for index, phase in enumerate(spans):
            if phase.start_ns <= offset < phase.stop_ns:
                counts[index] += 1
                break
    return counts


def share(counts: list[tuple[float, float, float]], spans: list[Phase]) -> list[tuple[float, float, float]]:
    # Add up each phase's iterations, points and seconds over the sampled bits
    sums = [[0.0, 0.0, 0.0] for _ in spans]
    group = len(spans) + 1
    for start in range(0, len(counts), group):
        marks = counts[start:start + group]
        for total, before, after in zip(sums, marks, marks[1:]):
            for index in range(3):
                total[index] += after[index] - before[index]
    return [tuple(value / len(SAMPLED_BITS) for value in total) for total in sums]


def run(ngspice_path: str, folder: Path, bench: ngspice.Bench, header: str, cells: str, control: list[str]) -> str:
    # Run the bench's circuit under another control block, as the runner's standalone deck
    deck = ngspice.standalone_deck(replace(bench, control=tuple(control)), header)
    ngspice.write_folder(folder, "profile.sp", deck, cells)
    done = subprocess.run([ngspice_path, "-b", "profile.sp"], cwd=folder, capture_output=True, text=True,
                          errors="replace")
    (folder / "profile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or any(ngspice.ERROR.search(line) for line in (done.stdout + done.stderr).splitlines()):
        raise ProfileError(f"{folder / 'profile.sp'}: ngspice failed (log {folder / 'profile.log'})")
    return done.stdout


def profile(bench: ngspice.Bench, header: str, cells: str, sizes: dict, folder: Path) -> dict:
    spans = phases(sizes)
    bit = benches.bit_ns(sizes)
    transient = next((line for line in bench.control if line.strip().startswith("tran ")), None)
    if transient is None:
        raise ProfileError(f"{bench.path}: no transient")
    binary = ngspice.check_ngspice()

    # Undisturbed run, whose time vector gives the points of each phase
    whole = run(binary, folder, bench, header, cells,
                [transient, "rusage traniter tranpoints trantime", "wrdata profile_time.txt v(ld)"])
    totals = read_counts(whole, 1)[0]
    times = read_times(folder / "profile_time.txt")
    points = points_by_phase(times, bit, spans)
    bits = round(times[-1] / bit)

    # Stopped run, whose counts at the phase boundaries give the iterations and time of each phase
    stopped = run(binary, folder, bench, header, cells, control(transient, bit, spans))
    counts = read_counts(stopped, len(SAMPLED_BITS) * (len(spans) + 1))
    shares = share(counts, spans)
    seconds = sum(value[2] for value in shares)
    found = [Phase(phase.name, phase.start_ns, phase.stop_ns, count / bits, shared[1], shared[0], shared[2] / seconds)
             for phase, count, shared in zip(spans, points, shares)]
    return {"phases": found, "iterations": totals[0], "points": totals[1], "seconds": totals[2], "bits": bits}


def table(found: dict) -> list[str]:
    lines = [f"{'phase':<24} {'from ns':>8} {'to ns':>8} {'points':>7} {'stopped':>8} {'iterations':>10} "
             f"{'per point':>9} {'time':>6}"]
    for phase in found["phases"]:
        per_point = phase.iterations / phase.stopped_points if phase.stopped_points else float("nan")
        lines.append(f"{phase.name:<24} {phase.start_ns:>8.2f} {phase.stop_ns:>8.2f} {phase.points:>7.1f} "
                     f"{phase.stopped_points:>8.1f} {phase.iterations:>10.1f} {per_point:>9.2f} {phase.seconds:>6.1%}")
    lines.append(f"whole run: {found['points']:.0f} time points, {found['iterations']:.0f} iterations, "
                 f"{found['seconds']:.1f} s of transient analysis over {found['bits']} bits")
    return lines
