"""Faulted copies of the project"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(folder, patch):
    """A copy of the package and design files with one of tests/faults applied, as signoff makes."""
    for name in ("anaprint", "designs"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    text = (ROOT / "tests" / "faults" / patch).read_text()
    assert text.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet"], input=text, text=True, cwd=folder, check=True)
    print(f"applied {patch} to a copy in {folder}")


def build_comparator(folder):
    """Draw idcomp in Magic from the copy's own generator, and return its GDS."""
    script = ("from pathlib import Path; from anaprint import layout; from anaprint.design import load_sizes; "
              "layout.write_scripts(load_sizes(), Path('build/layout')); "
              "layout.run_magic(Path('build/layout/idcomp.tcl'), Path('build/layout/idcomp.log'))")
    subprocess.run([sys.executable, "-c", script], cwd=folder, check=True, timeout=600)
    gds = folder / "build" / "gds" / "idcomp.gds"
    assert gds.is_file(), f"Magic wrote no {gds}"
    print(f"drew the copy's idcomp into {gds}")
    return gds
