"""Batch ngspice runner"""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack, contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from anaprint import kit as kits
from anaprint.design import ROOT, Corner, DesignError, all_corners, check_seeds

BUILD = ROOT / "build"
CELLS = ROOT / "cells"

# Simulator settings of signoff's runs, so that the runner and signoff read the same figures
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Markers that the worker deck echoes around each sample
SAMPLE_MARK = "runner_sample"
END_MARK = "runner_end"
NOMINAL = 0

# Guard against a hung ngspice, for each sample of a worker. Budgets are counts, never this.
TIMEOUT_S = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
TRAILER = re.compile(r"^(\s+\w+=\s*\S+)*\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|^\s*meas.*\bfailed!", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?", re.IGNORECASE)
ECHO_FIGURE = re.compile(r"^\s*echo\s+\"?\s*([A-Za-z_]\w*)\s*=", re.IGNORECASE)
MEAS_FIGURE = re.compile(r"^\s*meas(?:ure)?\s+\w+\s+([A-Za-z_]\w*)", re.IGNORECASE)
SEED_OPTION = re.compile(r"^\s*\.option\s+seed\s*=", re.IGNORECASE)
PRINT_FIGURE = re.compile(r"^\s*print\s+([A-Za-z_]\w*)\s*$", re.IGNORECASE)


class RunnerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    path: Path
    title: str
    circuit: tuple[str, ...]
    control: tuple[str, ...]
    cells: tuple[str, ...]
    figures: tuple[str, ...]


@dataclass(frozen=True)
class Sample:
    corner: Corner
    seed: int | None

    @property
    def label(self) -> str:
        return "nominal" if self.seed is None else f"seed {self.seed}"

    @property
    def folder_name(self) -> str:
        return "nominal" if self.seed is None else f"seed_{self.seed}"


@dataclass
class Result:
    bench: str
    corner: str
    seed: int | None
    figures: dict[str, list[float]]
    deck: Path
    log: Path
    cached: bool = False


@dataclass
class Setup:
    header: Callable[[Corner, int | None], str]
    netlist: Callable[[Bench], str]
    corners: dict[str, Corner] = field(default_factory=dict)
    defaults: list[str] | None = None


# Bench decks

def read_bench(path: Path) -> Bench:
    path = Path(path)
    if not path.is_file():
        raise RunnerError(f"bench deck {path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise RunnerError(f"bench deck {path}: the first line must be a title")

    # Sections
    marks = [line.strip().lower() for line in lines]
    if marks.count(".control") != 1 or marks.count(".endc") != 1:
        raise RunnerError(f"bench deck {path}: expected one .control block")
    start, stop = marks.index(".control"), marks.index(".endc")
    if stop < start or any(mark not in ("", ".end") and not mark.startswith("*") for mark in marks[stop + 1:]):
        raise RunnerError(f"bench deck {path}: nothing but .end may follow .endc")
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    control = [line for line in lines[start + 1:stop] if not re.match(r"^\s*set\s+num_threads\b", line)]

    # Refuse the deck's own models and cells, which the runner supplies
    for line in circuit:
        if INCLUDE.match(line):
            raise RunnerError(f"bench deck {path}: the runner supplies models and cells, so drop {line.strip()!r}")

    # Cells that the deck instantiates
    cells = []
    for line in join_continuations(circuit):
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            names = [token for token in tokens[1:] if "=" not in token]
            if names and names[-1] not in cells:
                cells.append(names[-1])

    # Figures that the deck prints
    figures = []
    for line in control:
        for pattern in (ECHO_FIGURE, MEAS_FIGURE, PRINT_FIGURE):
            match = pattern.match(line)
            if match and match.group(1).lower() != "error" and match.group(1) not in figures:
                figures.append(match.group(1))
    if not figures:
        raise RunnerError(f"bench deck {path}: prints no figure as 'name = number'")
    return Bench(path.stem, path, lines[0], tuple(circuit), tuple(control), tuple(cells), tuple(figures))


def join_continuations(lines) -> list[str]:
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


# Decks of samples and workers

# First lines of every standalone deck after its title
STANDALONE_NOTE = (
    "* One sample of the anaprint runner. Run it with `ngspice -b run.sp` in this folder, beside its",
    "* .spiceinit, whose ngbehavior=hsa the runner's draw depends on: elsewhere ngspice draws other",
    "* mismatch for the same seed.",
)


def standalone_deck(bench: Bench, header: str) -> str:
    lines = [bench.title, *STANDALONE_NOTE, header.rstrip("\n"), ".include cells.spice", *bench.circuit,
             ".control", "set num_threads=1", *bench.control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worker_deck(bench: Bench, header: str, seeds: list[int] | None) -> str:
    if seeds is None:
        loop = [f'echo "{SAMPLE_MARK} = {NOMINAL}"', *bench.control, f'echo "{END_MARK} = {NOMINAL}"']
    else:

        # Draw every sample afresh, the first one too, since setseed alone draws nothing new
        loop = [
            "foreach runner_seed " + " ".join(str(seed) for seed in seeds),
            "setseed $runner_seed",
            "mc_source",
            f'echo "{SAMPLE_MARK} = $runner_seed"',
            *bench.control,
            f'echo "{END_MARK} = $runner_seed"',
            "destroy all",
            "end",
        ]
    lines = [bench.title, header.rstrip("\n"), ".include cells.spice", *bench.circuit,
             ".control", "set num_threads=1", *loop, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def write_folder(folder: Path, deck_name: str, deck: str, cells: str) -> Path:
    write_atomic(folder / ".spiceinit", SPICEINIT)
    write_atomic(folder / "cells.spice", cells)
    write_atomic(folder / deck_name, deck)
    return folder / deck_name


# Log reading

def read_log(text: str, deck: Path, log: Path, seeds: list[int], figures: tuple[str, ...]) -> dict[int, dict]:
    where = f"{deck} (log {log})"
    expected = list(seeds)
    found: dict[int, dict] = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            sample = "" if current is None else f" in {label(current)}"
            raise RunnerError(f"{where}: ngspice error{sample} at line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, trailer = match.groups()
        if not TRAILER.match(trailer):
            raise RunnerError(f"{where}: garbled line {number}: {line.strip()}")
        try:
            number_value = float(value)
        except ValueError:
            raise RunnerError(f"{where}: garbled value of {name} at line {number}: {line.strip()}") from None

        # Sample marks
        if name == SAMPLE_MARK:
            if current is not None or not expected or number_value != expected[0]:
                raise RunnerError(f"{where}: garbled log, unexpected start of sample at line {number}")
            current = expected.pop(0)
            found[current] = {}
            continue
        if name == END_MARK:
            if current is None or number_value != current:
                raise RunnerError(f"{where}: garbled log, unexpected end of sample at line {number}")
            current = None
            continue

        if current is None:
            raise RunnerError(f"{where}: figure {name} outside any sample at line {number}")
        if not math.isfinite(number_value):
            raise RunnerError(f"{where}: {name} = {value} in {label(current)} is not a finite number")
        found[current].setdefault(name, []).append(number_value)

    # Completeness
    if current is not None or expected:
        missing = current if current is not None else expected[0]
        raise RunnerError(f"{where}: the log ends before {label(missing)} finished")
    for seed, values in found.items():
        for name in figures:
            if name not in values:
                raise RunnerError(f"{where}: {label(seed)} printed no {name}")
    return found


def sample_log(text: str, seed: int | None) -> str:
    # Cut one sample's lines out of a worker's log
    mark = NOMINAL if seed is None else seed
    lines, inside = [], False
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in (SAMPLE_MARK, END_MARK):
            try:
                found = float(match.group(2))
            except ValueError:
                raise RunnerError(f"garbled sample mark in a worker log: {line.strip()}") from None
            if found != mark:

                # Drop lines that another sample's mark cuts off from their own end
                inside = False
                continue
            if match.group(1) == END_MARK and inside:
                return "\n".join(lines) + "\n"
            inside = match.group(1) == SAMPLE_MARK
        elif inside:
            lines.append(line)
    raise RunnerError(f"the worker log holds no whole {label(mark)}")


def label(seed: int) -> str:
    return "nominal" if seed == NOMINAL else f"seed {seed}"


# Cache

class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.hashes: dict[tuple, str] = {}
        self.includes: dict[tuple, list[Path]] = {}
        self.guard = threading.Lock()

    def file_hash(self, path: Path) -> str:
        status = path.stat()
        token = (str(path), status.st_mtime_ns, status.st_size)
        with self.guard:
            if token in self.hashes:
                return self.hashes[token]
        digest = hashlib.sha256(path.read_bytes()).hexdigest()
        with self.guard:
            self.hashes[token] = digest
        return digest

    def included(self, path: Path) -> list[Path]:
        status = path.stat()
        token = (str(path), status.st_mtime_ns, status.st_size)
        with self.guard:
            if token in self.includes:
                return self.includes[token]
        found = includes_of(path.read_text(errors="replace"), path.parent)
        with self.guard:
            self.includes[token] = found
        return found

    def model_files(self, header: str) -> list[Path]:
        pending = includes_of(header, None)
        seen: list[Path] = []
        while pending:
            path = pending.pop(0)
            if path in seen:
                continue
            if not path.is_file():
                raise RunnerError(f"model file {path} is missing")
            seen.append(path)
            pending += self.included(path)
        return seen

    def key(self, deck: str, cells: str, header: str) -> str:
        digest = hashlib.sha256()
        for part in (SPICEINIT, deck, cells):
            digest.update(hashlib.sha256(part.encode()).digest())
        for path in self.model_files(header):
            digest.update(str(path).encode() + b"\0" + self.file_hash(path).encode())
        return digest.hexdigest()

    def get(self, key: str) -> dict | None:
        path = self.folder / f"{key}.json"
        if not path.is_file():
            return None
        try:
            return json.loads(path.read_text())
        except (OSError, json.JSONDecodeError):
            return None

    def put(self, key: str, entry: dict) -> None:
        write_atomic(self.folder / f"{key}.json", json.dumps(entry))

    @contextmanager
    def lock(self, key: str):
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / f"{key}.lock", "w") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)


def includes_of(text: str, folder: Path | None) -> list[Path]:
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        keyword, target, section = match.groups()

        # A .lib line with one word opens a section and loads no file
        if keyword.lower() == "lib" and section is None:
            continue
        path = Path(target.strip("\"'"))
        if not path.is_absolute():
            if folder is None:
                continue
            path = folder / path
        found.append(Path(os.path.normpath(path)))
    return found


# Setups

def kit_setup(design: dict, cells: Path = CELLS) -> Setup:
    kit = kits.get(design["kit"])

    # Take the project's cells from cells/, and leave the kit's devices to the models
    def netlist(bench: Bench) -> str:
        paths = [Path(cells) / f"{cell}.spice" for cell in bench.cells]
        return "".join(path.read_text() for path in paths if path.is_file())

    # Run the specification's corners unless the crossings are named
    return Setup(header=kit.header, netlist=netlist, corners=all_corners(design), defaults=list(design["corners"]))


def signoff_corner(environment: dict) -> Corner:
    """The corner that signoff names in a bench's environment."""
    try:
        return Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                      float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                      environment.get("SIGNOFF_RES", "typ"), environment.get("SIGNOFF_CAP", "typ"))
    except KeyError as error:
        raise RunnerError(f"signoff's variable {error.args[0]} is not set") from None
    except ValueError as error:
        raise RunnerError(f"signoff's corner variables are garbled ({error})") from None


def signoff_setup(environment: dict) -> Setup:
    corner = signoff_corner(environment)
    try:
        header_path = Path(environment["SIGNOFF_HEADER"])
        netlist_path = Path(environment["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise RunnerError(f"signoff's variable {error.args[0]} is not set") from None
    for path in (header_path, netlist_path):
        if not path.is_file():
            raise RunnerError(f"signoff's file {path} is missing")
    text = header_path.read_text()

    # Take signoff's header, and set the mismatch switch and the seed for each sample
    def header(corner: Corner, seed: int | None) -> str:
        lines = []
        for line in text.splitlines():
            if SEED_OPTION.match(line):
                continue
            if re.match(r"^\s*\.param\s+MC_MM_SWITCH\s*=", line, re.IGNORECASE):
                line = f".param MC_MM_SWITCH={0 if seed is None else 1}"
            lines.append(line)
        if seed is not None:
            lines.append(f".option seed={seed}")
        return "\n".join(lines) + "\n"

    return Setup(header=header, netlist=lambda bench: netlist_path.read_text(), corners={corner.name: corner})


# Progress

class ProgressBar:
    def __init__(self, label: str, unit: str = "samples", stream=None):
        self.label = label
        self.unit = unit
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty()
        self.shown = -1

    def __call__(self, done: int, total: int) -> None:
        filled = done * 30 // total
        text = f"anaprint {self.label}: [{'#' * filled}{'.' * (30 - filled)}] {done}/{total} {self.unit}"

        # Write a line for each tenth when the output is not a terminal
        if self.terminal:
            print("\r" + text, end="\n" if done == total else "", file=self.stream, flush=True)
        elif done * 10 // total > self.shown:
            self.shown = done * 10 // total
            print(text, file=self.stream, flush=True)


# Runs

def check_ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise RunnerError("ngspice is not on PATH")
    return path


def pick_corners(setup: Setup, names: list[str] | None) -> list[Corner]:
    if not names:
        names = setup.defaults if setup.defaults is not None else list(setup.corners)
    picked = []
    for name in names:
        if name not in setup.corners:
            known = ", ".join(setup.corners)
            raise RunnerError(f"corner {name!r} is not in the design file's corners or crossings (it has {known})")
        picked.append(setup.corners[name])
    return picked


def default_jobs() -> int:
    return len(os.sched_getaffinity(0))


def split(items: list, parts: int) -> list[list]:
    parts = max(1, min(parts, len(items)))
    size, extra = divmod(len(items), parts)
    chunks, start = [], 0
    for index in range(parts):
        stop = start + size + (1 if index < extra else 0)
        chunks.append(items[start:stop])
        start = stop
    return chunks


@dataclass
class Planned:
    sample: Sample
    deck: Path
    key: str
    result: Result | None = None


def run(bench_path: Path, setup: Setup, corners: list[str] | None = None, seeds: list[int] | None = None,
        jobs: int | None = None, build: Path = BUILD, timeout_s: float = TIMEOUT_S,
        progress: Callable[[int, int], None] | None = None, cache_folder: Path | None = None) -> list[Result]:
    ngspice = check_ngspice()
    bench = read_bench(bench_path)
    picked = pick_corners(setup, corners)
    if seeds is not None:
        try:
            check_seeds(list(seeds), "seed list")
        except DesignError as error:
            raise RunnerError(str(error)) from None
    jobs = jobs or default_jobs()
    if jobs < 1:
        raise RunnerError(f"the worker count must be 1 or more, got {jobs}")
    cache = Cache(Path(cache_folder) if cache_folder else Path(build) / "cache")
    cells = setup.netlist(bench)
    runs = Path(build) / "runs" / bench.name

    # Standalone deck of every sample
    plan: list[Planned] = []
    for corner in picked:
        for seed in (seeds if seeds is not None else [None]):
            header = setup.header(corner, seed)
            deck = standalone_deck(bench, header)
            folder = runs / corner.name / Sample(corner, seed).folder_name
            path = write_folder(folder, "run.sp", deck, cells)
            plan.append(Planned(Sample(corner, seed), path, cache.key(deck, cells, header)))

    # Cached samples
    total = len(plan)
    done = [0]
    guard = threading.Lock()

    def advance(count: int = 1) -> None:
        with guard:
            done[0] += count
            if progress:
                progress(done[0], total)

    for item in plan:
        item.result = cached_result(cache, item, bench)
    advance(sum(1 for item in plan if item.result is not None))

    # Share the rest among the workers, one corner each
    waiting = [item for item in plan if item.result is None]
    tasks = []
    for corner in picked:
        items = [item for item in waiting if item.sample.corner == corner]
        if not items:
            continue
        if seeds is None:
            tasks.append(items)
            continue
        tasks += split(items, round(jobs * len(items) / len(waiting)))

    def work(items: list[Planned]) -> None:
        with ExitStack() as stack:
            for item in sorted(items, key=lambda item: item.key):
                stack.enter_context(cache.lock(item.key))

            # Take what a parallel run made while this one waited
            todo = []
            for item in items:
                item.result = cached_result(cache, item, bench)
                if item.result is None:
                    todo.append(item)
                else:
                    advance()
            if todo:
                run_worker(ngspice, bench, setup, todo, cells, runs, cache, timeout_s, advance)

    if tasks:
        with ThreadPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
            futures = [pool.submit(work, items) for items in tasks]
            errors = []
            for future in futures:
                try:
                    future.result()
                except RunnerError as error:
                    errors.append(error)
            if errors:
                raise errors[0]
    return [item.result for item in plan]


def cached_result(cache: Cache, item: Planned, bench: Bench) -> Result | None:
    entry = cache.get(item.key)
    if entry is None:
        return None
    return Result(bench.name, item.sample.corner.name, item.sample.seed, entry["figures"],
                  item.deck, Path(entry["log"]), cached=True)


def run_worker(ngspice: str, bench: Bench, setup: Setup, items: list[Planned], cells: str, runs: Path,
               cache: Cache, timeout_s: float, advance: Callable[[], None]) -> None:
    corner = items[0].sample.corner
    nominal = items[0].sample.seed is None
    seeds = None if nominal else [item.sample.seed for item in items]
    name = "worker_nominal" if nominal else f"worker_{seeds[0]}-{seeds[-1]}"
    folder = runs / corner.name / name
    header = setup.header(corner, None if nominal else seeds[0])

    # Leave the seed to the loop's setseed
    if not nominal:
        header = "\n".join(line for line in header.splitlines() if not SEED_OPTION.match(line))
    deck = write_folder(folder, "worker.sp", worker_deck(bench, header, seeds), cells)
    log = folder / "run.log"

    # Run ngspice, counting finished samples from its output
    command = [ngspice, "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL", *command]
    lines = []
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", start_new_session=True)
        limit = timeout_s * len(items)
        hung = threading.Event()

        def stop() -> None:
            hung.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(limit, stop)
        timer.start()
        try:
            for line in process.stdout:
                handle.write(line)
                lines.append(line)
                if line.startswith(END_MARK):
                    advance()
            code = process.wait()
        finally:
            timer.cancel()
    if hung.is_set():
        raise RunnerError(f"{deck} (log {log}): ngspice hung and was stopped after {limit:g} s")
    if code != 0:
        raise RunnerError(f"{deck} (log {log}): ngspice exited with code {code}")

    found = read_log("".join(lines), deck, log, seeds if seeds is not None else [NOMINAL], bench.figures)
    for item in items:
        figures = found[NOMINAL if nominal else item.sample.seed]
        item.result = Result(bench.name, corner.name, item.sample.seed, figures, item.deck, log)
        cache.put(item.key, {"figures": figures, "deck": str(item.deck), "log": str(log)})
