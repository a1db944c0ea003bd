"""Hand-analysis sizing of the SPAD front end, from the specification's rows and the kit data."""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bobfront import kits
from bobfront.kits import KitError
from bobfront.sizing import kitdata
from bobfront.sizing.wiring_budget import BUDGETS

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# bias generator outside the cell, as the benches model it
REFERENCE_CURRENT = 10e-6

# junction capacitance of the SPAD on the anode
C_ANODE = 60e-15

ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Floorplan:
    """What the tile allows, in nanometres."""

    grid: int
    w_min: int              # logic and switches
    l_min: int
    tail_finger: int        # height of the VDD band
    pair_finger: int        # height of the pair well's row
    load_finger: int        # height of the bottom row
    l_ballast: int
    l_blanking: int         # MB long enough to leak picoamps
    l_chain: int            # last chain inverter, sets the pulse width
    l_follow: int           # pull-down of the chain's first inverter
    master: tuple           # the benches' bias master: finger width, length, fingers
    diffusion: int          # source or drain strip length, for the junction areas


FLOORPLANS = {
    "sky130": Floorplan(grid=10, w_min=420, l_min=150, tail_finger=1600, pair_finger=2000,
                        load_finger=600, l_ballast=4000, l_blanking=350, l_chain=700,
                        l_follow=500, master=(2000, 1000, 2), diffusion=265),
    "sg13g2": Floorplan(grid=10, w_min=300, l_min=130, tail_finger=1600, pair_finger=2000,
                        load_finger=600, l_ballast=4000, l_blanking=350, l_chain=700,
                        l_follow=500, master=(2000, 1000, 2), diffusion=230),
}

# design choices of the hand analysis
TAIL_SHARE = 0.8            # of the active-current row; the rest for mirror error and leakage
PAIR_INVERSION = 3.5        # moderate: gm/Id against the gate capacitance on TAIL
MARGIN_RUN = 0.035          # VREF raised by this much must still fire (design review R17)
SYSTEMATIC = 0.004          # largest trip shift from VREF over corners, at ff_hot in the trip bench
HYSTERESIS = 0.020          # ten times the noise row, well inside the trip window
OVERDRIVE = 0.070           # a 0.2 V step against VREF at 130 mV
SKEW = 20 / 7               # skewed gate's NMOS against its PMOS
GATE_SWING = 0.25           # OUT past the gate's threshold until the gate has switched
DEAD_SHORT = 20e-9
DEAD_LONG = 500e-9


@dataclass
class Sizing:
    kit: str
    table: dict
    predicted: dict
    notes: dict = field(default_factory=dict)


def limits(kit_name: str) -> dict:
    """The binding rows of the kit's locked limits, by name, and the benches' parameters at tt."""
    path = ROOT / "signoff" / f"frontend_{kit_name}.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"no locked limits for kit '{kit_name}' at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} is not TOML: {error}") from None
    rows = {row["name"]: row for row in data.get("spec", [])}
    needed = ["trip_point", "input_noise", "active_current", "blanked_current"]
    missing = [name for name in needed if name not in rows]
    if missing:
        raise KitError(f"{path} lacks the rows {', '.join(missing)}")
    try:
        params = next(c["params"] for c in data["corner"] if c["name"] == "tt")
        return {"rows": rows, "vref": float(params["vref"]), "vstep": float(params["vstep"])}
    except (KeyError, StopIteration):
        raise KitError(f"{path} has no tt corner with vref and vstep") from None


def _snap(value_nm: float, grid: int) -> int:
    """Rounds up to the grid."""
    return int(math.ceil(value_nm / grid - 1e-6)) * grid


def _table(device: dict) -> list:
    return device["inversion"]["table"]


