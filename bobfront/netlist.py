"""Renders the Jinja2 netlist and bench templates for a kit."""

from __future__ import annotations

from pathlib import Path

import jinja2

from bobfront.cells.sizes import sizes
from bobfront.kits import Kit

class TemplateError(RuntimeError):
    pass


def _number(nm: int) -> str:
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text


def device_line(kit: Kit, table: dict, name: str, d: str, g: str, s: str, b: str,
                size: str | None = None) -> str:
    key = size or name
    if key not in table:
        raise TemplateError(f"no size for {key} on {kit.name}")
    kind, w, l, fingers = table[key]
    kit.check_size(kind, w, l)
    unit = kit.spice["unit"]
    line = f"{kit.spice['prefix']}{name} {d} {g} {s} {b} {kit.device(kind)} w={_number(w)}{unit} l={_number(l)}{unit}"
    if fingers > 1:
        line += f" m={fingers}"
        if "mismatch_fingers" in kit.spice:
            line += f" {kit.spice['mismatch_fingers']}={fingers}"
    return line


def render(template: Path, kit: Kit, out: Path | None = None, **values) -> str:
    """Renders one template for a kit; an undefined name in the template is an error."""
    template = Path(template)
    if not template.is_file():
        raise TemplateError(f"template {template} is missing")
    table = values.pop("sizes", None) or sizes(kit.name)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(template.parent)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

    def dev(name, d, g, s, b, size=None):
        return device_line(kit, table, name, d, g, s, b, size)

    try:
        text = env.get_template(template.name).render(kit=kit, dev=dev, **values)
    except jinja2.UndefinedError as error:
        raise TemplateError(f"{template}: {error}") from None
    if out is not None:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return text
