# ==============================================================================
# test_study_stage2.py    whole-path study parsing, picks and bounds
# ==============================================================================

import math
import re

import pytest

from conftest import load_script
from kotori_cells import sim
from kotori_cells.blocks.capsense_amp import stage1, stage2
from kotori_cells.design.stage2_offset import OffsetError


study = load_script("study_stage2")


def passing_run(**changes):
    run = {name: 1.0 for name in study.FIGURES}
    run.update({f"headroom_{part}": 200.0 for part in study.STACKED})
    run.update(gain_1m_db=41.0, flat_100k_db=0.0, flat_2m_db=0.0, noise_1m_nv=20.0, stage1_ua=55.0,
               stage2_ua=80.0, idd_ua=150.0, stage2_db=26.0, branch_a_ua=2.0, branch_b_ua=2.0, r_in2_mohm=30.0,
               s2p_vt2_mv=0.3, s2n_vt2_mv=0.3, highpass_hz=7e3)
    run.update(changes)
    return run


def figure_lines(**changes):
    values = {name: 1.0 for name in study.FIGURES}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def test_passing_run_has_no_failures():
    assert study.failures({"tt": passing_run()}) == []


@pytest.mark.parametrize("changes, named", [
    ({"gain_1m_db": 37.01}, None),
    ({"gain_1m_db": 36.99}, "gain 36.99 dB"),
    ({"gain_1m_db": 45.99}, None),
    ({"gain_1m_db": 46.01}, "gain 46.01 dB"),
    ({"flat_100k_db": 2.99}, None),
    ({"flat_100k_db": -2.99}, None),
    ({"flat_100k_db": 3.01}, "flat_100k_db = 3.01"),
    ({"flat_100k_db": -3.01}, "flat_100k_db = -3.01"),
    ({"flat_2m_db": 2.99}, None),
    ({"flat_2m_db": -2.99}, None),
    ({"flat_2m_db": 3.01}, "flat_2m_db = 3.01"),
    ({"flat_2m_db": -3.01}, "flat_2m_db = -3.01"),
    ({"noise_1m_nv": 39.99}, None),
    ({"noise_1m_nv": 40.01}, "noise 40.01 nV/rtHz"),
    ({"stage1_ua": 59.99, "idd_ua": 154.99}, None),
    ({"stage1_ua": 60.01, "idd_ua": 155.01}, "stage1_ua = 60.0 over 60 uA"),
    ({"stage2_ua": 109.99, "idd_ua": 179.99}, None),
    ({"stage2_ua": 110.01, "idd_ua": 180.01}, "stage2_ua = 110.0 over 110 uA"),
    ({"idd_ua": 169.99}, None),
    ({"idd_ua": 170.01}, "bias 35.0 uA over 35 uA"),
    ({"headroom_mn_cas2_n": 50.01}, None),
    ({"headroom_mn_cas2_n": 49.99}, "headroom 50 mV at mn_cas2_n"),
    ({"r_in2_mohm": 10.01}, None),
    ({"r_in2_mohm": 9.99}, "input resistor 10.0 MOhm"),
    ({"r_in2_mohm": 49.99}, None),
    ({"r_in2_mohm": 50.01}, "input resistor 50.0 MOhm"),
    ({"s2p_vt2_mv": 4.99}, None),
    ({"s2p_vt2_mv": 5.01}, "input +5.01 mV from VT2"),
    ({"s2n_vt2_mv": -4.99}, None),
    ({"s2n_vt2_mv": -5.01}, "input -5.01 mV from VT2"),
    ({"highpass_hz": 19.99e3}, None),
    ({"highpass_hz": 20.01e3}, "high-pass corner 20.01 kHz"),
])
def test_bound(changes, named):
    found = study.failures({"ss_hot": passing_run(**changes)})
    if named is None:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(f"ss_hot: {named}"), found


# The total row is looser than the three budgets together, so a run past it
# also misses the bias budget, and a run just inside it has already missed it.
@pytest.mark.parametrize("total, named", [(249.99, False), (250.01, True)])
def test_total_row(total, named):
    found = study.failures({"ss_hot": passing_run(stage1_ua=60.0, stage2_ua=110.0, idd_ua=total)})
    lines = [line for line in found if "idd_ua" in line]
    assert lines == (["ss_hot: idd_ua = 250.0 over 250 uA"] if named else [])


