# ==============================================================================
# test_array_parameters.py    matched-array limits, grids and garbled inputs
# ==============================================================================

import math

import pytest

from conftest import ACTIV, hole_box, merged, polygons, refused
from kotori_cells.primitives import CascodeStack, DiffPair, Mirror, MosResistor, array

PRIMITIVES = [DiffPair, Mirror, CascodeStack, MosResistor]
UM         = 1000
# parameters kept under another attribute name
KEPT_AS    = {"units": "unit_count"}


def assert_kept(built, options):
    for name, value in options.items():
        if name == "input_pair":
            continue
        if isinstance(value, list):
            value = tuple(value)
        kept = getattr(built, KEPT_AS.get(name, name))
        if isinstance(value, float):
            assert kept == pytest.approx(value)
        else:
            assert kept == value


# ------------------------------------------------------------------------------
# Device kind
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("kind", ["NMOS", "nfet", "sg13_lv_nmos", "", None, 1, ["nmos"]])
def test_kind_refused(primitive, kind):
    refused(lambda: primitive(kind=kind), "kind = ", "one of nmos, pmos")


@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("kind, ring_net", [("nmos", "VSS"), ("pmos", "VDD")])
def test_kind_sets_ring_net(primitive, kind, ring_net):
    built = primitive(kind=kind)
    assert built.kind == kind
    assert built.ring_net == ring_net
    assert built.ports[-1] == ring_net


# ------------------------------------------------------------------------------
# DiffPair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, start, fragment", [
    ({"finger": 0.59},                       "finger = 0.59 ",  "allowed range 0.6 to 10 um"),
    ({"finger": 10.02},                      "finger = 10.02 ", "allowed range 0.6 to 10 um"),
    ({"finger": 0.61},                       "finger = 0.61 ",  "20 nm grid"),
    ({"finger": 1.85},                       "finger = 1.85 ",  "20 nm grid"),
    ({"finger": 0.29, "input_pair": False},  "finger = 0.29 ",  "allowed range 0.3 to 10 um"),
    ({"finger": 10.01, "input_pair": False}, "finger = 10.01 ", "allowed range 0.3 to 10 um"),
    ({"finger": 0.305, "input_pair": False}, "finger = 0.305 ", "10 nm grid"),
    ({"l": 0.12},                            "l = 0.12 ",       "allowed range 0.13 to 10 um"),
    ({"l": 10.01},                           "l = 10.01 ",      "allowed range 0.13 to 10 um"),
    ({"l": 0.135},                           "l = 0.135 ",      "10 nm grid"),
    ({"fingers": 2},                         "fingers = 2 ",    "allowed range 4 to 64"),
    ({"fingers": 66},                        "fingers = 66 ",   "allowed range 4 to 64"),
    ({"fingers": 5},                         "fingers = 5 ",    "must be even (4 to 64)"),
    ({"fingers": 63},                        "fingers = 63 ",   "must be even (4 to 64)"),
    ({"rows": 0},                            "rows = 0 ",       "allowed range 1 to 8"),
    ({"rows": 9},                            "rows = 9 ",       "allowed range 1 to 8"),
    ({"dummies": 0},                         "dummies = 0 ",    "allowed range 1 to 4"),
    ({"dummies": 5},                         "dummies = 5 ",    "allowed range 1 to 4"),
])
def test_pair_refuses_past_limit(options, start, fragment):
    refused(lambda: DiffPair(**options), start, fragment)


@pytest.mark.parametrize("options", [
    {"finger": 0.6}, {"finger": 0.62}, {"finger": 9.98}, {"finger": 10.0},
    {"finger": 0.61, "input_pair": False}, {"finger": 0.3, "input_pair": False},
    {"finger": 0.31, "input_pair": False}, {"finger": 10.0, "input_pair": False},
    {"l": 0.13}, {"l": 0.14}, {"l": 10.0},
    {"fingers": 4}, {"fingers": 8}, {"fingers": 64},
    {"rows": 1}, {"rows": 2}, {"rows": 8, "fingers": 16},
    {"dummies": 1}, {"dummies": 4},
])
def test_pair_accepts_inside_limit(options):
    assert_kept(DiffPair(**options), options)


def test_pair_input_rule_follows_flag():
    assert DiffPair(finger=0.61, input_pair=False).input_pair is False
    assert DiffPair(finger=0.62).input_pair is True
    refused(lambda: DiffPair(finger=0.61, input_pair=True), "finger = 0.61 ", "20 nm grid")


