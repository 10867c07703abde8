"""Layout generators of the ID core."""

import os
import shutil
import subprocess
from pathlib import Path

from anaprint.design import check_sizes
from anaprint.layout import array, bias, comp, front, load, mux, rules
from anaprint.layout.rules import LayoutError

CELLS = {"idarray": array, "idmux": mux, "idload": load, "idfront": front, "idbias": bias, "idcomp": comp}
TOP = "idfront"
MINUTES = 10


def scripts(sizes: dict) -> dict:
    """The Magic Tcl of every cell, by cell name."""
    check_sizes(sizes)
    return {cell: module.script(sizes) for cell, module in CELLS.items()}


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so Magic's sky130A technology cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"Magic's start-up file {path} is missing")
    return path


def run_magic(script: Path, log: Path) -> None:
    """Run one script in headless Magic from its own folder, with the log beside it."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    with open(log, "w") as output:
        try:
            subprocess.run(command, cwd=script.parent, stdin=subprocess.DEVNULL, stdout=output,
                           stderr=subprocess.STDOUT, timeout=MINUTES * 60, check=False)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"Magic did not finish {script.name} in {MINUTES} minutes; see {log}") from None


def write_scripts(sizes: dict, layout_dir: Path) -> list:
    layout_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in scripts(sizes).items():
        path = layout_dir / f"{cell}.tcl"
        path.write_text(text)
        written.append(path)
    return written


def build(sizes: dict, build_dir: Path) -> Path:
    """Write build/layout/CELL.tcl for every cell, run Magic on each and return build/gds/idfront.gds."""
    build_dir = Path(build_dir)
    layout_dir = build_dir / "layout"
    gds_dir = build_dir / "gds"

    # Scripts
    for path in write_scripts(sizes, layout_dir):
        print(f"anaprint layout: wrote {path}")

    # Clear stale GDS so that a failed run cannot pass for a good one
    gds_dir.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (gds_dir / f"{cell}.gds").unlink(missing_ok=True)

    # Magic, one run for each GDS, the top cell first
    for cell in [TOP, *(name for name in CELLS if name != TOP)]:
        script = layout_dir / f"{cell}.tcl"
        log = layout_dir / f"{cell}.log"
        print(f"anaprint layout: running Magic on {script}")
        run_magic(script, log)
        gds = gds_dir / f"{cell}.gds"
        if not gds.is_file() or gds.stat().st_size == 0:
            raise LayoutError(f"Magic wrote no {gds}; see {log}")
        print(f"anaprint layout: wrote {gds}")
    return gds_dir / f"{TOP}.gds"


__all__ = ["CELLS", "LayoutError", "build", "rules", "scripts", "write_scripts"]
