"""Process kit data"""

import math
import os
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np


PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Corner names of the passives, and the parameter files that each selects
PASSIVE_LEVELS = {"typ": "nom", "low": "low", "high": "high"}


class KitError(ValueError):
    pass


# Arithmetic on a size or on an array of candidates' sizes. A scalar stays a plain float,
# since the sizes files take no numpy numbers.

def larger(first, second):
    if isinstance(first, np.ndarray) or isinstance(second, np.ndarray):
        return np.maximum(first, second)
    return max(first, second)


def smaller(first, second):
    if isinstance(first, np.ndarray) or isinstance(second, np.ndarray):
        return np.minimum(first, second)
    return min(first, second)


def logarithm(value):
    return np.log(value) if isinstance(value, np.ndarray) else math.log(value)


def root(value):
    return np.sqrt(value) if isinstance(value, np.ndarray) else math.sqrt(value)


def exponential(value):
    return np.exp(value) if isinstance(value, np.ndarray) else math.exp(value)


@dataclass(frozen=True)
class Device:
    name: str
    min_width_um: float
    min_length_um: float


@dataclass(frozen=True)
class MosCapacitance:
    area: float
    area_grading: float
    area_potential: float
    sidewall: float
    sidewall_grading: float
    sidewall_potential: float
    gate_edge: float
    gate_edge_grading: float
    gate_edge_potential: float
    overlap: float
    fringe: float
    oxide: float

    def junction(self, area_um2: float, perimeter_um: float, width_um: float, reverse_v: float) -> float:
        sidewall_um = larger(perimeter_um - width_um, 0.0)
        return (self.area * area_um2 * 1e-12 / (1 + reverse_v / self.area_potential) ** self.area_grading
                + self.sidewall * sidewall_um * 1e-6 / (1 + reverse_v / self.sidewall_potential) ** self.sidewall_grading
                + self.gate_edge * width_um * 1e-6 / (1 + reverse_v / self.gate_edge_potential) ** self.gate_edge_grading)

    def overlap_capacitance(self, width_um: float) -> float:
        return (self.overlap + self.fringe) * width_um * 1e-6

    def channel(self, width_um: float, length_um: float) -> float:
        return 3.9 * 8.854e-12 / self.oxide * width_um * length_um * 1e-12


@dataclass(frozen=True)
class PolyResistor:
    sheet_ohm: float
    length_offset_um: float
    width_offset_um: float
    narrow_width_um: float
    narrow_slope: float
    head_ohm_um: float
    head_width_um: float
    substrate_f_um2: float
    end_length_um: float
    mismatch_um: float = 0.0

    def resistance(self, length_um: float, width_um: float) -> float:
        narrow = self.narrow_slope * larger(self.narrow_width_um - width_um, 0.0)
        width = width_um - self.width_offset_um - narrow
        head = self.head_ohm_um / (width + self.head_width_um)
        return self.sheet_ohm * (length_um - self.length_offset_um) / width + 2 * head

    def length(self, resistance_ohm: float, width_um: float) -> float:
        head = self.resistance(self.length_offset_um, width_um)
        per_um = self.resistance(self.length_offset_um + 1.0, width_um) - head
        return self.length_offset_um + (resistance_ohm - head) / per_um

    def end_capacitance(self, length_um: float, width_um: float) -> float:
        return self.substrate_f_um2 * (width_um - self.width_offset_um) * (length_um + self.end_length_um) / 2

    def sigma(self, length_um: float, width_um: float) -> float:
        # Relative sigma of the body's resistance; the heads' share of a long resistor is left out
        return self.mismatch_um / root(width_um * length_um)


