# ==============================================================================
# test_mismatch.py    seeded stage-1 offset samples and the hand calculation
# ==============================================================================

import math
import statistics

import pytest

from conftest import CASES
from kotori_cells import sim
from kotori_cells.design import mismatch
from kotori_cells.design.mismatch import MismatchError

STAGE = CASES / "mismatch_stage.spice"
LIMIT = mismatch.Limit("stage1_offset", -100.0, 100.0, "mV", 40, "3sigma")


# ------------------------------------------------------------------------------
# Seeded samples in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def seed_seven():
    return mismatch.run_sample(STAGE, 7)


def test_same_seed_repeats_exactly(seed_seven):
    assert mismatch.run_sample(STAGE, 7) == seed_seven


def test_other_seed_draws_again(seed_seven):
    assert mismatch.run_sample(STAGE, 8) != seed_seven


def test_nominal_section_leaves_no_offset():
    # what remains is the op's own tolerance, far below a millivolt
    assert abs(mismatch.run_sample(STAGE, 7, mismatch=False)) < 0.1


def test_samples_come_back_in_seed_order(seed_seven):
    found = mismatch.run_samples(STAGE, count=3, base=7, jobs=3)
    assert list(found) == [7, 8, 9]
    assert found[7] == seed_seven
    assert len(set(found.values())) == 3


SIZES = [("nmos", 36.8, 0.5, 1), ("nmos", 1.84, 0.5, 20), ("pmos", 0.3, 20.0, 1), ("pmos", 2.03, 0.5, 4)]
PER_SIZE = 20


def device_deck():
    lines = ["* mismatch draws of lone devices", ".lib cornerMOSlv.lib mos_tt_mismatch", ".temp 27",
             ".options seed=3", "VN dn 0 0.5", "VP dp 0 0.6", "VDD vdd 0 1.2"]
    names = []
    for kind, w, l, m in SIZES:
        for copy in range(PER_SIZE):
            name = f"{kind}_{len(names)}"
            nets = "dn dn 0 0" if kind == "nmos" else "dp dp vdd vdd"
            lines.append(f"X{name} {nets} sg13_lv_{kind} w={w}u l={l}u ng=1 m={m}")
            names.append((name, kind, w, l, m))
    lines += [".control", "set num_threads=1", "set numdgt=8", "op"]
    for name, kind, *_ in names:
        lines += [f"let dvt_{name} = @n.x{name}.nsg13_lv_{kind}[delvto] * 1e3", f"print dvt_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def test_kit_thresholds_follow_the_hand_sigma():
    deck, names = device_deck()
    found = sim.counted(sim.run(deck), {f"dvt_{name}": 1 for name, *_ in names}, "device draws")
    coefficients = mismatch.read_coefficients()
    scaled = [found[f"dvt_{name}"][0] / mismatch.pelgrom(coefficients[kind].a_vt, w, l, m)
              for name, kind, w, l, m in names]
    # 80 draws give the sigma within about 8 percent at one standard error
    assert 0.75 <= statistics.stdev(scaled) <= 1.25
    assert abs(statistics.fmean(scaled)) <= 0.4


# ------------------------------------------------------------------------------
# Deck and parse
# ------------------------------------------------------------------------------

def test_deck_sets_the_seed_and_the_mismatch_section():
    deck = mismatch.sample_deck(STAGE, 12)
    lines = deck.splitlines()
    assert lines[0].startswith("* capsense_stage1 mismatch bench")
    assert ".options seed=12" in lines and mismatch.SEED_LINE not in lines
    assert mismatch.SECTION_LINE in lines
    assert f".include {STAGE.resolve()}" in lines
    assert not any(line.strip().startswith("set rndseed") for line in lines)
    assert mismatch.NOMINAL_LINE in mismatch.sample_deck(STAGE, 12, mismatch=False).splitlines()


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "3"])
def test_deck_refuses_bad_seed(seed):
    with pytest.raises(MismatchError):
        mismatch.sample_deck(STAGE, seed)


@pytest.mark.parametrize("line", [mismatch.SEED_LINE, mismatch.SECTION_LINE, mismatch.INCLUDE])
def test_bench_without_its_line_is_refused(tmp_path, monkeypatch, line):
    bench = tmp_path / "mismatch.sp"
    bench.write_text(mismatch.BENCH.read_text().replace(line + "\n", ""))
    monkeypatch.setattr(mismatch, "BENCH", bench)
    with pytest.raises(MismatchError, match="exactly once"):
        mismatch.sample_deck(STAGE, 1)


