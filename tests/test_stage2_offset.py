# ==============================================================================
# test_stage2_offset.py    feedback-gate window and raw stage-2 offset
# ==============================================================================

import math

import pytest

from conftest import CASES, ROOT, load_script
from kotori_cells import cells, sim
from kotori_cells.blocks.capsense_amp.stage2 import Path as SignalPath
from kotori_cells.design import mismatch
from kotori_cells.design import stage2_offset as study
from kotori_cells.design.stage2_offset import OffsetError, Verdict

PARTS = study.stacked()

# devices of the synthetic window outputs, which keep their own list
CASE_PARTS = ("mp_tail2", "mp_in2_p", "mn_sink2_p", "mn_fb_p", "mn_cas2_p", "mp_source2_p", "mp_in2_n", "mn_sink2_n",
              "mn_fb_n", "mn_cas2_n", "mp_source2_n", "mn_cm2_tail", "mn_cm2_sense", "mn_cm2_ref", "mp_cm2_out",
              "mp_cm2_rout", "mn_cm2_mout", "mp_rin2_copy", "mp_rin2_return", "mn_rin2_sink", "mn_out_sink",
              "mp_level2_source", "mp_ref_k", "mn_ref_top_a")
CASE_FIGURES = study.POINT_FIGURES + tuple(f"headroom_{part}" for part in CASE_PARTS)


def case(name):
    return (CASES / name).read_text()


def passing_point(**changes):
    run = {name: 1.0 for name in study.POINT_FIGURES}
    run.update({f"headroom_{part}": 200.0 for part in PARTS})
    run.update(gain_1m_db=41.0, gm_fb_us=50.0, r_load_kohm=70.0)
    run.update(changes)
    return run


def verdict(level, inside=True, least=120.0, change=0.0, short=()):
    return Verdict(level, least, ["mn_cas2_p"], list(short), change, inside)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_window_bench_prints_every_stacked_device_of_the_study():
    assert PARTS == load_script("study_stage2").STACKED


def test_make_netlists_builds_the_window_cell():
    cell = cells.schematics()[study.WINDOW_CELL]
    assert cell.ports[-1] == "FBX" and cell.feedback == study.FEEDBACK
    assert f"build/netlists/{study.WINDOW_CELL}.spice" in study.WINDOW_INCLUDE
    assert study.WINDOW_CELL in (ROOT / "Makefile").read_text().split("BLOCKS", 1)[1].splitlines()[0]


def test_window_bench_headroom_reads_its_own_device(tmp_path):
    text = study.WINDOW_BENCH.read_text().replace("@n.xdut.xmn_fb_n.", "@n.xdut.xmn_fb_p.", 2)
    (tmp_path / "window.sp").write_text(text)
    with pytest.raises(OffsetError, match="does not read its own device"):
        study.stacked(tmp_path / "window.sp")


@pytest.mark.parametrize("line", [study.WINDOW_INCLUDE, study.LEVEL_LINE, study.SOURCE_LINE, ".temp 27"])
def test_window_bench_refuses_a_missing_line(tmp_path, line):
    text = study.WINDOW_BENCH.read_text().replace(f"{line}\n", "")
    (tmp_path / "window.sp").write_text(text)
    with pytest.raises(OffsetError, match="exactly once"):
        study.window_bench(tmp_path / "path.spice", tmp_path / "window.sp")


def test_point_deck_sets_the_corner_level_and_start(tmp_path):
    bench = study.window_bench(tmp_path / "path.spice")
    deck = study.point_deck(bench, "ss_cold", 0.33, {"inp": 0.6, "fbx": 0.27})
    assert deck.count(".lib cornerMOSlv.lib mos_ss\n") == 1 and deck.count(".temp -40\n") == 1
    assert "mos_tt" not in deck and ".temp 27" not in deck
    assert ".param fbx=0.33\n" in deck and "VFBX  fbx 0 {fbx}\n" in deck
    assert ".nodeset v(inp)=0.6\n" in deck and ".nodeset v(fbx)" not in deck
    assert f"op\nset wr_vecnames\nset wr_singlescale\noption numdgt=12\nwrdata {study.NODE_TABLE} all\n" in deck
    follow = study.point_deck(bench, "ss_cold", 0.0, {}, follow=True)
    assert "\nVFBX" not in follow and f"{study.FOLLOWER_LINE}\n" in follow


