"""Vectorised equation models"""

from dataclasses import dataclass, field

import numpy as np

from anaprint import equations
from anaprint import kit as kits
from anaprint.layout import rules

# Every array of this module has the corners on its second-last axis and the candidates on its
# last, with any further axes (quadrature points, levels of VREF) ahead of them. The functions
# follow equations.py step for step, with the same bisections and the same counts, so that the
# two paths agree to rounding. Where the scalar path raises FitError for a candidate, this one
# marks the candidate in Batch.errors and goes on with clamped values.


@dataclass
class Batch:
    """Candidates' sizes as arrays, evaluated at a stack of corners of the device fit."""

    fit: equations.Fit
    corners: tuple
    sizes: dict
    errors: np.ndarray
    count: int
    vdd: np.ndarray = field(init=False)
    thermal: np.ndarray = field(init=False)
    processes: tuple = field(init=False)
    tables: dict = field(init=False, repr=False)
    memo: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        fitted = [equations.corner_fit(self.fit, corner) for corner in self.corners]
        self.vdd = np.array([[float(row["vdd"])] for row in fitted])
        self.thermal = np.array([[equations.thermal_voltage(row["temp"])] for row in fitted])
        self.processes = tuple(str(row["process"]) for row in fitted)
        self.tables = self.fit.remember(("stack", self.corners), lambda: stack_tables(self.fit, self.corners))

    def remember(self, key, make):
        if key not in self.memo:
            self.memo[key] = make()
        return self.memo[key]

    def flag(self, mask) -> None:
        mask = np.asarray(mask)
        if not mask.any():
            return
        if mask.ndim:
            self.errors |= np.broadcast_to(mask, mask.shape[:-1] + (self.count,)).reshape(-1, self.count).any(axis=0)
        else:
            self.errors[:] = True


def stack_tables(fit: equations.Fit, corners: tuple) -> dict:
    fitted = [equations.corner_fit(fit, corner) for corner in corners]
    tables = {}
    for device in ("cell", "mirror"):
        keys = list(fitted[0][device][0])
        tables[device] = {key: np.array([[row[key] for row in corner[device]] for corner in fitted]) for key in keys}
    for kind in ("nfet", "pfet"):
        tables[kind] = np.array([corner[f"{kind}_siemens_per_um"] for corner in fitted], dtype=float)
    tables["body"] = {key: np.array([[row[key] for row in corner["body"]] for corner in fitted])
                      for key in equations.BODY_PARAMETERS}
    return tables


def batch(fit: equations.Fit, corners, sizes: dict) -> Batch:
    count = len(sizes["bit_rate_mbps"])
    return Batch(fit, tuple(corners), sizes, np.zeros(count, dtype=bool), count)


# Fit's grid

