"""Equation models of the ID core"""

import functools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from anaprint import design
from anaprint import kit as kits
from anaprint.layout import rules

FIT_FILE = design.ROOT / "designs" / "idtile" / "fit.yaml"
BOLTZMANN_OVER_CHARGE = 8.617333e-5
PARAMETERS = ("vt0", "n", "specific_a", "dibl", "lambda", "theta")
BODY_PARAMETERS = ("gamma", "phi")

# Wiring capacitance on each node of the selected path, per um of the array's width
# (columns times the column pitch). Taken from the first extraction of idfront at tt,
# where the column pitch was 4.37 um: LD 6.9 fF, group node 8.7 fF and cell drain
# 7.1 fF on average.
WIRING_F_PER_UM = {"ld": 6.9e-15 / 34.96, "group": 8.7e-15 / 34.96, "drain": 7.1e-15 / 34.96}

# Settling band of the specification's settling row
BAND_V = 1e-3

# Points of the Gauss-Hermite rule over the threshold's spread
QUADRATURE_POINTS = 24


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    kit: str
    path: Path
    grid: dict
    corners: dict
    memo: dict = field(default_factory=dict, compare=False, repr=False)

    def remember(self, key: tuple, make):
        if key not in self.memo:
            self.memo[key] = make()
        return self.memo[key]


def load_fit(kit_name: str, path: Path = FIT_FILE) -> Fit:
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no device fit; make it with `anaprint fit`")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise FitError(f"{path}: the device fit is not readable as YAML ({error})") from None
    if not isinstance(data, dict):
        raise FitError(f"{path}: the device fit is garbled")
    if data.get("kit") != kit_name:
        raise FitError(f"{path}: the device fit was made for kit {data.get('kit')!r}, not {kit_name!r}")

    # Shape of the grid and of every corner
    try:
        grid = data["grid"]
        cells = len(grid["cell_widths"]) * len(grid["cell_lengths"])
        switches = len(grid["switch_widths"]) * len(grid["switch_lengths"])
        volts = len(grid["switch_volts"])
        mirrors = len(grid["mirror_widths"]) * len(grid["mirror_lengths"])
        for name, corner in data["corners"].items():
            if len(corner["cell"]) != cells:
                raise FitError(f"{path}: corner {name} has {len(corner['cell'])} cell fits, expected {cells}")
            for row in corner["cell"]:
                for key in PARAMETERS:
                    if not isinstance(row[key], (int, float)) or not math.isfinite(row[key]):
                        raise FitError(f"{path}: corner {name}: {key} is not a number")
            for row in corner["cell"] + corner["mirror"]:
                if not isinstance(row["slope"], (int, float)) or not math.isfinite(row["slope"]) or row["slope"] <= 0:
                    raise FitError(f"{path}: corner {name}: an output slope is not a positive number")
            for kind in ("nfet_siemens_per_um", "pfet_siemens_per_um"):
                table = corner[kind]
                if len(table) != switches or any(len(row) != volts for row in table):
                    raise FitError(f"{path}: corner {name}: {kind} does not match the grid")
            if len(corner["mirror"]) != mirrors:
                raise FitError(f"{path}: corner {name} has {len(corner['mirror'])} mirror fits, expected {mirrors}")
            if len(corner["body"]) != len(grid["cell_lengths"]):
                raise FitError(f"{path}: corner {name} has {len(corner['body'])} body-effect fits, "
                               f"expected {len(grid['cell_lengths'])}")
            for row in corner["mirror"]:
                for key in PARAMETERS:
                    if not isinstance(row[key], (int, float)) or not math.isfinite(row[key]):
                        raise FitError(f"{path}: corner {name}: mirror {key} is not a number")
            for row in corner["body"]:
                for key in BODY_PARAMETERS:
                    if not isinstance(row[key], (int, float)) or not math.isfinite(row[key]) or row[key] < 0:
                        raise FitError(f"{path}: corner {name}: body effect {key} is not a number of 0 or more")
            float(corner["temp"]), float(corner["vdd"]), str(corner["process"])
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{path}: the device fit is garbled ({error!r})") from None
    return Fit(kit_name, path, grid, data["corners"])


def corner_fit(fit: Fit, corner: str) -> dict:
    if corner not in fit.corners:
        raise FitError(f"{fit.path}: no fit for corner {corner!r}")
    return fit.corners[corner]


def bracket(values: list[float], value: float, what: str) -> tuple[int, float]:
    if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
        raise FitError(f"{what} = {value:g} is outside the fit's grid [{values[0]:g}, {values[-1]:g}]")
    index = min(max(int(np.searchsorted(values, value)) - 1, 0), len(values) - 2)
    part = (value - values[index]) / (values[index + 1] - values[index])
    return index, min(max(part, 0.0), 1.0)


def interpolate(table, widths, lengths, width: float, length: float, what: str):
    i, a = bracket(widths, width, f"{what} width")
    j, b = bracket(lengths, length, f"{what} length")
    count = len(lengths)

    def at(wi, lj):
        return table[wi * count + lj]

    return at(i, j), at(i + 1, j), at(i, j + 1), at(i + 1, j + 1), a, b


# Cell device

def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def cell_parameters(fit: Fit, corner: str, width: float, length: float) -> dict:
    return fit.remember(("cell", corner, width, length), lambda: blend_cell(fit, corner, width, length))


