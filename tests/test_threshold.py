"""Threshold bench and its post model"""

import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from anaprint import benches, design, equations, models, ngspice
from anaprint import kit as kits
from anaprint.benches import comparator
from anaprint.models import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "threshold"
STANDIN = CASE / "idcore_standin.spice"
SPAN = models.THRESHOLD_SPAN_MV
RESOLUTION = models.THRESHOLD_RESOLUTION_MV


@pytest.fixture(scope="module")
def loaded():
    return design.load_design()


@pytest.fixture(scope="module")
def sizes(loaded):
    return design.load_sizes(design.SIZES_FILE, loaded)


@pytest.fixture(scope="module")
def deck(sizes, tmp_path_factory):
    path = tmp_path_factory.mktemp("deck") / "threshold.sp"
    return benches.write("threshold", sizes, path)


def standin_run(deck: Path, loaded: dict, sizes: dict, folder: Path, rise_mv: float, fall_mv: float):
    load = comparator.thevenin(sizes)["load_ohm"]
    header = f".param vdd=1.8 load_ohm={load:.6g} threshold_rise_v={rise_mv / 1e3:.6g} threshold_fall_v={fall_mv / 1e3:.6g}\n"
    setup = ngspice.Setup(header=lambda corner, seed: header, netlist=lambda bench: STANDIN.read_text(),
                          corners=dict(loaded["corners"]))
    print(f"threshold bench on the ideal stand-in, {rise_mv:+g} mV after a rise and {fall_mv:+g} mV after a fall")
    return ngspice.run(deck, setup, ["tt"], None, 1, folder)[0]


# Bisection of the deck, on an ideal comparator

@pytest.mark.parametrize("rise_mv, fall_mv", [(3.1, -1.7), (-1.7, 3.1), (-4.4, 2.2), (2.2, -4.4)])
def test_bisection_finds_both_edges_and_takes_the_worse(tmp_path, loaded, sizes, deck, rise_mv, fall_mv):
    result = standin_run(deck, loaded, sizes, tmp_path, rise_mv, fall_mv)
    found = {name: result.figures[name][0] for name in models.THRESHOLD_FIGURES}
    print(f"found {found}")
    assert found["threshold_rise_mv"] == pytest.approx(rise_mv, abs=RESOLUTION)
    assert found["threshold_fall_mv"] == pytest.approx(fall_mv, abs=RESOLUTION)
    worse = rise_mv if abs(rise_mv) > abs(fall_mv) else fall_mv
    assert found["threshold_mv"] == pytest.approx(worse, abs=RESOLUTION)
    assert found["memory_mv"] == pytest.approx(abs(rise_mv - fall_mv), abs=2 * RESOLUTION)
    assert models.threshold_search(result.log) == pytest.approx(found, abs=models.PRINTED_MV)


def test_bisection_keeps_its_trial_count(tmp_path, loaded, sizes, deck):
    result = standin_run(deck, loaded, sizes, tmp_path, 0.6, 0.6)
    assert len(result.figures["bit"]) == 2 * models.THRESHOLD_TRIALS
    assert result.figures["edge"] == [1.0] * models.THRESHOLD_TRIALS + [-1.0] * models.THRESHOLD_TRIALS


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("inside", [True, False])
def test_threshold_just_inside_the_span_and_just_past_it(tmp_path, loaded, sizes, deck, edge, inside):
    # The outermost trial asks for one resolution less than the span
    value = SPAN - 1.5 * RESOLUTION if inside else SPAN - 0.5 * RESOLUTION
    rise, fall = (value, 0.5) if edge == "rise" else (0.5, -value)
    if inside:
        result = standin_run(deck, loaded, sizes, tmp_path, rise, fall)
        assert result.figures["threshold_mv"][0] == pytest.approx(rise if edge == "rise" else fall, abs=RESOLUTION)
    else:
        with pytest.raises(ngspice.RunnerError, match="threshold bench found no step"):
            standin_run(deck, loaded, sizes, tmp_path, rise, fall)


def test_deck_drives_ld_through_the_thevenin_equivalent(sizes, deck):
    print(f"checking the source of {deck.name}")
    text = deck.read_text()
    source = comparator.thevenin(sizes)
    assert f"Rpath cell ld {source['path_ohm']:.6g}" in text
    assert f"Cpath ld 0 {source['path_f']:.6g}" in text
    assert source["path_ohm"] > source["load_ohm"]
    for index in range(sizes["array"]["columns"]):
        assert f"Vcol{index} col{index} 0 0\n" in text
        assert f"Vcol{index}_n col{index}_n 0 {{vdd}}\n" in text
    settings = design.load_design()["simulation"]["threshold"]
    assert f"tran {settings['step_ns']:g}n" in text


# Post model

