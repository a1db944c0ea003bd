"""Compares three comparator candidates of the front end with the lumped wiring of the extracted tile."""

from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2

from bobfront import ROOT, kits
from bobfront.checks import wiring
from bobfront.kits import KitError
from bobfront.netlist import TemplateError, device_line, render
from bobfront.sizing import characterise
from bobfront.sizing.frontend import MARGIN_RUN, size

CANDIDATES = {"A": "chosen", "B": "regenerative output", "C": "adaptive tail"}
KITS = ("sky130", "sg13g2")
CORNERS = ("tt", "ss_cold")
FAST_NODES = ("OUT", "N1", "TAIL", "OUT_B", "SET_B")
GROUND = "VSS"
NEW_NET_FF = 1.0

TEMPLATE = ROOT / "netlists/spad_frontend.spice.j2"
BENCHES = ROOT / "benches"
TILE = ROOT / "build/sky130/extracted/spad_frontend.spice"
REPORT = ROOT / "reports/comparator_study.md"
RUNS = Path("/tmp/bobfront_study")
SIGNOFF_OUT = Path("/tmp/study_signoff")
SIGNOFF = ["signoff", "sim", "signoff/frontend_sky130.toml", "delay", "--corner", "tt", "--out", str(SIGNOFF_OUT)]

# avalanche at the shortest dead time
PULSE_AT_NS = 10.0
PULSE_PEAK = 0.19
PULSE_RISE_NS = 0.05
RECHARGE_V_PER_NS = 0.033

# START edges after the reset, in seconds
EDGES_FROM = 5e-9
MARGIN_STOP = 30e-9

# the noise counts only where OUT sits this close to the skewed gate's threshold
NOISE_TOLERANCE_MV = 10.0

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class StudyError(RuntimeError):
    pass


# candidates

@dataclass(frozen=True)
class Candidate:
    name: str
    kit: str
    text: str
    new_nets: tuple
    table: dict


def added_sizes(table: dict, kit: kits.Kit) -> dict:
    """The devices that B and C add, sized from the tail MT and the skewed gate's MKP."""
    _, width, length, fingers = table["MT"]
    grid = kit.rule("grid")
    total = width * fingers
    # MAL keeps to MT's finger width, which the VDD band limits
    half_fingers = math.ceil(total / 2 / width - 1e-9)
    return {
        "MFL": ("pmos", round(total / 4 / grid) * grid, length, 1),
        "MFS": table["MKP"],
        "MAL": ("pmos", round(total / 2 / half_fingers / grid) * grid, length, half_fingers),
        "MAS": table["MKP"],
    }


def remove_device(text: str, kit: kits.Kit, name: str) -> str:
    card = f"{kit.spice['prefix']}{name}"
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [card]]
    if len(found) != 1:
        raise StudyError(f"the netlist holds {card} {len(found)} times, not once")
    del lines[found[0]]
    return "\n".join(lines)


def add_lines(text: str, label: str, cards: list[str]) -> str:
    """Puts cards under a label just before the cell's .ends."""
    lines = text.split("\n")
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise StudyError(f"the netlist has {len(ends)} .ends lines, not one")
    return "\n".join(lines[:ends[0]] + ["", f"* {label}", *cards] + lines[ends[0]:])


def candidate(name: str, kit_name: str) -> Candidate:
    if name not in CANDIDATES:
        raise StudyError(f"unknown candidate '{name}'; known: {', '.join(CANDIDATES)}")
    kit = kits.load(kit_name)
    table = dict(size(kit_name).table)
    text = render(TEMPLATE, kit, sizes=table)
    table.update(added_sizes(table, kit))

    def card(device, d, g, s, b):
        return device_line(kit, table, device, d, g, s, b)

    new_nets = ()
    if name == "B":
        text = remove_device(text, kit, "MH")
        text = add_lines(text, "regenerative output: a pull-up onto OUT, limited by MFL, once OUT_B falls",
                         [card("MFL", "FB", "VBP", "VDD", "VDD"), card("MFS", "OUT", "OUT_B", "FB", "VDD")])
        new_nets = ("FB",)
    elif name == "C":
        text = add_lines(text, "adaptive tail: more tail current once OUT_B falls",
                         [card("MAL", "AT", "VBP", "VDD", "VDD"), card("MAS", "TAIL", "OUT_B", "AT", "VDD")])
        new_nets = ("AT",)
    return Candidate(name, kit_name, text, new_nets, table)