def blend_cell(fit: Fit, corner: str, width: float, length: float, device: str = "cell") -> dict:
    grid = fit.grid
    p00, p10, p01, p11, a, b = interpolate(corner_fit(fit, corner)[device], grid[f"{device}_widths"],
                                           grid[f"{device}_lengths"], width, length, device)
    keys = PARAMETERS + (("slope",) if "slope" in p00 else ())
    blended = {key: (1 - a) * (1 - b) * p00[key] + a * (1 - b) * p10[key] + (1 - a) * b * p01[key] + a * b * p11[key]
               for key in keys}
    blended["specific_a"] *= width / length
    return blended


def softplus(value):
    if isinstance(value, float):
        return value + math.log1p(math.exp(-value)) if value > 0 else math.log1p(math.exp(value))
    return np.logaddexp(0.0, value)


def ekv(parameters: dict, gate_v, drain_v, thermal: float, shift_v: float = 0.0):
    pinch = (gate_v - parameters["vt0"] - shift_v + parameters["dibl"] * drain_v) / parameters["n"]
    forward = softplus(pinch / (2 * thermal))
    reverse = softplus((pinch - drain_v) / (2 * thermal))
    return (parameters["specific_a"] * (forward ** 2 - reverse ** 2) * (1 + parameters["lambda"] * drain_v)
            / (1 + parameters["theta"] * 2 * thermal * forward))


def cell_current(fit: Fit, corner: str, gate_v: float, drain_v: float, width: float, length: float,
                 shift_v: float = 0.0) -> float:
    parameters = cell_parameters(fit, corner, width, length)
    return float(ekv(parameters, float(gate_v), float(drain_v), thermal_voltage(corner_fit(fit, corner)["temp"]),
                     shift_v))


def cell_gm(fit: Fit, corner: str, gate_v: float, drain_v: float, width: float, length: float) -> float:
    step = 1e-3
    return (cell_current(fit, corner, gate_v + step, drain_v, width, length)
            - cell_current(fit, corner, gate_v - step, drain_v, width, length)) / (2 * step)


def cell_ro(fit: Fit, corner: str, gate_v: float, drain_v: float, width: float, length: float) -> float:
    step = 1e-3
    slope = (cell_current(fit, corner, gate_v, drain_v + step, width, length)
             - cell_current(fit, corner, gate_v, drain_v - step, width, length)) / (2 * step)
    if slope <= 0:
        raise FitError(f"the cell's output conductance is not positive at {drain_v:g} V")
    return 1 / slope


def saturation_voltage(parameters: dict, gate_v: float, drain_v: float, thermal: float, shift_v: float = 0.0) -> float:
    # Take BSIM's long-channel form (VGS - VT + 2 UT) / n in EKV's terms, 2 UT (sqrt(IC) + 1 / n),
    # which the kit's own VDSAT follows in moderate inversion where EKV's saturation form reads high
    pinch = (gate_v - parameters["vt0"] - shift_v + parameters["dibl"] * drain_v) / parameters["n"]
    return 2 * thermal * (softplus(pinch / (2 * thermal)) + 1 / parameters["n"])


# Preamplifier devices

def output_slope(fit: Fit, corner: str, device: str, width: float, length: float) -> float:
    # Take the slope of a width beyond the grid from its nearest point
    widths = fit.grid[f"{device}_widths"]
    return blend_cell(fit, corner, min(max(width, widths[0]), widths[-1]), length, device)["slope"]


def body_shift(parameters: dict, source_v):
    phi = parameters["phi"]
    return parameters["gamma"] * (np.sqrt(phi + np.maximum(source_v, 0.0)) - kits.root(phi))


def body_parameters(fit: Fit, corner: str, length: float) -> dict:
    index, part = bracket(fit.grid["cell_lengths"], length, "body-effect length")
    rows = corner_fit(fit, corner)["body"]
    return {key: (1 - part) * rows[index][key] + part * rows[index + 1][key] for key in BODY_PARAMETERS}


def nfet_parameters(fit: Fit, corner: str, width: float, length: float) -> tuple[dict, float]:
    # Scale a width beyond the fit's grid from its nearest point, as the current is linear in width
    widths = fit.grid["cell_widths"]
    fitted = min(max(width, widths[0]), widths[-1])
    parameters = dict(cell_parameters(fit, corner, fitted, length))
    parameters["specific_a"] *= width / fitted
    return parameters, thermal_voltage(corner_fit(fit, corner)["temp"])


def nfet_current(fit: Fit, corner: str, gate_v: float, drain_v: float, source_v: float, width: float,
                 length: float) -> float:
    parameters, thermal = nfet_parameters(fit, corner, width, length)
    shift = float(body_shift(body_parameters(fit, corner, length), source_v))
    return float(ekv(parameters, gate_v - source_v, drain_v - source_v, thermal, shift))


def nfet_saturation(fit: Fit, corner: str, gate_v: float, drain_v: float, source_v: float, width: float,
                    length: float) -> float:
    parameters, thermal = nfet_parameters(fit, corner, width, length)
    shift = float(body_shift(body_parameters(fit, corner, length), source_v))
    return saturation_voltage(parameters, gate_v - source_v, drain_v - source_v, thermal, shift)


