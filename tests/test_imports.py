import ast
import functools
from pathlib import Path

import pytest

SOURCE = Path(__file__).parents[1] / "src"
PACKAGE = SOURCE / "diggmid"

# top layer first; a module may import its own layer and any layer below it
LAYERS = ("cli", "checks", "sizing", "layout", "netlist", "analysis", "gmid", "ground")
GROUND = ("__init__", "pdk", "topology", "spice", "design")

# Upward imports that are still in the tree. Each one is reported as an expected failure of its own, and that
# test fails once the import is gone, so the entry must then be deleted here.
KNOWN = {
    ("diggmid.layout.resistor", "diggmid.sizing.reference"):
        "build_chain reads the sized reference through sizing.reference until design files have one reader",
    ("diggmid.layout.single", "diggmid.sizing.reference"):
        "the single rows read the sized reference through sizing.reference until design files have one reader",
}


def module_name(path):
    parts = path.relative_to(SOURCE).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def is_module(name):
    path = SOURCE.joinpath(*name.split("."))
    return path.with_suffix(".py").is_file() or (path / "__init__.py").is_file()


def layer(name):
    top = (name.split(".")[1:] or ["__init__"])[0]
    if top in GROUND:
        return LAYERS.index("ground")
    assert top in LAYERS, f"{name} is in no layer; give it one in tests/test_imports.py"
    return LAYERS.index(top)


def imported(path):
    """The package's modules that a file imports, at its top or inside a function."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            source = node.module or ""
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                source = ".".join(base + ([node.module] if node.module else []))
            for alias in node.names:
                found.add(f"{source}.{alias.name}" if is_module(f"{source}.{alias.name}") else source)
    return {item for item in found if item.split(".")[0] == "diggmid"}


@functools.cache
def upward():
    found = set()
    for path in sorted(PACKAGE.rglob("*.py")):
        name = module_name(path)
        found.update((name, target) for target in imported(path) if layer(target) < layer(name))
    return found


def test_every_module_has_a_layer():
    for path in PACKAGE.rglob("*.py"):
        layer(module_name(path))


def test_imports_go_down_the_layers():
    found = sorted(upward() - KNOWN.keys())
    assert not found, "upward imports: " + ", ".join(f"{name} imports {target}" for name, target in found)


@pytest.mark.parametrize("pair", [pytest.param(pair, marks=pytest.mark.xfail(strict=True, reason=reason),
                                               id=f"{pair[0]}-{pair[1]}") for pair, reason in KNOWN.items()])
def test_known_upward_import_is_gone(pair):
    assert pair not in upward()
