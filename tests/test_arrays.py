# ==============================================================================
# test_arrays.py    drawn matched arrays against their schematics
# ==============================================================================

from collections import Counter
from typing import NamedTuple

import klayout.db as db
import pytest

from conftest import ACTIV, CONT, METAL1, NWELL, PSD, merged, polygons, statements, texts
from extraction import METAL3, TEXTS, extract
from kotori_cells.primitives import CascodeStack, DiffPair, GuardRingN, GuardRingP, Mirror, MosResistor
from kotori_cells.primitives.mirror import spread

GRID = 0.005
UM   = 1000


def stage1_pair():
    return DiffPair("nmos", 1.84, 0.5, 20, 2, 1)


CELLS = {
    "pair_stage1":     stage1_pair,
    "pair_p":          lambda: DiffPair("pmos", 1.0, 0.5, 8, 1, 2),
    "pair_least":      lambda: DiffPair("nmos", 0.6, 0.13, 4, 1, 1),
    "pair_p_rows":     lambda: DiffPair("pmos", 2.0, 1.0, 12, 2, 1),
    "pair_three_rows": lambda: DiffPair("nmos", 1.0, 0.3, 24, 3, 3),
    "pair_four_rows":  lambda: DiffPair("pmos", 0.8, 0.2, 16, 4, 1, input_pair=False),
    "pair_cascode":    lambda: DiffPair("nmos", 1.84, 0.5, 20, 2, 1, cascode_l=0.5),
    "pair_cascode_p":  lambda: DiffPair("pmos", 1.0, 0.6, 8, 1, 2, cascode_l=0.3),
    "mirror_1_n":      lambda: Mirror("nmos", ratios=[1]),
    "mirror_4_n":      lambda: Mirror("nmos", ratios=[4]),
    "mirror_1_4_n":    lambda: Mirror("nmos", ratios=[1, 4]),
    "mirror_1_p":      lambda: Mirror("pmos", ratios=[1]),
    "mirror_4_p":      lambda: Mirror("pmos", ratios=[4]),
    "mirror_1_4_p":    lambda: Mirror("pmos", ratios=[1, 4]),
    "mirror_rows":     lambda: Mirror("nmos", 1.2, 0.5, 4, [2, 3], reference_units=2, rows=2),
    "mirror_named":    lambda: Mirror("pmos", 0.5, 2.0, 2, [4, 2], dummies=2, names=["bias_a", "bias_b"]),
    "mirror_tail":     lambda: Mirror("nmos", 2.4, 2.0, 2, [5, 25, 1, 1], rows=3,
                                      names=["NR", "TAIL", "SERVO_TAIL", "CTAIL"]),
    "mirror_odd_rows": lambda: Mirror("nmos", ratios=[1, 1], reference_units=2, rows=3),
    "mirror_bank":     lambda: Mirror("pmos", 1.0, 2.0, 2, [1, 4], diode=False),
    "mirror_single":   lambda: Mirror("nmos", 0.3, 4.0, 2, [], diode=False),
    "mirror_diode":    lambda: Mirror("pmos", 2.03, 0.5, 2, [], reference_units=2),
    "cascode_n":       lambda: CascodeStack(),
    "cascode_p":       lambda: CascodeStack("pmos", 0.8, 0.6, 0.3, 6, 2),
    "cascode_bias":    lambda: CascodeStack("nmos", 2.4, 2.0, 1.0, 4, 1),
    "resistor_n":      lambda: MosResistor(),
    "resistor_single": lambda: MosResistor("nmos", 0.3, 0.13, 1, 1, 1),
    "resistor_pair":   lambda: MosResistor("nmos", 1.0, 0.5, 2, 3, 1),
    "resistor_p":      lambda: MosResistor("pmos", 0.8, 1.0, 3, 2, 2),
}
PAIRS     = [key for key in CELLS if key.startswith("pair")]
MIRRORS   = [key for key in CELLS if key.startswith("mirror")]
CASCODES  = [key for key in CELLS if key.startswith("cascode")]
RESISTORS = [key for key in CELLS if key.startswith("resistor")]
SAMPLE    = ["pair_stage1", "pair_p", "mirror_1_4_n", "mirror_named", "cascode_n", "cascode_p",
             "resistor_n", "resistor_p"]


