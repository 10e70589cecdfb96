# ==============================================================================
# test_gmid.py    gm/ID tables, stage-1 sizes and estimate
# ==============================================================================

import atexit
import math
import shutil
import tempfile
from pathlib import Path

import pytest

from conftest import CASES
from kotori_cells import gmid, sim
from kotori_cells.design.gmid import (NOISE_CORNERS, PseudoCorner, PseudoNoise, bridge_referred, cascode_share,
                                      estimate_stage1, largest, report, stage_gain)
from kotori_cells.gmid import Device, DeviceChoice, Point, Stage1Choice, Stage1Sizes, Table, TableError

CASE_FOLDER = Path(tempfile.mkdtemp(prefix="kotori-gmid-cases-"))
atexit.register(shutil.rmtree, CASE_FOLDER, ignore_errors=True)
UNGENERATED = {"gmid_table_no_generated.csv", "gmid_table_old_generated.csv",
               "gmid_table_pseudo_no_generated.csv"}


def case(name):
    """A table case, given the generator's first line unless it is a case without one."""
    text = (CASES / name).read_text()
    path = CASE_FOLDER / name
    path.write_text(text if name in UNGENERATED else f"{gmid.GENERATED}\n{text}")
    return path


NMOS   = Table.read(case("gmid_table_nmos.csv"), "sg13_lv_nmos")
PMOS   = Table.read(case("gmid_table_pmos.csv"), "sg13_lv_pmos")
PSEUDO = PseudoNoise.read(case("gmid_table_pseudo.csv"))

# tabulated gate voltages of the real tables checked against ngspice
CHECK_LENGTH = 0.5
CHECK_DRAIN  = 0.3
CHECK_GATE   = {"sg13_lv_nmos": 0.30, "sg13_lv_pmos": 0.40}
CHECK_STEP   = 0.005
CHECK_WIDTH  = 5.0
TAGS         = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def choice(branch=25e-6, diode=2e-6, first=None, cascode=None, load=None, source=None):
    return Stage1Choice(branch, diode,
                        first or DeviceChoice(20, 0.5, 20, 0.3),
                        cascode or DeviceChoice(18, 0.26, 20, 0.3),
                        load or DeviceChoice(20, 0.5, 4),
                        source or DeviceChoice(8, 2, 12))


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def test_real_tables_load():
    for device in gmid.DEVICES:
        table = Table.load(device)
        assert set(table.curves) == {(l, vds) for l in gmid.LENGTHS for vds in gmid.DRAINS}
    pseudo = PseudoNoise.load()
    assert set(NOISE_CORNERS) <= set(pseudo.corners)


def test_load_from_folder(tmp_path):
    shutil.copy(case("gmid_table_nmos.csv"), tmp_path / "sg13_lv_nmos.csv")
    shutil.copy(case("gmid_table_pseudo.csv"), tmp_path / "pseudo_res.csv")
    assert Table.load("sg13_lv_nmos", tmp_path).at(0.5, 0.3, gm_id=15) == NMOS.at(0.5, 0.3, gm_id=15)
    assert PseudoNoise.load(tmp_path).corners == PSEUDO.corners


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="device = 'sg13_hv_nmos'"):
        Table.load("sg13_hv_nmos")


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match=r"cannot read .*sg13_lv_nmos\.csv"):
        Table.load("sg13_lv_nmos", tmp_path)
    with pytest.raises(TableError, match=r"cannot read .*pseudo_res\.csv"):
        PseudoNoise.load(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("gmid_table_no_generated.csv", "line 1: '# test table .* is not the generated line"),
    ("gmid_table_old_generated.csv", "line 1: '# gm/ID table whose first line names another generator"),
    ("gmid_table_header.csv", "line 3: header 'l_um,vds_v,vgs_v,id_a,id_w,gm_id"),
    ("gmid_table_garbled.csv", "line 20: cgg_w '1.2e-1S' is not a number"),
    ("gmid_table_nan.csv", "line 30: sid_w 'nan' is not finite"),
    ("gmid_table_short_row.csv", "line 25: 9 fields, expected 10"),
    ("gmid_table_missing_curve.csv", "no curve at l 2 um, vds 0.6 V"),
    ("gmid_table_empty_curve.csv", "curve at l 0.26 um, vds 0.3 V .*empty curve"),
])
def test_bad_table_is_refused(name, message):
    with pytest.raises(TableError, match=message) as caught:
        Table.read(case(name), "sg13_lv_nmos")
    assert name in str(caught.value)


