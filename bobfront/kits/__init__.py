"""Process kits that the library draws for."""

from __future__ import annotations

import importlib
from dataclasses import dataclass, field


class KitError(ValueError):
    pass


KNOWN = {"sky130": "sky130", "sg13g2": "sg13g2"}


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    pdk: str
    vdd: float
    magic_tech: str
    magic_rc: str
    devices: dict
    layers: dict
    rules: dict
    routing: tuple
    vias: dict
    spice: dict = field(default_factory=dict)

    def layer(self, generic: str) -> str:
        try:
            return self.layers[generic]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{generic}'") from None

    def rule(self, name: str) -> int:
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def device(self, kind: str) -> str:
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"kit {self.name} has no device '{kind}'") from None

    def check_size(self, kind: str, w: int, l: int) -> None:
        """Refuses a device below the kit's minimum width or length (nanometres)."""
        wmin = self.rule(f"{kind}_w_min")
        lmin = self.rule(f"{kind}_l_min")
        if w < wmin:
            raise KitError(f"{kind} width {w} nm is below the {self.name} minimum of {wmin} nm")
        if l < lmin:
            raise KitError(f"{kind} length {l} nm is below the {self.name} minimum of {lmin} nm")
        grid = self.rule("grid")
        if w % grid:
            raise KitError(f"{kind} width {w} nm is off the {grid} nm grid of {self.name}")
        # the gate is drawn about its centre, which must stay on the grid too
        if l % (2 * grid):
            raise KitError(f"{kind} length {l} nm is not a multiple of {2 * grid} nm on {self.name}")


def load(name: str) -> Kit:
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KNOWN))}")
    try:
        module = importlib.import_module(f"bobfront.kits.{KNOWN[name]}")
    except ModuleNotFoundError as error:
        raise KitError(f"the data of kit '{name}' is missing ({error.name})") from None
    kit = getattr(module, "KIT", None)
    if not isinstance(kit, Kit):
        raise KitError(f"the data of kit '{name}' defines no KIT")
    return kit
