"""The SPAD front-end tile, assembled from the library's primitives (see doc/frontend_layout.rst)."""

from __future__ import annotations

from dataclasses import dataclass

from bobfront.cells.sizes import sizes
from bobfront.geometry import Layout, Rect
from bobfront.kits import Kit
from bobfront.primitives.matched import common_centroid_pair, ratioed_mirror
from bobfront.primitives.mosrow import RowSpec, least_track_base, mos_row
from bobfront.primitives.pattern import Device, Finger
from bobfront.primitives.ring import ring_width, tap_ring, tap_strip
from bobfront.primitives.wiring import hwire, via, vwire, WIDTH

CELL = "spad_frontend"
PORTS = ["ANODE", "VQ", "VREF", "VBP", "BLANK", "CLK", "START", "VDD", "VSS"]
GLOBALS = ["VREF", "VBP", "VQ", "BLANK", "CLK"]

PAIR_PATTERN = "DABBAD"
MIRROR_PATTERN = "DABBAD"


@dataclass
class Gate:
    name: str
    p: list[tuple[str, str]]        # (device, gate net) per p finger
    n: list[tuple[str, str]]
    p_strips: list[str]
    n_strips: list[str]
    levels: list[str]               # chained input first
    output: str
    p_size: str
    n_size: str


LOGIC = [
    Gate("blank_inv", [("MIBP", "BLANK")], [("MIBN", "BLANK")], ["VDD", "BLANK_B"], ["VSS", "BLANK_B"],
         ["BLANK"], "BLANK_B", "MIBP", "MIBN"),
    Gate("edge_inv", [("MEP", "OUT_B")], [("MEN", "OUT_B")], ["VDD", "EDGE"], ["VSS", "EDGE"],
         ["OUT_B"], "EDGE", "MEP", "MEN"),
    Gate("pulser", [("MSP1", "EDGE"), ("MSP2", "DLY_B")], [("MSN1", "EDGE"), ("MSN2", "DLY_B")],
         ["SET_B", "VDD", "SET_B"], ["SET_B", "SX", "VSS"], ["DLY_B", "EDGE"], "SET_B", "MSP", "MSN"),
    Gate("latch_set", [("MLAP1", "SET_B"), ("MLAP2", "START_B")], [("MLAN1", "SET_B"), ("MLAN2", "START_B")],
         ["START", "VDD", "START"], ["START", "AX", "VSS"], ["SET_B", "START_B"], "START", "MLAP", "MLAN"),
    Gate("latch_reset", [("MLBP1", "CLK"), ("MLBP2", "START")], [("MLBN1", "CLK"), ("MLBN2", "START")],
         ["START_B", "VDD", "START_B"], ["START_B", "BX", "VSS"], ["START", "CLK"], "START_B", "MLBP", "MLBN"),
    Gate("skewed", [("MKP", "OUT")], [("MKN", "OUT")], ["VDD", "OUT_B"], ["VSS", "OUT_B"],
         ["OUT"], "OUT_B", "MKP", "MKN"),
    Gate("delay1", [("MD1P", "EDGE")], [("MD1N", "EDGE")], ["VDD", "D1"], ["VSS", "D1"],
         ["EDGE"], "D1", "MD1P", "MD1N"),
    Gate("delay2", [("MD2P1", "D1"), ("MD2P2", "CLK")], [("MD2N1", "D1"), ("MD2N2", "CLK")],
         ["D2", "VDD", "D2"], ["D2", "D2X", "VSS"], ["D1", "CLK"], "D2", "MD2P", "MD2N"),
    Gate("delay3", [("MD3P", "D2")], [("MD3N", "D2")], ["VDD", "DLY_B"], ["VSS", "DLY_B"],
         ["D2"], "DLY_B", "MD3P", "MD3N"),
]


def _fingers(pairs: list[tuple[str, str]]) -> list[Finger]:
    return [Finger(device, gate) for device, gate in pairs]


def _place(row: Layout, x: int, y: int, w: int, flip: bool = False) -> Layout:
    """Moves a row so that its diffusion starts at x and its bottom edge lies at y."""
    if flip:
        return row.flipped_y().moved(x, y + w)
    return row.moved(x, y)


def _row(kit: Kit, table: dict, name: str, fingers: list[Finger], strips: list[str], size: str,
         tracks: list, levels: list[str], exits: dict | None = None, reach: dict | None = None,
         offsets: dict | None = None, track_base: int | None = None) -> tuple[Layout, int]:
    kind, w, l, _ = table[size]
    row = mos_row(kit, RowSpec(name, kind, fingers, strips, w, l, tracks=tracks, reach=reach or {},
                               levels=levels, exits=exits or {}, offsets=offsets or {},
                               track_base=track_base))
    return row, w


