"""Bench decks"""

from pathlib import Path

from anaprint import equations, fit, models, netlist
from anaprint import kit as kits
from anaprint.design import ROOT, load_design

BENCH_FOLDER = ROOT / "benches"
SETTLE_DECK = BENCH_FOLDER / "settle.sp"
SWEEP_DECK = BENCH_FOLDER / "sweep.sp"
LEVEL_DECK = BENCH_FOLDER / "level.sp"

# Stand-in for the comparator's input until idcomp is sized
SAMPLING_CAPACITOR_FF = 150

# One rise time for every select and phase, and the break-before-make gap of the selects
EDGE_NS = 0.2
GAP_NS = 1.0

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

# Wait after storage before the offset bench reads X again, in cycles
OFFSET_WAIT_CYCLES = 1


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


# Reference storage in cycles of a bit
STORAGE_START_CYCLE = 10
STORAGE_STOP_CYCLE = 15


# Phases of the comparator in cycles of a bit, as in the plan's timing table. The register
# opens halfway through the latch cycle and closes a nanosecond before the latch resets, and
# storage starts a nanosecond after the latch has reset.
LATCH_CYCLE = 9
REGISTER_OPEN_CYCLE = 9.5
PHASE_GAP_NS = 1.0


# Levels are read where a phase starts to move, which is a time point of every run, so that a long
# time step leaves no interpolation in them

def storage_end_ns(cycle: float) -> float:
    return STORAGE_STOP_CYCLE * cycle - EDGE_NS


def latch_start_ns(cycle: float) -> float:
    return LATCH_CYCLE * cycle


def phase_wave(start: float, stop: float, bit: float, inverted: bool, bits, shift: float = 0.0,
               started: bool = False) -> str:
    # Write a phase as a PWL source. As pulses, the same edges at a largest time step of 10 ns gave
    # bits that the tight run did not (doc/runner.rst, section on the deck settings).
    active, idle = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    points = [(0.0, active if started else idle)]

    # Close the phase that the deck starts in
    if started:
        points += [(stop - shift - EDGE_NS, active), (stop - shift, idle)]
    for index in bits:
        base = index * bit - shift
        points += [(base + start, idle), (base + start + EDGE_NS, active), (base + stop - EDGE_NS, active),
                   (base + stop, idle)]
    return "pwl(" + " ".join(f"{time:.12g}n {level}" for time, level in points) + ")"


def phase_sources(sizes: dict, bits, latch: bool = True, shift: float = 0.0, stored: bool = False) -> list[str]:
    bit = bit_ns(sizes)
    cycle = bit / sizes["cycles_per_bit"]
    storage = (STORAGE_START_CYCLE * cycle + PHASE_GAP_NS, STORAGE_STOP_CYCLE * cycle)
    latching = (LATCH_CYCLE * cycle, STORAGE_START_CYCLE * cycle)
    register = (REGISTER_OPEN_CYCLE * cycle, STORAGE_START_CYCLE * cycle - PHASE_GAP_NS)
    lines = [f"Vstore_n store_n 0 {phase_wave(*storage, bit, True, bits, shift, stored)}"]
    if latch:
        lines += [f"Vlatch latch 0 {phase_wave(*latching, bit, False, bits, shift)}",
                  f"Vreg reg 0 {phase_wave(*register, bit, False, bits, shift)}",
                  f"Vreg_n reg_n 0 {phase_wave(*register, bit, True, bits, shift)}"]
    else:
        lines += ["Vlatch latch 0 0", "Vreg reg 0 0", "Vreg_n reg_n 0 {vdd}"]
    return lines


def idcore_instance(sizes: dict) -> str:
    return "xdut " + " ".join(port.lower() for port in netlist.core_ports(sizes)) + " idcore"


def with_dc(lines: list[str]) -> list[str]:
    return [line.replace(" 0 pwl(", " 0 dc 0 pwl(", 1) for line in lines]


def core_sources(sizes: dict, phases: list[str], selects: list[str]) -> list[str]:
    return [*core_supplies(), "* Phases of the comparator", *phases, "", "* Selects", *selects, "",
            idcore_instance(sizes), ""]


def core_stimulus(sizes: dict, addresses: list[int], bit: float, settled: bool) -> list[str]:
    # Give the selects a DC value where the deck takes operating points after the transient
    selects = select_sources(sizes, addresses, bit)
    return core_sources(sizes, phase_sources(sizes, range(len(addresses))), with_dc(selects) if settled else selects)