@pytest.mark.parametrize("name, message", [
    ("gmid_table_pseudo_no_generated.csv", "line 1: .* is not the generated line"),
    ("gmid_table_pseudo_garbled.csv", "line 5: sin_1m '8e-2.9' is not a number"),
    ("gmid_table_pseudo_twice.csv", "line 5: corner tt appears twice"),
    ("gmid_table_pseudo_no_ff_hot.csv", "no ff_hot row"),
    ("gmid_table_nmos.csv", "line 3: header 'l_um,vds_v"),
])
def test_bad_pseudo_table_is_refused(name, message):
    with pytest.raises(TableError, match=message) as caught:
        PseudoNoise.read(case(name))
    assert name in str(caught.value)


def test_table_error_is_a_value_error():
    assert issubclass(TableError, ValueError)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def test_lookup_by_gm_id():
    # halfway between gm/ID 20 and 10 at l 0.5 um, vds 0.3 V
    point = NMOS.at(0.5, 0.3, gm_id=15)
    assert point.id_w == pytest.approx(math.sqrt(1e-7 * 1e-6), rel=1e-9, abs=0)
    assert point.sid_w == pytest.approx(math.sqrt(1e-26 * 1e-25), rel=1e-9, abs=0)
    assert point.gds_id == pytest.approx(0.75, rel=1e-9, abs=0)
    assert point.cgg_w == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert point.vgs == pytest.approx(0.35, rel=1e-9, abs=0)
    assert point.vdsat == pytest.approx(0.10, rel=1e-9, abs=0)


def test_lookup_between_drain_voltages():
    # the 0.6 V curve has twice the current and noise, half the gds and 10 mV less VGS
    point = NMOS.at(0.5, 0.45, gm_id=15)
    assert point.id_w == pytest.approx(1.5 * math.sqrt(1e-7 * 1e-6), rel=1e-9, abs=0)
    assert point.sid_w == pytest.approx(1.5 * math.sqrt(1e-26 * 1e-25), rel=1e-9, abs=0)
    assert point.gds_id == pytest.approx(0.5625, rel=1e-9, abs=0)
    assert point.vgs == pytest.approx(0.345, rel=1e-9, abs=0)


def test_lookup_by_current_per_width():
    point = NMOS.at(0.5, 0.3, id_w=math.sqrt(1e-7 * 1e-6))
    assert point.gm_id == pytest.approx(15, rel=1e-9, abs=0)
    assert point.vgs == pytest.approx(0.35, rel=1e-9, abs=0)


def test_lookup_by_current_per_width_between_drain_voltages():
    # gm/ID falls by 10 a decade from 20 at 1e-7 A/um (0.3 V) and at 2e-7 A/um (0.6 V)
    id_w = 4e-7
    expected = (20 - 10 * math.log10(id_w / 1e-7) + 20 - 10 * math.log10(id_w / 2e-7)) / 2
    assert NMOS.at(0.5, 0.45, id_w=id_w).gm_id == pytest.approx(expected, rel=1e-9, abs=0)


def test_weak_inversion_turnover_is_dropped():
    # gm/ID 20 also appears below the peak at 0.1 V
    assert NMOS.at(0.5, 0.3, gm_id=20).vgs == pytest.approx(0.3, rel=1e-9, abs=0)


def test_length_selects_curve():
    assert NMOS.at(2, 0.3, gm_id=15).id_w == pytest.approx(0.25 * math.sqrt(1e-7 * 1e-6), rel=1e-9, abs=0)
    assert NMOS.at(0.13, 0.3, gm_id=15).id_w == pytest.approx(4 * math.sqrt(1e-7 * 1e-6), rel=1e-9, abs=0)