def gm_over_id(device: dict, density: float) -> float:
    """gm/Id at a current density Id/(W/L), interpolated in log density from the kit data."""
    rows = _table(device)
    if density <= rows[0][0]:
        return rows[0][2]
    if density >= rows[-1][0]:
        return rows[-1][2]
    for low, high in zip(rows, rows[1:]):
        if low[0] <= density <= high[0]:
            t = math.log(density / low[0]) / math.log(high[0] / low[0])
            return low[2] + t * (high[2] - low[2])
    raise KitError("the gm/Id table is not sorted by current density")


def density_at(device: dict, vgs: float) -> float:
    """Id/(W/L) at |Vgs|, from the table, extended below it with the weak-inversion slope."""
    rows = _table(device)
    if vgs <= rows[0][3]:
        return rows[0][0] * math.exp((vgs - rows[0][3]) * device["inversion"]["gm_id_weak_per_v"])
    for low, high in zip(rows, rows[1:]):
        if low[3] <= vgs <= high[3]:
            t = (vgs - low[3]) / (high[3] - low[3])
            return math.exp(math.log(low[0]) + t * math.log(high[0] / low[0]))
    last, before = rows[-1], rows[-2]
    slope = math.log(last[0] / before[0]) / (last[3] - before[3])
    return last[0] * math.exp(slope * (vgs - last[3]) * 0.5)


def vgs_at(device: dict, density: float) -> float:
    rows = _table(device)
    for low, high in zip(rows, rows[1:]):
        if low[0] <= density <= high[0]:
            t = math.log(density / low[0]) / math.log(high[0] / low[0])
            return low[3] + t * (high[3] - low[3])
    raise KitError(f"current density {density:.3g} A is outside the kit data's table")


def gamma(device: dict, temp_c: float = 27.0) -> float:
    """Excess noise factor from the white input-referred floor of the characterised device."""
    flicker = device["flicker"]
    density = flicker["id_a"] / (flicker["w_um"] / flicker["l_um"])
    gm = gm_over_id(device, density) * flicker["id_a"]
    return flicker["white_v2_per_hz"] * gm / (4 * BOLTZMANN * (temp_c + 273.15))


def off_current(device: dict, process: str, length_nm: float) -> float:
    """Off current per micrometre at the characterised length nearest to this one."""
    records = [r for r in device["off"] if r["process"] == process]
    if not records:
        raise KitError(f"the kit data has no off current at process {process}")
    nearest = min(records, key=lambda r: (abs(r["l_um"] * 1000 - length_nm), r["l_um"]))
    return nearest["i_off_a_per_um"]


def _gate(device: dict, w_nm: float, l_nm: float, fingers: int = 1) -> float:
    """Gate capacitance in saturation, two thirds of Cox W L."""
    return 2 / 3 * device["cox_f_per_m2"] * w_nm * l_nm * fingers * 1e-18


def _drain(device: dict, w_nm: float, strip_nm: float, strips: float = 1) -> float:
    area = w_nm * strip_nm * 1e-18
    perimeter = 2 * (w_nm + strip_nm) * 1e-9
    junction = device["junction"]
    return strips * (junction["area_f_per_m2"] * area + junction["perimeter_f_per_m"] * perimeter)


