# =============================================================================
# test_modules.py  Names that the package's modules take from each other
# =============================================================================

import ast
import importlib
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "sbpll"


def sibling_names(path):
    """(alias, module) of every 'from . import module [as alias]' in a file."""
    tree = ast.parse(path.read_text())
    aliases = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1 and node.module is None:
            aliases.update({name.asname or name.name: name.name for name in node.names})
    return tree, aliases


@pytest.mark.parametrize("path", sorted(PACKAGE.glob("*.py")), ids=lambda path: path.name)
def test_every_attribute_taken_from_a_sibling_module_exists(path):
    tree, aliases = sibling_names(path)
    missing = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in aliases:
            module = importlib.import_module(f"sbpll.{aliases[node.value.id]}")
            if not hasattr(module, node.attr):
                missing.append(f"{node.value.id}.{node.attr} (line {node.lineno})")
    assert not missing, f"{path.name} uses names its sibling modules lack: {', '.join(missing)}"


def test_a_missing_name_is_found(tmp_path, monkeypatch):
    fake = tmp_path / "fake.py"
    fake.write_text("from . import fit as block_fit\n\nblock_fit.divider_deck(None)\nblock_fit.measure\n")
    tree, aliases = sibling_names(fake)
    assert aliases == {"block_fit": "fit"}
    module = importlib.import_module("sbpll.fit")
    attributes = [node.attr for node in ast.walk(tree) if isinstance(node, ast.Attribute)]
    assert [name for name in attributes if not hasattr(module, name)] == ["divider_deck"]
