# ==============================================================================
# test_stage2.py    stage-2 schematic, its cells and the whole path
# ==============================================================================

from fractions import Fraction

import hdl21 as h
import pytest

from conftest import refused
from kotori_cells.blocks.capsense_amp import sizing, stage1, stage2
from kotori_cells.blocks.capsense_amp.stage2 import PATH_PORTS, PORTS, Path, Stage2
from kotori_cells.primitives import PseudoResistor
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


def test_pseudo_resistors_have_their_source_side_at_the_node():
    parts = by_instance(stage2.parts())
    for instance, node in (("pr2_p", "S2P"), ("pr2_n", "S2N"), ("pr2_rep", "INR2")):
        assert isinstance(parts[instance].primitive, PseudoResistor)
        assert (parts[instance].nets["A"], parts[instance].nets["B"]) == (node, "A2")


def test_replica_cell_is_a_quarter_of_the_input_cell():
    replica, cell = sizing.REPLICA2_PSEUDO_RES, sizing.INPUT2_PSEUDO_RES
    assert replica["w"] == cell["w"]
    assert replica["w"] / replica["l"] == pytest.approx(cell["w"] / cell["l"] / 4, rel=1e-12)
    parts = by_instance(stage2.parts())
    assert (parts["pr2_rep"].primitive.w, parts["pr2_rep"].primitive.l) == (replica["w"], replica["l"])
    assert (parts["pr2_p"].primitive.w, parts["pr2_p"].primitive.l) == (cell["w"], cell["l"])


def test_replica_devices_hold_a_quarter_of_one_input_device():
    parts = by_instance(stage2.parts())
    pair, replica = parts["input_pair2"].primitive, parts["replica_pair2"].primitive
    inputs = {device.name: device for device in pair.devices()}
    replicas = [device for device in replica.devices() if device.name != "dummy"]
    assert len(replicas) == 2
    assert all(device.ng == replica.unit_fingers for device in replicas)
    assert 4 * sum(fingers(device) for device in replicas) == fingers(inputs["a"]) == fingers(inputs["b"])
    assert (replica.finger, replica.l) == (pair.finger, pair.l)


def test_replica_tail_scales_with_the_replica_fingers():
    parts = by_instance(stage2.parts())
    counts = parts["reference_sources"].primitive.counts()
    pair = [device for device in parts["input_pair2"].primitive.devices() if device.name != "dummy"]
    replica = [device for device in parts["replica_pair2"].primitive.devices() if device.name != "dummy"]
    tail = Fraction(counts["RCS"], counts["TAIL2"])
    assert tail == Fraction(sum(map(fingers, replica)), sum(map(fingers, pair)))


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


def test_path_refuses_a_cell_of_both_stages(monkeypatch):
    clash = stage1.Part("pr2_p", "pseudo_res", PseudoResistor(**sizing.INPUT2_PSEUDO_RES),
                        {"A": "S2P", "B": "A2", "VSS": "VSS"})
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


def test_ring_on_another_net_is_refused(monkeypatch):
    def moved(instance, cell, primitive, nets, devices=None):
        if instance == "fold_sinks":
            nets = dict(nets, VSS="FN")
        return stage1.Part(instance, cell, primitive, nets, devices or {})

    monkeypatch.setattr(stage2, "Part", moved)
    refused(stage2.parts, "fold_sinks: its ring must be on VSS")
