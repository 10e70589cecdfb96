# ==============================================================================
# test_characterise_gmid.py    gm/ID characterisation decks, parsing and tables
# ==============================================================================

import csv
import math

import pytest

from conftest import FALLBACK_NOTES, load_script
from kotori_cells import sim
from kotori_cells.blocks.capsense_amp import sizing


characterise = load_script("characterise_gmid")

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GATES = (0.40, 0.42)

# Figure lines of the sg13_lv_nmos deck at l 0.5 um, vds 0.3 V, vgs 0.40 and 0.42 V
OUTPUT = """
gate_v = 4.000000000000e-01
ids = 2.968993871256e-05
gm = 3.602480092896e-04
gds = 1.910088849466e-05
cgg = 1.414375331059e-14
cgsol = 3.123428407888e-15
cgdol = 3.053061339733e-15
vdss = 1.645991670362e-01
sid = 4.577484905331e-24
sfl = 1.128509115303e-17
sense_a = -2.96899377826e-05
onoise_spectrum = 3.984191792006e-12
gate_v = 4.200000000000e-01
ids = 3.745238447052e-05
gm = 4.162980364837e-04
gds = 2.244969877231e-05
cgg = 1.472118584112e-14
cgsol = 3.127344355428e-15
cgdol = 3.058422511850e-15
vdss = 1.749586845706e-01
sid = 5.328225500444e-24
sfl = 1.538405822178e-17
sense_a = -3.74523833072e-05
onoise_spectrum = 4.552719065818e-12
"""

PSEUDO_OUTPUT = """
r0_ohm = 8.449530257731e+11
c_b = 3.081408605155e-15
onoise_spectrum = 1.895393453818e-16
"""

# Same figures as if printed by the pmos deck, gate below ground and i(VD) positive
PMOS_OUTPUT = (OUTPUT.replace("gate_v = 4.", "gate_v = -4.")
               .replace("sense_a = -", "sense_a = "))


def parse(output):
    return characterise.parse(output, NMOS, 0.5, 0.3, GATES)


def without(output, line):
    assert line in output
    return output.replace(line + "\n", "", 1)


def with_noise(power):
    """OUTPUT with the first noise figure set to `power` A2/Hz."""
    return OUTPUT.replace("onoise_spectrum = 3.984191792006e-12", f"onoise_spectrum = {math.sqrt(power):.12e}")


def committed(device):
    path = characterise.OUT / f"{device}.csv"
    lines = path.read_text().splitlines()
    return lines, list(csv.DictReader(line for line in lines if not line.startswith("#")))


def curves(table):
    found = {}
    for row in table:
        found.setdefault((float(row["l_um"]), float(row["vds_v"])), []).append(row)
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_nmos_deck_drives_gate_and_drain_above_ground():
    text = characterise.deck(NMOS, 0.5, 0.3, GATES)
    assert "X1 d g 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1" in text
    assert "VD d 0 0.3\n" in text
    assert "foreach vgs 0.4 0.42\n" in text
    assert "let ids = @n.x1.nsg13_lv_nmos[ids]" in text
    assert "noise v(sense) VG lin 1 1e+06 1e+06" in text


def test_pmos_deck_drives_gate_and_drain_below_ground():
    text = characterise.deck(PMOS, 1.0, 0.6, (0.5,))
    assert "X1 d g 0 0 sg13_lv_pmos w=5u l=1u ng=1 m=1" in text
    assert "VD d 0 -0.6\n" in text
    assert "foreach vgs -0.5\n" in text
    assert "let ids = @n.x1.nsg13_lv_pmos[ids]" in text


def test_gate_grid():
    assert len(characterise.GATES) == 56
    assert characterise.GATES[0] == 0.10 and characterise.GATES[-1] == 1.20
    assert all(math.isclose(high - low, 0.02, abs_tol=1e-12) for low, high in zip(characterise.GATES, characterise.GATES[1:]))


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_parse_figures():
    points = parse(OUTPUT)
    assert [point["vgs"] for point in points] == list(GATES)
    assert points[0]["ids"] == 2.968993871256e-05
    assert points[1]["gm"] == 4.162980364837e-04
    assert points[0]["noise"] == pytest.approx(3.984191792006e-12 ** 2, rel=1e-12, abs=0)


