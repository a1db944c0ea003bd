"""Judges the attempt-2 comparator candidate on both kits at every corner, with mismatch at tt and the worst corners."""

from __future__ import annotations

import argparse
import math
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from bobfront import ROOT, kits, netlist
from bobfront.checks import wiring
from bobfront.kits import KitError
from bobfront.netlist import TemplateError
from bobfront.sizing import attempt2, characterise
from bobfront.studies import comparator
from bobfront.studies.comparator import (NUMBER, OFF_THRESHOLD, NO_START, TILE, Run, StudyError, add_lines, commit,
                                         corner, header, nets, read_values, simulate)

KITS = ("sky130", "sg13g2")
TEMPLATE = ROOT / "netlists/spad_frontend_attempt2.spice.j2"
REPORT = ROOT / "reports/comparator_attempt2.md"
RUNS = Path("/tmp/bobfront_attempt2")

GROUND = "VSS"
FAST_FF = 4.0
# nets of the candidate that the extracted tile does not have
NEW_NET_FF = 1.0

# mismatch samples at each corner that draws them, and the trip row's window
SAMPLES = 40
WINDOW = (80.0, 180.0)


# candidate

@dataclass(frozen=True)
class Cell:
    kit: str
    text: str
    probed: str
    quiet: str
    table: dict


def render(kit: kits.Kit, table: dict, well: str, probe_out: bool = False, feedback_gate: str = "D1") -> str:
    try:
        return netlist.render(TEMPLATE, kit, sizes=table, pair_well=well, probe_out=probe_out,
                              feedback_gate=feedback_gate)
    except (KitError, TemplateError) as error:
        raise StudyError(f"{TEMPLATE}: {error}") from None


def add_wiring(text: str, sums: dict[str, float], fast_ff: float = FAST_FF) -> str:
    """fast_ff on each fast node, the extracted tile's sum on every other net it has, 1 fF on the rest."""
    cell = nets(text)
    missing = [node for node in attempt2.FAST_NODES if node.lower() not in cell]
    if missing:
        raise StudyError(f"the candidate lacks the fast nodes {', '.join(missing)}")
    fast = {node.lower() for node in attempt2.FAST_NODES}
    cards = []
    for net, spelling in sorted(cell.items()):
        if net == GROUND.lower():
            continue
        value = fast_ff if net in fast else sums.get(net, NEW_NET_FF)
        cards.append(f"CWIRE_{spelling} {spelling} {GROUND} {value:.4g}f")
    return add_lines(text, f"wiring: {fast_ff:g} fF on each fast node, the extracted SKY130 tile's sums elsewhere, "
                           f"{NEW_NET_FF:g} fF on the nets the tile lacks", cards)


def candidate(design: attempt2.Design, sums: dict[str, float], fast_ff: float = FAST_FF) -> Cell:
    kit = kits.load(design.kit)
    well = design.notes["pair_well"]
    plain = render(kit, design.table, well)
    probed = render(kit, design.table, well, probe_out=True)
    # The DC searches of the noise and levels decks run operating points that fall back to gmin
    # stepping, which ignores their nodesets, and on SG13G2 at ss_cold they land on the branch
    # where the feedback is on. With MFS's gate on VDD only the armed branch is left, and up to
    # the threshold MFS is off on that branch anyway, so the circuit is the same there.
    quiet = render(kit, design.table, well, feedback_gate="VDD")
    return Cell(design.kit, *(add_wiring(text, sums, fast_ff) for text in (plain, probed, quiet)), design.table)


# benches of the study; the project's benches run as they are, with the reader's copy swapped

GATE_COPY = """* a copy of the pseudo-NMOS reader on its own supply, searched for its threshold
Vgate VDD_GATE 0 {vdd}
Vgate_in GATE_IN 0 0
{{ dev("MKPCOPY", "GATE_OUT", "VBP", "VDD_GATE", "VDD_GATE", size="MKP") }}
{{ dev("MKNCOPY", "GATE_OUT", "GATE_IN", "0", "0", size="MKN") }}
"""

DRIVE = """* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

Vdd VDD 0 {vdd}
Vref VREF 0 {vref}
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}
"""

ARMED = """.nodeset v(START)=0 v(xdut.start_b)={vdd} v(xdut.out_b)={vdd} v(xdut.edge)=0 v(xdut.d1)={vdd} v(xdut.d2)=0
+ v(xdut.dly_b)={vdd} v(xdut.set_b)={vdd}
"""

