import ast
import functools
import shutil
import sys
from pathlib import Path

SOURCE = Path(__file__).parents[1] / "src"
PACKAGE = SOURCE / "diggmid"

# top layer first; a module may import its own layer and any layer below it
LAYERS = ("cli", "checks", "sizing", "layout", "netlist", "analysis", "gmid", "ground")
GROUND = ("__init__", "pdk", "topology", "spice", "design", "values")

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
    found = sorted(upward())
    assert not found, "upward imports: " + ", ".join(f"{name} imports {target}" for name, target in found)


def test_an_upward_import_is_found(tmp_path, monkeypatch):
    # a copy of the package in which the netlister reads the sizing, as layout.resistor once did
    copy = tmp_path / "src"
    shutil.copytree(SOURCE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / "diggmid" / "netlist.py"
    path.write_text("from diggmid.sizing import reference\n" + path.read_text())
    monkeypatch.setattr(sys.modules[__name__], "SOURCE", copy)
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", copy / "diggmid")
    upward.cache_clear()
    try:
        assert upward() == {("diggmid.netlist", "diggmid.sizing.reference")}
    finally:
        upward.cache_clear()
