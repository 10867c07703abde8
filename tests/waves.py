"""Source waves of the generated decks"""

import re

TOLERANCE_NS = 1e-3
SOURCE = re.compile(r"^(V(?:col|row|store_n|latch|reg|edge)\w*)\s+\w+\s+0\s+(?:dc\s+\S+\s+)?(.*)$", re.IGNORECASE)
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)n\s", re.IGNORECASE)


class EdgeError(ValueError):
    pass


def nanoseconds(word: str) -> float:
    if not word.endswith("n"):
        raise EdgeError(f"time {word!r} is not in ns")
    return float(word[:-1])


def expand(text: str, span: float) -> list:
    # Give a source's corners as (time, level) pairs up to the deck's span
    text = text.strip()
    match = re.fullmatch(r"(pwl|pulse)\((.*)\)", text, re.IGNORECASE)
    if not match:
        if not re.fullmatch(r"\{vdd\}|0|1", text):
            raise EdgeError(f"source value {text!r} is neither a level, a PWL nor a pulse")
        return [(0.0, text)]
    words = match.group(2).split()
    if match.group(1).lower() == "pwl":
        if len(words) % 2:
            raise EdgeError(f"PWL {text!r} has an odd count of words")
        return [(nanoseconds(time), level) for time, level in zip(words[::2], words[1::2])]
    if len(words) != 7:
        raise EdgeError(f"pulse {text!r} does not have seven values")
    initial, pulsed = words[:2]
    delay, rise, fall, width, period = (nanoseconds(word) for word in words[2:])
    points = [(0.0, initial)]
    start = delay
    while start < span:
        points += [(start, initial), (start + rise, pulsed), (start + rise + width, pulsed),
                   (start + rise + width + fall, initial)]
        start += period
    return points


def transitions(points: list, span: float) -> list:
    # Leave out an edge that starts where the run ends, as a pulse's next turn-off does
    edges = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if before != after and start < span - TOLERANCE_NS:
            edges.append((start, end, before, after))
    return edges


def deck_sources(text: str) -> tuple[float, dict]:
    span = None
    sources = {}
    for line in text.splitlines():
        tran = TRAN.match(line)
        if tran and span is None:
            span = float(tran.group(1))
        match = SOURCE.match(line)
        if match:
            sources[match.group(1)] = match.group(2)
    if span is None:
        raise EdgeError("the deck has no transient")
    return span, {name: expand(value, span) for name, value in sources.items()}


def wave(deck: str, name: str) -> list:
    span, sources = deck_sources(deck)
    return sources[name]
