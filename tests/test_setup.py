"""Set-up commands of the README"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PROJECT_PYTHON = re.compile(r"\s-m\s+(anaprint|pytest|pip)\b")


def setup_targets() -> list[str]:
    section = (ROOT / "README.md").read_text().split("\n## Set-up\n", 1)[1].split("\n## ", 1)[0]
    block = re.search(r"```\n(.*?)```", section, re.S)
    assert block, "the README's set-up section has no command block"
    commands = [line.strip() for line in block.group(1).splitlines() if line.strip()]
    assert len(commands) == 2 and all(command.startswith("make ") for command in commands), commands
    return [command.split()[1] for command in commands]


def dry_run(makefile: Path, target: str, environment: Path) -> list[str]:
    done = subprocess.run(["make", "-n", "-f", str(makefile), target, f"VENV={environment}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def misplaced_steps(lines: list[str], environment: Path) -> list[str]:
    """Steps that run the project's Python outside the environment, or before it is made."""
    interpreter = str(environment / "bin" / "python")
    made = next((index for index, line in enumerate(lines) if f"-m venv {environment}" in line), None)
    steps = [(index, line) for index, line in enumerate(lines) if PROJECT_PYTHON.search(line)]
    assert steps, "the dry run runs no Python step"
    return [line for index, line in steps
            if line.split()[0] != interpreter or made is None or index < made]


def test_readme_commands_run_in_a_fresh_environment(tmp_path):
    environment = tmp_path / "fresh" / ".venv"
    for target in setup_targets():
        print(f"dry run of make {target} with no environment at {environment}")
        lines = dry_run(ROOT / "Makefile", target, environment)
        assert misplaced_steps(lines, environment) == [], target


def test_interpreter_chosen_at_read_is_caught(tmp_path):
    environment = tmp_path / "fresh" / ".venv"
    print("dry run of make test on the Makefile before the repair of the set-up commands")
    lines = dry_run(CASES / "makefile_before" / "Makefile", "test", environment)
    assert misplaced_steps(lines, environment) == ["python3 -m anaprint.cli netlist"]


def test_step_before_the_environment_is_caught(tmp_path):
    environment = tmp_path / ".venv"
    print("a project step ahead of the environment's creation")
    lines = [f"{environment}/bin/python -m anaprint.cli netlist", f"python3 -m venv {environment}"]
    assert misplaced_steps(lines, environment) == lines[:1]
