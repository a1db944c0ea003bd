"""Finger patterns such as "DABBAD", and the diffusion nets they imply."""

from __future__ import annotations

import re
from dataclasses import dataclass


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    dummy: bool = False


def parse(pattern: str, devices: dict[str, Device], dummy: str | None = "D") -> list[str]:
    """Checks a pattern's letters and the place of its dummies, and returns its letters."""
    if not isinstance(pattern, str) or not re.fullmatch(r"[A-Z]+", pattern):
        raise PatternError(f"pattern {pattern!r} must be capital letters, one a finger")
    known = set(devices) | ({dummy} if dummy else set())
    strange = sorted(set(pattern) - known)
    if strange:
        raise PatternError(f"pattern {pattern} names {', '.join(strange)}, which is no device of the group")
    missing = sorted(set(devices) - set(pattern))
    if missing:
        raise PatternError(f"pattern {pattern} leaves out {', '.join(devices[m].name for m in missing)}")
    if dummy:
        inner = pattern.strip(dummy)
        if dummy in inner:
            raise PatternError(f"pattern {pattern} has a dummy between active fingers")
    return list(pattern)


def diffusion_nets(pattern: str, devices: dict[str, Device], dummy: str | None = "D",
                   dummy_net: str | None = None,
                   dummy_prefix: str = "MD") -> tuple[list[Finger], list[str]]:
    """Fingers and the nets of the diffusion strips between them, left to right.

    Neighbouring fingers share the strip between them. A dummy takes the net of the strip
    it shares, its gate and its outer strip go to dummy_net, so it is off.
    """
    letters = parse(pattern, devices, dummy)
    if dummy and dummy in letters and not dummy_net:
        raise PatternError(f"pattern {pattern} has dummies but no dummy net")
    active = [i for i, c in enumerate(letters) if c != dummy]
    count = len(letters)

    def assign(drain_first: bool) -> list[str | None] | None:
        nets: list[str | None] = [None] * (count + 1)
        for n, i in enumerate(active):
            dev = devices[letters[i]]
            if n == 0:
                left = dev.drain if drain_first else dev.source
            else:
                left = nets[i]
                if left not in (dev.drain, dev.source):
                    return None
            nets[i] = left
            nets[i + 1] = dev.source if left == dev.drain else dev.drain
        return nets

    for drain_first in (True, False):
        strips = assign(drain_first)
        if strips is not None:
            break
    else:
        raise PatternError(f"pattern {pattern} cannot share diffusion: a run between two other "
                           f"devices must have an even number of fingers")

    fingers = []
    dummies = 0
    for i, c in enumerate(letters):
        if c == dummy:
            dummies += 1
            fingers.append(Finger(f"{dummy_prefix}{dummies}", dummy_net, dummy=True))
        else:
            fingers.append(Finger(devices[c].name, devices[c].gate))
    for i, c in enumerate(letters):
        if c == dummy:
            if strips[i] is None:
                strips[i] = dummy_net
            if strips[i + 1] is None:
                strips[i + 1] = dummy_net
    return fingers, [s if s is not None else dummy_net for s in strips]


def centroid(fingers: list[Finger], device: str, positions: list[float]) -> float:
    xs = [x for f, x in zip(fingers, positions) if f.device == device]
    if not xs:
        raise PatternError(f"no finger of {device}")
    return sum(xs) / len(xs)


def symmetric(counts: dict[str, int], dummies: int = 1, dummy: str = "D") -> str:
    """A common-centroid pattern for two devices, with even runs between them.

    counts gives fingers per letter, such as {"A": 2, "B": 2}. The letter with fewer fingers
    sits in the middle, the other is split between both ends.
    """
    if len(counts) != 2:
        raise PatternError("a symmetric pattern is drawn for exactly two devices")
    (a, na), (b, nb) = sorted(counts.items(), key=lambda item: (item[1], item[0]))
    if na < 1 or nb < 1:
        raise PatternError(f"every device needs a finger: {counts}")
    if na % 2 or nb % 2:
        raise PatternError(f"a common-centroid pattern needs an even finger count for each device: {counts}")
    half = nb // 2
    middle = a * na
    return dummy * dummies + b * half + middle + b * half + dummy * dummies
