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
INSTANCE = re.compile(r"^x(\S+)\n\+ (.+?) \n\+ (sg13_lv_\w+|pseudo_res)\n(?:\+ (.+?) \n)?", re.MULTILINE)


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
    found = instances(netlist)
    for label in labels:
        _, model, values = found[label]
        assert model == f"sg13_lv_{device.kind}"
        assert values["ng"] == "1"
        assert int(values["m"]) == device.fingers
        assert microns(values["w"]) * int(values["m"]) == pytest.approx(device.w, abs=1e-9)
        assert microns(values["l"]) == pytest.approx(device.l, abs=1e-9)


@pytest.mark.parametrize("part, count", [("tail", 25), ("reference", 5), ("sink", 1)])
def test_mirror_ratio_is_a_unit_count(netlist, part, count):
    kind, finger, length, units = sizing.STAGE1_BIAS[part]
    assert units == count
    label = {"tail": "mn_tail", "reference": "mn_ref", "sink": "mn_rep"}[part]
    _, _, values = instances(netlist)[label]
    assert (microns(values["w"]), microns(values["l"]), int(values["m"])) == (finger, length, count)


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
    assert found["pr_p"][0] == ["VCM", "INP", "VSS"]
    assert found["pr_n"][0] == ["VCM", "INN", "VSS"]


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


@pytest.mark.parametrize("gain_offset, noise_scale", [(2.5, 1.0), (-2.5, 1.0), (0.0, 1.3), (0.0, 0.7)])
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