class Tile:
    """Shapes of the tile and a few named positions, while it is put together."""

    def __init__(self, kit: Kit):
        self.kit = kit
        self.cell = Layout(CELL)
        self.rows: dict[str, Layout] = {}

    def add_row(self, name: str, row: Layout) -> Layout:
        self.rows[name] = row
        self.cell.merge(row, prefix=f"{name}.")
        return row

    def port(self, row: str, net: str) -> Rect:
        return self.rows[row].one_port(net)


TIER_A = ("blank_inv", "edge_inv", "pulser", "latch_set", "latch_reset")
TIER_B = ("skewed", "delay1", "delay2", "delay3")


def _logic_rows(kit: Kit, table: dict, gate: Gate, tier: str, base: int,
                vdd_reach: int | None = None, vss_reach: int | None = None):
    """The p and n rows of one gate, their straps facing each other."""
    offsets = {gate.levels[0]: 340}
    if len(gate.levels) > 1:
        offsets[gate.levels[1]] = 810
    exits = {net: "left" for net in gate.levels}
    kind_p, w_p, l_p, _ = table[gate.p_size]
    kind_n, w_n, l_n, _ = table[gate.n_size]
    if tier == "A":
        p_tracks, p_reach = [gate.output], {"VDD": w_p + vdd_reach}
        n_tracks, n_reach = [gate.output, "VSS"], {}
    else:
        p_tracks, p_reach = [gate.output, "VDD"], {}
        n_tracks, n_reach = [gate.output], {"VSS": vss_reach + w_n}
    prow = mos_row(kit, RowSpec(f"{gate.name}_p", kind_p, _fingers(gate.p), gate.p_strips, w_p, l_p,
                                tracks=p_tracks, reach=p_reach, levels=gate.levels, exits=exits,
                                offsets=offsets))
    nrow = mos_row(kit, RowSpec(f"{gate.name}_n", kind_n, _fingers(gate.n), gate.n_strips, w_n, l_n,
                                tracks=n_tracks, reach=n_reach, levels=gate.levels, exits=exits,
                                offsets=offsets, track_base=base))
    return gate, prow, w_p, nrow, w_n


def _place_tier(tile, rows, x, columns, inputs, place_p, place_n, cross: int = 0) -> None:
    """Places gates left to right, each output on a column that the next gate's strap meets.

    A gate fed from the other tier stands a further `cross` to the right, so that its strap
    misses the straps of the other tier's gates at the same x.
    """
    previous = None
    for i, (gate, prow, w_p, nrow, w_n) in enumerate(rows):
        if previous is not None:
            if gate.levels[0] == previous:
                x = columns[previous] + 340
            elif gate.levels[1:] == [previous]:
                x = columns[previous] + 810
            else:
                x = columns[previous] + 790 + cross
        tile.add_row(f"{gate.name}_p", place_p(prow, w_p).moved(x, 0))
        tile.add_row(f"{gate.name}_n", place_n(nrow, w_n).moved(x, 0))
        for k, net in enumerate(gate.levels):
            inputs.setdefault(net, []).append((gate.name, x - (340 if k == 0 else 810)))
        following = rows[i + 1][0] if i + 1 < len(rows) else None
        clear = 550 if following is not None and len(following.levels) > 1 else 300
        columns[gate.output] = x + max(prow.meta["right"], nrow.meta["right"]) + clear
        previous = gate.output


def _extent(row: Layout, layers=("diff_n", "diff_p", "poly", "r0", "r1")) -> Rect:
    return row.bbox(set(layers))


def layout(kit: Kit, table: dict | None = None) -> Layout:
    """Draws the tile, moving the channel east until the rows beside it fit, and raising the
    upper band in 100 nm steps until the links between the logic tiers fit."""
    table = table or sizes(kit.name)
    shift = 0
    for _ in range(10):
        try:
            for lift in range(0, 2000, 100):
                try:
                    return _layout(kit, table, lift=lift, shift=shift)
                except NoTrack as error:
                    short = error
            raise short
        except Crowded as error:
            shift += error.need
    raise RuntimeError("the rows beside the channel do not fit")


class NoTrack(RuntimeError):
    pass


class Crowded(RuntimeError):
    def __init__(self, need: int):
        super().__init__(f"{need} nm short beside the channel")
        self.need = need