def bracket(values: list[float], value, batch: Batch) -> tuple[np.ndarray, np.ndarray]:
    grid = np.asarray(values, dtype=float)
    batch.flag((value < grid[0] - 1e-9) | (value > grid[-1] + 1e-9))
    index = np.clip(np.searchsorted(grid, value) - 1, 0, len(grid) - 2)
    part = np.clip((value - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)
    return index, part


def blend(batch: Batch, device: str, width, length) -> dict:
    grid = batch.fit.grid
    i, a = bracket(grid[f"{device}_widths"], width, batch)
    j, b = bracket(grid[f"{device}_lengths"], length, batch)
    count = len(grid[f"{device}_lengths"])
    table = batch.tables[device]

    def at(wi, lj):
        return {key: column[:, wi * count + lj] for key, column in table.items()}

    p00, p10, p01, p11 = at(i, j), at(i + 1, j), at(i, j + 1), at(i + 1, j + 1)
    blended = {key: (1 - a) * (1 - b) * p00[key] + a * (1 - b) * p10[key] + (1 - a) * b * p01[key] + a * b * p11[key]
               for key in table}
    blended["specific_a"] = blended["specific_a"] * (width / length)
    return blended


def cell_parameters(batch: Batch, width_name: str, length_name: str) -> dict:
    return batch.remember(("cell", width_name, length_name),
                          lambda: blend(batch, "cell", size(batch, width_name), size(batch, length_name)))


def size(batch: Batch, name: str):
    group, key = name.split(".")
    return batch.sizes[group][key]


# Devices

def cell_current(batch: Batch, gate_v, drain_v, width_name: str, length_name: str, shift_v=0.0):
    return equations.ekv(cell_parameters(batch, width_name, length_name), gate_v, drain_v, batch.thermal, shift_v)


def scaled_current(batch: Batch, gate_v, drain_v, width_name: str, length_name: str):
    parameters, fitted = batch.remember(("scaled", width_name, length_name),
                                        lambda: clamped_parameters(batch, width_name, length_name))
    width = size(batch, width_name)
    return equations.ekv(parameters, gate_v, drain_v, batch.thermal) * width / fitted


def clamped_parameters(batch: Batch, width_name: str, length_name: str) -> tuple[dict, np.ndarray]:
    # Take a width beyond the fit's grid at its nearest point, as the scalar path does
    widths = batch.fit.grid["cell_widths"]
    fitted = np.clip(size(batch, width_name), widths[0], widths[-1])
    return blend(batch, "cell", fitted, size(batch, length_name)), fitted


def nfet_parameters(batch: Batch, width_name: str, length_name: str) -> dict:
    def make():
        parameters, fitted = clamped_parameters(batch, width_name, length_name)
        parameters = dict(parameters)
        parameters["specific_a"] = parameters["specific_a"] * (size(batch, width_name) / fitted)
        return parameters
    return batch.remember(("nfet", width_name, length_name), make)


def body_parameters(batch: Batch, length_name: str) -> dict:
    def make():
        index, part = bracket(batch.fit.grid["cell_lengths"], size(batch, length_name), batch)
        rows = batch.tables["body"]
        return {key: (1 - part) * rows[key][:, index] + part * rows[key][:, index + 1]
                for key in equations.BODY_PARAMETERS}
    return batch.remember(("body", length_name), make)


def nfet_current(batch: Batch, gate_v, drain_v, source_v, width_name: str, length_name: str):
    shift = equations.body_shift(body_parameters(batch, length_name), source_v)
    return equations.ekv(nfet_parameters(batch, width_name, length_name), gate_v - source_v, drain_v - source_v,
                         batch.thermal, shift)


def nfet_saturation(batch: Batch, gate_v, drain_v, source_v, width_name: str, length_name: str):
    shift = equations.body_shift(body_parameters(batch, length_name), source_v)
    return equations.saturation_voltage(nfet_parameters(batch, width_name, length_name), gate_v - source_v,
                                        drain_v - source_v, batch.thermal, shift)


def mirror_parameters(batch: Batch) -> dict:
    return batch.remember(("mirror",), lambda: blend(batch, "mirror", size(batch, "comparator.mirror_width_um"),
                                                     size(batch, "comparator.mirror_length_um")))


def mirror_current(batch: Batch, source_gate_v, source_drain_v):
    return equations.ekv(mirror_parameters(batch), source_gate_v, source_drain_v, batch.thermal)


def output_slope(batch: Batch, device: str, width_name: str, length_name: str):
    widths = batch.fit.grid[f"{device}_widths"]
    return blend(batch, device, np.clip(size(batch, width_name), widths[0], widths[-1]),
                 size(batch, length_name))["slope"]


def solve(function, target, low, high, rising: bool = True):
    shape = np.broadcast(target, low, high).shape
    low, high = np.broadcast_to(low, shape).astype(float), np.broadcast_to(high, shape).astype(float)
    for _ in range(50):
        middle = (low + high) / 2
        below = (function(middle) < target) == rising
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    return (low + high) / 2


# Switches and load

def switch_table(batch: Batch, kind: str, width, length) -> np.ndarray:
    grid = batch.fit.grid
    i, a = bracket(grid["switch_widths"], width, batch)
    j, b = bracket(grid["switch_lengths"], length, batch)
    count = len(grid["switch_lengths"])
    table = batch.tables[kind]
    a, b = a[:, None], b[:, None]
    g00, g10, g01, g11 = (table[:, wi * count + lj, :] for wi, lj in ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)))
    return (1 - a) * (1 - b) * g00 + a * (1 - b) * g10 + (1 - a) * b * g01 + a * b * g11


def switch_conductance(batch: Batch, kind: str, channel_v, width_name: str, length_name: str | None = None):
    # A length of None takes the kit's shortest pfet, as the storage switch is drawn
    width = size(batch, width_name)
    length = size(batch, length_name) if length_name else np.full(batch.count, kits.get(
        batch.sizes["kit"]).device("pfet").min_length_um)
    table = batch.remember(("switch", kind, width_name, length_name),
                           lambda: switch_table(batch, kind, width, length) * width[:, None])
    return lookup(batch, table, channel_v)


