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


@pytest.mark.xfail(strict=True, reason="the op of the whole path falls back from Newton's method to a transient "
                                       "op, which leaves the stage-2 inputs unsettled (kotori:miss:path_op_newton)")
def test_whole_path_op_converges_by_newton(tmp_path):
    netlist = Path().write_netlist(tmp_path / "capsense_path.spice")
    title, circuit, _ = study.bench_parts(netlist)
    deck = f"{title}\n{sim.header('tt')}{circuit}.control\nset num_threads=1\nop\nprint v(xdut.s2p)\n.endc\n.end\n"
    output = sim.run(deck)
    assert not sim.FALLBACK.search(output), "the op fell back from Newton's method"
