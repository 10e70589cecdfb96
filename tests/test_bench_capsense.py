# ==============================================================================
# test_bench_capsense.py    settled op and ac benches of capsense_amp
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

from conftest import BENCHES, CASES, ROOT, load_script, statements
from kotori_cells import sim
from kotori_cells.blocks.capsense_amp import sizing

bench = load_script("bench_capsense")

OP_DECK = BENCHES / "capsense_amp" / "op.sp"
HEADER  = "* tt sample 3\n.lib cornerMOSlv.lib mos_tt_mismatch\n.option seed=3\n.temp 27\n.param vdd=1.2\n"


def case(name):
    return (CASES / f"bench_capsense_{name}.txt").read_text()


def levels(shift_mv=None):
    """Swept voltages of the good node table, and op levels that miss them by shift_mv per net."""
    nodes = sim.node_table(case("nodes_good").splitlines(), "case")
    figures = {bench.LEVELS[net]: nodes[net] for net in bench.LEVELS}
    for net, miss in (shift_mv or {}).items():
        figures[bench.LEVELS[net]] += miss / 1e3
    return figures, nodes


# ------------------------------------------------------------------------------
# Tail copies against the sizing
# ------------------------------------------------------------------------------

def micro(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def deck_elements():
    found = {}
    for line in statements(OP_DECK.read_text()):
        if line.startswith(".") or line.startswith("*"):
            continue
        words = line.split()
        found[words[0].upper()] = words[1:]
    return found


def expected_copies():
    mirror = sizing.STAGE1_BIAS["tail_mirror"][1]
    tune = sizing.STAGE1_BIAS["tune_tail"][1]
    units = dict(zip(mirror["names"], mirror["ratios"]))
    return {"XTAIL": (mirror, units["TAIL"]), "XCTAIL": (mirror, units["CTAIL"]),
            "XTUNE": (tune, tune["reference_units"])}


@pytest.mark.parametrize("name", ["XTAIL", "XCTAIL", "XTUNE"])
def test_tail_copy_matches_sizing(name):
    cell, units = expected_copies()[name]
    words = deck_elements()[name]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    assert words[4] == f"sg13_lv_{cell['kind']}"
    assert micro(params["w"]) == pytest.approx(cell["finger"] * cell["unit_fingers"])
    assert micro(params["l"]) == pytest.approx(cell["l"])
    assert int(params["ng"]) == cell["unit_fingers"]
    assert int(params["m"]) == units


@pytest.mark.parametrize("name, drain, gate", [
    ("XTAIL", "xdut.tail", "xdut.vbn"),
    ("XCTAIL", "xdut.ctail", "xdut.vbn"),
    ("XTUNE", "xdut.ttail", "vtune"),
])
def test_tail_copy_sits_at_the_dut_voltages(name, drain, gate):
    elements = deck_elements()
    copy = elements[name]
    sensed = {words[0]: words[2] for key, words in elements.items()
              if key.startswith("E") and words[1] == "0" and words[3:5] == ["0", "1"]}
    assert sensed[copy[0]] == drain
    assert sensed.get(copy[1], copy[1]) == gate
    assert copy[2:4] == ["0", "0"]


def test_stage_current_sums_the_three_copies():
    elements = deck_elements()
    sources = [key for key, words in elements.items() if key.startswith("E")
               and words[0] in (elements["XTAIL"][0], elements["XCTAIL"][0], elements["XTUNE"][0])]
    line = next(line for line in OP_DECK.read_text().splitlines() if line.startswith("let stage1_ua"))
    assert sorted(sources) == ["ECTAIL", "ETAIL", "ETUNE"]
    assert all(f"i({source})" in line for source in sources)


# ------------------------------------------------------------------------------
# Decks under a sign-off header
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["op", "ac"])
def test_deck_takes_the_header_and_netlist(name, tmp_path):
    netlist = tmp_path / "cells.spice"
    title, circuit, control = bench.deck_parts(name, HEADER, netlist)
    assert title.startswith(f"* capsense_amp {name} bench")
    assert circuit.count(".temp") == 1 and HEADER in circuit
    assert f".include {netlist.resolve()}" in circuit
    assert "cornerRES" not in circuit and "../../build" not in circuit
    assert control.startswith(".control") and control.rstrip().endswith(".end")


@pytest.mark.parametrize("line", [".temp 27", ".include common.inc", ".control"])
def test_deck_without_a_replaced_line_is_refused(line, tmp_path, monkeypatch):
    text = OP_DECK.read_text().replace(f"\n{line}\n", "\n")
    (tmp_path / "op.sp").write_text(text)
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    with pytest.raises(bench.BenchError, match="exactly"):
        bench.deck_parts("op", HEADER, tmp_path / "cells.spice")


@pytest.mark.parametrize("text, temp", [(HEADER, 27.0), (".TEMP -40\n", -40.0), (".temp 125\n.param vdd=1\n", 125.0)])
def test_header_temperature(text, temp):
    assert sim.header_temperature(text) == temp


