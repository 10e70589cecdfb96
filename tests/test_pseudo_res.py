# ==============================================================================
# test_pseudo_res.py    pseudo-resistor netlist and layout
# ==============================================================================

import klayout.db as db
import pytest

from conftest import (ACTIV, CONT, METAL1, METAL1_TEXT, NWELL, PSD, hole_box, margins, statements,
                      merged, polygons, texts)
from kotori_cells import cells
from kotori_cells.blocks.capsense_amp import sizing
from kotori_cells.primitives import PseudoResistor

SIZES = [(0.15, 5.0), (2.0, 0.5), (0.15, 20.0), (0.5, 1.0)]


def device_line(netlist):
    found = [line.split() for line in statements(netlist) if line.lower().startswith("xm")]
    assert len(found) == 1, netlist
    return found[0]


@pytest.fixture(scope="module")
def drawn():
    """Layouts by (w, l), drawn once for the module."""
    return {sizes: PseudoResistor(*sizes).layout() for sizes in SIZES}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_default_sizing():
    lines = statements(PseudoResistor(0.15, 5).netlist())
    assert lines == [
        ".SUBCKT pseudo_res A B VSS",
        "xm1 B B A A sg13_lv_pmos w='0.15u' l='5u' ng='1' m='1'",
        ".ENDS",
    ]


@pytest.mark.parametrize("w, l, w_text, l_text", [
    (2.0,  20.0, "w='2u'",    "l='20u'"),
    (0.29, 0.51, "w='0.29u'", "l='0.51u'"),
    (1.07, 13.3, "w='1.07u'", "l='13.3u'"),
])
def test_netlist_sizes(w, l, w_text, l_text):
    name, drain, gate, source, bulk, model, *params = device_line(PseudoResistor(w, l).netlist())
    assert (drain, gate, source, bulk) == ("B", "B", "A", "A")
    assert model == "sg13_lv_pmos"
    assert params == [w_text, l_text, "ng='1'", "m='1'"]


def test_netlist_width_grid():
    for step in range(15, 201):
        w = step / 100
        params = device_line(PseudoResistor(w, 5.0).netlist())[6:]
        assert params[0] == f"w='{w:g}u'"


def test_netlist_length_grid():
    for step in range(50, 2001, 13):
        l = step / 100
        params = device_line(PseudoResistor(0.15, l).netlist())[6:]
        assert params[1] == f"l='{l:g}u'"


def test_library_uses_sensing_size():
    cell = cells.library()["pseudo_res"]
    assert (cell.w, cell.l) == (sizing.SENSE_PSEUDO_RES["w"], sizing.SENSE_PSEUDO_RES["l"])
    assert cell.netlist() == PseudoResistor(**sizing.SENSE_PSEUDO_RES).netlist()


# ------------------------------------------------------------------------------
# Device and well
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", SIZES)
def test_one_pmos_pcell(drawn, sizes):
    layout, cell = drawn[sizes]
    instances = list(cell.each_inst())
    assert cell.child_instances() == len(instances) == 1

    device = instances[0].cell
    assert device.is_pcell_variant()
    assert device.library().name() == "SG13_dev"
    assert device.basic_name() == "pmos"
    params = device.pcell_parameters_by_name()
    w, l = sizes
    assert (params["w"], params["l"]) == (f"{w:.3f}u", f"{l:.3f}u")
    assert (params["ng"], params["m"]) == ("1", "1")
    assert params["model"] == "sg13_lv_pmos"


@pytest.mark.parametrize("sizes", SIZES)
def test_one_nwell_island(drawn, sizes):
    layout, cell = drawn[sizes]
    wells = polygons(merged(layout, cell, NWELL))
    assert len(wells) == 1
    assert wells[0].holes() == 0


@pytest.mark.parametrize("sizes", SIZES)
def test_well_tie_strapped_to_a(drawn, sizes):
    layout, cell = drawn[sizes]
    well = merged(layout, cell, NWELL)
    ties = (merged(layout, cell, ACTIV) & well) - merged(layout, cell, PSD)
    assert not ties.is_empty()

    # every tie carries a contact, and the Metal1 over it holds label A
    contacts = merged(layout, cell, CONT)
    labels = dict(texts(layout, cell, METAL1_TEXT))
    metal = polygons(merged(layout, cell, METAL1))
    strap = [polygon for polygon in metal if polygon.inside(labels["A"])]
    assert len(strap) == 1
    for tie in polygons(ties):
        tie = db.Region(tie)
        assert not contacts.interacting(tie).is_empty()
        assert not (tie & db.Region(strap[0])).is_empty()


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", SIZES)
def test_port_labels(drawn, sizes):
    layout, cell = drawn[sizes]
    found = texts(layout, cell, METAL1_TEXT)
    assert sorted(name for name, _ in found) == ["A", "B", "VSS"]

    # each label sits on its own Metal1 polygon
    metal = polygons(merged(layout, cell, METAL1))
    owners = [[index for index, polygon in enumerate(metal) if polygon.inside(point)]
              for _, point in found]
    assert all(len(owner) == 1 for owner in owners)
    assert len({owner[0] for owner in owners}) == 3


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def only_ring(shapes):
    """The one polygon with a hole among `shapes`, which must have exactly one hole."""
    rings = [polygon for polygon in shapes if polygon.holes() > 0]
    assert len(rings) == 1
    assert rings[0].holes() == 1
    return rings[0]


@pytest.mark.parametrize("sizes", SIZES)
def test_ring_closed_around_well(drawn, sizes):
    layout, cell = drawn[sizes]
    activ = polygons(merged(layout, cell, ACTIV))
    ring = only_ring(activ)

    hole = hole_box(ring)
    well = merged(layout, cell, NWELL).bbox()
    assert hole.contains(well.p1) and hole.contains(well.p2)
    assert min(margins(hole, well)) >= 240

    # everything else on Activ lies inside the ring
    for polygon in activ:
        if polygon is not ring:
            assert hole.contains(polygon.bbox().p1) and hole.contains(polygon.bbox().p2)


@pytest.mark.parametrize("sizes", SIZES)
def test_ring_metal_closed(drawn, sizes):
    layout, cell = drawn[sizes]
    ring = only_ring(polygons(merged(layout, cell, METAL1)))
    labels = dict(texts(layout, cell, METAL1_TEXT))
    assert ring.inside(labels["VSS"])