def nets(text: str) -> dict[str, str]:
    """The nets of the cell, by lower-case name, as the netlist spells them."""
    found = {}
    inside = False
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            terminals = words[2:]
        elif keyword.startswith(".ends"):
            inside = False
            continue
        elif not inside:
            continue
        elif keyword[0] == "x":
            terminals = words[1:5]
        elif keyword[0] == "c":
            terminals = words[1:3]
        else:
            raise StudyError(f"a card the study does not read: {line}")
        for net in terminals:
            found.setdefault(net.lower(), net)
    return found


def add_wiring(text: str, sums: dict[str, float], new_nets: tuple = ()) -> str:
    """A capacitor to ground on every net, at the net's wiring sum; the ground net itself has none."""
    missing = [node for node in FAST_NODES if node.lower() not in sums]
    if missing:
        raise StudyError(f"the extraction has no wiring on the fast nodes {', '.join(missing)}")
    cell = nets(text)
    new = {net.lower() for net in new_nets}
    foreign = sorted(set(sums) - set(cell))
    if foreign:
        raise StudyError(f"the extraction has nets that the candidate lacks: {', '.join(foreign)}")
    lacking = sorted(set(cell) - set(sums) - new)
    if lacking:
        raise StudyError(f"the extraction has no wiring on the nets {', '.join(lacking)}")
    cards = []
    for net, spelling in sorted(cell.items()):
        if net == GROUND.lower():
            continue
        value = sums[net] if net in sums else NEW_NET_FF
        cards.append(f"CWIRE_{spelling} {spelling} {GROUND} {value:.4g}f")
    return add_lines(text, "wiring of the extracted SKY130 tile, coupling counted to ground", cards)


# corners and models

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    vref: float
    vstep: float


