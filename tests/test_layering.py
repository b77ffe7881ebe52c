"""Imports of the layout generator."""
from __future__ import annotations

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ABOVE = ("ulox.cells", "ulox.array", "ulox.build", "ulox.study", "ulox.char")


def is_module(name: str) -> bool:
    path = ROOT.joinpath(*name.split("."))
    return path.is_dir() or path.with_suffix(".py").is_file()


def imported(path: Path, package: str) -> set[str]:
    """The modules a file imports, relative imports resolved, function bodies included."""
    modules = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            # Resolve the leading dots against the package
            parts = package.split(".")
            base = parts[:len(parts) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))

            # Count `from ulox import cells` as ulox.cells
            for alias in node.names:
                name = f"{module}.{alias.name}"
                modules.add(name if is_module(name) else module)
    return modules


def above(modules: set[str]) -> list[str]:
    return sorted(m for m in modules for a in ABOVE if m == a or m.startswith(a + "."))


def test_layout_imports_nothing_above_it():
    # Make sure the reader sees a known upward import
    assert above(imported(ROOT / "ulox" / "array.py", "ulox")) == ["ulox.cells"]

    # Check every module of ulox/layout
    files = sorted((ROOT / "ulox" / "layout").glob("*.py"))
    assert files
    faults = []
    for path in files:
        modules = imported(path, "ulox.layout")
        own = sorted(m for m in modules if m == "ulox" or m.startswith("ulox."))
        print(f"layering: ulox/layout/{path.name} imports {', '.join(own) or 'nothing of ulox'}")
        faults += [f"ulox/layout/{path.name} imports {m}" for m in above(modules)]

    print(f"layering: {len(files)} modules checked against {', '.join(ABOVE)}")
    assert not faults, "\n".join(faults)