@pytest.mark.parametrize("flag", [None, 0, 1, "False", "", [True]])
def test_pair_refuses_garbled_input_flag(flag):
    refused(lambda: DiffPair(finger=1.0, input_pair=flag), "input_pair = ", "True or False")


def test_counts_accept_numpy_integers():
    import numpy

    pair = DiffPair(fingers=numpy.int64(8), rows=numpy.int32(2), dummies=numpy.int64(2))
    assert (pair.fingers, pair.rows, pair.dummies) == (8, 2, 2)
    assert all(type(value) is int for value in (pair.fingers, pair.rows, pair.dummies))
    mirror = Mirror(ratios=[numpy.int64(4)], reference_units=numpy.int16(2))
    assert mirror.counts() == {"REF": 2, "OUT1": 8}
    resistor = MosResistor(series=numpy.int64(3), units=numpy.int32(2))
    assert (resistor.series, resistor.unit_count) == (3, 2)
    assert all(type(value) is int for value in (resistor.series, resistor.unit_count))


@pytest.mark.parametrize("fingers, rows", [(12, 4), (8, 3), (64, 3), (20, 8)])
def test_pair_refuses_rows_that_do_not_divide(fingers, rows):
    refused(lambda: DiffPair(fingers=fingers, rows=rows), f"fingers = {fingers} ",
            f"rows = {rows} does not divide", "multiple of 2 x rows")


# An odd unit count a side in each of an odd number of rows has no common
# centroid, while the same count over an even number of rows has one.
@pytest.mark.parametrize("fingers, rows", [(6, 1), (18, 3), (30, 5), (62, 1)])
def test_pair_refuses_odd_units_on_odd_rows(fingers, rows):
    refused(lambda: DiffPair(fingers=fingers, rows=rows), f"fingers = {fingers} on rows = {rows} ",
            "no common centroid")


@pytest.mark.parametrize("fingers, rows", [(4, 2), (12, 2), (12, 3), (20, 2), (24, 3), (60, 6)])
def test_pair_accepts_centroid_rows(fingers, rows):
    built = DiffPair(fingers=fingers, rows=rows)
    assert (built.fingers, built.rows) == (fingers, rows)


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, start, fragment", [
    ({"finger": 0.29},           "finger = 0.29 ",          "allowed range 0.3 to 10 um"),
    ({"finger": 10.01},          "finger = 10.01 ",         "allowed range 0.3 to 10 um"),
    ({"finger": 0.305},          "finger = 0.305 ",         "10 nm grid"),
    ({"l": 0.12},                "l = 0.12 ",               "allowed range 0.13 to 10 um"),
    ({"l": 10.01},               "l = 10.01 ",              "allowed range 0.13 to 10 um"),
    ({"l": 1.005},               "l = 1.005 ",              "10 nm grid"),
    ({"unit_fingers": 0},        "unit_fingers = 0 ",       "allowed range 2 to 8"),
    ({"unit_fingers": 1},        "unit_fingers = 1 ",       "allowed range 2 to 8"),
    ({"unit_fingers": 9},        "unit_fingers = 9 ",       "allowed range 2 to 8"),
    ({"unit_fingers": 10},       "unit_fingers = 10 ",      "allowed range 2 to 8"),
    ({"unit_fingers": 3},        "unit_fingers = 3 ",       "must be even (2 to 8)"),
    ({"unit_fingers": 7},        "unit_fingers = 7 ",       "must be even (2 to 8)"),
    ({"dummies": 0},             "dummies = 0 ",            "allowed range 1 to 4"),
    ({"dummies": 5},             "dummies = 5 ",            "allowed range 1 to 4"),
    ({"rows": 0},                "rows = 0 ",               "allowed range 1 to 8"),
    ({"rows": 9},                "rows = 9 ",               "allowed range 1 to 8"),
    ({"reference_units": 0},     "reference_units = 0 ",    "allowed range 1 to 16"),
    ({"reference_units": 17},    "reference_units = 17 ",   "allowed range 1 to 16"),
    ({"ratios": [0]},            "ratios[0] = 0 ",          "allowed range 1 to 64"),
    ({"ratios": [65]},           "ratios[0] = 65 ",         "allowed range 1 to 64"),
    ({"ratios": [1, 0]},         "ratios[1] = 0 ",          "allowed range 1 to 64"),
    ({"ratios": [2, 4, 65]},     "ratios[2] = 65 ",         "allowed range 1 to 64"),
    ({"ratios": None},           "ratios = None ",          "0 to 8 whole numbers"),
    ({"ratios": [1] * 9},        "ratios = [1, 1, ",        "0 to 8 whole numbers"),
])
def test_mirror_refuses_past_limit(options, start, fragment):
    refused(lambda: Mirror(**options), start, fragment)


