# ==============================================================================
# test_stage2_loops.py    stage-2 load loop, power-up and reference start-up
# ==============================================================================

import math
import re

import pytest

from conftest import CASES, ROOT, statements
from kotori_cells import sim
from kotori_cells.blocks.capsense_amp import stage2
from kotori_cells.design import stage2_loops as loops
from kotori_cells.design.bias_loops import LoopError
from kotori_cells.design.stage2_loops import LoopResult, PowerUp, StartUp

LOOP_GOOD     = CASES / "stage2_loop_output_good.txt"
POWERUP_GOOD  = CASES / "stage2_powerup_output_good.txt"
STARTUP_GOOD  = CASES / "stage2_startup_output_good.txt"
POWERUP_WAVES = CASES / "stage2_powerup_waves_good.txt"
STARTUP_WAVES = CASES / "stage2_startup_waves_good.txt"


def op_values(path):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(op_\w+) = (\S+)$", path.read_text(), re.MULTILINE)}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return loops.write_netlists(tmp_path_factory.mktemp("stage2_loops"))


@pytest.fixture(scope="module")
def powerup_nodes():
    return {node: op_values(POWERUP_GOOD)[figure] for _, figure, node in loops.NODES.values()}


# ------------------------------------------------------------------------------
# Runs at tt in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def loop_tt():
    return loops.loop_results(["tt"], jobs=1)[0]


def test_load_loop_at_tt_meets_its_aim(loop_tt):
    assert loop_tt.corner == "tt"
    assert loop_tt.dc_db > 0 and loop_tt.ugf_hz > 0
    assert loops.meets_aim(loop_tt.pm_deg)


def test_load_loop_gain_follows_the_hand_figure(loop_tt):
    # gm of the sense pair over the conductance at VBP2, times the load
    # source's gm over the outputs' common-mode conductance
    assert loops.hand_agrees(loop_tt), f"loop gain over the hand figure {loops.hand_ratio(loop_tt):.3f}"


def test_powerup_at_tt_settles_every_node():
    # a run of 1000 maximum steps, where the corner runs take 10000
    result = loops.powerup_results(["tt"], jobs=1, run=(2e-3, 2e-6))[0]
    assert set(result.times) == set(loops.NODES)
    assert all(0 < time <= loops.HOLD_SHARE * result.stop for time in result.times.values())
    assert all(abs(distance) <= loops.BAND for distance in result.distance.values())


def test_reference_at_tt_starts_on_the_fast_ramp():
    result = loops.startup_results(["tt"], jobs=1)[0]
    ramp, stop, step = loops.FAST_START
    assert (result.ramp, result.stop, result.step) == (ramp, stop, step)
    assert result.share >= loops.START_SHARE
    assert 0 < result.time < stop


# ------------------------------------------------------------------------------
# Opened path
# ------------------------------------------------------------------------------

def instances(text, cell):
    lines = statements(text)
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ENDS"))
    found = {}
    for line in lines[start + 1:end]:
        words = line.split()
        found[words[0]] = words[1:]
    return lines[start].split()[2:], found


def test_loop_path_moves_only_the_sense_gate(netlists):
    path, opened = (netlist.read_text() for netlist in netlists)
    ports, before = instances(path, "capsense_path")
    loop_ports, after = instances(opened, loops.LOOP_CELL)
    assert loop_ports == ports + ["VMID", "CM2_GATE"]
    assert set(before) == set(after)
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {"xmn_cm2_sense"}
    assert before["xmn_cm2_sense"][:4] == ["CL2", "VMID", "CT2", "VSS"]
    assert after["xmn_cm2_sense"][:4] == ["CL2", "CM2_GATE", "CT2", "VSS"]


def test_opening_refuses_a_sense_gate_on_another_net():
    found = [part._replace(nets={**part.nets, "GA": "VX"}) if part.instance == "cm2_pair" else part
             for part in stage2.parts()]
    with pytest.raises(LoopError, match="on VX, not VMID"):
        loops.opened(found)


def test_opening_refuses_a_path_without_the_sense_device():
    found = [part for part in stage2.parts() if part.instance != "cm2_pair"]
    with pytest.raises(LoopError, match="0 devices mn_cm2_sense"):
        loops.opened(found)


def test_opening_refuses_a_path_with_the_gate_net_taken():
    found = [part._replace(nets={**part.nets, "GB": "CM2_GATE"}) if part.instance == "cm2_pair" else part
             for part in stage2.parts()]
    with pytest.raises(LoopError, match="has a net CM2_GATE"):
        loops.opened(found)


