"""Batch ngspice runner"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from anaprint import cli, design, kit, ngspice, report
from anaprint.benches import front
from anaprint.design import Corner
from anaprint.ngspice import RunnerError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "runner"
LEVEL = front.LEVEL_DECK


@pytest.fixture
def setup():
    return ngspice.kit_setup(design.load_design())


def standalone_figures(deck: Path) -> dict:
    print(f"running {deck} alone")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = ngspice.FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def fake_ngspice(tmp_path: Path, script: str, monkeypatch) -> None:
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / script, folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# Mismatch samples

def test_reparsed_samples_equal_their_standalone_decks(tmp_path, setup):
    print("running seeds 1, 2 and 3 at tt in one worker")
    results = ngspice.run(LEVEL, setup, ["tt"], [1, 2, 3], jobs=1, build=tmp_path)
    assert [result.seed for result in results] == [1, 2, 3]
    assert len({result.log for result in results}) == 1
    for result in results:
        assert f".option seed={result.seed}" in result.deck.read_text()
        alone = standalone_figures(result.deck)
        print(f"seed {result.seed}: runner {result.figures}, alone {alone}")
        assert alone == result.figures
    assert results[0].figures != results[1].figures


def test_kept_deck_draws_as_the_runner_only_beside_its_spiceinit(tmp_path, setup):
    print("seed 3 at tt through the runner, then its kept deck in its folder and in a folder without .spiceinit")
    result = ngspice.run(LEVEL, setup, ["tt"], [3], jobs=1, build=tmp_path)[0]
    lines = result.deck.read_text().splitlines()
    assert lines[1:1 + len(ngspice.STANDALONE_NOTE)] == list(ngspice.STANDALONE_NOTE)
    assert "ngbehavior=hsa" in (result.deck.parent / ".spiceinit").read_text()
    assert standalone_figures(result.deck) == result.figures

    # Copy the deck and its cells without the .spiceinit
    bare = tmp_path / "bare"
    bare.mkdir()
    for name in (result.deck.name, "cells.spice"):
        shutil.copy(result.deck.parent / name, bare / name)
    alone = standalone_figures(bare / result.deck.name)
    print(f"runner {result.figures}, without .spiceinit {alone}")
    assert alone["ld_v"] != pytest.approx(result.figures["ld_v"], abs=1e-4)


def test_a_seed_draws_the_same_threshold_at_tt_and_ss(tmp_path, setup):
    setup.corners = {"tt": Corner("tt", "tt", 1.8, 27), "ss": Corner("ss", "ss", 1.8, 27)}
    results = ngspice.run(CASES / "vth.sp", setup, ["tt", "ss"], [1, 2, 3], jobs=2, build=tmp_path)
    vth = {(result.corner, result.seed): result.figures["vth"][0] for result in results}
    offsets = [vth["ss", seed] - vth["tt", seed] for seed in (1, 2, 3)]
    print("threshold", vth)
    print("ss minus tt", offsets)

    # The corner moves every draw alike, while the draws differ by tens of millivolts
    assert max(offsets) - min(offsets) < 1e-3
    assert abs(vth["tt", 3] - vth["tt", 1]) > 10e-3


def test_workers_share_the_seeds_and_keep_their_order(tmp_path, setup):
    results = ngspice.run(LEVEL, setup, ["tt", "ff_cold"], [4, 5, 6, 7], jobs=3, build=tmp_path)
    assert [(result.corner, result.seed) for result in results] == [
        (corner, seed) for corner in ("tt", "ff_cold") for seed in (4, 5, 6, 7)]
    workers = sorted(path.parent.name for path in tmp_path.glob("runs/level/*/worker_*/run.log"))
    print("workers", workers)
    assert len(workers) >= 3


def test_nominal_run_has_no_mismatch(tmp_path, setup):
    nominal = ngspice.run(LEVEL, setup, ["tt"], None, build=tmp_path)
    deck = nominal[0].deck.read_text()
    assert ".param MC_MM_SWITCH=0" in deck and ".option seed" not in deck
    assert nominal[0].seed is None and nominal[0].deck.parent.name == "nominal"


def test_signoff_files_give_the_kit_setup_figures(tmp_path, setup):
    corner = setup.corners["tt"]
    header = tmp_path / "header.spice"
    header.write_text(f"* tt sample 2\n{kit.SKY130.header(corner, 2)}")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(ROOT / "cells" / "idfront.spice"),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    signed = ngspice.run(LEVEL, ngspice.signoff_setup(environment), None, [2], build=tmp_path / "signoff")
    own = ngspice.run(LEVEL, setup, ["tt"], [2], build=tmp_path / "kit")
    print("signoff files", signed[0].figures, "kit", own[0].figures)
    assert signed[0].figures == own[0].figures


# Refusals

def test_missing_ngspice_fails(tmp_path, setup, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunnerError, match="ngspice is not on PATH"):
        ngspice.run(LEVEL, setup, ["tt"], [1], build=tmp_path)


@pytest.mark.parametrize("case, seeds, message", [
    ("truncated.log", [1, 2], "ends before seed 2 finished"),
    ("nonfinite.log", [1], "ld_v = nan in seed 1 is not a finite number"),
    ("garbled.log", [1], "garbled line 3"),
    ("reordered.log", [1, 2], "unexpected start of sample"),
])
def test_broken_log_fails(case, seeds, message):
    print(f"reading {case} for seeds {seeds}")
    with pytest.raises(RunnerError, match=message):
        ngspice.read_log((CASES / case).read_text(), Path("worker.sp"), CASES / case, seeds, ("ld_v", "idd_ua"))


def test_log_in_order_reads():
    found = ngspice.read_log((CASES / "reordered.log").read_text(), Path("worker.sp"), Path("run.log"), [2, 1],
                             ("ld_v", "idd_ua"))
    assert found[1]["ld_v"] == [0.847482] and found[2]["ld_v"] == [0.795515]


@pytest.mark.parametrize("case, message", [
    ("missing_figure.sp", "seed 1 printed no current_a"),
    ("error_line.sp", "ngspice error in seed 1 .*the level is out of range"),
    ("garbled_value.sp", "garbled value of level_v"),
    ("own_models.sp", "the runner supplies models and cells"),
])
def test_bad_deck_fails_naming_its_deck_and_log(tmp_path, setup, case, message):
    with pytest.raises(RunnerError, match=message) as error:
        ngspice.run(CASES / case, setup, ["tt"], [1], build=tmp_path)
    print(error.value)
    if case != "own_models.sp":
        assert "worker.sp" in str(error.value) and "run.log" in str(error.value)


def test_non_zero_exit_fails(tmp_path, setup, monkeypatch):
    fake_ngspice(tmp_path, "ngspice_exit", monkeypatch)
    with pytest.raises(RunnerError, match="exited with code 3"):
        ngspice.run(CASES / "error_line.sp", setup, ["tt"], None, build=tmp_path)


def test_hung_ngspice_is_stopped(tmp_path, setup, monkeypatch):
    fake_ngspice(tmp_path, "ngspice_hang", monkeypatch)
    with pytest.raises(RunnerError, match="hung and was stopped after 1 s"):
        ngspice.run(LEVEL, setup, ["tt"], None, build=tmp_path, timeout_s=1)


@pytest.mark.parametrize("seeds, message", [
    ([1, 2, 1], "seed 1 appears twice"),
    ([1, 2.5], "seed 2.5 is not a whole number"),
    ([0], "seed 0 is not a whole number of 1 or more"),
])
def test_bad_seed_list_fails(tmp_path, setup, seeds, message):
    with pytest.raises(RunnerError, match=message):
        ngspice.run(LEVEL, setup, ["tt"], seeds, build=tmp_path)


def test_seed_text_that_is_not_a_number_fails():
    with pytest.raises(RunnerError, match="'3x' is not a whole number"):
        cli.parse_seeds("1,3x", [1])
    assert cli.parse_seeds("1-3,7", [1]) == [1, 2, 3, 7]
    assert cli.parse_seeds("design", [4, 5]) == [4, 5]
    assert cli.parse_seeds(None, [4, 5]) is None


def test_corner_the_design_file_lacks_fails(tmp_path, setup):
    with pytest.raises(RunnerError, match="corner 'tt_nowhere' is not in the design file"):
        ngspice.run(LEVEL, setup, ["tt_nowhere"], None, build=tmp_path)


def test_kit_nokit_fails(tmp_path):
    loaded = yaml.safe_load(design.DESIGN_FILE.read_text())
    loaded["kit"] = "nokit"
    path = tmp_path / "idtile.yaml"
    path.write_text(yaml.safe_dump(loaded))
    with pytest.raises(kit.KitError, match="nokit"):
        design.load_design(path)
    with pytest.raises(kit.KitError, match="nokit"):
        ngspice.kit_setup({"kit": "nokit", "corners": {}})


def test_missing_deck_fails(tmp_path, setup):
    with pytest.raises(RunnerError, match="absent.sp: no such file"):
        ngspice.run(tmp_path / "absent.sp", setup, ["tt"], None, build=tmp_path)


# Cache

def test_cache_returns_an_unchanged_sample(tmp_path, setup):
    first = ngspice.run(LEVEL, setup, ["tt"], [1], build=tmp_path)
    again = ngspice.run(LEVEL, setup, ["tt"], [1], build=tmp_path)
    assert not first[0].cached and again[0].cached
    assert again[0].figures == first[0].figures


def test_cache_misses_a_changed_deck(tmp_path, setup):
    deck = tmp_path / "level.sp"
    shutil.copy(LEVEL, deck)
    ngspice.run(deck, setup, ["tt"], [1], build=tmp_path)

    # Change one byte of a comment
    text = deck.read_text()
    deck.write_text(text.replace("operating point", "operating poinT", 1))
    changed = ngspice.run(deck, setup, ["tt"], [1], build=tmp_path)
    assert not changed[0].cached


def test_cache_misses_a_changed_model_file(tmp_path, setup):
    original = kit.SKY130.combined_library.parent / "continuous" / "parameters_fet_tt.spice"
    copy = tmp_path / "models" / "parameters_fet_tt.spice"
    copy.parent.mkdir()
    shutil.copy(original, copy)
    kit_header = setup.header
    setup.header = lambda corner, seed: kit_header(corner, seed).replace(str(original), str(copy))
    first = ngspice.run(LEVEL, setup, ["tt"], [1], build=tmp_path)
    assert not first[0].cached
    assert str(copy) in first[0].deck.read_text()

    # Change one byte of the copy's licence comment
    data = bytearray(copy.read_bytes())
    data[data.index(b"2020")] = ord("3")
    copy.write_bytes(bytes(data))
    changed = ngspice.run(LEVEL, setup, ["tt"], [1], build=tmp_path)
    assert not changed[0].cached
    assert changed[0].figures == first[0].figures


def test_cache_misses_a_changed_cell_netlist(tmp_path, setup):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    setup = ngspice.kit_setup(design.load_design(), cells)
    ngspice.run(LEVEL, setup, ["tt"], [1], build=tmp_path)
    path = cells / "idfront.spice"
    path.write_text(path.read_text().replace("* idfront", "* idfronT", 1))
    assert not ngspice.run(LEVEL, setup, ["tt"], [1], build=tmp_path)[0].cached


def test_parallel_runs_of_one_deck_make_one_simulation(tmp_path, monkeypatch):
    count = tmp_path / "starts"
    monkeypatch.setenv("RUNNER_COUNT_FILE", str(count))
    monkeypatch.setenv("RUNNER_REAL_NGSPICE", shutil.which("ngspice"))
    fake_ngspice(tmp_path, "ngspice_count", monkeypatch)
    program = ("import json, sys; from anaprint import design, ngspice; "
               "results = ngspice.run(ngspice.benches_level, ngspice.kit_setup(design.load_design()), ['tt'], [1, 2], "
               "jobs=1, build=sys.argv[1]); print(json.dumps([[r.figures, r.cached] for r in results]))")
    program = program.replace("ngspice.benches_level", repr(str(LEVEL)))
    print("starting two runs of the level deck at once")
    runs = [subprocess.Popen([sys.executable, "-c", program, str(tmp_path / "build")], cwd=ROOT,
                             stdout=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [json.loads(run.communicate()[0]) for run in runs]
    assert all(run.returncode == 0 for run in runs)
    starts = count.read_text().split()
    print(f"ngspice started {len(starts)} times", outputs)
    assert len(starts) == 1
    assert [figures for figures, _ in outputs[0]] == [figures for figures, _ in outputs[1]]
    assert sorted(cached for output in outputs for _, cached in output) == [False, False, True, True]


# Reports

def test_report_holds_one_line_per_corner_and_seed(tmp_path):
    results = [
        ngspice.Result("settle", "tt", 1, {"t_settle_ns": [40.0, 90.0], "ld_v": [1.2]}, Path("a"), Path("b")),
        ngspice.Result("settle", "tt", 2, {"t_settle_ns": [95.0, 30.0], "ld_v": [1.1]}, Path("a"), Path("b")),
    ]
    path = report.write_csv(results, tmp_path / "report.csv")
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines == ["bench,corner,seed,t_settle_ns[1],t_settle_ns[2],ld_v",
                     "settle,tt,1,40,90,1.2", "settle,tt,2,95,30,1.1"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_least_and_greatest_in_either_order(order):
    values = [[40.0, 90.0], [95.0, 30.0]]
    results = [ngspice.Result("settle", "tt", seed, {"t_settle_ns": values[index]}, Path("a"), Path("b"))
               for seed, index in zip((1, 2), order)]
    lines = report.summary(results)
    print("\n".join(lines))
    assert lines[1].split() == ["tt", "t_settle_ns", "2", "30", "95"]


def test_run_command_writes_the_report(tmp_path, capsys):
    assert cli.main(["run", "level", "--corner", "tt", "--seeds", "1-2", "-j", "2", "--build", str(tmp_path)]) == 0
    output = capsys.readouterr()
    print(output.out)
    assert "2 samples" in output.out and "2/2 samples" in output.err
    assert len((tmp_path / "report.csv").read_text().splitlines()) == 3


# One sample out of a worker's log

WORKER_LOG = """Circuit: scan
runner_sample = 1
bit = 1
runner_end = 1
runner_sample = 2
bit = 0
tau_ns = 3
runner_end = 2
"""


def test_one_sample_is_cut_out_of_a_worker_log():
    assert ngspice.sample_log(WORKER_LOG, 2) == "bit = 0\ntau_ns = 3\n"
    assert ngspice.sample_log(WORKER_LOG, 1) == "bit = 1\n"
    assert ngspice.sample_log("runner_sample = 0\nld_v = 1.2\nrunner_end = 0\n", None) == "ld_v = 1.2\n"


@pytest.mark.parametrize("text, seed", [
    (WORKER_LOG, 3),
    (WORKER_LOG.replace("runner_end = 2\n", ""), 2),
    (WORKER_LOG.replace("runner_end = 1\n", ""), 1),
])
def test_a_sample_missing_from_the_log_fails(text, seed):
    with pytest.raises(ngspice.RunnerError, match=f"no whole seed {seed}"):
        ngspice.sample_log(text, seed)


def test_a_garbled_mark_in_the_log_fails():
    with pytest.raises(ngspice.RunnerError, match="garbled sample mark"):
        ngspice.sample_log(WORKER_LOG.replace("runner_end = 1", "runner_end = one"), 1)