class Drawn(NamedTuple):
    primitive: object
    layout: db.Layout
    cell: db.Cell
    devices: list


class SchematicDevice(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each cell written to GDS, read back and extracted, once for the module."""
    folder = tmp_path_factory.mktemp("arrays")
    found = {}

    def view(key):
        if key not in found:
            primitive = CELLS[key]()
            path = primitive.write_gds(folder / f"{key}.gds")
            layout = db.Layout()
            layout.read(str(path))
            found[key] = Drawn(primitive, layout, layout.top_cell(), extract(path))
        return found[key]

    return view


# ------------------------------------------------------------------------------
# Netlist and layout queries
# ------------------------------------------------------------------------------

def microns(text):
    value = text.strip("'")
    assert value.endswith("u"), text
    return float(value[:-1])


def schematic_devices(primitive):
    found = []
    for line in statements(primitive.netlist()):
        if not line.lower().startswith("x"):
            continue
        name, drain, gate, source, bulk, _model, *params = line.split()
        values = dict(param.split("=") for param in params)
        found.append(SchematicDevice(name, drain, gate, source, bulk, microns(values["w"]),
                                     microns(values["l"]), int(values["ng"].strip("'")),
                                     int(values["m"].strip("'"))))
    return found


def internal_nets(primitive, devices):
    """Extracted name of each schematic net that carries no label, found through its devices.

    Nets next to a port are matched first, then nets next to those, so a
    chain of internal nets is matched from its ends inward.
    """
    schematic = schematic_devices(primitive)
    names = {}
    while True:
        candidates = {}
        for device in schematic:
            for inner, outer in ((device.drain, device.source), (device.source, device.drain)):
                if inner in primitive.ports or inner in names:
                    continue
                if outer in primitive.ports:
                    known = outer
                elif outer in names:
                    known = names[outer]
                else:
                    continue
                reached = {net for found in devices if found.gate == device.gate and known in found.diffusion
                           for net in found.diffusion
                           if net != known and net not in primitive.ports and net not in names.values()}
                candidates[inner] = candidates.get(inner, reached) & reached
        matched = {net: reached for net, reached in candidates.items() if len(reached) == 1}
        if not matched:
            break
        names.update((net, reached.pop()) for net, reached in matched.items())

    for net, reached in candidates.items():
        assert len(reached) == 1, f"{net} matches {sorted(reached)}"
    assert len(set(names.values())) == len(names), names
    return names


def centroid(devices):
    return (sum(device.x for device in devices) / len(devices),
            sum(device.y for device in devices) / len(devices))


def array_centre(devices):
    xs = [device.x for device in devices]
    ys = [device.y for device in devices]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def rows_of(devices):
    """Devices by row, bottom row first, each sorted left to right."""
    rows = {}
    for device in devices:
        rows.setdefault(round(device.y, 3), []).append(device)
    return [sorted(rows[y], key=lambda device: device.x) for y in sorted(rows)]


def dbu_box(box):
    return db.Box(*(round(value * UM) for value in box))


# ------------------------------------------------------------------------------
# Extraction helper
# ------------------------------------------------------------------------------

def test_extraction_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        extract(tmp_path / "missing.gds")


@pytest.mark.parametrize("contents", [b"", b"not a stream file\n", bytes(range(256))])
def test_extraction_refuses_garbled_file(tmp_path, contents):
    path = tmp_path / "garbled.gds"
    path.write_bytes(contents)
    with pytest.raises(RuntimeError):
        extract(path)


def test_extraction_refuses_truncated_file(tmp_path):
    path = stage1_pair().write_gds(tmp_path / "pair.gds")
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(RuntimeError):
        extract(path)


# ------------------------------------------------------------------------------
# Branch widths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["mirror_1_n", "mirror_4_n", "mirror_1_4_n", "mirror_1_p", "mirror_4_p",
                                 "mirror_1_4_p", "mirror_tail", "pair_stage1", "pair_p", "pair_three_rows",
                                 "cascode_n", "cascode_p", "cascode_bias", *RESISTORS])
def test_branch_width_matches_netlist(drawn, key):
    primitive, _, _, devices = drawn(key)
    names = internal_nets(primitive, devices)
    counted = 0

    # w is the total over ng fingers, so a branch is w times m wide
    for device in schematic_devices(primitive):
        assert device.bulk == primitive.ring_net
        diffusion = {names.get(device.drain, device.drain), names.get(device.source, device.source)}
        fingers = [found for found in devices
                   if found.gate == device.gate and set(found.diffusion) == diffusion]
        assert sum(found.w for found in fingers) == pytest.approx(device.w * device.m), device.name
        assert len(fingers) == device.ng * device.m, device.name
        assert {round(found.l, 3) for found in fingers} == {device.l}, device.name
        assert {found.kind for found in fingers} == {primitive.kind}
        counted += len(fingers)
    assert counted == len(devices)


@pytest.mark.parametrize("key, nets", [
    ("cascode_n",       ["XA", "XB"]),
    ("resistor_n",      ["XA1", "XA2", "XA3", "XB1", "XB2", "XB3"]),
    ("resistor_single", []),
    ("resistor_pair",   ["XA1", "XB1"]),
    ("resistor_p",      ["XA1", "XA2", "XB1", "XB2"]),
])
def test_internal_nets_unlabelled(drawn, key, nets):
    primitive, _, _, devices = drawn(key)
    names = internal_nets(primitive, devices)
    assert sorted(names) == nets
    assert all(name.startswith("$") for name in names.values())


# ------------------------------------------------------------------------------
# Common centroid and symmetry
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", PAIRS)
def test_pair_common_centroid(drawn, key):
    primitive, _, _, devices = drawn(key)
    side_a = [device for device in devices if device.gate == "GA"]
    side_b = [device for device in devices if device.gate == "GB"]
    assert len(side_a) == len(side_b) == primitive.fingers

    (ax, ay), (bx, by) = centroid(side_a), centroid(side_b)
    assert ax == pytest.approx(bx, abs=GRID)
    assert ay == pytest.approx(by, abs=GRID)


@pytest.mark.parametrize("key", PAIRS + ["mirror_rows", "cascode_p"] + RESISTORS)
def test_rows_end_in_dummies(drawn, key):
    primitive, _, _, devices = drawn(key)
    rows = rows_of(devices)
    assert len(rows) == getattr(primitive, "rows", 1)

    count = primitive.dummies
    for row in rows:
        gates = [device.gate for device in row]
        assert gates[:count] == gates[-count:] == [primitive.ring_net] * count, gates
        assert primitive.ring_net not in gates[count:-count], gates
        assert all(device.diffusion == ("S", "S") for device in row[:count] + row[-count:])


@pytest.mark.parametrize("key", CASCODES + RESISTORS)
def test_halves_mirrored(drawn, key):
    primitive, _, _, devices = drawn(key)
    names = internal_nets(primitive, devices)
    centre, _ = array_centre(devices)

    def half(label):
        nets = {f"D{label}"} | {found for net, found in names.items() if net.startswith(f"X{label}")}
        return sorted((round(device.x, 3), round(device.y, 3), device.gate, round(device.w, 3), round(device.l, 3))
                      for device in devices if set(device.diffusion) & nets)

    side_a = half("A")
    side_b = half("B")
    mirrored = sorted((round(2 * centre - x, 3), y, gate, w, l) for x, y, gate, w, l in side_a)
    active = sum(device.ng * device.m for device in primitive.devices() if device.name != "dummy")
    assert len(side_a) == active // 2
    assert mirrored == side_b
    assert max(x for x, *_ in side_a) < centre < min(x for x, *_ in side_b)


# ------------------------------------------------------------------------------
# Mirror placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", MIRRORS)
def test_mirror_unit_counts(drawn, key):
    primitive, _, _, devices = drawn(key)
    active = [device for device in devices if device.gate != primitive.ring_net]
    assert {device.gate for device in active} == {"REF" if primitive.diode else "G"}

    drawn_units = {}
    for device in active:
        branch, = set(device.diffusion) - {"S"}
        drawn_units[branch] = drawn_units.get(branch, 0) + 1 / primitive.unit_fingers
    expected = {net: count for net, count in primitive.counts().items()}
    assert drawn_units == pytest.approx(expected)
    assert list(expected) == ["REF", *primitive.names]
    assert expected == {"REF": primitive.reference_units,
                        **{name: ratio * primitive.reference_units
                           for name, ratio in zip(primitive.names, primitive.ratios)}}


@pytest.mark.parametrize("key", [
    "mirror_4_n", "mirror_1_4_p", "mirror_rows", "mirror_named", "mirror_odd_rows",
])
def test_mirror_even_branch_centroid(drawn, key):
    primitive, _, _, devices = drawn(key)
    middle = array_centre(devices)
    even = [net for net, count in primitive.counts().items() if count % 2 == 0]
    assert even

    for net in even:
        branch = [device for device in devices if set(device.diffusion) == {net, "S"}]
        x, y = centroid(branch)
        assert x == pytest.approx(middle[0], abs=GRID), net
        assert y == pytest.approx(middle[1], abs=GRID), net


def symmetric_pairs(rows, columns):
    """Point-symmetric slot pairs with their distance from the centre, nearest first."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            twin = (rows - 1 - row, columns - 1 - column)
            if (row, column) < twin:
                distance = ((row - centre[0]) ** 2 + (column - centre[1]) ** 2) ** 0.5
                pairs.append((distance, (row, column), twin))
    return sorted(pairs)


@pytest.mark.parametrize("counts, rows, columns", [
    ({"REF": 2, "OUT1": 6},              1, 8),
    ({"OUT1": 6, "REF": 2},              1, 8),
    ({"REF": 2, "OUT1": 4, "OUT2": 10},  2, 8),
    ({"OUT2": 10, "OUT1": 4, "REF": 2},  2, 8),
    ({"REF": 4, "OUT1": 32},             4, 9),
    ({"OUT1": 32, "REF": 4},             4, 9),
])
def test_spread_even_counts(counts, rows, columns):
    grid = spread(counts, rows, columns)
    assert Counter(net for row in grid for net in row) == counts

    pairs = symmetric_pairs(rows, columns)
    for _, (row, column), (twin_row, twin_column) in pairs:
        assert grid[row][column] == grid[twin_row][twin_column]

    # Each branch holds one of the innermost pairs, which a pick by the
    # largest share left gives in either order, and a pick by count does not.
    reach = pairs[len(counts) - 1][0]
    for net in counts:
        nearest = min(distance for distance, (row, column), _ in pairs if grid[row][column] == net)
        assert nearest <= reach, (net, grid)


@pytest.mark.parametrize("counts, rows, columns, centre", [
    ({"REF": 1, "OUT1": 4},              1, 5, "REF"),
    ({"OUT1": 4, "REF": 1},              1, 5, "REF"),
    ({"REF": 3, "OUT1": 1, "OUT2": 5},   1, 9, "OUT1"),
    ({"OUT2": 5, "OUT1": 1, "REF": 3},   1, 9, "OUT1"),
    ({"REF": 1, "OUT1": 8},              3, 3, "REF"),
])
def test_spread_odd_counts(counts, rows, columns, centre):
    grid = spread(counts, rows, columns)
    assert Counter(net for row in grid for net in row) == counts
    assert grid[rows // 2][columns // 2] == centre

    # the two other odd branches share the nearest pair
    odd = sorted(net for net, count in counts.items() if count % 2 and net != centre)
    _, slot, twin = symmetric_pairs(rows, columns)[0]
    if odd:
        assert sorted((grid[slot[0]][slot[1]], grid[twin[0]][twin[1]])) == odd


@pytest.mark.parametrize("across, up, nearest", [
    (1.0, 2.0, {(1, 0), (1, 2)}),
    (2.0, 1.0, {(0, 1), (2, 1)}),
])
def test_spread_ranks_slots_in_um(across, up, nearest):
    # REF takes the centre and OUT1, first of two equal shares, the nearest pair
    grid = spread({"REF": 1, "OUT1": 2, "OUT2": 6}, 3, 3, across, up)
    assert grid[1][1] == "REF"
    assert {(row, column) for row in range(3) for column in range(3) if grid[row][column] == "OUT1"} == nearest


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", SAMPLE)
def test_ring_is_guard_ring_primitive(drawn, key):
    primitive, layout, cell, _ = drawn(key)
    inner = primitive.plan().inner
    ring = (GuardRingP if primitive.kind == "nmos" else GuardRingN)(inner, width=0.34, pitch=0.5)
    alone, alone_cell = ring.layout()
    assert ring.net == primitive.ring_net

    # tie layers within the tie, implant and well within their own ring
    margin = ring.outer_margin()
    tie = db.Region(dbu_box(ring.tie_box())) - db.Region(dbu_box(inner))
    implant = db.Region(dbu_box(ring.outer_box())) - db.Region(
        dbu_box((inner[0] + margin, inner[1] + margin, inner[2] - margin, inner[3] - margin)))
    for layer, area in ((ACTIV, tie), (CONT, tie), (METAL1, tie), (PSD, implant), (NWELL, implant)):
        ours = merged(layout, cell, layer) & area
        theirs = merged(alone, alone_cell, layer) & area
        assert (ours ^ theirs).is_empty(), layer
    assert not (merged(layout, cell, ACTIV) & tie).is_empty()


@pytest.mark.parametrize("key", SAMPLE)
def test_array_inside_ring(drawn, key):
    primitive, layout, cell, _ = drawn(key)
    hole = dbu_box(primitive.plan().inner)
    ring = db.Region(dbu_box(primitive.plan().inner).enlarged(340, 340)) - db.Region(hole)
    for layer in (ACTIV, METAL3):
        inside = merged(layout, cell, layer) - ring
        assert hole.contains(inside.bbox().p1) and hole.contains(inside.bbox().p2), layer


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", SAMPLE + ["mirror_tail"])
def test_port_labels(drawn, key):
    primitive, layout, cell, _ = drawn(key)
    found = []
    for metal, text in TEXTS.items():
        found += [(name, metal, point) for name, point in texts(layout, cell, text)]
    # the ring carries its net on Metal1 and on the Metal3 pad of its riser
    assert sorted(name for name, _, _ in found) == sorted(primitive.ports + (primitive.ring_net,))

    for name, metal, point in found:
        owners = [polygon for polygon in polygons(merged(layout, cell, metal)) if polygon.inside(point)]
        assert len(owners) == 1, name
        assert metal in ((METAL1, METAL3) if name == primitive.ring_net else (METAL3,)), name
    ring_metals = sorted(metal for name, metal, _ in found if name == primitive.ring_net)
    assert ring_metals == sorted((METAL1, METAL3))


@pytest.mark.parametrize("key", CELLS)
def test_subckt_header_lists_ports(key):
    primitive = CELLS[key]()
    header = statements(primitive.netlist())[0].split()
    assert header == [".SUBCKT", primitive.cell_name, *primitive.ports]
