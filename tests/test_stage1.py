# ==============================================================================
# test_stage1.py    stage-1 schematic and its estimate against the bench
# ==============================================================================

import re

import pytest

from conftest import load_script
from kotori_cells import sim
from kotori_cells.blocks.capsense_amp import sizing
from kotori_cells.blocks.capsense_amp.stage1 import PORTS, Stage1
from kotori_cells.design import gmid


study = load_script("study_stage1")
INSTANCE = re.compile(r"^x(\S+)\n\+ (.+?) \n\+ (sg13_lv_\w+|pseudo_res\w*|rppd)\n(?:\+ (.+?) \n)?", re.MULTILINE)


def instances(netlist):
    """Instance name to (nets, model, parameters) of the stage's subcircuit."""
    body = netlist.split(".SUBCKT capsense_stage1", 1)[1]
    found = {}
    for name, nets, model, params in INSTANCE.findall(body):
        values = dict(re.findall(r"(\w+)='([^']*)'", params))
        found[name] = (nets.split(), model, values)
    return found


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


@pytest.fixture(scope="module")
def netlist():
    return Stage1().netlist()


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_ports_follow_the_specification(netlist):
    header = netlist.split(".SUBCKT capsense_stage1\n+ ", 1)[1].split("\n", 1)[0]
    assert header.split() == list(PORTS)


def test_pseudo_table_is_of_the_sensing_node_cell():
    pseudo = gmid.PseudoNoise.load()
    assert (pseudo.w, pseudo.l) == (sizing.SENSE_PSEUDO_RES["w"], sizing.SENSE_PSEUDO_RES["l"])


def test_sizes_come_from_the_estimator():
    stage = Stage1()
    assert stage.core == sizing.stage1_sizes()


@pytest.mark.parametrize("part, labels", [
    ("input",   ("mn_in_p", "mn_in_n")),
    ("cascode", ("mn_cas_p", "mn_cas_n")),
    ("diode",   ("mp_diode_p", "mp_diode_n")),
    ("source",  ("mp_source_p", "mp_source_n")),
])
def test_branch_is_unit_device_times_count(netlist, part, labels):
    device = getattr(sizing.stage1_sizes(), part)
    input_finger = sizing.stage1_sizes().input.finger
    found = instances(netlist)
    for label in labels:
        _, model, values = found[label]
        assert model == f"sg13_lv_{device.kind}"
        # a unit of two fingers between source columns
        assert values["ng"] == "2"
        assert int(values["m"]) * 2 == device.fingers
        finger = input_finger if part == "cascode" else device.finger
        assert microns(values["w"]) == pytest.approx(2 * finger, abs=1e-9)
        assert microns(values["l"]) == pytest.approx(device.l, abs=1e-9)


def test_cascode_takes_the_input_finger():
    sizes = sizing.stage1_sizes()
    assert sizing.input_pair()["finger"] == sizes.input.finger
    assert abs(sizes.cascode.finger - sizes.input.finger) <= 0.02


@pytest.mark.parametrize("label, finger, length, count", [
    ("mn_tail", 2.4, 2.0, 25), ("mn_ref", 2.4, 2.0, 5), ("mn_ref_sink", 2.4, 2.0, 1),
    ("mn_rep", 2.4, 2.0, 1), ("mn_pref", 2.4, 2.0, 1), ("mn_ref_in", 1.84, 0.5, 4),
])
def test_mirror_ratio_is_a_unit_count(netlist, label, finger, length, count):
    _, _, values = instances(netlist)[label]
    assert (microns(values["w"]), microns(values["l"]), int(values["m"])) == (2 * finger, length, count)


def test_inp_pulls_s1n_so_s1p_rises_with_inp(netlist):
    found = instances(netlist)
    # sg13 MOS pins are d g s b
    assert found["mn_in_p"][0][:3] == ["X1N", "INP", "TAIL"]
    assert found["mn_cas_p"][0][:3] == ["S1N", "VCN", "X1N"]
    assert found["mn_in_n"][0][:3] == ["X1P", "INN", "TAIL"]
    assert found["mn_cas_n"][0][:3] == ["S1P", "VCN", "X1P"]
    assert found["mn_tune_p"][0][:2] == ["S1N", "CALP"]
    assert found["mn_tune_n"][0][:2] == ["S1P", "CALN"]