def test_parse_reads_the_figure():
    assert mismatch.parse_sample((CASES / "mismatch_output_good.txt").read_text(), 1) == -12.345678


@pytest.mark.parametrize("case", ["missing", "garbled", "twice", "nan"])
def test_parse_refuses_bad_output(case):
    with pytest.raises(sim.SimulationError, match="seed 4"):
        mismatch.parse_sample((CASES / f"mismatch_output_{case}.txt").read_text(), 4)


@pytest.mark.parametrize("jobs", [0, 4, 2.0, True])
def test_jobs_are_one_to_three(jobs):
    with pytest.raises(MismatchError):
        mismatch.run_samples(STAGE, count=2, jobs=jobs)


def test_seeds_start_at_the_base():
    assert mismatch.seeds(3) == [mismatch.SEED_BASE, mismatch.SEED_BASE + 1, mismatch.SEED_BASE + 2]
    assert mismatch.seeds(2, base=100) == [100, 101]


def test_stage_netlist_without_the_stage_is_refused(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".SUBCKT pseudo_res\n+ A B VSS\n.ENDS\n")
    with pytest.raises(MismatchError, match="capsense_stage1"):
        mismatch.stage_text(other)
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.stage_text(tmp_path / "missing.spice")


# ------------------------------------------------------------------------------
# Limits and statistics
# ------------------------------------------------------------------------------

def test_limit_comes_from_the_locked_file():
    assert mismatch.read_limit() == LIMIT
    assert mismatch.read_limit(CASES / "mismatch_limits_good.toml") == LIMIT


@pytest.mark.parametrize("case", ["garbled", "no_row", "two_rows", "statistic", "text_max", "reversed", "no_max"])
def test_bad_limits_file_fails(case):
    with pytest.raises(MismatchError):
        mismatch.read_limit(CASES / f"mismatch_limits_{case}.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.read_limit(tmp_path / "limits.toml")


@pytest.mark.parametrize("mean, sigma, inside", [
    (0.0, 100.01 / 3, False),
    (0.0, 99.99 / 3, True),
    (10.0, 30.001, False),
    (10.0, 29.999, True),
    (-10.0, 30.001, False),
    (-10.0, 29.999, True),
    (-70.0, 9.9999, True),
    (-70.0, 10.0001, False),
    (70.0, 10.0001, False),
])
def test_three_sigma_ends_against_the_limit(mean, sigma, inside):
    assert mismatch.judge(mean, sigma, 40, LIMIT).within_limit is inside


@pytest.mark.parametrize("mean, sigma, inside", [
    (0.0, 70.01 / 3, False),
    (0.0, 69.99 / 3, True),
    (5.0, 21.668, False),
    (5.0, 21.665, True),
    (-5.0, 21.668, False),
    (-5.0, 21.665, True),
])
def test_three_sigma_ends_against_the_design_target(mean, sigma, inside):
    result = mismatch.judge(mean, sigma, 40, LIMIT)
    assert result.within_target is inside
    assert result.within_limit


@pytest.mark.parametrize("low, high, largest, ends", [
    (-40.0, 30.0, 40.0, ["mean - 3 sigma"]),
    (-30.0, 40.0, 40.0, ["mean + 3 sigma"]),
    (10.0, 40.0, 40.0, ["mean + 3 sigma"]),
    (-40.0, -10.0, 40.0, ["mean - 3 sigma"]),
    (-35.0, 35.0, 35.0, ["mean - 3 sigma", "mean + 3 sigma"]),
])
def test_largest_end(low, high, largest, ends):
    assert mismatch.largest_end(low, high) == (largest, ends)


def test_summary_uses_the_sample_standard_deviation():
    result = mismatch.summary([1.0, 2.0, 3.0, 4.0], LIMIT)
    assert result.count == 4
    assert result.mean == 2.5
    assert result.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12, abs=0)
    assert result.high == pytest.approx(2.5 + 3 * math.sqrt(5 / 3), rel=1e-12, abs=0)
    assert result.largest_ends == ["mean + 3 sigma"]