def mirror_parameters(fit: Fit, corner: str, width: float, length: float) -> tuple[dict, float]:
    parameters = fit.remember(("mirror", corner, width, length),
                              lambda: blend_cell(fit, corner, width, length, "mirror"))
    return parameters, thermal_voltage(corner_fit(fit, corner)["temp"])


def mirror_current(fit: Fit, corner: str, source_gate_v: float, source_drain_v: float, width: float,
                   length: float) -> float:
    parameters, thermal = mirror_parameters(fit, corner, width, length)
    return float(ekv(parameters, source_gate_v, source_drain_v, thermal))


def solve(function, target: float, low: float, high: float, rising: bool = True) -> float:
    # Bisect for the argument at which a monotonic function reaches the target
    for _ in range(50):
        middle = (low + high) / 2
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Switches and load

def switch_conductance(fit: Fit, corner: str, kind: str, channel_v: float, width: float, length: float) -> float:
    volts = fit.grid["switch_volts"]
    if not volts[0] - 1e-9 <= channel_v <= volts[-1] + 1e-9:
        raise FitError(f"{kind} switch channel voltage = {channel_v:g} is outside the fit's grid "
                       f"[{volts[0]:g}, {volts[-1]:g}]")
    per_um = fit.remember((kind, corner, width, length), lambda: blend_switch(fit, corner, kind, width, length))
    step = volts[1] - volts[0]
    index = min(max(int((channel_v - volts[0]) / step), 0), len(volts) - 2)
    part = (channel_v - volts[index]) / step
    return ((1 - part) * per_um[index] + part * per_um[index + 1]) * width


def blend_switch(fit: Fit, corner: str, kind: str, width: float, length: float) -> np.ndarray:
    grid = fit.grid
    table = corner_fit(fit, corner)[f"{kind}_siemens_per_um"]
    rows = interpolate(table, grid["switch_widths"], grid["switch_lengths"], width, length, f"{kind} switch")
    g00, g10, g01, g11 = [np.asarray(row) for row in rows[:4]]
    a, b = rows[4:]
    return [float(value) for value in (1 - a) * (1 - b) * g00 + a * (1 - b) * g10 + (1 - a) * b * g01 + a * b * g11]


def level_resistance(fit: Fit, corner: str, sizes: dict, level: str, channel_v: float) -> float:
    mux = sizes["mux"]
    conductance = (switch_conductance(fit, corner, "nfet", channel_v, mux[f"{level}_nfet_width_um"], mux["length_um"])
                   + switch_conductance(fit, corner, "pfet", channel_v, mux[f"{level}_pfet_width_um"], mux["length_um"]))
    return 1 / conductance


def mux_resistance(fit: Fit, corner: str, sizes: dict, drain_v: float, current_a: float = 0.0) -> float:
    # Take each level at the middle of its own drop above the cell's drain
    top = fit.grid["switch_volts"][-1]
    column = row = 0.0
    for _ in range(3):
        column = level_resistance(fit, corner, sizes, "column", min(drain_v + current_a * column / 2, top))
        group_v = drain_v + current_a * column
        row = level_resistance(fit, corner, sizes, "row", min(group_v + current_a * row / 2, top))
    return column + row


def mux_resistance_below(fit: Fit, corner: str, sizes: dict, ld_v: float, current_a: float) -> float:
    # Take each level at the middle of its own drop below LD
    top = fit.grid["switch_volts"][-1]
    column = row = 0.0
    for _ in range(4):
        row = level_resistance(fit, corner, sizes, "row", min(max(ld_v - current_a * row / 2, 0.0), top))
        group_v = ld_v - current_a * row
        column = level_resistance(fit, corner, sizes, "column", min(max(group_v - current_a * column / 2, 0.0), top))
    return column + row


def load_resistance(sizes: dict) -> float:
    kit = kits.get(sizes["kit"])
    return kit.load().resistance(sizes["load"]["length_um"], sizes["load"]["width_um"])


# Gate-bias generator

def reference_current(fit: Fit, corner: str, sizes: dict, gate_v: float) -> float:
    return scaled_current(fit, corner, gate_v, gate_v, sizes["bias"]["reference_width_um"],
                          sizes["array"]["cell_length_um"])


def reference_length(fit: Fit, corner: str, sizes: dict) -> float:
    # Size the reference resistor so that the diode settles at the design's gate bias
    kit = kits.get(sizes["kit"])
    gate_v = sizes["bias"]["gate_v"]
    vdd = corner_fit(fit, corner)["vdd"]
    current = reference_current(fit, corner, sizes, gate_v)
    if current <= 0 or gate_v >= vdd:
        raise FitError(f"no reference resistor gives a gate bias of {gate_v:g} V")
    return kit.load().length((vdd - gate_v) / current, sizes["load"]["width_um"])


def bias_gate_v(fit: Fit, corner: str, sizes: dict) -> float:
    kit = kits.get(sizes["kit"])
    vdd = corner_fit(fit, corner)["vdd"]
    resistance = kit.load().resistance(sizes["bias"]["reference_length_um"], sizes["load"]["width_um"])
    low, high = 0.0, vdd
    for _ in range(60):
        middle = (low + high) / 2
        if reference_current(fit, corner, sizes, middle) < (vdd - middle) / resistance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def divider_resistance(sizes: dict) -> tuple[float, float]:
    bias = sizes["bias"]
    unit = divider_unit_resistance(sizes)
    return bias["divider_upper_units"] * unit, bias["divider_lower_units"] * unit


