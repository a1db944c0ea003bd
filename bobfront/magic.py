"""Magic Tcl writer and batch runner."""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from bobfront.geometry import Layout, Rect
from bobfront.kits import Kit

DONE = "BOBFRONT-DONE"
FAILED = "BOBFRONT-ERROR"

# Contacts go last, because painting a contact over the layers it joins keeps the
# contact, while painting a layer over a contact can split it.
PAINT_ORDER = ("nwell", "diff_n", "diff_p", "tap_n", "tap_p", "poly", "r0", "r1", "r2", "r3",
               "cont_diff_n", "cont_diff_p", "cont_tap_n", "cont_tap_p", "cont_poly",
               "v01", "v12", "v23")


class MagicError(RuntimeError):
    pass


def _um(value: int) -> str:
    return f"{value / 1000:.3f}um"


def _box(rect: Rect) -> str:
    return f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}"


def cell_tcl(layout: Layout, kit: Kit, cell: str, port_order: list[str] | None = None) -> list[str]:
    """Tcl that draws the layout as a new cell, labels its ports, and saves it."""
    known = set(PAINT_ORDER)
    unknown = sorted({r.layer for r in layout.rects} - known)
    if unknown:
        raise MagicError(f"{cell}: no paint order for layers {', '.join(unknown)}")

    lines = [f"cellname rename (UNNAMED) {cell}", "snap internal"]
    by_layer: dict[str, list[Rect]] = {}
    for rect in layout.rects:
        by_layer.setdefault(rect.layer, []).append(rect)
    for generic in PAINT_ORDER:
        rects = by_layer.get(generic, [])
        if rects:
            lines.append(f"# {generic}")
        magic_layer = kit.layer(generic) if rects else None
        for rect in rects:
            lines.append(_box(rect))
            lines.append(f"paint {magic_layer}")

    order = list(port_order or [])
    for label in layout.labels:
        if label.port and label.text not in order:
            order.append(label.text)
    lines.append("# labels")
    for label in layout.labels:
        lines.append(_box(label.rect))
        lines.append(f"label {label.text} c {kit.layer(label.rect.layer)}")
        if label.port:
            index = order.index(label.text) + 1
            lines.append(f"port make {index}")
    return lines


def write_script(layout: Layout, kit: Kit, cell: str, folder: Path, gds: bool = True,
                 port_order: list[str] | None = None) -> Path:
    body = cell_tcl(layout, kit, cell, port_order)
    body.append(f"save {cell}")
    if gds:
        body.append(f"gds write {cell}.gds")
    script = ["if {[catch {"]
    script += ["    " + line for line in body]
    script += ["} message]} {", f'    puts "{FAILED} $message"', "    quit -noprompt", "}",
               f'puts "{DONE}"', "quit -noprompt", ""]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.tcl"
    path.write_text("\n".join(script))
    return path


def run(script: Path, kit: Kit, folder: Path) -> str:
    """Runs Magic in batch on one script in its own folder, and returns its output."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    rc = kit.magic_rc.replace("$PDK_ROOT", pdk_root)
    if not Path(rc).is_file():
        raise MagicError(f"Magic start-up file {rc} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc, script.name],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{script.stem}.magic.log").write_text(output)
    if FAILED in output:
        detail = output.split(FAILED, 1)[1].strip().splitlines()[0]
        raise MagicError(f"Magic failed on {script}: {detail}")
    # Magic's GDS writer drops a contact it has no room for, and only says so in its log
    if "no room for contacts" in output.lower():
        raise MagicError(f"Magic dropped contacts while writing {script.stem}; see {folder}")
    if DONE not in output or result.returncode != 0:
        raise MagicError(f"Magic did not finish {script} (exit {result.returncode}); see {folder}")
    return output
