"""Benches of the analog front"""

from anaprint import netlist
from anaprint.benches.shared import (BENCH_FOLDER, bit_ns, deck_settings, options, select_sources, settle_addresses,
                                     transient)

SETTLE_DECK = BENCH_FOLDER / "settle.sp"
SWEEP_DECK = BENCH_FOLDER / "sweep.sp"
LEVEL_DECK = BENCH_FOLDER / "level.sp"

# Stand-in for the comparator's input until idcomp is sized
SAMPLING_CAPACITOR_FF = 150

# Settling band of the specification's settling row, and the levels of the tail fit
BAND_MV = 1
FIT_HIGH_MV = 8
FIT_LOW_MV = 2

# Start of the tail fit after the address step. The selects have finished by 1.4 ns, and
# the charge sharing through the mux is over a few hundred picoseconds later.
FIT_AFTER_NS = 5

# Window at the end of each hold over which the settle bench averages the load current
CURRENT_WINDOW_NS = 100

# Shortest hold of each settle step. A hold as short as a bit at a fast rate would cap
# every settling figure under the specification's 200 ns limit.
HOLD_NS = 1000


def control(addresses: list[int], hold: float, settings: dict) -> list[str]:
    stop = len(addresses) * hold
    return [
        ".control",
        "set num_threads=1",
        transient(settings, stop),
        "",
        "* Address chain and levels",
        "compose address values " + " ".join(str(address) for address in addresses),
        f"let hold = {hold:g}e-9",
        f"let band = {BAND_MV:g}e-3",
        f"let high = {FIT_HIGH_MV:g}e-3",
        f"let low = {FIT_LOW_MV:g}e-3",
        f"let after = {FIT_AFTER_NS:g}e-9",
        "let index = vector(length(time))",
        "let step = 1",
        "",
        "while step < length(address)",
        "  let start = step * hold",
        "  let window = (time ge start - 1e-12) * (time lt start + hold - 1e-12)",
        "  let first = vecmin(index + length(time) * (1 - window))",
        "  let last = vecmax(window * index)",
        "",
        "  * Levels at the end of this hold and of the one before",
        "  let final = v(ld)[last]",
        "  let previous = v(ld)[first]",
        "  let error = window * abs(v(ld) - final)",
        "  let excursion = vecmax(error)",
        "  let excursion_mv = excursion * 1e3",
        "  let level_mv = abs(final - previous) * 1e3",
        "",
        "  * Refuse a step that never left the band",
        "  if excursion le band",
        "    echo \"Error: settle step $&step shows no excursion beyond the band\"",
        "  else",
        "",
        "    * Find the last exit from the band",
        "    let out = vecmax((error gt band) * index)",
        "    let part = (error[out] - band) / (error[out] - error[out + 1])",
        "    let settle = (time[out] + part * (time[out + 1] - time[out]) - start) * 1e9",
        "",
        "    * Measure the mux on-resistance at the settled level. Take the load current as the supply",
        f"    * current averaged over the hold's last {CURRENT_WINDOW_NS:g} ns, as a source's current at a single",
        "    * time point rings under trapezoidal integration.",
        "    let held = address[step]",
        "    echo \"address = $&held\"",
        "    let drain = v(xdut.d$&held)",
        f"    let from = start + hold - {CURRENT_WINDOW_NS:g}e-9",
        "    let to = start + hold - 1e-12",
        "    meas tran load_a avg vdd#branch from=$&from to=$&to",
        "    let ron = (final - drain[last]) / (-load_a) / 1e3",
        "",
        "    echo \"t_settle_ns = $&settle\"",
        "    echo \"excursion_mv = $&excursion_mv\"",
        "    echo \"level_mv = $&level_mv\"",
        "    echo \"ld_v = $&final\"",
        "    echo \"mux_ron_kohm = $&ron\"",
        "",
        "    * Fit the tail between two levels when it is still above both once the switching is over",
        "    if vecmax(error * (time ge start + after)) gt high",
        "      let top = vecmax((error gt high) * index)",
        "      let bottom = vecmax((error gt low) * index)",
        "      let part = (error[top] - high) / (error[top] - error[top + 1])",
        "      let top = time[top] + part * (time[top + 1] - time[top])",
        "      let part = (error[bottom] - low) / (error[bottom] - error[bottom + 1])",
        "      let bottom = time[bottom] + part * (time[bottom + 1] - time[bottom])",
        "      let tau = (bottom - top) * 1e9 / ln(high / low)",
        "      echo \"tau_ns = $&tau\"",
        "    end",
        "  end",
        "  let step = step + 1",
        "end",
        ".endc",
    ]