def test_every_corner_is_checked():
    found = study.failures({"tt": passing_run(), "ff_cold": passing_run(noise_1m_nv=41.0)})
    assert len(found) == 1 and found[0].startswith("ff_cold: noise")


@pytest.mark.parametrize("gain, listed", [(23.49, True), (23.51, False), (26.0, False), (28.99, False),
                                          (29.01, True)])
def test_aim_misses(gain, listed):
    found = study.aim_misses({"tt": passing_run(), "sf": passing_run(stage2_db=gain)})
    assert found == ([f"sf: stage 2 {gain:.2f} dB"] if listed else [])


@pytest.mark.parametrize("gain, listed", [(39.99, True), (40.01, False), (42.99, False), (43.01, True)])
def test_path_aim_misses(gain, listed):
    found = study.aim_misses({"tt": passing_run(), "fs": passing_run(gain_1m_db=gain)})
    assert found == ([f"fs: whole path {gain:.2f} dB"] if listed else [])


@pytest.mark.parametrize("first, second, worse", [(0.3, -0.7, -0.7), (-0.7, 0.3, -0.7), (2.0, 1.0, 2.0),
                                                   (1.0, 2.0, 2.0)])
def test_input_level_takes_the_worse_side(first, second, worse):
    assert study.input_resistor(passing_run(s2p_vt2_mv=first, s2n_vt2_mv=second)) == (30.0, worse)


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, least, parts", [
    (40.0, 60.0, 40.0, ["mp_tail2"]),
    (60.0, 40.0, 40.0, ["mn_ref_top_a"]),
    (40.0, 40.0, 40.0, ["mp_tail2", "mn_ref_top_a"]),
    (-5.0, 300.0, -5.0, ["mp_tail2"]),
])
def test_least_headroom(first, second, least, parts):
    run = passing_run(headroom_mp_tail2=first, headroom_mn_ref_top_a=second)
    assert study.least_headroom(run) == (least, parts)


def test_least_headroom_lists_every_tie():
    run = {f"headroom_{part}": 120.0 for part in study.STACKED}
    assert study.least_headroom(run) == (120.0, list(study.STACKED))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, True])
def test_least_headroom_refuses_a_bad_value(value):
    with pytest.raises(study.StudyError):
        study.least_headroom(passing_run(headroom_mp_in2_p=value))


def test_least_headroom_refuses_a_missing_device():
    run = passing_run()
    del run["headroom_mn_cm2_ref"]
    with pytest.raises(KeyError):
        study.least_headroom(run)


@pytest.mark.parametrize("unit, k, ratio", [(2.0, 2.5, 1.25), (2.5, 2.0, 0.8), (2.0, 2.0, 1.0)])
def test_branch_ratio(unit, k, ratio):
    assert study.branch_ratio(passing_run(branch_a_ua=unit, branch_b_ua=k)) == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("changes", [{"branch_a_ua": 0.0}, {"branch_a_ua": -1.0}, {"branch_a_ua": float("nan")},
                                     {"branch_b_ua": float("inf")}, {"branch_b_ua": None}])
def test_branch_ratio_refuses_a_bad_branch(changes):
    with pytest.raises(study.StudyError):
        study.branch_ratio(passing_run(**changes))


def test_branch_ratio_refuses_a_missing_branch():
    run = passing_run()
    del run["branch_b_ua"]
    with pytest.raises(KeyError):
        study.branch_ratio(run)


@pytest.mark.parametrize("first, second", [(55.0, 80.0), (80.0, 55.0)])
def test_bias_is_the_supply_less_the_stages(first, second):
    assert study.bias_ua(passing_run(stage1_ua=first, stage2_ua=second, idd_ua=150.0)) == 15.0


@pytest.mark.parametrize("name", ["idd_ua", "stage1_ua", "stage2_ua"])
def test_bias_refuses_a_bad_or_missing_current(name):
    with pytest.raises(study.StudyError):
        study.bias_ua(passing_run(**{name: float("nan")}))
    run = passing_run()
    del run[name]
    with pytest.raises(KeyError):
        study.bias_ua(run)


# ------------------------------------------------------------------------------
# Noise efficiency
# ------------------------------------------------------------------------------

def test_noise_efficiency_by_hand():
    boltzmann, charge, kelvin = 1.380649e-23, 1.602176634e-19, 27.0 + 273.15
    thermal = boltzmann * kelvin / charge
    expected = 20e-9 * math.sqrt(2 * 200e-6 / (math.pi * thermal * 4 * boltzmann * kelvin))
    assert expected == pytest.approx(10.899, abs=1e-3)
    assert study.noise_efficiency(20.0, 200.0, 27.0) == pytest.approx(expected, rel=1e-6)


