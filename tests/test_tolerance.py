"""Deck settings against a tight run"""

import pytest

from anaprint import idscan, tolerance

LIMITS = {"reference.reference_error_mv": (None, 1), "threshold.threshold_mv": (-5, 5)}


def samples(**values):
    return {("tt", seed): {"reference_error_mv": list(figures), "bit": [1.0] * len(figures)}
            for seed, figures in values.items()}


# Limits and margins

def test_row_limits_take_both_files():
    limits = tolerance.row_limits()
    print(f"{len(limits)} rows with a figure")
    assert limits["settle.t_settle_ns"] == (None, 200)
    assert limits["threshold.threshold_mv"] == (-5, 5)
    assert limits["reference.reference_error_mv"] == (None, 1)


def test_missing_or_garbled_row_file_fails(tmp_path):
    with pytest.raises(tolerance.ToleranceError, match="no such file"):
        tolerance.row_limits([tmp_path / "none.toml"])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(tolerance.ToleranceError, match="not readable"):
        tolerance.row_limits([garbled])
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\n')
    with pytest.raises(tolerance.ToleranceError, match="no figure or no limit"):
        tolerance.row_limits([bare])


@pytest.mark.parametrize("value, expected", [(-4.0, 1.0), (4.0, 1.0), (-1.0, 4.0), (2.0, 3.0), (6.0, 1.0)])
def test_margin_is_the_distance_to_the_nearer_limit(value, expected):
    assert tolerance.margin(value, -5, 5) == pytest.approx(expected)


def test_margin_of_a_one_sided_row():
    assert tolerance.margin(0.2, None, 1) == pytest.approx(0.8)
    assert tolerance.margin(60, 50, None) == pytest.approx(10)
    with pytest.raises(tolerance.ToleranceError):
        tolerance.margin(1.0, None, None)


# Figures

@pytest.mark.parametrize("moved, passed", [(0.0499, True), (0.0501, False)])
def test_a_move_just_past_a_tenth_of_the_margin_fails(moved, passed):
    # The tight run's 0.5 mV leaves 0.5 mV of margin, of which a tenth is 0.05 mV
    found = tolerance.compare_figures("reference", samples(**{"1": [0.5]}), samples(**{"1": [0.5 + moved]}), LIMITS)
    (finding,) = found
    assert finding.allowed == pytest.approx(0.05)
    assert finding.passed is passed


@pytest.mark.parametrize("order", [(0.02, 0.04), (0.04, 0.02)])
def test_the_worst_move_is_reported_in_either_order(order):
    tight = {("tt", 1): {"reference_error_mv": [0.1, 0.1]}}
    chosen = {("tt", 1): {"reference_error_mv": [0.1 + order[0], 0.1 + order[1]]}}
    (finding,) = tolerance.compare_figures("reference", tight, chosen, LIMITS)
    assert finding.worst == pytest.approx(0.04)


def test_the_worst_is_taken_against_each_value_s_own_margin():
    # A small move near the limit outweighs a larger one far from it
    tight = {("tt", 1): {"threshold_mv": [0.0, 4.5]}}
    chosen = {("tt", 1): {"threshold_mv": [0.3, 4.56]}}
    (finding,) = tolerance.compare_figures("threshold", tight, chosen, LIMITS)
    assert finding.where.endswith("value 2")
    assert not finding.passed


def test_a_figure_that_one_run_leaves_out_is_counted_and_not_judged():
    tight = {("tt", 1): {"tau_ratio": [1.0, None, 0.9]}}
    chosen = {("tt", 1): {"tau_ratio": [1.01, 0.8, 0.9]}}
    limits = {"settle.tau_ratio": (0.5, 2)}
    found = {finding.figure: finding for finding in tolerance.compare_figures("settle", tight, chosen, limits)}
    assert found["tau_ratio in one run only"].worst == 1
    assert found["tau_ratio"].worst == pytest.approx(0.01)
    assert found["tau_ratio"].passed


def test_a_sample_missing_from_one_run_fails():
    with pytest.raises(tolerance.ToleranceError, match="in one run only"):
        tolerance.compare_figures("reference", samples(**{"1": [0.1], "2": [0.1]}), samples(**{"1": [0.1]}), LIMITS)


def test_a_figure_missing_or_short_fails():
    tight = samples(**{"1": [0.1, 0.2]})
    with pytest.raises(tolerance.ToleranceError, match="1 values of reference_error_mv against 2"):
        tolerance.compare_figures("reference", tight, samples(**{"1": [0.1]}), LIMITS)
    with pytest.raises(tolerance.ToleranceError, match="no reference_error_mv"):
        tolerance.compare_figures("reference", tight, {("tt", "1"): {"bit": [1.0, 1.0]}}, LIMITS)


def test_an_empty_tight_run_fails():
    with pytest.raises(tolerance.ToleranceError, match="no samples"):
        tolerance.compare_figures("reference", {}, {}, LIMITS)


def test_a_bench_without_a_row_fails():
    with pytest.raises(tolerance.ToleranceError, match="no printed figure has a row"):
        tolerance.compare_figures("sweep", {("tt", 1): {"ld_v": [1.2]}}, {("tt", 1): {"ld_v": [1.2]}}, LIMITS)


# Readouts

def readout(bits, stored, latched):
    return {"bit": [float(bit) for bit in bits], "stored_v": list(stored), "latched_v": list(latched),
            "x_lowest_v": [1.1], "x_highest_v": [1.5]}


def scans(shift_mv=0.0, flip=None, latched_step_mv=50.0):
    bits = [1, 0] * 32
    stored = [1.2] * 64
    latched = [1.2 + (latched_step_mv if bit else -latched_step_mv) / 1e3 for bit in bits]
    if flip is not None:
        bits[flip] = 1 - bits[flip]
    latched[5] += shift_mv / 1e3
    return {("tt", 1): readout(bits, stored, latched)}


def test_equal_readouts_pass():
    found = tolerance.compare_scans(scans(), scans(), 64)
    assert all(finding.passed for finding in found)


@pytest.mark.parametrize("shift, passed", [(0.099, True), (0.101, False), (-0.101, False)])
def test_a_level_moved_past_a_tenth_of_a_millivolt_fails(shift, passed):
    found = {finding.figure: finding for finding in tolerance.compare_scans(scans(), scans(shift), 64)}
    print(f"level moved {shift:+g} mV")
    assert found["level_mv"].worst == pytest.approx(abs(shift), abs=1e-9)
    assert found["level_mv"].allowed == pytest.approx(0.1)
    assert found["level_mv"].passed == passed


def test_a_flipped_bit_fails_and_counts_as_a_new_misread():
    found = {finding.figure: finding for finding in tolerance.compare_scans(scans(), scans(flip=7), 64)}
    assert found["bits that differ"].worst == 1
    assert not found["bits that differ"].passed
    assert not found["readouts whose misreads differ"].passed


@pytest.mark.parametrize("order", ["tight first", "chosen first"])
def test_the_larger_level_move_is_reported_in_either_order(order):
    small, large = scans(0.02), scans(0.07)
    first, second = (small, large) if order == "tight first" else (large, small)
    found = {finding.figure: finding for finding in tolerance.compare_scans(first, second, 64)}
    assert found["level_mv"].worst == pytest.approx(0.05, abs=1e-9)


def test_a_readout_of_63_bits_fails():
    short = scans()
    short["tt", 1] = {name: values[:63] for name, values in short["tt", 1].items()}
    with pytest.raises(idscan.ScanError, match="63 values of bit"):
        tolerance.compare_scans(scans(), short, 64)
