"""ID study of readouts"""

from dataclasses import dataclass

import pytest

from anaprint import idscan
from anaprint.idscan import Readout, ScanError


@dataclass
class Result:
    corner: str
    seed: int | None
    figures: dict


def figures(bits: list[int], steps_mv: list[float], level_v: float = 1.3) -> dict:
    return {"bit": [float(bit) for bit in bits],
            "latched_v": [level_v + step / 1e3 for step in steps_mv],
            "stored_v": [level_v] * len(bits)}


# Misreads

@pytest.mark.parametrize("step_mv, bit, misread", [
    (10.0, 0, False), (10.01, 0, True), (-10.0, 1, False), (-10.01, 1, True),
    (10.01, 1, False), (-10.01, 0, False), (3.0, 0, False),
])
def test_misread_just_past_the_resolved_step(step_mv, bit, misread):
    print(f"step {step_mv:+g} mV latched {bit}")
    scan = Readout("tt", 1, (bit,), (step_mv,))
    assert idscan.misreads(scan) == ([0] if misread else [])


def test_readout_takes_the_step_from_the_same_transient():
    scan = idscan.readout("tt", 4, figures([1, 0], [12.5, -0.25]), 2)
    assert scan.bits == (1, 0)
    assert scan.steps_mv == pytest.approx((12.5, -0.25), abs=1e-9)
    assert idscan.ideal_bits(scan) == (1, 0)


# Distances and flips

def test_least_distance_in_both_orders():
    first, second, third = (0, 0, 0, 0, 0), (1, 1, 0, 0, 0), (1, 1, 1, 1, 1)
    print("IDs at distances 2, 5 and 3")
    assert idscan.least_distance([first, second, third]) == 2
    assert idscan.least_distance([third, second, first]) == 2
    assert idscan.least_distance([first, third]) == 5
    assert idscan.least_distance([third, first]) == 5


def test_study_puts_each_flip_down_to_the_front_or_the_comparator():
    # Seed 1 flips bit 0 with its step at ss_hot, and bit 2 against its step
    found = {
        ("tt", 1): Readout("tt", 1, (1, 0, 1), (5.0, -20.0, 2.0)),
        ("ss_hot", 1): Readout("ss_hot", 1, (0, 0, 0), (-5.0, -20.0, 2.0)),
        ("tt", 2): Readout("tt", 2, (0, 1, 1), (-4.0, 30.0, 12.0)),
        ("ss_hot", 2): Readout("ss_hot", 2, (0, 1, 0), (-4.0, 30.0, 12.0)),
    }
    rows = idscan.study(found, ["tt", "ss_hot"], [1, 2])
    print(rows)
    assert rows["ss_hot"]["flips"] == 3
    assert rows["ss_hot"]["front_flips"] == 1
    assert rows["ss_hot"]["comparator_flips"] == 2
    assert rows["ss_hot"]["ideal_flips"] == 1
    assert rows["ss_hot"]["worst_flips"] == 2
    assert rows["ss_hot"]["misreads"] == 1
    assert rows["ss_hot"]["misreading_seeds"] == [2]
    assert rows["tt"]["least_distance"] == 2
    assert "flips" not in rows["tt"]


def test_study_takes_the_worst_seed_in_both_orders():
    base = Readout("tt", 1, (0, 0, 0, 0), (-1.0,) * 4)
    one = Readout("ff_cold", 1, (1, 0, 0, 0), (-1.0,) * 4)
    three = Readout("ff_cold", 2, (1, 1, 1, 0), (-1.0,) * 4)
    for order in ((one, three), (three, one)):
        found = {("tt", 1): base, ("tt", 2): Readout("tt", 2, base.bits, base.steps_mv)}
        for seed, scan in zip((1, 2), order):
            found["ff_cold", seed] = Readout("ff_cold", seed, scan.bits, scan.steps_mv)
        assert idscan.study(found, ["tt", "ff_cold"], [1, 2])["ff_cold"]["worst_flips"] == 3


# Broken readouts

@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop("latched_v"), "no latched_v"),
    (lambda found: found["bit"].pop(), "63 values of bit, not 64"),
    (lambda found: found["bit"].__setitem__(5, 0.5), "bit 6 is 0.5, neither 0 nor 1"),
])
def test_broken_readout_fails(change, message):
    found = figures([0, 1] * 32, [-20.0, 20.0] * 32)
    change(found)
    with pytest.raises(ScanError, match=message):
        idscan.readout("tt", 3, found, 64)


def test_missing_seed_fails():
    results = [Result("tt", 1, figures([1], [20.0]))]
    with pytest.raises(ScanError, match="scan at tt, seed 2: no readout"):
        idscan.readouts(results, ["tt"], [1, 2], 1)


def test_repeated_or_nominal_readout_fails():
    twice = [Result("tt", 1, figures([1], [20.0]))] * 2
    with pytest.raises(ScanError, match="read twice"):
        idscan.readouts(twice, ["tt"], [1], 1)
    with pytest.raises(ScanError, match="nominal run"):
        idscan.readouts([Result("tt", None, figures([1], [20.0]))], ["tt"], [1], 1)


def test_ids_of_unequal_length_fail():
    with pytest.raises(ScanError, match="IDs of 3 and 2 bits"):
        idscan.differing((0, 1, 0), (0, 1))