def test_noise_efficiency_grows_with_the_root_of_the_current():
    ratio = study.noise_efficiency(20.0, 400.0, 27.0) / study.noise_efficiency(20.0, 200.0, 27.0)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("noise, current", [(0.0, 200.0), (-20.0, 200.0), (20.0, 0.0), (20.0, -200.0),
                                            (float("nan"), 200.0), (20.0, None)])
def test_noise_efficiency_refuses_bad_inputs(noise, current):
    with pytest.raises(study.StudyError):
        study.noise_efficiency(noise, current, 27.0)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_parse_bench_reads_every_figure():
    found = study.parse_bench(figure_lines(gain_1m_db=41.25), "tt")
    assert found["gain_1m_db"] == 41.25
    assert set(found) == set(study.FIGURES)


@pytest.mark.parametrize("notes", [
    "Note: Transient op started\n",
    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n",
    "Note: Starting dynamic gmin stepping\n",
])
def test_parse_bench_refuses_an_op_that_fell_back(notes):
    with pytest.raises(sim.SimulationError, match="fell back"):
        study.parse_bench(notes + figure_lines(), "tt")


def test_parse_bench_takes_a_newton_op():
    study.parse_bench("Note: Simulation executed from .control section\n" + figure_lines(), "tt")


@pytest.mark.parametrize("output", [
    figure_lines().replace("noise_1m_nv = 1.0\n", ""),
    figure_lines() + "gain_1m_db = 41.0\n",
    figure_lines(gain_1m_db="nan"),
    figure_lines(gain_1m_db="1.2.3"),
    "",
])
def test_parse_bench_refuses_bad_output(output):
    with pytest.raises(sim.SimulationError):
        study.parse_bench(output, "tt")


LEVELS = {"inp": 0.6, "xdut.a": 0.8, "xdut.s2p": 0.59, "xdut.s2n": 0.59, "outp": 0.7, "outn": 0.7,
          "xdut.vt2": 0.589}


def settled(net="xdut.s2p", moved_mv=0.0):
    nodes = dict(LEVELS)
    run = passing_run(**{figure: LEVELS[name] for name, figure in study.SETTLED_NETS.items()})
    run[study.SETTLED_NETS[net]] += moved_mv / 1e3
    return run, nodes


@pytest.mark.parametrize("net", sorted(LEVELS))
@pytest.mark.parametrize("moved_mv", [0.0, 0.999, -0.999])
def test_settled_voltages_within_a_millivolt(net, moved_mv):
    gap_net, gap = study.check_settled(*settled(net, moved_mv), "tt")
    assert gap == pytest.approx(abs(moved_mv), abs=1e-6)
    if moved_mv:
        assert gap_net == net


@pytest.mark.parametrize("net", sorted(LEVELS))
@pytest.mark.parametrize("moved_mv", [1.001, -1.001])
def test_settled_voltages_past_a_millivolt(net, moved_mv):
    with pytest.raises(OffsetError, match=net.replace(".", r"\.")):
        study.check_settled(*settled(net, moved_mv), "tt")


@pytest.mark.parametrize("first, second, worst", [(0.2, 0.5, "outn"), (0.5, 0.2, "outp")])
def test_settled_gap_names_the_larger_miss(first, second, worst):
    run, nodes = settled()
    run["v_outp"] += first / 1e3
    run["v_outn"] += second / 1e3
    assert study.check_settled(run, nodes, "tt")[0] == worst


def test_settled_voltages_must_be_present():
    run, nodes = settled()
    del nodes["xdut.vt2"]
    with pytest.raises(OffsetError, match="no voltage for xdut.vt2"):
        study.check_settled(run, nodes, "tt")


def test_settled_nets_are_those_of_the_step():
    assert set(study.SETTLED_NETS) == {"inp", "xdut.a", "xdut.s2p", "xdut.s2n", "outp", "outn", "xdut.vt2"}


# ------------------------------------------------------------------------------
# Second checks
# ------------------------------------------------------------------------------

def test_hand_resistance_by_hand():
    # Vt at 27 C is 25.865 mV; ratio 72 at 0.1 uA gives 18.62 MOhm
    assert study.resistor_hand_mohm(72, 0.1, 27.0) == pytest.approx(0.025865 * 72 / 0.1e-6 / 1e6, rel=1e-4)