def test_make_netlists_writes_the_loop_netlist():
    from kotori_cells import cells

    blocks = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("BLOCKS"))
    assert loops.LOOP_CELL in blocks.split()
    assert isinstance(cells.schematics().get(loops.LOOP_CELL), loops.LoopPath)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, include", [(loops.LOOP_BENCH, loops.LOOP_INCLUDE),
                                            (loops.POWERUP_BENCH, loops.PATH_INCLUDE),
                                            (loops.STARTUP_BENCH, loops.PATH_INCLUDE)])
def test_benches_run_alone_at_tt(bench, include):
    lines = bench.read_text().splitlines()
    assert lines[0].startswith("* capsense_path ")
    assert include in lines and f".options {sim.OPTIONS}" in lines
    start, end = sim.corner_span(lines)
    assert lines[start:end] == sim.header("tt").splitlines()
    assert lines.count(".control") == 1 and lines.count(".endc") == 1 and lines[-1] == ".end"


def test_loop_deck_takes_the_corner_and_the_settled_nodes(netlists):
    _, opened = netlists
    deck = loops.loop_deck(opened, "ss_cold", {"vmid": 0.7736, "xdut.vbp2": 0.6643}).splitlines()
    assert deck[0].startswith("* capsense_path loop bench")
    assert "\n".join(sim.header("ss_cold").splitlines()) in "\n".join(deck)
    assert ".lib cornerMOSlv.lib mos_tt" not in deck
    assert f".include {opened.resolve()}" in deck
    assert deck.index(".nodeset v(vmid)=0.7736") < deck.index(f".options {sim.OPTIONS}")
    assert "VINJ  cm2_gate vmid 0 ac 1" in deck and "IINJ  0 vmid 0 ac 0" in deck


def test_circuit_has_no_corner_lines_or_control(netlists):
    path, _ = netlists
    lines = loops.circuit(loops.POWERUP_BENCH, loops.PATH_INCLUDE, path).splitlines()
    assert lines[0] == f".include {path.resolve()}"
    assert any(line.startswith("XDUT ") for line in lines)
    assert not any(line.startswith((".lib", ".temp", ".param vdd", "*", ".options", ".control", "op", "tran"))
                   for line in lines)


def test_powerup_deck_splits_into_op_and_transient(netlists):
    path, _ = netlists
    deck = loops.powerup_deck(path, "ff_hot", {"xdut.s2p": 0.5}, 4e-3, 4e-7)
    op, transient = loops.sections(deck, loops.POWERUP_PART)
    op_lines, transient_lines = op.splitlines(), transient.splitlines()
    assert "op" in op_lines and not any(line.startswith("tran ") for line in op_lines)
    assert op_lines[-3:] == [".endc", "", ".end"]
    assert ".nodeset v(xdut.s2p)=0.5" in op_lines
    assert "op" not in transient_lines and "tran 4e-07 0.004 0 4e-07" in transient_lines
    assert not any(line.startswith(".nodeset") for line in transient_lines)
    assert "set num_threads=1" in transient_lines
    assert "\n".join(sim.header("ff_hot").splitlines()) in transient


def test_startup_deck_sets_the_ramp(netlists):
    path, _ = netlists
    deck = loops.startup_deck(path, "ss_cold", {}, 1e-3, 2e-3, 2e-7).splitlines()
    assert ".param ramp=0.001" in deck and loops.RAMP_LINE not in deck
    assert "tran 2e-07 0.002 0 2e-07" in deck and loops.STARTUP_TRAN not in deck


def test_bench_without_its_tran_line_is_refused(netlists, tmp_path, monkeypatch):
    path, _ = netlists
    bench = tmp_path / "powerup.sp"
    bench.write_text(loops.POWERUP_BENCH.read_text().replace(loops.POWERUP_TRAN, "tran 1u 1m"))
    monkeypatch.setattr(loops, "POWERUP_BENCH", bench)
    with pytest.raises(LoopError, match="expected 1"):
        loops.powerup_deck(path, "ff_hot", {}, 0.04, 4e-6)


def test_bench_without_its_include_is_refused(netlists, tmp_path):
    _, opened = netlists
    bench = tmp_path / "loop.sp"
    bench.write_text(loops.LOOP_BENCH.read_text().replace(loops.LOOP_INCLUDE, ".include capsense_path_loop.spice"))
    with pytest.raises(LoopError, match="exactly once"):
        loops.bench_lines(bench, loops.LOOP_INCLUDE, opened)


