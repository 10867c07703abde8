"""Phase and select edges of the decks"""

import re
from pathlib import Path

import pytest
import yaml

from anaprint import benches, design
from waves import TOLERANCE_NS, EdgeError, deck_sources, transitions

CASE = Path(__file__).parent / "cases" / "edges"


# Edges against the recorded ones

def compare(before: dict, deck: str) -> list[str]:
    span, after = deck_sources(deck)
    misses = []
    if abs(span - before["span_ns"]) > TOLERANCE_NS:
        misses.append(f"span {span:g} ns against {before['span_ns']:g} ns")
    if sorted(after) != sorted(before["sources"]):
        misses.append(f"sources {sorted(after)} against {sorted(before['sources'])}")
    for name, recorded in before["sources"].items():
        if name not in after:
            continue
        old_points = list(zip(recorded[::2], recorded[1::2]))
        if old_points[0][1] != after[name][0][1]:
            misses.append(f"{name} starts at {after[name][0][1]} against {old_points[0][1]}")
        old, new = transitions(old_points, span), transitions(after[name], span)
        if len(old) != len(new):
            misses.append(f"{name} has {len(new)} edges against {len(old)}")
            continue
        for first, second in zip(old, new):
            if first[2:] != second[2:] or max(abs(first[0] - second[0]), abs(first[1] - second[1])) > TOLERANCE_NS:
                misses.append(f"{name}: edge {second} against {first}")
                break
    return misses


@pytest.fixture(scope="module")
def recorded():
    return yaml.safe_load((CASE / "before.yaml").read_text())


@pytest.fixture(scope="module")
def case_sizes():
    return design.load_sizes(CASE / "sizes.yaml")


@pytest.mark.parametrize("name", ["settle", "sweep", "reference", "offset", "scan", "threshold"])
def test_every_edge_keeps_the_old_timing(name, recorded, case_sizes):
    print(f"comparing the edges of {name} with the PWL sources of commit f223374")
    misses = compare(recorded[name], benches.RENDERERS[name](case_sizes))
    assert not misses, misses


@pytest.mark.parametrize("name", ["settle", "sweep", "reference", "offset", "scan", "threshold"])
def test_every_edge_takes_the_one_rise_time(name, case_sizes):
    span, sources = deck_sources(benches.RENDERERS[name](case_sizes))
    rises = {round(end - start, 9) for points in sources.values() for start, end, *_ in transitions(points, span)}
    print(f"{name}: edges of {sorted(rises)} ns")
    assert rises == {benches.EDGE_NS}


def test_edges_that_coincide_share_their_time_points(case_sizes):
    deck = benches.render_scan(case_sizes)
    values = dict(re.findall(r"^(V\w+) \w+ 0 (?:dc 0 )?pwl\((.*)\)$", deck, re.MULTILINE))
    assert values["Vreg"].split()[::2] == values["Vreg_n"].split()[::2]
    for kind, count in (("col", 8), ("row", 8)):
        for index in range(count):
            name = f"V{kind}{index}"
            assert values[name].split()[::2] == values[name + "_n"].split()[::2], name

    # Take the turn-on of a row as the turn-on of column 0 at the same address step
    times = set(values["Vcol0"].split()[::2])
    for index in range(1, 8):
        assert set(values[f"Vrow{index}"].split()[::2][1:3]) <= times, index


def test_an_edge_moved_by_two_picoseconds_is_caught(recorded, case_sizes):
    deck = benches.render_scan(case_sizes)
    moved = re.sub(r"^(Vlatch latch 0 pwl\(0n 0 )(\S+)n", lambda match: f"{match.group(1)}"
                   f"{float(match.group(2)) + 0.002:.12g}n", deck, count=1, flags=re.MULTILINE)
    assert moved != deck
    assert any(miss.startswith("Vlatch") for miss in compare(recorded["scan"], moved))


def test_a_swapped_sense_is_caught(recorded, case_sizes):
    deck = benches.render_scan(case_sizes)
    line = next(text for text in deck.splitlines() if text.startswith("Vreg_n "))
    head, words = line.split("pwl(")
    words = words.rstrip(")").split()
    words[1::2] = [{"0": "{vdd}", "{vdd}": "0"}[level] for level in words[1::2]]
    deck = deck.replace(line, f"{head}pwl({' '.join(words)})")
    assert any(miss.startswith("Vreg_n") for miss in compare(recorded["scan"], deck))


def test_a_select_that_turns_on_at_once_is_caught(recorded, case_sizes):
    # Drop the break-before-make gap of column 1
    deck = benches.render_scan(case_sizes)
    bit = benches.bit_ns(case_sizes)
    gap = f"{bit + benches.EDGE_NS + benches.GAP_NS:.12g}n 0 {bit + 2 * benches.EDGE_NS + benches.GAP_NS:.12g}n"
    early = f"{bit:.12g}n 0 {bit + benches.EDGE_NS:.12g}n"
    changed = deck.replace(f"Vcol1 col1 0 pwl(0n 0 {gap}", f"Vcol1 col1 0 pwl(0n 0 {early}")
    assert changed != deck
    assert any(miss.startswith("Vcol1") for miss in compare(recorded["scan"], changed))


@pytest.mark.parametrize("garbled", ["pulse(0 {vdd} 1n 0.2n)", "pwl(0n 0 1n)", "pulse(0 {vdd} 1 0.2n 0.2n 1n 10n)",
                                     "sin(0 1 1meg)"])
def test_a_garbled_source_fails(garbled):
    with pytest.raises(EdgeError):
        deck_sources(f"Vlatch latch 0 {garbled}\n.control\ntran 0.1n 100n 0 2n\n.endc\n")


def test_a_deck_without_a_transient_fails():
    with pytest.raises(EdgeError):
        deck_sources("Vlatch latch 0 0\n")
