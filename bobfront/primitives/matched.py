"""Matched groups: a common-centroid pair and a ratioed mirror, each with end dummies."""

from __future__ import annotations

from bobfront.geometry import Layout
from bobfront.kits import Kit
from bobfront.primitives.mosrow import RowSpec, mos_row
from bobfront.primitives.pattern import Device, PatternError, diffusion_nets, parse, symmetric


def _group(kit: Kit, name: str, kind: str, a: Device, b: Device, pattern: str,
           w: int, l: int, dummy_net: str, dummy_prefix: str, tracks: list[str],
           reach: dict[str, int], levels: list[str], exits: dict[str, str],
           offsets: dict[str, int] | None, ring: str | None, track_base: int | None) -> Layout:
    devices = {"A": a, "B": b}
    parse(pattern, devices)
    if not (pattern.startswith("D") and pattern.endswith("D")):
        raise PatternError(f"{name}: pattern {pattern} needs a dummy at each end")
    fingers, strips = diffusion_nets(pattern, devices, dummy="D", dummy_net=dummy_net,
                                     dummy_prefix=dummy_prefix)
    ties = [i for i, f in enumerate(fingers) if f.dummy]
    for i in ties:
        beside = {strips[i], strips[i + 1]}
        if dummy_net not in beside:
            raise PatternError(f"{name}: dummy {fingers[i].device} has no strip on {dummy_net} to tie its gate to")
    row = mos_row(kit, RowSpec(name, kind, fingers, strips, w, l, tracks=tracks, reach=reach,
                               levels=levels, exits=exits, offsets=offsets or {}, ties=ties,
                               track_base=track_base))
    gates_x = row.meta["gates_x"]
    centroids = {}
    widths = {}
    for dev in (a, b):
        xs = [x for f, x in zip(fingers, gates_x) if f.device == dev.name]
        centroids[dev.name] = sum(xs) / len(xs)
        widths[dev.name] = w * len(xs)
    if centroids[a.name] != centroids[b.name]:
        raise PatternError(f"{name}: pattern {pattern} is not common-centroid")
    row.groups.append({
        "group": name,
        "kind": kind,
        "pattern": pattern,
        "devices": [a.name, b.name],
        "dummies": [f.device for f in fingers if f.dummy],
        "centroids": centroids,
        "widths": widths,
        "ring": ring,
    })
    return row


def _pattern(name: str, pattern: str | None, fingers_a: int, fingers_b: int) -> str:
    """The given pattern, or a symmetric one, holding the finger counts asked for."""
    if pattern is None:
        pattern = symmetric({"A": fingers_a, "B": fingers_b})
    counts = {c: pattern.count(c) for c in "AB"}
    if counts != {"A": fingers_a, "B": fingers_b}:
        raise PatternError(f"{name}: pattern {pattern} draws {counts['A']} and {counts['B']} fingers, "
                           f"not {fingers_a} and {fingers_b}")
    return pattern


def common_centroid_pair(kit: Kit, kind: str, a: Device, b: Device, w: int, l: int,
                         fingers_a: int = 2, fingers_b: int = 2, pattern: str | None = None,
                         dummy_net: str | None = None, name: str = "pair",
                         dummy_prefix: str = "MD", tracks: list[str] | None = None,
                         reach: dict[str, int] | None = None, exits: dict[str, str] | None = None,
                         offsets: dict[str, int] | None = None, ring: str | None = None,
                         track_base: int | None = None) -> Layout:
    """Two devices on one diffusion, interleaved about a common centre, dummies at both ends.

    Unequal widths are drawn as unequal finger counts, so MP1 ten times wider than MP2 is
    twenty fingers against two: "D" + "A" * 10 + "BB" + "A" * 10 + "D".
    """
    if a.source != b.source:
        raise PatternError(f"{name}: a pair shares its source, but {a.name} and {b.name} do not")
    pattern = _pattern(name, pattern, fingers_a, fingers_b)
    dummy_net = dummy_net or a.source
    tracks = tracks if tracks is not None else [a.source, a.drain, b.drain]
    levels = [a.gate, b.gate] if a.gate != b.gate else [a.gate]
    return _group(kit, name, kind, a, b, pattern, w, l, dummy_net, dummy_prefix, tracks,
                  reach or {}, levels, exits or {b.gate: "right"}, offsets, ring, track_base)


def ratioed_mirror(kit: Kit, kind: str, reference: Device, output: Device, w: int, l: int,
                   ratio: tuple[int, int] = (1, 1), unit_fingers: int = 2,
                   pattern: str | None = None, dummy_net: str | None = None, name: str = "mirror",
                   dummy_prefix: str = "MD", tracks: list[str] | None = None,
                   reach: dict[str, int] | None = None, exits: dict[str, str] | None = None,
                   offsets: dict[str, int] | None = None, ring: str | None = None,
                   track_base: int | None = None) -> Layout:
    """A current mirror whose output carries ratio[1] / ratio[0] of the reference current."""
    if reference.gate != output.gate:
        raise PatternError(f"{name}: a mirror's devices share their gate")
    if reference.drain != reference.gate:
        raise PatternError(f"{name}: the reference {reference.name} must be diode-connected")
    if reference.source != output.source:
        raise PatternError(f"{name}: a mirror's devices share their source")
    if min(ratio) < 1 or unit_fingers < 1:
        raise PatternError(f"{name}: ratio {ratio} and unit fingers {unit_fingers} must be positive")
    fingers_a, fingers_b = ratio[0] * unit_fingers, ratio[1] * unit_fingers
    pattern = _pattern(name, pattern, fingers_a, fingers_b)
    dummy_net = dummy_net or reference.source
    tracks = tracks if tracks is not None else [reference.drain, output.drain]
    return _group(kit, name, kind, reference, output, pattern, w, l, dummy_net, dummy_prefix,
                  tracks, reach or {}, [reference.gate], exits or {}, offsets, ring, track_base)
