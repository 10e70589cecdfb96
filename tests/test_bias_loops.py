# ==============================================================================
# test_bias_loops.py    stage-1 bias loop gains and power-up settling
# ==============================================================================

import math

import klayout.db as db
import pytest

from conftest import CASES, NWELL
from kotori_cells import sim
from kotori_cells.design import bias_loops
from kotori_cells.design.bias_loops import LoopError, LoopFigures, LoopResult, PowerUp

GOOD = CASES / "bias_loop_output_good.txt"
WAVES = CASES / "bias_loop_powerup_good.txt"
COLUMNS = [column for column, _ in bias_loops.NETS.values()]
SETTLED = {"inp": 0.6149066, "inr": 0.6133189, "a": 0.7532979, "vbp": 0.7782771, "xdut.vbn": 0.2593740}


@pytest.fixture(scope="module")
def stage_netlist():
    from kotori_cells.blocks.capsense_amp.stage1 import Stage1
    return Stage1().netlist()


@pytest.fixture(scope="module")
def loop_netlist(stage_netlist, tmp_path_factory):
    path = tmp_path_factory.mktemp("loops") / bias_loops.NETLIST_NAME
    path.write_text(bias_loops.loop_netlist(stage_netlist))
    return path


# ------------------------------------------------------------------------------
# Servo loop at tt in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def servo_tt(loop_netlist):
    # the only two ngspice runs of this file: the settled op and the servo deck
    return bias_loops.corner_loops(loop_netlist, "tt", 0.0, loops=("servo",))[0]


def test_servo_at_tt_meets_its_aim(servo_tt):
    figures = servo_tt.figures
    assert (servo_tt.corner, servo_tt.loop, servo_tt.well) == ("tt", "servo", 0.0)
    assert figures.dc_db > 0 and figures.ugf_hz > 0
    assert bias_loops.meets_aim(figures.pm_deg)


def test_servo_gain_follows_gm_over_gds(servo_tt):
    # The gates on INR draw tunnelling current, and their conductance loads
    # the cell, so the loop gain sits under gm/gds (0.81 of it at tt).
    assert 1 / 1.4 <= bias_loops.hand_ratio(servo_tt.figures) <= 1.4


# ------------------------------------------------------------------------------
# Stage netlist
# ------------------------------------------------------------------------------

def stage_lines(text):
    lines = bias_loops.logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.startswith(".SUBCKT capsense_stage1"))
    return lines[start], {line.split()[0]: line.split() for line in lines[start + 1:] if line.startswith("x")}


def test_loop_netlist_brings_the_gates_out(stage_netlist):
    header, instances = stage_lines(bias_loops.loop_netlist(stage_netlist))
    assert header.split()[-6:] == ["A", "INR", "SERVO_GATE", "VBP", "LOAD_GATE", "REFERENCE_GATE"]
    for instance, old, new in bias_loops.OPENED:
        assert instances[instance][2] == new
    _, before = stage_lines(stage_netlist)
    changed = {name for name in before if before[name] != instances[name]}
    assert changed == {instance for instance, _, _ in bias_loops.OPENED}


def test_loop_netlist_refuses_a_gate_on_another_net(stage_netlist):
    moved = stage_netlist.replace("xmn_servo_n\n+ A INR", "xmn_servo_n\n+ A VTGT")
    assert moved != stage_netlist
    with pytest.raises(LoopError, match="xmn_servo_n is not on INR"):
        bias_loops.loop_netlist(moved)


def test_loop_netlist_refuses_a_stage_that_has_a_gate_net_already(stage_netlist):
    taken = stage_netlist.replace("xmn_tail\n+ TAIL", "xmn_tail\n+ SERVO_GATE")
    assert taken != stage_netlist
    with pytest.raises(LoopError, match="has a net SERVO_GATE"):
        bias_loops.loop_netlist(taken)


