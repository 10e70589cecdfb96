# ==============================================================================
# test_writers.py    atomic netlist and GDS writes and the build scripts
# ==============================================================================

import math
import stat
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, folder_names
from kotori_cells.blocks.capsense_amp import sizing
from kotori_cells.blocks.capsense_amp.stage1 import Stage1
from kotori_cells.primitives import CascodeStack, DiffPair, GuardRingN, GuardRingP, Mirror, PseudoResistor, base

BOX   = (0, 0, 4, 2)
KNOWN = "known contents\n"

REFUSED = [
    pytest.param(lambda: PseudoResistor(w=0.14),                  id="pseudo_res_w"),
    pytest.param(lambda: PseudoResistor(l=20.01),                 id="pseudo_res_l"),
    pytest.param(lambda: PseudoResistor(w=0.155),                 id="pseudo_res_grid"),
    pytest.param(lambda: GuardRingP(BOX, width=0.29),             id="ring_p_width"),
    pytest.param(lambda: GuardRingN(BOX, pitch=0.335),            id="ring_n_pitch"),
    pytest.param(lambda: GuardRingP((0, 0, 4), net="VSS"),        id="ring_p_box"),
    pytest.param(lambda: GuardRingN(BOX, net="V-DD"),             id="ring_n_net"),
    pytest.param(lambda: DiffPair(finger=0.61),                   id="pair_finger_grid"),
    pytest.param(lambda: DiffPair(fingers=6, rows=1),             id="pair_centroid"),
    pytest.param(lambda: DiffPair("nmos", 10.0, 10.0, 8, 4, 1),   id="pair_latchup"),
    pytest.param(lambda: DiffPair(l=math.nan),                    id="pair_l_nan"),
    pytest.param(lambda: Mirror(ratios=[65]),                     id="mirror_ratio"),
    pytest.param(lambda: Mirror(names=["REF"]),                   id="mirror_name"),
    pytest.param(lambda: Mirror(ratios=[1], rows=3),              id="mirror_rows"),
    pytest.param(lambda: CascodeStack(l_cascode=0.12),            id="cascode_l"),
    pytest.param(lambda: CascodeStack(fingers=3),                 id="cascode_fingers"),
]
BUILT = [
    pytest.param(lambda: PseudoResistor(0.15, 5.0), "pseudo_res", id="pseudo_res"),
    pytest.param(lambda: DiffPair(),                "diff_pair", id="diff_pair"),
    pytest.param(lambda: Mirror(),                  "mirror", id="mirror"),
    pytest.param(lambda: CascodeStack(),            "cascode_stack", id="cascode_stack"),
    pytest.param(lambda: GuardRingP(BOX),           "guard_ring_p", id="ring_p"),
    pytest.param(lambda: GuardRingN(BOX),           "guard_ring_n", id="ring_n"),
]


def script(name, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / name), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Refused values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("method, filename", [("write_netlist", "cell.spice"),
                                              ("write_gds", "cell.gds")])
@pytest.mark.parametrize("build", REFUSED)
def test_refused_value_keeps_existing_file(tmp_path, build, method, filename):
    target = tmp_path / filename
    target.write_text(KNOWN)
    with pytest.raises(ValueError):
        getattr(build(), method)(target)
    assert target.read_text() == KNOWN
    assert folder_names(tmp_path) == [filename]


@pytest.mark.parametrize("method, filename", [("write_netlist", "cell.spice"),
                                              ("write_gds", "cell.gds")])
@pytest.mark.parametrize("build", REFUSED)
def test_refused_value_writes_nothing(tmp_path, build, method, filename):
    target = tmp_path / "out" / filename
    with pytest.raises(ValueError):
        getattr(build(), method)(target)
    assert not target.parent.exists()


# ------------------------------------------------------------------------------
# Successful writes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("build, cell_name", BUILT)
def test_netlist_write_replaces_file(tmp_path, build, cell_name):
    target = tmp_path / "cell.spice"
    target.write_text(KNOWN)
    primitive = build()
    assert primitive.write_netlist(target) == target
    assert target.read_text() == primitive.netlist()
    assert f".SUBCKT {cell_name}" in target.read_text()
    assert stat.S_IMODE(target.stat().st_mode) == 0o644
    assert folder_names(tmp_path) == ["cell.spice"]


@pytest.mark.parametrize("build, cell_name", BUILT)
def test_gds_write_replaces_file(tmp_path, build, cell_name):
    target = tmp_path / "views" / "cell.gds"
    target.parent.mkdir()
    target.write_text(KNOWN)
    build().write_gds(target)

    layout = db.Layout()
    layout.read(str(target))
    assert [cell.name for cell in layout.top_cells()] == [cell_name]
    assert layout.find_layer(1, 0) is not None
    assert stat.S_IMODE(target.stat().st_mode) == 0o644
    assert folder_names(target.parent) == ["cell.gds"]


def test_write_creates_folder(tmp_path):
    target = tmp_path / "build" / "netlists" / "pseudo_res.spice"
    PseudoResistor().write_netlist(target)
    assert folder_names(target.parent) == ["pseudo_res.spice"]


# ------------------------------------------------------------------------------
# Failed writes
# ------------------------------------------------------------------------------

def test_failing_writer_keeps_existing_file(tmp_path):
    target = tmp_path / "cell.spice"
    target.write_text(KNOWN)

    def writer(temporary):
        with open(temporary, "w") as handle:
            handle.write("* partial\n")
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        base.write_atomic(target, writer)
    assert target.read_text() == KNOWN
    assert folder_names(tmp_path) == ["cell.spice"]


def test_rename_onto_folder_leaves_no_temporary(tmp_path):
    target = tmp_path / "cell.spice"
    target.mkdir()
    with pytest.raises(OSError):
        PseudoResistor().write_netlist(target)
    assert target.is_dir()
    assert folder_names(tmp_path) == ["cell.spice"]


# ------------------------------------------------------------------------------
# Build scripts
# ------------------------------------------------------------------------------

def test_build_netlist_script(tmp_path):
    result = script("build_views.py", "netlists", "--out", str(tmp_path / "netlists"), "pseudo_res")
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "netlists" / "pseudo_res.spice").read_text()
    assert written == PseudoResistor(**sizing.SENSE_PSEUDO_RES).netlist()
    assert folder_names(tmp_path / "netlists") == ["pseudo_res.spice"]


def test_build_layout_script(tmp_path):
    result = script("build_views.py", "layouts", "--out", str(tmp_path / "gds"), "pseudo_res")
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "pseudo_res.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["pseudo_res"]
    assert folder_names(tmp_path / "gds") == ["pseudo_res.gds"]


@pytest.mark.parametrize("view", ["netlists", "layouts"])
def test_build_script_refuses_unknown_cell(tmp_path, view):
    result = script("build_views.py", view, "--out", str(tmp_path / "out"), "pseudo_res", "no_such_cell")
    assert result.returncode != 0
    assert "unknown cell 'no_such_cell'" in result.stderr
    assert not (tmp_path / "out").exists()


def test_build_script_writes_schematic_block(tmp_path):
    result = script("build_views.py", "netlists", "--out", str(tmp_path / "netlists"), "capsense_stage1")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "netlists" / "capsense_stage1.spice").read_text() == Stage1().netlist()


def test_build_script_refuses_layout_of_schematic_block(tmp_path):
    result = script("build_views.py", "layouts", "--out", str(tmp_path / "gds"), "capsense_stage1")
    assert result.returncode != 0
    assert "unknown cell 'capsense_stage1'" in result.stderr
    assert not (tmp_path / "gds").exists()
