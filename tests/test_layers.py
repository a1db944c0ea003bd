import ast
from pathlib import Path

import pytest

from bobfront import ROOT

# Lower layers never import higher ones, and two packages on one layer never import each other.
LAYERS = {
    "bobfront": 0,
    "bobfront.geometry": 1,
    "bobfront.kits": 1,
    "bobfront.magic": 2,
    "bobfront.primitives": 2,
    "bobfront.sizing": 2,
    "bobfront.cells": 3,
    "bobfront.checks": 4,
    "bobfront.netlist": 4,
    "bobfront.build": 5,
    "bobfront.studies": 6,
}


def module_name(path: Path, package: Path) -> str:
    parts = list(path.relative_to(package.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def group(module: str, attribute: bool = False) -> str:
    """The entry of LAYERS that holds module, the longest dotted prefix that it names. The
    package's own __init__ holds only itself, and with attribute also a name that it defines."""
    parts = module.split(".")
    if len(parts) == 1 or (attribute and len(parts) == 2 and ".".join(parts) not in LAYERS):
        if parts[0] in LAYERS:
            return parts[0]
    for end in range(len(parts), 1, -1):
        name = ".".join(parts[:end])
        if name in LAYERS:
            return name
    raise ValueError(f"{module} lies in no layer")


def imported(path: Path, package_name: str) -> set[str]:
    tree = ast.parse(path.read_text(), filename=str(path))
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names.add(node.module)
            names |= {f"{node.module}.{alias.name}" for alias in node.names}
    return {name for name in names if name == package_name or name.startswith(package_name + ".")}


def back_edges(package: Path) -> list[str]:
    """Imports that run sideways or up the layers, as 'importer -> imported' lines."""
    found = []
    for path in sorted(package.rglob("*.py")):
        importer = module_name(path, package)
        source = group(importer)
        for name in sorted(imported(path, package.name)):
            target = group(name, attribute=True)
            if target == source or target == package.name:
                continue
            if LAYERS[target] >= LAYERS[source]:
                found.append(f"{importer} -> {name}")
    return found


def test_the_library_imports_only_downwards():
    assert back_edges(ROOT / "bobfront") == []


def test_every_module_has_a_layer():
    for path in (ROOT / "bobfront").rglob("*.py"):
        group(module_name(path, ROOT / "bobfront"))


def write_package(root: Path, files: dict) -> Path:
    package = root / "bobfront"
    for name, text in files.items():
        path = package / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return package


def test_an_import_up_the_layers_is_found(tmp_path):
    package = write_package(tmp_path, {
        "__init__.py": "",
        "sizing/__init__.py": "",
        "sizing/frontend.py": "from bobfront.cells.sizes import sizes\n",
        "cells/__init__.py": "",
        "cells/sizes.py": "from bobfront.sizing.frontend import size\n",
    })
    assert back_edges(package) == ["bobfront.sizing.frontend -> bobfront.cells.sizes",
                                   "bobfront.sizing.frontend -> bobfront.cells.sizes.sizes"]


def test_a_sideways_import_is_found(tmp_path):
    package = write_package(tmp_path, {
        "__init__.py": "",
        "sizing/__init__.py": "import bobfront.primitives.ring\n",
        "primitives/__init__.py": "",
        "primitives/ring.py": "",
    })
    assert back_edges(package) == ["bobfront.sizing -> bobfront.primitives.ring"]


def test_a_module_outside_every_layer_fails(tmp_path):
    package = write_package(tmp_path, {"__init__.py": "", "stray/__init__.py": ""})
    with pytest.raises(ValueError, match="bobfront.stray lies in no layer"):
        back_edges(package)


def test_a_garbled_module_fails(tmp_path):
    package = write_package(tmp_path, {"__init__.py": "", "sizing/__init__.py": "from bobfront import (\n"})
    with pytest.raises(SyntaxError):
        back_edges(package)
