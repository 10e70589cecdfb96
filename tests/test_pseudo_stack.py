# ==============================================================================
# test_pseudo_stack.py    pseudo_res stack bench, parsing and picks
# ==============================================================================

import re

import pytest

from conftest import CASES, FALLBACK_NOTES, with_corner
from kotori_cells import sim
from kotori_cells.blocks.capsense_amp import sizing
from kotori_cells.design import pseudo_stack as stack

GOOD = (CASES / "pseudo_stack_output_good.txt").read_text()
AGREEMENT = 0.10


def row(corner, forward, reverse, drop=0.1):
    return {"corner": corner, "r_forward_gohm": forward, "r_reverse_gohm": reverse, "drop_v": drop}


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

def test_stack_runs_a_to_b_with_every_a_toward_a():
    text = stack.netlist(4)
    cells = re.findall(r"^x(x\d+)\n\+ (\S+) (\S+) (\S+) \n\+ pseudo_res$", text, re.MULTILINE)
    assert cells == [("x1", "A", "n1", "VSS"), ("x2", "n1", "n2", "VSS"),
                     ("x3", "n2", "n3", "VSS"), ("x4", "n3", "B", "VSS")]
    assert text.count(".param count=4\n") == 1


def test_input_device_is_the_unit_finger_times_its_count():
    device = sizing.stage1_sizes().input
    lines = stack.netlist(1).splitlines()
    index = lines.index("+ sg13_lv_nmos")
    assert lines[index - 1] == "+ D G S VSS "
    assert lines[index + 1] == f"+ w='{device.finger:g}u' l='{device.l:g}u' ng='1' m='{device.fingers}' "


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_bad_count_is_refused(count):
    with pytest.raises(ValueError, match="count"):
        stack.stack_module(count)


def test_deck_takes_level_and_corner():
    deck = stack.deck("ff_hot", 0.55)
    lines = deck.splitlines()
    assert lines[0].startswith("* pseudo_res stack")
    assert lines[1] == ".lib cornerMOSlv.lib mos_ff"
    assert deck.count(".param vg=0.55\n") == 1
    assert ".param vg=0.60" not in deck


@pytest.mark.parametrize("old, new, message", [
    (".param vg=0.60\n", ".param vg=0.60\n.param vg=0.60\n", "param vg set 2 times"),
    (".param vg=0.60\n", "", "param vg set 0 times"),
    (".param across=0.2\n", ".param across=0.3\n", "expected .param across=0.2 once"),
])
def test_bad_deck_is_refused(tmp_path, monkeypatch, old, new, message):
    text = stack.DECK.read_text()
    assert text.count(old) == 1
    edited = tmp_path / "stack.sp"
    edited.write_text(text.replace(old, new))
    monkeypatch.setattr(stack, "DECK", edited)
    with pytest.raises(stack.StackError, match=message):
        stack.deck("tt")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def test_good_output():
    result = stack.parse(GOOD, 4, "ff_hot")
    assert result["gate_pa"] == 9.375278331447
    assert result["drop_v"] == 5.441080349735e-02
    assert result["r_op_gohm"] == 5.166352180998
    assert (result["r_forward_gohm"], result["r_reverse_gohm"]) == (1.066480922259e+01, 2.501910836154)
    assert result["r_lower_gohm"] == 2.501910836154


@pytest.mark.parametrize("name, message", [
    ("pseudo_stack_output_missing.txt", "r_gohm printed 1 times, expected 2"),
    ("pseudo_stack_output_garbled.txt", "unparsed figure line"),
])
def test_bad_output_is_refused(name, message):
    with pytest.raises(sim.SimulationError, match=message):
        stack.parse((CASES / name).read_text(), 4, "ff_hot")


def test_empty_output_is_refused():
    with pytest.raises(sim.SimulationError, match="figures not printed"):
        stack.parse("", 4, "ff_hot")


@pytest.mark.parametrize("note", FALLBACK_NOTES)
def test_op_fallback_is_refused(note):
    with pytest.raises(sim.SimulationError, match="fell back"):
        stack.parse(note + "\n" + GOOD, 4, "ff_hot")


def test_missed_servo_is_refused():
    output = GOOD.replace("gate_v = 5.999993455899e-01", "gate_v = 5.998e-01")
    with pytest.raises(stack.StackError, match="servo missed"):
        stack.parse(output, 4, "ff_hot")


@pytest.mark.parametrize("old, new", [
    ("r_op_gohm = 5.166352180998e+00", "r_op_gohm = -5.166352180998e+00"),
    ("r_gohm = 2.501910836154e+00", "r_gohm = 0.0"),
])
def test_resistance_of_wrong_sign_is_refused(old, new):
    with pytest.raises(stack.StackError, match="expected a positive resistance"):
        stack.parse(GOOD.replace(old, new), 4, "ff_hot")


# ------------------------------------------------------------------------------
# Picks and the row limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [
    [row("tt", 4800.0, 576.0), row("ff_hot", 10.7, 2.5)],
    [row("ff_hot", 10.7, 2.5), row("tt", 4800.0, 576.0)],
])
def test_worst_corner_in_both_orders(rows):
    assert stack.stretch_worst(rows) == (2.5, [("ff_hot", -1)])


