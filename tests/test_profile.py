"""Profile of a readout by phase"""

import pytest

from anaprint import benches, design, profile


@pytest.fixture(scope="module")
def sizes():
    return design.load_sizes(design.SIZES_FILE, design.load_design())


def test_phases_fill_one_bit_in_order(sizes):
    spans = profile.phases(sizes)
    print(" | ".join(f"{phase.name} {phase.start_ns:.2f}-{phase.stop_ns:.2f} ns" for phase in spans))
    assert spans[0].start_ns == 0
    assert spans[-1].stop_ns == pytest.approx(benches.bit_ns(sizes))
    for first, second in zip(spans, spans[1:]):
        assert first.stop_ns == second.start_ns
        assert first.start_ns < first.stop_ns


def test_stops_rise_through_the_sampled_bits(sizes):
    spans = profile.phases(sizes)
    lines = profile.control("tran 0.1n 13131.3n 0 2n", benches.bit_ns(sizes), spans)
    times = [float(line.split(">")[1]) for line in lines if line.startswith("stop when")]
    assert len(times) == len(profile.SAMPLED_BITS) * (len(spans) + 1)
    assert times == sorted(times)
    assert lines.count("resume") == len(times) - 1


def test_points_fall_in_their_phases(sizes):
    spans = profile.phases(sizes)
    bit = benches.bit_ns(sizes)
    times = [0.0, 1.0, 50.0, spans[2].start_ns + 0.5, bit + 0.5, bit + spans[5].start_ns + 1.0]
    assert profile.points_by_phase(times, bit, spans) == [3, 1, 1, 0, 0, 1]


def test_counts_are_shared_by_phase_within_each_sampled_bit(sizes):
    spans = profile.phases(sizes)
    group = len(spans) + 1
    counts = []
    for index in range(len(profile.SAMPLED_BITS)):
        base = 1000.0 * index
        counts += [(base + 10 * step, base + step, base + 0.1 * step) for step in range(group)]
    shared = profile.share(counts, spans)
    assert [value[0] for value in shared] == pytest.approx([10.0] * len(spans))
    assert [value[1] for value in shared] == pytest.approx([1.0] * len(spans))


def test_counts_are_read_from_the_log():
    text = "Transient iterations = 120\nTransient timepoints = 40\nTransient analysis time = 0.25\n" * 2
    assert profile.read_counts(text, 2) == [(120.0, 40.0, 0.25), (120.0, 40.0, 0.25)]


@pytest.mark.parametrize("text, message", [
    ("Transient iterations = 120\nTransient timepoints = 40\n", "expected 1 sets"),
    ("Transient iterations = many\nTransient timepoints = 40\nTransient analysis time = 0.25\n", "garbled count"),
    ("", "expected 1 sets"),
])
def test_missing_or_garbled_counts_fail(text, message):
    with pytest.raises(profile.ProfileError, match=message):
        profile.read_counts(text, 1)


def test_missing_or_garbled_time_vector_fails(tmp_path):
    with pytest.raises(profile.ProfileError, match="no time vector"):
        profile.read_times(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e-9 1.2\n two 1.2\n")
    with pytest.raises(profile.ProfileError, match="garbled line 2"):
        profile.read_times(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(profile.ProfileError, match="empty"):
        profile.read_times(empty)
