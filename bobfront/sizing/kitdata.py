"""Device figures of a kit as the characterisation measured them, for the sizing code."""

from __future__ import annotations

import json
import math
from pathlib import Path

from bobfront.kits import KNOWN, KitError

DATA = Path(__file__).resolve().parent / "data"
COMMAND = "python -m bobfront.sizing.characterise --kit"

FIGURES = (
    ("inversion", "gm_id_weak_per_v"),
    ("inversion", "n"),
    ("inversion", "i_spec_a"),
    ("cox_f_per_m2",),
    ("junction", "area_f_per_m2"),
    ("junction", "perimeter_f_per_m"),
    ("flicker", "svg_v2_per_hz"),
    ("flicker", "kf_v2_m2"),
    ("mismatch", "a_vt_mv_um"),
    ("mismatch", "a_beta_pct_um"),
)


def load(kit_name: str, folder: Path = DATA) -> dict:
    if kit_name not in KNOWN:
        raise KitError(f"unknown kit '{kit_name}'; known kits: {', '.join(sorted(KNOWN))}")
    path = Path(folder) / f"{kit_name}.json"
    if not path.is_file():
        raise KitError(f"the device figures of kit '{kit_name}' are missing ({path}); "
                       f"make them with {COMMAND} {kit_name}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path} is not readable JSON: {error}") from None
    check(data, kit_name, path)
    return data


def check(data, kit_name: str, path: Path) -> None:
    if not isinstance(data, dict):
        raise KitError(f"{path} holds no table of figures")
    if data.get("kit") != kit_name:
        raise KitError(f"{path} holds figures of kit '{data.get('kit')}', not '{kit_name}'")
    if not str(data.get("generated_by", "")).startswith(COMMAND):
        raise KitError(f"{path} does not say that {COMMAND} made it")
    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise KitError(f"{path} has no devices")
    for kind in ("nmos", "pmos"):
        device = devices.get(kind)
        if not isinstance(device, dict):
            raise KitError(f"{path} has no {kind}")
        for keys in FIGURES:
            figure(device, keys, f"{path}: {kind}", positive=True)
        points = device.get("vth")
        if not isinstance(points, list) or not points:
            raise KitError(f"{path}: {kind} has no threshold voltages")
        for point in points:
            for key in ("l_um", "w_um", "vth_v"):
                figure(point, (key,), f"{path}: {kind} threshold", positive=True)
        records = device.get("off")
        if not isinstance(records, list) or not records:
            raise KitError(f"{path}: {kind} has no off currents")
        for record in records:
            where = f"{path}: {kind} off current"
            if not isinstance(figure(record, ("process",), where), str):
                raise KitError(f"{where}: process = {record['process']!r} is not a name")
            if not number(figure(record, ("temp_c",), where)):
                raise KitError(f"{where}: temp_c = {record['temp_c']!r} is not a number")
            for key in ("vds_v", "w_um", "l_um", "i_off_a_per_um"):
                figure(record, (key,), where, positive=True)
        rows = figure(device, ("inversion", "table"), f"{path}: {kind}")
        if not rows:
            raise KitError(f"{path}: {kind} has an empty gm/Id table")
        for row in rows:
            if (not isinstance(row, list) or len(row) != 4 or not all(number(value) for value in row)
                    or min(row[:3]) <= 0):
                raise KitError(f"{path}: {kind} has a gm/Id row {row!r}, not four numbers")


def figure(table, keys: tuple, where: str, positive: bool = False):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise KitError(f"{where} has no {'.'.join(keys)}")
        value = value[key]
    if positive and not (number(value) and value > 0):
        raise KitError(f"{where}: {'.'.join(keys)} = {value!r} is not a positive number")
    return value


def number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