@pytest.mark.parametrize("forward, reverse, sign", [(14.7, 24.6, +1), (24.6, 14.7, -1)])
def test_worst_polarity_in_both_orders(forward, reverse, sign):
    assert stack.stretch_worst([row("ff_hot", forward, reverse)]) == (14.7, [("ff_hot", sign)])


def test_worst_names_every_tie():
    rows = [row("ss_hot", 3.0, 3.0), row("ff_hot", 3.0, 5.0)]
    assert stack.stretch_worst(rows) == (3.0, [("ss_hot", +1), ("ss_hot", -1), ("ff_hot", +1)])


@pytest.mark.parametrize("rows", [
    [row("tt", 1, 1, drop=1.64), row("ss_cold", 1, 1, drop=3.11)],
    [row("ss_cold", 1, 1, drop=3.11), row("tt", 1, 1, drop=1.64)],
])
def test_largest_drop_in_both_orders(rows):
    assert stack.largest_drop(rows) == (3.11, ["ss_cold"])


@pytest.mark.parametrize("figures", [{}, {"tt": float("nan")}, {"tt": float("inf")}, {"tt": None}])
def test_pick_refuses_empty_or_not_finite(figures):
    with pytest.raises(stack.StackError):
        stack.extreme(figures)


@pytest.mark.parametrize("value, meets", [(9.999, False), (10.0, True), (10.001, True)])
def test_row_limit(value, meets):
    assert stack.meets_stretch(value) is meets


@pytest.mark.parametrize("value", [float("nan"), None, "10"])
def test_row_limit_refuses_what_is_no_figure(value):
    with pytest.raises(stack.StackError):
        stack.meets_stretch(value)


def test_tables_mark_a_met_row():
    rows = [dict(row("ff_hot", 24.6, 14.7, drop=0.16), count=12, level=0.6, gate_pa=9.4, bias_v=0.76,
                 vdd=1.32, r_op_gohm=15.5, r_lower_gohm=14.7),
            dict(row("tt", 9760.0, 4550.0, drop=1.64), count=12, level=0.6, gate_pa=3.3, bias_v=2.24,
                 vdd=1.2, r_op_gohm=112.0, r_lower_gohm=4550.0)]
    operating, stretch = stack.tables(rows)
    assert [line[5] for line in operating["rows"]] == ["no", "yes"]
    assert stretch["rows"] == [["12", "ff_hot", "-0.2 V", "14.7", "met", "1.640", "tt"]]


# ------------------------------------------------------------------------------
# Runs at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def single():
    return stack.measure(1, "tt")


@pytest.fixture(scope="module")
def four():
    return stack.measure(4, "tt")


@pytest.fixture(scope="module")
def cross(tmp_path_factory, single):
    folder = tmp_path_factory.mktemp("cross")
    (folder / stack.INCLUDE).write_text(stack.netlist(4))
    (folder / "terminals.spice").write_text(
        f".param vg={single['level']:.12g} vs={single['source_v']:.12g} vd={single['drain_v']:.12g}\n")
    output = sim.run(with_corner((CASES / "pseudo_stack_cross.sp").read_text(), sim.header("tt")), folder=folder)
    return sim.counted(output, {"held_gate_pa": 1, "whole_gohm": 2}, "cross tt")


def test_cross_deck_holds_the_input_device():
    device = sizing.stage1_sizes().input
    text = (CASES / "pseudo_stack_cross.sp").read_text()
    assert (f"XM1 d g s 0 sg13_lv_nmos w={device.finger:g}u l={device.l:g}u ng=1 m={device.fingers}"
            in text.splitlines())


def test_gate_current_against_held_gate(single, cross):
    # the input device in weak inversion draws a few pA of gate current at tt
    assert 0.5 < single["gate_pa"] < 20
    assert single["gate_pa"] == pytest.approx(cross["held_gate_pa"][0], rel=AGREEMENT)
    assert 2 * single["gate_pa"] != pytest.approx(cross["held_gate_pa"][0], rel=AGREEMENT)


def test_drop_follows_the_gate_current(single):
    # The cell's incremental resistance falls as its current rises, so the
    # drop exceeds the gate current times the resistance at the op.
    assert 0 < single["drop_v"] < 0.3
    assert single["drop_v"] > single["gate_pa"] * 1e-12 * single["r_op_gohm"] * 1e9


def test_gate_current_does_not_depend_on_the_stack(single, four):
    assert four["gate_pa"] == pytest.approx(single["gate_pa"], rel=0.01)
    assert four["drop_v"] > 3 * single["drop_v"]


@pytest.mark.parametrize("index, name", [(0, "r_forward_gohm"), (1, "r_reverse_gohm")])
def test_stack_alone_against_whole_stack(four, cross, index, name):
    # The bench measures one cell at 0.2 V / N and scales it by N; the whole
    # stack solved directly must agree.
    assert four[name] == pytest.approx(cross["whole_gohm"][index], rel=0.02)