@pytest.mark.parametrize("text, message", [
    (".param vdd=1.2\n", "found 0"),
    (".temp 27\n.temp 125\n", "found 2"),
    (".temp hot\n", "unparsed temperature"),
    (".temp\n", "found 1"),
])
def test_header_temperature_is_refused(text, message):
    with pytest.raises(sim.SimulationError, match=message):
        sim.header_temperature(text)


# ------------------------------------------------------------------------------
# Settled levels
# ------------------------------------------------------------------------------

def test_levels_just_inside_pass():
    figures, nodes = levels({net: 0.999 for net in bench.LEVELS})
    net, miss = bench.settle_miss(figures, nodes, "case")
    assert miss == pytest.approx(0.999, abs=1e-6)


@pytest.mark.parametrize("net", ["inp", "xdut.s1n"])
@pytest.mark.parametrize("sign", [1, -1])
def test_level_just_past_fails(net, sign):
    figures, nodes = levels({net: sign * 1.001})
    with pytest.raises(bench.BenchError, match=f"put {net} at"):
        bench.settle_miss(figures, nodes, "case")


def test_missing_node_in_the_sweep_fails():
    nodes = sim.node_table(case("nodes_no_inr").splitlines(), "case")
    figures, _ = levels()
    with pytest.raises(bench.BenchError, match="no voltage for xdut.inr"):
        bench.settle_miss(figures, nodes, "case")


