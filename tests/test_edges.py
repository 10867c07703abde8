"""Phase and select edges of the decks"""

import re
from decimal import Decimal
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


def pulses(deck: str) -> dict:
    return {name: words.split() for name, words in re.findall(r"^(V\w+) \w+ 0 pulse\((.*)\)$", deck, re.MULTILINE)}


def with_pulse(deck: str, name: str, words: list[str]) -> str:
    changed = re.sub(rf"^({name} \w+ 0 pulse\().*\)$", lambda match: f"{match.group(1)}{' '.join(words)})", deck,
                     count=1, flags=re.MULTILINE)
    assert changed != deck
    return changed


def test_edges_that_coincide_are_equal_in_the_decks_decimals(case_sizes):
    waves = pulses(benches.render_scan(case_sizes))
    print(f"scan: {len(waves)} pulse sources")

    # Give a complement the times of its select, and REG_N those of REG
    for name in ["Vreg"] + [f"V{kind}{index}" for kind in ("col", "row") for index in range(8)]:
        partner = "Vreg_n" if name == "Vreg" else f"{name}_n"
        assert waves[name][2:] == waves[partner][2:], name
        assert waves[name][:2] == waves[partner][1::-1], name

    # Sum the printed times exactly, as the step of row k meets column 0's turn-on at address 8k
    def exact(word: str) -> Decimal:
        return Decimal(word.removesuffix("n"))

    delay, rise, fall, width, period = (exact(word) for word in waves["Vcol0"][2:])
    for index in range(1, 8):
        column_on = delay + rise + width + (index - 1) * period
        assert exact(waves[f"Vrow{index}"][2]) == column_on, index
        assert fall == rise


def test_an_edge_moved_by_two_picoseconds_is_caught(recorded, case_sizes):
    deck = benches.render_scan(case_sizes)
    words = pulses(deck)["Vlatch"]
    words[2] = f"{float(words[2][:-1]) + 0.002:.12g}n"
    assert any(miss.startswith("Vlatch") for miss in compare(recorded["scan"], with_pulse(deck, "Vlatch", words)))


def test_a_swapped_sense_is_caught(recorded, case_sizes):
    deck = benches.render_scan(case_sizes)
    words = pulses(deck)["Vreg_n"]
    words[:2] = words[1::-1]
    assert any(miss.startswith("Vreg_n") for miss in compare(recorded["scan"], with_pulse(deck, "Vreg_n", words)))


def test_a_select_that_turns_on_at_once_is_caught(recorded, case_sizes):
    # Drop the break-before-make gap of column 1, keeping its turn-off
    deck = benches.render_scan(case_sizes)
    words = pulses(deck)["Vcol1"]
    early = benches.EDGE_NS + benches.GAP_NS
    words[2] = f"{float(words[2][:-1]) - early:.12g}n"
    words[5] = f"{float(words[5][:-1]) + early:.12g}n"
    assert any(miss.startswith("Vcol1") for miss in compare(recorded["scan"], with_pulse(deck, "Vcol1", words)))


@pytest.mark.parametrize("garbled", ["pulse(0 {vdd} 1n 0.2n)", "pwl(0n 0 1n)", "pulse(0 {vdd} 1 0.2n 0.2n 1n 10n)",
                                     "sin(0 1 1meg)"])
def test_a_garbled_source_fails(garbled):
    with pytest.raises(EdgeError):
        deck_sources(f"Vlatch latch 0 {garbled}\n.control\ntran 0.1n 100n 0 2n\n.endc\n")


def test_a_deck_without_a_transient_fails():
    with pytest.raises(EdgeError):
        deck_sources("Vlatch latch 0 0\n")