DELAY = """* delay terms: the delay bench's step, with the times of each node on the way to START
{% include "drive.j2" %}
Vblank BLANK 0 0
Vclk CLK 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
Vanode ANODE 0 PWL(0 0 10n 0 10.02n {vstep})
Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f
{% include "gate_copy.j2" %}
.nodeset v(START)=0

{% import "measure.j2" as measure -%}
.control
set num_threads=1
{{ measure.input_for("gate_v", "Vgate_in", "GATE_OUT", "v(VDD_GATE) / 2", "0", "%g" | format(1.2 * kit.vdd), 24) }}
stop when time > 10n when v(START) > {{ "%g" | format(0.6 * kit.vdd) }}
tran 10p 30n
let half_supply = vecmax(v(VDD)) / 2
let half_step = vecmax(v(ANODE)) / 2
meas tran out_rest find v(xdut.out) at=9.9n
{{ measure.require("out_rest", "no OUT level before the step") }}
let out_early = out_rest + 0.1 * ($gate_v - out_rest)
set out_early = "$&out_early"
{{ measure.delay("detect_time", "ANODE", "$&half_step", "rise", "START", "$&half_supply", "rise", "5n") }}
{{ measure.delay("early_time", "ANODE", "$&half_step", "rise", "xdut.out", "$out_early", "rise", "5n") }}
{{ measure.delay("comparator_time", "ANODE", "$&half_step", "rise", "xdut.out", "$gate_v", "rise", "5n") }}
{{ measure.delay("reader_time", "ANODE", "$&half_step", "rise", "xdut.out_b", "$&half_supply", "fall", "5n") }}
let detect_ps = detect_time * 1e12
let t_tail_ps = early_time * 1e12
let t_out_ps = (comparator_time - early_time) * 1e12
let t_gate_ps = (reader_time - comparator_time) * 1e12
let t_logic_ps = (detect_time - reader_time) * 1e12
let comparator_ps = comparator_time * 1e12
print detect_ps comparator_ps t_tail_ps t_out_ps t_gate_ps t_logic_ps
.endc

.end
"""

LEVELS = """* levels: rest and trip-point levels, supply current and the small-signal capacitance into ANODE
{% include "drive.j2" %}
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vanode ANODE 0 DC 0 AC 1
Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f
{% include "gate_copy.j2" %}
{% include "armed.j2" %}
{% import "measure.j2" as measure -%}
.control
set num_threads=1
op
let tail_rest_v = v(xdut.tail)
let n1_rest_v = v(xdut.n1)
let out_rest_v = v(xdut.out)
let replica_v = v(xdut.rx)
let active_ua = -i(Vdd) * 1e6
let start_rest_v = v(START)
let mp1_vdsat_rest_v = abs({{ saturation }})
print tail_rest_v n1_rest_v out_rest_v replica_v active_ua start_rest_v mp1_vdsat_rest_v
ac lin 1 1meg 1meg
let c_anode_ff = -imag(i(Vanode)) / (2 * 3.14159265 * 1e6) * 1e15
print c_anode_ff
setplot op1
{{ measure.input_for("gate_v", "Vgate_in", "GATE_OUT", "v(VDD_GATE) / 2", "0", "%g" | format(1.2 * kit.vdd), 24) }}
{{ measure.input_for("anode_v", "Vanode", "xdut.out", "$gate_v", "0", "0.3", 24) }}
alter Vanode dc = $anode_v
op
let tail_trip_v = v(xdut.tail)
let n1_trip_v = v(xdut.n1)
let mp1_vdsat_trip_v = abs({{ saturation }})
let trip_dc_mv = $anode_v * 1000
let threshold_v = $gate_v
print tail_trip_v n1_trip_v mp1_vdsat_trip_v trip_dc_mv threshold_v
.endc

.end
"""

BLANKED = """* blanked: current with BLANK asserted, START {{ state }}
{% include "drive.j2" %}
Vblank BLANK 0 {vdd}
Vclk CLK 0 {vdd}
Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f
* The latch is bistable, and an operating point that falls back to gmin stepping ignores
* nodesets and can land on its metastable point. The initial conditions hold it in the state
* wanted while the operating point is found, and the transient then lets it go.
.ic v(START)={{ "{vdd}" if state == "high" else "0" }} v(xdut.start_b)={{ "0" if state == "high" else "{vdd}" }}
.control
set num_threads=1
tran 0.1n 20n
meas tran supply_a find i(Vdd) at=19n
meas tran start_level find v(START) at=19n
let blanked_na = -supply_a * 1e9
let start_v = start_level
print blanked_na start_v
.endc

.end
"""