@pytest.mark.parametrize("values", [[], [3.0], [1.0, float("nan")], [1.0, None], [1.0, float("inf")]])
def test_summary_refuses_bad_samples(values):
    with pytest.raises(MismatchError):
        mismatch.summary(values, LIMIT)


@pytest.mark.parametrize("mean, sigma", [(float("nan"), 1.0), (0.0, -1.0), (0.0, float("inf"))])
def test_judge_refuses_bad_figures(mean, sigma):
    with pytest.raises(MismatchError):
        mismatch.judge(mean, sigma, 40, LIMIT)


def fake_study(sampled):
    return mismatch.OffsetStudy(LIMIT, None, [], [], sampled, mismatch.SEED_BASE)


def test_failures_name_limit_and_target_misses():
    inside = mismatch.judge(0.0, 20.0, 40, LIMIT)
    past_target = mismatch.judge(0.0, 25.0, 300, LIMIT)
    past_limit = mismatch.judge(0.0, 34.0, 40, LIMIT)
    assert mismatch.failures(fake_study({40: inside})) == []
    assert "design target" in mismatch.failures(fake_study({300: past_target}))[0]
    found = mismatch.failures(fake_study({40: past_limit, 300: inside}))
    assert len(found) == 1 and "-100 to 100 mV" in found[0]


# ------------------------------------------------------------------------------
# Kit coefficients and Pelgrom
# ------------------------------------------------------------------------------

def test_coefficients_come_from_the_kit():
    found = mismatch.read_coefficients()
    assert found["nmos"].a_vt == pytest.approx(3.9, rel=1e-12, abs=0)
    assert found["pmos"].a_vt == pytest.approx(2.2, rel=1e-12, abs=0)
    assert found["nmos"].dw == pytest.approx(0.004, rel=1e-12, abs=0)
    assert mismatch.read_coefficients(CASES / "mismatch_coefficients_good.lib") == found


@pytest.mark.parametrize("case", ["missing", "garbled", "twice", "zero"])
def test_bad_coefficient_file_fails(case):
    with pytest.raises(MismatchError):
        mismatch.read_coefficients(CASES / f"mismatch_coefficients_{case}.lib")


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.read_coefficients(tmp_path / "sg13g2_moslv_mismatch.lib")


def test_pelgrom_of_one_input_device():
    # 3.9 mV um over the root of 36.8 um by 0.5 um
    assert mismatch.pelgrom(3.9, 36.8, 0.5) == pytest.approx(0.909192, rel=1e-6, abs=0)
    assert mismatch.pelgrom(3.9, 1.84, 0.5, 20) == pytest.approx(0.909192, rel=1e-6, abs=0)


@pytest.mark.parametrize("w, l, m", [(0.0, 1.0, 1), (1.0, -1.0, 1), (1.0, 1.0, 0), (float("nan"), 1.0, 1)])
def test_pelgrom_refuses_bad_sizes(w, l, m):
    with pytest.raises(MismatchError):
        mismatch.pelgrom(3.9, w, l, m)


# ------------------------------------------------------------------------------
# Hand calculation on a fixed operating point
# ------------------------------------------------------------------------------

def fake_op(**changes):
    op = {f"hand_{part}_{quantity}": 0.0 for part in mismatch.PROBES for quantity in mismatch.QUANTITIES}
    op.update({"hand_gain": 10.0, "hand_input_gm": 500e-6, "hand_pseudo_gm": 1e-10, "hand_node_g": 2e-10,
               "hand_diode_gm": 40e-6, "hand_diode_ids": 2e-6, "hand_cascode_gm": 500e-6, "hand_input_gds": 30e-6,
               "stage1_gain_db": 20.0})
    op.update(changes)
    return op


def term(hand, name):
    return next(found for found in hand.terms if found.name.startswith(name))


@pytest.fixture(scope="module")
def case_text():
    return mismatch.stage_text(STAGE)


def test_case_netlist_sizes(case_text):
    assert mismatch.device_size(case_text, "mn_in_p") == mismatch.Size("nmos", 1.84, 0.5, 20)
    assert mismatch.device_size(case_text, "pr_n") == mismatch.Size("pmos", 0.3, 20.0, 1)
    with pytest.raises(MismatchError, match="no instance"):
        mismatch.device_size(case_text, "mn_missing")