def lookup(batch: Batch, table: np.ndarray, channel_v):
    # Interpolate each candidate's row of a table over the fit's channel voltages
    volts = np.asarray(batch.fit.grid["switch_volts"], dtype=float)
    batch.flag((channel_v < volts[0] - 1e-9) | (channel_v > volts[-1] + 1e-9))
    step = volts[1] - volts[0]
    index = np.clip(((channel_v - volts[0]) / step).astype(int), 0, len(volts) - 2)
    part = (channel_v - volts[index]) / step
    offsets = batch.remember(("offsets", table.shape), lambda: np.arange(table.shape[0] * table.shape[1]).reshape(
        table.shape[:2]) * table.shape[2])
    place = offsets + index
    flat = table.reshape(-1)
    return (1 - part) * flat[place] + part * flat[place + 1]


def level_resistance(batch: Batch, level: str, channel_v):
    # Add the nfet's and the pfet's tables once, as both take the same point of the voltage grid
    def make():
        names = (f"mux.{level}_nfet_width_um", f"mux.{level}_pfet_width_um")
        length = size(batch, "mux.length_um")
        return sum(switch_table(batch, kind, size(batch, name), length) * size(batch, name)[:, None]
                   for kind, name in zip(("nfet", "pfet"), names))
    return 1 / lookup(batch, batch.remember(("level", level), make), channel_v)


def mux_resistance(batch: Batch, drain_v, current_a=0.0):
    top = batch.fit.grid["switch_volts"][-1]
    column = row = 0.0

    # Without current each pass gives the same, so one pass stands for the scalar path's three
    for _ in range(3 if np.any(current_a) else 1):
        column = level_resistance(batch, "column", np.minimum(drain_v + current_a * column / 2, top))
        group_v = drain_v + current_a * column
        row = level_resistance(batch, "row", np.minimum(group_v + current_a * row / 2, top))
    return column + row


def load_resistance(batch: Batch):
    return kits.get(batch.sizes["kit"]).load().resistance(size(batch, "load.length_um"), size(batch, "load.width_um"))


# Gate-bias generator

def reference_current(batch: Batch, gate_v):
    return scaled_current(batch, gate_v, gate_v, "bias.reference_width_um", "array.cell_length_um")


def reference_length(batch: Batch):
    # Size the resistor at the first corner of the stack, as the sizing run does at tt
    kit = kits.get(batch.sizes["kit"])
    gate_v = size(batch, "bias.gate_v")
    vdd = batch.vdd[0]
    current = reference_current(batch, gate_v)[0]
    batch.flag((current <= 0) | (gate_v >= vdd))
    current = np.where(current > 0, current, 1.0)
    return kit.load().length((vdd - gate_v) / current, size(batch, "load.width_um"))


def bias_gate_v(batch: Batch):
    def make():
        kit = kits.get(batch.sizes["kit"])
        resistance = kit.load().resistance(size(batch, "bias.reference_length_um"), size(batch, "load.width_um"))
        low = np.zeros((len(batch.corners), batch.count))
        high = np.broadcast_to(batch.vdd, low.shape).copy()
        for _ in range(60):
            middle = (low + high) / 2
            below = reference_current(batch, middle) < (batch.vdd - middle) / resistance
            low, high = np.where(below, middle, low), np.where(below, high, middle)
        return (low + high) / 2
    return batch.remember(("gate",), make)


def bias_current(batch: Batch):
    upper, lower = equations.divider_resistance(batch.sizes)
    return reference_current(batch, size(batch, "bias.gate_v")) + batch.vdd / (upper + lower)


# Operating point

def operating_point(batch: Batch, shift_v=0.0) -> dict:
    vdd = batch.vdd
    gate_v = size(batch, "bias.gate_v")
    load = load_resistance(batch)

    def through(drain_v):
        ron = mux_resistance(batch, drain_v)
        for _ in range(2):
            ron = mux_resistance(batch, drain_v, (vdd - drain_v) / (load + ron))
        return (vdd - drain_v) / (load + ron), ron

    def excess(drain_v):
        return (cell_current(batch, gate_v, drain_v, "array.cell_width_um", "array.cell_length_um", shift_v)
                - through(drain_v)[0])

    # Bisect the cell's drain voltage, where the cell's current equals the current through load and mux
    shape = np.broadcast(np.asarray(shift_v), vdd, gate_v).shape
    low = np.full(shape, 1e-4)
    high = np.broadcast_to(np.minimum(vdd - 1e-4, batch.fit.grid["switch_volts"][-1]), shape).copy()
    low = np.where(excess(high) < 0, high, low)
    for _ in range(40):
        middle = (low + high) / 2
        above = excess(middle) > 0
        low, high = np.where(above, low, middle), np.where(above, middle, high)
    drain_v = (low + high) / 2
    current, ron = through(drain_v)
    return {"drain_v": drain_v, "ld_v": vdd - current * load, "current_a": current, "mux_ohm": ron, "load_ohm": load}