@pytest.mark.parametrize("options", [
    {"finger": 0.3}, {"finger": 0.31}, {"finger": 10.0},
    {"l": 0.13}, {"l": 10.0}, {"l": 1.01},
    {"unit_fingers": 2}, {"unit_fingers": 4}, {"unit_fingers": 8},
    {"dummies": 1}, {"dummies": 4},
    {"rows": 1}, {"rows": 2}, {"rows": 8, "ratios": [7]},
    {"reference_units": 1}, {"reference_units": 16},
    {"ratios": [1]}, {"ratios": [64]}, {"ratios": [1] * 8}, {"ratios": (3, 64)},
    {"ratios": [2], "names": ["bias_out"]}, {"ratios": [1, 2], "names": ("n1", "vss_sense")},
])
def test_mirror_accepts_inside_limit(options):
    assert_kept(Mirror(**options), options)


def test_mirror_default_names():
    built = Mirror(ratios=[1, 2, 3], reference_units=2)
    assert built.names == ("OUT1", "OUT2", "OUT3")
    assert built.ports == ("REF", "OUT1", "OUT2", "OUT3", "S", "VSS")
    assert built.counts() == {"REF": 2, "OUT1": 2, "OUT2": 4, "OUT3": 6}


@pytest.mark.parametrize("ratios, names, start, fragment", [
    ([1],    ["A", "B"],       "names = ['A', 'B'] ",     "one net name for each of the 1 ratios"),
    ([1, 2], ["A"],            "names = ['A'] ",          "one net name for each of the 2 ratios"),
    ([1],    [],               "names = [] ",             "one net name for each"),
    ([1],    "OUT",            "names = 'OUT' ",          "one net name for each"),
    ([1],    ["a b"],          "names[0] = 'a b' ",       "letters, digits and underscores"),
    ([1],    ["1out"],         "names[0] = '1out' ",      "letters, digits and underscores"),
    ([1],    [""],             "names[0] = '' ",          "letters, digits and underscores"),
    ([1, 1], ["out", 5],       "names[1] = 5 ",           "letters, digits and underscores"),
    ([1],    [None],           "names[0] = None ",        "letters, digits and underscores"),
    ([1],    ["REF"],          "names[0] = 'REF' ",       "taken by a port"),
    ([1],    ["s"],            "names[0] = 's' ",         "taken by a port"),
    ([1],    ["vss"],          "names[0] = 'vss' ",       "taken by a port"),
    ([1],    ["Vdd"],          "names[0] = 'Vdd' ",       "taken by a port"),
    ([1, 1], ["out", "OUT"],   "names = ['out', 'OUT'] ", "must not repeat"),
])
def test_mirror_refuses_names(ratios, names, start, fragment):
    refused(lambda: Mirror(ratios=ratios, names=names), start, fragment)


@pytest.mark.parametrize("options, units", [
    ({"ratios": [1], "rows": 3},                        2),
    ({"ratios": [2], "rows": 2},                        3),
    ({"ratios": [1, 2], "reference_units": 2, "rows": 3}, 8),
    ({"ratios": [64], "rows": 8},                       65),
])
def test_mirror_refuses_rows_that_do_not_divide(options, units):
    refused(lambda: Mirror(**options), f"ratios = {options['ratios']} give {units} units",
            f"rows = {options['rows']} does not divide")


