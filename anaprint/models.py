"""Hand models"""

import hashlib
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from anaprint import design, equations, netlist
from anaprint import kit as kits


class ModelError(ValueError):
    pass


SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

# Dot cards that carry nothing of the circuit's capacitance
IGNORED_CARDS = {".param", ".option", ".options", ".temp", ".end", ".model", ".lib", ".global",
                 ".title", ".save", ".tran", ".ac", ".dc", ".op", ".ic", ".nodeset", ".meas",
                 ".measure", ".print", ".probe", ".func", ".csparam"}
SOURCES = "vibefgh"
SUPPLIES = {"vdd", "vss", "0", "gnd"}

# Settling band of the specification's settling row
BAND_MV = 1

# Widest ratio of the measured mux on-resistance to the equation model's that the post model
# accepts. Outside it the drop over the load current is no measure of the switches, as with a
# nearly-off cell.
RON_PLAUSIBLE = 3.0


def spice_number(text: str) -> float:
    match = NUMBER.match(text.lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


@dataclass
class Element:
    name: str
    nodes: list[str]
    cell: str = ""
    value: float | None = None
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)


@dataclass
class Leaf:
    kind: str
    name: str
    nodes: list[str]
    value: float = 0.0
    parameters: dict = field(default_factory=dict)


def logical_lines(path: Path, folder: Path, title: bool) -> list[tuple[str, int, str]]:
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    raw = path.read_text().splitlines()
    if title:
        raw = raw[1:]
    start = 2 if title else 1
    lines = []
    in_control = False
    for number, text in enumerate(raw, start):
        text = text.split(";")[0].rstrip()
        stripped = text.strip()
        word = stripped.split()[0].lower() if stripped else ""

        # Skip comments and the control block
        if not stripped or stripped.startswith("*"):
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".endc":
            in_control = False
            continue
        if in_control:
            continue

        # Join continuations
        if stripped.startswith("+"):
            if not lines:
                raise ModelError(f"{path}:{number}: continuation with no line before it")
            where, first, previous = lines[-1]
            lines[-1] = (where, first, previous + " " + stripped[1:])
            continue

        # Follow includes inside the run folder
        if word == ".include":
            parts = stripped.split(None, 1)
            if len(parts) != 2:
                raise ModelError(f"{path}:{number}: .include without a file")
            target = Path(parts[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if folder.resolve() in target.resolve().parents:
                lines += logical_lines(target, folder, title=False)
            continue
        lines.append((str(path), number, stripped))
    if in_control:
        raise ModelError(f"{path}: .control without .endc")
    return lines


def parse_element(where: str, text: str) -> Element | None:
    tokens = text.lower().split()
    name = tokens[0]
    letter = name[0]
    positional = [token for token in tokens[1:] if "=" not in token]

    # Sources feed the bench and add no capacitance
    if letter in SOURCES:
        if len(positional) < 2:
            raise ModelError(f"{where}: source {name} with fewer than two nodes")
        return None

    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ModelError(f"{where}: garbled parameter {token!r}")
            try:
                parameters[key] = spice_number(value)
            except ModelError as error:
                raise ModelError(f"{where}: {key} is {error}") from None
    if letter in "cr":
        if len(positional) == 3:
            try:
                value = spice_number(positional[2])
            except ModelError as error:
                raise ModelError(f"{where}: value of {name} is {error}") from None
        elif len(positional) == 2 and letter in parameters:
            value = parameters[letter]
        else:
            raise ModelError(f"{where}: {name} needs two nodes and a value")
        return Element(name, positional[:2], value=value * parameters.get("m", 1.0))
    if letter in "xm":
        if len(positional) < 2:
            raise ModelError(f"{where}: instance {name} without nodes or cell")
        return Element(name, positional[:-1], cell=positional[-1], parameters=parameters)
    raise ModelError(f"{where}: unsupported element {name}")


def read_netlist(path: Path, folder: Path | None = None) -> tuple[list[Element], dict]:
    path = Path(path)
    folder = Path(folder) if folder is not None else path.parent
    top: list[Element] = []
    subcircuits: dict[str, Subcircuit] = {}
    current: Subcircuit | None = None
    for file, number, text in logical_lines(path, folder, title=True):
        where = f"{file}:{number}"
        word = text.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ModelError(f"{where}: .subckt inside {current.name}")
            tokens = [token for token in text.lower().split()[1:] if "=" not in token]
            if not tokens:
                raise ModelError(f"{where}: .subckt without a name")
            current = Subcircuit(tokens[0], tokens[1:])
        elif word == ".ends":
            if current is None:
                raise ModelError(f"{where}: .ends without .subckt")
            # Keep the first definition, as ngspice does
            subcircuits.setdefault(current.name, current)
            current = None
        elif word.startswith("."):
            if word not in IGNORED_CARDS:
                raise ModelError(f"{where}: unknown card {word}")
        else:
            element = parse_element(where, text)
            if element is not None:
                (current.elements if current is not None else top).append(element)
    if current is not None:
        raise ModelError(f"{path}: .subckt {current.name} has no .ends")
    return top, subcircuits


def flatten(elements: list[Element], subcircuits: dict, kit: kits.Kit,
            prefix: str = "", mapping: dict | None = None, depth: int = 0) -> list[Leaf]:
    if depth > 32:
        raise ModelError(f"subcircuits nest deeper than 32 levels at {prefix}")
    mapping = mapping or {}
    roles = {kit.device(role).name: role for role in ("nfet", "pfet", "load")}

    def node(name: str) -> str:
        if name in mapping:
            return mapping[name]
        return name if name in SUPPLIES or not prefix else prefix + name

    leaves = []
    for element in elements:
        nodes = [node(name) for name in element.nodes]
        name = prefix + element.name
        if not element.cell:
            leaves.append(Leaf("capacitor" if element.name[0] == "c" else "resistor", name, nodes, element.value))
        elif element.cell in subcircuits:
            cell = subcircuits[element.cell]
            if len(cell.ports) != len(nodes):
                raise ModelError(f"{name}: {len(nodes)} nodes for {cell.name}, which has {len(cell.ports)} ports")
            leaves += flatten(cell.elements, subcircuits, kit, name + ".",
                              dict(zip(cell.ports, nodes)), depth + 1)
        elif element.cell in roles:
            role = roles[element.cell]
            count = 3 if role == "load" else 4
            if len(nodes) != count:
                raise ModelError(f"{name}: {element.cell} needs {count} nodes, got {len(nodes)}")
            for key in ("w", "l") if role != "load" else ("l",):
                if key not in element.parameters:
                    raise ModelError(f"{name}: {element.cell} without {key}")
                if not 0.01 <= element.parameters[key] <= 1000:
                    raise ModelError(f"{name}: {key} = {element.parameters[key]} is not a size in um")
            leaves.append(Leaf(role, name, nodes, parameters=element.parameters))
        else:
            raise ModelError(f"{name}: unknown subcircuit {element.cell}")
    return leaves


def on_gates(address: int, columns: int) -> tuple[set, set]:
    row, column = divmod(address, columns)
    return {f"col{column}", f"row{row}"}, {f"col{column}_n", f"row{row}_n"}


def is_on(leaf: Leaf, high: set, low: set) -> bool:
    gate = leaf.nodes[1] if leaf.kind in ("nfet", "pfet") else None
    return (leaf.kind == "nfet" and gate in high) or (leaf.kind == "pfet" and gate in low)


def selected_path(leaves: list[Leaf], address: int, columns: int, start: str = "ld") -> set:
    high, low = on_gates(address, columns)
    links = []
    for leaf in leaves:
        if leaf.kind == "resistor":
            links.append((leaf.nodes[0], leaf.nodes[1]))
        elif is_on(leaf, high, low):
            links.append((leaf.nodes[0], leaf.nodes[2]))
    path = {start}
    grown = True
    while grown:
        grown = False
        for a, b in links:
            for here, there in ((a, b), (b, a)):
                if here in path and there not in path and there not in SUPPLIES:
                    path.add(there)
                    grown = True
    return path


def node_capacitance(leaves: list[Leaf], path: set, address: int, columns: int,
                     kit: kits.Kit, process: str, vdd: float, level_v: float) -> float:
    high, low = on_gates(address, columns)
    load = kit.load()
    load_width = kit.device("load").min_width_um
    total = 0.0
    for leaf in leaves:

        # Explicit capacitors with one plate on the path
        if leaf.kind == "capacitor":
            if (leaf.nodes[0] in path) != (leaf.nodes[1] in path):
                total += leaf.value

        # Substrate capacitance of the load's end on the path
        elif leaf.kind == "load":
            for end in leaf.nodes[:2]:
                if end in path:
                    total += load.end_capacitance(leaf.parameters["l"], load_width)

        # Junction and overlap of each transistor terminal on the path
        elif leaf.kind in ("nfet", "pfet"):
            coefficients = kit.mos_capacitance(leaf.kind, process)
            width = leaf.parameters["w"]
            count = leaf.parameters.get("m", 1.0)
            reverse = level_v if leaf.kind == "nfet" else vdd - level_v
            drain, source = leaf.nodes[0], leaf.nodes[2]
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal in path:
                    junction = coefficients.junction(leaf.parameters.get(area, 0.0),
                                                     leaf.parameters.get(perimeter, 0.0), width, max(reverse, 0.0))
                    total += count * (junction + coefficients.overlap_capacitance(width))

            # Add the channel of a switch that is on along the path
            if drain in path and source in path and is_on(leaf, high, low):
                total += count * coefficients.channel(width, leaf.parameters["l"])
    return total


def load_resistance(leaves: list[Leaf], kit: kits.Kit, node: str = "ld") -> float:
    loads = [leaf for leaf in leaves if leaf.kind == "load" and node in leaf.nodes[:2]]
    if len(loads) != 1:
        raise ModelError(f"{len(loads)} load resistors on {node}, expected one")
    return kit.load().resistance(loads[0].parameters["l"], kit.device("load").min_width_um)


def hand_tau(mux_ron: float, load: float, node: float) -> float:
    return (mux_ron + load) * node


def hand_settle(tau: float, step_mv: float) -> float:
    if step_mv <= BAND_MV:
        raise ModelError(f"a step of {step_mv} mV does not leave the {BAND_MV} mV band")
    return tau * math.log(step_mv / BAND_MV)


STEP_REQUIRED = ("address", "t_settle_ns", "excursion_mv", "level_mv", "ld_v", "mux_ron_kohm")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def read_steps(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such run log")
    steps: list[dict] = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if text.lower().startswith("error"):
            raise ModelError(f"{path}:{number}: {text}")
        match = FIGURE.match(text)
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} = {value}")
        if name == "address":
            steps.append({})
        elif not steps:
            if name in STEP_REQUIRED or name == "tau_ns":
                raise ModelError(f"{path}:{number}: {name} before any address")
            continue
        if name in steps[-1]:
            raise ModelError(f"{path}:{number}: {name} twice for one step")
        steps[-1][name] = value
    if not steps:
        raise ModelError(f"{path}: no settle step printed")
    for index, step in enumerate(steps, 1):
        missing = [name for name in STEP_REQUIRED if name not in step]
        if missing:
            raise ModelError(f"{path}: step {index} has no {missing[0]}")
    return steps


def cell_shift(fit, corner: str, sizes: dict, drain_v: float, current_a: float) -> float:
    gate_v = sizes["bias"]["gate_v"]
    width, length = sizes["array"]["cell_width_um"], sizes["array"]["cell_length_um"]

    # Bisect the threshold shift at which the equation model carries the measured current
    low, high = -0.5, 0.5
    for _ in range(50):
        middle = (low + high) / 2
        if equations.cell_current(fit, corner, gate_v, drain_v, width, length, middle) > current_a:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def output_resistance(fit, corner: str, sizes: dict, drain_v: float, shift_v: float) -> float:
    gate_v = sizes["bias"]["gate_v"] - shift_v
    return equations.cell_ro(fit, corner, gate_v, drain_v, sizes["array"]["cell_width_um"], sizes["array"]["cell_length_um"])


def checked_ron(fit, corner: str, sizes: dict, step: dict, current_a: float) -> float:
    address = int(step["address"])
    measured = step["mux_ron_kohm"] * 1e3
    if measured <= 0:
        raise ModelError(f"address {address}: mux_ron_kohm = {step['mux_ron_kohm']:g} is not positive")
    model = equations.mux_resistance_below(fit, corner, sizes, step["ld_v"], current_a)
    if not 1 / RON_PLAUSIBLE <= measured / model <= RON_PLAUSIBLE:
        raise ModelError(f"address {address}: mux_ron_kohm = {step['mux_ron_kohm']:g} is implausible against the "
                         f"equation model's {model / 1e3:.4g} kOhm at LD {step['ld_v']:g} V")
    return measured


def settle_figures(folder: Path, sizes: dict, process: str, vdd: float, corner: str | None = None,
                   fit=None) -> list[str]:
    folder = Path(folder)
    kit = kits.get(sizes["kit"])
    columns = sizes["array"]["columns"]
    steps = read_steps(folder / "run.log")
    top, subcircuits = read_netlist(folder / "run.sp", folder)
    leaves = flatten(top, subcircuits, kit)
    load = load_resistance(leaves, kit)

    lines = [f"load_kohm = {load / 1e3:.6g}"]
    for step in steps:
        address = int(step["address"])
        path = selected_path(leaves, address, columns)
        if len(path) < 3:
            raise ModelError(f"address {address}: no selected path from LD through the mux")
        node = node_capacitance(leaves, path, address, columns, kit, process, vdd, step["ld_v"])
        current = (vdd - step["ld_v"]) / load
        drain_v = step["ld_v"] - current * step["mux_ron_kohm"] * 1e3
        ron = checked_ron(fit, corner, sizes, step, current) if fit is not None else step["mux_ron_kohm"] * 1e3
        tau = hand_tau(ron, load, node)
        settle = hand_settle(tau, max(step["excursion_mv"], step["level_mv"]))
        lines += [f"node_ff = {node * 1e15:.6g}",
                  f"hand_tau_ns = {tau * 1e9:.6g}",
                  f"hand_t_settle_ns = {settle * 1e9:.6g}"]

        # Give the fuller form beside the specification's, with the cell's output resistance
        if fit is not None:
            shift = cell_shift(fit, corner, sizes, drain_v, current)
            ro = output_resistance(fit, corner, sizes, drain_v, shift)
            fuller = equations.tau_fuller(ron, load, ro, node)
            lines += [f"ro_kohm = {ro / 1e3:.6g}", f"fuller_tau_ns = {fuller * 1e9:.6g}"]
        if "tau_ns" in step:
            lines.append(f"tau_ratio = {step['tau_ns'] / (tau * 1e9):.6g}")
            if fit is not None:
                lines.append(f"fuller_ratio = {step['tau_ns'] / (fuller * 1e9):.6g}")
    return lines


def read_figures(path: Path, names: tuple[str, ...]) -> dict:
    if not path.is_file():
        raise ModelError(f"{path}: no such log")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip().lower().startswith("error"):
            raise ModelError(f"{path}:{number}: {line.strip()}")
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: {match.group(1)} is not finite")
            if match.group(1) in found:
                raise ModelError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = value
    for name in names:
        if name not in found:
            raise ModelError(f"{path}: no {name} in the log")
    return found


def offset_figures(folder: Path, sizes: dict, process: str, vdd: float, corner: str, fit) -> list[str]:
    kit = kits.get(sizes["kit"])
    figures = read_figures(Path(folder) / "run.log", ("x_v", "residual_offset_mv"))
    if figures["residual_offset_mv"] <= 0:
        raise ModelError(f"residual_offset_mv = {figures['residual_offset_mv']:g} is not positive, while the storage "
                         "switch, a pfet, can only leave positive charge on X")
    hand = equations.residual_offset(fit, corner, kit, process, sizes, figures["x_v"], vdd)
    hand_mv = hand["offset_v"] * 1e3
    return [f"switch_overdrive_v = {hand['overdrive_v']:.6g}",
            f"injected_fc = {hand['charge_c'] * 1e15:.6g}",
            f"stored_node_ff = {hand['node_f'] * 1e15:.6g}",
            f"hand_offset_mv = {hand_mv:.6g}",
            f"residual_ratio = {figures['residual_offset_mv'] / hand_mv:.6g}"]


# Threshold search of the threshold bench: a bisection over a fixed count of trials after each
# preceding step, which narrows a span of twice THRESHOLD_SPAN_MV to THRESHOLD_RESOLUTION_MV
THRESHOLD_SPAN_MV = 32
THRESHOLD_TRIALS = 8
THRESHOLD_RESOLUTION_MV = 2 * THRESHOLD_SPAN_MV / 2 ** THRESHOLD_TRIALS
EDGES = (1, -1)
TRIAL_FIGURES = ("edge", "trial_mv", "step_mv", "bit")
THRESHOLD_FIGURES = ("threshold_rise_mv", "threshold_fall_mv", "threshold_mv", "memory_mv")

# Agreement of a figure that the deck prints with the one that this model finds again
PRINTED_MV = 1e-3


def read_trials(path: Path) -> tuple[list[dict], dict]:
    if not path.is_file():
        raise ModelError(f"{path}: no such log")
    trials, found, pending = [], {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip().lower().startswith("error"):
            raise ModelError(f"{path}:{number}: {line.strip()}")
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in TRIAL_FIGURES + THRESHOLD_FIGURES:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        if name in THRESHOLD_FIGURES:
            if name in found:
                raise ModelError(f"{path}:{number}: {name} is printed twice")
            found[name] = value
            continue

        # Take the four lines of a trial in their order
        expected = TRIAL_FIGURES[len(pending)]
        if name != expected:
            raise ModelError(f"{path}:{number}: {name} where the trial's {expected} was due")
        pending[name] = value
        if len(pending) == len(TRIAL_FIGURES):
            trials.append(pending)
            pending = {}
    if pending:
        raise ModelError(f"{path}: the log ends inside a trial")
    for name in THRESHOLD_FIGURES:
        if name not in found:
            raise ModelError(f"{path}: no {name} in the log")
    return trials, found


def edge_threshold(trials: list[dict], edge: int, span_mv: float = THRESHOLD_SPAN_MV) -> float:
    name = "rise" if edge > 0 else "fall"
    low, high = -span_mv, span_mv
    zero = one = None
    for index, trial in enumerate(trials, 1):
        if trial["edge"] != edge:
            raise ModelError(f"trial {index} after the {name} is marked edge {trial['edge']:g}")
        middle = (low + high) / 2
        if abs(trial["trial_mv"] - middle) > PRINTED_MV:
            raise ModelError(f"trial {index} after the {name} asked for {trial['trial_mv']:g} mV, "
                             f"where the bisection gives {middle:g} mV")
        if trial["bit"] == 1:
            high, one = middle, trial["step_mv"]
        elif trial["bit"] == 0:
            low, zero = middle, trial["step_mv"]
        else:
            raise ModelError(f"trial {index} after the {name} gave bit {trial['bit']:g}, neither 0 nor 1")
    if zero is None or one is None:
        seen = "a rise" if zero is None else "a fall"
        raise ModelError(f"every trial after the {name} read as {seen}, so the threshold lies outside "
                         f"+-{span_mv:g} mV")
    if high - low > THRESHOLD_RESOLUTION_MV + 1e-9:
        raise ModelError(f"the search after the {name} ended {high - low:g} mV wide, wider than "
                         f"{THRESHOLD_RESOLUTION_MV:g} mV")
    return (zero + one) / 2


def threshold_search(path: Path, trials_per_edge: int = THRESHOLD_TRIALS) -> dict:
    trials, printed = read_trials(path)
    if len(trials) != len(EDGES) * trials_per_edge:
        raise ModelError(f"{path}: {len(trials)} trials, not {len(EDGES) * trials_per_edge}")
    rise = edge_threshold(trials[:trials_per_edge], EDGES[0])
    fall = edge_threshold(trials[trials_per_edge:], EDGES[1])
    worse = fall if abs(fall) > abs(rise) else rise
    found = {"threshold_rise_mv": rise, "threshold_fall_mv": fall, "threshold_mv": worse,
             "memory_mv": abs(rise - fall)}
    for name, value in found.items():
        if abs(printed[name] - value) > PRINTED_MV:
            raise ModelError(f"{path}: the deck printed {name} = {printed[name]:g}, where its trials give {value:g}")
    return found


def threshold_figures(folder: Path, sizes: dict, process: str, vdd: float, corner: str, fit) -> list[str]:
    kit = kits.get(sizes["kit"])
    threshold_search(Path(folder) / "run.log")
    hand = equations.threshold(fit, corner, kit, process, sizes, equations.reference_level(sizes, vdd), vdd)
    return [f"preamplifier_gain = {hand['gain']:.6g}",
            f"coupling = {hand['coupling']:.6g}",
            f"output_residue_mv = {hand['residue_v'] * 1e3:.6g}",
            f"latch_sigma_mv = {hand['latch_sigma_v'] * 1e3:.6g}",
            f"hand_threshold_mv = {hand['mean_v'] * 1e3:.6g}",
            f"hand_threshold_sigma_mv = {hand['sigma_v'] * 1e3:.6g}"]


# Headroom of the preamplifier in storage

VDSAT_FILE = design.ROOT / "designs" / "idtile" / "vdsat.yaml"
CORE_NETLIST = design.ROOT / "cells" / "idcore.spice"
SATURATED_NAMES = tuple(name for name, *_ in netlist.SATURATED)
HEADROOM_FIGURES = ("vref_v", "x_less_xr_mv", *(f"vds_{name}_mv" for name in SATURATED_NAMES))

# Least margin of VDS over VDSAT of the project's headroom row
HEADROOM_MV = 50


def netlist_hash(path: Path = CORE_NETLIST) -> str:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def load_vdsat(path: Path = VDSAT_FILE, netlist_path: Path = CORE_NETLIST) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no VDSAT table; make it with `anaprint vdsat`")
    try:
        data = design.read_yaml(path)
    except design.DesignError as error:
        raise ModelError(str(error)) from None
    if not isinstance(data.get("corners"), dict):
        raise ModelError(f"{path}: the VDSAT table is garbled")
    if data.get("netlist_sha256") != netlist_hash(netlist_path):
        raise ModelError(f"{path}: the VDSAT table was made from another {Path(netlist_path).name}; "
                         "run `anaprint vdsat` again")

    # Every device at every corner, as a positive number of millivolts
    table = {}
    for corner, row in data["corners"].items():
        if not isinstance(row, dict):
            raise ModelError(f"{path}: corner {corner} is garbled")
        for name in SATURATED_NAMES:
            value = row.get(name)
            if not design.is_number(value) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{path}: corner {corner}: VDSAT of {name} is not a positive number: {value!r}")
        table[corner] = {name: float(row[name]) for name in SATURATED_NAMES}
    return table


def headroom(vds_mv: dict, vdsat_mv: dict) -> dict:
    margins = {}
    for name in SATURATED_NAMES:
        for what, values in (("VDS", vds_mv), ("VDSAT", vdsat_mv)):
            value = values.get(name)
            if not design.is_number(value) or not math.isfinite(value):
                raise ModelError(f"no {what} of {name}: {value!r}")
        margins[name] = vds_mv[name] - vdsat_mv[name]

    # The least margin, and the first device that sets it
    least = min(margins, key=lambda name: (margins[name], SATURATED_NAMES.index(name)))
    return {"margins": margins, "least_mv": margins[least], "device": least}


def corner_vdsat(table: dict, corner: str, path: Path = VDSAT_FILE) -> dict:
    if corner not in table:
        raise ModelError(f"{path}: no VDSAT at corner {corner!r}")
    return table[corner]


def headroom_figures(folder: Path, sizes: dict, process: str, vdd: float, corner: str, fit) -> list[str]:
    figures = read_figures(Path(folder) / "run.log", HEADROOM_FIGURES)
    found = headroom({name: figures[f"vds_{name}_mv"] for name in SATURATED_NAMES},
                     corner_vdsat(load_vdsat(), corner))
    lines = [f"headroom_{name}_mv = {value:.6g}" for name, value in found["margins"].items()]
    return lines + [f"headroom_mv = {found['least_mv']:.6g}"]


def write_vdsat(results, path: Path = VDSAT_FILE, netlist_path: Path = CORE_NETLIST) -> Path:
    corners = {}
    for result in results:
        if result.seed is not None:
            raise ModelError(f"vdsat at {result.corner}: the table takes nominal runs only")
        row = {}
        for name in SATURATED_NAMES:
            values = result.figures.get(f"vdsat_{name}_mv")
            if not values or len(values) != 1:
                raise ModelError(f"vdsat at {result.corner}: expected one vdsat_{name}_mv, got {values!r}")
            row[name] = float(f"{values[0]:.6g}")
        corners[result.corner] = row
    header = ("# VDSAT of every device of idcore's preamplifier that must be saturated, in mV, from a\n"
              "# nominal schematic operating point in storage at each corner and crossing of the design file.\n"
              "# Generated by `anaprint vdsat` from benches/vdsat.sp on cells/idcore.spice. Do not edit.\n")
    data = {"netlist_sha256": netlist_hash(netlist_path), "corners": corners}
    path = Path(path)
    path.write_text(header + yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=120))
    return path


def percentile(values: list[float], fraction: float) -> float:
    ordered = sorted(values)
    place = fraction * (len(ordered) - 1)
    low = math.floor(place)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (place - low)


def headroom_study(results, table: dict) -> dict:
    rows = {}
    for result in results:
        if result.seed is None:
            raise ModelError(f"headroom at {result.corner}: the study takes mismatch samples only")
        figures = {}
        for name in HEADROOM_FIGURES:
            values = result.figures.get(name)
            if not values or len(values) != 1:
                raise ModelError(f"headroom at {result.corner}, seed {result.seed}: expected one {name}, "
                                 f"got {values!r}")
            figures[name] = values[0]
        found = headroom({name: figures[f"vds_{name}_mv"] for name in SATURATED_NAMES},
                         corner_vdsat(table, result.corner))
        row = rows.setdefault(result.corner, {"samples": []})
        row["samples"].append((result.seed, found, figures))

    # Least margin, counts under the row's limit and in triode, and the spread of VREF
    for corner, row in rows.items():
        samples = row.pop("samples")
        seed, found, _ = min(samples, key=lambda sample: (sample[1]["least_mv"], sample[0]))
        references = [figures["vref_v"] for _, _, figures in samples]
        offsets = [figures["x_less_xr_mv"] for _, _, figures in samples]
        mean = sum(references) / len(references)
        row.update(
            count=len(samples),
            least_mv=found["least_mv"],
            device=found["device"],
            seed=seed,
            under=sum(1 for _, found, _ in samples if found["least_mv"] < HEADROOM_MV),
            triode=sum(1 for _, found, _ in samples if found["margins"]["pair_x"] < 0),
            vref_low_v=percentile(references, 0.05),
            vref_high_v=percentile(references, 0.95),
            vref_sigma_mv=math.sqrt(sum((value - mean) ** 2 for value in references) / len(references)) * 1e3,
            offset_low_mv=min(offsets),
            offset_high_mv=max(offsets),
        )
    return rows


def corner_environment() -> tuple[Path, str, float]:
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise ModelError(f"{key} is not set; run this under signoff's post")
        values[key] = os.environ[key]
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}") from None
    return Path(values["SIGNOFF_DIR"]), values["SIGNOFF_PROCESS"], vdd, values["SIGNOFF_CORNER"]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    models = {"settle": settle_figures, "offset": offset_figures, "threshold": threshold_figures,
              "headroom": headroom_figures}
    if len(argv) != 1 or argv[0] not in models:
        print("usage: python3 -m anaprint.models settle|offset|threshold|headroom", file=sys.stderr)
        return 2
    try:
        folder, process, vdd, corner = corner_environment()
        sizes = design.load_sizes(design.SIZES_FILE, design.load_design())

        # Leave the device fit unread where the model has no use for it, as the headroom bench's 150
        # samples each run the post model
        fit = None if argv[0] == "headroom" else equations.load_fit(sizes["kit"])
        for line in models[argv[0]](folder, sizes, process, vdd, corner, fit):
            print(line)
    except (ModelError, design.DesignError, kits.KitError, equations.FitError) as error:
        print(f"{argv[0]} hand model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