def test_offset_bench_keeps_the_seed_in_the_header(tmp_path):
    title, header, circuit, control = study.offset_bench(tmp_path / "path.spice", 17)
    assert title.startswith("* capsense_path offset bench")
    assert header.splitlines() == [mismatch.SECTION_LINE, ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
                                   ".param vdd=1.2", ".temp 27", ".options seed=17"]
    statements = [line for line in circuit.splitlines() if not line.startswith("*")]
    assert not [line for line in statements if line.startswith((".lib", ".temp", ".options seed", ".control"))]
    assert control.startswith(".control\n")
    nominal = study.offset_bench(tmp_path / "path.spice", 17, nominal=True)[1]
    assert nominal.splitlines()[0] == mismatch.NOMINAL_LINE


@pytest.mark.parametrize("seed", [0, -1, 1.0, True, "3"])
def test_offset_bench_refuses_a_bad_seed(tmp_path, seed):
    with pytest.raises(OffsetError):
        study.offset_bench(tmp_path / "path.spice", seed)


def test_levels():
    grid = study.levels()
    assert len(grid) == 66 and grid[0] == 0.15 and grid[-1] == 0.8 and grid[1] == 0.16
    assert study.levels(150, 790, 25)[-1] == 0.775
    with pytest.raises(OffsetError):
        study.levels(0.15, 0.8, 0.01)
    with pytest.raises(OffsetError):
        study.levels(800, 150, 10)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_point_parses():
    run = study.parse_point(case("stage2_window_good.txt"), "case", CASE_FIGURES)
    assert run["gain_1m_db"] == pytest.approx(41.1078)
    assert run["headroom_mn_cas2_n"] == pytest.approx(287.3)
    assert len(run) == len(CASE_FIGURES)


@pytest.mark.parametrize("name, message", [
    ("stage2_window_garbled.txt", "unparsed figure line"),
    ("stage2_window_missing.txt", "figures not printed: gain_1m_db"),
    ("stage2_window_nan.txt", "not finite"),
    ("stage2_window_fallback.txt", "fell back"),
])
def test_point_refuses(name, message):
    with pytest.raises(sim.SimulationError, match=f"^case: .*{message}"):
        study.parse_point(case(name), "case", CASE_FIGURES)


def test_point_refuses_a_figure_printed_twice():
    text = case("stage2_window_good.txt")
    with pytest.raises(sim.SimulationError, match="printed 2 times"):
        study.parse_point(text + "gm_fb_us = 1.0\n", "case", CASE_FIGURES)


def test_sample_parses():
    run = study.parse_sample(case("stage2_offset_good.txt"), 3)
    assert run["stage2_offset_mv"] == pytest.approx(11.9419542)
    assert run["stage1_offset_mv"] == pytest.approx(-2.3490108)


@pytest.mark.parametrize("name, message", [
    ("stage2_offset_garbled.txt", "unparsed figure line"),
    ("stage2_offset_missing.txt", "figures not printed: v_outn"),
    ("stage2_offset_nan.txt", "not finite"),
    ("stage2_offset_fallback.txt", "fell back"),
])
def test_sample_refuses(name, message):
    with pytest.raises(OffsetError, match=f"^seed 3: .*{message}"):
        study.parse_sample(case(name), 3)


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("headroom, inside", [(50.01, True), (49.99, False)])
def test_headroom_bound(headroom, inside):
    found = study.judge_point(passing_point(headroom_mn_cas2_n=headroom), 0.4, 41.0)
    assert found.inside == inside
    assert found.short == ([] if inside else ["mn_cas2_n"])
    assert found.least == headroom and found.devices == ["mn_cas2_n"]
    assert found.bound == ("" if inside else "headroom of mn_cas2_n (50 mV)")