def trial_lines(edge: int, found_mv: float, steps_scale: float = 1.0) -> tuple[list[str], float]:
    low, high, lines, zero, one = -SPAN, SPAN, [], None, None
    for _ in range(models.THRESHOLD_TRIALS):
        middle = (low + high) / 2
        step = middle * steps_scale
        bit = 1 if middle > found_mv else 0
        lines += [f"edge = {edge}", f"trial_mv = {middle:g}", f"step_mv = {step:.10e}", f"bit = {bit:.10e}"]
        if bit:
            high, one = middle, step
        else:
            low, zero = middle, step
    return lines, (zero + one) / 2 if zero is not None and one is not None else 0.0


def write_log(folder: Path, rise_mv: float, fall_mv: float, change=None) -> Path:
    rise_lines, rise = trial_lines(1, rise_mv)
    fall_lines, fall = trial_lines(-1, fall_mv)
    worse = fall if abs(fall) > abs(rise) else rise
    lines = (["Circuit: threshold", *rise_lines, f"threshold_rise_mv = {rise}", *fall_lines,
              f"threshold_fall_mv = {fall}", f"threshold_mv = {worse:.10e}", f"memory_mv = {abs(rise - fall):.10e}"])
    text = "\n".join(lines) + "\n"
    if change:
        old, new = change
        assert old in text
        text = text.replace(old, new, 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder / "run.log"


@pytest.mark.parametrize("rise_mv, fall_mv", [(2.3, -1.1), (-1.1, 2.3)])
def test_post_model_finds_the_worse_edge_in_both_orders(tmp_path, rise_mv, fall_mv):
    print(f"post model on a log of {rise_mv:+g} mV after a rise and {fall_mv:+g} mV after a fall")
    found = models.threshold_search(write_log(tmp_path, rise_mv, fall_mv))
    worse = rise_mv if abs(rise_mv) > abs(fall_mv) else fall_mv
    assert found["threshold_mv"] == pytest.approx(worse, abs=RESOLUTION)
    assert found["memory_mv"] == pytest.approx(3.4, abs=2 * RESOLUTION)


def test_post_model_refuses_a_swapped_worse_edge(tmp_path):
    log = write_log(tmp_path, 2.3, -1.1)
    text = log.read_text().splitlines()
    rise = next(line for line in text if line.startswith("threshold_rise_mv")).split("= ")[1]
    fall = next(line for line in text if line.startswith("threshold_fall_mv")).split("= ")[1]
    log.write_text(log.read_text().replace(f"threshold_mv = {float(rise):.10e}", f"threshold_mv = {float(fall):.10e}"))
    with pytest.raises(ModelError, match="printed threshold_mv"):
        models.threshold_search(log)


@pytest.mark.parametrize("change, message", [
    (("threshold_mv = ", "threshold_mv = x"), "threshold_mv is not a number"),
    (("memory_mv = ", "memory_mv = nan #"), "memory_mv is not a number"),
    (("memory_mv = ", "memory_mv = nan\nmemory = "), "memory_mv is not finite"),
    (("bit = 1.0000000000e+00", "bit = 5.0000000000e-01"), "neither 0 nor 1"),
    (("trial_mv = -16", "trial_mv = -15"), "where the bisection gives -16 mV"),
    (("step_mv = ", "bit = "), "bit where the trial's step_mv was due"),
    (("edge = -1", "edge = 1"), "marked edge 1"),
    (("memory_mv = ", "Error: measure failed\nmemory_mv = "), "Error: measure failed"),
])
def test_post_model_refuses_a_garbled_log(tmp_path, change, message):
    print(f"post model with {change[0]!r} made {change[1]!r}")
    with pytest.raises(ModelError, match=message):
        models.threshold_search(write_log(tmp_path, 1.3, -0.4, change))


def test_post_model_refuses_a_missing_log(tmp_path):
    with pytest.raises(ModelError, match="no such log"):
        models.threshold_search(tmp_path / "run.log")


def test_post_model_refuses_a_truncated_log(tmp_path):
    log = write_log(tmp_path, 1.3, -0.4)
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(ModelError, match="no threshold_fall_mv|trials, not"):
        models.threshold_search(log)


@pytest.mark.parametrize("edge", [1, -1])
def test_post_model_refuses_a_search_that_saw_one_decision(tmp_path, edge):
    rise, fall = (SPAN + 1, 0.2) if edge > 0 else (0.2, -SPAN - 1)
    with pytest.raises(ModelError, match="lies outside"):
        models.threshold_search(write_log(tmp_path, rise, fall))


def trial_records(edge: int, found_mv: float, count: int) -> list[dict]:
    lines, _ = trial_lines(edge, found_mv)
    values = [float(line.split("= ")[1]) for line in lines[:4 * count]]
    return [dict(zip(models.TRIAL_FIGURES, values[index:index + 4])) for index in range(0, len(values), 4)]


@pytest.mark.parametrize("trials, passes", [(models.THRESHOLD_TRIALS, True), (models.THRESHOLD_TRIALS - 1, False)])
def test_post_model_holds_the_resolution(trials, passes):
    print(f"post model on {trials} trials after a rise, whose span ends {2 * SPAN / 2 ** trials:g} mV wide")
    records = trial_records(1, 0.7, trials)
    if passes:
        assert models.edge_threshold(records, 1) == pytest.approx(0.7, abs=RESOLUTION)
    else:
        with pytest.raises(ModelError, match="wider than"):
            models.edge_threshold(records, 1)


def post(environment: dict) -> subprocess.CompletedProcess:
    # Run as signoff's post does
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    variables.update(environment)
    return subprocess.run([sys.executable, "-m", "anaprint.models", "threshold"], cwd=ROOT, env=variables,
                          capture_output=True, text=True)


def test_post_model_prints_the_hand_threshold_under_signoff(tmp_path, sizes):
    print("running python3 -m anaprint.models threshold with the signoff variables set")
    write_log(tmp_path, 0.8, -0.3)
    run = post({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.8",
                "SIGNOFF_CORNER": "ss_hot"})
    assert run.returncode == 0, run.stderr
    found = dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in run.stdout.splitlines()))
    print(found)
    fitted = equations.load_fit("sky130")
    hand = equations.threshold(fitted, "ss_hot", kits.SKY130, "ss", sizes, equations.reference_level(sizes, 1.8), 1.8)
    assert found["hand_threshold_mv"] == pytest.approx(hand["mean_v"] * 1e3, rel=1e-5)
    assert found["hand_threshold_sigma_mv"] == pytest.approx(hand["sigma_v"] * 1e3, rel=1e-5)