# ------------------------------------------------------------------------------
# CascodeStack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, start, fragment", [
    ({"finger": 0.29},      "finger = 0.29 ",     "allowed range 0.3 to 10 um"),
    ({"finger": 10.01},     "finger = 10.01 ",    "allowed range 0.3 to 10 um"),
    ({"finger": 2.405},     "finger = 2.405 ",    "10 nm grid"),
    ({"l_main": 0.12},      "l_main = 0.12 ",     "allowed range 0.13 to 10 um"),
    ({"l_main": 10.01},     "l_main = 10.01 ",    "allowed range 0.13 to 10 um"),
    ({"l_main": 2.005},     "l_main = 2.005 ",    "10 nm grid"),
    ({"l_cascode": 0.12},   "l_cascode = 0.12 ",  "allowed range 0.13 to 10 um"),
    ({"l_cascode": 10.01},  "l_cascode = 10.01 ", "allowed range 0.13 to 10 um"),
    ({"l_cascode": 0.135},  "l_cascode = 0.135 ", "10 nm grid"),
    ({"fingers": 0},        "fingers = 0 ",       "allowed range 2 to 32"),
    ({"fingers": 1},        "fingers = 1 ",       "allowed range 2 to 32"),
    ({"fingers": 33},       "fingers = 33 ",      "allowed range 2 to 32"),
    ({"fingers": 34},       "fingers = 34 ",      "allowed range 2 to 32"),
    ({"fingers": 3},        "fingers = 3 ",       "must be even (2 to 32)"),
    ({"fingers": 31},       "fingers = 31 ",      "must be even (2 to 32)"),
    ({"dummies": 0},        "dummies = 0 ",       "allowed range 1 to 4"),
    ({"dummies": 5},        "dummies = 5 ",       "allowed range 1 to 4"),
])
def test_cascode_refuses_past_limit(options, start, fragment):
    refused(lambda: CascodeStack(**options), start, fragment)


@pytest.mark.parametrize("options", [
    {"finger": 0.3}, {"finger": 0.31}, {"finger": 10.0},
    {"l_main": 0.13}, {"l_main": 10.0}, {"l_cascode": 0.13}, {"l_cascode": 10.0},
    {"l_main": 0.13, "l_cascode": 10.0},
    {"fingers": 2}, {"fingers": 4}, {"fingers": 32},
    {"dummies": 1}, {"dummies": 4},
])
def test_cascode_accepts_inside_limit(options):
    assert_kept(CascodeStack(**options), options)


# ------------------------------------------------------------------------------
# MosResistor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, start, fragment", [
    ({"finger": 0.29},   "finger = 0.29 ",  "allowed range 0.3 to 10 um"),
    ({"finger": 10.01},  "finger = 10.01 ", "allowed range 0.3 to 10 um"),
    ({"finger": 0.305},  "finger = 0.305 ", "10 nm grid"),
    ({"l": 0.12},        "l = 0.12 ",       "allowed range 0.13 to 10 um"),
    ({"l": 10.01},       "l = 10.01 ",      "allowed range 0.13 to 10 um"),
    ({"l": 2.005},       "l = 2.005 ",      "10 nm grid"),
    ({"series": 0},      "series = 0 ",     "allowed range 1 to 8"),
    ({"series": 9},      "series = 9 ",     "allowed range 1 to 8"),
    ({"units": 0},       "units = 0 ",      "allowed range 1 to 8"),
    ({"units": 9},       "units = 9 ",      "allowed range 1 to 8"),
    ({"dummies": 0},     "dummies = 0 ",    "allowed range 1 to 4"),
    ({"dummies": 5},     "dummies = 5 ",    "allowed range 1 to 4"),
])
def test_mos_resistor_refuses_past_limit(options, start, fragment):
    refused(lambda: MosResistor(**options), start, fragment)


@pytest.mark.parametrize("options", [
    {"finger": 0.3}, {"finger": 0.31}, {"finger": 9.99}, {"finger": 10.0},
    {"l": 0.13}, {"l": 0.14}, {"l": 9.99}, {"l": 10.0},
    {"series": 1}, {"series": 2}, {"series": 7}, {"series": 8},
    {"units": 1}, {"units": 2}, {"units": 7}, {"units": 8},
    {"dummies": 1}, {"dummies": 4},
])
def test_mos_resistor_accepts_inside_limit(options):
    assert_kept(MosResistor(**options), options)


def test_mos_resistor_devices():
    built = MosResistor("nmos", 0.4, 3.0, 3, 2)
    assert built.devices() == [
        array.Device("a1",    "XA1", "G",   "S",   0.4, 3.0, 1, 4),
        array.Device("a2",    "XA2", "G",   "XA1", 0.4, 3.0, 1, 4),
        array.Device("a3",    "DA",  "G",   "XA2", 0.4, 3.0, 1, 4),
        array.Device("b1",    "XB1", "G",   "S",   0.4, 3.0, 1, 4),
        array.Device("b2",    "XB2", "G",   "XB1", 0.4, 3.0, 1, 4),
        array.Device("b3",    "DB",  "G",   "XB2", 0.4, 3.0, 1, 4),
        array.Device("dummy", "S",   "VSS", "S",   0.4, 3.0, 1, 2),
    ]
    assert built.ports == ("DA", "DB", "G", "S", "VSS")


