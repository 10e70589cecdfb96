# ==============================================================================
# test_path_op.py    whole-path operating point by Newton's method
# ==============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import study_stage2 as study  # noqa: E402
from kotori_cells import sim  # noqa: E402
from kotori_cells.blocks.capsense_amp.stage2 import Path  # noqa: E402


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return Path().write_netlist(tmp_path_factory.mktemp("path") / "capsense_path.spice")


# The bench refuses a fallback and an op more than 1 mV from the sweep, so a
# run that returns has converged by Newton from the sweep's voltages.
@pytest.fixture(scope="module")
def runs(netlist):
    return {corner: study.run_corner(netlist, corner) for corner in ("tt", "ss_cold")}


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_settled_op_converges_by_newton(runs, corner):
    assert runs[corner]["gap_mv"] <= study.SETTLED_MV
    assert set(study.SETTLED_NETS) >= {"inp", "xdut.a", "xdut.s2p", "xdut.s2n", "outp", "outn", "xdut.vt2"}


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_settled_path_meets_its_bounds(runs, corner):
    assert study.failures({corner: runs[corner]}) == []


def test_second_checks_at_tt(runs):
    assert study.second_check_misses(runs, study.resistor_ratio()) == []


@pytest.mark.xfail(strict=True, reason="a plain op of the whole path from nothing needs dynamic gmin stepping "
                                       "at tt (kotori:miss:path_op_newton)")
def test_whole_path_op_converges_by_newton(netlist):
    title, circuit, _ = study.bench_parts(netlist)
    deck = f"{title}\n{sim.header('tt')}{circuit}.control\nset num_threads=1\nop\nprint v(xdut.s2p)\n.endc\n.end\n"
    output = sim.run(deck)
    assert not sim.FALLBACK.search(output), "the op fell back from Newton's method"
