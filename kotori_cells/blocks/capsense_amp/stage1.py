# ==============================================================================
# stage1.py    first stage of the capacitive sensing amplifier
# ==============================================================================

from typing import NamedTuple

from ...primitives import CascodeStack, DiffPair, Mirror, PseudoResistor, Resistor
from ...primitives.array import MatchedArray
from ...primitives.base import Primitive
from . import sizing

PORTS = ("VDD", "VSS", "INP", "INN", "CALP", "CALN", "VTUNE", "IBIAS", "S1P", "S1N")
KINDS = {"Mirror": Mirror, "DiffPair": DiffPair, "CascodeStack": CascodeStack}


class Part(NamedTuple):
    """One drawn cell of the stage: its instance, its cell, and its nets in the stage."""
    instance: str
    cell: str
    primitive: Primitive
    nets: dict
    devices: dict = {}


def bias_cell(name):
    kind, parameters = sizing.STAGE1_BIAS[name]
    return KINDS[kind](**parameters)


def parts():
    """Every cell of the stage with the stage net of each of its nets, and the flat name of each device."""
    pseudo = PseudoResistor(**sizing.SENSE_PSEUDO_RES)
    replica_pseudo = PseudoResistor(**sizing.REPLICA_PSEUDO_RES)
    found = [
        # reference: IBIAS through a replica of the input half-circuit
        Part("reference_input", "reference_input", bias_cell("reference_input"),
             {"REF": "IBIAS", "G": "INR", "S": "NR"}, {"ref": "mn_ref_in"}),
        Part("tail_mirror", "tail_mirror", bias_cell("tail_mirror"),
             {"REF": "VBN", "NR": "NR", "TAIL": "TAIL", "SERVO_TAIL": "SERVO_TAIL", "CTAIL": "CTAIL", "S": "VSS"},
             {"ref": "mn_ref_sink", "out1": "mn_ref", "out2": "mn_tail", "out3": "mn_servo_tail",
              "out4": "mn_cm_tail"}),
        Part("follower", "follower", bias_cell("follower"),
             {"REF": "VDD", "G": "IBIAS", "S": "VBN"}, {"ref": "mn_ref_follow"}),
        Part("reference_cap", "reference_cap", bias_cell("reference_cap"),
             {"REF": "VSS", "G": "IBIAS", "S": "VSS"}, {"ref": "mn_ref_cap"}),

        # 2 uA branches with cascoded sinks, and the PMOS level sources
        Part("bias_sinks", "bias_sinks", bias_cell("bias_sinks"),
             {"DA": "VBPB", "DB": "VREF", "G": "VBN", "GC": "VTGT", "S": "VSS", "XA": "NPBC", "XB": "NREPC"},
             {"main_a": "mn_pref", "cascode_a": "mn_pref_cas", "main_b": "mn_rep", "cascode_b": "mn_rep_cas"}),
        Part("level_sources", "level_sources", bias_cell("level_sources"),
             {"REF": "VTGT", "OUT1": "VCN", "OUT2": "VBPB", "G": "VBPB", "S": "VDD"},
             {"ref": "mp_tgt", "out1": "mp_vcn", "out2": "mp_pref"}),

        # replica of the load diode at its design current
        Part("replica_diode", "replica_diode", bias_cell("replica_diode"),
             {"REF": "VREF", "S": "VDD"}, {"ref": "mp_rep"}),

        # level divider under a second load-diode replica
        Part("divider_diode", "divider_diode", bias_cell("divider_diode"),
             {"REF": "VTOP", "S": "VDD"}, {"ref": "mp_div"}),
        Part("level_divider", "level_divider", Resistor(**sizing.STAGE1_DIVIDER),
             {"T0": "VTOP", "T1": "VTX", "T2": "VTT", "T3": "VSS", "VSS": "VSS"}),

        # input-common-mode target and cascode gate, each a replica on its tap;
        # a matched sink takes the replica current out of the tap again
        Part("target_replica", "target_replica", bias_cell("target_replica"),
             {"REF": "VTGT", "S": "VTT"}, {"ref": "mn_tgt"}),
        Part("cascode_replica", "cascode_replica", bias_cell("cascode_replica"),
             {"REF": "VCN", "S": "VTX"}, {"ref": "mn_vcn"}),
        Part("level_sinks", "level_sinks", bias_cell("level_sinks"),
             {"REF": "VTT", "OUT1": "VTX", "G": "VBN", "S": "VSS"}, {"ref": "mn_tgt_sink", "out1": "mn_vcn_sink"}),

        # servo: drives A until the replica sensing node INR sits at VTGT
        Part("servo_pair", "servo_pair", bias_cell("servo_pair"),
             {"DA": "SERVO_MIRROR", "DB": "A", "GA": "VTGT", "GB": "INR", "S": "SERVO_TAIL"},
             {"a": "mn_servo_p", "b": "mn_servo_n"}),
        Part("servo_load", "servo_load", bias_cell("servo_load"),
             {"REF": "SERVO_MIRROR", "OUT1": "A", "S": "VDD"}, {"ref": "mp_servo_d", "out1": "mp_servo_o"}),

        # sensing nodes and the replica node
        Part("pr_p", "pseudo_res", pseudo, {"A": "A", "B": "INP", "VSS": "VSS"}),
        Part("pr_n", "pseudo_res", pseudo, {"A": "A", "B": "INN", "VSS": "VSS"}),
        Part("pr_rep", "pseudo_res_replica", replica_pseudo, {"A": "A", "B": "INR", "VSS": "VSS"}),

        # input pair and cascodes; INP pulls S1N down, so S1P rises with INP
        Part("input_pair", "input_pair", DiffPair(**sizing.input_pair()),
             {"DA": "S1N", "DB": "S1P", "GA": "INP", "GB": "INN", "S": "TAIL", "GC": "VCN",
              "XA": "X1N", "XB": "X1P"},
             {"a": "mn_in_p", "b": "mn_in_n", "cascode_a": "mn_cas_p", "cascode_b": "mn_cas_n"}),

        # load: diode beside a current source
        Part("load_diodes", "load_diodes", DiffPair(**sizing.load_diodes()),
             {"DA": "S1P", "GA": "S1P", "DB": "S1N", "GB": "S1N", "S": "VDD"},
             {"a": "mp_diode_p", "b": "mp_diode_n"}),
        Part("load_sources", "load_sources", Mirror(**sizing.load_sources()),
             {"REF": "S1P", "OUT1": "S1N", "G": "VBP", "S": "VDD"}, {"ref": "mp_source_p", "out1": "mp_source_n"}),

        # common-mode loop on the load sources' gates
        Part("cm_sense_p", "cm_sense_p", bias_cell("cm_sense_p"),
             {"REF": "CL", "G": "S1P", "S": "CTAIL"}, {"ref": "mn_cm_p"}),
        Part("cm_sense_n", "cm_sense_n", bias_cell("cm_sense_n"),
             {"REF": "CL", "G": "S1N", "S": "CTAIL"}, {"ref": "mn_cm_n"}),
        Part("cm_reference", "cm_reference", bias_cell("cm_reference"),
             {"REF": "VBP", "G": "VREF", "S": "CTAIL"}, {"ref": "mn_cm_ref"}),
        Part("cm_load", "cm_load", bias_cell("cm_load"),
             {"REF": "CL", "OUT1": "VBP", "S": "VDD"}, {"ref": "mp_cm_diode", "out1": "mp_cm_out"}),

        # tuning pair, CALP on the same side as INP
        Part("tune_tail", "tune_tail", bias_cell("tune_tail"),
             {"REF": "TTAIL", "G": "VTUNE", "S": "VSS"}, {"ref": "mn_tune_tail"}),
        Part("tune_pair", "tune_pair", bias_cell("tune_pair"),
             {"DA": "S1N", "DB": "S1P", "GA": "CALP", "GB": "CALN", "S": "TTAIL"},
             {"a": "mn_tune_p", "b": "mn_tune_n"}),
    ]
    return checked(found)


