# ==============================================================================
# test_layers.py    blocks and primitives import nothing from design
# ==============================================================================

import ast
from importlib.util import resolve_name

import pytest

from conftest import ROOT

LOWER  = ("blocks", "primitives")
DESIGN = "kotori_cells.design"


def lower_modules():
    """(path, package) of every module below blocks/ and primitives/."""
    for folder in LOWER:
        for path in sorted((ROOT / "kotori_cells" / folder).rglob("*.py")):
            yield path, ".".join(path.relative_to(ROOT).parts[:-1])


def in_design(name):
    return name == DESIGN or name.startswith(DESIGN + ".")


def design_imports(source, package, filename="<source>"):
    """(line, module) of each import in the source that reaches the design package."""
    found = []
    for node in ast.walk(ast.parse(source, filename)):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = resolve_name("." * node.level + (node.module or ""), package)
            targets = [base] + [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        hits = [target for target in targets if in_design(target)]
        if hits:
            found.append((node.lineno, hits[0]))
    return found


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------

def test_lower_layers_import_nothing_from_design():
    modules = list(lower_modules())
    assert (ROOT / "kotori_cells" / "blocks" / "capsense_amp" / "sizing.py",
            "kotori_cells.blocks.capsense_amp") in modules

    found = {}
    for path, package in modules:
        hits = design_imports(path.read_text(), package, str(path))
        if hits:
            found[str(path.relative_to(ROOT))] = hits
    assert found == {}


# ------------------------------------------------------------------------------
# Checker
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("source, package, expected", [
    ("from ...design import gmid\n", "kotori_cells.blocks.capsense_amp", [(1, "kotori_cells.design")]),
    ("def stage1_sizes():\n    from ...design.gmid import size_stage1\n", "kotori_cells.blocks.capsense_amp",
     [(2, "kotori_cells.design.gmid")]),
    ("from ... import design\n", "kotori_cells.blocks.capsense_amp", [(1, "kotori_cells.design")]),
    ("from .. import sim, design\n", "kotori_cells.primitives", [(1, "kotori_cells.design")]),
    ("from kotori_cells.design import gmid\n", "kotori_cells.blocks", [(1, "kotori_cells.design")]),
    ("import math\nimport kotori_cells.design.gmid as estimate\n", "kotori_cells.primitives",
     [(2, "kotori_cells.design.gmid")]),
])
def test_design_import_is_caught(source, package, expected):
    assert design_imports(source, package) == expected


@pytest.mark.parametrize("source, package", [
    ("from ... import gmid\n", "kotori_cells.blocks.capsense_amp"),
    ("from ...primitives.base import Primitive\nfrom . import sizing\n", "kotori_cells.blocks.capsense_amp"),
    ("from .. import pdk\n", "kotori_cells.primitives"),
    ("import kotori_cells.designs\n", "kotori_cells.blocks"),
])
def test_other_imports_pass(source, package):
    assert design_imports(source, package) == []


@pytest.mark.parametrize("source", [
    "from ...design import (gmid\n",
    "def stage1_sizes(:\n    return None\n",
])
def test_garbled_source_fails(source):
    with pytest.raises(SyntaxError):
        design_imports(source, "kotori_cells.blocks.capsense_amp")