def divider_unit_resistance(sizes: dict) -> float:
    kit = kits.get(sizes["kit"])
    return kit.load().resistance(sizes["bias"]["divider_unit_length_um"], sizes["load"]["width_um"])


def bias_current(fit: Fit, corner: str, sizes: dict) -> float:
    upper, lower = divider_resistance(sizes)
    vdd = corner_fit(fit, corner)["vdd"]
    return reference_current(fit, corner, sizes, sizes["bias"]["gate_v"]) + vdd / (upper + lower)


# Operating point

def operating_point(fit: Fit, corner: str, sizes: dict, shift_v: float = 0.0) -> dict:
    vdd = corner_fit(fit, corner)["vdd"]
    gate_v = sizes["bias"]["gate_v"]
    width, length = sizes["array"]["cell_width_um"], sizes["array"]["cell_length_um"]
    load = load_resistance(sizes)

    def through(drain_v: float) -> tuple[float, float]:
        ron = mux_resistance(fit, corner, sizes, drain_v)
        for _ in range(2):
            ron = mux_resistance(fit, corner, sizes, drain_v, (vdd - drain_v) / (load + ron))
        return (vdd - drain_v) / (load + ron), ron

    # Bisect the cell's drain voltage, where the cell's current equals the current through load and mux
    def excess(drain_v: float) -> float:
        return cell_current(fit, corner, gate_v, drain_v, width, length, shift_v) - through(drain_v)[0]

    low, high = 1e-4, min(vdd - 1e-4, fit.grid["switch_volts"][-1])
    if excess(high) < 0:
        low = high
    for _ in range(40):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    drain_v = (low + high) / 2
    current, ron = through(drain_v)
    return {"drain_v": drain_v, "ld_v": vdd - current * load, "current_a": current, "mux_ohm": ron, "load_ohm": load}


def sigma_vth(sizes: dict) -> float:
    kit = kits.get(sizes["kit"])
    return kit.mismatch("nfet").sigma(sizes["array"]["cell_width_um"], sizes["array"]["cell_length_um"])


def sigma_ld(fit: Fit, corner: str, sizes: dict, sigma_v: float | None = None) -> float:
    sigma = sigma_vth(sizes) if sigma_v is None else sigma_v
    nodes, weights = np.polynomial.hermite_e.hermegauss(QUADRATURE_POINTS)
    levels = np.array([operating_point(fit, corner, sizes, sigma * node)["ld_v"] for node in nodes])
    weights = weights / weights.sum()
    mean = float(np.dot(weights, levels))
    return math.sqrt(max(float(np.dot(weights, (levels - mean) ** 2)), 0.0))


def sigma_delta_v(fit: Fit, corner: str, sizes: dict) -> float:
    # Two independent cells give each step
    return math.sqrt(2) * sigma_ld(fit, corner, sizes)


def sigma_delta_v_hand(gm: float, load_ohm: float, sigma_v: float) -> float:
    return math.sqrt(2) * gm * load_ohm * sigma_v


# Node capacitance

def node_capacitance(fit: Fit, corner: str, sizes: dict, level_v: float, capacitor_f: float,
                     wiring: bool = True) -> float:
    return sum(node_parts(fit, corner, sizes, level_v, capacitor_f, wiring).values())


def node_parts(fit: Fit, corner: str, sizes: dict, level_v: float, capacitor_f: float, wiring: bool = True) -> dict:
    return node_terms(kits.get(sizes["kit"]), corner_fit(fit, corner)["process"], corner_fit(fit, corner)["vdd"], sizes,
                      level_v, capacitor_f, rules.column_pitch(sizes), wiring)


def node_terms(kit: kits.Kit, process, vdd, sizes: dict, level_v, capacitor_f: float, pitch,
               wiring: bool = True) -> dict:
    # Take one corner's process, or a tuple of processes with candidates' sizes in arrays. Without
    # wiring the node is the schematic's, which carries no wires.
    mux, array = sizes["mux"], sizes["array"]
    rows, columns = array["rows"], array["columns"]

    def terminal(role: str, width: float) -> float:
        coefficients = kit.mos_capacitance(role, process)
        reverse = level_v if role == "nfet" else vdd - level_v
        area = width * rules.DRAWN_DIFFUSION_UM
        perimeter = 2 * (width + rules.DRAWN_DIFFUSION_UM)
        return coefficients.junction(area, perimeter, width, kits.larger(reverse, 0.0)) + coefficients.overlap_capacitance(width)

    def channel(role: str, width: float) -> float:
        return kit.mos_capacitance(role, process).channel(width, mux["length_um"])

    row_switch = terminal("nfet", mux["row_nfet_width_um"]) + terminal("pfet", mux["row_pfet_width_um"])
    column_switch = terminal("nfet", mux["column_nfet_width_um"]) + terminal("pfet", mux["column_pfet_width_um"])
    on_row = channel("nfet", mux["row_nfet_width_um"]) + channel("pfet", mux["row_pfet_width_um"])
    on_column = channel("nfet", mux["column_nfet_width_um"]) + channel("pfet", mux["column_pfet_width_um"])
    load_end = kit.load().end_capacitance(sizes["load"]["length_um"], sizes["load"]["width_um"])
    span = columns * pitch if wiring else 0.0

    return {
        "capacitor": capacitor_f,
        "ld": rows * row_switch + load_end,
        "ld_wiring": WIRING_F_PER_UM["ld"] * span,
        "group": (columns * column_switch + row_switch + on_row) + WIRING_F_PER_UM["group"] * span,
        "drain": (terminal("nfet", array["cell_width_um"]) + column_switch + on_column) + WIRING_F_PER_UM["drain"] * span,
    }


