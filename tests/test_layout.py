import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "wirereduce"
TOP = ("cli", "bench", "rail", "report", "awe_study", "orders", "currents", "segments_check")
LOWER = ("reduce", "sim", "nets", "kit", "char")


def imported(path: Path) -> set[str]:
    """Modules of the package a file imports, as dotted names below `wirereduce`."""
    tree = ast.parse(path.read_text(), filename=str(path))
    package = path.relative_to(PACKAGE.parent).with_suffix("").parts[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = list(package[:len(package) - node.level + 1])
            elif node.module and node.module.split(".")[0] == "wirereduce":
                base = []
            else:
                continue
            parts = base + (node.module.split(".") if node.module else [])
            for alias in node.names:
                found.add(".".join(parts + [alias.name]))
                found.add(".".join(parts))
        elif isinstance(node, ast.Import):
            found.update(a.name for a in node.names if a.name.split(".")[0] == "wirereduce")
    return {name for name in found if name.startswith("wirereduce")}


def test_imported_reads_relative_and_absolute_forms(tmp_path):
    below = PACKAGE / "reduce" / "prima.py"
    names = imported(below)
    assert "wirereduce.mna" in names and "wirereduce.reduce.model" in names


@pytest.mark.parametrize("path", sorted(PACKAGE.rglob("*.py")), ids=lambda p: str(p.relative_to(PACKAGE)))
def test_no_module_imports_the_command_line(path):
    names = imported(path)
    assert not any(n == "wirereduce.cli" or n.startswith("wirereduce.cli.") for n in names), path


@pytest.mark.parametrize("folder", LOWER)
def test_lower_packages_take_nothing_from_the_top(folder):
    bad = []
    for path in sorted((PACKAGE / folder).rglob("*.py")):
        for name in imported(path):
            if any(name == "wirereduce." + top or name.startswith("wirereduce.%s." % top) for top in TOP):
                bad.append("%s imports %s" % (path.relative_to(PACKAGE), name))
    assert not bad, bad


def test_awe_and_its_macromodels_do_not_import_each_other():
    assert "wirereduce.reduce.macromodel" not in imported(PACKAGE / "reduce" / "awe.py")