def test_hand_resistance_grows_with_temperature_and_falls_with_current():
    assert study.resistor_hand_mohm(72, 0.1, 125.0) > study.resistor_hand_mohm(72, 0.1, -40.0)
    assert study.resistor_hand_mohm(72, 0.2, 27.0) == pytest.approx(study.resistor_hand_mohm(72, 0.1, 27.0) / 2)


@pytest.mark.parametrize("ratio, current", [(0.0, 0.1), (72, 0.0), (-1, 0.1), (float("nan"), 0.1), (72, None)])
def test_hand_resistance_refuses_bad_inputs(ratio, current):
    with pytest.raises(study.StudyError):
        study.resistor_hand_mohm(ratio, current, 27.0)


def test_resistor_ratio_refuses_units_that_differ(monkeypatch):
    from kotori_cells.blocks.capsense_amp import sizing
    kind, parameters = sizing.STAGE2["resistor_replica2"]
    monkeypatch.setitem(sizing.STAGE2, "resistor_replica2", (kind, dict(parameters, l=4.0)))
    with pytest.raises(study.StudyError, match="one unit device"):
        study.resistor_ratio()


def test_highpass_hand_by_hand():
    run = passing_run(r_in2_mohm=30.0, c_couple_ff=600.0, c_gate2_ff=150.0)
    assert study.highpass_hand_hz(run) == pytest.approx(1 / (2 * math.pi * 30e6 * 750e-15), rel=1e-9)


@pytest.mark.parametrize("changes", [{"r_in2_mohm": 0.0}, {"c_couple_ff": -800.0}, {"c_gate2_ff": float("nan")}])
def test_highpass_hand_refuses_bad_inputs(changes):
    with pytest.raises(study.StudyError):
        study.highpass_hand_hz(passing_run(**dict({"c_couple_ff": 600.0, "c_gate2_ff": 150.0}, **changes)))


def model_run(**changes):
    values = dict(gm_in2_us=400.0, gds_in2_us=2.0, gm_cas2_us=500.0, gmb_cas2_us=100.0, gds_cas2_us=5.0,
                  gds_sink2_us=1.0, gds_fb_us=1.0, gds_source2_us=2.0, r_load_kohm=80.0)
    values.update(changes)
    return passing_run(**values)


def test_stage2_model_by_hand():
    # folding node 4 uS against 605 uS of cascode; each output sees 80 kOhm,
    # 2 uS and 5 uS x 4 / 609 of degenerated cascode
    output = 1 / (1 / 80e3 + 2e-6 + 5e-6 * 4e-6 / 609e-6)
    entering = 605e-6 / (1 + 5e-6 * output)
    gain = 400e-6 * entering / (entering + 4e-6) * output
    assert study.stage2_model_db(model_run()) == pytest.approx(20 * math.log10(gain), abs=1e-9)


def test_stage2_model_loses_gain_to_the_folding_node():
    assert study.stage2_model_db(model_run(gds_sink2_us=100.0)) < study.stage2_model_db(model_run()) - 1


@pytest.mark.parametrize("changes", [{"r_load_kohm": 0.0}, {"gm_in2_us": -1.0}, {"gds_fb_us": float("inf")}])
def test_stage2_model_refuses_bad_inputs(changes):
    with pytest.raises(study.StudyError):
        study.stage2_model_db(model_run(**changes))


def second_run(**changes):
    run = model_run(r_in2_mohm=30.0, c_couple_ff=600.0, c_gate2_ff=150.0, replica2_ua=0.075, stage2_100k_db=0.0)
    run["stage2_100k_db"] = study.stage2_model_db(run)
    run["r_in2_mohm"] = study.resistor_hand_mohm(72, 0.075, 27.0)
    run["highpass_hz"] = study.highpass_hand_hz(run)
    run.update(changes)
    return run


def test_second_checks_met_at_their_hand_values():
    checks = study.second_checks(second_run(), 27.0, 72)
    assert [met for *_, met in checks] == [True, True, True]
    assert study.second_check_misses({"tt": second_run()}, 72) == []