def settled_levels(sizes: dict, addresses: list[int]) -> list[str]:
    columns = sizes["array"]["columns"]
    rows = sizes["array"]["rows"]
    # Keep the supply and the levels in shell variables, which every plot sees
    lines = ["* Settled level of every address, from an operating point with its selects held",
             "set transient = $curplot",
             "let supply_v = v(vdd)[0]",
             "set supply = $&supply_v"]
    for index, address in enumerate(addresses):
        row, column = divmod(address, columns)
        for kind, count, chosen in (("col", columns, column), ("row", rows, row)):
            for select in range(count):
                on, off = ("$supply", "0") if select == chosen else ("0", "$supply")
                lines += [f"alter v{kind}{select} dc = {on}", f"alter v{kind}{select}_n dc = {off}"]
        lines += ["op", f"let level = v(ld)", f"set settled{index} = $&level"]
    lines.append("setplot $transient")
    return lines


def hand_storage_ns(sizes: dict) -> float:
    # Take the typical corner's LD level and node from the equation models
    fitted = equations.load_fit(sizes["kit"])
    typical = next(iter(fitted.corners))
    level = equations.operating_point(fitted, typical, sizes)["ld_v"]
    node = equations.node_capacitance(fitted, typical, sizes, level, 0.0)
    sampling = equations.sampling_capacitance(kits.get(sizes["kit"]), sizes)
    return equations.load_resistance(sizes) * (sampling + node) * 1e9