@pytest.mark.parametrize("change, inside", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_gain_bound(change, inside):
    found = study.judge_point(passing_point(gain_1m_db=41.0 + change), 0.4, 41.0)
    assert found.inside == inside
    assert found.gain_change == pytest.approx(change)
    assert found.bound == ("" if inside else f"gain {change:+.2f} dB")


def test_both_bounds_are_named():
    found = study.judge_point(passing_point(gain_1m_db=39.5, headroom_mp_tail2=20.0, headroom_mn_fb_p=30.0), 0.4,
                              41.0)
    assert found.bound == "headroom of mp_tail2, mn_fb_p (20 mV) and gain -1.50 dB"


@pytest.mark.parametrize("miss, passes", [(0.999, True), (1.001, False)])
def test_settle_bound(miss, passes):
    run = {figure: 0.5 for figure in study.SETTLED_NETS.values()}
    nodes = {net: 0.5 for net in study.SETTLED_NETS}
    nodes["xdut.s2n"] = 0.5 + miss * 1e-3
    if passes:
        assert study.settle_gap(run, nodes, "case") == ("xdut.s2n", pytest.approx(miss))
    else:
        with pytest.raises(OffsetError, match="the op put xdut.s2n"):
            study.settle_gap(run, nodes, "case")


def test_settle_gap_checks_only_the_nets_asked():
    run = {figure: 0.5 for figure in study.SETTLED_NETS.values()}
    nodes = {net: 0.5 for net in study.SETTLED_NETS}
    nodes["outp"] = 0.6
    assert study.settle_gap(run, nodes, "case", study.UPSTREAM_NETS)[1] == 0.0
    with pytest.raises(OffsetError, match="outp"):
        study.settle_gap(run, nodes, "case")


def test_settle_gap_refuses_a_net_the_sweep_lacks():
    run = {figure: 0.5 for figure in study.SETTLED_NETS.values()}
    nodes = {net: 0.5 for net in study.SETTLED_NETS if net != "xdut.vt2"}
    with pytest.raises(OffsetError, match="no voltage for xdut.vt2"):
        study.settle_gap(run, nodes, "case")


@pytest.mark.parametrize("ratio, agrees", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False),
                                           (2.0, False), (0.5, False)])
def test_hand_agreement(ratio, agrees):
    found, within = study.hand_agreement(10.0 * ratio, 10.0)
    assert found == pytest.approx(ratio) and within == agrees


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, least, parts", [
    (40.0, 60.0, 40.0, ["mp_tail2"]),
    (60.0, 40.0, 40.0, [PARTS[-1]]),
    (40.0, 40.0, 40.0, ["mp_tail2", PARTS[-1]]),
])
def test_least_headroom(first, second, least, parts):
    run = passing_point(**{"headroom_mp_tail2": first, f"headroom_{PARTS[-1]}": second})
    assert study.least_headroom(run) == (least, parts)


def test_least_headroom_refuses_a_missing_device():
    run = passing_point()
    del run["headroom_mn_cas2_p"]
    with pytest.raises(OffsetError, match="mn_cas2_p"):
        study.least_headroom(run)


@pytest.mark.parametrize("first, second, net", [(0.2, 0.7, "xdut.a"), (0.7, 0.2, "inp")])
def test_settle_gap_picks_the_worst_net(first, second, net):
    run = {figure: 0.5 for figure in study.SETTLED_NETS.values()}
    nodes = {net: 0.5 for net in study.SETTLED_NETS}
    nodes["inp"] += first * 1e-3
    nodes["xdut.a"] -= second * 1e-3
    assert study.settle_gap(run, nodes, "case") == (net, pytest.approx(max(first, second)))


@pytest.mark.parametrize("gaps, seed", [((0.1, 0.3), 2), ((0.3, 0.1), 1)])
def test_worst_gap(gaps, seed):
    samples = {index + 1: {"gap_mv": gap, "gap_net": f"net{index + 1}"} for index, gap in enumerate(gaps)}
    assert study.worst_gap(samples) == (seed, f"net{seed}", 0.3)


@pytest.mark.parametrize("levels, target, nearest", [
    ([0.30, 0.32], 0.304, 0.30),
    ([0.32, 0.30], 0.316, 0.32),
    ([0.32, 0.30], 0.31, 0.30),
])
def test_nearest_level(levels, target, nearest):
    assert study.nearest_level(levels, target) == nearest