def test_bench_without_its_tt_lines_is_refused(netlists, tmp_path):
    _, opened = netlists
    bench = tmp_path / "loop.sp"
    bench.write_text(loops.LOOP_BENCH.read_text().replace(".temp 27\n", ".temp 25\n"))
    with pytest.raises(sim.SimulationError, match="tt corner lines 0 times"):
        loops.with_corner(loops.bench_lines(bench, loops.LOOP_INCLUDE, opened), "tt")


def test_deck_without_its_section_marker_is_refused(netlists):
    path, _ = netlists
    deck = loops.powerup_deck(path, "tt", {}, 4e-3, 4e-7).replace(loops.POWERUP_PART, "* power-up")
    with pytest.raises(LoopError, match="exactly once"):
        loops.sections(deck, loops.POWERUP_PART)


@pytest.mark.parametrize("jobs", [0, 4, 2.0, True])
def test_jobs_are_one_to_three(jobs):
    for results in (loops.loop_results, loops.powerup_results, loops.startup_results):
        with pytest.raises(LoopError, match="jobs"):
            results(["tt"], jobs=jobs)


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        loops.loop_results(["tt", "nokit"], jobs=1)


# ------------------------------------------------------------------------------
# Loop output
# ------------------------------------------------------------------------------

def test_parse_reads_a_good_loop_output():
    result = loops.parse_loop(LOOP_GOOD.read_text(), "tt")
    assert (result.corner, result.dc_db, result.ugf_hz, result.pm_deg) == ("tt", 67.991740087, 5.080783e6, 49.4931)
    assert result.op["op_vbp2_v"] == 0.66428985865


def test_hand_gain_of_the_good_output():
    result = loops.parse_loop(LOOP_GOOD.read_text(), "tt")
    pair = 2 * 16.210987327 * 14.258115572 / (16.210987327 + 14.258115572)
    cascode = 564.69074404 + 64.30137929 + 25.125291033
    output = 1.8130677748 + 25.125291033 * 29.897350419 / (cascode + 29.897350419)
    gain = pair / (0.08903670137 + 0.45199388062) * 241.48983592 / output
    assert 10 ** (result.hand_db / 20) == pytest.approx(gain, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("missing",  "figures not printed: loop_pm_deg"),
    ("garbled",  "unparsed figure line"),
    ("fallback", "fell back"),
])
def test_parse_refuses_a_bad_loop_output(case, message):
    with pytest.raises(sim.SimulationError, match=message):
        loops.parse_loop((CASES / f"stage2_loop_output_{case}.txt").read_text(), "tt")


def test_parse_keeps_the_lower_margin_of_two_crossings():
    text = LOOP_GOOD.read_text().replace("loop_pm_last_deg = 4.9493100000e+01", "loop_pm_last_deg = 4.1e+01")
    text = text.replace("loop_ugf_last_hz = 5.0807830000e+06", "loop_ugf_last_hz = 9.0e+06")
    result = loops.parse_loop(text, "tt")
    assert (result.pm_deg, result.ugf_hz) == (41.0, 9.0e6)


@pytest.mark.parametrize("pm, meets", [("4.499e+01", False), ("4.501e+01", True)])
def test_margin_just_either_side_of_the_aim(pm, meets):
    text = LOOP_GOOD.read_text().replace("4.9493100000e+01", pm)
    result = loops.parse_loop(text, "tt")
    assert loops.meets_aim(result.pm_deg) is meets
    assert loops.loop_table([result])["rows"][0][-1] == ("meets" if meets else "misses")


def test_parse_refuses_a_sweep_that_starts_above_the_first_pole():
    text = LOOP_GOOD.read_text().replace("loop_decade_db = 6.7991740087e+01", "loop_decade_db = 6.7791740087e+01")
    with pytest.raises(LoopError, match="first pole"):
        loops.parse_loop(text, "tt")


def test_parse_refuses_positive_feedback():
    text = LOOP_GOOD.read_text().replace("loop_low_deg = -3.006798296e-08", "loop_low_deg = 1.8e+02")
    with pytest.raises(LoopError, match="negative feedback"):
        loops.parse_loop(text, "tt")


def test_parse_refuses_a_hand_parameter_that_is_not_positive():
    text = LOOP_GOOD.read_text().replace("gds_fold_us = 2.9897350419e+01", "gds_fold_us = -2.9897350419e+01")
    with pytest.raises(LoopError, match="positive parameters"):
        loops.parse_loop(text, "tt")