def test_sensing_nodes_hang_on_pseudo_resistors(netlist):
    found = instances(netlist)
    assert found["pr_p"][0] == ["A", "INP", "VSS"]
    assert found["pr_n"][0] == ["A", "INN", "VSS"]
    assert found["pr_rep"][0] == ["A", "INR", "VSS"]


def test_servo_drives_a_from_the_replica_node(netlist):
    found = instances(netlist)
    # VTGT on the mirror's diode side, so A rises while INR is below VTGT
    assert found["mn_servo_p"][0][:2] == ["SERVO_MIRROR", "VTGT"]
    assert found["mn_servo_n"][0][:2] == ["A", "INR"]
    assert found["mp_servo_d"][0][:2] == ["SERVO_MIRROR", "SERVO_MIRROR"]
    assert found["mp_servo_o"][0][:2] == ["A", "SERVO_MIRROR"]
    assert found["mn_ref_in"][0][:3] == ["IBIAS", "INR", "NR"]


def test_replica_cell_scales_with_the_replica_gate_area(netlist):
    found = instances(netlist)
    core = sizing.stage1_sizes().input
    area = sum(microns(found[label][2]["w"]) * microns(found[label][2]["l"]) * int(found[label][2]["m"])
               for label in ("mn_ref_in", "mn_servo_n"))
    share = area / (core.w * core.l)
    assert 0.4 < share < 0.8
    assert sizing.REPLICA_PSEUDO_RES["w"] == pytest.approx(share * sizing.SENSE_PSEUDO_RES["w"], rel=0.01)
    assert sizing.REPLICA_PSEUDO_RES["l"] == sizing.SENSE_PSEUDO_RES["l"]


@pytest.mark.parametrize("replica, core, current", [
    ("mn_ref_in", "input", 10e-6),
    # level sinks are half a 2 uA unit of the tail mirror
    ("mn_tgt", "input", 1e-6), ("mn_vcn", "input", 1e-6),
])
def test_replicas_run_at_the_core_current_density(netlist, replica, core, current):
    part = getattr(sizing.stage1_sizes(), core)
    density = sizing.STAGE1_BRANCH_CURRENT / (part.finger * part.fingers)
    _, _, values = instances(netlist)[replica]
    assert microns(values["l"]) == part.l
    assert current / (microns(values["w"]) * int(values["m"])) == pytest.approx(density, rel=0.03)


def test_level_sinks_and_sources_carry_the_replica_current(netlist):
    found = instances(netlist)
    unit = microns(found["mn_tail"][2]["w"])
    for label in ("mn_tgt_sink", "mn_vcn_sink"):
        assert microns(found[label][2]["w"]) * int(found[label][2]["m"]) == pytest.approx(unit / 2)
    # the 2 uA diode mp_pref against each 1 uA source
    diode = microns(found["mp_pref"][2]["w"]) * int(found["mp_pref"][2]["m"])
    for label in ("mp_tgt", "mp_vcn"):
        assert microns(found[label][2]["w"]) * int(found[label][2]["m"]) == pytest.approx(diode / 2)


def test_divider_taps_near_thirds():
    top, middle, bottom = sizing.STAGE1_DIVIDER["runs"]
    total = top + middle + bottom
    assert 0.30 < bottom / total < 0.34
    assert 0.62 < (middle + bottom) / total < 0.67


def test_bench_parameters_follow_the_sizing():
    finger, length, count = study.input_device()
    line = study.PARAMS
    assert f"w_input={finger:g}u" in line and f"l_input={length:g}u" in line and f"m_input={count}" in line


def test_load_loop_compares_the_outputs_with_the_replica(netlist):
    found = instances(netlist)
    assert found["mn_cm_p"][0][1] == "S1P"
    assert found["mn_cm_n"][0][1] == "S1N"
    assert found["mn_cm_ref"][0][:2] == ["VBP", "VREF"]
    assert found["mp_source_p"][0][1] == found["mp_source_n"][0][1] == "VBP"
    assert found["mp_rep"][1:] == found["mp_diode_p"][1:]


# ------------------------------------------------------------------------------
# Estimate against the design bench at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_run():
    return study.run_corners(["tt"], jobs=1)["tt"]


@pytest.fixture(scope="module")
def estimate():
    return gmid.estimate_stage1(sizing.stage1_sizes(), gmid.PseudoNoise.load())


def test_gain_agrees_with_estimate(tt_run, estimate):
    difference, agrees = study.gain_agreement(tt_run["stage1_gain_db"], estimate.gain_db)
    assert agrees, f"bench {tt_run['stage1_gain_db']:.2f} dB, estimate {estimate.gain_db:.2f} dB"
    assert abs(difference) <= study.GAIN_WINDOW_DB