def render_reference(sizes: dict, settings: dict | None = None) -> str:
    settings = deck_settings("reference", settings)
    bit = bit_ns(sizes)
    cycle = bit / sizes["cycles_per_bit"]
    addresses = settle_addresses(sizes)
    bits = len(addresses)
    store_end = storage_end_ns(cycle)
    lines = [
        "* reference: reference storage, kickback and bits of idcore at the rated timing",
        "* Generated by `anaprint bench reference` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *options(settings),
        *core_stimulus(sizes, addresses, bit, settled=True),
        ".control",
        "set num_threads=1",
        transient(settings, bits * bit),
        "",
        "* Supply current over whole bits, and the range of the preamplifier input X",
        f"meas tran supply_a avg vdd#branch from={bit:g}n to={bits * bit:g}n",
        "let idd_ua = -supply_a * 1e6",
        f"meas tran x_highest_v max v(xdut.xcomp.x) from={bit:g}n to={bits * bit:g}n",
        f"meas tran x_lowest_v min v(xdut.xcomp.x) from={bit:g}n to={bits * bit:g}n",
        "let index = vector(length(time))",
        "",
        "* Levels and phases of every bit",
    ]
    for index in range(bits):
        base = index * bit
        lines += [f"meas tran stored{index} find v(ld) at={base + store_end:.12g}n",
                  f"meas tran latched{index} find v(ld) at={base + latch_start_ns(cycle):.12g}n",
                  f"meas tran kick_high{index} max v(ld) from={base + LATCH_CYCLE * cycle:.12g}n "
                  f"to={base + STORAGE_START_CYCLE * cycle:.12g}n",
                  f"meas tran kick_low{index} min v(ld) from={base + LATCH_CYCLE * cycle:.12g}n "
                  f"to={base + STORAGE_START_CYCLE * cycle:.12g}n",
                  f"meas tran dout{index} find v(dout) at={base + STORAGE_STOP_CYCLE * cycle:.12g}n"]
    lines += ["", *settled_levels(sizes, addresses), "", "* Figures of every bit after the first"]
    storage_start = STORAGE_START_CYCLE * cycle + PHASE_GAP_NS
    for index in range(1, bits):
        base = index * bit
        lines += [
            f'echo "address = {addresses[index]}"',
            f"let step_mv = ($settled{index} - $settled{index - 1}) * 1e3",
            f"let bit = dout{index} gt supply_v / 2",
            f"let kickback_mv = max(kick_high{index} - latched{index}, latched{index} - kick_low{index}) * 1e3",
            f"let reference_error_mv = abs(stored{index} - $settled{index}) * 1e3",
            "print step_mv bit kickback_mv reference_error_mv",
            "",
            "* Fit the recovery from the storage kick between a half and a tenth of it",
            f"let window = (time ge {base + storage_start:.12g}e-9) * (time le {base + store_end:.12g}e-9)",
            f"let error = window * abs(v(ld) - $settled{index})",
            "let kick = vecmax(error)",
            "if kick gt 2e-3",
            "  let half = vecmax((error gt kick / 2) * index)",
            "  let part = (error[half] - kick / 2) / (error[half] - error[half + 1])",
            "  let half = time[half] + part * (time[half + 1] - time[half])",
            "  let tenth = vecmax((error gt kick / 10) * index)",
            "  let part = (error[tenth] - kick / 10) / (error[tenth] - error[tenth + 1])",
            "  let tenth = time[tenth] + part * (time[tenth + 1] - time[tenth])",
            "  let tau_store_ns = (tenth - half) * 1e9 / ln(5)",
            "  let kick_mv = kick * 1e3",
            "  print kick_mv tau_store_ns",
            "end",
        ]
    lines += [f"let hand_tau_store_ns = {hand_storage_ns(sizes):.6g}",
              "print idd_ua x_highest_v x_lowest_v hand_tau_store_ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_supplies() -> list[str]:
    return ["* Supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]


def render_offset(sizes: dict, settings: dict | None = None) -> str:
    settings = deck_settings("offset", settings)
    bit = bit_ns(sizes)
    cycle = bit / sizes["cycles_per_bit"]
    before = storage_end_ns(cycle)
    after = (STORAGE_STOP_CYCLE + OFFSET_WAIT_CYCLES) * cycle
    lines = [
        "* offset: residual offset of idcore's comparator after storage",
        "* Generated by `anaprint bench offset` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *options(settings),
        *core_supplies(),
        "* Storage, with the latch at rest",
        *phase_sources(sizes, range(1), latch=False),
        "",
        "* Selects of address 0",
        *select_sources(sizes, [0], bit),
        "",
        idcore_instance(sizes),
        "",
        ".control",
        "set num_threads=1",
        transient(settings, after + cycle),
        f"meas tran x_v find v(xdut.xcomp.x) at={before:.12g}n",
        f"meas tran x_after find v(xdut.xcomp.x) at={after:.12g}n",
        f"meas tran ld_v find v(ld) at={before:.12g}n",
        "let residual_offset_mv = (x_after - x_v) * 1e3",
        "print residual_offset_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Steps of the scan deck's time grid in a nanosecond. Put every pulse time on a 1 fs grid, so that
# edges which fall together stay equal in the deck's decimals. Printed to twelve digits off the grid,
# row 4 turned on 10 as after column 0's delay, width and periods, and the tight run stopped there on
# a time step too small.
GRID_STEPS = 10 ** 6


def on_grid(time_ns: float) -> int:
    return round(time_ns * GRID_STEPS)


def grid_bit_ns(sizes: dict) -> float:
    return on_grid(bit_ns(sizes)) / GRID_STEPS


def pulse(initial: str, pulsed: str, delay: int, width: int, period: int) -> str:
    edge = on_grid(EDGE_NS)
    times = " ".join(f"{steps / GRID_STEPS:.12g}n" for steps in (delay, edge, edge, width, period))
    return f"pulse({initial} {pulsed} {times})"


def scan_phase_sources(sizes: dict) -> list[str]:
    # Write each phase as one pulse a bit long, with the edges of phase_sources
    per_bit = sizes["cycles_per_bit"]
    bit = on_grid(bit_ns(sizes))
    edge, gap = on_grid(EDGE_NS), on_grid(PHASE_GAP_NS)

    # Rise from the start cycle and fall to the stop cycle, less the gaps
    def phase(initial: str, pulsed: str, start_cycle: float, stop_cycle: float, before: int = 0,
              after: int = 0) -> str:
        delay = round(start_cycle * bit / per_bit) + before
        width = round(stop_cycle * bit / per_bit) - after - edge - delay - edge
        return pulse(initial, pulsed, delay, width, bit)

    storage = (STORAGE_START_CYCLE, STORAGE_STOP_CYCLE, gap)
    latching = (LATCH_CYCLE, STORAGE_START_CYCLE)
    register = (REGISTER_OPEN_CYCLE, STORAGE_START_CYCLE, 0, gap)
    return [f"Vstore_n store_n 0 {phase('{vdd}', '0', *storage)}",
            f"Vlatch latch 0 {phase('0', '{vdd}', *latching)}",
            f"Vreg reg 0 {phase('0', '{vdd}', *register)}",
            f"Vreg_n reg_n 0 {phase('{vdd}', '0', *register)}"]


def scan_select_sources(sizes: dict) -> list[str]:
    # Write each select as one pulse over its run of addresses, repeated every eight bits for a column
    # and every sixty-four for a row, with the edges that select_sources gives the scan's addresses
    bit = on_grid(bit_ns(sizes))
    edge, gap = on_grid(EDGE_NS), on_grid(GAP_NS)
    columns, rows = sizes["array"]["columns"], sizes["array"]["rows"]
    lines = []
    for kind, total, run, period in (("col", columns, 1, columns), ("row", rows, columns, columns * rows)):
        for index in range(total):
            on, off = "{vdd}", "0"

            # Pulse the deselected gap of the select that starts selected
            if index == 0:
                delay = run * bit
                width = (period - run) * bit + gap
                first, second = on, off
            else:
                delay = index * run * bit + edge + gap
                width = run * bit - gap - 2 * edge
                first, second = off, on
            lines.append(f"V{kind}{index} {kind}{index} 0 {pulse(first, second, delay, width, period * bit)}")
            lines.append(f"V{kind}{index}_n {kind}{index}_n 0 {pulse(second, first, delay, width, period * bit)}")
    return lines


def render_scan(sizes: dict, settings: dict | None = None) -> str:
    settings = deck_settings("scan", settings)
    bit = grid_bit_ns(sizes)
    cycle = bit / sizes["cycles_per_bit"]
    count = netlist.cell_count(sizes)
    addresses = list(range(count)) + [0]
    bits = len(addresses)
    lines = [
        "* scan: one 64-bit readout of idcore at the rated timing",
        "* Generated by `anaprint bench scan` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *options(settings),
        *core_sources(sizes, scan_phase_sources(sizes), scan_select_sources(sizes)),
        ".control",
        "set num_threads=1",
        transient(settings, bits * bit),
        "let supply_v = v(vdd)[0]",
        "",
        "* Range of the preamplifier input after the first storage",
        f"meas tran x_highest_v max v(xdut.xcomp.x) from={bit:.12g}n to={bits * bit:.12g}n",
        f"meas tran x_lowest_v min v(xdut.xcomp.x) from={bit:.12g}n to={bits * bit:.12g}n",
        "",
        "* Bits after the register has closed",
    ]
    store_end = storage_end_ns(cycle)
    for index in range(1, bits):
        base = index * bit
        lines += [f"meas tran stored_v find v(ld) at={base - bit + store_end:.12g}n",
                  f"meas tran latched_v find v(ld) at={base + latch_start_ns(cycle):.12g}n",
                  f"meas tran dout{index} find v(dout) at={base + STORAGE_STOP_CYCLE * cycle:.12g}n",
                  f"let bit = dout{index} gt supply_v / 2", "print bit"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Step of LD before each trial of the threshold bench
PRECEDING_STEP_MV = 300


def thevenin(sizes: dict) -> dict:
    # Take the selected cell's path at the typical corner from the equation models
    fitted = equations.load_fit(sizes["kit"])
    typical = next(iter(fitted.corners))
    point = equations.operating_point(fitted, typical, sizes)
    width, length = sizes["array"]["cell_width_um"], sizes["array"]["cell_length_um"]
    ro = equations.cell_ro(fitted, typical, sizes["bias"]["gate_v"], point["drain_v"], width, length)
    parts = equations.node_parts(fitted, typical, sizes, point["ld_v"], 0.0)
    return {"level_v": point["ld_v"], "load_ohm": point["load_ohm"], "path_ohm": point["mux_ohm"] + ro,
            "path_f": parts["ld_wiring"] + parts["group"] + parts["drain"]}


def threshold_waves(sizes: dict, shift: float) -> list[str]:
    bit = bit_ns(sizes)

    # Start in the first bit's storage, closed from the operating point on
    lines = phase_sources(sizes, (1, 2), shift=shift, stored=True)

    # Unit edges of the level at the start of the second and third bits
    for index in (1, 2):
        start = index * bit - shift + EDGE_NS + GAP_NS
        lines.append(f"Vedge{index} edge{index} 0 pwl(0n 0 {start:.12g}n 0 {start + EDGE_NS:.12g}n 1)")
    return lines


def render_threshold(sizes: dict, trials: int = models.THRESHOLD_TRIALS, span_mv: float = models.THRESHOLD_SPAN_MV,
                     settings: dict | None = None) -> str:
    settings = deck_settings("threshold", settings)
    bit = bit_ns(sizes)
    cycle = bit / sizes["cycles_per_bit"]
    source = thevenin(sizes)
    load, path = source["load_ohm"], source["path_ohm"]
    level = source["level_v"]
    shift = STORAGE_START_CYCLE * cycle
    stored_at = bit - shift + storage_end_ns(cycle)
    latched_at = 2 * bit - shift + latch_start_ns(cycle)
    read_at = 2 * bit - shift + STORAGE_STOP_CYCLE * cycle
    resolution = 2 * span_mv / 2 ** trials
    columns, rows = sizes["array"]["columns"], sizes["array"]["rows"]
    lines = [
        "* threshold: decision threshold of idcore's comparator referred to LD, with mismatch",
        "* Generated by `anaprint bench threshold` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *options(settings),
        *core_supplies(),
        "* Phases of the comparator",
        *threshold_waves(sizes, shift),
        "",
        "* Levels of LD in the three bits",
        f"Vfirst first 0 dc {level:.6g}",
        f"Vsecond second 0 dc {level:.6g}",
        f"Vthird third 0 dc {level:.6g}",
        "",
        "* Selected cell's path",
        "Bcell cell 0 v = ((v(first) + (v(second) - v(first)) * v(edge1) + (v(third) - v(second)) * v(edge2))"
        f" * {(load + path) / load:.6g} - v(vdd) * {path / load:.6g})",
        f"Rpath cell ld {path:.6g}",
        f"Cpath ld 0 {source['path_f']:.6g}",
        "",
        "* Every select off",
        *[f"V{kind}{index} {kind}{index} 0 0\nV{kind}{index}_n {kind}{index}_n 0 {{vdd}}"
          for kind, count in (("col", columns), ("row", rows)) for index in range(count)],
        "",
        idcore_instance(sizes),
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Bisection after a rise, then after a fall",
        "foreach edge 1 -1",
        f"  set low = {-span_mv:g}",
        f"  set high = {span_mv:g}",
        "  set zero_mv = 0",
        "  set one_mv = 0",
        "  set zeros = 0",
        "  set ones = 0",
        f"  repeat {trials}",
        "",
        "    * Levels of this trial",
        "    let trial_mv = ($low + $high) / 2",
        f"    let first = {level:.6g} - $edge * {PRECEDING_STEP_MV / 1e3:g}",
        f"    let third = {level:.6g} + trial_mv / 1000",
        "    alter vfirst dc = $&first",
        "    alter vthird dc = $&third",
        "    set trial = $&trial_mv",
        f"    {transient(settings, read_at + 1)}",
        "",
        "    * Step and decision",
        f"    meas tran stored find v(ld) at={stored_at:.12g}n",
        f"    meas tran latched find v(ld) at={latched_at:.12g}n",
        f"    meas tran dout_v find v(dout) at={read_at:.12g}n",
        "    let step_mv = (latched - stored) * 1e3",
        "    let bit = dout_v gt v(vdd)[0] / 2",
        '    echo "edge = $edge"',
        '    echo "trial_mv = $trial"',
        "    print step_mv bit",
        "",
        "    * Narrow the span from the side that the decision rules out",
        "    if bit",
        "      set high = $trial",
        "      set one_mv = $&step_mv",
        "      let count = $ones + 1",
        "      set ones = $&count",
        "    else",
        "      set low = $trial",
        "      set zero_mv = $&step_mv",
        "      let count = $zeros + 1",
        "      set zeros = $&count",
        "    end",
        "    destroy all",
        "  end",
        "",
        "  * Refuse a search that saw one decision only, as its threshold lies outside the span",
        "  if $zeros eq 0",
        f'    echo "Error: threshold bench found no step that reads as a fall after edge $edge within {span_mv - resolution:g} mV"',
        '  else',
        "    if $ones eq 0",
        f'      echo "Error: threshold bench found no step that reads as a rise after edge $edge within {span_mv - resolution:g} mV"',
        "    else",
        "      let found = ($zero_mv + $one_mv) / 2",
        "      if $edge gt 0",
        "        set rise = $&found",
        '        echo "threshold_rise_mv = $rise"',
        "      else",
        "        set fall = $&found",
        '        echo "threshold_fall_mv = $fall"',
        "      end",
        "    end",
        "  end",
        "end",
        "",
        "* The worse edge with its sign, and the band between the edges",
        "let rise = $rise",
        "let fall = $fall",
        "let threshold_mv = rise",
        "if abs(fall) gt abs(rise)",
        "  let threshold_mv = fall",
        "end",
        "let memory_mv = abs(rise - fall)",
        "print threshold_mv memory_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def net_voltage(net: str) -> str:
    return f"v({net})" if net in ("vdd", "vss") else f"v(xdut.{net})"


def storage_point(sizes: dict) -> list[str]:
    columns, rows = sizes["array"]["columns"], sizes["array"]["rows"]
    lines = ["* Storage closed, with the latch and the register at rest",
             "Vstore_n store_n 0 0", "Vlatch latch 0 0", "Vreg reg 0 0", "Vreg_n reg_n 0 {vdd}", "",
             "* Selects of address 0"]
    for kind, count in (("col", columns), ("row", rows)):
        for index in range(count):
            on, off = ("{vdd}", "0") if index == 0 else ("0", "{vdd}")
            lines += [f"V{kind}{index} {kind}{index} 0 {on}", f"V{kind}{index}_n {kind}{index}_n 0 {off}"]
    return lines


def storage_circuit(sizes: dict) -> list[str]:
    # Supplies, storage at address 0, idcore and an operating point, up to the figures
    return [*core_supplies(), *storage_point(sizes), "", idcore_instance(sizes), "",
            ".control", "set num_threads=1", "op"]


def render_headroom(sizes: dict) -> str:
    lines = [
        "* headroom: saturation margins of idcore's preamplifier in storage, with mismatch",
        "* Generated by `anaprint bench headroom` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *storage_circuit(sizes),
        "let vref_v = v(xdut.vref)",
        "let x_less_xr_mv = (v(xdut.xcomp.x) - v(xdut.xcomp.xr)) * 1e3",
    ]
    for name, _, drain, source, role in netlist.SATURATED:
        high, low = (drain, source) if role == "nfet" else (source, drain)
        lines.append(f"let vds_{name}_mv = ({net_voltage(high)} - {net_voltage(low)}) * 1e3")
    printed = ("vref_v", "x_less_xr_mv", *(f"vds_{name}_mv" for name, *_ in netlist.SATURATED))
    lines += [f"print {name}" for name in printed]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def render_vdsat(sizes: dict) -> str:
    kit = kits.get(sizes["kit"])
    lines = [
        "* vdsat: saturation voltage of every device of idcore's preamplifier that must be saturated",
        "* Generated by `anaprint bench vdsat` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        *storage_circuit(sizes),
    ]
    for name, instance, *_, role in netlist.SATURATED:
        device = kit.device(role).name
        lines.append(f"let vdsat_{name}_mv = abs(@m.xdut.{instance}.m{device}[vdsat]) * 1e3")
    lines += [f"print vdsat_{name}_mv" for name, *_ in netlist.SATURATED]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def render_diode(sizes: dict) -> str:
    nfet = kits.get(sizes["kit"]).device("nfet").name
    gate_v = sizes["bias"]["gate_v"]
    size = netlist.mos(sizes["bias"]["reference_width_um"], sizes["array"]["cell_length_um"])
    lines = [
        "* diode: current of the bias generator's reference nfet at the design's gate bias",
        "* Generated by `anaprint bench diode` from designs/idtile/sizes.yaml. Do not edit.",
        "",
        "* Gate bias and reference nfet",
        "Vg vg 0 " + f"{gate_v:g}",
        f"XMREF vg vg 0 0 {nfet} {size}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let reference_ua = -vg#branch * 1e6",
        "print reference_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


RENDERERS = {"settle": render_settle, "sweep": render_sweep, "level": render_level, "devices": fit.render_devices,
             "levels": render_levels, "reference": render_reference,
             "offset": render_offset, "diode": render_diode, "scan": render_scan,
             "threshold": render_threshold, "headroom": render_headroom, "vdsat": render_vdsat}


def write(name: str, sizes: dict, path: Path | None = None, simulation: dict | None = None) -> Path:
    # Give a transient deck the settings of the caller's design file where it has them
    path = Path(path) if path else BENCH_FOLDER / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if simulation is not None and name in simulation:
        path.write_text(RENDERERS[name](sizes, settings=simulation[name]))
    else:
        path.write_text(RENDERERS[name](sizes))
    return path