# Settling and storage

def tau_specification(ron: float, load: float, node_f: float) -> float:
    return (ron + load) * node_f


def tau_fuller(ron: float, load: float, ro: float, node_f: float) -> float:
    return load * (ron + ro) / (load + ron + ro) * node_f


def settling_time(tau: float, step_v: float) -> float:
    if step_v <= BAND_V:
        raise FitError(f"a step of {step_v * 1e3:g} mV does not leave the {BAND_V * 1e3:g} mV band")
    return tau * math.log(step_v / BAND_V)


def storage(resistance: float, sampling_f: float, ld_f: float, step_v: float, window_s: float,
            coupling: float = 1.0) -> dict:
    tau = resistance * (sampling_f + ld_f)
    kick = step_v * coupling * sampling_f / (sampling_f + ld_f)
    return {"tau_store_s": tau, "kick_v": kick, "reference_error_v": kick * kits.exponential(-window_s / tau)}


# Comparator

# Drain voltage of the preamplifier's tail device for its current
TAIL_DRAIN_V = 0.5


def sampling_capacitance(kit: kits.Kit, sizes: dict) -> float:
    side = sizes["comparator"]["sampling_side_um"]
    return kit.capacitance(side, side)


def input_capacitance(kit: kits.Kit, sizes: dict, process: str = "tt") -> float:
    comparator = sizes["comparator"]
    pair = kit.mos_capacitance("nfet", process).channel(comparator["pair_width_um"], comparator["pair_length_um"])
    return kit.capacitance(comparator["shunt_side_um"], comparator["shunt_side_um"]) + pair


def coupling(kit: kits.Kit, sizes: dict) -> float:
    sampling = sampling_capacitance(kit, sizes)
    return sampling / (sampling + input_capacitance(kit, sizes))


def switch_overdrive(fit: Fit, corner: str, channel_v: float, width: float, length: float) -> float:
    # Take the slope one-sided at either end of the fit's grid
    step = 0.01
    volts = fit.grid["switch_volts"]
    conductance = switch_conductance(fit, corner, "pfet", channel_v, width, length)
    low, high = max(channel_v - step, volts[0]), min(channel_v + step, volts[-1])
    slope = (switch_conductance(fit, corner, "pfet", high, width, length)
             - switch_conductance(fit, corner, "pfet", low, width, length)) / (high - low)
    if conductance <= 0 or slope <= 0:
        raise FitError(f"the storage switch is not on at {channel_v:g} V")
    return conductance / slope


def injected_charge(kit: kits.Kit, process: str, overdrive_v: float, width: float, length: float,
                    vdd: float) -> float:
    capacitance = kit.mos_capacitance("pfet", process)
    channel = capacitance.channel(width, length) * overdrive_v / 2
    overlap = capacitance.overlap_capacitance(width) * (vdd - overdrive_v)
    return channel + overlap


def switch_charge(fit: Fit, corner: str, kit: kits.Kit, process: str, sizes: dict, stored_v: float,
                  vdd: float) -> tuple[float, float]:
    width, length = sizes["comparator"]["switch_width_um"], kit.device("pfet").min_length_um
    overdrive = switch_overdrive(fit, corner, stored_v, width, length)
    return overdrive, injected_charge(kit, process, overdrive, width, length, vdd)


def residual_offset(fit: Fit, corner: str, kit: kits.Kit, process: str, sizes: dict, stored_v: float,
                    vdd: float) -> dict:
    overdrive, charge = switch_charge(fit, corner, kit, process, sizes, stored_v, vdd)
    node = sampling_capacitance(kit, sizes) + input_capacitance(kit, sizes, process)
    return {"overdrive_v": overdrive, "charge_c": charge, "node_f": node, "offset_v": charge / node}


# Weight of the cross-coupled pairs' threshold mismatch at the latch's inputs, fitted to threshold
# bench runs of comparators with small and large latches (doc/models.rst)
LATCH_CROSS_WEIGHT = 0.5


def latch_offset_sigma(kit: kits.Kit, sizes: dict) -> float:
    # Add the input pair and the weighted cross-coupled nfets and pfets, two devices each
    comparator = sizes["comparator"]
    short = kit.device("nfet").min_length_um
    pair = kit.mismatch("nfet").sigma(comparator["latch_input_width_um"], comparator["latch_input_length_um"])
    cross = [kit.mismatch(role).sigma(comparator["latch_width_um"], short) for role in ("nfet", "pfet")]
    return kits.root(2 * (pair ** 2 + LATCH_CROSS_WEIGHT ** 2 * sum(value ** 2 for value in cross)))