def test_loop_netlist_refuses_a_netlist_without_the_stage():
    with pytest.raises(LoopError, match="capsense_stage1"):
        bias_loops.loop_netlist(".SUBCKT pseudo_res\n+ A B VSS\n.ENDS\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_circuit_is_the_closed_bench_without_control(loop_netlist):
    lines = bias_loops.circuit(loop_netlist).splitlines()
    assert lines[0] == f".include {loop_netlist.resolve()}"
    assert any(line.startswith("XDUT ") for line in lines)
    for loop in bias_loops.LOOPS.values():
        assert sum(line.split()[0] == loop.closing for line in lines) == 1
    assert not any(line.startswith(("*", ".options", ".control", ".end", "op", "ac ")) for line in lines)


def test_loop_deck_breaks_one_loop(loop_netlist):
    deck = bias_loops.loop_deck(loop_netlist, bias_loops.LOOPS["reference"], "ss_cold", SETTLED, well=74e-15)
    lines = deck.splitlines()
    assert lines[0].startswith("* capsense_stage1 loop bench")
    assert lines[1:6] == sim.header("ss_cold").splitlines()
    assert "VINJ  reference_gate ibias 0 ac 1" in lines
    assert "IINJ  0 ibias 0 ac 0" in lines
    assert "CWELL a 0 7.4e-14" in lines
    starts = [line.split()[0] for line in lines if line.strip()]
    assert "VREFERENCE" not in starts and "VSERVO" in starts and "VLOAD" in starts
    assert lines.index(".nodeset v(inp)=0.6149066") < lines.index(".options gmin=1e-15")


def test_loop_deck_without_wells_has_no_capacitor(loop_netlist):
    deck = bias_loops.loop_deck(loop_netlist, bias_loops.LOOPS["servo"], "tt", SETTLED)
    assert "CWELL" not in deck


def test_powerup_deck_sets_stop_and_step(loop_netlist):
    lines = bias_loops.powerup_deck(loop_netlist, "ff_hot", 0.1, 1e-5).splitlines()
    assert "tran 1e-05 0.1 0 1e-05 uic" in lines
    assert bias_loops.TRAN_LINE not in lines
    assert lines[1:6] == sim.header("ff_hot").splitlines()


def test_bench_without_its_tran_line_is_refused(loop_netlist, tmp_path, monkeypatch):
    bench = tmp_path / "powerup.sp"
    bench.write_text(bias_loops.POWERUP_BENCH.read_text().replace(bias_loops.TRAN_LINE, "tran 1u 1m"))
    monkeypatch.setattr(bias_loops, "POWERUP_BENCH", bench)
    with pytest.raises(LoopError, match="expected 1"):
        bias_loops.powerup_deck(loop_netlist, "ff_hot", 0.1, 1e-5)


@pytest.mark.parametrize("jobs", [0, 4, 2.0, True])
def test_jobs_are_one_to_three(jobs):
    with pytest.raises(LoopError, match="jobs"):
        bias_loops.loop_results(["tt"], jobs=jobs)
    with pytest.raises(LoopError, match="jobs"):
        bias_loops.powerup_results(["tt"], jobs=jobs)


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        bias_loops.check_corners(["tt", "nokit"])


# ------------------------------------------------------------------------------
# Loop output
# ------------------------------------------------------------------------------

def test_parse_reads_a_good_output():
    figures = bias_loops.parse_loop(GOOD.read_text(), "tt servo")
    assert figures.dc_db == 25.861169174
    assert figures.ugf_hz == 1.64605e7
    assert figures.pm_deg == 86.0798
    assert figures.op["op_a_v"] == 0.75329788823
    assert (figures.ota_gm, figures.ota_gds) == (21.250314672, 0.87390141977)


def test_parse_keeps_the_lower_margin_of_two_crossings():
    text = GOOD.read_text().replace("loop_pm_last_deg = 8.6079800000e+01", "loop_pm_last_deg = 4.0e+01")
    text = text.replace("loop_ugf_last_hz = 1.6460500000e+07", "loop_ugf_last_hz = 3.0e+07")
    figures = bias_loops.parse_loop(text, "tt servo")
    assert (figures.pm_deg, figures.ugf_hz) == (40.0, 3.0e7)


@pytest.mark.parametrize("case, message", [
    ("missing",  "figures not printed: loop_pm_deg"),
    ("garbled",  "unparsed figure line"),
    ("fallback", "fell back"),
])
def test_parse_refuses_a_bad_output(case, message):
    with pytest.raises(sim.SimulationError, match=message):
        bias_loops.parse_loop((CASES / f"bias_loop_output_{case}.txt").read_text(), "tt servo")


def test_parse_refuses_a_sweep_that_starts_above_the_first_pole():
    text = GOOD.read_text().replace("loop_decade_db = 2.5861191630e+01", "loop_decade_db = 2.5661191630e+01")
    with pytest.raises(LoopError, match="first pole"):
        bias_loops.parse_loop(text, "tt servo")


def test_parse_refuses_positive_feedback():
    text = GOOD.read_text().replace("loop_low_deg = -3.463518279e-07", "loop_low_deg = 1.8e+02")
    with pytest.raises(LoopError, match="negative feedback"):
        bias_loops.parse_loop(text, "tt servo")


def op_figures(shift):
    return {name: SETTLED[node] + shift for name, node in bias_loops.OP_NODES.items()}


def test_op_within_a_millivolt_is_taken():
    bias_loops.check_op(op_figures(0.9e-3), SETTLED, "tt servo")
    bias_loops.check_op(op_figures(-0.9e-3), SETTLED, "tt servo")


@pytest.mark.parametrize("shift", [1.1e-3, -1.1e-3])
def test_op_off_the_settled_point_is_refused(shift):
    with pytest.raises(LoopError, match="settled point"):
        bias_loops.check_op(op_figures(shift), SETTLED, "tt servo")


def test_hand_ratio_of_the_good_output():
    figures = bias_loops.parse_loop(GOOD.read_text(), "tt servo")
    gain = 10 ** (25.861169174 / 20)
    assert bias_loops.hand_ratio(figures) == pytest.approx(gain * 0.87390141977 / 21.250314672, rel=1e-12)


# ------------------------------------------------------------------------------
# Worst corner and aim
# ------------------------------------------------------------------------------

def test_least_is_picked_in_either_order():
    assert bias_loops.worst({"tt": 86.1, "ff_hot": 81.5}) == ("ff_hot", 81.5)
    assert bias_loops.worst({"ff_hot": 81.5, "tt": 86.1}) == ("ff_hot", 81.5)


def test_greatest_is_picked_in_either_order():
    assert bias_loops.worst({"tt": 2e-3, "ss_cold": 16e-3}, least=False) == ("ss_cold", 16e-3)
    assert bias_loops.worst({"ss_cold": 16e-3, "tt": 2e-3}, least=False) == ("ss_cold", 16e-3)


def test_nothing_to_pick_fails():
    with pytest.raises(LoopError):
        bias_loops.worst({})


@pytest.mark.parametrize("pm, meets", [(44.99, False), (45.0, True), (45.01, True)])
def test_aim_of_45_degrees(pm, meets):
    assert bias_loops.meets_aim(pm) is meets


def result(corner, dc_db, ugf_hz, pm_deg, loop="reference"):
    return LoopResult(corner, loop, 0.0, LoopFigures(dc_db, ugf_hz, pm_deg, {}, 20.0, 1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_table_names_the_worst_corner_of_each_figure(order):
    results = [result("tt", 45.3, 25.8e6, 45.01), result("ss_cold", 49.1, 32.0e6, 44.99)][::order]
    table = bias_loops.loop_table("reference", results)
    assert table["rows"][-1] == ["worst", "45.30 (tt)", "25.8 (tt)", "45.0 (ss_cold)", "misses"]
    verdicts = {row[0]: row[-1] for row in table["rows"][:-1]}
    assert verdicts == {"tt": "meets", "ss_cold": "misses"}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_gives_each_loop_its_least_margin(order):
    results = [result("tt", 25.9, 16.5e6, 86.1, "servo"), result("ff_cold", 27.9, 20.8e6, 82.8, "servo"),
               result("tt", 47.6, 3.8e6, 76.3, "load"), result("fs", 47.6, 3.9e6, 76.0, "load"),
               result("tt", 45.3, 25.8e6, 19.9), result("ss_cold", 49.1, 32.0e6, 19.0)][::order]
    rows = bias_loops.summary_table(results)["rows"]
    assert rows == [["servo", "82.8", "ff_cold", "45", "meets"], ["load", "76.0", "fs", "45", "meets"],
                    ["reference", "19.0", "ss_cold", "45", "misses"]]


# ------------------------------------------------------------------------------
# Power-up settling
# ------------------------------------------------------------------------------

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_settling_just_inside_the_band():
    assert bias_loops.settling_time(TIMES, [0.0, 0.5, 0.9991, 1.0002, 1.0], 1.0) == 2.0


def test_settling_just_outside_the_band():
    assert bias_loops.settling_time(TIMES, [0.0, 0.5, 0.9989, 1.0002, 1.0], 1.0) == 3.0


def test_settling_from_below_and_above():
    assert bias_loops.settling_time(TIMES, [2.0, 1.0011, 1.0009, 1.0, 1.0], 1.0) == 2.0


def test_waveform_inside_throughout_settles_at_once():
    assert bias_loops.settling_time(TIMES, [1.0005] * 5, 1.0) == 0.0


def test_waveform_ending_outside_has_not_settled():
    assert bias_loops.settling_time(TIMES, [0.0, 0.99, 1.0, 1.0, 0.9985], 1.0) is None


def test_settling_needs_one_value_per_time():
    with pytest.raises(LoopError):
        bias_loops.settling_time(TIMES, [1.0] * 4, 1.0)


def test_waves_of_a_good_table():
    waves = bias_loops.read_waves(WAVES.read_text(), COLUMNS)
    assert waves["time"] == [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert waves["v(xdut.vbn)"][-1] == 0.3403
    final = {"INP": 0.6462, "INN": 0.6462, "A": 0.9087, "VBP": 0.5855, "VCN": 0.8639, "VBN": 0.3403,
             "S1P": 0.6178, "S1N": 0.6178}
    times, distance, done = bias_loops.settle_nets(waves, final, 10e-6)
    assert times == {"INP": 4e-6, "INN": 4e-6, "A": 3e-6, "VBP": 3e-6, "VCN": 3e-6, "VBN": 2e-6,
                     "S1P": 2e-6, "S1N": 2e-6}
    assert done
    assert not bias_loops.settle_nets(waves, final, 7e-6)[2]
    assert all(value == 0.0 for value in distance.values())


@pytest.mark.parametrize("case, message", [("garbled", "unparsed"), ("short", "8 values under 9 names")])
def test_bad_transient_table_fails(case, message):
    with pytest.raises(LoopError, match=message):
        bias_loops.read_waves((CASES / f"bias_loop_powerup_{case}.txt").read_text(), COLUMNS)


def test_transient_table_without_a_net_fails():
    text = WAVES.read_text().replace("v(xdut.vbn)", "v(xdut.vbx)")
    with pytest.raises(LoopError, match="no v\\(xdut.vbn\\)"):
        bias_loops.read_waves(text, COLUMNS)


def test_empty_transient_table_fails():
    with pytest.raises(LoopError, match="rows"):
        bias_loops.read_waves("", COLUMNS)


def test_missing_transient_output_fails(loop_netlist, monkeypatch):
    monkeypatch.setattr(bias_loops.sim, "run", lambda deck, folder=None: "")
    with pytest.raises(LoopError, match="wrote no powerup.txt"):
        bias_loops.run_powerup(loop_netlist, "ff_hot", 0.1, 1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_settling_names_its_corner(order):
    nets = list(bias_loops.NETS)
    slow = PowerUp("ss_cold", 0.1, 1e-5, dict.fromkeys(nets, 16e-3), dict.fromkeys(nets, 0.0))
    fast = PowerUp("ff_hot", 0.01, 1e-6, dict.fromkeys(nets, 2e-3) | {"A": None}, dict.fromkeys(nets, 0.0))
    rows = bias_loops.powerup_table([slow, fast][::order])["rows"]
    longest = dict(zip(["corner", "run", "step"] + nets, rows[-1]))
    assert longest["INP"] == "16 (ss_cold)"
    assert longest["A"] == "> 10 (ff_hot)"


# ------------------------------------------------------------------------------
# NWell capacitance
# ------------------------------------------------------------------------------

def well_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("well")
    for box in boxes:
        cell.shapes(layout.layer(*NWELL)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_nwell_area_and_perimeter(tmp_path):
    area, perimeter = bias_loops.nwell_shape(well_gds(tmp_path / "one.gds", [(0, 0, 2.0, 3.0)]))
    assert area == pytest.approx(6.0, abs=1e-9)
    assert perimeter == pytest.approx(10.0, abs=1e-9)


def test_two_nwell_islands_fail(tmp_path):
    with pytest.raises(LoopError, match="2 NWell islands"):
        bias_loops.nwell_shape(well_gds(tmp_path / "two.gds", [(0, 0, 1, 1), (3, 0, 4, 1)]))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LoopError, match="make build"):
        bias_loops.nwell_shape(tmp_path / "pseudo_res.gds")


def test_well_capacitance_adds_area_and_perimeter():
    well = bias_loops.Well("pseudo_res", (0.3, 20.0), "test", 2, 30.0, 40.0)
    expected = 2 * (30.0 * 99.77e-18 + 40.0 * 471.3008e-18)
    assert well.capacitance == pytest.approx(expected, rel=1e-12, abs=0)
    assert math.isclose(well.area_cap, 30.0 * 99.77e-18)
