"""Faulted copies of the project"""

import shutil
import subprocess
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