@dataclass(frozen=True)
class Mismatch:
    coefficient_v_um: float
    length_terms: tuple[float, float]
    width_terms: tuple[float, float]
    area_terms: tuple[float, float]

    def sigma(self, width_um: float, length_um: float) -> float:
        length = self.length_terms[0] / length_um + self.length_terms[1]
        width = self.width_terms[0] / width_um + self.width_terms[1]
        area = self.area_terms[0] / (width_um * length_um) + self.area_terms[1]
        return self.coefficient_v_um / root(width_um * length_um) * length * width * area


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    devices: dict = field(default_factory=dict)
    capacitances: dict = field(default_factory=dict)
    corner_scales: dict = field(default_factory=dict)
    load_model: PolyResistor | None = None
    mismatches: dict = field(default_factory=dict)
    capacitor_f_um2: float = 0.0
    capacitor_grow_um: float = 0.0

    @property
    def root(self) -> Path:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"kit {self.name}: PDK_ROOT is not set")
        path = Path(pdk_root) / self.pdk
        if not path.is_dir():
            raise KitError(f"kit {self.name}: {path} is not a folder")
        return path

    @property
    def combined_library(self) -> Path:
        path = self.root / "libs.tech" / "combined" / "sky130.lib.spice"
        if not path.is_file():
            raise KitError(f"kit {self.name}: no combined model library at {path}")
        return path

    def section(self, process: str, mismatch: bool = False) -> str:
        if process not in PROCESSES:
            raise KitError(f"kit {self.name}: no process corner {process!r}")
        return f"{process}_mm" if mismatch else process

    def model_files(self, process: str, res: str = "typ", cap: str = "typ") -> list[Path]:
        self.section(process)
        for name, level in (("res", res), ("cap", cap)):
            if level not in PASSIVE_LEVELS:
                raise KitError(f"kit {self.name}: no {name} corner {level!r}")
        if (res == "typ") != (cap == "typ"):
            raise KitError(f"kit {self.name}: res and cap corners must both be typical or both low or high")
        folder = self.combined_library.parent
        res_file, cap_file = PASSIVE_LEVELS[res], PASSIVE_LEVELS[cap]
        rescap = f"res_{'typical' if res == 'typ' else res}__cap_{'typical' if cap == 'typ' else cap}"
        names = [
            f"continuous/parameters_fet_{process}.spice",
            f"continuous/parameters_res_{res_file}.spice",
            f"continuous/parameters_cap_{cap_file}.spice",
            *(f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
            f"corners/{process}.spice",
            f"corners/{process}/specialized_cells.spice",
            f"rescap/{rescap}.spice",
            f"rescap/{rescap}__lin.spice",
        ]
        paths = [folder / name for name in names]
        for path in paths:
            if not path.is_file():
                raise KitError(f"kit {self.name}: model file {path} is missing")
        return paths

    def header(self, corner, seed: int | None = None) -> str:
        lines = [
            f"* run at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
            f".param MC_MM_SWITCH={0 if seed is None else 1}",
            ".param MC_PR_SWITCH=0",
            ".param corner_factor=1",
            ".param process_mc_factor=1",
            ".param mismatch_factor=1",
        ]
        lines += [f".include {path}" for path in self.model_files(corner.process, corner.res, corner.cap)]
        if seed is not None:
            lines.append(f".option seed={seed}")
        lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        return "\n".join(lines) + "\n"

    def device(self, role: str) -> Device:
        try:
            return self.devices[role]
        except KeyError:
            raise KitError(f"kit {self.name}: no device for {role!r}") from None

    def mos_capacitance(self, role: str, process: str | tuple) -> MosCapacitance:
        if isinstance(process, tuple):
            # Stack the coefficients of several corners on a first axis, against candidates on the second
            each = [self.mos_capacitance(role, name) for name in process]
            return MosCapacitance(*(np.array([[getattr(item, part.name)] for item in each])
                                    for part in fields(MosCapacitance)))
        if role not in self.capacitances:
            raise KitError(f"kit {self.name}: no capacitance coefficients for {role!r}")
        if process not in self.corner_scales:
            raise KitError(f"kit {self.name}: no capacitance scales for process {process!r}")
        junction, oxide = self.corner_scales[process][role]
        base = self.capacitances[role]
        return MosCapacitance(
            base.area * junction, base.area_grading, base.area_potential,
            base.sidewall * junction, base.sidewall_grading, base.sidewall_potential,
            base.gate_edge * junction, base.gate_edge_grading, base.gate_edge_potential,
            base.overlap / oxide, base.fringe, base.oxide)

    def mismatch(self, role: str) -> Mismatch:
        if role not in self.mismatches:
            raise KitError(f"kit {self.name}: no mismatch model for {role!r}")
        return self.mismatches[role]

    def capacitance(self, width_um: float, length_um: float) -> float:
        if self.capacitor_f_um2 <= 0:
            raise KitError(f"kit {self.name}: no capacitor model")
        return self.capacitor_f_um2 * (width_um + self.capacitor_grow_um) * (length_um + self.capacitor_grow_um)

    def load(self) -> PolyResistor:
        if self.load_model is None:
            raise KitError(f"kit {self.name}: no load resistor model")
        return self.load_model


SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    devices={
        "nfet": Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        "pfet": Device("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
        "pfet_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35),
        "load": Device("sky130_fd_pr__res_xhigh_po_0p35", 0.35, 0.50),
        "capacitor": Device("sky130_fd_pr__cap_mim_m3_1", 2.0, 2.0),
    },

    # Area capacitance of cap_mim_m3_1 per um2, and the growth of each side (sw_cap_mim_ca and
    # sw_cap_mim_dw of the nominal capacitor parameters)
    capacitor_f_um2=2e-15,
    capacitor_grow_um=0.15,

    # Coefficients of the nfet_01v8 and pfet_01v8 model cards at typical, the same in every bin.
    # The pfet card scales its sidewalls by the corner's junction over 7.3802e-4, not over its own
    # typical 7.408e-4, so its typical sidewalls carry that ratio.
    capacitances={
        "nfet": MosCapacitance(1.35e-3, 0.44, 0.729, 3.67354204e-11, 9e-4, 0.2,
                               2.38232788e-10, 0.8, 0.95578, 2.449068e-10, 1.4067e-12, 4.148e-9),
        "pfet": MosCapacitance(7.408e-4, 0.34629, 0.6587, 9.888892e-11 * 7.408e-4 / 7.3802e-4, 0.29781, 0.7418,
                               2.39155046e-10 * 7.408e-4 / 7.3802e-4, 0.9274, 1.4338, 5.248925e-11, 1.2e-11, 4.23e-9),
    },

    # Junction and oxide ratios of each process corner to typical
    corner_scales={
        process: {"nfet": (nsd / 1.35e-3, tox / 4.148e-9), "pfet": (psd / 7.408e-4, tox / 4.148e-9)}
        for process, (nsd, psd, tox) in {
            "tt": (1.35e-3, 7.408e-4, 4.148e-9),
            "ss": (1.55e-3, 7.871e-4, 4.300e-9),
            "ff": (1.13e-3, 6.889e-4, 4.000e-9),
            "sf": (1.04e-3, 8.081e-4, 4.148e-9),
            "fs": (1.64e-3, 6.679e-4, 4.148e-9),
        }.items()
    },

    # The res_xhigh_po body, heads and substrate capacitance at the kit's nominal sheet resistance,
    # and the body's mismatch coefficient sw_mm_sky130_fd_pr__res_xhigh_po. In ngspice the kit's
    # load keeps the same resistance from -40 C to 125 C, as the body's tc1 and tc2 do not act on
    # its expression, so this model leaves temperature out as well.
    load_model=PolyResistor(2000.0, 0.0592, 0.056, 0.69, 0.0672, 188.2, 1.41, 1.06e-16, 2.08, 4.64e-2),

    # Threshold mismatch: the coefficient sw_mm_vth0 of the global parameters over the root of
    # the area, times the length, width and area terms of the model's delvto for nfet_01v8,
    # while the delvto of pfet_01v8 and pfet_01v8_lvt applies no terms to its mismatch
    mismatches={
        "nfet": Mismatch(3.356e-3, (0.008 * 8, 0.992), (0.035 * 7, 0.965), (0.001 * 56, 0.999)),
        "pfet": Mismatch(5.856e-3, (0.0, 1.0), (0.0, 1.0), (0.0, 1.0)),
        "pfet_lvt": Mismatch(1.089e-2, (0.0, 1.0), (0.0, 1.0), (0.0, 1.0)),
    },
)

KITS = {SKY130.name: SKY130}


def get(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r} (known: {known})") from None