GAP = """* gap: OUT at rest, and the reader's own threshold found by forcing OUT through a switch
{% include "drive.j2" %}
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vanode ANODE 0 0
Rforce OUT FORCE 1e12
Vforce FORCE 0 DC 0
Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 OUT spad_frontend
Cstart START 0 10f
{% include "armed.j2" %}
{% import "measure.j2" as measure -%}
.control
set num_threads=1
op
let out_rest_v = v(OUT)
set out_rest = "$&out_rest_v"
let half = v(VDD) / 2
set half = "$&half"
alter Rforce = 1
{{ measure.input_for("flip", "Vforce", "xdut.out_b", "$half", "0", "%g" | format(0.8 * kit.vdd), 30) }}
let threshold_v = $flip
let out_rest_v = $out_rest
let gap_mv = (threshold_v - out_rest_v) * 1000
print out_rest_v threshold_v gap_mv
.endc

.end
"""

DECKS = {"gate_copy.j2": GATE_COPY, "drive.j2": DRIVE, "armed.j2": ARMED, "a2_delay.spice.j2": DELAY,
         "a2_levels.spice.j2": LEVELS, "a2_blanked.spice.j2": BLANKED, "a2_gap.spice.j2": GAP}

# run kinds: deck, and the figures that it prints
KINDS = {
    "delay": ("a2_delay.spice.j2", ["detect_ps", "comparator_ps", "t_tail_ps", "t_out_ps", "t_gate_ps", "t_logic_ps"]),
    "levels": ("a2_levels.spice.j2", ["tail_rest_v", "n1_rest_v", "out_rest_v", "replica_v", "active_ua",
                                      "start_rest_v", "mp1_vdsat_rest_v", "c_anode_ff", "tail_trip_v", "n1_trip_v",
                                      "mp1_vdsat_trip_v", "trip_dc_mv", "threshold_v"]),
    "hysteresis": ("hysteresis.spice.j2", ["trip_up_mv", "release_mv", "hysteresis_mv"]),
    "noise": ("noise.spice.j2", ["gate_mv", "out_mv", "vn_in_mv"]),
    "blanked_low": ("a2_blanked.spice.j2", ["blanked_na", "start_v"]),
    "blanked_high": ("a2_blanked.spice.j2", ["blanked_na", "start_v"]),
    "trip": ("trip.spice.j2", ["trip_mv"]),
    "gap": ("a2_gap.spice.j2", ["out_rest_v", "threshold_v", "gap_mv"]),
}
NOMINAL = ("delay", "levels", "hysteresis", "noise", "blanked_low", "blanked_high", "trip", "gap")
DRAWN = ("trip", "gap")

# MP1's saturation voltage as each kit's model gives it
SATURATION = {"sky130": "vdsat", "sg13g2": "vdss"}


def saturation_probe(kit: kits.Kit) -> str:
    internal = characterise.setup_of(kit.name).internal
    return f"@{internal}.xdut.xmp1.{internal}{kit.device('pmos')}[{SATURATION[kit.name]}]"


def bench(kind: str, kit: kits.Kit, table: dict) -> str:
    state = {"blanked_low": "low", "blanked_high": "high"}.get(kind, "")
    text = comparator.bench(KINDS[kind][0], kit, table, decks=DECKS, state=state, saturation=saturation_probe(kit))
    return with_device_noise(text) if kind == "noise" else text


NOISE_LINE = "noise v(xdut.out) Vanode dec 20 1k 1g\n"


def with_device_noise(text: str) -> str:
    """The noise bench with a summary of every device's integrated noise written to a file."""
    if text.count(NOISE_LINE) != 1:
        raise StudyError("the noise bench has no single noise line to summarise")
    return text.replace(NOISE_LINE, NOISE_LINE.rstrip("\n") + " 1\nprint all > devices.txt\n")


# one entry per device and noise source; ngspice's own models name the source after a dot, OSDI
# models after an underscore, and the shortest name of an instance is its total
DEVICE_NOISE = re.compile(r"^inoise_total[._][a-z]\.xdut\.x(\w+)\.(\S+) = (\S+)\s*$", re.M | re.I)