def test_noise_agrees_with_estimate(tt_run, estimate):
    ratio, agrees = study.noise_agreement(tt_run["noise_1m_nv"], estimate.total("tt") * 1e9)
    assert agrees, f"bench {tt_run['noise_1m_nv']:.2f} nV/rtHz is {ratio:.3f} times the estimate"


def test_s1p_rises_with_inp(tt_run):
    assert tt_run["stage1_gain_real"] > 0


def test_bench_runs_the_design_currents(tt_run, estimate):
    assert tt_run["i_input_ua"] == pytest.approx(estimate.sizes.input.current * 1e6, rel=0.05, abs=0)
    assert tt_run["i_diode_ua"] == pytest.approx(estimate.sizes.diode.current * 1e6, rel=0.10, abs=0)


def test_no_failures_at_tt(tt_run, estimate):
    assert study.failures(estimate, {"tt": tt_run}) == []


# ------------------------------------------------------------------------------
# Comparisons and picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, estimated, within", [
    (22.0, 20.0, True), (18.0, 20.0, True), (22.01, 20.0, False), (17.99, 20.0, False),
])
def test_gain_window(simulated, estimated, within):
    assert study.gain_agreement(simulated, estimated)[1] is within


@pytest.mark.parametrize("simulated, estimated, within", [
    (12.5, 10.0, True), (7.5, 10.0, True), (12.51, 10.0, False), (7.49, 10.0, False),
])
def test_noise_window(simulated, estimated, within):
    assert study.noise_agreement(simulated, estimated)[1] is within


@pytest.mark.parametrize("simulated, estimated", [
    (float("nan"), 10.0), (10.0, float("inf")), (None, 10.0), (0.0, 10.0), (10.0, -1.0),
])
def test_comparison_refuses_bad_figures(simulated, estimated):
    with pytest.raises(study.StudyError):
        study.noise_agreement(simulated, estimated)


def headroom_run(first, second):
    run = {f"headroom_{part}": 200.0 for part in study.STACKED}
    run["headroom_mn_tail"] = first
    run["headroom_mn_in_p"] = second
    return run


@pytest.mark.parametrize("first, second, least, parts", [
    (40.0, 60.0, 40.0, ["mn_tail"]),
    (60.0, 40.0, 40.0, ["mn_in_p"]),
    (40.0, 40.0, 40.0, ["mn_tail", "mn_in_p"]),
    (-5.0, 300.0, -5.0, ["mn_tail"]),
])
def test_least_headroom(first, second, least, parts):
    assert study.least_headroom(headroom_run(first, second)) == (least, parts)


def test_least_headroom_refuses_nan():
    with pytest.raises(study.StudyError):
        study.least_headroom(headroom_run(float("nan"), 60.0))


def figure_lines(**changes):
    values = {name: 1.0 for name in study.FIGURES}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_parse_bench_reads_every_figure():
    found = study.parse_bench(figure_lines(stage1_gain_db=20.5), "tt")
    assert found["stage1_gain_db"] == 20.5
    assert set(found) == set(study.FIGURES)


@pytest.mark.parametrize("output", [
    figure_lines().replace("noise_1m_nv = 1.0\n", ""),
    figure_lines(noise_1m_nv="abc"),
    figure_lines(stage1_gain_db="nan"),
    figure_lines() + "v_inp = 0.5\n",
    "",
])
def test_parse_bench_refuses_bad_output(output):
    with pytest.raises(sim.SimulationError):
        study.parse_bench(output, "tt")


def test_negative_real_part_fails(estimate):
    run = {"stage1_gain_db": estimate.gain_db, "noise_1m_nv": estimate.total("tt") * 1e9,
           "stage1_gain_real": -3.0}
    found = study.failures(estimate, {"tt": run})
    assert len(found) == 1 and "S1P must rise with INP" in found[0]


@pytest.mark.parametrize("gain_offset, noise_scale", [(2.1, 1.0), (-2.1, 1.0), (0.0, 1.3), (0.0, 0.7)])
def test_missed_estimate_fails(estimate, gain_offset, noise_scale):
    run = {"stage1_gain_db": estimate.gain_db + gain_offset,
           "noise_1m_nv": estimate.total("tt") * 1e9 * noise_scale, "stage1_gain_real": 10.0}
    assert len(study.failures(estimate, {"tt": run})) == 1