def residual_sigma(kit: kits.Kit, process: str, sizes: dict) -> float:
    # Take half of each storage switch's channel charge over its threshold mismatch, on X and on XR
    comparator = sizes["comparator"]
    width, length = comparator["switch_width_um"], kit.device("pfet").min_length_um
    charge = kit.mos_capacitance("pfet", process).channel(width, length) * kit.mismatch("pfet").sigma(width, length) / 2
    node = sampling_capacitance(kit, sizes) + input_capacitance(kit, sizes, process)
    return math.sqrt(2) * charge / node


def stored_output_residue(fit: Fit, corner: str, kit: kits.Kit, process: str, sizes: dict, stored_v: float,
                          vdd: float) -> float:
    # Charge that the output's storage switch leaves on OUTR, over OUTR's capacitor and the latch input
    comparator = sizes["comparator"]
    charge = switch_charge(fit, corner, kit, process, sizes, stored_v, vdd)[1]
    gate = kit.mos_capacitance("nfet", process).channel(comparator["latch_input_width_um"],
                                                        comparator["latch_input_length_um"])
    side = comparator["output_side_um"]
    return charge / (kit.capacitance(side, side) + gate)


def threshold(fit: Fit, corner: str, kit: kits.Kit, process: str, sizes: dict, stored_v: float, vdd: float) -> dict:
    # The threshold is the LD step at which the decision changes. The residue on X less the one on
    # XR lifts X as a rise of LD would and moves the threshold down, while the residue on OUTR lifts
    # the latch's reference as a fall would and moves it up. X and XR carry the same switch and
    # capacitors, so their residues cancel in the mean.
    gain = preamplifier_gain(fit, corner, sizes)
    couple = coupling(kit, sizes)
    residue = stored_output_residue(fit, corner, kit, process, sizes, stored_v, vdd)
    latch = latch_offset_sigma(kit, sizes)
    residual = residual_sigma(kit, process, sizes)
    return {
        "gain": gain,
        "coupling": couple,
        "residual_v": 0.0,
        "residual_sigma_v": residual,
        "residue_v": residue,
        "latch_sigma_v": latch,
        "mean_v": (residue / gain) / couple,
        "sigma_v": math.sqrt(residual ** 2 + (latch / gain) ** 2) / couple,
    }


def scaled_current(fit: Fit, corner: str, gate_v: float, drain_v: float, width: float, length: float) -> float:
    # Scale a width beyond the fit's grid from its widest point, as the current is linear in width
    widths = fit.grid["cell_widths"]
    fitted = min(max(width, widths[0]), widths[-1])
    return cell_current(fit, corner, gate_v, drain_v, fitted, length) * width / fitted


def tail_current(fit: Fit, corner: str, sizes: dict) -> float:
    return scaled_current(fit, corner, sizes["bias"]["gate_v"], TAIL_DRAIN_V, sizes["comparator"]["tail_width_um"],
                          sizes["array"]["cell_length_um"])


def preamplifier_gain(fit: Fit, corner: str, sizes: dict) -> float:
    return preamplifier_signal(fit, corner, sizes)["gain"]


def preamplifier_signal(fit: Fit, corner: str, sizes: dict) -> dict:
    # Take the pair's gm at the storage point, X at VREF and OUT at XR, and each output
    # conductance from the fitted output slope at half the tail current
    comparator = sizes["comparator"]
    vdd = corner_fit(fit, corner)["vdd"]
    reference_v = reference_level(sizes, vdd)
    point = preamplifier_point(fit, corner, sizes, reference_v)
    pair = (comparator["pair_width_um"], comparator["pair_length_um"])
    mirror = (comparator["mirror_width_um"], comparator["mirror_length_um"])
    tail_v, step = point["tail_v"], 1e-3
    gm = (nfet_current(fit, corner, reference_v + step, reference_v, tail_v, *pair)
          - nfet_current(fit, corner, reference_v - step, reference_v, tail_v, *pair)) / (2 * step)
    slopes = output_slope(fit, corner, "cell", *pair) + output_slope(fit, corner, "mirror", *mirror)
    output = point["tail_a"] / 2 * slopes
    return {"gm": gm, "gain": gm / output, "tail_a": point["tail_a"], "tail_v": point["tail_v"],
            "reference_v": reference_v}


def loop_capacitance(kit: kits.Kit, sizes: dict, process) -> float:
    # OUT with its capacitor and the latch's input, OUTR the same, and XR with X's two capacitors
    # and the pair's gate, which storage joins into the preamplifier's loop
    comparator = sizes["comparator"]
    side = comparator["output_side_um"]
    gate = kit.mos_capacitance("nfet", process).channel(comparator["latch_input_width_um"],
                                                       comparator["latch_input_length_um"])
    return 2 * (kit.capacitance(side, side) + gate) + sampling_capacitance(kit, sizes) + input_capacitance(
        kit, sizes, process)


def output_settling(signal: dict, loop_f, couple, step_v, vdd, residue_v) -> float:
    """The time that OUT takes in storage to come back from a decision to the level that it stores.

    OUT left its level by the step times the coupling and the gain, as far as the supply or the tail
    lets it. The tail current slews the loop's capacitance over that swing, and the loop then settles
    with C_loop / gm until residue_v, referred to LD, is left. Arrays of candidates work as well.
    """
    gain, reference_v = signal["gain"], signal["reference_v"]
    room = kits.larger(vdd - reference_v, reference_v - signal["tail_v"])
    swing = kits.smaller(gain * couple * step_v, room)
    settle = loop_f / signal["gm"] * kits.logarithm(kits.larger(swing / (residue_v * gain * couple), 1.0))
    return swing * loop_f / signal["tail_a"] + settle