@pytest.mark.parametrize("values, ends", [
    ([-1.0, -2.0, -4.0, 1.0], ["mean - 3 sigma"]),
    ([1.0, 2.0, 4.0, -1.0], ["mean + 3 sigma"]),
])
def test_spread_against_hand(values, ends):
    found = study.spread(values)
    mean = sum(values) / 4
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / 3)
    assert found.count == 4
    assert found.mean == pytest.approx(mean) and found.sigma == pytest.approx(sigma)
    assert found.low == pytest.approx(mean - 3 * sigma) and found.high == pytest.approx(mean + 3 * sigma)
    assert found.largest == pytest.approx(abs(mean) + 3 * sigma) and found.largest_ends == ends


def test_spread_by_hand_numbers():
    found = study.spread([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    # mean 5, squares 9 1 1 1 0 0 4 16 = 32 over 7
    assert found.mean == 5.0
    assert found.sigma == pytest.approx(math.sqrt(32 / 7))
    assert found.high == pytest.approx(5.0 + 3 * math.sqrt(32 / 7))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, float("inf")], [1.0, None]])
def test_spread_refuses(values):
    with pytest.raises(mismatch.MismatchError):
        study.spread(values)


def test_feedback_ratio_by_hand():
    assert study.feedback_ratio(passing_point(gm_fb_us=50.0, r_load_kohm=70.0)) == pytest.approx(3.5)
    with pytest.raises(OffsetError):
        study.feedback_ratio(passing_point(gm_fb_us=-1.0))


# ------------------------------------------------------------------------------
# Window ends
# ------------------------------------------------------------------------------

GRID = [0.25, 0.26, 0.27, 0.28, 0.29]
VBN  = 0.2706


def walked(inside):
    """Verdicts of the reference and of the levels given as {level: inside}."""
    found = {VBN: verdict(VBN)}
    for level, within in inside.items():
        found[level] = verdict(level, within, least=40.0 if not within else 120.0, short=["mn_cas2_p"] * (not within))
    return found


@pytest.mark.parametrize("inside, low, high", [
    ({0.27: True, 0.26: False, 0.28: True, 0.29: False}, 0.27, 0.28),
    ({0.27: False, 0.28: True, 0.29: True}, VBN, 0.29),
    ({0.27: True, 0.26: True, 0.25: True, 0.28: False}, 0.25, VBN),
])
def test_window_ends(inside, low, high):
    found = study.window_ends(walked(inside), VBN, GRID)
    assert found[:2] == (low, high)


def test_window_ends_name_their_bounds():
    verdicts = walked({0.27: True, 0.26: True, 0.25: True, 0.28: False})
    verdicts[0.28] = verdict(0.28, False, least=120.0, change=-1.2)
    low, high, low_bound, high_bound = study.window_ends(verdicts, VBN, GRID)
    assert low_bound == "last level run, 0.250 V"
    assert high_bound == "gain -1.20 dB at 0.280 V"


def test_window_ends_without_a_window():
    verdicts = {VBN: verdict(VBN, False, least=30.0, short=["mp_tail2"])}
    found = study.window_ends(verdicts, VBN, GRID)
    assert found == (None, None, "headroom of mp_tail2 (30 mV) on VBN", "headroom of mp_tail2 (30 mV) on VBN")


def test_window_ends_refuse_a_walk_cut_short():
    with pytest.raises(OffsetError, match="short of 0.290 V"):
        study.window_ends(walked({0.27: False, 0.28: True}), VBN, GRID)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

HAND_OP = {"hand_input_gm": 300e-6, "hand_input_gds": 2e-6, "hand_input_ids": 20e-6, "hand_sink_gm": 700e-6,
           "hand_sink_gds": 20e-6, "hand_sink_ids": 40e-6, "hand_feedback_gm": 50e-6, "hand_feedback_gds": 2e-6,
           "hand_feedback_ids": 3e-6, "hand_cascode_gm": 500e-6, "hand_cascode_gmb": 50e-6,
           "hand_cascode_gds": 25e-6, "hand_cascode_ids": 25e-6, "hand_source_gm": 170e-6, "hand_source_gds": 1.5e-6,
           "hand_source_ids": 25e-6, "hand_load_r": 70e3, "hand_gain": 18.0}


