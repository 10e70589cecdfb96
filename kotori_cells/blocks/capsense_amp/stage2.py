# ==============================================================================
# stage2.py    AC coupling and second stage of the amplifier
# ==============================================================================

from ...primitives import DiffPair, Mirror, MosResistor, Resistor
from ...primitives.base import Primitive
from . import sizing, stage1
from .stage1 import Part

PORTS      = ("VDD", "VSS", "S1P", "S1N", "OUTP", "OUTN", "FBP", "FBN", "VBN", "VTGT", "VBPB")
PATH_PORTS = ("VDD", "VSS", "INP", "INN", "CALP", "CALN", "VTUNE", "IBIAS", "OUTP", "OUTN")
KINDS      = {"Mirror": Mirror, "DiffPair": DiffPair}

# stage-1 bias nets that stage 2 takes
BIAS_NETS = ("VBN", "VTGT", "VBPB")


def cell(name):
    kind, parameters = sizing.STAGE2[name]
    try:
        return KINDS[kind](**parameters)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def segments(runs):
    return Resistor(runs=runs, **sizing.STAGE2_SEGMENT)


def input_resistor():
    try:
        return MosResistor(**sizing.INPUT2_RESISTOR)
    except ValueError as error:
        raise ValueError(f"input_resistor2: {error}") from None


def chain_nets():
    """Stage nets of the inner nodes of both input resistors."""
    count = sizing.INPUT2_RESISTOR["series"]
    return {f"X{half}{k}": f"RIN{side}{k}" for half, side in (("A", "P"), ("B", "N")) for k in range(1, count)}


def parts():
    """Every cell of stage 2 with its nets, and the flat name of each device."""
    found = [
        # constant-gm reference: beta multiplier on rppd with its start-up
        Part("reference_sources", "reference_sources", cell("reference_sources"),
             {"REF": "VBPR", "TAIL2": "CS", "LEVEL": "VRT", "S": "VDD"},
             {"ref": "mp_ref_unit", "out1": "mp_tail2", "out2": "mp_level2_source"}),
        Part("reference_pair", "reference_pair", cell("reference_pair"),
             {"REF": "RA", "G": "VBPR", "S": "RR"}, {"ref": "mp_ref_k"}),
        Part("reference_resistor", "reference_resistor", segments(sizing.REFERENCE_RUNS),
             {"T0": "VDD", "T1": "RR", "VSS": "VSS"}),
        Part("reference_top_a", "reference_top", cell("reference_top"),
             {"REF": "VBPR", "G": "RA", "S": "RX1"}, {"ref": "mn_ref_top_a"}),
        Part("reference_top_b", "reference_top", cell("reference_top"),
             {"REF": "RA", "G": "RA", "S": "RX2"}, {"ref": "mn_ref_top_b"}),
        Part("reference_bottom", "reference_bottom", cell("reference_bottom"),
             {"REF": "RX1", "X2": "RX2", "SU": "RSU", "G": "RA", "S": "VSS"},
             {"ref": "mn_ref_bottom_a", "out1": "mn_ref_bottom_b", "out2": "mn_startup_sense"}),
        Part("startup_pullup", "startup_pullup", cell("startup_pullup"),
             {"REF": "RSU", "G": "VBPB", "S": "VDD"}, {"ref": "mp_startup_pullup"}),
        Part("startup_switch", "startup_switch", cell("startup_switch"),
             {"REF": "VBPR", "G": "RSU", "S": "RA"}, {"ref": "mn_startup_switch"}),

        # AC-coupled inputs, each held at VT2 by a chain of NMOS units in weak
        # inversion, whose gate a diode of the same units at a copy of the
        # reference current sets; a second copy takes that current out of VT2
        # again, together with the input level's branch current
        Part("input_resistor2", "input_resistor2", input_resistor(),
             {"DA": "S2P", "DB": "S2N", "G": "VGR", "S": "VT2", **chain_nets()},
             {f"{half}{k}": f"mn_rin2_{side}{k}" for half, side in (("a", "p"), ("b", "n"))
              for k in range(1, sizing.INPUT2_RESISTOR["series"] + 1)}),
        Part("resistor_replica2", "resistor_replica2", cell("resistor_replica2"),
             {"REF": "VGR", "S": "VT2"}, {"ref": "mn_rin2_replica"}),
        Part("resistor_copies2", "resistor_copies2", cell("resistor_copies2"),
             {"REF": "VGR", "RETURN": "VRT", "G": "VBPR", "S": "VDD"},
             {"ref": "mp_rin2_copy", "out1": "mp_rin2_return"}),
        Part("resistor_return2", "resistor_return2", cell("resistor_return2"),
             {"REF": "VRT", "SINK": "VT2", "S": "VSS"}, {"ref": "mn_rin2_diode", "out1": "mn_rin2_sink"}),

        # input pair; S2P drives the device on the OUTN side, so it raises OUTP
        Part("input_pair2", "input_pair2", cell("input_pair2"),
             {"DA": "FN", "DB": "FP", "GA": "S2P", "GB": "S2N", "S": "CS"},
             {"a": "mp_in2_p", "b": "mp_in2_n"}),

        # folding sinks, DC feedback pair and cascodes
        Part("fold_sinks", "fold_sinks", cell("fold_sinks"),
             {"REF": "FP", "OUT1": "FN", "G": "VBN", "S": "VSS"}, {"ref": "mn_sink2_p", "out1": "mn_sink2_n"}),
        Part("feedback_pair", "feedback_pair", cell("feedback_pair"),
             {"DA": "FN", "DB": "FP", "GA": "FBP", "GB": "FBN", "S": "VSS"},
             {"a": "mn_fb_p", "b": "mn_fb_n"}),
        Part("cascode2_p", "cascode2", cell("cascode2"),
             {"REF": "OUTP", "G": "VTGT", "S": "FP"}, {"ref": "mn_cas2_p"}),
        Part("cascode2_n", "cascode2", cell("cascode2"),
             {"REF": "OUTN", "G": "VTGT", "S": "FN"}, {"ref": "mn_cas2_n"}),

        # linear load and its common-mode loop on the midpoint
        Part("load_sources2", "load_sources2", cell("load_sources2"),
             {"REF": "OUTP", "OUT1": "OUTN", "G": "VBP2", "S": "VDD"},
             {"ref": "mp_source2_p", "out1": "mp_source2_n"}),
        Part("load_resistor", "load_resistor", segments(sizing.LOAD_RUNS),
             {"T0": "OUTP", "T1": "VMID", "T2": "OUTN", "VSS": "VSS"}),
        # The pair's drains sit on PMOS diodes and both currents are mirrored to
        # VBP2, because a drain on VBP2 itself ran out of room at ff_hot while
        # the tail needs the outputs high at ss_cold.
        Part("cm2_pair", "cm2_pair", cell("cm2_pair"),
             {"DA": "CL2", "DB": "CR2", "GA": "VMID", "GB": "VCM2", "S": "CT2"},
             {"a": "mn_cm2_sense", "b": "mn_cm2_ref"}),
        Part("cm2_tail", "cm2_tail", cell("cm2_tail"),
             {"REF": "CT2", "G": "VBN", "S": "VSS"}, {"ref": "mn_cm2_tail"}),
        Part("cm2_load", "cm2_load", cell("cm2_load"),
             {"REF": "CL2", "OUT1": "VBP2", "S": "VDD"}, {"ref": "mp_cm2_diode", "out1": "mp_cm2_out"}),
        Part("cm2_load_ref", "cm2_load", cell("cm2_load"),
             {"REF": "CR2", "OUT1": "CN2", "S": "VDD"}, {"ref": "mp_cm2_rdiode", "out1": "mp_cm2_rout"}),
        Part("cm2_mirror", "cm2_mirror", cell("cm2_mirror"),
             {"REF": "CN2", "OUT1": "VBP2", "S": "VSS"}, {"ref": "mn_cm2_mdiode", "out1": "mn_cm2_mout"}),

        # output level: a load-source replica at about a third of its density
        Part("output_replica", "output_replica", cell("output_replica"),
             {"REF": "VCM2", "S": "VDD"}, {"ref": "mp_out_rep"}),
        Part("output_sink", "output_sink", cell("output_sink"),
             {"REF": "VCM2", "G": "VBN", "S": "VSS"}, {"ref": "mn_out_sink"}),

        # input level: VDD less the tail's room less an input replica's VSG,
        # its current drawn from VT2 by the return mirror
        Part("room_resistor", "room_resistor", segments(sizing.ROOM_RUNS),
             {"T0": "VDD", "T1": "RS2", "VSS": "VSS"}),
        Part("level_replica2", "level_replica2", cell("level_replica2"),
             {"REF": "VT2", "S": "RS2"}, {"ref": "mp_level2"}),
    ]
    return stage1.checked(found)


