# ==============================================================================
# test_sim.py    corner headers, figure parsing and batch runs
# ==============================================================================

import tempfile

import pytest

from conftest import FALLBACK_NOTES, folder_names
from kotori_cells import sim

OUTPUT = """
Circuit: * example

No. of Data Rows : 1
r_gohm = 5.178932e+02
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
r_gohm = 8.285918e-01
i_pa = -3.15423e+01
"""


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, section, passive, vdd, temp", [
    ("tt",           "mos_tt", "typ", "1.2",  "27"),
    ("ss_hot",       "mos_ss", "wcs", "1.08", "125"),
    ("ss_cold",      "mos_ss", "wcs", "1.08", "-40"),
    ("ff_hot",       "mos_ff", "bcs", "1.32", "125"),
    ("ff_cold",      "mos_ff", "bcs", "1.32", "-40"),
    ("sf",           "mos_sf", "typ", "1.2",  "27"),
    ("fs",           "mos_fs", "typ", "1.2",  "27"),
    ("ss_cold_1v32", "mos_ss", "wcs", "1.32", "-40"),
    ("ff_hot_1v08",  "mos_ff", "bcs", "1.08", "125"),
    ("ss_hot_bcs",   "mos_ss", "bcs", "1.08", "125"),
    ("ff_cold_wcs",  "mos_ff", "wcs", "1.32", "-40"),
])
def test_header(corner, section, passive, vdd, temp):
    assert sim.header(corner).splitlines() == [
        f".lib cornerMOSlv.lib {section}", f".lib cornerRES.lib res_{passive}",
        f".lib cornerCAP.lib cap_{passive}", f".param vdd={vdd}", f".temp {temp}"]


