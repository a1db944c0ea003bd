"""First-cut device sizes of the front end in nanometres, each as (kind, finger width, length, fingers).

They miss the delay row on the extracted tile, and the sizing study replaces them.
"""

from bobfront.kits import KitError

FIRST_CUT = {
    "sky130": {
        # ballast and blanking
        "MQ": ("nmos", 420, 4000, 1),
        "MQE": ("nmos", 840, 150, 1),
        "MB": ("pmos", 420, 350, 1),
        # tail and its switch
        "MT": ("pmos", 2000, 1000, 2),
        "MTE": ("pmos", 2000, 150, 1),
        # input pair and its dummies
        "MP1": ("pmos", 2000, 500, 2),
        "MP2": ("pmos", 2000, 500, 2),
        "MPD": ("pmos", 2000, 500, 1),
        # load mirror and its dummies
        "MN1": ("nmos", 420, 500, 2),
        "MN2": ("nmos", 420, 500, 2),
        "MND": ("nmos", 420, 500, 1),
        # output clamp and hysteresis
        "MC": ("nmos", 420, 150, 1),
        "MH": ("nmos", 420, 500, 2),
        # blank inverter
        "MIBP": ("pmos", 420, 150, 1),
        "MIBN": ("nmos", 420, 150, 1),
        # skewed gate and the edge inverter
        "MKP": ("pmos", 420, 150, 1),
        "MKN": ("nmos", 700, 150, 1),
        "MEP": ("pmos", 420, 150, 1),
        "MEN": ("nmos", 420, 150, 1),
        # delay chain: NAND2, inverter, NAND2, inverter
        "MD1P": ("pmos", 420, 150, 1),
        "MD1N": ("nmos", 420, 150, 1),
        "MD2P": ("pmos", 420, 700, 1),
        "MD2N": ("nmos", 420, 700, 1),
        "MD3P": ("pmos", 420, 150, 1),
        "MD3N": ("nmos", 420, 150, 1),
        "MD4P": ("pmos", 420, 700, 1),
        "MD4N": ("nmos", 420, 700, 1),
        # edge pulser NAND2
        "MSP": ("pmos", 420, 150, 1),
        "MSN": ("nmos", 1000, 150, 1),
        # latch: START = NAND(SET_B, START_B), START_B = NAND(CLK, START)
        "MLAP": ("pmos", 840, 150, 1),
        "MLAN": ("nmos", 840, 150, 1),
        "MLBP": ("pmos", 420, 150, 1),
        "MLBN": ("nmos", 420, 150, 1),
    },
}


def sizes(kit_name: str) -> dict:
    try:
        return FIRST_CUT[kit_name]
    except KeyError:
        raise KitError(f"the front end has no sizes for kit '{kit_name}' yet") from None