def capacitors():
    """cap_cmim elements: (instance, plus, minus, w um, l um)."""
    side, loop = sizing.COUPLING_CAP, sizing.CM2_CAP
    return [("c_couple_p", "S1P", "S2P", side, side), ("c_couple_n", "S1N", "S2N", side, side),
            ("c_cm2", "VBP2", "VMID", loop, loop)]


def renamed(found, nets):
    """The parts with their nets renamed by `nets`."""
    return [part._replace(nets={port: nets.get(net, net) for port, net in part.nets.items()}) for part in found]


class Stage2(Primitive):
    """AC coupling, folded cascode with its linear load and loops, and the constant-gm reference, flattened."""

    cell_name = "capsense_stage2"
    ports = PORTS

    def __init__(self, found=None):
        self.parts = list(found or parts())

    def module(self, name=None):
        return stage1.flat_module(name or self.cell_name, self.ports, self.parts, capacitors())


class Path(Primitive):
    """Both stages as one schematic, with the DC feedback gates on the replica level VBN."""

    cell_name = "capsense_path"
    ports = PATH_PORTS

    def __init__(self, feedback=None):
        self.feedback = dict(feedback or {"FBP": "VBN", "FBN": "VBN"})
        if set(self.feedback) != {"FBP", "FBN"}:
            raise ValueError(f"feedback = {self.feedback!r} must map exactly FBP and FBN")
        first, second = stage1.parts(), renamed(parts(), self.feedback)
        clash = {part.cell for part in first} & {part.cell for part in second}
        if clash:
            raise ValueError(f"cells {', '.join(sorted(clash))} are named in both stages")
        self.parts = first + second
        self.ports = PATH_PORTS + tuple(net for net in self.feedback.values() if net not in
                                        stage1.stage_nets(first) and net not in PATH_PORTS)

    def module(self, name=None):
        return stage1.flat_module(name or self.cell_name, self.ports, self.parts, capacitors())