@pytest.mark.parametrize("corner", ["xx", "TT", "", "tt_hot"])
def test_header_refuses_unknown_corner(corner):
    with pytest.raises(ValueError) as caught:
        sim.header(corner)
    assert str(caught.value).startswith(f"corner = {corner!r}")
    assert "tt, ss_hot, ss_cold" in str(caught.value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_in_printing_order():
    found = sim.figures(OUTPUT, ["r_gohm", "i_pa"])
    assert found == {"r_gohm": [517.8932, 0.8285918], "i_pa": [-31.5423]}


def test_figures_ignore_other_names():
    found = sim.figures(OUTPUT + "other = abc\n", ["i_pa"])
    assert found == {"i_pa": [-31.5423]}


@pytest.mark.parametrize("names, missing", [
    (["r_ac_gohm"], "r_ac_gohm"),
    (["r_gohm", "i_na"], "i_na"),
])
def test_missing_figure_is_refused(names, missing):
    with pytest.raises(sim.SimulationError, match=f"figures not printed: {missing}"):
        sim.figures(OUTPUT, names)


def test_empty_output_is_refused():
    with pytest.raises(sim.SimulationError, match="r_gohm"):
        sim.figures("", ["r_gohm"])


@pytest.mark.parametrize("line", ["r_gohm = abc", "r_gohm = 1.2.3", "r_gohm = 5e+"])
def test_garbled_figure_is_refused(line):
    with pytest.raises(sim.SimulationError, match="unparsed figure line"):
        sim.figures(OUTPUT + line + "\n", ["r_gohm"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_figure_is_refused(value):
    with pytest.raises(sim.SimulationError):
        sim.figures(f"r_gohm = {value}\n", ["r_gohm"])


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

def test_run_prints_figure(monkeypatch, tmp_path):
    # Own run folders are made under tempfile's folder, so pointing it at
    # tmp_path shows that the run cleans up after itself.
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    deck = ("* divider\n"
            "V1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n"
            ".control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n")
    found = sim.figures(sim.run(deck), ["vb"])
    assert found["vb"] == [pytest.approx(0.9)]
    assert folder_names(tmp_path) == []


def test_run_keeps_given_folder(run_folder):
    sim.run("* empty\nR1 a 0 1k\n.op\n.end\n", folder=run_folder)
    assert folder_names(run_folder) == [".spiceinit", "deck.sp"]


def test_run_reports_ngspice_error(run_folder):
    deck = "* missing cell\nXU1 a 0 no_such_cell\nV1 a 0 1\n.op\n.end\n"
    with pytest.raises(sim.SimulationError, match="ngspice failed"):
        sim.run(deck, folder=run_folder)


# ------------------------------------------------------------------------------
# Counted figures
# ------------------------------------------------------------------------------



def test_counted_takes_exact_counts():
    found = sim.counted(OUTPUT, {"r_gohm": 2, "i_pa": 1}, "case")
    assert found["r_gohm"] == [517.8932, 0.8285918]


@pytest.mark.parametrize("names", [{"r_gohm": 1}, {"r_gohm": 3}, {"i_pa": 2}])
def test_counted_refuses_another_count(names):
    with pytest.raises(sim.SimulationError, match="printed"):
        sim.counted(OUTPUT, names, "case")


@pytest.mark.parametrize("note", FALLBACK_NOTES)
def test_counted_refuses_a_fallback(note):
    with pytest.raises(sim.SimulationError, match="fell back"):
        sim.counted(f"{note}\n{OUTPUT}", {"i_pa": 1}, "case")


@pytest.mark.parametrize("note", FALLBACK_NOTES)
def test_counted_takes_an_allowed_fallback(note):
    found = sim.counted(f"{note}\n{OUTPUT}", {"i_pa": 1}, "case", fallback_allowed=True)
    assert found == {"i_pa": [-31.5423]}


# ------------------------------------------------------------------------------
# Settled nodes from a temperature sweep
# ------------------------------------------------------------------------------

NODE_TABLE = """ temp-sweep inp xdut.a vdd#branch v-sweep
 1.250000e+02 6.10e-01 7.00e-01 -1.0e-05 1.25e+02
-4.000000e+01 6.46e-01 9.09e-01 -1.1e-05 -4.0e+01
"""


def fake_sweep(monkeypatch, table):
    decks = []

    def run(deck, folder=None):
        decks.append(deck)
        if table is not None:
            (folder / "nodes.txt").write_text(table)
        return ""

    monkeypatch.setattr(sim, "run", run)
    return decks


def test_settled_nodes_read_the_last_point(monkeypatch):
    decks = fake_sweep(monkeypatch, NODE_TABLE)
    nodes = sim.settled_nodes("R1 a 0 1k\n", "ss_cold")
    assert nodes == {"inp": 0.646, "xdut.a": 0.909}
    assert ".temp 125" in decks[0] and "dc temp 125 -40 -1" in decks[0]


def test_settled_nodes_at_the_start_temperature_is_an_op(monkeypatch):
    decks = fake_sweep(monkeypatch, " inp\n 6.1e-01\n")
    assert sim.settled_nodes("R1 a 0 1k\n", "ff_hot") == {"inp": 0.61}
    assert "\nop\n" in decks[0]


@pytest.mark.parametrize("table, message", [
    (None, "wrote no node table"),
    (" temp-sweep inp\n", "wrote no node table"),
    (NODE_TABLE.replace("-4.000000e+01", "-3.900000e+01"), "ended at -39.0 C"),
    (NODE_TABLE.replace("9.09e-01", "abc"), "unparsed node table row"),
    (NODE_TABLE.replace(" -1.1e-05", ""), "5 names and 4 values"),
])
def test_settled_nodes_refuse_a_bad_table(monkeypatch, table, message):
    fake_sweep(monkeypatch, table)
    with pytest.raises(sim.SimulationError, match=message):
        sim.settled_nodes("R1 a 0 1k\n", "ss_cold")


def test_nodeset_lines():
    assert sim.nodeset({"xdut.a": 0.9087430463801, "inp": 0.6}) == ".nodeset v(inp)=0.6\n.nodeset v(xdut.a)=0.908743046\n"


@pytest.mark.parametrize("corner, temp", [("ss_cold", -40), ("ff_hot_1v08", 125), ("sf", 27)])
def test_temperature(corner, temp):
    assert sim.temperature(corner) == temp


def test_temperature_refuses_unknown_corner():
    with pytest.raises(ValueError):
        sim.temperature("nokit_hot")


# ------------------------------------------------------------------------------
# Parallel runs
# ------------------------------------------------------------------------------

def test_each_keeps_the_order():
    assert sim.each(lambda item: item * 2, [3, 1, 2], 2) == [6, 2, 4]


def test_each_raises_the_first_failure():
    def task(item):
        if item == 2:
            raise sim.SimulationError("item 2 failed")
        return item

    with pytest.raises(sim.SimulationError, match="item 2 failed"):
        sim.each(task, [1, 2, 3], 2)


# ------------------------------------------------------------------------------
# Sweep step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop, step, found", [
    (125, 27, 5.0, -4.9), (125, -40, 5.0, -5.0), (125, 27, 1.0, -1.0), (125, 30, 5.0, -5.0),
    (27, 125, 5.0, 4.9), (125, 124, 5.0, -1.0),
])
def test_sweep_step_lands_on_the_stop(start, stop, step, found):
    assert sim.sweep_step(start, stop, step) == pytest.approx(found)
    count = round((stop - start) / sim.sweep_step(start, stop, step))
    assert start + count * sim.sweep_step(start, stop, step) == pytest.approx(stop)


@pytest.mark.parametrize("step", [0.0, -1.0])
def test_sweep_step_must_be_positive(step):
    with pytest.raises(ValueError, match="must be positive"):
        sim.sweep_step(125, 27, step)


@pytest.mark.parametrize("copies", [0, 2])
def test_corner_span_needs_the_tt_lines_once(copies):
    lines = ["* bench"] + sim.header("tt").splitlines() * copies + [".end"]
    with pytest.raises(sim.SimulationError, match=f"tt corner lines {copies} times"):
        sim.corner_span(lines)


def test_corner_span_finds_the_tt_lines():
    typical = sim.header("tt").splitlines()
    assert sim.corner_span(["* bench", "VDD vdd 0 1"] + typical + [".end"]) == (2, 2 + len(typical))