@pytest.mark.parametrize("arguments, message", [
    ({"l": 0.5, "vds": 0.3, "gm_id": 25.001}, r"gm_id = 25.001 1/V is outside 5..25 1/V"),
    ({"l": 0.5, "vds": 0.3, "gm_id": 4.999}, r"gm_id = 4.999 1/V is outside 5..25 1/V"),
    ({"l": 0.5, "vds": 0.3, "id_w": 0.999e-8}, r"id_w = 9.99e-09 A/um is outside 1e-08..1e-05 A/um"),
    ({"l": 0.5, "vds": 0.3, "id_w": 1.001e-5}, r"id_w = 1.001e-05 A/um is outside 1e-08..1e-05 A/um"),
    ({"l": 0.5, "vds": 0.3, "id_w": 0.0}, r"id_w = 0 A/um must be positive"),
    ({"l": 0.12, "vds": 0.3, "gm_id": 15}, r"l = 0.12 um is not a tabulated length \(0.13, 0.18, 0.26, 0.5, 1, 2"),
    ({"l": 2.01, "vds": 0.3, "gm_id": 15}, r"l = 2.01 um is not a tabulated length"),
    ({"l": 0.7, "vds": 0.3, "gm_id": 15}, r"l = 0.7 um is not a tabulated length"),
    ({"l": 0.500002, "vds": 0.3, "gm_id": 15}, r"l = 0.500002 um is not a tabulated length"),
    ({"l": 0.5, "vds": 0.29, "gm_id": 15}, r"vds = 0.29 V is outside the tabulated 0.3..0.6 V"),
    ({"l": 0.5, "vds": 0.61, "gm_id": 15}, r"vds = 0.61 V is outside the tabulated 0.3..0.6 V"),
    ({"l": 0.5, "vds": 0.3}, "exactly one of gm_id and id_w"),
    ({"l": 0.5, "vds": 0.3, "gm_id": 15, "id_w": 1e-7}, "exactly one of gm_id and id_w"),
])
def test_lookup_past_limit_is_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        NMOS.at(**arguments)


def test_id_w_range_at_mid_drain_names_the_narrower_curve():
    # the 0.6 V curve starts at 2e-8 A/um
    with pytest.raises(ValueError, match=r"2e-08..2e-05 A/um, the range of the sg13_lv_nmos curve at l 0.5 um, vds 0.6"):
        NMOS.at(0.5, 0.45, id_w=1.5e-8)


@pytest.mark.parametrize("arguments", [
    {"l": 0.5, "vds": 0.3, "gm_id": 25},
    {"l": 0.5, "vds": 0.3, "gm_id": 5},
    {"l": 0.5, "vds": 0.3, "id_w": 1e-8},
    {"l": 0.5, "vds": 0.3, "id_w": 1e-5},
    {"l": 0.13, "vds": 0.3, "gm_id": 15},
    {"l": 2, "vds": 0.3, "gm_id": 15},
    {"l": 0.5000009, "vds": 0.3, "gm_id": 15},
    {"l": 0.5, "vds": 0.6, "gm_id": 15},
])
def test_lookup_at_limit_succeeds(arguments):
    assert isinstance(NMOS.at(**arguments), Point)


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

