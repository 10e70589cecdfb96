# ==============================================================================
# test_stage2.py    stage-2 schematic, its cells and the whole path
# ==============================================================================

import hdl21 as h
import pytest

from conftest import refused
from kotori_cells.blocks.capsense_amp import sizing, stage1, stage2
from kotori_cells.blocks.capsense_amp.stage2 import PATH_PORTS, PORTS, Path, Stage2
from kotori_cells.primitives import MosResistor, PseudoResistor
from kotori_cells.primitives.array import MatchedArray


def instances(netlist, cell):
    """Instance name to (nets, model) of one subcircuit."""
    body = netlist.split(f".SUBCKT {cell}\n", 1)[1].split(".ENDS", 1)[0]
    found = {}
    for block in body.split("\n\n"):
        lines = [line for line in block.splitlines() if line.startswith(("x", "+"))]
        if lines and lines[0].startswith("x"):
            found[lines[0][1:].strip()] = (lines[1][1:].split(), lines[2][1:].strip())
    return found


def header(netlist, cell):
    return netlist.split(f".SUBCKT {cell}\n+ ", 1)[1].split("\n", 1)[0].split()


def by_instance(found):
    return {part.instance: part for part in found}


def fingers(device):
    return device.ng * device.m


@pytest.fixture(scope="module")
def netlist():
    return Stage2().netlist()


@pytest.fixture(scope="module")
def path_netlist():
    return Path().netlist()


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def test_every_port_has_a_stage_net():
    for part in stage2.parts():
        missing = [port for port in part.primitive.ports if port not in part.nets]
        assert not missing, f"{part.instance}: {missing}"


def test_rings_are_on_their_own_nets():
    for part in stage2.parts():
        ring = getattr(part.primitive, "ring_net", None)
        if ring is not None:
            assert part.nets[ring] == ring, part.instance


def test_input_resistors_run_from_vt2_to_each_input():
    part = by_instance(stage2.parts())["input_resistor2"]
    assert isinstance(part.primitive, MosResistor)
    assert (part.nets["DA"], part.nets["DB"], part.nets["S"], part.nets["G"]) == ("S2P", "S2N", "VT2", "VGR")
    inner = [net for port, net in part.nets.items() if port.startswith("X")]
    assert len(inner) == len(set(inner)) == 2 * (sizing.INPUT2_RESISTOR["series"] - 1)


def test_input_resistor_and_replica_share_one_unit():
    parts = by_instance(stage2.parts())
    chain, replica = parts["input_resistor2"].primitive, parts["resistor_replica2"].primitive
    assert (chain.kind, chain.finger, chain.l) == (replica.kind, replica.finger, replica.l)
    assert replica.diode and not replica.ratios
    assert parts["resistor_replica2"].nets["REF"] == "VGR" and parts["resistor_replica2"].nets["S"] == "VT2"
    units = [device for device in chain.devices() if device.name != "dummy"]
    assert {(device.w, device.l, device.ng) for device in units} == {(chain.finger, chain.l, 1)}


def test_input_resistor_ratio_is_series_times_replica_over_two():
    # a chain of n units has 1/n of a unit's W/L, two chains share each unit
    # of the primitive, and the replica is its fingers in parallel
    replica_fingers = 8 * 3
    series = sizing.INPUT2_RESISTOR["series"]
    assert study_ratio() == pytest.approx(replica_fingers * series / 2, rel=1e-12)


def study_ratio():
    from conftest import load_script
    return load_script("study_stage2").resistor_ratio()


def test_bias_copies_feed_the_replica_and_return_through_vt2():
    parts = by_instance(stage2.parts())
    copies, back = parts["resistor_copies2"], parts["resistor_return2"]
    assert (copies.nets["G"], copies.nets["REF"], copies.nets["RETURN"]) == ("VBPR", "VGR", "VRT")
    assert (back.nets["REF"], back.nets["SINK"], back.nets["S"]) == ("VRT", "VT2", "VSS")
    # the input level's branch joins the returned copy, so the sink takes both out of VT2
    assert parts["reference_sources"].nets["LEVEL"] == "VRT"
    assert parts["level_replica2"].nets["REF"] == "VT2"


def test_no_pseudo_resistor_or_servo_in_stage2():
    nets = stage1.stage_nets(stage2.parts())
    assert not any(isinstance(part.primitive, PseudoResistor) for part in stage2.parts())
    assert not {"A2", "INR2", "QM", "QCS", "RCS"} & set(nets)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_module_has_the_stage_ports():
    module = Stage2().module()
    assert isinstance(module, h.Module)
    assert module.name == "capsense_stage2"
    assert list(module.ports) == list(PORTS)


def test_written_netlist_has_the_stage_subcircuit(tmp_path, netlist):
    written = Stage2().write_netlist(tmp_path / "capsense_stage2.spice")
    text = (tmp_path / "capsense_stage2.spice").read_text()
    assert written == tmp_path / "capsense_stage2.spice"
    assert text == netlist
    assert header(text, "capsense_stage2") == list(PORTS)


def test_capacitors_couple_the_stages_and_hold_the_load_loop(netlist):
    found = {name: nets for name, (nets, model) in instances(netlist, "capsense_stage2").items()
             if model == "cap_cmim"}
    assert found == {"c_couple_p": ["S1P", "S2P"], "c_couple_n": ["S1N", "S2N"], "c_cm2": ["VBP2", "VMID"]}
    sides = {name: (w, l) for name, _, _, w, l in stage2.capacitors()}
    assert sides == {"c_couple_p": (sizing.COUPLING_CAP,) * 2, "c_couple_n": (sizing.COUPLING_CAP,) * 2,
                     "c_cm2": (sizing.CM2_CAP,) * 2}