# Preamplifier input window

# Least margin of VDS over VDSAT of the project's headroom row
HEADROOM_V = 0.05

# Overdrive of the storage switch, a pfet that must pass VREF onto X, below which it no longer
# settles X within storage at cold. At VREF = 1.03 V and ss, -40 C the threshold bench read a
# memory of 34.6 mV, where this overdrive is about 0.07 V (the plan's section Comparator headroom).
FLOOR_OVERDRIVE_V = 0.1

# Spread of VREF that the window must hold, in sigmas
WINDOW_SIGMAS = 3


def reference_level(sizes: dict, vdd: float) -> float:
    upper, lower = divider_resistance(sizes)
    return vdd * lower / (upper + lower)


def reference_sigma(sizes: dict, vdd: float) -> float:
    # Each unit's body varies on its own, and the heads are left out
    kit = kits.get(sizes["kit"])
    bias = sizes["bias"]
    upper, lower = bias["divider_upper_units"], bias["divider_lower_units"]
    unit = kit.load().sigma(bias["divider_unit_length_um"], sizes["load"]["width_um"])
    ratio = lower / (upper + lower)
    return vdd * ratio * (1 - ratio) * unit * kits.root(1 / upper + 1 / lower)


def reference_resistance(sizes: dict) -> float:
    upper, lower = divider_resistance(sizes)
    return upper * lower / (upper + lower)


def preamplifier_point(fit: Fit, corner: str, sizes: dict, reference_v: float) -> dict:
    comparator = sizes["comparator"]
    vdd = corner_fit(fit, corner)["vdd"]
    pair = (comparator["pair_width_um"], comparator["pair_length_um"])
    mirror = (comparator["mirror_width_um"], comparator["mirror_length_um"])
    tail = (comparator["tail_width_um"], sizes["array"]["cell_length_um"])
    gate_v = bias_gate_v(fit, corner, sizes)

    # Tail current at the tail's own drain, which the pair's source sets
    tail_v = TAIL_DRAIN_V
    for _ in range(3):
        current = nfet_current(fit, corner, gate_v, tail_v, 0.0, *tail)
        tail_v = solve(lambda source: nfet_current(fit, corner, reference_v, reference_v, source, *pair),
                       current / 2, 0.0, reference_v, rising=False)

    # Mirror's diode at half the tail current, and OUT at XR, which storage holds at X
    source_gate = solve(lambda value: mirror_current(fit, corner, value, value, *mirror), current / 2, 0.0, vdd)
    mirror_v = vdd - source_gate
    output_v = reference_v
    pair_saturation = nfet_saturation(fit, corner, reference_v, output_v, tail_v, *pair)
    parameters, thermal = mirror_parameters(fit, corner, *mirror)
    mirror_saturation = saturation_voltage(parameters, source_gate, vdd - output_v, thermal)
    tail_saturation = nfet_saturation(fit, corner, gate_v, tail_v, 0.0, *tail)
    return {
        "tail_a": current,
        "tail_v": tail_v,
        "mirror_v": mirror_v,
        "gate_v": gate_v,
        "margins": saturation_margins(vdd, output_v, tail_v, mirror_v, pair_saturation, mirror_saturation,
                                      tail_saturation),
        "saturation": {"pair": pair_saturation, "mirror": mirror_saturation, "tail": tail_saturation},
    }


def saturation_margins(vdd, output_v, tail_v, mirror_v, pair_saturation, mirror_saturation, tail_saturation) -> dict:
    # VDS less VDSAT of each device that must stay saturated in storage, for one corner or for arrays
    return {
        "pair_x": mirror_v - tail_v - pair_saturation,
        "pair_xr": output_v - tail_v - pair_saturation,
        "mirror_out": vdd - output_v - mirror_saturation,
        "tail": tail_v - tail_saturation,
    }


def window(fit: Fit, corner: str, sizes: dict) -> dict:
    kit = kits.get(sizes["kit"])
    vdd = corner_fit(fit, corner)["vdd"]
    reference_v = reference_level(sizes, vdd)
    sigma = reference_sigma(sizes, vdd)
    low, high = reference_v - WINDOW_SIGMAS * sigma, reference_v + WINDOW_SIGMAS * sigma

    # Least margin of every device at either end of VREF's spread
    least = {}
    for level in (low, reference_v, high):
        for name, margin in preamplifier_point(fit, corner, sizes, level)["margins"].items():
            least[name] = min(least.get(name, math.inf), margin)
    device = min(least, key=least.get)
    floor = switch_overdrive(fit, corner, low, sizes["comparator"]["switch_width_um"],
                             kit.device("pfet").min_length_um)
    return {"reference_v": reference_v, "sigma_v": sigma, "least_v": least[device], "device": device,
            "margins": least, "overdrive_v": floor}