def check_deck():
    lines = [f"gm/ID check w {CHECK_WIDTH:g} um l {CHECK_LENGTH:g} um vds {CHECK_DRAIN:g} V tt", sim.header("tt")]
    for device, sign in (("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)):
        tag = TAGS[device]
        for step, name in ((-1, "low"), (1, "high")):
            gate = sign * (CHECK_GATE[device] + step * CHECK_STEP)
            lines += [f"X{tag}{name} d{tag}{name} g{tag}{name} 0 0 {device} w={CHECK_WIDTH:g}u "
                      f"l={CHECK_LENGTH:g}u ng=1 m=1",
                      f"VG{tag}{name} g{tag}{name} 0 {gate:g}",
                      f"VD{tag}{name} d{tag}{name} 0 {sign * CHECK_DRAIN:g}"]
    lines += ["", ".control", "set numdgt=12", "op"]
    for tag in TAGS.values():
        for name in ("low", "high"):
            lines += [f"let i_{tag}{name} = abs(i(VD{tag}{name}))", f"print i_{tag}{name}"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def currents():
    names = [f"i_{tag}{name}" for tag in TAGS.values() for name in ("low", "high")]
    found = sim.figures(sim.run(check_deck()), names)
    return {name: values[0] for name, values in found.items()}


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_table_against_ngspice(device, currents):
    tag = TAGS[device]
    low, high = currents[f"i_{tag}low"], currents[f"i_{tag}high"]
    mean = (low + high) / 2
    gm_id = (high - low) / (2 * CHECK_STEP) / mean

    point = Table.load(device).at(CHECK_LENGTH, CHECK_DRAIN, id_w=mean / CHECK_WIDTH)
    assert point.vgs == pytest.approx(CHECK_GATE[device], abs=1e-3)
    assert point.gm_id == pytest.approx(gm_id, rel=0.02, abs=0)


# ------------------------------------------------------------------------------
# Stage-1 sizes
# ------------------------------------------------------------------------------

def test_input_sizes():
    # 25 uA at 1e-7 A/um is 250 um, 83.333 um a finger, snapped to 83.34 um
    sizes = gmid.size_stage1(choice(first=DeviceChoice(20, 0.5, 3, 0.3)), NMOS, PMOS)
    first = sizes.input
    assert (first.name, first.kind, first.finger, first.fingers, first.l) == ("input", "nmos", 83.34, 3, 0.5)
    assert first.w == pytest.approx(250.02, abs=1e-9)
    assert first.point.id_w == pytest.approx(25e-6 / 250.02, rel=1e-12, abs=0)
    assert first.point.gm_id == pytest.approx(25 - 5 * (math.log10(25e-6 / 250.02) + 8), rel=1e-9)


def test_currents_and_kinds():
    sizes = gmid.size_stage1(choice(), NMOS, PMOS)
    assert [(device.name, device.kind) for device in sizes.devices] == [
        ("input", "nmos"), ("cascode", "nmos"), ("diode", "pmos"), ("source", "pmos")]
    assert [device.current for device in sizes.devices] == [25e-6, 25e-6, 2e-6, pytest.approx(23e-6)]
    assert sizes.cascode.vds == 0.3


def test_diode_follows_own_gate():
    sizes = gmid.size_stage1(choice(), NMOS, PMOS)
    diode = sizes.diode
    assert diode.finger == 3.04

    # VGS rises 0.1 V a decade from 0.5 V at 1e-7 A/um (0.3 V) and 0.49 V at 2e-7 A/um (0.6 V)
    id_w = 2e-6 / (3.04 * 4)
    low = 0.5 + 0.1 * math.log10(id_w / 1e-7)
    high = 0.49 + 0.1 * math.log10(id_w / 2e-7)
    slope = (high - low) / 0.3
    assert diode.vds == pytest.approx((low - 0.3 * slope) / (1 - slope), abs=1e-8)
    assert diode.point.vgs == pytest.approx(diode.vds, abs=1e-8)
    assert sizes.source.vds == diode.point.vgs


def test_settle():
    assert gmid.settle(lambda vds: 0.5 - (vds - 0.3) / 30, 0.45) == pytest.approx(0.51 * 30 / 31, abs=1e-9)


def test_settle_refuses_oscillation():
    with pytest.raises(ValueError, match="diode vds did not settle to its own vgs within 50 steps"):
        gmid.settle(lambda vds: 0.9 - vds, 0.3)


@pytest.mark.parametrize("finger, fails", [(0.58, True), (0.60, False)])
def test_input_finger_limit(finger, fails):
    # 1e-7 A/um at gm/ID 20, twenty fingers
    branch = finger * 20 * 1e-7
    trial = choice(branch=branch, diode=branch / 4,
                   cascode=DeviceChoice(18, 0.26, 1, 0.3), load=DeviceChoice(20, 0.5, 1),
                   source=DeviceChoice(10, 2, 1))
    if fails:
        with pytest.raises(ValueError, match=r"input finger 0.58 um is below 0.6 um \(input pair fingers"):
            gmid.size_stage1(trial, NMOS, PMOS)
    else:
        assert gmid.size_stage1(trial, NMOS, PMOS).input.finger == 0.6


def device(name, finger, fingers=1):
    point = Point(20, 1e-7, 1, 1e-15, 1e-26, 0.3, 0.1)
    return Device(name, gmid.KINDS[name], finger, fingers, 0.5, 1e-6, point, 0.3)


@pytest.mark.parametrize("name, finger, message", [
    ("input", 0.61, r"input finger 0.61 um is off the 20 nm grid"),
    ("input", 0.58, r"input finger 0.58 um is below 0.6 um"),
    ("cascode", 0.155, r"cascode finger 0.155 um is off the 10 nm grid"),
    ("source", 0.14, r"source finger 0.14 um is below 0.15 um"),
    ("diode", math.nan, r"diode finger nan um is off the 10 nm grid"),
])
def test_finger_past_rule_is_refused(name, finger, message):
    with pytest.raises(ValueError, match=message):
        device(name, finger)


@pytest.mark.parametrize("name, finger", [("input", 0.6), ("input", 0.62), ("cascode", 0.15), ("diode", 0.16)])
def test_finger_on_rule_succeeds(name, finger):
    assert device(name, finger, 4).w == pytest.approx(4 * finger, abs=1e-12)


@pytest.mark.parametrize("fingers", [0, -1, 2.0])
def test_fingers_must_be_whole(fingers):
    with pytest.raises(ValueError, match="input fingers"):
        device("input", 1.0, fingers)


@pytest.mark.parametrize("branch, diode, message", [
    (0.0, 1e-6, "branch_current = 0 A must be positive"),
    (-25e-6, 1e-6, "branch_current = -2.5e-05 A must be positive"),
    (math.nan, 1e-6, "branch_current = nan A must be positive"),
    (25e-6, 0.0, "diode_current = 0 A must be positive"),
    (25e-6, -1e-6, "diode_current = -1e-06 A must be positive"),
    (25e-6, 25e-6, "diode_current = 2.5e-05 A must be below branch_current = 2.5e-05 A"),
    (25e-6, 30e-6, "diode_current = 3e-05 A must be below branch_current"),
])
def test_currents_past_limit_are_refused(branch, diode, message):
    with pytest.raises(ValueError, match=message):
        gmid.size_stage1(choice(branch=branch, diode=diode), NMOS, PMOS)


def test_currents_just_inside_pass():
    gmid.check_currents(25e-6, 25e-6 * (1 - 1e-9))
    gmid.check_currents(1e-15, 1e-16)


@pytest.mark.parametrize("changes, message", [
    ({"first": DeviceChoice(20, 0.5, 20)}, "input vds must be given"),
    ({"cascode": DeviceChoice(18, 0.26, 20)}, "cascode vds must be given"),
    ({"load": DeviceChoice(20, 0.5, 4, 0.4)}, "diode vds = 0.4 V must be left unset"),
    ({"source": DeviceChoice(8, 2, 12, 0.4)}, "source vds = 0.4 V must be left unset"),
    ({"cascode": DeviceChoice(26, 0.26, 20, 0.3)}, "cascode: gm_id = 26 1/V is outside 5..25 1/V"),
    ({"cascode": DeviceChoice(18, 0.7, 20, 0.3)}, "cascode: l = 0.7 um is not a tabulated length"),
    ({"first": DeviceChoice(20, 0.5, 20, 0.61)}, "input: vds = 0.61 V is outside"),
    ({"load": DeviceChoice(20, 0.5, 0)}, "diode fingers = 0 must be a whole number"),
])
def test_choice_past_limit_names_device(changes, message):
    with pytest.raises(ValueError, match=message):
        gmid.size_stage1(choice(**changes), NMOS, PMOS)


def test_diode_gate_past_drain_range_is_refused():
    # at gm/ID 5 the test PMOS sits at 0.7 V, above the 0.6 V curve
    with pytest.raises(ValueError, match=r"diode: vds = 0.\d+ V is outside the tabulated 0.3..0.6 V"):
        gmid.size_stage1(choice(load=DeviceChoice(5, 0.5, 1)), NMOS, PMOS)


# ------------------------------------------------------------------------------
# Stage-1 estimate
# ------------------------------------------------------------------------------

def round_sizes(input_sid_w=1e-26, cascode_sid_w=0.0):
    def part(name, finger, fingers, current, gm_id, gds_id, cgg_w, sid_w):
        point = Point(gm_id, 1e-7, gds_id, cgg_w, sid_w, 0.3, 0.1)
        return Device(name, gmid.KINDS[name], finger, fingers, 0.5, current, point, 0.3)
    return Stage1Sizes(
        part("input",   5.0, 20, 25e-6, 20, 1.0, 0.97e-15, input_sid_w),   # W 100 um
        part("cascode", 1.0, 10, 25e-6, 18, 1.0, 1e-15,    cascode_sid_w), # W 10 um
        part("diode",   1.0,  4,  2e-6, 20, 0.5, 2.5e-12,  0.0),           # W 4 um
        part("source",  2.0, 10, 23e-6,  8, 0.2, 1e-15,    0.0))           # W 20 um


def test_gain_formula():
    # 2 pi 1 MHz 1 pF = 6.2832 uS, |10 + j 6.2832| uS = 11.810 uS
    assert stage_gain(1e-3, 1e-5, 1e-12, 1e6) == pytest.approx(84.673, rel=1e-4, abs=0)


def test_gain_of_round_sizes():
    estimate = estimate_stage1(round_sizes(), PSEUDO)
    # gm1 20 * 25 uA, g_out 40 + 1 + 4.6 + 25 * 25 / 450 uS, C_out 2.5 pF/um * 4 um
    g_out = 40e-6 + 1e-6 + 4.6e-6 + 25e-6 * 25e-6 / 450e-6
    expected = 500e-6 / math.sqrt(g_out ** 2 + (2 * math.pi * 1e6 * 10e-12) ** 2)
    assert estimate.gm1 == pytest.approx(500e-6, rel=1e-12, abs=0)
    assert estimate.g_out == pytest.approx(g_out, rel=1e-12, abs=0)
    assert estimate.c_out == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert estimate.gain == pytest.approx(expected, rel=1e-12, abs=0)
    assert estimate.gain == pytest.approx(6.3728, rel=1e-4, abs=0)
    assert estimate.gain_db == pytest.approx(16.087, abs=1e-3)


def test_input_divider():
    # 0.97 fF/um * 100 um + 3 fF of the tt row = 100 fF against 400 fF
    estimate = estimate_stage1(round_sizes(), PSEUDO)
    assert estimate.c_in == pytest.approx(100e-15, rel=1e-12, abs=0)
    assert estimate.attenuation == pytest.approx(0.8, rel=1e-12, abs=0)


def test_bridge_referred():
    # sqrt(2 * 1e-24) / 500 uS / 0.8 = 3.5355 nV/rtHz
    assert bridge_referred(1e-24, 500e-6, 0.8) == pytest.approx(3.5355e-9, rel=1e-4, abs=0)


def test_cascode_share():
    # gm equal to w Cx leaves half the power
    assert cascode_share(2 * math.pi * 1e6 * 1e-13, 1e-13, 1e6) == pytest.approx(0.5, rel=1e-12, abs=0)


def test_cascode_term():
    # gm 18 * 25 uA against 1 fF/um * 10 um at 1 MHz
    estimate = estimate_stage1(round_sizes(input_sid_w=0.0, cascode_sid_w=1e-25), PSEUDO)
    admittance = 2 * math.pi * 1e6 * 10e-15
    share = admittance ** 2 / (450e-6 ** 2 + admittance ** 2)
    expected = math.sqrt(2 * 1e-25 * 10 * share) / 500e-6 / 0.8
    assert estimate.contributions["cascode"] == pytest.approx(expected, rel=1e-12, abs=0)
    assert estimate.contributions["cascode"] == pytest.approx(4.9364e-13, rel=1e-4, abs=0)
    assert estimate.contributions["input"] == 0.0


def test_noise_sum_of_two_sources():
    estimate = estimate_stage1(round_sizes(), PSEUDO)
    device_term = math.sqrt(2 * 1e-26 * 100) / 500e-6 / 0.8
    tt_term = math.sqrt(2 * 2e-29) / (2 * math.pi * 1e6 * 400e-15)
    ff_hot_term = math.sqrt(2 * 8e-29) / (2 * math.pi * 1e6 * 400e-15)
    assert estimate.contributions == pytest.approx({
        "input": device_term, "cascode": 0.0, "diode": 0.0, "source": 0.0,
        "pseudo_tt": tt_term, "pseudo_ff_hot": ff_hot_term}, rel=1e-12, abs=0)
    assert estimate.total("tt") == pytest.approx(math.sqrt(device_term ** 2 + tt_term ** 2), rel=1e-12, abs=0)
    assert estimate.total("tt") == pytest.approx(4.3397e-9, rel=1e-4, abs=0)
    assert estimate.total("ff_hot") == pytest.approx(6.1506e-9, rel=1e-4, abs=0)
    assert estimate.worst == (estimate.total("ff_hot"), "ff_hot")


def test_total_of_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="corner = 'ss_hot'"):
        estimate_stage1(round_sizes(), PSEUDO).total("ss_hot")


@pytest.mark.parametrize("arguments, message", [
    ({"frequency": 1.01e6}, "frequency = 1.01e\\+06 Hz"),
    ({"bridge_c": 0.0}, "bridge_c = 0 F must be positive"),
])
def test_estimate_past_limit_is_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        estimate_stage1(round_sizes(), PSEUDO, **arguments)


def test_estimate_without_ff_hot_is_refused():
    with pytest.raises(ValueError, match="no ff_hot corner"):
        estimate_stage1(round_sizes(), PseudoNoise({"tt": PSEUDO["tt"]}))


def test_report_lines():
    text = "\n".join(report(estimate_stage1(round_sizes(), PSEUDO)))
    assert "input    nmos      5.00      20   100.00" in text
    assert "gain at 1 MHz" in text and "16.09 dB" in text
    assert "c_in                   100.00 fF" in text
    assert "total ff_hot" in text and "6.151 nV/rtHz" in text
    assert "worst                 6.151 nV/rtHz at ff_hot" in text


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [
    {"tt": PseudoCorner(2e-29, 3e-15, 1e12), "ff_hot": PseudoCorner(8e-29, 3e-15, 1e9)},
    {"ff_hot": PseudoCorner(8e-29, 3e-15, 1e9), "tt": PseudoCorner(2e-29, 3e-15, 1e12)},
])
def test_pseudo_worst_in_both_orders(corners):
    assert PseudoNoise(corners).worst() == (8e-29, "ff_hot")


@pytest.mark.parametrize("corners", [
    {"tt": PseudoCorner(9e-29, 3e-15, 1e12), "ff_hot": PseudoCorner(8e-29, 3e-15, 1e9)},
    {"ff_hot": PseudoCorner(8e-29, 3e-15, 1e9), "tt": PseudoCorner(9e-29, 3e-15, 1e12)},
])
def test_pseudo_worst_tt_in_both_orders(corners):
    assert PseudoNoise(corners).worst() == (9e-29, "tt")


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_pseudo_worst_tie_goes_to_first_corner(order):
    corners = {corner: PseudoCorner(5e-29, 3e-15, 1e10) for corner in order}
    assert PseudoNoise(corners).worst() == (5e-29, "tt")


@pytest.mark.parametrize("tt, ff_hot, worst", [
    (2e-29, 8e-29, "ff_hot"),
    (8e-29, 2e-29, "tt"),
    (5e-29, 5e-29, "tt"),
])
def test_estimate_worst_corner(tt, ff_hot, worst):
    pseudo = PseudoNoise({"tt": PseudoCorner(tt, 3e-15, 1e12), "ff_hot": PseudoCorner(ff_hot, 3e-15, 1e9)})
    estimate = estimate_stage1(round_sizes(), pseudo)
    assert estimate.worst == (estimate.total(worst), worst)


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan}, {"tt": 1.0, "ff_hot": math.inf}])
def test_largest_refuses_empty_or_not_finite(figures):
    with pytest.raises(ValueError):
        largest(figures)