def _room(short: int, grid: int) -> None:
    """Asks for the channel to move east by a shortfall, rounded up to the grid."""
    if short > 0:
        raise Crowded(short + (-short) % grid)


def _layout(kit: Kit, table: dict, lift: int, shift: int) -> Layout:
    r = kit.rules
    tw = ring_width(kit)
    tile = Tile(kit)
    cell = tile.cell
    pitch = 300 + r["r2_space"]
    margin = 300
    gap = 400

    def size(key):
        return table[key]

    # vertical plan, bottom up: VSS rail, bottom row, ballast row, pair well, VDD well
    base_bottom = least_track_base(kit, size("MN1")[2], ties=True)
    y_bottom = tw + r["r1_space"] + base_bottom + pitch + 310
    vss_reach = y_bottom - tw // 2
    x_ring = 180

    # pair and the ANODE line at its left strap
    x_pair = x_ring + tw + r["ptap_nwell_space"] + r["nwell_enc_ntap"] + tw + margin
    pair = common_centroid_pair(kit, "pmos", Device("MP1", "N1", "ANODE", "TAIL"),
                                Device("MP2", "OUT", "VREF", "TAIL"), size("MP1")[1], size("MP1")[2],
                                pattern=PAIR_PATTERN, dummy_prefix="MPD", name="pair",
                                tracks=["TAIL", "N1", "OUT"], exits={"VREF": "right"}, ring="pair_ring")
    x_pair -= pair.bbox({"diff_p", "poly", "r0"}).x0
    x_anode = x_pair - 320
    pair_right = x_pair + pair.bbox({"diff_p", "poly", "r0"}).x1
    channel = [pair_right + margin + tw + r["nwell_enc_ntap"] + 240 + shift + k * (WIDTH["r1"] + r["r1_space"] + 40)
               for k in range(4)]
    x_tail, x_n1, x_out, x_blank_b = channel
    x_east = x_blank_b + 130 + r["r1_space"] + 200

    # bottom row: load mirror, its N1 strap landing on the N1 line
    kind, w_mn, l_mn, unit = size("MN1")
    mirror = ratioed_mirror(kit, "nmos", Device("MN1", "N1", "N1", "VSS"), Device("MN2", "OUT", "N1", "VSS"),
                            w_mn, l_mn, ratio=(1, 1), unit_fingers=unit, pattern=MIRROR_PATTERN,
                            dummy_prefix="MND", name="mirror", tracks=["N1", "OUT"],
                            reach={"VSS": vss_reach + w_mn}, exits={"N1": "right"}, ring="substrate_ring",
                            track_base=base_bottom)
    x_mirror = x_n1 - 320 - mirror.meta["right"]
    mirror = tile.add_row("mirror", _place(mirror, x_mirror, y_bottom, w_mn, flip=True))
    _room(x_ring + tw + margin - _extent(mirror).x0, r["grid"])

    # clamp east of the channel, placed once the ballast switch above it is
    w_mc, w_mqe = size("MC")[1], size("MQE")[1]
    mc, _ = _row(kit, table, "MC", [Finger("MC", "BLANK")], ["OUT", "VSS"], "MC", [None, "OUT"],
                 ["BLANK"], {"BLANK": "right"}, reach={"VSS": vss_reach + w_mc}, track_base=base_bottom)
    bottom_top = max(_extent(mirror).y1, _extent(_place(mc, 0, y_bottom, w_mc, flip=True)).y1)

    # ballast row: MQ under the ANODE line, MQE east of the channel
    w_mq = size("MQ")[1]
    y_ballast = bottom_top + r["r1_space"] + 200 + pitch + 310
    mq, _ = _row(kit, table, "MQ", [Finger("MQ", "VQ")], ["ANODE", "QX"], "MQ", ["QX"], ["VQ"],
                 {"VQ": "left"}, reach={"ANODE": -1200}, offsets={"VQ": 520})
    mq = tile.add_row("MQ", _place(mq, x_anode - mq.meta["strips_x"][0], y_ballast, w_mq, flip=True))
    mqe, _ = _row(kit, table, "MQE", [Finger("MQE", "BLANK_B")], ["QX", "VSS"], "MQE", ["QX"],
                  ["BLANK_B"], {"BLANK_B": "right"}, reach={"VSS": y_ballast + w_mqe - tw // 2})
    mqe = tile.add_row("MQE", _place(mqe, x_east, y_ballast, w_mqe, flip=True))

    # MC's source column lies under MQE's, so that both reach the rail in one
    x_mc = x_east + mqe.meta["strips_x"][1] - mc.meta["strips_x"][1]
    mc = tile.add_row("MC", _place(mc, x_mc, y_bottom, w_mc, flip=True))

    # hysteresis device right of the ballast, every finger's gate tied to the N1 strip beside it
    kind, w_mh, l_mh, fingers_mh = size("MH")
    mh_strips = ["D1" if i % 2 == 0 else "N1" for i in range(fingers_mh + 1)]
    mh = mos_row(kit, RowSpec("MH", kind, [Finger("MH", "N1")] * fingers_mh, mh_strips, w_mh, l_mh,
                              reach={"D1": w_mh, "N1": w_mh + 800}, ties=list(range(fingers_mh))))
    x_mh = _extent(mq).x1 + r["diff_space"] + 130
    mh = tile.add_row("MH", mh.moved(x_mh, y_ballast))
    _room(_extent(mh).x1 + r["r1_space"] + 40 - (x_tail - WIDTH["r1"] // 2), r["grid"])
    ballast_top = max(_extent(row).y1 for row in (mq, mqe, mh))

    # pair well above the ballast row
    pair_box = pair.bbox({"diff_p", "poly", "r0"})
    ring_bottom = max(ballast_top + r["r0_space"],
                      y_ballast + w_mq + r["ndiff_nwell_space"] + r["nwell_enc_ntap"])
    y_pair = ring_bottom + tw + margin - pair_box.y0
    pair = tile.add_row("pair", pair.moved(x_pair, y_pair))
    pair_box = pair.bbox({"diff_p", "poly", "r0"})
    pair_inner = Rect("box", pair_box.x0 - margin, pair_box.y0 - margin, pair_box.x1 + margin, pair_box.y1 + margin)
    cell.merge(tap_ring(kit, "n", "TAIL", pair_inner, name="pair_ring"), prefix="pair_ring.")
    pair_well_top = pair_inner.y1 + tw + r["nwell_enc_ntap"]

    # VDD well rows, aligned on their diffusion top
    vdd_ring_inner_bottom = pair_well_top + r["nwell_space"] + r["nwell_enc_ntap"] + tw + lift
    rail_above = 200 + 2 * pitch - 140 + 160 + r["r1_space"] + tw // 2
    w_mb, w_mt, w_mte = size("MB")[1], size("MT")[1], size("MTE")[1]
    mb, _ = _row(kit, table, "MB", [Finger("MB", "BLANK_B")], ["VDD", "ANODE"], "MB", [], ["BLANK_B"],
                 {"BLANK_B": "right"}, reach={"VDD": w_mb + rail_above, "ANODE": -1200})
    mt_fingers = [Finger("MT", "VBP")] * size("MT")[3]
    mt_strips = ["VDD" if i % 2 == 0 else "TAILT" for i in range(len(mt_fingers) + 1)]
    mt, _ = _row(kit, table, "MT", mt_fingers, mt_strips, "MT", ["TAILT"], ["VBP"], {"VBP": "left"},
                 reach={"VDD": w_mt + rail_above})
    mte, _ = _row(kit, table, "MTE", [Finger("MTE", "BLANK")], ["TAILT", "TAIL"], "MTE", ["TAILT", "TAIL"],
                  ["BLANK"], {"BLANK": "right"})

    # logic: tier A has its p side in the VDD well, tier B its n side on the bottom row
    rows_a = [_logic_rows(kit, table, gate, tier="A", vdd_reach=rail_above, base=base_bottom)
              for gate in LOGIC if gate.name in TIER_A]
    rows_b = [_logic_rows(kit, table, gate, tier="B", vss_reach=vss_reach, base=base_bottom)
              for gate in LOGIC if gate.name in TIER_B]

    depth = max(w - _extent(row).y0 for row, w in [(mb, w_mb), (mt, w_mt), (mte, w_mte)])
    y_top = vdd_ring_inner_bottom + margin + depth

    # tier A p side sits as low in the well as its straps allow
    drop = {}
    for gate, prow, w_p, _, _ in rows_a:
        drop[gate.name] = y_top - w_p - (vdd_ring_inner_bottom + margin - _extent(prow).y0)
    rows_a = [_logic_rows(kit, table, gate, tier="A", vdd_reach=rail_above + drop[gate.name], base=base_bottom)
              for gate in LOGIC if gate.name in TIER_A]
    mb = tile.add_row("MB", mb.moved(x_anode - mb.meta["strips_x"][1], y_top - w_mb))
    x_mt = _extent(mb).x1 + gap - _extent(mt).x0
    mt = tile.add_row("MT", mt.moved(x_mt, y_top - w_mt))
    mte = tile.add_row("MTE", mte.moved(x_east, y_top - w_mte))
    _room(max(_extent(mt).x1 + gap - _extent(mte).x0,
              _extent(mt).x1 + r["r1_space"] + 40 - (x_tail - WIDTH["r1"] // 2)), r["grid"])
    east = max(_extent(row).x1 for row in (mte, mqe, mc))
    x_logic = east + gap + 810 + 130

    # tier A n side hangs under the p+ ring's top side
    vdd_well_bottom = vdd_ring_inner_bottom - tw - r["nwell_enc_ntap"]
    sub_top = vdd_well_bottom - r["ptap_nwell_space"] - tw
    y_a_n = sub_top - margin - max(w - _extent(n).y0 for _, _, _, n, w in rows_a)
    columns, inputs = {}, {}
    _place_tier(tile, rows_a, x_logic, columns, inputs,
                lambda p, w: p.moved(0, vdd_ring_inner_bottom + margin - _extent(p).y0),
                lambda n, w: _place(n, 0, y_a_n, w, flip=True))
    a_bottom = min(_extent(tile.rows[f"{g.name}_n"], ("diff_n", "poly", "r0", "r1", "r2")).y0
                   for g, *_ in rows_a)

    # tier B p side sits in its own well above the n side
    b_n_top = max(_extent(n).y1 - w for _, _, _, n, w in rows_b) + y_bottom
    b_p_depth = max(w - _extent(p).y0 for _, p, w, _, _ in rows_b)
    y_b_p = b_n_top + 3 * pitch + b_p_depth - max(w for _, _, w, _, _ in rows_b)
    _place_tier(tile, rows_b, x_logic, columns, inputs,
                lambda p, w: p.moved(0, y_b_p + 0),
                lambda n, w: _place(n, 0, y_bottom, w, flip=True), cross=470)
    b_top = max(_extent(tile.rows[f"{g.name}_p"], ("diff_p", "poly", "r0", "r1", "r2")).y1
                for g, *_ in rows_b)

    # tier B well, tapped under its VDD track
    p_rows = [tile.rows[f"{g.name}_p"] for g, *_ in rows_b]
    diffs = [rr for row in p_rows for rr in row.on_layer("diff_p")]
    vdd_track = tile.rows[f"{rows_b[0][0].name}_p"].one_port("VDD")
    tap_cy = (vdd_track.y0 + vdd_track.y1) // 2
    tap_start = min(d.x0 for d in diffs)
    well_b = (tap_start - r["nwell_enc_pdiff"], min(d.y0 for d in diffs) - r["nwell_enc_pdiff"],
              tap_cy + tw // 2 + r["nwell_enc_ntap"])
    cell.meta.update({"a_bottom": a_bottom, "b_top": b_top})

    # rings: VDD rail on the n-well ring's top side, VSS rail on the p+ ring's bottom side
    x_vdd_drop = max(columns.values()) + 2 * 130 + r["r1_space"] + 40
    tap_end = x_vdd_drop + 150
    x_right = tap_end + r["nwell_enc_ntap"] + r["ptap_nwell_space"] + 10
    cell.merge(tap_strip(kit, "n", "VDD", tap_start, tap_end, tap_cy, name="tier_b_tap"), prefix="tier_b_tap.")
    cell.add(Rect("nwell", well_b[0], well_b[1], tap_end + r["nwell_enc_ntap"], well_b[2]))
    rail_center = y_top + rail_above
    vdd_inner = Rect("box", x_ring + tw, vdd_ring_inner_bottom, x_right, rail_center - tw // 2)
    cell.merge(tap_ring(kit, "n", "VDD", vdd_inner, name="vdd_ring", metal=("top",)), prefix="vdd_ring.")
    sub_inner = Rect("box", x_ring + tw, tw, x_right, sub_top)
    cell.merge(tap_ring(kit, "p", "VSS", sub_inner, name="substrate_ring", metal=("bottom", "right")),
               prefix="substrate_ring.")
    top_edge = rail_center + tw // 2 + r["nwell_enc_ntap"]
    right_edge = x_right + tw + r["nwell_enc_ntap"]

    _route(tile, kit, {"tw": tw, "channel": channel, "x_anode": x_anode, "top_edge": top_edge,
                       "y_ballast": y_ballast,
                       "right_edge": right_edge, "columns": columns, "inputs": inputs, "x_right": x_right,
                       "x_vdd_drop": x_vdd_drop, "rail_center": rail_center})

    # inner nets carry their schematic names
    named = set()
    for key, rects in sorted(cell.ports.items()):
        net = key.split(".", 1)[1]
        if net in PORTS or net in named or not rects:
            continue
        rect = rects[0]
        cell.label(net, Rect(rect.layer, int(rect.cx) - 50, int(rect.cy) - 50, int(rect.cx) + 50, int(rect.cy) + 50))
        named.add(net)

    cell.meta.update({"x_anode": x_anode, "channel": channel, "columns": columns, "inputs": inputs,
                      "y_top": y_top, "y_bottom": y_bottom, "y_ballast": y_ballast,
                      "vdd_ring_inner_bottom": vdd_ring_inner_bottom, "pair_inner": pair_inner})
    return cell


def _gate(name: str) -> Gate:
    return next(g for g in LOGIC if g.name == name)


def _route(tile: Tile, kit: Kit, at: dict) -> None:
    """Wires between the rows, the global lines and the pins."""
    r = kit.rules
    cell = tile.cell
    port = tile.port
    tw = at["tw"]
    x_tail, x_n1, x_out, x_blank_b = at["channel"]
    x_anode = at["x_anode"]
    top_edge, right_edge = at["top_edge"], at["right_edge"]
    columns, inputs = at["columns"], at["inputs"]

    def track(row, net):
        return next(q for q in tile.rows[row].ports[net] if q.layer == "r2")

    def join(row, net, x):
        """Extends a row's track to x and drops a via to the second layer there."""
        t = track(row, net)
        y = (t.y0 + t.y1) // 2
        reach = 130 + r["r2_enc_v12_dir"]
        cell.add(Rect("r2", min(t.x0, x - reach), t.y0, max(t.x1, x + reach), t.y1))
        cell.add(*via(kit, "r1", "r2", x, y))
        return y

    # ANODE line
    mq_stub = port("MQ", "ANODE")
    mb_stub = port("MB", "ANODE")
    cell.add(vwire("r1", x_anode, mq_stub.y0, mb_stub.y1))
    anode_pin_y = (port("pair", "ANODE").y0 + port("pair", "ANODE").y1) // 2
    cell.add(*via(kit, "r1", "r2", x_anode, anode_pin_y))
    cell.add(hwire("r2", 0, x_anode, anode_pin_y))
    cell.label("ANODE", Rect("r2", 0, anode_pin_y - 150, 300, anode_pin_y + 150), port=True)

    # tail: pair track, pair ring, tail switch
    y_pair_tail = join("pair", "TAIL", x_tail)
    y_mte_tail = join("MTE", "TAIL", x_tail)
    cell.add(vwire("r1", x_tail, y_pair_tail, y_mte_tail))
    ring_right = max(cell.ports["pair_ring.TAIL"], key=lambda rr: rr.x0)
    ring_x = (ring_right.x0 + ring_right.x1) // 2
    cell.add(*via(kit, "r0", "r2", ring_x, y_pair_tail))
    t = track("MT", "TAILT")
    u = track("MTE", "TAILT")
    cell.add(Rect("r2", t.x0, t.y0, u.x1, t.y1))

    # N1 and OUT down the channel
    y_pair_n1 = join("pair", "N1", x_n1)
    y_mirror_n1 = join("mirror", "N1", x_n1)
    cell.add(vwire("r1", x_n1, y_mirror_n1, y_pair_n1))
    y_pair_out = join("pair", "OUT", x_out)
    y_mirror_out = join("mirror", "OUT", x_out)
    join("MC", "OUT", x_out)
    cell.add(vwire("r1", x_out, y_mirror_out, y_pair_out))

    # QX between ballast and its switch
    q = track("MQ", "QX")
    e = track("MQE", "QX")
    cell.add(Rect("r2", q.x0, q.y0, e.x1, q.y1))

    # logic columns: outputs from the p track to the n track
    for gate in LOGIC:
        x = columns[gate.output]
        y_p = join(f"{gate.name}_p", gate.output, x)
        y_n = join(f"{gate.name}_n", gate.output, x)
        cell.add(vwire("r1", x, y_n, y_p))
        for net in gate.levels:
            pp = port(f"{gate.name}_p", net)
            nn = port(f"{gate.name}_n", net)
            cell.add(Rect("r1", pp.x0, nn.y0, pp.x1, pp.y1))

    def free_y(layer, x0, x1, lo, hi, width=None, step=10, avoid=()):
        """The lowest y in [lo, hi] where a wire from x0 to x1 keeps its spacing."""
        width = width or WIDTH[layer]
        space = r[f"{layer}_space"] + 20
        shapes = [q for q in cell.rects if q.layer == layer] + list(avoid)
        pad = {"r1": 130, "r2": 185, "r3": 170}[layer]
        for y in range(lo, hi, step):
            probe = Rect(layer, min(x0, x1) - pad - space, y - width // 2 - space - 20,
                         max(x0, x1) + pad + space, y + width // 2 + space + 20)
            if not any(probe.overlaps(q) for q in shapes):
                return y
        raise NoTrack(f"no free {layer} track between {lo} and {hi} for x {x0}..{x1}")

    def link(x0, x1, y):
        """A second-layer wire between two first-layer points at one height."""
        cell.add(hwire("r2", x0, x1, y))
        cell.add(*via(kit, "r1", "r2", x0, y))
        cell.add(*via(kit, "r1", "r2", x1, y))

    def centre_y(rect):
        return (rect.y0 + rect.y1) // 2

    tier_a_low = max(port(f"{g}_n", net).y1 for g in TIER_A for net in _gate(g).levels)
    tier_a_high = min(port(f"{g}_p", net).y0 for g in TIER_A for net in _gate(g).levels)
    tier_b_low = max(port(f"{g}_n", net).y1 for g in TIER_B for net in _gate(g).levels)
    tier_b_high = min(port(f"{g}_p", net).y0 for g in TIER_B for net in _gate(g).levels)
    x_skewed_out = inputs["OUT"][0][1]
    x_blank = inputs["BLANK"][0][1]
    x_clk = next(x for g, x in inputs["CLK"] if g == "latch_reset")
    x_start_b = inputs["START_B"][0][1]
    b_top = cell.meta["b_top"]
    a_bottom = cell.meta["a_bottom"]

    # tier A ground track onto the ring's east side, tier B supply track from the rail, drawn
    # first so that the links below keep clear of them
    x_ring_east = at["x_right"] + tw // 2
    vss = [port(f"{g}_n", "VSS") for g in TIER_A]
    y = centre_y(vss[0])
    cell.add(Rect("r2", min(v.x0 for v in vss), vss[0].y0, x_ring_east + 185, vss[0].y1))
    cell.add(*via(kit, "r1", "r2", x_ring_east, y))
    vdd = [port(f"{g}_p", "VDD") for g in TIER_B]
    y = centre_y(vdd[0])
    x_drop = at["x_vdd_drop"]
    cell.add(Rect("r2", min(v.x0 for v in vdd), vdd[0].y0, x_drop + 185, vdd[0].y1))
    rail = at["rail_center"]
    cell.add(vwire("r1", x_drop, y, rail))
    cell.add(*via(kit, "r0", "r2", x_drop, y))

    # hysteresis device: N1 over to the channel, D1 along the ballast row to the chain
    n1 = port("MH", "N1")
    y = free_y("r2", int(n1.cx), x_n1, n1.y1 - 300, n1.y1)
    link(int(n1.cx), x_n1, y)
    d1 = sorted(tile.rows["MH"].ports["D1"], key=lambda q: q.x0)
    y = free_y("r2", int(d1[0].cx), columns["D1"], d1[0].y0, d1[0].y1)
    link(int(d1[0].cx), columns["D1"], y)
    for stub in d1[1:]:
        cell.add(*via(kit, "r1", "r2", int(stub.cx), y))

    # BLANK: MTE and the clamp onto the line over the blank inverter's input
    mte_blank = port("MTE", "BLANK")
    y = centre_y(mte_blank)
    cell.add(hwire("r2", int(mte_blank.cx), x_blank, y))
    cell.add(*via(kit, "r1", "r2", int(mte_blank.cx), y))
    cell.add(*via(kit, "r2", "r3", x_blank, y))
    mc_blank = port("MC", "BLANK")
    y = free_y("r2", int(mc_blank.cx), x_blank, tier_b_low, tier_b_high)
    cell.add(vwire("r1", int(mc_blank.cx), centre_y(mc_blank), y))
    cell.add(hwire("r2", int(mc_blank.cx), x_blank, y))
    cell.add(*via(kit, "r1", "r2", int(mc_blank.cx), y))
    cell.add(*via(kit, "r2", "r3", x_blank, y))
    y = free_y("r2", x_blank, x_blank, tier_a_low, tier_a_high)
    cell.add(*via(kit, "r1", "r3", x_blank, y))

    # BLANK_B: from the blank inverter to MB and MQE down the channel
    x_bb_out = columns["BLANK_B"]
    y_bb = free_y("r2", x_blank_b, x_bb_out, tier_a_low, tier_a_high)
    link(x_blank_b, x_bb_out, y_bb)
    mb_bb = port("MB", "BLANK_B")
    mqe_bb = port("MQE", "BLANK_B")
    link(int(mb_bb.cx), x_blank_b, centre_y(mb_bb))
    link(x_blank_b, int(mqe_bb.cx), centre_y(mqe_bb))
    cell.add(vwire("r1", x_blank_b, min(y_bb, centre_y(mqe_bb)), max(y_bb, centre_y(mb_bb))))

    # OUT to the skewed gate along the clamp's track
    t = track("MC", "OUT")
    y = centre_y(t)
    cell.add(Rect("r2", t.x0, t.y0, x_skewed_out + 185, t.y1))
    cell.add(*via(kit, "r1", "r2", x_skewed_out, y))
    cell.add(vwire("r1", x_skewed_out, y, centre_y(port("skewed_n", "OUT"))))

    def rise(net, source, target):
        """From an output column of tier B up to an input strap of tier A."""
        x_in = next(x for g, x in inputs[net] if g == target)
        x_column = columns[net]
        y = free_y("r2", x_in, x_column, b_top, a_bottom)
        cell.add(vwire("r1", x_column, centre_y(port(f"{source}_p", net)), y))
        cell.add(vwire("r1", x_in, y, centre_y(port(f"{target}_n", net))))
        link(x_in, x_column, y)

    def fall(net, source, target):
        """From an output column of tier A down to an input strap of tier B."""
        x_in = next(x for g, x in inputs[net] if g == target)
        x_column = columns[net]
        y = free_y("r2", x_in, x_column, b_top, a_bottom)
        cell.add(vwire("r1", x_column, y, centre_y(port(f"{source}_n", net))))
        cell.add(vwire("r1", x_in, centre_y(port(f"{target}_p", net)), y))
        link(x_in, x_column, y)

    # OUT_B to the edge inverter, EDGE back to the chain, DLY_B to the pulser
    rise("OUT_B", "skewed", "edge_inv")
    fall("EDGE", "edge_inv", "delay1")
    rise("DLY_B", "delay3", "pulser")

    # latch feedback and START
    y = free_y("r2", x_start_b, columns["START_B"], tier_a_low, tier_a_high)
    link(x_start_b, columns["START_B"], y)
    y_start = free_y("r2", columns["START"], right_edge, tier_a_low, tier_a_high)
    cell.add(hwire("r2", columns["START"], right_edge, y_start))
    cell.add(*via(kit, "r1", "r2", columns["START"], y_start))
    cell.label("START", Rect("r2", right_edge - 300, y_start - 150, right_edge, y_start + 150), port=True)

    # CLK onto the latch's reset input, and along tier B to the chain's two NAND gates
    y = free_y("r2", x_clk, x_clk, tier_a_low, tier_a_high)
    cell.add(*via(kit, "r1", "r3", x_clk, y))
    x_chain = [x for g, x in inputs["CLK"] if g in TIER_B]
    y = free_y("r2", min(x_chain), max(x_chain + [x_clk]), tier_b_low, tier_b_high)
    cell.add(hwire("r2", min(x_chain), max(x_chain + [x_clk]), y))
    for x in x_chain:
        cell.add(*via(kit, "r1", "r2", x, y))
    cell.add(*via(kit, "r2", "r3", x_clk, y))

    # bias and reference lines
    for row, net in (("MT", "VBP"), ("pair", "VREF"), ("MQ", "VQ")):
        p = port(row, net)
        cell.add(*via(kit, "r1", "r3", int(p.cx), centre_y(p)))
    lines = {"VBP": int(port("MT", "VBP").cx), "VREF": int(port("pair", "VREF").cx),
             "VQ": int(port("MQ", "VQ").cx), "BLANK": x_blank, "CLK": x_clk}
    for net, x in lines.items():
        cell.add(vwire("r3", x, 0, top_edge))
        cell.label(net, Rect("r3", x - 150, 0, x + 150, 300), port=True)
        cell.label(net, Rect("r3", x - 150, top_edge - 300, x + 150, top_edge), port=True)

    # supplies
    cell.label("VDD", Rect("r1", 600, rail - 100, 900, rail + 100), port=True)
    cell.label("VSS", Rect("r1", 600, tw // 2 - 100, 900, tw // 2 + 100), port=True)
    cell.meta["lines"] = lines
