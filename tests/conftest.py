# ==============================================================================
# conftest.py    shared fixtures and layout queries for the tests
# ==============================================================================

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"

# SG13G2 layer numbers are written out here so that a wrong entry in
# pdk.LAYERS is caught.
ACTIV       = (1, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
PSD         = (14, 0)
NWELL       = (31, 0)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

@pytest.fixture
def empty_home(tmp_path_factory):
    return tmp_path_factory.mktemp("home")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.fixture(scope="session", autouse=True)
def isolated_environment(tmp_path_factory):
    # The machine's PDK variable names another kit, which the run-time
    # .spiceinit must not depend on, so every test runs with a wrong one.
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home_all")))
        patch.setenv("PDK", "nokit")
        yield


# ------------------------------------------------------------------------------
# Scripts and decks
# ------------------------------------------------------------------------------

# ngspice notes of an op that fell back from plain Newton iteration
FALLBACK_NOTES = [
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting source stepping",
    "Note: Transient op started",
]

def load_script(name):
    """A module of scripts/, loaded from its file as the Makefile runs it."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def statements(netlist):
    """Netlist lines with '+' continuations joined, comments dropped."""
    joined = []
    for line in netlist.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def with_corner(deck, header):
    """The deck with `header` placed right after its title line."""
    title, rest = deck.split("\n", 1)
    return f"{title}\n{header}{rest}"


# ------------------------------------------------------------------------------
# Layout queries
# ------------------------------------------------------------------------------

def merged(layout, cell, layer, flat=True):
    index = layout.layer(*layer)
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(shapes).merged()


def polygons(region):
    return list(region.each())


def hole_box(polygon, index=0):
    return db.Polygon(list(polygon.each_point_hole(index))).bbox()


def ring_boxes(region):
    """Outer and hole boxes of a region that must be one closed ring."""
    found = polygons(region)
    assert len(found) == 1, f"expected one ring polygon, found {len(found)}"
    ring = found[0]
    assert ring.holes() == 1, f"expected one hole, found {ring.holes()}"
    return ring.bbox(), hole_box(ring)


def margins(outer, inner):
    """Distances from each edge of `inner` out to `outer` (left, bottom, right, top)."""
    return (inner.left - outer.left, inner.bottom - outer.bottom,
            outer.right - inner.right, outer.top - inner.top)


def texts(layout, cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return found


def folder_names(folder):
    return sorted(path.name for path in Path(folder).iterdir())


def refused(build, start, *fragments):
    with pytest.raises(ValueError) as caught:
        build()
    message = str(caught.value)
    assert message.startswith(start), message
    for fragment in fragments:
        assert fragment in message, message
    return message