# ------------------------------------------------------------------------------
# Real tables
# ------------------------------------------------------------------------------

def test_example_choice_on_real_tables():
    sizes = gmid.size_stage1(choice())
    assert sizes.diode.point.vgs == pytest.approx(sizes.diode.vds, abs=1e-8)
    assert sizes.source.vds == sizes.diode.point.vgs
    assert sizes.input.finger >= gmid.INPUT_FINGER_MIN
    estimate = estimate_stage1(sizes, PseudoNoise.load())
    assert estimate.worst[0] == max(estimate.total(corner) for corner in NOISE_CORNERS)


# Output conductance from a finite difference in VDS and Cgg from the gate's
# admittance in .ac, at the same tabulated points, as a second source for
# the gds_id and cgg_w columns.

def second_source_deck():
    lines = [f"gds and cgg check w {CHECK_WIDTH:g} um l {CHECK_LENGTH:g} um tt", sim.header("tt")]
    for device, sign in (("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)):
        tag = TAGS[device]
        for step, name in ((-1, "low"), (0, "mid"), (1, "high")):
            drain = sign * (CHECK_DRAIN + step * CHECK_STEP)
            lines += [f"X{tag}{name} d{tag}{name} g{tag} 0 0 {device} w={CHECK_WIDTH:g}u "
                      f"l={CHECK_LENGTH:g}u ng=1 m=1",
                      f"VD{tag}{name} d{tag}{name} 0 {drain:g}"]
        lines.append(f"VG{tag} g{tag} 0 {sign * CHECK_GATE[device]:g} ac 1")
    lines += ["", ".control", "set numdgt=12", "op"]
    for tag in TAGS.values():
        for name in ("low", "mid", "high"):
            lines += [f"let i_{tag}{name} = abs(i(VD{tag}{name}))", f"print i_{tag}{name}"]
    lines += ["ac lin 1 1e6 1e6"]
    for tag in TAGS.values():
        # VG{tag} drives three devices in parallel
        lines += [f"let c_{tag} = imag(-i(VG{tag})) / (2 * pi * 1e6) / 3", f"print c_{tag}"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def second_source():
    names = [f"i_{tag}{name}" for tag in TAGS.values() for name in ("low", "mid", "high")]
    names += [f"c_{tag}" for tag in TAGS.values()]
    found = sim.counted(sim.run(second_source_deck()), {name: 1 for name in names}, "second source")
    return {name: values[0] for name, values in found.items()}


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gds_and_cgg_against_ngspice(device, second_source):
    tag = TAGS[device]
    current = second_source[f"i_{tag}mid"]
    gds = (second_source[f"i_{tag}high"] - second_source[f"i_{tag}low"]) / (2 * CHECK_STEP)

    point = Table.load(device).at(CHECK_LENGTH, CHECK_DRAIN, id_w=current / CHECK_WIDTH)
    assert point.gds_id == pytest.approx(gds / current, rel=0.05, abs=0)
    assert point.cgg_w * CHECK_WIDTH == pytest.approx(second_source[f"c_{tag}"], rel=0.05, abs=0)