def storage_residue(fit: Fit, corner: str, sizes: dict, step_v: float, window_s: float) -> float:
    # Take X back to VREF through the switch and the divider, with C_s's far plate on LD held, and
    # refer what is left to LD, which divides X's excursion by the coupling again
    kit = kits.get(sizes["kit"])
    vdd = corner_fit(fit, corner)["vdd"]
    reference_v = reference_level(sizes, vdd)
    conductance = switch_conductance(fit, corner, "pfet", reference_v, sizes["comparator"]["switch_width_um"],
                                     kit.device("pfet").min_length_um)
    if conductance <= 0:
        raise FitError(f"the storage switch is not on at {reference_v:g} V")
    node = sampling_capacitance(kit, sizes) + input_capacitance(kit, sizes, corner_fit(fit, corner)["process"])
    tau = (1 / conductance + reference_resistance(sizes)) * node
    return step_v * math.exp(-window_s / tau)


# Supply current, energy and area

def supply_current(cell_a: float, preamplifier_a: float = 0.0, bias_a: float = 0.0,
                   switched_f: float = 0.0, vdd: float = 1.8, clock_hz: float = 0.0) -> float:
    return cell_a + preamplifier_a + bias_a + switched_f * vdd * clock_hz


def energy_per_bit(supply_a: float, vdd: float, rate_bps: float) -> float:
    return supply_a * vdd / rate_bps


# Extents of the drawn idfront beyond its pitches, in um, measured on Magic builds of the
# layout generators at the shipped sizes and at five variants (doc/models.rst)
ROW_EXTRA_UM = 1.1675
WIDTH_EXTRA_UM = 3.18
LOAD_EXTRA_UM = 5.71
MUX_BASE_UM = 29.045
MUX_DEVICES_HIGH = 8
HEIGHT_EXTRA_UM = -0.25


def area(sizes: dict, pitch=None) -> dict:
    array, mux = sizes["array"], sizes["mux"]
    pitch = rules.column_pitch(sizes) if pitch is None else pitch
    width = (array["columns"] + 2) * pitch + WIDTH_EXTRA_UM
    cells = (array["rows"] + 2) * (array["cell_width_um"] + ROW_EXTRA_UM)
    load = sizes["load"]["length_um"] + LOAD_EXTRA_UM

    # Each of the eight mux rows stacks the widest nfet and the widest pfet of the two levels
    least = 2 * kits.get(sizes["kit"]).device("nfet").min_width_um
    widest = (kits.larger(mux["column_nfet_width_um"], mux["row_nfet_width_um"])
              + kits.larger(mux["column_pfet_width_um"], mux["row_pfet_width_um"]))
    switches = MUX_BASE_UM + MUX_DEVICES_HIGH * (widest - least)
    height = kits.larger(cells, load) + rules.RULES["block_space"] + switches + HEIGHT_EXTRA_UM
    return {"width_um": width, "height_um": height, "area_um2": width * height}


# Extents of the drawn idcomp, in um, measured on Magic builds of its layout generator at the
# shipped sizes and at four variants (doc/models.rst). The capacitors stand in one row, which sets
# the width, and each of the four device rows is as tall as its widest device.
COMPARATOR_WIDTH_EXTRA_UM = 22.32
COMPARATOR_HEIGHT_EXTRA_UM = 33.64


def comparator_rows(sizes: dict, kit: kits.Kit) -> list[float]:
    """The widest device of each of idcomp's four device rows, from the capacitors up."""
    comparator = sizes["comparator"]
    least = kit.device("nfet").min_width_um
    return [kits.larger(comparator["pair_width_um"], comparator["tail_width_um"]),
            kits.larger(comparator["mirror_width_um"], comparator["switch_width_um"]),
            kits.larger(kits.larger(comparator["latch_input_width_um"], comparator["latch_width_um"]), least),
            kits.larger(comparator["latch_width_um"], kit.device("pfet").min_width_um)]


def comparator_extent(sizes: dict) -> dict:
    kit = kits.get(sizes["kit"])
    comparator = sizes["comparator"]
    sides = [comparator["sampling_side_um"], comparator["shunt_side_um"]] * 2 + [comparator["output_side_um"]] * 2
    width = sum(sides) + COMPARATOR_WIDTH_EXTRA_UM
    height = functools.reduce(kits.larger, sides) + sum(comparator_rows(sizes, kit)) + COMPARATOR_HEIGHT_EXTRA_UM
    return {"width_um": width, "height_um": height, "area_um2": width * height}


# Extents of the drawn idbias, in um, measured the same way. The divider's units stand side by
# side, and the straight reference resistor sets the height.
BIAS_WIDTH_EXTRA_UM = 3.78
BIAS_UNIT_PITCH_UM = 0.83
BIAS_HEIGHT_EXTRA_UM = 6.395


def bias_extent(sizes: dict) -> dict:
    bias = sizes["bias"]
    units = bias["divider_upper_units"] + bias["divider_lower_units"]
    width = BIAS_WIDTH_EXTRA_UM + units * BIAS_UNIT_PITCH_UM
    height = kits.larger(bias["reference_length_um"], bias["divider_unit_length_um"]) + BIAS_HEIGHT_EXTRA_UM
    return {"width_um": width, "height_um": height, "area_um2": width * height}


def comparator_area(sizes: dict) -> float:
    """The drawn area of the comparator and the bias generator together."""
    return comparator_extent(sizes)["area_um2"] + bias_extent(sizes)["area_um2"]


def core_supply_current(fit: Fit, corner: str, sizes: dict, cell_a: float) -> float:
    return supply_current(cell_a, tail_current(fit, corner, sizes), bias_current(fit, corner, sizes))
