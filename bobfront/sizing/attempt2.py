"""Hand-analysis sizing of the attempt-2 comparator, with its predictions at every locked corner.

OUT rests a gap below the reading gate's threshold, held there by a clamp from N1 whose gate
comes from a replica of the clamp and of the gate's input device. The reader is a pseudo-NMOS
gate whose pull-up is a slave of VBP, and a pull-up onto OUT, switched by D1 once the edge has
passed the gate, gives the hysteresis. The gap is a current-density ratio between the clamp at
rest and its replica, so at the threshold the clamp carries a known fraction of the replica
current, and the pair must hold twice that as an imbalance, which shifts the trip point.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bobfront import kits
from bobfront.kits import KitError
from bobfront.sizing import kitdata
from bobfront.sizing.frontend import (BOLTZMANN, FLOORPLANS, REFERENCE_CURRENT, _drain, _gate, _snap,
                                      device_table, gamma, limits)

DATA = Path(__file__).resolve().parent / "data"
CORNERS_COMMAND = "python -m bobfront.sizing.corners --kit"

# design choices of attempt 2
TAIL_SHARE = 0.73           # of the active-current row; the replica, the gate's rest current and leakage take the rest
PAIR_INVERSION = 2.25       # lower than attempt 1, for the pair's gm against the mirror's noise
PAIR_LENGTH = 400
PAIR_FINGERS = 2
MIRROR_LENGTH = 600
MIRROR_ASPECT_MIN = 0.5     # design review R22
MIRROR_WIDTH_MIN = 1010     # both fingers of a side together, for the trip's mismatch (see PAIR_WELL)
MIRROR_FINGERS = 2          # a side, so that the mirror is common-centroid with its dummies
# TAIL less N1 at rest, at every corner (R22); on SG13G2 the pair's saturation voltage at rest
# is up to 196 mV, so it needs more
HEADROOM = {"sky130": 0.150, "sg13g2": 0.210}
PULLUP = (1000, 2000)       # one pull-up finger, slave of VBP: the replica has one, the gate two
GATE_UNIT = (1000, 300)     # the gate's input device per finger, and its replica
GATE_FINGERS = 2
PULLUP_FINGERS = 2          # the gate's pull-up; more than GATE_FINGERS lifts its threshold above the replica
CLAMP_LENGTH = 600
REPLICA_CLAMP_WIDTH = 4000  # wide, so that the clamp pair stays in weak inversion
SHIFT = 0.006               # trip shift at tt that the clamp may cost
HYSTERESIS = 0.015          # ten times the noise row; the runs give about 1.4 times this (release_point row)
L_OFF_PFET = 180            # every pfet that is off while blanked (R23)
FAST_WIRING = 4e-15         # each of TAIL, N1, OUT, OUT_B, EDGE and SET_B
START_LOAD = 10e-15
EDGE_PULLUP = 3000          # critical edge: EDGE rises, SET_B falls, START rises
PULSER_PULLDOWN = 3000
LATCH_PULLUP = 4800
FINGER_HEIGHT = {"nmos": 2400, "pmos": 2400}   # rows of the attempt-2 tile; a wider device is drawn in fingers
LOGIC_DRIVE = 0.8           # gate drive of a logic stage while its output swings, over the supply

# The pair's n-well is on VDD on both kits (R26). Part 1 put it on TAIL on SKY130, but a well on
# TAIL adds its junction to TAIL, which the schematic does not see, and the tile shares one VDD
# well among its pfets. With the well on VDD the headroom rule alone asks for a 0.42 um mirror
# on SKY130, whose trip at ff_hot reached 80.7 mV at mean - 3 sigma against the row's 80 mV, and
# 89.6 mV at MIRROR_WIDTH_MIN (the comparator design study, attempt 2, revision).
PAIR_WELL = {"sky130": "VDD", "sg13g2": "VDD"}


def _finger_width(width: int, fingers: int, grid: int) -> int:
    """A finger's width on the grid, so that the fingers together are at least the width."""
    return -(-width // (fingers * grid)) * grid


def _fingered(kind: str, width: int, length: int, grid: int) -> tuple[str, int, int, int]:
    """A device of a total width in the fewest fingers no taller than FINGER_HEIGHT."""
    fingers = -(-width // FINGER_HEIGHT[kind])
    return kind, _finger_width(width, fingers, grid), length, fingers


@dataclass
class Design:
    kit: str
    table: dict
    predicted: dict
    corners: dict
    noise: dict
    leakage: dict
    notes: dict = field(default_factory=dict)


# corner tables

class Corners:
    """|Vgs| against current density per square at every locked corner, from the corner sweeps."""

    def __init__(self, data: dict, kit_name: str, path: Path):
        if not isinstance(data, dict) or data.get("kit") != kit_name:
            raise KitError(f"{path} holds no corner tables of kit '{kit_name}'")
        if not str(data.get("generated_by", "")).startswith(CORNERS_COMMAND):
            raise KitError(f"{path} does not say that {CORNERS_COMMAND} made it")
        self.path = path
        self.data = data.get("corners")
        if not isinstance(self.data, dict) or not self.data:
            raise KitError(f"{path} has no corners")
        fractions = data.get("body_fraction_of_vdd")
        if not isinstance(fractions, list) or len(fractions) != 2 or fractions[0] != 0:
            raise KitError(f"{path} does not give its two body voltages")
        self.body_fraction = float(fractions[1])

    def entry(self, corner: str) -> dict:
        try:
            return self.data[corner]
        except KeyError:
            raise KitError(f"{self.path} has no corner {corner}") from None

    def vdd(self, corner: str) -> float:
        return float(self.entry(corner)["vdd_v"])

    def temp(self, corner: str) -> float:
        return float(self.entry(corner)["temp_c"])

    def _lengths(self, corner: str, kind: str) -> list[tuple[float, dict]]:
        try:
            found = sorted((float(length), tables) for length, tables in self.entry(corner)[kind].items())
        except (KeyError, ValueError, AttributeError):
            raise KitError(f"{self.path} has no {kind} tables at corner {corner}") from None
        if not found:
            raise KitError(f"{self.path} has no {kind} tables at corner {corner}")
        return found

    @staticmethod
    def _interp(points: list, density: float) -> float:
        if len(points) < 2:
            raise KitError("a corner table has fewer than two points")
        if not points[0][0] <= density <= points[-1][0]:
            raise KitError(f"current density {density:.3g} A lies outside a corner table "
                           f"({points[0][0]:.3g} to {points[-1][0]:.3g} A)")
        for low, high in zip(points, points[1:]):
            if low[0] <= density <= high[0]:
                t = math.log(density / low[0]) / math.log(high[0] / low[0])
                return low[1] + t * (high[1] - low[1])
        raise KitError("a corner table is not sorted by density")

    def _bracket(self, corner: str, kind: str, length_nm: float) -> list[tuple[float, dict]]:
        """The tables of the lengths on either side of this one with their weights, or the nearest end's."""
        lengths = self._lengths(corner, kind)
        length = length_nm / 1000
        if length <= lengths[0][0]:
            return [(1.0, lengths[0][1])]
        if length >= lengths[-1][0]:
            return [(1.0, lengths[-1][1])]
        for (short, low), (long, high) in zip(lengths, lengths[1:]):
            if short <= length <= long:
                t = (length - short) / (long - short)
                return [(1 - t, low), (t, high)]
        raise KitError("the corner tables are not sorted by length")

    def _at_length(self, corner: str, kind: str, length_nm: float, density: float, key: str) -> float:
        return sum(weight * self._interp(tables[key], density)
                   for weight, tables in self._bracket(corner, kind, length_nm))

    def vgs(self, corner: str, kind: str, length_nm: float, density: float, body: float = 0.0) -> float:
        """|Vgs| at a density, with the source body-biased by body volts (linear between the two sweeps)."""
        plain = self._at_length(corner, kind, length_nm, density, "0.00")
        if body == 0:
            return plain
        biased = self._at_length(corner, kind, length_nm, density, f"{self.body_fraction:.2f}")
        return plain + (biased - plain) * body / (self.body_fraction * self.vdd(corner))

    def span(self, corner: str, kind: str, length_nm: float, body: float = 0.0) -> tuple[float, float]:
        """The densities that every table used at this length and body voltage covers."""
        keys = ["0.00"] + ([f"{self.body_fraction:.2f}"] if body else [])
        points = [tables[key] for _, tables in self._bracket(corner, kind, length_nm) for key in keys]
        return max(p[0][0] for p in points), min(p[-1][0] for p in points)

    def density(self, corner: str, kind: str, length_nm: float, vgs: float, body: float = 0.0) -> float:
        """The density at a |Vgs|, by bisection in log density over the table."""
        low, high = self.span(corner, kind, length_nm, body)
        if not self.vgs(corner, kind, length_nm, low, body) <= vgs <= self.vgs(corner, kind, length_nm, high, body):
            raise KitError(f"|Vgs| of {vgs:.3f} V lies outside the {kind} corner table at {corner}")
        for _ in range(40):
            middle = math.sqrt(low * high)
            if self.vgs(corner, kind, length_nm, middle, body) < vgs:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def gm_id(self, corner: str, kind: str, length_nm: float, density: float, body: float = 0.0) -> float:
        step = 1.05
        rise = self.vgs(corner, kind, length_nm, density * step, body) - \
            self.vgs(corner, kind, length_nm, density / step, body)
        return 2 * math.log(step) / rise

    def off(self, corner: str, kind: str, length_nm: float) -> float:
        """Off current per micrometre with the supply across, at the nearest characterised length."""
        try:
            records = {float(length): value for length, value in self.entry(corner)[f"{kind}_off_a_per_um"].items()}
        except (KeyError, AttributeError, ValueError):
            raise KitError(f"{self.path} has no {kind} off currents at corner {corner}") from None
        nearest = min(records, key=lambda length: (abs(length * 1000 - length_nm), length))
        return records[nearest]


def load_corners(kit_name: str, folder: Path = DATA) -> Corners:
    if kit_name not in kits.KNOWN:
        raise KitError(f"unknown kit '{kit_name}'; known kits: {', '.join(sorted(kits.KNOWN))}")
    path = Path(folder) / f"{kit_name}_corners.json"
    if not path.is_file():
        raise KitError(f"the corner tables of kit '{kit_name}' are missing ({path}); "
                       f"make them with {CORNERS_COMMAND} {kit_name}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path} is not readable JSON: {error}") from None
    return Corners(data, kit_name, path)


# circuit relations

def aspect(device: tuple) -> float:
    _, width, length, fingers = device
    return width * fingers / length


def slave_current(tables: Corners, corner: str, master: tuple, slave: tuple) -> float:
    """Current of a pfet slave of VBP, whose master carries the reference current."""
    vsg = tables.vgs(corner, "pmos", master[2], REFERENCE_CURRENT / aspect(master))
    return tables.density(corner, "pmos", slave[2], vsg) * aspect(slave)


def pair_split(tables: Corners, corner: str, pair: tuple, i_tail: float, anode: float, vref: float,
               well: str) -> tuple[float, float, float]:
    """TAIL, and the currents of MP1 and MP2, with the anode and VREF on their gates."""
    vdd = tables.vdd(corner)
    low, high = max(anode, vref), vdd
    for _ in range(60):
        tail = (low + high) / 2
        body = 0.0 if well == "TAIL" else vdd - tail
        currents = []
        for gate in (anode, vref):
            vsg = tail - gate
            floor = tables.vgs(corner, "pmos", pair[2], tables.span(corner, "pmos", pair[2], body)[0], body)
            currents.append(0.0 if vsg <= floor else tables.density(corner, "pmos", pair[2], vsg, body) * aspect(pair))
        if sum(currents) < i_tail:
            low = tail
        else:
            high = tail
    return tail, currents[0], currents[1]


def anode_for(tables: Corners, corner: str, pair: tuple, i_tail: float, imbalance: float, vref: float,
              well: str) -> tuple[float, float]:
    """Anode level and TAIL at which MP1 carries imbalance more than MP2."""
    vdd = tables.vdd(corner)
    i_one, i_two = (i_tail + imbalance) / 2, (i_tail - imbalance) / 2
    tail = vref
    for _ in range(20):
        body = 0.0 if well == "TAIL" else vdd - tail
        tail = vref + tables.vgs(corner, "pmos", pair[2], i_two / aspect(pair), body)
    body = 0.0 if well == "TAIL" else vdd - tail
    return tail - tables.vgs(corner, "pmos", pair[2], i_one / aspect(pair), body), tail


def operating_points(tables: Corners, corner: str, table: dict, vref: float, well: str) -> dict:
    """Levels and currents at rest and at the trip point, from the corner tables."""
    master = table["MBIAS"]
    i_tail = slave_current(tables, corner, master, table["MT"])
    i_replica = slave_current(tables, corner, master, table["MRT"])
    i_pullup = slave_current(tables, corner, master, table["MKP"])
    i_feedback = slave_current(tables, corner, master, table["MFL"])
    pair, mirror = table["MP1"], table["MN1"]

    # rest: anode at ground; the clamp carries half the imbalance and MN1 the other half of the tail
    tail_rest, i_one, i_two = pair_split(tables, corner, pair, i_tail, 0.0, vref, well)
    i_clamp_rest = (i_one - i_two) / 2
    n1 = tables.vgs(corner, "nmos", mirror[2], (i_one - i_clamp_rest) / aspect(mirror))

    # reader's threshold, the replica and the clamp's rest level
    gate_unit = table["MKR"]
    threshold = tables.vgs(corner, "nmos", gate_unit[2], i_pullup / aspect(table["MKN"]))
    rx = tables.vgs(corner, "nmos", gate_unit[2], i_replica / aspect(gate_unit))
    vcl = rx + tables.vgs(corner, "nmos", table["MCR"][2], i_replica / aspect(table["MCR"]), rx)
    out_rest = rx
    for _ in range(20):
        out_rest = vcl - tables.vgs(corner, "nmos", table["MCL"][2], i_clamp_rest / aspect(table["MCL"]), out_rest)

    # trip: OUT at the threshold, where the clamp carries its replica's density
    i_clamp_trip = tables.density(corner, "nmos", table["MCL"][2], vcl - threshold, threshold) * aspect(table["MCL"])
    anode_trip, tail_trip = anode_for(tables, corner, pair, i_tail, 2 * i_clamp_trip, vref, well)
    n1_trip = tables.vgs(corner, "nmos", mirror[2], i_tail / 2 / aspect(mirror))
    body_trip = 0.0 if well == "TAIL" else tables.vdd(corner) - tail_trip
    gm_pair = tables.gm_id(corner, "pmos", pair[2], i_tail / 2 / aspect(pair), body_trip) * i_tail / 2
    i_gate_rest = i_pullup * math.exp(-(threshold - out_rest) *
                                      tables.gm_id(corner, "nmos", gate_unit[2], i_pullup / aspect(table["MKN"])))
    return {"tail_ua": i_tail * 1e6, "replica_ua": i_replica * 1e6, "pullup_ua": i_pullup * 1e6,
            "feedback_ua": i_feedback * 1e6, "gate_rest_ua": i_gate_rest * 1e6,
            "active_ua": (i_tail + i_replica + i_gate_rest) * 1e6,
            "tail_rest_v": tail_rest, "n1_rest_v": n1, "tail_less_n1_rest_mv": (tail_rest - n1) * 1e3,
            "tail_trip_v": tail_trip, "n1_trip_v": n1_trip, "tail_less_n1_trip_mv": (tail_trip - n1_trip) * 1e3,
            "threshold_v": threshold, "replica_v": rx, "vcl_v": vcl, "out_rest_v": out_rest,
            "gap_mv": (threshold - out_rest) * 1e3, "clamp_rest_ua": i_clamp_rest * 1e6,
            "clamp_trip_ua": i_clamp_trip * 1e6, "trip_mv": anode_trip * 1e3, "shift_mv": (anode_trip - vref) * 1e3,
            "gm_pair_us": gm_pair * 1e6, "hysteresis_mv": i_feedback / gm_pair * 1e3}


# sizing

def size(kit_name: str) -> Design:
    if kit_name not in kits.KNOWN:
        raise KitError(f"unknown kit '{kit_name}'; known kits: {', '.join(sorted(kits.KNOWN))}")
    if kit_name not in FLOORPLANS:
        raise KitError(f"the sizing code has no floorplan for kit '{kit_name}'")
    kit = kits.load(kit_name)
    plan = FLOORPLANS[kit_name]
    data = kitdata.load(kit_name)
    tables = load_corners(kit_name)
    spec = limits(kit_name)
    rows, vref = spec["rows"], spec["vref"]
    nmos, pmos = data["devices"]["nmos"], data["devices"]["pmos"]
    grid, w_min, l_min = plan.grid, plan.w_min, plan.l_min
    well = PAIR_WELL[kit_name]
    table, notes = {}, {"pair_well": well}

    # tail, a ratio of the bias master, in fingers no taller than the tile's rows
    w_master, l_master, fingers_master = plan.master
    table["MBIAS"] = ("pmos", w_master, l_master, fingers_master)
    i_tail = TAIL_SHARE * rows["active_current"]["max"] * 1e-6
    w_tail_total = w_master * fingers_master * i_tail / REFERENCE_CURRENT
    fingers_tail = math.ceil(w_tail_total / FINGER_HEIGHT["pmos"] - 1e-6)
    w_tail = _snap(w_tail_total / fingers_tail, grid)
    table["MT"] = ("pmos", w_tail, l_master, fingers_tail)
    table["MTE"] = ("pmos", w_tail, L_OFF_PFET, 1)
    i_tail = REFERENCE_CURRENT * w_tail * fingers_tail / (w_master * fingers_master)

    # pair: two fingers a side at a fixed length, as wide as the inversion level asks
    i_side = i_tail / 2
    w_pair = _snap(i_side / (PAIR_INVERSION * pmos["inversion"]["i_spec_a"]) * PAIR_LENGTH / PAIR_FINGERS, grid)
    table["MP1"] = ("pmos", w_pair, PAIR_LENGTH, PAIR_FINGERS)
    table["MP2"] = ("pmos", w_pair, PAIR_LENGTH, PAIR_FINGERS)
    table["MPD"] = ("pmos", w_pair, PAIR_LENGTH, 1)

    # replica, gate and feedback pull-ups, all slaves of VBP in one finger size
    w_up, l_up = PULLUP
    table["MRT"] = ("pmos", w_up, l_up, 1)
    table["MRE"] = ("pmos", w_up, L_OFF_PFET, 1)
    table["MKP"] = ("pmos", w_up, l_up, PULLUP_FINGERS)
    table["MKR"] = ("nmos", *GATE_UNIT, 1)
    table["MKN"] = ("nmos", *GATE_UNIT, GATE_FINGERS)

    # replica clamp, with the clamp and the feedback at one unit until they are sized below
    table["MCR"] = _fingered("nmos", REPLICA_CLAMP_WIDTH, CLAMP_LENGTH, grid)
    table["MCL"] = table["MCR"]
    table["MFL"] = table["MRT"]

    # mirror: the narrowest at the mirror length that leaves the headroom at every corner, and
    # no narrower than the trip's mismatch allows; MN1 carries half the tail at rest whatever
    # the clamp does. Each side is two fingers of half the width.
    w_mirror = max(_snap(MIRROR_ASPECT_MIN * MIRROR_LENGTH, grid), MIRROR_WIDTH_MIN, MIRROR_FINGERS * w_min)
    for corner in tables.data:
        i_corner = slave_current(tables, corner, table["MBIAS"], table["MT"])
        tail_rest, _, _ = pair_split(tables, corner, table["MP1"], i_corner, 0.0, vref, well)
        allowed = tables.density(corner, "nmos", MIRROR_LENGTH, tail_rest - HEADROOM[kit_name])
        w_mirror = max(w_mirror, _snap(i_corner / 2 / allowed * MIRROR_LENGTH, grid))
    w_finger = _finger_width(w_mirror, MIRROR_FINGERS, grid)
    table["MN1"] = table["MN2"] = ("nmos", w_finger, MIRROR_LENGTH, MIRROR_FINGERS)
    table["MND"] = ("nmos", w_finger, MIRROR_LENGTH, 1)

    # clamp: at the threshold it carries the replica's density, which the pair must balance with
    # twice that current; its width sets that current for the shift wanted at tt
    typical = operating_points(tables, "tt", table, vref, well)
    i_replica = typical["replica_ua"] * 1e-6
    i_clamp_trip = SHIFT * typical["gm_pair_us"] * 1e-6 / 2
    w_clamp = max(_snap(REPLICA_CLAMP_WIDTH * i_clamp_trip / i_replica, grid), w_min)
    table["MCL"] = ("nmos", w_clamp, CLAMP_LENGTH, 1)

    # feedback: its current over the pair's gm is the hysteresis
    i_unit = typical["feedback_ua"] * 1e-6
    fingers_feedback = max(round(HYSTERESIS * typical["gm_pair_us"] * 1e-6 / i_unit), 1)
    table["MFL"] = ("pmos", w_up, l_up, fingers_feedback)
    table["MFS"] = ("pmos", w_min, L_OFF_PFET, 1)

    # logic: the critical edge OUT_B, EDGE, SET_B, START; every pfet off while blanked at L_OFF_PFET
    table["MEP"] = _fingered("pmos", EDGE_PULLUP, L_OFF_PFET, grid)
    table["MEN"] = ("nmos", w_min, l_min, 1)
    table["MD1P"] = ("pmos", w_min, l_min, 1)
    table["MD1N"] = ("nmos", w_min, plan.l_follow, 1)
    table["MD2P"] = ("pmos", w_min, L_OFF_PFET, 1)
    table["MD2N"] = ("nmos", w_min, l_min, 1)
    table["MD3P"] = ("pmos", w_min, plan.l_chain, 1)
    table["MD3N"] = ("nmos", w_min, plan.l_chain, 1)
    table["MSP"] = ("pmos", w_min, L_OFF_PFET, 1)
    table["MSN"] = _fingered("nmos", PULSER_PULLDOWN, l_min, grid)
    table["MLAP"] = _fingered("pmos", LATCH_PULLUP, L_OFF_PFET, grid)
    table["MLAN"] = ("nmos", 2 * w_min, l_min, 1)
    table["MLBP"] = ("pmos", w_min, L_OFF_PFET, 1)
    table["MLBN"] = ("nmos", w_min, l_min, 1)

    # ballast, blanking switches, clamp while blanked and blank inverter, as in attempt 1
    table["MQ"] = ("nmos", w_min, plan.l_ballast, 1)
    table["MQE"] = ("nmos", 2 * w_min, l_min, 1)
    table["MB"] = ("pmos", w_min, plan.l_blanking, 1)
    table["MC"] = ("nmos", w_min, l_min, 1)
    table["MIBP"] = ("pmos", w_min, L_OFF_PFET, 1)
    table["MIBN"] = ("nmos", w_min, l_min, 1)
    for name, (kind, width, length, _) in table.items():
        kit.check_size(kind, width, length)

    corners = {corner: operating_points(tables, corner, table, vref, well) for corner in tables.data}
    notes["headroom_worst_mv"] = min(point["tail_less_n1_rest_mv"] for point in corners.values())
    predicted = {"tail_ua": corners["tt"]["tail_ua"]}
    capacitances = node_capacitances(table, nmos, pmos, plan.diffusion)
    predicted.update({f"c_{node.lower()}_ff": value * 1e15 for node, value in capacitances.items()})
    lift_share = _gate(pmos, w_pair, PAIR_LENGTH, PAIR_FINGERS) / capacitances["TAIL"]
    for corner in tables.data:
        for term, value in delay_terms(tables, corner, table, corners[corner], capacitances, spec, well,
                                       lift_share).items():
            corners[corner][term] = value
    noise = noise_by_device(tables, "tt", table, corners["tt"], capacitances, nmos, pmos)
    leakage = leakage_by_device(tables, "ff_hot", table)
    notes["sigma_pair_mv"] = pmos["mismatch"]["a_vt_mv_um"] / math.sqrt(w_pair * PAIR_FINGERS * PAIR_LENGTH * 1e-6)
    return Design(kit_name, table, predicted, corners, noise, leakage, notes)


# capacitances, delay, noise, leakage

FAST_NODES = ("TAIL", "N1", "OUT", "OUT_B", "EDGE", "SET_B")


def node_capacitances(table: dict, nmos: dict, pmos: dict, strip: float) -> dict:
    """Device capacitance of each fast node from the kit data, plus its wiring budget."""
    def gate(name, share=1.0):
        kind, width, length, fingers = table[name]
        return share * _gate(nmos if kind == "nmos" else pmos, width, length, fingers)

    def drain(name, strips=None):
        kind, width, _, fingers = table[name]
        return _drain(nmos if kind == "nmos" else pmos, width, strip, strips or (fingers + 1) / 2)

    nodes = {
        "TAIL": gate("MP1") + gate("MP2") + drain("MP1", table["MP1"][3]) + drain("MP2", table["MP2"][3])
        + drain("MTE"),
        "N1": drain("MP1") + drain("MN1") + gate("MN1") + gate("MN2") + drain("MCL"),
        "OUT": drain("MP2") + drain("MN2") + drain("MCL") + gate("MCL") + gate("MKN", 0.5) + drain("MC")
        + drain("MFS"),
        "OUT_B": drain("MKN") + drain("MKP") + gate("MEP") + gate("MEN"),
        "EDGE": drain("MEP") + drain("MEN") + gate("MSP") + gate("MSN") + gate("MD1P") + gate("MD1N"),
        "SET_B": drain("MSP", 2) + drain("MSN") + gate("MLAP") + gate("MLAN"),
        # not a fast node; its wiring is taken as a fast node's
        "START": START_LOAD + drain("MLAP", 2) + drain("MLAN") + gate("MLBP") + gate("MLBN"),
    }
    return {node: value + FAST_WIRING for node, value in nodes.items()}


def delay_terms(tables: Corners, corner: str, table: dict, point: dict, capacitances: dict, spec: dict,
                well: str, lift_share: float) -> dict:
    """The four terms of the delay from a step of vstep: TAIL, OUT up to the threshold, the gate, the logic."""
    vdd = tables.vdd(corner)
    i_tail = point["tail_ua"] * 1e-6
    vstep = spec["vstep"]

    # TAIL climbs from its rest to where MP2 takes the tail with the anode above VREF; the step
    # itself lifts it through MP1's gate capacitance
    tail_after, _, i_two = pair_split(tables, corner, table["MP1"], i_tail, vstep, spec["vref"], well)
    lift = vstep * lift_share
    t_tail = capacitances["TAIL"] * max(tail_after - point["tail_rest_v"] - lift, 0) / i_tail

    # OUT climbs the gap with what MP2 gives, while MN2 follows N1 from half the tail down to
    # MP1's new current and the clamp, which lets go by e every n UT, still feeds OUT from N1
    _, i_one, _ = pair_split(tables, corner, table["MP1"], i_tail, vstep, spec["vref"], well)
    i_clamp = point["clamp_rest_ua"] * 1e-6
    n_ut_clamp = 1 / tables.gm_id(corner, "nmos", table["MCL"][2], i_clamp / aspect(table["MCL"]), point["out_rest_v"])
    gap = point["gap_mv"] * 1e-3
    clamp_mean = i_clamp * n_ut_clamp / gap * (1 - math.exp(-gap / n_ut_clamp))
    i_net = i_two + clamp_mean - (i_tail / 2 + i_one) / 2
    t_out = capacitances["OUT"] * gap / i_net

    # past the threshold the gate's current grows by e every n UT of OUT, until it has pulled
    # OUT_B down to the edge inverter's threshold
    slope = i_net / capacitances["OUT"]
    gate_unit = table["MKR"]
    n_ut = 1 / tables.gm_id(corner, "nmos", gate_unit[2], point["pullup_ua"] * 1e-6 / aspect(table["MKN"]))
    charge = capacitances["OUT_B"] * vdd / 2
    i_pullup = point["pullup_ua"] * 1e-6
    t_gate = n_ut / slope * math.log(1 + charge * slope / (i_pullup * n_ut))

    # EDGE rises, SET_B falls through two nfets, START rises into its load; while an output
    # swings, its driver's input is on average three quarters of the way through its own ramp
    def drive(name, series=1):
        kind, width, length, fingers = table[name]
        top = tables.span(corner, kind, length)[1]
        vgs = min(LOGIC_DRIVE * vdd, tables.vgs(corner, kind, length, top))
        return tables.density(corner, kind, length, vgs) * width * fingers / length / series

    t_logic = (capacitances["EDGE"] / drive("MEP") + capacitances["SET_B"] / drive("MSN", 2)
               + capacitances["START"] / drive("MLAP")) * vdd / 2
    return {"t_tail_ps": t_tail * 1e12, "t_out_ps": t_out * 1e12, "t_gate_ps": t_gate * 1e12,
            "t_logic_ps": t_logic * 1e12,
            "comparator_ps": (t_tail + t_out) * 1e12, "latch_ps": (t_gate + t_logic) * 1e12,
            "delay_ps": (t_tail + t_out + t_gate + t_logic) * 1e12}


def noise_by_device(tables: Corners, corner: str, table: dict, point: dict, capacitances: dict,
                    nmos: dict, pmos: dict) -> dict:
    """Input-referred white noise of each device at the trip point, integrated to 1 GHz, in mV rms."""
    temp = tables.temp(corner) + 273.15
    four_kt = 4 * BOLTZMANN * temp
    gm_pair = point["gm_pair_us"] * 1e-6
    i_side = point["tail_ua"] * 1e-6 / 2
    mirror = table["MN1"]
    gm_mirror = tables.gm_id(corner, "nmos", mirror[2], i_side / aspect(mirror)) * i_side
    i_clamp = point["clamp_trip_ua"] * 1e-6
    gm_clamp = tables.gm_id(corner, "nmos", table["MCL"][2], i_clamp / aspect(table["MCL"])) * i_clamp

    # current noise of each device into N1 or OUT, referred by the pair's gm
    density = {
        "MP1": four_kt * gamma(pmos) / gm_pair,
        "MP2": four_kt * gamma(pmos) / gm_pair,
        "MN1": four_kt * gamma(nmos) * gm_mirror / gm_pair ** 2,
        "MN2": four_kt * gamma(nmos) * gm_mirror / gm_pair ** 2,
        "MCL": four_kt * gamma(nmos) * gm_clamp / gm_pair ** 2,
    }

    # above the mirror pole N1 no longer follows, so MN2 and the clamp are referred by less gain;
    # counted as four times the band above the pole
    pole = gm_mirror / (2 * math.pi * capacitances["N1"])
    band = 1e9
    widened = min(pole, band) + 4 * max(band - pole, 0)
    power = {name: value * widened for name, value in density.items()}
    result = {name: math.sqrt(value) * 1e3 for name, value in power.items()}
    result["total"] = math.sqrt(sum(power.values())) * 1e3
    result["mirror_pole_mhz"] = pole / 1e6
    return result


# devices off with the supply across them while blanked, and how many there are of each
BLANKED_OFF = {
    # OUT is held low, so the gate's input, the chain's first and last pull-downs, the pulser's
    # lower nfet and the ballast switch are off with their drains high
    "MKN": 1, "MD1N": 1, "MD3N": 1, "MSN": 1, "MQE": 1,
    # the edge inverter's, chain's, pulser's, blank inverter's, tail's, replica's and feedback's pfets
    "MEP": 1, "MD2P": 2, "MSP": 1, "MIBP": 1, "MTE": 1, "MRE": 1, "MFS": 1,
}
LATCH_OFF = {"start_low": {"MLAP": 2, "MLBN": 1}, "start_high": {"MLBP": 2, "MLAN": 1}}


def leakage_by_device(tables: Corners, corner: str, table: dict) -> dict:
    """Off current of each device with the supply across it while blanked, in nA, for both latch states."""
    result = {}
    for state, latch in LATCH_OFF.items():
        leaks = {}
        for name, count in {**BLANKED_OFF, **latch}.items():
            kind, width, length, fingers = table[name]
            leaks[name] = tables.off(corner, kind, length) * width / 1000 * fingers * count * 1e9
        leaks["total"] = sum(leaks.values())
        result[state] = leaks
    return result


# report

def report(design: Design) -> str:
    lines = [f"# Attempt-2 comparator sizing, {design.kit}", "",
             f"Written by `python -m bobfront.sizing.attempt2 --kit {design.kit}` from the kit data, the corner "
             "tables and the locked limits.", "",
             *device_table(design.table)]
    figures = sorted({name for point in design.corners.values() for name in point})
    lines += ["", "| figure | " + " | ".join(design.corners) + " |", "|---" * (len(design.corners) + 1) + "|"]
    for name in figures:
        cells = [f"{point[name]:.4g}" if name in point else "" for point in design.corners.values()]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", "| prediction | value |", "|---|---|"]
    lines += [f"| {name} | {value:.4g} |" for name, value in design.predicted.items()]
    lines += ["", "| noise at tt, mV rms | value |", "|---|---|"]
    lines += [f"| {name} | {value:.4g} |" for name, value in design.noise.items()]
    for state, leaks in design.leakage.items():
        lines += ["", f"| leakage at ff_hot, {state.replace('_', ' ')}, nA | value |", "|---|---|"]
        lines += [f"| {name} | {value:.4g} |" for name, value in leaks.items()]
    lines += ["", "| note | value |", "|---|---|"]
    lines += [f"| {name} | {value if isinstance(value, str) else format(value, '.4g')} |"
              for name, value in design.notes.items()]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bobfront.sizing.attempt2", description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        print(report(size(args.kit)), end="")
    except KitError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