def cell_ro(batch: Batch, drain_v):
    step = 1e-3
    gate_v = size(batch, "bias.gate_v")
    names = ("array.cell_width_um", "array.cell_length_um")
    slope = (cell_current(batch, gate_v, drain_v + step, *names) - cell_current(batch, gate_v, drain_v - step, *names)) / (
        2 * step)
    batch.flag(slope <= 0)
    return 1 / np.where(slope > 0, slope, 1.0)


def spread(levels, weights):
    # Weigh the quadrature's levels by sums over the first axis, which no BLAS call splits among
    # threads, so that the last digits do not depend on the machine's cores
    weights = np.reshape(weights, (-1,) + (1,) * (np.ndim(levels) - 1))
    mean = (weights * levels).sum(axis=0)
    return np.sqrt(np.maximum((weights * (levels - mean) ** 2).sum(axis=0), 0.0))


def column_pitch(sizes: dict):
    # Follow rules.column_pitch and its rounding up to the grid, elementwise
    grid = rules.RULES["grid"]
    length = np.maximum(sizes["array"]["cell_length_um"], sizes["mux"]["length_um"])
    drawn = np.ceil(np.round(length / (2 * grid), 6)) * 2 * grid
    span = drawn + 2 * rules.RULES["gate_to_diffcont"] + rules.RULES["diffusion_pad"]
    tracks = sizes["array"]["rows"] + 2
    width = rules.RULES["track_start"] + (tracks - 1) * rules.RULES["track_pitch"] + rules.RULES["device_gap"] + span
    return np.round(np.ceil(np.round(width / grid, 6)) * grid, 3)


def node_capacitance(batch: Batch, level_v, capacitor_f):
    parts = equations.node_terms(kits.get(batch.sizes["kit"]), batch.processes, batch.vdd, batch.sizes, level_v,
                                 capacitor_f, column_pitch(batch.sizes))
    return sum(parts.values())


# Comparator

def switch_overdrive(batch: Batch, channel_v):
    step = 0.01
    volts = batch.fit.grid["switch_volts"]
    name = "comparator.switch_width_um"
    conductance = switch_conductance(batch, "pfet", channel_v, name)
    low, high = np.maximum(channel_v - step, volts[0]), np.minimum(channel_v + step, volts[-1])
    slope = (switch_conductance(batch, "pfet", high, name) - switch_conductance(batch, "pfet", low, name)) / (high - low)
    batch.flag((conductance <= 0) | (slope <= 0))
    return conductance / np.where(slope > 0, slope, 1.0)


def switch_charge(batch: Batch, stored_v, vdd):
    kit = kits.get(batch.sizes["kit"])
    width = size(batch, "comparator.switch_width_um")
    overdrive = switch_overdrive(batch, stored_v)
    return overdrive, equations.injected_charge(kit, batch.processes, overdrive, width,
                                                kit.device("pfet").min_length_um, vdd)


def residual_offset(batch: Batch, stored_v, vdd):
    kit = kits.get(batch.sizes["kit"])
    overdrive, charge = switch_charge(batch, stored_v, vdd)
    node = equations.sampling_capacitance(kit, batch.sizes) + equations.input_capacitance(kit, batch.sizes,
                                                                                        batch.processes)
    return {"overdrive_v": overdrive, "charge_c": charge, "node_f": node, "offset_v": charge / node}


def stored_output_residue(batch: Batch, stored_v, vdd):
    kit = kits.get(batch.sizes["kit"])
    comparator = batch.sizes["comparator"]
    charge = switch_charge(batch, stored_v, vdd)[1]
    gate = kit.mos_capacitance("nfet", batch.processes).channel(comparator["latch_input_width_um"],
                                                                comparator["latch_input_length_um"])
    side = comparator["output_side_um"]
    return charge / (kit.capacitance(side, side) + gate)


def tail_current(batch: Batch):
    return scaled_current(batch, size(batch, "bias.gate_v"), equations.TAIL_DRAIN_V, "comparator.tail_width_um",
                          "array.cell_length_um")


