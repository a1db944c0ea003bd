"""Guard rings: a p+ substrate ring, and an n-well ring whose well fills its inside."""

from __future__ import annotations

from bobfront.geometry import Layout, Rect
from bobfront.kits import Kit, KitError

SIDES = ("bottom", "top", "left", "right")


def ring_width(kit: Kit) -> int:
    r = kit.rules
    return r["cont"] + 2 * r["diff_enc_cont_dir"]


def ring_pitch_ok(kit: Kit, pitch: int) -> None:
    """Refuses a contact pitch that the kit's contact spacing does not allow."""
    r = kit.rules
    if pitch < r["cont"] + r["cont_space"]:
        raise KitError(f"ring contact pitch {pitch} nm is below the {kit.name} minimum of "
                       f"{r['cont'] + r['cont_space']} nm")


def _contacts(kit: Kit, layer: str, x0: int, y0: int, x1: int, y1: int, pitch: int) -> list[Rect]:
    """A row of square contacts along the longer side of a strip, centred in it."""
    size = kit.rules["cont"]
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = (length - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    start = (x0 if horizontal else y0) + (length - used) // 2
    start -= start % kit.rules["grid"]
    out = []
    for i in range(count):
        a = start + i * pitch
        if horizontal:
            cy = (y0 + y1) // 2
            out.append(Rect(layer, a, cy - size // 2, a + size, cy + size // 2))
        else:
            cx = (x0 + x1) // 2
            out.append(Rect(layer, cx - size // 2, a, cx + size // 2, a + size))
    return out


def tap_ring(kit: Kit, kind: str, net: str, inner: Rect, name: str = "ring",
             metal: tuple[str, ...] = (), pitch: int | None = None) -> Layout:
    """A closed tap ring around the inner box, contacted along its whole length.

    kind "p" draws a p+ substrate ring, kind "n" an n+ ring in an n-well that also covers
    everything inside it. metal names the sides that also carry a via row and a second-layer
    strap, so that a rail can sit on them.
    """
    if kind not in ("p", "n"):
        raise KitError(f"ring kind {kind!r} must be 'p' or 'n'")
    r = kit.rules
    pitch = pitch if pitch is not None else r["cont"] + r["cont_space"]
    ring_pitch_ok(kit, pitch)
    return _draw_ring(kit, kind, net, inner, name, metal, pitch)


def _draw_ring(kit: Kit, kind: str, net: str, inner: Rect, name: str,
               metal: tuple[str, ...], pitch: int) -> Layout:
    r = kit.rules
    tw = ring_width(kit)
    x0, y0, x1, y1 = inner.x0 - tw, inner.y0 - tw, inner.x1 + tw, inner.y1 + tw
    tap, cont = f"tap_{kind}", f"cont_tap_{kind}"
    out = Layout(name)
    sides = {
        "bottom": Rect(tap, x0, y0, x1, y0 + tw),
        "top": Rect(tap, x0, y1 - tw, x1, y1),
        "left": Rect(tap, x0, y0, x0 + tw, y1),
        "right": Rect(tap, x1 - tw, y0, x1, y1),
    }
    enc = r["diff_enc_cont_dir"]
    end = r["tap_enc_cont"]
    clear = r["cont"] + r["cont_space"]
    for side, rect in sides.items():
        out.add(rect)
        out.add(rect.on("r0"))
        out.port(net, rect.on("r0"))
        if side in ("bottom", "top"):
            strip = (rect.x0 + end, rect.y0, rect.x1 - end, rect.y1)
        else:
            strip = (rect.x0, rect.y0 + end + clear, rect.x1, rect.y1 - end - clear)
        out.add(*_contacts(kit, cont, *strip, pitch))
        if side in metal:
            half = r["v01"] // 2
            if side in ("bottom", "top"):
                cy = (rect.y0 + rect.y1) // 2
                out.add(Rect("v01", rect.x0 + enc, cy - half, rect.x1 - enc, cy + half))
            else:
                cx = (rect.x0 + rect.x1) // 2
                out.add(Rect("v01", cx - half, rect.y0 + enc, cx + half, rect.y1 - enc))
            strap = rect.on("r1")
            out.add(strap)
            out.port(net, strap)
    if kind == "n":
        grow = r["nwell_enc_ntap"]
        out.add(Rect("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow))
    out.groups.append({"ring": name, "kind": kind, "net": net,
                       "outer": (x0, y0, x1, y1), "inner": (inner.x0, inner.y0, inner.x1, inner.y1),
                       "width": tw, "pitch": pitch})
    return out


def tap_strip(kit: Kit, kind: str, net: str, x0: int, x1: int, cy: int, name: str = "strip") -> Layout:
    """A straight tap, contacted along its length, for a well that no ring encloses."""
    r = kit.rules
    tw = ring_width(kit)
    tap = Rect(f"tap_{kind}", x0, cy - tw // 2, x1, cy + tw // 2)
    out = Layout(name)
    out.add(tap, tap.on("r0"))
    out.port(net, tap.on("r0"))
    end = r["tap_enc_cont"]
    out.add(*_contacts(kit, f"cont_tap_{kind}", x0 + end, tap.y0, x1 - end, tap.y1,
                       r["cont"] + r["cont_space"]))
    return out
