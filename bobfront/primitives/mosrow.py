"""A row of MOSFET fingers on one diffusion, with its contacts, gate straps and tracks (see doc/frontend_layout.rst)."""

from __future__ import annotations

from dataclasses import dataclass, field

from bobfront.geometry import Layout, Rect
from bobfront.kits import Kit, KitError
from bobfront.primitives.pattern import Finger


class RowError(ValueError):
    pass


@dataclass
class RowSpec:
    name: str
    kind: str                       # "nmos" or "pmos"
    fingers: list[Finger]
    strips: list[str]               # nets of the diffusion strips, len(fingers) + 1
    w: int
    l: int
    tracks: list[str] = field(default_factory=list)       # nets with a track, nearest first
    reach: dict[str, int] = field(default_factory=dict)   # nets whose columns rise to a height
    levels: list[str] = field(default_factory=list)       # gate nets with a strap, nearest first
    exits: dict[str, str] = field(default_factory=dict)   # gate net -> "left" or "right"
    offsets: dict[str, int] = field(default_factory=dict) # gate net -> port distance from the row end
    ties: list[int] = field(default_factory=list)         # fingers tied above to a strip beside
    track_base: int | None = None   # from the diffusion top to the first track


def _even(value: int, grid: int) -> int:
    step = 2 * grid
    return -(-value // step) * step


def geometry(kit: Kit) -> dict:
    """Spacings that every row of this kit shares."""
    r = kit.rules
    cont = r["cont"]
    pad = cont + 2 * r["poly_enc_cont"]
    return {
        "cont": cont,
        "pad": pad,
        "pad_h": cont + 2 * r["poly_enc_cont_dir"],
        "level_pitch": cont + 2 * r["r0_enc_cont_dir"] + r["r0_space"],
        "track_w": 300,
        "track_pitch": 300 + r["r2_space"],
        "stub_w": r["v12"],
    }


def pitch_for(kit: Kit, l: int) -> int:
    r = kit.rules
    g = geometry(kit)
    contacted = l + 2 * r["cont_gate_space"] + g["cont"]
    pads = max(g["pad"], l) + r["poly_space"]
    return _even(max(contacted, pads), r["grid"])


def contact_clearance(kit: Kit, pitch: int, kind: str = "nmos") -> int:
    """Distance from the diffusion edge to a gate contact, so that its local pad clears the
    local columns of the strips on either side."""
    r = kit.rules
    diff_space = r["cont_poly_pdiff_space"] if kind == "pmos" else r["cont_poly_diff_space"]
    g = geometry(kit)
    dx = pitch // 2 - g["cont"]
    need = r["r0_space"]
    dy = 0
    if dx < need:
        dy = int((need ** 2 - dx ** 2) ** 0.5) + 1
    # the pad reaches r0_enc_cont_dir beyond the contact, the column the same beyond the diffusion
    clear = dy + r["r0_enc_cont_dir"] + (r["r0_enc_cont_dir"] - r["diff_enc_cont_dir"])
    clear = max(clear, diff_space, r["poly_endcap"] + r["poly_enc_cont_dir"])
    return _even(clear, r["grid"]) + 10


def least_track_base(kit: Kit, l: int, ties: bool, kind: str = "nmos") -> int:
    r = kit.rules
    if not ties:
        return 200
    return contact_clearance(kit, pitch_for(kit, l), kind) + r["cont"] + r["r0_enc_cont_dir"] + 40


def mos_row(kit: Kit, spec: RowSpec) -> Layout:
    r = kit.rules
    g = geometry(kit)
    kit.check_size(spec.kind, spec.w, spec.l)
    nf = len(spec.fingers)
    if nf == 0:
        raise RowError(f"{spec.name}: a row needs at least one finger")
    if len(spec.strips) != nf + 1:
        raise RowError(f"{spec.name}: {nf} fingers need {nf + 1} strip nets, not {len(spec.strips)}")
    gate_nets = {f.gate for i, f in enumerate(spec.fingers) if i not in spec.ties}
    unplaced = sorted(gate_nets - set(spec.levels))
    if unplaced:
        raise RowError(f"{spec.name}: gate nets {', '.join(unplaced)} have no strap level")
    for net in spec.levels:
        if spec.exits.get(net, "left") not in ("left", "right"):
            raise RowError(f"{spec.name}: strap of {net} must leave left or right")
    polarity = {"nmos": "n", "pmos": "p"}.get(spec.kind)
    if polarity is None:
        raise KitError(f"{spec.name}: unknown device kind {spec.kind}")

    diff = f"diff_{polarity}"
    cont_diff = f"cont_diff_{polarity}"
    w, l = spec.w, spec.l
    cont = g["cont"]
    half = cont // 2
    pitch = pitch_for(kit, l)
    end = max(r["diff_enc_cont"] + cont + r["cont_gate_space"], r["diff_ext"])
    if w < cont + 2 * r["diff_enc_cont_dir"]:
        raise RowError(f"{spec.name}: width {w} leaves no room for a contact")

    gates_x = [end + l // 2 + i * pitch for i in range(nf)]
    strips_x = [r["diff_enc_cont"] + half]
    strips_x += [gx + pitch // 2 for gx in gates_x[:-1]]
    right = gates_x[-1] + l // 2 + end
    strips_x.append(right - r["diff_enc_cont"] - half)
    out = Layout(spec.name)
    out.add(Rect(diff, 0, 0, right, w))

    # strips: contact, local column
    ctop = w - r["diff_enc_cont_dir"]
    cbot = r["diff_enc_cont_dir"]
    col_bot = cbot - r["r0_enc_cont_dir"]
    col_top = ctop + r["r0_enc_cont_dir"]
    clear = contact_clearance(kit, pitch, spec.kind)
    tie_top = w + clear + cont + r["r0_enc_cont_dir"]
    for x, net in zip(strips_x, spec.strips):
        out.add(Rect(cont_diff, x - half, cbot, x + half, ctop))
        out.add(Rect("r0", x - half, col_bot, x + half, col_top))

    # gates, bottom straps
    pad_half = max(g["pad"], l) // 2
    level_y = {}
    for k, net in enumerate(spec.levels):
        top = -clear - k * g["level_pitch"]
        level_y[net] = (top - cont, top)
    for i, (finger, gx) in enumerate(zip(spec.fingers, gates_x)):
        y0, y1 = -r["poly_endcap"], w + r["poly_endcap"]
        if i in spec.ties:
            pc0, pc1 = w + clear, w + clear + cont
            y1 = pc1 + r["poly_enc_cont_dir"]
            out.add(Rect("poly", gx - pad_half, pc0 - r["poly_enc_cont_dir"], gx + pad_half, y1))
            out.add(Rect("cont_poly", gx - half, pc0, gx + half, pc1))
            out.add(Rect("r0", gx - half, pc0 - r["r0_enc_cont_dir"], gx + half, pc1 + r["r0_enc_cont_dir"]))
            side = None
            for j in (i, i + 1):
                if spec.strips[j] == finger.gate:
                    side = j
                    break
            if side is None:
                raise RowError(f"{spec.name}: tied finger {i} has no strip of net {finger.gate} beside it")
            sx = strips_x[side]
            out.add(Rect("r0", sx - half, col_bot, sx + half, tie_top))
            out.add(Rect("r0", min(sx, gx) - half, pc0 - r["r0_enc_cont_dir"], max(sx, gx) + half, tie_top))
        else:
            pc1, pc0 = level_y[finger.gate][1], level_y[finger.gate][0]
            y0 = pc0 - r["poly_enc_cont_dir"]
            out.add(Rect("poly", gx - pad_half, y0, gx + pad_half, pc1 + r["poly_enc_cont_dir"]))
            out.add(Rect("cont_poly", gx - half, pc0, gx + half, pc1))
            out.add(Rect("r0", gx - half, pc0 - r["r0_enc_cont_dir"], gx + half, pc1 + r["r0_enc_cont_dir"]))
        gate = Rect("poly", gx - l // 2, y0, gx + l // 2, y1)
        out.add(gate)
        out.devices.append({"device": finger.device, "kind": spec.kind, "w": w, "l": l,
                            "dummy": finger.dummy,
                            "gates": [Rect("gate", gx - l // 2, 0, gx + l // 2, w)]})

    # straps leave at one end, where a via to the second layer lands
    via_pad = r["v01"] + 2 * r["r1_enc_v01_dir"]
    for k, net in enumerate(spec.levels):
        pc0, pc1 = level_y[net]
        xs = [gx for f, i, gx in zip(spec.fingers, range(nf), gates_x) if f.gate == net and i not in spec.ties]
        if not xs:
            raise RowError(f"{spec.name}: strap level {net} has no gate")
        offset = spec.offsets.get(net, 320 + k * (via_pad + r["r1_space"] + 40))
        if spec.exits.get(net, "left") == "left":
            px = -offset
        else:
            px = right + offset
        x0 = min(min(xs) - half, px - half)
        x1 = max(max(xs) + half, px + half)
        out.add(Rect("r0", x0, pc0, x1, pc1))
        vh = r["v01"] // 2
        cy = (pc0 + pc1) // 2
        out.add(Rect("r0", px - vh - r["r0_enc_v01"] - r["r0_enc_v01_dir"] - r["r0_enc_cont_dir"],
                     cy - vh - r["r0_enc_v01"], px + vh + r["r0_enc_v01"] + r["r0_enc_v01_dir"] + r["r0_enc_cont_dir"],
                     cy + vh + r["r0_enc_v01"]))
        out.add(Rect("v01", px - vh, cy - vh, px + vh, cy + vh))
        pad_w = g["stub_w"]
        pad_h = max(cont + 2 * r["r1_enc_v01_dir"], _even(r["r1_min_area"] // pad_w, r["grid"]) + 10)
        pad = Rect("r1", px - pad_w // 2, cy - pad_h // 2, px + pad_w // 2, cy + pad_h // 2)
        out.add(pad)
        out.port(net, pad)

    # columns on the second layer to tracks or rails
    track_y = {}
    least = least_track_base(kit, l, bool(spec.ties), spec.kind)
    if spec.track_base is not None and spec.track_base < least:
        raise RowError(f"{spec.name}: tracks {spec.track_base} nm above the diffusion would cross its gate ties")
    base = w + (spec.track_base if spec.track_base is not None else least)
    for k, net in enumerate(spec.tracks):
        if net is None:
            continue
        y0 = base + k * g["track_pitch"]
        track_y[net] = (y0, y0 + g["track_w"])
    stub_half = g["stub_w"] // 2
    for x, net in zip(strips_x, spec.strips):
        if net in track_y:
            y0, y1 = track_y[net]
            cy = (y0 + y1) // 2
            vh = r["v12"] // 2
            top = cy + vh + r["r1_enc_v12_dir"]
            out.add(Rect("v12", x - vh, cy - vh, x + vh, cy + vh))
        elif net in spec.reach:
            top = spec.reach[net]
        else:
            continue
        vh = r["v01"] // 2
        out.add(Rect("v01", x - vh, cbot + r["r0_enc_v01_dir"], x + vh, ctop - r["r0_enc_v01_dir"]))
        if r["r0_enc_v01"]:
            out.add(Rect("r0", x - vh - r["r0_enc_v01"], col_bot, x + vh + r["r0_enc_v01"], col_top))
        if top >= ctop:
            stub = Rect("r1", x - stub_half, cbot - r["r1_enc_v01_dir"], x + stub_half, top)
        else:
            stub = Rect("r1", x - stub_half, top, x + stub_half, ctop + r["r1_enc_v01_dir"])
        out.add(stub)
        if net in spec.reach:
            out.port(net, stub)

    # tracks span the columns that land on them
    for net in track_y:
        y0, y1 = track_y[net]
        xs = [x for x, n in zip(strips_x, spec.strips) if n == net]
        if not xs:
            raise RowError(f"{spec.name}: track {net} has no strip")
        reach = stub_half + r["r2_enc_v12_dir"]
        x0, x1 = min(xs) - reach, max(xs) + reach
        short = -(-r["r2_min_area"] // (y1 - y0)) - (x1 - x0)
        if short > 0:
            grow = _even(short, r["grid"]) // 2
            x0, x1 = x0 - grow, x1 + grow
        track = Rect("r2", x0, y0, x1, y1)
        out.add(track)
        out.port(net, track)

    out.meta = {"pitch": pitch, "gates_x": gates_x, "strips_x": strips_x, "right": right,
                "level_y": level_y, "track_y": track_y}
    return out
