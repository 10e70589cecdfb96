# ==============================================================================
# test_parameters.py    parameter limits, grids and garbled inputs
# ==============================================================================

import math

import pytest

from conftest import refused
from kotori_cells.primitives import GuardRingN, GuardRingP, PseudoResistor

BOX  = (0, 0, 4, 2)
WIDE = (0, 0, 10, 10)
RINGS = [GuardRingP, GuardRingN]


# ------------------------------------------------------------------------------
# PseudoResistor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sizes, start, fragment", [
    ({"w": 0.14},  "w = 0.14 ",  "allowed range 0.15 to 2 um"),
    ({"w": 2.01},  "w = 2.01 ",  "allowed range 0.15 to 2 um"),
    ({"l": 0.49},  "l = 0.49 ",  "allowed range 0.5 to 20 um"),
    ({"l": 20.01}, "l = 20.01 ", "allowed range 0.5 to 20 um"),
    ({"w": 0.155}, "w = 0.155 ", "10 nm grid"),
    ({"l": 5.005}, "l = 5.005 ", "10 nm grid"),
])
def test_pseudo_res_refuses_past_limit(sizes, start, fragment):
    refused(lambda: PseudoResistor(**sizes), start, fragment)


@pytest.mark.parametrize("sizes", [
    {"w": 0.15}, {"w": 2.0}, {"w": 0.16}, {"w": 0.29},
    {"l": 0.5}, {"l": 20.0}, {"l": 5.01},
    {"w": 2.0, "l": 0.5}, {"w": 0.15, "l": 20.0},
])
def test_pseudo_res_accepts_inside_limit(sizes):
    device = PseudoResistor(**sizes)
    assert device.w == pytest.approx(sizes.get("w", 0.15))
    assert device.l == pytest.approx(sizes.get("l", 10.0))


@pytest.mark.parametrize("sizes, start", [
    ({"w": "0.15"},       "w = "),
    ({"w": math.nan},     "w = "),
    ({"w": math.inf},     "w = "),
    ({"w": True},         "w = "),
    ({"w": None},         "w = "),
    ({"l": "5u"},         "l = "),
    ({"l": -math.inf},    "l = "),
    ({"l": False},        "l = "),
    ({"l": [5.0]},        "l = "),
])
def test_pseudo_res_refuses_garbled(sizes, start):
    refused(lambda: PseudoResistor(**sizes), start)


def test_pseudo_res_refuses_huge_integer():
    refused(lambda: PseudoResistor(w=10**400), "w = ", "finite number")


# ------------------------------------------------------------------------------
# Guard ring width and pitch
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("options, start, fragment", [
    ({"width": 0.29},   "width = 0.29 ",   "allowed range 0.3 to 2 um"),
    ({"width": 2.01},   "width = 2.01 ",   "allowed range 0.3 to 2 um"),
    ({"width": 0.305},  "width = 0.305 ",  "10 nm grid"),
    ({"pitch": 0.335},  "pitch = 0.335 ",  "allowed range 0.34 to 5 um"),
    ({"pitch": 5.005},  "pitch = 5.005 ",  "allowed range 0.34 to 5 um"),
    ({"pitch": 0.3425}, "pitch = 0.3425 ", "5 nm grid"),
])
def test_ring_refuses_past_limit(ring, options, start, fragment):
    refused(lambda: ring(WIDE, **options), start, fragment)


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("options", [
    {"width": 0.30}, {"width": 2.0}, {"width": 0.31},
    {"pitch": 0.34}, {"pitch": 5.0}, {"pitch": 0.345},
])
def test_ring_accepts_inside_limit(ring, options):
    built = ring(WIDE, **options)
    for name, value in options.items():
        assert getattr(built, name) == pytest.approx(value)


# ------------------------------------------------------------------------------
# Guard ring inner box
# ------------------------------------------------------------------------------

# Narrow-and-tall and wide-and-short boxes both appear, so that each side's
# minimum is checked on its own.
@pytest.mark.parametrize("ring, inner, start, fragment", [
    (GuardRingP, (0, 0, 0.595, 2),     "inner width = 0.595 ",  "0.6 um or more"),
    (GuardRingP, (0, 0, 2, 0.595),     "inner height = 0.595 ", "0.6 um or more"),
    (GuardRingN, (0, 0, 1.095, 2),     "inner width = 1.095 ",  "1.1 um or more"),
    (GuardRingN, (0, 0, 2, 1.095),     "inner height = 1.095 ", "1.1 um or more"),
    (GuardRingP, (0.0025, 0, 2, 2),    "inner = 0.0025 ",       "5 nm grid"),
    (GuardRingN, (0, 0, 2, 2.0025),    "inner = 2.0025 ",       "5 nm grid"),
    (GuardRingP, (2, 0, 0, 2),         "inner width = -2 ",     "0.6 um or more"),
])
def test_ring_refuses_small_or_offgrid_box(ring, inner, start, fragment):
    refused(lambda: ring(inner), start, fragment)


@pytest.mark.parametrize("ring, inner", [
    (GuardRingP, (0, 0, 0.6, 0.6)),
    (GuardRingP, (0.1, 0.2, 0.7, 0.8)),
    (GuardRingP, (-3.005, -1, -2.405, 1.5)),
    (GuardRingN, (0, 0, 1.1, 1.1)),
    (GuardRingN, (0.3, 0.7, 1.4, 1.8)),
])
def test_ring_accepts_smallest_box(ring, inner):
    assert ring(inner).inner == pytest.approx(inner)


# ------------------------------------------------------------------------------
# Guard ring garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("options, start", [
    ({"inner": (0, 0, 4)},            "inner = "),
    ({"inner": (0, 0, 4, 2, 1)},      "inner = "),
    ({"inner": "0 0 4 2"},            "inner = "),
    ({"inner": None},                 "inner = "),
    ({"inner": (0, 0, "4", 2)},       "inner = "),
    ({"inner": (0, 0, math.nan, 2)},  "inner = "),
    ({"inner": (0, True, 4, 2)},      "inner = "),
    ({"width": "0.34"},               "width = "),
    ({"width": math.nan},             "width = "),
    ({"width": True},                 "width = "),
    ({"pitch": math.inf},             "pitch = "),
    ({"pitch": "0.5"},                "pitch = "),
    ({"net": "V-SS"},                 "net = "),
    ({"net": ""},                     "net = "),
    ({"net": "VSS "},                 "net = "),
    ({"net": "VDD\n"},                "net = "),
    ({"net": 5},                      "net = "),
])
def test_ring_refuses_garbled(ring, options, start):
    arguments = {"inner": BOX, **options}
    refused(lambda: ring(**arguments), start)


@pytest.mark.parametrize("ring, net", [(GuardRingP, "VSS"), (GuardRingN, "VDD")])
def test_ring_default_net(ring, net):
    assert ring(BOX).net == net
    assert ring(BOX, net="sub_tie2").net == "sub_tie2"