def test_bench_without_its_include_is_refused(tmp_path, monkeypatch):
    bench = tmp_path / "design.sp"
    bench.write_text("* bench\n.include other.spice\n.end\n")
    monkeypatch.setattr(study, "BENCH", bench)
    with pytest.raises(study.StudyError, match="exactly once"):
        study.bench_deck(tmp_path / "stage.spice", "tt")


# ------------------------------------------------------------------------------
# Bounds of the bias study
# ------------------------------------------------------------------------------

def bounded_run(**changes):
    run = {f"headroom_{part}": 200.0 for part in study.STACKED}
    run.update(stage1_gain_db=20.0, stage1_gain_real=10.0, i_stage_ua=52.0, idd_ua=74.0, vtune=0.0)
    run.update(changes)
    return run


def tt_pass(estimate):
    return {"stage1_gain_db": estimate.gain_db, "noise_1m_nv": estimate.total("tt") * 1e9, "stage1_gain_real": 10.0}


@pytest.mark.parametrize("changes, failed", [
    ({}, 0),
    ({"stage1_gain_db": 15.99}, 1),
    ({"stage1_gain_db": 16.01}, 0),
    ({"stage1_gain_db": 24.01}, 1),
    ({"stage1_gain_db": 23.99}, 0),
    ({"headroom_mn_cas_p": 49.9}, 1),
    ({"headroom_mn_cas_p": 50.1}, 0),
    ({"headroom_mp_servo_o": 49.9}, 1),
    ({"i_stage_ua": 60.1, "idd_ua": 82.0}, 1),
    ({"i_stage_ua": 59.9, "idd_ua": 82.0}, 0),
    ({"idd_ua": 82.1}, 1),
])
def test_corner_bounds(estimate, changes, failed):
    found = study.failures(estimate, {"tt": tt_pass(estimate), "ss_hot": bounded_run(**changes)})
    assert len(found) == failed, found


def test_tuning_pair_headroom_counts_only_when_on(estimate):
    off = bounded_run(headroom_mn_tune_tail=-300.0)
    assert study.failures(estimate, {"tt": tt_pass(estimate), "ss_hot": off}) == []
    on = bounded_run(headroom_mn_tune_tail=40.0, vtune=0.4)
    found = study.failures(estimate, {"tt": tt_pass(estimate)}, {"ss_hot": on})
    assert len(found) == 1 and found[0].startswith("tuning on, ss_hot: headroom 40 mV at mn_tune_tail")


def test_input_window():
    low, high = study.input_window(bounded_run(v_inp=0.6, headroom_mn_tail=80.0, headroom_mn_in_p=150.0))
    assert (low, high) == (pytest.approx(0.57, abs=1e-12), pytest.approx(0.70, abs=1e-12))
    with pytest.raises(study.StudyError):
        study.input_window(bounded_run(v_inp=float("nan")))


@pytest.mark.parametrize("cal, bridge, sign", [(0.39, 7.8, 0), (0.40, 7.8, 1), (0.38, 7.8, -1)])
def test_tune_error(cal, bridge, sign):
    error = study.tune_error({"cal_gain": cal, "bridge_gain": bridge})
    assert (error > 1e-12) - (error < -1e-12) == sign


@pytest.mark.parametrize("bridge", [0.0, float("nan")])
def test_tune_error_refuses_bad_gain(bridge):
    with pytest.raises(study.StudyError):
        study.tune_error({"cal_gain": 0.1, "bridge_gain": bridge})


@pytest.mark.parametrize("moved_mv, refused", [(0.9, False), (1.1, True)])
def test_settled_voltages_must_be_reproduced(moved_mv, refused):
    nodes = {"inp": 0.6, "xdut.inr": 0.6, "xdut.a": 0.8, "xdut.vbp": 0.7, "xdut.vbn": 0.3}
    run = {"v_inp": 0.6, "v_inr": 0.6, "v_a": 0.8 + moved_mv / 1e3, "v_vbp": 0.7, "v_vbn": 0.3}
    if refused:
        with pytest.raises(study.StudyError, match="xdut.a"):
            study.check_settled(run, nodes, "tt")
    else:
        study.check_settled(run, nodes, "tt")


def test_settled_voltages_must_be_present():
    with pytest.raises(study.StudyError, match="no voltage for xdut.vbn"):
        study.check_settled({"v_inp": 0.6, "v_inr": 0.6, "v_a": 0.8, "v_vbp": 0.7, "v_vbn": 0.3},
                            {"inp": 0.6, "xdut.inr": 0.6, "xdut.a": 0.8, "xdut.vbp": 0.7}, "tt")


