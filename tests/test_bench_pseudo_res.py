# ==============================================================================
# test_bench_pseudo_res.py    pseudo_res dc bench against ac and op runs
# ==============================================================================

import pytest

from conftest import BENCHES, CASES, with_corner
from kotori_cells import sim
from kotori_cells.blocks.capsense_amp import sizing
from kotori_cells.primitives import PseudoResistor

INCLUDE   = ".include ../../build/netlists/pseudo_res.spice"
STEP      = 0.01
AGREEMENT = 0.10

# Index 0 is V(B) - V(A) = +0.2 V, index 1 is -0.2 V, in every list below.
POLARITIES = [pytest.param(0, id="b_above_a"), pytest.param(1, id="b_below_a")]


def run_case(folder, name, corner="tt"):
    PseudoResistor(**sizing.SENSE_PSEUDO_RES).write_netlist(folder / "pseudo_res.spice")
    deck = with_corner((CASES / name).read_text(), sim.header(corner))
    return sim.run(deck, folder=folder)


# ------------------------------------------------------------------------------
# Runs at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    netlist = PseudoResistor(**sizing.SENSE_PSEUDO_RES).write_netlist(folder / "cell.spice")

    text = (BENCHES / "pseudo_res" / "dc.sp").read_text()
    assert text.splitlines().count(INCLUDE) == 1
    text = text.replace(INCLUDE, f".include {netlist.resolve()}")
    output = sim.run(with_corner(text, sim.header("tt")), folder=folder)
    return sim.figures(output, ["r_gohm"])["r_gohm"]


@pytest.fixture(scope="module")
def small_signal(tmp_path_factory):
    output = run_case(tmp_path_factory.mktemp("ac"), "pseudo_res_ac.sp")
    return sim.figures(output, ["r_ac_gohm"])["r_ac_gohm"]


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    output = run_case(tmp_path_factory.mktemp("op"), "pseudo_res_op.sp")
    return sim.figures(output, ["i_pa"])["i_pa"]


@pytest.fixture(scope="module")
def difference(currents):
    """Resistance in Gohm from 10 mV steps at +0.2 V and -0.2 V."""
    inner_high, outer_high, inner_low, outer_low = currents
    return [STEP / (outer_high - inner_high) * 1e3,
            -STEP / (outer_low - inner_low) * 1e3]


# ------------------------------------------------------------------------------
# Magnitudes
# ------------------------------------------------------------------------------

def test_bench_prints_both_polarities(bench):
    assert len(bench) == 2


def test_bench_magnitudes(bench):
    # tt on w 0.3 um, l 20 um gives about 570 Gohm with B above A and about
    # 1.2 Gohm with B below A.
    high, low = bench
    assert 500 < high < 2000
    assert 0.8 < low < 3.2
    assert high / low > 100


def test_operating_currents(currents):
    # B above A conducts a fraction of a picoampere, B below A tens of pA.
    assert len(currents) == 4
    for value in currents[:2]:
        assert 0.05 < value < 2
    for value in currents[2:]:
        assert -100 < value < -5
    assert currents[1] > currents[0]
    assert currents[3] < currents[2]


# ------------------------------------------------------------------------------
# Agreement with the bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("index", POLARITIES)
def test_ac_agrees_with_bench(bench, small_signal, index):
    assert len(small_signal) == 2
    assert small_signal[index] == pytest.approx(bench[index], rel=AGREEMENT)


@pytest.mark.parametrize("index", POLARITIES)
def test_difference_agrees_with_bench(bench, difference, index):
    assert difference[index] == pytest.approx(bench[index], rel=AGREEMENT)


def test_swapped_polarity_disagrees(bench, small_signal, difference):
    # The comparisons above are only meaningful if a swap of the two
    # directions would fail them.
    for other in (small_signal, difference):
        assert other[1] != pytest.approx(bench[0], rel=AGREEMENT)
        assert other[0] != pytest.approx(bench[1], rel=AGREEMENT)