def loop_result(corner, dc_db, ugf_hz, pm_deg, hand_db=None):
    return LoopResult(corner, dc_db, ugf_hz, pm_deg, dc_db if hand_db is None else hand_db, {})


@pytest.mark.parametrize("ratio, agrees", [(1.399, True), (1.401, False), (1 / 1.399, True), (1 / 1.401, False)])
def test_hand_factor_of_1_4_either_way(ratio, agrees):
    result = LoopResult("tt", 60.0, 5e6, 50.0, 60.0 - 20 * math.log10(ratio), {})
    assert loops.hand_agrees(result) is agrees


def test_op_within_a_millivolt_is_taken():
    nodes = {"vmid": 0.7736, "xdut.vbp2": 0.6643}
    names = {"op_vmid_v": "vmid", "op_vbp2_v": "xdut.vbp2"}
    loops.check_levels({"op_vmid_v": 0.7736 + 0.9e-3, "op_vbp2_v": 0.6643 - 0.9e-3}, names, nodes, "tt")


@pytest.mark.parametrize("shift", [1.1e-3, -1.1e-3])
def test_op_off_the_settled_point_is_refused(shift):
    with pytest.raises(LoopError, match="settled point"):
        loops.check_levels({"op_vmid_v": 0.7736 + shift}, {"op_vmid_v": "vmid"}, {"vmid": 0.7736}, "tt")


def test_settled_nodes_without_a_level_are_refused():
    with pytest.raises(LoopError, match="hold no xdut.cl2"):
        loops.check_levels({"op_cl2_v": 0.8}, {"op_cl2_v": "xdut.cl2"}, {"vmid": 0.7736}, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_loop_table_names_the_worst_corner_of_each_figure(order):
    results = [loop_result("tt", 68.0, 5.1e6, 45.01), loop_result("ff_hot_wcs", 56.6, 6.0e6, 63.8),
               loop_result("ss_hot", 61.6, 3.1e6, 44.99)][::order]
    rows = loops.loop_table(results)["rows"]
    assert rows[-1] == ["worst", "56.60 (ff_hot_wcs)", "", "", "3.10 (ss_hot)", "45.0 (ss_hot)", "misses"]
    assert {row[0]: row[-1] for row in rows[:-1]} == {"tt": "meets", "ff_hot_wcs": "meets", "ss_hot": "misses"}


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

def test_powerup_of_the_good_tables(powerup_nodes):
    times, distance = loops.parse_powerup(POWERUP_GOOD.read_text(), POWERUP_WAVES.read_text(), powerup_nodes,
                                          1e-3, "tt power-up")
    assert times == {"S2P": 3e-4, "S2N": 3e-4, "VT2": 1e-4, "VGR": 1e-4, "CS": 3e-4, "FP": 2e-4, "FN": 2e-4,
                     "OUTP": 1e-4, "OUTN": 1e-4, "VBP2": 2e-4, "VMID": 1e-4, "VBPR": 1e-4}
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in distance.values())


def test_powerup_settling_past_half_the_run_fails(powerup_nodes):
    with pytest.raises(LoopError, match="S2P settles at 0.3 ms, past 0.5 of the 0.5 ms run"):
        loops.parse_powerup(POWERUP_GOOD.read_text(), POWERUP_WAVES.read_text(), powerup_nodes, 5e-4, "tt")


@pytest.mark.parametrize("case, message", [
    ("missing",  "figures not printed: op_vbpr_v"),
    ("garbled",  "unparsed figure line"),
    ("fallback", "fell back"),
])
def test_bad_powerup_op_output_fails(case, message, powerup_nodes):
    text = (CASES / f"stage2_powerup_output_{case}.txt").read_text()
    with pytest.raises(sim.SimulationError, match=message):
        loops.parse_powerup(text, POWERUP_WAVES.read_text(), powerup_nodes, 1e-3, "tt")


def test_garbled_powerup_table_fails(powerup_nodes):
    with pytest.raises(LoopError, match="unparsed"):
        loops.parse_powerup(POWERUP_GOOD.read_text(), (CASES / "stage2_powerup_waves_garbled.txt").read_text(),
                            powerup_nodes, 1e-3, "tt")