def test_rows_of_one_point():
    row = characterise.rows(parse(OUTPUT), 0.5, 0.3)[0]
    assert list(row) == list(characterise.COLUMNS) + ["noise_ratio"]
    assert row["noise_ratio"] == pytest.approx(3.984191792006e-12 ** 2 / (4.577484905331e-24 + 1.128509115303e-17 / 1e6),
                                               rel=1e-12, abs=0)
    assert row["gm_id"] == pytest.approx(3.602480092896e-04 / 2.968993871256e-05, rel=1e-12, abs=0)
    assert row["id_w"] == pytest.approx(2.968993871256e-05 / 5, rel=1e-12, abs=0)
    assert row["gds_id"] == pytest.approx(1.910088849466e-05 / 2.968993871256e-05, rel=1e-12, abs=0)
    assert row["cgg_w"] == pytest.approx((1.414375331059e-14 + 3.123428407888e-15 + 3.053061339733e-15) / 5,
                                          rel=1e-12, abs=0)
    assert row["sid_w"] == pytest.approx(3.984191792006e-12 ** 2 / 5, rel=1e-12, abs=0)
    assert row["vdsat_v"] == 1.645991670362e-01


def test_parse_pmos_figures():
    points = characterise.parse(PMOS_OUTPUT, PMOS, 0.5, 0.3, GATES)
    assert points[1]["ids"] == 3.745238447052e-05


@pytest.mark.parametrize("garbled", ["ids = 2.9689e-0x5", "ids = nan", "ids = inf", "ids = -inf"])
def test_garbled_or_not_finite_figure_is_refused(garbled):
    output = OUTPUT.replace("ids = 2.968993871256e-05", garbled)
    with pytest.raises(sim.SimulationError, match="unparsed figure line|not finite"):
        parse(output)


@pytest.mark.parametrize("line, message", [
    ("gm = 4.162980364837e-04", "gm printed 1 times, expected 2"),
    ("onoise_spectrum = 3.984191792006e-12", "onoise_spectrum printed 1 times, expected 2"),
])
def test_figure_printed_too_rarely_is_refused(line, message):
    with pytest.raises(sim.SimulationError, match=message):
        parse(without(OUTPUT, line))


def test_missing_figure_is_refused():
    output = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("vdss"))
    with pytest.raises(sim.SimulationError, match="figures not printed: vdss"):
        parse(output)


def test_figure_printed_too_often_is_refused():
    with pytest.raises(sim.SimulationError, match="cgg printed 3 times, expected 2"):
        parse(OUTPUT + "cgg = 1.4e-14\n")


def test_empty_output_is_refused():
    with pytest.raises(sim.SimulationError, match="figures not printed"):
        parse("")


@pytest.mark.parametrize("note", FALLBACK_NOTES)
def test_op_fallback_is_refused(note):
    with pytest.raises(sim.SimulationError, match="fell back"):
        parse(note + "\n" + OUTPUT)


def test_gate_at_other_voltage_is_refused():
    with pytest.raises(sim.SimulationError, match="gate printed at 0.44 V"):
        parse(OUTPUT.replace("gate_v = 4.200000000000e-01", "gate_v = 4.400000000000e-01"))


@pytest.mark.parametrize("device, output", [(PMOS, OUTPUT), (NMOS, PMOS_OUTPUT)])
def test_deck_of_other_device_is_refused(device, output):
    with pytest.raises(sim.SimulationError):
        characterise.parse(output, device, 0.5, 0.3, GATES)


def test_drain_current_of_wrong_sense_is_refused():
    with pytest.raises(sim.SimulationError, match="wrong sense"):
        parse(OUTPUT.replace("sense_a = -2.96899377826e-05", "sense_a = 2.96899377826e-05"))