def checked(found):
    """The parts, each ring on its own net and every port on a stage net."""
    for part in found:
        ring = getattr(part.primitive, "ring_net", None)
        if ring is not None and part.nets.setdefault(ring, ring) != ring:
            raise ValueError(f"{part.instance}: its ring must be on {ring}")
        missing = [port for port in part.primitive.ports if port not in part.nets]
        if missing:
            raise ValueError(f"{part.instance}: ports {', '.join(missing)} have no stage net")
    return found


def stage_nets(found):
    nets = []
    for part in found:
        for net in part.nets.values():
            if net not in nets:
                nets.append(net)
    return nets


def transistor(kind, device):
    from hdl21.prefix import µ
    import ihp_hdl21

    key = next(k for k in ihp_hdl21.xtors if k[0] == {"nmos": "LV_NMOS", "pmos": "LV_PMOS"}[kind])
    params = ihp_hdl21.IhpMosParams(w=round(device.w, 3) * µ, l=round(device.l, 3) * µ, ng=device.ng,
                                    m=device.m)
    return ihp_hdl21.xtors[key](params)


class Stage1(Primitive):
    """Input pair, cascodes, PMOS load with its common-mode loop, tuning pair and bias, flattened to devices.

    The devices are those of the drawn cells, dummies included, under the
    names that the design benches probe.
    """

    cell_name = "capsense_stage1"
    ports = PORTS

    def __init__(self, found=None):
        self.parts = list(found or parts())
        self.core = sizing.stage1_sizes()
        cells = {part.instance: part.primitive for part in self.parts}
        self.pseudo, self.replica_pseudo = cells["pr_p"], cells["pr_rep"]

    def module(self, name=None):
        return flat_module(name or self.cell_name, self.ports, self.parts)


def flat_module(name, ports, found, capacitors=()):
    """One Hdl21 module of the devices of `found`, with the named ports, and cap_cmim elements of `capacitors`.

    Each capacitor is (instance, plus net, minus net, w um, l um).
    """
    import hdl21 as h

    stage = h.Module(name=name)
    nets = {net: stage.add(h.Inout(name=net)) for net in ports}
    for net in stage_nets(found) + [net for capacitor in capacitors for net in capacitor[1:3]]:
        if net not in nets:
            nets[net] = stage.add(h.Signal(name=net))

    cells = {}
    for part in found:
        primitive = part.primitive
        if not isinstance(primitive, MatchedArray):
            if part.cell not in cells:
                cells[part.cell] = primitive.module(part.cell)
            connections = {port: nets[part.nets[port]] for port in primitive.ports}
            stage.add(cells[part.cell](**connections), name=part.instance)
            continue
        bulk = nets[part.nets[primitive.ring_net]]
        for device in primitive.devices():
            label = part.devices.get(device.name, f"{part.instance}_{device.name}")
            instance = transistor(primitive.kind, device)(
                d=nets[part.nets[device.d]], g=nets[part.nets[device.g]], s=nets[part.nets[device.s]], b=bulk)
            stage.add(instance, name=label)
    for instance, plus, minus, w, l in capacitors:
        stage.add(capacitor(w, l)(p=nets[plus], n=nets[minus]), name=instance)
    return stage


def capacitor(w, l):
    from hdl21.prefix import µ
    import ihp_hdl21

    return ihp_hdl21.caps["cap_cmim"](ihp_hdl21.IhpCapParams(w=round(w, 3) * µ, l=round(l, 3) * µ, m=1))
