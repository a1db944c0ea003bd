"""Wires and via stacks on the routing layers."""

from __future__ import annotations

from bobfront.geometry import GeometryError, Rect
from bobfront.kits import Kit

WIDTH = {"r0": 170, "r1": 260, "r2": 300, "r3": 340}


def _snap(value: int, grid: int) -> int:
    return value - value % grid


def pad_sizes(kit: Kit, via: str) -> tuple[tuple[int, int], tuple[int, int], int]:
    """Sizes (x, y) of the lower and upper pads of one via, and the via's drawn size."""
    r = kit.rules
    grid = r["grid"]
    if via == "v01":
        size = r["v01"]
        lower = (size, size + 2 * r["r0_enc_cont_dir"])
        upper_w = size + 2 * r["r1_enc_v01"] + 30
        upper_h = max(size + 2 * r["r1_enc_v01_dir"], -(-r["r1_min_area"] // upper_w))
        upper = (upper_w, upper_h)
    elif via == "v12":
        size = r["v12"]
        lower = (size, max(size + 2 * r["r1_enc_v12_dir"], -(-r["r1_min_area"] // size)))
        upper = (size + 2 * r["r2_enc_v12_dir"], size)
    elif via == "v23":
        size = r["v23"]
        lower = (size + 2 * r["r2_enc_v23_dir"], size)
        upper = (size + 2 * r["r3_enc_v23"], size + 2 * r["r3_enc_v23"])
    else:
        raise GeometryError(f"unknown via {via}")

    def even(v):
        v = -(-v // (2 * grid)) * 2 * grid
        return v

    return (even(lower[0]), even(lower[1])), (even(upper[0]), even(upper[1])), size


LAYERS = ("r0", "r1", "r2", "r3")
VIAS = {("r0", "r1"): "v01", ("r1", "r2"): "v12", ("r2", "r3"): "v23"}


def via(kit: Kit, lower: str, upper: str, x: int, y: int, rotate: bool = False) -> list[Rect]:
    """A stack of vias from one routing layer to another, centred at (x, y), with pads."""
    i, j = LAYERS.index(lower), LAYERS.index(upper)
    if j <= i:
        raise GeometryError(f"a via goes up, not from {lower} to {upper}")
    rects = []
    for k in range(i, j):
        low, high = LAYERS[k], LAYERS[k + 1]
        name = VIAS[(low, high)]
        (lw, lh), (uw, uh), size = pad_sizes(kit, name)
        if rotate:
            lw, lh, uw, uh = lh, lw, uh, uw
        rects.append(Rect(low, x - lw // 2, y - lh // 2, x + lw // 2, y + lh // 2))
        rects.append(Rect(high, x - uw // 2, y - uh // 2, x + uw // 2, y + uh // 2))
        rects.append(Rect(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    return rects


def hwire(layer: str, x0: int, x1: int, y: int, width: int | None = None) -> Rect:
    width = width or WIDTH[layer]
    a, b = min(x0, x1), max(x0, x1)
    return Rect(layer, a, y - width // 2, b, y + width // 2)


def vwire(layer: str, x: int, y0: int, y1: int, width: int | None = None) -> Rect:
    width = width or WIDTH[layer]
    a, b = min(y0, y1), max(y0, y1)
    return Rect(layer, x - width // 2, a, x + width // 2, b)
