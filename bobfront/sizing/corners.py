"""Gate voltage against current density of both device types at every locked corner, for the sizing code."""

from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bobfront import ROOT, kits
from bobfront.sizing import characterise
from bobfront.sizing.characterise import CharacteriseError

DATA = ROOT / "bobfront/sizing/data"
RUNS = Path("/tmp/charz_corners")
COMMAND = "python -m bobfront.sizing.corners --kit"

WIDTH = 2.0
LENGTHS = {"sky130": (0.15, 0.18, 0.3, 0.6, 1.0, 2.0), "sg13g2": (0.13, 0.18, 0.3, 0.6, 1.0, 2.0)}
# source-body voltages, as a fraction of the supply: the pair's well on VDD and the clamp's
# source at OUT both sit well above their body
BODY = (0.0, 1 / 3)
STEP = 0.005
# the table starts where the current is this many times its least, clear of junction leakage
# and GIDL; SG13G2's nfets leak enough at Vgs = 0 that the characterisation's margin of 100 would
# cut off their weak inversion
FLOOR_MARGIN = 10
# densities in A per square, four points a decade
DECADES = (-12, -4)
POINTS_PER_DECADE = 4


def locked_corners(kit_name: str) -> list[dict]:
    path = ROOT / "signoff" / f"frontend_{kit_name}.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners of {kit_name} from {path}: {error}") from None
    corners = data.get("corner", [])
    if not corners:
        raise CharacteriseError(f"{path} has no corners")
    try:
        return [{"name": c["name"], "process": c["process"], "temp_c": float(c["temp"]), "vdd_v": float(c["vdd"])}
                for c in corners]
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"a corner of {path} lacks {error}") from None


def densities() -> list[float]:
    low, high = DECADES
    return [10 ** (k / POINTS_PER_DECADE) for k in range(low * POINTS_PER_DECADE, high * POINTS_PER_DECADE + 1)]


def table(vgs: np.ndarray, current: np.ndarray, length: float) -> list:
    """|Vgs| at each density of densities() that the sweep reaches, as [density, vgs] pairs."""
    current = characterise.positive(current, "corner sweep")
    # junction leakage and GIDL set the least current, which the table must stay clear of
    start = int(np.argmax(current >= FLOOR_MARGIN * current.min()))
    vgs, current = vgs[start:], current[start:]
    if start == 0 or len(current) < 5:
        raise CharacteriseError(f"the corner sweep does not rise {FLOOR_MARGIN} times above its least current")
    if np.any(np.diff(current) <= 0):
        raise CharacteriseError("the drain current does not rise all along the corner sweep")
    density = current * length / WIDTH
    low, high = density[0], density[-1]
    return [[point, float(np.interp(math.log(point), np.log(density), vgs))]
            for point in densities() if low <= point <= high]


def sweep(kit_name: str, corner: dict, kind: str, length: float, body: float, runs: Path) -> tuple[list, float]:
    """The table of one device at one corner, and its off current per micrometre with the supply across it."""
    kit = kits.load(kit_name)
    bench = characterise.Bench(kit, kind)
    vdd = corner["vdd_v"]
    folder = runs / kit_name / corner["name"] / f"{kind}_l{length:g}_b{body:.2f}"
    # body below the source by the body voltage, drain at half the supply
    bulk = "b"
    unit = kit.spice["unit"]
    device = (f"{kit.spice['prefix']}m1 d g s {bulk} {bench.model} w={WIDTH:g}{unit} l={length:g}{unit}")
    source_body = body * vdd
    body_line = (f"Vbody {bulk} s dc {-source_body:.6g}" if kind == "nmos" else f"Vbody {bulk} s dc {source_body:.6g}")
    lines = [bench.rail(), bench.source("Vd", "d", vdd / 2), bench.source("Vg", "g", 0.0), body_line, device]
    control = [f"dc Vg 0 {vdd:.6g} {STEP:g}", "let id = abs(i(Vd))", "wrdata sweep.dat id",
               f"alter Vd dc = {vdd:.6g}", "alter Vg dc = 0", "op", "let ioff = abs(i(Vd))", "print ioff"]
    section = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}[corner["process"]]
    log = characterise.simulate(kit_name, folder, section, corner["temp_c"], lines, control,
                                options=characterise.OFF_OPTIONS)
    columns = characterise.read_table(folder / "sweep.dat", ["id"])
    off = characterise.off_current(characterise.read_values(log, ["ioff"])["ioff"], WIDTH, f"{folder}")
    return table(columns["scale"], columns["id"], length), off


def measure(kit_name: str, jobs: int, runs: Path) -> dict:
    corners = locked_corners(kit_name)
    tasks = [(corner, kind, length, body) for corner in corners for kind in ("nmos", "pmos")
             for length in LENGTHS[kit_name] for body in BODY]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: sweep(kit_name, *task, runs), tasks))
    data = {"kit": kit_name, "generated_by": f"{COMMAND} {kit_name}",
            "generated": "Made by ngspice runs of the kit's own models. Run the command again rather than edit it.",
            "width_um": WIDTH, "vds": "half the corner's supply; off currents at the whole supply", "body_fraction_of_vdd": list(BODY),
            "corners": {}}
    for (corner, kind, length, body), (points, off) in zip(tasks, results):
        entry = data["corners"].setdefault(corner["name"], {key: corner[key] for key in ("process", "temp_c", "vdd_v")})
        entry.setdefault(kind, {}).setdefault(f"{length:g}", {})[f"{body:.2f}"] = points
        if body == 0:
            entry.setdefault(f"{kind}_off_a_per_um", {})[f"{length:g}"] = off
    return data


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def dump(data: dict) -> str:
    """JSON with one line for each corner, so that a new run reads as a short diff."""
    head = json.dumps({key: value for key, value in data.items() if key != "corners"}, indent=1)
    corners = ",\n".join(f'  "{name}": {json.dumps(entry, separators=(",", ":"))}'
                          for name, entry in data["corners"].items())
    return head[:-2] + ',\n "corners": {\n' + corners + "\n }\n}\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bobfront.sizing.corners", description=__doc__)
    parser.add_argument("--kit", required=True, choices=sorted(characterise.SETUPS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=DATA)
    args = parser.parse_args(argv)
    try:
        data = measure(args.kit, args.jobs, args.runs)
    except (CharacteriseError, kits.KitError) as error:
        print(f"corner tables failed: {error}", file=sys.stderr)
        return 1
    path = args.out / f"{args.kit}_corners.json"
    path.write_text(dump(rounded(data)))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