@pytest.mark.parametrize("ratio, accepted", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_sense_window(ratio, accepted):
    output = OUTPUT.replace("sense_a = -2.96899377826e-05", f"sense_a = {-2.968993871256e-05 * ratio:.12e}")
    if accepted:
        parse(output)
    else:
        with pytest.raises(sim.SimulationError, match="against ids"):
            parse(output)


@pytest.mark.parametrize("ratio, accepted", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_noise_window(ratio, accepted):
    expected = 4.577484905331e-24 + 1.128509115303e-17 / 1e6
    output = with_noise(expected * ratio)
    if accepted:
        assert parse(output)[0]["noise"] == pytest.approx(expected * ratio, rel=1e-9, abs=0)
    else:
        with pytest.raises(sim.SimulationError, match="times sid \\+ sfl / f"):
            parse(output)


@pytest.mark.parametrize("sid, sfl", [(0.0, 1e-17), (-4.5e-24, 1e-17), (4.5e-24, -1e-17)])
def test_model_noise_out_of_range_is_refused(sid, sfl):
    with pytest.raises(sim.SimulationError, match="out of range"):
        characterise.model_noise(sid, sfl)


def test_pseudo_figures():
    row = characterise.parse_pseudo(PSEUDO_OUTPUT, "tt")
    assert row["r0_ohm"] == 8.449530257731e11
    assert row["c_b_f"] == 3.081408605155e-15
    assert row["sin_1m"] == pytest.approx(1.895393453818e-16 ** 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("output, message", [
    (PSEUDO_OUTPUT.replace("c_b = 3.081408605155e-15\n", ""), "figures not printed: c_b"),
    (PSEUDO_OUTPUT + "r0_ohm = 8.4e+11\n", "r0_ohm printed 2 times"),
    (PSEUDO_OUTPUT.replace("8.449530257731e+11", "8.44e+1l"), "unparsed figure line"),
    (PSEUDO_OUTPUT.replace("3.081408605155e-15", "-3.081408605155e-15"), "c_b is -3.081e-15"),
    (PSEUDO_OUTPUT.replace("8.449530257731e+11", "0"), "r0_ohm is 0"),
    ("Note: Starting source stepping\n" + PSEUDO_OUTPUT, "fell back"),
])
def test_pseudo_bad_output_is_refused(output, message):
    with pytest.raises(sim.SimulationError, match=message):
        characterise.parse_pseudo(output, "tt")


# ------------------------------------------------------------------------------
# Rising check and number format
# ------------------------------------------------------------------------------

def test_rising_curve_passes():
    characterise.rising([1e-9, 2e-9, 3e-9], "curve")


@pytest.mark.parametrize("values, message", [
    ([1e-9, 3e-9, 2e-9], "value 2 .* does not rise"),
    ([2e-9, 1e-9, 3e-9], "value 1 .* does not rise"),
    ([1e-9, 2e-9, 2e-9], "value 2 .* does not rise"),
    ([0.0, 1e-9], "not positive"),
    ([-1e-9, 1e-9], "not positive"),
    ([], "empty curve"),
])
def test_curve_not_rising_is_refused(values, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.rising(values, "curve")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_not_finite_number_is_not_written(value):
    with pytest.raises(characterise.CharacteriseError, match="not finite"):
        characterise.number(value)


def test_number_has_six_digits():
    assert characterise.number(2.968993871256e-05) == "2.96899e-05"


# ------------------------------------------------------------------------------
# One point again against the committed tables
# ------------------------------------------------------------------------------

POINTS = {NMOS: (0.5, 0.3, 0.40), PMOS: (1.0, 0.6, 0.50)}


@pytest.fixture(scope="module")
def regenerated():
    found = {}
    for device, (length, vds, vgs) in POINTS.items():
        output = sim.run(characterise.deck(device, length, vds, (vgs,)))
        points = characterise.parse(output, device, length, vds, (vgs,))
        found[device] = (points[0], characterise.rows(points, length, vds)[0])
    return found


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_point_matches_committed_row(regenerated, device):
    length, vds, vgs = POINTS[device]
    _, table = committed(device)
    matches = [row for row in table if (float(row["l_um"]), float(row["vds_v"]), float(row["vgs_v"]))
               == (length, vds, vgs)]
    assert len(matches) == 1
    row = regenerated[device][1]
    for column in characterise.COLUMNS:
        assert float(matches[0][column]) == pytest.approx(row[column], rel=1e-3, abs=0), column


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_noise_agrees_with_psp_figures(regenerated, device):
    point = regenerated[device][0]
    ratio = point["noise"] / (point["sid"] + point["sfl"] / 1e6)
    assert ratio == pytest.approx(1.0, abs=0.10)


def test_nmos_point_is_physical(regenerated):
    row = regenerated[NMOS][1]
    assert 11 < row["gm_id"] < 13
    assert 5e-6 < row["id_w"] < 7e-6


def test_pseudo_row_matches_committed_row():
    lines = (characterise.OUT / "pseudo_res.csv").read_text().splitlines()
    table = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    row = characterise.characterise_pseudo("tt")
    assert table[0]["corner"] == "tt"
    for column in characterise.PSEUDO_COLUMNS[1:]:
        assert float(table[0][column]) == pytest.approx(row[column], rel=1e-3, abs=0), column


# ------------------------------------------------------------------------------
# Committed tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_committed_table_form(device):
    lines, table = committed(device)
    assert lines[0] == characterise.GENERATED
    assert lines[1].startswith(f"# {device}, tt, 27 C, w 5 um")
    assert lines[2] == "l_um,vds_v,vgs_v,id_a,gm_id,id_w,gds_id,cgg_w,sid_w,vdsat_v"
    found = curves(table)
    assert sorted(found) == sorted((length, vds) for length in characterise.LENGTHS for vds in characterise.DRAINS)
    for key, rows in found.items():
        assert len(rows) == 56, key
        assert [float(row["vgs_v"]) for row in rows] == list(characterise.GATES), key


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_committed_table_values(device):
    _, table = committed(device)
    for row in table:
        assert len(row) == len(characterise.COLUMNS) and None not in row.values()
        for column in characterise.COLUMNS:
            assert math.isfinite(float(row[column])), (row, column)
            assert float(row[column]) > 0, (row, column)
    for (length, vds), rows in curves(table).items():
        characterise.rising([float(row["id_a"]) for row in rows], f"{device} l {length:g} vds {vds:g}")


def test_committed_pseudo_table():
    lines = (characterise.OUT / "pseudo_res.csv").read_text().splitlines()
    assert lines[0] == characterise.GENERATED
    cell = sizing.SENSE_PSEUDO_RES
    assert lines[1].startswith(f"# pseudo_res, w {cell['w']:g} um, l {cell['l']:g} um,")
    assert lines[2] == "corner,w_um,l_um,r0_ohm,sin_1m,c_b_f"
    table = list(csv.DictReader(lines[2:]))
    assert [row["corner"] for row in table] == ["tt", "ff_hot"]
    for row in table:
        for column in characterise.PSEUDO_COLUMNS[1:]:
            value = float(row[column])
            assert math.isfinite(value) and value > 0, (row, column)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def test_wrong_kit_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    kit = tmp_path / "kit"
    kit.mkdir()
    out = tmp_path / "tables"
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(SystemExit) as caught:
        characterise.main(["--out", str(out), "--jobs", "1"])
    message = str(caught.value.code)
    assert message.startswith(f"characterise_gmid: PDK_ROOT={kit} holds no ihp-sg13g2 kit")
    assert "\n" not in message
    assert not out.exists()
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Largest noise difference
# ------------------------------------------------------------------------------

def noise_rows(first, second):
    return {"sg13_lv_nmos": [{"l_um": 0.5, "vds_v": 0.3, "vgs_v": 0.4, "noise_ratio": first}],
            "sg13_lv_pmos": [{"l_um": 1.0, "vds_v": 0.6, "vgs_v": 0.5, "noise_ratio": second}]}


@pytest.mark.parametrize("first, second, largest, devices", [
    (1.01, 0.97, 0.03, ["sg13_lv_pmos"]),
    (0.97, 1.01, 0.03, ["sg13_lv_nmos"]),
    (1.02, 0.98, 0.02, ["sg13_lv_nmos", "sg13_lv_pmos"]),
])
def test_largest_noise_difference(first, second, largest, devices):
    difference, where = characterise.largest_noise_difference(noise_rows(first, second))
    assert difference == pytest.approx(largest, rel=1e-9, abs=0)
    assert [device for device, _ in where] == devices


@pytest.mark.parametrize("tables", [{}, {"sg13_lv_nmos": []}, noise_rows(float("nan"), 1.0)])
def test_largest_noise_difference_refuses_bad_rows(tables):
    with pytest.raises(characterise.CharacteriseError):
        characterise.largest_noise_difference(tables)
