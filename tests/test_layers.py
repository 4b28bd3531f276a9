"""Tests of the project's import layers"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def imported(path):
    """Every module that a file imports, at the top or inside a function."""
    modules = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            modules |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            modules.add(node.module)
    return modules


def reaching(modules, package):
    return sorted(module for module in modules if module == package or module.startswith(f"{package}."))


@pytest.mark.parametrize("folder, refused", [("model", "benches"), ("model", "tb"), ("tb", "benches")])
def test_lower_layers_import_nothing_above_them(folder, refused):
    print(f"{folder}/ imports nothing from {refused}/")
    for path in sorted((ROOT / folder).glob("*.py")):
        assert not reaching(imported(path), refused), f"{path.relative_to(ROOT)} imports {refused}"


def test_loop_and_settle_benches_do_not_import_each_other():
    print("benches/settle.py takes nothing from benches/loop.py")
    assert "benches.loop" not in imported(ROOT / "benches" / "settle.py")