@pytest.mark.parametrize("series, columns", [
    (1, ("DA", "S")),
    (3, ("XA1", "XA2", "DA", "XA2", "XA1", "S")),
])
def test_mos_resistor_unit_columns(series, columns):
    fingers, nets = MosResistor(series=series, units=2, dummies=1).rows_of_fingers()[0]
    # two halves of two units of 2 x series fingers, a dummy at each end
    assert len(fingers) == 2 * 2 * 2 * series + 2
    assert all(finger.gate == "G" for finger in fingers[1:-1])
    assert tuple(nets[2:2 + len(columns)]) == columns
    assert tuple(nets[2 + len(columns):2 + 2 * len(columns)]) == columns


# ------------------------------------------------------------------------------
# Latch-up size
# ------------------------------------------------------------------------------

# Each size grows in grid steps until it is refused: the height decides for
# the finger steps, the width for the l steps.
GROWING = {
    "pair_finger":   (lambda finger: DiffPair("nmos", finger, 10.0, 8, 4, 1),       2.0, 0.02),
    "pair_l":        (lambda l: DiffPair("pmos", 10.0, l, 8, 4, 1),                 3.0, 0.01),
    "mirror_finger": (lambda finger: Mirror("nmos", finger, 10.0, 2, [3], rows=4), 4.0, 0.01),
}

def latchup_boundary(build, start, step):
    """The last accepted value, the first refused one and its message."""
    value = start
    build(value)
    for _ in range(500):
        following = round(value + step, 6)
        try:
            build(following)
        except ValueError as error:
            return value, following, str(error)
        value = following
    raise AssertionError(f"nothing refused up to {value}")


def farthest_diffusion(layout, cell):
    """Largest distance in um from device diffusion to the inner edge of the ring."""
    activ = polygons(merged(layout, cell, ACTIV))
    rings = [polygon for polygon in activ if polygon.holes()]
    assert len(rings) == 1
    hole = hole_box(rings[0])

    def reach(low, high, edge_low, edge_high):
        middle = min(max((edge_low + edge_high) / 2, low), high)
        return min(middle - edge_low, edge_high - middle)

    distances = [min(reach(box.left, box.right, hole.left, hole.right),
                     reach(box.bottom, box.top, hole.bottom, hole.top))
                 for box in (polygon.bbox() for polygon in activ if not polygon.holes())]
    return max(distances) / UM


@pytest.mark.parametrize("case", GROWING)
def test_latchup_refusal_one_step_past(case):
    build, start, step = GROWING[case]
    _, _, message = latchup_boundary(build, start, step)
    assert message.startswith("the array would be "), message
    assert "LU.a and LU.b allow 20 um" in message, message
    assert "narrower or lower" in message, message


@pytest.mark.parametrize("case", GROWING)
def test_latchup_accepted_size_drawn(case):
    build, start, step = GROWING[case]
    accepted, _, _ = latchup_boundary(build, start, step)
    assert farthest_diffusion(*build(accepted).layout()) <= 20.0


@pytest.mark.parametrize("case", [
    "pair_finger",
    "pair_l",
    "mirror_finger",
])
def test_latchup_refused_size_drawn(monkeypatch, case):
    build, start, step = GROWING[case]
    _, past, _ = latchup_boundary(build, start, step)

    # the refused size drawn with the check skipped
    monkeypatch.setattr(array.MatchedArray, "check_size", lambda self: None)
    assert farthest_diffusion(*build(past).layout()) > 20.0


@pytest.mark.parametrize("case, names", [
    ("pair_l",        "finger, l, fingers or rows"),
    ("mirror_finger", "finger, l, unit_fingers, ratios, reference_units or rows"),
])
def test_latchup_message_names_own_parameters(case, names):
    build, start, step = GROWING[case]
    _, _, message = latchup_boundary(build, start, step)
    assert f"so {names} must give" in message, message


def test_cascode_largest_fits_latchup():
    # one row of at most 10 um fingers is never 40 um high
    built = CascodeStack("nmos", 10.0, 10.0, 10.0, 32, 4)
    x0, y0, x1, y1 = built.plan().inner
    assert y1 - y0 < 40.0 < x1 - x0