def test_post_model_fails_on_a_garbled_log_under_signoff(tmp_path):
    write_log(tmp_path, 0.8, -0.3, ("trial_mv = 16", "trial_mv = 17"))
    run = post({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"})
    print(run.stderr.strip())
    assert run.returncode == 1
    assert "where the bisection gives 16 mV" in run.stderr


def test_deck_phases_follow_the_timing_table(sizes, deck):
    print("phase edges of the threshold deck against the plan's timing table")
    text = deck.read_text()
    bit = 1000 / sizes["bit_rate_mbps"]
    cycle = bit / sizes["cycles_per_bit"]
    shift = 10 * cycle

    def times(source: str) -> list[float]:
        line = next(line for line in text.splitlines() if line.startswith(source + " "))
        tokens = line.split("pwl(")[1].rstrip(")").split()
        return [float(token.rstrip("n")) for token in tokens[0::2]]

    # Storage is closed from the start until the first bit's cycle 15, then in cycles 10 to 14
    store = times("Vstore_n")
    assert store[:3] == pytest.approx([0, 5 * cycle - 0.2, 5 * cycle], abs=1e-3)
    assert store[3] == pytest.approx(bit + 1, abs=1e-3)
    assert store[6] == pytest.approx(bit + 5 * cycle, abs=1e-3)

    # The latch fires at cycle 9 of the second and third bits, and LD steps at their start
    latch = times("Vlatch")
    assert latch[1] == pytest.approx(bit - shift + 9 * cycle, abs=1e-3)
    assert latch[5] == pytest.approx(2 * bit - shift + 9 * cycle, abs=1e-3)
    assert times("Vedge1")[1] == pytest.approx(bit - shift + benches.EDGE_NS + benches.GAP_NS, abs=1e-3)
    assert times("Vedge2")[1] == pytest.approx(2 * bit - shift + benches.EDGE_NS + benches.GAP_NS, abs=1e-3)
    assert f"meas tran latched find v(ld) at={2 * bit - shift + 9 * cycle:.12g}n" in text


# Model against the bench

FIGURES = CASE / "bench_figures.yaml"


def recorded(sizes: dict) -> dict:
    figures = yaml.safe_load(FIGURES.read_text())
    assert figures["comparator"] == sizes["comparator"], "the recorded bench figures belong to other sizes"
    return figures["corners"]


def model_at(loaded: dict, sizes: dict, corner: str) -> dict:
    fitted = equations.load_fit(sizes["kit"])
    process, vdd = loaded["corners"][corner].process, loaded["corners"][corner].vdd
    return equations.threshold(fitted, corner, kits.SKY130, process, sizes, equations.reference_level(sizes, vdd), vdd)


MEAN_MISS = pytest.mark.xfail(strict=True, reason="listed miss tests:threshold:model_mean in signoff/pending")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("bench_name, model_name", [
    ("sigma_mv", "sigma_v"),
    pytest.param("mean_mv", "mean_v", marks=MEAN_MISS),
])
def test_threshold_model_within_a_factor_of_two_of_the_bench(loaded, sizes, corner, bench_name, model_name):
    bench = recorded(sizes)[corner][bench_name]
    model = model_at(loaded, sizes, corner)[model_name] * 1e3
    print(f"{corner}: bench {bench_name} {bench} mV, model {model:.3f} mV, ratio {bench / model:.2f}")
    assert 0.5 <= bench / model <= 2
