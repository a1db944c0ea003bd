"""Wiring capacitance budgets of the front end's fast nodes in femtofarads, per kit."""

from bobfront.kits import KNOWN, KitError

BUDGETS = {
    "sky130": {
        # comparator
        "OUT": 8.0,
        "N1": 9.5,
        "TAIL": 13.5,
        # skewed gate and pulser
        "OUT_B": 3.8,
        "SET_B": 3.5,
    },
}


def budget(kit_name: str) -> dict:
    if kit_name not in KNOWN:
        raise KitError(f"unknown kit '{kit_name}'; known kits: {', '.join(sorted(KNOWN))}")
    try:
        return BUDGETS[kit_name]
    except KeyError:
        raise KitError(f"the front end has no wiring budget for kit '{kit_name}' yet") from None
