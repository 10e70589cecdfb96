# ==============================================================================
# test_amplifier.py    top cell capsense_amp: parts, placement and routing
# ==============================================================================

from collections import Counter

import klayout.db as db
import pytest

from conftest import statements
from kotori_cells import pdk
from kotori_cells.blocks.capsense_amp import amplifier, stage1
from kotori_cells.blocks.capsense_amp.amplifier import Amplifier, Terminal, clash, metal3_pads, snap
from kotori_cells.primitives import PseudoResistor

UM = 1000


@pytest.fixture(scope="module")
def drawn():
    amp = Amplifier()
    layout, cell = amp.layout()
    return amp, layout, cell


def boxes(layout, cell, name):
    return [shape.bbox() for shape in cell.shapes(pdk.layer(layout, name)).each()]


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_top_ports_follow_the_specification():
    header = statements(Amplifier().netlist())
    top = [line for line in header if line.startswith(".SUBCKT capsense_amp ")]
    assert top and top[0].split()[2:] == list(amplifier.PORTS)


def test_schematic_instances_every_part_once():
    lines = statements(Amplifier().netlist())
    start = next(index for index, line in enumerate(lines) if line.startswith(".SUBCKT capsense_amp "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ENDS"))
    found = Counter()
    for line in lines[start + 1:end]:
        if line.startswith("x"):
            words = line.split()
            found[(words[0][1:], words[-1])] += 1
    expected = Counter((part.instance, part.cell) for part in stage1.parts())
    assert found == expected


def test_flat_and_top_schematics_come_from_the_same_parts():
    flat = stage1.Stage1().netlist()
    for part in stage1.parts():
        for label in part.devices.values():
            assert f"\nx{label}\n" in flat, label


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def test_layout_places_every_part_once(drawn):
    _, layout, cell = drawn
    placed = Counter(instance.cell.name for instance in cell.each_inst())
    assert placed == Counter(part.cell for part in stage1.parts())


def test_floorplan_refuses_an_unplaced_cell():
    found = [part for part in stage1.parts() if part.instance != "tune_tail"]
    with pytest.raises(ValueError, match=r"unknown \['tune_tail'\]"):
        Amplifier(found)


def test_floorplan_refuses_an_unknown_cell():
    found = stage1.parts()
    found.append(found[-1]._replace(instance="tune_pair_2"))
    with pytest.raises(ValueError, match=r"unplaced \['tune_pair_2'\]"):
        Amplifier(found)


def test_port_that_reaches_no_cell_is_refused(monkeypatch):
    monkeypatch.setattr(amplifier, "PORTS", amplifier.PORTS + ("EXTRA",))
    with pytest.raises(ValueError, match="ports EXTRA reach no cell"):
        Amplifier()


def test_cell_without_a_pad_is_refused():
    class Unpadded(PseudoResistor):
        ports = ("A", "B", "VSS", "EXTRA")

    found = [part._replace(primitive=Unpadded(0.15, 20.0), cell="unpadded", nets={**part.nets, "EXTRA": "VSS"})
             if part.instance == "pr_rep" else part for part in stage1.parts()]
    with pytest.raises(pdk.PdkError, match="unpadded has no Metal3 pad for EXTRA"):
        Amplifier(found).layout()


def test_cells_keep_their_gap(drawn):
    _, layout, cell = drawn
    placed = sorted((instance.bbox() for instance in cell.each_inst()), key=lambda box: (box.bottom, box.left))
    for first in placed:
        for second in placed:
            if first is second or first.bottom > second.top or second.bottom > first.top:
                continue
            if first.right <= second.left:
                assert second.left - first.right >= amplifier.CELL_GAP * UM - 1


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def routed(layout, cell):
    """(cell name, pad centre x) of each stub that reaches a track, to the label on that track."""
    tracks = []
    for box in boxes(layout, cell, "Metal4"):
        names = [shape.text.string for shape in cell.shapes(pdk.layer(layout, "Metal4.text")).each()
                 if box.contains(db.Point(shape.text.x, shape.text.y))]
        assert len(names) == 1, box
        tracks.append((box, names[0]))
    vias = boxes(layout, cell, "Via3")
    found = Counter()
    for stub in boxes(layout, cell, "Metal3"):
        on = [via for via in vias if stub.contains(via.center())]
        assert len(on) == 1, stub
        nets = [name for box, name in tracks if box.contains(on[0].center())]
        assert len(nets) == 1, stub
        found[(stub.center().x, nets[0])] += 1
    return found


def test_every_port_reaches_its_net(drawn):
    amp, layout, cell = drawn
    stubs = routed(layout, cell)
    reached = Counter()
    for instance in cell.each_inst():
        pads = metal3_pads(layout, instance.cell)
        part = [part for part in amp.parts if part.cell == instance.cell.name]
        for port, found in pads.items():
            x0, y0, x1, y1 = found[0]
            x = round((x0 + x1) / 2 * UM) + instance.trans.disp.x
            nets = {p.nets[port] for p in part}
            hits = [net for (stub_x, net) in stubs if stub_x == x and net in nets]
            assert len(hits) == 1, (instance.cell.name, port)
            reached[hits[0]] += 1
    expected = Counter(part.nets[port] for part in amp.parts for port in part.primitive.ports)
    assert reached == expected
    assert sum(stubs.values()) == sum(expected.values())


def test_ports_and_probed_nets_are_labelled(drawn):
    _, layout, cell = drawn
    labels = {shape.text.string for shape in cell.shapes(pdk.layer(layout, "Metal4.text")).each()}
    assert set(amplifier.PORTS) <= labels
    assert {"S1P", "S1N", "A", "VTGT", "VBN", "TAIL", "CTAIL", "TTAIL"} <= labels


def test_no_track_for_a_net_inside_a_cell(drawn):
    _, layout, cell = drawn
    labels = {shape.text.string for shape in cell.shapes(pdk.layer(layout, "Metal4.text")).each()}
    assert not labels & {"X1N", "X1P", "NPBC", "NREPC"}


@pytest.mark.parametrize("first, second, clashes", [
    (Terminal("a", "N1", 0.0, 0.0, 5.0), Terminal("b", "N2", 0.54, 0.0, 5.0), True),
    (Terminal("a", "N1", 0.0, 0.0, 5.0), Terminal("b", "N2", 0.55, 0.0, 5.0), False),
    (Terminal("a", "N1", 0.0, 0.0, 5.0), Terminal("b", "N1", 0.0, 0.0, 5.0), False),
    (Terminal("a", "N1", 0.0, 0.0, 5.0), Terminal("b", "N2", 0.0, 5.26, 9.0), False),
    (Terminal("a", "N1", 0.0, 0.0, 5.0), Terminal("b", "N2", 0.0, 5.24, 9.0), True),
])
def test_clash_in_both_orders(first, second, clashes):
    assert clash(first, second) is clashes
    assert clash(second, first) is clashes


@pytest.mark.parametrize("value, snapped", [(0.0, 0.0), (0.001, 0.005), (0.005, 0.005), (-0.004, 0.0),
                                            (12.3456, 12.35)])
def test_snap_rounds_up_onto_the_grid(value, snapped):
    assert snap(value) == pytest.approx(snapped, abs=1e-9)


def test_pad_label_off_metal_is_refused():
    layout = pdk.new_layout()
    cell = layout.create_cell("loose")
    cell.shapes(pdk.layer(layout, "Metal3")).insert(db.Box(0, 0, 300, 600))
    cell.shapes(pdk.layer(layout, "Metal3.text")).insert(db.Text("A", db.Trans(150, 300)))
    cell.shapes(pdk.layer(layout, "Metal3.text")).insert(db.Text("B", db.Trans(2000, 300)))
    with pytest.raises(pdk.PdkError, match="label B of loose lies on 0 Metal3 shapes"):
        metal3_pads(layout, cell)


def test_pad_found_under_its_label():
    layout = pdk.new_layout()
    cell = layout.create_cell("padded")
    cell.shapes(pdk.layer(layout, "Metal3")).insert(db.Box(0, 0, 300, 600))
    cell.shapes(pdk.layer(layout, "Metal3.text")).insert(db.Text("A", db.Trans(150, 300)))
    assert metal3_pads(layout, cell) == {"A": [(0.0, 0.0, 0.3, 0.6)]}