@pytest.mark.parametrize("first, second", [("inp", "xdut.vbp"), ("xdut.vbp", "inp")])
def test_worst_level_in_either_order(first, second):
    figures, nodes = levels({first: 0.4, second: -0.7})
    reordered = dict(reversed(list(nodes.items())))
    for table in (nodes, reordered):
        net, miss = bench.settle_miss(figures, table, "case")
        assert (net, round(miss, 6)) == (second, 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_miss_is_refused_wherever_it_stands(order):
    nets = list(bench.LEVELS)[::order]
    figures, nodes = levels({nets[0]: 0.2, nets[-1]: 1.5})
    with pytest.raises(bench.BenchError, match=f"put {nets[-1]} at"):
        bench.settle_miss(figures, nodes, "case")


def test_good_table_meets_good_output():
    found = bench.read_figures(case("op_good"), set(), "op")
    nodes = sim.node_table(case("nodes_good").splitlines(), "case", temp=27)
    net, miss = bench.settle_miss(found, nodes, "case")
    assert miss < 1e-6


@pytest.mark.parametrize("table, message", [
    ("", "wrote no node table"),
    (case("nodes_good").replace("5.93074230000e-01", "5.9307423e-0x"), "unparsed node table row"),
    (case("nodes_good").replace("5.93074230000e-01", "nan"), "not finite"),
    (case("nodes_good").replace("2.70000000000e+01", "2.80000000000e+01"), "ended at 28.0 C"),
])
def test_bad_node_table_is_refused(table, message):
    with pytest.raises(sim.SimulationError, match=message):
        sim.node_table(table.splitlines(), "case", temp=27)


# ------------------------------------------------------------------------------
# ngspice outputs
# ------------------------------------------------------------------------------

def test_op_output_is_read():
    found = bench.read_figures(case("op_good"), set(), "op")
    assert found["idd_ua"] == pytest.approx(73.8851504)
    assert found["bias_ua"] == pytest.approx(found["idd_ua"] - found["stage1_ua"])


@pytest.mark.parametrize("name, message", [
    ("op_missing", "figures not printed: bias_ua"),
    ("op_garbled", "unparsed figure line"),
    ("op_nan", "not finite"),
    ("op_twice", "inr_v printed 2 times"),
])
def test_bad_op_output_is_refused(name, message):
    with pytest.raises(sim.SimulationError, match=message):
        bench.read_figures(case(name), sim.measured_failures(case(name), ()), "op")


def test_empty_output_is_refused():
    with pytest.raises(sim.SimulationError, match="figures not printed"):
        bench.read_figures("", set(), "op")


def test_whole_amplifier_measures_may_fail():
    output = case("ac_failed")
    failed = sim.measured_failures(output, bench.MAY_FAIL["ac"])
    assert failed == set(bench.MAY_FAIL["ac"])
    found = bench.read_figures(output, failed, "ac")
    assert "gain_1m_db" not in found and found["sense_stage1"] == pytest.approx(10.7560501)
    assert "* measures failed, no figure: gain_1m_db, flat_100k_db, flat_2m_db, sense_out" in \
        bench.report(found, "ac", "inp", 0.01)


def test_whole_amplifier_measures_are_read():
    output = case("ac_measured")
    assert sim.measured_failures(output, bench.MAY_FAIL["ac"]) == set()
    found = bench.read_figures(output, set(), "ac")
    assert found["gain_1m_db"] == pytest.approx(41.23456)
    assert found["sense_out"] == pytest.approx(98.76543)


def test_failed_and_printed_measure_is_refused():
    output = case("ac_both")
    with pytest.raises(bench.BenchError, match="flat_2m_db both failed and printed"):
        bench.read_figures(output, sim.measured_failures(output, bench.MAY_FAIL["ac"]), "ac")


@pytest.mark.parametrize("name, message", [
    ("ac_stage_failed", "measures failed: stage1_gain_db"),
    ("ac_error", "argument out of range for db"),
])
def test_other_failure_is_refused(name, message):
    with pytest.raises(sim.SimulationError, match=message):
        sim.measured_failures(case(name), bench.MAY_FAIL["ac"])


def test_failed_measure_not_listed_is_refused():
    with pytest.raises(sim.SimulationError, match="measures failed: flat_100k_db, flat_2m_db, gain_1m_db"):
        sim.measured_failures(case("ac_failed"), ("sense_out",))


def test_nonzero_exit_is_refused():
    with pytest.raises(sim.SimulationError, match="exit 1"):
        sim.measured_failures(case("op_good"), (), returncode=1)


# ------------------------------------------------------------------------------
# One bench run with the simulator replaced
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    calls = {}

    def sweep(circuit, text, label, step=1.0, folder=None):
        calls["circuit"] = circuit
        calls["step"] = step
        return sim.node_table(case("nodes_good").splitlines(), label, temp=27)

    def measured(deck, may_fail, folder=None):
        calls["deck"] = deck
        output = calls.get("output", case("op_good"))
        return output, sim.measured_failures(output, may_fail)

    monkeypatch.setattr(sim, "settled_nodes_from_header", sweep)
    monkeypatch.setattr(sim, "run_measured", measured)
    (tmp_path / "header.spice").write_text(HEADER)
    return calls, tmp_path


def test_run_prints_figures_and_levels(fake_runs):
    calls, folder = fake_runs
    text = bench.run_bench("op", folder / "header.spice", folder / "cells.spice", folder, "27")
    lines = text.splitlines()
    assert lines[0].startswith("idd_ua = 73.88515")
    assert "inr_v = 0.59307423" in lines and any(line.startswith("settle_miss_mv = ") for line in lines)
    assert calls["circuit"] in calls["deck"]
    assert ".nodeset v(xdut.inr)=0.59307423" in calls["deck"]
    assert calls["step"] == bench.SWEEP_STEP


def test_extra_control_lines_run_before_the_end(fake_runs):
    calls, folder = fake_runs
    output, figures, _, worst_mv = bench.settled_run("op", HEADER, folder / "cells.spice", folder, "tt",
                                                     extra=["print extra_line"])
    lines = calls["deck"].splitlines()
    assert lines.index("print extra_line") == lines.index(".endc") - 1
    assert figures["idd_ua"] == pytest.approx(73.88515, rel=1e-6)
    assert worst_mv <= bench.SETTLED_MV


def test_run_with_a_missed_level_fails(fake_runs):
    calls, folder = fake_runs
    calls["output"] = case("op_good").replace("vbn_v = 2.70789487e-01", "vbn_v = 2.72e-01")
    with pytest.raises(bench.BenchError, match="put xdut.vbn at"):
        bench.run_bench("op", folder / "header.spice", folder / "cells.spice", folder, "27")


def test_run_at_another_temperature_fails(fake_runs):
    _, folder = fake_runs
    with pytest.raises(bench.BenchError, match="SIGNOFF_TEMP = -40"):
        bench.run_bench("op", folder / "header.spice", folder / "cells.spice", folder, "-40")


def test_command_without_its_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_capsense.py"), "op"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set: SIGNOFF_HEADER" in result.stderr
    assert "=" not in result.stdout


# ------------------------------------------------------------------------------
# sim functions in ngspice
# ------------------------------------------------------------------------------

MEASURED_DECK = """* one measure that finds nothing
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1n
R2 z 0 1k
.control
ac lin 3 1e5 3e5
meas ac b_db find vdb(b) at=2e5
meas ac z_db find vdb(z) at=2e5
.endc
.end
"""


def test_allowed_measure_fails_in_ngspice(run_folder):
    output, failed = sim.run_measured(MEASURED_DECK, ["z_db"], folder=run_folder)
    assert failed == {"z_db"}
    ratio = 2 * math.pi * 2e5 * 1e3 * 1e-9
    assert sim.figures(output, ["b_db"])["b_db"][0] == pytest.approx(-10 * math.log10(1 + ratio ** 2), abs=1e-3)


def test_measure_not_allowed_is_refused_in_ngspice(run_folder):
    with pytest.raises(sim.SimulationError, match="z_db"):
        sim.run_measured(MEASURED_DECK, [], folder=run_folder)


def test_sweep_under_a_header_ends_at_its_temperature(run_folder):
    # tc1 moves the divider by 0.2 percent of R1 a degree, so the level shows where the sweep ended
    circuit = "V1 a 0 {vdd}\nR1 a b 1k tc1=2e-3\nR2 b 0 1k\n"
    nodes = sim.settled_nodes_from_header(circuit, ".param vdd=1.2\n.temp -40\n", "case", folder=run_folder)
    r1 = 1e3 * (1 + 2e-3 * (-40 - 27))
    assert nodes["b"] == pytest.approx(1.2 * 1e3 / (r1 + 1e3), rel=1e-6)
    assert ".temp 125" in (run_folder / "deck.sp").read_text()
    assert "dc temp 125 -40 -1" in (run_folder / "deck.sp").read_text()