def test_mos_resistor_largest_fits_latchup():
    # the deepest bus channel under 10 um fingers still leaves the row below 40 um high
    built = MosResistor("nmos", 10.0, 10.0, 8, 8, 4)
    x0, y0, x1, y1 = built.plan().inner
    assert y1 - y0 < 40.0 < x1 - x0
    assert built.latchup_distance() < 20.0


# No size within its ranges brings a resistor row within reach of the 20 um
# limit, so its check is run against a lowered one.
def test_mos_resistor_latchup_boundary(monkeypatch):
    limit = 5.0
    monkeypatch.setattr(array, "LATCHUP", limit)

    def build(finger):
        return MosResistor("nmos", finger, 1.0, 2, 1)

    accepted, past, message = latchup_boundary(build, 3.0, 0.01)
    assert message.startswith("the array would be "), message
    assert f"LU.a and LU.b allow {limit:g} um" in message, message
    assert "so finger, l, series or units must give" in message, message
    assert farthest_diffusion(*build(accepted).layout()) <= limit

    monkeypatch.setattr(array.MatchedArray, "check_size", lambda self: None)
    assert farthest_diffusion(*build(past).layout()) > limit


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------

LENGTHS  = ["1.0", "1u", math.nan, math.inf, -math.inf, True, False, None, [1.0], 10**400]
COUNTS   = [4.0, "4", math.nan, math.inf, True, None, [4]]


@pytest.mark.parametrize("primitive, name", [
    (DiffPair, "finger"), (DiffPair, "l"),
    (Mirror, "finger"), (Mirror, "l"),
    (CascodeStack, "finger"), (CascodeStack, "l_main"), (CascodeStack, "l_cascode"),
    (MosResistor, "finger"), (MosResistor, "l"),
])
@pytest.mark.parametrize("value", LENGTHS, ids=lambda value: repr(value)[:10])
def test_refuses_garbled_length(primitive, name, value):
    refused(lambda: primitive(**{name: value}), f"{name} = ", "finite number")


@pytest.mark.parametrize("primitive, name, low, high", [
    (DiffPair, "fingers", 4, 64), (DiffPair, "rows", 1, 8), (DiffPair, "dummies", 1, 4),
    (Mirror, "unit_fingers", 2, 8), (Mirror, "rows", 1, 8), (Mirror, "dummies", 1, 4),
    (Mirror, "reference_units", 1, 16),
    (CascodeStack, "fingers", 2, 32), (CascodeStack, "dummies", 1, 4),
    (MosResistor, "series", 1, 8), (MosResistor, "units", 1, 8), (MosResistor, "dummies", 1, 4),
])
@pytest.mark.parametrize("value", COUNTS, ids=lambda value: repr(value)[:10])
def test_refuses_garbled_count(primitive, name, low, high, value):
    refused(lambda: primitive(**{name: value}), f"{name} = ", f"whole number from {low} to {high}")


@pytest.mark.parametrize("build, start, fragment", [
    (lambda: DiffPair(finger=math.nan),       "finger = ",    "0.6 to 10 um"),
    (lambda: Mirror(l="1.0"),                 "l = ",         "0.13 to 10 um"),
    (lambda: CascodeStack(l_cascode=None),    "l_cascode = ", "0.13 to 10 um"),
    (lambda: MosResistor(finger="0.5"),       "finger = ",    "0.3 to 10 um"),
    (lambda: MosResistor(l=None),             "l = ",         "0.13 to 10 um"),
], ids=["pair_finger", "mirror_l", "cascode_l_cascode", "resistor_finger", "resistor_l"])
def test_garbled_length_gives_range(build, start, fragment):
    refused(build, start, fragment)


def test_refuses_huge_count():
    refused(lambda: DiffPair(fingers=10**400), "fingers = 1000", "allowed range 4 to 64")


@pytest.mark.parametrize("ratios, start", [
    (None,          "ratios = None "),
    (2,             "ratios = 2 "),
    ("12",          "ratios = '12' "),
    ({1: 1},        "ratios = {1: 1} "),
    ([2.0],         "ratios[0] = 2.0 "),
    (["2"],         "ratios[0] = '2' "),
    ([True],        "ratios[0] = True "),
    ([None],        "ratios[0] = None "),
    ([1, math.nan], "ratios[1] = nan "),
    ([[2]],         "ratios[0] = [2] "),
])
def test_mirror_refuses_garbled_ratios(ratios, start):
    refused(lambda: Mirror(ratios=ratios), start)
