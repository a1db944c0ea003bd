"""Renders the netlists and benches and draws the layouts of one kit into build/KIT."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from bobfront import ROOT, kits, magic, netlist
from bobfront.cells import spad_frontend


def build(kit_name: str, out: Path, layout: bool = True) -> list[Path]:
    kit = kits.load(kit_name)
    made = []
    cell = out / f"{spad_frontend.CELL}.spice"
    netlist.render(ROOT / "netlists" / "spad_frontend.spice.j2", kit, cell)
    made.append(cell)
    for template in sorted((ROOT / "benches").glob("*.spice.j2")):
        deck = out / "benches" / template.name[: -len(".j2")]
        netlist.render(template, kit, deck)
        made.append(deck)
    if layout:
        drawn = spad_frontend.layout(kit)
        script = magic.write_script(drawn, kit, spad_frontend.CELL, out, port_order=spad_frontend.PORTS)
        magic.run(script, kit, out)
        made.append(out / f"{spad_frontend.CELL}.mag")
        manifest = out / f"{spad_frontend.CELL}.manifest.json"
        manifest.write_text(json.dumps({"cell": spad_frontend.CELL, "kit": kit.name, "unit": "nm",
                                        "groups": drawn.groups}, indent=1) + "\n")
        made.append(manifest)
    return made


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit", help="sky130 or sg13g2")
    parser.add_argument("--out", type=Path, help="folder (default build/KIT)")
    parser.add_argument("--no-layout", action="store_true", help="render netlists and benches only")
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build" / args.kit
    try:
        for path in build(args.kit, out, layout=not args.no_layout):
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (kits.KitError, netlist.TemplateError, magic.MagicError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