def test_transfers_by_hand():
    found = study.transfers(HAND_OP)
    fold, cascode = 24e-6, 575e-6
    g_out = 1 / 70e3 + 1.5e-6 + 25e-6 * fold / (cascode + fold)
    entering = cascode / (1 + 25e-6 / g_out)
    share = entering / (entering + fold)
    assert found.fold == pytest.approx(18.0 / 300e-6)
    assert found.output == pytest.approx(18.0 / 300e-6 / share)
    assert found.degeneration == pytest.approx(fold / (cascode + fold))
    assert found.model_output == pytest.approx(1 / g_out)
    assert found.model_gain == pytest.approx(300e-6 * share / g_out)


def test_hand_terms_by_hand():
    text = SignalPath().netlist()
    coefficients = mismatch.read_coefficients()
    hand = study.hand_offset(text, HAND_OP, coefficients)
    terms = {term.name: term for term in hand.terms}
    size = study.path_size(text, "mp_in2_p")
    sigma_vt = coefficients["pmos"].a_vt / math.sqrt(size.w * size.l * size.m)
    beta = mismatch.beta_sigma(coefficients["pmos"], size.w, size.l, size.m)
    one = math.hypot(sigma_vt * 18.0, beta * 20e-6 * 18.0 / 300e-6 * 1e3)
    assert terms["input pair"].sigma_out == pytest.approx(math.sqrt(2) * one)
    transfer = study.transfers(HAND_OP)
    size = study.path_size(text, "mp_source2_p")
    sigma_vt = coefficients["pmos"].a_vt / math.sqrt(size.w * size.l * size.m)
    assert terms["load sources"].per_vt == pytest.approx(170e-6 * transfer.output)
    assert terms["load sources"].sigma_vt == pytest.approx(sigma_vt)
    assert hand.sigma == pytest.approx(math.sqrt(sum(term.sigma_out ** 2 for term in hand.terms)))
    assert sum(hand.share(term) for term in hand.terms) == pytest.approx(1.0)


@pytest.mark.parametrize("sink_gm, dominant", [(2e-3, "folding sinks"), (1e-6, "input pair")])
def test_dominant_term(sink_gm, dominant):
    hand = study.hand_offset(SignalPath().netlist(), dict(HAND_OP, hand_sink_gm=sink_gm),
                             mismatch.read_coefficients())
    assert hand.dominant.name == dominant


def test_path_size_reads_the_netlist():
    size = study.path_size(SignalPath().netlist(), "mn_fb_p")
    assert size.kind == "nmos" and size.l == 2.0 and size.m >= 1
    with pytest.raises(mismatch.MismatchError, match="no instance xmn_nothing"):
        study.path_size(SignalPath().netlist(), "mn_nothing")


@pytest.mark.parametrize("name", ["hand_load_r", "hand_input_gm", "hand_gain"])
def test_transfers_refuse_a_non_positive_figure(name):
    with pytest.raises(OffsetError):
        study.transfers(dict(HAND_OP, **{name: 0.0}))


def test_transfers_refuse_a_non_finite_figure():
    with pytest.raises(OffsetError):
        study.transfers(dict(HAND_OP, hand_sink_gds=float("nan")))


# ------------------------------------------------------------------------------
# Runs in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def path_netlist(tmp_path_factory):
    return study.path_netlist(tmp_path_factory.mktemp("path"))


def test_same_seed_repeats_exactly(path_netlist):
    first = study.run_sample(path_netlist, 7)
    second = study.run_sample(path_netlist, 7)
    assert first["stage2_offset_mv"] == second["stage2_offset_mv"]
    assert first["stage1_offset_mv"] == second["stage1_offset_mv"]
    assert first["gap_mv"] <= study.SETTLED_MV