def test_input_pair_term_by_hand(case_text):
    hand = mismatch.hand_text(case_text, fake_op(), mismatch.read_coefficients(), 1.0)
    # 0.909192 mV a device, gain 10 halved by the gate loading, two sides
    assert term(hand, "input pair").sigma_out == pytest.approx(0.909192 * 5 * math.sqrt(2), rel=1e-6, abs=0)
    # 1 mV of width shift a side through the same gain
    assert term(hand, "sensing-node cell width").sigma_out == pytest.approx(5 * math.sqrt(2), rel=1e-12, abs=0)
    assert hand.g_out == pytest.approx(50e-6, rel=1e-12, abs=0)


def test_load_diode_term_by_hand(case_text):
    coefficients = mismatch.read_coefficients()
    hand = mismatch.hand_text(case_text, fake_op(), coefficients, 1.0)
    # 2.2 mV um over the root of 4 x 2.03 x 0.5; 40 uS over 50 uS
    vt = 2.2 / math.sqrt(4.06) * 0.8
    beta = math.sqrt((0.0033 / math.sqrt(4.06)) ** 2 + (0.004 / 2.03) ** 2 + (0.002 / 0.5) ** 2) * 2e-6 / 50e-6 * 1e3
    assert term(hand, "load diodes").sigma_out == pytest.approx(math.sqrt(2 * (vt ** 2 + beta ** 2)), rel=1e-9, abs=0)


def test_one_for_one_passes_the_cell_shift_whole(case_text):
    hand = mismatch.hand_text(case_text, fake_op(), mismatch.read_coefficients(), 1.0, loaded=False)
    assert term(hand, "input pair").transfer == pytest.approx(10.0, rel=1e-12, abs=0)
    assert term(hand, "sensing-node cells").transfer == pytest.approx(10.0, rel=1e-12, abs=0)


def test_shares_add_to_one(case_text):
    hand = mismatch.hand_text(case_text, fake_op(hand_source_gm=300e-6, hand_source_ids=23e-6),
                              mismatch.read_coefficients(), 1.0)
    assert sum(hand.share(found) for found in hand.terms) == pytest.approx(1.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("changes", [{"hand_gain": -10.0}, {"hand_node_g": 0.5e-10}, {"hand_pseudo_gm": 0.0}])
def test_hand_refuses_a_broken_operating_point(case_text, changes):
    with pytest.raises(MismatchError):
        mismatch.hand_text(case_text, fake_op(**changes), mismatch.read_coefficients(), 1.0)


def test_cell_override_rewrites_the_cell_only(case_text):
    changed = mismatch.with_pseudo_cell(case_text, 0.3, 20.0)
    assert mismatch.device_size(changed, "pr_p") == mismatch.Size("pmos", 0.3, 20.0, 1)
    assert mismatch.device_size(changed, "mn_in_p") == mismatch.device_size(case_text, "mn_in_p")
    with pytest.raises(MismatchError, match="pseudo_res"):
        mismatch.with_pseudo_cell(case_text.replace(".SUBCKT pseudo_res", ".SUBCKT other_res"), 0.3, 20.0)


def test_tables_of_a_study_render(case_text):
    from kotori_cells.tables import markdown, plain

    hand = mismatch.hand_text(case_text, fake_op(), mismatch.read_coefficients(), 1.0)
    study = mismatch.OffsetStudy(LIMIT, hand, [hand], [hand], {40: mismatch.judge(1.0, 10.0, 40, LIMIT)}, 1)
    tables = mismatch.study_tables(study)
    assert len(tables) == 5
    for table in tables:
        assert all(len(row) == len(table["head"]) for row in table["rows"])
        plain(table), markdown(table)


# ------------------------------------------------------------------------------
# Hand calculation on the bench's operating point
# ------------------------------------------------------------------------------

def test_hand_calculation_on_the_case_stage():
    hand = mismatch.hand_offset(STAGE)
    assert hand.cell == (0.3, 20.0)
    assert hand.node_g > hand.cell_g > 0
    assert 16 <= 20 * math.log10(hand.gain) <= 24
    assert term(hand, "cascodes").sigma_out < term(hand, "input pair").sigma_out / 3
    assert term(hand, "tuning pair").sigma_out < 0.01