def preamplifier_point(batch: Batch, reference_v) -> dict:
    vdd = batch.vdd
    pair = ("comparator.pair_width_um", "comparator.pair_length_um")
    tail = ("comparator.tail_width_um", "array.cell_length_um")
    gate_v = bias_gate_v(batch)

    # Tail current at the tail's own drain, which the pair's source sets
    tail_v = equations.TAIL_DRAIN_V
    for _ in range(3):
        current = nfet_current(batch, gate_v, tail_v, 0.0, *tail)
        tail_v = solve(lambda source: nfet_current(batch, reference_v, reference_v, source, *pair), current / 2, 0.0,
                       reference_v, rising=False)

    # Mirror's diode at half the tail current, and OUT at XR, which storage holds at X
    source_gate = solve(lambda value: mirror_current(batch, value, value), current / 2, 0.0, vdd)
    mirror_v = vdd - source_gate
    output_v = reference_v
    pair_saturation = nfet_saturation(batch, reference_v, output_v, tail_v, *pair)
    mirror_saturation = equations.saturation_voltage(mirror_parameters(batch), source_gate, vdd - output_v,
                                                     batch.thermal)
    tail_saturation = nfet_saturation(batch, gate_v, tail_v, 0.0, *tail)
    return {
        "tail_a": current,
        "tail_v": tail_v,
        "mirror_v": mirror_v,
        "gate_v": gate_v,
        "margins": equations.saturation_margins(vdd, output_v, tail_v, mirror_v, pair_saturation, mirror_saturation,
                                                tail_saturation),
    }


def spread_point(batch: Batch) -> dict:
    # Solve the preamplifier once at VREF and at either end of its spread, for the window and the gain
    def make():
        reference_v = equations.reference_level(batch.sizes, batch.vdd)
        sigma = equations.reference_sigma(batch.sizes, batch.vdd)
        levels = np.stack([reference_v - equations.WINDOW_SIGMAS * sigma, reference_v,
                           reference_v + equations.WINDOW_SIGMAS * sigma])
        return {"levels": levels, "sigma_v": sigma, **preamplifier_point(batch, levels)}
    return batch.remember(("spread",), make)


def preamplifier_signal(batch: Batch) -> dict:
    pair = ("comparator.pair_width_um", "comparator.pair_length_um")
    spread = spread_point(batch)
    reference_v = spread["levels"][1]
    point = {name: spread[name][1] for name in ("tail_a", "tail_v")}
    tail_v, step = point["tail_v"], 1e-3
    gm = (nfet_current(batch, reference_v + step, reference_v, tail_v, *pair)
          - nfet_current(batch, reference_v - step, reference_v, tail_v, *pair)) / (2 * step)
    slopes = (output_slope(batch, "cell", *pair)
              + output_slope(batch, "mirror", "comparator.mirror_width_um", "comparator.mirror_length_um"))
    output = point["tail_a"] / 2 * slopes
    return {"gm": gm, "gain": gm / output, "tail_a": point["tail_a"], "tail_v": point["tail_v"],
            "reference_v": reference_v}


def threshold(batch: Batch, stored_v, vdd, gain) -> dict:
    # Take the gain from a batch of more corners where one has solved the preamplifier already
    kit = kits.get(batch.sizes["kit"])
    couple = equations.coupling(kit, batch.sizes)
    residue = stored_output_residue(batch, stored_v, vdd)
    latch = equations.latch_offset_sigma(kit, batch.sizes)
    residual = equations.residual_sigma(kit, batch.processes, batch.sizes)
    return {"gain": gain, "mean_v": (residue / gain) / couple,
            "sigma_v": np.sqrt(residual ** 2 + (latch / gain) ** 2) / couple}


def window(batch: Batch) -> dict:
    spread = spread_point(batch)

    # Least margin of every device at either end of VREF's spread
    least = {name: margin.min(axis=0) for name, margin in spread["margins"].items()}
    return {"reference_v": spread["levels"][1], "sigma_v": spread["sigma_v"],
            "least_v": np.minimum.reduce(list(least.values())), "margins": least,
            "overdrive_v": switch_overdrive(batch, spread["levels"][0])}


def storage_residue(batch: Batch, step_v, window_s):
    kit = kits.get(batch.sizes["kit"])
    reference_v = equations.reference_level(batch.sizes, batch.vdd)
    conductance = switch_conductance(batch, "pfet", reference_v, "comparator.switch_width_um")
    batch.flag(conductance <= 0)
    node = equations.sampling_capacitance(kit, batch.sizes) + equations.input_capacitance(kit, batch.sizes,
                                                                                        batch.processes)
    tau = (1 / np.where(conductance > 0, conductance, 1.0) + equations.reference_resistance(batch.sizes)) * node
    return step_v * np.exp(-window_s / tau)


def core_supply_current(batch: Batch, cell_a):
    return equations.supply_current(cell_a, tail_current(batch), bias_current(batch))


def area(sizes: dict) -> np.ndarray:
    return equations.area(sizes, column_pitch(sizes))["area_um2"]