@pytest.mark.parametrize("name, scale, index, met", [
    ("r_in2_mohm", 1.349, 0, True), ("r_in2_mohm", 1.351, 0, False), ("r_in2_mohm", 0.651, 0, True),
    ("r_in2_mohm", 0.649, 0, False), ("highpass_hz", 1.199, 1, True), ("highpass_hz", 1.201, 1, False),
    ("highpass_hz", 0.801, 1, True), ("highpass_hz", 0.799, 1, False),
])
def test_second_checks_past_their_bound(name, scale, index, met):
    run = second_run()
    run[name] *= scale
    assert study.second_checks(run, 27.0, 72)[index][-1] is met


@pytest.mark.parametrize("shift, met", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_second_check_of_the_stage2_gain(shift, met):
    run = second_run()
    run["stage2_100k_db"] += shift
    assert study.second_checks(run, 27.0, 72)[2][-1] is met
    assert (study.second_check_misses({"tt": run}, 72) == []) is met


def test_second_checks_are_held_at_tt_alone():
    run = second_run()
    run["stage2_100k_db"] += 3.0
    assert study.second_check_misses({"ss_cold": run}, 72) == []


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_parts(tmp_path):
    netlist = tmp_path / "capsense_path.spice"
    title, circuit, control = study.bench_parts(netlist, vtune=0.25)
    assert title == study.BENCH.read_text().splitlines()[0]
    assert f".include {netlist.resolve()}\n" in circuit and study.INCLUDE not in circuit
    assert ".param vtune=0.25\n" in circuit
    assert control.startswith(".control\n") and ".control" not in circuit


def test_bench_prints_every_figure_once():
    lines = study.BENCH.read_text().splitlines()
    printed = [name for line in lines if line.startswith("print ") for name in line.split()[1:]]
    measured = [line.split()[2] for line in lines if line.startswith("meas ")]
    assert sorted(printed + measured) == sorted(study.FIGURES)


def test_bench_probes_devices_of_the_path():
    kinds = {name: part.primitive.kind for part in study.SignalPath().parts for name in part.devices.values()}
    probed = re.findall(r"@n\.xdut\.x(\w+)\.nsg13_lv_(\w+)\[", study.BENCH.read_text())
    assert probed and all(kinds.get(name) == kind for name, kind in probed), probed
    assert set(study.STACKED) <= set(kinds)


def test_bench_reads_nets_of_the_path():
    nets = {net.lower() for net in stage1.stage_nets(study.SignalPath().parts)}
    read = set(re.findall(r"v\(xdut\.(\w+)\)", study.BENCH.read_text()))
    swept = {net.split(".", 1)[1] for net in study.SETTLED_NETS if net.startswith("xdut.")}
    assert read and sorted((read | swept) - nets) == []


def test_bench_options_leave_abstol_at_its_default():
    options = [line for line in study.BENCH.read_text().splitlines() if line.startswith(".options")]
    assert options == [f".options {sim.OPTIONS}"]
    assert "abstol" not in sim.OPTIONS and "itl1=1000" in sim.OPTIONS.split()


def test_sweep_uses_the_path_options(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder=None):
        decks.append(deck)
        (folder / "nodes.txt").write_text("temp-sweep v(a)\n27 0.5\n")
        return ""

    monkeypatch.setattr(sim, "run", fake_run)
    sim.settled_nodes_from_header("", sim.header("tt"), "tt", folder=tmp_path)
    assert f".options {sim.OPTIONS}\n" in decks[0] and "abstol" not in decks[0]


def test_bench_includes_the_path_netlist():
    assert study.INCLUDE.endswith(f"/{stage2.Path.cell_name}.spice")


def damaged_bench(tmp_path, monkeypatch, change):
    lines = study.BENCH.read_text().splitlines()
    bench = tmp_path / "path.sp"
    bench.write_text("\n".join(change(lines)) + "\n")
    monkeypatch.setattr(study, "BENCH", bench)


def doubled(line):
    def change(lines):
        index = lines.index(line)
        return lines[:index + 1] + [line] + lines[index + 1:]
    return change


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if line != study.INCLUDE],
    doubled(study.INCLUDE),
    lambda lines: [line for line in lines if line != study.PARAMS],
    doubled(".control"),
    lambda lines: [line for line in lines if line != ".control"],
], ids=["no include", "two includes", "no parameters", "two controls", "no control"])
def test_damaged_bench_is_refused(tmp_path, monkeypatch, change):
    damaged_bench(tmp_path, monkeypatch, change)
    with pytest.raises(study.StudyError, match="exactly once"):
        study.bench_parts(tmp_path / "capsense_path.spice")