def device_noise(path: Path) -> dict:
    """Input-referred integrated noise of each device instance of the cell, in mV rms."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the noise summary {path}: {error}") from None
    found = DEVICE_NOISE.findall(text)
    if not found:
        raise StudyError(f"{path} holds no device noise of the cell")
    totals = {}
    for name, source, value in found:
        if not NUMBER.fullmatch(value) or float(value) < 0:
            raise StudyError(f"{path}: the noise of {name} reads '{value}'")
        if name.upper() not in totals or len(source) < len(totals[name.upper()][0]):
            totals[name.upper()] = (source, float(value) * 1e3)
    return {name: value for name, (_, value) in totals.items()}


# runs

def deck(run: Run, cell: Cell, point) -> str:
    kit = kits.load(run.kit)
    text = {"gap": cell.probed, "noise": cell.quiet, "levels": cell.quiet}.get(run.kind, cell.text)
    return "\n".join([*header(run.kit, point, run.seed), "", text, bench(run.kind, kit, cell.table)])


def measure(run: Run, cell: Cell, point) -> dict:
    where = str(run.folder)
    kind_names = KINDS[run.kind][1]
    if run.kind == "trip":
        log = simulate(run, deck(run, cell, point), allowed=NO_START)
        return {"trip_mv": None} if NO_START.search(log) else read_values(log, kind_names, where)
    if run.kind == "noise":
        log = simulate(run, deck(run, cell, point), allowed=OFF_THRESHOLD)
        found = OFF_THRESHOLD.search(log)
        if found:
            return {"vn_in_mv": None, "refused": found.group(0)}
        values = read_values(log, kind_names, where)
        values["devices"] = device_noise(run.folder / "devices.txt")
        return values
    log = simulate(run, deck(run, cell, point))
    values = read_values(log, kind_names, where)
    # an operating point that lands on the latch's metastable point draws current through both gates
    if run.kind == "levels" and 0.1 * point.vdd < values["start_rest_v"] < 0.9 * point.vdd:
        raise StudyError(f"{where}: START rests at {values['start_rest_v']:.3f} V, between the rails")
    return values


@dataclass
class Result:
    kits: list
    samples: int
    fast_ff: float
    points: dict = field(default_factory=dict)      # (kit, corner) -> kind -> values
    drawn: dict = field(default_factory=dict)       # (kit, corner) -> kind -> {seed: value}
    designs: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)


def run_all(runs: list[Run], cells: dict, result: Result, jobs: int) -> None:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(measure, run, cells[run.kit], result.corners[run.kit, run.corner]): run
                   for run in runs}
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                run = futures[future]
                values = future.result()
                if run.seed is None:
                    result.points.setdefault((run.kit, run.corner), {})[run.kind] = values
                else:
                    key = "trip_mv" if run.kind == "trip" else "gap_mv"
                    result.drawn.setdefault((run.kit, run.corner), {}).setdefault(run.kind, {})[run.seed] = values[key]
                if done % 20 == 0 or done == len(futures):
                    print(f"[{done}/{len(futures)}] {run.label}", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def worst_corners(points: dict, kit_name: str, corner_names: list[str]) -> dict:
    """The corner whose nominal trip lies nearest an edge of the window, and the one with the least gap."""
    def edge_margin(name):
        trip = points[kit_name, name]["trip"]["trip_mv"]
        if trip is None:
            return -math.inf
        return min(trip - WINDOW[0], WINDOW[1] - trip)

    trip_corner = min(corner_names, key=lambda name: (edge_margin(name), name))
    gap_corner = min(corner_names, key=lambda name: (points[kit_name, name]["gap"]["gap_mv"], name))
    return {"trip": trip_corner, "gap": gap_corner}


def study(kit_names: list[str], samples: int, jobs: int, folder: Path, only: list[str] | None = None,
          fast_ff: float = FAST_FF) -> Result:
    if folder.resolve().is_relative_to(ROOT):
        raise StudyError(f"the run folder {folder} lies inside the repository")
    if samples < 2:
        raise StudyError("a spread needs at least 2 samples")
    sums = wiring.parse(TILE)
    result = Result(kit_names, samples, fast_ff)
    cells = {}
    for kit_name in kit_names:
        result.designs[kit_name] = attempt2.size(kit_name)
        cells[kit_name] = candidate(result.designs[kit_name], sums, fast_ff)
        for name in result.designs[kit_name].corners:
            if only is None or name in only:
                result.corners[kit_name, name] = corner(kit_name, name)

    nominal = [Run(kit_name, "D", name, kind, None, folder / kit_name / name / kind)
               for kind in NOMINAL for (kit_name, name) in result.corners]
    run_all(nominal, cells, result, jobs)

    drawn = []
    for kit_name in kit_names:
        names = [name for (kit, name) in result.corners if kit == kit_name]
        result.worst[kit_name] = worst_corners(result.points, kit_name, names)
        for name in dict.fromkeys(["tt", *result.worst[kit_name].values()]):
            drawn += [Run(kit_name, "D", name, kind, seed, folder / kit_name / name / f"{kind}_{seed}")
                      for kind in DRAWN for seed in range(2, samples + 2)]
    run_all(drawn, cells, result, jobs)
    return result


# report

def spread(values: list[float | None]) -> tuple[float, float, int]:
    """Mean and sample standard deviation of the values that exist, and how many are missing."""
    present = [value for value in values if value is not None]
    if len(present) < 2:
        raise StudyError(f"{len(present)} samples are too few for a spread")
    mean = sum(present) / len(present)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in present) / (len(present) - 1))
    return mean, sigma, len(values) - len(present)


def number(value, digits: int = 1) -> str:
    return "fails" if value is None else f"{value:.{digits}f}"


def kit_tables(result: Result, kit_name: str) -> list[str]:
    design = result.designs[kit_name]
    names = [name for (kit, name) in result.corners if kit == kit_name]
    lines = ["| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) "
             "| noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) "
             "| MP1 VDS less VDSAT, rest / trip (mV) | C into ANODE (fF) |", "|---" * 13 + "|"]
    for name in names:
        point = result.points[kit_name, name]
        delay, levels, hysteresis = point["delay"], point["levels"], point["hysteresis"]
        noise = point["noise"]["vn_in_mv"]
        lines.append(
            f"| {name} | {delay['detect_ps']:.0f} | {delay['comparator_ps']:.0f} / {delay['t_gate_ps']:.0f} / "
            f"{delay['t_logic_ps']:.0f} | {number(point['trip']['trip_mv'])} | {hysteresis['release_mv']:.1f} | "
            f"{hysteresis['hysteresis_mv']:.1f} | {number(noise, 2)} | {levels['active_ua']:.2f} | "
            f"{point['blanked_low']['blanked_na']:.1f} / {point['blanked_high']['blanked_na']:.1f} | "
            f"{point['gap']['gap_mv']:.1f} | {(levels['tail_rest_v'] - levels['n1_rest_v']) * 1e3:.0f} / "
            f"{(levels['tail_trip_v'] - levels['n1_trip_v']) * 1e3:.0f} | "
            f"{(levels['tail_rest_v'] - levels['n1_rest_v'] - levels['mp1_vdsat_rest_v']) * 1e3:.0f} / "
            f"{(levels['tail_trip_v'] - levels['n1_trip_v'] - levels['mp1_vdsat_trip_v']) * 1e3:.0f} | "
            f"{levels['c_anode_ff']:.1f} |")
    lines += ["", f"Mismatch, {result.samples} samples (seeds 2 to {result.samples + 1}):", "",
              "| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) "
              "| gap mean / sigma (mV) | gap mean - 3 sigma (mV) |", "|---" * 6 + "|"]
    reasons = {"tt": "typical"}
    for why, name in result.worst[kit_name].items():
        reasons[name] = ", ".join(filter(None, [reasons.get(name, ""), f"worst {why}"])).lstrip(", ")
    for name, why in reasons.items():
        drawn = result.drawn[kit_name, name]
        trip_mean, trip_sigma, missing = spread([drawn["trip"][seed] for seed in sorted(drawn["trip"])])
        gap_mean, gap_sigma, _ = spread([drawn["gap"][seed] for seed in sorted(drawn["gap"])])
        note = f", {missing} without START" if missing else ""
        lines.append(f"| {name} | {why} | {trip_mean:.1f} / {trip_sigma:.1f}{note} | "
                     f"{trip_mean - 3 * trip_sigma:.1f} to {trip_mean + 3 * trip_sigma:.1f} | "
                     f"{gap_mean:.1f} / {gap_sigma:.1f} | {gap_mean - 3 * gap_sigma:.1f} |")

    # predictions against the runs at tt
    typical = design.corners["tt"]
    point = result.points[kit_name, "tt"]
    levels, delay = point["levels"], point["delay"]
    pairs = [
        ("rest gap (mV)", typical["gap_mv"], point["gap"]["gap_mv"]),
        ("trip shift, DC (mV)", typical["shift_mv"], levels["trip_dc_mv"] - result.corners[kit_name, "tt"].vref * 1e3),
        ("TAIL less N1 at rest (mV)", typical["tail_less_n1_rest_mv"],
         (levels["tail_rest_v"] - levels["n1_rest_v"]) * 1e3),
        ("TAIL less N1 at the trip (mV)", typical["tail_less_n1_trip_mv"],
         (levels["tail_trip_v"] - levels["n1_trip_v"]) * 1e3),
        ("active current (uA)", typical["active_ua"], levels["active_ua"]),
        ("hysteresis (mV)", typical["hysteresis_mv"], point["hysteresis"]["hysteresis_mv"]),
        ("TAIL term (ps)", typical["t_tail_ps"], delay["t_tail_ps"]),
        ("OUT to the threshold (ps)", typical["t_out_ps"], delay["t_out_ps"]),
        ("reader (ps)", typical["t_gate_ps"], delay["t_gate_ps"]),
        ("edge, pulser and latch (ps)", typical["t_logic_ps"], delay["t_logic_ps"]),
        ("noise (mV)", design.noise["total"], point["noise"]["vn_in_mv"]),
        ("blanked current at ff_hot, START low (nA)", design.leakage["start_low"]["total"],
         result.points[kit_name, "ff_hot"]["blanked_low"]["blanked_na"]),
        ("blanked current at ff_hot, START high (nA)", design.leakage["start_high"]["total"],
         result.points[kit_name, "ff_hot"]["blanked_high"]["blanked_na"]),
    ]
    lines += ["", "Predictions of the sizing code against these runs at tt (blanked current at ff_hot):", "",
              "| figure | predicted | simulated |", "|---|---|---|"]
    lines += [f"| {name} | {predicted:.4g} | {number(simulated, 4 if simulated is None else 1)} |"
              for name, predicted, simulated in pairs]
    devices = point["noise"].get("devices")
    if devices:
        shown = sorted(devices.items(), key=lambda item: -item[1])[:8]
        lines += ["", "Noise by device at tt, input-referred (mV rms): " +
                  ", ".join(f"{name} {value:.2f}" for name, value in shown) + "."]
    return lines


def report(result: Result, command: str, revision: str) -> str:
    lines = ["# Attempt-2 comparator on both kits", "",
             f"Written by `{command}` at commit {revision}. Schematic of netlists/spad_frontend_attempt2.spice.j2 "
             f"with the sizes of bobfront.sizing.attempt2, {result.fast_ff:g} fF on each of "
             f"{', '.join(attempt2.FAST_NODES)}, the extracted SKY130 tile's wiring sums on every other net it has "
             f"and {NEW_NET_FF:g} fF on the nets it lacks (VCL, RT, RX, FB); SG13G2 carries the same wiring as an "
             "estimate. Coupling is counted to ground.", ""]
    for kit_name in result.kits:
        design = result.designs[kit_name]
        lines += [f"## {kit_name.upper()}", "", f"Pair n-well on {design.notes['pair_well']}.", "",
                  *kit_tables(result, kit_name), ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m bobfront.studies.attempt2", description=__doc__)
    parser.add_argument("--kits", nargs="+", default=list(KITS), choices=KITS)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"scratch folder (default {RUNS})")
    parser.add_argument("--corners", nargs="+", help="a subset of the corners, for a first look")
    parser.add_argument("--pair-well", choices=("TAIL", "VDD"),
                        help="the pair's n-well on every kit studied, in place of the sizing code's choice")
    parser.add_argument("--fast-ff", type=float, default=FAST_FF,
                        help=f"wiring on each fast node in fF (default {FAST_FF:g}), to see the margin of the budget")
    args = parser.parse_args(argv)
    start = time.monotonic()
    if args.pair_well:
        for kit_name in args.kits:
            attempt2.PAIR_WELL[kit_name] = args.pair_well
    command = shlex.join(["python", "-m", "bobfront.studies.attempt2", *argv])
    try:
        result = study(list(dict.fromkeys(args.kits)), args.samples, args.jobs, args.runs, args.corners, args.fast_ff)
        text = report(result, command, commit())
    except (StudyError, KitError, TemplateError, wiring.WiringError, characterise.CharacteriseError) as error:
        args.out.unlink(missing_ok=True)
        print(f"study failed: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    print(f"wrote {args.out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