def size(kit_name: str) -> Sizing:
    if kit_name not in kits.KNOWN:
        raise KitError(f"unknown kit '{kit_name}'; known kits: {', '.join(sorted(kits.KNOWN))}")
    if kit_name not in FLOORPLANS:
        raise KitError(f"the sizing code has no floorplan for kit '{kit_name}'")
    kit = kits.load(kit_name)
    plan = FLOORPLANS[kit_name]
    data = kitdata.load(kit_name)
    spec = limits(kit_name)
    rows = spec["rows"]
    nmos, pmos = data["devices"]["nmos"], data["devices"]["pmos"]
    vdd = kit.vdd
    grid, w_min, l_min = plan.grid, plan.w_min, plan.l_min
    table, predicted, notes = {}, {}, {}

    # tail, a ratio of the bias master, in fingers no taller than the VDD band
    i_tail = TAIL_SHARE * rows["active_current"]["max"] * 1e-6
    w_master, l_master, fingers_master = plan.master
    w_tail_total = w_master * fingers_master * i_tail / REFERENCE_CURRENT
    fingers_tail = math.ceil(w_tail_total / plan.tail_finger - 1e-6)
    w_tail = _snap(w_tail_total / fingers_tail, grid)
    table["MT"] = ("pmos", w_tail, l_master, fingers_tail)
    table["MBIAS"] = ("pmos", w_master, l_master, fingers_master)
    table["MTE"] = ("pmos", w_tail, l_min, 1)
    i_tail = REFERENCE_CURRENT * w_tail * fingers_tail / (w_master * fingers_master)
    i_side = i_tail / 2
    predicted["tail_ua"] = i_tail * 1e6

    # pair: two fingers as tall as the pair row, the length that puts it at its inversion level
    w_pair = plan.pair_finger
    aspect = i_side / (PAIR_INVERSION * pmos["inversion"]["i_spec_a"])
    l_pair = max(_snap(2 * w_pair / aspect, 50), l_min)
    table["MP1"] = ("pmos", w_pair, l_pair, 2)
    table["MP2"] = ("pmos", w_pair, l_pair, 2)
    table["MPD"] = ("pmos", w_pair, l_pair, 1)
    area_pair = 2 * w_pair * l_pair * 1e-6
    gm_id_pair = gm_over_id(pmos, i_side / (2 * w_pair / l_pair))
    sigma_pair = pmos["mismatch"]["a_vt_mv_um"] / math.sqrt(area_pair)

    # offset budget: nominal trip plus 3 sigma within the margin run, less the systematic shift
    sigma_total = (MARGIN_RUN - SYSTEMATIC) / 3 * 1e3
    if sigma_pair >= sigma_total:
        raise KitError(f"the pair alone gives {sigma_pair:.1f} mV of offset against {sigma_total:.1f} mV")
    sigma_load_share = math.sqrt(sigma_total ** 2 - sigma_pair ** 2)

    # load: fingers as tall as the bottom row, long enough for the rest of the budget; its
    # mismatch refers to the input scaled by gm_n / gm_p
    w_load = plan.load_finger
    for l_load in range(_snap(l_min, 100), 20000, 100):
        ratio = gm_over_id(nmos, i_side / (2 * w_load / l_load)) / gm_id_pair
        area = (ratio * nmos["mismatch"]["a_vt_mv_um"] / sigma_load_share) ** 2
        if 2 * w_load * l_load * 1e-6 >= area:
            break
    else:
        raise KitError("no load length up to 20 um meets the offset budget")
    table["MN1"] = ("nmos", w_load, l_load, 2)
    table["MN2"] = ("nmos", w_load, l_load, 2)
    table["MND"] = ("nmos", w_load, l_load, 1)
    gm_id_load = gm_over_id(nmos, i_side / (2 * w_load / l_load))
    sigma_load = gm_id_load / gm_id_pair * nmos["mismatch"]["a_vt_mv_um"] / math.sqrt(2 * w_load * l_load * 1e-6)
    predicted["pair_area_um2"] = area_pair
    predicted["load_area_um2"] = 2 * w_load * l_load * 1e-6
    predicted["sigma_trip_mv"] = math.hypot(sigma_pair, sigma_load)

    # hysteresis: MH beside MN1 once D1 is low moves the balance by ln(1 + beta_MH / beta_MN1)
    # over the pair's gm/Id
    share = math.exp(HYSTERESIS * gm_id_pair) - 1
    l_mh = _snap(w_min / (share * 2 * w_load / l_load), 50)
    table["MH"] = ("nmos", w_min, l_mh, 1)
    predicted["hysteresis_mv"] = math.log(1 + (w_min / l_mh) / (2 * w_load / l_load)) / gm_id_pair * 1e3

    # skewed gate, edge inverter with a threshold under half supply, chain, pulser and latch
    w_kn = _snap(SKEW * w_min, grid)
    table["MKP"] = ("pmos", w_min, l_min, 1)
    table["MKN"] = ("nmos", w_kn, l_min, 1)
    table["MEP"] = ("pmos", w_min, l_min, 1)
    table["MEN"] = ("nmos", 2 * w_min, l_min, 1)
    # The chain's first inverter pulls down weakly, so that a slowly rising EDGE passes the
    # pulser's threshold well before the chain starts to close the pulse.
    table["MD1P"] = ("pmos", w_min, l_min, 1)
    table["MD1N"] = ("nmos", w_min, plan.l_follow, 1)
    table["MD2P"] = ("pmos", w_min, l_min, 1)
    table["MD2N"] = ("nmos", w_min, l_min, 1)
    table["MD3P"] = ("pmos", w_min, plan.l_chain, 1)
    table["MD3N"] = ("nmos", w_min, plan.l_chain, 1)
    table["MSP"] = ("pmos", w_min, l_min, 1)
    table["MSN"] = ("nmos", _snap(2.4 * w_min, grid), l_min, 1)
    table["MLAP"] = ("pmos", 2 * w_min, l_min, 1)
    table["MLAN"] = ("nmos", 2 * w_min, l_min, 1)
    table["MLBP"] = ("pmos", w_min, l_min, 1)
    table["MLBN"] = ("nmos", w_min, l_min, 1)

    # ballast, blanking switches, clamp and blank inverter
    table["MQ"] = ("nmos", w_min, plan.l_ballast, 1)
    table["MQE"] = ("nmos", 2 * w_min, l_min, 1)
    table["MB"] = ("pmos", w_min, plan.l_blanking, 1)
    table["MC"] = ("nmos", w_min, l_min, 1)
    table["MIBP"] = ("pmos", w_min, l_min, 1)
    table["MIBN"] = ("nmos", w_min, l_min, 1)

    # node capacitances: devices from the kit data, wiring from the floorplan's budget
    wiring = BUDGETS.get(kit_name, BUDGETS["sky130"])
    notes["wiring"] = "budget of this kit" if kit_name in BUDGETS else "the SKY130 tile's budget, as an estimate"
    strip = plan.diffusion
    c_out = (_drain(pmos, w_pair, strip, 1.5) + _drain(nmos, w_load, strip, 1.5)
             + _drain(nmos, w_min, strip) + _gate(nmos, w_kn, l_min) + _gate(pmos, w_min, l_min)
             + wiring["OUT"] * 1e-15)
    c_n1 = (_drain(pmos, w_pair, strip, 1.5) + _drain(nmos, w_load, strip, 1.5)
            + _gate(nmos, w_load, l_load, 4) + _gate(nmos, w_min, l_mh) + wiring["N1"] * 1e-15)
    c_tail = (_gate(pmos, w_pair, l_pair, 4) + _drain(pmos, w_pair, strip, 2)
              + _drain(pmos, w_tail, strip) + wiring["TAIL"] * 1e-15)
    predicted["c_out_ff"] = c_out * 1e15
    predicted["c_n1_ff"] = c_n1 * 1e15
    predicted["c_tail_ff"] = c_tail * 1e15

    # comparator half: TAIL follows the higher gate, then OUT charges with the steered current
    steered = 1 / (1 + math.exp(-OVERDRIVE * gm_id_pair))
    i_net = i_tail * (2 * steered - 1)
    threshold = 0.44 * vdd
    t_tail = c_tail * spec["vref"] / i_tail
    t_out = c_out * threshold / i_net
    predicted["comparator_ps"] = (t_tail + t_out) * 1e12

    # gate, pulser and latch half: the gate waits for OUT to pass its threshold, then four stages
    i_p = density_at(pmos, vdd) * w_min / l_min
    i_n = density_at(nmos, vdd) * w_min / l_min
    c_stage = _gate(nmos, 2 * w_min, l_min) + _gate(pmos, 2 * w_min, l_min) + 3e-15
    t_slope = c_out * GATE_SWING / i_net
    t_stages = c_stage * vdd / 2 * (1 / i_n + 1 / i_p + 1 / (2.4 * i_n) / 2) + 12e-15 * vdd / 2 / (2 * i_p)
    predicted["latch_ps"] = (t_slope + t_stages) * 1e12
    predicted["delay_ps"] = predicted["comparator_ps"] + predicted["latch_ps"]

    # input-referred white noise over the band, doubled above the mirror and tail poles
    gm_p = gm_id_pair * i_side
    gm_n = gm_id_load * i_side
    temp = 300.15
    density_white = 8 * BOLTZMANN * temp / gm_p * (gamma(pmos) + gamma(nmos) * gm_n / gm_p)
    f_mirror = gm_n / (2 * math.pi * c_n1)
    band = 1e9
    power = density_white * (min(f_mirror, band) + 4 * max(band - f_mirror, 0))
    predicted["noise_mv"] = math.sqrt(power) * 1e3
    predicted["mirror_pole_mhz"] = f_mirror / 1e6

    # blanked leakage: every off device with the supply across it (MKN, MD1N, MD3N, MQE; MIBP,
    # MEP, the two pull-ups of D2 and of START). MTE is left out, because MP2 holds TAIL one
    # threshold above VREF, so that MTE sees only part of the supply.
    off_n = [(w_kn, l_min), (w_min, l_min), (w_min, plan.l_chain), (2 * w_min, l_min)]
    off_p = [(w_min, l_min), (w_min, l_min), (w_min, l_min), (w_min, l_min),
             (2 * w_min, l_min), (2 * w_min, l_min)]
    for label, process in (("blanked_tt_na", "tt"), ("blanked_ff_hot_na", "ff")):
        leak = sum(off_current(nmos, process, l) * w * 1e-3 for w, l in off_n)
        leak += sum(off_current(pmos, process, l) * w * 1e-3 for w, l in off_p)
        predicted[label] = leak * 1e9

    # ballast: the gate voltages that give the shortest and longest dead times, the anode
    # recharging an excess bias of 0.2 V through MQ
    aspect_q = w_min / plan.l_ballast
    excess = spec["vstep"]
    for label, dead in (("vq_short_v", DEAD_SHORT), ("vq_long_v", DEAD_LONG)):
        current = C_ANODE * excess / dead
        predicted[label] = vgs_at(nmos, current / aspect_q)

    # t_wake: after BLANK falls OUT rises with the whole tail, then the gate, edge and D1
    t_rise = (c_tail * vdd / 2 + c_out * threshold) / i_tail
    predicted["t_wake_ns"] = (t_rise + t_stages) * 1e9

    notes["sigma_budget_mv"] = sigma_total
    notes["pair_gm_id"] = gm_id_pair
    notes["load_gm_id"] = gm_id_load
    return Sizing(kit_name, table, predicted, notes)


def device_table(table: dict) -> list[str]:
    """The size table as Markdown lines, in micrometres."""
    lines = ["| device | type | finger W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
    return lines + [f"| {name} | {kind} | {w / 1000:g} | {l / 1000:g} | {fingers} |"
                    for name, (kind, w, l, fingers) in table.items()]


def report(sizing: Sizing) -> str:
    lines = [f"# Front-end sizing, {sizing.kit}", "",
             f"Written by `python -m bobfront.sizing.frontend --kit {sizing.kit}` from "
             f"bobfront/sizing/data/{sizing.kit}.json and the locked limits.", "",
             *device_table(sizing.table)]
    lines += ["", "| prediction | value |", "|---|---|"]
    for name, value in sizing.predicted.items():
        lines.append(f"| {name} | {value:.4g} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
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