def test_one_window_level_at_tt(tmp_path):
    netlist = study.window_netlist(tmp_path)
    bench = study.window_bench(netlist)
    reference, gap, sweep = study.reference_point(bench, "tt", tmp_path, PARTS)
    assert gap[1] <= study.SETTLED_MV
    assert reference.run["v_fbx"] == reference.run["v_vbn"]
    level = math.ceil(reference.run["v_vbn"] * 100 + 1e-6) / 100
    point = study.level_point(bench, "tt", level, reference.nodes, sweep, reference.run["gain_1m_db"], tmp_path,
                              PARTS)
    assert point.run["v_fbx"] == pytest.approx(level, abs=1e-9)
    assert point.run["feedback_ua"] > reference.run["feedback_ua"]
    assert point.verdict.inside
    assert abs(point.verdict.gain_change) < 0.5


# ------------------------------------------------------------------------------
# Study and tables
# ------------------------------------------------------------------------------

def sample_runs(values):
    return {seed: {"stage2_offset_mv": value, "stage1_offset_mv": -value / 2, "input2_offset_mv": value / 1e4,
                   "gap_mv": 0.01 * seed, "gap_net": "inp"} for seed, value in enumerate(values, 1)}


def offset_result(values=(3.0, -1.0, 4.0, 1.0, -5.0)):
    hand = study.hand_offset(SignalPath().netlist(), HAND_OP, mismatch.read_coefficients())
    return study.sampled_study(hand, {}, sample_runs(values), (2, 5))


def test_sampled_study_takes_the_first_seeds():
    found = offset_result()
    assert found.stage2[2].mean == 1.0 and found.stage2[2].sigma == pytest.approx(math.sqrt(8))
    assert found.stage2[5].mean == pytest.approx(0.4)
    assert found.stage1[5].mean == pytest.approx(-0.2)
    assert found.input2[2].mean == pytest.approx(1e-4)
    with pytest.raises(OffsetError, match="6 samples asked, 5 run"):
        study.sampled_study(found.hand, {}, sample_runs([1.0] * 5), (6,))


def corner_result(high_inside=False):
    run = passing_point(v_vbn=VBN, feedback_ua=3.0, cascode2_ua=25.0, v_fp=0.27)
    points = {}
    for level in (VBN, 0.27, 0.28, 0.29):
        inside = level != 0.29 or high_inside
        points[level] = study.Point(run, {}, verdict(level, inside, short=[] if inside else ["mn_cas2_p"]))
    verdicts = {level: point.verdict for level, point in points.items()}
    low, high, low_bound, high_bound = study.window_ends(verdicts, VBN, [0.27, 0.28, 0.29])
    return study.CornerWindow("ss_hot", points[VBN], ("inp", 0.01), points, low, high, low_bound, high_bound,
                              points[0.28])


def test_window_result_by_hand():
    window = corner_result()
    assert (window.low, window.high) == (0.27, 0.28)
    assert window.low_bound == "last level run, 0.270 V"
    assert window.high_bound == "headroom of mn_cas2_p (120 mV) at 0.290 V"
    assert window.centre_level == pytest.approx(0.275)
    assert window.ratio == pytest.approx(3.5)
    assert study.edge_levels(window) == [0.27, VBN, 0.28, 0.29]


def test_failures():
    window = corner_result()
    empty = study.CornerWindow("ff_hot", window.reference, window.sweep_gap, {VBN: window.reference}, None, None,
                               "headroom of mp_tail2 (40 mV) on VBN", "headroom of mp_tail2 (40 mV) on VBN", None)
    offset = offset_result()
    found = study.failures({"ss_hot": window, "ff_hot": empty}, offset)
    assert found[0] == "ff_hot: no window, headroom of mp_tail2 (40 mV) on VBN"
    assert len(found) == 1 + sum(not study.hand_agreement(result.sigma, offset.hand.sigma)[1]
                                 for result in offset.stage2.values())


def test_tables_are_square():
    windows = {"ss_hot": corner_result(), "ff_hot": corner_result(high_inside=True)}
    for table in study.window_tables(windows) + study.offset_tables(offset_result()):
        assert set(table) == {"title", "head", "rows"} and table["rows"]
        assert all(len(row) == len(table["head"]) for row in table["rows"]), table["title"]
