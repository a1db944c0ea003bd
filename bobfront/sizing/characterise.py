"""Measures the nfet and pfet figures of a kit that the hand-analysis sizing code reads."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bobfront import ROOT, kits

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12

RUNS = Path("/tmp/charz")
DATA = ROOT / "bobfront/sizing/data"
TIMEOUT = 120
SEED = 1

# A 5 mV derivative needs a tighter reltol than ngspice's, or gm/Id shows steps of a few tenths
# per volt. Sub-picoampere currents also need a lower gmin and abstol, which only the sweeps of
# single devices get: with them, the hundreds of devices of a mismatch deck do not converge.
OPTIONS = "reltol=1e-5"
SWEEP_OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-5"

TYPICAL = ("tt", 27.0)
SLOW_COLD = ("ss", -40.0)
FAST_HOT = ("ff", 85.0)
FAST_SUPPLY = 1.1

# sweeps of |Id| against |Vgs|, sizes in micrometres
# The sg13g2 nfet passes 0.1 nA per square at Vgs = 0, so the sweeps start below it.
SWEEP_START = -0.3
SWEEP_STEP = 0.005
VTH_WIDTH = 1.0
VTH_CURRENT = 100e-9
INVERSION_SIZE = (2.0, 0.5)
LEAKAGE_MARGIN = 100

# capacitances, areas in square micrometres
COX_WIDTH = 10.0
COX_LENGTHS = (5.0, 10.0)
COX_FREQUENCY = 100e3
JUNCTION_SIZE = (2.0, 0.5)
JUNCTION_DIFFUSIONS = ((1.0, 5.0), (3.0, 5.0), (1.0, 15.0))
JUNCTION_FREQUENCY = 1e6

# flicker, biased from the inversion sweep of the same device
FLICKER_SIZE = INVERSION_SIZE
FLICKER_CURRENT = 2.5e-6
FLICKER_FREQUENCY = 1e3
WHITE_FREQUENCY = 100e6

# off current at Vgs = 0
# gmin sits across the drain junction, where the sweeps' 1e-15 S adds over 1 % to the sky130 nfet figure.
OFF_WIDTH = 1.0
OFF_GMIN = 1e-18
OFF_OPTIONS = f"gmin={OFF_GMIN:g} abstol=1e-15 reltol=1e-5"

# mismatch
MISMATCH_SIZES = ((0.42, 0.5), (2.0, 0.5))
MISMATCH_SAMPLES = 100
MISMATCH_VDS = 0.05

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                   r"unable to open|cannot open|could not find|unknown model type|unknown subckt|"
                   r"^too (few|many) parameters|iteration limit reached", re.I | re.M)


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    library: str
    sections: dict
    internal: str
    lengths: tuple
    models: str


SETUPS = {
    "sky130": Setup(
        library="sky130A/libs.tech/combined/sky130.lib.spice",
        sections={"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs", "mismatch": "tt_mm"},
        internal="m",
        lengths=(0.15, 0.5),
        models="sky130.lib.spice sections tt, ss and ff (their FET cards), tt_mm for mismatch",
    ),
    "sg13g2": Setup(
        library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs",
                  "mismatch": "mos_tt_mismatch"},
        internal="n",
        lengths=(0.13, 0.5),
        models="cornerMOSlv.lib sections mos_tt, mos_ss and mos_ff, mos_tt_mismatch for mismatch",
    ),
}

# The sky130 sections' bipolar, diode, resistor, capacitor and discrete legacy cards take ten
# seconds to read and hold nothing that the 1.8 V FETs use, so only these files are kept.
SKY130_FET_FILES = re.compile(r"continuous/(parameters_(fet|res|cap)_\w+|models_global|models_fet)\.spice$")


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def setup_of(kit_name: str) -> Setup:
    if kit_name not in SETUPS:
        raise kits.KitError(f"no characterisation for kit '{kit_name}'; known: {', '.join(sorted(SETUPS))}")
    return SETUPS[kit_name]


# model lines

def section_lines(path: Path, name: str) -> list[str]:
    """The cards of one section of the sky130 library that the FETs need, with whole paths."""
    if not path.is_file():
        raise CharacteriseError(f"the model library {path} is missing")
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise CharacteriseError(f"{path} has no section {name}")
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include") and SKY130_FET_FILES.search(words[1]):
            lines.append(f".include {path.parent / words[1]}")
    if not any(line.endswith("models_fet.spice") for line in lines):
        raise CharacteriseError(f"section {name} of {path} includes no FET models")
    return lines


def model_lines(kit_name: str, section: str) -> list[str]:
    setup = setup_of(kit_name)
    path = pdk_root() / setup.library
    if kit_name == "sky130":
        return section_lines(path, setup.sections[section])
    if not path.is_file():
        raise CharacteriseError(f"the model library {path} is missing")
    return [f".lib {path} {setup.sections[section]}"]


def init_lines(kit_name: str) -> list[str]:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit_name == "sky130":
        return lines + ["set ngbehavior=hsa"]
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(folder.glob("*.osdi"))
    if not any(path.name == "psp103.osdi" for path in models):
        raise CharacteriseError(f"the PSP model psp103.osdi is missing from {folder}")
    return lines + [f"osdi {path}" for path in models]


# fixtures

@dataclass(frozen=True)
class Bench:
    """Writes the cards of one device type, with every voltage a magnitude above or below the source rail s."""

    kit: kits.Kit
    kind: str

    @property
    def model(self) -> str:
        return self.kit.device(self.kind)

    @property
    def vdd(self) -> float:
        return self.kit.vdd

    def rail(self) -> str:
        return f"Vrail s 0 dc {0 if self.kind == 'nmos' else self.vdd}"

    def source(self, name: str, node: str, value: float, ac: bool = False) -> str:
        plus, minus = (node, "s") if self.kind == "nmos" else ("s", node)
        return f"{name} {plus} {minus} dc {value:.6g}" + (" ac 1" if ac else "")

    def device(self, name: str, drain: str, gate: str, width: float, length: float,
               area: float | None = None, perimeter: float | None = None) -> str:
        unit = self.kit.spice["unit"]
        line = f"{self.kit.spice['prefix']}{name} {drain} {gate} s s {self.model} w={width:g}{unit} l={length:g}{unit}"
        if area is not None:
            # sky130 reads sizes through its scale of 1 um, so areas and lengths go bare
            area_unit = {"": "", "u": "p"}[unit]
            line += (f" ad={area:g}{area_unit} as={area:g}{area_unit}"
                     f" pd={perimeter:g}{unit} ps={perimeter:g}{unit}")
        return line

    def probe(self, name: str, variable: str) -> str:
        internal = SETUPS[self.kit.name].internal
        return f"@{internal}.x{name}.{internal}{self.model}[{variable}]".lower()


# running

def simulate(kit_name: str, folder: Path, section: str, temp: float, body: list[str], control: list[str],
             options: str = OPTIONS) -> str:
    """Runs one deck in its own folder and returns its log; any error of ngspice raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.dat"), folder / "run.log"]:
        stale.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init_lines(kit_name)) + "\n")
    deck = [f"* {folder.name}", *model_lines(kit_name, section), f".option seed={SEED} {options}", f".temp {temp:g}",
            *body, ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = errors(log)
    if problems or result.returncode:
        reason = problems[0] if problems else f"exit code {result.returncode}"
        raise CharacteriseError(f"ngspice failed in {folder}: {reason}")
    return log


def errors(log: str) -> list[str]:
    return [line.strip()[:200] for line in log.splitlines() if ERROR.search(line)]


# parsing

def read_values(log: str, names: list[str]) -> dict:
    """The numbers that ngspice printed as 'name = value' (or 'op1.name = value'), each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^(?:[a-z]+\d*\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise CharacteriseError(f"the log prints {name} {len(found)} times, not once")
        values[name] = number(found[0], name)
    return values


def read_table(path: Path, names: list[str]) -> dict:
    """The columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacteriseError(f"{path} holds {max(len(lines) - 1, 0)} rows, too few for a sweep")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise CharacteriseError(f"{path} line {count} has {len(words)} values for {len(header)} columns")
        rows.append([number(word, f"{path} line {count}") for word in words])
    table = np.array(rows)
    columns = {"scale": table[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise CharacteriseError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{what}: '{text}' is not finite")
    return value


# figures

def thermal_voltage(temp: float) -> float:
    return BOLTZMANN * (temp + 273.15) / CHARGE


def rising_crossing(x: np.ndarray, y: np.ndarray, target: float) -> float:
    """The x at which y first reaches target from below, interpolated linearly."""
    above = np.nonzero(y >= target)[0]
    if not len(above):
        raise CharacteriseError(f"the curve stays below {target:.4g} (its top is {y.max():.4g})")
    if above[0] == 0:
        raise CharacteriseError(f"the curve starts at {y[0]:.4g}, already at or above {target:.4g}")
    k = above[0]
    return float(x[k - 1] + (target - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))


def positive(current: np.ndarray, what: str) -> np.ndarray:
    if np.any(current <= 0):
        raise CharacteriseError(f"{what}: the drain current is zero or flows backwards at "
                                f"point {int(np.argmax(current <= 0))}")
    return current


def constant_current_threshold(vgs: np.ndarray, current: np.ndarray, width: float, length: float) -> float:
    """|Vgs| at which |Id| reaches VTH_CURRENT per square, interpolated in log current."""
    current = positive(current, "threshold sweep")
    return rising_crossing(vgs, np.log(current), math.log(VTH_CURRENT * width / length))


def inversion(vgs: np.ndarray, current: np.ndarray, width: float, length: float, temp: float) -> dict:
    """gm/Id against current density, with the weak-inversion slope factor and the specific current."""
    # junction leakage and GIDL set the least current, which the curve must stay clear of
    current = positive(current, "inversion sweep")
    start = int(np.argmax(current >= LEAKAGE_MARGIN * current.min()))
    if start == 0 or len(current) - start < 5:
        raise CharacteriseError(f"the inversion sweep does not rise {LEAKAGE_MARGIN} times above its least current")
    vgs, current = vgs[start:], current[start:]
    if np.any(np.diff(current) <= 0):
        raise CharacteriseError("the drain current does not rise all along the inversion sweep")
    density = current * length / width
    gm_id = np.gradient(np.log(current), vgs)
    peak = int(np.argmax(gm_id[1:-1])) + 1
    weak = float(gm_id[peak])
    if peak == 1 and gm_id[0] >= weak:
        raise CharacteriseError(f"gm/Id still rises at {LEAKAGE_MARGIN} times the least current of the sweep")
    thermal = thermal_voltage(temp)
    if weak * thermal >= 1:
        raise CharacteriseError(f"gm/Id peaks at {weak:.4g} /V, above the thermal limit {1 / thermal:.4g} /V")

    # In the EKV charge model gm·n·UT/Id = 1/(1 + q) with IC = q² + q, so gm/Id halves at IC = 2.
    after = slice(peak, len(gm_id) - 1)
    half = rising_crossing(np.log(density[after]), -gm_id[after], -weak / 2)
    half_density = math.exp(half)
    specific = half_density / 2

    low = math.ceil(3 * math.log10(density[peak]))
    high = math.floor(3 * math.log10(density[-2]))
    table = []
    for step in range(low, high + 1):
        point = 10 ** (step / 3)
        table.append([point, point / specific,
                      float(np.interp(math.log(point), np.log(density), gm_id)),
                      float(np.interp(math.log(point), np.log(density), vgs))])
    return {"gm_id_weak_per_v": weak, "n": 1 / (weak * thermal), "half_density_a": half_density,
            "i_spec_a": specific, "table": table}


def max_gm_threshold(vgs: np.ndarray, current: np.ndarray, vds: float) -> tuple[float, float]:
    """Vth by linear extrapolation at the peak transconductance of a linear-region sweep, and that peak."""
    gm = np.gradient(current, vgs)
    k = int(np.argmax(gm[1:-1])) + 1
    if k == len(gm) - 2 and gm[-1] >= gm[k]:
        raise CharacteriseError("the transconductance still rises at the end of the sweep")
    if k == 1 and gm[0] >= gm[k]:
        raise CharacteriseError("the transconductance peaks at the start of the sweep")
    before, middle, after = gm[k - 1], gm[k], gm[k + 1]
    bend = before - 2 * middle + after
    offset = 0.5 * (before - after) / bend if bend < 0 else 0.0
    step = vgs[k + 1] - vgs[k]
    peak_gm = float(middle - 0.25 * (before - after) * offset)
    peak_vgs = vgs[k] + offset * step
    peak_current = float(np.interp(peak_vgs, vgs, current))
    return float(peak_vgs - peak_current / peak_gm - vds / 2), peak_gm


def pelgrom(vth: list[float], beta: list[float], width: float, length: float) -> dict:
    """Spread of pairs (devices 0-1, 2-3, ...) in Vth and in beta, and the Pelgrom coefficients."""
    if len(vth) != len(beta) or len(vth) % 2:
        raise CharacteriseError(f"{len(vth)} thresholds and {len(beta)} gains do not make whole pairs")
    if len(vth) < 4:
        raise CharacteriseError(f"{len(vth) // 2} pairs are too few for a spread")
    vth, beta = np.array(vth), np.array(beta)
    delta_vth = vth[0::2] - vth[1::2]
    delta_beta = 2 * (beta[0::2] - beta[1::2]) / (beta[0::2] + beta[1::2])
    root_area = math.sqrt(width * length)
    sigma_vth = float(np.std(delta_vth, ddof=1)) * 1e3
    sigma_beta = float(np.std(delta_beta, ddof=1)) * 100
    return {"w_um": width, "l_um": length, "pairs": len(delta_vth),
            "sigma_dvth_mv": sigma_vth, "sigma_dbeta_pct": sigma_beta,
            "a_vt_mv_um": sigma_vth * root_area, "a_beta_pct_um": sigma_beta * root_area}


def off_current(current: float, width: float, what: str) -> float:
    if current <= 0:
        raise CharacteriseError(f"{what}: the drain current is {current:.4g} A, zero or flowing backwards")
    return current / width


def capacitance(imaginary: float, frequency: float, what: str) -> float:
    """The capacitance that draws the imaginary current of a 1 V AC source."""
    value = -imaginary / (2 * math.pi * frequency)
    if value <= 0:
        raise CharacteriseError(f"{what}: the AC current shows {value:.4g} F, not a capacitance")
    return value


def junction(base: float, wider: float, longer: float) -> dict:
    """Area and perimeter capacitance from the drain capacitances of the three JUNCTION_DIFFUSIONS."""
    (area, perimeter), (wider_area, _), (_, longer_perimeter) = JUNCTION_DIFFUSIONS
    per_area = (wider - base) / ((wider_area - area) * 1e-12)
    per_perimeter = (longer - base) / ((longer_perimeter - perimeter) * 1e-6)
    if per_area <= 0 or per_perimeter <= 0:
        raise CharacteriseError(f"the drain capacitance does not grow with the diffusion "
                                f"({per_area:.4g} F/m², {per_perimeter:.4g} F/m)")
    return {"area_f_per_m2": per_area, "perimeter_f_per_m": per_perimeter}


def flicker(frequency: np.ndarray, density: np.ndarray, width: float, length: float) -> dict:
    """Input-referred flicker at FLICKER_FREQUENCY, less the white floor at the sweep's top frequency."""
    spectrum = density ** 2
    floor = float(spectrum[-1])
    points = {}
    for point in (FLICKER_FREQUENCY, 10 * FLICKER_FREQUENCY):
        index = np.nonzero(np.isclose(frequency, point, rtol=1e-6))[0]
        if len(index) != 1:
            raise CharacteriseError(f"the noise sweep has no point at {point:g} Hz")
        points[point] = float(spectrum[index[0]]) - floor
    low, high = points[FLICKER_FREQUENCY], points[10 * FLICKER_FREQUENCY]
    if low <= 0 or high <= 0 or high >= low:
        raise CharacteriseError(f"the input noise does not fall from {FLICKER_FREQUENCY:g} Hz "
                                f"({low:.4g} V²/Hz) to {10 * FLICKER_FREQUENCY:g} Hz ({high:.4g} V²/Hz)")
    return {"svg_v2_per_hz": low, "white_v2_per_hz": floor, "slope": math.log10(low / high),
            "kf_v2_m2": low * width * length * 1e-12 * FLICKER_FREQUENCY}


# decks

def sweep_run(bench: Bench, folder: Path, corner: tuple) -> dict:
    """|Id| against |Vgs| at |Vds| = VDD/2 for the threshold devices and the inversion device."""
    setup = SETUPS[bench.kit.name]
    sizes = [(VTH_WIDTH, length) for length in setup.lengths] + [INVERSION_SIZE]
    body = [bench.rail(), bench.source("Vgs", "g", 0)]
    for k, (width, length) in enumerate(sizes, start=1):
        body += [bench.source(f"Vd{k}", f"d{k}", bench.vdd / 2), bench.device(f"{k}", f"d{k}", "g", width, length)]
    names = [f"i(vd{k})" for k in range(1, len(sizes) + 1)]
    control = [f"dc Vgs {SWEEP_START:g} {bench.vdd:g} {SWEEP_STEP:g}", f"wrdata sweep.dat {' '.join(names)}"]
    simulate(bench.kit.name, folder, corner[0], corner[1], body, control, SWEEP_OPTIONS)
    table = read_table(folder / "sweep.dat", names)
    return {"vgs": table["scale"], "currents": [-table[name] for name in names], "sizes": sizes}


def off_run(bench: Bench, folder: Path, corner: tuple, vds: float) -> list[dict]:
    """|Id| per um of width at Vgs = 0 and |Vds| = vds, of W = OFF_WIDTH devices at the kit's two lengths."""
    lengths = SETUPS[bench.kit.name].lengths
    body = [bench.rail()]
    for k, length in enumerate(lengths, start=1):
        body += [bench.source(f"Vd{k}", f"d{k}", vds), bench.device(f"{k}", f"d{k}", "s", OFF_WIDTH, length)]
    names = [f"id{k}" for k in range(1, len(lengths) + 1)]
    control = ["op", *(f"let {name} = -i(vd{k})" for k, name in enumerate(names, start=1)), f"print {' '.join(names)}"]
    values = read_values(simulate(bench.kit.name, folder, *corner, body, control, OFF_OPTIONS), names)
    return [{"process": corner[0], "temp_c": corner[1], "vds_v": vds, "w_um": OFF_WIDTH, "l_um": length,
             "i_off_a_per_um": off_current(values[name], OFF_WIDTH, f"off current at L = {length:g} um")}
            for name, length in zip(names, lengths)]


def cox_run(bench: Bench, folder: Path) -> float:
    """Cox from the gate capacitance of two long devices in strong inversion, by AC at Vds = 0."""
    body = [bench.rail()]
    for k, length in enumerate(COX_LENGTHS, start=1):
        body += [bench.source(f"Vg{k}", f"g{k}", bench.vdd, ac=True),
                 bench.device(f"{k}", "s", f"g{k}", COX_WIDTH, length)]
    control = [f"ac lin 1 {COX_FREQUENCY:g} {COX_FREQUENCY:g}", "let ig1 = imag(i(vg1))", "let ig2 = imag(i(vg2))",
               "print ig1 ig2"]
    values = read_values(simulate(bench.kit.name, folder, *TYPICAL, body, control), ["ig1", "ig2"])
    short, long = (capacitance(values[f"ig{k}"], COX_FREQUENCY, f"gate of L = {length:g} um")
                   for k, length in enumerate(COX_LENGTHS, start=1))
    value = (long - short) / (COX_WIDTH * (COX_LENGTHS[1] - COX_LENGTHS[0]) * 1e-12)
    if value <= 0:
        raise CharacteriseError(f"the gate capacitance falls from L = {COX_LENGTHS[0]:g} um to {COX_LENGTHS[1]:g} um")
    return value


def junction_run(bench: Bench, folder: Path) -> dict:
    """Drain capacitance at zero bias, by AC, of three devices that differ only in drain area and perimeter."""
    width, length = JUNCTION_SIZE
    body = [bench.rail()]
    for k, (area, perimeter) in enumerate(JUNCTION_DIFFUSIONS, start=1):
        body += [bench.source(f"Vd{k}", f"d{k}", 0, ac=True),
                 bench.device(f"{k}", f"d{k}", "s", width, length, area, perimeter)]
    names = [f"id{k}" for k in range(1, len(JUNCTION_DIFFUSIONS) + 1)]
    control = [f"ac lin 1 {JUNCTION_FREQUENCY:g} {JUNCTION_FREQUENCY:g}",
               *(f"let {name} = imag(i(vd{k}))" for k, name in enumerate(names, start=1)), f"print {' '.join(names)}"]
    values = read_values(simulate(bench.kit.name, folder, *TYPICAL, body, control), names)
    return junction(*(capacitance(values[name], JUNCTION_FREQUENCY, f"drain {name}") for name in names))


def noise_run(bench: Bench, folder: Path, vgs: float) -> dict:
    """Input-referred noise of one device at |Vgs| with its drain held at VDD/2 through a current meter."""
    width, length = FLICKER_SIZE
    body = [bench.rail(), bench.source("Vgs", "g", vgs, ac=True), bench.source("Vds", "dd", bench.vdd / 2),
            "Vmeter dd d dc 0", bench.device("1", "d", "g", width, length), "Hout out 0 Vmeter 1k"]
    control = ["op", "let id = abs(i(vmeter))", "print id",
               f"noise v(out) Vgs dec 1 {FLICKER_FREQUENCY:g} {WHITE_FREQUENCY:g}", "setplot noise1",
               "wrdata noise.dat inoise_spectrum"]
    log = simulate(bench.kit.name, folder, *TYPICAL, body, control)
    current = read_values(log, ["id"])["id"]
    table = read_table(folder / "noise.dat", ["inoise_spectrum"])
    result = flicker(table["scale"], table["inoise_spectrum"], width, length)
    return {"w_um": width, "l_um": length, "id_a": current, "vgs_v": vgs, "vds_v": bench.vdd / 2, **result}


def mismatch_run(bench: Bench, folder: Path) -> dict:
    """Pairs of every size in MISMATCH_SIZES drawn from the mismatch models, swept at |Vds| = MISMATCH_VDS."""
    body, names = [bench.rail(), bench.source("Vgs", "g", 0)], []
    for size, (width, length) in enumerate(MISMATCH_SIZES):
        for k in range(2 * MISMATCH_SAMPLES):
            name = f"{size}_{k}"
            body += [bench.source(f"Vd{name}", f"d{name}", MISMATCH_VDS),
                     bench.device(name, f"d{name}", "g", width, length)]
            names.append(f"i(vd{name})")
    control = [f"dc Vgs 0 {bench.vdd:g} {SWEEP_STEP:g}", f"wrdata sweep.dat {' '.join(names)}"]
    simulate(bench.kit.name, folder, "mismatch", TYPICAL[1], body, control)
    table = read_table(folder / "sweep.dat", names)

    sizes = []
    for size, (width, length) in enumerate(MISMATCH_SIZES):
        extracted = [max_gm_threshold(table["scale"], -table[f"i(vd{size}_{k})"], MISMATCH_VDS)
                     for k in range(2 * MISMATCH_SAMPLES)]
        sizes.append(pelgrom([vth for vth, _ in extracted], [gm for _, gm in extracted], width, length))
    return {"samples": MISMATCH_SAMPLES, "seed": SEED, "vds_v": MISMATCH_VDS, "sizes": sizes,
            "a_vt_mv_um": root_mean_square([size["a_vt_mv_um"] for size in sizes]),
            "a_beta_pct_um": root_mean_square([size["a_beta_pct_um"] for size in sizes])}


def root_mean_square(values: list[float]) -> float:
    return math.sqrt(sum(value ** 2 for value in values) / len(values))


# one kit

def characterise(kit_name: str, runs: Path, jobs: int = 2) -> dict:
    kit = kits.load(kit_name)
    if runs.resolve().is_relative_to(ROOT):
        raise CharacteriseError(f"the run folder {runs} lies inside the repository")
    benches = {kind: Bench(kit, kind) for kind in ("nmos", "pmos")}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = {}
        for kind, bench in benches.items():
            started[kind] = {
                "tt": pool.submit(sweep_run, bench, runs / f"{kind}_sweep_tt", TYPICAL),
                "ss": pool.submit(sweep_run, bench, runs / f"{kind}_sweep_ss", SLOW_COLD),
                "off_tt": pool.submit(off_run, bench, runs / f"{kind}_off_tt", TYPICAL, kit.vdd),
                "off_ff": pool.submit(off_run, bench, runs / f"{kind}_off_ff", FAST_HOT, FAST_SUPPLY * kit.vdd),
                "cox": pool.submit(cox_run, bench, runs / f"{kind}_cox"),
                "junction": pool.submit(junction_run, bench, runs / f"{kind}_junction"),
                "mismatch": pool.submit(mismatch_run, bench, runs / f"{kind}_mismatch"),
            }
        devices, noise = {}, {}
        for kind, bench in benches.items():
            typical = started[kind]["tt"].result()
            bias = rising_crossing(typical["vgs"], np.log(positive(typical["currents"][-1], "inversion sweep")),
                                   math.log(FLICKER_CURRENT))
            noise[kind] = pool.submit(noise_run, bench, runs / f"{kind}_noise", bias)
        for kind, bench in benches.items():
            figures = {name: future.result() for name, future in started[kind].items()}
            points = []
            for (process, temp), sweep in ((TYPICAL, figures["tt"]), (SLOW_COLD, figures["ss"])):
                for (width, length), current in list(zip(sweep["sizes"], sweep["currents"]))[:-1]:
                    points.append({"process": process, "temp_c": temp, "w_um": width, "l_um": length,
                                   "vds_v": kit.vdd / 2,
                                   "vth_v": constant_current_threshold(sweep["vgs"], current, width, length)})
            width, length = INVERSION_SIZE
            curve = inversion(figures["tt"]["vgs"], figures["tt"]["currents"][-1], width, length, TYPICAL[1])
            devices[kind] = {
                "model": bench.model,
                "vth": points,
                "off": figures["off_tt"] + figures["off_ff"],
                "inversion": {"w_um": width, "l_um": length, "vds_v": kit.vdd / 2, **curve},
                "cox_f_per_m2": figures["cox"],
                "junction": figures["junction"],
                "flicker": noise[kind].result(),
                "mismatch": figures["mismatch"],
            }
    return devices


def document(kit_name: str, devices: dict) -> dict:
    kit = kits.load(kit_name)
    setup = setup_of(kit_name)
    return {
        "kit": kit_name,
        "generated_by": f"python -m bobfront.sizing.characterise --kit {kit_name}",
        "generated": "Made by ngspice runs of the kit's own models. Run the command again rather than edit it.",
        "ngspice": ngspice_version(),
        "models": f"{kit.pdk}, {setup.models}",
        "corner": {"process": TYPICAL[0], "temp_c": TYPICAL[1], "vdd_v": kit.vdd,
                   "vth_also_at": {"process": SLOW_COLD[0], "temp_c": SLOW_COLD[1]},
                   "off_also_at": {"process": FAST_HOT[0], "temp_c": FAST_HOT[1], "vdd_v": FAST_SUPPLY * kit.vdd}},
        "units": "sizes in um, currents in A and off currents in A per um of width, gm/Id in 1/V, "
                 "capacitances in F/m² and F/m, noise in V²/Hz, A_VT in mV·um, A_beta in %·um",
        "methods": {
            "vth": f"constant current, |Id| = {VTH_CURRENT * 1e9:g} nA × W/L at |Vds| = VDD/2 and Vsb = 0",
            "off": f"|Id| / W at Vgs = 0, |Vds| = VDD and Vsb = 0, of W = {OFF_WIDTH:g} um devices at "
                   f"L = {' and '.join(f'{length:g}' for length in setup.lengths)} um, by an operating point with "
                   f"gmin = {OFF_GMIN:g} S. Id is the whole drain current, channel and drain junction alike. "
                   f"At {TYPICAL[0]} and {TYPICAL[1]:g} °C, and at {FAST_HOT[0]} and {FAST_HOT[1]:g} °C "
                   f"with VDD + {(FAST_SUPPLY - 1) * 100:.0f} %. The models' leakage per um changes with W, so the "
                   f"figure holds at W = {OFF_WIDTH:g} um only",
            "inversion": "gm/Id = d ln|Id| / d|Vgs| of a DC sweep at |Vds| = VDD/2. Its peak is the weak-inversion "
                         "value and gives n = 1/(UT·gm/Id). I_spec per square is half the current density at which "
                         "gm/Id falls to half its peak (IC = 2 in the EKV charge model). Table columns are "
                         "Id/(W/L), IC, gm/Id and |Vgs|",
            "cox": f"AC gate current at {COX_FREQUENCY / 1e3:g} kHz with |Vgs| = VDD and Vds = 0, "
                   f"from the difference of W = {COX_WIDTH:g} um devices at L = {COX_LENGTHS[0]:g} "
                   f"and {COX_LENGTHS[1]:g} um, which cancels overlap and fringe",
            "junction": f"AC drain current at {JUNCTION_FREQUENCY / 1e6:g} MHz at zero bias with the gate off, "
                        f"from three W/L = {JUNCTION_SIZE[0]:g}/{JUNCTION_SIZE[1]:g} devices with (ad um², pd um) = "
                        + ", ".join(f"({area:g}, {perimeter:g})" for area, perimeter in JUNCTION_DIFFUSIONS)
                        + ". The perimeter figure is per metre of pd",
            "flicker": f"input-referred noise of .noise at {FLICKER_FREQUENCY / 1e3:g} kHz less the white floor at "
                       f"{WHITE_FREQUENCY / 1e6:g} MHz, "
                       f"at |Id| = {FLICKER_CURRENT * 1e6:g} uA and |Vds| = VDD/2. kf = Svg × W × L × f, "
                       "and slope is the decade fall from 1 kHz to 10 kHz",
            "mismatch": f"{MISMATCH_SAMPLES} pairs of each size from the mismatch models with seed {SEED}, swept at "
                        f"|Vds| = {MISMATCH_VDS * 1e3:g} mV. Vth is the linear extrapolation at peak gm and beta "
                        "goes as the peak gm. A = sigma of the pair difference × sqrt(W·L), and the device "
                        "figure is the root mean square over the sizes",
        },
        "devices": devices,
    }


def ngspice_version() -> str:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on the PATH")
    result = subprocess.run([ngspice, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise CharacteriseError("ngspice --version names no version")
    return found[0]


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def dumps(data: dict) -> str:
    text = json.dumps(rounded(data), indent=2, ensure_ascii=False)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + " ".join(match[1].split()) + "]", text) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bobfront.sizing.characterise", description=__doc__)
    parser.add_argument("--kit", required=True, choices=sorted(SETUPS))
    parser.add_argument("--out", type=Path)
    parser.add_argument("--runs", type=Path, help=f"run folder (default {RUNS}/KIT)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    out = arguments.out or DATA / f"{arguments.kit}.json"
    runs = arguments.runs or RUNS / arguments.kit
    start = time.monotonic()
    try:
        data = document(arguments.kit, characterise(arguments.kit, runs, arguments.jobs))
    except (CharacteriseError, kits.KitError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dumps(data))
    print(f"wrote {out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
