"""Design file and sizes"""

from dataclasses import dataclass
from pathlib import Path

import yaml

from anaprint import kit as kits

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "designs" / "idtile" / "idtile.yaml"
SIZES_FILE = ROOT / "designs" / "idtile" / "sizes.yaml"

DESIGN_KEYS = {"kit", "specification", "bounds", "counts", "corners", "crossings", "seeds", "simulation", "optimiser"}
SPEC_KEYS = {"name", "figure", "min", "max", "stretch"}

# Entries held to the kit's smallest device as well as to the bounds
KIT_MINIMUM = {
    "array.cell_width_um": ("nfet", "width"),
    "array.cell_length_um": ("nfet", "length"),
    "mux.length_um": ("nfet", "length"),
    "mux.column_nfet_width_um": ("nfet", "width"),
    "mux.column_pfet_width_um": ("pfet", "width"),
    "mux.row_nfet_width_um": ("nfet", "width"),
    "mux.row_pfet_width_um": ("pfet", "width"),
    "load.width_um": ("load", "width"),
    "load.length_um": ("load", "length"),
    "bias.reference_width_um": ("nfet", "width"),
    "bias.reference_length_um": ("load", "length"),
    "bias.divider_unit_length_um": ("load", "length"),
    "comparator.sampling_side_um": ("capacitor", "width"),
    "comparator.shunt_side_um": ("capacitor", "width"),
    "comparator.output_side_um": ("capacitor", "width"),
    "comparator.switch_width_um": ("pfet", "width"),
    "comparator.pair_width_um": ("nfet", "width"),
    "comparator.pair_length_um": ("nfet", "length"),
    "comparator.mirror_width_um": ("pfet_lvt", "width"),
    "comparator.mirror_length_um": ("pfet_lvt", "length"),
    "comparator.tail_width_um": ("nfet", "width"),
    "comparator.latch_input_width_um": ("nfet", "width"),
    "comparator.latch_input_length_um": ("nfet", "length"),
    "comparator.latch_width_um": ("pfet", "width"),
}


CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}

# Transient decks, each with its own simulator settings, and the tight run that they were chosen against
SIMULATED_DECKS = ("settle", "sweep", "reference", "offset", "scan", "threshold", "tight")
SETTING_KEYS = {"step_ns", "maximum_step_ns", "options"}
NUMERIC_OPTIONS = {"reltol", "abstol", "vntol", "chgtol", "trtol"}
METHODS = {"trap", "gear"}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_yaml(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: not readable as YAML ({error})") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: expected a mapping at the top level")
    return data


def flatten(data: dict, prefix: str = "") -> dict:
    flat = {}
    for key, value in data.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            flat.update(flatten(value, name + "."))
        else:
            flat[name] = value
    return flat


def load_design(path: Path = DESIGN_FILE) -> dict:
    design = read_yaml(path)

    # Keys
    missing = DESIGN_KEYS - design.keys()
    if missing:
        raise DesignError(f"{path}: missing entry {sorted(missing)[0]}")
    unknown = design.keys() - DESIGN_KEYS
    if unknown:
        raise DesignError(f"{path}: unknown entry {sorted(unknown)[0]}")
    kits.get(design["kit"])

    # Specification rows
    for row in design["specification"]:
        if not isinstance(row, dict) or "name" not in row or "figure" not in row:
            raise DesignError(f"{path}: specification row without name or figure: {row!r}")
        unknown = row.keys() - SPEC_KEYS
        if unknown:
            raise DesignError(f"{path}: specification row {row['name']}: unknown entry {sorted(unknown)[0]}")
        if "min" not in row and "max" not in row:
            raise DesignError(f"{path}: specification row {row['name']} has no limit")

    # Bounds
    for name, bound in design["bounds"].items():
        if (not isinstance(bound, list) or len(bound) != 2
                or not all(is_number(value) for value in bound) or bound[0] > bound[1]):
            raise DesignError(f"{path}: bounds of {name} must be [low, high], got {bound!r}")

    # Counts, which take whole numbers only
    counts = design["counts"]
    if not isinstance(counts, list) or not all(isinstance(name, str) for name in counts):
        raise DesignError(f"{path}: counts must be a list of entries of the bounds")
    for name in counts:
        if name not in design["bounds"]:
            raise DesignError(f"{path}: count {name} has no bounds")
        if not all(isinstance(value, int) for value in design["bounds"][name]):
            raise DesignError(f"{path}: bounds of the count {name} must be whole numbers, got {design['bounds'][name]!r}")

    design["corners"] = read_corners(design["corners"], path)
    design["crossings"] = read_corners(design["crossings"], path)
    for name in design["crossings"]:
        if name in design["corners"]:
            raise DesignError(f"{path}: crossing {name} has the name of a corner")
    check_seeds(design["seeds"], f"{path}: seeds")
    check_simulation(design["simulation"], path)
    return design


