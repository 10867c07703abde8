"""Bench decks"""

from pathlib import Path

from anaprint import fit
from anaprint.benches.comparator import (render_diode, render_headroom, render_offset, render_reference,
                                         render_threshold, render_vdsat)
from anaprint.benches.front import SAMPLING_CAPACITOR_FF, render_level, render_levels, render_settle, render_sweep
from anaprint.benches.scan import render_scan
from anaprint.benches.shared import (BENCH_FOLDER, EDGE_NS, GAP_NS, LATCH_CYCLE, PHASE_GAP_NS, STORAGE_START_CYCLE,
                                     bit_ns, storage_end_ns)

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
