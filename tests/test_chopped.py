# ==============================================================================
# test_chopped.py    chopped transient gain of the whole signal path
# ==============================================================================

import math

import pytest

from conftest import CASES
from kotori_cells import sim
from kotori_cells.design import chopped
from kotori_cells.design.chopped import Chopped, ChoppedError

GOOD     = CASES / "chopped_output_good.txt"
GARBLED  = CASES / "chopped_output_garbled.txt"
MISSING  = CASES / "chopped_output_missing.txt"
FALLBACK = CASES / "chopped_output_fallback.txt"

# ideal one-pole amplifier in place of the path
GAIN     = 100.0
POLE_HZ  = 3e6
CHOP_HZ  = 1e6
LOAD_OHM = 100e3


def ideal_path(gain, pole_hz):
    """A linear stand-in for capsense_path: gain into one pole, split evenly between the outputs."""
    capacitance = 1 / (2 * math.pi * LOAD_OHM * pole_hz)
    return ("* ideal one-pole path\n"
            ".subckt capsense_path vdd vss inp inn calp caln vtune ibias outp outn\n"
            "RIP inp vss 1t\n"
            "RIN inn vss 1t\n"
            "RIB ibias vss 10k\n"
            f"GIN vss mid inp inn {gain / LOAD_OHM:.9g}\n"
            f"RLD mid vss {LOAD_OHM:.9g}\n"
            f"CLD mid vss {capacitance:.9g}\n"
            "EOP outp vss mid vss 0.5\n"
            "EON outn vss mid vss -0.5\n"
            "RS2 s2p vss 1k\n"
            "RV2 vt2 vss 1k\n"
            ".ends capsense_path\n")


def response(frequency, gain=GAIN, pole_hz=POLE_HZ):
    return gain / complex(1, frequency / pole_hz)


def square_hand(gain=GAIN, pole_hz=POLE_HZ, harmonics=20001):
    """Sign demodulation of a square drive: (8 / pi^2) times Re H(n f) / n^2 summed over odd n."""
    return 8 / math.pi ** 2 * sum(response(n * CHOP_HZ, gain, pole_hz).real / n ** 2
                                  for n in range(1, harmonics + 1, 2))


def made(corner="tt", gap_db=0.0, tran_gain_db=41.0):
    return Chopped(corner, tran_gain_db - gap_db, tran_gain_db, gap_db, 100.0, -1.2, "outp", 0.01)


# ------------------------------------------------------------------------------
# Demodulators on an ideal amplifier in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chopped_ideal")
    netlist = folder / "ideal_path.spice"
    netlist.write_text(ideal_path(GAIN, POLE_HZ))
    return chopped.parse(sim.run(chopped.deck(netlist, "tt", {})), "ideal")


def test_ac_gain_of_the_ideal_amplifier(ideal_run):
    assert ideal_run["ac_gain_db"] == pytest.approx(20 * math.log10(abs(response(CHOP_HZ))), abs=1e-3)


def test_quadrature_demodulator_returns_the_fundamental_gain(ideal_run):
    hand_db = 20 * math.log10(abs(response(CHOP_HZ)))
    assert abs(ideal_run["tran_gain_db"] - hand_db) <= 0.01
    assert abs(ideal_run["gap_db"]) <= 0.01


def test_square_demodulator_returns_the_weighted_harmonics(ideal_run):
    hand = square_hand()
    assert ideal_run["square_gain"] > 0
    assert abs(20 * math.log10(ideal_run["square_gain"] / hand)) <= 0.02
    hand_gap = 20 * math.log10(hand / abs(response(CHOP_HZ)))
    assert ideal_run["square_gap_db"] == pytest.approx(hand_gap, abs=0.02)


def test_square_hand_figure_of_a_flat_amplifier_is_its_gain():
    # Re H / n^2 over odd n sums to pi^2 / 8 when H is flat
    assert square_hand(pole_hz=1e15) == pytest.approx(GAIN, rel=1e-4)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_good_output_is_parsed():
    run = chopped.parse(GOOD.read_text(), "tt")
    assert set(run) == set(chopped.FIGURES)
    assert run["gap_db"] == pytest.approx(run["tran_gain_db"] - run["ac_gain_db"], abs=chopped.SPLIT_DB)


def test_garbled_output_is_refused():
    with pytest.raises(sim.SimulationError, match="unparsed figure line"):
        chopped.parse(GARBLED.read_text(), "tt")


def test_missing_figure_is_refused():
    with pytest.raises(sim.SimulationError, match="gap_db"):
        chopped.parse(MISSING.read_text(), "tt")


def test_fallback_is_refused():
    with pytest.raises(sim.SimulationError, match="fell back"):
        chopped.parse(FALLBACK.read_text(), "tt")


def test_figure_printed_twice_is_refused():
    text = GOOD.read_text()
    line = next(line for line in text.splitlines() if line.startswith("tran_gain_db"))
    with pytest.raises(sim.SimulationError, match="printed 2 times"):
        chopped.parse(text + line + "\n", "tt")


def test_transient_away_from_its_op_is_refused():
    text = GOOD.read_text()
    line = next(line for line in text.splitlines() if line.startswith("start_outp_v"))
    value = float(line.split("=")[1])
    with pytest.raises(ChoppedError, match="transient started"):
        chopped.parse(text.replace(line, f"start_outp_v = {value + 2e-3:.10e}"), "tt")