NOISE_OUTPUT = """NOISE_PARTS_BEGIN
frequency = 1.000000e+06
onoise_n.xdut.xmn_in_p.nsg13_lv_nmos = 3.0e-08
onoise_n.xdut.xmn_in_n.nsg13_lv_nmos = 4.0e-08
onoise_n.xdut.xmn_in_p.nsg13_lv_nmos_flicker = 1.0e-08
onoise_n.xdut.xpr_p.xm1.nsg13_lv_pmos = 1.0e-09
onoise_n.xdut.xmn_servo_n.nsg13_lv_nmos = 2.0e-10
onoise_n.xdut.xmp_source_p.nsg13_lv_pmos = 1.0e-08
NOISE_PARTS_END
"""


def test_noise_groups_sum_the_instances():
    groups = study.noise_groups(study.parse_noise(NOISE_OUTPUT))
    assert groups["input pair"] == pytest.approx(25e-16, rel=1e-9, abs=0)
    assert groups["sensing-node cells"] == pytest.approx(1e-18, rel=1e-9, abs=0)
    assert groups[study.BIAS_GROUP] == pytest.approx(4e-20, rel=1e-9, abs=0)
    assert groups["load"] == pytest.approx(1e-16, rel=1e-9, abs=0)


@pytest.mark.parametrize("output", [
    NOISE_OUTPUT.replace("NOISE_PARTS_END\n", ""),
    NOISE_OUTPUT.replace("3.0e-08", "abc"),
    NOISE_OUTPUT.replace("3.0e-08", "nan"),
    "NOISE_PARTS_BEGIN\nNOISE_PARTS_END\n",
    "",
])
def test_parse_noise_refuses_bad_output(output):
    with pytest.raises(study.StudyError):
        study.parse_noise(output)


def test_gate_current_op_against_transient():
    op_pa, tran_pa, moved_mv = study.gate_current_tran()
    assert op_pa > 0.1
    assert moved_mv < 5.0
    assert tran_pa / op_pa == pytest.approx(1.0, abs=0.1)


@pytest.mark.parametrize("off, on, least", [(70.0, 90.0, "70"), (90.0, 70.0, "70")])
def test_headroom_table_takes_the_least_of_every_run(off, on, least):
    runs = {"ss_hot": bounded_run(headroom_mn_in_p=off)}
    tuned = {"ss_hot": bounded_run(headroom_mn_in_p=on, vtune=0.2)}
    table = study.headroom_table(runs, tuned)
    row = next(row for row in table["rows"] if row[0] == "mn_in_p")
    assert row[-1] == least
    tune_row = next(row for row in table["rows"] if row[0] == "mn_tune_tail")
    assert tune_row[1] == "" and tune_row[-1] == "200"


def fake_tuning(monkeypatch, crossing):
    """The bench as a calibration gain that rises linearly with VTUNE and crosses the ratio at `crossing`."""
    monkeypatch.setattr(study.sim, "settled_nodes", lambda circuit, corner: {})
    monkeypatch.setattr(study.sim, "run", lambda deck: deck)
    monkeypatch.setattr(study, "bench_deck", lambda netlist, corner, vtune, nodes: vtune)

    def bench(vtune, corner):
        return {"cal_gain": study.TUNE_RATIO * vtune / crossing, "bridge_gain": 1.0}

    monkeypatch.setattr(study, "parse_bench", bench)
    monkeypatch.setattr(study, "run_corner", lambda netlist, corner, vtune: {"vtune": vtune})
    monkeypatch.setattr(study, "bench_parts", lambda netlist, vtune: ("", "", ""))


@pytest.mark.parametrize("crossing", [0.1, 0.45])
def test_tune_search_lands_just_above_the_crossing(monkeypatch, crossing):
    fake_tuning(monkeypatch, crossing)
    found = study.tune_search("stage.spice", "tt")["vtune"]
    step = (study.TUNE_RANGE_V[1] - study.TUNE_RANGE_V[0]) / 2 ** study.TUNE_STEPS
    assert crossing <= found <= crossing + step


def test_tune_search_refuses_too_little_gain(monkeypatch):
    fake_tuning(monkeypatch, 0.8)
    with pytest.raises(study.StudyError, match="too little calibration gain"):
        study.tune_search("stage.spice", "tt")