def check_simulation(simulation, path) -> None:
    if not isinstance(simulation, dict):
        raise DesignError(f"{path}: simulation must be a mapping of decks")
    for name in SIMULATED_DECKS:
        if name not in simulation:
            raise DesignError(f"{path}: simulation: missing entry {name}")
    for name, settings in simulation.items():
        where = f"{path}: simulation: {name}"
        if name not in SIMULATED_DECKS:
            raise DesignError(f"{path}: simulation: unknown deck {name}")
        if not isinstance(settings, dict):
            raise DesignError(f"{where} must be a mapping")
        unknown = settings.keys() - SETTING_KEYS
        if unknown:
            raise DesignError(f"{where}: unknown entry {sorted(unknown)[0]}")
        for key in ("step_ns", "maximum_step_ns"):
            if key not in settings:
                raise DesignError(f"{where}: missing entry {key}")
            if not is_number(settings[key]) or settings[key] <= 0:
                raise DesignError(f"{where}: {key} must be a positive number, got {settings[key]!r}")
        if settings["step_ns"] > settings["maximum_step_ns"]:
            raise DesignError(f"{where}: step_ns exceeds maximum_step_ns")
        options = settings.get("options", {})
        if not isinstance(options, dict):
            raise DesignError(f"{where}: options must be a mapping")
        for option, value in options.items():
            if option == "method":
                if value not in METHODS:
                    raise DesignError(f"{where}: method must be one of {sorted(METHODS)}, got {value!r}")
            elif option not in NUMERIC_OPTIONS:
                raise DesignError(f"{where}: unknown option {option}")
            elif not is_number(value) or value <= 0:
                raise DesignError(f"{where}: option {option} must be a positive number, got {value!r}")


def all_corners(design: dict) -> dict:
    return {**design["corners"], **design["crossings"]}


def read_corners(rows, path) -> dict:
    if not isinstance(rows, list) or not rows:
        raise DesignError(f"{path}: corners must be a list of corners")
    corners = {}
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise DesignError(f"{path}: corner without a name: {row!r}")
        name = row["name"]
        unknown = row.keys() - CORNER_KEYS
        if unknown:
            raise DesignError(f"{path}: corner {name}: unknown entry {sorted(unknown)[0]}")
        for key in ("process", "vdd", "temp"):
            if key not in row:
                raise DesignError(f"{path}: corner {name}: missing entry {key}")
        for key in ("vdd", "temp"):
            if not is_number(row[key]):
                raise DesignError(f"{path}: corner {name}: {key} must be a number, got {row[key]!r}")
        if name in corners:
            raise DesignError(f"{path}: corner {name} appears twice")
        corners[name] = Corner(**row)
    return corners


def check_seeds(seeds, what: str) -> list[int]:
    if not isinstance(seeds, list) or not seeds:
        raise DesignError(f"{what}: expected a list of seeds, got {seeds!r}")
    seen = set()
    for seed in seeds:
        if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
            raise DesignError(f"{what}: seed {seed!r} is not a whole number of 1 or more")
        if seed in seen:
            raise DesignError(f"{what}: seed {seed} appears twice")
        seen.add(seed)
    return seeds


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_sizes(path: Path = SIZES_FILE, design: dict | None = None) -> dict:
    return check_sizes(read_yaml(path), design, path)


def check_sizes(sizes: dict, design: dict | None = None, path: Path | str = "sizes") -> dict:
    design = design if design is not None else load_design()
    if not isinstance(sizes, dict):
        raise DesignError(f"{path}: expected a mapping at the top level")
    if "kit" not in sizes:
        raise DesignError(f"{path}: missing entry kit")
    kit = kits.get(sizes["kit"])
    flat = flatten({key: value for key, value in sizes.items() if key != "kit"})
    bounds = design["bounds"]

    # Names
    for name in flat:
        if name not in bounds:
            raise DesignError(f"{path}: unknown entry {name}")
    for name in bounds:
        if name not in flat:
            raise DesignError(f"{path}: missing entry {name}")

    # Values
    for name, value in flat.items():
        if not is_number(value):
            raise DesignError(f"{path}: {name} must be a number, got {value!r}")
        if name in design["counts"] and not isinstance(value, int):
            raise DesignError(f"{path}: {name} is a count and must be a whole number, got {value!r}")
        low, high = bounds[name]
        if not low <= value <= high:
            raise DesignError(f"{path}: {name} = {value} is outside its bounds [{low}, {high}]")
        if name in KIT_MINIMUM:
            role, dimension = KIT_MINIMUM[name]
            device = kit.device(role)
            least = device.min_width_um if dimension == "width" else device.min_length_um
            if value < least:
                raise DesignError(f"{path}: {name} = {value} is below the {device.name} minimum {dimension} of {least} um")
    return sizes