def test_gap_apart_from_its_gains_is_refused():
    text = GOOD.read_text()
    line = next(line for line in text.splitlines() if line.startswith("gap_db"))
    value = float(line.split("=")[1])
    with pytest.raises(ChoppedError, match="gains differ"):
        chopped.parse(text.replace(line, f"gap_db = {value + 0.01:.10e}"), "tt")


def test_op_away_from_the_sweep_is_refused():
    run = chopped.parse(GOOD.read_text(), "tt")
    nodes = {net: run[figure] for net, figure in chopped.SETTLED_NETS.items()}
    assert chopped.check_settled(run, nodes, "tt")[1] == 0.0
    nodes["outn"] += 1.001e-3
    with pytest.raises(ChoppedError, match="outn"):
        chopped.check_settled(run, nodes, "tt")
    del nodes["outn"]
    with pytest.raises(ChoppedError, match="no voltage for outn"):
        chopped.check_settled(run, nodes, "tt")


# ------------------------------------------------------------------------------
# Bounds and picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, met", [(0.499, True), (0.501, False), (-0.499, True), (-0.501, False)])
def test_gap_bound(gap, met):
    assert chopped.meets(gap) is met
    assert bool(chopped.failures([made(gap_db=gap)])) is not met


def test_gap_that_is_not_finite_is_refused():
    with pytest.raises(ChoppedError, match="not finite"):
        chopped.meets(float("nan"))


@pytest.mark.parametrize("gaps", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_corner_either_order(gaps):
    found = [made(corner, gap) for corner, gap in zip(("ss_cold", "ff_hot"), gaps)]
    picked = chopped.worst(found)
    assert picked.gap_db == -0.4
    assert picked.corner == ("ff_hot" if gaps[0] == 0.3 else "ss_cold")


def test_worst_of_nothing_is_refused():
    with pytest.raises(ChoppedError, match="no results"):
        chopped.worst([])


@pytest.mark.parametrize("moved, converged", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_convergence_bound(moved, converged):
    trials = [made(gap_db=0.1), made(gap_db=0.1 + moved / 2), made(gap_db=0.1 + moved)]
    assert chopped.moves(trials) == pytest.approx(abs(moved))
    assert (chopped.convergence_failures(trials) == []) is converged


# ------------------------------------------------------------------------------
# Decks and settings
# ------------------------------------------------------------------------------

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "capsense_path.spice"
    path.write_text(ideal_path(GAIN, POLE_HZ))
    return path


def test_bench_runs_alone_at_tt():
    lines = chopped.BENCH.read_text().splitlines()
    assert lines[0].startswith("* capsense_path chopped bench")
    assert chopped.INCLUDE in lines and chopped.BRIDGE in lines
    start, end = sim.corner_span(lines)
    assert lines[start:end] == sim.header("tt").splitlines()
    assert chopped.settings_line(chopped.SETTINGS) in lines
    assert lines.count(".control") == 1 and lines[-1] == ".end"


def test_deck_takes_corner_nodes_and_settings(netlist):
    lines = chopped.deck(netlist, "ss_cold", {"outp": 0.7}, (1e-9, 10, 40)).splitlines()
    assert "\n".join(sim.header("ss_cold").splitlines()) in "\n".join(lines)
    assert ".lib cornerMOSlv.lib mos_tt" not in lines
    assert f".include {netlist.resolve()}" in lines
    assert ".param step=1n skipped=10 averaged=40" in lines
    assert lines.index(".nodeset v(outp)=0.7") < lines.index(f".options {sim.OPTIONS}")


def test_sweep_circuit_has_no_corner_or_control(netlist):
    lines = chopped.circuit(netlist).splitlines()
    assert lines[0] == f".include {netlist.resolve()}"
    assert any(line.startswith("XDUT ") for line in lines)
    assert not any(line.startswith((".lib", ".temp", ".options", ".control", "op", "tran", "*")) for line in lines)


@pytest.mark.parametrize("settings", [(2e-9, 0, 20), (2e-9, 10, 20.5), (3e-9, 10, 20), (0.0, 10, 20)])
def test_settings_off_whole_periods_are_refused(settings):
    with pytest.raises(ChoppedError):
        chopped.settings_line(settings)


def test_bench_without_its_include_is_refused(netlist, tmp_path):
    bench = tmp_path / "tran.sp"
    bench.write_text(chopped.BENCH.read_text().replace(chopped.INCLUDE, ".include other.spice"))
    with pytest.raises(ChoppedError, match="exactly once"):
        chopped.deck(netlist, "tt", {}, bench=bench)


def test_jobs_are_capped():
    with pytest.raises(ChoppedError, match="jobs"):
        chopped.results(["tt"], jobs=chopped.MAX_JOBS + 1)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_table_has_one_row_per_corner():
    found = [made("tt", 0.1), made("ss_cold", -0.501)]
    table = chopped.table(found)
    assert set(table) == {"title", "head", "rows"}
    assert [row[0] for row in table["rows"]] == ["tt", "ss_cold"]
    assert all(len(row) == len(table["head"]) for row in table["rows"])
    assert [row[6] for row in table["rows"]] == ["met", "missed"]


def test_convergence_table_moves_from_the_first_trial():
    table = chopped.convergence_table([made(gap_db=0.1), made(gap_db=0.12)])
    assert [row[6] for row in table["rows"]] == ["+0.0000", "+0.0200"]