def test_every_named_device_is_in_the_netlist(netlist):
    found = instances(netlist, "capsense_stage2")
    names = [name for part in stage2.parts() for name in part.devices.values()]
    assert len(names) == len(set(names))
    assert sorted(set(names) - set(found)) == []


def test_arrays_are_flat_and_cells_are_instances(netlist):
    found = instances(netlist, "capsense_stage2")
    for part in stage2.parts():
        if isinstance(part.primitive, MatchedArray):
            assert part.instance not in found
        else:
            assert found[part.instance] == ([part.nets[port] for port in part.primitive.ports], part.cell)


@pytest.mark.parametrize("gate, fold, output, device, cascode", [
    ("S2P", "FN", "OUTN", "mp_in2_p", "mn_cas2_n"),
    ("S2N", "FP", "OUTP", "mp_in2_n", "mn_cas2_p"),
])
def test_input_lowers_the_opposite_output(netlist, gate, fold, output, device, cascode):
    # sg13 MOS pins are d g s b; a rising PMOS gate gives the fold less
    # current, so its cascode pulls the output above it down
    found = instances(netlist, "capsense_stage2")
    inputs = [name for name, (nets, model) in found.items() if model == "sg13_lv_pmos" and nets[1] == gate]
    assert inputs == [device]
    assert found[device][0][:3] == [fold, gate, "CS"]
    cascodes = [name for name, (nets, model) in found.items() if model == "sg13_lv_nmos" and nets[2] == fold
                and nets[0] in ("OUTP", "OUTN")]
    assert cascodes == [cascode]
    assert found[cascode][0][:3] == [output, "VTGT", fold]


def test_feedback_devices_drain_the_folds(netlist):
    found = instances(netlist, "capsense_stage2")
    assert found["mn_fb_p"][0][:3] == ["FN", "FBP", "VSS"]
    assert found["mn_fb_n"][0][:3] == ["FP", "FBN", "VSS"]


# ------------------------------------------------------------------------------
# Whole path
# ------------------------------------------------------------------------------

def test_path_ports():
    assert Path().ports == PATH_PORTS
    assert PATH_PORTS == ("VDD", "VSS", "INP", "INN", "CALP", "CALN", "VTUNE", "IBIAS", "OUTP", "OUTN")


def test_path_feedback_gates_on_vbn(path_netlist):
    assert header(path_netlist, "capsense_path") == list(PATH_PORTS)
    found = instances(path_netlist, "capsense_path")
    assert found["mn_fb_p"][0][:2] == ["FN", "VBN"]
    assert found["mn_fb_n"][0][:2] == ["FP", "VBN"]


def test_path_brings_out_its_feedback_gates():
    path = Path(feedback={"FBP": "FBP", "FBN": "FBN"})
    assert path.ports == PATH_PORTS + ("FBP", "FBN")
    gates = by_instance(path.parts)["feedback_pair"].nets
    assert (gates["GA"], gates["GB"]) == ("FBP", "FBN")


def test_path_has_no_ideal_element(path_netlist):
    # every element is a kit device or a cell of the project's primitives
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
    cells = {part.cell for part in Path().parts if not isinstance(part.primitive, MatchedArray)}
    found = instances(path_netlist, "capsense_path")
    assert found and {model for _, model in found.values()} <= kit | cells
    body = path_netlist.split(".SUBCKT capsense_path\n", 1)[1].split(".ENDS", 1)[0]
    assert not [line for line in body.splitlines() if line[:1].lower() in "rcleigvb" and line.strip()]


def test_path_refuses_a_cell_of_both_stages(monkeypatch):
    clash = stage1.Part("pr2_p", "pseudo_res", PseudoResistor(**sizing.SENSE_PSEUDO_RES),
                        {"A": "S2P", "B": "VT2", "VSS": "VSS"})
    monkeypatch.setattr(stage2, "parts", lambda: [clash])
    refused(Path, "cells pseudo_res are named in both stages")


def test_path_refuses_a_feedback_map_that_moves_a_ring():
    with pytest.raises(ValueError):
        Path(feedback={"FBP": "VBN", "FBN": "VBN", "VSS": "VSS2"})


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_bad_size_is_refused_before_writing(tmp_path, monkeypatch):
    kind, parameters = sizing.STAGE2["cm2_tail"]
    monkeypatch.setattr(sizing, "STAGE2", dict(sizing.STAGE2, cm2_tail=(kind, dict(parameters, finger=0.1))))
    refused(lambda: Stage2().write_netlist(tmp_path / "capsense_stage2.spice"), "cm2_tail: finger = 0.1")
    refused(lambda: Path().write_netlist(tmp_path / "capsense_path.spice"), "cm2_tail: finger = 0.1")
    assert list(tmp_path.iterdir()) == []


def test_bad_input_resistor_is_refused_before_writing(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "INPUT2_RESISTOR", dict(sizing.INPUT2_RESISTOR, series=9))
    refused(lambda: Path().write_netlist(tmp_path / "capsense_path.spice"), "input_resistor2: series = 9")
    assert list(tmp_path.iterdir()) == []


def test_ring_on_another_net_is_refused(monkeypatch):
    def moved(instance, cell, primitive, nets, devices=None):
        if instance == "fold_sinks":
            nets = dict(nets, VSS="FN")
        return stage1.Part(instance, cell, primitive, nets, devices or {})

    monkeypatch.setattr(stage2, "Part", moved)
    refused(stage2.parts, "fold_sinks: its ring must be on VSS")
