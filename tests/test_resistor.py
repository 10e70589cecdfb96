# ==============================================================================
# test_resistor.py    rppd serpentine limits, schematic and drawn ports
# ==============================================================================

import klayout.db as db
import pytest

from conftest import CONT, METAL1, merged, polygons, refused, statements, texts
from extraction import GATPOLY, METAL2, METAL3, TEXTS, VIA1, VIA2
from kotori_cells.primitives import Resistor

POLYRES = (128, 0)
UM      = 1000

CELLS = {
    "divider": lambda: Resistor(0.5, 15.6, (12, 11, 11), 1),
    "least":   lambda: Resistor(0.5, 0.5, (1,), 1),
    "ends":    lambda: Resistor(0.5, 2.0, (1, 3, 1), 4),
    "wide":    lambda: Resistor(2.0, 5.0, (2, 2), 2),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each cell written to GDS and read back, once for the module."""
    folder = tmp_path_factory.mktemp("resistors")
    found = {}

    def view(key):
        if key not in found:
            primitive = CELLS[key]()
            path = primitive.write_gds(folder / f"{key}.gds")
            layout = db.Layout()
            layout.read(str(path))
            found[key] = (primitive, layout, layout.top_cell())
        return found[key]

    return view


# ------------------------------------------------------------------------------
# Parameter limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, start, fragment", [
    ({"w": 0.49},          "w = 0.49 ",       "allowed range 0.5 to 10 um"),
    ({"w": 10.01},         "w = 10.01 ",      "allowed range 0.5 to 10 um"),
    ({"w": 0.505},         "w = 0.505 ",      "10 nm grid"),
    ({"w": "0.5"},         "w = '0.5' ",      "allowed range is 0.5 to 10 um"),
    ({"w": True},          "w = True ",       "allowed range is 0.5 to 10 um"),
    ({"length": 0.49},     "length = 0.49 ",  "allowed range 0.5 to 100 um"),
    ({"length": 100.01},   "length = 100.01", "allowed range 0.5 to 100 um"),
    ({"length": 15.605},   "length = 15.605", "10 nm grid"),
    ({"length": "15.6"},   "length = '15.6'", "allowed range is 0.5 to 100 um"),
    ({"length": False},    "length = False",  "allowed range is 0.5 to 100 um"),
    ({"runs": ()},         "runs = () ",      "1 to 8 whole segment counts, each 1 to 64"),
    ({"runs": (1,) * 9},   "runs = (1, 1, ",  "1 to 8 whole segment counts, each 1 to 64"),
    ({"runs": (12, 0)},    "runs[1] = 0 ",    "allowed range 1 to 64"),
    ({"runs": (65,)},      "runs[0] = 65 ",   "allowed range 1 to 64"),
    ({"runs": "12"},       "runs = '12' ",    "1 to 8 whole segment counts"),
    ({"runs": 12},         "runs = 12 ",      "1 to 8 whole segment counts"),
    ({"runs": (True, 2)},  "runs[0] = True ", "whole number from 1 to 64"),
    ({"runs": (1.5, 2)},   "runs[0] = 1.5 ",  "whole number from 1 to 64"),
    ({"dummies": 0},       "dummies = 0 ",    "allowed range 1 to 4"),
    ({"dummies": 5},       "dummies = 5 ",    "allowed range 1 to 4"),
    ({"dummies": "1"},     "dummies = '1' ",  "whole number from 1 to 4"),
    ({"dummies": True},    "dummies = True ", "whole number from 1 to 4"),
])
def test_refuses_past_limit(options, start, fragment):
    refused(lambda: Resistor(**options), start, fragment)


@pytest.mark.parametrize("options", [
    {"w": 0.5}, {"w": 0.51}, {"w": 10.0}, {"length": 0.5}, {"length": 100.0},
    {"runs": (1,)}, {"runs": [64] * 8}, {"dummies": 1}, {"dummies": 4},
])
def test_accepts_inside_limit(options):
    built = Resistor(**options)
    for name, value in options.items():
        assert getattr(built, name) == (tuple(value) if isinstance(value, list) else value)


def test_refusal_writes_nothing(tmp_path):
    with pytest.raises(ValueError):
        Resistor(w=0.4).write_gds(tmp_path / "refused.gds")
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def devices(primitive):
    found = []
    for line in statements(primitive.netlist()):
        if line.lower().startswith("x"):
            name, p, n, b, model, *params = line.split()
            values = dict(param.split("=") for param in params)
            found.append((name, p, n, b, model, values["w"], values["l"], values["m"]))
    return found


def test_schematic_divider():
    primitive = Resistor(0.5, 15.6, (12, 11, 11), 1)
    assert statements(primitive.netlist())[0] == ".SUBCKT resistor T0 T1 T2 T3 VSS"
    assert devices(primitive) == [
        ("xr1",       "T0",  "T1",  "VSS", "rppd", "'0.5u'", "'187.2u'", "'1'"),
        ("xr2",       "T1",  "T2",  "VSS", "rppd", "'0.5u'", "'171.6u'", "'1'"),
        ("xr3",       "T2",  "T3",  "VSS", "rppd", "'0.5u'", "'171.6u'", "'1'"),
        ("xr_dummy1", "VSS", "VSS", "VSS", "rppd", "'0.5u'", "'15.6u'",  "'1'"),
        ("xr_dummy2", "VSS", "VSS", "VSS", "rppd", "'0.5u'", "'15.6u'",  "'1'"),
    ]


@pytest.mark.parametrize("key", CELLS)
def test_schematic_runs(key):
    primitive = CELLS[key]()
    found = devices(primitive)
    runs = found[:len(primitive.runs)]
    assert [(p, n) for _, p, n, *_ in runs] == list(zip(primitive.taps, primitive.taps[1:]))
    assert [float(l.strip("'u")) for *_, l, _ in runs] == pytest.approx(
        [count * primitive.length for count in primitive.runs])
    dummies = found[len(primitive.runs):]
    assert len(dummies) == 2 * primitive.dummies
    assert {(p, n, b) for _, p, n, b, *_ in dummies} == {("VSS", "VSS", "VSS")}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", CELLS)
def test_segment_count(drawn, key):
    primitive, layout, cell = drawn(key)
    bodies = polygons(merged(layout, cell, POLYRES))
    assert len(bodies) == primitive.segments + 2 * primitive.dummies
    sizes = {(body.bbox().width(), body.bbox().height()) for body in bodies}
    assert sizes == {(round(primitive.w * UM), round(primitive.length * UM))}

    # side by side at the least GatPoly space (Gat.b)
    lefts = sorted(body.bbox().left for body in bodies)
    assert {right - left for left, right in zip(lefts, lefts[1:])} == {round(primitive.w * UM) + 180}


@pytest.mark.parametrize("key", CELLS)
def test_ports_on_metal3_stripes(drawn, key):
    primitive, layout, cell = drawn(key)
    found = texts(layout, cell, TEXTS[METAL3])
    assert sorted(name for name, _ in found) == sorted(primitive.ports)

    stripes = {}
    for stripe in polygons(merged(layout, cell, METAL3)):
        names = [name for name, point in found if stripe.inside(point)]
        assert len(names) == 1, names
        stripes[names[0]] = stripe.bbox()
    assert sorted(stripes) == sorted(primitive.ports)

    # every stripe's column free of other Metal3 to the cell's edges
    outline = cell.bbox()
    for name, stripe in stripes.items():
        assert stripe.width() == 300 and stripe.height() >= 600, name
        assert outline.contains(stripe.p1) and outline.contains(stripe.p2), name
        for other, neighbour in stripes.items():
            if other != name:
                gap = max(neighbour.left - stripe.right, stripe.left - neighbour.right)
                assert gap >= 250, (name, other)


def extracted_runs(layout, cell):
    """Series-combined rppd bodies in squares between labelled nets, by KLayout's own netlister."""
    layout = layout.dup()
    cell = layout.cell(cell.name)
    layout.flatten(cell.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn_layer(pair):
        return l2n.make_polygon_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}")

    body = drawn_layer(POLYRES)
    heads = drawn_layer(GATPOLY) - body
    stack = [heads, drawn_layer(CONT), drawn_layer(METAL1), drawn_layer(VIA1), drawn_layer(METAL2),
             drawn_layer(VIA2), drawn_layer(METAL3)]
    l2n.extract_devices(db.DeviceExtractorResistor("RPPD", 1.0), {"R": body, "C": heads})
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(stack[-1], l2n.make_text_layer(layout.layer(*TEXTS[METAL3]), "metal3_text"))
    l2n.extract_netlist()

    # labelled nets become pins, so series bodies combine up to each tap only
    netlist = l2n.netlist()
    netlist.make_top_level_pins()
    netlist.combine_devices()
    circuit = netlist.circuit_by_name(cell.name)
    found = []
    for device in circuit.each_device():
        ends = sorted(device.net_for_terminal(name).expanded_name() for name in ("A", "B"))
        found.append((tuple(ends), device.parameter("R")))
    return sorted(found)


@pytest.mark.parametrize("key", CELLS)
def test_extracted_runs_between_taps(drawn, key):
    primitive, layout, cell = drawn(key)
    found = extracted_runs(layout, cell)
    runs = [item for item in found if item[0] != ("VSS", "VSS")]
    dummies = [item for item in found if item[0] == ("VSS", "VSS")]
    expected = sorted((tuple(sorted(pair)), count * primitive.length / primitive.w)
                      for pair, count in zip(zip(primitive.taps, primitive.taps[1:]), primitive.runs))
    assert [ends for ends, _ in runs] == [ends for ends, _ in expected]
    assert [squares for _, squares in runs] == pytest.approx([squares for _, squares in expected])

    # the dummies, every one from VSS to VSS, combine in parallel
    assert len(dummies) == 1
    assert 1 / dummies[0][1] == pytest.approx(2 * primitive.dummies * primitive.w / primitive.length)


# ------------------------------------------------------------------------------
# Resistance against a hand calculation
# ------------------------------------------------------------------------------

SHEET_OHM  = 260.0     # rppd at res_typ, per square
WIDTH_GROW = 0.006     # rppd width offset of the PCell, um
END_OHM_UM = 35.0      # rppd end resistance, Ohm um


def test_divider_runs_against_hand_calculation(tmp_path):
    from kotori_cells import sim
    from kotori_cells.blocks.capsense_amp import sizing

    divider = Resistor(**sizing.STAGE1_DIVIDER)
    netlist = divider.write_netlist(tmp_path / "divider.spice", name="divider")
    deck = "\n".join([
        "* level divider runs", ".lib cornerRES.lib res_typ", f".include {netlist}",
        "x1 t0 t1 t2 t3 0 divider", "i1 0 t0 10u", "v3 t3 0 0", ".temp 27",
        ".control", "op", "let r1 = (v(t0) - v(t1)) / 10u", "let r2 = (v(t1) - v(t2)) / 10u",
        "let r3 = (v(t2) - v(t3)) / 10u", "print r1 r2 r3", ".endc", ".end", ""])
    found = sim.figures(sim.run(deck), ["r1", "r2", "r3"])
    w, length = divider.w, divider.length
    for name, count in zip(("r1", "r2", "r3"), divider.runs):
        hand = SHEET_OHM * count * length / (w + WIDTH_GROW) + 2 * END_OHM_UM / w
        assert found[name][0] == pytest.approx(hand, rel=0.02), name
