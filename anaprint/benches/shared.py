"""Shared deck parts"""

from anaprint import netlist
from anaprint.design import ROOT, load_design

BENCH_FOLDER = ROOT / "benches"

# One rise time for every select and phase, and the break-before-make gap of the selects
EDGE_NS = 0.2
GAP_NS = 1.0

# Reference storage in cycles of a bit
STORAGE_START_CYCLE = 10
STORAGE_STOP_CYCLE = 15

# Phases of the comparator in cycles of a bit, as in the plan's timing table. The register
# opens halfway through the latch cycle and closes a nanosecond before the latch resets, and
# storage starts a nanosecond after the latch has reset.
LATCH_CYCLE = 9
REGISTER_OPEN_CYCLE = 9.5
PHASE_GAP_NS = 1.0


def bit_ns(sizes: dict) -> float:
    return 1000 / sizes["bit_rate_mbps"]


def settle_addresses(sizes: dict) -> list[int]:
    rows = sizes["array"]["rows"]
    columns = sizes["array"]["columns"]
    count = rows * columns
    addresses = [0, 1]
    for row in range(rows):
        addresses += [row * columns + columns - 1, (row + 1) * columns % count]
    return addresses


def select_wave(selected: list[bool], bit: float, inverted: bool) -> str:
    def level(on: bool) -> str:
        return "{vdd}" if on != inverted else "0"

    if all(on == selected[0] for on in selected):
        return level(selected[0])
    points = [(0.0, level(selected[0]))]
    for index in range(1, len(selected)):
        if selected[index] == selected[index - 1]:
            continue

        # Delay the turn-on so that the old select is off first
        start = index * bit + (EDGE_NS + GAP_NS if selected[index] else 0.0)
        points += [(start, level(selected[index - 1])), (start + EDGE_NS, level(selected[index]))]
    return "pwl(" + " ".join(f"{time:.12g}n {value}" for time, value in points) + ")"


def select_sources(sizes: dict, addresses: list[int], bit: float) -> list[str]:
    # Write the selects as PWL sources, whose shared edges keep one time point. Pulses of eight and
    # sixty-four bits put the edges of a column and a row a few ulps apart, and ngspice then stopped
    # on a time step too small.
    columns, rows = sizes["array"]["columns"], sizes["array"]["rows"]
    lines = []
    for kind, total, position in (("col", columns, lambda address: address % columns),
                                  ("row", rows, lambda address: address // columns)):
        for index in range(total):
            selected = [position(address) == index for address in addresses]
            lines.append(f"V{kind}{index} {kind}{index} 0 {select_wave(selected, bit, False)}")
            lines.append(f"V{kind}{index}_n {kind}{index}_n 0 {select_wave(selected, bit, True)}")
    return lines


def deck_settings(name: str, settings: dict | None = None) -> dict:
    # Take the deck's time steps and options from the design file unless given
    return settings if settings is not None else load_design()["simulation"][name]


def options(settings: dict) -> list[str]:
    given = settings.get("options") or {}
    if not given:
        return []
    words = [f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}"
             for name, value in given.items()]
    return ["* Simulator options", ".options " + " ".join(words), ""]


def transient(settings: dict, stop_ns: float) -> str:
    return f"tran {settings['step_ns']:g}n {stop_ns:.12g}n 0 {settings['maximum_step_ns']:g}n"


def core_supplies() -> list[str]:
    return ["* Supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]


def idcore_instance(sizes: dict) -> str:
    return "xdut " + " ".join(port.lower() for port in netlist.core_ports(sizes)) + " idcore"


def core_sources(sizes: dict, phases: list[str], selects: list[str]) -> list[str]:
    return [*core_supplies(), "* Phases of the comparator", *phases, "", "* Selects", *selects, "",
            idcore_instance(sizes), ""]


# Levels are read where a phase starts to move, which is a time point of every run, so that a long
# time step leaves no interpolation in them

def storage_end_ns(cycle: float) -> float:
    return STORAGE_STOP_CYCLE * cycle - EDGE_NS


def latch_start_ns(cycle: float) -> float:
    return LATCH_CYCLE * cycle