def test_powerup_op_off_the_sweep_fails(powerup_nodes):
    nodes = dict(powerup_nodes, **{"xdut.vbpr": powerup_nodes["xdut.vbpr"] + 1.1e-3})
    with pytest.raises(LoopError, match="settled point"):
        loops.parse_powerup(POWERUP_GOOD.read_text(), POWERUP_WAVES.read_text(), nodes, 1e-3, "tt")


def level_waves(last_mv):
    """Every node at 1 V except the last sample of OUTP, `last_mv` off."""
    times = [0.0, 1e-4, 2e-4, 3e-4, 4e-4]
    waves = {"time": times}
    for column, _, _ in loops.NODES.values():
        waves[column] = [0.0, 1.0, 1.0, 1.0, 1.0]
    waves["v(outp)"] = [0.0, 1.0, 1.0, 1.0, 1.0 + last_mv * 1e-3]
    return waves


def test_node_ending_just_inside_the_band_settles():
    final = dict.fromkeys(loops.NODES, 1.0)
    times, distance = loops.settle_nodes(level_waves(0.999), final, 1e-3, "tt")
    assert times["OUTP"] == 1e-4
    assert distance["OUTP"] == pytest.approx(0.999e-3, rel=1e-6)


def test_node_ending_just_outside_the_band_fails():
    final = dict.fromkeys(loops.NODES, 1.0)
    with pytest.raises(LoopError, match=r"OUTP ends \+1.001 mV"):
        loops.settle_nodes(level_waves(1.001), final, 1e-3, "tt")


def test_missing_transient_table_fails(netlists, monkeypatch):
    path, _ = netlists
    monkeypatch.setattr(loops.sim, "run", lambda deck, folder=None: POWERUP_GOOD.read_text())
    with pytest.raises(LoopError, match="wrote no powerup.txt"):
        loops.run_split(loops.powerup_deck(path, "tt", {}, 4e-3, 4e-7), loops.POWERUP_PART, loops.POWERUP_FILE,
                        "tt power-up")


def test_fallback_of_the_op_at_zero_supply_fails(netlists, monkeypatch):
    path, _ = netlists
    fallback = (CASES / "stage2_powerup_output_fallback.txt").read_text()
    outputs = iter([POWERUP_GOOD.read_text(), fallback])
    monkeypatch.setattr(loops.sim, "run", lambda deck, folder=None: next(outputs))
    with pytest.raises(sim.SimulationError, match="op at VDD = 0: an op fell back"):
        loops.run_split(loops.powerup_deck(path, "tt", {}, 4e-3, 4e-7), loops.POWERUP_PART, loops.POWERUP_FILE,
                        "tt power-up")


def powerup(corner, times, distance):
    return PowerUp(corner, 0.04, 4e-6, dict.fromkeys(loops.NODES, 1e-5) | times,
                   dict.fromkeys(loops.NODES, 0.0) | distance)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_settling_and_largest_distance_name_their_corner(order):
    slow = powerup("ss_cold", {"S2P": 380e-6, "VBPR": 10e-6}, {"OUTP": -0.4e-6, "VT2": 0.07e-6})
    fast = powerup("ff_hot", {"S2P": 191e-6, "VBPR": 12e-6}, {"OUTP": 0.35e-6, "VT2": 0.14e-6})
    rows = loops.powerup_table([slow, fast][::order])["rows"]
    longest = dict(zip(["corner", "run", "step"] + list(loops.NODES), rows[-1]))
    assert longest["S2P"] == "380 (ss_cold)"
    assert longest["VBPR"] == "12 (ff_hot)"
    largest = dict(zip(["corner"] + list(loops.NODES), loops.distance_table([slow, fast][::order])["rows"][-1]))
    assert largest["OUTP"] == "-0.40 (ss_cold)"
    assert largest["VT2"] == "+0.14 (ff_hot)"


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_startup_of_the_good_tables():
    result = loops.parse_startup(STARTUP_GOOD.read_text(), STARTUP_WAVES.read_text(), "tt", *loops.FAST_START)
    assert (result.settled_ua, result.time, result.vdd) == (1.2796541224, 3e-6, 1.2)
    assert result.last_ua == 1.279654122
    assert result.tail_share == pytest.approx(0.99, rel=1e-9)


def startup_table(share):
    unit = op_values(STARTUP_GOOD)["op_unit_ua"]
    rows = [(0.0, 0.0), (1e-6, 0.5), (2e-6, 0.95), (3e-6, share)]
    lines = [" time unit_ua tail2_ua v(vdd)"]
    lines += [f" {time:.9e} {fraction * unit:.9e} {fraction * 33.0:.9e} 1.2" for time, fraction in rows]
    return "\n".join(lines) + "\n"