def corner(kit_name: str, name: str) -> Corner:
    path = ROOT / "signoff" / f"frontend_{kit_name}.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the corners of {kit_name} from {path}: {error}") from None
    found = [entry for entry in data.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise StudyError(f"{path} defines corner {name} {len(found)} times, not once")
    entry = found[0]
    try:
        return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"),
                      entry.get("cap", "typ"), float(entry["params"]["vref"]), float(entry["params"]["vstep"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"corner {name} of {path} lacks {error}") from None


def sky130_models(point: Corner, mismatch: bool) -> list[str]:
    """The model cards that signoff writes for a SKY130 corner, passives swapped for the corner's."""
    folder = characterise.pdk_root() / "sky130A/libs.tech/combined"
    res = "nom" if point.res == "typ" else point.res
    cap = "nom" if point.cap == "typ" else point.cap
    rescap = "res_typical__cap_typical" if point.res == "typ" else f"res_{point.res}__cap_{point.cap}"
    files = [f"continuous/parameters_fet_{point.process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{point.process}.spice", f"corners/{point.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise StudyError(f"the SKY130 models lack {', '.join(missing)} under {folder}")
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return lines + [f".include {folder / name}" for name in files]


def sg13g2_models(point: Corner, mismatch: bool) -> list[str]:
    if not mismatch:
        return characterise.model_lines("sg13g2", point.process)
    path = characterise.pdk_root() / characterise.setup_of("sg13g2").library
    section = f"mos_{point.process}_mismatch"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    if not re.search(rf"^\.lib\s+{section}\s*$", text, re.I | re.M):
        raise StudyError(f"{path} has no section {section}")
    return [f".lib {path} {section}"]


def header(kit_name: str, point: Corner, seed: int | None, vref: float | None = None) -> list[str]:
    """Title, models and the parameters vdd, vref and vstep; a seed draws one mismatch sample."""
    models = {"sky130": sky130_models, "sg13g2": sg13g2_models}
    if kit_name not in models:
        raise KitError(f"unknown kit '{kit_name}'; known kits: {', '.join(sorted(models))}")
    drawn = f", mismatch seed {seed}" if seed is not None else ""
    lines = [f"* {kit_name} at {point.name}: {point.process}, {point.vdd:g} V, {point.temp:g} C{drawn}"]
    lines += models[kit_name](point, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {point.temp:g}", f".param vdd={point.vdd:g}",
              f".param vref={point.vref if vref is None else vref:g}", f".param vstep={point.vstep:g}"]
    return lines


# benches

BASE = """{% block title %}{% endblock %}

* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* supply and controls
Vdd VDD 0 {vdd}
Vblank BLANK 0 0
{% block clock %}Vclk CLK 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}){% endblock %}
Vref VREF 0 {vref}
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}

{% block anode %}{% endblock %}

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f
{% block more %}{% endblock %}
* The latch is bistable, and without a nodeset the operating point can land on its
* metastable point, where both NAND gates conduct. START low is the state after a reset.
.nodeset v(START)=0{% block nodesets %}{% endblock %}

.control
set num_threads=1
{% block control %}{% endblock %}
.endc

.end
"""

MARGIN = """{% extends "study_base.j2" %}
{% block title %}* margin: START edges of spad_frontend on {{ kit.name }} with VREF raised, after an avalanche{% endblock %}
{% block anode %}* anode: an avalanche at the shortest dead time, then the linear recharge to 0 V
Vanode ANODE 0 PWL(0 0 {{ at }}n 0 {{ peak_at }}n {{ peak }} {{ end_at }}n 0){% endblock %}
{% block control %}set wr_singlescale
set wr_vecnames
tran 5p {{ stop }}n
wrdata margin.dat v(START) v(VDD){% endblock %}
"""

DECKS = {"study_base.j2": BASE, "study_margin.spice.j2": MARGIN}

# the project's benches that the study runs as they are
BENCH_OF = {"delay": "delay.spice.j2", "supply": "supply.spice.j2", "trip": "hysteresis.spice.j2",
            "spread": "trip.spice.j2", "noise": "noise.spice.j2"}


def bench(name: str, kit: kits.Kit, table: dict, decks: dict = DECKS, **values) -> str:
    """A bench from the study's own decks or the project's, with the table's sizes."""
    loader = jinja2.ChoiceLoader([jinja2.DictLoader(decks), jinja2.FileSystemLoader(str(BENCHES))])
    environment = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

    def dev(name, d, g, s, b, size=None):
        return device_line(kit, table, name, d, g, s, b, size)

    try:
        return environment.get_template(name).render(kit=kit, dev=dev, **values)
    except (jinja2.TemplateError, KitError, TemplateError) as error:
        raise StudyError(f"bench {name}: {error}") from None


# runs

@dataclass(frozen=True)
class Run:
    kit: str
    candidate: str
    corner: str
    kind: str
    seed: int | None
    folder: Path

    @property
    def label(self) -> str:
        drawn = f" seed {self.seed}" if self.seed is not None else ""
        return f"{self.kit} {self.candidate} {self.corner} {self.kind}{drawn}"


def deck(run: Run, cell: Candidate, point: Corner) -> str:
    kit = kits.load(run.kit)
    vref = None
    if run.kind in BENCH_OF:
        body = bench(BENCH_OF[run.kind], kit, cell.table)
    elif run.kind == "margin":
        vref = point.vref + MARGIN_RUN
        end = PULSE_AT_NS + PULSE_RISE_NS + PULSE_PEAK / RECHARGE_V_PER_NS
        body = bench("study_margin.spice.j2", kit, cell.table, at=f"{PULSE_AT_NS:g}",
                     peak_at=f"{PULSE_AT_NS + PULSE_RISE_NS:g}", peak=f"{PULSE_PEAK:g}", end_at=f"{end:.4f}",
                     stop=f"{MARGIN_STOP * 1e9:g}")
    else:
        raise StudyError(f"unknown run kind '{run.kind}'")
    return "\n".join([*header(run.kit, point, run.seed, vref), "", cell.text, body])


def simulate(run: Run, text: str, allowed: re.Pattern | None = None) -> str:
    """Runs one deck in its own folder and returns its log; any error but an allowed one raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on the PATH")
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in run.folder.iterdir():
        if stale.is_file():
            stale.unlink()
    try:
        init = characterise.init_lines(run.kit)
    except characterise.CharacteriseError as error:
        raise StudyError(str(error)) from None
    (run.folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (run.folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.folder), PDK_ROOT=str(characterise.pdk_root()))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=run.folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (run.folder / "run.log").write_text(log)
    problems = characterise.errors(log)
    if allowed is not None and only_allowed(problems, allowed):
        return log
    if problems or result.returncode:
        reason = problems[0] if problems else f"exit code {result.returncode}"
        raise StudyError(f"{run.label} failed in {run.folder}: {reason}")
    return log


def only_allowed(problems: list[str], allowed: re.Pattern) -> bool:
    """Whether the errors are the bench's own allowed stop and the measurement misses before it."""
    return any(allowed.search(line) for line in problems) and \
        all(allowed.search(line) or MEASURE_MISS.search(line) for line in problems)


# parsing

def read_values(log: str, names: list[str], where: str) -> dict:
    """The numbers that ngspice printed as 'name = value', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise StudyError(f"{where}: the log prints {name} {len(found)} times, not once")
        if not NUMBER.fullmatch(found[0]) or not math.isfinite(float(found[0])):
            raise StudyError(f"{where}: {name} = {found[0]} is not a number")
        values[name] = float(found[0])
    return values


def read_record(path: Path, columns: list[str]) -> dict:
    """The columns of a wrdata record written with wr_singlescale and wr_vecnames, time first."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read the record {path}: {error}") from None
    if len(lines) < 3:
        raise StudyError(f"{path} holds {max(len(lines) - 1, 0)} rows, too few for a record")
    names = [word.lower() for word in lines[0]]
    wanted = ["time", *(column.lower() for column in columns)]
    absent = [name for name in wanted if name not in names]
    if absent:
        raise StudyError(f"{path} has no column {', '.join(absent)}")
    record = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise StudyError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        for name in wanted:
            word = words[names.index(name)]
            if not NUMBER.fullmatch(word):
                raise StudyError(f"{path} line {number}: '{word}' is not a number")
            record[name].append(float(word))
    if any(later <= earlier for earlier, later in zip(record["time"], record["time"][1:])):
        raise StudyError(f"{path}: time does not rise all along the record")
    return record


def count_edges(record: dict, signal: str, supply: str, start: float, stop: float) -> int:
    """Rising crossings of a tenth of the supply from start up to stop; a runt counts as an edge."""
    times = record["time"]
    if not start < stop:
        raise StudyError(f"an empty window from {start:g} to {stop:g} s")
    if times[0] > start or times[-1] < stop:
        raise StudyError(f"the record runs from {times[0]:g} to {times[-1]:g} s, short of the window "
                         f"from {start:g} to {stop:g} s")
    level = 0.1 * max(record[supply])
    if level <= 0:
        raise StudyError("the supply never rises above 0 V in the record")
    high = [value > level for value in record[signal]]
    return sum(1 for k in range(1, len(times)) if high[k] and not high[k - 1] and start <= times[k] < stop)


def spread(samples: list[float | None]) -> tuple[float, float]:
    """Mean and sample standard deviation of the samples that set START."""
    values = [value for value in samples if value is not None]
    if len(values) < 2:
        raise StudyError(f"{len(values)} trip points are too few for a spread")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def signoff_detect(output: str) -> float:
    """detect_ps from the summary line that signoff sim prints for the delay bench at tt."""
    lines = re.findall(r"^delay tt: (.*)$", output, re.M)
    if len(lines) != 1:
        raise StudyError(f"signoff printed {len(lines)} summary lines for delay at tt, not one")
    found = re.findall(r"(?:^|, )detect_ps=([^,\s]*)", lines[0])
    if len(found) != 1 or not NUMBER.fullmatch(found[0]):
        raise StudyError(f"signoff's summary gives no single detect_ps: {lines[0].strip()}")
    return float(found[0])


# measurements

# ngspice's line for a measurement that found no crossing
MEASURE_MISS = re.compile(r"^error: measure\s+\w+\s+.*: out of interval$", re.I)

# the trip bench's own stop when the ramp never sets START, which counts as a sample without a trip
NO_START = re.compile(r"v\(START\) never crosses \S+ \(rise\)")

# the noise bench's own stop when the search leaves OUT away from the threshold
OFF_THRESHOLD = re.compile(r"v\(xdut\.out\) sits at (\S+) V,? more than \S+ V from (\S+) V")


def measure(run: Run, cell: Candidate, point: Corner) -> dict:
    where = str(run.folder)
    if run.kind == "noise":
        log = simulate(run, deck(run, cell, point), allowed=OFF_THRESHOLD)
        return noise_values(log, where)
    if run.kind == "spread":
        log = simulate(run, deck(run, cell, point), allowed=NO_START)
        return {"trip_mv": None} if NO_START.search(log) else read_values(log, ["trip_mv"], where)
    log = simulate(run, deck(run, cell, point))
    if run.kind == "delay":
        return read_values(log, ["detect_ps", "comparator_ps", "latch_ps", "gate_mv"], where)
    if run.kind == "margin":
        record = read_record(run.folder / "margin.dat", ["v(start)", "v(vdd)"])
        return {"edges": count_edges(record, "v(start)", "v(vdd)", EDGES_FROM, MARGIN_STOP)}
    if run.kind == "supply":
        return read_values(log, ["active_ua"], where)
    if run.kind == "trip":
        values = read_values(log, ["trip_up_mv", "release_mv", "hysteresis_mv"], where)
        return {"trip_mv": values["trip_up_mv"], "release_mv": values["release_mv"],
                "hysteresis_mv": values["hysteresis_mv"]}
    raise StudyError(f"unknown run kind '{run.kind}'")


def noise_values(log: str, where: str) -> dict:
    """The noise bench's figures, or where OUT sat when the bench refused its operating point."""
    found = OFF_THRESHOLD.search(log)
    if found:
        if not all(NUMBER.fullmatch(word) for word in found.groups()):
            raise StudyError(f"{where}: unreadable levels in '{found.group(0)}'")
        out_v, gate_v = (float(word) for word in found.groups())
        return {"out_mv": out_v * 1000, "gate_mv": gate_v * 1000, "noise_mv": None}
    values = read_values(log, ["gate_mv", "out_mv", "vn_in_mv"], where)
    return {"out_mv": values["out_mv"], "gate_mv": values["gate_mv"], "noise_mv": values["vn_in_mv"]}


def signoff_cross_check(folder: Path) -> float:
    command = shutil.which(SIGNOFF[0])
    if command is None:
        raise StudyError("signoff is not on the PATH")
    result = subprocess.run([command, *SIGNOFF[1:]], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(output)
    # signoff exits with 1 on a missed row too, which is no failure of the run
    if result.returncode not in (0, 1):
        raise StudyError(f"{shlex.join(SIGNOFF)} exited with {result.returncode}; see {folder / 'signoff.log'}")
    try:
        return signoff_detect(output)
    except StudyError as error:
        raise StudyError(f"{error}; see {folder / 'signoff.log'}") from None


def noise_holds(noise: dict) -> bool:
    """Whether OUT sat close enough to the skewed gate's threshold for the noise figure to count."""
    return noise["noise_mv"] is not None and abs(noise["out_mv"] - noise["gate_mv"]) <= NOISE_TOLERANCE_MV


def noise_text(noise: dict) -> str:
    if noise_holds(noise):
        return f"{noise['noise_mv']:.2f}"
    return f"fails: OUT {noise['out_mv'] - noise['gate_mv']:+.0f} mV from threshold"


def margin_text(edges: int) -> str:
    return "fires" if edges == 1 else "no START" if edges == 0 else f"{edges} edges"


# report

COLUMNS = ["detect_ps", "comparator_ps", "latch_ps", "margin", "active_ua", "trip_mv", "hysteresis_mv", "sigma_mv",
           "noise_mv"]


@dataclass
class Study:
    kits: list
    samples: int
    points: dict
    corners: dict
    sizes: dict
    cross_check: tuple | None = None


def row(point: dict) -> list[str]:
    delay, trip, noise, supply = point["delay"], point["trip"], point["noise"], point["supply"]
    samples = [point["spread"][seed] for seed in sorted(point["spread"])]
    mean, sigma = spread(samples)
    missed = sum(value is None for value in samples)
    return [f"{delay['detect_ps']:.0f}", f"{delay['comparator_ps']:.0f}", f"{delay['latch_ps']:.0f}",
            margin_text(point["margin"]["edges"]), f"{supply['active_ua']:.1f}", f"{trip['trip_mv']:.1f}",
            f"{trip['hysteresis_mv']:.1f}", spread_text(mean, sigma, missed), noise_text(noise)]


def spread_text(mean: float, sigma: float, missed: int) -> str:
    text = f"{sigma:.1f} (mean {mean:.1f})"
    return text if not missed else f"{text}, {missed} without START"


def table(kit_name: str, points: dict, samples: int) -> list[str]:
    """One row per candidate and corner; a missing figure is an error."""
    head = [name if name != "sigma_mv" else f"sigma_mv ({samples} samples)" for name in COLUMNS]
    lines = ["| candidate | corner | " + " | ".join(head) + " |", "|---" * (len(COLUMNS) + 2) + "|"]
    for name, about in CANDIDATES.items():
        for corner_name in CORNERS:
            key = (kit_name, name, corner_name)
            try:
                cells = row(points[key])
            except KeyError as error:
                raise StudyError(f"no figure {error} for {' '.join(key)}") from None
            lines.append(f"| {name}, {about} | {corner_name} | " + " | ".join(cells) + " |")
    return lines


def report(result: Study, command: str, commit: str) -> str:
    lines = ["# Comparator candidates of the front end", "",
             f"Written by `{command}` at commit {commit}; the figures come from the schematic with the lumped "
             "wiring of the extracted SKY130 tile.", "",
             "Every net of the tile but VSS carries its wiring sum as a capacitor to ground, coupling counted to "
             "ground as an estimate; the new nets FB and AT carry 1 fF. SG13G2 has no layout yet and uses the "
             "SKY130 tile's figures as an estimate. sigma_mv is the spread of the trip bench's trip point over "
             f"{result.samples} mismatch samples (seeds 2 to {result.samples + 1}) at each corner. margin counts "
             f"START edges with VREF {MARGIN_RUN * 1e3:g} mV higher after an avalanche at the shortest dead time. "
             f"A noise figure fails where the operating-point search left OUT more than {NOISE_TOLERANCE_MV:g} mV "
             "from the skewed gate's threshold.", ""]
    for kit_name in result.kits:
        added = ", ".join(f"{name} {width / 1000:g}/{length / 1000:g} um" + (f" x{fingers}" if fingers > 1 else "")
                          for name, (kind, width, length, fingers) in result.sizes[kit_name].items())
        corners = ", ".join(f"{point.name} ({point.process}, {point.vdd:g} V, {point.temp:g} C)"
                            for (kit, _), point in result.corners.items() if kit == kit_name)
        lines += [f"## {kit_name.upper()}", "", f"Corners: {corners}. Added devices, W/L: {added}.", "",
                  *table(kit_name, result.points, result.samples), ""]
    if result.cross_check is None:
        lines += ["No cross-check: SKY130 was not studied.", ""]
    else:
        study_ps, signoff_ps = result.cross_check
        lines += [f"Cross-check, A on SKY130 at tt: detect_ps {study_ps:.0f} here against {signoff_ps:.0f} on the "
                  f"extracted netlist from `{shlex.join(SIGNOFF)}`.", ""]
    return "\n".join(lines)


# study

def commit() -> str:
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode or not result.stdout.strip():
        raise StudyError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def plan(kit_names: list[str], samples: int, runs: Path) -> list[Run]:
    # the longest runs first, so that the last ones to finish are short
    plain = [Run(kit_name, name, corner_name, kind, None, runs / kit_name / name / corner_name / kind)
             for kind in ("trip", "noise", "delay", "margin", "supply")
             for kit_name in kit_names for name in CANDIDATES for corner_name in CORNERS]
    drawn = [Run(kit_name, name, corner_name, "spread", seed,
                 runs / kit_name / name / corner_name / f"spread_{seed}")
             for kit_name in kit_names for name in CANDIDATES for corner_name in CORNERS
             for seed in range(2, samples + 2)]
    return plain[:len(plain) // 2] + drawn + plain[len(plain) // 2:]


def study(kit_names: list[str], samples: int, jobs: int, runs: Path) -> Study:
    if runs.resolve().is_relative_to(ROOT):
        raise StudyError(f"the run folder {runs} lies inside the repository")
    if samples < 2:
        raise StudyError("a spread needs at least 2 samples")

    # candidates with wiring, and the corners
    sums = wiring.parse(TILE)
    cells = {}
    result = Study(kit_names, samples, {}, {}, {})
    for kit_name in kit_names:
        for name in CANDIDATES:
            cell = candidate(name, kit_name)
            cells[kit_name, name] = Candidate(name, kit_name, add_wiring(cell.text, sums, cell.new_nets),
                                              cell.new_nets, cell.table)
            for corner_name in CORNERS:
                result.points[kit_name, name, corner_name] = {"spread": {}}
        result.sizes[kit_name] = added_sizes(size(kit_name).table, kits.load(kit_name))
        for corner_name in CORNERS:
            result.corners[kit_name, corner_name] = corner(kit_name, corner_name)

    # runs
    signoff_ps = None
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        if "sky130" in kit_names:
            futures[pool.submit(signoff_cross_check, runs / "signoff")] = None
        for run in plan(kit_names, samples, runs):
            futures[pool.submit(measure, run, cells[run.kit, run.candidate],
                                result.corners[run.kit, run.corner])] = run
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                run = futures[future]
                values = future.result()
                count = f"[{done}/{len(futures)}]"
                if run is None:
                    signoff_ps = values
                    print(f"{count} signoff delay at tt on the extracted netlist: detect_ps {values:.0f}", flush=True)
                    continue
                point = result.points[run.kit, run.candidate, run.corner]
                if run.kind == "spread":
                    point["spread"][run.seed] = values["trip_mv"]
                    if len(point["spread"]) == samples:
                        mean, sigma = spread(list(point["spread"].values()))
                        print(f"{count} {run.kit} {run.candidate} {run.corner} spread: mean {mean:.1f} mV, "
                              f"sigma {sigma:.1f} mV", flush=True)
                    continue
                point[run.kind] = values
                shown = ", ".join(f"{name} {'refused' if value is None else format(value, '.4g')}"
                                  for name, value in values.items())
                print(f"{count} {run.label}: {shown}", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    if "sky130" in kit_names:
        result.cross_check = (result.points["sky130", "A", "tt"]["delay"]["detect_ps"], signoff_ps)
    return result


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m bobfront.studies.comparator", description=__doc__)
    parser.add_argument("--kits", nargs="+", default=list(KITS), choices=KITS)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"scratch folder (default {RUNS})")
    args = parser.parse_args(argv)
    start = time.monotonic()
    command = shlex.join(["python", "-m", "bobfront.studies.comparator", *argv])
    try:
        result = study(list(dict.fromkeys(args.kits)), args.samples, args.jobs, args.runs)
        text = report(result, command, commit())
    except (StudyError, KitError, TemplateError, wiring.WiringError, characterise.CharacteriseError) as error:
        # a stale report must not outlive a study that could not run
        args.out.unlink(missing_ok=True)
        print(f"study failed: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    print(f"wrote {args.out} in {time.monotonic() - start:.0f} s")

    # a noise point that failed leaves the report in place, with the failure in its cell
    failed = [key for key, point in result.points.items() if not noise_holds(point["noise"])]
    for kit_name, name, corner_name in failed:
        noise = result.points[kit_name, name, corner_name]["noise"]
        print(f"noise point failed: {kit_name} {name} {corner_name}, OUT at {noise['out_mv']:.1f} mV against the "
              f"threshold at {noise['gate_mv']:.1f} mV; see {args.runs / kit_name / name / corner_name / 'noise'}",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