def supplies(sizes: dict) -> list[str]:
    return ["* Supply and gate bias", "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vg vg 0 {sizes['bias']['gate_v']:g}"]


def core_instance(sizes: dict) -> str:
    return "xdut " + " ".join(port.lower() for port in netlist.front_ports(sizes)) + " idfront"


def stimulus(sizes: dict, addresses: list[int], bit: float, capacitor_ff: float = SAMPLING_CAPACITOR_FF) -> list[str]:
    return [
        *supplies(sizes),
        "",
        "* Sampling capacitor's stand-in",
        f"Cin ld 0 {capacitor_ff:g}f",
        "",
        "* Selects",
        *select_sources(sizes, addresses, bit),
        "",
        core_instance(sizes),
        "",
    ]


def settle_hold_ns(sizes: dict) -> float:
    return max(bit_ns(sizes), HOLD_NS)


def render_settle(sizes: dict, capacitor_ff: float = SAMPLING_CAPACITOR_FF, settings: dict | None = None) -> str:
    settings = deck_settings("settle", settings)
    hold = settle_hold_ns(sizes)
    addresses = settle_addresses(sizes)
    lines = [
        "* settle: LD settling of idfront over the worst address steps",
        "* Generated by `anaprint bench settle` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *options(settings),
    ]
    lines += stimulus(sizes, addresses, hold, capacitor_ff)
    return "\n".join(lines + control(addresses, hold, settings) + [".end"]) + "\n"


def render_sweep(sizes: dict, settings: dict | None = None) -> str:
    settings = deck_settings("sweep", settings)
    bit = bit_ns(sizes)
    count = netlist.cell_count(sizes)
    addresses = list(range(count))
    lines = [
        "* sweep: one readout sweep of every idfront address at the rated timing",
        "* Generated by `anaprint bench sweep` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *options(settings),
    ]
    lines += stimulus(sizes, addresses, bit)
    lines += [
        ".control",
        "set num_threads=1",
        transient(settings, count * bit),
        "",
        "* Levels at the end of each bit",
        "let step = 0",
        f"while step < {count}",
        f"  let ends = {bit:g}e-9 * (step + 1) - 1e-9",
        "  meas tran ld_v find v(ld) at=$&ends",
        "  let step = step + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def render_level(sizes: dict) -> str:
    lines = [
        "* level: operating point of idfront at address 0",
        "* Generated by `anaprint bench level` from designs/idtile/sizes.yaml. Do not edit.",
        "",
    ]
    lines += stimulus(sizes, [0], bit_ns(sizes))
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let ld_v = v(ld)",
        "let idd_ua = -vdd#branch * 1e6",
        'echo "ld_v = $&ld_v"',
        'echo "idd_ua = $&idd_ua"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def render_levels(sizes: dict) -> str:
    columns = sizes["array"]["columns"]
    count = netlist.cell_count(sizes)
    lines = [
        "* levels: settled LD of idfront at every address",
        "* Generated by `anaprint bench levels` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *supplies(sizes),
        "",
        "* Selects, all off until the control block sets them",
    ]
    for kind, total in (("col", columns), ("row", sizes["array"]["rows"])):
        for index in range(total):
            lines += [f"V{kind}{index} {kind}{index} 0 dc 0", f"V{kind}{index}_n {kind}{index}_n 0 dc {{vdd}}"]
    lines += [
        "",
        core_instance(sizes),
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]
    previous = None
    for address in range(count):
        row, column = divmod(address, columns)

        # Take the supply from the latest operating point, whose plot holds the vectors
        lines += [f"* Address {address}", "let supply = v(vdd)"]
        for kind, index, old in (("col", column, None if previous is None else previous[1]),
                                 ("row", row, None if previous is None else previous[0])):
            if old == index:
                continue
            if old is not None:
                lines += [f"alter v{kind}{old} dc = 0", f"alter v{kind}{old}_n dc = $&supply"]
            lines += [f"alter v{kind}{index} dc = $&supply", f"alter v{kind}{index}_n dc = 0"]
        lines += ["op", "let level = v(ld)", "let current = -vdd#branch * 1e6",
                  'echo "ld_v = $&level"', 'echo "idd_ua = $&current"']
        previous = (row, column)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