def test_startup_just_above_the_share_passes():
    result = loops.parse_startup(STARTUP_GOOD.read_text(), startup_table(0.901), "tt", *loops.FAST_START)
    assert result.share == pytest.approx(0.901, rel=1e-6)
    assert result.time == 2e-6


def test_startup_just_below_the_share_fails():
    with pytest.raises(LoopError, match=r"89.9 % of the settled"):
        loops.parse_startup(STARTUP_GOOD.read_text(), startup_table(0.899), "tt", *loops.FAST_START)


@pytest.mark.parametrize("case, message", [
    ("missing",  "figures not printed: op_unit_ua"),
    ("garbled",  "unparsed figure line"),
    ("fallback", "fell back"),
])
def test_bad_startup_op_output_fails(case, message):
    text = (CASES / f"stage2_startup_output_{case}.txt").read_text()
    with pytest.raises(sim.SimulationError, match=message):
        loops.parse_startup(text, STARTUP_WAVES.read_text(), "tt", *loops.FAST_START)


def test_short_startup_row_fails():
    with pytest.raises(LoopError, match="3 values under 4 names"):
        loops.parse_startup(STARTUP_GOOD.read_text(), (CASES / "stage2_startup_waves_short.txt").read_text(), "tt",
                            *loops.FAST_START)


def test_settled_current_that_is_not_positive_fails():
    text = STARTUP_GOOD.read_text().replace("op_unit_ua = 1.2796541224e+00", "op_unit_ua = -1.2796541224e+00")
    with pytest.raises(LoopError, match="settled current"):
        loops.parse_startup(text, STARTUP_WAVES.read_text(), "tt", *loops.FAST_START)


def test_current_held_from_the_start_counts_from_the_first_sample():
    assert loops.started([0.0, 1.0, 2.0], [1.0, 1.0, 0.95], 1.0) == 0.0
    assert loops.started([0.0, 1.0, 2.0], [1.0, 0.5, 0.95], 1.0) == 2.0
    assert loops.started([0.0, 1.0, 2.0], [1.0, 1.0, 0.5], 1.0) is None


def startup(corner, ramp, share, time):
    return StartUp(corner, ramp, 2 * ramp, ramp / 50, 1.0, share, time, 1.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_table_names_the_worst_corner_of_each_ramp(order):
    results = [startup("tt", 1e-6, 1.0005, 5.9e-6), startup("ss_cold", 1e-6, 0.9995, 9.1e-6),
               startup("ff_hot", 1e-6, 1.0001, 4.0e-6), startup("ss_cold", 1e-3, 1.0, 738e-6),
               startup("tt", 1e-3, 0.999, 462e-6)][::order]
    rows = loops.startup_table(results)["rows"]
    fast = next(row for row in rows if row[0] == "worst, 1 us ramp")
    slow = next(row for row in rows if row[0] == "worst, 1000 us ramp")
    assert fast[5:7] == ["100.0 (ss_cold)", "9.1 (ss_cold)"]
    assert slow[5:7] == ["99.9 (tt)", "738 (ss_cold)"]


@pytest.mark.parametrize("order", [1, -1])
def test_hardest_corners_are_the_slowest_to_start(order):
    results = [startup("tt", 1e-6, 1.0, 5.9e-6), startup("ss_cold", 1e-6, 1.0, 9.1e-6),
               startup("ff_hot", 1e-6, 1.0, 4.0e-6), startup("ss_cold_bcs", 1e-6, 1.0, 8.0e-6)][::order]
    assert loops.hardest(results, 2) == ["ss_cold", "ss_cold_bcs"]


def test_nothing_to_pick_fails():
    with pytest.raises(LoopError):
        loops.hardest([])


@pytest.mark.parametrize("first, second, missed", [
    (45.01, 60.0, []), (44.99, 60.0, ["tt"]), (60.0, 44.99, ["ff_cold"]), (44.0, 30.0, ["tt", "ff_cold"]),
])
def test_loop_misses_name_each_corner_under_the_aim(first, second, missed):
    results = [loops.LoopResult("tt", 60.0, 5e6, first, 60.0, {}), loops.LoopResult("ff_cold", 60.0, 5e6, second,
                                                                                    60.0, {})]
    found = loops.loop_misses(results)
    assert [line.split(":")[0] for line in found] == missed
